* boost_inv_1_r, extracted by Magic
.subckt boost_inv_1_r A A_N Y Y_N PHI PHIB VDDP VSSP VDD VSS
X0 PHI Y_N Y VSS sg13_lv_nmos ad=0.18p pd=1.25u as=0.18p ps=1.25u w=0.8u l=0.18u pre_layout=0
X1 Y_N Y PHIB VDD sg13_lv_pmos ad=0.2p pd=1.3u as=0.2p ps=1.3u w=0.8u l=0.13u pre_layout=0
X2 Y_N PHIB VDDP VDD sg13_lv_pmos ad=0.2p pd=1.3u as=0.32p ps=2.4u w=0.8u l=0.13u pre_layout=0
X3 foot0 PHI VSSP VSS sg13_lv_nmos ad=0.156p pd=1.19u as=0.276p ps=2.29u w=0.8u l=0.24u pre_layout=0
X4 Y Y_N PHI VSS sg13_lv_nmos ad=0.18p pd=1.25u as=0.3p ps=2.35u w=0.8u l=0.18u pre_layout=0
X5 VSSP PHI foot1 VSS sg13_lv_nmos ad=0.276p pd=2.29u as=0.156p ps=1.19u w=0.8u l=0.24u pre_layout=0
X6 Y A foot0 VSS sg13_lv_nmos ad=78f pd=0.79u as=0.124p ps=1.19u w=0.4u l=0.24u pre_layout=0
X7 foot1 A_N Y_N VSS sg13_lv_nmos ad=0.124p pd=1.19u as=78f ps=0.79u w=0.4u l=0.24u pre_layout=0
X8 VDDP PHIB Y_N VDD sg13_lv_pmos ad=0.32p pd=2.4u as=0.2p ps=1.3u w=0.8u l=0.13u pre_layout=0
X9 foot0 PHI VSSP VSS sg13_lv_nmos ad=0.124p pd=1.19u as=0.156p ps=1.19u w=0.8u l=0.24u pre_layout=0
X10 VSSP PHI foot1 VSS sg13_lv_nmos ad=0.156p pd=1.19u as=0.124p ps=1.19u w=0.8u l=0.24u pre_layout=0
X11 Y_N Y PHI VSS sg13_lv_nmos ad=0.18p pd=1.25u as=0.18p ps=1.25u w=0.8u l=0.18u pre_layout=0
X12 Y PHIB VDDP VDD sg13_lv_pmos ad=0.2p pd=1.3u as=0.32p ps=2.4u w=0.8u l=0.13u pre_layout=0
X13 PHIB Y Y_N VDD sg13_lv_pmos ad=0.32p pd=2.4u as=0.2p ps=1.3u w=0.8u l=0.13u pre_layout=0
X14 Y Y_N PHIB VDD sg13_lv_pmos ad=0.2p pd=1.3u as=0.32p ps=2.4u w=0.8u l=0.13u pre_layout=0
X15 foot0 A Y VSS sg13_lv_nmos ad=0.138p pd=1.49u as=78f ps=0.79u w=0.4u l=0.24u pre_layout=0
X16 foot1 PHI VSSP VSS sg13_lv_nmos ad=0.156p pd=1.19u as=0.156p ps=1.19u w=0.8u l=0.24u pre_layout=0
X17 VDDP PHIB Y VDD sg13_lv_pmos ad=0.32p pd=2.4u as=0.2p ps=1.3u w=0.8u l=0.13u pre_layout=0
X18 PHI Y Y_N VSS sg13_lv_nmos ad=0.3p pd=2.35u as=0.18p ps=1.25u w=0.8u l=0.18u pre_layout=0
X19 Y_N A_N foot1 VSS sg13_lv_nmos ad=78f pd=0.79u as=0.138p ps=1.49u w=0.4u l=0.24u pre_layout=0
X20 PHIB Y_N Y VDD sg13_lv_pmos ad=0.2p pd=1.3u as=0.2p ps=1.3u w=0.8u l=0.13u pre_layout=0
X21 VSSP PHI foot0 VSS sg13_lv_nmos ad=0.156p pd=1.19u as=0.156p ps=1.19u w=0.8u l=0.24u pre_layout=0
Cw0 A PHI 2.5015e-16
Cw1 A PHIB 1.3002e-16
Cw2 A VDD 8.75e-17
Cw3 A VDDP 1.904e-17
Cw4 A VSS 3.8804e-16
Cw5 A VSSP 1.547e-16
Cw6 A Y 3.677e-17
Cw7 A Y_N 3.57e-18
Cw8 A foot0 1.8664e-16
Cw9 A_N PHI 2.5012e-16
Cw10 A_N PHIB 1.3002e-16
Cw11 A_N VDD 8.749e-17
Cw12 A_N VDDP 1.904e-17
Cw13 A_N VSS 3.8738e-16
Cw14 A_N VSSP 1.547e-16
Cw15 A_N Y 2.4e-18
Cw16 A_N Y_N 4.363e-17
Cw17 A_N foot1 1.867e-16
Cw18 PHI PHIB 8.9927e-16
Cw19 PHI VDD 4.6079e-16
Cw20 PHI VDDP 7.617e-16
Cw21 PHI VSS 7.8311e-16
Cw22 PHI VSSP 7.367e-17
Cw23 PHI Y 6.0674e-16
Cw24 PHI Y_N 6.3071e-16
Cw25 PHI foot0 6.0838e-16
Cw26 PHI foot1 6.0903e-16
Cw27 PHIB VDD 2.62994e-15
Cw28 PHIB VDDP 5.4303e-16
Cw29 PHIB VSS 3.151e-16
Cw30 PHIB VSSP 7.0328e-16
Cw31 PHIB Y 4.3468e-16
Cw32 PHIB Y_N 3.5924e-16
Cw33 PHIB foot0 3.1239e-16
Cw34 PHIB foot1 3.1268e-16
Cw35 VDD VDDP 4.3371e-16
Cw36 VDD VSS 5.8523e-16
Cw37 VDD VSSP 1.11e-17
Cw38 VDD Y 1.9848e-16
Cw39 VDD Y_N 1.5705e-16
Cw40 VDD foot0 2.275e-17
Cw41 VDD foot1 2.418e-17
Cw42 VDDP VSS 5.2811e-16
Cw43 VDDP VSSP 1.56e-18
Cw44 VDDP Y 2.528e-16
Cw45 VDDP Y_N 2.157e-16
Cw46 VDDP foot0 4.472e-17
Cw47 VDDP foot1 4.633e-17
Cw48 VSS VSSP 1.0656e-15
Cw49 VSS Y 3.0301e-16
Cw50 VSS Y_N 3.7408e-16
Cw51 VSS foot0 1.8662e-16
Cw52 VSS foot1 1.8369e-16
Cw53 VSSP Y 1.514e-17
Cw54 VSSP Y_N 1.564e-17
Cw55 VSSP foot0 2.3e-16
Cw56 VSSP foot1 2.3e-16
Cw57 Y Y_N 7.1056e-16
Cw58 Y foot0 4.3599e-16
Cw59 Y foot1 4.53e-18
Cw60 Y_N foot0 1.76e-18
Cw61 Y_N foot1 4.3952e-16
Cw62 foot0 foot1 2.77e-18
.ends boost_inv_1_r
