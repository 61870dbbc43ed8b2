// ============================================================================
// sar_adc_model.sv   timed real-number model of the SAR ADC
// ============================================================================

`timescale 1ns/1ps

module sar_adc_model #(
    parameter real SOURCE_OHM        = 0.0,
    parameter real STEP_NS           = 0.01,
    parameter real LEAK_STEP_NS      = 0.5,
    parameter real EN_LOGIC_DELAY_NS = 10.0
) (
    input  var real  vinp,
    input  var real  vinn,
    input  var real  vref,
    input  var real  vcm,
    input  logic     clk,
    input  logic     en,
    input  logic     speed,
    input  logic     rst_n,
    output logic [9:0] code,
    output logic       valid
);

    localparam int BITS   = 10;
    localparam int PLATES = BITS + 1;
    localparam int LEVELS = 11;
    localparam int LEAK_LEVELS = 25;
    localparam real LEAK_LEVEL_V = 0.025;

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    localparam int MAX_KEYS = 160;

    string param_file;
    string key_names  [0:MAX_KEYS-1];
    real   key_values [0:MAX_KEYS-1];
    int    key_count;

    task automatic read_param_file();
        int    handle;
        int    line_number;
        int    fields;
        string line;
        string name;
        string extra;
        real   value;
        int    cut;

        if (!$value$plusargs("model_params=%s", param_file))
            $fatal(1, "sar_adc_model: no parameter file, give +model_params=FILE");
        handle = $fopen(param_file, "r");
        if (handle == 0)
            $fatal(1, "sar_adc_model: cannot open parameter file %s", param_file);

        key_count   = 0;
        line_number = 0;
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0)
                break;
            line_number++;
            while (line.len() > 0 && (line[line.len()-1] == "\n" || line[line.len()-1] == "\r"))
                line = line.substr(0, line.len() - 2);

            cut = -1;
            for (int i = 0; i < line.len(); i++)
                if (cut < 0 && line[i] == "#")
                    cut = i;
            if (cut >= 0)
                line = line.substr(0, cut - 1);
            if (cut == 0)
                line = "";

            name   = "";
            fields = $sscanf(line, "%s", name);
            if (fields <= 0 || name == "")
                continue;

            fields = $sscanf(line, "%s %f %s", name, value, extra);
            if (fields != 2)
                $fatal(1, "sar_adc_model: %s:%0d: expected 'name value', got '%s'",
                       param_file, line_number, line);
            if (key_count >= MAX_KEYS)
                $fatal(1, "sar_adc_model: %s: more than %0d parameters", param_file, MAX_KEYS);
            for (int i = 0; i < key_count; i++)
                if (key_names[i] == name)
                    $fatal(1, "sar_adc_model: %s:%0d: %s given twice", param_file, line_number, name);
            key_names[key_count]  = name;
            key_values[key_count] = value;
            key_count++;
        end
        $fclose(handle);
    endtask

    function automatic bit has_param(input string name);
        for (int i = 0; i < key_count; i++)
            if (key_names[i] == name)
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic real param(input string name);
        for (int i = 0; i < key_count; i++)
            if (key_names[i] == name)
                return key_values[i];
        $fatal(1, "sar_adc_model: %s has no parameter %s", param_file, name);
        return 0.0;
    endfunction

    // ------------------------------------------------------------------------
    // Block figures
    // ------------------------------------------------------------------------
    // Index 0 of the comparator figures is slow mode, 1 fast mode. The
    // thresholds are the comparator's own input (its inp minus inn, which is
    // top_n minus top_p here) at which the decision turns, with the decision
    // latch holding 0 or 1 beforehand. A file may hold one mode's figures
    // only, and the model then stops if asked to convert in the other.
    bit  mode_known      [0:1];
    real threshold_held0 [0:1];
    real threshold_held1 [0:1];
    real noise_rms       [0:1];
    real delay_ns        [0:1];
    real r_gate          [0:LEVELS-1];
    real c_bit_p         [0:PLATES-1];
    real c_bit_n         [0:PLATES-1];
    real c_att_p, c_att_n, c_par_p, c_par_n;
    real leak_p          [0:LEAK_LEVELS-1];
    real leak_n          [0:LEAK_LEVELS-1];
    bit  leaking;
    real c_array_p, c_array_n, c_total_p, c_total_n;
    real alpha;
    int  noise_seed;
    bit  noiseless;

    // ------------------------------------------------------------------------
    // Figures for the logic bench
    // ------------------------------------------------------------------------
    // error_lsb takes vref = 1.0 V until the first sampling phase.
    real sampled_v;
    real error_lsb;

    function automatic real dac_deviation_lsb();
        real unit_p, unit_n, worst;
        unit_p = c_array_p / 1024.0;
        unit_n = c_array_n / 1024.0;
        worst  = 0.0;
        for (int k = 0; k < PLATES; k++) begin
            real ideal;
            ideal = (k == 0) ? 1.0 : real'(1 << (k - 1));
            worst += (abs_real(c_bit_p[k] / unit_p - ideal) + abs_real(c_bit_n[k] / unit_n - ideal)) / 2.0;
        end
        return worst;
    endfunction

    function automatic string mode_name(input int index);
        return index == 1 ? "fast" : "slow";
    endfunction

    function automatic real abs_real(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    function automatic real max_real(input real a, input real b);
        return a > b ? a : b;
    endfunction

    // Offset and hysteresis, 4.5 sigma of noise in the worse mode of the
    // file, the DAC's deviation and the quantisation, in LSB at the input
    function automatic real error_bound_lsb(input real reference);
        real comparator_lsb, comparator_v;
        comparator_lsb = alpha * 2.0 * reference / 1024.0;
        comparator_v   = 0.0;
        for (int m = 0; m < 2; m++)
            if (mode_known[m])
                comparator_v = max_real(comparator_v,
                    max_real(abs_real(threshold_held0[m]), abs_real(threshold_held1[m])) + 4.5 * noise_rms[m]);
        return 0.5 + dac_deviation_lsb() + comparator_v / comparator_lsb;
    endfunction

    initial begin
        string level_name;

        read_param_file();
        if (!$value$plusargs("model_seed=%d", noise_seed))
            noise_seed = 1;
        noiseless = $test$plusargs("model_noiseless");

        // a mode with any comparator figure must have all four
        for (int m = 0; m < 2; m++) begin
            string name;
            name = mode_name(m);
            mode_known[m] = has_param({"cmp_threshold_held0_", name}) || has_param({"cmp_threshold_held1_", name})
                            || has_param({"cmp_noise_", name}) || has_param({"cmp_delay_", name});
            threshold_held0[m] = 0.0;
            threshold_held1[m] = 0.0;
            noise_rms[m]       = 0.0;
            delay_ns[m]        = 0.0;
            if (mode_known[m]) begin
                threshold_held0[m] = param({"cmp_threshold_held0_", name});
                threshold_held1[m] = param({"cmp_threshold_held1_", name});
                noise_rms[m]       = param({"cmp_noise_", name});
                delay_ns[m]        = 1e9 * param({"cmp_delay_", name});
                if (noiseless)
                    noise_rms[m] = 0.0;
            end
        end
        if (!mode_known[0] && !mode_known[1])
            $fatal(1, "sar_adc_model: %s has comparator figures of neither mode", param_file);

        for (int level = 0; level < LEVELS; level++) begin
            level_name = $sformatf("r_gate_%0dv%0d", level / 10, level % 10);
            r_gate[level] = param(level_name);
        end

        for (int k = 0; k < PLATES; k++) begin
            c_bit_p[k] = param($sformatf("c_p_b%0d", k));
            c_bit_n[k] = param($sformatf("c_n_b%0d", k));
        end
        c_att_p = param("c_att_p");
        c_att_n = param("c_att_n");
        c_par_p = param("c_par_p");
        c_par_n = param("c_par_n");

        leaking = 1'b0;
        for (int level = 0; level < LEAK_LEVELS; level++) begin
            leak_p[level] = param($sformatf("i_leak_p_%03dmv", 25 * level));
            leak_n[level] = param($sformatf("i_leak_n_%03dmv", 25 * level));
            if (leak_p[level] != 0.0 || leak_n[level] != 0.0)
                leaking = 1'b1;
        end

        c_array_p = 0.0;
        c_array_n = 0.0;
        for (int k = 0; k < PLATES; k++) begin
            c_array_p += c_bit_p[k];
            c_array_n += c_bit_n[k];
        end
        c_total_p = c_array_p + c_att_p + c_par_p;
        c_total_n = c_array_n + c_att_n + c_par_n;
        alpha     = (c_array_p / c_total_p + c_array_n / c_total_n) / 2.0;

        for (int m = 0; m < 2; m++)
            if (mode_known[m] && (noise_rms[m] < 0.0 || delay_ns[m] <= 0.0))
                $fatal(1, "sar_adc_model: negative noise or delay in %s", param_file);
        for (int level = 0; level < LEVELS; level++)
            if (r_gate[level] <= 0.0)
                $fatal(1, "sar_adc_model: gate resistance not positive in %s", param_file);
        for (int k = 0; k < PLATES; k++)
            if (c_bit_p[k] <= 0.0 || c_bit_n[k] <= 0.0)
                $fatal(1, "sar_adc_model: bit capacitance not positive in %s", param_file);

        error_lsb = error_bound_lsb(1.0);
    end

    // ------------------------------------------------------------------------
    // Clock gate and logic enable
    // ------------------------------------------------------------------------
    logic en_latched;
    logic clk_run;
    logic en_logic;

    always_latch
        if (!clk)
            en_latched = en;

    assign clk_run = clk & en_latched;

    initial en_logic = 1'b0;
    // An unknown en makes en_logic unknown, so that a bench that leaves en
    // undriven sees it instead of a running converter.
    always @(en)
        if (en === 1'b1)
            en_logic <= #(EN_LOGIC_DELAY_NS) 1'b1;
        else if (en === 1'b0)
            en_logic = 1'b0;
        else
            en_logic = 1'bx;

    // A rise that en undoes before the delay is over must not leave
    // en_logic high.
    always @(posedge en_logic)
        if (en !== 1'b1)
            en_logic = en === 1'b0 ? 1'b0 : 1'bx;

    // ------------------------------------------------------------------------
    // Logic
    // ------------------------------------------------------------------------
    logic       cmp;
    logic       sample;
    logic       cmp_en;
    logic [9:0] dac_p;
    logic [9:0] dac_n;
    logic [9:0] raw_code;
    logic       raw_valid;

    sar_logic logic_core (
        .clk_run  (clk_run),
        .rst_n    (rst_n),
        .en_logic (en_logic),
        .cmp      (cmp),
        .sample   (sample),
        .cmp_en   (cmp_en),
        .dac_p    (dac_p),
        .dac_n    (dac_n),
        .code     (raw_code),
        .valid    (raw_valid)
    );

    assign code  = raw_code & {BITS{en_logic}};
    assign valid = raw_valid & en_logic;

    // ------------------------------------------------------------------------
    // Sampling
    // ------------------------------------------------------------------------
    // The bottom plates of each side track their input through the source
    // and the bootstrapped gates. Every gate from b4 up has the MSB's time
    // constant, so the array is one pole of r_gate(v) * C(b10) behind the
    // source's own R * C(array). The gate resistance follows the plate's
    // level, which gives the signal-dependent settling of a near-Nyquist tone.
    real  plate_p, plate_n;
    real  vcm_held;
    logic tracking;

    assign tracking = sample & en_logic;

    initial begin
        plate_p   = 0.0;
        plate_n   = 0.0;
        vcm_held  = 0.3;
        sampled_v = 0.0;
    end

    function automatic real gate_resistance(input real level);
        real position;
        int  below;
        position = level * 10.0;
        if (position <= 0.0)
            return r_gate[0];
        if (position >= LEVELS - 1)
            return r_gate[LEVELS - 1];
        below = int'($floor(position));
        return r_gate[below] + (position - below) * (r_gate[below + 1] - r_gate[below]);
    endfunction

    function automatic real tracked(input real plate, input real source, input real c_msb, input real c_array);
        real tau_ns;
        tau_ns = 1e9 * (gate_resistance(plate) * c_msb + SOURCE_OHM * c_array);
        return plate + (source - plate) * (1.0 - $exp(-STEP_NS / tau_ns));
    endfunction

    always @(posedge tracking)
        while (tracking) begin
            #(STEP_NS);
            if (tracking) begin
                plate_p = tracked(plate_p, vinp, c_bit_p[PLATES-1], c_array_p);
                plate_n = tracked(plate_n, vinn, c_bit_n[PLATES-1], c_array_n);
            end
        end

    // The top switches open as sample falls, which freezes the charge.
    always @(negedge sample)
        if (en_logic) begin
            sampled_v = plate_p - plate_n;
            vcm_held  = vcm;
            error_lsb = error_bound_lsb(vref);
        end

    // ------------------------------------------------------------------------
    // DAC
    // ------------------------------------------------------------------------
    // Charge on each top plate is conserved from the sampling instant, but
    // for what the open top switch leaks onto it:
    //   v_top = vcm + (sum_k C_k (v_k - v_plate) + Q_leak) / (C_array + C_att + C_par)
    // The dummy unit b0 is driven to 0 on the P side and to vref on the N side.
    real leak_charge_p, leak_charge_n;

    function automatic real dac_charge(input real plate, input logic [9:0] bits, input logic dummy,
                                       input logic side_n);
        real charge;
        charge = 0.0;
        for (int k = 0; k < PLATES; k++) begin
            real level, c_k;
            level = (k == 0) ? (dummy ? vref : 0.0) : (bits[k-1] ? vref : 0.0);
            c_k   = side_n ? c_bit_n[k] : c_bit_p[k];
            charge += c_k * (level - plate);
        end
        return charge;
    endfunction

    function automatic real plate_top(input real charge, input logic side_n);
        charge += side_n ? leak_charge_n : leak_charge_p;
        return vcm_held + charge / (side_n ? c_total_n : c_total_p);
    endfunction

    function automatic real top_voltage(input real plate, input logic [9:0] bits, input logic dummy,
                                        input logic side_n);
        return plate_top(dac_charge(plate, bits, dummy, side_n), side_n);
    endfunction

    function automatic real leak_current(input real top, input logic side_n);
        real position;
        int  below;
        real below_current, above_current;
        position = top / LEAK_LEVEL_V;
        if (position <= 0.0)
            return side_n ? leak_n[0] : leak_p[0];
        if (position >= LEAK_LEVELS - 1)
            return side_n ? leak_n[LEAK_LEVELS-1] : leak_p[LEAK_LEVELS-1];
        below = int'($floor(position));
        below_current = side_n ? leak_n[below] : leak_p[below];
        above_current = side_n ? leak_n[below + 1] : leak_p[below + 1];
        return below_current + (position - below) * (above_current - below_current);
    endfunction

    // Leakage through the hold, at the top voltage of the trial in force.
    // A file without leakage skips the loop, whose every step would add
    // exactly zero. The plates hold still, so the bits' charge is summed
    // again only when a bit or vref changes.
    real leak_top_p, leak_top_n;
    real held_charge_p, held_charge_n, held_vref;
    logic [9:0] held_bits_p, held_bits_n;

    initial begin
        leak_charge_p = 0.0;
        leak_charge_n = 0.0;
    end

    always @(negedge sample) begin
        leak_charge_p = 0.0;
        leak_charge_n = 0.0;
        held_bits_p   = 'x;
        held_bits_n   = 'x;
        while (leaking && !sample && en_logic) begin
            #(LEAK_STEP_NS);
            if (dac_p !== held_bits_p || dac_n !== held_bits_n || vref != held_vref) begin
                held_bits_p   = dac_p;
                held_bits_n   = dac_n;
                held_vref     = vref;
                held_charge_p = dac_charge(plate_p, dac_p, 1'b0, 1'b0);
                held_charge_n = dac_charge(plate_n, dac_n, 1'b1, 1'b1);
            end
            leak_top_p = plate_top(held_charge_p, 1'b0);
            leak_top_n = plate_top(held_charge_n, 1'b1);
            leak_charge_p += leak_current(leak_top_p, 1'b0) * LEAK_STEP_NS * 1e-9;
            leak_charge_n += leak_current(leak_top_n, 1'b1) * LEAK_STEP_NS * 1e-9;
        end
    end

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------
    // It evaluates while clk_run is low in a conversion, and its decision
    // must reach the latch before the next rising edge resets it. A late
    // decision is lost and the latch keeps the previous one, as in the circuit.
    real  top_p, top_n;
    real  last_rise, high_time, period;
    real  threshold, noise;
    int   mode;
    logic decision;

    initial begin
        cmp       = 1'b0;
        last_rise = 0.0;
        period    = 0.0;
        high_time = 0.0;
    end

    always @(posedge clk_run) begin
        if (last_rise > 0.0)
            period = $realtime - last_rise;
        last_rise = $realtime;
    end

    always @(negedge clk_run)
        if (cmp_en && en_logic) begin
            high_time = $realtime - last_rise;
            mode      = speed ? 1 : 0;
            if (!mode_known[mode])
                $fatal(1, "sar_adc_model: %s has no comparator figures of %s mode, which this conversion runs in",
                       param_file, mode_name(mode));
            top_p     = top_voltage(plate_p, dac_p, 1'b0, 1'b0);
            top_n     = top_voltage(plate_n, dac_n, 1'b1, 1'b1);
            threshold = cmp ? threshold_held1[mode] : threshold_held0[mode];
            noise     = noise_rms[mode] * $itor($dist_normal(noise_seed, 0, 1000000)) / 1e6;
            decision  = (top_n - top_p + noise) > threshold;
            if (period > 0.0 && delay_ns[mode] < period - high_time)
                cmp <= #(delay_ns[mode]) decision;
        end

endmodule
