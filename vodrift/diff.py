# -----------------------------------------------------------------------------
# vodrift/diff.py : arc-by-arc comparison of two runs
# -----------------------------------------------------------------------------

import json
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from vodrift.config import TEMP_RANGE, ConfigError, load_cell
from vodrift.inputs import below_root
from vodrift.interpolate import lookup_1d, lookup_2d

TOLERANCES = Path(__file__).with_name("tolerances.toml")
CLASSES = ("delay", "slew", "constraint", "pulse_width", "capacitance")
UNITS = {"delay": 1e-12, "slew": 1e-12, "constraint": 1e-12, "pulse_width": 1e-12, "capacitance": 1e-15}
UNIT_NAMES = {1e-12: "ps", 1e-15: "fF"}

# Shifts and tolerances are compared in whole femtoseconds and zeptofarads
QUANTA = {"delay": 1e-15, "slew": 1e-15, "constraint": 1e-15, "pulse_width": 1e-15, "capacitance": 1e-21}

# Index values of two runs are the same grid point within this share
SAME_POINT = 1e-9

# Kit files that one manifest holds alone are named up to this count, and counted past it
FILES_NAMED = 5

TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint",
               "fall_constraint")


class DiffError(ValueError):
    pass


@dataclass
class Side:
    path: str
    kind: str
    manifest: dict
    tables: dict
    failed: dict = field(default_factory=dict)
    left_out: dict = field(default_factory=dict)
    blocks: dict | None = None

    def manifest_of(self, cell):
        """The manifest that a cell's values hang on: its block's, or the one manifest of an older run."""
        if self.blocks is None:
            return self.manifest
        return self.blocks.get(cell)


@dataclass
class Shift:
    key: tuple
    point: tuple
    a: float
    b: float
    interpolated: str
    shift: float
    tolerance: float
    arc_class: str


# -----------------------------------------------------------------------------
# Tolerances
# -----------------------------------------------------------------------------

