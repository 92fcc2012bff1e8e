# Mismatch runs

## 1. Ring-node sizing runs

These runs sized the ring stage and the link inputs for the node-level part of the spacing error. They were made outside CI on a scratch bench: the schematic core (with the estimated wire capacitors it then had, 2 fF on each node and 3 fF on each link driver output) and the tap cells of commit 7614e18 on a 1.8 V feed (1 nH and 0.2 ohm), every tap loaded by a sky130_fd_sc_hd__buf_1 and 10 fF, started near the correct mode with no device noise, 50 ns at tt, seeds 1 to 8 (or 1 to 6), 12 cycles measured after 6. The node-level spacing is taken between the ring-node edges at 0.9 V that each tap follows (the rising edge for a true tap, the falling edge for a complement tap), and its mismatch part is the rms over 40 pairs and the seeds of each spacing less its mean over the seeds. Mismatch was switched off in chosen subcircuits by a local `.param mismatch_factor=0`, which the kit's device subcircuits take up.

The runs are listed in the following table. The static column is the worst mean spacing error over the seeds, and it includes the falling-edge offset of the ring node, which the tap cells cancel.

| Case | Ring stage (nfet, pfet, W/L in um) | Link input (nfet, pfet) | Seeds | Node-level rms per pair (LSB) | Static (LSB) | Frequency (MHz) | Rail current (mA) |
|---|---|---|---|---|---|---|---|
| landed | 0.80/0.34, 4.80/0.34 | 0.42/0.15, 1.26/0.15 | 8 | 0.096 | 0.60 | 398.0 | 1.622 |
| landed, links without mismatch | as landed | as landed | 8 | 0.078 | 0.58 | 398.1 | 1.621 |
| landed, ring stages without mismatch | as landed | as landed | 8 | 0.056 | 0.60 | 397.8 | 1.620 |
| landed, ring pull-down alone with mismatch | as landed | as landed | 8 | 0.082 | 0.57 | 398.1 | 1.621 |
| A2 | 1.20/0.68, 4.80/0.34 | as landed | 8 | 0.074 | 0.21 | 341.7 | 1.452 |
| C | 1.20/0.68, 3.50/0.25 | as landed | 6 | 0.090 | 0.21 | 386.6 | 1.578 |
| D, built | 1.20/0.68, 3.50/0.25 | 0.84/0.15, 2.52/0.15 | 6 | 0.058 | 0.19 | 371.9 | 1.587 |
| E | 1.20/0.68, 4.20/0.30 | 0.84/0.15, 2.52/0.15 | 6 | 0.054 | 0.15 | 347.9 | 1.515 |

The ring stage's pull-down (0.80/0.34, about 6.4 mV of threshold sigma) gave most of the stage part, and the link inputs most of the link part. Case D was built. It reaches 0.058 LSB rms per pair against the plan's 0.05, at 6.5% less frequency and 2% less rail current than the landed core. Case E gains 0.004 LSB for another 6.5% of frequency. A run with every link device 1.5 times larger in W and L (ring stage as A2) gave 0.055 LSB but 273 MHz, because the slower links load and delay every node.

## 2. Input current budget at tt

The budget of VIN current at tt and 3.3 V was set before the tap paths were sized, so that the IP comes to at most 5.6 mW on the schematic and the drawn core's wiring still fits under the specification's 6 mW. The measured currents come from bench steady at tt on the schematic of commit c86bff2, run by `signoff sim` on a scratch copy with zero-volt sources between the rail and each block, averaged over the same 16 cycles as power_mw. The landed figures are those of the same measurement on commit 7614e18.

| Block | Landed (mA) | Budget (mA) | Measured (mA) |
|---|---|---|---|
| Regulator's own bias (VIN current less the rail's) | 0.188 | 0.17 | 0.170 |
| Ring stages | 0.519 | 0.50 | 0.486 |
| Links (40 drivers and resistors) | 0.398 | 0.38 | 0.390 |
| Tap cells and tap buffers | 0.640 | 0.64 | 0.674 |
| Total from VIN | 1.745 (5.76 mW at 387 MHz) | 1.69 (5.58 mW) | 1.721 (5.68 mW at 420 MHz) |

