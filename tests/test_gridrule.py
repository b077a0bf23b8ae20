import json
import math
from pathlib import Path

import pytest

from olflopwindow.cells import CELLS
from olflopwindow.gridrule import (BASE_SLEWS, MIDDLE_SLEWS, RuleError, best_pair, both_ends, choose, interval_errors,
                                   judge, judge_files, main, read_scan, table_errors, tolerated)

SLEWS = [0.01, 0.1, 0.5, 1.5]
SCANNED = sorted(BASE_SLEWS + MIDDLE_SLEWS)
TABLES = [(case, method) for case in ("DR-QR", "DR-QF", "DF-QR", "DF-QF") for method in ("passfail", "slope")]
WHOLE = [0.01, 1.5]


def scan(value, slews=SCANNED, tables=TABLES):
    """Made-up ends of a scan at 19 slews, value(slew, end, table) in ps."""
    return {end: {table: {slew: value(slew, end, table) for slew in slews} for table in tables} for end in (0.01, 1.5)}


def flat(level):
    return scan(lambda slew, end, table: level)


def kink(level, at, ps_per_ns):
    """Flat up to one slew, then a ramp, so that only an axis with that slew fits it exactly."""
    return scan(lambda slew, end, table: level + ps_per_ns * max(0.0, slew - at))


def bump(level, ps, at=0.02, table=None, end=None):
    """Flat with one value moved, which every axis of base slews leaves inside an interval."""
    def value(slew, scan_end, scan_table):
        hit = slew == at and table in (None, scan_table) and end in (None, scan_end)
        return level + (ps if hit else 0.0)
    return scan(value)


def kink_error(ps_per_ns, at=0.3):
    """The straight line's error from 0.01 to 1.5 ns at a kink."""
    return ps_per_ns * (1.5 - at) * (at - 0.01) / 1.49


# each axis holds alone at its two ends and the pair misses
@pytest.mark.parametrize("clock_larger", [True, False])
def test_axes_that_hold_alone_miss_together(clock_larger):
    large, small = kink(10.0, 0.3, 6.0), kink(10.0, 0.3, 3.0)
    clock, data = (large, small) if clock_larger else (small, large)

    assert judge(clock, flat(10.0), WHOLE, WHOLE)[0] <= 1.0
    assert judge(flat(10.0), data, WHOLE, WHOLE)[0] <= 1.0
    share, where = judge(clock, data, WHOLE, WHOLE)
    assert share == pytest.approx((kink_error(6.0) + kink_error(3.0)) / 2.0)
    assert share > 1.0
    assert where.clock == where.data == (0.01, 1.5)
    assert where.clock_worst.slew == where.data_worst.slew == 0.3


# Both scans bend at 0.3 ns, so 3 x 2 and 2 x 3 points are the fewest that hold. The axis with the larger
# error takes 0.3 ns, because that leaves the smaller sum, whichever of the two comes first.
@pytest.mark.parametrize("clock_larger", [True, False])
def test_least_share_among_pairs_of_equal_points(clock_larger):
    large, small = kink(10.0, 0.3, 6.0), kink(10.0, 0.3, 3.0)
    clock, data = (large, small) if clock_larger else (small, large)
    clock_axis, data_axis, share, _where = best_pair(clock, data)
    if clock_larger:
        assert (clock_axis, data_axis) == ([0.01, 0.3, 1.5], WHOLE)
    else:
        assert (clock_axis, data_axis) == (WHOLE, [0.01, 0.3, 1.5])
    assert share == pytest.approx(kink_error(3.0) / 2.0)


