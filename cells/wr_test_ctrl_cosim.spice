* ------------------------------------------------------------------
* wr_test_ctrl_cosim.spice  test controller as Icarus co-simulation
* ------------------------------------------------------------------
* Needs make logic-cosim (WINDOW = 4) and sky130_fd_sc_hd.spice

.subckt wr_test_ctrl vddl vss test ref_clk tck
+ smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15 smp16 smp17 smp18 smp19
+ smp20 smp21 smp22 smp23 smp24 smp25 smp26 smp27 smp28 smp29 smp30 smp31 smp32 smp33 smp34 smp35 smp36 smp37 smp38 smp39
+ div4 en so done
+ params: vddl_nominal=1.8

* ==================================================================
* Bridges and controller
* ==================================================================

* Every delay is set to 10 ps, because the XSPICE default of 1 ns
* would shift SO and EN by a large part of a TCK period.
.model wr_ctrl_sense adc_bridge  (in_low={vddl_nominal/2} in_high={vddl_nominal/2}
+                                 rise_delay=10p fall_delay=10p)
.model wr_ctrl_drive dac_bridge  (out_low=0 out_high=1.8 out_undef=0.9
+                                 t_rise=10p t_fall=10p)
.model wr_ctrl_logic d_cosim     (simulation="ivlng" delay=10p
+                                 sim_args=["$ROOT/build/logic/wr_test_ctrl_cosim.vvp"])

* inputs in port order of wr_test_ctrl_cosim
asense [test ref_clk tck
+ smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15 smp16 smp17 smp18 smp19
+ smp20 smp21 smp22 smp23 smp24 smp25 smp26 smp27 smp28 smp29 smp30 smp31 smp32 smp33 smp34 smp35 smp36 smp37 smp38 smp39
+ div4]
+ [d_test d_ref_clk d_tck
+ d_smp0 d_smp1 d_smp2 d_smp3 d_smp4 d_smp5 d_smp6 d_smp7 d_smp8 d_smp9 d_smp10 d_smp11 d_smp12 d_smp13 d_smp14 d_smp15 d_smp16 d_smp17 d_smp18 d_smp19
+ d_smp20 d_smp21 d_smp22 d_smp23 d_smp24 d_smp25 d_smp26 d_smp27 d_smp28 d_smp29 d_smp30 d_smp31 d_smp32 d_smp33 d_smp34 d_smp35 d_smp36 d_smp37 d_smp38 d_smp39
+ d_div4] wr_ctrl_sense

actrl [d_test d_ref_clk d_tck
+ d_smp0 d_smp1 d_smp2 d_smp3 d_smp4 d_smp5 d_smp6 d_smp7 d_smp8 d_smp9 d_smp10 d_smp11 d_smp12 d_smp13 d_smp14 d_smp15 d_smp16 d_smp17 d_smp18 d_smp19
+ d_smp20 d_smp21 d_smp22 d_smp23 d_smp24 d_smp25 d_smp26 d_smp27 d_smp28 d_smp29 d_smp30 d_smp31 d_smp32 d_smp33 d_smp34 d_smp35 d_smp36 d_smp37 d_smp38 d_smp39
+ d_div4]
+ [d_en d_so d_done] wr_ctrl_logic

adrive [d_en d_so d_done] [en_bridge so_bridge done_bridge] wr_ctrl_drive

* ==================================================================
* Output cells
* ==================================================================

* a real kit cell drives each output
xen_buffer   en_bridge   vss vss vddl vddl en   sky130_fd_sc_hd__buf_1
xso_buffer   so_bridge   vss vss vddl vddl so   sky130_fd_sc_hd__buf_1
xdone_buffer done_bridge vss vss vddl vddl done sky130_fd_sc_hd__buf_1

.ends wr_test_ctrl
