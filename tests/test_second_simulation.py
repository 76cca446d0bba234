# -----------------------------------------------------------------------------
# tests/test_second_simulation.py : latch constraints against a plain deck
# -----------------------------------------------------------------------------

import re
import shutil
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

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice missing")

# Hand-written testbench, kept apart from templates/ so that it checks them:
# D rises at TD against the closing GATE_N edge at TC, both 10 ps slews
DECK = """* dlxtn_1 closing edge, second simulation
.lib "{models}" tt
.include "{netlist}"
.temp 25
.option method=gear reltol=1e-4
vvdd vdd 0 1.8
vgn gate_n 0 pwl(0 0 1 0)
vd d 0 pwl(0 0 1 0)
xdut d gate_n 0 0 vdd vdd q {cell}
cq q 0 1.7f
.control
set num_threads=1
{runs}
quit
.endc
.end
"""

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


def run_ngspice(folder, runs):
    netlist = folder / "cell.sp"
    netlist.write_text(sky130.cell_netlist(CELL))
    deck = DECK.format(models=sky130.model_files()[0], netlist=netlist, cell=CELL, runs="\n".join(runs))
    (folder / "deck.sp").write_text(deck)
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


PULSE_RUN = "compose gn values 0 0 {a0} 0 {a1} 1.8 {b0} 1.8 {b1} 0 {c0} 0 {c1} 1.8\n" + MEASURES


def test_enable_pulse_width(tmp_path):
    # GATE_N closes at 0.5 ns, D rises at 1 ns, and a low pulse of the width under test opens
    # the latch at 2 ns; Q must follow within 10% of its relaxed delay and stay high
    from vodrift.config import load_config
    key = f"{CELL}/GATE_N/min_pulse_width/fall_constraint"
    if key in load_config()["leave_out"]:
        # A listed miss: the table missed the unseen-point gate and is not written
        pending = (ROOT / "signoff" / "pending").read_text()
        assert f"vodrift:unseen:{CELL}/GATE_N/min_pulse_width" in pending
        pytest.xfail("left out of the library, " + load_config()["leave_out"][key])
    width = table_value("fall_constraint", "min_pulse_width", pin="GATE_N")
    ramp = 10e-12 / 0.6
    opening = 2e-9
    runs = []
    for name, pulse in {"relaxed": 2e-9, "above": width + MARGIN, "below": width - MARGIN}.items():
        runs.append(PULSE_RUN.format(name=name, a0=0.5e-9 - ramp / 2, a1=0.5e-9 + ramp / 2,
                                     b0=opening - ramp / 2, b1=opening + ramp / 2,
                                     c0=opening + pulse - ramp / 2, c1=opening + pulse + ramp / 2,
                                     d0=1e-9 - ramp / 2, d1=1e-9 + ramp / 2))
    out = run_ngspice(tmp_path, runs)
    found = {m.group(1): (float(m.group(2)) * 1e-12 - opening, float(m.group(3)))
             for m in re.finditer(r"^RUN (\S+) tq=(\S+) qmax=\S+ qend=(\S+)", out, re.M)}
    assert set(found) == {"relaxed", "above", "below"}, out[-2000:]
    relaxed = found["relaxed"][0]
    assert 0 < relaxed < 1e-9
    assert found["above"][1] > 0.9 * VDD and found["above"][0] <= 1.1 * relaxed
    assert not (found["below"][1] > 0.9 * VDD and 0 < found["below"][0] <= 1.1 * relaxed)
