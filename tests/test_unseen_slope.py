import math

import numpy as np
import pytest

from olflopwindow.cells import get_cell
from olflopwindow.decks_build import FINE_TSTEP_PS
from olflopwindow.methods import slope
from olflopwindow.model import Table
from olflopwindow.verify import SHIFT_PS, _unplaced, unseen_slope

CELL = get_cell("sky130_fd_sc_hd__dfsbp_2")
KEY = ("hold_rising", "fall_constraint")
CASE = "DF-QR"
CLOCKS, DATAS = [0.75], [1.0, 1.5]
STORED = 100.0


class Curve:
    """t_CQ of each data slew against the offset, from a function of it; a run below t_0 fails to capture."""

    def __init__(self, curves, t0=50.0):
        self.curves = curves
        self.t0 = t0
        self.calls = []

    def offsets(self, points, label, priming=None, kind="other"):
        self.calls.append((label, list(points)))
        measured = {}
        for point in points:
            if point.offset <= self.t0:
                measured[point] = {"x": point.offset, "cap": 0, "tcq": 0.0}
            else:
                measured[point] = {"x": point.offset, "cap": 1, "tcq": self.curves[point.data_slew](point.offset)}
        return measured


def parabola(minus_one, curvature=0.02):
    """A parabola whose slope is -1 at minus_one, so a stencil's own parabola places it exactly."""
    return lambda x: 400.0 - (x - minus_one) + curvature / 2 * (x - minus_one) ** 2


def bent(straight_to, bend=0.001, slope_before=-1.003):
    """Straight at slope_before up to straight_to, then bending up by bend per ps; slope -1 at
    straight_to + (-1 - slope_before) / bend."""
    return lambda x: 400.0 + slope_before * x + bend / 2 * max(x - straight_to, 0.0) ** 2


def check(sweeper, stored=(STORED, STORED), passing=50.05):
    table = Table(CLOCKS, DATAS, np.array([[value / 1000 for value in stored]]))
    results = {"points": [{"case": CASE, "clock_slew": CLOCKS[0], "data_slew": data,
                           "passfail": {"passing": passing, "failing": passing - 0.05, "runs": 3}}
                          for data in DATAS] if passing is not None else []}
    return unseen_slope(sweeper, CELL, results, {"slope": ({KEY: table}, {})})


def labels(sweeper):
    return [label for label, _points in sweeper.calls]


# one stencil places the -1 point and gives the error at once, just inside and just past the limit
@pytest.mark.parametrize("away, passed", [(0.5, True), (1.9, True), (2.1, False), (-0.5, True), (-1.8, True)])
def test_first_stencil_gives_the_error(away, passed):
    sweeper = Curve({data: parabola(STORED + away) for data in DATAS})
    found = check(sweeper)
    assert labels(sweeper) == ["unseen_slope"]
    (_label, points), = sweeper.calls
    assert sorted({round(p.offset - STORED, 6) for p in points}) == [SHIFT_PS - 2.0, SHIFT_PS, SHIFT_PS + 2.0]
    assert {p.step for p in points} == {FINE_TSTEP_PS}
    for finding in found:
        assert finding.measured == pytest.approx(abs(away), abs=1e-6)
        assert bool(finding.passed) is passed
        assert finding.detail == "error ps"


# just past the stencil on its early side: the second stencil, on the first one's lattice, places it
@pytest.mark.parametrize("away, passed", [(-1.95, True), (-2.1, False)])
def test_second_stencil_places_a_point_just_outside_the_first(away, passed):
    sweeper = Curve({data: parabola(STORED + away) for data in DATAS})
    found = check(sweeper)
    assert labels(sweeper) == ["unseen_slope", "unseen_bracket1"]
    # the second stencil sits 2 ps early and shares two runs with the first
    assert [round(p.offset - STORED, 6) for p in sweeper.calls[1][1]] == [SHIFT_PS - 4.0] * len(DATAS)
    for finding in found:
        assert finding.measured == pytest.approx(abs(away), abs=1e-6)
        assert bool(finding.passed) is passed
        assert "stencil 2" in finding.detail


