import hashlib
import json
import os
import shlex
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import made_up
import pytest

from olflopwindow import store
from olflopwindow.cells import get_cell
from olflopwindow.cli import parser
from olflopwindow.kit import load_kit, plain
from olflopwindow.liberty import read_library
from olflopwindow.spice import Runner, SpiceError, read_entry, seal
from olflopwindow.store import SweepError, load_results, results_path, write_atomic
from olflopwindow.uses import UseError, get_use, grid_of
from olflopwindow.write import write_use
from procs import ngspice_children, running as ngspice_running

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LOG = "BEGIN 0\nRUN 0 0 valid=1 cell_rise=370.458\nDECK done runs=1\n"


# the cache

@pytest.fixture
def runner(tmp_path, monkeypatch):
    """A runner whose simulation is a stand-in that counts its calls and returns a fixed log."""
    calls = []

    def simulate(self, name, text):
        calls.append(name)
        return text if text.startswith("BEGIN") else LOG

    monkeypatch.setattr(Runner, "_simulate", simulate)
    return Runner(tmp_path / "build", workers=1), calls


def entry(runner):
    found = sorted(runner.cache.glob("*.json"))
    assert len(found) == 1
    return found[0]


def test_entry_carries_its_digest_and_is_read_back(runner):
    runner, calls = runner
    first, cached = runner.run("deck", "* deck")
    assert not cached and calls == ["deck"]
    path = entry(runner)
    stored = json.loads(path.read_text())
    assert stored["key"] == path.stem and stored["sha256"] == seal(path.stem, "deck", LOG)
    again, cached = runner.run("deck", "* deck")
    assert cached and calls == ["deck"] and again.runs[0].values == first.runs[0].values


def _empty(text):
    return ""


