# -----------------------------------------------------------------------------
# tests/test_flop_bench.py : the scan flop's bench, tables and Liberty groups
# -----------------------------------------------------------------------------

import itertools
import re
import subprocess

import pytest

from vodrift.checks import runner
from vodrift.config import load_cell, load_config
from vodrift.kits import sky130
from vodrift.liberty.writer import render_library
from vodrift.measure import benches, decks, run

FLOP = load_cell("sky130A", "sky130_fd_sc_hd__sedfxtp_4")
VDD = 1.8
NS = 1e-9
PS = 1e-12
HEADER = sky130.header("tt", VDD, 25, [FLOP["name"]])
HEADER["operating_conditions"] = {"name": "tt", "process": 1.0, "voltage": VDD, "temperature": 25.0}


WINDOW_DELAY = 0.3e-9


def task(name, cell=FLOP):
    found = next(t for t in benches.tasks_for_cell(cell) if t.name == name)
    if benches.standing(cell, found):
        # A run measures these delays first; any value serves a deck's text
        found.spec["windows"] = {slew: WINDOW_DELAY for slew in benches.standing_slews(cell, found)}
    return found


def _with(cell, **changes):
    return {**cell, **changes}


# -----------------------------------------------------------------------------
# Liberty functions
# -----------------------------------------------------------------------------

def test_next_state_follows_the_netlist_mux_at_every_input():
    for d, de, scd, sce, iq in itertools.product((0, 1), repeat=5):
        levels = {"CLK": 0, "D": d, "DE": de, "SCD": scd, "SCE": sce}
        expected = scd if sce else (d if de else iq)
        assert benches.next_state(FLOP, levels, iq) == expected


@pytest.mark.parametrize("expression, message", [
    ("D && DE", "not a Boolean function"),
    ("D ^ DE", "not a Liberty operator"),
    ("D & E", "names E"),
    ("", "not a Boolean function"),
])
def test_garbled_function_fails(expression, message):
    with pytest.raises(benches.BenchError, match=message):
        benches.evaluate(expression, {"D": 1, "DE": 0})


def test_or_and_and_of_both_spellings():
    assert benches.evaluate("A*B + !C", {"A": 1, "B": 0, "C": 0}) == 1
    assert benches.evaluate("A*B + !C", {"A": 1, "B": 0, "C": 1}) == 0
    assert benches.evaluate("(A | B) & C", {"A": 0, "B": 1, "C": 1}) == 1


# -----------------------------------------------------------------------------
# Data pin and stored value of each task
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("state, pin", [({"DE": 1, "SCE": 0}, "D"), ({"DE": 0, "SCE": 1}, "SCD"),
                                        ({"DE": 1, "SCE": 1}, "SCD")])
def test_data_pin_is_the_one_the_state_selects(state, pin):
    assert benches.flop_data_pin(FLOP, state) == pin


def test_state_that_selects_no_input_fails():
    with pytest.raises(benches.BenchError, match="no input is captured"):
        benches.flop_data_pin(FLOP, {"DE": 0, "SCE": 0})


