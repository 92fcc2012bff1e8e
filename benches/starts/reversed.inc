* reversed.inc      ring start state (generated)
* Written by python3 -m edgetiming.starts; edit the generator, not this file.
* ring offsets after ring 0 (deg): 0.0 279.0 558.0 837.0
.ic v(xip.n0_0)=0.9000
.ic v(xip.n0_1)=1.8000
.ic v(xip.n0_2)=0.0000
.ic v(xip.n0_3)=1.8000
.ic v(xip.n0_4)=0.0000
.ic v(xip.n1_0)=1.8000
.ic v(xip.n1_1)=0.0000
.ic v(xip.n1_2)=1.2000
.ic v(xip.n1_3)=1.8000
.ic v(xip.n1_4)=0.0000
.ic v(xip.n2_0)=1.5000
.ic v(xip.n2_1)=0.0000
.ic v(xip.n2_2)=1.8000
.ic v(xip.n2_3)=0.0000
.ic v(xip.n2_4)=1.5000
.ic v(xip.n3_0)=0.0000
.ic v(xip.n3_1)=1.8000
.ic v(xip.n3_2)=1.2000
.ic v(xip.n3_3)=0.0000
.ic v(xip.n3_4)=1.8000
