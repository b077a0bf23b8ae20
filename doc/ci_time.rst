CI time and sample figures
==========================

``bash .ci/run`` took 57 min 20 s (3440 s) on two cores for commit 2e4e7f0, started as ``taskset -c 0,1 bash .ci/run`` in a fresh clone with an empty HOME and ``CI=true``, with the design documents copied beside the clone, on the 8-core development machine, with only a few short scripts beside it. It characterises dfrtp_4 at cabin and at underhood by the three methods, checks both uses and signs off the six libraries. The limit is 60 minutes, the budget 55 minutes and the aim 45. That misses the budget by 2 min 20 s and the aim by 12 min 20 s. The sign-off ended SIGNOFF PASS, with the lock compared and all four faults caught.

The same command on commit 88ff011, whose decks differ only in a comment and whose other changes are to the documents and the pending list, gave the same runs, results and misses and took 50 min 58 s (3058 s): install 1:01, tests beside the sample in pytest's 5 min 45 s, sweep cabin to 34:28 and its checks to 49:00, sweep underhood to 33:10 and its checks to 48:45, liberty and leftout to 49:09, and signoff to 50:58 with the faults in 87 s. Only a few short scripts ran beside it too. The two runs differ by 6 min 22 s on identical decks, so one met the budget and one did not, and the budget stays in ``signoff/pending`` until the margin is there.

The two uses run side by side, each as its sweep followed by its checks, and the tests run beside them, so the steps of the middle part overlap. The times below are the script's own stamps, in minutes and seconds from its start.

.. list-table::
   :header-rows: 1

   * - Step
     - Work
     - From
     - To
   * - install
     - venv and the package
     - 0:00
     - 0:57
   * - tests, beside the sample
     - 513 tests; the end is the start plus pytest's own count of 8 min 15 s
     - 0:57
     - 9:12
   * - sweep cabin
     - 5,523 runs, three methods
     - 0:57
     - 34:04
   * - verify cabin
     - 2,854 runs, 876 items, 3 misses
     - 34:04
     - 53:33
   * - sweep underhood
     - 4,622 runs, three methods
     - 0:57
     - 35:01
   * - verify underhood
     - 2,470 runs, 708 items, 5 misses
     - 35:01
     - 55:20
   * - liberty and leftout
     - six libraries, 7 tables left out
     - 55:20
     - 55:30
   * - signoff run
     - six corners, every check, four faults in 84 s
     - 55:30
     - 57:20

Cost
----

The run before these changes characterised cabin alone and took 53 min 58 s at commit 3b561c4 (45 min 28 s at df56da3). Underhood has 160 values per method where cabin has 216, but each of its runs is longer, because its relaxed t_CQ is 791 ps against 485 ps and the priming, quiet time and settling window scale with it. Four changes brought the cost of both uses together under that of cabin alone before. Each figure below was measured on the extracted dfrtp_4.

.. list-table::
   :header-rows: 1

   * - Change
     - Measured
   * - decks include the kit's models cut down to the cell's devices
     - a deck loads in 0.3 s instead of 8.3 s, about 60 decks per use
   * - runs move their edges with ``alter`` instead of ``alterparam`` and ``reset``
     - a list deck of 36 runs at cabin took 20.9 s instead of 26.2 s, with the same captures and t_CQ
   * - predicted passfail brackets are confirmed and bisected at 5 ps before the 1 ps finish
     - 11,200 to 17,500 time points per predicted search at cabin instead of 15,600 to 25,400
   * - the passfail unseen-offset check confirms a bracket under 0.1 ps wide at 1 ps
     - 2.1 runs per table value at cabin instead of 10.3, and 1.23 million time points instead of 2.83 million

A time point costs about 0.4 ms of one core on this cell, two thirds of it in the device models, whatever the step. A 1 ps run of a passfail search has four to five times the points of a 5 ps run, so the passfail searches of the sweep and of the unseen-offset check take about 60% of the time points (59% at cabin and 58% at underhood in the run at e4d9f5d).

Runs per value
--------------

``sweep`` counts the runs of each step from the decks' own run lines and prints them per transition and grid point. The relaxed run, which gives the pushout reference, is counted under passfail.

.. list-table::
   :header-rows: 1

   * - Use
     - Values per method
     - Passfail
     - Slope
     - Pushout
     - Total
   * - cabin
     - 216
     - 13.7
     - 8.3
     - 3.3
     - 25.3
   * - underhood
     - 160
     - 15.2
     - 9.8
     - 3.6
     - 28.6

