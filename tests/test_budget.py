# -----------------------------------------------------------------------------
# tests/test_budget.py : CI budget arithmetic
# -----------------------------------------------------------------------------

import json

import pytest

from vodrift import budget


def test_makespan_by_hand():
    # The long deck last waits for a free worker; first, it runs beside the two short ones
    assert budget.makespan([30, 30, 60], 2) == 90
    assert budget.makespan([60, 30, 30], 2) == 60


def test_makespan_one_worker_is_the_sum():
    assert budget.makespan([1.5, 2.5, 3.0], 1) == 7.0


def test_makespan_without_decks_fails():
    with pytest.raises(ValueError):
        budget.makespan([], 2)


def test_missing_statistics_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        budget.load_stats(tmp_path / "stats.json")
    (tmp_path / "stats.json").write_text(json.dumps({"decks": 1, "transients": 1, "seconds": 1.0, "cells": {}}))
    with pytest.raises(ValueError, match="deck_seconds"):
        budget.load_stats(tmp_path / "stats.json")


def test_statistics_of_a_resumed_run_fail(tmp_path):
    stats = {"decks": 3, "transients": 4, "seconds": 2.0, "cells": {}, "deck_seconds": [1.0, 1.0], "read_back": 1}
    (tmp_path / "stats.json").write_text(json.dumps(stats))
    with pytest.raises(ValueError, match="1 of 3 decks were read back"):
        budget.load_stats(tmp_path / "stats.json")
    (tmp_path / "stats.json").write_text(json.dumps({**stats, "read_back": 0}))
    assert budget.load_stats(tmp_path / "stats.json")["decks"] == 3


def _stats(seconds):
    return {"decks": len(seconds), "transients": 10, "seconds": sum(seconds), "deck_seconds": seconds,
            "cells": {"cell": {"kinds": {"search": {"decks": len(seconds), "points": 9, "transients": 10,
                                                     "seconds": sum(seconds)}}}}}


@pytest.mark.parametrize("extra, over", [(60 * 60 - 121, False), (60 * 60 - 119, True)])
def test_whole_ci_just_past_the_limit(tmp_path, extra, over):
    # 120 s of decks on 2 cores take 60 s twice, so the limit falls at 3480 s more
    total = budget.report(tmp_path / "budget.md", "nokit_tt", _stats([60, 60]), _stats([60, 60]),
                          {"tests": extra})
    assert (total > budget.CI_LIMIT_MINUTES) == over
    text = (tmp_path / "budget.md").read_text()
    assert ("over the limit" in text) == over


# -----------------------------------------------------------------------------
# Whole CI exactly at the limit
# -----------------------------------------------------------------------------

# 120 s of decks, so 3480 s more brings the total to exactly 60 minutes
AT_LIMIT = 60 * 60 - 120


@pytest.mark.parametrize("extra, verdict", [(AT_LIMIT, "within"), (AT_LIMIT + 1, "over")])
def test_whole_ci_exactly_at_the_limit(tmp_path, extra, verdict):
    total = budget.report(tmp_path / "budget.md", "nokit_tt", _stats([60, 60]), _stats([60, 60]),
                          {"tests": extra})
    assert total == (120 + extra) / 60
    assert (total == budget.CI_LIMIT_MINUTES) == (verdict == "within")
    sentence = f"The whole CI comes to 60.0 minutes on 2 cores, {verdict} the limit of 60 minutes."
    assert sentence in (tmp_path / "budget.md").read_text()


def _measured_config(tmp_path, monkeypatch, cells=("sky130_fd_sc_hd__dlxtn_1",), name="sky130A_budget"):
    """A configuration whose run folder holds measured statistics of 120 s of decks."""
    from vodrift import cli

    config = tmp_path / f"{name}.toml"
    config.write_text('kit = "sky130A"\ncorner = "tt"\nvdd = 1.8\ntemp = 25\n'
                      f"cells = {json.dumps(list(cells))}\n")
    folder = tmp_path / "runs" / name
    (folder / "unseen").mkdir(parents=True)
    (folder / "stats.json").write_text(json.dumps(_stats([60, 60])))
    (folder / "unseen" / "stats.json").write_text(json.dumps(_stats([60, 60])))
    monkeypatch.setattr(cli, "run_folder", lambda loaded: tmp_path / "runs" / loaded["name"])
    return config


