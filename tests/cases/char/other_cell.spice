* a netlist that holds no boost_inv_1, for the characteriser's tests
.subckt boost_inv_2 A A_N Y Y_N PHI PHIB VDDP VSSP VDD VSS
.ends boost_inv_2
