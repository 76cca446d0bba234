# -----------------------------------------------------------------------------
# tests/test_liberty_reader.py : Liberty reader tests
# -----------------------------------------------------------------------------

import pytest

from vodrift.liberty.reader import (
    LibraryUnits,
    read_pin_capacitances,
    read_timing_tables,
    read_units,
)

LIBRARY = r"""/*
 Synthetic library for reader tests.
*/
library (reader_test) {
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);

  lu_table_template ("delay_template_2x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0200000000, 0.2000000000");
    index_2 ("0.0010000000, 0.0100000000, 0.0800000000");
  }

  lu_table_template ("constraint_template_2x2") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0300000000, 0.3000000000");
    index_2 ("0.0400000000, 0.4000000000");
  }

  lu_table_template ("constraint_template_3") {
    variable_1 : related_pin_transition;
    index_1 ("0.0100000000, 0.1000000000, 1.0000000000");
  }

  cell ("LATCH_A") {
    area : 12.5;
    pin ("D") {
      direction : input;
      capacitance : 0.0021000000;
      rise_capacitance : 0.0022000000;
      fall_capacitance : 0.0020000000;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint ("constraint_template_2x2") {
          index_1 ("0.0500000000, 0.5000000000");
          index_2 ("0.0600000000, 0.6000000000");
          values ("0.1100000000, 0.1200000000", \
                  "0.1300000000, 0.1400000000");
        }
      }
    }
    pin ("GATE") {
      direction : input;
      clock : true;
      capacitance : 0.0017000000;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint ("constraint_template_3") {
          index_1 ("0.0100000000, 0.1000000000, 1.0000000000");
          values ("0.2100000000, 0.2300000000, 0.3100000000");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        when : "D";
        cell_rise ("delay_template_2x3") {
          index_1 ("0.0150000000, 0.1500000000");
          index_2 ("0.0020000000, 0.0200000000, 0.1000000000");
          values ("0.1010000000, 0.1020000000, 0.1030000000", \
                  "0.1040000000, 0.1050000000, 0.1060000000");
        }
        rise_transition ("delay_template_2x3") {
          values ("0.0310000000, 0.0320000000, 0.0330000000", \
                  "0.0340000000, 0.0350000000, 0.0360000000");
        }
      }
    }
  }

  cell ("CLKGATE_B") {
    pin ("CLK") {
      direction : input;
      clock : true;
      rise_capacitance : 0.0031000000;
    }
    pin ("GCLK") {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_fall ("delay_template_2x3") {
          index_1 ("0.0200000000, 0.2000000000");
          index_2 ("0.0010000000, 0.0100000000, 0.0800000000");
          values ("0.0510000000, 0.0520000000, 0.0530000000", \
                  "0.0540000000, 0.0550000000, 0.0560000000");
        }
      }
    }
  }
}
"""


@pytest.fixture
def library_path(tmp_path):
    path = tmp_path / "reader_test.lib"
    path.write_text(LIBRARY)
    return path


def find(tables, cell, pin, table):
    matches = [t for t in tables if (t["cell"], t["pin"], t["table"]) == (cell, pin, table)]
    assert len(matches) == 1
    return matches[0]


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def test_table_count(library_path):
    tables = read_timing_tables(library_path)
    assert [(t["cell"], t["pin"], t["table"]) for t in tables] == [
        ("LATCH_A", "D", "rise_constraint"),
        ("LATCH_A", "GATE", "rise_constraint"),
        ("LATCH_A", "Q", "cell_rise"),
        ("LATCH_A", "Q", "rise_transition"),
        ("CLKGATE_B", "GCLK", "cell_fall"),
    ]


def test_delay_table(library_path):
    table = find(read_timing_tables(library_path), "LATCH_A", "Q", "cell_rise")
    assert table["related_pin"] == "GATE"
    assert table["timing_type"] == "rising_edge"
    assert table["timing_sense"] == "non_unate"
    assert table["when"] == "D"
    assert table["index_1"] == [0.015, 0.15]
    assert table["index_2"] == [0.002, 0.02, 0.1]
    assert table["values"] == [[0.101, 0.102, 0.103], [0.104, 0.105, 0.106]]
    assert table["variable_1"] == "input_net_transition"
    assert table["variable_2"] == "total_output_net_capacitance"


def test_setup_table(library_path):
    table = find(read_timing_tables(library_path), "LATCH_A", "D", "rise_constraint")
    assert table["related_pin"] == "GATE"
    assert table["timing_type"] == "setup_falling"
    assert table["timing_sense"] is None
    assert table["when"] is None

    # Own index, not the template one
    assert table["index_1"] == [0.05, 0.5]
    assert table["index_2"] == [0.06, 0.6]
    assert table["values"] == [[0.11, 0.12], [0.13, 0.14]]


def test_pulse_width_table(library_path):
    table = find(read_timing_tables(library_path), "LATCH_A", "GATE", "rise_constraint")
    assert table["timing_type"] == "min_pulse_width"
    assert table["index_1"] == [0.01, 0.1, 1.0]
    assert table["index_2"] is None
    assert table["values"] == [0.21, 0.23, 0.31]
    assert table["variable_1"] == "related_pin_transition"
    assert table["variable_2"] is None


