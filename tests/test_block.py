# -----------------------------------------------------------------------------
# tests/test_block.py : sample tables cut to a block of their grid
# -----------------------------------------------------------------------------

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from test_config import BASE as LATCH_CONFIG
from vodrift.config import ConfigError, load_cell, load_config
from vodrift.measure import benches, run

ROOT = Path(__file__).parent.parent
LATCH = "sky130_fd_sc_hd__dlxtn_1"
FLOP = "sky130_fd_sc_hd__sedfxtp_4"
FLOP_POINT = ROOT / "tests" / "cases" / "block" / "sky130A_tt_025C_1v80_flop_point.toml"
DELAY_KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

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


# -----------------------------------------------------------------------------
# Two-state tables of the scan flop
# -----------------------------------------------------------------------------

def _flop_config(tmp_path, sample, block):
    text = FLOP_POINT.read_text().split("[sample]")[0]
    path = tmp_path / "flop.toml"
    path.write_text(text + f"[sample]\n{FLOP} = {json.dumps(sample)}\n\n[block.{FLOP}]\n{block}")
    return path


def _flop_tasks(config):
    return run.select_tasks(config, {FLOP: load_cell("sky130A", FLOP)})[FLOP]


@pytest.mark.parametrize("low, high", [(2.0, 3.0), (3.0, 2.0)])
def test_states_give_their_larger_value_inside_a_block(low, high):
    one = [[None, None], [None, low]]
    other = [[None, None], [None, high]]
    assert run.worst([one, other]) == [[None, None], [None, 3.0]]
    assert run.slowest([{"cell_rise": one, "cell_fall": other}, {"cell_rise": other, "cell_fall": one}]) == \
        {"cell_rise": [[None, None], [None, 3.0]], "cell_fall": [[None, None], [None, 3.0]]}


def test_entry_that_one_state_lacks_stays_empty():
    assert run.worst([[[1.0, None]], [[None, 2.0]]]) == [[None, None]]
    assert run.slowest([{"cell_rise": [[1.0]]}, {"cell_rise": [[None]]}]) == {"cell_rise": [[None]]}


@pytest.mark.parametrize("first", [0, 1])
def test_one_point_block_of_two_state_tables_is_the_worst_state(tmp_path, first):
    config = load_config(_flop_config(tmp_path, ["CLK_Q_rising_edge", "SCE_DE_setup_rise"],
                                      'CLK_Q_rising_edge = {rows = [3, 3], columns = [2, 2]}\n'
                                      'SCE_DE_setup_rise = {rows = [4, 4], columns = [5, 5]}\n'))
    cell = load_cell("sky130A", FLOP)
    tasks = _flop_tasks(config)
    assert [(task.name, [p[:2] for p in task.points]) for task in tasks] == [
        ("CLK_Q_rising_edge_DE1_SCE0", [(3, 2)]), ("CLK_Q_rising_edge_DE0_SCE1", [(3, 2)]),
        ("SCE_DE_setup_rise_D0_DE1_SCD1", [(4, 5)]), ("SCE_DE_setup_rise_D1_DE1_SCD0", [(4, 5)])]

    # Each state is the slower in one delay table and the faster in the other
    delays = [{"cell_rise": 210.0, "cell_fall": 430.0, "rise_transition": 26.0, "fall_transition": 74.0},
              {"cell_rise": 195.0, "cell_fall": 445.0, "rise_transition": 27.0, "fall_transition": 73.0}]
    setups = [118.0, 264.0]
    if first:
        delays.reverse()
        setups.reverse()
    collected = {}
    for task in tasks:
        state = 0 if task.name.endswith(("DE1_SCE0", "D0_DE1_SCD1")) else 1
        fields = delays[state] if task.kind == "delay" else {"value": setups[state]}
        collected[(FLOP, task.name)] = {"values": {(3, 2) if task.kind == "delay" else (4, 5): fields},
                                        "failures": {}}
    results = run.assemble({FLOP: cell}, collected, {"slew_derate_from_library": 1.0}, 1.8, run.blocks_of(config))
    assert results[FLOP]["failed"] == []
    groups = {(t["pin"], t["timing_type"]): t for t in results[FLOP]["timing"]}

    delay = groups[("Q", "rising_edge")]
    assert delay["index_1"] == [cell["grids"]["slew"][3] * 1e-9]
    assert delay["index_2"] == [cell["grids"]["load"]["Q"][2] * 1e-12]
    expected = {"cell_rise": 210.0, "cell_fall": 445.0, "rise_transition": 27.0, "fall_transition": 74.0}
    for key in DELAY_KEYS:
        assert math.isclose(delay["tables"][key][0][0], expected[key] * 1e-12), key

    setup = groups[("SCE", "setup_rising")]
    slews = cell["grids"]["constraint_slew"]
    assert setup["index_1"] == [slews[4] * 1e-9] and setup["index_2"] == [slews[5] * 1e-9]
    assert math.isclose(setup["tables"]["rise_constraint"][0][0], 264.0e-12)
    kept = setup["states"]["rise_constraint"]
    assert sorted(kept) == ["D0_DE1_SCD1", "D1_DE1_SCD0"]
    assert sorted(table[0][0] for table in kept.values()) == pytest.approx([118.0e-12, 264.0e-12])


