# -----------------------------------------------------------------------------
# tests/test_diff.py : arc-by-arc comparison of two runs
# -----------------------------------------------------------------------------

import copy
import hashlib
import json
import math
import re
import shutil
from pathlib import Path

import pytest

from vodrift import cli, diff
from vodrift.inputs import below_root
from vodrift.kits import adapter as kit_adapter
from vodrift.liberty.writer import STAMP_PATTERN, STAMP_PREFIX
from vodrift.measure import blocks, run

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "diff"
SAMPLE = ROOT / "lib" / "sky130A" / "tt_025C_1v80_sample.lib"
SAMPLE_RUN = SAMPLE.with_suffix(".run")
OLD_RECORD = Path(__file__).parent / "cases" / "diff_old_record" / "tt_025C_1v80_sample.run"
LATCH = "sky130_fd_sc_hd__dlxtn_1"
GATE = "sky130_fd_sc_hd__sdlclkp_2"
PS = 1e-12
FF = 1e-15

MANIFEST = {
    "config": {"name": "case", "kit": "sky130A", "corner": "tt", "vdd": 1.8, "temp": 25.0,
               "cells": [LATCH, GATE], "options": {"method": "gear", "reltol": 1e-4}, "sample": None,
               "block": None, "leave_out": {}},
    "flags": [],
    "simulator_options": {"search": {"reltol": 1e-4, "maxstep": 2e-11}, "delay": {"reltol": 1e-4, "maxstep": 5e-12}},
    "kit_root": "/kit",
    "files": {"/kit/models.spice": "1" * 64, "/kit/cells.spice": "2" * 64, "/kit/tt.lib": "3" * 64},
    "netlists": {LATCH: "4" * 64, GATE: "5" * 64},
    "ngspice": "45",
    "source": "6" * 64,
    "writer": "7" * 64,
}

DELAY = (LATCH, "Q", "D", "combinational", None, "cell_rise")
SLEW = (LATCH, "Q", "D", "combinational", None, "rise_transition")
SETUP = (LATCH, "D", "GATE_N", "setup_rising", None, "rise_constraint")
PULSE = (LATCH, "GATE_N", "GATE_N", "min_pulse_width", None, "fall_constraint")
CAPACITANCE = (LATCH, "D", "", "capacitance", None, "rise_capacitance")

SLEWS = [0.01e-9, 0.5e-9, 1.5e-9]
LOADS = [0.5e-15, 10e-15]


def _side(tables, manifest=None, failed=None, kind="run"):
    return diff.Side("A", kind, copy.deepcopy(manifest or MANIFEST), tables, failed or {})


def _one(key, value):
    """A table whose every entry is value, in the units of its class."""
    if key[3] == "capacitance":
        return (None, None, value * FF)
    if key[3] == "min_pulse_width":
        return (SLEWS, None, [value * PS] * 3)
    second = LOADS if key[5].startswith(("cell", "rise_tr", "fall_tr")) else SLEWS
    return (SLEWS, second, [[value * PS] * len(second) for _ in SLEWS])


def _found(a, b):
    groups, counts, _ = diff.lines(a, b, diff.load_tolerances())
    return diff.printed(groups), counts


# -----------------------------------------------------------------------------
# Tolerances
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("key, value, inside, past", [
    (DELAY, 50.0, 0.499, 0.501),          # 0.5 ps floor
    (DELAY, 400.0, 1.999, 2.001),         # 0.5% of 400 ps
    (SLEW, 20.0, 0.499, 0.501),
    (SLEW, 1000.0, 4.99, 5.01),
    (SETUP, 150.0, 0.999, 1.001),         # 1 ps, whatever the size
    (SETUP, -900.0, 0.999, 1.001),
    (PULSE, 300.0, 0.999, 1.001),
    (CAPACITANCE, 0.1, 0.00099, 0.00101),  # 0.001 fF floor
    (CAPACITANCE, 2.0, 0.00999, 0.01001),  # 0.5% of 2 fF
])
def test_shift_just_inside_and_just_past_each_tolerance(key, value, inside, past):
    for shift, printed in ((inside, False), (past, True), (-inside, False), (-past, True)):
        # The relative part is taken of the larger value, which is value itself here
        start = value - shift if shift > 0 else value
        a = _side({key: _one(key, start)})
        b = _side({key: _one(key, start + shift)})
        found, counts = _found(a, b)
        assert bool(found) == printed, (key, shift)
        assert counts["out_of_tolerance"] == (counts["entries"] if printed else 0)


def test_tolerance_file_values():
    tolerances = diff.load_tolerances()
    assert tolerances["delay"] == (0.5 * PS, 0.005, 2.0 * PS, 0.05)
    assert tolerances["slew"] == (0.5 * PS, 0.005, 2.0 * PS, 0.05)
    assert tolerances["constraint"] == (1.0 * PS, 0.0, 2.0 * PS, 0.0)
    assert tolerances["pulse_width"] == (1.0 * PS, 0.0, 2.0 * PS, 0.0)
    assert tolerances["capacitance"] == (0.001 * FF, 0.005, 0.0, 0.0)


@pytest.mark.parametrize("edit, words", [
    (lambda t: t.replace("[pulse_width]", "[pulse]"), "unknown arc classes"),
    (lambda t: t.replace("between_relative    = 0.05\n\n[slew]", "\n[slew]"), "must give absolute_ps"),
    (lambda t: t.replace("absolute_ff = 0.001", "absolute_ps = 0.001"), "must give absolute_ff"),
    (lambda t: t.replace("absolute_ps         = 1.0\nrelative            = 0.0\nbetween_absolute_ps = 2.0\n"
                         "between_relative    = 0.0\n\n[pulse_width]",
                         "absolute_ps         = -1.0\nrelative            = 0.0\nbetween_absolute_ps = 2.0\n"
                         "between_relative    = 0.0\n\n[pulse_width]"), "at least 0"),
    (lambda t: t.replace("absolute_ps         = 1.0\nrelative            = 0.0\nbetween_absolute_ps = 2.0\n"
                         "between_relative    = 0.0\n\n[pulse_width]",
                         "absolute_ps         = 0.0\nrelative            = 0.0\nbetween_absolute_ps = 2.0\n"
                         "between_relative    = 0.0\n\n[pulse_width]"), "no shift at all"),
    (lambda t: t.replace("between_absolute_ps = 2.0\nbetween_relative    = 0.0\n\n[pulse_width]",
                         'between_absolute_ps = "2"\nbetween_relative    = 0.0\n\n[pulse_width]'), "at least 0"),
    (lambda t: t + "\n[sigma]\nrelative = 0.1\n", "unknown arc classes"),
    (lambda t: t.replace("[delay]", "[delay"), "not valid TOML"),
])
def test_garbled_tolerance_file_fails(tmp_path, edit, words):
    path = tmp_path / "tolerances.toml"
    path.write_text(edit(diff.TOLERANCES.read_text()))
    with pytest.raises(diff.DiffError, match=words):
        diff.load_tolerances(path)


def test_missing_tolerance_file_fails(tmp_path):
    with pytest.raises(diff.DiffError, match="no such tolerance file"):
        diff.load_tolerances(tmp_path / "none.toml")


# -----------------------------------------------------------------------------
# Arcs and points held by one run
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["A", "B"])
def test_arc_on_one_side_only_is_printed(order):
    held = _side({DELAY: _one(DELAY, 100.0), SETUP: _one(SETUP, 50.0)})
    short = _side({DELAY: _one(DELAY, 100.0)})
    a, b = (held, short) if order == "A" else (short, held)
    found, counts = _found(a, b)
    other = "B" if order == "A" else "A"
    assert counts["missing"] == 1
    assert found == [f"CAUSES {LATCH}: no manifest field differs",
                     f"MISSING {LATCH} D GATE_N setup_rising rise_constraint: in {order}, not in {other} (not written)"]


def test_missing_arc_names_the_failure_of_its_run():
    failed = {LATCH: [{"task": "D_setup_rise", "point": [3, 4], "reason": "search failed code=2"}]}
    a = _side({DELAY: _one(DELAY, 100.0), SETUP: _one(SETUP, 50.0)})
    b = _side({DELAY: _one(DELAY, 100.0)}, failed=failed)
    found, _ = _found(a, b)
    assert found[1].endswith("(failed: D_setup_rise [3, 4] search failed code=2)")


def test_missing_cell_is_named():
    manifest = copy.deepcopy(MANIFEST)
    manifest["config"]["cells"] = [GATE]
    found, _ = _found(_side({SETUP: _one(SETUP, 50.0)}), _side({}, manifest))
    assert found[1].endswith("(not among its cells)")


