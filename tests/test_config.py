# -----------------------------------------------------------------------------
# tests/test_config.py : configuration and cell file loading
# -----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from vodrift.config import ConfigError, load_cell, load_config

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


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


@pytest.mark.parametrize("name, flagged", [("edge_temperature", False), ("hot", True), ("cold", True)])
def test_temperature_just_past_range_is_flagged(name, flagged):
    config = load_config(CASES / f"{name}.toml")
    assert bool(config["flags"]) == flagged
    if flagged:
        assert "model extrapolation" in config["flags"][0]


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
    assert names == {"D_Q_combinational", "GATE_N_Q_falling_edge", "D_setup_rise", "capacitance"}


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


def test_committed_leave_out_names_a_measured_error():
    config = load_config()
    for key, reason in config["leave_out"].items():
        assert " ps off " in reason and "reports/" in reason, key
