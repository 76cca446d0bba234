# -----------------------------------------------------------------------------
# tests/test_scan_second_simulation.py : scan flop constraints against a plain deck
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

# Hold point of the constraint grid, CLK slew by data slew (0.5 ns by 0.5 ns).
# Each seed lies midway between the bench's last failing and first passing
# trial, so a search needs only its relaxed trial and the two bracket ends.
HOLD_POINT = (6, 6)
HOLD_SEEDS = {"D_hold_fall": -345.125 * PS, "SCD_hold_fall": -243.875 * PS}

# Cell, supplies and sources
CIRCUIT = """.lib "{models}" tt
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
"""

# Hand-written testbench, kept apart from templates/ so that it checks them.
# A first clock edge at 0.2 ns loads 0 through the selected input, the clock
# falls at 1.2 ns and its rise at TC is the edge under test; the data rises
# through the input threshold at TC - offset.  Both edges have 10 ps slews.
TC = 3.5e-9
DECK = "* sedfxtp_4 setups, second simulation\n" + CIRCUIT + """.control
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

# Hold testbench, without .ic.  A first clock edge loads 0, the data rises
# after the clock falls and stays high for HOLD_SETTLE before the first edge
# of the pair under test, then falls through the input threshold at
# tc + offset.  Every run has its own clock, so its edges follow its offset.
# A 5 ps largest step puts the pass boundary less than 1 ps from that of a
# 1 ps step.
HOLD_DECK = "* sedfxtp_4 holds, second simulation\n" + CIRCUIT + """.control
set num_threads=1
{runs}
quit
.endc
.end
"""
HOLD_RUN = """compose cc values 0 0 {c0} 0 {c1} 1.8 {c2} 1.8 {c3} 0 {c4} 0 {c5} 1.8
alter @vclk[pwl] = cc
compose dd values 0 0 {d0} 0 {d1} 1.8 {d2} 1.8 {d3} 0
alter @v{data}[pwl] = dd
{statics}
tran 1p {stop} 0 5p
let qstart = -1
meas tran qstart find v(q) at={c4}
let tq = -1
meas tran tq when v(q)=0.9 rise=1 from={c4}
let qend = -1
meas tran qend find v(q) at={end}
let tqp = (tq - {tc}) * 1e12
echo "RUN {name} delay=$&tqp qstart=$&qstart qend=$&qend"
destroy all
"""

# Hold timing, seconds, as the bench loads a flop before the edge under test:
# the clock rises at 0.1 ns, stays high for 0.5 ns and falls, the data moves
# 0.2 ns after the fall, and the edges under test start 1 ns after that.  The
# hold moves with this history, because the stack nodes a_1537_413#,
# a_1960_413# and a_729_369# keep the charge of the last clock and data edges
# for hundreds of nanoseconds: the D hold comes out about 2 ps smaller with
# 5 ns of quiet time and about 3 ps smaller with 20 ns.
HOLD_FIRST  = 0.1e-9
HOLD_HIGH   = 0.5e-9
HOLD_GAP    = 0.2e-9
HOLD_SETTLE = 1e-9
HOLD_TAIL   = 1.5e-9
RELAXED     = 2e-9

# SCD is captured with SCE high, D with DE high and SCE low
PATHS = {
    "D": ("d", {"de": VDD, "sce": 0.0, "scd": 0.0}),
    "SCD": ("scd", {"de": 0.0, "sce": VDD, "d": 0.0}),
}


def bench_values(tmp_path, seeds, point=(0, 0)):
    config = load_config()
    config["cells"] = [CELL]
    adapter, cells, header, netlists, _ = run.prepare(config, tmp_path / "bench")
    tasks = []
    for item in benches.tasks_for_cell(cells[CELL]):
        if item.name in seeds:
            points = [p for p in item.points if p[:2] == point]
            spec = {**item.spec, "seeds": [seeds[item.name]]}
            tasks.append(benches.Task(item.kind, item.name, item.cell, points, spec))
    collected, _ = run.simulate(config, tmp_path / "bench", {CELL: tasks}, adapter, cells, header, netlists,
                                2, "scan constraints")
    values = {}
    for (_, name), store in collected.items():
        assert not store["failures"], store["failures"]
        values[name] = store["values"][point]["value"] * PS
    return values


def run_ngspice(folder, deck, **fields):
    netlist = folder / "cell.sp"
    netlist.write_text(sky130.cell_netlist(CELL))
    text = deck.format(models=sky130.model_files()[0], netlist=netlist, cell=CELL, **fields)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("\n".join(sky130.spiceinit_lines()) + "\n")
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True).stdout


def static_lines(statics):
    return "\n".join(f"alter @v{pin}[pwl] = [ 0 {level} 1 {level} ]" for pin, level in statics.items())


def hand_runs(tmp_path, offsets):
    ramp = 10e-12 / 0.6
    runs = []
    for name, (task, offset) in offsets.items():
        data, statics = PATHS[task.split("_")[0]]
        at = TC - offset
        runs.append(RUN.format(name=name, data=data, statics=static_lines(statics),
                               d0=at - ramp / 2, d1=at + ramp / 2))
    out = run_ngspice(tmp_path, DECK, runs="".join(runs),
                      i0=0.2e-9, i1=0.2e-9 + ramp, j0=1.2e-9, j1=1.2e-9 + ramp,
                      c0=TC - ramp / 2, c1=TC + ramp / 2)
    results = {}
    for match in re.finditer(r"^RUN (\S+) tq=(\S+) qend=(\S+)", out, re.M):
        results[match.group(1)] = (float(match.group(2)) * PS - TC, float(match.group(3)))
    assert set(results) == set(offsets), out[-2000:]
    return results


def hold_runs(tmp_path, clock_slew, data_slew, offsets):
    # 20/80 slew thresholds and a derate of 1 give straight ramps of slew / 0.6
    clock, data = clock_slew / 0.6, data_slew / 0.6
    runs = []
    for name, (task, offset) in offsets.items():
        pin, statics = PATHS[task.split("_")[0]]
        c0 = HOLD_FIRST
        c1 = c0 + clock
        c2 = c1 + HOLD_HIGH
        c3 = c2 + clock
        d0 = c3 + HOLD_GAP
        d1 = d0 + data
        tc = d1 + HOLD_SETTLE + max(clock / 2, data / 2 - offset)
        stop = max(tc + clock / 2, tc + offset + data / 2) + HOLD_TAIL
        runs.append(HOLD_RUN.format(name=name, data=pin, statics=static_lines(statics), tc=tc,
                                    c0=c0, c1=c1, c2=c2, c3=c3, c4=tc - clock / 2, c5=tc + clock / 2,
                                    d0=d0, d1=d1, d2=tc + offset - data / 2, d3=tc + offset + data / 2,
                                    stop=stop, end=stop - 2 * PS))
    out = run_ngspice(tmp_path, HOLD_DECK, runs="".join(runs))
    results = {}
    for match in re.finditer(r"^RUN (\S+) delay=(\S+) qstart=(\S+) qend=(\S+)", out, re.M):
        results[match.group(1)] = tuple(float(match.group(k)) for k in (2, 3, 4))
    assert set(results) == set(offsets), out[-2000:]
    return {name: (delay * PS, start, end) for name, (delay, start, end) in results.items()}


def test_scan_setup_is_shorter_than_the_data_setup_and_both_hold_in_a_plain_deck(tmp_path):
    values = bench_values(tmp_path, SEEDS)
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


def test_scan_holds_time_a_switching_q_loaded_by_clock_edges(tmp_path):
    slews = load_cell("sky130A", CELL)["grids"]["constraint_slew"]
    clock_slew, data_slew = (slews[index] * 1e-9 for index in HOLD_POINT)
    values = bench_values(tmp_path, HOLD_SEEDS, HOLD_POINT)
    assert set(values) == set(HOLD_SEEDS)

    offsets = {}
    for task, value in values.items():
        offsets[f"{task}_relaxed"] = (task, RELAXED)
        offsets[f"{task}_at"] = (task, value)
        offsets[f"{task}_below"] = (task, value - MARGIN)
    runs = hold_runs(tmp_path, clock_slew, data_slew, offsets)

    # Q must switch at the edge under test, so the first edge has loaded 0
    for name, (_, start, _) in runs.items():
        assert start < 0.1 * VDD, (name, start)

    passed = {}
    for task in values:
        relaxed, _, end = runs[f"{task}_relaxed"]
        assert end > 0.9 * VDD and 100 * PS < relaxed < 1e-9, (task, relaxed, end)
        for case in ("at", "below"):
            delay, _, end = runs[f"{task}_{case}"]
            passed[f"{task}_{case}"] = end > 0.9 * VDD and 0 < delay <= 1.1 * relaxed
    expected = {f"{task}_{case}": case == "at" for task in values for case in ("at", "below")}
    bench = {task: round(value / PS, 2) for task, value in values.items()}
    delays = {name: round(delay / PS, 2) if delay > 0 else None for name, (delay, _, _) in runs.items()}
    assert passed == expected, f"bench {bench} ps, delays {delays} ps"