def test_point_held_by_one_run_is_compared_with_the_other_interpolated():
    # B holds an extra related slew of 1.0 ns between A's 0.5 and 1.5 ns
    a_values = [[10.0, 20.0, 30.0], [40.0, 60.0, 90.0], [100.0, 130.0, 170.0]]
    a = _side({SETUP: (SLEWS, SLEWS, [[v * PS for v in row] for row in a_values])})
    b_slews = [0.01e-9, 0.5e-9, 1.0e-9, 1.5e-9]
    b_values = a_values[:2] + [[70.5, 95.0, 133.5]] + a_values[2:]
    b = _side({SETUP: (b_slews, SLEWS, [[v * PS for v in row] for row in b_values])})
    shifts, missing, uncovered, _ = diff.compare(a, b, diff.load_tolerances())
    assert not missing and not uncovered
    extra = [s for s in shifts if s.interpolated]
    assert len(extra) == 3 and all(s.interpolated == "A" for s in extra)

    # Halfway between rows 1 and 2 of A: 70, 95 and 130 ps
    by_column = {round(s.point[1] * 1e12): s for s in extra}
    assert math.isclose(by_column[10].a, 70.0 * PS)
    assert math.isclose(by_column[500].a, 95.0 * PS)
    assert math.isclose(by_column[1500].a, 130.0 * PS)
    assert math.isclose(by_column[1500].shift, 3.5 * PS)

    # The bilinear value may be off by the 2 ps bound between points, so 0.5 ps and 3 ps would pass
    assert [round(s.tolerance / PS, 6) for s in extra] == [3.0, 3.0, 3.0]
    found, _ = _found(a, b)
    assert found == [f"CAUSES {LATCH}: no manifest field differs",
                     f"SHIFT {LATCH} D GATE_N setup_rising rise_constraint at related slew 1.0000 ns, constrained "
                     f"slew 1.5000 ns: A 130.000 ps (interpolated), B 133.500 ps, shift +3.500 ps out of tolerance "
                     f"3.000 ps"]


@pytest.mark.parametrize("steps, printed", [(3, False), (4, False), (5, True)])
def test_constraint_steps_of_a_quarter_picosecond_at_the_tolerance(steps, printed):
    # 25.25 to 26.25 ps is 9.999999999999965e-13 s in floating point, 27.75 to 28.75 ps 1.0000000000000002e-12 s
    for start in (25.25, 27.75):
        for a_value, b_value in ((start, start + steps * 0.25), (start + steps * 0.25, start)):
            found, _ = _found(_side({SETUP: _one(SETUP, a_value)}), _side({SETUP: _one(SETUP, b_value)}))
            assert bool(found) == printed, (start, steps, a_value, b_value)


def test_interpolation_off_the_grid_in_both_axes_and_in_the_last_interval():
    # Corners all differ; the point lies in the last interval of both axes
    index_1, index_2 = [1.0, 2.0, 4.0], [10.0, 20.0, 40.0]
    values = [[1.0, 2.0, 5.0], [3.0, 7.0, 11.0], [13.0, 17.0, 29.0]]
    value, interpolated = diff._value_at((index_1, index_2, values), (3.0, 25.0))
    # Between rows 2 and 4 at one half, between columns 20 and 40 at one quarter
    low = 7.0 + 0.25 * (11.0 - 7.0)
    high = 17.0 + 0.25 * (29.0 - 17.0)
    assert interpolated and math.isclose(value, 0.5 * (low + high))
    assert diff._value_at((index_1, index_2, values), (4.0, 40.0)) == (29.0, False)
    assert diff._value_at((index_1, index_2, values), (4.5, 30.0)) == (None, False)
    assert diff._value_at((index_1, None, [1.0, 3.0, 13.0]), (3.0,)) == (8.0, True)


def test_point_outside_the_other_grid_is_printed():
    a = _side({SETUP: _one(SETUP, 50.0)})
    wide = [0.01e-9, 0.5e-9, 1.5e-9, 2.0e-9]
    b = _side({SETUP: (wide, SLEWS, [[50.0 * PS] * 3 for _ in wide])})
    found, counts = _found(a, b)
    assert counts["uncovered"] == 3
    assert found[1] == (f"UNCOVERED {LATCH} D GATE_N setup_rising rise_constraint at related slew 2.0000 ns, "
                        f"constrained slew 0.0100 ns: a point of B outside the grid of A")


def test_sample_leaves_other_arcs_out_and_block_other_points():
    manifest = copy.deepcopy(MANIFEST)
    manifest["config"]["sample"] = {LATCH: ["D_setup_rise"]}
    manifest["config"]["block"] = {LATCH: {"D_setup_rise": {"rows": [1, 1], "columns": [2, 2]}}}
    a = _side({DELAY: _one(DELAY, 100.0), SETUP: _one(SETUP, 50.0), PULSE: _one(PULSE, 300.0)})
    b = _side({SETUP: ([0.5e-9], [1.5e-9], [[52.0 * PS]])}, manifest)
    found, counts = _found(a, b)
    assert counts["outside_sample"] == 2 and counts["uncovered"] == 0 and counts["entries"] == 1
    assert len(found) == 2 and "at related slew 0.5000 ns, constrained slew 1.5000 ns: A 50.000 ps, B 52.000 ps" \
        in found[1]

    # An arc of the sample that B lacks is still missing
    found, counts = _found(a, _side({}, manifest))
    assert counts["missing"] == 1 and found[1].startswith("MISSING")


def test_sample_run_leaves_out_other_cells_and_tables():
    # A fault build of two latch tables against the whole committed library
    manifest = copy.deepcopy(MANIFEST)
    manifest["config"]["sample"] = {LATCH: ["D_Q_combinational", "D_setup_rise"]}
    gate_setup = (GATE, "GATE", "CLK", "setup_rising", None, "rise_constraint")
    setup_fall = SETUP[:5] + ("fall_constraint",)
    whole = {DELAY: _one(DELAY, 100.0), SETUP: _one(SETUP, 50.0), setup_fall: _one(setup_fall, 60.0),
             CAPACITANCE: _one(CAPACITANCE, 1.7), gate_setup: _one(gate_setup, 80.0)}
    found, counts = _found(_side(whole), _side({DELAY: _one(DELAY, 100.0), SETUP: _one(SETUP, 50.0)}, manifest))
    assert found == [] and counts["outside_sample"] == 3 and counts["entries"] == 6 + 9


def test_left_out_table_is_dropped_from_its_run_and_named(tmp_path):
    folder = _copy(tmp_path)
    manifest = json.loads((folder / "manifest.json").read_text())
    manifest["config"]["leave_out"] = {f"{LATCH}/GATE_N/min_pulse_width/fall_constraint": "2.8 ps off"}
    (folder / "manifest.json").write_text(json.dumps(manifest))
    side = diff.load_side(folder)
    assert PULSE not in side.tables and side.left_out == {PULSE: "2.8 ps off"}

    found, _ = _found(diff.load_side(CASES / "a"), side)
    assert found == [f"CAUSES {LATCH}: no manifest field differs",
                     f"MISSING {LATCH} GATE_N GATE_N min_pulse_width fall_constraint: in A, not in B "
                     f"(left out by its configuration: 2.8 ps off)"]

    # b lacks it too, so nothing is missing on either side
    found, _ = _found(side, diff.load_side(CASES / "b"))
    assert not any("min_pulse_width" in line for line in found)


@pytest.mark.parametrize("when, other", [("D&!SCE", "!D&!SCE"), ("!D&!SCE", "D&!SCE")])
def test_left_out_conditional_arc_is_dropped_alone(when, other):
    flop = "sky130_fd_sc_hd__sedfxtp_4"
    named = (flop, "DE", "CLK", "setup_rising", when, "rise_constraint")
    kept = (flop, "DE", "CLK", "setup_rising", other, "rise_constraint")
    tables = {named: _one(named, 50.0), kept: _one(kept, 60.0)}
    dropped = diff._drop_left_out(tables, {f"{flop}/DE/setup_rising/{when}/rise_constraint": "5.5 ps off"})
    assert dropped == {named: "5.5 ps off"} and list(tables) == [kept]


def test_table_without_a_class_fails():
    key = (LATCH, "Q", "D", "combinational", None, "ocv_sigma_cell_rise")
    with pytest.raises(diff.DiffError, match="no tolerance class"):
        _found(_side({key: _one(DELAY, 1.0)}), _side({key: _one(DELAY, 1.0)}))


# -----------------------------------------------------------------------------
# Causes
# -----------------------------------------------------------------------------

def _changed(edit):
    manifest = copy.deepcopy(MANIFEST)
    edit(manifest)
    return manifest


