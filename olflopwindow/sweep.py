"""Offset sweeps per transition and slew point, clock-to-Q runs and pin charge."""

import json
import math
import sys
import threading
import time
from dataclasses import asdict
from pathlib import Path

from . import cells as cellmod
from . import digest, models, netlists
from .decks_build import (CASE_ORDER, CASES, COARSE_TSTEP_PS, FINE_TSTEP_PS, NUDGE_PS,
                          PRIME_SLEW_PS, PROBE, QLOAD_PF, QUIET_MOVE, QUIET_WINDOW_PS, RAMP, Point, Priming,
                          constraint_deck, ports, ramp_ps, relaxed_offset)
from .methods import passfail, pushout, slope
from .spice import render, together
# load_results and SweepError are read from here by the commands and tests too
from .store import SweepError, load_results, results_path, write_atomic  # noqa: F401

DELAY_WINDOW_PS = 4000.0
DELAY_TSTEP = "5p"
PIN_SLEW_NS = 0.1


DELAYS_PER_DECK = 16
# A round's runs are cut into decks of about this many expected time points (some 20 s of one core),
# and into an even number of decks, so that the last deck of a round does not run alone on a 2-core
# machine. The cut depends on the runs alone, never on --workers, because a deck's text is its cache key.
DECK_POINTS = 50000
# Expected time points of a run: those under error control, and the stretch at the run's maximum step,
# which grows with the priming (the relaxed t_CQ), the ramps and the offset, and in a hold run with the
# early D edge a pulse width before tp. A search's runs lie near the failure boundary, where Q settles
# late, so they take more points than the runs of a list deck. Fitted by least squares to the 8,804 runs
# of the sample's sweep and checks in the CI run at 27baca6 (median error 4.3% for list runs and 6.8% for
# search runs), less the 43 points a run that the short transient's step limit has saved since.
LIST_RUN = {"free": 95.0, "priming": 0.55, "clock": 0.37, "data": 0.38, "offset": 0.78}
SEARCH_RUN = {"free": 62.0, "priming": 0.87, "clock": 0.58, "data": 0.45, "offset": 0.40}
# coarse and fine runs of a search from the relaxed offset, as counted at 27baca6 less the coarse one that
# the 0.1 ps coarse bracket saves
SEARCH_RUNS = (9.6, 2.5)


def _chunks(items, size):
    """Fixed-size chunks, so a deck's text and hash never depend on the number of workers."""
    return [items[k:k + size] for k in range(0, len(items), size)]


def expected_points(point, priming, step=None, offset=None, model=LIST_RUN):
    """Time points a run of this point is expected to take."""
    step = step or point.step
    offset = point.offset if offset is None else offset
    fine = (model["priming"] * priming.width + model["clock"] * ramp_ps(point.clock_slew)
            + model["data"] * ramp_ps(point.data_slew) + model["offset"] * abs(offset))
    if CASES[point.case]["kind"] == 1:
        fine += priming.width
    return model["free"] + fine / step


def search_points(point, priming):
    """Time points a search is expected to take: coarse runs and the fine finish, or the fine runs alone
    for a bracket given at the fine step."""
    coarse, fine = SEARCH_RUNS
    if point.bracket and point.step == FINE_TSTEP_PS:
        return 1.5 * fine * expected_points(point, priming, FINE_TSTEP_PS, point.bracket[0], SEARCH_RUN)
    offset = point.bracket[0] if point.bracket else relaxed_offset(point) / 2
    return (coarse * expected_points(point, priming, COARSE_TSTEP_PS, offset, SEARCH_RUN)
            + fine * expected_points(point, priming, FINE_TSTEP_PS, offset / 2, SEARCH_RUN))


