* ------------------------------------------------------------------------------
* core_loaded.inc      ring core with its tap cells and feeds
* ------------------------------------------------------------------------------
* Every ring node carries one tap cell, whose outputs see a tap buffer's input
* and its wire as one capacitor. The including deck gives cells/wr_taps.spice.

* ------------------------------------------------------------------------------
* Feeds, 1 nH and 0.2 ohm each, damped as in the package feeds
* ------------------------------------------------------------------------------
vvring  vring_source 0          1.8
lvring  vring_source vring_feed 1n
rlvring vring_source vring_feed 30
rvring  vring_feed   vring      0.2

lvss    vss          vss_feed   1n
rlvss   vss          vss_feed   30
rvss    vss_feed     0          0.2

* ------------------------------------------------------------------------------
* Core with its tap loads
* ------------------------------------------------------------------------------
.subckt core_loaded vring vss
xcore vring vss n0_0 n0_1 n0_2 n0_3 n0_4 n1_0 n1_1 n1_2 n1_3 n1_4
+ n2_0 n2_1 n2_2 n2_3 n2_4 n3_0 n3_1 n3_2 n3_3 n3_4 wr_core
xt00 n0_0 t00 c00 vring vss wr_taps_cell
xt01 n0_1 t01 c01 vring vss wr_taps_cell
xt02 n0_2 t02 c02 vring vss wr_taps_cell
xt03 n0_3 t03 c03 vring vss wr_taps_cell
xt04 n0_4 t04 c04 vring vss wr_taps_cell
xt10 n1_0 t10 c10 vring vss wr_taps_cell
xt11 n1_1 t11 c11 vring vss wr_taps_cell
xt12 n1_2 t12 c12 vring vss wr_taps_cell
xt13 n1_3 t13 c13 vring vss wr_taps_cell
xt14 n1_4 t14 c14 vring vss wr_taps_cell
xt20 n2_0 t20 c20 vring vss wr_taps_cell
xt21 n2_1 t21 c21 vring vss wr_taps_cell
xt22 n2_2 t22 c22 vring vss wr_taps_cell
xt23 n2_3 t23 c23 vring vss wr_taps_cell
xt24 n2_4 t24 c24 vring vss wr_taps_cell
xt30 n3_0 t30 c30 vring vss wr_taps_cell
xt31 n3_1 t31 c31 vring vss wr_taps_cell
xt32 n3_2 t32 c32 vring vss wr_taps_cell
xt33 n3_3 t33 c33 vring vss wr_taps_cell
xt34 n3_4 t34 c34 vring vss wr_taps_cell
* tap buffer input and 10 fF of wire
ct00 t00 vss 12f
cc00 c00 vss 12f
ct01 t01 vss 12f
cc01 c01 vss 12f
ct02 t02 vss 12f
cc02 c02 vss 12f
ct03 t03 vss 12f
cc03 c03 vss 12f
ct04 t04 vss 12f
cc04 c04 vss 12f
ct10 t10 vss 12f
cc10 c10 vss 12f
ct11 t11 vss 12f
cc11 c11 vss 12f
ct12 t12 vss 12f
cc12 c12 vss 12f
ct13 t13 vss 12f
cc13 c13 vss 12f
ct14 t14 vss 12f
cc14 c14 vss 12f
ct20 t20 vss 12f
cc20 c20 vss 12f
ct21 t21 vss 12f
cc21 c21 vss 12f
ct22 t22 vss 12f
cc22 c22 vss 12f
ct23 t23 vss 12f
cc23 c23 vss 12f
ct24 t24 vss 12f
cc24 c24 vss 12f
ct30 t30 vss 12f
cc30 c30 vss 12f
ct31 t31 vss 12f
cc31 c31 vss 12f
ct32 t32 vss 12f
cc32 c32 vss 12f
ct33 t33 vss 12f
cc33 c33 vss 12f
ct34 t34 vss 12f
cc34 c34 vss 12f
.ends

xip vring vss core_loaded
