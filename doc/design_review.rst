=============
Design review
=============

Vodrift characterises the clock-gate, latch and scan cells of sky130_fd_sc_hd,
sg13g2_stdcell and ASAP7 in ngspice and writes one Liberty file per
configuration. This document is the project's record of the faults found in
its plan before design work began, with the fix for each and the test or run
that covers it.

1. Findings
===========

The findings are listed in the following table. R1 to R12 come from the first
review of the plan and S1 to S4 from the second. A number in parentheses after
a fix is the section of the Vodrift architecture that it concerns. A row marked
"not built yet" stands on ``signoff/pending`` until the named step lands.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 34 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Monte Carlo of sg13g2_slgcp_1 at ``mos_ss``. Mismatch written as
       ``delvto`` and ``factuo`` on an sg13_lv_nmos instance line, or as
       ``swx_vth`` or ``delvto`` on a sky130 nfet_01v8 line, is ignored by
       ngspice without a warning. Every sample is identical, every sigma is
       0, and a sensitivity estimate of 0 passes inside an interval of
       [0, 0]. A dropped square root goes unseen.
     - High
     - The draw is applied with ``alter @m.INSTANCE[delvto]`` on the model
       instance inside the kit subcircuit, added to the value set by the kit.
       A unit test applies a 3-sigma draw to one NMOS and one PMOS and
       compares the drain current change with gm times the shift in size and
       sign. A sigma of zero is a failure. (3.5)
     - Not built yet, on signoff/pending (variability stage).
   * - R2
     - sky130 nfet_01v8 at 0.42 by 0.15 um under the kit's ``tt_mm`` gives a
       threshold sigma of 52 to 59 mV, against 13.4 mV from A/sqrt(WL) with
       ``sw_mm_vth0`` = 3.356 mV um. The kit scales the term by 4.15 at that
       size. The Pelgrom ratio between 0.42 by 0.15 and 1.68 by 0.6 um comes
       out at 10.9 to 14.4 instead of 4.
     - High
     - sigma = g * A / sqrt(W * L * m), with g read back from ngspice at the
       device's own size. The ratio-4 check runs at 2 by 2 and 8 by 8 um,
       where g is within 2% of 1. At the cells' device sizes the bench's sigma
       is compared with the kit's own Monte Carlo, and the departure from
       Pelgrom scaling is reported as measured. (3.5)
     - Not built yet, on signoff/pending (variability stage).
   * - R3
     - The sky130 special_nfet_01v8 (X11 and X16 of dlxtn_1, X5 and X12 of
       sdlclkp_2, four devices of sedfxtp_4) has no ``sw_mm_vth0`` constant.
       Its mismatch is held in ``vth0_slope``, ``toxe_slope`` and
       ``voff_slope``.
     - High
     - The constant is read per model. The ``vth0`` term is applied, and the
       ``toxe`` and ``voff`` terms are listed as not applied. (3.5)
     - Not built yet, on signoff/pending (variability stage).
   * - R4
     - Every sg13g2 configuration stops at the kit stage. None of the six
       sg13g2_stdcell Liberty files carries a ``voltage_map``, a ``pg_pin``
       or a driver waveform, and the plan stopped on any missing header
       value.
     - High
     - pg pins are taken from the kit's LEF (VDD USE POWER, VSS USE GROUND),
       their voltages from the configuration, and the input edge is a ramp.
       Only a missing threshold, derate or unit stops a run. The manifest
       records the source of every header value. (3.1)
     - Not built yet, on signoff/pending (sg13g2 adapter). The stop on a
       missing threshold is covered by the sky130 adapter's header test,
       tests/test_kit_sky130.py.
   * - R5
     - sedfxtp_4 at tt. 16 constraint tables of 25 points at 17 trials per
       point (0.1 ps resolution) make 6,800 transients. That is 17 minutes on
       2 cores at a 10 ps step and 170 minutes at 1 ps, against a 3-minute
       budget line. A setup found at a 10 ps step is also 0.45 ps off its
       1 ps value.
     - High
     - The resolution is 0.25 ps, and every point after the first starts
       from plus and minus 32 ps around its nearest solved neighbour. The
       largest step is fixed per kit from a convergence run, and budgets are
       counted in transients at measured cost. The 3 by 3 constraint grid
       that this review first proposed missed the unseen-point bound, and
       the grids are 11 by 11 (T3). (3.2, 3.3, 3.4, 7)
     - tests/test_constraint_search.py (bisection limits),
       reports/convergence_sky130.md (step run) and reports/budget.md.
   * - R6
     - Monte Carlo of sdlclkp_2 with 50 samples. One deck per sample reads
       the sky130 models (6.6 to 9.1 s) 50 times over, and the plan's two
       lines (model read at most 10% of a deck, 6 minutes on 2 cores) cannot
       both hold.
     - High
     - One ngspice process runs the samples in turn with ``alter``, and each
       sample completes all its measurements before the next is applied. CI
       runs Monte Carlo on sg13g2_dlhq_1, whose models read in 0.2 s, at one
       point per arc. (3.5, 7)
     - Not built yet, on signoff/pending (variability stage).
   * - R7
     - The whole CI on the plan's own figures. 40 minutes of listed items,
       11.5 minutes of unseen points and 9 minutes of fault builds add up to
       60.5 minutes before timed paths, OpenSTA, Yosys and sensitivity are
       counted.
     - High
     - CI rebuilds a fixed sample of tables rather than whole libraries (T2),
       a fault build remakes only what its patch touches, and every CI stage
       is measured. Today the sample holds tables of the two sky130 cells
       alone. The only bound on the total is the specification's 60 minutes.
       (6, 7)
     - reports/budget.md and the CI run time.
   * - R8
     - The planted latch fault. Doubling L of X11, a special_nfet, stops
       ngspice with "could not find a valid modelname", which is a simulator
       error and not a caught arc. Doubling X2 alone moves D to Q by 1.4 to
       2.2% and the closing setup by 3.5%, which a diff tolerance equal to
       the accuracy bound misses.
     - High
     - The patch doubles X2 alone. Diff tolerances are set from the measured
       spread of repeated runs, with defaults of the larger of 0.5 ps and 0.5%
       for delays and 1 ps for constraints. (4.2, 6)
     - Not built yet, on signoff/pending (diff and faults step).
   * - R9
     - ``vodrift diff`` of dlxtn_1 at tt 25 C against tt 100 C. Each
       configuration took its grid from the kit's tables of its own corner
       (Q load up to 0.162 pF against 0.171 pF). 42 of 49 entries per table
       matched nothing or were compared at different loads, with temperature
       given as the cause.
     - Medium
     - Grids are fixed per cell and kit in the cell file and shared by every
       configuration. A point held by one run alone is compared with the
       other run's table interpolated at that point. (1.3, 3.3, 4.2)
     - Not built yet, on signoff/pending (diff and faults step). The fixed
       grids are in cells/sky130A/\*.toml and tested by tests/test_config.py.
   * - R10
     - The GATE setup of sdlclkp_2. The plan wrote the worse of the enabling
       and disabling searches into both tables. The kit's first row reads
       0.119 ns enabling and 0.175 ns disabling, and 0.175 ns on the enabling
       edge fails the signoff check that the cell is disturbed 30% short of
       the written setup.
     - Medium
     - ``rise_constraint`` holds the enabling search and ``fall_constraint``
       the disabling one. The worst is taken only across the side states
       that one table covers. A delay without a ``when`` is simulated in
       every side state that lets its output follow, and each entry holds the
       slowest (V3). No constraint table of these two cells covers more than
       one state, so no worst over states is taken for a constraint yet.
       (1.2)
     - tests/test_assemble.py (enabling and disabling searches kept apart,
       slowest state in every order) and the signoff arcs check.
   * - R11
     - The sensitivity estimate of a 48-device cell needs 97 runs of the
       Monte Carlo point, more than the 50 samples it is checked against, and
       had no budget. With 50 samples the interval on sigma is 0.835 to 1.246
       times the sample value, and a 15% error is caught only 41% of the
       time.
     - Medium
     - One-sided differences are taken at the Monte Carlo point only, with
       their own budget line. Each sample is also predicted from its kept
       draws, and the correlation of prediction and simulation is reported.
       The interval test stays as specified. (3.5, 7)
     - Not built yet, on signoff/pending (variability stage).
   * - R12
     - Setup at sky130 ss_n40C_1v28 reaches 5.37 ns. The plan's bound of
       2 ps or 5% would pass a 268 ps error there, while the specification
       asks for an absolute bound per class.
     - Low
     - The bound on setup and hold is 2 ps absolute. (5)
     - ``vodrift check unseen`` (2 ps absolute for constraints) and
       tests/test_unseen.py.
   * - S1
     - A constraint search that accepts any output arriving within the
       observation window lets a latch pass at its closing-edge setup while
       nearly metastable, with Q much later than the D-to-Q table gives. A
       clock gate passes a late, narrowed GCLK pulse or a glitch of 49% of
       the swing.
     - High
     - A trial passes only when the output delay stays within 10% of its
       relaxed value, which is the kits' own ``violation_delay_degrade_pct``
       of 10. An output that should stand must move by less than 10% of the
       supply. (3.4)
     - tests/test_second_simulation.py (a hand-written deck at the written
       closing-edge setup, hold and pulse width of dlxtn_1, 2 ps either
       side) and ``vodrift check unseen``.
   * - S2
     - A fault build that remakes one arc and diffs it against the whole
       committed results reports every other arc as missing. The fault then
       counts as caught with nothing detected. Its 10 Monte Carlo samples are
       also outside the range of 50 to 200.
     - High
     - The same subset is built unpatched and patched, with the same seed and
       at least 50 samples. The diff is limited to that subset, and the
       unpatched build must diff clean. (6)
     - Not built yet, on signoff/pending (faults step).
   * - S3
     - The CI budget counted 7 rounds per search. A 64 ps bracket needs 8
       halvings to reach 0.25 ps, which with the two bracket ends makes 10
       trials per search. Monte Carlo of four searches over 50 samples is
       then 2000 trials.
     - High
     - Budgets are recounted at 10 or more trials per search, simulation
       windows are kept short around the active edge, and Monte Carlo in CI
       is limited to a fixed set of arcs. (3.4, 7)
     - reports/budget.md, counted from the measured transients of each
       search (11 per seeded point: the relaxed trial, both bracket ends and
       8 halvings, checked by tests/test_constraint_search.py).
   * - S4
     - The planned timed design of each kit needs cells that its library
       lacks. ASAP7 has only the clock gate, SG13G2 has no scan flop, and no
       library has an inverter or a NAND. Yosys cannot map the design and
       the timed-path gate cannot run.
     - Medium
     - Support cells are to be added to ``cells/`` and characterised like
       the others. (4.3)
     - Not built yet, on signoff/pending.


