"""Tables from the swept results, and one library per method."""

import json
import math
import sys
from pathlib import Path

import numpy as np

from . import cells as cellmod
from . import digest, netlists
from .decks_build import CASES
from .liberty import write_library
from .methods import passfail
from .model import CellModel, ConstraintArc, DelayArc, Table
from .parts import write_cell_parts
from .store import command, commit, load_results, results_digest, summary_path

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class WriteError(Exception):
    pass


def safe_up(value_ps):
    """Setup and hold in ns, rounded up to 1 fs."""
    return math.ceil(round(value_ps * 1000, 6)) / 1e6


def method_value(record, method):
    if method == "passfail":
        return passfail.value(passfail.Boundary(**record["passfail"]))
    if method in ("slope", "pushout"):
        entry = record.get(method)
        if not entry or entry.get("error") or entry.get("value") is None:
            return None
        return entry["value"]
    raise WriteError(f"method {method} has no table values")


def constraint_tables(results, method):
    """(timing_type, table name) -> Table, or None where a point has no value, with the reason."""
    clocks = results["grid"]["clock_slew"]
    datas = results["grid"]["data_slew"]
    by_point = {(r["case"], r["clock_slew"], r["data_slew"]): r for r in results["points"]}
    tables, missing = {}, {}
    for case, facts in CASES.items():
        key = (f"{facts['timing_type']}_rising", facts["table"])
        values = np.zeros((len(clocks), len(datas)))
        reasons = []
        for i, clock in enumerate(clocks):
            for j, data in enumerate(datas):
                record = by_point.get((case, clock, data))
                if record is None:
                    raise WriteError(f"{results['cell']}: no result for {case} at {clock}/{data} ns")
                value = method_value(record, method)
                if value is None:
                    reasons.append(f"{clock:g}/{data:g} ns: {(record.get(method) or {}).get('error')}")
                    continue
                values[i, j] = safe_up(value)
        if reasons:
            missing[key] = "; ".join(reasons)
            tables[key] = None
        else:
            tables[key] = Table(list(clocks), list(datas), values)
    return tables, missing


def delay_tables(results, output=None):
    """The clock-to-output tables of the first output, or of another one that the results hold."""
    slews = results["grid"]["slew"]
    loads = results["grid"]["load"]
    if output is None:
        measured = results["delay"]
    else:
        measured = (results.get("output_delays") or {}).get(output)
        if measured is None:
            raise WriteError(f"the results of {results['cell']} hold no clock-to-{output} tables; run the sweep again")
    return {name: Table(list(slews), list(loads), np.array(measured[name])) for name in DELAY_TABLES}


def cell_model(results, cell, method, excluded=()):
    tables, missing = constraint_tables(results, method)
    for key in excluded:
        if key in tables and tables[key] is not None:
            tables[key] = None
    arcs = []
    for timing_type in ("setup_rising", "hold_rising"):
        rise = tables[(timing_type, "rise_constraint")]
        fall = tables[(timing_type, "fall_constraint")]
        if rise is None and fall is None:
            continue
        arcs.append(ConstraintArc(cell.constrained[0], cell.clock, timing_type, rise, fall))
    delays = [DelayArc(cell.outputs[0], cell.clock, "rising_edge", "non_unate", delay_tables(results))]
    delays += [DelayArc(output, cell.clock, "rising_edge", "non_unate", delay_tables(results, output))
               for output in cell.outputs[1:]]
    model = CellModel(cell.name, arcs, delays, results["capacitance"])
    return model, missing


def verify_report(build, use, kind):
    path = summary_path(build, use, kind)
    if not path.is_file():
        return None
    return json.loads(path.read_text())


def unchecked(timing_type, table, pin):
    """The check that a timing run loses with a table, for example 'setup of D falling'.

    rise_constraint constrains the rising transition of the constrained pin, so it is the check of D rising.
    """
    edges = {"rise_constraint": "rising", "fall_constraint": "falling"}
    if table not in edges or not timing_type.startswith(("setup_", "hold_")):
        raise WriteError(f"{timing_type} {table} is not a setup or hold table")
    return f"{timing_type.split('_')[0]} of {pin} {edges[table]}"


def leftout_warning(library, cell, pin, timing_type, table):
    return (f"olflopwindow: warning: {library} has no {timing_type} {table} for {cell} pin {pin}, so a timing run "
            f"on it checks no {unchecked(timing_type, table, pin)}")


def leftout_note(gone):
    """The library comment on its left-out tables, each given as (cell, pin, timing_type, table); their errors
    stand in signoff/pending."""
    if not gone:
        return []
    names = [f"{cell.split('__', 1)[-1]} {timing_type} {table}" for cell, _pin, timing_type, table in gone]
    # OpenSTA reads such a library without a warning and reports no path on that data edge
    checks = [unchecked(timing_type, table, f"{cell} pin {pin}") for cell, pin, timing_type, table in gone]
    return [f"left out, each listed with its errors in signoff/pending: {', '.join(names)}",
            f"a timing run on this library gives no warning and checks no {' and no '.join(checks)}"]


