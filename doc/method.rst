Method notes
============

We characterise each flip-flop with one transient per offset. The offset is measured between the 50% points of the D edge and the active clock edge, so a setup offset is t_DC and a hold offset is -t_DC. Every ramp is a straight line over slew / 0.6, which is the shipped driver waveform for 20 to 80% slews.

Uses
----

A use is an operating corner. Two are built in:

.. list-table::
   :header-rows: 1

   * - Use
     - Models
     - Temperature
     - Supply
     - Grid
   * - cabin
     - tt
     - 25 C
     - ``nom_voltage`` of the shipped typical library, 1.80 V
     - per cell (see Cells); the sample's is 9 clock by 7 data slews
   * - underhood
     - ss
     - 125 C
     - 90% of that ``nom_voltage``, 1.62 V
     - per cell (see Cells)

Each cell's grid at each use was chosen from its own scans (see ``olflopwindow/grids.toml``). The libraries carry the use's voltage and temperature in ``nom_voltage``, ``nom_temperature``, the operating conditions and ``voltage_map``. A use from ``--uses FILE`` whose temperature lies outside -40 to 125 C is marked extrapolated in every library comment.

The kit ships tables at 25 C and 1.80 V but none at 125 C and 1.62 V. At cabin signoff's reference check compares our delays and slews with the kit's, and at underhood it has no kit table to compare with, so nothing judges our underhood tables against the kit. They are judged only against our own fresh simulations (the checks below) and signoff's re-simulation of delays and slews.

Netlists
--------

By default we simulate the kit's layout of each cell, extracted with capacitance only. The sweep calls ``signoff extract signoff/olflopwindow.toml CELL``, which runs Magic and writes ``build/extracted/CELL.spice``, flat and with the schematic's port order. This is the netlist that signoff's own checks simulate when its configuration sets ``parasitics = "c"``. The kit's schematic netlist, which has no wiring or junction capacitance, stays available as ``--netlist plain``.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Source
     - Library name
     - Kit median bound
   * - extracted (default)
     - ``signoff extract``, C only
     - ``olflopwindow_<method>_<use>.lib``
     - 10%
   * - plain
     - the kit's ``sky130_fd_sc_hd.spice``
     - ``olflopwindow_<method>_<use>_plain.lib``
     - 25%

The extraction stops the command with a message when ``signoff`` is not on PATH, when it exits with an error or writes no file, and when the extracted subcircuit's ports differ from the schematic's in name or order. A file left by an earlier extraction is deleted first, so it is never read in place of a failed one, and nothing falls back to the plain netlist. The netlist file is included by every deck, so its contents go into every deck hash. Results are stored under ``build/results/USE/NETLIST/`` with the netlist's name and SHA-256, ``liberty`` and ``verify`` refuse results whose stored netlist is not the one asked for, and ``verify`` also refuses them when the extraction it runs gives another file. Each library names its netlist in its comment, and each cell names the file's SHA-256.

Cells
-----

Three cells are built. Each one's pins other than CLK and D are held at the level given below, and the setup and hold tables are measured on Q.

.. list-table::
   :header-rows: 1

   * - Cell
     - Held
     - Outputs
     - Grid at cabin, clock by data slews
     - Grid at underhood
   * - dfxtp_1
     - nothing
     - Q
     - 11 by 10
     - 10 by 9
   * - dfrtp_4
     - RESET_B at 1
     - Q
     - 10 by 10
     - 10 by 8
   * - dfsbp_2
     - SET_B at 1
     - Q and Q_N
     - 10 by 10
     - 10 by 10

Both constraint axes of a cell and use are chosen together from two scans of the cell itself, one along each axis, at the ten base slews (0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1 and 1.5 ns) and at the arithmetic middle of every pair of neighbours, with the other slew at 0.01 and at 1.5 ns. Inside one cell of the grid, bilinear interpolation errs by about the sum of the straight-line errors along each axis there, so a pair of axes is judged on every pair of intervals: for each table, the worst error of the clock interval and that of the data interval, each over both scan lines, must add up to no more than 5% of the smaller of the two measured values or 2 ps. Axis points are base slews, so every interval holds at least one scanned slew, and an interval without one fails. The fewest grid points win, then the least share of the bound (``python -m olflopwindow.gridrule CELL USE``).

On the scans at commit 5ffc558 no pair of base axes met that bound anywhere, not even the grid of every base slew: its worst share was 1.37 (dfrtp_4 at cabin) to 7.57 (dfsbp_2 at cabin), because an interval between two neighbouring base slews can miss on its own. At dfrtp_4 underhood, for one, DF-QF's clock interval from 1.0 to 1.5 ns lies 2.23 ps off its straight line at 1.25 ns, against 2 ps. No axis of base slews can split such an interval, so a cell where the grid of every base slew misses too may use as much of the bound as that grid's worst base cell inside it, and the unseen-slew check and the closure judge it. The rule then kept every base slew on the clock axis of each cell and use, and on the data axis too except for dfxtp_1 (9 data slews) and dfrtp_4 (8) at underhood, where the clock axes had 8 or 9 slews before and the data axes 6 to 8. ``olflopwindow/grids.toml`` lists the pairs and how many cells each leaves to the check, ``reports/scans/`` holds the scans, and ``tests/test_gridrule.py`` checks every committed pair against them. The clock-to-Q axes are the kit's index points for each cell.

