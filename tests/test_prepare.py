# -----------------------------------------------------------------------------
# tests/test_prepare.py : kit views and manifest of a run folder
# -----------------------------------------------------------------------------

import hashlib
import json
import subprocess
from pathlib import Path

import pytest

from vodrift import diff, inputs
from vodrift.config import load_cell, load_config
from vodrift.kits import sky130
from vodrift.measure import run

LATCH = "sky130_fd_sc_hd__dlxtn_1"

CONFIG = f"""kit    = "sky130A"
corner = "tt"
vdd    = 1.8
temp   = 25
cells  = ["{LATCH}"]

[options]
method = "gear"
reltol = 1e-4
"""


# Needs the sky130A kit at $PDK_ROOT and ngspice on PATH. Without them prepare
# raises, and every test here fails.
@pytest.fixture(scope="module")
def prepared(tmp_path_factory):
    base = tmp_path_factory.mktemp("prepare")
    path = base / "sky130A_tt_025C_1v80.toml"
    path.write_text(CONFIG)
    config = load_config(path)
    folder = base / "run"
    return config, folder, run.prepare(config, folder)


def _json(folder, name):
    return json.loads((folder / name).read_text())


def test_subcircuit_is_written(prepared):
    config, folder, (adapter, cells, header, netlists, manifest) = prepared
    text = (folder / f"{LATCH}.sp").read_text()
    assert text.startswith(f".subckt {LATCH} ")
    assert text.rstrip().splitlines()[-1].lower().startswith(".ends")
    assert netlists == {LATCH: (folder / f"{LATCH}.sp", text)}


def test_header_takes_conditions_from_the_configuration(prepared):
    config, folder, (adapter, cells, header, netlists, manifest) = prepared
    written = _json(folder, "header.json")
    assert written == json.loads(json.dumps(header))
    assert written["thresholds"]["input_threshold_pct_rise"] == 50.0
    assert written["thresholds"]["slew_upper_threshold_pct_fall"] == 80.0
    assert written["units"]["time_unit"] == "1ns"
    assert written["operating_conditions"] == {"name": "tt_025C_1v80", "process": 1.0,
                                               "voltage": config["vdd"], "temperature": config["temp"]}
    assert written["sources"]["operating_conditions"] == "configuration"
    assert written["voltage_map"] == {"VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8}


def test_devices_are_written(prepared):
    config, folder, (adapter, cells, header, netlists, manifest) = prepared
    devices = {device["name"]: device for device in _json(folder, "devices.json")[LATCH]}
    assert devices["X2"]["model"] == "sky130_fd_pr__nfet_01v8"
    assert devices["X2"]["w_um"] == pytest.approx(0.42) and devices["X2"]["l_um"] == pytest.approx(0.15)


def test_manifest_records_config_files_and_tools(prepared):
    config, folder, (adapter, cells, header, netlists, manifest) = prepared
    written = _json(folder, "manifest.json")
    assert written == json.loads(json.dumps(manifest))

    fields = ("name", "kit", "corner", "vdd", "temp", "cells", "options", "search", "mc", "sample", "block",
              "leave_out")
    assert written["config"] == {key: config[key] for key in fields}
    assert written["config"]["options"] == {"method": "gear", "reltol": 1e-4}
    assert written["flags"] == []
    assert written["max_step"] == sky130.MAX_STEP
    assert written["simulator_options"] == sky130.STUDIED

    # The kit views, the tt section's own includes and ngspice's spinit, but no file of another corner
    combined = sky130.model_files()[0].parent
    read = [*sky130.model_files(), sky130.netlist_file(), sky130.liberty_file("tt", 1.8, 25),
            combined / "continuous" / "parameters_fet_tt.spice", combined / "corners" / "tt" / "nonfet.spice",
            combined.parent.parent / "libs.ref" / "sky130_fd_pr" / "spice" /
            "sky130_fd_pr__special_nfet_01v8__tt.pm3.spice", inputs.init_script()]
    assert set(str(path) for path in read) <= set(written["files"])
    assert not [path for path in written["files"] if "parameters_fet_ss" in path or "/corners/ff" in path]
    for path in written["files"]:
        assert written["files"][path] == hashlib.sha256(Path(path).read_bytes()).hexdigest(), path
    text = (folder / f"{LATCH}.sp").read_text()
    assert written["netlists"] == {LATCH: hashlib.sha256(text.encode()).hexdigest()}

    banner = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    assert f"ngspice-{written['ngspice']} " in banner
    assert written["source"] == run.source_hash()
    assert written["writer"] == run.source_hash(names=run.WRITER_SOURCES) != written["source"]


def test_returned_views(prepared):
    config, folder, (adapter, cells, header, netlists, manifest) = prepared
    assert adapter is sky130
    assert cells == {LATCH: load_cell("sky130A", LATCH)}


@pytest.mark.parametrize("option", ["trtol = 7", "reltol = 1e-3", "maxstep = 2e-12"])
def test_step_control_other_than_the_studied_one_is_flagged(tmp_path, option):
    path = tmp_path / "case.toml"
    path.write_text(CONFIG.replace("reltol = 1e-4", option if option.startswith("reltol") else f"reltol = 1e-4\n{option}"))
    *_, manifest = run.prepare(load_config(path), tmp_path / "run")
    assert len(manifest["flags"]) == 1
    assert manifest["flags"][0].startswith("step control:") and sky130.STUDY_REPORT in manifest["flags"][0]


def test_stale_results_of_an_earlier_run_are_removed(tmp_path):
    # A run that stops after prepare must not leave an older run's results beside the new manifest
    path = tmp_path / "sky130A_tt_025C_1v80.toml"
    path.write_text(CONFIG)
    folder = tmp_path / "run"
    folder.mkdir()
    for name in ("results.json", "stats.json"):
        (folder / name).write_text("{}")
    run.prepare(load_config(path), folder)
    assert not (folder / "results.json").exists() and not (folder / "stats.json").exists()
    assert (folder / "manifest.json").is_file()


def test_edited_parameter_file_of_the_corner_is_a_diff_cause(tmp_path, monkeypatch):
    # A copy of the kit whose tt FET parameters can be edited, the rest linked to the kit
    kit = sky130.pdk_root()
    copy = tmp_path / "pdk" / "sky130A"
    combined = copy / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    (copy / "libs.ref").symlink_to(kit / "libs.ref")
    for entry in (kit / "libs.tech" / "combined").iterdir():
        if entry.name != "continuous":
            (combined / entry.name).symlink_to(entry)
    for entry in (kit / "libs.tech" / "combined" / "continuous").iterdir():
        (combined / "continuous" / entry.name).symlink_to(entry)
    edited = combined / "continuous" / "parameters_fet_tt.spice"
    edited.unlink()
    edited.write_bytes((kit / "libs.tech" / "combined" / "continuous" / edited.name).read_bytes())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    path = tmp_path / "sky130A_tt_025C_1v80.toml"
    path.write_text(CONFIG)
    *_, before = run.prepare(load_config(path), tmp_path / "before")
    edited.write_bytes(edited.read_bytes() + b"* one more line\n")
    *_, after = run.prepare(load_config(path), tmp_path / "after")
    old, new = before["files"][str(edited)], after["files"][str(edited)]
    assert diff.causes(before, after, LATCH) == [f"kit file {edited} hash {old[:12]} -> {new[:12]}"]
