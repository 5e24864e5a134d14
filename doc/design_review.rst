.. ===========================================================================
.. design_review.rst : design review findings and their coverage
.. ===========================================================================

Design review
=============

1 Findings of the architecture review
-------------------------------------

The table below keeps each finding of the architecture's design review as a
failing case, with its severity, the fix and the test or run that covers it.
Where the part is not built yet, the last column names the step of the order
of work that will add it, and the part stands in ``signoff/pending``. The
figures in the failing cases are those of the architecture's own review probes.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Matching the ss current by length alone needs L near 0.31 um for NMOS,
       so the low length point falls below 0.12 um and nand2_1 fails to
       measure.
     - high
     - The length root is found after each type's own ss threshold shift,
       the largest root in (0, 0.3] sets the span, and the stage fails with
       both currents when no root exists. The axis runs from L = 0.12 um to
       1 + span, and points below 0.13 um are flagged.
     - ``derate spread`` in every run; tests of the length floor, of each
       length point measuring and of a corner library without a root.
   * - 2
     - Path and chain sensitivities without the slew handed to the next
       stage are 29 % short on four nand2_1 stages.
     - high
     - Each stage's output slew change is chained into the next stage.
     - Step 5 (AOCV chain check) and step 6 (path check).
   * - 3
     - The Tcl writer took the largest bounding box, so a local path lost 29 %
       of its margin.
     - high
     - Smallest depth and smallest box for every instance.
     - Step 5, two-path netlist test.
   * - 4
     - A field without a nugget recovers 82 um for 300 um and holds less
       variance than LVF and AOCV assume.
     - high
     - Nugget in fit, synthesis and card, and the paper's model beside it.
     - The fit with and without a nugget in ``derate field fit``, and the
       synthesis check of the card with a nugget
       (``tests/cases/field_card_nugget.toml``) in ``make field-check``.
       Recovery from the default card is step 7.
   * - 5
     - A 10 % bound on the whole derated path cannot see a derate of 1.0.
     - high
     - Eight-stage nand2_1 chain through 200 draws at two distances.
     - Step 5, chain check and a doubled-margin patch.
   * - 6
     - A population sigma gated on one 200-sample run fails a perfect model
       one time in twenty.
     - medium
     - Same-draw prediction gated, population sigma gated at 1,000 samples in
       the release run.
     - Step 6.
   * - 7
     - The nm-for-um fault had no passing item to break.
     - high
     - Caught by the variogram at one pitch of 2,000 synthesised dies.
     - Fault ``length_in_nm`` (signoff's faults check): the variogram at one
       pitch comes out 3.5 times the card's on the default card.
   * - 8
     - A repaired matrix ends with a zero eigenvalue and Cholesky refuses it.
     - medium
     - Eigenvalues floored at 1e-10 of the largest before scaling.
     - ``test_repaired_example_has_a_cholesky_factor_and_draws_its_own_covariance``
       and ``test_floor_keeps_the_smallest_eigenvalue_off_zero``.
   * - 9
     - The path check at three placements does not fit the CI budget.
     - high
     - One path of at most eight stages at two placements in CI.
     - Step 6, measured deck time in its closing note.
   * - 10
     - A two-cell sample rebuilt in CI cannot match three six-cell files in
       signoff's ``rebuilt`` check.
     - high
     - The sample is its own committed library, compared alone.
     - ``[[rebuilt]]`` entry in ``signoff/derate.toml``, run in CI.
   * - 11
     - A 10 % to 90 % ramp of the index does not match signoff's driver, so
       nand2_1 rise delay at 1,263 ps and 39 fF is 12 % short.
     - medium
     - A straight rail-to-rail ramp whose 20 % to 80 % time equals the index.
     - signoff ``arcs`` on the sample library; the ramp test from the
       rendered deck.
   * - 12
     - The Matérn Bessel function evaluated for every pair takes 288 s of
       50 fits.
     - medium
     - One evaluation for each distinct site offset.
     - ``test_matern_is_evaluated_once_for_each_distinct_distance`` (one call
       for all pairs of the 18 x 11 grid). The recovery run time is step 7.

2 Cases of the second review
----------------------------

The five cases below were raised by reading the architecture. Each held for
the architecture as written. Their figures are the cases' own arithmetic, and
only case 2 cites a run of this project. Each case whose part is not built
yet stands in ``signoff/pending`` with the rule that the part must follow.

.. list-table::
   :header-rows: 1
   :widths: 4 40 36 20

   * - No.
     - Case
     - Rule for the part
     - Status
   * - 1
     - Seven cells on one site and the eighth at the far corner give a
       bounding box of 1,972 um. The even chain assumes a mean correlation of
       0.25 where the path has 0.78, so its sigma is 1.55 times the table's.
     - The distance that indexes the AOCV table is chosen from the path's own
       cell positions, so that the even chain's mean correlation is never
       below the path's. The path check adds a clustered placement.
     - Not built (step 5 and step 6).
   * - 2
     - A relative sensitivity times a delay near zero gives a sigma of zero or
       below, and interpolating relative slopes across a sign change of the
       delay gives zero sigma midway.
     - Sensitivities are fitted and interpolated in absolute units (ps/V and
       ps per unit length) and sigma is formed without a factor d0. The hand
       check also covers a point of small delay. The sample run
       run-20261219T204928Z-tt-f067f1 has no delay at or below zero in any
       table of sg13g2_inv_8 or sg13g2_nand2_1 at tt, and gives sg13g2_inv_8
       a fall delay of +64.2 ps at a 0.931 ns index and 1 fF.
     - Fit and interpolation built in absolute units, with a test across a
       sign change of d0. The stage sigma that the derate script reads is
       formed from a1, b1 and sigma_r without d0. The LVF sigma, sigma_r
       alone since the fifth round, is worked again in every run from the
       written sigma_r file at an ordinary table point and at the table point
       of smallest delay (report, section 6;
       ``test_lvf_equals_sigma_r_at_an_ordinary_point_and_at_the_smallest_delay``).
   * - 3
     - A ring oscillator map averages the random part over its stages, so a
       nugget taken as it is makes one cell's total sigma 26 % short.
     - A die map carries the tile's averaging factor and threshold
       sensitivity, and the field fit fails without them. The end-to-end
       recovery draws the random part for each ring stage.
     - The die-map reader refuses a map without either, and a fitted card
       records one cell's random sigma as the nugget times the square root
       of the averaging factor, over the sensitivity
       (``test_fitted_card_converts_the_nugget_by_the_tile``). The end-to-end
       recovery is step 7.
   * - 4
     - Accuracy gates that run only in the release run are never read by CI.
     - The release run's gate figures are committed as a short report, and
       CI fails when a figure misses, is absent or belongs to other
       libraries than the committed ones.
     - Not built (step 6).
   * - 5
     - The variogram SSE against sigma^2 (1 - rho) leaves out the nugget and
       marks the correct nugget fit as the worse one.
     - The SSE at every separation above zero uses
       sigma^2 (1 - rho(h)) + tau^2, with tau = 0 only for the paper's
       model, and is tested on a map with a known nugget.
     - Built. ``test_model_variogram_carries_the_nugget_at_every_separation``
       and ``test_known_nugget_map_prefers_the_fit_with_its_nugget``.

3 Cases of the third round
--------------------------

The third round of the architecture's design review revised the plan after
step 1. The table below keeps its cases in the project's terms, with the part
that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 40 36 20

   * - No.
     - Case
     - Rule for the part
     - Status
   * - 1
     - Absolute slopes interpolated on log axes double the fall slope of
       sg13g2_nand2_1 at the centre of its upper sensitivity cell.
     - Coefficients are interpolated on linear transition and load axes, and
       a held-out point lies at the centre of the upper cell.
     - Built. The held-out check also showed that three points an axis are
       too coarse even on linear axes (README, section 1), so the
       sensitivity points are every other point of the refined NLDM grid.
       Release run run-20261220T150344Z-tt-3a7d9b holds 7,056 held-out
       points at the centres of every sensitivity cell in the last
       transition and last load interval, all within their bounds.
   * - 2
     - A 1 % bound between ``alter`` of ``delvto`` and series gate sources
       fails a correct build by up to 2.0 % on sg13g2_inv_8.
     - The held-out direct runs use a rewritten netlist with the kit's
       device wrapper copied and ``delvto`` made a parameter. Gate sources
       stay a reported figure.
     - Built, in ``derate/cells/direct.py``; the NMOS-only fault is caught by the
       held-out check.
   * - 3
     - Per-transistor mismatch slopes were missing from the budgets.
     - One-sided steps, transistors without slope skipped, the kit's Monte
       Carlo in CI on sg13g2_nand2_1 only.
     - Built, in ``derate/cells/randompart.py``. Each run reports the slopes'
       transients, their wall time and the transistors skipped, and CI runs
       the kit's Monte Carlo on sg13g2_nand2_1 (README, section 2).
   * - 4
     - The release gate report named only library digests.
     - Digests of the card, design, seeds and modules as well.
     - Not built (step 6).
   * - 5
     - At depth 1 the stage positions divide zero by zero.
     - Mean correlation 1 at N = 1.
     - Not built (step 5).

4 Cases of the fourth round
---------------------------

The fourth round revised the plan after step 2 landed. The table below keeps
its cases in the project's terms, with the part that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 40 36 20

   * - No.
     - Case
     - Rule for the part
     - Status
   * - 1
     - A table built at the chain's one operating point covers about
       1.2 sigma of the threshold term of a slow-edge instance, because the
       relative sensitivity of sg13g2_nand2_1 grows from 3.1 % at the chain's
       45 ps edge to 7.6 % at 0.462 ns and 1 fF.
     - The writer reads each instance's slew and load from OpenSTA and scales
       k sigma by the ratio of the arc's relative sigma there to the chain's,
       floored at 1.
     - Not built (step 5).
   * - 2
     - An inverting chain alternates edges, so a single table's fixed point
       gives a relative sensitivity 10 % to 24 % low on sg13g2_a221oi_1 (C1).
     - The steady state of a negative-unate chain is the fixed point of the
       two-stage map, and its stages alternate cell_rise and cell_fall.
     - Not built (step 5).
   * - 3
     - The sg13g2_inv_8 chain settles at 17.2 ps and 13.1 ps, below the
       18.6 ps smallest index.
     - The steady state is found before the sweep, and the transition axes
       gain that point, simulated and flagged.
     - Not built (step 5).
   * - 4
     - A path count that keeps the worst paths drops the short local ones and
       leaves an instance 49 % of its margin.
     - Smallest depth from one linear pass, paths through each instance
       counted there, and D = 0 for an instance with more paths than were
       enumerated.
     - Not built (step 5).
   * - 5
     - A 10 ps step cap moves the rise_transition of sg13g2_mux2_1 (S) by
       0.55 ps at 2.507 ns and 1 fF against a 0.1 ps step.
     - The step is also held to a hundredth of the rough output edge, kept
       between 2 ps and 10 ps, and a study compares the rule with a 0.1 ps
       step at every cell's grid corners, middle and slow, light edge
       midpoints within 0.1 ps or 0.1 %.
     - Built, in ``derate/cells/nldm.py``. Covered by step study
       run-20261220T164132Z-tt-step-3a7d9b (``reports/step_study_tt.md``),
       whose worst slew moved 0.081 ps at the slow, light corner of
       sg13g2_mux2_1 (S), and by a test that reads the committed study rows
       and holds them to the bound and to the rule's steps.

5 Cases of the fifth round
--------------------------

The fifth round revised the plan after step 5 landed: LVF holds the random
part alone, a second kind of derate table serves OpenSTA's POCV mode, the path
check maps and writes its own decks, the fit's search reaches below one pitch,
and a corner's cost is cut before the ss and ff corners. The table keeps the
round's cases under the architecture's own numbers, with the part that covers
each.

.. list-table::
   :header-rows: 1
   :widths: 4 40 36 20

   * - No.
     - Case
     - Rule for the part
     - Status
   * - 28
     - The POCV tables were gated only by the path check's 10 % bound on the
       whole delay. On the eight-stage sg13g2_nand2_1 chain a POCV script of
       all 1.0 would leave the late arrival 9 % below the Monte Carlo
       quantile at D = 0, and a script at half the right margin would pass.
     - Each POCV entry is the full entry over what LVF alone gives the
       reference chain, 1 + k sigma_r,rel / sqrt(N) late and
       1 - k sigma_r,rel / sqrt(N) early, with the depth rule and the
       invariants of its own. Every characterisation that runs the chain
       Monte Carlo times the chain in OpenSTA at D = 0 and at the grid
       diagonal, plain with the full script and in POCV mode with the LVF and
       the POCV script, each margin within 20 % of k s / m.
     - Built. The chain table of both modes is in section 7 of each run's
       report (sample run run-20261221T183159Z-tt-f067f1, release run run-20261221T114827Z-tt-3a7d9b, whose report
       is ``reports/release_tt.md``). Tests: the 20 % bound just inside and
       just past on each mode
       (``test_margin_ratio_just_inside_and_just_past_twenty_percent``), the
       full script giving the chain its table margin in OpenSTA
       (``test_full_script_on_the_chain_gives_the_table_margin``), the POCV
       entry by hand at N = 1 and N = 8
       (``test_pocv_entry_by_hand_at_one_and_eight_stages``), and OpenSTA's
       multiplication of a derated stage's mean and sigma, late and early
       (``test_pocv_mode_multiplies_the_mean_and_the_sigma_of_a_derated_stage_alike``).
   * - 29
     - The CI table still carried the step-1 estimates, and the plan's own
       rates put CI at 53 to 65 min against 60.
     - The rows are set from measured CI runs and from the chain Monte Carlo
       decks under the step rule; path decks take the step rule, and the
       samples of a placement may share one ``alter`` session.
     - Not built (step 6, the path Monte Carlo, which measures its CI wall
       time and share). Stands in ``signoff/pending``.
   * - 30
     - Direct decks under the step rule and sigma_r on a coarser grid cannot
       bring a corner under one hour while every deck's window runs to
       0.5 ns + 16 ns times the load's share.
     - Each deck's settling window comes from the cell's own nominal output
       transition.
     - Built. Release run run-20261221T114827Z-tt-3a7d9b, from an empty
       cache, gives its time per stage in ``reports/release_tt.md`` and
       compares both windows on every arc at the corners and middle of its
       grid (``reports/windows_tt.csv``, read by
       ``test_committed_comparison_is_of_the_windows_of_today_and_lists_its_misses``).
       19 of 39 arcs missed 0.1 ps or 0.1 % and keep the load rule, because
       the delay of their second edge drifts with the time since the first.
       The run took 2.1 h, not under one hour, which stands in
       ``signoff/pending`` as a budget row.
   * - 31
     - With every other sensitivity point kept and the first and last always
       kept, an axis of eight points keeps 1, 3, 5, 7, 8, and the sigma_r
       check along it is empty.
     - The coarse grid counts back from the last point, and the check runs at
       the linear centres of the coarse grid's cells in its last transition
       and last load intervals.
     - Built. Tests: the point sets on axes of seven and eight points
       (``test_coarse_axis_counts_back_from_the_last_and_keeps_the_first``),
       the six check points of a 7 x 8 pair
       (``test_check_points_on_axes_of_seven_and_eight_points``) and the
       fall-back to every point
       (``test_arc_whose_check_misses_falls_back_to_every_point``). In release
       run run-20261221T114827Z-tt-3a7d9b the check missed on all 39 arcs, so
       the grids hold every point; the slope budget stands in
       ``signoff/pending``.
   * - 32
     - The release gate report names each library by digest, and the coarser
       sigma_r grid rewrites the tt library's LVF tables afterwards.
     - The cost work comes before the path Monte Carlo, so that the libraries
       are final when the gate report names them.
     - Held by the order of the open issues (the cost of a corner before the
       path Monte Carlo). Stands in ``signoff/pending`` until the gate report
       names final libraries.

6 Cases of the sixth round
--------------------------

The sixth round revised the plan after the cost work landed. Its rows stand
under the architecture's own numbers and are added here with the part that
covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 40 36 20

   * - No.
     - Case
     - Rule for the part
     - Status
   * - 34
     - With the tt spans the cubic least-squares fit missed the held-out bound
       at ff: sg13g2_a221oi_1 C1 cell_fall at 2.5074 ns and 1 fF, -56.65 mV,
       length scale 1.0134, 44.066 ps fitted against 38.758 ps simulated,
       2.65 times the 2 ps bound (a probe without a run folder, on the decks
       of ``test_a221oi_c1_slow_light_point``).
     - A probe at tt, ss and ff on each cell's three worst tt held-out places,
       at offsets and lengths that the held-out check never uses, before the
       change. The model is then a PCHIP in v through the five offsets at each
       swept length with a quadratic in l, at every corner. Its slope at v = 0
       is the quartic's through the five offsets, chosen on the probe's
       slopes, and is compared with a central difference of direct runs at
       +/-0.1 span at the middle sensitivity point of every arc, within 2 %.
     - Built, in ``derate/cells/fit.py`` and ``derate/cells/fitprobe.py``.
       Probe run run-20261221T183852Z-tt-ss-ff-probe-231a25
       (``reports/fit_probe.md``): the cubic missed at 1 of 1,728 values
       (2.21 times its bound at ff), the piecewise model at none (worst 0.19
       of its bound). Tests: ``test_a221oi_c1_slow_light_point`` (the row's
       point at tt and ff), ``test_slope_at_a_local_extreme_comes_from_the_data``,
       the interpolation tests of ``tests/test_fit.py`` and the slope bound
       tests of ``tests/test_heldout.py``. Run
       run-20261221T185148Z-tt-heldout-3a7d9b of the six cells at tt held
       every held-out point and 153 of 156 slopes; fall_transition of three
       sg13g2_a21oi_1 arcs from B1 misses the slope bound (up to +27 % on a
       slope of 5 to 10 ps/V) and stands in ``signoff/pending``, with
       ``test_small_transition_slope_of_a21oi_b1_within_two_percent`` as a
       listed miss. The committed six-cell tt files come from release run
       run-20261221T221700Z-tt-3a7d9b of the LVF work (row 38), under the
       piecewise model: all 15,200 held-out points hold (nearest
       sg13g2_inv_8 rise_transition, 0.46 of its bound; the row's
       sg13g2_a221oi_1 C1 point 2.117 ps against 5.70 ps) and the same three
       slopes miss. The held-out checks of the ss and ff releases come with those
       corners.
   * - 38
     - The LVF is written at every NLDM point from sigma_r read bilinearly
       between sensitivity points, and nothing checked it there. A probe of
       the 402 NLDM points of the three sample arcs that lie off the
       sensitivity points (6,298 transients, on the decks of sample run
       run-20261221T152857Z-tt-f067f1) found 79 off 5 % or 0.1 ps, worst on
       sg13g2_inv_8 rise_transition at 2.5074 ns and 1.595 pF (8.987 ps
       against 11.772 ps written, 6.2 times the bound).
     - The architecture checks sigma_r at the linear centre of every cell of
       its grid in each round, and every interval that holds a miss gains its
       NLDM points, or its linear middle where it holds none, for at most three
       rounds; an arc that still misses loses its LVF and is listed. Built and
       run so on the sample (run run-20261221T201050Z-tt-f067f1), all three
       arcs still missed after the third round (1.77, 1.68 and 1.38 times the
       bound, on output transitions along the diagonal where the edge turns
       from input-limited to load-limited, the error halving a round as at a
       kink), after 2,633 decks and 38,705 transients (2,799 s on two cores).
       Past the second round the centres lie between NLDM points, where the
       library holds no value. The check therefore runs at every NLDM point off
       the sigma_r grid, the written entries, with the same bound, rounds,
       refinement by NLDM points and rule for an arc that still misses.
     - Built, in ``derate/cells/randompart.py`` and ``derate/cells/lvf.py``.
       Sample run run-20261221T210602Z-tt-f067f1 from an empty cache: the first round found the
       probe's 79 entries (worst 6.20 times the bound at the probe's point),
       the second held on every arc (worst 0.97), and every sample arc has LVF.
       The rounds, their refinement and their tests were removed with the
       reduced steps (row 46), which simulate sigma_r at every entry.
       Release run run-20261221T221700Z-tt-3a7d9b of the six cells, taken on
       from the cache of two stopped runs: 4,370 entries checked, every one of
       the 39 arcs held by its second round, so every arc has LVF. The worst
       first-round entry was 9.49 times the bound (sg13g2_a21oi_1 B1, side
       !A1&!A2). A timer's reading of the LVF between entries stood in
       ``signoff/pending`` until the check between entries (row 41) replaced
       that row.

