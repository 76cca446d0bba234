# -----------------------------------------------------------------------------
# tests/test_interpolate.py : Liberty table lookup tests
# -----------------------------------------------------------------------------

import math

import pytest

from vodrift.interpolate import lookup_1d, lookup_2d

# Non-uniform grid, with corners that all differ
INDEX_1 = [0.01, 0.05, 0.2, 0.6]
INDEX_2 = [0.001, 0.004, 0.02]
VALUES  = [[1 + 2 * i + 7 * j + 0.5 * i * j for j in range(3)] for i in range(4)]


def bilinear(x1, x2, y1, y2, v11, v21, v12, v22, x, y):
    dx = (x - x1) / (x2 - x1)
    dy = (y - y1) / (y2 - y1)
    return ((1 - dx) * (1 - dy) * v11 + dx * (1 - dy) * v21
            + (1 - dx) * dy * v12 + dx * dy * v22)


# -----------------------------------------------------------------------------
# 2-D
# -----------------------------------------------------------------------------

def test_grid_values():
    assert VALUES[2][1] == 13.0
    assert VALUES[3][2] == 24.0
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert lookup_2d(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(VALUES[i][j], abs=1e-12)


def test_inner_interval():
    # dx = 0.5 and dy = 1/3 on corners 1, 3, 8, 10.5
    expected = 0.5 * (2 / 3) * 1 + 0.5 * (2 / 3) * 3 + 0.5 * (1 / 3) * 8 + 0.5 * (1 / 3) * 10.5
    assert expected == pytest.approx(53 / 12, abs=1e-12)
    assert lookup_2d(INDEX_1, INDEX_2, VALUES, 0.03, 0.002) == pytest.approx(53 / 12, abs=1e-12)


def test_last_interval_both_axes():
    # dx = 0.2 / 0.4 = 0.5 and dy = 0.006 / 0.016 = 0.375 on corners 13, 15.5, 21, 24
    expected = 0.5 * 0.625 * 13 + 0.5 * 0.625 * 15.5 + 0.5 * 0.375 * 21 + 0.5 * 0.375 * 24
    assert expected == 17.34375
    assert lookup_2d(INDEX_1, INDEX_2, VALUES, 0.4, 0.01) == pytest.approx(17.34375, abs=1e-12)


def test_last_interval_off_centre():
    x, y = 0.5, 0.015
    expected = bilinear(0.2, 0.6, 0.004, 0.02, 13, 15.5, 21, 24, x, y)
    assert lookup_2d(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected, abs=1e-12)


def test_extrapolation_high_x_low_y():
    # dx = 1.5 and dy = -1/3 on the corners of the outermost intervals 5, 7, 13, 15.5
    result = lookup_2d(INDEX_1, INDEX_2, VALUES, 0.8, 0.0)
    assert result == pytest.approx(61 / 12, abs=1e-12)
    assert result == pytest.approx(bilinear(0.2, 0.6, 0.001, 0.004, 5, 7, 13, 15.5, 0.8, 0.0),
                                   abs=1e-12)


def test_extrapolation_low_x_high_y():
    # dx = -0.25 and dy = 1.5 on corners 8, 10.5, 15, 18
    expected = 1.25 * -0.5 * 8 + -0.25 * -0.5 * 10.5 + 1.25 * 1.5 * 15 + -0.25 * 1.5 * 18
    assert expected == 17.6875
    assert lookup_2d(INDEX_1, INDEX_2, VALUES, 0.0, 0.028) == pytest.approx(17.6875, abs=1e-12)


def test_swapped_axes_are_not_transposed():
    transposed = [list(row) for row in zip(*VALUES)]
    direct = lookup_2d(INDEX_1, INDEX_2, VALUES, 0.03, 0.002)
    swapped = lookup_2d(INDEX_2, INDEX_1, transposed, 0.002, 0.03)
    assert direct == pytest.approx(swapped, abs=1e-12)


# -----------------------------------------------------------------------------
# 1-D
# -----------------------------------------------------------------------------

INDEX_1D  = [0.1, 0.3, 1.0]
VALUES_1D = [2.0, 5.0, 6.0]


@pytest.mark.parametrize("x, expected", [
    (0.2,  3.5),
    (0.65, 5.5),
    (0.3,  5.0),
    (1.0,  6.0),
    (1.5,  6.0 + 5.0 / 7.0),
    (0.0,  0.5),
])
def test_1d(x, expected):
    assert lookup_1d(INDEX_1D, VALUES_1D, x) == pytest.approx(expected, abs=1e-12)


def test_single_point_axis_is_constant():
    assert lookup_1d([0.5], [3.0], 9.0) == 3.0
    assert lookup_2d([0.5], [1.0, 3.0], [[2.0, 6.0]], 7.0, 2.0) == pytest.approx(4.0, abs=1e-12)


# -----------------------------------------------------------------------------
# Garbled tables
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("index, values", [
    ([0.1, 0.3, 1.0], [2.0, 5.0]),
    ([0.1, 0.3, 0.3], [2.0, 5.0, 6.0]),
    ([0.1, 1.0, 0.3], [2.0, 5.0, 6.0]),
    ([0.1, math.nan, 1.0], [2.0, 5.0, 6.0]),
    ([0.1, 0.3, 1.0], [2.0, math.nan, 6.0]),
    ([0.1, 0.3, 1.0], [2.0, math.inf, 6.0]),
    ([], []),
])
def test_1d_garbled(index, values):
    with pytest.raises(ValueError):
        lookup_1d(index, values, 0.2)


def test_1d_nan_point():
    with pytest.raises(ValueError):
        lookup_1d(INDEX_1D, VALUES_1D, math.nan)


def test_2d_wrong_row_count():
    with pytest.raises(ValueError):
        lookup_2d(INDEX_1, INDEX_2, VALUES[:3], 0.1, 0.01)


def test_2d_wrong_row_length():
    values = [list(row) for row in VALUES]
    values[2] = values[2][:2]
    with pytest.raises(ValueError):
        lookup_2d(INDEX_1, INDEX_2, values, 0.1, 0.01)


def test_2d_flat_values():
    with pytest.raises(ValueError):
        lookup_2d(INDEX_1, INDEX_2, [1.0] * 12, 0.1, 0.01)


def test_2d_non_increasing_index():
    with pytest.raises(ValueError):
        lookup_2d(INDEX_1, [0.001, 0.02, 0.004], VALUES, 0.1, 0.01)


def test_2d_nan_value():
    values = [list(row) for row in VALUES]
    values[1][1] = math.nan
    with pytest.raises(ValueError):
        lookup_2d(INDEX_1, INDEX_2, values, 0.1, 0.01)


def test_2d_nan_point():
    with pytest.raises(ValueError):
        lookup_2d(INDEX_1, INDEX_2, VALUES, 0.1, math.nan)


# -----------------------------------------------------------------------------
# Natural cubic spline
# -----------------------------------------------------------------------------

# Knots 0, 1, 3 give one inner curvature: 6 M1 = 6 (slope right - slope left),
# M1 = -2.5 for a = 0, 2, 1 and M1 = -1.5 for c = 1, 3, 4.  By hand, a(0.5) =
# -2.5 / 48 + 2.4167 / 2 = 37/32, a(2.6) = -0.16 / 12 + 0.7333 + 0.8 = 1.52,
# c(0.5) = -0.03125 + 0.5 + 1.625 = 2.09375 and c(2.6) = -0.008 + 0.8 + 3.2 = 3.992
KNOTS = [0.0, 1.0, 3.0]
A = [0.0, 2.0, 1.0]
C = [1.0, 3.0, 4.0]
SPLINE_VALUES = [[10 * a + c + a * c for c in C] for a in A]


def test_spline_hand_values_1d():
    from vodrift.interpolate import spline_1d
    assert spline_1d(KNOTS, A, 0.5) == pytest.approx(37 / 32, abs=1e-12)
    assert spline_1d(KNOTS, A, 2.6) == pytest.approx(1.52, abs=1e-12)
    assert spline_1d(KNOTS, C, 0.5) == pytest.approx(2.09375, abs=1e-12)
    assert spline_1d(KNOTS, C, 2.6) == pytest.approx(3.992, abs=1e-12)
    for x, value in zip(KNOTS, A):
        assert spline_1d(KNOTS, A, x) == pytest.approx(value, abs=1e-12)


def test_spline_corners_all_differ():
    corners = [SPLINE_VALUES[i][j] for i in (0, 2) for j in (0, 2)]
    assert len(set(corners)) == 4


@pytest.mark.parametrize("x, y, expected", [
    # Off the grid in both axes, the second in its last interval
    (0.5, 2.6, 10 * 37 / 32 + 3.992 + 37 / 32 * 3.992),
    # The first in its last interval
    (2.6, 0.5, 10 * 1.52 + 2.09375 + 1.52 * 2.09375),
])
def test_spline_hand_values_2d(x, y, expected):
    from vodrift.interpolate import spline_2d
    assert spline_2d(KNOTS, KNOTS, SPLINE_VALUES, x, y) == pytest.approx(expected, abs=1e-12)
    assert spline_2d(KNOTS, KNOTS, SPLINE_VALUES, x, y) != pytest.approx(
        lookup_2d(KNOTS, KNOTS, SPLINE_VALUES, x, y), abs=1e-3)


def test_spline_of_two_points_is_the_line():
    from vodrift.interpolate import spline_1d
    assert spline_1d([1.0, 3.0], [4.0, 8.0], 2.5) == pytest.approx(7.0, abs=1e-12)


def test_spline_longer_axis_against_a_cubic_free_table():
    # A straight line is its own natural spline on any grid
    from vodrift.interpolate import spline_1d
    axis = [0.01, 0.02, 0.05, 0.1, 0.3, 0.7, 1.5]
    values = [3.0 - 2.0 * x for x in axis]
    for x in (0.015, 0.4, 1.34):
        assert spline_1d(axis, values, x) == pytest.approx(3.0 - 2.0 * x, abs=1e-12)


@pytest.mark.parametrize("x", [-0.1, 3.0001])
def test_spline_refuses_points_outside_the_grid(x):
    from vodrift.interpolate import spline_1d
    with pytest.raises(ValueError, match="outside the grid"):
        spline_1d(KNOTS, A, x)


@pytest.mark.parametrize("values", [[0.0, 2.0], [0.0, "x", 1.0], [0.0, float("nan"), 1.0], "abc", None])
def test_spline_refuses_garbled_tables(values):
    from vodrift.interpolate import spline_1d
    with pytest.raises(ValueError):
        spline_1d(KNOTS, values, 0.5)


def test_spline_2d_refuses_a_missing_row():
    from vodrift.interpolate import spline_2d
    with pytest.raises(ValueError, match="rows"):
        spline_2d(KNOTS, KNOTS, SPLINE_VALUES[:2], 0.5, 0.5)


def test_spline_with_two_inner_knots():
    # Knots 0 to 3 on 0, 1, 0, 1: 4 M1 + M2 = -12 and M1 + 4 M2 = 12, so M1 = -4
    # and M2 = 4, giving 0.75, 0.5 and 0.25 at the middle of the three intervals
    from vodrift.interpolate import spline_1d
    axis, values = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.0, 1.0]
    for x, expected in ((0.5, 0.75), (1.5, 0.5), (2.5, 0.25)):
        assert spline_1d(axis, values, x) == pytest.approx(expected, abs=1e-12)


def test_extrapolation_weights_by_hand():
    # Knots 0, 1, 3 on a = 0, 2, 1 with M1 = -2.5: the last cubic at x = 4 is
    # -2.5 (3 - 4)^3 / 12 + (2 / 2 + 2.5 * 2 / 6)(3 - 4) + (1 / 2)(4 - 1)
    # = 0.208333 - 1.833333 + 1.5 = -0.125
    from vodrift.interpolate import extrapolation_weights
    weights = extrapolation_weights(KNOTS, 4.0)
    assert sum(w * v for w, v in zip(weights, A)) == pytest.approx(-0.125, abs=1e-12)
    assert sum(weights) == pytest.approx(1.0, abs=1e-12)
    assert extrapolation_weights([2.0], 5.0) == [1.0]
    assert extrapolation_weights([1.0, 2.0], 4.0) == pytest.approx([-2.0, 3.0], abs=1e-12)
