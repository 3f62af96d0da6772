Design review findings
======================

Every finding of *wirereduce: design review* is listed here with the case that fails, its severity, the
fix or the reason there is none, and the test or run that covers it. A finding is closed only by the test
or run named in its row. A part that is not built yet stands on ``signoff/pending``, and its row names the
pending key where one exists.

Tests are named by file and function under ``tests/``. Spec rows and planted faults are those of
``signoff/wirereduce.toml``, judged in ``signoff run signoff/wirereduce.toml``, which ``make check`` runs
whole. Figures measured on the committed cases are given in *Clock bench: PRIMA and the lumped control
against the flat net, transistor driver and sinks* and in the other reports under ``doc/results/``.

Severity is judged from the failing case:

- high: a gate passes a bad model or fails a good one, or CI fails
- medium: a run overruns its time budget
- low: a report leaves out a figure that is needed

First review
------------

The architecture was read against the requirements before any code was written, once for faults in
ordinary operation (O), once at limits, errors and mode changes (L) and once against the budgets (B).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - O1
     - Each sink pin capacitance is counted twice in a played-back PRIMA model, about 15 ps slow at GCLK.
     - high
     - The reduced pencil holds the net's own parasitics only. A model whose total capacitance differs
       from the SPEF total by more than 1e-6 is not written.
     - ``test_mna.py::test_first_admittance_moment_is_the_total_capacitance``,
       ``test_reduce_build.py::test_a_total_capacitance_just_past_the_limit_is_not_written``,
       ``test_prima.py::test_first_moment_summed_is_the_spef_total_capacitance``
   * - O2
     - A changed model or a planted fault reads old figures, because the cache key hashed the deck
       template only.
     - high
     - The key holds the deck with every include expanded to its bytes, the corner, the thresholds and
       the measurement code's version.
     - ``test_cache.py::test_one_changed_byte_in_an_included_file_changes_the_key``,
       ``test_cache.py::test_the_same_deck_under_another_root_keeps_its_key``,
       ``test_cache.py::test_each_input_of_the_key_changes_it``
   * - O3
     - Elmore and AWE models do not see the bench point's ``cload``, and T_D = m1 is negative.
     - high
     - T_D = -m1 on the loaded pencil. Elmore and AWE models are built per bench point from it.
     - ``test_elmore.py::test_three_segment_ladder_by_hand``,
       ``test_elmore.py::test_opensta_find_elmore_is_a_peer_within_0p1_percent``,
       ``test_macromodel.py::test_elmore_model_of_one_rc_follows_its_single_pole``,
       fault ``elmore_drops_pin_cap``
   * - O4
     - The ``m_-1 = m_-2 = 0`` test taken from the integral form is zero for every waveform, and a reversed
       slope moves the Norton currents by only 0.3 %.
     - high
     - Moments are taken in the ramp form of eqs. (5)-(6) for n >= -2. The quadrature test catches the
       fault.
     - ``test_ieks.py::test_minus_moments_zero_on_uneven_pwls``,
       ``test_ieks.py::test_ends_high_gives_nonzero_u_minus1``,
       ``test_ieks.py::test_moments_against_quadrature``, fault ``ieks_slope_reversed``
   * - O5
     - A held-out slew of 10 ps sets tmax to 0.5 ps, so a 16-sink run takes 107 s against 20 s.
     - medium
     - Gear with tmax = min(2 ps, slew/5) for flat, model and lumped runs alike. Held-out slews are at
       least 20 ps.
     - ``test_bench.py::test_deck_text_includes_sources_and_step_rule``,
       ``test_orders.py::test_heldout_slew_of_20_ps_passes_and_19_fails``, row ``clock_sim_noise``
   * - L1
     - On a 10 um H-tree the 2 ps floor decides, so even the net lumped into one capacitor passes
       ``clock_prima``.
     - high
     - CI nets carry at least 10 ps of flat wire delay, a lumped control must miss by 2, and the floor
       share is printed. The rail has the same pair of rows.
     - Rows ``clock_wire_delay``, ``clock_control``, ``rail_peak_droop`` and ``rail_control``,
       ``test_rail.py::test_control_model_fails_by_two_on_the_small_grid``. The per-net form is U3.
   * - L2
     - A model run with no crossing crashes the bench, so ``b_column_negated`` is not caught and
       ``*_unmeasured`` stays 0.
     - high
     - A completed model run with no crossing counts in ``METHOD_unmeasured`` and the bench exits 0. A
       failed flat run exits 1.
     - ``test_bench.py::test_a_model_sink_that_never_falls_is_one_unmeasured_and_the_rest_is_given``,
       fault ``b_column_negated_bench``
   * - L3
     - A rail block with no flops gives NaN Norton currents, and ``max`` drops or keeps a NaN by its
       place.
     - high
     - Absolute deflation test, and an empty block gives i_N = 0 exactly. The Norton bound is 5 % of the
       grid-wide peak. A NaN in any figure is an error.
     - ``test_measure.py::test_bad_vectors_fail``,
       ``test_norton.py::test_empty_block_gives_exact_zero``,
       ``test_norton.py::test_nan_first_or_last_fails``,
       ``test_rail.py::test_whole_run_with_three_blocks_that_hold_no_flop``
   * - L4
     - O2 seen from the fault copies, which the sign-off makes with the cache.
     - high
     - The bench runs ``reduce`` itself, and a model file names its case, not its path.
     - ``test_bench.py::test_keys_follow_the_model_bytes_and_not_the_root``
   * - L5
     - O4 again.
     - high
     - As O4.
     - As O4.
   * - B1
     - The CI clock bench takes about 31 min a corner, past the sign-off's bench limit.
     - medium
     - Orders are chosen by linear playback and committed. CI plays 2 held-out points a net.
     - ``test_orders.py::test_check_orders_against_the_committed_file``, bench ``clock`` within its
       20 min limit in ``signoff run``
   * - B2
     - Benches run in CI and again inside the sign-off, and the fault copies were not counted (about
       69 min).
     - medium
     - Benches run once, inside ``signoff run``. The cache key is taken from resolved content.
     - ``make check``, which prints each stage's time
   * - B3
     - On a 48 x 48 grid in 36 blocks the reduced block is the block itself, so ``rail_droop`` passes
       whatever the reduction does.
     - high
     - The port budget q p <= n_x/4 sizes the blocks. An unreduced block is refused before any run.
     - ``test_rail.py::test_block_past_the_port_budget_fails``,
       ``test_rail.py::test_run_rail_refuses_an_unreduced_block_before_any_run``, row
       ``rail_droop_unmeasured``
   * - B4
     - The 64-sink net of ``--levels 3`` takes 50 min to 6 h of CPU.
     - medium
     - ht3 is a study net outside CI. The bench prints the run count and the cost of one run first.
     - Study run of ht3 in the clock bench report, which fails its settle check
       (``brief:bench:study_ht3``)
   * - B5
     - PRIMA at q = 6 on a 64-sink RLC mesh needs about 203,000 VCCS in dense form, hours a run.
     - medium
     - Real modal realisation (k + 2kp elements). The dense form is kept only above an eigenvector
       condition of 1e8, and said so.
     - ``test_realize.py::test_modal_elements_below_dense_count``,
       ``test_realize.py::test_nearly_parallel_eigenvectors_keep_the_dense_form``, *PRIMA: reduction
       time against pencil size*

