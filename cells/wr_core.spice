* ----------------------------------------------------------------------
* wr_core.spice      four coupled 5-stage rings with links
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* ring stage
* ----------------------------------------------------------------------
.subckt wr_core_stage in out vring vss
* The pull-down's offset set most of the node-level mismatch, so it has
* about three times the landed area, and its W/L is cut to bring the node's
* duty near 50%. Both devices are 1.25 times the size that served a core with
* no wire: the drawn core's 10 fF of node wire needs that to stay well above
* 240 MHz at ss_hot, and the 6 mW at tt allows no more.
xn   out  in   vss   vss   sky130_fd_pr__nfet_01v8 w=1.28 l=0.68 ad=0.371 as=0.371 pd=3.14 ps=3.14
* short pull-up, in the same ratio to the pull-down
xp   out  in   vring vring sky130_fd_pr__pfet_01v8 w=4.00 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* ----------------------------------------------------------------------
* links
* ----------------------------------------------------------------------
* Every kind has the same input inverter, so a ring node sees the same load
* from each. The middle element alone decides the polarity, and the always-on
* transmission gate is sized to match the middle inverter's delay. The closing
* links are a kind of their own, with a weaker driver.

.subckt wr_core_invert in out vring vss length=18
* The input's threshold offset on the slow node edge was the link's largest
* mismatch term, so it has twice the minimum width.
xn1  a    in   vss   vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp1  a    in   vring vring sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
* middle inverter, a light pull-up for power
xn2  b    a    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2  b    a    vring vring sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* driver on-resistance is small beside the resistor, which sets the strength
xn3  c    b    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp3  c    b    vring vring sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xr   c out vss sky130_fd_pr__res_high_po_0p69 l={length}
.ends

.subckt wr_core_follow in out vring vss length=18
* The input's threshold offset on the slow node edge was the link's largest
* mismatch term, so it has twice the minimum width.
xn1  a    in   vss   vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp1  a    in   vring vring sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
* always-on pass gate in place of the middle inverter
xn2  a    vring b     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2  a    vss  b     vring sky130_fd_pr__pfet_01v8 w=0.60 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* driver on-resistance is small beside the resistor, which sets the strength
xn3  c    b    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp3  c    b    vring vring sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xr   c out vss sky130_fd_pr__res_high_po_0p69 l={length}
.ends

.subckt wr_core_close in out vring vss length=18
* The input's threshold offset on the slow node edge was the link's largest
* mismatch term, so it has twice the minimum width.
xn1  a    in   vss   vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp1  a    in   vring vring sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
* always-on pass gate in place of the middle inverter
xn2  a    vring b     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2  a    vss  b     vring sky130_fd_pr__pfet_01v8 w=0.60 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* A closing link's pull-up at the other links' width left ring 0 late by
* 0.25 LSB on the drawn core; the weaker pull-up brings it within 0.08.
xn3  c    b    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp3  c    b    vring vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr   c out vss sky130_fd_pr__res_high_po_0p69 l={length}
.ends

* ----------------------------------------------------------------------
* array
* ----------------------------------------------------------------------
.subckt wr_core vring vss n0_0 n0_1 n0_2 n0_3 n0_4 n1_0 n1_1 n1_2 n1_3 n1_4 n2_0 n2_1 n2_2 n2_3 n2_4 n3_0 n3_1 n3_2 n3_3 n3_4

* rings
xs00 n0_0 n0_1 vring vss wr_core_stage
xs01 n0_1 n0_2 vring vss wr_core_stage
xs02 n0_2 n0_3 vring vss wr_core_stage
xs03 n0_3 n0_4 vring vss wr_core_stage
xs04 n0_4 n0_0 vring vss wr_core_stage
xs10 n1_0 n1_1 vring vss wr_core_stage
xs11 n1_1 n1_2 vring vss wr_core_stage
xs12 n1_2 n1_3 vring vss wr_core_stage
xs13 n1_3 n1_4 vring vss wr_core_stage
xs14 n1_4 n1_0 vring vss wr_core_stage
xs20 n2_0 n2_1 vring vss wr_core_stage
xs21 n2_1 n2_2 vring vss wr_core_stage
xs22 n2_2 n2_3 vring vss wr_core_stage
xs23 n2_3 n2_4 vring vss wr_core_stage
xs24 n2_4 n2_0 vring vss wr_core_stage
xs30 n3_0 n3_1 vring vss wr_core_stage
xs31 n3_1 n3_2 vring vss wr_core_stage
xs32 n3_2 n3_3 vring vss wr_core_stage
xs33 n3_3 n3_4 vring vss wr_core_stage
xs34 n3_4 n3_0 vring vss wr_core_stage


