# -----------------------------------------------------------------------------
# tests/test_unseen_runner.py : unseen rows to direct-run tasks and back
# -----------------------------------------------------------------------------

import pytest

from vodrift.checks import runner
from vodrift.config import load_cell

CELL = "sky130_fd_sc_hd__dlxtn_1"
FLOP = "sky130_fd_sc_hd__sedfxtp_4"


def _row(table, timing_type, pin, related, x, y, model, kind, cell=CELL, when=None):
    row = {"cell": cell, "pin": pin, "related_pin": related, "timing_type": timing_type,
           "timing_sense": None, "when": when, "table": table, "x": x, "y": y, "model": model, "kind": kind}
    row["key"] = (cell, pin, related, timing_type, None, when, table, x, y)
    return row


AXIS = [0.01e-9, 0.5e-9, 1.5e-9]


def _plane(base, slope_1=20.0, slope_2=-8.0):
    """Table of values in seconds, straight in both axes, so its spline is known."""
    return [[base + slope_1 * x + slope_2 * y for y in AXIS] for x in AXIS]


def _timing(pin, related, timing_type, tables, when=None, states=None, two_axes=True):
    timing = {"pin": pin, "related_pin": related, "timing_type": timing_type, "when": when,
              "index_1": list(AXIS), "tables": tables}
    if two_axes:
        timing["index_2"] = list(AXIS)
    if states:
        timing["states"] = states
    return timing


def _results(cell, *timings):
    return {cell: {"capacitance": {}, "timing": list(timings), "failed": []}}


def _pulse_timing(rise_base, fall_base):
    rise = [rise_base + 30.0 * x for x in AXIS]
    fall = [fall_base + 30.0 * x for x in AXIS]
    return _timing("GATE_N", "GATE_N", "min_pulse_width", {"fall_constraint": [max(a, b) for a, b in zip(rise, fall)]},
                   states={"fall_constraint": {"rise": rise, "fall": fall}}, two_axes=False)


LATCH_RESULTS = _results(
    CELL,
    _timing("D", "GATE_N", "hold_rising", {"fall_constraint": _plane(-50e-12)}),
    _timing("D", "GATE_N", "setup_rising", {"rise_constraint": _plane(70e-12)}),
    _pulse_timing(200e-12, 190e-12))


def test_plan_groups_delay_tables_by_point():
    cells = {CELL: load_cell("sky130A", CELL)}
    rows = [_row(table, "combinational", "Q", "D", 1e-10, 2e-15, 3e-10, "delay")
            for table in runner.DELAY_TABLES]
    rows.append(_row("cell_rise", "combinational", "Q", "D", 2e-10, 2e-15, 3e-10, "delay"))
    tasks, lookup = runner.plan(rows, cells, 0.25e-12, {})
    (task,) = tasks[CELL]
    assert task.kind == "delay" and len(task.points) == 2
    assert lookup[rows[0]["key"]][0][3] == "cell_rise"


def test_plan_maps_tables_to_searches_with_seeds():
    cells = {CELL: load_cell("sky130A", CELL)}
    rows = [_row("fall_constraint", "hold_rising", "D", "GATE_N", 1e-10, 2e-10, -5e-11, "constraint"),
            _row("rise_constraint", "setup_rising", "D", "GATE_N", 1e-10, 2e-10, 7e-11, "constraint"),
            _row("fall_constraint", "min_pulse_width", "GATE_N", "GATE_N", 1e-10, None, 2e-10, "constraint")]
    tasks, lookup = runner.plan(rows, cells, 0.25e-12, runner.state_tables(LATCH_RESULTS))
    by_name = {task.name: task for task in tasks[CELL]}
    assert by_name["unseen_D_hold_fall"].spec["check"] == "hold"
    assert by_name["unseen_D_hold_fall"].spec["edge"] == "fall"

    # Seeds are the spline of the run's own table, not the library value of the row
    assert by_name["unseen_D_setup_rise"].spec["seeds"] == [pytest.approx(70e-12 + 20.0 * 1e-10 - 8.0 * 2e-10)]
    assert by_name["unseen_D_hold_fall"].spec["seeds"] == [pytest.approx(-50e-12 + 20.0 * 1e-10 - 8.0 * 2e-10)]
    assert by_name["unseen_D_setup_rise"].spec["bracket"] == 0.25e-12
    assert by_name["unseen_GATE_N_pulse_low_rise"].spec["seeds"] == [pytest.approx(200e-12 + 30.0 * 1e-10)]
    assert by_name["unseen_GATE_N_pulse_low_fall"].spec["seeds"] == [pytest.approx(190e-12 + 30.0 * 1e-10)]
    assert by_name["unseen_GATE_N_pulse_low_rise"].kind == "pulse"
    assert by_name["unseen_GATE_N_pulse_low_fall"].spec["edge"] == "fall"
    assert len(lookup[rows[2]["key"]]) == 2