Second review
-------------

The three cases came with no simulation, so each was run here. Cases 2 and 3 were run by
``tools/review2_probes.py`` and are reported in *Review 2 probes*. Every case holds, case 3 during the
load ramp only.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R2-1
     - A held-out net whose model is ``unreduced`` is left out, so ``clock_prima`` is judged on the other
       net and ``clock_prima_unmeasured`` stays 0.
     - high
     - Every expected held-out sink-edge of ``split.toml`` without a ratio from a passive, realised,
       reduced model counts in ``METHOD_unmeasured``.
     - ``test_bench.py::test_unmeasured_count_of_a_model_not_written_and_a_missing_crossing``,
       ``test_bench.py::test_a_method_with_no_order_counts_every_expected_sink_edge_unmeasured``, rows
       ``clock_prima_unmeasured`` and ``clock_hprima_unmeasured``
   * - R2-2
     - AWE's fit of Y(s) has a pole with Re > 0 at every q >= 2 on five RC nets (+2.414 1/s on a
       two-branch net).
     - high
     - Y(s)/s is fitted from y_1 .. y_2q and multiplied by s, each term a series RC branch.
     - ``test_awe.py::test_two_branch_net_recovered_exactly_by_the_y_over_s_fit``,
       ``test_awe.py::test_direct_fit_of_y_has_the_plus_2414_pole``
   * - R2-3
     - The trapezoidal rule rings on the rail's R-L segments, 5.00 mV of error at h = 0.5 ps and 4.99 mV
       at 0.25 ps against a bound near 1.25 mV.
     - high
     - Backward Euler at a fixed step for the top level, the Norton system and the flat Python solve.
       The h/2 check is kept.
     - ``test_rail.py::test_glued_whole_blocks_equal_the_flat_backward_euler_solve``,
       ``test_rail.py::test_h_half_difference_just_inside_and_past``, row ``rail_droop``

Third review
------------

