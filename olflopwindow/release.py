"""The inputs of signoff/release.toml: each corner's library is there, is ours, and holds every cell that
the configuration names and no other, and each part behind those cells is current or listed as stale.
signoff judges the libraries; this only makes sure that it is given the right ones."""

import tomllib
from pathlib import Path

from . import digest, netlists
from .cells import get_cell
from .leftout import PREFIX, finding_problems, read_pending, row_key
from .liberty import GENERATOR, read_library
from .parts import DELAY, FOLDER, METHODS, PartError, axes_of, kinds, read_record, record_path
from .spice import ngspice_version
from .verify import VerifyError, library_tables
from .tables import GRIDS, GridError, load_grid

STALE = "stale"
NO_SUMMARY = "planned:summary"


class ReleaseError(Exception):
    pass


def _config(config):
    """The release configuration's cells and corners."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReleaseError(f"{config}: {error}") from error
    cells = (data.get("library") or {}).get("cells")
    corners = data.get("corner")
    if not cells or not corners:
        raise ReleaseError(f"{config}: no [library] cells or no [[corner]]")
    return cells, corners


def check_inputs(config, root="."):
    """Problems found, one line each; an empty list means every input is in place."""
    cells, corners = _config(config)
    problems = []
    for corner in corners:
        name, libs = corner.get("name"), corner.get("lib") or []
        if len(libs) != 1:
            problems.append(f"corner {name}: {len(libs)} libraries, not one")
            continue
        path = Path(root) / libs[0]
        if not path.is_file():
            problems.append(f"corner {name}: {libs[0]} is missing")
            continue
        try:
            library = read_library(path)
        except Exception as error:  # the parser raises several kinds
            problems.append(f"corner {name}: {libs[0]} cannot be read ({error})")
            continue
        if f"{GENERATOR}_{name}" != str(library.args[0]).strip('"'):
            problems.append(f"corner {name}: {libs[0]} is the library {library.args[0]}, not {GENERATOR}_{name}")
        held = [str(group.args[0]).strip('"') for group in library.get_groups("cell")]
        for cell in cells:
            if cell not in held:
                problems.append(f"corner {name}: {libs[0]} has no cell {cell}")
        for cell in held:
            if cell not in cells:
                problems.append(f"corner {name}: {libs[0]} holds {cell}, which the configuration does not name")
    return problems


def current_inputs(part, kit, netlist_sha256, ngspice, grids=GRIDS):
    """The inputs of a part as the checkout and the machine give them now."""
    try:
        grid = load_grid(part.cell, part.use, grids)
        axes = axes_of(part.kind, {"clock_slew": grid.clock, "data_slew": grid.data, "slew": grid.slew,
                                   "load": grid.load})
    except GridError:
        axes = None
    inputs = digest.part_inputs(digest.code_inputs(), axes or {}, netlist_sha256, kit, part.process, ngspice)
    if axes is None:
        inputs["grid"] = "missing"
    return inputs


def stale_key(part):
    return f"{STALE}:{part.name}"


def judge_part(part, current, rows):
    """Problems of one part against the pending list: a changed part must stand as stale with every changed
    input named, and a current one must not."""
    changed = digest.changed(part.inputs, current)
    key = stale_key(part)
    if not changed:
        return [f"{key}: the part is current, so the row must go"] if key in rows else []
    if key not in rows:
        return [f"{key}: the part's digest changed ({', '.join(changed)}), and signoff/pending does not list it"]
    return [f"{key}: the row does not name the changed {name}" for name in changed if name not in rows[key]]


def summary_key(part):
    return f"{NO_SUMMARY}:{part.name}"


def judge_summary(part, rows):
    """A constrained pin's part without its study summary must be listed, and one with it must not."""
    key = summary_key(part)
    if part.kind == DELAY:
        return [f"{key}: a clock-to-output part has no study summary to wait for"] if key in rows else []
    if not part.summary:
        return [] if key in rows else [f"{key}: the part has no study summary, and signoff/pending does not list it"]
    problems = [f"{key}: the part has its study summary, so the row must go"] if key in rows else []
    if not (part.path.parent / part.summary).is_file():
        problems.append(f"{part.path}: its summary {part.summary} is missing")
    return problems


def leftout_keys(part):
    return {row_key(part.cell, method, part.use, part.netlist, group, table) for method, group, table in part.leftout}


def sample_leaves_out(root, cell, key):
    """The committed sample library of a leftout row's corner lacks its table, so the row stands for it."""
    _prefix, _short, corner, arc = key.split(":")
    path = Path(root) / "lib" / f"olflopwindow_{corner}.lib"
    if not path.is_file():
        return False
    try:
        tables, _delays = library_tables(path, cell)
    except VerifyError:
        return False
    return tuple(arc.split("/", 1)) not in tables


def check_parts(config, kit, build, uses, pending_path="signoff/pending", root="."):
    """Problems of the parts behind a release configuration's cells, one line each. The cells are extracted
    first, because a fresh clone has no build folder, and every digest is computed anew."""
    cells = [get_cell(name) for name in _config(config)[0]]
    rows = read_pending(pending_path)
    version = ngspice_version()
    problems, named, listed = [], set(), set()
    for cell in cells:
        netlist = netlists.extracted(kit, cell.name, build, config)
        for use in uses:
            for kind in kinds(cell):
                path = record_path(Path(root) / FOLDER, cell.name, use, netlists.DEFAULT, kind)
                if not path.is_file():
                    problems.append(f"part {cell.short}:{use}:{kind} is missing ({path})")
                    continue
                try:
                    part = read_record(path)
                except PartError as error:
                    problems.append(str(error))
                    continue
                current = current_inputs(part, kit, netlist.digest, version)
                problems += judge_part(part, current, rows) + judge_summary(part, rows)
                named.add(stale_key(part))
                named.add(summary_key(part))
                listed |= leftout_keys(part)
                problems += [f"{key}: {path.name} leaves the table out, and signoff/pending does not list it"
                             for key in sorted(leftout_keys(part)) if key not in rows]
                for (method, group, table), finding in sorted(part.found.items()):
                    key = row_key(part.cell, method, part.use, part.netlist, group, table)
                    if key in rows:
                        problems += finding_problems(key, finding, rows[key])
    shorts = {cell.short: cell for cell in cells}
    for key in rows:
        words = key.split(":")
        if key.startswith((f"{STALE}:", f"{NO_SUMMARY}:")) and key not in named:
            problems.append(f"{key}: no part of the release has this name")
        mine = len(words) == 4 and words[1] in shorts and any(words[2] == f"{method}_{use}"
                                                               for method in METHODS for use in uses)
        # the sample, written afresh by CI, may leave out a table that a stale part still holds
        if (key.startswith(f"{PREFIX}:") and mine and key not in listed
                and not sample_leaves_out(root, shorts[words[1]], key)):
            problems.append(f"{key}: no part of the release and no committed sample library leaves this "
                            "table out")
    return problems


def release_rows(pending_path="signoff/pending"):
    """A release needs an empty pending list: one problem per row."""
    return [f"{key}: still pending ({reason})" for key, reason in read_pending(pending_path).items()]
