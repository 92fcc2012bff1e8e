# wiggle-ring

wiggle-ring is a transistor-level multiphase clock IP on SKY130 for the high-resolution digital PWM of a multiphase buck controller. Four coupled 5-stage CMOS inverter rings run at about 310 MHz at the typical corner (252 to 378 MHz over the corners, on the extracted core in section 1) and give 40 phases 9 degrees apart, so adjacent taps are about 81 ps apart, a quarter of one gate delay. One-way resistive links from each ring to the next hold adjacent rings a quarter of a stage apart, and weaker skip links to the ring after next leave that rotation as the only stable one.

A regulator makes the 1.8 V ring rail from a 3.0 to 3.6 V input. VREF is 1.2 V and comes from outside the IP. The rail is 1.5 times VREF, and every figure is for VREF = 1.2 V. An array of tap cells brings the 40 phases out as the PWM comparator would load them. The rising tap edges are the timed ones. The falling edges are not evenly spaced, and no row holds them. A test mode in SystemVerilog checks the phases and counts the frequency for the production tester.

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

The figures below come from the `signoff run` of CI on a clean clone of commit f29032f (runs/ci.md, section 9). Every row of signoff/wiggle_ring.toml is simulated with the drawn core's extraction, and the regulator, the tap cells and the test front end as schematics. Row core_node_error is simulated on the extraction in signoff/wr_core.toml, and row spacing_sf_cold in signoff/wr_crossed.toml. Limits are the specification's, and a row marked pending is listed in signoff/pending.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| freq (MHz) | 240 to 640 | 310.1 | 252.2 | 290.1 | 378.0 |
| spacing (LSB), pending | at most 0.25 | 0.199 | 0.301 | 0.348 | 0.308 |
| spacing_mismatch (LSB, worst of 20 samples), pending | at most 0.4 | 0.510 | | | |
| function (ordered taps) | 40 | 40 | 40 | 40 | 40 |
| power (mW) | at most 6, tt only | 5.88 |  |  |  |
| lock_inphase (cycles), pending | at most 150 | 2 | no figure | no figure | no figure |
| lock_reversed (cycles), pending | at most 150 | 1 | no figure | no figure | no figure |
| lock_random (cycles), pending | at most 150 | 1 | no figure | no figure | no figure |
| supply_step (%) | at most 2 | 1.26 | 1.23 | 1.67 | 1.04 |
| test_mode (pass) | 1 | 1 | 1 | 1 | 1 |
| startup (ns) | at most 500 | 71.4 | 109.7 | 104.1 | 40.9 |
| startup_overshoot, own row (V) | at most 1.95 | 1.802 | 1.802 | 1.801 | 1.803 |
| function_powerup (taps) | 40, tt only | 40 |  |  |  |
| reg_phase_margin (deg) | at least 45 | 67.0 | 69.7 | 74.6 | 64.4 |
| reg_gain_margin (dB) | at least 10 | 14.8 | 15.5 | 13.4 | 15.1 |
| core_node_error, signoff/wr_core.toml (LSB) | at most 0.25 | 0.176 | 0.174 | 0.157 | 0.187 |
| spacing_sf_cold, signoff/wr_crossed.toml (LSB), pending | at most 0.25 | sf, -40 C: 0.424 | | | |

Every bench of signoff/wiggle_ring.toml now simulates the drawn core: the core's layout key has parasitics "c", so the benches run Magic's capacitance-only extraction of build/gds/wr_core.gds, while the regulator, the tap cells and the test front end stay schematics. The core is drawn as four ring columns (rings 3, 0, 1 and 2 from the left) of five folded tiles, with straight horizontal resistors in bands under the tile rows and each resistor's far head under its node (layout/wr_core.tcl, picture in doc/wr_core.png). Its extraction carries about 10 fF on each ring node and about 3 fF on each link driver's output, and 0.52 pF of signal capacitance in all, against 13 to 15 fF and 8 to 11 fF in the quadrant floorplan it replaces. The ring stage is 1.25 times its size on a core with no wire (1.28/0.68 and 4.00/0.25), which keeps the ring at 252 MHz at ss_hot and the IP at 5.88 mW at tt. The closing links are a kind of their own with a weaker pull-up (0.42 um), which took ring 0 from 0.25 LSB late to within 0.08 LSB, and the links from ring 2 to ring 3, which cross the array, have 26 um resistors. The tap cell's true-path pull-down is 0.56 um long, which balances true and complement at tt on the extraction (runs/core_wire.md, section 5).

On the drawn core the spacing row is met at tt only (0.199 LSB), and misses at ss_hot, ss_cold and ff_cold (0.301 to 0.348 LSB). The ring nodes sit 0.16 to 0.19 LSB from their places at every corner, following the layout's coupling pattern, and the tap cells' true-to-complement offset moves from +0.08 LSB hot to -0.14 LSB cold, because their replica was set for an unloaded node (Design failures, section 5, entry 18). The lock benches count a cycle as locked only when every spacing is within 0.25 LSB, so they give no figure at those three corners either, while at tt every start locks in 1 to 2 cycles. In the mismatch run 19 of the 20 samples are within 0.4 LSB and one reads 0.510 LSB (runs/mismatch.md, section 7). The rows spacing, spacing_mismatch, lock_inphase, lock_reversed and lock_random are therefore listed in signoff/pending with these figures. On the schematic core of commit ade5add, with no wire, every one of them was met.

