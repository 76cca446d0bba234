# -----------------------------------------------------------------------------
# tests/test_convergence.py : step control against the finest step
# -----------------------------------------------------------------------------

import math

import pytest

from vodrift.config import load_cell
from vodrift.measure import benches, convergence

CLOCK_GATE = load_cell("sky130A", "sky130_fd_sc_hd__sdlclkp_2")
LATCH = load_cell("sky130A", "sky130_fd_sc_hd__dlxtn_1")
CONFIG = {"kit": "sky130A", "name": "sky130A_tt_025C_1v80", "cells": [CLOCK_GATE["name"]],
          "options": {"method": "gear", "trtol": 1.0}}
MANIFEST = {"ngspice": "45", "source": "0" * 64}


def _task(cell, name):
    return next(t for t in benches.tasks_for_cell(cell) if t.name == name)


# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

def test_four_corners_of_a_constraint_table():
    last = len(CLOCK_GATE["grids"]["constraint_slew"]) - 1
    corners = convergence.corner_points(_task(CLOCK_GATE, "GATE_hold_fall"))
    assert sorted(p[:2] for p in corners) == [(0, 0), (0, last), (last, 0), (last, last)]


def test_both_ends_of_a_pulse_table():
    last = len(CLOCK_GATE["grids"]["pulse_slew"]) - 1
    corners = convergence.corner_points(_task(CLOCK_GATE, "CLK_pulse_low_rise"))
    assert sorted(p[:2] for p in corners) == [(0, None), (last, None)]


def test_plan_covers_every_table_but_capacitance():
    values = {}
    for task in benches.tasks_for_cell(LATCH):
        if task.kind == "search":
            values[(LATCH["name"], task.spec["arc"]["pin"], f"{task.spec['check']}_rising",
                    f"{task.spec['edge']}_constraint")] = ([[float(i + j) for j in range(11)] for i in range(11)], 1e-9)
    tasks = convergence.plan({LATCH["name"]: LATCH}, values)[LATCH["name"]]
    kinds = sorted((t.kind, len(t.points)) for t in tasks)
    # Two delay tables of four corners, 4 constraint tables and 2 pulse tables on their own points
    assert kinds.count(("delay", 4)) == 2
    assert kinds.count(("search", 1)) == 16 and kinds.count(("pulse", 1)) == 4
    hold = next(t for t in tasks if t.name == "D_hold_rise_10_0")
    assert hold.spec["seeds"] == [pytest.approx(10e-9)]
    assert hold.spec["resolution"] == convergence.FINE_RESOLUTION


def test_missing_library_table_fails():
    with pytest.raises(ValueError, match="no .* to seed"):
        convergence.plan({LATCH["name"]: LATCH}, {})


# -----------------------------------------------------------------------------
# Shifts
# -----------------------------------------------------------------------------

KEY = ("cell", "GATE_hold_fall_0_0", (0, 0), "value")
UNDER_LIMIT = math.nextafter(0.05, 0.0)


def _results(finest, chosen):
    return {"finest": {"values": {KEY: finest}, "aborted": {}, "repeated": {}, "cpu": 10.0, "transients": 20,
                       "read_back": 0},
            "chosen": {"values": {KEY: chosen}, "aborted": {}, "repeated": {}, "cpu": 5.0, "transients": 20,
                       "read_back": 0}}


@pytest.mark.parametrize("chosen, met", [(0.05, False), (-0.05, False), (UNDER_LIMIT, True), (-UNDER_LIMIT, True),
                                         (0.051, False)])
def test_shift_on_and_just_past_the_limit(chosen, met):
    # The finest value is zero to keep each shift exact
    row, = convergence.compare(_results(0.0, chosen))
    assert row["met"] is met
    assert row["shift"] == chosen


def test_different_points_fail():
    results = _results(0.0, 0.0)
    results["chosen"]["values"] = {("cell", "other", (0, 0), "value"): 0.0}
    with pytest.raises(ValueError, match="different points"):
        convergence.compare(results)


def test_failed_point_fails_the_study():
    task = _task(CLOCK_GATE, "GATE_hold_fall")
    collected = {("cell", "x"): {"task": task, "values": {}, "failures": {(0, 0): "search failed code=2"}}}
    with pytest.raises(RuntimeError, match="code=2"):
        convergence.measured(collected)


