from types import SimpleNamespace

import pytest

from olflopwindow.decks_build import Point, Priming, _setup, neighbours, seeds

CLOCKS, DATAS = (0.01, 0.1, 0.5), (0.02, 0.2, 1.0)
NONE = (-1, -1, -1)


def row_major(case="DR-QR", **extra):
    return [Point(case, c, d, **extra) for c in CLOCKS for d in DATAS]


# one case, 3 x 3, in the order passfail.search gives
def test_inner_points_get_three_earlier_indices():
    found = neighbours(row_major())
    for k, (n1, n2, n3) in enumerate(found):
        i, j = divmod(k, 3)
        if i == 0 or j == 0:
            assert (n1, n2, n3) == NONE
        else:
            assert (n1, n2, n3) == (k - 3, k - 1, k - 4)
            assert max(n1, n2, n3) < k


def test_neighbours_later_in_the_deck_are_not_used():
    found = neighbours(row_major()[::-1])
    assert found == [NONE] * 9


def test_column_major_order_finds_the_same_points():
    points = [Point("DR-QR", c, d) for d in DATAS for c in CLOCKS]
    found = neighbours(points)
    for k, point in enumerate(points):
        j, i = divmod(k, 3)
        if i == 0 or j == 0:
            assert found[k] == NONE
            continue
        lower_clock, lower_data, both = (points[n] for n in found[k])
        assert (lower_clock.clock_slew, lower_clock.data_slew) == (CLOCKS[i - 1], DATAS[j])
        assert (lower_data.clock_slew, lower_data.data_slew) == (CLOCKS[i], DATAS[j - 1])
        assert (both.clock_slew, both.data_slew) == (CLOCKS[i - 1], DATAS[j - 1])


def test_missing_neighbour_gives_none():
    points = [p for p in row_major() if (p.clock_slew, p.data_slew) != (0.1, 0.2)]
    found = dict(zip(points, neighbours(points)))
    assert found[Point("DR-QR", 0.5, 0.2)] == NONE
    assert found[Point("DR-QR", 0.1, 1.0)] == NONE
    assert found[Point("DR-QR", 0.5, 1.0)] == NONE


# a search with its own bracket or prediction takes none from its neighbours
@pytest.mark.parametrize("extra", [{"bracket": (48.3, 44.6)}, {"predicted": 46.4}, {"predicted": 0.0}])
def test_bracket_or_prediction_gets_none(extra):
    points = row_major()
    points[4] = Point("DR-QR", CLOCKS[1], DATAS[1], **extra)
    found = neighbours(points)
    assert found[4] == NONE
    assert found[8] == (5, 7, 4)


def test_two_cases_never_point_across():
    points = row_major("DR-QR") + row_major("DF-QF")
    found = neighbours(points)
    for k, near in enumerate(found):
        for n in near:
            if n >= 0:
                assert points[n].case == points[k].case
    assert found[13] == (10, 12, 9)
    assert found[4] == (1, 3, 0)


def test_other_case_does_not_stand_in_for_a_missing_neighbour():
    setup = [Point("DR-QR", c, d) for c in CLOCKS[:2] for d in DATAS[:2]]
    hold = [Point("DF-QR", CLOCKS[1], DATAS[1])]
    found = neighbours(setup + hold)
    assert found[3] == (1, 2, 0)
    assert found[4] == NONE


def test_interleaved_cases():
    points = [p for pair in zip(row_major("DR-QR"), row_major("DF-QF")) for p in pair]
    found = neighbours(points)
    for k, near in enumerate(found):
        assert all(n < 0 or (points[n].case == points[k].case and n < k) for n in near)
    assert found[2 * 4] == (2 * 1, 2 * 3, 2 * 0)
    assert found[2 * 4 + 1] == (2 * 1 + 1, 2 * 3 + 1, 2 * 0 + 1)


# the deck's vectors
def test_search_setup_carries_neighbours_and_predictions():
    points = [Point("DR-QR", c, d) for c in CLOCKS[:2] for d in DATAS[:2]]
    points[1] = Point("DR-QR", CLOCKS[0], DATAS[1], predicted=47.25)
    lines = _setup(SimpleNamespace(vdd=1.8), points, False, Priming(1460.0, 2920.0, 1460.0)).split("\n")
    assert "let s_n1[3] = 1" in lines
    assert "let s_n2[3] = 2" in lines
    assert "let s_n3[3] = 0" in lines
    assert "let s_n1[0] = -1" in lines
    assert "let s_pred[1] = 47.25" in lines
    assert "let s_pred[0] = -1e+09" in lines


# seeds on the first data slew
def test_first_data_slew_is_seeded_from_one_clock_slew_lower():
    points = row_major()
    found = seeds(points)
    for k, point in enumerate(points):
        i, j = CLOCKS.index(point.clock_slew), DATAS.index(point.data_slew)
        if j == 0 and i > 0:
            assert points[found[k]] == Point(point.case, CLOCKS[i - 1], DATAS[0])
        else:
            assert found[k] == -1


def test_seed_later_in_the_deck_or_bracketed_is_not_used():
    points = list(reversed(row_major()))
    assert seeds(points) == [-1] * len(points)
    bracketed = [Point(p.case, p.clock_slew, p.data_slew, bracket=(1.0, 0.0)) for p in row_major()]
    assert seeds(bracketed) == [-1] * len(bracketed)