def cut(items, weights, target=DECK_POINTS):
    """Items in their order, cut into pieces of about equal weight: about target each and an even number
    of pieces where there are items enough."""
    if len(items) != len(weights):
        raise SweepError("every item needs a weight")
    if not items:
        return []
    if any(not math.isfinite(w) or w <= 0 for w in weights):
        raise SweepError("a weight is not a positive number")
    total = sum(weights)
    count = max(1, math.ceil(total / target))
    count = min(count + count % 2, len(items))
    share = total / count
    pieces = [[] for _ in range(count)]
    done = 0.0
    for item, weight in zip(items, weights):
        pieces[min(count - 1, int((done + weight / 2) / share))].append(item)
        done += weight
    return [piece for piece in pieces if piece]


# runs per transition and grid point of a sweep and of its checks, as the sample at cabin took them,
# for the progress line's plan before the searches have run
SWEEP_RUNS = 22.0
CHECK_RUNS = 11.5


def planned_runs(grid, cell, check=False):
    """About how many runs a sweep of one cell (or its checks) takes on this grid."""
    points = len(CASE_ORDER) * len(grid.clock) * len(grid.data)
    delays = len(grid.slew) * len(grid.load) * len(cell.outputs)
    if check:
        return points * CHECK_RUNS
    return points * SWEEP_RUNS + delays + 3


