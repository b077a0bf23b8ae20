"""One closure round of a cell's constraint grid at a use, planned from the last verify run and the scans."""

import fcntl
import json
import math
import re
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import gridrule, netlists
from .store import summary_path, write_atomic
from .tables import GRIDS, load_grid

MAX_ROUNDS = 2
# a part must run within 90 minutes on 2 cores
BUDGET_CORE_MINUTES = 180.0
SCANS = Path(__file__).resolve().parent.parent / "reports" / "scans"
AXES = ("clock_slew", "data_slew")
_PLACE = re.compile(r" at ([0-9.eE+-]+)/([0-9.eE+-]+) ns$")


class ClosureError(Exception):
    pass


@dataclass
class Miss:
    method: str
    timing_type: str
    table: str
    clock: float
    data: float
    error: float
    limit: float


@dataclass
class Addition:
    axis: str
    slew: float
    interval: list
    scan_error_ps: float
    other_error_ps: float
    miss: str


def constraint_misses(summary, cell):
    """The unseen-slew misses of one cell's constraint tables: (misses between grid points with a measured
    error, misses where a method gave no value). A point without a value is that method's failure, so its
    table is left out at once and its slews never grow the grid."""
    between, without = [], []
    for found in summary.get("misses", []):
        if found.get("check") != "slews" or found.get("cell") != cell.name:
            continue
        if not str(found.get("timing_type", "")).startswith(("setup_", "hold_")):
            continue
        place = _PLACE.search(str(found.get("item", "")))
        if place is None:
            raise ClosureError(f"the miss {found.get('item')!r} names no point between grid points")
        try:
            miss = Miss(found["method"], found["timing_type"], found["table"], float(place.group(1)),
                        float(place.group(2)), float(found["measured"]), float(found["limit"]))
        except (KeyError, TypeError, ValueError) as error:
            raise ClosureError(f"the miss {found.get('item')!r} is garbled ({error})") from error
        (between if math.isfinite(miss.error) else without).append(miss)
    return between, without


def interval_of(axis, slew):
    """Index of the interval of the axis that holds slew; a slew outside the axis or on a point fails."""
    axis = [float(x) for x in axis]
    for k, (low, high) in enumerate(zip(axis, axis[1:])):
        if low < slew < high:
            return k
    raise ClosureError(f"{slew:g} ns lies in no interval of {axis}")


def scan_error(ends, axis, k):
    """The worst straight-line error of interval k of the axis over every table and end of a scan, in ps;
    infinite for an interval with no scanned slew inside."""
    try:
        return gridrule.interval_errors(ends, axis)[k].error
    except gridrule.RuleError as error:
        raise ClosureError(str(error)) from error


def scanned_inside(ends, low, high):
    return sorted({slew for series in ends.values() for values in series.values() for slew in values
                   if low < slew < high})


def added_slew(ends, low, high, near):
    """The slew that a grown interval takes: the base slew inside it nearest the check slew, or the scan's
    own slew inside it where no base slew lies there."""
    scanned = scanned_inside(ends, low, high)
    base = [s for s in scanned if any(abs(s - b) <= gridrule.TOLERANCE_NS for b in gridrule.BASE_SLEWS)]
    pool = base or scanned
    if not pool:
        raise ClosureError(f"the scan has no slew between {low:g} and {high:g} ns to add")
    return min(pool, key=lambda s: (abs(s - near), s))


def plan(grid, misses, scans):
    """(the slews a round adds, the misses it cannot close). A missed cell grows on the axis whose scan error
    there is the larger, or on both on a tie, among the axes whose interval holds a scanned slew to add."""
    axes = {"clock_slew": list(grid.clock), "data_slew": list(grid.data)}
    wanted, stuck = {}, []
    for miss in misses:
        place = {"clock_slew": miss.clock, "data_slew": miss.data}
        errors = {}
        for axis in AXES:
            k = interval_of(axes[axis], place[axis])
            low, high = axes[axis][k], axes[axis][k + 1]
            if scanned_inside(scans[axis], low, high):
                errors[axis] = (scan_error(scans[axis], axes[axis], k), low, high)
        if not errors:
            stuck.append(miss)
            continue
        largest = max(error for error, _low, _high in errors.values())
        for axis, (error, low, high) in errors.items():
            if not math.isclose(error, largest, rel_tol=0, abs_tol=1e-9):
                continue
            others = [found[0] for name, found in errors.items() if name != axis]
            slew = added_slew(scans[axis], low, high, place[axis])
            label = f"{miss.method} {miss.timing_type} {miss.table} at {miss.clock:g}/{miss.data:g} ns"
            wanted.setdefault((axis, slew), Addition(axis, slew, [low, high], error,
                                                     others[0] if others else None, label))
    return sorted(wanted.values(), key=lambda a: (a.axis, a.slew)), stuck


