"""Slope: setup (or hold) where dt_CQ/dx = -1, x being the offset on its own side."""

import numpy as np
from scipy.interpolate import PchipInterpolator

SAMPLES_PS = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0)
CRITERION = -1.0
STEP_PS = 1.0
SETTLED_PS = 0.2
ROUNDS = 3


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


def crossing(curve, where="", criterion=CRITERION):
    """The first offset where the fitted slope rises through the criterion."""
    slope = curve.derivative()
    knots = curve.x
    secants = np.diff(curve(knots)) / np.diff(knots)
    if secants[0] >= criterion:
        raise SlopeError(f"{where}: slope {secants[0]:.3f} after the first sample, already at or above "
                         f"{criterion:g}, so no crossing is bracketed")
    if secants[-1] <= criterion:
        raise SlopeError(f"{where}: slope {secants[-1]:.3f} before the last sample, still at or below "
                         f"{criterion:g}, so no crossing is bracketed")
    values = slope(knots)
    if values[0] >= criterion:
        raise SlopeError(f"{where}: slope {values[0]:.3f} at the first sample, already at or above "
                         f"{criterion:g}, so no crossing is bracketed")
    if values[-1] <= criterion:
        raise SlopeError(f"{where}: slope {values[-1]:.3f} at the last sample, still at or below "
                         f"{criterion:g}, so no crossing is bracketed")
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


def estimate(offsets, delays, where=""):
    curve = fit(offsets, delays)
    point = crossing(curve, where)
    return point, float(curve(point))


def refine_offsets(point, step=STEP_PS):
    return (point - step, point, point + step)


def settled(previous, current):
    return abs(current - previous) < SETTLED_PS
