# -----------------------------------------------------------------------------
# tests/test_prediction.py : constraint points predicted from their neighbours
# -----------------------------------------------------------------------------

import math
import re

import pytest

from vodrift import spice
from vodrift.config import load_cell
from test_constraint_search import DECK
from vodrift.measure import benches, decks

CLOCK_GATE = load_cell("sky130A", "sky130_fd_sc_hd__sdlclkp_2")
PS = 1e-12


def grid_task(slews_1, slews_2, name="probe"):
    points = [(i, j, x, y) for i, x in enumerate(slews_1) for j, y in enumerate(slews_2)]
    return benches.Task("search", name, "cell", points, {})


def evaluate(formula, values, name="probe"):
    return eval(re.sub(rf"val_{name}\[(\d+)\]", lambda m: repr(values[int(m.group(1))]), formula))


def ways(task, i, j, predictor="neighbours"):
    number = next(n for n, p in enumerate(task.points) if p[:2] == (i, j))
    return benches.predictions(task, predictor, 0.125 * PS)[number]


# -----------------------------------------------------------------------------
# Prediction rules
# -----------------------------------------------------------------------------

def test_first_point_has_no_prediction():
    assert ways(grid_task([1, 2, 4], [1, 2, 4]), 0, 0) == []


@pytest.mark.parametrize("up, left", [(10.0, 30.0), (30.0, 10.0)])
def test_plane_through_three_neighbours(up, left):
    # Point (1, 1) is number 4; up (0, 1) is 1, left (1, 0) is 3, corner (0, 0) is 0.
    # With one solved point in each line the corrected splines are the plane too
    task = grid_task([1, 2, 4], [1, 2, 4])
    (first, first_formula, first_half, below), (condition, formula, half, plane_below) = ways(task, 1, 1)[:2]
    assert condition == "got_probe[1] + got_probe[3] + got_probe[0] = 3"
    assert float(half) == float(first_half) == pytest.approx(0.125 * PS)
    assert below == plane_below == "1"
    values = {0: 4.0, 1: up, 3: left}
    assert evaluate(formula, values) == pytest.approx(up + left - 4.0)
    assert evaluate(first_formula, values) == pytest.approx(up + left - 4.0)


def _function(x, y):
    # Where both lines hold two solved points or more, any g(x) + h(y) +
    # k log x log y is predicted exactly by the corrected splines in log
    # slew, and missed by the plane through the cross term
    return x ** 2 + math.sqrt(y) + 3.0 * math.log(x) * math.log(y)


@pytest.mark.parametrize("i, j", [(2, 3), (3, 2), (3, 3), (2, 2)])
def test_corrected_splines_in_log_slew(i, j):
    slews = [0.01, 0.03, 0.1, 0.5]
    task = grid_task(slews, slews)
    values = {n: _function(p[2], p[3]) for n, p in enumerate(task.points)}
    condition, formula, half, below = ways(task, i, j)[0]
    expected = _function(slews[i], slews[j])
    # Weights are written to nine digits
    assert evaluate(formula, values) == pytest.approx(expected, rel=1e-7)
    plane = values[(i - 1) * 4 + j] + values[i * 4 + j - 1] - values[(i - 1) * 4 + j - 1]
    assert abs(plane - expected) > 0.01
    assert condition.endswith(f"= {len(condition.split('+'))}")
    assert float(half) == pytest.approx(0.125 * PS) and below == "1"


@pytest.mark.parametrize("near, far", [(7.0, 3.0), (3.0, 7.0)])
def test_first_row_follows_a_line_in_the_slew(near, far):
    # The constrained slews 1, 2 and 5 are unevenly spaced, so the line is
    # carried on by 3 over a span of 1
    task = grid_task([1, 2], [1, 2, 5])
    condition, formula, half, below = ways(task, 0, 2)[0]
    assert condition == "got_probe[1] + got_probe[0] = 2"
    assert (float(half), int(below)) == (pytest.approx(benches.ROW_LINE[0]), benches.ROW_LINE[1])
    assert evaluate(formula, {1: near, 0: far}) == pytest.approx(near + 3 * (near - far))


