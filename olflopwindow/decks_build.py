"""Constraint decks for one cell, use and chunk of runs."""

from dataclasses import dataclass
from pathlib import Path

from . import cells as cellmod
from .spice import render

# transition cases: kind 0 tests setup (D moves before the edge), kind 1 hold (D moves after it)
CASES = {
    "DR-QR": {"kind": 0, "d0": 0, "timing_type": "setup", "table": "rise_constraint", "input": 1},
    "DF-QF": {"kind": 0, "d0": 1, "timing_type": "setup", "table": "fall_constraint", "input": 0},
    "DR-QF": {"kind": 1, "d0": 1, "timing_type": "hold", "table": "rise_constraint", "input": 0},
    "DF-QR": {"kind": 1, "d0": 0, "timing_type": "hold", "table": "fall_constraint", "input": 1},
}
CASE_ORDER = list(CASES)

RAMP = 1 / 0.6          # full ramp over the 20 to 80% slew
PRIME_SLEW_PS = 10.0
SETTLE_PS = 1000.0
TSTEP = "5p"
QLOAD_PF = 0.005
RESOLUTION_PS = 0.1
NUDGE_PS = 0.03
COARSE_STEP_PS = 50.0
SEEDED_STEP_PS = 8.0
MAX_SEARCH_RUNS = 48

PER_RUN = ("x cr dr d0 d1 d2 kind tc t1 t2 stop tci tcf t1i t1f t2i t2f stops tw tend tcq xm qpre qend "
           "ncross exc cap valid").split()


@dataclass(frozen=True)
class Point:
    """One search or run: a transition case at a clock and data slew (ns), and an offset (ps).

    A search with a bracket (top, bottom) starts there instead of at the relaxed offset.
    """

    case: str
    clock_slew: float
    data_slew: float
    offset: float = 0.0
    bracket: tuple = None


def netlist_file(kit, cell, build):
    """The kit's subcircuit in a file of its own, named as the run folders see it."""
    path = Path(build) / "netlists" / f"{cell.name}.spice"
    text = kit.subckt(cell.name) + "\n"
    if not path.is_file() or path.read_text() != text:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    # run folders sit at build/runs/workerN, and a relative path keeps the deck hash the same in a copy
    return f"../../netlists/{cell.name}.spice"


def _ports(kit, cell):
    head = kit.subckt(cell.name).splitlines()[0].split()
    return head[2:]


def _vector(name, values):
    # ngspice takes a vector of length one for a scalar, which cannot be indexed
    lines = [f"let {name} = vector({max(len(values), 2)})"]
    lines += [f"let {name}[{i}] = {value:.9g}" for i, value in enumerate(values)]
    return lines


def _setup(use, points, with_offsets):
    lines = ["let runs = 0", "let tp = 600", f"let settle = {SETTLE_PS:g}",
             f"let vdd = {use.vdd:.6g}", f"let vh = {use.vdd / 2:.6g}"]
    lines += [f"let {name} = 0" for name in PER_RUN + ["bracket"]]
    lines += [f"let {'nlist' if with_offsets else 'nsearch'} = {len(points)}"]
    lines += _vector("s_cr", [p.clock_slew * 1000 * RAMP for p in points])
    lines += _vector("s_dr", [p.data_slew * 1000 * RAMP for p in points])
    lines += _vector("s_d0", [CASES[p.case]["d0"] for p in points])
    lines += _vector("s_kind", [CASES[p.case]["kind"] for p in points])
    lines += _vector("s_case", [CASE_ORDER.index(p.case) for p in points])
    if with_offsets:
        lines += _vector("s_x", [p.offset for p in points])
    else:
        lines += _vector("prev", [-1e9] * len(CASES))
        lines += _vector("s_top", [p.bracket[0] if p.bracket else -1e9 for p in points])
        lines += _vector("s_bottom", [p.bracket[1] if p.bracket else -1e9 for p in points])
    return "\n".join(lines)


def constraint_deck(kit, use, cell, build, points, search, title):
    """A search deck (passfail bisection per point) or a list deck (one run per point)."""
    ports = _ports(kit, cell)
    inst, sources = cellmod.instance(cell, ports)
    run = render("run.sp", {"tstep": TSTEP})
    run = "\n".join("  " + line if line.strip() else line for line in run.splitlines())
    values = {"setup": _setup(use, points, not search), "run": run}
    if search:
        values.update(resolution=RESOLUTION_PS, nudge=NUDGE_PS, coarse_step=COARSE_STEP_PS,
                      seeded_step=SEEDED_STEP_PS, max_runs=MAX_SEARCH_RUNS)
    control = render("search.sp" if search else "list.sp", values)
    return render("constraint.sp", {
        "title": title, "models_lib": kit.models_lib, "process": use.process,
        "netlist": netlist_file(kit, cell, build), "temperature": f"{use.temperature:g}",
        "vdd": f"{use.vdd:.6g}", "prime_ramp": f"{PRIME_SLEW_PS * RAMP:.6g}",
        "side_sources": sources, "instance": inst, "qload": f"{QLOAD_PF * 1e3:g}f",
        "control": control})
