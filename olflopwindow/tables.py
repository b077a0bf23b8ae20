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


def off_grid(axis):
    """Check points between grid points: the first, a middle and the last interval."""
    axis = list(axis)
    picks = sorted({0, (len(axis) - 2) // 2, len(axis) - 2})
    return [round(float(np.sqrt(axis[k] * axis[k + 1])), 6) for k in picks]
