# Core under wire load

These runs measure what the drawn core's wire does to the rings, as a basis for resizing the core for its own layout. They were made outside CI with `signoff sim signoff/wr_core.toml core` (bench core: the core alone on its own 1.8 V feed, every node loaded by a tap cell's input, no device noise) on scratch copies of commit 0337e32. Node error is the core row's figure (worst rising node edge against its ideal place, common offset removed), and the ring offsets are the mean of each ring's five node offsets, from the same raw files.

## 1. Loads equalized on an extraction

The extraction is that of a scratch floorplan with one row of tiles per node index (Design failures, section 5, entry 10), without padding. Grounded capacitors to vss were added to its netlist to bring every net of a class (ring nodes, main and closing driver outputs, skip driver outputs) to the class's largest total capacitance. The runs are at tt.

| Loads equalized | freq_mhz | node_err_lsb |
|---|---|---|
| none | 275.9 | 0.336 |
| ring nodes | 263.2 | 0.302 |
| driver outputs | 261.0 | 0.198 |
| both | 249.4 | 0.193 |

## 2. Uniform loads on the schematic

The schematic core was given the same capacitor on every net of a class, of the size that the committed layout extracts: 13.5 fF on each ring node, 9 fF on each main and closing link driver output and 7.5 fF on each skip link driver output. The runs are at tt unless the table says otherwise.

| Case | freq_mhz | node_err_lsb | Ring offsets 0, 1, 2, 3 (LSB) |
|---|---|---|---|
| all loads | 276.2 | 0.134 | +0.133, -0.021, -0.038, -0.073 |
| driver outputs only | 362.4 | 0.172 | +0.171, -0.069, -0.029, -0.073 |
| ring nodes only | 310.7 | 0.082 | +0.082, +0.010, -0.040, -0.052 |
| closing links' pass gate 1.5 times wider | 276.3 | 0.131 | +0.130, -0.020, -0.038, -0.072 |
| closing links' pass gate 2 times wider | 276.1 | 0.135 | +0.134, -0.021, -0.038, -0.075 |
| closing links' pass gate 3 times wider | 275.7 | 0.150 | +0.149, -0.025, -0.038, -0.086 |
| every link driver, pull-up 1.00 um | 277.5 | 0.117 | +0.116, -0.022, -0.032, -0.062 |
| every link driver, pull-up 1.60 um | 274.1 | 0.152 | +0.152, -0.020, -0.045, -0.086 |
| every link driver, pull-down 0.55 um | 279.4 | 0.134 | +0.133, -0.024, -0.037, -0.073 |
| every link driver, pull-up 0.70 um | 278.7 | 0.096 | +0.096, -0.024, -0.024, -0.047 |
| every link driver, pull-up 0.50 um | 278.5 | 0.080 | +0.080, -0.027, -0.018, -0.036 |
| every link driver, pull-down 0.84 um | 283.4 | 0.128 | +0.128, -0.028, -0.033, -0.066 |
| every link driver, 0.84 um and 0.84 um | 284.9 | 0.103 | +0.102, -0.028, -0.025, -0.049 |
| every link driver, 0.84 um and 0.60 um | 284.8 | 0.087 | +0.086, -0.029, -0.019, -0.039 |
| every link driver, 0.60 um and 0.50 um | 282.2 | 0.082 | +0.081, -0.028, -0.018, -0.036 |

The committed link driver is 0.42 um (pull-down) and 1.26 um (pull-up), both at l 0.15. Ring 0, the only ring whose main input is a non-inverting link, sits late, and the load on the driver outputs sets most of that offset.

The ring stage was then scaled in width (pull-down and pull-up together, lengths kept) under the same uniform loads.

| Ring stage | freq_mhz at tt | node_err_lsb at tt | freq_mhz at ss_hot | node_err_lsb at ss_hot |
|---|---|---|---|---|
| committed, 1.02/0.68 and 3.20/0.25 | 276.2 | 0.134 | 222.1 | 0.199 |
| 1.3 times, 1.33/0.68 and 4.16/0.25 | 324.9 | 0.115 | 262.6 | 0.174 |
| 1.6 times, 1.63/0.68 and 5.12/0.25 | 367.1 | 0.093 | 297.5 | 0.141 |

With the ring stage 1.6 times wider and every link driver's pull-up at 0.60 um, under the same uniform loads, the core reads as follows. The schematic's sizes are otherwise those of commit 0337e32.

| Corner | freq_mhz | node_err_lsb | Ring offsets 0, 1, 2, 3 (LSB) |
|---|---|---|---|
| tt | 370.2 | 0.071 | +0.070, -0.053, -0.006, -0.011 |
| ss_hot | 302.0 | 0.107 | +0.107, -0.088, -0.003, -0.016 |
| ss_cold | 351.9 | 0.051 | +0.042, -0.050, -0.000, +0.008 |
| ff_cold | 446.9 | 0.039 | +0.039, -0.030, -0.004, -0.004 |