# Every search and pulse of the flop: the value held at the start and what Q
# does in a passing trial.  Q switches wherever the state leaves the stored
# value free; it stands only where a passing trial keeps the IQ the state names.
STARTS = {
    "D_setup_rise":                    (0, "rise"),
    "D_setup_fall":                    (1, "fall"),
    "D_hold_rise":                     (1, "fall"),
    "D_hold_fall":                     (0, "rise"),
    "SCD_setup_rise":                  (0, "rise"),
    "SCD_setup_fall":                  (1, "fall"),
    "SCD_hold_rise":                   (1, "fall"),
    "SCD_hold_fall":                   (0, "rise"),
    "DE_D_setup_rise":               (0, "rise"),
    "DE_nD_setup_rise":              (1, "fall"),
    "DE_D_setup_fall":               (0, "stand"),
    "DE_nD_setup_fall":              (1, "stand"),
    "DE_D_hold_rise":                (0, "stand"),
    "DE_nD_hold_rise":               (1, "stand"),
    "DE_D_hold_fall":                (0, "rise"),
    "DE_nD_hold_fall":               (1, "fall"),
    "SCE_DE_setup_rise_D0_DE1_SCD1":   (0, "rise"),
    "SCE_DE_setup_rise_D1_DE1_SCD0":   (1, "fall"),
    "SCE_DE_setup_fall_D0_DE1_SCD1":   (1, "fall"),
    "SCE_DE_setup_fall_D1_DE1_SCD0":   (0, "rise"),
    "SCE_DE_hold_rise_D0_DE1_SCD1":    (1, "fall"),
    "SCE_DE_hold_rise_D1_DE1_SCD0":    (0, "rise"),
    "SCE_DE_hold_fall_D0_DE1_SCD1":    (0, "rise"),
    "SCE_DE_hold_fall_D1_DE1_SCD0":    (1, "fall"),
    "SCE_nDE_setup_rise_DE0_IQ0_SCD1": (0, "rise"),
    "SCE_nDE_setup_rise_DE0_IQ1_SCD0": (1, "fall"),
    "SCE_nDE_setup_fall_DE0_IQ0_SCD1": (0, "stand"),
    "SCE_nDE_setup_fall_DE0_IQ1_SCD0": (1, "stand"),
    "SCE_nDE_hold_rise_DE0_IQ0_SCD1":  (0, "stand"),
    "SCE_nDE_hold_rise_DE0_IQ1_SCD0":  (1, "stand"),
    "SCE_nDE_hold_fall_DE0_IQ0_SCD1":  (0, "rise"),
    "SCE_nDE_hold_fall_DE0_IQ1_SCD0":  (1, "fall"),
    "CLK_pulse_low_rise":              (0, "rise"),
    "CLK_pulse_low_fall":              (1, "fall"),
}


def test_every_search_of_the_flop_is_listed():
    names = {t.name for t in benches.tasks_for_cell(FLOP) if t.kind in ("search", "pulse")}
    assert names == set(STARTS)


@pytest.mark.parametrize("name", sorted(STARTS))
def test_stored_value_and_judge_of_every_search(name):
    stored, q = STARTS[name]
    item = task(name)
    assert benches.stored_before(FLOP, item) == stored
    point = benches.search_point if item.kind == "search" else benches.pulse_point
    judge = point(FLOP, item, item.points[0], HEADER, VDD, 20 * PS, True)["judge"]
    if q == "stand":
        assert f"{'max' if stored == 0 else 'min'} v(q)" in judge and "m_x" not in judge
    else:
        # Q leaves the stored rail and is timed against the relaxed trial
        assert f"when v(q)=0.9 {q}=1" in judge and "refdly" in judge
        assert (q == "rise") == (stored == 0)


def test_state_naming_a_stored_value_that_does_not_matter_fails():
    arc = {"kind": "constraint", "pin": "D", "related_pin": "CLK", "related_edge": "rise",
           "state": {"DE": 1, "SCE": 0, "IQ": 1}}
    item = benches.Task("search", "D_hold_rise", FLOP["name"], [],
                        {"arc": arc, "check": "hold", "edge": "rise", "state": arc["state"]})
    with pytest.raises(benches.BenchError, match="names IQ, on which neither value"):
        benches.stored_before(FLOP, item)


def test_stored_value_that_hangs_on_an_unnamed_state_fails():
    arc = {"kind": "constraint", "pin": "DE", "related_pin": "CLK", "related_edge": "rise",
           "state": {"SCE": 0, "D": 1}}
    item = benches.Task("search", "DE_setup_rise", FLOP["name"], [],
                        {"arc": arc, "check": "setup", "edge": "rise", "state": arc["state"]})
    with pytest.raises(benches.BenchError, match="follows IQ, which the state must give"):
        benches.stored_before(FLOP, item)


def test_other_cells_hold_no_stored_value():
    latch = load_cell("sky130A", "sky130_fd_sc_hd__dlxtn_1")
    assert benches.stored_before(latch, task("D_setup_rise", latch)) is None
    assert benches.initial_conditions(latch, task("D_setup_rise", latch), VDD) == []


