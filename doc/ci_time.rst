CI time and sample figures
==========================

``bash .ci/run`` took 45 min 28 s on two cores for commit df56da3, started as ``taskset -c 0,1 bash .ci/run`` in a fresh clone with an empty HOME and ``CI=true``, with the design documents copied beside the clone, on the 8-core development machine. Only a few short scripts ran beside it. The limit is 60 minutes, and the aim for this sample was 25 minutes, so that underhood fits beside it. That aim is not met.

.. list-table::
   :header-rows: 1

   * - Step
     - Work
     - Time
   * - install
     - venv and the package
     - 1 min 5 s
   * - tests, beside the sweep
     - 479 tests
     - 14 min 24 s
   * - sweep
     - 5030 runs, three methods
     - 26 min 23 s
   * - verify
     - 4616 runs, 876 items
     - 16 min 15 s
   * - liberty and leftout
     - three libraries, 3 tables left out
     - 4 s
   * - signoff run
     - every check, four faults in 88 s
     - 1 min 39 s

The same command on commit 3b561c4, whose package differs only in a library comment and a help text and whose tests add one case and share one fixture, gave the same runs, results and misses and took 53 min 58 s (install 1 min 21 s, sweep 30 min 56 s with the tests beside it in 17 min 10 s, verify 19 min 14 s, signoff 2 min 22 s with the faults in 124 s). Only a few short scripts ran beside it too. The two runs differ by eight and a half minutes on identical decks, so the margin to the 60-minute limit is small.

The tests run beside the sweep because they keep one core busy at most. The run before the pushout method (commit cc94504, slope and passfail only, no predicted brackets) took 52 min 10 s, with a sweep of 7039 runs in 27 min 47 s and checks of 4144 runs in 19 min 14 s, while other simulations ran on the machine's other six cores.

Runs per value
--------------

``sweep`` counts the runs of each step from the decks' own run lines and prints them per transition and grid point. The counts below are those of the extracted sample at cabin, 216 grid points of four cases, the same in that CI run and in the run that wrote the committed libraries. The relaxed run, which gives the pushout reference, is counted under passfail.

.. list-table::
   :header-rows: 1

   * - Points
     - Passfail
     - Slope
     - Pushout
   * - first point of each case (4)
     - 21.3
     - 14.0
     - 2.0
   * - other points on the first clock or data slew (52)
     - 17.9
     - 8.5
     - 2.9
   * - inner points (160)
     - 8.4
     - 8.8
     - 3.4
   * - all (216)
     - 10.9
     - 8.8
     - 3.3

That is 23.0 runs per value for the three methods together, against an aim of 18. The first slice took 19.0 for passfail alone and about 13 for slope. Of the 160 inner passfail searches, 150 ended on their predicted bracket (eight runs each, the relaxed one included) and 10 fell back to coarse steps. Of the 212 slope points with a predicted distance, 4 fell back to the full ladder. Most slope points take two rounds of ±1 ps stencils (56 took one, 130 two and 30 three), because the first estimate from three predicted samples often lies more than 1 ps from the final value, so the first stencil does not straddle -1. Pushout closed its bracket in one round at 81 points, two at 126 and three at 8.

Sample figures
--------------

The extracted figures below come from the checks of that CI run, the plain ones from one run of ``sweep``, ``liberty``, ``verify``, ``liberty`` and ``signoff run signoff/olflopwindow_plain.toml --only reference,arcs`` with ``--netlist plain`` at commit 2e60262, before the pushout method and the predicted brackets. Both used the committed 9 by 6 grid.

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted (default)
     - Plain
   * - relaxed t_CQ, priming pulse, quiet time
     - 484.6 ps, 1460 ps, 2920 ps
     - 307.8 ps, 930 ps, 1860 ps
   * - kit median of delays and slews (signoff's reference check)
     - 3.16% (limit 10%)
     - 22.39% (limit 25%)
   * - constraints from the kit's at the median, not judged (slope, pushout, passfail)
     - 25.0%, 15.6%, 22.1%
     - 31.5% and 41.0% (slope, passfail)
   * - runs in the sweep and in the checks, and void runs
     - 5030 and 4616, none void
     - 6816 and 4112, none void
   * - check items and misses
     - 876 items, 3 misses (two slope, one pushout)
     - 584 items, no miss
   * - worst unseen-offset error, passfail (limit 2 ps)
     - 0.075 ps (hold fall at 0.18/0.3 ns)
     - 0.079 ps (setup rise at 0.1/0.18 ns)
   * - worst unseen-offset error, slope (limit 2 ps)
     - under 2 ps at four points on the first data slew (setup rise at 0.3 and 1.5 ns, hold fall at 0.01 and 0.1 ns), where the parabola of three fresh runs lies further off but fresh slopes 2 ps either side straddle -1; 0.971 ps elsewhere at most
     - 0.315 ps (hold fall at 1.5/0.75 ns)
   * - worst unseen-offset error, pushout (limit 2 ps)
     - 0.355 ps (hold rise at 0.01/0.01 ns)
     - not run
   * - worst unseen-slew error, passfail constraints
     - 2.30 of 2.63 ps (setup fall at 1.22/0.024 ns)
     - 1.66 of 2 ps (hold fall at 1.22/0.024 ns)
   * - worst unseen-slew error, slope constraints
     - missed by 2.175 of 2 ps (setup fall at 1.22/0.024 ns) and 3.168 of 2 ps (hold fall at 0.017/0.024 ns)
     - 2.93 of 3.4 ps (hold rise at 0.23/1.06 ns)
   * - worst unseen-slew error, pushout constraints
     - missed by 2.200 of 2.157 ps (setup fall at 1.22/0.024 ns); 3.21 of 5.06 ps elsewhere at most
     - not run
   * - worst unseen-slew error, clock to Q
     - 8.80 of 29.6 ps (cell_rise at 0.988 ns, 9.26 fF)
     - 6.88 of 18.4 ps (cell_rise at 0.988 ns, 9.26 fF)
   * - definition checks, worst
     - slope 0.026 ps, pushout 0.012 ps from their points, passfail captures at S and fails 0.1 ps earlier at every table
     - as extracted, slope and passfail only

The three tables that missed are left out of their libraries and stand in ``signoff/pending`` with their errors. All three miss at an off-grid data slew of 0.024 ns, in the first data interval. The slope misses at unseen offsets of the run before (setup rise at 1.5/0.01 ns) and of run s7 (hold fall at 0.75/0.01 ns) lie where t_CQ runs near slope -1 for several picoseconds, and the slope value there moves by more than 2 ps between states of the decks that change no capture. They show how loosely the method places its value there.

Of the 56 passfail searches that ran the coarse bisection to the end, the boundary at the 5 ps step differed from the 1 ps one by 0.21 ps at the median and 0.35 ps at most. Over the 216 searches of the run before, which all did, it was 0.070 ps at the median and 0.42 ps at most.
