# -----------------------------------------------------------------------------
# vodrift/config.py : configuration and cell file loading
# -----------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

from vodrift import function

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_CONFIG = ROOT / "configs" / "sky130A_tt_025C_1v80.toml"

KITS = ("sky130A", "ihp-sg13g2", "asap7")
TEMP_RANGE = (-40.0, 125.0)

CONFIG_KEYS = {"kit", "corner", "vdd", "temp", "options", "search", "cells", "mc", "sample", "block", "leave_out"}
OPTION_KEYS = {"method", "reltol", "abstol", "vntol", "chgtol", "trtol", "maxstep"}
METHODS = {"gear", "trap"}

# Search settings of a configuration without a [search] table.  A bracket of
# plus and minus 0.125 ps needed the fewest trials over the plane's prediction
# errors on the step 1 tables
SEARCH = {"predictor": "neighbours", "bracket": 0.125e-12, "unseen_bracket": 0.125e-12, "window": 1e-9}
PREDICTORS = ("neighbours", "previous")

# Search keys of a configuration, with the unit that their values are given in
SEARCH_UNITS = {"bracket_ps": 1e-12, "unseen_bracket_ps": 1e-12, "window_ns": 1e-9}

CELL_KEYS = {"name", "kit", "bench", "pins", "grids", "arc", "statetable", "latch", "ff",
             "test_cell", "clock_gating_integrated_cell"}
ARC_KINDS = {"delay", "constraint", "min_pulse_width", "capacitance"}
DIRECTIONS = {"input", "output", "internal"}


class ConfigError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

def _read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: not valid TOML ({error})") from None


