"""Unseen-offset, unseen-slew and definition checks on the full tables as written in Liberty."""

import json
import math
import sys
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

import numpy as np

from . import cells as cellmod
from . import digest, netlists
from .decks_build import CASES, CASE_ORDER, FINE_TSTEP_PS, Point, relaxed_offset
from .liberty import DELAY_TABLES, read_library, table_from_group
from .spice import together
from .methods import passfail, slope
from .store import full_library_dir, load_results, results_digest, summary_path, write_atomic
from .sweep import constraint_steps, sweeper_for
from .tables import check_points, interpolate
from .write import write_use

OFFSET_LIMIT_PS = 2.0
SLEW_LIMIT_PCT = 5.0
SLEW_LIMIT_PS = 2.0
# fresh offsets sit off every step the sweep can take: a bracket just under 0.1 ps wide, confirmed at the
# fine step, from which the search steps outward where it does not hold. The stored value is a passing
# bound with the boundary under 0.1 ps below it, so the bracket sits mostly below the value.
FRESH_BRACKET_PS = (0.0123, 0.0861)
SHIFT_PS = 0.137
SHIFTED_STEP_PS = 1.07
# slope runs sit this far apart at the fine step, as the method's stencils do
SLOPE_STENCIL_PS = 2.0
PASSFAIL_EARLY_PS = 0.1
# the pushout definition, written here again so that the check shares no code with the method
PUSHOUT_FACTOR = 1.10
INSIDE_LIMIT = 0.977
PUSHOUT_DEFINITION_STEP_PS = 2.0
DEFINITION_STEP_PS = SLOPE_STENCIL_PS


CHECKS = ("offsets", "slews", "definition")


class VerifyError(Exception):
    pass


@dataclass
class Finding:
    check: str
    method: str
    cell: str
    item: str
    measured: float
    limit: float
    passed: bool
    table: str = ""
    timing_type: str = ""
    detail: str = ""
    extra: dict = field(default_factory=dict)

    def line(self):
        verdict = "pass" if self.passed else "MISS"
        return (f"{verdict:4} {self.check:8} {self.method:8} {self.item}: {self.detail or ''}"
                f" {self.measured:.3f} (limit {self.limit:g})")


def slew_limit(measured):
    """The unseen-slew bound in ps: 5% of the measured value or 2 ps, whichever is larger."""
    return max(SLEW_LIMIT_PCT / 100 * abs(measured), SLEW_LIMIT_PS)


def within_slew_limit(measured, table):
    error = abs(table - measured)
    return error <= slew_limit(measured), error


def worst(findings, check):
    """The finding of a check that uses most of its limit, or None."""
    errors = [f for f in findings if f.check == check and f.extra.get("error") and f.limit > 0]
    return max(errors, key=lambda f: f.measured / f.limit, default=None)


def implied_offset_error(before, at, after, step, criterion=-1.0):
    """How far the -1 point lies from the middle of three runs, from their slope and curvature."""
    for value in (before, at, after):
        if value is None or not np.isfinite(value):
            raise VerifyError("a definition run did not capture")
    slope = (after - before) / (2 * step)
    curvature = (after - 2 * at + before) / step ** 2
    if curvature <= 0:
        raise VerifyError(f"t_CQ is not convex around the point (curvature {curvature:.4g} per ps)")
    return (criterion - slope) / curvature, slope


def straddles(early, late, criterion=-1.0):
    """Fresh slopes before and after a point put the criterion between them."""
    return early < criterion < late


def library_tables(path, cell):
    """(timing_type, table) -> model.Table for the constrained pin of one cell, and (output pin, table) ->
    model.Table for its clock-to-output tables."""
    if not Path(path).is_file():
        raise VerifyError(f"library {path} is missing")
    try:
        library = read_library(path)
    except Exception as error:
        raise VerifyError(f"{path} cannot be read: {error}") from error
    found = None
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') == cell.name:
            found = group
    if found is None:
        raise VerifyError(f"{path}: no cell {cell.name}")
    tables, delays = {}, {}
    for pin in found.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            timing_type = str(timing["timing_type"]).strip('"')
            for table in ("rise_constraint", "fall_constraint", "cell_rise", "cell_fall", "rise_transition",
                          "fall_transition"):
                if timing.get_groups(table):
                    if table.startswith(("cell", "rise_t", "fall_t")):
                        delays[(name, table)] = table_from_group(timing, table)
                    else:
                        tables[(timing_type, table)] = table_from_group(timing, table)
    return tables, delays


