wiggle-ring supply step bench: VIN square step while a whole test runs
* ------------------------------------------------------------------------------
* supply_step.sp      period deviation under a VIN step, test read from SO
* ------------------------------------------------------------------------------
* VIN steps 200 mV toward the middle of its range at 20 MHz while the test
* mode runs once with WINDOW = 2 (python3 -m edgetiming supply_step reads
* supply_step.raw). TEST rises at 2 ns, EN is high from about 43.5 to
* 163.5 ns with the count window from 64 to 104 ns, DONE rises near 176 ns
* and the last SO bit is sampled at 251.5 ns. WINDOW = 2 keeps this, the
* longest run, within the CI time.
* The period deviation is taken from the first cycle on a settled rail to the
* end of the run. The rail must settle before EN rises, because the rings
* start from .ic drawing less current than when running.
* TCK runs at 200 MHz, twice the tester's nominal rate. SO reaches its pin
* up to 1.8 ns after the falling TCK edge (ss_cold), so with 1 ns edges a
* faster TCK samples it mid-swing.

.param vin_step = {vin < 3.29 ? 0.2 : -0.2}
vvin vin_source 0 pulse({vin} {vin + vin_step} 25n 1n 1n 24n 50n)
.include benches/include/supplies.inc

* ------------------------------------------------------------------------------
* Test inputs through 50 ohm, 1 ns edges
* ------------------------------------------------------------------------------
vtest    test_source 0 pulse(0 {vdd} 1.5n 1n 1n 1u 2u)
rtest    test_source test 50
vref_clk ref_source  0 pulse(0 {vdd} 3n 1n 1n 9n 20n)
rref_clk ref_source  ref_clk 50
vtck     tck_source  0 pulse(0 {vdd} 1n 1n 1n 1.5n 5n)
rtck     tck_source  tck 50

* ------------------------------------------------------------------------------
* The IP with its test logic as transistors and RTL
* ------------------------------------------------------------------------------
.include cells/wr_clock.spice
.include cells/wr_test_ctrl_cosim.spice
.include cells/wr_test_ctrl_load.spice
.include cells/wr_top.spice
xip vin vref vddl vss test ref_clk tck
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 so done wr_top
cso   so   vss 100f
cdone done vss 100f

.include benches/starts/ring_noise_top.inc
.include benches/starts/near_top.inc

.include benches/include/save_taps.inc
.save v(so) v(tck) v(done) v(xip.xclock.vring) v(xip.en) v(vin_source)
.tran 5p 255n 0 20p

.control
* The XSPICE bridges make ngspice cut trtol from 7 to 1 for the whole
* circuit. The digital events set their own breakpoints, so trtol is put
* back to the value that every other bench runs with.
set xtrtol=7
run
write supply_step.raw
.endc
.end
