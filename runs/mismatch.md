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
