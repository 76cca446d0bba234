# -----------------------------------------------------------------------------
# tests/test_config.py : configuration and cell file loading
# -----------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from vodrift.config import OPTION_KEYS, SEARCH, ConfigError, load_cell, load_config

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
LATCH = "sky130_fd_sc_hd__dlxtn_1"

BASE = '''kit    = "sky130A"
corner = "tt"
vdd    = 1.8
temp   = 25
cells  = ["sky130_fd_sc_hd__dlxtn_1"]
'''


def _config(tmp_path, text):
    path = tmp_path / "case.toml"
    path.write_text(text)
    return load_config(path)


def _latch(tmp_path, old, new):
    original = (ROOT / "cells" / "sky130A" / f"{LATCH}.toml").read_text()
    assert old in original
    folder = tmp_path / "cells" / "sky130A"
    folder.mkdir(parents=True)
    (folder / f"{LATCH}.toml").write_text(original.replace(old, new, 1))
    return load_cell("sky130A", LATCH, root=tmp_path)


def test_default_configuration():
    config = load_config()
    assert config["name"] == "sky130A_tt_025C_1v80"
    assert config["kit"] == "sky130A" and config["vdd"] == 1.8
    assert config["flags"] == []


def test_unknown_kit_fails():
    with pytest.raises(ConfigError, match="unknown kit 'nokit'"):
        load_config(CASES / "nokit.toml")


def test_missing_file_fails():
    with pytest.raises(ConfigError, match="no such file"):
        load_config(CASES / "absent.toml")


def test_unknown_option_value_fails():
    with pytest.raises(ConfigError, match="method"):
        load_config(CASES / "bad_option.toml")


@pytest.mark.parametrize("name, flagged", [("edge_temperature", False), ("hot", True),
                                           ("edge_cold_temperature", False), ("cold", True)])
def test_temperature_just_past_range_is_flagged(name, flagged):
    config = load_config(CASES / f"{name}.toml")
    assert bool(config["flags"]) == flagged
    if flagged:
        assert "model extrapolation" in config["flags"][0]
    else:
        assert config["flags"] == []


# -----------------------------------------------------------------------------
# Supply and simulator options
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("vdd", ["0", "0.0", "-1.8"])
def test_supply_not_above_zero_fails(tmp_path, vdd):
    with pytest.raises(ConfigError, match="vdd must be positive"):
        _config(tmp_path, BASE.replace("vdd    = 1.8", f"vdd    = {vdd}"))


def test_small_supply_loads(tmp_path):
    assert _config(tmp_path, BASE.replace("vdd    = 1.8", "vdd    = 1e-3"))["vdd"] == 1e-3


NUMERIC_OPTIONS = sorted(OPTION_KEYS - {"method"})


def test_numeric_options_are_the_expected_six():
    assert NUMERIC_OPTIONS == ["abstol", "chgtol", "maxstep", "reltol", "trtol", "vntol"]


@pytest.mark.parametrize("key", NUMERIC_OPTIONS)
def test_option_at_zero_fails(tmp_path, key):
    with pytest.raises(ConfigError, match=f"options.{key} must be positive"):
        _config(tmp_path, BASE + f"\n[options]\n{key} = 0\n")


@pytest.mark.parametrize("key", NUMERIC_OPTIONS)
def test_small_positive_option_loads(tmp_path, key):
    config = _config(tmp_path, BASE + f"\n[options]\n{key} = 1e-15\n")
    assert config["options"] == {key: 1e-15}


@pytest.mark.parametrize("key", NUMERIC_OPTIONS)
def test_option_given_as_text_fails(tmp_path, key):
    with pytest.raises(ConfigError, match=f"options.{key} must be a finite number"):
        _config(tmp_path, BASE + f'\n[options]\n{key} = "1e-4"\n')


def test_cell_named_twice_fails(tmp_path):
    text = BASE.replace(f'cells  = ["{LATCH}"]', f'cells  = ["{LATCH}", "sky130_fd_sc_hd__sdlclkp_2", "{LATCH}"]')
    with pytest.raises(ConfigError, match="named twice"):
        _config(tmp_path, text)


def test_garbled_cell_file_fails(tmp_path):
    folder = tmp_path / "cells" / "sky130A"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "garbled_cell.toml", folder / "sky130_fd_sc_hd__dlxtn_1.toml")
    with pytest.raises(ConfigError, match="not valid TOML"):
        load_cell("sky130A", "sky130_fd_sc_hd__dlxtn_1", root=tmp_path)


