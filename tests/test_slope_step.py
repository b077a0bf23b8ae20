import math
import re
import subprocess

import pytest

from olflopwindow.decks_build import COARSE_TSTEP_PS, FINE_TSTEP_PS, Point, relaxed_offset
from olflopwindow.methods import slope
from olflopwindow.methods.passfail import Boundary
from olflopwindow.spice import DECKS, parse_log

T0 = 50.0


def sawtooth_curve(tau, amplitude=0.020, period=5.0):
    """a - tau ln(x - t0) with the 5 ps step's sawtooth added, ps; its -1 point is t0 + tau."""
    def tcq(x):
        return 500.0 - tau * math.log(x - T0) + amplitude * ((x % period) / period - 0.5)
    return tcq


# stencil width against the 5 ps artefact
def test_two_ps_stencil_places_the_point_where_one_ps_does_not():
    tau = 27.0
    tcq = sawtooth_curve(tau)
    exact = T0 + tau
    errors = {1.0: [], 2.0: []}
    for k in range(21):
        centre = exact - 1.0 + 0.1 * k
        for step in errors:
            placed = slope.place(centre, tcq(centre - step), tcq(centre), tcq(centre + step), step)
            errors[step].append(math.inf if placed is None else abs(placed[0] - exact))
    assert max(errors[2.0]) < 0.2
    assert max(errors[1.0]) > 0.2


class Curves:
    """t_CQ = a - tau ln(x - t0) per case, with the maximum step of every run kept."""

    def __init__(self, tau):
        self.tau = tau
        self.steps = {}

    def offsets(self, points, label, priming=None, kind="other"):
        measured = {}
        for p in points:
            self.steps[p.offset] = p.step
            if p.offset > T0:
                measured[p] = {"x": p.offset, "cap": 1, "tcq": 500.0 - self.tau * math.log(p.offset - T0)}
            else:
                measured[p] = {"x": p.offset, "cap": 0, "tcq": 0.0}
        return measured


def one_point(tau):
    point = Point("DF-QR", 0.3, 0.3)
    relaxed = relaxed_offset(point)
    curves = Curves(tau)
    searched = {point: {"bound": Boundary(T0 + 0.06, T0, 20),
                        "samples": [(relaxed, 500.0 - tau * math.log(relaxed - T0))]}}
    return point, curves, slope.step(curves, searched)


# ladder reach
def test_point_100_ps_beyond_t0_is_found_by_the_ladder():
    point, curves, state = one_point(100.0)
    entry = state[point]
    assert entry["error"] is None
    assert entry["settled"]
    assert entry["estimate"] == pytest.approx(T0 + 100.0, abs=0.2)
    assert entry["tcq"] == pytest.approx(500.0 - 100.0 * math.log(entry["estimate"] - T0), abs=0.01)
    assert curves.steps[T0 + 0.06 + 256.0] == COARSE_TSTEP_PS


def test_point_beyond_256_ps_stops_with_the_point_named():
    point, _curves, state = one_point(300.0)
    entry = state[point]
    assert entry["estimate"] is None
    assert "DF-QR at clock 0.3 ns, data 0.3 ns" in entry["error"]
    assert "last sample" in entry["error"]


# stencils at the fine step, ladder at the coarse one
def test_stencil_runs_at_the_fine_step():
    point, curves, state = one_point(30.0)
    estimate = state[point]["estimate"]
    stencil = [x for x, step in curves.steps.items() if step == FINE_TSTEP_PS]
    assert len(stencil) >= 3
    assert min(abs(x - estimate) for x in stencil) <= slope.STEP_PS
    spaced = sorted(stencil[-3:])
    assert spaced[1] - spaced[0] == pytest.approx(slope.STEP_PS)
    assert spaced[2] - spaced[1] == pytest.approx(slope.STEP_PS)
    assert all(curves.steps[T0 + 0.06 + s] == COARSE_TSTEP_PS for s in slope.SAMPLES_PS)


def test_failed_stencil_run_is_an_error_not_a_value():
    class Failing(Curves):
        def offsets(self, points, label, priming=None, kind="other"):
            measured = super().offsets(points, label, priming, kind)
            for p in points:
                if p.step == FINE_TSTEP_PS:
                    measured[p] = {"x": p.offset, "cap": 0, "tcq": 0.0}
            return measured

    point = Point("DR-QR", 0.01, 0.01)
    relaxed = relaxed_offset(point)
    searched = {point: {"bound": Boundary(T0 + 0.06, T0, 20), "samples": [(relaxed, 400.0)]}}
    entry = slope.step(Failing(30.0), searched)[point]
    assert entry["error"] and "did not capture" in entry["error"]


