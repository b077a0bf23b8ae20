"""The inputs of signoff/release.toml: each corner's library is there, is ours, and holds every cell that
the configuration names and no other. signoff judges the libraries; this only makes sure that it is
given the right ones."""

import tomllib
from pathlib import Path

from .liberty import GENERATOR, read_library


class ReleaseError(Exception):
    pass


def check_inputs(config, root="."):
    """Problems found, one line each; an empty list means every input is in place."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReleaseError(f"{config}: {error}") from error
    cells = (data.get("library") or {}).get("cells")
    corners = data.get("corner")
    if not cells or not corners:
        raise ReleaseError(f"{config}: no [library] cells or no [[corner]]")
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
