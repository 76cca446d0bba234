# Vodrift

Vodrift is a regression bench for the clock-gate, latch and scan cells of sky130_fd_sc_hd, sg13g2_stdcell and ASAP7. It writes ngspice batch decks from templates, reads their `.measure` results, fits them into Liberty tables and writes one Liberty file per configuration (kit, corner, supply, temperature and simulator options). Every number in a written library comes from the project's own ngspice runs on the kit's SPICE netlist of the cell.

## 1. Commands

The two commands below set up the project and run the main job on the default configuration (sky130A, tt, 25 C, 1.80 V), then run the tests.

```sh
python3 -m pip install -e '.[test]' && vodrift run
python3 -m pytest -q
```

`vodrift run CONFIG` characterises one configuration from `configs/` and writes `build/lib/KIT/CORNER.lib`. Each cell is built as a block in its own folder `build/runs/CONFIG/cells/CELL/`, with its netlist, header, decks, logs, `manifest.json` and `results.json`, and the library is merged from the blocks of all the configuration's cells. `vodrift run CONFIG --cell NAME` builds one cell's block and merges the library again without simulating the other cells, once each of them has a block in the run folder. `vodrift check unseen CONFIG` simulates every table of that library again at points that no table was built from and fails when one misses its bound, and `--cell NAME` checks one cell's tables from its block. `vodrift check window CONFIG` runs a sample of the run's standing searches again with a doubled window (section 4). `vodrift write CONFIG` merges the library again from the run's blocks without simulating.

A run that stops part way is started again with the same command, and the decks that ngspice finished are read back instead of simulated. Each deck runs in its own folder `work/NNN/` of its cell's block, and when ngspice exits normally `finished.json` is written there with a SHA-256 key over the deck, its `.spiceinit`, the ngspice version and the path and hash of every file that ngspice reads for it. A deck whose folder holds that key and its log is judged from the log again. A deck that differs in any of them, whose marker is garbled or whose log is missing is simulated again, and a deck killed by a signal leaves no marker. `--run-dir` runs in another folder than `build/runs/CONFIG/`. The statistics of a run (`stats.json` of the run folder, and of each block for its cell) count the decks read back apart from the work done (`read_back`, `read_back_transients`, `read_back_cpu` and `read_back_seconds`), and `vodrift budget` and `vodrift speed` refuse the statistics of a resumed run, so `make speed` starts from empty run folders.

A block's manifest names everything that its values hang on: the configuration cut to its cell, the bench and writer source hashes, the commit of the tree it was run from, the ngspice version, the simulator options, the SHA-256 of its header, of its netlist and of every file that ngspice read, keyed below the kit root, and a hash of each deck's text with the run folder's path taken out. It also keeps the slowest delays that timed the cell's standing searches, because the search decks are written from them. A merge takes one block per cell of the configuration and refuses a block that is missing, given twice, run under other settings (name, kit, corner, supply, temperature, options, search, sample or block of its cell) or measured under another header than the configuration reads from the kit now. It writes every block again with the current writer from its tables, which costs no simulation, so a writer change reaches every cell. The library's file comment names the run of each block with its commit, ngspice version and bench source, and carries the library's manifest and each block's manifest as JSON lines, and the library carries a SHA-256 stamp of its own text, so an edit after generation is found by the tests. The bench source hash covers every file that shapes a deck or a measured value (templates, cell files, the kit adapters and the measurement stages), and the writer source hash the Liberty writer, which shapes only the text.

`make libs` runs `vodrift update` on every configuration in `configs/` and commits nothing. For each cell it compares the block in the run record `lib/KIT/CORNER.run/cells/CELL/` with what the bench would build now: the block is kept where its settings, header, netlist, kit files and ngspice version are the same and every deck generated now has the hash that the block names, the window decks first and the searches from the windows that the block kept. Only the other cells are simulated, their blocks replace those of the record, the library is merged, and each rebuilt cell's unseen points are checked and reported in `reports/unseen/CONFIG/CELL.md`. A change of the bench source that leaves every deck as it was simulates nothing, and adding a cell to a configuration simulates that cell alone. The run record (`manifest.json`, `header.json` and one block per cell) lets `vodrift write CONFIG --run lib/KIT/CORNER.run` merge the committed library again without a run folder.

