# olflopwindow

olflopwindow measures the setup and hold times of sky130_fd_sc_hd flip-flops in ngspice by more than one definition, and writes each definition's result as a Liberty library that OpenSTA and Yosys read. The question behind it is which definition the shipped tables assume, and how much margin each definition costs at a hot, low-supply corner. Every number in the libraries comes from our own ngspice runs on the kit's cells, by default on their layouts extracted with capacitance. The shipped Liberty is read only for its header, its cell groups and function strings, and as a reference.

This release characterises three cells on their D pin by three methods at two uses: sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__dfrtp_4 (RESET_B held at 1) and sky130_fd_sc_hd__dfsbp_2 (SET_B held at 1, with clock-to-Q and clock-to-Q_N tables). CI rebuilds the sample, dfrtp_4, from scratch at cabin and compares it with the committed `lib/`. The main job characterises every built cell in parts, one cell's data of one kind at one use, which are committed under `lib/cells/` and merged by `assemble` into `lib/full/` and into the sample's underhood libraries in `lib/`. CI merges the parts again, checks that each is current or listed as stale, and signs off both sets of libraries. The uses are:

| use | models | temperature | supply |
|---|---|---|---|
| `cabin` | tt | 25 C | `nom_voltage` of the shipped typical library (1.80 V) |
| `underhood` | ss | 125 C | that `nom_voltage` lowered by 10% (1.62 V) |

The kit ships no tables at 125 C and 1.62 V, so at underhood nothing compares our tables with the kit's, and signoff's reference check has nothing to judge there. A use from `--uses FILE` whose temperature lies outside -40 to 125 C is marked extrapolated in every library comment.

The methods are:

| method | setup (or hold) is the offset where |
|---|---|
| passfail | the cell last captures, found by bisection to under 0.1 ps, finished at a 1 ps time step |
| slope | dt_CQ/dt_DC = -1, so D-to-Q delay is least; placed by three runs 2 ps apart at a 1 ps time step |
| pushout | t_CQ has grown to 1.10 times its value at the relaxed offset, bracketed to under 0.5 ps |

Everything not built yet is listed in `signoff/pending`.

## Netlists

Every command that simulates or reads results takes `--netlist`:

| netlist | what is simulated | libraries |
|---|---|---|
| `extracted` (default) | the kit's layout extracted with capacitance, which `signoff extract signoff/olflopwindow.toml CELL` writes to `build/extracted/CELL.spice` | `olflopwindow_<method>_<use>.lib` |
| `plain` | the kit's schematic netlist, with no wiring or junction capacitance | `olflopwindow_<method>_<use>_plain.lib` |

The extracted netlists are the default because only they come close enough to the shipped tables to tell which definition those assume. The sweep runs the extraction for each cell, and stops with a message when `signoff` is missing, the extraction fails or the extracted subcircuit's ports differ from the schematic's. It never falls back to the plain netlist. The netlist's contents go into every deck hash, the results path and the library's name and comment, so results of one netlist are never read as the other's. `--signoff-config` names another configuration for the extraction.

## Required tools

| tool | used for |
|---|---|
| ngspice (45) | every simulation |
| `setpriv` (util-linux) | starting every ngspice so that it dies with the command |
| OpenSTA (`sta`) | reading the written libraries, in the tests |
| Yosys | reading the written libraries, in the tests |
| `signoff` | the project's sign-off, and the extraction of the default netlists |
| Python 3.11 | the package, whose `requires-python` names this one minor version |

The kit is found through `$PDK_ROOT` (sky130A with sky130_fd_sc_hd and the combined device models).
The packages are pinned in `constraints.txt`. The specification names spicelib, liberty-parser, numpy, scipy, pandas, matplotlib and pytest. All of them are installed, but pandas and matplotlib are not imported yet, because the report that uses them is not built.

