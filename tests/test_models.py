from pathlib import Path

import pytest

from olflopwindow import models
from olflopwindow.decks_build import Point, constraint_deck, relaxed_offset
from olflopwindow.spice import Runner
from olflopwindow.sweep import Sweeper

CASES = Path(__file__).parent / "cases" / "models"
SMALL = CASES / "small.lib.spice"


def small(devices, process="tt"):
    return "\n".join(models.trim(models._flatten(models._section(SMALL, process)), devices))


# what one device reaches
def test_trim_keeps_what_the_device_reaches():
    text = small(["made_nfet"])
    assert ".subckt made_nfet " in text
    assert "made_nfet_model.0" in text and "made_nfet_model.1" in text
    # reached through the helper subcircuit's element line
    assert ".subckt made_diode_wrap" in text and "made_diode_model" in text
    assert "made_pfet" not in text
    # every parameter stays, with its continuation lines and the comments among them
    assert "+ tox_ratio = {1.0*corner_factor}" in text
    assert "* a comment line among the continuation lines" in text
    assert ".param unused_by_anyone = 3" in text
    assert "+ vth0={0.45+vth_shift} toxe={4e-9*tox_ratio}" in text


def test_trim_of_the_other_device():
    text = small(["made_pfet"])
    assert "made_pfet_model.0" in text
    assert "made_nfet" not in text and "made_diode" not in text


def test_section_of_another_process():
    text = small([], process="ss")
    assert text.strip() == ".param corner_factor=2"


# missing or garbled input
def test_unknown_device_fails():
    with pytest.raises(models.ModelsError, match="define no made_bjt"):
        small(["made_nfet", "made_bjt"])


def test_unknown_section_fails():
    with pytest.raises(models.ModelsError, match="no section nokit"):
        models._section(SMALL, "nokit")


def test_missing_include_fails(tmp_path):
    lib = tmp_path / "broken.lib.spice"
    lib.write_text(".lib tt\n.include \"gone.spice\"\n.endl tt\n")
    with pytest.raises(models.ModelsError, match="gone.spice is missing"):
        models._flatten(models._section(lib, "tt"))


def test_unclosed_subcircuit_fails():
    lines = [".subckt made_nfet d g s b", "mmain d g s b made_nfet_model"]
    with pytest.raises(models.ModelsError, match="made_nfet has no .ends"):
        models.trim(lines, ["made_nfet"])


def test_devices_of_a_netlist():
    text = """* cell
.subckt cell A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=1 as=1
+ w=0.65 l=0.15
X1 Y A VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 A Y helper
C0 A Y 1f
.ends
.subckt helper a b
X0 a b VGND VNB sky130_fd_pr__special_nfet_01v8 w=1 l=1 ; local
.ends
"""
    assert models.devices(text) == ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
                                    "sky130_fd_pr__special_nfet_01v8")


# the cut-down models simulate exactly as the whole library
@pytest.mark.parametrize("use_name", ["cabin", "underhood"])
def test_trimmed_models_give_the_runs_of_the_whole_library(flop, use_name):
    use = flop["cabin"] if use_name == "cabin" else flop["underhood"]
    runner = Runner(flop["build"], workers=1)
    sweeper = Sweeper(flop["kit"], use, flop["cell"], flop["build"], runner, flop["extracted"])
    sweeper.probe()
    points = [Point(case, 0.01, 0.01) for case in ("DR-QR", "DF-QR")]
    points = [Point(p.case, 0.01, 0.01, relaxed_offset(p) / 2, step=1.0) for p in points]
    text = constraint_deck(flop["kit"], use, flop["cell"], flop["extracted"], sweeper.models, sweeper.priming,
                           points, False, f"trimmed models {use_name}")
    line = f'.include "{sweeper.models.include}"'
    assert text.count(line) == 1
    whole = text.replace(line, f'.lib "{flop["kit"].models_lib}" {use.process}')
    trimmed, _ = runner.run(f"models_trimmed_{use_name}", text)
    full, _ = runner.run(f"models_whole_{use_name}", whole)
    assert len(trimmed.runs) == len(points)
    for ours, theirs in zip(trimmed.runs, full.runs):
        assert not ours.void and not theirs.void
        assert ours.values["cap"] == 1
        assert ours.values == theirs.values
