"""The libraries under lib/full, and the sample's libraries that CI does not rebuild, merged from the parts."""

import sys
from pathlib import Path

from . import netlists
from .cells import SAMPLE
from .liberty import CONSTRAINT_TABLES, write_library
from .model import CellModel
from .parts import DELAY, METHODS, PartError, kinds, read_groups, read_record, stated_identity
from .write import leftout_note, leftout_warning

FULL = "full"
# CI characterises the sample afresh at cabin, so only the other use's sample libraries come from parts
SAMPLE_USES = ("underhood",)


def find_parts(folder):
    """(cell, use, netlist, kind) -> Part for every record under the folder; a part given twice stops."""
    records = sorted(Path(folder).glob("*/*.toml"))
    if not records:
        raise PartError(f"no part record under {folder}")
    stated = {}
    for path in records:
        key = stated_identity(path)
        if key in stated:
            cell, use, netlist, kind = key
            raise PartError(f"part {cell.split('__', 1)[-1]}:{use}{netlists.suffix(netlist)}:{kind} is given "
                            f"twice: {stated[key]} and {path}")
        stated[key] = path
    found = {}
    for path in records:
        part = read_record(path)
        found[(part.cell, part.use, part.netlist, part.kind)] = part
    return found


def cell_models(parts, cell, use, kind):
    """method -> CellModel of one cell, merged from its parts at one use, and the parts used."""
    used = []
    for part_kind in kinds(cell):
        part = parts.get((cell.name, use.name, kind, part_kind))
        if part is None:
            raise PartError(f"no part {cell.short}:{use.name}{netlists.suffix(kind)}:{part_kind} "
                            f"({cell.name}/{use.name}{netlists.suffix(kind)}.{part_kind}.toml)")
        if part.process != use.process:
            raise PartError(f"{part.path}: a part of process {part.process}, but {use.name} is {use.process}")
        used.append(part)
    models = {}
    for method in METHODS:
        model = CellModel(cell.name, comments=list(used[0].comments))
        for part in used:
            if part.comments != model.comments:
                raise PartError(f"{part.path}: its netlist and priming differ from {used[0].path}")
            groups = read_groups(part, method)
            model.constraints += _kept(groups.constraints, {(group, table) for who, group, table in part.leftout
                                                            if who == method})
            model.delays += groups.delays
            model.capacitance.update(groups.capacitance)
        models[method] = model
    return models, used


def _kept(arcs, gone):
    """The arcs without the tables that their part's record leaves out, and without an arc left empty.

    The record decides, because a miss that another run found is entered there, and the part's groups may
    still hold that table."""
    kept = []
    for arc in arcs:
        for table in CONSTRAINT_TABLES:
            if (arc.timing_type, table) in gone:
                setattr(arc, table, None)
        if arc.rise_constraint is not None or arc.fall_constraint is not None:
            kept.append(arc)
    return kept


def _commits(used):
    by_commit = {}
    for part in used:
        by_commit.setdefault((part.commit, part.ngspice), []).append(f"{part.cell.split('__', 1)[-1]} {part.kind}")
    return "; ".join(f"parts at commit {commit} from ngspice-{ngspice} runs: {', '.join(names)}"
                     for (commit, ngspice), names in sorted(by_commit.items()))


def _library(kit, use, kind, method, cells, parts, path):
    models, used, gone, loads = [], [], [], set()
    for cell in cells:
        merged, cell_parts = cell_models(parts, cell, use, kind)
        models.append(merged[method])
        used += cell_parts
        for part in cell_parts:
            if part.kind != DELAY:
                loads.add(part.qload_pf)
                pin = part.kind.split("_", 1)[1]
                gone += [(cell.name, pin, group, table) for who, group, table in part.leftout if who == method]
    if len(loads) != 1 or None in loads:
        raise PartError(f"the parts of {path.name} load Q with {', '.join(map(str, sorted(loads, key=str)))} pF, "
                        f"not with one load")
    comments = ["assembled by olflopwindow assemble from the parts under lib/cells, with no value changed",
                _commits(used),
                f"netlist {kind}: {netlists.DESCRIPTION[kind]}",
                f"constraint runs load Q with {loads.pop() * 1000:g} fF"]
    comments += leftout_note(gone)
    name = path.stem
    path.parent.mkdir(parents=True, exist_ok=True)
    written = write_library(path, kit, use, method, models, comments, name)
    for entry in gone:
        print(leftout_warning(path, *entry), file=sys.stderr)
    return written


def assemble(kit, use, folder, output, cells, kind=netlists.DEFAULT, sample=SAMPLE):
    """Write output/full/ with every cell given, and the sample's libraries in output/ at SAMPLE_USES."""
    parts = find_parts(folder)
    written = []
    for method in METHODS:
        name = f"olflopwindow_{method}_{use.name}{netlists.suffix(kind)}.lib"
        written.append(_library(kit, use, kind, method, cells, parts, Path(output) / FULL / name))
        if use.name in SAMPLE_USES:
            chosen = [cell for cell in cells if cell.name == sample]
            if not chosen:
                raise PartError(f"the sample {sample} is not among the cells assembled")
            written.append(_library(kit, use, kind, method, chosen, parts, Path(output) / name))
    return written
