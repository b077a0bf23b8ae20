"""Time-step studies of the constraint decks: hold values against the early edge's step, and t_CQ noise."""

import argparse
import json
import math
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from olflopwindow import cells as cellmod
from olflopwindow import decks_build, netlists
from olflopwindow.decks_build import Point, Priming, constraint_deck
from olflopwindow.kit import load_kit
from olflopwindow.spice import DECKS, Runner, deck_hash, render
from olflopwindow.sweep import Sweeper, constraint_steps
from olflopwindow.uses import get_use

ROWS = re.compile(r"No. of Data Rows : (\d+)")


class Earlier(Priming):
    """The same priming, with the hold runs' early D edge moved lead ps further from the measured edge."""

    lead = 0.0

    def times(self):
        times = super().times()
        times["early"] -= self.lead
        return times


def earlier(priming, lead):
    moved = Earlier(priming.width, priming.quiet + lead, priming.settle)
    object.__setattr__(moved, "lead", lead)
    return moved


def patched(template):
    """render() with run.sp replaced by the given text."""
    def fake(name, values):
        return render(template if name == "run.sp" else name, values)
    return fake


# the plan up to commit f432029: the step held from 150 ps before the early edge to a third of the relaxed
# t_CQ after it, and error control took over until 150 ps before tp
PLAN = ("if kind eq 1\n  stop when time > $&te0\nelse\n  stop when time > $&tpause\nend\n"
        "tran $&tsteps $&stops\n")
THIRD = ("if kind eq 1\n  stop when time > $&te0\n  tran $&tsteps $&stops\n  delete all\n  unset nostepsizelimit\n"
         "  let te1 = (tearly + er + {window:g})*1e-12\n  stop when time > $&te1\n  resume\n  delete all\n"
         "  set nostepsizelimit\n  stop when time > $&tpause\n  resume\nelse\n  stop when time > $&tpause\n"
         "  tran $&tsteps $&stops\nend\n")


def third_plan(priming):
    """run.sp with the earlier plan, and its step guard moved to the end of that plan's fine stretch."""
    text = (DECKS / "run.sp").read_text()
    if text.count(PLAN) != 1:
        raise SystemExit("run.sp no longer holds the plan this study replaces")
    window = math.ceil(priming.width / 9)
    text = text.replace(PLAN, THIRD.format(window=window))
    return text.replace("(t0s lt tpause)", "(t0s lt te1)")


def setup(cell_name, use_name, build, workers):
    kit = load_kit("sky130")
    use = get_use(kit, use_name, None)
    cell = cellmod.get_cell(cell_name)
    netlist = netlists.prepare(kit, cell.name, build, netlists.DEFAULT, netlists.SIGNOFF_CONFIG)
    runner = Runner(build, workers=workers, tag=f"study-{cell.short}-{use.name}")
    sweeper = Sweeper(kit, use, cell, build, runner, netlist)
    sweeper.probe()
    return sweeper


def run(sweeper, points, label, priming=None, template=None):
    """One deck per run, so that every run goes to a worker of its own; point -> (values, data rows)."""
    priming = priming or sweeper.priming
    saved = decks_build.render
    if template is not None:
        decks_build.render = patched(template)
    try:
        decks = [(f"{sweeper.tag}_{label}_{k}",
                  constraint_deck(sweeper.kit, sweeper.use, sweeper.cell, sweeper.netlist, sweeper.models, priming,
                                  [p], False, f"{sweeper.cell.name} {sweeper.use.name} {label} {k}"))
                 for k, p in enumerate(points)]
    finally:
        decks_build.render = saved
    found = {}
    for point, (result, _cached) in zip(points, sweeper.runner.run_many(decks)):
        run_, = result.runs
        found[point] = (None if run_.void else run_.values, 0)
    for point, (name, text) in zip(points, decks):
        log = sweeper.runner.cache / f"{_key(sweeper, text)}.json"
        rows = [int(n) for n in ROWS.findall(json.loads(log.read_text())["log"])] if log.is_file() else []
        found[point] = (found[point][0], rows[-1] if rows else 0)
    return found


def _key(sweeper, text):
    return deck_hash(text, sweeper.runner.build / "runs" / "worker0", sweeper.runner.version)