def _table_key(case):
    facts = CASES[case]
    return f"{facts['timing_type']}_rising", facts["table"]


def verify_use(kit, use, build, runner, report_path=None, checks=CHECKS,
               kind=netlists.DEFAULT, config=netlists.SIGNOFF_CONFIG, cells=None):
    findings = []
    # the full tables as swept, written through the same Liberty writer; the library that liberty
    # writes afterwards leaves out those that miss here
    output = full_library_dir(build)
    cells = cells or [cellmod.get_cell(cellmod.SAMPLE)]
    write_use(kit, use, build, output, kind, leave_out=False, cells=cells)
    judged = {}
    for cell in cells:
        judged[cell.name] = results_digest(build, use.name, cell.name, kind)
        results = load_results(build, use.name, cell.name, kind)
        netlist = netlists.prepare(kit, cell.name, build, kind, config)
        sweeper = sweeper_for(kit, use, cell, build, runner, netlist, results)
        libraries = {}
        for method in results["methods"]:
            path = output / f"olflopwindow_{method}_{use.name}{netlists.suffix(kind)}.lib"
            libraries[method] = library_tables(path, cell)
        findings += presence(cell, libraries)
        steps = {"offsets": lambda: unseen_offsets(sweeper, cell, results, libraries),
                 "slews": lambda: unseen_slews(sweeper, cell, results, libraries),
                 "definition": lambda: definitions(sweeper, cell, libraries)}
        chosen = [name for name in steps if name in checks]
        for found in together(*(steps[name] for name in chosen)):
            findings += found
    misses = [f for f in findings if not f.passed]
    for finding in findings:
        print(finding.line())
    for finding in findings:
        finding.passed = bool(finding.passed)
        finding.measured = float(finding.measured)
        finding.limit = float(finding.limit)
    summary = {"use": use.name, "netlist": kind, "checks": list(checks), "results": judged,
               "findings": [f.__dict__ for f in findings], "misses": [f.__dict__ for f in misses],
               "code": digest.code_inputs()}
    for check in checks:
        found = worst(findings, check)
        summary[f"worst_{check}"] = None if found is None else {
            "item": found.item, "method": found.method, "error": found.measured, "limit": found.limit}
    write_atomic(summary_path(build, use.name, kind), json.dumps(summary, indent=1))
    if report_path:
        Path(report_path).write_text("\n".join(f.line() for f in findings) + "\n")
    print(f"{len(findings)} items, {len(misses)} misses", file=sys.stderr)
    return len(misses)


def presence(cell, libraries):
    """A constraint table that a library lacks is a miss, never a check skipped."""
    findings = []
    for method, (tables, delays) in libraries.items():
        for case in CASE_ORDER:
            key = _table_key(case)
            if key not in tables:
                findings.append(Finding("present", method, cell.name, f"{cell.short} {key[0]} {key[1]}", 0, 1,
                                        False, key[1], key[0], "the library has no such table, tables"))
        for output in cell.outputs:
            found = sum(1 for pin, _name in delays if pin == output)
            if found != 4:
                findings.append(Finding("present", method, cell.name, f"{cell.short} clock to {output}", found, 4,
                                        False, "", "", "delay and slew tables present"))
        for pin in sorted({pin for pin, _name in delays} - set(cell.outputs)):
            findings.append(Finding("present", method, cell.name, f"{cell.short} clock to {pin}", 0, 0, False, "", "",
                                    "tables of a pin that is no output of the cell, tables"))
    return findings


def unseen_offsets(sweeper, cell, results, libraries):
    parts = together(lambda: unseen_passfail(sweeper, cell, results, libraries),
                     lambda: unseen_slope(sweeper, cell, results, libraries),
                     lambda: unseen_pushout(sweeper, cell, libraries))
    return [finding for part in parts for finding in part]


