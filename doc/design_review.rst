Design review
=============

The plan of the library was read for failure in ordinary operation, at limits and mode changes, and against its budgets. Each row below is a failing case found that way, with the fix taken into the plan and the test or run that covers it. A cover that does not exist yet says so and names the work that will build it, and its case stands on signoff/pending.

Rows 1 to 11 come from the first reading of the plan and rows 12 to 15 from a second reading of the plan and the specification. Rows 25 to 29 are the five cases that a reading of the changed operating point found in the rating work, and rows 30 and 31 come from the rating study itself. Rows 37 to 42 are the six cases of a fresh reading of the second rating push, covered by the rating and energy study of the three stacks. Rows 43 to 50 come from a separate reading of the requirements, the plan and the study's recommendation, done without the earlier rows, with hand calculation and three single-device operating points in ngspice. Rows 32 to 36 come from a separate reading of the requirements, the plan and the two notes that describe the changed inverter (Logic-stage study of the Boost inverter, and Cell layout), done without the earlier rows and without simulation. Rows 16 to 23 come from a separate reading of the requirements together with the plan as it stood after the first cell (the PRBS7 block rules and the cell layout note included), done without the earlier rows. Those cases were shown by hand calculation and reasoning, with one script that counted free Metal3 tracks, and no simulation.

