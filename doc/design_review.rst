Design review findings
======================

The design review of the architecture worked concrete cases against the plan and found thirteen
failures, R1 to R13, and a second review of the plan found three more. A third review read the
changes of the first landing and found five more, R14 to R18, and a fourth review of the
convergence series found five more, R19 to R23. A fifth review read the state of the six driver
classes and found five more, R24 to R28. Six more changes, C5 to C10, came from runs on the
CI sample, and C11 from the error budget of the estimator under strong coupling. For each one the tables below give the case in our
words, the fix as built or the reason there is none yet, and the test or run that covers it. Tests
are named by their pytest id and runs by their command and stage. A part that is not built yet
names the row of ``signoff/pending`` that holds it.

Findings R1 to R13
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 33 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - OpenSTA's ``write_path_spice`` takes the last word of every device line of an extracted
       netlist as a subcircuit name, so it stops with Error 1605 and writes an empty deck. With
       port-only stubs it writes the deck but grounds each coupling capacitor at full value, so an
       added aggressor counts Cc twice.
     - high
     - Not built yet. The plan gives ``write_path_spice`` port-only stubs, includes the extracted
       netlists in the ngspice run, and replaces the exported victim net by the structure's coupled
       pair and aggressor.
     - Not built yet, rows ``plan:models:path_spice`` and ``zelign:spec:path_spice``. The planned
       test holds the rebuilt victim net to exactly its ground plus coupling capacitance.
   * - R2
     - With an alpha-power law that has no output conductance, Equation 4 gives a negative R_D
       while the input ramps and an infinite one while the device is saturated. The quadratic
       fitted to what remains gave 32.6 kOhm at the 50 % point of ``inv_2`` at 2000 um, where the
       law gives 7.4 kOhm.
     - high
     - Fixed. The device fit in ``zelign/devices.py`` has a channel-length modulation term.
       ``zelign/estimate/driver.py`` takes R_N and R_P as dV_DS/dI_DS of the solved pull networks at the
       gate voltage of each moment, fits the quadratic over region B (20 % to 80 % of the victim
       driving-point swing), and raises when fewer than 12 of its 41 points give a finite positive
       value.
     - ``tests/test_devices.py::test_inverter_output_resistance_matches_ngspice`` compares one
       ``inv_2`` point (A at 1.2 V, Y at 0.6 V) with a perturbation of the extracted cell in
       ngspice, within a ratio of 0.75 to 1.33. Run here, it gave 15918 Ohm from the fit and
       17530 Ohm from ngspice (ratio 0.908). Also
       ``tests/test_devices.py::test_output_conductance_is_finite_and_positive`` and
       ``tests/test_devices.py::test_output_conductance_is_the_slope_of_the_current``.
       ``tests/test_driver.py::test_region_b_with_too_few_valid_points_fails`` covers the count of
       valid points in region B.
   * - R3
     - ``inv_2`` rising against ``inv_2`` at 2000 um with 100 ps ramps. With T_V read as the input
       ramp, the bracket T_lower to T_lower + 2 T_V is 200 ps wide, while the far-end peak lies
       about 2 ns later. Bisection then ends at the upper end with a delay near the quiet one.
     - high
     - Fixed. T_V is the transition time of the noise-free victim waveform at X
       (``zelign/estimate/estimator.py``). ``zelign/estimate/alignment.py`` samples the bracket at 9 points, widens it
       by T_V at most 4 times until the extreme lies inside and the curve falls at its upper end,
       and fails when the extreme is still at a bracket end.
     - ``tests/test_alignment.py::test_bracket_is_widened_for_a_late_peak``,
       ``tests/test_alignment.py::test_peak_beyond_every_widening_fails`` and
       ``tests/test_alignment.py::test_peak_at_the_lower_end_fails``. ``zelign run
       configs/ci.toml``, reference and estimate stages, on the two 2000 um rising structures of
       ``configs/ci.toml``. The reference puts their far-end peak at 2780 ps alignment, far beyond
       2 x 100 ps.
   * - R4
     - ``mux2i_1`` A0 rising against ``buf_8`` at 2000 um. Two series hvt PMOS hold the victim
       while ``buf_8`` falls, and the far-end glitch reaches 0.95 to 1.12 V, above VDD/2. The slow
       delay then grows with alignment without a peak, and the fast case takes the glitch as its
       crossing and would write a negative SDF minimum.
     - high
     - Built, apart from the SDF writer. Each reference session (``decks/xtalk_sweep.sp``) runs
       the quiet-victim glitch before the sweep. Where it reaches VDD/2 at either node,
       ``zelign/reference.py`` reports a noise failure with both heights, the session runs no
       sweep, and no delay is written. Both estimator methods compute their own glitch at both
       nodes before the search and report a noise failure the same way (``steps.noise_failure``).
       The case itself is in ``configs/ci.toml`` and is listed with the reference's heights and the
       estimator's beside them. The SDF writer that refuses negative delays is not built yet.
     - ``tests/test_reference.py::test_mux_held_by_two_pmos_against_buf_8_is_a_noise_failure`` (the
       case, from ``tests/cases/reference.toml``),
       ``tests/test_reference.py::test_noise_failure_just_past_half_vdd`` (a glitch 1 mV either
       side of VDD/2, and a log whose failure flag disagrees with its heights must raise),
       ``tests/test_steps.py::test_glitch_at_half_vdd_at_either_end_is_a_noise_failure`` and
       ``tests/test_pending.py::test_noise_failure_takes_the_row_format``. ``zelign run
       configs/ci.toml`` of commit d99d053, row
       ``plan:xtalk:mux2i_1-A0-A11-S0-rise_buf_8_slow_met2_2000um_100ps_100ps``, reference at
       0.929 V near and 1.023 V far, ours at 0.890 V and 1.012 V. The SDF writer is row
       ``plan:models:sdf``.
   * - R5
     - In ``xor2_1`` with A switching and B at 1, the internal node stays at 0 V and A drives the
       output stage directly, so the planned internal-node waveform does not exist. In ``buf_8`` an internal
       node drives the output stage, and no stage produced its timing.
     - high
     - Built. ``zelign/kit/cells.py`` evaluates the extracted netlist at switch level, finds the
       output stage by its channels, and names for each arc the internal nodes whose level changes.
       Characterisation measures those nodes and writes the internal-node tables, which
       ``zelign/library/internal.py`` reads. Step 3 builds a ``Drive`` of each structure's arc
       (``zelign/estimate/driver.py``). A gate on the pin gets the input ramp, a gate on a moving
       internal node a ramp from the tables, and a held gate its level, so ``xor2_1`` A at B=1
       moves only A. The note "Driver classes" gives the design.
     - ``tests/test_cells.py::test_xor_internal_node_moves_only_with_the_other_pin_low``,
       ``tests/test_cells.py::test_both_senses_of_the_mux_select_move_its_node``,
       ``tests/test_driver.py::test_drive_moving_gates_and_held_levels`` (both senses of
       ``mux2i_1`` S, ``xor2_1`` A at B=0 and B=1),
       ``tests/test_driver.py::test_conducting_devices_of_a_drive_give_the_cell_function``,
       ``tests/test_steps.py::test_internal_node_ramp_follows_its_tables`` and
       ``tests/test_characterise.py::test_internal_node_table_matches_a_direct_run`` (one
       interpolated point of the ``buf_8`` node against a direct ngspice run, within 1.9 %).
       ``zelign run configs/ci.toml``, estimate stage, on the ``buf_8``, ``mux2i_1`` S and
       ``xor2_1`` structures of the sample.
   * - R6
     - On the 1200 um pair with resistor drivers superposition holds, but the victim waveform at X
       is not a ramp. (VDD/2 - H_MAX)/S_V is then off by -48 %, +47 % or +7 %, depending on how
       S_V is read, and the plan counted from the input 50 % point where the theorem counts from
       the ramp start at X.
     - high
     - The printed formula is tested where its hypothesis holds, an ideal victim ramp summed with
       noise from a linear network, counted from the ramp start at X. Resistor-driven lines,
       1200 um among them, are held to the inverse form within 1 % or 1 ps. Nodes where
       VDD/2 - H_MAX lies beyond the ramp are reported as outside and not counted.
     - Rows ``theorem1``, ``corollary`` and ``inverse_form`` of ``signoff run``, from the bench
       ``superposition``, and the stage ``superposition`` of ``zelign run configs/ci.toml``.
       ``tests/test_superposition.py::test_theorem_on_a_lumped_network_against_the_hand_calculation``
       works one case by hand, and
       ``tests/test_superposition.py::test_inside_the_hypothesis_just_either_side_of_the_ramp_end``
       holds the hypothesis test.
   * - R7
     - The doubled-length fault sets l = 0.30 um on the victim ``nfet_01v8``. With fits only at
       l = 0.15 um the bench stops with an error, which the sign-off command counts as no catch.
     - medium
     - Fixed. The alpha-power fit in ``zelign/devices.py`` has an explicit W and L
       dependence, fitted over lengths of 0.15, 0.18, 0.25 and 0.30 um and widths of 0.42 to
       2 um. The fault ``victim_nmos_length`` of ``signoff/zelign.toml`` doubles the victim NMOS
       length in step 3, and the patched copy runs.
     - ``tests/test_devices.py::test_doubled_length_lies_inside_the_fit`` (0.30 um lies in the
       fitted range, and the fit is within 10 % of the sweep at W = 0.65 um, V_GS = VDD and
       V_DS = VDD/2) and ``tests/test_devices.py::test_output_conductance_is_finite_and_positive``
       (at 0.15 and 0.30 um). ``signoff run signoff/zelign.toml``, faults check: the patched copy
       printed 51.3 % for ``xtalk_inv_2`` in a run of this change.
   * - R8
     - The plan counted only reference and characterisation, 16 of its 25 minutes. The path
       sweeps (24 sessions) and the benches that run again add 6 to 13 minutes each, which gives
       46 to 70 minutes on two cores.
     - high
     - The architecture carries a budget line per stage, about 36 minutes in all. ``.ci/timed``
       writes the wall time of apt, the virtual environment, pytest, ``zelign run``, ``signoff
       run`` and the pending rules to ``build/stage-times.txt``, which ``.ci/run`` prints, and
       ``zelign run`` prints the wall time of each of its own stages. The ``xtalk`` benches read
       the reference sweeps through ``build/cache``. Path sweeps are not built yet.
     - The CI run (``.ci/run``, "wall time by stage", and the stage table of ``zelign run
       configs/ci.toml``). The figures come from the CI log and are not quoted here. Path sweeps
       are row ``plan:models:path_spice``.
   * - R9
     - The near-end and far-end peaks of the ordinary case lie 284 ps apart in a window over
       1 ns wide. One fine pass of 1 ps around one coarse extreme serves neither node, and
       covering a coarse step at 1 ps costs over 70 transients.
     - high
     - Built, but short of its aim. ``decks/xtalk_sweep.sp`` runs a coarse pass of 30 alignments,
       then 9 bisection steps on the sign of the slope for each node, two transients a step, so a
       session runs 68 transients. Each step halves the bracket and adds half a picosecond for its
       two slope points, so the width approaches 1 ps from above and never reaches it. The
       measured bracket is 1.96 ps on the 2000 um structures, 1.38 to 1.46 ps at 1200 um and
       1.15 ps at 400 um, which misses the 1 ps aim. Delay grows no faster than alignment, so the
       delay error at a cusp is bounded by about the bracket width, 2 ps. The miss is row
       ``plan:reference:resolution``.
     - ``zelign run configs/ci.toml``, reference stage, field "bracket" of each reference result.
       ``tests/test_reference.py::test_short_structure_end_to_end`` (400 um, 68 transients,
       bracket under 1.5 ps at both nodes),
       ``tests/test_reference.py::test_parse_picks_the_extreme_of_the_case_in_both_orders`` and
       ``tests/test_reference.py::test_window_edge_extreme_is_a_failure``.
   * - R10
     - A sign-off bench includes the sign-off command's header and netlists by their own paths,
       so a key made of deck text never matches the run that ``zelign run`` made, and each of the
       four fault copies runs its references again.
     - high
     - Fixed in ``zelign/spice.py``. ``cache_key`` replaces every included file by a digest of its
       content (of its section, for ``.lib``), drops comments and paths, adds the ngspice
       version, and raises for a missing include. The reference stage and the ``xtalk`` benches
       share ``build/cache``, and the four fault copies of ``signoff run`` carry ``build/`` and read
       the references through it, since no fault patch touches a deck or a netlist.
     - ``tests/test_spice.py::test_cache_key_ignores_paths_and_comments``,
       ``tests/test_spice.py::test_cache_key_follows_included_content``,
       ``tests/test_spice.py::test_missing_include_fails`` and
       ``tests/test_reference.py::test_cache_key_ignores_where_the_included_files_are`` (a whole
       reference deck with its header and netlists copied elsewhere keeps its key, and a changed
       netlist changes it).
   * - R11
     - 20 arc and side-state pairs by two edges, one session each, are 40 sessions and
       360 core-seconds of model loading, half the stage's budget.
     - medium
     - Changed, and the case does not hold here. ``zelign/library/characterise.py`` runs one ngspice
       session for each refinement round of a cell, covering all its arcs, edges and grid points,
       not one session for the whole cell. The six cells take 2 or 3 rounds each, 15 sessions in
       all and one more session a cell for the second capacitance run, and 10,676 transients. The
       combined model library loads in 0.4 to 0.6 s a session on this machine, not the 9 s of the
       plan, so loading is a small share of the stage.
     - ``.ci/run`` of commit cc6fbcf on two cores, characterise stage of ``zelign run``, which
       prints the rounds, transients and wall time of each cell (the note "Base library"). The load
       time comes from three timed runs of an operating point with the tt header and one
       ``nfet_01v8`` and one ``pfet_01v8_hvt``, against 0.02 s without the library. No test covers
       it.
   * - R12
     - The study fields at modest density make 2,160 structures, 2.9 to 9 hours on eight cores.
     - medium
     - Not built yet. The plan fixes the study at about 240 structures, 30 minutes on eight cores,
       and adds corners one at a time.
     - Not built yet, row ``plan:study:matrix``. The corners are rows
       ``plan:corners:ss_100C_1v60`` and ``plan:corners:ff_n40C_1v95``.
   * - R13
     - Against a 29 s sweep, 300 times faster means under 97 ms, so an estimator inside its 100 ms
       line could still fail the ratio, the ratio moves with machine load, and a time bound breaks
       the count rule.
     - medium
     - Fixed. The estimator is bounded by counts, with 10 passes of the R_D update
       (``zelign/estimate/estimator.py``), and 9 bracket points, 4 widenings and 40 steps of the binary
       search (``BISECTIONS`` in ``zelign/estimate/alignment.py``), which compares delays (see C5). Its
       speed is ``speed_ratio``, the median of the reference session time over the time of both
       runs of the estimate (R23), all from one ``zelign run``, with ``iterations_p95`` for the passes. The ``xtalk_CELL``
       benches and the summary of ``zelign run`` print both, and neither is gated.
     - ``tests/test_alignment.py::test_peak_beyond_every_widening_fails`` (the widenings run out
       and the search fails), ``tests/test_alignment.py::test_widening_just_past_the_last_one``.
       ``tests/test_flow.py::test_speed_figures_in_either_order_leave_out_a_structure_without_a_figure``
       and the tests after it for the two figures. ``tests/test_estimator.py`` for the pass counts.
       ``zelign run configs/ci.toml``, summary stage, for the ratio.