# t_CQ printed in two parts
def _echo_lines():
    """The lines of run.sp that split t_CQ and echo the run."""
    text = (DECKS / "run.sp").read_text()
    lines = [line for line in text.splitlines() if re.match(r"^let (x|tcq)_[wp] =", line)]
    echo = [line for line in text.splitlines() if line.startswith('echo "RUN ')]
    assert len(lines) == 4 and len(echo) == 1
    return lines + echo


def test_tcq_above_1_ns_reads_back_from_its_two_parts(tmp_path):
    values = {"x": -437.123456789, "tcq": 1234.56789123}
    names = ("runs j ts xm stop tend qpre qmove qend ncross es exc valid cap").split()
    body = [f"let {name} = 1" for name in names]
    body += [f"let {name} = {value!r}" for name, value in values.items()]
    deck = tmp_path / "split.sp"
    deck.write_text("* t_CQ split\n.control\n" + "\n".join(body + _echo_lines())
                    + '\necho "DECK done runs=1"\n.endc\n.end\n')
    log = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60).stdout
    printed = re.search(r"tcq_w=(\S+)", log)
    assert printed, log
    result = parse_log("BEGIN 0\n" + "\n".join(line for line in log.splitlines()
                                                  if line.startswith(("RUN ", "DECK "))), "split")
    run, = result.runs
    assert run.values["tcq"] == pytest.approx(values["tcq"], abs=1e-5)
    assert run.values["x"] == pytest.approx(values["x"], abs=1e-5)
    # six digits alone would have kept 1234.57
    assert abs(float(f"{values['tcq']:.6g}") - values["tcq"]) > 1e-3


def test_tcq_with_a_whole_part_and_no_fraction_fails():
    with pytest.raises(Exception, match="tcq has a whole part"):
        parse_log("BEGIN 0\nRUN 0 0 x_w=1 x_p=0.5 tcq_w=1234 valid=1 cap=1\nDECK done runs=1", "garbled")


# a second simulation of one slope table value, at the 0.25 ps step
def test_slope_table_value_against_runs_at_a_quarter_ps(probed):
    from pathlib import Path

    from olflopwindow.verify import library_tables

    library = Path(__file__).resolve().parent.parent / "lib" / "olflopwindow_slope_cabin.lib"
    tables, _delays = library_tables(library, probed.cell)
    table = tables[("setup_rising", "rise_constraint")]
    i, j = list(table.index_1).index(0.3), list(table.index_2).index(0.3)
    value = float(table.values[i, j]) * 1000
    runs = [Point("DR-QR", 0.3, 0.3, value + k * slope.STEP_PS, step=0.25) for k in (-1, 0, 1)]
    measured = probed.offsets(runs, "quarter_ps")
    assert all(measured[p]["cap"] == 1 for p in runs)
    placed = slope.place(value, *(measured[p]["tcq"] for p in runs))
    assert placed is not None
    assert placed[0] == pytest.approx(value, abs=0.25)


# stencils that do not place the point themselves: the bracket their slopes give
def _entry(slopes, base=50.0):
    """An entry after stencils centred at the keys of slopes, with t_CQ 400 ps at each centre."""
    return {"base": base, "slopes": dict(slopes), "centres": {x: 400.0 for x in slopes},
            "estimate": None, "settled": False, "error": None}


CONCAVE = (402.0, 400.0, 397.0)     # slope -1.25 per ps, curvature -0.25 per ps squared


def _bracket(slopes, centre, delays=CONCAVE):
    """The entry after _bracketed, on stencils centred at the keys of slopes, the last run at centre."""
    entry = _entry(slopes)
    slope._bracketed(Point("DF-QR", 0.01, 1.5), entry, centre, delays, 2.0)
    return entry


@pytest.mark.parametrize("order", [(60.0, 63.0), (63.0, 60.0)])
def test_stencils_straddling_minus_one_place_the_point_between_them(order):
    slopes = {60.0: -1.2, 63.0: -0.9}
    entry = _entry({x: slopes[x] for x in order})
    slope._bracketed(Point("DF-QR", 0.01, 1.5), entry, order[-1], CONCAVE, 2.0)
    assert entry["settled"]
    assert entry["estimate"] == pytest.approx(62.0)
    # t_CQ from the nearer stencil, at 63 ps, along the mean of -0.9 and -1
    assert entry["tcq"] == pytest.approx(400.0 + 0.95)