## 3. The committed core's extraction

| Case | Corner | freq_mhz | node_err_lsb | Ring offsets 0, 1, 2, 3 (LSB) |
|---|---|---|---|---|
| every link driver, pull-up 0.60 um | tt | 248.4 | 0.226 | +0.081, +0.023, +0.022, -0.126 |
| every link driver, pull-up 0.60 um | ss_hot | 202.4 | 0.231 | |

On the same extraction with the committed sizes the core row reads 0.239, 0.248, 0.218 and 0.209 LSB at tt, ss_hot, ss_cold and ff_cold (README, section 1). The uniform loads of section 2 run the core about 10% faster than the extraction (276.2 against about 250 MHz at tt), because the extraction's coupling between nets that switch in opposite directions counts more than a grounded capacitor.

Bench steady on the same extraction (a scratch configuration that gives wr_core its layout with parasitics "c") ran at 244.1 MHz at tt, with a spacing error of 0.605 LSB, a true-to-complement offset of +0.391 LSB, a node error of 0.242 LSB and 4.94 mW. At ss_hot the rings ran too slowly for its window (tap 0 had 25 of the 31 rising edges the bench needs).

## 4. Widened ring stage on the drawn core

The ring stage 1.6 times wider (1.63/0.68 and 5.12/0.25) with every link driver's pull-up at 0.60 um was drawn by the core script of commit 3d647af, which passed Magic's DRC and LVS at these sizes. Its extraction carries 14.2 to 16.0 fF on the ring nodes, 8.4 to 10.3 fF on the main driver outputs, 8.4 to 8.8 fF on the closing ones, 7.1 to 8.4 fF on the skip ones and 8.7 to 10.6 fF on the skip links into the next stage. The main links out of rings 0 and 2, whose driver rows cross their own tile, carry about 1.1 fF more than those out of rings 1 and 3.

| Bench | Corner | freq_mhz | node_err_lsb | Other figures | Ring offsets 0, 1, 2, 3 (LSB) |
|---|---|---|---|---|---|
| core | tt | 326.3 | 0.185 | | +0.001, +0.034, +0.076, -0.112 |
| core | ss_hot | 267.3 | 0.180 | | +0.041, +0.001, +0.069, -0.111 |
| core | ss_cold | 310.1 | 0.177 | | -0.053, +0.054, +0.103, -0.104 |
| core | ff_cold | 392.4 | 0.190 | | -0.029, +0.068, +0.075, -0.114 |
| core, driver loads equalized by grounded capacitors | tt | 321.7 | 0.189 | | +0.017, -0.030, +0.117, -0.104 |
| core, driver loads equalized by grounded capacitors | ss_hot | 264.2 | 0.184 | | +0.056, -0.066, +0.112, -0.102 |
| core, driver loads equalized by grounded capacitors | ff_cold | 387.4 | 0.190 | | -0.014, +0.005, +0.118, -0.109 |
| steady (tap cell of commit dec128b) | tt | 326.6 | 0.189 | spacing 0.415 LSB, true-to-complement offset +0.176 LSB, 6.57 mW | |
| steady (tap cell of commit dec128b) | ss_hot | 267.6 | 0.183 | spacing 0.477 LSB, true-to-complement offset +0.228 LSB, 5.16 mW | |

The widened stage brings the frequency within the specification at every corner, but the IP then draws 6.57 mW at tt against the 6 mW limit, and the ring offsets stay near 0.18 LSB. Equal total capacitance on the driver outputs does not remove them, so they come from the pattern of coupling between the nets of this layout rather than from the grounded load alone.

## 5. Column floorplan

The core script now draws the rings as four columns of five folded tiles (rings 3, 0, 1, 2 from the left, 22 um apart), with the resistors horizontal in bands under the tile rows and each resistor's far head under its node (Design failures, section 5, entry 15). Its extraction at the sizes of commit 0337e32 carries 9.7 to 10.8 fF on the ring nodes and 2.7 to 3.6 fF on the main, closing, skip and back driver outputs. The links that cross the array (ring 2 to ring 3) carry 8.4 to 9.8 fF on their driver outputs, and the links that climb to the next stage's row carry the climb on an internal node (closing links' first output 7.8 to 8.6 fF, back links' middle output 5.9 to 7.1 fF). In all, 522 fF of signal capacitance against about 720 fF in the quadrant floorplan of section 3.

The ring stage and the link drivers were then resized on this extraction with bench core at tt (scratch copies, the extraction redrawn for each size). Scale is the ring stage's width against 1.02/0.68 and 3.20/0.25. The closing links became a subcircuit of their own (wr_core_close) so that their driver could differ.

