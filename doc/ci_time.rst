CI time and sample figures
==========================

``bash .ci/run`` characterises the sample, dfrtp_4, afresh at cabin by the three methods, checks it, signs off the six sample libraries (whose underhood corners read the committed ``lib/olflopwindow_<method>_underhood.lib``), merges the committed parts into ``build/assembled``, runs ``release-inputs`` and signs off the six-cell libraries. With the grids judged at both ends of the other axis, which gave the sample a seventh data slew (9 by 7, 252 values a method, where it had 9 by 6 and 216), and the slope step's ladder to 256 ps with six widening stencil rounds, it ran at commit edb7f94 and again at 46f38cb, which changed only documents and tests, each time as ``taskset -c 0,1 bash .ci/run`` in a fresh clone with an empty HOME and ``CI=true``, with the design documents copied beside the clone, one after the other on the otherwise idle 8-core development machine. The first took 33 min 5 s (1985 s) and the second 36 min 43 s (2203 s), with the same runs, checks, misses and libraries; its sweep and checks took 3 min 8 s longer on the same simulations. The limit is 60 minutes and the budget 45 minutes, which leaves room for paths, energy and three more cells. Both sign-offs ended SIGNOFF PASS in both runs, with the lock compared, all four faults caught and the rebuilt check passing 3 of 3 items in the sample's run and 9 of 9 in the release run. With the 9 by 6 grid the same script took 32 min 37 s at commit 2d14dc0 and 33 min 45 s at 64f078b, and 25 min 17 s at 137cc54. Since then the grids have grown to the joint rule's, and the current times are in the section "Joint grids" below.

The tests run beside the sample, so their end overlaps the sweep. The times below are the script's own stamps, in minutes and seconds from its start.

.. list-table::
   :header-rows: 1

   * - Step
     - Work
     - Run at edb7f94
     - Run at 46f38cb
   * - install
     - venv and the package
     - 0:00 to 0:34
     - 0:00 to 0:44
   * - tests, beside the sample
     - 673 and 677 tests, and two listed misses, by pytest's own count
     - 10 min 2 s
     - 10 min 16 s
   * - sweep cabin
     - 5,930 runs, none void, three methods
     - 0:34 to 19:33
     - 0:44 to 21:18
   * - verify cabin
     - 2,933 runs, none void, 984 items, 2 misses
     - 19:33 to 30:06
     - 21:18 to 33:24
   * - liberty, leftout and the sample's sign-off
     - three cabin libraries, two tables left out; six corners, every check and the four faults
     - 30:06 to 32:00, faults in 95 s
     - 33:24 to 35:41, faults in 110 s
   * - assemble and release-inputs
     - six libraries of three cells and three of the sample merged from 12 parts, three cells extracted and 12 digests computed anew
     - 32:00 to 32:10
     - 35:41 to 35:53
   * - release sign-off
     - six corners, three cells, rebuilt check of the nine merged libraries
     - 32:10 to 33:05
     - 35:53 to 36:43

The decks' logs held 11.56 million time points, against 9.97 million with the 9 by 6 grid at 2d14dc0. The slope step took 6.76 runs per value, 3.20 ladder runs at 5 ps and 3.56 stencil runs at 1 ps, and 10,245 time points per value (0.44 and 2.15 million in all), against 6.77 runs and 10,193 points before.

Before the sample was cut to cabin, CI characterised it at both uses side by side. That took 41 min 37 s at commit 4988d03, 56 min 35 s at f1e2354 once the release sign-off was added, and 61.6 min on a fresh clone of c0ba657, over the 60-minute limit. The committed underhood sample libraries are now merged from the parts of the main job's run at c94f8c9. They hold the same values, line for line, as the underhood libraries that the run of both uses at 291c871 wrote and that they replace.

Joint grids
-----------

