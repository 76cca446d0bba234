# -----------------------------------------------------------------------------
# vodrift/cli.py : command line entry point
# -----------------------------------------------------------------------------

import argparse
import json
import os
import sys
import time
from pathlib import Path

from vodrift.config import ROOT, ConfigError, load_cell, load_config
from vodrift.kits.common import KitError


def _workers(value):
    return value or os.cpu_count() or 1


def run_folder(config):
    return ROOT / "build" / "runs" / config["name"]


def library_path(config, base="build/lib"):
    from vodrift.measure.run import library_stem
    return ROOT / base / config["kit"] / f"{library_stem(config)}.lib"


# -----------------------------------------------------------------------------
# vodrift run
# -----------------------------------------------------------------------------

def _cells(config, names):
    names = list(dict.fromkeys(names or config["cells"]))
    unknown = [name for name in names if name not in config["cells"]]
    if unknown:
        raise ConfigError(f"{config['path']}: names no cell {', '.join(unknown)} (cells: {', '.join(config['cells'])})")
    return names


def command_run(arguments):
    from vodrift.measure import blocks, run

    config = load_config(arguments.config)
    folder = Path(arguments.run_dir) if arguments.run_dir else run_folder(config)
    names = _cells(config, arguments.cell)
    started = time.monotonic()

    built, stats = blocks.build(config, folder, names, _workers(arguments.workers))
    for flag in dict.fromkeys(flag for name in names
                              for flag in json.loads((blocks.block_folder(folder, name) / "manifest.json")
                                                     .read_text())["flags"]):
        print(f"warning: {flag}", file=sys.stderr)

    elapsed = time.monotonic() - started
    stats["wall_seconds"] = elapsed
    stats["workers"] = _workers(arguments.workers)
    (folder / "stats.json").write_text(json.dumps(stats, indent=1) + "\n")
    print(f"{config['name']}: {', '.join(names)}: {stats['decks']} decks, {stats['read_back']} of them read back, "
          f"{stats['transients']} transients, {elapsed:.0f} s wall on {stats['workers']} workers")

    # The library is merged once every cell of the configuration has its block
    path = library_path(config, arguments.lib_dir)
    try:
        merged = blocks.blocks_in(folder, config)
        blocks.merge(config, merged, path, records=[(run.record_folder(path), True), (folder, False)])
        print(f"library: {path}")
    except blocks.BlockError as error:
        if not arguments.cell:
            raise
        print(f"library: not written, {error}")

    failed = [(name, item) for name, entry in built.items() for item in entry["failed"]]
    for name, item in failed:
        print(f"FAILED {name} {item['task']} {item['point']}: {item['reason']}")
    return 1 if failed else 0


# -----------------------------------------------------------------------------
# vodrift write
# -----------------------------------------------------------------------------

def command_write(arguments):
    from vodrift.measure import blocks, run

    config = load_config(arguments.config)
    folder = Path(arguments.run) if arguments.run else run_folder(config)
    if not folder.is_dir():
        raise ConfigError(f"{folder}: no run folder or run record; run 'vodrift run {config['path']}' first")
    path = library_path(config, arguments.lib_dir)
    blocks.merge(config, blocks.blocks_in(folder, config), path, records=[(run.record_folder(path), True)])
    print(f"library: {path}")
    return 0


# -----------------------------------------------------------------------------
# vodrift update
# -----------------------------------------------------------------------------