def test_cell_with_unknown_arc_pin_fails(tmp_path):
    folder = tmp_path / "cells" / "sky130A"
    folder.mkdir(parents=True)
    text = (ROOT / "cells" / "sky130A" / "sky130_fd_sc_hd__dlxtn_1.toml").read_text()
    text = text.replace('related_pin   = "GATE_N"\nrelated_edge', 'related_pin   = "CLK"\nrelated_edge')
    (folder / "sky130_fd_sc_hd__dlxtn_1.toml").write_text(text)
    with pytest.raises(ConfigError, match="unknown pin 'CLK'"):
        load_cell("sky130A", "sky130_fd_sc_hd__dlxtn_1", root=tmp_path)


# -----------------------------------------------------------------------------
# Cell files
# -----------------------------------------------------------------------------

CONSTRAINT_LOAD = "constraint_load = 0.0017\n"


@pytest.mark.parametrize("line", ["constraint_load = 0\n", "constraint_load = -0.0017\n", "",
                                  'constraint_load = "0.0017"\n'])
def test_constraint_load_not_a_positive_number_fails(tmp_path, line):
    with pytest.raises(ConfigError, match="constraint_load must be a positive number"):
        _latch(tmp_path, CONSTRAINT_LOAD, line)


def test_small_constraint_load_loads(tmp_path):
    cell = _latch(tmp_path, CONSTRAINT_LOAD, "constraint_load = 1e-6\n")
    assert cell["grids"]["constraint_load"] == 1e-6


# TOML takes true, nan and inf as values
@pytest.mark.parametrize("value", ["true", "nan", "inf"])
def test_constraint_load_that_is_no_finite_number_fails(tmp_path, value):
    with pytest.raises(ConfigError, match="constraint_load"):
        _latch(tmp_path, CONSTRAINT_LOAD, f"constraint_load = {value}\n")


# Side states of the D to Q arc
STATE = "state         = { GATE_N = 0 }\n"


def test_several_side_states_load(tmp_path):
    cell = _latch(tmp_path, STATE, "states        = [{ GATE_N = 0 }, { GATE_N = 1 }]\n")
    assert cell["arc"][0]["states"] == [{"GATE_N": 0}, {"GATE_N": 1}]


@pytest.mark.parametrize("line, message", [
    ("states        = [{ GATE_N = 0 }, { GATE_N = 0 }]\n", "given twice"),
    ("states        = [{ GATE_N = 0 }, { D = 1 }]\n", "same pins"),
    ("states        = [{ GATE_N = 0 }, { GATE_N = 2 }]\n", "must be 0 or 1"),
    (STATE + "states        = [{ GATE_N = 0 }, { GATE_N = 1 }]\n", "both state and states"),
])
def test_bad_side_states_fail(tmp_path, line, message):
    with pytest.raises(ConfigError, match=f"arc 1.*{message}"):
        _latch(tmp_path, STATE, line)


def test_side_states_on_a_constraint_load(tmp_path):
    cell = _latch(tmp_path, 'related_edge  = "rise"\n',
                  'related_edge  = "rise"\nstates        = [{ GATE_N = 0 }, { GATE_N = 1 }]\n')
    assert cell["arc"][2]["states"] == [{"GATE_N": 0}, {"GATE_N": 1}]


def test_side_states_on_a_pulse_width_fail(tmp_path):
    with pytest.raises(ConfigError, match="arc 4: only delay, constraint and capacitance arcs"):
        _latch(tmp_path, 'pulse         = "low"\n',
               'pulse         = "low"\nstates        = [{ D = 0 }, { D = 1 }]\n')


def test_stored_value_in_a_state_loads_only_for_a_flop(tmp_path):
    # IQ is the flop's stored value, not a pin; the latch file has no ff group
    with pytest.raises(ConfigError, match="arc 3 names unknown pin 'IQ'"):
        _latch(tmp_path, 'related_edge  = "rise"\n', 'related_edge  = "rise"\nstate         = { IQ = 1 }\n')
    cell = load_cell("sky130A", "sky130_fd_sc_hd__sedfxtp_4")
    assert {"SCE": 0, "D": 1, "IQ": 0} == next(a for a in cell["arc"] if a.get("pin") == "DE")["state"]