The aim of 18 runs per value is not met. The count rose from 23.0 at cabin, because a predicted search now confirms and bisects its bracket at 5 ps (about thirteen runs) where it ran eight runs at 1 ps, and the coarse runs cost a fifth as much.

Sample figures
--------------

The figures below come from the checks and the sign-off of that CI run. The run of both uses at commit e4d9f5d, which wrote the committed libraries, gave the same runs, values, checks and misses.

.. list-table::
   :header-rows: 1

   * - Figure
     - cabin
     - underhood
   * - relaxed t_CQ, priming pulse, quiet time, settling window
     - 484.6 ps, 1460 ps, 2920 ps, 1000 ps
     - 791.1 ps, 2380 ps, 4760 ps, 1590 ps
   * - grid, clock by data slews
     - 9 by 6
     - 8 by 5
   * - kit median of delays and slews (signoff's reference check, limit 10%)
     - 3.16% for all three methods
     - not compared, because the kit ships no tables at ss, 125 C and 1.62 V
   * - runs in the sweep and in the checks, void runs
     - 5,523 and 2,854, none void
     - 4,622 and 2,470, none void
   * - check items and misses
     - 876 items, 3 misses
     - 708 items, 5 misses in 4 tables
   * - worst unseen-offset error, passfail (limit 2 ps)
     - 0.086 ps (setup rise at 0.03/0.18 ns)
     - 0.086 ps (setup rise at 1/0.75 ns)
   * - worst unseen-offset error, slope (limit 2 ps)
     - 0.932 ps (hold fall at 0.01/0.3 ns); under 2 ps at four more points only because fresh slopes 2 ps either side straddle -1
     - 1.468 ps (hold fall at 0.06/1.5 ns); under 2 ps at two more points by the straddle; missed by 5.213 ps at hold fall 1.5/0.1 ns
   * - worst unseen-offset error, pushout (limit 2 ps)
     - 0.355 ps (hold rise at 0.01/0.01 ns)
     - 0.156 ps (hold rise at 0.01/0.1 ns)
   * - worst unseen-slew error, passfail constraints (limit 5% or 2 ps)
     - 2.312 of 2.628 ps (setup fall at 1.22/0.024 ns)
     - 2.291 of 3.133 ps (hold rise at 0.387/0.173 ns); missed by 2.323 and 2.284 ps at setup fall and hold fall at 0.387/0.032 ns
   * - worst unseen-slew error, slope constraints
     - 3.142 of 4.348 ps (hold rise at 1.22/1.06 ns); missed by 2.183 and 3.159 ps
     - 1.845 of 2 ps (setup fall at 1.22/0.173 ns); missed by 2.370 and 2.479 ps
   * - worst unseen-slew error, pushout constraints
     - 3.206 of 5.057 ps (hold rise at 1.22/1.06 ns); missed by 2.200 ps
     - 1.921 of 2 ps (setup fall at 1.22/0.173 ns)
   * - worst unseen-slew error, clock to Q
     - 8.796 of 29.573 ps (cell_rise at 0.988 ns, 9.26 fF)
     - 12.108 of 49.325 ps (cell_rise at 0.988 ns, 9.26 fF)
   * - definition checks, worst
     - slope 0.026 ps, pushout 0.007 ps from their points; passfail captures at S and fails 0.1 ps earlier in every table
     - slope 0.100 ps, pushout 0.006 ps; passfail as at cabin
   * - margin against passfail over the grid, median and worst (slope)
     - 31.46 ps, 60.32 ps (hold fall at 1.5/1.5 ns)
     - 54.46 ps, 91.37 ps (hold fall at 0.5/1.5 ns)
   * - margin against passfail over the grid, median and worst (pushout)
     - 14.83 ps, 90.73 ps (hold fall at 0.01/1.5 ns)
     - 25.92 ps, 106.67 ps (hold fall at 0.01/1.5 ns)

The margin is each method's table value less the passfail value at the same grid point and table, over all four setup and hold tables, so a positive margin is setup or hold that the method asks for beyond the last capture. A passfail unseen-offset error of 0.012 ps means that the fresh bracket held at once: it captured 0.0123 ps above the table value and failed 0.0861 ps below it.

The tables that missed are left out of their libraries and stand in ``signoff/pending`` with their errors. At underhood the two passfail misses lie at a data slew of 0.032 ns in the first data interval, 0.01 to 0.1 ns, which the scans at a 0.01 ns clock slew left that wide. At 0.387 ns clock slew the passfail value bends more there than along the scanned axis.