def command_update(arguments):
    """Cells whose block is missing or whose decks or inputs changed are built again; the rest are merged as kept."""
    from vodrift.checks import runner
    from vodrift.measure import blocks, run

    config = load_config(arguments.config)
    folder = Path(arguments.run_dir) if arguments.run_dir else run_folder(config)
    path = library_path(config, arguments.lib_dir)
    record = run.record_folder(path)
    again = []
    for name in config["cells"]:
        reason = blocks.stale(config, name, blocks.block_folder(record, name), folder / "fresh" / name)
        if reason is None:
            print(f"{config['name']}: {name}: kept, its decks and every file they read are unchanged")
        else:
            print(f"{config['name']}: {name}: built again, {reason}")
            again.append(name)
    failed = []
    if again:
        started = time.monotonic()
        built, stats = blocks.build(config, folder, again, _workers(arguments.workers))
        stats["wall_seconds"] = time.monotonic() - started
        stats["workers"] = _workers(arguments.workers)
        (folder / "stats.json").write_text(json.dumps(stats, indent=1) + "\n")
        failed = [(name, item) for name, entry in built.items() for item in entry["failed"]]
        print(f"{config['name']}: {stats['decks']} decks, {stats['read_back']} of them read back, "
              f"{stats['transients']} transients")
    merged = [blocks.read_block(blocks.block_folder(folder if name in again else record, name))
              for name in config["cells"]]
    blocks.merge(config, merged, path, records=[(record, True)])
    print(f"library: {path}")
    for name, item in failed:
        print(f"FAILED {name} {item['task']} {item['point']}: {item['reason']}")

    # Each rebuilt cell's unseen points, with its own report
    status = 1 if failed else 0
    for name in again:
        report = Path(arguments.report_dir) / config["name"] / f"{name}.md" if arguments.report_dir else None
        if report is not None:
            report.parent.mkdir(parents=True, exist_ok=True)
        status = max(status, runner.check_unseen(blocks.cell_config(config, name), path,
                                                 blocks.block_folder(folder, name), _workers(arguments.workers),
                                                 report, cell=name,
                                                 command=f"vodrift update configs/{config['name']}.toml "
                                                         f"--report-dir {arguments.report_dir}", ))
    return status


# -----------------------------------------------------------------------------
# vodrift diff
# -----------------------------------------------------------------------------

def _unreadable(command):
    """Exit 2 with the traceback on a crash, because exit 1 tells that entries moved."""
    import functools
    import traceback

    @functools.wraps(command)
    def guarded(arguments):
        try:
            return command(arguments)
        except ConfigError:
            raise
        except Exception:
            traceback.print_exc()
            print(f"{command.__name__.replace('command_', '')}: stopped on the error above; nothing was compared",
                  file=sys.stderr)
            return 2
    return guarded


@_unreadable
def command_diff(arguments):
    from vodrift import diff
    try:
        tolerances = diff.load_tolerances(arguments.tolerances or diff.TOLERANCES)
        first, second = diff.load_side(arguments.a), diff.load_side(arguments.b)
        groups, counts, shifts = diff.lines(first, second, tolerances)
    except diff.DiffError as error:
        raise ConfigError(str(error)) from None
    for line in diff.printed(groups):
        print(line)
    if arguments.report:
        diff.write_report(arguments.report, first, second, groups, counts, shifts, tolerances, arguments.note)
    print(diff.count_line(first, second, counts))
    return 1 if groups else 0


# -----------------------------------------------------------------------------
# vodrift spread
# -----------------------------------------------------------------------------

@_unreadable
def command_spread(arguments):
    from vodrift import diff
    try:
        tolerances = diff.load_tolerances(arguments.tolerances or diff.TOLERANCES)
        sides = [diff.load_side(path) for path in arguments.runs]
        for side in sides[1:]:
            differs = diff.repeated(sides[0], side)
            if differs:
                raise diff.DiffError(f"{side.path} is no repeated run of {sides[0].path}: {'; '.join(differs)}")
        figures = diff.spread(sides, tolerances)
    except diff.DiffError as error:
        raise ConfigError(str(error)) from None
    for side in sides:
        for note in diff.tree_notes(side):
            print(f"spread: {note}", file=sys.stderr)
    wide = []
    for name, entry in figures.items():
        unit = diff.UNITS[name]
        print(f"{name}: {entry['entries']} entries, largest shift {entry['absolute'] / unit:.3f} "
              f"{diff.UNIT_NAMES[unit]}, largest relative {entry['relative'] * 100:.3f}%")
        if entry["reached"]:
            wide.append(name)
    if arguments.report:
        diff.write_spread_report(arguments.report, sides, figures, tolerances, arguments.note)
    for name in wide:
        print(f"SPREAD {name}: {figures[name]['reached']} entries of repeated runs moved as far as the "
              f"tolerance allows")
    return 1 if wide else 0


