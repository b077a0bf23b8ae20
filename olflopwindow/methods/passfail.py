"""Passfail: the offset where capture fails, from the shared bisection."""

from dataclasses import dataclass

RESOLUTION_PS = 0.1


class SearchError(Exception):
    pass


@dataclass
class Boundary:
    """Both bounds of one search, in ps of offset (setup: t_DC, hold: -t_DC)."""

    passing: float
    failing: float
    runs: int
    coarse_passing: float = None
    coarse_failing: float = None

    def __post_init__(self):
        if not self.passing > self.failing:
            raise SearchError(f"bracket {self.passing} / {self.failing} ps: the passing bound must lie "
                              "on the relaxed side of the failing one")
        if self.passing - self.failing >= RESOLUTION_PS:
            raise SearchError(f"bracket {self.passing} / {self.failing} ps is not under {RESOLUTION_PS} ps")
        if self.coarse_passing is not None and not self.coarse_passing > self.coarse_failing:
            raise SearchError(f"coarse bracket {self.coarse_passing} / {self.coarse_failing} ps: the passing "
                              "bound must lie on the relaxed side of the failing one")


def boundary(result):
    """The deck's RESULT line for one search as a Boundary."""
    for key in ("lo", "hi", "lo5", "hi5", "nrun"):
        if key not in result:
            raise SearchError(f"search result lacks {key}: {result}")
    return Boundary(result["lo"], result["hi"], int(result["nrun"]), result["lo5"], result["hi5"])


def value(bound):
    """The method's figure: the passing bound, never the failing one."""
    return bound.passing
