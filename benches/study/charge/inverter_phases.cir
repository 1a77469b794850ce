* Boost inverter with its clocks and inputs held at each phase of a cycle
.include corner.inc
.include params.inc
.include cell.sp

* SUPPLIES
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd/2+vc/2}
VSSP vssp 0 {vdd/2-vc/2}

* CLOCKS AND INPUTS
* Phase 0 is the trough of PHI, the middle of the boost half-cycle. The driver
* runs on the swapped clocks, so while this gate evaluates its inputs follow
* the clocks to full rail, and while this gate boosts they sit at the driver's
* header level, VDDP.
VPHASE phase 0 0
BPHI phi 0 v = {vdd/2} * (1 - cos(6.283185307179586 * v(phase)))
BPHIB phib 0 v = {vdd} - v(phi)
BA a 0 v = max(v(phi), {vdd/2+vc/2})
BAN a_n 0 v = min(v(phib), {vdd/2+vc/2})

X1 a a_n y y_n phi phib vddp vssp vdd 0 study_inv

.nodeset v(y)=0 v(y_n)={vdd}
.dc VPHASE 0 1 {1/phase_steps}

.control
set num_threads=1
run
set wr_singlescale
wrdata phases.txt v(phi) v(phib) i(v.x1.vgf) i(v.x1.vsn) i(v.x1.vgh) i(v.x1.vsp) i(v.x1.vcp) i(v.x1.vcn) v(y) v(y_n)
quit
.endc
.end
