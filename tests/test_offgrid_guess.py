from types import SimpleNamespace

import numpy as np
import pytest

from olflopwindow.verify import _passfail_guess

# a hold table of DR-QF (hold_rising, rise_constraint) whose corners all differ, in ns
TABLE = SimpleNamespace(index_1=[0.01, 0.5, 1.5], index_2=[0.01, 0.3],
                        values=np.array([[-0.040, -0.060], [-0.050, -0.090], [-0.100, -0.130]]))
LIBRARIES = {"passfail": ({("hold_rising", "rise_constraint"): TABLE}, {})}


def test_guess_reads_the_passfail_table_between_points_in_ps():
    # the last interval of both axes: u = 0.5, v = 0.5 between -50, -90, -100 and -130 ps
    assert _passfail_guess(LIBRARIES, "DR-QF", 1.0, 0.155) == pytest.approx(-92.5)
    # the first intervals: u = 0.5 and v = 0.074 / 0.29 between -40, -50, -60 and -90 ps
    u, v = 0.5, 0.074 / 0.29
    by_hand = (1 - u) * (1 - v) * -40 + u * (1 - v) * -50 + (1 - u) * v * -60 + u * v * -90
    assert _passfail_guess(LIBRARIES, "DR-QF", 0.255, 0.084) == pytest.approx(by_hand)
    assert by_hand == pytest.approx(-52.656, abs=0.001)


def test_no_guess_without_the_passfail_table():
    assert _passfail_guess(LIBRARIES, "DF-QR", 1.0, 0.155) is None
    assert _passfail_guess({"slope": LIBRARIES["passfail"]}, "DR-QF", 1.0, 0.155) is None


def test_garbled_table_fails():
    bad = {"passfail": ({("hold_rising", "rise_constraint"): SimpleNamespace(
        index_1=[0.01, 0.5], index_2=[0.01, 0.3], values=TABLE.values)}, {})}
    with pytest.raises(ValueError):
        _passfail_guess(bad, "DR-QF", 0.2, 0.1)
