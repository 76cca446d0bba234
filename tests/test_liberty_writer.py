# -----------------------------------------------------------------------------
# tests/test_liberty_writer.py : Liberty writer tests
# -----------------------------------------------------------------------------

import copy
import itertools
import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from vodrift.liberty.reader import load_library
from vodrift.liberty.writer import capacitance_scale, load_unit, render_library, time_scale, write_library

CELLS_DIR = Path(__file__).resolve().parents[1] / "cells" / "sky130A"
CLOCK_GATE = "sky130_fd_sc_hd__sdlclkp_2"
LATCH = "sky130_fd_sc_hd__dlxtn_1"

PROVENANCE = "vodrift test run, synthetic results"

HEADER = {
    "kit": "sky130A",
    "source": "synthetic.lib",
    "units": {
        "time_unit": "1ns",
        "voltage_unit": "1V",
        "current_unit": "1mA",
        "leakage_power_unit": "1nW",
        "pulling_resistance_unit": "1kohm",
        "capacitive_load_unit": [1.0, "pf"],
    },
    "thresholds": {
        "input_threshold_pct_rise": 50.0,
        "input_threshold_pct_fall": 50.0,
        "output_threshold_pct_rise": 50.0,
        "output_threshold_pct_fall": 50.0,
        "slew_lower_threshold_pct_rise": 20.0,
        "slew_lower_threshold_pct_fall": 20.0,
        "slew_upper_threshold_pct_rise": 80.0,
        "slew_upper_threshold_pct_fall": 80.0,
    },
    "slew_derate_from_library": 1.0,
    "voltage_map": {"VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0},
    "operating_conditions": {
        "name": "tt_025C_1v80", "process": 1.0, "voltage": 1.8, "temperature": 25.0,
    },
    "pg_pins": {
        name: [
            {"name": "VGND", "pg_type": "primary_ground", "voltage_name": "VGND",
             "related_bias_pin": "VNB"},
            {"name": "VNB", "pg_type": "pwell", "voltage_name": "VNB",
             "physical_connection": "device_layer"},
            {"name": "VPB", "pg_type": "nwell", "voltage_name": "VPB",
             "physical_connection": "device_layer"},
            {"name": "VPWR", "pg_type": "primary_power", "voltage_name": "VPWR",
             "related_bias_pin": "VPB"},
        ]
        for name in (CLOCK_GATE, LATCH)
    },
    "related_power_pin": "VPWR",
    "related_ground_pin": "VGND",
    "area": {CLOCK_GATE: 20.0192, LATCH: 15.0144},
}


# -----------------------------------------------------------------------------
# Synthetic results
# -----------------------------------------------------------------------------

def load_cell(name):
    with open(CELLS_DIR / f"{name}.toml", "rb") as handle:
        return tomllib.load(handle)


class Counter:
    """Hands out distinct made-up values, so no two table entries match."""

    def __init__(self):
        self.count = itertools.count(1)

    def table(self, rows, columns, base, step, sign=1.0):
        return [[sign * (base + step * next(self.count)) for _ in range(columns)]
                for _ in range(rows)]

    def row(self, length, base, step):
        return [base + step * next(self.count) for _ in range(length)]


def delay_arc(cell, counter, pin, related_pin, timing_type, sense):
    slews = [value * 1e-9 for value in cell["grids"]["slew"]]
    loads = [value * 1e-12 for value in cell["grids"]["load"][pin]]
    size = (len(slews), len(loads))
    return {
        "pin": pin, "related_pin": related_pin, "timing_type": timing_type,
        "timing_sense": sense, "when": None,
        "index_1": slews, "index_2": loads,
        "tables": {
            "cell_rise":       counter.table(*size, 1.0e-10, 1.7e-13),
            "cell_fall":       counter.table(*size, 1.2e-10, 1.9e-13),
            "rise_transition": counter.table(*size, 3.0e-11, 2.3e-13),
            "fall_transition": counter.table(*size, 2.0e-11, 2.9e-13),
        },
    }


def constraint_arcs(cell, counter, pin, related_pin):
    slews = [value * 1e-9 for value in cell["grids"]["constraint_slew"]]
    size = (len(slews), len(slews))
    setup = {
        "pin": pin, "related_pin": related_pin, "timing_type": "setup_rising",
        "when": None, "index_1": slews, "index_2": slews,
        "tables": {
            "rise_constraint": counter.table(*size, 8.0e-11, 3.1e-12),
            "fall_constraint": counter.table(*size, 1.5e-10, 3.7e-12),
        },
    }
    hold = {
        "pin": pin, "related_pin": related_pin, "timing_type": "hold_rising",
        "when": None, "index_1": slews, "index_2": slews,
        "tables": {
            "rise_constraint": counter.table(*size, 4.0e-11, 2.3e-12, sign=-1.0),
            "fall_constraint": counter.table(*size, 6.0e-11, 1.1e-12, sign=-1.0),
        },
    }
    return [setup, hold]


def pulse_arc(cell, counter, pin, related_output_pin):
    slews = [value * 1e-9 for value in cell["grids"]["constraint_slew"]]
    return {
        "pin": pin, "related_pin": pin, "timing_type": "min_pulse_width",
        "related_output_pin": related_output_pin, "index_1": slews,
        "tables": {"fall_constraint": counter.row(len(slews), 2.1e-10, 4.3e-12)},
    }


def capacitances(counter, pins):
    return {pin: {"rise": 1.5e-15 + 1e-17 * next(counter.count),
                  "fall": 1.4e-15 + 1e-17 * next(counter.count)}
            for pin in pins}


def clock_gate_results(cell, counter):
    timing = [delay_arc(cell, counter, "GCLK", "CLK", "combinational", "positive_unate")]
    timing += constraint_arcs(cell, counter, "GATE", "CLK")
    timing += constraint_arcs(cell, counter, "SCE", "CLK")
    timing.append(pulse_arc(cell, counter, "CLK", "GCLK"))
    return {"capacitance": capacitances(counter, ["CLK", "GATE", "SCE"]), "timing": timing}


def latch_results(cell, counter):
    timing = [
        delay_arc(cell, counter, "Q", "D", "combinational", "positive_unate"),
        delay_arc(cell, counter, "Q", "GATE_N", "falling_edge", "non_unate"),
    ]
    timing += constraint_arcs(cell, counter, "D", "GATE_N")
    timing.append(pulse_arc(cell, counter, "GATE_N", "Q"))
    return {"capacitance": capacitances(counter, ["D", "GATE_N"]), "timing": timing}


@pytest.fixture
def cells():
    counter = Counter()
    clock_gate = load_cell(CLOCK_GATE)
    latch = load_cell(LATCH)
    return [(clock_gate, clock_gate_results(clock_gate, counter)),
            (latch, latch_results(latch, counter))]


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def run(command):
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def read_with_opensta(tmp_path, library, library_name):
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_liberty {library}\n"
        f"foreach cell [get_lib_cells {library_name}/*] {{ puts \"cell [get_name $cell]\" }}\n"
    )
    result = run(["sta", "-no_init", "-no_splash", "-exit", str(script)])
    return result.returncode, result.stdout + result.stderr


