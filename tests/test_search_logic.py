import subprocess
from types import SimpleNamespace

import pytest

from olflopwindow.decks_build import (COARSE_RESOLUTION_PS, COARSE_TSTEP_PS, FINE_EVEN_STEPS, FINE_MARGIN_PS,
                                      FINE_PROBE_PS, FINE_TSTEP_PS, MAX_SEARCH_RUNS, NUDGE_PS, PREDICT_MARGIN_PS,
                                      RESOLUTION_PS, SEEDED_STEP_PS, Point, Priming, _setup, _vector, relaxed_offset)
from olflopwindow.methods import passfail
from olflopwindow.spice import parse_log, render

# In place of a transient, a run captures at or above a boundary that depends on the time step, so the
# search deck's own loop is tested against boundaries we choose.
FAKE_RUN = """\
  echo "BEGIN $&runs"
  if noisy eq 1
    if runs eq 0
      echo "Error: injected, as ngspice logs an abort at a run's very last point"
    end
  end
  let edge = s_coarse[j]
  if ts lt {coarse}
    let edge = s_fine[j]
  end
  let valid = 1
  let cap = 0
  if x ge edge
    let cap = 1
  end
  let tcq = 400 + 10/(x - edge + 1)
  let x_w = floor(x)
  let x_p = x - x_w
  echo "RUN $&runs $&j x_w=$&x_w x_p=$&x_p ts=$&ts tcq=$&tcq valid=$&valid cap=$&cap"
  let runs = runs + 1
""".format(coarse=COARSE_TSTEP_PS)

USE = SimpleNamespace(vdd=1.8)
PRIMING = Priming(1460.0, 2920.0, 1460.0)


