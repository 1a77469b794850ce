* Boost AND2 stack, Y = A & B, separate headers and one clocked footer under each tree
.subckt study_and2 A A_N B B_N Y Y_N PHI PHIB VDDP VSSP VDD VSS

* LOGIC STAGE
* Y falls through A_N or B_N in parallel, Y_N through A over B, so the
* two-high stack sets the speed whenever Y must rise.
XMH0 Y PHIB VDDP VDD sg13_lv_pmos w={w_header} l={l_header} ng={ng_header}
XMH1 Y_N PHIB VDDP VDD sg13_lv_pmos w={w_header} l={l_header} ng={ng_header}
XMT0 Y A_N foot0 VSS sg13_lv_nmos w={w_tree} l={l_tree} ng={ng_tree}
XMT1 Y B_N foot0 VSS sg13_lv_nmos w={w_tree} l={l_tree} ng={ng_tree}
XMT2 Y_N A stack VSS sg13_lv_nmos w={w_tree} l={l_tree} ng={ng_tree}
XMT3 stack B foot1 VSS sg13_lv_nmos w={w_tree} l={l_tree} ng={ng_tree}
XMF0 foot0 PHI VSSP VSS sg13_lv_nmos w={w_footer} l={l_footer} ng={ng_footer}
XMF1 foot1 PHI VSSP VSS sg13_lv_nmos w={w_footer} l={l_footer} ng={ng_footer}

* BOOST STAGE
XMBN0 Y Y_N PHI VSS sg13_lv_nmos w={w_boost_n} l={l_boost_n} ng={ng_boost_n}
XMBN1 Y_N Y PHI VSS sg13_lv_nmos w={w_boost_n} l={l_boost_n} ng={ng_boost_n}
XMBP0 Y Y_N PHIB VDD sg13_lv_pmos w={w_boost_p} l={l_boost_p} ng={ng_boost_p}
XMBP1 Y_N Y PHIB VDD sg13_lv_pmos w={w_boost_p} l={l_boost_p} ng={ng_boost_p}
.ends
