import pytest

from olflopwindow.cells import get_cell
from olflopwindow.decks_build import FINE_TSTEP_PS
from olflopwindow.model import Table
from olflopwindow.verify import PASSFAIL_EARLY_PS, definitions

KEY = ("setup_rising", "rise_constraint")
BOUNDARY_PS = 46.4
COARSE_BOUNDARY_PS = 46.25


class Simulated:
    """Captures at or above a boundary that moves with the time step, as the extracted cell does."""

    def __init__(self):
        self.asked = []

    def offsets(self, points, label):
        self.asked += points
        edge = {FINE_TSTEP_PS: BOUNDARY_PS}
        return {p: {"cap": 1 if p.offset >= edge.get(p.step, COARSE_BOUNDARY_PS) else 0, "tcq": 700.0}
                for p in points}


def libraries(stored_ps):
    values = [[stored_ps / 1000 + 0.01 * (i + 2 * j) for j in range(3)] for i in range(3)]
    values[1][1] = stored_ps / 1000
    table = Table([0.01, 0.1, 1.0], [0.01, 0.2, 1.5], values)
    return {"passfail": ({KEY: table}, {})}


def judge(stored_ps):
    simulated = Simulated()
    finding, = definitions(simulated, get_cell("sky130_fd_sc_hd__dfrtp_4"), libraries(stored_ps))
    return finding, simulated.asked


def test_runs_at_the_fine_step_at_s_and_just_before():
    finding, asked = judge(BOUNDARY_PS + 0.05)
    assert finding.passed
    assert [p.step for p in asked] == [FINE_TSTEP_PS, FINE_TSTEP_PS]
    assert [p.offset for p in asked] == pytest.approx([BOUNDARY_PS + 0.05, BOUNDARY_PS + 0.05 - PASSFAIL_EARLY_PS])
    assert (asked[0].clock_slew, asked[0].data_slew) == (0.1, 0.2)


@pytest.mark.parametrize("stored, passes", [
    (BOUNDARY_PS, True),
    (BOUNDARY_PS + 0.09, True),
    (BOUNDARY_PS + 0.11, False),   # 0.1 ps earlier still captures
    (BOUNDARY_PS - 0.01, False),   # the failing side of the fine boundary
    (COARSE_BOUNDARY_PS + 0.05, False),  # a value that only captures at the coarse step
])
def test_just_past_each_side(stored, passes):
    finding, _asked = judge(stored)
    assert finding.passed is passes