Row 51 was found while the searches of the inverter benches were put under test, and measured with ``signoff sim`` on the committed cells. Rows 52 and 53 were found while the inverter was chosen and drawn at the specification's V_C.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 1
     - PHI and PHIB drawn as mirror images, so that the row a gate lands in sets its phase. About half the gates of a placed block would tie PHI to the phib stripe and short the tank.
     - serious
     - Two masters per clocked cell. NAME taps clock track 1 with PHI and NAME_r taps track 2. Every row carries phi on track 1 and phib on track 2, so the netlist chooses the phase and the placer is free.
     - Both inverter masters are drawn and pass drc, lvs and lef in signoff. ``python3 -m ibel.block.phases`` checks the block's netlist before OpenROAD reads it, and the block script checks the linked database again, with tests/test_block_phases.py holding netlists that break the rule. signoff's routed LVS passes on the test block (PRBS7 block rules, Block flow), and the same block with one boost_inv_1_r swapped for boost_inv_1 after routing fails it with phi and phib crossed.
   * - 2
     - One rated frequency per corner needs two inductors. A tank forced away from its own frequency swings PHI past both rails and crosses VDD/2 several times a period.
     - serious
     - One f_PC for every corner, met at the slow corner with 20 percent margin. L is sized at typical and kept at every corner, and the bench records the detuning.
     - The rating study rates the committed set at 150 MHz on extracted cells at the slow corner under the benches' conditions (Logic-stage study, Reference rating), and the three stacks allow at most 200 MHz with the extraction loss taken off (Logic-stage study, Recommendation), so the specification's 0.5 GHz is not met (release:study:f_pc). The tank swing rows tank_overshoot, tank_undershoot and tank_swing wait for the block bench (PRBS7 block).
   * - 3
     - No reset. PRBS7 can power up in its all-zero fixed point, the strobe ring can start in a state that never strobes, and gate-level simulation stays unknown.
     - serious
     - An RST_N port enters as a dual-rail static signal into boost_and2_1 gates of the ring and the generator's feedback.
     - Not built yet (PRBS7 block): gate-level runs from all-zero, all-one and three seeded starts, and the transistor-level bit-error row after reset.
   * - 4
     - A boosted output starts from VDDP or VSSP, so it never crosses 20 and 80 percent slew thresholds and the arcs find no edge.
     - serious
     - Delay thresholds of 80 and 20 percent on outputs, slew thresholds 80 to 90 and 20 to 10 percent.
     - The Liberty files use these thresholds (Timing views of the Boost masters). signoff's arcs check cannot simulate the boost edge of these cells and stands on signoff/pending as a tool row, and make crosscheck compares the delays and slews at one grid point per master and corner with a second simulation. The logic-stage study judges every boost half-cycle at 90 and 10 percent of VDD. The bench inv_swing judges boost_high and boost_low at fpc with a 90 percent clock swing on extracted cells. Both fail at both corners (55.4 and 44.1 percent at typical) and stand on signoff/pending (Inverter benches and planted faults).
   * - 5
     - Above about V_C = 0.40 V the boost pair conducts during evaluate (about 15 uA per um of NMOS at 0.60 V), and that charge never returns to the tank.
     - moderate
     - V_C held between 0.30 V and 0.40 V. The specification has since set the source to 0.38 V within 10 mV, with a floor of 0.35 V.
     - The bench inv_evaluate_current meets both rows at both corners (0.86 and 0.58 uA per um at slow), and make benchcheck compares it with a second simulation. At V_C = 0.60 V the bench gives 0.72 uA per um at typical, far below the 15 uA per um of this row, because the clocked headers keep the outputs within about 0.1 V of each other (Inverter benches and planted faults). The specification now sets V_C at 0.38 V within 10 mV.
   * - 6
     - A 50 ohm termination cannot be driven by the kit's largest buffer (0.18 V into 50 ohm to VSS). With T on VDDP or VSSP the line current moves V_C, and the driver's energy would hide the core's.
     - serious
     - The termination is sized for at least 50 percent of VDD peak to peak at the far end at the slow corner. T sits on its own VTT rail and line energy is reported apart.
     - Not built yet (boost_rterm_1): the line_swing row, the bit-error row and the energy report.
   * - 7
     - A boost device at half width slows the boost by 9 to 22 percent and still passes a bench held to the specification. With evaluate-phase levels judged, the logic check can pass a cell whose clocks are swapped.
     - moderate
     - The width fault names arcs and rebuilt, with a build that does not re-characterise. The bench miss is listed, not hidden by a tighter limit. Logic judges the boost half-cycle only, at full rail.
     - signoff's logic check runs the vectors of signoff/boost.toml, which judge only the boost half-cycle at full rail, and passes for both masters at both corners. The fault entries inv_phi_swapped (caught by logic), inv_vc_contact (lvs) and inv_half_width (arcs, on leakage, and make crosscheck on the delays) are built and caught. The halved width cannot be caught by the swing bench, which fails without it, and that miss is listed as release:case:half_width_bench.
   * - 8
     - CI on 2 cores: the first plan added up to 90 to 144 minutes.
     - serious
     - Plan 45 minutes on 2 cores from measured costs. One ngspice process per master and corner, scalar constraints, tank from settled initial conditions, block fault at one corner, fast corner out of CI until it fits.
     - Every step of CI is timed on this machine, alone and with two runs at once (CI budget).
   * - 9
     - A standalone tank needs 60 to 238 nH, and the loss share charged to the block depends only on an unstated Q.
     - serious
     - One tank with a coil that fits on a chip (C_rest for the rest of the chip), Q stated with its source and reported at 4 and 10, the share formula printed as the hand check.
     - Not built yet (energy study).
   * - 10
     - About 45 Boost stages cycle about 1.2 pJ per bit of clock charge against about 0.6 pJ per bit for a kit-cell block, so the Boost block breaks even only above about 57 percent recovery.
     - moderate
     - The budget and the break-even are stated. The study sweeps f_PC, V_C, W and D and balancing stages are kept few.
     - The logic-stage study records the clock load per gate per phase. The sweeps and the core_energy and recovered rows are not built yet (energy study).
   * - 11
     - Every gate of a phase draws its logic-stage charge at once (about 57 uA per gate), and the Metal3 rail between straps sets the droop, not the tap cell's decoupling.
     - moderate
     - Strap pitch and rail width from an IR budget, boost_vctap_1 under every strap, and a V_C source of stated output impedance.
     - The bench vc_droop (V_C droop and strap pitch) meets rows vc_low and vc_high at both corners at a strap pitch of 76.8 um, with each corner's draw per gate taken from the rating study's chain of the committed cells (row 42), boost_vctap_1's decoupling and Via3 landings and a 1 ohm source, and make droopcheck compares its rail drops with j r P^2 / 8. The block's straps use that pitch and land on boost_vctap_1 (PRBS7 block rules, Block flow).
   * - 12
     - RST_N has no stated release edge. Released near the boost edge of the reset gates, one gate of the strobe ring still sees reset and another sees the release, so the ring restarts with two strobes or none.
     - serious
     - RST_N is sampled in one Boost gate and spread through Boost stages, so every reset gate releases in the same ring state. Setup and hold are stated to the falling edge of phi (PRBS7 block rules, Reset release).
     - Not built yet (PRBS7 block): the bench of releases across one PHI period. Listed as release:case:reset_release.
   * - 13
     - Two gates of the same phase in series pass the flip-flop views and gate-level simulation, but in silicon both evaluate together and the second sees only about V_C across its inputs.
     - serious
     - A Boost gate is driven only from the other phase or from a static signal held around its evaluate half-cycle (PRBS7 block rules, Phase rule). The Verilog model is to make Y and Y_N unknown while PHI is high, and a netlist check is to reject a gate driven from its own phase.
     - tests/cases/same_phase_series.sp, run by tests/test_cases.py at schematic level (typical corner, 350 MHz, V_C = 0.40 V). The second gate does carry the bit there, but in the first gate's own half-cycle, one cycle ahead of what the flip-flop view predicts, so the views are still wrong for such a chain. The test that expects no bit stays in as an expected failure. The Verilog models are now generated from the typical Liberty and are still the flip-flop view only, so the Verilog change and the netlist check are not built yet (PRBS7 block). Listed as release:case:same_phase_series.
   * - 14
     - The line driver shares the core's VDD rail and N-well, so the 1 to 2 pJ per bit that the line takes is counted as core energy in the extracted block.
     - moderate
     - A VDDL port for the output buffers of both blocks, in rows of their own with separate Metal1 supply rail and N-well (PRBS7 block rules, Line driver supply).
     - Not built yet (PRBS7 block and energy study). Listed as release:case:line_supply.
   * - 15
     - Core energy per bit read from the tank's supply is dominated by C_rest. At Q = 4 the loss per cycle is (pi/2) C VDD^2 / 4, which is 16.4 pJ for 29 pF and 0.48 pJ for the block's 0.85 pF at 1.2 V, so a 3 percent swing error moves the block's figure by about its own size.
     - serious
     - Clock energy is the net energy into the block's phi and phib pins plus its capacitance share of the measured tank and H-bridge losses, and core energy adds VDD and V_C (PRBS7 block rules, Energy figures).
     - The two losses above are hand figures, not a run. The energy bench is not built yet (energy study). Listed as release:case:core_energy.
   * - 16
     - The Metal3 rails of every row, drawn as stripes over kit cells too, leave the block almost no Metal3 for signals. With 0.44 um clock tracks and 0.62 um edge rails on the 0.42 um grid, hardly any of the nine routing tracks of a row is free, and every Via2 to Via3 stack needs a Metal3 landing.
     - serious
     - Clock tracks narrowed to 0.22 um and placed on routing tracks 3 and 6, so each blocks only its own track. Four of nine tracks stay free over kit cells. Over the inverter two stay free, because its foot wires run between the clock tracks to keep the foot's clock coupling equal in both masters (Cell layout, Row frame). The edge rails stay 0.62 um because their Via2 must sit inside the Metal2 margin at the row edge.
     - The routed test block, with the stripes drawn over kit cells and fillers, leaves four of nine Metal3 tracks free over kit cells and two over the inverter in every row, counted from the routed database, and routes with no violation (PRBS7 block rules, Block flow). The PRBS7 block is not routed yet.
   * - 17
     - A VDDL row whose VDD edge faces a core row shares that row's Metal1 VDD rail and N-well, so VDDL is shorted to VDD. Splitting the wells takes 1.8 um (NW.b1).
     - serious
     - VDDL rows face another VDDL row or the block edge across their VDD edge, and the grid gives VDDL its own region (PRBS7 block rules, Line driver supply).
     - Not built yet (PRBS7 block). Part of release:case:line_supply.
   * - 18
     - The inverter's size limits allowed NMOS and PMOS widths that break the N-well rules (NMOS at most 0.96 um from NW.d, PMOS at most 0.93 um from NW.c).
     - moderate
     - Both limits added to the generator and to the cell layout note (Cell layout, Sizes the floorplan can take), and restated per finger since devices have 1 to 3 fingers.
     - tests/test_layout.py, a case just past each limit and the largest fingers inside them.
   * - 19
     - An 8-cycle RST_N counted from power-on ends while the tank is still starting (about 92 percent swing after 8 cycles at Q = 10), so few cycles of working reset remain. The seed may need more cycles than the ring.
     - moderate
     - The reset length is counted from the first cycle at the gates' smallest working swing at the slow corner, and covers the reset latency and the seed loading (PRBS7 block rules, Reset release).
     - Not built yet (PRBS7 block): a start-up case at the slow corner. Part of release:case:reset_release.
   * - 20
     - If phi and phib are signal nets the router wires every clock pin and the grid draws no stripes. If they are supply nets, OpenSTA loses the clock of the flip-flop views.
     - moderate
     - Special nets in the block's database, and timing from a netlist in which they are clock ports (PRBS7 block rules, Block flow).
     - phi and phib are special nets with their own Metal3 stripes and Metal4 straps in the test block, and the router leaves them alone (PRBS7 block rules, Block flow). Timing from a netlist with clock ports is not built yet (PRBS7 block).
   * - 21
     - The reset-release sweep (eight release points at two corners) takes about 10 minutes on 2 cores by the plan's own simulation rate, more than all block benches were given.
     - moderate
     - The sweep runs on the ring and generator netlist only, with its own line in the measured budget.
     - Every step of CI is timed on this machine, alone and with two runs at once (CI budget). Part of release:budget:ci.
   * - 22
     - With a phase-assignment script that rejects a wrong master, the block fault of one swapped master fails at build time and never reaches the bit-error row it names.
     - minor
     - The fault is planted in the routed netlist after the script has run, and names the bit-error row (PRBS7 block rules, Block flow).
     - Not built yet (PRBS7 block). release:fault:block_wrong_master.
   * - 23
     - The clock-energy share and its hand check use the same C_ph, so a C_ph off by a factor of two goes unnoticed, and the H-bridge's gate drive is not counted.
     - minor
     - C_ph is measured in the same run from the fundamental of the phi pin current, and the gate drive is part of the bridge loss (PRBS7 block rules, Energy figures).
     - Not built yet (energy study). Part of release:case:core_energy.
   * - 24
     - The V_C window of the droop rows (0.30 V to 0.40 V) does not keep the gates working at the rated frequency. At 350 MHz the slow corner fails at V_C = 0.30 V and passes at 0.35 V, and the chosen 0.40 V sits on the upper bound.
     - serious
     - The specification now holds V_C at the gates at 0.35 V or above (vc_low and vc_floor) with the source at 0.38 V, and the rows boost_high_floor and boost_low_floor judge the gates at vc_floor.
     - The first study's runs inv4-ss-vc300-f0350 (fail) and inv4-ss-vc350-f0350 (pass). The rating study passes 350 MHz at vc_floor on extracted cells (ext4-ss-vc350-f0350-n22322). The bench inv_swing at vc_floor fails at 0.5 GHz on extracted cells. Listed as release:case:vc_window.
   * - 25
     - V_C at 0.40 V sat on the 0.40 V ceiling of the droop rows. Clock coupling through the header and footer gates lifts VDDP and drops VSSP at the boost edge, decoupling to VDD and VSS carries a VDD droop into V_C, and the source tolerance adds to both.
     - serious
     - The source is set to 0.38 V within 10 mV. The slow corner runs at 0.37 V, the floor is 0.35 V (vc_floor) and the ceiling 0.40 V.
     - The locked limits hold these values, and every bench and the rating study run at them. The droop rows vc_low and vc_high need the V_C tap cell and the droop bench and stand on signoff/pending.
   * - 26
     - The first study never met its own two conditions: V_C = 0.35 V was run only on schematics and extraction only at 0.40 V, and by its own data a set at the edge of either reaches only about 465 MHz extracted at 0.35 V.
     - serious
     - The rating needs extracted cells at the slow corner, both masters alternating and phib 20 ps late, to pass 1.2 f_PC at the corner's V_C and f_PC at vc_floor.
     - Logic-stage study, Full-swing rating study, Rating: no finger set passes 600 MHz at 0.37 V and 500 MHz at 0.35 V extracted at full swing. At the benches' 90 percent swing the committed set passes 200 MHz at both V_C extracted and rates 150 MHz (Logic-stage study, Reference rating). Listed as release:study:f_pc. The bench rows boost_high_floor and boost_low_floor judge the cells at vc_floor and fpc, and fail.
   * - 27
     - The break-even recovery of 57 percent left out the tank share (pi/2) C_ph VDD^2 / Q charged to the block. With it the plan's 0.77 pF per phase breaks even only at about 85 percent with Q = 4 and 61 percent with Q = 10, and never with Q = 4 above about 1.06 pF.
     - serious
     - Sets are ranked by the block's estimated core energy per bit with the tank share at Q = 4 and 10, and the break-even is restated with it.
     - Logic-stage study, Energy per bit: the ranking uses the measured net clock energy, the V_C draw and the tank share of each set, and its unit tests hold the plan's figures. The energy bench of the block is not built (release:study:energy, release:case:core_energy).
   * - 28
     - The evaluate-current row bounded only PHI, per um of NMOS. V_C is above the typical and fast thresholds, so the PMOS path into PHIB had no bound, and three-finger devices would be allowed about 3.6 fC per gate per cycle.
     - moderate
     - A second row bounds the PHIB current, and the study measures the charge that the clocks lose at the fast corner and carries it into the ranking.
     - Rows evaluate_current and evaluate_current_phib (bench inv_evaluate_current) pass. The study's clock-charge check measures the charge lost over whole cycles at the fast corner with V_C = 0.40 V (Logic-stage study, Clock charge). The bench reads 0.46 to 0.94 of that chain figure, because its inputs are static, and that miss is listed as release:case:evaluate_bench.
   * - 29
     - The study's chain loads each output with two inverter inputs and 2 fF, while an XOR2 input or a PRBS state bit carries two to three tree gates per rail with routed wire, so the cheapest passing set is fitted to the chain's load.
     - moderate
     - The rating holds for a stated load per output, and the phase-assignment script is to buffer any net above it. The rating is run again with the AND2, XOR2 and latch trees once they exist.
     - Logic-stage study, Rating, states the load. The run with the wider trees waits for those cells and is listed as release:study:rating_load.
   * - 30
     - With one footer shared by both trees, a gate's two inputs both sit near VDDP while it boosts, because its driver evaluates then. Both trees conduct and join the high output to the low one through the foot, so PHIB feeds PHI through the cell, about 15 to 20 fC per gate per cycle at the fast corner.
     - serious
     - A clocked footer under each tree (MF0 on foot0, MF1 on foot1). Each foot is cut off while PHI is low, so the path is gone.
     - Logic-stage study, Topology: with the clocks held at each phase the split footer conducts less than 0.001 fC per cycle, against 19.4 fC with the shared foot at the fast corner. The ranking on measured energy prefers the split footer for every set that passes with both.
   * - 31
     - Wider devices lose more to their own wiring than they gain. On extracted cells the three-finger set rates lower than the two-finger one, because Y carries 4.8 fF of wiring against 3.3 fF and each foot about 2.3 fF.
     - serious
     - The chosen set is the one with the highest extracted rating, not the fastest schematic. Shorter wiring of the wide cell is the next lever.
     - Logic-stage study, Rating (ext4 rows of the study's CSV). The gap to 0.5 GHz stays on release:study:f_pc.
   * - 32
     - The cells are rated at 300 MHz, but the specification's f_PC is 0.5 GHz, so every bench row at fpc fails at the slow corner on every run. A block fault judged at 0.5 GHz at the slow corner would count as caught on a block that already has errors.
     - serious
     - The locked limit stays the specification's, and the misses stand on signoff/pending, so signoff reports OPEN and CI lands. The rated figure (now 200 MHz at V_C = 0.50 V, Logic-stage study, Recommendation), with the study's runs, goes to the link team as a proposed change of the specification. The block's fault rows are to be judged at a corner and frequency where the unfaulted block is clean. Shorter wiring of the wide cell is the next lever on 0.5 GHz.
     - release:study:f_pc on signoff/pending. The block fault is not built (release:fault:block_wrong_master).
   * - 33
     - An XOR2 or a latch mux that shares a device between its Y and Y_N trees brings back the path of row 30 while the cell boosts. Unshared trees need two-high stacks of tree fingers, which the row limits (W_tree + W_P <= 1.27 um) and the footer at its limit of three fingers leave weaker than the inverter's tree, in a much wider cell.
     - serious
     - AND2, XOR2 and the latch are drawn with unshared trees, and each is held to the clock-charge check with the clocks held phase by phase (no charge from PHIB into PHI). Their rating is run on the extracted chain before f_PC is settled, and f_PC is the slowest cell's.
     - The study cells of AND2 and the latch have unshared trees and are rated on schematics with the other stacks (Logic-stage study, Stacks and chains, and f_slow_max of each stack), and f_PC is set on the slowest. The clock-charge check with the clocks held phase by phase is not run on them, and the cells are not drawn. Listed as release:study:rating_load and release:cell:boost_lat_1.
   * - 34
     - The rated load is two tree gates and 2 fF per output rail. At about 0.35 fF per um of in-cell wire, 2 fF is about 6 um of route, and a latch's EN rail alone carries two stacked tree gates, so most block nets would need a buffer stage, about 45 percent more stages.
     - serious
     - The rated load is to be restated from a first placement of the block (fan-out and wire length), the phase-assignment script is to report each net's gate width and estimated wire against it, and buffers count in the stage budget. Slow controls may enter as static CMOS, which the plan allows.
     - Not built yet (PRBS7 block). Listed as release:study:rating_load.
   * - 35
     - The energy ranking is at 500 MHz on schematics. At the rated 300 MHz on extracted cells the clock load is larger (37.7 fF per gate at 400 MHz against 23.3 fF on schematics), the V_C draw grows with the period, and a coil for 300 MHz differs from the one that Q = 4 was quoted for, so the block may not beat the kit-cell block even at Q = 10.
     - serious
     - The ranking and the comparison are to be redone at the rated frequency on extracted cells, with Q stated for the coil that frequency needs. The note does not claim a break-even at the rated point.
     - Redone at every f_PC of the grid at the typical corner on schematics, with the V_C draw measured and Q = 4 and 10 (Logic-stage study, Energy per bit against f_PC). It is still without the extracted clock load and with Q not tied to a coil for the rated frequency, so it stays listed as release:study:energy.
   * - 36
     - The 300 MHz rating was read from the 50 MHz grid: its own points (360 MHz at 0.37 V, 300 MHz at 0.35 V) had not been run on extracted cells.
     - moderate
     - Both points are run once on the committed cells.
     - ext4-ss-vc370-f0360-n22322 (margin 6.4 percent) and ext4-ss-vc350-f0300-n22322 (margin 8.9 percent) pass (Logic-stage study, Rating).

   * - 37
     - The rating study ran its chains with the clocks from 0 to VDD, while the benches and the specification use the tank's smallest stated swing of 90 percent. At 90 percent the committed cell loses about half its speed.
     - serious
     - Every study chain takes V_C, vc_floor, the clock swing, the skew and f_PC from the limits, and the committed cell is rated again at 90 percent as the reference.
     - study.chains.load_conditions and its tests (a limits file without the swing fails). The committed cell passes 350 and 300 MHz on schematics and 200 and 200 MHz extracted at 0.37 and 0.35 V, so it rates 150 MHz (Logic-stage study, Reference rating).
   * - 38
     - The V_C ceiling of 0.40 V rested on an estimate of 15 uA per um of evaluate current at 0.60 V, where the bench measures 0.72 uA per um.
     - moderate
     - The specification's text no longer states the estimate. The ceiling stands until the study recommends a V_C on energy.
     - Rows evaluate_current and evaluate_current_phib in signoff. The study's fast-corner runs of the recommended cells give the net clock charge per cell (Logic-stage study, Evaluate charge at the fast corner). The recommended 0.50 V is above the ceiling and stands on signoff/pending (release:study:vc_recommended).
   * - 39
     - The two-high trees of the latch's mux and of AND2 are slower than the inverter at the same sizes, so f_PC is set by them and not by the inverter.
     - serious
     - The sizing study covers the inverter, the AND2 stack and the latch's mux together and rates f_PC on the slowest.
     - Logic-stage study, f_slow_max of each stack: the latch is the slowest stack at every V_C (300 to 400 MHz at the slow corner on schematics). With the committed 2 x 0.80 um header it stores wrong bits even at 100 MHz at 0.37 V (lat-ss-vc370-f0100-h2x80-f3x80-p2-L131313).
   * - 40
     - Extraction costs 100 to 150 MHz, more than the 100 MHz allowed for, because the cell's output and foot wiring grew faster than its drive.
     - serious
     - Candidates are to be ranked on extracted chains, with the layout's output and foot capacitance a dimension of the study.
     - Measured again on the chosen set at 0.38 V, drawn with its lengths by the layout template: 450 and 400 MHz on schematics, 300 and 300 MHz extracted, so 150 MHz at the corner's V_C and 100 MHz at the floor as before (inv-ss-vc370-f0300-h2x80-f3x80-p2-L242418-ext and its neighbours, Logic-stage study, Reference rating). The chosen cell's wiring on Y, Y_N and the feet is in Cell layout, Output and foot wiring. The other sets are not drawn, so the loss is still taken off their schematic limits as an estimate (release:study:f_pc).
   * - 41
     - At a raised V_C the header of the falling output fights its tree for the whole evaluate window, and the V_C draw can keep the block from breaking even with the kit-cell block at any recovery.
     - serious
     - V_C stays 0.38 V in the specification. The V_C draw is in the energy estimate, and the study recommends the V_C of least block energy among those that meet the rating.
     - Logic-stage study, Energy per bit against f_PC: each cell's V_C draw is measured from its own sources, and the least block energy is 0.750 pJ per bit at 100 MHz (V_C 0.38 V) up to 0.875 pJ at 200 MHz (V_C 0.50 V), at Q = 4. The latches' draw is just over half of it.
   * - 42
     - The droop bench drew 11 fC with a 57.9 uA peak per gate at both corners, against what the cells draw at each corner's V_C, so a row could pass on half the real charge.
     - moderate
     - The droop bench takes its charge and peak per corner from the study's chain of the committed cells at each corner's V_C, with the fast corner run in the study.
     - The study's part droop, the bench's corner params, ``python3 -m study.droop_inputs --check`` in make droopcheck and its fast-corner run (V_C droop and strap pitch, Draw per gate and Results at 76.8 um). vc_low and vc_high are met at the typical, slow and fast corners. The latch's peak draw (45.9 uA at the fast corner) is larger than the inverter's that the bench is set on.
   * - 43
     - At the recommended point the block costs 0.875 pJ per bit at Q = 4 and 0.701 pJ at Q = 10, above the kit-cell block's 0.6 pJ, and the table leaves out the clock load that extraction adds. With 60 percent more load on the tank share alone, no row breaks even at Q = 10 (about 0.64, 0.67 and 0.77 pJ at 100, 150 and 200 MHz).
     - serious
     - The note states that no swept set meets the energy budget once extraction is counted. Stage count and clock load per gate stay the levers, and the block energy is to be measured on extracted cells.
     - Logic-stage study, Recommendation. Listed as release:study:energy.
   * - 44
     - The recommendation takes the highest f_PC and then the V_C of least energy for it, so it picks the costliest row, 17 percent above the 100 MHz row at Q = 4 and 26 percent at Q = 10. Only the 100 MHz row keeps V_C inside the specification's window.
     - serious
     - Both rows are given with the rule that picks each, and the specification's owners choose, because either one changes the specification (f_PC to a fifth, or V_C past a locked ceiling).
     - Logic-stage study, Recommendation. Listed as release:study:vc_recommended.
   * - 45
     - 200 MHz rests on one 10 MHz step of margin for the latch (250 MHz left against 240 MHz needed), on an extraction loss known only to the 50 MHz grid and measured on the inverter alone. A loss in proportion to the limit would allow only 150 MHz.
     - serious
     - The allowed f_PC is called an estimate, and the extracted rating of the recommended sets is to be run once they are drawn.
     - The recommendation was not taken, and the set chosen at 0.38 V is extracted and rated: 250 MHz, the lower of 350 MHz on schematics and 250 MHz extracted (Logic-stage study, Reference rating). No latch set is drawn, so the latch's margin is still the estimate. Listed as release:study:f_pc.
   * - 46
     - The boost NMOS at 0.18 um conducts much more during evaluate at V_C = 0.50 V than at 0.13 um and 0.38 V. A single-device operating point (kit models, drain at the 90 percent PHI crest, gate at VDDP, source at VSSP) gave 0.150 against 6.57 uA per um at tt and 0.223 against 9.72 uA per um at ff, which the evaluate-current rows were not run against.
     - serious
     - The evaluate-current bench is to be run on the recommended sets at the fast corner once they are drawn, and the fast corner's net clock charge of the recommended inverter (6.4 fC per cycle from PHI) is to be explained.
     - At the specification's V_C the evaluate-current bench ran on the four candidate sets at the typical, slow and fast corners (study/candidates.csv). The chosen set, with the boost NMOS at 0.18 um, takes 0.024, 0.089 and 0.108 uA per um from PHI, less than the 0.13 um set's 0.357, 0.437 and 0.253, and the signoff run's extracted bench gives 0.002 and 0.133 uA per um at typical and slow. At 0.50 V the bench was not run, since no set was drawn there, and the single-device operating points of the reading are not committed. Listed as release:case:evaluate_long.
   * - 47
     - XOR2 is in the block, but its trees are two branches of two high like the latch's mux, the slowest stack, and the study counts it as AND2, whose V_C draw is lower.
     - moderate
     - An XOR2 stack is to join the sweep and the energy count.
     - Not run. Listed as release:study:xor2_stack.
   * - 48
     - The recommended V_C leaves the locked window, and the latch's peak draw from VDDP (45.9 uA at the fast corner) is larger than the committed inverter's, on which the droop bench and the strap pitch rest. The fast corner's V_C draw of the table's cells sums to about 0.8 pJ per bit.
     - moderate
     - The droop bench is to take the draw of the cells that are built, at each corner's V_C, once the recommendation is taken.
     - V_C droop and strap pitch, Not modelled. Listed as release:study:vc_recommended.
   * - 49
     - The chains load each stack with its own sizes, while in the block a 0.13 um AND2 would drive 0.18 um inverter trees, and a strobe into four serialiser latches puts eight tree gates on an EN rail against the chain's two. The buffers this needs are not in the count of 45 stages.
     - moderate
     - The rated load is stated, and a mixed chain and the buffers in the stage count are to be run once the block's netlist exists.
     - Logic-stage study, What was not run. Listed as release:study:rating_load.
   * - 50
     - Q = 4 is the paper's whole-system figure at 850 MHz. A coil for 200 MHz on the same 29 pF per phase needs about 43 nH, six times the inductance, and at Q = 2 the tank share doubles.
     - moderate
     - Q is to be stated for the coil that the rated frequency needs before the block's energy is compared with the kit-cell block.
     - Logic-stage study, Recommendation. Listed as release:study:energy.
   * - 51
     - The setup and hold deck and the hold-race chain ran their clocks from rail to rail, while the swing rows use the tank's smallest stated swing. At 90 percent swing the stage budget falls from 178.9 to 49.4 ps at typical and from 88.1 to -106.2 ps at slow, and the race chain at slow stores wrong bits with no skew, so both rows passed only on the larger swing.
     - serious
     - Both decks take phi_swing_min_pct from the limits, and make benchcheck simulates the setup and hold deck again at the same swing. The evaluate-current rows stay at full swing, where the pair loses more charge (0.39 against 0.33 uA per um at typical).
     - Inverter benches and planted faults, Results; tests/test_benches.py. Listed as boost:spec:stage_budget and boost:spec:hold_race.
   * - 52
     - The rating study ranked 62 inverter sets at 0.38 V, but 40 of the first 43 cannot be drawn in the row: a 1.00 um footer finger leaves no room for the gate-contact rows beside the 0.80 um PMOS, and three boost PMOS fingers cannot face two boost NMOS fingers on straight poly. A set chosen from the ranking alone could not have been built.
     - moderate
     - The candidates are the first four sets that the layout template draws, and the refused ones are listed with the template's message. The refused sets allow no more f_PC than the first drawable one.
     - Logic-stage study, Choice at the specification's V_C; study/candidates.csv; tests/test_candidates.py.
   * - 53
     - With the chosen cell the evaluate-current bench reads 0.002 uA per um from PHI at the typical corner, the small difference of large flows, and the second simulation 0.0006. The factor of 1.2 that make benchcheck held the two to failed on numbers that both say nothing flows.
     - minor
     - Below 1 percent of the row's bound (0.015 uA per um) both figures must stay under it, and above it the factor holds as before, so a factor of two above the floor or a reversed sense is still caught.
     - Inverter benches and planted faults, Second simulations; tests/test_benches.py.
   * - 54
     - The study's latch stack shares one three-finger footer between the load and hold branches of each tree. Drawn in a row, that foot falls on three columns, and with four tree inputs a side, two of them crossing to the other side and two more to the feedback buffer, no Metal3 is left between the clock tracks to join them. Two-finger series trees put each node between them on two columns as well.
     - serious
     - Each branch has a one-finger footer of its own (each tree device one finger), so that every node below an output is one diffusion column. The tree inputs leave on routes over two lanes above row C and four Metal3 channels. On the study's chain this arrangement is no faster and draws about as much from V_C (4.56 against 4.45 fJ per cycle at the slow corner, 200 MHz), and it holds 50 MHz less at the floor (200 against 250 MHz at 0.35 V for h1x80-f3x80-p2-t1-L241818), because a conducting branch has 0.80 um of footer instead of 2.40 um. It carries 6 to 15 percent less clock load. It is taken because the shared foot cannot be drawn, and the loss stays on release:study:f_pc.
     - Cell layout, Latch; tests/test_latch_layout.py; Logic-stage study, Latch arrangement (latown-ss-vc350-f0250-h1x80-f3x80-p2-t1-L241818 fails, lat-ss-vc350-f0250-h1x80-f3x80-p2-t1-L241818 passes).
   * - 55
     - In the first latch layout Y crossed the cell on the top channel beside one clock track, while Y_N reached the buffer next door on Metal1. Extracted, Y coupled 3.9 fF more to one clock than to the other and Y_N 1.0 fF, so every boost edge, on which PHI and PHIB move in opposite directions, pushed Y about 0.39 V against Y_N. The extracted latch then never loaded on the study's chain at any frequency from 50 to 400 MHz, and the characteriser's first edge stored the wrong value; cutting the clock-to-Y capacitors made it load.
     - serious
     - Y now crosses half way between the clock tracks, where it couples to both clocks alike (3.2 and 2.4 fF against Y_N's 1.6 and 0.6 fF), and EN takes a Metal2 lane under the VSSP rail to free the middle. The extracted latch loads and holds at 100 MHz at the slow corner. Q_N against Q (3.8 against 1.3 fF to PHIB) and the inputs (EN 3.1 against EN_N 6.3 fF) stay unequal, and make coupling is not run on the latch.
     - Cell layout, Latch; Logic-stage study, Extracted latch (latlib-ss-vc370-f0100-h1x80-f3x80-p2-t1-L241818-ext passes). Listed as release:case:latch_balance.
   * - 56
     - The latch's state runs around a loop of the mux on PHI and the buffer on PHIB, which has the hold race of every gate pair. On the committed schematic, lane a of lat_hold at 200 MHz typical and 100 MHz slow (where lat_hold holds) keeps a held value with phb up to 347 ps late and 395 ps early at typical (698 and 776 ps at slow), far past skew_ps, but loads only up to 39 ps late at typical (98 ps at slow), 19 ps past skew_ps. A copy with the buffer on the mux's own clocks also loads and holds, so no run shows that the loop needs its opposite phase.
     - moderate
     - The hold race of the loop has room. The late load, which lane a's drivers set, is the tight edge, and the same-phase copy's holding is not explained (Q was not probed). Neither the buffer's phase nor the drivers were changed.
     - Latch benches, Feedback loop; tests/test_lat_loop.py, whose same-phase case is a listed expected failure.
   * - 57
     - Both ratings, 250 MHz inverter and 100 MHz latch, hold at 125 C and fail at -40 C; no supply or temperature range was stated.
     - serious
     - Documents state 125 C and the corners' span; no cold rating run.
     - release:study:f_pc; README.
