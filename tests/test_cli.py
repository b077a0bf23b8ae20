import shlex
import threading
from pathlib import Path

import pytest

from olflopwindow import cells as cellmod
from olflopwindow import spice, store
from olflopwindow.cli import main, parser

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
    yield started

    # A command stopped by the stand-in may leave a deck's thread that starts after the stop; it must end
    # here, before the next test patches the runner again.
    for thread in threading.enumerate():
        if thread is not threading.current_thread() and thread.name.startswith("ThreadPoolExecutor"):
            thread.join(timeout=10)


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
    ["sweep", "--cells", "sky130_fd_sc_hd__sdfxtp_2"],
    ["sweep", "--cells", "sky130_fd_sc_hd__dfrtp_4,sky130_fd_sc_hd__dlxtp_1"],
    ["verify", "--cells", "sky130_fd_sc_hd__edfxtp_1"],
    ["liberty", "--cells", "sky130_fd_sc_hd__dlxtp_1"],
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
    args = hinted(error, "run the sweep first: ")
    assert (args.command, args.use, args.netlist, args.build, args.uses) == ("sweep", "cabin", netlist, str(build),
                                                                             None)
    assert not output.exists()
    assert_nothing_ran(build)


def hinted(error, before):
    """The command line that ends a one-line hint, parsed as the olflopwindow command parses it."""
    assert error.count("\n") == 1
    words = shlex.split(error.split(before, 1)[1])
    assert words[0] == "olflopwindow"
    return parser().parse_args(words[1:])


# A use from --uses is unknown to a command run without that file, so the hint carries it, and the build
# folder, before the command.
def test_hint_for_a_use_of_a_uses_file_runs_as_printed(tmp_path, capsys):
    uses = str(CASES / "uses_limits.toml")
    build = tmp_path / "elsewhere"
    code = main(["--uses", uses, "--build", str(build), "liberty", "--use", "hot150", "--cells", cellmod.SAMPLE,
                 "--netlist", "plain", "-o", str(tmp_path / "lib")])
    error = capsys.readouterr().err
    assert code == 1
    args = hinted(error, "run the sweep first: ")
    assert (args.command, args.use, args.cells, args.build, args.uses, args.netlist) == \
        ("sweep", "hot150", cellmod.SAMPLE, str(build), uses, "plain")
    words = shlex.split(error.split("run the sweep first: ", 1)[1])[1:]
    with pytest.raises(AssertionError, match="was sent to ngspice"):
        main(words)
    assert "unknown use" not in capsys.readouterr().err


def test_hint_leaves_out_options_at_their_defaults():
    assert parser().get_default("build") == store.BUILD
    assert store.command("sweep", "build", cells="c", use="cabin") == "olflopwindow sweep --cells c --use cabin"
    assert store.command("sweep", Path("./build"), use="cabin") == "olflopwindow sweep --use cabin"
    store.keep_options({"--uses": "my uses.toml", "--build": "ignored"})
    words = shlex.split(store.command("verify", "other build", use="hot150"))
    assert words == ["olflopwindow", "--uses", "my uses.toml", "--build", "other build", "verify", "--use", "hot150"]


# the extracted netlist without signoff: the sweep stops before any simulation
def test_sweep_without_signoff_stops(tmp_path, capsys, monkeypatch, assert_nothing_ran):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    code, error, build = run(tmp_path, capsys, "sweep")
    assert code == 1
    assert "signoff is not on PATH" in error
    assert not (build / "netlists").exists()
    assert_nothing_ran(build)


# --cells all runs the built cells, names the others, and fails only when it ran nothing
def _only(monkeypatch, built):
    from dataclasses import replace
    cells = {name: replace(cell, built=name in built) for name, cell in cellmod.CELLS.items()}
    monkeypatch.setattr(cellmod, "CELLS", cells)


def test_cells_all_runs_the_built_ones_and_names_the_rest(tmp_path, capsys, monkeypatch):
    from olflopwindow import cli, sweep, tables
    _only(monkeypatch, {cellmod.SAMPLE, "sky130_fd_sc_hd__dfxtp_1"})
    ran = []
    grid = tables.Grid((0.01, 0.1), (0.01, 0.1), (0.01, 0.1), (0.001, 0.01))
    monkeypatch.setattr(tables, "load_grid", lambda cell, use: grid)
    monkeypatch.setattr(cli, "_netlist", lambda kit, cell, args: type("N", (), {"describe": lambda self: "n"})())

    def characterise(kit, use, cell, grid, methods, build, runner, netlist):
        ran.append(cell.name)
        raise sweep.SweepError(f"stopped after {cell.name} was reached")

    monkeypatch.setattr(sweep, "characterise", characterise)
    code, error, _build = run(tmp_path, capsys, "sweep", "--cells", "all")
    # the first built cell in the order of CELLS is reached, and its stop is the command's error
    assert ran == ["sky130_fd_sc_hd__dfxtp_1"]
    assert code == 1 and "stopped after" in error
    line = next(line for line in error.splitlines() if "not built yet" in line)
    for name, cell in cellmod.CELLS.items():
        assert (name in line) != cell.built


def test_cells_all_with_nothing_built_fails(tmp_path, capsys, monkeypatch, assert_nothing_ran):
    _only(monkeypatch, set())
    code, error, build = run(tmp_path, capsys, "sweep", "--cells", "all")
    assert code != 0
    assert "nothing was run" in error
    assert_nothing_ran(build)


def test_chosen_cells():
    cells, unbuilt = cellmod.chosen("all")
    assert [c.name for c in cells] == [c.name for c in cellmod.CELLS.values() if c.built]
    assert set(unbuilt) == {c.name for c in cellmod.CELLS.values() if not c.built}
    cells, unbuilt = cellmod.chosen(f" {cellmod.SAMPLE} , ")
    assert [c.name for c in cells] == [cellmod.SAMPLE] and unbuilt == []
    with pytest.raises(cellmod.CellError, match="sky130_fd_sc_hd__nocell_1"):
        cellmod.chosen("sky130_fd_sc_hd__nocell_1")


# user uses and plain mistakes on the command line
def test_user_use_runs_on_the_grid_of_its_process(tmp_path, capsys):
    with pytest.raises(AssertionError, match="was sent to ngspice"):
        main(["--build", str(tmp_path / "build"), "--uses", str(CASES / "uses_good.toml"), "sweep", "--use", "desert"])
    assert "desert: ss, 125.1 C, 1.7 V, extrapolated" in capsys.readouterr().out


def test_user_use_with_no_grid_names_the_key(tmp_path, capsys, assert_nothing_ran):
    code, error, build = run(tmp_path, capsys, "--uses", str(CASES / "uses_good.toml"), "sweep", "--use", "arctic")
    assert code == 2
    assert error.count("\n") == 1 and 'grid = "cabin" or "underhood"' in error and "arctic" in error
    assert_nothing_ran(build)


@pytest.mark.parametrize("words, says", [
    (["--workers", "0", "sweep"], "--workers 0: at least one worker is needed"),
    (["--workers", "-1", "verify"], "--workers -1: at least one worker is needed"),
    (["sweep", "--cells", ""], "--cells '' names no cell"),
    (["liberty", "--cells", " , "], "names no cell"),
])
def test_plain_mistakes_stop_with_one_line(tmp_path, capsys, words, says, assert_nothing_ran):
    code, error, build = run(tmp_path, capsys, *words)
    assert code == 2
    assert error.count("\n") == 1 and says in error
    assert_nothing_ran(build)
