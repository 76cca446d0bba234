# -----------------------------------------------------------------------------
# vodrift/budget.py : CI budget report from measured run figures
# -----------------------------------------------------------------------------

import json
from pathlib import Path

CI_CORES = 2
CI_LIMIT_MINUTES = 60

# Stages of CI that are not built yet, listed so the total is read as partial. The
# fault builds run inside signoff and are timed with it
NOT_BUILT = ("Monte Carlo and sensitivity", "OpenSTA, Yosys and timed paths")


def makespan(durations, workers):
    """Wall time of decks taken in order by the first free worker."""
    if not durations:
        raise ValueError("no deck durations to schedule")
    free = [0.0] * workers
    for seconds in durations:
        slot = free.index(min(free))
        free[slot] += seconds
    return max(free)


def load_stats(path, keys=("decks", "transients", "seconds", "cells", "deck_seconds")):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no run statistics; run the stage first")
    stats = json.loads(path.read_text())
    for key in keys:
        if key not in stats:
            raise ValueError(f"{path}: statistics lack '{key}'")

    # Decks read back from an earlier run cost this run nothing, so its figures cover part of the work
    if stats.get("read_back"):
        raise ValueError(f"{path}: {stats['read_back']} of {stats['decks']} decks were read back from an earlier "
                         f"run; remove the run folder's work/ and run the stage again to measure it")
    return stats


def combined_stats(paths, keys=("decks", "transients", "seconds", "cells", "deck_seconds")):
    """Statistics of several checks of one run, one per cell, added up; each must be whole."""
    paths = list(paths)
    if not paths:
        raise FileNotFoundError("no statistics to add up")
    total = {}
    for path in paths:
        stats = load_stats(path, keys)
        for key, value in stats.items():
            if key == "cells":
                total.setdefault("cells", {}).update(value)
            elif key == "workers":
                total["workers"] = value
            elif isinstance(value, bool) or not isinstance(value, (int, float, list)):
                continue
            else:
                total[key] = total.get(key, [] if isinstance(value, list) else 0) + value
    return total


def cell_checks(folder):
    """Statistics files of the unseen checks of a run folder's cells, one per block."""
    return sorted((Path(folder) / "cells").glob("*/unseen/stats.json"))


def run_stats(folder, stage):
    """Statistics of a run folder's run or unseen check, whole or added up over its cells' checks."""
    folder = Path(folder)
    if stage == "run":
        return load_stats(folder / "stats.json")
    whole = folder / "unseen" / "stats.json"
    if whole.is_file():
        return load_stats(whole)
    return combined_stats(cell_checks(folder))


def _minutes(seconds):
    return seconds / 60.0


def _transient_rows(label, run_stats, unseen_stats):
    lines = []
    for stage, stats in (("run", run_stats), ("unseen", unseen_stats)):
        for cell, figures in sorted(stats["cells"].items()):
            for kind, item in sorted(figures.get("kinds", {}).items()):
                per = item["seconds"] / item["transients"] if item["transients"] else float("nan")
                lines.append(f"| {label} | {stage} | {cell} | {kind} | {item['decks']} | {item['points']} | "
                             f"{item['transients']} | {item['seconds']:.0f} | {per:.2f} |")
    return lines


def whole_points(cell):
    """Points of a whole corner of one cell by kind of deck, for its run and for its unseen check.

    A delay point holds all four tables of its side state.  An unseen
    constraint or pulse point is searched once per side state of its table.
    """
    from vodrift.checks.unseen import table_points
    from vodrift.measure import benches

    grids = cell["grids"]
    run_points, unseen_points = {}, {}
    for task in benches.tasks_for_cell(cell):
        run_points[task.kind] = run_points.get(task.kind, 0) + len(task.points)
        if task.kind == "capacitance":
            continue
        if task.kind == "delay":
            axes = {"index_1": grids["slew"], "index_2": grids["load"][task.spec["arc"]["pin"]]}
        elif task.kind == "search":
            axes = {"index_1": grids["constraint_slew"], "index_2": grids["constraint_slew"]}
        else:
            axes = {"index_1": grids.get("pulse_slew", grids["constraint_slew"]), "index_2": None}
        unseen_points[task.kind] = unseen_points.get(task.kind, 0) + len(table_points(axes))
    return run_points, unseen_points


def _per_point(label, stats, cell, kind, stage):
    figures = stats["cells"].get(cell["name"])
    if not figures:
        raise ValueError(f"{label}: the statistics hold no {stage} of {cell['name']}")
    item = figures["kinds"].get(kind)
    if not item or not item["points"]:
        raise ValueError(f"{label}: the {stage} of {cell['name']} measured no {kind} point")
    return item, item["seconds"] / item["points"]