The check has the last word. In the main job a table that misses the unseen-slew check between grid points gains a scanned slew in that cell (``olflopwindow close``): on the axis whose scan error in the cell is the larger, both on a tie, the base slew inside the interval nearest the check point, or the scan's middle slew where no base slew lies inside. The part is then swept and checked again on the grown grid, at most twice, and only while the core time spent so far and another pass as costly as the last stay within 180 core-minutes, the part budget of 90 minutes on 2 cores. A check point where a method gives no value never grows the grid, and its table is left out.

Until commit e8f5391 the scans ran along one axis with the other slew at 0.01 ns, and they did not show how dfsbp_2 bends along the data slew at underhood when the clock slew is large. In the main job at commit c94f8c9, at a 1.22 ns clock slew and a 0.866 ns data slew, between the data axis's 0.5 and 1.5 ns, every one of dfsbp_2's twelve constraint tables at underhood missed the unseen-slew check, by 6.5 to 10.9 ps against limits of 2 to 8.3 ps (and some tables at other points too, the slope hold fall table by up to 22.0 ps), so all twelve were left out of that run's ``lib/full``. Its scans now run at both ends of the other axis. On the scan along the data slew with the clock slew at 1.5 ns, the old axis missed DF-QF passfail at 0.75 ns by 5.4 times its bound, and the axis is now 0.01, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0 and 1.5 ns. In the main job at commit e8f5391 all twelve tables passed every check; the unseen-slew error that came nearest its limit was 1.317 of 2 ps (pushout setup fall at 1.22/0.387 ns).

dfsbp_2's Q_N gets clock-to-Q_N tables of its own, from decks that load Q_N and leave Q unloaded; Q's tables load Q and leave Q_N unloaded. Q_N rises at the edge that stores 0, where Q falls, and falls at the edge that stores 1. It is driven from the slave latch's own node, so it switches before Q: at cabin, with a 0.1 ns clock slew and 5 fF on Q_N, Q_N rose 395.9 ps after the clock edge and Q fell 446.5 ps after it, in the second simulation of ``tests/test_qn.py``, whose Q_N delay lies within 0.06 ps of the delay deck's at that point. Both outputs use the load axis of the kit's Q_N tables, which reaches 0.3195 pF where its Q tables reach 0.3113 pF.

Stimulus
--------

A fast clock edge (10 ps slew) at 100 ps first stores the level opposite to the one under test, so no internal node is set with ``.ic``. D then moves at the requested offset and the measured clock edge carries the grid's clock slew. Q drives 5 fF in every constraint run.

The measured clock edge and the two D edges are PWL sources of their own, in series with the priming clock and the D level, and each run places them with ``alter`` on their ``td``, which keeps a time to double precision. ``alterparam`` needs a ``reset``, which parses the deck and its models again. That took 5.3 s of 26.2 s in a list deck of 36 runs of the extracted dfrtp_4 at cabin, and the same runs with ``alter`` gave the same offsets, captures and t_CQ to every printed digit (Q before the edge differed by under 1e-10 of the supply). Ramp lengths are rounded to six digits in ps, because ``alter`` passes a PWL list on with that many. With no reset the circuit's time stays at the end of the last run, and a ``stop when time`` given before the next ``tran`` then sets no breakpoint and ngspice warns, so each run first runs a 1 ps transient, which brings the time back to 0 and takes a pause that the last run's stop on Q left pending when it was met at that run's very last point. That transient has a step limit of its own (``tran 1p 1p 0 1p``), because ngspice's default of a fiftieth of its span gave 59 time points a run where the limit gives 16 (``tests/cases/pending_pause_rc.sp``).

A step's runs for many grid points share decks, which are cut to about equal weight: each run is weighed by the time points it is expected to take, from its step, its case, its ramps and its offset, and the runs in their order are cut into decks of about 50,000 points, into an even number of decks where there are runs enough. A deck's text is its cache key, so the cut depends on the runs alone and never on ``--workers``. The searches of one case stay in one deck whatever its weight, because each search there is seeded by the ones before it. Decks start heaviest first. Up to commit 27baca6 decks held a fixed 192 runs or 60 searches, so a round of 177 runs was one deck that ran alone, and the last three searches of each case (clock slew 1.5 ns) ran unseeded in a deck of their own.

Each deck includes the kit's combined device models for the use's process cut down to the subcircuits and model cards that the netlist's devices reach, written to ``build/models/``. Every parameter, option and other line of the process's section stays in its place. Loading the whole section took 8.3 s a deck and the cut-down file 0.3 s, and both give identical runs at cabin and underhood (``tests/test_models.py``).

The priming has to suit the netlist. The extracted dfrtp_4 takes 390 ps from clock to Q at cabin and 655 ps at underhood, about 100 ps more than its schematic, so a fixed 300 ps priming pulse left Q still moving when the measured edge came. Each sweep therefore starts with a probe: two relaxed runs (DR-QR and DF-QF at 0.01 ns slews) with a 3 ns priming pulse and 3 ns of quiet time measure the netlist's relaxed t_CQ at the use. The priming pulse is then three times the larger of the two, rounded up to 10 ps, the quiet time between the pulse and the first moment the measured D edge or the measured clock edge may move is three times the pulse, and Q gets twice the relaxed t_CQ (at least 1 ns) to settle after the measured edge.

