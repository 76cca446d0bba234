# -----------------------------------------------------------------------------
# vodrift/interpolate.py : Liberty table lookup
# -----------------------------------------------------------------------------

from __future__ import annotations

import bisect
import math
from typing import Sequence


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def _number(value, where: str) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{where}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{where}: non-finite value {value!r}")
    return number


def _axis(index: Sequence[float], name: str) -> list[float]:
    try:
        axis = [_number(value, name) for value in index]
    except TypeError:
        raise ValueError(f"{name}: {index!r} is not a list") from None
    if not axis:
        raise ValueError(f"{name}: empty")
    for lower, upper in zip(axis, axis[1:]):
        if not upper > lower:
            raise ValueError(f"{name}: not strictly increasing at {lower!r}, {upper!r}")
    return axis


def _row(values, length: int, where: str) -> list[float]:
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise ValueError(f"{where}: {values!r} is not a list")
    if len(values) != length:
        raise ValueError(f"{where}: {len(values)} values for an index of {length}")
    return [_number(value, where) for value in values]


def _table(index_1, index_2, values):
    axis_1 = _axis(index_1, "index_1")
    axis_2 = _axis(index_2, "index_2")
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise ValueError(f"values: {values!r} is not a list of rows")
    if len(values) != len(axis_1):
        raise ValueError(f"values: {len(values)} rows for index_1 of {len(axis_1)}")
    return axis_1, axis_2, [_row(row, len(axis_2), f"values row {i}") for i, row in enumerate(values)]


# -----------------------------------------------------------------------------
# Lookup
# -----------------------------------------------------------------------------

def _interval(axis: list[float], value: float) -> tuple[int, float]:
    """Lower grid point and fraction, clamped to the outermost interval."""
    position = bisect.bisect_right(axis, value) - 1
    position = min(max(position, 0), len(axis) - 2)
    lower, upper = axis[position], axis[position + 1]
    return position, (value - lower) / (upper - lower)


def _linear(axis: list[float], values: list[float], value: float) -> float:
    # A one-point axis holds the table constant along it, as OpenSTA does
    if len(axis) == 1:
        return values[0]
    position, fraction = _interval(axis, value)
    return (1.0 - fraction) * values[position] + fraction * values[position + 1]


def lookup_1d(index: Sequence[float], values: Sequence[float], x: float) -> float:
    """Piecewise linear value at x, extrapolated from the end intervals."""
    axis = _axis(index, "index_1")
    table = _row(values, len(axis), "values")
    return _linear(axis, table, _number(x, "x"))


def lookup_2d(index_1: Sequence[float], index_2: Sequence[float],
              values: Sequence[Sequence[float]], x: float, y: float) -> float:
    """Bilinear value at (x, y), with values[i][j] at (index_1[i], index_2[j])."""
    axis_1, axis_2, table = _table(index_1, index_2, values)
    x = _number(x, "x")
    y = _number(y, "y")

    # Degenerate axes
    if len(axis_1) == 1:
        return _linear(axis_2, table[0], y)
    if len(axis_2) == 1:
        return _linear(axis_1, [row[0] for row in table], x)

    i, dx = _interval(axis_1, x)
    j, dy = _interval(axis_2, y)
    return ((1.0 - dx) * (1.0 - dy) * table[i][j]
            + dx * (1.0 - dy) * table[i + 1][j]
            + (1.0 - dx) * dy * table[i][j + 1]
            + dx * dy * table[i + 1][j + 1])


# -----------------------------------------------------------------------------
# Natural cubic spline
# -----------------------------------------------------------------------------

def _curvatures(axis: list[float], values: list[float]) -> list[float]:
    """Second derivatives at the knots, zero at both ends."""
    count = len(axis)
    curvature = [0.0] * count
    if count < 3:
        return curvature
    steps = [upper - lower for lower, upper in zip(axis, axis[1:])]
    slopes = [(values[k + 1] - values[k]) / steps[k] for k in range(count - 1)]

    # Tridiagonal system of the inner knots, by forward sweep and back substitution
    diagonal, right = [], []
    for k in range(1, count - 1):
        main = 2.0 * (steps[k - 1] + steps[k])
        rhs = 6.0 * (slopes[k] - slopes[k - 1])
        if diagonal:
            factor = steps[k - 1] / diagonal[-1]
            main -= factor * steps[k - 1]
            rhs -= factor * right[-1]
        diagonal.append(main)
        right.append(rhs)
    for k in range(count - 2, 0, -1):
        following = curvature[k + 1] * steps[k] if k < count - 2 else 0.0
        curvature[k] = (right[k - 1] - following) / diagonal[k - 1]
    return curvature


def _spline(axis: list[float], values: list[float], value: float) -> float:
    if len(axis) < 2:
        raise ValueError("a spline needs at least two grid points")
    if not axis[0] <= value <= axis[-1]:
        raise ValueError(f"{value!r} lies outside the grid {axis[0]!r} to {axis[-1]!r}")
    return _piece(axis, values, value)


def _piece(axis: list[float], values: list[float], value: float) -> float:
    """Cubic of the interval that holds value, the end interval's carried on beyond the grid."""
    curvature = _curvatures(axis, values)
    k = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    step = axis[k + 1] - axis[k]
    left, right = axis[k + 1] - value, value - axis[k]
    return (curvature[k] * left ** 3 / (6.0 * step) + curvature[k + 1] * right ** 3 / (6.0 * step)
            + (values[k] / step - curvature[k] * step / 6.0) * left
            + (values[k + 1] / step - curvature[k + 1] * step / 6.0) * right)


def spline_1d(index: Sequence[float], values: Sequence[float], x: float) -> float:
    """Natural cubic spline through the table at x, inside the grid only."""
    axis = _axis(index, "index_1")
    return _spline(axis, _row(values, len(axis), "values"), _number(x, "x"))


def spline_2d(index_1: Sequence[float], index_2: Sequence[float],
              values: Sequence[Sequence[float]], x: float, y: float) -> float:
    """Natural cubic spline along each axis in turn, inside the grid only."""
    axis_1, axis_2, table = _table(index_1, index_2, values)
    y = _number(y, "y")
    column = [_spline(axis_2, row, y) for row in table]
    return _spline(axis_1, column, _number(x, "x"))


def extrapolation_weights(index: Sequence[float], target: float) -> list[float]:
    """Weights on the values at index that give the natural spline's last cubic at target.

    One point gives itself and two give their straight line.
    """
    axis = _axis(index, "index")
    target = _number(target, "target")
    if len(axis) == 1:
        return [1.0]
    weights = []
    for k in range(len(axis)):
        unit = [0.0] * len(axis)
        unit[k] = 1.0
        weights.append(_piece(axis, unit, target))
    return weights
