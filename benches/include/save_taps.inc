* ------------------------------------------------------------------------------
* save_taps.inc      the tap outputs that the edge code reads
* ------------------------------------------------------------------------------
.save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9)
+ v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18)
+ v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27)
+ v(tap28) v(tap29) v(tap30) v(tap31) v(tap32) v(tap33) v(tap34) v(tap35) v(tap36)
+ v(tap37) v(tap38) v(tap39)