def test_pulse_plan_numbers_its_points_and_finds_them_again():
    cells = {CELL: load_cell("sky130A", CELL)}
    widths = [1e-10, 2.5e-10, 6e-10]
    rows = [_row("fall_constraint", "min_pulse_width", "GATE_N", "GATE_N", x, None, 2e-10, "constraint")
            for x in widths]
    tasks, lookup = runner.plan(rows, cells, 0.25e-12, runner.state_tables(LATCH_RESULTS))
    by_name = {task.name: task for task in tasks[CELL]}
    assert sorted(by_name) == ["unseen_GATE_N_pulse_low_fall", "unseen_GATE_N_pulse_low_rise"]
    for task in by_name.values():
        assert task.points == [(n, 0, x, None) for n, x in enumerate(widths)]

    # Results come back keyed by the first two fields of each point
    collected = {}
    for name, task in by_name.items():
        offset = 5.0 if name.endswith("_rise") else 0.0
        collected[(CELL, name)] = {"values": {point[:2]: {"value": 100.0 * (point[0] + 1) + offset}
                                              for point in task.points}}
    values = runner.direct_values(collected, lookup, 1.0)
    for n, row in enumerate(rows):
        assert sorted(lookup[row["key"]]) == [(CELL, "unseen_GATE_N_pulse_low_fall", n, "value"),
                                              (CELL, "unseen_GATE_N_pulse_low_rise", n, "value")]
        assert values[row["key"]] == pytest.approx((100.0 * (n + 1) + 5.0) * 1e-12)


def test_delay_plan_over_two_states_names_each_state():
    cells = {FLOP: load_cell("sky130A", FLOP)}
    rows = [_row("cell_rise", "rising_edge", "Q", "CLK", 1e-10, 2e-15, 3e-10, "delay", cell=FLOP)]
    tasks, lookup = runner.plan(rows, cells, 0.25e-12, {})
    states = {task.name: task.spec["state"] for task in tasks[FLOP]}
    assert states == {"unseen_CLK_Q_rising_edge_DE0_SCE1": {"DE": 0, "SCE": 1},
                      "unseen_CLK_Q_rising_edge_DE1_SCE0": {"DE": 1, "SCE": 0}}
    assert sorted(part[1] for part in lookup[rows[0]["key"]]) == sorted(states)


def test_constraint_plan_over_two_states_names_each_state():
    cells = {FLOP: load_cell("sky130A", FLOP)}
    rows = [_row("rise_constraint", "setup_rising", "D", "CLK", 1e-10, 2e-10, 7e-11, "constraint",
                 cell=FLOP, when="DE&!SCE"),
            _row("rise_constraint", "setup_rising", "SCE", "CLK", 1e-10, 2e-10, 7e-11, "constraint",
                 cell=FLOP, when="DE")]
    tasks, lookup = runner.plan(rows, cells, 0.25e-12, runner.state_tables(_flop_results(10e-12, 40e-12)))
    states = {task.name: task.spec["state"] for task in tasks[FLOP]}
    assert states == {"unseen_D_setup_rise": {"DE": 1, "SCE": 0},
                      "unseen_SCE_DE_setup_rise_D0_DE1_SCD1": {"DE": 1, "D": 0, "SCD": 1},
                      "unseen_SCE_DE_setup_rise_D1_DE1_SCD0": {"DE": 1, "D": 1, "SCD": 0}}
    assert [part[1] for part in lookup[rows[0]["key"]]] == ["unseen_D_setup_rise"]
    assert sorted(part[1] for part in lookup[rows[1]["key"]]) == [
        "unseen_SCE_DE_setup_rise_D0_DE1_SCD1", "unseen_SCE_DE_setup_rise_D1_DE1_SCD0"]


def test_library_de_setup_over_both_states_of_d_is_not_the_cell_files():
    # A library written before the DE setup was split by the state of D
    cells = {FLOP: load_cell("sky130A", FLOP)}
    rows = [_row("rise_constraint", "setup_rising", "DE", "CLK", 1e-10, 2e-10, 7e-11, "constraint",
                 cell=FLOP, when="!SCE")]
    with pytest.raises(ValueError, match="constraint arc CLK->DE that the cell file does not describe"):
        runner.plan(rows, cells, 0.25e-12, {})


def test_library_arc_missing_from_cell_file_fails():
    cells = {CELL: load_cell("sky130A", CELL)}
    rows = [_row("cell_rise", "combinational", "Q", "GATE_N", 1e-10, 2e-15, 3e-10, "delay")]
    with pytest.raises(ValueError, match="does not describe"):
        runner.plan(rows, cells, 0.25e-12, {})


