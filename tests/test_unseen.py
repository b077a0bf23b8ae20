import pytest

import olflopwindow.verify as verify

from olflopwindow.decks_build import Point
from olflopwindow.methods.passfail import Boundary
from olflopwindow.verify import BRACKET_PS, NARROW_BRACKET_PS, fresh_brackets


class Searched:
    """Searches whose boundary lies at a given offset per point; a bracket that misses it is refused."""

    def __init__(self, boundaries):
        self.boundaries = boundaries
        self.labels = []

    def search(self, points, label, tolerate):
        self.labels.append((label, len(points)))
        found = {}
        for point in points:
            top, bottom = point.bracket
            edge = self.boundaries[(point.case, point.clock_slew, point.data_slew)]
            if bottom >= edge:
                found[point] = {"why": "wide"}
            elif top < edge:
                found[point] = {"why": "narrow"}
            else:
                found[point] = {"bound": Boundary(edge + 0.04, edge - 0.04, 12)}
        return found


POINTS = [Point("DR-QR", 0.01, 0.01), Point("DF-QF", 0.1, 0.03), Point("DR-QF", 0.5, 0.5)]


@pytest.fixture(autouse=True)
def fake_search(monkeypatch):
    # the bracketed searches go to the fake in place of the search decks
    monkeypatch.setattr(verify.passfail, "search",
                        lambda sweeper, points, label, tolerate: sweeper.search(points, label, tolerate))


def run(shifts):
    stored = {p: 40.0 + k for k, p in enumerate(POINTS)}
    searched = Searched({(p.case, p.clock_slew, p.data_slew): stored[p] + shift for p, shift in zip(POINTS, shifts)})
    return stored, searched, fresh_brackets(searched, stored, (NARROW_BRACKET_PS, BRACKET_PS))


def test_narrow_bracket_alone_when_it_holds():
    stored, searched, found = run([0.0, 0.3, -0.3])
    assert searched.labels == [("unseen0_", 3)]
    for point in POINTS:
        assert found[point]["bound"].passing == pytest.approx(stored[point] + [0.0, 0.3, -0.3][POINTS.index(point)] + 0.04)


@pytest.mark.parametrize("shift", [0.5, -0.5, 1.8, -1.8])
def test_wide_bracket_where_the_narrow_one_misses(shift):
    stored, searched, found = run([0.0, shift, 0.1])
    assert searched.labels == [("unseen0_", 3), ("unseen1_", 1)]
    assert found[POINTS[1]]["bound"].passing == pytest.approx(stored[POINTS[1]] + shift + 0.04)


@pytest.mark.parametrize("shift, why", [(1.95, "narrow"), (-1.9, "wide")])
def test_a_miss_of_both_brackets_keeps_its_reason(shift, why):
    _stored, searched, found = run([shift, 0.0, 0.0])
    assert found[POINTS[0]] == {"why": why}
    assert searched.labels[-1] == ("unseen1_", 1)


def test_brackets_reach_nearly_to_the_limit():
    assert NARROW_BRACKET_PS[0] < BRACKET_PS[0] < 2.0
    assert NARROW_BRACKET_PS[1] < BRACKET_PS[1] < 2.0