FLOP = "sky130_fd_sc_hd__sedfxtp_4"
DE_D_ARC = '''label         = "DE_D"
pin           = "DE"
related_pin   = "CLK"
related_edge  = "rise"
when          = "D&!SCE"
state         = { SCE = 0, D = 1, IQ = 0 }
'''


def _flop(tmp_path, old, new):
    original = (ROOT / "cells" / "sky130A" / f"{FLOP}.toml").read_text()
    assert old in original
    folder = tmp_path / "cells" / "sky130A"
    folder.mkdir(parents=True)
    (folder / f"{FLOP}.toml").write_text(original.replace(old, new, 1))
    return load_cell("sky130A", FLOP, root=tmp_path)


def test_when_of_each_de_arc_holds_in_its_state(tmp_path):
    cell = _flop(tmp_path, DE_D_ARC, DE_D_ARC)
    whens = {arc["label"]: arc["when"] for arc in cell["arc"] if arc.get("pin") == "DE"}
    assert whens == {"DE_D": "D&!SCE", "DE_nD": "!D&!SCE"}


@pytest.mark.parametrize("old, new, message", [
    # The whens of the two states swapped over
    ('when          = "D&!SCE"', 'when          = "!D&!SCE"', "is false in its state D = 1, IQ = 0, SCE = 0"),
    # One level past what the when allows
    ("state         = { SCE = 0, D = 1, IQ = 0 }", "state         = { SCE = 1, D = 1, IQ = 0 }",
     "when 'D&!SCE' is false in its state D = 1, IQ = 0, SCE = 1"),
    ('when          = "D&!SCE"', 'when          = "D&!SCD"', "names SCD, which its state does not set"),
    ('when          = "D&!SCE"', 'when          = "D&!"', "is not a Boolean function"),
    ('when          = "D&!SCE"', 'when          = "D&^SCE"', "'^' is not a Liberty operator"),
    ('when          = "D&!SCE"', 'when          = ""', "when must be a Liberty function"),
])
def test_when_that_does_not_fit_its_state_fails(tmp_path, old, new, message):
    with pytest.raises(ConfigError, match=re.escape(message)):
        _flop(tmp_path, DE_D_ARC, DE_D_ARC.replace(old, new))


def test_two_constraint_arcs_of_one_name_fail(tmp_path):
    with pytest.raises(ConfigError, match="are both named 'DE_nD'; give each a label"):
        _flop(tmp_path, 'label         = "DE_D"', 'label         = "DE_nD"')


def test_two_constraint_arcs_of_one_pin_and_when_fail(tmp_path):
    text = 'when          = "!D&!SCE"\nstate         = { SCE = 0, D = 0, IQ = 1 }'
    with pytest.raises(ConfigError, match="constrain DE against CLK under the same when"):
        _flop(tmp_path, text, 'when          = "D&!SCE"\nstate         = { SCE = 0, D = 1, IQ = 0 }')


def test_two_unlabelled_constraint_arcs_of_one_pin_fail(tmp_path):
    original = (ROOT / "cells" / "sky130A" / f"{FLOP}.toml").read_text()
    text = original.replace('label         = "DE_D"\n', "").replace('label         = "DE_nD"\n', "")
    folder = tmp_path / "cells" / "sky130A"
    folder.mkdir(parents=True)
    (folder / f"{FLOP}.toml").write_text(text)
    with pytest.raises(ConfigError, match="are both named 'DE'; give each a label"):
        load_cell("sky130A", FLOP, root=tmp_path)


def test_grids_are_fixed_per_cell_and_kit():
    # Every configuration of a kit reads the same grid from the cell file
    cell = load_cell("sky130A", "sky130_fd_sc_hd__sdlclkp_2")
    assert len(cell["grids"]["slew"]) == 7
    assert len(cell["grids"]["load"]["GCLK"]) == 7
    assert len(cell["grids"]["constraint_slew"]) == 11
    assert cell["grids"]["constraint_slew"][0] == 0.01 and cell["grids"]["constraint_slew"][-1] == 1.5


