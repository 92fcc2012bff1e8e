* ------------------------------------------------------------------
* wr_test_ctrl_load.spice  test controller supply current stand-in
* ------------------------------------------------------------------
.subckt wr_test_ctrl_load vddl vss ref_clk tck div4

* Each clock enters one clkbuf_4, the root buffer of the synthesised
* controller's clock tree (2.1 fF pin). A buffer charges a MIM load on
* the rising edge and an inverter charges one on the falling edge.
* Charge and 10-90% charge width per edge are from the WINDOW = 1024
* netlist (sky130_fd_sc_hd, Small wire load) at tt, 27 C, 1.8 V, with
* 1 ns REF_CLK and TCK edges through 50 ohm.

* ==================================================================
* REF_CLK domain
* ==================================================================

xref_input       ref_clk      vss vss vddl vddl ref_buffered sky130_fd_sc_hd__clkbuf_4

* rise 1.55 pC in 1.12 ns (22 flops, run checker on a new word)
xref_rise_driver ref_buffered vss vss vddl vddl ref_rise     sky130_fd_sc_hd__buf_12
xref_rise_cap    ref_rise     vss sky130_fd_pr__cap_mim_m3_1 w=20.10 l=20.10

* fall 0.148 pC in 150 ps
xref_fall_driver ref_buffered vss vss vddl vddl ref_fall     sky130_fd_sc_hd__clkinv_8
xref_fall_cap    ref_fall     vss sky130_fd_pr__cap_mim_m3_1 w=4.21  l=4.21

* ==================================================================
* DIV4 domain
* ==================================================================

xdiv4_input      div4          vss vss vddl vddl div4_buffered sky130_fd_sc_hd__clkbuf_4

* rise 0.163 pC in 463 ps (count carry ripple)
* Two weak drivers share the charge to stretch the pulse, because no
* single clkbuf gives both the charge and the width.
xdiv4_rise_driver  div4_buffered vss vss vddl vddl div4_rise      sky130_fd_sc_hd__clkbuf_2
xdiv4_rise_cap     div4_rise     vss sky130_fd_pr__cap_mim_m3_1 w=4.59  l=4.59
xdiv4_slow_driver  div4_buffered vss vss vddl vddl div4_slow      sky130_fd_sc_hd__clkbuf_1
xdiv4_slow_cap     div4_slow     vss sky130_fd_pr__cap_mim_m3_1 w=3.39  l=3.39

* fall 0.118 pC in 150 ps
xdiv4_fall_driver  div4_buffered vss vss vddl vddl div4_fall      sky130_fd_sc_hd__clkinv_4
xdiv4_fall_cap     div4_fall     vss sky130_fd_pr__cap_mim_m3_1 w=4.59  l=4.59

* ==================================================================
* TCK domain
* ==================================================================

xtck_input       tck          vss vss vddl vddl tck_buffered sky130_fd_sc_hd__clkbuf_4

* rise 0.122 pC in 127 ps
xtck_rise_driver tck_buffered vss vss vddl vddl tck_rise     sky130_fd_sc_hd__clkbuf_16
xtck_rise_cap    tck_rise     vss sky130_fd_pr__cap_mim_m3_1 w=3.59  l=3.59

* fall 0.123 pC in 138 ps, the launch edge of the shift register
* Sized for a count with few ones (0.127 pC while 4096 shifts out). An
* alternating count draws 0.22 pC per fall on average (0.32 pC at
* most), and 0.35 pC on the load edge.
xtck_fall_driver tck_buffered vss vss vddl vddl tck_fall     sky130_fd_sc_hd__clkinv_8
xtck_fall_cap    tck_fall     vss sky130_fd_pr__cap_mim_m3_1 w=3.59  l=3.59

.ends wr_test_ctrl_load
