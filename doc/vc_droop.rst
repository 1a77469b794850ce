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
     - vddp_charge
     - per corner, from VDDP to VSSP
     - the rating study's droop chain, below
   * - peak current per gate
     - vddp_peak
     - per corner
     - the same chain
   * - pulse
     - pulse_base
     - triangle of base 2 vddp_charge / vddp_peak on the crest of PHI
     - derived in the deck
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

The deck's own defaults for vddp_charge and vddp_peak are the slow corner's figures. The signoff configuration sets the typical and slow figures in the params of its two corners, next to metal3_ohm_sq, and signoff writes them after the deck so that they replace the defaults.

Draw per gate
-------------

The rating study runs, in its part droop (``python3 -m study.rating --part droop``), the extracted chain of the committed inverter masters at f_PC = 0.5 GHz with each corner's V_C, the clocks at 90 percent swing and phib 20 ps late. It records per cell and cycle the charge taken from VDDP (q_vddp_fc) and the greatest VDDP current of any judged cell (i_vddp_peak_ua).

A chain that fails does not switch every gate every cycle, and the committed cells fail at 0.5 GHz at the slow corner. Where the chain fails at f_PC the study therefore also runs it down to its highest passing frequency on the 50 MHz grid, and the bench takes the larger charge and the larger peak of the two runs. The charge per cycle grows as the frequency falls, because the header of the falling output fights its tree for the whole evaluate window, while the peak falls. Taking the larger of each overstates the draw of a gate that works at f_PC. The figures below are those of the chosen inverter (h2x80-f3x80-p2-L242418). The earlier 0.13 um cell drew 8.975 and 9.485 fC with peaks of 24.99 and 20.69 uA at typical and slow.

.. list-table::
   :header-rows: 1

   * - corner
     - vddp_charge
     - vddp_peak
     - pulse_base
     - chain at 0.5 GHz
   * - typical, V_C 0.38 V
     - 8.973 fC at 0.5 GHz (inv-tt-vc380-f0500-h2x80-f3x80-p2-L242418-ext)
     - 32.79 uA, the same run
     - 547.3 ps
     - passes, worst high 92.8 percent
   * - slow, V_C 0.37 V
     - 8.344 fC at 300 MHz (inv-ss-vc370-f0300-h2x80-f3x80-p2-L242418-ext), 4.727 fC at 0.5 GHz
     - 24.69 uA at 0.5 GHz (inv-ss-vc370-f0500-h2x80-f3x80-p2-L242418-ext)
     - 675.9 ps
     - fails, 22 wrong bits of 96 samples
   * - fast, V_C 0.39 V
     - 18.013 fC at 0.5 GHz (inv-ff-vc390-f0500-h2x80-f3x80-p2-L242418-ext)
     - 54.77 uA, the same run
     - 657.8 ps
     - passes

``python3 -m study.droop_inputs`` prints these figures with their runs, and with ``--check`` it fails when the typical or slow params of the signoff configuration differ from them by more than half the rounding step stated there (0.001 fC and 0.01 uA). ``make droopcheck`` runs that check in every CI run. A missing file or row, a failing chain with no passing run below it, or a value that is not a positive number fails the command.

The earlier bench drew 11 fC in a 380 ps triangle (57.9 uA) at both corners. The chosen cell's peaks are 0.43 to 0.95 of that, and its charge is 0.76 to 1.64 of it.

The rail's RC time constant over a period is below a picosecond, so the rails act as plain resistors and the peak current sets the droop. The source sees every strap period of the block at once, so in a one-period bench its output impedance is multiplied by the number of periods it feeds (block_gates over the gates in one period). Its drop at the peak is then 45 x vddp_peak x 1 ohm per rail, whatever the pitch. That is 1.48 mV at typical, 1.11 mV at slow and 2.46 mV at fast, and twice as much on V_C. The block draws 0.4 to 0.6 pC per cycle, and its tap decoupling at 76.8 um (about 0.14 pF per rail) would droop by volts on its own, so the source and the rails carry the pulse and the decoupling barely moves the figures.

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