@pytest.mark.parametrize("table", ["CLK_Q_rising_edge_DE0_SCE1", "SCE_DE_setup_rise_D1_DE1_SCD0"])
def test_block_point_that_one_state_did_not_give_is_refused(tmp_path, table):
    config = load_config(_flop_config(tmp_path, ["CLK_Q_rising_edge", "SCE_DE_setup_rise"],
                                      'CLK_Q_rising_edge = {rows = [0, 0], columns = [0, 0]}\n'
                                      'SCE_DE_setup_rise = {rows = [0, 0], columns = [0, 0]}\n'))
    collected = {}
    for task in _flop_tasks(config):
        fields = dict.fromkeys(DELAY_KEYS, 100.0) if task.kind == "delay" else {"value": 50.0}
        values = {} if task.name == table else {(0, 0): fields}
        collected[(FLOP, task.name)] = {"values": values, "failures": {}}
    with pytest.raises(ValueError, match=r"incomplete table \w+ of \w+ to \w+ \w+ when .*: no value at row and column \(0, 0\)"):
        run.assemble({FLOP: load_cell("sky130A", FLOP)}, collected, {"slew_derate_from_library": 1.0}, 1.8,
                     run.blocks_of(config))


def test_block_at_the_last_point_of_two_state_tables_is_kept(tmp_path):
    config = load_config(_flop_config(tmp_path, ["CLK_Q_rising_edge", "SCE_DE_setup_rise"],
                                      'CLK_Q_rising_edge = {rows = [6, 6], columns = [6, 6]}\n'
                                      'SCE_DE_setup_rise = {rows = [10, 10], columns = [10, 10]}\n'))
    assert {task.name: [p[:2] for p in task.points] for task in _flop_tasks(config)} == {
        "CLK_Q_rising_edge_DE1_SCE0": [(6, 6)], "CLK_Q_rising_edge_DE0_SCE1": [(6, 6)],
        "SCE_DE_setup_rise_D0_DE1_SCD1": [(10, 10)], "SCE_DE_setup_rise_D1_DE1_SCD0": [(10, 10)]}


FLOP_REFUSED = [
    (["CLK_Q_rising_edge"], 'CLK_Q_rising_edge = {rows = [7, 7], columns = [0, 0]}\n', "reaches past the grid"),
    (["CLK_Q_rising_edge"], 'CLK_Q_rising_edge = {rows = [0, 0], columns = [6, 7]}\n', "reaches past the grid"),
    (["SCE_DE_setup_rise"], 'SCE_DE_setup_rise = {rows = [11, 11], columns = [0, 0]}\n', "reaches past the grid"),
    (["SCE_DE_setup_rise"], 'SCE_DE_setup_rise = {rows = [0, 0], columns = [0, 11]}\n', "reaches past the grid"),
    (["SCE_DE_setup_rise"], 'SCE_DE_setup_rise = {rows = [0, 0]}\n', "columns are given"),
    (["SCE_DE_setup_rise"], 'SCE_DE_setup_fall = {rows = [0, 0], columns = [0, 0]}\n', "which the sample does not"),
    (["SCE_DE_setup"], 'SCE_DE_setup = {rows = [0, 0], columns = [0, 0]}\n', "has no tables"),
]


