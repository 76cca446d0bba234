# -----------------------------------------------------------------------------
# tests/test_window_check.py : standing outputs watched twice as long
# -----------------------------------------------------------------------------

import json

import pytest

from vodrift.checks import window
from vodrift.config import load_cell, load_config
from vodrift.measure import benches, run

NS, PS = 1e-9, 1e-12
LATCH = load_cell("sky130A", "sky130_fd_sc_hd__dlxtn_1")
GATE = load_cell("sky130A", "sky130_fd_sc_hd__sdlclkp_2")


def task(cell, name):
    return next(t for t in benches.tasks_for_cell(cell) if t.name == name)


def _results(cell, pin, timing_type, table, values, states=None, index_2=True):
    slews = [s * 1e-9 for s in cell["grids"]["constraint_slew"]]
    pulse = [s * 1e-9 for s in cell["grids"].get("pulse_slew", cell["grids"]["constraint_slew"])]
    timing = {"pin": pin, "related_pin": "X", "timing_type": timing_type, "when": None,
              "index_1": slews if index_2 else pulse, "tables": {table: values}}
    if index_2:
        timing["index_2"] = slews
    if states:
        timing["states"] = {table: states}
    return {cell["name"]: {"timing": [timing], "capacitance": {}, "failed": []}}


def _table(cell, offset):
    count = len(cell["grids"]["constraint_slew"])
    return [[offset + 10 * i + j for j in range(count)] for i in range(count)]


def test_sample_takes_first_middle_and_last():
    assert window.sample([3, 0, 1, 2, 4]) == [0, 2, 4]
    assert window.sample([5]) == [5]
    assert window.sample([4, 5]) == [4, 5]
    with pytest.raises(ValueError):
        window.sample([])


def test_sampled_points_of_a_table_and_a_pulse():
    hold = task(LATCH, "D_hold_fall")
    assert [p[:2] for p in window.sampled_points(hold)] == [(i, j) for i in (0, 5, 10) for j in (0, 5, 10)]
    pulse = task(GATE, "CLK_pulse_low_fall")
    count = len(pulse.points)
    assert [p[0] for p in window.sampled_points(pulse)] == [0, count // 2, count - 1]


def test_run_value_of_a_point():
    hold = task(LATCH, "D_hold_fall")
    results = _results(LATCH, "D", "hold_rising", "fall_constraint", _table(LATCH, 100))
    point = next(p for p in hold.points if p[:2] == (5, 10))
    assert window.run_value(results, LATCH, hold, point) == 100 + 50 + 10


@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_pulse_takes_its_own_direction(edge, other):
    pulse = task(GATE, f"CLK_pulse_low_{edge}")
    count = len(pulse.points)
    own = [200 + k for k in range(count)]
    results = _results(GATE, "CLK", "min_pulse_width", "fall_constraint", [300] * count,
                       states={edge: own, other: [300] * count}, index_2=False)
    assert window.run_value(results, GATE, pulse, pulse.points[3]) == 203


def test_missing_values_fail():
    hold = task(LATCH, "D_hold_fall")
    with pytest.raises(ValueError, match="no cell"):
        window.run_value({}, LATCH, hold, hold.points[0])
    results = _results(LATCH, "D", "hold_rising", "rise_constraint", _table(LATCH, 100))
    with pytest.raises(ValueError, match="0 tables"):
        window.run_value(results, LATCH, hold, hold.points[0])
    pulse = task(GATE, "CLK_pulse_low_fall")
    results = _results(GATE, "CLK", "min_pulse_width", "fall_constraint", [300] * len(pulse.points), index_2=False)
    with pytest.raises(ValueError, match="no values of fall"):
        window.run_value(results, GATE, pulse, pulse.points[0])


def test_plan_takes_standing_searches_only_and_doubles_their_window():
    tasks = {LATCH["name"]: [task(LATCH, "D_hold_fall"), task(LATCH, "D_setup_rise")]}
    results = _results(LATCH, "D", "hold_rising", "fall_constraint", _table(LATCH, -150))
    planned = window.plan({LATCH["name"]: LATCH}, tasks, results)
    (only,) = planned[LATCH["name"]]
    assert only.name == "twice_D_hold_fall" and only.spec["window_scale"] == 2
    assert only.spec["bracket"] == pytest.approx(0.125 * PS)
    assert only.spec["seeds"][0] == -150 and len(only.points) == 9


def _collected(value, grow, seed=-150 * PS):
    item = benches.Task("search", "twice_D_hold_fall", LATCH["name"], [(0, 0, 0.01 * NS, 0.01 * NS)],
                        {"seeds": [seed]})
    planned = {LATCH["name"]: [item]}
    values = {} if value is None else {(0, 0): {"value": value, "trials": 2 + 3 * grow, "grow": grow}}
    return planned, {(LATCH["name"], item.name): {"values": values, "failures": {(0, 0): "no result printed"}}}


@pytest.mark.parametrize("value, grow, status", [
    (-150.0, 0, "same"), (-149.75, 0, "changed"), (-150.25, 0, "changed"), (-150.0, 1, "changed"),
    (None, 0, "fail"),
])
def test_verdicts(value, grow, status):
    rows = window.verdicts(*_collected(value, grow))
    assert [row["status"] for row in rows] == [status]
    assert window.gate(rows) == (0 if status == "same" else 1)


def test_empty_check_fails():
    assert window.gate([]) == 1


def test_missing_or_garbled_results_fail(tmp_path, capsys):
    config = load_config()
    assert window.check_window(config, tmp_path, 1) == 1
    assert "no results" in capsys.readouterr().err
    (tmp_path / "results.json").write_text("{not json")
    assert window.check_window(config, tmp_path, 1) == 1
    assert "not JSON" in capsys.readouterr().err
