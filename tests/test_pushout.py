import math

import pytest

from olflopwindow.decks_build import Point, relaxed_offset
from olflopwindow.methods import pushout
from olflopwindow.methods.passfail import Boundary
from olflopwindow.methods.pushout import HALF_PAIR_PS, PUSHOUT, RESOLUTION_PS, PushoutError

INF = math.inf


# reference
@pytest.mark.parametrize("record", [
    {},
    {"relaxed_tcq": None},
    {"relaxed_tcq": float("nan")},
    {"relaxed_tcq": float("inf")},
    {"relaxed_tcq": 0.0},
    {"relaxed_tcq": -390.0},
])
def test_reference_missing_or_unusable_raises(record):
    with pytest.raises(PushoutError):
        pushout.reference(record)


def test_reference_garbled_raises():
    with pytest.raises((PushoutError, TypeError, ValueError)):
        pushout.reference({"relaxed_tcq": "390ps"})


def test_reference_just_above_zero():
    assert pushout.reference({"relaxed_tcq": 0.001}) == 0.001


def test_reference_is_the_relaxed_run_not_the_least_sample():
    record = {"relaxed_tcq": 390.0, "samples": [(516.7, 390.0), (300.0, 388.5), (120.0, 389.2)]}
    assert pushout.reference(record) == 390.0


# target
def test_target_is_1_10_times_the_reference():
    assert pushout.target(390.0) == pytest.approx(429.0, abs=1e-9)
    assert PUSHOUT == 1.10


@pytest.mark.parametrize("shift, side", [(0.001, "beyond"), (-0.001, "within"), (0.0, "beyond")])
def test_target_just_past_either_side(shift, side):
    goal = pushout.target(390.0)
    beyond, within = pushout.bracket({60.0: goal + shift, 61.0: goal - 5.0}, 50.0, goal)
    if side == "beyond":
        assert beyond == (60.0, goal + shift)
        assert within == (61.0, goal - 5.0)
    else:
        assert beyond == (50.0, INF)
        assert within == (60.0, goal + shift)


# bracket
def test_failing_bound_is_beyond_when_every_sample_is_under():
    beyond, within = pushout.bracket({55.0: 420.0, 80.0: 400.0}, 50.0, 429.0)
    assert beyond == (50.0, INF)
    assert within == (55.0, 420.0)


def test_samples_at_or_below_the_failing_bound_are_ignored():
    samples = {50.0: 300.0, 45.0: 310.0, 52.0: 440.0, 54.0: 420.0}
    beyond, within = pushout.bracket(samples, 50.0, 429.0)
    assert beyond == (52.0, 440.0)
    assert within == (54.0, 420.0)


@pytest.mark.parametrize("order", [[52.0, 53.0, 54.0, 60.0], [60.0, 54.0, 53.0, 52.0]])
def test_bracket_takes_the_first_sample_under_from_the_failing_side(order):
    curve = {52.0: 450.0, 53.0: 435.0, 54.0: 425.0, 60.0: 410.0}
    samples = {x: curve[x] for x in order}
    beyond, within = pushout.bracket(samples, 50.0, 429.0)
    assert beyond == (53.0, 435.0)
    assert within == (54.0, 425.0)


@pytest.mark.parametrize("samples", [{}, {52.0: 450.0, 60.0: 430.0}, {48.0: 400.0, 55.0: 440.0}])
def test_no_sample_under_the_goal_raises(samples):
    with pytest.raises(PushoutError):
        pushout.bracket(samples, 50.0, 429.0)


# crossing
def test_crossing_is_linear_between_the_ends():
    assert pushout.crossing((60.0, 440.0), (62.0, 420.0), 429.0) == pytest.approx(61.1)


def test_crossing_at_a_failed_capture_is_the_within_end():
    assert pushout.crossing((50.0, INF), (50.4, 420.0), 429.0) == 50.4


def test_crossing_with_the_beyond_end_on_the_goal():
    assert pushout.crossing((60.0, 429.0), (62.0, 420.0), 429.0) == 60.0


@pytest.mark.parametrize("beyond, within", [
    ((60.0, 428.0), (62.0, 420.0)),
    ((60.0, 440.0), (62.0, 430.0)),
    ((60.0, 440.0), (62.0, 429.0)),
    ((60.0, 420.0), (62.0, 440.0)),
])
def test_crossing_of_a_pair_that_does_not_straddle_raises(beyond, within):
    with pytest.raises(PushoutError):
        pushout.crossing(beyond, within, 429.0)


