wiggle-ring lock bench from an in-phase start
* ------------------------------------------------------------------------------
* lock_inphase.sp      lock from all four rings in phase
* ------------------------------------------------------------------------------
* Runs until a lock has 30 confirming cycles, and at most 60 cycles, for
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

.tran 5p 250n 0 20p

.control
* The run stops every 10 ns from 90 ns, writes what it has and asks the edge
* code whether a lock has its 30 confirming cycles or the run holds 60 cycles.
* It ends there, or runs on to the next stop. The stops are made before the
* saves, so they are debug entries 1 to 16, and deleting one leaves the save
* list as it is.
stop when time > 90n
stop when time > 100n
stop when time > 110n
stop when time > 120n
stop when time > 130n
stop when time > 140n
stop when time > 150n
stop when time > 160n
stop when time > 170n
stop when time > 180n
stop when time > 190n
stop when time > 200n
stop when time > 210n
stop when time > 220n
stop when time > 230n
stop when time > 240n
save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9)
save v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18)
save v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27)
save v(tap28) v(tap29) v(tap30) v(tap31) v(tap32) v(tap33) v(tap34) v(tap35) v(tap36)
save v(tap37) v(tap38) v(tap39)
run
set run_plot = $curplot
let stop_number = 1
set run_ended = 0
while $run_ended = 0
  write lock_inphase.raw
  shell PYTHONPATH=$ROOT python3 -m edgetiming.lockstate lock_inphase.raw lock_state.raw
  load lock_state.raw
  set run_ended = "$&lock_done"
  setplot $run_plot
  if $run_ended = 0
    if stop_number > 16
      set run_ended = 1
    else
      delete $&stop_number
      resume
      let stop_number = stop_number + 1
    end
  end
end
write lock_inphase.raw
.endc
.end
