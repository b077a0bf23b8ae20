from pathlib import Path

import pytest

from olflopwindow.decks_build import Point
from olflopwindow.spice import parse_log

FIXTURES = Path(__file__).parent / "fixtures"

# DF-QF at 0.18/0.01 ns at underhood: t_CQ is 1649.6 ps and Q comes within 2% of the rail at the run's
# last point, so the stop on Q is met there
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


# the deck now takes the pending pause with a 1 ps transient, so both runs are whole
def test_deck_runs_on_after_a_stop_at_the_last_point(probed_underhood):
    sweeper = probed_underhood
    found = sweeper.offsets([LATE, NEXT], "pending_pause")
    late, after = found[LATE], found[NEXT]
    assert late is not None and after is not None
    assert late["cap"] == 1 and late["tend"] == late["stop"]
    assert late["tcq"] == pytest.approx(1649.57, abs=0.05)
    assert after["valid"] == 1 and after["tend"] == after["stop"]
    log = (sweeper.build / "runs" / "worker0" / f"{sweeper.tag}_pending_pause0.log").read_text()
    assert log.count("condition met: stop  when v(q)") >= 1
