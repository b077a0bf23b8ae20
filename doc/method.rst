Method notes
============

We characterise each flip-flop with one transient per offset. The offset is measured between the 50% points of the D edge and the active clock edge, so a setup offset is t_DC and a hold offset is -t_DC. Every ramp is a straight line over slew / 0.6, which is the shipped driver waveform for 20 to 80% slews.

Stimulus
--------

A fast clock edge (10 ps slew) at 100 ps first stores the level opposite to the one under test, so no internal node is set with ``.ic``. D then moves at the requested offset and the measured clock edge carries the grid's clock slew. Q drives 5 fF in every constraint run.

.. list-table::
   :header-rows: 1

   * - Case
     - Q before
     - D
     - Tests
     - Liberty table
   * - DR-QR
     - 0
     - rises before the edge
     - setup of input 1
     - setup_rising, rise_constraint
   * - DF-QF
     - 1
     - falls before the edge
     - setup of input 0
     - setup_rising, fall_constraint
   * - DR-QF
     - 1
     - falls early, rises after the edge
     - hold of input 0
     - hold_rising, rise_constraint
   * - DF-QR
     - 0
     - rises early, falls after the edge
     - hold of input 1
     - hold_rising, fall_constraint

A run captures when it reached its stop time, Q started at the primed level, crossed 50% exactly once after the clock ramp began, and ended within 10% of the stored rail. The run also reports the offset it really applied, taken from the D and CLK waveforms, and the largest excursion of Q back toward the old rail after it came within 2% of the new one.

Void runs
---------

A run is void when it stopped short of its stop time, when its measured offset differs from the requested one by 5 fs or more, or when ngspice logged an error, warning or abort inside that run's part of the log. The search loop inside the deck checks the first two before it branches, repeats a void run 0.03 ps away, and ends the search on a second void. Python splits the log by run and applies the third. A void run is never read as a failed capture, and a deck with a void run is not cached.

Passfail
--------

The search starts at the relaxed offset, where D finishes its ramp 500 ps before the clock ramp begins, and must capture there. Coarse steps then move inward (50 ps, doubling, or 8 ps from the previous grid point's result) until a run fails, and bisection narrows the bracket to under 0.1 ps. Both bounds are stored and the passing one is the table value, rounded up to 1 fs.

Slope
-----

The slope method samples t_CQ at t_0 + 0.5, 1, 2, 4, 8, 16, 32 and 64 ps beyond the passing bound, adds every passing run of the search, drops samples closer than 0.25 ps to the previous one, and takes the first offset where the PCHIP fit's slope rises through -1. The samples must bracket -1 on the slopes between them, or the point has no value and its table is left out. Up to three rounds of runs at S - 1, S and S + 1 ps then refine the estimate. Inside the stencil the local parabola gives the -1 point directly, and outside it a Newton step of at most 8 ps moves the stencil. The refinement stops once the estimate moves by less than 0.2 ps. At slow clock slews t_CQ follows D with a slope near -1 for several picoseconds, and the estimate can still move after three rounds. Those values stand, and the unseen-offset check judges them.

Per input, t_pcq is t_CQ at the setup point, t_ccq is the least t_CQ of every passing run at that grid point, and t_DQ is t_pcq plus setup.

Clock to Q and capacitance
--------------------------

Each clock-to-Q run has two measured edges with D settled long before, the first storing 1 and the second 0, so one run gives cell_rise, rise_transition, cell_fall and fall_transition at one slew and load. Input capacitance is the charge each pin's source delivers over its ramp divided by the supply, taken for both edges and both clock levels, and the larger value is written.

Checks
------

``olflopwindow verify`` reads the written libraries.

.. list-table::
   :header-rows: 1

   * - Check
     - Runs
     - Bound
   * - presence
     - none: every library must hold the four constraint tables and the four clock-to-Q tables
     - all present
   * - unseen offsets, passfail
     - a fresh bracket 1.9137 ps above and 1.8763 ps below the table value, confirmed and bisected to 0.1 ps, at every grid point
     - 2 ps
   * - unseen offsets, slope
     - three fresh runs 1.07 ps apart around the table value plus 0.137 ps give the -1 point from their parabola; where that lies more than 2 ps away, fresh slopes 2 ps either side must straddle -1
     - 2 ps
   * - unseen slews
     - both methods and the clock-to-Q tables at the geometric mean of the first, a middle and the last interval of each axis
     - 5% or 2 ps, whichever is larger
   * - definition, passfail
     - one grid point per table: capture at S and a failure 0.5 ps earlier
     - exact
   * - definition, slope
     - one grid point per table: runs at S - 1, S and S + 1 ps
     - -1 point within 2 ps

A table that misses is left out of the next library that ``liberty`` writes, and the library's comment names it.
