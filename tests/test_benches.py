# -----------------------------------------------------------------------------
# tests/test_benches.py : stimulus, loads and pass rules of the benches
# -----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from vodrift import spice
from vodrift.config import load_cell
from vodrift.kits import common, sky130
from vodrift.measure import benches, decks

CASES = Path(__file__).parent / "cases"
VDD = 1.8
NS = 1e-9

# Input 40% rising and 30% falling, output 45% and 65%, slews 10-90% and 30-70%
HEADER = common.parse_header(CASES / "skewed_thresholds.lib")
PG_PINS = [{"name": "VGND", "pg_type": "primary_ground", "voltage_name": "VGND"},
           {"name": "VNB", "pg_type": "pwell", "voltage_name": "VNB"},
           {"name": "VPB", "pg_type": "nwell", "voltage_name": "VPB"},
           {"name": "VPWR", "pg_type": "primary_power", "voltage_name": "VPWR"}]

CLOCK_GATE = load_cell("sky130A", "sky130_fd_sc_hd__sdlclkp_2")
LATCH = load_cell("sky130A", "sky130_fd_sc_hd__dlxtn_1")
FLOP = load_cell("sky130A", "sky130_fd_sc_hd__sedfxtp_4")


WINDOW_DELAY = 0.3e-9


def task(cell, name):
    found = next(t for t in benches.tasks_for_cell(cell) if t.name == name)
    if benches.standing(cell, found):
        # A run measures these delays first; any value serves a deck's text
        found.spec["windows"] = {slew: WINDOW_DELAY for slew in benches.standing_slews(cell, found)}
    return found


def level(kind, edge):
    return VDD * HEADER["thresholds"][f"{kind}_threshold_pct_{edge}"] / 100


# -----------------------------------------------------------------------------
# Thresholds of each edge
# -----------------------------------------------------------------------------

def test_ramp_uses_the_slew_thresholds_of_its_own_edge():
    # 0.5 derate over 80% of a rising edge and 40% of a falling one
    assert benches.ramp(1 * NS, HEADER, "rise") == pytest.approx(0.625 * NS)
    assert benches.ramp(1 * NS, HEADER, "fall") == pytest.approx(1.25 * NS)


def test_crossing_share_of_each_edge():
    assert benches.crossing(HEADER, "rise") == pytest.approx(0.4)
    assert benches.crossing(HEADER, "fall") == pytest.approx(0.7)


def test_slew_thresholds_that_span_nothing_fail():
    flat = {**HEADER, "thresholds": {**HEADER["thresholds"], "slew_upper_threshold_pct_fall": 30.0}}
    with pytest.raises(benches.BenchError, match="fall edge"):
        benches.ramp(1 * NS, flat, "fall")


def _measures(cell, name, point=0):
    item = task(cell, name)
    values = benches.delay_point(cell, item, item.points[point], HEADER, VDD, 2e-12)
    return values, dict(values["measures"])


def test_combinational_delay_triggers_on_each_input_threshold():
    _, measures = _measures(CLOCK_GATE, "CLK_GCLK_combinational_GATE1_SCE0")
    assert measures["cell_rise"]["trig_edge"] == "rise"
    assert measures["cell_rise"]["trig_val"] == pytest.approx(level("input", "rise"))
    assert measures["cell_fall"]["trig_edge"] == "fall"
    assert measures["cell_fall"]["trig_val"] == pytest.approx(level("input", "fall"))
    assert measures["cell_rise"]["targ_val"] == pytest.approx(level("output", "rise"))
    assert measures["cell_fall"]["targ_val"] == pytest.approx(level("output", "fall"))


def test_latch_enable_delay_triggers_on_the_falling_threshold():
    # Both Q edges follow GATE_N falling, so both trigger at the falling input threshold
    _, measures = _measures(LATCH, "GATE_N_Q_falling_edge")
    for key, count in (("cell_rise", 1), ("cell_fall", 2)):
        assert measures[key]["trig"] == "gate_n"
        assert measures[key]["trig_edge"] == "fall" and measures[key]["trig_count"] == count
        assert measures[key]["trig_val"] == pytest.approx(level("input", "fall"))


def test_output_slews_use_their_own_thresholds():
    _, measures = _measures(LATCH, "D_Q_combinational")
    rise, fall = measures["rise_transition"], measures["fall_transition"]
    assert (rise["trig_val"], rise["targ_val"]) == pytest.approx((0.1 * VDD, 0.9 * VDD))
    assert (fall["trig_val"], fall["targ_val"]) == pytest.approx((0.7 * VDD, 0.3 * VDD))