@pytest.mark.parametrize("extra, verdict, code", [(AT_LIMIT, "within", 0), (AT_LIMIT + 1, "over", 1)])
def test_budget_command_exactly_at_the_limit(tmp_path, monkeypatch, capsys, extra, verdict, code):
    from vodrift import cli

    config = _measured_config(tmp_path, monkeypatch)
    report = tmp_path / "budget.md"
    assert cli.main(["budget", str(config), "--stage", f"tests={extra}", "--report", str(report)]) == code
    assert capsys.readouterr().out.startswith("whole CI 60.0 min on 2 cores")
    sentence = f"The whole CI comes to 60.0 minutes on 2 cores, {verdict} the limit of 60 minutes."
    assert sentence in report.read_text()


# -----------------------------------------------------------------------------
# One cell's whole corner from its sample
# -----------------------------------------------------------------------------

def _cell():
    from vodrift.config import load_cell
    return load_cell("sky130A", "sky130_fd_sc_hd__sedfxtp_4")


def test_whole_corner_points_of_the_scan_flop_by_hand():
    run_points, unseen_points = budget.whole_points(_cell())
    # 2 delay states of 7 x 7; 16 constraint tables of 11 x 11, DE and both SCE arcs over 2 states
    # each (4 + 8 + 4 + 8 + 8 searches); CLK pulse of 21 slews, both data edges; 5 pins in 4 states
    assert run_points == {"delay": 98, "search": 32 * 121, "pulse": 42, "capacitance": 20}
    # (7 + 7)^2 - 49 = 147 and (11 + 11)^2 - 121 = 363 points off the grid; 21 on a pulse row
    assert unseen_points == {"delay": 2 * 147, "search": 32 * 363, "pulse": 2 * 21}


def _cost_stats(kinds):
    return {"cells": {"sky130_fd_sc_hd__sedfxtp_4": {"kinds": {
        kind: {"decks": 1, "points": points, "transients": points * 5, "seconds": seconds}
        for kind, (points, seconds) in kinds.items()}}}}


def test_corner_cost_by_hand():
    stats = _cost_stats({"delay": (49, 98.0), "search": (121, 242.0), "pulse": (21, 42.0),
                         "capacitance": (5, 10.0)})
    lines, seconds = budget.cell_cost("sample", stats, _cell())
    # 2 s a point: (98 + 294) + (3872 + 11616) + (42 + 42) + 20 points
    assert seconds == pytest.approx(2.0 * (392 + 15488 + 84 + 20))
    assert any(line.startswith("| search | 121 | 605 | 2.00 |  |  |  | 3872 | 11616 | 8.6 |") for line in lines)


def test_corner_cost_with_its_own_unseen_check_by_hand():
    stats = _cost_stats({"delay": (49, 98.0), "search": (121, 242.0), "pulse": (21, 42.0),
                         "capacitance": (5, 10.0)})
    unseen = _cost_stats({"delay": (147, 147.0), "search": (363, 544.5), "pulse": (21, 21.0)})
    lines, seconds = budget.cell_cost("sample", stats, _cell(), unseen)
    # Run at 2 s a point (98 + 3872 + 42 + 20), unseen at 1 s (294 + 42) and 1.5 s (11616)
    assert seconds == pytest.approx(2.0 * (98 + 3872 + 42 + 20) + 1.0 * (294 + 42) + 1.5 * 11616)
    # (2 x 3872 + 1.5 x 11616) s = 6.99 h
    assert any(line.startswith("| search | 121 | 605 | 2.00 | 363 | 1815 | 1.50 | 3872 | 11616 | 7.0 |")
               for line in lines)
    with pytest.raises(ValueError, match="unseen check of .* measured no pulse point"):
        budget.cell_cost("sample", stats, _cell(), _cost_stats({"delay": (147, 147.0), "search": (363, 544.5)}))