With the grids that the joint rule chose from scans of 19 slews, the sample, dfrtp_4 at cabin, has 10 clock by 10 data slews (400 transitions and grid points, where it had 252), and the unseen-slew check sits at the arithmetic middles of 11 cells a table. ``.ci/run`` ran twice at commit 3e834ea, side by side from fresh clones with an empty HOME and ``CI=true``, as ``taskset -c 0,1 bash .ci/run`` and ``taskset -c 2,3 bash .ci/run`` on the 8-core development machine with nothing else running: 35 min 3 s (2103 s) and 35 min 28 s (2128 s), against the budget of 45 minutes. Both sign-offs ended SIGNOFF PASS in both runs, with all four faults caught and the rebuilt check at 3 of 3 and 9 of 9, and the 908 tests passed with the one listed miss in 10 min 45 s and 11 min 2 s.

.. list-table::
   :header-rows: 1

   * - Step
     - Run on cores 0 and 1
     - Run on cores 2 and 3
   * - install
     - 0:00 to 0:37
     - 0:00 to 0:36
   * - sweep cabin, 8,529 runs, none void
     - 0:37 to 20:55
     - 0:36 to 21:39
   * - verify cabin, 4,405 runs, none void, 1,440 items, no miss
     - 20:55 to 32:32
     - 21:39 to 33:06
   * - liberty, leftout and the sample's sign-off
     - 32:32 to 34:14, faults in 83 s
     - 33:06 to 34:43, faults in 74 s
   * - assemble, release-inputs and the release sign-off
     - 34:14 to 35:03
     - 34:43 to 35:28

Counted by ``tools/ci_cost.py`` on the first run's build folder, the sweep took 21.2 runs per transition and grid point (passfail 11.3, slope 6.5, pushout 3.4) and 24,262 time points (23,495 in the constraint runs' own transients), in 2,363.9 core-seconds with 2.7% of the two cores idle, and the checks 17,588 time points (17,344) in 1,363.2 core-seconds with 0.7% idle. The unseen-slew check, at 11 points a table instead of 9, took 1,111 runs and 242 core-seconds, where it took 793 runs and 178 core-seconds at da87527. The unseen-offset checks grew with the grid, because they run at every grid point: 3,258 runs against 2,051.

signoff's reference check put the median error of the sample's delays and slews at 3.17% for each cabin corner, and of the six-cell libraries' at 4.21% (limit 10%). The constraint medians, which signoff reports and does not judge, were 17.28% (slope), 12.03% (pushout) and 21.49% (passfail) for the sample and 21.29%, 16.04% and 23.12% for the six-cell libraries.

Cuts of the first repair
------------------------

