// ------------------------------------------------------------------
// wr_test_ctrl_cosim.sv    scalar-port top for ngspice d_cosim
// ------------------------------------------------------------------

// The Icarus bridge packs vector ports into 32-bit words and orders
// their bits MSB first, so every port of this top is a scalar.
`timescale 1ps / 1ps

// The edge code reads WINDOW from this default to check the count, so
// it is set here and nowhere else.
module wr_test_ctrl_cosim #(
    parameter int WINDOW = 2
) (
    input  logic test,
    input  logic ref_clk,
    input  logic tck,
    input  logic smp0,
    input  logic smp1,
    input  logic smp2,
    input  logic smp3,
    input  logic smp4,
    input  logic smp5,
    input  logic smp6,
    input  logic smp7,
    input  logic smp8,
    input  logic smp9,
    input  logic smp10,
    input  logic smp11,
    input  logic smp12,
    input  logic smp13,
    input  logic smp14,
    input  logic smp15,
    input  logic smp16,
    input  logic smp17,
    input  logic smp18,
    input  logic smp19,
    input  logic smp20,
    input  logic smp21,
    input  logic smp22,
    input  logic smp23,
    input  logic smp24,
    input  logic smp25,
    input  logic smp26,
    input  logic smp27,
    input  logic smp28,
    input  logic smp29,
    input  logic smp30,
    input  logic smp31,
    input  logic smp32,
    input  logic smp33,
    input  logic smp34,
    input  logic smp35,
    input  logic smp36,
    input  logic smp37,
    input  logic smp38,
    input  logic smp39,
    input  logic div4,
    output logic en,
    output logic so,
    output logic done
);

    // d_cosim sets the inputs before any process waits on them, so a
    // TEST held low from time zero makes no edge and every flop stays
    // unknown. A 1 ps pulse at start clears them, as the level-sensitive
    // reset of the silicon would.
    logic [1:0] start = 2'b00;
    logic       test_held;

    initial begin
        #1 start = 2'b01;
        #1 start = 2'b11;
    end

    assign test_held = start[1] ? test : !start[0];

    wr_test_ctrl #(
        .WINDOW (WINDOW)
    ) ctrl (
        .test    (test_held),
        .ref_clk (ref_clk),
        .tck     (tck),
        .smp     ({smp39, smp38, smp37, smp36, smp35, smp34, smp33, smp32, smp31, smp30,
                   smp29, smp28, smp27, smp26, smp25, smp24, smp23, smp22, smp21, smp20,
                   smp19, smp18, smp17, smp16, smp15, smp14, smp13, smp12, smp11, smp10,
                   smp9, smp8, smp7, smp6, smp5, smp4, smp3, smp2, smp1, smp0}),
        .div4    (div4),
        .en      (en),
        .so      (so),
        .done    (done)
    );

endmodule