@pytest.mark.parametrize("order", [(55.0, 60.0, 62.0, 63.0), (63.0, 62.0, 60.0, 55.0)])
def test_bracket_is_the_nearest_steeper_and_shallower_stencils(order):
    slopes = {55.0: -1.5, 60.0: -1.2, 62.0: -0.9, 63.0: -0.8}
    entry = _entry({x: slopes[x] for x in order})
    slope._bracketed(Point("DF-QR", 0.01, 1.5), entry, order[-1], CONCAVE, 2.0)
    assert entry["settled"]
    assert entry["estimate"] == pytest.approx(60.0 + 2.0 * 0.2 / 0.3)


def test_stencils_just_over_4_ps_apart_do_not_place_the_point():
    entry = _bracket({60.0: -1.2, 64.01: -0.9}, 64.01)
    assert not entry["settled"]
    # the concave stencil gives no Newton step, so the next stencil goes to the bracket's middle, 62.005 ps,
    # and from there onto the last stencil's lattice
    assert entry["estimate"] == pytest.approx(62.01)
    assert _bracket({60.0: -1.2, 64.0: -0.9}, 64.0)["settled"]


def test_newton_step_past_the_bracket_goes_to_its_middle():
    # convex stencil at 60 ps: slope -1.2, curvature 0.01 per ps squared, Newton step +20 ps, clipped to 8
    delays = (400.0 + 2.4 + 0.02, 400.0, 400.0 - 2.4 + 0.02)
    entry = _bracket({60.0: -1.2, 66.0: -0.9}, 60.0, delays)
    assert not entry["settled"]
    # the middle, 63 ps, lies 3 ps on, so the stencil goes to the lattice point 4 ps on
    assert entry["estimate"] == pytest.approx(64.0)
    # with the shallower stencil further out the clipped step stays inside and is taken
    assert _bracket({60.0: -1.2, 70.0: -0.9}, 60.0, delays)["estimate"] == pytest.approx(68.0)


def test_concave_stencil_with_nothing_shallower_moves_out_by_the_largest_jump():
    entry = _bracket({60.0: -1.25}, 60.0)
    assert not entry["settled"]
    assert entry["estimate"] == pytest.approx(60.0 + slope.MAX_JUMP_PS)


def _stencil_rounds(tau, start):
    """Stencils on a - tau ln(x - t0) from start, as the step runs them: (round that placed, value)."""
    def tcq(x):
        return 500.0 - tau * math.log(x - T0)
    entry = _entry({}, base=T0)
    centre = start
    for number in range(1, slope.ROUNDS + 1):
        delays = (tcq(centre - 2.0), tcq(centre), tcq(centre + 2.0))
        entry["slopes"][centre] = (delays[2] - delays[0]) / 4.0
        entry["centres"][centre] = delays[1]
        placed = slope.place(centre, *delays, 2.0)
        if placed is not None:
            return number, placed[0]
        slope._bracketed(Point("DF-QR", 0.03, 1.5), entry, centre, delays, 2.0)
        if entry["settled"]:
            return number, entry["estimate"]
        centre = entry["estimate"]
    return None, centre


def test_clipped_steps_widen_so_a_point_60_ps_away_is_placed(monkeypatch):
    # dfsbp_2 DF-QR at 0.03/1.5 ns at underhood lies about 150 ps beyond t_0, and a scan's first stencil
    # sat tens of ps short of it
    number, value = _stencil_rounds(150.0, T0 + 90.0)
    assert number is not None and number <= slope.ROUNDS
    assert value == pytest.approx(T0 + 150.0, abs=0.2)
    monkeypatch.setattr(slope, "WIDEST_JUMP", 1)
    assert _stencil_rounds(150.0, T0 + 90.0)[0] is None


def test_overshoot_after_a_widened_step_is_bracketed():
    entry = _entry({60.0: -1.25})
    entry["widened"] = 2
    slope._bracketed(Point("DF-QR", 0.03, 1.5), entry, 60.0, CONCAVE, 2.0)
    assert entry["estimate"] == pytest.approx(60.0 + 4 * slope.MAX_JUMP_PS)
    assert entry["widened"] == 3
    # the stencil there is shallower than -1: the next one goes back inside the bracket and widens no more
    entry["slopes"][92.0], entry["centres"][92.0] = -0.8, 400.0
    slope._bracketed(Point("DF-QR", 0.03, 1.5), entry, 92.0, CONCAVE, 2.0)
    assert entry["estimate"] == pytest.approx(76.0)
    assert entry["widened"] == 0


