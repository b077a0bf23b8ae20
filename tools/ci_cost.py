"""Cost figures of one sample run (python3 tools/ci_cost.py build), to compare a run before a change with one after."""

import argparse
import hashlib
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

FINE_STEP_PS = 1.0
STEPS_PS = (1.0, 5.0)

# Deck labels after the cell and use tag, from sweep.py and methods/*.py (sweep) and verify.py (checks).
# A void run is tried again in a deck whose label carries _retry before its number.
NUMBER = r"(?:_retry)?\d+"
OUTPUT = r"(?:_[a-z][a-z0-9_]*?)?"
SWEEP = re.compile(rf"probe{NUMBER}|search{NUMBER}|(?:slope|pushout)\d+_{NUMBER}|delay{OUTPUT}\d+|pins")
CHECKS = re.compile(rf"unseen_(?:pushout_limit|pushout|slope){NUMBER}|unseen_bracket\d*{NUMBER}|unseen_passfail_{NUMBER}"
                    rf"|offgrid_search{NUMBER}|offgrid_(?:slope|pushout)\d+_{NUMBER}|offgrid_delay{OUTPUT}\d+"
                    rf"|definition{NUMBER}")

# The clock-to-output and pin decks print no ts on their run lines. Their templates step at 5 ps.
UNSTEPPED = re.compile(r"(?:offgrid_)?delay.*|pins")

ROWS = re.compile(r"^No\. of Data Rows : (\d+)\s*$")
RUN = re.compile(r"^RUN (\S+) (\S+)(.*)$")
STEP = re.compile(r"(?:^|\s)ts=(\S+)")
DONE = re.compile(r"^DECK done runs=(\S+)$")
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (\S+)")


class CostError(Exception):
    pass


def number(name, text):
    try:
        return float(text)
    except ValueError:
        raise CostError(f"deck {name}: {text!r} is no number") from None


@dataclass
class Deck:
    name: str
    group: str
    elapsed: float
    label: str = ""
    runs: list = field(default_factory=list)    # (time points, step in ps, last transient's points) per run
    start: float = 0.0
    end: float = 0.0
    cached: bool = True


def tag_of(cell, use, netlist):
    short = cell.split("__", 1)[1] if "__" in cell else cell
    return f"{short}_{use}" + ("" if netlist == "extracted" else f"_{netlist}")


def classify(name, tag):
    if name.startswith(tag + "_"):
        label = name[len(tag) + 1:]
        if SWEEP.fullmatch(label):
            return "sweep", label
        if CHECKS.fullmatch(label):
            return "checks", label
    raise CostError(f"deck {name} is neither a sweep nor a check deck of {tag}")


def parse_log(name, label, log):
    """Runs with their time points and step, and the deck's elapsed time.

    ngspice prints a transient's data rows once, when it ends, with every point since it started, however
    often it was paused and resumed. So we add up every such line between a run's BEGIN and RUN lines,
    which takes in the short 1 ps transient before each run as well as the run's own."""
    runs, rows, last, inside, total, elapsed = [], 0, 0, False, None, None
    for raw in log.splitlines():
        line = raw.strip()
        if line.startswith("BEGIN "):
            if inside:
                raise CostError(f"deck {name}: a run began before the one before it printed its RUN line")
            inside, rows, last = True, 0, 0
            continue
        match = ROWS.match(line)
        if match:
            if not inside:
                raise CostError(f"deck {name}: data rows outside any run")
            rows += int(match.group(1))
            last = int(match.group(1))
            continue
        match = RUN.match(line)
        if match:
            if not inside:
                raise CostError(f"deck {name}: a RUN line without its BEGIN line")
            runs.append((rows, run_step(name, label, match.group(3)), last))
            inside = False
            continue
        match = DONE.match(line)
        if match:
            total = int(number(name, match.group(1)))
            continue
        match = ELAPSED.match(line)
        if match:
            if elapsed is not None:
                raise CostError(f"deck {name}: the log gives its elapsed time twice")
            elapsed = number(name, match.group(1))

    if total is None:
        raise CostError(f"deck {name}: the log has no closing DECK done line")
    if total != len(runs):
        raise CostError(f"deck {name}: {len(runs)} runs in the log, the deck counted {total}")
    if elapsed is None:
        raise CostError(f"deck {name}: the log has no Total elapsed time")
    if not sum(points for points, _step, _last in runs):
        raise CostError(f"deck {name}: the log holds no data rows")
    return runs, elapsed


