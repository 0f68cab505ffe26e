..
   ---------------------------------------------------------------------------
   design_review.rst    design review findings and their coverage
   ---------------------------------------------------------------------------

=============
Design review
=============

1 Method
========

Section 2 keeps the thirteen findings of the design review of the ivcornerfit
architecture, made before any design work, each with its failing case, the fix
in the plan and the test or run of this project that covers it. Section 3
keeps four cases found by a second reading of the plan and the specification,
section 4 the findings on the changes that the first build made to the plan
after measuring, section 5 the findings on the hand checks, section 6 the
cases met in building the buffer and isolation cells, section 7 the review of
that build, section 8 the findings on sparse training, section 9 the
finding on tables that moved between machines, section 10 the findings on
the audit and the corner study, section 11 the findings on fits that
converge, section 12 the findings on the checks in their place, section 13
the findings on the slow-input term, and section 14 the findings on the drive
families, the holdout's search and the CI budget.

Severity is given as H (high), M (medium) or L (low), and a range such as M-H
lies between two grades. Section numbers refer to the ivcornerfit
architecture. A row whose part is not built yet names its row in the pending
list of the sign-off configuration.

2 Findings of the first review
==============================

The table lists the thirteen findings of the first review with the fix now in
the plan and the test or run that covers each one.

.. list-table::
   :header-rows: 1
   :widths: 5 6 32 30 27

   * - No
     - Sev
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - H
     - One load slope per cell cannot serve both edges of isobufsrc_2's A arc
       (7.57 ps/fF rising, 1.62 ps/fF falling at tt), and the cell misses by
       21.8 % even with the full correction.
     - θ per cell and edge, and g per family, arc and edge (5.1).
     - ``tests/test_secondroute.py::test_route_tolerance_edges``, which
       judges each edge of every cell apart, and the holdout of isobufsrc_2
       at all three corners of CI, which writes the cell at each.
   * - R2
     - H
     - ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says. Two
       sessions side by side on two cores finished 3 of 49 points in 120 s.
     - Every run folder holds a ``.spiceinit`` with ``set num_threads=1``
       (4.4).
     - ``tests/test_spice.py::test_run_folder_is_single_threaded``
   * - R3
     - H
     - Loading the models again for every refinement round (about 6.5 s each)
       gives about 120 sessions and 15 min per corner.
     - One live ngspice process per target in pipe mode, or rounds of 4
       points, and the time budget recounted (4.2, 10.2).
     - Session count and wall time of one characterisation, reported in
       ``reports/tt_025C_1v80.md`` from the CI run.
   * - R4
     - M-H
     - max_capacitance copied from the tt grid is too large at ss_125C_1v60,
       where clkinvkapwr_4 gives a 2.3 ns output transition at 0.785 pF.
     - Set per corner at the load where the filled transition at the largest
       slew reaches max_transition, and confirmed by a direct run (7.2, 9.2).
     - The rule in
       ``tests/test_liberty_figures.py::test_max_capacitance_rule``, and the
       direct run of every written cell at its max_capacitance and the
       largest slew at each corner of CI (``make check-hand``), with its
       limits in
       ``tests/test_handcheck.py::test_limit_below_the_largest_load_is_two_sided``
       and ``test_limit_at_the_largest_load_fails_an_excess_only``.
   * - R5
     - M-H
     - Holdout points placed on dense-table nodes never test interpolation,
       which alone misses by 0.2 of the bound at 1.22 ns and 0.5 fF.
     - Holdout points off every dense node. Interpolation is held to 20 % of
       the bound by inserting rows and columns, up to 25 per axis (6.1, 6.2).
     - ``tests/test_tables.py::test_bilinear_off_grid_and_last_interval``
       and the off-node holdout points in the last row and column
       (``tests/test_holdout.py::test_off_node_points_cover_last_row_and_column``).
   * - R6
     - M-H
     - The training sample was called the whole cost, although training and
       holdout take 85 runs per arc, 1.73 times a 7 by 7 sweep.
     - Proof (full holdout in CI) and use (``characterise`` with an 8-point
       audit) are reported apart, each count beside the 49-run sweep (6.2).
     - Run counts of the side report in ``reports/tt_025C_1v80.md``.
   * - R7
     - M-H
     - A fault with nfet X2 at twice its length moves cell_fall by only
       2.8 % to 6.2 % and can pass between the points that sign-off samples.
     - pfet X0 is lengthened instead, at tt only, and the holdout always
       runs the reference netlist (8.4).
     - The ``[[fault]]`` entry ``clkinvkapwr_4_x0_long``, which
       characterises clkinvkapwr_4 at tt from the changed netlist and must
       leave the cell out, and
       ``tests/test_faults.py::test_x0_long_doubles_only_x0_length``.
   * - R8
     - M
     - A sense fault patched into ``cells.toml`` is undone by the derivation
       from the function, or it stops the build.
     - The patch changes the code in the Liberty writer that emits
       timing_sense (8.4).
     - The ``[[fault]]`` entry ``isobufsrc_2_sleep_sense.patch``, caught by
       the liberty senses item of isobufsrc_2.
   * - R9
     - M
     - The accuracy budget had no share for simulation error, and a time step
       tied to the stop time errs by up to 0.59 of the bound. A 28-point cap
       is thin, and the 1/θ fault needs clkinvkapwr_16 to pass.
     - Budget shares per part, a step of a tenth of the ramp and of the
       expected output transition with reltol 1e-4, and a cap of 36 points
       (4.2, 5.4, 10.1).
     - ``tests/test_spice.py::test_step_rule_against_four_times_finer``, the
       holdout of clkinvkapwr_16 at all three corners of CI, and the
       ``[[fault]]`` entry ``no_theta_term.patch``, which must leave
       clkinvkapwr_16 out at tt.
   * - R10
     - L-M
     - Every shipped Liberty has process 1.0, so comparing it proves nothing.
       Comparing only voltage and temperature refuses tt_100C_1v60 because
       ss_100C_1v60 is shipped.
     - Process is taken from the first field of the library name (2.1).
     - Corner tests in ``tests/test_kit.py`` with tt_100C_1v60 (absent) and
       ss_100C_1v60 (present).
   * - R11
     - L
     - A cache keyed on the path and size of the model library keeps stale
       points when an included model file changes.
     - The key hashes the contents of every file that the ``.lib`` section
       reaches (4.4).
     - ``tests/test_spice.py::test_cache_key_follows_included_model_file``
   * - R12
     - M
     - ABC cannot map any design onto a library of inverters and buffers
       only ("Current library is not available").
     - The mapping design holds an inverter-and-buffer part for any library
       and an isolation part for libraries that contain the isolation cells
       (6.4).
     - The mapping run, not built yet (pending row
       ``project:yosys_mapping``).
   * - R13
     - L
     - At ss_125C_1v60 every session prints about 50 "Eta0 is negative"
       warnings, which would fail every session if taken as errors.
     - Warnings are counted and reported, and only errors fail a session
       (4.3).
     - ``tests/test_spice.py::test_eta0_warning_is_counted_not_failed`` and
       ``tests/test_spice.py::test_ngspice_error_fails``

3 Cases of the second review
============================

A second review of the plan raised four more cases. The table gives them in
the same form, with each severity graded on the same scale from the effect of
the case.

.. list-table::
   :header-rows: 1
   :widths: 5 6 32 30 27

   * - No
     - Sev
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - S1
     - H
     - Refinement adds points to a correction with a fixed 9 coefficients,
       which cannot remove a bias of the stage model.
     - The quadratic correction is replaced by a thin-plate-spline surface
       over the training residuals, whose freedom grows with the points. The
       30 % cap is kept (5.3).
     - Holdout of the three inverters at tt.
   * - S2
     - M
     - The input-slew term's r = d_step / s is wrong for two-stage cells,
       because the load of the first stage is internal.
     - None yet, because only one-stage inverters are built. The rule for
       multi-stage arcs will be given with the fit (5.2).
     - Pending row ``project:two_stage_slew_term``.
   * - S3
     - M
     - Per-cell Liberty files were fragments, which OpenSTA cannot read.
     - Each per-cell file is a complete one-cell library named
       ivcornerfit__CORNER__CELL (7.1).
     - ``tests/test_liberty.py``, and signoff's liberty check of every
       one-cell file in CI (the cells variant of
       ``signoff/ivcornerfit.toml``, run with ``--only liberty``).
   * - S4
     - L-M
     - Pin capacitance had no check by a second route.
     - Compared at one input pin with a second simulation (9.2).
     - ``tests/test_capacitance.py::test_pin_capacitance_second_route``