| Case | Scale | freq_mhz | node_err_lsb | Ring offsets 0, 1, 2, 3 (LSB) |
|---|---|---|---|---|
| committed sizes | 1.00 | 269.8 | 0.297 | +0.273, -0.044, -0.174, -0.055 |
| ring stage wider | 1.30 | 314.5 | 0.268 | +0.247, -0.047, -0.198, -0.001 |
| closing pull-up 0.42 um | 1.30 | 318.3 | 0.212 | +0.074, -0.011, -0.163, +0.100 |
| closing pull-up 0.42 um, other pull-ups 1.60 um | 1.30 | 315.3 | 0.194 | +0.042, -0.010, -0.146, +0.115 |
| as above, resistors of the links from ring 2 to ring 3 at 26 um | 1.30 | 316.7 | 0.147 | +0.055, +0.006, -0.087, +0.026 |
| as above | 1.45 | 336.2 | 0.143 | +0.039, +0.009, -0.086, +0.039 |
| as above, at ss_hot | 1.45 | 274.2 | 0.145 | +0.059, -0.049, -0.099, +0.089 |

A closing-link pull-up 1.5 and 2 times the others' width put ring 0 later (0.234 and 0.275 LSB at 1.30), and longer closing resistors helped less than the weaker pull-up (0.166 and 0.148 LSB at 22 and 26 um, at 1.00, under the uniform loads of section 2). With the resistors of the links from ring 2 to ring 3 at 22 um the script shorted five driver outputs (LVS found 137 nets against 142), which DRC does not see; 26 um passed DRC and LVS.

Bench steady at tt on the extraction, with the tap cell as built:

| Case | Scale | freq_mhz | spacing (LSB) | True-to-complement offset (LSB) | node_err_lsb | power_mw |
|---|---|---|---|---|---|---|
| other pull-ups 1.60 um | 1.45 | 336.5 | 0.347 | +0.156 | 0.150 | 6.519 |
| other pull-ups 1.26 um, middle pull-up 0.84 um | 1.30 | 316.9 | 0.401 | +0.204 | 0.181 | 5.976 |

At scale 1.45 the core alone draws 1.26 mA from the rail and the tap cells 0.55 mA, and the regulator's own bias is 0.164 mA (ammeters added in a scratch copy, averaged over the bench's 16 measured cycles). The core's current is nearly proportional to its frequency (3.74 uA per MHz at 1.45, 3.67 at 1.30), which is a switched capacitance of about 2.1 pF, of which the wire is 0.52 pF. Scale 1.30 with the lighter link pull-ups is the largest ring that stays under the 6 mW limit at tt.

The tap cell was then balanced on the same extraction (bench steady at tt, ring stage 1.30 times unless the table says otherwise). The restoring pull-down's length moved the true-to-complement offset the wrong way, and the true path's pull-down length moved it the right way with the least drift at the skewed corner.

| Tap cell change | freq_mhz | spacing (LSB) | True-to-complement offset (LSB) | power_mw |
|---|---|---|---|---|
| as built | 316.9 | 0.401 | +0.204 | 5.976 |
| restoring pull-down l 0.32 um | 316.9 | 0.466 | +0.269 | 5.986 |
| restoring pull-down l 0.36 um | 316.9 | 0.525 | +0.329 | 5.995 |
| restoring pull-down l 0.20 um | 316.9 | 0.296 | +0.097 | 5.961 |
| restoring pull-up w 1.00 um | 316.8 | 0.273 | -0.106 | 5.947 |
| restoring pull-up w 1.14 um | 316.9 | 0.221 | +0.022 | 5.957 |
| true pull-down l 0.45 um | 316.9 | 0.309 | +0.111 | 5.997 |
| true pull-down l 0.50 um, restoring pull-down l 0.24 um | 316.9 | 0.213 | +0.015 | 6.002 |
| true pull-down l 0.56 um | 316.9 | 0.193 | -0.004 | 6.022 |
| true pull-down l 0.56 um, ring stage 1.25 times | 310.1 | 0.199 | +0.010 | 5.879 |

The last line is the committed design. Bench steady at every corner on its extraction, and at two other points:

| Case | Corner | freq_mhz | spacing (LSB) | True-to-complement offset (LSB) | node_err_lsb | power_mw |
|---|---|---|---|---|---|---|
| committed | tt | 310.1 | 0.199 | +0.010 | 0.181 | 5.879 |
| committed | ss_hot | 252.2 | 0.301 | +0.084 | 0.178 | 4.601 |
| committed | ss_cold | 290.1 | 0.348 | -0.143 | 0.165 | 4.913 |
| committed | ff_cold | 378.0 | 0.308 | -0.143 | 0.188 | 7.542 |
| restoring pull-up w 1.14 um, ring stage 1.30 times | ss_hot | 257.8 | 0.344 | +0.126 | 0.178 | 4.666 |
| true pull-down l 0.56 um, ring stage 1.30 times | sf_cold (signoff/wr_crossed.toml) | 327.1 | 0.448 | -0.281 | 0.220 | 6.593 |
