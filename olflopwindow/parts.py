"""Parts of the main job: one cell's data of one kind at one use, kept under lib/cells for assemble."""

import json
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import digest, netlists
from .decks_build import CASES, CASE_ORDER
from .liberty import CONSTRAINT_TABLES, CONSTRAINT_TYPES, read_part, write_part
from .model import CellModel
from .summary import INPUTS, setup_point

FOLDER = "lib/cells"
METHODS = ("passfail", "pushout", "slope")
DELAY = "delay"
ALL_METHODS = "all"
DELAY_AXES = ("slew", "load")
CONSTRAINT_AXES = ("clock_slew", "data_slew")


class PartError(Exception):
    pass


@dataclass
class Finding:
    """A miss that a run other than the part's own verify found, so the part leaves its table out."""

    found_by: str
    error_ps: float
    bound_ps: float
    where: str


def kinds(cell):
    """The parts of a cell: its clock-to-output and capacitance tables, and one part per constrained pin."""
    return [DELAY] + [f"pin_{pin}" for pin in cell.constrained]


def stem(use, netlist, kind):
    return f"{use}{netlists.suffix(netlist)}.{kind}"


def record_path(folder, cell, use, netlist, kind):
    return Path(folder) / cell / f"{stem(use, netlist, kind)}.toml"


def axes_of(kind, grid):
    names = DELAY_AXES if kind == DELAY else CONSTRAINT_AXES
    return {name: list(grid[name]) for name in names}


@dataclass
class Part:
    cell: str
    use: str
    process: str
    netlist: str
    kind: str
    commit: str
    ngspice: str
    inputs: dict
    groups: dict
    comments: list = field(default_factory=list)
    leftout: list = field(default_factory=list)
    found: dict = field(default_factory=dict)
    summary: str = ""
    qload_pf: float = None
    digest: str = ""
    path: Path = None

    @property
    def name(self):
        return f"{self.cell.split('__', 1)[-1]}:{self.use}{netlists.suffix(self.netlist)}:{self.kind}"


def _string(text):
    # a JSON string is a TOML basic string
    return json.dumps(str(text))


def _strings(values):
    return "[" + ", ".join(_string(v) for v in values) + "]"


def record_text(part, generator):
    lines = [f"# {generator}", "",
             f"cell = {_string(part.cell)}", f"use = {_string(part.use)}", f"process = {_string(part.process)}",
             f"netlist = {_string(part.netlist)}", f"kind = {_string(part.kind)}",
             f"commit = {_string(part.commit)}", f"ngspice = {_string(part.ngspice)}",
             f"digest = {_string(part.digest)}", f"comments = {_strings(part.comments)}"]
    if part.qload_pf is not None:
        lines.append(f"qload_pf = {float(part.qload_pf)!r}")
    if part.summary:
        lines.append(f"summary = {_string(part.summary)}")
    lines += ["", "[groups]"] + [f"{method} = {_string(name)}" for method, name in sorted(part.groups.items())]
    for method, timing_type, table in part.leftout:
        lines += ["", "[[leftout]]", f"method = {_string(method)}", f"group = {_string(timing_type)}",
                  f"table = {_string(table)}"]
        finding = part.found.get((method, timing_type, table))
        if finding is not None:
            lines += [f"found_by = {_string(finding.found_by)}", f"error_ps = {float(finding.error_ps)!r}",
                      f"bound_ps = {float(finding.bound_ps)!r}", f"where = {_string(finding.where)}"]
    lines += ["", "[inputs]"] + [f"{_string(name)} = {_string(value)}" for name, value in sorted(part.inputs.items())]
    return "\n".join(lines) + "\n"


def write_record(part, generator):
    part.digest = digest.digest(part.inputs)
    part.path.parent.mkdir(parents=True, exist_ok=True)
    part.path.write_text(record_text(part, generator))
    return part.path


