import math

import pytest

from olflopwindow.decks_build import Point, relaxed_offset
from olflopwindow.methods import slope
from olflopwindow.methods.passfail import Boundary
from olflopwindow.methods.slope import LEAST_DISTANCE_PS, PREDICTED, SAMPLES_PS


# stencil placement: the parabola's own -1 point between the outer runs, or no value
def parabola_runs(point, jump, curvature=0.02, step=slope.STEP_PS):
    """Three runs of t = 400 + c/2 (x - p)^2 - (x - p), whose slope is -1 at p = point + jump."""
    centre = point + jump

    def tcq(x):
        return 400.0 + curvature / 2 * (x - centre) ** 2 - (x - centre)

    return [tcq(point + k * step) for k in (-1, 0, 1)], tcq(centre)


@pytest.mark.parametrize("jump", [-slope.STEP_PS + 0.001, -0.3, 0.0, 0.7, slope.STEP_PS - 0.001])
def test_place_inside_the_stencil(jump):
    runs, tcq = parabola_runs(60.0, jump)
    placed = slope.place(60.0, *runs)
    assert placed[0] == pytest.approx(60.0 + jump, abs=1e-9)
    assert placed[1] == pytest.approx(tcq, abs=1e-9)


@pytest.mark.parametrize("jump", [-slope.STEP_PS - 0.001, slope.STEP_PS + 0.001, 9.0])
def test_place_just_outside_the_stencil_gives_none(jump):
    runs, _tcq = parabola_runs(60.0, jump)
    assert slope.place(60.0, *runs) is None


@pytest.mark.parametrize("curvature", [0.0, -0.02])
def test_place_on_a_stencil_that_is_not_convex_gives_none(curvature):
    runs, _tcq = parabola_runs(60.0, 0.5, curvature)
    assert slope.place(60.0, *runs) is None


# grid positions
def test_grid_positions_per_case():
    points = [Point("DR-QR", 0.5, 0.2), Point("DF-QF", 0.01, 1.0), Point("DR-QR", 0.01, 0.02),
              Point("DR-QR", 0.1, 0.2), Point("DF-QF", 0.3, 0.4), Point("DR-QR", 0.5, 0.02)]
    positions = slope.grid_positions(points)
    assert positions == {
        Point("DR-QR", 0.01, 0.02): (0, 0), Point("DR-QR", 0.1, 0.2): (1, 1), Point("DR-QR", 0.5, 0.2): (2, 1),
        Point("DR-QR", 0.5, 0.02): (2, 0), Point("DF-QF", 0.01, 1.0): (0, 1), Point("DF-QF", 0.3, 0.4): (1, 0)}
    assert slope.grid_positions(points[::-1]) == positions


# distance prediction
ANCHORS = {(0, 0): 10.0, (1, 0): 14.0, (2, 0): 19.0, (0, 1): 12.5, (0, 2): 16.0}


@pytest.mark.parametrize("position, expected", [
    ((1, 1), 14.0 + 12.5 - 10.0),
    ((2, 1), 19.0 + 12.5 - 10.0),
    ((1, 2), 14.0 + 16.0 - 10.0),
    ((2, 2), 19.0 + 16.0 - 10.0),
])
def test_predict_distance_from_its_own_anchors(position, expected):
    assert slope.predict_distance(position, ANCHORS) == pytest.approx(expected)


def test_predict_distance_with_the_anchors_swapped():
    swapped = {(0, 0): 10.0, (1, 0): 12.5, (0, 1): 14.0}
    assert slope.predict_distance((1, 1), swapped) == slope.predict_distance((1, 1), ANCHORS)
    assert slope.predict_distance((1, 1), swapped) == pytest.approx(16.5)


@pytest.mark.parametrize("position", [(0, 0), (0, 2), (2, 0)])
def test_anchors_get_no_prediction(position):
    assert slope.predict_distance(position, ANCHORS) is None


@pytest.mark.parametrize("missing", [(0, 0), (1, 0), (0, 1)])
def test_missing_anchor_gives_no_prediction(missing):
    distances = {k: v for k, v in ANCHORS.items() if k != missing}
    assert slope.predict_distance((1, 1), distances) is None


@pytest.mark.parametrize("corner, predicted", [
    (10.0 + 0.001, LEAST_DISTANCE_PS - 0.001),
    (10.0, LEAST_DISTANCE_PS),
    (10.0 - 0.001, LEAST_DISTANCE_PS + 0.001),
    (30.0, None),
])
def test_prediction_under_the_least_distance(corner, predicted):
    distances = {(0, 0): corner, (1, 0): 4.0, (0, 1): 8.0}
    found = slope.predict_distance((1, 1), distances)
    if predicted is None or predicted < LEAST_DISTANCE_PS:
        assert found is None
    else:
        assert found == pytest.approx(predicted)


