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


@pytest.mark.parametrize("extra, verdict, code", [(AT_LIMIT, "within", 0), (AT_LIMIT + 1, "over", 1)])
def test_budget_command_exactly_at_the_limit(tmp_path, monkeypatch, capsys, extra, verdict, code):
    from vodrift import cli

    config = tmp_path / "sky130A_budget.toml"
    config.write_text('kit = "sky130A"\ncorner = "tt"\nvdd = 1.8\ntemp = 25\n'
                      'cells = ["sky130_fd_sc_hd__dlxtn_1"]\n')
    folder = tmp_path / "runs" / "sky130A_budget"
    (folder / "unseen").mkdir(parents=True)
    (folder / "stats.json").write_text(json.dumps(_stats([60, 60])))
    (folder / "unseen" / "stats.json").write_text(json.dumps(_stats([60, 60])))
    monkeypatch.setattr(cli, "run_folder", lambda loaded: tmp_path / "runs" / loaded["name"])

    report = tmp_path / "budget.md"
    assert cli.main(["budget", str(config), "--stage", f"tests={extra}", "--report", str(report)]) == code
    assert capsys.readouterr().out.startswith("whole CI 60.0 min on 2 cores")
    sentence = f"The whole CI comes to 60.0 minutes on 2 cores, {verdict} the limit of 60 minutes."
    assert sentence in report.read_text()
