"""Slope: setup (or hold) where dt_CQ/dx = -1, x being the offset on its own side."""

import math

import numpy as np
from scipy.interpolate import PchipInterpolator

from ..decks_build import COARSE_TSTEP_PS, FINE_TSTEP_PS

SAMPLES_PS = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0, 256.0)
CRITERION = -1.0
# A value is placed by three runs STEP_PS apart at the fine step. At the 5 ps step t_CQ carries an
# artefact of tens of fs that repeats every 5 ps of offset, and t_DQ bends little at the -1 point, so
# stencils 1 ps apart of 5 ps runs misplaced it by up to several ps.
STEP_PS = 2.0
STENCIL_TSTEP_PS = FINE_TSTEP_PS
ROUNDS = 6
SPACING_PS = 0.25
MAX_JUMP_PS = 8.0
# a stencil that moved by the whole jump doubles the next one's, up to this many times MAX_JUMP_PS
WIDEST_JUMP = 4


class SlopeError(Exception):
    pass


def fit(offsets, delays):
    """PCHIP through (offset, t_CQ) of passing runs, sorted and without repeats."""
    offsets = np.asarray(offsets, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if offsets.size != delays.size:
        raise SlopeError("offsets and delays differ in length")
    if offsets.size < 3:
        raise SlopeError(f"{offsets.size} passing samples, at least 3 are needed")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(delays))):
        raise SlopeError("a sample is not finite")
    order = np.argsort(offsets)
    offsets, delays = offsets[order], delays[order]
    if np.any(np.diff(offsets) <= 0):
        raise SlopeError("two samples share an offset")
    return PchipInterpolator(offsets, delays)


def _require_bracket(slopes, criterion, where, places):
    if slopes[0] >= criterion:
        raise SlopeError(f"{where}: slope {slopes[0]:.3f} {places[0]} the first sample, already at or above "
                         f"{criterion:g}, so no crossing is bracketed")
    if slopes[-1] <= criterion:
        raise SlopeError(f"{where}: slope {slopes[-1]:.3f} {places[1]} the last sample, still at or below "
                         f"{criterion:g}, so no crossing is bracketed")


def crossing(curve, where="", criterion=CRITERION):
    """The first offset where the fitted slope rises through the criterion."""
    slope = curve.derivative()
    knots = curve.x
    # The last secant is not required to rise above the criterion: on a - tau ln(x - t_0) the secant over
    # (u, 2u) is the slope at u / ln 2, so ladder samples at 64 and 128 ps would miss every point beyond
    # 92 ps. The stencils confirm a crossing in the last interval or the step stops.
    secants = np.diff(curve(knots)) / np.diff(knots)
    if secants[0] >= criterion:
        raise SlopeError(f"{where}: slope {secants[0]:.3f} after the first sample, already at or above "
                         f"{criterion:g}, so no crossing is bracketed")
    _require_bracket(slope(knots), criterion, where, ("at", "at"))
    roots = _roots(slope, criterion)
    roots = roots[(roots >= knots[0]) & (roots <= knots[-1])]
    if roots.size == 0:
        raise SlopeError(f"{where}: no crossing of {criterion:g} between the samples")
    return float(roots.min())


def _roots(slope, criterion):
    """Solve slope(x) = criterion on each piece of the piecewise quadratic."""
    found = []
    coefficients = slope.c
    for piece in range(coefficients.shape[1]):
        left, right = slope.x[piece], slope.x[piece + 1]
        poly = coefficients[:, piece].copy()
        poly[-1] -= criterion
        for root in np.roots(poly):
            if abs(root.imag) < 1e-12 and -1e-9 <= root.real <= right - left + 1e-9:
                found.append(left + root.real)
    return np.array(sorted(found))


def thin(samples, spacing=SPACING_PS):
    """Drop samples closer than spacing to the one kept before them.

    Two runs a few fs apart differ by the simulator's step noise, and the zero slope between them
    would give PCHIP a false crossing.
    """
    kept = []
    for offset, delay in sorted(samples):
        if kept and offset - kept[-1][0] < spacing:
            continue
        kept.append((offset, delay))
    return kept


