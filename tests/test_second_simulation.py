# -----------------------------------------------------------------------------
# tests/test_second_simulation.py : latch constraints against a plain deck
# -----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

from vodrift.kits import sky130
from vodrift.liberty.reader import read_timing_tables

ROOT = Path(__file__).parent.parent
LIBRARY = ROOT / "lib" / "sky130A" / "tt_025C_1v80.lib"
CELL = "sky130_fd_sc_hd__dlxtn_1"
VDD = 1.8
MARGIN = 2e-12

# Hand-written testbench, kept apart from templates/ so that it checks them:
# D rises at TD against the closing GATE_N edge at TC, both 10 ps slews
MODELS = """.lib "{models}" tt
.include "{netlist}"
.temp 25
.option method=gear reltol=1e-4
vvdd vdd 0 1.8
"""
CONTROL = """.control
set num_threads=1
{runs}
quit
.endc
.end
"""

DECK = "* dlxtn_1 closing edge, second simulation\n" + MODELS + """vgn gate_n 0 pwl(0 0 1 0)
vd d 0 pwl(0 0 1 0)
xdut d gate_n 0 0 vdd vdd q {cell}
cq q 0 1.7f
""" + CONTROL

MEASURES = """alter @vgn[pwl] = gn
compose dd values 0 0 {d0} 0 {d1} 1.8
alter @vd[pwl] = dd
tran 1p 6n 0 1p
let tq = -1
meas tran tq when v(q)=0.9 rise=1
let qmax = -1
meas tran qmax max v(q) from=0 to=5.99n
let qend = -1
meas tran qend find v(q) at=5.99n
let tqp = tq * 1e12
echo "RUN {name} tq=$&tqp qmax=$&qmax qend=$&qend"
destroy all
"""
RUN = "compose gn values 0 0 {c0} 0 {c1} 1.8\n" + MEASURES


def table_value(table_name, timing_type, pin="D"):
    for table in read_timing_tables(LIBRARY):
        if (table["cell"] == CELL and table["pin"] == pin and table["timing_type"] == timing_type
                and table["table"] == table_name):
            first = table["values"][0]
            return (first[0] if isinstance(first, list) else first) * 1e-9
    raise AssertionError(f"{LIBRARY} has no {timing_type} {table_name} for {CELL}")


def run_ngspice(folder, runs, cell=CELL, deck=DECK):
    netlist = folder / "cell.sp"
    netlist.write_text(sky130.cell_netlist(cell))
    text = deck.format(models=sky130.model_files()[0], netlist=netlist, cell=cell, runs="\n".join(runs))
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("\n".join(sky130.spiceinit_lines()) + "\n")
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True).stdout


def simulate(tmp_path, offsets):
    ramp = 10e-12 / 0.6
    close = 3e-9
    runs = []
    for name, offset in offsets.items():
        data = close + offset
        runs.append(RUN.format(name=name, c0=close - ramp / 2, c1=close + ramp / 2,
                               d0=data - ramp / 2, d1=data + ramp / 2))
    out = run_ngspice(tmp_path, runs)
    results = {}
    for match in re.finditer(r"^RUN (\S+) tq=(\S+) qmax=(\S+) qend=(\S+)", out, re.M):
        results[match.group(1)] = {"tq": float(match.group(2)) * 1e-12 - close - offsets[match.group(1)],
                                   "qmax": float(match.group(3)), "qend": float(match.group(4))}
    assert set(results) == set(offsets), out[-2000:]
    return results


def test_closing_edge_setup_rise(tmp_path):
    # D to Q may stretch by 10% of its relaxed value and Q must end high
    setup = table_value("rise_constraint", "setup_rising")
    runs = simulate(tmp_path, {"relaxed": -2e-9, "above": -(setup + MARGIN), "below": -(setup - MARGIN)})
    relaxed = runs["relaxed"]["tq"]
    assert 0 < relaxed < 1e-9
    above, below = runs["above"], runs["below"]
    assert above["qend"] > 0.9 * VDD and above["tq"] <= 1.1 * relaxed
    assert not (below["qend"] > 0.9 * VDD and 0 < below["tq"] <= 1.1 * relaxed)


def test_closing_edge_hold_rise(tmp_path):
    # Q must stay within 10% of ground when D rises after the closing edge
    hold = table_value("rise_constraint", "hold_rising")
    runs = simulate(tmp_path, {"above": hold + MARGIN, "below": hold - MARGIN})
    assert runs["above"]["qmax"] < 0.1 * VDD
    assert runs["below"]["qmax"] >= 0.1 * VDD