@pytest.mark.parametrize("name, q", [("D_setup_rise", 0), ("D_setup_fall", 1)])
def test_initial_conditions_set_both_slave_nodes(name, q):
    pairs = dict(benches.initial_conditions(FLOP, task(name), VDD))
    assert float(pairs["xdut.a_791_264#"]) == pytest.approx(q * VDD)
    assert float(pairs["xdut.a_2051_413#"]) == pytest.approx((1 - q) * VDD)


def test_missing_or_unknown_state_nodes_fail():
    bare = _with(FLOP, ff={k: v for k, v in FLOP["ff"].items() if k != "state_nodes"})
    with pytest.raises(benches.BenchError, match="state_nodes"):
        benches.initial_conditions(bare, task("D_setup_rise"), VDD)
    wrong = _with(FLOP, ff={**FLOP["ff"], "state_nodes": {"a_791_264#": "QN"}})
    with pytest.raises(benches.BenchError, match="holds 'QN'"):
        benches.initial_conditions(wrong, task("D_setup_rise"), VDD)


def test_deck_sets_the_stored_value_once():
    config = load_config()
    text = decks.job_deck([_short(task("D_setup_fall"))], FLOP, config, HEADER, sky130, "cell.sp",
                          sky130.cell_netlist(FLOP["name"]))
    assert ".ic v(xdut.a_2051_413#)=0.000000e+00 v(xdut.a_791_264#)=1.800000e+00" in text


def test_deck_of_two_stored_values_fails():
    config = load_config()
    job = [_short(task("D_setup_rise")), _short(task("D_setup_fall"))]
    with pytest.raises(ValueError, match="different stored values"):
        decks.job_deck(job, FLOP, config, HEADER, sky130, "cell.sp", sky130.cell_netlist(FLOP["name"]))


def _short(item, count=1):
    return benches.Task(item.kind, item.name, item.cell, item.points[:count], item.spec)


# -----------------------------------------------------------------------------
# Pass rules of the searches
# -----------------------------------------------------------------------------

def test_state_that_changes_nothing_fails():
    arc = {"kind": "constraint", "pin": "DE", "related_pin": "CLK", "related_edge": "rise",
           "state": {"SCE": 0, "D": 1, "IQ": 1}}
    item = benches.Task("search", "DE_setup_rise", FLOP["name"], [(0, 0, 0.01 * NS, 0.01 * NS)],
                        {"arc": arc, "check": "setup", "edge": "rise", "state": arc["state"]})
    with pytest.raises(benches.BenchError, match="does not change what the flop captures"):
        benches.search_point(FLOP, item, item.points[0], HEADER, VDD, 20 * PS, True)


def test_each_state_sets_its_own_side_inputs():
    item = task("SCE_DE_setup_rise_D1_DE1_SCD0")
    values = benches.search_point(FLOP, item, item.points[0], HEADER, VDD, 20 * PS, True)
    statics = dict(values["statics"])
    assert statics == {"d": "0 1.800000e+00", "de": "0 1.800000e+00", "scd": "0 0.000000e+00"}


# -----------------------------------------------------------------------------
# Loading cycle before the edge under test
# -----------------------------------------------------------------------------

# Searches whose pin must load at its new level and moves to the old one
# after the loading cycle: the holds of the free arcs, and the falling DE and
# SCE under !DE, whose old level selects an input over the stored IQ
MOVED = {name for name in STARTS if name.startswith(("D_hold", "SCD_hold", "SCE_DE_hold"))
         or name.startswith(("DE_D_setup_fall", "DE_nD_setup_fall", "DE_D_hold_fall", "DE_nD_hold_fall",
                             "SCE_nDE_setup_fall", "SCE_nDE_hold_fall"))}


def _flat(corners):
    return [value for corner in corners for value in corner]


def _composed(timing, pin):
    line = next(line for line in timing.splitlines() if line.strip().startswith(f"compose pw_{pin} "))
    numbers = [float(v) for v in line.split("values")[1].split()]
    return list(zip(numbers[::2], numbers[1::2]))