def minimal_header():
    """Header of a kit with only primary supplies and no bias pins."""
    header = copy.deepcopy(HEADER)
    header["kit"] = "nokit"
    header["voltage_map"] = {"VDD": 1.2, "VSS": 0.0}
    header["pg_pins"] = {
        name: [{"name": "VDD", "pg_type": "primary_power", "voltage_name": "VDD"},
               {"name": "VSS", "pg_type": "primary_ground", "voltage_name": "VSS"}]
        for name in (CLOCK_GATE, LATCH)
    }
    header["related_power_pin"] = "VDD"
    header["related_ground_pin"] = "VSS"
    return header


def timing_groups(text, pin):
    """Bodies of the timing groups under one pin, by brace matching."""
    start = re.search(r'pin \("%s"\) \{' % re.escape(pin), text).end()
    depth, position, groups, opened = 1, start, [], None
    while depth:
        character = text[position]
        if character == "{":
            if depth == 1 and text[:position].rstrip().endswith("timing ()"):
                opened = position
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 1 and opened is not None:
                groups.append(text[opened + 1:position])
                opened = None
        position += 1
    return groups


def table_values(body, table):
    match = re.search(r"\b%s \(\"\w+\"\) \{.*?values \((.*?)\);" % table, body, re.S)
    assert match, f"no {table} in timing group"
    return [float(value) for value in re.findall(r"-?\d+\.\d+(?:e[-+]?\d+)?", match.group(1))]


def flatten(table):
    return [value for row in table for value in row]


def timing_type(body):
    return re.search(r"timing_type : (\w+);", body).group(1)


def max_transitions(path):
    """Every max_transition that the library gives, by cell and pin."""
    def name(group):
        return str(getattr(group.args[0], "value", group.args[0]))

    found = {}
    for cell in load_library(path).get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for value in pin.get_attributes("max_transition"):
                found.setdefault((name(cell), name(pin)), []).append(float(value))
    return found


