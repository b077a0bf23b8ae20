import importlib.util
from pathlib import Path

import numpy as np
import pytest

import olflopwindow.verify as verify
from olflopwindow.cells import get_cell, node
from olflopwindow.decks_build import CASE_ORDER
from olflopwindow.methods.passfail import Boundary
from olflopwindow.model import Table
from olflopwindow.tables import GridError, check_points

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("ci_cost", ROOT / "tools" / "ci_cost.py")
ci_cost = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ci_cost)

CELL = get_cell("sky130_fd_sc_hd__dfsbp_2")
GRID = {"clock_slew": [0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5],
        "data_slew": [0.01, 0.06, 0.18, 0.3, 0.5, 1.0, 1.5],
        "slew": [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5],
        "load": [0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157]}
NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def constraint(case, clock, data):
    return 40.0 + CASE_ORDER.index(case) + 20.0 * clock + 10.0 * data


def delay(name, slew, load):
    return 0.3 + 0.01 * NAMES.index(name) + 0.1 * slew + 2.0 * load


class Delays:
    """Clock-to-output runs of every slew at every load of a call, as the sweeper measures them."""

    def __init__(self):
        self.calls = []

    def delays(self, slews, loads, label="delay", output=None):
        self.calls.append((list(slews), list(loads), label, output))
        return {name: [[delay(name, s, c) for c in loads] for s in slews] for name in NAMES}


def libraries():
    tables = {verify._table_key(case): Table(GRID["clock_slew"], GRID["data_slew"], np.array(
        [[constraint(case, c, d) / 1000 for d in GRID["data_slew"]] for c in GRID["clock_slew"]]))
        for case in CASE_ORDER}
    delays = {(output, name): Table(GRID["slew"], GRID["load"], np.array(
        [[delay(name, s, c) for c in GRID["load"]] for s in GRID["slew"]]))
        for output in CELL.outputs for name in NAMES}
    return {"passfail": (tables, delays)}


@pytest.fixture
def steps(monkeypatch):
    asked = []

    def constraint_steps(sweeper, points, methods, label=""):
        asked.extend(points)
        found = {}
        for p in points:
            value = constraint(p.case, p.clock_slew, p.data_slew)
            found[p] = {"bound": Boundary(value, value - 0.05, 3)}
        return found, {}, {}

    monkeypatch.setattr(verify, "constraint_steps", constraint_steps)
    return asked


def test_constraint_points_are_the_check_points_of_each_case(steps):
    sweeper = Delays()
    findings = verify.unseen_slews(sweeper, CELL, {"grid": GRID}, libraries())
    wanted = check_points(GRID["clock_slew"], GRID["data_slew"])
    assert len(wanted) == 10
    assert [(p.case, p.clock_slew, p.data_slew) for p in steps] == [
        (case, x, y) for case in CASE_ORDER for x, y in wanted]
    constraints = [f for f in findings if f.timing_type != "rising_edge"]
    assert len(constraints) == 4 * 10
    # the table is linear in both slews, so bilinear lookup is exact
    assert all(f.passed and f.measured == pytest.approx(0.0, abs=1e-9) for f in constraints)
    assert "dfsbp_2 setup_rising rise_constraint at 1.25/1.25 ns" in {f.item for f in constraints}


def test_delays_run_at_exactly_the_check_pairs(steps):
    sweeper = Delays()
    findings = verify.unseen_slews(sweeper, CELL, {"grid": GRID}, libraries())
    wanted = check_points(GRID["slew"], GRID["load"])
    assert len(wanted) == 8
    for output in CELL.outputs:
        calls = [(slews, loads, label) for slews, loads, label, out in sweeper.calls if out == output]
        assert all(len(slews) == 1 for slews, _loads, _label in calls)
        measured = [(slews[0], load) for slews, loads, _label in calls for load in loads]
        assert sorted(measured) == sorted(wanted)
        assert len({label for _slews, _loads, label in calls}) == len(calls)
    delays = [f for f in findings if f.timing_type == "rising_edge"]
    assert len(delays) == len(CELL.outputs) * 4 * 8
    assert all(f.passed and f.measured == pytest.approx(0.0, abs=1e-6) for f in delays)
    assert "dfsbp_2 cell_rise at 1.07537 ns, 0.36132 pF" in {f.item for f in delays}
    assert "dfsbp_2 Q_N cell_rise at 1.07537 ns, 0.36132 pF" in {f.item for f in delays}


# the deck names that the sweeper makes of the labels, as the cost tool sorts them
def test_delay_deck_names_count_as_checks(steps):
    sweeper = Delays()
    verify.unseen_slews(sweeper, CELL, {"grid": GRID}, libraries())
    for _slews, _loads, label, output in sweeper.calls:
        if output != CELL.outputs[0]:
            label = f"{label}_{node(CELL, output)}"
        assert ci_cost.classify(f"dfsbp_2_cabin_{label}0", "dfsbp_2_cabin") == ("checks", f"{label}0")


@pytest.mark.parametrize("garble", ["short row", "missing table"])
def test_garbled_delays_fail(steps, garble):
    class Garbled(Delays):
        def delays(self, slews, loads, label="delay", output=None):
            found = super().delays(slews, loads, label, output)
            if garble == "short row":
                found["cell_fall"] = [row[:-1] for row in found["cell_fall"]]
            else:
                del found["fall_transition"]
            return found

    with pytest.raises(verify.VerifyError, match="fall"):
        verify.unseen_slews(Garbled(), CELL, {"grid": GRID}, libraries())


def test_one_point_axis_fails(steps):
    grid = dict(GRID, load=[0.0005])
    with pytest.raises(GridError, match="index_2"):
        verify.unseen_slews(Delays(), CELL, {"grid": grid}, libraries())


# each pair read back from its own call agrees with one run of all slews at all loads
def test_pairs_match_a_full_run(probed):
    pairs = [(0.05, 0.01), (0.05, 0.05), (0.3, 0.01)]
    fresh = verify.fresh_delays(probed, probed.cell, pairs)
    full = probed.delays([0.05, 0.3], [0.01, 0.05], label="full_pairs")
    for name in NAMES:
        for slew, load in pairs:
            a, b = [0.05, 0.3].index(slew), [0.01, 0.05].index(load)
            assert fresh["Q"][name][(slew, load)] == pytest.approx(full[name][a][b], abs=1e-6)
    assert fresh["Q"]["cell_rise"][(0.05, 0.05)] > fresh["Q"]["cell_rise"][(0.05, 0.01)]
