# CI and run times

Each entry gives the commit, the machine, the wall time of `.ci/run` and the longest single ngspice run. Times come from the run's own logs.

## 1. Commit cde5ae7

`.ci/run` ran once on a clean clone with an empty HOME, on this project's 8-core machine, starting 21:55 (UTC, 2026-12-19). Other simulations shared the machine for parts of the run (up to two more ngspice processes), so these times are somewhat long.

| Stage | Wall time |
|---|---|
| build of the logic views and the edge code's tests | about 1 min |
| steady (4 corners and 20 mismatch samples) and the three lock benches (4 corners each) | about 26 min, from 21:55 to 22:21 |
| supply_step at 4 corners, the longest run (470 ns each) | started 22:21, still running at 23:40, over 75 CPU-minutes each |
| whole `.ci/run` | not finished when the session ended (after 23:40), so its verdict was not seen |

The supply_step deck of that commit ran WINDOW = 8 with TCK at 100 MHz for 470 ns. The next commits cut it to WINDOW = 4, TCK 200 MHz and 305 ns, the lock runs were cut from 60 to 40 cycles, and regulator_loop's transients grew from 35 to 50 ns, so their CI time was not measured in this session. From the rate above, the 305 ns run should take about 60 to 70 minutes on a loaded machine, and the whole CI about 100 to 110 minutes, against its 120-minute limit. A `signoff sim` of the 380 ns version (TCK 200 MHz, WINDOW = 8) at tt was also still running at 23:40.

Steady took 5 to 6 minutes a run and the lock benches 9 to 12 minutes a run, from the logs of the same CI run.

## 2. Commit 79cd7b8

CI of this commit, on its own machine after the session, did not finish within 7200 s. Its spec check took 7047 s, and the four supply_step runs (305 ns, WINDOW = 4) took about 97 minutes after the steady and lock runs. The faults check and the verdict were not reached. Row supply_step printed 1.653 to 4.323% against 2%, and row test_mode passed at every corner.

## 3. Commit 0c39c90