def test_report_lists_an_unmet_corner(tmp_path):
    task = benches.Task("search", KEY[1], "cell", [(0, 0, 1e-11, 1e-11)], {"study_table": "GATE_hold_fall"})
    path = tmp_path / "convergence.md"
    options = {"search": {"method": "gear", "trtol": 1.0, "maxstep": 2e-12},
               "delay": {"method": "gear", "trtol": 1.0, "maxstep": 5e-12}}
    unmet = convergence.report(path, CONFIG, _results(-95.123, -95.405), {("cell", KEY[1]): task}, MANIFEST, options)
    assert [row["key"] for row in unmet] == [KEY]
    text = path.read_text()
    assert "| cell | GATE_hold_fall | 0.01 | 0.01 | value | -95.123 | -95.405 | -0.282 | no |" in text
    assert "0 of 1 constraint corners" in text
    assert "largest step 2 ps in searches and 5 ps in delay decks, method gear, trtol 1" in text


def test_report_of_unequal_tolerances_fails(tmp_path):
    task = benches.Task("search", KEY[1], "cell", [(0, 0, 1e-11, 1e-11)], {"study_table": "GATE_hold_fall"})
    options = {"search": {"trtol": 1.0, "maxstep": 2e-12}, "delay": {"trtol": 7.0, "maxstep": 5e-12}}
    with pytest.raises(ValueError, match="more than their largest step"):
        convergence.report(tmp_path / "r.md", CONFIG, _results(0.0, 0.0), {("cell", KEY[1]): task}, MANIFEST,
                           options)


# -----------------------------------------------------------------------------
# Aborted transients
# -----------------------------------------------------------------------------

ABORT = ('transient aborted: doAnalyses: TRAN:  Timestep too small; time = 2.43312e-09, timestep = 3.125e-25: '
         'trouble with node "vground#branch", see work/003/ngspice.log (work/003)')
OPTIONS = {"search": {"method": "gear", "trtol": 1.0, "maxstep": 2e-12},
           "delay": {"method": "gear", "trtol": 1.0, "maxstep": 5e-12}}


def test_aborted_point_is_kept_without_a_value(capsys):
    task = _task(CLOCK_GATE, "GATE_hold_fall")
    collected = {("cell", "x"): {"task": task, "values": {(0, 1): {"value": 3.0}}, "failures": {(0, 0): ABORT},
                                 "repeated": {(0, 1): [ABORT]}}}
    values, aborted, repeated = convergence.measured(collected)
    assert values == {("cell", "x", (0, 0), "value"): None, ("cell", "x", (0, 1), "value"): 3.0}
    assert aborted == {("cell", "x", (0, 0)): ABORT} and repeated == {("cell", "x", (0, 1)): [ABORT]}

    convergence.warn("chosen", aborted, repeated)
    err = capsys.readouterr().err.splitlines()
    assert err[0].startswith("aborted: cell x point (0, 0) at the chosen step control: transient aborted: ")
    assert err[1].startswith("aborted and repeated at half the largest step: cell x point (0, 1) at the chosen")


@pytest.mark.parametrize("side", ["finest", "chosen"])
def test_corner_aborted_at_either_step_is_not_met(side):
    results = _results(0.0, 0.0)
    results[side]["values"][KEY] = None
    row, = convergence.compare(results)
    assert row["met"] is False and row["shift"] is None


def test_report_lists_an_aborted_corner(tmp_path):
    task = benches.Task("search", KEY[1], "cell", [(0, 0, 1e-11, 1e-11)], {"study_table": "GATE_hold_fall"})
    results = _results(-95.123, None)
    results["chosen"]["aborted"] = {KEY[:3]: ABORT}
    path = tmp_path / "convergence.md"
    unmet = convergence.report(path, CONFIG, results, {("cell", KEY[1]): task}, MANIFEST, OPTIONS)
    assert [row["key"] for row in unmet] == [KEY]
    text = path.read_text()
    assert "| cell | GATE_hold_fall | 0.01 | 0.01 | value | -95.123 | aborted |  | no |" in text
    assert "0 of 1 constraint corners" in text and "1 corners have no shift" in text
    assert "corners move by 0.05 ps or more" not in text
    assert ('| chosen | cell | GATE_hold_fall | 0, 0 | point failed | doAnalyses: TRAN:  Timestep too small; '
            'time = 2.43312e-09, timestep = 3.125e-25: trouble with node "vground#branch" |') in text
