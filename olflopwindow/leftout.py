"""Tables that missed a check: left out of the written library and listed in signoff/pending."""

import json
import re
from pathlib import Path

from . import cells as cellmod
from . import netlists
from .parts import FOLDER, PartError, kinds, read_record, record_path
from .store import command, summary_path
from .verify import library_tables

PREFIX = "leftout"


class LeftOutError(Exception):
    pass


def row_key(cell, method, use, kind, timing_type, table):
    """Pending key of one left-out table, for example leftout:dfrtp_4:slope_cabin:hold_rising/fall_constraint."""
    short = cellmod.get_cell(cell).short
    return f"{PREFIX}:{short}:{method}_{use}{netlists.suffix(kind)}:{timing_type}/{table}"


def read_summary(build, use, kind):
    path = summary_path(build, use, kind)
    if not path.is_file():
        raise LeftOutError(f"{path} is missing; run the checks first: "
                           f"{command('verify', build, use=use, netlist=kind)}")
    try:
        summary = json.loads(path.read_text())
        misses = summary["misses"]
        checks = summary["checks"]
        judged = sorted(summary["results"])
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise LeftOutError(f"{path} is not a verify summary: {error}") from error
    if summary.get("use") != use or summary.get("netlist") != kind:
        raise LeftOutError(f"{path} holds the checks of {summary.get('use')} on {summary.get('netlist')}, "
                           f"not {use} on {kind}")
    if not judged:
        raise LeftOutError(f"{path} names no cell that it judged")
    return checks, misses, judged


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise LeftOutError(f"pending list {path} is missing")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise LeftOutError(f"{path}:{number}: a row needs a key and a reason")
        rows[parts[0]] = parts[1]
    return rows


def expected(misses, use, kind):
    """Pending key -> the missed items that must be named in its reason."""
    wanted = {}
    for miss in misses:
        try:
            cell, method, table, timing_type = miss["cell"], miss["method"], miss["table"], miss["timing_type"]
            item, measured = miss["item"], float(miss["measured"])
        except (KeyError, TypeError, ValueError) as error:
            raise LeftOutError(f"a miss lacks what names its table: {miss!r}") from error
        if not table or not timing_type:
            raise LeftOutError(f"{cell} {method}: {item} names no table that could be left out")
        key = row_key(cell, method, use, kind, timing_type, table)
        wanted.setdefault(key, []).append((item, measured))
    return wanted


def finding_problems(key, finding, reason):
    """A row for a miss that another run found must name that run and give its measured error in ps."""
    problems = []
    if finding.found_by not in reason:
        problems.append(f"{key}: the row does not name the run that found the miss ({finding.found_by})")
    given = [float(number) for number in re.findall(r"(-?\d+(?:\.\d+)?) ps\b", reason)]
    if not any(round(value, 3) == round(finding.error_ps, 3) for value in given):
        problems.append(f"{key}: the row does not give the measured error {finding.error_ps:.2f} ps")
    return problems


def parts_leaving_out(folder, cells, use, kind):
    """Key -> Finding (None for a miss of the part's own verify) of the tables that the committed parts of
    these cells at one use leave out of lib/full."""
    keys = {}
    for cell in cells:
        for part_kind in kinds(cell):
            path = record_path(Path(folder), cell.name, use, kind, part_kind)
            if not path.is_file():
                continue
            try:
                part = read_record(path)
            except PartError as error:
                raise LeftOutError(str(error)) from error
            keys.update({row_key(part.cell, method, part.use, part.netlist, group, table):
                         part.found.get((method, group, table)) for method, group, table in part.leftout})
    return keys


def judge(build, use, kind, pending_path, library_dir, parts=FOLDER):
    """Problems found, one line each; an empty list means every miss is left out and listed. A row that this
    run did not miss stands when a committed part leaves the same table out of lib/full, because the
    sample and a stale part of the same cell may differ until the part runs again."""
    checks, misses, judged = read_summary(build, use, kind)
    # a row of a cell that this verify run did not judge belongs to another run (the sample judges
    # dfrtp_4 alone, the main job every built cell), and that run's leftout judges it
    shorts = {cellmod.get_cell(cell).short for cell in judged}
    if set(checks) != {"offsets", "slews", "definition"}:
        raise LeftOutError(f"the verify summary ran {', '.join(checks)}, not every check")
    wanted = expected(misses, use, kind)
    rows = read_pending(pending_path)
    problems = []
    libraries = {}
    for key, items in sorted(wanted.items()):
        _prefix, _short, corner, arc = key.split(":")
        timing_type, table = arc.split("/")
        miss = next(m for m in misses if row_key(m["cell"], m["method"], use, kind, m["timing_type"],
                                                 m["table"]) == key)
        method, cell = miss["method"], cellmod.get_cell(miss["cell"])
        path = Path(library_dir) / f"olflopwindow_{method}_{use}{netlists.suffix(kind)}.lib"
        if (path, cell.name) not in libraries:
            libraries[(path, cell.name)] = library_tables(path, cell)[0]
        if (timing_type, table) in libraries[(path, cell.name)]:
            problems.append(f"{key}: {path.name} still holds the table")
        if key not in rows:
            problems.append(f"{key}: not in the pending list ({'; '.join(f'{i} {m:.3f}' for i, m in items)})")
            continue
        for item, measured in items:
            place = item.split(" at ", 1)[-1] if " at " in item else item
            if place not in rows[key] or f"{measured:.3f}" not in rows[key]:
                problems.append(f"{key}: the row does not give {place} with its measured {measured:.3f}")
    suffix = netlists.suffix(kind)
    committed = parts_leaving_out(parts, [cellmod.get_cell(cell) for cell in judged], use, kind)
    for key in rows:
        if not key.startswith(f"{PREFIX}:"):
            continue
        parts = key.split(":")
        if len(parts) != 4 or "/" not in parts[3]:
            problems.append(f"{key}: not a {PREFIX}:CELL:METHOD_USE:TIMING_TYPE/TABLE key")
            continue
        corner = parts[2]
        mine = parts[1] in shorts and any(corner == f"{method}_{use}{suffix}"
                                          for method in ("slope", "pushout", "passfail"))
        if mine and key not in wanted and key not in committed:
            problems.append(f"{key}: nothing missed under this row in this run")
        if committed.get(key) is not None:
            problems += finding_problems(key, committed[key], rows[key])
    return problems