def search(tmp_path, boundaries, brackets=None, predicted=None, points=None, shift=0.0, noisy=False):
    """Run the search deck over (coarse, fine) boundaries, one search each; returns the parsed log."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    if points is None:
        points = [Point("DR-QR", 0.01, 0.01 + 0.01 * k, bracket=(brackets or {}).get(k),
                        predicted=(predicted or {}).get(k))
                  for k in range(len(boundaries))]
    setup = _setup(USE, points, False, PRIMING, shift).split("\n") + [f"let noisy = {int(noisy)}"]
    setup += _vector("s_coarse", [coarse for coarse, _fine in boundaries])
    setup += _vector("s_fine", [fine for _coarse, fine in boundaries])
    control = render("search.sp", {
        "setup": "\n".join(setup), "run": FAKE_RUN, "resolution": RESOLUTION_PS,
        "coarse_resolution": COARSE_RESOLUTION_PS, "fine_margin": FINE_MARGIN_PS, "fine_probe": FINE_PROBE_PS,
        "fine_even_steps": FINE_EVEN_STEPS,
        "coarse_tstep": f"{COARSE_TSTEP_PS:g}", "fine_tstep": f"{FINE_TSTEP_PS:g}",
        "nudge": 0.03, "coarse_step": 50.0, "seeded_step": SEEDED_STEP_PS, "max_runs": MAX_SEARCH_RUNS,
        "predict_margin": PREDICT_MARGIN_PS})
    deck = tmp_path / "logic.sp"
    deck.write_text(f"* search logic\nv1 a 0 1\nr1 a 0 1\n.control\n{control}\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    return parse_log(out.stdout, "logic")


def runs_of(result, item):
    return [run for run in result.runs if run.item == item]


def check_bound(result, item, coarse, fine):
    bound = passfail.boundary(result.results[item])
    assert bound.failing < fine <= bound.passing
    assert bound.passing - bound.failing < RESOLUTION_PS
    assert bound.coarse_failing < coarse <= bound.coarse_passing
    runs = runs_of(result, item)
    at = {round(run.values["x"], 6): run for run in runs}
    for value, captured in ((bound.passing, 1), (bound.failing, 0)):
        run = at[round(value, 6)]
        assert run.values["ts"] == FINE_TSTEP_PS
        assert run.values["cap"] == captured
    return bound, runs


# the fine boundary on either side of the coarse one, near and far
@pytest.mark.parametrize("shift", [0.0, 0.01, -0.01, 0.05, -0.05, 0.069, 0.071, -0.069, -0.071, 0.098, 0.13,
                                   -0.098, -0.13, 0.22, -0.22, 0.3, -0.3, 2.0, -2.0, 9.0])
def test_fine_bounds_straddle_the_fine_boundary(tmp_path, shift):
    coarse = 46.4518
    fine = coarse + shift
    result = search(tmp_path, [(coarse, fine)])
    assert result.failures == {}
    bound, runs = check_bound(result, 0, coarse, fine)
    fine_runs = [run for run in runs if run.values["ts"] == FINE_TSTEP_PS]
    middle = (bound.coarse_passing + bound.coarse_failing) / 2
    # the first fine run is the middle of the coarse bracket, a point no coarse run had
    assert fine_runs[0].values["x"] == pytest.approx(middle, abs=1e-6)
    if middle - FINE_PROBE_PS < fine <= middle + FINE_PROBE_PS:
        # one step from the middle towards the boundary turns the result
        assert len(fine_runs) == 2
    elif middle - 2 * FINE_PROBE_PS < fine <= middle + 2 * FINE_PROBE_PS:
        # the second step keeps the size of the first, so the bracket needs no halving
        assert FINE_EVEN_STEPS >= 2 and len(fine_runs) == 3
    else:
        assert len(fine_runs) >= 4


def test_every_point_of_a_deck_finishes(tmp_path):
    pairs = [(40.0, 40.2), (38.5, 38.1), (36.9, 36.9), (35.0, 37.5)]
    result = search(tmp_path, pairs)
    assert result.failures == {}
    for item, (coarse, fine) in enumerate(pairs):
        check_bound(result, item, coarse, fine)


# searches seeded by the previous point of the deck, which step outward when the first step fails
@pytest.mark.parametrize("rise", [7.9, 8.1, 20.0, 300.0, 460.0])
def test_seeded_search_steps_outward(tmp_path, rise):
    pairs = [(46.4518, 46.403), (46.4518 + rise, 46.403 + rise)]
    result = search(tmp_path, pairs)
    assert result.failures == {}
    check_bound(result, 1, *pairs[1])
    runs = runs_of(result, 1)
    seeded = runs[1].values["x"]
    assert seeded == pytest.approx(passfail.boundary(result.results[0]).passing + SEEDED_STEP_PS, abs=1e-6)
    if rise > 8.1:
        # every run up to the first capture above the seed steps outward, never back from the relaxed offset
        failures = [run for run in runs[1:] if run.values["cap"] == 0 and run.values["ts"] == COARSE_TSTEP_PS]
        assert failures[0].values["x"] == pytest.approx(seeded)
        above = [run.values["x"] for run in runs[2:] if run.values["ts"] == COARSE_TSTEP_PS]
        assert above[0] > seeded


def test_seeded_search_costs_less_than_a_fresh_one(tmp_path):
    pairs = [(46.4518, 46.403), (66.4518, 66.403)]
    seeded = runs_of(search(tmp_path, pairs), 1)
    fresh = runs_of(search(tmp_path / "fresh", [pairs[1]]), 0)
    assert len(seeded) < len(fresh)


# the value is the passing fine bound, never moved after the bisection ends
def test_value_is_the_last_fine_capture(tmp_path):
    result = search(tmp_path, [(46.4518, 46.403)])
    bound = passfail.boundary(result.results[0])
    last_fine = [run for run in runs_of(result, 0) if run.values["ts"] == FINE_TSTEP_PS][-1]
    assert passfail.value(bound) == bound.passing
    assert last_fine.values["x"] in (pytest.approx(bound.passing), pytest.approx(bound.failing))


# limits
def test_run_limit_stops_a_search(tmp_path):
    # the fine boundary far above: the upward steps run out of runs before one captures
    result = search(tmp_path, [(46.4518, 46.4518 + 1e9)])
    assert result.failures == {0: "limit"}
    assert len(runs_of(result, 0)) == MAX_SEARCH_RUNS


def test_relaxed_failure_stops_a_search(tmp_path):
    result = search(tmp_path, [(2000.0, 2000.0)])
    assert result.failures == {0: "norelax"}
    assert len(runs_of(result, 0)) == 1


@pytest.mark.parametrize("bracket, why", [((50.0, 47.0), "wide"), ((45.0, 40.0), "narrow")])
def test_given_bracket_that_misses(tmp_path, bracket, why):
    result = search(tmp_path, [(46.4518, 46.403)], {0: bracket})
    assert result.failures == {0: why}


def test_given_bracket_that_holds(tmp_path):
    result = search(tmp_path, [(46.4518, 46.403)], {0: (48.3, 44.6)})
    check_bound(result, 0, 46.4518, 46.403)


# the bounds travel as whole and fractional parts
def test_bounds_keep_their_sub_femtosecond_digits(tmp_path):
    coarse = 146.4518371
    result = search(tmp_path, [(coarse, coarse - 0.0123456)])
    bound = passfail.boundary(result.results[0])
    assert bound.failing < coarse - 0.0123456 <= bound.passing
    # six significant digits would round a bound above 100 ps to 1 fs
    assert round(bound.passing, 3) != bound.passing or round(bound.failing, 3) != bound.failing


# garbled result lines fail
@pytest.mark.parametrize("line", [
    {"lo": 46.45, "hi": 46.40, "lo5": 46.5, "nrun": 20},
    {"lo": 46.40, "hi": 46.45, "lo5": 46.5, "hi5": 46.4, "nrun": 20},
    {"lo": 46.60, "hi": 46.45, "lo5": 46.5, "hi5": 46.4, "nrun": 20},
])
def test_garbled_result_fails(line):
    with pytest.raises(passfail.SearchError):
        passfail.boundary(line)


# predicted brackets
BOUNDARY = 46.403
COARSE = 46.4518
# five halvings take the 3.1 ps predicted bracket under the 0.1 ps coarse resolution (3.1 / 32 = 0.097 ps)
COARSE_HALVINGS = 5


def check_fine(result, item, fine):
    bound = passfail.boundary(result.results[item])
    assert bound.failing < fine <= bound.passing
    assert bound.passing - bound.failing < RESOLUTION_PS
    assert bound.runs == len(runs_of(result, item))
    at = {round(run.values["x"], 6): run for run in runs_of(result, item)}
    for value, captured in ((bound.passing, 1), (bound.failing, 0)):
        run = at[round(value, 6)]
        assert run.values["ts"] == FINE_TSTEP_PS
        assert run.values["cap"] == captured
    return bound


def predicted_search(tmp_path, miss):
    return search(tmp_path, [(COARSE, BOUNDARY)], predicted={0: BOUNDARY + miss})


def coarse_first(runs):
    """Every coarse-step run comes before the first fine one."""
    steps = [run.values["ts"] for run in runs]
    first_fine = steps.index(FINE_TSTEP_PS)
    return all(step == COARSE_TSTEP_PS for step in steps[:first_fine]) and \
        all(step == FINE_TSTEP_PS for step in steps[first_fine:])


@pytest.mark.parametrize("miss", [0.0, 0.4, -0.4, 1.5, -1.5])
def test_prediction_within_the_margin(tmp_path, miss):
    result = predicted_search(tmp_path, miss)
    assert result.failures == {}
    bound = check_fine(result, 0, BOUNDARY)
    assert bound.predicted and not bound.fell_back
    assert bound.coarse_failing < COARSE <= bound.coarse_passing
    runs = runs_of(result, 0)
    assert coarse_first(runs)
    top, bottom = runs[1].values, runs[2].values
    assert (top["x"], top["cap"], top["ts"]) == (
        pytest.approx(BOUNDARY + miss + PREDICT_MARGIN_PS, abs=1e-6), 1, COARSE_TSTEP_PS)
    assert (bottom["x"], bottom["cap"], bottom["ts"]) == (
        pytest.approx(BOUNDARY + miss - PREDICT_MARGIN_PS, abs=1e-6), 0, COARSE_TSTEP_PS)
    # the coarse bisection starts from the confirmed bracket, not from steps
    coarse = [run for run in runs if run.values["ts"] == COARSE_TSTEP_PS]
    assert len(coarse) == 1 + 2 + COARSE_HALVINGS


def test_predicted_search_costs_less_than_an_unpredicted_one(tmp_path):
    predicted = runs_of(predicted_search(tmp_path / "predicted", 0.4), 0)
    plain = runs_of(search(tmp_path / "plain", [(COARSE, BOUNDARY)]), 0)
    assert len(predicted) < len(plain)
    # and it runs no more fine runs
    assert sum(r.values["ts"] == FINE_TSTEP_PS for r in predicted) <= sum(
        r.values["ts"] == FINE_TSTEP_PS for r in plain)


# a prediction 10 ps off: the failed confirmation sends coarse steps outward from it
@pytest.mark.parametrize("miss", [-10.0, 10.0])
def test_prediction_off_falls_back(tmp_path, miss):
    result = predicted_search(tmp_path, miss)
    assert result.failures == {}
    bound = check_fine(result, 0, BOUNDARY)
    assert bound.predicted and bound.fell_back
    assert bound.coarse_failing < COARSE <= bound.coarse_passing
    runs = runs_of(result, 0)
    assert coarse_first(runs)
    top = runs[1].values
    assert top["x"] == pytest.approx(BOUNDARY + miss + PREDICT_MARGIN_PS, abs=1e-6)
    if miss < 0:
        moved = runs[2].values
        assert top["cap"] == 0
        assert moved["x"] > top["x"]
    else:
        bottom = runs[2].values
        assert top["cap"] == 1
        assert (bottom["x"], bottom["cap"]) == (pytest.approx(BOUNDARY + miss - PREDICT_MARGIN_PS, abs=1e-6), 1)
        moved = runs[3].values
        assert moved["x"] < bottom["x"]


@pytest.mark.parametrize("miss", [-10.0, 10.0])
def test_first_step_after_a_failed_confirmation_is_the_seeded_step(tmp_path, miss):
    result = predicted_search(tmp_path, miss)
    runs = runs_of(result, 0)
    failed = runs[1] if miss < 0 else runs[2]
    moved = runs[runs.index(failed) + 1]
    assert abs(moved.values["x"] - failed.values["x"]) == pytest.approx(SEEDED_STEP_PS, abs=1e-6)


# either side of the margin around the coarse boundary, on the top and on the bottom
@pytest.mark.parametrize("miss, falls_back", [
    (-(PREDICT_MARGIN_PS + 0.01), True),
    (-(PREDICT_MARGIN_PS - 0.01), False),
    (PREDICT_MARGIN_PS - 0.01, False),
    (PREDICT_MARGIN_PS + 0.01, True),
])
def test_prediction_at_the_edge_of_the_margin(tmp_path, miss, falls_back):
    result = search(tmp_path, [(COARSE, BOUNDARY)], predicted={0: COARSE + miss})
    assert result.failures == {}
    bound = check_fine(result, 0, BOUNDARY)
    assert bound.predicted
    assert bound.fell_back is falls_back
    assert bound.coarse_failing < COARSE <= bound.coarse_passing
    if not falls_back:
        coarse = [run for run in runs_of(result, 0) if run.values["ts"] == COARSE_TSTEP_PS]
        assert len(coarse) == 1 + 2 + COARSE_HALVINGS


# a predicted top just under and just over the relaxed run
@pytest.mark.parametrize("below, predicted", [(0.01, True), (-0.01, False)])
def test_prediction_just_under_the_relaxed_run(tmp_path, below, predicted):
    point = Point("DR-QR", 0.01, 0.01)
    relaxed = relaxed_offset(point)
    edge = relaxed - 1.0
    guess = relaxed - PREDICT_MARGIN_PS - below
    result = search(tmp_path, [(edge, edge)], points=[Point("DR-QR", 0.01, 0.01, predicted=guess)])
    assert result.failures == {}
    bound = check_fine(result, 0, edge)
    assert bound.predicted is predicted
    assert not bound.fell_back


# neighbours searched earlier in the deck predict the last point of a 2 x 2 grid
CLOCKS, DATAS = (0.01, 0.1), (0.02, 0.2)


class Decks:
    """Hands passfail.search's order to the fake-run deck, one case a deck."""

    def __init__(self, tmp_path, fine):
        self.tmp_path, self.fine = tmp_path, fine
        self.orders = []

    def run_searches(self, order, label):
        self.orders.append(order)
        boundaries = [(self.fine[p] + 0.0488, self.fine[p]) for p in order]
        return [(label, order, search(self.tmp_path, boundaries, points=order))]


