# -----------------------------------------------------------------------------
# vodrift/measure/run.py : one configuration from decks to results
# -----------------------------------------------------------------------------

import hashlib
import json
import math
import os
import sys
from pathlib import Path

from vodrift import inputs, spice
from vodrift.inputs import sha256
from vodrift.config import ROOT, SEARCH, ConfigError, load_cell
from vodrift.kits import adapter as kit_adapter
from vodrift.measure import benches, decks

# Window decks are named apart from the decks they time
WINDOW_PREFIX = "window_"

# One grid's worth of points per deck, so a model read is spread over many points
DELAY_POINTS_PER_DECK = 49
SEEDED_POINTS_PER_DECK = 121
PS = 1e-12


# A search that widened more often than this closed far from its prediction;
# such points are listed, as the plan once failed them
FAR_GROW = 6


class RunError(RuntimeError):
    pass


# Files that shape a deck or a measured value, and those that shape the Liberty text
BENCH_SOURCES = ("templates", "cells", "vodrift/__init__.py", "vodrift/config.py", "vodrift/function.py",
                 "vodrift/interpolate.py",
                 "vodrift/kits", "vodrift/measure", "vodrift/spice.py", "vodrift/inputs.py")
WRITER_SOURCES = ("vodrift/liberty/__init__.py", "vodrift/liberty/writer.py")
SOURCE_SUFFIXES = (".py", ".sp", ".toml")

def source_files(root=ROOT, names=BENCH_SOURCES):
    files = []
    for name in names:
        base = Path(root) / name
        if not base.exists():
            raise FileNotFoundError(f"bench source {base} is missing")
        paths = sorted(base.rglob("*")) if base.is_dir() else [base]
        files += [path for path in paths if path.is_file() and path.suffix in SOURCE_SUFFIXES]
    return files


