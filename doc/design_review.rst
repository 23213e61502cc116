Design review
=============

Each finding of the reviews of the plan has one row, with its failing case, its severity, the fix
or the reason for none, and the test or run that covers it. A high finding stops a binding row, a
fault or CI, and a medium one costs time or margin. A finding whose part is not built yet is not
covered, and its row says so. Cases found while a part was built follow the reviews, under the
part.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A balanced rectifier leaves harmonics 1, 3 and 5 of ``vout`` at solver noise, so a check
       that judges each harmonic against itself never accepts an rf run.
     - high
     - Each harmonic is judged by its complex change against one scale per node (the fundamental
       at ``rfp``, ``rfn`` and the gates, the cycle mean at ``vout``). The gate means are
       followed too.
     - ``test_balanced_run_with_odd_harmonics_at_solver_noise_is_accepted`` and the real run
       ``test_real_run_settles_from_the_accelerated_start``, which is accepted at tt (note
       "Steady state on ngspice transients").
   * - R2
     - At -10 dBm into 100 kOhm, starting 5 % off, the storage capacitor and the gate RC need
       1,800 to 6,500 cycles, against about 250 that a 30 s run buys.
     - high
     - Start from ``.ic`` on the slow nodes (never ``uic``), two short windows and a secant on
       the storage current, a final window under the unchanged check, and a time step from a
       convergence test between T/55 and T/200.
     - The start was rebuilt for the settled-run budget (B1 to B4, H1 to H8), with
       ``test_kick_of_a_gate_that_follows_vout_is_read_from_held_windows_only``,
       ``test_accelerated_start_fails_after_its_restarts_with_cycles_and_history`` and the rf
       bench on the extracted cell, which settles in 280 or 480 cycles at every point and corner
       of the signoff run (note "CI time table"). The time step is T/200 from ``make time-step``,
       with the case T4.
   * - R3
     - The locked rows imply about 115 rf, 135 psrr, 180 start-up and 45 bias runs, which do not
       fit 60 minutes on two cores at unaccelerated run times.
     - high
     - A CI time table from one-core measurements, the rf run held to its budget through R2, and
       power sweeps and extra samples in ``make proof``.
     - The CI time table (note "CI time table") from the one-core times of the rf and psrr
       runs of ``signoff run``. At the budget of 480 cycles the rf, psrr and neighbour runs of
       ``rfdc_top`` project to 43.7 minutes on two cores if a cycle of the top costs what one of
       ``rfdc_rect`` costs, to 87.2 at twice that and to 170.4 at a cycle of the extracted
       accepted design. Start-up and bias runs are not timed yet, so the miss
       ``miss:ci_time_projection`` stays, narrowed to these figures.
   * - R4
     - A beta multiplier without its start-up device stays at 1e-15 A at ss_cold, and a deviation
       taken from that final value reads 0.2 %.
     - high
     - A reference that ends below 10 nA on either output reads 100 %. The floor is given once in
       the deck.
     - Not covered yet. Comes with ``rfdc_bias`` and the startup bench, with a case without the
       start-up device at ss_cold.
   * - R5
     - The +3 dBm terminal voltages as a hard constraint left the search no feasible trial.
     - high
     - The search is constrained by binding rows only, and the +3 dBm terminal voltages are
       printed per trial.
     - Not covered yet. Comes with the Optuna search.
   * - R6
     - With RF off, each gate picks up 0.2 to 0.4 of the ``vout`` ripple through Cy. With 200 kOhm
       and 2 pF the gates reached 27 dB (NMOS) and 22 dB (PMOS) against 40 dB.
     - high
     - The ripple share times w Cy times the gate path impedance stays at or below 0.005 at
       10 kHz for both gates at every corner. PSRR at 10 kHz is a constraint of the search.
     - The psrr bench on the extracted ``rfdc_rect`` (row ``rect_psrr_10k``) reads about 32 dB at
       tt, ss_cold and ff_hot. The first cut misses the bound, so the row is a stretch row and the
       miss ``miss:rect_psrr_10k`` is listed. The PSRR constraint of the search is not built
       yet.
   * - R7
     - The clean top has a p+ ring and an n-well ring. Merged, they are two rings, so a clean
       layout failed and a cut p+ ring passed.
     - high
     - Each ring is checked alone on its own layers, one polygon with one hole, ``rfdc_bias``
       inside and ``rfdc_rect`` outside.
     - Not covered yet. Comes with the guard-ring check and its cases.
   * - R8
     - A plain beta multiplier draws 67 nA at tt and 1.2 V and 132 nA at ff_hot and 3.3 V, so
       full-size replicas take about 1.4 uA at ff_hot.
     - high
     - A table of branch currents at tt and ff_hot, 1:N replicas near 150 nA at tt, the draw at
       ff_hot bounding the search, and wide-swing cascodes.
     - Not covered yet. Comes with ``rfdc_bias`` and the bias bench.
   * - R9
     - At ss_cold a 50 nA core with stacked cascodes needs about 1.1 V, and the unbiased
       rectifier at -10 dBm into 100 kOhm may settle below that.
     - high
     - Cascodes designed for 1.0 V, start voltages from a rising DC sweep, and an unbiased -10 dBm
       run held above the start voltage with margin at every corner.
     - Not covered yet. A first study of the unbiased core at tt and ss_cold is the note
       "Unbiased start of rfdc_rect at -10 dBm".
   * - R10
     - Some steps of the plan took well over three hours.
     - medium
     - Steps are split into issues that each end with a green landing.
     - The order of work, one issue a step.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ss_cold, -10 dBm, 100 kOhm. A core that settles at 1.02 V biased reaches about 0.85 V
       unbiased, below the 1.0 V start voltage of the reference.
     - high
     - A search constraint holds the unbiased core at the start voltage with 10 % margin at every
       corner, and the unbiased start runs on the schematics before the bias cells are laid out.
     - ``make unbiased`` runs the rf bench on the extracted cell with both bias levels at 0 V at
       tt and ss_cold (rfdc_rect note, Benches, Unbiased start). The first cut stays far above
       1.1 V at both, so the case does not show on it. The search constraint is in the pending
       row of the search.
   * - S2
     - At ff_hot the core stalls at 15 nA on each output, and a settle error taken against the
       run's own final value reads 0 %.
     - high
     - Each final value comes from a DC solution of the running state, and the run has a fixed
       length, ending 150 us after ``vout`` crosses 1.0 V.
     - Not covered yet. The rule is in the pending rows of startup_settle.
   * - S3
     - A gate mean 20 mV from its end on a 1000-cycle filter moves 20 uV per cycle, and 0.2 uV of
       noise makes a five-cycle decay ratio predict 2 mV of drift instead of 20 mV.
     - high
     - The drift still to come is the slowest listed time constant times the mean change per
       cycle from a straight-line fit over a resolving window. No decay ratio is extrapolated.
     - ``test_bias_filter_node_bounded_by_its_own_time_constant`` (20 mV refused, 0.5 mV
       accepted) and ``test_slow_tail_changing_little_per_cycle_is_refused``. The slow nodes of
       ``rfdc_rect`` are given per corner in the rfdc_rect note (Slow nodes).

