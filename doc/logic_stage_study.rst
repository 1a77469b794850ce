Logic-stage study of the Boost inverter
=======================================

boost_inv_1 has two clocked PMOS headers (gate PHIB) that pull Y and Y_N towards VDDP, two NMOS tree devices on A and A_N, and a cross-coupled boost pair with its NMOS sources on PHI and its PMOS sources on PHIB. Each tree pulls towards VSSP through its own clocked footer (gate PHI), MF0 under MT0 on foot0 and MF1 under MT1 on foot1 (the split footer). The committed sizes are 2/2/3/2/2 fingers (header, tree, footer, boost_n, boost_p) of 0.80, 0.40, 0.80, 0.80 and 0.80 um per finger, with the tree and footer at l = 0.24 um, the boost NMOS at 0.18 um and the PMOS at 0.13 um (tag h2x80-f3x80-p2-L242418), which the layout template draws in 30 sites. They were chosen at the specification's V_C of 0.38 V (Choice at the specification's V_C, below). The earlier committed set had every length at 0.13 um (h2x80-f3x80-p2-L131313, 25 sites). AND2 and the latch's mux are to be built on the same template of headers, trees, footers and boost pair, with trees two devices high.

The rating needs extracted cells at the slow corner to pass 1.2 f_PC at the corner's V_C and f_PC at vc_floor, with phib 20 ps late and the clocks at the tank's smallest swing. Under these conditions no stack meets the specification's 0.5 GHz, and the latch's mux is the slowest at every V_C. On schematics it passes at most 400 MHz at the slow corner, at a V_C source of 0.50 V. With the committed inverter's measured extraction loss taken off, the highest f_PC that all three stacks allow is 200 MHz, at V_C = 0.50 V, where the block is estimated at 0.875 pJ per bit with Q = 4 and 0.701 pJ with Q = 10 on schematics. The study recommended that V_C and f_PC with the sizes of the energy table, and gave beside it the row of least energy, 100 MHz at the specification's 0.38 V, which is 17 percent cheaper (Recommendation, below). The specification keeps 0.38 V and 0.5 GHz, so the inverter was chosen at 0.38 V instead. It rates 250 MHz under these conditions at 125 C, extracted, against 150 MHz for the earlier 0.13 um cell, and extraction costs it 150 MHz at the corner's V_C and 100 MHz at the floor, as it did the earlier cell. It fails that rating cold (release:study:f_pc). With it and the latch drawn and extracted the block's estimate at 0.38 V and 100 MHz is 1.116 pJ per bit with Q = 4 and 0.820 pJ with Q = 10, against the kit-cell block's 0.39 pJ, the specification's core_energy figure (Energy at the specification's V_C, below).

Rating at the benches' conditions
---------------------------------

The figures of this section come from ``python3 -m study.rating`` (``make rating``), which writes study/rating.csv (generated and committed). A run id quoted here is a row of that file, and its deck and log are in build/rating/RUN_ID/, which is not committed. The source column gives the commit that ran each row.

Conditions
~~~~~~~~~~

Every condition is read from the specification's limits (study.chains.load_conditions), and a limits file without one of them, or with one that is not a number, stops the study. The V_C sweep keeps the specification's tolerance and floor margin around each source setting.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - from the limits
   * - V_C source setting
     - 0.38 V, and 0.42, 0.46 and 0.50 V in the sweep
     - vc of the typical corner
   * - V_C at the slow corner
     - the source setting less 10 mV (0.37 V)
     - vc of the slow corner
   * - V_C floor
     - 20 mV below the slow corner's V_C (0.35 V)
     - vc_floor
   * - V_C at the fast corner
     - the source setting plus 10 mV
     - the note beside the corners, which the characterisation reads as well
   * - clock swing
     - 90 percent of VDD peak to peak, about VDD/2
     - phi_swing_min_pct
   * - phase skew
     - phib 20 ps late against its ideal antiphase
     - skew_ps
   * - rating points
     - 1.2 f_PC at the slow corner's V_C and f_PC at the floor
     - fpc

The earlier study in this note (Full-swing rating study, below) ran its chains from 0 to VDD. Its chains now take the swing from the limits too, and their run ids carry the swing (suffix -sw90) where it is not full.

Stacks and chains
~~~~~~~~~~~~~~~~~

Each stack is a schematic study cell in benches/study/ whose devices take their sizes from the deck's parameters, so one size set sizes every cell of a chain.

- Inverter (boost_inv_split.sp), the topology of boost_inv_1.
- AND2 (boost_and2_split.sp), Y = A & B. Y_N falls through A over B, and Y through A_N or B_N, each tree over a footer of its own. Each input rail drives one tree gate.
- Latch (boost_lat_split.sp), Y = EN ? D : Y. The mux on PHI has in each tree a load branch (EN over D) and a hold branch (EN_N over the fed-back value), unshared between the trees. Its internal feedback buffer is an inverter on the swapped clocks whose outputs are taken crossed, so that Q carries Y half a cycle later, boosted while the mux evaluates. EN and EN_N each drive two tree gates.

study/chains.py writes each chain. Stage 0 is an inverter that takes ideal full-rail PRBS7 data. For the inverter, stages 1 to 4 are inverters. For AND2 and the latch, stages 1 and 3 are the stack and stages 2 and 4 are inverters, and a side chain of three inverters from a second PRBS7 stream feeds B or EN of stage 1 from side stage 0 and of stage 3 from side stage 2. The latch's enable is the AND of two streams, high in 7 of the 27 cycles of the run, so the latch holds for up to nine judged cycles. Every driven net carries two gate inputs on the other phase (the next stage and load inverters) and 2 fF of wire per rail. Even stages run on net phi and odd stages on net phib, which is 20 ps late, and every judged stage has its own PHI, PHIB, VDDP and VSSP sources.

Only the stack's own stages are judged, at the trough of each stage's own ideal PHI, four cycles after the start and for 24 cycles: 96 samples for the inverter and 48 for the others. A run passes when every high output is above 90 percent of VDD, every low output below 10 percent and Y carries the expected bit from a Python model of the chain. The level margin is the smaller of the two distances to those levels. Per cell and cycle each run also records:

- c_phi_ff and c_phib_ff, the charge that the cell's own PHI source delivers while PHI rises (trough to crest) and its PHIB source while PHIB rises, over VDD;
- q_phi_net_fc and q_phib_net_fc, the net charge from each clock into the cell over whole cycles, and e_clock_fj, the net energy that both deliver;
- e_vc_fj, the energy from the cell's own grounded VDDP and VSSP sources (the V_C draw);
- q_vddp_fc and i_vddp_peak_ua, the charge from VDDP and its greatest current, for the droop bench.

A latch cell holds two gates (the mux and its buffer), and its figures are for both. The kit's models are loaded through its .spiceinit, with one ngspice thread per run and a largest step of a hundredth of a period. One run (lat-tt-vc420-f0100-h2x80-f3x80-p2-L181318) was aborted by ngspice with "Timestep too small" and ran again with a tenth of the first step, which its row records in first_step_ps.

Reference rating
~~~~~~~~~~~~~~~~

The committed set is rated on schematics and on the extracted masters of the committed layout, both alternating in the chain (boost_inv_1 on phi, boost_inv_1_r on phib). The sweep below was ranked with the loss of the earlier committed set, h2x80-f3x80-p2-L131313, which is the first table.

.. list-table:: Earlier committed inverter (L131313) at the slow corner under the benches' conditions, highest grid pass and lowest failure
   :header-rows: 1

   * - chain
     - V_C 0.37 V
     - V_C 0.35 V
     - allows f_PC
   * - schematic
     - 350 MHz, margin 0.5 percent (inv-ss-vc370-f0350-h2x80-f3x80-p2-L131313), 400 MHz fails
     - 300 MHz, margin 3.2 percent (inv-ss-vc350-f0300-h2x80-f3x80-p2-L131313), 350 MHz fails
     - 250 MHz
   * - extracted
     - 200 MHz, margin 4.3 percent (inv-ss-vc370-f0200-h2x80-f3x80-p2-L131313-ext), 250 MHz fails
     - 200 MHz, margin 4.0 percent (inv-ss-vc350-f0200-h2x80-f3x80-p2-L131313-ext), 250 MHz fails
     - 150 MHz

At full swing the same extracted chain passed 400 and 350 MHz and allowed 300 MHz (Full-swing rating study, Rating). The plan quotes 300 MHz on schematics for this point from a sketch, where the study's chain passes 350 MHz by a 0.5 percent margin. Extraction costs 150 MHz at the corner's V_C and 100 MHz at the floor. The ranking below takes these two figures off every schematic limit as an estimate, since the other sets are not drawn. A loss in proportion to the limit (0.57 and 0.67 of it) would cost the faster sets more.

.. list-table:: Chosen inverter (h2x80-f3x80-p2-L242418) at the slow corner under the benches' conditions, from ``--part reference`` on commit fb979c6
   :header-rows: 1

   * - chain
     - V_C 0.37 V
     - V_C 0.35 V
     - allows f_PC
   * - schematic
     - 450 MHz, margin 0.5 percent (inv-ss-vc370-f0450-h2x80-f3x80-p2-L242418), 500 MHz fails
     - 400 MHz, margin 2.4 percent (inv-ss-vc350-f0400-h2x80-f3x80-p2-L242418), 450 MHz fails
     - 350 MHz
   * - extracted
     - 300 MHz, margin 3.2 percent (inv-ss-vc370-f0300-h2x80-f3x80-p2-L242418-ext), 350 MHz fails
     - 300 MHz, margin 2.8 percent (inv-ss-vc350-f0300-h2x80-f3x80-p2-L242418-ext), 350 MHz fails
     - 250 MHz

The chosen cell rates 250 MHz at 125 C, the lower of the two, and fails it cold (release:study:f_pc). Extraction costs it 150 MHz at the corner's V_C and 100 MHz at the floor, the same as the earlier cell on the 50 MHz grid, although its 30 sites are wider than 25. In proportion that is a third of its schematic limit, not 0.43. The study now takes this measured loss off every schematic limit (study.rating.extraction_loss reads the committed set's rows), which leaves every allowed f_PC of the sweep as it was.

Sweep
~~~~~

Every point is a stack, a V_C source setting and a size set, swept at the slow corner. The tag of a set names, in order, the header fingers and finger width (h2x80 is two fingers of 0.80 um), the three-finger footer's finger width (f3x100), the boost PMOS fingers (p3), the tree fingers where they are not two (t3) and the lengths of the tree, footer and boost NMOS in units of 10 nm (L182418 is 0.18, 0.24 and 0.18 um). The tree's fingers are 0.40 um, the boost NMOS is two fingers of 0.80 um, and the header and boost PMOS stay at 0.13 um. Lengths pass the length limits of the Boost gates (0.13 to 0.30 um on the 5 nm grid, ibel.circuits.check_lengths).

For each stack and V_C the study runs, in this order, each step planned from the points of the steps before it:

1. strengths, the 16 sets of four header strengths (1 x 0.40, 1 x 0.80, 2 x 0.80 and 3 x 0.80 um), two footer finger widths (0.80 and 1.00 um) and two boost PMOS finger counts (2 and 3), at the committed lengths;
2. lengths, the 27 sets of 0.13, 0.18 and 0.24 um for the tree, the footer and the boost NMOS, at the best strengths;
3. retune, the 16 strengths again at the best lengths;
4. trees, 1 and 3 tree fingers at the best set;
5. longer, each length of the best set that sits at 0.24 um taken to 0.30 um, alone and together.

The best set is the one with the highest allowed f_PC once the extraction loss is taken off, then the higher limits, then the smaller clock load. Each point's limit at the corner's V_C and at the floor is bisected on the 50 MHz grid from 100 to 1500 MHz, starting at 400 and 350 MHz and stepping 200 MHz until a pass and a failure bracket it, within 12 rounds. The bisection assumes that a set passing one frequency passes every lower one, and this was not scanned here. The sweep holds 715 points in 5,686 runs at the slow corner.

