"""Constraint decks for one cell, use and chunk of runs."""

import math
from dataclasses import dataclass

from . import cells as cellmod
from .netlists import ports as netlist_ports
from .spice import render

# transition cases: kind 0 tests setup (D moves before the edge), kind 1 hold (D moves after it)
CASES = {
    "DR-QR": {"kind": 0, "d0": 0, "timing_type": "setup", "table": "rise_constraint", "input": 1},
    "DF-QF": {"kind": 0, "d0": 1, "timing_type": "setup", "table": "fall_constraint", "input": 0},
    "DR-QF": {"kind": 1, "d0": 1, "timing_type": "hold", "table": "rise_constraint", "input": 0},
    "DF-QR": {"kind": 1, "d0": 0, "timing_type": "hold", "table": "fall_constraint", "input": 1},
}
CASE_ORDER = list(CASES)

RAMP = 1 / 0.6          # full ramp over the 20 to 80% slew
PRIME_SLEW_PS = 10.0
PRIME_AT_PS = 100.0
PRIME_TCQ = 3.0         # priming pulse, in relaxed t_CQ
SETTLE_TCQ = 2.0        # time Q is given after the measured clock edge, in relaxed t_CQ, at least SETTLE_PS
# The quiet time is three times the pulse. t_CQ creeps up for tens of ns after the pulse's falling
# edge, and with a quiet time of 3 t_CQ a priming 2 ns earlier moved the relaxed t_CQ of extracted
# dfrtp_4 by 0.10 ps at cabin and 0.14 ps at underhood. With twice the pulse and the hold runs' early
# D edge a pulse before tp, it moved DR-QF's by 0.105 ps at cabin and DF-QR's by 0.112 ps at underhood.
QUIET_SPANS = 3
# A hold run's early D edge is a fast one that starts a pulse width (3 relaxed t_CQ) before tp, so that
# 6 relaxed t_CQ pass after the priming pulse before it and 3 after it before the measured window. With
# D moving 500 ps before the clock ramp, as the decks up to commit b2fb4ed had it, the DR-QF boundary of
# extracted dfrtp_4 at underhood and 0.01/0.01 ns lay 26 ps away from the one with 1.5 ns there.
EARLY_SLEW_PS = PRIME_SLEW_PS
PROBE_PS = 3000.0       # priming pulse and quiet time of the probe that measures the relaxed t_CQ
QUIET_WINDOW_PS = 100.0
FINE_FROM_PS = 150.0    # the maximum step holds from this long before tp
QUIET_MOVE = 0.01       # share of the supply Q may move in the quiet window
SETTLE_PS = 1000.0
COARSE_TSTEP_PS = 5.0
FINE_TSTEP_PS = 1.0
QLOAD_PF = 0.005
RESOLUTION_PS = 0.1
COARSE_RESOLUTION_PS = 0.1
FINE_MARGIN_PS = 0.07
FINE_PROBE_PS = 0.099   # first step of the fine runs away from the middle of the coarse bracket
FINE_EVEN_STEPS = 2      # fine steps that keep their size before the step doubles
NUDGE_PS = 0.03
COARSE_STEP_PS = 50.0
SEEDED_STEP_PS = 8.0
# half the predicted bracket: five fine halvings take its 3.1 ps under 0.1 ps; with the parallelogram
# prediction a + b - c, 6.9% of the 160 inner points of the extracted sample at commit b82b164 lay
# further from the value than 1.5 ps
PREDICT_MARGIN_PS = 1.55
MAX_SEARCH_RUNS = 48

PER_RUN = ("x ts cr dr er d0 d1 d2 kind tc t1 t2 stop crs drs ers a0 a1 a2 tdc td1 td2 stops tsteps te0 "
           "tpause tw tq tend tcq tcq_w tcq_p es xm qpre qmove qend ncross exc cap valid x_w x_p vsettle").split()