def run_step(name, label, rest):
    match = STEP.search(rest)
    if match is None:
        if UNSTEPPED.fullmatch(label):
            return STEPS_PS[-1]
        raise CostError(f"deck {name}: a run line without ts")
    step = number(name, match.group(1))
    if step not in STEPS_PS:
        raise CostError(f"deck {name}: a run at a {step:g} ps step, where only 1 and 5 ps are known")
    return step


def read_cache(build):
    entries = {}
    for path in sorted((build / "cache").glob("*.json")):
        try:
            stored = json.loads(path.read_text())
            key, name, log, sealed = stored["key"], stored["name"], stored["log"], stored["sha256"]
        except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
            raise CostError(f"cache entry {path} cannot be read ({type(error).__name__})") from error
        if not isinstance(name, str) or not isinstance(log, str):
            raise CostError(f"cache entry {path} has no name or log")
        if key != path.stem:
            raise CostError(f"cache entry {path} carries another key, so it is not this deck's entry")
        if sealed != hashlib.sha256(f"{key}\n{name}\n{log}".encode()).hexdigest():
            raise CostError(f"cache entry {path} does not match its own digest")
        if name in entries:
            raise CostError(f"deck {name} has two cache entries; the build folder holds more than one run")
        entries[name] = log
    return entries


def newest_log(build, name):
    logs = list((build / "runs").glob(f"*/{name}.log"))
    if not logs:
        raise CostError(f"deck {name}: no log under {build / 'runs'}")
    return max(logs, key=lambda path: path.stat().st_mtime)


def load_decks(build, tag):
    if not (build / "cache").is_dir():
        raise CostError(f"{build / 'cache'} is missing")
    logs = read_cache(build)
    started = {path.stem: path for path in (build / "decks").glob("*.sp")}

    # a deck with a void run leaves no cache entry, but it ran and costs the same
    uncached = sorted(set(started) - set(logs))
    for name in uncached:
        logs[name] = newest_log(build, name).read_text(errors="replace")
    if not logs:
        raise CostError(f"no decks in {build}")

    decks = []
    for name, log in sorted(logs.items()):
        group, label = classify(name, tag)
        runs, elapsed = parse_log(name, label, log)
        if name not in started:
            raise CostError(f"deck {name}: {build / 'decks' / (name + '.sp')} is missing")
        start = started[name].stat().st_mtime
        end = newest_log(build, name).stat().st_mtime
        if end < start:
            raise CostError(f"deck {name}: its log is older than its deck, so it never finished")
        decks.append(Deck(name, group, elapsed, label, runs, start, end, name not in uncached))
    return decks


def figures(decks, points, workers, group):
    chosen = [deck for deck in decks if deck.group == group]
    if not chosen:
        raise CostError(f"no {group} decks in the build folder")

    rows = fine_rows = own_rows = 0
    seconds = fine_seconds = 0.0
    for deck in chosen:
        total = sum(count for count, _step, _last in deck.runs)
        fine = sum(count for count, step, _last in deck.runs if step == FINE_STEP_PS)
        # the constraint runs' own transients alone, as the budget counts them
        if not UNSTEPPED.fullmatch(deck.label):
            own_rows += sum(last for _count, _step, last in deck.runs)
        rows += total
        fine_rows += fine
        seconds += deck.elapsed
        fine_seconds += deck.elapsed * fine / total

    # idle share over the group's span, from deck start (deck written) to deck end (log closed)
    span = max(deck.end for deck in chosen) - min(deck.start for deck in chosen)
    busy = sum(deck.end - deck.start for deck in chosen)
    if span <= 0:
        raise CostError(f"the {group} decks span no time, so their idle share cannot be taken")
    if busy > workers * span * (1 + 1e-9):
        raise CostError(f"the {group} decks were busy {busy:.1f} s in a span of {span:.1f} s, more than "
                        f"{workers} workers can be")

    return {"decks": len(chosen), "uncached": sum(not deck.cached for deck in chosen),
            "runs": sum(len(deck.runs) for deck in chosen), "time_points": rows,
            "time_points_per_point": rows / points, "own_points_per_point": own_rows / points,
            "core_seconds": seconds,
            "fine_core_share": fine_seconds / seconds, "fine_point_share": fine_rows / rows,
            "span_seconds": span, "busy_seconds": busy, "idle_share": 1 - busy / (workers * span)}