f_slow_max of each stack
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Highest grid pass at the slow corner on schematics, under the benches' conditions. The rating on schematics and the allowed f_PC are those of the best set.
   :header-rows: 1

   * - stack, V_C source
     - f_slow_max at the corner's V_C
     - highest pass at the floor
     - best rating, schematics
     - allowed f_PC, extraction loss taken off
   * - inv, 0.38 V (62 points)
     - 450 MHz at 0.37 V, h2x80-f3x100-p2-L242418 (inv-ss-vc370-f0450-h2x80-f3x100-p2-L242418)
     - 450 MHz at 0.35 V, h2x80-f3x100-p2-L242418 (inv-ss-vc350-f0450-h2x80-f3x100-p2-L242418)
     - 350 MHz, h2x80-f3x100-p2-L242418 (450 and 450 MHz)
     - 250 MHz
   * - inv, 0.42 V (59 points)
     - 450 MHz at 0.41 V, h2x80-f3x100-p2-t1-L181318 (inv-ss-vc410-f0450-h2x80-f3x100-p2-t1-L181318)
     - 450 MHz at 0.39 V, h2x80-f3x100-p2-t1-L181318 (inv-ss-vc390-f0450-h2x80-f3x100-p2-t1-L181318)
     - 350 MHz, h2x80-f3x100-p2-t1-L181318 (450 and 450 MHz)
     - 250 MHz
   * - inv, 0.46 V (59 points)
     - 550 MHz at 0.45 V, h2x80-f3x100-p3-L181818 (inv-ss-vc450-f0550-h2x80-f3x100-p3-L181818)
     - 500 MHz at 0.43 V, h2x80-f3x100-p3-L181818 (inv-ss-vc430-f0500-h2x80-f3x100-p3-L181818)
     - 450 MHz, h2x80-f3x100-p3-L181818 (550 and 500 MHz)
     - 300 MHz
   * - inv, 0.50 V (60 points)
     - 600 MHz at 0.49 V, h2x80-f3x100-p3-L182418 (inv-ss-vc490-f0600-h2x80-f3x100-p3-L182418)
     - 550 MHz at 0.47 V, h2x80-f3x100-p3-L182418 (inv-ss-vc470-f0550-h2x80-f3x100-p3-L182418)
     - 500 MHz, h2x80-f3x100-p3-L182418 (600 and 550 MHz)
     - 350 MHz
   * - and2, 0.38 V (60 points)
     - 400 MHz at 0.37 V, h2x80-f3x100-p2-L241818 (and2-ss-vc370-f0400-h2x80-f3x100-p2-L241818)
     - 400 MHz at 0.35 V, h2x80-f3x100-p2-L241818 (and2-ss-vc350-f0400-h2x80-f3x100-p2-L241818)
     - 300 MHz, h2x80-f3x100-p2-L241818 (400 and 400 MHz)
     - 200 MHz
   * - and2, 0.42 V (59 points)
     - 400 MHz at 0.41 V, h2x80-f3x80-p2-L181318 (and2-ss-vc410-f0400-h2x80-f3x80-p2-L181318)
     - 400 MHz at 0.39 V, h2x80-f3x80-p2-L181318 (and2-ss-vc390-f0400-h2x80-f3x80-p2-L181318)
     - 300 MHz, h2x80-f3x80-p2-L181318 (400 and 400 MHz)
     - 200 MHz
   * - and2, 0.46 V (59 points)
     - 450 MHz at 0.45 V, h2x80-f3x80-p2-L181818 (and2-ss-vc450-f0450-h2x80-f3x80-p2-L181818)
     - 450 MHz at 0.43 V, h2x80-f3x80-p2-L181818 (and2-ss-vc430-f0450-h2x80-f3x80-p2-L181818)
     - 350 MHz, h2x80-f3x80-p2-L181818 (450 and 450 MHz)
     - 250 MHz
   * - and2, 0.50 V (59 points)
     - 450 MHz at 0.49 V, h2x80-f3x100-p2-L131318 (and2-ss-vc490-f0450-h2x80-f3x100-p2-L131318)
     - 450 MHz at 0.47 V, h2x80-f3x100-p2-L131318 (and2-ss-vc470-f0450-h2x80-f3x100-p2-L131318)
     - 350 MHz, h2x80-f3x100-p2-L131318 (450 and 450 MHz)
     - 250 MHz
   * - lat, 0.38 V (60 points)
     - 300 MHz at 0.37 V, h2x80-f3x100-p3-L241818 (lat-ss-vc370-f0300-h2x80-f3x100-p3-L241818)
     - 300 MHz at 0.35 V, h2x80-f3x100-p3-L241818 (lat-ss-vc350-f0300-h2x80-f3x100-p3-L241818)
     - 250 MHz, h2x80-f3x100-p3-L241818 (300 and 300 MHz)
     - 100 MHz
   * - lat, 0.42 V (59 points)
     - 300 MHz at 0.41 V, h1x80-f3x80-p2-L181318 (lat-ss-vc410-f0300-h1x80-f3x80-p2-L181318)
     - 300 MHz at 0.39 V, h1x80-f3x80-p2-L181318 (lat-ss-vc390-f0300-h1x80-f3x80-p2-L181318)
     - 250 MHz, h1x80-f3x80-p2-L181318 (300 and 300 MHz)
     - 100 MHz
   * - lat, 0.46 V (60 points)
     - 350 MHz at 0.45 V, h1x80-f3x80-p2-L181324 (lat-ss-vc450-f0350-h1x80-f3x80-p2-L181324)
     - 350 MHz at 0.43 V, h1x80-f3x80-p2-L181324 (lat-ss-vc430-f0350-h1x80-f3x80-p2-L181324)
     - 250 MHz, h1x80-f3x80-p2-L181324 (350 and 350 MHz)
     - 150 MHz
   * - lat, 0.50 V (59 points)
     - 400 MHz at 0.49 V, h1x80-f3x80-p2-L181318 (lat-ss-vc490-f0400-h1x80-f3x80-p2-L181318)
     - 350 MHz at 0.47 V, h1x80-f3x80-p2-L181318 (lat-ss-vc470-f0350-h1x80-f3x80-p2-L181318)
     - 300 MHz, h1x80-f3x80-p2-L181318 (400 and 350 MHz)
     - 200 MHz

Longer devices help every stack. The best sets have the tree, footer and boost NMOS at 0.18 or 0.24 um, where the committed 0.13 um sets reach 350 MHz (inverter), 300 MHz (AND2) and 200 MHz (latch) at the slow corner's 0.37 V in the strengths step. Taking a 0.24 um length to 0.30 um never raised a limit, and one or three tree fingers never raised a limit above that of two, so a wider two-high tree loses on its own gate and drain load what it gains in drive. A higher V_C buys about 50 MHz per 40 mV for the inverter and less for the two-high stacks.

The latch needs a weak header. With the committed 2 x 0.80 um header at 0.13 um it stores wrong bits even at 100 MHz at V_C = 0.37 V (lat-ss-vc370-f0100-h2x80-f3x80-p2-L131313, 24 of 48 bits wrong), because the header of the output that must fall holds it up against the two-high tree. A single 0.80 um header, or longer tree devices, lets the tree win (lat-ss-vc370-f0200-h1x80-f3x100-p2-L131313 passes).

Energy per bit against f_PC
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block's core energy per bit is estimated from the measured figures of one cell of each stack at the typical corner, its V_C source setting and f_PC, with SOUT sending one bit per cycle:

    E_bit = sum over stacks of N (E_clock + E_VC + (pi/2) C VDD^2 / Q)

E_clock is the net energy that the cell's clocks deliver over whole cycles (the evaluate and boost loss included), E_VC its V_C draw and C the mean of its PHI and PHIB loads (c_phi_ff and c_phib_ff), so that the last term is the cell's share of the tank's loss. The block is counted as N = 16 inverters, 7 AND2 cells (standing for the AND2 gates of reset and the strobe ring and the XOR2 gates of the four new bits) and 11 latches (seven state bits and four serialiser bits), 45 gate stages in all. That count comes from the block's function, since the block is not built.

For each f_PC from 100 MHz on the 50 MHz grid, every point whose allowed f_PC (extraction loss taken off) reaches it is a candidate, and the twelve with the least clock load at the slow corner for each stack and V_C are run at the typical corner at that f_PC (466 runs). For each V_C each stack takes its candidate of least energy at Q = 4, and the V_C of least block energy wins (study.energy.least_energy). A V_C at which one stack has no candidate is out.

.. list-table:: Least block energy per bit at the typical corner, with the sizes that give it. Each cell's energy per cycle is at Q = 4, tank share included.
   :header-rows: 1

   * - f_PC
     - V_C
     - energy per bit, Q = 4 and Q = 10
     - C_ph
     - inverter
     - AND2
     - latch
   * - 100 MHz
     - 0.38 V
     - 0.750 and 0.558 pJ
     - 0.566 pF
     - h1x40-f3x80-p2-L242418, 14.98 fJ (inv-tt-vc380-f0100-h1x40-f3x80-p2-L242418)
     - h1x40-f3x100-p2-L241818, 14.76 fJ (and2-tt-vc380-f0100-h1x40-f3x100-p2-L241818)
     - h1x80-f3x100-p2-L181324, 37.01 fJ (lat-tt-vc380-f0100-h1x80-f3x100-p2-L181324)
   * - 150 MHz
     - 0.46 V
     - 0.780 and 0.601 pJ
     - 0.527 pF
     - h1x40-f3x80-p2-L181818, 17.35 fJ (inv-tt-vc460-f0150-h1x40-f3x80-p2-L181818)
     - h1x40-f3x80-p2-L181818, 16.97 fJ (and2-tt-vc460-f0150-h1x40-f3x80-p2-L181818)
     - h1x80-f3x80-p2-t1-L181324, 34.85 fJ (lat-tt-vc460-f0150-h1x80-f3x80-p2-t1-L181324)
   * - 200 MHz
     - 0.50 V
     - 0.875 and 0.701 pJ
     - 0.513 pF
     - h1x40-f3x80-p2-L182418, 18.77 fJ (inv-tt-vc500-f0200-h1x40-f3x80-p2-L182418)
     - h1x80-f3x80-p2-L131313, 19.31 fJ (and2-tt-vc500-f0200-h1x80-f3x80-p2-L131313)
     - h1x80-f3x80-p2-L181318, 39.96 fJ (lat-tt-vc500-f0200-h1x80-f3x80-p2-L181318)

No V_C serves every stack above 200 MHz. As a hand check of the 200 MHz row, the cells' clock and V_C energies are 6.16 + 5.82 fJ (inverter), 1.57 + 11.86 fJ (AND2) and 4.39 + 22.80 fJ (latch), so the block takes 16 x 11.98 + 7 x 13.42 + 11 x 27.19 = 585 fJ per cycle. C_ph is (16 x 24.0 + 7 x 20.8 + 11 x 45.2) / 2 fF = 0.513 pF, whose tank share is (pi/2) x 0.513 pF x (1.2 V)^2 / 4 = 0.290 pJ, and the sum is 0.875 pJ.

