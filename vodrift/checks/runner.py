# -----------------------------------------------------------------------------
# vodrift/checks/runner.py : direct runs at the unseen points
# -----------------------------------------------------------------------------

import json
import sys
import time
from pathlib import Path

from vodrift.checks import unseen
from vodrift.interpolate import spline_1d, spline_2d
from vodrift.liberty.reader import read_timing_tables, read_units
from vodrift.measure import benches, blocks, run

PS = 1e-12

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _arc(cell, kind, pin, related_pin, timing_type=None, when=None):
    for arc in cell["arc"]:
        if arc["kind"] != kind or arc.get("pin") != pin or arc.get("related_pin") != related_pin:
            continue
        if kind == "constraint" and arc.get("when") != when:
            continue
        if timing_type is None or arc.get("timing_type") == timing_type:
            return arc
    raise ValueError(f"{cell['name']}: the library has a {kind} arc {related_pin}->{pin} "
                     f"that the cell file does not describe")


# -----------------------------------------------------------------------------
# Tasks at the unseen points
# -----------------------------------------------------------------------------

def state_tables(results):
    """Each side state's own table from a run's results, by table identity and state label.

    A table that covers one state is filed under the label None.  The labels
    of a pulse width are its two data directions.
    """
    tables = {}
    for cell_name, entry in (results or {}).items():
        for timing in entry.get("timing", []):
            for table, values in timing.get("tables", {}).items():
                if not table.endswith("_constraint"):
                    continue
                key = (cell_name, timing["pin"], timing["timing_type"], timing.get("when"), table)
                own = timing.get("states", {}).get(table)
                labelled = own.items() if own else [(None, values)]
                tables[key] = {label: (timing["index_1"], timing.get("index_2"), table_values)
                               for label, table_values in labelled}
    return tables


def spline_seed(tables, key, label, single, x, y):
    """Natural cubic spline of one state's own table at (x, y); no table is an error."""
    own = tables.get(key)
    if own is None:
        raise ValueError(f"the run's results hold no table {'/'.join(str(part) for part in key)} to seed from")
    if label in own:
        index_1, index_2, values = own[label]
    elif single and None in own:
        index_1, index_2, values = own[None]
    else:
        raise ValueError(f"the run's results hold no table of state {label} for "
                         f"{'/'.join(str(part) for part in key)}")
    if y is None:
        return spline_1d(index_1, values, x)
    return spline_2d(index_1, index_2, values, x, y)


def plan(rows, cells, bracket, tables):
    """One task per arc and table, keyed back to the rows.

    A constraint or pulse width is searched from a bracket of the given
    half-width around a natural cubic spline of its own state's table in the
    run's results, widened where both ends agree, so the direct value is
    found to the search resolution wherever it lies.  Where a table holds the
    worst of several side states or data directions, each is searched and
    the largest taken.
    """
    tasks = {}
    lookup = {}
    for row in rows:
        cell = cells[row["cell"]]
        if row["kind"] == "delay":
            # Each side state is simulated and the slowest taken, as the library does
            arc = _arc(cell, "delay", row["pin"], row["related_pin"], row["timing_type"])
            states = benches.side_states(arc)
            lookup[row["key"]] = []
            for state in states:
                name = f"unseen_{row['related_pin']}_{row['pin']}_{row['timing_type']}"
                if len(states) > 1:
                    name += "_" + benches.state_label(state)
                task = tasks.setdefault((row["cell"], name), benches.Task(
                    "delay", name, row["cell"], [], {"arc": arc, "state": state, "keys": {}}))
                point = (row["x"], row["y"])
                if point not in task.spec["keys"]:
                    task.spec["keys"][point] = len(task.points)
                    task.points.append((len(task.points), 0, row["x"], row["y"]))
                lookup[row["key"]].append((row["cell"], name, task.spec["keys"][point], row["table"]))
            continue

        key = (row["cell"], row["pin"], row["timing_type"], row.get("when"), row["table"])
        if row["timing_type"] == "min_pulse_width":
            arc = _arc(cell, "min_pulse_width", row["pin"], row["related_pin"])
            searches = [(f"unseen_{row['pin']}_pulse_{arc['pulse']}_{edge}", "pulse", edge, {"edge": edge}, False)
                        for edge in ("rise", "fall")]
        else:
            arc = _arc(cell, "constraint", row["pin"], row["related_pin"], when=row.get("when"))
            check = row["timing_type"].split("_")[0]
            edge = row["table"].split("_")[0]
            states = benches.side_states(arc)
            searches = []
            for state in states:
                label = benches.state_label(state)
                name = f"unseen_{arc.get('label', row['pin'])}_{check}_{edge}"
                if len(states) > 1:
                    name += f"_{label}"
                searches.append((name, "search", label, {"check": check, "edge": edge, "state": state},
                                 len(states) == 1))
        lookup[row["key"]] = []
        for name, kind, label, spec, single in searches:
            task = tasks.setdefault((row["cell"], name), benches.Task(
                kind, name, row["cell"], [], {"arc": arc, **spec, "seeds": [], "bracket": bracket}))
            lookup[row["key"]].append((row["cell"], name, len(task.points), "value"))
            task.points.append((len(task.points), 0, row["x"], row["y"]))
            task.spec["seeds"].append(spline_seed(tables, key, label, single, row["x"], row["y"]))
    by_cell = {}
    for (cell_name, _), task in tasks.items():
        by_cell.setdefault(cell_name, []).append(task)
    return by_cell, lookup


