from types import SimpleNamespace

import pytest

from olflopwindow import netlists
from olflopwindow.cells import get_cell
from olflopwindow.decks_build import Point, Priming
from olflopwindow.kit import load_kit
from olflopwindow.spice import parse_log
from olflopwindow.sweep import Sweeper, run_counts
from olflopwindow.uses import get_use

FLOP = "sky130_fd_sc_hd__dfrtp_4"

POINTS = [Point("DR-QR", 0.01, 0.01), Point("DF-QF", 0.01, 0.01), Point("DR-QF", 0.01, 0.01)]


class Logs:
    """A runner that answers each deck with a log of the given number of runs per item."""

    def __init__(self, per_item):
        self.per_item = per_item

    def run_many(self, decks, weights=None):
        answers = []
        for name, text in decks:
            lines = []
            count = 0
            items = text.count("let s_cr[")
            for item in range(items):
                for _ in range(self.per_item):
                    lines += [f"BEGIN {count}",
                              f"RUN {count} {item} x_w=10 x_p=0.5 ts=5 tcq=400 valid=1 cap=1 tend=9 stop=9"]
                    count += 1
            lines.append(f"DECK done runs={count}")
            answers.append((parse_log("\n".join(lines), name), False))
        return answers


def sweeper(tmp_path, per_item):
    kit = load_kit()
    netlist = netlists.prepare(kit, FLOP, tmp_path, "plain")
    return Sweeper(kit, get_use(kit, "cabin"), get_cell(FLOP), tmp_path, Logs(per_item), netlist,
                   Priming(1460.0, 2920.0, 1460.0))


def test_counts_come_from_the_run_lines(tmp_path):
    sweep = sweeper(tmp_path, 1)
    runs = [Point(p.case, p.clock_slew, p.data_slew, offset) for p in POINTS for offset in (20.0, 21.0)]
    sweep.offsets(runs, "slope1_", kind="slope")
    sweep.offsets(runs[:3], "pushout1_", kind="pushout")
    assert sweep.counts == {"slope": 6, "pushout": 3}
    assert run_counts(sweep, POINTS) == {"passfail": 0.0, "slope": 2.0, "pushout": 1.0, "total": 3.0}


def test_counts_add_up_per_step():
    sweep = SimpleNamespace(counts={"passfail": 33, "slope": 12, "pushout": 6, "probe": 2})
    counts = run_counts(sweep, POINTS)
    assert counts == pytest.approx({"passfail": 11.0, "slope": 4.0, "pushout": 2.0, "total": 17.0})
