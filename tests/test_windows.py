# -----------------------------------------------------------------------------
# tests/test_windows.py : standing outputs without a relaxed trial
# -----------------------------------------------------------------------------

import re

import pytest

from vodrift.config import SEARCH, load_cell
from vodrift.kits import sky130
from vodrift.measure import benches, run

NS, PS = 1e-9, 1e-12
VDD = 1.8
GATE = load_cell("sky130A", "sky130_fd_sc_hd__sdlclkp_2")
LATCH = load_cell("sky130A", "sky130_fd_sc_hd__dlxtn_1")
FLOP = load_cell("sky130A", "sky130_fd_sc_hd__sedfxtp_4")
HEADER = sky130.header("tt", VDD, 25, [GATE["name"]])


def task(cell, name):
    return next(t for t in benches.tasks_for_cell(cell) if t.name == name)


# -----------------------------------------------------------------------------
# Which searches stand
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, name, expected", [
    (LATCH, "D_hold_rise", True), (LATCH, "D_hold_fall", True), (LATCH, "D_setup_rise", False),
    (GATE, "GATE_setup_fall", True), (GATE, "GATE_hold_rise", True), (GATE, "GATE_setup_rise", False),
    (GATE, "GATE_hold_fall", False), (GATE, "CLK_pulse_low_fall", True), (GATE, "CLK_pulse_low_rise", False),
    (LATCH, "GATE_N_pulse_low_fall", False), (FLOP, "D_hold_rise", False), (FLOP, "DE_nD_hold_rise", True),
    (FLOP, "DE_D_hold_rise", True),
    (LATCH, "D_Q_combinational", False),
])
def test_standing_searches(cell, name, expected):
    assert benches.standing(cell, task(cell, name)) is expected


def test_standing_slew_is_the_larger_of_a_point():
    item = task(LATCH, "D_hold_fall")
    slews = benches.standing_slews(LATCH, item)
    for (i, j, related, data), slew in zip(item.points, slews):
        assert slew == max(related, data)
    assert benches.standing_slews(GATE, task(GATE, "CLK_pulse_low_fall"))[3] == task(GATE, "CLK_pulse_low_fall").points[3][2]


# -----------------------------------------------------------------------------
# Deck text
# -----------------------------------------------------------------------------

def _tstop(values):
    return re.search(r"let tstop = tstop \+ (.+)", values["timing"]).group(1)


def _standing_values(delay=0.3 * NS, scale=None):
    item = task(LATCH, "D_hold_fall")
    point = item.points[13]
    item.spec["windows"] = {max(point[2], point[3]): delay}
    if scale is not None:
        item.spec["window_scale"] = scale
    header = sky130.header("tt", VDD, 25, [LATCH["name"]])
    return benches.search_point(LATCH, item, point, header, VDD, 20 * PS, True)


def test_standing_search_has_no_relaxed_trial_and_a_longer_window():
    values = _standing_values()
    assert values["relaxed"] is False
    # 1 ns of window, 2e4 s/F on the constraint load and three times 0.3 ns
    window = SEARCH["window"] + benches.SETTLE_PER_FARAD * benches.constraint_load(LATCH) + 3 * 0.3 * NS
    assert float(_tstop(values)) == pytest.approx(window, rel=1e-6)
    assert "refdly" not in _tstop(values)


def test_doubled_window_doubles_the_time_after_the_edges():
    assert float(_tstop(_standing_values(scale=2))) == pytest.approx(2 * float(_tstop(_standing_values())), rel=1e-6)


def test_switching_search_keeps_its_relaxed_trial():
    item = task(LATCH, "D_setup_rise")
    header = sky130.header("tt", VDD, 25, [LATCH["name"]])
    values = benches.search_point(LATCH, item, item.points[0], header, VDD, 20 * PS, True)
    assert values["relaxed"] is True
    assert _tstop(values).endswith("+ 3 * refdly")


def test_standing_search_without_a_measured_delay_fails():
    item = task(LATCH, "D_hold_fall")
    header = sky130.header("tt", VDD, 25, [LATCH["name"]])
    with pytest.raises(benches.BenchError, match="no measured delay"):
        benches.search_point(LATCH, item, item.points[0], header, VDD, 20 * PS, True)
    item.spec["windows"] = {item.points[1][2] * 3: 0.3 * NS}
    with pytest.raises(benches.BenchError, match="no measured delay"):
        benches.search_point(LATCH, item, item.points[0], header, VDD, 20 * PS, True)


def test_standing_pulse_has_no_relaxed_trial():
    item = task(GATE, "CLK_pulse_low_fall")
    item.spec["windows"] = {slew: 0.2 * NS for slew in benches.standing_slews(GATE, item)}
    values = benches.pulse_point(GATE, item, item.points[0], HEADER, VDD, 20 * PS, True)
    assert values["relaxed"] is False and "max v(gclk)" in values["judge"]


# -----------------------------------------------------------------------------
# Window delays
# -----------------------------------------------------------------------------

def test_window_tasks_cover_every_delay_arc_and_state_at_the_constraint_load():
    slews = [0.5 * NS, 0.01 * NS, 0.5 * NS]
    tasks = benches.window_tasks(GATE, slews)
    assert len(tasks) == sum(len(benches.side_states(arc)) for arc in GATE["arc"] if arc["kind"] == "delay")
    for item in tasks:
        assert item.kind == "delay"
        assert item.points == [(0, 0, 0.01 * NS, benches.constraint_load(GATE)),
                               (1, 0, 0.5 * NS, benches.constraint_load(GATE))]
    assert {item.name for item in benches.window_tasks(LATCH, slews)} == {
        "window_D_Q_combinational", "window_GATE_N_Q_falling_edge"}


