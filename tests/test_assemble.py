# -----------------------------------------------------------------------------
# tests/test_assemble.py : measured points into Liberty tables
# -----------------------------------------------------------------------------

import math

import pytest

from vodrift.measure import benches, run


# -----------------------------------------------------------------------------
# Enabling and disabling searches
# -----------------------------------------------------------------------------

def _cell():
    from vodrift.config import load_cell
    return load_cell("sky130A", "sky130_fd_sc_hd__sdlclkp_2")


def _header():
    return {"slew_derate_from_library": 1.0}


@pytest.mark.parametrize("rise_value, fall_value", [(80.0, 120.0), (120.0, 80.0)])
def test_rise_and_fall_constraint_kept_apart(rise_value, fall_value):
    cell = _cell()
    collected = {}
    for task in benches.tasks_for_cell(cell):
        if task.kind != "search" or task.spec["arc"]["pin"] != "GATE":
            continue
        value = rise_value if task.spec["edge"] == "rise" else fall_value
        if task.spec["check"] == "hold":
            value = -value / 2
        collected[(cell["name"], task.name)] = {
            "values": {p[:2]: {"value": value + p[0] + 10 * p[1]} for p in task.points},
            "failures": {}}
    results = run.assemble({cell["name"]: cell}, collected, _header(), 1.8)
    groups = {t["timing_type"]: t for t in results[cell["name"]]["timing"] if t["pin"] == "GATE"}
    setup = groups["setup_rising"]["tables"]
    assert math.isclose(setup["rise_constraint"][0][0], rise_value * 1e-12)
    assert math.isclose(setup["fall_constraint"][0][0], fall_value * 1e-12)
    assert math.isclose(setup["rise_constraint"][2][1], (rise_value + 2 + 10) * 1e-12)
    hold = groups["hold_rising"]["tables"]
    assert math.isclose(hold["rise_constraint"][0][0], -rise_value / 2 * 1e-12)
    assert math.isclose(hold["fall_constraint"][0][0], -fall_value / 2 * 1e-12)


def test_failed_point_leaves_arc_out():
    cell = _cell()
    task = next(t for t in benches.tasks_for_cell(cell) if t.name == "GATE_setup_rise")
    values = {p[:2]: {"value": 50.0} for p in task.points[1:]}
    collected = {(cell["name"], task.name): {"values": values,
                                            "failures": {task.points[0][:2]: "search failed code=2"}}}
    results = run.assemble({cell["name"]: cell}, collected, _header(), 1.8)
    entry = results[cell["name"]]
    assert not any(t["pin"] == "GATE" for t in entry["timing"])
    assert entry["failed"][0]["reason"] == "search failed code=2"


@pytest.mark.parametrize("rise, fall, good", [(-2.4, 2.3, True), (2.4, 2.3, False), (-2.4, -2.3, False)])
def test_capacitance_charge_sign(rise, fall, good):
    # Charge drawn on the rising edge is negative in the source's current, positive on the falling one
    cell = _cell()
    task = next(t for t in benches.tasks_for_cell(cell) if t.kind == "capacitance")
    values = {p[:2]: {"charge_rise": rise, "charge_fall": fall} for p in task.points}
    collected = {(cell["name"], task.name): {"values": values, "failures": {}}}
    entry = run.assemble({cell["name"]: cell}, collected, _header(), 1.8)[cell["name"]]
    if good:
        assert entry["capacitance"]["CLK"]["rise"] == pytest.approx(2.4e-15 / 1.8)
        assert entry["capacitance"]["CLK"]["fall"] == pytest.approx(2.3e-15 / 1.8)
    else:
        assert entry["capacitance"] == {}
        assert "wrong sign" in entry["failed"][0]["reason"]


def test_capacitance_that_never_ran_is_left_out_without_a_failure():
    # A sample without the capacitance table writes no pin capacitance and reports nothing missing
    cell = _cell()
    collected = {(cell["name"], task.name): {"values": {p[:2]: {"value": 120.0} for p in task.points},
                                            "failures": {}}
                 for task in benches.tasks_for_cell(cell) if task.kind == "pulse"}
    entry = run.assemble({cell["name"]: cell}, collected, _header(), 1.8)[cell["name"]]
    assert entry["capacitance"] == {}
    assert entry["failed"] == []
    assert [t["timing_type"] for t in entry["timing"]] == ["min_pulse_width"]