def _non_negative(path, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise DiffError(f"{path}: {where} must be a number of at least 0, not {value!r}")
    return float(value)


def load_tolerances(path=TOLERANCES):
    """Per class: absolute and relative tolerance, and the allowance of a value between grid points."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DiffError(f"{path}: no such tolerance file") from None
    except tomllib.TOMLDecodeError as error:
        raise DiffError(f"{path}: not valid TOML ({error})") from None
    unknown = set(data) - set(CLASSES)
    if unknown:
        raise DiffError(f"{path}: unknown arc classes {sorted(unknown)}")
    tolerances = {}
    for name in CLASSES:
        spec = data.get(name)
        unit = "ff" if name == "capacitance" else "ps"
        keys = [f"absolute_{unit}", "relative"]
        if name != "capacitance":
            keys += [f"between_absolute_{unit}", "between_relative"]
        if not isinstance(spec, dict) or set(spec) != set(keys):
            raise DiffError(f"{path}: [{name}] must give {', '.join(keys)}")
        values = [_non_negative(path, f"{name}.{key}", spec[key]) for key in keys] + [0.0, 0.0]
        if values[:2] == [0.0, 0.0]:
            raise DiffError(f"{path}: [{name}] allows no shift at all")
        tolerances[name] = (values[0] * UNITS[name], values[1], values[2] * UNITS[name], values[3])
    return tolerances


def arc_class(key):
    timing_type, table = key[3], key[5]
    if timing_type == "capacitance" and table in ("rise_capacitance", "fall_capacitance"):
        return "capacitance"
    if table not in TIME_TABLES:
        raise DiffError(f"{key[0]} {key[1]}: no tolerance class for table {table}")
    if timing_type == "min_pulse_width":
        return "pulse_width"
    if table.endswith("_constraint"):
        return "constraint"
    return "slew" if table.endswith("_transition") else "delay"


def tolerance(tolerances, name, a, b, between=False):
    """Allowed shift; a value interpolated between grid points may also carry its own bound."""
    absolute, relative, between_absolute, between_relative = tolerances[name]
    larger = max(abs(a), abs(b))
    allowed = max(absolute, relative * larger)
    if between:
        allowed += max(between_absolute, between_relative * larger)
    return allowed


def exceeds(shift, allowed, name):
    """Shift past its tolerance, both counted in whole quanta of the class (fs or zF).

    Constraints are found to 0.25 ps, so four steps equal the 1 ps tolerance,
    and a shift of exactly that must not turn on a rounding error.
    """
    quantum = QUANTA[name]
    return round(abs(shift) / quantum) > round(allowed / quantum)


# -----------------------------------------------------------------------------
# Reading a run folder or a written library
# -----------------------------------------------------------------------------

def _read(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise DiffError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DiffError(f"{path}: cannot be read as text ({error})") from None


def _json(path):
    try:
        return json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise DiffError(f"{path}: not JSON ({error})") from None


# -----------------------------------------------------------------------------
# Shape of the inputs
# -----------------------------------------------------------------------------

HASH = re.compile(r"[0-9a-f]{64}")
BLOCK_LINE = re.compile(r"(\S+): (.*)")


def _shown(value):
    text = json.dumps(value)
    return text if len(text) <= 40 else text[:37] + "..."


def _is_text(value):
    return isinstance(value, str)


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _is_hash(value):
    return isinstance(value, str) and HASH.fullmatch(value) is not None


def _is_option(value):
    return isinstance(value, (str, bool)) or _is_number(value)


def _map_of(shape, wanted, filled=False):
    return ("map", shape, wanted, filled)


def _list_of(shape, wanted, filled=False):
    return ("list", shape, wanted, filled)


def _or_null(shape):
    return ("null", shape)


def _misfit(value, shape, name):
    """First part of value that does not fit shape, as its field, the shape wanted and the value; else None."""
    if shape[0] == "null":
        found = None if value is None else _misfit(value, shape[1], name)
        return (name, f"null or {found[1]}", value) if found and found[0] == name else found
    if shape[0] in ("map", "list"):
        kind, inner, wanted, filled = shape
        if not isinstance(value, dict if kind == "map" else list) or (filled and not value):
            return name, wanted, value
        items = value.items() if kind == "map" else enumerate(value)
        for key, item in items:
            found = _misfit(item, inner, f"{name}.{key}" if kind == "map" else f"{name}[{key}]")
            if found:
                return found
        return None
    wanted, fits = shape
    return None if fits(value) else (name, wanted, value)


TEXT      = ("text", _is_text)
NUMBER    = ("a finite number", _is_number)
DIGEST    = ("a SHA-256 digest", _is_hash)
OPTION    = ("a number, text or boolean", _is_option)
ANYTHING  = ("anything", lambda _: True)

NAMES     = _list_of(TEXT, "a list of names", filled=True)
OPTIONS   = _map_of(OPTION, "a map of options to values")
DIGESTS   = _map_of(DIGEST, "a map of names to SHA-256 digests")
SAMPLE    = _or_null(_map_of(NAMES, "a map of cells to lists of table names", filled=True))
BLOCK     = _or_null(_map_of(_map_of(ANYTHING, "a map of tables to rows and columns"),
                             "a map of cells to maps of tables"))
LEAVE_OUT = _or_null(_map_of(TEXT, "a map of tables to reasons"))
BLOCKS_OF = _map_of(_map_of(ANYTHING, "a map of fields"), "a map of cells to their blocks", filled=True)

# Manifest fields the diff reads; fields it does not read pass unchecked
CONFIG_FIELDS = (
    # field               required  shape
    ("config.name",       True,     TEXT),
    ("config.kit",        True,     TEXT),
    ("config.corner",     True,     TEXT),
    ("config.vdd",        True,     NUMBER),
    ("config.temp",       True,     NUMBER),
    ("config.cells",      True,     NAMES),
    ("config.options",    True,     OPTIONS),
    ("config.sample",     False,    SAMPLE),
    ("config.block",      False,    BLOCK),
    ("config.leave_out",  False,    LEAVE_OUT),
)

# The manifest of a run, or of one block of a merged library
MANIFEST_FIELDS = CONFIG_FIELDS + (
    ("simulator_options", True,     _map_of(OPTIONS, "a map of deck kinds to maps of options")),
    ("netlists",          True,     DIGESTS),
    ("files",             True,     DIGESTS),
    ("header",            False,    DIGEST),
    ("source",            True,     DIGEST),
    ("writer",            False,    _or_null(DIGEST)),
    ("ngspice",           True,     TEXT),
    ("flags",             False,    _list_of(TEXT, "a list of text")),
)

# The manifest of a library merged from blocks, which gives the scope of the whole library
LIBRARY_FIELDS = CONFIG_FIELDS + (
    ("writer",            False,    _or_null(DIGEST)),
    ("blocks",            True,     BLOCKS_OF),
)


def _check_fields(manifest, where, fields_wanted):
    if not isinstance(manifest, dict) or "config" not in manifest:
        raise DiffError(f"{where}: the manifest has no configuration")
    if not isinstance(manifest["config"], dict):
        raise DiffError(f"{where}: config must be a map of fields, not {_shown(manifest['config'])}")
    for name, required, shape in fields_wanted:
        holder, _, key = name.rpartition(".")
        fields = manifest["config"] if holder else manifest
        if key not in fields:
            if required:
                raise DiffError(f"{where}: the manifest has no {name}")
            continue
        found = _misfit(fields[key], shape, name)
        if found:
            raise DiffError(f"{where}: {found[0]} must be {found[1]}, not {_shown(found[2])}")
    return manifest


def _check_manifest(manifest, where):
    return _check_fields(manifest, where, MANIFEST_FIELDS)


def _check_block(manifest, where, cell):
    _check_fields(manifest, where, MANIFEST_FIELDS)
    if manifest["config"]["cells"] != [cell]:
        raise DiffError(f"{where}: config.cells must be [{json.dumps(cell)}] in the block of {cell}, not "
                        f"{_shown(manifest['config']['cells'])}")
    if manifest.get("cell", cell) != cell:
        raise DiffError(f"{where}: cell must be {cell} in the block of {cell}, not {_shown(manifest['cell'])}")
    return manifest


def _check_library(manifest, where):
    _check_fields(manifest, where, LIBRARY_FIELDS)
    named, listed = manifest["config"]["cells"], manifest["blocks"]
    twice = [cell for number, cell in enumerate(named) if cell in named[:number]]
    if twice:
        raise DiffError(f"{where}: config.cells names {twice[0]} twice")
    for cell in named:
        if cell not in listed:
            raise DiffError(f"{where}: blocks lists no block of {cell}, which config.cells names")
    for cell in listed:
        if cell not in named:
            raise DiffError(f"{where}: blocks.{cell} is the block of a cell that config.cells does not name")
    return manifest


def _numbers(values, where, name):
    rows = isinstance(values, list) and values and all(isinstance(row, list) for row in values)
    flat = [v for row in values for v in row] if rows else values if isinstance(values, list) else []
    if not flat or not all(_is_number(v) for v in flat):
        raise DiffError(f"{where}: {name} is not a table of finite numbers")
    return values


def _axis(values, where, name):
    if not isinstance(values, list) or not values or not all(_is_number(v) for v in values):
        raise DiffError(f"{where}: {name} is not a list of finite numbers")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise DiffError(f"{where}: {name} must increase strictly, not {_shown(values)}")
    return values


def _check_shape(table, where, name):
    index_1, index_2, values = table
    rows = len(index_1)
    if index_2 is None:
        if len(values) != rows or any(isinstance(v, list) for v in values):
            raise DiffError(f"{where}: {name} holds {len(values)} values for {rows} index values")
    elif len(values) != rows or any(not isinstance(row, list) or len(row) != len(index_2) for row in values):
        raise DiffError(f"{where}: {name} values do not fill {rows} by {len(index_2)} index values")


def _failures(items, where, name):
    def fits(item):
        return (isinstance(item, dict) and _is_text(item.get("task")) and isinstance(item.get("point"), list)
                and _is_text(item.get("reason")))

    if not isinstance(items, list) or not all(fits(item) for item in items):
        raise DiffError(f"{where}: {name} must be a list of failed points, each with its task, point and reason")
    return items


def _run_tables(results, where):
    if not isinstance(results, dict) or not results:
        raise DiffError(f"{where}: holds no cells")
    tables, failed = {}, {}
    for cell, entry in results.items():
        if not isinstance(entry, dict) or not all(k in entry for k in ("timing", "capacitance", "failed")):
            raise DiffError(f"{where}: {cell} needs timing, capacitance and failed")
        failed[cell] = _failures(entry["failed"], where, f"{cell}.failed")

        # Timing groups
        if not isinstance(entry["timing"], list):
            raise DiffError(f"{where}: {cell}.timing must be a list of timing groups, not "
                            f"{_shown(entry['timing'])}")
        for number, group in enumerate(entry["timing"]):
            name = f"{cell}.timing[{number}]"
            if not isinstance(group, dict):
                raise DiffError(f"{where}: {name} must be a timing group, not {_shown(group)}")
            for key in ("pin", "related_pin", "timing_type", "index_1", "tables"):
                if key not in group:
                    raise DiffError(f"{where}: {name} lacks {key}")
            for key in ("pin", "related_pin", "timing_type"):
                if not _is_text(group[key]):
                    raise DiffError(f"{where}: {name}.{key} must be text, not {_shown(group[key])}")
            if group.get("when") is not None and not _is_text(group["when"]):
                raise DiffError(f"{where}: {name}.when must be null or text, not {_shown(group['when'])}")
            if not isinstance(group["tables"], dict):
                raise DiffError(f"{where}: {name}.tables must be a map of tables to values, not "
                                f"{_shown(group['tables'])}")
            arc = (cell, group["pin"], group["related_pin"], group["timing_type"], group.get("when"))
            index_1 = _axis(group["index_1"], where, f"{name}.index_1")
            index_2 = None if group["timing_type"] == "min_pulse_width" or group.get("index_2") is None \
                else _axis(group["index_2"], where, f"{name}.index_2")
            for table, values in group["tables"].items():
                key = arc + (table,)
                if key in tables:
                    raise DiffError(f"{where}: {name}.tables.{table} of {arc[1:4]} is given twice")
                tables[key] = (index_1, index_2, _numbers(values, where, f"{name}.tables.{table}"))
                _check_shape(tables[key], where, f"{name}.tables.{table}")

        # Pin capacitance
        capacitance = entry["capacitance"]
        if not isinstance(capacitance, dict) or not all(isinstance(values, dict) for values in capacitance.values()):
            raise DiffError(f"{where}: {cell}.capacitance must be a map of pins to rise and fall values, not "
                            f"{_shown(capacitance)}")
        for pin, values in capacitance.items():
            for edge in ("rise", "fall"):
                if edge not in values:
                    continue
                if not _is_number(values[edge]):
                    raise DiffError(f"{where}: {cell}.capacitance.{pin}.{edge} must be a finite number, not "
                                    f"{_shown(values[edge])}")
                tables[(cell, pin, "", "capacitance", None, f"{edge}_capacitance")] = (None, None, values[edge])
    return tables, failed


def _parsed(text, where):
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise DiffError(f"{where} is not JSON ({error})") from None


def _library_manifests(path, text):
    """The manifest line of a library's file comment, and the manifest line of each block by cell."""
    from vodrift.measure.blocks import BLOCK_MANIFEST_PREFIX, LIBRARY_MANIFEST_PREFIX
    whole, prefix = " " + LIBRARY_MANIFEST_PREFIX, " " + BLOCK_MANIFEST_PREFIX
    comment = text.split("*/", 1)[0]
    lines, blocks = [], {}
    for line in comment.splitlines():
        if line.startswith(whole):
            lines.append(line[len(whole):])
        elif line.startswith(prefix):
            named = BLOCK_LINE.fullmatch(line[len(prefix):])
            if not named:
                raise DiffError(f"{path}: the manifest line {_shown(line.strip())} names no cell")
            cell, body = named.groups()
            if cell in blocks:
                raise DiffError(f"{path}: the file comment carries two manifest lines of {cell}")
            blocks[cell] = _parsed(body, f"{path}: the manifest line of {cell}")
    if not lines:
        raise DiffError(f"{path}: the file comment carries no manifest line; libraries written before the "
                        f"writer carried one cannot be diffed")
    if len(lines) > 1:
        raise DiffError(f"{path}: the file comment carries {len(lines)} manifest lines, not one")
    return _parsed(lines[0], f"{path}: the manifest line"), blocks


def _library_tables(path):
    from vodrift.liberty.reader import read_pin_capacitances, read_timing_tables, read_units
    try:
        units = read_units(path)
        timing = read_timing_tables(path)
        capacitances = read_pin_capacitances(path)
    except ValueError as error:
        raise DiffError(" ".join(str(error).split())) from None
    seconds, farads = units.time_unit, units.capacitive_load_unit
    tables = {}
    for table in timing:
        key = (table["cell"], table["pin"], table["related_pin"], table["timing_type"], table["when"],
               table["table"])
        name = f"cell {key[0]} pin {key[1]} (related {key[2]}, {key[3]}) table {key[5]}"
        index_1 = _axis(table["index_1"], path, f"{name} index_1")
        index_2 = None if table["index_2"] is None else _axis(table["index_2"], path, f"{name} index_2")
        values = _numbers(table["values"], path, f"{name} values")
        second = farads if table["variable_2"] == "total_output_net_capacitance" else seconds
        values = [[v * seconds for v in row] for row in values] if index_2 is not None \
            else [v * seconds for v in values]
        tables[key] = ([v * seconds for v in index_1], None if index_2 is None else [v * second for v in index_2],
                       values)
    for cell, pins in capacitances.items():
        for pin, values in pins.items():
            for edge in ("rise", "fall"):
                value = values.get(f"{edge}_capacitance")
                if value is not None:
                    if not math.isfinite(value):
                        raise DiffError(f"{path}: cell {cell} pin {pin} {edge}_capacitance is not finite")
                    tables[(cell, pin, "", "capacitance", None, f"{edge}_capacitance")] = (None, None,
                                                                                           value * farads)
    return tables


def leave_out_key(key):
    """An entry's table as a configuration's leave_out names it, CELL/PIN/TIMING_TYPE/TABLE."""
    cell, pin, _, timing_type, _, table = key
    return f"{cell}/{pin}/{timing_type}/{table}"


def leave_out_keys(key):
    """Both forms a leave_out may name an entry's table by, the one with its when first."""
    cell, pin, _, timing_type, when, table = key
    plain = leave_out_key(key)
    return [f"{cell}/{pin}/{timing_type}/{when}/{table}", plain] if when else [plain]


def _drop_left_out(tables, leave_out):
    """Tables that the configuration keeps out of its library, taken out of a run's tables."""
    dropped = {}
    leave_out = leave_out or {}
    for key in list(tables):
        reason = next((leave_out[name] for name in leave_out_keys(key) if name in leave_out), None)
        if reason:
            dropped[key] = reason
            del tables[key]
    return dropped


def _merged_blocks(manifest):
    return isinstance(manifest, dict) and "blocks" in manifest


def _run(path):
    """A run folder or run record of one manifest for all cells, written before libraries were merged."""
    from vodrift.measure.blocks import BLOCKS
    manifest = _json(path / "manifest.json")
    if _merged_blocks(manifest):
        raise DiffError(f"{path / 'manifest.json'}: the manifest of a library merged from blocks, but {path} "
                        f"holds no {BLOCKS}/ folder")
    manifest = _check_manifest(manifest, path / "manifest.json")
    tables, failed = _run_tables(_json(path / "results.json"), path / "results.json")
    left_out = _drop_left_out(tables, manifest["config"].get("leave_out"))
    return Side(str(path), "run", manifest, tables, failed, left_out)


def _blocks_run(path):
    """A run folder or run record of blocks, each with its own manifest and results."""
    from vodrift.measure.blocks import BLOCKS
    top = path / "manifest.json"
    if not top.is_file():
        raise DiffError(f"{path}: holds blocks but no manifest.json, so they were never merged into a library; "
                        f"run 'vodrift write CONFIG --run {path}' first")
    manifest = _check_library(_json(top), top)
    named = manifest["config"]["cells"]

    # A run folder keeps the blocks of cells that its configuration dropped, a record is pruned to its cells
    if not (path / "results.json").is_file():
        for folder in sorted(item for item in (path / BLOCKS).iterdir() if item.is_dir()):
            if folder.name not in named:
                raise DiffError(f"{folder}: the block of {folder.name}, which {top} does not name")

    blocks, tables, failed = {}, {}, {}
    for cell in named:
        folder = path / BLOCKS / cell
        if not (folder / "manifest.json").is_file():
            raise DiffError(f"{top}: names {cell}, but {folder} holds no block manifest")
        blocks[cell] = _check_block(_json(folder / "manifest.json"), folder / "manifest.json", cell)
        results = _json(folder / "results.json")
        if not isinstance(results, dict) or set(results) != {cell}:
            held = (", ".join(sorted(results)) or "no cell") if isinstance(results, dict) else _shown(results)
            raise DiffError(f"{folder / 'results.json'}: holds {held}, not the results of {cell} alone")
        found, broke = _run_tables(results, folder / "results.json")
        tables.update(found)
        failed.update(broke)
    left_out = _drop_left_out(tables, manifest["config"].get("leave_out"))
    return Side(str(path), "run", manifest, tables, failed, left_out, blocks)


def _library(path):
    from vodrift.liberty.writer import check_stamp
    text = _read(path)
    manifest, lines = _library_manifests(path, text)
    blocks = None
    if lines or _merged_blocks(manifest):
        manifest = _check_library(manifest, path)
        named = manifest["config"]["cells"]
        for cell in lines:
            if cell not in named:
                raise DiffError(f"{path}: the file comment carries a manifest line of {cell}, which its library "
                                f"manifest does not name")
        for cell in named:
            if cell not in lines:
                raise DiffError(f"{path}: the library manifest names {cell}, but the file comment carries no "
                                f"manifest line of it")
        blocks = {cell: _check_block(lines[cell], f"{path} (manifest of {cell})", cell) for cell in named}
    else:
        manifest = _check_manifest(manifest, path)

    # A library edited after it was written no longer holds what its manifest describes
    try:
        check_stamp(text)
    except ValueError as error:
        raise DiffError(f"{path}: {error}") from None
    return Side(str(path), "library", manifest, _library_tables(path), blocks=blocks)


def load_side(path):
    """A run folder, a run record or a library written by vodrift, with one manifest per block or per run."""
    from vodrift.measure.blocks import BLOCKS
    path = Path(path)
    if path.is_dir():
        return _blocks_run(path) if (path / BLOCKS).is_dir() else _run(path)
    if path.is_file():
        return _library(path)
    raise DiffError(f"{path}: no such run folder or library")


# -----------------------------------------------------------------------------
# Scope of a run
# -----------------------------------------------------------------------------

class Scope:
    """What a run set out to build: its cells, and the tables and blocks of its sample."""

    def __init__(self, side):
        config = side.manifest["config"]
        self.cells = set(config["cells"])
        self.kit = config["kit"]
        self.sample = config.get("sample")
        self.block = config.get("block") or {}
        self.leave_out = config.get("leave_out") or {}
        self._keys = {}

    def _task_tables(self, cell):
        if cell not in self._keys:
            from vodrift.measure.run import liberty_keys
            try:
                keys = liberty_keys(load_cell(self.kit, cell))
            except ConfigError as error:
                raise DiffError(f"the sample of {cell} cannot be mapped to its tables: {error}") from None
            self._keys[cell] = keys
        return self._keys[cell]

    def tables_of(self, key):
        cell, rest = key[0], key[1:]
        return sorted(table for table, keys in self._task_tables(cell).items() if rest in keys)

    def sampled(self, key):
        """False where a sample run leaves the entry out on purpose, other cells included."""
        if self.sample is None:
            return True
        if key[0] not in self.sample:
            return False
        return all(table in self.sample[key[0]] for table in self.tables_of(key))

    def cut(self, key):
        """True where the run built only a block of this table's grid."""
        if key[0] not in self.block:
            return False
        return any(table in self.block[key[0]] for table in self.tables_of(key))

    def left_out(self, key):
        return next((self.leave_out[name] for name in leave_out_keys(key) if name in self.leave_out), None)


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def _points(table):
    index_1, index_2, values = table
    if index_1 is None:
        return [((), values)]
    if index_2 is None:
        return [((x,), value) for x, value in zip(index_1, values)]
    return [((x, y), values[i][j]) for i, x in enumerate(index_1) for j, y in enumerate(index_2)]


def _near(value, axis):
    return next((k for k, v in enumerate(axis) if abs(v - value) <= SAME_POINT * max(abs(v), abs(value))),
                None)


def _inside(value, axis):
    low, high = axis[0], axis[-1]
    margin = SAME_POINT * max(abs(low), abs(high))
    return low - margin <= value <= high + margin


def _value_at(table, point):
    """The table's value at a point: held, interpolated, or None outside its grid."""
    index_1, index_2, values = table
    if not point:
        return values, False
    if len(point) == 1:
        k = _near(point[0], index_1)
        if k is not None:
            return values[k], False
        if not _inside(point[0], index_1):
            return None, False
        return lookup_1d(index_1, values, point[0]), True
    i, j = _near(point[0], index_1), _near(point[1], index_2)
    if i is not None and j is not None:
        return values[i][j], False
    if not (_inside(point[0], index_1) and _inside(point[1], index_2)):
        return None, False
    return lookup_2d(index_1, index_2, values, point[0], point[1]), True


def compare(a, b, tolerances):
    """Every entry of both runs, each run's points against the other's table."""
    scopes = {"A": Scope(a), "B": Scope(b)}
    sides = {"A": a, "B": b}
    shifts, missing, uncovered = [], [], []
    skipped = 0
    for key in sorted(set(a.tables) | set(b.tables), key=lambda k: tuple("" if v is None else str(v) for v in k)):
        held = [name for name in ("A", "B") if key in sides[name].tables]
        if len(held) == 1:
            other = "B" if held == ["A"] else "A"
            if not scopes[other].sampled(key):
                skipped += 1
                continue
            missing.append((key, held[0], other, _why_missing(sides[other], scopes[other], key)))
            continue
        if not (scopes["A"].sampled(key) and scopes["B"].sampled(key)):
            skipped += 1
            continue
        name = arc_class(key)
        seen = set()
        for mine, theirs in (("A", "B"), ("B", "A")):
            for point, value in _points(sides[mine].tables[key]):
                other, interpolated = _value_at(sides[theirs].tables[key], point)
                if other is None:
                    if not scopes[theirs].cut(key):
                        uncovered.append((key, point, mine, theirs))
                    continue
                # A grid point that both runs hold is compared once
                grid_point = tuple(float(f"{v:.9g}") for v in point)
                if not interpolated and grid_point in seen:
                    continue
                if not interpolated:
                    seen.add(grid_point)
                values = {mine: value, theirs: other}
                shift = values["B"] - values["A"]
                allowed = tolerance(tolerances, name, values["A"], values["B"], interpolated)
                shifts.append(Shift(key, point, values["A"], values["B"], theirs if interpolated else "",
                                    shift, allowed, name))
    return shifts, missing, uncovered, skipped


def _why_missing(side, scope, key):
    if key[0] not in scope.cells:
        return "not among its cells"
    reason = scope.left_out(key)
    if reason:
        return f"left out by its configuration: {reason}"
    tables = scope.tables_of(key)
    failures = [item for item in side.failed.get(key[0], [])
                if any(item.get("task", "").startswith(table) for table in tables)]
    if failures:
        first = failures[0]
        return f"failed: {first.get('task')} {first.get('point')} {first.get('reason')}"
    return "not written"


# -----------------------------------------------------------------------------
# Causes
# -----------------------------------------------------------------------------

def _short(value):
    return value[:12] if isinstance(value, str) and len(value) == 64 else value


def _extrapolated(manifest):
    low, high = TEMP_RANGE
    return not low <= float(manifest["config"]["temp"]) <= high


def without_tree(manifest):
    """True for a manifest written before kit files were keyed below the kit root as ngspice reads them."""
    return "kit_root" not in manifest


def tree_note(manifest, side):
    return (f"the manifest of {side} (bench source {_short(manifest['source'])}) holds no include tree as "
            f"ngspice reads it, so only the kit files that both hold are compared")


def file_causes(ma, mb):
    """Kit files that differ, by their path below each run's kit root."""
    found = []
    root_a, root_b = ma.get("kit_root"), mb.get("kit_root")
    if root_a and root_b and root_a != root_b:
        found.append(f"kit root {root_a} -> {root_b}")
    files_a = {below_root(path, [root_a, root_b]): digest for path, digest in ma["files"].items()}
    files_b = {below_root(path, [root_b, root_a]): digest for path, digest in mb["files"].items()}

    # An older manifest cannot tell a file that was not read from one it did not list
    partial = [tree_note(manifest, side) for side, manifest in (("A", ma), ("B", mb)) if without_tree(manifest)]
    found += partial
    only = {"A": [], "B": []} if partial else \
        {"A": sorted(set(files_a) - set(files_b)), "B": sorted(set(files_b) - set(files_a))}
    for side in ("A", "B"):
        if len(only[side]) > FILES_NAMED:
            found.append(f"{len(only[side])} kit files only in {side}, the first {only[side][0]}")
        else:
            found += [f"kit file {path} only in {side}" for path in only[side]]
    for path in sorted(set(files_a) & set(files_b)):
        if files_a[path] != files_b[path]:
            found.append(f"kit file {path} hash {_short(files_a[path])} -> {_short(files_b[path])}")
    return found


def _condition_causes(ma, mb):
    found = []
    ca, cb = ma["config"], mb["config"]
    for key, label, unit in (("corner", "corner", ""), ("vdd", "supply", " V"), ("temp", "temperature", " C")):
        if ca[key] != cb[key]:
            found.append(f"{label} {ca[key]:g}{unit} -> {cb[key]:g}{unit}" if unit
                         else f"{label} {ca[key]} -> {cb[key]}")
    flags = [name for name, manifest in (("A", ma), ("B", mb)) if _extrapolated(manifest)]
    if flags:
        found.append(f"model extrapolation in {' and '.join(flags)} (temperature outside {TEMP_RANGE[0]:g} to "
                     f"{TEMP_RANGE[1]:g} C)")
    return found


def causes(ma, mb, cell):
    """Every manifest field that differs between two runs, for one cell's entries."""
    found = _condition_causes(ma, mb)

    options_a, options_b = ma["simulator_options"], mb["simulator_options"]
    names = sorted({option for options in (options_a, options_b) for kind in options
                    for option in options[kind]})
    for option in names:
        kinds = sorted(kind for kind in set(options_a) | set(options_b)
                       if options_a.get(kind, {}).get(option) != options_b.get(kind, {}).get(option))
        if kinds:
            old = options_a.get(kinds[0], {}).get(option)
            new = options_b.get(kinds[0], {}).get(option)
            found.append(f"option {option} {old} -> {new} ({', '.join(kinds)} decks)")

    found += file_causes(ma, mb)
    netlist_a, netlist_b = ma["netlists"].get(cell), mb["netlists"].get(cell)
    if netlist_a != netlist_b:
        found.append(f"netlist of {cell} {_short(netlist_a)} -> {_short(netlist_b)}")

    # A manifest written before blocks holds no header digest, which tells nothing of its header
    header_a, header_b = ma.get("header"), mb.get("header")
    if header_a and header_b and header_a != header_b:
        found.append(f"header {_short(header_a)} -> {_short(header_b)}")
    for key, label in (("source", "bench source"), ("writer", "writer source"), ("ngspice", "ngspice")):
        if ma.get(key) != mb.get(key):
            found.append(f"{label} {_short(ma.get(key))} -> {_short(mb.get(key))}")
    return found


def cell_causes(a, b, cell):
    """Causes for one cell's entries, from the manifests of that cell's blocks on either side."""
    ma, mb = a.manifest_of(cell), b.manifest_of(cell)
    if ma is not None and mb is not None:
        return causes(ma, mb, cell)
    found = _condition_causes(a.manifest, b.manifest)
    return found + [f"no block of {cell} in {name}" for name, manifest in (("A", ma), ("B", mb)) if manifest is None]


def tree_notes(side):
    """A note for each manifest of a side that holds no include tree."""
    if side.blocks is None:
        return [tree_note(side.manifest, side.path)] if without_tree(side.manifest) else []
    return [tree_note(manifest, f"{cell} in {side.path}") for cell, manifest in side.blocks.items()
            if without_tree(manifest)]


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def _arc_text(key):
    cell, pin, related_pin, timing_type, when, table = key
    if timing_type == "capacitance":
        return f"{cell} {pin} {table}"
    condition = f" when {when}" if when else ""
    return f"{cell} {pin} {related_pin} {timing_type}{condition} {table}"


def _point_text(key, point):
    if not point:
        return ""
    timing_type, table = key[3], key[5]
    if timing_type == "min_pulse_width":
        axes = ("slew",)
    elif table.endswith("_constraint"):
        axes = ("related slew", "constrained slew")
    else:
        axes = ("input slew", "load")
    text = f" at {axes[0]} {point[0] * 1e9:.4f} ns"
    if len(point) == 2:
        text += f", load {point[1] * 1e12:.5f} pF" if axes[1] == "load" else f", {axes[1]} {point[1] * 1e9:.4f} ns"
    return text


@dataclass
class Group:
    """Printed findings of consecutive cells whose manifest causes are the same."""
    causes: str
    found: list = field(default_factory=list)

    def cells(self):
        return list(dict.fromkeys(cell for cell, _ in self.found))

    def printed(self):
        return [f"CAUSES {', '.join(self.cells())}: {self.causes}", *(line for _, line in self.found)]


def lines(a, b, tolerances):
    """Findings in groups that share their causes, and the counts of the comparison."""
    shifts, missing, uncovered, skipped = compare(a, b, tolerances)
    found = []
    for item in shifts:
        if not exceeds(item.shift, item.tolerance, item.arc_class):
            continue
        unit = UNITS[item.arc_class]
        name = UNIT_NAMES[unit]
        marks = {"A": " (interpolated)" if item.interpolated == "A" else "",
                 "B": " (interpolated)" if item.interpolated == "B" else ""}
        found.append((item.key[0], f"SHIFT {_arc_text(item.key)}{_point_text(item.key, item.point)}: "
                                   f"A {item.a / unit:.3f} {name}{marks['A']}, B {item.b / unit:.3f} {name}"
                                   f"{marks['B']}, shift {item.shift / unit:+.3f} {name} out of tolerance "
                                   f"{item.tolerance / unit:.3f} {name}"))
    for key, held, absent, reason in missing:
        found.append((key[0], f"MISSING {_arc_text(key)}: in {held}, not in {absent} ({reason})"))
    for key, point, held, absent in uncovered:
        found.append((key[0], f"UNCOVERED {_arc_text(key)}{_point_text(key, point)}: a point of {held} outside "
                              f"the grid of {absent}"))

    # Each cell's lines together, so that its causes head them once
    found.sort(key=lambda entry: entry[0])
    groups, listed = [], {}
    for cell, line in found:
        if cell not in listed:
            named = cell_causes(a, b, cell)
            listed[cell] = ", ".join(named) if named else "no manifest field differs"
        if not groups or groups[-1].causes != listed[cell]:
            groups.append(Group(listed[cell]))
        groups[-1].found.append((cell, line))

    counts = {"entries": len(shifts),
              "out_of_tolerance": sum(exceeds(s.shift, s.tolerance, s.arc_class) for s in shifts),
              "missing": len(missing), "uncovered": len(uncovered), "outside_sample": skipped}
    return groups, counts, shifts


def printed(groups):
    return [line for group in groups for line in group.printed()]


def count_line(a, b, counts):
    return (f"diff: A {a.path}, B {b.path}: {counts['entries']} entries compared, {counts['out_of_tolerance']} "
            f"shifted past their tolerance, {counts['missing']} arcs missing from one side, {counts['uncovered']} "
            f"points outside the other grid, {counts['outside_sample']} arcs outside the sample of one run")


def _arc_row(key):
    cell, pin, related_pin, timing_type, when, table = key
    arc = f"{pin}" if timing_type == "capacitance" else f"{related_pin} to {pin} {timing_type}"
    if when:
        arc += f" when {when}"
    return cell, arc, table


def _per_cell(side, pick):
    """A field of a side's manifests, given once where every block agrees and by cell where they differ."""
    cells = side.manifest["config"]["cells"]
    values = {cell: pick(side.manifest_of(cell)) for cell in cells}
    distinct = list(dict.fromkeys(values.values()))
    if len(distinct) == 1:
        return distinct[0]
    return ", ".join(f"{value} ({', '.join(cell for cell in cells if values[cell] == value)})" for value in distinct)


def _manifest_rows(a, b):
    rows = []
    for label, pick in (("Configuration", lambda m: m["config"]["name"]),
                        ("Corner, supply, temperature",
                         lambda m: f"{m['config']['corner']}, {m['config']['vdd']:g} V, {m['config']['temp']:g} C"),
                        ("Options", lambda m: ", ".join(f"{k} {v}" for k, v in sorted(m["config"]["options"].items()))),
                        ("Bench source", lambda m: _short(m["source"])),
                        ("Writer source", lambda m: _short(m.get("writer")) or "not recorded"),
                        ("ngspice", lambda m: m["ngspice"]),
                        ("Commit", lambda m: m.get("commit") or "not recorded"),
                        ("Flags", lambda m: "; ".join(m.get("flags", [])) or "none")):
        rows.append(f"| {label} | {_per_cell(a, pick)} | {_per_cell(b, pick)} |")
    return rows


def write_report(path, a, b, groups, counts, shifts, tolerances, note=""):
    """Short Markdown report of one diff: the runs, the causes and what moved."""
    lines_out = [f"# Regression diff, {a.manifest['config']['name']} against {b.manifest['config']['name']}", "",
                 f"Generated by `vodrift diff {a.path} {b.path} --report` (vodrift/diff.py) with the tolerances "
                 f"of vodrift/tolerances.toml.", ""]
    if note:
        lines_out += [note.strip(), ""]

    lines_out += ["## 1. Runs", "", "Run A and run B were made as listed below.", "",
                  "| Field | A | B |", "|---|---|---|", *_manifest_rows(a, b), ""]

    cells = sorted({key[0] for key in set(a.tables) | set(b.tables)})
    lines_out += ["## 2. Causes", "", "The manifest fields that differ are listed below for each cell.", "",
                  "| Cell | Causes |", "|---|---|"]
    for cell in cells:
        listed = cell_causes(a, b, cell)
        lines_out.append(f"| {cell} | {'; '.join(listed) if listed else 'no manifest field differs'} |")
    lines_out.append("")

    lines_out += ["## 3. Shifts", "",
                  f"{counts['entries']} entries were compared, {counts['out_of_tolerance']} shifted by more than "
                  f"their tolerance, {counts['missing']} arcs were held by one run only and {counts['uncovered']} "
                  f"points lay outside the other run's grid. {counts['outside_sample']} arcs lay outside the "
                  f"sample of one run and were not compared. Each arc class is listed below with its tolerance, "
                  f"its entries and its largest shift (B less A).", "",
                  "| Class | Tolerance | Entries | Out of tolerance | Largest shift | Largest relative shift |",
                  "|---|---|---:|---:|---:|---:|"]
    for name in CLASSES:
        mine = [s for s in shifts if s.arc_class == name]
        if not mine:
            continue
        unit = UNITS[name]
        absolute, relative = tolerances[name][:2]
        worst = max(mine, key=lambda s: abs(s.shift))
        worst_relative = max(abs(s.shift) / max(abs(s.a), abs(s.b)) if max(abs(s.a), abs(s.b)) else 0.0
                             for s in mine)
        lines_out.append(f"| {name} | {absolute / unit:g} {UNIT_NAMES[unit]} or {relative * 100:g}% | {len(mine)} | "
                         f"{sum(exceeds(s.shift, s.tolerance, name) for s in mine)} | "
                         f"{worst.shift / unit:+.3f} {UNIT_NAMES[unit]} | {worst_relative * 100:.2f}% |")
    lines_out.append("")

    moved = {}
    for item in shifts:
        if exceeds(item.shift, item.tolerance, item.arc_class):
            moved.setdefault(item.key, []).append(item)
    lines_out += ["## 4. Moved arcs", ""]
    if moved:
        lines_out += ["Every table with an entry out of tolerance is listed below with the count of such entries "
                      "and its largest shift.", "",
                      "| Cell | Arc | Table | Out of tolerance | Largest shift | A there | B there |",
                      "|---|---|---|---:|---:|---:|---:|"]
        for key in sorted(moved, key=lambda k: tuple("" if v is None else str(v) for v in k)):
            items = moved[key]
            worst = max(items, key=lambda s: abs(s.shift))
            unit = UNITS[worst.arc_class]
            name = UNIT_NAMES[unit]
            cell, arc, table = _arc_row(key)
            lines_out.append(f"| {cell} | {arc} | {table} | {len(items)} of "
                             f"{sum(1 for s in shifts if s.key == key)} | {worst.shift / unit:+.3f} {name} | "
                             f"{worst.a / unit:.3f} {name} | {worst.b / unit:.3f} {name} |")
    else:
        lines_out.append("No entry moved by more than its tolerance.")
    lines_out.append("")

    others = [Group(group.causes, [(cell, line) for cell, line in group.found if not line.startswith("SHIFT ")])
              for group in groups]
    others = [group for group in others if group.found]
    if others:
        lines_out += ["## 5. Arcs and points held by one run", "",
                      "The lines below were printed for arcs or points that only one run holds.", "", "```",
                      *printed(others), "```", ""]
    Path(path).write_text("\n".join(lines_out).rstrip("\n") + "\n")


# -----------------------------------------------------------------------------
# Spread of repeated runs
# -----------------------------------------------------------------------------

def spread(sides, tolerances):
    """Largest shift per arc class of every run against the first, over the entries all share."""
    if len(sides) < 2:
        raise DiffError("a spread needs at least two runs")
    first = sides[0]
    figures = {name: {"entries": 0, "absolute": 0.0, "relative": 0.0, "reached": 0} for name in CLASSES}
    for other in sides[1:]:
        shifts, missing, uncovered, _ = compare(first, other, tolerances)
        if missing or uncovered:
            raise DiffError(f"{other.path} does not hold the same arcs and points as {first.path}, so it is "
                            f"no repeated run of it")
        for name in CLASSES:
            mine = [s for s in shifts if s.arc_class == name]
            if not mine:
                continue
            entry = figures[name]
            entry["entries"] += len(mine)
            entry["reached"] += sum(not exceeds(s.tolerance, s.shift, name) for s in mine)
            entry["absolute"] = max(entry["absolute"], max(abs(s.shift) for s in mine))
            entry["relative"] = max(entry["relative"], max(abs(s.shift) / max(abs(s.a), abs(s.b))
                                                           for s in mine if max(abs(s.a), abs(s.b)) > 0))
    return figures


def repeated(first, other):
    """Causes that keep two runs from being repeats of one configuration, if any."""
    allowed = ("bench source ", "writer source ", "kit root ", "the manifest of ")
    shared = sorted(set(first.manifest["config"]["cells"]) & set(other.manifest["config"]["cells"]))
    if not shared:
        return ["no cell in common"]
    found = [cause for cell in shared
             for cause in cell_causes(first, other, cell) if not cause.startswith(allowed)]
    return list(dict.fromkeys(found))


def write_spread_report(path, sides, figures, tolerances, note=""):
    """Short Markdown report of the spread of repeated runs against the diff tolerances."""
    names = " ".join(side.path for side in sides)
    out = ["# Spread of repeated runs and the diff tolerances", "",
           f"Generated by `vodrift spread {names} --report` (vodrift/diff.py) with the tolerances of "
           f"vodrift/tolerances.toml.", ""]
    if note:
        out += [note.strip(), ""]
    out += ["## 1. Runs", "", "Each run below was compared with the first, over the entries that both hold.", "",
            "| Run | Configuration | Bench source | Writer source | ngspice |", "|---|---|---|---|---|"]
    for side in sides:
        out.append(f"| {side.path} | {_per_cell(side, lambda m: m['config']['name'])} | "
                   f"{_per_cell(side, lambda m: _short(m['source']))} | "
                   f"{_per_cell(side, lambda m: _short(m.get('writer')) or 'not recorded')} | "
                   f"{_per_cell(side, lambda m: m['ngspice'])} |")
    out += ["", "## 2. Spread", "",
            "The largest shift of each arc class over every run against the first is listed below with the "
            "tolerance of that class.", "",
            "| Class | Entries compared | Largest shift | Largest relative shift | Tolerance |",
            "|---|---:|---:|---:|---|"]
    for name in CLASSES:
        entry = figures[name]
        unit = UNITS[name]
        absolute, relative = tolerances[name][:2]
        held = (f"{entry['absolute'] / unit:.3f} {UNIT_NAMES[unit]}", f"{entry['relative'] * 100:.3f}%") \
            if entry["entries"] else ("none compared", "none compared")
        out.append(f"| {name} | {entry['entries']} | {held[0]} | {held[1]} | {absolute / unit:g} "
                   f"{UNIT_NAMES[unit]} or {relative * 100:g}% |")
    Path(path).write_text("\n".join(out) + "\n")