The total is 0.08 mW over the budget and 0.32 mW under the specification's limit. The links and the tap cells are over their shares because the ring now runs at 420 MHz against the landed 387 MHz, and a node of the schematic core carries no wire (Design failures, section 5, entry 9).

## 3. Mismatch run of row spacing_mismatch

The 20 fixed-seed samples of bench steady at tt (seed = sample number) come from the CI run on a clean clone of commit dec128b, on the schematic. The tap-level worst is the row's figure, spacing_err_lsb. The node-level worst is node_err_lsb, the worst distance of a rising ring-node edge from its ideal place with the common offset removed, which the bench prints for information.

| Sample | Tap-level worst (LSB) | Node-level worst (LSB) | True-to-complement offset (LSB) | freq_mhz | power_mw |
|---|---|---|---|---|---|
| 1 | 0.316 | 0.159 | +0.051 | 417.5 | 5.642 |
| 2 | 0.321 | 0.211 | +0.073 | 416.2 | 5.641 |
| 3 | 0.337 | 0.173 | +0.046 | 418.8 | 5.655 |
| 4 | 0.344 | 0.172 | +0.071 | 420.6 | 5.681 |
| 5 | 0.334 | 0.251 | +0.040 | 422.1 | 5.706 |
| 6 | 0.299 | 0.177 | +0.088 | 419.8 | 5.656 |
| 7 | 0.350 | 0.165 | +0.060 | 422.9 | 5.726 |
| 8 | 0.337 | 0.152 | +0.044 | 414.0 | 5.587 |
| 9 | 0.395 | 0.146 | +0.078 | 420.8 | 5.707 |
| 10 | 0.249 | 0.222 | +0.043 | 419.2 | 5.663 |
| 11 | 0.322 | 0.183 | +0.072 | 420.7 | 5.733 |
| 12 | 0.298 | 0.180 | +0.044 | 422.0 | 5.716 |
| 13 | 0.315 | 0.169 | +0.085 | 425.9 | 5.793 |
| 14 | 0.269 | 0.134 | +0.036 | 420.5 | 5.651 |
| 15 | 0.262 | 0.158 | +0.072 | 415.2 | 5.577 |
| 16 | 0.337 | 0.198 | +0.082 | 421.0 | 5.700 |
| 17 | 0.283 | 0.157 | +0.031 | 419.7 | 5.667 |
| 18 | 0.321 | 0.163 | +0.070 | 418.7 | 5.683 |
| 19 | 0.454 | 0.162 | +0.036 | 419.4 | 5.677 |
| 20 | 0.425 | 0.183 | +0.077 | 417.6 | 5.621 |

Samples 19 and 20 exceed the specification's 0.4 LSB (0.454 and 0.425 LSB), and the others lie from 0.249 to 0.395 LSB. The landed design had 8 of 20 over 0.4 LSB (worst 0.51). The ring-node sizing took the node-level part down (section 1), but the tap replica that tracks the resized ring's duty has a 0.42/0.82 pull-down, a smaller area than the stacked 0.84/0.34 pair it replaced, and the tap-path part rose again. The row stays open as its second recorded attempt.

## 4. Tap-path sizing runs

The tap cell was sized for matching on a bench of its own, outside CI. Sixty tap cells, each with its own mismatch, were driven by one recorded ring-node waveform, and every tap was loaded by a sky130_fd_sc_hd__buf_1 and 10 fF. The waveform is node n0_0 of the scratch bench of section 1 at tt with the cell of commit dec128b, once with the committed schematic core (419.6 MHz) and once with the same core carrying 6 fF on each ring node and 4 fF on each link driver's output, the wire that the drawn core is planned to carry (337.7 MHz). The path delay is the time from the node's edge at 0.9 V (rising for a true tap, falling for a complement tap) to the tap's rising edge at 0.9 V, averaged over four cycles, and its sigma is taken over the 60 cells (seed 1, the same device draws in every case). A stage's share was found with mismatch left on in that stage's devices alone. The block current is the rail current of the 60 cells over whole cycles, scaled to 20 cells.

