import pytest

from olflopwindow.decks_build import COARSE_TSTEP_PS, FINE_TSTEP_PS, Point
from olflopwindow.methods import passfail
from olflopwindow.verify import PASSFAIL_EARLY_PS

# the review's case for the 1 ps finish: DR-QF at 0.01/0.01 ns, extracted dfrtp_4 at cabin
POINT = Point("DR-QF", 0.01, 0.01)


@pytest.fixture(scope="module")
def finished(probed):
    sweeper = probed
    bound = passfail.search(sweeper, [POINT], label="fine_step")[POINT]["bound"]
    value = passfail.value(bound)
    wanted = {"coarse_passing": (bound.coarse_passing, COARSE_TSTEP_PS),
              "coarse_failing": (bound.coarse_failing, COARSE_TSTEP_PS),
              "coarse_passing_fine": (bound.coarse_passing, FINE_TSTEP_PS),
              "passing": (bound.passing, FINE_TSTEP_PS),
              "failing": (bound.failing, FINE_TSTEP_PS),
              "value": (value, FINE_TSTEP_PS),
              "early": (value - PASSFAIL_EARLY_PS, FINE_TSTEP_PS)}
    points = {name: Point(POINT.case, POINT.clock_slew, POINT.data_slew, offset, step=step)
              for name, (offset, step) in wanted.items()}
    measured = sweeper.offsets(list(dict.fromkeys(points.values())), "fine_step_runs")
    return bound, value, {name: measured[point]["cap"] for name, point in points.items()}


def test_both_boundaries_are_bracketed(finished):
    bound, _value, cap = finished
    assert cap["coarse_passing"] == 1 and cap["coarse_failing"] == 0
    assert cap["passing"] == 1 and cap["failing"] == 0
    assert bound.passing - bound.failing < 0.1
    # the two steps put the boundary apart, by well under a picosecond
    assert bound.passing != pytest.approx(bound.coarse_passing, abs=1e-4)
    assert abs(bound.passing - bound.coarse_passing) < 0.5


# Listed miss: with the hold runs' early edge and its settling at the run's own step, the 1 ps boundary at this
# point moved and the coarse passing bound now lies inside the fine bracket, so it captures at 1 ps as well.
@pytest.mark.xfail(strict=True, reason="the review's case no longer shows at this point once hold runs step their "
                                       "early edge through its settling")
def test_coarse_value_fails_at_the_fine_step(finished):
    # what the review found: a value that captures at 5 ps need not capture at 1 ps
    bound, _value, cap = finished
    assert bound.coarse_passing < bound.passing
    assert cap["coarse_passing_fine"] == 0


def test_reported_value_captures_at_the_fine_step(finished):
    bound, value, cap = finished
    assert value == bound.passing
    assert cap["value"] == 1
    assert cap["early"] == 0
