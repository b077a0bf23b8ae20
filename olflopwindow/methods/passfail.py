"""Passfail: the offset where capture fails, from the search decks' bisection."""

from dataclasses import dataclass

from ..decks_build import CASE_ORDER, COARSE_TSTEP_PS, NUDGE_PS

RESOLUTION_PS = 0.1


class SearchError(Exception):
    pass


@dataclass
class Boundary:
    """Both bounds of one search, in ps of offset (setup: t_DC, hold: -t_DC).

    The coarse bounds are those of the 5 ps bisection, which every search deck reports."""

    passing: float
    failing: float
    runs: int
    coarse_passing: float = None
    coarse_failing: float = None
    predicted: bool = False
    fell_back: bool = False

    def __post_init__(self):
        if not self.passing > self.failing:
            raise SearchError(f"bracket {self.passing} / {self.failing} ps: the passing bound must lie "
                              "on the relaxed side of the failing one")
        if self.passing - self.failing >= RESOLUTION_PS:
            raise SearchError(f"bracket {self.passing} / {self.failing} ps is not under {RESOLUTION_PS} ps")
        if (self.coarse_passing is None) != (self.coarse_failing is None):
            raise SearchError("a coarse bracket needs both bounds")
        if self.coarse_passing is not None and not self.coarse_passing > self.coarse_failing:
            raise SearchError(f"coarse bracket {self.coarse_passing} / {self.coarse_failing} ps: the passing "
                              "bound must lie on the relaxed side of the failing one")


def boundary(result):
    """The deck's RESULT line for one search as a Boundary."""
    for key in ("lo", "hi", "nrun"):
        if key not in result:
            raise SearchError(f"search result lacks {key}: {result}")
    if ("lo5" in result) != ("hi5" in result):
        raise SearchError(f"search result has one coarse bound only: {result}")
    return Boundary(result["lo"], result["hi"], int(result["nrun"]), result.get("lo5"), result.get("hi5"),
                    bool(result.get("predicted", 0)), bool(result.get("fellback", 0)))


def value(bound):
    """The method's figure: the passing bound, never the failing one."""
    return bound.passing


def search(sweeper, points, label="search", tolerate=()):
    """One bisection per point, in decks of one case each so that inner points are predicted from their
    neighbours; returns point -> the bound, the relaxed run's t_CQ and the passing runs.

    A run that the deck took as valid but whose part of the log voids it (an abort at its very last
    point, for one) was branched on, so that point's whole search runs once more in a deck of its own,
    its starting offsets nudged by NUDGE_PS; a void run there stops the search."""
    order = sorted(points, key=lambda p: (CASE_ORDER.index(p.case), p.clock_slew, p.data_slew))
    found, again = {}, []
    for name, chunk, result in sweeper.run_searches(order, label):
        for point, entry in _collect(name, chunk, result, tolerate).items():
            if entry.get("noisy"):
                again.append(point)
            else:
                found[point] = entry
    if again:
        for name, chunk, result in sweeper.run_searches(again, f"{label}_retry", shift=NUDGE_PS):
            for point, entry in _collect(name, chunk, result, tolerate).items():
                if entry.get("noisy"):
                    raise SearchError(f"deck {name}: a run of {point.case} at {point.clock_slew:g}/"
                                      f"{point.data_slew:g} ns logged {entry['noisy']} and the deck branched on it, "
                                      "in the search and in its nudged repeat")
                found[point] = entry
    return found


def _collect(name, chunk, result, tolerate):
    found = {}
    for index, why in sorted(result.failures.items()):
        point = chunk[index]
        if why in tolerate:
            found[point] = {"why": why}
            continue
        raise SearchError(f"deck {name}: search for {point.case} at clock {point.clock_slew:g} ns, "
                          f"data {point.data_slew:g} ns stopped ({why})")
    for index, point in enumerate(chunk):
        if point in found:
            continue
        runs = [run for run in result.runs if run.item == index]
        trusted = [run for run in runs if run.values.get("valid") == 1]
        noisy = [run for run in trusted if run.void]
        if noisy:
            found[point] = {"noisy": noisy[0].log[:1]}
            continue
        if index not in result.results:
            raise SearchError(f"deck {name}: no result for {point.case} at {point.clock_slew:g}/"
                              f"{point.data_slew:g} ns")
        bound = boundary(result.results[index])
        passing = [run for run in runs if not run.void and run.values.get("cap") == 1]
        samples = [(run.values["x"], run.values["tcq"]) for run in passing
                   if run.values["ts"] == COARSE_TSTEP_PS]
        fine = [(run.values["x"], run.values["tcq"]) for run in passing
                if run.values["ts"] != COARSE_TSTEP_PS]
        found[point] = {"bound": bound, "relaxed_tcq": runs[0].values["tcq"] if runs else None,
                        "samples": samples, "fine": fine, "void": sum(run.void for run in runs),
                        "runs": len(runs)}
    return found