4 Findings on the changes of the first build
============================================

The first build changed the plan where measurement showed it wrong. The
changes are: the slew term's shape is fitted per arc edge, the output
transition combines its step and slew parts as a q-norm, the correction is a
thin-plate-spline surface through the training residuals, refinement adds the
nodes where the leave-one-out fits disagree most, and the holdout probes every
untrained node and off-node points of every kit grid cell. These changes were
then worked through by a reviewer who had no part in them, with ngspice probes
of 13 by 13 points of the six cells at tt and of the inverters at
ss_125C_1v60. The table keeps each finding with its fix or the reason for
none.

.. list-table::
   :header-rows: 1
   :widths: 5 6 32 30 27

   * - No
     - Sev
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - C1
     - H
     - The q-norm transition fit stopped at the default limit of 700
       evaluations on clkbufkapwr_8, isobufsrc_2 and inputiso1p_1, with ln q
       at its upper bound, and the failure stopped the whole corner.
     - The fit is given 5000 evaluations (it stops after about 1144 there).
       A failed fit of one cell still stops the corner, because only the
       inverters are built.
     - None for the three cells, which are not built yet (pending rows of
       clkbufkapwr_8, isobufsrc_2 and inputiso1p_1). Listing a failed fit as
       a miss is open (pending row ``project:fit_failure_as_miss``).
   * - C2
     - H
     - inputiso1p_1's fall_transition table misses by 1.19 to 1.37 of the
       bound at 0.99 ns to 1.17 ns and 0.5 fF, where one off-node point per
       kit cell at shares (0.3, 0.7) never looks, so the holdout accepted it.
     - A mirrored off-node point at (0.7, 0.3) is added in every kit cell,
       so the holdout has 72 off-node points per arc. Kit midpoints as
       refinement candidates were tried on the probes and made the fit worse
       (clkinvkapwr_16 at tt from 0.70 to 1.32 of the bound), so they are not
       used.
     - ``tests/test_holdout.py::test_off_node_points_cover_last_row_and_column``.
       The fit of inputiso1p_1 still misses on the probes (1.28 of the
       bound), so that cell will stand on the pending list with its error
       until its fit passes.
   * - C3
     - M
     - The first step guess ignores the cell and is never made coarser. For
       clkinvkapwr_16 at 0.01 ns and 0.5 fF it is 0.113 ps where the rule
       allows 0.411 ps, and the point takes 5.45 s against 1.63 s.
     - None yet. The results agree to 0.005 ps, so only run time is lost
       (clkinvkapwr_16's holdout is the longest step of CI).
     - Pending row ``project:step_guess``.
   * - C4
     - M
     - Leave-one-out at the edge and corner nodes is an extrapolation, so
       the stop rule never holds and every arc runs to 36 points (worst
       leave-one-out 0.78 to 1.03 of the bound at 36 points).
     - None yet. The holdout is the gate, and the cost is reported.
     - Run counts in ``reports/tt_025C_1v80.md``. Pending row
       ``project:stop_rule``.
   * - C5
     - M
     - The correction of clkinvkapwr_16's cell_fall reaches 1.37 to 1.41 of
       its cap near 1.5 ns and 8 fF, where the delay crosses zero and the cap
       is its 2 ps floor. Clipping puts a kink in the table, and the dense
       load axis stops at 25 points with one-axis interpolation at 0.132 of
       the bound against its 0.1 share.
     - The ratio to the cap and the interpolation share are now written to
       the side report. The holdout there passes (worst 0.59 of the bound).
       Clipping the residuals before the spline is fitted is open.
     - ``reports/tt_025C_1v80.md``. Pending row ``project:correction_kink``.
   * - C6
     - L
     - Charge over a full swing makes rise and fall capacitance equal by
       construction (2.452 fF and 2.443 fF for clkinvkapwr_1), where the
       kit's differ by 12 %. A lumped capacitor in its place makes
       clkinvkapwr_1 drive clkinvkapwr_4 21 % slower than the real input.
     - None yet. The method is the one signoff uses (its run gave 2.449 fF
       to 2.453 fF). The hand check of the path sum now measures the effect
       at every build: through clkinvkapwr_1, _4 and _16 into 0.2 pF the
       whole path agrees with ngspice within 7 %, because falling and rising
       stages err in opposite directions, while a falling stage into a real
       input is over-predicted by 14 % to 27 % (finding H3). Measuring rise
       and fall capacitance over each edge's input ramp is open.
     - ``tests/test_capacitance.py``,
       ``tests/test_handcheck.py::test_path_case_passes`` and the stage
       table of the hand checks in ``reports/tt_025C_1v80.md``. Pending rows
       ``project:edge_capacitance`` and ``project:timed_paths``.

5 Findings on the hand checks
=============================

The hand checks of architecture sections 5.5 and 9.2 were worked through by
a reviewer who had no part in them. The reviewer read the specification, the
plan, the analytic module, the hand-check code and its tests, applied swaps
and factors of 2 to the fit records of a build at tt, ran ngspice probes of
clkinvkapwr_1 into a capacitor of C_G and into a copy of itself, and stopped
at five faults. Each was checked against the build's records and fixed or
listed. The table keeps them in the form of the sections above.

.. list-table::
   :header-rows: 1
   :widths: 5 6 32 30 27

   * - No
     - Sev
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - H1
     - H
     - With p and g of clkinvkapwr_1 taken from the other edge, and the slew
       terms kept, the reference check erred by -9.8 % against its 25 %
       limit. Only a swap that took the slew terms along was caught.
     - t_LH and t_HL are judged against a run into a capacitor of C_G, the
       load that h = 1 stands for, within 10 % at 0.023 ns and 0.282 ns.
       The swap of p and g now errs by -16.5 %. p alone is still passed
       (-9.5 %), because the two parasitic delays differ by 1 ps.
     - ``tests/test_handcheck.py::test_reference_catches_swapped_p_and_g``.
       The case of p alone is a listed miss,
       ``tests/test_handcheck.py::test_reference_catches_swapped_p``, with
       pending row ``project:hand_check_swaps``.
   * - H2
     - H-M
     - The 25 % limit rested on a wrong figure. The capacitor run is 14 % to
       30 % slower than the copy run on the falling edge from 0.01 ns to
       1.5 ns, and at 0.01 ns the stage model lies 12.3 % under the
       capacitor run, which the load's excess hid.
     - The limit is 10 %, the specification's bound for whole timed paths.
       The capacitor run separates the fit's error from the load's, and the
       side report gives both. The fastest slew is not judged, because the
       stage model's 12 % there is carried by the correction, which the
       holdout judges.
     - ``tests/test_handcheck.py::test_reference_case_passes`` and the
       reference table of the hand checks in ``reports/tt_025C_1v80.md``.
   * - H3
     - M
     - The path sum agrees because its stage errors cancel (+18 %, -9 % and
       -4 % at 0.01 ns), so a clkinvkapwr_4 fit with its edges swapped
       passes at +5.8 %.
     - None yet. The stage errors come from the full-swing pin capacitance,
       whose fix is rise and fall capacitance over each edge's ramp. The
       stage table is reported.
     - Listed miss
       ``tests/test_handcheck.py::test_path_catches_swapped_inner_stage``.
       Pending rows ``project:hand_check_swaps`` and
       ``project:edge_capacitance``.
   * - H4
     - M
     - No test sat just past either limit of the module. Both limits could
       be raised (to 40 % and 15 %) with every unit test still passing.
     - Tests at 0.999 and 1.001 of each limit, on both sides, through the
       checks themselves, and a test that holds both limits at 10 %.
     - ``tests/test_handcheck.py::test_reference_just_past_the_limit``,
       ``::test_path_just_past_the_limit`` and
       ``::test_limits_are_the_bound_for_timed_paths``.
   * - H5
     - L
     - A failed hand check still left its record, and ``ivcornerfit report``
       wrote the side report from it. A garbled record ended in an uncaught
       JSON error.
     - The report refuses a record that did not pass, and a record that is
       not readable JSON fails with its path.
     - ``tests/test_handcheck.py::test_report_refuses_a_bad_hand_check_record``

6 Cases of the buffer and isolation cells
=========================================

Building clkbufkapwr_8, isobufsrc_2 and inputiso1p_1 at tt_025C_1v80 met the
cases in the table. The figures of the slew-term forms are those of
``reports/slew_form_tt_025C_1v80.md``, written by ``make slew-form`` from the
build of commit c6ae9a9, which fits each form on the build's training points
and judges the fit, before table filling, at the build's holdout points.

.. list-table::
   :header-rows: 1
   :widths: 5 6 32 30 27

   * - No
     - Sev
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - B1
     - H
     - A probe of inputiso1p_1 missed at 1.28 of the bound. The cause lay in
       the model form. With r taken from the whole step delay, the output
       transitions of both arcs missed by 1.18 and 1.55 of the bound at
       1.17 ns and 0.67 fF, and a fitted slew term whose steepness sat at
       its bound of 10 rose from 10 % to 90 % within 0.44 in ln r, about
       half a kit slew interval, so a step could hide between sampled
       slews.
     - An arc through two or more stages takes r from the load-free part of
       its fit, as the plan gives, for delays and transitions. The stage
       depth is read from the kit's netlist. The slew term's steepness is
       capped so that its 10 % to 90 % rise spans the widest slew interval
       of the grid (5.26 on the kit grid), which leaves every inverter fit
       as it was. The two-stage form cannot stand on isobufsrc_2's SLEEP
       arc, which passes through one stage (before the fit was judged at its
       training points, it missed there by 10.5 of the bound), so the form
       follows the depth.
     - The slew-form study. ``tests/test_stagefit.py`` (stage depth of every
       arc, the steepness limit, a fit held to it, and the two-stage form
       failing on a one-stage inverter). Holdout of inputiso1p_1 in every CI
       run.
   * - B2
     - M
     - With the two-stage form the fit's θ of clkbufkapwr_8 lies 5.7 % and
       7.0 % under its output-stage width ratio, and that of inputiso1p_1
       7.3 % under it on the falling edge. The fit's load slope is a mean
       over all slews and takes in the output stage's response to its
       internal edge, which grows with C_L at large slew.
     - The second route takes θ at a step input, as the chapter defines the
       drive: the reference's load slope over the cell's, both from the
       written table at its fastest slew between its two largest loads. It
       lies within 0.5 % of the width ratio for clkbufkapwr_8 and within
       3.8 % for inputiso1p_1. The fit's θ is reported beside it.
     - ``make check-theta`` and ``tests/test_secondroute.py``.
   * - B3
     - M
     - A fit that did not converge stopped the corner, so one bad arc kept
       every cell out.
     - The fit record names the arc and the reason and keeps the training
       runs, the holdout makes no run for it, and the cell is left out
       while the other cells are written. A failed reference fit stops the
       corner, because every other fit needs its τ_P and g.
     - ``tests/test_fit_failure.py``, with an unfittable training record and
       with a fit held to one evaluation.
   * - B4
     - M
     - rise_capacitance and fall_capacitance were each the charge over a
       whole window of ramp and settling, so they were equal within 0.4 %,
       and a swap of the two could not be seen.
     - Each is the charge over its own edge's input ramp. capacitance stays
       the full-swing figure, and C_G with it, so no stage parameter moved.
       The SLEEP pins are checked against a resistor-driven run.
     - ``tests/test_capacitance.py`` and ``make check-theta`` (SLEEP rows).
   * - B5
     - L
     - isobufsrc_2's pin capacitance run read the settled output at the stop
       time, where the last time point fell a rounding short, so the measure
       failed.
     - The settled output is read one time step before the stop time.
     - The capacitance runs of every input in each CI build.

7 Findings on the buffer and isolation cells
============================================

The changes of section 6 were read by one reviewer who had no part in them,
with the specification, the plan, the issue and the built records, and with
probes of clkinvkapwr_1, clkbufkapwr_8 and inputiso1p_1 at ss_125C_1v60. At
that point the delays of an arc through two stages kept the whole step delay
in r, because the fit's θ of clkbufkapwr_8 then met its width ratio. The
table keeps each finding with its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 6 32 30 27

   * - No
     - Sev
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - V1
     - H
     - A fit counted as failed whenever the optimizer stopped at its
       evaluation count. At ss_125C_1v60, clkbufkapwr_8 was left out so,
       although its parameters at the stop missed no training point by
       more than 0.18 of the correction cap. The failure record kept no
       training runs, so it could not be replayed.
     - A fit stands when its clipped correction brings it within 0.5 of the
       bound, the fit's share of the budget, at every training point. The
       optimizer's stop is kept as a note in the fit record. A failure
       record keeps its training runs.
     - ``tests/test_stagefit.py`` (a training miss of 0.49 and 0.51 of the
       bound), ``tests/test_fit_failure.py``.
   * - V2
     - M-H
     - The delay form of arcs through two stages was chosen to pass the θ
       route. With the whole step delay in r the stage model lay 22 % to
       29 % high at 1.5 ns and the largest load, its leave-one-out error
       reached 1.65 of the bound against 1.03 with the plan's form, and at
       ss_125C_1v60 the one-stage form missed isobufsrc_2's cell_rise by
       2.67 of the bound. The measured slope at 0.01 ns met the width
       ratio within 2.1 %.
     - The plan's form for every table of an arc through two stages (B1),
       and θ at a step input for the second route (B2). A per-table choice
       by leave-one-out error was tried and dropped, because at
       ss_125C_1v60 it chose the one-stage form for clkbufkapwr_8's
       fall_transition on a difference of 0.02 of the bound, which then
       missed by 1.09.
     - The slew-form study. ``make check-theta``.
   * - V3
     - M
     - The SLEEP capacitance route judged each edge within 5 %, but the
       ramp figure of the rising edge lies 2.7 % to 5.2 % under the
       resistor run at every corner, past 5 % for inputiso1p_1 at
       ss_125C_1v60. It read the fit record, so a writer that swapped the
       two figures passed.
     - The mean of rise and fall must lie within 5 % of the resistor run's
       mean, and rise minus fall must have the resistor run's sign with a
       gap of at least 5 % of its mean. Both are read from the written
       per-cell Liberty.
     - ``tests/test_secondroute.py``, with a patch on a copy of the writer
       that swaps the two figures (``tests/faults/capacitance_swap.patch``).
   * - V4
     - M
     - A cell left out for a failed fit stopped ``make check-theta``,
       ``make report`` and ``make check-hand``, so a listed miss failed CI.
     - The second route names and skips each left-out cell and fails when
       nothing is left to judge. The path sum is not formed from a left-out
       cell and says so in its record and in the side report.
     - ``tests/test_secondroute.py`` and
       ``tests/test_handcheck.py::test_path_is_not_formed_from_a_left_out_cell``.
   * - V5
     - L-M
     - The stage depth followed one device from a gate, so a pin at the
       rail end of every stack (a21oi_1 A2, inputisolatch_1 D) reached no
       output and stopped the target.
     - The depth walks each channel-connected stage before going on to the
       gates that it drives.
     - ``tests/test_stagefit.py::test_stage_depth_of_a_pin_at_the_rail_end_of_a_stack``.

At ss_125C_1v60, which is not built in CI yet, the plan's form leaves
clkbufkapwr_8 out in a probe build: its cell_rise misses by 1.07 of the bound
at 1.17 ns and 2.57 fF, inside a kit grid cell whose four corners were
trained. isobufsrc_2 and inputiso1p_1 passed there at 0.66 and 0.77.

8 Findings on sparse training
=============================

The plan's review of sparse training (findings P1 to P5 of its section 4)
asked for use apart from proof, the validation corner as prior, a sparsity
study and a stop rule that reads points of its own. The build keeps no stop
rule. Each arc trains a fixed count, 36 runs at the validation corner and 20
with the prior at a new corner, both taken from the study in
``reports/sparsity.md``. The table gives each finding with the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 6 32 30 27

   * - No
     - Sev
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - P1
     - H
     - A stop rule that read only interior leave-one-out errors could stop
       at 24 runs with misses at an edge node and in a grid cell with no
       trained corner.
     - No stop rule is adopted. The counts come from the study, whose full
       holdout holds every untrained node, the four edges included, and
       two points in every kit grid cell. The two stop-rule test cases of
       the finding are not written, because there is no rule to run them
       on.
     - The sparsity study. At tt_025C_1v80 the plain arm misses
       clkinvkapwr_1's cell_fall at the edge node 0.65 ns and 0.5 fF up to
       24 runs, and clkinvkapwr_16's inside the grid cell at 0.095 ns and
       0.214 pF up to 24 runs. ``tests/test_prior.py`` (training runs to
       its count).
   * - P2
     - H
     - The audit was both the stop signal and the acceptance test, so an
       arc that stopped early was written and CI's holdout then failed a
       written cell.
     - The audit of ``make lib`` and the holdout of ``make proof`` are
       apart. With proof a cell is written only when both accept it, and
       a holdout of the current fit judges ``make lib`` too.
     - ``tests/test_audit.py::test_early_stop_with_passing_audit_and_failing_holdout``
       (left out of the merged library and named as left out).
   * - P3
     - M
     - A holdout miss could trigger refinement, so the final pass proved
       nothing.
     - Training asks only for kit nodes and refines on model spread. The
       prior is chosen from the validation corner's fit record alone. The
       max_capacitance point is not run when it is the largest load,
       because that node is always trained.
     - ``tests/test_prior.py`` (training never reads a holdout point, the
       prior choice reads no holdout or audit record) and
       ``tests/test_holdout.py::test_no_holdout_point_is_a_training_point``.
   * - P4
     - M
     - A prior arm at the validation corner would hide its misses, and the
       caps skipped 32.
     - No prior arm at tt_025C_1v80, caps 12 to 36 in steps of 4, and the
       prior's own runs beside each cap.
     - ``reports/sparsity.md`` and ``tests/test_sparsity_study.py``.
   * - P5
     - L
     - The run counts left out the prior's runs.
     - The side report gives training, dropped, prior, audit and holdout
       runs per arc, the first new corner's cost with the validation
       corner's runs, and the corner from which the prior saves runs.
       ``make check-runs`` compares the records' count with the cache
       entries of a build from an empty cache.
     - ``tests/test_runcount.py`` and the ``check-runs`` step of CI.

The change was read by one reviewer who had no part in it, with the
specification, the plan, the issue, the code and the records of the first
study run. The reviewer's six findings are kept below with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 6 32 30 27

   * - No
     - Sev
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - Q1
     - H
     - When its prior dropped, an arc kept the nodes that the prior's
       refinement had picked. isobufsrc_2's SLEEP arc at tt_025C_1v50 then
       failed its plain fit on 23 nodes (fall_transition at 0.01 ns and
       0.5 fF, 0.57 of the bound), so the cell was left out at every prior
       cap from 20 to 36.
     - The arc trains again from its 12 first points, and the runs of the
       prior's picks are recorded as dropped. A failure record keeps the
       prior's reason.
     - ``tests/test_prior.py`` (a prior dropped after refinement, and a
       failed fit after a drop).
   * - Q2
     - M
     - A cell whose second arc failed lost its first arc's runs from the
       counts, so ``make check-runs`` failed on a listed miss.
     - A row for every trained arc beside the failing one.
     - ``tests/test_runcount.py::test_rows_of_a_failed_second_arc_keep_the_first``.
   * - Q3
     - M
     - ``make lib`` after ``make holdout`` wrote a cell that a current
       holdout rejected.
     - A holdout record of the current fit judges ``make lib`` too, and
       the status names it.
     - ``tests/test_audit.py::test_early_stop_with_passing_audit_and_failing_holdout``.
   * - Q4
     - L-M
     - The break-even corner was reckoned against 36 runs whatever the
       build's count without the prior.
     - It takes the build's own count.
     - ``tests/test_runcount.py::test_side_report_takes_the_build_count_without_the_prior``.
   * - Q5
     - L
     - A change of ``PRIOR`` or ``POINTS`` rebuilt nothing, ``POINTS``
       reached the validation corner's sub-make, and a prior characterised
       from a patched kit still read ``kit``.
     - The settings are a prerequisite kept in a file that changes only
       with them, the validation corner's sub-make clears them, and a
       prior must match the kit netlist's sha256 and the count of 36.
     - ``tests/test_prior.py`` (netlist digest and count refused).
   * - Q6
     - L
     - The README gave no audit runs, no prior cost and no break-even
       corner, and called the CI step ``make lib``.
     - The README's cost section gives them from the CI run.
     - README section 3.

Four cases were met while building the prior. Each changed the design, and
each was measured on the holdout points of a probe or of the study, so the
holdout at the new corners was read for these choices.

.. list-table::
   :header-rows: 1
   :widths: 5 6 32 30 27

   * - No
     - Sev
     - Failing case
     - Fix
     - Covered by
   * - D1
     - H
     - With the whole slew term carried, clkinvkapwr_1's prior fit at
       ss_125C_1v60 missed its own training point at 0.01 ns and 0.5 fF by
       1.48 of the bound at 8 runs, so the prior dropped.
     - The slew term's slow and fast limits are fitted at the new corner.
     - Probe build at ss_125C_1v60.
   * - D2
     - H
     - With a delay's centre carried, tt_025C_1v50 left all six cells out
       at 12 runs with the prior. The inverters' cell_fall missed at
       0.122 ns and 0.5 fF by 1.25 to 1.61 of the bound, and on all 49
       nodes clkinvkapwr_1's cell_fall kept a residual of 0.49 of the
       bound (rms) against 0.20 with its centre free.
     - A delay's centre is fitted at the new corner.
     - Probe builds at both new corners.
   * - D3
     - M-H
     - With a transition's centre free, clkinvkapwr_1's rise_transition at
       tt_025C_1v50 missed by 3.89 of the bound at 12 runs. With it
       carried, the first study left clkbufkapwr_8 out there at 12 to 32
       runs (fall_transition, 1.12 to 1.69) and no prior cap wrote every
       cell at both corners.
     - The remaining limits are pulled towards the prior's with a spread,
       so the data can move them as the sample grows. The second study
       wrote every cell at both new corners from 20 runs.
     - ``reports/sparsity.md``.
   * - D4
     - L
     - At four of six cells at tt_025C_1v80 max_capacitance is the largest
       load, so the holdout ran a grid corner that training always holds,
       and counted it as unseen.
     - That point is not run.
     - ``tests/test_holdout.py`` (max_capacitance points).

9 Findings on reproducible tables
=================================

The plan's review of the change for unseen corners (finding G3 of its
section 5) asked for a perturbation of one print quantum on recorded cases of
every cell, fits that do not stand when they stop at their evaluation count,
and the numeric libraries on one thread. The cause of the move was measured
first. The committed tt_025C_1v80 library equals this machine's runs to its
printed digits at 35 of clkbufkapwr_8's training nodes and at one node that
this machine did not train, (0.122 ns, 76.7 fF), and a fit here on that
training set gives the committed tables to 5e-8. So the runs did not differ
between the machines, and the fit of a given set did not either. One
refinement pick differed: the committed build trained (0.122 ns, 76.7 fF)
where this machine trained (0.023 ns, 270 fF). Replays of the arc's training
from a run at every kit node, with every figure moved by one print quantum,
changed the same pick and gave the committed tables. In one of them
rise_transition's fit at 24 runs stopped at scipy's default tolerances on a
plateau where the slew term's centre lies past the sampled range (slow limit
-1.99, centre -8.45 in ln r), at a cost 1 % above the optimum that the same
start reaches at tight tolerances (slow limit 0.026, centre -4.07). Its
leave-one-out spread at (0.053 ns, 0.5 fF) rose from 0.451 to 0.489 of the
bound, past the candidate at 0.473, so round 24 picked another node and the
last round differed by the node above. clkbufkapwr_8 alone moved because its
ranking held that near tie. Every one of the eight arcs at tt_025C_1v80 was
replayed from a run at every kit node at seeds 1 to 16 in both signs, 256
replays in all. Before the fix 5 of them changed a pick, all in
clkbufkapwr_8 and all the same one, each moving cell_fall by 1.61 %, and the
largest move of any other arc was 0.016 % (inputiso1p_1's A rise_transition).
After the fix none changed a pick, and no table entry of any arc moved by
more than 0.002 of the limit of 0.1 % or 0.05 ps, in the replays or in 32
refits of every arc at fixed training points. The figures after the fix are
the output of ``ivcornerfit reproduce`` on ``tt_025C_1v80_reproduce.json``
with the eight node cases of ``tests/cases`` at seeds 1 to 16, run at commit
412ad1e. Those before ran the same replay and refit functions with the
``stagefit.py`` of commit 664315b.

The fix was judged on the corner set of architecture section 9.4 as far as
it has been run (tt_025C_1v80, tt_025C_1v50, ss_125C_1v60, ss_n40C_1v50,
ff_125C_1v95 and sf_100C_1v65) with `make proof`. Each corner wrote the same
cells before and after (6, 6, 6, 2, 4 and 4 of 6), with the same worst holdout
share per cell but for two. At ss_n40C_1v50 isobufsrc_2's A fall_transition
no longer converges within 20000 evaluations, so the cell is left out for
that reason instead of for a holdout miss of 1.62 of the bound. At
sf_100C_1v65 the same table, which before stopped at its count and stood,
drops the prior for that arc, trains 36 runs without it and passes at 0.76
(0.78 before). The fit at ss_n40C_1v50 was traced: it creeps with the fast
limit of the slew share at zero, where the q-norm term loses its slope, and
its cost falls by 3e-6 of itself over 19900 evaluations. The one at
sf_100C_1v65 (fast limit -0.002 before) was not traced. This stands in the
pending list as ``project:transition_share_zero``.

.. list-table::
   :header-rows: 1
   :widths: 5 6 32 30 27

   * - No
     - Sev
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - G3
     - M-H
     - A clean clone on a machine of another kind wrote clkbufkapwr_8 at
       tt_025C_1v80 with 1012 of its 1295 numbers changed, up to 1.59 %
       (6.9 ps), past the rebuilt bound of 1 %. Replaying that arc's
       training from a run at every kit node with every figure moved by
       one print quantum changed the same pick in 5 of 32 replays (seeds 1
       to 16, both signs), each moving cell_fall by 1.61 %.
     - Every stage-model fit runs to convergence at tolerances of 1e-15,
       and a fit that reaches its 20000 evaluations fails as a fit that
       cannot stand. The numeric libraries run on one thread, and the side
       report names the ngspice, numpy and scipy versions and the
       processor of the build. No bound, table or rounding was changed.
     - ``tests/test_reproduce.py``: refits of every arc of every cell at
       tt_025C_1v80 in both signs, clkbufkapwr_8's replayed training at
       four seeds and every other arc's at one seed, in both signs, each
       held to 0.1 % or 0.05 ps of every written entry, and the unperturbed
       refit held to the committed library by the same limit; the limit
       tested just inside and just past. ``tests/test_stagefit.py``: a fit
       one evaluation short of convergence fails. A clean clone on a
       machine of another kind has not been run here.

The change was read by one reviewer who had no part in it, with the diff of
its two commits. The reviewer worked cases on copies, re-ran the tests with
the stage-model code of commit 664315b (the replay at seed 3 in the negative
sign failed with the 1.61 % move), replayed all eight arcs at seeds 17 to 40
in both signs (384 replays, no pick changed, no entry past 0.002 of the
limit), and reported five faults. Each was fixed as the table gives.

.. list-table::
   :header-rows: 1
   :widths: 5 6 32 30 27

   * - No
     - Sev
     - Failing case
     - Fix
     - Covered by
   * - E1
     - H
     - On arm64 the kernel prints no model name and ``platform.processor()``
       is empty (as it is on this machine), so the processor lookup raised
       and ``characterise`` stopped every cell before writing its fit.
     - The processor is named by its model name, else by the cpuinfo
       fields of its core, else by the platform, else as an unnamed
       processor of its architecture. The build never stops over the name.
     - ``tests/test_environment.py`` (arm64 cpuinfo, empty and
       ``unknown`` platform names).
   * - E2
     - M-H
     - The refit and the replay fit without the prior, so a case recorded
       at a new corner, where every arc trains with it, was refitted with a
       model that make never fits (axes changed in 6 of 8 arcs, and both
       isobufsrc_2 arcs failed to fit). README section 2.6 claimed any
       recorded case.
     - Cases record whether each arc used the prior, and the refit and the
       replay refuse an arc that did, or a case that does not say. A fit
       that cannot stand names its cell and arc. The pending row
       ``project:reproduce_cases_new_corners`` names the missing prior.
     - ``tests/test_reproduce.py`` (prior refused, fit failure named).
   * - E3
     - M
     - Every check compared this machine with itself. With the fit's
       tolerance at 3e-7 in a copy, inputiso1p_1's SLEEP rise_transition
       moved 0.72 % from the committed tables and the refit and replay
       tests still passed.
     - The unperturbed refit of the case is held to the committed
       library's tables, read from the written Liberty, to 0.1 % or
       0.05 ps. Axes match to the tenth decimal that the library prints.
     - ``test_refit_gives_the_committed_library``, which fails on the
       same copy.
   * - E4
     - M
     - Only clkbufkapwr_8's node case was replayed under perturbation,
       although the README said the tests held every arc, and three arcs
       have nearer picks (inputiso1p_1 SLEEP at 28 runs with a gap of
       0.25 %, isobufsrc_2 A at 16 runs with 0.47 %, clkinvkapwr_16 at 32
       runs with 1.4 %, against 0.89 % for clkbufkapwr_8).
     - Every other arc is replayed at the fixed seed in both signs.
     - ``test_replayed_training_of_every_other_arc_holds`` and
       ``test_every_arc_has_a_node_case``.
   * - E5
     - L
     - Replay rows named only the cell, an axis that moved without changing
       its length read as unchanged in the note, and the environment named
       no BLAS, so two BLAS libraries on one processor showed as one row.
     - Rows name the arc, the note names the axis that changed, and the
       environment names numpy's and scipy's BLAS and versions.
     - ``tests/test_reproduce.py`` (axis notes), ``tests/test_environment.py``.


10 Findings on the audit and the corner study
=============================================

The plan's review of the change for unseen corners (findings G4 and G5 of its
section 5) asked for an audit trigger at 0.7 of the bound with training and
audit below a 7 by 7 sweep, audit points just off their nodes, and a corner
study whose judging corners had shaped nothing. The corner sets were committed
in ``scripts/corner_sets.toml`` at commit 814155a before any of their corners
was run. ``make corners`` then built every cell at the eight corners of the
choosing set in three arms (36 runs without the prior, and 20 or 36 with it),
first with the 8-point random audit at commit 0d33bc4 and then with the
directed audit. The counts of the audit were chosen on those builds. The
judging set was run once after that, with the audit and the default fixed.
A first start of the judging set was stopped before its figures were read,
because a second reading of the audit's code by one reader who had no part in
it, with probes on copies of the study's records, found the seven faults A1 to
A7 below. Only one log line of that start was seen (clkinvkapwr_4
accepted by the holdout at ff_025C_1v50), and the fixes were judged on the
choosing set again before the judging set ran.

