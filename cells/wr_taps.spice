* ----------------------------------------------------------------------
* wr_taps.spice      true and complement tap cells of the ring nodes
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* tap cell
* ----------------------------------------------------------------------
.subckt wr_taps_cell node true comp vring vss

* Ring-stage replica at the head of both paths. Its fall-rise difference
* sets the true-to-complement delay, so that it tracks the ring node's duty
* error over process and temperature. Its devices have the ring stage's
* lengths, because the ring's long pull-down and short pull-up drift apart
* with temperature, and a replica of other lengths does not follow. It is
* about a third of the ring stage's strength, which gave the tracking the
* most gain over the corners.
xnr  rep  node vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.82 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpr  rep  node vring vring sky130_fd_pr__pfet_01v8 w=1.00 l=0.25 ad=0.290 as=0.290 pd=2.58 ps=2.58

* One restoring inverter serves both paths, so its area is paid once and
* it is the replica's only load. A larger gate here slows the replica's
* edge, and the replica's offset then costs more time than the larger
* inverter saves, so it stays small.
xnm  r    rep  vss   vss   sky130_fd_pr__nfet_01v8 w=0.74 l=0.27 ad=0.215 as=0.215 pd=2.06 ps=2.06
xpm  r    rep  vring vring sky130_fd_pr__pfet_01v8 w=1.40 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38

* True path inverter. Its fall times the true tap, so the matching area
* goes to the pull-down, whose length balances true and complement delay at
* tt on the drawn core. Its rise ends the tap's high time, and a pull-up
* at minimum width left the taps 54% high at ss_hot, which failed the
* test mode's run check.
xnt  t    r    vss   vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.56 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpt  t    r    vring vring sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* complement path, always-on pass gate
xnc  r    vring c     vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpc  r    vss  c     vring sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* tap buffers, one input buffer and 10 fF of wire each
* The rising tap edge is timed, and the pull-down ends the high time that
* the test mode samples.
xnbt true t    vss   vss   sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpbt true t    vring vring sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xnbc comp c    vss   vss   sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpbc comp c    vring vring sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
.ends

* ----------------------------------------------------------------------
* array
* ----------------------------------------------------------------------
.subckt wr_taps vring vss n0_0 n0_1 n0_2 n0_3 n0_4 n1_0 n1_1 n1_2 n1_3 n1_4 n2_0 n2_1 n2_2 n2_3 n2_4 n3_0 n3_1 n3_2 n3_3 n3_4
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39

* node n[r][k] gives tap (21r + 24k) mod 40 and its complement 20 taps on
xc00 n0_0 tap0  tap20 vring vss wr_taps_cell
xc01 n0_1 tap24 tap4  vring vss wr_taps_cell
xc02 n0_2 tap8  tap28 vring vss wr_taps_cell
xc03 n0_3 tap32 tap12 vring vss wr_taps_cell
xc04 n0_4 tap16 tap36 vring vss wr_taps_cell
xc10 n1_0 tap21 tap1  vring vss wr_taps_cell
xc11 n1_1 tap5  tap25 vring vss wr_taps_cell
xc12 n1_2 tap29 tap9  vring vss wr_taps_cell
xc13 n1_3 tap13 tap33 vring vss wr_taps_cell
xc14 n1_4 tap37 tap17 vring vss wr_taps_cell
xc20 n2_0 tap2  tap22 vring vss wr_taps_cell
xc21 n2_1 tap26 tap6  vring vss wr_taps_cell
xc22 n2_2 tap10 tap30 vring vss wr_taps_cell
xc23 n2_3 tap34 tap14 vring vss wr_taps_cell
xc24 n2_4 tap18 tap38 vring vss wr_taps_cell
xc30 n3_0 tap23 tap3  vring vss wr_taps_cell
xc31 n3_1 tap7  tap27 vring vss wr_taps_cell
xc32 n3_2 tap31 tap11 vring vss wr_taps_cell
xc33 n3_3 tap15 tap35 vring vss wr_taps_cell
xc34 n3_4 tap39 tap19 vring vss wr_taps_cell
.ends wr_taps
