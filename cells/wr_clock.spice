* ------------------------------------------------------------------------------
* wr_clock.spice      regulator, ring core and tap cells
* ------------------------------------------------------------------------------
.subckt wr_clock vin vref vss tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24
+ tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38
+ tap39

xreg   vin vref vring vss wr_reg
xcore  vring vss n0_0 n0_1 n0_2 n0_3 n0_4 n1_0 n1_1 n1_2 n1_3 n1_4 n2_0 n2_1 n2_2 n2_3
+ n2_4 n3_0 n3_1 n3_2 n3_3 n3_4 wr_core
xtaps  vring vss n0_0 n0_1 n0_2 n0_3 n0_4 n1_0 n1_1 n1_2 n1_3 n1_4 n2_0 n2_1 n2_2 n2_3
+ n2_4 n3_0 n3_1 n3_2 n3_3 n3_4 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24
+ tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38
+ tap39 wr_taps

.ends wr_clock
