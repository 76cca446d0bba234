# -----------------------------------------------------------------------------
# vodrift/checks/window.py : standing outputs watched twice as long
# -----------------------------------------------------------------------------

import json
import sys
import time
from pathlib import Path

from vodrift.measure import benches, run

PS = 1e-12
SCALE = 2


# -----------------------------------------------------------------------------
# Points and their run values
# -----------------------------------------------------------------------------

def sample(values):
    """First, middle and last of a sorted list of grid indices."""
    values = sorted(set(values))
    if not values:
        raise ValueError("a table without points has no sample")
    return sorted({values[0], values[len(values) // 2], values[-1]})


def sampled_points(task):
    """Points of a task at the first, middle and last index of each axis."""
    rows = sample(point[0] for point in task.points)
    if task.points[0][1] is None:
        return [point for point in task.points if point[0] in rows]
    columns = sample(point[1] for point in task.points)
    return [point for point in task.points if point[0] in rows and point[1] in columns]


def run_value(results, cell, task, point):
    """The run's own value of one point of a search, from its own state or direction, in seconds."""
    arc = task.spec["arc"]
    entry = results.get(cell["name"])
    if entry is None:
        raise ValueError(f"the run's results hold no cell {cell['name']}")
    if task.kind == "pulse":
        timing_type, label = "min_pulse_width", task.spec["edge"]
        table = "fall_constraint" if arc["pulse"] == "low" else "rise_constraint"
        when = None
    else:
        timing_type = f"{task.spec['check']}_{run.closing_edge(cell)}"
        table, when = f"{task.spec['edge']}_constraint", arc.get("when")
        label = benches.state_label(task.spec["state"]) if len(benches.side_states(arc)) > 1 else None
    matched = [t for t in entry["timing"] if t["pin"] == arc["pin"] and t["timing_type"] == timing_type
               and t.get("when") == when and table in t["tables"]]
    if len(matched) != 1:
        raise ValueError(f"the run's results hold {len(matched)} tables {arc['pin']} {timing_type} {table}")
    timing = matched[0]
    values = timing["tables"][table] if label is None else timing.get("states", {}).get(table, {}).get(label)
    if values is None:
        raise ValueError(f"the run's results hold no values of {label} for {arc['pin']} {timing_type} {table}")
    row = timing["index_1"].index(point[2])
    if point[1] is None:
        return values[row]
    return values[row][timing["index_2"].index(point[3])]


def plan(cells, tasks_by_cell, results, resolution=benches.RESOLUTION):
    """A search of one resolution around each sampled run value, watched SCALE times as long."""
    planned = {}
    for name, tasks in tasks_by_cell.items():
        cell = cells[name]
        for task in tasks:
            if not benches.standing(cell, task):
                continue
            points = sampled_points(task)
            seeds = [run_value(results, cell, task, point) for point in points]
            spec = {**task.spec, "seeds": seeds, "bracket": resolution / 2, "window_scale": SCALE}
            planned.setdefault(name, []).append(benches.Task(task.kind, f"twice_{task.name}", name, points, spec))
    return planned


# -----------------------------------------------------------------------------
# Verdicts
# -----------------------------------------------------------------------------

def verdicts(planned, collected):
    """Per point: same where both ends of the run's last bracket kept their verdicts."""
    rows = []
    for name, tasks in planned.items():
        for task in tasks:
            store = collected.get((name, task.name), {"values": {}, "failures": {}})
            for point, seed in zip(task.points, task.spec["seeds"]):
                fields = store["values"].get(point[:2])
                row = {"cell": name, "task": task.name[len("twice_"):], "point": point[:2], "run": seed,
                       "value": None, "trials": None, "grow": None}
                if fields is None:
                    row["status"] = "fail"
                    row["reason"] = store["failures"].get(point[:2], "no result")
                else:
                    row.update(value=fields["value"] * PS, trials=fields["trials"], grow=fields["grow"])
                    kept = fields["grow"] == 0 and abs(fields["value"] * PS - seed) < 1e-3 * PS
                    row["status"] = "same" if kept else "changed"
                rows.append(row)
    return rows


def gate(rows):
    if rows and all(row["status"] == "same" for row in rows):
        return 0
    return 1


# -----------------------------------------------------------------------------
# vodrift check window
# -----------------------------------------------------------------------------

def write_report(path, config, rows, stats, manifest):
    tables = {}
    for row in rows:
        tables.setdefault((row["cell"], row["task"]), []).append(row)
    same = sum(row["status"] == "same" for row in rows)
    lines = [
        f"# Standing outputs watched twice as long, {config['name']}",
        "",
        f"Generated by `vodrift check window configs/{config['name']}.toml --report` (vodrift/checks/window.py) "
        f"from the run's results, with ngspice {manifest['ngspice']} and bench source {manifest['source'][:12]}.",
        "",
        "## 1. Result",
        "",
        f"Every search whose output must keep its level was run again at the first, middle and last slew of "
        f"each axis, from a bracket of one resolution that closes on the run's value, with the time after the "
        f"last input edge doubled. {same} of {len(rows)} points kept both verdicts, the failing lower end and the "
        f"passing upper end, in {stats['transients']} transients. The points of each table are listed below.",
        "",
        "| Cell | Table | Points | Same | Changed | Failed |",
        "|---|---|---:|---:|---:|---:|",
    ]
    for (cell, task), items in sorted(tables.items()):
        counts = [sum(item["status"] == status for item in items) for status in ("same", "changed", "fail")]
        lines.append(f"| {cell} | {task} | {len(items)} | {counts[0]} | {counts[1]} | {counts[2]} |")
    lines.append("")
    Path(path).write_text("\n".join(lines))


def check_window(config, folder, workers, report=None):
    folder = Path(folder)
    results_path = folder / "results.json"
    check_folder = folder / "window"
    try:
        results = json.loads(results_path.read_text())
    except FileNotFoundError:
        print(f"check window: no results {results_path} of the run", file=sys.stderr)
        return 1
    except json.JSONDecodeError as error:
        print(f"check window: {results_path} is not JSON: {error}", file=sys.stderr)
        return 1
    adapter, cells, header, netlists, manifest = run.prepare(config, check_folder)
    try:
        planned = plan(cells, run.select_tasks(config, cells), results)
    except (ValueError, KeyError, TypeError) as error:
        print(f"check window: cannot take the run's values from {results_path}: {error!r}", file=sys.stderr)
        return 1
    if not planned:
        print(f"check window: {config['name']} has no search whose output must keep its level", file=sys.stderr)
        return 1

    started = time.monotonic()
    collected, stats = run.simulate(config, check_folder, planned, adapter, cells, header, netlists, workers,
                                    "window")
    stats["wall_seconds"] = time.monotonic() - started
    rows = verdicts(planned, collected)
    (check_folder / "window.json").write_text(json.dumps(rows, indent=1, default=str) + "\n")
    for row in rows:
        if row["status"] != "same":
            print(f"{row['status'].upper()} {row['cell']} {row['task']} {row['point']}: run {row['run'] / PS:.2f} ps, "
                  f"doubled window {row['value'] if row['value'] is None else round(row['value'] / PS, 2)} ps, "
                  f"grow {row['grow']} {row.get('reason', '')}")
    print(f"standing outputs of {config['name']}: {sum(r['status'] == 'same' for r in rows)} of {len(rows)} points "
          f"kept both verdicts with the window doubled, {stats['transients']} transients")
    if report:
        write_report(report, config, rows, stats, manifest)
    return gate(rows)
