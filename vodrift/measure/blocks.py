# -----------------------------------------------------------------------------
# vodrift/measure/blocks.py : one block per cell, merged into a configuration's library
# -----------------------------------------------------------------------------
#
# A block is the run of one cell of a configuration: its own run folder
# (RUN/cells/CELL/) with the cell's netlist, header, decks, results and a
# manifest that names everything the cell's values hang on.  A configuration's
# library is merged from one block per cell, so one cell can be built again
# without simulating the others, and the diff takes its causes per cell.

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from vodrift.config import ROOT, ConfigError, load_cell
from vodrift.kits import adapter as kit_adapter
from vodrift.measure import run
from vodrift.measure.run import RunError

BLOCKS = "cells"

# Files of a block that the library is written from, kept in the run record
BLOCK_FILES = ("manifest.json", "header.json", "results.json")

# Configuration fields that a block must share with the configuration it is merged into
IDENTITY = ("name", "kit", "corner", "vdd", "temp", "options", "search", "mc", "sample", "block")

# Fields of a block manifest that serve the freshness check and stay out of the library's comment
FRESHNESS = ("decks", "windows")

# Files of a run folder that describe its last merge, cleared by every build
MERGED_FILES = ("manifest.json", "header.json", "results.json", "stats.json")

LIBRARY_MANIFEST_PREFIX = "Manifest: "
BLOCK_MANIFEST_PREFIX = "Manifest of "


class BlockError(ConfigError):
    pass


def block_folder(folder, cell):
    return Path(folder) / BLOCKS / cell


def cell_config(config, cell):
    """The configuration cut to one cell: its sample, block and leave_out entries alone."""
    sub = dict(config)
    sub["cells"] = [cell]
    sample = config.get("sample")
    sub["sample"] = None if sample is None else ({cell: sample[cell]} if cell in sample else {})
    blocks = config.get("block") or {}
    sub["block"] = {cell: blocks[cell]} if cell in blocks else None
    sub["leave_out"] = {key: reason for key, reason in (config.get("leave_out") or {}).items()
                        if key.split("/")[0] == cell}
    return sub


def identity(config):
    return {key: config.get(key) for key in IDENTITY}


def commit():
    """The commit of the bench, with '-dirty' where a bench, writer or configuration file differs from it.

    Generated libraries, records and reports do not count, because a run writes them into the tree.
    """
    paths = [*run.BENCH_SOURCES, *run.WRITER_SOURCES, "configs"]
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              timeout=60)
        changed = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=ROOT, capture_output=True,
                                 text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    if head.returncode != 0 or changed.returncode != 0 or not head.stdout.strip():
        return "unknown"
    return head.stdout.strip() + ("-dirty" if changed.stdout.strip() else "")


# -----------------------------------------------------------------------------
# Headers
# -----------------------------------------------------------------------------

def kit_header(config, adapter, cells):
    """Header that the configuration reads from the kit for the given cells."""
    header = adapter.header(config["corner"], config["vdd"], config["temp"], list(cells))
    header["operating_conditions"] = {"name": run.library_stem(config), "process": 1.0,
                                      "voltage": config["vdd"], "temperature": config["temp"]}
    header["sources"]["operating_conditions"] = "configuration"
    return header


def union_header(headers):
    """One header for several cells' decks: the shared fields once, each cell's pins and area."""
    headers = list(headers)
    merged = json.loads(json.dumps(headers[0]))
    for header in headers[1:]:
        for key in ("pg_pins", "area"):
            merged[key].update(header[key])
        merged["voltage_map"].update(header["voltage_map"])
    return merged


# -----------------------------------------------------------------------------
# Building blocks
# -----------------------------------------------------------------------------

def _windows(tasks):
    """Slowest delays that timed a cell's standing searches, as [slew, seconds] pairs."""
    found = {}
    for task in tasks:
        for slew, value in (task.spec.get("windows") or {}).items():
            found[slew] = value
    return [[slew, found[slew]] for slew in sorted(found)]


