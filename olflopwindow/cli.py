"""The olflopwindow commands."""

import argparse
import math
import os
import signal
import sys
from pathlib import Path

from . import cells as cellmod
from . import netlists
from .kit import DEFAULT_KIT, KitError, load_kit
from .methods import BUILT as BUILT_METHODS
from .methods import NAMES as METHODS
from .uses import BUILT, DEFAULT as DEFAULT_USE, UseError, get_use, grid_of
from .verify import CHECKS

# verify ran every check it was asked for and some missed; the next liberty leaves those tables out
MISSES_FOUND = 4
# close planned no round, and said why
NO_ROUND = 5
BUILT_USES = tuple(BUILT)


class NotBuilt(Exception):
    pass


def _methods(text):
    methods = [m.strip() for m in text.split(",") if m.strip()]
    for method in methods:
        if method not in METHODS:
            raise UseError(f"unknown method {method}; the known methods are {', '.join(METHODS)}")
        if method not in BUILT_METHODS:
            raise NotBuilt(f"method {method} is not built yet; built: {', '.join(BUILT_METHODS)}")
    if not methods:
        raise UseError("no method given")
    return methods


def _use(kit, name, uses_file):
    return get_use(kit, name, uses_file)


def _cells(args):
    cells, unbuilt = cellmod.chosen(args.cells)
    if unbuilt:
        print(f"olflopwindow: not built yet, so not run: {', '.join(unbuilt)}", file=sys.stderr)
    if not cells:
        raise NotBuilt(f"no cell of '{args.cells}' is built yet, so nothing was run")
    return cells


def _netlist_kind(args):
    try:
        return netlists.check_kind(args.netlist)
    except netlists.NetlistError as error:
        raise UseError(str(error)) from error


def _netlist(kit, cell, args):
    return netlists.prepare(kit, cell.name, args.build, _netlist_kind(args), args.signoff_config)


def _runner(args):
    from .spice import Progress, Runner
    progress = Progress(args.command)
    args.closing.append(progress.close)
    return Runner(args.build, workers=args.workers, progress=progress,
                  tag=f"{args.command}-{getattr(args, 'use', None) or 'all'}")


def cmd_sweep(args):
    from .summary import write_csv
    from .sweep import characterise, results_path
    from .tables import load_grid
    kit = load_kit(args.kit)
    use = _use(kit, args.use, args.uses)
    methods = _methods(args.methods)
    kind = _netlist_kind(args)
    cells = _cells(args)
    grid_use = grid_of(use, args.uses)
    if grid_use != use.name:
        print(f"{use.describe()}; on the grids of {grid_use}")
    grids = {cell.name: load_grid(cell.name, grid_use) for cell in cells}
    chosen = {cell.name: _netlist(kit, cell, args) for cell in cells}
    runner = _runner(args)
    from .sweep import planned_runs
    runner.progress.plan(sum(planned_runs(grids[cell.name], cell) for cell in cells))
    failed = 0
    for cell in cells:
        grid = grids[cell.name]
        netlist = chosen[cell.name]
        print(f"{cell.name}: {netlist.describe()}")
        stored = characterise(kit, use, cell, grid, methods, args.build, runner, netlist)
        priming = stored["priming"]
        print(f"{cell.name} at {use.name}: relaxed t_CQ {max(stored['probe_tcq'].values()):.1f} ps, priming "
              f"pulse {priming['width']:g} ps, quiet time {priming['quiet']:g} ps")
        print(f"{cell.name} at {use.name}: {runner.ran} decks run ({runner.runs} runs, {runner.void} void), "
              f"{runner.cached} from the cache")
        counts = stored["runs_per_point"]
        print(f"{cell.name} at {use.name}: runs per transition and grid point, from the decks' run lines: "
              + ", ".join(f"{kind} {counts[kind]:.1f}" for kind in ("passfail", "slope", "pushout", "total")))
        table = write_csv(stored, results_path(args.build, use.name, cell.name, kind).with_suffix(".inputs.csv"))
        print("method    input  setup ps  hold ps  t_pcq ps  t_ccq ps  t_DQ ps   (clock and data slew "
              f"{grid.clock[0]:g} ns)")
        for row in table:
            if row["clock_slew_ns"] == grid.clock[0] and row["data_slew_ns"] == grid.data[0]:
                print(f"{row['method']:9} {row['input']:5} {row['setup_ps']:9.3f} {row['hold_ps']:8.3f} "
                      f"{row['tpcq_ps']:9.3f} {row['tccq_ps']:9.3f} {row['tdq_ps']:8.3f}")
        for record in stored["points"]:
            for method in ("slope", "pushout"):
                error = (record.get(method) or {}).get("error")
                if error:
                    failed += 1
                    print(f"{method}: {error}", file=sys.stderr)
    if failed:
        print(f"olflopwindow: {failed} slope or pushout points have no value, so their tables will be left out",
              file=sys.stderr)
        return 0 if args.keep_going else 1
    return 0


