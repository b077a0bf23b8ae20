import json
import math

import pytest

from olflopwindow import closure
from olflopwindow.cells import get_cell
from olflopwindow.closure import ClosureError, close, plan, room
from olflopwindow.gridrule import BASE_SLEWS, read_scan
from olflopwindow.kit import load_kit
from olflopwindow.store import summary_path
from olflopwindow.tables import load_grid
from olflopwindow.uses import get_use

CELL = get_cell("sky130_fd_sc_hd__dfrtp_4")
MIDDLES = [round((a + b) / 2, 6) for a, b in zip(BASE_SLEWS, BASE_SLEWS[1:])]
SLEWS = sorted(BASE_SLEWS + MIDDLES)
CLOCK = [0.01, 0.1, 0.5, 1.5]
DATA = [0.01, 0.3, 1.5]


def bent(slew, where, depth):
    """A straight line with a dip of depth ps that peaks at where and reaches nothing 0.2 ns away."""
    return 50.0 + 20.0 * slew - depth * max(0.0, 1.0 - abs(slew - where) / 0.2)


def write_scan(folder, axis, where, depth):
    other = "data_slew" if axis == "clock_slew" else "clock_slew"
    rows = [{"case": case, axis: slew, other: end, "passfail": bent(slew, where, depth),
             "slope": bent(slew, where, depth) + 20.0, "slope_error": None}
            for end in (0.01, 1.5) for case in ("DR-QR", "DF-QF") for slew in SLEWS]
    path = folder / f"{CELL.name}.cabin.{axis}.json"
    path.write_text(json.dumps({"axis": axis, "fixed": [0.01, 1.5], "rows": rows}))


def miss(clock, data, measured=2.5, method="slope", table="fall_constraint"):
    return {"check": "slews", "method": method, "cell": CELL.name, "table": table, "timing_type": "setup_rising",
            "item": f"dfrtp_4 setup_rising {table} at {clock:g}/{data:g} ns", "measured": measured, "limit": 2.0,
            "passed": False, "detail": "", "extra": {"error": True}}


@pytest.fixture
def job(tmp_path):
    """A build with a verify summary, scans that bend most in the clock axis's first interval and the data
    axis's last, and a grids file with the sample's delay axes."""
    scans = tmp_path / "scans"
    scans.mkdir()
    write_scan(scans, "clock_slew", 0.055, 6.0)
    write_scan(scans, "data_slew", 0.9, 6.0)
    grids = tmp_path / "grids.toml"
    grids.write_text(f"""# made up
[{CELL.name}.cabin.constraint]
clock_slew = {CLOCK}
data_slew = {DATA}

[{CELL.name}.cabin.delay]
slew = [0.01, 0.1]
load = [0.0005, 0.005]
""")
    build = tmp_path / "build"
    return {"build": build, "scans": scans, "grids": grids, "use": get_use(load_kit(), "cabin")}


def summary(job, misses):
    path = summary_path(job["build"], "cabin", "extracted")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"use": "cabin", "netlist": "extracted", "checks": ["offsets", "slews", "definition"],
                                "results": {CELL.name: "e" * 64}, "misses": misses, "findings": misses}))


def run(job, spent=60.0, last=50.0):
    return close(job["build"], CELL, job["use"], "extracted", spent, last, job["grids"], job["scans"])


# a round that grows the first interval of one axis and the last of the other
def test_round_adds_a_point_in_the_first_and_one_in_the_last_interval(job):
    summary(job, [miss(0.055, 0.155), miss(1.0, 0.9)])
    added, without, why = run(job)
    assert why is None and without == []
    assert [(a.axis, a.slew) for a in added] == [("clock_slew", 0.06), ("data_slew", 1.0)]
    grid = load_grid(CELL.name, "cabin", job["grids"])
    assert list(grid.clock) == [0.01, 0.06, 0.1, 0.5, 1.5]
    assert list(grid.data) == [0.01, 0.3, 1.0, 1.5]
    # the delay axes and the comment stay as they were
    assert list(grid.slew) == [0.01, 0.1] and job["grids"].read_text().startswith("# made up\n")
    record = json.loads(closure.record_path(job["build"], CELL, "cabin", "extracted").read_text())
    assert [r["round"] for r in record["rounds"]] == [1]