The orders for the rail, IEKS and run control were read before they were filed, and small numpy and
ngspice runs were made (a 40 x 40 DC solve and a lumped bump tank).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - Sixteen 0.2 mA flops on a 40 x 40 grid droop 0.05 mV, so every port is judged by the 1 mV floor and
       ``rail_control`` can never pass.
     - high
     - The load is sized by one DC solve so that the worst own droop is at least 20 mV.
     - ``test_rail.py::test_load_sizing_against_a_nodal_solve``, row ``rail_peak_droop``
   * - T2
     - The bump drop shared by flat and model widens the 5 % bound past the own droop, so the control
       passes ``rail_droop``.
     - high
     - The ratio is the tighter of those on vdd - v and on v_bump - v_port, and both are printed.
     - ``test_rail.py::test_own_droop_bound_is_the_tighter_one``,
       ``test_rail.py::test_shared_error_is_judged_on_vdd_minus_v``, fault ``rail_own_bound_dropped``
   * - T3
     - Backward Euler damps the bump-L tank at h and h/2 alike, so the h/2 check passes at about 40 %
       error.
     - high
     - h and tmax are at most T/40 for every oscillatory pole whose residue is over a tenth of the bound,
       else the run stops. grid6 has on-die decoupling for this rule.
     - ``test_rail.py::test_step_rule_on_a_tank_with_a_large_residue``,
       ``test_rail.py::test_step_rule_residue_just_under_and_over_a_tenth``
   * - T4
     - A worker that ends itself at the point limit breaks ``ProcessPoolExecutor`` whole, and a count
       over the session kills a good deck.
     - high
     - Points are counted per ``tran``. The pool replaces only the dead worker and runs its points again.
     - ``test_pool.py::test_the_point_limit_counts_each_run_alone``,
       ``test_pool.py::test_a_runaway_point_fails_alone_and_a_good_point_beside_it_is_not_touched``,
       ``test_pool.py::test_a_killed_worker_s_points_run_once_more_on_a_fresh_worker``
   * - T5
     - A true jump entered as a steep segment gives ``u~_-1`` = 2.9e-12 against a fixed 4e-13 tolerance.
     - high
     - Two equal times are a jump, and the tolerance is scaled by the terms summed.
     - ``test_ieks.py::test_t5_tolerance_scaled_by_terms``,
       ``test_ieks.py::test_minus_moments_zero_on_uneven_pwls``

Note that the T3 rule sees oscillatory poles and bump tanks only. The check of the flat Python solve
against ngspice, within a tenth of the bound, stands behind it. That check stopped the RLC 8 x 8 and
16 x 16 runs at h = 0.05 ps in *The rail's speed: HiPRIME against flat backward Euler and flat ngspice*,
where the rule had passed.

Fourth review
-------------

The amended architecture was read against the code as built, and two small ngspice decks were run. None of
its fixes is built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - A DHLx1 latch passes D to Q before CLK closes, so no Q crossing follows CLK's 50 % and both latches
       would leave the Liberty.
     - high
     - Not built. Latch setup by D-to-Q push-out of at most 10 % with Q kept after closing, hold by a D
       change moving Q under 10 % of swing.
     - Pending ``brief:constraints:DHLx1_ASAP7_75t_L`` and ``brief:constraints:DLLx1_ASAP7_75t_R``
   * - U2
     - An SDF without the sinks' IOPATHs times each sink at a 34 ps pin slew against 318 ps flat, and with
       SPEF the row passes whether the SDF took effect or not.
     - high
     - Not built. The sinks' clock-to-output IOPATHs come from the model run, and OpenSTA's pin arrivals
       must equal the model bench's within 0.01 ps.
     - Pending ``brief:bench:sta``
   * - U3
     - A routed net with under 5.3 ps of wire passes with no wire at all, hidden by another net's figures.
     - high
     - ``lumped_ratio`` and ``wire_delay_ps`` are the least over nets of each net's worst control ratio and
       largest wire delay, each net's figure is printed, and the wire part (GCLK to sink pin) has a ratio of
       its own (``METHOD_wire_ratio``, ``lumped_wire_ratio``).
     - ``test_bench.py::test_the_control_and_the_wire_delay_are_the_least_over_nets_of_each_net_s_own``,
       ``test_bench.py::test_the_wire_part_is_compared_from_gclk_to_the_pin``, rows ``clock_control`` and
       ``clock_wire_delay`` in ``signoff run``
   * - U4
     - The clock bench's 752 s of CPU a corner grows with the coming steps to 63-67 min of CI on 2 cores.
     - medium
     - The window is six of the net's own time constants R_th C_tot after each ramp (the flat pins settled
       within 3.0 to 4.65 of them on ht4, br4 and mesh3). hPRIMA's transistor runs are skipped where its
       realised Y(s) equals PRIMA's within 1e-6, and its figures are carried and marked. The third bench
       corner is not built (it comes with the corners step).
     - ``test_bench.py::test_the_net_s_time_constant_by_hand_at_one_point``,
       ``test_bench.py::test_hprima_that_equals_prima_is_carried_and_a_different_model_is_not``,
       ``test_report.py::test_figures_carried_from_an_equal_model_say_so``, and the CPU per corner in
       *Clock bench: PRIMA and the lumped control against the flat net, transistor driver and sinks*
   * - U5
     - Toggling D so that QN falls moves one flop's CLK pin slew by 0.020 ps, so a 0.01 ps limit on pin
       figures fails.
     - high
     - Not built. The shift is bounded at a tenth of the bench's bound, as the noise check is, and the
       committed figures are made again.
     - Pending ``brief:bench:sta``