def direct_values(collected, lookup, derate):
    """Direct value of every row whose runs all succeeded; the largest where several."""
    values = {}
    for key, parts in lookup.items():
        found = []
        for cell_name, name, number, field in parts:
            fields = collected.get((cell_name, name), {}).get("values", {}).get((number, 0))
            if fields is None:
                break
            scale = PS / derate if field.endswith("transition") else PS
            found.append(fields[field] * scale)
        else:
            values[key] = max(found)
    return values


# -----------------------------------------------------------------------------
# vodrift check unseen
# -----------------------------------------------------------------------------

def _when(when):
    return f" when {when}" if when else ""


def write_report(path, config, lib, summary, stats, manifest, cell=None, command=None):
    title = f"{config['name']}, {cell}" if cell else config["name"]
    option = f" --cell {cell}" if cell else ""
    command = command or f"vodrift check unseen configs/{config['name']}.toml{option} --report"
    lines = [
        f"# Unseen points, {title}",
        "",
        f"Generated by `{command}` "
        f"(vodrift/checks/runner.py) on `{lib.name}`, with ngspice {manifest['ngspice']} and bench source "
        f"{manifest['source'][:12]}, commit {manifest.get('commit', 'unknown')}.",
        "",
        "## 1. Result",
        "",
        f"{summary['count']} points off the grid were simulated directly in {stats['transients']} transients. "
        f"{summary['misses']} missed their bound and {summary['failures']} could not be simulated. "
        "The worst point of each table is listed below, with the error of the library against the direct run.",
        "",
        "| Cell | Arc | Table | Worst error (ps) | Bound (ps) | Status |",
        "|---|---|---|---:|---:|---|",
    ]
    for table_id, row in sorted(summary["worst_by_table"].items(), key=str):
        cell, pin, related, timing_type, when, table = table_id
        lines.append(f"| {cell} | {related} to {pin} {timing_type}{_when(when)} | {table} | {row['error'] / PS:.3f} | "
                     f"{row['bound'] / PS:.3f} | {row['status']} |")
    lines.append("")
    Path(path).write_text("\n".join(lines))


def check_unseen(config, lib, folder, workers, report=None, cell=None, command=None):
    """Unseen points of the configuration's cells in lib, seeded from the results in folder.

    cell names the one cell of a configuration cut to it, whose block folder is
    folder; command names the command that ran the check, for the report.
    """
    lib = Path(lib)
    if not lib.is_file():
        print(f"check unseen: no library {lib}", file=sys.stderr)
        return 1
    check_folder = Path(folder) / "unseen"
    adapter, cells, header, netlists, manifest = run.prepare(config, check_folder)

    tables = [t for t in read_timing_tables(lib) if t["cell"] in cells]
    try:
        rows = unseen.collect_model_rows(tables, None, read_units(lib))
    except ValueError as error:
        print(f"check unseen: no unseen points can be placed in {lib}: {error}", file=sys.stderr)
        return 1
    if not rows:
        print(f"check unseen: {lib} holds no table of the configuration's cells", file=sys.stderr)
        return 1

    # Every search starts from a spline of its own state's table in the run's results
    results = Path(folder) / "results.json"
    try:
        tables = state_tables(json.loads(results.read_text()))
        tasks, lookup = plan(rows, cells, config["search"]["unseen_bracket"], tables)
    except FileNotFoundError:
        print(f"check unseen: no results {results} of the run to seed the searches from", file=sys.stderr)
        return 1
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        print(f"check unseen: cannot seed the searches from {results}: {error!r}", file=sys.stderr)
        return 1
    started = time.monotonic()
    collected, stats = run.simulate(config, check_folder, tasks, adapter, cells, header, netlists,
                                    workers, "unseen")
    stats["wall_seconds"] = time.monotonic() - started
    stats["workers"] = workers
    direct = direct_values(collected, lookup, header["slew_derate_from_library"])
    checked, summary = unseen.compare(unseen.fill_direct(rows, direct))
    unseen.write_csv(check_folder / "unseen.csv", checked)
    (check_folder / "stats.json").write_text(json.dumps(stats, indent=1) + "\n")

    print(f"unseen points of {lib.name}: {summary['count']} points, {stats['transients']} transients")
    print(f"{'cell':28} {'arc':40} {'table':16} {'worst ps':>9} {'bound ps':>9} {'status':>6}")
    for table_id, row in sorted(summary["worst_by_table"].items(), key=str):
        cell, pin, related, timing_type, when, table = table_id
        arc = f"{related}->{pin} {timing_type}{_when(when)}"
        print(f"{cell:28} {arc:40} {table:16} {row['error'] / PS:9.3f} {row['bound'] / PS:9.3f} "
              f"{row['status']:>6}")
    for row in checked:
        if row["status"] != "pass":
            print(f"{row['status'].upper()} {row['cell']} {row['related_pin']}->{row['pin']} "
                  f"{row['timing_type']}{_when(row.get('when'))} {row['table']} at ({row['x']:.4g}, {row['y']}) "
                  f"model {row['model']} direct {row['direct']}")
    print(f"misses {summary['misses']}, failures {summary['failures']}")
    if report:
        manifest["commit"] = blocks.commit()
        write_report(report, config, lib, summary, stats, manifest, cell, command)
    return unseen.gate(summary)
