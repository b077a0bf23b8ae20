import math

import pytest

from olflopwindow.verify import VerifyError, implied_offset_error, within_slew_limit


def tcq(x, a=300.0, tau=12.0, t0=50.0):
    return a - tau * math.log(x - t0)


def triple(middle, step=1.0):
    return tcq(middle - step), tcq(middle), tcq(middle + step)


# unseen-slew bound
@pytest.mark.parametrize("measured, table, passes", [
    (100.0, 104.9, True),
    (100.0, 105.1, False),
    (100.0, 95.1, True),
    (100.0, 94.9, False),
    (10.0, 11.9, True),
    (10.0, 12.1, False),
    (10.0, 8.1, True),
    (10.0, 7.9, False),
    (-100.0, -104.9, True),
    (-100.0, -105.1, False),
])
def test_slew_limit(measured, table, passes):
    ok, error = within_slew_limit(measured, table)
    assert ok is passes
    assert error == pytest.approx(abs(table - measured))


# implied offset error of the slope definition
def test_exact_point_has_small_error():
    # the -1 point of tau = 12, t0 = 50 is at 62
    error, local = implied_offset_error(*triple(62.0), 1.0)
    assert abs(error) < 0.1
    assert local == pytest.approx(-1.0, abs=0.01)


def test_late_point_gives_negative_error():
    # At S = 65 the slope is -12/15 = -0.8 and the curvature 12/225, so the Newton step
    # back to the -1 point is (-1 + 0.8)/(12/225) = -3.75 ps: a late S reads negative.
    expected = (-1.0 + 12.0 / 15.0) / (12.0 / 225.0)
    assert expected == pytest.approx(-3.75)

    error, local = implied_offset_error(*triple(65.0), 1.0)
    assert error < 0
    assert error == pytest.approx(expected, abs=0.1)
    assert error == pytest.approx(-3.0, abs=1.0)
    assert local > -1.0


def test_early_point_gives_positive_error():
    # At S = 59 the slope is -12/9 and the curvature 12/81, so the step is +2.25 ps.
    expected = (-1.0 + 12.0 / 9.0) / (12.0 / 81.0)
    assert expected == pytest.approx(2.25)

    error, local = implied_offset_error(*triple(59.0), 1.0)
    assert error > 0
    assert error == pytest.approx(expected, abs=0.1)
    assert local < -1.0


@pytest.mark.parametrize("missing", range(3))
def test_uncaptured_run_raises(missing):
    delays = list(triple(62.0))
    delays[missing] = None
    with pytest.raises(VerifyError):
        implied_offset_error(*delays, 1.0)


def test_nan_run_raises():
    before, at, after = triple(62.0)
    with pytest.raises(VerifyError):
        implied_offset_error(before, float("nan"), after, 1.0)


def test_concave_triple_raises():
    with pytest.raises(VerifyError, match="convex"):
        implied_offset_error(270.0, 269.0, 266.0, 1.0)


def test_straight_triple_raises():
    with pytest.raises(VerifyError, match="convex"):
        implied_offset_error(271.0, 270.0, 269.0, 1.0)
