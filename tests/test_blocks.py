# -----------------------------------------------------------------------------
# tests/test_blocks.py : per-cell blocks, their freshness and the merge
# -----------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from vodrift import cli, spice
from vodrift.config import load_config
from vodrift.liberty.reader import read_pin_capacitances, read_timing_tables
from vodrift.measure import blocks, run

ROOT = Path(__file__).parent.parent
LATCH = "sky130_fd_sc_hd__dlxtn_1"
GATE = "sky130_fd_sc_hd__sdlclkp_2"
FLOP = "sky130_fd_sc_hd__sedfxtp_4"
POINT = ROOT / "configs" / "faults" / "sky130A_tt_025C_1v80_latch_point.toml"
STEM = "tt_025C_1v80_latch_point"

# The gate's CLK to GCLK at one point, beside the latch point
GATE_POINT = '''
sky130_fd_sc_hd__sdlclkp_2 = ["CLK_GCLK_combinational"]

[block.sky130_fd_sc_hd__sdlclkp_2]
CLK_GCLK_combinational = {rows = [0, 0], columns = [0, 0]}
'''


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The latch point built once: its run folder and its library with the run record."""
    base = tmp_path_factory.mktemp("built")
    assert cli.main(["run", str(POINT), "--workers", "2", "--run-dir", str(base / "run"),
                     "--lib-dir", str(base / "lib")]) == 0
    return base


@pytest.fixture
def copy(built, tmp_path):
    shutil.copytree(built, tmp_path / "base")
    return tmp_path / "base"


def _record(base):
    return base / "lib" / "sky130A" / f"{STEM}.run"


def _block_manifest(base, cell=LATCH):
    return _record(base) / "cells" / cell / "manifest.json"


def _edit(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data, indent=1) + "\n")


@pytest.fixture(autouse=True)
def unseen_checks(monkeypatch):
    """Cells whose unseen points an update checks; the one-point tables here have none to check."""
    from vodrift.checks import runner
    checked = []
    monkeypatch.setattr(runner, "check_unseen", lambda config, *rest, **keywords: checked.append(config["cells"]) or 0)
    return checked


def _update(base, config=POINT, *extra):
    return cli.main(["update", str(config), "--workers", "2", "--run-dir", str(base / "run"),
                     "--lib-dir", str(base / "lib"), *extra])


@pytest.fixture
def decks_run(monkeypatch):
    """Every deck folder that reaches the ngspice pool, read back or not."""
    seen = []
    real = spice.run_jobs

    def counted(jobs, workers, label=""):
        seen.extend(Path(job[0]) for job in jobs)
        return real(jobs, workers, label)
    monkeypatch.setattr(spice, "run_jobs", counted)
    return seen


@pytest.fixture
def no_ngspice(monkeypatch):
    def refused(*arguments, **keywords):
        raise AssertionError("a deck was run")
    monkeypatch.setattr(spice, "run_jobs", refused)
    monkeypatch.setattr(spice, "run_deck", refused)


def _two_cells(tmp_path):
    text = POINT.read_text().replace('cells  = ["sky130_fd_sc_hd__dlxtn_1"]', f'cells  = ["{LATCH}", "{GATE}"]')
    text = text.replace("[block.sky130_fd_sc_hd__dlxtn_1]", GATE_POINT + "\n[block.sky130_fd_sc_hd__dlxtn_1]")
    path = tmp_path / f"sky130A_{STEM}.toml"
    path.write_text(text)
    return path


# -----------------------------------------------------------------------------
# Blocks of a run
# -----------------------------------------------------------------------------

def test_block_names_its_cell_run_decks_and_header(built):
    manifest = json.loads((built / "run" / "cells" / LATCH / "manifest.json").read_text())
    assert manifest["config"]["cells"] == [LATCH] and manifest["cell"] == LATCH
    assert manifest["run"] == f"vodrift run configs/sky130A_{STEM}.toml --cell {LATCH}"
    assert set(manifest["decks"]) == {"000", "001"} and manifest["windows"] == []
    assert len(manifest["header"]) == 64 and manifest["ngspice"] == spice.ngspice_version()
    assert "libs.tech/combined/sky130.lib.spice" in manifest["files"]
    assert not any(str(built) in path or "/pdk/" in path for path in manifest["files"])

    # The record holds the block as the run folder made it
    for name in blocks.BLOCK_FILES:
        assert (_record(built) / "cells" / LATCH / name).read_text() == \
            (built / "run" / "cells" / LATCH / name).read_text()


def test_library_comment_lists_every_block_and_its_manifest(built):
    text = (built / "lib" / "sky130A" / f"{STEM}.lib").read_text()
    comment = text.split("*/", 1)[0].splitlines()
    assert any(line.startswith(f" Block {LATCH}: vodrift run configs/sky130A_{STEM}.toml --cell {LATCH}, commit ")
               for line in comment)
    library = [line for line in comment if line.startswith(" " + blocks.LIBRARY_MANIFEST_PREFIX)]
    own = [line for line in comment if line.startswith(f" {blocks.BLOCK_MANIFEST_PREFIX}{LATCH}: ")]
    assert len(library) == 1 and len(own) == 1
    embedded = json.loads(own[0].split(": ", 1)[1])
    recorded = json.loads(_block_manifest(built).read_text())
    assert embedded["writer"] == run.source_hash(names=run.WRITER_SOURCES)
    for key in ("decks", "windows", "header_sources", "writer"):
        recorded.pop(key, None)
    embedded.pop("writer")
    assert embedded == recorded


def test_a_cell_built_alone_is_merged_once_every_cell_has_its_block(built, tmp_path, capsys):
    config = _two_cells(tmp_path)
    shutil.copytree(built / "run", tmp_path / "run")
    arguments = ["run", str(config), "--workers", "2", "--run-dir", str(tmp_path / "run"),
                 "--lib-dir", str(tmp_path / "lib")]

    # The latch's block alone leaves the library unwritten and says why
    shutil.rmtree(tmp_path / "run" / "cells" / LATCH)
    assert cli.main(arguments + ["--cell", LATCH]) == 0
    assert f"library: not written" in capsys.readouterr().out
    assert not (tmp_path / "lib" / "sky130A" / f"{STEM}.lib").exists()

    assert cli.main(arguments + ["--cell", GATE]) == 0
    assert "library: " + str(tmp_path / "lib" / "sky130A" / f"{STEM}.lib") in capsys.readouterr().out
    assert {t["cell"] for t in read_timing_tables(tmp_path / "lib" / "sky130A" / f"{STEM}.lib")} == {LATCH, GATE}


def test_a_cell_that_the_configuration_does_not_name_is_refused(capsys):
    assert cli.main(["run", str(POINT), "--cell", GATE]) == 2
    assert f"names no cell {GATE}" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Freshness
# -----------------------------------------------------------------------------

def test_unchanged_block_is_kept_without_ngspice(copy, no_ngspice, unseen_checks, capsys):
    before = (copy / "lib" / "sky130A" / f"{STEM}.lib").read_text()
    assert _update(copy) == 0
    assert f"{LATCH}: kept" in capsys.readouterr().out and unseen_checks == []
    assert (copy / "lib" / "sky130A" / f"{STEM}.lib").read_text() == before


def test_block_from_another_bench_source_with_the_same_decks_is_kept(copy, no_ngspice, capsys):
    _edit(_block_manifest(copy), lambda manifest: manifest.update(source="0" * 64))
    assert _update(copy) == 0
    assert f"{LATCH}: kept" in capsys.readouterr().out


@pytest.mark.parametrize("change, reason", [
    (lambda m: m["decks"].update({"001": "0" * 64}), "deck 001 differs"),
    (lambda m: m["decks"].pop("001"), "deck 001 differs"),
    (lambda m: m["decks"].update({"002": "0" * 64}), "deck 002 differs"),
    (lambda m: m.update(ngspice="44"), "ngspice version differs"),
    (lambda m: m["netlists"].update({LATCH: "0" * 64}), "netlist differs"),
    (lambda m: m.update(header="0" * 64), "header differs"),
    (lambda m: m["files"].update({"libs.tech/combined/sky130.lib.spice": "0" * 64}),
     "kit file libs.tech/combined/sky130.lib.spice differs"),
    (lambda m: m["files"].pop("libs.tech/combined/sky130.lib.spice"),
     "kit file libs.tech/combined/sky130.lib.spice differs"),
    (lambda m: m["config"]["options"].update(reltol=1e-3), "the block was run with other options"),
    (lambda m: m["config"].update(block=None), "the block was run with other block"),
    (lambda m: m.pop("decks"), "block manifest names no decks"),
])
def test_block_whose_decks_or_inputs_changed_is_stale(copy, no_ngspice, change, reason):
    _edit(_block_manifest(copy), change)
    found = blocks.stale(load_config(POINT), LATCH, _record(copy) / "cells" / LATCH, copy / "fresh")
    assert found == reason


@pytest.mark.parametrize("name", ["manifest.json", "results.json", "header.json"])
def test_block_with_a_missing_file_is_stale(copy, no_ngspice, name):
    (_record(copy) / "cells" / LATCH / name).unlink()
    found = blocks.stale(load_config(POINT), LATCH, _record(copy) / "cells" / LATCH, copy / "fresh")
    assert found == ("no block" if name == "manifest.json" else f"block has no {name}")


def test_garbled_block_manifest_is_stale(copy, no_ngspice):
    _block_manifest(copy).write_text("{ not json")
    found = blocks.stale(load_config(POINT), LATCH, _record(copy) / "cells" / LATCH, copy / "fresh")
    assert found.startswith("block manifest unreadable")


def test_block_whose_deck_changed_is_built_again_and_then_kept(copy, decks_run, unseen_checks, capsys):
    _edit(_block_manifest(copy), lambda m: m["decks"].update({"001": "0" * 64}))
    assert _update(copy) == 0
    assert f"{LATCH}: built again, deck 001 differs" in capsys.readouterr().out
    assert decks_run and all(LATCH in folder.parts for folder in decks_run)
    assert unseen_checks == [[LATCH]]

    # The record holds the block as it was built again, and a second update keeps it
    assert json.loads(_block_manifest(copy).read_text())["decks"] == \
        json.loads((copy / "run" / "cells" / LATCH / "manifest.json").read_text())["decks"]
    decks_run.clear()
    assert _update(copy) == 0 and not decks_run and unseen_checks == [[LATCH]]


def test_a_cell_added_to_the_configuration_leaves_the_others_unsimulated(copy, decks_run, unseen_checks, tmp_path,
                                                                        capsys):
    config = _two_cells(tmp_path)
    assert _update(copy, config) == 0
    out = capsys.readouterr().out
    assert f"{LATCH}: kept" in out and f"{GATE}: built again, no block" in out
    assert decks_run and all(GATE in folder.parts for folder in decks_run)
    assert unseen_checks == [[GATE]]
    held = {t["cell"] for t in read_timing_tables(copy / "lib" / "sky130A" / f"{STEM}.lib")}
    assert held == {LATCH, GATE}


def test_window_decks_and_their_recorded_windows_decide_the_searches(copy):
    # A cell whose searches are timed by window decks: its searches are generated from the block's windows
    config = load_config(POINT)
    text = POINT.read_text().replace('["D_Q_combinational", "D_setup_rise"]', '["D_hold_fall"]')
    text = text[:text.index("D_Q_combinational = ")] + 'D_hold_fall = {rows = [5, 5], columns = [5, 5]}\n'
    path = copy / f"sky130A_{STEM}.toml"
    path.write_text(text)
    assert cli.main(["run", str(path), "--workers", "2", "--run-dir", str(copy / "run"),
                     "--lib-dir", str(copy / "lib")]) == 0
    config = load_config(path)
    record = _record(copy) / "cells" / LATCH
    manifest = json.loads((record / "manifest.json").read_text())
    assert any(name.startswith(run.WINDOW_PREFIX) for name in manifest["decks"]) and manifest["windows"]
    assert blocks.stale(config, LATCH, record, copy / "fresh") is None

    # Another recorded window gives other search decks than those the block names
    manifest["windows"] = [[slew, value * 2] for slew, value in manifest["windows"]]
    (record / "manifest.json").write_text(json.dumps(manifest))
    assert blocks.stale(config, LATCH, record, copy / "fresh").startswith("deck ")


# -----------------------------------------------------------------------------
# Merge
# -----------------------------------------------------------------------------

def test_merge_of_two_blocks_of_one_cell_is_refused(built, tmp_path):
    config = load_config(POINT)
    block = blocks.read_block(_record(built) / "cells" / LATCH)
    with pytest.raises(blocks.BlockError, match=f"two blocks of {LATCH}"):
        blocks.merge(config, [block, dict(block, folder=built / "run" / "cells" / LATCH)], tmp_path / "x.lib")
    assert not (tmp_path / "x.lib").exists()


def test_merge_that_drops_a_named_cell_is_refused(built, tmp_path, capsys):
    config = _two_cells(tmp_path)
    assert cli.main(["write", str(config), "--run", str(_record(built)), "--lib-dir", str(tmp_path)]) == 2
    assert f"has no manifest.json" in capsys.readouterr().err
    with pytest.raises(blocks.BlockError, match=f"no block of {GATE}"):
        blocks.merge(load_config(config), [blocks.read_block(_record(built) / "cells" / LATCH)], tmp_path / "x.lib")
    assert not (tmp_path / "sky130A").exists() and not (tmp_path / "x.lib").exists()


def test_merge_of_a_block_of_a_cell_the_configuration_does_not_name_is_refused(built, tmp_path):
    config = load_config(POINT)
    latch = blocks.read_block(_record(built) / "cells" / LATCH)
    other = dict(latch, cell=GATE)
    with pytest.raises(blocks.BlockError, match=f"names no cell {GATE}"):
        blocks.merge(config, [latch, other], tmp_path / "x.lib")


@pytest.mark.parametrize("change", [
    lambda h: h["thresholds"].update(input_threshold_pct_rise=40.0),
    lambda h: h["area"].update({LATCH: 1.0}),
    lambda h: h["units"].update(time_unit="1ps"),
    lambda h: h.update(slew_derate_from_library=0.5),
])
def test_merge_of_a_block_measured_under_another_header_is_refused(copy, tmp_path, capsys, change):
    _edit(_record(copy) / "cells" / LATCH / "header.json", change)
    assert cli.main(["write", str(POINT), "--run", str(_record(copy)), "--lib-dir", str(tmp_path)]) == 2
    assert "measured under another header" in capsys.readouterr().err


def test_merge_of_a_block_run_with_other_settings_is_refused(copy, tmp_path, capsys):
    _edit(_block_manifest(copy), lambda m: m["config"].update(temp=30.0))
    assert cli.main(["write", str(POINT), "--run", str(_record(copy)), "--lib-dir", str(tmp_path)]) == 2
    assert f"the block of {LATCH} was run with other temp" in capsys.readouterr().err


@pytest.mark.parametrize("text, words", [
    ("{ not json", "not readable as JSON"),
    ('{"sky130_fd_sc_hd__sdlclkp_2": {"timing": []}}', "not the results of"),
])
def test_merge_of_a_garbled_block_is_refused(copy, tmp_path, capsys, text, words):
    (_record(copy) / "cells" / LATCH / "results.json").write_text(text)
    assert cli.main(["write", str(POINT), "--run", str(_record(copy)), "--lib-dir", str(tmp_path)]) == 2
    assert words in capsys.readouterr().err


def test_merge_writes_every_block_again_with_the_current_writer(copy, tmp_path):
    # A block manifest naming an older writer is written with today's
    _edit(_block_manifest(copy), lambda m: m.update(writer="0" * 64))
    assert cli.main(["write", str(POINT), "--run", str(_record(copy)), "--lib-dir", str(tmp_path)]) == 0
    text = (tmp_path / "sky130A" / f"{STEM}.lib").read_text()
    assert "0" * 64 not in text and run.source_hash(names=run.WRITER_SOURCES) in text


def test_record_without_blocks_is_refused_with_its_reason(tmp_path, capsys):
    (tmp_path / "old").mkdir()
    (tmp_path / "old" / "results.json").write_text("{}")
    assert cli.main(["write", str(POINT), "--run", str(tmp_path / "old"), "--lib-dir", str(tmp_path)]) == 2
    assert "made before libraries were merged from one block per cell" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Merged library against a library written by one run of all its cells
# -----------------------------------------------------------------------------

ONE_RUN = ROOT / "tests" / "cases" / "blocks" / "tt_025C_1v80_sample_one_run.lib"
SAMPLE = ROOT / "configs" / "sky130A_tt_025C_1v80_sample.toml"
SAMPLE_RECORD = ROOT / "lib" / "sky130A" / "tt_025C_1v80_sample.run"
GROUPS = ("cell (", "pin (", "pg_pin (", "timing (", "timing_type", "when", "latch (", "ff (", "statetable (",
          "test_cell (", "clock_gating_integrated_cell", "function", "related_pin", "area", "direction")


def _groups(path):
    body = path.read_text().split("*/", 1)[1]
    return [line.strip() for line in body.splitlines() if line.strip().startswith(GROUPS)]


def test_merged_blocks_hold_the_tables_and_groups_of_one_run_of_all_cells(tmp_path):
    # The CI sample of the gate and the latch, written by one run of both cells before blocks
    text = SAMPLE.read_text().replace(f', "{FLOP}"]', "]")
    text = text[:text.index(f"{FLOP}  =")]
    config = tmp_path / SAMPLE.name
    config.write_text(text)
    assert cli.main(["write", str(config), "--run", str(SAMPLE_RECORD), "--lib-dir", str(tmp_path)]) == 0
    merged = tmp_path / "sky130A" / "tt_025C_1v80_sample.lib"

    assert read_timing_tables(merged) == read_timing_tables(ONE_RUN)
    assert read_pin_capacitances(merged) == read_pin_capacitances(ONE_RUN)
    assert _groups(merged) == _groups(ONE_RUN)


def test_unseen_check_of_a_table_without_an_interval_fails(built, monkeypatch, capsys):
    from vodrift.checks import runner
    monkeypatch.undo()
    config = blocks.cell_config(load_config(POINT), LATCH)
    assert runner.check_unseen(config, built / "lib" / "sky130A" / f"{STEM}.lib", built / "run" / "cells" / LATCH,
                               1) == 1
    assert "no unseen points can be placed" in capsys.readouterr().err


def test_record_written_over_a_record_of_one_run_holds_the_blocks_alone(built, tmp_path):
    record = tmp_path / "sky130A" / f"{STEM}.run"
    record.mkdir(parents=True)
    for name in ("results.json", "stats.json"):
        (record / name).write_text("{}")
    (record / "cells" / "sky130_fd_sc_hd__gone").mkdir(parents=True)
    assert cli.main(["write", str(POINT), "--run", str(_record(built)), "--lib-dir", str(tmp_path)]) == 0
    assert sorted(path.name for path in record.iterdir()) == ["cells", "header.json", "manifest.json"]
    assert [path.name for path in (record / "cells").iterdir()] == [LATCH]
