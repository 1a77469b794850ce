* Boost inverter chain on alternating clocks, schematic level
.include corner.inc
.include params.inc
.include cell.sp
.include stimulus.inc
.include measure.inc

* SUPPLIES
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd/2+vc/2}
VSSP vssp 0 {vdd/2-vc/2}

* POWER-CLOCKS
* The amplitude is swing, phi_swing_min_pct of VDD from the limits.
* Each chain stage has its own pair of sources so that its clock charge can
* be measured apart. Phase a has its trough at t = 0, phase b its crest.
VPHI0 phi0 0 sin({vdd/2} {swing} {freq} 0 0 -90)
VPHIB0 phib0 0 sin({vdd/2} {swing} {freq} 0 0 90)
VPHI1 phi1 0 sin({vdd/2} {swing} {freq} 0 0 90)
VPHIB1 phib1 0 sin({vdd/2} {swing} {freq} 0 0 -90)
VPHI2 phi2 0 sin({vdd/2} {swing} {freq} 0 0 -90)
VPHIB2 phib2 0 sin({vdd/2} {swing} {freq} 0 0 90)
VPHI3 phi3 0 sin({vdd/2} {swing} {freq} 0 0 90)
VPHIB3 phib3 0 sin({vdd/2} {swing} {freq} 0 0 -90)
VPHI4 phi4 0 sin({vdd/2} {swing} {freq} 0 0 -90)
VPHIB4 phib4 0 sin({vdd/2} {swing} {freq} 0 0 90)
VPHA pha 0 sin({vdd/2} {swing} {freq} 0 0 -90)
VPHB phb 0 sin({vdd/2} {swing} {freq} 0 0 90)

* CHAIN
* Stage 0 takes the ideal dual-rail data and turns it into a boosted output.
* Stages 1 to 4 are judged. Even stages run on phase a and odd stages on phase b.
X0 a0 a0n y0 y0n phi0 phib0 vddp vssp vdd 0 study_inv
X1 y0 y0n y1 y1n phi1 phib1 vddp vssp vdd 0 study_inv
X2 y1 y1n y2 y2n phi2 phib2 vddp vssp vdd 0 study_inv
X3 y2 y2n y3 y3n phi3 phib3 vddp vssp vdd 0 study_inv
X4 y3 y3n y4 y4n phi4 phib4 vddp vssp vdd 0 study_inv

* FAN-OUT LOADS
* Every output drives two gate inputs on the swapped clocks. These are the next
* stage and one load gate below, or two load gates for the last stage. The load
* gates' own outputs are left open.
XD0 y0 y0n d0 d0n phb pha vddp vssp vdd 0 study_inv
XD1 y1 y1n d1 d1n pha phb vddp vssp vdd 0 study_inv
XD2 y2 y2n d2 d2n phb pha vddp vssp vdd 0 study_inv
XD3 y3 y3n d3 d3n pha phb vddp vssp vdd 0 study_inv
XD4 y4 y4n d4 d4n phb pha vddp vssp vdd 0 study_inv
XE4 y4 y4n e4 e4n phb pha vddp vssp vdd 0 study_inv

* WIRE LOAD
CW0 y0 0 {c_wire}
CW0N y0n 0 {c_wire}
CW1 y1 0 {c_wire}
CW1N y1n 0 {c_wire}
CW2 y2 0 {c_wire}
CW2N y2n 0 {c_wire}
CW3 y3 0 {c_wire}
CW3N y3n 0 {c_wire}
CW4 y4 0 {c_wire}
CW4N y4n 0 {c_wire}

.tran {t_step} {t_stop} 0 {t_max}

.control
set num_threads=1
.endc
.end
