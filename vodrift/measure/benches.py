# -----------------------------------------------------------------------------
# vodrift/measure/benches.py : stimulus and pass rules per cell family
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from vodrift import function
from vodrift.config import PREDICTORS, SEARCH
from vodrift.interpolate import extrapolation_weights

# Bisection
# The wide bracket spans 2^14 resolutions, so its halvings land on the resolution grid
WIDE = 2.048e-9
RESOLUTION = 0.25e-12
PULSE_FLOOR = 2e-12
RELAX_BASE = 2e-9

# Brackets of the run's predictions, as half-width and resolutions below the
# predicted grid point.  Each was the cheapest in a replay of every search of
# the typical library of b9b2d0b from its logged values, and held on ss, ff
# and the CI sample: a straight line along the first row, a line in log slew
# down the first column, a line through a pulse width's two points before it,
# and the second point of a row, column or pulse from the first
ROW_LINE = (2e-12, 5)
COLUMN_LINE = (1e-12, 6)
PULSE_LINE = (0.5e-12, 4)
SECOND = (0.5e-12, 1)

# A trial passes when the output stays within 10% of its relaxed delay and
# settles within 10% of a rail, the kits' violation_delay_degrade_pct
DEGRADE = 0.10
RAIL_MARGIN = 0.10

START = 0.1e-9

# Loading cycle of a flop's searches: the clock's high time, the pin's move to
# its old level after the fall, and the quiet time before the edges under test
LOAD_HIGH = 0.5e-9
LOAD_GAP = 0.2e-9
LOAD_SETTLE = 1e-9

# A transient that stops on a collapsed time step at a source corner is
# repeated once at this fraction of the largest step, which clears it
RETRY_STEP = 0.5
SETTLE_PER_FARAD = 2e4


class BenchError(ValueError):
    pass


@dataclass
class Family:
    clock_open: int
    reference: str
    output: str


@dataclass
class Task:
    kind: str
    name: str
    cell: str
    points: list
    spec: dict = field(default_factory=dict)

    @property
    def table(self):
        """Name of the table that this task fills, shared by the side states of one arc."""
        return self.spec.get("table", self.name)


def family(cell):
    bench = cell["bench"]
    outputs = [pin for pin, spec in cell["pins"].items() if spec["direction"] == "output"]
    if bench == "clock_gate":
        return Family(clock_open=0, reference="clock", output=outputs[0])
    if bench == "latch":
        enable = cell["latch"]["enable"]
        return Family(clock_open=0 if enable.startswith("!") else 1, reference="data", output=outputs[0])
    if bench == "flop":
        # The master latch is open while the clock is away from its capturing edge
        clocked_on = cell["ff"]["clocked_on"].replace(" ", "")
        return Family(clock_open=1 if clocked_on.startswith("!") else 0, reference="clock", output=outputs[0])
    raise BenchError(f"{cell['name']}: no bench family '{bench}' yet")


def direction(old, new):
    return "rise" if new > old else "fall"


def ramp(slew, header, edge):
    """Full 0 to 100% duration of a straight edge whose measured slew is slew."""
    thresholds = header["thresholds"]
    span = (thresholds[f"slew_upper_threshold_pct_{edge}"] - thresholds[f"slew_lower_threshold_pct_{edge}"]) / 100.0
    if span <= 0:
        raise BenchError(f"slew thresholds of the {edge} edge do not span a range")
    return slew * header["slew_derate_from_library"] / span


def crossing(header, edge):
    """Share of a straight input edge that has passed when it crosses its input threshold."""
    level = header["thresholds"][f"input_threshold_pct_{edge}"] / 100.0
    return level if edge == "rise" else 1.0 - level


def input_level(header, edge, vdd):
    return vdd * header["thresholds"][f"input_threshold_pct_{edge}"] / 100.0


def output_level(header, edge, vdd):
    return vdd * header["thresholds"][f"output_threshold_pct_{edge}"] / 100.0


def input_pins(cell):
    return [pin for pin, spec in cell["pins"].items() if spec["direction"] == "input"]


def node(pin):
    return pin.lower()


def _fmt(value):
    return f"{value:.6e}"


def _static_pwl(level, vdd):
    return f"0 {_fmt(level * vdd)}"


# -----------------------------------------------------------------------------
# Liberty functions and the stored state of a flop
# -----------------------------------------------------------------------------

def evaluate(expression, levels):
    """Value 0 or 1 of a Liberty function of pins, with ! & * | + and brackets."""
    try:
        return function.evaluate(expression, levels)
    except function.FunctionError as error:
        raise BenchError(str(error)) from None


def next_state(cell, levels, stored):
    """Value the flop captures from input levels, with stored as its present state."""
    ff = cell["ff"]
    return evaluate(ff["next_state"], {**levels, ff["names"][0]: stored})


def _input_levels(cell, state):
    """Every input of the cell at its level in state, 0 where state is silent."""
    return {pin: state.get(pin, 0) for pin in input_pins(cell)}


