# Crossed corners

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow, on the schematic of commit c86bff2 (the design of commit dec128b). The corners are those of sweeps/crossed_corners.toml, and the runs were made by `make crossed` (`signoff sim` of benches steady and regulator_loop, two at a time). Bench steady judges the ring core and the tap cells, and bench regulator_loop the regulator. The locked corners are not among them, and slow and cold at the low VIN and VDDL is the locked ss_cold.

The corners and the figures of bench steady are given in the following table. Every run kept all 40 taps in order.

| Corner | Process | VDDL (V) | Temperature (C) | Resistors and capacitors | VIN (V) | freq_mhz | spacing_err_lsb | true_comp_offset_lsb | node_err_lsb | power_mw |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | ff | 1.62 | 125 | low | 3.0 | 448.7 | 0.202 | -0.101 | 0.144 | 6.01 |
| ff_res_high | ff | 1.8 | 27 | high | 3.3 | 473.8 | 0.059 | +0.038 | 0.086 | 6.29 |
| ss_res_low | ss | 1.8 | 27 | low | 3.3 | 366.7 | 0.109 | -0.006 | 0.151 | 5.18 |
| sf_cold | sf | 1.98 | -40 | nominal | 3.6 | 437.8 | 0.097 | -0.019 | 0.066 | 6.24 |
| sf_hot | sf | 1.62 | 125 | nominal | 3.0 | 388.7 | 0.117 | -0.021 | 0.132 | 5.08 |
| fs_cold | fs | 1.98 | -40 | nominal | 3.6 | 457.8 | 0.160 | +0.136 | 0.092 | 6.57 |
| fs_hot | fs | 1.62 | 125 | nominal | 3.0 | 388.4 | 0.152 | +0.013 | 0.187 | 5.14 |

Every spacing error is within the specification's 0.25 LSB, and every frequency within 240 to 640 MHz. The landed tap cells had read 0.20 to 0.35 LSB at the skewed process corners (0.35 at sf, -40 C). Power is limited at typical only, and the figures above it are printed for the record.

Bench regulator_loop ran at all seven corners. The first two runs were made with the steady runs above. The runs at ss_res_low, sf_cold, sf_hot, fs_cold and fs_hot were stopped the first time to leave the machine to a CI run, and were made again on the same design by `signoff sim sweeps/crossed_corners.toml regulator_loop --corner ss_res_low,sf_cold,sf_hot,fs_cold,fs_hot --samples 0 -j 2` (schematic of commit 0337e32, whose circuits are those of commit dec128b).

| Corner | phase_margin_deg | gain_margin_db | reg_settle_ns |
|---|---|---|---|
| ff_hot_low | 57.7 | 16.7 | 22.6 |
| ff_res_high | 73.0 | 13.5 | 19.9 |
| ss_res_low | 58.5 | 16.8 | 18.6 |
| sf_cold | 69.0 | 13.8 | 13.9 |
| sf_hot | 64.0 | 15.7 | 25.2 |
| fs_cold | 69.1 | 14.1 | 14.3 |
| fs_hot | 63.8 | 16.3 | 26.6 |

Every phase margin is at least 45 degrees and every gain margin at least 10 dB, and the rail settles within 30 ns of the load step at every corner.

Nothing failed in these runs. No case has become a row of the project's configuration, because none found a fault.

## Tap cell sized for matching

The tap cell was then resized for matching (runs/mismatch.md, sections 4 and 5), and bench steady was run again at the seven crossed corners on the schematic with the new cell: at ff_hot_low, ff_res_high and ss_res_low by `signoff sim sweeps/crossed_corners.toml steady --corner ff_hot_low,ff_res_high,ss_res_low --samples 0 -j 3` on commit 5dc8414, and at the four skewed corners on commit ce466f4, which has the same circuits. The regulator did not change, so its runs above stand.

| Corner | freq_mhz | spacing_err_lsb | true_comp_offset_lsb | node_err_lsb | power_mw |
|---|---|---|---|---|---|
| ff_hot_low | 448.5 | 0.112 | -0.003 | 0.143 | 5.97 |
| ff_res_high | 473.6 | 0.053 | +0.036 | 0.085 | 6.26 |
| ss_res_low | 366.6 | 0.151 | -0.046 | 0.153 | 5.16 |
| sf_cold | 437.8 | 0.225 | -0.154 | 0.066 | 6.22 |
| sf_hot | 388.6 | 0.103 | +0.035 | 0.132 | 5.05 |
| fs_cold | 457.7 | 0.071 | +0.047 | 0.095 | 6.56 |
| fs_hot | 388.2 | 0.152 | +0.054 | 0.188 | 5.12 |

Every spacing error is within 0.25 LSB and every run kept its 40 taps in order. The new cell's longer restoring pull-down costs margin at sf, -40 C (0.225 LSB, against 0.097 LSB with the cell above).

## Tap cell as built

The first cut of the resized cell failed the test mode at the 1.62 V corners, and the cell as built has its true inverter's pull-up and its tap buffers' pull-downs back at their earlier sizes (Design failures, section 1, entry 11). Bench steady was run again at the seven crossed corners on commit ade5add by `signoff sim sweeps/crossed_corners.toml steady --samples 0` (three and then four at a time, beside that commit's CI run).

| Corner | freq_mhz | spacing_err_lsb | true_comp_offset_lsb | node_err_lsb | power_mw |
|---|---|---|---|---|---|
| ff_hot_low | 448.5 | 0.166 | -0.066 | 0.143 | 6.04 |
| ff_res_high | 473.6 | 0.075 | -0.017 | 0.086 | 6.33 |
| ss_res_low | 366.6 | 0.198 | -0.096 | 0.152 | 5.22 |
| sf_cold | 437.7 | 0.289 | -0.214 | 0.067 | 6.29 |
| sf_hot | 388.6 | 0.119 | -0.023 | 0.132 | 5.10 |
| fs_cold | 457.7 | 0.067 | +0.001 | 0.094 | 6.63 |
| fs_hot | 388.2 | 0.150 | +0.003 | 0.188 | 5.18 |

At sf, -40 C the spacing error of 0.289 LSB exceeds the specification's 0.25 LSB. The cell's true-to-complement offset drifts by about 0.2 LSB from hot to cold at the skewed corner, and the restored true-path pull-up moved it further from zero there. This case was first listed under a key of the project's own (Design failures, section 1, entry 12). Every other corner is within 0.25 LSB and every run kept its 40 taps in order.

## Drawn core

The case that found a fault is now a row of the project's configuration signoff/wr_crossed.toml: bench steady at sf, -40 C, 1.98 V and 3.6 V, on the drawn core's extraction, at most 0.25 LSB (row spacing_sf_cold), which CI runs. On the extraction, with the ring stage at 1.30 times and the tap cell's true-path pull-down at 0.56 um, it read 0.448 LSB with a true-to-complement offset of -0.281 LSB (runs/core_wire.md, section 5), and in the CI run of commit f29032f, with the ring stage at 1.25 times, it read 0.424 LSB with an offset of -0.266 LSB (runs/ci.md, section 9). It is listed in signoff/pending. The seven crossed corners were not run again on the extraction; `make crossed` now sweeps them on it.