def cell_cost(label, run_stats, cell, unseen_stats=None):
    """Measured cost per point of one cell's sample, and the whole corner at that cost.

    Returns the report lines and the estimated deck seconds of a whole corner's
    run and unseen check.  The unseen check is priced at the deck time per point
    of the sample's own unseen check, or at that of its run where none is given.
    """
    run_points, unseen_points = whole_points(cell)
    lines = [
        "| Kind | Sample points | Sample transients | Deck time per point (s) | Unseen sample points | "
        "Unseen transients | Unseen deck time per point (s) | Points of a corner | Unseen points of a corner | "
        "Corner deck time, run and unseen (h) |",
        "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    total = 0.0
    for kind in sorted(run_points):
        item, per = _per_point(label, run_stats, cell, kind, "run")
        unseen_item, unseen_per = None, per
        if unseen_stats is not None and unseen_points.get(kind):
            unseen_item, unseen_per = _per_point(label, unseen_stats, cell, kind, "unseen check")
        seconds = per * run_points[kind] + unseen_per * unseen_points.get(kind, 0)
        total += seconds
        unseen_text = (f"{unseen_item['points']} | {unseen_item['transients']} | {unseen_per:.2f}"
                       if unseen_item else " |  | ")
        lines.append(f"| {kind} | {item['points']} | {item['transients']} | {per:.2f} | {unseen_text} | "
                     f"{run_points[kind]} | {unseen_points.get(kind, 0)} | {seconds / 3600:.1f} |")
    return lines, total


def report(path, config_name, run_stats, unseen_stats, measured, full=None, where="", cost=None):
    """measured: extra stage figures in seconds on CI_CORES (tests, signoff, installs).

    full: (configuration name, run statistics, unseen statistics) of the whole
    library that make libs builds outside CI, listed for its transient counts.
    cost: (configuration name, run statistics, cell, unseen statistics or None)
    of one cell's sample, carried over to a whole corner.
    """
    nominal = makespan(run_stats["deck_seconds"], CI_CORES)
    unseen = makespan(unseen_stats["deck_seconds"], CI_CORES)
    rows = []
    lines = [
        "# CI budget",
        "",
        f"Generated by `vodrift budget {config_name}` (vodrift/budget.py) from the statistics of "
        f"`vodrift run configs/{config_name}.toml` and `vodrift check unseen` on the same configuration, "
        f"with the stage times listed in section 2."
        + (f" The whole library of `{full[0]}` is built by `make libs` outside CI, and its counts are listed "
           "for comparison." if full else "")
        + (f" {where}" if where else ""),
        "",
        "## 1. Transients",
        "",
        "Each deck reads the kit's models once and then runs its transients in turn. "
        "The counts and deck times measured per cell and kind of deck are listed below.",
        "",
        "| Configuration | Stage | Cell | Kind | Decks | Points | Transients | Deck time (s) | "
        "Deck time per transient (s) |",
        "|---|---|---|---|---:|---:|---:|---:|---:|",
    ]
    lines += _transient_rows(config_name, run_stats, unseen_stats)
    if full:
        lines += _transient_rows(*full)
    lines += [
        "",
        "## 2. Budget on 2 cores",
        "",
        f"Wall times on {CI_CORES} cores are the makespan of the measured deck times taken in order by the "
        f"first free worker. The other stages were timed on {CI_CORES} cores. A stage that is not built yet "
        "stands on signoff/pending and holds no figure. The only bound is the specification's limit of "
        f"{CI_LIMIT_MINUTES} minutes for the whole CI.",
        "",
        "| Stage | Measured (min) |",
        "|---|---:|",
    ]
    total = nominal + unseen
    rows.append((f"Sample run ({len(run_stats['cells'])} cells)", _minutes(nominal)))
    rows.append(("Unseen points of the sample", _minutes(unseen)))
    for name, seconds in measured.items():
        total += seconds
        rows.append((name, _minutes(seconds)))
    rows += [(name, None) for name in NOT_BUILT]
    rows.append(("Whole CI, installs included", _minutes(total)))
    for label, figure in rows:
        figure_text = f"{figure:.1f}" if figure is not None else "not built yet"
        lines.append(f"| {label} | {figure_text} |")
    verdict = "within" if _minutes(total) <= CI_LIMIT_MINUTES else "over"
    lines += [
        "",
        f"The whole CI comes to {_minutes(total):.1f} minutes on {CI_CORES} cores, {verdict} the limit of "
        f"{CI_LIMIT_MINUTES} minutes.",
        "",
    ]
    if cost:
        label, cost_stats, cell, cost_unseen = cost
        rows, seconds = cell_cost(label, cost_stats, cell, cost_unseen)
        checked = ("`vodrift check unseen` on the same configuration measured its unseen points, and each "
                   "kind's deck time per unseen point is carried over to every unseen point of the corner."
                   if cost_unseen is not None else
                   "The unseen check is priced at the run's deck time per point.")
        lines += [
            f"## 3. One corner of {cell['name']}",
            "",
            f"`vodrift run configs/budget/{label}.toml` measured one table of every kind of the cell. "
            "Each deck runs one ngspice process with one thread, and its time is counted from start to end. "
            f"Each kind's deck time per point is carried over to every point of a whole corner. {checked}",
            "",
            *rows,
            "",
            f"A whole corner comes to about {seconds / 3600:.1f} hours of deck time on one core, "
            f"{_minutes(seconds / CI_CORES):.0f} minutes on {CI_CORES} cores, so the cell stays out of CI's "
            "sample, and its libraries, once make libs has built them, are held by signoff as committed.",
            "",
        ]
    Path(path).write_text("\n".join(lines))
    return _minutes(total)
