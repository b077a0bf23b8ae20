import pytest

import olflopwindow.verify as verify

from olflopwindow.decks_build import FINE_TSTEP_PS, Point
from olflopwindow.methods.passfail import Boundary
from olflopwindow.verify import FRESH_BRACKET_PS, fresh_brackets


class Searched:
    """Searches whose boundary lies at a given offset per point; past a given distance they run out."""

    def __init__(self, boundaries, reach=10.0):
        self.boundaries = boundaries
        self.reach = reach
        self.calls = []

    def search(self, points, label, tolerate):
        self.calls.append((label, points, tolerate))
        found = {}
        for point in points:
            top, bottom = point.bracket
            edge = self.boundaries[(point.case, point.clock_slew, point.data_slew)]
            if abs(edge - (top + bottom) / 2) > self.reach:
                found[point] = {"why": "limit"}
            else:
                found[point] = {"bound": Boundary(edge + 0.04, edge - 0.04, 4)}
        return found


POINTS = [Point("DR-QR", 0.01, 0.01), Point("DF-QF", 0.1, 0.03), Point("DR-QF", 0.5, 0.5)]


@pytest.fixture(autouse=True)
def fake_search(monkeypatch):
    # the bracketed searches go to the fake in place of the search decks
    monkeypatch.setattr(verify.passfail, "search",
                        lambda sweeper, points, label, tolerate: sweeper.search(points, label, tolerate))


def run(shifts, reach=10.0):
    stored = {p: 40.0 + k for k, p in enumerate(POINTS)}
    searched = Searched({(p.case, p.clock_slew, p.data_slew): stored[p] + shift for p, shift in zip(POINTS, shifts)},
                        reach)
    return stored, searched, fresh_brackets(searched, stored, FRESH_BRACKET_PS)


def test_one_fine_bracket_around_each_stored_value():
    stored, searched, found = run([0.0, 0.3, -0.3])
    (label, points, tolerate), = searched.calls
    assert label == "unseen_passfail_" and tolerate == ("limit",)
    for point in points:
        value = stored[Point(point.case, point.clock_slew, point.data_slew)]
        assert point.step == FINE_TSTEP_PS
        assert point.bracket == (pytest.approx(value + 0.0123), pytest.approx(value - 0.0861))
    for shift, point in zip([0.0, 0.3, -0.3], POINTS):
        assert found[point]["bound"].passing == pytest.approx(stored[point] + shift + 0.04)


# the bracket is under the resolution, so two confirmed runs finish a search that agrees
def test_bracket_is_just_under_the_resolution():
    above, below = FRESH_BRACKET_PS
    assert 0.09 < above + below < verify.passfail.RESOLUTION_PS
    assert above != below


def test_a_search_that_ran_out_keeps_its_reason():
    _stored, _searched, found = run([0.0, 12.0, 0.0])
    assert found[POINTS[1]] == {"why": "limit"}
    assert "bound" in found[POINTS[0]] and "bound" in found[POINTS[2]]


# the findings, with a shift just inside and just past the limit, either way
@pytest.mark.parametrize("shift, passed", [(1.95, True), (-1.95, True), (1.97, False), (-2.05, False)])
def test_findings_judge_the_fresh_bound(monkeypatch, shift, passed):
    stored = {POINTS[0]: 40.0}
    monkeypatch.setattr(verify, "fresh_brackets", lambda sweeper, values, bracket: {
        POINTS[0]: {"bound": Boundary(40.0 + shift + 0.04, 40.0 + shift - 0.04, 4)}})
    finding, = findings_for(monkeypatch, stored)
    assert bool(finding.passed) is passed
    assert finding.measured == pytest.approx(abs(shift + 0.04))


def test_a_stopped_search_is_a_miss(monkeypatch):
    stored = {POINTS[0]: 40.0}
    monkeypatch.setattr(verify, "fresh_brackets", lambda sweeper, values, bracket: {POINTS[0]: {"why": "limit"}})
    finding, = findings_for(monkeypatch, stored)
    assert not finding.passed
    assert "stopped (limit)" in finding.detail


def findings_for(monkeypatch, stored):
    import numpy as np
    from types import SimpleNamespace
    point, = stored
    table = SimpleNamespace(index_1=[point.clock_slew], index_2=[point.data_slew],
                            values=np.array([[stored[point] / 1000]]))
    cell = SimpleNamespace(name="sky130_fd_sc_hd__dfrtp_4", short="dfrtp_4")
    results = {"points": [{"case": point.case, "clock_slew": point.clock_slew, "data_slew": point.data_slew}]}
    libraries = {"passfail": ({verify._table_key(point.case): table}, {})}
    return verify.unseen_passfail(None, cell, results, libraries)