2. Review of the amended plan
=============================

The first step changed the plan's pass rule, grids, step, pulse-width search
and CI sample. The amended plan was then reviewed again from the specification
and the plan alone, with short ngspice runs made for the review. The findings
are listed in the following table, most severe first.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 34 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - The amended text timed every latch trial from the data edge. In a
       pulse-width trial of dlxtn_1, Q can only move after GATE_N opens the
       latch, so at 0.5 ns slews Q rose 401.4 ps after D against a limit of
       296.2 ps, and no pulse width could ever pass.
     - High
     - Pulse trials are timed from the pulse's opening edge for a latch and
       from its closing edge for a clock gate, against the relaxed delay of
       the same search with a wide pulse. Both data directions are searched
       and the wider width is written.
     - tests/test_second_simulation.py (pulse width 2 ps either side) and
       tests/test_constraint_search.py (the wider direction is kept).
   * - T2
     - The whole typical library and its unseen points took about 4,000 s of
       CPU at 6 by 6, or 33 minutes on 2 cores, against 18 minutes for all
       three sample cells in the plan's budget.
     - High
     - CI rebuilds a fixed sample of tables of both cells
       (configs/sky130A_tt_025C_1v80_sample.toml) and checks their unseen
       points. The whole library is built and checked by ``make libs`` and
       committed, and a test holds the sample tables equal to it.
     - reports/budget.md and tests/test_sample_library.py.
   * - T3
     - At 6 by 6 the GATE hold of sdlclkp_2 with the data falling misses at
       unseen points by 2.76 ps crossed and by 4.39 ps on the 0.5 ns grid
       line.
     - High
     - Constraint grids are 11 by 11 (each interval of the 6 by 6 grid is
       halved geometrically), the same for every configuration of the kit.
     - reports/unseen/sky130A_tt_025C_1v80/.
   * - T4
     - Unseen points taken only crossed between grid lines never test a
       point on a grid line, where bilinear lookup is linear in one axis and
       the two axes' errors cannot cancel.
     - Medium
     - The unseen set of a 2-D table is every pair of grid and unseen values
       on both axes but the grid points themselves.
     - tests/test_unseen.py (grid-line points) and the unseen reports.
   * - T5
     - A 2 ps largest step moves the GATE hold of sdlclkp_2 at 0.01 ns slews
       by 0.29 ps from its 0.25 ps value, six times the plan's rule of
       0.05 ps. A 1 ps step still moves it by 0.06 ps, and the three searches
       of the convergence run take 37.3 s of CPU there against 29.1 s at
       2 ps, model reads included.
     - Medium
     - None affordable. The step stays at 2 ps and the unmet rule stands on
       signoff/pending. The shift is common to the library and to the direct
       runs that check it, because both use the same step.
     - reports/convergence_sky130.md.
   * - T6
     - A clock-gate pulse-width trial with GATE going from 1 to 0 fails from
       the start under a rule that GCLK stands low over the whole trial,
       because GCLK pulses once when CLK first closes the latch on 1.
     - Low
     - GCLK is judged to stand low from the pulse's closing edge on.
     - tests/test_constraint_search.py and the unseen check of the pulse
       tables.

3. Cases found in the first runs
================================

The following cases were found by the unseen-point check of the typical
library, not by a review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 34 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - U1
     - The GATE_N minimum pulse width of dlxtn_1 is the wider of the widths
       for rising and falling data, and the two cross near a GATE_N slew of
       0.17 ns. Linear lookup across the crossing is 2.191 ps off at
       0.1722 ns on the 21-point pulse grid, against a bound of 2 ps.
     - Medium
     - A point at 0.1722 ns is added to the pulse grid of dlxtn_1, halving
       the interval that holds the crossing. The table is written again and
       its leave-out is removed.
     - reports/unseen_sky130A_tt_025C_1v80_before_leave_out.md (the check
       that found it), reports/unseen/sky130A_tt_025C_1v80/ (the check
       after the fix) and tests/test_second_simulation.py.
   * - U2
     - A GATE_N to Q transient of dlxtn_1 at a 1.269 ns slew stopped at
       18.31 ns on a collapsed time step at a corner of the GATE_N source,
       and again with every corner moved 0.37 ps later.
     - Low
     - A delay or search transient that stops early is repeated once at half
       the largest step, which clears this case. A second stop fails the
       point.
     - tests/test_spice.py (the repeat and the failure after it) and
       reports/unseen/sky130A_tt_025C_1v80/, where the point passes.

   * - U3
     - A cell file with ``constraint_load = true``, ``nan`` or ``inf`` was
       accepted, because the check tested the type and the sign only and
       TOML takes all three as values.
     - Low
     - The load must be a finite positive number that is not a boolean.
     - tests/test_config.py.
   * - U4
     - One relaxed trial shared by the points of a table with the same
       reference slew moved the GATE and SCE setup_rising rise_constraint of
       sdlclkp_2 at 1.5 by 1.5 ns by 0.26 to 0.28 ps. The relaxed delay of
       that point with its own data slew is 237.548 ps and with the 0.01 ns
       data slew 237.492 ps, because the relaxed edges lie further apart with
       a slow data edge, and at a slow clock the pass boundary moves about
       five times as far as the relaxed delay.
     - Medium
     - Every point runs its own relaxed trial, as in step 1.
     - The step runs of the search change (corner values of
       ``GATE_setup_rise`` and ``SCE_setup_rise`` against a 0.25 ps step),
       and reports/convergence_sky130.md.
   * - U5
     - A search deck of one point declared its solved-value vector with one
       element, which ngspice holds as a scalar. Storing the value printed
       ``Error: indexing a scalar`` and the deck went on.
     - Low
     - The vectors hold at least two elements. Every ``Error`` or
       ``Warning from checkvalid`` line of a log, other than a measure that
       found no crossing, now fails the deck's points (W4).
     - tests/test_constraint_search.py.

4. Review of step 1
===================