Results at 76.8 um
------------------

The typical and slow figures are from the signoff run of the main job in the clean-clone ``bash .ci/run`` on commit 32a5223, with the params above (runs under build/signoff/boost/spec/vc_droop). The fast figures are from ``python3 -m study.droop_inputs --fast``, which runs the same deck once in build/droop_fast/fast_1p32V_m40C with the fast corner of the characterisation (mos_ff, res_bcs, cap_bcs, 1.32 V, -40 C, V_C 0.39 V), the study's fast draw and Metal3 at 0.073 ohm/sq, the low-end figure of the kit's Magic extraction rules. signoff does not judge the fast corner.

.. list-table::
   :header-rows: 1

   * - corner
     - vc_min_v
     - vc_max_v
     - vc_low (at least 0.35 V)
     - vc_high (at most 0.40 V)
   * - typical
     - 0.3724 V
     - 0.3801 V
     - met
     - met
   * - slow
     - 0.3642 V
     - 0.3701 V
     - met
     - met
   * - fast
     - 0.3778 V
     - 0.3902 V
     - met
     - met

With the fixed 11 fC triangle the main job's signoff run gave vc_min_v of 0.3673 V at typical and 0.3571 V at slow (clean-clone run of .ci/run at commit f9f0722), and with the earlier 0.13 um cell's draw 0.3742 and 0.3652 V. The slow corner now keeps 14.2 mV above the floor. The fast corner loses 12.2 mV of its 0.39 V and keeps 9.8 mV below the ceiling.

Sweep
-----

Runs of ``signoff sim signoff/boost.toml vc_droop -j 2 --at strap_pitch=19.2,38.4,76.8,153.6,307.2 --out build/droop_sweep_new`` on the extracted cells of commit a267e6e, with the chosen inverter's draw, the tap's landings and its decoupling. Each run is named CORNER_strap_pitch_P under build/droop_sweep_new/spec/vc_droop. The pitches are multiples of the 0.48 um site.

.. list-table::
   :header-rows: 1

   * - strap pitch
     - typical vc_min_v
     - typical vc_max_v
     - slow vc_min_v
     - slow vc_max_v
     - slow peak drop of VDDP
   * - 19.2 um
     - 0.3750 V
     - 0.3803 V
     - 0.3663 V
     - 0.3702 V
     - 0.053 mV
   * - 38.4 um
     - 0.3745 V
     - 0.3802 V
     - 0.3659 V
     - 0.3701 V
     - 0.17 mV
   * - 76.8 um
     - 0.3724 V
     - 0.3801 V
     - 0.3642 V
     - 0.3701 V
     - 0.59 mV
   * - 153.6 um
     - 0.3662 V
     - 0.3801 V
     - 0.3590 V
     - 0.3701 V
     - 2.18 mV
   * - 307.2 um
     - 0.3466 V (fails)
     - 0.3802 V
     - 0.3425 V (fails)
     - 0.3702 V
     - 8.37 mV

Below 40 um the source and the landings set the droop and the rails add almost nothing. The rail term grows with the square of the pitch and passes the source's at about 110 um. At 76.8 um the slow corner loses 5.8 mV of V_C, of which about 1.2 mV is rail droop, so twice the rail resistance, or twice the current through rails, landings and source together, still passes. 153.6 um would also pass at both corners, with 9.0 mV left at slow, and 307.2 um fails at both. We keep 76.8 um, the default of the bench, on which the block's straps are placed. vc_max_v stays within 0.2 mV of the source setting at every pitch, because the modelled load only draws.

Hand check
----------