Review of the changes after the second review
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Under the Cy fault the layout is rebuilt, the gates are not labelled in the top cell, and
       the rf bench cannot read them. An ``.ic`` on a missing node only warns in ngspice.
     - high
     - Every inner net that a bench reads or sets is labelled on metal in ``rfdc_top``, and the
       bench checks every probe and ``.ic`` target against the netlist.
     - ``test_ic_on_a_missing_net_stops_before_the_run``,
       ``test_bench_stops_on_a_netlist_without_the_gates`` and
       ``test_command_on_a_netlist_without_its_inner_nets_fails``, which runs
       ``python -m micawave.bench rf`` on a netlist whose gate is renamed as an unlabelled layout
       would name it, and must exit with an error before ngspice starts. The labels come with
       ``rfdc_top``.
   * - C2
     - Bounding ``vout`` by a 1000-cycle bias filter takes about 300 and 580 cycles from a
       restart 0.5 % off, against 80 and 230 with each mode's own time constant.
     - high
     - ``vout`` and the gate means are bounded by the modes that the start disturbs, at the run's
       corner, and each bias-filter node by its own time constant.
     - ``test_restart_half_a_percent_off_on_a_100_cycle_mode``: 140 cycles with the mode's own
       time constant against 460 with a 1000-cycle one. The rf bench bounds ``vout`` and the
       gates by the bench's storage capacitor with its load or the gate modes with the bench
       replica at the run's corner (rfdc_rect note, Slow nodes), whichever is longer.
   * - C3
     - The kit's deck passes a whole N+ polygon when any part is near a tie, and its octagons
       reach 21.65 um at 22.5 degrees.
     - medium
     - Our LU.b margins are compared with hand-computed distances, and every kit marker must be
       one of ours.
     - Not covered yet. Comes with the kit-rule script and its two failing layouts (pending row
       ``release:proof:kit_rules``).
   * - C4
     - The PMOS gate sees 1 - s of the ripple relative to ``vout``. Sized at s = 0.3 it reads
       0.0117 (38.7 dB) against 40 dB.
     - medium
     - The PMOS gates are budgeted with 1 - s, Rg and Cy are sized per gate type, and the bound
       is taken at ss_cold.
     - The psrr bench prints each gate type apart and the share s. On this bench the balun holds
       the inputs at ground at 10 kHz, so s is about 1e-6 and the PMOS gates see nearly all of
       the ripple, worse than the 1 - s of 0.6 to 0.8 that the plan budgets. At ss_cold the hand
       bound with the gate path Rg + 2 R_replica gives 32.0 dB and the bench 31.9 dB on the
       schematic (rfdc_rect note, psrr bench).
   * - C5
     - Substrate tie rows inside the p+ ring split its hole, so a correct layout fails the ring
       check.
     - medium
     - Each ring is judged on its band alone, clipped outside the ``rfdc_bias`` box, and inner
       ties are strapped on Metal2.
     - Not covered yet. Comes with the guard-ring check (pending row
       ``release:proof:guard_ring_check``).

Review of the settled-run budget
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - At 0 dBm into 10 kOhm the lower start window climbs toward the end on a mode of about
       29 cycles, and each gate follows a fifth to a half of that. Extrapolating the gate along
       its 300 to 400-cycle mode puts it 0.1 to 0.2 V from its end, and the run takes 480 to 680
       cycles.
     - high
     - ``vout`` is held by a source in the start windows and the secant is taken on that
       source's mean current. Each gate starts at its level less the kick read from the held
       windows. The code takes a map of slow nodes and their own modes, not four named gates.
     - ``test_kick_of_a_gate_that_follows_vout_is_read_from_held_windows_only``, where a gate
       that follows 0.3 of the ``vout`` transient is placed within 0.1 mV and the first final
       run is accepted at 280 cycles, while a free window misreads the kick by 45 mV. On the
       extracted cell, 11 of the 14 rf runs of the signoff run are accepted at 280 cycles.
   * - B2
     - At -10 dBm into 100 kOhm ``vout`` relaxes on its own mode, about 280 cycles by the
       estimate of the review, while C R_L is 450. A restart by the longest mode leaves -0.45 of
       the start error.
     - high
     - ``vout``'s own mode is the storage capacitor over the load in parallel with the output
       conductance from the last pair of held windows. The longest mode stays in the acceptance
       bound only. The restart itself follows G5.
     - ``test_first_restart_on_the_own_mode_of_vout_is_accepted`` (280 against 450 cycles,
       accepted on the first restart) and ``test_fitted_mode_far_from_the_own_mode_is_not_taken``.
   * - B3
     - The slope noise of a window does not depend on the start, so a restart of the same length
       cannot mend an undecided run.
     - high
     - The first final window is sized from the residual noise of the check window, an
       undecided run is lengthened rather than repeated, and each final run says whether drift,
       a harmonic or noise refused it. ``make time-step`` prints the slope noise of every step
       taken to a 100-cycle window.
     - ``test_undecided_window_is_lengthened_and_accepted``, beside the same run repeated at its
       length and still undecided, and ``test_noise_window_just_inside_and_just_past_its_limit``.
       The largest slope noise at 100 cycles on the extracted cell is 1.6e-2 of the bound, at
       -10 dBm and T/200 (rfdc_rect note, rf bench).
   * - B4
     - At -10 dBm into 100 kOhm with a guess of 1.2 V, a window 30 % below starts at 0.84 V,
       under the 1.0 V at which the reference is held to start, and the secant joins the
       unbiased branch to the biased one.
     - high
     - The start windows lie at the guess plus and minus its stated error, never below the start
       voltage of the reference plus 10 %. The rf bench takes 1.1 V as its floor.
     - ``test_lower_start_window_is_raised_to_the_floor``,
       ``test_lower_start_window_just_over_the_floor_is_kept`` and
       ``test_both_start_windows_under_the_floor_fail``. The case on the ``rfdc_top`` schematic at
       ss_cold is not run yet. It comes with step 8 of the plan, which draws ``rfdc_bias`` and the
       schematic of ``rfdc_top``.
   * - B5
     - The neighbour bench would count its budget in 100 ns load periods, 90 RF cycles each,
       beyond the time limit of one run, and the projection did not count it.
     - high
     - The neighbour bench settles the rf bench first and judges an 8-period window of 720 RF
       cycles. The projection counts every bench at its largest allowed count, the neighbour
       bench at 480 + 720 RF cycles.
     - ``benches/ci_times.py`` and ``test_rows_medians_and_projection_by_hand``. The neighbour
       bench itself is not built. It comes with step 16 of the plan (proof), and its cycles are
       counted in the projection until then.