`.ci/run` ran once on a clean clone with an empty HOME (and the machine's PATH, PDK_ROOT, PDK, FLOW_HOME and PYTHON_EXE), on this project's 8-core machine, from 04:11 to 04:59 (UTC, 2026-12-20). One more ngspice run (supply_step at ss_cold) shared the machine for its first 35 minutes. It ended SIGNOFF OPEN with exit code 0, and the faults check caught the planted fault.

| Stage | Wall time |
|---|---|
| whole `.ci/run` | 2878 s |
| spec check | 2667 s |
| faults check (steady at four corners on the patched copy) | 204 s |
| steady, one run | about 3 minutes |
| lock benches, one run | 4 to 5 minutes |
| powerup, one run | 14 minutes at most |
| supply_step, one run (255 ns), the longest | 1446 to 1699 s, 1699 s at ff_cold |

The supply_step runs started 15 minutes into the spec check, once the steady and lock runs had taken their cores. A `signoff sim` of the 305 ns supply_step of commit 79cd7b8 at tt took about 58 minutes on this machine, against about 97 minutes in that commit's CI, so CI on its own machine may take about 1.6 times as long as here, about 80 minutes.

## 4. Commit 716a259

This commit changed only the documents and a pending reason. `.ci/run` ran again on a clean clone with an empty HOME, on the same machine with nothing else running, from 05:02 to 05:52 (UTC, 2026-12-20). It ended SIGNOFF OPEN with exit code 0 and printed the same figures as the run of commit 0c39c90. The whole `.ci/run` took 3021 s, the spec check 2760 s and the faults check 254 s. The longest ngspice run was supply_step at ff_cold, 1882 s.

## 5. Commit c31be5e

This commit sets the test window in the co-simulation top alone. `.ci/run` ran on a clean clone with an empty HOME, on the same machine with nothing else running, from 05:55 to 06:44 (UTC, 2026-12-20). It ended SIGNOFF OPEN with exit code 0 and printed the same figures as the two runs above. The whole `.ci/run` took 2906 s, the spec check 2597 s and the faults check 303 s.

## 6. Commit dec128b

`.ci/run` ran on a clean clone with an empty HOME (and the machine's PATH, PDK_ROOT, PDK, FLOW_HOME and PYTHON_EXE), on this project's 8-core machine, from 23:07 (UTC, 2026-12-20). For its first 20 minutes two ngspice runs of `make crossed` and one scratch power run shared the machine, and from 23:53 a `signoff run` of signoff/wr_core.toml on a second clean clone of the same commit ran beside it on two cores, so the times below are long. The session ended before the run did: at 00:12 the four supply_step runs had been running for about 38 minutes and had not ended, and the faults check of signoff/wiggle_ring.toml and the run of signoff/wr_core.toml had not started. By 00:20 supply_step at ss_hot had ended (1.202%, test_ok 1, about 44 minutes) and the other three were still running. Its verdict was therefore not seen here. The build, the edge code's 68 tests and the steady, lock, powerup and regulator_loop runs had ended, and every figure they printed is in the README's table. The `signoff run` of signoff/wr_core.toml on the second clone ended SIGNOFF PASS (DRC, LVS, PEX, the core row at four corners and the planted layout fault).

The CPU minutes of each bench, taken from each run's deck and log times, are given in the following table. The supply_step runs had written no log line since their start, so their time is the 38 minutes seen and not more.

| Configuration | Bench | Runs | CPU minutes | Longest run (min) |
|---|---|---|---|---|
| wiggle_ring | steady (4 corners and 20 samples) | 24 | 150 | 8.7 |
| wiggle_ring | lock_inphase | 4 | 27 | 7.2 |
| wiggle_ring | lock_reversed | 4 | 27 | 7.4 |
| wiggle_ring | lock_random | 4 | 25 | 7.1 |
| wiggle_ring | powerup | 4 | 97 | 26.8 |
| wiggle_ring | regulator_loop | 4 | 21 | 6.5 |
| wiggle_ring | supply_step | 4 | at least 152 | at least 38, not ended |
| wr_core (second clone) | core, with its fault | 8 | about 20 | about 3 |

The longest run is supply_step, over the 30-minute run budget on this loaded machine. The powerup runs, at 21 to 27 minutes, took about twice their time of the last CI run, because the machine ran ten ngspice processes at once.

## 7. Commit b4b90d1

`.ci/run` ran on a clean clone with an empty HOME (and the machine's PATH, PDK_ROOT, PDK, FLOW_HOME and PYTHON_EXE), on this project's 8-core machine, from 03:44 (UTC, 2026-12-21). For its last seven minutes two scratch runs of bench steady shared the machine. The spec check of signoff/wiggle_ring.toml took 3691 s and failed row test_mode: bench supply_step read test_ok 0 at ss_hot and ss_cold (period deviation 1.18 and 1.61%), because the resized tap cell left the taps high for more than half the period (Design failures, section 1, entry 11). Row spacing_mismatch was met. The run was stopped at 04:48, during its faults check, to run the mended commit, so it has no verdict and no faults or signoff/wr_core.toml figures. Its supply_step runs started 18 minutes into the spec check and took about 36 to 45 minutes, the longest runs, over the 30-minute run budget.

## 8. Commit ade5add

`.ci/run` ran on a clean clone with an empty HOME (and the machine's PATH, PDK_ROOT, PDK, FLOW_HOME and PYTHON_EXE), on this project's 8-core machine, from 04:48 (UTC, 2026-12-21). From 05:52 to 06:10 seven scratch runs of bench steady at the crossed corners shared the machine with its supply_step and powerup runs, so the times below are long. It ended with exit code 0: signoff/wiggle_ring.toml SIGNOFF OPEN, its faults check caught the planted fault (433 s), and signoff/wr_core.toml SIGNOFF PASS (DRC, LVS, PEX, the core row at four corners in 194 s and the layout fault). The spec check of signoff/wiggle_ring.toml took 5068 s and ended OPEN, with every failing row on the pending list. The commits after ade5add change documents and the pending list only (a crossed-corner entry under a key of the project's own, which signoff does not judge).

The wall time of each bench's runs, taken from each run's deck and log times, is given in the following table.

| Configuration | Bench | Runs | CPU minutes | Longest run (min) |
|---|---|---|---|---|
| wiggle_ring | steady (4 corners and 20 samples) | 24 | 117 | 6.7 |
| wiggle_ring | lock_inphase | 4 | 28 | 8.1 |
| wiggle_ring | lock_reversed | 4 | 29 | 8.0 |
| wiggle_ring | lock_random | 4 | 31 | 8.6 |
| wiggle_ring | powerup | 4 | 110 | 29.9 |
| wiggle_ring | regulator_loop | 4 | 27 | 7.3 |
| wiggle_ring | supply_step | 4 | 217 | 60.9 |
| wr_core | core, with its fault | 8 | not taken | about 3 |

The longest run is supply_step at ff_cold, 60.9 minutes on the shared machine and 36 to 45 minutes in the run of section 7, over the 30-minute run budget. Its runs started 23 minutes into the spec check, after the steady and lock runs. The whole `.ci/run` took 5934 s (99 minutes) on the shared machine, over the plan's 65 minutes.

## 9. Commit f29032f

This commit puts the drawn core's extraction into every bench of signoff/wiggle_ring.toml. `.ci/run` ran on a clean clone with an empty HOME (and the machine's PATH, PDK_ROOT, PDK, FLOW_HOME and PYTHON_EXE), on this project's 8-core machine, from 10:33 (UTC, 2026-12-21). From 11:19 to 11:31 four scratch runs of bench core (the layout fault's size) shared the machine. The spec check of signoff/wiggle_ring.toml took 5379 s and ended ERROR: the three lock rows gave no value at ss_hot, ss_cold and ff_cold, and they were not on the pending list of that commit (the lock benches judge a cycle locked only when every spacing is within 0.25 LSB, which the drawn core's spacing at those corners is not). Every other failing row was on the list, and its faults check caught the planted closing-link fault (20 ordered taps, 333 s), so signoff/wiggle_ring.toml ended SIGNOFF FAIL on the lock rows alone. signoff/wr_core.toml passed DRC, LVS, PEX and the core row at the four corners (0.176, 0.174, 0.157 and 0.187 LSB, 185 s), but its faults check failed: the planted 60 um stage-wire detour moved no corner of the core row past 0.25 LSB on the resized core. signoff/wr_crossed.toml ended SIGNOFF OPEN (row spacing_sf_cold 0.424 LSB, on the pending list). The `.ci/run` ended at 12:21 with exit code 2 after about 6440 s; the make rule stopped before it printed its own time. The next commit lists the lock rows with their reason and lengthens the detour to 130 um, which read 0.400 LSB at tt and 0.327 LSB at ss_cold in scratch runs of bench core (Design failures, section 5, entry 20); it was not run through CI here.

The wall time of each bench's runs, taken from each run's deck and log times, is given in the following table.

| Configuration | Bench | Runs | CPU minutes | Longest run (min) |
|---|---|---|---|---|
| wiggle_ring | steady (4 corners and 20 samples) | 24 | 173 | 8.1 |
| wiggle_ring | lock_inphase | 4 | 42 | 11.2 |
| wiggle_ring | lock_reversed | 4 | 38 | 10.9 |
| wiggle_ring | lock_random | 4 | 37 | 10.8 |
| wiggle_ring | powerup | 4 | 111 | 30.1 |
| wiggle_ring | regulator_loop | 4 | 29 | 8 |
| wiggle_ring | supply_step | 4 | 203 | 56.3 |

The spec check alone used about 633 CPU minutes, against about 560 in section 8, because bench steady needs a longer span for the slower ring on the extraction and every run shared the machine with seven others. supply_step took 46 to 56 minutes a run even at trtol 7 (Design failures, section 4, entry 10), and its runs began 34 minutes into the spec check, after the steady and lock runs. The longest run is over the 30-minute budget, and the whole `.ci/run` is over the 65-minute plan.

## 10. Bench run times after the CPU cuts

The benches were cut for CPU time in commit d49dda4 (Design failures, section 4, entries 13 to 15): sine noise currents in place of trrandom steps, a 20 ps maximum step, ten settling cycles in bench steady, and lock benches that end once a lock is confirmed. Each bench was run once at tt with `signoff sim ... --corner tt --samples 0` before (commit 90cc25c, six runs at once) and after (three to four runs at once, beside other simulations of up to four more processes) on this project's 8-core machine. The times are wall times of single-threaded runs, from each run's deck and log times.

| Bench | Before (s) | After (s) | Figures after, at tt (before) |
|---|---|---|---|
| supply_step | 1507 | 1010 | 1.260% (1.255%), test_ok 1 (1) |
| powerup | 604 | 491 | start 71.29 ns (71.36), peak 1.802 V (1.802), 40 locked taps (40) |
| lock_inphase | 274 | 144 | 2 cycles (2) |
| lock_reversed | not run | 146 | 1 cycle |
| lock_random | not run | 142 | 1 cycle |
| steady | 192 | 108 | 309.6 MHz (310.1), 0.1975 LSB (0.1988), 5.882 mW (5.879) |
| regulator_loop | 190 | 187 | 67.0 degrees (67.0), 14.8 dB (14.8) |
| core (signoff/wr_core.toml) | 68 | 57 | 0.178 LSB (0.176), 309.5 MHz (309.8) |

Every bench but regulator_loop, whose time is mostly its AC runs, takes 20 to 47% less. The expansion of the netlist costs about 20 s of every steady run and about 140 s of every supply_step run before the first time point, because ngspice's subcircuit expansion grows faster than the device count (2300 devices in supply_step against 820 in steady). At ss_hot and ff_cold, bench steady took 102 and 100 s and bench lock_inphase 228 and 144 s; the lock runs there go to their 60 cycles, because no cycle is locked on the drawn core at those corners (signoff/pending). From these times the spec check of signoff/wiggle_ring.toml should need about 190 CPU minutes, with supply_step the longest run at about 17 minutes. The whole `.ci/run` has not been run on this commit.

## 11. Commit 1e3c357

This commit changed only the README and the design review. `.ci/run` ran on a clean clone with an empty HOME (and the machine's PATH, PDK_ROOT, PDK, FLOW_HOME and PYTHON_EXE), on this project's 8-core machine, from 05:54 to 06:40 (UTC, 2026-12-22). A first start of the same run on a clone outside the project's folder, which had no lock to compare, was stopped after about a minute, and up to four of its ngspice runs shared the machine for the first three minutes of this run. It ended with exit code 0. signoff/wiggle_ring.toml ended SIGNOFF OPEN: rows spacing, spacing_mismatch, lock_inphase, lock_reversed, lock_random and model_agreement failed and are on the pending list, and its faults check caught all three planted faults. signoff/wr_core.toml ended SIGNOFF PASS and signoff/wr_crossed.toml SIGNOFF OPEN (row spacing_sf_cold, on the pending list).

| Stage | Wall time |
|---|---|
| whole `.ci/run` | 2745 s |
| spec check of signoff/wiggle_ring.toml | 1827 s |
| faults check of signoff/wiggle_ring.toml | 747 s |
| supply_step at ff_cold, the longest run | 23.5 min |

The CPU minutes of each bench, taken from each run's deck and log times (one thread a run), are given in the following table.

| Configuration | Bench | Runs | CPU minutes | Longest run (min) |
|---|---|---|---|---|
| wiggle_ring | steady (4 corners and 20 samples) | 24 | 38 | 2.3 |
| wiggle_ring | lock_inphase | 4 | 13 | 3.9 |
| wiggle_ring | lock_reversed | 4 | 12 | 3.9 |
| wiggle_ring | lock_random | 4 | 11 | 3.7 |
| wiggle_ring | powerup | 4 | 33 | 9.6 |
| wiggle_ring | regulator_loop | 4 | 9 | 2.7 |
| wiggle_ring | supply_step | 4 | 73 | 23.5 |
| wiggle_ring | phase_model | 4 | 23 | 6.6 |
| wiggle_ring | logic | 1 | 0.8 | 0.8 |
| wiggle_ring | flow | 1 | 4.8 | 4.8 |

The longest run is within the 30-minute run budget and the whole `.ci/run` within the plan's 65 minutes. The README's table comes from the CI run of commit f29032f, before the benches were cut for CPU time (section 10), and this run printed slightly different figures for several of its rows: freq 309.7, 251.9, 289.8 and 377.5 MHz at tt, ss_hot, ss_cold and ff_cold (310.1, 252.2, 290.1 and 378.0), spacing 0.1975, 0.299, 0.352 and 0.312 LSB (0.199, 0.301, 0.348 and 0.308), spacing_mismatch 0.5077 LSB at sample 18 (0.510), supply_step 1.26, 1.213, 1.646 and 1.016% (1.26, 1.23, 1.67 and 1.04), startup 71.29, 109.9 and 40.79 ns at tt, ss_hot and ff_cold (71.4, 109.7 and 40.9), startup_overshoot 1.802 V at ff_cold (1.803) and spacing_sf_cold 0.4292 LSB (0.424). No row changed its verdict. Power (5.882 mW), the regulator margins, the model rows and the logic and flow rows printed the table's figures.

## 12. Commit 2096998

This commit adds a pending row for the matched core, which is not drawn yet, and removes a repeated sentence from the README. `.ci/run` ran on a clean clone with an empty HOME (and the machine's PATH, PDK_ROOT, PDK, FLOW_HOME and PYTHON_EXE), on this project's 8-core machine with nothing else running, from 06:48 to 07:33 (UTC, 2026-12-22). It ended with exit code 0, with the same verdicts as the run of section 11 and the same figures for every row compared (freq, spacing, supply_step and startup at the four corners). The whole `.ci/run` took 2700 s, the spec check of signoff/wiggle_ring.toml 1612 s and its faults check 903 s.

The CPU minutes of each bench, taken from each run's deck and log times (one thread a run), are given in the following table.

| Configuration | Bench | Runs | CPU minutes | Longest run (min) |
|---|---|---|---|---|
| wiggle_ring | steady (4 corners and 20 samples) | 24 | 33 | 1.7 |
| wiggle_ring | lock_inphase | 4 | 13 | 4.3 |
| wiggle_ring | lock_reversed | 4 | 14 | 4.9 |
| wiggle_ring | lock_random | 4 | 15 | 4.5 |
| wiggle_ring | powerup | 4 | 21 | 5.9 |
| wiggle_ring | regulator_loop | 4 | 8 | 2.5 |
| wiggle_ring | supply_step | 4 | 61 | 20.5 |
| wiggle_ring | phase_model | 4 | 19 | 6.2 |
| wiggle_ring | logic | 1 | 0.9 | 0.9 |
| wiggle_ring | flow | 1 | 5.1 | 5.1 |

The longest run, supply_step at ff_cold, took 20.5 minutes.