def refine(point, before, at, after, step=STEP_PS, limit=MAX_JUMP_PS):
    """Next estimate from runs at point - step, point and point + step.

    Inside the stencil the local parabola gives the -1 point directly. Outside it, a Newton step
    of at most limit moves the stencil there. A stencil that is not convex is an error.
    """
    slope = (after - before) / (2 * step)
    curvature = (after - 2 * at + before) / step ** 2
    if curvature <= 0:
        raise SlopeError(f"t_CQ is not convex around {point:.3f} ps (curvature {curvature:.4g} per ps)")
    jump = (CRITERION - slope) / curvature
    if abs(jump) <= step:
        return point + jump
    return point + float(np.clip(jump, -limit, limit))


def place(point, before, at, after, step=STEP_PS):
    """(offset, t_CQ) of the -1 point where the stencil's own parabola puts it between its outer runs, else
    None."""
    slope = (after - before) / (2 * step)
    curvature = (after - 2 * at + before) / step ** 2
    if curvature <= 0:
        return None
    jump = (CRITERION - slope) / curvature
    if abs(jump) > step:
        return None
    return point + jump, at + slope * jump + curvature * jump ** 2 / 2


def estimate(offsets, delays, where=""):
    curve = fit(offsets, delays)
    point = crossing(curve, where)
    return point, float(curve(point))


def refine_offsets(point, step=STEP_PS):
    return (point - step, point, point + step)


# a run echoes its offset to a few fs, so a stencil finds its shared runs within this
SAME_RUN_PS = 1e-3


def stencil_run(stencil, offset):
    """(offset, t_CQ) of the stencil run at this offset, or None."""
    near = [x for x in stencil if abs(x - offset) < SAME_RUN_PS]
    return (near[0], stencil[near[0]]) if near else None


def on_lattice(centre, estimate, low, high, step=STEP_PS):
    """A move of one to two stencil steps lands on the last stencil's lattice, so that the next stencil
    shares one or two of its runs; it stays where it was when the lattice point leaves the bracket."""
    move = estimate - centre
    if not step <= abs(move) <= 2 * step:
        return estimate
    snapped = centre + math.copysign(step * math.floor(abs(move) / step + 0.5), move)
    if snapped <= low or (high is not None and snapped >= high):
        return estimate
    return snapped


# Prediction of the distance d from t_0 to the -1 point. The first point of a case's grid takes the
# full ladder of SAMPLES_PS. The other points on its first clock or data slew (the anchors) take its
# distance, and an inner point takes d(i, 0) + d(0, j) - d(0, 0) from the anchors. A predicted point is
# sampled at PREDICTED of its distance.
PREDICTED = (0.5, 1.0, 2.0)
LEAST_DISTANCE_PS = 2.0


def grid_positions(points):
    """point -> (clock index, data index) on its own case's grid of the given points."""
    clocks, datas = {}, {}
    for p in points:
        clocks.setdefault(p.case, set()).add(p.clock_slew)
        datas.setdefault(p.case, set()).add(p.data_slew)
    clocks = {case: sorted(values) for case, values in clocks.items()}
    datas = {case: sorted(values) for case, values in datas.items()}
    return {p: (clocks[p.case].index(p.clock_slew), datas[p.case].index(p.data_slew)) for p in points}


def predict_distance(position, distances):
    """d(i, 0) + d(0, j) - d(0, 0) from the anchors' measured distances, keyed (i, j); None where one is
    missing or the prediction is under LEAST_DISTANCE_PS."""
    i, j = position
    parts = [distances.get((i, 0)), distances.get((0, j)), distances.get((0, 0))]
    if i == 0 or j == 0 or any(part is None for part in parts):
        return None
    predicted = parts[0] + parts[1] - parts[2]
    return predicted if predicted >= LEAST_DISTANCE_PS else None


