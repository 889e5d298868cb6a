# ------------------------------------------------------------------------------
# test_tables.py  NLDM lookup, extrapolation and table shape
# ------------------------------------------------------------------------------
import pytest

from isowave.liberty.tables import interpolate

SLEWS = [1e-11, 3e-11, 1e-10, 4e-10]
LOADS = [1e-15, 5e-15, 2e-14]


def bilinear(x, y):
    # Every coefficient differs, so each corner of each cell holds its own value.
    return 2e-11 + 0.35 * x + 1.7e3 * y + 4.1e12 * x * y


def plane_table():
    return [[bilinear(x, y) for y in LOADS] for x in SLEWS]


# ------------------------------------------------------------------------------
# Bilinear surface
# ------------------------------------------------------------------------------

def test_corners_all_differ():
    values = [value for row in plane_table() for value in row]
    assert len(set(values)) == len(values)


@pytest.mark.parametrize("x, y", [(x, y) for x in SLEWS for y in LOADS])
def test_exact_on_grid_points(x, y):
    assert interpolate(SLEWS, LOADS, plane_table(), x, y) == pytest.approx(bilinear(x, y), rel=1e-12, abs=0)


@pytest.mark.parametrize("x, y", [
    (2e-11, 3e-15),             # first cell, off both axes
    (5e-11, 1e-14),             # inner cell
    (2.5e-10, 1.2e-14),         # last slew interval
    (2e-11, 1.5e-14),           # last load interval
    (3.9e-10, 1.9e-14),         # last cell, near its far corner
    (1e-11, 3e-15),             # on a slew point, off the loads
    (6e-11, 2e-14),             # on the last load, off the slews
])
def test_bilinear_surface_is_reproduced(x, y):
    assert interpolate(SLEWS, LOADS, plane_table(), x, y) == pytest.approx(bilinear(x, y), rel=1e-12, abs=0)


@pytest.mark.parametrize("x, y", [
    (8e-10, 4e-14),             # past both last points
    (5e-12, 5e-16),             # below both first points
    (8e-10, 5e-16),             # past the slews, below the loads
    (5e-12, 4e-14),             # below the slews, past the loads
    (2e-10, 4e-14),             # inside the slews, past the loads
    (8e-10, 3e-15),             # past the slews, inside the loads
])
def test_bilinear_surface_is_extrapolated(x, y):
    assert interpolate(SLEWS, LOADS, plane_table(), x, y) == pytest.approx(bilinear(x, y), rel=1e-12, abs=0)


# ------------------------------------------------------------------------------
# Surface that bilinear lookup does not reproduce
# ------------------------------------------------------------------------------

INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 40.0]
VALUES = [
    [1.0, 2.0, 5.0],
    [3.0, 10.0, 7.0],
    [0.0, 6.0, 30.0],
]


def test_hand_value_in_first_cell():
    # u = v = 0.25: 0.5625 * 1 + 0.1875 * 3 + 0.1875 * 2 + 0.0625 * 10
    assert interpolate(INDEX_1, INDEX_2, VALUES, 1.25, 12.5) == pytest.approx(2.125, rel=1e-12, abs=0)


def test_hand_value_in_last_cell():
    # u = 0.5, v = 0.75: 0.125 * 10 + 0.125 * 6 + 0.375 * 7 + 0.375 * 30
    assert interpolate(INDEX_1, INDEX_2, VALUES, 3.0, 35.0) == pytest.approx(15.875, rel=1e-12, abs=0)


def test_hand_value_on_one_axis():
    # On slew point 2.0, v = 0.5 between 10 and 7
    assert interpolate(INDEX_1, INDEX_2, VALUES, 2.0, 30.0) == pytest.approx(8.5, rel=1e-12, abs=0)


def test_hand_value_past_last_points():
    # Last cell at u = 1.5, v = 1.25: 0.125 * 10 - 0.375 * 6 - 0.625 * 7 + 1.875 * 30
    assert interpolate(INDEX_1, INDEX_2, VALUES, 5.0, 45.0) == pytest.approx(50.875, rel=1e-12, abs=0)


