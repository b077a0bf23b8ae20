import math

import numpy as np
import pytest

from olflopwindow.cells import get_cell
from olflopwindow.decks_build import relaxed_offset
from olflopwindow.model import Table
from olflopwindow.verify import OFFSET_LIMIT_PS, pushout_crossing, pushout_definition, unseen_pushout

CELL = get_cell("sky130_fd_sc_hd__dfrtp_4")
KEY = ("setup_rising", "rise_constraint")
GOAL = 429.0


# crossing of the goal along fresh runs
def test_crossing_is_linear_in_the_straddling_pair():
    assert pushout_crossing([40.0, 41.0, 42.0], [440.0, 430.0, 420.0], GOAL) == pytest.approx(41.1)


def test_first_straddling_pair_wins():
    # t_CQ crosses the goal twice: down between 40 and 41, down again between 42 and 43
    found = pushout_crossing([40.0, 41.0, 42.0, 43.0], [430.0, 428.0, 431.0, 427.0], GOAL)
    assert found == pytest.approx(40.5)


def test_a_run_on_the_goal_counts_as_above():
    assert pushout_crossing([40.0, 41.0], [GOAL, 419.0], GOAL) == pytest.approx(40.0)
    assert pushout_crossing([40.0, 41.0], [439.0, GOAL], GOAL) is None


def test_failed_capture_counts_as_above():
    assert pushout_crossing([39.0, 40.0, 41.0], [None, 440.0, 420.0], GOAL) == pytest.approx(40.55)


# a failed capture next to a run under the goal gives no offset, having nothing to interpolate from
def test_failed_capture_next_to_a_run_under_the_goal_gives_no_offset():
    assert pushout_crossing([40.0, 41.0, 42.0], [None, 420.0, 410.0], GOAL) is None


@pytest.mark.parametrize("delays", [
    [440.0, 435.0, 430.0],
    [428.0, 420.0, 410.0],
    [None, None, None],
    [420.0, 430.0, 440.0],
    [440.0, None, 430.0],
])
def test_no_straddle_gives_none(delays):
    assert pushout_crossing([40.0, 41.0, 42.0], delays, GOAL) is None


# t_CQ that rises along the offsets crosses upward, which is no pushout
def test_delays_in_both_orders_along_the_offsets():
    falling = pushout_crossing([40.0, 41.0, 42.0], [440.0, 430.0, 420.0], GOAL)
    rising = pushout_crossing([40.0, 41.0, 42.0], [420.0, 430.0, 440.0], GOAL)
    assert falling == pytest.approx(41.1)
    assert rising is None


def test_too_few_runs_give_none():
    assert pushout_crossing([40.0], [420.0], GOAL) is None
    assert pushout_crossing([], [], GOAL) is None


# definition: where t_CQ crosses 1.10 times the reference, from runs 2 ps either side of S
def judge(delays, reference):
    return pushout_definition(CELL, "dfrtp_4 setup_rising rise_constraint", KEY, delays, reference)


def test_hand_calculation():
    # goal 1.10 x 390 = 429 ps; t_CQ 430 ps at S and 420 ps 2 ps later cross it 0.2 ps after S
    finding = judge([440.0, 430.0, 420.0], 390.0)
    assert finding.measured == pytest.approx(0.2, abs=1e-9)
    assert finding.passed
    assert finding.limit == OFFSET_LIMIT_PS
    assert "429.00" in finding.detail


@pytest.mark.parametrize("delays, error", [
    ([440.0, 430.0, 420.0], 0.2),
    ([440.0, 428.0, 420.0], 1.0 / 6.0),
    ([None, 428.0, 420.0], 2.0),
    ([450.0, 420.0, 410.0], 0.6),
])
def test_crossing_on_either_side_of_s(delays, error):
    finding = judge(delays, 390.0)
    assert finding.measured == pytest.approx(error, abs=1e-9)
    assert finding.passed


@pytest.mark.parametrize("at, passes", [(GOAL + 9.99, True), (GOAL + 10.01, False),
                                        (GOAL - 9.99, True), (GOAL - 10.01, False)])
