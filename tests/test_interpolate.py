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
