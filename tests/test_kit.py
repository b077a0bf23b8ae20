from pathlib import Path

import pytest

from olflopwindow.kit import KitError, load_kit, parse_cell, parse_header

CASES = Path(__file__).parent / "cases"
FLOP = "sky130_fd_sc_hd__dfrtp_4"


def test_unknown_kit_lists_known():
    with pytest.raises(KitError, match="sky130"):
        load_kit("nokit")


def test_missing_root(tmp_path):
    with pytest.raises(KitError, match=str(tmp_path)):
        load_kit("sky130", pdk_root=tmp_path)


def test_unset_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        load_kit()


def test_shipped_header():
    header = load_kit().header()
    assert header.time_unit == "1ns"
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.nom_voltage == 1.8
    assert header.driver_waveform_name == "ramp"
    assert header.driver_waveform_template.group_name == "lu_table_template"


def test_flop_facts():
    facts = load_kit().cell(FLOP)
    assert facts.state.group_name == "ff"
    assert facts.pins["CLK"]["clock"]
    assert not facts.pins["D"]["clock"]
    assert facts.pins["Q"] == {"direction": "output", "function": "IQ", "clock": False}
    assert {pin.args[0] for pin in facts.pg_pins} == {"VPWR", "VGND", "VPB", "VNB"}
    assert facts.area > 0
    assert facts.cell_footprint


def test_unknown_cell():
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nocell"):
        load_kit().cell("sky130_fd_sc_hd__nocell")


def test_subckt():
    text = load_kit().subckt(FLOP)
    assert text.split()[:2] == [".subckt", FLOP]
    assert text.rstrip().lower().endswith(".ends")


def test_subckt_of_an_unknown_cell_fails():
    with pytest.raises(KitError, match="no subckt sky130_fd_sc_hd__nocell_1"):
        load_kit().subckt("sky130_fd_sc_hd__nocell_1")


def test_lib_for():
    kit = load_kit()
    assert kit.lib_for("tt", 25, 1.8) == kit.typical_lib
    assert kit.lib_for("ss", -40, 1.6).name == "sky130_fd_sc_hd__ss_n40C_1v60.lib"
    assert kit.lib_for("ss", 125, 1.62) is None


def test_case_header():
    header = parse_header((CASES / "header_good.lib").read_text())
    assert header.nom_voltage == 1.8
    assert header.slew_upper_threshold_pct_rise == 80.0


def test_garbled_header():
    with pytest.raises(KitError, match="not readable"):
        parse_header((CASES / "header_garbled.lib").read_text())


def test_incomplete_header():
    with pytest.raises(KitError, match="nom_voltage"):
        parse_header((CASES / "header_incomplete.lib").read_text())


def test_cell_without_state():
    text = 'cell ("plain") { area : 1.0; pin ("A") { direction : input; } }'
    with pytest.raises(KitError, match="ff/latch"):
        parse_cell(text)
