import io
import time

import pytest

from olflopwindow.decks_build import Point, Priming
from olflopwindow.spice import Progress, planned_runs
from olflopwindow.sweep import Sweeper


class Terminal(io.StringIO):
    def isatty(self):
        return True


def log_with(path, runs):
    path.write_text("".join(f"BEGIN {k}\nRUN {k} 0 x_w=1 x_p=0.5 ts=5\n" for k in range(runs)))


@pytest.fixture
def progress():
    stream = io.StringIO()
    line = Progress("sweep", stream, interval=3600, quiet=3600)
    yield line, stream
    line.close()


def test_runs_are_counted_from_running_logs_and_finished_decks(tmp_path, progress):
    line, stream = progress
    line.plan(100)
    line.at("dfrtp_4 at cabin, slope3")
    log_with(tmp_path / "a.log", 3)
    line.started("a", tmp_path / "a.log", 10)
    assert line.counts() == (3, 100)
    line.finished("b", 20)
    assert line.counts() == (23, 100)
    assert stream.getvalue().startswith("sweep dfrtp_4 at cabin, slope3: 23 of about 100 runs (")


def test_plan_grows_to_what_is_done_and_queued(tmp_path, progress):
    line, _stream = progress
    line.plan(5)
    line.finished("a", 8)
    log_with(tmp_path / "b.log", 2)
    line.started("b", tmp_path / "b.log", 6)
    assert line.counts() == (10, 14)
    # a deck whose log holds more runs than planned counts them all
    log_with(tmp_path / "b.log", 9)
    assert line.counts() == (17, 17)


def test_a_missing_log_counts_no_run(tmp_path, progress):
    line, _stream = progress
    line.started("a", tmp_path / "not_yet.log", 4)
    assert line.counts() == (0, 4)


def test_a_log_file_gets_a_line_after_quiet_seconds(tmp_path):
    stream = io.StringIO()
    line = Progress("verify", stream, interval=0.01, quiet=0.05)
    log_with(tmp_path / "a.log", 2)
    line.started("a", tmp_path / "a.log", 5)
    time.sleep(0.5)
    line.close()
    lines = stream.getvalue().splitlines()
    assert lines and lines[0].startswith("verify starting: 2 of about 5 runs")


def test_a_terminal_line_is_rewritten_in_place():
    stream = Terminal()
    line = Progress("sweep", stream, interval=0.01, quiet=3600)
    time.sleep(0.2)
    line.close()
    text = stream.getvalue()
    assert text.count("\r") >= 2 and text.endswith("\n") and text.count("\n") == 1


@pytest.mark.parametrize("text, runs", [("let nlist = 7\n", 7), ("let nsearch = 3\n", 36), ("* no runs\n", 0),
                                        ("let nlist = seven\n", 0)])
def test_planned_runs_of_a_deck(text, runs):
    assert planned_runs(text) == runs


class Recording:
    """A runner that keeps the decks it is given and runs none."""

    def __init__(self, progress):
        self.workers = 2
        self.progress = progress

    def run_many(self, decks, weights=None):
        raise StopIteration


def test_the_sweep_names_cell_use_and_step(flop, progress):
    line, _stream = progress
    sweeper = Sweeper(flop["kit"], flop["cabin"], flop["cell"], flop["build"], Recording(line), flop["extracted"],
                      Priming(1460.0, 4380.0, 1000.0))
    with pytest.raises(StopIteration):
        sweeper.offsets([Point("DR-QR", 0.01, 0.01, 40.0)], "slope3_")
    assert line.step == "dfrtp_4 at cabin, slope3"


# decks of two steps run side by side, and the line names both
def test_the_line_names_the_steps_of_the_running_decks(tmp_path, progress):
    line, stream = progress
    line.at("dfrtp_4 at cabin, search", ["s0"])
    line.at("dfrtp_4 at cabin, delay", ["d0"])
    line.started("s0", tmp_path / "s0.log", 10)
    line.started("d0", tmp_path / "d0.log", 4)
    assert line.line().startswith("sweep dfrtp_4 at cabin, search and delay: 0 of about 14 runs")
    line.at("dfxtp_1 at cabin, slope2", ["x0"])
    line.started("x0", tmp_path / "x0.log", 1)
    assert line.line().startswith("sweep dfrtp_4 at cabin, search and dfrtp_4 at cabin, delay and dfxtp_1 at cabin, slope2:")
    line.finished("x0", 1)
    line.finished("s0", 10)
    assert stream.getvalue().splitlines()[-1].startswith("sweep dfrtp_4 at cabin, delay: 11 of about 15 runs")
