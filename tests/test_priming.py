import math

import pytest

from olflopwindow.decks_build import (PRIME_TCQ, QUIET_MOVE, QUIET_SPANS, SETTLE_TCQ, Point, Priming, constraint_deck,
                                      relaxed_offset)
from olflopwindow.models import prepare as prepare_models
from olflopwindow.spice import Runner
from olflopwindow.sweep import Sweeper

CASES = ("DR-QR", "DF-QF", "DR-QF", "DF-QR")
EARLIER_PS = 2000.0
SHIFT_LIMIT_PS = 0.1
# relaxed t_CQ of extracted dfrtp_4 (rise, fall) seen when the priming was sized, ps
EXPECTED = {"cabin": (389.9, 484.6), "underhood": (654.6, 791.1)}


@pytest.fixture(scope="module", params=["cabin", "underhood"])
def primed(flop, request):
    use = flop[request.param]
    sweeper = Sweeper(flop["kit"], use, flop["cell"], flop["build"], Runner(flop["build"], workers=2),
                      flop["extracted"])
    return use, sweeper, sweeper.probe()


def test_priming_is_sized_from_the_relaxed_tcq(primed):
    use, sweeper, delays = primed
    rise, fall = EXPECTED[use.name]
    # a swapped use or a rise taken for a fall would fall outside these
    assert delays["DR-QR"] == pytest.approx(rise, abs=2.0)
    assert delays["DF-QF"] == pytest.approx(fall, abs=2.0)
    span = math.ceil(PRIME_TCQ * fall / 10) * 10
    settle = max(math.ceil(SETTLE_TCQ * fall / 10) * 10, 1000.0)
    assert sweeper.priming == Priming(span, QUIET_SPANS * span, settle)
    # the settling window follows the netlist: the first slice's 1 ns at cabin, longer at underhood
    assert settle == (1000.0 if use.name == "cabin" else 1590.0)


def test_earlier_priming_moves_tcq_under_the_limit(primed):
    _use, sweeper, _delays = primed
    relaxed = [Point(case, 0.01, 0.01) for case in CASES]
    points = [Point(p.case, 0.01, 0.01, relaxed_offset(p)) for p in relaxed]
    points += [Point(p.case, 0.01, 0.01, relaxed_offset(p) / 2) for p in relaxed]
    now = sweeper.offsets(points, "priming_now")
    priming = sweeper.priming
    earlier = sweeper.offsets(points, "priming_earlier",
                              Priming(priming.width, priming.quiet + EARLIER_PS, priming.settle))
    for point in points:
        assert now[point]["cap"] == 1 and earlier[point]["cap"] == 1
        assert abs(earlier[point]["tcq"] - now[point]["tcq"]) < SHIFT_LIMIT_PS, point


# the review's case: the first slice's 300 ps pulse, measured edge at 600 ps
def test_q_still_moving_before_the_edge_voids_the_run(flop):
    use = flop["cabin"]
    runner = Runner(flop["build"], workers=1)
    old = Priming(283.3333, 183.3333, 1000.0)
    assert old.times()["tp"] == 600.0
    point = Point("DR-QR", 0.01, 0.01, 46.5)
    models = prepare_models(flop["kit"], use.process, flop["extracted"], flop["build"])
    text = constraint_deck(flop["kit"], use, flop["cell"], flop["extracted"], models, old, [point], False,
                           "old priming")
    result, _cached = runner.run("old_priming", text)
    run, = result.runs
    assert run.void
    assert run.values["valid"] == 0
    assert run.values["qmove"] > QUIET_MOVE
    # Q had reached the primed rail at the edge, so only the quiet window catches it
    assert abs(run.values["qpre"] - 0) < 0.1