def _number(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ConfigError(f"{path}: {key} must be a finite number, not {value!r}")
    return float(value)


def load_config(path=None):
    path = Path(path) if path else DEFAULT_CONFIG
    data = _read_toml(path)

    unknown = set(data) - CONFIG_KEYS
    if unknown:
        raise ConfigError(f"{path}: unknown keys {sorted(unknown)}")
    for key in ("kit", "corner", "vdd", "temp", "cells"):
        if key not in data:
            raise ConfigError(f"{path}: missing key '{key}'")

    if data["kit"] not in KITS:
        raise ConfigError(f"{path}: unknown kit '{data['kit']}' (known: {', '.join(KITS)})")
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise ConfigError(f"{path}: corner must be a name")
    vdd = _number(path, "vdd", data["vdd"])
    if vdd <= 0:
        raise ConfigError(f"{path}: vdd must be positive")
    temp = _number(path, "temp", data["temp"])

    cells = data["cells"]
    if not isinstance(cells, list) or not cells or not all(isinstance(c, str) for c in cells):
        raise ConfigError(f"{path}: cells must be a non-empty list of names")
    if len(set(cells)) != len(cells):
        raise ConfigError(f"{path}: a cell is named twice")

    options = dict(data.get("options", {}))
    unknown = set(options) - OPTION_KEYS
    if unknown:
        raise ConfigError(f"{path}: unknown simulator options {sorted(unknown)}")
    if "method" in options and options["method"] not in METHODS:
        raise ConfigError(f"{path}: method must be one of {sorted(METHODS)}")
    for key, value in options.items():
        if key != "method":
            options[key] = _number(path, f"options.{key}", value)
            if options[key] <= 0:
                raise ConfigError(f"{path}: options.{key} must be positive")

    search = _search(path, data.get("search", {}))

    sample = data.get("sample")
    if sample is not None:
        if not isinstance(sample, dict) or not sample:
            raise ConfigError(f"{path}: sample must name tables per cell")
        for cell, names in sample.items():
            if cell not in cells:
                raise ConfigError(f"{path}: sample names '{cell}', which is not among the cells")
            if not isinstance(names, list) or not names or not all(isinstance(n, str) for n in names):
                raise ConfigError(f"{path}: sample of {cell} must be a non-empty list of table names")

    block = _block(path, data.get("block"), sample)

    leave_out = data.get("leave_out", {})
    if not isinstance(leave_out, dict):
        raise ConfigError(f"{path}: leave_out must map CELL/PIN/TIMING_TYPE/TABLE to a reason")
    for key, reason in leave_out.items():
        parts = key.split("/")
        if len(parts) not in (4, 5) or parts[0] not in cells or not all(parts):
            raise ConfigError(f"{path}: leave_out key '{key}' is not CELL/PIN/TIMING_TYPE/TABLE, or "
                              f"CELL/PIN/TIMING_TYPE/WHEN/TABLE for one conditional arc, of a listed cell")
        if not isinstance(reason, str) or not reason.strip():
            raise ConfigError(f"{path}: leave_out '{key}' needs its measured reason")

    flags = []
    if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        flags.append(f"model extrapolation: temperature {temp:g} C is outside "
                     f"{TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")

    return {
        "name": path.stem,
        "path": str(path),
        "kit": data["kit"],
        "corner": data["corner"],
        "vdd": vdd,
        "temp": temp,
        "cells": cells,
        "options": options,
        "search": search,
        "mc": data.get("mc"),
        "sample": sample,
        "block": block,
        "leave_out": leave_out,
        "flags": flags,
    }


def _block(path, data, sample):
    """Part of the grid to build of sample tables, as first and last indices of each axis."""
    if data is None:
        return None
    if not isinstance(data, dict) or not data:
        raise ConfigError(f"{path}: block must map cells to tables")
    if sample is None:
        raise ConfigError(f"{path}: a block needs a sample that names its table")
    blocks = {}
    for cell, tables in data.items():
        if not isinstance(tables, dict) or not tables:
            raise ConfigError(f"{path}: block of {cell} must map table names to rows and columns")
        for table, spec in tables.items():
            if table not in sample.get(cell, []):
                raise ConfigError(f"{path}: block names {cell} {table}, which the sample does not")
            if not isinstance(spec, dict) or "rows" not in spec or set(spec) - {"rows", "columns"}:
                raise ConfigError(f"{path}: block of {cell} {table} takes rows and, for a table of two "
                                  f"axes, columns")
            ranges = {}
            for axis, bounds in spec.items():
                if (not isinstance(bounds, list) or len(bounds) != 2
                        or not all(isinstance(b, int) and not isinstance(b, bool) and b >= 0 for b in bounds)
                        or bounds[0] > bounds[1]):
                    raise ConfigError(f"{path}: block {axis} of {cell} {table} must be [FIRST, LAST] grid "
                                      f"indices from 0, FIRST <= LAST")
                ranges[axis] = list(bounds)
            blocks.setdefault(cell, {})[table] = {"rows": ranges["rows"], "columns": ranges.get("columns")}
    return blocks


def _search(path, table):
    """Search settings in SI units, the defaults where the file is silent."""
    if not isinstance(table, dict):
        raise ConfigError(f"{path}: search must be a table")
    unknown = set(table) - set(SEARCH_UNITS) - {"predictor"}
    if unknown:
        raise ConfigError(f"{path}: unknown search keys {sorted(unknown)}")
    search = dict(SEARCH)
    if "predictor" in table:
        if table["predictor"] not in PREDICTORS:
            raise ConfigError(f"{path}: search.predictor must be one of {', '.join(PREDICTORS)}")
        search["predictor"] = table["predictor"]
    for key, unit in SEARCH_UNITS.items():
        if key in table:
            value = _number(path, f"search.{key}", table[key])
            if value <= 0:
                raise ConfigError(f"{path}: search.{key} must be positive")
            search[key.rsplit("_", 1)[0]] = value * unit
    return search


# -----------------------------------------------------------------------------
# Cell files
# -----------------------------------------------------------------------------

def _increasing(values):
    return all(b > a for a, b in zip(values, values[1:]))


def _check_grid(path, key, values):
    if (not isinstance(values, list) or len(values) < 2
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0 for v in values)
            or not _increasing(values)):
        raise ConfigError(f"{path}: grid '{key}' must be at least two increasing positive numbers")