# A bump at 0.02 ns is the whole error of the interval 0.01 to 1.5 ns, and the measured value there is
# level + bump. 5% branch: 3 + 2.10 ps against 5% of 102.10 ps holds, 3 + 2.11 ps against 5% of 102.11 ps
# does not, and with the clock value at 97 ps the smaller is the clock's. 2 ps branch at 10 ps.
@pytest.mark.parametrize("level, clock_ps, data_ps, bound, holds", [
    (100.0, 3.0, 2.10, 0.05 * 102.10, True),
    (100.0, 3.0, 2.11, 0.05 * 102.11, False),
    (100.0, -3.0, 1.84, 0.05 * 97.0, True),
    (100.0, -3.0, 1.86, 0.05 * 97.0, False),
    (-100.0, 3.0, 1.84, 0.05 * 97.0, True),
    (-100.0, 3.0, 1.86, 0.05 * 97.0, False),
    (10.0, 1.2, 0.79, 2.0, True),
    (10.0, 1.2, 0.81, 2.0, False),
    (10.0, 0.81, 1.2, 2.0, False),
])
def test_sum_just_under_and_past_the_bound(level, clock_ps, data_ps, bound, holds):
    share, where = judge(bump(level, clock_ps), bump(level, data_ps), WHOLE, WHOLE)
    assert where.bound == pytest.approx(bound)
    assert share == pytest.approx((abs(clock_ps) + abs(data_ps)) / bound)
    assert (share <= 1.0) is holds


@pytest.mark.parametrize("on_clock", [True, False])
def test_interval_without_a_scanned_slew_fails(on_clock):
    bare = [0.01, 0.02, 0.03, 1.5]
    share, where = judge(flat(50.0), flat(50.0), *((bare, WHOLE) if on_clock else (WHOLE, bare)))
    assert math.isinf(share)
    assert (where.clock if on_clock else where.data) == (0.01, 0.02)
    errors = interval_errors(flat(50.0), bare)
    assert [math.isinf(worst.error) for worst in errors] == [True, True, False]
    assert errors[0].slew is None and errors[2].error == 0.0


@pytest.mark.parametrize("slews, named", [
    (list(BASE_SLEWS), "middle slew 0.02 ns"),
    ([slew for slew in SCANNED if slew != 0.875], "middle slew 0.875 ns"),
    ([slew for slew in SCANNED if slew not in (0.75, 1.25)], "base slew 0.75 ns"),
])
def test_scan_missing_a_slew_fails(slews, named):
    short = scan(lambda slew, end, table: 10.0, slews=slews)
    with pytest.raises(RuleError, match=named):
        best_pair(short, flat(10.0))
    with pytest.raises(RuleError, match=named):
        best_pair(flat(10.0), short)
    with pytest.raises(RuleError, match=named):
        interval_errors(short, WHOLE)


def test_slews_match_within_a_micro_ns():
    near = scan(lambda slew, end, table: 10.0, slews=[slew + 4e-7 for slew in SCANNED])
    assert best_pair(near, flat(10.0))[:2] == (WHOLE, WHOLE)


def test_fewest_points_win_over_a_smaller_share():
    clock = kink(10.0, 0.3, 7.0)
    assert judge(clock, flat(10.0), [0.01, 0.3, 1.5], WHOLE)[0] == pytest.approx(0.0, abs=1e-9)
    clock_axis, data_axis, share, where = best_pair(clock, flat(10.0))
    assert (clock_axis, data_axis) == (WHOLE, WHOLE)
    assert share == pytest.approx(kink_error(7.0) / 2.0)
    assert where.clock_worst.slew == 0.3


# A bump at 0.02 ns lies between neighbouring base slews, so no axis of base slews can take it. The grid of
# every base slew misses there too, and the rule judges such a cell against that grid's share.
def test_a_cell_that_every_base_slew_misses_is_judged_against_that_grid():
    clock, data = bump(10.0, 1.5), bump(10.0, 1.5)
    assert judge(clock, data, BASE_SLEWS, BASE_SLEWS)[0] == pytest.approx(1.5)
    assert judge(clock, data, BASE_SLEWS, BASE_SLEWS, tolerate=True)[0] == pytest.approx(1.0)
    clock_axis, data_axis, share, _where = best_pair(clock, data)
    assert (clock_axis, data_axis, share) == (WHOLE, WHOLE, pytest.approx(1.0))
    cells = tolerated(clock, data, WHOLE, WHOLE)
    assert len(cells) == len(TABLES) and all(cell[-1] == pytest.approx(1.5) for cell in cells)


