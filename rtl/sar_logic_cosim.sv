// ============================================================================
// sar_logic_cosim.sv   sar_logic with one vector each way for d_cosim
// ============================================================================
`timescale 1ps / 1ps

// The Icarus shim maps the first bit of each SPICE vector to the MSB of the
// port, and holds at most 32 bits a port. cmp_en, the complement of sample,
// is therefore left out and formed again in netlist/sar_logic_cosim.sp.
module sar_logic_cosim (
    input  logic [3:0]  d_in,
    output logic [31:0] d_out
);

    logic cmp_en;

    sar_logic core (
        .clk_run  (d_in[3]),
        .rst_n    (d_in[2]),
        .en_logic (d_in[1]),
        .cmp      (d_in[0]),
        .sample   (d_out[31]),
        .cmp_en   (cmp_en),
        .dac_p    (d_out[30:21]),
        .dac_n    (d_out[20:11]),
        .code     (d_out[10:1]),
        .valid    (d_out[0])
    );

endmodule
