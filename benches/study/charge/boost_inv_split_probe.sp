* Study cell with one footer under each tree, a zero-volt source in every clock and V_C connection
.subckt study_inv A A_N Y Y_N PHI PHIB VDDP VSSP VDD VSS

* PROBES
* Each source's current is positive from the pin into the cell.
VGF PHI phi_gate 0
VSN PHI phi_source 0
VGH PHIB phib_gate 0
VSP PHIB phib_source 0
VCP VDDP vddp_source 0
VCN VSSP vssp_source 0

* LOGIC STAGE
XMH0 Y phib_gate vddp_source VDD sg13_lv_pmos w={w_header} l={l_header} ng={ng_header}
XMH1 Y_N phib_gate vddp_source VDD sg13_lv_pmos w={w_header} l={l_header} ng={ng_header}
XMT0 Y A foot0 VSS sg13_lv_nmos w={w_tree} l={l_tree} ng={ng_tree}
XMT1 Y_N A_N foot1 VSS sg13_lv_nmos w={w_tree} l={l_tree} ng={ng_tree}
XMF0 foot0 phi_gate vssp_source VSS sg13_lv_nmos w={w_footer} l={l_footer} ng={ng_footer}
XMF1 foot1 phi_gate vssp_source VSS sg13_lv_nmos w={w_footer} l={l_footer} ng={ng_footer}

* BOOST STAGE
XMBN0 Y Y_N phi_source VSS sg13_lv_nmos w={w_boost_n} l={l_boost_n} ng={ng_boost_n}
XMBN1 Y_N Y phi_source VSS sg13_lv_nmos w={w_boost_n} l={l_boost_n} ng={ng_boost_n}
XMBP0 Y Y_N phib_source VDD sg13_lv_pmos w={w_boost_p} l={l_boost_p} ng={ng_boost_p}
XMBP1 Y_N Y phib_source VDD sg13_lv_pmos w={w_boost_p} l={l_boost_p} ng={ng_boost_p}
.ends