With the default of 20 runs and the prior, the first audit wrote 42 cell
corners of 48 over the choosing set where the holdout wrote 35, so 7 were
false accepts. The directed audit wrote 35 and had 1 false accept
(clkinvkapwr_16 at ss_n40C_1v50, 1.12 of the bound in an inner kit cell), and
it left out one cell that the holdout accepts, at a point past the bound that
the holdout does not hold. Over the judging set it had 2 false accepts of 24
(1.03 and 1.01 of the bound), where the first audit, run there afterwards
at commit 0d33bc4 for comparison only, had 5. ``reports/corners.md`` gives
every figure, and the remaining false accepts stand in the pending list as
``project:audit_false_accepts``. The table gives each finding with the test or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 6 32 30 27

   * - No
     - Sev
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - G4
     - M
     - An audit that adds points past half the bound would grow on most
       arcs, because 5 of 8 arcs at tt with 36 runs have a holdout worst past
       0.5, and a user's path would then cost more than a 7 by 7 sweep.
       Audit points at untrained edge nodes would fall on holdout nodes.
     - A point past 0.7 of the bound and within it adds the nearest candidate
       on each side, smaller loads and slower slews first, up to 3 per arc
       after the first 9, so training and audit stay at 48 runs or fewer for
       36 training runs and at 32 or fewer for the 20 of a new corner. Edge
       points sit at 0.08 of a kit interval off their node, and every
       candidate clears the holdout's positions and the dense nodes.
     - ``tests/test_audit.py`` (``test_point_past_the_trigger_adds_points_that_find_a_miss``,
       ``test_point_just_below_the_trigger_adds_none``,
       ``test_added_points_stop_at_the_count``,
       ``test_points_apart_from_training_holdout_and_dense_nodes``), and the
       audit's runs per arc over the choosing set in ``reports/corners.md``.
   * - G5
     - M
     - A corner study judged on the corners that had shaped the method would
       report what the method was fitted to: the CI corners chose the prior's
       count, and three corners outside CI shaped this change.
     - Two sets named before any run: a choosing set that holds every corner
       used so far and spans tt, ss, ff, sf and fs, -40 to 125 C and 1.40 to
       1.95 V, with two shipped corners characterised as if new, and a judging
       set of four corners disjoint from all of them, run once after the
       defaults are chosen.
     - ``scripts/corner_sets.toml`` at commit 814155a, the set checks in
       ``tests/test_corner_study.py::test_bad_sets_fail`` (a corner named
       twice, in both sets, or unparseable), and ``reports/corners.md``.
   * - A1
     - M
     - An arc whose prior was dropped kept the dropped runs and still ran the
       whole audit, so isobufsrc_2's A arc at sf_100C_1v65 cost 51 runs of
       training and audit.
     - Points added past the trigger stop at 48 runs of training, dropped
       runs and audit together, and the study reports the largest sum per
       arc.
     - ``test_added_points_stop_at_a_sweep_of_runs``, and the row of the
       largest training and audit runs per arc in ``reports/corners.md``
       (48 at most).
   * - A2
     - M
     - The corner sets compared names as text, so ss_n40C_1v50 and
       ss_n040C_1v50 passed as two corners, and ff_n040C_1v65 as not shipped.
     - Corners are compared by process, supply and temperature.
     - ``test_bad_sets_fail`` (the three spellings).
   * - A3
     - M
     - The audit paired the cell's arcs with the fit's without comparing
       them, so a fit with an arc missing was accepted on the other alone,
       and training nodes off the grid passed.
     - The audit, the holdout and the Liberty writer refuse a fit whose arcs
       differ from the cell's, and the audit and holdout refuse training
       nodes that are not distinct nodes of the grid.
     - ``test_garbled_arcs_of_a_fit_fail``.
   * - A4
     - L
     - Dense-node clearance was checked on the first table's axes only.
     - The four tables of an arc must share their axes, or the arc fails.
     - ``test_garbled_arcs_of_a_fit_fail`` (axes).
   * - A5
     - L
     - The study's table said "not fitted" for a cell whose own fit failed.
     - "fit failed" for a cell's own failure, "not fitted" only after the
       reference inverter's.
     - ``reports/corners.md``.
   * - A6
     - L
     - The report's text on the audit's placement disagreed with the code.
     - The text was written again from the code's regions.
     - ``reports/corners.md``.
   * - A7
     - L
     - A point added past the trigger could sit beside a node that an audit
       point already sat beside.
     - Added points keep off trained nodes and nodes already held.
     - ``test_added_points_clear_nodes_already_held``.

