"""The stimulus part of a run, evaluated by ngspice's own control language without a transient."""

import subprocess
from types import SimpleNamespace

import pytest

from olflopwindow.decks_build import (EARLY_SLEW_PS, FINE_FROM_PS, PRIME_TCQ, Point, Priming,
                                      _setup, ramp_ps)
from olflopwindow.spice import render

TCQ = {"cabin": 484.6, "underhood": 791.1}


def times(tmp_path, priming, kind, x, cr, dr):
    """t1, t2, tc, te0, tpause and the early ramp of one run, in ps, as the deck computes them."""
    run = render("run.sp", {"quiet_window": "100", "quiet_move": "0.01", "fine_from": f"{FINE_FROM_PS:g}",
                            "early_ramp": f"{ramp_ps(EARLY_SLEW_PS / 1000):.9g}"})
    stimulus = run.split("* one transient")[0]
    setup = _setup(SimpleNamespace(vdd=1.8), [Point("DR-QR", 0.01, 0.01, 0.0)], True, priming)
    lines = [setup, f"let x = {x}", f"let cr = {cr}", f"let dr = {dr}", f"let kind = {kind}", "let d0 = 0",
             "let d1 = 1", "let ts = 5", stimulus,
             'echo "TIMES $&t1 $&t2 $&tc $&te0 $&tpause $&er"']
    deck = tmp_path / "stimulus.sp"
    deck.write_text("* stimulus\nv1 a 0 1\nr1 a 0 1\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True).stdout
    found = [line.split()[1:] for line in out.splitlines() if line.startswith("TIMES")]
    assert len(found) == 1, out
    t1, t2, tc, te0, tpause, er = map(float, found[0])
    return SimpleNamespace(t1=t1, t2=t2, tc=tc, te0=te0 * 1e12, tpause=tpause * 1e12, er=er)


@pytest.mark.parametrize("use", ["cabin", "underhood"])
def test_early_edge_comes_a_pulse_before_the_measured_window(use):
    priming = Priming.from_tcq(TCQ[use])
    clock = priming.times()
    # six relaxed t_CQ after the priming pulse, to the ps, and three before tp
    assert clock["early"] - clock["prime_low"] == pytest.approx(2 * priming.width, abs=1.0)
    assert clock["tp"] - clock["early"] == priming.width
    assert priming.width >= PRIME_TCQ * TCQ[use]


def test_hold_run_moves_d_early_and_fast_and_measures_the_late_edge(tmp_path):
    priming = Priming.from_tcq(TCQ["underhood"])
    clock = priming.times()
    cr, dr = ramp_ps(0.3), ramp_ps(1.5)
    # relaxed: the clock ramp begins at tp and D returns 500 ps after it ends
    x = 500 + cr / 2 + dr / 2
    found = times(tmp_path, priming, 1, x, cr, dr)
    assert found.er == pytest.approx(ramp_ps(EARLY_SLEW_PS / 1000))
    assert found.t1 - found.er / 2 == pytest.approx(clock["early"])
    assert found.tc - cr / 2 == pytest.approx(clock["tp"])
    assert found.t2 - found.tc == pytest.approx(x)
    # the maximum step holds from 150 ps before the early edge, and a setup run's from 150 ps before tp
    assert found.te0 == pytest.approx(clock["early"] - FINE_FROM_PS)
    assert found.te0 < found.tpause == pytest.approx(clock["tp"] - FINE_FROM_PS)


def test_hold_run_with_d_back_before_the_clock_starts_its_ramp_at_tp(tmp_path):
    priming = Priming.from_tcq(TCQ["cabin"])
    clock = priming.times()
    cr, dr = ramp_ps(0.01), ramp_ps(1.5)
    found = times(tmp_path, priming, 1, -600.0, cr, dr)
    assert found.t2 - dr / 2 == pytest.approx(clock["tp"])
    assert found.tc - cr / 2 > clock["tp"]
    assert found.t2 - found.tc == pytest.approx(-600.0)


def test_setup_run_has_no_early_edge(tmp_path):
    priming = Priming.from_tcq(TCQ["cabin"])
    clock = priming.times()
    cr, dr = ramp_ps(0.1), ramp_ps(0.5)
    found = times(tmp_path, priming, 0, 80.0, cr, dr)
    # D moves once, with the data slew, from tp
    assert found.er == pytest.approx(dr)
    assert found.t1 - dr / 2 == pytest.approx(clock["tp"])
    assert found.tc - found.t1 == pytest.approx(80.0)
