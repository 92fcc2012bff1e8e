wiggle-ring lock bench from an in-phase start
* ------------------------------------------------------------------------------
* lock_inphase.sp      lock from all four rings in phase
* ------------------------------------------------------------------------------
* Runs 40 cycles, which confirm a lock up to about cycle 7, for
* python3 -m edgetiming lock_inphase, which reads lock_inphase.raw.

vvin vin_source 0 {vin}
.include benches/include/supplies.inc

.include cells/wr_clock.spice
xip vin vref vss
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 wr_clock
.include benches/include/tap_loads.inc

.include benches/starts/ring_noise.inc
.include benches/starts/inphase.inc

.tran 5p 180n 0 10p

.control
* Stop as soon as tap 0 has risen 42 times, so slow corners run longer.
* The stops are made before the saves, so they are debug entries 1 and up,
* and deleting one leaves the save list as it is.
stop when time > 105n
stop when time > 135n
save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9)
save v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18)
save v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27)
save v(tap28) v(tap29) v(tap30) v(tap31) v(tap32) v(tap33) v(tap34) v(tap35) v(tap36)
save v(tap37) v(tap38) v(tap39)
run
let edge_last = -1
meas tran edge_last when v(tap0)=0.9 rise=42
if edge_last < 0
  delete 1
  resume
  meas tran edge_last when v(tap0)=0.9 rise=42
  if edge_last < 0
    delete 2
    resume
  end
end
write lock_inphase.raw
.endc
.end
