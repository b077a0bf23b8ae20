"""The rule that chooses both constraint axes of a cell and use together, from a scan along each axis at the
ten base slews and the middle of every pair of neighbours. A pair of axes holds when, in every table, the
worst straight-line errors of any clock interval and any data interval add up to no more than 5% of the
smaller measured value or 2 ps, and of the pairs that hold the rule keeps the fewest points, then the least
share of the bound."""

import argparse
import itertools
import json
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

SHARE_PCT = 5.0
FLOOR_PS = 2.0
METHODS = ("passfail", "slope")
BASE_SLEWS = [0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5]
MIDDLE_SLEWS = [round((low + high) / 2, 6) for low, high in zip(BASE_SLEWS, BASE_SLEWS[1:])]
SCAN_ENDS = (BASE_SLEWS[0], BASE_SLEWS[-1])
TOLERANCE_NS = 1e-6


class RuleError(Exception):
    pass


class Worst(NamedTuple):
    """The worst straight-line error in one interval of an axis."""
    error: float            # ps, infinite where no scanned slew lies inside
    measured: float | None  # ps, at the slew of the error
    case: str
    method: str
    slew: float | None      # ns, along the scan
    end: float | None       # ns, the other slew of the scan line


class Where(NamedTuple):
    """Where the largest sum of a pair of axes lies."""
    clock: tuple            # (low, high) ns of the clock interval
    data: tuple
    clock_worst: Worst
    data_worst: Worst
    bound: float            # ps

    @property
    def total(self):
        return self.clock_worst.error + self.data_worst.error


def _at(path):
    return f"{path}: " if path else ""


