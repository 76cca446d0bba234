# -----------------------------------------------------------------------------
# vodrift/checks/unseen.py : unseen-point accuracy gate
# -----------------------------------------------------------------------------

from __future__ import annotations

import csv
import math
import numbers
from pathlib import Path
from typing import Callable, Iterable, Sequence

from vodrift.interpolate import lookup_1d, lookup_2d

# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------

DELAY_FRACTION = 0.05     # of the direct value
DELAY_FLOOR    = 2e-12    # s
CONSTRAINT_MAX = 2e-12    # s
LAST_FRACTION  = 0.8      # extra point in the last interval

DELAY_KINDS      = {"delay", "cell_rise", "cell_fall", "rise_transition", "fall_transition"}
CONSTRAINT_KINDS = {"constraint", "setup", "hold", "rise_constraint", "fall_constraint",
                    "min_pulse_width"}

TABLE_KINDS = {
    "cell_rise":       "delay",
    "cell_fall":       "delay",
    "rise_transition": "delay",
    "fall_transition": "delay",
    "rise_constraint": "constraint",
    "fall_constraint": "constraint",
}

CSV_COLUMNS = (
    "cell", "pin", "related_pin", "timing_type", "when", "table", "kind",
    "x", "y", "model_ps", "direct_ps", "error_ps", "bound_ps", "status",
)


def _finite(value) -> bool:
    return (value is not None and not isinstance(value, bool)
            and isinstance(value, numbers.Real) and math.isfinite(value))


def bound(kind: str, reference_value: float) -> float:
    """Allowed |model - direct| in seconds for one point."""
    if kind in DELAY_KINDS:
        if not _finite(reference_value):
            raise ValueError(f"reference value {reference_value!r} is not finite")
        limit = max(DELAY_FRACTION * abs(reference_value), DELAY_FLOOR)
    elif kind in CONSTRAINT_KINDS:
        limit = CONSTRAINT_MAX
    else:
        raise ValueError(f"unknown kind {kind!r}")
    return limit


# -----------------------------------------------------------------------------
# Points off the grid
# -----------------------------------------------------------------------------

def _between(lower: float, upper: float, fraction: float) -> float:
    # Geometric spacing suits the log-spaced grids, but needs both ends positive
    if lower <= 0.0 or upper <= 0.0:
        return lower + fraction * (upper - lower)
    return lower * (upper / lower) ** fraction


def unseen_points(index: Sequence[float]) -> list[float]:
    """Midpoint of every grid interval, plus a point 80% into the last one."""
    axis = [float(value) for value in index]
    if len(axis) < 2:
        raise ValueError(f"index {axis!r} has no interval")
    for lower, upper in zip(axis, axis[1:]):
        if not (math.isfinite(lower) and math.isfinite(upper) and upper > lower):
            raise ValueError(f"index {axis!r} is not finite and strictly increasing")

    points = {_between(lower, upper, 0.5) for lower, upper in zip(axis, axis[1:])}
    points.add(_between(axis[-2], axis[-1], LAST_FRACTION))
    return sorted(points)


def table_points(table: dict) -> list[tuple[float, float | None]]:
    """Unseen (x, y) points of one table, y None for a 1-D table.

    A 2-D table is also checked on its grid lines between points, where
    bilinear lookup falls back to one axis and the two axes' errors cannot
    cancel, so every pair of grid or unseen values is taken but the grid's own.
    """
    xs = unseen_points(table["index_1"])
    if table.get("index_2") is None:
        return [(x, None) for x in xs]
    ys = unseen_points(table["index_2"])
    grid_x = [float(v) for v in table["index_1"]]
    grid_y = [float(v) for v in table["index_2"]]
    points = [(x, y) for x in sorted(xs + grid_x) for y in sorted(ys + grid_y)]
    return [(x, y) for x, y in points if not (x in grid_x and y in grid_y)]


# -----------------------------------------------------------------------------
# Model rows
# -----------------------------------------------------------------------------

def _axis_scale(variable: str | None, units) -> float:
    name = variable or ""
    if name.endswith("capacitance"):
        return units.capacitive_load_unit
    if name.endswith("transition") or name.endswith("transition_time"):
        return units.time_unit
    raise ValueError(f"table variable {variable!r} has no known unit")


def row_key(row: dict) -> tuple:
    """Identity of one point, for matching direct results to model rows."""
    return (row["cell"], row["pin"], row["related_pin"], row["timing_type"],
            row.get("timing_sense"), row.get("when"), row["table"], row["x"], row["y"])