def pushout_crossing(offsets, delays, goal):
    """The offset where t_CQ falls through goal, linear between the first neighbouring pair of captures
    that straddles it; None where no such pair does, also where a failed capture (None) sits next to a
    run under the goal, because the crossing then cannot be placed."""
    for (x0, t0), (x1, t1) in zip(zip(offsets, delays), list(zip(offsets, delays))[1:]):
        above = t0 is None or t0 >= goal
        if above and t1 is not None and t1 < goal:
            if t0 is None:
                return None
            return x0 + (t0 - goal) / (t0 - t1) * (x1 - x0)
    return None


def _tcq(values):
    return values["tcq"] if values.get("cap") == 1 else None


def unseen_pushout(sweeper, cell, libraries):
    """A fresh reference at the relaxed offset and two runs around each table value, all shifted off the
    sweep's offsets; where the two do not straddle 1.10 times the reference, two runs just inside the
    limit on either side must."""
    findings = []
    if "pushout" not in libraries:
        return findings
    plan, runs = [], []
    for key, table in libraries["pushout"][0].items():
        case = next(c for c in CASE_ORDER if _table_key(c) == key)
        for i, clock in enumerate(table.index_1):
            for j, data in enumerate(table.index_2):
                stored = table.values[i, j] * 1000
                base = Point(case, float(clock), float(data))
                centre = stored + SHIFT_PS
                # the sweep ran the relaxed offset itself, so the reference moves by the same shift
                wanted = [Point(case, base.clock_slew, base.data_slew, relaxed_offset(base) + SHIFT_PS)]
                wanted += [Point(case, base.clock_slew, base.data_slew, centre + k * SHIFTED_STEP_PS)
                           for k in (-1, 1)]
                plan.append((key, base, stored, wanted))
                runs += wanted
    measured = sweeper.offsets(runs, "unseen_pushout")
    doubtful = []
    for key, base, stored, wanted in plan:
        item = _item(cell, key, base)
        values = [measured[p] for p in wanted]
        reference = _tcq(values[0])
        if reference is None:
            findings.append(Finding("offsets", "pushout", cell.name, item, float("inf"), OFFSET_LIMIT_PS, False,
                                    key[1], key[0], "the fresh relaxed run did not capture, error"))
            continue
        goal = PUSHOUT_FACTOR * reference
        found = pushout_crossing([p.offset for p in wanted[1:]], [_tcq(v) for v in values[1:]], goal)
        if found is None:
            finding = Finding("offsets", "pushout", cell.name, item, float("inf"), OFFSET_LIMIT_PS, False,
                              key[1], key[0], f"runs {SHIFTED_STEP_PS:g} ps either side of the table value do "
                              f"not straddle {PUSHOUT_FACTOR:g} x {reference:.2f} ps, error",
                              {"error": True})
            doubtful.append((finding, base, stored, goal))
        else:
            error = abs(found - stored)
            finding = Finding("offsets", "pushout", cell.name, item, error, OFFSET_LIMIT_PS,
                              error <= OFFSET_LIMIT_PS, key[1], key[0], "error ps", {"error": True})
        findings.append(finding)
    wanted = []
    for _finding, base, stored, _goal in doubtful:
        for edge in (-OFFSET_LIMIT_PS, OFFSET_LIMIT_PS):
            wanted.append(Point(base.case, base.clock_slew, base.data_slew, stored + edge * INSIDE_LIMIT))
    measured = sweeper.offsets(wanted, "unseen_pushout_limit") if wanted else {}
    for index, (finding, base, stored, goal) in enumerate(doubtful):
        early, late = (_tcq(measured[p]) for p in wanted[2 * index:2 * index + 2])
        if (early is None or early >= goal) and late is not None and late < goal:
            finding.passed = True
            finding.measured = OFFSET_LIMIT_PS
            finding.detail = (f"t_CQ {'fails' if early is None else f'{early:.2f} ps'} and {late:.2f} ps just "
                              f"inside the limit on either side straddle {goal:.2f} ps, error ps under")
    return findings