def test_index_from_template(library_path):
    table = find(read_timing_tables(library_path), "LATCH_A", "Q", "rise_transition")
    assert table["index_1"] == [0.02, 0.2]
    assert table["index_2"] == [0.001, 0.01, 0.08]
    assert table["values"] == [[0.031, 0.032, 0.033], [0.034, 0.035, 0.036]]


def test_second_cell_default_timing_type(library_path):
    table = find(read_timing_tables(library_path), "CLKGATE_B", "GCLK", "cell_fall")
    assert table["related_pin"] == "CLK"
    assert table["timing_type"] == "combinational"
    assert table["timing_sense"] == "positive_unate"
    assert table["values"][1] == [0.054, 0.055, 0.056]


# -----------------------------------------------------------------------------
# Units and capacitance
# -----------------------------------------------------------------------------

def test_units(library_path):
    units = read_units(library_path)
    assert isinstance(units, LibraryUnits)
    assert units.time_unit == pytest.approx(1e-9, rel=1e-15)
    assert units.capacitive_load_unit == pytest.approx(1e-12, rel=1e-15)


def test_units_ps_ff(tmp_path):
    path = tmp_path / "small_units.lib"
    path.write_text(LIBRARY.replace('"1ns"', '"1ps"').replace("(1, pf)", "(1, ff)"))
    units = read_units(path)
    assert units.time_unit == pytest.approx(1e-12, rel=1e-15)
    assert units.capacitive_load_unit == pytest.approx(1e-15, rel=1e-15)


def test_units_missing(tmp_path):
    path = tmp_path / "no_units.lib"
    path.write_text(LIBRARY.replace('  time_unit : "1ns";\n', ""))
    with pytest.raises(ValueError):
        read_units(path)


def test_pin_capacitances(library_path):
    capacitances = read_pin_capacitances(library_path)
    assert capacitances["LATCH_A"]["D"] == {
        "capacitance": 0.0021, "rise_capacitance": 0.0022, "fall_capacitance": 0.002}
    assert capacitances["LATCH_A"]["GATE"] == {
        "capacitance": 0.0017, "rise_capacitance": None, "fall_capacitance": None}
    assert capacitances["CLKGATE_B"]["CLK"]["rise_capacitance"] == 0.0031
    assert capacitances["CLKGATE_B"]["GCLK"]["capacitance"] is None


# -----------------------------------------------------------------------------
# Damaged files
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("fraction", [0.3, 0.6, 0.95])
def test_truncated_file(tmp_path, fraction):
    path = tmp_path / "truncated.lib"
    path.write_text(LIBRARY[: int(len(LIBRARY) * fraction)])
    with pytest.raises(ValueError, match="truncated.lib"):
        read_timing_tables(path)
    with pytest.raises(ValueError):
        read_units(path)
    with pytest.raises(ValueError):
        read_pin_capacitances(path)


def test_missing_closing_brace(tmp_path):
    path = tmp_path / "unclosed.lib"
    path.write_text(LIBRARY.rstrip().rstrip("}"))
    with pytest.raises(ValueError):
        read_timing_tables(path)


def test_short_row(tmp_path):
    path = tmp_path / "short_row.lib"
    path.write_text(LIBRARY.replace('"0.0540000000, 0.0550000000, 0.0560000000"',
                                    '"0.0540000000, 0.0550000000"'))
    with pytest.raises(ValueError, match=r"short_row\.lib.*CLKGATE_B"):
        read_timing_tables(path)


def test_extra_row(tmp_path):
    path = tmp_path / "extra_row.lib"
    path.write_text(LIBRARY.replace('values ("0.1100000000, 0.1200000000", \\',
                                    'values ("0.1, 0.1", "0.1100000000, 0.1200000000", \\'))
    with pytest.raises(ValueError, match=r"extra_row\.lib.*LATCH_A"):
        read_timing_tables(path)


def test_short_1d_table(tmp_path):
    path = tmp_path / "short_pulse.lib"
    path.write_text(LIBRARY.replace('values ("0.2100000000, 0.2300000000, 0.3100000000");',
                                    'values ("0.2100000000, 0.2300000000");'))
    with pytest.raises(ValueError, match=r"short_pulse\.lib.*LATCH_A"):
        read_timing_tables(path)


def test_bad_number(tmp_path):
    path = tmp_path / "bad_number.lib"
    path.write_text(LIBRARY.replace("0.0350000000", "0.03x5"))
    with pytest.raises(ValueError, match=r"bad_number\.lib.*LATCH_A"):
        read_timing_tables(path)


def test_unknown_template_without_index(tmp_path):
    path = tmp_path / "no_template.lib"
    path.write_text(LIBRARY.replace('rise_transition ("delay_template_2x3")',
                                    'rise_transition ("delay_template_9x9")'))
    with pytest.raises(ValueError, match=r"no_template\.lib.*LATCH_A"):
        read_timing_tables(path)