def test_sample_selects_named_tables():
    from vodrift.measure import run
    config = load_config(ROOT / "configs" / "sky130A_tt_025C_1v80_sample.toml")
    cells = {name: load_cell("sky130A", name) for name in config["cells"]}
    tasks = run.select_tasks(config, cells)
    names = {task.name for task in tasks["sky130_fd_sc_hd__dlxtn_1"]}
    assert names == {"D_Q_combinational", "GATE_N_Q_falling_edge", "D_setup_rise", "D_hold_fall",
                     "GATE_N_pulse_low_rise", "GATE_N_pulse_low_fall", "capacitance"}


def test_sample_holds_every_kind_of_table_of_each_cell():
    from vodrift.measure import run
    config = load_config(ROOT / "configs" / "sky130A_tt_025C_1v80_sample.toml")
    cells = {name: load_cell("sky130A", name) for name in config["cells"]}
    selected = run.select_tasks(config, cells)
    assert set(selected) == set(config["cells"])
    for name, tasks in selected.items():
        kinds = {(task.kind, task.spec.get("check")) for task in tasks}
        if name == "sky130_fd_sc_hd__sedfxtp_4":
            continue
        assert kinds == {("delay", None), ("search", "setup"), ("search", "hold"), ("pulse", None),
                         ("capacitance", None)}, name
        if name == "sky130_fd_sc_hd__sdlclkp_2":
            assert "SCE" in {task.spec["arc"]["pin"] for task in tasks if task.kind == "search"}


def test_sample_of_the_flop_is_its_clock_to_q_and_a_block_of_both_de_setups():
    from vodrift.measure import run
    config = load_config(ROOT / "configs" / "sky130A_tt_025C_1v80_sample.toml")
    flop = "sky130_fd_sc_hd__sedfxtp_4"
    tasks = run.select_tasks(config, {flop: load_cell("sky130A", flop)})[flop]

    # Both side states of CLK to Q over the whole grid
    delays = [task for task in tasks if task.kind == "delay"]
    assert {task.table for task in delays} == {"CLK_Q_rising_edge"} and len(delays) == 2
    assert all(len(task.points) == 49 for task in delays)

    # The slowest 3 by 3 slews of DE setup, in each state of D
    searches = [task for task in tasks if task.kind == "search"]
    assert {task.table for task in searches} == {"DE_D_setup_rise", "DE_nD_setup_rise"} and len(searches) == 2
    for task in searches:
        assert {(point[0], point[1]) for point in task.points} == {(i, j) for i in (8, 9, 10) for j in (8, 9, 10)}


def test_sample_with_unknown_table_fails(tmp_path):
    from vodrift.measure import run
    text = (ROOT / "configs" / "sky130A_tt_025C_1v80_sample.toml").read_text()
    path = tmp_path / "bad_sample.toml"
    path.write_text(text.replace('"D_setup_rise"', '"D_hold_sideways"'))
    config = load_config(path)
    cells = {name: load_cell("sky130A", name) for name in config["cells"]}
    with pytest.raises(ConfigError, match="D_hold_sideways"):
        run.select_tasks(config, cells)


def test_sample_of_a_cell_outside_the_configuration_fails(tmp_path):
    text = (ROOT / "configs" / "sky130A_tt_025C_1v80_sample.toml").read_text()
    path = tmp_path / "bad_sample.toml"
    path.write_text(text.replace('cells  = ["sky130_fd_sc_hd__sdlclkp_2", ', 'cells  = ['))
    with pytest.raises(ConfigError, match="not among the cells"):
        load_config(path)


def _results():
    return {"cell": {"timing": [
        {"pin": "D", "timing_type": "hold_rising", "tables": {"rise_constraint": [[1]], "fall_constraint": [[2]]}},
        {"pin": "G", "timing_type": "min_pulse_width", "tables": {"fall_constraint": [3]}}]}}


def test_leave_out_drops_one_table_and_empty_groups():
    from vodrift.measure import run
    kept = run.leave_out(_results(), {"cell/D/hold_rising/fall_constraint": "r",
                                      "cell/G/min_pulse_width/fall_constraint": "r"})
    assert kept["cell"]["timing"] == [{"pin": "D", "timing_type": "hold_rising",
                                       "tables": {"rise_constraint": [[1]]}}]


def _conditional_results(first="D&!SCE", second="!D&!SCE"):
    return {"cell": {"timing": [
        {"pin": "DE", "timing_type": "setup_rising", "when": first, "tables": {"rise_constraint": [[1]]}},
        {"pin": "DE", "timing_type": "setup_rising", "when": second, "tables": {"rise_constraint": [[2]]}}]}}


