# -----------------------------------------------------------------------------
# vodrift/kits/common.py : netlist and Liberty header readers
# -----------------------------------------------------------------------------

import math
import re
from pathlib import Path

from liberty.parser import parse_liberty


class KitError(ValueError):
    pass


UNIT_KEYS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
             "pulling_resistance_unit")
THRESHOLD_KEYS = tuple(f"{kind}_pct_{edge}"
                       for kind in ("input_threshold", "output_threshold",
                                    "slew_lower_threshold", "slew_upper_threshold")
                       for edge in ("rise", "fall"))


# -----------------------------------------------------------------------------
# SPICE netlist
# -----------------------------------------------------------------------------

def subckt_text(path, cell):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"netlist not found: {path}")
    lines = path.read_text().splitlines()
    out = []
    inside = False
    for line in lines:
        words = line.split()
        if not inside and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
        if inside:
            out.append(line)
            if words and words[0].lower() == ".ends":
                return "\n".join(out) + "\n"
    raise KitError(f"{path}: no subcircuit {cell}")


def subckt_ports(text):
    first = text.splitlines()[0].split()
    return first[2:]


def device_table(text, scale=1.0):
    rows = []
    for line in text.splitlines()[1:]:
        words = line.split()
        if not words or words[0].lower() == ".ends" or words[0].startswith("*"):
            continue
        params = dict(w.split("=", 1) for w in words if "=" in w)
        nodes = [w for w in words[1:] if "=" not in w]
        try:
            rows.append({
                "name": words[0],
                "model": nodes[-1],
                "nodes": nodes[:-1],
                "w_um": _microns(params.get("w"), scale),
                "l_um": _microns(params.get("l"), scale),
                "m": _number(params.get("m", params.get("mult", "1"))),
            })
        except KitError as error:
            raise KitError(f"device {words[0]}: {error}") from None
    return rows


# SPICE scale factors; letters after a number or its factor are ignored, as ngspice does
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
_SPICE_NUMBER = re.compile(r"([0-9]+\.?[0-9]*|\.[0-9]+)(e[+-]?[0-9]+)?(meg|mil|[tgkmunpfa])?[a-z]*")


def _number(text):
    """A positive SPICE number with its scale factor."""
    match = _SPICE_NUMBER.fullmatch(text.lower())
    if not match:
        raise KitError(f"'{text}' is not a SPICE number")
    value = float(match.group(1) + (match.group(2) or "")) * SUFFIXES.get(match.group(3), 1.0)
    if not math.isfinite(value) or value <= 0:
        raise KitError(f"'{text}' is not a positive finite size")
    return value


def _microns(text, scale):
    if text is None:
        return None
    return round(_number(text) * scale * 1e6, 6)


# -----------------------------------------------------------------------------
# Shipped Liberty
# -----------------------------------------------------------------------------

def nearest_liberty(folder, library, corner, vdd, temp):
    folder = Path(folder)
    pattern = re.compile(rf"{re.escape(library)}__([a-z]+)_(n?)(\d+)C_(\d)v(\d+)\.lib$")
    best = None
    for path in sorted(folder.glob(f"{library}__*.lib")):
        match = pattern.match(path.name)
        if not match or match.group(1) != corner:
            continue
        file_temp = (-1 if match.group(2) else 1) * int(match.group(3))
        file_vdd = int(match.group(4)) + int(match.group(5)) / 100.0
        distance = (abs(file_vdd - vdd) / 0.05, abs(file_temp - temp) / 25.0)
        if best is None or distance < best[0]:
            best = (distance, path)
    if best is None:
        raise KitError(f"{folder}: no shipped Liberty for corner '{corner}'")
    return best[1]


def _header_text(path):
    text = Path(path).read_text()
    cut = re.search(r"^\s*cell\s*\(", text, re.M)
    if not cut:
        raise KitError(f"{path}: no cell group, cannot find the end of the header")
    return text[:cut.start()] + "\n}\n"


def _simple(library, key):
    value = library[key] if key in library else None
    if value is None:
        return None
    return str(value).strip('"')


def parse_header(path):
    path = Path(path)
    try:
        library = parse_liberty(_header_text(path))
    except KitError:
        raise
    except Exception as error:
        raise KitError(f"{path}: header does not parse ({error})") from None

    units = {}
    for key in UNIT_KEYS:
        value = _simple(library, key)
        if value is None:
            raise KitError(f"{path}: header has no {key}")
        units[key] = value
    load_unit = library.get_attributes("capacitive_load_unit")
    if not load_unit:
        raise KitError(f"{path}: header has no capacitive_load_unit")
    scale, unit = load_unit[0]
    units["capacitive_load_unit"] = [float(scale), str(unit).strip('"').lower()]

    thresholds = {}
    for key in THRESHOLD_KEYS:
        value = _simple(library, key)
        if value is None:
            raise KitError(f"{path}: header has no {key}")
        thresholds[key] = float(value)

    derate = _simple(library, "slew_derate_from_library")
    if derate is None:
        raise KitError(f"{path}: header has no slew_derate_from_library")

    conditions = {}
    groups = library.get_groups("operating_conditions")
    if groups:
        group = groups[0]
        conditions = {"name": str(group.args[0]).strip('"'),
                      "process": float(group["process"]),
                      "voltage": float(group["voltage"]),
                      "temperature": float(group["temperature"])}

    sources = {key: str(path) for key in list(units) + list(thresholds)}
    sources["slew_derate_from_library"] = str(path)
    return {
        "source": str(path),
        "units": units,
        "thresholds": thresholds,
        "slew_derate_from_library": float(derate),
        "kit_operating_conditions": conditions,
        "sources": sources,
    }


def cell_block(text, cell):
    start = re.search(rf'cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', text)
    if not start:
        raise KitError(f"shipped Liberty has no cell {cell}")
    depth = 0
    for position in range(start.end() - 1, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[start.start():position + 1]
    raise KitError(f"shipped Liberty: cell {cell} is not closed")


def pg_pins_from_block(block, path, cell):
    pins = []
    for match in re.finditer(r'pg_pin\s*\(\s*"?([\w]+)"?\s*\)\s*{([^}]*)}', block):
        body = dict(re.findall(r'(\w+)\s*:\s*"?([\w]+)"?\s*;', match.group(2)))
        if "pg_type" not in body or "voltage_name" not in body:
            raise KitError(f"{path}: pg_pin {match.group(1)} of {cell} lacks pg_type or voltage_name")
        pin = {"name": match.group(1), "pg_type": body["pg_type"], "voltage_name": body["voltage_name"]}
        for key in ("related_bias_pin", "physical_connection"):
            if key in body:
                pin[key] = body[key]
        pins.append(pin)
    if not pins:
        raise KitError(f"{path}: cell {cell} has no pg_pin group")
    return pins