def unseen_passfail(sweeper, cell, results, libraries):
    findings = []
    grid = {(r["case"], r["clock_slew"], r["data_slew"]) for r in results["points"]}
    passfail_tables = libraries.get("passfail", ({}, {}))[0]
    stored = {}
    for case in CASE_ORDER:
        table = passfail_tables.get(_table_key(case))
        if table is None:
            continue
        for i, clock in enumerate(table.index_1):
            for j, data in enumerate(table.index_2):
                if (case, clock, data) in grid:
                    stored[Point(case, clock, data)] = table.values[i, j] * 1000
    found = fresh_brackets(sweeper, stored, FRESH_BRACKET_PS)
    for point, value in stored.items():
        entry = found[point]
        key = _table_key(point.case)
        item = f"{cell.short} {key[0]} {key[1]} at {point.clock_slew:g}/{point.data_slew:g} ns"
        if entry.get("why"):
            findings.append(Finding("offsets", "passfail", cell.name, item, float("inf"), OFFSET_LIMIT_PS, False,
                                    key[1], key[0], f"the fresh search stopped ({entry['why']})",
                                    {"error": True}))
            continue
        error = abs(entry["bound"].passing - value)
        findings.append(Finding("offsets", "passfail", cell.name, item, error, OFFSET_LIMIT_PS,
                                error <= OFFSET_LIMIT_PS, key[1], key[0], "error ps", {"error": True}))
    return findings


def fresh_brackets(sweeper, stored, bracket):
    """A passfail search from a bracket around each stored value, confirmed and bisected at the fine step;
    a search that ran out of runs keeps the reason."""
    above, below = bracket
    searches = {Point(p.case, p.clock_slew, p.data_slew, bracket=(value + above, value - below),
                      step=FINE_TSTEP_PS): p for p, value in stored.items()}
    result = passfail.search(sweeper, list(searches), label="unseen_passfail_", tolerate=("limit",))
    return {point: result[search] for search, point in searches.items()}


def unseen_slope(sweeper, cell, results, libraries):
    """Fresh stencils of three runs 2 ps apart at the fine step, the first around the table value shifted
    off the sweep's offsets. A stencil whose parabola puts the -1 point inside it gives the error at once.
    Elsewhere the stencil moves as the sweep's own do, at most six in all, all such points in one round of
    runs at a time."""
    findings = []
    if "slope" not in libraries:
        return findings
    bounds = {(r["case"], r["clock_slew"], r["data_slew"]): r.get("passfail") for r in results["points"]}
    walks = []
    for case in CASE_ORDER:
        key = _table_key(case)
        table = libraries["slope"][0].get(key)
        if table is None:
            continue
        for i, clock in enumerate(table.index_1):
            for j, data in enumerate(table.index_2):
                point = Point(case, clock, data)
                bound = bounds.get((case, clock, data))
                walks.append({"key": key, "point": point, "stored": table.values[i, j] * 1000,
                              "estimate": table.values[i, j] * 1000 + SHIFT_PS, "runs": {}, "slopes": {},
                              "centres": {}, "base": bound["passing"] if bound else None,
                              "settled": False, "stencils": 0, "found": None, "why": None})

    active, number = walks, 0
    while active:
        wanted = []
        for walk in active:
            for offset in slope.refine_offsets(walk["estimate"], SLOPE_STENCIL_PS):
                if slope.stencil_run(walk["runs"], offset) is None:
                    wanted.append((walk, offset, Point(walk["point"].case, walk["point"].clock_slew,
                                                       walk["point"].data_slew, offset, step=FINE_TSTEP_PS)))
        runs = [run for _walk, _offset, run in wanted]
        measured = sweeper.offsets(runs, f"unseen_bracket{number}" if number else "unseen_slope") if runs else {}
        for walk, offset, run in wanted:
            walk["runs"][offset] = measured[run]
        for walk in active:
            _next_stencil(walk)
        active = [walk for walk in active if walk["found"] is None and walk["why"] is None]
        number += 1

    for walk in walks:
        item = _item(cell, walk["key"], walk["point"])
        extra = {"error": True, "stencils": [[float(centre - walk["stored"]), float(gradient)]
                                             for centre, gradient in sorted(walk["slopes"].items())]}
        if walk["why"]:
            findings.append(Finding("offsets", "slope", cell.name, item, float("inf"), OFFSET_LIMIT_PS, False,
                                    walk["key"][1], walk["key"][0], f"{walk['why']}, error", extra))
            continue
        error = abs(walk["found"] - walk["stored"])
        detail = "error ps" if walk["stencils"] == 1 else f"placed by fresh stencil {walk['stencils']}, error ps"
        findings.append(Finding("offsets", "slope", cell.name, item, error, OFFSET_LIMIT_PS, error <= OFFSET_LIMIT_PS,
                                walk["key"][1], walk["key"][0], detail, extra))
    return findings