# a bend at 0.3 ns (2.8 ps off the line from 0.01 to 1.5 ns) that a coarser axis leaves inside a cell still
# counts, beside the tolerated cell of a 1.5 ps bump
@pytest.mark.parametrize("bend_on_clock", [True, False])
def test_a_tolerated_cell_does_not_excuse_a_coarser_one(bend_on_clock):
    tolerated_bump = bump(10.0, 1.5)
    bent = scan(lambda slew, end, table: 10.0 + 1.5 * (slew == 0.02) + 12.0 * max(0.0, slew - 0.3))
    clock, data = (bent, tolerated_bump) if bend_on_clock else (tolerated_bump, bent)
    clock_axis, data_axis, share, _where = best_pair(clock, data)
    assert share <= 1.0
    assert len(clock_axis if bend_on_clock else data_axis) == 3
    assert (data_axis if bend_on_clock else clock_axis) == WHOLE
    assert judge(clock, data, WHOLE, WHOLE, tolerate=True)[0] > 1.0


# the worst of an interval is the larger over the tables and over both ends of the other slew
@pytest.mark.parametrize("larger", [(("DR-QR", "passfail"), 0.01), (("DF-QF", "slope"), 1.5)])
def test_interval_worst_is_the_larger_in_either_order(larger):
    smaller = (("DF-QF", "slope"), 1.5) if larger[0][0] == "DR-QR" else (("DR-QR", "passfail"), 0.01)

    def value(slew, end, table):
        if slew != 0.045:
            return 40.0
        return 40.0 + {larger: 3.0, smaller: 1.0}.get((table, end), 0.0)

    worst = interval_errors(scan(value), [0.01, 0.1, 1.5])
    assert [round(found.error, 9) for found in worst] == [3.0, 0.0]
    assert (worst[0].case, worst[0].method) == larger[0]
    assert (worst[0].end, worst[0].slew, worst[0].measured) == (larger[1], 0.045, 43.0)
    per_table = table_errors(scan(value), [0.01, 0.1, 1.5])
    assert per_table[smaller[0]][0].error == pytest.approx(1.0)
    assert per_table[("DR-QF", "slope")][0].error == 0.0


def test_axis_point_not_scanned_fails():
    with pytest.raises(RuleError, match="no slew at the axis point 0.2 ns"):
        interval_errors(flat(10.0), [0.01, 0.2, 1.5])
    with pytest.raises(RuleError, match="does not run from 0.01 to 1.5"):
        interval_errors(flat(10.0), [0.01, 1.0])


def test_scans_of_other_tables_fail():
    fewer = scan(lambda slew, end, table: 10.0, tables=TABLES[:-1])
    with pytest.raises(RuleError, match="DF-QF slope is in one scan and not the other"):
        best_pair(flat(10.0), fewer)
    one_sided = flat(10.0)
    del one_sided[1.5][("DR-QF", "slope")]
    with pytest.raises(RuleError, match="DR-QF slope is not scanned at both ends"):
        judge(one_sided, flat(10.0), WHOLE, WHOLE)


def write_scan(path, ends, axis):
    other = "data_slew" if axis == "clock_slew" else "clock_slew"
    rows = []
    for end, series in ends.items():
        cases = sorted({case for case, _method in series})
        for case in cases:
            for slew in sorted(series[(case, "passfail")]):
                rows.append({"case": case, axis: slew, other: end, "passfail": series[(case, "passfail")][slew],
                             "slope": series[(case, "slope")][slew], "slope_error": None})
    path.write_text(json.dumps({"axis": axis, "fixed": [0.01, 1.5], "rows": rows}))
    return path


