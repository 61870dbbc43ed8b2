// ============================================================================
// logic_bench.sv   self-checking testbench of the SAR logic on the model
// ============================================================================

`timescale 1ns/1ps

module logic_bench;

    localparam int  BITS      = 10;
    localparam int  CYCLES    = BITS + 2;
    localparam int  FULL_CODE = (1 << BITS) - 1;
    localparam int  OUTPUTS   = 2 * BITS + BITS + 3;

    localparam real VREF      = 1.0;
    localparam real VCM       = 0.3;
    localparam real INPUT_CM  = 0.5;
    localparam real LSB       = 2.0 * VREF / (1 << BITS);
    localparam real FAST_HALF = 1000.0 / 24.0 / 2.0;
    localparam real SLOW_HALF = 1000.0 / 3.0 / 2.0;

    // The register checks follow the comparator's own decisions exactly. The
    // code check against the ideal transfer leaves the bits below the
    // model's error bound unjudged, so a bound above 16 LSB is taken as a
    // broken model.
    localparam real MAX_ERROR_LSB = 16.0;
    localparam real TRACK_LSB     = 0.5;

    // The first sampling phase ends at the fifth rising edge of clk_run after
    // en_logic rises. en_logic lags en by the model's delay, which can cost
    // one more edge of clk.
    localparam int  WAKE_EDGES_MIN = 5;
    localparam int  WAKE_EDGES_MAX = 6;

    localparam int  SEED          = 20261;
    localparam int  FAST_CODES    = 1500;
    localparam int  SLOW_CODES    = 200;
    localparam int  MODE_CHANGES  = 8;
    localparam int  RANDOM_DROPS  = 24;
    localparam int  LOST_LIMIT    = 60;
    localparam real TIME_LIMIT_NS = 2.0e7;
    localparam int  PRINT_LIMIT   = 200;

    // ------------------------------------------------------------------------
    // Model
    // ------------------------------------------------------------------------
    real        vinp, vinn, vref, vcm;
    logic       clk, en, speed, rst_n;
    logic [9:0] code;
    logic       valid;

    // The tracking step is a hundred times the model's default. The ideal
    // parameters give a gate resistance that does not vary with the level,
    // so each step is the exact RC response to a held input, and the plates
    // settle fully within a sampling phase with either step.
    sar_adc_model #(.SOURCE_OHM(500.0), .STEP_NS(1.0)) dut (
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
    // Failures and unknown outputs
    // ------------------------------------------------------------------------
    int                 failures = 0;
    bit [OUTPUTS-1:0]   unknown_seen = '0;
    bit                 reset_seen = 0;

    task automatic fail(input string cause);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("FAIL %0.3f ns: %s", $realtime, cause);
        if (failures == PRINT_LIMIT)
            $display("FAIL %0.3f ns: further failures are counted but not printed", $realtime);
    endtask

    function automatic string output_name(input int index);
        if (index >= 23)
            return $sformatf("code[%0d]", index - 23);
        if (index == 22)
            return "valid";
        if (index == 21)
            return "sar_logic.sample";
        if (index == 20)
            return "sar_logic.cmp_en";
        if (index >= 10)
            return $sformatf("sar_logic.dac_p[%0d]", index - 10);
        return $sformatf("sar_logic.dac_n[%0d]", index);
    endfunction

    task automatic check_known(input string where);
        logic [OUTPUTS-1:0] outputs;
        outputs = {code, valid, dut.logic_core.sample, dut.logic_core.cmp_en,
                   dut.logic_core.dac_p, dut.logic_core.dac_n};
        for (int i = 0; i < OUTPUTS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown_seen[i]) begin
                unknown_seen[i] = 1;
                $display("UNKNOWN %0.3f ns: %s is %b %s", $realtime, output_name(i), outputs[i], where);
            end
    endtask

    function automatic int count_unknown();
        int count = 0;
        for (int i = 0; i < OUTPUTS; i++)
            count += unknown_seen[i];
        return count;
    endfunction

    // ------------------------------------------------------------------------
    // Clock and inputs
    // ------------------------------------------------------------------------
    real half_period = FAST_HALF;
    bit  clock_on    = 0;

    initial begin
        clk = 1'bx;
        wait (clock_on);
        clk = 1'b0;
        forever begin
            #(half_period) clk = 1'b1;
            #(half_period) clk = 1'b0;
        end
    end

    int      seed = SEED;
    real     applied = 0.0;
    realtime input_time = 0.0;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * $itor($dist_uniform(seed, 0, 1000000)) / 1.0e6;
    endfunction

    task automatic set_input(input real differential);
        vinp       = INPUT_CM + differential / 2.0;
        vinn       = INPUT_CM - differential / 2.0;
        applied    = differential;
        input_time = $realtime;
    endtask

    task automatic set_mode(input bit fast);
        speed       = fast;
        half_period = fast ? FAST_HALF : SLOW_HALF;
    endtask

    // ------------------------------------------------------------------------
    // Monitor
    // ------------------------------------------------------------------------
    // The outputs are observed 1 ps after every falling edge of clk, in the
    // middle of a cycle, where sar_logic's outputs are settled. The cycle of
    // the running conversion is counted from the falls of sample alone.
    typedef enum {WAITING, RUNNING, LOST} monitor_state_t;

    monitor_state_t state = WAITING;
    bit             monitor_on = 0;
    int             after_fall = 0;
    int             phase = -1;
    int             since_release = 0;
    int             conversions_checked = 0;
    int             interruptions_made = 0;
    realtime        last_drop = -1.0;
    realtime        observed_time = 0.0;
    logic           was_sample = 1'b1;
    logic [9:0]     held_code = '0;
    real            conversion_input;
    bit             input_settled;
    logic [9:0]     decisions;
    bit [FULL_CODE:0] codes_seen = '0;
    real            worst_deviation = 0.0;
    event           observed;

    always @(negedge en or negedge rst_n) begin
        last_drop     = $realtime;
        since_release = 0;
    end

    always @(posedge clk)
        if (en === 1'b1 && rst_n === 1'b1)
            since_release++;
        else
            since_release = 0;

    // decision that the rising edge ending each bit cycle registers
    always @(posedge clk)
        if (state == RUNNING && phase >= 2)
            decisions[CYCLES - 1 - phase] = dut.logic_core.cmp;

    task automatic start_conversion();
        state            = RUNNING;
        after_fall       = 0;
        phase            = 2;
        conversion_input = applied;
        input_settled    = ($realtime - input_time) > 4.0 * half_period;
        decisions        = 'x;
    endtask

    // decided bits above the trial bit of the cycle, the trial bit set
    function automatic logic [9:0] expected_trial(input int cycle);
        int         bit_index;
        logic [9:0] upper;
        bit_index = CYCLES - 1 - cycle;
        upper     = ~((10'd1 << (bit_index + 1)) - 10'd1);
        return (decisions & upper) | (10'd1 << bit_index);
    endfunction

    function automatic string cycle_text();
        if (phase < 0)
            return "outside a conversion";
        return $sformatf("in cycle %0d", phase);
    endfunction

    task automatic check_drivers(input logic [9:0] trial, input bit converting);
        logic [9:0] dac_p, dac_n;
        logic       cmp_en;
        dac_p  = dut.logic_core.dac_p;
        dac_n  = dut.logic_core.dac_n;
        cmp_en = dut.logic_core.cmp_en;
        if (dac_p !== trial)
            fail($sformatf("dac_p %b %s, expected %b", dac_p, cycle_text(), trial));
        if (dac_n !== (converting ? ~trial : 10'd0))
            fail($sformatf("dac_n %b with dac_p %b %s", dac_n, dac_p, cycle_text()));
        if (cmp_en !== converting)
            fail($sformatf("cmp_en %b %s", cmp_en, cycle_text()));
    endtask

    task automatic check_code();
        real sampled, bound, position, deviation;
        int  ideal;

        sampled  = dut.sampled_v;
        bound    = dut.error_lsb;
        position = (sampled / (2.0 * VREF) + 0.5) * (1 << BITS);
        ideal    = int'($floor(position));
        ideal    = ideal < 0 ? 0 : ideal > FULL_CODE ? FULL_CODE : ideal;
        if (position < 0.0)
            position = 0.0;
        if (position > FULL_CODE + 1)
            position = FULL_CODE + 1;
        deviation = code + 0.5 - position;
        if (deviation > worst_deviation || -deviation > worst_deviation)
            worst_deviation = deviation < 0.0 ? -deviation : deviation;

        if (deviation > bound || deviation < -bound)
            fail($sformatf("code %0d for %+.6f V sampled, ideal %0d, %.3f LSB from the ideal transfer against the model's bound of %.3f LSB",
                           code, sampled, ideal, deviation, bound));
        if (input_settled && (sampled - conversion_input > TRACK_LSB * LSB
                              || conversion_input - sampled > TRACK_LSB * LSB))
            fail($sformatf("%+.6f V sampled from an input held at %+.6f V", sampled, conversion_input));
        if (!$isunknown(code))
            codes_seen[code] = 1;
        conversions_checked++;
    endtask

    task automatic observe();
        logic sample_now;
        bit   held, fall;

        sample_now = dut.logic_core.sample;
        held       = !(en === 1'b1 && rst_n === 1'b1);
        fall       = was_sample === 1'b1 && sample_now === 1'b0;
        check_known("in operation");

        // en or rst_n low, or low and back again since the last observation
        if (held || last_drop > observed_time) begin
            state     = WAITING;
            phase     = -1;
            held_code = '0;
        end

        if (held) begin
            if (valid !== 1'b0)
                fail($sformatf("valid is %b with en %b and rst_n %b", valid, en, rst_n));
            if (code !== '0)
                fail($sformatf("code %0d with en %b and rst_n %b, expected 0", code, en, rst_n));
            if (sample_now !== 1'b1)
                fail("sample is not high while the logic is cleared");
            check_drivers('0, 1'b0);
            return;
        end

        case (state)
            WAITING: begin
                if (valid !== 1'b0)
                    fail("valid before the first conversion after a release");
                if (code !== held_code)
                    fail($sformatf("code %0d before the first conversion after a release, expected 0", code));
                if (!fall)
                    check_drivers('0, 1'b0);
                if (fall) begin
                    if (since_release < WAKE_EDGES_MIN || since_release > WAKE_EDGES_MAX)
                        fail($sformatf("first sampling phase ended at rising edge %0d after the release, expected %0d to %0d",
                                       since_release, WAKE_EDGES_MIN, WAKE_EDGES_MAX));
                    start_conversion();
                    check_drivers(expected_trial(phase), 1'b1);
                end else if (sample_now !== 1'b1) begin
                    fail("sample low before the first conversion after a release");
                    state = LOST;
                end else if (since_release > WAKE_EDGES_MAX) begin
                    fail($sformatf("no conversion started within %0d rising edges of the release", WAKE_EDGES_MAX));
                    state = LOST;
                end
            end

            RUNNING: begin
                after_fall++;
                phase = (after_fall + 2) % CYCLES;
                if (fall) begin
                    if (after_fall != CYCLES)
                        fail($sformatf("sampling phase ended %0d cycles after the last one, expected %0d",
                                       after_fall, CYCLES));
                    start_conversion();
                    check_drivers(expected_trial(phase), 1'b1);
                end else if (after_fall <= CYCLES - 3) begin
                    if (sample_now !== 1'b0)
                        fail($sformatf("sample high in cycle %0d of a conversion", phase));
                    if (valid !== 1'b0)
                        fail($sformatf("valid in cycle %0d of a conversion", phase));
                    if (code !== held_code)
                        fail($sformatf("code changed from %0d to %0d in cycle %0d", held_code, code, phase));
                    check_drivers(expected_trial(phase), 1'b1);
                end else if (after_fall == CYCLES - 2) begin
                    if (sample_now !== 1'b1)
                        fail("sample low in cycle 0");
                    if (valid !== 1'b1)
                        fail("no valid at the end of a conversion");
                    else
                        check_code();
                    if (code !== decisions)
                        fail($sformatf("code %b differs from the comparator's decisions %b", code, decisions));
                    check_drivers('0, 1'b0);
                    held_code = code;
                end else if (after_fall == CYCLES - 1) begin
                    check_drivers('0, 1'b0);
                    if (sample_now !== 1'b1)
                        fail("sample low in cycle 1");
                    if (valid !== 1'b0)
                        fail("valid high for more than one cycle");
                    if (code !== held_code)
                        fail($sformatf("code changed from %0d to %0d in cycle 1", held_code, code));
                end else begin
                    fail($sformatf("no new conversion %0d cycles after the last one", CYCLES));
                    state = LOST;
                    phase = -1;
                end
            end

            LOST:
                if (fall)
                    start_conversion();
        endcase
    endtask

    always @(negedge clk) begin
        #0.001;
        if (monitor_on)
            observe();
        was_sample    = dut.logic_core.sample;
        observed_time = $realtime;
        -> observed;
    end

    // A valid that rises between two observations must belong to a
    // conversion that is due and was not interrupted.
    always @(posedge valid) begin
        #0.001;
        if (monitor_on && valid === 1'b1 && state != LOST
                && !(state == RUNNING && after_fall == CYCLES - 3 && last_drop <= observed_time))
            fail("valid rose with no conversion due");
    end

    always @(posedge clk)
        if (reset_seen) begin
            #(half_period / 2.0);
            check_known("a quarter period after a rising edge of clk");
        end

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------
    task automatic wait_phase(input int cycle);
        int count = 0;
        do begin
            @(observed);
            count++;
        end while (phase != cycle && count < LOST_LIMIT);
        if (phase != cycle)
            fail($sformatf("stimulus found no cycle %0d within %0d cycles", cycle, LOST_LIMIT));
    endtask

    task automatic wait_conversion(input string cause);
        int count = 0;
        int previous = conversions_checked;
        while (conversions_checked == previous && count < LOST_LIMIT) begin
            @(observed);
            count++;
        end
        if (conversions_checked == previous)
            fail($sformatf("no conversion within %0d cycles %s", LOST_LIMIT, cause));
    endtask

    // next conversion's input, set in the hold phase of the one before
    task automatic convert(input real differential);
        wait_phase(2);
        set_input(differential);
        wait_conversion("after an input was set");
    endtask

    // in the given cycle at a fraction of the period from its rising edge
    task automatic wait_point(input int cycle, input real fraction);
        if (fraction >= 0.5) begin
            wait_phase(cycle);
            #((fraction - 0.5) * 2.0 * half_period);
        end else begin
            wait_phase((cycle + CYCLES - 1) % CYCLES);
            #((fraction + 0.5) * 2.0 * half_period);
        end
    endtask

    task automatic drop_enable(input int cycle, input real fraction, input real periods);
        wait_point(cycle, fraction);
        en = 1'b0;
        interruptions_made++;
        set_input(uniform(-VREF, VREF));
        #(periods * 2.0 * half_period);
        en = 1'b1;
        wait_conversion($sformatf("after en fell in cycle %0d", cycle));
    endtask

    // rst_n falls on the rising edge that starts the cycle, or on the
    // falling edge in its middle, and rises a quarter period off an edge
    task automatic pulse_reset(input int cycle, input bit on_rising);
        wait_phase((cycle + CYCLES - 1) % CYCLES);
        if (on_rising)
            @(posedge clk);
        else
            @(negedge clk);
        rst_n = 1'b0;
        interruptions_made++;
        set_input(uniform(-VREF, VREF));
        #(4.5 * half_period);
        rst_n = 1'b1;
        wait_conversion($sformatf("after rst_n fell in cycle %0d", cycle));
    endtask

    // Random start and width, both kept a tenth of a half period or more
    // from any edge of clk, so that the release never races a rising edge.
    task automatic random_pulse(input bit on_enable);
        int  skip;
        real start, width;
        skip  = $dist_uniform(seed, 0, CYCLES - 1);
        start = $dist_uniform(seed, 0, 1) + uniform(0.1, 0.4);
        width = $dist_uniform(seed, 0, 5) + uniform(0.1, 0.4);
        repeat (skip)
            @(observed);
        #(start * half_period);
        if (on_enable)
            en = 1'b0;
        else
            rst_n = 1'b0;
        interruptions_made++;
        set_input(uniform(-VREF, VREF));
        #(width * half_period);
        if (on_enable)
            en = 1'b1;
        else
            rst_n = 1'b1;
        wait_conversion(on_enable ? "after a random drop of en" : "after a random pulse of rst_n");
    endtask

    task automatic interruptions();
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            drop_enable(cycle, 0.25, 3.0);
            drop_enable(cycle, 0.75, 3.0);
            drop_enable(cycle, 0.1, 0.3);
            drop_enable(cycle, 0.6, 0.3);
        end
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            pulse_reset(cycle, 1'b1);
            pulse_reset(cycle, 1'b0);
        end
        repeat (RANDOM_DROPS) begin
            random_pulse(1'b1);
            random_pulse(1'b0);
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    real fixed_inputs [0:9];

    initial begin
        // The outer two lie 10 LSB beyond full scale, so that codes 0 and
        // 1023 appear with a drawn comparator offset.
        fixed_inputs = '{-1.02, -1.0, -1.0 + LSB, -0.5, -LSB, 0.0, LSB, 0.5, 1.0 - LSB, 1.02};

        // Real inputs have no unknown value, so vinp and vinn stay at 0 V
        // and vref and vcm at their levels while clk, en, speed and rst_n
        // are unknown.
        vref  = VREF;
        vcm   = VCM;
        vinp  = 0.0;
        vinn  = 0.0;
        en    = 1'bx;
        speed = 1'bx;
        rst_n = 1'bx;
        #1.0;
        if (dut.error_lsb != dut.error_lsb || dut.error_lsb < 0.5 || dut.error_lsb > MAX_ERROR_LSB)
            fail($sformatf("the model's error bound of %.3f LSB lies outside 0.5 to %.1f LSB",
                           dut.error_lsb, MAX_ERROR_LSB));

        // reset with every other input unknown
        #99.0;
        rst_n      = 1'b0;
        reset_seen = 1;
        #1.0;
        check_known("after rst_n fell with clk, en and speed unknown");
        #100.0;
        check_known("in reset with clk, en and speed unknown");

        // power-down, then en rises
        set_mode(1'b1);
        en       = 1'b0;
        clock_on = 1;
        repeat (4) @(negedge clk);
        #(half_period / 2.0);
        check_known("in reset and power-down with the clock running");
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        #(half_period / 2.0);
        check_known("in power-down after reset");
        set_input(fixed_inputs[0]);
        @(negedge clk);
        monitor_on = 1;
        #(half_period / 2.0);
        en = 1'b1;
        wait_conversion("after en rose from power-down");

        // codes over the range, fast mode
        foreach (fixed_inputs[i])
            convert(fixed_inputs[i]);
        repeat (FAST_CODES)
            convert(uniform(-VREF, VREF));

        // mode and clock changes between conversions
        for (int change = 0; change < MODE_CHANGES; change++) begin
            wait_phase(0);
            set_mode(change % 2);
            repeat (3)
                convert(uniform(-VREF, VREF));
        end

        // slow mode
        wait_phase(0);
        set_mode(1'b0);
        repeat (SLOW_CODES)
            convert(uniform(-VREF, VREF));

        interruptions();

        // fast mode, with the change made in power-down
        wait_phase(2);
        en = 1'b0;
        set_mode(1'b1);
        set_input(uniform(-VREF, VREF));
        #(10.0 * half_period);
        en = 1'b1;
        wait_conversion("after a change to fast mode in power-down");
        interruptions();

        // the inputs must have reached both ends and every part of the range
        if (!codes_seen[0] || !codes_seen[FULL_CODE])
            fail("codes 0 and 1023 were not both converted");
        for (int group = 0; group < 16; group++)
            if (codes_seen[group * 64 +: 64] == '0)
                fail($sformatf("no code from %0d to %0d was converted", group * 64, group * 64 + 63));

        $display("conversions checked: %0d, interruptions by en or rst_n: %0d", conversions_checked, interruptions_made);
        $display("largest distance from the ideal transfer: %.3f LSB, against the model's bound of %.3f LSB",
                 worst_deviation, dut.error_lsb);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", count_unknown());
        $finish;
    end

    initial begin
        #(TIME_LIMIT_NS);
        $fatal(1, "logic_bench: no end within %.0f ns", TIME_LIMIT_NS);
    end

endmodule
