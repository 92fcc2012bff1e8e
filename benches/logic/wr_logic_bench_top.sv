// ------------------------------------------------------------------
// wr_logic_bench_top.sv    test logic with EN and DIV4 brought out
// ------------------------------------------------------------------

module wr_logic_bench_top (
    input  wire        test,
    input  wire        ref_clk,
    input  wire        tck,
    input  wire [39:0] tap,
    output wire        so,
    output wire        done,
    output wire        en,
    output wire        div4
);

    wr_test_logic #(
        .WINDOW (1024)
    ) block (
        .test    (test),
        .ref_clk (ref_clk),
        .tck     (tck),
        .tap     (tap),
        .so      (so),
        .done    (done)
    );

    assign en   = block.en;
    assign div4 = block.div4;

endmodule
