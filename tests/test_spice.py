# -----------------------------------------------------------------------------
# tests/test_spice.py : deck results, failed measures and exits
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from vodrift import spice
from vodrift.measure import decks

MEASURES = [
    ("cell_rise", dict(trig="in", trig_val=0.9, trig_edge="rise", trig_count=1,
                       targ="out", targ_val=0.9, targ_edge="rise", targ_count=1)),
]

# An RC stage stands in for a cell; its delay at 50% is R C ln 2
DECK = """* delay template testbench
vin in 0 pwl(0 0 1 0)
r1 in out 10k
cout out 0 1f
.control
set num_threads=1
{body}
quit
.endc
.end
"""


def delay_body(level_high, tstop_check="5.999e-9"):
    source = f"0 0 1e-10 0 1.1e-10 {level_high} 5e-9 {level_high}"
    return decks.render(
        "delay.sp", task="rc", point=0, loads=[("out", "1e-13")], sources=[("in", source)],
        retry_step="5e-13", tstop="6e-9", tstop_check=tstop_check, max_step="1e-12", measures=MEASURES)


def test_rc_delay_against_hand_calculation(tmp_path):
    result = spice.run_deck(tmp_path / "rc", DECK.format(body=delay_body(1.8)), [], [("rc", 0)])

    # The point's alter replaces the deck's 1 fF, so C is 100 fF alone.  A ramp of
    # rise time T into R C reaches half swing R C ln(2 R C (exp(T / R C) - 1) / T)
    # after the ramp starts, and the input crosses 0.9 V at T / 2.
    resistance, capacitance, rise = 10e3, 1e-13, 1e-11
    tau = resistance * capacitance
    expected = tau * math.log(2 * tau * math.expm1(rise / tau) / rise) - rise / 2
    delay = result["values"][("rc", 0)]["cell_rise"] * 1e-12
    assert delay == pytest.approx(expected, rel=0.002)


def test_failed_measure_fails_the_point(tmp_path):
    # The input stops at 0.5 V, so the output never crosses 0.9 V
    result = spice.run_deck(tmp_path / "rc", DECK.format(body=delay_body(0.5)), [], [("rc", 0)])
    assert ("rc", 0) not in result["values"]
    assert "a measure failed" in result["failures"][("rc", 0)]


def test_ngspice_error_exit_fails_every_point(tmp_path):
    text = "* broken deck\nvin in 0 1\nr1 in 0\n.control\nquit 3\n.endc\n.end\n"
    result = spice.run_deck(tmp_path / "broken", text, [], [("rc", 0)])
    assert result["returncode"] != 0
    assert ("rc", 0) in result["failures"]


def test_transient_short_of_its_end_is_repeated_once_then_fails(tmp_path):
    # A check time past the end stands in for a transient that stopped early
    text = DECK.format(body=delay_body(1.8, tstop_check="7e-9"))
    result = spice.run_deck(tmp_path / "rc", text, [], [("rc", 0)])
    log = (tmp_path / "rc" / "ngspice.log").read_text()
    assert "VN rc 0 transient stopped early" in log
    assert "transient stopped early" in result["failures"][("rc", 0)]


# -----------------------------------------------------------------------------
# Aborted transients
# -----------------------------------------------------------------------------

ABORT_DECK = Path(__file__).parent / "cases" / "abort_in_loop.sp"
ABORT_POINTS = [("abort", n) for n in range(4)]


def test_transient_aborted_in_a_control_loop_fails_its_point(tmp_path):
    text = ABORT_DECK.read_text()
    result = spice.run_deck(tmp_path / "abort", text, [], ABORT_POINTS)
    log = (tmp_path / "abort" / "ngspice.log").read_text()
    assert result["returncode"] == 0
    assert log.count("tran simulation(s) aborted") == 2

    # Point 1 stops 0.5 ps short of its end and still found its crossing
    assert sorted(result["values"]) == [("abort", 0), ("abort", 3)]
    assert result["values"][("abort", 3)]["delay"] == pytest.approx(7.354, abs=0.001)
    for number, time in ((1, "9.995e-10"), (2, "5e-11")):
        assert result["failures"][("abort", number)].startswith(
            f"transient aborted: doAnalyses: TRAN:  Timestep too small; time = {time}, ")

    # A read-back judges the finished log again
    again = spice.run_deck(tmp_path / "abort", text, [], ABORT_POINTS)
    assert again["read_back"]
    assert (again["values"], again["failures"]) == (result["values"], result["failures"])