Held start
----------

These cases were found while the held start was built and run on the extracted ``rfdc_rect``.
The note "Steady state on ngspice transients" gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - A final run that starts free lets ``vout`` dip by 120 mV at 0 dBm (33 mV at -10 dBm)
       while the match rings up. The PMOS gates then take a kick of +4.5 mV instead of the
       +11.4 mV read in the held windows, and the first final run was refused on the PMOS gate
       means at 2.4e-3 to 3.2e-3 of ``vout`` at 0 dBm at tt, ss_cold and ff_hot.
     - high
     - The final run holds ``vout`` at its start through a switch for 20 cycles and then
       releases it, so that the gates take the kick that the held windows read.
     - The signoff run of this change (note "CI time table").
   * - H2
     - The currents of the start windows carry the kick of the gates, 1.1 uA at 0 dBm and
       0.46 uA at -10 dBm, so the secant lands 0.2 to 0.4 % low. Over windows 30 % either side
       the curvature adds more, and the secant at -10 dBm landed 3.7 % low. Every run then
       needed a restart, and the -10 dBm runs were still refused after three.
     - high
     - A check window of 30 cycles is held at the secant with every slow node at its level less
       the kick, and one Newton step with the slope of the parabola through the three windows
       starts the final run. To stay within the budget the start windows take 25 cycles each.
     - The check window is still run. The Newton step after it was replaced by a regula falsi
       step (G2), covered by
       ``test_step_through_the_window_of_the_other_sign_on_a_bending_current``.
   * - H3
     - ``xp`` and ``xn`` started at half of ``vout``. Held 1 % below and above the settled
       ``vout`` at 0 dBm, the PMOS kick then read +35 mV and -12 mV, against +11.4 mV at the
       settled value, so no interpolation could place the gates.
     - medium
     - The check window and the final runs start ``xp`` and ``xn`` at the running mean read in
       the held windows. The kick then reads +11.4 mV at all three values.
     - The history of each rf run, which prints the kicks of every window.
   * - H4
     - A hold through 1 kOhm, so that the ripple forms on the storage capacitor as it does when
       ``vout`` is free, recovers from the ring-up on a mode of about 5 cycles. The check window
       then read 0.43 % low at 0 dBm and every 0 dBm run needed a restart.
     - medium
     - None. The source holds ``vout`` directly.
     - A trial run at every corner of the signoff points, not kept.
   * - H5
     - At +3 dBm into 100 kOhm the settled ``vout`` lies 0.12 to 0.38 % above the one that the
       held check window gives, where the ripple is 1.3 %. The first final run is refused on the
       PMOS gate means at 2.3e-3 to 2.9e-3 of ``vout``.
     - medium
     - None. The run is accepted on its first restart, at 480 cycles, within the budget.
     - The signoff run of this change (note "CI time table").
   * - H6
     - The residual noise of a start window, taken from a quadratic fit over its later half,
       read 1.9e-4 to 5.1e-4 V at +3 dBm because the ring-up was still in it, and sized the
       first final window at 122 to 131 cycles where 100 gave 2e-3 of the bound.
     - medium
     - The noise comes from the third differences of the cycle means of the check window.
     - ``test_held_window_against_a_hand_calculation`` and the signoff run.
   * - H7
     - Figures of two runs settled each on its own differ by up to the drift still to come,
       0.2 % of ``vout`` and twice that in PCE, so a step that agrees within 0.1 % could not be
       told from one that does not.
     - medium
     - ``make time-step`` repeats the final run of the T/400 reference at each step from the
       same start values, so the runs differ by the step alone.
     - ``make time-step`` (rfdc_rect note, rf bench).
   * - H8
     - The restart put ``vout`` at the end of the window plus its own mode times the slope,
       which takes the slope of the window's middle to its end and leaves 0.18 of the remaining
       deviation on a 280-cycle mode and about half on a 100-cycle one.
     - medium
     - ``vout`` restarts at the mean of the window plus its own mode times its slope.
     - ``test_restart_puts_vout_of_an_exponential_tail_at_its_end``.
   * - H9
     - The restart of a PMOS gate moves it by its own slope, which also holds the drift of
       ``vout`` that the gate follows through its bias, scaled up by the growth factor of up to
       exp(2). In the synthetic case of B2 the PMOS gate restarts 1.2 mV off its level less the
       kick.
     - low
     - None yet. Every restart of the signoff run was accepted.
     - ``test_first_restart_on_the_own_mode_of_vout_is_accepted`` prints the restart.

Harmonic core
-------------

These cases were found by probes of the class-E waveforms and the extractor while the harmonic
core was built. Each fix is in the code, and the note "Harmonic core and the Table VI comparison"
gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The time origin taken at the rising zero crossing of the flipped (rectifier-sense) current
       lies half a period away, which turns the sign of every even ratio X_k / X_1. The second
       harmonic then misses Table VI by 1.06 (voltage) and 0.65 (current).
     - medium
     - The origin is taken from the current into the switch and its shunt capacitor before the
       flip, as the plan states.
     - ``test_origin_is_the_rising_zero_of_the_feed_fundamental`` and the Table VI test
       (``make table-vi``).
   * - H2
     - The rectifier-sense current has a DC ratio of -0.663, while Table VI prints 0.69 without a
       sign.
     - low
     - The DC ratio is compared by magnitude.
     - ``test_dc_ratio_is_compared_by_magnitude``.
   * - H3
     - The switch current jumps from 2 to 0 at turn-off, so a sampled period carries an error of
       about one sample in its mean.
     - low
     - None needed at 8192 samples (1e-4 of the DC feed). A sample that lands on the jump takes
       the middle value.
     - ``test_supply_and_feed_are_the_means``.

