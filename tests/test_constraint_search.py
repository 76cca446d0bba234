# -----------------------------------------------------------------------------
# tests/test_constraint_search.py : bisection limits of the search template
# -----------------------------------------------------------------------------

import math
import shutil

import pytest

from vodrift import decks, spice
from vodrift.measure import benches, run

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice missing")

# A resistor stands in for the cell, and the judge passes every offset at or
# above the threshold, so the search logic is exercised without device models
DECK = """* search logic testbench
vin in 0 pwl(0 0 1 0)
r1 in 0 1k
.control
set num_threads=1
{body}
quit
.endc
.end
"""


def search_body(task, threshold, first=True, seed=None, floor="-1", relax_base=2e-9):
    values = {
        "task": task, "table": task, "point": 0, "first": first,
        "seed": None if seed is None else f"{seed:.6e}",
        "related_ramp": "1e-11", "data_ramp": "1e-11",
        "wide_lo": f"{-benches.WIDE:.6e}", "wide_hi": f"{benches.WIDE:.6e}", "floor": floor,
        "seeded": f"{benches.SEEDED:.6e}", "relax_base": f"{relax_base:.6e}",
        "resolution": f"{benches.RESOLUTION:.6e}", "max_grow": benches.MAX_GROW,
        "max_step": "1e-10", "retry_step": "5e-11", "statics": [],
        "timing": "  let tstop = 1e-9",
        "judge": "\n".join([
            "  let pass = 0",
            "  let dly = 0",
            f"  if t >= {threshold:.9e}",
            "    let pass = 1",
            "  end",
        ]),
    }
    return decks.render("search.sp", **values)


def run_search(tmp_path, threshold, **options):
    text = DECK.format(body=search_body("probe", threshold, **options))
    result = spice.run_deck(tmp_path / "probe", text, [], [("probe", 0)])
    return result


def test_passing_end_within_resolution(tmp_path):
    threshold = 123.4567e-12
    result = run_search(tmp_path, threshold)
    value = result["values"][("probe", 0)]["value"] * 1e-12
    assert threshold <= value <= threshold + benches.RESOLUTION + 1e-15


def test_negative_threshold(tmp_path):
    threshold = -47.3e-12
    result = run_search(tmp_path, threshold)
    value = result["values"][("probe", 0)]["value"] * 1e-12
    assert threshold <= value <= threshold + benches.RESOLUTION + 1e-15


def test_trial_count_of_seeded_search(tmp_path):
    # A 64 ps bracket needs 8 halvings to 0.25 ps, plus both ends and the relaxed trial
    threshold = 10.1e-12
    result = run_search(tmp_path, threshold, first=False, seed=0.0)
    fields = result["values"][("probe", 0)]
    assert fields["trials"] == 11
    assert threshold <= fields["value"] * 1e-12 <= threshold + benches.RESOLUTION


def test_bracket_grows_up_to_six_times(tmp_path):
    # Six doublings from 4 ns take the lower end to -506 ns
    inside = -500e-9
    result = run_search(tmp_path, inside)
    fields = result["values"][("probe", 0)]
    assert fields["grow"] == 6
    assert inside <= fields["value"] * 1e-12 <= inside + benches.RESOLUTION


def test_bracket_just_past_six_doublings_fails(tmp_path):
    result = run_search(tmp_path, -507e-9)
    assert ("probe", 0) in result["failures"]
    assert "search failed code=2" in result["failures"][("probe", 0)]


def test_relaxed_trial_must_pass(tmp_path):
    # A threshold beyond the relaxed offset fails the point, never a value
    result = run_search(tmp_path, 10e-9)
    assert ("probe", 0) not in result["values"]
    assert "code=1" in result["failures"][("probe", 0)]


def test_seed_outside_bracket_still_found(tmp_path):
    threshold = 300e-12
    result = run_search(tmp_path, threshold, first=False, seed=0.0)
    fields = result["values"][("probe", 0)]
    assert fields["grow"] >= 1
    assert threshold <= fields["value"] * 1e-12 <= threshold + benches.RESOLUTION


def test_pulse_floor_fails_when_lower_end_passes(tmp_path):
    # A pulse search cannot go below its floor, so a passing floor is a failure
    result = run_search(tmp_path, -1e-9, floor="2e-12")
    assert "code=2" in result["failures"][("probe", 0)]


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