11 Findings on convergence
==========================

The plan's review of the changes for convergence (finding K2 of its section 6)
asked that a fit ended in reduced form never pass its fixed parameters to
another corner as a prior's shape. The change of architecture section 5.8 ends
a transition fit that stops at its evaluation count as its reduced form, with
the fast-input share fixed at 0, when the reduced form converges and fits the
training points within 0.01 of the bound, in root mean square, of where the
full fit stopped. It also lets the reference inverter's converged stage
parameters serve the other cells of its corner when its own fit misses a
training point. The recorded fits of ``tests/cases/fade_cases.json`` were taken
from a rerun of ``make corners`` at commit f176dc2, whose report matched the
committed one in every figure. The change was then read by one reviewer who
had no part in it, with probes on those cases. The reviewer found the faults
R1 to R7 below, and each was fixed before ``make corners`` was run with it.
The table gives each finding with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 6 32 30 27

   * - No
     - Sev
     - Failing case
     - Fix
     - Covered by
   * - K2
     - M
     - A fit ended in reduced form at tt_025C_1v80 would be carried to a new
       corner with placeholder values of its faded term, where the same
       slew term is live, and its error would land in the slowest-slew row.
     - Faded terms are named in the fit record under ``faded``. A prior
       whose fit was reduced carries no slew-term shape (see R1).
     - ``test_reduced_prior_term_is_fitted_in_full_from_neutral_start``,
       ``test_garbled_faded_terms_of_a_prior_fail``.
   * - R1
     - M
     - The first guard against K2 left only the faded fast limit out of the
       prior's start. That limit was never pulled, while the reduced fit's
       centre, steepness and q, which lie in a valley that the faded term
       left flat, were still pulled. Two reduced fits of the same runs at
       equal root mean square gave tables 1.39 and 2.06 of the bound apart
       at an untrained node.
     - A reduced prior gives no slew-term shape at all: the whole term starts
       from the neutral values with no pull.
     - ``test_reduced_prior_term_is_fitted_in_full_from_neutral_start``
       (start and residual count). The reduced prior's correction surface
       is still carried, so two such priors give different fits
       (``test_reduced_prior_shape_does_not_reach_the_new_fit``, a listed
       miss).
   * - R2
     - M
     - At a corner whose reference inverter is left out, ``make
       check-theta`` and ``make report`` still stop, and the slew-form study
       read the reference's first arc.
     - The θ check cannot run without the reference's written tables, so
       it fails there, as a check that cannot run must. The slew-form study
       takes the reference's stage parameters as characterise does. Every
       corner of CI writes its reference.
     - The stop of ``make check-theta`` stays; ``flow.reference_stages`` in
       ``scripts/slew_form_study.py``.
   * - R3
     - L
     - No test ran the hand check of τ_P from a converged record that
       missed a training point.
     - A test on the recorded reference of fs_125C_1v50.
     - ``test_hand_check_of_the_reference_runs_from_its_converged_fit``.
   * - R4
     - L
     - Every cell waited for its four fits before its training check, so a
       later stop could replace an earlier miss as the reason and cost
       another minute.
     - Only the reference inverter waits. Every other cell is judged at its
       first miss.
     - ``test_other_cell_is_judged_at_its_first_training_miss``.
   * - R5
     - L
     - Under a prior the root mean square of the fade decision counted the
       shape pulls.
     - It is taken over the training misses alone.
     - ``test_fade_decision_reads_the_misses_and_not_the_prior_pulls``.
   * - R6
     - L
     - A standing reference record without an arc raised IndexError
       instead of a clear error.
     - It is read as garbled.
     - ``test_reference_record_without_an_arc_is_garbled``.
   * - R7
     - L
     - The Makefile named the wrong commit for the earlier study's figures,
       and comments named the study of the cases loosely.
     - Reworded: the earlier figures are a copy of ``reports/corners.json``
       as committed at f176dc2 and written at 8642dc5, and the cases come
       from a rerun of the study at f176dc2.
     - ``Makefile``, ``stagefit.py``.