class Sweeper:
    """Runs the decks of one cell at one use and gathers what the methods need."""

    def __init__(self, kit, use, cell, build, runner, netlist, priming=None):
        self.kit, self.use, self.cell = kit, use, cell
        self.build = Path(build)
        self.runner = runner
        self.netlist = netlist
        self._models = None
        self.priming = priming
        self.tag = f"{cell.short}_{use.name}{netlists.suffix(netlist.kind)}"
        # runs per step, counted from the decks' own run lines
        self.counts = {}
        self._lock = threading.Lock()

    @property
    def models(self):
        """The kit's models cut down to this netlist's devices, written when the first deck needs them."""
        if self._models is None:
            self._models = models.prepare(self.kit, self.use.process, self.netlist, self.build)
        return self._models

    def _priming(self):
        if self.priming is None:
            raise SweepError("the priming is not sized yet; the probe step runs first")
        return self.priming

    def _at(self, label, decks=()):
        progress = getattr(self.runner, "progress", None)
        if progress:
            progress.at(f"{self.cell.short} at {self.use.name}, {label.rstrip('_')}", [name for name, _ in decks])

    def _decks(self, chunks, search, label, priming=None, shift=0.0):
        priming = priming or self._priming()
        decks = [(f"{self.tag}_{label}{number}",
                  constraint_deck(self.kit, self.use, self.cell, self.netlist, self.models, priming, chunk, search,
                                  f"{self.cell.name} {self.use.name} {self.netlist.kind} {label} {number}", shift))
                 for number, chunk in enumerate(chunks)]
        self._at(label, decks)
        return decks

    # relaxed t_CQ, which sizes the priming pulse and the quiet time
    def probe(self):
        clock = PRIME_SLEW_PS / 1000
        points = [Point(case, clock, clock) for case in ("DR-QR", "DF-QF")]
        points = [Point(p.case, p.clock_slew, p.data_slew, relaxed_offset(p)) for p in points]
        measured = self.offsets(points, "probe", PROBE, kind="probe")
        delays = {}
        for point, values in measured.items():
            if values.get("cap") != 1:
                raise SweepError(f"{self.tag}: the relaxed {point.case} run with a {PROBE.width:g} ps priming "
                                 "pulse did not capture")
            delays[point.case] = values["tcq"]
        self.priming = Priming.from_tcq(max(delays.values()))
        return delays

    # search decks: one case each, so that a point's neighbours are searched earlier in its deck; searches
    # from a given bracket seed no other, so they are cut by weight
    def run_searches(self, order, label, shift=0.0):
        priming = self._priming()
        chunks = []
        for case in CASE_ORDER:
            mine = [p for p in order if p.case == case]
            seeded = [p for p in mine if not p.bracket]
            if seeded:
                chunks.append(seeded)
            bracketed = [p for p in mine if p.bracket]
            chunks += cut(bracketed, [search_points(p, priming) for p in bracketed])
        decks = self._decks(chunks, True, label, shift=shift)
        weights = [sum(search_points(p, priming) for p in chunk) for chunk in chunks]
        ran = []
        for (name, _text), chunk, (result, _cached) in zip(decks, chunks, self.runner.run_many(decks, weights)):
            self._count("passfail", len(result.runs))
            ran.append((name, chunk, result))
        return ran

    def _count(self, kind, runs):
        with self._lock:
            self.counts[kind] = self.counts.get(kind, 0) + runs

    # fixed offsets, with one nudged retry of void runs
    def offsets(self, points, label, priming=None, kind="other"):
        if not points:
            return {}
        measured = self._list(points, label, priming, kind)
        void = [point for point in points if measured[point] is None]
        if void:
            nudged = [Point(p.case, p.clock_slew, p.data_slew, p.offset + NUDGE_PS, step=p.step) for p in void]
            again = self._list(nudged, label + "_retry", priming, kind)
            for point, retry in zip(void, nudged):
                if again[retry] is None:
                    raise SweepError(f"{label}: run of {point.case} at offset {point.offset:.3f} ps was void "
                                     "twice")
                measured[point] = again[retry]
        return measured

    def _list(self, points, label, priming=None, kind="other"):
        priming = priming or self._priming()
        points = list(points)
        chunks = cut(points, [expected_points(p, priming) for p in points])
        decks = self._decks(chunks, False, label, priming)
        weights = [sum(expected_points(p, priming) for p in chunk) for chunk in chunks]
        measured = {}
        for chunk, (result, _cached) in zip(chunks, self.runner.run_many(decks, weights)):
            self._count(kind, len(result.runs))
            by_item = {run.item: run for run in result.runs}
            for index, point in enumerate(chunk):
                run = by_item.get(index)
                measured[point] = None if run is None or run.void else run.values
        return measured

    # clock to Q, on one output with the load on it and the others unloaded
    def delays(self, slews, loads, label="delay", output=None):
        output = output or self.cell.outputs[0]
        out = cellmod.node(self.cell, output)
        inverted = output in self.cell.inverted
        if output != self.cell.outputs[0]:
            label = f"{label}_{out}"
        pairs = [(s, c) for s in slews for c in loads]
        chunks = _chunks(pairs, DELAYS_PER_DECK)
        weights = [sum(1.0 + s for s, _c in chunk) for chunk in chunks]
        inst, sources = cellmod.instance(self.cell, ports(self.kit, self.cell))
        if self.priming is None:
            raise SweepError("the priming is not sized yet; the probe step runs first")
        clock = self.priming.times()
        # the quiet time before the first measured edge is the whole window, for the heaviest load
        start = clock["prime_low"] + max(self.priming.quiet, DELAY_WINDOW_PS)
        decks = []
        for number, chunk in enumerate(chunks):
            size = max(len(chunk), 2)
            setup = [f"let nlist = {len(chunk)}", f"let s_cr = vector({size})", f"let s_cl = vector({size})"]
            for k, (s, c) in enumerate(chunk):
                setup += [f"let s_cr[{k}] = {s * 1000 * RAMP:.9g}", f"let s_cl[{k}] = {c * 1000:.9g}"]
            text = render("delay.sp", {
                "title": f"{self.cell.name} {self.use.name} clock to {output} {number}",
                "models": self.models.include,
                "netlist": self.netlist.include,
                "temperature": f"{self.use.temperature:g}", "vdd": f"{self.use.vdd:.6g}",
                "prime_ramp": f"{PRIME_SLEW_PS * RAMP:.6g}", "side_sources": sources, "instance": inst,
                **{name: f"{clock[name]:.6g}" for name in ("prime_rise", "prime_high", "prime_fall", "prime_low")},
                "d_rise": f"{clock['prime_low'] + 200:.6g}",
                "d_high": f"{clock['prime_low'] + 200 + PRIME_SLEW_PS * RAMP:.6g}",
                "ta": f"{math.floor(start) + 1000}", "tf": f"{math.floor(start) + 6000}",
                "tb": f"{math.floor(start) + 11000}",
                "tp": f"{start:.6g}", "quiet_window": f"{QUIET_WINDOW_PS:g}", "quiet_move": f"{QUIET_MOVE:g}",
                "window": f"{DELAY_WINDOW_PS:g}", "setup": "\n".join(setup), "tstep": DELAY_TSTEP,
                "d_quiet": f"{self.priming.width:g}", "out": out,
                "a_dir": "fall" if inverted else "rise", "b_dir": "rise" if inverted else "fall",
                "rise_edge": 3 if inverted else 2, "rise_from": "tbs" if inverted else "tas",
                "fall_edge": 2 if inverted else 3, "fall_from": "tas" if inverted else "tbs"})
            decks.append((f"{self.tag}_{label}{number}", text))
        tables = {name: {} for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        self._at(label, decks)
        for (name, _), chunk, (result, _cached) in zip(decks, chunks, self.runner.run_many(decks, weights)):
            by_item = {run.item: run for run in result.runs}
            for index, pair in enumerate(chunk):
                run = by_item.get(index)
                if run is None or run.void:
                    raise SweepError(f"deck {name}: clock-to-Q run at slew {pair[0]:g} ns, load {pair[1]:g} pF "
                                     f"was void ({run.log[:1] if run else 'missing'})")
                for table in tables:
                    tables[table][pair] = run.values[table] / 1000
        return {name: [[values[(s, c)] for c in loads] for s in slews] for name, values in tables.items()}

    # input pin charge over swing
    def capacitance(self):
        names = ports(self.kit, self.cell)
        inputs = [p for p in names if p not in cellmod.SUPPLIES and p not in self.cell.outputs]
        ramp = PIN_SLEW_NS * 1000 * RAMP
        rest = {pin: 0 for pin in inputs}
        rest.update(self.cell.held)
        events, t = [], 200.0
        plan = []
        for pin in inputs:
            other_states = [None]
            if pin != self.cell.clock:
                other_states = [0, 1]
            for clock_level in other_states:
                plan.append((pin, clock_level))
        waves = {pin: [(0.0, rest[pin])] for pin in inputs}
        windows = []
        for pin, clock_level in plan:
            if clock_level is not None and waves[self.cell.clock][-1][1] != clock_level:
                waves[self.cell.clock] += [(t, 1 - clock_level), (t + ramp, clock_level)]
                t += ramp + 800
            level = waves[pin][-1][1]
            for edge in ("first", "second"):
                waves[pin] += [(t, level), (t + ramp, 1 - level)]
                sense = "rise" if level == 0 else "fall"
                windows.append((pin, sense, t, t + ramp + 500))
                level = 1 - level
                t += ramp + 800
        stop = t + 200
        sources, nodes = [], {}
        for pin in inputs:
            node = "clk" if pin == self.cell.clock else pin.lower()
            nodes[pin] = node
            points = " ".join(f"{time_ps:.6g}p {{{lvl}*vdd}}" for time_ps, lvl in waves[pin])
            sources.append(f"vin_{node} {node} 0 pwl({points})")
        inst_nodes = []
        for port in names:
            if port in cellmod.SUPPLIES:
                inst_nodes.append(cellmod.SUPPLIES[port])
            elif port in nodes:
                inst_nodes.append(nodes[port])
            else:
                inst_nodes.append(port.lower())
        measures, report = [], []
        for k, (pin, sense, start, end) in enumerate(windows):
            measures.append(f"meas tran q{k} integ i(vin_{nodes[pin]}) from={start:.6g}p to={end:.6g}p")
            measures.append(f"let c{k} = abs(q{k})/{self.use.vdd:.6g}*1e15")
            report.append(f"c{k}=$&c{k}")
        text = render("pins.sp", {
            "title": f"{self.cell.name} {self.use.name} pin charge", "models": self.models.include,
            "netlist": self.netlist.include,
            "temperature": f"{self.use.temperature:g}", "vdd": f"{self.use.vdd:.6g}",
            "sources": "\n".join(sources), "instance": " ".join(inst_nodes + [self.cell.name]),
            "tstep": "5p", "stop": f"{stop:.6g}", "measures": "\n".join(measures), "report": " ".join(report)})
        self._at("pin charge", [(f"{self.tag}_pins", text)])
        (result, _cached), = self.runner.run_many([(f"{self.tag}_pins", text)])
        if len(result.runs) != 1 or result.runs[0].void:
            raise SweepError(f"deck {self.tag}_pins: the pin charge run was void")
        return pin_capacitance(windows, result.runs[0].values)


def least_delay(samples):
    """t_ccq: the least t_CQ over every passing run of a point, wherever along the offsets it lies."""
    if not samples:
        raise SweepError("no passing run to take t_ccq from")
    return min(samples.values())


def pin_capacitance(windows, values):
    """Rise and fall capacitance per pin in pF, the larger over the states each edge was taken in."""
    caps = {}
    for k, (pin, sense, _start, _end) in enumerate(windows):
        if f"c{k}" not in values:
            raise SweepError(f"pin charge run lacks window {k} ({pin} {sense})")
        entry = caps.setdefault(pin, {})
        key = f"{sense}_capacitance"
        entry[key] = max(entry.get(key, 0.0), values[f"c{k}"] / 1000)
    for pin, entry in caps.items():
        if set(entry) != {"rise_capacitance", "fall_capacitance"}:
            raise SweepError(f"pin {pin} has no {'rise' if 'rise_capacitance' not in entry else 'fall'} edge")
    return caps


def constraint_steps(sweeper, points, methods, label=""):
    """The methods' steps in their order: the passfail search, then the slope step, whose samples the
    pushout step starts from. Returns (searched, slope entries, pushout entries)."""
    searched = passfail.search(sweeper, points, label=f"{label}search")
    slopes = slope.step(sweeper, searched, label=f"{label}slope") if {"slope", "pushout"} & set(methods) else {}
    pushed = pushout.step(sweeper, searched, slopes, label=f"{label}pushout") if "pushout" in methods else {}
    return searched, slopes, pushed


def point_record(point, found, slopes, pushed, methods):
    """One grid point's stored results: each method's value and the runs it rests on."""
    samples = dict(found["samples"])
    record = {"case": point.case, "clock_slew": point.clock_slew, "data_slew": point.data_slew,
              "passfail": asdict(found["bound"]), "relaxed_tcq": found["relaxed_tcq"],
              "runs": {"passfail": found["runs"]}}
    if point in slopes:
        entry = slopes[point]
        samples.update(entry["samples"])
        record["runs"]["slope"] = entry["runs"]
        if "slope" in methods:
            record["slope"] = {"value": entry["estimate"], "tcq": entry.get("tcq"), "rounds": entry["rounds"],
                               "settled": entry["settled"], "error": entry["error"],
                               "predicted_ps": entry["predicted"], "fell_back": entry["fell_back"]}
    if point in pushed:
        entry = pushed[point]
        samples.update(entry["samples"])
        record["runs"]["pushout"] = entry["runs"]
        record["pushout"] = {"value": entry["value"], "tcq": entry.get("target"),
                             "reference": entry.get("reference"), "rounds": entry["rounds"],
                             "bracket": [list(end) for end in entry["bracket"]] if entry.get("bracket") else None,
                             "error": entry["error"]}
    stencil = slopes[point]["stencil"] if point in slopes else {}
    record["samples"] = sorted([x, t] for x, t in samples.items())
    record["fine_samples"] = sorted([x, t] for x, t in found["fine"])
    record["stencil_samples"] = sorted([x, t] for x, t in stencil.items())
    record["tccq"] = least_delay(samples | dict(found["fine"]) | stencil)
    return record


def run_counts(sweeper, points):
    """Runs per transition and grid point for each constraint step and in total."""
    counts = {kind: sweeper.counts.get(kind, 0) / len(points) for kind in ("passfail", "slope", "pushout")}
    counts["total"] = sum(counts.values())
    return counts


def characterise(kit, use, cell, grid, methods, build, runner, netlist):
    """The whole sweep of one cell at one use on one netlist; returns the stored results."""
    sweeper = Sweeper(kit, use, cell, build, runner, netlist)
    probe = sweeper.probe()
    points = [Point(case, cs, ds) for case in CASE_ORDER for cs in grid.clock for ds in grid.data]

    def clock_to_q():
        more = {output: sweeper.delays(grid.slew, grid.load, output=output) for output in cell.outputs[1:]}
        return sweeper.delays(grid.slew, grid.load), more, sweeper.capacitance()

    (searched, slopes, pushed), (delay, more, caps) = together(lambda: constraint_steps(sweeper, points, methods),
                                                               clock_to_q)
    records = [point_record(point, searched[point], slopes, pushed, methods) for point in points]
    stored = {"cell": cell.name, "use": asdict(use) | {"extrapolated": use.extrapolated},
              "netlist": netlist.identity(), "priming": asdict(sweeper.priming), "probe_tcq": probe,
              "ngspice": runner.version, "methods": sorted(methods), "qload_pf": QLOAD_PF,
              "grid": {"clock_slew": list(grid.clock), "data_slew": list(grid.data),
                       "slew": list(grid.slew), "load": list(grid.load)},
              "runs_per_point": run_counts(sweeper, points),
              "points": records, "delay": delay, "output_delays": more, "capacitance": caps,
              "code": digest.code_inputs()}
    write_atomic(results_path(build, use.name, cell.name, netlist.kind), json.dumps(stored, indent=1))
    return stored


def sweeper_for(kit, use, cell, build, runner, netlist, results):
    """A sweeper with the netlist and priming that made the stored results."""
    if results["netlist"] != netlist.identity():
        raise SweepError(f"{cell.name} at {use.name}: the stored results were made on netlist "
                         f"{results['netlist']}, but the {netlist.kind} netlist is now "
                         f"sha256 {netlist.digest[:12]}; run the sweep again")
    return Sweeper(kit, use, cell, build, runner, netlist, Priming(**results["priming"]))


def scan_axis(kit, use, cell, axis, values, ends, build, runner, netlist):
    """Passfail and slope at dense slews along one axis, with the other slew held at each of its ends,
    stored in one file for choosing the grid."""
    sweeper = Sweeper(kit, use, cell, build, runner, netlist)
    sweeper.probe()
    if axis == "clock_slew":
        points = [Point(case, v, end) for end in ends for case in CASE_ORDER for v in values]
    else:
        points = [Point(case, end, v) for end in ends for case in CASE_ORDER for v in values]
    searched, slopes, _ = constraint_steps(sweeper, points, ("slope",), label=f"scan_{axis}_")
    rows = []
    for point in points:
        entry = slopes[point]
        rows.append({"case": point.case, "clock_slew": point.clock_slew, "data_slew": point.data_slew,
                     "passfail": searched[point]["bound"].passing, "slope": entry["estimate"],
                     "slope_error": entry["error"]})
    path = Path(build) / "scan" / use.name / netlist.kind / f"{cell.name}.{axis}.json"
    write_atomic(path, json.dumps({"axis": axis, "fixed": list(ends), "ngspice": runner.version,
                                   "netlist": netlist.identity(), "priming": asdict(sweeper.priming),
                                   "rows": rows}, indent=1))
    for row in rows:
        print(f"{row['case']} clock {row['clock_slew']:g} data {row['data_slew']:g}: passfail "
              f"{row['passfail']:.3f} ps, slope {row['slope'] if row['slope'] is None else round(row['slope'], 3)}"
              f"{' (' + row['slope_error'] + ')' if row['slope_error'] else ''}")
    return rows
