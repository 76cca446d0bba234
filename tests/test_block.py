# -----------------------------------------------------------------------------
# tests/test_block.py : sample tables cut to a block of their grid
# -----------------------------------------------------------------------------

import math

import pytest

from test_config import BASE as LATCH_CONFIG
from vodrift.config import ConfigError, load_cell, load_config
from vodrift.measure import benches, run

LATCH = "sky130_fd_sc_hd__dlxtn_1"

BASE = LATCH_CONFIG + '''
[sample]
sky130_fd_sc_hd__dlxtn_1 = ["D_Q_combinational", "D_setup_rise", "D_setup_fall", "GATE_N_pulse_low_rise",
                            "GATE_N_pulse_low_fall", "capacitance"]
'''


def _config(tmp_path, block):
    path = tmp_path / "case.toml"
    path.write_text(BASE + "\n[block.sky130_fd_sc_hd__dlxtn_1]\n" + block)
    return load_config(path)


def _tasks(config):
    return {task.name: task for task in run.select_tasks(config, {LATCH: load_cell("sky130A", LATCH)})[LATCH]}


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

def test_block_keeps_its_points_only(tmp_path):
    config = _config(tmp_path, 'D_Q_combinational = {rows = [5, 5], columns = [2, 3]}\n'
                               'D_setup_rise = {rows = [9, 10], columns = [0, 0]}\n'
                               'GATE_N_pulse_low_rise = {rows = [10, 10]}\n')
    tasks = _tasks(config)
    assert [p[:2] for p in tasks["D_Q_combinational"].points] == [(5, 2), (5, 3)]
    assert [p[:2] for p in tasks["D_setup_rise"].points] == [(9, 0), (10, 0)]
    assert [p[:2] for p in tasks["GATE_N_pulse_low_rise"].points] == [(10, None)]
    assert len(tasks["D_setup_fall"].points) == 121
    assert len(tasks["GATE_N_pulse_low_fall"].points) == 22


@pytest.mark.parametrize("block, words", [
    ('D_setup_rise = {rows = [10, 11], columns = [0, 0]}\n', "reaches past the grid"),
    ('D_setup_rise = {rows = [0, 0], columns = [10, 11]}\n', "reaches past the grid"),
    ('D_Q_combinational = {rows = [0, 0], columns = [0, 7]}\n', "reaches past the grid"),
    ('GATE_N_pulse_low_rise = {rows = [21, 22]}\n', "reaches past the grid"),
    ('GATE_N_pulse_low_rise = {rows = [1, 1], columns = [0, 0]}\n', "columns are given"),
    ('D_setup_rise = {rows = [1, 1]}\n', "columns are given"),
    ('capacitance = {rows = [0, 0]}\n', "no grid to cut"),
])
def test_block_outside_its_table_is_refused(tmp_path, block, words):
    with pytest.raises(ConfigError, match=words):
        _tasks(_config(tmp_path, block))


def test_block_at_the_last_row_is_kept(tmp_path):
    tasks = _tasks(_config(tmp_path, 'D_setup_rise = {rows = [10, 10], columns = [10, 10]}\n'))
    assert [p[:2] for p in tasks["D_setup_rise"].points] == [(10, 10)]


@pytest.mark.parametrize("block, words", [
    ('D_hold_fall = {rows = [0, 0], columns = [0, 0]}\n', "which the sample does not"),
    ('D_setup_rise = {rows = [2, 1], columns = [0, 0]}\n', "FIRST <= LAST"),
    ('D_setup_rise = {rows = [-1, 1], columns = [0, 0]}\n', "FIRST <= LAST"),
    ('D_setup_rise = {rows = [0.5, 1], columns = [0, 0]}\n', "FIRST <= LAST"),
    ('D_setup_rise = {rows = [0], columns = [0, 0]}\n', "FIRST <= LAST"),
    ('D_setup_rise = {columns = [0, 0]}\n', "takes rows"),
    ('D_setup_rise = {rows = [0, 0], slews = [0, 0]}\n', "takes rows"),
    ('D_setup_rise = "0 0"\n', "takes rows"),
])
def test_garbled_block_fails(tmp_path, block, words):
    with pytest.raises(ConfigError, match=words):
        _config(tmp_path, block)


def test_block_without_a_sample_fails(tmp_path):
    path = tmp_path / "case.toml"
    path.write_text(BASE.split("[sample]")[0] + '[block.sky130_fd_sc_hd__dlxtn_1]\nD_setup_rise = '
                    '{rows = [0, 0], columns = [0, 0]}\n')
    with pytest.raises(ConfigError, match="needs a sample"):
        load_config(path)