The cases on the committed core's waveform are listed in the following table (W/L in um, pull-down first). The replica (0.42/0.82, 1.00/0.25) is the same in every case, because its input capacitance loads the ring node.

| Case | Restoring inverter | True inverter | Pass gate widths | Tap buffer | True sigma (ps) | Complement sigma (ps) | True less complement (ps) | Block current (mA) |
|---|---|---|---|---|---|---|---|---|
| dec128b | 0.62/0.15, 2.20/0.15 | 0.42/0.36, 0.84/0.15 | 0.84, 1.20 | 0.50/0.15, 1.00/0.15 | 3.75 | 6.12 | -1.4 | 0.674 |
| R5 | 0.84/0.30, 1.40/0.15 | 0.84/0.36, 0.84/0.15 | 0.84, 1.20 | 0.50/0.15, 1.00/0.15 | 3.72 | 4.40 | +10.7 | 0.699 |
| P2 | 0.84/0.30, 1.60/0.15 | 0.84/0.36, 0.42/0.15 | 0.84, 1.00 | 0.42/0.15, 1.00/0.15 | 3.65 | 4.42 | 0.0 | 0.682 |
| Q1 | 0.62/0.15, 1.40/0.15 | 0.84/0.36, 0.42/0.15 | 0.84, 1.00 | 0.42/0.15, 1.00/0.15 | 3.24 | 5.69 | +1.2 | 0.653 |
| Q3 | 0.62/0.20, 1.20/0.15 | 0.84/0.36, 0.42/0.15 | 0.84, 1.00 | 0.42/0.15, 1.00/0.15 | 3.35 | 4.95 | +6.4 | 0.651 |
| S1 | 0.84/0.20, 1.20/0.15 | 0.84/0.36, 0.42/0.15 | 0.84, 1.00 | 0.42/0.15, 1.00/0.15 | 3.49 | 4.30 | +26.0 | 0.661 |
| S3 | 0.62/0.20, 1.20/0.15 | 0.84/0.36, 0.42/0.15 | 0.84, 1.00 | 0.42/0.15, 1.20/0.18 | 3.49 | 5.12 | +7.8 | 0.669 |
| V1, built | 0.74/0.27, 1.40/0.15 | 0.84/0.36, 0.42/0.15 | 0.84, 1.00 | 0.42/0.15, 1.00/0.15 | 3.51 | 4.48 | +0.6 | 0.668 |

On the wired core's waveform the cell of commit dec128b gave 3.91 and 6.44 ps and the built cell 3.68 and 4.82 ps (true and complement), with block currents of 0.541 and 0.537 mA.

The stage shares are given in the following table. The shares of commit dec128b other than the replica's were taken on the wired core's waveform only.

| Stage | dec128b, true (ps) | dec128b, complement (ps) | Built, true (ps) | Built, complement (ps) |
|---|---|---|---|---|
| Replica | 2.26 | 3.05 | 2.36 | 2.93 |
| Restoring inverter | (0.99 wired) | (3.40 wired) | 1.37 | 1.57 |
| True inverter or pass gate | (1.57 wired) | (0.41 wired) | 0.78 | 0.44 |
| Tap buffer | (1.47 wired) | (1.61 wired) | 1.44 | 1.63 |
| Whole cell | 3.75 | 6.12 | 3.51 | 4.48 |

The replica's share alone lies near or above the 2.5 ps target of a tap path. Its input offset acts on the slow node edge (7.6 mV/ps rising and 5.3 mV/ps falling at the crossing), and its area cannot grow without loading the ring node. The restoring inverter is the replica's only load, so a larger restoring gate slows the replica's output and raises the replica's share. In P2, the shares of the other stages subtracted in quadrature from the whole cell leave about 3.0 ps for the replica on the true path and 3.9 ps on the complement path, so its larger restoring inverter took back most of what its own area gained. Gate area also costs tap current. R5 adds 0.19 um2 of gate to every cell and draws 0.025 mA more than the cell of commit dec128b. The built cell therefore spends little area in the restoring inverter, moves the true inverter's area from its untimed pull-up to its timed pull-down, and pays for it with minimum-width pull-downs in the tap buffers, whose falling edges are not timed. In the tap buffers, more area (S3) did not help, because the larger gate slows the edge that drives it.

