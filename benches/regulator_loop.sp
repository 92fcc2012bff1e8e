wiggle-ring regulator loop bench: ring load, then loop gain by Tian's injection
* ------------------------------------------------------------------------------
* regulator_loop.sp      stability of the ring rail regulator
* ------------------------------------------------------------------------------

vvin vin_source 0 {vin}
.include benches/include/supplies.inc

* ------------------------------------------------------------------------------
* Ring load, powered apart at 1.8 V plus and minus 2%
* ------------------------------------------------------------------------------
vrailset  rail_source 0          1.8
lrail     rail_source rail_feed  1n
rrail     rail_feed   rail       0.2
* rail capacitance that the ring sees on chip (same units as the regulator's)
xrailcap  vss  rail  vss  vss  sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.90 as=2.90 pd=20.58 ps=20.58 m=260
vsense    rail ring_rail 0

xcore ring_rail vss n0_0 n0_1 n0_2 n0_3 n0_4 n1_0 n1_1 n1_2 n1_3 n1_4 n2_0 n2_1 n2_2
+ n2_3 n2_4 n3_0 n3_1 n3_2 n3_3 n3_4 wr_core
xtaps ring_rail vss n0_0 n0_1 n0_2 n0_3 n0_4 n1_0 n1_1 n1_2 n1_3 n1_4 n2_0 n2_1 n2_2
+ n2_3 n2_4 n3_0 n3_1 n3_2 n3_3 n3_4 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9
+ tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
+ tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37
+ tap38 tap39 wr_taps
.include benches/include/tap_loads.inc

* near the wanted mode, ring offsets 0, 189, 378 and 567 degrees
.ic v(n0_0)=0.9 v(n0_1)=1.8 v(n0_2)=0.0 v(n0_3)=1.8 v(n0_4)=0.0
.ic v(n1_0)=1.2 v(n1_1)=0.0 v(n1_2)=1.8 v(n1_3)=0.0 v(n1_4)=1.8
.ic v(n2_0)=0.3 v(n2_1)=1.8 v(n2_2)=0.0 v(n2_3)=1.8 v(n2_4)=0.3
.ic v(n3_0)=1.8 v(n3_1)=0.0 v(n3_2)=1.8 v(n3_3)=0.0 v(n3_4)=1.2

* ------------------------------------------------------------------------------
* Regulator with the ring as its measured conductance and current
* ------------------------------------------------------------------------------
xreg      vin vref vring vss wr_reg
* placeholders, set from the two transients below
gringload vring vss vring vss 1m
iringload vring vss dc 0
* 0.5 mA load step, after the end of the two ring transients
istep     vring vss dc 0 pulse(0 0.5m 100n 1n 1n 1u 2u)

* Tian's injection between the divider tap and the OTA input
vinject   xreg.fb  xreg.tap dc 0 ac 0
iinject   0        xreg.fb  dc 0 ac 0

.save i(vsense) v(n0_0) v(xreg.fb) i(vinject) v(vring)

.control

* ------------------------------------------------------------------------------
* Mean ring current over eight whole periods at each rail
* ------------------------------------------------------------------------------
* Values pass between analyses as variables, because each analysis has its
* own plot of vectors.
set vrail_high = 1.836
set vrail_low  = 1.764

alter vrailset dc = $vrail_high
tran 20p 50n
let start = -1
let stop  = -1
meas tran start when v(n0_0)=0.918 rise=4
meas tran stop  when v(n0_0)=0.918 rise=12
if start < 0 or stop <= start
  echo "no ring period at the high rail"
  quit 1
end
let iring_high = -1
meas tran iring_high avg i(vsense) from=$&start to=$&stop
set iring_high = $&iring_high

alter vrailset dc = $vrail_low
tran 20p 50n
let start = -1
let stop  = -1
meas tran start when v(n0_0)=0.882 rise=4
meas tran stop  when v(n0_0)=0.882 rise=12
if start < 0 or stop <= start
  echo "no ring period at the low rail"
  quit 1
end
let iring_low = -1
meas tran iring_low avg i(vsense) from=$&start to=$&stop
set iring_low = $&iring_low

if $iring_high <= 0 or $iring_low <= 0 or $iring_high <= $iring_low
  echo "ring current missing or not rising with the rail"
  quit 1
end
let ring_g_ms = 1e3*($iring_high - $iring_low)/($vrail_high - $vrail_low)
let ring_ima  = 1e3*($iring_high + $iring_low)/2
echo "ring_load_ms = $&ring_g_ms"
echo "ring_current_ma = $&ring_ima"

* ------------------------------------------------------------------------------
* Loop gain
* ------------------------------------------------------------------------------
* The ring's own supply is switched off first: an oscillator has no DC
* solution, and the AC runs need one. The regulator sees the ring only
* through gringload and iringload from here on.
alter vrailset dc = 0

let gload = ring_g_ms*1e-3
let iload = ring_ima*1e-3 - gload*1.8
alter gringload gain = $&gload
alter iringload dc = $&iload

* ------------------------------------------------------------------------------
* Load step, for information
* ------------------------------------------------------------------------------
* Settling is the time from the step to the last exit of the rail from 5 mV
* around its level 90 to 100 ns later.
tran 50p 200n
let final = -1
meas tran final avg v(vring) from=190n to=200n
let band_low = final - 5e-3
let band_high = final + 5e-3
let exit_low = 0
let exit_high = 0
meas tran exit_low when v(vring)=$&band_low cross=last
meas tran exit_high when v(vring)=$&band_high cross=last
let last_exit = exit_low
if exit_high > exit_low
  let last_exit = exit_high
end
let settle_ns = 1e9*(last_exit - 100e-9)
if settle_ns < 0
  let settle_ns = 0
end
echo "reg_settle_ns = $&settle_ns"

* The break resistor is opened so that vinject alone joins tap and fb.
alter r.xreg.xrbreak.rbody resistance = 1e12
alter r.xreg.xrbreak.rhead resistance = 1e12

alter vinject acmag = 1
alter iinject acmag = 0
ac dec 40 10 10g
let fb_volt = v(xreg.fb)
let inj_curr = i(vinject)
set voltage_run = $curplot

alter vinject acmag = 0
alter iinject acmag = 1
ac dec 40 10 10g
let loop = -1/(1-1/(2*({$voltage_run}.inj_curr*v(xreg.fb)-{$voltage_run}.fb_volt*i(vinject))+{$voltage_run}.fb_volt+i(vinject)))
let loop_db  = db(loop)
let loop_deg = 180/pi*cph(loop)

let unity = -1
let unity_deg = -1e3
let flip = -1
let flip_db = 1e3
meas ac unity when loop_db=0 fall=1
meas ac unity_deg find loop_deg at=$&unity
meas ac flip when loop_deg=-180 cross=1
meas ac flip_db find loop_db at=$&flip
if unity <= 0 or flip <= 0 or unity_deg < -720 or flip_db > 100 or abs(loop_deg[0]) > 10
  echo "loop gain crossing not found"
  quit 1
end
let pm = 180 + unity_deg
let gm = -flip_db
echo "phase_margin_deg = $&pm"
echo "gain_margin_db = $&gm"
.endc
.end
