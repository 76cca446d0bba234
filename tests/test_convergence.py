# -----------------------------------------------------------------------------
# tests/test_convergence.py : choice of the largest transient step
# -----------------------------------------------------------------------------

import math

import pytest

from vodrift.measure import convergence


def _results(setups):
    return {step: {"setup_ps": value, "cell_rise_ps": 100.0} for step, value in setups.items()}


def test_largest_step_inside_the_limit():
    results = _results({0.5e-12: 143.63, 1e-12: 143.63, 2e-12: 143.67, 5e-12: 143.83})
    assert convergence.largest_within(results, "setup_ps", 0.05e-12) == 2e-12


def test_step_just_past_the_limit_is_refused():
    results = _results({0.5e-12: 143.63, 1e-12: 143.63, 2e-12: 143.681})
    assert convergence.largest_within(results, "setup_ps", 0.05e-12) == 1e-12


@pytest.mark.parametrize("shift", [+0.2, -0.2])
def test_a_coarse_step_that_returns_inside_is_not_taken(shift):
    # A finer step outside the limit stops the search, whatever the coarser ones give
    results = _results({0.5e-12: 100.0, 1e-12: 100.0, 2e-12: 100.0 + shift, 5e-12: 100.01})
    assert convergence.largest_within(results, "setup_ps", 0.05e-12) == 1e-12


def test_report_names_an_unmet_rule(tmp_path):
    results = {step: {"setup_ps": 100.0, "hold_ps": -95.0 + (0.3 if step == 2e-12 else 0.0),
                      "cell_rise_ps": 150.0, "seconds": 1.0, "transients": 20}
               for step in (2e-12, 1e-12, 0.5e-12)}
    points = {"setup_ps": (5, 5, 5e-10, 5e-10), "hold_ps": (0, 0, 1e-11, 1e-11),
              "cell_rise_ps": (3, 3, 1e-10, 1e-14)}
    manifest = {"ngspice": "45", "source": "0" * 64}
    config = {"kit": "sky130A", "name": "sky130A_tt_025C_1v80"}
    unmet = convergence.report(tmp_path / "r.md", config, "cell", "GATE", "GCLK", results, points, manifest, 2e-12)
    assert unmet == ["hold_ps"]
    assert "not met at 2 ps" in (tmp_path / "r.md").read_text()


# -----------------------------------------------------------------------------
# Shift exactly on the limit
# -----------------------------------------------------------------------------

# The finest hold is zero to keep each shift exact. Near 100 ps the subtraction
# would round 0.05 ps off the limit.
ON_LIMIT = 0.05
UNDER_LIMIT = math.nextafter(0.05, 0.0)


def _hold(shift):
    holds = {5e-12: 0.3, 2e-12: shift, 1e-12: 0.0, 0.5e-12: 0.0}
    return {step: {"setup_ps": 143.63, "hold_ps": hold, "cell_rise_ps": 150.0, "seconds": 1.0, "transients": 20}
            for step, hold in holds.items()}


def test_limit_values_sit_on_the_limit():
    assert convergence.shifts(_hold(ON_LIMIT), "hold_ps")[2e-12] * 1e-12 == convergence.LIMIT
    assert convergence.shifts(_hold(UNDER_LIMIT), "hold_ps")[2e-12] * 1e-12 < convergence.LIMIT


@pytest.mark.parametrize("shift, largest", [(ON_LIMIT, 1e-12), (UNDER_LIMIT, 2e-12)])
def test_shift_on_the_limit_is_not_within(shift, largest):
    assert convergence.largest_within(_hold(shift), "hold_ps") == largest


@pytest.mark.parametrize("shift, met", [(ON_LIMIT, False), (UNDER_LIMIT, True)])
def test_report_of_a_shift_on_the_limit(tmp_path, shift, met):
    points = {"setup_ps": (5, 5, 5e-10, 5e-10), "hold_ps": (0, 0, 1e-11, 1e-11),
              "cell_rise_ps": (3, 3, 1e-10, 1e-14)}
    manifest = {"ngspice": "45", "source": "0" * 64}
    config = {"kit": "sky130A", "name": "sky130A_tt_025C_1v80"}
    path = tmp_path / "convergence.md"
    unmet = convergence.report(path, config, "cell", "GATE", "GCLK", _hold(shift), points, manifest, 2e-12)
    assert unmet == ([] if met else ["hold_ps"])
    text = path.read_text()
    largest = "2" if met else "1"
    assert f"| GATE hold, data falling | {largest} | +0.050 | {'yes' if met else 'no'} |" in text
    assert ("not met at 2 ps for: GATE hold, data falling." in text) != met