def _next_stencil(walk):
    """Judge the stencil around the walk's estimate, and move the estimate on where it does not place the
    -1 point."""
    centre, stored = walk["estimate"], walk["stored"]
    offsets = slope.refine_offsets(centre, SLOPE_STENCIL_PS)
    delays = [_tcq(slope.stencil_run(walk["runs"], x)[1]) for x in offsets]
    for x, delay in zip(offsets, delays):
        if delay is None or not math.isfinite(delay):
            walk["why"] = (f"the fresh run at {x - stored:+.3f} ps from the table value "
                           f"{'did not capture' if delay is None else 'gave no finite t_CQ'}")
            return
    walk["stencils"] += 1
    walk["slopes"][centre] = (delays[2] - delays[0]) / (2 * SLOPE_STENCIL_PS)
    walk["centres"][centre] = delays[1]
    placed = slope.place(centre, *delays, SLOPE_STENCIL_PS)
    if placed is not None:
        walk["found"] = placed[0]
        return

    # moved as the sweep moves its own stencils, from its passfail bound upward
    if walk["base"] is None:
        walk["why"] = ("the first fresh stencil did not place the -1 point, and the results hold no passfail "
                       "bound at this point to move it from")
        return
    slope._bracketed(walk["point"], walk, centre, delays, SLOPE_STENCIL_PS)
    if walk["settled"]:
        walk["found"] = walk["estimate"]
    elif walk["stencils"] >= slope.ROUNDS:
        walk["why"] = _unplaced(walk)


def _unplaced(walk):
    """Why a walk's stencils did not place the -1 point, from their slopes."""
    stencils = [(centre - walk["stored"], gradient) for centre, gradient in sorted(walk["slopes"].items())]
    listed = ", ".join(f"{gradient:.3f} at {offset:+.1f} ps" for offset, gradient in stencils)
    crossings = [(a, b) for (a, early), (b, late) in zip(stencils, stencils[1:]) if straddles(early, late)]
    if crossings:
        a, b = crossings[0]
        why = (f"t_CQ reaches slope -1 between {a:+.1f} and {b:+.1f} ps from the table value, and no two "
               f"stencils there lay within {2 * SLOPE_STENCIL_PS:g} ps")
    elif all(gradient < slope.CRITERION for _offset, gradient in stencils):
        why = "every slope lies below -1"
    elif all(gradient > slope.CRITERION for _offset, gradient in stencils):
        why = "every slope lies above -1"
    else:
        why = "the slopes do not rise through -1 along the offset"
    return f"{len(stencils)} fresh stencils did not place the -1 point ({why}; slopes {listed})"