A library counts as signed off only when the last line of `signoff run signoff/olflopwindow.toml` (the sample) or `signoff run signoff/release.toml` (the libraries under `lib/full`) reads `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

## Set-up on a fresh machine

Install the package editable into a venv, with every package pinned, and put the venv on PATH:

    python3 -m venv .venv
    .venv/bin/pip install -c constraints.txt -e ".[test]"
    source .venv/bin/activate

The install is editable so that the `olflopwindow` command and `python -m olflopwindow.cli` run the same files, the checkout's own. With a plain install the command ran and hashed a copy in the venv, so an edit to the checkout went unseen. Then run the sample on the built-in defaults (dfrtp_4 at cabin by the three methods, then the checks and the libraries). `verify` exits 4 when some tables missed a check, and `liberty` then leaves those tables out, so it runs after exit 0 or 4:

    olflopwindow sweep && { olflopwindow verify || test $? -eq 4; } && olflopwindow liberty

Options that every command takes go before the command's name:

| option | default | meaning |
|---|---|---|
| `--workers N` | the cores this process may use | ngspice processes run side by side, one thread each |
| `--build DIR` | `build` | folder of the cache, the runs, the results and the written libraries |
| `--uses FILE` | none | TOML file of more uses (see below) |
| `--kit NAME` | `sky130` | the process kit, found through `$PDK_ROOT` |
| `--signoff-config FILE` | `signoff/olflopwindow.toml` | the configuration that `signoff extract` reads |

For example, `olflopwindow --workers 2 --build build2 sweep --use underhood` sweeps the sample at underhood on two workers into `build2`.

The main job runs a cell at a use and its checks, closes its grid, writes its parts under `lib/cells`, and merges the parts into `lib/full`. `tools/main_job.sh` runs the sweep and the checks on two cores and then `olflopwindow close`, up to two closure rounds, each a sweep and checks again on the grown grid (repeat for each cell and with `--use underhood`, each in a build folder of its own):

    tools/main_job.sh sky130_fd_sc_hd__dfxtp_1 cabin 0,1 build_dfxtp_1_cabin

A table that misses the unseen-slew check between grid points gains a scanned slew in that cell of the grid, on the axis whose scan error there is the larger: the base slew inside the interval nearest the check point, or the scan's middle slew where no base slew lies inside. `close` grows `olflopwindow/grids.toml` and runs a round only while the part's core time so far, with another pass as costly as the last, stays within 180 core-minutes (90 minutes on 2 cores), and never a third round. A check point where a method gives no value never grows the grid, and its table is left out. Once the grids are committed, the parts are written from each build's last pass, so that they name a commit that holds their grid:

    olflopwindow --build build_dfxtp_1_cabin liberty --cells sky130_fd_sc_hd__dfxtp_1 --use cabin --parts lib/cells -o build_dfxtp_1_cabin/lib &&
    olflopwindow --build build_dfxtp_1_cabin leftout --use cabin --lib build_dfxtp_1_cabin/lib &&
    olflopwindow assemble --use cabin

Once every built cell has been checked at the use, `verify --cells all` on their results, which are all in the cache, writes the summary that `verify-summary` turns into the short report:

    { olflopwindow verify --cells all --use cabin || test $? -eq 4; } &&
    olflopwindow verify-summary --cells all --use cabin --ran "olflopwindow verify --cells all --use cabin" -o reports/verify_cabin.txt

A part is one cell at one use and one kind of data: `delay` (the clock-to-output and pin-capacitance tables) or `pin_D` (the constrained pin's tables by all three methods). Its record, `lib/cells/CELL/USE.KIND.toml`, names the commit of the run that wrote it and lists, each with its sha256, everything that set its values: every module on the package's declared list of modules that set values (`SETS_VALUES` in `olflopwindow/digest.py`, hashed as syntax trees, so comments and docstrings do not count), the deck templates without their comment lines, the grid axes, the extracted netlist, the kit's device models for the process, its cell netlists and typical Liberty, and the versions of ngspice, Python (major and minor), NumPy and SciPy. The other modules, `cli.py` with every help text among them, stand on a list of modules that set no value, so editing them stales no part, and a test fails when `sweep`, `verify` or `liberty` imports a module that is on neither list. Its digest is taken over that list. Beside the record lie its Liberty groups (`USE.KIND.lib`, or one file per method for a pin) and, for a pin, a study summary (`USE.KIND.summary.json`) with every method's value and t_CQ there at every grid point of every case, left-out tables included, t_ccq and t_DQ per input. A part whose digest no longer matches stands in `signoff/pending` as `stale:CELL:USE:KIND` with the changed inputs until it runs again.

Install and pass the tests:

    python3 -m venv .venv && .venv/bin/pip install -c constraints.txt -e ".[test]" && .venv/bin/python -m pytest -q

## Uses of your own

A TOML file given with `--uses FILE` adds uses. Each `[[use]]` names a process (tt, ss, ff, sf or fs), a temperature in C and a supply in V. A use is characterised on the grid of the built use with the same process (cabin for tt, underhood for ss) unless it names one with `grid = "cabin"` or `grid = "underhood"`; a use of another process without that key stops with a message naming it. A use whose temperature lies outside -40 to 125 C runs and is marked extrapolated in every library comment.

Where the kit ships tables at the use's corner, signoff's reference check compares our delays and slews with them as it does at cabin. `tests/cases/uses_kitslow.toml` holds such a use, ss at 100 C and 1.60 V (`sky130_fd_sc_hd__ss_100C_1v60.lib`), and `tests/cases/signoff_kitslow.toml` a configuration that signs off its passfail library:

    olflopwindow --uses tests/cases/uses_kitslow.toml sweep --use kitslow &&
    { olflopwindow --uses tests/cases/uses_kitslow.toml verify --use kitslow || test $? -eq 4; } &&
    olflopwindow --uses tests/cases/uses_kitslow.toml liberty --use kitslow -o build/lib &&
    signoff run tests/cases/signoff_kitslow.toml

These steps ran on dfrtp_4 at commit d7a6998 (4,511 sweep runs and 2,277 check runs, none void; 708 check items, one miss, passfail hold fall at 0.387/0.032 ns by 2.290 ps against 2 ps). The reference check compared 196 table entries and failed: the median error was 12.5% against the 10% bound for extracted netlists, so that library is not signed off. The architecture's section Uses notes that the combined ss device models and the shipped ss library already disagree by about that much at this corner, so kitslow stands in `signoff/pending` as a use not built yet. `leftout --use kitslow` fails until each table that missed is listed there too.

## Commands

| command | does |
|---|---|
| `olflopwindow sweep --cells CELLS --use USE --methods slope,pushout,passfail` | runs the simulations, stores results in `build/results/USE/NETLIST/` and prints the runs per transition and grid point of each method; CELLS is a list separated by commas, or `all` for every built cell (dfxtp_1, dfrtp_4 and dfsbp_2), which names the cells not built yet and fails only when it runs none; the default is the sample, dfrtp_4 |
| `olflopwindow liberty --use USE --cells CELLS -o build/lib` | writes `olflopwindow_<method>_<use>.lib` for every swept method, with the cells given (default dfrtp_4); with `--parts lib/cells` it writes each cell's parts too, which needs a verify run of every check on results of all three methods |
| `olflopwindow assemble --use USE` | merges the parts under `lib/cells` (`--parts`) into `lib/full/olflopwindow_<method>_<use>.lib` with every built cell, and at underhood into the sample's `lib/olflopwindow_<method>_underhood.lib`; `-o DIR` writes below another folder. A missing part, a part of another use and a part given twice stop it |
| `olflopwindow verify --use USE --cells CELLS` | writes the full tables of the cells given (default dfrtp_4) to `build/verify/lib/` and runs the unseen-offset, unseen-slew and definition checks on them; exit 4 when tables missed |
| `olflopwindow leftout --use USE` | fails unless every table that missed is gone from its library and listed in `signoff/pending` with its error |
| `olflopwindow verify-summary --use USE --cells CELLS --ran COMMAND -o FILE` | writes the short summary of the last `verify` at the use: the command, commit, ngspice version and date, and the worst unseen-offset and unseen-slew error per cell, method and table |
| `olflopwindow release-inputs signoff/release.toml` | fails unless each corner's library is there, is ours for that corner, and holds exactly the cells that the configuration names, and unless every part of those cells is there and either current or listed as `stale:` with its changed inputs, with its left-out tables listed; it extracts the cells first. With `--release` it fails on any row of `signoff/pending` too, so the release starts with it |
| `olflopwindow scan --cell CELL --use USE --axis clock_slew --values ...` | passfail and slope along one slew axis, with the other slew held at the smallest and the largest value of its committed axis (`--fixed A,B` to choose), in one file under `build/scan/`; the grids were chosen on such scans, committed in `reports/scans/`, by `python -m olflopwindow.gridrule CELL USE` |
| `olflopwindow close --cell CELL --use USE --spent MIN --last MIN` | one closure round of the cell's constraint grid from the last `verify` at the use and the scans, in the main job; exit 5 when no round runs, with the reason |
| `olflopwindow paths`, `olflopwindow report` | not built yet, exit with a message |

`sweep`, `liberty`, `verify`, `leftout`, `assemble` and `scan` take `--netlist extracted` (the default) or `--netlist plain`.

`liberty` only reads stored results and stops with a message naming the `sweep` to run when they are missing, given whole with the top-level options such as `--uses` and `--build` before it. `verify` writes every table of the stored results through the same Liberty writer into `build/verify/lib/`, reads them back and runs fresh simulations at offsets and slews that the sweep never used; its summary names the results it judged, and `liberty` stops when the stored results have changed since. When a table misses an accuracy check, `liberty` leaves it out of the library and names it in the library's comment, and the table stands in `signoff/pending` under `leftout:CELL:METHOD_USE:TIMING_TYPE/TABLE` with the missed points and errors until it passes. OpenSTA reads such a library without a warning and checks nothing on that data edge, so `liberty` and `assemble` print a warning for every left-out table that names the cell, pin, timing type and the edge of D left unchecked (D rising for a `rise_constraint`, D falling for a `fall_constraint`), and the library comment names the same checks. A miss that another run finds in a committed table, such as the held-out draw at review, goes into the part's record as a `[[leftout]]` entry that also gives the run (`found_by`), its error and bound in ps (`error_ps`, `bound_ps`) and where it lies (`where`), and the table is removed from the part's groups. `assemble` leaves such a table out of `lib/full` and names it in the comment as it does a verify miss, while `release-inputs` and `leftout` accept its row only when the reason names that run and gives its measured error.

Decks are rendered from the templates in `olflopwindow/decks/`, one model load per deck, and cached by hash in `build/cache/`. A cache entry and a results file are written to a temporary file and renamed into place, so a killed command leaves the old file or the new one, and the same command goes on from the finished decks. Each entry carries its own key (the deck hash that names its file) and a digest of that key and its contents, and an entry that cannot be read, lies under another key, carries no key (as an older version wrote it), does not match its digest or holds a log without the deck's closing line is set aside as `.unusable` with one line naming it, and its deck runs again. Ctrl-C and SIGTERM stop the running simulations and end the command with one line, with exit 130 and 143. Every ngspice is started through `setpriv --pdeathsig KILL`, so it dies with a command that is killed outright, and a command holds a lock on each run folder it uses, so a second command on the same folders (the same command and use on one build) stops with one line naming the folder. Each deck includes the kit's device models for the use's process cut down to the devices that the cell's netlist uses (`build/models/`), which load in a fraction of a second where the whole library takes about 8 s. Each worker runs one single-threaded ngspice process in its own folder under `build/runs/`. While a command runs it keeps one progress line on stderr, naming the cell, use and step and giving the runs done, counted from the running decks' logs as well, against about how many the whole command takes. At a terminal the line is rewritten every second, and in a log a line is written when a deck finishes and after 30 s without one. The sweep first measures the netlist's relaxed clock-to-Q delay at the use, and sizes the priming pulse and the quiet time before the measured clock edge from it.

## Tests and CI

`bash .ci/run` installs the package editable into `.venv` from `constraints.txt` and runs the tests beside a fresh characterisation of the sample at cabin on the extracted netlist, followed by its checks. It then writes the three cabin libraries, confirms with `leftout` that every missed table is left out and listed, and runs one whole sign-off of `signoff/olflopwindow.toml` with six corners, whose underhood corners read the committed sample libraries. Last it merges the committed parts into `build/assembled`, runs `release-inputs` on `signoff/release.toml` and signs off the six-cell libraries, with signoff's rebuilt check comparing the committed `lib/full` and underhood sample libraries with the ones just merged. It prints `signoff/pending` at the end, and the time of each step as it goes. `python3 tools/ci_cost.py build` then counts the sample's runs, time points, core-seconds and idle share from the decks' logs, for comparing a run before a change with one after.
