# -----------------------------------------------------------------------------
# tests/test_unseen.py : unseen-point gate tests
# -----------------------------------------------------------------------------

import csv
import math

import pytest

from vodrift.checks.unseen import (
    bound,
    collect_model_rows,
    compare,
    fill_direct,
    gate,
    table_points,
    unseen_points,
    write_csv,
)
from vodrift.liberty.reader import LibraryUnits

PS = 1e-12
NS_PF = LibraryUnits(time_unit=1e-9, capacitive_load_unit=1e-12)


def row(direct_ps, error_ps, kind="delay", table="cell_rise", cell="LATCH_A", x=1.0, **extra):
    direct = None if direct_ps is None else direct_ps * PS
    model = (direct_ps + error_ps) * PS if direct_ps is not None else 100 * PS
    return {
        "cell": cell, "pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
        "when": None, "table": table, "x": x, "y": 2.0,
        "model": model, "direct": direct, "kind": kind, **extra,
    }


def status(*args, **kwargs):
    rows, _ = compare([row(*args, **kwargs)])
    return rows[0]["status"]


# -----------------------------------------------------------------------------
# Points
# -----------------------------------------------------------------------------

def test_points_three_point_index():
    # sqrt(0.01 * 0.04), sqrt(0.04 * 0.16) and 0.04 * 4 ** 0.8
    points = unseen_points([0.01, 0.04, 0.16])
    assert len(points) == 3
    assert points[0] == pytest.approx(0.02, rel=1e-12)
    assert points[1] == pytest.approx(0.08, rel=1e-12)
    assert points[2] == pytest.approx(0.12125732532083186, rel=1e-12)


def test_points_two_point_index():
    # sqrt(0.1 * 0.4) and 0.1 * 4 ** 0.8
    points = unseen_points([0.1, 0.4])
    assert points == pytest.approx([0.2, 0.30314331330207966], rel=1e-12)


def test_points_one_point_index_fails():
    with pytest.raises(ValueError, match="no interval"):
        unseen_points([0.1])


def test_points_with_zero_end():
    # First interval starts at 0, so its midpoint is arithmetic
    points = unseen_points([0.0, 0.5, 2.0])
    assert points == pytest.approx([0.25, 1.0, 1.5157165665103982], rel=1e-12)


def test_points_zero_end_in_last_interval():
    points = unseen_points([-0.2, 0.0, 0.2])
    assert points == pytest.approx([-0.1, 0.1, 0.16], rel=1e-12)


def test_points_sorted_and_unique():
    points = unseen_points([0.005, 0.01, 0.05, 0.3, 1.5])
    assert points == sorted(set(points))
    assert len(points) == 5


@pytest.mark.parametrize("index", [[0.1], [], [0.2, 0.1], [0.1, 0.1], [0.1, math.nan]])
def test_points_garbled_index(index):
    with pytest.raises(ValueError):
        unseen_points(index)


def test_table_points_2d_cross_product():
    table = {"index_1": [0.01, 0.04, 0.16], "index_2": [0.001, 0.01, 0.1]}
    points = table_points(table)

    # Three unseen and three grid values a side, less the nine grid points
    assert len(points) == 27
    for x, y in points:
        assert not (x in table["index_1"] and y in table["index_2"])
    assert max(x for x, _ in points) == pytest.approx(0.16, rel=1e-12)
    inside = [x for x, _ in points if x not in table["index_1"]]
    assert max(inside) == pytest.approx(0.12125732532083186, rel=1e-12)
    assert 0.04 < max(inside) < 0.16


def test_table_points_include_grid_lines():
    # On a grid line bilinear lookup is linear in the other axis alone
    table = {"index_1": [0.01, 0.04, 0.16], "index_2": [0.001, 0.01, 0.1]}
    points = table_points(table)
    assert any(x == 0.04 and math.isclose(y, math.sqrt(0.001 * 0.01), rel_tol=1e-9) for x, y in points)
    assert any(math.isclose(x, 0.02, rel_tol=1e-9) and y == 0.1 for x, y in points)


def test_table_points_1d():
    assert table_points({"index_1": [0.01, 0.04, 0.16], "index_2": None}) == [
        (x, None) for x in unseen_points([0.01, 0.04, 0.16])]


# -----------------------------------------------------------------------------
# Bound
# -----------------------------------------------------------------------------

def test_bound_values():
    assert bound("delay", 100 * PS) == pytest.approx(5 * PS, rel=1e-12)
    assert bound("delay", -100 * PS) == pytest.approx(5 * PS, rel=1e-12)
    assert bound("delay", 10 * PS) == pytest.approx(2 * PS, rel=1e-12)
    assert bound("cell_fall", 400 * PS) == pytest.approx(20 * PS, rel=1e-12)
    assert bound("constraint", 500 * PS) == pytest.approx(2 * PS, rel=1e-12)
    assert bound("setup", 500 * PS) == pytest.approx(2 * PS, rel=1e-12)
    assert bound("min_pulse_width", 500 * PS) == pytest.approx(2 * PS, rel=1e-12)