# -----------------------------------------------------------------------------
# Tool read-back
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("header", [HEADER, minimal_header()], ids=["sky130A", "nokit"])
def test_opensta_reads_without_messages(tmp_path, cells, header):
    library = write_library(tmp_path / "vodrift.lib", "vodrift_test", header, cells,
                            PROVENANCE, notes=["model extrapolated above 1.5 ns"])
    returncode, output = read_with_opensta(tmp_path, library, "vodrift_test")

    assert returncode == 0, output
    assert "Warning" not in output, output
    assert "Error" not in output, output
    assert f"cell {CLOCK_GATE}" in output and f"cell {LATCH}" in output, output


def test_opensta_reads_flop(tmp_path):
    flop = {
        "name": "vodrift_test_flop",
        "pins": {
            "CLK":     {"direction": "input", "clock": True},
            "D":       {"direction": "input"},
            "SCD":     {"direction": "input", "attributes": {"signal_type": "test_scan_in"}},
            "RESET_B": {"direction": "input"},
            "Q":       {"direction": "output", "function": "IQ"},
        },
        "ff": {"names": ["IQ", "IQ_N"], "clocked_on": "CLK", "next_state": "D",
               "clear": "!RESET_B"},
        "grids": {"slew": [0.02, 0.4], "load": {"Q": [0.002, 0.03]}},
    }
    counter = Counter()
    results = {
        "capacitance": capacitances(counter, ["CLK", "D", "SCD", "RESET_B"]),
        "timing": [{
            "pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
            "timing_sense": "non_unate", "when": None,
            "index_1": [2e-11, 4e-10], "index_2": [2e-15, 3e-14],
            "tables": {name: counter.table(2, 2, 2.0e-10, 1.3e-12) for name in
                       ("cell_rise", "cell_fall", "rise_transition", "fall_transition")},
        }],
    }
    library = write_library(tmp_path / "flop.lib", "vodrift_flop", HEADER,
                            [(flop, results)], PROVENANCE)
    text = library.read_text()
    returncode, output = read_with_opensta(tmp_path, library, "vodrift_flop")

    assert returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert re.search(r'ff \("IQ", "IQ_N"\) \{\s*clocked_on : "CLK";\s*next_state : "D";', text)
    assert 'signal_type : "test_scan_in";' in text


@pytest.mark.parametrize("header", [HEADER, minimal_header()], ids=["sky130A", "nokit"])
def test_yosys_reads(tmp_path, cells, header):
    library = write_library(tmp_path / "vodrift.lib", "vodrift_test", header, cells, PROVENANCE)
    result = run(["yosys", "-p", f"read_liberty -lib {library}"])
    output = result.stdout + result.stderr

    assert result.returncode == 0, output
    assert "ERROR" not in output, output
    assert "Imported 2 cell types" in output, output


# -----------------------------------------------------------------------------
# Values
# -----------------------------------------------------------------------------

def test_units_converted(cells):
    clock_gate, results = cells[0]
    results["timing"][0]["tables"]["cell_rise"][0][0] = 1.234e-10
    results["capacitance"]["CLK"] = {"rise": 2.5e-15, "fall": 2.5e-15}

    text = render_library("vodrift_test", HEADER, cells[:1], PROVENANCE)
    assert re.search(r'cell_rise \("\w+"\) \{.*?values \("0\.1234000000,', text, re.S)
    assert re.search(r'pin \("CLK"\) \{[^}]*?\bcapacitance : 0\.0025000000;', text)

    header = copy.deepcopy(HEADER)
    header["units"]["time_unit"] = "1ps"
    header["units"]["capacitive_load_unit"] = [1.0, "ff"]
    text = render_library("vodrift_test", header, cells[:1], PROVENANCE)
    assert re.search(r'cell_rise \("\w+"\) \{.*?values \("123\.4000000000,', text, re.S)
    assert re.search(r'pin \("CLK"\) \{[^}]*?\bcapacitance : 2\.5000000000;', text)


def test_load_unit_given_as_a_string(cells):
    cells[0][1]["capacitance"]["CLK"] = {"rise": 2.5e-15, "fall": 2.5e-15}
    header = copy.deepcopy(HEADER)
    header["units"]["capacitive_load_unit"] = "1ff"
    text = render_library("vodrift_test", header, cells[:1], PROVENANCE)
    assert "capacitive_load_unit (1, ff);" in text
    assert re.search(r'pin \("CLK"\) \{[^}]*?\bcapacitance : 2\.5000000000;', text)


