"""Pushout: setup (or hold) where t_CQ has grown to 1.10 times its value at the relaxed offset."""

import math

import numpy as np
from scipy.interpolate import PchipInterpolator

PUSHOUT = 1.10
RESOLUTION_PS = 0.5
# the two runs of a round sit this far either side of the interpolated crossing, so that a round whose
# runs straddle the target ends the search with a bracket under RESOLUTION_PS
HALF_PAIR_PS = 0.24
MAX_ROUNDS = 12


class PushoutError(Exception):
    pass


def reference(record):
    """t_CQ at the relaxed offset itself, the search's first run; never the least or the last t_CQ."""
    value = record.get("relaxed_tcq")
    if value is None or not math.isfinite(value) or value <= 0:
        raise PushoutError(f"no t_CQ at the relaxed offset to take the reference from: {value!r}")
    return float(value)


def target(reference_ps):
    return PUSHOUT * reference_ps


def bracket(samples, failing, goal):
    """(beyond, within): the sample nearest t_0 from the failing side whose t_CQ is at or past the goal
    (a failed capture counts as beyond, so the failing bound is the first), and the next one, whose t_CQ
    is under it. samples maps offset -> t_CQ of passing runs; offsets at or below failing are ignored."""
    beyond = (failing, math.inf)
    for offset, tcq in sorted(samples.items()):
        if offset <= failing:
            continue
        if tcq < goal:
            return beyond, (offset, tcq)
        beyond = (offset, tcq)
    raise PushoutError(f"no passing run has t_CQ under the target {goal:.3f} ps")


def crossing(beyond, within, goal):
    """The offset where t_CQ reaches the goal, linear between the two ends of a bracket; the within end
    where the other is a failed capture."""
    (x0, t0), (x1, t1) = beyond, within
    if not math.isfinite(t0):
        return x1
    if not t0 >= goal > t1:
        raise PushoutError(f"{t0:.3f} and {t1:.3f} ps do not straddle the target {goal:.3f} ps")
    return x0 + (t0 - goal) / (t0 - t1) * (x1 - x0)


def guess(samples, beyond, within, goal):
    """Where to split the bracket: the crossing of a PCHIP through the passing runs inside and around it,
    or its middle where the fit has no crossing inside it."""
    (x0, t0), (x1, _t1) = beyond, within
    xs = sorted(x for x in samples if x >= x0)
    if math.isfinite(t0) and len(xs) >= 2:
        curve = PchipInterpolator(xs, [samples[x] - goal for x in xs])
        roots = [float(r) for r in np.atleast_1d(curve.roots(extrapolate=False)) if x0 < r < x1]
        if roots:
            return min(roots)
    return (x0 + x1) / 2


def split_offsets(beyond, within, where):
    """One run at the middle of a bracket under twice the pair's spread, else a pair around where."""
    x0, x1 = beyond[0], within[0]
    if x1 - x0 <= 4 * HALF_PAIR_PS:
        return [(x0 + x1) / 2]
    low = min(max(where - HALF_PAIR_PS, x0 + HALF_PAIR_PS / 4), x1 - 2 * HALF_PAIR_PS - HALF_PAIR_PS / 4)
    return [low, low + 2 * HALF_PAIR_PS]


def step(sweeper, searched, slopes, label="pushout"):
    """Bisection of every point's bracket to under RESOLUTION_PS, in rounds of runs that share decks.

    searched holds the search results with the relaxed run's t_CQ and the passing runs at both steps;
    slopes the slope step's entries, whose samples hold every passing coarse run of the point."""
    state = {}
    for point, found in searched.items():
        # the search's 1 ps runs sit just above t_0, where t_CQ is far above the target, so they can only
        # move the bracket's beyond end closer
        samples = dict(found.get("fine", []))
        samples.update(found["samples"])
        samples.update((slopes.get(point) or {}).get("samples", {}))
        entry = {"samples": samples, "failing": found["bound"].failing, "runs": 0, "rounds": 0,
                 "error": None, "value": None}
        try:
            entry["reference"] = reference(found)
            entry["target"] = target(entry["reference"])
            entry["bracket"] = bracket(samples, entry["failing"], entry["target"])
        except PushoutError as error:
            entry["error"] = f"{point.case} at {point.clock_slew:g}/{point.data_slew:g} ns: {error}"
        state[point] = entry
    for number in range(1, MAX_ROUNDS + 1):
        wanted = {}
        for point, entry in state.items():
            if entry["error"] or entry["value"] is not None:
                continue
            beyond, within = entry["bracket"]
            if within[0] - beyond[0] < RESOLUTION_PS:
                entry["value"] = crossing(beyond, within, entry["target"])
                continue
            wanted[point] = split_offsets(beyond, within, guess(entry["samples"], beyond, within,
                                                                entry["target"]))
        if not wanted:
            break
        runs = [type(p)(p.case, p.clock_slew, p.data_slew, x) for p, offsets in wanted.items() for x in offsets]
        measured = sweeper.offsets(runs, f"{label}{number}_", kind="pushout")
        for point, offsets in wanted.items():
            entry = state[point]
            entry["rounds"] = number
            beyond, within = entry["bracket"]
            for x in offsets:
                values = measured[type(point)(point.case, point.clock_slew, point.data_slew, x)]
                entry["runs"] += 1
                if values.get("cap") == 1:
                    entry["samples"][values["x"]] = values["tcq"]
                    tcq = values["tcq"]
                else:
                    tcq = math.inf
                if tcq >= entry["target"]:
                    if values["x"] > beyond[0]:
                        beyond = (values["x"], tcq)
                elif values["x"] < within[0]:
                    within = (values["x"], tcq)
            if not within[0] > beyond[0]:
                entry["error"] = (f"{point.case} at {point.clock_slew:g}/{point.data_slew:g} ns: t_CQ is not "
                                  "monotone across the bracket")
            entry["bracket"] = (beyond, within)
    for point, entry in state.items():
        if entry["error"] is None and entry["value"] is None:
            beyond, within = entry["bracket"]
            if within[0] - beyond[0] < RESOLUTION_PS:
                entry["value"] = crossing(beyond, within, entry["target"])
            else:
                entry["error"] = (f"{point.case} at {point.clock_slew:g}/{point.data_slew:g} ns: the bracket "
                                  f"is {within[0] - beyond[0]:.3f} ps wide after {MAX_ROUNDS} rounds")
    return state