def unseen_slews(sweeper, cell, results, libraries):
    findings = []
    grid = results["grid"]
    points = [Point(case, clock, data, predicted=_passfail_guess(libraries, case, clock, data))
              for case in CASE_ORDER for clock, data in check_points(grid["clock_slew"], grid["data_slew"])]
    pairs = check_points(grid["slew"], grid["load"])

    (found, state, pushed), fresh = together(lambda: constraint_steps(sweeper, points, list(libraries), "offgrid_"),
                                             lambda: fresh_delays(sweeper, cell, pairs))
    for method, (tables, _delays) in libraries.items():
        for point in points:
            key = _table_key(point.case)
            table = tables.get(key)
            if table is None:
                continue
            if method == "passfail":
                measured = found[point]["bound"].passing
            else:
                entry = (state if method == "slope" else pushed)[point]
                if entry["error"]:
                    findings.append(Finding("slews", method, cell.name, _item(cell, key, point), float("inf"),
                                            SLEW_LIMIT_PCT, False, key[1], key[0], entry["error"]))
                    continue
                measured = entry["estimate"] if method == "slope" else entry["value"]
            predicted = interpolate(table.index_1, table.index_2, table.values * 1000,
                                    point.clock_slew, point.data_slew)
            ok, error = within_slew_limit(measured, predicted)
            findings.append(Finding("slews", method, cell.name, _item(cell, key, point), error,
                                    slew_limit(measured), ok, key[1], key[0],
                                    f"table {predicted:.2f} ps, ngspice {measured:.2f} ps, error ps",
                                    {"error": True}))
    for method, (_tables, delays) in libraries.items():
        for (pin, name), table in delays.items():
            # the first output keeps the items' old names
            label = name if pin == cell.outputs[0] else f"{pin} {name}"
            for slew, load in pairs:
                measured = fresh[pin][name][(slew, load)] * 1000
                predicted = interpolate(table.index_1, table.index_2, table.values * 1000, slew, load)
                ok, error = within_slew_limit(measured, predicted)
                findings.append(Finding("slews", method, cell.name,
                                        f"{cell.short} {label} at {slew:g} ns, {load:g} pF", error,
                                        slew_limit(measured), ok,
                                        name, "rising_edge",
                                        f"table {predicted:.2f} ps, ngspice {measured:.2f} ps, error ps",
                                        {"error": True}))
    return findings


def fresh_delays(sweeper, cell, pairs):
    """output -> table -> (slew, load) -> value in ns, measured at exactly the given pairs.

    The sweeper measures every load of a call at every slew of it, so each slew goes in a call of its own
    with only the loads paired with it, and the calls run side by side."""
    loads = {}
    for slew, load in pairs:
        loads.setdefault(slew, []).append(load)
    slews = sorted(loads)
    calls = [(output, number, slew) for output in cell.outputs for number, slew in enumerate(slews)]
    measured = together(*(partial(sweeper.delays, [slew], loads[slew], label=f"offgrid_delay_slew{number}_",
                                  output=output) for output, number, slew in calls))

    fresh = {output: {name: {} for name in DELAY_TABLES} for output in cell.outputs}
    for (output, _number, slew), found in zip(calls, measured):
        for name in DELAY_TABLES:
            rows = found.get(name)
            if rows is None or len(rows) != 1 or len(rows[0]) != len(loads[slew]):
                raise VerifyError(f"clock to {output} at slew {slew:g} ns: no {name} value for each of the "
                                  f"{len(loads[slew])} loads")
            fresh[output][name].update(((slew, load), value) for load, value in zip(loads[slew], rows[0]))
    return fresh


def _passfail_guess(libraries, case, clock, data):
    """The passfail table read between its points, where one is written, as the starting point of a fresh
    search there. The search confirms a bracket around it by a capture and a failure, or steps on from it
    as an unpredicted one does, so the guess sets only the number of runs."""
    tables = libraries.get("passfail", ({}, {}))[0]
    table = tables.get(_table_key(case))
    if table is None:
        return None
    return float(interpolate(table.index_1, table.index_2, table.values * 1000, clock, data))


def _item(cell, key, point):
    return f"{cell.short} {key[0]} {key[1]} at {point.clock_slew:g}/{point.data_slew:g} ns"


