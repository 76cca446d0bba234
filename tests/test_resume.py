# -----------------------------------------------------------------------------
# tests/test_resume.py : finished decks read back, include walk
# -----------------------------------------------------------------------------

import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from vodrift import inputs, spice

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "resume"
MODELS = CASES / "models"

# A divider whose lower resistor sits in an included file.  The shell line
# leaves ran.txt behind, so a deck that was read back shows no new one
DECK = """* resume divider testbench
.include "{load}"
vin in 0 1
r1 in out 1k
.control
shell touch ran.txt
op
let level = v(out)
echo "VR rc 0 level=$&level"
quit
.endc
.end
"""
LOAD = "* lower resistor\nr2 out 0 1k\n"
EXPECTED = [("rc", 0), ("rc", 1)]


def _deck(tmp_path, load=LOAD):
    path = tmp_path / "load.spice"
    path.write_text(load)
    return DECK.format(load=path)


def _run(folder, text, expected=EXPECTED):
    result = spice.run_deck(folder, text, [], expected)
    assert result["returncode"] == 0, (folder / "ngspice.log").read_text()
    return result


def _first_run(tmp_path):
    folder = tmp_path / "deck"
    text = _deck(tmp_path)
    first = _run(folder, text)
    assert not first["read_back"] and (folder / spice.MARKER).is_file()
    (folder / "ran.txt").unlink()
    return folder, text, first


# -----------------------------------------------------------------------------
# Read-back of finished decks
# -----------------------------------------------------------------------------

def test_unchanged_deck_is_read_back_without_ngspice(tmp_path):
    folder, text, first = _first_run(tmp_path)
    logged = (folder / "ngspice.log").stat().st_mtime_ns
    assert first["values"] == {("rc", 0): {"level": pytest.approx(0.5)}}
    assert first["failures"] == {("rc", 1): "no result printed"}

    second = _run(folder, text)
    assert second["read_back"]
    assert not (folder / "ran.txt").exists()
    assert (folder / "ngspice.log").stat().st_mtime_ns == logged
    for key in ("values", "failures", "seconds", "cpu", "transients", "returncode", "folder"):
        assert second[key] == first[key], key


def test_control_error_of_a_read_back_deck_fails_it_again(tmp_path):
    text = DECK.format(load=tmp_path / "load.spice").replace("op\n", "op\nlet broken = nosuchvector\n")
    (tmp_path / "load.spice").write_text(LOAD)
    first = _run(tmp_path / "deck", text)
    second = _run(tmp_path / "deck", text)
    assert second["read_back"] and not first["read_back"]
    assert "ngspice control error" in second["failures"][("rc", 0)]
    assert second["failures"] == first["failures"] and second["values"] == first["values"] == {}


def test_deck_changed_by_one_character_is_simulated_again(tmp_path):
    folder, text, _ = _first_run(tmp_path)
    again = _run(folder, text.replace("r1 in out 1k", "r1 in out 3k"))
    assert not again["read_back"] and (folder / "ran.txt").exists()
    assert again["values"][("rc", 0)]["level"] == pytest.approx(0.25)


def test_included_file_changed_by_one_byte_is_simulated_again(tmp_path):
    folder, text, _ = _first_run(tmp_path)
    _deck(tmp_path, LOAD.replace("1k", "3k"))
    again = _run(folder, text)
    assert not again["read_back"] and (folder / "ran.txt").exists()
    assert again["values"][("rc", 0)]["level"] == pytest.approx(0.75)


def test_other_ngspice_version_is_simulated_again(tmp_path, monkeypatch):
    folder, text, _ = _first_run(tmp_path)
    version = spice.ngspice_version()
    monkeypatch.setattr(spice, "ngspice_version", lambda: version + ".1")
    assert not _run(folder, text)["read_back"]
    assert (folder / "ran.txt").exists()


def test_files_given_by_the_caller_make_the_same_key(tmp_path):
    folder, text, _ = _first_run(tmp_path)
    files = inputs.deck_inputs(text.splitlines(), [], folder)
    assert str(tmp_path / "load.spice") in files and str(inputs.init_script()) in files
    assert spice.run_deck(folder, text, [], EXPECTED, files)["read_back"]

    # A file list that differs from the deck's own is another key
    files[str(tmp_path / "load.spice")] = "0" * 64
    assert not spice.run_deck(folder, text, [], EXPECTED, files)["read_back"]


