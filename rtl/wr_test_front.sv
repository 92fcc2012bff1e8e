// ------------------------------------------------------------------
// wr_test_front.sv         tap sampling flops and ring prescaler
// ------------------------------------------------------------------

`ifdef USE_POWER_PINS
`define WR_POWER .VPWR(vddl), .VGND(vss), .VPB(vddl), .VNB(vss),
`else
`define WR_POWER
`endif

module wr_test_front (
`ifdef USE_POWER_PINS
    inout  wire        vddl,
    inout  wire        vss,
`endif
    input  wire [39:0] tap,
    input  wire        ref_clk,
    input  wire        en,
    output wire [39:0] smp,
    output wire        div4
);

    localparam int TAPS     = 40;
    localparam int BRANCHES = 5;
    localparam int LEAVES   = TAPS / BRANCHES;

    wire [TAPS-1:0]     tap_buffered;
    wire [TAPS-1:0]     tap_twin;
    wire                sample_root;
    wire [BRANCHES-1:0] sample_clock;
    wire                prescale_clock;
    wire                half;
    wire                half_n;
    wire                quarter;
    wire                quarter_n;

    // ==============================================================
    // Tap inputs
    // ==============================================================

    // tap buffers
    for (genvar i = 0; i < TAPS; i++) begin : input_stage
        sky130_fd_sc_hd__buf_1 buffer (
            `WR_POWER
            .A (tap[i]),
            .X (tap_buffered[i])
        );
    end

    // Every buffered tap drives a flop and one more buffer. Only the
    // second buffer of tap 0 is used (it clocks the prescaler), and
    // the others load their taps alike, so that no tap is late. Keep
    // stops synthesis from removing the unloaded ones.
    for (genvar i = 0; i < TAPS; i++) begin : twin_stage
        (* keep *)
        sky130_fd_sc_hd__buf_1 twin (
            `WR_POWER
            .A (tap_buffered[i]),
            .X (tap_twin[i])
        );
    end

    // ==============================================================
    // Sampling clock
    // ==============================================================

    // The latch in the gate cell holds EN while REF_CLK is high, so
    // the gated clock never glitches. Five equal branches of eight
    // flops keep the leaf loads alike, to hold the sampling spread.
    sky130_fd_sc_hd__dlclkp_4 sample_gate (
        `WR_POWER
        .CLK  (ref_clk),
        .GATE (en),
        .GCLK (sample_root)
    );

    for (genvar b = 0; b < BRANCHES; b++) begin : sample_tree
        sky130_fd_sc_hd__clkbuf_4 driver (
            `WR_POWER
            .A (sample_root),
            .X (sample_clock[b])
        );
    end

    // ==============================================================
    // Sampling flops
    // ==============================================================

    for (genvar i = 0; i < TAPS; i++) begin : sampler
        sky130_fd_sc_hd__dfxtp_1 flop (
            `WR_POWER
            .CLK (sample_clock[i / LEAVES]),
            .D   (tap_buffered[i]),
            .Q   (smp[i])
        );
    end

    // ==============================================================
    // Prescaler
    // ==============================================================

    // EN reaches this gate asynchronously to tap 0. The gate latch
    // only opens while tap 0 is low, so the prescaler clock starts
    // and stops on whole pulses.
    sky130_fd_sc_hd__dlclkp_1 prescale_gate (
        `WR_POWER
        .CLK  (tap_twin[0]),
        .GATE (en),
        .GCLK (prescale_clock)
    );

    // Ripple of two toggle flops, held clear while EN is low so that
    // DIV4 is known from power-up. EN releases them asynchronously to
    // tap 0, which can lose the first toggle. The prescaler's phase is
    // free in any case, and the window opens a REF_CLK cycle later.
    sky130_fd_sc_hd__dfrbp_1 half_stage (
        `WR_POWER
        .CLK     (prescale_clock),
        .D       (half_n),
        .RESET_B (en),
        .Q       (half),
        .Q_N     (half_n)
    );

    sky130_fd_sc_hd__dfrbp_1 quarter_stage (
        `WR_POWER
        .CLK     (half),
        .D       (quarter_n),
        .RESET_B (en),
        .Q       (quarter),
        .Q_N     (quarter_n)
    );

    sky130_fd_sc_hd__clkbuf_2 div4_driver (
        `WR_POWER
        .A (quarter),
        .X (div4)
    );

endmodule