.. list-table::
   :header-rows: 1

   * - Use
     - Relaxed t_CQ, rise / fall
     - Priming pulse
     - Quiet time
     - Settling window
   * - cabin
     - 390.0 / 484.6 ps
     - 1460 ps
     - 4380 ps
     - 1000 ps
   * - underhood
     - 654.7 / 791.1 ps
     - 2380 ps
     - 7140 ps
     - 1590 ps

The quiet time is three times the architecture's three t_CQ because t_CQ keeps creeping after the priming pulse's falling edge. The clock's low time sets how far a slow internal node has settled, and the relaxed t_CQ of the Q-rising cases still grows by about 0.03 ps for each doubling of the quiet time at 40 ns. With three t_CQ of quiet time, a priming 2 ns earlier moved the relaxed t_CQ by 0.10 ps at cabin and 0.14 ps at underhood. With six it moved it by 0.055 ps at cabin and 0.068 ps at underhood, until the hold runs' early D edge moved into the quiet time, a pulse before the measured window (below). Then it moved DR-QF's relaxed t_CQ by 0.105 ps at cabin and DF-QR's by 0.112 ps at underhood, over the limit of 0.1 ps (``tests/test_priming.py``), because the early edge came only three t_CQ after the pulse. With nine t_CQ of quiet time the same test moves no relaxed or half-relaxed t_CQ by more than 0.041 ps at cabin and 0.043 ps at underhood. The length of the pulse itself changed nothing beyond three t_CQ. The quiet time runs at the error-controlled step, so the longer one costs a few dozen time points a run.

In a hold run D first moves away from the primed level and then back at the measured offset. The first move is a fast edge (10 ps slew) that starts one pulse width, three relaxed t_CQ, before the measured edges may move, so six relaxed t_CQ pass after the priming pulse before it. Only the measured D edge carries the grid's data slew. The hold tables apply to this fast early edge. With the early edge at the data slew instead, the hold of input 1 (DF-QR) at a 1.5 ns data slew came out lower than the tables by more than the 2 ps bound in all three methods, so for such a history the tables are conservative and miss the bound. The decks up to commit b2fb4ed moved D away with the data slew and let it arrive 500 ps before the clock ramp began, and the cell had not settled by then. On the extracted dfrtp_4 at underhood, DR-QF at 0.01/0.01 ns gave a passfail hold of -60.75 ps with 500 ps there, and -87.12 and -87.17 ps with 1.5 and 2.5 ns in a trial; DF-QR at the same point gave -96.98, -97.66 and -97.81 ps. The current stimulus gives -87.17 and -97.81 ps there. Over the whole grid, against the CI run at 2e4e7f0, the passfail hold values of the run at 291c871 moved by up to 4.98 ps at cabin and 50.30 ps at underhood (both DR-QF at 0.01/0.3 ns, lower now), most at small clock slews, and the setup values by at most 0.09 and 0.18 ps. Clock-to-Q runs had the same 500 ps between D's last move and the measured edge, which moved cell_fall at underhood (0.01 ns, 0.5 fF) by 1.3 ps against 1.5 ns; D now moves a pulse width before that edge.

A run is void when Q moves by more than 1% of the supply in the last 100 ps before the measured clock ramp begins. With the first slice's 300 ps pulse, DR-QR at 46.5 ps on the extracted netlist was back at the primed rail when the edge came, but had moved by 64% of the supply in those 100 ps. Runs with the sized priming move Q by under 0.06%.

Time step
---------

The priming pulse and the quiet time run at the step that ngspice's error control picks, up to a fiftieth of the run. From 150 ps before the first moment the measured D edge or the measured clock may move, the maximum step is 5 ps, or 1 ps in the runs that finish a passfail search, until Q has come within 2% of the new rail. The rest of the window only shows that Q stays there, and runs at the error-controlled step again. In a hold run the maximum step holds from 150 ps before the early D edge on, through that edge's whole settling and the measured edges, until Q has come within 2% of the new rail. ngspice reads the step limit afresh when a paused transient resumes, so each run pauses at those moments, changes the ``nostepsizelimit`` setting and resumes. A transient has one step limit besides the error-controlled one, so a coarse hold run takes its early edge at 5 ps and a fine one at 1 ps. Each hold run reports the largest step it took from one run step before the early edge to 150 ps before tp, and a run whose largest step there exceeds its own maximum step is void. The first step after the pause still has the error-controlled size (15 ps at cabin), which is why the count starts one run step before the edge.

The early edge and its settling need the run's own step. We measured hold values at five points of the extracted dfrtp_4 at each use and three of dfxtp_1 at cabin with ``tools/step_study.py`` at commit cf10f46, passfail by bisecting single runs to 0.002 ps and slope by stencils 2 ps apart at the 1 ps step. Up to commit f432029 the step held only to a third of the relaxed t_CQ after the edge, and error control took over until 150 ps before tp. On dfrtp_4 that moved no value by more than 0.021 ps (passfail) and 0.039 ps (slope) against the current plan, but on dfxtp_1 it moved DF-QR at 0.1/1.5 ns by 0.106 ps and DR-QF at 0.01/0.01 ns by 0.116 ps (slope). Holding the step costs time points. A 1 ps hold run near the boundary of dfrtp_4 at cabin took about 3,390 points against 2,260, and a 5 ps one 750 against 530, in a trial on the decks of f432029.