def test_neighbours_predict_the_inner_point(tmp_path):
    fine = {Point("DF-QF", CLOCKS[i], DATAS[j]): 40.0 + 3.25 * i + 7.5 * j for i in range(2) for j in range(2)}
    low_clock, low_data, both, inner = (Point("DF-QF", CLOCKS[i], DATAS[j]) for i, j in ((0, 1), (1, 0), (0, 0),
                                                                                           (1, 1)))
    assert fine[inner] == fine[low_clock] + fine[low_data] - fine[both]
    decks = Decks(tmp_path, fine)
    found = passfail.search(decks, [inner, low_data, both, low_clock])
    order, = decks.orders
    assert order == [both, low_clock, low_data, inner]
    for point in order:
        bound = found[point]["bound"]
        assert bound.failing < fine[point] <= bound.passing
        assert bound.predicted is (point == inner)
        assert not bound.fell_back
    bound = found[inner]["bound"]
    assert bound.coarse_failing < fine[inner] + 0.0488 <= bound.coarse_passing
    assert bound.runs == found[inner]["runs"]
    # the relaxed run, then the confirmed top of the predicted bracket
    samples = [x for x, _tcq in found[inner]["samples"]]
    assert samples[:2] == [pytest.approx(relaxed_offset(inner)),
                           pytest.approx(fine[inner] + PREDICT_MARGIN_PS, abs=2 * RESOLUTION_PS)]

    # the same search with no neighbours before it
    alone = search(tmp_path / "alone", [(fine[inner] + 0.0488, fine[inner])], points=[inner])
    assert not passfail.boundary(alone.results[0]).predicted
    assert bound.runs < len(runs_of(alone, 0))


