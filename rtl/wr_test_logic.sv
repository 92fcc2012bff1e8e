// ------------------------------------------------------------------
// wr_test_logic.sv         front end and controller as one block
// ------------------------------------------------------------------

module wr_test_logic #(
    parameter int WINDOW = 1024
) (
    input  wire        test,
    input  wire        ref_clk,
    input  wire        tck,
    input  wire [39:0] tap,
    output wire        so,
    output wire        done
);

    wire        en;
    wire [39:0] smp;
    wire        div4;

    wr_test_front front (
        .tap     (tap),
        .ref_clk (ref_clk),
        .en      (en),
        .smp     (smp),
        .div4    (div4)
    );

    wr_test_ctrl #(
        .WINDOW (WINDOW)
    ) ctrl (
        .test    (test),
        .ref_clk (ref_clk),
        .tck     (tck),
        .smp     (smp),
        .div4    (div4),
        .en      (en),
        .so      (so),
        .done    (done)
    );

endmodule