# -----------------------------------------------------------------------------
# vodrift check unseen
# -----------------------------------------------------------------------------

def command_check(arguments):
    from vodrift.checks import runner
    config = load_config(arguments.config)
    if arguments.gate == "window":
        from vodrift.checks import window
        return window.check_window(config, run_folder(config), _workers(arguments.workers), arguments.report)
    lib = Path(arguments.lib) if arguments.lib else library_path(config, arguments.lib_dir)
    if arguments.cell:
        from vodrift.measure import blocks
        name = _cells(config, [arguments.cell])[0]
        return runner.check_unseen(blocks.cell_config(config, name), lib,
                                   blocks.block_folder(run_folder(config), name), _workers(arguments.workers),
                                   arguments.report, cell=name)
    return runner.check_unseen(config, lib, run_folder(config), _workers(arguments.workers), arguments.report)


# -----------------------------------------------------------------------------
# vodrift convergence
# -----------------------------------------------------------------------------

def command_convergence(arguments):
    from vodrift.measure import convergence
    config = load_config(arguments.config)
    folder = ROOT / "build" / "convergence" / config["name"]
    lib = Path(arguments.lib) if arguments.lib else library_path(config, "lib")
    if not lib.is_file():
        raise ConfigError(f"{lib}: no library to seed the study")
    results, points, manifest, options = convergence.study(config, folder, lib, _workers(arguments.workers))
    unmet = convergence.report(arguments.report, config, results, points, manifest, options)
    print(f"report {arguments.report}; {len(unmet)} corners move by {convergence.LIMIT * 1e12:g} ps or more "
          "or aborted")
    for row in unmet:
        shift = "aborted" if row["shift"] is None else f"shift {row['shift']:+.3f} ps"
        print(f"UNMET {' '.join(str(part) for part in row['key'])} {shift}")
    return 0


# -----------------------------------------------------------------------------
# vodrift budget
# -----------------------------------------------------------------------------

def command_budget(arguments):
    from vodrift import budget
    config = load_config(arguments.config)
    folder = run_folder(config)
    measured = {}
    for item in arguments.stage:
        name, _, seconds = item.rpartition("=")
        try:
            measured[name] = float(seconds)
        except ValueError:
            raise ConfigError(f"--stage takes NAME=SECONDS, not {item!r}") from None
        if not name:
            raise ConfigError(f"--stage takes NAME=SECONDS, not {item!r}")
    full = None
    if arguments.full:
        other = load_config(arguments.full)
        other_folder = run_folder(other)
        full = (other["name"], budget.run_stats(other_folder, "run"), budget.run_stats(other_folder, "unseen"))
    cost = None
    if arguments.cost:
        from vodrift.config import load_cell
        other = load_config(arguments.cost)
        if len(other["cells"]) != 1:
            raise ConfigError(f"{other['path']}: --cost takes a configuration of one cell")
        cost = (other["name"], budget.load_stats(run_folder(other) / "stats.json"),
                load_cell(other["kit"], other["cells"][0]),
                budget.load_stats(run_folder(other) / "unseen" / "stats.json"))
    total = budget.report(arguments.report, config["name"], budget.load_stats(folder / "stats.json"),
                          budget.load_stats(folder / "unseen" / "stats.json"), measured, full, arguments.where,
                          cost)
    print(f"whole CI {total:.1f} min on {budget.CI_CORES} cores; report {arguments.report}")
    return 0 if total <= budget.CI_LIMIT_MINUTES else 1


# -----------------------------------------------------------------------------
# vodrift speed
# -----------------------------------------------------------------------------