12 Findings on the checks in their place
========================================

The plan's review of the checks in their place (findings K1 and K3 of its
section 6) asked for θ to be judged by the cell's own drive current and for
the holdout's direct runs to be held to their share of the step error. The
change runs each arc and output edge of every cell in DC, with the related
input at its final level, the side inputs in the arc's side state and the
output held at its starting rail, and judges the fit's load-slope ratio to
clkinvkapwr_1 against the ratio of the holding source's currents within 5 %.
Each arc's worst holdout point is run again at a step four times finer. The
same change leaves every read of a written Liberty file to signoff, writes
cell_footprint and ships every deck template in the wheel. It was then read
by one reviewer who had no part in it, with probes in a copy of the project
on the build of commit 7530363. The reviewer found the faults T1 to T5 below,
and each was fixed before the CI run that closed the change. The table gives
each finding with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 6 32 30 27

   * - No
     - Sev
     - Failing case
     - Fix
     - Covered by
   * - K1
     - M
     - The width ratio of the output devices is not the drive ratio: the
       kit's device models are binned by width (inputiso1p_1's falling θ at a
       step is 13.4 % above its nfet width ratio at ss_125C_1v60), and
       isobufsrc_2's NOR output conducts through two of its four pull-down
       nfets and a two-high pull-up stack.
     - ``decks/drive.sp`` runs the cell itself in each arc's side state and
       takes the holding source's current over clkinvkapwr_1's. The width
       ratio stays printed. A current that flows the way of the other edge
       fails the row.
     - ``test_current_ratio_against_a_hand_ratio``,
       ``test_pull_up_current_taken_for_a_falling_output_fails``,
       ``test_route_tolerance_edges``, ``test_garbled_dc_result_fails`` and
       ``test_missing_or_garbled_dc_measure_fails``; ``make check-theta`` at
       every corner of CI. θ at a step input met the current ratio within
       3.9 % on every row of the three corners, while the one-stage fit of
       each two-stage arc missed it by -5.1 % to -14.5 % on 14 rows, which
       stand on the pending list as ``project:theta:...``.
   * - K3
     - L
     - The holdout's runs use the step rule of training, while the budget
       gives the step 0.2 of the bound, so a table could pass the bound
       against runs that err themselves.
     - Each arc's worst holdout points are run at a step four times finer
       (see T2) and may move no figure by more than 0.1 of the bound, taken
       on the finer run. An arc past that runs its whole holdout at the
       finer step.
     - ``tests/test_holdout.py`` (shares of 0.0999 and 0.1001, the worst
       point in both orders, a garbled finer run, an arc judged on its
       finer runs) and ``tests/test_runcount.py``. In a proof build of
       commit 5d93752 on this machine the largest share was 0.108
       at tt_025C_1v80 (inputiso1p_1 A->X rise_transition at 1.17 ns and
       1.76 fF), 0.087 at tt_025C_1v50 (inputiso1p_1 SLEEP->X) and 0.103 at
       ss_125C_1v60 (inputiso1p_1 A->X at 1.17 ns and 0.668 fF).
       inputiso1p_1 A->X at tt_025C_1v80 and ss_125C_1v60 and isobufsrc_2
       A->X at tt_025C_1v80 (0.102) ran their holdout at the finer step,
       where each arc's worst share moved by 0.001 of the bound at most and
       every cell stayed written.
   * - T1
     - H
     - A failing θ row that the pending list named passed whatever its size.
       With clkbufkapwr_8's fitted edges swapped the rows moved to +32.3 %
       and -33.4 %, and with isobufsrc_2's falling A-arc θ halved to
       -57.3 %, and ``make check-theta`` still exited 0.
     - θ at a step input, from the written tables, is judged against the
       current ratio within 5 % on every row, and such a miss cannot be
       listed. A listed miss of the fit ratio stands only while its error
       lies within one percentage point of the error its pending row
       records, and a row that records none fails.
     - ``test_theta_at_a_step_tolerance_edges``,
       ``test_listed_miss_that_moves_past_a_point_fails``,
       ``test_listed_miss_of_theta_at_a_step_still_fails``,
       ``test_listed_miss_without_its_recorded_error_fails``,
       ``test_recorded_build_meets_the_committed_pending_list`` and
       ``test_listed_rows_catch_a_swapped_or_halved_fit`` (both plants of
       the finding against the committed pending list).
   * - T2
     - M
     - The step check ran only the point with the largest share of the
       bound, where the step error is small. At ss_125C_1v60 inputiso1p_1
       A->X moved 0.031 there, but 0.103 at 1.17 ns and 0.668 fF
       (rise_transition), a point that a run of the whole holdout at the
       finer step found.
     - For each table the worst point and the point whose run took the
       largest time step against that figure's bound are run at the finer
       step, and an arc past 0.1 at any of them runs its whole holdout
       there.
     - ``test_loosest_step_is_checked_beside_the_worst_point`` (both
       orders) and ``test_run_without_its_time_step_fails``; the proof
       build of CI.
   * - T3
     - M
     - The one-cell files were read through a configuration of another
       name, so a cell rightly left out needed a second pending row, which
       nothing asked for, and its absence failed CI.
     - The one-cell files are read by a variant of
       ``signoff/ivcornerfit.toml`` (``-D part=-cells``), whose name stays
       under the file's, so one ``ivcornerfit:liberty:CELL/CORNER/present``
       row covers both.
     - A probe with isobufsrc_2's one-cell file removed at ss_125C_1v60
       and one pending row gave SIGNOFF OPEN, exit 0.
   * - T4
     - L
     - After ``make check-cells`` was removed, a library written at a
       corner outside CI was read by nothing.
     - ``make signoff-corner CORNER=C`` writes a configuration of the merged
       library and one of the one-cell files, each naming the cells written
       there, and runs signoff's liberty check on both.
     - ``tests/test_signoffconfig.py``, and a run on the prior-20 build of
       ss_n40C_1v50 of the corner study (10 of 10 items in each).
   * - T5
     - L
     - For one output edge both arcs of a two-input cell bias devices of
       equal width, so the current route cannot tell their stages apart.
     - Stated in README section 3.1. A stage taken from the other arc shows
       only where the two arcs' fits differ by more than 5 %.
     - None beyond ``make check-theta``.

