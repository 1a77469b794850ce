* A cut-down extracted inverter, for the cross-check's netlist readers
.subckt boost_inv_1 A A_N Y Y_N PHI PHIB VDDP VSSP VDD VSS
X0 PHI Y_N Y VSS sg13_lv_nmos ad=0.156p pd=1.19u as=0.124p ps=1.19u w=0.8u l=0.13u pre_layout=0
X3 Y A foot VSS sg13_lv_nmos ad=0.124p pd=1.19u as=0.138p ps=1.49u w=0.4u l=0.13u pre_layout=0
X7 foot A_N Y_N VSS sg13_lv_nmos ad=0.124p pd=1.19u as=0.124p ps=1.19u w=0.4u l=0.13u pre_layout=0
Cw0 A A_N 3.0e-18
Cw1 A PHI 2.0e-17
Cw2 VDD A 1.0e-16
Cw3 PHI Y 4.0e-16
.ends boost_inv_1