@pytest.mark.parametrize("sample, block, words", FLOP_REFUSED)
def test_wrong_block_of_two_state_tables_is_refused(tmp_path, sample, block, words):
    with pytest.raises(ConfigError, match=words):
        _flop_tasks(load_config(_flop_config(tmp_path, sample, block)))


def _vodrift_run(tmp_path, config):
    command = [sys.executable, "-m", "vodrift.cli", "run", str(config), "--workers", "2",
               "--run-dir", str(tmp_path / "run"), "--lib-dir", str(tmp_path / "lib")]
    return subprocess.run(command, env={**os.environ, "PYTHONPATH": str(ROOT)}, cwd=tmp_path,
                          capture_output=True, text=True, timeout=600)


@pytest.mark.sky130
@pytest.mark.parametrize("sample, block, words", [FLOP_REFUSED[0], FLOP_REFUSED[-2]])
def test_wrong_block_stops_the_run_before_any_deck(tmp_path, sample, block, words):
    # An earlier run's record in the same folder is left as it was
    (tmp_path / "run").mkdir()
    earlier = {name: f"{{\"earlier\": \"{name}\"}}\n" for name in ("manifest.json", "results.json", "stats.json")}
    for name, text in earlier.items():
        (tmp_path / "run" / name).write_text(text)
    result = _vodrift_run(tmp_path, _flop_config(tmp_path, sample, block))
    assert result.returncode == 2, result.stdout + result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("vodrift: ") and words in lines[0]
    assert not (tmp_path / "run" / "cells").exists() and not (tmp_path / "lib").exists()
    assert {name: (tmp_path / "run" / name).read_text() for name in earlier} == earlier


@pytest.mark.sky130
def test_one_point_run_of_two_state_tables_writes_the_worst_state(tmp_path):
    result = _vodrift_run(tmp_path, FLOP_POINT)
    assert result.returncode == 0, result.stdout + result.stderr
    stats = json.loads((tmp_path / "run" / "stats.json").read_text())
    assert stats["decks"] == 4 and stats["read_back"] == 0

    # Each state's own value at the point, as its deck printed it
    printed = {}
    for log in sorted((tmp_path / "run" / "cells" / FLOP / "work").glob("*/ngspice.log")):
        for name, fields in re.findall(r"^VR (\S+) 0 (.*)$", log.read_text(), re.M):
            printed[name] = {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", fields)}
    assert len(printed) == 4

    results = json.loads((tmp_path / "run" / "results.json").read_text())[FLOP]
    assert results["failed"] == []
    groups = {(t["pin"], t["timing_type"]): t for t in results["timing"]}
    delay = groups[("Q", "rising_edge")]
    for key in ("cell_rise", "cell_fall"):
        states = [printed[f"CLK_Q_rising_edge_{label}"][key] for label in ("DE1_SCE0", "DE0_SCE1")]
        assert delay["tables"][key] == [[pytest.approx(max(states) * 1e-12)]], key
    setup = groups[("SCE", "setup_rising")]
    states = [printed[f"SCE_DE_setup_rise_{label}"]["value"] for label in ("D0_DE1_SCD1", "D1_DE1_SCD0")]
    assert setup["tables"]["rise_constraint"] == [[pytest.approx(max(states) * 1e-12)]]

    # One-point tables in the library
    text = (tmp_path / "lib" / "sky130A" / "tt_025C_1v80_flop_point.lib").read_text()
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint"):
        values = re.findall(r'\b%s \("\w+_1x1"\) \{[^}]*?values \("([-\d.]+)"\);' % key, text)
        assert len(values) == 1, key
    value = re.search(r'rise_constraint \("\w+_1x1"\) \{[^}]*?values \("([-\d.]+)"\);', text).group(1)
    assert float(value) == pytest.approx(max(states) * 1e-3, abs=1e-9)