def _run_source(folder):
    """Bench source of a run: of its one manifest, or of every block its library was merged from."""
    manifest = json.loads((folder / "manifest.json").read_text())
    if "blocks" in manifest:
        sources = sorted({block["source"][:12] for block in manifest["blocks"].values()})
        if len(sources) != 1:
            raise ConfigError(f"{folder}: the blocks were run from other bench sources {sources}")
        return sources[0]
    return manifest["source"][:12]


def _library_unseen(folder):
    """Statistics, point count and bench source of a run's unseen check, whole or cell by cell."""
    from vodrift import speed
    whole = folder / "unseen"
    if (whole / "stats.json").is_file():
        return (speed.load_stats(whole / "stats.json"), speed.unseen_points(whole / "unseen.csv"),
                json.loads((whole / "manifest.json").read_text())["source"][:12])
    from vodrift import budget
    checks = budget.cell_checks(folder)
    if not checks:
        raise FileNotFoundError(f"{whole}: no unseen check of the run, whole or by cell")
    stats = budget.combined_stats(checks, ("decks", "transients", "cpu", "wall_seconds", "workers", "cells"))
    points = 0
    sources = set()
    for path in checks:
        points += speed.unseen_points(path.parent / "unseen.csv")
        sources.add(json.loads((path.parent / "manifest.json").read_text())["source"][:12])
    if len(sources) != 1:
        raise ValueError(f"{folder}: the cells' unseen checks were run from other bench sources {sorted(sources)}")
    return stats, points, sources.pop()


def command_speed(arguments):
    from vodrift import speed
    configs = [load_config(arguments.old), load_config(arguments.new)]
    stats = {}
    sources = []
    for config in configs:
        folder = run_folder(config)
        stats[(config["name"], "run")] = speed.load_stats(folder / "stats.json")
        stats[(config["name"], "unseen")] = speed.load_stats(folder / "unseen" / "stats.json")
        sources.append(_run_source(folder))
    if len(set(sources)) != 1:
        raise ConfigError(f"the two runs were made from other bench sources {sources}")
    libraries = [library_path(config, arguments.lib_dir) for config in configs]
    differences = speed.table_differences(*libraries)
    where = f"Both were run from bench source {sources[0]}. {arguments.where}".strip()
    library = None
    if arguments.library:
        whole = load_config(arguments.library)
        try:
            unseen_stats, points, source = _library_unseen(run_folder(whole))
        except (OSError, ValueError) as error:
            raise ConfigError(f"no unseen check of {whole['name']} to report: {error}") from None
        library = (whole["name"], unseen_stats, points)
        where += f" The unseen check of `{whole['name']}` was run from bench source {source}."
    factor = speed.report(arguments.report, configs[0]["name"], configs[1]["name"], stats, differences, where,
                          library)
    print(f"CPU ratio {factor:.2f} against a target of {speed.TARGET:g}; report {arguments.report}")
    return 0 if factor >= speed.TARGET else 1


