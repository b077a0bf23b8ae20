from pathlib import Path

import pytest

from olflopwindow.decks_build import Point
from olflopwindow.spice import parse_log

FIXTURES = Path(__file__).parent / "fixtures"

# DF-QF at 0.18/0.01 ns at underhood: t_CQ was 1649.6 ps and Q came within 2% of the rail at the run's
# last point, so the stop on Q was met there (recorded below). With the quiet time of three pulses
# instead of two, t_CQ is 1660.5 ps, still over twice the relaxed 791 ps.
RELAXED_TCQ_PS = 791.1
LATE = Point("DF-QF", 0.18, 0.01, 96.117911)
NEXT = Point("DF-QF", 0.18, 0.01, 96.147911)


# recorded from the deck before its fix: the next run's transient stopped at once
def test_recorded_pending_pause_voids_the_next_run():
    result = parse_log((FIXTURES / "underhood_pending_pause.txt").read_text(), "underhood_pending_pause")
    first, second = result.runs
    assert not first.void
    assert first.values["cap"] == 1
    assert first.values["tcq"] == pytest.approx(1649.57, abs=0.01)
    assert first.values["tend"] == first.values["stop"]
    # void, and neither a capture nor a failure
    assert second.void
    assert second.values["valid"] == 0 and second.values["cap"] == 0
    assert second.values["tend"] == -1
    assert any("indexing a scalar" in line for line in second.log)


# the run that ngspice stopped at its very last point, which the deck took as whole
def test_recorded_abort_at_the_last_point_voids_the_run():
    from olflopwindow.methods import passfail
    result = parse_log((FIXTURES / "underhood_last_step.txt").read_text(), "underhood_last_step")
    aborted = [run for run in result.runs if run.void]
    assert [run.index for run in aborted] == [20]
    run, = aborted
    assert any("Timestep too small" in line for line in run.log)
    assert run.values["valid"] == 1 and run.values["tend"] == run.values["stop"]
    # the search is not taken, and its point is marked for a nudged repeat
    found = passfail._collect("underhood_last_step", [Point("DF-QR", 0.024495, 0.173205)], result, ())
    assert list(found.values())[0].keys() == {"noisy"}


# the deck now runs a 1 ps transient first in every run; both runs at underhood are whole
def test_deck_runs_on_after_a_late_capture(probed_underhood):
    sweeper = probed_underhood
    found = sweeper.offsets([LATE, NEXT], "pending_pause")
    late, after = found[LATE], found[NEXT]
    assert late is not None and after is not None
    assert late["cap"] == 1 and late["tend"] == late["stop"]
    assert late["tcq"] > 2 * RELAXED_TCQ_PS
    assert after["valid"] == 1 and after["tend"] == after["stop"]


# The window now ends 0.37 ps later, so LATE's stop on Q no longer falls on the last point. The same
# lines of the run template are therefore tried on an RC deck whose stop is met at its last point.
def _pending_pause_deck(tmp_path, prelude):
    import subprocess
    text = (Path(__file__).parent / "cases" / "pending_pause_rc.sp").read_text().replace("{{prelude}}", prelude)
    deck = tmp_path / "pending.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    out = done.stdout
    assert "condition met" in out + done.stderr
    count = {word: int(float(out.split(word + " ")[1].split()[0])) for word in ("RESET", "POINTS")}
    return count, out


def _prelude():
    from olflopwindow.spice import DECKS
    lines = (DECKS / "run.sp").read_text().splitlines()
    start = lines.index("tran 1p 1p 0 1p")
    return "\n".join(lines[start:start + 2])


def test_run_prelude_takes_a_pending_pause(tmp_path):
    prelude = _prelude()
    assert prelude == "tran 1p 1p 0 1p\nresume"
    count, out = _pending_pause_deck(tmp_path, prelude)
    assert count["POINTS"] > 100
    # the short transient stopped at its first point, which took the pause, and resume finished it
    rows = [int(line.split(":")[1]) for line in out.splitlines() if line.startswith("No. of Data Rows")]
    assert rows[1] <= 20

    # without the prelude the second transient stops at its first point
    count, _out = _pending_pause_deck(tmp_path, "")
    assert count["POINTS"] == 1


# the step limit keeps the short transient to a few points; ngspice's default step gave 59
def test_run_prelude_is_short(tmp_path):
    prelude = _prelude()
    _count, out = _pending_pause_deck(tmp_path, prelude)
    limited = [int(line.split(":")[1]) for line in out.splitlines() if line.startswith("No. of Data Rows")]
    _count, out = _pending_pause_deck(tmp_path, prelude.replace("tran 1p 1p 0 1p", "tran 1p 1p"))
    default = [int(line.split(":")[1]) for line in out.splitlines() if line.startswith("No. of Data Rows")]
    assert limited[1] <= 20 < 40 <= default[1]