# split offsets
@pytest.mark.parametrize("width", [4 * HALF_PAIR_PS - 0.001, 0.3])
def test_narrow_bracket_gives_its_midpoint(width):
    assert pushout.split_offsets((60.0, 440.0), (60.0 + width, 420.0), 60.2) == [pytest.approx(60.0 + width / 2)]


@pytest.mark.parametrize("width", [4 * HALF_PAIR_PS + 0.001, 3.0, 40.0])
@pytest.mark.parametrize("where", ["low", "middle", "high", "below", "above"])
def test_wide_bracket_gives_a_pair_inside_it(width, where):
    x0, x1 = 60.0, 60.0 + width
    guess = {"low": x0 + 0.01, "middle": (x0 + x1) / 2, "high": x1 - 0.01, "below": x0 - 5.0,
             "above": x1 + 5.0}[where]
    low, high = pushout.split_offsets((x0, 440.0), (x1, 420.0), guess)
    assert high - low == pytest.approx(2 * HALF_PAIR_PS)
    assert x0 < low and high < x1
    if where == "middle":
        assert (low + high) / 2 == pytest.approx(guess)
    if where in ("low", "below"):
        assert low == pytest.approx(x0 + HALF_PAIR_PS / 4)
    # never again at the within end, which is measured already
    if where in ("high", "above"):
        assert high == pytest.approx(x1 - HALF_PAIR_PS / 4)


# the bisection on t_CQ = a - tau*ln(x - t0), which captures only above t0
POINT = Point("DR-QR", 0.01, 0.01)
RELAXED = relaxed_offset(POINT)


class Curves:
    def __init__(self, curves):
        self.curves = curves
        self.calls = []

    def tcq(self, point, x):
        a, tau, t0 = self.curves[(point.case, point.clock_slew, point.data_slew)]
        return a - tau * math.log(x - t0)

    def offsets(self, points, label, priming=None, kind="other"):
        self.calls.append((label, kind, list(points)))
        measured = {}
        for p in points:
            t0 = self.curves[(p.case, p.clock_slew, p.data_slew)][2]
            if p.offset > t0:
                measured[p] = {"x": p.offset, "cap": 1, "tcq": self.tcq(p, p.offset)}
            else:
                measured[p] = {"x": p.offset, "cap": 0, "tcq": 0.0}
        return measured


def true_crossing(a, tau, t0, reference):
    # a - tau*ln(x - t0) = 1.10 * reference
    return t0 + math.exp((a - PUSHOUT * reference) / tau)


def searched_for(curves, point, ladder, extra=()):
    a, tau, t0 = curves.curves[(point.case, point.clock_slew, point.data_slew)]
    reference = curves.tcq(point, RELAXED)
    passing = t0 + 0.06
    samples = [(RELAXED, reference)] + [(x, curves.tcq(point, x)) for x in extra]
    found = {"bound": Boundary(passing, t0, 20), "relaxed_tcq": reference, "samples": samples}
    slopes = {"samples": {passing + s: curves.tcq(point, passing + s) for s in ladder}}
    return found, slopes, true_crossing(a, tau, t0, reference)


LADDER = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0)


@pytest.mark.parametrize("a, tau, t0, ladder", [
    (400.0, 12.0, 50.0, LADDER),
    (400.0, 12.0, 50.0, ()),
    (400.0, 30.0, 50.0, ()),
    (380.0, 9.0, -20.0, LADDER),
    (400.0, 3.0, -20.0, LADDER),
])
def test_step_lands_within_resolution_of_the_crossing(a, tau, t0, ladder):
    curves = Curves({("DR-QR", 0.01, 0.01): (a, tau, t0)})
    found, slopes, exact = searched_for(curves, POINT, ladder)
    entry = pushout.step(curves, {POINT: found}, {POINT: slopes} if ladder else {})[POINT]
    assert entry["error"] is None
    assert entry["value"] == pytest.approx(exact, abs=RESOLUTION_PS)
    (x0, _t0), (x1, _t1) = entry["bracket"]
    assert x1 - x0 < RESOLUTION_PS
    assert x0 <= exact <= x1
    assert entry["reference"] == found["relaxed_tcq"]
    assert entry["runs"] == sum(len(points) for _label, _kind, points in curves.calls)
    assert all(kind == "pushout" for _label, kind, _points in curves.calls)


