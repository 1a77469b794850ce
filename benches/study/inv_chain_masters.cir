* Boost inverter chain on alternating masters, extracted netlists
.include corner.inc
.include params.inc
.include cells.sp
.include stimulus.inc
.include measure.inc

* SUPPLIES
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd/2+vc/2}
VSSP vssp 0 {vdd/2-vc/2}

* POWER-CLOCKS
* The amplitude is swing, phi_swing_min_pct of VDD from the limits.
* As in a block, net phi has its trough at t = 0 and net phib its crest, with
* phib late by the skew (phase_b). A stage on phase a is boost_inv_1 with PHI
* on phi. A stage on phase b is boost_inv_1_r, whose PHI pin is on phib and
* PHIB pin on phi. Each stage has its own pair of sources so that its clock
* charge can be measured apart.
VPHI0 phi0 0 sin({vdd/2} {swing} {freq} 0 0 -90)
VPHIB0 phib0 0 sin({vdd/2} {swing} {freq} 0 0 {phase_b})
VPHI1 phi1 0 sin({vdd/2} {swing} {freq} 0 0 {phase_b})
VPHIB1 phib1 0 sin({vdd/2} {swing} {freq} 0 0 -90)
VPHI2 phi2 0 sin({vdd/2} {swing} {freq} 0 0 -90)
VPHIB2 phib2 0 sin({vdd/2} {swing} {freq} 0 0 {phase_b})
VPHI3 phi3 0 sin({vdd/2} {swing} {freq} 0 0 {phase_b})
VPHIB3 phib3 0 sin({vdd/2} {swing} {freq} 0 0 -90)
VPHI4 phi4 0 sin({vdd/2} {swing} {freq} 0 0 -90)
VPHIB4 phib4 0 sin({vdd/2} {swing} {freq} 0 0 {phase_b})
VPHA pha 0 sin({vdd/2} {swing} {freq} 0 0 -90)
VPHB phb 0 sin({vdd/2} {swing} {freq} 0 0 {phase_b})

* CHAIN
X0 a0 a0n y0 y0n phi0 phib0 vddp vssp vdd 0 boost_inv_1
X1 y0 y0n y1 y1n phi1 phib1 vddp vssp vdd 0 boost_inv_1_r
X2 y1 y1n y2 y2n phi2 phib2 vddp vssp vdd 0 boost_inv_1
X3 y2 y2n y3 y3n phi3 phib3 vddp vssp vdd 0 boost_inv_1_r
X4 y3 y3n y4 y4n phi4 phib4 vddp vssp vdd 0 boost_inv_1

* FAN-OUT LOADS
* Each load gate runs on the phase after its driver, so it is the other master.
XD0 y0 y0n d0 d0n phb pha vddp vssp vdd 0 boost_inv_1_r
XD1 y1 y1n d1 d1n pha phb vddp vssp vdd 0 boost_inv_1
XD2 y2 y2n d2 d2n phb pha vddp vssp vdd 0 boost_inv_1_r
XD3 y3 y3n d3 d3n pha phb vddp vssp vdd 0 boost_inv_1
XD4 y4 y4n d4 d4n phb pha vddp vssp vdd 0 boost_inv_1_r
XE4 y4 y4n e4 e4n phb pha vddp vssp vdd 0 boost_inv_1_r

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
