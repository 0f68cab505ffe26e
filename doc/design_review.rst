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
and section 4 the findings on the changes that the first build made to the
plan after measuring.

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
     - ``tests/test_secondroute.py::test_theta_per_edge_against_width_ratio``
       for the inverters. isobufsrc_2 is not built yet (pending row
       ``ivcornerfit:liberty:sky130_fd_sc_hd__lpflow_isobufsrc_2/tt_025C_1v80/present``).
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
       ``tests/test_liberty_figures.py::test_max_capacitance_rule``. The
       direct run at each new corner is not built yet (pending rows
       ``ivcornerfit:liberty:tt_025C_1v50/present`` and
       ``ivcornerfit:liberty:ss_125C_1v60/present``).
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
     - The ``[[fault]]`` entry, not built yet (pending row
       ``project:faults:clkinvkapwr_4_x0_long``).
   * - R8
     - M
     - A sense fault patched into ``cells.toml`` is undone by the derivation
       from the function, or it stops the build.
     - The patch changes the code in the Liberty writer that emits
       timing_sense (8.4).
     - The ``[[fault]]`` entry, not built yet (pending row
       ``project:faults:isobufsrc_2_sleep_sense``).
   * - R9
     - M
     - The accuracy budget had no share for simulation error, and a time step
       tied to the stop time errs by up to 0.59 of the bound. A 28-point cap
       is thin, and the 1/θ fault needs clkinvkapwr_16 to pass.
     - Budget shares per part, a step of a tenth of the ramp and of the
       expected output transition with reltol 1e-4, and a cap of 36 points
       (4.2, 5.4, 10.1).
     - ``tests/test_spice.py::test_step_rule_against_four_times_finer`` and
       the holdout of clkinvkapwr_16 at tt. The two new corners are not
       built yet (pending rows of tt_025C_1v50 and ss_125C_1v60).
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
     - ``tests/test_liberty.py``, and the ``make check-cells`` step of CI,
       which reads every per-cell file in OpenSTA.
   * - S4
     - L-M
     - Pin capacitance had no check by a second route.
     - Compared at one input pin with a second simulation (9.2).
     - ``tests/test_capacitance.py::test_pin_capacitance_second_route``