def write_use(kit, use, build, output, kind=netlists.DEFAULT, leave_out=True, cells=None, parts=None):
    """Every method swept at this use on one netlist, one library each; returns the written paths.

    With leave_out, tables that missed in the verify summary are left out and named in the comment; verify
    itself writes the full tables (leave_out False) and judges those. With parts, each cell's parts are
    written under that folder too."""
    report = verify_report(build, use.name, kind) if leave_out else None
    written = []
    cells = cells or [cellmod.get_cell(cellmod.SAMPLE)]
    results = {c.name: load_results(build, use.name, c.name, kind) for c in cells}
    verify = command("verify", build, cells=",".join(c.name for c in cells), use=use.name, netlist=kind)
    if report is not None:
        judged = report.get("results")
        if not isinstance(judged, dict):
            raise WriteError(f"{summary_path(build, use.name, kind)} names no results; run the checks again: "
                             f"{verify}")
        for cell in cells:
            if judged.get(cell.name) != results_digest(build, use.name, cell.name, kind):
                raise WriteError(f"{summary_path(build, use.name, kind)} judged other results of {cell.name} "
                                 f"than the stored ones; run the checks again: {verify}")
    if parts is not None:
        code = _checked_for_parts(report, results, use, kind, build)
    methods = sorted({m for r in results.values() for m in r["methods"]})
    kept = {cell.name: ({}, {}) for cell in cells}
    for method in methods:
        name = f"olflopwindow_{method}_{use.name}{netlists.suffix(kind)}"
        path = Path(output) / f"{name}.lib"
        models, unchecked_tables = [], []
        for cell in cells:
            data = results[cell.name]
            if method not in data["methods"]:
                continue
            excluded, why = [], {}
            if report:
                for miss in report["misses"]:
                    if miss["method"] == method and miss["cell"] == cell.name and miss.get("table"):
                        key = (miss["timing_type"], miss["table"])
                        if key not in why:
                            excluded.append(key)
                        why.setdefault(key, []).append(f"{miss['item']}: {miss['detail']} {miss['measured']:.3f} "
                                                       f"(limit {miss['limit']:g})")
            model, missing = cell_model(data, cell, method, excluded)
            identity = data["netlist"]
            model.comments += [f"netlist {identity['kind']}, sha256 {identity['sha256'][:16]}",
                               f"priming pulse {data['priming']['width']:g} ps and quiet time "
                               f"{data['priming']['quiet']:g} ps, sized from the relaxed t_CQ of "
                               f"{max(data['probe_tcq'].values()):.1f} ps"]
            for key, reason in missing.items():
                why.setdefault(key, []).append(reason)
            gone = sorted(set(missing) | set(excluded))
            unchecked_tables += [(cell.name, cell.constrained[0], timing_type, table) for timing_type, table in gone]
            for key in gone:
                print(f"olflopwindow_{method}_{use.name}: {cell.short} {key[0]} {key[1]} left out: "
                      f"{'; '.join(why[key])}")
            models.append(model)
            kept[cell.name][0][method] = model
            kept[cell.name][1][method] = gone
            ngspice = data["ngspice"]
        comments = [f"written by the liberty command from ngspice-{ngspice} runs at commit {commit()}",
                    f"netlist {kind}: {netlists.DESCRIPTION[kind]}",
                    f"constraint runs load Q with {data['qload_pf'] * 1000:g} fF",
                    "accuracy checks: " + ("full tables, written for verify to judge" if not leave_out else
                                           "none run" if report is None else
                                           f"{', '.join(report.get('checks', []))}: {len(report['misses'])} "
                                           f"misses")]
        comments += leftout_note(unchecked_tables)
        path.parent.mkdir(parents=True, exist_ok=True)
        write_library(path, kit, use, method, models, comments, name)
        written.append(path)
        for entry in unchecked_tables:
            print(leftout_warning(path, *entry), file=sys.stderr)
    if parts is not None:
        for cell in cells:
            models, gone = kept[cell.name]
            written += write_cell_parts(parts, cell, use, results[cell.name], models, gone, commit(code_only=True),
                                        code, kit, "part of the main job, written by olflopwindow liberty")
    return written


def _checked_for_parts(report, results, use, kind, build):
    """Parts are written only from fully checked results of all three methods; returns the code inputs of
    the sweep, verify and this run together."""
    cells = ",".join(results)
    verify = command("verify", build, cells=cells, use=use.name, netlist=kind)
    again = f"run every check and then liberty again: {verify}"
    if report is None:
        raise WriteError(f"no verify summary at {use.name}, so no part can be written; {again}")
    if set(report.get("checks", [])) != {"offsets", "slews", "definition"}:
        raise WriteError(f"the verify summary at {use.name} ran {', '.join(report.get('checks', []))}, not every "
                         f"check, so no part can be written; {again}")
    records = [report.get("code")] + [data.get("code") for data in results.values()]
    if any(not isinstance(record, dict) for record in records):
        raise WriteError(f"the results or the verify summary at {use.name} do not record the code that made them; "
                         f"run the sweep again: {command('sweep', build, cells=cells, use=use.name, netlist=kind)}")
    try:
        return digest.merge_code(*records, digest.code_inputs())
    except digest.DigestError as error:
        raise WriteError(str(error)) from error