def test_corner_cost_without_a_kind_fails():
    stats = _cost_stats({"delay": (49, 98.0), "search": (121, 242.0), "capacitance": (5, 10.0)})
    with pytest.raises(ValueError, match="no pulse point"):
        budget.cell_cost("sample", stats, _cell())
    with pytest.raises(ValueError, match="no run of"):
        budget.cell_cost("sample", {"cells": {}}, _cell())


def test_report_names_the_corner_cost(tmp_path):
    stats = _cost_stats({"delay": (49, 98.0), "search": (121, 242.0), "pulse": (21, 42.0),
                         "capacitance": (5, 10.0)})
    budget.report(tmp_path / "budget.md", "nokit_tt", _stats([60, 60]), _stats([60, 60]), {},
                  cost=("nokit_tt_flop", stats, _cell(), None))
    text = (tmp_path / "budget.md").read_text()
    assert "configs/budget/nokit_tt_flop.toml" in text
    # 31,968 deck seconds by hand, over 2 cores
    assert "about 8.9 hours of deck time on one core, 266 minutes on 2 cores" in text


def test_budget_command_takes_the_cost_of_one_cell_only(tmp_path, monkeypatch, capsys):
    from vodrift import cli

    config = _measured_config(tmp_path, monkeypatch)
    two = _measured_config(tmp_path, monkeypatch, ("sky130_fd_sc_hd__dlxtn_1", "sky130_fd_sc_hd__sedfxtp_4"),
                           "sky130A_two")
    assert cli.main(["budget", str(config), "--cost", str(two), "--report", str(tmp_path / "budget.md")]) == 2
    assert "--cost takes a configuration of one cell" in capsys.readouterr().err
    assert not (tmp_path / "budget.md").exists()


# -----------------------------------------------------------------------------
# Unseen checks cell by cell
# -----------------------------------------------------------------------------

def _cell_check(folder, cell, seconds, read_back=0):
    check = folder / "cells" / cell / "unseen"
    check.mkdir(parents=True)
    stats = {"decks": len(seconds), "transients": 3 * len(seconds), "seconds": sum(seconds), "read_back": read_back,
             "deck_seconds": list(seconds), "cells": {cell: {"kinds": {}}}}
    (check / "stats.json").write_text(json.dumps(stats))


def test_unseen_checks_of_the_cells_add_up(tmp_path):
    _cell_check(tmp_path, "gate", [10.0, 20.0])
    _cell_check(tmp_path, "latch", [5.0])
    stats = budget.run_stats(tmp_path, "unseen")
    assert (stats["decks"], stats["transients"], stats["seconds"]) == (3, 9, 35.0)
    assert sorted(stats["deck_seconds"]) == [5.0, 10.0, 20.0] and set(stats["cells"]) == {"gate", "latch"}


def test_whole_unseen_check_is_taken_before_the_cells(tmp_path):
    _cell_check(tmp_path, "gate", [10.0])
    (tmp_path / "unseen").mkdir()
    (tmp_path / "unseen" / "stats.json").write_text(json.dumps(
        {"decks": 1, "transients": 1, "seconds": 99.0, "deck_seconds": [99.0], "cells": {}}))
    assert budget.run_stats(tmp_path, "unseen")["seconds"] == 99.0


def test_a_cell_check_read_back_or_none_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        budget.run_stats(tmp_path, "unseen")
    _cell_check(tmp_path, "gate", [10.0])
    _cell_check(tmp_path, "latch", [5.0], read_back=1)
    with pytest.raises(ValueError, match="read back"):
        budget.run_stats(tmp_path, "unseen")