def cmd_verify(args):
    from .verify import verify_use
    kit = load_kit(args.kit)
    use = _use(kit, args.use, args.uses)
    checks = tuple(c.strip() for c in args.checks.split(","))
    for check in checks:
        if check not in CHECKS:
            raise UseError(f"unknown check {check}; the checks are offsets, slews and definition")
    kind = _netlist_kind(args)
    cells = _cells(args)
    runner = _runner(args)
    from .sweep import planned_runs
    from .tables import load_grid
    runner.progress.plan(sum(planned_runs(load_grid(cell.name, grid_of(use, args.uses)), cell, check=True)
                             for cell in cells))
    misses = verify_use(kit, use, args.build, runner, args.report, checks, kind, args.signoff_config, cells)
    print(f"verify: {runner.runs} runs, {runner.void} void", file=sys.stderr)
    return MISSES_FOUND if misses else 0


def cmd_verify_summary(args):
    from .store import commit, load_results
    from .verify_summary import SummaryError, write
    kit = load_kit(args.kit)
    use = _use(kit, args.use, args.uses)
    kind = _netlist_kind(args)
    versions = {load_results(args.build, use.name, cell.name, kind)["ngspice"] for cell in _cells(args)}
    if len(versions) != 1:
        raise SummaryError(f"the results were made by ngspice versions {', '.join(sorted(versions))}")
    path = write(args.build, use.name, kind, args.output, args.ran, commit(), versions.pop())
    print(f"wrote {path}")
    return 0


def cmd_release_inputs(args):
    from .digest import DigestError
    from .parts import PartError
    from .leftout import LeftOutError
    from .release import ReleaseError, check_inputs, check_parts, release_rows
    kit = load_kit(args.kit)
    problems = check_inputs(args.config)
    try:
        problems += check_parts(args.config, kit, args.build, BUILT_USES, args.pending)
    except (netlists.NetlistError, PartError, ReleaseError, DigestError, LeftOutError) as error:
        problems.append(f"the parts could not be judged: {error}")
    if args.release:
        problems += release_rows(args.pending)
    return _report("release-inputs", problems,
                   f"every library of {args.config} is there and holds its cells, and every part behind it is "
                   "current or listed as stale" + (", and nothing is pending" if args.release else ""))


def cmd_assemble(args):
    from .assemble import assemble
    kit = load_kit(args.kit)
    use = _use(kit, args.use, args.uses)
    for path in assemble(kit, use, args.parts, args.output, _cells(args), _netlist_kind(args)):
        print(f"wrote {path}")
    return 0


