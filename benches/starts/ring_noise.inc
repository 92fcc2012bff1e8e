* ring_noise.inc      seeded noise currents at the ring nodes (generated)
* Written by python3 -m edgetiming.starts; edit the generator, not this file.
* 3.7e-24 A^2/Hz up to 5e+09 Hz as 32 sine currents a node, 3.4e-08 A each
inoise0_0_0 vss xip.n0_0 sin(0 3.4e-08 1.3121e+08 0 0 97.47)
inoise0_0_1 vss xip.n0_0 sin(0 3.4e-08 1.82561e+08 0 0 1.94)
inoise0_0_2 vss xip.n0_0 sin(0 3.4e-08 4.33462e+08 0 0 17.97)
inoise0_0_3 vss xip.n0_0 sin(0 3.4e-08 5.00491e+08 0 0 88.85)
inoise0_0_4 vss xip.n0_0 sin(0 3.4e-08 6.34987e+08 0 0 323.99)
inoise0_0_5 vss xip.n0_0 sin(0 3.4e-08 8.98141e+08 0 0 205.33)
inoise0_0_6 vss xip.n0_0 sin(0 3.4e-08 1.06411e+09 0 0 68.64)
inoise0_0_7 vss xip.n0_0 sin(0 3.4e-08 1.14637e+09 0 0 124.08)
inoise0_0_8 vss xip.n0_0 sin(0 3.4e-08 1.3906e+09 0 0 134.72)
inoise0_0_9 vss xip.n0_0 sin(0 3.4e-08 1.43691e+09 0 0 0.85)
inoise0_0_10 vss xip.n0_0 sin(0 3.4e-08 1.63511e+09 0 0 201.07)
inoise0_0_11 vss xip.n0_0 sin(0 3.4e-08 1.77596e+09 0 0 51.22)
inoise0_0_12 vss xip.n0_0 sin(0 3.4e-08 1.92679e+09 0 0 263.32)
inoise0_0_13 vss xip.n0_0 sin(0 3.4e-08 2.10991e+09 0 0 94.44)
inoise0_0_14 vss xip.n0_0 sin(0 3.4e-08 2.20255e+09 0 0 89.23)
inoise0_0_15 vss xip.n0_0 sin(0 3.4e-08 2.35428e+09 0 0 168.05)
inoise0_0_16 vss xip.n0_0 sin(0 3.4e-08 2.63733e+09 0 0 245.55)
inoise0_0_17 vss xip.n0_0 sin(0 3.4e-08 2.78852e+09 0 0 308.73)
inoise0_0_18 vss xip.n0_0 sin(0 3.4e-08 2.84329e+09 0 0 274.87)
inoise0_0_19 vss xip.n0_0 sin(0 3.4e-08 3.04192e+09 0 0 339.73)
inoise0_0_20 vss xip.n0_0 sin(0 3.4e-08 3.20805e+09 0 0 326.12)
inoise0_0_21 vss xip.n0_0 sin(0 3.4e-08 3.32174e+09 0 0 68.40)
inoise0_0_22 vss xip.n0_0 sin(0 3.4e-08 3.56335e+09 0 0 201.53)
inoise0_0_23 vss xip.n0_0 sin(0 3.4e-08 3.72569e+09 0 0 31.75)
inoise0_0_24 vss xip.n0_0 sin(0 3.4e-08 3.78462e+09 0 0 327.89)
inoise0_0_25 vss xip.n0_0 sin(0 3.4e-08 3.96101e+09 0 0 298.16)
inoise0_0_26 vss xip.n0_0 sin(0 3.4e-08 4.10375e+09 0 0 228.82)
inoise0_0_27 vss xip.n0_0 sin(0 3.4e-08 4.28625e+09 0 0 245.90)
inoise0_0_28 vss xip.n0_0 sin(0 3.4e-08 4.46827e+09 0 0 280.55)
inoise0_0_29 vss xip.n0_0 sin(0 3.4e-08 4.61715e+09 0 0 55.73)
inoise0_0_30 vss xip.n0_0 sin(0 3.4e-08 4.72722e+09 0 0 337.17)
inoise0_0_31 vss xip.n0_0 sin(0 3.4e-08 4.97867e+09 0 0 153.89)
inoise0_1_0 vss xip.n0_1 sin(0 3.4e-08 3.68335e+07 0 0 337.27)
inoise0_1_1 vss xip.n0_1 sin(0 3.4e-08 1.699e+08 0 0 103.26)
inoise0_1_2 vss xip.n0_1 sin(0 3.4e-08 3.81416e+08 0 0 54.86)
inoise0_1_3 vss xip.n0_1 sin(0 3.4e-08 5.09231e+08 0 0 286.41)
inoise0_1_4 vss xip.n0_1 sin(0 3.4e-08 7.64418e+08 0 0 291.14)
inoise0_1_5 vss xip.n0_1 sin(0 3.4e-08 8.1648e+08 0 0 7.10)
inoise0_1_6 vss xip.n0_1 sin(0 3.4e-08 9.47825e+08 0 0 200.92)
inoise0_1_7 vss xip.n0_1 sin(0 3.4e-08 1.1883e+09 0 0 99.80)
inoise0_1_8 vss xip.n0_1 sin(0 3.4e-08 1.29474e+09 0 0 60.87)
inoise0_1_9 vss xip.n0_1 sin(0 3.4e-08 1.43587e+09 0 0 22.38)
inoise0_1_10 vss xip.n0_1 sin(0 3.4e-08 1.56338e+09 0 0 290.22)
inoise0_1_11 vss xip.n0_1 sin(0 3.4e-08 1.86095e+09 0 0 295.34)
inoise0_1_12 vss xip.n0_1 sin(0 3.4e-08 1.9089e+09 0 0 308.28)
inoise0_1_13 vss xip.n0_1 sin(0 3.4e-08 2.04364e+09 0 0 163.90)
inoise0_1_14 vss xip.n0_1 sin(0 3.4e-08 2.23865e+09 0 0 106.55)
inoise0_1_15 vss xip.n0_1 sin(0 3.4e-08 2.47618e+09 0 0 67.97)
inoise0_1_16 vss xip.n0_1 sin(0 3.4e-08 2.54085e+09 0 0 7.38)
inoise0_1_17 vss xip.n0_1 sin(0 3.4e-08 2.77587e+09 0 0 144.58)
inoise0_1_18 vss xip.n0_1 sin(0 3.4e-08 2.84272e+09 0 0 161.02)
inoise0_1_19 vss xip.n0_1 sin(0 3.4e-08 3.06403e+09 0 0 71.63)
inoise0_1_20 vss xip.n0_1 sin(0 3.4e-08 3.22877e+09 0 0 48.74)
inoise0_1_21 vss xip.n0_1 sin(0 3.4e-08 3.37861e+09 0 0 321.25)
inoise0_1_22 vss xip.n0_1 sin(0 3.4e-08 3.49289e+09 0 0 170.10)
inoise0_1_23 vss xip.n0_1 sin(0 3.4e-08 3.7206e+09 0 0 269.97)
inoise0_1_24 vss xip.n0_1 sin(0 3.4e-08 3.84539e+09 0 0 212.16)
inoise0_1_25 vss xip.n0_1 sin(0 3.4e-08 3.92434e+09 0 0 171.92)
inoise0_1_26 vss xip.n0_1 sin(0 3.4e-08 4.16628e+09 0 0 33.34)
inoise0_1_27 vss xip.n0_1 sin(0 3.4e-08 4.36484e+09 0 0 236.94)
inoise0_1_28 vss xip.n0_1 sin(0 3.4e-08 4.37583e+09 0 0 49.87)
inoise0_1_29 vss xip.n0_1 sin(0 3.4e-08 4.60005e+09 0 0 194.71)
inoise0_1_30 vss xip.n0_1 sin(0 3.4e-08 4.78972e+09 0 0 269.54)
inoise0_1_31 vss xip.n0_1 sin(0 3.4e-08 4.98346e+09 0 0 228.53)
inoise0_2_0 vss xip.n0_2 sin(0 3.4e-08 8.58494e+07 0 0 170.45)
inoise0_2_1 vss xip.n0_2 sin(0 3.4e-08 2.51985e+08 0 0 239.44)
inoise0_2_2 vss xip.n0_2 sin(0 3.4e-08 3.70071e+08 0 0 296.25)
inoise0_2_3 vss xip.n0_2 sin(0 3.4e-08 5.58251e+08 0 0 214.48)
inoise0_2_4 vss xip.n0_2 sin(0 3.4e-08 7.7209e+08 0 0 90.19)
inoise0_2_5 vss xip.n0_2 sin(0 3.4e-08 8.2472e+08 0 0 356.73)
inoise0_2_6 vss xip.n0_2 sin(0 3.4e-08 1.00246e+09 0 0 167.90)
inoise0_2_7 vss xip.n0_2 sin(0 3.4e-08 1.16419e+09 0 0 130.89)
inoise0_2_8 vss xip.n0_2 sin(0 3.4e-08 1.34375e+09 0 0 155.29)
inoise0_2_9 vss xip.n0_2 sin(0 3.4e-08 1.44487e+09 0 0 208.07)
inoise0_2_10 vss xip.n0_2 sin(0 3.4e-08 1.64344e+09 0 0 319.20)
inoise0_2_11 vss xip.n0_2 sin(0 3.4e-08 1.73967e+09 0 0 222.05)
inoise0_2_12 vss xip.n0_2 sin(0 3.4e-08 1.95101e+09 0 0 28.11)
inoise0_2_13 vss xip.n0_2 sin(0 3.4e-08 2.04044e+09 0 0 135.00)
inoise0_2_14 vss xip.n0_2 sin(0 3.4e-08 2.32695e+09 0 0 102.86)
inoise0_2_15 vss xip.n0_2 sin(0 3.4e-08 2.35315e+09 0 0 20.78)
inoise0_2_16 vss xip.n0_2 sin(0 3.4e-08 2.50729e+09 0 0 52.12)
inoise0_2_17 vss xip.n0_2 sin(0 3.4e-08 2.75596e+09 0 0 63.95)
inoise0_2_18 vss xip.n0_2 sin(0 3.4e-08 2.82692e+09 0 0 2.62)
inoise0_2_19 vss xip.n0_2 sin(0 3.4e-08 3.0231e+09 0 0 43.03)
inoise0_2_20 vss xip.n0_2 sin(0 3.4e-08 3.26873e+09 0 0 326.31)
inoise0_2_21 vss xip.n0_2 sin(0 3.4e-08 3.39986e+09 0 0 326.73)
inoise0_2_22 vss xip.n0_2 sin(0 3.4e-08 3.52075e+09 0 0 291.62)
inoise0_2_23 vss xip.n0_2 sin(0 3.4e-08 3.72613e+09 0 0 106.42)
inoise0_2_24 vss xip.n0_2 sin(0 3.4e-08 3.76171e+09 0 0 183.52)
inoise0_2_25 vss xip.n0_2 sin(0 3.4e-08 4.06107e+09 0 0 279.31)
inoise0_2_26 vss xip.n0_2 sin(0 3.4e-08 4.1544e+09 0 0 194.30)
inoise0_2_27 vss xip.n0_2 sin(0 3.4e-08 4.33436e+09 0 0 306.63)
inoise0_2_28 vss xip.n0_2 sin(0 3.4e-08 4.42833e+09 0 0 29.07)
inoise0_2_29 vss xip.n0_2 sin(0 3.4e-08 4.58398e+09 0 0 191.73)
inoise0_2_30 vss xip.n0_2 sin(0 3.4e-08 4.7796e+09 0 0 193.29)
inoise0_2_31 vss xip.n0_2 sin(0 3.4e-08 4.85985e+09 0 0 298.45)
inoise0_3_0 vss xip.n0_3 sin(0 3.4e-08 1.50085e+08 0 0 58.49)
inoise0_3_1 vss xip.n0_3 sin(0 3.4e-08 2.15547e+08 0 0 348.28)
inoise0_3_2 vss xip.n0_3 sin(0 3.4e-08 3.7312e+08 0 0 313.11)
inoise0_3_3 vss xip.n0_3 sin(0 3.4e-08 5.07432e+08 0 0 292.04)
inoise0_3_4 vss xip.n0_3 sin(0 3.4e-08 7.60608e+08 0 0 57.35)
inoise0_3_5 vss xip.n0_3 sin(0 3.4e-08 8.50688e+08 0 0 121.70)
inoise0_3_6 vss xip.n0_3 sin(0 3.4e-08 1.03927e+09 0 0 159.36)
inoise0_3_7 vss xip.n0_3 sin(0 3.4e-08 1.14267e+09 0 0 312.22)
inoise0_3_8 vss xip.n0_3 sin(0 3.4e-08 1.27518e+09 0 0 105.36)
inoise0_3_9 vss xip.n0_3 sin(0 3.4e-08 1.42844e+09 0 0 193.19)
inoise0_3_10 vss xip.n0_3 sin(0 3.4e-08 1.58957e+09 0 0 27.90)
inoise0_3_11 vss xip.n0_3 sin(0 3.4e-08 1.84227e+09 0 0 247.71)
inoise0_3_12 vss xip.n0_3 sin(0 3.4e-08 1.99947e+09 0 0 101.96)
inoise0_3_13 vss xip.n0_3 sin(0 3.4e-08 2.03332e+09 0 0 76.13)
inoise0_3_14 vss xip.n0_3 sin(0 3.4e-08 2.29785e+09 0 0 172.21)
inoise0_3_15 vss xip.n0_3 sin(0 3.4e-08 2.47846e+09 0 0 345.88)
inoise0_3_16 vss xip.n0_3 sin(0 3.4e-08 2.65151e+09 0 0 2.80)
inoise0_3_17 vss xip.n0_3 sin(0 3.4e-08 2.71935e+09 0 0 63.48)
inoise0_3_18 vss xip.n0_3 sin(0 3.4e-08 2.86337e+09 0 0 298.24)
inoise0_3_19 vss xip.n0_3 sin(0 3.4e-08 3.06458e+09 0 0 282.91)
inoise0_3_20 vss xip.n0_3 sin(0 3.4e-08 3.26933e+09 0 0 248.00)
inoise0_3_21 vss xip.n0_3 sin(0 3.4e-08 3.29895e+09 0 0 219.74)
inoise0_3_22 vss xip.n0_3 sin(0 3.4e-08 3.44917e+09 0 0 312.18)
inoise0_3_23 vss xip.n0_3 sin(0 3.4e-08 3.73121e+09 0 0 2.35)
inoise0_3_24 vss xip.n0_3 sin(0 3.4e-08 3.76119e+09 0 0 296.40)
inoise0_3_25 vss xip.n0_3 sin(0 3.4e-08 3.91401e+09 0 0 214.09)
inoise0_3_26 vss xip.n0_3 sin(0 3.4e-08 4.08407e+09 0 0 149.36)
inoise0_3_27 vss xip.n0_3 sin(0 3.4e-08 4.25656e+09 0 0 323.94)
inoise0_3_28 vss xip.n0_3 sin(0 3.4e-08 4.48472e+09 0 0 350.65)
inoise0_3_29 vss xip.n0_3 sin(0 3.4e-08 4.65829e+09 0 0 236.87)
inoise0_3_30 vss xip.n0_3 sin(0 3.4e-08 4.76521e+09 0 0 217.39)
inoise0_3_31 vss xip.n0_3 sin(0 3.4e-08 4.86731e+09 0 0 239.64)
inoise0_4_0 vss xip.n0_4 sin(0 3.4e-08 1.13074e+08 0 0 227.38)
inoise0_4_1 vss xip.n0_4 sin(0 3.4e-08 2.48337e+08 0 0 266.53)
inoise0_4_2 vss xip.n0_4 sin(0 3.4e-08 3.77728e+08 0 0 93.64)
inoise0_4_3 vss xip.n0_4 sin(0 3.4e-08 5.78293e+08 0 0 289.30)
inoise0_4_4 vss xip.n0_4 sin(0 3.4e-08 6.25639e+08 0 0 147.47)
inoise0_4_5 vss xip.n0_4 sin(0 3.4e-08 8.33416e+08 0 0 241.51)
inoise0_4_6 vss xip.n0_4 sin(0 3.4e-08 9.57833e+08 0 0 330.92)
inoise0_4_7 vss xip.n0_4 sin(0 3.4e-08 1.22419e+09 0 0 291.93)
inoise0_4_8 vss xip.n0_4 sin(0 3.4e-08 1.39663e+09 0 0 109.03)
inoise0_4_9 vss xip.n0_4 sin(0 3.4e-08 1.49782e+09 0 0 161.89)
inoise0_4_10 vss xip.n0_4 sin(0 3.4e-08 1.59451e+09 0 0 184.04)
inoise0_4_11 vss xip.n0_4 sin(0 3.4e-08 1.74575e+09 0 0 195.95)
inoise0_4_12 vss xip.n0_4 sin(0 3.4e-08 1.8954e+09 0 0 317.35)
inoise0_4_13 vss xip.n0_4 sin(0 3.4e-08 2.17846e+09 0 0 342.06)
inoise0_4_14 vss xip.n0_4 sin(0 3.4e-08 2.19324e+09 0 0 210.13)
inoise0_4_15 vss xip.n0_4 sin(0 3.4e-08 2.48622e+09 0 0 122.26)
inoise0_4_16 vss xip.n0_4 sin(0 3.4e-08 2.60859e+09 0 0 354.07)
inoise0_4_17 vss xip.n0_4 sin(0 3.4e-08 2.69616e+09 0 0 181.09)
inoise0_4_18 vss xip.n0_4 sin(0 3.4e-08 2.85999e+09 0 0 94.03)
inoise0_4_19 vss xip.n0_4 sin(0 3.4e-08 3.04125e+09 0 0 242.91)
inoise0_4_20 vss xip.n0_4 sin(0 3.4e-08 3.20364e+09 0 0 64.99)
inoise0_4_21 vss xip.n0_4 sin(0 3.4e-08 3.40263e+09 0 0 334.31)
inoise0_4_22 vss xip.n0_4 sin(0 3.4e-08 3.53737e+09 0 0 10.89)
inoise0_4_23 vss xip.n0_4 sin(0 3.4e-08 3.68366e+09 0 0 82.02)
inoise0_4_24 vss xip.n0_4 sin(0 3.4e-08 3.88072e+09 0 0 144.31)
inoise0_4_25 vss xip.n0_4 sin(0 3.4e-08 3.97895e+09 0 0 21.75)
inoise0_4_26 vss xip.n0_4 sin(0 3.4e-08 4.07436e+09 0 0 309.45)
inoise0_4_27 vss xip.n0_4 sin(0 3.4e-08 4.30919e+09 0 0 338.13)
inoise0_4_28 vss xip.n0_4 sin(0 3.4e-08 4.48188e+09 0 0 66.19)
inoise0_4_29 vss xip.n0_4 sin(0 3.4e-08 4.56548e+09 0 0 194.88)
inoise0_4_30 vss xip.n0_4 sin(0 3.4e-08 4.69769e+09 0 0 118.35)
inoise0_4_31 vss xip.n0_4 sin(0 3.4e-08 4.85739e+09 0 0 249.93)
inoise1_0_0 vss xip.n1_0 sin(0 3.4e-08 1.55672e+08 0 0 4.55)
inoise1_0_1 vss xip.n1_0 sin(0 3.4e-08 2.14495e+08 0 0 109.08)
inoise1_0_2 vss xip.n1_0 sin(0 3.4e-08 3.28317e+08 0 0 291.74)
inoise1_0_3 vss xip.n1_0 sin(0 3.4e-08 5.14069e+08 0 0 178.67)
inoise1_0_4 vss xip.n1_0 sin(0 3.4e-08 7.42776e+08 0 0 200.22)
inoise1_0_5 vss xip.n1_0 sin(0 3.4e-08 9.15523e+08 0 0 81.93)
inoise1_0_6 vss xip.n1_0 sin(0 3.4e-08 9.82223e+08 0 0 324.87)
inoise1_0_7 vss xip.n1_0 sin(0 3.4e-08 1.22684e+09 0 0 192.75)
inoise1_0_8 vss xip.n1_0 sin(0 3.4e-08 1.33052e+09 0 0 355.04)
inoise1_0_9 vss xip.n1_0 sin(0 3.4e-08 1.48146e+09 0 0 214.88)
inoise1_0_10 vss xip.n1_0 sin(0 3.4e-08 1.58479e+09 0 0 212.29)
inoise1_0_11 vss xip.n1_0 sin(0 3.4e-08 1.8015e+09 0 0 126.08)
inoise1_0_12 vss xip.n1_0 sin(0 3.4e-08 1.9409e+09 0 0 170.41)
inoise1_0_13 vss xip.n1_0 sin(0 3.4e-08 2.07788e+09 0 0 242.42)
inoise1_0_14 vss xip.n1_0 sin(0 3.4e-08 2.20853e+09 0 0 333.06)
inoise1_0_15 vss xip.n1_0 sin(0 3.4e-08 2.44437e+09 0 0 160.73)
inoise1_0_16 vss xip.n1_0 sin(0 3.4e-08 2.52089e+09 0 0 229.05)
inoise1_0_17 vss xip.n1_0 sin(0 3.4e-08 2.72821e+09 0 0 110.17)
inoise1_0_18 vss xip.n1_0 sin(0 3.4e-08 2.83151e+09 0 0 97.12)
inoise1_0_19 vss xip.n1_0 sin(0 3.4e-08 3.1223e+09 0 0 296.19)
inoise1_0_20 vss xip.n1_0 sin(0 3.4e-08 3.25697e+09 0 0 2.54)
inoise1_0_21 vss xip.n1_0 sin(0 3.4e-08 3.37866e+09 0 0 245.79)
inoise1_0_22 vss xip.n1_0 sin(0 3.4e-08 3.54006e+09 0 0 84.41)
inoise1_0_23 vss xip.n1_0 sin(0 3.4e-08 3.61478e+09 0 0 260.45)
inoise1_0_24 vss xip.n1_0 sin(0 3.4e-08 3.90319e+09 0 0 336.71)
inoise1_0_25 vss xip.n1_0 sin(0 3.4e-08 4.0152e+09 0 0 324.63)
inoise1_0_26 vss xip.n1_0 sin(0 3.4e-08 4.19358e+09 0 0 43.61)
inoise1_0_27 vss xip.n1_0 sin(0 3.4e-08 4.29913e+09 0 0 89.83)
inoise1_0_28 vss xip.n1_0 sin(0 3.4e-08 4.38956e+09 0 0 213.19)
inoise1_0_29 vss xip.n1_0 sin(0 3.4e-08 4.54356e+09 0 0 30.02)
inoise1_0_30 vss xip.n1_0 sin(0 3.4e-08 4.75839e+09 0 0 229.75)
inoise1_0_31 vss xip.n1_0 sin(0 3.4e-08 4.8978e+09 0 0 164.82)
inoise1_1_0 vss xip.n1_1 sin(0 3.4e-08 1.84744e+07 0 0 114.95)
inoise1_1_1 vss xip.n1_1 sin(0 3.4e-08 1.7695e+08 0 0 106.76)
inoise1_1_2 vss xip.n1_1 sin(0 3.4e-08 3.63738e+08 0 0 266.61)
inoise1_1_3 vss xip.n1_1 sin(0 3.4e-08 5.48693e+08 0 0 123.11)
inoise1_1_4 vss xip.n1_1 sin(0 3.4e-08 6.8324e+08 0 0 266.16)
inoise1_1_5 vss xip.n1_1 sin(0 3.4e-08 8.82958e+08 0 0 266.36)
inoise1_1_6 vss xip.n1_1 sin(0 3.4e-08 1.03007e+09 0 0 96.51)
inoise1_1_7 vss xip.n1_1 sin(0 3.4e-08 1.19074e+09 0 0 176.23)
inoise1_1_8 vss xip.n1_1 sin(0 3.4e-08 1.28426e+09 0 0 8.23)
inoise1_1_9 vss xip.n1_1 sin(0 3.4e-08 1.4585e+09 0 0 294.46)
inoise1_1_10 vss xip.n1_1 sin(0 3.4e-08 1.5741e+09 0 0 4.34)
inoise1_1_11 vss xip.n1_1 sin(0 3.4e-08 1.85734e+09 0 0 291.42)
inoise1_1_12 vss xip.n1_1 sin(0 3.4e-08 2.02403e+09 0 0 8.54)
inoise1_1_13 vss xip.n1_1 sin(0 3.4e-08 2.04043e+09 0 0 330.13)
inoise1_1_14 vss xip.n1_1 sin(0 3.4e-08 2.191e+09 0 0 10.65)
inoise1_1_15 vss xip.n1_1 sin(0 3.4e-08 2.3922e+09 0 0 95.26)
inoise1_1_16 vss xip.n1_1 sin(0 3.4e-08 2.62533e+09 0 0 311.56)
inoise1_1_17 vss xip.n1_1 sin(0 3.4e-08 2.69686e+09 0 0 28.71)
inoise1_1_18 vss xip.n1_1 sin(0 3.4e-08 2.88123e+09 0 0 230.13)
inoise1_1_19 vss xip.n1_1 sin(0 3.4e-08 3.02066e+09 0 0 146.77)
inoise1_1_20 vss xip.n1_1 sin(0 3.4e-08 3.26614e+09 0 0 139.83)
inoise1_1_21 vss xip.n1_1 sin(0 3.4e-08 3.42523e+09 0 0 339.96)
inoise1_1_22 vss xip.n1_1 sin(0 3.4e-08 3.54625e+09 0 0 332.12)
inoise1_1_23 vss xip.n1_1 sin(0 3.4e-08 3.74385e+09 0 0 136.79)
inoise1_1_24 vss xip.n1_1 sin(0 3.4e-08 3.75743e+09 0 0 326.21)
inoise1_1_25 vss xip.n1_1 sin(0 3.4e-08 3.93274e+09 0 0 183.27)
inoise1_1_26 vss xip.n1_1 sin(0 3.4e-08 4.21655e+09 0 0 197.28)
inoise1_1_27 vss xip.n1_1 sin(0 3.4e-08 4.27444e+09 0 0 313.25)
inoise1_1_28 vss xip.n1_1 sin(0 3.4e-08 4.40016e+09 0 0 24.67)
inoise1_1_29 vss xip.n1_1 sin(0 3.4e-08 4.64591e+09 0 0 302.43)
inoise1_1_30 vss xip.n1_1 sin(0 3.4e-08 4.71144e+09 0 0 45.80)
inoise1_1_31 vss xip.n1_1 sin(0 3.4e-08 4.98244e+09 0 0 237.34)
inoise1_2_0 vss xip.n1_2 sin(0 3.4e-08 4.7315e+07 0 0 215.71)
inoise1_2_1 vss xip.n1_2 sin(0 3.4e-08 3.06053e+08 0 0 20.17)
inoise1_2_2 vss xip.n1_2 sin(0 3.4e-08 4.4356e+08 0 0 228.85)
inoise1_2_3 vss xip.n1_2 sin(0 3.4e-08 6.1809e+08 0 0 163.23)
inoise1_2_4 vss xip.n1_2 sin(0 3.4e-08 7.05697e+08 0 0 73.67)
inoise1_2_5 vss xip.n1_2 sin(0 3.4e-08 8.57508e+08 0 0 41.41)
inoise1_2_6 vss xip.n1_2 sin(0 3.4e-08 9.74688e+08 0 0 209.33)
inoise1_2_7 vss xip.n1_2 sin(0 3.4e-08 1.24418e+09 0 0 145.20)
inoise1_2_8 vss xip.n1_2 sin(0 3.4e-08 1.32249e+09 0 0 227.91)
inoise1_2_9 vss xip.n1_2 sin(0 3.4e-08 1.56072e+09 0 0 339.95)
inoise1_2_10 vss xip.n1_2 sin(0 3.4e-08 1.7081e+09 0 0 42.15)
inoise1_2_11 vss xip.n1_2 sin(0 3.4e-08 1.83949e+09 0 0 335.53)
inoise1_2_12 vss xip.n1_2 sin(0 3.4e-08 1.94949e+09 0 0 310.59)
inoise1_2_13 vss xip.n1_2 sin(0 3.4e-08 2.10696e+09 0 0 189.35)
inoise1_2_14 vss xip.n1_2 sin(0 3.4e-08 2.21665e+09 0 0 279.69)
inoise1_2_15 vss xip.n1_2 sin(0 3.4e-08 2.3596e+09 0 0 285.76)
inoise1_2_16 vss xip.n1_2 sin(0 3.4e-08 2.56408e+09 0 0 239.82)
inoise1_2_17 vss xip.n1_2 sin(0 3.4e-08 2.80202e+09 0 0 128.51)
inoise1_2_18 vss xip.n1_2 sin(0 3.4e-08 2.94334e+09 0 0 10.85)
inoise1_2_19 vss xip.n1_2 sin(0 3.4e-08 3.12156e+09 0 0 210.40)
inoise1_2_20 vss xip.n1_2 sin(0 3.4e-08 3.23206e+09 0 0 165.29)
inoise1_2_21 vss xip.n1_2 sin(0 3.4e-08 3.43667e+09 0 0 294.85)
inoise1_2_22 vss xip.n1_2 sin(0 3.4e-08 3.46738e+09 0 0 33.92)
inoise1_2_23 vss xip.n1_2 sin(0 3.4e-08 3.60676e+09 0 0 359.50)
inoise1_2_24 vss xip.n1_2 sin(0 3.4e-08 3.75604e+09 0 0 299.44)
inoise1_2_25 vss xip.n1_2 sin(0 3.4e-08 4.0098e+09 0 0 192.15)
inoise1_2_26 vss xip.n1_2 sin(0 3.4e-08 4.15407e+09 0 0 166.78)
inoise1_2_27 vss xip.n1_2 sin(0 3.4e-08 4.33588e+09 0 0 217.80)
inoise1_2_28 vss xip.n1_2 sin(0 3.4e-08 4.45495e+09 0 0 105.28)
inoise1_2_29 vss xip.n1_2 sin(0 3.4e-08 4.55784e+09 0 0 54.31)
inoise1_2_30 vss xip.n1_2 sin(0 3.4e-08 4.75086e+09 0 0 120.92)
inoise1_2_31 vss xip.n1_2 sin(0 3.4e-08 4.90891e+09 0 0 3.32)
inoise1_3_0 vss xip.n1_3 sin(0 3.4e-08 5.14706e+07 0 0 68.50)
inoise1_3_1 vss xip.n1_3 sin(0 3.4e-08 1.89968e+08 0 0 119.26)
inoise1_3_2 vss xip.n1_3 sin(0 3.4e-08 4.20546e+08 0 0 310.01)
inoise1_3_3 vss xip.n1_3 sin(0 3.4e-08 5.70671e+08 0 0 269.46)
inoise1_3_4 vss xip.n1_3 sin(0 3.4e-08 6.8705e+08 0 0 284.77)
inoise1_3_5 vss xip.n1_3 sin(0 3.4e-08 9.23518e+08 0 0 14.36)
inoise1_3_6 vss xip.n1_3 sin(0 3.4e-08 1.08925e+09 0 0 231.84)
inoise1_3_7 vss xip.n1_3 sin(0 3.4e-08 1.2034e+09 0 0 39.37)
inoise1_3_8 vss xip.n1_3 sin(0 3.4e-08 1.35848e+09 0 0 23.34)
inoise1_3_9 vss xip.n1_3 sin(0 3.4e-08 1.45898e+09 0 0 178.07)
inoise1_3_10 vss xip.n1_3 sin(0 3.4e-08 1.61496e+09 0 0 294.95)
inoise1_3_11 vss xip.n1_3 sin(0 3.4e-08 1.83493e+09 0 0 81.54)
inoise1_3_12 vss xip.n1_3 sin(0 3.4e-08 1.9717e+09 0 0 29.92)
inoise1_3_13 vss xip.n1_3 sin(0 3.4e-08 2.0678e+09 0 0 261.40)
inoise1_3_14 vss xip.n1_3 sin(0 3.4e-08 2.29546e+09 0 0 347.27)
inoise1_3_15 vss xip.n1_3 sin(0 3.4e-08 2.35929e+09 0 0 28.93)
inoise1_3_16 vss xip.n1_3 sin(0 3.4e-08 2.6258e+09 0 0 18.80)
inoise1_3_17 vss xip.n1_3 sin(0 3.4e-08 2.73003e+09 0 0 168.54)
inoise1_3_18 vss xip.n1_3 sin(0 3.4e-08 2.96432e+09 0 0 35.63)
inoise1_3_19 vss xip.n1_3 sin(0 3.4e-08 2.97623e+09 0 0 323.25)
inoise1_3_20 vss xip.n1_3 sin(0 3.4e-08 3.17374e+09 0 0 128.93)
inoise1_3_21 vss xip.n1_3 sin(0 3.4e-08 3.3141e+09 0 0 276.25)
inoise1_3_22 vss xip.n1_3 sin(0 3.4e-08 3.47191e+09 0 0 282.88)
inoise1_3_23 vss xip.n1_3 sin(0 3.4e-08 3.66805e+09 0 0 83.32)
inoise1_3_24 vss xip.n1_3 sin(0 3.4e-08 3.81141e+09 0 0 259.46)
inoise1_3_25 vss xip.n1_3 sin(0 3.4e-08 4.01603e+09 0 0 288.90)
inoise1_3_26 vss xip.n1_3 sin(0 3.4e-08 4.12155e+09 0 0 290.39)
inoise1_3_27 vss xip.n1_3 sin(0 3.4e-08 4.25732e+09 0 0 131.01)
inoise1_3_28 vss xip.n1_3 sin(0 3.4e-08 4.39982e+09 0 0 359.01)
inoise1_3_29 vss xip.n1_3 sin(0 3.4e-08 4.55461e+09 0 0 193.28)
inoise1_3_30 vss xip.n1_3 sin(0 3.4e-08 4.69293e+09 0 0 20.77)
inoise1_3_31 vss xip.n1_3 sin(0 3.4e-08 4.98744e+09 0 0 320.61)
inoise1_4_0 vss xip.n1_4 sin(0 3.4e-08 2.25826e+07 0 0 231.06)
inoise1_4_1 vss xip.n1_4 sin(0 3.4e-08 2.46382e+08 0 0 225.37)
inoise1_4_2 vss xip.n1_4 sin(0 3.4e-08 3.27721e+08 0 0 101.11)
inoise1_4_3 vss xip.n1_4 sin(0 3.4e-08 5.88034e+08 0 0 335.81)
inoise1_4_4 vss xip.n1_4 sin(0 3.4e-08 6.30243e+08 0 0 358.51)
inoise1_4_5 vss xip.n1_4 sin(0 3.4e-08 8.12538e+08 0 0 105.72)
inoise1_4_6 vss xip.n1_4 sin(0 3.4e-08 1.04048e+09 0 0 27.89)
inoise1_4_7 vss xip.n1_4 sin(0 3.4e-08 1.1779e+09 0 0 287.73)
inoise1_4_8 vss xip.n1_4 sin(0 3.4e-08 1.37274e+09 0 0 24.65)
inoise1_4_9 vss xip.n1_4 sin(0 3.4e-08 1.42027e+09 0 0 146.83)
inoise1_4_10 vss xip.n1_4 sin(0 3.4e-08 1.58137e+09 0 0 194.16)
inoise1_4_11 vss xip.n1_4 sin(0 3.4e-08 1.84846e+09 0 0 60.46)
inoise1_4_12 vss xip.n1_4 sin(0 3.4e-08 1.89475e+09 0 0 64.09)
inoise1_4_13 vss xip.n1_4 sin(0 3.4e-08 2.15982e+09 0 0 122.93)
inoise1_4_14 vss xip.n1_4 sin(0 3.4e-08 2.30052e+09 0 0 86.37)
inoise1_4_15 vss xip.n1_4 sin(0 3.4e-08 2.36464e+09 0 0 271.11)
inoise1_4_16 vss xip.n1_4 sin(0 3.4e-08 2.52898e+09 0 0 134.99)
inoise1_4_17 vss xip.n1_4 sin(0 3.4e-08 2.80559e+09 0 0 145.05)
inoise1_4_18 vss xip.n1_4 sin(0 3.4e-08 2.95401e+09 0 0 232.92)
inoise1_4_19 vss xip.n1_4 sin(0 3.4e-08 2.97514e+09 0 0 43.25)
inoise1_4_20 vss xip.n1_4 sin(0 3.4e-08 3.14811e+09 0 0 185.26)
inoise1_4_21 vss xip.n1_4 sin(0 3.4e-08 3.33371e+09 0 0 218.72)
inoise1_4_22 vss xip.n1_4 sin(0 3.4e-08 3.45672e+09 0 0 317.44)
inoise1_4_23 vss xip.n1_4 sin(0 3.4e-08 3.65136e+09 0 0 335.91)
inoise1_4_24 vss xip.n1_4 sin(0 3.4e-08 3.88496e+09 0 0 318.83)
inoise1_4_25 vss xip.n1_4 sin(0 3.4e-08 3.98164e+09 0 0 2.37)
inoise1_4_26 vss xip.n1_4 sin(0 3.4e-08 4.1014e+09 0 0 242.41)
inoise1_4_27 vss xip.n1_4 sin(0 3.4e-08 4.29769e+09 0 0 247.12)
inoise1_4_28 vss xip.n1_4 sin(0 3.4e-08 4.39843e+09 0 0 55.84)
inoise1_4_29 vss xip.n1_4 sin(0 3.4e-08 4.67065e+09 0 0 69.45)
inoise1_4_30 vss xip.n1_4 sin(0 3.4e-08 4.75345e+09 0 0 313.01)
inoise1_4_31 vss xip.n1_4 sin(0 3.4e-08 4.95131e+09 0 0 206.98)
inoise2_0_0 vss xip.n2_0 sin(0 3.4e-08 1.08624e+08 0 0 283.80)
inoise2_0_1 vss xip.n2_0 sin(0 3.4e-08 1.9804e+08 0 0 220.19)
inoise2_0_2 vss xip.n2_0 sin(0 3.4e-08 4.6051e+08 0 0 5.89)
inoise2_0_3 vss xip.n2_0 sin(0 3.4e-08 4.71039e+08 0 0 100.30)
inoise2_0_4 vss xip.n2_0 sin(0 3.4e-08 6.41862e+08 0 0 146.02)
inoise2_0_5 vss xip.n2_0 sin(0 3.4e-08 9.2306e+08 0 0 127.60)
inoise2_0_6 vss xip.n2_0 sin(0 3.4e-08 1.08074e+09 0 0 199.18)
inoise2_0_7 vss xip.n2_0 sin(0 3.4e-08 1.19292e+09 0 0 19.84)
inoise2_0_8 vss xip.n2_0 sin(0 3.4e-08 1.28641e+09 0 0 12.26)
inoise2_0_9 vss xip.n2_0 sin(0 3.4e-08 1.51721e+09 0 0 73.88)
inoise2_0_10 vss xip.n2_0 sin(0 3.4e-08 1.68417e+09 0 0 348.50)
inoise2_0_11 vss xip.n2_0 sin(0 3.4e-08 1.87325e+09 0 0 252.58)
inoise2_0_12 vss xip.n2_0 sin(0 3.4e-08 1.88277e+09 0 0 325.36)
inoise2_0_13 vss xip.n2_0 sin(0 3.4e-08 2.15631e+09 0 0 105.20)
inoise2_0_14 vss xip.n2_0 sin(0 3.4e-08 2.22581e+09 0 0 323.34)
inoise2_0_15 vss xip.n2_0 sin(0 3.4e-08 2.43589e+09 0 0 29.44)
inoise2_0_16 vss xip.n2_0 sin(0 3.4e-08 2.56564e+09 0 0 92.68)
inoise2_0_17 vss xip.n2_0 sin(0 3.4e-08 2.72751e+09 0 0 136.57)
inoise2_0_18 vss xip.n2_0 sin(0 3.4e-08 2.88641e+09 0 0 38.65)
inoise2_0_19 vss xip.n2_0 sin(0 3.4e-08 3.10623e+09 0 0 118.45)
inoise2_0_20 vss xip.n2_0 sin(0 3.4e-08 3.27521e+09 0 0 93.05)
inoise2_0_21 vss xip.n2_0 sin(0 3.4e-08 3.28297e+09 0 0 65.73)
inoise2_0_22 vss xip.n2_0 sin(0 3.4e-08 3.56358e+09 0 0 324.05)
inoise2_0_23 vss xip.n2_0 sin(0 3.4e-08 3.73948e+09 0 0 65.41)
inoise2_0_24 vss xip.n2_0 sin(0 3.4e-08 3.90301e+09 0 0 328.24)
inoise2_0_25 vss xip.n2_0 sin(0 3.4e-08 3.97691e+09 0 0 150.02)
inoise2_0_26 vss xip.n2_0 sin(0 3.4e-08 4.18383e+09 0 0 260.81)
inoise2_0_27 vss xip.n2_0 sin(0 3.4e-08 4.34179e+09 0 0 244.78)
inoise2_0_28 vss xip.n2_0 sin(0 3.4e-08 4.47591e+09 0 0 66.79)
inoise2_0_29 vss xip.n2_0 sin(0 3.4e-08 4.65514e+09 0 0 200.57)
inoise2_0_30 vss xip.n2_0 sin(0 3.4e-08 4.78425e+09 0 0 233.19)
inoise2_0_31 vss xip.n2_0 sin(0 3.4e-08 4.98209e+09 0 0 274.30)
inoise2_1_0 vss xip.n2_1 sin(0 3.4e-08 1.31351e+08 0 0 258.34)
inoise2_1_1 vss xip.n2_1 sin(0 3.4e-08 2.38872e+08 0 0 13.09)
inoise2_1_2 vss xip.n2_1 sin(0 3.4e-08 3.20625e+08 0 0 44.96)
inoise2_1_3 vss xip.n2_1 sin(0 3.4e-08 6.08406e+08 0 0 5.73)
inoise2_1_4 vss xip.n2_1 sin(0 3.4e-08 6.33135e+08 0 0 329.55)
inoise2_1_5 vss xip.n2_1 sin(0 3.4e-08 8.49451e+08 0 0 103.28)
inoise2_1_6 vss xip.n2_1 sin(0 3.4e-08 1.03573e+09 0 0 147.49)
inoise2_1_7 vss xip.n2_1 sin(0 3.4e-08 1.11628e+09 0 0 49.92)
inoise2_1_8 vss xip.n2_1 sin(0 3.4e-08 1.32724e+09 0 0 116.64)
inoise2_1_9 vss xip.n2_1 sin(0 3.4e-08 1.4566e+09 0 0 197.58)
inoise2_1_10 vss xip.n2_1 sin(0 3.4e-08 1.64839e+09 0 0 198.80)
inoise2_1_11 vss xip.n2_1 sin(0 3.4e-08 1.81102e+09 0 0 317.70)
inoise2_1_12 vss xip.n2_1 sin(0 3.4e-08 2.01496e+09 0 0 289.64)
inoise2_1_13 vss xip.n2_1 sin(0 3.4e-08 2.18291e+09 0 0 210.39)
inoise2_1_14 vss xip.n2_1 sin(0 3.4e-08 2.25772e+09 0 0 251.83)
inoise2_1_15 vss xip.n2_1 sin(0 3.4e-08 2.37195e+09 0 0 210.93)
inoise2_1_16 vss xip.n2_1 sin(0 3.4e-08 2.50127e+09 0 0 55.87)
inoise2_1_17 vss xip.n2_1 sin(0 3.4e-08 2.67467e+09 0 0 173.97)
inoise2_1_18 vss xip.n2_1 sin(0 3.4e-08 2.92084e+09 0 0 193.18)
inoise2_1_19 vss xip.n2_1 sin(0 3.4e-08 2.98428e+09 0 0 203.80)
inoise2_1_20 vss xip.n2_1 sin(0 3.4e-08 3.15541e+09 0 0 182.63)
inoise2_1_21 vss xip.n2_1 sin(0 3.4e-08 3.33997e+09 0 0 167.84)
inoise2_1_22 vss xip.n2_1 sin(0 3.4e-08 3.54209e+09 0 0 263.95)
inoise2_1_23 vss xip.n2_1 sin(0 3.4e-08 3.64172e+09 0 0 163.06)
inoise2_1_24 vss xip.n2_1 sin(0 3.4e-08 3.81745e+09 0 0 296.74)
inoise2_1_25 vss xip.n2_1 sin(0 3.4e-08 4.00022e+09 0 0 83.32)
inoise2_1_26 vss xip.n2_1 sin(0 3.4e-08 4.19545e+09 0 0 178.22)
inoise2_1_27 vss xip.n2_1 sin(0 3.4e-08 4.28919e+09 0 0 158.16)
inoise2_1_28 vss xip.n2_1 sin(0 3.4e-08 4.49227e+09 0 0 235.40)
inoise2_1_29 vss xip.n2_1 sin(0 3.4e-08 4.68474e+09 0 0 100.56)
inoise2_1_30 vss xip.n2_1 sin(0 3.4e-08 4.81824e+09 0 0 4.40)
inoise2_1_31 vss xip.n2_1 sin(0 3.4e-08 4.89701e+09 0 0 250.07)
inoise2_2_0 vss xip.n2_2 sin(0 3.4e-08 7.73203e+07 0 0 133.24)
inoise2_2_1 vss xip.n2_2 sin(0 3.4e-08 2.53902e+08 0 0 177.77)
inoise2_2_2 vss xip.n2_2 sin(0 3.4e-08 3.16026e+08 0 0 59.55)
inoise2_2_3 vss xip.n2_2 sin(0 3.4e-08 5.39122e+08 0 0 146.61)
inoise2_2_4 vss xip.n2_2 sin(0 3.4e-08 6.30294e+08 0 0 242.45)
inoise2_2_5 vss xip.n2_2 sin(0 3.4e-08 8.81384e+08 0 0 125.71)
inoise2_2_6 vss xip.n2_2 sin(0 3.4e-08 9.76215e+08 0 0 52.75)
inoise2_2_7 vss xip.n2_2 sin(0 3.4e-08 1.13958e+09 0 0 128.16)
inoise2_2_8 vss xip.n2_2 sin(0 3.4e-08 1.34437e+09 0 0 249.95)
inoise2_2_9 vss xip.n2_2 sin(0 3.4e-08 1.51888e+09 0 0 308.24)
inoise2_2_10 vss xip.n2_2 sin(0 3.4e-08 1.70989e+09 0 0 24.22)
inoise2_2_11 vss xip.n2_2 sin(0 3.4e-08 1.81112e+09 0 0 239.78)
inoise2_2_12 vss xip.n2_2 sin(0 3.4e-08 1.92204e+09 0 0 223.07)
inoise2_2_13 vss xip.n2_2 sin(0 3.4e-08 2.07053e+09 0 0 255.72)
inoise2_2_14 vss xip.n2_2 sin(0 3.4e-08 2.20264e+09 0 0 328.91)
inoise2_2_15 vss xip.n2_2 sin(0 3.4e-08 2.43866e+09 0 0 348.94)
inoise2_2_16 vss xip.n2_2 sin(0 3.4e-08 2.50627e+09 0 0 259.32)
inoise2_2_17 vss xip.n2_2 sin(0 3.4e-08 2.68864e+09 0 0 210.84)
inoise2_2_18 vss xip.n2_2 sin(0 3.4e-08 2.89397e+09 0 0 267.95)
inoise2_2_19 vss xip.n2_2 sin(0 3.4e-08 3.09335e+09 0 0 307.77)
inoise2_2_20 vss xip.n2_2 sin(0 3.4e-08 3.20185e+09 0 0 114.68)
inoise2_2_21 vss xip.n2_2 sin(0 3.4e-08 3.32021e+09 0 0 59.25)
inoise2_2_22 vss xip.n2_2 sin(0 3.4e-08 3.46805e+09 0 0 3.19)
inoise2_2_23 vss xip.n2_2 sin(0 3.4e-08 3.61278e+09 0 0 67.44)
inoise2_2_24 vss xip.n2_2 sin(0 3.4e-08 3.90267e+09 0 0 228.53)
inoise2_2_25 vss xip.n2_2 sin(0 3.4e-08 4.00938e+09 0 0 306.65)
inoise2_2_26 vss xip.n2_2 sin(0 3.4e-08 4.17244e+09 0 0 62.45)
inoise2_2_27 vss xip.n2_2 sin(0 3.4e-08 4.27249e+09 0 0 56.77)
inoise2_2_28 vss xip.n2_2 sin(0 3.4e-08 4.49419e+09 0 0 67.24)
inoise2_2_29 vss xip.n2_2 sin(0 3.4e-08 4.54526e+09 0 0 231.58)
inoise2_2_30 vss xip.n2_2 sin(0 3.4e-08 4.76309e+09 0 0 295.34)
inoise2_2_31 vss xip.n2_2 sin(0 3.4e-08 4.88713e+09 0 0 14.18)
inoise2_3_0 vss xip.n2_3 sin(0 3.4e-08 1.12804e+08 0 0 213.52)
inoise2_3_1 vss xip.n2_3 sin(0 3.4e-08 1.94309e+08 0 0 125.50)
inoise2_3_2 vss xip.n2_3 sin(0 3.4e-08 4.30132e+08 0 0 128.35)
inoise2_3_3 vss xip.n2_3 sin(0 3.4e-08 5.9487e+08 0 0 245.48)
inoise2_3_4 vss xip.n2_3 sin(0 3.4e-08 6.60813e+08 0 0 195.12)
inoise2_3_5 vss xip.n2_3 sin(0 3.4e-08 8.18206e+08 0 0 268.34)
inoise2_3_6 vss xip.n2_3 sin(0 3.4e-08 9.48101e+08 0 0 112.92)
inoise2_3_7 vss xip.n2_3 sin(0 3.4e-08 1.23705e+09 0 0 148.72)
inoise2_3_8 vss xip.n2_3 sin(0 3.4e-08 1.28171e+09 0 0 107.64)
inoise2_3_9 vss xip.n2_3 sin(0 3.4e-08 1.4317e+09 0 0 331.00)
inoise2_3_10 vss xip.n2_3 sin(0 3.4e-08 1.70756e+09 0 0 148.19)
inoise2_3_11 vss xip.n2_3 sin(0 3.4e-08 1.80607e+09 0 0 204.94)
inoise2_3_12 vss xip.n2_3 sin(0 3.4e-08 2.00375e+09 0 0 178.57)
inoise2_3_13 vss xip.n2_3 sin(0 3.4e-08 2.05757e+09 0 0 276.67)
inoise2_3_14 vss xip.n2_3 sin(0 3.4e-08 2.32317e+09 0 0 163.01)
inoise2_3_15 vss xip.n2_3 sin(0 3.4e-08 2.38157e+09 0 0 21.26)
inoise2_3_16 vss xip.n2_3 sin(0 3.4e-08 2.54607e+09 0 0 298.46)
inoise2_3_17 vss xip.n2_3 sin(0 3.4e-08 2.7169e+09 0 0 180.15)
inoise2_3_18 vss xip.n2_3 sin(0 3.4e-08 2.8792e+09 0 0 328.21)
inoise2_3_19 vss xip.n2_3 sin(0 3.4e-08 3.06679e+09 0 0 101.97)
inoise2_3_20 vss xip.n2_3 sin(0 3.4e-08 3.20457e+09 0 0 28.66)
inoise2_3_21 vss xip.n2_3 sin(0 3.4e-08 3.40939e+09 0 0 337.91)
inoise2_3_22 vss xip.n2_3 sin(0 3.4e-08 3.58863e+09 0 0 322.22)
inoise2_3_23 vss xip.n2_3 sin(0 3.4e-08 3.73455e+09 0 0 27.28)
inoise2_3_24 vss xip.n2_3 sin(0 3.4e-08 3.80012e+09 0 0 60.07)
inoise2_3_25 vss xip.n2_3 sin(0 3.4e-08 4.05312e+09 0 0 279.56)
inoise2_3_26 vss xip.n2_3 sin(0 3.4e-08 4.1858e+09 0 0 137.94)
inoise2_3_27 vss xip.n2_3 sin(0 3.4e-08 4.2917e+09 0 0 137.88)
inoise2_3_28 vss xip.n2_3 sin(0 3.4e-08 4.41092e+09 0 0 348.69)
inoise2_3_29 vss xip.n2_3 sin(0 3.4e-08 4.68704e+09 0 0 215.52)
inoise2_3_30 vss xip.n2_3 sin(0 3.4e-08 4.74723e+09 0 0 295.64)
inoise2_3_31 vss xip.n2_3 sin(0 3.4e-08 4.86904e+09 0 0 345.64)
inoise2_4_0 vss xip.n2_4 sin(0 3.4e-08 6.86166e+07 0 0 262.97)
inoise2_4_1 vss xip.n2_4 sin(0 3.4e-08 1.58249e+08 0 0 324.97)
inoise2_4_2 vss xip.n2_4 sin(0 3.4e-08 4.10989e+08 0 0 301.82)
inoise2_4_3 vss xip.n2_4 sin(0 3.4e-08 4.86099e+08 0 0 183.34)
inoise2_4_4 vss xip.n2_4 sin(0 3.4e-08 7.12441e+08 0 0 297.90)
inoise2_4_5 vss xip.n2_4 sin(0 3.4e-08 8.36161e+08 0 0 270.29)
inoise2_4_6 vss xip.n2_4 sin(0 3.4e-08 9.59645e+08 0 0 312.24)
inoise2_4_7 vss xip.n2_4 sin(0 3.4e-08 1.12114e+09 0 0 312.14)
inoise2_4_8 vss xip.n2_4 sin(0 3.4e-08 1.25826e+09 0 0 11.62)
inoise2_4_9 vss xip.n2_4 sin(0 3.4e-08 1.48355e+09 0 0 135.17)
inoise2_4_10 vss xip.n2_4 sin(0 3.4e-08 1.69379e+09 0 0 272.95)
inoise2_4_11 vss xip.n2_4 sin(0 3.4e-08 1.82904e+09 0 0 213.77)
inoise2_4_12 vss xip.n2_4 sin(0 3.4e-08 1.963e+09 0 0 16.53)
inoise2_4_13 vss xip.n2_4 sin(0 3.4e-08 2.04693e+09 0 0 213.75)
inoise2_4_14 vss xip.n2_4 sin(0 3.4e-08 2.33367e+09 0 0 124.24)
inoise2_4_15 vss xip.n2_4 sin(0 3.4e-08 2.40991e+09 0 0 161.92)
inoise2_4_16 vss xip.n2_4 sin(0 3.4e-08 2.62378e+09 0 0 114.00)
inoise2_4_17 vss xip.n2_4 sin(0 3.4e-08 2.78573e+09 0 0 134.91)
inoise2_4_18 vss xip.n2_4 sin(0 3.4e-08 2.96749e+09 0 0 51.62)
inoise2_4_19 vss xip.n2_4 sin(0 3.4e-08 3.0188e+09 0 0 321.65)
inoise2_4_20 vss xip.n2_4 sin(0 3.4e-08 3.1499e+09 0 0 53.61)
inoise2_4_21 vss xip.n2_4 sin(0 3.4e-08 3.36641e+09 0 0 79.53)
inoise2_4_22 vss xip.n2_4 sin(0 3.4e-08 3.48446e+09 0 0 232.95)
inoise2_4_23 vss xip.n2_4 sin(0 3.4e-08 3.67549e+09 0 0 206.08)
inoise2_4_24 vss xip.n2_4 sin(0 3.4e-08 3.75908e+09 0 0 328.35)
inoise2_4_25 vss xip.n2_4 sin(0 3.4e-08 4.06186e+09 0 0 122.21)
inoise2_4_26 vss xip.n2_4 sin(0 3.4e-08 4.10814e+09 0 0 116.21)
inoise2_4_27 vss xip.n2_4 sin(0 3.4e-08 4.24101e+09 0 0 282.71)
inoise2_4_28 vss xip.n2_4 sin(0 3.4e-08 4.49282e+09 0 0 324.32)
inoise2_4_29 vss xip.n2_4 sin(0 3.4e-08 4.61128e+09 0 0 90.11)
inoise2_4_30 vss xip.n2_4 sin(0 3.4e-08 4.77959e+09 0 0 101.56)
inoise2_4_31 vss xip.n2_4 sin(0 3.4e-08 4.97035e+09 0 0 184.37)
inoise3_0_0 vss xip.n3_0 sin(0 3.4e-08 3.17495e+07 0 0 332.50)
inoise3_0_1 vss xip.n3_0 sin(0 3.4e-08 2.1954e+08 0 0 183.16)
inoise3_0_2 vss xip.n3_0 sin(0 3.4e-08 4.52678e+08 0 0 112.58)
inoise3_0_3 vss xip.n3_0 sin(0 3.4e-08 5.10709e+08 0 0 301.92)
inoise3_0_4 vss xip.n3_0 sin(0 3.4e-08 7.77624e+08 0 0 251.04)
inoise3_0_5 vss xip.n3_0 sin(0 3.4e-08 8.79117e+08 0 0 64.23)
inoise3_0_6 vss xip.n3_0 sin(0 3.4e-08 9.65162e+08 0 0 58.13)
inoise3_0_7 vss xip.n3_0 sin(0 3.4e-08 1.24783e+09 0 0 157.67)
inoise3_0_8 vss xip.n3_0 sin(0 3.4e-08 1.40117e+09 0 0 336.31)
inoise3_0_9 vss xip.n3_0 sin(0 3.4e-08 1.4253e+09 0 0 324.90)
inoise3_0_10 vss xip.n3_0 sin(0 3.4e-08 1.66569e+09 0 0 154.54)
inoise3_0_11 vss xip.n3_0 sin(0 3.4e-08 1.84671e+09 0 0 260.20)
inoise3_0_12 vss xip.n3_0 sin(0 3.4e-08 1.9679e+09 0 0 26.87)
inoise3_0_13 vss xip.n3_0 sin(0 3.4e-08 2.15281e+09 0 0 352.64)
inoise3_0_14 vss xip.n3_0 sin(0 3.4e-08 2.27702e+09 0 0 302.28)
inoise3_0_15 vss xip.n3_0 sin(0 3.4e-08 2.46928e+09 0 0 317.74)
inoise3_0_16 vss xip.n3_0 sin(0 3.4e-08 2.58683e+09 0 0 331.20)
inoise3_0_17 vss xip.n3_0 sin(0 3.4e-08 2.68997e+09 0 0 212.72)
inoise3_0_18 vss xip.n3_0 sin(0 3.4e-08 2.81696e+09 0 0 172.69)
inoise3_0_19 vss xip.n3_0 sin(0 3.4e-08 3.04415e+09 0 0 78.61)
inoise3_0_20 vss xip.n3_0 sin(0 3.4e-08 3.26065e+09 0 0 18.36)
inoise3_0_21 vss xip.n3_0 sin(0 3.4e-08 3.41233e+09 0 0 302.29)
inoise3_0_22 vss xip.n3_0 sin(0 3.4e-08 3.52161e+09 0 0 108.68)
inoise3_0_23 vss xip.n3_0 sin(0 3.4e-08 3.71326e+09 0 0 90.48)
inoise3_0_24 vss xip.n3_0 sin(0 3.4e-08 3.75906e+09 0 0 223.39)
inoise3_0_25 vss xip.n3_0 sin(0 3.4e-08 4.02373e+09 0 0 139.38)
inoise3_0_26 vss xip.n3_0 sin(0 3.4e-08 4.18932e+09 0 0 105.46)
inoise3_0_27 vss xip.n3_0 sin(0 3.4e-08 4.3238e+09 0 0 358.27)
inoise3_0_28 vss xip.n3_0 sin(0 3.4e-08 4.38557e+09 0 0 330.67)
inoise3_0_29 vss xip.n3_0 sin(0 3.4e-08 4.62131e+09 0 0 70.12)
inoise3_0_30 vss xip.n3_0 sin(0 3.4e-08 4.71579e+09 0 0 226.30)
inoise3_0_31 vss xip.n3_0 sin(0 3.4e-08 4.996e+09 0 0 130.62)
inoise3_1_0 vss xip.n3_1 sin(0 3.4e-08 1.47993e+08 0 0 31.22)
inoise3_1_1 vss xip.n3_1 sin(0 3.4e-08 2.57152e+08 0 0 222.68)
inoise3_1_2 vss xip.n3_1 sin(0 3.4e-08 4.56587e+08 0 0 178.27)
inoise3_1_3 vss xip.n3_1 sin(0 3.4e-08 4.98045e+08 0 0 14.56)
inoise3_1_4 vss xip.n3_1 sin(0 3.4e-08 7.29486e+08 0 0 71.65)
inoise3_1_5 vss xip.n3_1 sin(0 3.4e-08 8.18122e+08 0 0 32.35)
inoise3_1_6 vss xip.n3_1 sin(0 3.4e-08 9.48571e+08 0 0 80.21)
inoise3_1_7 vss xip.n3_1 sin(0 3.4e-08 1.14703e+09 0 0 111.22)
inoise3_1_8 vss xip.n3_1 sin(0 3.4e-08 1.33562e+09 0 0 82.51)
inoise3_1_9 vss xip.n3_1 sin(0 3.4e-08 1.49607e+09 0 0 89.16)
inoise3_1_10 vss xip.n3_1 sin(0 3.4e-08 1.62705e+09 0 0 150.07)
inoise3_1_11 vss xip.n3_1 sin(0 3.4e-08 1.73194e+09 0 0 17.42)
inoise3_1_12 vss xip.n3_1 sin(0 3.4e-08 2.02508e+09 0 0 300.45)
inoise3_1_13 vss xip.n3_1 sin(0 3.4e-08 2.06456e+09 0 0 325.86)
inoise3_1_14 vss xip.n3_1 sin(0 3.4e-08 2.18944e+09 0 0 328.71)
inoise3_1_15 vss xip.n3_1 sin(0 3.4e-08 2.43855e+09 0 0 218.76)
inoise3_1_16 vss xip.n3_1 sin(0 3.4e-08 2.63813e+09 0 0 265.98)
inoise3_1_17 vss xip.n3_1 sin(0 3.4e-08 2.71053e+09 0 0 22.28)
inoise3_1_18 vss xip.n3_1 sin(0 3.4e-08 2.95126e+09 0 0 47.43)
inoise3_1_19 vss xip.n3_1 sin(0 3.4e-08 3.05068e+09 0 0 204.78)
inoise3_1_20 vss xip.n3_1 sin(0 3.4e-08 3.17118e+09 0 0 145.64)
inoise3_1_21 vss xip.n3_1 sin(0 3.4e-08 3.38847e+09 0 0 40.07)
inoise3_1_22 vss xip.n3_1 sin(0 3.4e-08 3.46702e+09 0 0 330.24)
inoise3_1_23 vss xip.n3_1 sin(0 3.4e-08 3.64061e+09 0 0 269.60)
inoise3_1_24 vss xip.n3_1 sin(0 3.4e-08 3.78782e+09 0 0 204.44)
inoise3_1_25 vss xip.n3_1 sin(0 3.4e-08 3.92013e+09 0 0 305.78)
inoise3_1_26 vss xip.n3_1 sin(0 3.4e-08 4.07096e+09 0 0 159.87)
inoise3_1_27 vss xip.n3_1 sin(0 3.4e-08 4.33655e+09 0 0 315.20)
inoise3_1_28 vss xip.n3_1 sin(0 3.4e-08 4.41159e+09 0 0 50.14)
inoise3_1_29 vss xip.n3_1 sin(0 3.4e-08 4.65334e+09 0 0 240.31)
inoise3_1_30 vss xip.n3_1 sin(0 3.4e-08 4.71472e+09 0 0 121.09)
inoise3_1_31 vss xip.n3_1 sin(0 3.4e-08 4.86096e+09 0 0 359.30)
inoise3_2_0 vss xip.n3_2 sin(0 3.4e-08 4.005e+07 0 0 358.77)
inoise3_2_1 vss xip.n3_2 sin(0 3.4e-08 3.01982e+08 0 0 236.87)
inoise3_2_2 vss xip.n3_2 sin(0 3.4e-08 4.12692e+08 0 0 102.01)
inoise3_2_3 vss xip.n3_2 sin(0 3.4e-08 5.28171e+08 0 0 53.52)
inoise3_2_4 vss xip.n3_2 sin(0 3.4e-08 6.79495e+08 0 0 69.56)
inoise3_2_5 vss xip.n3_2 sin(0 3.4e-08 8.76995e+08 0 0 300.24)
inoise3_2_6 vss xip.n3_2 sin(0 3.4e-08 9.80599e+08 0 0 283.85)
inoise3_2_7 vss xip.n3_2 sin(0 3.4e-08 1.23878e+09 0 0 41.21)
inoise3_2_8 vss xip.n3_2 sin(0 3.4e-08 1.3148e+09 0 0 47.23)
inoise3_2_9 vss xip.n3_2 sin(0 3.4e-08 1.50189e+09 0 0 277.99)
inoise3_2_10 vss xip.n3_2 sin(0 3.4e-08 1.70727e+09 0 0 21.42)
inoise3_2_11 vss xip.n3_2 sin(0 3.4e-08 1.74085e+09 0 0 101.94)
inoise3_2_12 vss xip.n3_2 sin(0 3.4e-08 1.95948e+09 0 0 355.43)
inoise3_2_13 vss xip.n3_2 sin(0 3.4e-08 2.09983e+09 0 0 165.07)
inoise3_2_14 vss xip.n3_2 sin(0 3.4e-08 2.22318e+09 0 0 243.12)
inoise3_2_15 vss xip.n3_2 sin(0 3.4e-08 2.35234e+09 0 0 32.17)
inoise3_2_16 vss xip.n3_2 sin(0 3.4e-08 2.57316e+09 0 0 300.64)
inoise3_2_17 vss xip.n3_2 sin(0 3.4e-08 2.78783e+09 0 0 40.32)
inoise3_2_18 vss xip.n3_2 sin(0 3.4e-08 2.96646e+09 0 0 28.93)
inoise3_2_19 vss xip.n3_2 sin(0 3.4e-08 2.98162e+09 0 0 357.76)
inoise3_2_20 vss xip.n3_2 sin(0 3.4e-08 3.26917e+09 0 0 148.54)
inoise3_2_21 vss xip.n3_2 sin(0 3.4e-08 3.33278e+09 0 0 202.10)
inoise3_2_22 vss xip.n3_2 sin(0 3.4e-08 3.57522e+09 0 0 175.72)
inoise3_2_23 vss xip.n3_2 sin(0 3.4e-08 3.6322e+09 0 0 92.38)
inoise3_2_24 vss xip.n3_2 sin(0 3.4e-08 3.87622e+09 0 0 331.08)
inoise3_2_25 vss xip.n3_2 sin(0 3.4e-08 4.05497e+09 0 0 107.00)
inoise3_2_26 vss xip.n3_2 sin(0 3.4e-08 4.1186e+09 0 0 12.10)
inoise3_2_27 vss xip.n3_2 sin(0 3.4e-08 4.36212e+09 0 0 87.01)
inoise3_2_28 vss xip.n3_2 sin(0 3.4e-08 4.49084e+09 0 0 144.92)
inoise3_2_29 vss xip.n3_2 sin(0 3.4e-08 4.65266e+09 0 0 109.90)
inoise3_2_30 vss xip.n3_2 sin(0 3.4e-08 4.76664e+09 0 0 0.64)
inoise3_2_31 vss xip.n3_2 sin(0 3.4e-08 4.99143e+09 0 0 132.67)
inoise3_3_0 vss xip.n3_3 sin(0 3.4e-08 2.2724e+07 0 0 319.94)
inoise3_3_1 vss xip.n3_3 sin(0 3.4e-08 2.46862e+08 0 0 287.31)
inoise3_3_2 vss xip.n3_3 sin(0 3.4e-08 4.60539e+08 0 0 138.93)
inoise3_3_3 vss xip.n3_3 sin(0 3.4e-08 4.80299e+08 0 0 260.07)
inoise3_3_4 vss xip.n3_3 sin(0 3.4e-08 7.06777e+08 0 0 66.99)
inoise3_3_5 vss xip.n3_3 sin(0 3.4e-08 8.3547e+08 0 0 101.06)
inoise3_3_6 vss xip.n3_3 sin(0 3.4e-08 1.06681e+09 0 0 143.69)
inoise3_3_7 vss xip.n3_3 sin(0 3.4e-08 1.23763e+09 0 0 17.90)
inoise3_3_8 vss xip.n3_3 sin(0 3.4e-08 1.2799e+09 0 0 152.78)
inoise3_3_9 vss xip.n3_3 sin(0 3.4e-08 1.49527e+09 0 0 41.90)
inoise3_3_10 vss xip.n3_3 sin(0 3.4e-08 1.58425e+09 0 0 268.10)
inoise3_3_11 vss xip.n3_3 sin(0 3.4e-08 1.85307e+09 0 0 137.12)
inoise3_3_12 vss xip.n3_3 sin(0 3.4e-08 1.95836e+09 0 0 210.81)
inoise3_3_13 vss xip.n3_3 sin(0 3.4e-08 2.0624e+09 0 0 105.25)
inoise3_3_14 vss xip.n3_3 sin(0 3.4e-08 2.20757e+09 0 0 85.03)
inoise3_3_15 vss xip.n3_3 sin(0 3.4e-08 2.48194e+09 0 0 208.71)
inoise3_3_16 vss xip.n3_3 sin(0 3.4e-08 2.65338e+09 0 0 119.34)
inoise3_3_17 vss xip.n3_3 sin(0 3.4e-08 2.66431e+09 0 0 200.86)
inoise3_3_18 vss xip.n3_3 sin(0 3.4e-08 2.86317e+09 0 0 63.01)
inoise3_3_19 vss xip.n3_3 sin(0 3.4e-08 3.06112e+09 0 0 71.34)
inoise3_3_20 vss xip.n3_3 sin(0 3.4e-08 3.19158e+09 0 0 122.15)
inoise3_3_21 vss xip.n3_3 sin(0 3.4e-08 3.39305e+09 0 0 36.72)
inoise3_3_22 vss xip.n3_3 sin(0 3.4e-08 3.50798e+09 0 0 102.09)
inoise3_3_23 vss xip.n3_3 sin(0 3.4e-08 3.71068e+09 0 0 232.73)
inoise3_3_24 vss xip.n3_3 sin(0 3.4e-08 3.84844e+09 0 0 144.67)
inoise3_3_25 vss xip.n3_3 sin(0 3.4e-08 3.9794e+09 0 0 85.26)
inoise3_3_26 vss xip.n3_3 sin(0 3.4e-08 4.0794e+09 0 0 121.44)
inoise3_3_27 vss xip.n3_3 sin(0 3.4e-08 4.33633e+09 0 0 36.50)
inoise3_3_28 vss xip.n3_3 sin(0 3.4e-08 4.42618e+09 0 0 277.00)
inoise3_3_29 vss xip.n3_3 sin(0 3.4e-08 4.65705e+09 0 0 3.29)
inoise3_3_30 vss xip.n3_3 sin(0 3.4e-08 4.76268e+09 0 0 247.43)
inoise3_3_31 vss xip.n3_3 sin(0 3.4e-08 4.87781e+09 0 0 107.49)
inoise3_4_0 vss xip.n3_4 sin(0 3.4e-08 6.55508e+07 0 0 244.13)
inoise3_4_1 vss xip.n3_4 sin(0 3.4e-08 2.74164e+08 0 0 213.46)
inoise3_4_2 vss xip.n3_4 sin(0 3.4e-08 3.67104e+08 0 0 131.84)
inoise3_4_3 vss xip.n3_4 sin(0 3.4e-08 4.81828e+08 0 0 341.32)
inoise3_4_4 vss xip.n3_4 sin(0 3.4e-08 7.28809e+08 0 0 5.67)
inoise3_4_5 vss xip.n3_4 sin(0 3.4e-08 9.29506e+08 0 0 91.72)
inoise3_4_6 vss xip.n3_4 sin(0 3.4e-08 1.05622e+09 0 0 183.19)
inoise3_4_7 vss xip.n3_4 sin(0 3.4e-08 1.11162e+09 0 0 315.86)
inoise3_4_8 vss xip.n3_4 sin(0 3.4e-08 1.32615e+09 0 0 264.35)
inoise3_4_9 vss xip.n3_4 sin(0 3.4e-08 1.53379e+09 0 0 151.93)
inoise3_4_10 vss xip.n3_4 sin(0 3.4e-08 1.62328e+09 0 0 325.44)
inoise3_4_11 vss xip.n3_4 sin(0 3.4e-08 1.80885e+09 0 0 187.55)
inoise3_4_12 vss xip.n3_4 sin(0 3.4e-08 1.932e+09 0 0 23.31)
inoise3_4_13 vss xip.n3_4 sin(0 3.4e-08 2.09346e+09 0 0 319.83)
inoise3_4_14 vss xip.n3_4 sin(0 3.4e-08 2.21312e+09 0 0 358.35)
inoise3_4_15 vss xip.n3_4 sin(0 3.4e-08 2.36018e+09 0 0 297.77)
inoise3_4_16 vss xip.n3_4 sin(0 3.4e-08 2.59166e+09 0 0 337.51)
inoise3_4_17 vss xip.n3_4 sin(0 3.4e-08 2.69458e+09 0 0 336.09)
inoise3_4_18 vss xip.n3_4 sin(0 3.4e-08 2.89784e+09 0 0 15.75)
inoise3_4_19 vss xip.n3_4 sin(0 3.4e-08 3.00398e+09 0 0 143.44)
inoise3_4_20 vss xip.n3_4 sin(0 3.4e-08 3.23458e+09 0 0 338.67)
inoise3_4_21 vss xip.n3_4 sin(0 3.4e-08 3.34327e+09 0 0 182.66)
inoise3_4_22 vss xip.n3_4 sin(0 3.4e-08 3.50907e+09 0 0 246.09)
inoise3_4_23 vss xip.n3_4 sin(0 3.4e-08 3.71189e+09 0 0 6.45)
inoise3_4_24 vss xip.n3_4 sin(0 3.4e-08 3.86217e+09 0 0 272.96)
inoise3_4_25 vss xip.n3_4 sin(0 3.4e-08 4.02052e+09 0 0 28.14)
inoise3_4_26 vss xip.n3_4 sin(0 3.4e-08 4.16901e+09 0 0 13.61)
inoise3_4_27 vss xip.n3_4 sin(0 3.4e-08 4.31241e+09 0 0 215.46)
inoise3_4_28 vss xip.n3_4 sin(0 3.4e-08 4.42699e+09 0 0 311.09)
inoise3_4_29 vss xip.n3_4 sin(0 3.4e-08 4.57888e+09 0 0 40.73)
inoise3_4_30 vss xip.n3_4 sin(0 3.4e-08 4.76782e+09 0 0 71.02)
inoise3_4_31 vss xip.n3_4 sin(0 3.4e-08 4.96472e+09 0 0 78.66)
