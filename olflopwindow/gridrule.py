"""The rule that chooses a constraint axis from a scan along it.

A scan runs passfail and slope at dense slews along one axis, the other slew held. An axis holds the
bound between its points when straight-line interpolation between them meets 5% or 2 ps, whichever is
larger, at every scanned slew that it leaves out, for both methods and all four transitions, and with the
other slew held at both ends of its own axis, because a bend can show at one end only. Of the axes that
hold, the rule keeps one with the fewest slews, and among those the one whose worst left-out point uses
the least of its bound. Both ends of the scan are always kept."""

import itertools
import json
from pathlib import Path

import numpy as np

SHARE_PCT = 5.0
FLOOR_PS = 2.0
METHODS = ("passfail", "slope")


class RuleError(Exception):
    pass


def read_scan(path):
    """other slew -> (case, method) -> {slew: value in ps}, from a scan file that `olflopwindow scan` wrote."""
    try:
        data = json.loads(Path(path).read_text())
        axis, rows = data["axis"], data["rows"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RuleError(f"{path}: not a scan file ({error})") from error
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


def worst_share(series, axis):
    """The largest error over its bound at a scanned slew that the axis leaves out, and where it is."""
    axis = sorted(float(x) for x in axis)
    worst, where = 0.0, None
    for key, values in sorted(series.items()):
        missing = [x for x in axis if x not in values]
        if missing:
            raise RuleError(f"{key[0]} {key[1]}: the scan has no value at the axis point {missing[0]:g}")
        for slew, measured in sorted(values.items()):
            if slew in axis or not axis[0] < slew < axis[-1]:
                continue
            read = float(np.interp(slew, axis, [values[x] for x in axis]))
            share = abs(read - measured) / max(SHARE_PCT / 100 * abs(measured), FLOOR_PS)
            if share > worst:
                worst, where = share, (key[0], key[1], slew, read, measured)
    return worst, where


def worst_of(scans, axis):
    """The largest share over the scans of one axis taken at different slews of the other."""
    return max((worst_share(series, axis) for series in scans), key=lambda found: found[0])


def fewest(*scans):
    """The axis the rule keeps, holding on every scan given: (axis, worst share, where)."""
    slews = sorted(next(iter(scans[0].values())))
    inner = slews[1:-1]
    for count in range(len(inner) + 1):
        holding = []
        for chosen in itertools.combinations(inner, count):
            axis = [slews[0], *chosen, slews[-1]]
            share, where = worst_of(scans, axis)
            if share <= 1.0:
                holding.append((share, axis, where))
        if holding:
            share, axis, where = min(holding, key=lambda found: found[0])
            return axis, share, where
    raise RuleError("no axis holds, not even every scanned slew")
