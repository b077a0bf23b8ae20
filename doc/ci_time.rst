CI time and sample figures
==========================

``bash .ci/run`` took 52 min 10 s on two cores for commit cc94504, started as ``taskset -c 0,1 bash .ci/run`` in a fresh clone with an empty HOME and ``CI=true``, with the design documents copied beside the clone, on the 8-core development machine while other simulations ran on its other six cores. The limit is 60 minutes.

.. list-table::
   :header-rows: 1

   * - Step
     - Work
     - Time
   * - install
     - venv and the package
     - 1 min 13 s
   * - tests, beside the sweep
     - 317 tests
     - 8 min 15 s
   * - sweep
     - 7039 runs, two methods
     - 27 min 47 s
   * - verify
     - 4144 runs, 584 items
     - 19 min 14 s
   * - liberty and leftout
     - both libraries, 3 tables left out
     - 1 s
   * - signoff run
     - every check, faults 218 s
     - 7 min 3 s

The tests run beside the sweep because they keep one core busy at most. Before that change, and before the settling window, the fine-step margins and the deck sizes were set as they are now, the same sample on a 9 by 7 grid took 64 min 31 s (tests 4 min 8 s, sweep 32 min, checks 23.6 min, signoff 4 min).

Sample figures
--------------

The figures of dfrtp_4 at cabin below come from the checks of that CI run for the extracted netlist, and from one run of ``sweep``, ``liberty``, ``verify``, ``liberty`` and ``signoff run signoff/olflopwindow_plain.toml --only reference,arcs`` with ``--netlist plain`` at commit 2e60262, whose decks are those of cc94504. Both used the committed 9 by 6 grid.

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
   * - constraints from the kit's at the median, not judged (slope, passfail)
     - 14.7%, 22.1%
     - 31.5%, 41.0%
   * - runs in the sweep and in the checks, and void runs
     - 7039 and 4144, none void
     - 6816 and 4112, none void
   * - check items and misses
     - 584 items, 3 misses, all slope
     - 584 items, no miss
   * - worst unseen-offset error, passfail (limit 2 ps)
     - 0.075 ps (setup fall at 0.18/1.5 ns)
     - 0.079 ps (setup rise at 0.1/0.18 ns)
   * - worst unseen-offset error, slope (limit 2 ps)
     - missed at setup rise 1.5/0.01 ns, where fresh slopes 2 ps either side are both steeper than -1
     - 0.315 ps (hold fall at 1.5/0.75 ns)
   * - worst unseen-slew error, passfail constraints
     - 2.31 of 2.63 ps (setup fall at 1.22/0.024 ns)
     - 1.66 of 2 ps (hold fall at 1.22/0.024 ns)
   * - worst unseen-slew error, slope constraints
     - missed by 2.17 of 2 ps (setup fall at 1.22/0.024 ns) and 3.00 of 2 ps (hold fall at 0.017/0.024 ns)
     - 2.93 of 3.4 ps (hold rise at 0.23/1.06 ns)
   * - worst unseen-slew error, clock to Q
     - 8.80 of 29.6 ps (cell_rise at 0.988 ns, 9.26 fF)
     - 6.88 of 18.4 ps (cell_rise at 0.988 ns, 9.26 fF)

The slope library of the extracted netlist therefore carries only its hold rise_constraint table. The three slope tables that missed are left out and stand in ``signoff/pending`` with their errors. All three misses lie where t_CQ runs near slope -1 for several picoseconds, and the slope value there moved by more than 2 ps between states of the decks that changed no capture, so they show how loosely the method's value is placed there rather than a fault of the grid alone.

The passfail boundary at the 5 ps step differed from the 1 ps one by 0.070 ps at the median and by up to 0.42 ps, either way, over the 216 searches of the extracted sample. A search took 19.0 runs on average, 15.6 of them at 5 ps and 3.3 at 1 ps.