def boundary(sweeper, starts, label, variants, rounds=12):
    """Passfail boundary by bisection on single runs, per (point, variant), from stored value +- 4 ps."""
    state = {(p, v): [value - 4.0, value + 4.0] for p, value in starts.items() for v in variants}
    for number in range(rounds + 1):
        wanted = {}
        for (point, variant), (low, high) in state.items():
            offsets = (low, high) if number == 0 else ((low + high) / 2,)
            for x in offsets:
                wanted.setdefault(variant, []).append((point, replace(point, offset=x, step=variants[variant][0])))
        results = {}
        for variant, pairs in wanted.items():
            step, priming, template = variants[variant]
            got = run(sweeper, [q for _p, q in pairs], f"{label}_{variant}_{number}", priming, template)
            for point, query in pairs:
                results[(point, variant, query.offset)] = got[query][0]
        for (point, variant), bracket in state.items():
            low, high = bracket
            if number == 0:
                top, bottom = results[(point, variant, high)], results[(point, variant, low)]
                if top is None or bottom is None or top.get("cap") != 1 or bottom.get("cap") == 1:
                    raise SystemExit(f"{point} {variant}: the start bracket does not hold")
                continue
            middle = (low + high) / 2
            values = results[(point, variant, middle)]
            if values is None:
                raise SystemExit(f"{point} {variant}: void run at {middle}")
            if values.get("cap") == 1:
                bracket[1] = middle
            else:
                bracket[0] = middle
    return {key: bracket[1] for key, bracket in state.items()}


def stencil_point(sweeper, starts, label, variants, spacing=2.0, rounds=3):
    """The -1 point of three runs spacing apart at the variant's step, moved until its parabola puts it inside."""
    state = {(p, v): {"centre": value, "found": None} for p, value in starts.items() for v in variants}
    for number in range(rounds):
        wanted = {}
        for (point, variant), entry in state.items():
            if entry["found"] is None:
                for k in (-1, 0, 1):
                    query = replace(point, offset=entry["centre"] + k * spacing, step=variants[variant][0])
                    wanted.setdefault(variant, []).append((point, query))
        if not wanted:
            break
        got = {}
        for variant, pairs in wanted.items():
            step, priming, template = variants[variant]
            found = run(sweeper, [q for _p, q in pairs], f"{label}_{variant}_{number}", priming, template)
            for point, query in pairs:
                got.setdefault((point, variant), []).append(found[query][0]["tcq"])
        for key, (before, at, after) in got.items():
            entry = state[key]
            slope = (after - before) / (2 * spacing)
            curvature = (after - 2 * at + before) / spacing ** 2
            jump = (-1 - slope) / curvature
            if abs(jump) <= spacing:
                entry["found"] = entry["centre"] + jump
            else:
                entry["centre"] += float(np.clip(jump, -8, 8))
    return {key: entry["found"] for key, entry in state.items()}


def scan(sweeper, point, centre, label, step, half=10.0, spacing=0.25, template=None):
    """t_CQ at offsets spacing apart over centre +- half, at one maximum step; (offsets, t_CQ, rows)."""
    offsets = centre + np.arange(-half, half + spacing / 2, spacing)
    queries = [replace(point, offset=float(x), step=step) for x in offsets]
    got = run(sweeper, queries, label, template=template)
    tcq = np.array([got[q][0]["tcq"] if got[q][0] and got[q][0].get("cap") == 1 else np.nan for q in queries])
    rows = np.array([got[q][1] for q in queries])
    return offsets, tcq, rows