def test_first_column_follows_a_line_in_log_slew():
    # From log 3 to log 4 is 0.28768 of the span from log 1 to log 3, 1.09861
    task = grid_task([1, 3, 4], [1, 2])
    condition, formula, half, below = ways(task, 2, 0)[0]
    assert condition == "got_probe[2] + got_probe[0] = 2"
    assert evaluate(formula, {2: 10.0, 0: 6.0}) == pytest.approx(10.0 + 4.0 * 0.287682 / 1.098612, abs=1e-5)
    assert (float(half), int(below)) == (pytest.approx(benches.COLUMN_LINE[0]), benches.COLUMN_LINE[1])


@pytest.mark.parametrize("i, j", [(0, 1), (1, 0)])
def test_second_point_of_a_row_starts_from_the_first(i, j):
    condition, formula, half, below = ways(grid_task([1, 2], [1, 2, 5]), i, j)[0]
    assert condition == "got_probe[0] = 1" and formula == "val_probe[0]"
    assert (float(half), int(below)) == (pytest.approx(benches.SECOND[0]), benches.SECOND[1])


def test_fallbacks_in_order():
    task = grid_task([1, 2, 3], [1, 2, 3])
    found = [condition for condition, _, _, _ in ways(task, 2, 2)]
    assert found[1:] == [
        "got_probe[5] + got_probe[7] + got_probe[4] = 3",
        "got_probe[7] + got_probe[6] = 2",
        "got_probe[5] + got_probe[2] = 2",
    ]
    # Point (0, 0) lies on no line that the corrected splines use at (2, 2)
    assert found[0] == " + ".join(f"got_probe[{k}]" for k in range(1, 8)) + " = 7"


def test_pulse_points_follow_a_line_in_the_slew():
    task = benches.Task("pulse", "probe", "cell", [(i, None, x, None) for i, x in enumerate([1, 2, 4])], {})
    condition, formula, half, below = benches.predictions(task, "neighbours", 0.125 * PS)[2][0]
    assert condition == "got_probe[1] + got_probe[0] = 2"
    assert evaluate(formula, {1: 5.0, 0: 4.0}) == pytest.approx(7.0)
    assert (float(half), int(below)) == (pytest.approx(benches.PULSE_LINE[0]), benches.PULSE_LINE[1])
    assert benches.predictions(task, "neighbours", 0.125 * PS)[1][0][:2] == ("got_probe[0] = 1", "val_probe[0]")


def test_previous_predictor_takes_the_point_before_in_the_snake():
    task = next(t for t in benches.tasks_for_cell(CLOCK_GATE, predictor="previous") if t.name == "GATE_setup_rise")
    count = len(CLOCK_GATE["grids"]["constraint_slew"])
    assert task.points[count][:2] == (1, count - 1)
    assert benches.predictions(task, "previous", 32 * PS)[count] == [(f"got_GATE_setup_rise[{count - 1}] = 1",
                                                                     f"val_GATE_setup_rise[{count - 1}]",
                                                                     "3.200000e-11", "-1")]


def test_rows_order_for_neighbours():
    task = next(t for t in benches.tasks_for_cell(CLOCK_GATE) if t.name == "GATE_setup_rise")
    count = len(CLOCK_GATE["grids"]["constraint_slew"])
    assert [p[:2] for p in task.points[:count + 1]] == [(0, j) for j in range(count)] + [(1, 0)]


def test_unknown_predictor_fails():
    with pytest.raises(benches.BenchError, match="nokit|unknown predictor"):
        benches.tasks_for_cell(CLOCK_GATE, predictor="nearest")


# -----------------------------------------------------------------------------
# Seeds given from outside
# -----------------------------------------------------------------------------

def _seeded(seeds):
    item = next(t for t in benches.tasks_for_cell(CLOCK_GATE) if t.name == "GATE_setup_rise")
    return benches.Task("search", "unseen_GATE_setup_rise", item.cell, item.points[:2],
                        {**item.spec, "seeds": seeds, "bracket": 0.25e-12})


@pytest.mark.parametrize("seeds", [[10e-12], [10e-12, math.nan], [10e-12, "12e-12"], [10e-12, None]])
def test_missing_or_garbled_seed_fails(seeds):
    header = {"thresholds": {f"{kind}_{edge}": value for edge in ("rise", "fall")
                             for kind, value in (("input_threshold_pct", 50), ("output_threshold_pct", 50),
                                                 ("slew_lower_threshold_pct", 10),
                                                 ("slew_upper_threshold_pct", 90))},
              "slew_derate_from_library": 1.0}
    with pytest.raises(benches.BenchError, match="seed"):
        for number in range(2):
            benches.search_point(CLOCK_GATE, _seeded(seeds), _seeded(seeds).points[number], header, 1.8,
                                 2e-12, number == 0, decks.seed(_seeded(seeds), number))