PULSE_RUN = """compose gn values 0 0 {a0} 0 {a1} 1.8 {b0} 1.8 {b1} 0 {c0} 0 {c1} 1.8
compose dd values 0 {level_from} {d0} {level_from} {d1} {level_to}
alter @vgn[pwl] = gn
alter @vd[pwl] = dd
tran 1p 6n 0 1p
let tq = -1
meas tran tq when v(q)=0.9 {edge}=1 from={opening}
let qend = -1
meas tran qend find v(q) at=5.99n
let tqp = tq * 1e12
echo "RUN {name} tq=$&tqp qmax=0 qend=$&qend"
destroy all
"""


def test_enable_pulse_width(tmp_path):
    # GATE_N closes at 0.5 ns, D changes at 1 ns, and a low pulse of the width
    # under test opens the latch at 2 ns; Q must follow within 10% of its
    # relaxed delay and end at the new level.  The written width is the wider
    # of the two D directions, so both must work there and one must fail 2 ps
    # short of it.
    width = table_value("fall_constraint", "min_pulse_width", pin="GATE_N")
    ramp = 10e-12 / 0.6
    opening = 2e-9
    runs = []
    for edge, level_from, level_to in (("rise", 0, 1.8), ("fall", 1.8, 0)):
        for name, pulse in {"relaxed": 2e-9, "above": width + MARGIN, "below": width - MARGIN}.items():
            runs.append(PULSE_RUN.format(name=f"{edge}_{name}", edge=edge, level_from=level_from,
                                         level_to=level_to, opening=f"{opening - ramp / 2:.6e}",
                                         a0=0.5e-9 - ramp / 2, a1=0.5e-9 + ramp / 2,
                                         b0=opening - ramp / 2, b1=opening + ramp / 2,
                                         c0=opening + pulse - ramp / 2, c1=opening + pulse + ramp / 2,
                                         d0=1e-9 - ramp / 2, d1=1e-9 + ramp / 2))
    out = run_ngspice(tmp_path, runs)
    found = {m.group(1): (float(m.group(2)) * 1e-12 - opening, float(m.group(3)))
             for m in re.finditer(r"^RUN (\S+) tq=(\S+) qmax=\S+ qend=(\S+)", out, re.M)}
    assert len(found) == 6, out[-2000:]

    def works(edge, name):
        delay, end = found[f"{edge}_{name}"]
        relaxed = found[f"{edge}_relaxed"][0]
        at_rail = end > 0.9 * VDD if edge == "rise" else end < 0.1 * VDD
        return at_rail and 0 < delay <= 1.1 * relaxed

    for edge in ("rise", "fall"):
        assert 0 < found[f"{edge}_relaxed"][0] < 1e-9
        assert works(edge, "above")
    assert not (works("rise", "below") and works("fall", "below"))


# -----------------------------------------------------------------------------
# Clock gate, written apart from templates/ at the slow CLK slews
# -----------------------------------------------------------------------------

GATE_CELL = "sky130_fd_sc_hd__sdlclkp_2"
SLOW = 1.5e-9 / 0.6

GATE_DECK = "* sdlclkp_2 second simulation\n" + MODELS + """vclk clk 0 pwl(0 0 1 0)
vgate gate 0 pwl(0 0 1 0)
vsce sce 0 0
xdut clk gate sce 0 0 vdd vdd gclk {cell}
cgclk gclk 0 1.7f
""" + CONTROL

GATE_RUN = """compose clock_pwl values {clock}
alter @vclk[pwl] = clock_pwl
compose gate_pwl values {gate}
alter @vgate[pwl] = gate_pwl
tran 1p {stop} 0 2p
let tg = -1
meas tran tg when v(gclk)=0.9 rise=1 from={after}
let high = -1
meas tran high max v(gclk) from={after} to={end}
let last = -1
meas tran last find v(gclk) at={end}
let tgp = tg * 1e12
echo "RUN {name} tg=$&tgp high=$&high last=$&last"
destroy all
"""


def _points(pairs):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in pairs)


def _library_table(cell, pin, timing_type, table_name):
    for table in read_timing_tables(LIBRARY):
        if (table["cell"], table["pin"], table["timing_type"], table["table"]) == (
                cell, pin, timing_type, table_name):
            return table
    raise AssertionError(f"{LIBRARY} has no {timing_type} {table_name} on {pin} of {cell}")


def _run_gate_cell(folder, runs):
    out = run_ngspice(folder, runs, GATE_CELL, GATE_DECK)
    found = {m.group(1): {"tg": float(m.group(2)) * 1e-12, "high": float(m.group(3)), "last": float(m.group(4))}
             for m in re.finditer(r"^RUN (\S+) tg=(\S+) high=(\S+) last=(\S+)", out, re.M)}
    assert set(found) == {run.split("echo \"RUN ")[1].split()[0] for run in runs}, out[-2000:]
    return found