@pytest.mark.parametrize("name", sorted(n for n in STARTS if "_pulse_" not in n))
def test_every_search_loads_its_stored_value_with_a_clock_cycle(name):
    item = task(name)
    point = next(p for p in item.points if p[:2] == (6, 6))
    rise, fall = (benches.ramp(point[2], HEADER, edge) for edge in ("rise", "fall"))
    timing = benches.search_point(FLOP, item, point, HEADER, VDD, 20 * PS, True)["timing"]

    # CLK rises at 0.1 ns, is high for 0.5 ns and falls, then the edge under test
    clock = _composed(timing, "clk")
    assert _flat(clock[:5]) == pytest.approx(_flat([(0, 0), (0.1 * NS, 0), (0.1 * NS + rise, VDD),
                                                    (0.6 * NS + rise, VDD), (0.6 * NS + rise + fall, 0)]), abs=1e-15)
    assert [level for _, level in clock[5:]] == [0, VDD]
    end = clock[4][0]

    pin = item.spec["arc"]["pin"].lower()
    data = _composed(timing, pin)
    old = 0.0 if item.spec["edge"] == "rise" else VDD
    if name in MOVED:
        moving = benches.ramp(point[3], HEADER, item.spec["edge"])
        assert _flat(data[:3]) == pytest.approx(_flat([(0, VDD - old), (end + 0.2 * NS, VDD - old),
                                                       (end + 0.2 * NS + moving, old)]), abs=1e-15)
        end = data[2][0]
    assert [level for _, level in data[-3:]] == [old, old, VDD - old] and len(data) in (3, 5)
    assert (len(data) == 5) == (name in MOVED)

    # The edges under test start no earlier than 1 ns after the cycle
    assert re.search(r"let tc = (\S+) \+", timing).group(1) == f"{end + 1 * NS:.6e}"


def test_latch_and_gate_searches_have_no_loading_cycle():
    for name, cell in (("D_hold_rise", "sky130_fd_sc_hd__dlxtn_1"), ("GATE_setup_rise", "sky130_fd_sc_hd__sdlclkp_2")):
        other = load_cell("sky130A", cell)
        header = sky130.header("tt", VDD, 25, [cell])
        item = task(name, other)
        timing = benches.search_point(other, item, item.points[0], header, VDD, 20 * PS, True)["timing"]
        assert "let tc = 1e-10 + " in timing
        for line in timing.splitlines():
            if line.strip().startswith("compose pw_"):
                assert len(line.split("values")[1].split()) == 6, line


# -----------------------------------------------------------------------------
# CLK to Q delay
# -----------------------------------------------------------------------------

