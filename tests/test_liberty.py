import subprocess

import numpy as np
import pytest

from olflopwindow.kit import load_kit
from olflopwindow.liberty import read_library, table_from_group, write_library
from olflopwindow.model import CellModel, ConstraintArc, DelayArc, Table
from olflopwindow.uses import Use, get_use

FLOP = "sky130_fd_sc_hd__dfrtp_4"
SLEWS = [0.01, 0.2, 1.2]
LOADS = [0.0015, 0.012, 0.09, 0.25]


def made_up(start, step, index_2=SLEWS, note=""):
    # Made-up values that all differ, with more digits than the caller rounds to
    count = len(SLEWS) * len(index_2)
    values = start + step * np.arange(count).reshape(len(SLEWS), len(index_2)) + 1.234567e-5
    return Table(SLEWS, index_2, values, note)


@pytest.fixture(scope="module")
def model():
    delay_names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    return CellModel(
        FLOP,
        constraints=[
            ConstraintArc("D", "CLK", "setup_rising",
                          made_up(0.11, 0.0213, note="bisection to 1 ps"), made_up(0.23, 0.0171)),
            ConstraintArc("D", "CLK", "hold_rising", made_up(-0.041, 0.0037), made_up(-0.067, 0.0053)),
        ],
        delays=[DelayArc("Q", "CLK", "rising_edge", "non_unate",
                         {name: made_up(0.3 + index, 0.0419, LOADS) for index, name in enumerate(delay_names)})],
        capacitance={"CLK": {"rise_capacitance": 0.00183, "fall_capacitance": 0.00176},
                     "D": {"rise_capacitance": 0.00197, "fall_capacitance": 0.00201}},
    )


@pytest.fixture(scope="module")
def written(tmp_path_factory, model):
    kit = load_kit()
    path = tmp_path_factory.mktemp("liberty") / "flop.lib"
    write_library(path, kit, get_use(kit, "underhood"), "bisect", [model], ["Q load 0.0017 pF"])
    return path


def pin(library, name):
    return library.get_group("cell", FLOP).get_group("pin", name)


def test_header(written):
    library = read_library(written)
    assert library.args[0] == "olflopwindow_bisect_underhood"
    assert library["nom_voltage"] == 1.62
    assert library["nom_temperature"] == 125.0
    assert "underhood: ss, 125 C, 1.62 V" in library["comment"].value
    assert library.get_group("operating_conditions")["voltage"] == 1.62
    assert library.get_group("operating_conditions")["temperature"] == 125.0
    assert len(library.get_groups("lu_table_template")) == 3
    assert "extrapolated" not in library["comment"].value


def test_voltage_map_holds_the_use_supply(written):
    text = written.read_text()
    for supply, voltage in (("VPWR", "1.62"), ("VPB", "1.62"), ("VGND", "0.0"), ("VNB", "0.0")):
        assert f"voltage_map ({supply}, {voltage});" in text, supply


# a use past 125 C is written, and its header says it is extrapolated
def test_extrapolated_use_is_flagged(tmp_path, model):
    kit = load_kit()
    hotter = Use("hotter", "ss", 125.1, 1.62)
    path = write_library(tmp_path / "hotter.lib", kit, hotter, "bisect", [model])
    comment = read_library(path)["comment"].value
    assert "hotter: ss, 125.1 C, 1.62 V, extrapolated: temperature outside -40 to 125 C" in comment


def test_tables_read_back(written, model):
    library = read_library(written)
    timings = pin(library, "D").get_groups("timing")
    for arc, timing in zip(model.constraints, timings):
        assert timing["timing_type"] == arc.timing_type
        for name in ("rise_constraint", "fall_constraint"):
            table = table_from_group(timing, name)
            expected = getattr(arc, name)
            assert table.index_1 == expected.index_1 and table.index_2 == expected.index_2
            assert np.array_equal(table.values, expected.values)
            assert table.note == expected.note
    delay = pin(library, "Q").get_group("timing")
    for name, expected in model.delays[0].tables.items():
        assert np.array_equal(table_from_group(delay, name).values, expected.values)


def test_pins(written):
    library = read_library(written)
    assert pin(library, "CLK")["clock"] == "true"
    assert pin(library, "D")["capacitance"] == 0.00201
    assert pin(library, "Q")["function"].value == "IQ"
    assert pin(library, "RESET_B")["direction"] == "input"


def test_opensta_reads_quietly(written, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {written}\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output


def test_yosys_reads(written):
    result = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {written}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