The built cell was then run on the scratch bench of section 1 at tt without mismatch, with the tap block's current taken through a zero-volt source between the rail and wr_taps and averaged over 12 cycles. The results are given in the following table.

| Core | Cell | freq (MHz) | Spacing error (LSB) | True-to-complement offset (LSB) | Tap block current (mA) |
|---|---|---|---|---|---|
| committed schematic | dec128b | 419.6 | 0.091 | +0.060 | 0.674 |
| committed schematic | built | 419.5 | 0.062 | +0.028 | 0.668 |
| with 6 fF and 4 fF of wire | dec128b | 337.7 | 0.253 | +0.205 | 0.541 |
| with 6 fF and 4 fF of wire | built | 337.7 | 0.219 | +0.172 | 0.536 |

The wired core moves the node's edges, and both cells read a true-to-complement offset about 0.15 LSB higher there than on the committed core.

The same scratch bench was run with the wired core at the other corners, with the rail held at 1.8 V and the skewed corners at nominal resistors and capacitors. The results are given in the following table (spacing error, then true-to-complement offset, in LSB).

| Corner | freq (MHz) | dec128b spacing | dec128b offset | Built spacing | Built offset | Built tap block current (mA) |
|---|---|---|---|---|---|---|
| tt | 337.7 | 0.253 | +0.205 | 0.219 | +0.172 | 0.536 |
| ss_hot | 271.1 | 0.343 | +0.221 | 0.371 | +0.250 | 0.443 |
| ss_cold | 310.4 | 0.187 | +0.164 | 0.087 | +0.063 | 0.485 |
| ff_cold | 417.0 | 0.096 | +0.081 | 0.049 | +0.016 | 0.650 |
| sf_cold | 349.8 | 0.059 | +0.036 | 0.109 | -0.075 | 0.541 |
| sf_hot | 313.3 | 0.227 | +0.164 | 0.265 | +0.203 | 0.509 |
| fs_cold | 366.9 | 0.288 | +0.259 | 0.209 | +0.181 | 0.578 |
| fs_hot | 311.4 | 0.363 | +0.245 | 0.383 | +0.267 | 0.519 |

With the planned wire, neither cell holds 0.25 LSB at every corner. Both read a positive offset of 0.16 to 0.27 LSB at tt and the hot corners, so the tap cell's true-to-complement balance must be set again on the core that the benches will carry, and its hot-to-cold spread (0.34 LSB for the built cell, 0.22 LSB for the cell of commit dec128b) then leaves little margin.

## 5. Runs of the built tap cell

Bench steady was run by `signoff sim` on commit ce466f4 (schematic core without wire) at the four locked corners with `--samples 0` and at the four skewed corners of sweeps/crossed_corners.toml. The figures of commit dec128b come from its CI run (locked corners) and from the runs recorded in Crossed corners (skewed corners). They are given in the following table.

| Corner | freq_mhz | spacing_err_lsb | dec128b spacing_err_lsb | true_comp_offset_lsb | node_err_lsb | power_mw |
|---|---|---|---|---|---|---|
| tt | 419.5 | 0.068 | 0.092 | +0.028 | 0.123 | 5.658 |
| ss_hot | 336.3 | 0.160 | 0.164 | +0.040 | 0.198 | 4.390 |
| ss_cold | 386.3 | 0.115 | 0.089 | -0.056 | 0.090 | 4.668 |
| ff_cold | 522.2 | 0.139 | 0.078 | -0.092 | 0.058 | 7.346 |
| sf_cold | 437.8 | 0.225 | 0.097 | -0.154 | 0.066 | 6.22 |
| sf_hot | 388.6 | 0.103 | 0.117 | +0.035 | 0.132 | 5.05 |
| fs_cold | 457.7 | 0.071 | 0.160 | +0.047 | 0.095 | 6.56 |
| fs_hot | 388.2 | 0.152 | 0.152 | +0.054 | 0.188 | 5.12 |

