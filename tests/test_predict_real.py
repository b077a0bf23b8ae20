import pytest

from olflopwindow.decks_build import Point
from olflopwindow.methods import passfail, pushout, slope

# one real grid point, extracted dfrtp_4 at cabin
POINT = Point("DF-QF", 0.01, 0.01)


@pytest.fixture(scope="module")
def bench(probed):
    sweeper = probed
    plain = passfail.search(sweeper, [POINT], label="predict_plain")[POINT]
    return {"sweeper": sweeper, "plain": plain}


def predicted(value):
    return Point(POINT.case, POINT.clock_slew, POINT.data_slew, predicted=value)


# predicted brackets, right, 10 ps low, 10 ps high
def test_predictions_end_on_the_same_boundary(bench):
    reference = bench["plain"]["bound"]
    value = reference.passing
    points = {"near": predicted(value + 0.3), "low": predicted(value - 10.0), "high": predicted(value + 10.0)}
    found = passfail.search(bench["sweeper"], list(points.values()), label="predict_real")
    for name, point in points.items():
        bound = found[point]["bound"]
        assert bound.predicted
        assert bound.fell_back == (name != "near")
        assert bound.passing - bound.failing < passfail.RESOLUTION_PS
        assert abs(bound.passing - value) < passfail.RESOLUTION_PS
        fine = dict(found[point]["fine"])
        assert bound.passing in fine
    near = found[points["near"]]
    # confirmed and bisected at the coarse step first, then finished at 1 ps
    assert near["bound"].coarse_failing < near["bound"].coarse_passing
    assert len(near["fine"]) <= len(bench["plain"]["fine"]) + 2
    assert near["runs"] < bench["plain"]["runs"]


# slope from a predicted distance, 10 ps off and all past -1
@pytest.fixture(scope="module")
def slopes(bench):
    searched = {POINT: bench["plain"]}
    ladder = slope.step(bench["sweeper"], searched, label="predict_ladder")[POINT]
    distance = ladder["estimate"] - bench["plain"]["bound"].passing
    off = slope.step(bench["sweeper"], searched, label="predict_off", predicted={POINT: distance + 10.0})[POINT]
    past = slope.step(bench["sweeper"], searched, label="predict_past", predicted={POINT: 3.0 * distance})[POINT]
    return ladder, off, past, distance


def test_wrong_distances_end_on_the_same_point(slopes):
    ladder, off, past, distance = slopes
    assert ladder["error"] is None and 15.0 < distance < 45.0
    for entry in (off, past):
        assert entry["error"] is None
        assert abs(entry["estimate"] - ladder["estimate"]) < 0.5
    assert not off["fell_back"]
    assert past["fell_back"]
    assert off["runs"] < ladder["runs"] + 3


# pushout on the same point, and a second simulation at its value
def test_pushout_value_repeats_at_s(bench, slopes):
    ladder = slopes[0]
    found = pushout.step(bench["sweeper"], {POINT: bench["plain"]}, {POINT: ladder}, label="predict_pushout")[POINT]
    assert found["error"] is None
    beyond, within = found["bracket"]
    assert within[0] - beyond[0] < pushout.RESOLUTION_PS
    reference = bench["plain"]["relaxed_tcq"]
    assert found["reference"] == reference
    goal = 1.10 * reference
    run = bench["sweeper"].offsets([Point(POINT.case, POINT.clock_slew, POINT.data_slew, found["value"])],
                                   "predict_pushout_again")
    (values,) = run.values()
    assert values["cap"] == 1
    # the value is linear between bracket ends under 0.5 ps apart, so t_CQ there is close to the goal
    assert values["tcq"] == pytest.approx(goal, abs=1.5)
