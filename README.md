# Vodrift

Vodrift is a regression bench for the clock-gate, latch and scan cells of sky130_fd_sc_hd, sg13g2_stdcell and ASAP7. It writes ngspice batch decks from templates, reads their `.measure` results, fits them into Liberty tables and writes one Liberty file per configuration (kit, corner, supply, temperature and simulator options). Every number in a written library comes from the project's own ngspice runs on the kit's SPICE netlist of the cell.

## 1. Commands

The two commands below set up the project and run the main job on the default configuration (sky130A, tt, 25 C, 1.80 V), then run the tests.

```sh
python3 -m pip install -e '.[test]' && vodrift run
python3 -m pytest -q
```

`vodrift run CONFIG` characterises one configuration from `configs/` and writes `build/lib/KIT/CORNER.lib`, with its decks, logs, `manifest.json` and `results.json` under `build/runs/CONFIG/`. The run that made `lib/sky130A/tt_025C_1v80.lib` took 18 minutes on 6 cores. `vodrift check unseen CONFIG` simulates every table of that library again at points that no table was built from and fails when one misses its bound. `make libs` runs both for every configuration and writes `reports/unseen_CONFIG.md`. The libraries it builds are copied to `lib/` and committed by hand.

CI rebuilds `configs/sky130A_tt_025C_1v80_sample.toml`, a fixed sample of the typical corner's tables, checks its unseen points and holds it to the committed library. `vodrift convergence` repeats one setup search and one delay at several transient steps and writes `reports/convergence_sky130.md`. `vodrift budget` writes `reports/budget.md` from the measured deck times.

## 2. Tools

The tools in the following table must be on PATH. They come with the machine image and are not installed by the project.

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread per process |
| OpenSTA (`sta`) | reads every written library in the tests and in sign-off |
| Yosys | reads every written library in the tests and in sign-off |
| `signoff` | the sign-off of every library that the bench writes |

`signoff run signoff/sky130.toml` is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on `signoff/pending`, the list of unmet figures, which CI prints.

The process kits are read from `$PDK_ROOT` (default `/opt/pdk`).

## 3. Python packages

The packages in the following table are installed from PyPI by the first command.

| Package | Why |
|---|---|
| Jinja2 | SPICE deck templates in `templates/` |
| liberty-parser | reads the kit's shipped Liberty header and reads back the written libraries |
| pytest | the tests |

## 4. Method

Delay and slew tables are 7 by 7 points of input slew and output load, taken from the cell file, so every configuration of a kit is measured at the same points. Delays are measured between the kit's input and output thresholds, and slews between its slew thresholds divided by `slew_derate_from_library`. The input edge is a straight ramp scaled so that its measured slew equals the index value.

Constraint tables are 11 by 11 points of related and constrained pin slew, from 0.01 to 1.5 ns, because coarser grids missed the 2 ps bound between points (doc/design_review.rst, T3). Setup, hold and minimum pulse width are found by pass-fail bisection to 0.25 ps. A trial passes when the output reaches its expected rail within 10% and its delay stays within 10% of the relaxed value (the kits' `violation_delay_degrade_pct`), or, where the output must stand, when it moves by less than 10% of the supply. Both ends of every bracket are simulated first and must disagree. A bracket is doubled at most six times, and a point that still fails is left out with its log, never given a value. A minimum pulse width is searched with the data rising and falling, and the wider of the two is written.

The unseen-point check simulates each table again at the geometric midpoint of every interval and at 80% of the last one, crossed with the grid values of the other axis as well as with its own unseen values. Delays and slews must agree within 5% or 2 ps, whichever is larger, and constraints within 2 ps. A table that misses is left out of the written library by a `leave_out` entry of its configuration, which holds the measured error, and the table stands on `signoff/pending`.

## 5. Status

The first step covers sky130_fd_sc_hd__sdlclkp_2 and sky130_fd_sc_hd__dlxtn_1 at tt, 25 C and 1.80 V. Their library is `lib/sky130A/tt_025C_1v80.lib`, and the figures of the runs that made it are in `reports/`. Every row, cell, arc, corner and fault of the specification that is not built yet stands on `signoff/pending`, which CI prints.

## 6. Layout

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `vodrift/` | the Python package |
| `templates/` | SPICE deck templates |
| `cells/KIT/` | one TOML file per cell with its pins, grids and arcs |
| `configs/` | one TOML file per configuration |
| `lib/KIT/` | committed libraries, generated, each naming its generator and run |
| `reports/` | short committed reports, each naming the run that made it |
| `signoff/` | sign-off configuration, locked limits and `pending` |
| `tests/` | tests, `tests/cases/` for own inputs |
| `doc/` | design review table |
| `shared/` | the reference documents and their index |