The regulator drives its follower's gate through a PMOS source follower, with a resistor in series with a smaller Miller capacitor, and in bench regulator_loop the rail comes back within 5 mV 12.8 to 29.7 ns after a 0.5 mA step (reg_settle_ns). The start-up figures are for bench powerup's 100 ns VIN ramp, with VREF already up. A VIN ramp of about 1 us takes the rail above 1.95 V at ss_hot and at ff, 125 C. Bench supply_step measures from the first cycle on a settled rail, and fails unless that window holds the whole test window with a rising and a falling VIN edge inside it and two of each in all. Its test runs WINDOW = 2 with REF_CLK at 50 MHz and TCK at 200 MHz. The benches feed the supplies through 1 nH and 0.2 ohm, with a 30 ohm loss resistor across each inductor. Power at ff_cold, which no row limits, is 7.54 mW.

Each block's shortest bench was run at seven crossed corners on the schematic core (runs/crossed_corners.md). The case that found a fault there, sf at -40 C, is now row spacing_sf_cold of signoff/wr_crossed.toml, on the drawn core, and is listed: the tap cell does not track a P/N skew at the cold end. The other crossed corners have not been run on the drawn core.

REF_CLK must run between 10 and 50 MHz, the rates that the logic bench and bench supply_step use, and TCK at most 200 MHz. A slower REF_CLK can saturate the 15-bit count of a good part. The test logic has bench logic, a self-checking Verilator bench of the whole test mode with its 1024-cycle window around a reference model, and a reset test in Icarus on the gate netlist and the RTL. Bench flow runs the kit's stock OpenROAD flow on the front end and controller as one block, wr_test_logic, and reads its slack, routing violations and sampling spread at the slow and fast corners. In single runs of both benches (Logic runs, sections 1 to 3) the bench found no failure and the reset test no unknown output, and the routed block has 0.262 ns of setup slack, 0.173 ns of hold slack, no routing violation and a sampling spread of 1.8 ps against the plan's 20 ps. These runs were not made through CI.

Bench phase_model (package phasemodel/, with the Verilog-A model veriloga/wr_phase_ring.va) reduces the drawn core to one phase a ring, dθr/dt = ω + H(θr-1 − θr) + G(θr-2 − θr), after the sensitivity-function method of "Synchronizability of Distributed Clock Oscillators" (sections III and IV). One run of the extracted core alone puts small charge pulses on node n0_0 at 40 phases and reads the shift of the whole array's phase, which gives the node's sensitivity. The link waveforms of the same run, the link resistors and the link drivers' own resistance at the corner give the averaged coupling of every ring pair as a Fourier series of nine harmonics. The model, compiled by OpenVAF, runs from the in-phase start and from 200 seeded random starts, and a run of the transistors from the in-phase start gives the lock time it is compared with. The period jitter is an estimate from .noise at bias points along a ring node's cycle, weighted by the sensitivity, because ngspice has no periodic noise analysis and its devices are silent in transient. Its scratch runs of commit 4747cc5 are recorded in runs/phase_model.md. Every random start locks within 1.8 cycles and the jitter estimate is 0.25 to 0.47 ps at every corner, while row model_agreement reads 11.7 to 25.4% and misses at ff_cold, so it stays pending after three recorded attempts (Design failures, section 6).

The whole `.ci/run` of commit f29032f took about 6440 s (107 minutes) and ended with exit code 2, and its longest runs were supply_step at 46 to 56 minutes, over the 30-minute run budget and the 65-minute plan (runs/ci.md, section 9). It failed because the lock rows were not yet on the pending list, and because the planted layout fault of signoff/wr_core.toml (then a 60 um detour) no longer moved the core row past its limit on the resized core. The later commits list the lock rows and lengthen the detour to 130 um, which scratch runs of bench core show caught (0.400 LSB at tt); they were not run through CI in this session.

## 2 Running it

The machine needs the SKY130 PDK under $PDK_ROOT, ngspice, Magic, Netgen, KLayout, Yosys (with read_slang), Icarus Verilog, Verilator, OpenVAF, the OpenROAD flow scripts under $FLOW_HOME, GNU make, Python 3 with numpy and pytest, and `signoff`, the sign-off command of the project. On a fresh machine of that kind, these two commands set up and run everything:

    python3 -m pip install numpy pytest
    make test

`make test` builds the test logic's views, draws the core and compiles the phase model, runs the edge code's and the phase model's tests, then `signoff run` on each configuration in signoff/, and prints signoff/pending. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which CI prints. `.ci/run` is the CI entry, and calls `make test`.

## 3 Layout of the repository

The repository holds the following.

| Path | Content |
|---|---|
| cells/ | one SPICE subcircuit a block, and the generated transistor view of the front end |
| rtl/ | the test logic in SystemVerilog, and wr_test_logic, its front end and controller as one block |
| benches/ | ngspice decks, their shared includes and the generated start states, and in benches/logic the logic bench and reset test |
| edgetiming/ | the edge-timing code that reads the benches' raw files and prints their figures |
| testlogic/ | the code that reads the logic bench's logs and the flow's reports and prints their figures |
| flow/ | the stock flow's settings, constraints and floorplan hooks for wr_test_logic, its run script and its figures script |
| phasemodel/ | the phase_model bench: pulse run, coupling fits, model runs, lock time and jitter estimate |
| veriloga/ | the Verilog-A phase model of one ring, compiled into build/osdi by `make model` |
| tests/ | tests of the edge code and the phase model, their cases, and the planted faults |
| layout/ | the Magic script that draws the ring core from its schematic's sizes, and the script of its picture |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the design review table, the design failures and a picture of the core (doc/wr_core.png, `make picture`) |
| sweeps/ | the configuration of the crossed corners, run by `make crossed` outside CI |
| runs/ | recorded CI and run times, the mismatch runs and the crossed corners |
