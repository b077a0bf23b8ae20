from pathlib import Path

import numpy as np
import pytest

from olflopwindow.tables import Grid, GridError, check_cells, check_points, interpolate, load_grid

CASES = Path(__file__).parent / "cases"
FLOP = "sky130_fd_sc_hd__dfrtp_4"

INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [1.0, 3.0, 6.0, 10.0]


def truth(x, y):
    return x * x + x * y + 2 * y * y + x


VALUES = [[truth(x, y) for y in INDEX_2] for x in INDEX_1]


def lookup(x, y):
    return interpolate(INDEX_1, INDEX_2, VALUES, x, y)


# table contents
def test_table_corners_differ():
    assert VALUES == [[5, 23, 80, 212], [10, 30, 90, 226], [26, 50, 116, 260]]
    assert len({value for row in VALUES for value in row}) == 12


@pytest.mark.parametrize("i", range(3))
@pytest.mark.parametrize("j", range(4))
def test_on_grid_points(i, j):
    assert lookup(INDEX_1[i], INDEX_2[j]) == pytest.approx(VALUES[i][j], abs=1e-12)


def test_off_grid_both_axes():
    # cell x 2..4, y 3..6, u = 0.25, v = 1/3
    expected = 0.75 * (2 / 3) * 30 + 0.25 * (2 / 3) * 50 + 0.75 * (1 / 3) * 90 + 0.25 * (1 / 3) * 116
    assert expected == pytest.approx(55.5)
    assert lookup(2.5, 4.0) == pytest.approx(55.5, abs=1e-9)

    # bilinear is not the truth here
    assert truth(2.5, 4.0) == 50.75


def test_first_interval_both_axes():
    # cell x 1..2, y 1..3, u = 0.5, v = 0.25
    expected = 0.5 * 0.75 * 5 + 0.5 * 0.75 * 10 + 0.5 * 0.25 * 23 + 0.5 * 0.25 * 30
    assert lookup(1.5, 1.5) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(12.25)


def test_last_interval_both_axes():
    # cell x 2..4, y 6..10, u = 0.75, v = 0.5
    expected = 0.25 * 0.5 * 90 + 0.75 * 0.5 * 116 + 0.25 * 0.5 * 226 + 0.75 * 0.5 * 260
    assert expected == pytest.approx(180.5)
    assert lookup(3.5, 8.0) == pytest.approx(180.5, abs=1e-9)
    assert truth(3.5, 8.0) != pytest.approx(180.5)


def test_extrapolates_below_first_point():
    # first cell x 1..2, y 1..3, u = -0.5, v = -0.5
    expected = 1.5 * 1.5 * 5 + (-0.5) * 1.5 * 10 + 1.5 * (-0.5) * 23 + (-0.5) * (-0.5) * 30
    assert expected == pytest.approx(-6.0)
    assert lookup(0.5, 0.0) == pytest.approx(-6.0, abs=1e-9)


def test_extrapolates_beyond_last_point():
    # last cell x 2..4, y 6..10, u = 1.5, v = 1.5
    expected = (-0.5) * (-0.5) * 90 + 1.5 * (-0.5) * 116 + (-0.5) * 1.5 * 226 + 1.5 * 1.5 * 260
    assert expected == pytest.approx(351.0)
    assert lookup(5.0, 12.0) == pytest.approx(351.0, abs=1e-9)


def test_extrapolates_one_axis_only():
    # x inside 1..2 at u = 0.5, y beyond the last point at v = 1.25 of 6..10
    expected = 0.5 * (-0.25) * 80 + 0.5 * (-0.25) * 90 + 0.5 * 1.25 * 212 + 0.5 * 1.25 * 226
    assert lookup(1.5, 11.0) == pytest.approx(expected, abs=1e-9)


def test_mismatched_shape_raises():
    with pytest.raises(ValueError):
        interpolate(INDEX_1, INDEX_2, np.array(VALUES).T, 2.0, 3.0)
    with pytest.raises(ValueError):
        interpolate(INDEX_1, INDEX_2[:3], VALUES, 2.0, 3.0)


# check cells and points off the grid
CLOCK = [0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5]
DATA = [0.01, 0.06, 0.18, 0.3, 0.5, 1.0, 1.5]


def covers(index_1, index_2, cells):
    rows, columns = len(index_1) - 1, len(index_2) - 1
    corners = {(0, 0), (0, columns - 1), (rows - 1, 0), (rows - 1, columns - 1)}
    return (corners <= set(cells) and {i for i, _ in cells} == set(range(rows))
            and {j for _, j in cells} == set(range(columns)))