Repairs after the build
-----------------------

Faults found by running a clean clone of the project on another machine and by trying the commands as a
new user would. They are kept here beside the plan's findings because each one let CI fail, a bad input
pass or a user meet an error that no document named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - mesh2 at q = 1: scipy meets an exactly zero pivot in a block's reduced G~_xx on one machine and
       PRIMA carries NaN moments on, while another machine's rounding reaches the refusal.
     - high
     - Every LU of G_xx, a block's G, a reduced G~_xx and the rail's pencils refuses a zero or tiny pivot
       (1e-14 of the largest entry) and a result that is not finite (``wirereduce/factor.py``). PRIMA
       refuses a reduced G~_xx whose condition is above 1e12 on any machine.
     - ``test_factor.py``, ``test_prima.py::test_a_near_singular_g_xx_is_refused_and_a_weak_one_is_not``,
       ``test_hier.py::test_a_block_with_a_near_singular_g_is_refused_naming_the_block``,
       ``test_hier.py::test_mesh2_at_q1_is_refused_for_its_singular_block_models``
   * - F2
     - ``report --check-pending`` compared a committed ratio as text, so 1.82773 against 1.82772 failed.
     - high
     - Each number of a pending row is compared by value, within 5e-5 relative or one unit of the last
       digit written. Words and whole numbers stay exact. The orders file's reason texts likewise.
     - ``test_report.py::test_check_pending_compares_each_number_by_value``,
       ``test_orders.py::test_a_reason_text_agrees_by_the_value_of_its_numbers``
   * - F3
     - Fifteen bad inputs gave a hang, a traceback, a wrong exit status or a silent run (a grid past the
       node bound, a binary net.sp, ``--moments 0``, a temperature below absolute zero, a sink with no DC
       path).
     - high
     - Each is refused before any run, as one line with exit status 2.
     - ``test_inputs.py``
   * - F4
     - A bench or rail results file cut at a line boundary, or left from another run, was read as current.
     - high
     - Results carry their cases, corner, commit, command and case file hashes in a header and end with
       their row count. net.json records the sha256 of net.sp and net.spef, and ``bench``, ``reduce`` and
       ``rail`` refuse a case whose files differ.
     - ``test_report.py``, ``test_case_write.py``, ``test_bench.py::test_run_bench_refuses_a_case_file_other_than_net_json_records_before_any_run``
   * - F5
     - ``currents.py``, ``orders.py`` and ``segments_check.py`` imported the command line, and
       ``reduce/awe.py`` and ``reduce/macromodel.py`` imported each other.
     - low
     - Shared input helpers live in ``options.py`` and the bounds in ``bounds.py``. The AWE playback study
       moved to ``awe_study.py``.
     - ``test_layout.py``
   * - F6
     - The h/2 check compares the glued model at the steps of h only, so a step error that sits at a PWL
       breakpoint between two steps passes unseen.
     - medium
     - The flat Python solve and ngspice are compared again at every breakpoint of the delayed PWLs, within a
       tenth of the bound (``breakpoint_share``). On grid6 at ss_hot it is 0.070.
     - ``test_rail.py::test_breakpoint_agreement_sees_a_step_error_that_the_steps_of_h_miss``,
       ``test_rail.py::test_breakpoint_times_are_the_delayed_breakpoints_within_the_run``
   * - F7
     - IEKS with every source summed into one column a moment keeps 38 vectors whatever M is, and misses the
       Norton bound by 2.6 to 2.9 on grids of 8,008 and 14,145 nodes.
     - high
     - The block form keeps one column a source group (one waveform at one arrival) and meets the bound at
       1,045, 8,008 and 14,145 nodes (0.274, 0.435 and 0.501, the flat backward Euler's own figures). The rail
       keeps the summed form, because grid6's h/2 check fails with the block form at its step
       (``brief:rail:ieks_block``).
     - ``test_norton.py::test_two_arrival_times_keep_two_columns_where_the_summed_form_keeps_one``, the scaling
       study in *IEKS Norton currents against ngspice of the same shorted grid*
   * - F8
     - The README did not say that a case's ``net.sp`` subcircuit ``clk`` clashes with the kit's node
       ``CLK`` in ngspice 45.
     - low
     - The README's case folder paragraph says so and to rename it, as ``bench`` does.
     - none: a document change
