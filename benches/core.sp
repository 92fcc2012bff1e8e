wiggle-ring core bench: ring node timing of the core alone
* ------------------------------------------------------------------------------
* core.sp      ring core alone on its own 1.8 V feed
* ------------------------------------------------------------------------------
* Starts near the wanted mode, settles 4 cycles and measures the next 8
* (python3 -m edgetiming core reads core.raw).

.include cells/wr_taps.spice

.include benches/include/core_loaded.inc

.include benches/starts/ring_noise.inc
.include benches/starts/near.inc

.tran 5p 120n 0 20p

.control
* Stop once node n0_0 has risen 13 times, so fast corners end early. The stop
* is made before the saves, so it is debug entry 1.
stop when time > 70n
save v(xip.n0_0) v(xip.n0_1) v(xip.n0_2) v(xip.n0_3) v(xip.n0_4)
save v(xip.n1_0) v(xip.n1_1) v(xip.n1_2) v(xip.n1_3) v(xip.n1_4)
save v(xip.n2_0) v(xip.n2_1) v(xip.n2_2) v(xip.n2_3) v(xip.n2_4)
save v(xip.n3_0) v(xip.n3_1) v(xip.n3_2) v(xip.n3_3) v(xip.n3_4)
run
let edge_last = -1
meas tran edge_last when v(xip.n0_0)=0.9 rise=13
if edge_last < 0
  delete 1
  resume
end
write core.raw
.endc
.end
