"""Split the libraries under lib/full, as the main job wrote them, into parts under lib/cells.

Each part gets the commit of that run and the digest of what set its values then: the modules that its
sweep, verify and liberty imported and the deck templates, read from a checkout of that commit, its grid
from the same checkout, the netlist extracted now and checked against the sha256 that the library names,
the kit's files and the ngspice version. Run from the project's root:

    git worktree add /tmp/run-commit c94f8c9
    python tools/split_parts.py --tree /tmp/run-commit --commit c94f8c9
"""

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from olflopwindow import digest, netlists  # noqa: E402
from olflopwindow.cells import get_cell  # noqa: E402
from olflopwindow.kit import load_kit, plain  # noqa: E402
from olflopwindow.liberty import CONSTRAINT_TABLES, model_from_cell, read_library  # noqa: E402
from olflopwindow.parts import METHODS, axes_of, kinds, write_parts  # noqa: E402
from olflopwindow.spice import ngspice_version  # noqa: E402
from olflopwindow.tables import load_grid  # noqa: E402
from olflopwindow.uses import get_use  # noqa: E402

GENERATOR = "part of the main job's run at commit {commit}, split from its lib/full by tools/split_parts.py"

# the modules that the sweep, verify and liberty commands import, cli's own lazy imports among them
IMPORTS = ("cli", "spice", "sweep", "summary", "tables", "verify", "write", "netlists", "kit")


def modules_of(tree):
    script = ("import sys\n" + "".join(f"import olflopwindow.{name}\n" for name in IMPORTS)
              + "from pathlib import Path\n"
              "root = Path('olflopwindow').resolve()\n"
              "for name, module in sorted(sys.modules.items()):\n"
              "    path = Path(getattr(module, '__file__', None) or '/').resolve()\n"
              "    if name.startswith('olflopwindow') and root in path.parents:\n"
              "        print(path.relative_to(root.parent).as_posix())\n")
    done = subprocess.run([sys.executable, "-c", script], cwd=tree, capture_output=True, text=True, check=True)
    return done.stdout.split()


def library_facts(library, commit):
    note = str(plain(library["comment"]))
    ran = re.search(r"from ngspice-(\S+) runs at commit (\w+)", note)
    load = re.search(r"constraint runs load Q with ([\d.]+) fF", note)
    if not ran or ran.group(2) != commit or not load:
        raise SystemExit(f"the library comment does not name a run at {commit} and its Q load: {note[:200]}")
    return ran.group(1), float(load.group(1)) / 1000


def split(tree, commit, lib, folder, build, config):
    kit = load_kit()
    code = digest.code_inputs(modules_of(tree), Path(tree) / "olflopwindow")
    version = ngspice_version()
    for use_name in ("cabin", "underhood"):
        use = get_use(kit, use_name)
        libraries = {m: read_library(Path(lib) / f"olflopwindow_{m}_{use_name}.lib") for m in METHODS}
        facts = {library_facts(library, commit) for library in libraries.values()}
        if len(facts) != 1:
            raise SystemExit(f"the {use_name} libraries name different runs: {facts}")
        ngspice, qload = facts.pop()
        if ngspice != version:
            raise SystemExit(f"the run used ngspice-{ngspice}, and this machine has ngspice-{version}")
        cells = [str(plain(group.args[0])) for group in libraries[METHODS[0]].get_groups("cell")]
        for name in cells:
            cell = get_cell(name)
            models = {m: model_from_cell(next(g for g in libraries[m].get_groups("cell")
                                              if str(plain(g.args[0])) == name)) for m in METHODS}
            first = models[METHODS[0]]
            for method, model in models.items():
                if model.comments != first.comments or model.capacitance != first.capacitance or \
                        [(a.pin, sorted(a.tables)) for a in model.delays] != \
                        [(a.pin, sorted(a.tables)) for a in first.delays] or \
                        any(not (a.tables[t].values == b.tables[t].values).all()
                            for a, b in zip(model.delays, first.delays) for t in a.tables):
                    raise SystemExit(f"{name} at {use_name}: the {method} library's clock-to-Q data differ")
            netlist = netlists.extracted(kit, name, build, config)
            named = re.search(r"sha256 ([0-9a-f]{16})", first.comments[0])
            if not named or not netlist.digest.startswith(named.group(1)):
                raise SystemExit(f"{name}: the netlist extracted now is not the one the run simulated")
            grid = load_grid(name, use_name, Path(tree) / "olflopwindow" / "grids.toml")
            axes = {"clock_slew": grid.clock, "data_slew": grid.data, "slew": grid.slew, "load": grid.load}
            arc = first.constraints[0] if first.constraints else None
            if arc is not None:
                table = arc.rise_constraint or arc.fall_constraint
                if list(table.index_1) != list(grid.clock) or list(table.index_2) != list(grid.data):
                    raise SystemExit(f"{name} at {use_name}: the tables do not sit on the checkout's grid")
            leftout = {}
            for method, model in models.items():
                held = {(a.timing_type, t) for a in model.constraints for t in CONSTRAINT_TABLES
                        if getattr(a, t) is not None}
                leftout[method] = sorted({(g, t) for g in ("setup_rising", "hold_rising")
                                          for t in CONSTRAINT_TABLES} - held)
            inputs = {kind: digest.part_inputs(code, axes_of(kind, axes), netlist.digest, kit, use.process, ngspice)
                      for kind in kinds(cell)}
            for path in write_parts(folder, cell, use, netlists.DEFAULT, models, leftout, commit, ngspice, qload,
                                    inputs, GENERATOR.format(commit=commit)):
                print(f"wrote {path}")
    print(json.dumps(sorted(code)))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tree", required=True, help="a checkout of the commit that ran the main job")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--lib", default="lib/full")
    parser.add_argument("--parts", default="lib/cells")
    parser.add_argument("--build", default="build")
    parser.add_argument("--signoff-config", default="signoff/release.toml")
    args = parser.parse_args()
    split(args.tree, args.commit, args.lib, args.parts, args.build, args.signoff_config)


if __name__ == "__main__":
    main()
