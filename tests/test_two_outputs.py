"""A library with dfrtp_4 and dfsbp_2 from made-up results: Q_N's tables under its own pin, and a
results file without them stops the writer."""

import json

import pytest

import made_up
from olflopwindow.cells import get_cell
from olflopwindow.kit import load_kit
from olflopwindow.liberty import read_library
from olflopwindow.sweep import results_path
from olflopwindow.uses import get_use
from olflopwindow.write import WriteError, write_use

DFSBP = "sky130_fd_sc_hd__dfsbp_2"


def store_dfsbp(build, with_qn=True):
    data = made_up.results("extracted")
    data["cell"] = DFSBP
    data["capacitance"] = {pin: {"rise_capacitance": 0.0018, "fall_capacitance": 0.0017}
                           for pin in ("CLK", "D", "SET_B")}
    if with_qn:
        # Q_N's values differ from Q's everywhere, so a mix-up shows
        data["output_delays"] = {"Q_N": {name: [[v + 0.2 for v in row] for row in table]
                                         for name, table in data["delay"].items()}}
    path = results_path(build, "cabin", DFSBP, "extracted")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))


def pins(library, cell):
    group = next(g for g in library.get_groups("cell") if str(g.args[0]).strip('"') == cell)
    return {str(p.args[0]).strip('"'): p for p in group.get_groups("pin")}


def test_q_n_tables_sit_under_their_own_pin(tmp_path):
    build = tmp_path / "build"
    made_up.store(build, "extracted")
    store_dfsbp(build)
    kit = load_kit()
    cells = [get_cell(made_up.FLOP), get_cell(DFSBP)]
    paths = write_use(kit, get_use(kit, "cabin"), build, tmp_path / "lib", leave_out=False, cells=cells)
    library = read_library(next(p for p in paths if "passfail" in p.name))
    assert [str(g.args[0]).strip('"') for g in library.get_groups("cell")] == [made_up.FLOP, DFSBP]
    found = pins(library, DFSBP)
    q_timing, = found["Q"].get_groups("timing")
    qn_timing, = found["Q_N"].get_groups("timing")
    assert str(qn_timing["related_pin"]).strip('"') == "CLK"
    q_rise = q_timing.get_groups("cell_rise")[0].get_array("values")
    qn_rise = qn_timing.get_groups("cell_rise")[0].get_array("values")
    assert qn_rise[0][0] == pytest.approx(q_rise[0][0] + 0.2)
    # dfrtp_4 has one output and gets no Q_N
    assert "Q_N" not in pins(library, made_up.FLOP)


def test_results_without_q_n_tables_stop_the_writer(tmp_path):
    build = tmp_path / "build"
    store_dfsbp(build, with_qn=False)
    kit = load_kit()
    with pytest.raises(WriteError, match="no clock-to-Q_N tables"):
        write_use(kit, get_use(kit, "cabin"), build, tmp_path / "lib", leave_out=False, cells=[get_cell(DFSBP)])
