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

    # Kit files below the kit root, every file that ngspice opens with the library, and ngspice's own
    root = sky130.pdk_root()
    combined = Path("libs.tech") / "combined"
    read = [combined / "sky130.lib.spice", combined / "spinit", Path("libs.ref") / "sky130_fd_sc_hd" / "spice" /
            "sky130_fd_sc_hd.spice", Path("libs.ref") / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib",
            combined / "continuous" / "parameters_fet_tt.spice", combined / "continuous" / "parameters_fet_ss.spice",
            combined / "corners" / "tt" / "nonfet.spice",
            Path("libs.ref") / "sky130_fd_pr" / "spice" / "sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"]
    assert written["kit_root"] == str(root)
    assert set(str(path) for path in read) <= set(written["files"])
    assert str(inputs.init_script()) in written["files"]
    assert not [path for path in written["files"] if path.startswith(str(root)) or str(folder.resolve()) in path]
    for path in written["files"]:
        on_disk = Path(path) if Path(path).is_absolute() else root / path
        assert written["files"][path] == hashlib.sha256(on_disk.read_bytes()).hexdigest(), path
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


def _mirror(source, target):
    """Real folders holding links to the files of source."""
    target.mkdir(parents=True)
    for entry in source.iterdir():
        if entry.is_dir():
            _mirror(entry, target / entry.name)
        else:
            (target / entry.name).symlink_to(entry)


def test_edited_parameter_file_of_a_kit_in_another_folder_is_named_with_its_hashes(tmp_path, monkeypatch):
    # A kit update installed beside the old kit: links to it, with the library and the tt FET parameters copied
    kit = sky130.pdk_root()
    copy = tmp_path / "pdk" / "sky130A"
    _mirror(kit / "libs.tech" / "combined", copy / "libs.tech" / "combined")
    (copy / "libs.ref").mkdir()
    for library in ("sky130_fd_pr", "sky130_fd_sc_hd"):
        _mirror(kit / "libs.ref" / library, copy / "libs.ref" / library)
    combined = Path("libs.tech") / "combined"
    edited = combined / "continuous" / "parameters_fet_tt.spice"
    for name in (combined / "sky130.lib.spice", edited):
        (copy / name).unlink()
        (copy / name).write_bytes((kit / name).read_bytes())
    text = (copy / edited).read_text()
    line = ".param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.0+corner_factor*0.0}"
    assert line in text
    (copy / edited).write_text(text.replace(line, line.replace("{0.0+", "{0.005+")))

    path = tmp_path / "sky130A_tt_025C_1v80.toml"
    path.write_text(CONFIG)
    *_, installed = run.prepare(load_config(path), tmp_path / "installed")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    *_, moved = run.prepare(load_config(path), tmp_path / "moved")
    old, new = installed["files"][str(edited)], moved["files"][str(edited)]
    assert diff.causes(installed, moved, LATCH) == [f"kit root {kit} -> {copy}",
                                                    f"kit file {edited} hash {old[:12]} -> {new[:12]}"]


def test_kit_spinit_is_a_diff_cause(tmp_path, monkeypatch):
    kit = sky130.pdk_root()
    copy = tmp_path / "pdk" / "sky130A"
    (copy / "libs.tech").mkdir(parents=True)
    (copy / "libs.ref").symlink_to(kit / "libs.ref")
    _mirror(kit / "libs.tech" / "combined", copy / "libs.tech" / "combined")
    spinit = copy / "libs.tech" / "combined" / "spinit"
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    path = tmp_path / "sky130A_tt_025C_1v80.toml"
    path.write_text(CONFIG)
    *_, before = run.prepare(load_config(path), tmp_path / "before")
    text = spinit.read_text()
    spinit.unlink()
    spinit.write_text(text + "option gmin=1e-8\n")
    *_, after = run.prepare(load_config(path), tmp_path / "after")
    key = "libs.tech/combined/spinit"
    assert diff.causes(before, after, LATCH) == [
        f"kit file {key} hash {before['files'][key][:12]} -> {after['files'][key][:12]}"]