def _report(command, problems, good):
    """One line per problem and exit 1, or the good line and exit 0."""
    for problem in problems:
        print(f"{command}: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"{command}: {good}")
    return 0


def cmd_leftout(args):
    from .leftout import judge
    kit = load_kit(args.kit)
    use = _use(kit, args.use, args.uses)
    kind = _netlist_kind(args)
    return _report("leftout", judge(args.build, use.name, kind, args.pending, args.lib),
                   f"every table that missed a check at {use.name} on the {kind} netlist is left out and listed")


def cmd_liberty(args):
    from .write import write_use
    kit = load_kit(args.kit)
    use = _use(kit, args.use, args.uses)
    for path in write_use(kit, use, args.build, Path(args.output), _netlist_kind(args), cells=_cells(args),
                          parts=args.parts):
        print(f"wrote {path}")
    return 0


def cmd_scan(args):
    from .sweep import scan_axis
    kit = load_kit(args.kit)
    use = _use(kit, args.use, args.uses)
    cell = cellmod.select([args.cell])[0]
    values = [float(v) for v in args.values.split(",")]
    netlist = _netlist(kit, cell, args)
    if args.fixed:
        ends = [float(v) for v in args.fixed.split(",")]
    else:
        from .tables import load_grid
        grid = load_grid(cell.name, grid_of(use, args.uses))
        other = grid.data if args.axis == "clock_slew" else grid.clock
        ends = [min(other), max(other)]
    scan_axis(kit, use, cell, args.axis, values, ends, args.build, _runner(args), netlist)
    return 0


def cmd_close(args):
    from .closure import SCANS, ClosureError, close
    from .tables import GRIDS
    kit = load_kit(args.kit)
    use = _use(kit, args.use, args.uses)
    cell = cellmod.select([args.cell])[0]
    try:
        added, without, why = close(args.build, cell, use, _netlist_kind(args), args.spent, args.last,
                                    args.grids or GRIDS, args.scans or SCANS)
    except ClosureError as error:
        print(f"olflopwindow: {error}", file=sys.stderr)
        return 1
    for miss in without:
        where = f"{cell.short} {miss.method} {miss.timing_type} {miss.table} at {miss.clock:g}/{miss.data:g} ns"
        if math.isfinite(miss.error):
            print(f"close: {where} cannot be closed, because neither axis has a scanned slew left inside that cell")
        else:
            print(f"close: {where} has no value, so its table is left out and its slews do not grow the grid")
    if why:
        print(f"close: no round for {cell.short} at {use.name}: {why}")
        return NO_ROUND
    for addition in added:
        other = ("no scanned slew on the other axis" if addition.other_error_ps is None
                 else f"{addition.other_error_ps:.2f} ps on the other axis")
        print(f"close: {cell.short} at {use.name} gains {addition.axis} {addition.slew:g} ns between "
              f"{addition.interval[0]:g} and {addition.interval[1]:g} ns (scan error {addition.scan_error_ps:.2f} ps "
              f"against {other}), for {addition.miss}")
    return 0


def cmd_not_built(args):
    raise NotBuilt(f"command {args.command} is not built yet")


def netlist_option(command):
    command.add_argument("--netlist", default=netlists.DEFAULT,
                         help="extracted (the layout with capacitance, the default) or plain (the schematic)")


def parser():
    top = argparse.ArgumentParser(prog="olflopwindow", description=__doc__)
    top.add_argument("--kit", default=DEFAULT_KIT)
    top.add_argument("--build", default="build")
    top.add_argument("--uses", default=None, help="TOML file of more uses")
    top.add_argument("--workers", type=int, default=None)
    top.add_argument("--signoff-config", default=netlists.SIGNOFF_CONFIG,
                     help="configuration that signoff extract reads for --netlist extracted")
    commands = top.add_subparsers(dest="command", required=True)

    sweep = commands.add_parser("sweep", help="run the simulations of cells at a use")
    sweep.add_argument("--cells", default=cellmod.SAMPLE, help="cells separated by commas, or all built ones")
    sweep.add_argument("--use", default=DEFAULT_USE)
    sweep.add_argument("--methods", default=",".join(METHODS))
    sweep.add_argument("--keep-going", action="store_true",
                       help="exit 0 when slope or pushout points have no value; their tables are left out")
    netlist_option(sweep)
    sweep.set_defaults(run=cmd_sweep)

    verify = commands.add_parser("verify", help="accuracy and definition checks on the swept results")
    verify.add_argument("--use", default=DEFAULT_USE)
    verify.add_argument("--cells", default=cellmod.SAMPLE, help="cells separated by commas, or all built ones")
    verify.add_argument("--report", default=None, help="also write the findings to this file")
    verify.add_argument("--checks", default=",".join(CHECKS))
    netlist_option(verify)
    verify.set_defaults(run=cmd_verify)

    liberty = commands.add_parser("liberty", help="write one library per method")
    liberty.add_argument("--use", default=DEFAULT_USE)
    liberty.add_argument("--cells", default=cellmod.SAMPLE, help="cells separated by commas, or all built ones")
    liberty.add_argument("-o", "--output", default="build/lib")
    liberty.add_argument("--parts", default=None,
                         help="also write each cell's parts under this folder (lib/cells for the main job)")
    netlist_option(liberty)
    liberty.set_defaults(run=cmd_liberty)

    summary = commands.add_parser("verify-summary", help="the short summary of the last verify run at a use")
    summary.add_argument("--use", default=DEFAULT_USE)
    summary.add_argument("--cells", default=cellmod.SAMPLE, help="the cells that verify judged")
    summary.add_argument("--ran", required=True, help="the verify command that ran, as the summary names it")
    summary.add_argument("-o", "--output", required=True)
    netlist_option(summary)
    summary.set_defaults(run=cmd_verify_summary)

    release = commands.add_parser("release-inputs",
                                  help="the libraries that a release configuration names, and their parts")
    release.add_argument("config")
    release.add_argument("--pending", default="signoff/pending")
    release.add_argument("--release", action="store_true", help="also fail on any row of the pending list")
    release.set_defaults(run=cmd_release_inputs)

    merge = commands.add_parser("assemble", help="merge the committed parts into lib/full and the sample's "
                                "libraries of the uses that CI does not rebuild")
    merge.add_argument("--use", default=DEFAULT_USE)
    merge.add_argument("--cells", default="all", help="cells separated by commas, or all built ones")
    merge.add_argument("--parts", default="lib/cells")
    merge.add_argument("-o", "--output", default="lib", help="folder of the sample's libraries; full/ below it")
    netlist_option(merge)
    merge.set_defaults(run=cmd_assemble)

    leftout = commands.add_parser("leftout", help="tables that missed are left out of the library and listed")
    leftout.add_argument("--use", default=DEFAULT_USE)
    leftout.add_argument("--pending", default="signoff/pending")
    leftout.add_argument("--lib", default="build/lib", help="folder of the written libraries")
    netlist_option(leftout)
    leftout.set_defaults(run=cmd_leftout)

    scan = commands.add_parser("scan", help="passfail and slope along one slew axis, to choose a grid")
    scan.add_argument("--cell", default="sky130_fd_sc_hd__dfrtp_4")
    scan.add_argument("--use", default=DEFAULT_USE)
    scan.add_argument("--axis", choices=("clock_slew", "data_slew"), required=True)
    scan.add_argument("--values", required=True, help="slews along the axis, ns")
    scan.add_argument("--fixed", default=None,
                      help="slews on the other axis, ns, separated by commas; by default the smallest and largest "
                           "of its committed grid")
    netlist_option(scan)
    scan.set_defaults(run=cmd_scan)

    closing = commands.add_parser("close", help="one closure round of a cell's constraint grid, in the main job")
    closing.add_argument("--cell", required=True)
    closing.add_argument("--use", default=DEFAULT_USE)
    closing.add_argument("--spent", type=float, default=None, help="core-minutes the part has taken so far")
    closing.add_argument("--last", type=float, default=None, help="core-minutes of its last sweep and verify")
    closing.add_argument("--grids", default=None, help="grids file to grow (default: the package's grids.toml)")
    closing.add_argument("--scans", default=None, help="folder of the scans (default: reports/scans)")
    netlist_option(closing)
    closing.set_defaults(run=cmd_close)

    for name in ("paths", "report"):
        other = commands.add_parser(name, help="not built yet")
        other.add_argument("--use", default=DEFAULT_USE)
        other.add_argument("--design", default=None)
        other.set_defaults(run=cmd_not_built)
    return top


def _keep_top_options(args):
    """Hand the top-level options given away from their defaults to the hints that name another command.
    --workers is left out, because it changes no result."""
    from .store import keep_options
    defaults = parser()
    keep_options({f"--{name.replace('_', '-')}": getattr(args, name) for name in ("kit", "uses", "signoff_config")
                  if getattr(args, name) != defaults.get_default(name)})


class Terminated(KeyboardInterrupt):
    """SIGTERM, which stops a command as Ctrl-C does."""


def _terminate(signum, frame):
    raise Terminated


def main(argv=None):
    args = parser().parse_args(argv)
    args.closing = []
    _keep_top_options(args)
    # only while a command runs, so importing the package leaves SIGTERM alone
    before = signal.signal(signal.SIGTERM, _terminate)
    try:
        if args.workers is not None and args.workers < 1:
            raise UseError(f"--workers {args.workers}: at least one worker is needed")
        return args.run(args)
    except KeyboardInterrupt as stop:
        # a second signal must not break off the stop with a traceback
        signal.signal(signal.SIGINT, signal.SIG_IGN)
        signal.signal(signal.SIGTERM, signal.SIG_IGN)
        from .spice import stop_simulations
        stop_simulations()
        _close(args)
        how = "terminated" if isinstance(stop, Terminated) else "interrupted"
        print(f"olflopwindow: {how}; every deck that finished is in the cache, so the same command goes on "
              "from there", file=sys.stderr, flush=True)
        # the worker threads may still wait on simulations that were just stopped
        os._exit(143 if isinstance(stop, Terminated) else 130)
    except NotBuilt as error:
        print(f"olflopwindow: {error}", file=sys.stderr)
        return 3
    except (KitError, UseError, cellmod.CellError) as error:
        print(f"olflopwindow: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        from .spice import SpiceError
        from .sweep import SweepError
        from .tables import GridError
        from .leftout import LeftOutError
        from .verify import VerifyError
        from .methods.passfail import SearchError
        from .methods.pushout import PushoutError
        from .write import WriteError
        from .models import ModelsError
        from .verify_summary import SummaryError
        from .release import ReleaseError
        from .parts import PartError
        from .digest import DigestError
        if isinstance(error, (SpiceError, SweepError, GridError, netlists.NetlistError, VerifyError,
                              LeftOutError, SearchError, PushoutError, WriteError, ModelsError, SummaryError,
                              ReleaseError, PartError, DigestError)):
            print(f"olflopwindow: {error}", file=sys.stderr)
            return 1
        raise
    finally:
        _close(args)
        signal.signal(signal.SIGTERM, signal.SIG_DFL if before is None else before)


def _close(args):
    while args.closing:
        args.closing.pop()()


if __name__ == "__main__":
    sys.exit(main())