The V_C draw of the latch is the largest term. The header of the falling output fights its tree for the whole evaluate window, so the draw per cycle grows as f_PC falls, and the latch's two gates draw 16.5 to 22.8 fJ per cycle from V_C. The eleven latches take about half of the block's energy in every row (49 to 54 percent). At a fixed V_C and set the draw per cycle grows as f_PC falls, at a near constant power (lat-tt-vc500-f0100-h1x80-f3x80-p2-L181318, lat-tt-vc500-f0150-h1x80-f3x80-p2-L181318 and lat-tt-vc500-f0200-h1x80-f3x80-p2-L181318 draw 45.2, 30.3 and 22.8 fJ per cycle, 4.5 uW each), while across the table the rows at a higher f_PC sit at a higher V_C. The table was first set against the plan's estimate of the kit-cell block, 0.6 pJ per bit, beside which the 100 MHz row at Q = 10 was 7 percent cheaper. The specification's core_energy row now holds the measured 0.39 pJ, and every row costs more than that at either Q. The figures are on schematics. Extraction adds clock load (50 percent on the chosen inverter, Energy at the specification's V_C, and about 60 percent on the earlier cell, Full-swing rating study, Clock charge per gate), which this table does not hold.

Recommendation
~~~~~~~~~~~~~~

No point meets 0.5 GHz. We recommend the rating first and the V_C second: the highest f_PC that all three stacks reach, and among the V_C settings that reach it the one of least block energy, as the plan chooses V_C for a given rating. That gives:

- V_C source 0.50 V (0.49 V at the slow corner, floor 0.47 V);
- f_PC 200 MHz;
- inverter h1x40-f3x80-p2-L182418 (header 1 x 0.40 um, tree 2 x 0.40 um at 0.18 um, footer 3 x 0.80 um at 0.24 um, boost NMOS 2 x 0.80 um at 0.18 um, boost PMOS 2 x 0.80 um);
- AND2 h1x80-f3x80-p2-L131313 (header 1 x 0.80 um, every length 0.13 um);
- latch h1x80-f3x80-p2-L181318 (header 1 x 0.80 um, tree and boost NMOS at 0.18 um, footer at 0.13 um).

This costs 0.875 pJ per bit at Q = 4 and 0.701 pJ at Q = 10, 12 percent more than 150 MHz at V_C = 0.46 V and 17 percent more than 100 MHz at V_C = 0.38 V (26 percent at Q = 10). Ranked by energy alone, the 100 MHz row wins, and it is the only row whose V_C stays within the specification's window (source 0.38 V, ceiling 0.40 V). Both choices change the specification, since one lowers f_PC to a fifth and the other also raises V_C past a locked ceiling, so we give both and the specification's owners choose. With the recommended point the specification would need:

- fpc at 200 MHz, and vc, vc_floor and the vc_high ceiling moved to 0.50, 0.47 and about 0.52 V;
- the layout generator to draw 0.18 and 0.24 um gates;
- the evaluate-current rows to be met again, because the boost NMOS at 0.18 um conducts far more at V_C = 0.50 V than at 0.38 V.

The 200 MHz is not firm. The latch must pass 240 MHz at 0.49 V once extracted, and its schematic limit less the 150 MHz loss leaves 250 MHz, one 10 MHz step of margin on a 50 MHz grid. The loss itself is known only to the grid (the reference passes 350 and fails 400 MHz on schematics, and passes 200 and fails 250 MHz extracted), it was measured on the inverter and not on a two-high tree with a feedback buffer, and a loss in proportion to the limit (0.57 of it) would leave the latch 229 MHz and allow only 150 MHz. None of the energy rows beats the kit-cell block once extraction is counted, since 60 percent more clock load on the tank share alone takes the 100, 150 and 200 MHz rows at Q = 10 to about 0.64, 0.67 and 0.77 pJ. Q = 4 is the paper's whole-system figure at 850 MHz, and a coil for 200 MHz on the same 29 pF per phase needs about six times the inductance, for which no Q has been stated. The drawn and extracted rating of these sets, an XOR2 stack and the evaluate current of the longer devices are the next steps, and signoff/pending keeps release:study:f_pc and release:study:vc_recommended until they are done.

Evaluate charge at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cells of every row of the energy table are run at the fast corner at their f_PC, with V_C 10 mV above the source setting. All pass.

.. list-table:: Net charge per cell and cycle from each clock into the cell over whole cycles at the fast corner (positive into the cell), and the V_C draw
   :header-rows: 1

   * - run
     - PHI
     - PHIB
     - V_C energy
   * - inv-ff-vc390-f0100-h1x40-f3x80-p2-L242418
     - +2.05 fC
     - +0.94 fC
     - 10.1 fJ
   * - and2-ff-vc390-f0100-h1x40-f3x100-p2-L241818
     - +2.34 fC
     - +0.54 fC
     - 9.9 fJ
   * - lat-ff-vc390-f0100-h1x80-f3x100-p2-L181324
     - +1.39 fC
     - +2.03 fC
     - 37.3 fJ
   * - inv-ff-vc470-f0150-h1x40-f3x80-p2-L181818
     - +4.71 fC
     - +0.03 fC
     - 11.7 fJ
   * - and2-ff-vc470-f0150-h1x40-f3x80-p2-L181818
     - +4.99 fC
     - -0.52 fC
     - 11.4 fJ
   * - lat-ff-vc470-f0150-h1x80-f3x80-p2-t1-L181324
     - -0.18 fC
     - +1.28 fC
     - 31.8 fJ
   * - inv-ff-vc510-f0200-h1x40-f3x80-p2-L182418
     - +6.44 fC
     - -0.50 fC
     - 11.3 fJ
   * - and2-ff-vc510-f0200-h1x80-f3x80-p2-L131313
     - -0.68 fC
     - -0.08 fC
     - 21.8 fJ
   * - lat-ff-vc510-f0200-h1x80-f3x80-p2-L181318
     - +0.03 fC
     - +1.47 fC
     - 42.9 fJ

At the fast corner the recommended inverter takes 6.4 fC per cycle from PHI that does not return, about 0.29 pC per cycle over 45 such stages, where the committed cell's extracted chain returns 4.6 fC more to PHI than it takes (inv-ff-vc390-f0500-h2x80-f3x80-p2-L131313-ext). What sets the sign was not looked into. The latch draws 43 fJ per cycle from V_C at the fast corner, and its peak from VDDP (45.9 uA) is larger than the committed inverter's, on which the droop bench is set (V_C droop and strap pitch, Draw per gate).

Choice at the specification's V_C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m study.candidates`` chose the committed set from the sweep's inverter points at the V_C source setting of 0.38 V, and writes study/candidates.csv (generated and committed, run on commit 0b168bd). Its conditions are read from the limits: the V_C settings, f_PC 500 MHz, the 90 percent swing and the 20 ps skew, and the bounds of the rows evaluate_current and evaluate_current_phib.

The pool is the sweep's points in the study's order (allowed f_PC with the extraction loss taken off, then the corner limit, the floor limit, the smaller clock load and the tag), and the candidates are the first four that the layout template can draw. It refused 40 of the first 43. Thirty-four have a 1.00 um footer finger, with which the NMOS and the 0.80 um PMOS do not leave room for the gate-contact rows (PMOS contacts from 2.210 um where the rows need 2.405 um). Six have three boost PMOS fingers against two boost NMOS fingers, which the sweep pairs but the template cannot draw, since each boost gate is one straight poly line. The refused sets allow no more than the first candidate: the best of them passes 450 MHz at the floor against 400 MHz, and both allow 250 MHz with the loss taken off.

.. list-table:: Candidates, in the study's order (rank among the 62 points)
   :header-rows: 1

   * - rank
     - set
     - limits at 0.37 and 0.35 V
     - allows f_PC
     - clock load at the corner limit
     - sites
   * - 6
     - h2x80-f3x80-p2-L242418
     - 450 and 400 MHz
     - 250 MHz
     - 24.42 fF
     - 30
   * - 29
     - h3x80-f3x80-p2-L242418
     - 400 and 400 MHz
     - 200 MHz
     - 26.55 fF
     - 32
   * - 34
     - h1x80-f3x80-p2-L242418
     - 400 and 350 MHz
     - 200 MHz
     - 23.40 fF
     - 30
   * - 44
     - h2x80-f3x80-p2-L131313
     - 350 and 300 MHz
     - 150 MHz
     - 20.95 fF
     - 25

Each candidate ran the evaluate-current bench (inv_evaluate_current as ``python3 -m ibel.benches`` writes it for the set) on its schematic at the typical, slow and fast corners, at 500 MHz and each corner's V_C. The fast corner is reported only, because the locked limits judge typical and slow.

.. list-table:: Evaluate current on schematics, PHI and PHIB in uA per um of boost width (rows at most 1.5)
   :header-rows: 1

   * - set
     - typical
     - slow
     - fast
   * - h2x80-f3x80-p2-L242418
     - 0.024 and 0.249
     - 0.089 and 0.256
     - 0.108 and 0.226
   * - h3x80-f3x80-p2-L242418
     - 0.116 and 0.258
     - 0.258 and 0.270
     - 0.006 and 0.228
   * - h1x80-f3x80-p2-L242418
     - 0.130 and 0.246
     - 0.060 and 0.285
     - 0.192 and 0.227
   * - h2x80-f3x80-p2-L131313
     - 0.357 and 0.226
     - 0.437 and 0.233
     - 0.253 and 0.195

.. list-table:: The study's chain at the fast corner, V_C 0.39 V and 500 MHz: net charge per cell and cycle from each clock (positive into the cell) and the V_C draw
   :header-rows: 1

   * - run
     - verdict
     - PHI
     - PHIB
     - V_C energy
   * - inv-ff-vc390-f0500-h2x80-f3x80-p2-L242418
     - pass
     - -0.561 fC
     - +1.801 fC
     - 6.54 fJ
   * - inv-ff-vc390-f0500-h3x80-f3x80-p2-L242418
     - pass
     - -1.979 fC
     - +1.910 fC
     - 8.27 fJ
   * - inv-ff-vc390-f0500-h1x80-f3x80-p2-L242418
     - pass
     - +0.660 fC
     - +1.619 fC
     - 3.58 fJ
   * - inv-ff-vc390-f0500-h2x80-f3x80-p2-L131313
     - pass
     - -3.515 fC
     - +1.570 fC
     - 6.29 fJ

The rule keeps the candidates that meet both rows at the typical and slow corners and takes the first of them in the study's order. All four meet both rows with room, and the first, h2x80-f3x80-p2-L242418, went into cells/sizes.toml. The longer boost NMOS takes less from PHI than the 0.13 um pair at 0.38 V, not more, so the concern of design review row 46 does not arise at the specification's V_C. It was raised for 0.50 V, which no run here reached. The choice rule is tested with two candidates in both orders, a candidate just past a row at one corner, and missing and garbled records (tests/test_candidates.py).

Energy at the specification's V_C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``--part committed`` runs the committed inverter at the typical corner and 0.38 V, on schematics and extracted, at each f_PC that it allows (100 to 250 MHz). These are rows of study/rating.csv, run on commit 4441372.

.. list-table:: Committed inverter per cell and cycle at the typical corner and 0.38 V: PHI and PHIB load, net clock energy and V_C draw
   :header-rows: 1

   * - f_PC
     - schematic
     - extracted
     - load ratio
   * - 100 MHz
     - 15.76 and 11.34 fF, 2.54 fJ, 17.22 fJ
     - 22.24 and 18.41 fF, 3.16 fJ, 17.13 fJ (inv-tt-vc380-f0100-h2x80-f3x80-p2-L242418-ext)
     - 1.500
   * - 150 MHz
     - 15.66 and 11.36 fF, 2.77 fJ, 11.36 fJ
     - 22.11 and 18.38 fF, 3.49 fJ, 11.27 fJ
     - 1.499
   * - 200 MHz
     - 15.59 and 11.31 fF, 2.97 fJ, 8.42 fJ
     - 22.01 and 18.29 fF, 3.76 fJ, 8.34 fJ
     - 1.498
   * - 250 MHz
     - 15.54 and 11.26 fF, 3.16 fJ, 6.66 fJ
     - 21.92 and 18.25 fF, 4.06 fJ, 6.60 fJ
     - 1.499

Extraction adds half again to the clock load and 25 to 29 percent to the net clock energy, and leaves the V_C draw as it is. The draw per cycle falls as f_PC rises, at about 1.7 uW, because the headers fight the tree for the whole evaluate window, and the two 0.80 um headers of this set draw nearly four times what the 0.40 um header of the energy table's 100 MHz inverter draws (17.1 against 4.6 fJ per cycle).

The block estimate at 0.38 V takes this inverter extracted. AND2 is not drawn, so it takes the least-energy schematic point of the energy table (h1x40-f3x100-p2-L241818) with its clock load and net clock energy scaled by the inverter's load ratio and its V_C draw as measured. The latch takes the figures of the drawn boost_lat_1 from its extracted chain at tt (Extracted latch, below), unscaled. That chain passes at tt up to 200 MHz, but the drawn latch allows no f_PC on the grid at the slow corner, so no row below is rated.

.. list-table:: Block energy per bit at 0.38 V with the committed inverter and the latch extracted, AND2 scaled (``--report``, rows of parts committed and latch_ext)
   :header-rows: 1

   * - f_PC
     - latch per cycle, extracted
     - block, Q = 4
     - block, Q = 10
     - C_ph
   * - 100 MHz
     - 39.37 and 36.65 fF, 6.06 fJ, 15.00 fJ (latlib-tt-vc380-f0100-h1x80-f3x80-p2-t1-L241818-ext)
     - 1.116 pJ
     - 0.820 pJ
     - 0.873 pF
   * - 150 MHz
     - 39.20 and 36.46 fF, 7.28 fJ, 10.34 fJ
     - 0.993 pJ
     - 0.698 pJ
     - 0.868 pF
   * - 200 MHz
     - 39.09 and 36.36 fF, 8.37 fJ, 7.93 fJ
     - 0.944 pJ
     - 0.646 pJ
     - 0.878 pF

At 250 MHz no AND2 point is rated at 0.38 V. Before the latch was drawn only 100 MHz had a latch set rated at 0.38 V, and the block there was estimated at 1.163 pJ per bit with Q = 4 and 0.864 pJ with Q = 10 from the schematic point h1x80-f3x100-p2-L181324 scaled by 1.50. The extracted latch loads the clocks by 1.74 and 1.87 times its schematic figures (22.68 and 19.65 fF, latlib-tt-vc380-f0100-h1x80-f3x80-p2-t1-L241818-sch), more than the inverter's 1.50, but it draws less from V_C than that point (15.00 against 17.39 fJ), so the block at 100 MHz comes out 4 percent lower. As a hand check at Q = 4 and 100 MHz, the extracted inverter costs 3.16 + 17.13 + (pi/2) x 20.33 fF x (1.2 V)^2 / 4 = 31.78 fJ per cycle, the scaled AND2 19.94 fJ as before, and the extracted latch 6.06 + 15.00 + (pi/2) x 38.01 fF x (1.2 V)^2 / 4 = 42.55 fJ, and 16 x 31.78 + 7 x 19.94 + 11 x 42.55 fJ is 1.116 pJ. That is nearly three times the kit-cell block's 0.39 pJ at Q = 4 and twice at Q = 10, so with these cells the block does not break even at the specification's V_C. The V_C draw alone is 0.47 pJ of the 1.12 pJ.

Drawn latch sets at the specification's V_C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The study's best latch sets at 0.38 V have a three-finger footer of 1.00 um fingers, three boost PMOS fingers or two tree fingers, and the latch's layout template draws none of these. It draws a tree device as one 0.40 um finger, so that each node between two series gates is one diffusion, footer fingers of at most 0.80 um, a boost pair of two fingers of each type and a header of one or two 0.80 um fingers. ``--part latch`` of the rating study takes the tree, footer and boost NMOS lengths of the study's latch points at 0.38 V in the study's order, the first five distinct ones (L241818, L181324, L241324, L242418 and L181824), and rates each with both headers, one tree finger, f3x80 and p2. Each limit is bisected as in the sweep. The ten sets took 80 runs at the slow corner, rows of part latch in study/rating.csv, run on commit 2528d24, with their decks and logs in build/rating_latch/.

These are sets of the study's latch stack, whose load and hold branches share one footer in each tree. Every cell of the chain takes the set of the point, so the chain's inverters have one tree finger as well.

.. list-table:: Drawn latch sets at the slow corner under the benches' conditions, in the study's order. Every set is f3x80-p2-t1. A limit is the highest grid pass below the lowest failure, and the run at each limit is lat-ss-vc370-fFREQ-TAG or lat-ss-vc350-fFREQ-TAG.
   :header-rows: 1

   * - set
     - limits at 0.37 and 0.35 V
     - allows f_PC on schematics
     - allows f_PC, extraction loss taken off
     - clock load at the corner limit
   * - h2x80 L242418
     - 300 MHz (margin 0.1 percent) and 250 MHz
     - 250 MHz
     - 100 MHz
     - 48.70 fF
   * - h1x80 L241818
     - 250 and 250 MHz
     - 200 MHz
     - none
     - 43.16 fF
   * - h1x80 L181324
     - 250 and 250 MHz
     - 200 MHz
     - none
     - 44.72 fF
   * - h1x80 L241324
     - 250 and 250 MHz
     - 200 MHz
     - none
     - 44.94 fF
   * - h1x80 L242418
     - 250 and 250 MHz
     - 200 MHz
     - none
     - 45.46 fF
   * - h1x80 L181824
     - 250 and 250 MHz
     - 200 MHz
     - none
     - 46.33 fF
   * - h2x80 L241818
     - 250 and 250 MHz
     - 200 MHz
     - none
     - 47.03 fF
   * - h2x80 L181324
     - 250 and 250 MHz
     - 200 MHz
     - none
     - 48.58 fF
   * - h2x80 L241324
     - 250 and 250 MHz
     - 200 MHz
     - none
     - 48.81 fF
   * - h2x80 L181824
     - 250 and 250 MHz
     - 200 MHz
     - none
     - 50.16 fF

Every failure above a limit is a level failure at stage 3 with no wrong bit. The drawn sets lose 50 MHz at the corner's V_C against the study's best latch set (300 and 300 MHz), and only h2x80-f3x80-p2-t1-L242418 keeps 300 MHz there. With the committed inverter's extraction loss taken off, it is the only drawn set that allows an f_PC on the grid (100 MHz), and it does so by a margin of 0.1 percent at 300 MHz (lat-ss-vc370-f0300-h2x80-f3x80-p2-t1-L242418). The template draws these sets only with a footer for each branch, and with those footers it loses two grid steps at the corner's V_C (Latch arrangement, Limits).

Latch candidates
~~~~~~~~~~~~~~~~

``python3 -m study.candidates --stack lat`` (``make lat-candidates``) applies the inverter's choice rule to the latch and writes study/lat_candidates.csv (generated and committed, run on commit 8b17671 with the module of this section, which that commit does not hold). Its pool is the own-footer sets of the arrangement study (Latch arrangement, below), read from study/lat_arrangement.csv, because boost_lat_1 has a footer for each branch and the template cannot draw the shared foot of the rating's latch stack. The sets are taken in the study's order with the committed inverter's extraction loss taken off, and the candidates are the first four that ibel.layout.latch.cell_sites draws. There is no stand-in filter. The pool stops with a message where the file is missing or garbled, has no own-footer rows, or was run at another V_C than the limits give.

The sizes table of a set for boost_lat_1 keeps the header, tree, boost pair and lengths, and gives each footer one finger of the set's footer finger width. The template draws all ten own-footer sets, the h1x80 sets in 56 sites and the h2x80 sets in 58. With the loss taken off none of them allows an f_PC on the grid, so the order falls to the limits and then to the clock load. The four h1x80 sets that pass 250 MHz at the corner's V_C come first. The h1x80 set at L181324 and every two-finger header lose one or two grid steps there, and they come after them.

.. list-table:: Latch candidates, in the study's order (rank among the ten own-footer sets). Every set is f3x80-p2-t1 and allows no f_PC once the loss is taken off.
   :header-rows: 1

   * - rank
     - set
     - limits at 0.37 and 0.35 V
     - allows f_PC on schematics
     - clock load at the corner limit
     - sites
   * - 1
     - h1x80 L241818
     - 250 and 200 MHz
     - 200 MHz
     - 39.05 fF
     - 56
   * - 2
     - h1x80 L242418
     - 250 and 200 MHz
     - 200 MHz
     - 40.19 fF
     - 56
   * - 3
     - h1x80 L241324
     - 250 and 200 MHz
     - 200 MHz
     - 41.67 fF
     - 56
   * - 4
     - h1x80 L181824
     - 250 and 200 MHz
     - 200 MHz
     - 42.27 fF
     - 56

Each candidate ran lat_evaluate_current on its boost_lat_1 schematic at the typical, slow and fast corners, at 500 MHz and each corner's V_C. The specification's rows bound inv_evaluate_current, and the same 1.5 uA per um is held here on the latch's figures, which are per um of the width whose channel ends on each clock (the mux's boost pair of one type and the buffer's of the other, 6.4 um each). The bench takes the library cell, so a tag gives the same figures as in the earlier pool from the shared-foot rows.

.. list-table:: Latch evaluate current on schematics, PHI and PHIB in uA per um (rows at most 1.5; the fast corner is reported only)
   :header-rows: 1

   * - set
     - typical
     - slow
     - fast
   * - h1x80-f3x80-p2-t1-L241818
     - 0.157 and 0.100
     - 0.169 and 0.105
     - 0.144 and 0.119
   * - h1x80-f3x80-p2-t1-L242418
     - 0.146 and 0.110
     - 0.158 and 0.107
     - 0.129 and 0.133
   * - h1x80-f3x80-p2-t1-L241324
     - 0.119 and 0.130
     - 0.144 and 0.142
     - 0.104 and 0.147
   * - h1x80-f3x80-p2-t1-L181824
     - 0.099 and 0.131
     - 0.123 and 0.133
     - 0.078 and 0.146

The fast chain is the arrangement study's own-footer chain (stack latown), so its run ids begin with latown.

.. list-table:: The own-footer latch chain at the fast corner, V_C 0.39 V and 500 MHz, per latch cell and cycle (positive into the cell)
   :header-rows: 1

   * - run
     - verdict
     - PHI
     - PHIB
     - V_C energy
   * - latown-ff-vc390-f0500-h1x80-f3x80-p2-t1-L241818
     - pass
     - -1.342 fC
     - -0.054 fC
     - 6.61 fJ
   * - latown-ff-vc390-f0500-h1x80-f3x80-p2-t1-L242418
     - pass
     - -1.271 fC
     - +0.166 fC
     - 6.52 fJ
   * - latown-ff-vc390-f0500-h1x80-f3x80-p2-t1-L241324
     - pass
     - -0.695 fC
     - +0.252 fC
     - 5.50 fJ
   * - latown-ff-vc390-f0500-h1x80-f3x80-p2-t1-L181824
     - pass
     - -0.731 fC
     - +0.541 fC
     - 5.06 fJ

All four meet both rows by a wide margin, and the rule chooses h1x80-f3x80-p2-t1-L241818, which is the [boost_lat_1] of cells/sizes.toml already, so the committed sizes stay. It allows 200 MHz on schematics and no f_PC on the grid once the inverter's extraction loss is taken off. The chosen set's fast chain was run again with the library generator's boost_lat_1 in place of the own-footer bench (build/lat_candidates/library/library-latown-ff-vc390-f0500-h1x80-f3x80-p2-t1-L241818), and it gives the same verdict, net charges and V_C draw to the last printed digit. The evaluate current of the committed cell is simulated again by signoff's lat_evaluate_current rows.

The rule is tested with the tests of the inverter's choice. The latch's pool is tested on a case file of own-footer rows with the template itself. A three-finger header and a two-finger tree are refused with the template's messages, the shared rows are left out, the study's order holds in both directions, equal limits go to the lighter clock load in both orders and the pool stops at four. Rows run 1 mV away from the limits' V_C, a file without own-footer rows, a missing extraction loss and a missing or garbled file each stop the pool.

Inverter rating with latch inputs as its load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The committed inverter is rated for two inverter gates and 2 fF per rail. A latch input presents more: EN carries two tree gates per rail and D one. ``--part load`` runs the reference rating again with a boost_lat_1 schematic in place of every load inverter of the chain, with EN and D both on the net, so each rail carries the three tree gates of one latch's inputs beside the next stage (stage 4 has two latches). The latch is the circuit of commit 2691a9c at the sizes of cells/sizes.toml (h1x80-f1x80-p2-t1-L241818). The extracted chain takes both inverter masters drawn again by the layout generator into build/ratload/layout/ and extracted by ``signoff extract`` into build/ratload/extracted/, which ``--extracted`` names, and they give the reference run inv-ss-vc370-f0300-h2x80-f3x80-p2-L242418-ext again to the last digit (margin 3.2 percent, 21.08 and 17.63 fF). Such a latch holds one value once it has loaded, because EN and D are the same signal. On the extracted chain the load is run a second way (stack invlatsw), with two latches in place of each load inverter: one with EN on the net and D from an ideal stream, and one with D on the net and EN from another, so that the net carries the same gates and both latches load and hold. The 24 runs are rows of part load, with their decks in build/rating_load/.

.. list-table:: Committed inverter at the slow corner under the benches' conditions with latch inputs as its load, highest grid pass and lowest failure, against the reference rating
   :header-rows: 1

   * - chain
     - V_C 0.37 V
     - V_C 0.35 V
     - allows f_PC
     - with load inverters
   * - schematic
     - 450 MHz, margin 1.4 percent (invlat-ss-vc370-f0450-h2x80-f3x80-p2-L242418-lat-h1x80-f1x80-p2-t1-L241818), 500 MHz fails
     - 400 MHz, margin 2.9 percent, 450 MHz fails
     - 350 MHz
     - 450 and 400 MHz, 350 MHz
   * - extracted
     - 350 MHz, margin 2.1 percent (invlat-ss-vc370-f0350-h2x80-f3x80-p2-L242418-lat-h1x80-f1x80-p2-t1-L241818-ext), 400 MHz fails
     - 350 MHz, margin 0.7 percent, 400 MHz fails
     - 250 MHz
     - 300 and 300 MHz, 250 MHz
   * - extracted, latches loading and holding
     - 350 MHz, margin 2.1 percent (invlatsw-ss-vc370-f0350-h2x80-f3x80-p2-L242418-lat-h1x80-f1x80-p2-t1-L241818-ext), 400 MHz fails
     - 350 MHz, margin 0.8 percent, 400 MHz fails
     - 250 MHz
     - 300 and 300 MHz, 250 MHz

The rating of 250 MHz holds with latch inputs as the load. The extracted chain even passes one grid step higher at both points, which the load does not explain. A second simulation with zero-volt sources in the inputs of one load (stage 2's, at 300 MHz and 0.37 V on schematics) measures 1.04 fC per rail and cycle into the latch against 0.70 fC into the load inverter, a ratio of 1.49 where the tree-gate width gives 1.5, so the latch is the heavier load. It adds about 0.35 fF to a net that carries 2 fF of wire, the next stage's gate and the driver's own outputs. With the latches loading and holding, the limits and margins are those of the held latches within 0.1 percent. A copy of the deck of invlatsw-ss-vc370-f0350-h2x80-f3x80-p2-L242418-lat-h1x80-f1x80-p2-t1-L241818-ext with measures on the two latches of stage 2's output shows each of them at both values (about 0.96 V apart) in the troughs of its PHI over the judged cycles.

Checks
~~~~~~

- A second simulation of the per-cell figures (tests/test_rating.py, test_inverter_chain_agrees_with_the_clock_charge_probe_chain). The probe chain of the clock-charge check, a separate deck with zero-volt sources in every clock and V_C connection, runs the committed set at tt, 0.38 V, 500 MHz and 90 percent swing with no skew, and the test fails where its clock load, net clock energy or charge from VDDP per cell differ from this chain's by more than 5 percent. For the earlier 0.13 um set they agreed within 0.1 percent (11.64 and 10.60 fF, 3.506 fJ and 7.472 fC).
- A second simulation of the verdict and levels at the rating's conditions (test_rating_chain_agrees_with_the_logic_stage_chain_of_masters). The full-swing study's chain of masters, another deck, with phib 20 ps late and the limits' swing, runs the committed set at 350 MHz at the slow corner, and the test fails on a different verdict or worst levels more than 0.2 percent of VDD apart. For the earlier 0.13 um set it gave the same verdicts at 350 and 400 MHz and the same worst levels (90.5 and 81.8 percent high, split4-ss-vc370-f0350-n22322-skew20-sw90 and split4-ss-vc370-f0400-n22322-skew20-sw90).
- The block energy's hand sums above, and the unit tests of study.energy.least_energy and study.energy.recommend, which hold two points in both orders, a point rated below f_PC, a V_C without every stack, and missing, garbled and doubled records. study.rating.committed_energy is tested with the schematic and extracted rows in both orders, a missing or failing extracted run and a garbled load.

What was not run
~~~~~~~~~~~~~~~~

- The extracted rating of any set but the committed one and the earlier 0.13 um one, since no AND2 or latch layout exists and the other inverter sets were not drawn. The extraction loss is the committed inverter's, taken off every stack and V_C as an estimate.
- The evaluate-current bench on the recommended sets at V_C 0.50 V (design review row 46). The candidates at 0.38 V ran it, and the fast corner's net PHI charge of the recommended inverter at 0.50 V is not explained.
- XOR2. Its trees are two high like the latch's mux, and the AND2 stack stands for it in the energy count.
- Rating runs at the typical and fast corners. The typical corner was run only for the energy, and the fast corner only for the cells of the energy table.
- Each stack driven and loaded by inverters at the inverter's own sizes. Every cell of a chain takes the set of the point, so a block that mixes the recommended sets is not run as such.
- A full factorial of the dimensions, a scan of the grid below each limit, other data seeds, sf and fs corners, mismatch, droop and an LC tank in the chains.
- The energy ranking at Q = 10 (the cells are chosen at Q = 4 and the table gives both totals).

Runs and commands
~~~~~~~~~~~~~~~~~

``python3 -m study.rating --jobs 6`` runs the parts reference, sweep, energy, fast, droop and committed in order and reuses every row already in the results file, so a run stopped part way goes on where it stopped. ``--part NAME`` runs one part, ``--stacks`` and ``--vc`` narrow the sweep, and ``--report`` prints the summary from the CSV and runs nothing. The rows here were made with ``--part reference --part sweep`` and then ``--part sweep --part energy --part fast --part droop``, on 6 processes. The part droop is the chain that the droop bench takes its draw from (V_C droop and strap pitch). After the choice of the set, ``--part reference --part droop`` and then ``--part committed`` ran on 3 processes.

Full-swing rating study
-----------------------

This section is the earlier rating study, run on the inverter alone with the clocks from 0 to VDD, before the chains took the swing from the limits. Its rating needed the slow corner to pass 600 MHz (1.2 x 0.5 GHz) at V_C = 0.37 V and 500 MHz at V_C = 0.35 V, on extracted cells with phib 20 ps late. No set met it, and the committed set passed 400 MHz at 0.37 V and 350 MHz at 0.35 V there, which rated the power-clock at 300 MHz.

The chain figures of this section come from ``python3 -m study.logic_stage``, which writes study/logic_stage.csv (generated and committed). A run id quoted here without a folder is a row of that file, and its deck and log are in build/study/RUN_ID/ (extracted runs in build/study_extracted/runs/RUN_ID/). The clock-charge figures come from ``python3 -m study.clock_charge`` and name their run folder, build/clock_charge_split/ or build/study_energy/. Neither folder is committed. The clock-charge check still runs its chains at full swing, because its hand sum takes each clock from 0 to VDD.

Topology
~~~~~~~~

We compared the split footer with one footer shared by both trees (the shared foot). On speed they are equal. Over the 162 finger sets that both have, the split footer raises f_slow_max for 13 sets, lowers it for 13 and leaves it equal for 136, and every set that passes both schematic points reaches f_slow_max = 600 MHz with either topology (Finger sweep, below).

They differ in the energy the clocks lose. While a gate boosts, its driver evaluates, so both of the gate's inputs sit near VDDP and both trees conduct. With a shared foot the two trees then form a path from the high output through the foot to the low output, and PHIB feeds PHI through the boost pair. The split footer has no such path, because foot0 and foot1 are separate nets. The clock-charge check holds the clocks at each phase in turn and finds 9.6 fC per gate per cycle from PHIB into PHI with the shared foot at the typical corner and 19.4 fC at the fast corner (phases-shared-tt-vc380-f0500-n22322, phases-shared-ff-vc400-f0500-n22322), and at most 0.001 fC with the split footer (phases-split-CORNER-vcVC-f0500-n22322).

.. list-table:: Net clock energy per gate per cycle over whole cycles, 2/2/3/2/2, 500 MHz. Probe runs PREFIX-CORNER-vcVC-f0500-probe-n22322 in build/clock_charge_split/, PREFIX inv4 for the shared foot and split4 for the split footer.
   :header-rows: 1

   * - corner, V_C
     - shared foot, PHI + PHIB
     - split footer, PHI + PHIB
   * - tt, 0.38 V
     - 0.15 + 8.47 = 8.62 fJ
     - 0.76 + 3.33 = 4.09 fJ
   * - ss, 0.37 V
     - 0.38 + 4.71 = 5.09 fJ
     - 0.78 + 3.02 = 3.80 fJ
   * - ff, 0.40 V
     - -0.41 + 17.27 = 16.86 fJ
     - 0.67 + 3.59 = 4.26 fJ

The first ranking charged the clocks only the assumed loss (1 - r) C_ph VDD^2 with r = 60 percent and left this loss out. That favours the smaller clock load, so it preferred the shared foot. With the measured loss in the ranking the split footer is cheaper for each of the three finger sets that pass with both topologies (n22322, n32323 and n32333, Energy per bit, below), and the product uses it (ibel/circuits.py). The shared foot is kept in the study as benches/study/boost_inv_sep.sp.

The first study attributed the cost of a wider tree to the shared foot. The sweep does not bear that out. A 2-finger tree passes with either topology, and a 3-finger tree, which only the split footer has, passes in one set (n33333).

Testbenches
~~~~~~~~~~~

Two chains are used. Both have five inverters. Stage 0 takes ideal full-rail dual-rail data, and stages 1 to 4 are judged. Even stages run on phase a and odd stages on phase b.

- Schematic chain (benches/study/inv_chain.cir). Every stage is the study cell (benches/study/boost_inv_sep.sp for the shared foot, benches/study/boost_inv_split.sp for the split footer) with its own ideal PHI and PHIB sources, and phase b is exactly in antiphase.
- Chain of masters (benches/study/inv_chain_masters.cir). Stages on phase a are boost_inv_1 with PHI on net phi. Stages on phase b are boost_inv_1_r, whose PHI pin is on net phib and PHIB pin on phi, as in a block where track 1 carries phi in every row. The load gates take the master that their phase implies. Net phib is 20 ps late against its ideal antiphase. The cells are the extracted netlists of both masters (extracted runs, prefix ext4) or the study cell under both names (skewed runs, suffix -skew20 or -skew0). The study checks that each extracted subcircuit has the schematic's ports in the order A A_N Y Y_N PHI PHIB VDDP VSSP VDD VSS and stops otherwise.

Common to both:

- Every output drives two gate inputs on the swapped clocks (the next stage and a load gate, or two load gates after stage 4) and 2 fF of wire on each rail.
- PHI and PHIB are sinusoids from 0 to VDD. VDDP and VSSP are ideal sources at VDD/2 plus and minus V_C/2.
- The data is PRBS7 (x^7 + x^6 + 1) from seed 0x2D. Four cycles settle and 24 are judged, so 96 boost samples per run.
- The kit's ngspice models are loaded through its own .spiceinit, with one thread per process. The maximum time step is 1/100 of a period.

A run passes when, at the trough of each judged stage's own PHI, the high output is above 90 percent of VDD, the low output is below 10 percent and Y carries the expected bit, for every sample. The level margin is the smaller of the worst high level less 90 percent and 10 percent less the worst low level, in percent of VDD. In the chain of masters the samples stay at the ideal troughs, so phase b is sampled 20 ps early against its own clock.

With the study cell under both names and no skew, the chain of masters gives the schematic chain's result (inv4-ss-vc370-f0600-n21322-skew0 and inv4-ss-vc370-f0600-n21322 both reach a worst high level of 90.3 percent).

.. list-table:: Corners
   :header-rows: 1

   * - corner
     - models
     - VDD
     - temperature
   * - tt
     - mos_tt, res_typ, cap_typ
     - 1.20 V
     - 25 C
   * - ss
     - mos_ss, res_wcs, cap_wcs
     - 1.08 V
     - 125 C
   * - ff
     - mos_ff, res_bcs, cap_bcs
     - 1.32 V
     - -40 C

The rating points are read from the specification's limits (slow corner V_C, vc_floor, fpc and skew).

Finger sweep
~~~~~~~~~~~~

Every device is l = 0.13 um. Each finger has a fixed width (header 0.80, tree 0.40, footer 0.80, boost_n 0.80 and boost_p 0.80 um), and a device's width is its finger count times that. The sweep runs 1 to 3 fingers for the header, footer, boost_n and boost_p, and 1 to 2 (shared foot) or 1 to 3 (split footer) for the tree. That makes 162 shared-foot sets and 243 split-footer sets. A set's tag lists its finger counts in the order header, tree, footer, boost_n, boost_p (n22322 is 2/2/3/2/2).

The runs were made in this order, each bounded by count:

- Screen (part screen). Every set at 600 MHz and 0.37 V, and the sets that pass there again at 500 MHz and 0.35 V. A set that fails the first point is not run at the second.
- f_slow_max (parts limit and scan). Starting from the screen's 600 MHz point, each set is bisected on the 50 MHz grid from 250 MHz to 2000 MHz until a pass and a failure one grid step apart bracket it. A set that passes steps up through 800, 1000, 1400 and 2000 MHz before bisecting. This assumes that a set passing one frequency passes every lower one. For the nine sets that pass both points, every grid point below 600 MHz that the bisection skipped was then run (part scan), and all passed. No run anywhere passed above a failure of the same set.

f_slow_max at V_C = 0.37 V, from the screen, limit and scan rows of each set, spreads as follows.

.. list-table:: Sets by f_slow_max at the slow corner, V_C = 0.37 V, ideal clocks
   :header-rows: 1

   * - f_slow_max
     - shared foot
     - split footer
   * - 600 MHz
     - 5
     - 4
   * - 550 MHz
     - 15
     - 25
   * - 500 MHz
     - 17
     - 23
   * - 450 MHz
     - 45
     - 57
   * - 400 MHz
     - 45
     - 72
   * - 350 MHz
     - 26
     - 40
   * - 300 MHz
     - 6
     - 13
   * - 250 MHz
     - 3
     - 5
   * - below 250 MHz
     - 0
     - 4

No set passes 650 MHz. The best level there is a worst high of 84.7 percent (split4-ss-vc370-f0650-n32333). Every passing set has a 3-finger footer, so the footer's range limits the speed.

.. list-table:: Sets that pass both schematic points, cheapest first. The corner and floor columns give the level margin at 600 MHz, 0.37 V (run PREFIX-ss-vc370-f0600-TAG, PREFIX split4 or inv4) and at 500 MHz, 0.35 V (PREFIX-ss-vc350-f0500-TAG). f_slow_max is 600 MHz for all, with the failure at 650 MHz in PREFIX-ss-vc370-f0650-TAG. The skewed column is the worst high level at 600 MHz, 0.37 V with phib 20 ps late (PREFIX-ss-vc370-f0600-TAG-skew20). The energy is measured at tt (Energy per bit, below).
   :header-rows: 1

   * - topology, tag
     - corner margin
     - floor margin
     - skewed high
     - sites
     - energy at Q = 4, Q = 10 (pJ per bit)
   * - split, n22322
     - 1.1 %
     - 7.0 %
     - 85.7 %
     - 25
     - 0.73, 0.54
   * - shared, n21322
     - 0.3 %
     - 6.9 %
     - 84.0 %
     - not drawn
     - 0.77, 0.60
   * - shared, n22322
     - 0.8 %
     - 6.9 %
     - 84.2 %
     - not drawn
     - 0.89, 0.73
   * - split, n32323
     - 0.0 %
     - 6.7 %
     - 83.1 %
     - undrawable
     - 0.90, 0.67
   * - split, n32333
     - 1.6 %
     - 7.4 %
     - 85.3 %
     - 28
     - 0.95, 0.70
   * - split, n33333
     - 0.4 %
     - 7.0 %
     - 83.7 %
     - 28
     - 0.99, 0.73
   * - shared, n31333
     - 0.2 %
     - 7.1 %
     - 83.3 %
     - not drawn
     - 0.99, 0.77
   * - shared, n32323
     - 0.0 % (high 90.04 %)
     - 6.7 %
     - 81.6 %
     - not drawn
     - 1.10, 0.91
   * - shared, n32333
     - 1.8 %
     - 7.3 %
     - 84.7 %
     - not drawn
     - 1.16, 0.95

The cell width in 0.48 um sites is what the layout generator gives for the set (ibel.layout.inverter.cell_sites). The generator draws the split footer only, so shared-foot sets have no width, and it cannot draw a boost pair whose NMOS and PMOS finger counts differ (n32323). Every skewed run at 500 MHz and 0.35 V passes, with margins from 2.5 to 4.9 percent.

Rating
~~~~~~

Phase skew on schematics
^^^^^^^^^^^^^^^^^^^^^^^^

Phib 20 ps late costs about 5 percent of high level at 600 MHz. The chain of masters on the study cell without skew reproduces the schematic chain, so the loss comes from the skew. No passing set keeps 600 MHz at 0.37 V with the skew (best worst high 85.7 percent, split4-ss-vc370-f0600-n22322-skew20), while all pass 500 MHz at 0.35 V (split4-ss-vc350-f0500-n22322-skew20, margin 4.9 percent). The skewed runs sample at the ideal troughs, which costs the late phase a little as well.

Extracted cells
^^^^^^^^^^^^^^^

The extracted part builds each set in a scratch copy of the committed tree (``git archive HEAD``), with cells/sizes.toml rewritten for the set, by ``make cells`` and then ``signoff extract`` for both masters. The rebuilt schematics are put in place of the committed ones first, because signoff extract checks the layout against them. The commit is the source column of each extracted row (6d7129790be9 for the runs here, the first generator with fingers and the split footer). The runs take the passing schematic sets of the drawn topology in order of energy and stop at the first set that passes both points, or after eight sets. None passed, so every drawable passing split set was extracted. The first study's single-finger set (n11111) is run as a reference. Each extracted set is then bisected on the grid at both V_C.

.. list-table:: Extracted chain of both masters, slow corner, phib 20 ps late. Run ids are ext4-ss-vc370-fFREQ-TAG and ext4-ss-vc350-fFREQ-TAG.
   :header-rows: 1

   * - tag
     - sites
     - 600 MHz, 0.37 V
     - 500 MHz, 0.35 V
     - highest pass at 0.37 V
     - highest pass at 0.35 V
     - f_PC allowed
   * - n11111
     - 15
     - fail, 40 of 96 bits wrong
     - fail, 36 bits wrong
     - 300 MHz (350 fails)
     - 300 MHz (350 fails)
     - 250 MHz
   * - n22322
     - 25
     - fail, 24 bits wrong
     - fail, high 52.6 %
     - 400 MHz, margin 1.6 % (450 fails)
     - 350 MHz, margin 5.9 % (400 fails)
     - 300 MHz
   * - n32333
     - 28
     - fail, 31 bits wrong
     - fail, 14 bits wrong
     - 350 MHz (400 fails)
     - 300 MHz (350 fails, high 88.7 %)
     - 250 MHz
   * - n33333
     - 28
     - fail, 31 bits wrong
     - fail, 14 bits wrong
     - 350 MHz (400 fails)
     - 350 MHz (400 fails)
     - 250 MHz

The allowed f_PC is the highest grid frequency f with 1.2 f at or below the highest pass at 0.37 V and f at or below the highest pass at 0.35 V. The reference set at the first study's V_C passes 350 MHz and fails 420 MHz (ext4-ss-vc400-f0350-n11111 with worst high 91.0 percent, ext4-ss-vc400-f0420-n11111 with 72.0 percent and no wrong bit), the same verdicts as the earlier extracted chain of the inverter benches gave on the single-finger layout with the shared foot.

Extraction costs the most. Split n22322 passes 500 MHz at 0.35 V on schematics with the skew (margin 4.9 percent) and reaches only 52.6 percent extracted. The extracted capacitors on Y of n22322 add up to 3.3 fF and those on each foot net to 2.3 fF, against 1.6 and 0.8 fF for n11111 and 4.8 and 2.3 fF for n32333 (sums over build/study_extracted/TAG/boost_inv_1.spice, built from the commit in the source column). The wider sets rate lower than n22322 after extraction, so in this layout added fingers bring more wiring than drive.

The two points of the 300 MHz rating itself are off the grid or below the bisection, so they were run once on the committed cells (``make cells extract`` at the commit that holds the chosen sizes, then the study's extracted chain through its ``Run`` and ``run_all`` into build/study_confirm/, not a row of the CSV). Both pass: 360 MHz at 0.37 V with a worst high of 96.4 percent and margin 6.4 percent (ext4-ss-vc370-f0360-n22322), and 300 MHz at 0.35 V with 98.9 percent and margin 8.9 percent (ext4-ss-vc350-f0300-n22322).

Rated power-clock frequency
^^^^^^^^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - f_slow_max on schematics, V_C = 0.37 V, ideal clocks
     - 600 MHz (nine sets), none at 650 MHz
     - split4-ss-vc370-f0600-n22322, split4-ss-vc370-f0650-n22322
   * - 600 MHz at 0.37 V, phib 20 ps late, schematics
     - no set passes
     - split4-ss-vc370-f0600-n22322-skew20
   * - highest extracted pass, 0.37 V
     - 400 MHz (n22322)
     - ext4-ss-vc370-f0400-n22322
   * - highest extracted pass, 0.35 V
     - 350 MHz (n22322)
     - ext4-ss-vc350-f0350-n22322
   * - rated f_PC, lower of schematic and extracted
     - 300 MHz (n22322)
     - 1.2 x 300 = 360 MHz is within 400 MHz and 300 MHz within 350 MHz, 1.2 x 350 = 420 MHz is not

The chosen set is split n22322. It has the highest extracted limits of the sets drawn and the least measured energy of the sets that pass on schematics. It is kept and marked as not passing. The rating falls short of 0.5 GHz for two reasons. With phib 20 ps late no set passes 600 MHz at 0.37 V even on schematics, and the extracted wiring of Y, Y_N and the foot nets then brings n22322 down to 400 MHz at 0.37 V and 350 MHz at 0.35 V. The finger range on schematics is not the limit.

Load per output
^^^^^^^^^^^^^^^

The rating holds for the chain's load. Each output rail drives two gate inputs on the swapped clocks (the next stage and a load gate, or two load gates after stage 4), and each input is the gate of one tree device, so a rail carries two tree gates of 0.80 um each at 2/2/3/2/2 (1.60 um of tree-gate width, l = 0.13 um) plus 2 fF of wire to ground. In the extracted runs each input also brings the load cell's own input wiring (1.1 fF on A for n22322). A net with more tree-gate width or wire than this needs a buffer, and the rating must be run again with the two-high trees of AND2, XOR2 and the latch once they exist.

Clock charge per gate
~~~~~~~~~~~~~~~~~~~~~

For each judged stage and cycle, the chain integrates the current of that stage's own PHI source from the PHI trough to the crest and of its own PHIB source from the PHI crest to the next PHI trough, which is the charge each clock delivers to one gate per cycle while it rises, before any of it returns. The CSV gives the mean over the 96 samples as q_phi_fc and q_phib_fc, and divided by the corner's VDD as c_phi_ff and c_phib_ff.

.. list-table:: Clock charge per gate per cycle while each clock rises
   :header-rows: 1

   * - run
     - Q_PHI (fC)
     - Q_PHIB (fC)
     - C_PHI + C_PHIB (fF)
   * - split4-tt-vc380-f0500-n22322
     - 16.22
     - 14.69
     - 25.76
   * - inv4-tt-vc380-f0500-n22322
     - 9.52
     - 15.56
     - 20.90
   * - split4-ss-vc370-f0600-n22322
     - 13.18
     - 12.00
     - 23.32
   * - ext4-ss-vc370-f0400-n22322
     - 20.59
     - 20.13
     - 37.70
   * - ext4-ss-vc400-f0350-n11111
     - 10.09
     - 11.05
     - 19.57

At tt the split footer costs 5.6 fF more on PHI than the shared foot for n22322 (6.4 fF for n32333, inv4- and split4-tt-vc380-f0500-n32333), from the second footer's gate, and about 1 fF less on PHIB. Extraction adds about 60 percent to the charge of n22322, although at 400 MHz against 600 MHz on schematics.

Hand check
^^^^^^^^^^

The clock-charge check (``python3 -m study.clock_charge``) sums, for each clock as it rises from 0 to VDD, the gate charge of the devices it drives (MF0 and MF1 for PHI, MH0 and MH1 for PHIB), the junction and overlap charge of the boost devices whose sources sit on it, and the charge of the output capacitance (the cell's own diffusion and gate capacitance on Y and Y_N, two tree gates and 2 fF of wire) over the output swing. The capacitances come from the kit's models at five clock levels (Simpson's rule) and at the evaluate and boost bias. The check passes when the hand sum over VDD is within a factor of 1.4 of the chain's c_phi_ff and c_phib_ff, which refuses half or double with room for the nominal swings the sum assumes.

.. list-table:: Hand sum of split n22322 at tt, V_C = 0.38 V, 500 MHz (hand-split-tt-vc380-f0500-n22322 in build/clock_charge_split/, against split4-tt-vc380-f0500-n22322)
   :header-rows: 1

   * - term
     - PHI (fC)
     - PHIB (fC)
   * - footer or header gates
     - 6.62
     - 4.17
   * - boost junctions
     - 1.14
     - 1.05
   * - boost overlaps
     - 1.98
     - 1.68
   * - output, 14.45 fF over 0.355 V (PHI) or 0.410 V (PHIB)
     - 5.12
     - 5.92
   * - hand sum over VDD
     - 12.38 fF
     - 10.68 fF
   * - simulated
     - 13.52 fF
     - 12.24 fF
   * - ratio
     - 0.92
     - 0.87

.. list-table:: Hand sum over the simulated charge, split n22322 at 500 MHz (hand-split-CORNER-vcVC-f0500-n22322 against split4-CORNER-vcVC-f0500-n22322)
   :header-rows: 1

   * - corner, V_C
     - PHI
     - PHIB
   * - ff, 0.40 V
     - 0.93
     - 0.85
   * - ss, 0.37 V
     - 0.92
     - 0.88
   * - tt, 0.38 V
     - 0.92
     - 0.87

Over the six split sets checked (n21322, n22322 and n32333 in build/clock_charge_split/summary-split-f0500.txt, n11111 at 350 MHz in summary-split-f0350.txt, n32323 and n33333 in build/study_energy/summary-split-f0500.txt) at all three corners, the ratio is 0.89 to 0.93 on PHI and 0.81 to 0.89 on PHIB, and every check passes. With the shared foot the check passes at ss and tt (0.80 to 1.29) but fails at ff for n22322, n32333 and n32323 (PHI 1.64 to 1.89, PHIB 0.70 to 0.71, build/clock_charge_split/summary-shared-f0500.txt and build/study_energy/summary-shared-f0500.txt), as expected when PHIB feeds charge into PHI through the trees within the rising windows.

Evaluate and boost loss at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

V_C = 0.40 V is above the typical and fast thresholds, so the boost pair can conduct. The check measures, over whole cycles (PHI trough to trough), the net charge and energy from each pin into one gate, with the probe copy of the cell in the study's chain. It then holds the clocks at each phase in turn (runs phases-TOPOLOGY-CORNER-...) and compares. With conduction the chain must agree with the held phases within a factor of 1.5. Without it, the clocks' net charge must match what leaves through VDDP and VSSP within a factor of 1.2. The evaluate-current bench of the characterisation (runs bench-TOPOLOGY-CORNER-...) gives a third figure, with ideal inputs.

.. list-table:: Net charge and energy per gate per cycle at ff, V_C = 0.40 V, 500 MHz, 2/2/3/2/2 (build/clock_charge_split/). Positive flows from the pin into the cell.
   :header-rows: 1

   * - figure
     - split footer
     - shared foot
   * - chain, PHI charge and energy
     - -3.43 fC, +0.67 fJ
     - -15.40 fC, -0.41 fJ
   * - chain, PHIB charge and energy
     - +1.64 fC, +3.59 fJ
     - +12.38 fC, +17.27 fJ
   * - chain, VDDP and VSSP charge
     - +20.90 fC, -19.09 fC
     - +20.04 fC, -17.00 fC
   * - clocks held phase by phase, PHI and PHIB
     - 0.000 fC, 0.000 fC
     - -19.43 fC, +19.43 fC
   * - evaluate-current bench, PHI and PHIB
     - -1.58 fC, +1.20 fC
     - -2.02 fC, +1.86 fC
   * - check
     - no conduction, clocks -1.79 fC against V_C rails -1.81 fC, ratio 0.99, pass
     - PHI ratio 0.79 pass, PHIB ratio 0.64 fail
   * - runs
     - split4-ff-vc400-f0500-probe-n22322, phases-split-ff-vc400-f0500-n22322, bench-split-ff-vc400-f0500-n22322
     - inv4-ff-vc400-f0500-probe-n22322, phases-shared-ff-vc400-f0500-n22322, bench-shared-ff-vc400-f0500-n22322

For the chosen set 3.4 fC per gate per cycle goes into PHI and the net clock energy is 4.3 fJ, about 0.19 pJ per bit over 45 gates. The held phases find no conduction through the cell, and the clocks' net charge matches the V_C rails within 1 percent. With the shared foot PHIB delivers 17.3 fJ per gate per cycle at ff, and the held phases find 19.4 fC flowing through the cell into PHI. They take the driver's outputs at VDDP for the whole boost half-cycle and so overstate the conduction, which is why the shared foot's PHIB check fails (ratio 0.64).

Energy per bit
~~~~~~~~~~~~~~

study/energy.py estimates the block's core energy per bit at the typical corner, where the block benches report it, from measured figures of one gate. With half of the 45 gates on each phase, each phase net carries C_ph = 45 (C_PHI + C_PHIB) / 2, from the clock charge while each clock rises. Per PHI cycle, and so per bit (SOUT sends one bit per cycle), the block costs

    E_bit = 45 (E_clock + E_VC) + (pi/2) C_ph VDD^2 / Q

- E_clock is the net energy that PHI and PHIB deliver to one gate over whole cycles, the integral of v times i of the stage's own sources. It holds whatever the gate does not return, the evaluate and boost loss included, with ideal sinusoidal clocks.
- E_VC is the energy per gate per cycle from the VDDP and VSSP sources (VDD/2 plus and minus V_C/2) of the same stages.
- The last term is the block's share of the tank's loss at Q = 4 and Q = 10.

Both E terms are the mean over the judged stages of the probe chain (PREFIX-tt-vc380-f0500-probe-TAG). The study's CSV also has e_vc_fj, the V_C energy of the whole deck over its 11 gates, six of which are load gates with open outputs, so it reads about 10 percent lower (4.38 fJ against 4.92 fJ for split n22322). The ranking uses the probe figure.

We keep the plan's form beside it for comparison, (1 - r) C_ph VDD^2 + (pi/2) C_ph VDD^2 / Q + 45 E_VC, and give the recovered fraction r at which it equals the kit-cell block's 0.6 pJ per bit (the plan's estimate, which these runs used; ``make study`` now takes the specification's 0.39 pJ), with the measured C_ph and E_VC in place of the plan's 17 fF per gate. In this form the evaluate loss sits inside r. The equivalent recovery is the r that the measured E_clock amounts to, 1 - 45 E_clock / (C_ph VDD^2). With the plan's 17 fF per gate per phase, C_ph = 0.765 pF, the cycled energy is 1.10 pJ and the tank share 0.43 pJ at Q = 4 and 0.17 pJ at Q = 10, so the plan breaks even at 85 and 61 percent recovery, and never at Q = 4 above C_ph = 1.06 pF. The unit tests hold these figures.

.. list-table:: Energy at tt, V_C = 0.38 V, 500 MHz, VDD = 1.20 V, 45 gates, one bit per cycle. Charge from run PREFIX-tt-vc380-f0500-TAG (CSV). Net energies from PREFIX-CORNER-vcVC-f0500-probe-TAG in build/clock_charge_split/ (summary-shared-f0500.txt and summary-split-f0500.txt). PREFIX is inv4 for the shared foot and split4 for the split footer.
   :header-rows: 1

   * - figure
     - shared, n22322
     - split, n22322
     - shared, n32333
     - split, n32333
   * - Q_PHI, Q_PHIB per gate (fC)
     - 9.52, 15.56
     - 16.22, 14.69
     - 11.77, 21.83
     - 19.49, 20.59
   * - C_ph (pF)
     - 0.470
     - 0.580
     - 0.630
     - 0.751
   * - net clock energy per gate per cycle, tt (fJ)
     - 8.62
     - 4.09
     - 11.67
     - 5.76
   * - net clock energy per gate per cycle, ff, V_C = 0.40 V (fJ)
     - 16.86
     - 4.26
     - 21.75
     - 5.85
   * - V_C energy per gate per cycle, tt (fJ)
     - 5.25
     - 4.92
     - 6.27
     - 5.91
   * - tank share at Q = 4, Q = 10 (pJ)
     - 0.266, 0.106
     - 0.328, 0.131
     - 0.356, 0.143
     - 0.425, 0.170
   * - energy per bit at Q = 4, Q = 10 (pJ)
     - 0.89, 0.73
     - 0.73, 0.54
     - 1.16, 0.95
     - 0.95, 0.70
   * - plan's form, break-even r at Q = 4, Q = 10
     - 86 %, 62 %
     - 94 %, 70 %
     - none, 81 %
     - none, 85 %
   * - equivalent recovery of the measured loss
     - 43 %
     - 78 %
     - 42 %
     - 76 %

The split footer loses about half the clock energy of the shared foot at tt and a quarter at ff, which more than pays for its larger tank share. The chosen set costs 0.73 pJ per bit at Q = 4 and 0.54 pJ at Q = 10 on schematics at 500 MHz, below the plan's 0.6 pJ estimate of the kit-cell block at Q = 10 and above it at Q = 4, and above the measured 0.39 pJ at both. That is not a claim for the rated point: at 300 MHz on extracted cells the clock load is larger and the V_C draw grows with the period, and that ranking has not been run (Design review, row 35). In the plan's form the shared foot looks cheaper because it breaks even at a lower r, but it recovers only about 43 percent, against 78 percent for the split footer.

The same ranking over the nine sets that pass on schematics is in the passing-set table above. The five sets not in this table were measured by ``python3 -m study.clock_charge`` in build/study_energy/ (summary-shared-f0500.txt and summary-split-f0500.txt).

The figures are on schematics. On the extracted cells only the clock charge at the slow corner was measured (37.7 fF per gate, ext4-ss-vc370-f0400-n22322). At that load C_ph is 0.85 pF and the tank share at VDD = 1.20 V is 0.48 pJ at Q = 4, so the extracted block would not break even at Q = 4 whatever the loss.

The choice (energy.choose) takes the passing set with the least energy at Q = 4, then at Q = 10, then the tag. A passing set without a measured energy stops it. If no set passes both points it keeps the set with the highest f_slow_max, then the best margin at 600 MHz, and marks it as not passing. For extracted records f_slow_max is the lower of the schematic and extracted limits at 0.37 V, and a point passes only if it passes both on schematics and extracted. A missing or unreadable record or summary stops the choice. On schematics it picks split n22322, and on the extracted sets it keeps split n22322, marked as not passing.

First study
~~~~~~~~~~~

The first study ran at V_C = 0.30, 0.35 and 0.40 V, before the specification fixed V_C at 0.38 V (0.37 V at the slow corner), on single-finger sizes (header 0.80, tree 0.40, footer 0.80, boost_n 0.80 and boost_p 0.80 um) with the shared foot. Its rows are part first (parts sizes, grid, compare, margin, steps and fast in the CSV). Its rating of 350 MHz at V_C = 0.40 V is replaced by the results above. Two of its results still hold and are kept.

Topology of the logic stage. One shared clocked PMOS header over a cross-coupled PMOS load pair (benches/study/boost_inv_xpl.sp) carries wrong bits at every point run, at tt and ss, 250 and 500 MHz, and V_C = 0.30, 0.35 and 0.40 V (rows ``xpl4-*``), while separate headers pass at 250 MHz at every V_C and corner (for example inv4-ss-vc400-f0250, margin 7.7 percent). The load pair, with only about V_C of gate drive, never overturns the differential left by recovery. We keep the separate headers.

V_C. The slow corner's limit falls steeply with V_C.

.. list-table:: First study, single finger, shared foot, highest grid frequency passed with every grid point below it passing
   :header-rows: 1

   * - V_C
     - tt
     - ss
   * - 0.30 V
     - 550 MHz (inv4-tt-vc300-f0550)
     - 300 MHz (inv4-ss-vc300-f0300)
   * - 0.35 V
     - 650 MHz (inv4-tt-vc350-f0650)
     - 350 MHz (inv4-ss-vc350-f0350)
   * - 0.40 V
     - 750 MHz (inv4-tt-vc400-f0750)
     - 450 MHz (inv4-ss-vc400-f0450)

This grid was run on the whole grid from 250 to 2000 MHz with no bisection, and no point above a first failure passed.

Checks on the bench
~~~~~~~~~~~~~~~~~~~

- Time step. In the first study the slow corner's last pass, first failure and margin point were run again with 400 steps a period, and the margins moved by at most 0.4 percent (rows with suffix -steps400). The rating runs were not repeated with a finer step.
- Chain length. Near the limit stage 4 is the worst stage and the loss shrinks from stage to stage (high_by_stage_pct). In the extracted runs the loss does not shrink, and stage 1 is already short at 500 MHz and 0.35 V (ext4-ss-vc350-f0500-n22322 reaches 67.4, 58.9, 59.9 and 52.6 percent on stages 1 to 4).
- Chain of masters. With schematic cells and no skew it gives the schematic chain's levels (inv4-ss-vc370-f0600-n21322-skew0).
- Clock charge. The hand sum and the conduction check above, for every set whose energy is quoted.

Runs and commands
~~~~~~~~~~~~~~~~~

``python3 -m study.logic_stage --jobs 5`` runs every part in order and rewrites the CSV. One part can be run again alone with ``--part NAME``, which replaces only that part's rows. The part column of a row names its part, except that the first study's rows carry the names of its steps (sizes, grid, compare, margin, steps and fast). The rows here were made part by part with ``--part screen``, ``--part limit``, ``--part scan --part energy``, ``--part skewed --part extracted`` and ``--part first``, in that order, on 5 processes. The extracted part needs the committed layout generator, and its rows follow the commit in the source column.

The clock-charge runs were made with ``python3 -m study.clock_charge --topology TOPOLOGY --sets SETS --build FOLDER`` on 2 processes: build/clock_charge_split/ holds split 21322, 22322 and 32333 and shared 22322 and 32333 at 500 MHz, and split 11111 at 350 MHz (``--mhz 350``), and build/study_energy/ holds shared 21322, 32323 and 31333 and split 32323 and 33333 at 500 MHz. The ranking with measured energy is printed by ``python3 -m study.logic_stage --report`` with one ``--flows`` option per summary file, which runs nothing.

What was not run
~~~~~~~~~~~~~~~~

- A time-step check of the rating runs (only the first study's runs were repeated with a finer step).
- Rating runs at tt and ff. The rating is judged at ss only, and tt and ff were run for the clock charge and energy at 500 MHz.
- The shared foot after extraction. The generator draws only the split footer.
- The clock-charge check and the energy on extracted netlists.
- AND2, XOR2 and latch trees. The rating and the load per output hold for the inverter chain only.
- The fast corner, sf and fs corners, mismatch or Monte Carlo, for the rating study.
- An LC tank, a reduced clock swing (the specification benches the cells at 90 percent of VDD) and V_C droop. Only one phase is skewed, by exactly 20 ps.
- Frequencies off the 50 MHz grid, other per-finger widths, and lengths other than 0.13 um.
- One data seed and 24 judged cycles per run, and a four-stage judged chain.
- The extracted chain with other loads than two gates and 2 fF per rail.

Latch arrangement
-----------------

boost_lat_1 differs from the study's latch stack (Rating at the benches' conditions, Stacks and chains) in its footers. In each tree of the mux the load branch (EN over the data rail) and the hold branch (EN_N over the stored rail) stand on a one-finger footer each, where the study's stack joins both branches at one three-finger footer. The feedback buffer's two footers are one finger each as well, and every tree device is one 0.40 um finger. The layout template draws this arrangement and not the shared foot. We rated it on the study's chain beside the shared foot at the specification's V_C.

Bench and sets
~~~~~~~~~~~~~~

The own-footer stack is benches/study/boost_lat_own.sp (subcircuit study_lat_own), with the ports and parameters of the study's latch and the devices of the library's latch circuit. The chain gives a set's footer as the three-finger total (w_footer over ng_footer = 3 fingers), and every footer of the own-footer cell is one finger of w_footer/ng_footer, the set's footer finger width. With f3x80 each footer is therefore 0.80 um wide, and h1x80-f3x80-p2-t1-L241818 on this bench is exactly the [boost_lat_1] sizes of cells/sizes.toml. study.lat_arrangement adds the stack to the study's chains at run time as latown, a copy of the latch's entry with the own-footer cell, so it keeps the latch's enable stream and logic model. Its run ids begin with latown, and those of the shared foot with lat.

The own-footer sets are the committed sizes and four length variants, the tree, footer and boost NMOS lengths that the rating's drawn latch sets take (L181324, L241324, L242418 and L181824), each with the committed one-finger header and with a header of two 0.80 um fingers. The template draws the two-finger header as well (Cell layout, Latch), and the rating's fastest drawn latch set has one (h2x80-f3x80-p2-t1-L242418, Drawn latch sets at the specification's V_C). ibel.layout.latch.cell_sites draws all ten sets. A set that it refuses is left out of the runs and listed with the template's message. The shared foot runs at the five one-finger-header tags and at h1x80-f3x80-p2-L241818, the study's two-finger tree at the committed lengths. Its two-finger-header limits are the rating's, and they were not run again here.

Every condition comes from the limits as in the rating study. Each limit is bisected on the 50 MHz grid with the rating's bisection (12 rounds at most), and every set is then run at the lowest limit among the sets, 150 MHz (h2x80 at L181324 and L241324), at the typical corner with V_C 0.38 V and at the slow corner with 0.37 V. The sixteen sets take 158 runs: 128 at their limits and 30 at 150 MHz. The 88 limit runs of the one-finger headers and the shared foot were made first and are reused, and the other 70 are new.

Limits
~~~~~~

.. list-table:: Own footers against the shared foot at the slow corner under the benches' conditions, one-finger header. Every set is h1x80-f3x80-p2-t1. The run at each limit is PREFIX-ss-vc370-fFREQ-h1x80-f3x80-p2-t1-LENGTHS or PREFIX-ss-vc350-fFREQ-h1x80-f3x80-p2-t1-LENGTHS, with PREFIX latown or lat.
   :header-rows: 1

   * - lengths
     - own footers, limits at 0.37 and 0.35 V
     - shared foot, limits at 0.37 and 0.35 V
     - allows f_PC on schematics, own and shared
   * - L241818 (committed)
     - 250 and 200 MHz
     - 250 and 250 MHz
     - 200 and 200 MHz
   * - L181324
     - 200 and 200 MHz
     - 250 and 250 MHz
     - 150 and 200 MHz
   * - L241324
     - 250 and 200 MHz
     - 250 and 250 MHz
     - 200 and 200 MHz
   * - L242418
     - 250 and 200 MHz
     - 250 and 250 MHz
     - 200 and 200 MHz
   * - L181824
     - 250 and 200 MHz
     - 250 and 250 MHz
     - 200 and 200 MHz

The two-finger tree of the shared foot (h1x80-f3x80-p2-L241818) also reaches 250 and 250 MHz. The shared-foot limits are those of the rating's drawn latch sets (Rating at the benches' conditions, Drawn latch sets at the specification's V_C), run again here.

The own-footer arrangement is not faster. At every set it loses one grid step at the floor, and at L181324 at the corner's V_C as well. At the committed sizes it fails 250 MHz at 0.35 V by 13.4 percent of VDD (latown-ss-vc350-f0250-h1x80-f3x80-p2-t1-L241818), where the shared foot passes with a margin of 4.1 percent (lat-ss-vc350-f0250-h1x80-f3x80-p2-t1-L241818). At 0.37 V it passes 250 MHz with half the shared foot's margin (2.0 against 4.3 percent, latown-ss-vc370-f0250-h1x80-f3x80-p2-t1-L241818 and lat-ss-vc370-f0250-h1x80-f3x80-p2-t1-L241818), and at 300 MHz it stores two wrong bits (latown-ss-vc370-f0300-h1x80-f3x80-p2-t1-L241818), where the shared foot only misses the level by 5.6 percent. Both arrangements still allow 200 MHz on schematics at the committed sizes, the own footers with no grid step to spare at the floor. With the committed inverter's extraction loss taken off, neither allows an f_PC on the grid. The footer widths would account for the loss, although no run with wider own footers tests it. The conducting branch of a shared tree has the whole 2.40 um footer to itself, where an own-footer branch has 0.80 um, and the buffer's footers shrink by the same factor.

.. list-table:: Own footers with a two-finger header at the slow corner, against the rating's shared foot with the same header. Every set is h2x80-f3x80-p2-t1. The own-footer runs are latown-ss-vc370-fFREQ-h2x80-f3x80-p2-t1-LENGTHS and latown-ss-vc350-fFREQ-h2x80-f3x80-p2-t1-LENGTHS, and the shared-foot runs, rows of study/rating.csv, lat-ss-vc370-fFREQ-h2x80-f3x80-p2-t1-LENGTHS and lat-ss-vc350-fFREQ-h2x80-f3x80-p2-t1-LENGTHS.
   :header-rows: 1

   * - lengths
     - own footers, limits at 0.37 and 0.35 V
     - shared foot, limits at 0.37 and 0.35 V
     - allows f_PC on schematics, own and shared
   * - L242418
     - 200 and 200 MHz
     - 300 and 250 MHz
     - 150 and 250 MHz
   * - L241818 (committed lengths)
     - 200 and 200 MHz
     - 250 and 250 MHz
     - 150 and 200 MHz
   * - L181324
     - 150 and 150 MHz
     - 250 and 250 MHz
     - 100 and 200 MHz
   * - L241324
     - 150 and 150 MHz
     - 250 and 250 MHz
     - 100 and 200 MHz
   * - L181824
     - 200 and 200 MHz
     - 250 and 250 MHz
     - 150 and 200 MHz

With own footers the second header finger makes the latch slower. Every h2x80 set loses one or two grid steps at the corner's V_C against the h1x80 set of the same lengths, and it gains nothing at the floor, where L181324 and L241324 lose a step as well. Against the shared foot with the same header it loses one or two steps at both points. The fastest set of the rating's drawn latch, h2x80-f3x80-p2-t1-L242418, passes 300 MHz at 0.37 V on the shared foot (margin 0.1 percent, lat-ss-vc370-f0300-h2x80-f3x80-p2-t1-L242418), and with own footers it fails 250 MHz there by 4.3 percent of VDD (latown-ss-vc370-f0250-h2x80-f3x80-p2-t1-L242418). Every failure above an h2x80 limit is a level failure at stage 3 with no wrong bit, in which the high level falls short by more than the low level rises (85.7 and 9.4 percent of VDD in that run). The likely cause is that each branch pulls down through a 0.80 um footer of its own against twice the header width, where the shared foot gives the conducting branch 2.40 um, and no run tests it. The two-finger header does not help the drawn latch, and the committed one-finger header stays the fastest own-footer choice.

Clock load and V_C draw
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Per latch cell and cycle at 150 MHz, in runs PREFIX-CORNER-vcVC-f0150-TAG (tt at 0.38 V, ss at 0.37 V). Every run passes.
   :header-rows: 1

   * - set, arrangement
     - PHI and PHIB load, tt
     - net clock energy, tt
     - V_C draw, tt
     - V_C draw, ss
   * - h1x80-f3x80-p2-t1-L241818, own
     - 21.99 and 19.48 fF
     - 3.365 fJ
     - 10.058 fJ
     - 5.740 fJ
   * - h1x80-f3x80-p2-t1-L241818, shared
     - 23.52 and 22.79 fF
     - 4.264 fJ
     - 10.381 fJ
     - 5.754 fJ
   * - h1x80-f3x80-p2-L241818, shared
     - 24.61 and 23.16 fF
     - 4.077 fJ
     - 12.601 fJ
     - 6.863 fJ
   * - h2x80-f3x80-p2-t1-L241818, own
     - 24.39 and 21.11 fF
     - 3.774 fJ
     - 12.101 fJ
     - 7.069 fJ

The own-footer arrangement does not draw materially less from V_C. At the committed sizes it draws 3.1 percent less at the typical corner (latown-tt-vc380-f0150-h1x80-f3x80-p2-t1-L241818 against lat-tt-vc380-f0150-h1x80-f3x80-p2-t1-L241818) and 0.2 percent less at the slow corner (latown-ss-vc370-f0150-h1x80-f3x80-p2-t1-L241818 against lat-ss-vc370-f0150-h1x80-f3x80-p2-t1-L241818). Over the four length variants it draws 3.1 to 8.3 percent less at tt and 0.6 to 4.8 percent less at ss. What it saves is clock load. Its smaller footers take 1.07 to 1.96 fF less from PHI and 2.65 to 4.11 fF less from PHIB at tt, and its net clock energy is 0.68 to 0.94 fJ lower per cycle. Against the two-finger tree of the shared foot it draws 20 percent less from V_C at tt (10.058 against 12.601 fJ). The two-finger header draws a fifth more than the one-finger header at the same lengths (12.101 against 10.058 fJ at tt, 7.069 against 5.740 fJ at ss), because the headers fight the tree for the whole evaluate window (Energy at the specification's V_C), and its clock load at the corner limit is 43.32 against 39.05 fF.

The draw per cycle rises as the frequency falls. The committed sizes drew 7.792 fJ per cycle at 200 MHz in the first runs of this study (latown-tt-vc380-f0200-h1x80-f3x80-p2-t1-L241818, build/lat_arrangement/runs.csv), which is 1.56 uW against 1.51 uW at 150 MHz, so the draw is close to a constant power as in the inverter.

Checks
~~~~~~

- A second simulation with the library's cell. The highest pass and the lowest failure at 0.37 V and the typical run at 150 MHz of the committed sizes and of h2x80-f3x80-p2-t1-L241818 were run again with the library generator's boost_lat_1 schematic at each set's sizes in place of the bench (library-RUN_ID in build/lat_arrangement/). Verdicts, margins, clock loads and V_C draw agree to the last printed digit, for example 2.0 percent, 20.69 and 18.36 fF and 3.800 fJ at latown-ss-vc370-f0250-h1x80-f3x80-p2-t1-L241818, and 4.0 percent, 23.04 and 20.28 fF and 5.844 fJ at latown-ss-vc370-f0200-h2x80-f3x80-p2-t1-L241818. The check fails on another verdict, margins 0.3 percent of VDD apart or a figure 2 percent apart.
- A hand check of the clock-load difference. One 0.80 um footer at l = 0.18 um, alone with its drain and source at VSSP, takes 1.40 fC as its gate rises from the clock's trough to its crest at tt, and a footer of three such fingers takes 3.53 fC (footer-tt-h1x80-f3x80-p2-t1-L241818 in build/lat_arrangement/). The shared foot has two three-finger footers on PHI and two on PHIB, and the own footers four and two of one finger, so the shared foot should take 1.20 fF more on PHI and 3.54 fF more on PHIB. The chain shows 1.53 and 3.31 fF at 150 MHz (lat-tt-vc380-f0150-h1x80-f3x80-p2-t1-L241818 less latown-tt-vc380-f0150-h1x80-f3x80-p2-t1-L241818, ratios 0.78 and 1.07), within the factor of 1.4 of the study's clock-charge check, which refuses half or double.
- The per-cell figures come from the chain's own measures, whose second simulations are listed under Rating at the benches' conditions, Checks.
- tests/test_lat_arrangement.py holds the bench to the library's latch circuit device by device (a swapped gate, a footer of the set's three fingers, a missing device and an extra device each fail), the mapping of the committed sizes to their set, and the results file against a missing file, a missing column, a short row, a garbled number, clock load or verdict, missing shared rows, a set given twice and two common frequencies. It checks that every length set runs with both headers within the count of ten, that a set the template refuses is left out with its message, that the template is given one-finger footers, that a template giving no site count or drawing no set stops the study, and that a set with no pass at the corner's V_C has no clock load. The picks of the fastest set and of the least draw, and of the runs at the common frequency for the footer check, are tested in both orders, and the two checks above with figures just past each limit.

What was not run
~~~~~~~~~~~~~~~~

- The own-footer cell extracted. The comparison is on schematics, and the extraction loss is the committed inverter's estimate.
- The hold branch with the stored rail over EN_N, which boost_lat_1 had at commit 1dbcef5. Every run here has EN_N over the stored rail, as the library's circuit has now.
- Footers of two fingers per branch, and the shared foot with two-finger headers on this study's runs (its limits are the rating's, and it has no runs at 150 MHz).
- The fast corner, apart from the candidates' fast chains (Latch candidates).
- A scan of the grid below each limit, a time-step check and other data seeds.

Runs and commands
~~~~~~~~~~~~~~~~~

``python3 -m study.lat_arrangement --jobs 2`` runs the limits, the common frequency and both checks, and writes study/lat_arrangement.csv (generated and committed, one row per set, with the clock load at the corner limit that the latch candidates are ordered by). The run rows go to build/lat_arrangement/runs.csv, and each deck and log to build/lat_arrangement/RUN_ID/, none of which is committed. A run made again reuses every row of runs.csv, and it stops if an own-footer run folder holds a copy of another bench. ``--report`` prints the comparison from the CSV and runs nothing, and ``--no-check`` leaves out the two checks. The one-finger headers and the shared foot were run at their limits on commit 1dbcef5, and the two-finger headers and every run at 150 MHz on commit c75d77b, each with the bench and module of this section, which neither commit holds, on 2 processes. runs.csv also keeps the first study's 22 runs at 200 MHz, which no figure above takes except the draw at 200 MHz that is named.

Extracted latch
---------------

boost_lat_1 and boost_lat_1_r are drawn by the layout generator at the sizes of [boost_lat_1] in cells/sizes.toml, which are the set h1x80-f3x80-p2-t1-L241818 with one 0.80 um finger in every footer (Latch arrangement, Bench and sets). Both masters were rated extracted on the study's latch chain under the limits' conditions, beside the same chain on their schematics. The extracted latch loads and holds at 100 MHz at the slow corner at 125 C at both V_C, and fails it cold (release:study:f_pc). At 125 C it fails at 150 MHz, so it allows no f_PC on the grid. The first layout did not load at all, for a reason that the layout then removed (Why the first layout did not load, below).

Chain
~~~~~

``--part latch_ext`` of the rating study runs the chain of the latch stack (Rating at the benches' conditions, Stacks and chains), with its enable stream, its logic model, its loads and its wire, as stack latlib. Stage 1 is boost_lat_1_r, the master that a block places on its phase, and stage 3 is boost_lat_1, so every run judges both masters. Each judged stage has its own clock sources, so either master's PHI pin sees its own stage's phase. The inverters around them are the committed inverter's masters by phase, as in the extracted inverter chain (Reference rating). Two chains are run from the same deck:

.. list-table::
   :header-rows: 1

   * - mode
     - cells.sp
     - run ids end in
   * - extracted
     - the four masters drawn into build/rating_latext/cells/TAG/layout/ and extracted by ``signoff extract`` into build/rating_latext/cells/TAG/extracted/
     - -ext
   * - masters
     - the four masters' schematics at the same sizes (ibel.schematic), which signoff extract holds each layout to
     - -sch

The masters' chain differs from the arrangement study's own-footer chain only in the inverters around the latch. There every cell takes the latch's set, so the inverters have one 0.40 um tree finger and one 0.80 um header, where the committed inverter has two of each. Every condition comes from the limits, and each limit is bisected on the 50 MHz grid as in the sweep. The 22 runs are rows of part latch_ext in study/rating.csv, run on the layout of commit 5dc5ff6, and their decks are in build/rating_latext/RUN_ID/. The rows of the first layout were taken out of the file when the layout changed.

Limits and loss
~~~~~~~~~~~~~~~

.. list-table:: boost_lat_1 at h1x80-f3x80-p2-t1-L241818, slow corner under the benches' conditions. The run at each limit is PREFIX-ss-vc370-fFREQ-h1x80-f3x80-p2-t1-L241818 or PREFIX-ss-vc350-fFREQ-h1x80-f3x80-p2-t1-L241818.
   :header-rows: 1

   * - chain
     - V_C 0.37 V
     - V_C 0.35 V
     - allows f_PC
   * - own-footer bench, inverters at the latch's set (latown, Latch arrangement)
     - 250 MHz
     - 200 MHz
     - 200 MHz
   * - masters' schematics between the committed inverter's masters (latlib, -sch)
     - 150 MHz, 200 MHz fails with 3 wrong bits
     - 150 MHz, 200 MHz fails with 24 wrong bits
     - 100 MHz
   * - extracted masters (latlib, -ext)
     - 100 MHz (94.8 percent), 150 MHz fails with 24 wrong bits
     - 100 MHz (94.8 percent), 150 MHz fails with 24 wrong bits
     - none on the grid

The measured extraction loss of the latch is 50 MHz at both V_C within the latlib chain, against the study's estimate of 150 and 100 MHz, which was the committed inverter's. Against the own-footer limits of the arrangement study it is 150 MHz at the corner's V_C and 100 MHz at the floor, because the committed inverters around the latch cost it 100 and 50 MHz on schematics already. The masters' chain with the inverters' schematics at the latch's set in place of the committed ones passed 250 MHz at 0.37 V with a margin of 2.0 percent and stored two wrong bits at 300 MHz, as the own-footer runs do (a diagnostic run of the first layout's cells in build/rating_latext/diag/, not a row of the CSV). Driving and loading the latch with the committed inverter, whose tree gates are twice as wide, is what costs it those 100 and 50 MHz, and its failure above the limit is then a latch that does not load rather than a level failure. At tt the extracted chain passes 200 MHz and fails 250 MHz (latlib-tt-vc380-f0250-h1x80-f3x80-p2-t1-L241818-ext), where the schematic passes 250 MHz.

The drawn latch's own highest pass, 100 MHz at the slow corner (125 C) at the corner's V_C and at the floor, is below 1.2 times the grid's lowest f_PC, so the rating allows it no f_PC. It stands on signoff/pending (release:study:f_pc).

Why the first layout did not load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first layout Y crossed the cell on the top channel beside clock track 2. Extracted, boost_lat_1_r coupled Y to PHI by 4.95 fF and Y_N by 1.54 fF, and boost_lat_1 coupled Y to PHIB by 3.94 fF and Y_N by 0.64 fF. Each stage of that chain held the value it started with through every judged cycle at 50 to 400 MHz, and copies of the 100 MHz deck with some of the latch's extracted capacitors removed (build/rating_latext/diag/) showed which of them stopped the load:

.. list-table:: The deck of the first layout's latlib-ss-vc370-f0100-h1x80-f3x80-p2-t1-L241818-ext with the latch's extracted capacitors cut down, both masters alike (counts over both)
   :header-rows: 1

   * - capacitors kept in both latch masters
     - both stages load and hold
   * - all
     - no
   * - none, devices as extracted
     - yes
   * - all but the 64 on PHI or PHIB
     - yes
   * - all but the 16 between a clock and Y, Y_N, Q or Q_N
     - yes
   * - only the 16 between a clock and Y, Y_N, Q or Q_N
     - no
   * - only the 8 between a clock and Y or Y_N
     - no
   * - only the 8 between a clock and Q or Q_N
     - yes

On a boost edge PHI and PHIB move in opposite directions, so an output that couples to one clock more than to the other takes a step of charge, and Y took about 0.39 V more than Y_N, more than the evaluated difference it had to overturn. Y now crosses the cell half way between the clock tracks (Cell layout, Latch), where it couples to both clocks alike (3.2 and 2.4 fF against Y_N's 1.6 and 0.6 fF), and the latch loads.

Checks
~~~~~~

- A hand check of the clock load that extraction adds. Every extracted capacitor on a clock, taken over the clock's swing of 90 percent of VDD, with the capacitor between PHI and PHIB counted twice and the other ends held still, comes to 14.08 fF on PHI and 13.65 fF on PHIB as the mean over the two masters. The extracted chain less the masters' chain at tt and 100 MHz is 16.69 and 17.00 fF (latlib-tt-vc380-f0100-h1x80-f3x80-p2-t1-L241818-ext less the -sch run), ratios of 0.84 and 0.80. ``--part latch_ext`` fails where either ratio is outside a factor of 1.4, which refuses half or double. The rest of the difference is the extracted junctions and the outputs' wiring, which the hand figure leaves out.
- A second simulation of the chain. The masters' chain with the inverters at the latch's set gives the arrangement study's own-footer run to the last printed digit (Limits and loss, above).
- tests/test_rating.py holds the chain's cells by stage, the latch's logic model, the refusal of study cells, missing and garbled master netlists (a missing file, swapped ports, a wrong name, no .ends), the mapping of the sizes to their set and a footer of two fingers, the scratch configuration with a missing and a doubled line, the loss with limits just past the floor and both orders of the rows, a chain that fails at the grid's bottom, missing extracted rows, missing, doubled, shared-only and other-V_C arrangement rows, garbled arrangement files, the hand check's weights and its factor just inside and just past either way, and the energy rows in both orders with a failing, missing, garbled and doubled latch run. The chain's netlist reader is tested on copies of the committed schematics, which have the subcircuits and ports that signoff extract writes; no extracted netlist is committed.

What was not run
~~~~~~~~~~~~~~~~

- Any latch set but the committed one into study/rating.csv. ``--latch-set TAG`` draws and rates another set, and ``--latch-netlists DIR`` takes the four extracted masters from a folder in place of drawing them.
- The fast corner, other data seeds and a scan below the grid's bottom other than the one run at 50 MHz.
- The latch extracted with inverters at its own set around it. The extracted inverter masters exist only at the committed sizes.

Runs and commands
~~~~~~~~~~~~~~~~~

``python3 -m study.rating --jobs 2 --part latch_ext`` writes the sizes table, the four schematics, the layout and signoff's scratch configuration (signoff/boost.toml with the layout and schematic paths moved) into build/rating_latext/cells/TAG/, extracts the four masters there, bisects both chains, runs them at tt at each f_PC that the committed inverter allows, and runs the hand check. A run made again reuses the rows of study/rating.csv, draws the masters again, and appends no row it has. ``--latch-build`` moves the folder. The rows were run on 2 processes.
