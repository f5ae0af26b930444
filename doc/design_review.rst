#############
Design review
#############

Each review of the plan of iscorr worked concrete cases through it, and each case that failed is carried here into
the tool as built. A row gives the failing case, its severity, the fix or the reason there is none, and the test or
run that covers it. The design review gave its smaller points S1 to S3 no severity of their own. A row whose part is
not built yet names its row on ``signoff/pending``. Tests are named by file and function under ``tests/``. The
signoff run is ``signoff run signoff/iscorr.toml``, which judges the written pad, sg13g2_IOPadOut4mA. The reference
manual iscorr describes each mechanism in full.

Findings of the design review of the plan
=========================================

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 33 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - IBIS orders C_comp by value, but the check read it by corner. The slow corner holds the largest value, so a
       sound model missed its C_comp bound at slow and at fast.
     - high
     - Fixed. The writer emits ``[C Comp Corner]`` beside the C_comp ordered by value, and the check reads it. A file
       without that keyword is paired by rank with the transistor's driver-off charge at the three corners, and the
       check says so. The built pads also hold the largest value at slow. For sg13g2_IOPadOut4mA, ``iscorr
       extract`` gives 113.7 fF at slow, 108.6 fF at typ and 103.4 fF at fast.
     - Row Out4mA_ccomp at slow in the signoff run, at 4.4 % of the allowance.

       * ``tests/test_check.py::test_ccomp_paired_by_rank_without_corner_keyword``
       * ``tests/test_check.py::test_ccomp_from_corner_keyword``
       * ``tests/test_ibis.py::test_c_comp_ordered_and_corner_kept``
   * - R2
     - With the rising and falling tables swapped, the playback is the transistor waveform inverted and half a period
       late. Rise time, fall time and duty cycle still agree, so the rows named for this fault could not fail.
     - high
     - Fixed. The level windows start from the stimulus edges offset by the transistor's delay, and both decks share
       them (``Windows`` in ``iscorr/metrics.py``, ``run_point`` in ``iscorr/checkpoint.py``). This ties the swap to the
       level rows.
     - The ``[[fault]]`` entries swapped_waveforms_high and swapped_waveforms_low in the signoff run at commit
       1b4868d. The swapped file misses Out4mA_high and Out4mA_low by 3600 mV at fast, iovdd at every corner.

       * ``tests/test_metrics.py::test_levels_of_an_inverted_waveform_keep_their_order``, in which the levels of
         an inverted waveform keep their order in the windows of the upright one, and its edges are refused
   * - R3
     - sg13g2_IOPadIn has no c2p, so the network had no source and the probe stayed flat. The bench failed at every
       corner, and the pad could neither pass nor be listed.
     - high
     - Not built yet. An input model needs the receiver form of the network with a source behind the line, and its
       switching at p2c is compared with Vinl and Vinh. The same row carries the Vinl and Vinh rule of C3.
     - ``iscorr-plan:pads:sg13g2_IOPadIn``
   * - R4
     - The cache key held the deck and the analysis line but not the values altered between points. The two V-t
       fixtures differ only in an altered source, so the second one got the first one's waveform and the Ku and Kd
       system became singular.
     - high
     - Fixed. The key is the SHA-256 of the deck with every include read in, each alter and analysis line, the saved
       vectors, the corner, the libngspice file and the OSDI files.
     - * ``tests/test_cache.py::test_altered_source_value_is_simulated`` runs the two V-t fixtures that differ only
         by ``alter vfixture``.
       * ``tests/test_cache.py::test_key_changes_with_every_part``
   * - R5
     - The order rule for the min, typ and max columns also judged the clamp tables. Clamp current follows
       temperature rather than drive, so every sound file got the finding and the min and max swap fault had nothing
       left to fail.
     - high
     - Not built yet. The rule belongs to the column-order finding, whose row restricts it to pull-up and pull-down
       between 0 V and iovdd, ``[Ramp]``, V-t timing, ranges and C_comp.
     - ``iscorr-plan:findings:column_order``, with the planted fault ``iscorr-plan:faults:minmax_swap``.
   * - R6
     - The far-end waveforms of current-limited pads are staircases, and a plateau just under a threshold let a 1 %
       current error move a rise time by 29 %. At slow the far end of the 4 mA pad had not settled within a 20 ns half
       period, so the level windows averaged a ramp.
     - high
     - Fixed, with the crossing limit changed as in C1. The half period starts at 20 ns and doubles, at most six
       times, until the transistor's probe settles within 5 mV. Each pad and corner needs three well-posed points,
       and the check lists the ill-posed ones with their reasons.
     - Row Out4mA_points. ``python3 bench/crossing_limit.py`` at commit 04172c5 counts the well-posed points of the
       fifteen gate networks at the check's crossing limit: 7 to 13 for the rise time, fall time and duty cycle of
       sg13g2_IOPadOut4mA and 12 to 15 for those of sg13g2_IOPadOut16mA, at each corner. The least, 7, is the figure
       of Out4mA_points at fast in the signoff run of CI at commit d98b7c5.

       * ``tests/test_metrics.py::test_staircase_near_80_is_ill_posed``
       * ``tests/test_metrics.py::test_unsettled_low_level``
       * ``tests/test_metrics.py::test_settling_limit``
       * ``tests/test_check.py::test_ill_posed_metric_leaves_the_others_gated``
   * - R7
     - No maximum time step was set. A 1 ns step overstated the rise time of sg13g2_IOPadOut30mA at slow by 5.4 %
       before the run stopped, and the default step of 10 ps made the check runs far too long and too large.
     - medium
     - Fixed. The step starts at 0.93 times the smaller of 0.2 ns and a fifth of the line delay, and halves, at
       most six times, until each 20 % to 80 % edge of the transistor's probe holds 20 time points. It then halves,
       at most four more times, until the transistor's well-posed metrics stop moving (G2). ngspice sets no
       breakpoint where a delayed edge reaches the far end, so a step chosen for the line alone can leave a fast
       far-end edge with a handful of points.

       Transient decks use Gear integration. Trapezoidal integration stopped sg13g2_IOPadOut4mA at fast on
       heavy_load with ``Timestep too small`` at 127.7 ns, in a quiet stretch of the waveform. Gear moved the edge
       times of the V-t fixtures by 0.04 % or less.
     - The signoff run and the budgets in the manual.
   * - R8
     - A good model's level error is a few tenths of a millivolt, and signoff's unit guard read it as a figure that
       had lost its prefix. A 20 mV row failed on a good model.
     - medium
     - Fixed. The playback benches in ``signoff/iscorr.toml`` list ``high_error_mv`` and ``low_error_mv`` in
       ``as_printed``.
     - The level rows pass in the signoff run of CI at commit d98b7c5, with worst level errors of 0.063 mV
       (Out4mA_high) and 0.024 mV (Out4mA_low), both at slow and both below 1 mV.

       * ``tests/test_configuration.py::test_every_playback_bench_prints_its_levels_as_printed``
       * ``tests/test_configuration.py::test_a_bench_without_one_level_is_named``
   * - R9
     - A pad that missed a bound left the configuration. Its error was never measured again, its fault entries
       pointed at rows that no longer existed, and its passing corners were thrown away.
     - medium
     - Fixed. A missed corner is written as NA in its column, and the full model stays in ``build/ibis/full/``. The
       gating rows leave that corner out with a reason. CI checks it there without gating and prints its current
       error beside its row. The planted faults aim at the rows of the written pad, sg13g2_IOPadOut4mA, so none
       points at a row that is gone. A pad left out whole, as sg13g2_IOPadOut16mA is, has no row for a fault to fail.
     - ``python3 -m iscorr.pending`` in CI. It is in use for sg13g2_IOPadOut16mA, whose three corners miss the gate
       on r0_z30_td50p_c0p5 and stand on the rows ``iscorr-plan:corners:sg13g2_IOPadOut16mA/*``. All six
       ``[[fault]]`` entries were caught on the rows of sg13g2_IOPadOut4mA in the signoff run at commit 1b4868d.

       * ``tests/test_ibis.py::test_writer_writes_na_inside_a_column``
       * ``tests/test_kit.py::test_left_out_corners_from_the_pending_file``
   * - S1
     - The corners run at different iovdd, so sweeps over ranges of their own cannot fill the one voltage column that
       the three corners of a table share.
     - smaller point
     - Fixed. Every corner is swept over the table range of -3.6 V to 7.2 V. The pad goes from the lower of -3.6 V
       and iovdd - 7.2 V to the higher of 7.2 V and iovdd + 3.6 V.
     - ``table_grid`` in ``iscorr/extract.py``, the row Out4mA_iv_midpoint in the signoff run, and the I-V midpoint
       figure of sg13g2_IOPadOut16mA that ``python3 -m iscorr.pending`` prints in CI under the pad's corner rows.

       * ``tests/test_sweep_range.py::test_each_corner_sweeps_both_table_axes_over_the_table_range``
       * ``tests/test_sweep_range.py::test_grid_spans_the_table_range_with_the_refined_points_of_each_corner``
   * - S2
     - A check that rewrote the working netlist would remove a fault planted in it before the check could find it.
     - smaller point
     - Fixed. ``check`` never writes an existing working netlist again. It writes one only where none exists, from
       the kit, so that a vendor's file can be checked without an extraction.
     - * ``tests/test_netlist.py::test_require_stops_on_a_missing_netlist``
       * ``tests/test_netlist.py::test_require_stops_on_a_stale_stamp``
       * ``tests/test_netlist.py::test_require_passes_a_planted_fault``
       * ``tests/test_cli.py::test_check_keeps_a_working_netlist_patched_after_extraction``
       * ``tests/test_cli.py::test_check_stops_on_a_working_netlist_of_another_kit``
   * - S3
     - One C_comp bias point can read far below its neighbours and pull the mean down. sg13g2_IOPadInOut4mA at typ
       reads 58.5 fF at 0.33 V against about 128 fF at 0.30 V and 0.36 V.
     - smaller point
     - Fixed. A point more than 20 % off the median of up to two neighbours on each side is reported and left out
       of the mean. No such point occurred on the two built pads.
     - * ``tests/test_check.py::test_ccomp_mean_leaves_out_an_outlier``
       * ``tests/test_check.py::test_ccomp_mean_keeps_the_neighbours_of_a_lone_outlier``

Cases of the second review
==========================

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 33 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - The plan's well-posed rule allowed a 1 % threshold shift to move a crossing by only 1 % of the edge time.
       Ordinary edges move more than that, so almost no check point counted.
     - high
     - The case holds. ``python3 bench/crossing_limit.py`` at commit 04172c5 classifies the fifteen gate networks of
       both built pads at both limits. At 1 % it leaves 0 to 3 well-posed points for the rise time, fall time and
       duty cycle of each pad and corner, against 7 to 15 at 5 %.

       A 1 % threshold shift must now move each crossing by less than 5 % of the edge time, which is the bound of the
       rise and fall rows. Straight edges (1.7 %) and single-pole edges (3.7 %) count, and the staircases measured
       here (6.4 % to 46.6 %) are rejected.
     - * ``tests/test_metrics.py::test_straight_edge_is_well_posed``
       * ``tests/test_metrics.py::test_straight_edge_moves_one_sixtieth``
       * ``tests/test_metrics.py::test_single_pole_edge_is_well_posed``
       * ``tests/test_metrics.py::test_single_pole_edge_moves_most_near_the_settled_level``
       * ``tests/test_metrics.py::test_staircase_near_80_is_ill_posed``
   * - C2
     - The plan wrote the working netlist only when it was absent. After a kit change, extraction and check went on
       using pads that the kit no longer holds.
     - medium
     - The case holds for the plan. A stamp beside the netlist holds the SHA-256 of the kit IO netlist, the kit
       ``diodes.lib`` and the generator. ``extract`` writes the netlist again when the stamp differs, and ``check``
       stops. The netlist itself is not hashed, so a planted fault survives.
     - * ``tests/test_netlist.py::test_ensure_rewrites_a_stale_netlist``
       * ``tests/test_netlist.py::test_fingerprint_follows_kit_and_generator``
       * ``tests/test_netlist.py::test_require_stops_on_a_stale_stamp``
       * ``tests/test_netlist.py::test_ensure_keeps_a_planted_fault``
   * - C3
     - No row judges Vinl and Vinh, so an input model with wrong thresholds would pass.
     - high
     - Not built yet, as the input models are not. The rule is a spec row and a finding that bound the Vinl and Vinh
       errors at each corner, with the corner values under ``[Model Spec]``.
     - ``iscorr-plan:pads:sg13g2_IOPadIn`` and ``iscorr-plan:pads:sg13g2_IOPadInOut4mA``
   * - C4
     - CI let an accuracy row such as the I-V midpoint row stand on the pending list, so a pad could miss its bound
       and CI would still pass.
     - high
     - The case holds for the plan's wording. Every spec row of iscorr bounds an accuracy figure, which is playback,
       I-V midpoints, C_comp or the count of well-posed points behind them. CI fails when any ``NAME:spec`` row
       stands on ``signoff/pending`` (``iscorr/pending.py``, called by ``.ci/run``).
     - * ``tests/test_pending.py::test_a_spec_row_is_an_accuracy_row``
       * ``tests/test_pending.py::test_the_command_fails_on_an_accuracy_row``
       * ``tests/test_pending.py::test_plan_rows_are_no_accuracy_rows``
   * - C5
     - A legal IBIS file may hold one waveform per edge, or only ``[Ramp]``. The plan solved Ku and Kd from two
       fixtures, so such a file could not be played back.
     - medium
     - The case holds. One waveform per edge is solved with Ku + Kd = 1. With ``[Ramp]`` alone, Ku and Kd move
       linearly over the 0 to 100 % time of the ramp. The check prints the method it used.
     - The files in ``tests/cases/reduced/``, made by ``reduce.py`` from the extracted sg13g2_IOPadOut4mA file.

       * ``tests/test_reduced.py::test_reduced_files_play_back_with_their_method``
       * ``tests/test_playback.py::test_one_waveform_recovers_ku_with_complementary_kd``
       * ``tests/test_playback.py::test_ramp_alone_gives_linear_ku``

       ``iscorr check FILE --corner typ --part playback -j 2`` at commit d98b7c5 on the fifteen gate networks gave
       worst errors of -1.27 % rise, +0.69 % fall and +0.03 % duty for the one-waveform file, and +1.85 % rise,
       +2.47 % fall and +0.91 % duty for the ramp-only file.
   * - C6
     - A file whose V-t tables start at a valid time origin of their own would be reported as having coarse tables.
     - medium
     - Not built yet, with the V-t too coarse finding. Its row sets the rule. The finding removes one time offset
       common to the tables of a corner and prints it, and reports any shift that remains between tables as a timing
       error.
     - ``iscorr-plan:findings:vt_coarse``

Findings of the review of the revised plan
==========================================

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 33 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - ``check`` on its own exited 0 when nothing was judged. A pad and corner whose only point was ill-posed had no
       bound applied, and the exit status was 0.
     - high
     - Fixed. ``check`` prints one verdict for each pad and corner, the same on its own and under signoff: pass,
       miss, or undecided when a metric has fewer well-posed points than needed (as many as the spec row of
       ``well_posed_points`` asks on ``tests/cases/``, and at most one per network given with ``--net``). On its own
       it exits 0 when every verdict is pass, 1 on a miss or undecided, and 2 on bad input or a failed transistor
       side. Under signoff it exits 0 once its figures are printed. The bounds come from the spec rows. The
       findings are not built yet, so none adds to the verdict yet (``iscorr-plan:findings:*``).
     - ``python3 -m iscorr.pending`` in CI checks the full file of sg13g2_IOPadOut16mA at its three corners and
       prints ``current error: miss`` under each of its corner rows, with the fall error on r0_z30_td50p_c0p5.

       * ``tests/test_check.py::test_verdict_single_ill_posed_network_is_undecided``
       * ``tests/test_check.py::test_verdict_miss_just_past_each_metric_bound``
       * ``tests/test_check.py::test_verdict_undecided_with_too_few_well_posed_points``
       * ``tests/test_cli.py::test_check_exits_0_on_a_model_that_holds``
       * ``tests/test_cli.py::test_check_exits_1_on_a_miss``
       * ``tests/test_cli.py::test_check_exits_1_on_a_single_ill_posed_network``
       * ``tests/test_cli.py::test_check_under_signoff_exits_0_after_its_figures``
   * - V2
     - A corner left out as NA would still be gated if its spec rows kept every corner, and [Model] C_comp kept the
       left-out corner's value among the three ordered by value. The written sg13g2_IOPadOut16mA file held the fast
       corner's 150.5 fF as its min.
     - high
     - Fixed. A left-out min or max corner is NA in every table and in [C Comp Corner], [Model] C_comp is ordered
       from the corners that remain, and [Notes] states the NA column, its measured error from the pending row and
       that readers fall back to typ there. The pad's spec rows carry ``corners`` with the pending row as the
       reason. A miss at typ leaves the whole pad out of the written files, the benches and the spec rows. On this
       revision sg13g2_IOPadOut16mA misses the gate at typ, so no pad has an NA column in CI, and the tests below
       are what exercises the NA column.
     - * ``tests/test_left_out.py::test_left_out_corner_leaves_its_c_comp_out``
       * ``tests/test_left_out.py::test_left_out_slow_corner_orders_from_typ_and_fast``
       * ``tests/test_left_out.py::test_notes_state_the_na_column_the_form_and_the_study``
       * ``tests/test_left_out.py::test_left_out_column_plays_back_typ``
   * - V3
     - A planted fault that breaks the model gave a missing crossing, which stopped ``check`` with exit 2. signoff
       records that as an error, not a failed row, so the fault would count as not caught.
     - high
     - Fixed. A model whose deck stops, whose waveform lacks a crossing, or whose switching coefficients cannot be
       solved is the model's miss. Its figures on that point are nan with the reason, the check goes on with the
       other points, and the verdict is a miss. Only a transistor deck, a transistor waveform that cannot be
       measured or the set-up exits 2. The planted fault of the pull-up table referenced to ground is not built yet.
     - * ``tests/test_run_point.py::test_model_deck_that_stops_gives_nan``
       * ``tests/test_run_point.py::test_flat_model_keeps_its_levels_and_loses_its_edges``
       * ``tests/test_run_point.py::test_model_without_switching_coefficients_gives_nan``
       * ``tests/test_check.py::test_verdict_model_that_cannot_be_measured_is_a_miss``
       * ``iscorr-plan:faults:pullup_ground``
   * - V4
     - The plan let R_fixture be chosen where it improved the playback on the listed networks, so the extraction
       would have been tuned on the gate's own points.
     - medium
     - Fixed. R_fixture is 50 ohm for every pad, stated in the manual as the rule, and never chosen by the check's
       results. ``extract --fixture`` takes a trial value and says in its log that a trial is judged on networks
       outside the gate and the termination study. An earlier 30 ohm trial that was judged on the gate's networks
       and the lumped loads is no longer cited.
     - The extraction's log in CI, which prints ``R_fixture 50 ohm, the value that the manual's rule sets for every
       pad``; the manual's section Fixture resistance.
   * - V5
     - One ill-conditioned threshold made the whole point ill-posed, so a fall error on a point with a staircase on
       its rising edge was neither gated nor listed.
     - medium
     - Fixed. Conditioning is judged for each edge, and a metric is ill-posed only when an edge it uses is
       ill-conditioned. Rise time uses the rising edge, fall time the falling edge, the duty cycle both rising edges
       and the falling edge, and the levels none. Every well-posed metric is gated, every ill-posed one is reported
       with its reason and its error, and each metric needs three well-posed points.
     - In the CI run at commit 4f6e11e, tline_probe is ill-posed for the rise time of sg13g2_IOPadOut4mA at typ,
       and its fall time is gated at -0.04 %. In the termination study, the fall of sg13g2_IOPadOut16mA at typ on
       terminated_line is ill-posed and listed with its error of 14.04 %.

       * ``tests/test_metrics.py::test_rising_staircase_leaves_fall_and_levels_gated``
       * ``tests/test_metrics.py::test_falling_staircase_leaves_rise_gated``
       * ``tests/test_check.py::test_ill_posed_metric_leaves_the_others_gated``
   * - V6
     - The full file of a pad that misses the gate said in [Notes] only that it was correlated.
     - medium
     - Fixed. Its [Notes] state that it misses the accuracy bound and is not signed off, with each missed
       corner's error.
     - ``tests/test_left_out.py::test_full_file_of_a_pad_missed_at_every_corner_says_it_is_not_signed_off``

Rules changed by the mutation review of the measurement code
============================================================

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 33 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - M1
     - A transistor waveform that could not be measured became an ill-posed reason. The point dropped out and the
       figures stayed finite, so a broken reference passed unnoticed.
     - high
     - Fixed. Ill-posed means only the crossing conditioning of a measurable waveform. A transistor waveform with a
       missing crossing, no settling after the last doubling of the half period, or an edge of too few points after
       the last halving of the step fails the check of its pad and corner with the network named, and ``check``
       exits 2.
     - * ``tests/test_run_point.py::test_unsettled_after_the_last_doubling_fails``
       * ``tests/test_run_point.py::test_too_few_points_after_the_last_halving_fails``
       * ``tests/test_run_point.py::test_transistor_waveform_without_a_crossing_fails``
       * ``tests/test_run_point.py::test_half_period_doubles_until_settled``
       * ``tests/test_run_point.py::test_step_halves_until_each_edge_holds_its_points``
       * ``tests/test_cli.py::test_check_exits_2_when_the_transistor_waveform_fails``
   * - M2
     - A waveform that crossed a threshold more than once within one edge was measured at its first crossing and
       called well posed.
     - medium
     - Fixed. Each threshold's crossings are counted from the stimulus edge to the start of the next level window,
       and more than one makes the metrics of that edge ill-posed with the count as the reason. A crossing inside a
       level window breaks the 5 mV settling rule, so the half period doubles and, after the last doubling, the
       check fails.
     - In the CI run at commit 4f6e11e, the 50 % rising threshold of sg13g2_IOPadOut4mA on terminated_line, now a
       network of the termination study, is crossed three times at typ, slow and fast.

       * ``tests/test_metrics.py::test_threshold_crossed_three_times_is_ill_posed``
       * ``tests/test_metrics.py::test_threshold_crossed_once_just_above_the_dip``
       * ``tests/test_metrics.py::test_crossing_count``

The accuracy gate and the termination study
===========================================

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 33 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - G1
     - The same miss was treated two ways. sg13g2_IOPadOut16mA at fast was left out for a fall error of 9.7 % on
       terminated_line, a network with a DC path at the far end, while its typ corner missed by 7.7 % on a lumped
       load with a DC path and stayed in, as a probe that was no check point. The seven networks of the gate had
       been chosen by hand.
     - high
     - Fixed. The gate holds only networks of the specification's form, and ``check`` refuses any other file from
       its folder. Nine networks were added by an L9 orthogonal array over the four ranges before any of them was
       run, so the gate holds fifteen. Every pad and corner is written or left out by the gate alone. Loads with a
       DC path form the termination study, run and reported without gating, and each study miss stands on
       ``signoff/pending`` with its error and cause. In the CI run at commit 4f6e11e sg13g2_IOPadOut16mA misses the gate at every
       corner on r0_z30_td50p_c0p5 (fall -7.53 % at typ), so it leaves the written files and the sign-off
       configuration, and sg13g2_IOPadOut4mA passes at every corner.
     - * ``tests/test_check.py::test_network_just_outside_the_form_is_refused_from_the_gate``
       * ``tests/test_check.py::test_gate_list_is_the_written_rule``
       * ``tests/test_check.py::test_study_refuses_a_network_of_the_gate_form``
       * ``tests/test_cli.py::test_study_miss_is_reported_but_not_gated``
       * ``tests/test_pending.py::test_study_miss_without_its_row_fails``
       * ``tests/test_pending.py::test_row_of_a_point_that_passes_now_fails``
       * ``python3 -m iscorr.pending`` in CI, which prints the current error of every termination row
   * - G2
     - The edge-point rule did not make the transistor reference converge. At the check's 0.2 ns step the rise time
       of sg13g2_IOPadOut16mA at typ on thevenin_midrail read 7.8 % longer than at an eighth of the step, which hid a
       rise error of about 10 %.
     - high
     - Fixed. After the edge-point rule the step halves, at most four more times, until no well-posed metric of the
       transistor moves by 0.5 % (edge times, duty cycle) or 1 mV (levels) between two runs; the finer run is kept
       for both decks, and a reference that still moves fails its pad and corner.
     - * ``tests/test_run_point.py::test_reference_halves_until_it_stops_moving``
       * ``tests/test_run_point.py::test_reference_just_past_the_tolerance_halves_again``
       * ``tests/test_run_point.py::test_reference_that_never_settles_fails``
       * ``tests/test_run_point.py::test_reference_movement_of_each_metric``
   * - G3
     - ngspice stopped or never returned where a time point fell a rounding error away from a breakpoint of a
       lossless line. The check of sg13g2_IOPadOut16mA at fast stopped with ``Timestep too small`` on
       r0_z30_td50p_c0p5 at 42 ns, and later did not return on r60_z60_td50p_c20, whose model deck ran 0.6 s at 2.4 ps
       and 2.6 ps and had not returned after 300 s at 2.5 ps.
     - high
     - Fixed. The first step is 0.93 times the step of the rule, so that no step of a point divides its line delay.
       Every analysis is bounded by a count of points, 50 times what it asks for, and a deck past it is halted and
       treated like ``Timestep too small``. A transistor deck that stops runs again at 0.9 times the step, at most
       three times, and a model deck that stops runs again together with its transistor deck (W5).
     - * ``tests/test_run_point.py::test_first_step_is_skewed_off_the_line_delay``
       * ``tests/test_run_point.py::test_transistor_deck_that_stops_runs_again_at_a_nudged_step``
       * ``tests/test_run_point.py::test_transistor_deck_that_stops_at_every_nudge_fails``
       * ``tests/test_run_point.py::test_finer_reference_that_stops_is_nudged``
       * ``tests/test_spice.py::test_run_at_its_ceiling_gives_its_vectors_and_one_point_past_is_halted``
       * ``tests/test_spice.py::test_halted_run_is_followed_by_a_good_one_in_the_same_session``
       * ``tests/test_spice.py::test_extraction_fails_with_the_reason_of_a_halted_run``
       * ``tests/test_halted_check.py::test_halted_transistor_deck_fails_the_check``
       * ``tests/test_halted_check.py::test_halted_transistor_deck_fails_the_audit_with_the_check_message``
   * - G4
     - The V-t transients ran at a fixed 10 ps step and were up to 0.66 % of the swing off a converged run (at commit
       70a6e8b), against the 0.1 % that the extraction reports for its tables.
     - medium
     - Fixed. The step halves until the waveform moves by less than 0.1 % of its swing, at most four times. When the
       rule came in at commit 70a6e8b, the converged tables moved the worst gate errors by at most 0.04 points; the
       command of that comparison is not recorded.
     - * ``tests/test_vt_step.py``
       * the extraction's printed step and movement in CI
   * - G5
     - Under a pull-up termination the low level of sg13g2_IOPadOut4mA stays above half the high level, so the
       delay threshold at half the maximum was never crossed and the check failed.
     - medium
     - Fixed. The delay threshold lies midway between the lowest and the highest value of the first period.
     - ``tests/test_metrics.py::test_delay_of_a_clock_held_far_above_ground``

Findings of the review of the gate form and the cost plan
=========================================================

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 33 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - W1
     - The spec rows would judge only the gate form, while the file still carries tables that fall 7.53 % fast on
       r0_z30_td50p_c0p5, so a simulator that reads only the tables would get a 7.5 % model from a passing file.
     - high
     - Not built yet, as the gate form is not. The plan makes the gate form a model of its own with its own rows,
       and an IBIS file is written only when its tables pass.
     - ``iscorr-plan:models:gate_form``
   * - W2
     - If the gate form were offered first, the swapped-waveform fault would not move the levels, since the gate
       form takes its timing from the predriver sources, so the fault entry would pass a broken writer.
     - high
     - Not built yet. The table rows stay in force, and the gate form's writer gets a planted fault of its own.
     - ``iscorr-plan:models:gate_form``
   * - W3
     - The gate form was found on a gate network and shaped with gates recorded on four more, so a pass on those
       points would not show that it holds on unseen ones.
     - high
     - Not built yet. A fresh set of networks of the specification's form, generated by a rule, is committed before
       the gate form is first played on the gate.
     - ``iscorr-plan:models:gate_form``
   * - W4
     - The cost cuts of the check did not add up for six pads on two cores, and the cache cannot serve the netlist
       fault's copy or the audit.
     - high
     - Fixed in part. A settling search of the transistor deck at a coarse step sets the half period, the fine step
       runs only from each edge to where it has settled, and the reference pairs with a run at twice its step. A
       point reads its deck once and resets the circuit between runs, and the pending list's checks run beside the
       sign-off at the lowest priority. CI on two cores takes 23 min with the two built pads. The cut and the six-pad
       projection are given under Budgets, and the part of the budget not met stands on the pending list.
     - * ``tests/test_profile.py``
       * ``tests/test_run_point.py``
       * ``python3 bench/check_cost.py``
       * ``iscorr-plan:budgets:ci``
   * - W5
     - A model deck that hangs at one step only would be halted by the point-count bound and counted as an
       unmeasurable model, so a sound corner would be left out with an error it does not have. The model deck of
       sg13g2_IOPadOut16mA at fast on r60_z60_td50p_c20 ran 0.6 s at 2.4 ps and 2.6 ps and never returned at 2.5 ps.
     - medium
     - Fixed. On a halt or a stop of the model deck both decks run again at 0.9, 0.81 and 0.729 times the step, and
       the model is unmeasurable only when its deck stops at every step at which the transistor deck runs. Where the
       transistor deck runs at none of the nudged steps, the point fails as the transistor's. Built
       through the product's bench at commit f0cc5ea, that model deck was halted at 2.5 ps after 2,040,003 accepted
       time points, and both decks ran at 2.25 ps.
     - * ``tests/test_run_point.py::test_model_deck_that_stops_at_one_step_runs_both_decks_at_the_nudged_step``
       * ``tests/test_run_point.py::test_model_deck_that_stops_at_every_step_the_transistor_runs_gives_nan``
       * ``tests/test_run_point.py::test_model_deck_that_runs_only_at_the_last_nudge_is_measured``
       * ``tests/test_run_point.py::test_model_deck_that_stops_where_no_nudged_transistor_run_ran_fails_the_transistor``
       * ``tests/test_run_point.py::test_report_of_an_unmeasurable_model_names_the_steps``
