* Boost latch stack with each branch over a footer of its own, Y = EN ? D : Y, the arrangement of boost_lat_1
.subckt study_lat_own D D_N EN EN_N Y Y_N PHI PHIB VDDP VSSP VDD VSS

* MUX STAGE
* Load branch D_N over EN on the left and EN over D on the right, hold branch
* EN_N over the stored rail.
* Every footer is one finger of the set's footer finger width, which the
* study's parameters give as the total width over ng_footer fingers.
XMH0 Y PHIB VDDP VDD sg13_lv_pmos w={w_header} l={l_header} ng={ng_header}
XMH1 Y_N PHIB VDDP VDD sg13_lv_pmos w={w_header} l={l_header} ng={ng_header}
XMT0 Y D_N load0 VSS sg13_lv_nmos w={w_tree} l={l_tree} ng={ng_tree}
XMT1 load0 EN foot0 VSS sg13_lv_nmos w={w_tree} l={l_tree} ng={ng_tree}
XMT2 Y EN_N hold0 VSS sg13_lv_nmos w={w_tree} l={l_tree} ng={ng_tree}
XMT3 hold0 Q_N foot4 VSS sg13_lv_nmos w={w_tree} l={l_tree} ng={ng_tree}
XMT4 Y_N EN load1 VSS sg13_lv_nmos w={w_tree} l={l_tree} ng={ng_tree}
XMT5 load1 D foot1 VSS sg13_lv_nmos w={w_tree} l={l_tree} ng={ng_tree}
XMT6 Y_N EN_N hold1 VSS sg13_lv_nmos w={w_tree} l={l_tree} ng={ng_tree}
XMT7 hold1 Q foot5 VSS sg13_lv_nmos w={w_tree} l={l_tree} ng={ng_tree}
XMF0 foot0 PHI VSSP VSS sg13_lv_nmos w={w_footer/ng_footer} l={l_footer} ng=1
XMF1 foot1 PHI VSSP VSS sg13_lv_nmos w={w_footer/ng_footer} l={l_footer} ng=1
XMF4 foot4 PHI VSSP VSS sg13_lv_nmos w={w_footer/ng_footer} l={l_footer} ng=1
XMF5 foot5 PHI VSSP VSS sg13_lv_nmos w={w_footer/ng_footer} l={l_footer} ng=1
XMBN0 Y Y_N PHI VSS sg13_lv_nmos w={w_boost_n} l={l_boost_n} ng={ng_boost_n}
XMBN1 Y_N Y PHI VSS sg13_lv_nmos w={w_boost_n} l={l_boost_n} ng={ng_boost_n}
XMBP0 Y Y_N PHIB VDD sg13_lv_pmos w={w_boost_p} l={l_boost_p} ng={ng_boost_p}
XMBP1 Y_N Y PHIB VDD sg13_lv_pmos w={w_boost_p} l={l_boost_p} ng={ng_boost_p}

* FEEDBACK BUFFER
* An inverter on the swapped clocks, Q pulled down by Y_N, so Q carries Y
* one half-cycle later, boosted while the mux evaluates.
XMH2 Q PHI VDDP VDD sg13_lv_pmos w={w_header} l={l_header} ng={ng_header}
XMH3 Q_N PHI VDDP VDD sg13_lv_pmos w={w_header} l={l_header} ng={ng_header}
XMT8 Q Y_N foot2 VSS sg13_lv_nmos w={w_tree} l={l_tree} ng={ng_tree}
XMT9 Q_N Y foot3 VSS sg13_lv_nmos w={w_tree} l={l_tree} ng={ng_tree}
XMF2 foot2 PHIB VSSP VSS sg13_lv_nmos w={w_footer/ng_footer} l={l_footer} ng=1
XMF3 foot3 PHIB VSSP VSS sg13_lv_nmos w={w_footer/ng_footer} l={l_footer} ng=1
XMBN2 Q Q_N PHIB VSS sg13_lv_nmos w={w_boost_n} l={l_boost_n} ng={ng_boost_n}
XMBN3 Q_N Q PHIB VSS sg13_lv_nmos w={w_boost_n} l={l_boost_n} ng={ng_boost_n}
XMBP2 Q Q_N PHI VDD sg13_lv_pmos w={w_boost_p} l={l_boost_p} ng={ng_boost_p}
XMBP3 Q_N Q PHI VDD sg13_lv_pmos w={w_boost_p} l={l_boost_p} ng={ng_boost_p}
.ends