7 Cases of the seventh round
----------------------------

The seventh round revised the plan after the LVF work landed. Its rows stand
under the architecture's own numbers. Row P1 is the project's own, found with
row 45 on the same slope decks.

.. list-table::
   :header-rows: 1
   :widths: 4 40 36 20

   * - No.
     - Case
     - Rule for the part
     - Status
   * - 39
     - One piece of work holding the reduced steps, the driver waveform, the
       check between entries and a tt release cannot fit its time, because
       the waveform changes every deck's text and the release then starts
       from an empty cache.
     - The reduced steps are proved on the sample with no release, and the
       corner is released once, with the waveform, afterwards.
     - Reduced steps built. Sample run run-20261222T022112Z-tt-f067f1 from an
       empty cache (10,291 transients, 767.9 s on two cores) and probe run
       run-20261222T022112Z-tt-reduced-probe-a9e0f9 on one sg13g2_a221oi_1
       and one sg13g2_xor2_1 arc
       (``reports/reduced_probe_tt.md``). The tt release waits for the
       driver waveform and stands in ``signoff/pending``.
   * - 45
     - A ``meas ... find ... at=`` line prints a bare ``name = value`` before
       the next point's marker, so the parser gave point k the settled level
       of point k + 1, and only a deck's last point was checked against its
       own level (found on the slope decks of sg13g2_a21oi_1).
     - Each point's values come only from the lines between its own
       ``@@point`` and ``@@end``, and the new markers change every cache key.
     - Built in ``derate/cells/sweep.py`` and every deck.
       ``test_an_unsettled_arc_point_fails_before_a_settled_one``,
       ``test_an_unsettled_direct_point_fails_before_a_settled_one`` and
       ``test_a_point_without_its_end_or_a_missing_point_fails``; sample run
       run-20261222T022112Z-tt-f067f1 ran under it from an empty cache.
   * - 46
     - One combined step a transistor, from its four scaled slopes at the
       middle point, missed sigma_r by up to 19 times the bound on
       transitions (193 of 597 fall_transition entries of the sample), because
       a transition's slope vector is led by length where the delay's is led
       by threshold.
     - Two steps a transistor along the two leading right singular vectors of
       its slope matrix over the four tables, the second kept where its
       singular value reaches max(5 %, 0.1 ps) of the middle point's smallest
       sigma_r; four parameters at the nine check points, and at every point
       of an arc that misses there.
     - Built in ``derate/cells/randompart.py``. Sample run
       run-20261222T022112Z-tt-f067f1: no arc fell back, worst check entry
       0.738 of the bound (sg13g2_nand2_1 A rise_transition at 2.5074 ns and
       0.001 pF), 4,180 slope transients against 8,536 with four parameters
       everywhere. Probe run run-20261222T022112Z-tt-reduced-probe-a9e0f9 at
       every NLDM entry: sg13g2_a221oi_1 C1 (side A1&!A2&B1&!B2) worst 0.722
       of the bound, 5 of 728 entries past 0.5 and none past 1.0, 2,776
       transients against 7,462 with four parameters everywhere;
       sg13g2_xor2_1 A (side !B) worst 0.582, 25 of 624 past 0.5 and none
       past 1.0, 2,594 against 6,396.
       ``test_known_singular_values_worked_by_hand``,
       ``test_rank_one_matrix_gives_the_four_parameter_sigma_with_one_direction``,
       ``test_second_direction_just_below_and_just_above_its_rule``,
       ``test_check_bound_is_five_percent_or_a_tenth_of_a_ps_in_both_signs``,
       ``test_worst_check_point_is_picked_in_either_order_and_sign``,
       ``test_an_arc_whose_reduced_steps_miss_a_check_point_falls_back_to_four_parameters``
       and
       ``test_sigma_r_file_whose_entries_or_methods_are_missing_repeated_or_garbled_fails``.
       A transistor that turns between the check points passes
       (``test_a_turn_between_the_check_points_is_caught``, a listed miss); the
       four-parameter check at the cell centres of the driver-waveform work
       covers it, and it stands in ``signoff/pending``.
   * - P1
     - The slope check compares the model's slope at v = 0 with a central
       difference at +/-0.1 span (7.55 mV at tt), within 2 %. Under the step
       rule a transition's error against a ten times finer step scatters by
       2.8 fs from one offset to the next, where 2 % of a slope of 5 to
       12 ps/V over that step is 1.5 to 3.6 fs.
     - The slope decks run at a largest step of 0.5 ps, or the step rule's
       where that is smaller.
     - Built in ``derate/cells/heldout.py``.
       ``test_slope_decks_hold_a_coarse_rule_step_to_half_a_picosecond`` and
       ``test_slope_decks_keep_a_finer_rule_step``. In sample run
       run-20261222T022112Z-tt-f067f1 the slope check's worst was -0.64 %,
       against -1.99 % under the step rule in run-20261221T210602Z-tt-f067f1.
       The three sg13g2_a21oi_1 B1 misses of ``signoff/pending`` come mostly
       from the ramp's end and are run again with the driver waveform.