@pytest.mark.parametrize("when, kept", [("D&!SCE", [[2]]), ("!D&!SCE", [[1]])])
def test_leave_out_with_a_when_drops_that_arc_alone(when, kept):
    from vodrift.measure import run
    left = run.leave_out(_conditional_results(), {f"cell/DE/setup_rising/{when}/rise_constraint": "r"})
    assert [t["tables"]["rise_constraint"] for t in left["cell"]["timing"]] == [kept]
    assert [t["when"] for t in left["cell"]["timing"]] != [when]


def test_leave_out_without_a_when_over_two_conditional_arcs_fails():
    from vodrift.measure import run
    with pytest.raises(ValueError, match="matches the arcs under '!D&!SCE' and 'D&!SCE'; name one"):
        run.leave_out(_conditional_results(), {"cell/DE/setup_rising/rise_constraint": "r"})


def test_leave_out_with_an_unknown_when_fails():
    from vodrift.measure import run
    with pytest.raises(ValueError, match="matches no table"):
        run.leave_out(_conditional_results(), {"cell/DE/setup_rising/D&SCE/rise_constraint": "r"})


@pytest.mark.parametrize("key", ["sky130_fd_sc_hd__dlxtn_1/D/hold_rising/x/y/fall_constraint",
                                 "sky130_fd_sc_hd__dlxtn_1/D/hold_rising", "sky130_fd_sc_hd__dlxtn_1/D//x/y"])
def test_leave_out_key_of_other_length_fails(tmp_path, key):
    text = (CASES / "edge_temperature.toml").read_text()
    path = tmp_path / "bad_key.toml"
    path.write_text(text + f'\n[leave_out]\n"{key}" = "reason"\n')
    with pytest.raises(ConfigError, match="is not CELL/PIN/TIMING_TYPE/TABLE"):
        load_config(path)


def test_leave_out_that_matches_nothing_fails():
    from vodrift.measure import run
    with pytest.raises(ValueError, match="matches no table"):
        run.leave_out(_results(), {"cell/D/setup_rising/fall_constraint": "r"})


def test_leave_out_without_reason_fails(tmp_path):
    text = (CASES / "edge_temperature.toml").read_text()
    path = tmp_path / "no_reason.toml"
    path.write_text(text + '\n[leave_out]\n"sky130_fd_sc_hd__dlxtn_1/D/hold_rising/fall_constraint" = ""\n')
    with pytest.raises(ConfigError, match="measured reason"):
        load_config(path)


# -----------------------------------------------------------------------------
# Measured reasons of left-out tables
# -----------------------------------------------------------------------------

def _check_measured_reason(key, reason, root=ROOT):
    parts = key.split("/")
    if len(parts) == 5:
        cell, pin, timing_type, when, table = parts
        timing_type = f"{timing_type} when {when}"
    else:
        cell, pin, timing_type, table = parts
    report = re.search(r"reports/[\w.-]+\.md", reason)
    assert report, f"{key}: the reason names no report"
    path = Path(root) / report.group(0)
    assert path.is_file(), f"{key}: {report.group(0)} is not in the repository"
    figure = re.search(r"(-?\d+\.\d+) ps off", reason)
    assert figure, f"{key}: the reason gives no error in ps"

    # Unseen report rows read: cell | RELATED to PIN TIMING_TYPE [when WHEN] | table | error | bound | status
    row = re.compile(rf"^\| {re.escape(cell)} \| \S+ to {re.escape(pin)} {re.escape(timing_type)} "
                     rf"\| {re.escape(table)} \| -?{re.escape(figure.group(1))} \|", re.M)
    assert row.search(path.read_text()), f"{key}: {report.group(0)} does not give {figure.group(1)} ps for it"


def test_committed_leave_out_names_a_measured_error():
    for path in sorted((ROOT / "configs").glob("*.toml")):
        for key, reason in load_config(path)["leave_out"].items():
            _check_measured_reason(key, reason)


UNSEEN_ROWS = """| Cell | Arc | Table | Worst error (ps) | Bound (ps) | Status |
|---|---|---|---:|---:|---|
| sky130_fd_sc_hd__dlxtn_1 | GATE_N to D hold_rising | fall_constraint | 1.001 | 2.000 | pass |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N to GATE_N min_pulse_width | fall_constraint | 2.191 | 2.000 | miss |
"""
LEFT_OUT = "sky130_fd_sc_hd__dlxtn_1/GATE_N/min_pulse_width/fall_constraint"