# dfsbp_2's slope hold fall at cabin: slope -1.003 over the first stencil, bending further out
def test_straight_stencil_is_moved_to_a_measured_error():
    sweeper = Curve({DATAS[0]: bent(110.0), DATAS[1]: bent(104.0, bend=0.002)})
    slow, fast = check(sweeper)
    assert slow.measured == pytest.approx(13.0, abs=0.05)
    assert fast.measured == pytest.approx(5.5, abs=0.05)
    assert not slow.passed and not fast.passed
    assert "unseen_slope" == labels(sweeper)[0]
    assert all(label.startswith("unseen_bracket") for label in labels(sweeper)[1:])
    assert len(sweeper.calls) <= slope.ROUNDS
    # both points move in the same rounds while both are open
    assert {p.data_slew for p in sweeper.calls[1][1]} == set(DATAS)
    assert all(p.step == FINE_TSTEP_PS for _label, points in sweeper.calls for p in points)
    assert slow.extra["stencils"][0][1] == pytest.approx(-1.003)


# a point that its first stencil places takes no further runs
def test_only_unplaced_points_take_further_rounds():
    sweeper = Curve({DATAS[0]: parabola(STORED + 0.3), DATAS[1]: bent(110.0)})
    placed, moved = check(sweeper)
    assert placed.passed and placed.measured == pytest.approx(0.3, abs=1e-6)
    assert not moved.passed and moved.measured == pytest.approx(13.0, abs=0.05)
    assert all({p.data_slew for p in points} == {DATAS[1]} for _label, points in sweeper.calls[1:])


def test_point_that_six_stencils_do_not_place_says_why():
    sweeper = Curve({data: bent(1e6) for data in DATAS})
    found = check(sweeper)
    assert len(sweeper.calls) == slope.ROUNDS
    for finding in found:
        assert finding.measured == math.inf and not finding.passed
        assert f"{slope.ROUNDS} fresh stencils did not place the -1 point" in finding.detail
        assert "every slope lies below -1" in finding.detail
        assert "-1.003 at +0.1 ps" in finding.detail
        # the summary reads "straddle" as a pass under the limit
        assert "straddle" not in finding.detail


# the reason given for stencils that did not place the point, with slopes in both orders along the offset
@pytest.mark.parametrize("slopes, why", [
    ((-1.01, -0.95, -0.9), "t_CQ reaches slope -1 between +0.1 and +8.1 ps"),
    ((-0.9, -0.95, -1.01), "the slopes do not rise through -1"),
    ((-1.01, -1.02, -1.001), "every slope lies below -1"),
    ((-0.999, -0.95, -0.9), "every slope lies above -1"),
])
def test_reason_for_stencils_that_did_not_place_the_point(slopes, why):
    walk = {"stored": 100.0, "slopes": dict(zip((100.137, 108.137, 124.137), slopes))}
    found = _unplaced(walk)
    assert why in found
    assert found.startswith("3 fresh stencils did not place the -1 point")
    assert "straddle" not in found


def test_first_stencil_that_does_not_capture():
    sweeper = Curve({data: parabola(STORED + 0.5) for data in DATAS}, t0=STORED - 1.0)
    for finding in check(sweeper):
        assert finding.measured == math.inf and not finding.passed
        assert f"run at {SHIFT_PS - 2.0:+.3f} ps from the table value did not capture" in finding.detail
    assert labels(sweeper) == ["unseen_slope"]


def test_later_stencil_that_does_not_capture():
    # the -1 point lies 5 ps early, so the walk moves down onto offsets that fail
    sweeper = Curve({data: parabola(STORED - 5.0) for data in DATAS}, t0=STORED - 3.0)
    for finding in check(sweeper, passing=STORED - 2.95):
        assert finding.measured == math.inf and not finding.passed
        assert "did not capture" in finding.detail
    assert len(sweeper.calls) >= 2


def test_garbled_run_fails():
    sweeper = Curve({DATAS[0]: lambda x: math.nan, DATAS[1]: parabola(STORED)})
    garbled, good = check(sweeper)
    assert not garbled.passed and "no finite t_CQ" in garbled.detail
    assert good.passed


def test_moving_needs_the_stored_passfail_bound():
    sweeper = Curve({data: bent(110.0) for data in DATAS})
    for finding in check(sweeper, passing=None):
        assert finding.measured == math.inf and not finding.passed
        assert "no passfail bound" in finding.detail
    # a point that the first stencil places needs no bound
    sweeper = Curve({data: parabola(STORED) for data in DATAS})
    assert all(finding.passed for finding in check(sweeper, passing=None))