8 Cases of the seventh round, second part
-----------------------------------------

The rows below are the architecture's own, from its seventh round, and cover
the driver waveform, the check between entries and the tt release under
them. Rows P2 and P3 are the project's own, found while the waveform was
built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 36 20

   * - No.
     - Case
     - Rule for the part
     - Status
   * - 40
     - The slope at v = 0 was to be read as PCHIP's node slope, which on the
       sg13g2_a221oi_1 C1 steps gives 1,015 ps/V against 1,034 ps/V from a
       five-point difference, and the quartic's nodes come from step-rule
       decks whose scatter is about 1.3 % of a 5 ps/V slope.
     - The quartic through the five offsets stays, as built; an arc that
       still misses stands by name and the bound stays.
     - Driver probe (``reports/driver_probe_tt.md``): under the 41-point
       driver table the three sg13g2_a21oi_1 B1 fall_transition slopes that
       missed by +19.6 %, +20.5 % and +12.9 % under the ramp differ by
       -0.435 %, -0.376 % and -0.186 % (probe run
       run-20261222T044750Z-tt-driver-probe-7b556d, at the arcs' middle
       sensitivity point of today's grid, 0.306542 ns and 18.78 fF).
       ``test_small_transition_slope_of_a21oi_b1_within_two_percent``, a
       listed miss under the ramp, passed under the inverter's edge and
       passes under the committed rounded ramp, so it is no longer a listed
       miss.
   * - 41
     - The reduced steps were compared with four parameters only at nine
       index points, so an error along the line from input-limited to
       load-limited edges, between those points, could pass.
     - The centres between entries are simulated with four parameters, so
       they check the reduced steps and the reading together; an arc that
       misses falls back to four parameters at every entry and is checked
       again before its LVF is left out.
     - Built in ``derate/cells/randompart.py`` (``predicted_errors``,
       ``between_cells``, ``between_rows``, in ``random_grids``).
       ``test_a_turn_between_the_check_points_is_caught_between_entries``
       replaces the listed miss of row 46.
       ``test_reading_between_entries_is_held_to_five_percent_or_a_tenth_of_a_ps_in_both_signs``,
       ``test_worst_reading_is_picked_in_either_order_and_sign``,
       ``test_cells_with_the_larger_second_difference_are_chosen_in_either_order``
       and
       ``test_reading_at_the_centre_of_the_last_cell_is_the_mean_of_four_different_corners``.
       An arc that still misses with four parameters at every entry gains
       sigma points of its own at its missed centres, carried in its LVF
       tables' own index, before its LVF is left out
       (``test_an_arc_that_bends_between_entries_holds_on_points_of_its_own``,
       ``test_sigma_tables_with_points_of_their_own_are_read_on_them_by_the_project_and_opensta``):
       the driver probe's sg13g2_nand2_1 A fall_transition cell missed by
       1.133 times the bound with four parameters at every NLDM point.
       Sample run run-20261222T072514Z-tt-f067f1 under the rounded ramp: every
       sample arc holds on points of its own (worst 0.920, 0.691, 0.997).
   * - 42
     - The PWL point count was to be chosen at the three former ramp-end
       cells only, while every corner of a PWL bends an output crossing that
       meets its level.
     - The count is chosen by the check between entries on every sample arc
       and the slope check at the sg13g2_a21oi_1 B1 points, at two counts,
       keeping the smaller count that holds every check within half its
       bound.
     - Driver probe at 21 and 41 points (``reports/driver_probe_tt.md``).
       Neither count held within half: at 21 a sweep deck of sg13g2_a21oi_1
       B1 stalled under both integration rules at its step and at half of
       it, and at 41 the worst reading between entries was 1.074 of its
       bound, in the same NLDM cell as at 21 (0.954): sg13g2_nand2_1 A
       fall_transition at 2.191665 ns and 0.2164075 pF, where sigma_r bends
       between the entries of the last transition interval (1.133 with four
       parameters at every entry). The 41-point table is committed by
       choice, and the report says on what grounds. At the three former
       bend cells the reading held 0.281, 0.153 and 0.194 of the bound at 41
       points, against 2.988, 3.651 and 2.470 under the ramp.
   * - 43
     - The committed step studies tested only that each row's step is
       today's rule, and their rows were made under the straight ramp.
     - Every study row names the digest of the driver table under which it
       ran, and a study whose digest differs from today's fails; both
       studies run again under the waveform.
     - Built in ``derate/cells/stepstudy.py`` (``check_driver``).
       ``test_study_under_another_driver_table_fails``. Both studies run again
       under the committed table (runs run-20261222T073535Z-tt-step-3a7d9b and
       run-20261222T073535Z-tt-direct-step-3a7d9b): every entry within its bound.
   * - 44
     - Under the straight ramp a transition's sigma_r kinks where the
       output's 80 % crossing passes the ramp's end, and the bilinear
       reading missed by 2.53 times the bound in that NLDM cell of
       sg13g2_inv_8.
     - The library's own driver waveform (architecture Section 4).
     - Built in ``derate/cells/driver.py`` (``derate waveform``,
       ``cards/driver_waveform.csv`` of run
       run-20261222T044638Z-tt-waveform-fc08f7), every deck, every
       Liberty's ``normalized_driver_waveform`` and
       ``signoff/derate.waveform.toml``. The committed table is a straight ramp
       with its ends rounded over 20 % of the swing (81 points), because the
       inverter's edge failed the chained-slew check (1.351 against 5 %) and the
       straight ramp lost every sample arc's LVF; ``open:driver:inverter-edge``
       and ``open:release:tt-under-driver`` stand in ``signoff/pending``.
   * - P2
     - With the four load inverters' outputs left open, they switched in a
       few ps and their Miller kick stalled the driver edge at 0.66 of the
       swing, where its slope fell to 0.15 of its peak (waveform run
       run-20261222T040442Z-tt-waveform-fc08f7). Under that edge the slope
       check missed on five of the six sample tables, by up to -35 % at 11
       points (fall_transition of sg13g2_inv_8 moved at about 200 ps/V
       with steps of 7 % between neighbouring offsets, against about 40 ps/V
       under the ramp).
     - Each load inverter drives four sg13g2_inv_1 inputs of its own, the
       next stage of a fan-out-of-four chain, so that the edge is one that a
       net of a path sees.
     - Built in ``derate/cells/driver.py``. The edge then slows smoothly
       towards the rail, and its 20 % to 80 % time is 58.17 ps, its whole
       duration 4.614 of that. The slope of fall_transition of
       sg13g2_inv_8 at its middle point runs smoothly from 73 to 91 ps/V
       over the threshold span.
   * - P3
     - Corners of the PWL stopped some decks with 'Timestep too small' on
       the supply branch under both integration rules (sg13g2_inv_8 at
       2.5074 ns and 9.24 fF under the 21-point table), where a tenfold
       looser current tolerance, a tenfold looser relative tolerance or half
       the step each ran it, with delays and transitions that agreed within
       0.03 %.
     - A deck that stalls under Gear runs again at half its largest step,
       under the trapezoidal rule and then under Gear; one that still stalls
       is an error, and the report names every deck that needed more than
       the trapezoidal rule.
     - Built in ``derate/cells/sweep.py``.
       ``test_deck_that_stalls_twice_runs_at_half_the_step`` and
       ``test_fourth_stall_raises``. The sg13g2_a21oi_1 deck of the 21-point
       probe stalled at half the step too, and the 41-point table was kept.