@dataclass(frozen=True)
class Priming:
    """The priming clock pulse, the quiet time between it and the measured edge, and the time Q is
    given to settle after the measured edge, in ps."""

    width: float
    quiet: float
    settle: float

    @classmethod
    def from_tcq(cls, relaxed_tcq):
        # rounded up to 10 ps, so the decks do not change with the last digits of the probe
        span = math.ceil(PRIME_TCQ * relaxed_tcq / 10.0) * 10.0
        settle = math.ceil(SETTLE_TCQ * relaxed_tcq / 10.0) * 10.0
        return cls(span, QUIET_SPANS * span, max(settle, SETTLE_PS))

    def times(self):
        """Clock corners of the pulse, the start of a hold run's early D edge, and tp, the first moment the
        measured edge or the measured D edge may move."""
        ramp = PRIME_SLEW_PS * RAMP
        rise = PRIME_AT_PS
        fall = rise + ramp + self.width
        tp = float(math.ceil(fall + ramp + self.quiet))
        return {"prime_rise": rise, "prime_high": rise + ramp, "prime_fall": fall, "prime_low": fall + ramp,
                "early": tp - self.width, "tp": tp}


PROBE = Priming(PROBE_PS, PROBE_PS, PROBE_PS)


@dataclass(frozen=True)
class Point:
    """One search or run: a transition case at a clock and data slew (ns), an offset and a time step (ps).

    A search with a bracket (top, bottom) starts there instead of at the relaxed offset, at the coarse
    step, or at the fine step alone when its step is the fine one; one with a predicted value confirms
    a bracket around it after the relaxed run, in place of its neighbours'.
    """

    case: str
    clock_slew: float
    data_slew: float
    offset: float = 0.0
    bracket: tuple = None
    step: float = COARSE_TSTEP_PS
    predicted: float = None


def ramp_ps(slew):
    """The full ramp of a slew in ns, in ps to six digits, which alter passes on to a PWL source exactly."""
    return float(f"{slew * 1000 * RAMP:.6g}")


def relaxed_offset(point):
    """D finishes its ramp 500 ps before the clock ramp begins."""
    return 500 + ramp_ps(point.clock_slew) / 2 + ramp_ps(point.data_slew) / 2


def ports(kit, cell):
    return netlist_ports(kit.subckt(cell.name), cell.name, "the kit's schematic netlist")


def _vector(name, values):
    # ngspice takes a vector of length one for a scalar, which cannot be indexed
    lines = [f"let {name} = vector({max(len(values), 2)})"]
    lines += [f"let {name}[{i}] = {value:.9g}" for i, value in enumerate(values)]
    return lines


def _setup(use, points, with_offsets, priming, shift=0.0):
    times = priming.times()
    lines = ["let runs = 0", f"let tp = {times['tp']:.9g}", f"let settle = {priming.settle:g}",
             f"let tearly = {times['early']:.9g}",
             f"let shift = {shift:.9g}",
             f"let vdd = {use.vdd:.6g}", f"let vh = {use.vdd / 2:.6g}"]
    lines += [f"let {name} = 0" for name in PER_RUN + ["bracket"]]
    lines += [f"let {'nlist' if with_offsets else 'nsearch'} = {len(points)}"]
    lines += _vector("s_cr", [ramp_ps(p.clock_slew) for p in points])
    lines += _vector("s_dr", [ramp_ps(p.data_slew) for p in points])
    lines += _vector("s_d0", [CASES[p.case]["d0"] for p in points])
    lines += _vector("s_kind", [CASES[p.case]["kind"] for p in points])
    lines += _vector("s_case", [CASE_ORDER.index(p.case) for p in points])
    if with_offsets:
        lines += _vector("s_x", [p.offset for p in points])
        lines += _vector("s_ts", [p.step for p in points])
    else:
        lines += _vector("prev", [-1e9] * len(CASES))
        lines += _vector("s_top", [p.bracket[0] if p.bracket else -1e9 for p in points])
        lines += _vector("s_bottom", [p.bracket[1] if p.bracket else -1e9 for p in points])
        lines += _vector("s_bracket_fine", [1 if p.bracket and p.step == FINE_TSTEP_PS else 0 for p in points])
        lines += _vector("s_pred", [p.predicted if p.predicted is not None else -1e9 for p in points])
        found = neighbours(points)
        for k, name in enumerate(("s_n1", "s_n2", "s_n3")):
            lines += _vector(name, [n[k] for n in found])
        lines += _vector("s_seed", seeds(points))
        lines += _vector("res", [-1e9] * len(points))
    return "\n".join(lines)


