# -----------------------------------------------------------------------------
# vodrift/measure/convergence.py : step control against the finest step
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

from vodrift import spice
from vodrift.liberty.reader import read_timing_tables, read_units
from vodrift.measure import benches, decks, run

FINEST = 0.25e-12
FINE_RESOLUTION = 0.01e-12
LIMIT = 0.05e-12
SEED_BRACKET = 2e-12
DELAY_FIELDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PS = 1e-12


def corner_points(task):
    """The four corners of a 2-D grid, or both ends of a 1-D one."""
    rows = [point[0] for point in task.points]
    columns = [point[1] for point in task.points if point[1] is not None]
    ends = {min(rows), max(rows)}
    if not columns:
        return [point for point in task.points if point[0] in ends]
    sides = {min(columns), max(columns)}
    return [point for point in task.points if point[0] in ends and point[1] in sides]


def library_values(lib):
    """Constraint tables of a library by (cell, pin, timing_type, table), in seconds."""
    scale = read_units(lib).time_unit
    return {(t["cell"], t["pin"], t["timing_type"], t["table"]): (t["values"], scale)
            for t in read_timing_tables(lib) if t["table"].endswith("_constraint")}


def _seed(values, cell, task, point):
    key = (cell["name"], task.spec["arc"]["pin"], f"{task.spec['check']}_{run.closing_edge(cell)}",
           f"{task.spec['edge']}_constraint")
    if key not in values:
        raise ValueError(f"the library holds no {key} to seed the study")
    table, scale = values[key]
    return table[point[0]][point[1]] * scale


def plan(cells, values):
    """Tasks at every table corner: delays by table, each constraint corner on its own.

    Setup and hold start from a bracket around the library value and pulse
    widths from the wide bracket, because the library holds the wider of two
    data directions.  All are searched to FINE_RESOLUTION.
    """
    tasks = {}
    for name, cell in cells.items():
        for task in benches.tasks_for_cell(cell):
            if task.kind == "capacitance":
                continue
            corners = corner_points(task)
            if task.kind == "delay":
                tasks.setdefault(name, []).append(benches.Task("delay", task.name, name, corners, dict(task.spec)))
                continue
            for point in corners:
                spec = {**task.spec, "resolution": FINE_RESOLUTION, "study_table": task.name}
                if task.kind == "search":
                    spec.update(seeds=[_seed(values, cell, task, point)], bracket=SEED_BRACKET)
                label = f"{task.name}_{point[0]}" + ("" if point[1] is None else f"_{point[1]}")
                tasks.setdefault(name, []).append(benches.Task(task.kind, label, name, [point], spec))
    return tasks


def measured(collected):
    """Values of every (cell, task, point, field) in ps, with the aborted transients by (cell, task, point).

    A point whose transient aborted has None for each field, and any other
    failure raises. Aborts that the template repeated at half the largest
    step are returned apart, since their points hold the repeat's value.
    """
    values = {}
    aborted = {}
    repeated = {}
    for (cell, name), store in collected.items():
        task = store["task"]
        fields = DELAY_FIELDS if task.kind == "delay" else ("value",)
        other = {point: reason for point, reason in store["failures"].items() if spice.abort_line(reason) is None}
        if other:
            raise RuntimeError(f"{cell} {name}: {other}")
        for point, reason in store["failures"].items():
            aborted[(cell, name, point)] = reason
            for field in fields:
                values[(cell, name, point, field)] = None
        for point, reasons in store["repeated"].items():
            repeated[(cell, name, point)] = reasons
        for point, found in store["values"].items():
            for field in fields:
                values[(cell, name, point, field)] = found[field]
    return values, aborted, repeated


def warn(label, aborted, repeated):
    """Every aborted transient of one step control, on standard error."""
    for (cell, name, point), reason in sorted(aborted.items(), key=str):
        print(f"aborted: {cell} {name} point {point} at the {label} step control: {reason}", file=sys.stderr)
    for (cell, name, point), reasons in sorted(repeated.items(), key=str):
        for reason in reasons:
            print(f"aborted and repeated at half the largest step: {cell} {name} point {point} at the {label} "
                  f"step control: {reason}", file=sys.stderr)


def study(config, folder, lib, workers, finest=FINEST):
    """Every table corner at the configuration's own step control and at the finest step."""
    folder = Path(folder)
    adapter, cells, header, netlists, manifest = run.prepare(config, folder)
    tasks = plan(cells, library_values(lib))
    options = {kind: decks.simulator_options(config, adapter, kind) for kind in decks.STEP_KINDS}
    finest_options = {**options["search"], "maxstep": finest}
    settings = {"finest": {**config, "options": finest_options}, "chosen": config}
    results = {}
    for label, setting in settings.items():
        collected, stats = run.simulate(setting, folder / label, tasks, adapter, cells, header, netlists,
                                        workers, label)
        values, aborted, repeated = measured(collected)
        warn(label, aborted, repeated)

        # A read-back deck counts with the figures recorded when it ran
        results[label] = {"values": values, "aborted": aborted, "repeated": repeated,
                          "cpu": stats["cpu"] + stats["read_back_cpu"],
                          "transients": stats["transients"] + stats["read_back_transients"],
                          "read_back": stats["read_back"]}
    points = {(cell, task.name): task for cell, items in tasks.items() for task in items}
    return results, points, manifest, options