`vodrift diff A B` compares two runs arc by arc and prints every entry that moved by more than its tolerance, with the causes (section 4). A and B are run folders, run records or libraries written by Vodrift. `make regression` runs the CI sample at its own options and at each option set of `configs/regression/`, and writes `reports/regression_CONFIG.md` from each diff. `vodrift spread RUN RUN ...` gives the largest shift of each arc class over repeated runs of one configuration, against the tolerances (`reports/tolerances_sky130.md`).

CI rebuilds `configs/sky130A_tt_025C_1v80_sample.toml`, a fixed sample of the typical corner holding one table of every kind of the clock gate and the latch, and the CLK to Q table and a block of each of the two DE setups of the scan flop, checks its unseen points and holds it to the committed library. `vodrift budget` writes `reports/budget.md` from the measured deck times. `vodrift convergence CONFIG` runs the step study of section 4, and `make speed` compares the cost of two search settings (section 4).

## 2. Tools

The tools in the following table must be on PATH. They come with the machine image, and only strace is installed by `.ci/run` where it is missing.

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread per process |
| OpenSTA (`sta`) | reads every written library in the tests and in sign-off |
| Yosys | reads every written library in the tests and in sign-off |
| `signoff` | the sign-off of every library that the bench writes |
| strace | shows the tests which files ngspice opens; `.ci/run` installs it from Debian where it is missing |

`signoff run signoff/sky130.toml` is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on `signoff/pending`, the list of unmet figures, which CI prints.

The process kits are read from `$PDK_ROOT` (default `/opt/pdk`).

A written library replaces the kit's shipped library for the cells it holds, and must never be read beside it. OpenSTA 3.1.0, given the kit's full library and a written one, links each cell from the first library read and takes its timing from the last, and prints no warning. The kit's netlists carry no wiring capacitance, so a written library is faster than the laid-out cell, with shorter setups and pulse widths. It serves to compare configurations, not to time a chip.

## 3. Python packages

The packages in the following table are installed from PyPI by the first command.

| Package | Why |
|---|---|
| Jinja2 | SPICE deck templates in `templates/` |
| liberty-parser | reads the kit's shipped Liberty header and reads back the written libraries |
| pytest | the tests |

## 4. Method

Delay and slew tables are 7 by 7 points of input slew and output load, taken from the cell file, so every configuration of a kit is measured at the same points. The input edge is a straight ramp. Each edge direction takes its own thresholds from the kit's Liberty header: a rising input is scaled so that its time between `slew_lower_threshold_pct_rise` and `slew_upper_threshold_pct_rise` equals the index value times `slew_derate_from_library`, and likewise for a falling input with the fall thresholds. Delays run from the input's `input_threshold_pct` of its direction to the output's `output_threshold_pct` of its direction, and output slews are measured between the slew thresholds of their direction and divided by the derate. A delay arc without a `when` is simulated in every side state that lets the output follow its related pin (for sdlclkp_2, GATE or SCE high), and each table entry holds the slowest of them.

A delay deck switches the related pin both ways in one transient, the rising output first, and measures the falling output a gap of 1.5 ns plus the input ramp plus 20 ps per fF of load after the rise (1.53 ns at 0.5 fF and 4.76 ns at 0.162 pF for D to Q of dlxtn_1 at a D slew of 0.01 ns). The fall therefore describes a cell that switched the other way shortly before, as it does when toggled at about that rate, and not one at its operating point. At 0.162 pF, Q is still 14 mV short of the rail when D falls. The D to Q cell_fall of dlxtn_1 at 0.01 ns is 138.780 ps at 0.5 fF and 662.495 ps at 0.162 pF in the typical library. From the operating point it is 139.768 and 669.789 ps, 0.7 and 1.1% slower, past the diff's 0.5% delay tolerance. With the fall 5 and 11 ns after the rise it is 138.964 and 139.073 ps at 0.5 fF. These figures were first measured with separate decks in the review at 4b39af1, and again with the bench's own decks at 9d88e5c, changed only in the time of the fall, which gave the library's values to the last digit and the others within 3.4 fs. The gap is kept, because two runs of one bench carry the same history, so the offset cancels in a diff, and the offset is a fifth of the 5% that signoff holds a delay to against its own simulation (design review, K2).

