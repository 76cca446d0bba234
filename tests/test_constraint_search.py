# -----------------------------------------------------------------------------
# tests/test_constraint_search.py : bisection limits of the search template
# -----------------------------------------------------------------------------

import pytest

from vodrift import spice
from vodrift.measure import benches, decks

# A resistor stands in for the cell, and the judge passes every offset at or
# above the threshold, so the search logic is exercised without device models
DECK = """* search logic testbench
vin in 0 pwl(0 0 1 0)
r1 in 0 1k
.control
set num_threads=1
{body}
quit
.endc
.end
"""


def search_body(task, threshold, first=True, seed=None, wide_lo=-benches.WIDE, relax_base=2e-9, bracket=32e-12,
                relaxed=True):
    values = {
        "task": task, "table": task, "point": 0, "count": 2, "first": first,
        "seed": None if seed is None else f"{seed:.6e}", "predictions": [],
        "related_ramp": "1e-11", "data_ramp": "1e-11",
        "wide_lo": f"{wide_lo:.6e}", "wide_hi": f"{benches.WIDE:.6e}", "relaxed": relaxed,
        "bracket": f"{bracket:.6e}", "relax_base": f"{relax_base:.6e}",
        "resolution": f"{benches.RESOLUTION:.6e}",
        "max_step": "1e-10", "retry_step": "5e-11", "statics": [], "loads": [],
        "timing": "  let tstop = 1e-9",
        "judge": "\n".join([
            "  let pass = 0",
            "  let dly = 0",
            f"  if t >= {threshold:.9e}",
            "    let pass = 1",
            "  end",
        ]),
    }
    return decks.render("search.sp", **values)


def run_search(tmp_path, threshold, **options):
    text = DECK.format(body=search_body("probe", threshold, **options))
    result = spice.run_deck(tmp_path / "probe", text, [], [("probe", 0)])
    return result


def test_passing_end_within_resolution(tmp_path):
    threshold = 123.4567e-12
    result = run_search(tmp_path, threshold)
    value = result["values"][("probe", 0)]["value"] * 1e-12
    assert threshold <= value <= threshold + benches.RESOLUTION + 1e-15


def test_negative_threshold(tmp_path):
    threshold = -47.3e-12
    result = run_search(tmp_path, threshold)
    value = result["values"][("probe", 0)]["value"] * 1e-12
    assert threshold <= value <= threshold + benches.RESOLUTION + 1e-15


def test_trial_count_of_seeded_search(tmp_path):
    # A 64 ps bracket needs 8 halvings to 0.25 ps, plus both ends and the relaxed trial
    threshold = 10.1e-12
    result = run_search(tmp_path, threshold, first=False, seed=0.0)
    fields = result["values"][("probe", 0)]
    assert fields["trials"] == 11
    assert threshold <= fields["value"] * 1e-12 <= threshold + benches.RESOLUTION


@pytest.mark.parametrize("threshold", [-2.049e-9, 2.049e-9])
def test_boundary_beyond_the_wide_bracket_fails(tmp_path, threshold):
    result = run_search(tmp_path, threshold, relax_base=3e-9)
    assert ("probe", 0) not in result["values"]
    assert "search failed code=2" in result["failures"][("probe", 0)]


@pytest.mark.parametrize("threshold", [-2.0479e-9, 2.0479e-9])
def test_boundary_just_inside_the_wide_bracket_is_found(tmp_path, threshold):
    result = run_search(tmp_path, threshold, relax_base=3e-9)
    value = result["values"][("probe", 0)]["value"] * 1e-12
    assert threshold <= value <= threshold + benches.RESOLUTION + 1e-15


@pytest.mark.parametrize("threshold, grows", [(2.047e-9, 12), (2.0479e-9, 13), (-2.0479e-9, 13)])
def test_seeded_bracket_widens_to_the_wide_bracket(tmp_path, threshold, grows):
    # From a seed of 0 the bracket of one resolution doubles outwards, its
    # upper end at 0.5 (2^k - 1) ps after k doublings, clipped at 2.048 ns
    result = run_search(tmp_path, threshold, first=False, seed=0.0, bracket=0.125e-12, relax_base=3e-9)
    fields = result["values"][("probe", 0)]
    assert fields["grow"] == grows
    assert threshold <= fields["value"] * 1e-12 <= threshold + benches.RESOLUTION + 1e-15