def _load(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise PartError(f"{path}: {error}") from error


def stated_identity(path):
    """(cell, use, netlist, kind) as a record states them, before anything else of it is judged."""
    data = _load(path)
    return tuple(str(data.get(key)) for key in ("cell", "use", "netlist", "kind"))


_KEYS = {"cell": str, "use": str, "process": str, "netlist": str, "kind": str, "commit": str, "ngspice": str,
         "digest": str, "comments": list, "groups": dict, "inputs": dict}


def read_record(path):
    """A part record, checked against its own file name and digest; anything else stops with its path."""
    path = Path(path)
    data = _load(path)
    for key, kind in _KEYS.items():
        if not isinstance(data.get(key), kind):
            raise PartError(f"{path}: no {key} of the right kind")
    extra = set(data) - set(_KEYS) - {"qload_pf", "summary", "leftout"}
    if extra:
        raise PartError(f"{path}: unknown keys {', '.join(sorted(extra))}")
    leftout, found = [], {}
    entries = data.get("leftout", [])
    if not isinstance(entries, list):
        raise PartError(f"{path}: leftout is not a list of [[leftout]] entries")
    for entry in entries:
        key, finding = _leftout_entry(path, entry)
        if key in leftout:
            raise PartError(f"{path}: {' '.join(key)} is left out twice")
        leftout.append(key)
        if finding is not None:
            found[key] = finding
    part = Part(data["cell"], data["use"], data["process"], data["netlist"], data["kind"], data["commit"],
                data["ngspice"], {str(k): str(v) for k, v in data["inputs"].items()}, dict(data["groups"]),
                list(data["comments"]), leftout, found, data.get("summary", ""), data.get("qload_pf"),
                data["digest"], path)
    netlists.check_kind(part.netlist)
    if part.kind != DELAY and not re.fullmatch(r"pin_[A-Z][A-Z_]*", part.kind):
        raise PartError(f"{path}: kind {part.kind} is neither {DELAY} nor pin_PIN")
    if path.name != f"{stem(part.use, part.netlist, part.kind)}.toml" or path.parent.name != part.cell:
        raise PartError(f"{path}: the record is of {part.cell} at {part.use} ({part.kind}), which belongs in "
                        f"{part.cell}/{stem(part.use, part.netlist, part.kind)}.toml")
    if digest.digest(part.inputs) != part.digest:
        raise PartError(f"{path}: the digest does not match the inputs the record lists")
    if part.groups != group_names(part.use, part.netlist, part.kind):
        raise PartError(f"{path}: its groups are {', '.join(f'{k} {v}' for k, v in sorted(part.groups.items()))}, "
                        f"not the part's own files")
    return part


_LEFTOUT = {"method", "group", "table"}
_FINDING = {"found_by", "error_ps", "bound_ps", "where"}


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _leftout_entry(path, entry):
    """One [[leftout]] entry as (method, group, table) and its Finding, or None for a miss of the part's
    own verify."""
    if not isinstance(entry, dict) or set(entry) not in (_LEFTOUT, _LEFTOUT | _FINDING):
        raise PartError(f"{path}: a [[leftout]] entry needs exactly method, group and table, and with found_by "
                        f"also error_ps, bound_ps and where")
    method, group, table = entry["method"], entry["group"], entry["table"]
    if method not in METHODS or group not in CONSTRAINT_TYPES or table not in CONSTRAINT_TABLES:
        raise PartError(f"{path}: [[leftout]] {method!r} {group!r} {table!r} names no constraint table of a method")
    if "found_by" not in entry:
        return (method, group, table), None
    found_by, error, bound, where = (entry[key] for key in ("found_by", "error_ps", "bound_ps", "where"))
    if not isinstance(found_by, str) or not found_by.strip() or not isinstance(where, str) or not where.strip():
        raise PartError(f"{path}: [[leftout]] {method} {group} {table} needs found_by and where as text")
    # an entry of another run stands for a miss, so its error must lie past its bound
    if not (_number(error) and _number(bound) and 0 < bound < error):
        raise PartError(f"{path}: [[leftout]] {method} {group} {table} needs error_ps past a positive bound_ps, "
                        f"not {error!r} against {bound!r}")
    return (method, group, table), Finding(found_by, float(error), float(bound), where)


def group_names(use, netlist, kind):
    """method (or all) -> the Liberty file of a part's groups."""
    name = stem(use, netlist, kind)
    if kind == DELAY:
        return {ALL_METHODS: f"{name}.lib"}
    return {method: f"{name}.{method}.lib" for method in METHODS}


def read_groups(part, method):
    """The part's Liberty groups for one method as a CellModel."""
    name = part.groups.get(ALL_METHODS if part.kind == DELAY else method)
    if name is None:
        raise PartError(f"{part.path}: no groups for {method}")
    path = part.path.parent / name
    if not path.is_file():
        raise PartError(f"{path} is missing")
    try:
        model = read_part(path)
    except Exception as error:  # liberty-parser raises several kinds
        raise PartError(f"{path} cannot be read: {error}") from error
    if model.name != part.cell:
        raise PartError(f"{path} holds {model.name}, not {part.cell}")
    if part.kind == DELAY and model.constraints:
        raise PartError(f"{path}: a clock-to-output part holds constraint tables")
    if part.kind != DELAY and (model.delays or model.capacitance):
        raise PartError(f"{path}: a constraint part holds delay or capacitance tables")
    pin = part.kind.split("_", 1)[-1]
    if part.kind != DELAY and any(arc.pin != pin for arc in model.constraints):
        raise PartError(f"{path}: part {part.kind} holds tables of another pin")
    return model


def _rounded(value):
    return None if value is None else round(float(value), 3)


def study_summary(results, pin):
    """The study's figures of one constrained pin at every grid point, by case and method, left-out tables
    included: each method's value and t_CQ there, t_ccq, and t_DQ per input."""
    clocks, datas = results["grid"]["clock_slew"], results["grid"]["data_slew"]
    by_point = {(r["case"], r["clock_slew"], r["data_slew"]): r for r in results["points"]}
    methods = sorted(results["methods"])
    cases = {}
    for case in CASE_ORDER:
        facts = CASES[case]
        entry = {"group": f"{facts['timing_type']}_rising", "table": facts["table"], "input": facts["input"],
                 "relaxed_tcq_ps": [], "tccq_ps": [], "methods": {m: {"value_ps": [], "tcq_ps": []}
                                                                   for m in methods}, "no_value": []}
        for clock in clocks:
            rows = {"relaxed_tcq_ps": [], "tccq_ps": []}
            values = {m: ([], []) for m in methods}
            for data in datas:
                record = by_point.get((case, clock, data))
                if record is None:
                    raise PartError(f"{results['cell']}: no result for {case} at {clock:g}/{data:g} ns")
                rows["relaxed_tcq_ps"].append(_rounded(record.get("relaxed_tcq")))
                rows["tccq_ps"].append(_rounded(record.get("tccq")))
                for method in methods:
                    offset, tcq = setup_point(record, method)
                    values[method][0].append(_rounded(offset))
                    values[method][1].append(_rounded(tcq))
                    if offset is None:
                        reason = (record.get(method) or {}).get("error") or "no value"
                        entry["no_value"].append(f"{method} at {clock:g}/{data:g} ns: {reason}")
            for key, row in rows.items():
                entry[key].append(row)
            for method in methods:
                entry["methods"][method]["value_ps"].append(values[method][0])
                entry["methods"][method]["tcq_ps"].append(values[method][1])
        cases[case] = entry
    inputs = {}
    for value, (setup_case, hold_case) in INPUTS.items():
        tdq = {}
        for method in methods:
            offsets = cases[setup_case]["methods"][method]["value_ps"]
            delays = cases[setup_case]["methods"][method]["tcq_ps"]
            tdq[method] = [[None if o is None or t is None else round(o + t, 3) for o, t in zip(orow, trow)]
                           for orow, trow in zip(offsets, delays)]
        inputs[str(value)] = {"setup": setup_case, "hold": hold_case, "tdq_ps": tdq}
    return {"cell": results["cell"], "use": results["use"]["name"], "pin": pin,
            "netlist": results["netlist"]["kind"], "ngspice": results["ngspice"],
            "clock_slew_ns": list(clocks), "data_slew_ns": list(datas), "cases": cases, "inputs": inputs}


def summary_text(summary):
    """JSON with each table row on one line, so a part's summary stays a few kB and reads as tables."""
    text = json.dumps(summary, indent=1)
    return re.sub(r"\[\s+([^\[\]{}\"]*?)\s+\]", lambda m: "[" + re.sub(r"\s+", " ", m.group(1)) + "]", text) + "\n"


def write_parts(folder, cell, use, netlist, models, leftout, commit, ngspice, qload_pf, inputs, generator,
                summaries=None):
    """Every part of one cell at one use: its Liberty groups and record, and a constrained pin's summary
    where one is given. models maps method -> CellModel as the library carries it, leftout maps method ->
    (group, table) keys, inputs maps part kind -> what set its values, summaries maps pin -> summary."""
    missing = set(METHODS) - set(models)
    if missing:
        raise PartError(f"{cell.name}: a part needs all three methods, and {', '.join(sorted(missing))} was not swept")
    base = Path(folder) / cell.name
    base.mkdir(parents=True, exist_ok=True)
    first = models[METHODS[0]]
    written = []
    for kind in kinds(cell):
        name = stem(use.name, netlist, kind)
        library = f"olflopwindow_{name.replace('.', '_')}"
        part = Part(cell.name, use.name, use.process, netlist, kind, commit, str(ngspice), inputs[kind],
                    group_names(use.name, netlist, kind), list(first.comments),
                    path=record_path(folder, cell.name, use.name, netlist, kind))
        if kind == DELAY:
            model = CellModel(cell.name, [], first.delays, first.capacitance, first.comments)
            written.append(write_part(base / part.groups[ALL_METHODS], library, model))
        else:
            pin = kind.split("_", 1)[1]
            part.qload_pf = qload_pf
            for method in METHODS:
                arcs = [arc for arc in models[method].constraints if arc.pin == pin]
                model = CellModel(cell.name, arcs, [], {}, first.comments)
                written.append(write_part(base / part.groups[method], f"{library}_{method}", model))
                part.leftout += [(method, group, table) for group, table in sorted(leftout.get(method, ()))]
            if (summaries or {}).get(pin) is not None:
                part.summary = f"{name}.summary.json"
                (base / part.summary).write_text(summary_text(summaries[pin]))
                written.append(base / part.summary)
        written.append(write_record(part, generator))
    return written


def write_cell_parts(folder, cell, use, results, models, leftout, commit, code, kit, generator):
    """The parts of one cell from its stored results, with what set their values."""
    netlist = results["netlist"]["kind"]
    inputs = {kind: digest.part_inputs(code, axes_of(kind, results["grid"]), results["netlist"]["sha256"], kit,
                                       use.process, results["ngspice"])
              for kind in kinds(cell)}
    summaries = {pin: study_summary(results, pin) for pin in cell.constrained}
    return write_parts(folder, cell, use, netlist, models, leftout, commit, results["ngspice"],
                       results["qload_pf"], inputs, generator, summaries)
