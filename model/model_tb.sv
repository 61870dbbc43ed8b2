// ============================================================================
// model_tb.sv   sine and DC testbench of the ADC model
// ============================================================================

`timescale 1ns/1ps

module model_tb;

    // ------------------------------------------------------------------------
    // Run options
    // ------------------------------------------------------------------------
    // +speed=1|0, +codes=FILE, and either +sine with +samples, +cycles and
    // +amplitude (differential peak, volts), or +dc=FILE with one
    // differential input a line.
    localparam int  MAX_INPUTS = 64;
    localparam real UPDATE_NS  = 0.1;
    localparam real TSTART_NS  = 2.0;
    localparam real RAMP_NS    = 10.0;

    int    speed_arg;
    int    samples;
    int    cycles;
    real   amplitude;
    string codes_file;
    string dc_file;
    bit    sine_mode;

    real   dc_inputs [0:MAX_INPUTS-1];
    int    dc_count;

    real   period_ns;
    real   conversion_ns;
    real   first_sample_ns;
    real   en_rise_ns;
    real   differential;

    // ------------------------------------------------------------------------
    // Model
    // ------------------------------------------------------------------------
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

    // ------------------------------------------------------------------------
    // Options and timing
    // ------------------------------------------------------------------------
    task automatic read_dc_file();
        int    handle, fields;
        string line;
        real   value;
        handle = $fopen(dc_file, "r");
        if (handle == 0)
            $fatal(1, "model_tb: cannot open %s", dc_file);
        dc_count = 0;
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0)
                break;
            fields = $sscanf(line, "%f", value);
            if (fields == 1) begin
                if (dc_count >= MAX_INPUTS)
                    $fatal(1, "model_tb: more than %0d inputs in %s", MAX_INPUTS, dc_file);
                dc_inputs[dc_count] = value;
                dc_count++;
            end
        end
        $fclose(handle);
        if (dc_count == 0)
            $fatal(1, "model_tb: no input in %s", dc_file);
    endtask

    initial begin
        if (!$value$plusargs("speed=%d", speed_arg))
            $fatal(1, "model_tb: give +speed=1 or +speed=0");
        if (!$value$plusargs("codes=%s", codes_file))
            $fatal(1, "model_tb: give +codes=FILE");
        sine_mode = $test$plusargs("sine");
        if (sine_mode) begin
            if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("cycles=%d", cycles)
                || !$value$plusargs("amplitude=%f", amplitude))
                $fatal(1, "model_tb: a sine needs +samples, +cycles and +amplitude");
        end else begin
            if (!$value$plusargs("dc=%s", dc_file))
                $fatal(1, "model_tb: give +sine or +dc=FILE");
            read_dc_file();
            samples = dc_count;
        end

        // whole picoseconds per half period, so the sine stays coherent
        period_ns       = 2.0 * $floor((speed_arg ? 1e12 / 48e6 : 1e12 / 6e6) + 0.5) / 1000.0;
        conversion_ns   = 12.0 * period_ns;
        en_rise_ns      = TSTART_NS + 0.75 * period_ns;
        first_sample_ns = TSTART_NS + 3.0 * period_ns;
        speed           = speed_arg ? 1'b1 : 1'b0;
    end

    // ------------------------------------------------------------------------
    // Supplies, clock and controls
    // ------------------------------------------------------------------------
    initial begin
        vref  = 1.0;
        vcm   = 0.3;
        clk   = 1'b0;
        en    = 1'b0;
        rst_n = 1'b0;
        #0.001;
        fork
            begin
                #(TSTART_NS);
                forever begin
                    clk = 1'b1;
                    #(period_ns / 2.0);
                    clk = 1'b0;
                    #(period_ns / 2.0);
                end
            end
            begin
                #(en_rise_ns / 2.0) rst_n = 1'b1;
                #(en_rise_ns / 2.0) en = 1'b1;
            end
        join
    end

    // ------------------------------------------------------------------------
    // Inputs
    // ------------------------------------------------------------------------
    // The DC inputs change in mid-conversion, RAMP_NS long, as in the
    // transistor bench.
    function automatic real input_at(input real now);
        real change, share;
        int  index;
        if (sine_mode)
            return amplitude * $sin(2.0 * 3.14159265358979 * cycles / (samples * conversion_ns) * now);
        change = first_sample_ns + 6.0 * period_ns;
        if (now < change)
            return dc_inputs[0];
        index = int'($floor((now - change) / conversion_ns));
        if (index >= dc_count - 1)
            return dc_inputs[dc_count - 1];
        share = (now - change - index * conversion_ns) / RAMP_NS;
        if (share >= 1.0)
            return dc_inputs[index + 1];
        return dc_inputs[index] + share * (dc_inputs[index + 1] - dc_inputs[index]);
    endfunction

    initial begin
        vinp = 0.5;
        vinn = 0.5;
        #0.002;
        forever begin
            differential = input_at($realtime);
            vinp = 0.5 + differential / 2.0;
            vinn = 0.5 - differential / 2.0;
            #(UPDATE_NS);
        end
    end

    // ------------------------------------------------------------------------
    // Codes
    // ------------------------------------------------------------------------
    int handle;
    int taken;
    bit armed;

    // the start of valid from x to 0 is not the end of a conversion
    always @(posedge valid)
        armed = 1'b1;

    initial begin
        taken = 0;
        #0.003;
        handle = $fopen(codes_file, "w");
        if (handle == 0)
            $fatal(1, "model_tb: cannot write %s", codes_file);
        $fdisplay(handle, "# model codes, speed %0d, error bound %.3f LSB", speed_arg, adc.error_lsb);
    end

    always @(negedge valid) if (armed) begin
        if (sine_mode)
            $fdisplay(handle, "%0d", code);
        else
            $fdisplay(handle, "%0d %.6f", code, adc.sampled_v);
        taken++;
        if (taken == samples) begin
            $fclose(handle);
            $finish;
        end
    end

    // a run that stalls must not look finished
    initial begin
        #1;
        #(first_sample_ns + (samples + 4) * conversion_ns);
        $fatal(1, "model_tb: only %0d of %0d conversions", taken, samples);
    end

endmodule