def compare(results, limit=LIMIT):
    """Rows of shift from the finest step, each with its verdict against the limit.

    A corner whose transient aborted at either step control has no shift and is not met.
    """
    rows = []
    finest, chosen = results["finest"]["values"], results["chosen"]["values"]
    if set(finest) != set(chosen):
        raise ValueError("the two step controls measured different points")
    for key in sorted(finest, key=str):
        if finest[key] is None or chosen[key] is None:
            rows.append({"key": key, "finest": finest[key], "chosen": chosen[key], "shift": None, "met": False})
            continue
        shift = chosen[key] - finest[key]
        rows.append({"key": key, "finest": finest[key], "chosen": chosen[key], "shift": shift,
                     "met": abs(shift) * PS < limit})
    return rows


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def _describe(options):
    """One line for the step control of both kinds of deck."""
    search, delay = dict(options["search"]), dict(options["delay"])
    steps = (search.pop("maxstep"), delay.pop("maxstep"))
    if search != delay:
        raise ValueError("search and delay decks differ in more than their largest step")
    parts = [f"largest step {steps[0] / PS:g} ps in searches and {steps[1] / PS:g} ps in delay decks"]
    parts += [f"method {value}" if key == "method" else f"{key} {value:g}" for key, value in sorted(search.items())]
    return ", ".join(parts)


def _figure(value):
    return "aborted" if value is None else f"{value:.3f}"


def report(path, config, results, points, manifest, options):
    rows = compare(results)
    unmet = [row for row in rows if not row["met"]]
    moved = [row for row in unmet if row["shift"] is not None]
    stopped = len(unmet) - len(moved)
    constraints = [row for row in rows if row["key"][3] == "value"]
    delays = [row for row in rows if row["key"][3] != "value"]
    read_back = results["chosen"]["read_back"] + results["finest"]["read_back"]
    lines = [
        f"# Transient step convergence, {config['kit']}",
        "",
        f"Generated by `vodrift convergence configs/{config['name']}.toml` (vodrift/measure/convergence.py) "
        f"with ngspice {manifest['ngspice']} and bench source {manifest['source'][:12]}.",
        "",
        "## 1. Run",
        "",
        f"Every corner of every constraint and delay table of {', '.join(config['cells'])} was simulated with "
        f"the configuration's own step control ({_describe(options)}) and again with a largest step "
        f"of {FINEST / PS:g} ps. Setup and hold were searched to {FINE_RESOLUTION / PS:g} ps from a bracket of "
        f"{SEED_BRACKET / PS:g} ps around the committed library value, and pulse widths from the wide bracket. "
        "The cost of each is listed below." + (f" {read_back} decks were read back from an earlier run of the "
                                               "study, with the transients and CPU time recorded when they ran."
                                               if read_back else ""),
        "",
        "| Step control | Transients | CPU (s) |",
        "|---|---:|---:|",
        f"| {_describe(options)} | {results['chosen']['transients']} | {results['chosen']['cpu']:.0f} |",
        f"| largest step {FINEST / PS:g} ps | {results['finest']['transients']} | {results['finest']['cpu']:.0f} |",
        "",
        "## 2. Result",
        "",
        f"The plan sets the step control where a constraint moves by less than {LIMIT / PS:g} ps from its "
        f"finest-step value. {len(constraints) - sum(not r['met'] for r in constraints)} of {len(constraints)} "
        f"constraint corners and {len(delays) - sum(not r['met'] for r in delays)} of {len(delays)} delay and "
        f"slew corners move by less than that."
        + (f" {stopped} corners have no shift, because a transient aborted at one step control or both "
           "(section 3)." if stopped else "")
        + " The shift of each corner is listed below, in ps.",
        "",
        "| Cell | Table | Related slew (ns) | Constrained slew (ns) or load (pF) | Quantity | Finest | Chosen | "
        "Shift | Within |",
        "|---|---|---:|---:|---|---:|---:|---:|---|",
    ]
    for row in rows:
        cell, name, point, field = row["key"]
        task = points[(cell, name)]
        sample = next(p for p in task.points if p[:2] == point)
        other = "" if sample[3] is None else (f"{sample[3] / 1e-9:g}" if task.kind != "delay"
                                             else f"{sample[3] / 1e-12:g}")
        table = task.spec.get("study_table", name)
        shift = "" if row["shift"] is None else f"{row['shift']:+.3f}"
        lines.append(f"| {cell} | {table} | {sample[2] / 1e-9:g} | {other} | {field} | {_figure(row['finest'])} | "
                     f"{_figure(row['chosen'])} | {shift} | {'yes' if row['met'] else 'no'} |")
    lines.append("")
    if moved:
        lines += [
            f"{len(moved)} corners move by {LIMIT / PS:g} ps or more. Each stands on signoff/pending with its "
            "figure. The shift is common to the library and to the direct runs that check it, which use the "
            "same step control.",
            "",
        ]

    # Aborted transients
    aborts = []
    for label in ("chosen", "finest"):
        for (cell, name, point), reason in sorted(results[label]["aborted"].items(), key=str):
            aborts.append((label, cell, name, point, "point failed", reason))
        for (cell, name, point), reasons in sorted(results[label]["repeated"].items(), key=str):
            aborts += [(label, cell, name, point, "repeated at half the largest step", reason) for reason in reasons]
    if aborts:
        lines += [
            "## 3. Aborted transients",
            "",
            "Every transient that aborted is listed below with the line that ngspice printed. A point whose "
            "transient aborted has no value, unless the template repeated that transient at half the largest "
            "step, in which case the point holds the value of the repeat.",
            "",
            "| Step control | Cell | Table | Point | Outcome | ngspice line |",
            "|---|---|---|---|---|---|",
        ]
        for label, cell, name, point, outcome, reason in aborts:
            table = points[(cell, name)].spec.get("study_table", name)
            line = spice.abort_line(reason).replace("|", "\\|")
            index = ", ".join(str(i) for i in point if i is not None)
            lines.append(f"| {label} | {cell} | {table} | {index} | {outcome} | {line} |")
        lines.append("")
    Path(path).write_text("\n".join(lines))
    return unmet
