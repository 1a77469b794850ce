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
     - One inverter with 4 fF on each output. Edges are half-cosines on the analytic cosine, the measured boost edge that of a tank at fpc. PHI and PHIB swing phi_swing_min_pct of VDD about VDD/2, and A swings from rail to rail.
     - setup_ps and hold_ps, each the larger over both data values, found by bisecting the data edge's offset from the clock edge nine times after checking both ends. A step passes where the cell stores !A at full rail with at most 10 percent more delay than with settled data. delay_ps is the clock-to-output delay with settled data, and stage_slack_ps is half a period less delay_ps and setup_ps.
   * - inv_hold_race
     - The chain of inv_swing on its clocks (phi_swing_min_pct of VDD), with phb shifted against phi.
     - margin_ps: the smaller of the skews, phb late and phb early, at which a judged stage first stores a wrong bit (bisected seven times up to 300 ps), less skew_ps. Late phb makes each phase-b load close after its driver has begun to recover, and early phb does the same to the phase-a loads.
   * - inv_evaluate_current
     - One inverter on full-swing sinusoidal clocks at fpc with the data of inv_swing and 4 fF loads. The pair loses more charge at full swing than at the tank's smallest swing, so the rows are held at full swing.
     - phi_ua_per_um and phib_ua_per_um: the mean current of each clock source over cycles 4 to 19, per um of boost NMOS or PMOS width (both devices of the pair, widths from cells/sizes.toml). Over whole cycles a clock's capacitive charge returns, so this is the charge that does not.

The evaluate current is defined over whole cycles because the current at the crest of evaluate is mostly coupling current. On the single-finger cell, with the clocks held at the crest, the pair conducted only about 8 pA per um at the typical corner, since the outputs settle within about 0.1 V of each other near VDDP. The held-clock run has not been repeated on the 2/2/3/2/2 cell, but the rating study's held phases find no conduction through it even at the fast corner and V_C = 0.40 V (Logic-stage study, Evaluate and boost loss at the fast corner). The whole-cycle figure also holds the part of each output's swing that moves between the clocks and VDDP or VSSP, so it bounds the pair's evaluate current from above for the inputs it is given. Inputs that move as in a chain lose more (Clock charge below).

Results
-------

From the signoff run of the main job in a clean-clone ``bash .ci/run`` on commit 32a5223, with the views of the chosen cell (2/2/3/2/2 fingers, the tree and footer at 0.24 um and the boost NMOS at 0.18 um; values in build/signoff/boost/spec/values.csv, logs beside it). The wrong bits are those of each chain's 64 judged samples.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - typical
     - slow
   * - boost_high
     - at least 90 %
     - 93.6 %
     - 6.3 % (fails, 16 wrong bits)
   * - boost_low
     - at most 10 %
     - 5.4 %
     - 91.9 % (fails)
   * - boost_high_floor
     - at least 90 %
     - 93.2 %
     - 6.0 % (fails, 24 wrong bits)
   * - boost_low_floor
     - at most 10 %
     - 5.6 %
     - 92.7 % (fails)
   * - stage_budget
     - at least 0 ps
     - 123.2 ps
     - -58.4 ps (fails)
   * - hold_race
     - at least 0 ps
     - 244.8 ps
     - none printed (fails, the chain stores wrong bits with no skew)
   * - evaluate_current
     - at most 1.5 uA per um
     - 0.002
     - 0.133
   * - evaluate_current_phib
     - at most 1.5 uA per um
     - 0.384
     - 0.392

The benches run at fpc = 0.5 GHz, and the committed cells rate 250 MHz at 125 C under the benches' conditions, and fail it cold (release:study:f_pc; Logic-stage study, Reference rating), so the swing rows are expected to fail at the slow corner. The study's extracted chain of the committed set passes only up to 300 MHz at V_C = 0.37 V and at 0.35 V there. At the typical corner both chains keep every bit, and every swing row is met there, at the corner's V_C and at vc_floor. The earlier 0.13 um cell reached only 85.5 and 73.0 percent high at typical.