@pytest.mark.parametrize("damage", [
    lambda marker: marker.write_text("{\"key\": "),
    lambda marker: marker.write_text("[]"),
    lambda marker: marker.write_text(json.dumps({**json.loads(marker.read_text()), "extra": 1})),
    lambda marker: marker.write_text(json.dumps({**json.loads(marker.read_text()), "returncode": "0"})),
    lambda marker: marker.write_text(json.dumps({**json.loads(marker.read_text()), "transients": True})),
    lambda marker: marker.write_text(json.dumps({**json.loads(marker.read_text()), "key": "0" * 64})),
    lambda marker: marker.write_text(json.dumps({k: v for k, v in json.loads(marker.read_text()).items()
                                                 if k != "cpu"})),
    lambda marker: marker.unlink(),
    lambda marker: (marker.parent / "ngspice.log").unlink(),
], ids=["not JSON", "a list", "extra field", "text code", "boolean count", "other key", "missing field",
        "no marker", "no log"])
def test_damaged_marker_or_missing_log_is_simulated_again(tmp_path, damage):
    folder, text, first = _first_run(tmp_path)
    damage(folder / spice.MARKER)
    again = _run(folder, text)
    assert not again["read_back"] and (folder / "ran.txt").exists()
    assert again["values"] == first["values"] and (folder / spice.MARKER).is_file()


def _children(parent, name):
    found = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rsplit(")", 1)[1].split()
            command = stat.read_text().split("(", 1)[1].rsplit(")", 1)[0]
        except (OSError, IndexError):
            continue
        if int(fields[1]) == parent and command == name:
            found.append(int(stat.parent.name))
    return found


def test_deck_killed_by_a_signal_leaves_no_marker(tmp_path):
    folder = tmp_path / "deck"
    text = "* endless loop\nvin in 0 1\nr1 in 0 1k\n.control\nlet i = 0\nwhile i < 1e12\nlet i = i + 1\nend\n" \
           "quit\n.endc\n.end\n"
    script = ("import json, sys\nfrom vodrift import spice\n"
              f"result = spice.run_deck({str(folder)!r}, {text!r}, [], [('rc', 0)])\n"
              "print(json.dumps([result['returncode'], result['read_back'], list(result['failures'].values())]))\n")
    worker = subprocess.Popen([sys.executable, "-c", script], stdout=subprocess.PIPE, text=True,
                              env={**os.environ, "PYTHONPATH": str(ROOT)})
    try:
        deadline = time.monotonic() + 60
        while not (found := _children(worker.pid, "ngspice")):
            assert worker.poll() is None and time.monotonic() < deadline, "ngspice did not start"
            time.sleep(0.05)
        time.sleep(0.5)
        os.kill(found[0], signal.SIGKILL)
        out, _ = worker.communicate(timeout=60)
    finally:
        worker.kill()
    returncode, read_back, failures = json.loads(out)
    assert returncode == -signal.SIGKILL and not read_back and failures
    assert (folder / "ngspice.log").is_file()
    assert not (folder / spice.MARKER).exists() and not (folder / (spice.MARKER + ".part")).exists()


# -----------------------------------------------------------------------------
# Include walk
# -----------------------------------------------------------------------------

