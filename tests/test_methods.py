import math

import pytest

from olflopwindow.methods import passfail, slope
from olflopwindow.methods.passfail import Boundary, SearchError
from olflopwindow.methods.slope import SlopeError


def log_curve(a, tau, t0, dip=0.0):
    """t_CQ(x) = a - tau*ln(x - t0), with an optional dip 32 ps past t0."""

    def tcq(x):
        return a - tau * math.log(x - t0) - dip * math.exp(-(((x - t0) - 32.0) / 6.0) ** 2)

    return tcq


def sweep(tcq, base, rounds=2):
    """Sample as the sweep does, then refine at S-1, S, S+1 on every round."""
    samples = {base + step: tcq(base + step) for step in slope.SAMPLES_PS}
    point, _ = slope.estimate(list(samples), list(samples.values()))
    for _ in range(rounds):
        for offset in slope.refine_offsets(point):
            samples[offset] = tcq(offset)
        point, _ = slope.estimate(list(samples), list(samples.values()))
    return point, samples


# slope on the analytic curve
def test_setup_side_lands_on_minus_one_point():
    a, tau, t0 = 300.0, 12.0, 50.0
    # d/dx = -tau/(x - t0) = -1 at x = t0 + tau
    exact = t0 + tau
    assert exact == 62.0

    point, _ = sweep(log_curve(a, tau, t0), t0)
    assert point == pytest.approx(exact, abs=0.3)


def test_hold_side_negative_offsets():
    a, tau, t0 = 300.0, 9.0, -20.0
    exact = t0 + tau
    assert exact == -11.0

    point, _ = sweep(log_curve(a, tau, t0), t0)
    assert point == pytest.approx(exact, abs=0.3)


def test_estimate_returns_tcq_at_the_point():
    tcq = log_curve(300.0, 12.0, 50.0)
    point, samples = sweep(tcq, 50.0)
    found, delay = slope.estimate(list(samples), list(samples.values()))
    assert found == point
    assert delay == pytest.approx(tcq(point), abs=0.05)


def test_dip_at_slow_corner_keeps_first_crossing():
    a, tau, t0 = 300.0, 12.0, 50.0
    tcq = log_curve(a, tau, t0, dip=12.0)

    # the dip drops t_CQ below its relaxed value and it rises again
    assert tcq(t0 + 32) < tcq(t0 + 64)
    assert tcq(t0 + 16) > tcq(t0 + 64)

    point, _ = sweep(tcq, t0)
    assert point == pytest.approx(t0 + tau, abs=0.3)


# no crossing bracketed
def test_shallow_from_first_sample_raises():
    tcq = log_curve(300.0, 0.3, 50.0)
    offsets = [50.0 + step for step in slope.SAMPLES_PS]
    # slope at the first sample is -0.3/0.5 = -0.6
    with pytest.raises(SlopeError, match="first sample"):
        slope.estimate(offsets, [tcq(x) for x in offsets])


def test_steep_at_last_sample_raises():
    offsets = [50.0 + step for step in slope.SAMPLES_PS]
    # t_CQ still falls 1.5 ps per ps at the last sample
    with pytest.raises(SlopeError, match="last sample"):
        slope.estimate(offsets, [300.0 - 1.5 * x for x in offsets])


# malformed samples
def test_two_samples_raise():
    with pytest.raises(SlopeError):
        slope.estimate([50.5, 51.0], [308.3, 300.0])


def test_mismatched_lengths_raise():
    with pytest.raises(SlopeError):
        slope.estimate([50.5, 51.0, 52.0, 54.0], [308.3, 300.0, 291.7])


@pytest.mark.parametrize("column", ["offsets", "delays"])
def test_nan_raises(column):
    tcq = log_curve(300.0, 12.0, 50.0)
    offsets = [50.0 + step for step in slope.SAMPLES_PS]
    delays = [tcq(x) for x in offsets]
    if column == "offsets":
        offsets[3] = float("nan")
    else:
        delays[3] = float("nan")
    with pytest.raises(SlopeError):
        slope.estimate(offsets, delays)


def test_duplicate_offsets_raise():
    tcq = log_curve(300.0, 12.0, 50.0)
    offsets = [50.0 + step for step in slope.SAMPLES_PS] + [58.0]
    delays = [tcq(x) for x in offsets]
    delays[-1] += 0.5
    with pytest.raises(SlopeError):
        slope.estimate(offsets, delays)