The setup, hold and race decks ran their clocks from rail to rail until commit b08dcbe. There the 0.13 um cell's stage_budget gave 178.9 and 88.1 ps and its hold_race 249.5 and 87.8 ps, and both passed at the slow corner only on the larger swing (design review, row 51). At the tank's smallest swing the boost edge is slower, the budget at the slow corner is 58 ps short with the chosen cell, and the race chain at the slow corner stores wrong bits before any skew is applied, as the swing chain does. Both rows stand on signoff/pending with the rating.

stage_budget takes the data as a sharp edge with a whole settled evaluate before it, so even where it passes it is no proof that a pipeline works at speed. The swing and race rows are the ones that show it.

Both evaluate-current rows pass with room. With its 0.18 um boost NMOS the chosen cell takes almost nothing net from PHI at the typical corner (0.002 uA per um) and 0.133 at slow, against 0.39 and 0.47 for the 0.13 um cell. The chain of the rating study loses more clock charge than this bench reads (Clock charge below), but its figure would pass as well. On the single-finger cell, at V_C = 0.60 V, the bench gave 0.72 uA per um at the typical corner (``--at vc=0.6``), not the 15 uA per um that the plan's review estimated for that V_C. The review's figure assumed outputs that settle to VDDP and VSSP, which the clocked headers of this topology never allow. The run at 0.60 V has not been repeated on the 2/2/3/2/2 cell.

Clock charge
~~~~~~~~~~~~

The bench's inputs are static full-rail sources, so it never has both tree inputs near VDDP while the cell boosts, as a chain does when the driving stage evaluates. It therefore misses the charge that the clocks lose through the trees. For the earlier 0.13 um set at 500 MHz the bench read 0.46 to 0.76 of the net PHI charge per gate per cycle of the study's chain, and 0.73 to 0.98 of the PHIB charge, over the three corners, and this comparison has not been run on the chosen cell (bench-split-CORNER-vcVC-f0500-n22322 against split4-CORNER-vcVC-f0500-probe-n22322, build/clock_charge_split/summary-split-f0500.txt). The worst is the fast corner, with 1.58 fC against 3.43 fC on PHI. With the shared foot of the previous layout it missed the path through the foot altogether. The study's clock-charge check measures the chain figure instead (Logic-stage study, Clock charge per gate), and the bench stands as release:case:evaluate_bench. The chain's PHI charge is 3.4 to 3.7 fC per cycle, or 0.54 to 0.58 uA per um of boost NMOS width at 500 MHz, still within the evaluate_current limit.

Tests of the searches
---------------------

The searches and worst picks inside the setup, hold and hold-race decks run in ngspice's control language, so they are tested there. tests/test_bench_searches.py takes each deck as ``python3 -m ibel.benches`` writes it, puts a stand-in in place of the cells (tests/cases/bench/stand_in_cell.inc and stand_in_chain.inc, B-sources whose setup, hold, delays and tolerated skews the test sets) and runs the deck's own control code at the typical corner of the limits.

- Each pick of the larger of two values (the two outputs' delays, both data values' delay, setup and hold, and the late and early skews of the race) is run with the unequal values in both orders.
- A stage budget 0.5 ps short and a race margin 0.1 ps short of the rows' 0 ps give figures under the row, and 4 ps and 3 ps to spare give figures over it.
- A step whose delay grows 11 percent fails the 10 percent push-out, and one that grows 9 percent passes.
- Each of the four bracket ends, and data that fails even when settled, print no figure. So do outputs that never cross their delay level, and our bench-log reader then fails.
- In the race, equal outputs count as a wrong bit, and a chain that still works at 300 ps is given 300 ps.

Outputs that never crossed their delay level used to pass a step with a delay of 0, because a failed measure leaves no vector and the step went on with its starting value. Each crossing now starts at -1 and a step passes only where all three were found.

Second simulations
------------------

