# -----------------------------------------------------------------------------
# vodrift/liberty/reader.py : timing tables read back from Liberty
# -----------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group

from vodrift.liberty.writer import capacitance_scale, time_scale

TABLE_NAMES = (
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
    "rise_constraint",
    "fall_constraint",
)

CAPACITANCE_ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance")


@dataclass(frozen=True)
class LibraryUnits:
    time_unit: float             # seconds in one library time unit
    capacitive_load_unit: float  # farads in one library load unit


# -----------------------------------------------------------------------------
# Parsing
# -----------------------------------------------------------------------------

def _text(value) -> str | None:
    if value is None:
        return None
    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value)


def _name(group) -> str | None:
    return _text(group.args[0]) if group.args else None


def load_library(path) -> Group:
    """Parse a Liberty file, raising ValueError when it does not parse."""
    path = Path(path)
    text = path.read_text()

    # The parser raises its own errors, and assertions on odd input
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise ValueError(f"{path}: Liberty does not parse: {error}") from error
    if library.group_name != "library":
        raise ValueError(f"{path}: top group is {library.group_name}, not library")
    return library


def _pins(cell):
    for group in cell.groups:
        if group.group_name == "pin":
            yield group
        elif group.group_name in ("bus", "bundle"):
            yield from group.get_groups("pin")


def _single(group, key: str, where: str):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise ValueError(f"{where}: {key} given {len(values)} times")
    return values[0] if values else None


# -----------------------------------------------------------------------------
# Units
# -----------------------------------------------------------------------------

def read_units(path) -> LibraryUnits:
    """Seconds and farads in one library time unit and load unit."""
    library = load_library(path)
    time_unit = _single(library, "time_unit", f"{path}")
    load_unit = _single(library, "capacitive_load_unit", f"{path}")
    if time_unit is None or load_unit is None:
        raise ValueError(f"{path}: time_unit or capacitive_load_unit missing")
    try:
        return LibraryUnits(time_scale(_text(time_unit)), capacitance_scale(load_unit))
    except (TypeError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from error


# -----------------------------------------------------------------------------
# Numbers in quoted lists
# -----------------------------------------------------------------------------

def _numbers(strings, where: str) -> list[list[float]]:
    """One list of floats per quoted string."""
    if not isinstance(strings, list):
        strings = [strings]
    rows = []
    for string in strings:
        text = _text(string).replace("\\\n", " ")
        fields = [field.strip() for field in text.split(",")]
        try:
            rows.append([float(field) for field in fields if field])
        except ValueError:
            raise ValueError(f"{where}: {text!r} is not a list of numbers") from None
    return rows


def _index(group, number: int, where: str) -> list[float] | None:
    strings = _single(group, f"index_{number}", where)
    if strings is None:
        return None
    rows = _numbers(strings, f"{where} index_{number}")
    return [value for row in rows for value in row]


# -----------------------------------------------------------------------------
# Timing tables
# -----------------------------------------------------------------------------

def _templates(library) -> dict[str, Group]:
    return {_name(group): group for group in library.get_groups("lu_table_template")}


def _table(group, templates: dict, where: str) -> dict:
    template_name = _name(group)
    template = templates.get(template_name)

    # An index in the table overrides the one in its template
    index, variables = [], []
    for number in (1, 2, 3):
        axis = _index(group, number, where)
        if axis is None and template is not None:
            axis = _index(template, number, f"{where} template {template_name}")
        index.append(axis)
        variable = _single(template, f"variable_{number}", where) if template else None
        variables.append(_text(variable))

    if index[0] is None:
        raise ValueError(f"{where}: no index_1 in the table or template {template_name}")
    if index[2] is not None:
        raise ValueError(f"{where}: 3-D tables are not supported")

    strings = _single(group, "values", where)
    if strings is None:
        raise ValueError(f"{where}: no values")
    rows = _numbers(strings, f"{where} values")

    size_1 = len(index[0])
    if index[1] is None:
        values = [value for row in rows for value in row]
        if len(values) != size_1:
            raise ValueError(f"{where}: {len(values)} values for index_1 of {size_1}")
    else:
        size_2 = len(index[1])
        if len(rows) != size_1 or any(len(row) != size_2 for row in rows):
            shape = "x".join(str(len(row)) for row in rows)
            raise ValueError(f"{where}: values rows {shape} for a {size_1}x{size_2} index")
        values = rows

    return {
        "index_1": index[0],
        "index_2": index[1],
        "values": values,
        "variable_1": variables[0],
        "variable_2": variables[1] if index[1] is not None else None,
    }


def read_timing_tables(path) -> list[dict]:
    """Every delay, transition and constraint table, in library units."""
    library = load_library(path)
    templates = _templates(library)
    tables = []
    for cell in library.get_groups("cell"):
        cell_name = _name(cell)
        for pin in _pins(cell):
            pin_name = _name(pin)
            for timing in pin.get_groups("timing"):
                where = f"{path}: cell {cell_name} pin {pin_name}"
                related_pin = _text(_single(timing, "related_pin", where))
                timing_type = _text(_single(timing, "timing_type", where)) or "combinational"
                where = f"{where} (related {related_pin}, {timing_type})"
                arc = {
                    "cell": cell_name,
                    "pin": pin_name,
                    "related_pin": related_pin,
                    "timing_type": timing_type,
                    "timing_sense": _text(_single(timing, "timing_sense", where)),
                    "when": _text(_single(timing, "when", where)),
                }
                for group in timing.groups:
                    if group.group_name not in TABLE_NAMES:
                        continue
                    table = _table(group, templates, f"{where} table {group.group_name}")
                    tables.append({**arc, "table": group.group_name, **table})
    return tables


# -----------------------------------------------------------------------------
# Pin capacitance
# -----------------------------------------------------------------------------

def read_pin_capacitances(path) -> dict[str, dict[str, dict[str, float | None]]]:
    """Pin capacitances by cell and pin, in library units, None when absent."""
    library = load_library(path)
    capacitances = {}
    for cell in library.get_groups("cell"):
        cell_name = _name(cell)
        pins = capacitances.setdefault(cell_name, {})
        for pin in _pins(cell):
            pin_name = _name(pin)
            where = f"{path}: cell {cell_name} pin {pin_name}"
            entry = {}
            for attribute in CAPACITANCE_ATTRIBUTES:
                value = _single(pin, attribute, where)
                try:
                    entry[attribute] = None if value is None else float(value)
                except (TypeError, ValueError):
                    raise ValueError(f"{where}: {attribute} {value!r} is not a number") from None
            pins[pin_name] = entry
    return capacitances