def _truncated(text):
    return text[: len(text) // 2]


def _number_changed(text):
    assert text.count("370.458") == 1
    return text.replace("370.458", "170.458")


def _log_cut_and_sealed(text):
    stored = json.loads(text)
    stored["log"] = stored["log"].replace("DECK done runs=1\n", "")
    stored["sha256"] = seal(stored["key"], stored["name"], stored["log"])
    return json.dumps(stored)


def _no_key(text):
    # as an older version wrote it, sealed over the name and log alone
    stored = json.loads(text)
    del stored["key"]
    stored["sha256"] = hashlib.sha256(f"{stored['name']}\n{stored['log']}".encode()).hexdigest()
    return json.dumps(stored)


def _key_garbled_and_sealed(text):
    stored = json.loads(text)
    stored["key"] = ("0" if stored["key"][0] != "0" else "1") + stored["key"][1:]
    stored["sha256"] = seal(stored["key"], stored["name"], stored["log"])
    return json.dumps(stored)


def _key_not_text(text):
    stored = json.loads(text)
    stored["key"] = 12345
    return json.dumps(stored)


def _no_digest(text):
    stored = json.loads(text)
    del stored["sha256"]
    return json.dumps(stored)


def _not_an_entry(text):
    return "[1, 2]"


@pytest.mark.parametrize("spoil, says", [
    (_empty, "cannot be read"),
    (_truncated, "cannot be read"),
    (_number_changed, "does not match its own digest"),
    (_log_cut_and_sealed, "does not end with the deck's closing line"),
    (_no_key, "carries no key"),
    (_key_garbled_and_sealed, "not its own"),
    (_key_not_text, "carries the key 12345..., not its own"),
    (_no_digest, "cannot be read"),
    (_not_an_entry, "cannot be read"),
])
def test_unusable_entry_is_set_aside_and_the_deck_runs_again(runner, capsys, spoil, says):
    runner, calls = runner
    runner.run("deck", "* deck")
    path = entry(runner)
    path.write_text(spoil(path.read_text()))
    result, cached = runner.run("deck", "* deck")
    assert not cached and calls == ["deck", "deck"]
    assert result.runs[0].values["cell_rise"] == 370.458
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and str(path) in lines[0] and says in lines[0] and "runs again" in lines[0]
    assert path.with_suffix(".unusable").is_file()
    assert runner.run("deck", "* deck")[1] and calls == ["deck", "deck"]


def test_entry_copied_into_another_key_is_set_aside_and_the_deck_runs_again(runner, capsys):
    runner, calls = runner
    other = "BEGIN 0\nRUN 0 0 valid=1 cell_rise=125.19\nDECK done runs=1\n"
    own = "BEGIN 0\nRUN 0 0 valid=1 cell_rise=458.87\nDECK done runs=1\n"
    runner.run("other", other)
    runner.run("own", own)
    by_name = {json.loads(path.read_text())["name"]: path for path in runner.cache.glob("*.json")}
    assert len(by_name) == 2
    shutil.copyfile(by_name["other"], by_name["own"])
    capsys.readouterr()

    result, cached = runner.run("own", own)
    assert not cached and calls == ["other", "own", "own"]
    assert result.runs[0].values["cell_rise"] == 458.87
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and str(by_name["own"]) in lines[0] and "runs again" in lines[0]
    assert f"carries the key {by_name['other'].stem[:16]}..., not its own" in lines[0]
    assert by_name["own"].with_suffix(".unusable").is_file()
    assert runner.run("own", own)[0].runs[0].values["cell_rise"] == 458.87 and len(calls) == 3
    assert runner.run("other", other)[0].runs[0].values["cell_rise"] == 125.19 and len(calls) == 3


def test_entry_renamed_into_another_key_is_unusable(runner):
    runner, _calls = runner
    runner.run("deck", "* deck")
    path = entry(runner)
    elsewhere = path.with_name("f" * 64 + ".json")
    path.rename(elsewhere)
    assert read_entry(elsewhere, "deck")[1] == f"carries the key {path.stem[:16]}..., not its own"


def test_a_log_cut_short_runs_once_and_then_stops(runner):
    runner, calls = runner
    cut = "BEGIN 0\nRUN 0 0 valid=1 cell_rise=370.458\n"
    with pytest.raises(SpiceError, match="does not end with the deck's closing line"):
        runner.run("deck", cut)
    assert calls == ["deck"] and not list(runner.cache.glob("*.json"))


def test_a_temporary_file_left_by_a_kill_is_never_read(runner):
    runner, calls = runner
    runner.run("deck", "* deck")
    path = entry(runner)
    leftover = path.parent / f".{path.name}.x1y2.part"
    leftover.write_text("{")
    path.unlink()
    assert not runner.run("deck", "* deck")[1] and calls == ["deck", "deck"]


def test_atomic_write_keeps_the_old_file_when_the_rename_fails(tmp_path, monkeypatch):
    path = tmp_path / "results.json"
    write_atomic(path, "old")

    def fail(source, target):
        raise OSError("no space left")

    monkeypatch.setattr(os, "replace", fail)
    with pytest.raises(OSError, match="no space"):
        write_atomic(path, "new")
    assert path.read_text() == "old"
    assert [p.name for p in tmp_path.iterdir()] == ["results.json"]


# stored results

@pytest.mark.parametrize("text", ["", '{"cell": "sky130_fd_sc_hd__dfrtp_4", "poin', "[1, 2]", "\udcff"])
def test_empty_or_garbled_results_name_the_sweep(tmp_path, text):
    path = results_path(tmp_path, "cabin", made_up.FLOP, "extracted")
    path.parent.mkdir(parents=True)
    path.write_bytes(text.encode(errors="surrogateescape"))
    with pytest.raises(SweepError, match="empty or garbled .*; the sweep makes it again: ") as stop:
        load_results(tmp_path, "cabin", made_up.FLOP, "extracted")
    words = shlex.split(str(stop.value).split("makes it again: ", 1)[1])
    assert words[0] == "olflopwindow"
    args = parser().parse_args(words[1:])
    assert (args.command, args.cells, args.use, args.netlist, args.build) == \
        ("sweep", made_up.FLOP, "cabin", "extracted", str(tmp_path))


# user uses

@pytest.mark.parametrize("name, extrapolated, grid", [
    ("hot150", True, "underhood"),
    ("cold41", True, "cabin"),
    ("edge125", False, "underhood"),
    ("edge40", False, "cabin"),
])
def test_user_use_flag_and_grid_in_the_library(tmp_path, name, extrapolated, grid):
    kit = load_kit()
    use = get_use(kit, name, CASES / "uses_limits.toml")
    assert use.extrapolated == extrapolated and grid_of(use) == grid
    results = made_up.results("extracted")
    results["use"] = {"name": name}
    store.write_atomic(results_path(tmp_path, name, made_up.FLOP, "extracted"), json.dumps(results))
    [path, *_] = write_use(kit, use, tmp_path, tmp_path / "lib", "extracted", cells=[get_cell(made_up.FLOP)])
    comment = str(plain(read_library(path)["comment"]))
    assert f"{use.describe()}" in comment
    assert ("extrapolated: temperature outside -40 to 125 C" in comment) == extrapolated
    assert f"olflopwindow_{'passfail'}_{name}" in path.name


def test_user_use_grid_key(tmp_path):
    kit = load_kit()
    path = tmp_path / "uses.toml"
    path.write_text('[[use]]\nname = "fast"\nprocess = "ff"\ntemperature = 0\nvdd = 1.95\n')
    with pytest.raises(UseError, match='needs the key grid = "cabin" or "underhood" in .*uses.toml'):
        grid_of(get_use(kit, "fast", path), path)
    path.write_text(path.read_text() + 'grid = "cabin"\n')
    assert grid_of(get_use(kit, "fast", path)) == "cabin"
    path.write_text(path.read_text().replace('grid = "cabin"', 'grid = "fast"'))
    with pytest.raises(UseError, match="grid 'fast' must name a built use: cabin, underhood"):
        get_use(kit, "fast", path)


def test_kit_corner_example_is_a_shipped_corner():
    kit = load_kit()
    use = get_use(kit, "kitslow", ROOT / "tests" / "cases" / "uses_kitslow.toml")
    assert (use.process, use.temperature, use.vdd) == ("ss", 100.0, 1.6) and not use.extrapolated
    assert kit.lib_for(use.process, use.temperature, use.vdd) is not None
    assert grid_of(use) == "underhood"


# Ctrl-C


def test_ctrl_c_ends_with_one_line_and_exit_130(tmp_path):
    command = [sys.executable, "-m", "olflopwindow.cli", "--build", str(tmp_path / "build"), "--workers", "1",
               "sweep", "--methods", "passfail"]
    # a job that a script starts with & ignores SIGINT, as .ci/run starts the tests, and Python then keeps
    # it ignored, so the command is started with the default action as a terminal would give it
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    running = []
    for _attempt in range(600):
        running = ngspice_children(process.pid)
        if running or process.poll() is not None:
            break
        time.sleep(0.1)
    assert running, "no ngspice run started"
    process.send_signal(signal.SIGINT)
    try:
        _out, error = process.communicate(timeout=60)
    finally:
        # a command that did not stop must not go on sweeping beside the other tests
        if process.poll() is None:
            for pid in ngspice_children(process.pid):
                os.kill(pid, signal.SIGKILL)
            process.kill()
            process.communicate()
    assert process.returncode == 130
    assert "Traceback" not in error
    assert error.splitlines()[-1].startswith("olflopwindow: interrupted")
    assert sum(line.startswith("olflopwindow:") for line in error.splitlines()) == 1
    assert not any(ngspice_running(pid) for pid in running)


def test_atomic_write_keeps_the_mode_of_a_plain_write(tmp_path):
    plain_file = tmp_path / "plain.json"
    plain_file.write_text("x")
    assert (write_atomic(tmp_path / "atomic.json", "x").stat().st_mode & 0o777) == (plain_file.stat().st_mode & 0o777)
