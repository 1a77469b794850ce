CI budget
=========

CI must end within 60 minutes on a machine of two cores, and we plan for 45. Every step of ``make check`` was timed by flow/budget/measure.sh, which clones the repository afresh, gives it an empty HOME and runs the make targets of the main job one after the other, writing each step's wall time to a CSV file. The steps are those of ``make all`` in its order, with ``coupling`` after ``extract``. signoff's own line for each check gives its seconds, and its checks overlap.

The runs were made on 2026-12-22 on this machine (8 cores), all held to cores 0 and 1 with ``taskset -c 0,1``, which holds a run and every process it starts to two cores. The single run is at commit 469c646 (/tmp/budget_alone.csv). The two runs that shared the same two cores were started together at commit aaa4f48 (/tmp/budget_shared_a.csv and /tmp/budget_shared_b.csv). The two commits differ only in documents and the study's scripts, which no step of the main job runs. Other work can run on cores 2 to 7 at the same time and shares the memory, disk and caches with a run. When the single run started, another clone's unit tests were running there, pinned to cores 2 to 7, and the cores were not sampled during that run. During the shared runs the busy fraction of every core was sampled every 15 s, from six minutes after their start to their end, and no core from 2 to 7 was busier than 8 percent in any sample. The last column holds the single-finger cell's run (68d2524) for comparison.

The rating study added five ngspice chains to the unit tests. The clean-clone ``bash .ci/run`` at commit 372161e, held to cores 0 and 1 with an empty HOME, took 825 s in all (13.8 minutes), with 62 s of unit tests, and was not split by step. The tests of the benches' searches and the second simulation of the setup and hold deck followed. The clean-clone ``bash .ci/run`` at commit b08dcbe, held the same way, took 724 s in all (12.1 minutes), with 64 s of unit tests, and was not split by step either.

.. list-table:: Wall time of each step (s)
   :header-rows: 1

   * - step
     - one run on two cores (469c646)
     - two runs at once on the same two cores (aaa4f48), each
     - one run on two cores, single-finger cell (68d2524)
   * - venv (first run only)
     - 4.9
     - 5.7, 5.9
     - 5.8
   * - unit tests
     - 13.6
     - 15.8, 16.2
     - 15.1
   * - cells: schematics, Magic, LEF, bench decks
     - 5.6
     - 6.5, 6.8
     - 6.8
   * - signoff extract
     - 1.1
     - 1.3, 1.7
     - 1.0
   * - coupling balance of the extracted masters
     - 5.6
     - 5.4, 6.1
     - not a step then
   * - characterisation, 2 masters at 3 corners, 2 jobs
     - 279.6
     - 543.8, 543.2
     - 142.4
   * - cross-check of the Liberty
     - 41.8
     - 74.7, 75.3
     - 29.3
   * - signoff run, faults included
     - 297.5
     - 690.0, 686.7
     - 153.0
   * - bench cross-check
     - 10.9
     - 10.5, 11.0
     - 8.5
   * - whole
     - 660.6 (11.0 min)
     - 1353.7, 1352.9 (22.6 min)
     - 361.9 (6.0 min)

.. list-table:: signoff's longest checks (s, overlapping)
   :header-rows: 1

   * - check
     - one run (469c646)
     - two runs at once (aaa4f48)
   * - spec (inverter benches at two corners)
     - 206
     - 501, 496
   * - arcs
     - 200
     - 270, 488
   * - faults (four entries)
     - 90
     - 188, 190
   * - abutment
     - 52
     - 225, 139
   * - logic
     - 51
     - 164, 245
   * - drc
     - 10
     - 161, 122

Nothing was cut. Every step exited with 0 in all three runs, signoff with its usual OPEN verdict (routed, arcs and spec on signoff/pending), make crosscheck with 64 of 64 and make benchcheck with 12 of 12. A whole run takes 11.0 minutes on two cores and 22.6 minutes when two runs share them, against the 45 minutes planned. The 2/2/3/2/2 cell about doubles the characterisation and the signoff run against the single-finger cell. Its extracted netlist holds 22 transistors and 63 capacitors per master, against 9 transistors and about 52 capacitors before, because each finger is a device of its own after extraction.

