* ring_noise_top.inc      seeded device noise at the ring nodes (generated)
* Written by python3 -m edgetiming.starts; edit the generator, not this file.
* gaussian current, sigma 1.36e-07 A, new value every 1e-10 s
inoise0_0 vss xip.xclock.n0_0 dc 0 trrandom(2 1e-10 0 1.36e-07 0)
inoise0_1 vss xip.xclock.n0_1 dc 0 trrandom(2 1e-10 0 1.36e-07 0)
inoise0_2 vss xip.xclock.n0_2 dc 0 trrandom(2 1e-10 0 1.36e-07 0)
inoise0_3 vss xip.xclock.n0_3 dc 0 trrandom(2 1e-10 0 1.36e-07 0)
inoise0_4 vss xip.xclock.n0_4 dc 0 trrandom(2 1e-10 0 1.36e-07 0)
inoise1_0 vss xip.xclock.n1_0 dc 0 trrandom(2 1e-10 0 1.36e-07 0)
inoise1_1 vss xip.xclock.n1_1 dc 0 trrandom(2 1e-10 0 1.36e-07 0)
inoise1_2 vss xip.xclock.n1_2 dc 0 trrandom(2 1e-10 0 1.36e-07 0)
inoise1_3 vss xip.xclock.n1_3 dc 0 trrandom(2 1e-10 0 1.36e-07 0)
inoise1_4 vss xip.xclock.n1_4 dc 0 trrandom(2 1e-10 0 1.36e-07 0)
inoise2_0 vss xip.xclock.n2_0 dc 0 trrandom(2 1e-10 0 1.36e-07 0)
inoise2_1 vss xip.xclock.n2_1 dc 0 trrandom(2 1e-10 0 1.36e-07 0)
inoise2_2 vss xip.xclock.n2_2 dc 0 trrandom(2 1e-10 0 1.36e-07 0)
inoise2_3 vss xip.xclock.n2_3 dc 0 trrandom(2 1e-10 0 1.36e-07 0)
inoise2_4 vss xip.xclock.n2_4 dc 0 trrandom(2 1e-10 0 1.36e-07 0)
inoise3_0 vss xip.xclock.n3_0 dc 0 trrandom(2 1e-10 0 1.36e-07 0)
inoise3_1 vss xip.xclock.n3_1 dc 0 trrandom(2 1e-10 0 1.36e-07 0)
inoise3_2 vss xip.xclock.n3_2 dc 0 trrandom(2 1e-10 0 1.36e-07 0)
inoise3_3 vss xip.xclock.n3_3 dc 0 trrandom(2 1e-10 0 1.36e-07 0)
inoise3_4 vss xip.xclock.n3_4 dc 0 trrandom(2 1e-10 0 1.36e-07 0)
