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
