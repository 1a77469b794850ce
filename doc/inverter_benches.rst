Inverter benches and planted faults
===================================

The inverter's own benches hold the figures that signoff's cell checks do not judge: the boosted levels at f_PC, setup and hold against the boost edge, the hold race under clock skew and the clock current that does not return to the tank. signoff runs them at the typical and slow corners on the extracted netlists, and the limits are the specification's rows in signoff/boost.limits.toml. The decks are written by ``python3 -m ibel.benches`` (benches/inv_*.sp, generated and committed, and compared with a rebuild by signoff), and the chain they share is benches/inv_chain.inc.

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - circuit and stimulus
     - figures
   * - inv_swing
     - A chain of five inverters on alternating masters (boost_inv_1 on phase a, boost_inv_1_r on phase b), each output loaded by two gate inputs of the other phase and 2 fF of wire. Clocks are sinusoids at fpc with phi_swing_min_pct of VDD peak to peak. Stage 0 takes ideal data that is 1 in two cycles of every four. One chain runs at the corner's V_C and a second at vc_floor.
     - y_high_pct and y_low_pct (and the _floor pair): the lowest level of the output that should be high and the highest of the one that should be low, at the trough of each judged stage's own PHI, over stages 1 to 4 and cycles 4 to 19; wrong_bits counts samples with the outputs the wrong way round.
   * - inv_setup_hold
     - One inverter with 4 fF on each output. Edges are half-cosines on the analytic cosine, the measured boost edge that of a tank at fpc.
     - setup_ps and hold_ps, each the larger over both data values, found by bisecting the data edge's offset from the clock edge nine times after checking both ends. A step passes where the cell stores !A at full rail with at most 10 percent more delay than with settled data. delay_ps is the clock-to-output delay with settled data, and stage_slack_ps is half a period less delay_ps and setup_ps.
   * - inv_hold_race
     - The chain of inv_swing on full-swing clocks, with phb shifted against phi.
     - margin_ps: the smaller of the skews, phb late and phb early, at which a judged stage first stores a wrong bit (bisected seven times up to 300 ps), less skew_ps. Late phb makes each phase-b load close after its driver has begun to recover, and early phb does the same to the phase-a loads.
   * - inv_evaluate_current
     - One inverter on full-swing sinusoidal clocks at fpc with the data of inv_swing and 4 fF loads.
     - phi_ua_per_um and phib_ua_per_um: the mean current of each clock source over cycles 4 to 19, per um of boost NMOS or PMOS width (both devices of the pair, widths from cells/sizes.toml). Over whole cycles a clock's capacitive charge returns, so this is the charge that does not.

The evaluate current is defined over whole cycles because the current at the crest of evaluate is mostly coupling current. With the clocks held at the crest the pair conducts only about 8 pA per um at the typical corner, since the outputs settle within about 0.1 V of each other near VDDP. The whole-cycle figure also holds the part of each output's swing that moves between the clocks and VDDP or VSSP, so it bounds the pair's evaluate current from above.

Results
-------

From the signoff run of the main job on this commit (``make``, logs in build/signoff/boost/spec).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - typical
     - slow
   * - boost_high
     - at least 90 %
     - 55.4 % (fails)
     - 7.6 % (fails, wrong bits)
   * - boost_low
     - at most 10 %
     - 44.1 % (fails)
     - 88.9 % (fails, wrong bits)
   * - boost_high_floor
     - at least 90 %
     - 5.8 % (fails, wrong bits)
     - 7.6 % (fails, wrong bits)
   * - boost_low_floor
     - at most 10 %
     - 93.9 % (fails, wrong bits)
     - 88.6 % (fails, wrong bits)
   * - stage_budget
     - at least 0 ps
     - 185.7 ps
     - 39.2 ps
   * - hold_race
     - at least 0 ps
     - 52.7 ps
     - not measured: wrong bits with no skew
   * - evaluate_current
     - at most 1.5 uA per um
     - 0.83
     - 0.86
   * - evaluate_current_phib
     - at most 1.5 uA per um
     - 0.58
     - 0.58

The extracted inverter does not reach the rated 0.5 GHz. At the typical corner the chain keeps every bit, but in the cycles where the bit changes the outputs reach only about 55 percent of VDD at the middle of the boost with a 90 percent clock swing. With a full swing the same chain reaches 97.6 percent (``signoff sim signoff/boost.toml inv_swing --at phi_swing_min_pct=100``). At the slow corner, and at vc_floor at both corners, the chain stores wrong bits. This agrees with the extracted chain that the rating work reported failing above 350 MHz, and the rows stand on signoff/pending until that study widens the devices and balances the layout.

stage_budget passes at both corners, but it takes the data as a sharp edge with a whole settled evaluate before it. The chain at fpc fails where the budget says there is 39 ps to spare at the slow corner, so the budget is no proof that a pipeline works at speed. The swing and race rows are the ones that show it.

At V_C = 0.60 V the evaluate-current bench gives 0.72 uA per um at the typical corner (``--at vc=0.6``), not the 15 uA per um that the plan's review estimated for that V_C. The review's figure assumed outputs that settle to VDDP and VSSP, which the clocked headers of this topology never allow.

Second simulations
------------------

``make benchcheck`` (``python3 -m ibel.benchcheck``) runs after signoff in the main job and compares, at both corners, the figures that only the benches give with a second simulation.

- setup_ps and hold_ps against the characteriser's Liberty (a 20 ps grid at 3 fF), within 15 percent plus 20 ps for setup and 30 ps for hold;
- delay_ps against the slowest Liberty entry at the rated edge and 4 fF, within 5 percent or 2 ps;
- the two clock currents against benches/char/evaluate_current.sp, which drives the same cell from B-sources on the analytic cosine and integrates each source's charge, within a factor of 1.2, with the sense of PHI's current checked apart.

In the run on this commit all 12 comparisons pass. The setup is 424 ps in the bench against 420 ps in Liberty at the typical corner, and PHI's current is 0.825 against 0.825 uA per um.

Faults
------

Each fault is a patch in tests/faults whose first lines say that it is a deliberate test bug. Its build remakes the schematics, layouts and LEF of the patched copy, and never the committed Liberty.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
   * - inv_phi_swapped
     - PHI and PHIB exchanged inside boost_inv_1, in its schematic and layout alike
     - logic: the judged boost steps find the cell evaluating, with outputs near 0.7 V
   * - inv_vc_contact
     - the Via2 from the footer's source to the VSSP rail left out of boost_inv_1
     - lvs: the footer's source is a net of its own
   * - inv_half_width
     - the boost pair at 0.40 um in cells/sizes.toml, so in both masters' schematics and layouts
     - arcs: leakage in the state A = 0, Y = 1 is 76 pW against Liberty's 131 pW
   * - inv_half_width_crosscheck
     - the same patch
     - make crosscheck, which prints FAIL on the delays

The halved width is not caught by the swing bench, which fails with or without it, and it is listed as release:case:half_width_bench. Whether that bench would let the halved width pass once the rating is met has not been run.
