"""The short summary of a verify run that the main job commits as reports/verify_<use>.txt."""

import json
from datetime import date
from pathlib import Path

from . import cells as cellmod
from .store import summary_path


class SummaryError(Exception):
    pass


def _pin(finding):
    """The output pin of a clock-to-output item; the first output's items carry no pin name."""
    cell = cellmod.get_cell(finding["cell"])
    words = finding["item"].split(" at ")[0].split()
    return words[1] if len(words) == 3 else cell.outputs[0]


def _table(finding):
    if finding["timing_type"] == "rising_edge":
        return f"{_pin(finding)} {finding['table']}"
    return f"{finding['timing_type']} {finding['table']}"


def worst_per_table(findings, check):
    """(cell, method, table) -> the finding whose error is the largest share of its limit."""
    worst = {}
    for finding in findings:
        if finding["check"] != check:
            continue
        if finding["limit"] <= 0:
            raise SummaryError(f"{finding['item']}: a limit of {finding['limit']} cannot be shared out")
        key = (finding["cell"], finding["method"], _table(finding))
        share = finding["measured"] / finding["limit"]
        if key not in worst or share > worst[key][0]:
            worst[key] = (share, finding)
    return {key: finding for key, (_share, finding) in worst.items()}


def _line(finding):
    where = finding["item"].split(" at ", 1)[1] if " at " in finding["item"] else finding["item"]
    verdict = "pass" if finding["passed"] else "MISS"
    if "straddle" in finding.get("detail", ""):
        return f"{verdict} under {finding['limit']:g} ps, by fresh slopes that straddle -1, at {where}"
    return f"{verdict} {finding['measured']:.3f} ps of {finding['limit']:.3f} at {where}"


def short_summary(summary, command, commit, ngspice, written=None):
    for key in ("use", "netlist", "checks", "findings", "misses"):
        if key not in summary:
            raise SummaryError(f"the verify summary has no {key}")
    findings = summary["findings"]
    lines = [f"olflopwindow verify at {summary['use']} on the {summary['netlist']} netlist",
             f"checks run by: {command}",
             f"commit {commit}, ngspice-{ngspice}, summary written {written or date.today().isoformat()}",
             f"checks: {', '.join(summary['checks'])}; {len(findings)} items, {len(summary['misses'])} misses",
             ""]
    for check, title in (("offsets", "worst unseen-offset error (limit 2 ps)"),
                         ("slews", "worst unseen-slew error against its limit (5% or 2 ps)")):
        worst = worst_per_table(findings, check)
        if not worst and check in summary["checks"]:
            raise SummaryError(f"the {check} check ran but left no item")
        lines.append(title + ":")
        for (cell, method, table), finding in sorted(worst.items()):
            lines.append(f"  {cellmod.get_cell(cell).short:9} {method:8} {table:31} {_line(finding)}")
        lines.append("")
    return "\n".join(lines)


def write(build, use, kind, path, command, commit, ngspice):
    source = summary_path(build, use, kind)
    try:
        summary = json.loads(Path(source).read_text())
    except (OSError, ValueError) as error:
        raise SummaryError(f"{source}: {error}") from error
    Path(path).write_text(short_summary(summary, command, commit, ngspice))
    return Path(path)
