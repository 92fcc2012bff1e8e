# Design failures

Each entry is a design failure met while building the IP, with its cause and its fix.

## 1. Ring and taps

1. The first tap cell put the always-on pass gate straight after the ring-stage replica, so only the complement path sharpened the replica's slow edge, and the true path ran 23 ps (0.33 LSB) late. Both paths now start with the same inverter, and the pass gate follows it.
2. A ring P/N ratio of 2.5 with weak PMOS devices in the link drivers gave a ring duty error of -0.8 to -1.1 LSB that differed from ring to ring. The link inverters now have P/N 3 and the ring stage P/N 6.
3. A MOSFET width of 0.30 um lies outside the kit's model bins, and ngspice stopped with an empty netlist. Every device is now at least 0.42 um wide.
4. In the ring mismatch runs, `.param MC_MM_SWITCH=1` placed before the kit's `.lib` section did nothing, because the section sets it back to 0, and every seed gave the same result. The parameter must follow the `.lib` line.
5. The tap cell's replica had a single 0.42/0.34 pull-down, and its offset set most of the tap-path mismatch. With every cell driven by the same fixed node waveforms, the replica's falling edge alone gave 4.1 ps of the true path's 4.75 ps sigma, against 1.1 ps for its rising edge. The pull-down is now a stack of two 0.84/0.34 devices, as strong as the single device with four times its area (1.4 ps), and one restoring inverter serves both paths in place of two inverters and the replica's dummy load.
6. The first stacked replica kept a 2.70/0.27 pull-up and slowed the ring by 1.8%, because its input load exceeded the landed replica's although its gate area did not. The pull-up is now 2.40/0.24, and the ring frequency at tt is within 0.1 MHz of the landed design's.
7. The ring-node part of the spacing mismatch was 0.096 LSB rms per adjacent pair, against the plan's 0.05. Runs with mismatch switched off in chosen subcircuits (runs/mismatch.md, section 1) put 0.078 LSB of it in the ring stages, almost all in the 0.80/0.34 pull-down, and 0.056 LSB in the links, mostly in their minimum-size input inverters, whose threshold offset acts on the slow node edge. The pull-down is now 1.20/0.68 (three times the area, and weaker, which brought the node's falling-edge offset at tt from -0.48 to about +0.27 LSB), the pull-up 3.50/0.25 to keep the node load, and the link inputs twice the minimum width. That gave 0.058 LSB. Links 1.5 times larger in W and L gave 0.055 LSB but slowed the ring to 273 MHz, and were not kept.
8. With the resized ring, the stacked-replica tap cell over-corrected, and bench steady read 0.26 LSB at tt and 0.46 LSB at ss_hot, with true-to-complement offsets of +0.24 and +0.38 LSB. The new ring's duty moves much more with temperature than the landed ring's, from -0.50 LSB (sf, -40 C) to +1.02 LSB (fs, 125 C), because its long pull-down and short pull-up change strength differently with temperature, and the cell's correction followed only 0.65 of that change. A replica with the ring stage's own lengths (0.42/0.82 and 1.00/0.25, about a third of the stage's strength) followed 0.86 of it, and a longer true-path pull-down (0.42/0.30) and a wider complement pass gate took out the remaining offset at tt. On the scratch bench of runs/mismatch.md without mismatch, the spacing error came to 0.085, 0.116, 0.073 and 0.090 LSB at tt, ss_hot, ss_cold and ff_cold, and 0.121 and 0.130 LSB at sf, -40 C and fs, 125 C.
9. Row spacing_mismatch, attempt 2 of 3. With the ring and links sized for matching (entry 7) and the tap cell of entry 8, the CI run of commit dec128b put 2 of the 20 fixed-seed samples over 0.4 LSB (0.454 and 0.425), against 8 of 20 on the landed design. The stacked tap cell of entries 5 and 6 had given 0.210 to 0.383 LSB with the landed ring, in a `signoff sim` run of its own, so the retuned replica's pull-down (0.42/0.82, 0.34 um2, against 0.57 um2 for the stack) gave back part of that gain. The row stays open. The next attempt is a replica with the ring stage's lengths and more area at the same strength.
10. Row spacing_mismatch, attempt 3 of 3. On a bench of 60 tap cells driven by one recorded ring-node waveform, each cell with its own mismatch (Mismatch runs, section 4), the tap cell of entry 8 had a tap-path sigma of 3.75 ps on the true path and 6.12 ps on the complement path at tt. The replica gave 2.26 and 3.05 ps of it, and the restoring inverter's 0.62/0.15 pull-down most of the complement path's remainder. Larger restoring devices lowered their own share but slowed the replica's output, which they alone load, so the replica's share rose by about as much. Gate area also costs tap current (0.025 mA for 0.19 um2 added to every cell). The cell now has a 0.74/0.27 and 1.40/0.15 restoring inverter, a true inverter with its area in the timed pull-down (0.84/0.36) and a minimum-width pull-up, and minimum-width pull-downs in the tap buffers, whose falling edges are not timed. It gives 3.51 and 4.48 ps, and the tap block draws 0.668 mA against 0.674 mA before. The 2.5 ps target of a tap path is not reached, because the replica alone gives 2.4 and 2.9 ps, and its area is fixed by the load it puts on the ring node. The fixed-seed run of bench steady gave 0.174 to 0.347 LSB over the 20 samples, so the row is met on the schematic core. The longer restoring pull-down slows the complement path more at -40 C than at 27 C, so the cold corners lost margin, and at sf, -40 C the spacing error rose from 0.097 to 0.225 LSB (true-to-complement offset -0.154 LSB). On the scratch bench with the planned wire (6 fF on each ring node, 4 fF on each link driver's output), neither this cell nor the cell of entry 8 holds 0.25 LSB at ss_hot and fs_hot (0.371 and 0.383 LSB against 0.343 and 0.363), because the slower node edges raise the true-to-complement offset by about 0.15 LSB at tt. The balance must be set again once the drawn core is in the benches.

11. The tap cell sized for matching (entry 10) first had a minimum-width pull-up in the true inverter and minimum-width pull-downs in the tap buffers, because those edges do not time a tap. They do end its high time, and at ss_hot the true taps were high for 53 to 55% of the period and the complement taps for 51 to 52%. The sampled words then held up to 22 ones at the tap pins, more after the front end's input buffers, and the run check failed at ss_hot and ss_cold (test_ok 0 in bench supply_step of the CI run of commit b4b90d1). The true inverter's pull-up is back at 0.84 um and the buffers' pull-downs at 0.50 um, as in the cell before, which brings the taps to 50 to 52% high at ss_hot in bench steady.

12. With the untimed edges restored (entry 11), bench steady at the crossed corner sf, -40 C (1.98 V, 3.6 V) read a spacing error of 0.289 LSB against the specification's 0.25, with a true-to-complement offset of -0.214 LSB (runs/crossed_corners.md). The restoring inverter's longer pull-down (0.74/0.27) slows the complement path more at -40 C than at 27 C, and the restored pull-up of the true inverter adds to the true path at that corner. It is not mended yet and is listed as crossed_sf_cold in signoff/pending. A restoring pull-down of minimum length, with the balance at tt set in the true path, is the next attempt.

## 2. Regulator

1. A thick-oxide NMOS bias diode needs 1.16 V at 10 uA at ss_cold, against the 1.2 V reference, so the bias collapsed. The diode and its mirror are native devices (about 0.35 V), so the current follows the bias resistor.
2. A narrow g5v0d10v5 PMOS input pair needs 1.56 V of source-gate voltage at ss_cold, which left 0.24 V for the tail at VIN = 3.0 V. The pair is now 40 um by 1 um, with split tails and a degeneration resistor between them that costs no DC drop.
3. The first cut overshot to 1.986 V at power-up at tt, because the follower's gate slewed at about 22 mV/ns. A 2 pF Miller capacitor and a 3.2 pF gate capacitor cut the slew to about 10 mV/ns, and a 0.45 pF capacitor across the top divider resistor feeds the rail slope forward.
4. A feed-forward capacitor of 1 pF or more left a slow tail at ss_hot, and settling passed 300 ns. The capacitor stays at 0.45 pF, and the loop's gm was raised with a 16 kOhm degeneration resistor instead.
5. The loop bench's AC runs found no operating point, because the ring core, powered beside the regulator for its load measurement, is an oscillator with no DC solution. The bench now switches the ring's own supply off before the AC runs, and the regulator sees the ring only as its measured conductance and current.
6. The CI run of commit 79cd7b8 gave a period deviation of 1.65 to 4.32% in bench supply_step, against the specification's 2%, at three corners out of four. The VIN step itself is not the cause. The regulator alone, with a 1.5 mA load, holds the rail within 6 mV through the same 200 mV step. The cause is the start of the bench. The operating point holds the rings still at their start state, where they draw about 0.6 mA less than when running, so the rail sags 30 to 45 mV in the first 10 ns after the rings start. The loop then needs about 100 ns to recover, because its bandwidth is set low (the 2 pF Miller capacitor on a 40 uS first stage) for the slew limit at power-up. A run of the clock alone with the same VIN step gave 2.14% at tt and 3.07% at ff_cold, with the longest periods while the rail was lowest. This is the first of three recorded attempts at the row, and it is not fixed. In AC runs of the regulator alone, with the ring as its measured conductance, a Miller capacitor four times smaller raised the loop's unity-gain frequency from 2.5 to 8.5 MHz at tt but left 31 degrees of phase margin, a follower three times wider added 2 degrees, and a gate capacitor half as wide brought 43 degrees at 11 MHz. The smaller Miller capacitor alone also raised the power-up peak to 2.22 V in a transient of the regulator alone. The follower's gate node must therefore be driven harder before the loop can be made faster, and the row stays open.
7. The first cut with a buffered gate (a PMOS source follower between the OTA and the follower's gate, 0.5 pF Miller capacitor, no gate capacitor) gave 47 degrees of phase margin and 7.8 dB of gain margin at tt, in AC runs of the regulator alone with the ring as its measured conductance. The rail pole (the follower's gm of about 21 mS on the 210 pF rail capacitor, about 14 MHz at tt) cost 30 degrees at the 8 MHz crossing, and the OTA added about 20 degrees of its own. A resistor in series with the Miller capacitor now puts a zero near 12 MHz that takes back the phase of the rail pole. With a 0.29 pF capacitor, a 39 kOhm (85 um) resistor, 30 uA in the second stage and 80 uA in the buffer, the same runs gave 63 to 75 degrees and 13.5 to 15.8 dB over the four locked corners, and the rail came back within 5 mV 30 ns after a 0.5 mA step (4.9 mV at ss_hot, 0.7 mV at ff_cold). Bench regulator_loop then gave 67.1, 69.7, 74.6 and 64.4 degrees, 14.8, 15.5, 13.4 and 15.1 dB, and load-step settling within 5 mV of 19.1, 29.7, 16.8 and 12.8 ns (tt, ss_hot, ss_cold, ff_cold). Bench supply_step gave 1.24% at tt and 1.30% at ss_hot, with the rail settled 12 and 3 ns after the start, and bench powerup gave peaks of 1.802 V and starts of 71.5 and 108.9 ns at the same corners.
8. A divider of twice the resistance, to save 5 uA, left a slow tail at power-up. At ss_hot the rail came within 1% of its final value only 215 ns after the ramp, because the charge that the feed-forward capacitor puts on the tap while the rail ramps decays with the divider's time constant, which doubled. The divider stays at three units of 126 um.

## 3. Test logic

1. Tap 0 was sampled 24 ps later than the others, because the prescaler's clock-gate pin (4.15 fF) loaded only tap 0's input buffer. Every buffered tap now drives a second buffer, and tap 0's clocks the prescaler.
2. The controller stayed unknown under co-simulation and EN never rose. Icarus sets the inputs before any process waits on them, so a TEST held low from time zero gives no edge for the asynchronous reset. The co-simulation top pulses TEST in its first 2 ps.
3. Yosys's write_spice names the bits of a `[0:39]` vector by offset, which reversed the names against the indices and wired the prescaler to tap 39. The ranges are now descending.
4. write_spice wrote the top module as a bare netlist with no `.subckt` line. The make rule clears the top attribute before writing.
5. Synthesis of the controller for its supply-current measurement mapped to the kit's low-power isolation cells (lpflow). Those cells are excluded from mapping.
6. A clkbuf_1 input cell in the controller's supply-current stand-in slowed its branch drivers and widened the TCK and REF_CLK falling-edge pulses by 33 to 72%. A clkbuf_4 input cell, with the same 2.1 fF pin, replaced it.

## 4. Benches

1. The first steady bench with seeded device noise took 56 s for 20 ns of a 600-transistor circuit, against 22 s without noise, because every trrandom step is a breakpoint that cuts the time step. The noise sources now step every 100 ps, with the sigma set from the ring stage's noise density for that step.
2. The lock benches ran 120 cycles and did not finish within 45 minutes at tt on a loaded machine. They now run 40 cycles, which confirm a lock up to about cycle 7 (the measured locks take 1 to 2 cycles) and keep CI within its time.
3. With the planted closing-link fault, the steady bench stopped at 17 ns with a time step too small at the VREF feed, a lightly damped node between the 1 nH feed and the OTA's input. Gear integration ran the same case to the end (ordered_taps 20, spacing error 2.1 LSB) but cost 40% more time. With reltol = 2e-3, trapezoidal integration passed the same point in a 22 ns run, and all benches now use that setting.
4. The regulator loop bench's two 35 ns transients held too few ring periods at ss_hot's low rail, where the twelfth rising edge of a ring node comes at about 39 ns, so the bench printed no figure there. The transients now run 50 ns.
5. In the CI run of commit cde5ae7, ngspice stopped with a time step too small at the VIN feed node, between the 1 nH package inductor and its 0.2 ohm, in lock_random at ss_cold (130 ns) and in powerup at ff_cold (416 ns). The CI run of commit 79cd7b8 and a `signoff sim` of powerup at ff_cold stopped at the same 416.4 ns. The feed resonates lightly damped with the pin's small capacitance (several GHz), and trapezoidal integration of that resonance collapses the step when the ring's current changes fast. A 30 ohm loss resistor now sits across each feed inductor, which damps the resonance and changes the feed's impedance at 400 MHz by less than 0.5%. With it the same powerup run at ff_cold ran to its end (start 155.1 ns, peak 1.891 V, 40 locked taps).
6. The CI run of commit 79cd7b8 did not finish within its 7200 s. Its spec check alone took 7047 s, and the four supply_step runs (305 ns each, the front end as transistors) took about 97 minutes after the steady and lock runs. Runs of a short supply_step deck showed why a nanosecond of that bench costs about six times one of the clock alone. The front end more than doubles the cost, and the co-simulated controller adds a further 65%, because ngspice takes 34 to 58% more time points and rejects up to 27% of them whenever a d_cosim instance is present (642 against 22 rejections in 8 ns with the front end). The rejections are the same with the controller's inputs tied, with other bridge and output delays, with Verilator in place of Icarus, and with irreversible = 0, so the cost is the co-simulation's own. The test now runs WINDOW = 2 (a count of about 4) with REF_CLK starting at 3 ns, and the run ends at 255 ns.
7. A supply_step run with TCK at 333 MHz read SO mid-swing at ss_hot and ss_cold, because SO reaches its pin 1.3 to 1.8 ns after the falling TCK edge there, and a 333 MHz clock with 1 ns edges leaves 1.5 ns from its falling to its rising crossing. TCK stays at 200 MHz, which leaves 2.5 ns.
8. Bench supply_step measured the period deviation from the fourteenth cycle of tap 0 (about 35 ns), while the rail was still recovering from the .ic start. The bench now finds the time at which the rail, averaged over one ring period, enters for good the band it keeps after the test window (widened by 2 mV). It measures from the first cycle after that to the end of the run, and it fails with no figure unless that start comes before EN rises and the window holds two rising and two falling VIN edges, one of each while EN is high.
9. The load step added to bench regulator_loop gave no value at first, because the deck's .save list did not hold the rail. It now saves v(vring).
10. Bench supply_step ran at trtol 1, because XSPICE cuts trtol from 7 to 1 for the whole circuit whenever a bridge is present. `set xtrtol=7` restores the value of the other benches, which took 12 to 14% off its CPU time with the same figures (1.173 against 1.174% at tt, 1.203% at ss_hot).
11. Every bench's time step is set by the 10 ps maximum step and the 100 ps steps of the seeded noise, at a steady 13.1 time points per 100 ps, so a run's CPU time is its simulated span times the circuit's cost. A 20 ps maximum step saved 25 to 37% but moved the period by 0.2% and multiplied the cycle-to-cycle spacing sigma by four, and a 300 ns power-up moved start_ns earlier, because the rail still creeps after 275 ns; neither was taken. Bench steady now stops within 2.5 ns of the edge that ends its window.
12. On the drawn core's extraction bench steady needs about 1.4 times the CPU time of the schematic, all of it from the longer span of the slower ring, since a time point costs about the same. Its span was raised from 130 to 150 ns so that ss_hot (about 252 MHz) has its 32 rising edges of tap 0.
13. Every bench spent about 38% of its time points on the seeded noise. ngspice puts a breakpoint at each 100 ps step of a trrandom source and restarts its integration there with a 1 ps step, so 5 of the 13 points in every 100 ps came from the noise steps (bench steady at tt on the extraction of commit ce21cb1). The noise is now a sum of 32 sine currents at each ring node, one at a random frequency in each 156 MHz band up to 5 GHz with a random phase, of the same density (3.7e-24 A^2/Hz), and it sets no breakpoint. With the noise steps gone, the 20 ps maximum step of entry 11 was tried again. Bench steady at tt then read 309.8 MHz, 0.1984 LSB and 5.878 mW against 310.1 MHz, 0.1988 LSB and 5.878 mW with trrandom noise and a 10 ps step, in 48% of the Newton iterations, and the node error moved from 0.181 to 0.183 LSB. Every change is within the simulator's own error of 0.003 LSB or under 0.1% of a frequency. The cycle-to-cycle spacing sigma, an information figure, rose from 0.0024 to 0.0069 LSB, which is the interpolation error of edges sampled every 20 ps, and the 16-cycle mean that the spacing row takes cuts it to about 0.002 LSB. A 30 ns piece of supply_step took 51% of the iterations. Every bench now runs with the sine noise and a 20 ps maximum step. Device bypass (option bypass=1) took off another 22% but moved the power at tt from 5.878 to 5.99 mW and the rail drift over the window from 0.6 to 2.9 mV, so it was not taken.
14. Bench steady settled 14 cycles before its 16 measured cycles. From the near start the spacing settles within the first cycle, but the rail sags about 11 mV when the rings start and recovers with a time constant of about 20 ns, and that moves the frequency and the power. Against 14 cycles, settling 10 moves the frequency by -0.03% and the power by +0.1% at tt (5.8845 against 5.8785 mW), and settling 8 moves the power by +0.24%. The bench now settles 10 cycles.
15. The lock benches ran a fixed 40 cycles, which confirm a lock only up to about cycle 7, so a start that leaves its unstable solution slowly would have printed no figure. They now stop every 10 ns from 90 ns and write the run so far, and the edge code (python3 -m edgetiming.lockstate) tells the deck whether a lock has its 30 confirming cycles or the run holds 60 whole cycles. The deck ends the run there or runs on to the next stop. A start that locks in one or two cycles now ends after about 33 cycles, and a lock is confirmed up to about cycle 26.

## 5. Layout

1. The first cut of the core was sparse. Every generated device had its own guard ring, a node's tile was about 20 um wide, and the links ran as long parallel wires through a routing channel. Magic extracted about 17 fF on each ring node and 27 to 33 fF on each main link driver's output (16.5 to 20.6 fF on the skip links'), up to 9 fF of it coupling between links, against the schematic's estimates of 2 and 3 fF. The core bench ran at 212.7 MHz at tt against 440 MHz on the schematic, and bench steady at 210 against 387 MHz with a spacing error of 0.60 LSB. On the schematic at tt, 43 fF added to every link driver output stretched the core's period from 2.27 to 3.57 ns, and 15 fF added to every ring node stretched it to 3.11 ns. An earlier version, with every ring node on a channel track across the full 215 um of the block, had 55 fF per node and ran at 146 MHz. Its loads were at least alike for links of one role, the closing links' 30.7 to 32.1 fF within the other main links' 26.7 to 33.0 fF, so its core row passed.
2. A redraw with one row of tiles per ring (ring 0 on top), devices without guard rings and one tap pair per tile was tried and not kept. Each resistor stood in a lane of its far node's tile, so a main link dropped one row and a skip link two, and the straight links' driver outputs fell to 3.2 to 4.4 fF. The core bench ran at 272.1, 222.4, 243.2 and 327.3 MHz (tt, ss_hot, ss_cold, ff_cold), but row core_node_error failed at ss_hot with 0.291 LSB (0.236, 0.244 and 0.178 at the others). In a stack of four rows the closing links from ring 3 to ring 0 must climb three rows, and with the fold's jog their driver outputs carried 12.9 to 15.0 fF. Ring 0's edges came 0.15 to 0.28 LSB late and ring 3's 0.15 to 0.29 LSB early. The skip links out of rings 2 and 3 jog by the fold as well (7.6 to 8.7 fF against 3.2 to 3.7 fF), parallel jog tracks of different links coupled by up to 2.5 fF, and the ring nodes kept 11.6 to 13.9 fF, mostly the stage wires, which span two tiles of 20 um. A scratch run of the core bench on that extraction, with capacitors added to the straight links' driver outputs to match the closing and jogging ones, gave 0.069 LSB at 260 MHz at tt and 0.091 LSB at 212 MHz at ss_hot, so the unequal driver loads alone failed the row. Four rings in a line always leave one main link three rows long. The rings must sit in the four quadrants of a square, so that every main link crosses one boundary, and a node's tile must shrink well below 20 um before the stage wires are short.
3. The committed core has the rings in the four quadrants (ring 0 top left, then clockwise), each a column of five tiles 8.5 um apart, placed by translation and folded (nodes 0 4 1 3 2). Every resistor stands upright in a lane beside the column of its far node, with its far head level with that node, and every driver row and node row is padded to the longest of its class. Magic extracts 13.0 to 14.7 fF on the ring nodes, 8.5 to 10.3 fF on the main link driver outputs, 8.5 to 8.9 fF on the closing links', 6.6 to 7.1 fF on the skip links' and 7.5 to 8.3 fF on the skip links into the next stage, with at most 1.46 fF between two links. The core bench runs at 250.0, 202.5, 232.1 and 305.4 MHz (tt, ss_hot, ss_cold, ff_cold) with 0.192, 0.215, 0.170 and 0.152 LSB, against 409.7 MHz and 0.045 LSB on the schematic at tt. The targets of at most 6 fF on a node or a driver output are not met, for three reasons. About 7 fF of every node is coupling to vss and vring, as much as in the row-per-ring redraw, whose node wiring ran quite differently. It most likely lies in the tile (the gates and contacts of the six transistors a node drives, its via stack and the drain of the stage before), so a node below 6 fF needs a smaller tile rather than shorter wires; a single tile was not extracted to confirm this. A column of five tiles is 42.5 um tall against the 20 um a main resistor spans, so the links within a column (1 to 2, 3 to 0) need about 22 um of metal beyond the resistor. The links between the top columns and between the bottom ones have their resistors upright, so they turn back by the resistor's length, and with 26 lanes in the channel every driver row crosses up to 35 um of it. Padding every main link to the longest gives each about 70 um of metal. The driver rows of the links from rings 0 and 2 cross their own tile and couple about 1.7 fF to their own node, against 0.7 to 0.9 fF for those of rings 1 and 3.
4. The rpm marker of a generated high-resistance resistor is 1.27 um wide. With lanes 1.17 um apart the markers of neighbouring resistors merged, and where two resistors overlapped by less than 1.27 um the merged marker had a neck that KLayout flagged as rpm.1a (minimum width), although Magic's DRC passed. Lanes are now 1.27 um apart, so the markers abut, and two resistors in neighbouring lanes either overlap by at least 1.27 um or keep 0.84 um apart.
5. In the row-per-ring redraw, LVS found two shorts that Magic's DRC does not report, because touching shapes of one layer merge. The via pad on a link inverter's drain, 0.22 um from its gate, overlapped the next gate's contact pad and joined a link's nets a and b. Stage-wire tracks under a row touched the via stacks on skip resistor heads and joined two driver outputs to a ring node. The chain stubs were split over two levels in the gap between the device rows, and the tracks were kept clear of the head vias.
6. The first tiles joined their nfet and resistor guard rings inside each tile only, so LVS reported devices whose source reached vss only through the substrate. An li1 bridge now joins each tile's last ring to the next tile's first.
7. A gap of 0.45 um between device columns made the generated pfets' nwells overlap by 0.08 um, which Magic refused ("Can't overlap those layers"). The gap stays at 0.6 um.
8. The core script's wiring depends on the device widths it reads. With the ring stage's pull-down at 1.02 um, pull-ups of 2.96 and 2.98 um gave 12 metal3 spacing errors (met3.2) between neighbouring via pads in Magic's DRC, and pull-ups from 3.00 to 3.10 um passed DRC but shorted link driver outputs together, which only LVS found (127 nets in the layout against 142). Pull-ups of 3.20 and 3.50 um passed both, and the ring stage was sized at 1.02/0.68 and 3.20/0.25. The near head of each resistor lies a resistor's length from its far node, while the rows it crosses sit on a tile pitch that follows the pull-up's width, so at some widths a head's via pads fell on or within metal3 spacing of another net's node row or driver row. Skip rows whose padding did not fit in the channel were also cut short, which left their loads unequal. The script now draws every row first and places each near head's via stack only where its pads keep spacing from every other net's row, moving it up to 4 um along the lane toward its own row and joining it to the head in metal1, and padding that does not fit in the channel continues as metal4 along the link's own lane. Ring stages from 1.02 to 1.60 um (pull-down) by 2.90 to 4.80 um (pull-up), and link drivers of 0.60 to 1.60 um (pull-up) and 0.42 to 0.84 um (pull-down), now pass both DRC decks and LVS, and the committed sizes draw the same layout as before.
9. The drawn core is not simulated in the IP's benches (pending row core_in_benches), and its schematic lost the estimated wire capacitors that LVS refuses. The benches therefore simulate a core with no wire at all, and the ring runs at about 410 MHz at tt where the drawn core runs at about 250 MHz.
10. A floorplan with one row of tiles per node index (rows folded 0 4 1 3 2 from the top, one column per ring, rings 0 to 3 from the left) and horizontal resistors in a channel under the row of each far node was drawn in a scratch copy and passed Magic's DRC, KLayout's DRC and LVS. Each resistor's far head sat under its node's stack, so the node side of every link was short, and the main links within a row needed 2.3 to 3.9 fF on their driver outputs. The links into the next stage (closing links, and skip links out of rings 2 and 3) must change rows and, for the closing links, cross three columns, and they carried 2.8 to 9.8 fF. The channel needed seven lanes, so the row pitch was 18.5 um and a stage wire spanned 18.5 or 37 um, and the ring nodes carried 7.7 to 12.8 fF. The core bench ran at 275.9 MHz at tt with a node error of 0.336 LSB. Padding every wire to the longest of its class brought the nodes to 12.0 to 14.1 fF and the driver outputs to 9.0 to 13.1 fF, no better than the committed layout, because the padding stubs ran on metal4 tracks 0.75 um apart and coupled about 0.2 fF per um (3.97 fF between one node and its own skip driver's output). The floorplan was not kept.
11. Grounded capacitors that equalized the loads of that floorplan's extraction class by class showed that unequal link driver loads set most of its node error (0.336 LSB with none equalized, 0.198 LSB with equal driver loads, 0.302 LSB with equal node loads; runs/core_wire.md, section 1). Every link of one kind needs the same driver load, whatever the node loads.
12. Even with every load equal, wire on the link driver outputs puts ring 0, the only ring whose main input is a non-inverting link, 0.13 to 0.17 LSB late (runs/core_wire.md, section 2), because a loaded driver output rises and falls at different rates and the closing links' effective phase moves against that of the inverting links. Wider pass gates in the closing links did not help, and a weaker pull-up in every link driver halved the offset (0.080 LSB at 0.50 um). On the committed layout's extraction the same change moved the error to rings 0 and 3 (0.226 LSB at tt), because that layout's closing and skip driver loads are not those of the other links. The link drivers must be balanced for the drawn core's own loads, together with the layout.
13. Bench steady on the committed core's extraction ran at 244.1 MHz at tt with a spacing error of 0.605 LSB (true-to-complement offset +0.391 LSB), and too slowly at ss_hot for its window (runs/core_wire.md, section 3). Under the same loads on the schematic a ring stage 1.6 times wider runs at 367 MHz at tt and 298 MHz at ss_hot, against 276 and 222 MHz. Before the benches move to the extraction, the ring stage must be widened for its wire, the link drivers balanced (entry 12) and the tap cells retuned to the loaded nodes' duty.
14. A ring stage 1.6 times wider on the drawn core (runs/core_wire.md, section 4) ran at 326.6 MHz at tt and 267.6 MHz at ss_hot in bench steady, but drew 6.57 mW at tt against the 6 mW limit, and its ring offsets stayed near 0.18 LSB, because the driver rows of rings 0 and 2 cross their own tiles and couple to their own nodes. Widening the ring cannot pay for 13 to 16 fF of wire on every node within the power limit. The wire itself must come down, with every link of a kind routed alike in its coupling as well as its length, before the ring is resized.
15. The core was redrawn as four ring columns (rings 3, 0, 1, 2 from the left) of five folded tiles 22 um apart, with five lanes of horizontal resistors under each tile row and each resistor's far head under its node's stack. The driver outputs fell to 2.7 to 3.6 fF, but the ring nodes stayed at 9.7 to 10.8 fF. About 4.2 fF of that is the tile itself (a single tile extracted alone puts 2.5 fF on its node and 1.7 fF on the driving stage's drain), and 2.5 fF is the 39 um stage wire that the fold's two-row spans need, so 5 fF is out of reach with this tile. The one link class that crosses the array (ring 2 to ring 3) carries 8.4 to 9.8 fF. At the sizes of the schematic-only core the core row failed at tt and ss_hot (0.297 and 0.376 LSB, 269.8 and 219.0 MHz), with ring 0 late by 0.20 to 0.35 LSB at every corner. With ring 3 at the right of ring 2 the closing links crossed three columns and ring 0 came 0.35 LSB late; with ring 3 on the left they only climb one row.
16. Ring 0 stayed about 0.16 LSB late on that extraction even with every link driver's output loaded alike (grounded capacitors in a scratch copy). A stronger closing-link driver made it worse (0.234 and 0.275 LSB at 1.5 and 2 times the pull-up), and a weaker one cured most of it: with the closing links' pull-up at 0.42 um in a subcircuit of their own, ring 0 came within 0.07 LSB (runs/core_wire.md, section 5). The links from ring 2 to ring 3, which carry the crossing wire, then left ring 3 0.10 LSB late, and 26 um resistors in those links in place of 18 um took it to 0.03. A 22 um resistor there made the script short five driver outputs together, which only LVS found; the script has no check of its own against a near head landing on another link's stub.
17. The ring stage needed 1.3 times its schematic-only width to stay above 240 MHz at ss_hot on the extraction. At 1.45 times, with the link pull-ups at 1.60 um, bench steady drew 6.519 mW at tt. At 1.30 times, with the link pull-ups back at 1.26 um and the invert links' middle pull-up at 0.84 um, it drew 5.976 mW at 316.9 MHz. The core's current is close to proportional to its frequency (a switched capacitance of about 2.1 pF, 0.52 pF of it wire), so the power row allows no wider ring with this tile. The ring stage was then set at 1.25 times (1.28/0.68 and 4.00/0.25), which draws 5.879 mW at 310.1 MHz at tt and runs at 252.2 MHz at ss_hot.
18. On the drawn core the spacing row is met at tt only. With the tap cell's true-path pull-down lengthened to 0.56 um to balance true and complement at tt, bench steady reads 0.199, 0.301, 0.348 and 0.308 LSB at tt, ss_hot, ss_cold and ff_cold (scratch runs of the committed sizes). Two causes add. The ring nodes sit 0.16 to 0.19 LSB from their places at every corner, with ring 2 about 0.12 LSB early and the nodes within a ring spread by up to 0.14 LSB, which follows the layout's coupling pattern (the fold's one-row and two-row stage wires and the climbing links) and not the grounded load. And the true-to-complement offset, near 0 at tt, moves to +0.08 LSB at ss_hot and -0.14 LSB at both cold corners: the replica at the head of the tap cell was set to track the duty of an unloaded ring node, and the loaded node's duty drifts differently with temperature. A closer tile, stage wires alike in coupling as well as length, and a replica retuned to the loaded node are the next steps.
19. The closing-link fault no longer applied once the closing links became a subcircuit of their own, because its hunk edited lines that had changed, and once the benches simulated the extraction a schematic patch changed nothing simulated in any case. It now patches the layout script and the schematic alike. Drawing ring 3's main link as an inverting link then stopped the script with 'key "main.out" not known', because only a moved pass gate got pins; a moved middle element of either kind now does. An mcon painted over a generated device's gate contact partly overlapped the device's own contact and failed Magic's DRC (it can't abut or partly overlap between subcells), so the wire to that gate uses the contact's own metal1. The script then took each ring's link kinds from its own list while it took every link's nodes from the netlist, so the fault had to patch both files; it now reads the kinds from the netlist too, stops if a ring's five links are not of one kind, and the fault patches the schematic alone (the faulted GDS is the same shape for shape).
20. On the resized core the planted layout fault, a 60 um detour on the stage wire into n0_0, added 2.2 fF to that node and moved the core row from 0.176 to 0.182 LSB at tt (0.162 at ss_cold), so the faults check could not have caught it. The detour is now 130 um, which adds 7.5 fF (19.3 fF on n0_0 against 10.5 to 11.8 on the others) and reads 0.400 LSB at tt and 0.327 LSB at ss_cold, with DRC and LVS still passing.

## 6. Phase model

1. Row model_agreement, attempt 1 of 3. The averaged model, with each link's current taken as its driver output less its far node over the resistor, locked 0.56 to 0.60 periods after the in-phase start, against 0.71 to 0.77 periods on the extracted core, which missed 25% at ss_cold. In runs of bench phase_model at commit 67e82af it read 19.4%, 24.0%, 27.3% and 15.5% at tt, ss_hot, ss_cold and ff_cold (runs/phase_model.md, section 3). Its link lags at lock lay within 1.5 degrees of the transistors', so the fitted functions were right at lock, but in the last LSB before lock at tt the model's lags closed at about 13 to 15 per period and the transistors' at about 8.
2. Row model_agreement, attempt 2 of 3. The unaveraged form, dθr/dt = ω + Z(θr)·i with the same fitted sensitivity and each link's fitted waveforms, was integrated in numpy (fourth-order Runge-Kutta) from the fits of the runs of entry 1, and was not built in Verilog-A. Its link lags ripple within the cycle by up to 0.5 LSB at lock, because the coupling acts at the edges, so its lock time was read both over a running mean of 0.1 period and through the ten crossings a cycle with their static offsets removed, as on the transistors. It locked at 0.62 and 0.59 periods at tt (14% and 18%) and at 0.58 and 0.57 periods at ss_cold (25% and 26%), and at ss_hot the running mean still moved by 0.52 LSB at the end of the run, so it gave no lock. It did not close the gap, and it was not kept.
3. Row model_agreement, attempt 3 of 3. A link driver is a source behind its own resistance, which the resistor-only current of entries 1 and 2 leaves out. The last inverter of a link measures 2.3 kΩ (pull-down) and 2.8 kΩ (pull-up) at tt, and the closing links' weak pull-up 9.2 kΩ, against 9.0 kΩ for an 18 um resistor. So the resistor-only current overstated every main link's slope by about 1.3 and the closing link's more. Each link's current is now the open-circuit drive, taken from the recorded current at lock, over the resistor and the driver's resistance in series, with the driver's resistance measured at the corner. The kick weight of ring 0 rose from 0.24 to 0.27, H'(9) fell from 6.5 to 4.5 per cycle at tt, and the model locked later than the transistors: 0.86 to 0.89 periods, which read 20.8%, 17.3%, 11.7% and 25.4% at tt, ss_hot, ss_cold and ff_cold (runs/phase_model.md, section 1). The row stays pending with this best figure, 25.4% at ff_cold.
4. The attempts bracket the transistors, and the cause of the rest of the gap was not found. A driver's current follows the far node through the resistor alone in attempt 1 and through the resistor and the settled driver resistance in attempt 3, and the transistors lie between the two. While a driver switches it is closer to a current source, which would make the model slower still, so that is not the cause. Left unchecked are the kick weights, which the model derives from its own fits and which moved the sensitivity by 11% between attempts 1 and 3, and the rings' own settling from the .ic start, which begins off their limit cycle and which a model of one phase a ring leaves out. Entry 6 checked the kick weights.
5. The bench first exited with a code other than zero whenever the rings did not lock, as it does when a run fails. signoff records such a command as erred, not failed, and its faults check counts only a row that fails. The planted skip-link fault stops the rings locking from every start, so it could never have been caught. The bench now leaves out a lock figure, with its reason, and exits with zero when the rings do not lock, so that the row fails, and it exits otherwise only when a run or a reading can't be made. It also fits no model to a pulse run that does not hold the wanted mode, because the fits describe the array about that mode.
6. A fourth run, beyond the three attempts, checked the kick weights. Two more pulses on node 0 of each of rings 1 to 3, read against ring 0's fitted sensitivity at the same phase, gave ring 0 a weight of 0.289 at tt and 0.284 at ff_cold, against 0.271 and 0.269 from the model's own fits, with the other rings at 0.23 to 0.25. The measured weights make the ring's own sensitivity smaller still, and the model locked at 0.93 and 0.94 periods (29.2% and 32.4%), so the weights do not explain the gap either, and the bench keeps the model's own weights of attempt 3 (runs/phase_model.md, section 4).

## 7. Test logic and flow

1. The prescaler's two toggle flops had no reset. In the Icarus reset test of the gate netlist, DIV4 stayed unknown from power-up, the count's flops went unknown once the window opened under an unknown clock, and SO carried 15 unknown count bits in the read-out. The silicon divides from any state, but no gate-level simulation could show a count. The toggle flops are now sky130_fd_sc_hd__dfrbp_1, held clear while EN is low, and both reset runs read no unknown output. Bench supply_step, which simulates the front end as transistors, still reads 1.259% and a passing test at tt (Logic runs, section 4).
2. Verilator runs the kit's sequential UDP tables as blocking code. With the kit's models as they are, a sampling flop's output changed in the same step as REF_CLK and the controller judged the word captured on that edge, so the logic bench saw the window one edge late (a bad first word passed, a bad word after the window failed). Icarus and a Verilator run with a plain SystemVerilog testbench judged the right words. The bench keeps the kit's flop and latch tables out by their include guards and takes nonblocking equivalents from benches/logic/kit_primitives.sv.
3. Synthesis in the flow removed the 39 unloaded twin buffers, which would again have loaded tap 0 alone (section 3, entry 1). The twins carry a keep attribute in the RTL, and the input and twin buffers are dont_touch in the flow. The grid's global connections skip dont_touch cells, so the flow clears the flag while it builds the grid and sets it again after.
4. In the stock placement the tap buffers and sampling flops lay apart across the block, and the tap-to-D delay ran from 139 to 253 ps at the slow corner, a sampling spread of 114 ps (52 ps at the fast corner). Each tap now has a row at the block's left edge to itself, with its pin, input buffer, twin and flop side by side and fixed, and the clock tree builder balances the 40 flops. The spread came to 1.8 ps at the slow corner (Logic runs, section 3, on the routed block with its extracted wires).
5. With the kit's adder map, synthesis made the count's incrementer a ripple of 14 half adders, and the count missed setup at a 160 MHz DIV4 at the slow corner by 0.25 ns. Without the adder map it has 1.8 ns to spare (Logic runs, section 3).
6. Budgeted from the TCK source with the tree propagated, the DONE output missed setup by 9 ps, because the 0.5 ns of TCK's tree delay counted against the port. The SDC now counts the output delay from TCK's mean arrival at its registers and is read again once the tree is built, and the worst setup slack is 0.262 ns (Logic runs, section 3).
