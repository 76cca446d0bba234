# -----------------------------------------------------------------------------
# tests/test_convergence.py : choice of the largest transient step
# -----------------------------------------------------------------------------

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
