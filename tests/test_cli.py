import pytest

from olflopwindow import cells as cellmod
from olflopwindow import spice
from olflopwindow.cli import main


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
    ["sweep", "--methods", "pushout"],
    ["sweep", "--use", "underhood"],
    ["sweep", "--cells", "sky130_fd_sc_hd__dfxtp_1"],
    ["liberty", "--use", "underhood"],
])
def test_not_built_yet(tmp_path, capsys, words, assert_nothing_ran):
    code, error, build = run(tmp_path, capsys, *words)
    assert code != 0
    assert "not built yet" in error
    assert_nothing_ran(build)


# unknown names
def test_unknown_kit_lists_sky130(tmp_path, capsys, assert_nothing_ran):
    code, error, build = run(tmp_path, capsys, "--kit", "nokit", "sweep")
    assert code != 0
    assert "nokit" in error
    assert "sky130" in error
    assert_nothing_ran(build)


def test_unknown_cell_lists_known_cells(tmp_path, capsys, assert_nothing_ran):
    code, error, build = run(tmp_path, capsys, "sweep", "--cells", "sky130_fd_sc_hd__nocell_1")
    assert code != 0
    assert "sky130_fd_sc_hd__nocell_1" in error
    for name in cellmod.CELLS:
        assert name in error
    assert_nothing_ran(build)


def test_unknown_use(tmp_path, capsys, assert_nothing_ran):
    code, error, build = run(tmp_path, capsys, "sweep", "--use", "nouse")
    assert code != 0
    assert "nouse" in error
    assert "cabin" in error
    assert_nothing_ran(build)


def test_unknown_method(tmp_path, capsys, assert_nothing_ran):
    code, error, build = run(tmp_path, capsys, "sweep", "--methods", "bogus")
    assert code != 0
    assert "bogus" in error
    assert "slope" in error and "passfail" in error
    assert_nothing_ran(build)


def test_unknown_check(tmp_path, capsys, assert_nothing_ran):
    code, error, build = run(tmp_path, capsys, "verify", "--checks", "bogus")
    assert code != 0
    assert "bogus" in error
    assert "offsets" in error
    assert_nothing_ran(build)


# liberty before any sweep
def test_liberty_without_results_names_sweep(tmp_path, capsys, assert_nothing_ran):
    (tmp_path / "build").mkdir()
    output = tmp_path / "lib"
    code, error, build = run(tmp_path, capsys, "liberty", "--use", "cabin", "-o", str(output))
    assert code != 0
    assert "olflopwindow sweep" in error
    assert "--use cabin" in error
    assert not output.exists()
    assert_nothing_ran(build)