def test_bound_takes_no_widening():
    # A bound comes from the specification's limits alone
    with pytest.raises(TypeError):
        bound("delay", 100 * PS, 1.5)


def test_bound_unknown_kind():
    with pytest.raises(ValueError):
        bound("power", 100 * PS)


@pytest.mark.parametrize("direct_ps, error_ps, kind, expected", [
    (100.0,  5.01, "delay",      "miss"),
    (100.0,  4.99, "delay",      "pass"),
    (100.0, -5.01, "delay",      "miss"),
    (100.0, -4.99, "delay",      "pass"),
    (10.0,   2.01, "delay",      "miss"),
    (10.0,   1.99, "delay",      "pass"),
    (10.0,  -2.01, "delay",      "miss"),
    (300.0,  2.01, "constraint", "miss"),
    (300.0,  1.99, "constraint", "pass"),
    (-40.0, -2.01, "constraint", "miss"),
    (-40.0, -1.99, "constraint", "pass"),
])
def test_limits(direct_ps, error_ps, kind, expected):
    table = "cell_rise" if kind == "delay" else "rise_constraint"
    assert status(direct_ps, error_ps, kind=kind, table=table) == expected


def _exact(kind, table, direct, error):
    rows, _ = compare([{**row(0.0, 0.0, kind=kind, table=table), "direct": direct, "model": direct + error}])
    assert rows[0]["error"] == error, "the case must sit exactly on the bound"
    return rows[0]["status"]


@pytest.mark.parametrize("sign", [1, -1])
def test_error_exactly_at_the_bound_passes(sign):
    # 150 ps gives a 7.5 ps bound that survives the subtraction exactly
    assert _exact("delay", "cell_rise", 150 * PS, sign * 0.05 * 150 * PS) == "pass"
    assert _exact("delay", "cell_rise", 0.0, sign * 2 * PS) == "pass"
    assert _exact("constraint", "rise_constraint", 0.0, sign * 2 * PS) == "pass"


@pytest.mark.parametrize("sign", [1, -1])
def test_error_one_step_past_the_bound_misses(sign):
    past = math.nextafter(2 * PS, 1.0)
    assert _exact("delay", "cell_rise", 0.0, sign * past) == "miss"
    assert _exact("constraint", "rise_constraint", 0.0, sign * past) == "miss"


# -----------------------------------------------------------------------------
# Compare and gate
# -----------------------------------------------------------------------------

def test_compare_fields():
    rows, summary = compare([row(100.0, 3.0)])
    assert rows[0]["error"] == pytest.approx(3 * PS, rel=1e-9)
    assert rows[0]["bound"] == pytest.approx(5 * PS, rel=1e-12)
    assert summary["count"] == 1
    assert summary["misses"] == 0
    assert summary["failures"] == 0
    assert gate(summary) == 0