@pytest.mark.parametrize("row", [8, 10])
def test_gate_setup_at_slow_clock(tmp_path, row):
    # GATE rises 2 ps either side of the written setup before the CLK rising
    # edge; GCLK must rise within 10% of its relaxed delay and end high
    table = _library_table(GATE_CELL, "GATE", "setup_rising", "rise_constraint")
    clock_ramp = table["index_1"][row] * 1e-9 / 0.6
    gate_ramp = table["index_2"][10] * 1e-9 / 0.6
    setup = table["values"][row][10] * 1e-9
    edge = 5e-9
    stop = edge + clock_ramp / 2 + 3e-9
    clock = _points([(0, 0), (edge - clock_ramp / 2, 0), (edge + clock_ramp / 2, 1.8)])
    runs = []
    for name, offset in {"relaxed": 3e-9, "above": setup + MARGIN, "below": setup - MARGIN}.items():
        data = edge - offset
        gate = _points([(0, 0), (data - gate_ramp / 2, 0), (data + gate_ramp / 2, 1.8)])
        runs.append(GATE_RUN.format(name=name, clock=clock, gate=gate, stop=f"{stop:.6e}",
                                    after=f"{edge - clock_ramp / 2:.6e}", end=f"{stop - 2e-12:.6e}"))
    found = _run_gate_cell(tmp_path, runs)
    relaxed = found["relaxed"]["tg"] - edge
    assert 0 < relaxed < 1e-9
    above, below = found["above"], found["below"]
    assert above["last"] > 0.9 * VDD and above["tg"] - edge <= 1.1 * relaxed
    assert not (below["last"] > 0.9 * VDD and 0 < below["tg"] - edge <= 1.1 * relaxed)


def _pulse_clock(opening, width, ramp):
    # CLK closes, opens at 'opening' and closes again 'width' later (50% crossings);
    # a narrow pulse turns where its two ramps meet, short of the rail
    fall_start, rise_start = opening - ramp / 2, opening + width - ramp / 2
    pairs = [(0, 0), (0.25e-9, 0), (0.25e-9 + ramp, 1.8), (fall_start, 1.8)]
    if fall_start + ramp <= rise_start:
        pairs += [(fall_start + ramp, 0), (rise_start, 0)]
    else:
        meet = (ramp + fall_start + rise_start) / 2
        pairs += [(meet, 1.8 * (meet - rise_start) / ramp)]
    pairs.append((rise_start + ramp, 1.8))
    return _points(pairs)


def test_clock_pulse_width_at_the_slowest_slew(tmp_path):
    # The latch is closed with GATE at one level, GATE changes, and a low CLK
    # pulse of the width under test must load it.  Enabling: GCLK rises within
    # 10% of its relaxed delay after the closing edge.  Disabling: GCLK stays
    # within 10% of ground from the closing edge's midpoint on.
    table = _library_table(GATE_CELL, "CLK", "min_pulse_width", "fall_constraint")
    assert table["index_1"][-1] == pytest.approx(1.5)
    width = table["values"][-1] * 1e-9
    opening = 0.25e-9 + SLOW + 2e-9
    gate_ramp = 10e-12 / 0.6
    change = 0.25e-9 + SLOW + 1e-9
    runs = []
    cases = {"relaxed": 4e-9, "written": width, "short": 0.7 * width}
    for level_from, level_to in ((0, 1.8), (1.8, 0)):
        direction = "enable" if level_to else "disable"
        gate = _points([(0, level_from), (change - gate_ramp / 2, level_from), (change + gate_ramp / 2, level_to)])
        for name, pulse in cases.items():
            closing = opening + pulse
            stop = closing + SLOW / 2 + 3e-9
            runs.append(GATE_RUN.format(name=f"{direction}_{name}", clock=_pulse_clock(opening, pulse, SLOW),
                                        gate=gate, stop=f"{stop:.6e}", after=f"{closing:.6e}",
                                        end=f"{stop - 2e-12:.6e}"))
    found = _run_gate_cell(tmp_path, runs)

    def enabled(name):
        delay = found[f"enable_{name}"]["tg"] - (opening + cases[name])
        return found[f"enable_{name}"]["last"] > 0.9 * VDD and 0 < delay <= 1.1 * relaxed

    def disabled(name):
        return found[f"disable_{name}"]["high"] < 0.1 * VDD

    relaxed = found["enable_relaxed"]["tg"] - (opening + cases["relaxed"])
    assert 0 < relaxed < 1e-9
    assert disabled("relaxed")
    assert enabled("written") and disabled("written")
    assert not enabled("short") and not disabled("short")