@pytest.mark.parametrize("edit, expected", [
    (lambda m: m["config"].update(corner="ss"), ["corner tt -> ss"]),
    (lambda m: m["config"].update(vdd=1.6), ["supply 1.8 V -> 1.6 V"]),
    (lambda m: m["config"].update(temp=100.0), ["temperature 25 C -> 100 C"]),
    (lambda m: m["config"].update(temp=150.0),
     ["temperature 25 C -> 150 C", "model extrapolation in B (temperature outside -40 to 125 C)"]),
    (lambda m: m["simulator_options"]["search"].update(reltol=1e-3),
     ["option reltol 0.0001 -> 0.001 (search decks)"]),
    (lambda m: [m["simulator_options"][k].update(reltol=1e-3) for k in ("search", "delay")],
     ["option reltol 0.0001 -> 0.001 (delay, search decks)"]),
    (lambda m: m["simulator_options"]["delay"].update(trtol=7), ["option trtol None -> 7 (delay decks)"]),
    (lambda m: m["files"].update({"/kit/tt.lib": "8" * 64}), ["kit file tt.lib hash 333333333333 -> 888888888888"]),
    (lambda m: m["files"].update({"/kit/ss.lib": m["files"].pop("/kit/tt.lib")}),
     ["kit file tt.lib only in A", "kit file ss.lib only in B"]),
    (lambda m: m["netlists"].update({LATCH: "9" * 64}), ["netlist of sky130_fd_sc_hd__dlxtn_1 444444444444 -> 999999999999"]),
    (lambda m: m["netlists"].update({GATE: "9" * 64}), []),
    (lambda m: m.update(source="a" * 64), ["bench source 666666666666 -> aaaaaaaaaaaa"]),
    (lambda m: m.update(writer="b" * 64), ["writer source 777777777777 -> bbbbbbbbbbbb"]),
    (lambda m: m.update(ngspice="46"), ["ngspice 45 -> 46"]),
])
def test_causes_name_exactly_the_fields_that_differ(edit, expected):
    assert diff.causes(MANIFEST, _changed(edit), LATCH) == expected


def test_header_is_named_where_both_blocks_hold_its_digest():
    first = _changed(lambda m: m.update(header="c" * 64))
    second = _changed(lambda m: m.update(header="d" * 64))
    assert diff.causes(first, second, LATCH) == ["header cccccccccccc -> dddddddddddd"]
    assert diff.causes(second, first, LATCH) == ["header dddddddddddd -> cccccccccccc"]
    assert diff.causes(first, first, LATCH) == []

    # A manifest of one run for all its cells holds none
    assert diff.causes(MANIFEST, second, LATCH) == [] and diff.causes(second, MANIFEST, LATCH) == []


def test_many_files_held_by_one_manifest_are_counted_and_changed_ones_named():
    # A manifest of every model include against one of the three kit files alone
    walked = _changed(lambda m: m["files"].update({f"/kit/include_{n:03d}.spice": "a" * 64 for n in range(117)}))
    walked["files"]["/kit/tt.lib"] = "8" * 64
    assert diff.causes(MANIFEST, walked, LATCH) == [
        "117 kit files only in B, the first include_000.spice",
        "kit file tt.lib hash 333333333333 -> 888888888888"]
    assert diff.causes(walked, MANIFEST, LATCH)[0] == "117 kit files only in A, the first include_000.spice"


def test_kit_files_are_paired_below_each_kit_root():
    # The same kit in another folder, keyed below its root or by absolute path, and one file edited
    moved = _changed(lambda m: m.update(kit_root="/new/kit", files={
        "models.spice": "1" * 64, "/new/kit/cells.spice": "2" * 64, "tt.lib": "8" * 64}))
    assert diff.causes(MANIFEST, moved, LATCH) == ["kit root /kit -> /new/kit",
                                                   "kit file tt.lib hash 333333333333 -> 888888888888"]
    assert diff.causes(moved, MANIFEST, LATCH) == ["kit root /new/kit -> /kit",
                                                   "kit file tt.lib hash 888888888888 -> 333333333333"]
    assert diff.causes(moved, moved, LATCH) == []


def test_manifest_without_include_tree_is_named_once_with_the_files_both_hold():
    # Written before kit files were keyed below the kit root: three absolute paths and no root
    old = _changed(lambda m: (m.pop("kit_root"), m.update(source="c" * 64)))
    walked = _changed(lambda m: (m["files"].update({f"/kit/include_{n:03d}.spice": "a" * 64 for n in range(117)}),
                                 m["files"].update({"/kit/tt.lib": "8" * 64})))
    note = ("the manifest of A (bench source cccccccccccc) holds no include tree as ngspice reads it, so only "
            "the kit files that both hold are compared")
    assert diff.causes(old, walked, LATCH) == [note, "kit file tt.lib hash 333333333333 -> 888888888888",
                                               "bench source cccccccccccc -> 666666666666"]
    assert diff.causes(walked, old, LATCH)[0] == note.replace("of A", "of B")
    assert diff.causes(old, old, LATCH) == [note, note.replace("of A", "of B")]
    assert diff.repeated(_side({}, old), _side({}, walked)) == ["kit file tt.lib hash 333333333333 -> 888888888888"]
    walked["files"]["/kit/tt.lib"] = "3" * 64
    assert diff.repeated(_side({}, old), _side({}, walked)) == []


def test_extrapolation_is_named_for_each_run_outside_the_range():
    hot = _changed(lambda m: m["config"].update(temp=150.0))
    hotter = _changed(lambda m: m["config"].update(temp=160.0))
    assert diff.causes(hot, hotter, LATCH) == ["temperature 150 C -> 160 C",
                                               "model extrapolation in A and B (temperature outside -40 to 125 C)"]
    assert diff.causes(hot, MANIFEST, LATCH)[1] == "model extrapolation in A (temperature outside -40 to 125 C)"
    assert diff.causes(hot, hot, LATCH) == ["model extrapolation in A and B (temperature outside -40 to 125 C)"]
    edge = _changed(lambda m: m["config"].update(temp=125.0))
    cold = _changed(lambda m: m["config"].update(temp=-40.0))
    assert diff.causes(edge, cold, LATCH) == ["temperature 125 C -> -40 C"]


def test_causes_are_printed_once_ahead_of_the_shifts_they_explain():
    manifest = _changed(lambda m: (m["netlists"].update({LATCH: "9" * 64}), m.update(source="a" * 64)))
    found, _ = _found(_side({DELAY: _one(DELAY, 100.0)}), _side({DELAY: _one(DELAY, 103.0)}, manifest))
    assert found[0] == (f"CAUSES {LATCH}: netlist of sky130_fd_sc_hd__dlxtn_1 444444444444 -> 999999999999, "
                        f"bench source 666666666666 -> aaaaaaaaaaaa")
    assert len(found) == 7
    assert all(line.startswith(f"SHIFT {LATCH} Q D combinational cell_rise at input slew ") for line in found[1:])
    assert not any("netlist" in line or "bench source" in line for line in found[1:])


def test_causes_head_each_run_of_cells_that_share_them():
    flop = "sky130_fd_sc_hd__sedfxtp_4"
    gate_delay = (GATE, "GCLK", "CLK", "combinational", None, "cell_rise")
    flop_delay = (flop, "Q", "CLK", "rising_edge", None, "cell_rise")
    a = _side({DELAY: _one(DELAY, 100.0), SETUP: _one(SETUP, 50.0), gate_delay: _one(gate_delay, 200.0),
               flop_delay: _one(flop_delay, 300.0)})
    moved = {DELAY: _one(DELAY, 103.0), gate_delay: _one(gate_delay, 210.0), flop_delay: _one(flop_delay, 310.0)}

    # All three cells share their causes, so one heading names them all
    found, _ = _found(a, _side(moved, _changed(lambda m: m.update(source="a" * 64))))
    assert [line for line in found if not line.startswith("SHIFT ")] == [
        f"CAUSES {LATCH}, {GATE}, {flop}: bench source 666666666666 -> aaaaaaaaaaaa",
        f"MISSING {LATCH} D GATE_N setup_rising rise_constraint: in A, not in B (not written)"]
    assert [line.split()[1] for line in found[1:]] == [LATCH] * 7 + [GATE] * 6 + [flop] * 6
    assert found[7].startswith("MISSING")

    # The gate's own netlist changed, so its lines get a heading of their own between the others
    found, _ = _found(a, _side(moved, _changed(lambda m: (m.update(source="a" * 64),
                                                         m["netlists"].update({GATE: "9" * 64})))))
    assert [line for line in found if line.startswith("CAUSES ")] == [
        f"CAUSES {LATCH}: bench source 666666666666 -> aaaaaaaaaaaa",
        f"CAUSES {GATE}: netlist of {GATE} 555555555555 -> 999999999999, bench source 666666666666 -> aaaaaaaaaaaa",
        f"CAUSES {flop}: bench source 666666666666 -> aaaaaaaaaaaa"]
    assert [found.index(line) for line in found if line.startswith("CAUSES ")] == [0, 8, 15]