def test_step_takes_the_relaxed_reference_over_a_lower_sample():
    curves = Curves({("DR-QR", 0.01, 0.01): (400.0, 12.0, 50.0)})
    found, slopes, exact = searched_for(curves, POINT, LADDER)
    least = min(t for _x, t in found["samples"])
    found["samples"].append((RELAXED + 300.0, least - 5.0))
    entry = pushout.step(curves, {POINT: found}, {POINT: slopes})[POINT]
    assert entry["reference"] == found["relaxed_tcq"]
    assert entry["target"] == pytest.approx(PUSHOUT * found["relaxed_tcq"])
    assert entry["value"] == pytest.approx(exact, abs=RESOLUTION_PS)


# The crossing sits 1.6 fs above t0 and the relaxed run 536 ps away is the only sample, so eight rounds
# of halving cannot close the bracket.
def test_bracket_that_cannot_close_gives_an_error(monkeypatch):
    monkeypatch.setattr(pushout, "MAX_ROUNDS", 8)
    curves = Curves({("DR-QR", 0.01, 0.01): (400.0, 3.0, -20.0)})
    found, _slopes, _exact = searched_for(curves, POINT, ())
    entry = pushout.step(curves, {POINT: found}, {})[POINT]
    assert entry["value"] is None
    assert "after 8 rounds" in entry["error"]
    assert entry["rounds"] == 8
    assert len(curves.calls) == 8


def test_points_share_rounds_and_keep_their_own_values():
    other = Point("DF-QF", 0.1, 0.2)
    curves = Curves({("DR-QR", 0.01, 0.01): (400.0, 12.0, 50.0), ("DF-QF", 0.1, 0.2): (500.0, 20.0, -30.0)})
    first, first_slopes, first_exact = searched_for(curves, POINT, LADDER)
    second, second_slopes, second_exact = searched_for(curves, other, ())
    state = pushout.step(curves, {POINT: first, other: second}, {POINT: first_slopes, other: second_slopes})
    assert state[POINT]["value"] == pytest.approx(first_exact, abs=RESOLUTION_PS)
    assert state[other]["value"] == pytest.approx(second_exact, abs=RESOLUTION_PS)
    assert len(curves.calls[0][2]) == 4


@pytest.mark.parametrize("relaxed_tcq", [None, float("nan"), 0.0])
def test_step_without_a_reference_gives_an_error_and_no_runs(relaxed_tcq):
    curves = Curves({("DR-QR", 0.01, 0.01): (400.0, 12.0, 50.0)})
    found, slopes, _exact = searched_for(curves, POINT, LADDER)
    found["relaxed_tcq"] = relaxed_tcq
    entry = pushout.step(curves, {POINT: found}, {POINT: slopes})[POINT]
    assert entry["value"] is None and entry["error"]
    assert curves.calls == []


def test_step_next_to_a_failed_capture_ends_on_the_within_end():
    curves = Curves({("DR-QR", 0.01, 0.01): (400.0, 3.0, -20.0)})
    found, slopes, exact = searched_for(curves, POINT, LADDER)
    entry = pushout.step(curves, {POINT: found}, {POINT: slopes})[POINT]
    beyond, within = entry["bracket"]
    assert beyond == (-20.0, INF)
    assert entry["value"] == within[0]
    assert entry["value"] - exact < RESOLUTION_PS


# a first bracket just under and just over the resolution
@pytest.mark.parametrize("width, runs", [(RESOLUTION_PS - 0.001, False), (RESOLUTION_PS + 0.001, True)])
def test_bracket_at_the_resolution(width, runs):
    curves = Curves({("DR-QR", 0.01, 0.01): (400.0, 12.0, 50.0)})
    found, _slopes, exact = searched_for(curves, POINT, ())
    around = {exact - width / 2: curves.tcq(POINT, exact - width / 2),
              exact + width / 2: curves.tcq(POINT, exact + width / 2)}
    entry = pushout.step(curves, {POINT: found}, {POINT: {"samples": around}})[POINT]
    assert entry["error"] is None
    assert bool(curves.calls) is runs
    assert entry["value"] == pytest.approx(exact, abs=RESOLUTION_PS)
