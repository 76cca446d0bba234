# -----------------------------------------------------------------------------
# tests/test_spice_parse.py : result lines read back from ngspice logs
# -----------------------------------------------------------------------------

import pytest

from vodrift import spice


def test_parse_output_marks_missing_points():
    values, failures = spice.parse_output("VR arc 0 cell_rise=12.5\n", [("arc", 0), ("arc", 1)])
    assert values[("arc", 0)] == {"cell_rise": 12.5}
    assert failures[("arc", 1)] == "no result printed"


def test_parse_output_garbled_number_fails():
    values, failures = spice.parse_output("VR arc 0 cell_rise=1.2.3\n", [("arc", 0)])
    assert ("arc", 0) not in values
    assert "unparsed" in failures[("arc", 0)]


def test_parse_output_unexpected_point_fails():
    with pytest.raises(spice.SpiceError):
        spice.parse_output("VR other 3 value=1\n", [("arc", 0)])


# -----------------------------------------------------------------------------
# Aborted transients
# -----------------------------------------------------------------------------

POINTS = [("arc", 0), ("arc", 1), ("arc", 2)]
START = "Initial Transient Solution\n"
# As ngspice 45 printed it for an sg13g2 latch hold
STOP = ('doAnalyses: TRAN:  Timestep too small; time = 2.43312e-09, timestep = 3.125e-25: trouble with node '
        '"vground#branch"\n\n\ntran simulation(s) aborted\n')
REPEAT = "VN arc 1 transient stopped early, repeated with a largest step of 5e-13\n"


def _judge(text, tmp_path):
    return spice.judge(text, POINTS, 0, tmp_path)


def test_abort_fails_the_point_whose_result_follows_it(tmp_path):
    text = (START + "VR arc 0 value=1\n" + START + STOP + "VR arc 1 value=2\n" + START
            + "VF arc 2 search failed code=2\n")
    values, failures, repeated = _judge(text, tmp_path)
    assert values == {("arc", 0): {"value": 1.0}}
    assert failures[("arc", 1)].startswith("transient aborted: doAnalyses: TRAN:  Timestep too small; "
                                           "time = 2.43312e-09, ")
    assert failures[("arc", 2)] == "search failed code=2"
    assert repeated == {}


def test_abort_without_its_line_of_detail_fails_with_the_last_line(tmp_path):
    text = "VR arc 0 value=1\n" + START + "tran simulation(s) aborted\nVR arc 1 value=2\nVR arc 2 value=3\n"
    values, failures, _ = _judge(text, tmp_path)
    assert sorted(values) == [("arc", 0), ("arc", 2)]
    assert failures[("arc", 1)].startswith("transient aborted: tran simulation(s) aborted, see ")


def test_abort_repeated_by_the_template_keeps_the_repeat(tmp_path):
    text = "VR arc 0 value=1\n" + START + STOP + REPEAT + START + "VR arc 1 value=2\nVR arc 2 value=3\n"
    values, failures, repeated = _judge(text, tmp_path)
    assert values[("arc", 1)] == {"value": 2.0} and failures == {}
    assert list(repeated) == [("arc", 1)] and "time = 2.43312e-09" in repeated[("arc", 1)][0]


def test_abort_of_the_repeat_fails_the_point(tmp_path):
    # The template saw its repeat complete, so it judged the partial waveform
    text = ("VR arc 0 value=1\n" + START + STOP + REPEAT + START + STOP.replace("2.43312e-09", "2.5e-09")
            + "VR arc 1 value=2\nVR arc 2 value=3\n")
    values, failures, repeated = _judge(text, tmp_path)
    assert ("arc", 1) not in values and "time = 2.5e-09" in failures[("arc", 1)]
    assert repeated == {}


def test_log_without_abort_is_judged_as_before(tmp_path):
    text = (START + "VR arc 0 value=1\n" + START + REPEAT + START
            + "Error: measure  m_x  when(WHEN) : out of interval\nVF arc 1 transient stopped early\n"
            + START + "VR arc 2 value=3\n")
    values, failures, repeated = _judge(text, tmp_path)
    assert (values, failures) == spice.parse_output(text, POINTS)
    assert repeated == {}


@pytest.mark.parametrize("text", [
    # Cut after the abort
    "VR arc 0 value=1\n" + START + STOP,
    # No transient started since the result line before the abort
    START + "VR arc 0 value=1\n" + STOP + "VR arc 1 value=2\nVR arc 2 value=3\n",
    # Point 0 printed nothing, so the abort may be its own
    START + STOP + "VR arc 1 value=2\nVR arc 2 value=3\n",
    # A result line that does not parse
    "VR arc 0 value=1\n" + START + STOP + "VR arc 1 garbled\nVR arc 2 value=3\n",
    # Results out of order
    "VR arc 1 value=2\n" + START + STOP + "VR arc 0 value=1\nVR arc 2 value=3\n",
    # The repeat notice of another point
    "VR arc 0 value=1\n" + START + STOP + REPEAT.replace("arc 1", "arc 2") + "VR arc 1 value=2\nVR arc 2 value=3\n",
])
def test_abort_that_no_point_owns_fails_every_point(tmp_path, text):
    values, failures, _ = _judge(text, tmp_path)
    assert values == {}
    assert all("Timestep too small; time = 2.43312e-09" in failures[key] for key in POINTS)
