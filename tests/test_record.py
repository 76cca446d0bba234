# -----------------------------------------------------------------------------
# tests/test_record.py : committed run records and the libraries written from them
# -----------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from vodrift import cli, diff
from vodrift.measure import blocks, run

ROOT = Path(__file__).parent.parent
LIBRARIES = sorted((ROOT / "lib").rglob("*.lib"))
TYPICAL = ROOT / "lib" / "sky130A" / "tt_025C_1v80"


def _comment_json(path, prefix):
    comment = path.read_text().split("*/", 1)[0]
    lines = [line for line in comment.splitlines() if line.startswith(" " + prefix)]
    assert len(lines) == 1, (path, prefix)
    return json.loads(lines[0][len(" " + prefix):])


def _embedded(path):
    return _comment_json(path, blocks.LIBRARY_MANIFEST_PREFIX)


@pytest.mark.parametrize("path", LIBRARIES, ids=lambda p: p.name)
def test_committed_library_carries_the_manifests_of_its_record(path):
    record = run.record_folder(path)
    manifest = json.loads((record / "manifest.json").read_text())
    assert _embedded(path) == manifest
    assert set(manifest["blocks"]) == set(manifest["config"]["cells"])
    for cell in manifest["config"]["cells"]:
        for name in blocks.BLOCK_FILES:
            assert (record / "cells" / cell / name).is_file(), f"{record / 'cells' / cell / name} is missing"
        own = json.loads((record / "cells" / cell / "manifest.json").read_text())
        embedded = _comment_json(path, f"{blocks.BLOCK_MANIFEST_PREFIX}{cell}: ")
        assert embedded.pop("writer") == manifest["writer"]
        for key in (*blocks.FRESHNESS, "header_sources", "writer"):
            own.pop(key, None)
        assert embedded == own
        assert manifest["blocks"][cell]["source"] == own["source"] and own["commit"] != "unknown"


@pytest.mark.parametrize("path", LIBRARIES, ids=lambda p: p.name)
def test_committed_library_and_its_record_diff_clean(path, capsys):
    # Only the tables that the configuration leaves out differ, and the record drops those too
    assert cli.main(["diff", str(run.record_folder(path)), str(path)]) == 0
    out, err = capsys.readouterr()
    assert err == "" and len(out.splitlines()) == 1 and " 0 shifted past their tolerance, 0 arcs missing" in out


def test_library_written_again_from_its_record_holds_the_same_entries(tmp_path, capsys):
    config = ROOT / "configs" / "sky130A_tt_025C_1v80.toml"
    assert cli.main(["write", str(config), "--run", str(TYPICAL.with_suffix(".run")),
                     "--lib-dir", str(tmp_path)]) == 0
    written = tmp_path / "sky130A" / "tt_025C_1v80.lib"
    record = diff.load_side(TYPICAL.with_suffix(".run"))
    library = diff.load_side(written)
    assert set(record.tables) == set(library.tables)
    shifts, missing, uncovered, _ = diff.compare(record, library, diff.load_tolerances())
    assert not missing and not uncovered and shifts
    assert max(abs(item.shift) for item in shifts) < 1e-18


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("reltol = 1e-4", "reltol = 1e-3"), "other options"),
    (lambda text: text.replace("temp   = 25", "temp   = 30"), "other temp"),
    (lambda text: text.replace('cells  = ["sky130_fd_sc_hd__sdlclkp_2", "sky130_fd_sc_hd__dlxtn_1"]',
                               'cells  = ["sky130_fd_sc_hd__sdlclkp_2", "sky130_fd_sc_hd__dlxtn_1", '
                               '"sky130_fd_sc_hd__sedfxtp_4"]'), "the block has no manifest.json"),
])
def test_write_refuses_a_record_made_with_other_settings(tmp_path, capsys, edit, words):
    config = tmp_path / "sky130A_tt_025C_1v80.toml"
    text = (ROOT / "configs" / "sky130A_tt_025C_1v80.toml").read_text()
    assert edit(text) != text
    config.write_text(edit(text))
    assert cli.main(["write", str(config), "--run", str(TYPICAL.with_suffix(".run")),
                     "--lib-dir", str(tmp_path)]) == 2
    assert words in capsys.readouterr().err


def test_write_takes_a_new_leave_out_and_names_it(tmp_path, capsys):
    config = tmp_path / "sky130A_tt_025C_1v80.toml"
    key = "sky130_fd_sc_hd__dlxtn_1/Q/combinational/cell_rise"
    config.write_text((ROOT / "configs" / "sky130A_tt_025C_1v80.toml").read_text()
                      + f'\n[leave_out]\n"{key}" = "a test of leave_out"\n')
    assert cli.main(["write", str(config), "--run", str(TYPICAL.with_suffix(".run")),
                     "--lib-dir", str(tmp_path)]) == 0
    written = tmp_path / "sky130A" / "tt_025C_1v80.lib"
    assert _embedded(written)["config"]["leave_out"] == {key: "a test of leave_out"}
    capsys.readouterr()
    assert cli.main(["diff", str(TYPICAL.with_suffix(".run")), str(written)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 3 and out[0].startswith("CAUSES ") and out[2].startswith("diff: ")
    assert out[1].endswith("(left out by its configuration: a test of leave_out)")


def test_write_without_a_record_fails(tmp_path, capsys):
    shutil.copytree(TYPICAL.with_suffix(".run"), tmp_path / "record")
    (tmp_path / "record" / "cells" / "sky130_fd_sc_hd__dlxtn_1" / "results.json").unlink()
    assert cli.main(["write", str(ROOT / "configs" / "sky130A_tt_025C_1v80.toml"), "--run",
                     str(tmp_path / "record"), "--lib-dir", str(tmp_path)]) == 2
    assert "the block has no results.json" in capsys.readouterr().err


def test_write_of_a_configuration_with_fewer_cells_takes_their_blocks_alone(tmp_path):
    config = tmp_path / "sky130A_tt_025C_1v80.toml"
    config.write_text((ROOT / "configs" / "sky130A_tt_025C_1v80.toml").read_text().replace(
        'cells  = ["sky130_fd_sc_hd__sdlclkp_2", "sky130_fd_sc_hd__dlxtn_1"]', 'cells  = ["sky130_fd_sc_hd__dlxtn_1"]'))
    assert cli.main(["write", str(config), "--run", str(TYPICAL.with_suffix(".run")), "--lib-dir", str(tmp_path)]) == 0
    written = tmp_path / "sky130A" / "tt_025C_1v80.lib"
    assert _embedded(written)["config"]["cells"] == ["sky130_fd_sc_hd__dlxtn_1"]
    assert set(diff.load_side(written).tables) == {key for key in diff.load_side(TYPICAL.with_suffix(".lib")).tables
                                                   if key[0] == "sky130_fd_sc_hd__dlxtn_1"}