* main links, ring r to ring r+1
* resistor of 18 um sets the lock rate with margin over the skip links
* The links from ring 2 to ring 3 cross the drawn core and carry 9 fF more
* wire on their driver outputs. Their 26 um resistors make them weaker,
* which takes ring 3's lag from 0.12 to 0.04 LSB.
xm00 n0_0 n1_0 vring vss wr_core_invert length=18
xm01 n0_1 n1_1 vring vss wr_core_invert length=18
xm02 n0_2 n1_2 vring vss wr_core_invert length=18
xm03 n0_3 n1_3 vring vss wr_core_invert length=18
xm04 n0_4 n1_4 vring vss wr_core_invert length=18
xm10 n1_0 n2_0 vring vss wr_core_invert length=18
xm11 n1_1 n2_1 vring vss wr_core_invert length=18
xm12 n1_2 n2_2 vring vss wr_core_invert length=18
xm13 n1_3 n2_3 vring vss wr_core_invert length=18
xm14 n1_4 n2_4 vring vss wr_core_invert length=18
xm20 n2_0 n3_0 vring vss wr_core_invert length=26
xm21 n2_1 n3_1 vring vss wr_core_invert length=26
xm22 n2_2 n3_2 vring vss wr_core_invert length=26
xm23 n2_3 n3_3 vring vss wr_core_invert length=26
xm24 n2_4 n3_4 vring vss wr_core_invert length=26

* closing links, ring 3 to ring 0 one stage over, not inverting
xm30 n3_0 n0_1 vring vss wr_core_close length=18
xm31 n3_1 n0_2 vring vss wr_core_close length=18
xm32 n3_2 n0_3 vring vss wr_core_close length=18
xm33 n3_3 n0_4 vring vss wr_core_close length=18
xm34 n3_4 n0_0 vring vss wr_core_close length=18

* skip links, ring r to ring r+2 at half the main strength
xk00 n0_0 n2_0 vring vss wr_core_follow length=36
xk01 n0_1 n2_1 vring vss wr_core_follow length=36
xk02 n0_2 n2_2 vring vss wr_core_follow length=36
xk03 n0_3 n2_3 vring vss wr_core_follow length=36
xk04 n0_4 n2_4 vring vss wr_core_follow length=36
xk10 n1_0 n3_0 vring vss wr_core_follow length=36
xk11 n1_1 n3_1 vring vss wr_core_follow length=36
xk12 n1_2 n3_2 vring vss wr_core_follow length=36
xk13 n1_3 n3_3 vring vss wr_core_follow length=36
xk14 n1_4 n3_4 vring vss wr_core_follow length=36
xk20 n2_0 n0_1 vring vss wr_core_invert length=36
xk21 n2_1 n0_2 vring vss wr_core_invert length=36
xk22 n2_2 n0_3 vring vss wr_core_invert length=36
xk23 n2_3 n0_4 vring vss wr_core_invert length=36
xk24 n2_4 n0_0 vring vss wr_core_invert length=36
xk30 n3_0 n1_1 vring vss wr_core_invert length=36
xk31 n3_1 n1_2 vring vss wr_core_invert length=36
xk32 n3_2 n1_3 vring vss wr_core_invert length=36
xk33 n3_3 n1_4 vring vss wr_core_invert length=36
xk34 n3_4 n1_0 vring vss wr_core_invert length=36
.ends wr_core
