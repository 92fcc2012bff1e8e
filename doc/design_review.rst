.. ------------------------------------------------------------------------------
.. design_review.rst      faults found in the plan and what covers them
.. ------------------------------------------------------------------------------

==============================
wiggle-ring design review
==============================

1 Review
========

The plan was reviewed before design work by reviewers who had no part in it
and read only the requirements and the plan. They worked concrete cases
through it by hand and reported only faults they could show. A second
reading of the plan and the requirements found four more cases, which were
checked against the design as built. Each fault is listed below with the
test or run that covers it. A run named as pending is not built yet and has
its row in signoff/pending.

2 Findings
==========

The findings, their fixes and their coverage are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - P0
     - Four identical inverting links close the loop only for ring offsets
       that are multiples of 18 degrees modulo 36, so rings 0 and 2 share
       their ten phases and at most 20 taps are distinct.
     - serious
     - The five closing links from ring 3 to ring 0 do not invert and land
       one stage over, with their delay matched to the inverting links.
     - Row function (steady.ordered_taps = 40) and row spacing at every
       corner. The planted fault closing_link_inverts makes the closing
       links invert and must fail row function in the faults check.
   * - P1
     - Equal rise and fall make H'(x+180) = -H'(x), so one reversed-rotation
       solution is stable with main links alone. A reversed start never
       locks, and 200 random starts can miss a basin of a few percent.
     - serious
     - Skip links from every node to ring r+2, which see 18 degrees in the
       wanted mode and 198 degrees in both reversed modes.
     - Rows lock_reversed and lock_random at every corner. Bench
       phase_model prints H' and G' at the four uniform solutions and runs
       200 random starts (row model_random_lock). The planted fault
       skip_links_swapped must fail that row in the faults check.
   * - P2
     - Weak coupling turns ring frequency mismatch into a static link lag.
       With a 12-cycle lock time and 0.2% frequency sigma the spacing sigma
       is 0.83 LSB.
     - serious
     - Lock time constant at most 1.5 cycles, ring devices sized from the
       kit's mismatch coefficients for at most 0.1% frequency sigma.
     - Row spacing_mismatch (20 fixed-seed samples of bench steady).
   * - P3
     - Bench noise with no allowance in the per-cycle lock test keeps some
       spacing over 0.25 LSB in a third of the cycles, so lock is never
       confirmed.
     - serious
     - Static spacing budget 0.15 LSB with 0.1 LSB kept for noise, lock
       judged on the 4-cycle mean spacing, steady measured over 16 cycles.
     - Lock rows run with seeded device noise at the ring nodes. Bench
       steady prints spacing_sigma_lsb. The edge code's tests hold a
       spacing of 0.24 LSB locked and 0.26 LSB not locked.
   * - P4
     - The ring's falling edges sit (tpHL - tpLH)/2 off, which moves every
       complement tap by up to 0.3 LSB between -40 and 125 C.
     - serious
     - Each tap cell starts with a replica of a ring stage that tracks the
       rise-fall difference, with no trim.
     - Row spacing at ss_hot, ss_cold and ff_cold. Bench steady prints
       true_comp_offset_lsb.
   * - P5
     - A 1024-cycle window at 25 MHz lasts 41 us, about 20 hours of
       transistor simulation, so the test mode is never shown on
       transistors.
     - moderate
     - Parameter WINDOW (1024 on chip), and one whole test at REF_CLK
       50 MHz read from SO in bench supply_step. To keep that run within
       the CI time, it uses WINDOW = 2 (count about 4) and TCK 200 MHz.
     - Row test_mode (supply_step.test_ok) at every corner, and row
       logic_bench, whose Verilator bench runs the 1024-cycle window at
       640 MHz and REF_CLK 10 MHz (count 16384) among its cases.
   * - P6
     - If neither the model nor the transistors lock, both report the run
       length and the agreement error reads 0%.
     - moderate
     - The agreement figure is printed only when both lock.
     - The agreement code's tests, in which a no-lock input on either
       side must fail (tests/test_phasemodel_lock.py).
   * - P7
     - The CPU budget came to 39 to 48 minutes on 8 cores, with single runs
       over 15 minutes.
     - moderate
     - ISF in one run, the test-mode run merged into supply_step, power-up
       without the transistor front end. Simulation ran at about 4 s per
       ns for the 830-transistor clock, so the lock runs were cut to 40
       cycles (a lock after about cycle 7 prints no figure and fails its
       row, and the measured locks take 1 to 2 cycles), power-up ends
       350 ns after the ramp, and supply_step runs WINDOW = 2 with SO
       shifted out at TCK 200 MHz. The transistor front end and the
       co-simulated controller make a nanosecond of supply_step cost about
       six times one of the clock alone.
     - Each CI time and the longest ngspice run are recorded in runs/.
   * - P8
     - 1 LSB at 640 MHz is 39.1 ps, and with 0.4 LSB of mismatch the least
       spacing is 23.4 ps, under the 25 ps sampling-skew budget, so a good
       part can be flagged.
     - moderate
     - Sampling clock skew plus tap-to-D spread at most 20 ps, balanced
       sampling clock and equal tap routing.
     - Row sampling_spread (bench flow, at most 20 ps on the routed block
       at the slow and fast corners), and row logic_bench, whose good words
       at 640 MHz carry 0.4 LSB of edge mismatch and 20 ps of sampling
       offsets.
   * - S1
     - The front end's transistor view has no routed skew. A flip-flop that
       samples 80 ps after its neighbour splits 1.4% of the words, which a
       WINDOW = 8 run passes 89% of the time and the 1024-word production
       test rejects.
     - serious
     - The front end and controller are placed and routed as one block by
       the stock flow, each tap in a fixed row of its own, and each
       flip-flop's clock arrival minus tap arrival is measured with the
       extracted wires at the slow and fast corners.
     - Row sampling_spread (bench flow), at most 20 ps.
   * - S2
     - The controller runs as RTL under co-simulation and draws no supply
       current, so the ground bounce of its counters and shift register is
       missing from bench supply_step.
     - moderate
     - A transistor stand-in for the controller's supply current, sized
       from a transistor simulation of its synthesised netlist.
     - Bench supply_step (row supply_step).
   * - S3
     - A 14-bit count wraps at REF_CLK 10 MHz and a 640 MHz ring (16384),
       and a ring at 880 MHz reads as a good part at 240 MHz.
     - serious
     - The count has 15 bits and saturates at 32767, and SO shifts 16 bits.
     - The edge code's test of a 16384 count, and row logic_bench, whose
       Verilator bench reads a count of 16384 at 640 MHz with REF_CLK
       10 MHz and checks that it does not wrap.
   * - S4
     - At power-up the OTA saturates and drives the follower's gate high,
       and the rail can overshoot past 1.95 V while start_ns still passes.
     - serious
     - The regulator limits the gate's slew and feeds the rail slope
       forward through the divider, which keeps the rail under 1.95 V for
       bench powerup's 100 ns VIN ramp. A VIN ramp of about 1 us takes the
       rail above 1.95 V at ss_hot and at ff, 125 C. Bench powerup prints
       no start_ns when the rail peaks above 1.95 V.
     - Row startup and row startup_overshoot (powerup.vring_peak_v at most
       1.95 V) at every corner.