Halving the step to 0.5 ps halves it for the measured edges as well, because a transient holds one step limit besides the error-controlled one. At cabin that moved DF-QR at 0.3/0.3 ns by 0.062 ps (passfail) and 0.113 ps (slope) and DF-QR at 0.3/1.5 ns by 0.057 ps (slope), and every other value of the five points by under 0.03 ps. At underhood it moved DF-QR at 0.01/0.01 ns by 0.251 ps (slope) and at 0.3/0.3 ns by 0.072 and 0.095 ps, and the rest by under 0.05 ps. That is more than the 0.05 ps the slope repair aimed at, and it stands in ``signoff/pending`` as ``planned:figure:hold_step``.

How far back the early edge lies matters at underhood. With the early edge 5 ns further back and the 1 ps step held throughout, no value at cabin moved by more than 0.025 ps (passfail) and 0.031 ps (slope). At underhood DR-QF moved by at most 0.039 and 0.066 ps, but DF-QR moved by 0.53 to 0.60 ps (passfail) and 0.47 to 0.63 ps (slope) at 0.01/0.01, 0.06/0.1 and 0.3/0.3 ns, and by about 1 ps with the edge 10 ns further back, lower each time. The step is held throughout, so the shift belongs to the netlist, most likely to a node that keeps settling for tens of ns at 125 C after D moves. We have not found that node. In a trial on the decks of f432029 with the edge up to 40 ns further back, DF-QR at 0.01/0.01 ns kept falling by about 0.7 ps for each doubling. Our hold tables at underhood assume a fast (10 ps) early D edge three relaxed t_CQ (2.4 ns) before the measured window, which gives the larger hold value. With that edge at the data slew, the hold of input 1 at a 1.5 ns data slew falls below the tables by more than the 2 ps bound. Which history a hold table should assume is open, as ``planned:figure:hold_history`` in ``signoff/pending``.

In the CI run at 2d14dc0, against the one at f432029, the step held to the measured edges and the slope stencils moved the sample's hold tables at cabin by a median of 0.012 ps (passfail, absolute), 0.221 ps (slope) and 0.017 ps (pushout, absolute), and by at most 0.099, 3.466 and 0.254 ps. The largest change is slope DF-QR at 0.3/1.5 ns, whose table value the 5 ps stencils had put 3.5 ps too low, and which had missed the unseen-offset check. The setup tables moved by nothing (passfail), at most 0.470 ps (slope) and at most 0.035 ps (pushout).

Against runs with the maximum step throughout, the error-controlled priming moved the capture boundary by nothing at 1 ps (DR-QF at cabin and DF-QR at underhood, to 0.02 ps) and by 0.02 to 0.04 ps at 5 ps, and moved t_CQ away from the boundary by up to 0.13 ps at 5 ps and 0.02 ps at 1 ps. A 1 ps run of DR-QF at cabin took 1.3 s against 2.5 s. The second pause waits on Q alone. In a trial, a pause that waited on the time as well moved t_CQ by up to 0.2 ps, while the pause on Q left every capture and every t_CQ of 35 runs (four cases, setup and hold, 0.01 to 1.5 ns slews, at both steps) exactly as they were, and saved 11% of the time at 5 ps and 19% at 1 ps.

A run stops 1.37 ps past a whole picosecond rather than on one. The pause before the measured edge falls on a whole picosecond and the steps after it keep to whole picoseconds, so a stop on one left a last step of about 1e-24 s. With Q still switching there, ngspice gave up with "Timestep too small" at that last point (DF-QR at 0.024/0.173 ns at underhood, at its passfail boundary, in a search deck and again in its nudged repeat). The same deck with the stop moved off the whole picosecond ran cleanly and gave the same bounds.

``meas ... when`` keeps about seven digits of an absolute time, which is 10 fs once a run is 10 ns long, so offsets and delays are measured as differences with ``trig`` and ``targ``.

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

A run is void when it stopped short of its stop time, when its measured offset differs from the requested one by 5 fs or more, when Q moved in the last 100 ps before the measured edge, or when ngspice logged an error, warning or abort inside that run's part of the log. The search loop inside the deck checks the first three before it branches, repeats a void run 0.03 ps away, and ends the search on a second void. Python splits the log by run and applies the last. A run that only its part of the log voids has already steered the deck's bisection, so that point's whole search runs once more in a deck of its own, its relaxed run, bracket and prediction moved by 0.03 ps, and a void run there stops the step. At underhood this happened once in the unseen-slew check of the first run with the current decks: DF-QR at 0.024/0.173 ns and -166.299 ps, where Q was still on its way at the end of the settling window (t_CQ 1574.5 ps), logged "Timestep too small" at the run's very last point. The same run alone, and after the four runs before it, finished cleanly, so the abort depends on the deck's history. A void run is never read as a failed capture, and a deck with a void run is not cached.

Cache and recovery
------------------

Every run lands in the cache as part of its deck's entry, and a command that stops for any reason goes on from the decks that finished when it is started again. The cases below were seen when the tool was run as a user would run it, and each is now covered by the test named beside it.

