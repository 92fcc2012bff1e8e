* Generated from rtl/wr_test_front.sv by yosys write_spice (make logic-spice), do not edit
* ------------------------------------------------------------------
* wr_test_front.spice      test front end on sky130_fd_sc_hd cells
* ------------------------------------------------------------------
* Kit cells come from sky130_fd_sc_hd.spice, included by the deck

.subckt wr_test_front vddl vss tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 ref_clk en smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15 smp16 smp17 smp18 smp19 smp20 smp21 smp22 smp23 smp24 smp25 smp26 smp27 smp28 smp29 smp30 smp31 smp32 smp33 smp34 smp35 smp36 smp37 smp38 smp39 div4
X0 quarter vss vss vddl vddl div4 sky130_fd_sc_hd__clkbuf_2
X1 half quarter_n en vss vss vddl vddl quarter quarter_n sky130_fd_sc_hd__dfrbp_1
X2 prescale_clock half_n en vss vss vddl vddl half half_n sky130_fd_sc_hd__dfrbp_1
X3 tap_twin_0 en vss vss vddl vddl prescale_clock sky130_fd_sc_hd__dlclkp_1
X4 sample_clock_4 tap_buffered_39 vss vss vddl vddl smp39 sky130_fd_sc_hd__dfxtp_1
X5 sample_clock_4 tap_buffered_38 vss vss vddl vddl smp38 sky130_fd_sc_hd__dfxtp_1
X6 sample_clock_4 tap_buffered_37 vss vss vddl vddl smp37 sky130_fd_sc_hd__dfxtp_1
X7 sample_clock_4 tap_buffered_36 vss vss vddl vddl smp36 sky130_fd_sc_hd__dfxtp_1
X8 sample_clock_4 tap_buffered_35 vss vss vddl vddl smp35 sky130_fd_sc_hd__dfxtp_1
X9 sample_clock_4 tap_buffered_34 vss vss vddl vddl smp34 sky130_fd_sc_hd__dfxtp_1
X10 sample_clock_4 tap_buffered_33 vss vss vddl vddl smp33 sky130_fd_sc_hd__dfxtp_1
X11 sample_clock_4 tap_buffered_32 vss vss vddl vddl smp32 sky130_fd_sc_hd__dfxtp_1
X12 sample_clock_3 tap_buffered_31 vss vss vddl vddl smp31 sky130_fd_sc_hd__dfxtp_1
X13 sample_clock_3 tap_buffered_30 vss vss vddl vddl smp30 sky130_fd_sc_hd__dfxtp_1
X14 sample_clock_3 tap_buffered_29 vss vss vddl vddl smp29 sky130_fd_sc_hd__dfxtp_1
X15 sample_clock_3 tap_buffered_28 vss vss vddl vddl smp28 sky130_fd_sc_hd__dfxtp_1
X16 sample_clock_3 tap_buffered_27 vss vss vddl vddl smp27 sky130_fd_sc_hd__dfxtp_1
X17 sample_clock_3 tap_buffered_26 vss vss vddl vddl smp26 sky130_fd_sc_hd__dfxtp_1
X18 sample_clock_3 tap_buffered_25 vss vss vddl vddl smp25 sky130_fd_sc_hd__dfxtp_1
X19 sample_clock_3 tap_buffered_24 vss vss vddl vddl smp24 sky130_fd_sc_hd__dfxtp_1
X20 sample_clock_2 tap_buffered_23 vss vss vddl vddl smp23 sky130_fd_sc_hd__dfxtp_1
X21 sample_clock_2 tap_buffered_22 vss vss vddl vddl smp22 sky130_fd_sc_hd__dfxtp_1
X22 sample_clock_2 tap_buffered_21 vss vss vddl vddl smp21 sky130_fd_sc_hd__dfxtp_1
X23 sample_clock_2 tap_buffered_20 vss vss vddl vddl smp20 sky130_fd_sc_hd__dfxtp_1
X24 sample_clock_2 tap_buffered_19 vss vss vddl vddl smp19 sky130_fd_sc_hd__dfxtp_1
X25 sample_clock_2 tap_buffered_18 vss vss vddl vddl smp18 sky130_fd_sc_hd__dfxtp_1
X26 sample_clock_2 tap_buffered_17 vss vss vddl vddl smp17 sky130_fd_sc_hd__dfxtp_1
X27 sample_clock_2 tap_buffered_16 vss vss vddl vddl smp16 sky130_fd_sc_hd__dfxtp_1
X28 sample_clock_1 tap_buffered_15 vss vss vddl vddl smp15 sky130_fd_sc_hd__dfxtp_1
X29 sample_clock_1 tap_buffered_14 vss vss vddl vddl smp14 sky130_fd_sc_hd__dfxtp_1
X30 sample_clock_1 tap_buffered_13 vss vss vddl vddl smp13 sky130_fd_sc_hd__dfxtp_1
X31 sample_clock_1 tap_buffered_12 vss vss vddl vddl smp12 sky130_fd_sc_hd__dfxtp_1
X32 sample_clock_1 tap_buffered_11 vss vss vddl vddl smp11 sky130_fd_sc_hd__dfxtp_1
X33 sample_clock_1 tap_buffered_10 vss vss vddl vddl smp10 sky130_fd_sc_hd__dfxtp_1
X34 sample_clock_1 tap_buffered_9 vss vss vddl vddl smp9 sky130_fd_sc_hd__dfxtp_1
X35 sample_clock_1 tap_buffered_8 vss vss vddl vddl smp8 sky130_fd_sc_hd__dfxtp_1
X36 sample_clock_0 tap_buffered_7 vss vss vddl vddl smp7 sky130_fd_sc_hd__dfxtp_1
X37 sample_clock_0 tap_buffered_6 vss vss vddl vddl smp6 sky130_fd_sc_hd__dfxtp_1
X38 sample_clock_0 tap_buffered_5 vss vss vddl vddl smp5 sky130_fd_sc_hd__dfxtp_1
X39 sample_clock_0 tap_buffered_4 vss vss vddl vddl smp4 sky130_fd_sc_hd__dfxtp_1
X40 sample_clock_0 tap_buffered_3 vss vss vddl vddl smp3 sky130_fd_sc_hd__dfxtp_1
X41 sample_clock_0 tap_buffered_2 vss vss vddl vddl smp2 sky130_fd_sc_hd__dfxtp_1
X42 sample_clock_0 tap_buffered_1 vss vss vddl vddl smp1 sky130_fd_sc_hd__dfxtp_1
X43 sample_clock_0 tap_buffered_0 vss vss vddl vddl smp0 sky130_fd_sc_hd__dfxtp_1
X44 sample_root vss vss vddl vddl sample_clock_4 sky130_fd_sc_hd__clkbuf_4
X45 sample_root vss vss vddl vddl sample_clock_3 sky130_fd_sc_hd__clkbuf_4
X46 sample_root vss vss vddl vddl sample_clock_2 sky130_fd_sc_hd__clkbuf_4
X47 sample_root vss vss vddl vddl sample_clock_1 sky130_fd_sc_hd__clkbuf_4
X48 sample_root vss vss vddl vddl sample_clock_0 sky130_fd_sc_hd__clkbuf_4
X49 ref_clk en vss vss vddl vddl sample_root sky130_fd_sc_hd__dlclkp_4
X50 tap_buffered_39 vss vss vddl vddl tap_twin_39 sky130_fd_sc_hd__buf_1
X51 tap_buffered_38 vss vss vddl vddl tap_twin_38 sky130_fd_sc_hd__buf_1
X52 tap_buffered_37 vss vss vddl vddl tap_twin_37 sky130_fd_sc_hd__buf_1
X53 tap_buffered_36 vss vss vddl vddl tap_twin_36 sky130_fd_sc_hd__buf_1
X54 tap_buffered_35 vss vss vddl vddl tap_twin_35 sky130_fd_sc_hd__buf_1
X55 tap_buffered_34 vss vss vddl vddl tap_twin_34 sky130_fd_sc_hd__buf_1
X56 tap_buffered_33 vss vss vddl vddl tap_twin_33 sky130_fd_sc_hd__buf_1
X57 tap_buffered_32 vss vss vddl vddl tap_twin_32 sky130_fd_sc_hd__buf_1
X58 tap_buffered_31 vss vss vddl vddl tap_twin_31 sky130_fd_sc_hd__buf_1
X59 tap_buffered_30 vss vss vddl vddl tap_twin_30 sky130_fd_sc_hd__buf_1
X60 tap_buffered_29 vss vss vddl vddl tap_twin_29 sky130_fd_sc_hd__buf_1
X61 tap_buffered_28 vss vss vddl vddl tap_twin_28 sky130_fd_sc_hd__buf_1
X62 tap_buffered_27 vss vss vddl vddl tap_twin_27 sky130_fd_sc_hd__buf_1
X63 tap_buffered_26 vss vss vddl vddl tap_twin_26 sky130_fd_sc_hd__buf_1
X64 tap_buffered_25 vss vss vddl vddl tap_twin_25 sky130_fd_sc_hd__buf_1
X65 tap_buffered_24 vss vss vddl vddl tap_twin_24 sky130_fd_sc_hd__buf_1
X66 tap_buffered_23 vss vss vddl vddl tap_twin_23 sky130_fd_sc_hd__buf_1
X67 tap_buffered_22 vss vss vddl vddl tap_twin_22 sky130_fd_sc_hd__buf_1
X68 tap_buffered_21 vss vss vddl vddl tap_twin_21 sky130_fd_sc_hd__buf_1
X69 tap_buffered_20 vss vss vddl vddl tap_twin_20 sky130_fd_sc_hd__buf_1
X70 tap_buffered_19 vss vss vddl vddl tap_twin_19 sky130_fd_sc_hd__buf_1
X71 tap_buffered_18 vss vss vddl vddl tap_twin_18 sky130_fd_sc_hd__buf_1
X72 tap_buffered_17 vss vss vddl vddl tap_twin_17 sky130_fd_sc_hd__buf_1
X73 tap_buffered_16 vss vss vddl vddl tap_twin_16 sky130_fd_sc_hd__buf_1
X74 tap_buffered_15 vss vss vddl vddl tap_twin_15 sky130_fd_sc_hd__buf_1
X75 tap_buffered_14 vss vss vddl vddl tap_twin_14 sky130_fd_sc_hd__buf_1
X76 tap_buffered_13 vss vss vddl vddl tap_twin_13 sky130_fd_sc_hd__buf_1
X77 tap_buffered_12 vss vss vddl vddl tap_twin_12 sky130_fd_sc_hd__buf_1
X78 tap_buffered_11 vss vss vddl vddl tap_twin_11 sky130_fd_sc_hd__buf_1
X79 tap_buffered_10 vss vss vddl vddl tap_twin_10 sky130_fd_sc_hd__buf_1
X80 tap_buffered_9 vss vss vddl vddl tap_twin_9 sky130_fd_sc_hd__buf_1
X81 tap_buffered_8 vss vss vddl vddl tap_twin_8 sky130_fd_sc_hd__buf_1
X82 tap_buffered_7 vss vss vddl vddl tap_twin_7 sky130_fd_sc_hd__buf_1
X83 tap_buffered_6 vss vss vddl vddl tap_twin_6 sky130_fd_sc_hd__buf_1
X84 tap_buffered_5 vss vss vddl vddl tap_twin_5 sky130_fd_sc_hd__buf_1
X85 tap_buffered_4 vss vss vddl vddl tap_twin_4 sky130_fd_sc_hd__buf_1
X86 tap_buffered_3 vss vss vddl vddl tap_twin_3 sky130_fd_sc_hd__buf_1
X87 tap_buffered_2 vss vss vddl vddl tap_twin_2 sky130_fd_sc_hd__buf_1
X88 tap_buffered_1 vss vss vddl vddl tap_twin_1 sky130_fd_sc_hd__buf_1
X89 tap_buffered_0 vss vss vddl vddl tap_twin_0 sky130_fd_sc_hd__buf_1
X90 tap39 vss vss vddl vddl tap_buffered_39 sky130_fd_sc_hd__buf_1
X91 tap38 vss vss vddl vddl tap_buffered_38 sky130_fd_sc_hd__buf_1
X92 tap37 vss vss vddl vddl tap_buffered_37 sky130_fd_sc_hd__buf_1
X93 tap36 vss vss vddl vddl tap_buffered_36 sky130_fd_sc_hd__buf_1
X94 tap35 vss vss vddl vddl tap_buffered_35 sky130_fd_sc_hd__buf_1
X95 tap34 vss vss vddl vddl tap_buffered_34 sky130_fd_sc_hd__buf_1
X96 tap33 vss vss vddl vddl tap_buffered_33 sky130_fd_sc_hd__buf_1
X97 tap32 vss vss vddl vddl tap_buffered_32 sky130_fd_sc_hd__buf_1
X98 tap31 vss vss vddl vddl tap_buffered_31 sky130_fd_sc_hd__buf_1
X99 tap30 vss vss vddl vddl tap_buffered_30 sky130_fd_sc_hd__buf_1
X100 tap29 vss vss vddl vddl tap_buffered_29 sky130_fd_sc_hd__buf_1
X101 tap28 vss vss vddl vddl tap_buffered_28 sky130_fd_sc_hd__buf_1
X102 tap27 vss vss vddl vddl tap_buffered_27 sky130_fd_sc_hd__buf_1
X103 tap26 vss vss vddl vddl tap_buffered_26 sky130_fd_sc_hd__buf_1
X104 tap25 vss vss vddl vddl tap_buffered_25 sky130_fd_sc_hd__buf_1
X105 tap24 vss vss vddl vddl tap_buffered_24 sky130_fd_sc_hd__buf_1
X106 tap23 vss vss vddl vddl tap_buffered_23 sky130_fd_sc_hd__buf_1
X107 tap22 vss vss vddl vddl tap_buffered_22 sky130_fd_sc_hd__buf_1
X108 tap21 vss vss vddl vddl tap_buffered_21 sky130_fd_sc_hd__buf_1
X109 tap20 vss vss vddl vddl tap_buffered_20 sky130_fd_sc_hd__buf_1
X110 tap19 vss vss vddl vddl tap_buffered_19 sky130_fd_sc_hd__buf_1
X111 tap18 vss vss vddl vddl tap_buffered_18 sky130_fd_sc_hd__buf_1
X112 tap17 vss vss vddl vddl tap_buffered_17 sky130_fd_sc_hd__buf_1
X113 tap16 vss vss vddl vddl tap_buffered_16 sky130_fd_sc_hd__buf_1
X114 tap15 vss vss vddl vddl tap_buffered_15 sky130_fd_sc_hd__buf_1
X115 tap14 vss vss vddl vddl tap_buffered_14 sky130_fd_sc_hd__buf_1
X116 tap13 vss vss vddl vddl tap_buffered_13 sky130_fd_sc_hd__buf_1
X117 tap12 vss vss vddl vddl tap_buffered_12 sky130_fd_sc_hd__buf_1
X118 tap11 vss vss vddl vddl tap_buffered_11 sky130_fd_sc_hd__buf_1
X119 tap10 vss vss vddl vddl tap_buffered_10 sky130_fd_sc_hd__buf_1
X120 tap9 vss vss vddl vddl tap_buffered_9 sky130_fd_sc_hd__buf_1
X121 tap8 vss vss vddl vddl tap_buffered_8 sky130_fd_sc_hd__buf_1
X122 tap7 vss vss vddl vddl tap_buffered_7 sky130_fd_sc_hd__buf_1
X123 tap6 vss vss vddl vddl tap_buffered_6 sky130_fd_sc_hd__buf_1
X124 tap5 vss vss vddl vddl tap_buffered_5 sky130_fd_sc_hd__buf_1
X125 tap4 vss vss vddl vddl tap_buffered_4 sky130_fd_sc_hd__buf_1
X126 tap3 vss vss vddl vddl tap_buffered_3 sky130_fd_sc_hd__buf_1
X127 tap2 vss vss vddl vddl tap_buffered_2 sky130_fd_sc_hd__buf_1
X128 tap1 vss vss vddl vddl tap_buffered_1 sky130_fd_sc_hd__buf_1
X129 tap0 vss vss vddl vddl tap_buffered_0 sky130_fd_sc_hd__buf_1
.ends