The first step was reviewed after it landed. CI was run on a clean clone,
the code and tests were read, a small latch-based, clock-gated design was
timed in OpenSTA with the written library, and the library was compared with
an independent bench at points that are neither index values nor the unseen
check's points. The cases shown are listed in the following table with their
repairs. V1 to V6 follow the numbering of the review, and V7 to V14 are its
further cases.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 34 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - The search and pulse decks loaded the output with the template's
       1 fF, not the cell file's ``constraint_load`` of 1.7 fF. The GATE
       setup_rising rise_constraint of sdlclkp_2 at 1.5 by 1.5 ns moved from
       272.217 ps to 267.822 ps with the load applied, and the independent
       bench put the table 2.0 to 3.7 ps below the library on the CLK slew
       rows of 1.0, 1.225 and 1.5 ns. The unseen gate used the same deck.
     - High
     - Every deck declares each output capacitor at ``constraint_load``, and
       every search, pulse and capacitance point sets it again. The library
       was rebuilt.
     - tests/test_benches.py (rendered decks), tests/test_second_simulation.py
       (GATE setup 2 ps either side at CLK slews of 1.0 and 1.5 ns).
   * - V2
     - The CLK min_pulse_width of sdlclkp_2 at 1.5 ns was written as
       1.803 ns. With the enable falling, the stand judge opened at the start
       of the closing ramp, while GCLK was still falling from the opening
       edge, so the width was set by the judge's window.
     - High
     - GCLK is judged from the midpoint of the closing edge. The rule is
       stated in the README's method.
     - tests/test_benches.py (rendered judge), tests/test_second_simulation.py
       (the cell works at the written width at 1.5 ns and is disturbed 30%
       short of it, in both enable directions).
   * - V3
     - CLK to GCLK was simulated only at GATE=1, SCE=0, while the arc has no
       ``when`` and signoff asks for the slowest state it allows.
     - Medium
     - The three states in which GCLK follows CLK are simulated and each
       table entry holds the slowest. The unseen check does the same.
     - tests/test_assemble.py (unequal states in three orders, a failed or
       missing state), tests/test_benches.py (states against the statetable).
   * - V4
     - Search and pulse edges were placed at 50% of the supply, the judges
       crossed at 50%, and falling edges were ramped with the rise slew
       thresholds.
     - Medium
     - Each edge takes the input, output and slew thresholds of its own
       direction from the header. Offsets and widths run between input
       threshold crossings.
     - tests/test_benches.py, on the made-up header
       tests/cases/skewed_thresholds.lib (edges simulated in ngspice).
   * - V5
     - The bench source hash left out vodrift/measure/run.py and
       vodrift/liberty/writer.py, the committed library named a source that
       no report named, and nine lines were removed from it after generation.
     - Medium
     - The hash covers every file that shapes a deck, a value or the written
       text. ``make libs`` writes lib/ and the unseen reports, and every
       library carries a SHA-256 stamp of its own text.
     - tests/test_provenance.py.
   * - V6
     - The whole typical library of two cells costs 2.5 CPU-hours per cell
       and corner.
     - High
     - Not repaired in this step. A cheaper search with unchanged grids,
       resolution and gates is the next step of the plan.
     - The constraint cost work that follows this review.
   * - V7
     - No test rendered a judge, and the pulse-width second simulation always
       took its expected-failure path because its table was left out.
     - Medium
     - Every judge kind is rendered for both data edges, and the clock-gate
       pulse width is simulated at the slowest CLK slew in a deck that the
       test writes apart from the bench's templates. The dlxtn_1
       pulse width is in the library again (U1) and is checked there.
     - tests/test_benches.py, tests/test_second_simulation.py.
   * - V8
     - A ``wider`` argument in the unseen check could double any bound, and
       nothing in the product set it.
     - Low
     - Removed. A bound comes from the specification's limits alone.
     - tests/test_unseen.py.
   * - V9
     - Module-wide skips when ngspice was missing also hid pure-Python tests.
     - Medium
     - The skips are gone, so a missing ngspice fails, and the pure tests sit
       in their own modules.
     - tests/test_assemble.py, tests/test_spice_parse.py.
   * - V10
     - Limits and picks had no case (vdd and options at zero, a duplicate
       cell, -40 C, ``constraint_load``, the nearest shipped Liberty). The
       leave-out test passed with a wrong figure or a missing report, and an
       RC test expected 1.01e-13 F from a 1e-13 F deck.
     - Medium
     - Cases were added at and just past each limit, in both orders for each
       pick. The leave-out test reads the figure from the named report, and
       the RC test computes the delay of a ramp into 100 fF.
     - tests/test_config.py, tests/test_kit_sky130.py, tests/test_spice.py.
   * - V11
     - R5, R7, signoff/pending and reports/budget.md contradicted the code or
       held plan figures that nothing judged.
     - Low
     - Corrected. The budget report holds measured figures and the
       specification's 60-minute limit only.
     - This table, signoff/pending and reports/budget.md.
   * - V12
     - OpenSTA 3.1.0, given the kit's full library and a written one, links
       each cell from the first and takes its timing from the last, without
       a warning.
     - Medium
     - The README says that a written library replaces the kit's for its
       cells and is never read beside it.
     - README, section 2.
   * - V13
     - Single-line changes survived the tests: the unseen verdict at the
       bound, the convergence and budget verdicts, the falling trigger of
       cell_rise, the edge order of the latch delay bench, the header cut
       and a broken write in ``prepare``.
     - Medium
     - Each has a case at the bound or a rendered check. All six, and ten
       further changes to the repaired code, were applied to a copy and
       failed the tests.
     - tests/test_unseen.py, tests/test_convergence.py, tests/test_budget.py,
       tests/test_benches.py, tests/test_kit_sky130.py, tests/test_prepare.py.
   * - V14
     - The deck renderer sat above the measurement stage that called it.
     - Low
     - It is vodrift/measure/decks.py.
     - The package layout.

No requirement of the specification was eased by any of these fixes.

5. Review of the search amendment
=================================

The cheaper constraint search and the new step control changed sections 3.2
and 3.4 of the plan. The amended plan was reviewed by a reviewer given only the
specification and the amended text, who read both, made short ngspice runs of
the relaxed delays and of one sedfxtp_4 setup, and did not run the amended
search itself. The findings are listed in the following table, most severe
first.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 34 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - A first-row point of sdlclkp_2 GATE setup, predicted by a straight
       line that misses by 9 to 13 ps, fails when six doublings cannot reach
       it, and the rest of the row then falls back to the previous point
       alone, which misses by more and fails in turn, leaving the table
       incomplete.
     - High
     - Six doublings of a 0.25 ps bracket carry each end 31.5 ps out, not
       8 ps, so the measured line errors are reached. The case is closed
       anyway: a straight-line prediction starts from plus and minus 2 ps
       (reach 506 ps), the half-width that needed the fewest trials over the
       measured line errors, and the previous point alone is no longer a
       prediction (it missed by up to 74 ps), so such a point and any point
       next to a failed one start from the wide bracket.
     - tests/test_prediction.py (doubling just inside and just past six,
       the order of the predictions, the second point of a row, a failed
       neighbour) and the full run of ``make libs``.
   * - W2
     - An unseen point that a swapped GATE setup and hold puts 49 to 552 ps
       from the library value never closes, and if it were left out the
       worst of the remaining points would pass.
     - High
     - None needed. A point without a direct value counts as a failure, and
       any failure fails the gate, so such a library fails the check with
       every point listed.
     - tests/test_unseen.py (``test_unsimulated_point_fails``,
       ``test_only_failures``).
   * - W3
     - The plan's CI sample of three cells on three kits cannot be built
       within 60 minutes on 2 cores at the measured sky130 cost, even at a
       fourfold saving.
     - High
     - The CI sample holds sky130 tables only, one of every kind of both
       cells, and its cost is measured by ``.ci/run`` on 2 cores and recounted
       in reports/budget.md, which fails above 60 minutes. The sg13g2 and
       ASAP7 samples are not built, and their lines are measured when they
       are.
     - reports/budget.md and tests/test_budget.py.
   * - W4
     - The search runs in the ngspice control language, where a bad
       expression prints an error, leaves the variable as it was and exits 0,
       so a search can close on a plausible wrong value.
     - High
     - Every ``Error`` or ``Warning from checkvalid`` line of a log, other
       than a measure that found no crossing, fails every point of the deck.
       The check found a real case at once (U5). The search logic is tested on
       decks with a resistor and a known pass boundary, without the kit.
       A deck is not restarted after a crash. Its points fail and are listed.
     - tests/test_constraint_search.py and tests/test_prediction.py.
   * - W5
     - The fourfold saving is out of reach. Unseen points take most of the
       CPU, a miss costs a new end and a halving per doubling, not one
       doubling, and a transient under the new step control costs more than
       one at a 2 ps step.
     - Medium
     - The wording is corrected. The saving is measured side by side in
       reports/speed_sky130.md, and the ratio that misses the target stands
       on signoff/pending as ``vodrift:speed:sky130`` with its figure.
     - reports/speed_sky130.md and tests/test_speed.py.
   * - W6
     - Monte Carlo samples seeded from the nominal value with a small
       bracket, or sharing the nominal relaxed trial, fail once a sample moves
       far, so the square-root fault shows as a missing arc and a sigma is
       taken over fewer samples.
     - Medium
     - The relaxed trial is never shared (U4). Monte Carlo is not built. Its
       row on signoff/pending carries the rule that every sample runs its own
       relaxed trial from a bracket that reaches it, and that a failed sample
       fails the arc's sigma.
     - signoff/pending.
   * - W7
     - The step study covered 48 constraint corners of the typical corner,
       5 of which missed the 0.05 ps rule, and no delay table, scan flop,
       other process corner or configuration with other options.
     - Medium
     - ``vodrift convergence`` now runs every corner of every constraint,
       pulse-width and delay table of both cells. Each corner that misses
       stands on signoff/pending by name with its figure, and the rule is
       kept at 0.05 ps. A run whose simulator options differ from the
       studied ones carries a flag in its manifest and library. The scan flop
       and the ss and ff corners are studied when they are built.
     - reports/convergence_sky130.md, tests/test_convergence.py and
       tests/test_prepare.py.
   * - W8
     - The step control and the search settings live outside the
       configuration, so a diff could not name them as a cause.
     - Low
     - The manifest holds the simulator options of each kind of deck and the
       search settings.
     - tests/test_prepare.py.
   * - W9
     - A bracket centred on its prediction puts the written value on a grid
       that moves with the prediction, so the same circuit can give values
       0.25 ps apart.
     - Low
     - Bracket ends are placed on the 0.25 ps grid and the wide bracket spans
       2^14 resolutions, so a value depends on the pass boundary only.
     - tests/test_prediction.py
       (``test_values_sit_on_the_resolution_grid_whatever_the_prediction``).

No requirement of the specification was eased by any of these fixes.

6. Cases found in the scan flop step
====================================

