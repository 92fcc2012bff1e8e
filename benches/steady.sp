wiggle-ring steady bench: frequency, spacing, order and power near lock
* ------------------------------------------------------------------------------
* steady.sp      steady-state figures with the test logic idle
* ------------------------------------------------------------------------------
* Starts near the wanted mode, settles 10 cycles and measures the next 16
* (python3 -m edgetiming steady reads steady.raw).

vvin vin_source 0 {vin}
.include benches/include/supplies.inc

.include cells/wr_clock.spice
xip vin vref vss
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 wr_clock
.include benches/include/tap_loads.inc

.include benches/starts/ring_noise.inc
.include benches/starts/near.inc

.tran 5p 120n 0 20p

.control
* Stop once tap 0 has risen 28 times, checked every 2.5 ns from 55 ns on,
* so no corner runs much past the last edge that the figures use. The
* stops are made before the saves, so they are debug entries 1 to 26, and
* deleting one leaves the save list as it is.
stop when time > 55n
stop when time > 57.5n
stop when time > 60n
stop when time > 62.5n
stop when time > 65n
stop when time > 67.5n
stop when time > 70n
stop when time > 72.5n
stop when time > 75n
stop when time > 77.5n
stop when time > 80n
stop when time > 82.5n
stop when time > 85n
stop when time > 87.5n
stop when time > 90n
stop when time > 92.5n
stop when time > 95n
stop when time > 97.5n
stop when time > 100n
stop when time > 102.5n
stop when time > 105n
stop when time > 107.5n
stop when time > 110n
stop when time > 112.5n
stop when time > 115n
stop when time > 117.5n
save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9)
save v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18)
save v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27)
save v(tap28) v(tap29) v(tap30) v(tap31) v(tap32) v(tap33) v(tap34) v(tap35) v(tap36)
save v(tap37) v(tap38) v(tap39) v(vin_source) i(vvin) v(xip.vring)
save v(xip.n0_0) v(xip.n0_1) v(xip.n0_2) v(xip.n0_3) v(xip.n0_4) v(xip.n1_0) v(xip.n1_1)
save v(xip.n1_2) v(xip.n1_3) v(xip.n1_4) v(xip.n2_0) v(xip.n2_1) v(xip.n2_2) v(xip.n2_3)
save v(xip.n2_4) v(xip.n3_0) v(xip.n3_1) v(xip.n3_2) v(xip.n3_3) v(xip.n3_4)
run
let edge_last = -1
meas tran edge_last when v(tap0)=0.9 rise=28
let stop_number = 1
while edge_last < 0 and stop_number <= 26
  delete $&stop_number
  resume
  meas tran edge_last when v(tap0)=0.9 rise=28
  let stop_number = stop_number + 1
end
write steady.raw
.endc
.end