def _edges(pwl):
    numbers = [float(v) for v in pwl.split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    return [(t, v) for (t, v), (_, before) in zip(points[1:], points) if v != before]


@pytest.mark.parametrize("name, data", [("CLK_Q_rising_edge_DE1_SCE0", "d"), ("CLK_Q_rising_edge_DE0_SCE1", "scd")])
def test_delay_captures_one_then_zero_through_the_selected_pin(name, data):
    item = task(name)
    values = benches.delay_point(FLOP, item, item.points[0], HEADER, VDD, 5 * PS)
    sources = dict(values["sources"])
    clock = _edges(sources["clk"])
    assert [v for _, v in clock] == [VDD, 0.0, VDD]
    falls = _edges(sources[data])
    assert len(falls) == 1 and clock[1][0] < falls[0][0] < clock[2][0]
    assert sources[data].split()[1] == f"{VDD:.6e}"
    measures = dict(values["measures"])
    assert measures["cell_rise"]["trig_count"] == 1 and measures["cell_fall"]["trig_count"] == 2
    assert measures["cell_rise"]["trig_edge"] == measures["cell_fall"]["trig_edge"] == "rise"
    assert benches.stored_before(FLOP, item) == 0


def test_delay_on_the_other_clock_edge_fails():
    arc = {**FLOP["arc"][0], "timing_type": "falling_edge"}
    item = benches.Task("delay", "x", FLOP["name"], [(0, 0, 0.01 * NS, 0.001e-12)],
                        {"arc": arc, "state": {"DE": 1, "SCE": 0}})
    with pytest.raises(benches.BenchError, match="not the capturing edge"):
        benches.delay_point(FLOP, item, item.points[0], HEADER, VDD, 5 * PS)


# -----------------------------------------------------------------------------
# Tables over side states
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_the_larger_entry_of_either_state(order):
    a = [[1.0, 5.0], [-3.0, 2.0]]
    b = [[2.0, 4.0], [-4.0, 2.5]]
    tables = [[a, b][k] for k in order]
    assert run.worst(tables) == [[2.0, 5.0], [-3.0, 2.5]]


def _collected(cell, names, value, failing=()):
    collected = {}
    for item in benches.tasks_for_cell(cell):
        if item.table not in names:
            continue
        store = {"task": item, "values": {}, "failures": {}}
        for n, point in enumerate(item.points):
            if item.name in failing and n == 3:
                store["failures"][point[:2]] = "search failed"
            else:
                store["values"][point[:2]] = {"value": value(item.name, point)}
        collected[(cell["name"], item.name)] = store
    return collected


def _state_value(name, point, later=("IQ0", "D1_DE1")):
    # The named state is later by 3 ps at the first row and earlier elsewhere
    i, j = point[:2]
    bump = 3.0 if i == 0 else -3.0
    return 100.0 + i + 0.1 * j + (bump if any(label in name for label in later) else 0.0)


@pytest.mark.parametrize("later", ["D1_DE1", "D0_DE1"])
def test_table_over_states_holds_the_worst_and_each_state(later):
    cells = {FLOP["name"]: FLOP}
    value = lambda name, point: _state_value(name, point, (later,))
    results = run.assemble(cells, _collected(FLOP, {"SCE_DE_setup_rise"}, value), HEADER, VDD)
    timing = [t for t in results[FLOP["name"]]["timing"] if t["pin"] == "SCE"]
    assert len(timing) == 1 and timing[0]["when"] == "DE"
    table = timing[0]["tables"]["rise_constraint"]
    assert table[0][0] == pytest.approx(103.0 * PS) and table[1][0] == pytest.approx(101.0 * PS)
    states = timing[0]["states"]["rise_constraint"]
    assert sorted(states) == ["D0_DE1_SCD1", "D1_DE1_SCD0"]
    other = next(label for label in states if later not in label)
    assert states[other][0][0] == pytest.approx(100.0 * PS)
    assert states[other][1][0] == pytest.approx(101.0 * PS)
    assert results[FLOP["name"]]["failed"] == []


def test_table_with_a_failed_state_is_left_out():
    cells = {FLOP["name"]: FLOP}
    collected = _collected(FLOP, {"SCE_DE_setup_rise"}, _state_value, failing={"SCE_DE_setup_rise_D0_DE1_SCD1"})
    results = run.assemble(cells, collected, HEADER, VDD)
    assert not [t for t in results[FLOP["name"]]["timing"] if t["pin"] == "SCE"]
    reasons = [item["reason"] for item in results[FLOP["name"]]["failed"]]
    assert "search failed" in reasons[0]
    assert "1 of 2 side states were searched" in reasons


# The DE setup of each state of D is its own conditional arc, so neither
# table takes the other's values where the two cross
@pytest.mark.parametrize("later", ["IQ0", "IQ1"])
def test_de_setup_is_one_arc_per_state_of_d(later):
    cells = {FLOP["name"]: FLOP}
    value = lambda name, point: _state_value(name, point, ("DE_D_" if later == "IQ0" else "DE_nD_",))
    results = run.assemble(cells, _collected(FLOP, {"DE_D_setup_rise", "DE_nD_setup_rise"}, value),
                           HEADER, VDD)
    timing = {t["when"]: t for t in results[FLOP["name"]]["timing"] if t["pin"] == "DE"}
    assert sorted(timing) == ["!D&!SCE", "D&!SCE"]
    bumped = "D&!SCE" if later == "IQ0" else "!D&!SCE"
    plain = "!D&!SCE" if later == "IQ0" else "D&!SCE"
    for when, first, second in ((bumped, 103.0, 98.0), (plain, 100.0, 101.0)):
        table = timing[when]["tables"]["rise_constraint"]
        assert table[0][0] == pytest.approx(first * PS) and table[1][0] == pytest.approx(second * PS)
        assert "states" not in timing[when]
    assert results[FLOP["name"]]["failed"] == []


def test_de_arcs_carry_the_when_of_their_state():
    arcs = {arc["label"]: arc for arc in FLOP["arc"] if arc.get("pin") == "DE"}
    assert sorted(arcs) == ["DE_D", "DE_nD"]
    for arc in arcs.values():
        assert benches.evaluate(arc["when"], arc["state"]) == 1
    assert arcs["DE_D"]["state"] == {"SCE": 0, "D": 1, "IQ": 0}
    assert arcs["DE_nD"]["state"] == {"SCE": 0, "D": 0, "IQ": 1}


def test_two_arcs_of_one_pin_are_kept_apart_by_when():
    cells = {FLOP["name"]: FLOP}
    results = run.assemble(cells, _collected(FLOP, {"SCE_DE_setup_rise", "SCE_nDE_setup_rise"},
                                             _state_value), HEADER, VDD)
    whens = sorted(t["when"] for t in results[FLOP["name"]]["timing"] if t["pin"] == "SCE")
    assert whens == ["!DE", "DE"]


# -----------------------------------------------------------------------------
# Unseen check of a table over states
# -----------------------------------------------------------------------------

def _rows(when="DE", pin="SCE", model=50 * PS):
    row = {"cell": FLOP["name"], "pin": pin, "related_pin": "CLK", "timing_type": "setup_rising",
           "when": when, "table": "rise_constraint", "kind": "constraint", "x": 0.3 * NS, "y": 0.2 * NS,
           "model": model}
    row["key"] = ("k", pin, when)
    return [row]


def test_unseen_searches_each_state_from_its_own_table():
    index = [0.1 * NS, 0.5 * NS]
    seeds = {(FLOP["name"], "SCE", "setup_rising", "DE", "rise_constraint"): {
        "D1_DE1_SCD0": (index, index, [[10 * PS, 10 * PS], [10 * PS, 10 * PS]]),
        "D0_DE1_SCD1": (index, index, [[20 * PS, 40 * PS], [20 * PS, 40 * PS]])}}
    tasks, lookup = runner.plan(_rows(), {FLOP["name"]: FLOP}, 0.125 * PS, seeds)
    by_name = {t.name: t for t in tasks[FLOP["name"]]}
    assert sorted(by_name) == ["unseen_SCE_DE_setup_rise_D0_DE1_SCD1", "unseen_SCE_DE_setup_rise_D1_DE1_SCD0"]
    assert by_name["unseen_SCE_DE_setup_rise_D1_DE1_SCD0"].spec["seeds"] == [pytest.approx(10 * PS)]
    # (0.2 - 0.1) / (0.5 - 0.1) of the way from 20 to 40 ps
    assert by_name["unseen_SCE_DE_setup_rise_D0_DE1_SCD1"].spec["seeds"] == [pytest.approx(25 * PS)]
    assert by_name["unseen_SCE_DE_setup_rise_D0_DE1_SCD1"].spec["state"] == {"DE": 1, "D": 0, "SCD": 1}
    assert len(lookup[("k", "SCE", "DE")]) == 2


@pytest.mark.parametrize("when, label, state", [("D&!SCE", "DE_D", {"SCE": 0, "D": 1, "IQ": 0}),
                                                ("!D&!SCE", "DE_nD", {"SCE": 0, "D": 0, "IQ": 1})])
def test_unseen_point_of_a_de_arc_searches_its_own_state(when, label, state):
    index = [0.1 * NS, 0.5 * NS]
    seeds = {(FLOP["name"], "DE", "setup_rising", when, "rise_constraint"): {
        benches.state_label(state): (index, index, [[20 * PS, 40 * PS], [20 * PS, 40 * PS]])}}
    tasks, _ = runner.plan(_rows(when, "DE"), {FLOP["name"]: FLOP}, 0.125 * PS, seeds)
    assert [t.name for t in tasks[FLOP["name"]]] == [f"unseen_{label}_setup_rise"]
    assert tasks[FLOP["name"]][0].spec["state"] == state
    assert tasks[FLOP["name"]][0].spec["seeds"] == [pytest.approx(25 * PS)]


def test_unseen_without_run_tables_fails():
    with pytest.raises(ValueError, match="no table"):
        runner.plan(_rows(), {FLOP["name"]: FLOP}, 0.125 * PS, {})


def _tables(pin, when):
    # Every state of every arc of the pin, so only the arc's own when is tested
    index = [0.1 * NS, 0.5 * NS]
    own = (index, index, [[10 * PS, 10 * PS], [10 * PS, 10 * PS]])
    labels = {benches.state_label(state) for arc in FLOP["arc"] if arc.get("pin") == pin
              for state in benches.side_states(arc)}
    return {(FLOP["name"], pin, "setup_rising", when, "rise_constraint"): {label: own for label in labels}}


@pytest.mark.parametrize("when, label", [("DE", "SCE_DE"), ("!DE", "SCE_nDE")])
def test_unseen_finds_the_arc_of_its_when(when, label):
    tasks, _ = runner.plan(_rows(when, "SCE"), {FLOP["name"]: FLOP}, 0.125 * PS, _tables("SCE", when))
    assert all(t.name.startswith(f"unseen_{label}_setup_rise_") for t in tasks[FLOP["name"]])
    assert all(t.spec["arc"]["when"] == when for t in tasks[FLOP["name"]])


def test_unseen_row_of_an_undescribed_when_fails():
    with pytest.raises(ValueError, match="does not describe"):
        runner.plan(_rows("SCE", "SCE"), {FLOP["name"]: FLOP}, 0.125 * PS, _tables("SCE", "SCE"))


@pytest.mark.parametrize("values, expected", [((30.0, 40.0), 40.0), ((40.0, 30.0), 40.0)])
def test_unseen_direct_value_is_the_larger_state(values, expected):
    lookup = {"k": [("c", "a", 0, "value"), ("c", "b", 0, "value")]}
    collected = {("c", "a"): {"values": {(0, 0): {"value": values[0]}}},
                 ("c", "b"): {"values": {(0, 0): {"value": values[1]}}}}
    assert runner.direct_values(collected, lookup, 1.0) == {"k": pytest.approx(expected * PS)}


def test_unseen_point_with_a_failed_state_has_no_direct_value():
    lookup = {"k": [("c", "a", 0, "value"), ("c", "b", 0, "value")]}
    collected = {("c", "a"): {"values": {(0, 0): {"value": 30.0}}}, ("c", "b"): {"values": {}}}
    assert runner.direct_values(collected, lookup, 1.0) == {}


# -----------------------------------------------------------------------------
# Liberty groups of a scan flop
# -----------------------------------------------------------------------------

def _library(cell=FLOP):
    results = {"timing": [], "capacitance": {}}
    return render_library("x", HEADER, [(cell, results)], "test")


def test_flop_is_written_with_its_ff_and_test_cell():
    text = _library()
    ff = re.search(r'ff \("IQ", "IQ_N"\) \{(.*?)\}', text, re.S).group(1)
    assert 'clocked_on : "CLK";' in ff
    assert 'next_state : "(D&DE&!SCE) | (IQ&!DE&!SCE) | (SCD&SCE)";' in ff
    test_cell = text[text.index("test_cell () {"):]
    assert 'next_state : "(D&DE) | (IQ&!DE)";' in test_cell
    assert re.search(r'pin \("SCD"\) \{\s*direction : input;\s*signal_type : "test_scan_in";', test_cell)
    assert re.search(r'pin \("SCE"\) \{\s*direction : input;\s*signal_type : "test_scan_enable";', test_cell)
    assert re.search(r'pin \("Q"\) \{\s*direction : output;\s*function : "IQ";\s*signal_type : "test_scan_out";',
                     test_cell)
    assert "state_nodes" not in text and "a_2051" not in text


def _constraint_library(tmp_path):
    tables = {item.table for item in benches.tasks_for_cell(FLOP) if item.kind == "search"}
    results = run.assemble({FLOP["name"]: FLOP}, _collected(FLOP, tables, _state_value), HEADER, VDD)
    assert results[FLOP["name"]]["failed"] == []
    path = tmp_path / "flop.lib"
    path.write_text(render_library("vodrift_flop", HEADER, [(FLOP, results[FLOP["name"]])], "test"))
    return path


def test_opensta_and_yosys_read_one_de_setup_per_state_of_d(tmp_path):
    library = _constraint_library(tmp_path)
    text = library.read_text()
    for when in ("D&!SCE", "!D&!SCE"):
        assert len(re.findall(r'related_pin : "CLK";\s*timing_type : setup_rising;\s*when : "%s";'
                              % re.escape(when), text)) == 1, when

    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\n"
                      f"report_lib_cell vodrift_flop/{FLOP['name']}\n")
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    output = sta.stdout + sta.stderr
    assert sta.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert FLOP["name"] in output, output

    yosys = subprocess.run(["yosys", "-p", f"read_liberty -lib {library}"],
                           capture_output=True, text=True, timeout=120)
    output = yosys.stdout + yosys.stderr
    assert yosys.returncode == 0, output
    assert "ERROR" not in output and "Warning" not in output, output
    assert "Imported 1 cell types" in output, output


