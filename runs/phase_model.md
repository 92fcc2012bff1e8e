# Phase model runs

These runs were made outside CI with `signoff sim signoff/wiggle_ring.toml phase_model --corner CORNER --samples 0`, one corner at a time, on this project's 8-core machine while other simulations shared it. Every transistor figure comes from the drawn core's extraction (Magic, capacitance only) with the schematic tap cells, run alone on its own 1.8 V feed as bench core builds it. The lock times, slopes and the random-start figure come from the Verilog-A model, and the jitter is an estimate from .noise of the schematic ring stage with its loads, weighted by the extracted core's sensitivity.

## 1. Committed bench

The runs of commit 4747cc5 gave the following figures. Lock times are in periods from the in-phase start, and the slopes are per cycle of lag, at the uniform solutions of the main links (9 and 99 degrees behind their ideal polarity) and of the skip links (18 degrees).

| Figure | Source | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| core frequency (MHz) | extracted | 309.8 | 251.8 | 289.9 | 377.7 |
| transistor lock (periods) | extracted | 0.72 | 0.75 | 0.77 | 0.71 |
| model lock (periods) | model | 0.87 | 0.88 | 0.86 | 0.89 |
| lock_error_pct (at most 25) | model and extracted | 20.83 | 17.33 | 11.69 | 25.35 |
| random_lock_cycles (at most 150) | model | 1.73 | 1.71 | 1.71 | 1.75 |
| period_jitter_ps (stretch, at most 1.5) | estimate | 0.334 | 0.466 | 0.348 | 0.252 |
| H'(9), main links | model | 4.52 | 4.61 | 4.49 | 4.42 |
| H'(9), closing links | model | 4.00 | 4.00 | 4.02 | 3.85 |
| H'(99), main links | model | 0.174 | 0.168 | 0.171 | 0.215 |
| G'(18), skip links | model | 3.36 | 3.42 | 3.36 | 3.33 |
| 2·G'(18) − \|H'(99)\| | model | 6.56 | 6.68 | 6.55 | 6.44 |
| kick weight of ring 0 | model | 0.271 | 0.275 | 0.277 | 0.269 |
| second pulse size against the first (%) | extracted | 2.2 | 1.9 | 2.1 | 4.4 |
| ngspice CPU time (minutes) | | 6.4 | 7.1 | 7.0 | 5.5 |
| wall time of the run (minutes) | | 6.5 | 7.2 | 7.1 | 5.6 |

The model's link lags at lock lie within 1.5 degrees of the transistors' at every corner. Row model_agreement misses at ff_cold by 0.35%, and it stays pending after the three attempts of Design failures, section 6. The link drivers' resistance read by the bench is 2.3 kΩ (pull-down) and 2.8 kΩ (pull-up) at tt, 9.2 kΩ for the closing links' pull-up, and 1.6 to 10.8 kΩ over the corners.

## 2. Planted skip-link fault

A scratch copy of commit 64765c2 with tests/faults/skip_links_swapped.patch applied and its core redrawn passed Magic's DRC and `signoff run signoff/wr_core.toml --only drc,lvs` (DRC and LVS). Its run of bench phase_model at tt took 11.3 CPU minutes. The rings ran at 563.2 MHz with link lags of 253, 264, 273 and 290 degrees, and the transistors did not lock into the wanted rotation from the in-phase start. That code still fitted a model, which locked from neither the in-phase start nor any of its 200 random starts. The bench now refuses to fit a model to a pulse run that does not hold the wanted mode, and read again from the same raw files it printed no lock_error_pct, random_lock_cycles or period_jitter_ps, with the reasons, and exited with zero.

A second copy, of commit d794eac with the patch, ran bench phase_model at ss_hot in 3.5 CPU minutes. The transistors settled with link lags of 254, 264, 272 and 290 degrees from the in-phase start, and the bench stopped with an error, because node crossings were too few before the first pulse to read the period. The faults check does not count an erred row. Commit 4b19b35 reads rings that give no steady phase as rings that do not lock, and read again from the same raw files it printed no lock figure, with the reasons, and exited with zero.

A third copy, of commit 94077ca with the patch, ran bench phase_model at ff_cold in 7.0 CPU minutes. The transistors and the pulse run settled with link lags of 252, 265, 274 and 290 degrees, the bench printed none of the three rows' figures, with the reasons, and exited with zero, and `signoff sim` reported each row as not measured because its line was not printed. The unfaulted bench of the same commit read 20.83%, 1.73 cycles and 0.334 ps at tt in 6.1 CPU minutes, as in section 1.

## 3. Averaged model with the resistor alone

The first attempt took each link's current as its driver output less its far node over the resistor. Its runs of commit 67e82af at ss_hot, ss_cold and ff_cold, and a rerun at tt of the model steps of that code on the transistor runs of the first tt run, gave the following figures.

| Figure | Source | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| transistor lock (periods) | extracted | 0.72 | 0.75 | 0.77 | 0.71 |
| model lock (periods) | model | 0.58 | 0.57 | 0.56 | 0.60 |
| lock_error_pct | model and extracted | 19.44 | 24.00 | 27.27 | 15.49 |
| random_lock_cycles | model | 1.12 | 1.16 | 1.06 | 1.15 |
| H'(9), main links | model | 6.51 | 6.81 | 6.52 | 6.31 |
| 2·G'(18) − \|H'(99)\| | model | 8.32 | 8.59 | 8.39 | 8.14 |
| ngspice CPU time (minutes) | | 4.9 | 6.0 | 5.5 | 7.5 |

The tt run of that commit stopped at its first model run, which wrote its raw file under another name, so its model figures come from the rerun, and its CPU time covers the transistor runs alone. The unaveraged form of the second attempt was integrated in numpy from the fits of these runs, and its figures are in Design failures, section 6, entry 2.

## 4. Measured kick weights

A scratch version of the bench added two pulses of 2 fC on node 0 of each of rings 1 to 3 (at 0.5 and 0.96 of a cycle after the node's rising edge) and took the kick weights from them in place of the model's own. Its runs at tt and ff_cold gave the following figures, from the extracted core and the model.

| Figure | tt | ff_cold |
|---|---|---|
| kick weights of rings 0 to 3, measured | 0.289, 0.235, 0.237, 0.240 | 0.284, 0.226, 0.241, 0.250 |
| kick weights of rings 0 to 3, from the model's fits | 0.271, 0.241, 0.222, 0.267 | 0.269, 0.236, 0.224, 0.270 |
| model lock (periods) | 0.93 | 0.94 |
| lock_error_pct | 29.17 | 32.39 |
| ngspice CPU time (minutes) | 5.8 | 5.7 |