@pytest.mark.parametrize("index_1, index_2, count", [
    (CLOCK, DATA, 10),
    ([0.01, 1.5], [0.01, 1.5], 1),
    (CLOCK[:3], CLOCK, 10),
    (CLOCK, CLOCK[:3], 10),
    (DATA, CLOCK, 10),
    ([0.01, 0.5, 1.5], [0.01, 1.5], 2),
])
def test_cells_cover_every_interval_and_the_corners(index_1, index_2, count):
    cells = check_cells(index_1, index_2)
    assert cells == sorted(set(cells))
    assert len(cells) == count
    assert covers(index_1, index_2, cells)


def test_cells_of_the_sample_grid():
    # the inner intervals pair in order, and the two clock intervals left take the middle data interval
    assert check_cells(CLOCK, DATA) == [(0, 0), (0, 5), (1, 1), (2, 2), (3, 3), (4, 4), (5, 2), (6, 2),
                                        (7, 0), (7, 5)]


def test_cells_unequal_axes_in_both_orders():
    # 2 clock intervals and 8 data intervals: the six inner data intervals go with clock interval 0
    assert check_cells(CLOCK[:3], CLOCK) == [(0, j) for j in range(8)] + [(1, 0), (1, 7)]
    assert check_cells(CLOCK, CLOCK[:3]) == [(0, 0), (0, 1)] + [(i, 0) for i in range(1, 8)] + [(7, 1)]


def test_points_are_arithmetic_middles():
    points = check_points(CLOCK, DATA)
    assert points[0] == (0.02, 0.035)
    assert points[-1] == (1.25, 1.25)
    # 0.01 to 0.18 ns would be 0.042 ns at its geometric middle
    assert check_points([0.01, 0.18], [0.01, 0.18]) == [(0.095, 0.095)]
    for (x, y), (i, j) in zip(points, check_cells(CLOCK, DATA)):
        assert x == pytest.approx((CLOCK[i] + CLOCK[i + 1]) / 2, abs=1e-6)
        assert y == pytest.approx((DATA[j] + DATA[j + 1]) / 2, abs=1e-6)


def test_points_are_rounded_to_six_digits():
    assert check_points([0.0005, 0.00160702], [0.01, 0.0230506]) == [(0.001054, 0.016525)]


@pytest.mark.parametrize("index_1, index_2, named", [
    ([0.01], DATA, "index_1"),
    (CLOCK, [0.5], "index_2"),
    ([], DATA, "index_1"),
    ([0.01, 0.3, 0.1], DATA, "index_1"),
    (CLOCK, [0.01, 0.06, 0.06, 1.5], "index_2"),
    (CLOCK, [0.01, float("nan"), 1.5], "index_2"),
    (["0.01", "fast"], DATA, "index_1"),
    (None, DATA, "index_1"),
])
def test_bad_axis_fails(index_1, index_2, named):
    with pytest.raises(GridError, match=named):
        check_cells(index_1, index_2)
    with pytest.raises(GridError, match=named):
        check_points(index_1, index_2)


# grids file
def test_good_grid_loads():
    grid = load_grid(FLOP, "cabin", CASES / "grids_good.toml")
    assert isinstance(grid, Grid)
    assert grid.clock == (0.01, 0.05, 0.2, 0.6, 1.5)
    assert grid.data == (0.01, 0.05, 0.2, 0.6, 1.5)
    assert grid.slew == (0.01, 0.05, 0.2, 0.6, 1.5)
    assert grid.load == (0.0005, 0.002, 0.01, 0.05, 0.2)


def test_missing_grid_file_raises(tmp_path):
    with pytest.raises(GridError):
        load_grid(FLOP, "cabin", tmp_path / "grids.toml")


def test_missing_use_raises():
    with pytest.raises(GridError, match="igloo"):
        load_grid(FLOP, "igloo", CASES / "grids_good.toml")


@pytest.mark.parametrize("name", [
    "grids_garbled.toml",
    "grids_missing_key.toml",
    "grids_not_increasing.toml",
    "grids_single_point.toml",
])
def test_bad_grid_raises(name):
    with pytest.raises(GridError):
        load_grid(FLOP, "cabin", CASES / name)


def test_missing_key_is_named():
    with pytest.raises(GridError, match="load"):
        load_grid(FLOP, "cabin", CASES / "grids_missing_key.toml")