Steady state
------------

These cases were found while the steady-state check and the accelerated start were built. The
note "Steady state on ngspice transients" gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At ss_cold, 0 dBm and 10 kOhm, both start windows read below the settled ``vout``,
       because the match rings up while ``vout`` discharges into the load. The secant then
       lands 1.1 % high, the 200-cycle final run is refused on the ``gp1`` mean and the start
       takes 680 cycles instead of 280.
     - medium
     - The start windows begin 30 % below and above the guess, so that they bracket the settled
       ``vout`` at tt and ff_hot. No fix yet at ss_cold. The check itself is unchanged, so the
       case costs time, never a wrong figure.
     - The held start windows and the check window (B1, H2) replaced the free windows. The rf
       bench now takes 280 cycles at ss_cold, 0 dBm and 10 kOhm as at tt (note "CI time
       table").
   * - T4
     - The ripple figure of the rf bench at T/100 reads 0.4 % below T/400 at both binding points
       (1.0321 % against 1.0359 % at 0 dBm), while every other figure agrees within 0.06 %.
       Peak-to-peak follows the sharp conduction edges, which a coarse step rounds.
     - medium
     - The ripple is now held to 1 % of its value and every other figure to 0.1 %, with the
       runs of each step started from the same values (H7). T/100 then passes at tt but not at
       ss_cold and -10 dBm, where the input impedance differs by 0.13 % and the run is refused,
       so the bench stays at T/200, twice the CPU of T/100.
     - ``make time-step`` (rfdc_rect note, rf bench).
   * - T5
     - With the bench replica both gates of a type return through one resistance, so their
       common mode relaxes over 300 to 410 cycles, and the match ringing up kicks it by 10 to
       20 mV at every start. A final run of 200 cycles from the operating point is refused at
       6.8e-3 to 1.0e-2 of ``vout`` (``gp1`` mean), and doubling alone took 3080 cycles at tt and
       0 dBm.
     - high
     - A refused final run restarts from the starts that ``restart_starts`` derives from the
       slopes at its end, with the PMOS gates taken against ``vout``. The step is held to three
       times the excursion the run showed.
     - The kick is now read in held windows and cancelled before the first final run (B1), and
       every restart starts the gates at their level less that kick (G1). The slope-derived
       restart of ``restart_starts`` is gone.
       ``test_restart_holds_vout_through_the_ring_up_and_cancels_the_kick`` holds the restart.
   * - T6
     - The input impedance of the extracted cell differs from the schematic's by 40 % in its real
       part at 0 dBm, and the -10 dBm match has a loaded Q of 22. On the schematic behind the
       extracted match the -10 dBm start windows both discharge, the secant lands below 0 V
       and the bench fails.
     - medium
     - The match is sized on the extracted netlist, as the plan says. A match sized on the
       schematic is never used on the extracted cell.
     - ``make match`` and the rfdc_rect note (Bench match). The failure is an error, never a
       figure.
   * - T2
     - A stop time written with 9 digits ended a 200-cycle run 2e-7 of a period before its last
       boundary, and the check counted 199 whole cycles.
     - low
     - The stop time is written with 12 digits, and a run that ends within 1e-6 of a period of a
       boundary counts that cycle.
     - ``test_real_run_cut_after_20_cycles_is_refused``, which reads 20 whole cycles.
   * - T3
     - ngspice skips every ``.meas`` in batch mode when it writes a raw file, says so in one
       line and exits with 0.
     - medium
     - That line is an error of the run.
     - ``test_measure_with_a_raw_file_fails``.

First cut
---------

These cases were found while the device tables, the Bessel model and the first cut were built.
The note "First cut from the device tables and the Bessel model" gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Eq. 3.7 of the CCDD thesis as printed drops the factor 2 that eq. 3.5 puts on the charge
       of the two PMOS. At its own output the quadrature of eq. 3.6 returns twice the load, so
       a width sized on it comes out twice too large.
     - medium
     - The form that the quadrature confirms is kept as ``vrec_two_pmos`` beside the printed
       ``vrec_printed``, and the first cut uses neither directly (F2).
     - ``test_two_pmos_form_matches_the_quadrature`` and
       ``test_printed_form_is_the_two_pmos_form_with_i_s0_halved``.
   * - F2
     - In eq. 3.3 and eq. 3.4 each PMOS gate is the opposite drain node, so the reverse gate
       drive grows with V_Rec. The gates of ``rfdc_rect`` are coupled through Cy and biased
       from ``vbn`` and ``vbp``, so their reverse drive stays at the bias. Applied to this cell,
       the printed model would count a reverse conduction that grows with the output and
       describe another cell.
     - medium
     - The first cut applies eqs. 3.1 to 3.6 to the biased, individually coupled cell (the cell
       model), with the fitted slope factor, the coupling of Cy and the loss in Rg.
     - ``test_the_cell_model_against_a_quadrature_of_its_device_currents`` and
       ``test_the_power_drawn_from_the_source_balances``.
   * - F3
     - Above about -20 dBm into 100 kOhm the gates pass threshold and the exponential overstates
       the reverse current while a gate turns on. The cell model reads 21 % low at -15 dBm, 43 %
       low at -10 dBm and 51 % low at 0 dBm, and at the default point the width search ends at
       its smallest width.
     - medium
     - None in this step. ``micawave firstcut`` prints the peak gate drive against the threshold
       and ``model_range = outside``, and the reason line says when the search ended at an end
       of its range. The predictor on the tables replaces the model there. The first cut only
       starts the search, and every binding figure is judged by ngspice.
     - ``make firstcut-study`` and the listed misses of
       ``test_cell_model_vout_against_the_rf_bench``.
   * - F4
     - The drain current splined as asinh(Id / 1 pA) was off by 127 % at a point in triode
       11.5 mV from Vds = 0, where a strong-inversion current crosses zero within microvolts in
       that variable.
     - medium
     - The current is scaled by its own magnitude at Vds = +-50 mV for each Vgs before the
       asinh, so the spline follows the current near Vds = 0 and its logarithm away from it.
       The largest error above 1 nA is now 0.42 %.
     - ``make tables-check`` and ``test_conductances_agree_with_a_difference_of_currents``.
   * - F5
     - On a uniform 100 mV grid the capacitances were off by up to 12 % of the largest Cgg where
       the drain junction turns on.
     - low
     - The capacitance grid is refined to 25 mV within 1 V of Vds = 0. The largest error is now
       1.2 %.
     - ``make tables-check``.
   * - F6
     - I_s0 read at the threshold and moved to the 0.4 V bias along the weak-inversion slope
       gives 0.64 (NMOS) and 0.42 (PMOS) of the current the tables hold at the bias, because
       the slope eases in moderate inversion.
     - low
     - None. The extraction of the thesis is kept. With the table current at the bias instead,
       the predicted ``vout`` moves by 1 to 6 % from -25 to 0 dBm.
     - The first-cut note (Device figures).
   * - F7
     - At -20 and -25 dBm into 100 kOhm behind the test match the start windows of the rf bench
       see the cell draw current at both held voltages, and the secant lands below 0 V. Behind
       a match near their own the runs settle only after 3080 cycles.
     - medium
     - The study starts those points from the match that -15 dBm converged to. With the held
       start of the settled-run step they settle in 680 cycles, two restarts over the budget.
       The study gives the bench no floor for its start windows, because ``rfdc_rect`` holds no
       reference.
     - ``make firstcut-study``, which prints the cycles of each point.

Review of the start on designs away from the first cut
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Every restart repeated the ring-up disturbance. A restart began with each gate at its bare
       level, and the match ringing up kicked every gate again by about the amount that refused
       the run before.
     - high
     - A restart starts the way the first final run does, with ``vout`` held through the ring-up
       and each gate at its level less the kick of the newest held window.
     - ``test_restart_holds_vout_through_the_ring_up_and_cancels_the_kick``, where the same
       restart without the hold, or with the gates at their bare level, is refused for gate drift.
   * - G2
     - The step after the check window extrapolated from a window on the same side of the
       answer, across the bend of the output current, and landed several times the accepted start
       error away.
     - high
     - A regula falsi step between the newest held window and the nearest window of the other
       sign, repeated with held windows (at most four) until the step is under the accepted
       start error, with the Illinois rule against a one-sided approach. Every window
       counts in the budget.
     - ``test_step_through_the_window_of_the_other_sign_on_a_bending_current`` (start within
       0.01 mV against 2.1 mV accepted, where the same-side secant lands 42 mV off), the three
       measured cases of the note "Steady state on ngspice transients" (Designs away from the first
       cut).
   * - G3
     - The stored ``vout`` of a healthy design put both start windows on one side of a design
       whose ``vout`` is 30 to 50 % lower, and the row fallback put them above the -10 dBm point
       of the first cut behind a detuned match.
     - high
     - Further held windows step outward by the spacing of the start windows until the currents
       change sign, at most four, and may go under the floor because the answer lies there. A
       guess whose windows both lie under the floor starts at the floor and steps down. The rf
       run under signoff starts from the ``vout`` stored beside its match (15 %), and a point
       missing from the table, a point without ``vout_v`` and a garbled value are errors.
     - ``test_windows_on_one_side_step_outward_until_they_bracket`` (an answer 45 % under the
       guess), ``test_outward_window_goes_under_the_floor_where_the_answer_lies``,
       ``test_guess_under_the_floor_starts_at_the_floor_and_steps_down``,
       ``test_windows_that_never_bracket_fail_after_the_outward_steps``, the match table tests and
       ``make signoff-report``.
   * - G4
     - Nothing held the chosen design to the cycle budget, and the benchmark judged agreement within
       the bound that every accepted run meets.
     - high
     - Every rf run prints its cycles, the rows ``rect_cycles_0dbm``, ``rect_cycles_m10dbm`` and
       ``rect_cycles_3dbm`` hold them to 480, the grid of ``make settle-grid`` runs 30 designs at
       both binding points, and ``make steady-benchmark`` judges the start against a plain run
       carried on to a tenth of the bound.
     - ``test_run_over_the_budget_fails_the_cycles_row``, the signoff run, ``make settle-grid``
       (``tests/cases/settle_grid.toml``) and ``make steady-benchmark``.
   * - G5
     - A restart clamped at the drift bound could move ``vout`` by 4.7 times the error left, and a
       fitted end that took up the ring-up dip or a gate mode overshot.
     - medium
     - The move toward the fitted end is taken only when the fitted mode lies within 20 % of the
       own mode, and is held to twice the error left on the own mode. Any other refusal restarts
       ``vout`` at its last cycle mean.
     - ``test_move_toward_the_fitted_end_is_held_to_twice_the_error_left``,
       ``test_fitted_mode_just_inside_and_just_outside_the_agreement``,
       ``test_fitted_mode_far_from_the_own_mode_is_not_taken`` and
       ``test_restart_not_refused_by_vout_starts_at_its_last_cycle_mean``.

Start on designs away from the first cut
----------------------------------------

These cases were found while the start of the review above was built and run on the schematic
with small Cy and at detuned points.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - Behind the high-Q match at -10 dBm the held current still carries the ring-up of the match
       in the later half of a 30-cycle window. Its mean there lay 0.4 to 0.8 uA over the end it
       settles to, which put the zero of the first-cut schematic 4 to 6 mV above the settled
       ``vout`` of 0.973 V, and three restarts did not settle it.
     - high
     - The held current is the end of an exponential fitted to its cycle means over the later half,
       where the fitted mode is shorter than half of those cycles (4 to 6 cycles here).
     - ``test_held_current_is_read_at_the_end_of_the_ring_up`` (0.2000 uA read under a 5-cycle
       ring-up whose tail mean is 0.34 uA) and the -10 dBm runs of
       ``signoff sim signoff/rfdc.toml rf_rect --schematic`` (note "Steady state on ngspice
       transients").
   * - D2
     - The accepted start error comes from ``vout``'s own mode alone, while gates that follow
       ``vout`` drag it on their slower modes. On the schematic with 55 fF of Cy at -10 dBm a
       start 0.9 mV off left a drift of 1.6e-3 against the 5.3 mV accepted, and at ss_cold the own
       mode from the held windows is 12 cycles against 70 in the refused run.
     - medium
     - None. Ending the regula falsi at a quarter of the accepted start error was tried. The
       measured cases then took 400, 395 and 570 cycles against 370, 365 and 510, and the grid
       209 runs within 480 against 205, so the step ends at the accepted start error as the plan
       has it, and a run that starts too far off takes one restart (D6, D7).
     - ``make settle-cases`` and ``make settle-grid`` (note "Steady state on ngspice
       transients").
   * - D3
     - A start window still carries the kick of the gates, so its current can have the wrong sign
       near the answer. On unbiased designs with small Cy at -10 dBm the regula falsi converged on
       such a window.
     - high
     - When a step lands nearer to an uncorrected window of the other sign than to the newest
       window, that window is held again with the kick cancelled, and where it keeps the sign of
       the check window the windows step outward from it.
     - ``test_start_window_whose_kick_flips_its_sign_is_held_again``.
   * - D4
     - At +3 dBm into 100 kOhm the held ``vout`` carries no ripple, and the zero of the held
       current lies 40 mV (0.9 %) under the end of the free run on the first-cut schematic behind
       the match sized on the extracted cell. A hold through 1 kOhm moved the zero to within
       8 mV, but the final run then dipped through the hold and was refused at -10 dBm.
     - medium
     - None yet. The source still holds ``vout`` directly. The runs stay listed misses.
     - ``signoff sim signoff/rfdc.toml rf_rect --schematic`` (note "Steady state on ngspice
       transients").
   * - D5
     - The gate modes of the slow-node table belong to the first cut's Cy of 0.5 pF. A design with
       55 fF of Cy has gate modes 4 to 5 times shorter, and the check bounded it by the first cut's
       385 cycles.
     - medium
     - The grid scales the table to each design by its Cy and gate capacitance. The bench of a
       searched design needs its own slow-node table, which comes with the resized cell.
     - ``make settle-grid``.
   * - D6
     - At large swing the gates carry a DC current and settle off their level, 0.49 mV on
       ``gn1`` and -1.68 mV on ``gp1`` on the schematic with 30 fF of Cy and twice the widths at
       -10 dBm and tt. The held windows, which start every gate at its level, then place ``vout``
       26 mV under the free end, every final run relaxes on a coupled mode of 170 to 180 cycles
       against an own mode of 38 from the held windows, and restarts at the level less the kick
       started every gate afresh. Three restarts did not settle it.
     - high
     - A restart starts each gate at its level plus the offset the refused run showed, less the
       kick, and ``vout`` moves toward the fitted end also where the fitted mode is more than 20 %
       longer than the own mode, held to twice the error left on the fitted mode. This changes the
       restart rule of the plan (G5), which took no fitted mode outside 20 %. A shorter fitted mode
       is still not taken.
     - ``test_restart_keeps_the_offset_of_gates_that_settle_off_their_level``,
       ``test_gate_offset_from_a_fit_or_the_last_deviation``,
       ``test_fitted_mode_against_the_own_mode_just_inside_and_outside_the_agreement`` and
       ``make settle-grid``.
   * - D7
     - ``vout`` steps by -3.3 mV in the first free cycle after the hold opens in the case of D6,
       because the ripple forms on the storage capacitor only then, and it relaxes back on the
       coupled mode. A restart at the fitted end was refused again at 2.1e-3 to 2.3e-3 of ``vout``.
     - medium
     - A restart holds ``vout`` off by the step that the refused run showed at its release.
     - ``test_restart_is_held_off_by_the_step_of_vout_at_the_release`` and
       ``test_release_step_against_the_held_level_and_outside_the_run``.

Harmonic-balance predictor
--------------------------

These cases were found while the predictor was built and compared with the rf bench on the
``rfdc_rect`` schematic. The note "Harmonic-balance predictor" gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - Integrated along Vds first and Vgs last, the drain charge of the tables gave dQd/dVds up
       to 1 fF away from the Cdd table of a unit in the rectifier's part of the plane (p95
       0.4 fF), because the Cdg and Cdd tables are not exactly derivatives of one charge.
     - medium
     - Each charge is integrated with its own voltage last, so Cgg and Cdd hold within 1 %. The
       transcapacitance Cdg then carries the error, p95 0.57 fF of a unit.
     - ``Table.charge`` in ``micawave/tables.py``, the note (Device charges).
   * - P2
     - On the tables alone the predictor read 1 to 1.3 points of PCE over the bench into 10 kOhm
       and 3.44 points over at -20 dBm into 100 kOhm on the first cut, and 11.5 to 13.4 points
       over on the accepted design of ``make search`` with each PMOS as one instance of 50
       fingers. The kit's model puts a gate resistance and a bulk network (RWELL, RBULK, RJUNS,
       RJUND) on every instance at rfmode = 0. The intrinsic bulk moves behind the bulk
       resistances with the displacement current of the bulk and junction charges, the body
       effect lowers the drain current, and the charges that couple to the bulk dissipate there.
       A 50-finger instance carries that network at 25 times the resistance of its 25 two-finger
       units in parallel.
     - high
     - The predictor gives each device its instances' network, read by ngspice from the kit per
       corner and finger width, on tables with a bulk axis and the junctions apart. Every point
       of the comparison lies within 0.23 points and 0.2 % at tt, ss_cold and ff_hot, and each
       device driven alone by its predicted waveforms dissipates what the prediction gives
       within 0.8 %. The PWL drive that first located the loss read 0.87 uW
       for Mp1 against 0.73 uW from the same run read over ngspice's own time points, because
       the currents of a capacitive terminal jump at every breakpoint.
     - ``test_the_prediction_against_the_settled_rf_bench``, ``make predict-drive``,
       ``make instance-ac``, ``tests/test_instance_ac.py``.
   * - P3
     - At +3 dBm into 100 kOhm ``vout`` reaches 5.4 to 5.5 V, and Vds of the off devices passes
       the 5 V edge of the tables by 1.0 to 1.3 V at tt, ss_cold and ff_hot.
     - low
     - None. The solve runs on clipped tables and then refuses the solution with a table error
       rather than return a figure. The row constrains nothing in the search.
     - ``test_the_prediction_against_the_settled_rf_bench[p3dbm_100k]`` and its ss_cold and
       ff_hot cases (strict xfail).
   * - P4
     - The first CPU reading of one prediction was 6.2 s against 0.96 s of wall time, because
       numpy's BLAS ran eight threads. With the network on every device the Newton matrix grew
       to 23 nodes, and beside four ngspice runs one linear solve of a Newton step on the accepted
       design took 0.33 s, while the whole prediction takes 0.29 s with one BLAS thread.
     - medium
     - ``micawave`` sets one BLAS thread for itself before numpy loads, and the Makefile exports
       it, as every ngspice run has one.
     - ``make predict-benchmark``.
   * - P5
     - ``cli.size_match`` returns the section synthesised after its last run, not the one that
       run saw, so a predictor behind the returned match would not see the bench's match.
     - low
     - The study runs each point once more behind the returned match and records that run.
     - ``benches/study/predict_vs_bench.py``, ``tests/cases/predict_vs_bench.toml``.
   * - P6
     - The kit's HV devices set the source and drain areas by the finger count, and the source
       area of four fingers is not twice that of two.
     - low
     - None needed. Every instance has two fingers, as the table unit has, so both junction
       areas scale with the finger width and their perimeters nearly so (the 10 um fingers of
       P9). The reader refuses an instance of another finger count, with ``m``, or whose bulk is
       not on its source.
     - ``test_a_device_the_tables_do_not_hold_fails``.
   * - P7
     - The bulk network read from the kit's operating-point values stood at twice its value.
       PSP103 reports the gate resistance as the instance applies it and the bulk and junction
       resistances per finger, and applies each branch over m NF. With the values as printed the
       gate admittance of an instance at Vgs = 0 read 88 % over ngspice in its real part, and the
       predictor 0.3 to 1.4 points of PCE under the bench.
     - high
     - ``micawave.instances`` divides the per-finger values by ``lp_rg / rg``, which is m NF. The
       AC reading of one instance agrees within 0.01 % at the table fingers.
     - ``test_the_network_the_predictor_reads_meets_the_reading``, ``make instance-ac``.
   * - P8
     - PSP103 reports the junction capacitances of the swapped device where the drain conducts as
       the source. Taken out of the terminal readings as printed, the PMOS tables lay up to 22 %
       of the largest Cgg off in Cdd, Cdb and Cbd at the points off the grid.
     - high
     - The table reading turns cjs and cjd back where Vds < 0 of an NMOS and Vds > 0 of a PMOS.
     - ``make tables-check``, ``test_table_values_against_a_second_simulation``.
   * - P9
     - The kit gives the gate-bulk overlap a finger whatever its width (0.134 fF on the NMOS,
       none on the PMOS), while the tables scale every capacitance by width from the unit. At a
       10 um NMOS finger the gate admittance at Vgs = 0 read 12.9 % over ngspice.
     - medium
     - The predictor puts the difference as a linear capacitor between the intrinsic gate and
       bulk, read with the network. The width scaling of the channel still leaves up to 1.6 % at
       a 10 um NMOS finger and 0.9 % at a 10 um PMOS finger, which the search of finger widths
       will see.
     - ``make instance-ac``.
   * - P10
     - Where a junction is more than 0.3 V forward, the tables lie up to 23 % off in Id at tt
       (73 % at ff_hot) and up to 32 % of the largest Cgg off in a capacitance, because the
       junction currents stay in the drain table and the charges change faster than cubic splines
       across bulk slices 0.2 V apart follow.
     - low
     - None. The conducting PMOS drives its drain junction up to 0.65 V forward in the predictor
       comparison (+3 dBm into 10 kOhm) and 0.71 V on a grid design with 15 fF of Cy, and both
       are predicted within 0.05 points of their settled runs, because the PMOS tables hold
       within 1.85 % in Id there. ``make tables-check`` reports those points apart.
     - ``test_a_point_just_past_the_forward_bias_is_judged_apart``, ``make tables-check``.

Search
------

These cases were found while the search was built and its best trials were run in ngspice on
their schematics. The note "Search of the rfdc_rect sizes" gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - O1
     - The searched designs hold a PMOS gate mode of several hundred cycles (644 cycles fitted
       in trial 58 of ``make run``), which every restart disturbs again at the release of
       ``vout``. With final runs of 200 cycles the drift of ``gp2`` ended at 2.4e-3 against
       2e-3 after eight restarts.
     - high
     - The confirmation runs final windows of 400 cycles, which accepted that run in its first
       final run. The runs still take 480 to 970 cycles, over the budget of the rows of our own
       under signoff, so the next step must bring them within it. Listed.
     - ``test_the_accepted_design_settles_within_the_budget`` (xfail).
   * - O2
     - The slow-node table scaled from the first cut by (Rg + 2 R_replica) times Cy and the gate
       capacitance gives 366 cycles for the PMOS gates of trial 58 of ``make run``, where the
       refused runs fit 644 cycles.
     - medium
     - None yet. The slow-node bench is run again on the searched netlist when its sizes are
       applied to the cell.
     - Not covered.
   * - O3
     - The predictor reads 76.66 % PCE at tt for the accepted design of ``make search`` and
       ngspice 64.33 %, where it was 1 to 1.3 points optimistic on the first cut. Resizing the
       match on the ngspice input impedance moves the PCE by 0.03 points, so the loss lies in
       the cell. The search favours the 250 um PMOS whose loss the tables miss (P2).
     - high
     - The accepted design is chosen on the ngspice figures of the five best trials, never on
       the prediction. The loss is the kit's network of each instance, which the predictor now
       holds (P2). In the two-finger form the accepted design is predicted within 0.53 points
       and 0.51 % at tt, ss_cold and ff_hot at both binding points.
     - ``test_the_accepted_design_is_predicted_within_the_stated_error``, ``make accepted-vs-bench``.
   * - O4
     - The NMOS replica of the accepted design is a thousandth of a 0.45 um table unit. A
       device that narrow in ngspice reads 0.43 V at ss_cold where the width-scaled table gives
       0.52 V, and a long device of the same W/L has a threshold the tables do not hold.
     - medium
     - The level of the search stays the target, and the real replica in ``rfdc_gate`` is sized
       to give it in ngspice. The check against ngspice runs one whole unit.
     - ``test_the_replica_level_against_a_diode_in_ngspice``; the replica of ``rfdc_gate`` is
       not drawn yet.
   * - O5
     - In 21 of the 300 trials of ``make search`` the predictor does not converge at -10 dBm
       into 100 kOhm and ss_cold, so those designs are lost to the search.
     - low
     - None. The trial is kept as failed with its reason, and the sampler draws elsewhere.
     - ``test_a_failed_trial_is_left_out_of_the_ranking``.
   * - O6
     - A device that does not rectify at a corner (``vout`` near zero unbiased at ss_cold) made
       the predictor refuse the whole point, although its figures stand without the class-E
       distance of that device.
     - medium
     - The distance of such a device is left out and the figures are kept.
     - ``test_a_device_that_does_not_rectify_leaves_the_figures_standing``.

Review of the held start and the repeated units
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The searched core of 25 PMOS units a side costs 158 ms a cycle on its schematic, so the
       115 rf runs at 480 cycles alone take about 73 minutes on two cores. The area tie-break
       acts only within the stated error of the best PCE.
     - high
     - The finger width of each type is a size of the design, which ``micawave apply`` writes
       and the layout generator draws, so fewer and wider units can keep the bulk loss. The
       search holds the PSP instance count of the core to a bound from the CI time table.
     - The design, the schematic and the layout take the finger width
       (``test_a_finger_width_enters_the_width_and_the_netlist``, ``tests/test_floorplan.py``
       from 0.3 to 20 um). The CI time table gives the measured cost of a cycle of the
       extracted first cut and of the extracted accepted design (85.5 and 333.8 ms). The bound in the
       search is not built yet (issue "The search over seeds, and the accepted core").
   * - U2
     - A held filter node makes each step of a gate on its own current times Rg + R_bias
       multiply the gate error by -R_bias/Rg, about -27 on the NMOS gates of the searched core.
     - high
     - One linear DC solve of the bias distribution gives every gate and filter level.
     - Not covered. The start that holds every slow node in one run is not built yet.
   * - U3
     - The pulsed neighbour run starts from the rf state settled without pulses, so ``vout``
       steps by 43 to 56 mV at 0 dBm and its first window cannot settle.
     - medium
     - The held start adds the mean current of the pulses and judges from the second load
       period on.
     - Not covered. The neighbour bench is not built yet.
   * - U4
     - The start would have been tuned and gridded with each device as one instance, which
       signoff never runs, and the searched core reads 64.3 % as one 50-finger instance and
       75.7 % as 25 two-finger instances.
     - medium
     - Every rectifier device of the schematic is typed out as repeated instances of two
       fingers, the form chosen against the extracted cell, before the start is tuned on it.
       The predictor gives each instance the kit's network (P2), reads any finger width of that
       form, and refuses another finger count or an ``m``.
     - ``make device-forms`` and ``make device-forms-first-cut`` (note "rfdc_rect", Schematic
       form), ``test_xschem_netlists_the_typed_out_devices_of_the_accepted_design``,
       ``test_another_form_fails`` and
       ``test_a_device_out_of_the_schematic_form_is_refused_with_its_size``. The first cut under
       signoff in CI is drawn from this schematic.

Schematic form
--------------

These cases were found while the rectifier devices were drawn in the schematic's form and the
generator was made to draw any design. The note "rfdc_rect" (Schematic form, Layout) gives the
figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Behind the match sized on the extracted cell, no schematic form comes within 1 point of
       PCE and 2 % of ``vout`` of it. The extracted wiring and the devices at pre_layout = 0
       move the input impedance, and the match of the -10 dBm point (loaded Q of 22 and 29) turns that
       into 23 to 27 points of PCE on the first cut and 33 points on the accepted design.
     - medium
     - The form is chosen on the devices alone, each form put into the extracted netlist with its
       wiring and pre_layout = 0 kept. The schematic is compared with signoff only behind a
       match sized on its own impedance, as the search does. Listed.
     - ``make device-forms``, ``miss:schematic_behind_the_extracted_match_in_every_form``.
   * - F2
     - The kit's least MIM square of 1.14 um holds 1.2996 um2 and fails MIM.f (1.30 um2), and
       the search allowed it.
     - low
     - The generator draws squares from 1.145 um, and the search holds its sides to 1.15 um on
       its 10 nm grid.
     - ``tests/test_floorplan.py`` (``cyp_side_1_14``) and
       ``test_a_size_just_past_its_range_fails``.
   * - F3
     - A row of 20 um fingers with its tap row on one side only puts the far end of the active
       over 20 um from its tie, against LU.a.
     - medium
     - A row whose fingers are wider than 15 um gets a second tap row on its channel side.
     - The kit DRC on the design of every size at its largest (note "rfdc_rect", Layout).

Held start
----------

These cases were found while the held start of the plan was built on the rf bench of the core
(``micawave.held``). The note "Steady state on ngspice transients" (The held start) gives the
figures.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - With sensing stages of one cycle each, the gate holds let 2.5 % of the gate swing through
       as an RF current, and the held state of the first cut at -10 dBm into 100 kOhm sat 1 % of
       ``vout`` over the free end with every hold current at zero. After the release the PMOS
       gates drifted for 1000 cycles.
     - high
     - Stages of three cycles each, with the holds slowed to 16 cycles so that the loop does not
       ring. The point settles within 0.021 % of ``vout`` of the old start.
     - ``make held-start``.
   * - H2
     - A gate level taken from the gate's own current while its hold still charges the node was
       multiplied by the bias resistance over Rg, and the PMOS gates moved by six to seven times
       the last step with its sign turned.
     - high
     - The charging current is taken out, and where two steps stand in a fixed ratio the rest of
       their series is taken at once. Each gate moves by at most 20 mV a window beside its bias.
     - ``make held-start``, ``test_the_levels_of_a_gate_and_its_filter_node_by_hand``.
   * - H3
     - A secant chord held only within a factor 3 of the last grew without bound while ``vout``
       barely moved, and froze ``vout`` off its end.
     - medium
     - The chord is held within a factor 3 of the first slope of -3/R_L.
     - ``make held-start``.
   * - H4
     - libngspice initialised a second time in one process loses the kit's OSDI models, and a
       run resumed from a stop at a whole or a half cycle at ff_hot failed at its first step of
       7e-24 s.
     - high
     - A process initialises the library once, and every stop lies a quarter cycle past the
       cycle that it ends. On the accepted design five of eleven runs still failed on a resumed
       step, at tt and ss_cold too, so the cause of the refused step is open.
     - ``test_a_second_run_in_the_process_holds_the_kit_models``, ``make held-start`` (ff_hot),
       ``miss:held_start_budget``.
   * - H5
     - At -10 dBm into 100 kOhm and tt the held start needs 571 cycles, over the budget of 480,
       because each move of the PMOS gates changes the output current by as much as the last
       step of ``vout``, and the secant on ``vout`` alone wanders for 300 cycles.
     - high
     - None yet. The start is not taken by any bench until it settles every point within the
       budget.
     - ``make held-start``.