The following cases were found while the scan flop and the ss and ff corners
were built, by the runs and the sign-off named in each row, not by a review
of the plan. The plan's text was not changed by this step, so no new review
of it was made.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 34 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - The slave latch of sedfxtp_4 has two stable states with the clock
       low, so the operating point at the start of a transient picks one of
       them, and a search that needs Q to start at the old data value can
       see no edge at all.
     - High
     - The cell file names the two slave nodes in ``ff.state_nodes`` and
       every deck sets them by ``.ic`` to the value that the flop holds
       before the edge, worked out from ``next_state`` and the side state. A
       deck holds one such value; a job of two is refused. The second
       simulation loads its flop with a clock edge instead.
     - tests/test_flop_bench.py and tests/test_scan_second_simulation.py.
   * - F2
     - DE changes the captured value only where D differs from the stored
       value, and SCE only where SCD differs from what DE selects. A single
       side state per table, as the step 1 constraints had, covers one
       output direction of the two.
     - High
     - Constraint arcs take several side states, each searched in its own
       deck, and the table holds the largest value of the states it covers
       entry by entry. A table any of whose states failed is left out. A
       state under which the edge cannot change the captured value is an
       error.
     - tests/test_flop_bench.py.
   * - F3
     - The two SCE arcs of sedfxtp_4 (``when`` DE and ``!DE``) were keyed by
       pin and timing type only, so the second overwrote the first.
     - Medium
     - Constraint groups are keyed by their ``when`` as well, and the unseen
       check finds each row's arc by its ``when``.
     - tests/test_flop_bench.py.
   * - F4
     - The unseen check starts a constraint search from the library value,
       which for a table over several states is the worst state's; a state
       tens of ps below it needs doublings and can fail after six.
     - Medium
     - Each state starts from its own table, which the run keeps in
       ``results.json``; without one it starts from the library value, and a
       point that does not close still fails the check.
     - tests/test_flop_bench.py. No whole unseen check of sedfxtp_4 has been
       run.
   * - F5
     - Built by make libs at bench source 4798177a525b, the ss library of
       sdlclkp_2 and dlxtn_1 was 28.5% from the kit's ss_100C_1v60 tables at
       the median of its 588 delay and slew entries, against the 25% for
       plain netlists: dlxtn_1 31.5% over its 392 entries and sdlclkp_2
       23.3% over its 196. signoff's own simulation agreed with all of its
       arcs and its unseen check had no miss. The kit's SPICE netlists carry
       no wiring capacitance, and the library is faster than the kit's
       tables in every cell_rise and cell_fall table: by 10 to 23% at the
       median of each table at tt, where the median of all delay and slew
       entries is 14.6%, and by 23 to 39% at ss. The ff library is 12.7%
       from the kit's tables.
     - High
     - dlxtn_1 is left out of the ss configuration, which is built again
       with sdlclkp_2 alone, and stands on signoff/pending with its 31.5%.
       Characterising an extracted netlist of the kit's layout, judged
       against the 10% for extracted netlists, is not built.
     - signoff run of the three libraries, reports/unseen/sky130A_ss_100C_1v60/.
   * - F6
     - One table of every kind of sedfxtp_4 at tt took 7.4 s of deck time
       per search point, 4.85 transients of 1.52 s each, with 2 workers while
       other runs used the rest of the 8 cores, against 2.5 s for sdlclkp_2
       in the typical library's run, so a whole corner with its unseen check
       comes to about 33 hours of single-thread deck time.
     - High
     - The cell stays out of CI's sample, as the plan's budget allows, and
       no library of it is written in this step; it stands on
       signoff/pending at each corner with that cost.
     - reports/budget.md, section 3.
   * - F7
     - The ss unseen check was first run from a working tree that had been
       edited after the ss run had started, so the library and its report
       named different bench sources.
     - Medium
     - The test that ties each committed library to its report's source
       found it. The ff and ss libraries were then built by make libs in a
       clean clone of the commit whose source made the typical library.
     - tests/test_provenance.py.
   * - F8
     - The unseen check of the ff library found the sdlclkp_2 CLK minimum
       pulse width 2.797 ps above the direct search at a CLK slew of
       0.771 ns, over the 2 ps bound, the only miss of 6,163 points. The
       table's slope changes inside the 0.707 to 0.8408 ns interval.
     - Medium
     - The table is left out of the ff library by its configuration and
       stands on signoff/pending with its error. A grid point in that
       interval, as U1 added for dlxtn_1, changes the cell file and so
       every sdlclkp_2 library, and is left for the next rebuild of them.
     - reports/unseen_sky130A_ff_n40C_1v95_before_leave_out.md (the check
       that found it) and reports/unseen/sky130A_ff_n40C_1v95/.
   * - F9
     - The step study at the other corners (W7): at ff, 5 of 56 constraint
       corners move by 0.117 to 0.164 ps from a 0.25 ps step, the GATE and
       SCE setups of sdlclkp_2 at the slowest clock and its CLK pulse width
       at the slowest slew; at ss, 5 of 36 corners of sdlclkp_2 move by
       0.054 to 0.078 ps. Every delay and slew corner is within 0.05 ps at
       both.
     - Medium
     - None in this step; each corner stands on signoff/pending with its
       figure, as the typical corner's four do. sedfxtp_4 has no study.
     - reports/convergence_sky130_ff.md and reports/convergence_sky130_ss.md.
   * - F10
     - The pin capacitance of sedfxtp_4 was measured with every other input
       low. In signoff's run of the sample library, D gave 0.919 fF against
       0.944 to 1.331 fF over the states signoff simulates, within its
       factor of 1.35 but below every one of them, because DE low cuts D off
       its stage.
     - Medium
     - Capacitance arcs take several side states; the scan flop's is measured
       in all four states of DE and SCE and each pin takes the largest. A
       pin left without a value in any state is left out.
     - tests/test_flop_bench.py. No library of the cell is written yet.

7. Review of step 2
===================

