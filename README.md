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

The figures below come from the `signoff run` of CI on a clean clone of commit ade5add (runs/ci.md, section 8). Every row of signoff/wiggle_ring.toml is simulated on the schematic, with the core as its schematic, which carries no wire, and the last row is simulated on the extracted core in signoff/wr_core.toml. Limits are the specification's.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| freq (MHz) | 240 to 640 | 419.5 | 336.3 | 386.3 | 522.2 |
| spacing (LSB) | at most 0.25 | 0.101 | 0.168 | 0.167 | 0.199 |
| spacing_mismatch (LSB, worst of 20 samples) | at most 0.4 | 0.358 | | | |
| function (ordered taps) | 40 | 40 | 40 | 40 | 40 |
| power (mW) | at most 6, tt only | 5.72 |  |  |  |
| lock_inphase (cycles) | at most 150 | 2 | 2 | 2 | 2 |
| lock_reversed (cycles) | at most 150 | 1 | 2 | 1 | 1 |
| lock_random (cycles) | at most 150 | 1 | 1 | 1 | 1 |
| supply_step (%) | at most 2 | 1.17 | 1.20 | 1.62 | 0.98 |
| test_mode (pass) | 1 | 1 | 1 | 1 | 1 |
| startup (ns) | at most 500 | 70.2 | 109.0 | 103.6 | 40.6 |
| startup_overshoot, own row (V) | at most 1.95 | 1.801 | 1.802 | 1.801 | 1.802 |
| function_powerup (taps) | 40, tt only | 40 |  |  |  |
| reg_phase_margin (deg) | at least 45 | 66.7 | 69.2 | 74.3 | 64.2 |
| reg_gain_margin (dB) | at least 10 | 14.9 | 15.6 | 13.5 | 15.1 |
| core_node_error, extracted core (LSB) | at most 0.25 | 0.238 | 0.248 | 0.217 | 0.208 |

Row spacing_mismatch is met. In the fixed-seed mismatch run of bench steady (20 samples at tt) the worst adjacent spacing lies from 0.198 to 0.358 LSB, against 0.249 to 0.454 LSB before and 8 of 20 samples over 0.4 LSB on the landed design. The ring's pull-down and the link inputs were sized for matching first, which took the node-level part from 0.096 to 0.058 LSB rms per adjacent pair. The tap cell's restoring inverter and true-path pull-down were then sized for matching within the same block current (runs/mismatch.md, sections 4 and 5), which brings a tap path to about 3.5 ps sigma on the true edge and 4.5 ps on the complement edge. That is short of the plan's 2.5 ps, because the replica's own share (2.4 to 2.9 ps) is set by its input load on the ring node. A first cut of that cell also put minimum-width devices on the edges that end a tap's high time, which left the taps more than half the period high and failed the test mode's run check at the 1.62 V corners. Those devices are back at their earlier sizes (Design failures, section 1, entries 10 and 11).

The regulator drives its follower's gate through a PMOS source follower, with a resistor in series with a smaller Miller capacitor, and in bench regulator_loop the rail comes back within 5 mV 13 to 30 ns after a 0.5 mA step (reg_settle_ns). Bench supply_step measures from the first cycle on a settled rail, and fails unless that window holds the whole test window with a rising and a falling VIN edge inside it and two of each in all. Bench steady prints the rail's drift over its measured window (1.1 to 1.6 mV over the four corners) and the node-level error of the rising ring-node edges (0.060 to 0.196 LSB).

The core is drawn (layout/wr_core.tcl, picture in doc/wr_core.png) and passes DRC in KLayout and Magic, LVS, its own row core_node_error at the four corners and its planted fault (uneven node padding) in signoff/wr_core.toml. Its four rings sit in the quadrants of a square, each a column of five tiles, with every link and node padded to the longest of its kind. The script draws ring stages from 1.02 to 1.60 um (pull-down) by 2.90 to 4.80 um (pull-up) and the link drivers' sizes of the next resizing with no DRC error and an LVS match. The drawn core is not yet simulated in the IP's benches, and the pending row core_in_benches holds this. Its wiring puts 13 to 15 fF on each ring node and 8 to 11 fF on each link driver's output. Bench steady on its extraction ran at 244.1 MHz at tt with a spacing error of 0.605 LSB, and too slowly at ss_hot for its window. A ring stage 1.6 times wider meets the frequency row on the extraction (326.6 MHz at tt, 267.6 MHz at ss_hot) but draws 6.57 mW at tt, and the layout's coupling leaves its ring offsets near 0.18 LSB. The wire must come down, with every link of a kind coupled alike, before the ring is resized for it. runs/core_wire.md records these runs, and Design failures, section 5, the layouts tried.

Each block's shortest bench was also run at seven crossed corners (skewed process at both temperature ends, fast and hot at the low supply, and the poly resistors against the transistors). With the tap cell as built, bench steady misses the spacing row at sf, -40 C (0.289 LSB against 0.25), which stands in signoff/pending as crossed_sf_cold, and every other crossed run is within its limits (runs/crossed_corners.md). The phase model, the jitter estimate, the logic bench, the reset test, the OpenROAD flow and the sampling skew are not built yet, so their rows are open too.

The test read from SO in bench supply_step runs WINDOW = 2 with REF_CLK at 50 MHz and TCK at 200 MHz. Input power at tt is 5.72 mW, 0.12 mW over the 5.6 mW design budget, and runs/mismatch.md gives the share of each block. The benches feed the supplies through 1 nH and 0.2 ohm, with a 30 ohm loss resistor across each inductor.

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