def collect_model_rows(lib_tables: Iterable[dict],
                       points_for_table: Callable[[dict], Iterable] | None,
                       units) -> list[dict]:
    """Interpolated library value at every unseen point, with direct left None.

    points_for_table takes one reader table and returns (x, y) pairs in
    library units, and defaults to table_points. Units are the reader's
    LibraryUnits. In the rows, x and y are in seconds or farads and model
    is in seconds.
    """
    points_for_table = points_for_table or table_points
    rows = []
    for table in lib_tables:
        x_scale = _axis_scale(table.get("variable_1"), units)
        two_d = table.get("index_2") is not None
        y_scale = _axis_scale(table.get("variable_2"), units) if two_d else None

        for x, y in points_for_table(table):
            if two_d:
                model = lookup_2d(table["index_1"], table["index_2"], table["values"], x, y)
            else:
                model = lookup_1d(table["index_1"], table["values"], x)
            row = {
                "cell":         table["cell"],
                "pin":          table["pin"],
                "related_pin":  table["related_pin"],
                "timing_type":  table["timing_type"],
                "timing_sense": table.get("timing_sense"),
                "when":         table.get("when"),
                "table":        table["table"],
                "kind":         TABLE_KINDS[table["table"]],
                "x":            x * x_scale,
                "y":            y * y_scale if two_d else None,
                "x_variable":   table.get("variable_1"),
                "y_variable":   table.get("variable_2") if two_d else None,
                "model":        model * units.time_unit,
                "direct":       None,
            }
            row["key"] = row_key(row)
            rows.append(row)
    return rows


def fill_direct(rows: Iterable[dict], direct_by_key: dict) -> list[dict]:
    """Copy direct values in by row key; a point without a result stays None."""
    filled = []
    for row in rows:
        row = dict(row)
        row["direct"] = direct_by_key.get(row.get("key", row_key(row)))
        filled.append(row)
    return filled


# -----------------------------------------------------------------------------
# Comparison and gate
# -----------------------------------------------------------------------------

def _table_id(row: dict) -> tuple:
    return (row["cell"], row["pin"], row["related_pin"], row["timing_type"],
            row.get("when"), row["table"])


def compare(rows: Iterable[dict]) -> tuple[list[dict], dict]:
    """Error, bound and status of every row, and the summary of the check."""
    checked = []
    worst_by_table = {}
    worst = None
    for row in rows:
        row = dict(row)
        kind = row.get("kind") or TABLE_KINDS.get(row.get("table"))
        model, direct = row.get("model"), row.get("direct")

        # A point that could not be simulated counts against the check
        if _finite(model) and _finite(direct):
            row["error"] = model - direct
            row["bound"] = bound(kind, direct)
            row["ratio"] = abs(row["error"]) / row["bound"]
            row["status"] = "miss" if abs(row["error"]) > row["bound"] else "pass"
        else:
            row["error"] = row["bound"] = row["ratio"] = None
            row["status"] = "fail"
        checked.append(row)

        # Worst rows, first one kept on a tie
        if row["ratio"] is None:
            continue
        table_id = _table_id(row)
        if table_id not in worst_by_table or row["ratio"] > worst_by_table[table_id]["ratio"]:
            worst_by_table[table_id] = row
        if worst is None or row["ratio"] > worst["ratio"]:
            worst = row

    summary = {
        "count":          len(checked),
        "misses":         sum(row["status"] == "miss" for row in checked),
        "failures":       sum(row["status"] == "fail" for row in checked),
        "worst_by_table": worst_by_table,
        "worst":          worst,
    }
    return checked, summary


def gate(summary: dict) -> int:
    """Exit code 0 only for a non-empty check without misses or failures."""
    if summary["count"] > 0 and summary["misses"] == 0 and summary["failures"] == 0:
        return 0
    return 1


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def _picoseconds(value) -> str:
    if value is None:
        return ""
    return f"{value * 1e12:.3f}"


def _si(value) -> str:
    return "" if value is None else f"{value:.6g}"


def write_csv(path, rows: Iterable[dict]) -> Path:
    """Write unseen.csv with times in ps and the x, y point in SI units."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(CSV_COLUMNS)
        for row in rows:
            writer.writerow([
                row.get("cell"), row.get("pin"), row.get("related_pin"),
                row.get("timing_type"), row.get("when") or "", row.get("table"),
                row.get("kind") or TABLE_KINDS.get(row.get("table"), ""),
                _si(row.get("x")), _si(row.get("y")),
                _picoseconds(row.get("model")), _picoseconds(row.get("direct")),
                _picoseconds(row.get("error")), _picoseconds(row.get("bound")),
                row.get("status", ""),
            ])
    return path