@pytest.mark.parametrize("widened, jump", [(1, 16.0), (2, 32.0), (3, 32.0), (9, 32.0)])
def test_widened_limit_stops_at_four_times_the_jump(widened, jump):
    entry = _entry({60.0: -1.25})
    entry["widened"] = widened
    slope._bracketed(Point("DF-QR", 0.03, 1.5), entry, 60.0, CONCAVE, 2.0)
    assert entry["estimate"] == pytest.approx(60.0 + jump)


# a second stencil 2 to 4 ps away sits on the first one's lattice and shares its runs
@pytest.mark.parametrize("move, placed", [(1.99, 61.99), (2.0, 62.0), (2.99, 62.0), (3.0, 64.0), (4.0, 64.0),
                                          (4.01, 64.01), (-1.99, 58.01), (-2.5, 58.0), (-3.5, 56.0),
                                          (-4.01, 55.99)])
def test_move_of_one_to_two_steps_lands_on_the_lattice(move, placed):
    assert slope.on_lattice(60.0, 60.0 + move, 40.0, None) == pytest.approx(placed)


def test_lattice_point_outside_the_bracket_is_not_taken():
    # 63.5 ps would go to 64, which is the shallower stencil itself
    assert slope.on_lattice(60.0, 63.5, 59.0, 64.0) == pytest.approx(63.5)
    assert slope.on_lattice(60.0, 63.5, 59.0, 64.5) == pytest.approx(64.0)
    # and backwards, to 56 below the steeper one at 56.5
    assert slope.on_lattice(60.0, 56.5, 56.5, None) == pytest.approx(56.5)
    assert slope.on_lattice(60.0, 56.5, 55.0, None) == pytest.approx(56.0)


def _refine_entry(tau, centre, estimate):
    """An entry in its stencil stage whose first stencil ran at centre and whose next one is at estimate."""
    def tcq(x):
        return 500.0 - tau * math.log(x - T0)
    samples = {T0 + 0.06 + s: tcq(T0 + 0.06 + s) for s in slope.SAMPLES_PS}
    stencil = {x: tcq(x) for x in slope.refine_offsets(centre)}
    return tcq, {"base": T0 + 0.06, "samples": samples, "stencil": stencil, "estimate": estimate,
                 "rounds": 1, "error": None, "settled": False, "stage": "refine", "predicted": None,
                 "fell_back": False, "runs": 0, "slopes": {}, "centres": {}}


@pytest.mark.parametrize("move, new", [(2.0, 1), (4.0, 2), (-2.0, 1), (-4.0, 2), (3.0, 3)])
def test_stencil_on_the_lattice_runs_only_its_new_offsets(move, new):
    _tcq, entry = _refine_entry(30.0, 70.0, 70.0 + move)
    wanted = slope._wanted(entry, slope.SAMPLES_PS, slope.STEP_PS)
    assert len(wanted) == new
    assert all(step == FINE_TSTEP_PS for _x, step in wanted)


def test_stencil_with_shared_runs_places_the_point():
    # tau 30 ps: the -1 point lies at 80 ps; the first stencil at 76 ps, the second on its lattice at 78
    tcq, entry = _refine_entry(30.0, 76.0, 78.0)
    (offset, step), = slope._wanted(entry, slope.SAMPLES_PS, slope.STEP_PS)
    assert offset == pytest.approx(80.0)
    result = {"x": offset, "cap": 1, "tcq": tcq(offset)}
    entry["stencil"][offset] = tcq(offset)
    slope._advance(Point("DF-QR", 0.3, 0.3), entry, [result], slope.STEP_PS)
    assert entry["error"] is None and entry["settled"]
    assert entry["estimate"] == pytest.approx(T0 + 30.0, abs=0.1)


def test_stencil_that_lacks_a_run_is_an_error():
    _tcq, entry = _refine_entry(30.0, 76.0, 78.0)
    slope._advance(Point("DF-QR", 0.3, 0.3), entry, [], slope.STEP_PS)
    assert entry["estimate"] is None or entry["stage"] == "done"
    assert "lacks a run" in entry["error"]
