"""What sets a part's values, item by item, and one digest over them."""

import ast
import hashlib
import json
import sys
from pathlib import Path

from . import models

PACKAGE = Path(__file__).resolve().parent
DECKS = "decks"

# Every module of the package stands on exactly one of these lists, by its path in the checkout. A part's
# digest takes the first, so an edit to a help text, to the digest itself or to a command that only
# merges, judges or reports stales no part.
SETS_VALUES = (
    "olflopwindow/cells.py",
    "olflopwindow/decks_build.py",
    "olflopwindow/kit.py",
    "olflopwindow/liberty.py",
    "olflopwindow/methods/__init__.py",
    "olflopwindow/methods/passfail.py",
    "olflopwindow/methods/pushout.py",
    "olflopwindow/methods/slope.py",
    "olflopwindow/model.py",
    "olflopwindow/models.py",
    "olflopwindow/netlists.py",
    "olflopwindow/parts.py",
    "olflopwindow/spice.py",
    "olflopwindow/summary.py",
    "olflopwindow/sweep.py",
    "olflopwindow/tables.py",
    "olflopwindow/uses.py",
    "olflopwindow/verify.py",
    "olflopwindow/write.py",
)
SETS_NO_VALUE = (
    "olflopwindow/__init__.py",
    "olflopwindow/assemble.py",
    "olflopwindow/cli.py",
    "olflopwindow/closure.py",
    "olflopwindow/digest.py",
    "olflopwindow/gridrule.py",
    "olflopwindow/leftout.py",
    "olflopwindow/release.py",
    "olflopwindow/store.py",
    "olflopwindow/verify_summary.py",
)


class DigestError(Exception):
    pass


def _sha(text):
    return hashlib.sha256(text.encode() if isinstance(text, str) else text).hexdigest()


def _without_docstrings(tree):
    for node in ast.walk(tree):
        if isinstance(node, (ast.Module, ast.ClassDef, ast.FunctionDef, ast.AsyncFunctionDef)):
            body = node.body
            if body and isinstance(body[0], ast.Expr) and isinstance(body[0].value, ast.Constant) \
                    and isinstance(body[0].value.value, str):
                node.body = body[1:] or [ast.Pass()]
    return tree


def module_hash(path):
    """sha256 of a module's syntax tree, so comments, docstrings and layout do not count."""
    try:
        tree = ast.parse(Path(path).read_text(), filename=str(path))
    except (OSError, SyntaxError, ValueError) as error:
        raise DigestError(f"{path}: {error}") from error
    return _sha(ast.dump(_without_docstrings(tree)))


def template_hash(path):
    """sha256 of a deck template without its comment lines."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DigestError(f"{path}: {error}") from error
    return _sha("\n".join(line for line in lines if not line.lstrip().startswith("*")))


def imported_modules():
    """The package's modules that this process has imported, as paths under the package's parent; a module
    run as __main__ (python -m olflopwindow.cli) counts under its own path."""
    found = set()
    for name, module in list(sys.modules.items()):
        if name not in ("olflopwindow", "__main__") and not name.startswith("olflopwindow."):
            continue
        source = getattr(module, "__file__", None)
        if source is None:
            continue
        path = Path(source).resolve()
        if PACKAGE not in path.parents:
            continue
        found.add(path.relative_to(PACKAGE.parent).as_posix())
    return sorted(found)


def undeclared(modules):
    """The modules given that stand on neither list."""
    return sorted(set(modules) - set(SETS_VALUES) - set(SETS_NO_VALUE))


def code_inputs(modules=SETS_VALUES, package=PACKAGE):
    """Module path -> hash for the modules given (default: those that set values), and every deck
    template."""
    package = Path(package)
    inputs = {}
    for name in modules:
        path = package.parent / name
        inputs[name] = module_hash(path) if path.is_file() else "missing"
    templates = sorted((package / DECKS).glob("*.sp"))
    if not templates:
        raise DigestError(f"{package / DECKS} holds no deck template")
    for path in templates:
        inputs[f"{package.name}/{DECKS}/{path.name}"] = template_hash(path)
    return inputs


def merge_code(*records):
    """One set of code inputs from those that sweep, verify and liberty recorded; a module whose hash
    differs between them was edited between the runs, and the values then rest on no single code."""
    merged = {}
    for record in records:
        for name, value in record.items():
            if merged.get(name, value) != value:
                raise DigestError(f"{name} changed between the runs of sweep, verify and liberty; run them again")
            merged[name] = value
    return merged


def grid_hash(axes):
    """sha256 of the grid axes that a part's tables sit on, name -> values in ns or pF."""
    return _sha(json.dumps({name: [float(v) for v in values] for name, values in sorted(axes.items())}))


_KIT = {}


def kit_inputs(kit, process):
    """The kit's own files: the process's device models as the decks reach them, the cell netlists and
    the shipped typical Liberty."""
    key = (str(kit.models_lib), str(kit.netlist), str(kit.typical_lib), process)
    if key not in _KIT:
        _KIT[key] = _read_kit(kit, process)
    return dict(_KIT[key])


def _read_kit(kit, process):
    try:
        reached = models._flatten(models._section(kit.models_lib, process))
        netlist = kit.netlist.read_bytes()
        liberty = kit.typical_lib.read_bytes()
    except (OSError, models.ModelsError) as error:
        raise DigestError(f"kit files: {error}") from error
    return {f"kit models {process}": _sha("\n".join(reached)), "kit netlist": _sha(netlist),
            "kit liberty": _sha(liberty)}


def versions():
    """Python's minor version and those of NumPy and SciPy: a syntax tree's dump differs between Python
    versions, and the fits and interpolation rest on the other two."""
    import numpy
    import scipy
    return {"python": f"{sys.version_info.major}.{sys.version_info.minor}", "numpy": numpy.__version__,
            "scipy": scipy.__version__}


def part_inputs(code, axes, netlist_sha256, kit, process, ngspice):
    return {**code, "grid": grid_hash(axes), "netlist": netlist_sha256, **kit_inputs(kit, process),
            "ngspice": str(ngspice), **versions()}


def digest(inputs):
    if not inputs:
        raise DigestError("no inputs to digest")
    return _sha("".join(f"{name}\t{value}\n" for name, value in sorted(inputs.items())))


def changed(recorded, current):
    """Names of the inputs that differ, were added or are gone."""
    return sorted(name for name in set(recorded) | set(current) if recorded.get(name) != current.get(name))