@pytest.mark.parametrize("key, index_1, index_2, point", [
    (DELAY, SLEWS, LOADS, "at input slew 1.5000 ns, load 0.00050 pF"),
    (SLEW, SLEWS, LOADS, "at input slew 1.5000 ns, load 0.00050 pF"),
    (DELAY, SLEWS, None, "at input slew 1.5000 ns"),
    (SETUP, SLEWS, [0.02e-9, 0.6e-9], "at related slew 1.5000 ns, constrained slew 0.0200 ns"),
    ((LATCH, "D", "GATE_N", "hold_rising", None, "fall_constraint"), SLEWS, [0.02e-9, 0.6e-9],
     "at related slew 1.5000 ns, constrained slew 0.0200 ns"),
    (PULSE, SLEWS, None, "at slew 1.5000 ns"),
])
def test_point_names_its_axes(key, index_1, index_2, point):
    # Only the entry at the last index_1 value and the first index_2 value moves
    def table(moved):
        if index_2 is None:
            return (index_1, None, [100.0 * PS, 100.0 * PS, moved * PS])
        rows = [[100.0 * PS] * len(index_2) for _ in index_1]
        rows[-1][0] = moved * PS
        return (index_1, index_2, rows)

    found, _ = _found(_side({key: table(100.0)}), _side({key: table(110.0)}))
    assert len(found) == 2
    assert f" {key[5]} {point}: A 100.000 ps, B 110.000 ps, shift +10.000 ps out of tolerance" in found[1]


def test_arc_names_its_condition_only_when_it_has_one():
    gate_delay = (GATE, "GCLK", "CLK", "combinational", None, "cell_rise")
    gated = (GATE, "GCLK", "CLK", "combinational", "!SCE", "cell_rise")
    found, _ = _found(_side({gate_delay: _one(gate_delay, 100.0), gated: _one(gated, 100.0)}),
                      _side({gate_delay: _one(gate_delay, 103.0), gated: _one(gated, 103.0)}))
    assert sum(line.startswith(f"SHIFT {GATE} GCLK CLK combinational cell_rise at ") for line in found) == 6
    assert sum(line.startswith(f"SHIFT {GATE} GCLK CLK combinational when !SCE cell_rise at ") for line in found) == 6
    assert not any("when -" in line for line in found)
    assert found[0] == f"CAUSES {GATE}: no manifest field differs"


# -----------------------------------------------------------------------------
# Hand-made pair of run folders
# -----------------------------------------------------------------------------

def test_hand_made_pair_prints_the_expected_lines(capsys):
    code = cli.main(["diff", str(CASES / "a"), str(CASES / "b")])
    out, err = capsys.readouterr()
    expected = (CASES / "expected.txt").read_text()
    assert out.splitlines()[:-1] == expected.splitlines()
    assert out.splitlines()[-1] == (f"diff: A {CASES / 'a'}, B {CASES / 'b'}: 16 entries compared, 3 shifted past "
                                    f"their tolerance, 2 arcs missing from one side, 0 points outside the other "
                                    f"grid, 0 arcs outside the sample of one run")
    assert code == 1 and err == ""


def test_run_against_itself_prints_nothing(capsys):
    assert cli.main(["diff", str(CASES / "a"), str(CASES / "a")]) == 0
    out, err = capsys.readouterr()
    assert err == "" and len(out.splitlines()) == 1
    assert out.startswith("diff: ") and "0 shifted past their tolerance, 0 arcs missing" in out


# -----------------------------------------------------------------------------
# Garbled or missing input
# -----------------------------------------------------------------------------

def _copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "a", folder)
    return folder


@pytest.mark.parametrize("damage, words", [
    (lambda f: shutil.rmtree(f), "no such run folder or library"),
    (lambda f: (f / "results.json").unlink(), "results.json: missing"),
    (lambda f: (f / "manifest.json").unlink(), "manifest.json: missing"),
    (lambda f: (f / "results.json").write_text('{"cell": '), "not JSON"),
    (lambda f: (f / "manifest.json").write_text("[]"), "no configuration"),
    (lambda f: (f / "results.json").write_text("{}"), "holds no cells"),
    (lambda f: (f / "results.json").write_text(json.dumps({LATCH: {"timing": []}})), "needs timing"),
    (lambda f: (f / "results.json").write_text((f / "results.json").read_text().replace('"pin"', '"pins"', 1)),
     "lacks pin"),
    (lambda f: (f / "results.json").write_text((f / "results.json").read_text().replace("1.1e-10", '"x"', 1)),
     "finite numbers"),
    (lambda f: (f / "manifest.json").write_text((f / "manifest.json").read_text().replace('"netlists"', '"nets"')),
     "no netlists"),
    (lambda f: (f / "results.json").write_text((f / "results.json").read_text().replace(
        '"index_2": [\n     5e-16,\n     1e-14\n    ]', '"index_2": [\n     5e-16\n    ]', 1)), "do not fill 2 by 1"),
    (lambda f: (f / "results.json").write_text((f / "results.json").read_text().replace(
        '"fall_constraint": [\n      2e-10,\n      3e-10\n     ]', '"fall_constraint": [\n      2e-10\n     ]', 1)),
     "1 values for 2 index values"),
    (lambda f: (f / "results.json").write_text((f / "results.json").read_text().replace('"failed": []', '"failed": [3]')),
     "list of failed points"),
])
def test_garbled_run_folder_fails(tmp_path, capsys, damage, words):
    folder = _copy(tmp_path)
    damage(folder)
    assert cli.main(["diff", str(folder), str(CASES / "b")]) == 2
    assert words in capsys.readouterr().err


def test_library_without_a_manifest_fails(tmp_path):
    library = tmp_path / "old.lib"
    library.write_text("/*\n Generated by hand\n*/\n\nlibrary (old) {\n}\n")
    with pytest.raises(diff.DiffError, match="carries no manifest"):
        diff.load_side(library)


def test_library_with_a_garbled_manifest_fails(tmp_path):
    library = tmp_path / "bad.lib"
    library.write_text('/*\n Manifest: {"config": \n*/\n\nlibrary (bad) {\n}\n')
    with pytest.raises(diff.DiffError, match="not JSON"):
        diff.load_side(library)


# -----------------------------------------------------------------------------
# Shape of every field the diff reads
# -----------------------------------------------------------------------------

def _edited(tmp_path, name, edit):
    """Run a with one of its JSON files edited."""
    folder = _copy(tmp_path)
    data = json.loads((folder / name).read_text())
    edit(data)
    (folder / name).write_text(json.dumps(data, indent=1))
    return folder


def _refused(capsys, arguments, where, name):
    """Exit 2 with one line on standard error naming the file and the field."""
    assert cli.main(arguments) == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert err.count("\n") == 1 and err.startswith(f"vodrift: {where}: ") and name in err, err


def _commands(folder):
    return {"diff": ["diff", str(folder), str(CASES / "b")], "spread": ["spread", str(CASES / "a"), str(folder)]}


@pytest.mark.parametrize("command", ["diff", "spread"])
@pytest.mark.parametrize("edit, name", [
    (lambda m: m["config"].update(name=5), "config.name"),
    (lambda m: m["config"].update(kit=["sky130A"]), "config.kit"),
    (lambda m: m["config"].update(corner=None), "config.corner"),
    (lambda m: m["config"].update(vdd="1.8"), "config.vdd"),
    (lambda m: m["config"].update(temp="25 C"), "config.temp"),
    (lambda m: m["config"].update(temp=math.nan), "config.temp"),
    (lambda m: m["config"].pop("temp"), "config.temp"),
    (lambda m: m["config"].update(cells=LATCH), "config.cells"),
    (lambda m: m["config"].update(cells=[]), "config.cells"),
    (lambda m: m["config"].update(options="gear"), "config.options"),
    (lambda m: m["config"].update(sample="all"), "config.sample"),
    (lambda m: m["config"].update(sample={LATCH: "D_setup_rise"}), "config.sample"),
    (lambda m: m["config"].update(block=["D_setup_rise"]), "config.block"),
    (lambda m: m["config"].update(leave_out=[f"{LATCH}/GATE_N/min_pulse_width/fall_constraint"]),
     "config.leave_out"),
    (lambda m: m.update(simulator_options="gear"), "simulator_options"),
    (lambda m: m["simulator_options"].update(delay=None), "simulator_options"),
    (lambda m: m.update(netlists=None), "netlists"),
    (lambda m: m.update(files=sorted(m["files"])), "files"),
    (lambda m: m["files"].update({"/kit/tt.lib": "3" * 63}), "files"),
    (lambda m: m["files"].update({"/kit/tt.lib": "3" * 65}), "files"),
    (lambda m: m.update(source="6" * 12), "source"),
    (lambda m: m.update(writer=7), "writer"),
    (lambda m: m.update(ngspice=45), "ngspice"),
    (lambda m: m.update(flags="none"), "flags"),
])
def test_manifest_field_of_the_wrong_shape_fails(tmp_path, capsys, command, edit, name):
    folder = _edited(tmp_path, "manifest.json", edit)
    _refused(capsys, _commands(folder)[command], folder / "manifest.json", name)


