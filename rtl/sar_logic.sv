// ============================================================================
// sar_logic.sv   sequencer and registers of the 10-bit SAR ADC
// ============================================================================

module sar_logic (
    input  logic       clk_run,
    input  logic       rst_n,
    input  logic       en_logic,
    input  logic       cmp,
    output logic       sample,
    output logic       cmp_en,
    output logic [9:0] dac_p,
    output logic [9:0] dac_n,
    output logic [9:0] code,
    output logic       valid
);

    localparam int BITS   = 10;
    localparam int CYCLES = BITS + 2;

    // ------------------------------------------------------------------------
    // Clear and its release
    // ------------------------------------------------------------------------
    // en_logic and rst_n clear at once. The release runs through two
    // flip-flops and the running flag, so cycle 0 starts at the third rising
    // edge of clk_run after en_logic rises.
    logic       clear_n;
    logic [1:0] release_sync;
    logic       running;

    assign clear_n = rst_n & en_logic;

    always_ff @(posedge clk_run or negedge clear_n)
        if (!clear_n) begin
            release_sync <= '0;
            running      <= 1'b0;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
            running      <= release_sync[1];
        end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    logic [3:0] cycle;
    logic       last_cycle;

    assign last_cycle = running && cycle == 4'(CYCLES - 1);

    always_ff @(posedge clk_run or negedge clear_n)
        if (!clear_n)
            cycle <= '0;
        else if (last_cycle)
            cycle <= '0;
        else if (running)
            cycle <= cycle + 4'd1;

    // ------------------------------------------------------------------------
    // Next trial code
    // ------------------------------------------------------------------------
    // dac_p is the trial register. Bit i is tried from the end of cycle
    // 10 - i and decided at the end of cycle 11 - i, so the MSB trial is
    // set as cycle 2 starts.
    logic            converting_next;
    logic [BITS-1:0] trial_next;

    assign converting_next = running && cycle >= 4'd1 && cycle <= 4'(CYCLES - 2);

    always_comb begin
        trial_next = dac_p;
        for (int i = 0; i < BITS; i++) begin
            if (cycle == 4'(CYCLES - 1 - i))
                trial_next[i] = cmp;
            if (cycle == 4'(CYCLES - 2 - i))
                trial_next[i] = 1'b1;
        end
        if (!converting_next)
            trial_next = '0;
    end

    // ------------------------------------------------------------------------
    // Phase and DAC outputs
    // ------------------------------------------------------------------------
    always_ff @(posedge clk_run or negedge clear_n)
        if (!clear_n) begin
            sample <= 1'b1;
            dac_p  <= '0;
            valid  <= 1'b0;
        end else begin
            sample <= !converting_next;
            dac_p  <= trial_next;
            valid  <= last_cycle;
        end

    // dac_n is decoded from dac_p rather than registered, because each
    // flip-flop adds about 20 nA of leakage to power-down at fast_hot
    assign dac_n  = sample ? '0 : ~dac_p;
    assign cmp_en = ~sample;

    // ------------------------------------------------------------------------
    // Output register
    // ------------------------------------------------------------------------
    // The code is lost with the logic's rail in power-down, so it is cleared
    // with the rest and reads 0 until the first valid after a wake.
    always_ff @(posedge clk_run or negedge clear_n)
        if (!clear_n)
            code <= '0;
        else if (last_cycle)
            code <= {dac_p[BITS-1:1], cmp};

endmodule
