Timing views of the Boost masters
=================================

Each Boost gate is described to Liberty and OpenSTA as a flip-flop clocked on the falling edge of PHI (the boost edge), with next_state its function. Y and Y_N are the flip-flop's outputs and PHIB is a second clock pin that carries no arc. A pipeline of gates on alternating masters then times as a two-phase register chain with half a period per stage. The latch boost_lat_1 is the same flip-flop with an enable, next_state "(D & EN) | (!EN & IQ)", so it loads D at an edge with EN high and holds its value at any number of edges with EN low. Every figure in the Liberty files comes from our own ngspice runs on the netlist that ``signoff extract`` writes, so the views follow the layout as it is now drawn.

.. list-table:: Views and the commands that write them
   :header-rows: 1

   * - view
     - file
     - written by
   * - Liberty, one file per corner
     - lib/ibel_boost_typ_1p20V_25C.lib, lib/ibel_boost_slow_1p08V_125C.lib, lib/ibel_boost_fast_1p32V_m40C.lib
     - ``python3 -m ibel.char.characterise``, then ``python3 -m ibel.char.liberty``
   * - Verilog with specify delays
     - cells/CELL/CELL.v for boost_inv_1, boost_inv_1_r, boost_lat_1 and boost_lat_1_r
     - ``python3 -m ibel.char.verilog``, from the typical Liberty file

Each command takes the masters to write as arguments, all four by default, and the Makefile passes its MASTERS list. ``make char`` runs all three on a fresh extraction, and ``make views`` copies the results over the committed files. The Liberty and Verilog files say in their first lines that they are generated. signoff's rebuilt check compares the committed files with the ones that CI has just built, so a view that no longer matches the layout fails CI. The fast corner is written and rebuilt too, but signoff does not judge it yet.

Characterisation
----------------

One ngspice process runs each master at each corner, on one thread, with the kit's model sections for the corner (mos, res, cap) and the corner's VDD, temperature and V_C from signoff/boost.limits.toml. VDDP and VSSP are ideal sources at VDD/2 plus and minus V_C/2. Every measurement is a separate transient in the same process, with the sources altered between runs, and the outputs of each are read back from ``wrdata`` files and measured in Python (ibel/char/measure.py).

Every run follows the same sequence, with PHIB and A_N the exact complements of PHI and A:

- 0 to 2 ns: evaluate (PHI high) with A at the opposite of the data to be measured;
- 2 ns: a boost edge that stores that opposite value, so that the measured edge switches both outputs;
- 4 ns: PHI rises and A moves to the measured data, and the cell evaluates for a whole 2 ns step;
- 6 ns: the measured boost edge, with the table's clock edge;
- 8 ns: end of run.

Edges follow a half-cosine, the shape of the power-clock. ibel/char/waveform.py holds the 21 points of the shape, and the same list is given to signoff as ``models.waveform`` in signoff/boost.toml (a unit test keeps the two equal). An edge is scaled so that its slew, measured between the library's slew thresholds, is the table's index. Edges that only lead up to a measurement have a slew of 50 ps, as signoff's own lead-in edges do.

Every edge, the clocks' included, runs from rail to rail, because that is the waveform that Liberty gives each pin and that signoff's liberty check simulates again. The tank's smallest swing (phi_swing_min_pct, 90 percent of VDD) makes the boost slower, so a path timed on these views at f_PC is only as good as the benches' stage budget and swing rows, which run at that swing (Inverter benches and planted faults).

.. list-table:: Library thresholds (percent of VDD)
   :header-rows: 1

   * - threshold
     - rise
     - fall
   * - input delay
     - 50
     - 50
   * - output delay
     - 80
     - 20
   * - slew
     - 80 to 90
     - 20 to 10

A boosted output starts from VDDP or VSSP, so the 50 percent point and a 20 to 80 percent slew would describe nothing that a load gate uses.

Tables
~~~~~~

