import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from olflopwindow.spice import Runner, SpiceError
from procs import ngspice_children, running as ngspice_running

ROOT = Path(__file__).resolve().parent.parent
LOG = "BEGIN 0\nRUN 0 0 valid=1 value=1\nDECK done runs=1\n"


def _sweep(build):
    command = [sys.executable, "-m", "olflopwindow.cli", "--build", str(build), "--workers", "2",
               "sweep", "--use", "cabin"]
    return subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def _long_ngspice(process, lasting=1.0, limit=60.0):
    """The sweep's ngspice processes once one of them has run for `lasting` s.

    The probe decks end in well under a second, and the delay and search decks behind them run for many
    seconds, so a deck that has run for a second and is gone soon after the command stopped was stopped
    with it.
    """
    seen = {}
    start = time.monotonic()
    while time.monotonic() - start < limit and process.poll() is None:
        now = time.monotonic()
        running = ngspice_children(process.pid)
        for pid in running:
            seen.setdefault(pid, now)
        if any(now - seen[pid] >= lasting for pid in running):
            return running
        time.sleep(0.05)
    raise AssertionError(f"no ngspice of the sweep ran for {lasting} s (exit {process.poll()})")


def _gone(pids, within=5.0):
    start = time.monotonic()
    while time.monotonic() - start < within:
        left = [pid for pid in pids if ngspice_running(pid)]
        if not left:
            return []
        time.sleep(0.05)
    return left


def _clean_up(process, pids):
    # a command that did not stop must not go on sweeping beside the other tests
    if process.poll() is None:
        process.kill()
    process.communicate()
    for pid in pids:
        if ngspice_running(pid):
            os.kill(pid, signal.SIGKILL)


# signals

def test_sigterm_stops_the_sweep_with_one_line_and_exit_143(tmp_path):
    process = _sweep(tmp_path / "build")
    running = []
    try:
        running = _long_ngspice(process)
        process.send_signal(signal.SIGTERM)
        _out, error = process.communicate(timeout=30)
        left = _gone(running)
    finally:
        _clean_up(process, running)
    assert process.returncode == 143
    assert "Traceback" not in error
    assert error.splitlines()[-1].startswith("olflopwindow: terminated")
    assert sum(line.startswith("olflopwindow:") for line in error.splitlines()) == 1
    assert not left, f"ngspice {left} still runs after the sweep ended"


def test_ngspice_dies_with_a_killed_sweep(tmp_path):
    process = _sweep(tmp_path / "build")
    running = []
    try:
        # setpriv replaces itself with ngspice, so ngspice is the command's own child
        running = _long_ngspice(process)
        process.kill()
        process.wait(timeout=10)
        left = _gone(running, within=3.0)
    finally:
        _clean_up(process, running)
    assert process.returncode == -signal.SIGKILL
    assert not left, f"ngspice {left} still runs after the sweep was killed"


def test_setpriv_missing_is_one_line(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").symlink_to(shutil.which("ngspice"))
    command = [sys.executable, "-m", "olflopwindow.cli", "--build", str(tmp_path / "build"), "--workers", "1",
               "sweep", "--use", "cabin", "--netlist", "plain", "--methods", "passfail"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60,
                          env={**os.environ, "PATH": str(tools)})
    assert done.returncode == 1
    assert "Traceback" not in done.stderr
    said = [line for line in done.stderr.splitlines() if line.startswith("olflopwindow:")]
    assert len(said) == 1 and "setpriv" in said[0] and "not on PATH" in said[0]
    assert not list((tmp_path / "build").glob("runs/*/*.log"))


# run folders

@pytest.fixture
def stand_in(monkeypatch):
    """Simulations that only take their run folder, as a real one does first."""
    folders = []

    def simulate(self, name, text):
        folders.append(self._folder())
        return LOG

    monkeypatch.setattr(Runner, "_simulate", simulate)
    return folders


def test_second_command_on_the_same_folders_stops(tmp_path, stand_in):
    build = tmp_path / "build"
    first = _sweep(build)
    running = []
    try:
        running = _long_ngspice(first, lasting=0.0)
        second = subprocess.run([sys.executable, "-m", "olflopwindow.cli", "--build", str(build), "--workers", "2",
                                 "sweep", "--use", "cabin"], cwd=ROOT, capture_output=True, text=True, timeout=60)

        # another tag on the same build keeps to folders of its own
        Runner(build, workers=2, tag="verify-cabin").run("beside", "* beside")
        with pytest.raises(SpiceError, match=f"in use by another command \\(pid {first.pid}\\)"):
            Runner(build, workers=1, tag="sweep-cabin").run("same", "* same")
    finally:
        _clean_up(first, running)
    assert second.returncode == 1
    assert "Traceback" not in second.stderr
    said = [line for line in second.stderr.splitlines() if line.startswith("olflopwindow:")]
    assert len(said) == 1
    assert f"run folder {build.resolve()}/runs/sweep-cabin-worker" in said[0]
    assert said[0].endswith(f"is in use by another command (pid {first.pid})")
    assert [folder.name for folder in stand_in] == ["verify-cabin-worker0"]


def test_lock_left_by_a_dead_command_is_taken_over(tmp_path, stand_in):
    folder = tmp_path / "build" / "runs" / "sweep-cabin-worker0"
    folder.mkdir(parents=True)
    (folder / ".lock").write_text("999999999\ngarbled")
    Runner(tmp_path / "build", workers=1, tag="sweep-cabin").run("deck", "* deck")
    assert (folder / ".lock").read_text() == f"{os.getpid()}\n"


def test_setpriv_that_cannot_start_ngspice_is_named(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").symlink_to(shutil.which("ngspice"))
    (tools / "setpriv").write_text("#!/bin/sh\necho \"setpriv: unrecognized option '--pdeathsig'\" >&2\nexit 1\n")
    (tools / "setpriv").chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(SpiceError, match="left no log .*unrecognized option '--pdeathsig'"):
        Runner(tmp_path / "build", workers=1, tag="sweep-cabin").run("deck", "* deck\n.end\n")