# -----------------------------------------------------------------------------
# Whole searches on a resistor
# -----------------------------------------------------------------------------

# Each point passes every offset at or above its own threshold
def _body(task, thresholds, bracket=0.25e-12):
    parts = []
    all_ways = benches.predictions(task, "neighbours", bracket)
    for number, threshold in enumerate(thresholds):
        parts.append(decks.render(
            "search.sp", task=task.name, table=task.name, point=number, count=max(2, len(task.points)),
            first=number == 0, seed=None, predictions=all_ways[number],
            related_ramp="1e-11", data_ramp="1e-11", wide_lo=f"{-benches.WIDE:.6e}",
            wide_hi=f"{benches.WIDE:.6e}", relaxed=True, bracket=f"{bracket:.6e}",
            relax_base="2e-9", resolution=f"{benches.RESOLUTION:.6e}",
            max_step="1e-10", retry_step="5e-11", statics=[], loads=[], timing="  let tstop = 1e-9",
            judge="\n".join(["  let pass = 0", "  let dly = 0", f"  if t >= {threshold:.9e}",
                             "    let pass = 1", "  end"])))
    return "\n".join(parts)


def run_table(tmp_path, thresholds, bracket=0.25e-12):
    task = grid_task([1, 2], [1, 2])
    expected = [("probe", n) for n in range(len(thresholds))]
    body = _body(task, thresholds, bracket)
    return spice.run_deck(tmp_path / "probe", DECK.format(body=body), [], expected)


def _value(result, number):
    return result["values"][("probe", number)]["value"] * PS


def test_plane_prediction_saves_the_wide_bracket(tmp_path):
    # Points (0, 0), (0, 1), (1, 0), (1, 1) lie on a plane, so the written
    # values 100.25, 130.25 and 90.25 ps predict 120.25 ps, the passing end of
    # (1, 1), which a bracket of two resolutions holds in its middle: the
    # relaxed trial, both ends and one halving
    thresholds = [100.1 * PS, 130.1 * PS, 90.1 * PS, 120.1 * PS]
    result = run_table(tmp_path, thresholds)
    for number, threshold in enumerate(thresholds):
        assert threshold <= _value(result, number) <= threshold + benches.RESOLUTION
    assert result["values"][("probe", 0)]["trials"] == 17
    fields = result["values"][("probe", 3)]
    assert fields["grow"] == 0 and fields["trials"] == 4


BRACKET = benches.SEARCH["bracket"]
RES = benches.RESOLUTION

# A prediction of a passing end on the resolution grid
GUESS = 120.0 * PS


def run_point(tmp_path, guess, threshold, bracket=BRACKET):
    task = benches.Task("search", "probe", "cell", [(0, 0, 1, 1)], {"seeds": [guess]})
    body = _body(task, [threshold], bracket).replace("let guessed = 0\nlet guess = 0\n",
                                                     f"let guessed = 1\nlet guess = {guess:.9e}\n")
    return spice.run_deck(tmp_path / "probe", DECK.format(body=body), [], [("probe", 0)])


def wide_value(tmp_path, threshold):
    task = benches.Task("search", "probe", "cell", [(0, 0, 1, 1)], {})
    result = spice.run_deck(tmp_path / "wide", DECK.format(body=_body(task, [threshold])), [], [("probe", 0)])
    return result["values"][("probe", 0)]["value"]


@pytest.mark.parametrize("threshold", [GUESS + RES + 0.01 * PS, GUESS - RES - 0.01 * PS])
def test_prediction_off_by_just_more_than_one_resolution_widens_once(tmp_path, threshold):
    # The passing ends are 120.5 and 119.75 ps, one step past the bracket 119.75 to 120 ps
    fields = run_point(tmp_path, GUESS, threshold)["values"][("probe", 0)]
    assert fields["grow"] == 1
    assert fields["value"] == wide_value(tmp_path, threshold)
    assert threshold <= fields["value"] * PS <= threshold + RES