``make benchcheck`` (``python3 -m ibel.benchcheck``) runs after signoff in the main job and compares, at both corners, the figures that only the benches give with a second simulation.

- delay_ps against benches/char/boost_edge.sp, which drives the same cell from B-sources on the analytic cosine with the deck's clock edge, load and swing, within 5 percent or 2 ps of the slower output over both data values;
- setup_ps and hold_ps on the same deck, which must store both data values just past the bench's figure and fail at least one of them clearly short of it, with the margins of make crosscheck (5 percent, 2 ps or 3 percent of the delay past, 30 percent, a tenth of the delay or 20 ps short);
- the two clock currents against benches/char/evaluate_current.sp, which drives the same cell from B-sources on the analytic cosine and integrates each source's charge, within a factor of 1.2, with the sense of PHI's current checked apart. A clock's net charge is the small difference of large flows, so below 1 percent of the row's bound (0.015 uA per um) the two runs only agree that almost nothing flows, and there both must stay under that floor.

Before the decks took the limits' swing, the setup and hold figures were compared with the Liberty, whose clocks swing from rail to rail. The Liberty is still compared with its own second simulation by make crosscheck.

In the run of ``make benchcheck`` after the signoff run above (decks and logs in build/benchcheck/) all 12 comparisons pass. Setup and hold are given as the bench's figure and the outcome for A = 0 and A = 1 on the second deck just past it and clearly short of it.

.. list-table::
   :header-rows: 1

   * - figure
     - typical, bench
     - typical, second simulation
     - slow, bench
     - slow, second simulation
   * - delay_ps (ps)
     - 353.0
     - 353.4
     - 408.4
     - 408.8
   * - setup_ps (ps)
     - 523.8
     - both store at 550.0, neither at 366.7
     - 650.0
     - both store at 682.5, neither at 455.0
   * - hold_ps (ps)
     - -109.0
     - both store at -98.4, neither at -144.3
     - -86.1
     - both store at -73.9, neither at -127.0
   * - PHI current (uA per um)
     - 0.0019
     - 0.0006, both under the 0.015 floor
     - 0.133
     - 0.133
   * - PHIB current (uA per um)
     - 0.384
     - 0.384
     - 0.392
     - 0.392

Faults
------

Each fault is a patch in tests/faults whose first lines say that it is a deliberate test bug. Its build remakes the schematics, layouts and LEF of the patched copy, and never the committed Liberty. The figures are from the faults check of the same signoff run, which catches all five entries (logs in build/signoff/boost/faults/).

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
   * - inv_phi_swapped
     - PHI and PHIB exchanged inside boost_inv_1, in its schematic and layout alike
     - logic: the judged boost steps find the cell evaluating, 8 of 8 steps differ, with Y at 0.613 V where the model says 0 at the typical corner
   * - inv_vc_contact
     - the Via2 that ties the first VSSP column of the left-hand footer to the VSSP rail left out of boost_inv_1
     - lvs: that column is a net of its own, so the layout has 13 nets and 7 NMOS devices against 12 and 6 in the schematic, and foot0 and foot1 go unmatched
   * - inv_half_width
     - the boost pair at half width, 0.80 um in all and 0.40 um a finger, in cells/sizes.toml, so in both masters' schematics and layouts
     - arcs: leakage in the state A = 0, Y = 1 is 320.8 pW against Liberty's 496.2 pW at the typical corner
   * - inv_half_width_crosscheck
     - the same patch
     - make crosscheck, which prints FAIL on the delays (18 of 64 pass, Y rise of boost_inv_1 at typical 343.3 against 318.6 ps)

At the typical corner the swing bench would catch the halved width too: a clone at a267e6e with the patch applied gave boost_high 87.3 percent against 93.6 percent without it (``signoff sim signoff/boost.toml inv_swing``). The row already fails at the slow corner without the fault, so a fault entry on it would prove nothing until the rating is met, and the case stays listed as release:case:half_width_bench.