.. list-table::
   :header-rows: 1

   * - Case
     - What happens now
     - Covered by
   * - a kill while a cache entry or a results file is written left it empty or cut short, and every later ``sweep`` stopped with a bare ``JSONDecodeError``
     - both are written to a temporary file in the same folder and renamed into place; an entry that cannot be read is set aside as ``.unusable`` with one line naming it, and its deck runs again
     - ``tests/test_recovery.py``: an empty and a truncated entry, a temporary file left behind, a rename that fails
   * - a number changed inside a cache entry went into the results and the library
     - each entry carries the SHA-256 of its key, deck name and log, checked on every read, and an entry that does not match is set aside
     - ``tests/test_recovery.py``: ``cell_rise=370.458`` made ``170.458``
   * - an entry whose log was cut short was named but never run again
     - it is set aside and its deck runs once more; a fresh log that is cut short too stops the command
     - ``tests/test_recovery.py``: a cut log sealed as valid, and a deck whose every log is cut
   * - a use from ``--uses FILE`` could not be run
     - it runs on the grid of the built use of its process, or of the one its ``grid`` key names; without either the command stops naming the key. Outside -40 to 125 C it is marked extrapolated in every library comment
     - ``tests/test_recovery.py`` (150 C and -41 C flagged, 125 C and -40 C not, each in a written library) and ``tests/test_cli.py``
   * - Ctrl-C ended in a traceback, ``--workers 0`` and an empty ``--cells`` gave no clear message, and an empty results file named no command
     - Ctrl-C stops the running simulations, drops the decks not started and ends with one line and exit 130; the others stop with one line each, and a garbled results file names the ``sweep`` that makes it again
     - ``tests/test_recovery.py`` (a real ``sweep`` interrupted at its first ngspice run) and ``tests/test_cli.py``
   * - a cache entry copied into another deck's place was read as that deck's, so 3 of the sample's 252 values changed (DF-QF at 1.5/1.5 ns from 458.87 to 125.19 ps) and the command ended with exit 0
     - an entry holds its key, the deck hash that names its file, inside its SHA-256 and is read only under that key; an entry under another key, or one without a key as older versions wrote them, is set aside and its deck runs again
     - ``tests/test_recovery.py``: an entry copied over another deck's, one renamed to another key, one without a key, a garbled key sealed anew, and a key that is a number
   * - a table left out of a library took its check out of OpenSTA without a word: a falling D at 4.97 ns on a 5 ns clock was MET on the slope cabin library, which has no setup fall table, and VIOLATED by 0.08 ns on the passfail one, with ``No paths found`` on that edge
     - ``liberty`` and ``assemble`` print one warning per left-out table on stderr, naming the library, cell, pin, timing type and the edge of D that a timing run on it does not check, and the library comment names the same checks in one sentence. A ``rise_constraint`` is the check of D rising and a ``fall_constraint`` that of D falling, under ``setup_rising`` and ``hold_rising`` alike
     - ``tests/test_leftout.py`` (``liberty``) and ``tests/test_parts.py`` (``assemble``): each of the four tables, its warning and the comment's sentence
   * - the hint for a use from ``--uses`` named a ``sweep`` without ``--uses`` or ``--build``, so run as printed it stopped with ``unknown use``
     - a hint that names another command gives it whole, with the top-level options that differ from their defaults before the command, for example ``olflopwindow --uses tests/cases/uses_limits.toml --build other sweep --cells sky130_fd_sc_hd__dfrtp_4 --use hot150 --netlist extracted``
     - ``tests/test_cli.py``: the hint of ``liberty`` for ``hot150`` in another build folder, parsed back by the command's own parser and run
   * - a uses file that is not UTF-8 (saved as UTF-16, so starting with the bytes FF FE) ended in a traceback
     - it stops with one line naming the file and exit 2
     - ``tests/test_uses.py``: files starting with FF FE, FE FF and 80, and a ``sweep`` given one
   * - SIGTERM ended a ``sweep`` with no message and left two ngspice processes running, and after a kill -9 one ngspice ran on and wrote the same log file as the rerun
     - SIGTERM is handled as Ctrl-C is. The running simulations are stopped, and the command prints one line and exits 143. Every ngspice is started through ``setpriv --pdeathsig KILL`` and gets SIGKILL when the command dies. A command holds a lock on each run folder it uses, so a second command on the same folders stops with one line naming the folder and the pid holding it. Without ``setpriv`` on PATH a command stops with one line naming it before it starts any ngspice
     - ``tests/test_processes.py``: SIGTERM and kill -9 of a real ``sweep`` once one of its ngspice has run for a second, with every ngspice of it gone within 5 s and 3 s, a second ``sweep`` on the same build beside a first, a lock file left by a dead command, a ``sweep`` with no ``setpriv`` on PATH, and a ``setpriv`` that refuses ``--pdeathsig``

Passfail
--------

The search starts at the relaxed offset, where D finishes its ramp 500 ps before the clock ramp begins, and must capture there. That run's t_CQ is also the pushout reference. Coarse steps then move inward (50 ps, doubling) until a run fails. A search that follows another of the same case in its deck starts 8 ps above the previous result instead, and steps outward from there, doubling, when that run fails. On the first data slew the seed is the result one clock slew lower rather than the end of the previous row, which lies hundreds of picoseconds away. Bisection at the 5 ps step then narrows the bracket.

