# -----------------------------------------------------------------------------
# vodrift/kits/sky130.py : sky130A adapter for sky130_fd_sc_hd
# -----------------------------------------------------------------------------

import os
import re
from pathlib import Path

from vodrift.kits.common import (KitError, cell_block, device_table, nearest_liberty,
                                 parse_header, pg_pins_from_block, subckt_text)

NAME = "sky130A"
LIBRARY = "sky130_fd_sc_hd"
CORNERS = ("tt", "ss", "ff", "sf", "fs")

# Step control, from the step study in reports/convergence_sky130.md.  The
# charge tolerance sits below the charge of a 1 fF node at 1 mV, so the
# truncation error check governs the step inside each switching event and the
# largest step only bounds the quiet stretches between them
MAX_STEP = 20e-12
TOLERANCES = {"chgtol": 1e-18, "trtol": 0.25}

# Output slews at the largest loads are read off edges of a nanosecond or
# more, where 20 ps steps put the slew thresholds between distant points
DELAY_MAX_STEP = 5e-12

# Simulator options of the step study, per kind of deck; a run with others is flagged
STUDY_REPORT = "reports/convergence_sky130.md"
STUDIED = {kind: {"method": "gear", "reltol": 1e-4, **TOLERANCES, "maxstep": step}
           for kind, step in (("search", MAX_STEP), ("delay", DELAY_MAX_STEP))}

SUPPLY_LEVELS = {"primary_power": "vdd", "nwell": "vdd", "primary_ground": "gnd", "pwell": "gnd"}


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"


def _paths():
    root = pdk_root()
    return {
        "models": root / "libs.tech" / "combined" / "sky130.lib.spice",
        "spiceinit": root / "libs.tech" / "combined" / "spinit",
        "netlist": root / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice",
        "liberty": root / "libs.ref" / LIBRARY / "lib",
        "lef": root / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef",
    }


# -----------------------------------------------------------------------------
# Models
# -----------------------------------------------------------------------------

def model_lines(corner):
    if corner not in CORNERS:
        raise KitError(f"sky130A has no corner '{corner}' (known: {', '.join(CORNERS)})")
    models = _paths()["models"]
    if not models.is_file():
        raise KitError(f"sky130A model library not found: {models}")
    return [f'.lib "{models}" {corner}']


def spiceinit_lines():
    path = _paths()["spiceinit"]
    if not path.is_file():
        raise KitError(f"sky130A spinit not found: {path}")
    return [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]


def model_files():
    return [_paths()["models"]]


def spiceinit_file():
    return _paths()["spiceinit"]


# -----------------------------------------------------------------------------
# Cell views
# -----------------------------------------------------------------------------

def netlist_file():
    return _paths()["netlist"]


def cell_netlist(cell):
    return subckt_text(_paths()["netlist"], cell)


def devices(cell):
    # The kit model library sets .option scale=1.0u, so w=420000u is 0.42 um
    return device_table(cell_netlist(cell), scale=1e-6)


def area(cell):
    lef = _paths()["lef"]
    text = lef.read_text()
    match = re.search(rf"MACRO {re.escape(cell)}\s*\n(.*?)END {re.escape(cell)}", text, re.S)
    if not match:
        raise KitError(f"{lef}: no MACRO {cell}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
    if not size:
        raise KitError(f"{lef}: MACRO {cell} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


# -----------------------------------------------------------------------------
# Liberty header
# -----------------------------------------------------------------------------

def liberty_file(corner, vdd, temp):
    return nearest_liberty(_paths()["liberty"], LIBRARY, corner, vdd, temp)


def header(corner, vdd, temp, cells):
    path = liberty_file(corner, vdd, temp)
    result = parse_header(path)

    text = path.read_text()
    pg_pins = {}
    for cell in cells:
        pg_pins[cell] = pg_pins_from_block(cell_block(text, cell), path, cell)
    result["pg_pins"] = pg_pins
    result["area"] = {cell: area(cell) for cell in cells}
    result["sources"]["pg_pins"] = str(path)
    result["sources"]["area"] = str(_paths()["lef"])

    levels = {"vdd": vdd, "gnd": 0.0}
    voltage_map = {}
    for pins in pg_pins.values():
        for pin in pins:
            voltage_map[pin["voltage_name"]] = levels[SUPPLY_LEVELS[pin["pg_type"]]]
    result["voltage_map"] = voltage_map
    result["sources"]["voltage_map"] = "configuration vdd, pg_type of the kit's pg_pin groups"
    result["kit"] = NAME
    return result


def supply_level(pg_type):
    return SUPPLY_LEVELS[pg_type]
