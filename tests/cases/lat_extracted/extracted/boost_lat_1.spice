* boost_lat_1, extracted by Magic
.subckt boost_lat_1 D D_N EN EN_N Y Y_N PHI PHIB VDDP VSSP VDD VSS
X0 PHIB q_n q VSS sg13_lv_nmos ad=0.18p pd=1.25u as=0.18p ps=1.25u w=0.8u l=0.18u pre_layout=0
X1 VSSP PHIB foot3 VSS sg13_lv_nmos ad=0.3p pd=2.35u as=0.13p ps=1.22u w=0.8u l=0.18u pre_layout=0
X2 PHI Y Y_N VSS sg13_lv_nmos ad=0.3p pd=2.35u as=0.18p ps=1.25u w=0.8u l=0.18u pre_layout=0
X3 Y_N Y PHIB VDD sg13_lv_pmos ad=0.2p pd=1.3u as=0.2p ps=1.3u w=0.8u l=0.13u pre_layout=0
X4 q q_n PHIB VSS sg13_lv_nmos ad=0.18p pd=1.25u as=0.3p ps=2.35u w=0.8u l=0.18u pre_layout=0
X5 q_n q PHI VDD sg13_lv_pmos ad=0.2p pd=1.3u as=0.2p ps=1.3u w=0.8u l=0.13u pre_layout=0
X6 VDDP PHI q_n VDD sg13_lv_pmos ad=0.32p pd=2.4u as=0.32p ps=2.4u w=0.8u l=0.13u pre_layout=0
X7 foot2 PHIB VSSP VSS sg13_lv_nmos ad=0.13p pd=1.22u as=0.3p ps=2.35u w=0.8u l=0.18u pre_layout=0
X8 q PHI VDDP VDD sg13_lv_pmos ad=0.32p pd=2.4u as=0.32p ps=2.4u w=0.8u l=0.13u pre_layout=0
X9 q Y_N foot2 VSS sg13_lv_nmos ad=0.138p pd=1.49u as=0.13p ps=1.22u w=0.4u l=0.24u pre_layout=0
X10 foot4 q_n hold0 VSS sg13_lv_nmos ad=0.13p pd=1.22u as=78f ps=0.79u w=0.4u l=0.24u pre_layout=0
X11 load1 EN Y_N VSS sg13_lv_nmos ad=78f pd=0.79u as=0.138p ps=1.49u w=0.4u l=0.24u pre_layout=0
X12 foot5 PHI VSSP VSS sg13_lv_nmos ad=0.13p pd=1.22u as=0.18p ps=1.25u w=0.8u l=0.18u pre_layout=0
X13 Y_N EN_N hold1 VSS sg13_lv_nmos ad=0.138p pd=1.49u as=78f ps=0.79u w=0.4u l=0.24u pre_layout=0
X14 Y Y_N PHI VSS sg13_lv_nmos ad=0.18p pd=1.25u as=0.3p ps=2.35u w=0.8u l=0.18u pre_layout=0
X15 PHI q q_n VDD sg13_lv_pmos ad=0.32p pd=2.4u as=0.2p ps=1.3u w=0.8u l=0.13u pre_layout=0
X16 hold1 q foot5 VSS sg13_lv_nmos ad=78f pd=0.79u as=0.13p ps=1.22u w=0.4u l=0.24u pre_layout=0
X17 q_n q PHIB VSS sg13_lv_nmos ad=0.18p pd=1.25u as=0.18p ps=1.25u w=0.8u l=0.18u pre_layout=0
X18 VSSP PHI foot4 VSS sg13_lv_nmos ad=0.18p pd=1.25u as=0.13p ps=1.22u w=0.8u l=0.18u pre_layout=0
X19 Y Y_N PHIB VDD sg13_lv_pmos ad=0.2p pd=1.3u as=0.32p ps=2.4u w=0.8u l=0.13u pre_layout=0
X20 PHIB Y Y_N VDD sg13_lv_pmos ad=0.32p pd=2.4u as=0.2p ps=1.3u w=0.8u l=0.13u pre_layout=0
X21 Y_N Y PHI VSS sg13_lv_nmos ad=0.18p pd=1.25u as=0.18p ps=1.25u w=0.8u l=0.18u pre_layout=0
X22 foot1 D load1 VSS sg13_lv_nmos ad=0.13p pd=1.22u as=78f ps=0.79u w=0.4u l=0.24u pre_layout=0
X23 q q_n PHI VDD sg13_lv_pmos ad=0.2p pd=1.3u as=0.32p ps=2.4u w=0.8u l=0.13u pre_layout=0
X24 Y EN load0 VSS sg13_lv_nmos ad=0.138p pd=1.49u as=78f ps=0.79u w=0.4u l=0.24u pre_layout=0
X25 PHI Y_N Y VSS sg13_lv_nmos ad=0.18p pd=1.25u as=0.18p ps=1.25u w=0.8u l=0.18u pre_layout=0
X26 VDDP PHIB Y_N VDD sg13_lv_pmos ad=0.32p pd=2.4u as=0.32p ps=2.4u w=0.8u l=0.13u pre_layout=0
X27 foot3 Y q_n VSS sg13_lv_nmos ad=0.13p pd=1.22u as=0.138p ps=1.49u w=0.4u l=0.24u pre_layout=0
X28 PHIB Y_N Y VDD sg13_lv_pmos ad=0.2p pd=1.3u as=0.2p ps=1.3u w=0.8u l=0.13u pre_layout=0
X29 hold0 EN_N Y VSS sg13_lv_nmos ad=78f pd=0.79u as=0.138p ps=1.49u w=0.4u l=0.24u pre_layout=0
X30 PHIB q q_n VSS sg13_lv_nmos ad=0.3p pd=2.35u as=0.18p ps=1.25u w=0.8u l=0.18u pre_layout=0
X31 Y PHIB VDDP VDD sg13_lv_pmos ad=0.32p pd=2.4u as=0.32p ps=2.4u w=0.8u l=0.13u pre_layout=0
X32 foot0 PHI VSSP VSS sg13_lv_nmos ad=0.13p pd=1.22u as=0.18p ps=1.25u w=0.8u l=0.18u pre_layout=0
X33 load0 D_N foot0 VSS sg13_lv_nmos ad=78f pd=0.79u as=0.13p ps=1.22u w=0.4u l=0.24u pre_layout=0
X34 VSSP PHI foot1 VSS sg13_lv_nmos ad=0.18p pd=1.25u as=0.13p ps=1.22u w=0.8u l=0.18u pre_layout=0
X35 PHI q_n q VDD sg13_lv_pmos ad=0.2p pd=1.3u as=0.2p ps=1.3u w=0.8u l=0.13u pre_layout=0
Cw0 D EN 5.251e-17
Cw1 D EN_N 1.499e-16
Cw2 D PHI 4.602e-17
Cw3 D VDD 5.95e-18
Cw4 D VSS 2.96e-16
Cw5 D VSSP 7.971e-17
Cw6 D Y_N 6.6048e-16
Cw7 D foot1 7.376e-17
Cw8 D foot5 6.991e-17
Cw9 D hold1 6.552e-17
Cw10 D load1 4.09e-18
Cw11 D q 1.565e-17
Cw12 D q_n 1.259e-17
Cw13 D_N EN 1.841e-16
Cw14 D_N EN_N 1.826e-17
Cw15 D_N PHI 4.588e-16
Cw16 D_N PHIB 8.47e-18
Cw17 D_N VDD 1.429e-17
Cw18 D_N VSS 3.0088e-16
Cw19 D_N VSSP 8.262e-17
Cw20 D_N Y 1.27e-16
Cw21 D_N foot0 7.376e-17
Cw22 D_N foot4 6.991e-17
Cw23 D_N hold0 6.552e-17
Cw24 D_N load0 4.09e-18
Cw25 D_N q_n 3.755e-17
Cw26 EN EN_N 1.74933e-15
Cw27 EN PHI 2.36097e-15
Cw28 EN PHIB 3.0712e-16
Cw29 EN VDD 3.126e-17
Cw30 EN VDDP 6.51e-18
Cw31 EN VSS 3.8865e-16
Cw32 EN VSSP 1.395e-17
Cw33 EN Y 2.9231e-16
Cw34 EN Y_N 3.2528e-16
Cw35 EN load0 2.632e-17
Cw36 EN load1 2.739e-17
Cw37 EN q 1.07e-18
Cw38 EN q_n 4.009e-17
Cw39 EN_N PHI 5.7703e-16
Cw40 EN_N PHIB 3.09035e-15
Cw41 EN_N VDD 3.2827e-16
Cw42 EN_N VDDP 2.068e-17
Cw43 EN_N VSS 3.8767e-16
Cw44 EN_N VSSP 1.254e-17
Cw45 EN_N Y 1.6049e-16
Cw46 EN_N Y_N 1.3284e-16
Cw47 EN_N hold0 4.22e-18
Cw48 EN_N hold1 3.95e-18
Cw49 EN_N q 1.8512e-16
Cw50 EN_N q_n 1.5266e-16
Cw51 PHI PHIB 1.14261e-15
Cw52 PHI VDD 2.08906e-15
Cw53 PHI VDDP 2.5691e-16
Cw54 PHI VSS 7.94e-16
Cw55 PHI VSSP 3.5788e-16
Cw56 PHI Y 1.97191e-15
Cw57 PHI Y_N 1.58319e-15
Cw58 PHI foot0 3.87e-18
Cw59 PHI foot1 3.77e-18
Cw60 PHI foot3 1.92e-18
Cw61 PHI foot4 4.24e-18
Cw62 PHI foot5 3.68e-18
Cw63 PHI hold0 1.34e-18
Cw64 PHI q 9.5356e-16
Cw65 PHI q_n 3.24986e-15
Cw66 PHIB VDD 3.14994e-15
Cw67 PHIB VDDP 5.3278e-16
Cw68 PHIB VSS 6.1185e-16
Cw69 PHIB VSSP 3.147e-17
Cw70 PHIB Y 3.93539e-15
Cw71 PHIB Y_N 6.3748e-16
Cw72 PHIB foot2 3.54e-18
Cw73 PHIB foot3 3.51e-18
Cw74 PHIB q 1.25962e-15
Cw75 PHIB q_n 9.6594e-16
Cw76 VDD VDDP 6.8427e-16
Cw77 VDD VSS 1.03767e-15
Cw78 VDD VSSP 1.105e-17
Cw79 VDD Y 4.224e-16
Cw80 VDD Y_N 2.0562e-16
Cw81 VDD q 4.4652e-16
Cw82 VDD q_n 2.4589e-16
Cw83 VDDP VSS 9.5337e-16
Cw84 VDDP VSSP 2.7e-18
Cw85 VDDP Y 3.2638e-15
Cw86 VDDP Y_N 1.1253e-16
Cw87 VDDP q 1.5571e-16
Cw88 VDDP q_n 9.907e-17
Cw89 VSS VSSP 1.65068e-15
Cw90 VSS Y 6.3362e-16
Cw91 VSS Y_N 7.8156e-16
Cw92 VSS foot0 3.969e-17
Cw93 VSS foot1 3.969e-17
Cw94 VSS foot2 3.969e-17
Cw95 VSS foot3 3.969e-17
Cw96 VSS foot4 3.969e-17
Cw97 VSS foot5 3.969e-17
Cw98 VSS hold0 3.956e-17
Cw99 VSS hold1 3.956e-17
Cw100 VSS load0 4.168e-17
Cw101 VSS load1 4.089e-17
Cw102 VSS q 4.0947e-16
Cw103 VSS q_n 5.4625e-16
Cw104 VSSP Y 1.0813e-16
Cw105 VSSP Y_N 1.1088e-16
Cw106 VSSP foot0 4.184e-17
Cw107 VSSP foot1 4.184e-17
Cw108 VSSP foot2 4.184e-17
Cw109 VSSP foot3 4.296e-17
Cw110 VSSP foot4 4.182e-17
Cw111 VSSP foot5 4.184e-17
Cw112 VSSP hold0 1.95e-18
Cw113 VSSP hold1 2.68e-18
Cw114 VSSP load0 2.67e-18
Cw115 VSSP load1 2.67e-18
Cw116 VSSP q 2.425e-17
Cw117 VSSP q_n 2.83647e-15
Cw118 Y Y_N 7.2374e-16
Cw119 Y foot0 2.71e-18
Cw120 Y foot3 7.398e-17
Cw121 Y hold0 4.038e-17
Cw122 Y load0 4.665e-17
Cw123 Y q 1.64e-17
Cw124 Y q_n 3.2212e-16
Cw125 Y_N foot1 3.34e-18
Cw126 Y_N foot2 7.386e-17
Cw127 Y_N foot5 3.39e-18
Cw128 Y_N hold1 4.044e-17
Cw129 Y_N load1 5.057e-17
Cw130 Y_N q 2.6499e-16
Cw131 Y_N q_n 5.812e-17
Cw132 foot0 load0 3.672e-17
Cw133 foot0 q_n 3.94e-18
Cw134 foot1 load1 3.672e-17
Cw135 foot1 q_n 3.32e-18
Cw136 foot2 q 4.155e-17
Cw137 foot2 q_n 3.32e-18
Cw138 foot3 q_n 4.211e-17
Cw139 foot4 hold0 3.672e-17
Cw140 foot4 q_n 1.319e-17
Cw141 foot5 hold1 3.672e-17
Cw142 foot5 q 3.95e-18
Cw143 foot5 q_n 3.32e-18
Cw144 hold0 q_n 1.035e-17
Cw145 hold1 q 3.95e-18
Cw146 hold1 q_n 2.99e-18
Cw147 load0 q_n 3.11e-18
Cw148 load1 q_n 2.99e-18
Cw149 q q_n 7.4054e-16
.ends boost_lat_1