def smooth(offsets, tcq, base, order=5):
    """A polynomial in ln(x - t_0) through the scan, as t_CQ = a - tau ln(x - t_0) bends: its residual (fs,
    rms and peak to peak), its -1 point nearest the middle and t_DQ's curvature there (per ps)."""
    keep = np.isfinite(tcq)
    x, y = offsets[keep], tcq[keep]
    poly = np.polynomial.Polynomial.fit(np.log(x - base), y, order)
    residual = (y - poly(np.log(x - base))) * 1000
    fine = np.linspace(x[0], x[-1], 20001)
    u = np.log(fine - base)
    slope = poly.deriv()(u) / (fine - base)
    crossings = np.nonzero(np.diff(np.sign(slope + 1)))[0]
    if crossings.size == 0:
        return {"rms_fs": float(np.sqrt(np.mean(residual ** 2))), "pp_fs": float(np.ptp(residual)),
                "point": None, "curvature": None}
    k = crossings[np.argmin(abs(crossings - fine.size // 2))]
    point = float(fine[k] - (slope[k] + 1) * (fine[k + 1] - fine[k]) / (slope[k + 1] - slope[k]))
    up = np.log(point - base)
    curvature = float((poly.deriv(2)(up) - poly.deriv()(up)) / (point - base) ** 2)
    return {"rms_fs": float(np.sqrt(np.mean(residual ** 2))), "pp_fs": float(np.ptp(residual)),
            "point": point, "curvature": curvature}


def noise(sweeper, point, centre, base, label):
    """t_CQ scans at the 5 and 1 ps steps over centre +- 10 ps, and a 0.1 ps-step scan over +- 5 ps; base is
    the passfail boundary t_0."""
    found = {}
    for step, half, spacing in ((5.0, 10.0, 0.25), (1.0, 10.0, 0.25), (0.1, 5.0, 1.0)):
        offsets, tcq, rows = scan(sweeper, point, centre, f"{label}_{step:g}", step, half, spacing)
        found[step] = dict(smooth(offsets, tcq, base), rows=float(np.mean(rows)),
                           scan=[[float(a), float(b)] for a, b in zip(offsets, tcq)])
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("study", choices=("hold", "noise"))
    parser.add_argument("--output", default=None, help="JSON file for the noise scans")
    parser.add_argument("--cell", default="sky130_fd_sc_hd__dfrtp_4")
    parser.add_argument("--use", default="cabin")
    parser.add_argument("--points", required=True, help="JSON list of [case, clock, data, passfail, slope]")
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=int, default=6)
    parser.add_argument("--template", default="{}",
                        help='run.sp variants as JSON {name: [step, file, lead]}; file "" is run.sp itself and '
                             '"third" the plan up to commit f432029')
    args = parser.parse_args()
    sweeper = setup(args.cell, args.use, Path(args.build), args.workers)
    points = json.loads(args.points)
    variants = {}
    for name, (step, file, lead) in json.loads(args.template).items():
        priming = earlier(sweeper.priming, lead) if lead else None
        template = third_plan(sweeper.priming) if file == "third" else Path(file).read_text() if file else None
        variants[name] = (step, priming, template)
    if any(pf is None or sl is None for *_rest, pf, sl in points):
        # start from the sweep's own values where none are given
        found = constraint_steps(sweeper, [Point(c, cs, ds) for c, cs, ds, _pf, _s in points], ("slope",),
                                 "study_start_")
        for row in points:
            point = Point(*row[:3])
            row[3] = found[0][point]["bound"].passing if row[3] is None else row[3]
            row[4] = found[1][point]["estimate"] if row[4] is None else row[4]
            print(f"start {row}")
    if args.study == "hold":
        passfail = boundary(sweeper, {Point(c, cs, ds): pf for c, cs, ds, pf, _s in points}, "study_pf", variants)
        slope = stencil_point(sweeper, {Point(c, cs, ds): s for c, cs, ds, _pf, s in points}, "study_sl", variants)
        for (point, variant), value in sorted(passfail.items(), key=lambda kv: (str(kv[0][0]), kv[0][1])):
            print(f"{point.case} {point.clock_slew:g}/{point.data_slew:g} {variant:12} passfail {value:10.4f} "
                  f"slope {slope[(point, variant)] if slope[(point, variant)] is None else round(slope[(point, variant)], 4)}")
    if args.study == "noise":
        report = {}
        for case, clock, data, base, centre in points:
            point = Point(case, clock, data)
            found = noise(sweeper, point, centre, base, f"noise_{case}_{clock:g}_{data:g}")
            report[f"{case} {clock:g}/{data:g}"] = {"centre": centre, "t0": base,
                                                    **{f"{k:g}": v for k, v in found.items()}}
            print(f"{case} {clock:g}/{data:g} centre {centre:.3f}: " + "; ".join(
                f"{k:g} ps step: rms {v['rms_fs']:.2f} fs, p-p {v['pp_fs']:.2f} fs, -1 point "
                f"{v['point'] if v['point'] is None else round(v['point'], 3)}, curvature "
                f"{v['curvature'] if v['curvature'] is None else round(v['curvature'], 5)} per ps, "
                f"{v['rows']:.0f} rows" for k, v in found.items()))
        if args.output:
            Path(args.output).write_text(json.dumps(report, indent=1))
    sys.stdout.flush()


if __name__ == "__main__":
    main()