def load_cell(kit, name, root=ROOT):
    path = Path(root) / "cells" / kit / f"{name}.toml"
    data = _read_toml(path)

    unknown = set(data) - CELL_KEYS
    if unknown:
        raise ConfigError(f"{path}: unknown keys {sorted(unknown)}")
    if data.get("name") != name or data.get("kit") != kit:
        raise ConfigError(f"{path}: name and kit must be '{name}' and '{kit}'")
    if data.get("bench") not in ("clock_gate", "latch", "flop"):
        raise ConfigError(f"{path}: bench must be clock_gate, latch or flop")

    pins = data.get("pins")
    if not isinstance(pins, dict) or not pins:
        raise ConfigError(f"{path}: no pins")
    for pin, spec in pins.items():
        if spec.get("direction") not in DIRECTIONS:
            raise ConfigError(f"{path}: pin {pin} has no valid direction")

    grids = data.get("grids", {})
    for key in ("slew", "constraint_slew"):
        if key not in grids:
            raise ConfigError(f"{path}: grids.{key} missing")
        _check_grid(path, key, grids[key])
    if "pulse_slew" in grids:
        _check_grid(path, "pulse_slew", grids["pulse_slew"])
    load = grids.get("constraint_load")
    if isinstance(load, bool) or not isinstance(load, (int, float)) or not math.isfinite(load) or load <= 0:
        raise ConfigError(f"{path}: grids.constraint_load must be a positive number")
    for pin, values in grids.get("load", {}).items():
        if pins.get(pin, {}).get("direction") != "output":
            raise ConfigError(f"{path}: load grid for '{pin}', which is not an output")
        _check_grid(path, f"load.{pin}", values)

    arcs = data.get("arc", [])
    if not arcs:
        raise ConfigError(f"{path}: no arcs")
    for number, arc in enumerate(arcs, 1):
        kind = arc.get("kind")
        if kind not in ARC_KINDS:
            raise ConfigError(f"{path}: arc {number} has unknown kind {kind!r}")
        states = _arc_states(path, number, arc)
        named = arc.get("pins", []) + [arc[k] for k in ("pin", "related_pin", "related_output_pin") if k in arc]
        stored = data.get("ff", {}).get("names", [None])[0]
        named += [pin for state in states for pin in state if pin != stored]
        for pin in named:
            if pin not in pins:
                raise ConfigError(f"{path}: arc {number} names unknown pin '{pin}'")
        if kind == "delay" and arc["pin"] not in grids.get("load", {}):
            raise ConfigError(f"{path}: arc {number}: no load grid for output {arc['pin']}")
        _check_when(path, number, arc, states)
    _check_constraint_names(path, arcs)

    data["path"] = str(path)
    return data


def _arc_states(path, number, arc):
    """Side states of one arc: a single 'state' table, or a list 'states' for a delay."""
    if "state" in arc and "states" in arc:
        raise ConfigError(f"{path}: arc {number} gives both state and states")
    if "states" not in arc:
        states = [arc.get("state", {})]
    else:
        states = arc["states"]
        if arc["kind"] not in ("delay", "constraint", "capacitance"):
            raise ConfigError(f"{path}: arc {number}: only delay, constraint and capacitance arcs take "
                              f"several side states")
        if not isinstance(states, list) or not states:
            raise ConfigError(f"{path}: arc {number}: states must be a non-empty list of pin levels")
    for state in states:
        if not isinstance(state, dict):
            raise ConfigError(f"{path}: arc {number}: a state must map pins to 0 or 1")
        for pin, level in state.items():
            if isinstance(level, bool) or level not in (0, 1):
                raise ConfigError(f"{path}: arc {number}: state of {pin} must be 0 or 1")
    if len(states) > 1:
        if any(set(state) != set(states[0]) for state in states):
            raise ConfigError(f"{path}: arc {number}: every state must name the same pins")
        if len({tuple(sorted(state.items())) for state in states}) != len(states):
            raise ConfigError(f"{path}: arc {number}: a state is given twice")
    return states


def _check_when(path, number, arc, states):
    """An arc's when must be read from the levels of each of its states, and hold in each."""
    when = arc.get("when")
    if when is None:
        return
    if not isinstance(when, str) or not when.strip():
        raise ConfigError(f"{path}: arc {number}: when must be a Liberty function of pins")
    for state in states:
        missing = [pin for pin in function.names(when) if pin not in state]
        if missing:
            raise ConfigError(f"{path}: arc {number}: when '{when}' names {', '.join(missing)}, "
                              f"which its state does not set")
        try:
            holds = function.evaluate(when, state)
        except function.FunctionError as error:
            raise ConfigError(f"{path}: arc {number}: {error}") from None
        if not holds:
            levels = ", ".join(f"{pin} = {level}" for pin, level in sorted(state.items()))
            raise ConfigError(f"{path}: arc {number}: when '{when}' is false in its state {levels}")


def _check_constraint_names(path, arcs):
    """Constraint arcs are told apart by their tables' names and, in Liberty, by pin and when."""
    tables, groups = {}, {}
    for number, arc in enumerate(arcs, 1):
        if arc.get("kind") != "constraint":
            continue
        table = arc.get("label", arc.get("pin"))
        if table in tables:
            raise ConfigError(f"{path}: arcs {tables[table]} and {number} are both named '{table}'; "
                              f"give each a label")
        tables[table] = number
        group = (arc.get("pin"), arc.get("related_pin"), arc.get("when"))
        if group in groups:
            raise ConfigError(f"{path}: arcs {groups[group]} and {number} constrain {arc.get('pin')} "
                              f"against {arc.get('related_pin')} under the same when")
        groups[group] = number
