import json

import pytest

from olflopwindow.cells import CELLS
from olflopwindow.gridrule import RuleError, both_ends, fewest, read_scan, worst_of, worst_share

SLEWS = [0.01, 0.1, 0.5, 1.5]


def series(middle_error_ps=0.0, value_at_middle=None, cases=("DR-QR",)):
    """Straight lines in the slew, with one point (0.1 ns) moved off the line by middle_error_ps."""
    found = {}
    for case in cases:
        for method in ("passfail", "slope"):
            values = {x: 100.0 + 200.0 * x for x in SLEWS}
            if value_at_middle is not None:
                values = {x: value_at_middle + 0.0 * x for x in SLEWS}
            values[0.1] += middle_error_ps
            found[(case, method)] = values
    return found


# The line reads 120 ps at 0.1 ns and the measured value is 120 + error, so the bound of 5% of the measured
# value is met up to an error of 6 / 0.95 = 6.316 ps above the line and 6 / 1.05 = 5.714 ps below it.
@pytest.mark.parametrize("error, holds", [(6.30, True), (6.33, False), (-5.70, True), (-5.73, False)])
def test_five_percent_bound_just_past_it(error, holds):
    share, where = worst_share(series(error), [0.01, 0.5, 1.5])
    assert share == pytest.approx(abs(error) / (0.05 * (120.0 + error)))
    assert (share <= 1.0) is holds
    assert where[2] == 0.1 and where[3] == pytest.approx(120.0)


@pytest.mark.parametrize("error, holds", [(1.99, True), (2.01, False)])
def test_two_ps_floor_just_past_it(error, holds):
    share, _where = worst_share(series(error, value_at_middle=10.0), [0.01, 0.5, 1.5])
    assert (share <= 1.0) is holds


def test_worst_is_the_largest_in_either_order():
    small, large = series(3.0), series(9.0, cases=("DF-QF",))
    both = {**small, **large}
    share, where = worst_share(both, [0.01, 0.5, 1.5])
    assert where[0] == "DF-QF"
    swapped = {**series(9.0), **series(3.0, cases=("DF-QF",))}
    share_swapped, where_swapped = worst_share(swapped, [0.01, 0.5, 1.5])
    assert where_swapped[0] == "DR-QR" and share_swapped == pytest.approx(share)


def test_fewest_keeps_the_point_that_bends():
    axis, share, _where = fewest(series(20.0))
    assert axis == [0.01, 0.1, 1.5] or axis == [0.01, 0.1, 0.5, 1.5]
    assert 0.1 in axis and share <= 1.0
    assert fewest(series(0.0))[0] == [0.01, 1.5]


# a bend that only the scan at the far end of the other axis shows
@pytest.mark.parametrize("far_first", [False, True])
def test_point_that_only_the_far_end_needs(far_first):
    near, far = series(0.0), series(20.0)
    assert fewest(near)[0] == [0.01, 1.5]
    axis, share, where = fewest(*((far, near) if far_first else (near, far)))
    assert 0.1 in axis and share <= 1.0


@pytest.mark.parametrize("far_first", [False, True])
def test_worst_over_the_ends_is_the_larger_in_either_order(far_first):
    near, far = series(3.0), series(9.0)
    share, where = worst_of((far, near) if far_first else (near, far), [0.01, 0.5, 1.5])
    assert share == pytest.approx(worst_share(far, [0.01, 0.5, 1.5])[0])
    assert share > worst_share(near, [0.01, 0.5, 1.5])[0]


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


def test_axis_point_missing_from_the_scan_fails():
    with pytest.raises(RuleError, match="no value at the axis point 0.3"):
        worst_share(series(), [0.01, 0.3, 1.5])


def test_scan_with_a_blank_value_fails(tmp_path):
    rows = [{"case": "DR-QR", "clock_slew": x, "data_slew": 0.01, "passfail": 50.0, "slope": None if x == 0.1 else 80.0,
             "slope_error": None} for x in SLEWS]
    path = tmp_path / "scan.json"
    path.write_text(json.dumps({"axis": "clock_slew", "rows": rows}))
    with pytest.raises(RuleError, match="no slope value"):
        read_scan(path)


def test_garbled_or_missing_scan_fails(tmp_path):
    path = tmp_path / "scan.json"
    path.write_text("{not json")
    with pytest.raises(RuleError):
        read_scan(path)
    with pytest.raises(RuleError):
        read_scan(tmp_path / "absent.json")


# the grids of the cells whose scans are committed hold on them
# every built cell, so that a cell added later needs its scans
@pytest.mark.parametrize("cell", [cell.name for cell in CELLS.values() if cell.built])
@pytest.mark.parametrize("use", ["cabin", "underhood"])
def test_committed_grids_hold_on_their_scans(cell, use):
    from pathlib import Path

    from olflopwindow.tables import load_grid
    grid = load_grid(cell, use)
    scans = Path(__file__).parent.parent / "reports" / "scans"
    for axis, values, other in (("clock_slew", grid.clock, grid.data), ("data_slew", grid.data, grid.clock)):
        path = scans / f"{cell}.{use}.{axis}.json"
        share, where = worst_of(both_ends(read_scan(path), other, path), values)
        assert share <= 1.0, (axis, where)