# Both cells' input slews end at 1.5 ns, and only input pins carry a limit
@pytest.mark.parametrize("time_unit, limit", [("1ns", 1.5), ("1ps", 1500.0)])
def test_max_transition_of_inputs_is_the_largest_input_slew(tmp_path, cells, time_unit, limit):
    header = copy.deepcopy(HEADER)
    header["units"]["time_unit"] = time_unit
    path = write_library(tmp_path / "vodrift.lib", "vodrift_test", header, cells, PROVENANCE)
    assert max_transitions(path) == {(CLOCK_GATE, "CLK"): [limit], (CLOCK_GATE, "GATE"): [limit],
                                     (CLOCK_GATE, "SCE"): [limit], (LATCH, "D"): [limit],
                                     (LATCH, "GATE_N"): [limit]}


@pytest.mark.parametrize("slews", [[0.02, 0.9], [0.9, 0.02]])
def test_max_transition_follows_each_cell_grid(tmp_path, cells, slews):
    cells[1][0]["grids"]["slew"] = slews
    path = write_library(tmp_path / "vodrift.lib", "vodrift_test", HEADER, cells, PROVENANCE)
    found = max_transitions(path)
    assert found[(LATCH, "D")] == found[(LATCH, "GATE_N")] == [0.9]
    assert found[(CLOCK_GATE, "CLK")] == [1.5]


@pytest.mark.parametrize("unit, expected", [
    ("1pf", (1.0, "pf")),
    ("10fF", (10.0, "ff")),
    (" 0.5 nf ", (0.5, "nf")),
    ("1e-3uf", (1e-3, "uf")),
    ([2.0, "PF"], (2.0, "pf")),
])
def test_load_unit_splits_factor_and_suffix(unit, expected):
    assert load_unit(unit) == expected


@pytest.mark.parametrize("suffix, farads", [("ff", 1e-15), ("pf", 1e-12), ("nf", 1e-9), ("uf", 1e-6), ("f", 1.0)])
def test_every_load_unit_prefix_has_its_own_factor(suffix, farads):
    assert capacitance_scale(f"1{suffix}") == farads
    assert capacitance_scale([1.0, suffix]) == farads
    assert capacitance_scale(f"3{suffix}") == pytest.approx(3 * farads, rel=1e-15)


@pytest.mark.parametrize("unit", ["pf", "1", "1mf", "1 p f", [1.0, "xf"]])
def test_unknown_load_unit_fails(unit):
    with pytest.raises(ValueError, match="capacitive_load_unit"):
        capacitance_scale(unit)


@pytest.mark.parametrize("unit, seconds", [("1fs", 1e-15), ("1ps", 1e-12), ("1ns", 1e-9), ("1us", 1e-6),
                                           ("1ms", 1e-3), ("1s", 1.0), ("10ps", 1e-11)])
def test_every_time_unit_prefix_has_its_own_factor(unit, seconds):
    assert time_scale(unit) == pytest.approx(seconds, rel=1e-15)


@pytest.mark.parametrize("bad", [math.nan, None, math.inf])
def test_bad_value_raises(cells, bad):
    clock_gate, results = cells[0]
    results["timing"][1]["tables"]["fall_constraint"][1][2] = bad

    with pytest.raises(ValueError) as caught:
        render_library("vodrift_test", HEADER, cells, PROVENANCE)
    message = str(caught.value)
    assert CLOCK_GATE in message and "pin GATE " in message and "fall_constraint" in message


def test_rise_and_fall_constraints_kept_apart(cells):
    clock_gate, results = cells[0]
    setup = results["timing"][1]
    text = render_library("vodrift_test", HEADER, cells, PROVENANCE)

    groups = [body for body in timing_groups(text, "GATE") if timing_type(body) == "setup_rising"]
    assert len(groups) == 1
    assert table_values(groups[0], "rise_constraint") == pytest.approx(
        [value * 1e9 for value in flatten(setup["tables"]["rise_constraint"])], rel=1e-9)
    assert table_values(groups[0], "fall_constraint") == pytest.approx(
        [value * 1e9 for value in flatten(setup["tables"]["fall_constraint"])], rel=1e-9)


def test_setup_and_hold_are_separate_groups(cells):
    latch, results = cells[1]
    setup, hold = (entry for entry in results["timing"] if entry["pin"] == "D")
    text = render_library("vodrift_test", HEADER, cells, PROVENANCE)

    groups = {timing_type(body): body for body in timing_groups(text, "D")}
    assert sorted(groups) == ["hold_rising", "setup_rising"]
    for name, entry in (("setup_rising", setup), ("hold_rising", hold)):
        for table in ("rise_constraint", "fall_constraint"):
            assert table_values(groups[name], table) == pytest.approx(
                [value * 1e9 for value in flatten(entry["tables"][table])], rel=1e-9)

    # Hold values are negative and must come through with their sign
    assert all(value < 0 for value in table_values(groups["hold_rising"], "rise_constraint"))
