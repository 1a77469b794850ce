* Decoupling capacitance of boost_vctap_1 on VDDP and VSSP

* Each rail is driven on its own by a small signal at the operating point,
* with every other port held by a DC source, in its own copy of the cell. The
* capacitance is read at 1.6 GHz, 1 / (2 pi 100 ps), the time over which a
* phase's gates draw their logic-stage charge, so that the channel
* resistance of the decoupling devices counts against it.
.param f_draw = 1.6e9

vvdd vdd 0 {vdd}
vvddp_ac vddp_ac 0 dc {vdd / 2 + vc / 2} ac 1
vvssp vssp 0 {vdd / 2 - vc / 2}
xvddp vddp_ac vssp vdd 0 boost_vctap_1

vvddp vddp 0 {vdd / 2 + vc / 2}
vvssp_ac vssp_ac 0 dc {vdd / 2 - vc / 2} ac 1
xvssp vddp vssp_ac vdd 0 boost_vctap_1

.csparam f_draw = {f_draw}
.control
ac lin 1 $&f_draw $&f_draw
let vddp_decap_ff = -1e15 * imag(i(vvddp_ac)) / (2 * pi * f_draw)
let vssp_decap_ff = -1e15 * imag(i(vvssp_ac)) / (2 * pi * f_draw)
print vddp_decap_ff vssp_decap_ff
.endc
.end