The first landing of step 2 was reviewed at d008d81. CI was run on a clean
clone with an empty HOME, an independent bench compared the three committed
libraries at points that are neither index values nor the unseen check's
points, the scan flop bench was read and tried with short ngspice runs, and
32 random single-line changes of vodrift/ were run against the tests. The
independent bench found no miss: 92 of 92 comparisons at tt, 36 of 36 at ss
and 100 of 100 at ff, with constraints within 1.35 ps. The cases shown are
listed in the following table with their repairs.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 34 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - H1
     - The flop's holds of D, SCD and SCE under DE started from the value
       that the clock edge must keep, so Q never switched, every trial was
       judged on a standing Q, and the 10% delay rule of ``hold_rising``
       never applied. Rendered with the project's own decks and only the
       stored value flipped, the point at 0.01 by 0.01 ns gave D
       rise_constraint -108.25 against -101.25 ps, D fall_constraint
       -217.75 against -200.25 ps and SCD fall_constraint -143.00 against
       -134.75 ps. The holds were 7 to 17.5 ps too small, on the unsafe side.
     - High
     - Every search starts the flop from the value opposite to the one that
       a passing trial loads, for setup and hold alike, so Q switches and its
       delay is timed. Where the searched pin chooses between an input and
       the stored value (DE, and SCE under !DE), the state names IQ, and the
       setup fall and hold rise of those arcs are judged on a standing Q
       because their passing value is that IQ. A state that names IQ where
       neither value of the searched pin depends on it is refused. No
       library of the flop had been written, so none was rebuilt.
     - tests/test_flop_bench.py (stored value and judge of all 34 searches
       of sedfxtp_4), tests/test_scan_second_simulation.py (H8).
   * - H2
     - sedfxtp_4 CLK to Q against the kit's tables. An independent deck
       gave the project's own values (cell_rise 196.3 ps and cell_fall
       431.1 ps at 0.01 ns and 0.5 fF, against the kit's 362.3 and
       526.7 ps), so the flop's median was expected near the 25% bound for
       plain netlists at tt and past it at ss.
     - Medium
     - None in the bench, because the kit's netlists carry no diffusion
       areas and no wiring capacitance (F5). Before a corner is built,
       signoff's reference check was run on the flop's CLK to Q and pin
       capacitance sample of each corner (configs/reference/, built by
       ``vodrift run`` in a clean clone of 930558a). Its delays and slews lie
       16.8% (tt), 33.0% (ss) and 8.3% (ff) from the kit's tables at the
       median of 196 entries, with cell_rise 37 to 45% faster than the kit's
       at every corner. signoff's own ngspice runs agreed with all 39 arcs
       of the three samples. The ss
       corner misses the 25%, so the flop is left out of the ss
       configuration and stands on signoff/pending with its median.
       Extracted netlists are step 8 of the build order.
     - signoff/pending (sedfxtp_4 at each corner).
   * - H3
     - The unseen check takes three quarters of a library's cost. Checking
       only the 121 points off the grid in both axes would have put the
       worst error of the sdlclkp_2 GATE setup 0.26 ps lower than the whole
       set of 363 (1.526 against 1.784 ps).
     - Medium
     - The set is kept whole. Seeding each unseen search from a natural
       cubic spline of its own state's table is the next change of the
       unseen check, not built in this repair.
     - Not built yet.
   * - H4
     - A sedfxtp_4 corner with its unseen check costs about 33 hours of
       single-thread deck time. A trial at the fastest slews takes 2,100
       accepted and 568 rejected timepoints, 76% of its time in device
       evaluation, and KLU factors more slowly than the default solver.
     - High
     - Fewer transients, not a faster simulator: spline seeds, no relaxed
       trial where the output must stand, and runs per cell that are merged
       and resumed. Not built in this repair; the flop's corners stand on
       signoff/pending.
     - signoff/pending.
   * - H5
     - Random single-line changes of vodrift/ (seeds 5150 and 5151, 16
       each, the tests alone) were killed 20 of 32 times. Four survivors
       change nothing that a run shows. The eight that do are listed in the
       next table.
     - Medium
     - Each gets a test that fails on it, shown by applying the change to a
       copy of the repository and running the tests there.
     - The next table.
   * - H6
     - Two closing notes left refactors undone (the closing edge worked out
       twice, the predictions of a table rebuilt for every point, the
       largest step computed twice for the manifest, a delay's states
       appended when the last one arrives, the constraint load written out
       in six places), because a change to a file of the bench source hash
       would leave the committed libraries naming another source than main.
     - Low
     - Done. A library names the run that made it, and main may move on.
       Every deck of every configuration and of the unseen checks rendered
       the same before and after (283 of 283), and ``assemble`` gave the
       same results on 119 synthetic cases, so no library was rebuilt.
       CI's rebuilt sample shows whether main still gives its values.
     - CI's ``[[rebuilt]]`` sample, tests/test_assemble.py.
   * - H7
     - vodrift/config.py imported the search defaults from
       vodrift/measure/benches.py, the only import that climbed from the
       ground floor.
     - Low
     - The defaults live in vodrift/config.py, which imports nothing from
       vodrift/measure.
     - tests/test_config.py.
   * - H8
     - Found while H1 was repaired, by the second simulation that it asked
       for. A plain deck that loads sedfxtp_4 by clock edges, without
       ``.ic``, failed the D and SCD holds of the repaired bench at 0.5 by
       0.5 ns: at its -352.75 and -249.50 ps, Q rose 401.9 and
       373.3 ps after the clock against a relaxed 286.0 ps, over the 10%.
       The stack nodes of the clocked inverters (a_1537_413#, a_1960_413#
       and a_729_369#) float between edges and keep the charge of the last
       ones, about 2.18 V and 0.75 V in the plain deck against the 1.80 V
       and 0.47 V of the operating point that ``.ic`` starts from. The same
       deck put the bench of d008d81 at -360.0 and -253.5 ps, failing
       likewise.
     - High
     - Every search trial of the flop loads the stored value again with a
       whole clock cycle before the edge under test (0.5 ns high, the pin
       moved to its old level 0.2 ns after the fall, 1 ns of quiet time),
       keeping ``.ic`` so that Q does not switch in that cycle. The holds
       at 0.5 by 0.5 ns became -345.00 and -243.75 ps. In the plain deck
       with the same cycle the written values pass and 1 ps less fails, and
       at 0.01 by 0.01 ns the D hold (-192.75 ps) passes down to 2 ps less
       and the SCD hold (-130.00 ps) down to 1 ps less. The hold moves with
       the quiet time (about 2 ps smaller at 5 ns than at 1.5 ns, 3 ps at
       20 ns), so the short cycle gives the larger hold. The cycle costs
       time: one row of each of D setup rise and D hold fall, at the fastest
       and the slowest CLK slew, took 1.7 to 1.8 times the deck time of the
       bench without it for the setup and 2.3 to 2.5 times for the hold,
       with the same counts of transients (one worker per row, other runs
       sharing the machine). A corner of the flop therefore costs about
       twice the 33 hours of reports/budget.md, section 3. A start with the
       clock high and the master latch set by ``.ic`` as well would save the
       rising edge and the pin's move; it is not built.
     - tests/test_flop_bench.py (the cycle of all 32 searches),
       tests/test_scan_second_simulation.py (D and SCD hold fall at 0.5 by
       0.5 ns: the written value passes, 2 ps less fails; it fails with the
       bench of d008d81 and with that of d67408d, which starts from
       ``.ic`` alone).

The eight changes of H5 and the tests that now fail on them are listed in the
following table. Each change was applied to a copy of the repository, whose
tests failed as listed, while the unchanged copy passed.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Change
     - What it hid
     - Failing test
   * - benches.py, standing-output judge: ``sentinel = 100 if level == 1``
     - A measure that finds nothing passes the trial.
     - tests/test_benches.py::test_stand_judge_whose_measure_fails_fails
   * - benches.py, flop CLK to Q: ``release = capture_1 - gap``
     - The release edge placed before the first capture.
     - tests/test_benches.py::test_flop_delay_edges_in_order
   * - checks/runner.py: ``if len(states) > 2`` (delay and constraint
       branches)
     - An unseen plan over two side states names one task for both.
     - tests/test_unseen_runner.py::test_delay_plan_over_two_states_names_each_state
       and ::test_constraint_plan_over_two_states_names_each_state
   * - checks/runner.py: pulse points keyed ``(n, 1, x, None)``
     - Unseen pulse points that the lookup cannot find again.
     - tests/test_unseen_runner.py::test_pulse_plan_numbers_its_points_and_finds_them_again
   * - checks/unseen.py: ``len(axis) <= 2``
     - A two-point axis, the smallest valid one, refused.
     - tests/test_unseen.py::test_points_two_point_index
   * - liberty/writer.py: ``factor, suffix = match.group(2), match.group(2)``
     - A ``capacitive_load_unit`` given as a string read wrongly.
     - tests/test_liberty_writer.py::test_load_unit_given_as_a_string
   * - liberty/writer.py: ``"nf": 1e-10``
     - A load unit of nF off by ten.
     - tests/test_liberty_writer.py::test_every_load_unit_prefix_has_its_own_factor
   * - kits/common.py: ``"p": 1e-12`` changed to ``1e-13``
     - Netlist sizes in p off by ten, which devices.json keeps for the
       mismatch step.
     - tests/test_kit_sky130.py::test_every_suffix_of_a_netlist_size_has_its_own_factor

The tests written for H5 found three further cases, repaired with them. A
``max`` or ``min`` measure over an empty window, or over one past the end of
the transient, gives 0 in ngspice 45, so a standing-low trial with such a
window passed without looking at the output; the standing-output judge now
fails a window that is empty or runs past the transient
(tests/test_benches.py::test_stand_judge_over_an_empty_window_or_past_the_run_fails).
In every deck the window ends 2 ps before the stop time that the transient
must reach, or the trial fails, so no written value depended on it. Netlist sizes were read with ``float()``, which took
``infinity``, ``1e999u`` and ``-0.42u`` and failed with no device name on an
empty value; they are now read as positive SPICE numbers with their scale
factor, letters after it ignored as ngspice does, and an error names the
device (tests/test_kit_sky130.py). Every device of the three sky130 cells
reads as before.

No requirement of the specification was eased by any of these fixes.

8. Review of the diff step
==========================

The diff step added the following to the plan: each written library carries
its run's manifest in its file comment, the Liberty writer has a source hash
of its own, the run record (``manifest.json``, ``header.json`` and
``results.json``) is kept and committed beside each library as
``CONFIG.run/``, a sample table can be cut to a block of its grid, and
``vodrift spread`` measures repeated runs against the tolerances. The
amendment, with the specification and the plan, was given to one reviewer who
had no part in it and who did not read the code. The reviewer worked cases
through it and ran short Python, OpenSTA and Yosys checks. The cases shown
are listed in the following table with their repairs.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 34 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - Index values keyed as exact floats: 1e-11 s in ``results.json``
       against 0.01 ns read from the library gives
       1.0000000000000001e-11, so every entry of a record against its own
       library would be held by one side only.
     - High
     - None needed. Index values are matched within a share of 1e-9, and
       the writer prints them with ten decimals (0.0230506000).
     - tests/test_record.py (each committed library against its record
       prints nothing).
   * - D2
     - A point that one run holds alone is compared with a bilinear value,
       whose own error reached 1.784 ps on the sdlclkp_2 GATE setup, against
       a tolerance of 1 ps, so a cell file that gains grid points would
       print false shifts.
     - High
     - The accuracy bound between grid points (5% or 2 ps for delays and
       slews, 2 ps for constraints and pulse widths) is added to the
       tolerance of such a point, and the line marks the interpolated value.
     - tests/test_diff.py::test_point_held_by_one_run_is_compared_with_the_other_interpolated
   * - D3
     - A record holds the tables that ``leave_out`` keeps out of its
       library, so a record against its own library prints them as missing
       as soon as the configuration leaves one out.
     - High
     - A run's left-out tables are dropped when it is read, and an arc that
       one side lacks for that reason is printed with the reason. The diff
       reads a library with the Liberty reader and never calls the writer.
       A failed arc is left out of the results whole, so no table has a
       hole.
     - tests/test_diff.py::test_left_out_table_is_dropped_from_its_run_and_named,
       tests/test_record.py (the ff record and library, which leave out
       one table).
   * - D4
     - The latch fault's build holds two dlxtn_1 tables, so against the
       whole committed library the sdlclkp_2 entries and the latch's pin
       capacitances would be printed and the clean copy would fail.
     - High
     - A sample run covers the tables of its sample alone, other cells
       included. An entry outside them is counted, not compared.
     - tests/test_diff.py::test_sample_run_leaves_out_other_cells_and_tables;
       signoff's faults check (the clean copy prints nothing).
   * - D5
     - The manifest hashes sky130.lib.spice, the cell netlist file and the
       kit's Liberty, but not the model parameter files that the corner's
       ``.lib`` section includes, so an edit of those moves entries with no
       kit file among the causes.
     - High
     - The manifest lists every file that ngspice reads for the corner, each
       with its SHA-256: the model library, every file that its corner
       section includes through nested ``.include`` and ``.lib`` statements,
       the OSDI files of the kit's spinit and ngspice's own spinit. The diff
       names an edited one as a kit file. ngspice 45 also opens the includes
       of the other sections of sky130.lib.spice (190 files for tt against
       the 119 of the tt section), but their content never reaches a tt
       deck, so they are not listed. The same list keys the finished decks
       that a resumed run reads back.
     - tests/test_prepare.py::test_edited_parameter_file_of_the_corner_is_a_diff_cause,
       tests/test_resume.py::test_walk_lists_the_named_section_and_its_includes_only
   * - D6
     - One manifest per library. A cell rebuilt alone under a newer bench
       source and merged into the library would take the causes of the
       other cells.
     - High
     - None in this step, where every library is written by one run of all
       its cells. Each cell block takes its own manifest with the runs per
       cell (design review of the amended plan, A2).
     - Built with the blocks per cell, section 11 (A2).
   * - D7
     - A run that stops after it has written its manifest leaves the last
       run's ``results.json`` beside it, and the diff reads the pair as one
       run with wrong causes.
     - Medium
     - A run removes ``results.json`` and ``stats.json`` before it writes
       its manifest.
     - tests/test_prepare.py::test_stale_results_of_an_earlier_run_are_removed
   * - D8
     - A failed point leaves a hole that the other run's point is
       interpolated over.
     - Medium
     - None needed: an arc with any failed point is left out of the results
       whole.
     - tests/test_assemble.py::test_failed_point_leaves_arc_out
   * - D9
     - Constraints move in steps of 0.25 ps, so a shift of four steps equals
       the 1 ps tolerance, and rounding decides the verdict (25.25 to 26.25
       ps is 9.999999999999965e-13 s, 27.75 to 28.75 ps is
       1.0000000000000002e-12 s).
     - Medium
     - Shift and tolerance are compared in whole femtoseconds (zeptofarads
       for capacitance).
     - tests/test_diff.py::test_constraint_steps_of_a_quarter_picosecond_at_the_tolerance
   * - D10
     - A manifest written into the ``comment`` attribute would break the
       Liberty parse on its quotes.
     - Medium
     - None needed: the manifest is one line of the ``/* */`` file comment.
     - signoff's liberty check (OpenSTA and Yosys read every committed
       library).
   * - D11
     - A table with no tolerance class (a later sigma or power table) would
       be compared as a delay.
     - Medium
     - A table without a class fails the diff. The sigma class comes with
       the variability step.
     - tests/test_diff.py::test_table_without_a_class_fails
   * - D12
     - ``vodrift write --run`` takes the configuration from its file, so a
       library rewritten after the file's options changed would claim other
       options than its values were made with.
     - Medium
     - The write refuses a record whose configuration differs in anything
       but ``leave_out``, and the library's manifest names the
       ``leave_out`` applied.
     - tests/test_record.py::test_write_refuses_a_record_made_with_other_settings
       and ::test_write_takes_a_new_leave_out_and_names_it
   * - D13
     - The model extrapolation flag was named only where one run lay
       outside -40 to 125 C.
     - Medium
     - It is named for each run outside the range. The counts go to
       standard error and the exit code follows the printed findings.
     - tests/test_diff.py::test_extrapolation_is_named_for_each_run_outside_the_range
   * - D14
     - Repeated runs of one deck are identical in ngspice, so their spread
       says nothing of what a clean fault build meets: a block searched from
       the wide bracket against a table searched from neighbour
       predictions.
     - Low
     - The spread was measured over runs made with 2 and 6 workers at four
       bench sources, and over the latch fault's block against the whole
       table (reports/tolerances_sky130.md). Bracket ends sit on the 0.25 ps
       grid, so a search's value does not depend on where it starts.
     - reports/tolerances_sky130.md.