def build(config, folder, names, workers, label=None):
    """Blocks of the named cells in FOLDER/cells/, simulated in one pool; returns results and stats by cell."""
    folder = Path(folder)
    unknown = [name for name in names if name not in config["cells"]]
    if unknown:
        raise ConfigError(f"{config['path']}: names no cell {', '.join(unknown)} (cells: {', '.join(config['cells'])})")
    cells = {name: load_cell(config["kit"], name) for name in names}

    # Sample and blocks are checked before anything of an earlier run is cleared
    tasks = run.select_tasks(config, cells)
    for name in MERGED_FILES:
        (folder / name).unlink(missing_ok=True)
    prepared = {}
    for name in names:
        prepared[name] = run.prepare(cell_config(config, name), block_folder(folder, name))
    adapter = next(iter(prepared.values()))[0]
    header = union_header(prepared[name][2] for name in names)
    netlists = {name: prepared[name][3][name] for name in names}
    folders = {name: block_folder(folder, name) for name in names}

    collected, stats = run.simulate(config, folders, tasks, adapter, cells, header, netlists, workers,
                                    label or config["name"])
    built = {}
    for name in names:
        _, _, own_header, _, manifest = prepared[name]
        results = run.assemble({name: cells[name]}, collected, own_header, config["vdd"], run.blocks_of(config))
        where = folders[name]
        (where / "results.json").write_text(json.dumps(results, indent=1) + "\n")
        own = {"cells": {name: stats["cells"].get(name, {})}, "digests": {name: stats["digests"].get(name, {})},
               "read_back": stats["read_back_by_cell"].get(name, 0)}
        (where / "stats.json").write_text(json.dumps(own, indent=1) + "\n")
        manifest["cell"] = name
        manifest["run"] = f"vodrift run configs/{config['name']}.toml --cell {name}"
        manifest["commit"] = commit()
        manifest["decks"] = dict(sorted(stats["digests"].get(name, {}).items()))
        manifest["windows"] = _windows(tasks.get(name, []))
        (where / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
        built[name] = results[name]
    return built, stats


# -----------------------------------------------------------------------------
# Freshness: is a block still what the bench would build?
# -----------------------------------------------------------------------------

def stale(config, cell, block, scratch):
    """Why a block differs from what the bench builds now, or None where every deck and input is the same.

    The decks are generated, not run: the window decks first, then every
    other deck from the windows that the block recorded, which the window
    decks give again when they are the same.  scratch is a folder of its
    own, where the netlist and manifest of the check are written, since
    prepare clears the results of the folder it is given.
    """
    block = Path(block)
    try:
        recorded = json.loads((block / "manifest.json").read_text())
    except FileNotFoundError:
        return "no block"
    except (OSError, json.JSONDecodeError) as error:
        return f"block manifest unreadable ({error})"
    for name in BLOCK_FILES:
        if not (block / name).is_file():
            return f"block has no {name}"
    if not isinstance(recorded, dict) or "decks" not in recorded or "windows" not in recorded:
        return "block manifest names no decks"

    sub = cell_config(config, cell)
    made = recorded.get("config") or {}
    differ = [key for key in IDENTITY if made.get(key) != sub.get(key)]
    if differ:
        return f"the block was run with other {', '.join(differ)}"
    adapter, cells, header, netlists, manifest = run.prepare(sub, scratch)
    for key, label in (("ngspice", "ngspice version"), ("netlists", "netlist"), ("header", "header"),
                       ("simulator_options", "simulator options"), ("kit_root", "kit root")):
        if recorded.get(key) != manifest.get(key):
            return f"{label} differs"
    if recorded.get("files") != manifest["files"]:
        changed = sorted(set(recorded.get("files") or {}) ^ set(manifest["files"])
                         | {path for path in manifest["files"]
                            if (recorded.get("files") or {}).get(path) not in (None, manifest["files"][path])})
        return f"kit file {changed[0]} differs" + (f" with {len(changed) - 1} more" if len(changed) > 1 else "")

    tasks = run.select_tasks(sub, cells)
    standing, delays = run.window_plan(cells, tasks)
    digests = {}
    if standing:
        work, meta = run.plan_decks(sub, scratch, delays, adapter, cells, header, netlists,
                                    prefix=run.WINDOW_PREFIX, jobs_of=run.window_jobs(cells))
        digests.update({Path(folder).name: digest for (folder, *_), (_, _, digest) in zip(work, meta)})
        windowed = {name: digest for name, digest in recorded["decks"].items()
                    if name.startswith(run.WINDOW_PREFIX)}
        if windowed != digests:
            return "a window deck differs"
        slowest = {slew: value for slew, value in recorded["windows"]}
        for kept in standing.values():
            for task in kept:
                task.spec["windows"] = slowest
    work, meta = run.plan_decks(sub, scratch, tasks, adapter, cells, header, netlists)
    digests.update({Path(folder).name: digest for (folder, *_), (_, _, digest) in zip(work, meta)})
    if digests != recorded["decks"]:
        changed = sorted(name for name in set(digests) | set(recorded["decks"])
                         if digests.get(name) != recorded["decks"].get(name))
        return f"deck {changed[0]} differs" + (f" with {len(changed) - 1} more" if len(changed) > 1 else "")
    return None


# -----------------------------------------------------------------------------
# Merge
# -----------------------------------------------------------------------------

def read_block(folder):
    folder = Path(folder)
    found = {}
    for name in BLOCK_FILES:
        path = folder / name
        try:
            found[name] = json.loads(path.read_text())
        except FileNotFoundError:
            raise BlockError(f"{folder}: the block has no {name}") from None
        except (OSError, json.JSONDecodeError) as error:
            raise BlockError(f"{path}: not readable as JSON ({error})") from None
    manifest = found["manifest.json"]
    if not isinstance(manifest, dict) or not isinstance(manifest.get("config"), dict) \
            or not isinstance(manifest["config"].get("cells"), list) or len(manifest["config"]["cells"]) != 1:
        raise BlockError(f"{folder}/manifest.json: no block manifest of one cell")
    cell = manifest["config"]["cells"][0]
    results = found["results.json"]
    if not isinstance(results, dict) or set(results) != {cell}:
        raise BlockError(f"{folder}/results.json: holds {sorted(results) if isinstance(results, dict) else results!r}, "
                         f"not the results of {cell} alone")
    return {"folder": folder, "cell": cell, "manifest": manifest, "header": found["header.json"],
            "results": results[cell]}


def blocks_in(folder, config):
    """The blocks of a run folder or run record for the configuration's cells, in its order."""
    folder = Path(folder)
    if not (folder / BLOCKS).is_dir() and (folder / "results.json").is_file():
        raise BlockError(f"{folder}: holds one run of all its cells, made before libraries were merged from "
                         f"one block per cell; build it again")
    return [read_block(block_folder(folder, cell)) for cell in config["cells"]]


def results_of(folder, cells):
    """Results of the given cells from their blocks in a run folder or run record."""
    results = {}
    for cell in cells:
        results.update({cell: read_block(block_folder(folder, cell))["results"]})
    return results


def check_blocks(config, blocks, adapter):
    """Refuse a merge that lacks a cell, holds one twice or takes a block of another run."""
    seen = {}
    for block in blocks:
        if block["cell"] in seen:
            raise BlockError(f"two blocks of {block['cell']}: {seen[block['cell']]} and {block['folder']}")
        seen[block["cell"]] = block["folder"]
    missing = [cell for cell in config["cells"] if cell not in seen]
    if missing:
        raise BlockError(f"{config['path']}: no block of {', '.join(missing)}; the library would drop "
                         f"{'it' if len(missing) == 1 else 'them'}")
    extra = [cell for cell in seen if cell not in config["cells"]]
    if extra:
        raise BlockError(f"{config['path']}: names no cell {', '.join(extra)}, whose block was given")
    for block in blocks:
        sub = identity(cell_config(config, block["cell"]))
        made = {key: block["manifest"]["config"].get(key) for key in IDENTITY}
        differ = [key for key in IDENTITY if made[key] != sub[key]]
        if differ:
            raise BlockError(f"{block['folder']}: the block of {block['cell']} was run with other "
                             f"{', '.join(differ)} than {config['path']} names")
        wanted = run.header_digest(kit_header(config, adapter, [block["cell"]]), adapter.pdk_root())
        if run.header_digest(block["header"], adapter.pdk_root()) != wanted:
            raise BlockError(f"{block['folder']}: the block of {block['cell']} was measured under another header "
                             f"than {config['path']} reads from the kit")
    by_cell = {block["cell"]: block for block in blocks}
    return [by_cell[cell] for cell in config["cells"]]


def library_manifest(config, blocks, writer):
    return {"config": {key: config.get(key) for key in (*IDENTITY, "cells", "leave_out")},
            "writer": writer,
            "blocks": {block["cell"]: {"run": block["manifest"].get("run"), "commit": block["manifest"].get("commit"),
                                       "source": block["manifest"]["source"],
                                       "ngspice": block["manifest"]["ngspice"]} for block in blocks}}


def embedded(block, writer):
    """A block's manifest as the library's comment carries it, with the writer of the text."""
    kept = {key: value for key, value in block["manifest"].items()
            if key not in FRESHNESS and key != "header_sources"}
    kept = json.loads(json.dumps(kept))
    kept["writer"] = writer
    return kept


def merge(config, blocks, path, records=()):
    """The configuration's library from one block per cell, written again with the current writer."""
    from vodrift.liberty.writer import write_library

    adapter = kit_adapter(config["kit"])
    blocks = check_blocks(config, blocks, adapter)
    header = kit_header(config, adapter, config["cells"])
    writer = run.source_hash(names=run.WRITER_SOURCES)
    results = run.leave_out({block["cell"]: block["results"] for block in blocks}, config.get("leave_out", {}))
    cells = [(load_cell(config["kit"], block["cell"]), results[block["cell"]]) for block in blocks]

    flags = list(dict.fromkeys(flag for block in blocks for flag in block["manifest"].get("flags", [])))
    lines = [f"Library: configs/{config['name']}.toml, merged from {len(blocks)} "
             f"block{'s' if len(blocks) != 1 else ''} by writer source {writer[:12]}"]
    for block in blocks:
        manifest = block["manifest"]
        lines.append(f"Block {block['cell']}: {manifest.get('run')}, commit {manifest.get('commit', 'unknown')}, "
                     f"ngspice {manifest['ngspice']}, bench source {manifest['source'][:12]}")
    lines.append(LIBRARY_MANIFEST_PREFIX + json.dumps(library_manifest(config, blocks, writer), sort_keys=True))
    for block in blocks:
        lines.append(f"{BLOCK_MANIFEST_PREFIX}{block['cell']}: " + json.dumps(embedded(block, writer),
                                                                             sort_keys=True))
    written = write_library(path, f"vodrift_{config['name']}", header, cells, "\n".join(lines), flags)
    for record, prune in records:
        write_record(record, config, blocks, header, writer, prune)
    return written


def write_record(record, config, blocks, header, writer, prune=True):
    """The run record beside a library: its manifest and header, and every block it was merged from.

    With prune, blocks of cells that the library does not hold are taken out
    of the record; a run folder keeps them, with their decks, and gains the
    union of the merged blocks' results.
    """
    record = Path(record)
    held = record / BLOCKS
    record.mkdir(parents=True, exist_ok=True)
    if prune:
        # A record made before blocks held one run's results, which no block describes
        for name in ("results.json", "stats.json"):
            (record / name).unlink(missing_ok=True)
        named = {block["cell"] for block in blocks}
        for folder in held.iterdir() if held.is_dir() else ():
            if folder.name not in named:
                shutil.rmtree(folder)
    for block in blocks:
        target = held / block["cell"]
        if target.resolve() == Path(block["folder"]).resolve():
            continue
        if target.exists():
            shutil.rmtree(target)
        target.mkdir(parents=True)
        for name in BLOCK_FILES:
            (target / name).write_bytes((Path(block["folder"]) / name).read_bytes())
    (record / "header.json").write_text(json.dumps(header, indent=1) + "\n")
    (record / "manifest.json").write_text(json.dumps(library_manifest(config, blocks, writer), indent=1) + "\n")
    if not prune:
        # A run folder also holds the union of its blocks' results, which the checks of a whole run read
        (record / "results.json").write_text(json.dumps({block["cell"]: block["results"] for block in blocks},
                                                        indent=1) + "\n")


def note(message):
    print(message, file=sys.stderr)
