# -----------------------------------------------------------------------------
# tests/test_scan_second_simulation.py : scan flop setups against a plain deck
# -----------------------------------------------------------------------------

import re
import subprocess

import pytest

from vodrift.config import load_cell, load_config
from vodrift.kits import sky130
from vodrift.measure import benches, run

CELL = "sky130_fd_sc_hd__sedfxtp_4"
VDD = 1.8
PS = 1e-12
MARGIN = 2 * PS

# Starting values near the bench's own results at the first grid point (both
# slews 0.01 ns), so that each search needs few trials; its value does not
# depend on them
SEEDS = {"D_setup_rise": 115.25 * PS, "SCD_setup_rise": 71.75 * PS}

# Hand-written testbench, kept apart from templates/ so that it checks them.
# A first clock edge at 0.2 ns loads 0 through the selected input, the clock
# falls at 1.2 ns and its rise at TC is the edge under test; the data rises
# through the input threshold at TC - offset.  Both edges have 10 ps slews.
TC = 3.5e-9
DECK = """* sedfxtp_4 setups, second simulation
.lib "{models}" tt
.include "{netlist}"
.temp 25
.option method=gear reltol=1e-4
vvdd vdd 0 1.8
vclk clk 0 pwl(0 0 1 0)
vd d 0 pwl(0 0 1 0)
vde de 0 pwl(0 0 1 0)
vscd scd 0 pwl(0 0 1 0)
vsce sce 0 pwl(0 0 1 0)
xdut clk d de scd sce 0 0 vdd vdd q {cell}
cq q 0 1.7f
.control
set num_threads=1
compose cc values 0 0 {i0} 0 {i1} 1.8 {j0} 1.8 {j1} 0 {c0} 0 {c1} 1.8
alter @vclk[pwl] = cc
{runs}
quit
.endc
.end
"""
RUN = """compose dd values 0 0 {d0} 0 {d1} 1.8
alter @v{data}[pwl] = dd
{statics}
tran 1p 4.5n 0 1p
let tq = -1
meas tran tq when v(q)=0.9 rise=1 from=2.5n
let qend = -1
meas tran qend find v(q) at=4.49n
let tqp = tq * 1e12
echo "RUN {name} tq=$&tqp qend=$&qend"
destroy all
"""
# SCD is captured with SCE high, D with DE high and SCE low
PATHS = {
    "D_setup_rise": ("d", {"de": VDD, "sce": 0.0, "scd": 0.0}),
    "SCD_setup_rise": ("scd", {"de": 0.0, "sce": VDD, "d": 0.0}),
}


def bench_values(tmp_path):
    config = load_config()
    config["cells"] = [CELL]
    adapter, cells, header, netlists, _ = run.prepare(config, tmp_path / "bench")
    tasks = []
    for item in benches.tasks_for_cell(cells[CELL]):
        if item.name in SEEDS:
            spec = {**item.spec, "seeds": [SEEDS[item.name]]}
            tasks.append(benches.Task(item.kind, item.name, item.cell, item.points[:1], spec))
    collected, _ = run.simulate(config, tmp_path / "bench", {CELL: tasks}, adapter, cells, header, netlists,
                                2, "scan setups")
    values = {}
    for (_, name), store in collected.items():
        assert not store["failures"], store["failures"]
        values[name] = store["values"][(0, 0)]["value"] * PS
    return values


def hand_runs(tmp_path, offsets):
    ramp = 10e-12 / 0.6
    runs = []
    for name, (path, offset) in offsets.items():
        data, statics = PATHS[path]
        lines = "\n".join(f"alter @v{pin}[pwl] = [ 0 {level} 1 {level} ]" for pin, level in statics.items())
        at = TC - offset
        runs.append(RUN.format(name=name, data=data, statics=lines, d0=at - ramp / 2, d1=at + ramp / 2))
    netlist = tmp_path / "cell.sp"
    netlist.write_text(sky130.cell_netlist(CELL))
    text = DECK.format(models=sky130.model_files()[0], netlist=netlist, cell=CELL, runs="".join(runs),
                       i0=0.2e-9, i1=0.2e-9 + ramp, j0=1.2e-9, j1=1.2e-9 + ramp,
                       c0=TC - ramp / 2, c1=TC + ramp / 2)
    (tmp_path / "deck.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("\n".join(sky130.spiceinit_lines()) + "\n")
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    results = {}
    for match in re.finditer(r"^RUN (\S+) tq=(\S+) qend=(\S+)", out, re.M):
        results[match.group(1)] = (float(match.group(2)) * PS - TC, float(match.group(3)))
    assert set(results) == set(offsets), out[-2000:]
    return results


def test_scan_setup_is_shorter_than_the_data_setup_and_both_hold_in_a_plain_deck(tmp_path):
    values = bench_values(tmp_path)
    offsets = {}
    for path, value in values.items():
        offsets[f"{path}_relaxed"] = (path, 2e-9)  # data at 1.5 ns, after the first clock falls
        offsets[f"{path}_above"] = (path, value + MARGIN)
        offsets[f"{path}_below"] = (path, value - MARGIN)
    runs = hand_runs(tmp_path, offsets)
    for path in values:
        relaxed, _ = runs[f"{path}_relaxed"]
        assert 50 * PS < relaxed < 1e-9
        delay, end = runs[f"{path}_above"]
        assert end > 0.9 * VDD and 0 < delay <= 1.1 * relaxed, (path, delay, relaxed)
        delay, end = runs[f"{path}_below"]
        assert not (end > 0.9 * VDD and 0 < delay <= 1.1 * relaxed), (path, delay, relaxed)
    # D reaches the master through the SCE transmission gate (X20 and X31) after
    # its own inverting stage; SCD drives the master's input node directly with
    # SCE high, one gate fewer, so its setup is shorter
    assert values["SCD_setup_rise"] < values["D_setup_rise"] - 10 * PS