def step(sweeper, searched, label="slope", samples=SAMPLES_PS, stencil_step=STEP_PS, predicted=None):
    """The -1 point of every searched point, in rounds of runs that share decks.

    The first point of each case starts with the full ladder, the other anchors from its distance, and
    inner points wait for the anchors of their case. A predicted point samples at half, one and two
    times its distance, and falls back to the full ladder when the -1 point is not between those
    samples. Each estimate is then placed by stencils of three runs stencil_step apart at the fine step,
    for at most ROUNDS rounds, until a stencil's own parabola puts the -1 point between its outer runs. A
    distance given in predicted for a point replaces the anchors' prediction."""
    positions = grid_positions(list(searched))
    state = {}
    for point, found in searched.items():
        base = found["bound"].passing
        given = (predicted or {}).get(point)
        position = positions[point]
        stage = ("predicted" if given is not None else "ladder" if position == (0, 0) else
                 "origin" if 0 in position else "wait")
        state[point] = {"base": base, "samples": dict(found["samples"]), "stencil": {}, "estimate": None,
                        "rounds": 0,
                        "error": None, "settled": False, "stage": stage, "predicted": given,
                        "fell_back": False, "runs": 0}
    number = 0
    while True:
        for point, entry in state.items():
            if entry["stage"] == "origin":
                _from_origin(point, entry, state, positions)
        for point, entry in state.items():
            if entry["stage"] == "wait":
                _predict(point, entry, state, positions)
        wanted, moved = {}, False
        for point, entry in state.items():
            offsets = _wanted(entry, samples, stencil_step)
            if offsets:
                wanted[point] = offsets
            elif entry["stage"] in ("ladder", "predicted", "refine"):
                # every sample it asks for lies within the thinning spacing of a run it already has, or
                # every run of the stencil ran in an earlier one
                before = (entry["stage"], entry["estimate"])
                _advance(point, entry, [], stencil_step)
                moved = moved or (entry["stage"], entry["estimate"]) != before
        if not wanted:
            if moved:
                _stop_failed_cases(state)
                continue
            break
        number += 1
        queries = {point: [type(point)(point.case, point.clock_slew, point.data_slew, x, step=tstep)
                           for x, tstep in offsets] for point, offsets in wanted.items()}
        measured = sweeper.offsets([q for runs in queries.values() for q in runs], f"{label}{number}_",
                                   kind="slope")
        for point, runs in queries.items():
            entry = state[point]
            results = [measured[q] for q in runs]
            entry["runs"] += len(results)
            # the stencils' fine runs are kept apart, because t_CQ at the two steps differs by up to 0.2 ps
            kept = entry["stencil"] if entry["stage"] == "refine" else entry["samples"]
            for values in results:
                if values.get("cap") == 1:
                    kept[values["x"]] = values["tcq"]
            _advance(point, entry, results, stencil_step)
        _stop_failed_cases(state)
    # a value rests on a stencil that placed it within the ladder's reach, never on an estimate still moving
    for point, entry in state.items():
        where = f"{point.case} at clock {point.clock_slew:g} ns, data {point.data_slew:g} ns"
        if entry["error"] is None and entry["estimate"] is None:
            entry["error"] = f"{where}: the slope step ended in its {entry['stage']} stage with no estimate"
        elif entry["error"] is None and not entry["settled"]:
            entry["error"] = (f"{where}: {ROUNDS} stencils did not place the -1 point; the last moved it to "
                              f"{entry['estimate'] - entry['base']:.1f} ps beyond t_0")
        elif entry["error"] is None and entry["estimate"] - entry["base"] > _reach(entry):
            entry["error"] = (f"{where}: the -1 point lies {entry['estimate'] - entry['base']:.1f} ps beyond t_0")
        if entry["error"] is not None:
            beyond = entry["estimate"] is not None and entry["estimate"] - entry["base"] > SAMPLES_PS[-1]
            if beyond:
                entry["error"] += f", past the ladder's last sample at {SAMPLES_PS[-1]:g} ps"
            entry["estimate"] = None
            entry["stage"] = "done"
    return state


