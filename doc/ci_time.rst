CI time and sample figures
==========================

``bash .ci/run`` took 26 min 33 s (1593 s) on two cores for commit 170ed7b, started as ``taskset -c 0,1 bash .ci/run`` in a fresh clone with an empty HOME and ``CI=true`` on the 8-core development machine. For most of that time another ``.ci/run`` ran beside it on cores 2 and 3. An earlier run of commit 118d026 on cores 2 and 3 took 28 min 47 s. The limit is 60 minutes.

The main steps of that run, as the CI log shows them:

.. list-table::
   :header-rows: 1

   * - Step
     - Work
   * - install and ``pytest``
     - 197 tests, 99 s for the tests
   * - ``sweep``
     - 40 decks: 192 passfail searches (8 clock slews, 6 data slews, 4 cases), their slope samples and up to three refinement rounds, 49 clock-to-Q points and the pin charge run
   * - ``liberty``, ``verify``, ``liberty``
     - 536 check items, 0 misses
   * - ``signoff run``
     - SIGNOFF OPEN, with the three planted faults caught in 129 s

The figures of that run's checks:

.. list-table::
   :header-rows: 1

   * - Figure
     - Passfail
     - Slope
   * - worst unseen-offset error (limit 2 ps)
     - 0.1 ps
     - 0.58 ps (hold_rising fall_constraint at 0.01/0.06 ns)
   * - worst unseen-slew error, constraints
     - 1.47 ps of 2 ps allowed
     - 2.63 ps of 3.27 ps allowed
   * - worst unseen-slew error, clock to Q
     - 6.87 ps of 18.4 ps allowed (cell_rise at 0.988 ns, 9.26 fF)
     - the same tables
   * - kit median of delays and slews (signoff, limit 25%)
     - 22.4%
     - 22.4%

The passfail unseen-offset error is the bisection's own resolution, because the fresh bracket ends within 0.1 ps of the stored value at every point.
