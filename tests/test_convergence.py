# -----------------------------------------------------------------------------
# tests/test_convergence.py : choice of the largest transient step
# -----------------------------------------------------------------------------

import pytest

from vodrift.measure import convergence


def _results(setups):
    return {step: {"setup_ps": value, "cell_rise_ps": 100.0} for step, value in setups.items()}


def test_largest_step_inside_the_limit():
    results = _results({0.5e-12: 143.63, 1e-12: 143.63, 2e-12: 143.67, 5e-12: 143.83})
    assert convergence.choose(results, "setup_ps", 0.05e-12) == 2e-12


def test_step_just_past_the_limit_is_refused():
    results = _results({0.5e-12: 143.63, 1e-12: 143.63, 2e-12: 143.681})
    assert convergence.choose(results, "setup_ps", 0.05e-12) == 1e-12


@pytest.mark.parametrize("shift", [+0.2, -0.2])
def test_a_coarse_step_that_returns_inside_is_not_taken(shift):
    # A finer step outside the limit stops the search, whatever the coarser ones give
    results = _results({0.5e-12: 100.0, 1e-12: 100.0, 2e-12: 100.0 + shift, 5e-12: 100.01})
    assert convergence.choose(results, "setup_ps", 0.05e-12) == 1e-12