def _stop_failed_cases(state):
    """A table with one point that has no value is left out whole, so the rest of its case is not run."""
    for point, entry in state.items():
        if entry["error"] is None or entry["stage"] != "done":
            continue
        for other, rest in state.items():
            if other.case == point.case and rest["stage"] != "done":
                rest["error"] = (f"{other.case} at clock {other.clock_slew:g} ns, data {other.data_slew:g} ns: "
                                 f"not run, because the table already has no value at clock "
                                 f"{point.clock_slew:g} ns, data {point.data_slew:g} ns")
                rest["stage"] = "done"


def _from_origin(point, entry, state, positions):
    """Move an anchor on once the first point of its case has a first estimate or an error."""
    origin = [e for p, e in state.items() if p.case == point.case and positions[p] == (0, 0)]
    if origin and origin[0]["estimate"] is None and origin[0]["error"] is None:
        return
    distance = origin[0]["estimate"] - origin[0]["base"] if origin and origin[0]["error"] is None else None
    entry["predicted"] = distance if distance is not None and distance >= LEAST_DISTANCE_PS else None
    entry["stage"] = "ladder" if entry["predicted"] is None else "predicted"


def _predict(point, entry, state, positions):
    """Move a waiting inner point on once every anchor of its case has a first estimate or an error."""
    anchors = {positions[p]: e for p, e in state.items() if p.case == point.case and 0 in positions[p]}
    if any(e["estimate"] is None and e["error"] is None for e in anchors.values()):
        return
    distances = {pos: e["estimate"] - e["base"] for pos, e in anchors.items() if e["error"] is None}
    predicted = predict_distance(positions[point], distances)
    entry["predicted"] = predicted
    entry["stage"] = "ladder" if predicted is None else "predicted"


def _wanted(entry, samples, stencil_step):
    base = entry["base"]
    if entry["stage"] == "ladder":
        steps = samples
    elif entry["stage"] == "predicted":
        steps = [entry["predicted"] * f for f in PREDICTED]
    elif entry["stage"] == "refine":
        return [(x, STENCIL_TSTEP_PS) for x in refine_offsets(entry["estimate"], stencil_step)
                if stencil_run(entry["stencil"], x) is None]
    else:
        return []
    # a sample within the thinning spacing of an earlier passing run would be thinned out again
    return [(base + s, COARSE_TSTEP_PS) for s in steps
            if not any(abs(x - base - s) < SPACING_PS for x in entry["samples"])]


def _brackets(entry):
    """The passing runs at the predicted offsets (or within the thinning spacing of them) hold the
    criterion between their first and last slopes."""
    runs = []
    for offset in (entry["base"] + entry["predicted"] * f for f in PREDICTED):
        near = [x for x in entry["samples"] if abs(x - offset) < SPACING_PS]
        if not near:
            return False
        x = min(near, key=lambda x: abs(x - offset))
        runs.append((x, entry["samples"][x]))
    runs.sort()
    if len({x for x, _ in runs}) != len(runs):
        return False
    slopes = [(t1 - t0) / (x1 - x0) for (x0, t0), (x1, t1) in zip(runs, runs[1:])]
    return slopes[0] < CRITERION < slopes[-1]


def _reach(entry):
    """How far beyond t_0 the fit looks: the ladder's last sample, or a predicted point's last one."""
    reach = SAMPLES_PS[-1]
    if entry["predicted"] is not None and not entry["fell_back"]:
        reach = max(reach, PREDICTED[-1] * entry["predicted"])
    return reach + SPACING_PS


def _estimate(point, entry):
    # the search's runs further out, up to the relaxed one, are too sparse to place a crossing between
    reach = entry["base"] + _reach(entry)
    kept = thin((x, t) for x, t in entry["samples"].items() if entry["base"] < x <= reach)
    where = f"{point.case} at clock {point.clock_slew:g} ns, data {point.data_slew:g} ns"
    try:
        entry["estimate"], entry["tcq"] = estimate([x for x, _ in kept], [t for _, t in kept], where)
        entry["error"] = None
    except SlopeError as error:
        entry["error"] = str(error)