Constraint tables are 11 by 11 points of related and constrained pin slew, from 0.01 to 1.5 ns, because coarser grids missed the 2 ps bound between points (design review, T3). Setup, hold and minimum pulse width are found by pass-fail bisection to 0.25 ps, with the output loaded by the cell file's `constraint_load`. The offset of a setup or hold, and a pulse width, run between the input threshold crossings of the two edges. A trial passes when the output reaches its expected rail within 10% and its delay stays within 10% of the relaxed value (the kits' `violation_delay_degrade_pct`), or, where the output must stand, when it moves by less than 10% of the supply. Both ends of every bracket are simulated first and must disagree. Where they agree, the bracket is doubled away from the passing or failing end until it reaches the wide bracket's ends, and a point that still fails there is left out with its log, never given a value.

Each table is searched in one deck, row by row. The first point starts from a bracket of plus and minus 2.048 ns, which is 2^14 steps of 0.25 ps. Every later point starts from a bracket around a prediction of its written value from the points solved before it, tried in the following order:

| Order | Points | Prediction | Bracket (steps of 0.25 ps) | Steps below the prediction |
|---|---|---|---:|---:|
| 1 | inner | the mean of two corrected splines: the natural cubic spline in log slew through the solved points of its row, plus its miss at the row above, and the same down its column | 1 | 1 |
| 2 | inner | the plane through the solved points above, to the left and above-left | 1 | 1 |
| 3 | first row | a straight line in the slew through the two previous points of the row | 16 | 5 |
| 4 | first column | a straight line in log slew through the two previous points of the column | 8 | 6 |
| 5 | second of a row or column | the value of the first point | 4 | 1 |

A pulse-width table is one row: its second point starts from the first with the same bracket, and later points from a straight line through the two before, 4 steps wide with the predicted point at the top. The brackets and their placing were chosen by replaying every search of the typical library of b9b2d0b from its logged values, which matched the logged trial counts at all 1,538 points; they were the cheapest there and held on the ss, ff and sample runs. A bracket's lower end lies the given number of steps below the grid point nearest to the prediction, so a bracket of one step closes on that point. A point whose prediction cannot be formed, such as one next to a failed point, starts from the wide bracket. Bracket ends and halvings stay on the 0.25 ps grid, so a written value is meant to depend on the pass boundary and not on its prediction. At ss, 4 entries of sdlclkp_2 moved by one step between the search of b9b2d0b and that of 74f896e, and the cause within those changes was not isolated (design review, section 11, P7).

Inside a deck's control loop, ngspice 45 ends a transient whose step collapses with `doAnalyses: TRAN:  Timestep too small` and `tran simulation(s) aborted`, exits 0 and goes on to the next command, so a measure before the abort would still find its crossing. A delay or search transient whose plot ends early is repeated once at half the largest step (design review, U2), and every other trial whose transient aborts fails its point with the abort line, whatever its measures gave. An abort that no point of the log can own fails every point of its deck. `vodrift convergence` lists every aborted corner in its report, and such a corner is not met.

A point whose output must keep its level has no reference delay and runs no relaxed trial: it starts from both ends of its bracket. Its output is watched to the end of a window three times the cell's slowest delay (over every delay arc and side state, at the constraint load and at the larger of the point's two slews) longer than the 1 ns and load settling that a relaxed trial's window holds. Those delays are measured first in the same run, in window decks, and a run whose window delay fails stops. `vodrift check window CONFIG` runs the last bracket of every standing search of the run again at the first, middle and last slew of each axis, with the time after the last input edge doubled, and fails unless both ends keep their verdicts. Every other point runs its own relaxed trial (design review, U4).

The configuration's `[search]` table can set the predictor (`neighbours`, or `previous` for the point before in a snake over the table), the half-width around an inner prediction or a previous point, the half-width of the unseen check, and the window after the last edge. `configs/speed/sky130A_tt_025C_1v80_sample_step1.toml` holds the CI sample's tables under the search and step control of step 1, and `make speed` builds both it and the CI sample with their unseen checks, one after the other with the same workers, and writes `reports/speed_sky130.md` with the unseen check of the whole typical library that `make libs` ran.

The ngspice control language reports a bad expression, leaves the variable as it was and goes on. Every `Error` or `Warning from checkvalid` line in a deck's log, other than a measure that found no crossing, therefore fails every point of that deck.

