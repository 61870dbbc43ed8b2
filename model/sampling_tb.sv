// ============================================================================
// sampling_tb.sv   held values of the model on a near-Nyquist sine
// ============================================================================

`timescale 1ns/1ps

module sampling_tb;

    // ------------------------------------------------------------------------
    // Tone and clock, as in bench/sine_sampling.sp
    // ------------------------------------------------------------------------
    localparam real PI        = 3.14159265358979;
    localparam real PERIOD_NS = 1e3 / 24.0;
    localparam real TSTART_NS = 2.0;
    localparam real UPDATE_NS = 0.05;
    localparam real AMPLITUDE = 0.944;
    localparam real PHASE     = 0.7;
    localparam int  SAMPLES   = 20;

    real   frequency_ghz;
    string out_file;

    real  vinp, vinn, vref, vcm;
    logic clk, en, speed, rst_n;
    logic [9:0] code;
    logic       valid;

    sar_adc_model #(.SOURCE_OHM(500.0)) adc (
        .vinp  (vinp),
        .vinn  (vinn),
        .vref  (vref),
        .vcm   (vcm),
        .clk   (clk),
        .en    (en),
        .speed (speed),
        .rst_n (rst_n),
        .code  (code),
        .valid (valid)
    );

    function automatic real source_at(input real now);
        return AMPLITUDE * $sin(2.0 * PI * frequency_ghz * now + PHASE);
    endfunction

    // ------------------------------------------------------------------------
    // Supplies, clock and controls
    // ------------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("out=%s", out_file))
            $fatal(1, "sampling_tb: give +out=FILE");
        frequency_ghz = 441.0 / 1024.0 / (12.0 * PERIOD_NS);
        vref  = 1.0;
        vcm   = 0.3;
        speed = 1'b1;
        clk   = 1'b0;
        en    = 1'b0;
        rst_n = 1'b0;
        #(TSTART_NS / 2.0) rst_n = 1'b1;
        fork
            begin
                #(TSTART_NS / 2.0);
                forever begin
                    clk = 1'b1;
                    #(PERIOD_NS / 2.0);
                    clk = 1'b0;
                    #(PERIOD_NS / 2.0);
                end
            end
            begin
                #(TSTART_NS / 2.0 + 0.75 * PERIOD_NS) en = 1'b1;
            end
        join
    end

    initial begin
        vinp = 0.5;
        vinn = 0.5;
        forever begin
            vinp = 0.5 + source_at($realtime) / 2.0;
            vinn = 0.5 - source_at($realtime) / 2.0;
            #(UPDATE_NS);
        end
    end

    // ------------------------------------------------------------------------
    // Held values
    // ------------------------------------------------------------------------
    int handle;
    int taken;

    initial begin
        taken  = 0;
        #0.001;
        handle = $fopen(out_file, "w");
        if (handle == 0)
            $fatal(1, "sampling_tb: cannot write %s", out_file);
    end

    // sampled_v is set on the same edge, so it is read a step later
    always @(negedge adc.sample) if (adc.en_logic) begin
        real opened;
        opened = $realtime;
        #0.001;
        taken++;
        $fdisplay(handle, "sample %0d time %.6e held %.6f source %.6f",
                  taken, opened * 1e-9, adc.sampled_v, source_at(opened));
        if (taken == SAMPLES) begin
            $fclose(handle);
            $finish;
        end
    end

    initial begin
        #(TSTART_NS + (SAMPLES + 4) * 12.0 * PERIOD_NS);
        $fatal(1, "sampling_tb: only %0d of %0d samples", taken, SAMPLES);
    end

endmodule
