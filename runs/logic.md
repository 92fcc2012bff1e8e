# Logic runs

## 1. Logic bench

Bench logic builds the test logic (rtl/wr_test_logic.sv with WINDOW = 1024, the front end on the kit's functional cell models) in Verilator and drives it from a C++ bench whose reference model of the test mode is written apart from the RTL. The taps are driven as 40 edge trains with femtosecond timing. Each REF_CLK period is a few ps longer than its round figure, so the sampling instant walks across one whole ring period in the window, and every test is read back from SO after DONE. The model judges each of the WINDOW words captured on REF_CLK edges 5 to WINDOW + 4 after TEST rises, and expects a count within one of WINDOW·f/(4·f_REF).

The run below was made by `signoff sim signoff/wiggle_ring.toml logic --corner tt --samples 0` on the files of commit afbdd71. It printed failures = 0 over 25 cases and 217 checks. Its wall time was 54 s on one core (52 s of CPU). Timed apart, building the bench takes about 27 s and running it 17 s, and the reset test's synthesis and its two Icarus runs take the rest. The cases and their results are listed in the following table.

| Case | Ring (MHz) | REF_CLK (MHz) | Stimulus | Pass bit | Count | Model |
|---|---|---|---|---|---|---|
| ring400_ref25 | 400 | 25 | ideal taps | 1 | 4097 | 1, 4096.26 |
| ring640_ref10 | 640 | 10 | ideal taps | 1 | 16384 | 1, 16384.25 |
| ring240_ref50 | 240 | 50 | ideal taps, TCK 37 MHz | 1 | 1229 | 1, 1229.05 |
| sampling_worst | 640 | 10 | spacings of 0.6 and 1.4 LSB in turn, the later tap of each close pair read 20 ps late | 1 | 16384 | 1, 16384.25 |
| sampling_random1 to 3 | 640 | 10 | seeded edge errors within ±0.2 LSB and sampling offsets within 0 to 20 ps | 1 | 16384 to 16385 | 1, 16384.25 |
| sampling_beyond_budget | 640 | 10 | as sampling_worst with 30 ps | 0 | 16384 | 0 (83 bad words), 16384.25 |
| run_of_18, run_of_22 | 400 | 25 | every tap high for 18 or 22 LSB | 1 | 4097 | 1, 4096.26 |
| run_of_17, run_of_23 | 400 | 25 | every tap high for 17 or 23 LSB | 0 | 4097 | 0, 4096.26 |
| two_runs_stuck_tap | 400 | 25 | tap 13 held low | 0 | 4097 | 0 (450 bad words) |
| two_runs_crossed_taps | 400 | 25 | taps 7 and 8 exchanged | 0 | 4097 | 0 (50 bad words) |
| no_run_low, no_run_high | stopped | 50 | every tap low, or every tap high | 0 | 0 | 0, 0 |
| stopped_on_good_word | stopped | 50 | taps 5 to 24 held high | 1 | 0 | 1, 0 |
| bad_first_word, bad_last_word | 400 | 25 | one tap inverted for 200 ps around edge 5, or edge 1028 | 0 | 4097 | 0 (1 bad word) |
| bad_word_before_window, bad_word_after_window | 400 | 25 | the same around edge 4, or edge 1029 | 1 | 4097 | 1 |
| test_dropped_in_window | 400 | 25 | runs of 17, TEST falls after edge 500 | none | none | EN, SO and DONE low at once and after |
| retest_after_drop | 400 | 25 | ideal taps | 1 | 4097 | 1, 4096.26 |
| test_dropped_in_readout | 400 | 25 | TEST falls after 5 SO bits | none | none | SO and DONE low at once and after |
| retest_after_readout_drop | 640 | 10 | ideal taps | 1 | 16384 | 1, 16384.25 |

Every test also checks that EN, SO and DONE stay low and DIV4 stays still while TEST is low, that EN is high at every judged capture edge and low once DONE rises, and that DONE rises after the last judged word and within four REF_CLK and four TCK periods of it. TCK runs at 200 MHz for REF_CLK at 25 and 50 MHz, and at 100 MHz for REF_CLK at 10 MHz, except where the table says otherwise.

The planted fault of tests/faults/window_judges_early_word.patch was applied to a scratch copy and the bench run there. It printed failures = 2, from bad_last_word (pass bit 1, model 0) and bad_word_before_window (pass bit 0, model 1). A second scratch copy whose word check counted transitions without the wrap from bit 39 to bit 0 gave 13 failures, one for every case with only good words. Neither copy is part of the project.

## 2. Reset test

The reset test runs in Icarus twice: on a gate netlist of wr_test_logic that Yosys maps to the kit's cells, with every flop unknown at power-up and TEST low from time zero, and on the RTL, whose edge-triggered reset needs TEST unknown for 1 ns before it falls. Both use the kit's functional cell models. Each run counts unknown values of EN, SO and DONE, sampled on every REF_CLK and TCK rising edge, over four phases: clocks stopped after power-up, REF_CLK at 50 MHz, TCK at 200 MHz and a 400 MHz ring with TEST low for 1 us, one whole test and its read-out, and TEST low again for 1 us. The run of section 1 gave the following counts.

| Run | Powerup | TEST low | Whole test | TEST low again |
|---|---|---|---|---|
| netlist | 0 of 5 | 0 of 200 | 0 of 4144 | 0 of 200 |
| rtl | 0 of 5 | 0 of 200 | 0 of 4144 | 0 of 200 |

Before the prescaler's toggle flops had a reset (commit 90cc25c), the netlist run counted 15 unknown outputs in the whole-test phase, all SO bits of the count (Design failures, section 7, entry 1).

## 3. Flow

Bench flow runs flow/run_flow.sh, which calls the stock flow of $FLOW_HOME on wr_test_logic for platform sky130hd with one core, into build/flow, and then flow/figures.tcl on the routed block with its OpenRCX extraction. The slow corner is the kit's ss, 100 C, 1.60 V Liberty view and the fast corner its ff, -40 C, 1.95 V view. The kit has no 125 C view for these cells. Slack is the worst over both corners with the 5% derate of the SDC. The sampling spread is taken without the derate, for rising and for falling tap edges at each corner, and the largest of the four is printed.

The runs that shaped the flow are listed in the following table. All but the last were made by hand in scratch folders. The last was made by `signoff sim signoff/wiggle_ring.toml flow --corner tt --samples 0` on the files of commit 8d7298d. Every figure comes from the routed block with its extracted wires.

| Run | Change | Setup slack (ns) | Hold slack (ns) | Route violations | Spread, slow and fast (ps) | Wall time |
|---|---|---|---|---|---|---|
| 1 | stock placement, kit's adder map, prescaler without reset | -0.248 (count, DIV4) | 0.176 | 0 | 113.8 and 51.5 (rising taps) | 3 min 42 s |
| 2 | tap rows at the left edge, no adder map | -0.009 (DONE output) | 0.173 | 0 | 1.9 and 0.8 | 5 min 8 s |
| 3 | generated clock on the first toggle stage | -0.007 (DONE output) | 0.173 | 0 | 0.9 and 0.7 | 6 min 41 s |
| 4 | outputs budgeted from TCK's mean arrival, SDC read again after the tree | 0.262 | 0.173 | 0 | 1.8 and 0.9 | 6 min 45 s |
| bench flow | as run 4 | 0.262 | 0.173 | 0 | 1.8 and 0.9 | 6 min 51 s |

The bench flow run took 6.7 CPU minutes, of which detailed routing took 247 s and global routing 90 s. Its spread parts were 1.8 ps (slow, rising taps), 1.6 ps (slow, falling), 0.9 ps (fast, rising) and 0.7 ps (fast, falling). At the slow corner the clock reaches the 40 flops between 1197.0 and 1198.0 ps after REF_CLK, and the taps reach D 137.0 to 137.9 ps after their pins (run 2). In the routed netlist the 40 input buffers and their twins are still sky130_fd_sc_hd__buf_1 and the 40 sampling flops sky130_fd_sc_hd__dfxtp_1. The stock flow removes the five clkbuf_4 branch drivers of the RTL's sampling tree and builds its own tree of clkbuf_16 cells from the clock gate, so the routed sampling tree is not the one in the transistor view of the front end.

The flow's own `make lvs` fails as installed, and the routed block's GDS was not checked for DRC or LVS here.

## 4. Transistor front end with the reset prescaler

The toggle flops' reset changes the transistor view of the front end, which bench supply_step simulates. That bench was run once at tt by `signoff sim signoff/wiggle_ring.toml supply_step --corner tt --samples 0` with the front end of commit 613fa5f, with the drawn core's extraction and the other blocks as schematics. It read period_dev_pct = 1.259 and test_ok = 1, against 1.26 and 1 in the CI run of commit f29032f, and took 33 minutes of CPU on one core. The other corners were not run.
