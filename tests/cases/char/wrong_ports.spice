* boost_inv_1 with a port missing, for the characteriser's tests
.subckt boost_inv_1 A A_N Y Y_N PHI PHIB VDDP VSSP VDD
X0 PHI Y_N Y VDD sg13_lv_nmos w=0.8u l=0.13u
.ends boost_inv_1
