Design review findings
======================

"Design review of the architecture" found R1 to R11, each shown with ngspice 45, Yosys 0.69 and OpenSTA 3.1.0 runs. A second review of the plan, done by reading the plan and the specification, added four cases (C1 to C4). Its section "Review of the netlist and search-cost change" added R12 to R16, worked on the netlists that ``signoff extract`` writes, and "Review of the slope-step, CI-sample and main-job change" added R17 to R21, worked from the plan's figures, the recorded CI times and the code. R21 gets its row with the scan cell. "Review of the joint grid rule, the closure and the job-control change", worked by reading the committed scans, grids, check summaries and recorded times, added R22 to R26, which have rows here, its minor findings that concern the sample's cost have one row, and the held-out draw in the note after R26 has a row of its own. This table keeps each finding with its failing case, what we did about it and what covers it now. Where a part is not built yet, its row in ``signoff/pending`` stands in until it is.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - dfxtp_1 DR-QR at ss, 125 C, 1.62 V, 0.01 ns slews: dense points placed from a coarse 20 ps step put the -1 point 2.9 ps late, and at 1.5 ns slews the samples ended at a slope of -0.91 with no crossing.
     - serious
     - The boundary t_0 is bisected first, the slope step samples at t_0 + 0.5 to 256 ps, places the value with stencils of three runs 2 ps apart at the 1 ps step for up to six rounds, inside the bracket that the stencils' slopes give (R20), and stops with an error naming the table and point when the samples do not bracket -1 or no stencil places the point.
     - ``tests/test_methods.py`` on the analytic curve a - τ ln(t_DC - t_0), and the unseen-offset check of ``olflopwindow verify`` in CI at both uses. At underhood, in the run of both uses at commit e4d9f5d that wrote the committed libraries, every one of the 160 slope points (40 per case) bracketed -1, including those at 1.5 ns slews. The unseen-offset check passed 159 of 160 slope points, two of them only because fresh slopes 2 ps either side straddle -1, and missed DF-QR at 1.5/0.1 ns by 5.2 ps, where both fresh slopes were shallower than -1 (-0.95 and -0.86). That table is left out and listed in ``signoff/pending``.
   * - R2
     - dlxtp_1: t_CQ falls one for one with earlier data while t_DQ stays at 246 ps, so the pushout reference never exists.
     - serious
     - Not built yet. The latch's slope and pushout setup must use t_DQ, and its hold tables follow the rule for tables with no Q event.
     - ``planned:cell:sky130_fd_sc_hd__dlxtp_1``
   * - R3
     - edfxtp_1: when DE falls before the edge or rises after it, a passing capture keeps Q, so slope and pushout have nothing to measure.
     - serious
     - Not built yet. Those two tables must carry the passfail value in all three libraries, with a comment saying so.
     - ``planned:cell:sky130_fd_sc_hd__edfxtp_1``
   * - R4
     - dfxtp_1 at underhood, 1.5 ns slews: "Timestep too small" at 199.5 ps was read as a failed capture and moved the bracket 16 ps. A malformed ``alterparam`` reused the old offset.
     - serious
     - Each run echoes the offset it measured on the D and CLK waveforms and the time it reached. The deck's own loop treats a run that stopped short or whose echo differs as void before it branches, repeats it 0.03 ps away, and ends that search on a second void. The log is split per run, and any logged error, warning or abort voids that run. Void runs are never cached.
     - ``tests/test_spice.py`` on logs recorded from ngspice with "Timestep too small" and with a skipped ``alterparam``, and ``tests/test_search_deck.py``. The first runs at underhood met two void cases, both fixed at their cause and both recorded from the product's own decks in ``tests/test_void_underhood.py``. A stop on Q met at a run's very last point left a pause pending, and the next run's transient stopped at its first point (three of four search decks of the first underhood sweep); every run now starts with a 1 ps transient that takes such a pause. A run that ended on a whole picosecond while Q was still switching logged "Timestep too small" at its last point after the deck had branched on it, in the unseen-slew check and again in its nudged repeat; runs now end off the whole picosecond, and a search whose run only the log voids is repeated once in a deck of its own. The run at commit 291c871 that wrote the committed libraries, and the CI run at 4988d03, had no void run at either use (5,418 and 4,481 sweep runs, 2,717 and 2,292 check runs).
   * - R5
     - The planted failing-bound bisection moved setup by 0.05 ps and passed a check at 0.5 ps either side.
     - serious
     - The passfail definition check runs at S itself and needs a capture there, and a failure 0.5 ps earlier.
     - ``[[fault]] failing_bound`` in ``signoff/olflopwindow.toml``.
   * - R6
     - The first CI sample needed 7,056 transients, 56 to 98 minutes on 2 cores.
     - serious
     - One search feeds both methods, each deck carries a chunk of grid points with one model load, the sample is dfrtp_4 alone, and each fault rebuilds only what its patch touches from the cache. The unseen-offset check starts from the stored value (C3).
     - The timed ``.ci/run`` in "CI time and sample figures".
   * - R7
     - The full run needed 57 to 110 minutes on 8 cores.
     - serious
     - Not built yet, as only dfrtp_4 is characterised.
     - ``planned:cells:all``
   * - R8
     - The shipped 0.01, 0.5, 1.5 ns index read dfxtp_1 setup 16.1 ps low at 0.255 ns data slew.
     - serious
     - Each axis was chosen from a scan of ten slews along it for the extracted dfrtp_4 at each use and is committed in ``olflopwindow/grids.toml`` with the scan. On the extracted netlist the grid is 9 clock slews by 6 data slews at cabin and 8 by 5 at underhood.
     - The unseen-slew check of ``olflopwindow verify``, at the arithmetic middle of grid cells that cover every interval of both axes and the four corner cells. Both axes of every cell and use are now chosen together from scans of 19 slews (R22).
   * - R9
     - Yosys and ``write_path_spice`` stopped on the two-cell library and the kit netlist.
     - serious
     - Not built yet.
     - ``planned:command:paths``
   * - R10
     - Passfail setup of dfxtp_1 is 42% below the shipped value, and nothing judged constraints against the kit.
     - minor
     - Not built yet. The report must bound each method's constraint median against the kit at 25%.
     - ``planned:report:kit_histograms``
   * - R11
     - At underhood the least t_CQ came at 0.3 ns offset, below its relaxed value.
     - minor
     - t_ccq is the least t_CQ over every passing run of the point, search runs included. The pushout reference is t_CQ of the relaxed run itself, never the least t_CQ.
     - ``tests/test_methods.py`` (a curve with a dip), ``tests/test_figures.py``, ``tests/test_pushout.py`` (a reference with a lower t_CQ among the samples), and ``[[fault]] shortest_offset_reference``.
   * - C1
     - With no D-to-Q arc on dlxtp_1, STA ends a path at the open latch and reports its output early by the first flip-flop's delay.
     - serious
     - Not built yet. The latch must get D-to-Q delay and slew tables measured with GATE high, and one path through the open latch must be replayed.
     - ``planned:cell:sky130_fd_sc_hd__dlxtp_1``
   * - C2
     - An abort inside the in-deck bisection could steer the bracket before the log is read.
     - serious
     - Already handled by the R4 fix, since the loop checks each run before it branches.
     - ``tests/test_search_deck.py`` cuts one run short inside a real search deck and checks the bracket.
   * - C3
     - Repeating every method at every grid point doubles the sweep and breaks the 60-minute limit.
     - serious
     - The unseen-offset check starts from the stored value. For passfail, a fresh bracket 0.0123 ps above and 0.0861 ps below is confirmed at 1 ps by a capture and a failure, and where either end does not hold the search steps outward at 1 ps and bisects again to under 0.1 ps. For slope, three fresh runs 1.07 ps apart around the stored value give the slope and curvature, and so the -1 point.
     - The timed ``.ci/run`` in "CI time and sample figures".
   * - C4
     - Plain netlists may sit 25% from the shipped tables, more than the gap between methods, so placing a shipped setup on our t_CQ curve cannot name its definition.
     - serious
     - Not built yet. The report must print the netlist error beside the answer, and "not determined" where it exceeds the gap between methods.
     - ``planned:report:method_disagreement``
   * - R12
     - Extracted dfrtp_4 takes 390 ps from clock to Q at cabin and 654 ps at underhood, but the priming pulse ended at 400 ps and the measured edge could come at 600 ps. DR-QR at 0.01/0.01 ns was void with Q half-way at the edge, and valid runs read t_CQ 15 to 48 ps low.
     - serious
     - A probe of two relaxed runs measures the netlist's own t_CQ at the use. The priming pulse is three times it, the quiet time before the measured edge nine times (three times left a priming 2 ns earlier moving t_CQ by 0.10 ps at cabin and 0.14 ps at underhood), and a run is void when Q moves by more than 1% of the supply in the last 100 ps before the measured clock ramp. The same fault stood in the hold runs and the clock-to-Q runs, where D's last move came a fixed 500 ps before the measured clock ramp: DR-QF at 0.01/0.01 ns at underhood read -60.75 ps against -87.17 ps with D settled. D's early edge in a hold run is now a fast one three relaxed t_CQ before the measured edges, with the run's own step around it, and in a clock-to-Q run D moves three relaxed t_CQ before the measured edge.
     - ``tests/test_priming.py``: a priming 2 ns earlier moves t_CQ by at most 0.041 ps at cabin and 0.043 ps at underhood's models, supply and temperature on the extracted dfrtp_4, and the first slice's 300 ps pulse voids DR-QR at 46.5 ps by the quiet window alone. ``tests/test_stimulus.py``: where the deck puts the early edge and the fine stretches of a hold run.
   * - R13
     - dfrtp_4 clock-to-Q fall at 0.12 ns and 5 fF is 524 ps extracted and 342 ps plain, so replaying the plain netlist against an extracted library would miss the 10% path bound by far.
     - serious
     - Not built yet. The replay must include the netlist that the library names.
     - ``planned:command:paths``
   * - R14
     - A log fit to the bisection's passing runs put the -1 point 2 to 3.7 times too far from t_0 (DF-QF at 0.01/0.01 ns, extracted).
     - serious
     - The slope step never fits the bisection's runs. The first point of each case takes the full ladder, the other points on its first clock and data slew take its distance, and an inner point takes the distance d(i, 0) + d(0, j) - d(0, 0) that those anchors predict. A predicted point samples at half, one and two times its distance and falls back to the ladder when the -1 point is not between those samples. Every value still ends on a stencil that places it (R20). Passfail searches of inner points start from the bracket that their three neighbours predict, confirmed and bisected at 5 ps before the 1 ps finish.
     - ``tests/test_slope_predict.py`` (a prediction 10 ps off and samples all past -1 on a synthetic curve), ``tests/test_search_logic.py`` (predicted brackets on both sides), ``tests/test_predict_real.py`` (the same on DF-QF at 0.01/0.01 ns, extracted, at cabin), the run counts and the unseen-offset checks at both uses of the CI run in "CI time and sample figures".
   * - R15
     - DR-QF at 0.01/0.01 ns: confirming S at 1 ps after a 5 ps bisection stepped the planted failing bound up to within 0.0023 ps of the right value, so the definition check passed. The 5 ps and 1 ps boundaries also differ by up to 0.2 ps either way.
     - serious
     - The bisection itself finishes at the 1 ps step, so both reported bounds are 1 ps runs under 0.1 ps apart, and the value is never moved afterwards. The passfail definition check runs at 1 ps, at S and 0.1 ps earlier.
     - ``tests/test_fine_step.py`` (the review's case: -38.8021 ps captures at 5 ps and fails at 1 ps, and the reported value captures at 1 ps), ``tests/test_search_logic.py``, ``tests/test_definition.py``, and ``[[fault]] failing_bound``.
   * - R16
     - The CI budget was set for a grid half the committed size.
     - serious
     - Each deck loads the kit's models cut down to the cell's devices (0.3 s instead of 8.3 s), each run places its edges with ``alter`` instead of a ``reset`` (0.15 s a run), predicted passfail brackets are confirmed at 5 ps before the 1 ps finish, the passfail unseen-offset check confirms a bracket under 0.1 ps wide at 1 ps, and the two uses run side by side. No check was thinned and no grid point dropped. The underhood grid, 8 by 5 slews, comes from its own scans by the rule that chose the cabin grid. ``.ci/run`` with both uses took 57 min 20 s at commit 2e4e7f0 and 50 min 58 s at 88ff011 on the same decks. Then the hold runs' early D edge moved, fast, to three relaxed t_CQ before the measured edges with the run's own step only around it (which corrected their values too, R12), the fine finish of a passfail search began in the middle of the coarse bracket, and the unseen-slew check's searches began from the table; the time points fell from 14.80 to 12.10 million, and ``.ci/run`` took 41 min 37 s at 4988d03.
     - The timed ``.ci/run`` in "CI time and sample figures".
   * - R17
     - A commit that doubles the constraint runs' Q load in deck building, or tightens a check in ``verify.py``, would leave a digest of templates, methods, sweep, grid and netlist unchanged, so old parts would be merged and signed off. A docstring edit in ``methods/slope.py`` would mark every part stale. signoff takes ``stale:`` rows as the project's own, so ``signoff run --release`` would not see them.
     - serious
     - A part's record lists what set its values, each with its sha256: every module on the declared list of modules that set values (R26), hashed as its syntax tree without docstrings, every deck template without its comment lines, the grid axes of its tables, the extracted netlist, the process's device models as the decks reach them, the kit's cell netlists and typical Liberty, and the versions of ngspice, Python, NumPy and SciPy (R25). The digest is taken over that list. Up to the parts of the run at e8f5391 the list was the modules that ``sweep``, ``verify`` and ``liberty`` had imported, which missed ``cli.py`` when it ran as ``__main__``. ``release-inputs`` computes each input again and fails on a changed part without a ``stale:`` row naming every changed input, and on such a row for a current part. ``release-inputs --release`` fails on any row of ``signoff/pending``.
     - ``tests/test_parts.py`` (a comment edit of ``decks/search.sp`` and a docstring edit of ``methods/slope.py`` keep the digest; value edits in ``decks/run.sp``, ``methods/slope.py`` and ``QLOAD_PF`` in ``decks_build.py`` change it and are named), ``tests/test_release_parts.py`` (a stale part listed, unlisted and named in part, a ``stale:`` row for a current part, ``--release`` with one pending row).
   * - R18
     - ``.ci/run`` empties ``build/`` and sweeps dfrtp_4 alone, so the other cells' extracted netlists were missing when the digests were taken.
     - serious
     - ``release-inputs`` runs ``signoff extract`` for every cell of the release configuration before it takes the digests, and the kit's inputs are hashed from the kit's own files, not from the cut-down models under ``build/``.
     - ``.ci/run`` on a fresh clone (the runs in "CI time and sample figures"), and ``tests/test_release_parts.py``, which extracts dfrtp_4 into an empty build folder.
   * - R19
     - A fresh clone that adds one cell and runs ``report`` finds no stored results for the other cells, and the Liberty parts carry no t_pcq, t_ccq, t_DQ or values of left-out tables.
     - serious
     - ``liberty --parts lib/cells`` writes a study summary beside each constrained pin's groups: every method's value and t_CQ there at every grid point of every case, left-out tables included, t_ccq, the relaxed t_CQ and t_DQ per input. Every part of the main job's run at commit e8f5391 has one. The parts split from the earlier run at c94f8c9 had none, because that run's results were gone, and each stood as ``planned:summary:CELL:USE:pin_D`` until that run. ``report`` and ``paths`` are not built yet.
     - ``tests/test_parts.py`` (the summary at one point against the stored values and t_DQ as their sum, and a point with no value), ``planned:command:report`` and ``planned:command:paths``.
   * - R20
     - The slope step's stencils at the 1 ps step with a stopping rule of "moves by less than 0.2 ps" would need 6 to 9 runs at 1 ps per value and put ``.ci/run`` at 42 to 50 minutes on 2 cores.
     - serious
     - The step stops at the first stencil whose own parabola puts the -1 point between its outer runs, or at two stencils at most 4 ps apart whose slopes straddle -1, and a point that six stencils do not place has no value (six and not three since commit e3b7668, for points at slow data slews at underhood where a stencil reads t_CQ as concave or lies tens of ps short). While no stencil is shallower than -1, a step clipped at 8 ps doubles the next limit, up to 32 ps. The ladder stays at the 5 ps step. The hold runs' early D edge and its settling run at the run's own step as well, which costs more time points than the stencils do. In the CI sample the slope step took 6.76 runs per value, 3.20 of them ladder runs at 5 ps and 3.56 stencil runs at 1 ps, and 205 of 252 values were placed by the first stencil (CI run at edb7f94).
     - The two timed ``.ci/run`` in "CI time and sample figures", and ``tests/test_slope_step.py``.
   * - R22
     - The scans ran at ten slews, and an interval's straight-line error is measured only at a scanned slew that the axis leaves out, so dfrtp_4's cabin clock axis, which left out only 0.06 ns, had 7 of its 8 intervals unmeasured, 1.0 to 1.5 ns among them, where setup fall missed the check at 1.22/0.0245 ns.
     - serious
     - Scans run at the ten base slews and at the arithmetic middle of every pair of neighbours, 19 slews, with the other slew at both ends. Axis points are base slews, an interval without a scanned slew fails, and both axes are chosen together: every interval of one against every interval of the other, the two worst errors over both scan lines must add up to no more than the bound. No pair of base axes met that for any cell and use, because an interval between neighbouring base slews can miss alone (dfrtp_4 at underhood, DF-QF, clock 1.0 to 1.5 ns: 2.23 ps at 1.25 ns against 2 ps), so a cell that the grid of every base slew misses too may use as much of the bound as that grid's worst base cell inside it, and is left to the check and the closure.
     - ``tests/test_gridrule.py`` (each axis holds alone and the pair misses, in both orders; sums just past the bound; an interval with no scanned slew; a scan missing a middle or base slew; a tolerated cell that does not excuse a coarser one; every committed pair against its scans).
   * - R23
     - One closure round reruns the whole part, about 169 core-minutes at dfrtp_4 underhood, and a closure in one pin's part would stale the other pins' parts of a cell.
     - serious
     - ``olflopwindow close`` runs a round only when the core time spent so far and another pass as costly as the last stay within 180 core-minutes (90 minutes on 2 cores), never a third, and grows the grid in ``olflopwindow/grids.toml``; ``tools/main_job.sh`` sweeps and checks again on the grown grid in the usual order, so CI's fresh sample reproduces the committed part, and CI runs no round. Every built cell has one constrained pin, so no cell closes across pins yet.
     - ``tests/test_closure.py`` (a round that grows a first and a last interval, the axis with the larger scan error in either order, a tie, a third round that does not run, no room in the budget, garbled core times), and the part times in "CI time and sample figures".
   * - R24
     - The check reported inf where a method gave no value, and adding such a point's slews to the axes would stop the next sweep there.
     - serious
     - ``close`` takes only misses with a measured error. A point where a method gave no value leaves its table out at once and never grows the grid, and a missed cell with no scanned slew left inside it on either axis is not closed. The slope check moves a fresh stencil that does not place the point by the method's own bracket steps, up to six stencils, so its error is in ps or its finding says why the runs could not place the point.
     - ``tests/test_closure.py`` (a point without a value, a cell with no scanned slew left), ``tests/test_unseen_slope.py`` (t_CQ straight over the first stencil, six stencils that do not place the point).
   * - R25
     - The digest hashed ``ast.dump()``, which Python 3.12 and 3.13 change, while ``requires-python`` allowed 3.11 and later and the version was no digest input, so a part made on 3.12 read stale on 3.11 and current on 3.12.
     - serious
     - ``requires-python`` names 3.11 alone, every package is pinned in ``constraints.txt``, which the README and ``.ci/run`` install from, and the Python minor, NumPy and SciPy versions are digest inputs beside ngspice's. The package is installed editable, because a plain install ran and hashed a copy in the venv, so an edit to the checkout passed ``release-inputs`` and a reverted edit still read as stale.
     - ``tests/test_declared.py`` (the versions are inputs, and a changed Python minor is named), ``.ci/run`` on a fresh clone.
   * - R26
     - Counting every imported module closes the ``__main__`` blind spot, but ``cli.py`` holds every command's help text and 15 of 94 commits had touched it, so each would have made all 12 parts stale.
     - serious
     - The digest takes a declared list of the modules that set values, by their paths in the checkout, and every other module stands on a list of those that set none, ``cli.py`` among them, whose value-setting defaults (methods, checks, kit, use) moved to the modules they belong to. A module run as ``__main__`` counts under its own path among the imported ones. A small sweep, verify and ``liberty --parts``, each run as ``python -m olflopwindow.cli`` runs it, must import no module that is on neither list, and its parts must carry the code inputs that a normal import computes.
     - ``tests/test_declared.py`` (both lists cover the package, a help-text edit of ``cli.py`` stales nothing, a value edit of ``decks_build.py`` is named, the small run's imports and parts), ``tests/test_parts.py`` (a module run as ``__main__``).
   * - Minor, fourth review
     - Decks of a fixed 192 runs or 60 searches left a round's last deck running alone (7.7% of the sweep's core time idle in the CI run at 27baca6, by ``tools/ci_cost.py``), and decks sized by ``--workers`` would make a deck's text, and so its cache key, depend on the machine. The unseen-offset pushout check repeated the sweep's relaxed run at every grid point. The four cuts come to about 14%, not 18%.
     - minor
     - A round's runs are cut into an even number of decks of about 50,000 expected time points, from the runs alone, with the searches of one case in one deck. The 1 ps transient between runs has a step limit of its own. The coarse bisection stops under 0.1 ps. A stencil that moves 2 to 4 ps goes onto the last stencil's 2 ps lattice and shares its runs. The unseen-offset pushout check takes its reference 0.137 ps past the relaxed offset. The 18-run aim stands in ``signoff/pending`` as ``planned:figure:runs_per_value``.
     - ``tests/test_deck_cut.py``, ``tests/test_void_underhood.py`` (the short transient and its pending pause), ``tests/test_check_runs.py`` (no unseen-offset run repeats a sweep run), ``tests/test_slope_step.py`` (the lattice), and the pair of CI runs in "CI time and sample figures".
   * - Held-out draw
     - Decks written apart from the project's, with a new seed, compared 384 constraint values off the grid with every table in ``lib/full``. dfxtp_1's slope setup fall table at underhood missed by 2.60 ps against its 2.0 ps bound in its last clock interval (1.0 to 1.5 ns) and first data interval (0.01 to 0.18 ns). The main job's own verify had passed that table.
     - not graded
     - The review's fix moves the check points, and the scans' middle slews, from the geometric to the arithmetic middle of each interval, because at the geometric middle of a wide interval such as 0.01 to 0.18 ns a straight line's error is about 62% of its peak. Until the part ran again, its record listed the table as left out with the draw as ``found_by`` and with its error, bound and place, and ``signoff/pending`` listed it. ``assemble``, ``release-inputs`` and ``leftout`` treat such an entry as they treat a verify miss, and accept its row only when the row names the run and gives the error. In the main job at commit 2ada656, on its grid of 10 clock by 9 data slews, the project's own check measured that table at the arithmetic middle of its last clock and first data interval, 1.25/0.02 ns, at 2.497 ps against its limit of 4.565 ps, so it is back in ``lib/full``.
     - ``tests/test_parts.py`` (an entry read back, garbled and missing fields, and ``assemble`` leaving the table out), ``tests/test_release_parts.py`` and ``tests/test_leftout.py`` (rows that name the run and give the error, name no run, or lack the error), the unseen-slew check of the main job at 2ada656, and the next held-out draw.