def test_deck_result_flags_the_predicted_search(tmp_path):
    fine = [40.0, 47.5, 43.25, 50.75]
    points = [Point("DF-QF", c, d) for c in CLOCKS for d in DATAS]
    result = search(tmp_path, [(value + 0.0488, value) for value in fine], points=points)
    assert result.failures == {}
    assert [result.results[k]["predicted"] for k in range(4)] == [0, 0, 0, 1]
    passing = [passfail.boundary(result.results[k]).passing for k in range(3)]
    top = runs_of(result, 3)[1].values
    assert top["x"] == pytest.approx(passing[1] + passing[2] - passing[0] + PREDICT_MARGIN_PS, abs=1e-6)
    assert top["ts"] == COARSE_TSTEP_PS


# on the first data slew, the point one clock slew lower seeds the search, not the end of the row before
def test_first_data_slew_seeded_from_one_clock_slew_lower(tmp_path):
    points = [Point("DF-QF", 0.01, 0.01), Point("DF-QF", 0.01, 0.75), Point("DF-QF", 0.1, 0.01)]
    boundaries = [(95.96, 95.93), (412.27, 412.23), (68.0, 67.97)]
    result = search(tmp_path, boundaries, points=points)
    assert result.failures == {}
    for item, (coarse, fine) in enumerate(boundaries):
        check_bound(result, item, coarse, fine)
    seeded = runs_of(result, 2)[1].values["x"]
    assert seeded == pytest.approx(passfail.boundary(result.results[0]).passing + SEEDED_STEP_PS, abs=1e-6)
    far = runs_of(search(tmp_path / "far", boundaries[1:], points=points[1:]), 1)
    assert len(runs_of(result, 2)) < len(far)