3 Review of the revised plan
============================

After the first landing the plan was revised from measurements of the
landed design (a mismatch breakdown of bench steady at tt with the row's 20
seeds, a free-running run of the rings with the links opened, and a CI run
on a clean clone). A reviewer with no part in the revision read only the
requirements and the revised plan and worked its cases by hand. The
findings, their fixes and the tests or runs that cover them are given in the
following table. R1 replaces the fix of P2, and R8 replaces the run budget
of P7.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Adjacent taps come from two tap cells, so 3 ps per tap is 4.24 ps
       (0.068 LSB) per pair. With 0.06 LSB from the ring nodes that is
       0.091 LSB per pair, and the worst of 800 pairs comes to about
       0.39 LSB with 0.1 LSB of static error.
     - serious
     - Tap paths at most 2.5 ps per tap, ring nodes at most 0.05 LSB per
       pair, lock constant kept near the measured 0.1 cycle.
     - Row spacing_mismatch (20 fixed-seed samples of bench steady at tt).
       Bench steady prints the node-level error of the rising ring-node
       edges, so the two parts are seen apart. The mismatch run is
       recorded per sample in runs/mismatch.md.
   * - R2
     - The rising node edges fall at (21r + 24k) mod 40 LSB, which are 1 to
       3 LSB apart, so a core row that judged their spacing against 2 LSB
       would read 1 LSB of error on a perfect core.
     - serious
     - Each rising node edge is judged against its own ideal place, with
       the common offset removed.
     - Row core_node_error of signoff/wr_core.toml at every corner, on the
       extracted core, and the layout fault that it must catch. The edge
       code's tests give it an ideal core, which must read zero.
   * - R3
     - Going from 7.4 to 3 ps per tap needs about six times the device
       area in the tap paths, about 1.5 mW more at VIN, against 5.76 mW
       already used.
     - serious
     - A block-by-block budget of VIN current closes at 5.6 mW before the
       tap paths are sized, and the matching area goes into the fewest
       stages.
     - Row power at tt. The budget and the measured currents are recorded
       in runs/mismatch.md.
   * - R4
     - From the in-phase start the link lags are about 170 degrees wrong,
       so at a lock constant near 0.1 cycle the lock takes about half a
       cycle, and a whole-period count turns a 7% difference into 33%.
     - serious
     - Lock time interpolated to a hundredth of a period; the averaged
       model first, then an unaveraged one from the same fitted
       sensitivity.
     - Row model_agreement, and the lock-time code's tests on known
       trajectories. The row stays pending after three recorded attempts.
   * - R5
     - With WINDOW = 2 at 50 MHz the counter toggles for 40 ns and VIN
       edges come every 25 ns, so two rising and two falling VIN edges
       never fall inside the test window.
     - serious
     - The measured window starts with a settled rail, holds the whole
       test window with at least one rising and one falling VIN edge
       inside it, and at least two of each in all.
     - Row supply_step at every corner. Bench supply_step prints the
       times of the test window and of the VIN edges in its measured
       window, and prints no figure when the rule is not met.
   * - R6
     - Ring offsets at +0.24 and -0.24 LSB of their final values make a
       spacing error of 0.48 LSB and would count as locked.
     - moderate
     - The 0.25 LSB bound applies to each link lag against its final
       value.
     - The lock-time code judges each link lag against its final value,
       and its tests move one ring alone (tests/test_phasemodel_lock.py).
   * - R7
     - A layout slip that the core row catches also fails the whole
       spacing row, so a fault caught by the core row alone can't exist.
     - moderate
     - The layout fault passes DRC and LVS and is caught by a row
       simulated on the extraction. The core row is named because it is
       short.
     - The faults check of signoff/wr_core.toml.
   * - R8
     - supply_step took 24 to 28 minutes a run on the schematic, over the
       25-minute run budget, before the extracted core was added.
     - moderate
     - Run budget 30 minutes, re-timed on the extracted core, and the
       whole .ci/run at most 65 minutes with the drawn core.
     - Each CI's time, the longest run's and the CPU minutes of each bench
       in runs/ci.md.
