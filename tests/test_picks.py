import pytest

from olflopwindow.liberty import pin_group
from olflopwindow.sweep import SweepError, least_delay, pin_capacitance
from olflopwindow.verify import Finding, worst


# least t_CQ
def test_least_delay_either_order():
    assert least_delay({10.0: 250.0, 20.0: 243.5, 400.0: 244.0}) == 243.5
    assert least_delay({400.0: 244.0, 20.0: 243.5, 10.0: 250.0}) == 243.5


def test_least_delay_at_an_intermediate_offset():
    # the dip seen at slow corners: the relaxed run is not the least
    samples = {30.0: 260.0, 300.0: 233.5, 900.0: 245.9}
    assert least_delay(samples) == 233.5


def test_least_delay_without_runs_fails():
    with pytest.raises(SweepError):
        least_delay({})


# pin capacitance
WINDOWS = [("D", "rise", 0, 1), ("D", "fall", 2, 3), ("D", "rise", 4, 5), ("D", "fall", 6, 7)]


def test_capacitance_takes_the_larger_state_either_order():
    first = pin_capacitance(WINDOWS, {"c0": 1.2, "c1": 1.0, "c2": 1.4, "c3": 0.9})
    second = pin_capacitance(WINDOWS, {"c0": 1.4, "c1": 0.9, "c2": 1.2, "c3": 1.0})
    assert first["D"] == pytest.approx({"rise_capacitance": 0.0014, "fall_capacitance": 0.001})
    assert second["D"] == pytest.approx({"rise_capacitance": 0.0014, "fall_capacitance": 0.001})


def test_capacitance_missing_window_fails():
    with pytest.raises(SweepError):
        pin_capacitance(WINDOWS, {"c0": 1.2, "c1": 1.0, "c2": 1.4})


def test_capacitance_missing_edge_fails():
    with pytest.raises(SweepError):
        pin_capacitance([("D", "rise", 0, 1)], {"c0": 1.2})


def test_liberty_capacitance_is_the_larger_edge():
    facts = {"direction": "input", "clock": False, "function": None}
    for rise, fall in ((0.0012, 0.0011), (0.0011, 0.0012)):
        group = pin_group("D", facts, {"rise_capacitance": rise, "fall_capacitance": fall}, [])
        assert float(group["capacitance"]) == pytest.approx(0.0012)


# worst finding
def _finding(measured, limit, check="slews"):
    return Finding(check, "slope", "cell", f"item {measured}", measured, limit, measured <= limit,
                   extra={"error": True})


def test_worst_is_the_largest_share_of_its_limit_either_order():
    small_ps_large_share = _finding(1.9, 2.0)
    large_ps_small_share = _finding(4.0, 10.0)
    assert worst([small_ps_large_share, large_ps_small_share], "slews") is small_ps_large_share
    assert worst([large_ps_small_share, small_ps_large_share], "slews") is small_ps_large_share


def test_worst_of_an_absent_check_is_none():
    assert worst([_finding(1.0, 2.0, "offsets")], "slews") is None


# tables a library must hold
def _tables(drop=None, outputs=("Q",)):
    from olflopwindow.model import Table
    table = Table([0.01, 0.1], [0.01, 0.1], [[1.0, 2.0], [3.0, 4.0]])
    keys = [("setup_rising", "rise_constraint"), ("setup_rising", "fall_constraint"),
            ("hold_rising", "rise_constraint"), ("hold_rising", "fall_constraint")]
    constraints = {key: table for key in keys if key != drop}
    delays = {(pin, name): table for pin in outputs
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition") if (pin, name) != drop}
    return constraints, delays


def test_presence_passes_a_whole_library():
    from olflopwindow.cells import get_cell
    from olflopwindow.verify import presence
    cell = get_cell("sky130_fd_sc_hd__dfrtp_4")
    assert presence(cell, {"slope": _tables(), "passfail": _tables()}) == []


def test_presence_misses_a_dropped_table():
    from olflopwindow.cells import get_cell
    from olflopwindow.verify import presence
    cell = get_cell("sky130_fd_sc_hd__dfrtp_4")
    found = presence(cell, {"slope": _tables(("hold_rising", "fall_constraint")), "passfail": _tables()})
    assert len(found) == 1
    assert not found[0].passed
    assert found[0].method == "slope" and found[0].timing_type == "hold_rising"


def test_presence_wants_the_tables_of_every_output():
    from olflopwindow.cells import get_cell
    from olflopwindow.verify import presence
    cell = get_cell("sky130_fd_sc_hd__dfsbp_2")
    assert presence(cell, {"passfail": _tables(outputs=("Q", "Q_N"))}) == []
    # Q's tables alone, as a library written for a one-output cell would hold them
    found = presence(cell, {"passfail": _tables()})
    assert [f.item for f in found] == ["dfsbp_2 clock to Q_N"] and found[0].measured == 0
    found = presence(cell, {"passfail": _tables(("Q_N", "cell_rise"), outputs=("Q", "Q_N"))})
    assert [f.item for f in found] == ["dfsbp_2 clock to Q_N"] and found[0].measured == 3


def test_presence_misses_tables_on_a_pin_that_is_no_output():
    from olflopwindow.cells import get_cell
    from olflopwindow.verify import presence
    cell = get_cell("sky130_fd_sc_hd__dfrtp_4")
    found = presence(cell, {"passfail": _tables(outputs=("Q", "Q_N"))})
    assert [f.item for f in found] == ["dfrtp_4 clock to Q_N"] and not found[0].passed


# unreadable inputs of the checks
def test_library_tables_missing_file_fails(tmp_path):
    from olflopwindow.cells import get_cell
    from olflopwindow.verify import VerifyError, library_tables
    with pytest.raises(VerifyError):
        library_tables(tmp_path / "absent.lib", get_cell("sky130_fd_sc_hd__dfrtp_4"))


def test_library_tables_garbled_file_fails(tmp_path):
    from olflopwindow.cells import get_cell
    from olflopwindow.verify import VerifyError, library_tables
    path = tmp_path / "garbled.lib"
    path.write_text("library (broken) {\n  cell (sky130_fd_sc_hd__dfrtp_4) {\n    area : \n")
    with pytest.raises(VerifyError):
        library_tables(path, get_cell("sky130_fd_sc_hd__dfrtp_4"))


def test_library_tables_without_the_cell_fails(tmp_path):
    from olflopwindow.cells import get_cell
    from olflopwindow.verify import VerifyError, library_tables
    path = tmp_path / "other.lib"
    path.write_text("library (other) {\n  cell (sky130_fd_sc_hd__other_1) {\n    area : 1.0;\n  }\n}\n")
    with pytest.raises(VerifyError):
        library_tables(path, get_cell("sky130_fd_sc_hd__dfrtp_4"))


def test_garbled_results_fail(tmp_path):
    from olflopwindow.sweep import load_results, results_path
    path = results_path(tmp_path, "cabin", "sky130_fd_sc_hd__dfrtp_4")
    path.parent.mkdir(parents=True)
    path.write_text('{"cell": "sky130_fd_sc_hd__dfrtp_4", "points": [')
    with pytest.raises(SweepError):
        load_results(tmp_path, "cabin", "sky130_fd_sc_hd__dfrtp_4")


# fresh slopes either side of the 2 ps limit
def test_straddle_just_past_each_side():
    from olflopwindow.verify import straddles
    assert straddles(-1.001, -0.999)
    assert not straddles(-0.999, -0.998)
    assert not straddles(-1.002, -1.001)
    assert not straddles(-0.999, -1.001)
