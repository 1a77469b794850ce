Latch benches
=============

The latch's benches hold boost_lat_1 and boost_lat_1_r to what signoff's cell checks do not judge: the boosted level of a value that is held for many cycles or loaded every cycle, and the clock charge that does not return to the tank. They follow the inverter's benches (Inverter benches and planted faults) in their corners, clocks and loads, and their rows take the limits of the inverter's rows. The decks are written by ``python3 -m ibel.benches`` (benches/lat_hold.sp and benches/lat_evaluate_current.sp, generated and committed), and the rows stand in signoff/boost.toml under its specification heading, because the locked limits hold no latch row.

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - circuit and stimulus
     - figures
   * - lat_hold
     - Two lanes, each a latch with its D and EN driven by two Boost inverters on the other phase and its outputs loaded by two inverter inputs on the other phase and 2 fF of wire a rail. Lane a holds boost_lat_1 on pha with boost_inv_1_r drivers, lane b boost_lat_1_r on phb with boost_inv_1 drivers. Both lanes run once at the corner's V_C and once at vc_floor. Clocks are sinusoids at fpc with phi_swing_min_pct of VDD peak to peak, phb late by skew_ps.
     - hold_high_pct and hold_low_pct: the lowest level of the output that should be high and the highest of the one that should be low over the held crests of both lanes, at the trough of each latch's own PHI. load_high_pct and load_low_pct are the same over the loading crests. Each has a _floor twin. wrong_bits (and wrong_bits_floor) counts samples with the outputs the wrong way round.
   * - lat_evaluate_current
     - One boost_lat_1 on full-swing sinusoidal clocks at fpc with 4 fF on each output, as inv_evaluate_current holds the inverter. Ideal dual-rail EN and D change at the troughs of PHI. In every 8 cycles the latch loads a 1, holds it for three cycles while D toggles, loads a 0 and holds that.
     - phi_ua_per_um and phib_ua_per_um: the mean current of each clock source over cycles 4 to 19, per um of the width whose channel ends on that clock.

The drivers of lat_hold are Boost inverters and not ideal sources. A latch's inputs reach full rail only near its PHI crest, and its drivers evaluate the next value while it boosts, so EN, EN_N, D and D_N all move towards VDDP and VSSP during the latch's boost edge. That recovery is what a held value must ride out, and an ideal source held at the rails would hide it. The drivers take ideal rail-to-rail data that changes in the middle of their own boost, as stage 0 of the inverter chain does. Each driver output carries 2 fF of wire as well, so EN has two tree gates and 2 fF a rail and D one tree gate and 2 fF.

The skew works on the two lanes in opposite ways. In lane a the drivers are late, so the latch has less time to overturn its old state. In lane b the latch is late against its drivers, so they begin to recover before it closes.

Each lane follows the same schedule of 48 PHI crests, and D toggles at every crest.

.. list-table::
   :header-rows: 1

   * - crests
     - EN
     - stored value
     - judged as
   * - 0 to 3
     - high
     - follows D
     - warm-up, not judged
   * - 4 to 7
     - high
     - follows D, ends at 1
     - load
   * - 8 to 23
     - low
     - 1
     - hold
   * - 24 to 28
     - high
     - follows D, ends at 0
     - load
   * - 29 to 44
     - low
     - 0
     - hold
   * - 45 to 47
     - high
     - follows D
     - load

So each chain has 88 judged samples, 64 held and 24 loaded.

In lat_evaluate_current each clock carries the channels of two boost pairs of opposite types. PHI is the source of the mux's boost NMOS and of the feedback buffer's boost PMOS, and PHIB of the other two, so each current is divided by 6.4 um at the committed sizes. Per um of the mux's boost NMOS alone, the unit of the inverter's row, the figures would be twice as large. The bench shares the inverter bench's static inputs and so its miss (release:case:evaluate_bench). It is a signoff bench because it costs one cell for 20 cycles, and without its rows no check would hold a later latch set to the bounds that the candidates are chosen against.

Rows
----

Every row holds at both corners.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - taken from
   * - lat_hold_high, lat_load_high
     - hold_high_pct, load_high_pct
     - at least 90 % of VDD
     - boost_high
   * - lat_hold_low, lat_load_low
     - hold_low_pct, load_low_pct
     - at most 10 % of VDD
     - boost_low
   * - lat_hold_high_floor, lat_load_high_floor
     - the _floor twins
     - at least 90 % of VDD
     - boost_high_floor
   * - lat_hold_low_floor, lat_load_low_floor
     - the _floor twins
     - at most 10 % of VDD
     - boost_low_floor
   * - lat_wrong_bits, lat_wrong_bits_floor
     - wrong_bits, wrong_bits_floor
     - 0 bits
     - bit_errors
   * - lat_evaluate_current, lat_evaluate_current_phib
     - phi_ua_per_um, phib_ua_per_um
     - at most 1.5 uA per um
     - evaluate_current, evaluate_current_phib