# -----------------------------------------------------------------------------
# Latch delay stimulus
# -----------------------------------------------------------------------------

def _pwl(text):
    numbers = [float(value) for value in text.split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def _edges(points):
    """(start, end, from, to) of every change of level."""
    return [(t0, t1, v0, v1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


def test_latch_delay_edges_in_order():
    values, _ = _measures(LATCH, "GATE_N_Q_falling_edge", point=30)
    sources = dict(values["sources"])
    gate = _edges(_pwl(sources["gate_n"]))
    data = _edges(_pwl(sources["d"]))
    times = [t for t, _ in _pwl(sources["gate_n"])]
    assert times == sorted(times)

    # Close, open, close, open, with data rising and then falling while closed
    assert [(v0, v1) for _, _, v0, v1 in gate] == [(0, VDD), (VDD, 0), (0, VDD), (VDD, 0)]
    assert [(v0, v1) for _, _, v0, v1 in data] == [(0, VDD), (VDD, 0)]
    close_1, open_1, close_2, open_2 = gate
    data_up, data_down = data
    assert close_1[1] < data_up[0] and data_up[1] < open_1[0]
    assert open_1[1] < close_2[0]
    assert close_2[1] < data_down[0] and data_down[1] < open_2[0]

    # Each enable edge lasts the ramp of its own direction
    slew = task(LATCH, "GATE_N_Q_falling_edge").points[30][2]
    assert close_1[1] - close_1[0] == pytest.approx(benches.ramp(slew, HEADER, "rise"), rel=1e-5)
    assert open_1[1] - open_1[0] == pytest.approx(benches.ramp(slew, HEADER, "fall"), rel=1e-5)


# -----------------------------------------------------------------------------
# Flop delay stimulus
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, data", [("CLK_Q_rising_edge_DE1_SCE0", "d"), ("CLK_Q_rising_edge_DE0_SCE1", "scd")])
def test_flop_delay_edges_in_order(name, data):
    header = sky130.header("tt", VDD, 25, [FLOP["name"]])
    item = task(FLOP, name)
    for point in item.points:
        values = benches.delay_point(FLOP, item, point, header, VDD, 5e-12)
        sources = dict(values["sources"])
        for pin in ("clk", data):
            times = [t for t, _ in _pwl(sources[pin])]
            assert times == sorted(times), (pin, point)

        # Capture, release, data down, capture, with the data still while the clock moves
        clock = _edges(_pwl(sources["clk"]))
        falls = _edges(_pwl(sources[data]))
        assert [(v0, v1) for _, _, v0, v1 in clock] == [(0, VDD), (VDD, 0), (0, VDD)]
        assert [(v0, v1) for _, _, v0, v1 in falls] == [(VDD, 0)]
        capture_1, release, capture_2 = clock
        (data_down,) = falls
        assert capture_1[1] < release[0]
        assert release[1] < data_down[0] and data_down[1] < capture_2[0]
        assert float(values["tstop"]) > capture_2[1]


# -----------------------------------------------------------------------------
# Side states
# -----------------------------------------------------------------------------

def test_clock_gate_delay_runs_every_state_that_passes_the_clock():
    names = {t.name: t.spec["state"] for t in benches.tasks_for_cell(CLOCK_GATE) if t.kind == "delay"}
    assert sorted(names.values(), key=str) == sorted(
        [{"GATE": 1, "SCE": 0}, {"GATE": 0, "SCE": 1}, {"GATE": 1, "SCE": 1}], key=str)
    assert {t.table for t in benches.tasks_for_cell(CLOCK_GATE) if t.kind == "delay"} == {
        "CLK_GCLK_combinational"}


def test_clock_gate_states_are_those_where_the_latch_holds_one():
    # With CLK low the statetable gives M0 for each GATE and SCE; GCLK = CLK * M0
    rows = [row.replace(":", " ").split() for row in CLOCK_GATE["statetable"]["table"]]
    passing = []
    for clock, gate, scan, _, state in rows:
        if clock == "L" and state == "H":
            passing.append({"GATE": int(gate == "H"), "SCE": int(scan == "H")})
    arc = next(a for a in CLOCK_GATE["arc"] if a["kind"] == "delay")
    assert sorted(benches.side_states(arc), key=str) == sorted(passing, key=str)


@pytest.mark.parametrize("state", [{"GATE": 1, "SCE": 0}, {"GATE": 0, "SCE": 1}])
def test_each_state_drives_its_side_inputs(state):
    name = "CLK_GCLK_combinational_" + benches.state_label(state)
    values, _ = _measures(CLOCK_GATE, name)
    sources = dict(values["sources"])
    for pin, level_ in state.items():
        assert _pwl(sources[pin.lower()]) == [(0.0, level_ * VDD)]


# -----------------------------------------------------------------------------
# Loads
# -----------------------------------------------------------------------------

def _deck(cell, name, points=1):
    item = task(cell, name)
    item = benches.Task(item.kind, item.name, item.cell, item.points[:points], item.spec)
    config = {"name": "case", "corner": "tt", "temp": 25.0, "vdd": VDD, "options": {"method": "gear"}}
    header = {**HEADER, "pg_pins": {cell["name"]: PG_PINS}}
    return decks.job_deck([item], cell, config, header, sky130, "cell.sp", sky130.cell_netlist(cell["name"]))


@pytest.mark.parametrize("cell, name, output", [
    (CLOCK_GATE, "GATE_setup_rise", "gclk"),
    (CLOCK_GATE, "GATE_hold_fall", "gclk"),
    (CLOCK_GATE, "CLK_pulse_low_fall", "gclk"),
    (LATCH, "D_setup_fall", "q"),
    (LATCH, "GATE_N_pulse_low_rise", "q"),
    (LATCH, "capacitance", "q"),
])
def test_search_pulse_and_capacitance_decks_load_the_output(cell, name, output):
    text = _deck(cell, name)
    load = cell["grids"]["constraint_load"] * 1e-12
    assert re.search(rf"^c{output} {output} 0 (\S+)$", text, re.M).group(1) == f"{load:.6e}"
    assert f"alter c{output} = {load:.6e}" in text
    assert " 1f\n" not in text


@pytest.mark.parametrize("cell, name, step", [
    (CLOCK_GATE, "CLK_GCLK_combinational_GATE1_SCE0", sky130.DELAY_MAX_STEP),
    (LATCH, "capacitance", sky130.DELAY_MAX_STEP),
    (CLOCK_GATE, "GATE_setup_rise", sky130.MAX_STEP),
    (LATCH, "GATE_N_pulse_low_rise", sky130.MAX_STEP),
])
def test_each_kind_of_deck_takes_its_own_step(cell, name, step):
    text = _deck(cell, name)
    # A transient that stops early is repeated once at half the step
    steps = sorted({float(value) for value in re.findall(r"^\s*tran 1p \S+ 0 (\S+)$", text, re.M)})
    assert steps[-1] == pytest.approx(step)
    assert steps[:-1] in ([], [pytest.approx(step * benches.RETRY_STEP)])
    assert "chgtol=1e-18 trtol=0.25" in text


def test_delay_deck_sets_each_point_load():
    text = _deck(CLOCK_GATE, "CLK_GCLK_combinational_GATE1_SCE0", points=3)
    loads = [float(value) for value in re.findall(r"^alter cgclk = (\S+)$", text, re.M)]
    grid = [c * 1e-12 for c in CLOCK_GATE["grids"]["load"]["GCLK"]]
    assert loads == pytest.approx(grid[:3])


# -----------------------------------------------------------------------------
# Judges
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("level_, edge, rail", [(1, "rise", "m_end > 1.62"), (0, "fall", "m_end < 0.18")])
def test_transition_judge(level_, edge, rail):
    text = benches._judge("transition", "gclk", level_, VDD, "tc", HEADER)
    assert f"when v(gclk)={level('output', edge):.6g} {edge}=1 from=$&tfrom" in text
    assert f"if {rail}" in text
    assert "let dly = m_x - tc" in text
    assert f"if dly <= refdly + {benches.DEGRADE} * abs(refdly)" in text


@pytest.mark.parametrize("level_, extreme, held", [(0, "max", "m_ext < 0.18"), (1, "min", "m_ext > 1.62")])
def test_stand_judge(level_, extreme, held):
    text = benches._judge("stand", "q", level_, VDD, "td", HEADER, start="tz")
    assert "let m_from = tz" in text
    assert f"meas tran m_ext {extreme} v(q) from=$&m_from to=$&tend" in text
    assert f"if {held}" in text


def test_unknown_judge_fails():
    with pytest.raises(benches.BenchError):
        benches._judge("glitch", "q", 0, VDD, "td", HEADER)


def test_clock_gate_pulse_capturing_zero_is_judged_from_the_closing_edge():
    # GCLK may still fall from the opening edge before tz; the latch is judged after it
    assert benches.standing(CLOCK_GATE, task(CLOCK_GATE, "CLK_pulse_low_fall"))
    text = benches._pulse_judge("stand", "gclk", 0, VDD, "tz", HEADER)
    assert "let m_from = tz" in text
    assert "meas tran m_ext max v(gclk) from=$&m_from to=$&tend" in text
    assert "$&tfrom" not in text


@pytest.mark.parametrize("cell, name, new, edge", [(CLOCK_GATE, "CLK_pulse_low_rise", 1, "rise"),
                                                   (LATCH, "GATE_N_pulse_low_rise", 1, "rise"),
                                                   (LATCH, "GATE_N_pulse_low_fall", 0, "fall")])
def test_other_pulse_judges_wait_for_the_output_edge(cell, name, new, edge):
    assert not benches.standing(cell, task(cell, name))
    text = benches._pulse_judge("transition", "out", new, VDD, "tz", HEADER)
    assert f"when v(out)={level('output', edge):.6g} {edge}=1 from=$&tfrom" in text


# -----------------------------------------------------------------------------
# Judges, simulated
# -----------------------------------------------------------------------------

# An RC of 1 ps stands in for the cell output, which moves from one rail to
# the other at 0.2 ns, and the run stops at 0.5 ns
JUDGE_DECK = """* judge testbench
vin in 0 pwl(0 {before} 0.2n {before} 0.21n {after})
r1 in out 1k
c1 out 0 1f
.control
set num_threads=1
tran 1p 0.5n
let phase = 0
let refdly = 0
let tc = 0.2e-9
let tfrom = {tfrom}
let tend = {tend}
{judge}
echo "JUDGE pass=$&pass"
quit
.endc
.end
"""


def _judged(tmp_path, judge, before, after, tfrom=0.1 * NS, tend=0.45 * NS):
    text = JUDGE_DECK.format(before=before * VDD, after=after * VDD, tfrom=f"{tfrom:.6e}",
                             tend=f"{tend:.6e}", judge=judge)
    result = spice.run_deck(tmp_path / "judge", text, [], [])
    assert result["returncode"] == 0
    log = (tmp_path / "judge" / "ngspice.log").read_text()
    found = re.findall(r"^JUDGE pass=(\S+)$", log, re.M)
    assert len(found) == 1, log[-2000:]
    return int(float(found[0]))


@pytest.mark.parametrize("level_", [0, 1])
def test_stand_judge_passes_an_output_held_at_its_rail(tmp_path, level_):
    judge = benches._judge("stand", "out", level_, VDD, "tc", HEADER)
    assert _judged(tmp_path, judge, level_, level_) == 1
    assert _judged(tmp_path, judge, level_, 1 - level_) == 0


@pytest.mark.parametrize("level_", [0, 1])
def test_stand_judge_whose_measure_fails_fails(tmp_path, level_):
    # ngspice 45 gives 0 for a max or min over a window outside the run, so
    # only a node that the run lacks leaves m_ext at its sentinel
    judge = benches._judge("stand", "nosuch", level_, VDD, "tc", HEADER)
    assert _judged(tmp_path, judge, level_, level_) == 0


@pytest.mark.parametrize("level_", [0, 1])
@pytest.mark.parametrize("start, tend", [("0.46e-9", 0.45 * NS), ("0.45e-9", 0.45 * NS), ("0.55e-9", 0.6 * NS)])
def test_stand_judge_over_an_empty_window_or_past_the_run_fails(tmp_path, level_, start, tend):
    # The output is held at its rail, so only the window can fail the trial
    judge = benches._judge("stand", "out", level_, VDD, "tc", HEADER, start=start)
    assert _judged(tmp_path, judge, level_, level_, tend=tend) == 0
    judge = benches._judge("stand", "out", level_, VDD, "tc", HEADER, start="0.44e-9")
    assert _judged(tmp_path, judge, level_, level_) == 1


@pytest.mark.parametrize("level_", [0, 1])
def test_transition_judge_passes_an_output_that_settles_at_its_rail(tmp_path, level_):
    judge = benches._judge("transition", "out", level_, VDD, "tc", HEADER)
    assert _judged(tmp_path, judge, 1 - level_, level_) == 1
    assert _judged(tmp_path, judge, 1 - level_, 1 - level_) == 0


@pytest.mark.parametrize("level_", [0, 1])
def test_transition_judge_without_a_crossing_after_tfrom_fails(tmp_path, level_):
    judge = benches._judge("transition", "out", level_, VDD, "tc", HEADER)
    assert _judged(tmp_path, judge, 1 - level_, level_, tfrom=0.6 * NS) == 0


@pytest.mark.parametrize("level_", [0, 1])
def test_transition_judge_with_tend_past_the_run_fails(tmp_path, level_):
    # The find at tend misses without a control error, so m_end keeps its sentinel
    judge = benches._judge("transition", "out", level_, VDD, "tc", HEADER)
    assert _judged(tmp_path, judge, 1 - level_, level_, tend=0.6 * NS) == 0


# -----------------------------------------------------------------------------
# Edge placement, simulated
# -----------------------------------------------------------------------------

# Sources alone, so the control block's edge arithmetic is checked in ngspice
EDGE_DECK = """* edge placement testbench
v{clock} {clock} 0 pwl(0 0 1 0)
v{data} {data} 0 pwl(0 0 1 0)
.control
set num_threads=1
let rc = {related_ramp}
let rd = {data_ramp}
let t = {offset}
let refdly = 0
{timing}
tran 1p $&tstop 0 1p
{measures}
quit
.endc
.end
"""


def _simulate(tmp_path, values, clock, data, offset, measures):
    lines = []
    for name, spec in measures.items():
        lines += [f"let {name} = -1", f"meas tran {name} {spec}", f"let r_{name} = {name} * 1e12",
                  f'echo "EDGE {name} $&r_{name}"']
    for name in ("tc", "td", "to", "tz", "ta", "tb"):
        if f"let {name} =" in values["timing"]:
            lines += [f"let r_{name} = {name} * 1e12", f'echo "EDGE {name} $&r_{name}"']
    text = EDGE_DECK.format(clock=clock, data=data, offset=f"{offset:.6e}", timing=values["timing"],
                            related_ramp=values["related_ramp"], data_ramp=values["data_ramp"],
                            measures="\n".join(lines))
    result = spice.run_deck(tmp_path / "edges", text, [], [])
    assert result["returncode"] == 0
    log = (tmp_path / "edges" / "ngspice.log").read_text()
    found = {m.group(1): float(m.group(2)) * 1e-12 for m in re.finditer(r"^EDGE (\S+) (\S+)$", log, re.M)}
    for name in measures:
        assert name in found, log[-2000:]
    return found


@pytest.mark.parametrize("check, edge, sign", [("setup", "rise", -1), ("setup", "fall", -1),
                                               ("hold", "rise", 1), ("hold", "fall", 1)])
def test_search_edges_cross_their_input_thresholds(tmp_path, check, edge, sign):
    item = task(CLOCK_GATE, f"GATE_{check}_{edge}")
    point = next(p for p in item.points if p[:2] == (6, 8))
    values = benches.search_point(CLOCK_GATE, item, point, HEADER, VDD, 2e-12, True)
    offset = 80e-12
    measures = {
        "xc": f"when v(clk)={level('input', 'rise'):.6g} rise=1",
        "xd": f"when v(gate)={level('input', edge):.6g} {edge}=1",
        "sc": f"trig v(clk) val={0.1 * VDD:.6g} rise=1 targ v(clk) val={0.9 * VDD:.6g} rise=1",
    }
    found = _simulate(tmp_path, values, "clk", "gate", offset, measures)
    assert found["xc"] > 0 and found["xd"] > 0
    assert found["xc"] == pytest.approx(found["tc"], abs=0.05e-12)
    assert found["xd"] == pytest.approx(found["td"], abs=0.05e-12)
    assert found["xd"] - found["xc"] == pytest.approx(sign * offset, abs=0.1e-12)

    # The clock's 10-90% time is the index slew times the derate
    assert found["sc"] == pytest.approx(point[2] * 0.5, rel=1e-3)


@pytest.mark.parametrize("width", [2.0 * NS, 0.5 * NS])
def test_pulse_width_runs_between_input_threshold_crossings(tmp_path, width):
    # At 1 ns the falling edge takes 1.25 ns and the rising one 0.625 ns, so a
    # 0.5 ns pulse turns before the rail; both widths must still be exact
    item = task(CLOCK_GATE, "CLK_pulse_low_rise")
    point = next(p for p in item.points if p[2] == pytest.approx(1 * NS))
    values = benches.pulse_point(CLOCK_GATE, item, point, HEADER, VDD, 2e-12, True)
    measures = {
        "xo": f"when v(clk)={level('input', 'fall'):.6g} fall=1",
        "xz": f"when v(clk)={level('input', 'rise'):.6g} rise=2",
        "low": "min v(clk) from=$&to to=$&tz",
    }
    found = _simulate(tmp_path, values, "clk", "gate", width, measures)
    assert found["xo"] > 0
    assert found["xo"] == pytest.approx(found["to"], abs=0.05e-12)
    assert found["xz"] - found["xo"] == pytest.approx(width, abs=0.1e-12)
    low = found["low"]
    if width < NS:
        assert 0.1 < low < level("input", "fall")
    else:
        assert low == pytest.approx(0.0, abs=1e-3)