The transient step is controlled by the truncation-error check. The sky130 adapter sets `chgtol` to 1e-18 and `trtol` to 0.25, because the default charge tolerance of 1e-14 C is larger than the charge on a cell's internal nodes, so it sets the truncation tolerance and lets the step grow to the largest step during switching. A largest step of 20 ps then bounds only the quiet stretches of a search. Delay and capacitance decks take a largest step of 5 ps, because output slews at the largest loads are read off edges of a nanosecond or more. A configuration that sets its own options is flagged in its manifest and library. `vodrift convergence` simulates every corner of every constraint and delay table with this control and with a largest step of 0.25 ps, and writes `reports/convergence_sky130.md`. A corner that moves by 0.05 ps or more stands on `signoff/pending` with its figure.

A minimum pulse width is searched with the data rising and falling, and the wider of the two is written. The pulse opens the storage, the data changes while it is closed, and the pulse must load it. A latch passes when Q follows the data within 10% of its relaxed delay from the pulse's opening edge. A clock gate passes with the enable rising when GCLK rises within 10% of its relaxed delay from the pulse's closing edge, and with the enable falling when GCLK stays within 10% of ground from the midpoint of the closing edge to the end of the trial. GCLK may still be falling from the opening edge before that midpoint, which says nothing about the latch.

