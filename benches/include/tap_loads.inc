* ------------------------------------------------------------------------------
* tap_loads.inc      front-end input buffer and wire on every tap
* ------------------------------------------------------------------------------
xload0  tap0  vss vss vddl vddl load0  sky130_fd_sc_hd__buf_1
cwire0  tap0  vss 10f
xload1  tap1  vss vss vddl vddl load1  sky130_fd_sc_hd__buf_1
cwire1  tap1  vss 10f
xload2  tap2  vss vss vddl vddl load2  sky130_fd_sc_hd__buf_1
cwire2  tap2  vss 10f
xload3  tap3  vss vss vddl vddl load3  sky130_fd_sc_hd__buf_1
cwire3  tap3  vss 10f
xload4  tap4  vss vss vddl vddl load4  sky130_fd_sc_hd__buf_1
cwire4  tap4  vss 10f
xload5  tap5  vss vss vddl vddl load5  sky130_fd_sc_hd__buf_1
cwire5  tap5  vss 10f
xload6  tap6  vss vss vddl vddl load6  sky130_fd_sc_hd__buf_1
cwire6  tap6  vss 10f
xload7  tap7  vss vss vddl vddl load7  sky130_fd_sc_hd__buf_1
cwire7  tap7  vss 10f
xload8  tap8  vss vss vddl vddl load8  sky130_fd_sc_hd__buf_1
cwire8  tap8  vss 10f
xload9  tap9  vss vss vddl vddl load9  sky130_fd_sc_hd__buf_1
cwire9  tap9  vss 10f
xload10 tap10 vss vss vddl vddl load10 sky130_fd_sc_hd__buf_1
cwire10 tap10 vss 10f
xload11 tap11 vss vss vddl vddl load11 sky130_fd_sc_hd__buf_1
cwire11 tap11 vss 10f
xload12 tap12 vss vss vddl vddl load12 sky130_fd_sc_hd__buf_1
cwire12 tap12 vss 10f
xload13 tap13 vss vss vddl vddl load13 sky130_fd_sc_hd__buf_1
cwire13 tap13 vss 10f
xload14 tap14 vss vss vddl vddl load14 sky130_fd_sc_hd__buf_1
cwire14 tap14 vss 10f
xload15 tap15 vss vss vddl vddl load15 sky130_fd_sc_hd__buf_1
cwire15 tap15 vss 10f
xload16 tap16 vss vss vddl vddl load16 sky130_fd_sc_hd__buf_1
cwire16 tap16 vss 10f
xload17 tap17 vss vss vddl vddl load17 sky130_fd_sc_hd__buf_1
cwire17 tap17 vss 10f
xload18 tap18 vss vss vddl vddl load18 sky130_fd_sc_hd__buf_1
cwire18 tap18 vss 10f
xload19 tap19 vss vss vddl vddl load19 sky130_fd_sc_hd__buf_1
cwire19 tap19 vss 10f
xload20 tap20 vss vss vddl vddl load20 sky130_fd_sc_hd__buf_1
cwire20 tap20 vss 10f
xload21 tap21 vss vss vddl vddl load21 sky130_fd_sc_hd__buf_1
cwire21 tap21 vss 10f
xload22 tap22 vss vss vddl vddl load22 sky130_fd_sc_hd__buf_1
cwire22 tap22 vss 10f
xload23 tap23 vss vss vddl vddl load23 sky130_fd_sc_hd__buf_1
cwire23 tap23 vss 10f
xload24 tap24 vss vss vddl vddl load24 sky130_fd_sc_hd__buf_1
cwire24 tap24 vss 10f
xload25 tap25 vss vss vddl vddl load25 sky130_fd_sc_hd__buf_1
cwire25 tap25 vss 10f
xload26 tap26 vss vss vddl vddl load26 sky130_fd_sc_hd__buf_1
cwire26 tap26 vss 10f
xload27 tap27 vss vss vddl vddl load27 sky130_fd_sc_hd__buf_1
cwire27 tap27 vss 10f
xload28 tap28 vss vss vddl vddl load28 sky130_fd_sc_hd__buf_1
cwire28 tap28 vss 10f
xload29 tap29 vss vss vddl vddl load29 sky130_fd_sc_hd__buf_1
cwire29 tap29 vss 10f
xload30 tap30 vss vss vddl vddl load30 sky130_fd_sc_hd__buf_1
cwire30 tap30 vss 10f
xload31 tap31 vss vss vddl vddl load31 sky130_fd_sc_hd__buf_1
cwire31 tap31 vss 10f
xload32 tap32 vss vss vddl vddl load32 sky130_fd_sc_hd__buf_1
cwire32 tap32 vss 10f
xload33 tap33 vss vss vddl vddl load33 sky130_fd_sc_hd__buf_1
cwire33 tap33 vss 10f
xload34 tap34 vss vss vddl vddl load34 sky130_fd_sc_hd__buf_1
cwire34 tap34 vss 10f
xload35 tap35 vss vss vddl vddl load35 sky130_fd_sc_hd__buf_1
cwire35 tap35 vss 10f
xload36 tap36 vss vss vddl vddl load36 sky130_fd_sc_hd__buf_1
cwire36 tap36 vss 10f
xload37 tap37 vss vss vddl vddl load37 sky130_fd_sc_hd__buf_1
cwire37 tap37 vss 10f
xload38 tap38 vss vss vddl vddl load38 sky130_fd_sc_hd__buf_1
cwire38 tap38 vss 10f
xload39 tap39 vss vss vddl vddl load39 sky130_fd_sc_hd__buf_1
cwire39 tap39 vss 10f