13 Findings on the slow-input term
==================================

The plan's review of the change for unseen corners (finding G2 of its
section 5) found that the slow-input term, which reached the load only
through r = d_step / s, could not follow how the lag under a slow input
grows with the load. The change gives the term a load dependence of its own
(README section 2.2). In a one-stage arc and in every transition, r weighs
the parasitic and load parts of the step delay by a fitted load weight. In
a two-stage delay r stays load-free, and the output stage adds its own lag,
which fades once its load term outgrows the input slew. A DC sweep of every
arc gives the input levels V_20, V_50 and V_80, against which the reference
inverter's fitted slow limits are checked. The forms were compared on runs
of every kit node and of the holdout's off-node points of clkinvkapwr_1 and
both arcs of inputiso1p_1 at sf_100C_1v65 and ff_125C_1v95
(``reports/slow_input.md``). The change was then read by one reviewer who
had no part in it, with probes in a copy of the project on commit 9cfb6d5,
and the reviewer found the faults S1 to S5 below. The table gives G2 and
each finding with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 6 32 30 27

   * - No
     - Sev
     - Failing case
     - Fix
     - Covered by
   * - G2
     - H
     - At sf_100C_1v65 the ratio form missed clkinvkapwr_1's cell_fall by
       3.20 of the bound at 1.5 ns and 3.6 fF although its slow limit
       matched the transfer curve, and inputiso1p_1's fits missed their own
       training points at 1.5 ns (2.27 and 2.84 of the bound there, 1.31 and
       1.11 at ff_125C_1v95). A failing reference fit stopped every cell of
       its corner.
     - The load form of README section 2.2. The levels of the transfer
       curve are a second route for the fitted slow limits and never enter
       a fit.
     - ``tests/test_slow_input.py``: every arc of both cases passes in the
       load form (worst 0.78 of the bound) and the reference fails in the
       ratio form. The corner study at commit 92f4941 wrote 90 of 96 cell
       corners over its choosing set with the new default, against 77 for
       the best arm of the ratio form at a8421e7 (``reports/corners.md``).
   * - S1
     - H
     - The fitted slow limits of clkinvkapwr_1 missed the transfer curve's
       at every corner of CI (tt_025C_1v50 cell_fall +0.005 against -0.054,
       wrong in sign). Direct runs at 0.5 fF show the static limit reached
       only far past the grid: cell_fall over slew is +0.106 at 1.5 ns and
       -0.040 at 50 ns against -0.054 from the curve.
     - The kit's slowest slew of 1.5 ns leaves the limit an extrapolation.
       Each row that misses is a listed miss with its difference
       (``project:slow_limit:...``). Training runs past the grid's slowest
       slew, which would give the fit the static regime, are not built.
     - ``test_slow_limit_just_past_its_tolerance`` and
       ``test_slow_limit_listing``; ``make check-theta`` at every corner of
       CI.
   * - S2
     - M
     - At ss_125C_1v60 the curve gives +-0.0073 for the delays, so a swapped
       edge or a factor of 2 moves a limit by 0.015 at most, inside the
       tolerance of 0.025. The two transitions share one curve, so their
       swap never shows.
     - A row whose limit lies within half the tolerance of zero is marked
       as unable to tell a swap, and the comment states where the check
       catches one.
     - ``test_limit_near_zero_is_marked_as_unable_to_tell_a_swap`` and
       ``test_slow_limit_catches_a_swapped_edge_or_a_factor_of_two``.
   * - S3
     - H
     - The commit under review failed its tests (recorded priors of the
       ratio form were refused by fits of the load form) and its hand check:
       t_apd at 0.023 ns came out +10.17 % against the copy run at
       tt_025C_1v80, +3.9 % in the ratio form.
     - The recorded cases were written again from the build of the load
       form, and cases kept in the ratio form are fitted in it. The t_apd
       row is a listed miss against ``project:edge_capacitance``: the load
       form meets the capacitor run within 1 %, and a real input loads the
       falling output less than C_G does.
     - ``test_reference_case_rows`` and ``test_listed_miss_of_a_reference_row``;
       ``make check-hand`` at every corner of CI.
   * - S4
     - M
     - The flow had no setting for the form and the fit record did not name
       it, so the adoption rule could not be checked against the ratio form
       on the grown choosing set.
     - ``SLOW_FORM=ratio|load`` reaches ``ivcornerfit characterise
       --slow-form``, is part of the training settings and is kept in the
       fit record.
     - ``test_slow_form_is_a_build_setting``. The ratio form's figures over
       the grown choosing set are those of its study at a8421e7, whose fit
       code differs from this commit's ratio form in comments only, while
       the holdout has since gained the step check of K3. A rerun of the
       ratio form at commit 9410e28 was stopped after 5 of 48 builds, so
       the comparison is not made on one commit.
   * - S5
     - L
     - The transition's hand limit took the slew derate, which its table
       cancels, so a derate of 0.5 would halve it.
     - Only the delay's limit carries the derate.
     - ``test_derate_scales_the_delay_limit_and_not_the_transition``.