def _advance(point, entry, results, stencil_step):
    stage = entry["stage"]
    if stage == "predicted" and not _brackets(entry):
        # the -1 point is not between the predicted samples: the full ladder, and no value is guessed
        entry["fell_back"] = True
        entry["stage"] = "ladder"
        return
    if stage in ("ladder", "predicted"):
        _estimate(point, entry)
        entry["stage"] = "refine" if entry["error"] is None else "done"
        return
    previous = entry["estimate"]
    _estimate(point, entry)
    entry["rounds"] += 1
    if entry["error"] is not None:
        entry["stage"] = "done"
        return
    missed = [values["x"] for values in results if values.get("cap") != 1]
    if missed:
        entry["error"] = (f"{point.case} at clock {point.clock_slew:g} ns, data {point.data_slew:g} ns: the "
                          f"stencil run at {missed[0]:.3f} ps did not capture")
        entry["stage"] = "done"
        return
    delays = [stencil_run(entry["stencil"], x) for x in refine_offsets(previous, stencil_step)]
    if any(run is None for run in delays):
        entry["error"] = (f"{point.case} at clock {point.clock_slew:g} ns, data {point.data_slew:g} ns: the "
                          f"stencil at {previous:.3f} ps lacks a run")
        entry["stage"] = "done"
        return
    delays = [tcq for _x, tcq in delays]
    entry.setdefault("slopes", {})[previous] = (delays[2] - delays[0]) / (2 * stencil_step)
    entry.setdefault("centres", {})[previous] = delays[1]
    placed = place(previous, *delays, stencil_step)
    if placed is not None:
        entry["estimate"], entry["tcq"] = placed
        entry["settled"] = True
    else:
        _bracketed(point, entry, previous, delays, stencil_step)
        if entry["error"] is not None:
            entry["stage"] = "done"
            return
    if entry["settled"] or entry["rounds"] >= ROUNDS:
        entry["stage"] = "done"


def _bracketed(point, entry, centre, delays, stencil_step):
    """Next stencil where the last one did not place the point: its Newton step when that stays inside the
    bracket that the stencils' own slopes give, else the bracket's middle. Where t_DQ is flat over tens of
    ps, as at slow data slews at underhood, a stencil can read t_CQ as concave; the bracket still holds.
    Once two stencils at most twice the stencil step apart (4 ps) straddle -1, the point is placed between
    them by straight-line interpolation of their slopes."""
    slopes = entry["slopes"]
    steeper = [x for x, s in slopes.items() if s < CRITERION]
    shallower = [x for x, s in slopes.items() if s >= CRITERION]
    low = max(steeper, default=entry["base"])
    high = min((x for x in shallower if x > low), default=None)
    if high is not None and low in slopes and high - low <= 2 * stencil_step:
        share = (CRITERION - slopes[low]) / (slopes[high] - slopes[low])
        entry["estimate"] = low + share * (high - low)
        # t_CQ at the point from the nearer stencil, along the mean of its slope and -1
        near = low if entry["estimate"] - low <= high - entry["estimate"] else high
        entry["tcq"] = entry["centres"][near] + (entry["estimate"] - near) * (slopes[near] + CRITERION) / 2
        entry["settled"] = True
        return
    limit = MAX_JUMP_PS * min(2 ** entry.get("widened", 0), WIDEST_JUMP)
    try:
        step = refine(centre, *delays, stencil_step, limit)
    except SlopeError:
        step = None
    inside = step is not None and step > low and (high is None or step < high)
    if inside:
        entry["estimate"] = step
    elif high is None:
        entry["estimate"] = centre + limit if slopes[centre] < CRITERION else centre + stencil_step
    else:
        entry["estimate"] = (low + high) / 2
    entry["estimate"] = on_lattice(centre, entry["estimate"], low, high, stencil_step)
    # Where t_DQ is flat, Newton steps of 30 ps and more are clipped round after round, so a move by the
    # whole limit with no shallower stencil yet doubles the next limit, as a trust region widens; the
    # bracket then catches an overshoot.
    whole = high is None and abs(entry["estimate"] - centre) >= limit - 1e-9
    entry["widened"] = entry.get("widened", 0) + 1 if whole else 0