The delay and transition tables (template boost_edge_load) are indexed by the clock's slew and the load on each output. The three slews are the edges of tanks at 2, 4/3 and 1 times f_PC (45.2, 67.8 and 90.5 ps at f_PC = 0.5 GHz). The three loads are one, two and four gate inputs plus 2 fF of wire (3, 4 and 6 fF), taking a gate input as 1.0 fF, a round figure above A of the single-finger cell (0.87 fF). A of the 2/2/3/2/2 cell is 2.48 fF at the typical corner (Results), so two of today's gate inputs and the wire, the load per output of the rating study's chain (Logic-stage study, Load per output), come to about 7 fF, above the 6 fF point. The 4 fF point is one such input plus the wire, and the 3 fF point is lighter than any real fanout. Y and Y_N carry the same load in every run. max_capacitance is the heaviest load, which is the most that a rated output may drive.

Delays run from PHI's 50 percent crossing to the output's 80 or 20 percent crossing. Each output's table holds one arc, because the only side state is the data.

Constraints
~~~~~~~~~~~

Setup and hold of A and A_N to the falling edge of PHI are scalars, taken at the rated clock edge and the lightest load. The data edge is moved in steps of 20 ps (setup from -0.1 to 1.3 ns before the clock's 50 percent point, hold from -0.3 to 0.5 ns after it), and a step passes when the cell stores !A at full rail with at most 10 percent more clock-to-output delay than with settled data. The constraint is the least offset from which every larger offset passes, so it is pessimistic by at most one step. A search that fails at its largest offset or passes at its smallest stops the build. These runs take a 10 ps maximum time step, against 2 ps for the tables. A_N's constraints are A's with the edges exchanged.

Capacitance, energy and leakage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These follow the definitions that signoff compares.

- Pin capacitance is the charge that the pin's source delivers over an edge, less the current that it still draws after it, divided by VDD. A and A_N are taken while the cell evaluates, when their driver's boost edge charges them. PHI and PHIB are taken on the recovery edge (PHI rising) and on the boost edge (PHI falling) at the rated clock edge and the lightest load, and the two are rise_capacitance and fall_capacitance. The clock pins' figure includes the charge that the boost pair moves between the outputs and the clocks, so it is the clock load per gate, not a gate capacitance.
- Internal energy is the energy from VDD, VDDP and VSSP over an edge, less their standing draw. The clocks are inputs here, so their energy is not in it. At a boost edge the supplies take back more than they give, because the clock edges couple charge into VDDP and VSSP through the header and footer gates, and the tables are negative. Each output carries half of the edge's energy, because both switch at every boost edge. PHI carries the energy of edges at which the stored value does not change, and A and A_N carry theirs in two groups, one while the cell evaluates and one while it stands in boost.
- Leakage is the power from every source at a DC operating point with the clocks stopped in boost, in all four pairings of A with the stored value. A boosted pair is bistable, so a nodeset on the outputs picks the state. The cell's figure is the mean of the four.

The energy that matters for a charge-recovery library, drawn from and returned to the tank, is not a Liberty figure. The block benches measure it.

The latch
---------

The latch (ibel/char/latch.py) is characterised by the same rules, thresholds, table axes and corners as the inverter, with one difference in how its runs are built. Its stored value lives in the feedback buffer on PHIB, so a run that only stores one value and measures the next edge would never show that the latch holds. Each transient is therefore a chain of boost edges, one every 4 ns with PHI rising 2 ns before each, and D and EN move as PHI rises unless a constraint moves them elsewhere. Every run starts with the same twelve edges, which meet every pairing of D and EN with either stored value and hold a 0 for four cycles with EN low while D toggles. Every edge that measures nothing must store its value at full rail, or the run stops the build. The runs of one master and corner are:

.. list-table:: Runs of the latch
   :header-rows: 1

   * - run
     - edges after the lead-in
     - maximum step
   * - arc, one per load
     - at each table slew: load a 0, hold it with D = 1, load a 1, hold it with D = 0; then a 1 and a 0 each loaded over itself at the rated edge
     - 2 ps
   * - setup_d, setup_en
     - per offset a preset of the opposite value and the measured edge, for both levels of the pin
     - 10 ps
   * - hold_d, hold_en
     - as setup, with the pin leaving its level after the edge
     - 10 ps
   * - input
     - D and then EN move while the latch evaluates for five steps and again while it stands in boost for five
     - 2 ps

Each run is a circuit of its own that the control block sources, because ngspice ignored an ``alter`` of a PWL source whose points filled a line of 270,000 characters and simulated the run before's points instead. The point lists are written on continuation lines.

Arcs
~~~~

An edge of the latch takes one of two branches of its mux. With EN high it loads D through the load branch, and with EN low the hold branch keeps the value that the feedback buffer carries. Each output therefore has two falling_edge arcs from PHI, ``when : "EN & !EN_N"`` from the loading edges and ``when : "!EN & EN_N"`` from the holding ones, each with its own delay, transition and internal power tables. A loading edge switches both outputs, as the inverter's do. A holding edge stores the value that the latch already holds, and its outputs start from VDDP and VSSP like any other boost edge, so its delay is measured by the same thresholds. OpenSTA takes the worse of the two where no case analysis picks one. The Verilog model's specify delay of each output is the slower of the two arcs at the rated clock edge and the second load.

Constraints
~~~~~~~~~~~

Setup and hold of D and EN are searched on the inverter's grid of offsets, with the same pass rule and the same refusal of a search that fails at its largest offset or passes at its smallest. Each measured edge follows a preset edge that stores the opposite of what the measured edge should leave.

- D's edges load, so the settled delay is that of a loading edge of the same value.
- EN rising (load) is tried with D apart from the stored value, and EN falling (hold) with D apart from the stored 1 that must stay. EN held high at the edge must still load, and EN held low must still hold.
- A constraint's rise_constraint is the figure for the pin at 1 at the clock edge, as A's is on the inverter. D_N and EN_N take D's and EN's with the edges exchanged.

Capacitance, energy and leakage of the latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- D and D_N are taken with EN high, and EN and EN_N with D low, each while the latch evaluates and while it stands in boost.
- PHI and PHIB are taken at the loading edges at the rated clock edge and the lightest load. PHI's fall_power is the mean over the edges that store no new value (both held values and both repeated loads).
- Leakage is taken in all eight pairings of D and EN with the stored value. With the clocks stopped in boost, the feedback buffer evaluates, so its header draws against its tree for as long as the clocks stand. That standing current sets the latch's leakage, which is about four orders above the inverter's (Results), and it is a real draw of a latch whose clocks stop.

Function and Verilog model
~~~~~~~~~~~~~~~~~~~~~~~~~~

tests/test_char.py simulates the latch's Verilog model in Icarus through every level of D, D_N, EN and EN_N from each stored value, 32 cases, and compares each complementary case with the ff group's next_state and the outputs' functions as read from the Liberty text. A case whose EN pair is not complementary, or whose D pair is not while EN is high, must read unknown, and with EN low the model keeps its value whatever D is. The test runs on the writer's own output and on a case file. A garbled or missing function, a clock other than PHI falling, a wrong function and a model that ignores EN each fail it.

Results
-------

The figures below are read from the committed Liberty files, which ``make char`` wrote on the layout of commit fb979c6 (2/2/3/2/2 fingers for header, tree, footer, boost_n and boost_p, the tree and footer at 0.24 um, the boost NMOS at 0.18 um, a clocked footer under each tree, 30 sites for both masters). The delays are at the rated clock edge (90.5 ps) and 4 fF.

.. list-table:: boost_inv_1 and boost_inv_1_r
   :header-rows: 1

   * - figure
     - typical, boost_inv_1
     - typical, _r
     - slow, boost_inv_1
     - slow, _r
   * - PHI to Y rise / fall (ps)
     - 319 / 299
     - 319 / 299
     - 371 / 350
     - 371 / 350
   * - PHI to Y_N rise / fall (ps)
     - 322 / 296
     - 321 / 296
     - 376 / 345
     - 375 / 345
   * - setup of A rising / falling (ps)
     - 480 / 480
     - 480 / 480
     - 520 / 520
     - 520 / 520
   * - hold of A rising / falling (ps)
     - -80 / -80
     - -80 / -80
     - -60 / -60
     - -60 / -60
   * - capacitance of A (fF)
     - 2.48
     - 2.48
     - 2.40
     - 2.40
   * - PHI, boost edge / recovery edge (fF)
     - 23.5 / 24.0
     - 23.7 / 24.1
     - 23.4 / 23.0
     - 23.6 / 23.2
   * - leakage, mean of four states (pW)
     - 424
     - 424
     - 2318
     - 2318

The two masters agree within 1 ps in every delay and have the same constraints, because the balanced layout gives both masters the same coupling of Y, Y_N and the foot nets to the clocks within 2 percent (Cell layout, Clock coupling). Only the clock pins of _r read 0.1 to 0.2 fF higher. Against the earlier 0.13 um cell the delays are 35 to 58 ps shorter, A carries 2.48 against 2.02 fF at the typical corner, from the tree's 0.24 um gates, and the clock pins 2.3 to 4.7 fF more, from the longer footer and boost gates and the wider cell. The leakage is 1.75 to 1.8 times the earlier cell's, and which device carries the difference was not looked into. At the slow corner the slowest delay at the rated edge (376 ps) plus the setup time (520 ps) leaves 104 ps of the 1 ns half-period at 0.5 GHz, with the clocks from rail to rail. The stage_budget row measures the same at the tank's smallest swing and finds it 58 ps short (Inverter benches and planted faults, Results). The cell rates 250 MHz at 125 C, and fails it cold (release:study:f_pc; Logic-stage study, Reference rating), where the half-period is 2 ns.

The latch on its schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~

No latch Liberty is written from an extracted netlist yet, so these figures come from a run of ``python3 -m ibel.char.characterise`` on its schematic netlist placed where the extracted one is read (build/char_lat_scratch, circuit of ibel/circuits.py with the hold branch EN_N over the stored rail, each branch on a footer of its own, and the provisional sizes of cells/sizes.toml). They will move with extraction, as the inverter's did. The delays are at the rated clock edge (90.5 ps) and 4 fF. Y_N's figures are Y's with the edges exchanged, and the two masters read the same, since they share the schematic.

.. list-table:: boost_lat_1 on its schematic
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
   * - PHI to Y rise / fall, loading (ps)
     - 362 / 345
     - 424 / 405
     - 311 / 297
   * - PHI to Y rise / fall, holding (ps)
     - 340 / 321
     - 394 / 372
     - 294 / 278
   * - setup of D rising / falling (ps)
     - 480 / 480
     - 580 / 580
     - 400 / 400
   * - setup of EN rising / falling (ps)
     - 440 / 380
     - 540 / 460
     - 380 / 300
   * - hold of D rising / falling (ps)
     - -180 / -180
     - -180 / -180
     - -160 / -160
   * - hold of EN rising / falling (ps)
     - -40 / -40
     - 20 / -20
     - -60 / -40
   * - capacitance of D / EN (fF)
     - 0.79 / 1.15
     - 0.75 / 1.11
     - 0.84 / 1.23
   * - PHI, boost edge / recovery edge (fF)
     - 26.6 / 25.1
     - 26.2 / 24.0
     - 27.6 / 26.6
   * - leakage, mean of eight states (nW)
     - 6087
     - 3173
     - 11119

In these tables a loading edge switches the stored value and a holding edge repeats it, and the loading edge is 20 to 30 ps slower. At the slow corner the slower loading delay (424 ps) plus the setup of D (580 ps) is 1004 ps, so a latch fed by a latch does not fit the 1 ns half-period at 0.5 GHz even with rail-to-rail clocks. The leakage is the feedback buffer's standing draw described above, not a device leakage.

Sign-off of the views
---------------------

signoff's logic check runs the extracted netlists through a vector sequence in signoff/boost.toml that judges only the boost half-cycle, at full rail. Every evaluate step (PHI high) is marked as not judged, since the outputs then sit near VDDP and VSSP. The sequence stores both values, repeats a value, and moves A while the cell stands in boost, where the stored value must hold. A gate whose clocks are swapped is evaluating when it is judged and fails. logic and liberty pass for both masters at the typical and slow corners.

signoff's arcs check cannot simulate the boost edge of these cells. With vectors set, it takes its changes only between two judged steps at which the outputs sit at a rail, and every boost edge follows an evaluate step. It compares the leakage states it can reach and the capacitance and energy of A and A_N moving in boost, all of which pass, and then stops with "no delay could be simulated". The item stands on signoff/pending with a reason that starts with 'tool:'.

A second simulation stands in for it. ``make crosscheck`` (``python3 -m ibel.char.crosscheck``) runs benches/char/boost_edge.sp and benches/char/boost_standing.sp for both masters at both corners against the committed Liberty, and fails the main job on a miss. The deck is written apart from the characteriser: its edges are B-sources on the analytic cosine rather than PWL points, and ngspice's own ``.meas`` does the measuring.

.. list-table:: What the second simulation holds
   :header-rows: 1

   * - entry
     - run
     - bound
   * - delay and transition of Y and Y_N, both edges
     - rated clock edge, 4 fF
     - 5 percent or 2 ps
   * - internal energy of a boost edge, both data values
     - the same runs, ``.meas integ`` of the supplies' power
     - factor 1.35
   * - PHI fall_capacitance and PHIB rise_capacitance
     - the same runs
     - factor 1.35
   * - setup and hold of A rising
     - the cell stores just past the stated value and is disturbed 30 percent, a tenth of the delay or one search step short of it
     - both outcomes
   * - leakage with A = 1 and Y = 0
     - a 100 us transient standing in boost
     - factor 1.35
   * - capacitance of A
     - hand sum of the model's gate capacitance (cgg, cgsol, cgdol) of every device on A at A low and A high, plus the extracted wiring on A
     - factor 1.5

The last row is the hand calculation. Its sum takes each device at two bias points only, so its bound is looser, but it still refuses a figure off by a factor of two.

The latch's deck is written by ibel/char/crosscheck.py itself, in the same way: B-sources on the analytic cosine and ngspice's ``.meas``. One transient holds a short lead-in that holds a 1 for five cycles with EN low, then four measured edges at the grid point. A second transient holds a preset 0 and a measured edge for each constraint offset. There the outputs are read at 10 percent past the settled delay after the clock edge, so that a disturbed latch reads as a finding rather than as a crossing that ngspice cannot find.

.. list-table:: What the second simulation holds for the latch
   :header-rows: 1

   * - entry
     - run
     - bound
   * - delay and transition of Y and Y_N in both arcs, both edges
     - rated clock edge, 4 fF: load a 0, hold it, load a 1, hold it
     - 5 percent or 2 ps
   * - internal energy of each of those edges, from the arc's own power group
     - the same runs, the supplies' power integrated less what they still draw at the window's end
     - factor 1.35
   * - PHI fall_capacitance and PHIB rise_capacitance
     - the loading edges of the same runs
     - factor 1.35
   * - setup and hold of D and of EN, each for a stored 1
     - the latch stores just past the stated value and is disturbed 30 percent, a tenth of the delay or one search step short of it
     - both outcomes
   * - leakage with D, EN and Y at 1
     - a 100 us transient standing in boost
     - factor 1.35
   * - capacitance of D and of EN
     - hand sum of the model's gate capacitance of every device on the pin at the pin low and high, with EN high for D and D low for EN, plus the extracted wiring on the pin
     - factor 1.5

In the run of ``make crosscheck`` on the views of commit fb979c6 (decks and logs in build/crosscheck/) all 64 comparisons pass.

.. list-table:: Examples from that run, boost_inv_1
   :header-rows: 1

   * - entry
     - corner
     - Liberty
     - second simulation
   * - Y rise
     - typical
     - 318.6 ps
     - 318.4 ps
   * - Y_N rise
     - slow
     - 375.9 ps
     - 375.5 ps
   * - energy of a boost edge, A = 0
     - typical
     - -2.17 fJ
     - -2.15 fJ
   * - PHI fall_capacitance
     - typical
     - 23.52 fF
     - 23.96 fF
   * - setup of A rising
     - typical
     - 480 ps
     - stores at 504 ps, disturbed at 336 ps
   * - hold of A rising
     - slow
     - -60 ps
     - stores at -48.9 ps, disturbed at -96.9 ps
   * - leakage, A = 1 and Y = 0
     - typical
     - 496.2 pW
     - 496.3 pW after 100 us
   * - capacitance of A
     - typical
     - 2.48 fF
     - 2.76 fF by the hand sum

On the single-finger cell a transient of 100 us with a 1 us step let the latch drift by 50 mV and read 58 uW, so the standing bench holds a 10 ns step and a tight tolerance.

On the latch's schematic views (The latch on its schematic), ``python3 -m ibel.char.crosscheck --cells boost_lat_1 boost_lat_1_r`` passes all 116 comparisons for both masters at both corners (decks and logs in build/char_lat_scratch/crosscheck_final). Examples for boost_lat_1:

.. list-table:: Examples from that run, boost_lat_1 on its schematic
   :header-rows: 1

   * - entry
     - corner
     - Liberty
     - second simulation
   * - Y rise, loading
     - slow
     - 424.4 ps
     - 423.8 ps
   * - Y rise, holding
     - typical
     - 339.9 ps
     - 339.5 ps
   * - energy of loading a 1
     - typical
     - -3.64 fJ
     - -3.63 fJ
   * - PHI fall_capacitance
     - typical
     - 26.56 fF
     - 27.16 fF
   * - setup of EN rising
     - typical
     - 440 ps
     - stores at 462 ps, disturbed at 308 ps
   * - hold of EN rising
     - slow
     - 20 ps
     - stores at 32.5 ps, disturbed at -21.7 ps
   * - capacitance of EN
     - typical
     - 1.16 fF
     - 1.53 fF by the hand sum

The leakage row agrees to four digits (6087 nW at typical), because both runs see the same standing current of the feedback buffer. It confirms the measurement, not the definition.

Not done
--------

- Setup and hold are scalars at one clock edge and load, and the search step is 20 ps.
- The Verilog model is the flip-flop view only. Y and Y_N are not made unknown while PHI is high, so two gates of one phase in series still pass a gate-level simulation (release:case:same_phase_series).
- The fast corner is characterised and rebuilt in CI, but no signoff check judges it.
- No mismatch and no skewed (sf, fs) corners.
- The latch's holding arc is measured with D apart from the stored value only, and its loading arc from the opposite stored value only. Neither is searched over its other side states.
- The latch's figures in this note come from its schematic netlist. No latch Liberty or Verilog is committed, and ``make char`` takes the latch once the Makefile's MASTERS names it, from the netlist that ``signoff extract`` writes.
- On the extracted netlists of the layout at commit 5dc5ff6 (build/char_try, not committed), the characteriser completes both latch masters at the typical corner, about 14 minutes of one core each. At the slow corner it first stopped on both, because the hold search of D = 1 still passed at the inverter's earliest offset, -0.3 ns. The latch's hold searches now start at -0.7 ns, and both masters complete at slow (build/char_slow, about 10 minutes of one core each), with hold of D = 1 at -0.30 ns and setup of D = 0 at 0.86 ns for boost_lat_1. At typical boost_lat_1 gives setup of D at 0.54 and 0.62 ns and hold at -0.26 ns. These are not committed views. The first layout's extracted latch stopped at typical on its first edge (design review row 55).
- At 10 to 14 core-minutes a master and corner the latch's six runs would add some 35 to 40 minutes to CI on two cores, which the budget does not hold, so the latch stays out of MASTERS until the searches are cheaper. signoff's logic and liberty checks of the latch stand on signoff/pending.
- One latch master at one corner took 5.3 to 5.6 minutes of one core on its schematic (build/char_lat_scratch), four fifths of it in the four constraint searches, against 40 s for the inverter's schematic. Both latch masters at three corners add about 16 minutes to CI on two cores before extraction slows them. A coarse search on a 100 ps grid followed by a fine one around the passing offset would run about a third of the edges, but it is not written.