def test_the_larger_scan_error_chooses_the_axis_in_either_order(job):
    # the clock scan bends most in the first interval, so a miss there grows the clock axis
    scans = {axis: read_scan(job["scans"] / f"{CELL.name}.cabin.{axis}.json") for axis in closure.AXES}
    grid = load_grid(CELL.name, "cabin", job["grids"])
    first, _stuck = plan(grid, [closure.Miss("slope", "setup_rising", "fall_constraint", 0.055, 0.155, 2.5, 2.0)],
                         scans)
    assert [a.axis for a in first] == ["clock_slew"] and first[0].scan_error_ps > first[0].other_error_ps
    # the data scan bends most in its last interval, so a miss there grows the data axis
    last, _stuck = plan(grid, [closure.Miss("slope", "setup_rising", "fall_constraint", 1.0, 0.9, 2.5, 2.0)], scans)
    assert [a.axis for a in last] == ["data_slew"] and last[0].scan_error_ps > last[0].other_error_ps


def test_a_tie_grows_both_axes(job):
    write_scan(job["scans"], "clock_slew", 0.3, 0.0)
    write_scan(job["scans"], "data_slew", 0.9, 0.0)
    summary(job, [miss(1.0, 0.9)])
    added, _without, why = run(job)
    assert why is None and {a.axis for a in added} == {"clock_slew", "data_slew"}


def test_a_third_round_does_not_run(job):
    summary(job, [miss(0.055, 0.155)])
    for number in (1, 2):
        added, _without, why = run(job)
        assert why is None and added
        summary(job, [miss(0.055 if number == 1 else 0.035, 0.155)])
    before = job["grids"].read_text()
    added, _without, why = run(job)
    assert added == [] and "2 rounds ran already" in why
    assert job["grids"].read_text() == before


def test_a_point_without_a_value_never_grows_the_grid(job):
    summary(job, [miss(0.055, 0.155, measured=math.inf)])
    before = job["grids"].read_text()
    added, without, why = run(job)
    assert added == [] and [(m.clock, m.data) for m in without] == [(0.055, 0.155)]
    assert why == "no table missed between grid points"
    assert job["grids"].read_text() == before


def test_no_room_in_the_budget_runs_no_round(job):
    summary(job, [miss(0.055, 0.155)])
    added, _without, why = run(job, spent=140.0, last=40.01)
    assert added == [] and why.startswith("no room")
    assert run(job, spent=140.0, last=40.0)[2] is None


@pytest.mark.parametrize("spent, last", [(None, 10.0), (10.0, float("nan")), (-1.0, 10.0), (10.0, 0.0)])
def test_garbled_core_time_fails(spent, last):
    with pytest.raises(ClosureError):
        room(spent, last)


def test_a_miss_that_names_no_point_fails(job):
    broken = miss(0.055, 0.155)
    broken["item"] = "dfrtp_4 setup_rising fall_constraint somewhere"
    summary(job, [broken])
    with pytest.raises(ClosureError, match="names no point"):
        run(job)


def test_a_check_point_on_a_grid_point_fails(job):
    summary(job, [miss(0.1, 0.155)])
    with pytest.raises(ClosureError, match="in no interval"):
        run(job)


def test_no_summary_fails(job):
    with pytest.raises(ClosureError, match="no verify summary"):
        run(job)


# a cell split at a middle slew has no scanned slew left inside on that axis, so only the other axis grows
def test_an_interval_without_a_scanned_slew_inside_grows_the_other_axis(job):
    grids = job["grids"]
    grids.write_text(grids.read_text().replace(f"clock_slew = {CLOCK}", "clock_slew = [0.01, 0.02, 0.1, 0.5, 1.5]"))
    summary(job, [miss(0.015, 0.155)])
    added, _without, why = run(job)
    assert why is None and [(a.axis, a.slew) for a in added] == [("data_slew", 0.18)]


def test_a_cell_with_no_scanned_slew_left_on_either_axis_is_not_closed(job):
    grids = job["grids"]
    text = grids.read_text().replace(f"clock_slew = {CLOCK}", "clock_slew = [0.01, 0.02, 0.1, 0.5, 1.5]")
    grids.write_text(text.replace(f"data_slew = {DATA}", "data_slew = [0.01, 0.02, 0.3, 1.5]"))
    summary(job, [miss(0.015, 0.015)])
    before = grids.read_text()
    added, without, why = run(job)
    assert added == [] and [(m.clock, m.data) for m in without] == [(0.015, 0.015)]
    assert why == "no missed cell has a scanned slew left inside it"
    assert grids.read_text() == before
    assert not closure.record_path(job["build"], CELL, "cabin", "extracted").exists()