@pytest.mark.parametrize("threshold", [-2.049e-9, 2.049e-9])
def test_seeded_bracket_fails_past_the_wide_bracket(tmp_path, threshold):
    result = run_search(tmp_path, threshold, first=False, seed=0.0, bracket=0.125e-12, relax_base=3e-9)
    assert "search failed code=2" in result["failures"][("probe", 0)]


def test_standing_search_runs_no_relaxed_trial(tmp_path):
    # Both ends of a bracket of one resolution and nothing else
    result = run_search(tmp_path, 10.1e-12, first=False, seed=10.25e-12, bracket=0.125e-12, relaxed=False)
    fields = result["values"][("probe", 0)]
    assert fields["trials"] == 2 and fields["grow"] == 0
    assert fields["value"] == pytest.approx(10.25, abs=1e-9)


def test_standing_search_with_a_threshold_past_the_relaxed_offset_is_found(tmp_path):
    # Nothing is timed against a relaxed trial, so no relaxed offset bounds the search
    result = run_search(tmp_path, 2.03e-9, first=False, seed=2.03e-9, bracket=0.125e-12, relaxed=False)
    assert result["values"][("probe", 0)]["value"] == pytest.approx(2030.0, abs=0.25)


def test_relaxed_trial_must_pass(tmp_path):
    # A threshold beyond the relaxed offset fails the point, never a value
    result = run_search(tmp_path, 10e-9)
    assert ("probe", 0) not in result["values"]
    assert "code=1" in result["failures"][("probe", 0)]


def test_seed_outside_bracket_still_found(tmp_path):
    threshold = 300e-12
    result = run_search(tmp_path, threshold, first=False, seed=0.0)
    fields = result["values"][("probe", 0)]
    assert fields["grow"] >= 1
    assert threshold <= fields["value"] * 1e-12 <= threshold + benches.RESOLUTION


def test_pulse_floor_fails_when_lower_end_passes(tmp_path):
    # A pulse search cannot go below its floor, so a passing floor is a failure
    result = run_search(tmp_path, -1e-9, wide_lo=2e-12)
    assert "code=2" in result["failures"][("probe", 0)]


# -----------------------------------------------------------------------------
# Aborted trials
# -----------------------------------------------------------------------------

def test_trial_aborted_near_its_end_fails_the_point(tmp_path):
    # The trap node of tests/cases/abort_in_loop.sp stops every trial 0.5 ps
    # before its end, past the template's check of the last time point
    trap = "vstop stop 0 999.5e-12\nr2 trap 0 1k\nbtrap trap 0 v = time > v(stop) ? (v(trap) < 0.5 ? 1 : 0) : 0\n"
    text = DECK.replace(".control", trap + ".control").format(body=search_body("probe", 123.4567e-12))
    result = spice.run_deck(tmp_path / "probe", text, [], [("probe", 0)])
    assert ("probe", 0) not in result["values"]
    assert result["failures"][("probe", 0)].startswith(
        "transient aborted: doAnalyses: TRAN:  Timestep too small; time = 9.995e-10, ")


# -----------------------------------------------------------------------------
# Control language errors
# -----------------------------------------------------------------------------

def test_bad_expression_in_a_judge_fails_the_point(tmp_path):
    # ngspice reports the undefined vector and carries on, so without the log
    # check the search would close on whatever pass held before
    body = search_body("probe", 50e-12).replace("  let dly = 0\n", "  let dly = nosuchvector + 1\n", 1)
    result = spice.run_deck(tmp_path / "probe", DECK.format(body=body), [], [("probe", 0)])
    assert ("probe", 0) not in result["values"]
    assert "control error" in result["failures"][("probe", 0)]


def test_measure_without_crossing_is_not_a_control_error():
    text = "Error: measure  m_x  when(WHEN) : out of interval\nVR probe 0 value=1\n"
    assert spice.control_errors(text) == []
    assert spice.control_errors(text + "Error: RHS \"a + 1\" invalid\n") == ['Error: RHS "a + 1" invalid']
