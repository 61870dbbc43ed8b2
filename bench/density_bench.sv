// ============================================================================
// density_bench.sv   slow full-scale ramp through the model for code density
// ============================================================================

`timescale 1ns/1ps

module density_bench;

    localparam int  BITS          = 10;
    localparam real VREF          = 1.0;
    localparam real VCM           = 0.3;
    localparam real INPUT_CM      = 0.5;
    localparam real LSB           = 2.0 * VREF / (1 << BITS);
    localparam real HALF_PERIOD   = 1000.0 / 24.0 / 2.0;
    localparam int  PER_CODE      = 20;
    localparam int  BEYOND_CODES  = 4;
    localparam int  STEPS         = PER_CODE * ((1 << BITS) + 2 * BEYOND_CODES);
    localparam real START         = -VREF - BEYOND_CODES * LSB;
    localparam real STEP          = LSB / PER_CODE;
    localparam real TIME_LIMIT_NS = 2.0e7;

    // ------------------------------------------------------------------------
    // Model
    // ------------------------------------------------------------------------
    real        vinp, vinn, vref, vcm;
    logic       clk, en, speed, rst_n;
    logic [9:0] code;
    logic       valid;

    // The plates settle fully within a sampling phase with the tenfold
    // tracking step too, which makes the run ten times shorter.
    sar_adc_model #(.SOURCE_OHM(500.0), .STEP_NS(0.1)) dut (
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

    initial begin
        clk = 1'b0;
        forever #(HALF_PERIOD) clk = ~clk;
    end

    task automatic set_input(input real differential);
        vinp = INPUT_CM + differential / 2.0;
        vinn = INPUT_CM - differential / 2.0;
    endtask

    // ------------------------------------------------------------------------
    // Ramp
    // ------------------------------------------------------------------------
    // The ramp advances by one step a conversion, in the hold phase, so that
    // each sampling phase sees a level that is already settled.
    string codes_file;
    int    handle;
    int    step = 0;
    int    written = 0;

    always @(negedge dut.logic_core.sample)
        if (step < STEPS) begin
            step++;
            #(HALF_PERIOD);
            set_input(START + (step + 0.5) * STEP);
        end

    initial begin
        if (!$value$plusargs("codes=%s", codes_file))
            $fatal(1, "density_bench: give +codes=FILE");
        handle = $fopen(codes_file, "w");
        if (handle == 0)
            $fatal(1, "density_bench: cannot write %s", codes_file);
        $fdisplay(handle, "code");

        vref  = VREF;
        vcm   = VCM;
        speed = 1'b1;
        en    = 1'b0;
        rst_n = 1'b0;
        set_input(START + 0.5 * STEP);
        #100.0;
        rst_n = 1'b1;
        #100.0;
        en = 1'b1;

        // the first valid carries step 0
        while (written < STEPS) begin
            @(posedge valid);
            #(HALF_PERIOD);
            if ($isunknown(code))
                $fatal(1, "density_bench: code %b at %0.3f ns", code, $realtime);
            $fdisplay(handle, "%0d", code);
            written++;
        end
        $fdisplay(handle, "end %0d", written);
        $fclose(handle);
        $display("density_bench: %0d codes of a ramp from %.6f V in steps of %.3e V, error bound %.3f LSB",
                 written, START, STEP, dut.error_lsb);
        $finish;
    end

    initial begin
        #(TIME_LIMIT_NS);
        $fatal(1, "density_bench: no end within %.0f ns", TIME_LIMIT_NS);
    end

endmodule
