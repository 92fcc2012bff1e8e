// ------------------------------------------------------------------
// kit_primitives.sv        kit flop and latch tables for Verilator
// ------------------------------------------------------------------

// In Verilator a sequential UDP runs as blocking code, so a kit flop's
// output would change in the same step as its clock and race the
// controller's flops. The bench keeps the kit's tables for the front
// end's flops and latch out by their include guards and takes these
// nonblocking processes in their place.

module sky130_fd_sc_hd__udp_dff$P (
    output logic Q,
    input  logic D,
    input  logic CLK
);

    always_ff @(posedge CLK) Q <= D;

endmodule

module sky130_fd_sc_hd__udp_dff$PR (
    output logic Q,
    input  logic D,
    input  logic CLK,
    input  logic RESET
);

    always_ff @(posedge CLK or posedge RESET)
        if (RESET) Q <= 1'b0;
        else       Q <= D;

endmodule

module sky130_fd_sc_hd__udp_dlatch$P (
    output logic Q,
    input  logic D,
    input  logic GATE
);

    always_latch if (GATE) Q <= D;

endmodule