def _captured(cell, levels, state):
    """Value captured from levels, which may not hang on the stored value unless state gives it."""
    stored = cell["ff"]["names"][0]
    values = {next_state(cell, levels, q) for q in (0, 1)}
    if len(values) == 1:
        return values.pop()
    if stored not in state:
        raise BenchError(f"{cell['name']}: the captured value of {levels} follows {stored}, "
                         f"which the state must give")
    return next_state(cell, levels, state[stored])


def flop_data_pin(cell, state):
    """The input whose level the flop captures under state."""
    clock = cell["ff"]["clocked_on"].strip("! ")
    for pin in input_pins(cell):
        if pin == clock or pin in state:
            continue
        levels = _input_levels(cell, state)
        if all(next_state(cell, {**levels, pin: level}, stored) == level
               for level in (0, 1) for stored in (0, 1)):
            return pin
    raise BenchError(f"{cell['name']}: no input is captured under {state}")


def task_state(task):
    """Static side levels of one task, from its own state or else its arc's."""
    return dict(task.spec.get("state", task.spec.get("arc", {}).get("state", {})))


def _loaded(cell, task, state, stored):
    """Values captured with the searched pin before and after its edge."""
    pin = task.spec["arc"]["pin"]
    old, new = (0, 1) if task.spec["edge"] == "rise" else (1, 0)
    levels = _input_levels(cell, state)
    return tuple(next_state(cell, {**levels, pin: level}, stored) for level in (old, new))


def stored_before(cell, task):
    """Value that the flop holds when a task's transient starts, or None for other cells.

    A search starts from the value opposite to the one that its trials load,
    so Q switches at the clock edge and a trial is timed against the relaxed
    delay.  Where the searched value hangs on the stored one, the state names
    it and Q may stand.
    """
    if cell["bench"] != "flop":
        return None
    state = task_state(task)
    stored = cell["ff"]["names"][0]
    if task.kind in ("delay", "capacitance"):
        return state.get(stored, 0)
    if task.kind == "pulse":
        # The pulse loads the new data over the old, which the first closing edge stores
        pin = flop_data_pin(cell, state)
        old = 0 if task.spec["edge"] == "rise" else 1
        return _captured(cell, {**_input_levels(cell, state), pin: old}, state)

    free = {_loaded(cell, task, state, q) for q in (0, 1)}
    if stored in state:
        if len(free) == 1:
            raise BenchError(f"{cell['name']}: {task.name} names {stored}, on which neither value that "
                             f"{task.spec['arc']['pin']} selects depends")
        return state[stored]
    if len(free) != 1:
        raise BenchError(f"{cell['name']}: the value that {task.name} captures follows {stored}, "
                         f"which the state must give")
    before, after = free.pop()
    return 1 - (after if task.spec["check"] == "setup" else before)


def initial_conditions(cell, task, vdd):
    """.ic pairs of the flop's storage nodes for the value it holds at the start."""
    value = stored_before(cell, task)
    if value is None:
        return []
    names = cell["ff"]["names"]
    nodes = cell["ff"].get("state_nodes")
    if not nodes:
        raise BenchError(f"{cell['name']}: ff.state_nodes must name the nodes that hold {names[0]}")
    pairs = []
    for node_name, holds in sorted(nodes.items()):
        if holds not in names:
            raise BenchError(f"{cell['name']}: state node {node_name} holds '{holds}', not one of {names}")
        level = value if holds == names[0] else 1 - value
        pairs.append((f"xdut.{node_name}", _fmt(level * vdd)))
    return pairs


# -----------------------------------------------------------------------------
# Task lists
# -----------------------------------------------------------------------------

def snake(rows, columns):
    order = []
    for i in range(rows):
        cols = range(columns) if i % 2 == 0 else reversed(range(columns))
        order.extend((i, j) for j in cols)
    return order


def side_states(arc):
    """Static input levels under which an arc is measured, one dict per state."""
    if "states" in arc:
        return [dict(state) for state in arc["states"]]
    return [dict(arc.get("state", {}))]


def state_label(state):
    return "_".join(f"{pin}{level}" for pin, level in sorted(state.items()))


def delay_tasks(cell, arc, points, prefix=""):
    """One task per side state of a delay arc, all sharing the arc's table."""
    table = f"{prefix}{arc['related_pin']}_{arc['pin']}_{arc['timing_type']}"
    states = side_states(arc)
    return [Task("delay", table if len(states) == 1 else f"{table}_{state_label(state)}", cell["name"],
                 list(points), {"arc": arc, "state": state, "table": table})
            for state in states]