# -----------------------------------------------------------------------------
# Entry
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="vodrift")
    commands = parser.add_subparsers(dest="command", required=True)

    run_parser = commands.add_parser("run", help="characterise one configuration")
    run_parser.add_argument("config", nargs="?", help="configuration TOML (default: sky130A typical)")
    run_parser.add_argument("--workers", type=int, default=0)
    run_parser.add_argument("--lib-dir", default="build/lib", help="folder of the written library (default build/lib)")
    run_parser.add_argument("--run-dir", help="run folder (default build/runs/NAME); finished decks in its "
                                              "blocks' work/ are read back")
    run_parser.add_argument("--cell", action="append", help="build this cell's block alone (repeatable); the "
                                                            "library is merged once every cell has its block")
    run_parser.set_defaults(handler=command_run)

    update = commands.add_parser("update", help="build the cells whose block is missing or whose decks changed, "
                                                "merge the library and check the rebuilt cells' unseen points")
    update.add_argument("config", nargs="?")
    update.add_argument("--lib-dir", default="build/lib", help="folder of the library and its run record "
                                                               "(default build/lib)")
    update.add_argument("--report-dir", help="write each rebuilt cell's unseen report to DIR/CONFIG/CELL.md")
    update.add_argument("--run-dir", help="run folder of the cells built again (default build/runs/NAME); finished "
                                          "decks in its blocks' work/ are read back")
    update.add_argument("--workers", type=int, default=0)
    update.set_defaults(handler=command_update)

    write_parser = commands.add_parser("write", help="merge the library again from a run's blocks, without "
                                                     "simulating")
    write_parser.add_argument("config", nargs="?")
    write_parser.add_argument("--lib-dir", default="build/lib", help="folder of the written library (default build/lib)")
    write_parser.add_argument("--run", help="run folder or run record whose blocks are merged (default: the "
                                            "configuration's run folder)")
    write_parser.set_defaults(handler=command_write)

    differ = commands.add_parser("diff", help="compare two runs arc by arc, with the causes of each shift")
    differ.add_argument("a", help="run folder, or a library written by vodrift")
    differ.add_argument("b", help="run folder, or a library written by vodrift")
    differ.add_argument("--tolerances", help="tolerance file (default vodrift/tolerances.toml)")
    differ.add_argument("--report", help="also write a short Markdown report here")
    differ.add_argument("--note", default="", help="a sentence on how the two runs were made, for the report")
    differ.set_defaults(handler=command_diff)

    spreads = commands.add_parser("spread", help="largest shift per arc class over repeated runs")
    spreads.add_argument("runs", nargs="+", help="run folders or libraries written by vodrift, the first the "
                                                 "reference")
    spreads.add_argument("--tolerances", help="tolerance file (default vodrift/tolerances.toml)")
    spreads.add_argument("--report", help="also write a short Markdown report here")
    spreads.add_argument("--note", default="", help="a sentence on how the runs were made, for the report")
    spreads.set_defaults(handler=command_spread)

    check_parser = commands.add_parser("check", help="accuracy gates")
    check_parser.add_argument("gate", choices=["unseen", "window"])
    check_parser.add_argument("config", nargs="?")
    check_parser.add_argument("--lib", help="library to check (default: the configuration's in --lib-dir)")
    check_parser.add_argument("--lib-dir", default="build/lib", help="folder of the library (default build/lib)")
    check_parser.add_argument("--workers", type=int, default=0)
    check_parser.add_argument("--report", help="also write a short Markdown report here")
    check_parser.add_argument("--cell", help="check one cell's tables, from its block (unseen only)")
    check_parser.set_defaults(handler=command_check)

    study = commands.add_parser("convergence", help="step control against the finest step at every table corner")
    study.add_argument("config", nargs="?")
    study.add_argument("--lib", help="library whose constraints seed the searches (default: the committed one)")
    study.add_argument("--report", default=str(ROOT / "reports" / "convergence_sky130.md"))
    study.add_argument("--workers", type=int, default=0)
    study.set_defaults(handler=command_convergence)

    costs = commands.add_parser("budget", help="CI budget report from measured figures")
    costs.add_argument("config", nargs="?")
    costs.add_argument("--stage", action="append", default=[], help="NAME=SECONDS timed on 2 cores")
    costs.add_argument("--report", default=str(ROOT / "reports" / "budget.md"))
    costs.add_argument("--full", help="configuration of the whole library, listed for comparison")
    costs.add_argument("--where", default="", help="a sentence on where the figures were measured")
    costs.add_argument("--cost", help="configuration of one cell's sample, carried over to a whole corner")
    costs.set_defaults(handler=command_budget)

    side = commands.add_parser("speed", help="cost of two configurations' libraries side by side")
    side.add_argument("old")
    side.add_argument("new")
    side.add_argument("--lib-dir", default="build/speed", help="folder of both libraries (default build/speed)")
    side.add_argument("--report", default=str(ROOT / "reports" / "speed_sky130.md"))
    side.add_argument("--where", default="", help="a sentence on where the figures were measured")
    side.add_argument("--library", help="configuration of a whole library whose unseen check is listed too")
    side.set_defaults(handler=command_speed)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (ConfigError, KitError) as error:
        print(f"vodrift: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