Between two straps a rail with a uniform load j per unit length and a resistance r per unit length drops j r P^2 / 8 at its middle. ``python3 -m ibel.droopcheck`` (``make droopcheck``, after signoff) reads the parameters and figures of signoff's vc_droop runs and compares both rails at both corners. ``--runs`` points it at another folder of runs, and ``--corners`` names the runs in it.

- The peak drop is taken with j at the triangle's peak, 2 x vddp_peak per 12 um, within 20 percent. The monitor inverter is left out of the formula and now adds 11 to 19 percent at 76.8 um, so little of the share is left.
- The mean drop is taken with j at the mean, 2 x vddp_charge x fpc per 12 um, plus the monitor's mean current times r P / 4, within 5 percent. For the ladder this sum is exact, which also shows that the triangle carries vddp_charge at every corner.

A factor of two in either figure fails. The tests of the check cover a case just past each tolerance in both senses, each rail off alone, and missing or garbled parameters, figures and runs.

.. list-table::
   :header-rows: 1

   * - corner, 76.8 um
     - peak, bench (VDDP, VSSP)
     - peak, hand
     - mean, bench (VDDP, VSSP)
     - mean, hand (VDDP, VSSP)
   * - typical, r = 0.142 ohm/um
     - 0.514, 0.507 mV
     - 0.436 mV
     - 0.0945, 0.0943 mV
     - 0.0945, 0.0943 mV
   * - slow, r = 0.166 ohm/um
     - 0.494, 0.469 mV
     - 0.422 mV
     - 0.1074, 0.1064 mV
     - 0.1074, 0.1064 mV
   * - fast, r = 0.118 ohm/um
     - 0.688, 0.686 mV
     - 0.580 mV
     - 0.1262, 0.1266 mV
     - 0.1262, 0.1266 mV

The typical and slow rows are from ``python3 -m ibel.droopcheck --runs build/droop_new/spec/vc_droop`` (8 of 8 passed), and the fast row from ``--runs build/droop_fast --corners fast_1p32V_m40C`` (4 of 4 passed). At 19.2 um the monitor adds more than the rails and the peak check fails there (0.044 mV against 0.026 mV at the slow corner), so the check is meant for the bench's default pitch.

Not run
-------

- The sweep at the fast corner, and the fast corner with the low-end Via3 figure (5 ohm per cut in the kit's extraction rules), so the fast droop is overstated by its landings.
- A draw measured on a chain of the committed cells that works at 0.5 GHz at typical and slow, which does not exist. The larger of the two runs above stands in.

Not modelled
------------

- The series resistance of boost_vctap_1's MOS capacitors, and the Via2 and Metal2 of its stacks below the Metal3 rails. Its decoupling and its Via3 landings are in the bench.
- The rails continued over kit cells and fillers by the routed block's stripes, and their vias. Every site is taken as a Boost inverter on the same phase, which overstates the load of a real row.
- The coupling of the clock tracks and of the headers' and footers' gates into the rails, which lifts VDDP and drops VSSP at the boost edge. Nothing in the bench raises V_C, so vc_max_v only shows that the modelled load cannot push V_C past the ceiling. The raise from coupling and from a VDD droop through the tap decoupling (design review row 12) stays to be measured on the routed block.
- The Metal4 straps' own resistance and the path from the block edge, which are lumped into the source's 1 ohm, and the source's inductance and tolerance.
- The temperature coefficient of Metal3. The kit's extraction rules give no temperature dependence, so the slow corner takes the high-end 0.103 ohm/sq at 125 C. Because the margin at 76.8 um covers twice the rail droop, a rise of some tens of percent with temperature still passes.
- The charge that the bench returns to VSSP. The chain returns less of it there than it takes from VDDP (8.697 fC of 11.488 fC at typical and 300 MHz, inv-tt-vc380-f0300-h2x80-f3x80-p2-L131313-ext), and the bench returns all of it, which overstates the rise of VSSP.
- The different sizes of later cells (AND2, XOR2, the latch), whose draw is to be measured once they exist.