def _ngspice_fails(folder, model_line):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(f"* walk case\n{model_line}\nr1 1 0 1k\nv1 1 0 1\n.control\nop\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    return result.returncode != 0


@pytest.mark.parametrize("section", ["FAST", "slow", "missing", "garbled"])
def test_walk_refuses_a_library_that_ngspice_refuses_whatever_the_section(tmp_path, section):
    # ngspice reads the library whole, so its first include without a file name stops every section
    line = f'.lib "{MODELS / "library.spice"}" {section}'
    assert _ngspice_fails(tmp_path / "run", line)
    with pytest.raises(inputs.InputError, match=re.escape(f"{MODELS / 'fast' / 'parameters.spice'}:4: '.include' "
                                                          f"names no file")):
        inputs.model_inputs([line], tmp_path / "run")


def test_walk_names_a_missing_file_and_section(tmp_path):
    with pytest.raises(inputs.InputError, match=re.escape(str(MODELS / "nofile.spice"))):
        inputs.model_inputs([f".include {MODELS / 'nofile.spice'}"], tmp_path)
    with pytest.raises(inputs.InputError, match="names no section"):
        inputs.model_inputs([f'.lib "{MODELS / "slow_parameters.spice"}"'], tmp_path)
    with pytest.raises(inputs.InputError, match="has no section typical"):
        inputs.model_inputs([f'.lib "{MODELS / "slow_parameters.spice"}" typical'], tmp_path)


def test_osdi_lines_and_ngspice_init_script(tmp_path, monkeypatch):
    (tmp_path / "model.osdi").write_bytes(b"\0osdi")
    spiceinit = ["set ngbehavior=hsa", "osdi 'model.osdi'"]
    files = inputs.deck_inputs([], spiceinit, tmp_path)
    script = inputs.init_script()
    assert list(files) == [str(tmp_path / "model.osdi"), str(script)] + [str(path) for path in inputs.started_files(script)]
    with pytest.raises(inputs.InputError, match=str(tmp_path / "other.osdi")):
        inputs.deck_inputs([], ["osdi other.osdi"], tmp_path)

    executable = Path(shutil.which("ngspice"))
    assert inputs.init_script() == executable.resolve().parent.parent / "share" / "ngspice" / "scripts" / "spinit"
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(inputs.InputError, match="not on PATH"):
        inputs.init_script()


# -----------------------------------------------------------------------------
# Stopped run resumed, against an unbroken one
# -----------------------------------------------------------------------------

CONFIG = CASES / "sky130A_tt_025C_1v80_latch_resume.toml"
LIBRARY = Path("sky130A") / "tt_025C_1v80_latch_resume.lib"


def _vodrift_run(tmp_path, name, workers):
    command = [sys.executable, "-m", "vodrift.cli", "run", str(CONFIG), "--workers", str(workers),
               "--run-dir", str(tmp_path / name / "run"), "--lib-dir", str(tmp_path / name / "lib")]
    return command, {**os.environ, "PYTHONPATH": str(ROOT)}


@pytest.mark.sky130
def test_stopped_run_resumes_to_the_library_of_an_unbroken_run(tmp_path):
    command, env = _vodrift_run(tmp_path, "stopped", 1)
    work = tmp_path / "stopped" / "run" / "cells" / "sky130_fd_sc_hd__dlxtn_1" / "work"
    started = subprocess.Popen(command, env=env, cwd=tmp_path, start_new_session=True,
                               stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    try:
        deadline = time.monotonic() + 300
        while not list(work.glob(f"*/{spice.MARKER}")):
            assert started.poll() is None, "the run ended before any deck finished"
            assert time.monotonic() < deadline, "no deck finished"
            time.sleep(0.05)
    finally:
        os.killpg(started.pid, signal.SIGTERM)
        try:
            started.wait(timeout=10)
        except subprocess.TimeoutExpired:
            os.killpg(started.pid, signal.SIGKILL)
            started.wait()
    finished = sorted(marker.parent.name for marker in work.glob(f"*/{spice.MARKER}"))
    assert not (tmp_path / "stopped" / "lib" / LIBRARY).exists()

    resumed = subprocess.run(command, env=env, cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert resumed.returncode == 0, resumed.stdout + resumed.stderr
    stats = json.loads((tmp_path / "stopped" / "run" / "stats.json").read_text())
    assert stats["decks"] >= 3
    assert stats["read_back"] == len(finished) and 1 <= len(finished) < stats["decks"]
    assert stats["read_back_transients"] > 0 and stats["read_back_cpu"] > 0
    assert len(stats["deck_seconds"]) == stats["decks"] - stats["read_back"]

    command, env = _vodrift_run(tmp_path, "unbroken", 2)
    unbroken = subprocess.run(command, env=env, cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert unbroken.returncode == 0, unbroken.stdout + unbroken.stderr
    first = (tmp_path / "stopped" / "lib" / LIBRARY).read_text()
    second = (tmp_path / "unbroken" / "lib" / LIBRARY).read_text()
    assert str(tmp_path) not in first and " Manifest: " in first
    assert first == second


def test_ngspice_and_its_code_models_are_inputs(tmp_path):
    from vodrift import inputs
    model = tmp_path / "analog.cm"
    model.write_bytes(b"\x7fELF")
    script = tmp_path / "spinit"
    script.write_text(f"* start\nif $?xspice_enabled\n codemodel {model}\nend\n")
    paths = inputs.started_files(script)
    assert paths[0].name == "ngspice" and paths[1:] == [model]
    script.write_text(f"codemodel {tmp_path / 'missing.cm'}\n")
    with pytest.raises(inputs.InputError, match="missing.cm"):
        inputs.started_files(script)