# sample order
def test_order_does_not_matter():
    tcq = log_curve(300.0, 12.0, 50.0)
    offsets = [50.0 + step for step in slope.SAMPLES_PS] + [61.0, 62.0, 63.0]
    ascending = slope.estimate(offsets, [tcq(x) for x in offsets])

    descending = offsets[::-1]
    shuffled = [offsets[k] for k in (5, 0, 9, 2, 11, 10, 12, 7, 1, 4, 8, 3, 6)]
    for order in (descending, shuffled):
        point, delay = slope.estimate(order, [tcq(x) for x in order])
        assert point == pytest.approx(ascending[0], abs=1e-9)
        assert delay == pytest.approx(ascending[1], abs=1e-9)


# passfail bracket
def test_boundary_accepts_narrow_bracket():
    bound = Boundary(10.0999, 10.0, 14)
    assert bound.passing == 10.0999
    assert bound.failing == 10.0


# the first two pairs differ by exactly 0.1 in binary
@pytest.mark.parametrize("passing, failing", [
    (0.05, -0.05),
    (0.1, 0.0),
    (10.1001, 10.0),
    (-4.8999, -5.0),
])
def test_boundary_rejects_bracket_at_or_past_limit(passing, failing):
    with pytest.raises(SearchError):
        Boundary(passing, failing, 14)


@pytest.mark.parametrize("passing, failing", [(10.0, 10.05), (10.0, 10.0)])
def test_boundary_rejects_passing_not_above_failing(passing, failing):
    with pytest.raises(SearchError):
        Boundary(passing, failing, 14)


COARSE = {"lo5": -7.36, "hi5": -7.45}


def test_value_is_passing_bound():
    bound = passfail.boundary({"lo": -7.43, "hi": -7.51, "nrun": 17, **COARSE})
    assert passfail.value(bound) == -7.43
    assert bound.failing == -7.51
    assert bound.runs == 17
    assert (bound.coarse_passing, bound.coarse_failing) == (-7.36, -7.45)


@pytest.mark.parametrize("missing, message", [("hi", "hi"), ("lo5", "one coarse bound"),
                                              ("hi5", "one coarse bound")])
def test_boundary_without_a_bound_raises(missing, message):
    result = {"lo": 12.34, "hi": 12.3, "nrun": 15, "lo5": 12.4, "hi5": 12.32}
    del result[missing]
    with pytest.raises(SearchError, match=message):
        passfail.boundary(result)


def test_result_without_coarse_bounds_parses():
    bound = passfail.boundary({"lo": 12.34, "hi": 12.3, "nrun": 8, "predicted": 1, "fellback": 0})
    assert bound.coarse_passing is None and bound.coarse_failing is None
    assert bound.predicted and not bound.fell_back


@pytest.mark.parametrize("result", [
    {"lo": float("nan"), "hi": 12.3, "nrun": 15},
    {"lo": 12.34, "hi": float("nan"), "nrun": 15},
    {"lo": float("inf"), "hi": 12.3, "nrun": 15},
    {"lo": 12.34, "hi": float("-inf"), "nrun": 15},
    {"lo": 12.34, "hi": 12.3, "nrun": 15, "lo5": float("nan")},
])
def test_boundary_nonfinite_raises(result):
    with pytest.raises(SearchError):
        passfail.boundary({"lo5": 12.4, "hi5": 12.32} | result)


@pytest.mark.parametrize("lo5, hi5", [(12.32, 12.4), (12.4, 12.4)])
def test_coarse_bounds_in_the_wrong_order_raise(lo5, hi5):
    with pytest.raises(SearchError, match="coarse"):
        passfail.boundary({"lo": 12.34, "hi": 12.3, "nrun": 15, "lo5": lo5, "hi5": hi5})


@pytest.mark.parametrize("result", [
    {"lo": "12.34x", "hi": 12.3, "nrun": 15, **COARSE},
    {"lo": 12.34, "hi": 12.3, "nrun": "fifteen", **COARSE},
])
def test_boundary_garbled_text_raises(result):
    with pytest.raises((SearchError, TypeError, ValueError)):
        passfail.boundary(result)