# the step on t_CQ = a - tau*ln(x - t0), whose -1 point is t0 + tau
CLOCKS, DATAS = (0.01, 0.1, 0.5), (0.02, 0.2, 1.0)
TAU_PS = 12.0
RESOLUTION_PS = 0.5


class Curves:
    def __init__(self, curves):
        self.curves = curves
        self.calls = []

    def offsets(self, points, label, priming=None, kind="other"):
        self.calls.append((label, kind, list(points)))
        measured = {}
        for p in points:
            a, tau, t0 = self.curves[p.case, p.clock_slew, p.data_slew]
            if p.offset > t0:
                measured[p] = {"x": p.offset, "cap": 1, "tcq": a - tau * math.log(p.offset - t0)}
            else:
                measured[p] = {"x": p.offset, "cap": 0, "tcq": 0.0}
        return measured


def grid(taus=None, case="DR-QR"):
    """A 3 x 3 grid of one case; taus maps (i, j) to tau where it is not TAU_PS."""
    curves, searched, exact = {}, {}, {}
    for i, clock in enumerate(CLOCKS):
        for j, data in enumerate(DATAS):
            point = Point(case, clock, data)
            tau = (taus or {}).get((i, j), TAU_PS)
            t0 = 50.0 + 5.0 * i + 10.0 * j
            curves[case, clock, data] = (400.0, tau, t0)
            relaxed = relaxed_offset(point)
            searched[point] = {"bound": Boundary(t0 + 0.06, t0, 20),
                               "samples": [(relaxed, 400.0 - tau * math.log(relaxed - t0))]}
            exact[point] = t0 + tau
    return Curves(curves), searched, exact


def position(point):
    return CLOCKS.index(point.clock_slew), DATAS.index(point.data_slew)


def run_grid(taus=None):
    curves, searched, exact = grid(taus)
    state = slope.step(curves, searched)
    for point, entry in state.items():
        assert entry["error"] is None
        assert entry["estimate"] == pytest.approx(exact[point], abs=RESOLUTION_PS)
    assert all(kind == "slope" for _label, kind, _points in curves.calls)
    return curves, searched, state


def sampled(curves, point):
    return [p.offset for _label, _kind, points in curves.calls for p in points
            if (p.case, p.clock_slew, p.data_slew) == (point.case, point.clock_slew, point.data_slew)]


def test_every_point_ends_on_its_minus_one_point():
    curves, searched, state = run_grid()
    for point, entry in state.items():
        i, j = position(point)
        base = searched[point]["bound"].passing
        if i == 0 and j == 0:
            assert entry["predicted"] is None
            assert sampled(curves, point)[:len(SAMPLES_PS)] == [pytest.approx(base + s) for s in SAMPLES_PS]
        elif i == 0 or j == 0:
            # the other anchors take the first point's distance, from its first estimate
            origin = state[Point("DR-QR", CLOCKS[0], DATAS[0])]
            assert entry["predicted"] == pytest.approx(origin["estimate"] - origin["base"], abs=RESOLUTION_PS)
            assert not entry["fell_back"]
        else:
            assert entry["predicted"] == pytest.approx(TAU_PS, abs=RESOLUTION_PS)
            assert not entry["fell_back"]
            assert sampled(curves, point)[:len(PREDICTED)] == [
                pytest.approx(base + entry["predicted"] * f) for f in PREDICTED]
            assert entry["runs"] < state[Point("DR-QR", CLOCKS[0], DATAS[0])]["runs"]


# Anchors whose true distances give 12 ps for a point at 22 ps, and 22 ps for one at 12 ps. The
# prediction is taken from the anchors' first estimates, which here lie up to 0.6 ps short.
@pytest.mark.parametrize("taus, inner", [
    ({(1, 1): 22.0}, (1, 1)),
    ({(2, 2): 22.0}, (2, 2)),
    ({(1, 0): 17.0, (0, 1): 17.0}, (1, 1)),
])
def test_inner_point_predicted_10_ps_off_still_ends_right(taus, inner):
    _curves, _searched, state = run_grid(taus)
    point = Point("DR-QR", CLOCKS[inner[0]], DATAS[inner[1]])
    true = taus.get(inner, TAU_PS)
    assert abs(state[point]["predicted"] - true) > 8.0


