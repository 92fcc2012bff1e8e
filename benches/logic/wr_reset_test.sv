// ------------------------------------------------------------------
// wr_reset_test.sv         unknown outputs from power-up, in Icarus
// ------------------------------------------------------------------

`timescale 1ps / 1fs

module wr_reset_test;

    // ==============================================================
    // Stimulus
    // ==============================================================

    // The gate netlist has TEST low from time zero, as the tester
    // holds it at power-up. The RTL's reset is edge-triggered, so in
    // its run TEST is unknown for 1 ns and then falls.
`ifdef RTL
    localparam string VARIANT = "rtl";
    logic test;
    initial #1000 test = 1'b0;
`else
    localparam string VARIANT = "netlist";
    logic test = 1'b0;
`endif

    logic        ref_clk   = 1'b0;
    logic        tck       = 1'b0;
    logic        running   = 1'b0;
    logic [39:0] tap       = 40'h00000fffff;

    wire so;
    wire done;

    wr_test_logic dut (
        .test    (test),
        .ref_clk (ref_clk),
        .tck     (tck),
        .tap     (tap),
        .so      (so),
        .done    (done)
    );

    // REF_CLK 50 MHz, TCK 200 MHz, a 400 MHz ring stepping one tap a
    // sixteenth of a nanosecond
    always #10000 if (running) ref_clk = !ref_clk;
    always #2500  if (running) tck = !tck;
    always #62.5  if (running) tap = {tap[38:0], tap[39]};

    // ==============================================================
    // Unknown outputs
    // ==============================================================

    string phase    = "";
    int    samples  = 0;
    int    unknowns = 0;

    task automatic sample();
        samples++;
        unknowns += int'($isunknown(dut.en)) + int'($isunknown(so)) + int'($isunknown(done));
    endtask

    task automatic open_phase(string name);
        phase    = name;
        samples  = 0;
        unknowns = 0;
    endtask

    task automatic close_phase();
        $display("reset %s phase %s samples %0d unknowns %0d", VARIANT, phase, samples, unknowns);
    endtask

    always @(posedge ref_clk or posedge tck)
        if (phase != "") sample();

    // ==============================================================
    // Sequence
    // ==============================================================

    int done_seen = 0;

    initial begin
        // clocks stopped, every flop as it powered up
        #10000;
        open_phase("powerup");
        repeat (5) begin
            sample();
            #10000;
        end
        close_phase();

        // clocks and ring running, TEST still low
        running = 1'b1;
        open_phase("test_low");
        #1000000;
        close_phase();

        // one whole test and its read-out
        open_phase("test");
        test = 1'b1;
        fork
            @(posedge done) done_seen = 1;
            #30000000;
        join_any
        disable fork;
        repeat (20) @(posedge tck);
        close_phase();
        $display("reset %s done %0d", VARIANT, done_seen);

        // TEST low again
        open_phase("test_low_again");
        test = 1'b0;
        #1000000;
        close_phase();

        $display("reset %s end", VARIANT);
        $finish;
    end

endmodule