@pytest.mark.parametrize("command", ["diff", "spread"])
@pytest.mark.parametrize("edit, name", [
    (lambda r: r[LATCH].update(timing=None), f"{LATCH}.timing"),
    (lambda r: r[LATCH]["timing"][0].update(pin=3), f"{LATCH}.timing[0].pin"),
    (lambda r: r[LATCH]["timing"][1].update(when=True), f"{LATCH}.timing[1].when"),
    (lambda r: r[LATCH]["timing"][0]["index_1"].reverse(), f"{LATCH}.timing[0].index_1"),
    (lambda r: r[LATCH]["timing"][1]["index_2"].reverse(), f"{LATCH}.timing[1].index_2"),
    (lambda r: r[LATCH]["timing"][2].update(index_1=[1e-11, 1e-11]), f"{LATCH}.timing[2].index_1"),
    (lambda r: r[LATCH]["timing"][0].update(index_1="slews"), f"{LATCH}.timing[0].index_1"),
    (lambda r: r[LATCH]["timing"][0].update(tables=[]), f"{LATCH}.timing[0].tables"),
    (lambda r: r[LATCH]["timing"][0]["tables"].update(cell_rise=1e-10), f"{LATCH}.timing[0].tables.cell_rise"),
    (lambda r: r[LATCH].update(capacitance=[1.7e-15]), f"{LATCH}.capacitance"),
    (lambda r: r[LATCH]["capacitance"]["D"].update(rise="1.7 fF"), f"{LATCH}.capacitance.D.rise"),
    (lambda r: r[LATCH].update(failed=[{"task": "D_setup_rise", "point": [0, 0]}]), f"{LATCH}.failed"),
])
def test_results_field_of_the_wrong_shape_fails(tmp_path, capsys, command, edit, name):
    folder = _edited(tmp_path, "results.json", edit)
    _refused(capsys, _commands(folder)[command], folder / "results.json", name)


def test_index_must_increase_strictly():
    assert diff._axis([1.0, math.nextafter(1.0, 2.0)], "x", "index_1") == [1.0, math.nextafter(1.0, 2.0)]
    for axis in ([1.0, 1.0], [2.0, 1.0], [1.0, 3.0, 2.0]):
        with pytest.raises(diff.DiffError, match="index_1 must increase strictly"):
            diff._axis(axis, "x", "index_1")


def test_manifest_fields_the_diff_does_not_read_pass(tmp_path, capsys):
    # Kit files keyed below the kit root, with the root given once
    def edit(manifest):
        manifest["files"] = {f"libs.tech/{path.rsplit('/', 1)[1]}": digest
                             for path, digest in manifest["files"].items()}
        manifest.update(kit_root="/opt/pdk/sky130A", header_sources={"slew": "library"})

    folder = _edited(tmp_path, "manifest.json", edit)
    assert cli.main(["diff", str(folder), str(folder)]) == 0
    assert cli.main(["spread", str(folder), str(folder)]) == 0
    assert "vodrift:" not in capsys.readouterr().err


def _stamped(text):
    """Library text stamped again, as the writer would have stamped the edit."""
    end = text.index("*/\n")
    body = text[end + 3:]
    body = body[1:] if body.startswith("\n") else body
    digest = hashlib.sha256(body.encode()).hexdigest()
    return STAMP_PATTERN.sub(f" {STAMP_PREFIX}{digest} of every line after this comment", text, count=1)


def _first_delay():
    """The sample library's text before and after the first value of its first cell_rise table."""
    text = SAMPLE.read_text()
    match = re.search(r'cell_rise \(\S+\) \{[^}]*?values \("([-0-9.]+)', text)
    assert match, f"{SAMPLE} holds no cell_rise table"
    return text[:match.start(1)], match.group(1), text[match.end(1):]


def _later(picoseconds):
    """The first delay of the sample library moved later, in the library's nanoseconds."""
    return f"{float(_first_delay()[1]) + picoseconds * 1e-3:.10f}"


def _sample_with(tmp_path, head_edit=lambda head: head, value=None, stamp=True):
    head, first, tail = _first_delay()
    text = head_edit(head) + (first if value is None else value) + tail
    library = tmp_path / SAMPLE.name
    library.write_text(_stamped(text) if stamp else text)
    return library


@pytest.mark.parametrize("order", ["A", "B"])
@pytest.mark.parametrize("head_edit, value, words", [
    (lambda head: "0.0230506000, 0.0100000000".join(head.rsplit("0.0100000000, 0.0230506000", 1)), None,
     "table cell_rise index_1 must increase strictly"),
    (lambda head: head, "nan", "table cell_rise values is not a table of finite numbers"),
])
def test_library_table_of_the_wrong_shape_fails(tmp_path, capsys, order, head_edit, value, words):
    library = _sample_with(tmp_path, head_edit, value)
    sides = [str(SAMPLE_RUN), str(library)] if order == "B" else [str(library), str(SAMPLE_RUN)]
    _refused(capsys, ["diff", *sides], library, words)


@pytest.mark.parametrize("order", ["A", "B"])
def test_library_edited_after_it_was_written_fails(tmp_path, capsys, order):
    # One delay of the sample library 10 ps longer, the stamp left as the writer set it
    library = _sample_with(tmp_path, value=_later(10), stamp=False)
    sides = [str(SAMPLE_RUN), str(library)] if order == "B" else [str(library), str(SAMPLE_RUN)]
    _refused(capsys, ["diff", *sides], library, "the text after the comment differs from what the writer stamped")
    _refused(capsys, ["spread", *sides], library, "differs from what the writer stamped")

    # Without a stamp
    library.write_text(_stamped(SAMPLE.read_text()).replace(STAMP_PREFIX, "Text hash ", 1))
    _refused(capsys, ["diff", *sides], library, "no text stamp in the file comment")


def test_library_stamped_again_after_the_edit_is_diffed(tmp_path, capsys):
    library = _sample_with(tmp_path)
    assert library.read_text() == SAMPLE.read_text()
    assert cli.main(["diff", str(SAMPLE_RUN), str(library)]) == 0
    capsys.readouterr()

    library = _sample_with(tmp_path, value=_later(10))
    assert cli.main(["diff", str(SAMPLE_RUN), str(library)]) == 1
    out = capsys.readouterr().out
    assert "shift +10.000 ps out of tolerance" in out and out.count("out of tolerance") == 1


# -----------------------------------------------------------------------------
# Spread of repeated runs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0.2, 0.7), (0.7, 0.2)])
def test_spread_takes_the_largest_shift_in_either_order(order):
    first = _side({DELAY: _one(DELAY, 100.0)})
    others = [_side({DELAY: _one(DELAY, 100.0 + shift)}) for shift in order]
    figures = diff.spread([first, *others], diff.load_tolerances())
    assert math.isclose(figures["delay"]["absolute"], 0.7 * PS)
    assert math.isclose(figures["delay"]["relative"], 0.7 / 100.7)
    assert figures["delay"]["entries"] == 12 and figures["delay"]["reached"] == 6


def test_spread_needs_two_runs_of_one_configuration():
    with pytest.raises(diff.DiffError, match="at least two runs"):
        diff.spread([_side({})], diff.load_tolerances())
    other = _side({}, _changed(lambda m: m["config"].update(temp=100.0)))
    assert diff.repeated(_side({}), other) == ["temperature 25 C -> 100 C"]
    assert diff.repeated(_side({}), _side({}, _changed(lambda m: m.update(source="a" * 64)))) == []

    # A run of one cell repeats the runs of that cell, whatever the other cells' netlists
    latch_only = _changed(lambda m: (m["config"].update(cells=[LATCH]), m["netlists"].pop(GATE)))
    assert diff.repeated(_side({}), _side({}, latch_only)) == []
    gate_only = _changed(lambda m: m["config"].update(cells=[GATE]))
    assert diff.repeated(_side({}, latch_only), _side({}, gate_only)) == ["no cell in common"]


def test_spread_and_diff_name_a_run_without_include_tree_once(tmp_path, capsys):
    # A record written before kit files were keyed below the kit root, with one file fewer
    old = tmp_path / "old"
    shutil.copytree(CASES / "a", old)
    manifest = json.loads((old / "manifest.json").read_text())
    del manifest["kit_root"]
    del manifest["files"]["/kit/cells.spice"]
    (old / "manifest.json").write_text(json.dumps(manifest))
    assert cli.main(["spread", str(old), str(CASES / "a")]) == 0
    err = capsys.readouterr().err
    assert err.count("holds no include tree as ngspice reads it") == 1 and str(old) in err
    assert cli.main(["diff", str(old), str(CASES / "a")]) == 0
    assert "only in" not in capsys.readouterr().out


# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------

def test_diff_report_lists_runs_causes_and_moved_tables(tmp_path):
    a, b = diff.load_side(CASES / "a"), diff.load_side(CASES / "b")
    tolerances = diff.load_tolerances()
    found, counts, shifts = diff.lines(a, b, tolerances)
    path = tmp_path / "report.md"
    diff.write_report(path, a, b, found, counts, shifts, tolerances, "Both runs are hand-made.")
    text = path.read_text()
    for section in ("## 1. Runs", "## 2. Causes", "## 3. Shifts", "## 4. Moved arcs", "## 5. Arcs and points"):
        assert section in text
    assert "| Options | method gear, reltol 0.0001 | method gear, reltol 0.001 |" in text
    assert "option reltol 0.0001 -> 0.001 (delay, search decks)" in text
    assert "| constraint | 1 ps or 0% | 6 | 1 | +6.779 ps |" in text
    assert "| sky130_fd_sc_hd__dlxtn_1 | D to Q combinational | cell_rise | 1 of 4 | +2.000 ps | 110.000 ps | " \
           "112.000 ps |" in text
    assert "Both runs are hand-made." in text

    # The lines of arcs held by one run, under the causes printed ahead of them
    held = text.split("## 5. Arcs and points held by one run")[1]
    assert held.split("```")[1].strip().splitlines() == [
        f"CAUSES {LATCH}: option reltol 0.0001 -> 0.001 (delay, search decks), bench source 666666666666 -> "
        f"aaaaaaaaaaaa",
        f"MISSING {LATCH} D GATE_N hold_rising rise_constraint: in B, not in A (not written)",
        f"MISSING {LATCH} GATE_N GATE_N min_pulse_width fall_constraint: in A, not in B (not written)"]


def test_spread_report_and_command(tmp_path, capsys):
    report = tmp_path / "spread.md"
    assert cli.main(["spread", str(CASES / "a"), str(CASES / "a"), "--report", str(report)]) == 0
    text = report.read_text()
    assert "| delay | 4 | 0.000 ps | 0.000% | 0.5 ps or 0.5% |" in text
    assert "| pulse_width | 2 | 0.000 ps |" in text

    # b moved past its tolerances and holds other arcs, so it is no repeat of a
    assert cli.main(["spread", str(CASES / "a"), str(CASES / "b")]) == 2
    assert "no repeated run" in capsys.readouterr().err


@pytest.mark.parametrize("shifted, code", [("1.0101e-10", 1), ("1.0099e-10", 0)])
def test_spread_fails_when_a_repeat_reaches_its_tolerance(tmp_path, capsys, shifted, code):
    # The setup entry of 100 ps moves by just past 1 ps and by just inside it
    folder = _copy(tmp_path)
    results = (folder / "results.json").read_text()
    assert results.count("\n       1e-10,\n") == 1
    (folder / "results.json").write_text(results.replace("\n       1e-10,\n", f"\n       {shifted},\n"))
    assert cli.main(["spread", str(CASES / "a"), str(folder)]) == code
    out = capsys.readouterr().out
    assert ("SPREAD constraint: 1 entries" in out) == bool(code)


@pytest.mark.parametrize("order", ["A", "B"])
def test_report_lists_the_flags_of_each_run(tmp_path, order):
    flags = ["step control: the simulator options differ from those of the step study", "model extrapolation"]
    flagged = _side({DELAY: _one(DELAY, 100.0)}, _changed(lambda m: m.update(flags=flags)))
    plain = _side({DELAY: _one(DELAY, 100.0)})
    a, b = (flagged, plain) if order == "A" else (plain, flagged)
    tolerances = diff.load_tolerances()
    path = tmp_path / "report.md"
    diff.write_report(path, a, b, *diff.lines(a, b, tolerances), tolerances)
    listed = "; ".join(flags)
    row = f"| Flags | {listed} | none |" if order == "A" else f"| Flags | none | {listed} |"
    assert row in path.read_text().splitlines()


@pytest.mark.parametrize("shifts", [(2.0, -5.0), (-5.0, 2.0)])
def test_report_takes_the_largest_shift_in_either_order(tmp_path, shifts):
    # Two points of one table move by unequal amounts; the report names the larger
    values_a = [[60.0, 60.0, 60.0] for _ in SLEWS]
    values_b = [row[:] for row in values_a]
    values_b[0][0] += shifts[0]
    values_b[2][2] += shifts[1]
    a = _side({SETUP: (SLEWS, SLEWS, [[v * PS for v in row] for row in values_a])})
    b = _side({SETUP: (SLEWS, SLEWS, [[v * PS for v in row] for row in values_b])})
    tolerances = diff.load_tolerances()
    found, counts, listed = diff.lines(a, b, tolerances)
    path = tmp_path / "report.md"
    diff.write_report(path, a, b, found, counts, listed, tolerances)
    text = path.read_text()
    assert "| constraint | 1 ps or 0% | 9 | 2 | -5.000 ps | 8.33% |" in text
    assert "| rise_constraint | 2 of 9 | -5.000 ps | 60.000 ps | 55.000 ps |" in text


def test_only_a_shifted_entry_prints_the_words_of_the_faults(capsys):
    # signoff's faults check looks for these words in the whole output of a clean copy too
    assert cli.main(["diff", str(CASES / "a"), str(CASES / "a")]) == 0
    out, err = capsys.readouterr()
    assert "out of tolerance" not in out + err
    assert cli.main(["diff", str(CASES / "a"), str(CASES / "b")]) == 1
    assert "out of tolerance" in capsys.readouterr().out


@pytest.mark.parametrize("command", ["diff", "spread"])
def test_a_crash_is_no_shift(monkeypatch, capsys, command):
    # Exit 1 tells that entries moved, so an error inside the comparison must not end with it
    def broken(*arguments):
        raise KeyError("cell")
    monkeypatch.setattr(diff, "lines" if command == "diff" else "spread", broken)
    assert cli.main([command, str(CASES / "a"), str(CASES / "a")]) == 2
    assert "KeyError" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Libraries merged from one block per cell
# -----------------------------------------------------------------------------

FLOP = "sky130_fd_sc_hd__sedfxtp_4"
MODELS = "libs.tech/combined/sky130.lib.spice"
OLD_SOURCE = "45b70d8fffea"


def _delayed(entry, picoseconds):
    """A cell's results with every cell_rise and cell_fall value moved later."""
    for group in entry["timing"]:
        for table, values in group["tables"].items():
            if table.startswith("cell_"):
                group["tables"][table] = [[v + picoseconds * PS for v in row] if isinstance(row, list)
                                          else row + picoseconds * PS for row in values]


def _merged(folder, edit=None, later=None):
    """Run folder, run record and library merged from blocks cut out of the old sample record.

    edit(cell, manifest) changes the manifest of a cell's block, later
    moves the delays of the named cells by the given picoseconds.
    """
    manifest = json.loads((OLD_RECORD / "manifest.json").read_text())
    results = json.loads((OLD_RECORD / "results.json").read_text())
    config = dict(manifest["config"], block=None, path=f"configs/{manifest['config']['name']}.toml")
    adapter = kit_adapter(config["kit"])
    root = str(adapter.pdk_root())
    run_folder = folder / "run"
    for cell in config["cells"]:
        header = blocks.kit_header(config, adapter, [cell])
        own = copy.deepcopy(manifest)
        own.update(config=blocks.cell_config(config, cell), netlists={cell: manifest["netlists"][cell]},
                   kit_root=root, header=run.header_digest(header, root), cell=cell, commit="unknown", decks={},
                   windows=[], run=f"vodrift run configs/{config['name']}.toml --cell {cell}",
                   files={below_root(path, [root]): digest for path, digest in manifest["files"].items()})
        if edit:
            edit(cell, own)
        entry = copy.deepcopy(results[cell])
        if later and cell in later:
            _delayed(entry, later[cell])
        where = blocks.block_folder(run_folder, cell)
        where.mkdir(parents=True)
        (where / "manifest.json").write_text(json.dumps(own, indent=1))
        (where / "header.json").write_text(json.dumps(header, indent=1))
        (where / "results.json").write_text(json.dumps({cell: entry}, indent=1))
    library = folder / "lib" / "sky130A" / "tt_025C_1v80_sample.lib"
    blocks.merge(config, blocks.blocks_in(run_folder, config), library,
                 records=[(run.record_folder(library), True), (run_folder, False)])
    return {"run": run_folder, "record": run.record_folder(library), "library": library}


def _only(cell, change):
    return lambda name, manifest: change(manifest) if name == cell else None


