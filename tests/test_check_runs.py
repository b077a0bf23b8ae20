import math

import numpy as np
import pytest

import olflopwindow.verify as verify
from olflopwindow.cells import get_cell
from olflopwindow.decks_build import CASE_ORDER, COARSE_TSTEP_PS, FINE_TSTEP_PS, relaxed_offset
from olflopwindow.methods.passfail import Boundary
from olflopwindow.model import Table
from olflopwindow.verify import unseen_offsets

CELL = get_cell("sky130_fd_sc_hd__dfrtp_4")
CLOCKS, DATAS = [0.01, 0.5], [0.01, 0.3]
T0 = {"DR-QR": 30.0, "DF-QF": 45.0, "DR-QF": -25.0, "DF-QR": -40.0}
METHOD_SHIFT = {"passfail": 0.05, "slope": 20.0, "pushout": 8.0}


def value(method, case, clock, data):
    return T0[case] + 10.0 * clock + 5.0 * data + METHOD_SHIFT[method]


def library(method):
    tables = {}
    for case in CASE_ORDER:
        values = np.array([[value(method, case, c, d) / 1000 for d in DATAS] for c in CLOCKS])
        tables[verify._table_key(case)] = Table(CLOCKS, DATAS, values)
    return tables, {}


class Recorder:
    """A log curve per point, t_CQ = 400 - 20 ln(x - t_0) above t_0; runs near the relaxed offset read 390 ps.
    Every run asked for is kept."""

    def __init__(self):
        self.asked = []

    def offsets(self, points, label, priming=None, kind="other"):
        measured = {}
        for point in points:
            self.asked.append(point)
            t0 = value("passfail", point.case, point.clock_slew, point.data_slew) - 0.05
            if abs(point.offset - relaxed_offset(point)) < 1.0:
                measured[point] = {"x": point.offset, "cap": 1, "tcq": 390.0}
            elif point.offset > t0:
                measured[point] = {"x": point.offset, "cap": 1, "tcq": 400.0 - 20.0 * math.log(point.offset - t0)}
            else:
                measured[point] = {"x": point.offset, "cap": 0, "tcq": 0.0}
        return measured

    def search(self, points, label, tolerate):
        found = {}
        for point in points:
            self.asked += [type(point)(point.case, point.clock_slew, point.data_slew, offset, step=point.step)
                           for offset in point.bracket]
            top, bottom = point.bracket
            found[point] = {"bound": Boundary(top - 0.01, bottom + 0.01, 3)}
        return found


def sweep_runs():
    """Offsets that the sweep runs at every grid point: the relaxed run, the passfail bound at the fine
    step, and the slope and pushout values at either step."""
    runs = set()
    for case in CASE_ORDER:
        for clock in CLOCKS:
            for data in DATAS:
                base = verify.Point(case, clock, data)
                runs.add((case, clock, data, relaxed_offset(base), COARSE_TSTEP_PS))
                runs.add((case, clock, data, value("passfail", case, clock, data), FINE_TSTEP_PS))
                for method in ("slope", "pushout"):
                    for step in (COARSE_TSTEP_PS, FINE_TSTEP_PS):
                        runs.add((case, clock, data, value(method, case, clock, data), step))
    return runs


def repeats(asked, runs):
    found = []
    for point in asked:
        for case, clock, data, offset, step in runs:
            if (point.case, point.clock_slew, point.data_slew, point.step) == (case, clock, data, step) \
                    and abs(point.offset - offset) < 1e-6:
                found.append(point)
    return found


@pytest.fixture
def recorder(monkeypatch):
    recorder = Recorder()
    monkeypatch.setattr(verify.passfail, "search",
                        lambda sweeper, points, label, tolerate: sweeper.search(points, label, tolerate))
    return recorder


def test_no_unseen_offset_run_repeats_a_sweep_run(recorder):
    results = {"points": [{"case": case, "clock_slew": c, "data_slew": d}
                          for case in CASE_ORDER for c in CLOCKS for d in DATAS]}
    libraries = {method: library(method) for method in ("passfail", "slope", "pushout")}
    findings = unseen_offsets(recorder, CELL, results, libraries)
    assert len(findings) == 3 * len(CASE_ORDER) * len(CLOCKS) * len(DATAS)
    assert recorder.asked
    assert repeats(recorder.asked, sweep_runs()) == []


# the pushout reference of the check lies off the sweep's relaxed run, and not by a whole step
def test_pushout_reference_is_shifted_off_the_relaxed_run(recorder):
    libraries = {"pushout": library("pushout")}
    unseen_offsets(recorder, CELL, {"points": []}, libraries)
    relaxed = [p for p in recorder.asked if abs(p.offset - relaxed_offset(p)) < 1.0]
    assert len(relaxed) == len(CASE_ORDER) * len(CLOCKS) * len(DATAS)
    assert all(p.offset - relaxed_offset(p) == pytest.approx(verify.SHIFT_PS) for p in relaxed)


# the recorder itself finds a repeat when one is planted
def test_a_planted_repeat_is_found():
    point = verify.Point("DR-QR", 0.01, 0.01, relaxed_offset(verify.Point("DR-QR", 0.01, 0.01)))
    assert repeats([point], sweep_runs()) == [point]
    moved = verify.Point(point.case, point.clock_slew, point.data_slew, point.offset + 0.137)
    assert repeats([moved], sweep_runs()) == []
