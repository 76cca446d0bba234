# -----------------------------------------------------------------------------
# vodrift/measure/decks.py : ngspice deck generation from templates
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import jinja2

from vodrift.config import SEARCH
from vodrift.kits.common import subckt_ports
from vodrift.measure import benches

TEMPLATES = Path(__file__).resolve().parents[2] / "templates"

_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                  undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(name, **values):
    return _environment.get_template(name).render(**values)


STEP_KINDS = ("search", "delay")


def simulator_options(config, adapter, kind="search"):
    """The kit's step control under the configuration's own options, with the largest step.

    Delay and capacitance decks take the kit's delay step and searches its
    search step, unless the configuration sets one step for both.
    """
    if kind not in STEP_KINDS:
        raise ValueError(f"no step control for {kind!r} decks")
    options = {**getattr(adapter, "TOLERANCES", {}), **config["options"]}
    if "maxstep" not in options:
        options["maxstep"] = getattr(adapter, "DELAY_MAX_STEP", adapter.MAX_STEP) if kind == "delay" \
            else adapter.MAX_STEP
    return options


def options_line(options, max_step):
    method = options.get("method", "gear")
    parts = [f"method={method}"]
    for key in ("reltol", "abstol", "vntol", "chgtol", "trtol"):
        if key in options:
            parts.append(f"{key}={options[key]:g}")
    return " ".join(parts)


def port_nodes(netlist, header, cell_name, adapter):
    supplies = {pin["name"]: pin["pg_type"] for pin in header["pg_pins"][cell_name]}
    nodes = []
    for port in subckt_ports(netlist):
        if port in supplies:
            nodes.append("vdd" if adapter.supply_level(supplies[port]) == "vdd" else "0")
        else:
            nodes.append(benches.node(port))
    return nodes


def seed(task, number):
    """Given starting value of one point, or None where the deck predicts it."""
    seeds = task.spec.get("seeds")
    if not seeds:
        return None
    if len(seeds) != len(task.points):
        raise benches.BenchError(f"{task.name}: {len(seeds)} seeds for {len(task.points)} points")
    value = seeds[number]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise benches.BenchError(f"{task.name}: seed {value!r} of point {number} is not a finite number")
    return value


# -----------------------------------------------------------------------------
# Deck for one job
# -----------------------------------------------------------------------------

def job_deck(job, cell, config, header, adapter, netlist_path, netlist_text):
    kinds = {"delay" if task.kind in ("delay", "capacitance") else "search" for task in job}
    if len(kinds) != 1:
        raise ValueError("a deck holds either delay and capacitance points or searches, not both")
    options = simulator_options(config, adapter, kinds.pop())
    max_step = options["maxstep"]
    vdd = config["vdd"]
    search = config.get("search", SEARCH)
    body = []
    for task in job:
        # Predictions of a table are built once, not once per point
        predicted = benches.search_predictions(task, search) if task.kind in ("search", "pulse") else None
        for number, point in enumerate(task.points):
            if task.kind == "delay":
                values = benches.delay_point(cell, task, point, header, vdd, max_step)
                values["point"] = number
                body.append(render("delay.sp", **values))
            elif task.kind == "capacitance":
                values = benches.capacitance_point(cell, task, point, header, vdd, max_step)
                values["point"] = number
                body.append(render("capacitance.sp", **values))
            elif task.kind == "search":
                values = benches.search_point(cell, task, point, header, vdd, max_step, number == 0,
                                              seed(task, number), search, predicted)
                body.append(render("search.sp", **values))
            elif task.kind == "pulse":
                values = benches.pulse_point(cell, task, point, header, vdd, max_step, number == 0,
                                             seed(task, number), search, predicted)
                body.append(render("search.sp", **values))
            else:
                raise ValueError(f"unknown task kind {task.kind}")

    # A flop's stored value is set per deck, so every task of a job must start from the same one
    initial = {tuple(benches.initial_conditions(cell, task, vdd)) for task in job}
    if len(initial) != 1:
        raise ValueError("the tasks of a deck start the flop from different stored values")
    inputs = [benches.node(pin) for pin in benches.input_pins(cell)]
    loads = benches.output_loads(cell, benches.constraint_load(cell))
    outputs = [output for output, _ in loads]
    return render(
        "deck.sp",
        title=f"vodrift {cell['name']} {config['name']} {'+'.join(t.name for t in job)}",
        models=adapter.model_lines(config["corner"]),
        netlist=netlist_path,
        temp=f"{config['temp']:g}",
        options=options_line(options, max_step),
        vdd=f"{vdd:g}",
        inputs=inputs,
        loads=loads,
        initial=list(initial.pop()),
        ports=" ".join(port_nodes(netlist_text, header, cell["name"], adapter)),
        cell=cell["name"],
        saved=" ".join(f"v({n})" for n in inputs + outputs) + " " + " ".join(f"i(v{n})" for n in inputs),
        body="\n".join(body),
    )
