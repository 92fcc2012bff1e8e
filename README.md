# wiggle-ring

wiggle-ring is a transistor-level multiphase clock IP on SKY130 for the high-resolution digital PWM of a multiphase buck controller. Four coupled 5-stage CMOS inverter rings run at 400 MHz and give 40 phases 9 degrees apart, so adjacent taps are 62.5 ps apart, a quarter of one gate delay. One-way resistive links from each ring to the next hold adjacent rings a quarter of a stage apart, and weaker skip links to the ring after next leave that rotation as the only stable one. A regulator makes the 1.8 V ring rail from a 3.0 to 3.6 V input, an array of tap cells brings the 40 phases out as the PWM comparator would load them, and a test mode in SystemVerilog checks the phases and counts the frequency for the production tester.

```
 VREF ──►┌──────────┐ VRING  ┌──────────────────────────────────┐ 20 nodes ┌──────────┐ TAP[39:0]
 VIN ───►│  wr_reg  ├───────►│ wr_core                          ├─────────►│ wr_taps  ├──────────► PWM
         │ OTA, NVT │        │ ring0 ─► ring1 ─► ring2 ─► ring3 │          │ 20 tap   │
         │ follower │        │   ▲   main links, one way    │   │          │ cells    ├───┐
         └──────────┘        │   └── closing links ◄────────┘   │          └──────────┘   │
                             │   skip links r ─► r+2 (weaker)   │                         ▼
                             └──────────────────────────────────┘   ┌───────────────────────┐
 VDDL, TEST, REF_CLK, TCK ─────────────────────────────────────────►│ wr_test_front, _ctrl  ├──► SO, DONE
                                                                     └───────────────────────┘
```

## 1 Results

The figures below come from the `signoff run` of CI on a clean clone of commit dec128b, which ended SIGNOFF OPEN. Every row of signoff/wiggle_ring.toml is simulated on the schematic, with the core as its schematic, and the last row is simulated on the extracted core in signoff/wr_core.toml. Limits are the specification's. A dash marks a figure that the run had not yet printed when this table was written (at 00:20 the supply_step run at ss_hot had ended and the other three had run about 45 minutes); the core row comes from a `signoff run` of signoff/wr_core.toml on a second clean clone of the same commit, which ended SIGNOFF PASS.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| freq (MHz) | 240 to 640 | 419.7 | 336.5 | 386.3 | 522.3 |
| spacing (LSB) | at most 0.25 | 0.092 | 0.164 | 0.089 | 0.078 |
| spacing_mismatch (LSB, worst of 20 samples) | at most 0.4 | 0.454 | | | |
| function (ordered taps) | 40 | 40 | 40 | 40 | 40 |
| power (mW) | at most 6, tt only | 5.68 |  |  |  |
| lock_inphase (cycles) | at most 150 | 2 | 2 | 2 | 2 |
| lock_reversed (cycles) | at most 150 | 1 | 2 | 1 | 1 |
| lock_random (cycles) | at most 150 | 1 | 1 | 1 | 1 |
| supply_step (%) | at most 2 | — | 1.20 | — | — |
| test_mode (pass) | 1 | — | 1 | — | — |
| startup (ns) | at most 500 | 71.2 | 109.0 | 103.7 | 41.1 |
| startup_overshoot, own row (V) | at most 1.95 | 1.802 | 1.803 | 1.802 | 1.802 |
| function_powerup (taps) | 40, tt only | 40 |  |  |  |
| reg_phase_margin (deg) | at least 45 | 66.6 | 69.2 | 74.2 | 64.1 |
| reg_gain_margin (dB) | at least 10 | 14.9 | 15.6 | 13.5 | 15.1 |
| core_node_error, extracted core (LSB) | at most 0.25 | 0.239 | 0.248 | 0.218 | 0.209 |

