* ------------------------------------------------------------------------------
* wr_reg.spice      1.8 V ring rail regulator
* ------------------------------------------------------------------------------
.subckt wr_reg vin vref vring vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* The reference diode is native, so its VGS stays near 0.35 V at every corner
* and the 10 uA follows the resistor alone. A thick-oxide diode needs 1.16 V at
* ss_cold, which would leave almost nothing across the resistor.
xrbias  vref  nbias  vss  sky130_fd_pr__res_high_po w=0.35 l=80
xnbias  nbias nbias  vss   vss   sky130_fd_pr__nfet_05v0_nvt   w=10 l=4  ad=2.90 as=2.90 pd=20.58 ps=20.58
xnmir   pbias nbias  vss   vss   sky130_fd_pr__nfet_05v0_nvt   w=10 l=4  ad=2.90 as=2.90 pd=20.58 ps=20.58
xpbias  pbias pbias  vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
* Split tails with a resistor between the sources set gm with no DC drop. The
* wide pair sits at 2.58 V at ss_cold and leaves the tails 0.42 V from
* VIN = 3.0 V.
xptaila sa    pbias  vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58
xptailb sb    pbias  vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58
* 7.5 kOhm, enough gm for the 0.5 mA step at ss_hot
xrdeg   sa    sb     vss  sky130_fd_pr__res_high_po w=0.35 l=7
xpina   da    fb     sa    vin   sky130_fd_pr__pfet_g5v0d10v5  w=40 l=1  ad=11.6 as=11.6 pd=80.58 ps=80.58
xpinb   o1    vref   sb    vin   sky130_fd_pr__pfet_g5v0d10v5  w=40 l=1  ad=11.6 as=11.6 pd=80.58 ps=80.58
xnloada da    da     vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=8  l=4  ad=2.32 as=2.32 pd=16.58 ps=16.58
xnloadb o1    da     vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=8  l=4  ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Second stage and compensation
* ------------------------------------------------------------------------------
* The second stage drives only the buffer, so a small Miller capacitor sets the
* crossing. Its series resistor puts a zero near 12 MHz, which takes back the
* phase of the rail pole (gm of the follower over the rail capacitor).
* small, so o1 carries little capacitance
xncs    o2    o1     vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=8  l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
xpload  o2    pbias  vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58 m=3
* 40 kOhm and 0.29 pF, a crossing of 15 to 30 MHz over the corners
xrzero  o2    zero   vss  sky130_fd_pr__res_high_po w=0.69 l=85
xcc     zero  o1     sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ------------------------------------------------------------------------------
* Gate buffer
* ------------------------------------------------------------------------------
* A PMOS source follower at 80 uA holds the follower's gate at about 2 kOhm, so
* the gate pole sits near 100 MHz. It sinks hard and pulls up only with its
* source, which limits the gate's slew at power-up.
* wide and short for gm at 80 uA with little load on o2
xpbuf   vss   o2     gate  vin   sky130_fd_pr__pfet_g5v0d10v5  w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* eight units of the 10 uA bias
xpgate  gate  pbias  vin   vin   sky130_fd_pr__pfet_g5v0d10v5  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8

* ------------------------------------------------------------------------------
* Follower and rail
* ------------------------------------------------------------------------------
* 300 um of native device needs 2.46 V of gate at 1.5 mA and ss_cold
xfollow vin   gate   vring vss   sky130_fd_pr__nfet_05v0_nvt   w=20 l=1  ad=5.80 as=5.80 pd=40.58 ps=40.58 m=15
* rail capacitor, 260 units of 0.79 pF
xcrail  vss   vring  vss   vss   sky130_fd_pr__nfet_01v8       w=10 l=10 ad=2.90 as=2.90 pd=20.58 ps=20.58 m=260

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
xrtop   vring tap    vss  sky130_fd_pr__res_high_po w=0.69 l=126
xrmid   tap   lower  vss  sky130_fd_pr__res_high_po w=0.69 l=126
xrbot   lower vss    vss  sky130_fd_pr__res_high_po w=0.69 l=126
* The capacitor across the top resistor feeds the rail slope forward, so the
* loop stops the gate before the rail overshoots at start-up.
xcfeed  vring tap    sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* The loop bench opens this resistor and breaks the loop here (tap to fb).
xrbreak tap   fb     vss  sky130_fd_pr__res_high_po w=0.69 l=2
.ends