def test_error_either_side_of_the_limit(at, passes):
    # 10 ps of t_CQ over each 2 ps step, so 10 ps from the goal is the 2 ps limit
    finding = judge([at + 10.0, at, at - 10.0], 390.0)
    assert finding.measured == pytest.approx(abs(at - GOAL) / 5.0, abs=1e-6)
    assert bool(finding.passed) is passes


def test_value_at_t_0_misses_on_its_own_runs():
    # the planted reference puts S where t_CQ is still far above the goal 2 ps later
    finding = judge([None, 892.65, 700.0], 481.59)
    assert not finding.passed
    assert finding.measured > OFFSET_LIMIT_PS


@pytest.mark.parametrize("delays, reference", [
    ([440.0, None, 420.0], 390.0),
    ([440.0, 430.0, 420.0], None),
    ([440.0, 430.0, None], 390.0),
])
def test_missing_run_or_reference_fails(delays, reference):
    finding = judge(delays, reference)
    assert not finding.passed
    assert finding.measured == float("inf")


@pytest.mark.parametrize("delays", [[420.0, 430.0, 440.0], [430.0, 429.5, 430.0], [420.0, 428.0, 436.0]])
def test_t_cq_not_falling_across_s_fails(delays):
    finding = judge(delays, 390.0)
    assert not finding.passed
    assert "does not fall" in finding.detail


@pytest.mark.parametrize("delays, reference", [
    ([float("nan"), 430.0, 420.0], 390.0),
    ([440.0, float("nan"), 420.0], 390.0),
    ([440.0, 430.0, 420.0], float("nan")),
])
def test_garbled_run_fails(delays, reference):
    assert not judge(delays, reference).passed


# the unseen-offset check of pushout tables on a log curve
class Curve:
    """t_CQ = a - tau ln(x - t0) above t0, a failed capture below; a run within 1 ps of the relaxed
    offset reads 390 ps."""

    def __init__(self, t0, a=500.0, tau=20.0):
        self.t0, self.a, self.tau = t0, a, tau
        self.labels = []

    def tcq(self, x):
        return self.a - self.tau * math.log(x - self.t0)

    def offsets(self, points, label, priming=None, kind="other"):
        self.labels.append(label)
        measured = {}
        for point in points:
            if abs(point.offset - relaxed_offset(point)) < 1.0:
                measured[point] = {"x": point.offset, "cap": 1, "tcq": 390.0}
            elif point.offset > self.t0:
                measured[point] = {"x": point.offset, "cap": 1, "tcq": self.tcq(point.offset)}
            else:
                measured[point] = {"x": point.offset, "cap": 0, "tcq": 0.0}
        return measured


def pushout_library(value_ps):
    table = Table([0.01], [0.01], np.array([[value_ps / 1000]]))
    return {"pushout": ({KEY: table}, {})}


def crossing_of(curve):
    # t = 1.10 * 390 on the curve
    return curve.t0 + math.exp((curve.a - 1.10 * 390.0) / curve.tau)


@pytest.mark.parametrize("shift, passes, limit_runs", [(0.0, True, False), (1.5, True, True),
                                                        (-1.5, True, True), (2.2, False, True),
                                                        (-2.2, False, True)])
def test_unseen_pushout_judges_the_table_value(shift, passes, limit_runs):
    curve = Curve(t0=40.0)
    exact = crossing_of(curve)
    found = unseen_pushout(curve, CELL, pushout_library(exact + shift))
    assert len(found) == 1
    assert bool(found[0].passed) is passes
    assert ("unseen_pushout_limit" in curve.labels) is limit_runs
    if not limit_runs:
        assert found[0].measured == pytest.approx(0.0, abs=0.05)


def test_unseen_pushout_needs_a_fresh_reference():
    class Failing(Curve):
        def offsets(self, points, label, priming=None, kind="other"):
            measured = super().offsets(points, label, priming, kind)
            for point in points:
                if abs(point.offset - relaxed_offset(point)) < 1.0:
                    measured[point] = {"x": point.offset, "cap": 0, "tcq": 0.0}
            return measured

    found = unseen_pushout(Failing(t0=40.0), CELL, pushout_library(60.0))
    assert not found[0].passed and "relaxed run did not capture" in found[0].detail