No requirement of the specification was eased by any of these fixes.

9. Review of the cheaper unseen checks
======================================

This step built the amended plan's spline seeds, the searches without a
relaxed trial on standing outputs and the runs that resume (sections 2, 3.4,
5 and 7 of the plan). The findings of the review of the amended plan that it
answers are listed in the following table with what was built.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 34 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A1
     - The plan's CI paragraph named three cells of three kits and a budget
       of plan figures, while the sample that runs is one table of every
       kind of two sky130 cells with 363 unseen points each.
     - High
     - The budget report lists CI's sample by cell and kind of deck,
       counted from CI's own deck times, with the window check as a stage
       of its own. The scan flop stays out of the sample until its cost
       fits, and a stage that is not built holds no figure.
     - reports/budget.md, counted from a clean-clone CI run;
       tests/test_budget.py.
   * - A3
     - A state of a two-state table seeded from the worst state's values
       starts 7 to 17.5 ps from its own boundary, past six doublings of
       0.25 ps, and a bend in the last interval leaves both seeds 18 to
       26 ps off, so such points failed unmeasured.
     - Medium
     - Each unseen constraint and pulse-width search starts from a natural
       cubic spline of its own side state's table, or its own data
       direction's, in the run's ``results.json``, and a bracket that misses
       widens until it reaches the wide bracket's ends. A missing or garbled
       table fails the check before it simulates.
     - tests/test_unseen_runner.py (seeds per state in both orders, missing
       and garbled tables, a second simulation against a wide search);
       tests/test_prediction.py and tests/test_constraint_search.py (a seed
       just past one step, 20 ps off, and a boundary past 2.048 ns).
   * - A4
     - With 80% of the flop's points judged by delay, a corner costs 22 hours
       with every first bracket right and about 26 at the spline's spread.
     - Medium
     - The budget prices a corner from the flop sample's own run and its
       own unseen check.
     - reports/budget.md, section 3; tests/test_budget.py.
   * - A5
     - A standing output without a relaxed trial, judged in a window tied to
       a nominal delay, can miss a late flip near the boundary.
     - Medium
     - A standing search watches its output for three times the cell's
       slowest delay at the larger of its two slews, measured first in the
       same run, on top of the window of a switching one, and holds it
       within 10% of its rail to the end. ``vodrift check window`` runs the
       last bracket of every standing table again at the first, middle and
       last slew of each axis with the time after the last edge doubled.
     - tests/test_windows.py; tests/test_window_check.py; CI runs the
       check on its sample; the typical library rebuilt with every entry
       unchanged.

The cases found while it was built are listed in the following table. B1
was found by a replay of every search of the typical library of b9b2d0b from
its logged values, which gave the logged trial count at all 1,538 points.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 34 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1
     - A prediction is of a written value, which lies on the 0.25 ps grid,
       yet the lower end of a one-step bracket was rounded from the
       prediction less half a step. A plane through grid values lands on the
       grid, so floating-point noise put the bracket above the prediction at
       701 of the 1,200 plane points of the typical library, where it
       missed when the prediction was right.
     - Low
     - A bracket's lower end is placed a given count of steps below the grid
       point nearest the prediction, one for a bracket of one step, so that
       bracket closes on the predicted value. The run's ways and brackets
       were chosen by the same replay (README, section 4).
     - tests/test_prediction.py (a plane that closes in three trials, a
       prediction within its step, corrected splines in log slew).
   * - B2
     - The window delays of a cell were run as one deck, so the unseen
       check's window stage ran 126 delay points of sdlclkp_2 on one core
       for about five minutes while five workers waited.
     - Low
     - Window delays are cut into decks of at most 49 points, packed by the
       flop's stored value.
     - tests/test_windows.py::test_window_decks_are_shares_of_one_stored_value
   * - B3
     - ngspice 45 opens 190 model files for a tt deck, the includes of
       every section of sky130.lib.spice, while the read-back key holds the
       119 that the tt section reaches.
     - Low
     - None needed: a file outside the tt section reaches no tt deck. The
       ngspice executable and the code models that its spinit loads were
       added to the key.
     - tests/test_resume.py
   * - B4
     - The unseen check of the flop's cost sample missed the 2 ps bound at
       19 of 363 points of the DE setup_rising rise_constraint, by up to
       +5.492 ps at 0.01 by 1.356 ns (311.992 against 306.500 ps, the same
       from the wide bracket). The table holds the larger of two states
       that cross inside the last DE interval, so its bilinear value across
       the kink lies above both.
     - Medium
     - None in this step: no library of the flop is written, and the step
       that builds its corners must remove the miss or leave the table out.
       The table stands on signoff/pending with its error.
     - The unseen check of configs/budget/sky130A_tt_025C_1v80_sedfxtp_4.toml.

The build, described as an amendment, was given with the specification and
the plan to one reviewer who had no part in it, who read no code and ran no
ngspice, and who ran short NumPy models of the bracket rules, the predictor
and the spline. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 34 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - A pass boundary that is not single (a trial on the 10% delay limit
       that fails once inside the passing side) makes the written value hang
       on the bracket, by up to 0.5 ps under a change of prediction.
     - Medium
     - None in the bench: a bisection from any start finds one boundary of
       several. A lower end that passes or an upper end that fails always
       widens the bracket, so a reversed pair never closes. The typical
       library, rebuilt with every bracket placed and predicted anew,
       reproduced all 2,083 entries of the one it replaced, and the spread
       of repeated runs from other starts was zero in 4,505 entries.
     - tests/test_prediction.py::test_predicted_point_agrees_with_a_wide_search;
       tests/test_unseen_runner.py::test_spline_seeded_unseen_point_agrees_with_a_wide_search;
       reports/tolerances_sky130.md.
   * - E2
     - Widening to the wide bracket's ends removes the alarm that six
       doublings gave for a point far from its prediction, at up to 28
       transients a point.
     - Medium
     - A point that closed past six doublings is listed in the run's
       statistics and on standard error. It is not failed, because its
       value is found by the same pass rule from ends that disagree.
     - tests/test_windows.py::test_points_past_six_doublings_are_listed
   * - E3
     - A failing end cannot pass in a longer window, so only the passing end
       tests a late flip, and nine points of a table and none of the unseen
       check's standing searches are run again.
     - Medium
     - The check runs both ends. Every standing point and the unseen
       check's standing searches are not run again, at one transient each
       (747 in the typical run and 2,199 in its unseen check), and
       this is named in the closing note. In these decks the closing edge
       and the data hold their last level to the end of the transient, so
       no phase ends inside the window.
     - reports/window_sky130A_tt_025C_1v80.md
   * - E4
     - A run folder left in CI would be read back into the figures that CI
       judges, and the key held the ngspice version string, not the
       executable or its code models.
     - Medium
     - .ci/run removes the sample's run folder before the run, the budget
       and speed reports refuse statistics with decks read back, and the
       executable and the code models of its spinit are hashed into the key.
     - tests/test_resume.py::test_ngspice_and_its_code_models_are_inputs;
       .ci/run.
   * - E5
     - The corrected spline extrapolates a cubic piece, whose weights grow
       on uneven spacing, and a missing neighbour could bend it.
     - Low
     - None needed: the way needs every point that it reads, so a failed
       neighbour falls back to the plane, and on the sky130 grid of 0.01 to
       1.5 ns it needed the fewest trials in the replay.
     - tests/test_prediction.py::test_corrected_splines_in_log_slew and
       ::test_fallbacks_in_order
   * - E6
     - A table that holds the worst of its states must be judged against
       the worst direct value over those states.
     - Low
     - None needed: the direct value of a row is the largest over its
       states' searches.
     - tests/test_flop_bench.py::test_unseen_direct_value_is_the_larger_state
   * - E7
     - A standing transient is longer by three slowest delays, which a
       budget per transient would miss, and the window check had no budget
       line.
     - Low
     - None needed for the first: the budget prices deck time per point as
       measured. The window check is a stage of CI and of the budget.
     - reports/budget.md