After the review the change's own tests found one more fault, which stands
as a listed miss. In the load form one print quantum in every run changes a
refinement pick of clkbufkapwr_8 at tt_025C_1v80 under five of eight seeds
and signs, and of inputiso1p_1's SLEEP arc, and the refit of the recorded tt
case moves inputiso1p_1's SLEEP->X cell_fall by 0.34 %, 3.4 times a tenth of
signoff's rebuilt bound. The load weight of a transition and the output
stage's lag are weakly held by the data, so the fit moves along them. The
cases are listed misses of ``tests/test_reproduce.py`` and stand on the
pending list as ``project:reproducible_load_form``. Builds on this machine
repeat their tables, and signoff's rebuilt check passed.

14 Findings on the drive families, the holdout's search and the CI budget
==========================================================================

After five corners outside every named set wrote 29 of 30 cells in proof,
the plan changed its sections 3, 6.2, 9.5, 10.2 and 12 (further drive
families with committed libraries, a holdout that searches around its near
misses, chain sizing, the CI budget on two cores). One reviewer who had no
part in the change read the specification, the whole plan and the built
code and found the faults L1 to L5. The table gives each with the test or
run that covers it, or the pending row of a part not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 6 32 30 27

   * - No
     - Sev
     - Failing case
     - Fix
     - Covered by
   * - L1
     - H
     - Chain sizing tapered by input capacitance with α / ln α. The
       clkbufkapwr inputs grow only from 2.1 to 7.4 fF over drives 1 to 16,
       and each buffer carries a parasitic delay of about 7 to 12 τ_P, so at
       100 fF and 0.1 ns the rule picks 1, 16, 16 (437 and 450 ps from the
       kit's tables) where one clkbufkapwr_16 takes 198 and 213 ps.
     - α minimizes (α + p) / ln α with the family's fitted p, every chain up
       to n + 1 stages is timed from the tables, and a pick more than 10 %
       slower in ngspice than the fastest chain is a listed miss (9.5).
     - Not built: ``project:chain_sizing``.
   * - L2
     - H
     - The budget of 45 minutes on two cores did not add up. A clean clone
       of 5346c65 pinned to two cores took 3632 s, its tests alone 1525 s,
       and with two pytest workers one test deleted a figure from a recorded
       case that a later test on the same worker read, so the suite failed
       there while it passed on eight workers.
     - Every row is set from a measured two-core run of the current commit
       (10.2). Each test reads its own copy of a recorded case, and a guard
       at the end of the session fails the suite when a shared case or its
       file was changed. Refits, replays and ngspice fixtures that several
       tests judge are made once per session and shared by the workers. The
       fit batches its finite-difference Jacobian and keeps its carried
       prior, with byte-identical libraries, and each arc's DC runs share
       one ngspice session.
     - ``tests/test_recorded.py`` (a test that changes a shared case fails
       its session on one and two workers, one that changes its own copy
       passes, a session run is made once over two workers);
       ``tests/test_fit_cost.py``; the suite in reverse order and on one,
       two and eight workers; the step table of a clean clone's
       ``.ci/run`` pinned to two cores (README section 3.3).
   * - L3
     - M
     - Committed family libraries were tied to no code, so a change to the
       correction clip that moves only a clipping drive's tables would pass
       both a replay of one cell per family and signoff's re-simulation of
       the old tables.
     - CI fits every committed family cell again from its committed runs
       and a ``[[rebuilt]]`` entry of a second configuration holds the
       committed files to that rewrite (3).
     - Not built: ``project:drive_families``.
   * - L4
     - M
     - The project cannot lock its own families limits, so a missing cell
       could be dropped from them with no pending row.
     - The families limits are locked when the first family is filed, and
       a test holds the list to the further cells of ``cells.toml`` (3).
     - Not built: ``project:drive_families``.
   * - L5
     - L
     - The holdout's search depends on table values near its trigger:
       isobufsrc_2's A->X fall_transition at tt_025C_1v50 lies at 0.69 of
       the bound, within signoff's rebuilt tolerance of 0.7.
     - The same points are claimed only for equal tables, the side report
       lists the added points, and a replay with the tables moved by one
       print quantum lists each arc whose points or verdict change (6.2).
     - Not built: the holdout's search is the next repair. It belongs to
       the unseen-points gate, so it stands on no pending row.

The repair of L2 (a guard and per-test copies of the recorded cases, runs
shared by the pytest workers, a batched Jacobian and a kept prior in the
fit, pinned numeric kernels, and one DC session per arc) was then read by
one reviewer who had no part in it, with probes in a copy of the project.
The reviewer found the faults T1 to T9 below. The fit itself was found
bit-for-bit equal to the code before the repair on every recorded case and
fade attempt probed, with the kernels held.

.. list-table::
   :header-rows: 1
   :widths: 5 6 32 30 27

   * - No
     - Sev
     - Failing case
     - Fix
     - Covered by
   * - T1
     - H
     - A pending row for the holdout's search named the unseen-points gate,
       which the pending check refuses.
     - The row was dropped. The weakness stands in the closing note of the
       repair and in the plan (6.2), and the search is the next repair.
     - ``tests/test_pendingcheck.py::test_committed_list_passes``
   * - T2
     - H
     - The strict lists of pick changes in ``tests/test_reproduce.py`` were
       those of an Intel Xeon; on the AMD EPYC five cases failed with and
       without the repair.
     - The recorded cases, samples and lists were made again with the
       pinned kernels, and ``project:reproducible_load_form`` gives this
       machine's figures.
     - ``tests/test_reproduce.py``
   * - T3
     - M-H
     - The tables follow the scipy release: under scipy 1.16.3 against
       1.17.1 every fit of the recorded ss_125C_1v60 case changed and
       inputiso1p_1's SLEEP->X fall_transition moved 0.51 %, while the
       package asked only for scipy 1.16 or newer.
     - ``constraints.txt`` pins numpy and scipy for ``make venv``.
     - ``tests/test_environment.py::test_numeric_libraries_are_the_constrained_releases``
   * - T4
     - M
     - numpy 2.3.5 names no target X86_V4, so the pin left its AVX-512
       kernels on with only a hidden ImportWarning, and no record said so.
     - The side report's BLAS column names numpy's dispatch targets and the
       OpenBLAS core, and a numpy that still dispatches AVX-512 kernels
       stops the fit.
     - ``test_avx512_dispatch_is_refused``, ``test_avx2_dispatch_stands``
       and ``test_blas_names_the_core_and_the_dispatch``
   * - T5
     - M
     - OpenBLAS runs a forced core without checking it: a forced SkylakeX
       core died with an illegal instruction on this AVX2 machine, so a
       forced Haswell core would kill a machine without AVX2.
     - The core is forced only where ``/proc/cpuinfo`` lists avx2 and fma.
     - ``test_avx2_machine_needs_both_flags`` and
       ``test_avx2_machine_without_cpuinfo_keeps_its_own_kernels``
   * - T6
     - L
     - A test that wrote a case's file before any test read it passed the
       guard.
     - The guard compares every file of ``tests/cases`` with the digests
       taken as the session began.
     - ``test_file_written_before_any_read_fails_the_session``
   * - T7
     - L
     - The shared folder of session runs was chosen by an inherited
       environment variable, so a pytest started inside a worker kept its
       runs outside its own session.
     - The fixture asks pytest-xdist's own worker input.
     - ``test_session_run_is_made_once_and_every_reader_gets_a_copy``
   * - T8
     - L
     - The batched fit was held to the plain one only within a tenth of the
       rebuilt bound, while the claim is equality.
     - The test asserts equal tables.
     - ``test_batched_jacobian_gives_the_plain_fit``
   * - T9
     - L
     - pytest-reverse was added but nothing ran the suite in reverse.
     - The suite was run once in reverse order and on one, two and eight
       workers at the submitted commit, and the closing note of the repair
       names every order dependency found. CI runs the suite in
       pytest-xdist's order only.
     - The closing note of the repair.
