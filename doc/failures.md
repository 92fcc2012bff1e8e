# Design failures

Each entry is a design failure met while building the IP, with its cause and its fix.

## 1. Bench run time with device noise

The first steady bench with seeded device noise took 56 s for 20 ns of a 600-transistor stand-in, against 22 s without noise. The trrandom sources stepped every 10 ps, and each step is a breakpoint that cuts the time step. The noise sources now step every 50 ps, with the sigma taken from the ring stage's noise density for that step, and the same run took 30 s.