@pytest.mark.parametrize("rise_width, fall_width", [(127.0, 125.0), (125.0, 127.0)])
def test_pulse_width_takes_the_wider_direction(rise_width, fall_width):
    cell = _cell()
    collected = {}
    for task in benches.tasks_for_cell(cell):
        if task.kind == "pulse":
            width = rise_width if task.spec["edge"] == "rise" else fall_width
            collected[(cell["name"], task.name)] = {
                "values": {p[:2]: {"value": width + p[0]} for p in task.points}, "failures": {}}
    entry = run.assemble({cell["name"]: cell}, collected, _header(), 1.8)[cell["name"]]
    (pulse,) = [t for t in entry["timing"] if t["timing_type"] == "min_pulse_width"]
    assert pulse["tables"]["fall_constraint"][0] == pytest.approx(127e-12)
    assert pulse["tables"]["fall_constraint"][2] == pytest.approx(129e-12)


def test_pulse_width_with_one_direction_is_left_out():
    cell = _cell()
    task = next(t for t in benches.tasks_for_cell(cell) if t.name == "CLK_pulse_low_rise")
    collected = {(cell["name"], task.name): {"values": {p[:2]: {"value": 120.0} for p in task.points},
                                            "failures": {}}}
    entry = run.assemble({cell["name"]: cell}, collected, _header(), 1.8)[cell["name"]]
    assert not any(t["timing_type"] == "min_pulse_width" for t in entry["timing"])
    assert "both data directions" in entry["failed"][0]["reason"]


# -----------------------------------------------------------------------------
# Slowest side state
# -----------------------------------------------------------------------------

def _state_collected(cell, offsets, failed=(), missing=()):
    """Delay results of each side state: offset ps added to every field of that state."""
    collected = {}
    for task in benches.tasks_for_cell(cell):
        if task.kind != "delay" or task.name in missing:
            continue
        offset = offsets[task.name]
        values = {p[:2]: {key: 100.0 + offset(p) for key in ("cell_rise", "cell_fall", "rise_transition",
                                                             "fall_transition")} for p in task.points}
        failures = {task.points[0][:2]: "a measure failed"} if task.name in failed else {}
        collected[(cell["name"], task.name)] = {"values": values, "failures": failures}
    return collected


STATES = ["CLK_GCLK_combinational_GATE1_SCE0", "CLK_GCLK_combinational_GATE0_SCE1",
          "CLK_GCLK_combinational_GATE1_SCE1"]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_delay_takes_the_slowest_state_entry_by_entry(order):
    # One state is slowest at small slews, another at large ones, the third never
    cell = _cell()
    shapes = [lambda p: 5.0 if p[0] < 3 else -5.0, lambda p: -5.0 if p[0] < 3 else 7.0, lambda p: -9.0]
    offsets = {STATES[k]: shapes[position] for position, k in enumerate(order)}
    entry = run.assemble({cell["name"]: cell}, _state_collected(cell, offsets), _header(), 1.8)[cell["name"]]
    (delay,) = [t for t in entry["timing"] if t["timing_type"] == "combinational"]
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert delay["tables"][key][0][4] == pytest.approx(105e-12)
        assert delay["tables"][key][6][1] == pytest.approx(107e-12)


def test_slowest_of_two_tables_in_both_orders():
    low = {"cell_rise": [[1.0, 4.0]]}
    high = {"cell_rise": [[2.0, 3.0]]}
    assert run.slowest([low, high]) == {"cell_rise": [[2.0, 4.0]]}
    assert run.slowest([high, low]) == {"cell_rise": [[2.0, 4.0]]}


def test_failed_state_leaves_the_arc_out():
    cell = _cell()
    offsets = {name: (lambda p: 0.0) for name in STATES}
    collected = _state_collected(cell, offsets, failed={STATES[1]})
    entry = run.assemble({cell["name"]: cell}, collected, _header(), 1.8)[cell["name"]]
    assert not any(t["timing_type"] == "combinational" for t in entry["timing"])
    assert entry["failed"][0]["task"] == STATES[1]


def test_missing_state_leaves_the_arc_out():
    cell = _cell()
    offsets = {name: (lambda p: 0.0) for name in STATES}
    collected = _state_collected(cell, offsets, missing={STATES[2]})
    entry = run.assemble({cell["name"]: cell}, collected, _header(), 1.8)[cell["name"]]
    assert not any(t["timing_type"] == "combinational" for t in entry["timing"])
    assert "2 of 3 side states" in entry["failed"][0]["reason"]