Every corner is within 0.25 LSB and keeps its 40 taps in order. The cold corners lost margin, because the restoring inverter's longer pull-down (0.27 um against 0.15 um) slows the complement path more at -40 C than at 27 C, and at sf, -40 C the true-to-complement offset went from -0.019 to -0.154 LSB.

The fixed-seed mismatch run of row spacing_mismatch (`signoff sim signoff/wiggle_ring.toml steady --corner tt --samples 20 -j 3`, seed = sample number) gave the following figures. The columns are those of section 3.

| Sample | Tap-level worst (LSB) | Node-level worst (LSB) | True-to-complement offset (LSB) | freq_mhz | power_mw |
|---|---|---|---|---|---|
| 1 | 0.293 | 0.159 | +0.021 | 417.3 | 5.621 |
| 2 | 0.297 | 0.210 | +0.049 | 416.1 | 5.621 |
| 3 | 0.279 | 0.175 | +0.019 | 418.7 | 5.633 |
| 4 | 0.291 | 0.171 | +0.043 | 420.4 | 5.659 |
| 5 | 0.307 | 0.249 | +0.023 | 421.9 | 5.684 |
| 6 | 0.213 | 0.177 | +0.033 | 419.6 | 5.635 |
| 7 | 0.347 | 0.166 | +0.035 | 422.7 | 5.704 |
| 8 | 0.340 | 0.151 | +0.021 | 413.9 | 5.567 |
| 9 | 0.296 | 0.147 | +0.043 | 420.7 | 5.685 |
| 10 | 0.204 | 0.222 | +0.015 | 419.1 | 5.642 |
| 11 | 0.288 | 0.183 | +0.030 | 420.6 | 5.712 |
| 12 | 0.250 | 0.181 | +0.009 | 421.9 | 5.693 |
| 13 | 0.221 | 0.168 | +0.043 | 425.8 | 5.773 |
| 14 | 0.190 | 0.135 | +0.010 | 420.4 | 5.629 |
| 15 | 0.174 | 0.162 | +0.030 | 415.1 | 5.556 |
| 16 | 0.256 | 0.198 | +0.047 | 420.9 | 5.680 |
| 17 | 0.238 | 0.157 | +0.011 | 419.5 | 5.644 |
| 18 | 0.256 | 0.164 | +0.034 | 418.6 | 5.663 |
| 19 | 0.337 | 0.162 | +0.013 | 419.3 | 5.657 |
| 20 | 0.284 | 0.183 | +0.032 | 417.5 | 5.601 |

Every sample is within the specification's 0.4 LSB, from 0.174 to 0.347 LSB with a mean of 0.268 LSB (0.328 LSB in section 3). Samples 7 and 8 (0.347 and 0.340 LSB) lie at or above the design target of 0.34 LSB. The node-level figures are those of section 3 within 0.004 LSB, so the gain is in the tap paths. The row is met on the schematic core, which carries no wire.

## 6. Runs of the cell as built

The cell of section 5 left the taps high for more than half the period at the 1.62 V corners and failed the test mode there (Design failures, section 1, entry 11), so the true inverter's pull-up went back to 0.84/0.15 and the tap buffers' pull-downs to 0.50/0.15. The fixed-seed mismatch run of row spacing_mismatch of that cell comes from the CI run of commit ade5add on a clean clone (runs/ci.md, section 8). The columns are those of section 3.