# a bracket given at the fine step, as the unseen-offset check gives it
def fine_bracket(tmp_path, shift):
    top, bottom = BOUNDARY + 0.0478, BOUNDARY - 0.0469
    point = Point("DR-QR", 0.01, 0.01, bracket=(top, bottom), step=FINE_TSTEP_PS)
    return search(tmp_path, [(COARSE + shift, BOUNDARY + shift)], points=[point]), top, bottom


def test_fine_bracket_that_holds_takes_two_runs(tmp_path):
    result, top, bottom = fine_bracket(tmp_path, 0.0)
    assert result.failures == {}
    bound = check_fine(result, 0, BOUNDARY)
    assert (bound.passing, bound.failing) == (pytest.approx(top, abs=1e-6), pytest.approx(bottom, abs=1e-6))
    assert bound.runs == 2
    assert bound.coarse_passing is None and bound.coarse_failing is None


@pytest.mark.parametrize("shift", [0.3, -0.3, 0.06, -0.06, 1.9, -1.9])
def test_fine_bracket_steps_outward_where_it_does_not_hold(tmp_path, shift):
    result, top, bottom = fine_bracket(tmp_path, shift)
    assert result.failures == {}
    check_fine(result, 0, BOUNDARY + shift)
    runs = runs_of(result, 0)
    assert all(run.values["ts"] == FINE_TSTEP_PS for run in runs)
    # the end that did not hold was passed by a step outward
    offsets = [run.values["x"] for run in runs]
    assert max(offsets) > top + 1e-6 if shift > 0 else min(offsets) < bottom - 1e-6


