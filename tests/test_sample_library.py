# -----------------------------------------------------------------------------
# tests/test_sample_library.py : CI sample tables against the full library
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from vodrift.liberty.reader import read_pin_capacitances, read_timing_tables

ROOT = Path(__file__).parent.parent
FULL = ROOT / "lib" / "sky130A" / "tt_025C_1v80.lib"
SAMPLE = ROOT / "lib" / "sky130A" / "tt_025C_1v80_sample.lib"

# The rebuilt check's tolerance, in ns
RELATIVE = 0.01
ABSOLUTE = 0.0005


def _key(table):
    return (table["cell"], table["pin"], table["related_pin"], table["timing_type"], table["when"], table["table"])


def _flat(values):
    return [v for row in values for v in row] if isinstance(values[0], list) else list(values)


# The scan flop has no typical library yet, so its sample is held by signoff's rebuilt check alone
NOT_IN_FULL = {"sky130_fd_sc_hd__sedfxtp_4"}


def test_cells_outside_the_full_library_stand_on_the_list():
    held = {table["cell"] for table in read_timing_tables(FULL)}
    sampled = {table["cell"] for table in read_timing_tables(SAMPLE)}
    assert sampled - held == NOT_IN_FULL
    pending = (ROOT / "signoff" / "pending").read_text()
    for cell in NOT_IN_FULL:
        assert f"sky130:liberty:{cell}/tt_025C_1v80/present  not built yet" in pending


def test_sample_tables_equal_the_full_library():
    # The sample is what CI rebuilds, so each of its tables must be the committed one
    full = {_key(t): t for t in read_timing_tables(FULL)}
    sample = [table for table in read_timing_tables(SAMPLE) if table["cell"] not in NOT_IN_FULL]
    assert sample
    for table in sample:
        other = full.get(_key(table))
        assert other is not None, f"{_key(table)} is missing from {FULL.name}"
        assert other["index_1"] == table["index_1"] and other["index_2"] == table["index_2"]
        for mine, theirs in zip(_flat(table["values"]), _flat(other["values"])):
            assert abs(mine - theirs) <= max(ABSOLUTE, RELATIVE * abs(theirs)), _key(table)


def test_sample_capacitances_equal_the_full_library():
    full = read_pin_capacitances(FULL)
    for cell, pins in read_pin_capacitances(SAMPLE).items():
        if cell in NOT_IN_FULL:
            continue
        for pin, values in pins.items():
            for key, value in values.items():
                if value is not None:
                    assert value == pytest.approx(full[cell][pin][key], rel=RELATIVE)