| Sample | Tap-level worst (LSB) | Node-level worst (LSB) | True-to-complement offset (LSB) | freq_mhz | power_mw |
|---|---|---|---|---|---|
| 1 | 0.293 | 0.160 | -0.029 | 417.3 | 5.682 |
| 2 | 0.343 | 0.213 | -0.001 | 416.1 | 5.681 |
| 3 | 0.280 | 0.175 | -0.031 | 418.7 | 5.693 |
| 4 | 0.292 | 0.173 | -0.007 | 420.4 | 5.720 |
| 5 | 0.357 | 0.250 | -0.028 | 421.9 | 5.745 |
| 6 | 0.215 | 0.177 | -0.017 | 419.6 | 5.695 |
| 7 | 0.294 | 0.165 | -0.015 | 422.7 | 5.765 |
| 8 | 0.341 | 0.152 | -0.030 | 413.8 | 5.626 |
| 9 | 0.300 | 0.148 | -0.007 | 420.6 | 5.746 |
| 10 | 0.258 | 0.222 | -0.035 | 419.0 | 5.704 |
| 11 | 0.340 | 0.183 | -0.020 | 420.6 | 5.773 |
| 12 | 0.279 | 0.181 | -0.040 | 421.9 | 5.755 |
| 13 | 0.216 | 0.168 | -0.007 | 425.8 | 5.835 |
| 14 | 0.198 | 0.135 | -0.040 | 420.3 | 5.689 |
| 15 | 0.205 | 0.160 | -0.019 | 415.1 | 5.615 |
| 16 | 0.309 | 0.199 | -0.003 | 420.9 | 5.739 |
| 17 | 0.242 | 0.157 | -0.039 | 419.5 | 5.705 |
| 18 | 0.220 | 0.165 | -0.015 | 418.6 | 5.722 |
| 19 | 0.340 | 0.162 | -0.038 | 419.2 | 5.716 |
| 20 | 0.239 | 0.184 | -0.018 | 417.4 | 5.660 |

Every sample is within the specification's 0.4 LSB (0.198 to 0.357 LSB). Four samples lie above the plan's 0.34 LSB design target. The restored devices cost 0.06 mW at tt (5.72 mW in bench steady, against 5.66 mW for the cell of section 5).

## 7. Mismatch run on the drawn core

The 20 fixed-seed samples of bench steady at tt (seed = sample number) on the drawn core's extraction come from the CI run on a clean clone of commit f29032f (runs/ci.md, section 9). The columns are those of section 3. Nineteen samples are within 0.4 LSB and sample 18 reads 0.510 LSB, so the row stays listed. The nominal tap-level worst is 0.199 LSB and the nominal node-level worst 0.181 LSB, against 0.101 and 0.123 on the schematic, and the samples lie 0.04 to 0.31 LSB over the nominal, against 0.10 to 0.26 LSB on the schematic.

| Sample | Tap-level worst (LSB) | Node-level worst (LSB) | True-to-complement offset (LSB) | freq_mhz | power_mw |
|---|---|---|---|---|---|
| 1 | 0.270 | 0.185 | +0.010 | 308.1 | 5.833 |
| 2 | 0.313 | 0.197 | -0.001 | 309.2 | 5.875 |
| 3 | 0.287 | 0.163 | +0.009 | 307.7 | 5.822 |
| 4 | 0.269 | 0.244 | +0.026 | 310.7 | 5.881 |
| 5 | 0.370 | 0.202 | -0.005 | 311.8 | 5.908 |
| 6 | 0.342 | 0.238 | +0.019 | 309.5 | 5.850 |
| 7 | 0.286 | 0.195 | -0.010 | 312.1 | 5.916 |
| 8 | 0.250 | 0.167 | +0.028 | 305.3 | 5.773 |
| 9 | 0.276 | 0.165 | +0.013 | 312.4 | 5.925 |
| 10 | 0.294 | 0.193 | +0.017 | 310.3 | 5.873 |
| 11 | 0.270 | 0.177 | -0.007 | 310.2 | 5.918 |
| 12 | 0.347 | 0.220 | +0.005 | 312.0 | 5.914 |
| 13 | 0.373 | 0.301 | +0.004 | 314.9 | 6.006 |
| 14 | 0.307 | 0.240 | -0.018 | 310.3 | 5.847 |
| 15 | 0.314 | 0.149 | +0.023 | 305.8 | 5.746 |
| 16 | 0.273 | 0.170 | -0.013 | 310.7 | 5.897 |
| 17 | 0.305 | 0.168 | +0.039 | 309.4 | 5.855 |
| 18 | 0.510 | 0.204 | +0.024 | 309.4 | 5.877 |
| 19 | 0.337 | 0.290 | +0.024 | 309.9 | 5.882 |
| 20 | 0.235 | 0.194 | -0.010 | 308.1 | 5.810 |