def seeds(points):
    """Per search, the index in this deck of the search one clock slew lower on the first data slew of the
    same case, or -1, where the previous search of the case seeds it."""
    index = {(p.case, p.clock_slew, p.data_slew): k for k, p in enumerate(points)}
    clocks = {case: sorted({p.clock_slew for p in points if p.case == case}) for case in CASES}
    datas = {case: sorted({p.data_slew for p in points if p.case == case}) for case in CASES}
    found = []
    for k, p in enumerate(points):
        i = clocks[p.case].index(p.clock_slew)
        if i == 0 or p.data_slew != datas[p.case][0] or p.bracket:
            found.append(-1)
            continue
        below = index.get((p.case, clocks[p.case][i - 1], p.data_slew))
        found.append(below if below is not None and below < k else -1)
    return found


def neighbours(points):
    """Per search, the indices in this deck of the searches one clock slew lower, one data slew lower and
    both lower on the same case's grid, each earlier in the deck, or -1 where there is none."""
    index = {(p.case, p.clock_slew, p.data_slew): k for k, p in enumerate(points)}
    clocks = {case: sorted({p.clock_slew for p in points if p.case == case}) for case in CASES}
    datas = {case: sorted({p.data_slew for p in points if p.case == case}) for case in CASES}
    found = []
    for k, p in enumerate(points):
        i, j = clocks[p.case].index(p.clock_slew), datas[p.case].index(p.data_slew)
        if i == 0 or j == 0 or p.bracket or p.predicted is not None:
            found.append((-1, -1, -1))
            continue
        lower_clock, lower_data = clocks[p.case][i - 1], datas[p.case][j - 1]
        wanted = [index.get((p.case, lower_clock, p.data_slew)), index.get((p.case, p.clock_slew, lower_data)),
                  index.get((p.case, lower_clock, lower_data))]
        if any(n is None or n >= k for n in wanted):
            found.append((-1, -1, -1))
            continue
        found.append(tuple(wanted))
    return found


def constraint_deck(kit, use, cell, netlist, models, priming, points, search, title, shift=0.0):
    """A search deck (passfail bisection per point) or a list deck (one run per point); a search deck moves
    its starting offsets by shift, which repeats a search nudged."""
    inst, sources = cellmod.instance(cell, ports(kit, cell))
    run = render("run.sp", {"quiet_window": f"{QUIET_WINDOW_PS:g}", "quiet_move": f"{QUIET_MOVE:g}",
                            "fine_from": f"{FINE_FROM_PS:g}", "early_ramp": f"{ramp_ps(EARLY_SLEW_PS / 1000):.9g}"})
    run = "\n".join("  " + line if line.strip() else line for line in run.splitlines())
    values = {"setup": _setup(use, points, not search, priming, shift), "run": run}
    if search:
        values.update(resolution=RESOLUTION_PS, coarse_resolution=COARSE_RESOLUTION_PS,
                      fine_margin=FINE_MARGIN_PS, fine_probe=FINE_PROBE_PS, fine_even_steps=FINE_EVEN_STEPS,
                      coarse_tstep=f"{COARSE_TSTEP_PS:g}", fine_tstep=f"{FINE_TSTEP_PS:g}", nudge=NUDGE_PS,
                      coarse_step=COARSE_STEP_PS,
                      seeded_step=SEEDED_STEP_PS, max_runs=MAX_SEARCH_RUNS, predict_margin=PREDICT_MARGIN_PS)
    control = render("search.sp" if search else "list.sp", values)
    times = priming.times()
    clock = {name: f"{value:.9g}" for name, value in times.items() if name != "tp"}
    clock["tedge"] = f"{times['tp']:.9g}"
    return render("constraint.sp", {
        "title": title, "models": models.include,
        "netlist": netlist.include, "temperature": f"{use.temperature:g}",
        "vdd": f"{use.vdd:.6g}", **clock,
        "side_sources": sources, "instance": inst, "qload": f"{QLOAD_PF * 1e3:g}f",
        "control": control})