def read_scan(path, axis=None):
    """other slew -> (case, method) -> {slew: value in ps}, from a scan file that `olflopwindow scan` wrote."""
    try:
        data = json.loads(Path(path).read_text())
        found, rows = data["axis"], data["rows"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RuleError(f"{path}: not a scan file ({error})") from error
    if axis is not None and found != axis:
        raise RuleError(f"{path}: a scan along {found}, where one along {axis} is needed")
    axis = found
    other = "data_slew" if axis == "clock_slew" else "clock_slew"
    ends = {}
    for row in rows:
        try:
            end, slew = float(row[other]), float(row[axis])
        except (KeyError, TypeError, ValueError) as error:
            raise RuleError(f"{path}: a row does not give both slews ({error})") from error
        for method in METHODS:
            value = row.get(method)
            if value is None:
                raise RuleError(f"{path}: {row.get('case')} at {axis} {slew:g}, {other} {end:g} has no {method} "
                                f"value ({row.get(method + '_error') or 'no reason given'})")
            if not all(math.isfinite(number) for number in (end, slew, float(value))):
                raise RuleError(f"{path}: {row.get('case')} at {axis} {slew:g}, {other} {end:g} has a {method} "
                                f"value or slew that is not finite")
            ends.setdefault(end, {}).setdefault((row["case"], method), {})[slew] = float(value)
    if not ends:
        raise RuleError(f"{path}: no rows")
    slews = {tuple(sorted(values)) for series in ends.values() for values in series.values()}
    if len(slews) != 1:
        raise RuleError(f"{path}: the cases or ends were scanned at different slews")
    return ends


def both_ends(ends, other_axis, path=""):
    """The series at the smallest and the largest slew of the other axis; a scan without either fails."""
    wanted = (min(other_axis), max(other_axis))
    missing = [end for end in wanted if end not in ends]
    if missing:
        raise RuleError(f"{path}: the scan has no rows with the other slew at {missing[0]:g} ns, an end of its axis")
    return [ends[end] for end in wanted]


def check_slews(ends, path=""):
    """The scan's two lines, at 0.01 and 1.5 ns of the other slew, once they hold every base and middle slew."""
    lines = both_ends(ends, SCAN_ENDS, path)
    if not all(lines):
        raise RuleError(f"{_at(path)}a line of the scan holds no tables")
    scanned = sorted(next(iter(lines[0].values())))
    for wanted in sorted(BASE_SLEWS + MIDDLE_SLEWS):
        if not any(abs(slew - wanted) <= TOLERANCE_NS for slew in scanned):
            kind = "base" if wanted in BASE_SLEWS else "middle"
            raise RuleError(f"{_at(path)}the scan has no {kind} slew {wanted:g} ns")
    tables = [set(line) for line in lines]
    if tables[0] != tables[1]:
        case, method = sorted(tables[0] ^ tables[1])[0]
        raise RuleError(f"{_at(path)}{case} {method} is not scanned at both ends")
    return lines


class _Scan:
    """One axis's scan as values[table, line, slew], with the two lines at the scan's ends."""

    def __init__(self, ends, path=""):
        lines = check_slews(ends, path)
        self.path = path
        self.tables = sorted(lines[0])
        slews = sorted(lines[0][self.tables[0]])
        self.slews = np.array(slews)
        self.values = np.array([[[line[table][slew] for slew in slews] for line in lines] for table in self.tables])

    def indices(self, axis):
        """Positions of the axis points among the scanned slews."""
        try:
            axis = [float(point) for point in axis]
        except (TypeError, ValueError) as error:
            raise RuleError(f"{_at(self.path)}axis {axis}: {error}") from error
        if len(axis) < 2 or any(high <= low for low, high in zip(axis, axis[1:])):
            raise RuleError(f"{_at(self.path)}axis {axis} is not strictly increasing with two points or more")
        if abs(axis[0] - SCAN_ENDS[0]) > TOLERANCE_NS or abs(axis[-1] - SCAN_ENDS[1]) > TOLERANCE_NS:
            raise RuleError(f"{_at(self.path)}axis {axis} does not run from {SCAN_ENDS[0]:g} to {SCAN_ENDS[1]:g} ns")
        found = []
        for point in axis:
            near = np.flatnonzero(np.abs(self.slews - point) <= TOLERANCE_NS)
            if not near.size:
                raise RuleError(f"{_at(self.path)}the scan has no slew at the axis point {point:g} ns")
            found.append(int(near[0]))
        return found

    def errors(self, intervals):
        """error, measured, slew and end as arrays [table, interval], for intervals given as scan positions."""
        shape = (len(self.tables), len(intervals))
        error = np.full(shape, np.inf)
        measured, slew, end = np.full(shape, np.nan), np.full(shape, np.nan), np.full(shape, np.nan)
        rows = np.arange(len(self.tables))
        for column, (low, high) in enumerate(intervals):
            if high - low < 2:
                continue
            inside = self.values[:, :, low + 1:high]
            start, stop = self.values[:, :, low, None], self.values[:, :, high, None]
            along = (self.slews[low + 1:high] - self.slews[low]) / (self.slews[high] - self.slews[low])
            off = np.abs(start + (stop - start) * along - inside).reshape(len(self.tables), -1)

            # first worst in the order of lines, then slews
            pick = off.argmax(axis=1)
            line, position = np.divmod(pick, high - low - 1)
            error[:, column] = off[rows, pick]
            measured[:, column] = inside.reshape(len(self.tables), -1)[rows, pick]
            slew[:, column] = self.slews[low + 1 + position]
            end[:, column] = np.array(SCAN_ENDS)[line]
        return error, measured, slew, end

    def worst(self, arrays, table, column):
        error, measured, slew, end = (float(array[table, column]) for array in arrays)
        case, method = self.tables[table]
        if math.isinf(error):
            return Worst(error, None, case, method, None, None)
        return Worst(error, measured, case, method, slew, end)


def _intervals(positions):
    return list(zip(positions, positions[1:]))


def table_errors(scan_ends, axis):
    """(case, method) -> a Worst per interval of the axis, over both scan lines."""
    scan = _Scan(scan_ends)
    arrays = scan.errors(_intervals(scan.indices(axis)))
    return {scan.tables[table]: [scan.worst(arrays, table, column) for column in range(arrays[0].shape[1])]
            for table in range(len(scan.tables))}


def interval_errors(scan_ends, axis):
    """A Worst per interval of the axis, the largest over every table and both scan lines."""
    scan = _Scan(scan_ends)
    arrays = scan.errors(_intervals(scan.indices(axis)))
    tables = arrays[0].argmax(axis=0)
    return [scan.worst(arrays, int(table), column) for column, table in enumerate(tables)]


def _shares(clock_arrays, data_arrays):
    """share[table, clock interval, data interval] of the bound, and the bound in ps."""
    clock_error, clock_measured = clock_arrays[:2]
    data_error, data_measured = data_arrays[:2]
    total = clock_error[:, :, None] + data_error[:, None, :]

    # The bound takes the size of the measured values, because passfail setup goes negative at large clock
    # slews. An interval with nothing inside has no measured value, and fmin and fmax pass over it.
    smaller = np.fmin(np.abs(clock_measured)[:, :, None], np.abs(data_measured)[:, None, :])
    bound = np.fmax(SHARE_PCT / 100 * smaller, FLOOR_PS)
    return total / bound, bound


def _same_tables(clock, data):
    if clock.tables != data.tables:
        case, method = sorted(set(clock.tables) ^ set(data.tables))[0]
        raise RuleError(f"{case} {method} is in one scan and not the other")


def _base_cells(clock, data):
    """share[table, k, l] of the finest grid of base slews, and the base slews' scan positions on each axis."""
    clock_base, data_base = clock.indices(BASE_SLEWS), data.indices(BASE_SLEWS)
    shares = _shares(clock.errors(_intervals(clock_base)), data.errors(_intervals(data_base)))[0]
    return shares, clock_base, data_base


def _allowed(base, clock_intervals, data_intervals):
    """allowed[table, i, j]: 1, or more where the finest grid of base slews misses inside the cell.

    Two neighbouring base slews are the finest interval that an axis of base slews can have, so where the
    grid of every base slew misses, no pair of axes can meet the bound. Such a cell may then use as much of
    the bound as its worst base cell does, and the unseen-slew check and the closure judge it."""
    shares, clock_base, data_base = base

    def inside(positions, interval):
        low, high = interval
        return [k for k in range(len(positions) - 1) if positions[k] >= low and positions[k + 1] <= high]

    rows = [inside(clock_base, interval) for interval in clock_intervals]
    columns = [inside(data_base, interval) for interval in data_intervals]
    allowed = np.ones((shares.shape[0], len(rows), len(columns)))
    for i, ks in enumerate(rows):
        for j, ls in enumerate(columns):
            if ks and ls:
                allowed[:, i, j] = np.maximum(1.0, shares[:, ks][:, :, ls].max(axis=(1, 2)))
    return allowed


def _judge(clock, data, clock_axis, data_axis, tolerate=False):
    _same_tables(clock, data)
    clock_positions, data_positions = clock.indices(clock_axis), data.indices(data_axis)
    clock_arrays = clock.errors(_intervals(clock_positions))
    data_arrays = data.errors(_intervals(data_positions))
    shares, bounds = _shares(clock_arrays, data_arrays)
    if tolerate:
        shares = shares / _allowed(_base_cells(clock, data), _intervals(clock_positions),
                                   _intervals(data_positions))

    table, i, j = np.unravel_index(int(np.argmax(shares)), shares.shape)
    where = Where((float(clock.slews[clock_positions[i]]), float(clock.slews[clock_positions[i + 1]])),
                  (float(data.slews[data_positions[j]]), float(data.slews[data_positions[j + 1]])),
                  clock.worst(clock_arrays, table, i), data.worst(data_arrays, table, j),
                  float(bounds[table, i, j]))
    return float(shares[table, i, j]), where


def judge(clock_ends, data_ends, clock_axis, data_axis, tolerate=False):
    """(share, Where) of a pair of axes on the scans along the clock and the data slew; share <= 1 holds.
    With tolerate, a cell where the grid of every base slew misses too is judged against that grid's share
    there, as the rule judges it."""
    return _judge(_Scan(clock_ends), _Scan(data_ends), clock_axis, data_axis, tolerate)


def tolerated(clock_ends, data_ends, clock_axis, data_axis):
    """The cells of a pair that miss the bound where the grid of every base slew misses too, each as
    (case, method, clock interval, data interval, share of the bound), largest share first."""
    clock, data = _Scan(clock_ends), _Scan(data_ends)
    _same_tables(clock, data)
    clock_positions, data_positions = clock.indices(clock_axis), data.indices(data_axis)
    shares = _shares(clock.errors(_intervals(clock_positions)), data.errors(_intervals(data_positions)))[0]
    found = []
    for table, i, j in np.argwhere(shares > 1.0):
        found.append((*clock.tables[table],
                      (float(clock.slews[clock_positions[i]]), float(clock.slews[clock_positions[i + 1]])),
                      (float(data.slews[data_positions[j]]), float(data.slews[data_positions[j + 1]])),
                      float(shares[table, i, j])))
    return sorted(found, key=lambda cell: -cell[-1])


def _candidates():
    """Every axis of base slews with both ends, fewest points first, and its intervals as a mask over
    every pair of base slews."""
    inner = range(1, len(BASE_SLEWS) - 1)
    pairs = list(itertools.combinations(range(len(BASE_SLEWS)), 2))
    column = {pair: k for k, pair in enumerate(pairs)}
    axes, masks = [], []
    for count in range(len(inner) + 1):
        for chosen in itertools.combinations(inner, count):
            points = [0, *chosen, len(BASE_SLEWS) - 1]
            mask = np.zeros(len(pairs), bool)
            mask[[column[pair] for pair in _intervals(points)]] = True
            axes.append(points)
            masks.append(mask)
    return axes, np.array(masks), pairs


def _best(clock, data):
    _same_tables(clock, data)
    axes, masks, pairs = _candidates()
    clock_base, data_base = clock.indices(BASE_SLEWS), data.indices(BASE_SLEWS)
    clock_arrays = clock.errors([(clock_base[low], clock_base[high]) for low, high in pairs])
    data_arrays = data.errors([(data_base[low], data_base[high]) for low, high in pairs])

    # largest share of each pair of axes, through each clock axis against every data interval
    allowed = _allowed(_base_cells(clock, data), [(clock_base[low], clock_base[high]) for low, high in pairs],
                       [(data_base[low], data_base[high]) for low, high in pairs])
    shares = (_shares(clock_arrays, data_arrays)[0] / allowed).max(axis=0)
    by_clock = np.where(masks[:, :, None], shares[None], -np.inf).max(axis=1)
    by_pair = np.where(masks[None], by_clock[:, None, :], -np.inf).max(axis=2)

    sizes = masks.sum(axis=1) + 1
    points = sizes[:, None] * sizes[None, :]
    holding = by_pair <= 1.0
    if not holding.any():
        share, where = _judge(clock, data, BASE_SLEWS, BASE_SLEWS, tolerate=True)
        raise RuleError(f"no pair of axes holds, not even every base slew on both: {share:.3f} of the bound, "
                        f"{describe(where)}")
    fewest = points[holding].min()
    least = np.where(holding & (points == fewest), by_pair, np.inf)
    i, j = np.unravel_index(int(np.argmin(least)), least.shape)
    clock_axis = [BASE_SLEWS[k] for k in axes[i]]
    data_axis = [BASE_SLEWS[k] for k in axes[j]]
    share, where = _judge(clock, data, clock_axis, data_axis, tolerate=True)
    return clock_axis, data_axis, share, where


def best_pair(clock_ends, data_ends):
    """(clock axis, data axis, share, Where) that the rule keeps on the scans along each slew."""
    return _best(_Scan(clock_ends), _Scan(data_ends))


def choose(clock_scan_path, data_scan_path):
    """best_pair on the scan files along the clock and the data slew."""
    clock = _Scan(read_scan(clock_scan_path, "clock_slew"), clock_scan_path)
    data = _Scan(read_scan(data_scan_path, "data_slew"), data_scan_path)
    return _best(clock, data)


def judge_files(clock_scan_path, data_scan_path, clock_axis, data_axis, tolerate=True):
    """judge on the scan files along the clock and the data slew, as the rule judges by default."""
    clock = _Scan(read_scan(clock_scan_path, "clock_slew"), clock_scan_path)
    data = _Scan(read_scan(data_scan_path, "data_slew"), data_scan_path)
    return _judge(clock, data, clock_axis, data_axis, tolerate)


def _side(name, interval, worst):
    text = f"{name} {interval[0]:g}-{interval[1]:g} ns "
    if worst.slew is None:
        return text + "has no scanned slew inside"
    other = "data" if name == "clock" else "clock"
    return (text + f"{worst.error:.3f} ps at {worst.slew:g} ns with {other} {worst.end:g} ns "
            f"(measured {worst.measured:.2f} ps)")


def describe(where):
    worst = where.clock_worst
    return (f"{worst.case} {worst.method}: {_side('clock', where.clock, where.clock_worst)}, "
            f"{_side('data', where.data, where.data_worst)}, sum {where.total:.3f} ps against {where.bound:.3f} ps")


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(1, f"{self.prog}: {message}\n")


def _axis(text):
    try:
        return [float(point) for point in text.split(",")]
    except ValueError as error:
        raise RuleError(f"axis {text}: {error}") from error


def main(argv=None):
    parser = _Parser(prog="python -m olflopwindow.gridrule",
                     description="Choose the constraint axes of a cell and use from its scans, or judge a pair. "
                                 "Exit 4 when a pair given with --axes misses the bound, 1 on an error.")
    parser.add_argument("cell")
    parser.add_argument("use")
    parser.add_argument("--scans", type=Path, default=Path("reports/scans"), help="folder of the scan files")
    parser.add_argument("--axes", nargs=2, metavar=("CLOCK", "DATA"), help="slews of each axis in ns, "
                        "separated by commas")
    args = parser.parse_args(argv)

    clock_path, data_path = (args.scans / f"{args.cell}.{args.use}.{axis}.json" for axis in ("clock_slew", "data_slew"))
    try:
        if args.axes:
            clock_axis, data_axis = (_axis(text) for text in args.axes)
            share, where = judge_files(clock_path, data_path, clock_axis, data_axis)
        else:
            clock_axis, data_axis, share, where = choose(clock_path, data_path)
    except RuleError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    verdict = "holds" if share <= 1.0 else "misses"
    print(f"{args.cell} {args.use}, {'given' if args.axes else 'chosen'} pair {verdict}")
    print(f"clock slew  {', '.join(f'{point:g}' for point in clock_axis)} ns ({len(clock_axis)})")
    print(f"data slew   {', '.join(f'{point:g}' for point in data_axis)} ns ({len(data_axis)})")
    print(f"points      {len(clock_axis) * len(data_axis)}")
    print(f"share       {share:.3f}")
    print(f"worst sum   {describe(where)}")
    cells = tolerated(read_scan(clock_path, "clock_slew"), read_scan(data_path, "data_slew"), clock_axis, data_axis)
    if cells:
        case, method, clock, data, most = cells[0]
        print(f"over bound  {len(cells)} cells where every base slew misses too, most {most:.3f} of the bound "
              f"({case} {method}, clock {clock[0]:g}-{clock[1]:g} ns, data {data[0]:g}-{data[1]:g} ns)")
    return 0 if share <= 1.0 else 4


if __name__ == "__main__":
    sys.exit(main())
