* ------------------------------------------------------------------------------
* wr_top.spice      the whole IP with its test logic
* ------------------------------------------------------------------------------
.subckt wr_top vin vref vddl vss test ref_clk tck tap0 tap1 tap2 tap3 tap4 tap5 tap6
+ tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21
+ tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35
+ tap36 tap37 tap38 tap39 so done

xclock vin vref vss tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26
+ tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 wr_clock
xfront vddl vss tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26
+ tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 ref_clk
+ en smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14
+ smp15 smp16 smp17 smp18 smp19 smp20 smp21 smp22 smp23 smp24 smp25 smp26 smp27 smp28
+ smp29 smp30 smp31 smp32 smp33 smp34 smp35 smp36 smp37 smp38 smp39 div4 wr_test_front
xctrl  vddl vss test ref_clk tck smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10
+ smp11 smp12 smp13 smp14 smp15 smp16 smp17 smp18 smp19 smp20 smp21 smp22 smp23 smp24
+ smp25 smp26 smp27 smp28 smp29 smp30 smp31 smp32 smp33 smp34 smp35 smp36 smp37 smp38
+ smp39 div4 en so done wr_test_ctrl
+ vddl_nominal={vdd}

* The controller runs as RTL, so this stand-in draws its supply current
* from VDDL at each REF_CLK, TCK and DIV4 edge.
xctrl_load vddl vss ref_clk tck div4 wr_test_ctrl_load

* tap routing to the front end (estimated wire)
cwire0  tap0  vss 10f
cwire1  tap1  vss 10f
cwire2  tap2  vss 10f
cwire3  tap3  vss 10f
cwire4  tap4  vss 10f
cwire5  tap5  vss 10f
cwire6  tap6  vss 10f
cwire7  tap7  vss 10f
cwire8  tap8  vss 10f
cwire9  tap9  vss 10f
cwire10 tap10 vss 10f
cwire11 tap11 vss 10f
cwire12 tap12 vss 10f
cwire13 tap13 vss 10f
cwire14 tap14 vss 10f
cwire15 tap15 vss 10f
cwire16 tap16 vss 10f
cwire17 tap17 vss 10f
cwire18 tap18 vss 10f
cwire19 tap19 vss 10f
cwire20 tap20 vss 10f
cwire21 tap21 vss 10f
cwire22 tap22 vss 10f
cwire23 tap23 vss 10f
cwire24 tap24 vss 10f
cwire25 tap25 vss 10f
cwire26 tap26 vss 10f
cwire27 tap27 vss 10f
cwire28 tap28 vss 10f
cwire29 tap29 vss 10f
cwire30 tap30 vss 10f
cwire31 tap31 vss 10f
cwire32 tap32 vss 10f
cwire33 tap33 vss 10f
cwire34 tap34 vss 10f
cwire35 tap35 vss 10f
cwire36 tap36 vss 10f
cwire37 tap37 vss 10f
cwire38 tap38 vss 10f
cwire39 tap39 vss 10f

.ends wr_top