def room(spent, last, budget=BUDGET_CORE_MINUTES):
    """A round fits when what the part has spent so far and another pass as costly as the last one stay
    within the budget, both in core-minutes."""
    for name, value in (("spent", spent), ("last", last)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ClosureError(f"the {name} core time {value!r} is not a positive number of minutes")
    return spent + last <= budget


def record_path(build, cell, use, kind):
    return Path(build) / "closure" / f"{cell.name}.{use}{netlists.suffix(kind)}.json"


def read_record(path):
    if not Path(path).is_file():
        return {"rounds": []}
    try:
        record = json.loads(Path(path).read_text())
        rounds = record["rounds"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ClosureError(f"{path}: not a closure record ({error})") from error
    if not isinstance(rounds, list):
        raise ClosureError(f"{path}: its rounds are not a list")
    return record


def grow(text, cell, use, axis, values):
    """grids.toml with one constraint axis of a cell and use replaced, every other line kept."""
    header = f"[{cell}.{use}.constraint]"
    lines = text.splitlines(keepends=True)
    try:
        start = next(k for k, line in enumerate(lines) if line.strip() == header)
    except StopIteration:
        raise ClosureError(f"the grids have no section {header}") from None
    for k in range(start + 1, len(lines)):
        if lines[k].startswith("["):
            break
        if lines[k].split("=")[0].strip() == axis:
            lines[k] = f"{axis} = [{', '.join(repr(float(v)) for v in values)}]\n"
            return "".join(lines)
    raise ClosureError(f"the section {header} has no {axis}")


def close(build, cell, use, kind=netlists.DEFAULT, spent=None, last=None, grids=GRIDS, scans_dir=SCANS,
          budget=BUDGET_CORE_MINUTES):
    """Plan and apply one round; returns (the additions, the misses that no round can close, why no round
    ran or None). A miss cannot be closed where a method gave no value, or where neither axis has a scanned
    slew left inside the missed cell."""
    path = summary_path(build, use.name, kind)
    try:
        summary = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ClosureError(f"{path}: no verify summary to close from ({error})") from error
    if cell.name not in summary.get("results", {}):
        raise ClosureError(f"{path}: the last verify did not judge {cell.name}")
    if set(summary.get("checks", [])) != {"offsets", "slews", "definition"}:
        raise ClosureError(f"{path}: the last verify did not run every check")
    between, without = constraint_misses(summary, cell)
    record_file = record_path(build, cell, use.name, kind)
    record = read_record(record_file)
    if not between:
        return [], without, "no table missed between grid points"
    if len(record["rounds"]) >= MAX_ROUNDS:
        return [], without, f"{MAX_ROUNDS} rounds ran already, so the tables that still miss are left out"
    if spent is None or last is None:
        raise ClosureError("a round needs the core time spent so far and that of the last pass")
    if not room(spent, last, budget):
        return [], without, (f"no room: {spent:.1f} core-minutes spent and {last:.1f} for another pass exceed "
                             f"{budget:g}, so the tables that still miss are left out")

    scans = {}
    for axis in AXES:
        scan = Path(scans_dir) / f"{cell.name}.{use.name}.{axis}.json"
        try:
            scans[axis] = gridrule.read_scan(scan)
        except gridrule.RuleError as error:
            raise ClosureError(str(error)) from error
    # main jobs of other cells may grow the same file beside this one
    with open(Path(grids).with_name(Path(grids).name + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        grid = load_grid(cell.name, use.name, grids)
        additions, stuck = plan(grid, between, scans)
        if not additions:
            return [], without + stuck, "no missed cell has a scanned slew left inside it"
        text = Path(grids).read_text()
        axes = {"clock_slew": list(grid.clock), "data_slew": list(grid.data)}
        for axis in AXES:
            grown = sorted(set(axes[axis]) | {a.slew for a in additions if a.axis == axis})
            if grown != axes[axis]:
                text = grow(text, cell.name, use.name, axis, grown)
        write_atomic(Path(grids), text)
    record["rounds"].append({"round": len(record["rounds"]) + 1, "spent_core_minutes": spent,
                             "last_core_minutes": last, "added": [asdict(a) for a in additions],
                             "misses": [asdict(m) for m in between]})
    write_atomic(record_file, json.dumps(record, indent=1))
    return additions, without + stuck, None
