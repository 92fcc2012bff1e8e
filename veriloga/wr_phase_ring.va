// -----------------------------------------------------------------------------
// wr_phase_ring.va      one ring's phase in the coupled array
// -----------------------------------------------------------------------------
// The node holds the ring's phase in cycles, less the common carrier omega*t,
// which cancels from every lag. Time is in seconds.
`include "disciplines.vams"
`include "constants.vams"

`define HARMONIC(a, b, m, x) ((a)*cos((m)*`M_TWO_PI*(x)) + (b)*sin((m)*`M_TWO_PI*(x)))

module wr_phase_ring(phase, main_source, skip_source);
  inout phase, main_source, skip_source;
  electrical phase, main_source, skip_source;

  // ---------------------------------------------------------------------------
  // Ring period and link shifts (cycles of ring-phase difference at zero lag)
  // ---------------------------------------------------------------------------
  parameter real period     = 2.5e-9 from (0:inf);
  parameter real main_shift = 0.5;
  parameter real skip_shift = 0.0;

  // ---------------------------------------------------------------------------
  // Main link H, cycles per period against lag in cycles
  // ---------------------------------------------------------------------------
  parameter real main_c0 = 0.0;
  parameter real main_a1 = 0.0;  parameter real main_b1 = 0.0;
  parameter real main_a2 = 0.0;  parameter real main_b2 = 0.0;
  parameter real main_a3 = 0.0;  parameter real main_b3 = 0.0;
  parameter real main_a4 = 0.0;  parameter real main_b4 = 0.0;
  parameter real main_a5 = 0.0;  parameter real main_b5 = 0.0;
  parameter real main_a6 = 0.0;  parameter real main_b6 = 0.0;
  parameter real main_a7 = 0.0;  parameter real main_b7 = 0.0;
  parameter real main_a8 = 0.0;  parameter real main_b8 = 0.0;
  parameter real main_a9 = 0.0;  parameter real main_b9 = 0.0;

  // ---------------------------------------------------------------------------
  // Skip link G, cycles per period against lag in cycles
  // ---------------------------------------------------------------------------
  parameter real skip_c0 = 0.0;
  parameter real skip_a1 = 0.0;  parameter real skip_b1 = 0.0;
  parameter real skip_a2 = 0.0;  parameter real skip_b2 = 0.0;
  parameter real skip_a3 = 0.0;  parameter real skip_b3 = 0.0;
  parameter real skip_a4 = 0.0;  parameter real skip_b4 = 0.0;
  parameter real skip_a5 = 0.0;  parameter real skip_b5 = 0.0;
  parameter real skip_a6 = 0.0;  parameter real skip_b6 = 0.0;
  parameter real skip_a7 = 0.0;  parameter real skip_b7 = 0.0;
  parameter real skip_a8 = 0.0;  parameter real skip_b8 = 0.0;
  parameter real skip_a9 = 0.0;  parameter real skip_b9 = 0.0;

  real lag, main, skip;

  analog begin
    lag  = V(main_source) - V(phase) - main_shift;
    main = main_c0
         + `HARMONIC(main_a1, main_b1, 1, lag)
         + `HARMONIC(main_a2, main_b2, 2, lag)
         + `HARMONIC(main_a3, main_b3, 3, lag)
         + `HARMONIC(main_a4, main_b4, 4, lag)
         + `HARMONIC(main_a5, main_b5, 5, lag)
         + `HARMONIC(main_a6, main_b6, 6, lag)
         + `HARMONIC(main_a7, main_b7, 7, lag)
         + `HARMONIC(main_a8, main_b8, 8, lag)
         + `HARMONIC(main_a9, main_b9, 9, lag);

    lag  = V(skip_source) - V(phase) - skip_shift;
    skip = skip_c0
         + `HARMONIC(skip_a1, skip_b1, 1, lag)
         + `HARMONIC(skip_a2, skip_b2, 2, lag)
         + `HARMONIC(skip_a3, skip_b3, 3, lag)
         + `HARMONIC(skip_a4, skip_b4, 4, lag)
         + `HARMONIC(skip_a5, skip_b5, 5, lag)
         + `HARMONIC(skip_a6, skip_b6, 6, lag)
         + `HARMONIC(skip_a7, skip_b7, 7, lag)
         + `HARMONIC(skip_a8, skip_b8, 8, lag)
         + `HARMONIC(skip_a9, skip_b9, 9, lag);

    // period * d(theta)/dt = H(lag) + G(lag)
    I(phase) <+ period*ddt(V(phase)) - (main + skip);
  end
endmodule
