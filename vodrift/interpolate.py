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
    axis_1 = _axis(index_1, "index_1")
    axis_2 = _axis(index_2, "index_2")
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise ValueError(f"values: {values!r} is not a list of rows")
    if len(values) != len(axis_1):
        raise ValueError(f"values: {len(values)} rows for index_1 of {len(axis_1)}")
    table = [_row(row, len(axis_2), f"values row {i}") for i, row in enumerate(values)]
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