def source_hash(root=ROOT, names=BENCH_SOURCES):
    digest = hashlib.sha256()
    for path in source_files(root, names):
        digest.update(str(path.relative_to(root)).encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def select_tasks(config, cells):
    """Tasks of every cell, cut to the configuration's sample where it names one."""
    sample = config.get("sample")
    predictor = config.get("search", SEARCH)["predictor"]
    selected = {}
    for name, cell in cells.items():
        tasks = benches.tasks_for_cell(cell, predictor=predictor)
        if sample is not None:
            names = sample.get(name, [])
            known = {task.table for task in tasks}
            unknown = sorted(set(names) - known)
            if unknown:
                raise ConfigError(f"{config['path']}: {name} has no tables {unknown} (known: {sorted(known)})")
            tasks = [task for task in tasks if task.table in names]
        tasks = [_in_block(config, name, task) for task in tasks]
        if tasks:
            selected[name] = tasks
    return selected


def _in_block(config, cell, task):
    """Task cut to the block of its table where the configuration names one."""
    spec = (config.get("block") or {}).get(cell, {}).get(task.table)
    if spec is None:
        return task
    where = f"{config['path']}: block of {cell} {task.table}"
    if task.kind == "capacitance":
        raise ConfigError(f"{where}: capacitance has no grid to cut")
    rows = sorted({point[0] for point in task.points})
    columns = sorted({point[1] for point in task.points if point[1] is not None})
    if (spec["columns"] is None) != (not columns):
        raise ConfigError(f"{where}: columns are given for a table of two axes and only there")
    if spec["rows"][1] >= len(rows) or (columns and spec["columns"][1] >= len(columns)):
        raise ConfigError(f"{where} reaches past the grid of {len(rows)} rows"
                          + (f" and {len(columns)} columns" if columns else ""))
    first, last = spec["rows"]
    kept = [point for point in task.points if first <= point[0] <= last
            and (point[1] is None or spec["columns"][0] <= point[1] <= spec["columns"][1])]
    return benches.Task(task.kind, task.name, task.cell, kept, task.spec)


def blocks_of(config):
    """Blocks by cell and table, as (rows, columns) ranges."""
    return {(cell, table): (spec["rows"], spec["columns"])
            for cell, tables in (config.get("block") or {}).items() for table, spec in tables.items()}


def _crop(group, block):
    rows, columns = block
    keep_rows = slice(rows[0], rows[1] + 1)
    keep_columns = slice(columns[0], columns[1] + 1) if columns else None

    def cut(table):
        if isinstance(table[0], list):
            return [row[keep_columns] for row in table[keep_rows]]
        return table[keep_rows]

    group["index_1"] = group["index_1"][keep_rows]
    if keep_columns is not None:
        group["index_2"] = group["index_2"][keep_columns]
    group["tables"] = {key: cut(table) for key, table in group["tables"].items()}
    for states in group.get("states", {}).values():
        for label in states:
            states[label] = cut(states[label])


def library_stem(config):
    prefix = config["kit"] + "_"
    name = config["name"]
    return name[len(prefix):] if name.startswith(prefix) else name


# -----------------------------------------------------------------------------
# Stage 1 and 2: resolve and kit views
# -----------------------------------------------------------------------------

def _below(value, roots):
    if isinstance(value, dict):
        return {key: _below(item, roots) for key, item in value.items()}
    if isinstance(value, list):
        return [_below(item, roots) for item in value]
    if isinstance(value, str) and value.startswith("/"):
        return inputs.below_root(value, roots)
    return value


def header_digest(header, kit_root):
    """Hash of a header with its source paths taken below the kit root, so a kit copy keeps it."""
    roots = (os.path.abspath(kit_root), os.path.realpath(kit_root))
    return hashlib.sha256(json.dumps(_below(header, roots), sort_keys=True).encode()).hexdigest()


def prepare(config, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # A run that stops part way must not leave an older run's results beside its manifest
    for name in ("results.json", "stats.json"):
        (folder / name).unlink(missing_ok=True)
    adapter = kit_adapter(config["kit"])
    cells = {name: load_cell(config["kit"], name) for name in config["cells"]}
    header = adapter.header(config["corner"], config["vdd"], config["temp"], list(cells))

    netlists = {}
    for name in cells:
        text = adapter.cell_netlist(name)
        path = folder / f"{name}.sp"
        path.write_text(text)
        netlists[name] = (path, text)

    header["operating_conditions"] = {"name": library_stem(config), "process": 1.0,
                                      "voltage": config["vdd"], "temperature": config["temp"]}
    header["sources"]["operating_conditions"] = "configuration"
    (folder / "header.json").write_text(json.dumps(header, indent=1) + "\n")
    (folder / "devices.json").write_text(json.dumps({n: adapter.devices(n) for n in cells}, indent=1) + "\n")

    options = {kind: decks.simulator_options(config, adapter, kind) for kind in decks.STEP_KINDS}
    flags = list(config["flags"])
    studied = getattr(adapter, "STUDIED", None)
    if studied is not None and options != studied:
        flags.append(f"step control: the simulator options differ from those of the step study in "
                     f"{adapter.STUDY_REPORT}")

    # Kit files keyed by their path below the kit root, so a kit installed elsewhere keeps its keys
    root = adapter.pdk_root()
    files = [*adapter.model_files(), adapter.spiceinit_file(), adapter.netlist_file(), header["source"]]
    hashes = {inputs.physical(str(p), folder): sha256(p) for p in files}
    netlist = next(iter(netlists.values()))[0].resolve()
    for path, digest in deck_files(config, adapter, folder, adapter.spiceinit_lines(), netlist).items():
        hashes.setdefault(path, digest)

    # The run's own netlists are hashed under netlists
    own = str(Path(folder).resolve())
    roots = (os.path.abspath(root), os.path.realpath(root))
    hashes = {inputs.below_root(path, roots): digest for path, digest in hashes.items()
              if not path.startswith(own + "/")}
    manifest = {
        "config": {k: config[k] for k in ("name", "kit", "corner", "vdd", "temp", "cells", "options", "search",
                                          "mc", "sample", "block", "leave_out")},
        "header": header_digest(header, root),
        "flags": flags,
        "max_step": options["search"]["maxstep"],
        "simulator_options": options,
        "kit_root": str(root),
        "files": hashes,
        "netlists": {n: hashlib.sha256(t.encode()).hexdigest() for n, (_, t) in netlists.items()},
        "ngspice": spice.ngspice_version(),
        "source": source_hash(),
        "writer": source_hash(names=WRITER_SOURCES),
        "header_sources": header["sources"],
    }
    (folder / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
    return adapter, cells, header, netlists, manifest


# -----------------------------------------------------------------------------
# Stage 3 and 4: decks and simulation
# -----------------------------------------------------------------------------

def deck_files(config, adapter, folder, spiceinit, netlist):
    """Files that a deck of a run folder reads with its cell netlist, with their SHA-256."""
    # Decks run in work/NNN, so relative paths in model and .spiceinit lines are taken from there.
    # The netlist's folder joins ngspice's search path before the kit's includes are looked up
    lines = [*adapter.model_lines(config["corner"]), f'.include "{netlist}"']
    return inputs.deck_inputs(lines, spiceinit, Path(folder) / "work" / "000")


def split_jobs(tasks):
    """Delay points and separately seeded search points are shared out over decks."""
    jobs = []
    for task in tasks:
        seeded = bool(task.spec.get("seeds"))
        size = DELAY_POINTS_PER_DECK if task.kind == "delay" else SEEDED_POINTS_PER_DECK
        if (task.kind == "delay" or seeded) and len(task.points) > size:
            for start in range(0, len(task.points), size):
                spec = dict(task.spec)
                if seeded:
                    spec["seeds"] = task.spec["seeds"][start:start + size]
                jobs.append([benches.Task(task.kind, task.name, task.cell, task.points[start:start + size], spec)])
        else:
            jobs.append([task])
    return jobs


def simulate(config, folder, tasks_by_cell, adapter, cells, header, netlists, workers, label):
    """Every task's decks, after the delays that time the cells' standing outputs."""
    windows = time_windows(config, folder, tasks_by_cell, adapter, cells, header, netlists, workers, label)
    collected, stats = _simulate(config, folder, tasks_by_cell, adapter, cells, header, netlists, workers, label)
    if windows is not None:
        _add_stats(stats, windows)
    for cell_name, task_name, point, grow in stats["far"]:
        print(f"warning: {cell_name} {task_name} point {tuple(point)} closed after {grow} doublings of its "
              f"bracket, far from its prediction", file=sys.stderr)
    return collected, stats


def window_plan(cells, tasks_by_cell):
    """Standing searches by cell, and the delay tasks that time them."""
    standing = {}
    for cell_name, tasks in tasks_by_cell.items():
        cell = cells[cell_name]
        kept = [task for task in tasks if benches.standing(cell, task)]
        if kept:
            standing[cell_name] = kept
    delays = {name: benches.window_tasks(cells[name], [slew for task in kept
                                                       for slew in benches.standing_slews(cells[name], task)])
              for name, kept in standing.items()}
    return standing, delays


def window_jobs(cells):
    """Shares of the usual size, each filled with the states that start from one stored value."""
    def packed(tasks):
        jobs = []
        for (share,) in split_jobs(tasks):
            stored = benches.stored_before(cells[share.cell], share)
            open_job = next((job for job in jobs if job[0] == stored
                             and sum(len(t.points) for t in job[1]) + len(share.points) <= DELAY_POINTS_PER_DECK),
                            None)
            if open_job is None:
                jobs.append((stored, [share]))
            else:
                open_job[1].append(share)
        return [job for _, job in jobs]
    return packed


def time_windows(config, folder, tasks_by_cell, adapter, cells, header, netlists, workers, label):
    """Slowest delay of each cell at every slew of its standing searches, handed to those searches.

    Returns the statistics of the window decks, or None where no search
    watches a standing output.
    """
    standing, delays = window_plan(cells, tasks_by_cell)
    if not standing:
        return None
    collected, stats = _simulate(config, folder, delays, adapter, cells, header, netlists, workers,
                                 f"{label} windows", prefix=WINDOW_PREFIX, jobs_of=window_jobs(cells))

    for name, kept in standing.items():
        slowest = slowest_delays(name, delays[name], collected)
        for task in kept:
            task.spec["windows"] = slowest
    for per_cell in stats["cells"].values():
        if "delay" in per_cell["kinds"]:
            per_cell["kinds"]["window"] = per_cell["kinds"].pop("delay")
    return stats


def slowest_delays(name, tasks, collected):
    """Largest cell_rise or cell_fall over the delay tasks of one cell, by input slew, in seconds."""
    slowest = {}
    for task in tasks:
        store = collected.get((name, task.name))
        if store is None:
            raise RunError(f"{name}: the delay {task.name} that times its standing outputs was not run")
        if store["failures"]:
            point, reason = sorted(store["failures"].items(), key=str)[0]
            raise RunError(f"{name}: the delay {task.name} that times its standing outputs failed at "
                           f"{point}: {reason}")
        for k, _, slew, _ in task.points:
            fields = store["values"][(k, 0)]
            delays = [fields["cell_rise"] * PS, fields["cell_fall"] * PS]
            if not all(math.isfinite(delay) and delay > 0 for delay in delays):
                raise RunError(f"{name}: {task.name} gave delays {delays} at a slew of {slew:.6g} s")
            slowest[slew] = max(slowest.get(slew, 0.0), *delays)
    return slowest


def _add_stats(stats, extra):
    for key in ("decks", "transients", "seconds", "cpu", "read_back", "read_back_transients",
                "read_back_seconds", "read_back_cpu", "far"):
        stats[key] += extra[key]
    stats["deck_seconds"] += extra["deck_seconds"]
    for cell_name, digests in extra["digests"].items():
        stats["digests"].setdefault(cell_name, {}).update(digests)
    for cell_name, count in extra["read_back_by_cell"].items():
        stats["read_back_by_cell"][cell_name] = stats["read_back_by_cell"].get(cell_name, 0) + count
    for cell_name, per_cell in extra["cells"].items():
        into = stats["cells"].setdefault(cell_name, {"decks": 0, "transients": 0, "seconds": 0.0, "kinds": {}})
        for key in ("decks", "transients", "seconds"):
            into[key] += per_cell[key]
        into["kinds"].update(per_cell["kinds"])


def folder_of(folder, cell_name):
    """Run folder of a cell: one folder for all cells, or a map of cells to their block folders."""
    return Path(folder[cell_name] if isinstance(folder, dict) else folder)


def deck_digest(deck, spiceinit, folder):
    """Hash of a deck's text and init lines, with its run folder's path taken out.

    A deck names its netlist by its path in the run folder, so the same deck
    run in another clone differs only there.  The files that the deck reads
    are hashed apart, in the manifest.
    """
    text = deck.replace(str(Path(folder).resolve()), "$RUN")
    return hashlib.sha256(json.dumps([text, "\n".join(spiceinit)]).encode()).hexdigest()


def plan_decks(config, folder, tasks_by_cell, adapter, cells, header, netlists, prefix="", jobs_of=split_jobs):
    """Every deck of the tasks, as (work folder, deck, init lines, expected points, files) with its cell and job.

    Decks are numbered per run folder, so a cell built in its own block
    folder numbers its decks from 0.
    """
    spiceinit = adapter.spiceinit_lines() + ["set num_threads=1"]
    work = []
    meta = []
    numbers = {}
    for cell_name, tasks in tasks_by_cell.items():
        cell = cells[cell_name]
        path, text = netlists[cell_name]
        base = folder_of(folder, cell_name)
        files = deck_files(config, adapter, base, spiceinit, Path(path).resolve())
        for job in jobs_of(tasks):
            index = numbers.get(base, 0)
            numbers[base] = index + 1
            deck = decks.job_deck(job, cell, config, header, adapter, str(Path(path).resolve()), text)
            expected = [(task.name, n) for task in job for n in range(len(task.points))]
            work.append((base / "work" / f"{prefix}{index:03d}", deck, spiceinit, expected, files))
            meta.append((cell_name, job, deck_digest(deck, spiceinit, base)))
    return work, meta


def _simulate(config, folder, tasks_by_cell, adapter, cells, header, netlists, workers, label, prefix="",
              jobs_of=split_jobs):
    work, meta = plan_decks(config, folder, tasks_by_cell, adapter, cells, header, netlists, prefix, jobs_of)
    results = spice.run_jobs(work, workers, label)

    collected = {}
    stats = {"decks": len(work), "transients": 0, "seconds": 0.0, "cpu": 0.0, "cells": {},
             "deck_seconds": [result["seconds"] for result in results if not result["read_back"]],
             "read_back": 0, "read_back_transients": 0, "read_back_seconds": 0.0, "read_back_cpu": 0.0}
    stats["far"] = []
    stats["digests"] = {}
    stats["read_back_by_cell"] = {}
    for (cell_name, job, digest), (deck_folder, *_), result in zip(meta, work, results):
        stats["digests"].setdefault(cell_name, {})[Path(deck_folder).name] = digest
        for task in job:
            store = collected.setdefault((cell_name, task.name), {"task": task, "values": {}, "failures": {},
                                                                  "repeated": {}})
            for n, point in enumerate(task.points):
                key = (task.name, n)
                if key in result["repeated"]:
                    store["repeated"][point[:2]] = result["repeated"][key]
                if key in result["values"]:
                    store["values"][point[:2]] = result["values"][key]
                    if result["values"][key].get("grow", 0) > FAR_GROW:
                        stats["far"].append([cell_name, task.name, list(point[:2]), result["values"][key]["grow"]])
                else:
                    store["failures"][point[:2]] = result["failures"].get(key, "missing") + \
                        f" ({result['folder']})"

        # A deck read back from an earlier run is no work of this one
        if result["read_back"]:
            stats["read_back"] += 1
            stats["read_back_by_cell"][cell_name] = stats["read_back_by_cell"].get(cell_name, 0) + 1
            for name in ("transients", "seconds", "cpu"):
                stats[f"read_back_{name}"] += result[name]
            continue
        stats["transients"] += result["transients"]
        stats["seconds"] += result["seconds"]
        stats["cpu"] += result["cpu"]
        per_cell = stats["cells"].setdefault(cell_name, {"decks": 0, "transients": 0, "seconds": 0.0, "kinds": {}})
        per_cell["decks"] += 1
        per_cell["transients"] += result["transients"]
        per_cell["seconds"] += result["seconds"]
        kind = job[0].kind
        per_kind = per_cell["kinds"].setdefault(kind, {"decks": 0, "points": 0, "transients": 0, "seconds": 0.0})
        per_kind["decks"] += 1
        per_kind["points"] += sum(len(task.points) for task in job)
        per_kind["transients"] += result["transients"]
        per_kind["seconds"] += result["seconds"]
    return collected, stats


# -----------------------------------------------------------------------------
# Stage 5: tables
# -----------------------------------------------------------------------------

def _largest(values):
    # Entries outside a block are None in every state until the block is cut out.
    # An entry that any state lacks stays None too, so its table is refused as
    # incomplete instead of being written from fewer states.
    values = list(values)
    return None if any(value is None for value in values) else max(values)


def worst(tables):
    """Entry by entry, the largest constraint over the side states that one table covers."""
    return [[_largest(table[i][j] for table in tables) for j in range(len(row))]
            for i, row in enumerate(tables[0])]


def slowest(states):
    """Entry by entry, the largest value over the side states of one arc."""
    first = states[0]
    return {key: [[_largest(tables[key][i][j] for tables in states) for j in range(len(row))]
                  for i, row in enumerate(first[key])] for key in first}


def closing_edge(cell):
    """Clock edge that setup and hold are timed against, as Liberty names it."""
    return "rising" if benches.family(cell).clock_open == 0 else "falling"


def liberty_keys(cell):
    """Liberty tables that each task table fills, as (pin, related pin, timing type, when, table)."""
    keys = {}
    for task in benches.tasks_for_cell(cell):
        arc = task.spec["arc"]
        if task.kind == "delay":
            filled = {(arc["pin"], arc["related_pin"], arc["timing_type"], arc.get("when"), table)
                      for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        elif task.kind == "search":
            filled = {(arc["pin"], arc["related_pin"], f"{task.spec['check']}_{closing_edge(cell)}",
                       arc.get("when"), f"{task.spec['edge']}_constraint")}
        elif task.kind == "pulse":
            table = "fall_constraint" if arc["pulse"] == "low" else "rise_constraint"
            filled = {(arc["pin"], arc["related_pin"], "min_pulse_width", None, table)}
        else:
            filled = {(pin, "", "capacitance", None, f"{edge}_capacitance")
                      for pin in arc["pins"] for edge in ("rise", "fall")}
        keys.setdefault(task.table, set()).update(filled)
    return keys


def _block_of(group, blocks, name, table):
    """One block per timing group, since its tables share their index values."""
    block = blocks.get((name, table))
    if group.setdefault("block", block) != block:
        raise ValueError(f"{name}: {table} is cut to another block than the rest of its timing group")


def assemble(cells, collected, header, vdd, blocks=None):
    blocks = blocks or {}
    derate = header["slew_derate_from_library"]
    results = {}
    for name, cell in cells.items():
        grids = cell["grids"]
        entry = {"capacitance": {}, "timing": [], "failed": []}
        results[name] = entry
        constraint_groups = {}
        pulse_groups = {}
        for arc in cell["arc"]:
            states = {}
            searched = {}
            charges = {}
            ran = False
            delay_table = None
            for task in benches.tasks_for_cell({**cell, "arc": [arc]}):
                ran = ran or (name, task.name) in collected
                if task.kind == "delay":
                    delay_table = task.table
                store = collected.get((name, task.name))
                if store is None:
                    continue
                if store["failures"]:
                    for point, reason in sorted(store["failures"].items(), key=str):
                        entry["failed"].append({"task": task.name, "point": list(point), "reason": reason})
                    if task.kind == "delay":
                        states[task.name] = None
                    continue
                values = store["values"]
                if task.kind == "delay":
                    loads = grids["load"][arc["pin"]]
                    tables = {key: [[None] * len(loads) for _ in grids["slew"]]
                              for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
                    for (i, j), fields in values.items():
                        for key in tables:
                            scale = PS / derate if key.endswith("transition") else PS
                            tables[key][i][j] = fields[key] * scale
                    states[task.name] = tables
                elif task.kind == "search":
                    slews = grids["constraint_slew"]
                    table = [[None] * len(slews) for _ in slews]
                    for (i, j), fields in values.items():
                        table[i][j] = fields["value"] * PS
                    # A table is written once every side state it covers is searched
                    searched.setdefault(task.table, []).append(table)
                    if len(searched[task.table]) < len(benches.side_states(arc)):
                        continue
                    check, edge = task.spec["check"], task.spec["edge"]
                    timing_type = f"{check}_{closing_edge(cell)}"
                    group = constraint_groups.setdefault((arc["pin"], timing_type, arc.get("when")), {
                        "pin": arc["pin"], "related_pin": arc["related_pin"], "timing_type": timing_type,
                        "when": arc.get("when"),
                        "index_1": [s * 1e-9 for s in slews], "index_2": [s * 1e-9 for s in slews],
                        "tables": {}})
                    _block_of(group, blocks, name, task.table)
                    group["tables"][f"{edge}_constraint"] = worst(searched[task.table])
                    if len(searched[task.table]) > 1:
                        # Each state's own table, kept for the unseen check to start from
                        labels = [benches.state_label(state) for state in benches.side_states(arc)]
                        group.setdefault("states", {})[f"{edge}_constraint"] = \
                            dict(zip(labels, searched[task.table]))
                elif task.kind == "pulse":
                    # The width must pass either data value, so the wider of the two is written
                    slews = grids.get("pulse_slew", grids["constraint_slew"])
                    key = "fall_constraint" if arc["pulse"] == "low" else "rise_constraint"
                    group = pulse_groups.setdefault(arc["pin"], {
                        "pin": arc["pin"], "related_pin": arc["related_pin"],
                        "timing_type": "min_pulse_width",
                        "related_output_pin": arc.get("related_output_pin"),
                        "index_1": [s * 1e-9 for s in slews], "tables": {key: [None] * len(slews)},
                        "searches": 0})
                    _block_of(group, blocks, name, task.table)
                    row = group["tables"][key]
                    own = [None] * len(slews)
                    for (i, _), fields in values.items():
                        value = fields["value"] * PS
                        row[i] = value if row[i] is None else max(row[i], value)
                        own[i] = value
                    group["searches"] += 1

                    # Each data direction's own widths, kept for the unseen check to start from
                    group.setdefault("states", {}).setdefault(key, {})[task.spec["edge"]] = own
                elif task.kind == "capacitance":
                    for (index, _), fields in values.items():
                        pin = arc["pins"][index]
                        rise, fall = fields["charge_rise"], fields["charge_fall"]
                        # Charge into the pin is negative in the source's current
                        if not (rise < 0 < fall):
                            entry["failed"].append({"task": task.name, "point": [index],
                                                    "reason": f"charge of {pin} has the wrong sign"})
                            continue
                        charges.setdefault(pin, []).append((-rise * 1e-15 / vdd, fall * 1e-15 / vdd))

            # A delay is written once every side state gave its tables, and holds the slowest of them
            expected = len(benches.side_states(arc)) if arc["kind"] == "delay" else 0
            if states and len(states) < expected:
                table = next(iter(states))
                entry["failed"].append({"task": table, "point": [],
                                        "reason": f"{len(states)} of {expected} side states were simulated"})
            elif states and all(tables is not None for tables in states.values()):
                entry["timing"].append({
                    "pin": arc["pin"], "related_pin": arc["related_pin"],
                    "timing_type": arc["timing_type"], "timing_sense": arc["timing_sense"],
                    "when": arc.get("when"),
                    "index_1": [s * 1e-9 for s in grids["slew"]],
                    "index_2": [c * 1e-12 for c in grids["load"][arc["pin"]]],
                    "tables": slowest(list(states.values())),
                    "block": blocks.get((name, delay_table)),
                })

            # A pin's capacitance is the largest over the side states, once every state gave one
            for pin in arc.get("pins", []) if arc["kind"] == "capacitance" and ran else []:
                measured = charges.get(pin, [])
                expected = len(benches.side_states(arc))
                if len(measured) == expected:
                    entry["capacitance"][pin] = {"rise": max(r for r, _ in measured),
                                                 "fall": max(f for _, f in measured)}
                else:
                    entry["failed"].append({"task": "capacitance", "point": [pin],
                                            "reason": f"{len(measured)} of {expected} side states gave the "
                                                      f"capacitance of {pin}"})
            for table, searches in searched.items():
                if len(searches) < len(benches.side_states(arc)):
                    entry["failed"].append({"task": table, "point": [],
                                            "reason": f"{len(searches)} of {len(benches.side_states(arc))} "
                                                      f"side states were searched"})
        entry["timing"].extend(constraint_groups.values())
        for pin, group in pulse_groups.items():
            # A pulse whose other data direction failed or was not run is left out with it
            if group.pop("searches") == 2:
                entry["timing"].append(group)
            elif not any(item["task"].startswith(f"{pin}_pulse_") for item in entry["failed"]):
                entry["failed"].append({"task": f"{pin}_pulse", "point": [],
                                        "reason": "min_pulse_width needs both data directions"})
        for timing in entry["timing"]:
            block = timing.pop("block")
            if block is not None:
                _crop(timing, block)
            for key, table in timing["tables"].items():
                rows = table if isinstance(table[0], list) else [[v] for v in table]
                holes = [(i, j) for i, row in enumerate(rows) for j, v in enumerate(row)
                         if v is None or not math.isfinite(v)]
                if holes:
                    raise ValueError(f"{name}: incomplete table {key} of {timing['related_pin']} to {timing['pin']} "
                                     f"{timing['timing_type']} when {timing.get('when') or 'always'}: no value at "
                                     f"row and column {holes[0]} and {len(holes) - 1} more")
    return results


# -----------------------------------------------------------------------------
# Stage 6: Liberty
# -----------------------------------------------------------------------------

def leave_out(results, keys):
    """Results without the tables that missed a gate; a key that matches nothing is an error.

    CELL/PIN/TIMING_TYPE/WHEN/TABLE names one conditional arc. CELL/PIN/TIMING_TYPE/TABLE
    may match arcs under one when alone, so that it never drops the other states unasked.
    """
    results = json.loads(json.dumps(results))
    for key in keys:
        parts = key.split("/")
        if len(parts) == 5:
            cell, pin, timing_type, when, table = parts
        else:
            (cell, pin, timing_type, table), when = parts, None
        entry = results.get(cell, {"timing": []})
        matched = [t for t in entry["timing"] if t["pin"] == pin and t["timing_type"] == timing_type
                   and table in t["tables"] and (when is None or t.get("when") == when)]
        if not matched:
            raise ValueError(f"leave_out '{key}' matches no table of the results")
        whens = sorted({t.get("when") or "" for t in matched})
        if len(whens) > 1:
            raise ValueError(f"leave_out '{key}' matches the arcs under {' and '.join(repr(w) for w in whens)}; "
                             f"name one as CELL/PIN/TIMING_TYPE/WHEN/TABLE")
        for timing in matched:
            del timing["tables"][table]
        entry["timing"] = [t for t in entry["timing"] if t["tables"]]
    return results


def record_folder(path):
    """Run record kept beside a written library, so it can be rewritten and diffed."""
    path = Path(path)
    return path.with_name(path.stem + ".run")