The build departs from the plan's text in three places, and the plan should
follow it: a missed bracket widens to the wide bracket's ends in the run as
well as in the unseen check (section 3.4 says six doublings), the wide
bracket is plus and minus 2.048 ns (2^14 steps) rather than 2 ns, and the
unseen check takes every seed from the run's ``results.json``, which holds
the table of a single state too. No requirement of the specification was
eased by any of these fixes.

10. Review of the diff in use
=============================

The diff step, the flop bench repairs and the cheaper unseen checks were
reviewed at 4b39af1 by running the diff on a kit installed in another folder,
on kit copies with links and edited model files, and on inputs of the wrong
shape. The shifts were right in sign and size where a separate deck checked
them. The causes were not. Each case is listed in the following table with
its fix and the test that holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 34 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A copy of sky130A in another folder (links to the kit, with
       ``sky130.lib.spice`` and ``continuous/parameters_fet_tt.spice`` real
       copies and the nfet_01v8 threshold switch raised to 0.005) moved D to
       Q of dlxtn_1 by +2.048 and +1.616 ps, and every cause read "121 kit
       files only in A" and "121 kit files only in B" without the edited
       file, because kit files were keyed by absolute path.
     - High
     - Manifests key kit files by their path below the kit root and carry
       the root. The diff names a changed root once and each file whose
       hash changed. The same run at 58d6a73 (latch point configuration on
       both kits, 18 transients each) printed the two shifts with the root
       and ``libs.tech/combined/continuous/parameters_fet_tt.spice`` and its
       two hashes, and no count of files held by one side.
     - tests/test_prepare.py::test_edited_parameter_file_of_a_kit_in_another_folder_is_named_with_its_hashes;
       tests/test_diff.py::test_kit_files_are_paired_below_each_kit_root
   * - R2
     - The committed run records of the sample, ss and ff configurations
       hold three kit files (bench source 45b70d8fffea). Every diff against
       them listed "127 kit files only in B" and named one file in sort
       order, and ``vodrift spread`` refused the pair.
     - Medium
     - A manifest without a kit root is named once as holding no include
       tree as ngspice reads it, and only the kit files that both manifests
       hold are compared. ``vodrift spread`` accepts such a pair with the
       same note on standard error. The records are rebuilt with the
       per-cell libraries of the next step.
     - tests/test_diff.py::test_manifest_without_include_tree_is_named_once_with_the_files_both_hold
       and ::test_spread_and_diff_name_a_run_without_include_tree_once
   * - R3
     - The include walk collapsed ``..`` as text, read only the named
       section of a library and looked beside the including file alone, so
       a kit copy with linked folders gave equal manifests while D to Q moved
       by +0.844 ps, and a deck was read back with a stale value after the
       kit was switched back.
     - High
     - The walk follows ngspice 45 as strace showed it: a library file is
       read whole and every .include in it is opened (194 kit files for
       sky130A tt, 119 before); a relative name is tried in the working
       folder and in every folder read before, ahead of the including
       file's own; a library is read beside its real path and an included
       file beside the path that named it; the file system follows links
       before ``..``. Keys are the paths that the file system opens.
     - tests/test_includes.py, which compares the walk with the files that
       ngspice opened under strace on the kit, on a linked kit copy and on
       small cases whose parameters show which file ngspice read, and
       ::test_a_finished_deck_is_run_again_when_the_file_behind_a_linked_folder_changes
   * - R4
     - With ``option gmin=1e-8`` appended to the kit's spinit, the rising-D
       setup of dlxtn_1 moved by -1.750 ps and D to Q by -1.399 ps, with
       "no manifest field differs".
     - Medium
     - The kit's spinit is one of the manifest's kit files.
     - tests/test_prepare.py::test_kit_spinit_is_a_diff_cause
   * - R5
     - Valid JSON of the wrong shape ended in a traceback with exit 1, the
       status of a diff that found shifts, or was compared as valid
       (``sample`` as text, a reversed ``index_1``).
     - High
     - Every manifest and results field that the diff reads is checked for
       its shape, and every index must increase strictly. A misfit is one
       line naming the file and the field, exit 2, for diff and spread. A
       crash inside the comparison exits 2 with its traceback.
     - tests/test_diff.py::test_manifest_field_of_the_wrong_shape_fails,
       ::test_results_field_of_the_wrong_shape_fails,
       ::test_library_table_of_the_wrong_shape_fails,
       ::test_index_must_increase_strictly and ::test_a_crash_is_no_shift
   * - R6
     - A copy of the sample library with one value moved by 10 ps was
       diffed as a run with "no manifest field differs".
     - High
     - The diff runs the writer's own stamp check on every library it reads
       and refuses one whose text does not match its stamp.
     - tests/test_diff.py::test_library_edited_after_it_was_written_fails
   * - R7
     - In the model change above, 722 printed lines had a median length of
       619 characters, 437 of them the same causes again, points did not
       name their axes, an arc without condition printed ``when -``, and
       standard output had no summary.
     - Low
     - Each group of lines that share their causes is headed by one
       ``CAUSES`` line, points name their axes (input slew and load, related
       and constrained slew, slew), a condition is printed only where there
       is one, and the count line ends standard output. The Markdown report
       keeps its sections.
     - tests/test_diff.py::test_causes_are_printed_once_ahead_of_the_shifts_they_explain,
       ::test_point_names_its_axes and
       ::test_hand_made_pair_prints_the_expected_lines
   * - R8
     - A block that cut ``CLK_Q_rising_edge`` or ``DE_setup_rise`` of
       sedfxtp_4 to one point ran every deck and then stopped in
       ``slowest`` with a TypeError, writing neither results nor library.
     - Medium
     - The worst state is taken entry by entry where every state gave a
       value, and an entry that one state lacks leaves the table refused as
       incomplete. A one-point run of both tables took 4 decks and 36
       transients and wrote 195.614 and 431.188 ps (CLK to Q rise and fall)
       and 264.25 ps (DE setup), the larger state of each.
     - tests/test_block.py::test_one_point_block_of_two_state_tables_is_the_worst_state
       and ::test_one_point_run_of_two_state_tables_writes_the_worst_state
   * - R9
     - Two mutants passed the tests: ``GRID_TIME`` at 1e-10 in the writer
       (every input pin's ``max_transition`` ten times too small) and ``and
       "none"`` in the Flags row of the diff report.
     - Low
     - None in the product, which was right. Tests read every written
       ``max_transition`` back against the largest input slew of the cell's
       grid, and the report's Flags row with flags on one run only. Each
       mutant, applied to a scratch copy, failed them.
     - tests/test_liberty_writer.py::test_max_transition_of_inputs_is_the_largest_input_slew;
       tests/test_diff.py::test_report_lists_the_flags_of_each_run
   * - R10
     - The gate-level Monte Carlo correlated across a timed path, named by
       the specification for a later release, was not on the list of unmet
       figures, while recovery and removal were.
     - Low
     - The row ``vodrift:variability:path_monte_carlo`` stands on
       ``signoff/pending``.
     - tests/test_pending.py::test_items_of_later_releases_stand_on_the_list
   * - R11
     - In a control loop ngspice 45 ends an aborted transient with
       ``doAnalyses: TRAN:  Timestep too small`` and ``tran simulation(s)
       aborted``, exits 0 and runs the next command. An abort within the last
       picosecond passed the templates' check of the last time point, so the
       trial was judged on its partial waveform (a delay of 7.354 ps, and a
       search closing at 123.5 ps after 17 aborted trials, in the test deck).
     - Medium
     - The log is read for aborts. An abort belongs to the point whose
       result line follows it, where a transient started since the result
       line before and the result lines follow the deck's order. That point
       fails with the abort line, unless the template repeated the transient
       at half the largest step (U2), which is a trial of its own whose abort
       fails the point. An abort that no point owns fails every point of the
       deck, and a read-back is judged the same way. The step study lists
       every abort and counts its corner as not met.
     - tests/cases/abort_in_loop.sp with
       tests/test_spice.py::test_transient_aborted_in_a_control_loop_fails_its_point,
       tests/test_constraint_search.py::test_trial_aborted_near_its_end_fails_the_point,
       tests/test_spice_parse.py and tests/test_convergence.py

11. Blocks per cell
===================

Each cell of a configuration is now built as a block of its own, and the
library is merged from one block per cell. The review of the amended plan
asked for this in A2. The cases found while building it are listed with A2 in
the following table. The committed tt, ss and ff libraries and the CI sample
were built again from blocks by ``make libs`` at 532ac69. The tt and ff
libraries hold every entry of the libraries they replace, byte for byte below
the file comment.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 34 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A2
     - A cell built alone under a newer bench source is merged into a library
       whose one manifest and header describe another run, so the diff
       blames corner, supply and temperature for a shift that the bench
       change made. An ngspice upgrade between runs, or a writer change that
       reaches only the rebuilt cell, is hidden the same way.
     - High
     - Each block carries its own manifest (bench and writer source, commit,
       deck hashes, every file ngspice read, header hash, ngspice version,
       options), and the library's comment carries each block's manifest.
       The diff takes each cell's causes from its own blocks. A merge
       refuses a block of another header or other settings, a missing cell
       and a cell given twice, and writes every block again with the current
       writer. The read-back key holds every file read and the ngspice
       version.
     - tests/test_blocks.py (merge and freshness);
       tests/test_diff.py::test_a_field_of_one_block_is_named_for_that_cell_alone,
       tests/test_diff.py::test_report_gives_a_field_by_cell_where_the_blocks_differ,
       tests/test_diff.py::test_spread_takes_the_causes_of_each_block
   * - P1
     - A deck names its netlist by its absolute path in the run folder, so a
       hash of the deck text differs from one clone to the next, and
       ``make libs`` in a fresh clone would simulate every cell again.
     - High
     - A block keeps a hash of each deck with the run folder's path taken
       out. The files that the deck reads are hashed apart, keyed below the
       kit root.
     - tests/test_blocks.py::test_unchanged_block_is_kept_without_ngspice
       (a block built in one folder judged from another)
   * - P2
     - The searches on a standing output are written from the slowest delay
       that window decks measure, so their decks cannot be generated without
       a simulation, and a freshness check that only generates decks could
       not judge them.
     - Medium
     - The block keeps the window delays. The window decks are compared
       first, and only when every one is the same are the searches generated
       from the kept windows and compared.
     - tests/test_blocks.py::test_window_decks_and_their_recorded_windows_decide_the_searches
   * - P3
     - ``vodrift update`` checks a rebuilt cell's unseen points, and a
       table of one point (the latch fault's configuration) has no interval.
       The check stopped with a traceback.
     - Low
     - The check fails with one line naming the table.
     - tests/test_blocks.py::test_unseen_check_of_a_table_without_an_interval_fails
   * - P4
     - A record written over a record of one run kept that run's
       ``results.json`` beside the blocks that no longer match it.
     - Medium
     - A record takes the merge's manifest, header and blocks alone.
     - tests/test_blocks.py::test_record_written_over_a_record_of_one_run_holds_the_blocks_alone
   * - P5
     - A block named its commit with ``-dirty`` wherever the tree held
       changes, which ``make libs`` makes itself when it writes libraries and
       reports, so blocks built after the first configuration named a dirty
       tree.
     - Low
     - Only a change to a bench, writer or configuration file marks the
       commit. The libraries were built again from a clean commit.
     - tests/test_provenance.py::test_each_block_of_a_committed_library_and_its_report_name_one_run
   * - P6
     - ``vodrift speed`` read the bench source from a run folder's one
       manifest, which a merged run no longer holds, and the unseen check of
       the whole typical library is now run cell by cell.
     - Low
     - The source is taken from every block and must be one. The unseen
       checks of the cells are added up.
     - tests/test_speed.py::test_unseen_checks_of_each_cell_add_up,
       tests/test_speed.py::test_bench_source_of_a_merged_run_is_that_of_every_block
   * - P7
     - At ss, 4 entries of sdlclkp_2 differ by 0.25 ps between the committed
       library of b9b2d0b and the blocks (GATE setup_rising fall_constraint,
       GATE hold_rising rise_constraint, SCE setup_rising rise_constraint,
       SCE hold_rising rise_constraint). The code of b9b2d0b run again gave
       the committed entries and that of 74f896e the new ones, so the search
       and window changes between them moved these boundaries, which the ss
       library had not been built with. The claim that a written value
       depends on the pass boundary alone is not shown for these entries.
       The cause within those changes was not isolated.
     - Low
     - None. Each shift is one search step, within the diff's 1 ps
       constraint tolerance and the 2 ps bound, and the ss library now holds
       the values of today's bench.
     - ``vodrift run configs/sky130A_ss_100C_1v60.toml`` on the code of
       b9b2d0b and of 74f896e, each library compared below its file comment
       with the committed ones.
   * - P8
     - Each block's manifest in the library's comment lists every file that
       ngspice read, so the ff library grew from 52 to 112 kB.
     - Low
     - None. The diff of two libraries needs each cell's files.
     - None.

12. Conditional DE setup and input history
==========================================

The scan flop's DE setup and hold are written as two conditional arcs, one per
state of D, before any library of the flop is committed. The choice and the
two input histories that the review at 4b39af1 measured with its own decks
are listed in the following table. No part of the plan changed: it already
writes an arc once for each state with its ``when``, and names the reading of
two ``setup_rising`` arcs on one pin by OpenSTA and Yosys.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 34 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - K1
     - The DE setup table of sedfxtp_4 (B4) held the larger of the states
       D1_IQ0_SCE0 and D0_IQ1_SCE0, which cross inside the last interval of
       DE slew, so the bilinear value across the kink lay above both and 19
       of 363 unseen points missed, by up to +5.492 ps. A grid point in that
       interval would cost a row and a column of every constraint table of
       the cell.
     - Medium
     - Each state is its own ``setup_rising`` and ``hold_rising`` arc,
       ``when : "D&!SCE"`` (flop holding 0) and ``when : "!D&!SCE"`` (flop
       holding 1), searched as before with no extra transient. Written
       apart, the cost sample's two DE tables (run and checked at 3f9e9ec,
       2,035 and 4,226 transients as before) passed the unseen check at 363
       points each, the worst by -1.189 and +0.933 ps. OpenSTA 3.1.0 lists
       both arcs with their conditions and it and Yosys 0.69 read the
       library without a warning. The loader refuses a ``when`` that is
       false in its arc's state or names a pin that the state does not set,
       and two constraint arcs of one name or of one pin and ``when``.
     - tests/test_flop_bench.py::test_de_setup_is_one_arc_per_state_of_d,
       tests/test_flop_bench.py::test_opensta_and_yosys_read_one_de_setup_per_state_of_d,
       tests/test_config.py::test_when_that_does_not_fit_its_state_fails,
       the unseen check of configs/budget/sky130A_tt_025C_1v80_sedfxtp_4.toml
       and CI's sample, which holds a block of both DE setups.
   * - K2
     - A delay deck measures the falling output 1.5 ns plus the ramp plus
       20 ps per fF of load after the rising one (1.53 ns at 0.5 fF, 4.76 ns
       at 0.162 pF). The D to Q cell_fall of dlxtn_1 at a D slew of 0.01 ns
       is 138.780 ps at 0.5 fF and 662.495 ps at 0.162 pF in the typical
       library, against 139.768 and 669.789 ps from the operating point, 0.7
       and 1.1% faster, past the diff's 0.5% delay tolerance. With the fall
       5 and 11 ns after the rise it is 138.964 and 139.073 ps at 0.5 fF. At
       0.162 pF, Q is 14 mV short of the rail when D falls.
     - Low
     - None. The bench measures a cell that switched the other way shortly
       before, and the README says so with these figures. Two runs of one
       bench carry the same history, so the offset cancels in a diff, and it
       is about a fifth of the 5% that signoff holds a delay to. The review
       measured the figures with separate decks. The bench's own decks at
       9d88e5c, with only the time of the fall changed, gave the library's
       values to the last digit and the others within 3.4 fs (11 ns:
       139.070 ps in the review).
     - None in CI; the decks of 9d88e5c named here.
   * - K3
     - The flop's holds depend on the quiet time between the loading
       clock's fall and the edge under test, 1.2 to 3.7 ns with the slew of
       D. An independent bench in the review put the D holds 0.25 to
       1.25 ps lower with 5 ns of quiet time than with 1.5 ns.
     - Low
     - None. The bench's own decks at 9d88e5c with 5 ns of quiet time, each
       point searched from the wide bracket, put the D hold 0 to 0.5 ps
       lower rising and 0.5 to 2.0 ps lower falling at the four corners and
       the centre of the grid (2.0 ps at 0.01 by 0.01 ns falling). The short
       cycle gives the larger hold, which is the side that is written. H8's
       plain deck put it about 2 ps lower at 0.5 by 0.5 ns, where the
       bench's decks gave 0.5 and 1.25 ps.
     - None in CI; the decks of 9d88e5c named here.
   * - K4
     - Found while building K1. A ``leave_out`` key names
       CELL/PIN/TIMING_TYPE/TABLE, so leaving out one DE state would have
       dropped both, and the unseen check printed the two DE tables as two
       rows of one name.
     - Low
     - A key may name one conditional arc as
       CELL/PIN/TIMING_TYPE/WHEN/TABLE, and a key without the ``when`` that
       matches arcs under two of them is refused. The diff drops a table by
       either form. The check's printed table and its report name the
       ``when`` of each row.
     - tests/test_config.py::test_leave_out_with_a_when_drops_that_arc_alone,
       tests/test_config.py::test_leave_out_without_a_when_over_two_conditional_arcs_fails,
       tests/test_diff.py::test_left_out_conditional_arc_is_dropped_alone,
       tests/test_unseen_runner.py::test_report_rows_name_the_when_of_their_arc
   * - K5
     - The README let a reader time a chip with a written library, faster
       than the laid-out cell, or read a direct flop search from another
       starting state as a miss.
     - Low
     - README sections 2 and 4 state both.
     - None.