def test_prediction_past_the_minus_one_point_falls_back_to_the_ladder():
    curves, searched, state = run_grid({(2, 1): 3.0})
    point = Point("DR-QR", CLOCKS[2], DATAS[1])
    entry = state[point]
    base = searched[point]["bound"].passing
    assert entry["fell_back"]
    assert base + min(PREDICTED) * entry["predicted"] > base + 3.0
    offsets = sampled(curves, point)
    for s in SAMPLES_PS:
        assert any(abs(x - base - s) < slope.SPACING_PS for x in offsets)
    others = [e for p, e in state.items() if p != point]
    assert not any(e["fell_back"] for e in others)


def test_prediction_under_the_least_distance_takes_the_ladder():
    _curves, _searched, state = run_grid({(0, 0): 6.0, (1, 0): 3.0, (0, 1): 3.0, (1, 1): 3.0})
    entry = state[Point("DR-QR", CLOCKS[1], DATAS[1])]
    assert entry["predicted"] is None
    assert not entry["fell_back"]


def test_anchor_without_a_crossing_stops_its_case():
    # its table is left out whole, so the points still open are not run
    curves, searched, _exact = grid({(1, 0): 0.3})
    failed = Point("DR-QR", CLOCKS[1], DATAS[0])
    state = slope.step(curves, searched)
    assert "no crossing" in state[failed]["error"]
    stopped = [entry for point, entry in state.items() if point != failed and "not run" in (entry["error"] or "")]
    assert stopped
    for entry in stopped:
        assert f"clock {CLOCKS[1]:g} ns, data {DATAS[0]:g} ns" in entry["error"]
    assert all(entry["error"] for entry in state.values() if entry["estimate"] is None)


def test_failed_case_leaves_other_cases_alone():
    curves, searched, exact = grid({(1, 0): 0.3})
    other_curves, other_searched, other_exact = grid(case="DF-QF")
    curves.curves.update(other_curves.curves)
    searched.update(other_searched)
    state = slope.step(curves, searched)
    for point in other_searched:
        assert state[point]["error"] is None
        assert state[point]["estimate"] == pytest.approx(other_exact[point], abs=RESOLUTION_PS)


def test_prediction_short_of_the_minus_one_point_falls_back_to_the_ladder():
    curves, searched, exact = grid({(0, 0): 6.0, (1, 0): 5.0, (0, 1): 5.0, (1, 1): 30.0})
    state = slope.step(curves, searched)
    point = Point("DR-QR", CLOCKS[1], DATAS[1])
    entry = state[point]
    assert entry["predicted"] * max(PREDICTED) < 30.0
    assert entry["fell_back"]
    assert entry["estimate"] == pytest.approx(exact[point], abs=RESOLUTION_PS)


def grid_with_the_ladder_run():
    """The grid, with the first point's search already holding a run at every ladder offset."""
    curves, searched, exact = grid()
    point = Point("DR-QR", CLOCKS[0], DATAS[0])
    a, tau, t0 = curves.curves["DR-QR", CLOCKS[0], DATAS[0]]
    base = searched[point]["bound"].passing
    searched[point]["samples"] += [(base + s, a - tau * math.log(base + s - t0)) for s in SAMPLES_PS]
    return curves, searched, exact, point


# A point whose ladder offsets all lie within the thinning spacing of runs it already has asks for no run;
# it is estimated from those runs. Before, it stayed in its ladder stage and ended with neither a value
# nor an error (DR-QF of dfxtp_1 at 0.06/0.01 ns at cabin, in a clock-slew scan).
def test_point_with_every_ladder_sample_already_run_is_estimated():
    curves, searched, exact, point = grid_with_the_ladder_run()
    state = slope.step(curves, searched)
    assert state[point]["error"] is None
    assert state[point]["estimate"] == pytest.approx(exact[point], abs=RESOLUTION_PS)
    for entry in state.values():
        assert entry["error"] is None and entry["estimate"] is not None


def test_no_point_ends_without_a_value_or_an_error(monkeypatch):
    # a stage that wants nothing and never moves on: the step names it instead of leaving a blank
    monkeypatch.setattr(slope, "_advance", lambda point, entry, results, step: None)
    curves, searched, _exact, point = grid_with_the_ladder_run()
    state = slope.step(curves, searched)
    assert "no estimate" in state[point]["error"]
    assert all(entry["error"] for entry in state.values() if entry["estimate"] is None)