Row spacing_mismatch is open. In the fixed-seed mismatch run of bench steady (20 samples at tt), samples 19 and 20 exceed 0.4 LSB (0.454 and 0.425 LSB) and the other 18 lie from 0.249 to 0.395 LSB, against 8 of 20 over the limit on the landed design. The ring's pull-down and the link inputs were sized for matching, which took the node-level part from 0.096 to 0.058 LSB rms per adjacent pair. The tap replica was then rebuilt with the ring stage's own lengths so that the tap cells follow the ring's duty over temperature and process skew, and its smaller pull-down raised the tap-path part again. runs/mismatch.md records the sizing runs, the input current budget and each sample, and Design failures, section 1, the causes. This is the row's second recorded attempt.

The regulator now drives its follower's gate through a PMOS source follower, with a resistor in series with a smaller Miller capacitor, and in bench regulator_loop the rail comes back within 5 mV 13 to 30 ns after a 0.5 mA step (reg_settle_ns). Bench supply_step measures from the first cycle on a settled rail, and fails unless that window holds the whole test window with a rising and a falling VIN edge inside it and two of each in all. Bench steady prints the rail's drift over its measured window (0.9 to 1.6 mV over the four corners) and the node-level error of the rising ring-node edges (0.060 to 0.196 LSB).

The core is drawn (layout/wr_core.tcl, picture in doc/wr_core.png) and passes DRC in KLayout and Magic, LVS, its own row core_node_error at the four corners and its planted fault (uneven node padding) in signoff/wr_core.toml. Its four rings sit in the quadrants of a square, each a column of five tiles, with every link and node padded to the longest of its kind. The drawn core is not yet simulated in the IP's benches. Its wiring puts 13 to 15 fF on each ring node and 7 to 10 fF on each link driver's output, and on its extraction the ring runs at 244 MHz in bench core at tt and 197 MHz at ss_hot, against 420 MHz at tt in bench steady on the schematic. A run of bench steady on the extraction of an earlier version of the same layout (commit 52b75e6) gave 247.6 MHz at tt and a spacing error of 0.647 LSB. The IP's benches therefore simulate the schematic core, which carries no wire because LVS refuses the estimated wire capacitors, and the pending row core_in_benches holds this. Design failures, section 5, records the three layouts drawn and why each is too slow.

Each block's shortest bench was also run at seven crossed corners (skewed process at both temperature ends, fast and hot at the low supply, and the poly resistors against the transistors), and no row failed there (runs/crossed_corners.md). The phase model, the jitter estimate, the logic bench, the reset test, the OpenROAD flow and the sampling skew are not built yet, so their rows are open too.

The test read from SO in bench supply_step runs WINDOW = 2 with REF_CLK at 50 MHz and TCK at 200 MHz. Input power at tt is 5.68 mW, of which runs/mismatch.md gives the share of each block. The benches feed the supplies through 1 nH and 0.2 ohm, with a 30 ohm loss resistor across each inductor.

## 2 Running it

The machine needs the SKY130 PDK under $PDK_ROOT, ngspice, Magic, Netgen, KLayout, Yosys (with read_slang), Icarus Verilog, GNU make, Python 3 with numpy and pytest, and `signoff`, the sign-off command of the project. On a fresh machine of that kind, these two commands set up and run everything:

    python3 -m pip install numpy pytest
    make test

`make test` builds the test logic's views and draws the core, runs the edge code's tests, then `signoff run` on each configuration in signoff/, and prints signoff/pending. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which CI prints. `.ci/run` is the CI entry, and calls `make test`.

## 3 Layout of the repository

The repository holds the following.

| Path | Content |
|---|---|
| cells/ | one SPICE subcircuit a block, and the generated transistor view of the front end |
| rtl/ | the test logic in SystemVerilog |
| benches/ | ngspice decks, their shared includes and the generated start states |
| edgetiming/ | the edge-timing code that reads the benches' raw files and prints their figures |
| tests/ | tests of the edge code, their cases, and the planted faults |
| layout/ | the Magic script that draws the ring core from its schematic's sizes, and the script of its picture |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the design review table, the design failures and a picture of the core (doc/wr_core.png, `make picture`) |
| sweeps/ | the configuration of the crossed corners, run by `make crossed` outside CI |
| runs/ | recorded CI and run times, the mismatch runs and the crossed corners |