def tasks_for_cell(cell, grids=None, predictor="neighbours"):
    """Points carry SI values; the cell file holds ns and pF.

    Constraint points run row by row where each is predicted from its solved
    neighbours, and in a snake where each starts from the point before it.
    """
    if predictor not in PREDICTORS:
        raise BenchError(f"unknown predictor {predictor!r} (known: {', '.join(PREDICTORS)})")
    grids = grids or cell["grids"]
    slew = [s * 1e-9 for s in grids["slew"]]
    constraint_slew = [s * 1e-9 for s in grids["constraint_slew"]]
    pulse_slew = [s * 1e-9 for s in grids.get("pulse_slew", grids["constraint_slew"])]
    tasks = []
    for arc in cell["arc"]:
        kind = arc["kind"]
        if kind == "delay":
            loads = [c * 1e-12 for c in grids["load"][arc["pin"]]]
            points = [(i, j, slew[i], loads[j]) for i in range(len(slew)) for j in range(len(loads))]
            tasks += delay_tasks(cell, arc, points)
        elif kind == "constraint":
            slews = constraint_slew
            if predictor == "previous":
                order = snake(len(slews), len(slews))
            else:
                order = [(i, j) for i in range(len(slews)) for j in range(len(slews))]
            states = side_states(arc)
            for check in ("setup", "hold"):
                for edge in ("rise", "fall"):
                    points = [(i, j, slews[i], slews[j]) for i, j in order]
                    table = f"{arc.get('label', arc['pin'])}_{check}_{edge}"
                    for state in states:
                        name = table if len(states) == 1 else f"{table}_{state_label(state)}"
                        tasks.append(Task("search", name, cell["name"], list(points),
                                          {"arc": arc, "check": check, "edge": edge, "state": state,
                                           "table": table}))
        elif kind == "min_pulse_width":
            slews = pulse_slew
            points = [(i, None, slews[i], None) for i in range(len(slews))]
            for edge in ("rise", "fall"):
                name = f"{arc['pin']}_pulse_{arc['pulse']}_{edge}"
                tasks.append(Task("pulse", name, cell["name"], points, {"arc": arc, "edge": edge}))
        elif kind == "capacitance":
            middle = slew[len(slew) // 2]
            points = [(index, None, middle, pin) for index, pin in enumerate(arc["pins"])]
            states = side_states(arc)
            for state in states:
                name = "capacitance" if len(states) == 1 else f"capacitance_{state_label(state)}"
                tasks.append(Task("capacitance", name, cell["name"], list(points),
                                  {"arc": arc, "state": state, "table": "capacitance"}))
    return tasks


def constraint_load(cell):
    """Output load of constraint, pulse and capacitance decks, in farads."""
    return cell["grids"]["constraint_load"] * 1e-12


def output_loads(cell, load):
    """Every output of the cell carries the same capacitor, in farads."""
    return [(node(pin), _fmt(load)) for pin, spec in cell["pins"].items() if spec["direction"] == "output"]


# -----------------------------------------------------------------------------
# Delay points
# -----------------------------------------------------------------------------

def _edge_list(initial, events, vdd):
    points = [(0.0, initial * vdd)]
    level = initial
    for start, duration, value in events:
        points.append((start, level * vdd))
        points.append((start + duration, value * vdd))
        level = value
    return " ".join(f"{_fmt(t)} {_fmt(v)}" for t, v in points)


def delay_point(cell, task, point, header, vdd, max_step):
    arc = task.spec["arc"]
    _, _, slew, load = point
    rise, fall = ramp(slew, header, "rise"), ramp(slew, header, "fall")
    gap = max(rise, fall) + 1.5e-9 + SETTLE_PER_FARAD * load
    out = arc["pin"]
    related = arc["related_pin"]
    lower_rise = vdd * header["thresholds"]["slew_lower_threshold_pct_rise"] / 100.0
    upper_rise = vdd * header["thresholds"]["slew_upper_threshold_pct_rise"] / 100.0
    lower_fall = vdd * header["thresholds"]["slew_lower_threshold_pct_fall"] / 100.0
    upper_fall = vdd * header["thresholds"]["slew_upper_threshold_pct_fall"] / 100.0

    state = task_state(task)
    sources = {}
    if arc["timing_type"] == "combinational":
        if arc["timing_sense"] != "positive_unate":
            raise BenchError(f"{cell['name']}: only positive_unate combinational arcs are built")
        first = START
        second = first + gap
        tstop = second + gap
        sources[related] = _edge_list(0, [(first, rise, 1), (second, fall, 0)], vdd)
        rise_trig = ("rise", 1)
        fall_trig = ("fall", 1)
    elif arc["timing_type"] in ("falling_edge", "rising_edge") and cell["bench"] == "flop":
        fam = family(cell)
        capturing = "rise" if fam.clock_open == 0 else "fall"
        if arc["timing_type"] != ("rising_edge" if capturing == "rise" else "falling_edge"):
            raise BenchError(f"{cell['name']}: {arc['timing_type']} is not the capturing edge")
        data = flop_data_pin(cell, state)
        fastest = cell["grids"]["slew"][0] * 1e-9
        data_fall = ramp(fastest, header, "fall")
        capture_ramp = rise if capturing == "rise" else fall
        release_ramp = fall if capturing == "rise" else rise
        idle = fam.clock_open

        # The flop starts at 0 with the data at 1: capture (Q rises), release,
        # data down, capture (Q falls)
        capture_1 = START
        release = capture_1 + gap
        data_down = release + release_ramp + 0.2e-9
        capture_2 = data_down + data_fall + gap
        sources[related] = _edge_list(idle, [(capture_1, capture_ramp, 1 - idle),
                                             (release, release_ramp, idle),
                                             (capture_2, capture_ramp, 1 - idle)], vdd)
        sources[data] = _edge_list(1, [(data_down, data_fall, 0)], vdd)
        tstop = capture_2 + gap
        rise_trig = (capturing, 1)
        fall_trig = (capturing, 2)
    elif arc["timing_type"] in ("falling_edge", "rising_edge"):
        fam = family(cell)
        data = cell["latch"]["data_in"]
        opening = "fall" if fam.clock_open == 0 else "rise"
        closing = "rise" if opening == "fall" else "fall"
        if (opening == "fall") != (arc["timing_type"] == "falling_edge"):
            raise BenchError(f"{cell['name']}: {arc['timing_type']} does not open the latch")
        fastest = cell["grids"]["slew"][0] * 1e-9
        data_rise, data_fall = ramp(fastest, header, "rise"), ramp(fastest, header, "fall")
        open_ramp = rise if opening == "rise" else fall
        close_ramp = rise if closing == "rise" else fall
        closed = 1 - fam.clock_open

        # Close, data up, open (Q rises), close, data down, open (Q falls)
        times = [START]
        for _ in range(5):
            times.append(times[-1] + gap)
        close_1, data_up, open_1, close_2, data_down, open_2 = times
        sources[related] = _edge_list(fam.clock_open, [(close_1, close_ramp, closed),
                                                       (open_1, open_ramp, fam.clock_open),
                                                       (close_2, close_ramp, closed),
                                                       (open_2, open_ramp, fam.clock_open)], vdd)
        sources[data] = _edge_list(0, [(data_up, data_rise, 1), (data_down, data_fall, 0)], vdd)
        state.pop(data, None)
        tstop = open_2 + gap
        rise_trig = (opening, 1)
        fall_trig = (opening, 2)
    else:
        raise BenchError(f"{cell['name']}: no delay bench for {arc['timing_type']}")

    for pin in input_pins(cell):
        if pin not in sources:
            sources[pin] = _static_pwl(state.get(pin, 0), vdd)

    # Output edges count from the first one of each direction
    rel, o = node(related), node(out)
    measures = [
        ("cell_rise", dict(trig=rel, trig_val=input_level(header, rise_trig[0], vdd),
                           trig_edge=rise_trig[0], trig_count=rise_trig[1],
                           targ=o, targ_val=output_level(header, "rise", vdd), targ_edge="rise", targ_count=1)),
        ("cell_fall", dict(trig=rel, trig_val=input_level(header, fall_trig[0], vdd),
                           trig_edge=fall_trig[0], trig_count=fall_trig[1],
                           targ=o, targ_val=output_level(header, "fall", vdd), targ_edge="fall", targ_count=1)),
        ("rise_transition", dict(trig=o, trig_val=lower_rise, trig_edge="rise", trig_count=1,
                                 targ=o, targ_val=upper_rise, targ_edge="rise", targ_count=1)),
        ("fall_transition", dict(trig=o, trig_val=upper_fall, trig_edge="fall", trig_count=1,
                                 targ=o, targ_val=lower_fall, targ_edge="fall", targ_count=1)),
    ]
    return {
        "task": task.name,
        "loads": [(o, _fmt(load))] + [item for item in output_loads(cell, constraint_load(cell)) if item[0] != o],
        "sources": [(node(pin), pwl) for pin, pwl in sources.items()],
        "retry_step": _fmt(max_step * RETRY_STEP),
        "tstop": _fmt(tstop),
        "tstop_check": _fmt(tstop - 1e-12),
        "max_step": _fmt(max_step),
        "measures": measures,
    }


# -----------------------------------------------------------------------------
# Pin capacitance
# -----------------------------------------------------------------------------

def capacitance_point(cell, task, point, header, vdd, max_step):
    _, _, slew, pin = point
    arc = task.spec["arc"]
    rise, fall = ramp(slew, header, "rise"), ramp(slew, header, "fall")
    settle = 1e-9
    rise_start = START
    fall_start = rise_start + rise + settle
    tstop = fall_start + fall + settle
    sources = {pin: _edge_list(0, [(rise_start, rise, 1), (fall_start, fall, 0)], vdd)}
    state = task_state(task)
    for other in input_pins(cell):
        if other not in sources:
            sources[other] = _static_pwl(state.get(other, 0), vdd)
    return {
        "task": task.name,
        "pin": node(pin),
        "loads": output_loads(cell, constraint_load(cell)),
        "sources": [(node(p), pwl) for p, pwl in sources.items()],
        "tstop": _fmt(tstop),
        "tstop_check": _fmt(tstop - 1e-12),
        "max_step": _fmt(max_step),
        "rise_from": _fmt(rise_start), "rise_to": _fmt(fall_start),
        "fall_from": _fmt(fall_start), "fall_to": _fmt(tstop),
    }


# -----------------------------------------------------------------------------
# Constraint searches
# -----------------------------------------------------------------------------

def _judge(kind, out, level, vdd, reference, header, start="0"):
    """Pass rule of one trial, in ngspice control language.

    transition: the output crosses its output threshold towards level after
    tfrom, settles within RAIL_MARGIN of that rail by tend, and after the
    relaxed trial its delay from reference stays within DEGRADE of refdly.
    stand: the output stays within RAIL_MARGIN of level from start, a time
    or a vector of the deck, to tend, inside the run.
    """
    high = (1 - RAIL_MARGIN) * vdd
    low = RAIL_MARGIN * vdd
    lines = []
    if kind == "transition":
        edge = "rise" if level == 1 else "fall"
        sentinel = -100 if level == 1 else 100
        settled = f"m_end > {high:.6g}" if level == 1 else f"m_end < {low:.6g}"
        lines += [
            "  let m_x = -1",
            f"  meas tran m_x when v({out})={output_level(header, edge, vdd):.6g} {edge}=1 from=$&tfrom",
            f"  let m_end = {sentinel}",
            f"  meas tran m_end find v({out}) at=$&tend",
            "  let pass = 0",
            f"  let dly = m_x - {reference}",
            "  if m_x > 0",
            f"    if {settled}",
            "      if phase = 0",
            "        let pass = 1",
            "      else",
            f"        if dly <= refdly + {DEGRADE} * abs(refdly)",
            "          let pass = 1",
            "        end",
            "      end",
            "    end",
            "  end",
        ]
    elif kind == "stand":
        extreme = "max" if level == 0 else "min"
        sentinel = 100 if level == 0 else -100
        held = f"m_ext < {low:.6g}" if level == 0 else f"m_ext > {high:.6g}"
        # ngspice gives 0 for a max or min over an empty window or one past the
        # run, which would pass a low output, so such a window fails the trial
        lines += [
            f"  let m_from = {start}",
            "  let m_last = time[length(time) - 1]",
            f"  let m_ext = {sentinel}",
            f"  meas tran m_ext {extreme} v({out}) from=$&m_from to=$&tend",
            "  let pass = 0",
            "  let dly = 0",
            "  if m_from < tend",
            "    if tend <= m_last",
            f"      if {held}",
            "        let pass = 1",
            "      end",
            "    end",
            "  end",
        ]
    else:
        raise BenchError(f"unknown judge kind {kind!r}")
    return "\n".join(lines)


def _pwl_lines(name, initial, final, cross, ramp_name, share, vdd, lead=()):
    """A straight edge that crosses the input threshold at time cross.

    lead holds fixed (time, level) corners before it, from the level of its
    first corner to initial.
    """
    corners = [(0.0, lead[0][1] if lead else initial)] + list(lead)
    values = " ".join(f"{_fmt(time)} {level * vdd:.6g}" if time else f"0 {level * vdd:.6g}"
                      for time, level in corners)
    edge = 2 * len(corners)
    return [
        f"  compose pw_{name} values {values} 1 {initial * vdd:.6g} 1 {final * vdd:.6g}",
        f"  let pw_{name}[{edge}] = {cross} - {share:.6g} * {ramp_name}",
        f"  let pw_{name}[{edge + 2}] = {cross} + {1 - share:.6g} * {ramp_name}",
        f"  alter @v{name}[pwl] = pw_{name}",
    ]


def _loading_cycle(cell, header, related_slew, data_slew, loading, old):
    """Corners of the clock cycle that loads a flop before the edge under test.

    The clock rises, stays high for LOAD_HIGH and falls; where the searched
    pin had to load at its other level, it moves to its old level LOAD_GAP
    after the fall.  Returns the corners of the clock and of the pin, and the
    time from which the edges under test may start.
    """
    opened = family(cell).clock_open
    rise = ramp(related_slew, header, direction(opened, 1 - opened))
    fall = ramp(related_slew, header, direction(1 - opened, opened))
    clock = [(START, opened), (START + rise, 1 - opened), (START + rise + LOAD_HIGH, 1 - opened),
             (START + rise + LOAD_HIGH + fall, opened)]
    end = clock[-1][0]
    data = []
    if loading != old:
        moved = end + LOAD_GAP
        data = [(moved, loading), (moved + ramp(data_slew, header, direction(loading, old)), old)]
        end = data[-1][0]
    return clock, data, end + LOAD_SETTLE


def _line(values, near, far, step, span):
    """Straight line through two solved points, carried on by step along its axis."""
    return f"{values}[{near}] + ({values}[{near}] - {values}[{far}]) * {step / span:.6g}"


def _weighted(values, terms):
    return " + ".join(f"({weight:.9g}) * {values}[{k}]" for k, weight in terms)


def _log_extrapolation(axis, numbers, target):
    """Terms of the natural spline in log slew through the first solved points of a line, carried on to target."""
    weights = extrapolation_weights([math.log(axis[k]) for k in range(len(numbers))], math.log(axis[target]))
    return list(zip(numbers, weights))


def predictions(task, predictor, bracket):
    """For each point, the ways to predict it from points solved before it, best first.

    Each way is an ngspice condition that its points were solved, the
    expression of the prediction, the half-width of the bracket around it and
    how many resolutions its lower end lies below the prediction's grid
    point.  A point with no usable way starts from the wide bracket.
    """
    values, solved = f"val_{task.name}", f"got_{task.name}"
    number = {point[:2]: n for n, point in enumerate(task.points)}
    axis_1 = {point[0]: point[2] for point in task.points}
    axis_2 = {point[1]: point[3] for point in task.points}
    result = []
    for n, (i, j, _, _) in enumerate(task.points):
        def before(a, b):
            k = number.get((a, b))
            return k if k is not None and k < n else None

        def run_of(fixed, along, count):
            """Solved points of a row (along the second axis) or column, ahead of count."""
            found = [before(fixed, k) if along == 2 else before(k, fixed) for k in range(count)]
            return None if None in found else found

        ways = []
        if predictor == "previous":
            if n > 0:
                ways.append(([n - 1], f"{values}[{n - 1}]", bracket, None))
        elif j is None:
            near, far = before(i - 1, None), before(i - 2, None)
            if near is not None and far is not None:
                ways.append(([near, far], _line(values, near, far, axis_1[i] - axis_1[i - 1],
                                                axis_1[i - 1] - axis_1[i - 2]), *PULSE_LINE))
            elif i == 1 and near is not None:
                ways.append(([near], f"{values}[{near}]", *SECOND))
        else:
            up, left, corner = before(i - 1, j), before(i, j - 1), before(i - 1, j - 1)

            # The row's and the column's spline, each corrected by its own miss
            # on the row above or the column to the left, and the two averaged
            rows = run_of(i, 2, j), run_of(i - 1, 2, j)
            columns = run_of(j, 1, i), run_of(j - 1, 1, i)
            if None not in (up, left) and i >= 1 and j >= 1 and None not in rows + columns:
                terms = [(k, w / 2) for k, w in _log_extrapolation(axis_2, rows[0], j)]
                terms += [(up, 0.5)] + [(k, -w / 2) for k, w in _log_extrapolation(axis_2, rows[1], j)]
                terms += [(k, w / 2) for k, w in _log_extrapolation(axis_1, columns[0], i)]
                terms += [(left, 0.5)] + [(k, -w / 2) for k, w in _log_extrapolation(axis_1, columns[1], i)]
                needed = sorted({k for k, _ in terms})
                ways.append((needed, _weighted(values, terms), bracket, 1))
            if None not in (up, left, corner):
                ways.append(([up, left, corner], f"{values}[{up}] + {values}[{left}] - {values}[{corner}]",
                             bracket, 1))
            far = before(i, j - 2)
            if left is not None and far is not None:
                ways.append(([left, far], _line(values, left, far, axis_2[j] - axis_2[j - 1],
                                                axis_2[j - 1] - axis_2[j - 2]), *ROW_LINE))
            far = before(i - 2, j)
            if up is not None and far is not None:
                weights = extrapolation_weights([math.log(axis_1[i - 2]), math.log(axis_1[i - 1])],
                                                math.log(axis_1[i]))
                ways.append(([up, far], _weighted(values, zip((far, up), weights)), *COLUMN_LINE))
            first = before(0, 0)
            if (i, j) in ((0, 1), (1, 0)) and first is not None:
                ways.append(([first], f"{values}[{first}]", *SECOND))
        result.append([(" + ".join(f"{solved}[{k}]" for k in needed) + f" = {len(needed)}", formula, _fmt(half),
                        "-1" if below is None else str(below))
                       for needed, formula, half, below in ways])
    return result


def search_predictions(task, search):
    """Prediction ways of every point of a search, or None where its points carry seeds."""
    if task.spec.get("seeds"):
        return None
    return predictions(task, search["predictor"], task.spec.get("bracket", search["bracket"]))


def _search_values(cell, task, driven, vdd, max_step, first, seed, search, number, predicted):
    """Template values shared by setup, hold and pulse searches."""
    statics = []
    state = task_state(task)
    for pin in input_pins(cell):
        if node(pin) not in driven:
            statics.append((node(pin), _static_pwl(state.get(pin, 0), vdd)))
    bracket = task.spec.get("bracket", search["bracket"])
    if seed is not None:
        ways = []
    else:
        ways = (predicted if predicted is not None else search_predictions(task, search))[number]
    return {
        "task": task.name,
        "table": task.name,
        "point": number,
        # ngspice takes a one-element vector for a scalar and refuses an index
        "count": max(2, len(task.points)),
        "first": first,
        "seed": None if seed is None else _fmt(seed),
        "predictions": ways,
        "bracket": _fmt(bracket),
        "relax_base": _fmt(RELAX_BASE),
        "resolution": _fmt(task.spec.get("resolution", RESOLUTION)),
        "max_step": _fmt(max_step),
        "retry_step": _fmt(max_step * RETRY_STEP),
        "statics": statics,
        "loads": output_loads(cell, constraint_load(cell)),
    }


def _trial_levels(cell, task):
    """Old and new data level, the value a trial must capture, the value held at the start
    and, for a flop, the level that its loading cycle stores."""
    arc = task.spec["arc"]
    check, edge = task.spec["check"], task.spec["edge"]
    old, new = (0, 1) if edge == "rise" else (1, 0)
    if cell["bench"] != "flop":
        captured = new if check == "setup" else old
        initial = 0 if cell["bench"] == "clock_gate" else old
        return old, new, captured, initial, None

    # The flop holds its stored value and captures what the inputs select
    state = task_state(task)
    initial = stored_before(cell, task)
    before, after = _loaded(cell, task, state, initial)
    if before == after:
        raise BenchError(f"{cell['name']}: {arc['pin']} {edge} under {state} does not change "
                         f"what the flop captures")
    captured = after if check == "setup" else before
    loading = old if before == initial else new
    return old, new, captured, initial, loading


def standing(cell, task):
    """True where a search's trials are judged on an output that must keep its level."""
    if task.kind == "search":
        _, _, captured, initial, _ = _trial_levels(cell, task)
        return captured == initial
    if task.kind == "pulse":
        return cell["bench"] == "clock_gate" and task.spec["edge"] == "fall"
    return False


def standing_slews(cell, task):
    """Input slew by which each point of a standing search is timed, the larger of its two."""
    if task.kind == "pulse":
        return [point[2] for point in task.points]
    return [max(point[2], point[3]) for point in task.points]


def _after_edges(task, search, load, kind, slew):
    """Time from the last input edge to the end of a trial, as ngspice text.

    A switching output is timed against its relaxed trial.  A standing output
    has none, so it is watched for three times the cell's slowest delay at the
    slew, measured beforehand, on top of the same window.
    """
    window = search["window"] + SETTLE_PER_FARAD * load
    if kind == "transition":
        return f"{window:.6e} + 3 * refdly"
    windows = task.spec.get("windows") or {}
    if slew not in windows:
        raise BenchError(f"{task.name}: no measured delay at a slew of {slew:.6g} s to time its standing "
                         f"output by")
    return _fmt((window + 3 * windows[slew]) * task.spec.get("window_scale", 1))


def window_tasks(cell, slews):
    """Delay tasks at the constraint load, one per delay arc and side state, at every slew given."""
    load = constraint_load(cell)
    points = [(k, 0, slew, load) for k, slew in enumerate(sorted(set(slews)))]
    tasks = [task for arc in cell["arc"] if arc["kind"] == "delay" for task in delay_tasks(cell, arc, points, "window_")]
    if not tasks:
        raise BenchError(f"{cell['name']}: no delay arc to time a standing output by")
    return tasks


def search_point(cell, task, point, header, vdd, max_step, first, seed=None, search=SEARCH, predicted=None):
    arc = task.spec["arc"]
    check, edge = task.spec["check"], task.spec["edge"]
    fam = family(cell)
    _, _, related_slew, data_slew = point
    clock = node(arc["related_pin"])
    data = node(arc["pin"])
    out = node(fam.output)
    closed = 1 - fam.clock_open
    if arc.get("related_edge") != ("rise" if closed == 1 else "fall"):
        raise BenchError(f"{cell['name']}: constraint of {arc['pin']} must be against the closing edge")

    old, new, captured, initial, loading = _trial_levels(cell, task)
    origin, clock_lead, data_lead = START, (), ()
    if cell["bench"] == "flop":
        # A clock cycle loads the stored value again before the edge under
        # test, so the floating nodes of the clocked stacks carry the charge
        # of a clocked flop and not their leakage levels at the operating point
        clock_lead, data_lead, origin = _loading_cycle(cell, header, related_slew, data_slew, loading, old)
    kind = "transition" if captured != initial else "stand"
    sign = -1 if check == "setup" else 1
    clock_edge, data_edge = direction(fam.clock_open, closed), direction(old, new)
    clock_share, data_share = crossing(header, clock_edge), crossing(header, data_edge)

    # Offsets t count between the input threshold crossings of the two edges
    start = _fmt(origin) if clock_lead else origin
    timing = [
        f"  let tc = {start} + {clock_share:.6g} * rc",
        f"  let tx = {start} + {data_share:.6g} * rd - ({sign}) * t",
        "  if tx > tc",
        "    let tc = tx",
        "  end",
        f"  let td = tc + ({sign}) * t",
    ]
    timing += _pwl_lines(clock, fam.clock_open, closed, "tc", "rc", clock_share, vdd, clock_lead)
    timing += _pwl_lines(data, old, new, "td", "rd", data_share, vdd, data_lead)
    if fam.reference == "clock":
        reference, reference_start = "tc", f"tc - {clock_share:.6g} * rc"
    else:
        reference, reference_start = "td", f"td - {data_share:.6g} * rd"
    load = constraint_load(cell)
    timing += [
        f"  let tstop = tc + {1 - clock_share:.6g} * rc",
        f"  if td + {1 - data_share:.6g} * rd > tstop",
        f"    let tstop = td + {1 - data_share:.6g} * rd",
        "  end",
        f"  let tstop = tstop + {_after_edges(task, search, load, kind, max(related_slew, data_slew))}",
        "  let tend = tstop - 2e-12",
        f"  let tfrom = {reference_start}",
    ]

    values = _search_values(cell, task, (clock, data), vdd, max_step, first, seed, search,
                            task.points.index(point), predicted)
    values.update({
        "relaxed": kind == "transition",
        "related_ramp": _fmt(ramp(related_slew, header, clock_edge)),
        "data_ramp": _fmt(ramp(data_slew, header, data_edge)),
        "wide_lo": _fmt(-WIDE), "wide_hi": _fmt(WIDE),
        "timing": "\n".join(timing),
        "judge": _judge(kind, out, captured if kind == "transition" else initial, vdd, reference, header),
    })
    return values


# -----------------------------------------------------------------------------
# Minimum pulse width
# -----------------------------------------------------------------------------

def pulse_point(cell, task, point, header, vdd, max_step, first, seed=None, search=SEARCH, predicted=None):
    arc = task.spec["arc"]
    fam = family(cell)
    _, _, related_slew, _ = point
    clock = node(arc["related_pin"])
    out = node(fam.output)
    if cell["bench"] == "clock_gate":
        data_pin = next(p for p, s in cell["pins"].items()
                        if s.get("attributes", {}).get("clock_gate_enable_pin"))
    elif cell["bench"] == "flop":
        data_pin = flop_data_pin(cell, task_state(task))
    else:
        data_pin = cell["latch"]["data_in"]
    data = node(data_pin)
    opened = fam.clock_open
    closed = 1 - opened
    pulse_open = arc["pulse"] == ("low" if opened == 0 else "high")
    if not pulse_open:
        raise BenchError(f"{cell['name']}: only the pulse that opens the storage is built")

    old, new = (0, 1) if task.spec["edge"] == "rise" else (1, 0)
    close_edge, open_edge = direction(opened, closed), direction(closed, opened)
    data_edge = direction(old, new)
    close_share, open_share = crossing(header, close_edge), crossing(header, open_edge)
    data_share = crossing(header, data_edge)
    fastest = cell["grids"]["slew"][0] * 1e-9
    o, c = opened * vdd, closed * vdd

    # Close at ta, data at tb, open at to and close again at tz, all input
    # threshold crossings; the width t runs from to to tz.  Where the two
    # edges of the pulse overlap, the source turns at the meeting point of
    # the two ramps, so a narrow pulse never reaches the rail.
    timing = [
        f"  let ro = {_fmt(ramp(related_slew, header, open_edge))}",
        f"  let ta = {START} + {close_share:.6g} * rc",
        f"  let tb = ta + {1 - close_share:.6g} * rc + 2e-10 + {data_share:.6g} * rd",
        f"  let to = tb + {1 - data_share:.6g} * rd + 3e-10 + {open_share:.6g} * ro",
        "  let tz = to + t",
        f"  let so = to - {open_share:.6g} * ro",
        f"  let sz = tz - {close_share:.6g} * rc",
        "  if so + ro <= sz",
        f"    compose pw_{clock} values 0 {o:.6g} 1 {o:.6g} 1 {c:.6g} 1 {c:.6g} 1 {o:.6g} 1 {o:.6g} 1 {c:.6g}",
        f"    let pw_{clock}[6] = so",
        f"    let pw_{clock}[8] = so + ro",
        f"    let pw_{clock}[10] = sz",
        f"    let pw_{clock}[12] = sz + rc",
        "  else",
        "    let tm = (1 + so / ro + sz / rc) / (1 / ro + 1 / rc)",
        f"    compose pw_{clock} values 0 {o:.6g} 1 {o:.6g} 1 {c:.6g} 1 {c:.6g} 1 0 1 {c:.6g}",
        f"    let pw_{clock}[6] = so",
        f"    let pw_{clock}[8] = tm",
        f"    let pw_{clock}[9] = {c:.6g} + ({o - c:.6g}) * (tm - so) / ro",
        f"    let pw_{clock}[10] = sz + rc",
        "  end",
        f"  let pw_{clock}[2] = ta - {close_share:.6g} * rc",
        f"  let pw_{clock}[4] = ta + {1 - close_share:.6g} * rc",
        f"  alter @v{clock}[pwl] = pw_{clock}",
    ]
    timing += _pwl_lines(data, old, new, "tb", "rd", data_share, vdd)
    load = constraint_load(cell)
    if fam.reference == "clock":
        reference, reference_start = "tz", "sz"
    else:
        reference, reference_start = "to", "so"
    kind = "stand" if standing(cell, task) else "transition"
    timing += [
        f"  let tstop = sz + rc + {_after_edges(task, search, load, kind, related_slew)}",
        "  let tend = tstop - 2e-12",
        f"  let tfrom = {reference_start}",
    ]

    values = _search_values(cell, task, (clock, data), vdd, max_step, first, seed, search,
                            task.points.index(point), predicted)
    values.update({
        "relaxed": kind == "transition",
        "related_ramp": _fmt(ramp(related_slew, header, close_edge)),
        "data_ramp": _fmt(ramp(fastest, header, data_edge)),
        "wide_lo": _fmt(PULSE_FLOOR), "wide_hi": _fmt(PULSE_FLOOR + 2 * WIDE),
        "timing": "\n".join(timing),
        "judge": _pulse_judge(kind, out, new, vdd, reference, header),
    })
    return values


def _pulse_judge(kind, out, new, vdd, reference, header):
    # A gate that captures 0 must keep GCLK low once the pulse's closing edge
    # crosses its threshold; GCLK may still be falling from the opening edge
    # before then, which says nothing of the latch
    if kind == "stand":
        return _judge("stand", out, 0, vdd, reference, header, start="tz")
    return _judge("transition", out, new, vdd, reference, header)
