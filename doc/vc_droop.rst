V_C droop and strap pitch
=========================

The logic stage of every Boost gate draws from VDDP and returns to VSSP, and all gates of a phase do so at once near the crest of their PHI. VDDP and VSSP are 0.62 um Metal3 rails tied together by vertical Metal4 straps landing on boost_vctap_1 cells, so V_C at a gate falls with the IR drop of both rails between it and the nearest strap, and with the drop across the V_C source. The bench benches/vc_droop.sp (hand-written) models one strap period and reports the lowest and highest V_C on it. signoff judges these figures against the rows vc_low (at least 0.35 V) and vc_high (at most 0.40 V) at the typical and slow corners. We set the strap pitch from it at 76.8 um (160 sites).

Model
-----

The bench holds one strap period of a pair of rows. Each rail is a ladder of 16 equal RC sections. Both ends of a ladder join the same strap node, which then carries one period's current, as does every strap of a long row. The midpoint of the period is the worst place.

.. list-table::
   :header-rows: 1

   * - quantity
     - parameter
     - value
     - source
   * - strap pitch
     - strap_pitch
     - 76.8 um (160 sites)
     - the sweep below
   * - Metal3 sheet resistance
     - metal3_ohm_sq
     - 0.088 ohm/sq typical, 0.103 ohm/sq slow
     - the kit's Magic extraction rules (typical and high-end styles), set per corner in the signoff configuration
   * - rail width
     - rail_width
     - 0.62 um
     - Cell layout, Row frame
   * - rail capacitance
     - rail_af_per_um
     - 70 aF/um to substrate
     - the kit's Metal3 area (11.99 aF/um2) and fringe (31.35 aF/um per edge) capacitance
   * - charge per gate and cycle
     - gate_charge
     - 11 fC, from VDDP to VSSP
     - chain figure of the clock-charge check, below
   * - pulse
     - pulse_base
     - triangle of 380 ps base (57.9 uA peak) on the crest of PHI
     - below
   * - gate density
     - gate_pitch, rows
     - one boost_inv_1 (12 um) per site on each of the two rows that share a rail
     - assumed, every site on one phase
   * - tap cell decoupling
     - tap_decap_p, tap_decap_n
     - 21 fF from VDDP to VSS and 15 fF from VSSP to VDD per tap cell, one tap per row at each strap
     - boost_vctap_1's decoupling bench at the slow corner (rows vctap_decap_vddp and vctap_decap_vssp)
   * - strap landing
     - landing_ohm
     - 6.67 ohm per landing (three Via3 cuts of 20 ohm, the tech LEF's figure), two landings in parallel on each shared rail
     - boost_vctap_1's layout
   * - V_C source
     - source_ohm, block_gates
     - 1 ohm on each of VDDP and VSSP, straps included, feeding 45 gates that draw at once
     - assumed, every gate of the PRBS7 block on one phase

The clock-charge check of the logic-stage study measures the charge that one gate of the inverter chain takes from VDDP per cycle: 10.87 fC at the typical corner and 6.43 fC at the slow one, with 8.95 and 4.26 fC returned to VSSP (split4-tt-vc380-f0500-probe-n22322, split4-ss-vc370-f0500-probe-n22322). We take 11 fC at both corners and return all of it to VSSP, which overstates the slow corner by a factor of 1.7. The same chain, rerun once outside the study's commands with the supply currents of stage 2 written out (an ad hoc run whose script is not committed), shows the draw as one pulse per cycle around the crest of PHI, 29.3 to 31.6 uA at its peak and 360 ps wide at half height at the typical corner, and 19.5 to 21.2 uA and about 300 ps at the slow corner. The bench's triangle carries the same charge in 190 ps at half height, so its 57.9 uA peak is 1.8 times the measured one and matches the 57 uA per gate of the IR budget (Boost-logic serial cells for SG13G2, Row and layout conventions).

The rail's RC time constant over a period is below a picosecond, so the rails act as plain resistors and the peak current sets the droop. The source sees every strap period of the block at once, so in a one-period bench its output impedance is multiplied by the number of periods it feeds (block_gates over the gates in one period). Its drop is then 45 x 57.9 uA x 1 ohm = 2.6 mV per rail at the peak, whatever the pitch, and 5.2 mV on V_C. The block draws 0.5 pC per cycle, and its tap decoupling at 76.8 um (about 0.14 pF per rail) would droop by volts on its own, so the source and the rails carry the pulse and the decoupling barely moves the figures.

One extracted boost_inv_1 sits at the middle of the rails on top of the modelled load, so that signoff runs the bench on a cell of the library. Its supply currents are measured for the hand check.

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - vc_min_v
     - the lowest VDDP minus VSSP at any node of the ladders over cycles 4 to 11
   * - vc_max_v
     - the highest over the same nodes and cycles
   * - vddp_drop_v, vssp_rise_v
     - the largest drop of VDDP and rise of VSSP from the strap to the middle of the rail
   * - vddp_mean_drop_v, vssp_mean_rise_v
     - the same, averaged over cycles 4 to 11
   * - monitor_vddp_mean_a, monitor_vssp_mean_a
     - the mean supply currents of the monitor inverter

Sweep
-----

Runs of ``signoff sim signoff/boost.toml vc_droop -j 6 --at strap_pitch=19.2,38.4,76.8,153.6,307.2 --out build/droop_sweep`` on the extracted cells. Each run is named CORNER_strap_pitch_P under build/droop_sweep/spec/vc_droop. The pitches are multiples of the 0.48 um site.

.. list-table::
   :header-rows: 1

   * - strap pitch
     - typical vc_min_v
     - typical vc_max_v
     - slow vc_min_v
     - slow vc_max_v
     - slow peak drop of VDDP
   * - 19.2 um
     - 0.3739 V
     - 0.3801 V
     - 0.3641 V
     - 0.3701 V
     - 0.09 mV
   * - 38.4 um
     - 0.3738 V
     - 0.3801 V
     - 0.3639 V
     - 0.3701 V
     - 0.33 mV
   * - 76.8 um
     - 0.3724 V
     - 0.3801 V
     - 0.3622 V
     - 0.3701 V
     - 1.25 mV
   * - 153.6 um
     - 0.3663 V
     - 0.3801 V
     - 0.3551 V
     - 0.3701 V
     - 4.86 mV
   * - 307.2 um
     - 0.3420 V (fails)
     - 0.3801 V
     - 0.3266 V (fails)
     - 0.3701 V
     - 19.1 mV

The sweep was run before the bench had the tap's landing resistance and its drawn decoupling (20 fF on both rails then). With both, the main job's signoff run at 76.8 um gives vc_min_v of 0.3673 V at typical and 0.3571 V at slow, and vc_max_v of 0.3801 and 0.3701 V (build/signoff/boost/spec/values.csv of the clean-clone run of .ci/run at commit f9f0722). The landings take another 5.1 mV of V_C at the slow corner, and the sweep was not repeated with them.

Below 40 um the source's 5.2 mV sets the droop and the rails add almost nothing. The rail term grows with the square of the pitch and passes the source's at about 120 um. We choose 76.8 um, the default of the bench. Without the landings it left 12.2 mV above the floor at the slow corner with 2.5 mV of rail droop on V_C, so twice the rail resistance, or twice the current through rails and source together, still passed. With the landings 7.1 mV remain, which twice the rail resistance still leaves but twice the current does not. At 153.6 um only 5.1 mV would be left, which a 2 ohm source would use up. vc_max_v stays within 0.2 mV of the source setting at every pitch, because the modelled load only draws.

Hand check
----------

Between two straps a rail with a uniform load j per unit length and a resistance r per unit length drops j r P^2 / 8 at its middle. ``python3 -m ibel.droopcheck`` (``make droopcheck``, after signoff) reads the parameters and figures of signoff's vc_droop runs and compares both rails at both corners:

- the peak drop with j at the triangle's peak, 2 x 57.9 uA per 12 um, within 20 percent. The monitor inverter is left out of the formula and adds 6 to 8 percent at 76.8 um.
- the mean drop with j at the mean, 2 x 11 fC x fpc per 12 um, plus the monitor's mean current times r P / 4, within 5 percent. For the ladder this sum is exact.

A factor of two in either figure fails. The tests of the check cover a case just past each tolerance in both senses, each rail off alone, and missing or garbled parameters, figures and runs.

.. list-table::
   :header-rows: 1

   * - corner, 76.8 um
     - peak, bench (VDDP, VSSP)
     - peak, hand
     - mean, bench (VDDP, VSSP)
     - mean, hand (VDDP, VSSP)
   * - typical, r = 0.142 ohm/um
     - 1.087, 1.080 mV
     - 1.010 mV
     - 0.1122, 0.1120 mV
     - 0.1122, 0.1120 mV
   * - slow, r = 0.166 ohm/um
     - 1.252, 1.227 mV
     - 1.182 mV
     - 0.1229, 0.1219 mV
     - 0.1229, 0.1219 mV

The figures are from the sweep runs typ_1p20V_25C_strap_pitch_76.8 and slow_1p08V_125C_strap_pitch_76.8, and signoff's own runs at the default pitch give the same. At 19.2 um the monitor adds more than the rails and the peak check fails there (0.092 mV against 0.074 mV at the slow corner), so the check is meant for the bench's default pitch.

Not modelled
------------

- The series resistance of boost_vctap_1's MOS capacitors, and the Via2 and Metal2 of its stacks below the Metal3 rails. Its decoupling and its Via3 landings are in the bench.
- The rails continued over kit cells and fillers by the routed block's stripes, and their vias. Every site is taken as a Boost inverter on the same phase, which overstates the load of a real row.
- The coupling of the clock tracks and of the headers' and footers' gates into the rails, which lifts VDDP and drops VSSP at the boost edge. Nothing in the bench raises V_C, so vc_max_v only shows that the modelled load cannot push V_C past the ceiling. The raise from coupling and from a VDD droop through the tap decoupling (design review row 12) stays to be measured on the routed block.
- The Metal4 straps' own resistance and the path from the block edge, which are lumped into the source's 1 ohm, and the source's inductance and tolerance.
- The temperature coefficient of Metal3. The kit's extraction rules give no temperature dependence, so the slow corner takes the high-end 0.103 ohm/sq at 125 C. Because the margin at 76.8 um covers twice the rail droop, a rise of some tens of percent with temperature still passes.
- The small reverse current that each gate returns to VDDP while PHI falls (about 3 uA per gate in the chain), and the different sizes of later cells (AND2, XOR2, the latch), whose charge per cycle is to be measured once they exist.