Each case's grid points are searched in one deck, row by row, so most points have three neighbours searched before them. For a point at clock index i and data index j, the deck predicts its value as v(i-1, j) + v(i, j-1) - v(i-1, j-1) and runs the bracket 1.55 ps above and below the prediction at the 5 ps step. When the top captures and the bottom fails, five halvings at 5 ps take the 3.1 ps bracket under 0.1 ps, and the search finishes at 1 ps as an unpredicted one does. When the top fails, coarse steps go up from it, and when the bottom captures, they go down from it, and the search goes on as an unpredicted one. The prediction only places the first two runs. On the extracted sample at commit b82b164, the prediction was within 1.5 ps of the value at 93% of the 160 inner points, and 4.2 ps away at worst. Points on the first clock or data slew of a case, and the searches of ``scan``, have no such neighbours and are searched as before.

The bracket was first confirmed and bisected at 1 ps, which took eight runs where the coarse confirmation takes about thirteen. A 1 ps run costs about five times a 5 ps one, though, so those eight runs took more time than a whole unpredicted search. We counted the time points in two sweeps of the cabin sample on the same stimulus decks, one with each confirmation: a 1 ps run of a predicted search took 2,130 to 3,540 points and a 5 ps one 580 to 640, depending on the case. A predicted search took 15,600 to 25,400 points with the 1 ps confirmation and 11,200 to 17,500 with the coarse one, and an unpredicted search 11,700 to 19,900.

The boundary at a 5 ps step is not the one at 1 ps. On the extracted dfrtp_4 at cabin the two differed by 0.070 ps at the median and by up to 0.42 ps, either way, over the 216 searches of the sample at commit cc94504, all of them unpredicted, and DR-QF at 0.01/0.01 ns captures at -38.8021 ps with the 5 ps step but fails there with 1 ps. So the coarse bisection goes on to under 0.1 ps, and the search finishes at the 1 ps step. Up to commit 27baca6 it went on to under 0.05 ps. Its first fine run is the middle of the coarse bracket. When that run captures, the next one is 0.099 ps below it, and when it fails, 0.099 ps above it, and so on until the result turns, by two steps of 0.099 ps and then doubling ones; a bisection at 1 ps then takes the bracket under 0.1 ps. A fine boundary within 0.099 ps of the middle takes two runs at 1 ps, and one within 0.198 ps three. Until commit b2fb4ed the search ran 0.07 ps above the coarse bracket and 0.07 ps below it before bisecting, three runs at 1 ps at least and 3.3 on average in the CI run at 2e4e7f0. Both reported bounds are therefore 1 ps runs, and the passing one is the table value, rounded up to 1 fs. It is never moved afterwards, because moving a finished value up until it captures would hide a bisection that returned its failing bound. The coarse bounds are stored beside the fine ones.

Slope
-----

The slope method samples t_CQ at t_0 + 0.5, 1, 2, 4, 8, 16, 32, 64, 128 and 256 ps beyond the passing bound at the 5 ps step, adds the search's passing 5 ps runs up to that reach, drops samples closer than 0.25 ps to the previous one (a sample that would land that close to a search run is not run at all), and takes the first offset where the PCHIP fit's slope rises through -1. The search's runs further out, up to the relaxed one, are too sparse to place a crossing between them and are left out of the fit. The slope after the first sample must be steeper than -1 and the fit's slope at the last sample shallower, or the point has no value and its table is left out. The secant over the last interval is not required to be shallower, because on a - τ ln(t_DC - t_0) the secant over (u, 2u) equals the slope at u / ln 2, and samples at 64 and 128 ps would then miss every point beyond 92 ps. The -1 point of dfsbp_2 and dfrtp_4 at underhood lies 79 to 91 ps beyond t_0 at most grid points, but trials on the extracted dfsbp_2 at underhood placed DF-QR at clock 0.01 ns and data 0.75 and 1.5 ns 139.9 and 153.2 ps beyond t_0, past a ladder that ended at 128 ps. The architecture's section "Methods" names a ladder to 128 ps and three rounds of stencils; we run to 256 ps and six rounds, so that those points get a value and not an error.

