* V_C droop along the Metal3 VDDP and VSSP rails between two straps at fpc

* One strap period of a pair of rows. VDDP and VSSP run from one strap to the
* next as RC ladders of 16 equal sections, and both ends of each ladder join
* the same strap node, which then carries one period's current as every strap
* of a long row does. Every Boost site along the rails draws its logic-stage
* charge from VDDP and returns it to VSSP in the same cycle, all at once, as a
* triangle of vddp_charge with its peak at vddp_peak.
.param strap_pitch = 76.8         $ um, 160 sites
.param metal3_ohm_sq = 0.103      $ the kit's high-end figure; signoff's corners set their own
.param rail_width = 0.62          $ um
.param rail_af_per_um = 70        $ Metal3 to substrate, area and both edges
.param vddp_charge = 9.485f       $ per gate and cycle, the study's droop chain at slow
.param vddp_peak = 20.69u         $ per gate, the same chain
.param gate_pitch = 12            $ um, the 25 sites of boost_inv_1
.param rows = 2                   $ rows sharing each rail
.param tap_decap_p = 21f          $ boost_vctap_1, VDDP to VSS, its decoupling bench at slow
.param tap_decap_n = 15f          $ boost_vctap_1, VSSP to VDD, its decoupling bench at slow
.param landing_ohm = 6.67         $ three Via3 cuts of 20 ohm under each strap landing of boost_vctap_1
.param source_ohm = 1             $ V_C source and straps, each of VDDP and VSSP
.param block_gates = 45

* DERIVED
.param section_um = {strap_pitch / 16}
.param section_ohm = {metal3_ohm_sq / rail_width * section_um}
.param section_cap = {rail_af_per_um * 1e-18 * section_um}
.param pulse_base = {2 * vddp_charge / vddp_peak}
.param section_peak = {vddp_peak * rows * section_um / gate_pitch}
.param period_gates = {rows * strap_pitch / gate_pitch}
.param share = {block_gates / period_gates}

* SUPPLIES
* The source feeds block_gates gates drawing at once, so one period sees its
* output impedance multiplied by share. Each rail takes one tap cell from
* each row that shares it, and the strap reaches the rail through the Via3
* cuts of those cells' landings.
vvdd vdd 0 {vdd}
vvddp vddp_edge 0 {vdd / 2 + vc / 2}
vvssp vssp_edge 0 {vdd / 2 - vc / 2}
rsource_p vddp_edge strap_p {source_ohm * share}
rsource_n vssp_edge strap_n {source_ohm * share}
rlanding_p strap_p p0 {landing_ohm / rows}
rlanding_n strap_n n0 {landing_ohm / rows}
ctap_p p0 0 {rows * tap_decap_p}
ctap_n n0 vdd {rows * tap_decap_n}

* LOAD
* A unit triangle once a cycle with its peak on the crest of PHI, where the
* chain's gates draw, scaled into every node of the ladders.
vshape shape 0 pwl(0 0 {0.5 / fpc - pulse_base / 2} 0 {0.5 / fpc} 1 {0.5 / fpc + pulse_base / 2} 0 {1 / fpc} 0) r=0

.subckt rail_section pl pr nl nr shape
rp pl pr {section_ohm}
rn nl nr {section_ohm}
cp pr 0 {section_cap}
cn nr 0 {section_cap}
gload pr nr shape 0 {section_peak}
.ends

* RAILS
x1 p0 p1 n0 n1 shape rail_section
x2 p1 p2 n1 n2 shape rail_section
x3 p2 p3 n2 n3 shape rail_section
x4 p3 p4 n3 n4 shape rail_section
x5 p4 p5 n4 n5 shape rail_section
x6 p5 p6 n5 n6 shape rail_section
x7 p6 p7 n6 n7 shape rail_section
x8 p7 p8 n7 n8 shape rail_section
x9 p8 p9 n8 n9 shape rail_section
x10 p9 p10 n9 n10 shape rail_section
x11 p10 p11 n10 n11 shape rail_section
x12 p11 p12 n11 n12 shape rail_section
x13 p12 p13 n12 n13 shape rail_section
x14 p13 p14 n13 n14 shape rail_section
x15 p14 p15 n14 n15 shape rail_section
rp16 p15 p0 {section_ohm}
rn16 n15 n0 {section_ohm}
gload0 p0 n0 shape 0 {section_peak}

* MONITOR
* One inverter at the middle of the rails, on top of the modelled load, with
* data changing at the trough of its PHI. Its supply current is measured so
* that the hand check can add it.
vphi phi 0 sin({vdd / 2} {vdd / 2} {fpc} 0 0 -90)
vphib phib 0 sin({vdd / 2} {vdd / 2} {fpc} 0 0 90)
va a 0 pulse(0 {vdd} {1 / fpc} 50p 50p {2 / fpc - 50p} {4 / fpc})
va_n a_n 0 pulse({vdd} 0 {1 / fpc} 50p 50p {2 / fpc - 50p} {4 / fpc})
vmonitor_p p8 monitor_p 0
vmonitor_n monitor_n n8 0
xmonitor a a_n y y_n phi phib monitor_p monitor_n vdd 0 boost_inv_1
cy y 0 4f
cy_n y_n 0 4f

.option method=gear
.tran {0.002 / fpc} {12 / fpc} 0 {0.002 / fpc}

* JUDGING
* Cycles 4 to 11 at every node of both ladders. The drops between the strap
* and the middle of each rail are for the hand check.
.csparam period = {1 / fpc}
.control
run
let start = 4 * period
let stop = 12 * period
let vc_min_v = 1
let vc_max_v = 0
foreach node 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vc_here = v(p$node) - v(n$node)
  meas tran node_min_v min vc_here from = $&start to = $&stop
  meas tran node_max_v max vc_here from = $&start to = $&stop
  if node_min_v < vc_min_v
    let vc_min_v = node_min_v
  end
  if node_max_v > vc_max_v
    let vc_max_v = node_max_v
  end
end
print vc_min_v vc_max_v

let vddp_drop = v(p0) - v(p8)
let vssp_rise = v(n8) - v(n0)
meas tran vddp_drop_v max vddp_drop from = $&start to = $&stop
meas tran vssp_rise_v max vssp_rise from = $&start to = $&stop
meas tran vddp_mean_drop_v avg vddp_drop from = $&start to = $&stop
meas tran vssp_mean_rise_v avg vssp_rise from = $&start to = $&stop
meas tran monitor_vddp_mean_a avg i(vmonitor_p) from = $&start to = $&stop
meas tran monitor_vssp_mean_a avg i(vmonitor_n) from = $&start to = $&stop
.endc
.end