Until the latch's layout is extracted these rows cannot be signed off, and each needs its own pending entry.

Preview on the schematics
-------------------------

These figures are a preview on the committed schematics (commit b427375 with the benches of this note), not a sign-off. They come from ``signoff sim signoff/boost.toml lat_evaluate_current lat_hold --schematic`` (runs in build/lat_bench_scratch/signoff_sim) and, for the lower frequencies, the same command with ``--at fpc=1e8,1.5e8,2e8,2.5e8`` (build/lat_bench_scratch/signoff_sim_fpc).

.. list-table::
   :header-rows: 1

   * - figure
     - typical, 500 MHz
     - slow, 500 MHz
   * - hold_high_pct
     - 5.2 (44 wrong bits)
     - 5.5 (44 wrong bits)
   * - hold_low_pct
     - 94.8
     - 94.2
   * - load_high_pct
     - 5.5
     - 6.3
   * - load_low_pct
     - 93.3
     - 91.8
   * - hold_high_floor_pct
     - 5.2 (44 wrong bits)
     - 5.5 (44 wrong bits)
   * - hold_low_floor_pct
     - 94.8
     - 94.2
   * - load_high_floor_pct
     - 5.4
     - 6.1
   * - load_low_floor_pct
     - 94.1
     - 92.2
   * - phi_ua_per_um
     - 0.157
     - 0.169
   * - phib_ua_per_um
     - 0.100
     - 0.105

At 500 MHz the latch stores the wrong value in half of the samples at both corners, so every level row fails, as the rating study expects of the latch's mux (Logic-stage study, Rating at the benches' conditions). Both current rows pass with room.

At lower frequencies every row is met at 100 and 150 MHz (typical) and 100 MHz (slow). At 200 MHz the typical corner still meets every row. At 250 MHz (typical) the loaded levels reach only 53.4 and 39.7 percent at V_C, with no wrong bit, and the floor chain stores 22 wrong bits. At 150 MHz (slow) the chain at V_C passes while the floor chain stores 34 wrong bits, and at 200 MHz (slow) both fail. The schematic latch therefore holds the level rows up to 200 MHz at typical and 100 MHz at slow.

With the skew, the failures near the edge come from lane a. At 300 MHz (typical) its latch never loaded a 1 in the run while lane b loaded and held both values. With skew_ps set to 0, the samples of the two lanes agreed within 0.1 mV.

Second simulation and hand check
--------------------------------

The levels are compared with a hand calculation at the passing points. While a latch boosts, its high output follows PHIB through the boost PMOS to the crest of PHIB and its low output follows PHI to its trough. At 90 percent swing these are 95 and 5 percent of VDD. The bench gives 94.9 and 5.1 percent at 150 MHz (typical) and 100 MHz (slow), so a wrong sense, a sample taken at the crest (outputs near VDDP and VSSP, about 66 and 34 percent) or a factor of 2 would show.

The clock currents were simulated a second time on the schematic at both corners (build/lat_bench_scratch/second). That run drives the clocks from B-sources on the analytic cosine and integrates the charge of each source over cycles 4 to 19, with a step of a 400th of a period and reltol 1e-4, on a copy of the latch in which the mux's boost NMOS, the buffer's boost PMOS and the clocked gates each have a source of their own on PHI, and the same for PHIB.

.. list-table::
   :header-rows: 1

   * - figure
     - typical, bench
     - typical, second simulation
     - slow, bench
     - slow, second simulation
   * - PHI (uA per um)
     - 0.1573
     - 0.1587
     - 0.1687
     - 0.1696
   * - PHIB (uA per um)
     - 0.0996
     - 0.0996
     - 0.1052
     - 0.1053

Both take charge into PHI and deliver it from PHIB. The split shows that the net on each clock is a difference. At typical the mux's NMOS pair puts 1.49 uA into PHI (0.46 uA per um of its own width) while the buffer's PMOS pair draws 0.47 uA from it, and on PHIB the mux's PMOS pair draws 1.06 uA and the buffer's NMOS pair returns 0.43 uA. At slow the mux's NMOS pair alone is 0.50 uA per um. Each pair therefore passes the 1.5 uA per um bound on its own at these sizes, but the bench sees only the net at the pins.