# -----------------------------------------------------------------------------
# Tables of a block
# -----------------------------------------------------------------------------

def test_block_tables_carry_their_own_index_values(tmp_path):
    config = _config(tmp_path, 'D_Q_combinational = {rows = [5, 6], columns = [2, 3]}\n'
                               'D_setup_rise = {rows = [9, 10], columns = [1, 1]}\n'
                               'D_setup_fall = {rows = [9, 10], columns = [1, 1]}\n'
                               'GATE_N_pulse_low_rise = {rows = [3, 4]}\n'
                               'GATE_N_pulse_low_fall = {rows = [3, 4]}\n')
    cell = load_cell("sky130A", LATCH)
    collected = {}
    for task in _tasks(config).values():
        if task.kind == "delay":
            values = {p[:2]: {key: 100.0 + p[0] + 10 * p[1] for key in
                              ("cell_rise", "cell_fall", "rise_transition", "fall_transition")} for p in task.points}
        elif task.kind == "capacitance":
            values = {p[:2]: {"charge_rise": -2.0, "charge_fall": 2.0} for p in task.points}
        else:
            values = {p[:2]: {"value": 50.0 + p[0] + 10 * (p[1] or 0)} for p in task.points}
        collected[(LATCH, task.name)] = {"values": values, "failures": {}}
    results = run.assemble({LATCH: cell}, collected, {"slew_derate_from_library": 1.0}, 1.8, run.blocks_of(config))
    groups = {(t["pin"], t["timing_type"]): t for t in results[LATCH]["timing"]}
    slews, loads = cell["grids"]["slew"], cell["grids"]["load"]["Q"]
    constraint = cell["grids"]["constraint_slew"]

    delay = groups[("Q", "combinational")]
    assert delay["index_1"] == [s * 1e-9 for s in slews[5:7]]
    assert delay["index_2"] == [c * 1e-12 for c in loads[2:4]]
    assert math.isclose(delay["tables"]["cell_rise"][1][0], (100.0 + 6 + 20) * 1e-12)

    setup = groups[("D", "setup_" + run.closing_edge(cell))]
    assert setup["index_1"] == [s * 1e-9 for s in constraint[9:11]]
    assert setup["index_2"] == [constraint[1] * 1e-9]
    assert math.isclose(setup["tables"]["rise_constraint"][1][0], (50.0 + 10 + 10) * 1e-12)
    assert set(setup["tables"]) == {"rise_constraint", "fall_constraint"}

    pulse = groups[("GATE_N", "min_pulse_width")]
    assert len(pulse["index_1"]) == 2 and math.isclose(pulse["tables"]["fall_constraint"][0], 53.0e-12)


def test_two_blocks_in_one_timing_group_must_agree(tmp_path):
    config = _config(tmp_path, 'D_setup_rise = {rows = [9, 10], columns = [1, 1]}\n'
                               'D_setup_fall = {rows = [9, 10], columns = [1, 2]}\n')
    cell = load_cell("sky130A", LATCH)
    collected = {(LATCH, task.name): {"values": {p[:2]: {"value": 50.0} for p in task.points}, "failures": {}}
                 for task in _tasks(config).values() if task.kind == "search"}
    with pytest.raises(ValueError, match="another block"):
        run.assemble({LATCH: cell}, collected, {"slew_derate_from_library": 1.0}, 1.8, run.blocks_of(config))


def test_liberty_keys_name_every_assembled_table():
    # Each table that assemble writes is named by the task table that fills it
    for name in ("sky130_fd_sc_hd__sdlclkp_2", LATCH, "sky130_fd_sc_hd__sedfxtp_4"):
        cell = load_cell("sky130A", name)
        keys = run.liberty_keys(cell)
        collected = {}
        for task in benches.tasks_for_cell(cell):
            if task.kind == "delay":
                values = {p[:2]: dict.fromkeys(("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
                                               100.0) for p in task.points}
            elif task.kind == "capacitance":
                values = {p[:2]: {"charge_rise": -2.0, "charge_fall": 2.0} for p in task.points}
            else:
                values = {p[:2]: {"value": 50.0} for p in task.points}
            collected[(name, task.name)] = {"values": values, "failures": {}}
        entry = run.assemble({name: cell}, collected, {"slew_derate_from_library": 1.0}, 1.8)[name]
        assembled = {(t["pin"], t["related_pin"], t["timing_type"], t.get("when"), table)
                     for t in entry["timing"] for table in t["tables"]}
        assembled |= {(pin, "", "capacitance", None, f"{edge}_capacitance")
                      for pin in entry["capacitance"] for edge in ("rise", "fall")}
        named = set().union(*keys.values())
        assert assembled == named, name