The scan flop's bench (`bench = "flop"` in its cell file) reads the cell's `ff` group. For each arc and side state, the `next_state` function decides which input the flop captures and what it holds before the clock edge, and a state under which the edge cannot change the captured value is an error. The value held at the start of every transient is set by `.ic` on the two slave latch nodes that `ff.state_nodes` names, one value per deck. Every other input holds its state's level from the operating point on. A search starts the flop from the value opposite to the one that a passing trial loads, for setup and hold alike, so Q switches at the clock edge and its delay is held to the 10% rule, as the kits judge `hold_rising`. Judged on a standing Q instead, the D hold at 0.01 ns slews came out 7 to 17.5 ps smaller (design review, H1). Where the searched pin chooses between an input and the stored value (DE, and SCE under !DE), the state names IQ, and the trials whose passing value is that IQ (the DE setup fall and hold rise, and the same two of SCE under !DE) are judged on a standing Q. A state that names IQ where neither value of the searched pin depends on it is refused. Before the edge under test, every search trial loads the stored value again with a whole clock cycle: the clock rises 0.1 ns into the transient at the point's CLK slew, stays high for 0.5 ns and falls, the searched pin moves 0.2 ns later to its old level where it had to load at the other one, and the edges under test start 1 ns after that. The stack nodes of the clocked inverters (a_1537_413#, a_1960_413# and a_729_369# of sedfxtp_4) float between edges and keep the charge of the last ones, and at the operating point they sit at their leakage levels instead, which put the D hold at 0.5 by 0.5 ns 7.75 ps below that of a flop loaded by clock edges (design review, H8). The hold moves with the quiet time between the loading clock's fall and the edge under test, which is 1.2 to 3.7 ns with the slew of D. With 5 ns instead, the bench's own decks at 9d88e5c, with only the settling time changed and each point searched from the wide bracket, put the D hold 0 to 0.5 ps lower rising and 0.5 to 2.0 ps lower falling at the four corners and the centre (0.5 by 0.5 ns) of the grid. An independent bench in the review at 4b39af1 put the D holds 0.25 to 1.25 ps lower with 5 ns of quiet time than with 1.5 ns, and a plain deck (design review, H8) about 2 ps lower at 0.5 by 0.5 ns and 3 ps with 20 ns. The short cycle therefore gives the larger hold, which is the side that is written (design review, K3). CLK to Q captures a 1 and then a 0, once through D (DE high, SCE low) and once through SCD (SCE high), and the slower of the two is written. Setup and hold of D, DE, SCD and SCE are searched against the rising CLK edge with the pass rule above. DE is searched with D unlike the stored value, both ways round, and each state of D is its own conditional arc: `when : "D&!SCE"` with the flop holding 0 and `when : "!D&!SCE"` with it holding 1. The two states cross inside the last interval of DE slew (at a CLK slew of 0.01 ns, 297.75 and 309.50 ps at 1.225 ns, 314.75 and 302.25 ps at 1.5 ns), so one table of the larger lay above both between the grid points and missed the unseen check of the cost sample at 19 of its 363 points, by up to 5.49 ps (design review, B4). Written apart, the two tables of the cost sample run at 3f9e9ec passed that check at 363 points each, the worst by -1.189 ps (`D&!SCE`) and +0.933 ps (`!D&!SCE`), with the same 2,035 run and 4,226 check transients as before, and OpenSTA 3.1.0 and Yosys 0.69 read its library without a warning (design review, K1). SCE is searched with SCD unlike what DE selects, both ways round, and each of its two tables holds, entry by entry, the larger of its two states. Each arc carries the `when` of its cell file: `DE&!SCE` for D, `D&!SCE` and `!D&!SCE` for DE, `SCE` for SCD, and `DE` and `!DE` for SCE. A cell file whose `when` names a pin that the arc's state does not set, or is false in that state, is refused, and so are two constraint arcs of one name, or of one pin and `when`. A `leave_out` key names one conditional arc as `CELL/PIN/TIMING_TYPE/WHEN/TABLE`, and a key without the `when` that matches arcs under two of them is refused. The minimum pulse width is that of the low CLK pulse, which opens the master latch, with D changing under DE high. Pin capacitance is measured in every state of DE and SCE, and each pin takes the largest. The library holds the `ff` group and a `test_cell` group, the same flop with its scan path off (`next_state` `(D&DE) | (IQ&!DE)`), in which SCD is `test_scan_in`, SCE `test_scan_enable` and Q `test_scan_out`.

The diff keys every table entry by cell, pin, related pin, timing type, `when`, table and index values, and pin capacitances by cell, pin and edge. Because the grids are fixed in the cell files, two runs of one kit hold the same index values. A point that only one run holds is compared with the other run's table interpolated bilinearly there, and a point outside the other run's grid is printed as uncovered, unless that run built only a block of the table. An entry is printed when its shift exceeds the tolerance of its class in `vodrift/tolerances.toml`, the larger of an absolute figure and a share of the larger of the two values, as listed below. Shift and tolerance are compared in whole femtoseconds, so a constraint that moves by exactly four steps of 0.25 ps is not printed whatever the rounding of its values. An interpolated value may itself be off by the accuracy bound between grid points, so that bound (5% or 2 ps for delays and slews, 2 ps for constraints) is added to the tolerance of a point that one run holds alone.

| Class | Absolute | Relative |
|---|---|---|
| delay (`cell_rise`, `cell_fall`) | 0.5 ps | 0.5% |
| slew (`rise_transition`, `fall_transition`) | 0.5 ps | 0.5% |
| constraint (setup and hold) | 1 ps | none |
| pulse width (`min_pulse_width`) | 1 ps | none |
| pin capacitance | 0.001 fF | 0.5% |

The lines of each cell are printed together, and each run of consecutive cells with the same causes is headed by one `CAUSES` line that names the cells and lists the causes. Every block carries its own manifest, so the causes of a cell are taken from the manifests of that cell's blocks in the two runs: a cell built again under another bench source, ngspice version or kit files is named with that cause, and the cells whose blocks agree are not. The causes are every manifest field that differs between the two blocks: corner, supply, temperature, model extrapolation where one run lies outside -40 to 125 C, each simulator option, each kit file by its path below the kit root and its hash (the kit's netlist, Liberty and spinit files, ngspice's own spinit, and every file that ngspice opens for the model library), the kit root itself where the two runs read kits in different folders, the netlist hash of the cell, the hash of its header where both blocks record one, the bench and writer source hashes and the ngspice version. The diff reads a run folder or run record with its `cells/` folder, or a library whose file comment carries one `Manifest of CELL` line per block, and takes the cells, sample, blocks and `leave_out` of the whole library from the library's own manifest. A run folder keeps the blocks of cells that its configuration dropped, and these are not read. A run folder, record or library written before blocks holds one manifest for all its cells, which stands for the manifest of every block. The Markdown report gives a field once where every block of a run agrees, and by cell where they differ. Each point is given with its axes: input slew and load for delays and slews, related and constrained slew for setup and hold, and slew for pulse widths. An arc's condition is named only where it has one. A table that a configuration's `leave_out` keeps out of its library is dropped from its run as well. An arc that one run holds and the other does not is always printed, with the reason where the other run records one (a cell it does not hold, a `leave_out` of its configuration, a failed point). A sample run covers the tables of its sample alone, so an entry outside them, other cells included, is not compared and only counted. The files that ngspice opens are found as ngspice 45 finds them. It reads a library file whole, so the includes of every section are opened. A relative name is looked up in the working folder and in the folder of every file read before it, ahead of the including file's own folder, and a library is read beside its real path, links resolved, while an included file is read beside the path that named it. `tests/test_includes.py` holds this walk to the files that ngspice opened under `strace`, on the kit, on a linked copy of it and on small cases with links. A manifest written before kit files were keyed below the kit root is named once as holding no include tree, and only the kit files that both manifests hold are compared. The last line of standard output gives the counts. The command exits with 1 when it prints a `SHIFT`, `MISSING` or `UNCOVERED` line. It exits with 2, with one line on standard error naming the file and the field, on a missing or garbled run, a field of the wrong shape, an index that does not increase strictly, a library whose text no longer matches its SHA-256 stamp, two manifest lines of one cell, a block manifest of a cell that the library manifest does not name or a named cell without one, a block whose configuration or results hold another cell, a record that holds the block of a cell it does not name, and a folder of blocks that were never merged (`vodrift write CONFIG --run FOLDER` merges them). It exits with 2 and the traceback where the comparison itself stops on an error.

A configuration can cut a sample table to a block of its grid with `[block.CELL]`, `TABLE = {rows = [FIRST, LAST], columns = [FIRST, LAST]}` in grid indices from 0. Only the block's points are simulated, and the table is written with the block's own index values. A block that reaches past the grid is refused. The latch fault below builds two tables at one point each this way.

The faults of the specification that need no variability are `[[fault]]` entries of `signoff/sky130.toml`, each a patch under `tests/faults/` that signoff applies to a copy of the project. `latch_feedback_length.patch` doubles the length of X2 of dlxtn_1, the nfet_01v8 pull-down of its feedback inverter, in the netlist stage, and its build runs `configs/faults/sky130A_tt_025C_1v80_latch_point.toml`, D to Q at 0.01 ns and 0.5 fF and the rising-D setup at 0.316 by 0.316 ns. `gate_setup_hold_swap.patch` makes the Liberty writer swap `setup_rising` for `hold_rising` on pin GATE, and its build writes the typical library again from its committed run record. Each is then diffed against `lib/sky130A/tt_025C_1v80.run`, which must print nothing on a clean copy and an entry out of tolerance on the patched one.

The unseen-point check simulates each table again at the geometric midpoint of every interval and at 80% of the last one, crossed with the grid values of the other axis as well as with its own unseen values. Each constraint and pulse-width point is searched from a bracket of one 0.25 ps step that closes on a natural cubic spline, in linear slew along each axis, of its own side state's table (of its own data direction for a pulse width) in the run's `results.json`, widened as above, so its direct value is found to the 0.25 ps resolution wherever it lies. The library's bilinear value is what is judged. Where a table holds the largest of several side states, each state is searched and the largest is compared. The run keeps each state's and each data direction's own table for this, and a check whose run folder holds no `results.json`, or whose results lack a state's table or hold a garbled one, fails without simulating. A point that does not close inside the wide bracket counts as a failure, and any failure fails the check. Delays and slews must agree within 5% or 2 ps, whichever is larger, and constraints within 2 ps. A table that misses is left out of the written library by a `leave_out` entry of its configuration, which holds the measured error, and the table stands on `signoff/pending`.

## 5. Status

The first step covers sky130_fd_sc_hd__sdlclkp_2 and sky130_fd_sc_hd__dlxtn_1 at tt, 25 C and 1.80 V. Their library is `lib/sky130A/tt_025C_1v80.lib`, written by `make libs` at 74f896e (bench source 9953aa884463) with the predictions and brackets of section 4. That run of `vodrift run configs/sky130A_tt_025C_1v80.toml` took 6,981 transients in 26 decks, window decks included, 2,515 CPU seconds and 459 s of wall time on 6 workers, and its unseen-point check at 74f896e took 14,225 transients for its 6,163 points, 2.31 a point, and 5,312 CPU seconds, with no miss and no failure. The library it replaced, written at b9b2d0b, took 8,413 transients for the run and 21,715 for the unseen check, and every one of its 2,083 timing entries and every pin capacitance is unchanged in the new one, the standing tables included. The step 1 search and the current one are compared side by side on the CI sample in `reports/speed_sky130.md`.

The scan flop step adds the ss and ff corners and the bench of sky130_fd_sc_hd__sedfxtp_4. `lib/sky130A/ss_100C_1v60.lib` and `lib/sky130A/ff_n40C_1v95.lib` were written by the same run of `make libs` as the typical library. The ss library holds sdlclkp_2 alone: built with dlxtn_1 beside it at bench source 4798177a525b, signoff's reference check found the library 28.5% from the kit's ss tables at the median, over the 25% for plain netlists, and dlxtn_1 31.5% on its own, so dlxtn_1 is left out of that configuration and stands on `signoff/pending`. Its run took 5,595 transients, 1,885 CPU seconds and 371 s of wall time on 6 workers, and its unseen-point check at b9b2d0b 15,101 transients and 4,692 CPU seconds, with no miss and no failure. At tt and ss every cell_rise and cell_fall table is faster than the kit's at its median, by 10 to 26% (design review, F5). The ff library holds both cells; its run took 8,295 transients, 3,301 CPU seconds and 594 s of wall time on 6 workers, and its unseen-point check at b9b2d0b 19,977 transients and 6,734 CPU seconds, with no miss and no failure, after the CLK minimum pulse width of sdlclkp_2, 2.797 ps off at one point (`reports/unseen_sky130A_ff_n40C_1v95_before_leave_out.md`), was left out by the configuration's `leave_out` and listed on `signoff/pending`. The step study was run at ss and ff as at tt (`reports/convergence_sky130_ss.md`, `reports/convergence_sky130_ff.md`); the corners that move by 0.05 ps or more stand on `signoff/pending`. In `signoff run signoff/sky130.toml` on the libraries of bench source 4798177a525b, whose entries these hold unchanged, the delays and slews are 14.6% (tt), 23.3% (ss) and 12.7% (ff) from the kit's tables at the median, against the 25% for plain netlists, and every arc that signoff simulates agrees with its own ngspice run. sedfxtp_4 has no library yet. Its cell file, bench, `ff` and `test_cell` groups are built, and one table of every kind at tt (`configs/budget/sky130A_tt_025C_1v80_sedfxtp_4.toml`) was read by OpenSTA and Yosys and passed signoff's logic and arc checks, but a whole corner with its unseen check comes to about 27.5 hours of single-thread deck time, counted from the run and the unseen check of that sample with the loading clock cycle of every search trial, measured at 058ed56 with 2 workers beside a make libs on the other 6 cores, and to 18.0 hours measured again at 8479012 with 6 workers (`reports/budget.md`, section 3), so a whole corner stays out of CI's sample. That unseen check missed the 2 ps bound at 19 points of the DE setup table, whose two states cross inside its last interval, by up to 5.49 ps, and the table stands on `signoff/pending`. Its CLK to Q and pin capacitances alone were built at each corner (`configs/reference/`) for signoff's reference check, which put its delays and slews 16.8% (tt), 33.0% (ss) and 8.3% (ff) from the kit's tables at the median, so the flop is left out of the ss configuration like dlxtn_1 and stands on `signoff/pending` with its 33.0% (design review, H2). Every row, cell, arc, corner and fault of the specification that is not built yet stands on `signoff/pending`, which CI prints.

The diff step adds `vodrift diff`, its tolerances and the two faults that need no variability. The spread of repeated runs of the typical corner (`reports/tolerances_sky130.md`: the typical library, four runs of the CI sample at four bench sources with 2 and 6 workers, and the latch fault's build) was zero in every one of 4,505 entries, so the plan's tolerances stand. The CI sample at `chgtol` 1e-14, the ngspice default, against the kit adapter's 1e-18 moved 12 constraint and pulse-width entries of sdlclkp_2 by 1.25 to 1.5 ps at CLK slews of 0.2 ns and more, past the 1 ps tolerance, and took 383 CPU seconds against 1,431 (`reports/regression_sky130A_tt_025C_1v80_sample_chgtol_1e-14.md`). At `reltol` 1e-3 against 1e-4 no entry moved past its tolerance, the largest shifts being 0.5 ps on a constraint and 0.21 ps on a slew, for 837 CPU seconds (`reports/regression_sky130A_tt_025C_1v80_sample_reltol_1e-3.md`). In signoff's faults check both faults are caught: the doubled X2 moves the latch's rising-D setup at 0.316 by 0.316 ns by +5.25 ps and its D to Q cell_rise at 0.01 ns and 0.5 fF by +3.46 ps, with the netlist of dlxtn_1 named as a cause, and the swapped GATE setup and hold move every GATE constraint entry of sdlclkp_2 by tens to hundreds of ps, with the writer source named as the cause.

The per-cell step builds every library from one block per cell. `make libs` at 532ac69 built the tt, ss and ff libraries and the CI sample again from blocks, with no deck read back. The tt and ff libraries hold every entry of the libraries they replace, byte for byte below the file comment. At ss, 4 entries of sdlclkp_2 moved by 0.25 ps, one search step, and the code of 74f896e gives the same 4 values (design review, section 11, P7). The tt run took 6,981 transients in 26 decks, 1,665 CPU seconds and 314 s of wall time on 6 workers, and the unseen checks of its two cells (`reports/unseen/sky130A_tt_025C_1v80/`) 14,225 transients and 3,187 CPU seconds. The ss run took 4,587 transients and 1,136 CPU seconds, and its unseen check 9,728 transients and 2,353 CPU seconds. The ff run took 7,011 transients and 1,594 CPU seconds, and its unseen checks 13,852 transients and 2,865 CPU seconds. No unseen point missed its bound or failed. The CI sample gained the CLK to Q table of sedfxtp_4 and the slowest 3 by 3 slews (rows and columns 8 to 10) of its DE setup: 4 decks with 259 transients and 317 s of deck time, and an unseen check of 615 points in 486 transients and 703 s of deck time, whose worst DE setup point was 0.655 ps from the direct search. The cost sample's unseen check, run again at 8479012, missed again at 19 points of the whole DE setup table (design review, B4), the worst by the same +5.492 ps, and none of them lies in this block of CLK and DE slews from 1.0 to 1.5 ns, so CI's check of the block does not reach the kink. Run again on a clean clone of af35374 under strace, `make libs` kept every block and merged each library again, and it started ngspice 4 times, each as `ngspice -v` to read its version once per configuration, and ran no deck.

The conditional DE step writes the DE setup and hold of sedfxtp_4 as one arc per state of D (section 4). `make libs` at c5fd153 built the flop's block of the CI sample again, 4 decks with 259 transients, and kept every other block of the four configurations, so the tt, ss and ff libraries are unchanged. In the sample library the block of the former DE table is now the `D&!SCE` arc, with the same values, and the `!D&!SCE` arc is added beside it. Its unseen check took 642 points in 486 transients, and the worst DE points were -0.655 ps (`D&!SCE`) and +0.399 ps (`!D&!SCE`) from the direct search. The cost sample's whole DE tables, run and checked at 3f9e9ec, passed as well, so the DE row is off `signoff/pending`.

## 6. Layout

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `vodrift/` | the Python package |
| `templates/` | SPICE deck templates |
| `cells/KIT/` | one TOML file per cell with its pins, grids and arcs |
| `configs/` | one TOML file per configuration, built by `make libs` |
| `configs/speed/` | the CI sample under the step 1 search settings, built by `make speed` only |
| `configs/budget/` | a sample of one cell, run on its own to measure its cost |
| `configs/reference/` | the scan flop's CLK to Q and pin capacitances at each corner, run on their own for signoff's reference check |
| `configs/regression/` | the CI sample at another option set, built by `make regression` |
| `configs/faults/` | the tables that a fault build remakes |
| `lib/KIT/` | committed libraries, generated, each naming its generator and run, with each run's record in `CONFIG.run/` |
| `reports/` | short committed reports, each naming the run that made it |
| `signoff/` | sign-off configuration, locked limits and `pending` |
| `tests/` | tests, `tests/cases/` for own inputs, `tests/faults/` for the planted patches |
| `doc/` | design review table |
| `shared/` | the reference documents and their index |
