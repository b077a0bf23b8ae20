from pathlib import Path

import pytest

from olflopwindow import cells as cellmod
from olflopwindow import spice
from olflopwindow.cli import main

CASES = Path(__file__).parent / "cases"


@pytest.fixture(autouse=True)
def simulator(monkeypatch):
    """Stand in for ngspice, so a command that gets as far as a run is caught and starts nothing."""
    started = []

    def version():
        started.append("ngspice -v")
        return "0"

    def simulate(self, name, text):
        started.append(name)
        raise AssertionError(f"deck {name} was sent to ngspice")

    monkeypatch.setattr(spice, "ngspice_version", version)
    monkeypatch.setattr(spice.Runner, "_simulate", simulate)
    return started


def run(tmp_path, capsys, *words):
    build = tmp_path / "build"
    code = main(["--build", str(build), *words])
    return code, capsys.readouterr().err, build


@pytest.fixture
def assert_nothing_ran(simulator):
    def check(build):
        assert simulator == []
        assert not (build / "runs").exists()
        assert not (build / "cache").exists()

    return check


# commands and options not built yet
@pytest.mark.parametrize("words", [
    ["paths", "--use", "cabin"],
    ["report", "--use", "cabin"],
    ["sweep", "--cells", "all"],
    ["--uses", str(CASES / "uses_good.toml"), "sweep", "--use", "desert"],
    ["sweep", "--cells", "sky130_fd_sc_hd__dfxtp_1"],
    ["--uses", str(CASES / "uses_good.toml"), "liberty", "--use", "arctic"],
])
def test_not_built_yet(tmp_path, capsys, words, assert_nothing_ran):
    code, error, build = run(tmp_path, capsys, *words)
    assert code != 0
    assert "not built yet" in error
    assert_nothing_ran(build)


# unknown names
@pytest.mark.parametrize("words, named, listed", [
    (["--kit", "nokit", "sweep"], "nokit", ["sky130"]),
    (["sweep", "--cells", "sky130_fd_sc_hd__nocell_1"], "sky130_fd_sc_hd__nocell_1", list(cellmod.CELLS)),
    (["sweep", "--use", "nouse"], "nouse", ["cabin"]),
    (["sweep", "--methods", "bogus"], "bogus", ["slope", "passfail"]),
    (["verify", "--checks", "bogus"], "bogus", ["offsets"]),
    (["sweep", "--netlist", "layout"], "layout", ["extracted", "plain"]),
    (["liberty", "--netlist", "layout"], "layout", ["extracted", "plain"]),
    (["verify", "--netlist", "layout"], "layout", ["extracted", "plain"]),
    (["scan", "--axis", "clock_slew", "--values", "0.01,0.1", "--netlist", "layout"], "layout",
     ["extracted", "plain"]),
])
def test_unknown_name_lists_the_known_ones(tmp_path, capsys, words, named, listed, assert_nothing_ran):
    code, error, build = run(tmp_path, capsys, *words)
    assert code != 0
    assert named in error
    for name in listed:
        assert name in error
    assert_nothing_ran(build)


# liberty before any sweep
@pytest.mark.parametrize("netlist", ["extracted", "plain"])
def test_liberty_without_results_names_sweep(tmp_path, capsys, assert_nothing_ran, netlist):
    (tmp_path / "build").mkdir()
    output = tmp_path / "lib"
    code, error, build = run(tmp_path, capsys, "liberty", "--use", "cabin", "-o", str(output), "--netlist", netlist)
    assert code != 0
    assert "olflopwindow sweep" in error
    assert "--use cabin" in error
    assert f"--netlist {netlist}" in error
    assert not output.exists()
    assert_nothing_ran(build)


# the extracted netlist without signoff: the sweep stops before any simulation
def test_sweep_without_signoff_stops(tmp_path, capsys, monkeypatch, assert_nothing_ran):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    code, error, build = run(tmp_path, capsys, "sweep")
    assert code == 1
    assert "signoff is not on PATH" in error
    assert not (build / "netlists").exists()
    assert_nothing_ran(build)