@pytest.fixture
def unseen_report(tmp_path):
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "unseen_case.md").write_text(UNSEEN_ROWS)
    return tmp_path


def test_measured_reason_with_its_figure_passes(unseen_report):
    _check_measured_reason(LEFT_OUT, "unseen check: 2.191 ps off (reports/unseen_case.md)", unseen_report)


@pytest.mark.parametrize("figure", ["2.190", "1.001"])
def test_measured_reason_with_another_figure_fails(unseen_report, figure):
    # 1.001 ps is in the report, but as the error of another table
    with pytest.raises(AssertionError, match="does not give"):
        _check_measured_reason(LEFT_OUT, f"unseen check: {figure} ps off (reports/unseen_case.md)", unseen_report)


def test_measured_reason_naming_a_missing_report_fails(unseen_report):
    with pytest.raises(AssertionError, match="not in the repository"):
        _check_measured_reason(LEFT_OUT, "unseen check: 2.191 ps off (reports/unseen_nokit.md)", unseen_report)


# -----------------------------------------------------------------------------
# Search settings
# -----------------------------------------------------------------------------

def test_search_defaults_to_the_bench_settings(tmp_path):
    assert _config(tmp_path, BASE)["search"] == SEARCH


def test_search_values_in_their_units(tmp_path):
    config = _config(tmp_path, BASE + '[search]\npredictor = "previous"\nbracket_ps = 32\n'
                                      'unseen_bracket_ps = 2\nwindow_ns = 0.5\n')
    assert config["search"] == {"predictor": "previous", "bracket": pytest.approx(32e-12),
                                "unseen_bracket": pytest.approx(2e-12), "window": pytest.approx(0.5e-9)}


@pytest.mark.parametrize("line, message", [
    ("bracket_ps = 0", "must be positive"),
    ("window_ns = -0.001", "must be positive"),
    ("unseen_bracket_ps = nan", "finite number"),
    ("bracket_ps = true", "finite number"),
    ("bracket_ps = '1'", "finite number"),
    ('predictor = "nearest"', "predictor must be one of"),
    ("step_ps = 1", "unknown search keys"),
])
def test_bad_search_values_fail(tmp_path, line, message):
    with pytest.raises(ConfigError, match=message):
        _config(tmp_path, BASE + f"[search]\n{line}\n")


def test_smallest_positive_bracket_passes(tmp_path):
    assert _config(tmp_path, BASE + "[search]\nbracket_ps = 0.001\n")["search"]["bracket"] == pytest.approx(1e-15)


def test_step_one_configuration_keeps_the_step_one_settings():
    config = load_config(ROOT / "configs" / "speed" / "sky130A_tt_025C_1v80_sample_step1.toml")
    assert config["search"] == {"predictor": "previous", "bracket": pytest.approx(32e-12),
                                "unseen_bracket": pytest.approx(2e-12), "window": pytest.approx(1e-9)}
    assert config["options"] == {"method": "gear", "reltol": 1e-4, "trtol": 7.0, "chgtol": 1e-14, "maxstep": 2e-12}


def test_configuration_options_override_the_kit_step_control():
    from vodrift.kits import sky130
    from vodrift.measure.decks import simulator_options
    plain = simulator_options({"options": {"method": "gear"}}, sky130)
    assert plain == {"method": "gear", **sky130.TOLERANCES, "maxstep": sky130.MAX_STEP}
    assert simulator_options({"options": {}}, sky130, "delay")["maxstep"] == sky130.DELAY_MAX_STEP
    assert sky130.DELAY_MAX_STEP != sky130.MAX_STEP
    own = simulator_options({"options": {"trtol": 7.0, "maxstep": 2e-12}}, sky130)
    assert own["trtol"] == 7.0 and own["maxstep"] == 2e-12 and own["chgtol"] == sky130.TOLERANCES["chgtol"]
    assert simulator_options({"options": {"maxstep": 2e-12}}, sky130, "delay")["maxstep"] == 2e-12
    with pytest.raises(ValueError, match="no step control"):
        simulator_options({"options": {}}, sky130, "pulse")
