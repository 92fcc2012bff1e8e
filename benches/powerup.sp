wiggle-ring power-up bench: VIN ramp to a settled rail and locked taps
* ------------------------------------------------------------------------------
* powerup.sp      start-up from a VIN ramp
* ------------------------------------------------------------------------------
* VIN ramps from 0 in 100 ns with VREF already up, and the run ends 350 ns
* after the ramp (python3 -m edgetiming powerup reads powerup.raw). The
* last 50 ns give the settled rail, so a start later than 300 ns prints no
* start_ns.

vvin vin_source 0 pwl(0 0 100n {vin})
.include benches/include/supplies.inc

.include cells/wr_clock.spice
xip vin vref vss
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 wr_clock
.include benches/include/tap_loads.inc

.include benches/starts/ring_noise.inc

.include benches/include/save_taps.inc
.save v(xip.vring)
.tran 5p 450n 0 20p

.control
run
write powerup.raw
.endc
.end
