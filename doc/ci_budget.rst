CI budget
=========

CI must end within 60 minutes on a machine of two cores, and we plan for 45. Every step of ``make check`` was timed by flow/budget/measure.sh, which clones the repository afresh, gives it an empty HOME and runs the make targets of the main job one after the other, writing each step's wall time to a CSV file. signoff's own line for each check gives its seconds, and its checks overlap.

The runs were made on 2026-12-22 on this machine (8 cores), at commits 68d2524 and d518804, whose steps differ only in unit tests and notes. The two-core case was made with ``taskset -c 0,1``, which holds a run and every process it starts to two cores.

.. list-table:: Wall time of each step (s)
   :header-rows: 1

   * - step
     - one run on two cores (68d2524)
     - two runs at once on the same two cores (d518804), each
     - two runs at once on all eight cores (68d2524), each
   * - venv (first run only)
     - 5.8
     - 6.5, 6.7
     - 5.6, 5.6
   * - unit tests
     - 15.1
     - 16.7, 15.1
     - 15.6, 17.4
   * - cells: schematics, Magic, LEF, bench decks
     - 6.8
     - 6.6, 5.6
     - 7.8, 6.8
   * - signoff extract
     - 1.0
     - 1.0, 1.4
     - 1.1, 1.0
   * - characterisation, 2 masters at 3 corners, 2 jobs
     - 142.4
     - 236.8, 238.0
     - 145.9, 142.1
   * - cross-check of the Liberty
     - 29.3
     - 38.6, 37.4
     - 26.1, 26.7
   * - signoff run, faults included
     - 153.0
     - 278.7, 280.2
     - 137.3, 135.9
   * - bench cross-check
     - 8.5
     - 8.2, 9.2
     - 9.8, 10.6
   * - whole
     - 361.9 (6.0 min)
     - 593.1, 593.6 (9.9 min)
     - 349.2, 346.1 (5.8 min)

.. list-table:: signoff's longest checks in the two-core run (s, overlapping)
   :header-rows: 1

   * - check
     - one run
     - two runs at once
   * - spec (inverter benches at two corners)
     - 103
     - 190, 194
   * - arcs
     - 101
     - 173, 119
   * - logic
     - 55
     - 56, 38
   * - faults (four entries)
     - 49
     - 87, 85
   * - drc and abutment
     - 24 and 51
     - 68 and 19, 71 and 26

Nothing was cut. A whole run takes 6 minutes on two cores and 10 minutes when two runs share them, against the 45 minutes planned. The characterisation is the largest step, at about 47 s of one core per master and corner. At that rate the ten clocked masters of the release at three corners would take about 12 minutes on two cores, more if the wider gates simulate more slowly, so the fast corner and the constraint searches are the first things to trim when the other cells arrive. The fast corner is characterised in every run but signoff does not judge it (release:corner:fast), because its corner is not in the locked limits.

The package check of .ci/run was not timed; on this machine every package it names was already installed. The block flow, the block benches and the reset-release sweep do not exist yet and have no line here (release:budget:ci).
