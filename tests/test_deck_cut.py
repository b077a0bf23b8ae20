import math

import pytest

from olflopwindow.decks_build import COARSE_TSTEP_PS, FINE_TSTEP_PS, Point, Priming
from olflopwindow.sweep import DECK_POINTS, Sweeper, SweepError, cut, expected_points, search_points

CABIN = Priming(1460.0, 4380.0, 1000.0)


def weights_of(pieces, weight):
    return [sum(weight[item] for item in piece) for piece in pieces]


def test_equal_weights_give_an_even_number_of_equal_pieces():
    pieces = cut(list(range(10)), [1.0] * 10, target=3.0)
    assert pieces == [[0, 1], [2, 3, 4], [5, 6], [7, 8, 9]]


@pytest.mark.parametrize("weights", [[8.0, 1.0, 1.0, 1.0, 1.0, 3.0, 2.0, 2.0, 1.0],
                                     [1.0, 2.0, 2.0, 3.0, 1.0, 1.0, 1.0, 1.0, 8.0]])
def test_unequal_weights_in_both_orders(weights):
    items = list(range(len(weights)))
    pieces = cut(items, weights, target=6.0)
    # every item once, in its order
    assert [item for piece in pieces for item in piece] == items
    assert len(pieces) == 4
    found = weights_of(pieces, weights)
    # each piece lies within one item's weight of the even share
    share = sum(weights) / 4
    assert all(abs(w - share) <= max(weights) for w in found)


def test_fewer_items_than_pieces_gives_one_piece_each():
    assert cut(["a", "b", "c"], [5.0, 5.0, 5.0], target=1.0) == [["a"], ["b"], ["c"]]


def test_a_single_run_is_one_deck():
    assert cut(["a"], [1e9], target=1.0) == [["a"]]
    assert cut(["a"], [1.0], target=100.0) == [["a"]]


def test_a_light_round_is_still_cut_in_two():
    assert cut(list(range(6)), [1.0] * 6, target=100.0) == [[0, 1, 2], [3, 4, 5]]


def test_weight_just_past_the_target_adds_two_pieces():
    assert len(cut(list(range(8)), [1.0] * 8, target=4.0)) == 2
    assert len(cut(list(range(8)), [1.0] * 7 + [1.01], target=4.0)) == 4


def test_no_items_gives_no_decks():
    assert cut([], []) == []


@pytest.mark.parametrize("weights", [[1.0, float("nan")], [1.0, 0.0], [1.0, -2.0], [1.0], [1.0, math.inf]])
def test_garbled_weights_fail(weights):
    with pytest.raises(SweepError):
        cut(["a", "b"], weights)


# the run model: more points at the fine step, for a hold run and for slow ramps
def test_expected_points_follow_step_kind_and_slews():
    setup = Point("DR-QR", 0.01, 0.01, 40.0)
    hold = Point("DR-QF", 0.01, 0.01, 40.0)
    slow = Point("DR-QR", 1.5, 1.5, 40.0)
    assert expected_points(setup, CABIN, FINE_TSTEP_PS) > 3 * expected_points(setup, CABIN, COARSE_TSTEP_PS)
    assert expected_points(hold, CABIN) - expected_points(setup, CABIN) == pytest.approx(1460.0 / 5)
    assert expected_points(slow, CABIN) > expected_points(setup, CABIN)


# hand figures: a setup run at 0.01/0.01 ns, 40 ps, 1 ps step at cabin, and a fine search from a bracket
def test_expected_points_by_hand():
    point = Point("DR-QR", 0.01, 0.01, 40.0, step=FINE_TSTEP_PS)
    ramp = 16.6667
    fine = 0.55 * 1460 + 0.37 * ramp + 0.38 * ramp + 0.78 * 40
    assert expected_points(point, CABIN) == pytest.approx(95 + fine, rel=1e-4)
    bracketed = Point("DR-QR", 0.01, 0.01, bracket=(40.0, 39.9), step=FINE_TSTEP_PS)
    fine = 0.87 * 1460 + 0.58 * ramp + 0.45 * ramp + 0.40 * 40
    assert search_points(bracketed, CABIN) == pytest.approx(3.75 * (62 + fine), rel=1e-4)


class Recording:
    """A runner that keeps the decks it is given and runs none."""

    def __init__(self, workers):
        self.workers = workers
        self.decks = []

    def run_many(self, decks, weights=None):
        self.decks += decks
        raise StopIteration


def deck_texts(flop, workers, points, search):
    runner = Recording(workers)
    sweeper = Sweeper(flop["kit"], flop["cabin"], flop["cell"], flop["build"], runner, flop["extracted"], CABIN)
    with pytest.raises(StopIteration):
        if search:
            sweeper.run_searches(points, "cut")
        else:
            sweeper.offsets(points, "cut")
    return runner.decks


@pytest.mark.parametrize("search", [False, True])
def test_decks_do_not_depend_on_the_workers(flop, search):
    if search:
        points = [Point(case, c, d, bracket=(40.0, 39.9), step=FINE_TSTEP_PS)
                  for case in ("DR-QR", "DF-QR") for c in (0.01, 0.5, 1.5) for d in (0.01, 0.3, 1.5)]
    else:
        points = [Point(case, c, d, 40.0 + k, step=FINE_TSTEP_PS)
                  for k, case in enumerate(("DR-QR", "DF-QR")) for c in (0.01, 0.5, 1.5) for d in (0.01, 0.3, 1.5)
                  for _ in range(6)]
    one = deck_texts(flop, 1, points, search)
    eight = deck_texts(flop, 8, points, search)
    assert len(one) >= 2
    assert one == eight


# searches seeded by their neighbours keep one deck per case however heavy
def test_seeded_searches_keep_one_deck_per_case(flop):
    points = [Point(case, c, d) for case in ("DR-QR", "DF-QF") for c in (0.01, 0.1, 0.3, 0.5, 0.75, 1.0, 1.5)
              for d in (0.01, 0.06, 0.18, 0.3, 0.5, 1.0, 1.5)]
    assert sum(search_points(p, CABIN) for p in points) > 4 * DECK_POINTS
    decks = deck_texts(flop, 2, points, True)
    assert len(decks) == 2