def test_test_cell_without_an_ff_fails():
    cell = {k: v for k, v in FLOP.items() if k != "ff"}
    with pytest.raises(ValueError, match="needs the cell's ff group"):
        _library(cell)


def test_test_cell_naming_an_unknown_pin_fails():
    cell = _with(FLOP, test_cell={**FLOP["test_cell"], "signal_type": {"SI": "test_scan_in"}})
    with pytest.raises(ValueError, match="names 'SI'"):
        _library(cell)


# -----------------------------------------------------------------------------
# Pin capacitance over side states
# -----------------------------------------------------------------------------

def _charges(cell, charge, failing=()):
    collected = {}
    for item in benches.tasks_for_cell(cell):
        if item.kind != "capacitance":
            continue
        store = {"task": item, "values": {}, "failures": {}}
        for n, point in enumerate(item.points):
            if item.name in failing and point[3] == "D":
                store["failures"][point[:2]] = "measure failed"
            else:
                rise, fall = charge(item.name, point[3])
                store["values"][point[:2]] = {"charge_rise": -rise, "charge_fall": fall}
        collected[(cell["name"], item.name)] = store
    return collected


def test_each_state_drives_its_own_selects_during_the_capacitance_run():
    item = task("capacitance_DE1_SCE0")
    values = benches.capacitance_point(FLOP, item, item.points[1], HEADER, VDD, 5 * PS)
    statics = dict(values["sources"])
    assert statics["de"] == "0 1.800000e+00" and statics["sce"] == "0 0.000000e+00"
    assert values["pin"] == "d"