Tests
-----

tests/test_lat_benches.py covers the generator, the rows and the deck's own judging.

- A bench log with a figure missing, one that reads nan, or no log at all fails our log reader.
- The judging of lat_hold runs in ngspice with PWL sources in place of the four latches (levels set by the test around each sample time). A held level 0.1 percent of VDD under the 90 percent row, and a floor chain's held low level 0.1 percent over the 10 percent row, fail their rows, and 0.1 percent to spare passes. Load samples do not move the hold figures, and the other way round.
- The lowest high and highest low are picked with unequal values in both orders, over the two lanes and over two crests. A swapped sample counts as one wrong bit, and a swapped warm-up crest counts as none.
- lat_evaluate_current runs on a stand-in latch (tests/cases/bench/stand_in_latch.inc) with capacitors and set currents on its clocks, so the capacitive charge returns and the figures are the set currents per um. A current 0.2 percent over the row fails it.
- The widths per clock come from the sizes, and for the inverter they equal its boost widths. Every level row carries exactly the limit of its inverter row.

Open points
-----------

- The rows stand without a layout, so signoff fails them until the latch is extracted, and they need pending entries until then. The committed decks are not yet compared with a rebuild, because the rebuilt entry covers benches/inv_*.sp only.
- Both masters have the same schematic, so the two lanes differ only by their place in the clock cycle until extracted netlists replace them.
- The clock-current bench sees only the net charge of two pairs of opposite types on each clock.
- inv_swing applies no skew, while the rating's conditions and this bench put phb 20 ps late.

Extracted cells
---------------

signoff's spec check runs both benches on the extracted masters in every CI run. ``signoff sim signoff/boost.toml lat_hold`` on the extracted masters of the layout at commit 5dc5ff6 stores 44 wrong bits at f_PC at V_C and at the floor at both corners, with the held high level at 5.3 percent of VDD at typical and 7.0 percent at slow, so every lat_hold row stands on signoff/pending. The same command for lat_evaluate_current gives 0.052 and 0.230 uA per um at typical and 0.075 and 0.195 at slow from PHI and PHIB, within the 1.5 of both rows. On the study's chain the extracted latch holds and loads at 100 MHz at the slow corner at 125 C, and fails it cold (release:study:f_pc; Logic-stage study, Extracted latch).

Feedback loop
-------------

The latch's state goes around a loop of two Boost stages on opposite phases. The mux (PHI) boosts Y, the feedback buffer (PHIB) samples Y while it is boosted and boosts Q while the mux evaluates, and the mux's hold branch reads Q. Each stage's output starts to recover on the edge at which the other stage's window closes, so the loop has a hold race against clock skew like every gate pair. We measure it on the committed schematic (commit 5dc5ff6) with tests/cases/lat_loop.sp, which is lane a of lat_hold at the corner's V_C (boost_lat_1 on pha behind two boost_inv_1_r drivers on phb, loaded by two inverter inputs and 2 fF a rail) on the same schedule up to crest 44. pha stays put and phb is shifted, late or early. Every run also measures phb's shift on the clocks and fails unless it equals the skew asked for within 1 ps.

The driver in tests/test_lat_loop.py reads V_C, phi_swing_min_pct, skew_ps and the corners from the limits. It runs each corner at the frequency where lat_hold holds it on the schematics (200 MHz typical, 100 MHz slow, from the preview above), because at f_PC the latch stores the wrong value in half of its samples. Each direction is bisected 7 times between skew_ps, which must pass, and a quarter of a period (1250 ps typical, 2500 ps slow), so the passing and failing skews of a bracket are 9.6 ps apart (typical) or 19.4 ps (slow). Three criteria are searched:

- held: every held crest keeps the value that Y carried after its load, above 90 % and below 10 % of VDD, sampled at the trough of the latch's own PHI as in lat_hold;
- loaded: the same, and both loads end on their own value at those levels;
- value: no held crest has its outputs the wrong way round, at any level.

Results
~~~~~~~

The margin is the largest passing skew less skew_ps (20 ps at both corners). The figures come from ``python3 -m tests.test_lat_loop`` (runs in build/lat_loop/search, with margins.json beside them).