def test_choose_and_the_command_on_scan_files(tmp_path, capsys):
    cell = "sky130_fd_sc_hd__dfxtp_1"
    clock = write_scan(tmp_path / f"{cell}.cabin.clock_slew.json", kink(10.0, 0.3, 6.0), "clock_slew")
    data = write_scan(tmp_path / f"{cell}.cabin.data_slew.json", kink(10.0, 0.3, 3.0), "data_slew")
    assert choose(clock, data)[:2] == ([0.01, 0.3, 1.5], WHOLE)
    with pytest.raises(RuleError, match="a scan along clock_slew, where one along data_slew"):
        choose(clock, clock)

    assert main([cell, "cabin", "--scans", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "clock slew  0.01, 0.3, 1.5 ns (3)" in printed and "points      6" in printed

    assert main([cell, "cabin", "--scans", str(tmp_path), "--axes", "0.01,1.5", "0.01,1.5"]) == 4
    assert "misses" in capsys.readouterr().out
    assert judge_files(clock, data, [0.01, 0.3, 1.5], WHOLE)[0] == pytest.approx(kink_error(3.0) / 2.0)

    assert main([cell, "underhood", "--scans", str(tmp_path)]) == 1
    assert len(capsys.readouterr().err.strip().splitlines()) == 1
    assert main([cell, "cabin", "--scans", str(tmp_path), "--axes", "0.01,x", "0.01,1.5"]) == 1


def scan_file(tmp_path, ends, axis="data_slew"):
    other = "clock_slew" if axis == "data_slew" else "data_slew"
    rows = [{"case": "DR-QR", axis: x, other: end, "passfail": 50.0 + x, "slope": 80.0 + x, "slope_error": None}
            for end in ends for x in SLEWS]
    path = tmp_path / "scan.json"
    path.write_text(json.dumps({"axis": axis, "fixed": list(ends), "rows": rows}))
    return path


def test_scan_file_with_both_ends_gives_both_series(tmp_path):
    ends = read_scan(scan_file(tmp_path, [1.5, 0.01]))
    near, far = both_ends(ends, [0.01, 0.3, 1.5])
    assert sorted(ends) == [0.01, 1.5]
    assert near[("DR-QR", "slope")][0.5] == far[("DR-QR", "slope")][0.5] == 80.5


@pytest.mark.parametrize("present", [[0.01], [1.5], [0.01, 1.0]])
def test_scan_file_missing_one_end_fails(tmp_path, present):
    with pytest.raises(RuleError, match="no rows with the other slew at"):
        both_ends(read_scan(scan_file(tmp_path, present)), [0.01, 0.3, 1.5])


def test_scan_row_without_its_other_slew_fails(tmp_path):
    path = tmp_path / "scan.json"
    path.write_text(json.dumps({"axis": "data_slew", "rows": [{"case": "DR-QR", "data_slew": 0.1, "passfail": 1.0,
                                                                "slope": 2.0}]}))
    with pytest.raises(RuleError, match="both slews"):
        read_scan(path)


def test_scan_with_a_blank_value_fails(tmp_path):
    rows = [{"case": "DR-QR", "clock_slew": x, "data_slew": 0.01, "passfail": 50.0, "slope": None if x == 0.1 else 80.0,
             "slope_error": None} for x in SLEWS]
    path = tmp_path / "scan.json"
    path.write_text(json.dumps({"axis": "clock_slew", "rows": rows}))
    with pytest.raises(RuleError, match="no slope value"):
        read_scan(path)


def test_scan_with_a_value_that_is_not_finite_fails(tmp_path):
    path = scan_file(tmp_path, [0.01, 1.5])
    path.write_text(path.read_text().replace("80.5", "NaN"))
    with pytest.raises(RuleError, match="not finite"):
        read_scan(path)


def test_garbled_or_missing_scan_fails(tmp_path):
    path = tmp_path / "scan.json"
    path.write_text("{not json")
    with pytest.raises(RuleError):
        read_scan(path)
    with pytest.raises(RuleError):
        read_scan(tmp_path / "absent.json")


# Every built cell, so that a cell added later needs its scans. The rule's own pair must hold and lie
# within the committed axes, which a closure round of the main job may only have grown by scanned slews.
@pytest.mark.parametrize("cell", [cell.name for cell in CELLS.values() if cell.built])
@pytest.mark.parametrize("use", ["cabin", "underhood"])
def test_committed_grids_hold_on_their_scans(cell, use):
    from olflopwindow.tables import load_grid
    grid = load_grid(cell, use)
    scans = Path(__file__).parent.parent / "reports" / "scans"
    clock, data, share, where = choose(scans / f"{cell}.{use}.clock_slew.json", scans / f"{cell}.{use}.data_slew.json")
    assert share <= 1.0, where
    assert set(clock) <= set(grid.clock) and set(data) <= set(grid.data)
    scanned = [round(x, 6) for x in BASE_SLEWS + MIDDLE_SLEWS]
    assert all(round(x, 6) in scanned for x in list(grid.clock) + list(grid.data))