def read_results(build, cell, use, netlist):
    path = build / "results" / use / netlist / f"{cell}.json"
    if not path.is_file():
        raise CostError(f"results file {path} is missing")
    try:
        stored = json.loads(path.read_text())
        counts = {method: float(stored["runs_per_point"][method])
                  for method in ("passfail", "slope", "pushout", "total")}
        points = len(stored["points"])
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
        raise CostError(f"results file {path} cannot be read ({type(error).__name__}: {error})") from error
    if not points:
        raise CostError(f"results file {path} holds no points")
    return counts, points


def measure(build, cell, use, netlist, workers):
    build = Path(build)
    counts, points = read_results(build, cell, use, netlist)
    decks = load_decks(build, tag_of(cell, use, netlist))
    return {"build": str(build), "cell": cell, "use": use, "netlist": netlist, "workers": workers,
            "points": points, "runs_per_point": counts,
            "sweep": figures(decks, points, workers, "sweep"),
            "checks": figures(decks, points, workers, "checks")}


def text(cost):
    sweep, checks = cost["sweep"], cost["checks"]
    rows = [("decks", "{:,}", "decks"), ("runs", "{:,}", "runs"), ("time points", "{:,}", "time_points"),
            ("time points per point", "{:,.0f}", "time_points_per_point"),
            ("constraint runs' own, per point", "{:,.0f}", "own_points_per_point"),
            ("core-seconds", "{:,.1f}", "core_seconds"), ("1 ps share of core time", "{:.1%}", "fine_core_share"),
            ("1 ps share of time points", "{:.1%}", "fine_point_share"),
            ("idle share", "{:.1%}", "idle_share")]
    if sweep["uncached"] or checks["uncached"]:
        rows.insert(1, ("decks not cached", "{:,}", "uncached"))
    lines = [f"{cost['cell']} at {cost['use']} ({cost['netlist']}) in {cost['build']}: {cost['points']} "
             f"transitions and grid points, {cost['workers']} workers",
             f"{'':32}{'sweep':>12}{'checks':>12}"]
    for title, form, key in rows:
        lines.append(f"{title:32}{form.format(sweep[key]):>12}{form.format(checks[key]):>12}")
    counts = cost["runs_per_point"]
    lines.append("runs per point in the results: " + ", ".join(
        f"{method} {counts[method]:.1f}" for method in ("passfail", "slope", "pushout", "total")))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cost figures of one sample run from its build folder.")
    parser.add_argument("build", nargs="?", default="build")
    parser.add_argument("--cell", default="sky130_fd_sc_hd__dfrtp_4")
    parser.add_argument("--use", default="cabin")
    parser.add_argument("--netlist", default="extracted", choices=("extracted", "plain"))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--json", action="store_true", help="print the figures as JSON")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    try:
        cost = measure(args.build, args.cell, args.use, args.netlist, args.workers)
    except (CostError, OSError) as error:
        print(f"ci_cost: {error}", file=sys.stderr)
        return 1
    print(json.dumps(cost, indent=1) if args.json else text(cost))
    return 0


if __name__ == "__main__":
    sys.exit(main())