Findings R14 to R18
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 38 30

   * - id
     - failing case
     - fix
     - covered by
   * - R14
     - With exactly 8 slow ``inv_2`` structures in the sample, listing the two met1 misses of 61.8 %
       and 63.0 % left 6 judged, so the row failed whatever was listed. The worst-error figure read
       7.2 % for a class that holds a 63 % structure, since the locked rows were taken over the CI
       structures and not over the ones delivered.
     - Fixed. The locked rows ``xtalk_inv_2`` and ``xtalk_inv_2_fast`` of
       ``signoff/zelign.limits.toml`` now leave listed misses out, and ``xtalk_inv_2_judged``
       (at least 8) and ``xtalk_inv_2_fast_judged`` (at least 3) bound how many can be listed.
       ``python -m zelign bench xtalk_inv_2`` (``bench`` in ``zelign/flow.py``) reads
       ``signoff/pending``, leaves out exactly the structures of the ``plan:xtalk:STRUCTURE`` rows
       and judges every other one. ``zelign pending`` (``xtalk_problems`` in
       ``zelign/report/pending.py``) recomputes each listed miss from ``build/tt/reference`` and
       ``build/tt/estimate/zelign``. It fails when a listed structure meets its bound, when the
       printed error is not the measured one, and for a garbled row, a missing result or a miss
       that is not listed. The four faults of ``signoff/zelign.toml`` fail ``spec:xtalk_inv_2``
       over all judged structures, so no fault has a structure of its own on the list.
     - ``tests/test_flow.py::test_bench_leaves_out_exactly_the_listed_structures``,
       ``tests/test_flow.py::test_bench_that_judged_none_fails``,
       ``tests/test_flow.py::test_bench_without_its_pending_list_fails``,
       ``tests/test_flow.py::test_miss_reasons_take_the_row_format``,
       ``tests/test_pending.py::test_correct_list_of_misses_passes``,
       ``tests/test_pending.py::test_listed_structure_that_meets_its_bound_fails``,
       ``tests/test_pending.py::test_row_whose_error_disagrees_with_the_run_fails``,
       ``tests/test_pending.py::test_garbled_row_fails``,
       ``tests/test_pending.py::test_missing_or_garbled_result_fails``,
       ``tests/test_pending.py::test_unlisted_miss_fails`` and
       ``tests/test_pending.py::test_listed_structure_outside_the_set_fails``. The CI run
       (``.ci/run``, stage "pending rules") and ``signoff run signoff/zelign.toml``, faults check.
   * - R15
     - Listing the met1 500 um rising structure would have removed the A to Y rise arc of ``inv_2``
       from the base library. Every rising ``inv_2`` victim, every ``inv_2`` receiver and the Yosys
       mapping need that arc, and the sign-off checks arcs and rebuilt would then fail.
     - Not built yet for the SDF. The base library ``lib/zelign_hd_tt.lib`` leaves out a cell or
       arc only when its own tables miss, and a listed structure removes nothing from it. A listed
       structure is to get no SDF. For now no structure gets one, since no SDF writer exists yet.
     - ``signoff run signoff/zelign.toml``, checks liberty, arcs and rebuilt, which read the whole
       library. The SDF writer is row ``plan:models:sdf``.
   * - R16
     - With 3 fast structures per driver against 8 slow ones, at least 5 slow structures would get
       an SDF minimum from a fast estimate that no reference judged. The measured fast estimates
       of the first landing missed by 15 % and 85 %.
     - Not built yet, since it waits for the SDF writer. An SDF is to be written for a victim net
       only where the slow and fast structures of its geometry, at both edges, are all judged and
       within bound, with separate rise and fall triples. The fast-case bound itself is built as
       the locked row ``xtalk_inv_2_fast``, with ``fast_bound`` in ``zelign/report/misses.py`` giving 10 %
       or 2 ps, whichever is larger.
     - Not built yet, rows ``plan:models:sdf`` and ``plan:models:fast_case_bound``.
       ``tests/test_flow.py::test_fast_bound_is_10_percent_or_2_ps_whichever_is_larger`` covers
       the bound.
   * - R17
     - The four structures that C1 to C4 were tuned on reached 7.2 %, and every structure measured
       outside them missed. A gate made only of tuning structures measures the fit and not the
       method.
     - Fixed. ``configs/ci.toml`` marks each structure used to choose or adjust a change with
       ``tuning = true``, 11 of its 20. The summary of ``zelign run configs/ci.toml``
       (``build/tt/summary.txt``) prints the worst slow-case error and the worst fast-case ratio of
       the tuning and the other structures apart, for both methods, ``zelign`` and ``paper``. The
       figures are in ``doc/estimator.rst``.
     - ``tests/test_structures.py::test_misses_of_the_first_landing_are_tuning_structures`` and
       ``tests/test_structures.py::test_ci_sample_covers_its_corners`` (each case keeps structures
       that are not tuning ones). ``zelign run configs/ci.toml``, summary stage.
   * - R18
     - 176 estimates at 6 s on two cores take 8.8 minutes, and the ``paper`` method adds 66 more.
       With estimates of 10.6 to 13.8 s at the slowest sessions, CI takes 56 to 63 minutes, past
       its limit. The study matrix as described is 360 structures, not 240.
     - Fixed for the estimates. They are cached like references, under a key of the package's
       Python and C source, the axis settings (R20) and every input of the estimate
       (``flow.estimate_key``), so the benches
       read the estimates of ``zelign run`` and a fault copy computes its own. An estimate of the
       CI sample takes 46 to 72 ms in ``zelign run`` at commit 2ec12f1. The study matrix stays a
       later issue's.
     - ``tests/test_estimate_cache.py`` (a changed source file or input misses the cache, an
       unchanged one hits it, a truncated entry fails). The CI run (``.ci/run``, "wall time by
       stage") gives the time of each stage. Study not built yet, row ``plan:study:matrix``.

Findings R19 to R23
-------------------

A fourth review read the measured convergence series of the first-order axis and the plan for a
converged one.

.. list-table::
   :header-rows: 1
   :widths: 5 27 38 30

   * - id
     - failing case
     - fix
     - covered by
   * - R19
     - On the 300-sample axis the far end of the 1800 um met1 fast structure moved 4.4 ps under
       refinement against a bound of 2.04 ps. Listing it would have left 2 fast structures judged,
       and the locked row would have failed on the first run. The budget still timed 300-sample
       estimates.
     - Fixed. The base axis of 1200 samples was chosen from a measured series of 150 to 2400
       samples on six structures and from base and refined runs of the whole CI sample at 300, 600
       and 1200 samples, and it lands with the refinement rule. The interval solve is second order
       and the switch of each driver to its tail falls on a sample. In the ``zelign run`` of commit
       4237499 every CI estimate of our method is within its refinement bound, the largest figure
       being 0.64 ps (0.20 %), and 3 fast structures are judged. ``doc/estimator.rst``, section
       Time axis, gives the series and the measured estimate times and counts.
     - ``tests/test_varying.py::test_interval_solve_is_second_order`` and the fault
       ``first_order_interval`` of ``signoff/zelign.toml``. ``zelign run configs/ci.toml``, summary
       stage (refinement columns), and ``signoff run signoff/zelign.toml``, rows
       ``xtalk_inv_2_judged`` and ``xtalk_inv_2_fast_judged``.
   * - R20
     - The estimate key held the source and the inputs but not the axis, so the refined run of the
       met2 1400 um structure would have read back the base run's figure and printed a change of
       0.0 ps, and a cached failure would have been returned to a refined run that settles.
     - Fixed. ``methods.axis`` gives the axis settings of a run (``SAMPLES`` or
       ``STEPS_PER_EDGE``, and the refinement), ``flow.estimate_key`` holds them, and each result
       keeps them under ``axis``. ``zelign pending`` refuses an estimate whose runs are not on the
       base and refined axes.
     - ``tests/test_estimate_cache.py::test_base_and_refined_runs_are_two_entries``,
       ``tests/test_estimate_cache.py::test_a_changed_axis_setting_misses_the_cache_of_its_method_alone``,
       ``tests/test_methods.py::test_runs_in_the_wrong_order_or_on_one_axis_are_refused``.
   * - R21
     - The met3 580 um slow structure settled at 150, 600, 1200 and 2400 samples but not at 300.
       With one run giving a figure and the other none there is no refinement figure, and a rule
       that listed only a figure above the bound would have judged the base delay.
     - Fixed. ``methods.refinement`` names the run that gave no figure, such a structure is a
       listed miss with that reason (``misses.miss_reason``), and no bench judges it. Where the
       refined run failed the row is a ``no figure`` row of the refined run.
     - ``tests/test_methods.py::test_one_run_without_a_figure_leaves_none_and_names_it``,
       ``tests/test_flow.py::test_a_run_without_a_figure_beside_one_with_a_figure_is_a_miss``,
       ``tests/test_flow.py::test_bench_without_refinement_figures_prints_no_judged_count``,
       ``tests/test_pending.py::test_listed_run_without_a_figure_beside_one_with_a_figure_passes``.
       No CI structure has this case on the 1200-sample axis.
   * - R22
     - The slow met3 1600 um structure was within its delay bound but moved 2.5 % under refinement.
       A row carrying only the delay error would have been refused by ``zelign pending`` as meeting
       its bound.
     - Fixed. A listed row carries the delay errors at both nodes and the refinement figure or the
       failed run's reason in one fixed form (``MISS_REASON`` in ``zelign/report/misses.py``), and
       ``zelign pending`` recomputes all of them and refuses the row only when every one meets its
       bound.
     - ``tests/test_pending.py::test_listed_structure_past_its_refinement_bound_alone_is_kept``,
       ``tests/test_pending.py::test_listed_structure_that_meets_its_bound_fails``,
       ``tests/test_pending.py::test_row_whose_figures_disagree_with_the_run_fails``,
       ``tests/test_flow.py::test_a_structure_within_its_delay_bound_misses_past_its_refinement_bound``,
       ``tests/test_flow.py::test_rows_of_the_single_run_or_a_garbled_form_do_not_match``. The CI run,
       stage "pending rules".
   * - R23
     - With a first-order solve the base figure carried about twice its refinement figure of axis
       error, so at the 0.5 % bound a judged base figure would have carried about 1 %, and
       refinement could cross the delay bound.
     - Fixed. The refined run's delays are the ones judged and written, and the speed ratio counts
       both runs. The case came true on the converged axis. The far ends of the 1800 um met1 and
       2000 um met3 fast structures went from ratios of 0.96 and 0.59 on the first-order axis to
       1.18 and 1.28, and both are listed misses.
     - ``tests/test_methods.py::test_combined_keeps_the_refined_delays_and_adds_both_times``,
       ``tests/test_flow.py::test_speed_ratio_counts_the_time_of_both_runs``. ``zelign run
       configs/ci.toml``, summary stage, rows of ``signoff/pending``.

Findings R24 to R28
-------------------

A fifth review read the requirements, the plan, the note on the driver classes and the pending list
at commit dbc8e39. R25, R27 and R28 are built with the error budget of the estimator under strong
coupling, whose note "Error budget" gives the design and the figures.

.. list-table::
   :header-rows: 1
   :widths: 5 27 38 30

   * - id
     - failing case
     - fix
     - covered by
   * - R24
     - With the fast bench of ``nand3_2`` left out of ``signoff/zelign.toml``, its two fast rows
       stood on the list as not built yet although the estimate ran on every landing, so the
       configuration file and not the figures decided whether an accuracy gate counted.
     - Fixed. The slow and fast cases of a class are two benches, ``xtalk_CELL`` and
       ``xtalk_CELL_fast``. A class whose fast bench is not configured has the row
       ``plan:benches:xtalk_CELL_fast`` with its measured fast figures in one fixed form, and
       ``zelign pending`` writes that row again from the run and fails when it differs, when it is
       missing, when its bench is configured, and when the class meets both fast rows.
     - ``tests/test_pending.py::test_fast_row_of_a_class_that_meets_both_fast_rows_fails``,
       ``tests/test_pending.py::test_fast_row_of_a_class_with_too_few_judged_stays``,
       ``tests/test_pending.py::test_fast_row_of_a_class_with_an_unlisted_miss_stays``,
       ``tests/test_pending.py::test_fast_row_missing_or_unlike_the_run_fails``,
       ``tests/test_pending.py::test_fast_row_of_a_configured_bench_fails``. The CI run, stage
       "pending rules".
   * - R25
     - The CI sample held no complete geometry, slow and fast at both victim edges, so no SDF
       could be written and the checks of the models would have nothing to run on.
     - Partly fixed. The CI sample holds one complete geometry for each class, four structures of
       one victim pin, aggressor, layer, length and ramps, added before any change ran on them and
       marked as no tuning structure. The first ``xor2_1`` geometry is a functional noise failure
       at its slow rising and fast falling structures, so a second one on met1 at three times the
       minimum spacing follows it. The models stage that fails when such a geometry of a class
       whose fast bench is configured writes no SDF is not built yet, row
       ``plan:structures:complete_geometry``.
     - ``tests/test_structures.py::test_each_class_has_a_complete_geometry``. ``zelign run
       configs/ci.toml``, reference and summary stages, where every structure of each geometry has
       a figure or a listed row.
   * - R26
     - The aggressor polarity fault was caught because its bench printed no worst figure, and a
       bench skipped an unlisted structure without a figure, so four new estimate failures among
       the 12 ``inv_2`` slow structures would have left 8 judged and passed.
     - Fixed. Where a structure that is not listed has no figure or no refinement figure, a bench
       names it and prints no judged count, so that its judged row fails. It still prints the worst
       figure of the other structures, since the sign-off command takes a bench that exits with an
       error as a run that gave no value, and a fault copy would then count as not caught. The
       ``aggressor_polarity`` patch flips the aggressor edge where the estimator takes it from the
       structure, so that steps 2 and 3 agree and the copy ends at an out-of-tolerance delay.
     - ``tests/test_flow.py::test_bench_names_an_unlisted_structure_without_a_figure``,
       ``tests/test_flow.py::test_bench_without_refinement_figures_prints_no_judged_count``,
       ``tests/test_flow.py::test_bench_that_judged_none_fails``,
       ``tests/test_faults.py::test_aggressor_polarity_copy_misses_on_its_structure``. The
       sign-off run, fault ``aggressor_polarity``.
   * - R27
     - A transistor deck with the victim driver replaced by its loaded waveform lags by about R_D
       times the line capacitance, which the estimator's own source does not, so a substitution
       would change more than the part that it names.
     - Fixed. ``zelign budget`` runs a chain of linear ngspice decks with the reference's sweep:
       the estimator's sources, a waveform behind a time-varying resistance, with the reference's
       noise-free waveforms on the ten-segment lines, then with the estimator's two-piece
       waveforms, then on the reduced circuits of step 4 summed by Equation 6. A source is formed
       on each link's own network, so that it gives its noise-free waveform there when quiet. A
       link whose deck fails, or a structure whose reference has no figure, prints "not measured"
       and takes no share.
     - ``tests/test_budget.py::test_a_source_behind_its_resistance_in_ngspice_gives_its_resistance``,
       ``tests/test_budget.py::test_the_reduced_circuits_of_the_deck_hold_the_moments_of_the_lines``,
       ``tests/test_budget.py::test_link_three_agrees_with_the_estimators_own_response``,
       ``tests/test_budget.py::test_a_garbled_or_missing_link_log_fails``,
       ``tests/test_budget.py::test_a_link_not_measured_takes_no_share``. The run of ``zelign
       budget --tuning -j 8`` at commit b9c102c in the note "Error budget".
   * - R28
     - An error budget run on every fast CI structure would make all of them tuning structures,
       leaving none to judge a change on.
     - Fixed. The budget runs on a fixed half of each class's fast structures, marked
       ``tuning = true`` in ``configs/ci.toml`` before its first link ran, and on the structures
       marked for earlier changes. Each class keeps three or more fast structures that are not
       marked, the complete geometries of R25 among them. Each structure's chain stands beside the
       ``paper`` figure.
     - ``tests/test_structures.py::test_each_class_keeps_three_fast_structures_outside_tuning``.
       The run of ``zelign budget --tuning -j 8`` at commit b9c102c in the note "Error budget".

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 37 28

   * - case
     - failing case
     - fix
     - covered by
   * - 1
     - The fast-case delay becomes the SDF minimum, but no bound holds its error, so a poor fast
       estimate would reach timing unchecked.
     - Not built yet, since no SDF is written. The rule is a bound of 10 % on the fast-case error
       at both nodes for each driver, and an SDF is written only when the slow and fast figures
       are both within bound.
     - Not built yet, row ``plan:models:fast_case_bound``.
   * - 2
     - A structure covers one victim edge, while an SDF triple applies to both edges of the net.
     - Not built yet. Each victim net gets one SDF with separate rise and fall triples taken from
       the results of its two edges, checked at the receiver pin with ``report_checks -rise_to``
       and ``-fall_to``.
     - Not built yet, row ``plan:models:sdf_edges``.
   * - 3
     - The slow-case glitch run held the victim input at its starting rail, so the aggressor
       pushed the line away from VDD/2 instead of back towards it.
     - Fixed in ``zelign/reference.py``. The slow case holds the victim input at its final rail
       and the fast case at its starting rail, and the glitch height counts only towards VDD/2.
     - ``tests/test_reference.py::test_short_structure_end_to_end`` checks the dip in ngspice.
       On the 400 um rising structure the line is held at VDD, its lowest point lies between
       VDD/2 and VDD, and the glitch equals that dip.
       ``tests/test_reference.py::test_glitch_run_holds_the_victim_line_at_its_final_rail_when_slow``
       checks the held rails of the deck in both cases.

Changes to the architecture
---------------------------

Ten changes to the estimator of the architecture and one to its reference came from runs against
the CI sample. C1 to C4 came from trial runs of the first landing, C5 and C6 from runs on the CI
sample of 20 structures, C7 from profiles and runs of the CI sample for speed, C8 from the
convergence series of the time axis, C9 and C10 from the first runs of the five new driver
classes, and C11 from the error budget (note "Error budget"). Each got the same treatment
as a finding. The design note ``doc/estimator.rst`` gives
them in full, and its figures come from ``zelign run configs/ci.toml``, summary stage.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - With the coupling capacitance grounded (switch factor 1) for the effective-capacitance load
       of step 2, the quiet delays of the 400 um and 1200 um CI structures came out 11 to 17 %
       slow, since the held aggressor line moves with the victim through its driver.
     - high
     - The load is the line with the other line held to ground by the other driver's holding
       resistance (``zelign/estimate/estimator.py``, holding resistance in ``zelign/estimate/driver.py``).
     - ``zelign run configs/ci.toml``, summary stage: quiet delays within 6 % of the reference at
       every node. ``tests/test_driver.py::test_holding_resistance_by_hand``.
   * - C2
     - A single R_D(T_X) for the whole noise pulse gave errors of 30 to 160 % on the 400 um and
       1200 um structures, because the victim driver is at a few kOhm before its transition and
       above 10 kOhm during it.
     - high
     - Both drivers are sources behind their time-varying resistances on both reduced models
       (``varying`` in ``zelign/estimate/response.py``, ``zelign/estimate/estimator.py``).
     - ``tests/test_varying.py::test_time_varying_termination_against_numerical_integration``
       compares the closed-form steps with a numerical integration.
       ``tests/test_varying.py::test_constant_resistances_match_the_closed_form``.
   * - C3
     - The straight second piece of the two-piece waveform reaches the rail long before the tail of
       a driving point on a resistive line. On the 2000 um rising structures, whose worst delay is a
       late re-crossing on that tail, the estimates came out 12 to 34 % short.
     - high
     - After its 50 % point, and once its input has settled, each driver is a resistance to its
       final rail at the large-signal value of its own output (``_with_tail`` in
       ``zelign/estimate/estimator.py``, ``rail_resistance`` in ``zelign/estimate/driver.py``).
     - ``zelign run configs/ci.toml``, summary stage: 3.08 and 7.19 % on the 2000 um, 100 ps
       structure, 2.86 and 6.91 % on the 300 ps one. The ``xtalk_inv_2`` bench in ``signoff run``.
   * - C4
     - Repeating the whole search with R_D from the previous worst alignment (step 6 as written)
       drifted from one alignment to the next and cycled on the 2000 um structures.
     - high
     - Step 6 runs at each alignment of the search and updates both drivers with the secant
       resistance between the noise-free and the noisy output. Each pass moves halfway less every
       time the delay turns back, and stops when the delay agrees within 0.1 ps or 0.1 % or the
       waveform at X moves by less than 1 mV.
     - ``tests/test_driver.py::test_secant_of_a_linear_device_is_its_resistance``. ``zelign run
       configs/ci.toml``, summary stage, where every structure settles.
   * - C5
     - On ``inv_2-A-rise_inv_2_slow_met1_500um_120ps_260ps`` the near-end delay-change curve rises
       to about 730 ps and then falls in a cliff to the quiet delay, since the last crossing falls
       back to the first once the noise no longer pulls the line back through VDD/2. The slope over
       1 ps past the cliff is zero or rounding noise, and the bisection on the sign of the slope
       walked past the cliff to 292 ps.
     - high
     - The search of step 5 no longer bisects on the sign of the slope. ``zelign/estimate/alignment.py``
       halves the interval around the best sample by comparing delays, and keeps ties at the best.
     - ``tests/test_alignment.py::test_extreme_just_before_a_cliff_onto_a_flat_curve``. The fault
       ``lower_half_search`` of ``signoff/zelign.toml``, rewritten for the new search, in
       ``signoff run signoff/zelign.toml``, faults check.
   * - C6
     - Below the noise floor of 1 mV the secant resistance of step 6 was the fitted R_D(T_X), which
       differs from the device's tangent by the fit's residual. The resistance jumped whenever the
       noise of a sample crossed the floor, and step 6 did not settle within 10 passes on
       ``inv_2-A-rise_inv_2_fast_met1_1800um_300ps_100ps`` (alignment -1475 ps) and
       ``inv_2-A-rise_inv_2_fast_met3_1600um_150ps_200ps``.
     - high
     - ``secant_values`` in ``zelign/estimate/driver.py`` takes the device's own tangent below the
       floor, a central difference over the floor.
     - ``tests/test_driver.py::test_secant_has_no_step_at_the_noise_floor``.
   * - C7
     - The estimator took 4.5 to 7.5 s a structure, only 1.3 to 1.7 times less than the reference
       session, so a user gained nothing over ngspice. Most of it went into per-sample Python loops
       of the time-varying solve and the device law.
     - high
     - The searches of both nodes run side by side, with the alignments of a round solved together
       in ``zelign/estimate/varying.c``. A pass stops solving an alignment once its crossing is decided,
       later alignments start from their settled neighbours, a widening keeps the bracket's
       samples, and the halving stops once both new samples agree with the best within the
       agreement of step 6. The ``paper`` method keeps the fresh bracket and the halving to 1 ps.
       No CI estimate moved by more than 0.39 % or 0.16 ps. The ratio is 208, short of 300, row
       ``plan:estimator:speed``.
     - ``tests/test_estimator.py::test_a_bracket_at_once_equals_its_alignments_one_by_one``,
       ``tests/test_estimator.py::test_a_pass_agrees_with_the_time_varying_solve_of_each_model``,
       ``tests/test_estimator.py::test_a_pass_stops_only_once_its_crossing_is_decided``,
       ``tests/test_varying.py::test_compiled_solver_matches_the_loop``,
       ``tests/test_alignment.py::test_halving_stops_once_both_samples_agree``,
       ``tests/test_alignment.py::test_widening_adds_samples_at_the_bracket_spacing``.
   * - C8
     - The time-varying solve held each resistance at its value at the start of an interval, and a
       driver's switch to its tail fell inside an interval, so the estimates were first order in the
       sample spacing. The slow figures moved by 0.4 to 4 % from 300 to 2400 samples and the rising
       met3 fast ones by up to 73 %.
     - high
     - ``step`` in ``zelign/estimate/varying.c`` holds each port conductance at the mean of its two
       samples' values. The alignment and aggressor axes put a sample on each driver's switch time
       (``_axis`` in ``zelign/estimate/estimator.py``), and ``_with_tails`` solves that sample on
       both sides. The base axis has 1200 samples, and every estimate runs again on that axis
       refined (R19 to R23).
     - ``tests/test_varying.py::test_interval_solve_is_second_order`` and the fault
       ``first_order_interval``. ``tests/test_estimator.py::test_tails_converge_at_second_order``,
       ``tests/test_estimator.py::test_axis_puts_a_sample_on_its_switch_and_still_covers_its_span``,
       ``tests/test_estimator.py::test_refined_axis_halves_every_interval_of_the_base_one`` and
       ``tests/test_estimator.py::test_switch_sample_of_a_tail``. ``zelign run configs/ci.toml``,
       summary stage, refinement columns.
   * - C9
     - A ``buf_8`` victim against an ``inv_2`` aggressor on a long line has a short transition at X
       and a long noise pulse. On two such slow structures a script outside the repository, on the
       build of the ``zelign run`` of commit d99d053, gave near-end transitions of 107 ps and 116 ps
       and pulse falls of 1.7 ns to 2.2 ns. The slow-case peak lies about one pulse fall above
       T_lower, and four widenings of the transition stopped short of it, so five ``buf_8``
       structures got no figure in the estimate stage run before this change.
     - medium
     - The bracket of step 5 widens by the longer of the transition and the pulse's fall from its
       peak to its end (``estimator.widening``, ``alignment.steps``). The ``paper`` method keeps
       the architecture's widening. The five structures carry ``tuning = true``.
     - ``tests/test_alignment.py::test_wider_widening_reaches_a_peak_past_four_widths``,
       ``tests/test_alignment.py::test_widening_keeps_the_spacing_of_its_bracket`` and
       ``tests/test_estimator.py::test_bracket_widens_by_the_longer_of_transition_and_pulse_fall``.
       ``zelign run configs/ci.toml`` of commit d99d053, where all five have a figure.
   * - C10
     - The reference window ended where the noise starts after the victim's 90 % point. A glitch of
       height H re-crosses VDD/2 until the victim has passed VDD/2 + H, so with H above 0.4 VDD the
       slow-case delay still grew at the window's edge. In the first reference stage run of the
       new sample, before this change, 15 of its 81 structures failed so.
     - high
     - The deck runs the glitch first and moves each node's end out to VDD/2 + H in the slow case,
       and its start to VDD/2 - H in the fast case, where that lies beyond the 10 % or 90 % point
       (``decks/xtalk_sweep.sp``, section transition levels). No ``inv_2`` window moved.
     - ``tests/test_reference.py::test_transition_end_moves_out_past_a_large_slow_glitch``,
       ``tests/test_reference.py::test_transition_start_moves_out_past_a_large_fast_glitch``,
       ``tests/test_reference.py::test_transition_levels_stay_at_a_noise_failure`` and
       ``tests/test_reference.py::test_large_glitch_structure_keeps_its_extreme_inside_the_window``.
   * - C11
     - In the budget run ``zelign budget --tuning -j 8`` at commit b9c102c the drivers step held the
       largest share of the fast case in ``inv_2``, ``a21oi_2``, ``mux2i_1`` and ``xor2_1``, and the
       search and update step bought most of it back, since step 6 takes the device law at the noisy
       output. Taken together, the two moved the fast estimates by 126, 112, 373 and 255 ps summed
       over the counted nodes of those classes, and the waveforms step by 198, 181, 601 and 571 ps.
       The waveforms step also held the largest share of the slow ``buf_8`` case. The straight first
       piece of the two-piece waveform starts to move before the input of a stacked cell switches, so
       link 2 crossed VDD/2 early on 13 of the 16 stacked fast structures, by up to 108.2 ps.
     - high
     - Step 2 of our method shapes each driving point by the output waveform of our
       characterisation. The characterisation measures the times of 13 output levels at every grid
       point (``build/tt/waveforms/``, ``zelign/library/waveforms.py``). The waveform takes the times
       up to 50 % at Ceff1 and the later ones at Ceff2, each effective capacitance matching the charge
       that its own shape delivers into the pi load. The shape at Ceff1 stands at the Liberty delay
       at Ceff1, and the shape at Ceff2 meets it at 50 % (``ceff.shaped``, ``steps.shaped``). The
       ``paper`` method keeps the two-piece waveform. On the fast structures not marked tuning, in
       the ``zelign run`` of commit ef13fbd against that of commit 78e47ea, our method has more
       within bound than before in every class but ``buf_8``, where it has as many, and more than the
       ``paper`` method in every class.
     - ``tests/test_estimator.py::test_shaped_driving_point_into_a_lumped_load_matches_a_direct_run``
       against an ngspice run at one point, ``tests/test_ceff.py::test_straight_shape_gives_the_ramps_effective_capacitances``,
       ``tests/test_ceff.py::test_shape_charge_of_a_ramp_by_hand``,
       ``tests/test_ceff.py::test_points_below_half_come_from_ceff1_and_above_from_ceff2``,
       ``tests/test_ceff.py::test_a_garbled_shape_fails_with_a_message``,
       ``tests/test_estimator.py::test_a_cell_without_output_waveform_tables_fails_with_its_name``,
       ``tests/test_waveforms.py`` for the tables and
       ``tests/test_waveforms.py::test_shape_at_a_grid_point_matches_a_direct_run``,
       ``tests/test_ceff.py::test_a_shape_measured_from_another_threshold_crosses_it_at_the_table_delay``.
       ``zelign run configs/ci.toml``, summary stage, table of the fast case on the structures not
       marked tuning.
       ``zelign budget --tuning``, run again after the change (note "Error budget").