The characterisation is the largest step, at about 93 s of one core per master and corner. At that rate the ten clocked masters of the release at three corners would take about 23 minutes on two cores, more if the wider gates simulate more slowly. The whole job would then come to about 30 minutes alone on two cores, and with two runs sharing them the characterisation alone would take about 45 minutes, the whole of the plan. The fast corner and the constraint searches are the first things to trim when the other cells arrive. The fast corner is characterised in every run but signoff does not judge it (release:corner:fast), because its corner is not in the locked limits.

The coupling step itself takes less than 0.1 s. Its 5.6 s, and about 5 s of every other step that runs our Python, go to rebuilding build/venv. make compares requirements.txt with the interpreter that build/venv/bin/python links to, which is older than any fresh clone, so the venv is made again at each of the seven steps, about 35 s of a run.

The eight-core case of the earlier runs (two runs at once on all cores) was not repeated, because cores 2 to 7 were left to other work. The package check of .ci/run was not timed, and on this machine every package it names was already installed. The block flow, the block benches and the reset-release sweep do not exist yet and have no line here (release:budget:ci).

With the tap cell, the block flow and the droop bench
-----------------------------------------------------

The main job then gained ``make block`` after ``cells`` and ``make droopcheck`` at its end, signoff gained the routed check, the tap cell and the two benches vc_droop and vctap_decap, and the venv is built once behind a stamp. One run of flow/budget/measure.sh on cores 0 and 1 at commit 4e9e7fb (/tmp/budget_final.csv), with cores 2 to 7 idle apart from this note's editing, took:

.. list-table:: Wall time of each step (s), one run on two cores (4e9e7fb)
   :header-rows: 1

   * - step
     - seconds
   * - venv, unit tests, cells, extract, coupling
     - 16.9
   * - block: phase check, OpenROAD, GDS merge
     - 9.7
   * - characterisation
     - 272.7
   * - cross-check of the Liberty
     - 37.5
   * - signoff run (routed 55 s, spec 225 s, faults 90 s, overlapping)
     - 315.6
   * - bench and droop cross-checks
     - 5.3
   * - whole
     - 657.7 (11.0 min)

The new steps cost about 30 s, and the stamp saves about as much. Two runs sharing the cores were not measured again at this commit.


With the chosen cell and the tests of the benches' searches
-----------------------------------------------------------

The inverter was then drawn at its chosen lengths (30 sites), the unit tests gained the ngspice runs of the benches' searches on stand-in cells, and make benchcheck gained the second simulation of the setup and hold deck at the limits' swing. One run of flow/budget/measure.sh on cores 0 and 1 at commit 6cca35d (/work/budget.csv), with cores 2 to 7 idle, took:

.. list-table:: Wall time of each step (s), one run on two cores (6cca35d)
   :header-rows: 1

   * - step
     - seconds
   * - venv and unit tests
     - 69.2
   * - cells, block, extract, coupling
     - 10.1
   * - characterisation
     - 264.2
   * - cross-check of the Liberty
     - 33.6
   * - signoff run (logic 114 s, arcs 197 s, spec 216 s, faults 88 s, overlapping)
     - 305.0
   * - bench and droop cross-checks
     - 48.4
   * - whole
     - 730.5 (12.2 min)

The unit tests now take 65 s, of which about 25 s are the searches' ngspice runs, and the bench cross-check 48 s against 11 s before, the difference being its ten edge runs at each corner. The longer gates did not slow the characterisation. The clean-clone ``bash .ci/run`` at commit 32a5223, held to the same cores, took 702 s in all, and at commit 9aae455, with the two-input template and the budget note, 816 s. Two runs sharing the cores were not measured.

The latch adds its layout, extraction, abutment, routing in a block of six rows and its two benches to every run, but not its characterisation, which stays out of CI (Timing views of the Boost masters). The clean-clone ``bash .ci/run`` at commit 17cd108, held to cores 0 and 1 with an empty HOME, took about 19 minutes in all, with 103 s of unit tests, and was not split by step. The latch's characterisation at three corners would add about 40 minutes on two cores at today's search.