def _flop_results(first, second):
    return _results(
        FLOP,
        _timing("D", "CLK", "setup_rising", {"rise_constraint": _plane(30e-12)}, when="DE&!SCE"),
        _timing("SCE", "CLK", "setup_rising", {"rise_constraint": _plane(max(first, second))}, when="DE",
                states={"rise_constraint": {"D0_DE1_SCD1": _plane(first), "D1_DE1_SCD0": _plane(second)}}))


FLOP_ROWS = [_row("rise_constraint", "setup_rising", "SCE", "CLK", 1e-10, 2e-10, 99e-12, "constraint",
                  cell=FLOP, when="DE")]


@pytest.mark.parametrize("first, second", [(10e-12, 40e-12), (40e-12, 10e-12)])
def test_each_state_is_seeded_from_its_own_table(first, second):
    cells = {FLOP: load_cell("sky130A", FLOP)}
    tasks, _ = runner.plan(FLOP_ROWS, cells, 0.125e-12, runner.state_tables(_flop_results(first, second)))
    seeds = {task.name: task.spec["seeds"][0] for task in tasks[FLOP]}
    offset = 20.0 * 1e-10 - 8.0 * 2e-10
    assert seeds["unseen_SCE_DE_setup_rise_D0_DE1_SCD1"] == pytest.approx(first + offset)
    assert seeds["unseen_SCE_DE_setup_rise_D1_DE1_SCD0"] == pytest.approx(second + offset)


def test_missing_results_table_fails():
    cells = {FLOP: load_cell("sky130A", FLOP)}
    with pytest.raises(ValueError, match="no table"):
        runner.plan(FLOP_ROWS, cells, 0.125e-12, runner.state_tables(_results(FLOP)))


def test_missing_state_table_fails():
    # The worst table alone is no seed for a table that covers two states
    results = _flop_results(10e-12, 40e-12)
    del results[FLOP]["timing"][1]["states"]
    cells = {FLOP: load_cell("sky130A", FLOP)}
    with pytest.raises(ValueError, match="state"):
        runner.plan(FLOP_ROWS, cells, 0.125e-12, runner.state_tables(results))


@pytest.mark.parametrize("garble", ["text", "short row", "nan"])
def test_garbled_state_table_fails(garble):
    results = _flop_results(10e-12, 40e-12)
    table = results[FLOP]["timing"][1]["states"]["rise_constraint"]["D0_DE1_SCD1"]
    if garble == "text":
        table[1][1] = "x"
    elif garble == "short row":
        table[2].pop()
    else:
        table[0][2] = float("nan")
    cells = {FLOP: load_cell("sky130A", FLOP)}
    with pytest.raises(ValueError):
        runner.plan(FLOP_ROWS, cells, 0.125e-12, runner.state_tables(results))


def test_missing_pulse_direction_fails():
    results = _results(CELL, _pulse_timing(200e-12, 190e-12))
    del results[CELL]["timing"][0]["states"]["fall_constraint"]["fall"]
    rows = [_row("fall_constraint", "min_pulse_width", "GATE_N", "GATE_N", 1e-10, None, 2e-10, "constraint")]
    cells = {CELL: load_cell("sky130A", CELL)}
    with pytest.raises(ValueError, match="state fall"):
        runner.plan(rows, cells, 0.125e-12, runner.state_tables(results))


@pytest.mark.parametrize("derate", [1.0, 0.5])
def test_direct_values_scale_slews_only(derate):
    key = ("c", "Q", "D", "combinational", None, None, "rise_transition", 1, 2)
    delay_key = key[:6] + ("cell_rise",) + key[7:]
    lookup = {key: [("c", "task", 0, "rise_transition")], delay_key: [("c", "task", 0, "cell_rise")]}
    collected = {("c", "task"): {"values": {(0, 0): {"rise_transition": 30.0, "cell_rise": 100.0}}}}
    values = runner.direct_values(collected, lookup, derate)
    assert values[key] == pytest.approx(30e-12 / derate)
    assert values[delay_key] == pytest.approx(100e-12)


def test_direct_values_leave_failed_points_out():
    lookup = {("k",): [("c", "task", 3, "value")]}
    collected = {("c", "task"): {"values": {}}}
    assert runner.direct_values(collected, lookup, 1.0) == {}


@pytest.mark.parametrize("rise, fall", [(130.0, 125.0), (125.0, 130.0)])
def test_pulse_direct_value_is_the_wider(rise, fall):
    lookup = {("k",): [("c", "up", 0, "value"), ("c", "down", 0, "value")]}
    collected = {("c", "up"): {"values": {(0, 0): {"value": rise}}},
                 ("c", "down"): {"values": {(0, 0): {"value": fall}}}}
    assert runner.direct_values(collected, lookup, 1.0)[("k",)] == pytest.approx(130e-12)