def test_fine_bracket_far_off_runs_out(tmp_path):
    result, _top, _bottom = fine_bracket(tmp_path, 1e9)
    assert result.failures == {0: "limit"}
    assert len(runs_of(result, 0)) == MAX_SEARCH_RUNS


# a run the deck took as valid but whose log voids it: the point's search runs again, nudged
class NoisyDecks:
    def __init__(self, tmp_path, noisy):
        self.tmp_path, self.noisy = tmp_path, list(noisy)
        self.calls = []

    def run_searches(self, order, label, shift=0.0):
        self.calls.append((label, list(order), shift))
        result = search(self.tmp_path / label, [(COARSE, BOUNDARY)] * len(order), points=order, shift=shift,
                        noisy=self.noisy.pop(0))
        return [(label, order, result)]


def test_search_with_a_noisy_run_runs_again_nudged(tmp_path):
    decks = NoisyDecks(tmp_path, [True, False])
    found = passfail.search(decks, [SETUP_POINT], label="noisy")
    assert [(label, shift) for label, _order, shift in decks.calls] == [("noisy", 0.0),
                                                                        ("noisy_retry", NUDGE_PS)]
    bound = found[SETUP_POINT]["bound"]
    assert bound.failing < BOUNDARY <= bound.passing
    # the repeat's relaxed run sits NUDGE_PS from the relaxed offset
    assert found[SETUP_POINT]["samples"][0][0] == pytest.approx(relaxed_offset(SETUP_POINT) + NUDGE_PS)


def test_noisy_run_in_the_repeat_too_stops(tmp_path):
    decks = NoisyDecks(tmp_path, [True, True])
    with pytest.raises(passfail.SearchError, match="nudged repeat"):
        passfail.search(decks, [SETUP_POINT], label="noisy")


SETUP_POINT = Point("DR-QR", 0.01, 0.01)