def test_compare_does_not_change_input():
    rows = [row(100.0, 3.0)]
    compare(rows)
    assert "status" not in rows[0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_either_order(order):
    candidates = [row(300.0, 3.0, kind="constraint", table="rise_constraint", x=1.0),
                  row(300.0, 1.0, kind="constraint", table="rise_constraint", x=2.0)]
    rows, summary = compare([candidates[i] for i in order])
    assert len(summary["worst_by_table"]) == 1
    (worst,) = summary["worst_by_table"].values()
    assert worst["x"] == 1.0
    assert summary["worst"]["x"] == 1.0
    assert summary["misses"] == 1
    assert gate(summary) == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_across_tables(order):
    # 4 ps of 5 ps beats 1.5 ps of 2 ps
    candidates = [row(100.0, 4.0, cell="LATCH_A"),
                  row(300.0, 1.5, kind="constraint", table="rise_constraint", cell="LATCH_B")]
    _, summary = compare([candidates[i] for i in order])
    assert len(summary["worst_by_table"]) == 2
    assert summary["worst"]["cell"] == "LATCH_A"
    assert summary["worst"]["ratio"] == pytest.approx(0.8, rel=1e-9)
    assert gate(summary) == 0


def test_worst_tie_keeps_first():
    rows, summary = compare([row(100.0, 1.0, x=1.0), row(100.0, 1.0, x=2.0)])
    assert rows[0]["ratio"] == rows[1]["ratio"]
    assert summary["worst"]["x"] == 1.0
    assert list(summary["worst_by_table"].values())[0]["x"] == 1.0


def test_unsimulated_point_fails():
    rows, summary = compare([row(100.0, 1.0), row(None, 0.0, x=2.0)])
    assert [r["status"] for r in rows] == ["pass", "fail"]
    assert rows[1]["error"] is None
    assert summary["failures"] == 1
    assert summary["misses"] == 0
    assert summary["worst"]["x"] == 1.0
    assert gate(summary) != 0


@pytest.mark.parametrize("direct", [math.nan, math.inf, -math.inf])
def test_non_finite_direct_fails(direct):
    point = row(100.0, 0.0)
    point["direct"] = direct
    rows, summary = compare([point])
    assert rows[0]["status"] == "fail"
    assert gate(summary) != 0


def test_only_failures():
    rows, summary = compare([row(None, 0.0)])
    assert summary["worst"] is None
    assert summary["worst_by_table"] == {}
    assert gate(summary) != 0


def test_empty_rows_fail_gate():
    rows, summary = compare([])
    assert rows == []
    assert summary["count"] == 0
    assert gate(summary) != 0


# -----------------------------------------------------------------------------
# CSV
# -----------------------------------------------------------------------------

def test_write_csv(tmp_path):
    rows, _ = compare([row(100.0, 5.01), row(None, 0.0, x=2.0)])
    path = write_csv(tmp_path / "unseen.csv", rows)
    lines = path.read_text().splitlines()
    assert lines[0] == ("cell,pin,related_pin,timing_type,when,table,kind,x,y,"
                        "model_ps,direct_ps,error_ps,bound_ps,status")
    assert len(lines) == 3

    records = list(csv.DictReader(path.open()))
    assert records[0]["model_ps"] == "105.010"
    assert records[0]["direct_ps"] == "100.000"
    assert records[0]["error_ps"] == "5.010"
    assert records[0]["bound_ps"] == "5.000"
    assert records[0]["status"] == "miss"
    assert records[1]["direct_ps"] == ""
    assert records[1]["status"] == "fail"


# -----------------------------------------------------------------------------
# Model rows
# -----------------------------------------------------------------------------

DELAY_TABLE = {
    "cell": "LATCH_A", "pin": "Q", "related_pin": "GATE", "timing_type": "rising_edge",
    "timing_sense": "non_unate", "when": None, "table": "cell_fall",
    "index_1": [0.01, 0.04, 0.16], "index_2": [0.001, 0.01, 0.1],
    "values": [[0.10, 0.12, 0.30], [0.11, 0.14, 0.33], [0.15, 0.19, 0.41]],
    "variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance",
}

PULSE_TABLE = {
    "cell": "LATCH_A", "pin": "GATE", "related_pin": "GATE", "timing_type": "min_pulse_width",
    "timing_sense": None, "when": None, "table": "rise_constraint",
    "index_1": [0.01, 0.04, 0.16], "index_2": None, "values": [0.20, 0.22, 0.27],
    "variable_1": "related_pin_transition", "variable_2": None,
}


def test_collect_model_rows_units():
    rows = collect_model_rows([DELAY_TABLE, PULSE_TABLE], None, NS_PF)
    assert len(rows) == 27 + 3
    assert all(r["direct"] is None for r in rows)
    assert len({r["key"] for r in rows}) == len(rows)

    # Point (0.02 ns, 0.00316 pF): dx = 1/3 and dy = 0.5 on the first cell of the grid
    first = next(r for r in rows if math.isclose(r["x"], 0.02e-9, rel_tol=1e-9)
                 and math.isclose(r["y"], math.sqrt(1e-5) * 1e-12, rel_tol=1e-9))
    assert first["x"] == pytest.approx(0.02e-9, rel=1e-12)
    assert first["y"] == pytest.approx(math.sqrt(0.001 * 0.01) * 1e-12, rel=1e-12)
    dx = (0.02 - 0.01) / 0.03
    dy = (math.sqrt(1e-5) - 0.001) / 0.009
    expected = ((1 - dx) * (1 - dy) * 0.10 + dx * (1 - dy) * 0.11
                + (1 - dx) * dy * 0.12 + dx * dy * 0.14)
    assert first["model"] == pytest.approx(expected * 1e-9, rel=1e-12)
    assert first["kind"] == "delay"

    pulse = [r for r in rows if r["timing_type"] == "min_pulse_width"]
    assert [r["y"] for r in pulse] == [None] * 3
    assert pulse[-1]["x"] == pytest.approx(0.12125732532083186e-9, rel=1e-12)
    assert pulse[-1]["model"] == pytest.approx(
        (0.22 + (0.12125732532083186 - 0.04) / 0.12 * 0.05) * 1e-9, rel=1e-12)
    assert pulse[-1]["kind"] == "constraint"


def test_collect_fill_compare():
    rows = collect_model_rows([PULSE_TABLE], None, NS_PF)
    direct = {r["key"]: r["model"] + 1.0 * PS for r in rows[:2]}
    filled = fill_direct(rows, direct)
    checked, summary = compare(filled)
    assert [r["status"] for r in checked] == ["pass", "pass", "fail"]
    assert gate(summary) != 0

    direct[rows[2]["key"]] = rows[2]["model"] - 1.5 * PS
    checked, summary = compare(fill_direct(rows, direct))
    assert summary["count"] == 3
    assert gate(summary) == 0


def test_collect_custom_points():
    rows = collect_model_rows([PULSE_TABLE], lambda table: [(0.04, None)], NS_PF)
    assert len(rows) == 1
    assert rows[0]["model"] == pytest.approx(0.22e-9, rel=1e-12)


def test_collect_unknown_variable():
    table = dict(PULSE_TABLE, variable_1="input_voltage")
    with pytest.raises(ValueError):
        collect_model_rows([table], None, NS_PF)
