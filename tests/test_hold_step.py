import pytest

from olflopwindow import decks_build
from olflopwindow.decks_build import FINE_TSTEP_PS, Point, constraint_deck
from olflopwindow.spice import DECKS, render

# a hold point of dfrtp_4 at cabin, 10 ps on the passing side of its passfail boundary
HOLD = Point("DF-QR", 0.3, 0.3, -104.5, step=FINE_TSTEP_PS)
SETUP = Point("DR-QR", 0.3, 0.3, 90.0, step=FINE_TSTEP_PS)

# the lines of run.sp that set where the maximum step begins
PLAN = ("if kind eq 1\n  stop when time > $&te0\nelse\n  stop when time > $&tpause\nend\n"
        "tran $&tsteps $&stops\n")
# the edge left to error control, and the edge stepped with its settling left to error control
LEFT = {"edge": "stop when time > $&tpause\ntran $&tsteps $&stops\n",
        "settling": ("if kind eq 1\n  stop when time > $&te0\n  tran $&tsteps $&stops\n  delete all\n"
                     "  unset nostepsizelimit\n  let te1 = (tearly + er + 160)*1e-12\n  stop when time > $&te1\n"
                     "  resume\n  delete all\n  set nostepsizelimit\n  stop when time > $&tpause\n  resume\n"
                     "else\n  stop when time > $&tpause\n  tran $&tsteps $&stops\nend\n")}


def run_with(sweeper, points, template, label):
    saved = decks_build.render

    def patched(name, values):
        return render(template if name == "run.sp" else name, values)

    decks_build.render = patched
    try:
        text = constraint_deck(sweeper.kit, sweeper.use, sweeper.cell, sweeper.netlist, sweeper.models,
                               sweeper.priming, points, False, label)
    finally:
        decks_build.render = saved
    result, _cached = sweeper.runner.run(label, text)
    return result.runs


def test_early_edge_is_stepped_at_the_run_step(probed):
    hold, setup = run_with(probed, [HOLD, SETUP], (DECKS / "run.sp").read_text(), "early_stepped")
    assert not hold.void and hold.values["cap"] == 1
    assert 0 < hold.values["es"] <= FINE_TSTEP_PS * 1.001
    # setup runs have no early edge
    assert not setup.void and setup.values["es"] == 0


@pytest.mark.parametrize("left", sorted(LEFT))
def test_early_edge_left_to_error_control_voids_the_run(probed, left):
    text = (DECKS / "run.sp").read_text()
    assert text.count(PLAN) == 1
    hold, setup = run_with(probed, [HOLD, SETUP], text.replace(PLAN, LEFT[left]), f"early_left_{left}")
    assert hold.values["es"] > FINE_TSTEP_PS * 1.001
    assert hold.void and hold.values["valid"] == 0
    assert not setup.void


@pytest.mark.parametrize("step", [FINE_TSTEP_PS, 5.0])
def test_largest_early_step_follows_the_run_step(probed, step):
    hold, = run_with(probed, [Point(HOLD.case, HOLD.clock_slew, HOLD.data_slew, HOLD.offset, step=step)],
                     (DECKS / "run.sp").read_text(), f"early_step_{step:g}")
    assert not hold.void
    assert step / 2 < hold.values["es"] <= step * 1.001
