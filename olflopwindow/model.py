"""Measured cell models as the Liberty writer and the checks see them."""

from dataclasses import dataclass, field

import numpy as np


@dataclass
class Table:
    """A two-axis table in library units (ns, pF); values[i][j] sits at index_1[i], index_2[j]."""

    index_1: list
    index_2: list
    values: np.ndarray
    note: str = ""

    def __post_init__(self):
        self.values = np.asarray(self.values, dtype=float)
        if self.values.shape != (len(self.index_1), len(self.index_2)):
            raise ValueError(
                f"table of shape {self.values.shape} does not fit indices "
                f"{len(self.index_1)} x {len(self.index_2)}")
        if not np.all(np.isfinite(self.values)):
            raise ValueError("table holds a value that is not finite")
        for axis in (self.index_1, self.index_2):
            if list(axis) != sorted(axis) or len(set(axis)) != len(axis):
                raise ValueError(f"index {axis} is not strictly increasing")


@dataclass
class ConstraintArc:
    """setup_rising / hold_rising (or _falling) of one constrained pin against its clock."""

    pin: str
    related_pin: str
    timing_type: str
    rise_constraint: Table
    fall_constraint: Table


@dataclass
class DelayArc:
    """Clock-to-output arc: cell_rise, cell_fall, rise_transition, fall_transition."""

    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    tables: dict


@dataclass
class CellModel:
    name: str
    constraints: list = field(default_factory=list)
    delays: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    comments: list = field(default_factory=list)