def test_cell_without_a_delay_arc_has_no_window():
    bare = {**LATCH, "arc": [arc for arc in LATCH["arc"] if arc["kind"] != "delay"]}
    with pytest.raises(benches.BenchError, match="no delay arc"):
        benches.window_tasks(bare, [0.1 * NS])


def _collected(first, second):
    tasks = benches.window_tasks(LATCH, [0.01 * NS, 0.5 * NS])
    collected = {}
    for item, (rise, fall) in zip(tasks, (first, second)):
        collected[(LATCH["name"], item.name)] = {
            "values": {(0, 0): {"cell_rise": rise, "cell_fall": fall},
                       (1, 0): {"cell_rise": rise + 100.0, "cell_fall": fall + 100.0}},
            "failures": {}}
    return tasks, collected


@pytest.mark.parametrize("first, second, expected", [
    ((120.0, 90.0), (80.0, 110.0), 120.0), ((80.0, 110.0), (120.0, 90.0), 120.0),
    ((90.0, 120.0), (110.0, 80.0), 120.0), ((110.0, 80.0), (90.0, 120.0), 120.0),
])
def test_slowest_delay_over_arcs_and_edges(first, second, expected):
    tasks, collected = _collected(first, second)
    slowest = run.slowest_delays(LATCH["name"], tasks, collected)
    assert slowest == {0.01 * NS: pytest.approx(expected * PS), 0.5 * NS: pytest.approx((expected + 100.0) * PS)}


def test_failed_window_delay_fails_the_run():
    tasks, collected = _collected((120.0, 90.0), (80.0, 110.0))
    collected[(LATCH["name"], tasks[1].name)]["failures"] = {(1, 0): "no result printed"}
    with pytest.raises(run.RunError, match="failed"):
        run.slowest_delays(LATCH["name"], tasks, collected)
    del collected[(LATCH["name"], tasks[1].name)]
    with pytest.raises(run.RunError, match="not run"):
        run.slowest_delays(LATCH["name"], tasks, collected)


@pytest.mark.parametrize("bad", [float("nan"), -5.0, 0.0])
def test_garbled_window_delay_fails_the_run(bad):
    tasks, collected = _collected((120.0, bad), (80.0, 110.0))
    with pytest.raises(run.RunError, match="gave delays"):
        run.slowest_delays(LATCH["name"], tasks, collected)


@pytest.mark.parametrize("count, sizes", [(30, [30, 30, 30]), (20, [40, 20]), (60, [49, 33, 49, 49])])
def test_window_decks_are_shares_of_one_stored_value(monkeypatch, count, sizes):
    # The three states of the clock gate's delay, each cut into shares of at
    # most 49 points, and the shares packed while a deck holds 49 or fewer
    captured = {}

    def fake(config, folder, tasks_by_cell, adapter, cells, header, netlists, workers, label, prefix="",
             jobs_of=run.split_jobs):
        if prefix:
            captured["jobs"] = {name: jobs_of(tasks) for name, tasks in tasks_by_cell.items()}
            collected = {(name, share.name): {"values": {(k, 0): {"cell_rise": 100.0, "cell_fall": 90.0}
                                                         for k, *_ in share.points}, "failures": {}}
                         for name, tasks in tasks_by_cell.items() for share in tasks}
            return collected, {"cells": {}}
        return {}, {}

    monkeypatch.setattr(run, "_simulate", fake)
    item = task(GATE, "GATE_setup_fall")
    slews = [0.01 * NS * (k + 1) for k in range(count)]
    item = benches.Task(item.kind, item.name, item.cell, [(k, 0, s, s) for k, s in enumerate(slews)], item.spec)
    run.time_windows({}, "folder", {GATE["name"]: [item]}, None, {GATE["name"]: GATE}, {}, {}, 1, "probe")
    jobs = captured["jobs"][GATE["name"]]
    assert [sum(len(share.points) for share in job) for job in jobs] == sizes
    assert item.spec["windows"][slews[4]] == pytest.approx(100 * PS)


# -----------------------------------------------------------------------------
# Points that closed far from their prediction
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("grows, listed", [([6, 7], [7]), ([7, 6], [7]), ([0, 3], [])])
def test_points_past_six_doublings_are_listed(monkeypatch, tmp_path, capsys, grows, listed):
    class Adapter:
        @staticmethod
        def spiceinit_lines():
            return []

    item = task(LATCH, "D_setup_rise")
    item = benches.Task(item.kind, item.name, item.cell, item.points[:2], item.spec)

    def fake_jobs(work, workers, label):
        values = {(item.name, n): {"value": 100.0, "trials": 3 + grow, "grow": grow} for n, grow in enumerate(grows)}
        return [{"values": values, "failures": {}, "repeated": {}, "seconds": 1.0, "cpu": 1.0, "transients": 5,
                 "folder": "f", "read_back": False}]

    monkeypatch.setattr(run, "deck_files", lambda *arguments: {})
    monkeypatch.setattr(run.decks, "job_deck", lambda *arguments: "deck")
    monkeypatch.setattr(run.spice, "run_jobs", fake_jobs)
    netlists = {LATCH["name"]: (tmp_path / "cell.sp", "")}
    (tmp_path / "cell.sp").write_text("")
    _, stats = run.simulate({}, tmp_path, {LATCH["name"]: [item]}, Adapter, {LATCH["name"]: LATCH}, {}, netlists,
                            1, "probe")
    assert [far[3] for far in stats["far"]] == listed
    assert ("closed after 7 doublings" in capsys.readouterr().err) == bool(listed)