@pytest.mark.parametrize("threshold", [GUESS - 0.01 * PS, GUESS - RES + 0.01 * PS])
def test_prediction_within_its_resolution_needs_no_widening(tmp_path, threshold):
    # The relaxed trial and both ends of the bracket 119.75 to 120 ps
    fields = run_point(tmp_path, GUESS, threshold)["values"][("probe", 0)]
    assert fields["grow"] == 0 and fields["trials"] == 3
    assert fields["value"] == pytest.approx(120.0, abs=1e-6)


@pytest.mark.parametrize("guess", [100.0 * PS, 140.0 * PS])
def test_prediction_20_ps_off_closes_on_the_wide_value(tmp_path, guess):
    threshold = 120.1 * PS
    fields = run_point(tmp_path, guess, threshold)["values"][("probe", 0)]
    assert fields["grow"] >= 1
    assert fields["value"] == wide_value(tmp_path, threshold) == pytest.approx(120.25, abs=1e-6)


@pytest.mark.parametrize("threshold", [-2.049e-9, 2.049e-9])
def test_prediction_with_the_boundary_past_the_wide_bracket_fails(tmp_path, threshold):
    task = benches.Task("search", "probe", "cell", [(0, 0, 1, 1)], {"seeds": [GUESS]})
    body = _body(task, [threshold]).replace("let guessed = 0\nlet guess = 0\n",
                                            f"let guessed = 1\nlet guess = {GUESS:.9e}\n")
    body = body.replace("let relax = 2e-9", "let relax = 3e-9")
    result = spice.run_deck(tmp_path / "probe", DECK.format(body=body), [], [("probe", 0)])
    assert ("probe", 0) not in result["values"]
    assert "code=2" in result["failures"][("probe", 0)]


def test_failed_neighbour_leaves_the_wide_bracket(tmp_path):
    # Point (0, 1) fails its relaxed trial, so (1, 1) has no plane and starts wide
    thresholds = [100 * PS, 10e-9, 90 * PS, 90.1 * PS]
    result = run_table(tmp_path, thresholds)
    assert ("probe", 1) in result["failures"]
    fields = result["values"][("probe", 3)]
    assert fields["trials"] == 17
    assert thresholds[3] <= fields["value"] * PS <= thresholds[3] + benches.RESOLUTION


@pytest.mark.parametrize("guess", [119.9, 120.01, 120.2, 120.3])
def test_values_sit_on_the_resolution_grid_whatever_the_prediction(tmp_path, guess):
    # The pass boundary is 120.1 ps, so every search must write 120.25 ps
    fields = run_point(tmp_path, guess * PS, 120.1 * PS)["values"][("probe", 0)]
    assert fields["value"] == pytest.approx(120.25, abs=1e-6)


# -----------------------------------------------------------------------------
# Second simulation on the clock gate
# -----------------------------------------------------------------------------

def test_predicted_point_agrees_with_a_wide_search(tmp_path):
    # GATE setup of sdlclkp_2 at the slews (0.5, 0.707) ns: searched after three
    # neighbours from a plane prediction, and alone from the wide bracket
    from pathlib import Path

    from vodrift.config import load_config
    from vodrift.measure import run

    config = load_config()
    adapter, cells, header, netlists, _ = run.prepare(config, tmp_path / "prepare")
    cell = cells["sky130_fd_sc_hd__sdlclkp_2"]
    source = next(t for t in benches.tasks_for_cell(cell) if t.name == "GATE_setup_rise")
    square = [p for p in source.points if p[0] in (6, 7) and p[1] in (6, 7)]
    predicted = benches.Task("search", "predicted", cell["name"], square, dict(source.spec))
    wide = benches.Task("search", "wide", cell["name"], square[-1:], dict(source.spec))
    path, text = netlists[cell["name"]]
    jobs = []
    for task in (predicted, wide):
        deck = decks.job_deck([task], cell, config, header, adapter, str(Path(path).resolve()), text)
        jobs.append((tmp_path / task.name, deck, adapter.spiceinit_lines(),
                     [(task.name, n) for n in range(len(task.points))]))
    first, second = spice.run_jobs(jobs, 2)
    near = first["values"][("predicted", 3)]
    alone = second["values"][("wide", 0)]
    assert near["trials"] < alone["trials"]
    assert abs(near["value"] - alone["value"]) <= benches.RESOLUTION / PS