def test_hand_value_below_first_points():
    # First cell at u = v = -0.5: 2.25 * 1 - 0.75 * 3 - 0.75 * 2 + 0.25 * 10
    assert interpolate(INDEX_1, INDEX_2, VALUES, 0.5, 5.0) == pytest.approx(1.0, rel=1e-12, abs=0)


def test_linear_beyond_one_axis():
    # Slew column at load 10: 1, 3, 0. Past 4.0 the line through (2, 3) and (4, 0) goes on.
    assert interpolate(INDEX_1, INDEX_2, VALUES, 6.0, 10.0) == pytest.approx(-3.0, abs=1e-12)
    assert interpolate(INDEX_1, INDEX_2, VALUES, 0.0, 10.0) == pytest.approx(-1.0, abs=1e-12)


@pytest.mark.parametrize("i", range(3))
@pytest.mark.parametrize("j", range(3))
def test_hand_table_on_grid_points(i, j):
    assert interpolate(INDEX_1, INDEX_2, VALUES, INDEX_1[i], INDEX_2[j]) == VALUES[i][j]


def test_just_past_last_point_uses_end_interval():
    inside = interpolate(INDEX_1, INDEX_2, VALUES, 4.0, 40.0)
    outside = interpolate(INDEX_1, INDEX_2, VALUES, 4.0 * (1 + 1e-9), 40.0)
    slope = (30.0 - 7.0) / 2.0
    assert outside - inside == pytest.approx(slope * 4.0e-9, rel=1e-4, abs=0)


# ------------------------------------------------------------------------------
# Bad tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [
    [[1.0, 2.0, 5.0], [3.0, 10.0, 7.0]],                        # a row short
    [[1.0, 2.0, 5.0], [3.0, 10.0, 7.0], [0.0, 6.0, 30.0], [1.0, 1.0, 1.0]],
    [[1.0, 2.0], [3.0, 10.0], [0.0, 6.0]],                      # a column short
    [[1.0, 2.0, 5.0], [3.0, 10.0], [0.0, 6.0, 30.0]],           # one row short
    [[1.0, 2.0, 5.0], [3.0, 10.0, 7.0, 8.0], [0.0, 6.0, 30.0]],
    [],
])
def test_shape_mismatch_raises(values):
    with pytest.raises(ValueError):
        interpolate(INDEX_1, INDEX_2, values, 1.5, 15.0)


def test_one_point_slew_axis_raises():
    with pytest.raises(ValueError):
        interpolate([1.0], INDEX_2, [[1.0, 2.0, 3.0]], 1.0, 15.0)


def test_one_point_load_axis_raises():
    with pytest.raises(ValueError):
        interpolate(INDEX_1, [10.0], [[1.0], [2.0], [3.0]], 1.5, 10.0)


# ------------------------------------------------------------------------------
# One-dimensional tables of input-pin energy
# ------------------------------------------------------------------------------

PASSIVE_INDEX = (1.0, 2.0, 4.0, 8.0)
PASSIVE_VALUES = (3.0, 5.0, 4.0, 10.0)


@pytest.mark.parametrize("x, expected", [
    (1.5, 4.0),            # first interval, off the grid
    (3.0, 4.5),            # middle interval
    (6.0, 7.0),            # last interval
    (2.0, 5.0),            # on a grid point
    (10.0, 13.0),          # beyond the last point
    (0.5, 2.0),            # below the first point
])
def test_one_dimensional_lookup(x, expected):
    from isowave.liberty.tables import interpolate_1d
    assert interpolate_1d(PASSIVE_INDEX, PASSIVE_VALUES, x) == pytest.approx(expected, rel=1e-12, abs=0)


def test_one_dimensional_lookup_with_a_short_row_fails():
    from isowave.liberty.tables import interpolate_1d
    with pytest.raises(ValueError):
        interpolate_1d(PASSIVE_INDEX, PASSIVE_VALUES[:3], 3.0)
