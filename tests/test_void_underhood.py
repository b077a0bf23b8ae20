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
def test_run_prelude_takes_a_pending_pause(tmp_path):
    import subprocess
    from olflopwindow.spice import DECKS
    lines = (DECKS / "run.sp").read_text().splitlines()
    start = lines.index("tran 1p 1p")
    prelude = "\n".join(lines[start:start + 2])
    assert prelude == "tran 1p 1p\nresume"
    deck = tmp_path / "pending.sp"
    deck.write_text(f"""* stop met at the last point
v1 a 0 pwl(0 0 2n 1)
r1 a 0 1k
.control
stop when v(a) > 0.99999
tran 10p 2n
delete all
{prelude}
tran 10p 2n
let n = length(time)
echo "POINTS $&n"
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    out = done.stdout
    assert "condition met" in done.stdout + done.stderr
    points = int(float(out.split("POINTS ")[1].split()[0]))
    assert points > 100
    # without the prelude the second transient stops at its first point
    deck.write_text(deck.read_text().replace(prelude + "\n", ""))
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True).stdout
    assert int(float(out.split("POINTS ")[1].split()[0])) == 1