@pytest.mark.parametrize("high", ["capacitance_DE1_SCE0", "capacitance_DE0_SCE1"])
def test_capacitance_is_the_largest_of_the_states(high):
    # 1.8 fC rise and 2.7 fC fall in the named state, 0.9 fC elsewhere, for every pin
    def charge(name, pin):
        return (1.8, 2.7) if name == high else (0.9, 0.9)
    results = run.assemble({FLOP["name"]: FLOP}, _charges(FLOP, charge), HEADER, VDD)
    capacitance = results[FLOP["name"]]["capacitance"]
    # charge in fC over 1.8 V: 1 fF rising and 1.5 fF falling
    assert capacitance["D"]["rise"] == pytest.approx(1e-15)
    assert capacitance["D"]["fall"] == pytest.approx(1.5e-15)
    assert results[FLOP["name"]]["failed"] == []


def test_capacitance_with_a_failed_state_is_left_out():
    collected = _charges(FLOP, lambda name, pin: (1.8, 1.8), failing={"capacitance_DE1_SCE0"})
    results = run.assemble({FLOP["name"]: FLOP}, collected, HEADER, VDD)
    assert results[FLOP["name"]]["capacitance"] == {}
    reasons = [item["reason"] for item in results[FLOP["name"]]["failed"]]
    assert "3 of 4 side states gave the capacitance of D" in reasons