Four cuts that change no value beyond a method's own resolution, or were meant not to, came in at commit da87527: decks of about equal weight cut from the runs alone, a step limit on the 1 ps transient between runs, the 5 ps bisection stopping under 0.1 ps, and a second slope stencil on the first one's 2 ps lattice. The unseen-offset pushout check also moved its reference off the sweep's relaxed run. We measured them in one pair of CI runs on the 8-core development machine, started together from fresh clones with an empty HOME and ``CI=true``: ``taskset -c 0,1 bash .ci/run`` at 27baca6 (before) and ``taskset -c 2,3 bash .ci/run`` at da87527 (after), with nothing else running but short commands. The figures are ``python3 tools/ci_cost.py build`` on each run's build folder. Core-seconds are the decks' own elapsed times, which include the load of the tests that run beside the sweep in CI, so the ngspice CPU time of the analyses is given beside them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before, 27baca6
     - After, da87527
   * - runs per transition and grid point (passfail, slope, pushout)
     - 23.3 (13.1, 6.8, 3.4)
     - 21.8 (11.7, 6.5, 3.5)
   * - time points per transition and grid point, sweep and checks
     - 28,196 and 19,747
     - 25,799 and 19,014
   * - the same, counting only the constraint runs' own transients
     - 26,142 and 18,940
     - 24,773 and 18,710
   * - decks, sweep and checks
     - 32 and 30
     - 85 and 134
   * - core-seconds, sweep and checks
     - 1,564.2 and 909.2
     - 1,479.3 and 878.0
   * - ngspice CPU time of the analyses, sweep and checks
     - 1,448.2 and 869.2 s
     - 1,363.2 and 824.7 s
   * - idle share of the two cores, sweep and checks
     - 6.7% and 6.8%
     - 3.9% and 1.0%
   * - 1 ps runs' share of the core time, sweep and checks
     - 54.0% and 79.6%
     - 56.7% and 80.1%
   * - sweep, checks (wall, by the script's stamps)
     - 841 s and 493 s
     - 772 s and 450 s
   * - whole ``.ci/run``
     - 1510 s (25 min 10 s)
     - 1399 s (23 min 19 s)

Sweep and checks together took 4.7% fewer core-seconds (5.6% less ngspice CPU time, 6.5% fewer time points) and 8.4% less wall time. The repair aimed at 20 runs per transition and grid point and 12% fewer core-seconds, and the plan at 18 runs and 20,000 time points, and none of these is met, so they stand in ``signoff/pending`` as ``planned:figure:runs_per_value``. The checks gained little because most of their time lies in runs that no cut touched: the unseen-offset slope and passfail runs at 1 ps, 3.37 of their 4.79 million time points, took only the 43 points a run of the short transient. The step limit took the short transient from 59 points to 16 in each of the 8,358 constraint runs. The 1 ps runs now take a larger share of the time, because the cuts removed 381 runs at 5 ps (sweep and checks together, mostly the coarse halving that the bisection no longer needs) and 65 at 1 ps.

Both runs passed both sign-offs with every fault caught (4 of 4) and the rebuilt check at 3 of 3 and 9 of 9, and the after run's tests (781, two of them listed misses) took 6 min 12 s against 5 min 20 s for the before run's 677. Its values, against the before run's:

.. list-table::
   :header-rows: 1

   * - Method
     - Largest move, setup rise / setup fall / hold rise / hold fall (ps)
     - Resolution
   * - passfail
     - 0.087 / 0.097 / 0.085 / 0.095
     - 0.1 ps bracket
   * - slope
     - 0.226 / 0.274 / 0.082 / 0.159
     - 0.1 ps
   * - pushout
     - 0.001 / 0.046 / 0.013 / 0.035
     - 0.5 ps bracket

Eight slope values moved by more than 0.1 ps, because a slope value moves with where its stencil lands (see "Method notes", section Slope, and ``planned:figure:slope_repeatability``). The same two tables missed the unseen-slew check in both runs, slope and pushout setup fall at 1.22474/0.024495 ns, by 2.242 against 2.241 ps and 2.197 against 2.198 ps. 207 slope values were placed by the first stencil, 44 by the second and one by the third, against 205 and 47 before.

Main job
--------

The main job characterises every built cell, dfxtp_1, dfrtp_4 and dfsbp_2, at both uses and checks it, one job for each cell and use, each in a build folder of its own and on two cores of its own: ``tools/main_job.sh CELL USE CORES BUILD`` runs ``olflopwindow --workers 2 sweep`` and ``verify`` under ``taskset`` and then ``olflopwindow close``, which plans a closure round from the checks and the scans, and sweeps and checks again while a round is planned. It ran at commit 2ada656 with ngspice-45 on the grids that the joint rule chose from the scans of 19 slews, four jobs at a time on the eight cores of the development machine (dfsbp_2 and dfrtp_4 at both uses first, then the two dfxtp_1 jobs on the cores that came free). Core-minutes are the user and system time of every command of a job, ngspice included, by ``/usr/bin/time``. The parts were then written from each job's last pass by ``liberty --parts`` at commit 79b337b, which holds the grown grid, and ``verify --cells all`` at each use on the merged results ran no simulation, every check deck coming from the jobs' caches, and wrote ``reports/verify_<use>.txt``.

.. list-table::
   :header-rows: 1

   * - Cell and use
     - Grid, clock by data
     - Sweep runs, check runs, void
     - Check items, misses
     - Wall time on 2 cores
     - Core-minutes
   * - dfxtp_1 cabin, pass 0
     - 10 by 10
     - 8,577 and 4,399, none
     - 1,440, 1 (slope setup fall at 1.25/0.02 ns, 2.037 ps against 2 ps)
     - 20 min 6 s
     - 38.8
   * - dfxtp_1 cabin, closure round 1
     - 11 by 10
     - 9,318 and 4,622, none
     - 1,572, none
     - 21 min 34 s
     - 41.3
   * - dfxtp_1 underhood
     - 10 by 9
     - 8,235 and 4,075, none
     - 1,320, none
     - 22 min 9 s
     - 43.0
   * - dfrtp_4 cabin (the CI sample)
     - 10 by 10
     - 8,529 and 4,405, none
     - 1,440, none
     - 28 min 51 s
     - 56.2
   * - dfrtp_4 underhood
     - 10 by 8
     - 7,449 and 3,734, none
     - 1,200, none
     - 34 min 4 s
     - 66.6
   * - dfsbp_2 cabin
     - 10 by 10
     - 8,984 and 4,432, none
     - 1,536, none
     - 41 min 6 s
     - 79.4
   * - dfsbp_2 underhood
     - 10 by 10
     - 10,013 and 4,478, none
     - 1,536, none
     - 64 min 40 s
     - 127.3

Every part ran within its 90 minutes on 2 cores, dfsbp_2 at underhood, the largest, in 64 min 40 s. Only dfxtp_1 at cabin missed between grid points, and its round fitted the budget (38.8 core-minutes spent and as much again for the round, against 180); the whole job took 41 min 43 s and 80.2 core-minutes. A closure round would not have fitted at dfsbp_2 underhood (127.3 and 127.3 again). The six jobs took 81 min 59 s from the first start to the last end, with the two dfxtp_1 jobs started on cores that the first jobs left free, and 452.7 core-minutes in all. At commit e8f5391 they took 421.9 core-minutes on grids of 48 to 72 points a table, where they now have 80 to 110.

The worst unseen-offset and unseen-slew errors of every table of the final passes, as a share of their limits, came from the two merged ``verify --cells all`` runs at 79b337b:

.. list-table::
   :header-rows: 1

   * - Cell
     - Unseen offsets at cabin, passfail / slope / pushout (ps, limit 2)
     - Unseen slews at cabin, worst error of its limit (ps)
     - Unseen offsets at underhood
     - Unseen slews at underhood
   * - dfxtp_1
     - 0.086 / 0.266 / 0.377
     - passfail 0.632 of 2, slope 1.304 of 4.069, pushout 0.610 of 2, clock to Q 7.332 of 23.431
     - 0.086 / 0.424 / 0.173
     - passfail 2.571 of 6.534, slope 2.497 of 4.565, pushout 1.211 of 2.252, clock to Q 9.677 of 38.440
   * - dfrtp_4
     - 0.086 / 0.623 / 0.310
     - passfail 2.008 of 2.777, slope 1.925 of 2, pushout 1.988 of 2.311, clock to Q 10.168 of 38.469
     - 0.086 / 0.354 / 0.163
     - passfail 1.304 of 3.290, slope 1.198 of 2, pushout 1.261 of 2.107, clock to Q 1.887 of 7.934
   * - dfsbp_2
     - 0.086 / 1.937 / 0.418
     - passfail 1.015 of 2, slope 12.540 of 18.436, pushout 1.038 of 2, clock to Q 5.511 of 9.756
     - 0.086 / 1.039 / 0.140
     - passfail 1.209 of 2.772, slope 1.008 of 2, pushout 1.172 of 2.761, clock to Q 8.689 of 15.078

dfsbp_2's slope hold fall at cabin, left out at e8f5391 with an unseen-offset error of inf (fresh slopes of -1.003 on both sides), now reads 1.937 ps at 0.75/1.5 ns, where the check's stencils moved by the method's own bracket steps until one placed the point. dfxtp_1's slope setup fall at underhood, which the held-out draw at review had found 2.60 ps off on the old grid, reads 2.497 ps against its limit of 4.565 ps at 1.25/0.02 ns, the arithmetic middle of its last clock and first data interval.

The run before, at commit c94f8c9, swept and checked all three cells per use (``--workers 3 sweep --cells all`` and ``verify --cells all``, the two uses side by side on six cores), in 71 min 57 s, and its parts were split from its ``lib/full`` by ``tools/split_parts.py`` at commit fd99e64, without study summaries because its results were gone. A fresh run of dfrtp_4 at cabin at commit ae65c74 gave every table of that cell's two cabin parts to the last digit.

With the release sign-off added, ``.ci/run`` at commit f1e2354 took 56 min 35 s (3395 s), run the same way with only short commands beside it: install 1:09, 573 tests beside the sample in pytest's 11 min, sweep cabin to 36:05 and its checks to 53:19, sweep underhood to 33:30 and its checks to 52:24, the sample's sign-off from 53:29 to 55:24, and the release sign-off from 55:25 to 56:35. Both sign-offs ended SIGNOFF PASS. That is over the 55-minute budget by 1 min 35 s. The sample's sweeps ran the same simulations as at 4988d03 but ended 11 min 32 s (cabin) and 5 min 52 s (underhood) later, and the tests took 4 minutes longer with the new simulating tests, so that budget stood in ``signoff/pending`` until CI's fresh sample was cut to cabin alone (above).

Cost
----

The run of cabin alone took 53 min 58 s at commit 3b561c4 (45 min 28 s at df56da3). Underhood has 160 values per method where cabin has 216, but each of its runs is longer, because its relaxed t_CQ is 791 ps against 485 ps and the priming, quiet time and settling window scale with it. The changes below brought the cost of both uses together under that of cabin alone. Each figure was measured on the extracted dfrtp_4; the time points are the data rows that ngspice reports for each run, summed from the decks' logs in ``build/cache``.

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
   * - a hold run's early D edge comes, fast, three relaxed t_CQ before the measured edges, with the run's own step only around it (commit 291c871; a correction of the stimulus, see "Method notes", Stimulus)
     - a 1 ps hold run near the passfail boundary at cabin took 1,433 to 3,372 time points instead of 1,589 to 5,680 (DR-QF and DF-QR at five slew pairs from 0.01/0.01 to 1.5/1.5 ns)
   * - the fine finish of a passfail search starts in the middle of the coarse bracket and steps 0.099 ps, twice, before it doubles
     - 2.55 runs at 1 ps per search at cabin and 2.92 at underhood, instead of 3.31 and 3.61 in the CI run at 2e4e7f0
   * - the passfail searches of the unseen-slew check start from the table read at their point
     - 444 runs at cabin and 458 at underhood instead of 620 and 649

A time point costs about 0.4 ms of one core on this cell, two thirds of it in the device models, whatever the step. A 1 ps run of a passfail search has four to five times the points of a 5 ps run. In the CI run at 4988d03 the 1 ps runs took 5.39 of the 12.10 million time points, the passfail searches of the sweep 5.12 million and the passfail unseen-offset check 2.16 million.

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
     - 12.9
     - 6.8
     - 3.5
     - 23.2
   * - underhood
     - 160
     - 14.3
     - 9.7
     - 3.7
     - 27.7

The cabin counts are those of the CI run at 2d14dc0, where the run at 4988d03 had 13.0, 8.6, 3.3 and 24.8 with the slope step's earlier stencils. The underhood counts are those of the CI run at 4988d03, the last that characterised underhood in CI; the run at 2e4e7f0 had 25.3 at cabin and 28.6 at underhood. The aim of 18 runs per value is not met. Since commit da87527 the sample at cabin takes 21.8 (section "Cuts of the first repair"). The count rose from 23.0 at cabin when a predicted search began to confirm and bisect its bracket at 5 ps (about thirteen runs) where it ran eight runs at 1 ps, because the coarse runs cost a fifth as much.

Sample figures
--------------

The cabin figures come from the checks and the sign-off of the CI run at edb7f94. The underhood ones come from the main job's run of dfrtp_4 at underhood at commit e8f5391, whose parts the committed underhood sample libraries are merged from; CI does not characterise underhood.

.. list-table::
   :header-rows: 1

   * - Figure
     - cabin
     - underhood
   * - relaxed t_CQ, priming pulse, quiet time, settling window
     - 484.6 ps, 1460 ps, 4380 ps, 1000 ps
     - 791.1 ps, 2380 ps, 7140 ps, 1590 ps
   * - grid, clock by data slews
     - 9 by 7
     - 9 by 7
   * - kit median of delays and slews (signoff's reference check, limit 10%)
     - 3.17% for all three methods
     - not compared, because the kit ships no tables at ss, 125 C and 1.62 V
   * - kit median of constraints, which signoff reports and does not judge
     - slope 19.12%, pushout 14.60%, passfail 21.33%
     - not compared
   * - runs in the sweep and in the checks, void runs
     - 5,930 and 2,933, none void
     - 6,432 and 2,983, none void
   * - check items and misses
     - 984 items, 2 misses in 2 tables
     - 984 items, 2 misses in 2 tables
   * - worst unseen-offset error, passfail (limit 2 ps)
     - 0.086 ps (setup fall at 1.5/0.3 ns)
     - 0.086 ps (hold fall at 0.03/1 ns)
   * - worst unseen-offset error, slope (limit 2 ps)
     - 0.233 ps (setup fall at 0.5/1 ns)
     - 0.358 ps (hold rise at 0.01/0.5 ns)
   * - worst unseen-offset error, pushout (limit 2 ps)
     - 0.312 ps (hold rise at 0.01/0.06 ns)
     - 0.147 ps (hold rise at 0.01/0.18 ns)
   * - worst unseen-slew error against its limit, passfail constraints (limit 5% or 2 ps)
     - 2.274 of 2.625 ps (setup fall at 1.22/0.024 ns)
     - 1.385 of 2 ps (hold fall at 1.22/0.387 ns); missed by 2.071 ps at hold fall 0.232/0.042 ns
   * - worst unseen-slew error against its limit, slope constraints
     - 1.353 of 2.282 ps (hold fall at 1.22/0.232 ns); missed by 2.241 ps at setup fall 1.22/0.024 ns
     - 1.926 of 2.044 ps (hold fall at 0.232/0.042 ns); missed by 3.387 ps (limit 3.354 ps) at setup fall 1.22/0.042 ns
   * - worst unseen-slew error against its limit, pushout constraints
     - 1.241 of 2 ps (hold fall at 1.22/0.232 ns); missed by 2.198 ps at setup fall 1.22/0.024 ns
     - 1.451 of 2 ps (hold fall at 0.232/0.042 ns)
   * - worst unseen-slew error against its limit, clock to Q
     - 8.797 of 29.573 ps (cell_rise at 0.988 ns, 9.26 fF)
     - 12.107 of 49.325 ps (cell_rise at 0.988 ns, 9.26 fF)
   * - definition checks, worst
     - slope 0.061 ps, pushout 0.007 ps from their points; passfail captures at S and fails 0.1 ps earlier in every table
     - slope 0.110 ps, pushout 0.003 ps; passfail as at cabin
   * - margin against passfail over the grid, median and worst (slope)
     - 32.75 ps, 60.64 ps (hold fall at 1.5/1.5 ns)
     - 54.93 ps, 90.61 ps (hold fall at 0.5/1.5 ns)
   * - margin against passfail over the grid, median and worst (pushout)
     - 15.02 ps, 91.60 ps (hold fall at 0.01/1.5 ns)
     - 27.41 ps, 106.73 ps (hold fall at 0.01/1.5 ns)

The margin is each method's table value less the passfail value at the same grid point and table, over all four setup and hold tables and including the tables that are left out, so a positive margin is setup or hold that the method asks for beyond the last capture. A passfail unseen-offset error of 0.012 ps means that the fresh bracket held at once: it captured 0.0123 ps above the table value and failed 0.0861 ps below it.

The tables that missed are left out of their libraries and stand in ``signoff/pending`` with their errors. All four misses lie in the first data interval, at a data slew of 0.024 ns at cabin (0.01 to 0.06 ns) and 0.042 ns at underhood (0.01 to 0.18 ns), at clock slews inside the clock axis. The scans hold the other slew at the ends of its axis, 0.01 and 1.5 ns, and along them those intervals hold the bound; at 0.232 and 1.22 ns clock slew the values bend more there than the scans at the ends show. The slope and pushout unseen-offset misses of the run before, from stencils at the 5 ps step, are gone.