@pytest.fixture(scope="module")
def merged(tmp_path_factory):
    return _merged(tmp_path_factory.mktemp("merged"))


def _copied(merged, tmp_path):
    shutil.copytree(merged["run"].parent, tmp_path / "copy")
    return {form: tmp_path / "copy" / path.relative_to(merged["run"].parent) for form, path in merged.items()}


def _json_edit(path, edit):
    data = json.loads(path.read_text())
    edit(data)
    path.write_text(json.dumps(data, indent=1))


def _comment_edit(library, edit):
    """A library with its file comment edited; the text stamp covers the lines after the comment alone."""
    text = library.read_text()
    end = text.index("*/\n")
    library.write_text("\n".join(edit(text[:end].split("\n"))) + text[end:])


def _block_line(cell):
    return f" {blocks.BLOCK_MANIFEST_PREFIX}{cell}: "


def _line_edit(library, cell, edit):
    """A library whose manifest line of one block is edited as JSON."""
    def edited(lines):
        number = next(n for n, line in enumerate(lines) if line.startswith(_block_line(cell)))
        manifest = json.loads(lines[number][len(_block_line(cell)):])
        edit(manifest)
        return lines[:number] + [_block_line(cell) + json.dumps(manifest, sort_keys=True)] + lines[number + 1:]
    _comment_edit(library, edited)


def _library_line_edit(library, edit):
    prefix = " " + blocks.LIBRARY_MANIFEST_PREFIX

    def edited(lines):
        number = next(n for n, line in enumerate(lines) if line.startswith(prefix))
        manifest = json.loads(lines[number][len(prefix):])
        edit(manifest)
        return lines[:number] + [prefix + json.dumps(manifest, sort_keys=True)] + lines[number + 1:]
    _comment_edit(library, edited)


def test_library_merged_from_blocks_diffs_clean_against_its_run_and_record(merged, capsys):
    for a, b in (("run", "library"), ("record", "library"), ("run", "record")):
        assert cli.main(["diff", str(merged[a]), str(merged[b])]) == 0, (a, b)
        out, err = capsys.readouterr()
        assert err == "" and len(out.splitlines()) == 1 and " 0 shifted past their tolerance, 0 arcs missing" in out
    side = diff.load_side(merged["library"])
    assert sorted(side.blocks) == sorted([LATCH, GATE])
    assert side.manifest_of(GATE)["netlists"] == {GATE: side.blocks[GATE]["netlists"][GATE]}


@pytest.mark.parametrize("form", ["library", "record", "run"])
@pytest.mark.parametrize("change, cause", [
    (lambda m: m.update(source="a" * 64), f"bench source {OLD_SOURCE} -> aaaaaaaaaaaa"),
    (lambda m: m.update(ngspice="46"), "ngspice 45 -> 46"),
    (lambda m: m["files"].update({MODELS: "8" * 64}), f"kit file {MODELS} hash c1c0e4950016 -> 888888888888"),
])
def test_a_field_of_one_block_is_named_for_that_cell_alone(merged, tmp_path, capsys, form, change, cause):
    # Both cells move by 10 ps, and only the gate's block was made under another bench, ngspice or kit file
    other = _merged(tmp_path, edit=_only(GATE, change), later={LATCH: 10.0, GATE: 10.0})
    assert cli.main(["diff", str(merged[form]), str(other[form])]) == 1
    out = capsys.readouterr().out.splitlines()
    assert [line for line in out if line.startswith("CAUSES ")] == [
        f"CAUSES {LATCH}: no manifest field differs", f"CAUSES {GATE}: {cause}"]
    assert any(line.startswith(f"SHIFT {LATCH} ") for line in out)
    assert any(line.startswith(f"SHIFT {GATE} ") for line in out)

    # The other way round, the same cell alone
    assert cli.main(["diff", str(other[form]), str(merged[form])]) == 1
    heads = [line for line in capsys.readouterr().out.splitlines() if line.startswith("CAUSES ")]
    assert heads[0] == f"CAUSES {LATCH}: no manifest field differs" and heads[1].startswith(f"CAUSES {GATE}: ")
    assert heads[1] != f"CAUSES {GATE}: {cause}" and len(heads) == 2


def test_old_record_diffs_against_a_library_merged_from_blocks(merged, tmp_path, capsys):
    # The old record stands for one manifest of every cell, without an include tree
    assert cli.main(["diff", str(OLD_RECORD), str(merged["library"])]) == 0
    capsys.readouterr()
    other = _merged(tmp_path, edit=_only(GATE, lambda m: m.update(source="a" * 64)), later={GATE: 10.0})
    assert cli.main(["diff", str(OLD_RECORD), str(other["library"])]) == 1
    out = capsys.readouterr().out.splitlines()
    note = (f"the manifest of A (bench source {OLD_SOURCE}) holds no include tree as ngspice reads it, so only "
            f"the kit files that both hold are compared")
    assert [line for line in out if line.startswith("CAUSES ")] == [
        f"CAUSES {GATE}: {note}, bench source {OLD_SOURCE} -> aaaaaaaaaaaa"]
    assert not any(line.startswith(f"SHIFT {LATCH} ") for line in out)


def test_report_gives_a_field_by_cell_where_the_blocks_differ(merged, tmp_path):
    other = _merged(tmp_path, edit=_only(GATE, lambda m: m.update(source="a" * 64)), later={GATE: 10.0})
    a, b = diff.load_side(merged["library"]), diff.load_side(other["library"])
    tolerances = diff.load_tolerances()
    path = tmp_path / "report.md"
    diff.write_report(path, a, b, *diff.lines(a, b, tolerances), tolerances)
    text = path.read_text().splitlines()
    assert f"| Bench source | {OLD_SOURCE} | aaaaaaaaaaaa ({GATE}), {OLD_SOURCE} ({LATCH}) |" in text
    assert "| ngspice | 45 | 45 |" in text and "| Commit | unknown | unknown |" in text
    assert f"| {GATE} | bench source {OLD_SOURCE} -> aaaaaaaaaaaa |" in text
    assert f"| {LATCH} | no manifest field differs |" in text


def _block_side(cells, tables):
    """A library side of hand-made blocks, one per cell."""
    library = {"config": dict(copy.deepcopy(MANIFEST["config"]), cells=cells), "writer": MANIFEST["writer"],
               "blocks": {cell: {} for cell in cells}}
    own = {}
    for cell in cells:
        manifest = copy.deepcopy(MANIFEST)
        manifest["config"]["cells"] = [cell]
        manifest["netlists"] = {cell: MANIFEST["netlists"][cell]}
        own[cell] = manifest
    return diff.Side("A", "library", library, tables, blocks=own)


@pytest.mark.parametrize("order", ["A", "B"])
def test_cell_without_a_block_on_one_side_is_named(order):
    gate_delay = (GATE, "GCLK", "CLK", "combinational", None, "cell_rise")
    both = _block_side([LATCH, GATE], {DELAY: _one(DELAY, 100.0), gate_delay: _one(gate_delay, 200.0)})
    latch = _block_side([LATCH], {DELAY: _one(DELAY, 100.0)})
    a, b = (both, latch) if order == "A" else (latch, both)
    found, counts = _found(a, b)
    other = "B" if order == "A" else "A"
    assert counts["missing"] == 1 and counts["out_of_tolerance"] == 0
    assert found == [f"CAUSES {GATE}: no block of {GATE} in {other}",
                     f"MISSING {GATE} GCLK CLK combinational cell_rise: in {order}, not in {other} (not among its "
                     f"cells)"]


def test_spread_takes_the_causes_of_each_block(merged, tmp_path, capsys):
    # Another bench source is allowed between repeated runs, another ngspice is not
    bench = _merged(tmp_path / "bench", edit=_only(LATCH, lambda m: m.update(source="a" * 64)))
    report = tmp_path / "spread.md"
    assert cli.main(["spread", str(merged["library"]), str(bench["library"]), "--report", str(report)]) == 0
    assert f"| {bench['library']} | sky130A_tt_025C_1v80_sample | {OLD_SOURCE} ({GATE}), aaaaaaaaaaaa ({LATCH}) |" \
        in report.read_text()
    assert capsys.readouterr().err == ""

    newer = _merged(tmp_path / "ngspice", edit=_only(LATCH, lambda m: m.update(ngspice="46")))
    assert cli.main(["spread", str(merged["record"]), str(newer["record"])]) == 2
    err = capsys.readouterr().err
    assert "is no repeated run of" in err and err.strip().endswith(": ngspice 45 -> 46")


def test_spread_names_a_block_without_include_tree(merged, tmp_path, capsys):
    copied = _copied(merged, tmp_path)
    _json_edit(copied["record"] / "cells" / LATCH / "manifest.json", lambda m: m.pop("kit_root"))
    assert cli.main(["spread", str(merged["record"]), str(copied["record"])]) == 0
    err = capsys.readouterr().err
    assert err.count("holds no include tree") == 1 and f"the manifest of {LATCH} in {copied['record']}" in err