def test_pulse_with_one_direction_failed_has_no_direct_value():
    lookup = {("k",): [("c", "up", 0, "value"), ("c", "down", 0, "value")]}
    collected = {("c", "up"): {"values": {(0, 0): {"value": 130.0}}}, ("c", "down"): {"values": {}}}
    assert runner.direct_values(collected, lookup, 1.0) == {}


def test_check_without_run_results_fails(tmp_path, capsys):
    # The seeds come from the run's own tables; without them the check does not start
    from vodrift.config import ROOT, load_config
    config = load_config()
    assert runner.check_unseen(config, ROOT / "lib" / "sky130A" / "tt_025C_1v80.lib", tmp_path, 1) == 1
    assert "no results" in capsys.readouterr().err
    (tmp_path / "results.json").write_text("{}")
    assert runner.check_unseen(config, ROOT / "lib" / "sky130A" / "tt_025C_1v80.lib", tmp_path, 1) == 1
    assert "no table" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Second simulation of one unseen point
# -----------------------------------------------------------------------------

@pytest.mark.sky130
def test_spline_seeded_unseen_point_agrees_with_a_wide_search(tmp_path):
    # D setup of dlxtn_1, rising D, at the geometric midpoints of the 0.3162
    # to 0.5 ns intervals of both slews: once from a bracket of one step at the
    # spline of the committed run's table, once alone from the wide bracket
    import json
    import math
    from pathlib import Path

    from vodrift import spice
    from vodrift.config import ROOT, load_config
    from vodrift.measure import benches, decks, run

    config = load_config()
    adapter, cells, header, netlists, _ = run.prepare(config, tmp_path / "prepare")
    cell = cells[CELL]
    source = next(t for t in benches.tasks_for_cell(cell) if t.name == "D_setup_rise")
    slews = [s * 1e-9 for s in cell["grids"]["constraint_slew"]]
    x = y = math.sqrt(slews[6] * slews[7])
    from vodrift.measure import blocks
    results = blocks.results_of(ROOT / "lib" / "sky130A" / "tt_025C_1v80.run", [CELL])
    seed = runner.spline_seed(runner.state_tables(results), (CELL, "D", "setup_rising", None, "rise_constraint"),
                              None, True, x, y)
    seeded = benches.Task("search", "seeded", CELL, [(0, 0, x, y)],
                          {**source.spec, "seeds": [seed], "bracket": 0.125e-12})
    wide = benches.Task("search", "wide", CELL, [(0, 0, x, y)], dict(source.spec))
    path, text = netlists[CELL]
    jobs = []
    for task in (seeded, wide):
        deck = decks.job_deck([task], cell, config, header, adapter, str(Path(path).resolve()), text)
        jobs.append((tmp_path / task.name, deck, adapter.spiceinit_lines(), [(task.name, 0)]))
    first, second = spice.run_jobs(jobs, 2)
    near, alone = first["values"][("seeded", 0)], second["values"][("wide", 0)]
    assert near["trials"] < alone["trials"]
    assert abs(near["value"] - alone["value"]) <= 0.25


# The two DE setups of the flop differ only in their when, so each report row names it
def test_report_rows_name_the_when_of_their_arc(tmp_path):
    summary = {"count": 2, "misses": 0, "failures": 0, "worst_by_table": {
        (FLOP, "DE", "CLK", "setup_rising", "D&!SCE", "rise_constraint"):
            {"error": -1.189e-12, "bound": 2e-12, "status": "pass"},
        (FLOP, "DE", "CLK", "setup_rising", "!D&!SCE", "rise_constraint"):
            {"error": 0.933e-12, "bound": 2e-12, "status": "pass"},
        (FLOP, "Q", "CLK", "rising_edge", None, "cell_rise"):
            {"error": -6.886e-12, "bound": 16.674e-12, "status": "pass"}}}
    path = tmp_path / "report.md"
    runner.write_report(path, {"name": "case"}, tmp_path / "case.lib", summary, {"transients": 4},
                        {"ngspice": "45", "source": "0" * 64, "commit": "c"})
    text = path.read_text()
    assert f"| {FLOP} | CLK to DE setup_rising when D&!SCE | rise_constraint | -1.189 | 2.000 | pass |" in text
    assert f"| {FLOP} | CLK to DE setup_rising when !D&!SCE | rise_constraint | 0.933 | 2.000 | pass |" in text
    assert f"| {FLOP} | CLK to Q rising_edge | cell_rise | -6.886 | 16.674 | pass |" in text
