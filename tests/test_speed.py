# -----------------------------------------------------------------------------
# tests/test_speed.py : search cost report of two configurations
# -----------------------------------------------------------------------------

import json

import pytest

from test_liberty_reader import LIBRARY
from vodrift import speed

OLD_SETUP = '"0.1100000000, 0.1200000000", \\'
PS = 1e-12


def _library(tmp_path, name, text=LIBRARY):
    path = tmp_path / name
    path.write_text(text)
    return path


def _stats(cpu, transients=100, workers=4):
    return {"decks": 2, "transients": transients, "cpu": cpu, "wall_seconds": cpu / workers, "workers": workers}


# -----------------------------------------------------------------------------
# Table differences
# -----------------------------------------------------------------------------

def test_identical_libraries_differ_by_nothing(tmp_path):
    path = _library(tmp_path, "a.lib")
    differences = speed.table_differences(path, path)
    assert differences and all(value == 0 for value in differences.values())


@pytest.mark.parametrize("order", ["old first", "new first"])
def test_largest_difference_of_one_table(tmp_path, order):
    # 0.12 ns becomes 0.1234 ns and 0.11 ns becomes 0.1105 ns in the setup table
    changed = LIBRARY.replace(OLD_SETUP, '"0.1105000000, 0.1234000000", \\')
    paths = [_library(tmp_path, "old.lib"), _library(tmp_path, "new.lib", changed)]
    if order == "new first":
        paths.reverse()
    differences = speed.table_differences(*paths)
    setup = [value for key, value in differences.items() if key[3] == "setup_falling"]
    assert setup == [pytest.approx(3.4 * PS)]
    assert all(value == 0 for key, value in differences.items() if key[3] != "setup_falling")


def test_table_on_one_side_only(tmp_path):
    start = LIBRARY.index("      timing () {\n        related_pin : \"GATE\";\n        timing_type : setup_falling;")
    end = LIBRARY.index("    pin (\"GATE\")")
    without = LIBRARY[:start] + "    }\n" + LIBRARY[end:]
    differences = speed.table_differences(_library(tmp_path, "old.lib"), _library(tmp_path, "new.lib", without))
    assert [key[3] for key, value in differences.items() if value is None] == ["setup_falling"]


def test_other_index_fails(tmp_path):
    moved = LIBRARY.replace('index_1 ("0.0500000000, 0.5000000000");', 'index_1 ("0.0500000000, 0.6000000000");')
    with pytest.raises(ValueError, match="other indices"):
        speed.table_differences(_library(tmp_path, "old.lib"), _library(tmp_path, "new.lib", moved))