# -----------------------------------------------------------------------------
# Libraries merged from blocks: refused input
# -----------------------------------------------------------------------------

def _gate_line_twice(lines):
    return lines + [line for line in lines if line.startswith(_block_line(GATE))]


def _flop_line(lines):
    latch = next(line for line in lines if line.startswith(_block_line(LATCH)))
    return lines + [_block_line(FLOP) + latch[len(_block_line(LATCH)):].replace(LATCH, FLOP)]


@pytest.mark.parametrize("edit, words", [
    (_gate_line_twice, f"two manifest lines of {GATE}"),
    (_flop_line, f"a manifest line of {FLOP}, which its library manifest does not name"),
    (lambda lines: [line for line in lines if not line.startswith(_block_line(GATE))],
     f"names {GATE}, but the file comment carries no manifest line of it"),
    (lambda lines: [line.replace(_block_line(GATE), _block_line(GATE) + "{") for line in lines],
     f"the manifest line of {GATE} is not JSON"),
    (lambda lines: [line for line in lines if not line.startswith(" " + blocks.LIBRARY_MANIFEST_PREFIX)],
     "carries no manifest line"),
    (lambda lines: [line.replace(_block_line(GATE), _block_line("")) for line in lines], "names no cell"),
    (lambda lines: [line.replace(_block_line(GATE), _block_line(GATE)[:-2] + " ") for line in lines],
     "names no cell"),
    (lambda lines: lines + [line for line in lines if line.startswith(" " + blocks.LIBRARY_MANIFEST_PREFIX)],
     "carries 2 manifest lines, not one"),
])
def test_library_with_a_wrong_block_line_is_refused(merged, tmp_path, capsys, edit, words):
    library = _copied(merged, tmp_path)["library"]
    _comment_edit(library, edit)
    _refused(capsys, ["diff", str(merged["library"]), str(library)], library, words)


@pytest.mark.parametrize("command", ["diff", "spread"])
@pytest.mark.parametrize("edit, name", [
    (lambda m: m["config"].update(cells=[LATCH, GATE]), "config.cells must be"),
    (lambda m: m["config"].update(cells=[GATE]), "config.cells must be"),
    (lambda m: m.update(cell=GATE), "cell must be"),
    (lambda m: m.update(ngspice=45), "ngspice"),
    (lambda m: m.update(source="6" * 12), "source"),
    (lambda m: m.pop("netlists"), "netlists"),
    (lambda m: m.update(files=sorted(m["files"])), "files"),
    (lambda m: m["config"].update(vdd="1.8"), "config.vdd"),
    (lambda m: m.update(simulator_options={"delay": None}), "simulator_options"),
    (lambda m: m.update(header="a9764a5074c9"), "header"),
])
def test_block_manifest_of_the_wrong_shape_is_refused(merged, tmp_path, capsys, command, edit, name):
    copied = _copied(merged, tmp_path)
    _line_edit(copied["library"], LATCH, edit)
    _refused(capsys, [command, str(merged["library"]), str(copied["library"])],
             f"{copied['library']} (manifest of {LATCH})", name)
    for form in ("record", "run"):
        block = copied[form] / "cells" / LATCH / "manifest.json"
        _json_edit(block, edit)
        _refused(capsys, [command, str(merged[form]), str(copied[form])], block, name)


@pytest.mark.parametrize("edit, name", [
    (lambda m: m["config"].pop("cells"), "no config.cells"),
    (lambda m: m["config"].update(cells=[GATE, GATE]), f"names {GATE} twice"),
    (lambda m: m["config"].update(sample=["D_setup_rise"]), "config.sample"),
    (lambda m: m["config"].update(leave_out="none"), "config.leave_out"),
    (lambda m: m["config"].pop("kit"), "no config.kit"),
    (lambda m: m.pop("blocks"), "no blocks"),
    (lambda m: m["blocks"].pop(GATE), f"no block of {GATE}, which config.cells names"),
    (lambda m: m["blocks"].update({FLOP: {}}), f"blocks.{FLOP} is the block of a cell"),
    (lambda m: m.update(writer="7"), "writer"),
])
def test_library_manifest_of_the_wrong_shape_is_refused(merged, tmp_path, capsys, edit, name):
    copied = _copied(merged, tmp_path)
    assert cli.main(["diff", str(copied["record"]), str(copied["library"])]) == 0
    capsys.readouterr()
    _library_line_edit(copied["library"], edit)
    _refused(capsys, ["diff", str(copied["library"]), str(merged["library"])], copied["library"], name)
    _json_edit(copied["record"] / "manifest.json", edit)
    _refused(capsys, ["diff", str(copied["record"]), str(merged["library"])], copied["record"] / "manifest.json",
             name)


def test_blocks_never_merged_are_refused(merged, tmp_path, capsys):
    copied = _copied(merged, tmp_path)
    for form in ("run", "record"):
        (copied[form] / "manifest.json").unlink()
        _refused(capsys, ["diff", str(copied[form]), str(merged["library"])], copied[form],
                 "never merged into a library; run 'vodrift write CONFIG --run")


def test_named_cell_without_block_manifest_is_refused(merged, tmp_path, capsys):
    copied = _copied(merged, tmp_path)
    for form in ("run", "record"):
        (copied[form] / "cells" / GATE / "manifest.json").unlink()
        _refused(capsys, ["diff", str(merged["library"]), str(copied[form])], copied[form] / "manifest.json",
                 f"names {GATE}, but {copied[form] / 'cells' / GATE} holds no block manifest")


def test_block_of_a_cell_the_record_does_not_name_is_refused(merged, tmp_path, capsys):
    copied = _copied(merged, tmp_path)
    for form in ("run", "record"):
        shutil.copytree(copied[form] / "cells" / LATCH, copied[form] / "cells" / FLOP)

    # A run folder keeps the blocks of cells that its configuration dropped, so only the record is refused
    extra = copied["record"] / "cells" / FLOP
    _refused(capsys, ["diff", str(copied["record"]), str(merged["library"])], extra,
             f"the block of {FLOP}, which {copied['record'] / 'manifest.json'} does not name")
    assert cli.main(["diff", str(copied["run"]), str(merged["library"])]) == 0


@pytest.mark.parametrize("edit, words", [
    (lambda r: r.update({GATE: r.pop(LATCH)}), f"holds {GATE}, not the results of {LATCH} alone"),
    (lambda r: r.update({GATE: r[LATCH]}), f"holds {LATCH}, {GATE}, not the results of {LATCH} alone"),
    (lambda r: r.pop(LATCH), f"holds no cell, not the results of {LATCH} alone"),
    (lambda r: r[LATCH].update(timing=None), f"{LATCH}.timing must be a list"),
])
def test_block_results_of_another_cell_are_refused(merged, tmp_path, capsys, edit, words):
    copied = _copied(merged, tmp_path)
    for form in ("run", "record"):
        results = copied[form] / "cells" / LATCH / "results.json"
        _json_edit(results, edit)
        _refused(capsys, ["diff", str(merged["library"]), str(copied[form])], results, words)


def test_library_manifest_in_a_folder_without_blocks_is_refused(merged, tmp_path, capsys):
    copied = _copied(merged, tmp_path)
    shutil.rmtree(copied["run"] / "cells")
    _refused(capsys, ["diff", str(copied["run"]), str(merged["library"])], copied["run"] / "manifest.json",
             "the manifest of a library merged from blocks")


# -----------------------------------------------------------------------------
# A run of the latch point, merged from its block
# -----------------------------------------------------------------------------

def test_run_of_one_block_diffs_clean_against_its_library_and_record(tmp_path, capsys):
    config = ROOT / "configs" / "faults" / "sky130A_tt_025C_1v80_latch_point.toml"
    folder, base = tmp_path / "run", tmp_path / "lib"
    assert cli.main(["run", str(config), "--run-dir", str(folder), "--lib-dir", str(base), "--workers", "2"]) == 0
    library = base / "sky130A" / "tt_025C_1v80_latch_point.lib"
    record = run.record_folder(library)
    capsys.readouterr()
    for a, b in ((folder, library), (record, library), (folder, record)):
        assert cli.main(["diff", str(a), str(b)]) == 0, (a, b)
        out, err = capsys.readouterr()
        assert err == "" and "5 entries compared, 0 shifted past their tolerance, 0 arcs missing" in out

    # The block's own manifest, as the merge carried it into the library
    side = diff.load_side(library)
    assert side.kind == "library" and list(side.blocks) == [LATCH]
    assert side.blocks[LATCH]["ngspice"] == json.loads((folder / "cells" / LATCH / "manifest.json").read_text())[
        "ngspice"]