The value is then placed by stencils of three runs 2 ps apart at the 1 ps step, for at most six rounds. The first stencil sits at the fit's estimate. When its own parabola puts the -1 point between its outer runs, that point is the value and t_pcq is the parabola's t_CQ there. Otherwise the stencils run so far bracket the point: the nearest one whose slope is steeper than -1 (or t_0) and the nearest one beyond it whose slope is not. The Newton step of at most 8 ps moves the next stencil when it stays inside that bracket, else the next stencil goes to the bracket's middle, or 8 ps further out when no stencil is yet shallower than -1. While no stencil is shallower, a move by the whole 8 ps doubles the next one's limit, to 16 and then 32 ps, as a trust region widens: where t_DQ is flat the Newton step is 30 ps and more, round after round, and in the scan at commit e3b7668 stencils that moved 8 ps a round ended six rounds short of dfsbp_2's DF-QR at data 1.5 ns at underhood, at 146.5 and 149.6 ps beyond t_0 (clock 0.06 and 0.03 ns), where runs of the same two points alone at that commit, from a nearer first estimate, placed them at 151.2 and 152.7 ps. An overshoot gives a shallower stencil, and the bracket takes over. A stencil that moves 2 to 4 ps from the one before is placed on that one's 2 ps lattice (2 or 4 ps on, whichever is nearer), so that it shares one or two runs with it and runs only the others, unless the lattice point falls outside the bracket. Once the two stencils of the bracket lie at most 4 ps apart (twice the stencil's step), the value is placed between them by straight-line interpolation of their slopes, and t_pcq is the nearer stencil's middle t_CQ carried along the mean of its slope and -1. Where t_DQ is flat over tens of ps, as at slow data slews at underhood, a stencil can read t_CQ as concave although the slopes of its neighbours still bracket -1; before this, such a stencil ended the step with no value. A stencil run that does not capture, six stencils that do not place the point, and a point placed beyond the last sample (256 ps beyond t_0 for the ladder, twice the predicted distance for a predicted point) each leave the point without a value, with an error that names it. In the CI run at commit edb7f94 ("CI time and sample figures"), 205 of the sample's 252 slope values were placed by the first stencil and 47 by the second. In the main job at e8f5391 every one of the 1,524 slope values of the three cells at both uses got a value: 810 from the first stencil, 627 from the second, 69 from the third, 10 from the fourth and 8 from the fifth, 7 of those last for dfsbp_2 at underhood.

Where the stencil lands moves the value by up to about 0.3 ps. The parabola through three runs places the -1 point best near its middle run, and on a - τ ln(t_DC - t_0) with τ = 27 ps it places it 0.05 ps late there and 0.10 ps early at an outer run; the cell's t_CQ bends more than that curve. At DF-QF 0.18/0.18 ns a stencil at 149.15 ps placed the point at 151.11 ps, near its outer run, where in the CI run at 27baca6 a stencil at 149.10 ps just missed it and the next one, centred at 151.11 ps, placed it at 151.39 ps. So a change that moves t_0 by a few hundredths of a ps, or moves a stencil, moves some slope values by more than 0.1 ps. With the cuts of the first repair, 8 of the sample's 252 slope values moved by 0.110 to 0.274 ps (pair of CI runs in "CI time and sample figures"). A fit of the log curve itself through the same three runs did not place the point more steadily. This stands in ``signoff/pending`` as ``planned:figure:slope_repeatability``.

The stencils run at 1 ps because the -1 point is poorly conditioned. t_DQ bends by only 0.026 to 0.084 per ps there at the three points below, so a slope error of 0.01 moves the point by 0.12 to 0.4 ps. At the 5 ps step t_CQ carries an artefact that repeats every 5 ps of offset, and the stencils 1 ps apart of 5 ps runs that the step used up to commit f432029 misplaced the point by up to several ps, and now and then read t_CQ as concave. The figures are in "Step noise of t_CQ" below. The ladder stays at 5 ps, because the fit only has to land within a few ps of the point.

Only the first point of each case's grid is sampled that way. The other points on its first clock slew and first data slew (the anchors, 13 per case) take its distance d from t_0 to the -1 point as their prediction. For an inner point we predict d as d(i, 0) + d(0, j) - d(0, 0) from the anchors, because d changes smoothly across the grid (27.1 ps at 0.01/0.01 ns and 27.5 ps at 0.3/0.3 ns for DF-QF). A log fit to the search's own passing runs does not serve here, because those runs lie within a few ps of t_0 and put the -1 point two to four times too far out. A predicted point samples at t_0 + d/2, d and 2d, and when the slope between the first two is not steeper than -1, or the slope between the last two is not shallower, the point falls back to the full ladder. Either way the estimate then goes through the same stencils. A table with one point that has no value is left out whole, so once a point of a case has no value the step runs no more points of that case and names that point in their errors.

Step noise of t_CQ
~~~~~~~~~~~~~~~~~~

We scanned t_CQ of the extracted dfrtp_4 at cabin at three grid points with ``tools/step_study.py noise`` at commit cf10f46: at 0.25 ps spacing over ±10 ps around the table value at the 5 ps and at the 1 ps step, and at 1 ps spacing over ±5 ps at the 0.1 ps step. DF-QR at 0.3/1.5 ns is the value that missed the unseen-offset check at f432029. The smooth fit is a fifth-order polynomial in ln(t_DC - t_0), the noise is its residual, and the -1 point and t_DQ's curvature are the fit's. The table value is the sample's, at f432029 and now.

.. list-table::
   :header-rows: 1

   * - Point
     - Noise at 5 ps, rms and peak to peak
     - Noise at 1 ps
     - Noise at 0.1 ps
     - Curvature of t_DQ
     - Table value from the 0.1 ps -1 point, f432029 and now
   * - DF-QR, 0.3/1.5 ns
     - 3.3 and 11.9 fs
     - 0.3 and 1.5 fs
     - 0.07 and 0.19 fs
     - 0.026 per ps
     - 3.438 and 0.028 ps
   * - DR-QR, 0.01/0.01 ns
     - 6.6 and 64.9 fs
     - 0.4 and 2.1 fs
     - 0.8 and 2.6 fs
     - 0.045 per ps
     - 0.084 and 0.013 ps
   * - DF-QF, 0.3/0.3 ns
     - 5.0 and 19.3 fs
     - 2.0 and 13.0 fs
     - 0.08 and 0.31 fs
     - 0.084 per ps
     - 0.083 and 0.040 ps

At DF-QF the 1 ps scan steps by a few fs in places, so its residual is larger than at the other two points, and the parabola of a 2 ps stencil still lands within 0.04 ps of the reference there. A 1 ps run of these scans took 815 to 3,983 time points and a 0.1 ps run 7,253 to 39,004.

Pushout
-------

The reference is t_CQ at the relaxed offset, the search's first run. It is taken there and not at the least t_CQ, because t_CQ can dip below its relaxed value at intermediate offsets. The pushout point is where t_CQ has grown to 1.10 times the reference. Its first bracket comes from the passing runs that the search and the slope step already made: going out from t_0, the last run at or above the target and the first below it, with the failing bound counting as above. Each round then runs a pair 0.48 ps apart around the crossing of a PCHIP through those runs (one run at the middle once the bracket is under 0.96 ps), until the bracket is under 0.5 ps, for at most twelve rounds. A run that fails to capture counts as above the target. The value is the linear crossing between the bracket's ends. On the extracted dfrtp_4 at cabin the pushout point lies between t_0 and the slope point, at about 0.7 of the slope step's distance, so the first bracket is usually d/2 and d wide and one pair of runs closes it.

Per input, t_pcq is t_CQ at the setup point (for passfail, of the 1 ps run at the passing bound), t_ccq is the least t_CQ of every passing run at that grid point, and t_DQ is t_pcq plus setup.

Clock to Q and capacitance
--------------------------

Each clock-to-Q run has two measured edges with D settled long before, the first storing 1 and the second 0, so one run gives cell_rise, rise_transition, cell_fall and fall_transition at one slew and load. Input capacitance is the charge each pin's source delivers over its ramp divided by the supply, taken for both edges and both clock levels, and the larger value is written.

Checks
------

``olflopwindow verify`` first writes every table of the stored results, through the same Liberty writer as ``liberty``, into ``build/verify/lib/`` and reads them back, so it judges the full tables and gives the same misses however often it is run; ``liberty`` then leaves out what missed. Its summary names the SHA-256 of the results it judged, and ``liberty`` stops when the stored results have changed since.

.. list-table::
   :header-rows: 1

   * - Check
     - Runs
     - Bound
   * - presence
     - none: the full tables of each method must include the four constraint tables, which a slope point without a value takes away, and the four clock-to-Q tables
     - all present
   * - unseen offsets, passfail
     - a fresh bracket 0.0123 ps above and 0.0861 ps below the table value, confirmed at 1 ps by a capture at its top and a failure at its bottom, at every grid point; where either end does not hold, the search steps outward from it at 1 ps, twice by 0.07 ps and then doubling, and bisects at 1 ps to under 0.1 ps
     - 2 ps
   * - unseen offsets, slope
     - three fresh runs 2 ps apart at the 1 ps step around the table value plus 0.137 ps. Where their parabola puts the -1 point between the outer runs, that point gives the error. Elsewhere the stencil moves as the slope step moves its own, above the stored passfail bound: by a Newton step clipped to 8 ps, with the clip widened while no stencil is shallower than -1, or to the middle of the bracket where the step would leave it, and the point is interpolated between two stencils at most 4 ps apart whose slopes lie either side of -1. The stencils still open move together, one round of runs at a time, and six stencils at most place a point. A run that does not capture, or six stencils that do not place the point, fail the table, and the item gives the reason with each stencil's slope
     - 2 ps
   * - unseen offsets, pushout
     - a fresh reference at the relaxed offset plus 0.137 ps and runs 1.07 ps either side of the table value plus 0.137 ps, whose crossing of 1.10 times the reference is linear between them; where they do not straddle it, two runs 1.954 ps either side of the table value must
     - 2 ps
   * - unseen slews
     - the three methods and the clock-to-Q tables at the arithmetic middle of a set of grid cells that holds the four corner cells and every interval of both axes. The inner intervals of the two axes are paired in order, and those left over on the longer axis go with the middle interval of the other, so a 9 × 7 constraint grid gets 10 points and a 7 × 7 clock-to-Q grid 8. The clock-to-Q runs go one slew to a deck, with only the loads paired with it. Each passfail search there starts from the passfail table read at that point, confirmed by a capture 1.55 ps above it and a failure 1.55 ps below it at 5 ps, or steps on from the end that did not hold, as a predicted grid point does
     - 5% or 2 ps, whichever is larger
   * - definition, passfail
     - one grid point per table, at the 1 ps step: capture at S and a failure 0.1 ps earlier
     - exact
   * - definition, slope
     - one grid point per table, at the 1 ps step: runs at S - 2, S and S + 2 ps
     - -1 point within 2 ps
   * - definition, pushout
     - one grid point per table: a fresh reference at the relaxed offset and runs at S - 2, S and S + 2 ps. The crossing of 1.10 times the reference is placed linearly between S and the run on the far side of it, or extrapolated from S and the next run when that run has not crossed yet, and a failed capture counts as above.
     - crossing within 2 ps

A table that misses is left out of the next library that ``liberty`` writes, and the library's comment names it.
