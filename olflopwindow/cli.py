"""The olflopwindow commands."""

import argparse
import sys
from pathlib import Path

from . import cells as cellmod
from .kit import KitError, load_kit
from .uses import UseError, get_use

METHODS = ("slope", "pushout", "passfail")
BUILT_METHODS = ("slope", "passfail")
BUILT_USES = ("cabin",)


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
    use = get_use(kit, name, uses_file)
    if use.name not in BUILT_USES:
        raise NotBuilt(f"use {use.name} is not built yet; built: {', '.join(BUILT_USES)}")
    return use


def _runner(args):
    from .spice import Runner
    from .sweep import progress_line
    return Runner(args.build, workers=args.workers, progress=progress_line(args.command))


def cmd_sweep(args):
    from .summary import write_csv
    from .sweep import characterise, results_path
    from .tables import load_grid
    kit = load_kit(args.kit)
    use = _use(kit, args.use, args.uses)
    methods = _methods(args.methods)
    cells = cellmod.select([c.strip() for c in args.cells.split(",")] if args.cells != "all" else "all")
    runner = _runner(args)
    failed = 0
    for cell in cells:
        grid = load_grid(cell.name, use.name)
        stored = characterise(kit, use, cell, grid, methods, args.build, runner)
        print(f"{cell.name} at {use.name}: {runner.ran} decks run, {runner.cached} from the cache")
        table = write_csv(stored, results_path(args.build, use.name, cell.name).with_suffix(".inputs.csv"))
        print("method    input  setup ps  hold ps  t_pcq ps  t_ccq ps  t_DQ ps   (clock and data slew "
              f"{grid.clock[0]:g} ns)")
        for row in table:
            if row["clock_slew_ns"] == grid.clock[0] and row["data_slew_ns"] == grid.data[0]:
                print(f"{row['method']:9} {row['input']:5} {row['setup_ps']:9.3f} {row['hold_ps']:8.3f} "
                      f"{row['tpcq_ps']:9.3f} {row['tccq_ps']:9.3f} {row['tdq_ps']:8.3f}")
        for record in stored["points"]:
            error = (record.get("slope") or {}).get("error")
            if error:
                failed += 1
                print(f"slope: {error}", file=sys.stderr)
    if failed:
        print(f"olflopwindow: {failed} slope points have no value, so their tables will be left out",
              file=sys.stderr)
        return 0 if args.keep_going else 1
    return 0


def cmd_verify(args):
    from .verify import verify_use
    kit = load_kit(args.kit)
    use = _use(kit, args.use, args.uses)
    checks = tuple(c.strip() for c in args.checks.split(","))
    for check in checks:
        if check not in ("offsets", "slews", "definition"):
            raise UseError(f"unknown check {check}; the checks are offsets, slews and definition")
    runner = _runner(args)
    return verify_use(kit, use, args.build, runner, args.report, checks)


def cmd_liberty(args):
    from .write import write_use
    kit = load_kit(args.kit)
    use = _use(kit, args.use, args.uses)
    for path in write_use(kit, use, args.build, Path(args.output)):
        print(f"wrote {path}")
    return 0


def cmd_scan(args):
    from .sweep import scan_axis
    kit = load_kit(args.kit)
    use = _use(kit, args.use, args.uses)
    cell = cellmod.select([args.cell])[0]
    values = [float(v) for v in args.values.split(",")]
    scan_axis(kit, use, cell, args.axis, values, args.fixed, args.build, _runner(args))
    return 0


def cmd_not_built(args):
    raise NotBuilt(f"command {args.command} is not built yet")


def parser():
    top = argparse.ArgumentParser(prog="olflopwindow", description=__doc__)
    top.add_argument("--kit", default="sky130")
    top.add_argument("--build", default="build")
    top.add_argument("--uses", default=None, help="TOML file of more uses")
    top.add_argument("--workers", type=int, default=None)
    commands = top.add_subparsers(dest="command", required=True)

    sweep = commands.add_parser("sweep", help="run the simulations of cells at a use")
    sweep.add_argument("--cells", default="sky130_fd_sc_hd__dfrtp_4")
    sweep.add_argument("--use", default="cabin")
    sweep.add_argument("--methods", default="slope,passfail")
    sweep.add_argument("--keep-going", action="store_true",
                       help="exit 0 when slope points have no value; their tables are left out")
    sweep.set_defaults(run=cmd_sweep)

    verify = commands.add_parser("verify", help="accuracy and definition checks on the swept results")
    verify.add_argument("--use", default="cabin")
    verify.add_argument("--report", default=None, help="also write the findings to this file")
    verify.add_argument("--checks", default="offsets,slews,definition")
    verify.set_defaults(run=cmd_verify)

    liberty = commands.add_parser("liberty", help="write one library per method")
    liberty.add_argument("--use", default="cabin")
    liberty.add_argument("-o", "--output", default="build/lib")
    liberty.set_defaults(run=cmd_liberty)

    scan = commands.add_parser("scan", help="passfail and slope along one slew axis, to choose a grid")
    scan.add_argument("--cell", default="sky130_fd_sc_hd__dfrtp_4")
    scan.add_argument("--use", default="cabin")
    scan.add_argument("--axis", choices=("clock_slew", "data_slew"), required=True)
    scan.add_argument("--values", required=True, help="slews along the axis, ns")
    scan.add_argument("--fixed", type=float, default=0.01, help="slew on the other axis, ns")
    scan.set_defaults(run=cmd_scan)

    for name in ("paths", "report"):
        other = commands.add_parser(name, help="not built yet")
        other.add_argument("--use", default="cabin")
        other.add_argument("--design", default=None)
        other.set_defaults(run=cmd_not_built)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.run(args)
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
        if isinstance(error, (SpiceError, SweepError, GridError)):
            print(f"olflopwindow: {error}", file=sys.stderr)
            return 1
        raise


if __name__ == "__main__":
    sys.exit(main())