def definitions(sweeper, cell, libraries):
    """One grid point per table, fresh runs, no code shared with the methods."""
    findings, runs, plan = [], [], []
    for method, (tables, _delays) in libraries.items():
        for key, table in tables.items():
            case = next(c for c in CASE_ORDER if _table_key(c) == key)
            i, j = len(table.index_1) // 2, len(table.index_2) // 2
            value = table.values[i, j] * 1000
            base = Point(case, float(table.index_1[i]), float(table.index_2[j]))
            if method == "passfail":
                wanted = [Point(base.case, base.clock_slew, base.data_slew, o, step=FINE_TSTEP_PS)
                          for o in (value, value - PASSFAIL_EARLY_PS)]
            else:
                wanted = [Point(base.case, base.clock_slew, base.data_slew, o, step=FINE_TSTEP_PS)
                          for o in (value - DEFINITION_STEP_PS, value, value + DEFINITION_STEP_PS)]
            if method == "pushout":
                wanted = [Point(base.case, base.clock_slew, base.data_slew, o)
                          for o in (value - PUSHOUT_DEFINITION_STEP_PS, value, value + PUSHOUT_DEFINITION_STEP_PS)]
                wanted.append(Point(base.case, base.clock_slew, base.data_slew, relaxed_offset(base)))
            plan.append((method, key, base, value, wanted))
            runs += wanted
    measured = sweeper.offsets(runs, "definition")
    for method, key, base, value, wanted in plan:
        item = _item(cell, key, base)
        values = [measured[p] for p in wanted]
        if method == "passfail":
            captured = values[0].get("cap") == 1
            early = values[1].get("cap") == 1
            findings.append(Finding("definition", method, cell.name, item, value, 0, captured and not early,
                                    key[1], key[0],
                                    f"captures at S: {'yes' if captured else 'no'}, fails "
                                    f"{PASSFAIL_EARLY_PS} ps earlier: {'no' if early else 'yes'}, S ps"))
            continue
        delays = [v["tcq"] if v.get("cap") == 1 else None for v in values]
        if method == "pushout":
            findings.append(pushout_definition(cell, item, key, delays[:3], delays[3]))
            continue
        try:
            error, local = implied_offset_error(*delays, DEFINITION_STEP_PS)
        except VerifyError as problem:
            findings.append(Finding("definition", method, cell.name, item, float("inf"), OFFSET_LIMIT_PS, False,
                                    key[1], key[0], str(problem)))
            continue
        findings.append(Finding("definition", method, cell.name, item, abs(error), OFFSET_LIMIT_PS,
                                abs(error) <= OFFSET_LIMIT_PS, key[1], key[0],
                                f"slope {local:.3f} at S, -1 point off by ps", {"error": True}))
    return findings


def pushout_definition(cell, item, key, delays, reference):
    """Where t_CQ crosses 1.10 times a fresh reference, against S, from runs 2 ps either side of S: linear
    between S and the side whose run straddles the goal with it, or extrapolated from S and the next run
    where neither does. A failed capture counts as above the goal."""
    before, at, after = delays
    values = (reference, *delays)
    if any(v is not None and not math.isfinite(v) for v in values):
        return Finding("definition", "pushout", cell.name, item, float("inf"), OFFSET_LIMIT_PS, False, key[1],
                       key[0], "a run gave no finite t_CQ, error")
    if reference is None or at is None:
        return Finding("definition", "pushout", cell.name, item, float("inf"), OFFSET_LIMIT_PS, False, key[1],
                       key[0], "the run at S or at the relaxed offset did not capture, error")
    goal = PUSHOUT_FACTOR * reference
    step = PUSHOUT_DEFINITION_STEP_PS
    if at >= goal:
        # the crossing lies after S
        if after is None or after >= at:
            return Finding("definition", "pushout", cell.name, item, float("inf"), OFFSET_LIMIT_PS, False,
                           key[1], key[0], f"t_CQ does not fall after S ({at:.2f} ps, then "
                           f"{'no capture' if after is None else f'{after:.2f} ps'}), error")
        offset = step * (at - goal) / (at - after)
    else:
        # the crossing lies before S; a failed capture there leaves it somewhere inside the step
        if before is None:
            offset = step
        elif before <= at:
            return Finding("definition", "pushout", cell.name, item, float("inf"), OFFSET_LIMIT_PS, False,
                           key[1], key[0], f"t_CQ does not fall across S ({before:.2f} ps, then {at:.2f} ps), "
                           "error")
        else:
            offset = step * (goal - at) / (before - at)
    return Finding("definition", "pushout", cell.name, item, offset, OFFSET_LIMIT_PS, offset <= OFFSET_LIMIT_PS,
                   key[1], key[0], f"t_CQ {at:.2f} ps at S against {PUSHOUT_FACTOR:g} x {reference:.2f} ps "
                   f"= {goal:.2f} ps, crossing off by ps", {"error": True})
