// ------------------------------------------------------------------
// wr_test_ctrl.sv          test window, phase check and readout
// ------------------------------------------------------------------

module wr_test_ctrl #(
    parameter int WINDOW = 1024
) (
    input  logic        test,
    input  logic        ref_clk,
    input  logic        tck,
    input  logic [39:0] smp,
    input  logic        div4,
    output logic        en,
    output logic        so,
    output logic        done
);

    // ==============================================================
    // Constants
    // ==============================================================

    // Three reference cycles cover the last word check and let the
    // closing window reach the DIV4 domain down to a 240 MHz ring.
    localparam int SETTLE      = 3;
    localparam int CYCLE_BITS  = $clog2(WINDOW + SETTLE + 1);
    localparam int COUNT_BITS  = 15;
    localparam int TAPS        = 40;
    localparam int RUN_MIN     = 18;
    localparam int RUN_MAX     = 22;

    typedef enum logic [2:0] {
        IDLE,
        ARM,
        RUN,
        DRAIN,
        FINISHED
    } phase_t;

    // ==============================================================
    // Word check
    // ==============================================================

    function automatic logic word_good(input logic [TAPS-1:0] word);
        int ones;
        int transitions;
        ones        = 0;
        transitions = 0;
        for (int i = 0; i < TAPS; i++) begin
            ones        += int'(word[i]);
            transitions += int'(word[i] ^ word[(i + 1) % TAPS]);
        end
        return (transitions == 2) && (ones >= RUN_MIN) && (ones <= RUN_MAX);
    endfunction

    // ==============================================================
    // Reference clock domain
    // ==============================================================

    // TEST low clears every flop of all three domains at once. Release
    // is safe because each domain holds its reset value until the
    // synchronised TEST, or a flag derived from it, arrives.

    logic [1:0]            test_sync;
    phase_t                phase;
    logic [CYCLE_BITS-1:0] cycles;
    logic                  window;
    logic                  sample_valid;
    logic                  pass;
    logic                  finished;

    always_ff @(posedge ref_clk or negedge test)
        if (!test) test_sync <= '0;
        else       test_sync <= {test_sync[0], 1'b1};

    // sequence
    always_ff @(posedge ref_clk or negedge test)
        if (!test) begin
            phase    <= IDLE;
            cycles   <= '0;
            en       <= 1'b0;
            window   <= 1'b0;
            finished <= 1'b0;
        end else begin
            case (phase)
                IDLE:
                    if (test_sync[1]) begin
                        phase <= ARM;
                        en    <= 1'b1;
                    end
                ARM: begin
                    phase  <= RUN;
                    window <= 1'b1;
                    cycles <= '0;
                end
                RUN:
                    if (cycles == CYCLE_BITS'(WINDOW - 1)) begin
                        phase  <= DRAIN;
                        window <= 1'b0;
                        cycles <= '0;
                    end else begin
                        cycles <= cycles + 1'b1;
                    end
                DRAIN:
                    if (cycles == CYCLE_BITS'(SETTLE - 1)) begin
                        phase    <= FINISHED;
                        en       <= 1'b0;
                        finished <= 1'b1;
                    end else begin
                        cycles <= cycles + 1'b1;
                    end
                default: ;
            endcase
        end

    // The front end captures a word on each gated edge, so the word
    // taken at edge k is checked at edge k+1. sample_valid marks the
    // WINDOW words whose capture edge ends a window cycle.
    always_ff @(posedge ref_clk or negedge test)
        if (!test) begin
            sample_valid <= 1'b0;
            pass         <= 1'b0;
        end else begin
            sample_valid <= window;
            if (phase == ARM)
                pass <= 1'b1;
            else if (sample_valid && !word_good(smp))
                pass <= 1'b0;
        end

    // ==============================================================
    // DIV4 domain
    // ==============================================================

    // The window passes through two flops at both ends, so the count
    // is within one of the DIV4 edges in the window.

    logic [1:0]            window_div4;
    logic [COUNT_BITS-1:0] count;

    always_ff @(posedge div4 or negedge test)
        if (!test) window_div4 <= '0;
        else       window_div4 <= {window_div4[0], window};

    // saturating count
    always_ff @(posedge div4 or negedge test)
        if (!test)
            count <= '0;
        else if (window_div4[1] && (count != '1))
            count <= count + 1'b1;

    // ==============================================================
    // TCK domain
    // ==============================================================

    // SO and DONE change on falling TCK edges and are sampled on
    // rising ones, with half a TCK period each side. DONE rises with
    // the pass bit on SO, so the first rising edge after DONE reads
    // the pass bit and the next 15 read the count, MSB first. TCK must
    // run for DONE to rise. pass and count are static for SETTLE
    // reference cycles before finished rises, so the load is a false
    // path.

    logic [1:0]              finished_tck;
    logic [COUNT_BITS:0]     shifter;

    always_ff @(negedge tck or negedge test)
        if (!test) finished_tck <= '0;
        else       finished_tck <= {finished_tck[0], finished};

    // load then shift, pass bit first
    always_ff @(negedge tck or negedge test)
        if (!test) begin
            shifter <= '0;
            done    <= 1'b0;
        end else if (finished_tck[1] && !done) begin
            shifter <= {pass, count};
            done    <= 1'b1;
        end else begin
            shifter <= {shifter[COUNT_BITS-1:0], 1'b0};
        end

    assign so = shifter[COUNT_BITS];

endmodule