def test_garbled_library_fails(tmp_path):
    garbled = _library(tmp_path, "new.lib", LIBRARY[: len(LIBRARY) // 2])
    with pytest.raises(ValueError, match="new.lib"):
        speed.table_differences(_library(tmp_path, "old.lib"), garbled)


# -----------------------------------------------------------------------------
# Ratio and report
# -----------------------------------------------------------------------------

def test_ratio_by_hand():
    # (600 + 1200) / (150 + 300) = 4
    assert speed.ratio(_stats(600), _stats(1200), _stats(150), _stats(300)) == pytest.approx(4.0)


def test_ratio_without_new_cpu_fails():
    with pytest.raises(ValueError, match="no CPU"):
        speed.ratio(_stats(600), _stats(1200), _stats(0), _stats(0))


@pytest.mark.parametrize("new_unseen, verdict", [(300.0, "meets"), (300.5, "misses")])
def test_report_at_and_just_past_the_target(tmp_path, new_unseen, verdict):
    stats = {("old", "run"): _stats(600), ("old", "unseen"): _stats(1200),
             ("new", "run"): _stats(150), ("new", "unseen"): _stats(new_unseen)}
    path = tmp_path / "speed.md"
    factor = speed.report(path, "old", "new", stats, {("C", "D", "G", "setup_falling", None, "rise_constraint"): 1e-12},
                          "")
    assert (factor >= speed.TARGET) == (verdict == "meets")
    text = path.read_text()
    assert f"which {verdict} the target of 4" in text
    assert "| C | D | G | setup_falling | rise_constraint | 1.000 |" in text


def test_report_on_unequal_workers_fails(tmp_path):
    stats = {("old", "run"): _stats(600), ("old", "unseen"): _stats(1200),
             ("new", "run"): _stats(150, workers=2), ("new", "unseen"): _stats(300)}
    with pytest.raises(ValueError, match="different worker counts"):
        speed.report(tmp_path / "speed.md", "old", "new", stats, {}, "")


def test_statistics_without_cpu_fail(tmp_path):
    path = tmp_path / "stats.json"
    item = _stats(10)
    del item["cpu"]
    path.write_text(json.dumps(item))
    with pytest.raises(ValueError, match="'cpu'"):
        speed.load_stats(path)


def test_missing_statistics_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        speed.load_stats(tmp_path / "stats.json")


# -----------------------------------------------------------------------------
# Unseen check of the whole library
# -----------------------------------------------------------------------------

def test_unseen_points_count_the_rows(tmp_path):
    path = tmp_path / "unseen.csv"
    path.write_text("cell,pin\nA,B\nC,D\n\n")
    assert speed.unseen_points(path) == 2


@pytest.mark.parametrize("text", ["cell,pin\n", "", "x,y\nA,B\n"])
def test_empty_or_garbled_unseen_table_fails(tmp_path, text):
    path = tmp_path / "unseen.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        speed.unseen_points(path)


def test_report_lists_the_whole_library_per_kind(tmp_path):
    stats = {("old", "run"): _stats(600), ("old", "unseen"): _stats(1200),
             ("new", "run"): _stats(150), ("new", "unseen"): _stats(300)}
    unseen = {**_stats(900), "transients": 300,
              "cells": {"C": {"kinds": {"search": {"decks": 2, "points": 80, "transients": 220, "seconds": 50.4},
                                        "window": {"decks": 1, "points": 40, "transients": 80, "seconds": 20.0}}}}}
    path = tmp_path / "speed.md"
    speed.report(path, "old", "new", stats, {}, "", ("whole", unseen, 120))
    text = path.read_text()
    # 300 transients over 120 points, 220 over 80 and 80 over 40
    assert "in 300 transients, 2.50 per point" in text
    assert "| C | search | 2 | 80 | 220 | 2.75 | 50 |" in text
    assert "| C | window | 1 | 40 | 80 | 2.00 | 20 |" in text


# -----------------------------------------------------------------------------
# Runs merged from blocks
# -----------------------------------------------------------------------------

def _unseen_of_cell(folder, cell, cpu, points, source):
    check = folder / "cells" / cell / "unseen"
    check.mkdir(parents=True)
    (check / "stats.json").write_text(json.dumps({**_stats(cpu), "cells": {cell: {"kinds": {}}}}))
    (check / "unseen.csv").write_text("cell,pin\n" + "".join(f"{cell},D\n" for _ in range(points)))
    (check / "manifest.json").write_text(json.dumps({"source": source}))


def test_unseen_checks_of_each_cell_add_up(tmp_path):
    from vodrift import cli
    _unseen_of_cell(tmp_path, "gate", 300.0, 5, "a" * 64)
    _unseen_of_cell(tmp_path, "latch", 100.0, 2, "a" * 64)
    stats, points, source = cli._library_unseen(tmp_path)
    assert (stats["cpu"], stats["transients"], points, source) == (400.0, 200, 7, "a" * 12)
    assert set(stats["cells"]) == {"gate", "latch"}


def test_unseen_checks_of_other_bench_sources_fail(tmp_path):
    from vodrift import cli
    _unseen_of_cell(tmp_path, "gate", 300.0, 5, "a" * 64)
    _unseen_of_cell(tmp_path, "latch", 100.0, 2, "b" * 64)
    with pytest.raises(ValueError, match="other bench sources"):
        cli._library_unseen(tmp_path)


def test_run_without_an_unseen_check_fails(tmp_path):
    from vodrift import cli
    with pytest.raises(FileNotFoundError, match="no unseen check"):
        cli._library_unseen(tmp_path)


@pytest.mark.parametrize("sources, expected", [(["a" * 64, "a" * 64], "a" * 12), (["a" * 64, "b" * 64], None)])
def test_bench_source_of_a_merged_run_is_that_of_every_block(tmp_path, sources, expected):
    from vodrift import cli
    from vodrift.config import ConfigError
    blocks = {f"cell{n}": {"source": source} for n, source in enumerate(sources)}
    (tmp_path / "manifest.json").write_text(json.dumps({"config": {}, "blocks": blocks}))
    if expected is None:
        with pytest.raises(ConfigError, match="other bench sources"):
            cli._run_source(tmp_path)
    else:
        assert cli._run_source(tmp_path) == expected