.. list-table::
   :header-rows: 1

   * - criterion
     - typical, 200 MHz, phb late
     - typical, phb early
     - slow, 100 MHz, phb late
     - slow, phb early
   * - held: passes, fails (ps)
     - 346.7, 356.3
     - 394.8, 404.4
     - 698.1, 717.5
     - 775.6, 795.0
   * - held: margin (ps)
     - 326.7
     - 374.8
     - 678.1
     - 755.6
   * - loaded: passes, fails (ps)
     - 39.2, 48.8
     - 394.8, 404.4
     - 97.5, 116.9
     - 775.6, 795.0
   * - loaded: margin (ps)
     - 19.2
     - 374.8
     - 77.5
     - 755.6
   * - value
     - no wrong bit to 1250
     - no wrong bit to 1250
     - no wrong bit to 2500
     - no wrong bit to 2500

The held value is never lost inside a quarter of a period of skew. What fails first under the held criterion is the high level, which is 89.8 to 90.0 % of VDD at each failing bound with no wrong bit, while the low level stays at 5.0 to 5.2 %. The boosted high output follows PHIB through the boost PMOS, and the sample is taken at the trough of PHI, so once phb is shifted the sample no longer meets the crest of PHIB. The low output follows PHI, which is not shifted. The held margins are therefore set by where the level is judged rather than by the loop.

With phb late the loads go wrong long before the hold does. Past 48.8 ps (typical) and 116.9 ps (slow) the latch no longer follows D and keeps a value that it never loaded, at full level (a 1 at the first failing skew, runs late_loaded_08). Which value it keeps is not a property of the bench. On the schematic before commit 5dc5ff6, which put D_N on top of the left load branch, the same skews left the value of the crest before in both loads at typical and a 0 throughout at slow, while the hold and the bounds were the same. The drivers on phb boost late against the mux's evaluate window, which points to a setup failure of the mux against its D driver rather than a race in the loop, although the driver outputs were not probed. It leaves only 19.2 ps of margin for the lane at the typical corner at 200 MHz.

Check of the figures
~~~~~~~~~~~~~~~~~~~~

The held bounds are compared with a hand calculation. With phb shifted by s, PHIB at the trough of PHI is VDD/2 + 0.45 VDD cos(2 pi f s) at 90 % swing, which falls to 90 % of VDD at 2 pi f s = 0.476 rad, that is at 379 ps at 200 MHz and 757 ps at 100 MHz in either direction. The bisected bounds lie at 351 and 399 ps (typical) and 708 and 785 ps (slow), within 8 % of it, so a factor of 2 or a swapped edge would show.

Each bracket of the held search was run a second time with half the time step (0.0025 of a period, runs late_half_step_* and early_half_step_* beside the search). All eight points give the same verdict, and the high levels agree within 0.01 % of VDD.

Same-phase loop
~~~~~~~~~~~~~~~

A loop whose buffer is on the same phase as the mux would resolve within the mux's own half-cycle. The test writes a copy of the committed schematic with PHI and PHIB swapped in the buffer's devices only (MH2, MH3, MT8, MT9, MF2, MF3, MBN2, MBN3, MBP2 and MBP3, of which MT8 and MT9 have no clock terminal) and runs it on the same stimulus with phb skew_ps late.

.. list-table::
   :header-rows: 1

   * - figure
     - typical, 200 MHz
     - slow, 100 MHz
   * - loads right
     - yes
     - yes
   * - lowest held high level (% of VDD)
     - 94.8
     - 94.9
   * - highest held low level (% of VDD)
     - 5.2
     - 5.2
   * - wrong bits
     - 0
     - 0

These come from the runs build/lat_loop/search/typ_1p20V_25C/same_phase and build/lat_loop/search/slow_1p08V_125C/same_phase. Contrary to the expectation, the same-phase latch loads and holds both values for 16 cycles at full level at both corners. With both stages evaluating in the same window, the mux's hold tree and the buffer's tree act as a cross-coupled pair during evaluate, which most likely regenerates the state from the recovered differential. Q was not probed, so that reading is not confirmed. The test that expects the same-phase loop to fail is kept as an expected failure with this finding as its reason.

Tests
~~~~~

tests/test_lat_loop.py runs ngspice with one thread in build/lat_loop/test. It asserts that the committed loop loads and holds at skew_ps, late and early, at both corners, and that it holds at twice skew_ps in both directions, which puts each held margin above zero. It expects the same-phase copy to fail, as an expected failure (above). The judge fails a held level 0.1 % of VDD past the 90 or 10 % row and passes 0.1 % inside it, picks the lowest high level with unequal values in both orders, counts a lost value as a wrong bit, tells a wrong load from a lost value, and fails a missing, non-numeric, non-finite or repeated measure and a clock shift that is not the one asked for. The bisection is tested at two thresholds in both directions, for its count of runs and for a start that does not pass. The simulations take about 100 s on one core.
