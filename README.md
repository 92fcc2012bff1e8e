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

The figures below are on the schematic, from the `signoff run` of CI on a clean clone of commit 0c39c90, which ended SIGNOFF OPEN, before the core was drawn. Limits are the specification's.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| freq (MHz) | 240 to 640 | 387.3 | 313.9 | 348.8 | 470.9 |
| spacing (LSB) | at most 0.25 | 0.091 | 0.101 | 0.151 | 0.134 |
| function (ordered taps) | 40 | 40 | 40 | 40 | 40 |
| power (mW) | at most 6, tt only | 5.76 | | | |
| lock_inphase (cycles) | at most 150 | 2 | 2 | 2 | 2 |
| lock_reversed (cycles) | at most 150 | 2 | 2 | 2 | 2 |
| lock_random (cycles) | at most 150 | 1 | 1 | 1 | 1 |
| supply_step (%) | at most 2 | 3.35 | 1.58 | 2.48 | 4.22 |
| test_mode (pass) | 1 | 1 | 1 | 1 | 1 |
| startup (ns) | at most 500 | 193.4 | 218.8 | 240.1 | 155.1 |
| startup_overshoot, own row (V) | at most 1.95 | 1.843 | 1.793 | 1.844 | 1.891 |
| function_powerup (taps) | 40, tt only | 40 | | | |
| reg_phase_margin (deg) | at least 45 | 73.8 | 74.0 | 78.2 | 73.1 |
| reg_gain_margin (dB) | at least 10 | 15.7 | 15.5 | 17.0 | 15.9 |

Two measured rows are open. The fixed-seed mismatch run of bench steady (20 samples at tt) gave a worst spacing error from 0.26 to 0.51 LSB, and 8 of the 20 samples exceed the 0.4 LSB limit of row spacing_mismatch. Row supply_step misses its 2% at tt, ss_cold and ff_cold. The rings start from their .ic state drawing about 0.6 mA less than when running, so the rail sags 30 to 45 mV, and the regulator loop, whose unity-gain frequency is 1.7 to 3.3 MHz, takes about 100 ns to recover. The VIN step alone moves the rail by about 6 mV. These causes come from runs of the clock alone and of the regulator alone, described in Design failures, section 2. The phase model, the jitter estimate, the logic bench, the reset test and the OpenROAD flow are not built yet, so their rows are open too.

The test read from SO in bench supply_step runs WINDOW = 2 with REF_CLK at 50 MHz and TCK at 200 MHz. It read pass bit 1 at every corner and counts of 4, 3, 4 and 5 against 3.94, 3.17, 3.55 and 4.81 expected (tt, ss_hot, ss_cold, ff_cold). Bench steady also prints the cycle-to-cycle spacing sigma (0.004 to 0.007 LSB over the four corners) and the mean true-to-complement offset (-0.097 to +0.054 LSB). The benches feed the supplies through 1 nH and 0.2 ohm, with a 30 ohm loss resistor across each inductor.

The core is now drawn (layout/wr_core.tcl, picture in doc/wr_core.png), and every bench simulates its extraction. Its four rings sit in the quadrants of a square, each a column of five tiles 8.5 um apart, and every link and node is padded to the metal of the longest of its class, so that loads of one kind are alike. The drawn core still runs at about 60% of the schematic's frequency, because its wiring loads the ring nodes with 13.0 to 14.7 fF and the link drivers' outputs with 6.6 to 10.3 fF, against the schematic's estimates of 2 and 3 fF (Design failures, section 5). The first cut, with 17 fF per node and 17 to 33 fF per link driver, ran at 212.7 MHz in the core bench at tt, and a redraw with one row per ring ran at 272 MHz but failed row core_node_error at ss_hot. The following figures are at tt. The core bench ran with `signoff sim` on both views, the steady bench with `signoff sim` on the extraction, and the schematic's steady figures are CI's, above.

| Figure | Schematic | Extraction |
|---|---|---|
| core bench, freq_mhz | 409.7 | 250.0 |
| core bench, node_err_lsb (at most 0.25) | 0.045 | 0.192 |
| steady, freq (MHz) | 387.3 | 247.6 |
| steady, spacing (LSB) | 0.091 | 0.647 |
| steady, ordered taps | 40 | 40 |
| steady, power (mW) | 5.76 | 5.13 |

The `signoff run` of signoff/wr_core.toml passed DRC (KLayout and Magic), LVS, the core row at the four corners (0.192, 0.215, 0.170 and 0.152 LSB at tt, ss_hot, ss_cold and ff_cold, at 250.0, 202.5, 232.1 and 305.4 MHz) and its planted fault, uneven node padding, which gave 0.287 LSB at ss_hot (0.223, 0.187 and 0.177 at the others). In bench steady on the extraction the taps kept their order, but the spacing error of 0.647 LSB fails its row (at most 0.25), the mean true-to-complement offset was 0.476 LSB, and `signoff sim` printed no edge_last, because tap 0 did not rise 32 times within the run.

## 2 Running it

The machine needs the SKY130 PDK under $PDK_ROOT, ngspice, Yosys (with read_slang), Icarus Verilog, GNU make, Python 3 with numpy and pytest, and `signoff`, the sign-off command of the project. On a fresh machine of that kind, these two commands set up and run everything:

    python3 -m pip install numpy pytest
    make test

`make test` builds the test logic's views, runs the edge code's tests, then `signoff run` on each configuration in signoff/, and prints signoff/pending. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which CI prints. `.ci/run` is the CI entry, and calls `make test`.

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
| runs/ | recorded CI and run times |
