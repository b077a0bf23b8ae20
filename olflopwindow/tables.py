"""Grids, the scans that chose them, and table lookup."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

GRIDS = Path(__file__).parent / "grids.toml"


class GridError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    clock: tuple
    data: tuple
    slew: tuple
    load: tuple


def _axis(section, key, where):
    if key not in section:
        raise GridError(f"{where}: no {key}")
    values = section[key]
    if not isinstance(values, list) or len(values) < 2:
        raise GridError(f"{where}: {key} must list at least two values")
    values = [float(value) for value in values]
    if any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
        raise GridError(f"{where}: {key} must be positive and strictly increasing")
    return tuple(values)


def load_grid(cell, use, path=GRIDS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise GridError(f"{path}: {error}") from error
    key = f"{cell}.{use}"
    section = data.get(cell, {}).get(use)
    if section is None:
        raise GridError(f"{path}: no grid for {key}")
    constraint = section.get("constraint", {})
    delay = section.get("delay", {})
    return Grid(_axis(constraint, "clock_slew", key), _axis(constraint, "data_slew", key),
                _axis(delay, "slew", key), _axis(delay, "load", key))


def interpolate(index_1, index_2, values, x, y):
    """Bilinear lookup as OpenSTA does it, extrapolating from the end intervals."""
    index_1 = np.asarray(index_1, dtype=float)
    index_2 = np.asarray(index_2, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != (index_1.size, index_2.size):
        raise ValueError(f"table of shape {values.shape} does not fit {index_1.size} x {index_2.size}")
    if index_1.size < 2 or index_2.size < 2:
        raise ValueError("both axes need two points or more")
    i = int(np.clip(np.searchsorted(index_1, x) - 1, 0, index_1.size - 2))
    j = int(np.clip(np.searchsorted(index_2, y) - 1, 0, index_2.size - 2))
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def _index(axis, name):
    try:
        values = [float(value) for value in axis]
    except (TypeError, ValueError) as error:
        raise GridError(f"{name}: {error}") from error
    if len(values) < 2:
        raise GridError(f"{name}: {len(values)} point(s), a check cell needs two or more")
    if not all(np.isfinite(values)):
        raise GridError(f"{name}: a point is not finite")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise GridError(f"{name}: {values} is not strictly increasing")
    return values


def check_cells(index_1, index_2):
    """(i, j) of the grid cells that the unseen-slew check samples, sorted, i and j counting intervals.

    The cells are the four corners, the inner intervals of both axes paired in order, and the inner
    intervals left over on the longer axis, each with the middle interval of the other axis. Every
    interval of both axes thus lies in one cell at least."""
    rows = len(_index(index_1, "index_1")) - 1
    columns = len(_index(index_2, "index_2")) - 1
    cells = {(0, 0), (0, columns - 1), (rows - 1, 0), (rows - 1, columns - 1)}

    inner_rows = [i for i in range(rows) if i not in (0, rows - 1)]
    inner_columns = [j for j in range(columns) if j not in (0, columns - 1)]
    cells |= set(zip(inner_rows, inner_columns))
    paired = min(len(inner_rows), len(inner_columns))
    cells |= {(i, (columns - 1) // 2) for i in inner_rows[paired:]}
    cells |= {((rows - 1) // 2, j) for j in inner_columns[paired:]}
    return sorted(cells)


def check_points(index_1, index_2):
    """(x, y) at the arithmetic middle of each check cell. OpenSTA interpolates on the index values, so a
    straight line's error under constant curvature peaks there, not at the geometric middle."""
    first, second = _index(index_1, "index_1"), _index(index_2, "index_2")
    return [(round((first[i] + first[i + 1]) / 2, 6), round((second[j] + second[j + 1]) / 2, 6))
            for i, j in check_cells(first, second)]
