import math
import random

import pytest

from olflopwindow.methods import slope
from olflopwindow.methods.slope import MAX_JUMP_PS, SPACING_PS, SlopeError

A, TAU, T0 = 300.0, 12.0, 50.0
EXACT = T0 + TAU


def log_curve(a=A, tau=TAU, t0=T0):
    def tcq(x):
        return a - tau * math.log(x - t0)

    return tcq


def stencil(tcq, point, step=slope.STEP_PS):
    return tcq(point - step), tcq(point), tcq(point + step)


# refine on the analytic curve
def test_inside_one_step_takes_parabola_vertex():
    tcq = log_curve()
    step = slope.STEP_PS
    before, at, after = stencil(tcq, 61.6)

    gradient = (after - before) / (2 * step)
    curvature = (after - 2.0 * at + before) / step ** 2
    parabola = 61.6 + (-1.0 - gradient) / curvature
    assert abs(parabola - 61.6) <= step

    point = slope.refine(61.6, before, at, after)
    assert point == pytest.approx(parabola, abs=1e-9)
    assert point == pytest.approx(EXACT, abs=0.15)
    placed, _tcq = slope.place(61.6, before, at, after)
    assert placed == pytest.approx(point, abs=1e-9)


def test_far_below_moves_up_at_most_max_jump():
    point = slope.refine(56.0, *stencil(log_curve(), 56.0))
    assert 56.0 < point < EXACT + 0.5
    assert point - 56.0 <= MAX_JUMP_PS


def test_far_above_moves_back_down():
    point = slope.refine(70.0, *stencil(log_curve(), 70.0))
    assert point < 70.0
    assert 70.0 - point <= MAX_JUMP_PS
    assert point > EXACT - 0.5


# non-convex stencils
@pytest.mark.parametrize("before, at, after", [
    (10.0, 9.0, 8.0),
    (10.0, 10.0, 9.0),
    (9.0, 10.0, 9.5),
])
def test_non_convex_raises(before, at, after):
    with pytest.raises(SlopeError, match="not convex"):
        slope.refine(60.0, before, at, after)


# clipped jumps, both directions
@pytest.mark.parametrize("step", [0.5, 1.0, 2.0])
def test_large_upward_jump_is_clipped(step):
    # With tau = 64 the -1 point sits 16 ps above the stencil at 40
    tcq = log_curve(tau=64.0, t0=8.0)
    before, at, after = stencil(tcq, 40.0, step)
    assert before > after

    gradient = (after - before) / (2 * step)
    curvature = (after - 2 * at + before) / step ** 2
    assert (-1.0 - gradient) / curvature > MAX_JUMP_PS

    assert slope.refine(40.0, before, at, after, step=step) == 40.0 + MAX_JUMP_PS


@pytest.mark.parametrize("step", [0.5, 1.0, 2.0])
def test_large_downward_jump_is_clipped(step):
    tcq = log_curve()
    before, at, after = stencil(tcq, 90.0, step)

    gradient = (after - before) / (2 * step)
    curvature = (after - 2 * at + before) / step ** 2
    assert (-1.0 - gradient) / curvature < -MAX_JUMP_PS

    assert slope.refine(90.0, before, at, after, step=step) == 90.0 - MAX_JUMP_PS


# thin
@pytest.mark.parametrize("base", [0.0, 62.0])
def test_thin_drops_sample_under_spacing(base):
    assert slope.thin([(base, 5.0), (base + 0.24, 4.0)]) == [(base, 5.0)]
    assert slope.thin([(base, 5.0), (base + 0.2499, 4.0)]) == [(base, 5.0)]


@pytest.mark.parametrize("base", [0.0, 62.0])
def test_thin_keeps_sample_at_spacing(base):
    assert slope.thin([(base, 5.0), (base + 0.25, 4.0)]) == [(base, 5.0), (base + 0.25, 4.0)]
    assert slope.thin([(base, 5.0), (base + 0.2501, 4.0)]) == [(base, 5.0), (base + 0.2501, 4.0)]


def test_thin_sorts_input():
    samples = [(3.0, 1.0), (1.0, 3.0), (2.0, 2.0)]
    assert slope.thin(samples) == [(1.0, 3.0), (2.0, 2.0), (3.0, 1.0)]


def test_thin_never_keeps_close_pair():
    generator = random.Random(130)
    samples = [(generator.uniform(50.0, 70.0), generator.uniform(260.0, 290.0)) for _ in range(400)]
    samples += [(offset + 0.003, delay) for offset, delay in samples[:50]]
    kept = slope.thin(samples)

    offsets = [offset for offset, _ in kept]
    assert offsets == sorted(offsets)
    assert all(later - earlier >= SPACING_PS for earlier, later in zip(offsets, offsets[1:]))
    assert set(kept) <= set(samples)


# step noise pair
def test_thin_removes_false_crossing():
    tcq = log_curve()
    samples = [(T0 + step, tcq(T0 + step)) for step in slope.SAMPLES_PS]
    # A rerun 4 fs later with the same t_CQ, as ngspice's step noise gives
    samples.append((T0 + 1.004, tcq(T0 + 1.0)))

    offsets, delays = zip(*samples)
    false_point, _ = slope.estimate(offsets, delays)
    assert false_point == pytest.approx(T0 + 1.0, abs=0.5)

    offsets, delays = zip(*slope.thin(samples))
    point, _ = slope.estimate(offsets, delays)
    assert point == pytest.approx(EXACT, abs=0.5)
