"""Slope: setup (or hold) where dt_CQ/dx = -1, x being the offset on its own side."""

import numpy as np
from scipy.interpolate import PchipInterpolator

SAMPLES_PS = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0)
CRITERION = -1.0
STEP_PS = 1.0
SETTLED_PS = 0.2
ROUNDS = 3
SPACING_PS = 0.25
MAX_JUMP_PS = 8.0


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
    secants = np.diff(curve(knots)) / np.diff(knots)
    _require_bracket(secants, criterion, where, ("after", "before"))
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


def refine(point, before, at, after, step=STEP_PS, fallback=None):
    """Next estimate from runs at point - step, point and point + step.

    Inside the stencil the local parabola gives the -1 point directly. Outside it, a Newton step
    of at most MAX_JUMP_PS moves the stencil there, and a non-convex stencil falls back to the fit.
    """
    slope = (after - before) / (2 * step)
    curvature = (after - 2 * at + before) / step ** 2
    if curvature <= 0:
        if fallback is None:
            raise SlopeError(f"t_CQ is not convex around {point:.3f} ps and there is no fit to fall back on")
        return fallback
    jump = (CRITERION - slope) / curvature
    if abs(jump) <= step:
        return point + jump
    return point + float(np.clip(jump, -MAX_JUMP_PS, MAX_JUMP_PS))


def estimate(offsets, delays, where=""):
    curve = fit(offsets, delays)
    point = crossing(curve, where)
    return point, float(curve(point))


def refine_offsets(point, step=STEP_PS):
    return (point - step, point, point + step)


def settled(previous, current):
    return abs(current - previous) < SETTLED_PS
