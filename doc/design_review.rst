======================
Design review findings
======================

1 Findings and their cover
==========================

The plan's review findings (DR-1 to DR-13, LR-1 to LR-15, LR-17, LR-22 and LR-23) and the cases of the
second review of the plan (issue 6, cases 1 to 3) are listed in the following
table. Each row gives the failing case, its severity, the fix or the reason for
none, and the test or run that covers it. A row whose part is not built yet
names the pending row that keeps it open. Severity is high where a row of the
specification could pass on a wrong design, medium where a run could fail or
overrun its budget, and low where only a report would be wrong.

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR-1
     - The least-area sizing drops the decap, so decap_removed has nothing to
       remove and the resonance row is vacuous.
     - high
     - Amended by LR-3. The charge rule is the search's starting value, and the
       simulated droop row sets the unit count with at least one unit.
     - ``tests/test_model.py::test_decap_start_worked`` and
       ``test_decap_start_of_a_large_load_passes_the_ceiling``, where the
       rule gives 115 pF for 38 pC and exceeds the 243 pF ceiling for a
       25 pF load without refusing it. The optimiser sets the unit count from
       the simulated droop row with at least one unit
       (``tests/test_optimise.py::test_heavy_load_charge_rule_above_ceiling_is_not_refused``);
       its chosen point has one unit, which decap_removed can remove.
   * - DR-2
     - Segment 1 driven straight from the predriver sets the peak dI/dt, and
       bypassing a later resistor changes nothing.
     - high
     - The ladder starts at the predriver output with a resistor in front of
       segment 1, in the schematic and in the layout.
     - ``tests/test_netlist.py::test_ladder_starts_with_a_resistor``, and the
       ``lvs`` check of ``signoff run signoff/clkout_sky130.toml``, which
       matches the drawn ladder to that schematic.
   * - DR-3
     - refpad as slewpad with a widened last stage had no exact solution, and
       later followed slewpad's predriver.
     - high
     - Replaced by the rule of LR-2.
     - As LR-2.
   * - DR-4
     - A fallback to "c" extraction would hide the resistance of rails that
       carry 60 to 80 mA peaks.
     - high
     - Every cell is extracted with "rc". No cell needed a fallback, so no
       'tool:' row stands.
     - ``parasitics = "rc"`` for slewpad in ``signoff/clkout_sky130.toml``,
       and its ``pex`` check in ``signoff run``.
   * - DR-5
     - The sizer's ss corner loads typical passives while sign-off's loads high
       ones, so a 4.8 ns rise at the sizer's ss misses 5 ns at sign-off.
     - high
     - The runner builds its headers from each corner's process, res and cap
       keys as sign-off does, and a test compares one candidate with
       ``signoff sim --schematic`` at every corner.
     - ``tests/test_ngspice.py::test_header_is_signoffs``, which compares the
       runner's header of each corner of both kits with the lines of
       sign-off's own run decks (``tests/fixtures/signoff_header_*``), and
       ``tests/test_optimise.py::test_chosen_point_against_signoff_sim_at_every_corner``,
       which compares the optimiser's figures of the committed sizing with
       ``signoff sim --schematic`` at the five corners of the configuration.
   * - DR-6
     - The worst dI/dt corner (ss transistors, low passives) lies only in the
       crossings.
     - high
     - The sizer uses the crossings from the start, and a binding crossing
       becomes a ``[[corner]]`` of the project's configuration.
     - ``studies/crossings``: on the schematic the ratio at ss with low
       passives is 0.073, not 0.55, and fast_hot (ff, 3.0 V, 125 °C) sets it.
       fast_hot and slow_cold are ``[[corner]]`` tables of
       ``signoff/clkout_sky130.toml``, and the optimiser reads them from
       there: didt binds at fast_hot and at tt, pdn at slow_cold, and the
       finalists and the chosen point run at all five corners
       (``tests/test_optimise.py::test_crossings_come_from_the_configuration``
       and ``test_a_crossing_miss_is_never_chosen``).
   * - DR-7
     - A failed measure gives NaN, which ``max`` and ``argmin`` turn into the
       best candidate.
     - high
     - Any error, failed measure or missing figure is infeasible with a finite
       penalty and counted, and the chosen point is re-run at every corner.
     - ``tests/test_ngspice.py`` (``test_parse_error_lines``,
       ``test_parse_refused``, ``test_run_failed_measure``,
       ``test_batch_keeps_failures``) for the runner, and
       ``tests/test_model.py::test_worst_corner_refuses`` for a NaN among the
       corners. For the optimiser,
       ``tests/test_optimise.py::test_failed_missing_or_nan_never_chosen``
       (a failed run, a missing figure and a NaN, in both orders),
       ``test_missing_and_nan_figures_are_a_finite_penalty``,
       ``test_failed_run_and_missing_figure_counted_and_not_chosen`` and
       ``test_final_rerun_that_fails_writes_nothing``, and
       ``tests/test_paramnet.py::test_failed_measure_fails_its_candidate_alone``
       for one candidate of a batch.
   * - DR-8
     - A planted fault trips another row than the one it is meant for.
     - medium
     - ``sizing.json`` names each fault's element with its reason, the model
       predicts each faulted figure at every corner, and a predicted miss is
       listed at once.
     - ``saaslewpadsizer/faultpredict.py``, called by ``saaslewpadsizer
       size`` (the ``faults`` record of ``designs/sky130/sizing.json``), and
       ``tests/test_faultpredict.py::test_prediction_held`` and
       ``test_half_width_rise_against_the_edge_bench``. The planted code
       faults themselves are not built yet (the ``unbuilt:fault:sky130_*``
       rows, whose reasons give the predicted figures).
   * - DR-9
     - The equal-droop bisection returns its upper bound when the bracket does
       not hold, and ``ref_decap_units`` accepts it.
     - high
     - The bench checks its bracket and prints no figure when it fails.
     - ``tests/test_refdroop.py::test_bracket_without_bank``,
       ``test_bracket_past_whole_bank`` and ``test_bench_without_count``, and
       the row ``ref_decap_units`` of ``signoff run
       signoff/clkout_sky130.toml``, which fails on a missing figure.
   * - DR-10
     - With 0.5 pF units the equal-droop search costs 35 to 60 core-minutes a
       kit.
     - medium
     - Units of 2 to 5 pF and a binary-weighted bank stepped by alterparam.
       The unit is MIM alone (PF-5), and the search runs apart from clkout.
     - ``benches/refdroop.sp`` with 2.1 to 2.6 pF units
       (``doc/decap-sky130.md``), 11 counts of two single-edge transients a
       corner on the extracted refpad with a bank of 512, 286 to 330 s a
       corner in the full search of ``make refpair``, and 49 to 64 s a
       corner on the recorded pair in the CI run of ``doc/ci-times.md``
       (LR-12).
   * - DR-11
     - CI cannot end within 60 minutes on 2 cores.
     - medium
     - Budgets in core-minutes, the edge bench on a 20 ps largest step, the
       didt bench on 25 ps with its edges 10 ns apart, the equal-droop search
       on its recorded pair (LR-12), and the measured times recorded at each
       landing. The spec benches took 36.2 core-minutes against their line of
       38 in the run after of ``doc/ci-times.md``.
     - ``doc/ci-times.md``, from the landing's ``.ci/run``.
   * - DR-12
     - Differential evolution over 21 variables needs about 4,700 runs.
     - medium
     - At most two grading parameters (none is used: the segments are equal),
       model screening, per-N searches on parameterised netlists, where one
       ngspice run steps a batch of candidates with alterparam and reset, and
       at most 400 runs a kit.
     - the package ``saaslewpadsizer/optimise/`` and ``saaslewpadsizer/paramnet.py``.
       The ``search`` record of ``designs/sky130/sizing.json`` holds the runs
       used and their core-minutes. ``tests/test_optimise.py``
       (``test_run_bound_holds_when_it_cuts_the_searches``,
       ``test_small_run_bound_refused_before_any_run``) and
       ``tests/test_paramnet.py::test_batched_figures_equal_single_runs``.
   * - DR-13
     - Each fault rebuilds the whole kit.
     - medium
     - One make target a cell and a kit (``designs/<kit>/slewpad.spice``,
       ``build/<kit>/gds/slewpad.gds``), so a fault remakes one cell.
     - ``Makefile``, and the faults guard_ring_deleted, pad_vss_short and
       metal_spacing_cut of ``signoff/clkout_sky130.toml``, each of which
       rebuilds only ``build/sky130/gds/slewpad.gds``. The code faults of
       architecture section 7 are not built yet.
   * - LR-1 (issue 6, case 1)
     - No row sees the falling edge's current, so a fast n ladder ships
       without slew control.
     - high
     - The n ladder has its own resistor (4 µm against 1.5 µm for the p
       ladder in ``designs/sky130/sizing.json``), and the specification gained
       ``didt_vss_ratio`` and ``didt_vss_ratio_mc``.
     - ``benches/didt.sp`` with a probe at each VSS port, the rows
       ``didt_vss_ratio`` and ``didt_vss_ratio_mc`` of ``signoff run
       signoff/clkout_sky130.toml``, and
       ``tests/test_benches_didt_droop.py::test_didt_ratios_of_unequal_cells``.
   * - LR-2 (issue 6, case 2)
     - A wider slewpad predriver or a larger N speeds up refpad, so
       ``didt_ratio`` falls while the pad is no quieter.
     - high
     - refpad's output gates are driven by tapered chains of stage ratio 4
       from Wp and Wn alone, with an even stage count.
     - ``tests/test_netlist.py``, the refpad rule tests (slewpad's last
       stages doubled and N changed leave refpad unchanged, chains of unequal
       natural length, stage widths against a hand calculation).
   * - LR-3 (issue 6, case 3)
     - The hard decap bound demands 115 pF at tt, and with a 25 pF load more
       than the resonance bound, so the tool finds no solution.
     - high
     - The charge rule is only the search's starting value and a reported
       figure, and the simulated droop row with its guard band sets the unit
       count, with at least one unit.
     - ``tests/test_model.py::test_decap_start_of_a_large_load_passes_the_ceiling``
       and ``tests/test_optimise.py::test_heavy_load_charge_rule_above_ceiling_is_not_refused``,
       where a 25 pF load is sized with no refusal for the charge rule.
   * - LR-4
     - ngspice can drop m= on a subcircuit, so a decap array of one instance
       with m = M counts one unit.
     - high
     - Arrays of the project's own cells are repeated instances, and m= stands
       only on kit devices.
     - ``tests/test_netlist.py::test_multipliers_only_on_kit_devices``, and
       ``tests/test_refdroop.py::test_bank_equals_direct_units``, where the
       bank with M units joined equals M units wired directly.
   * - LR-5
     - A 64-unit bank cannot reach refpad's need of about 400 pF, so the
       bracket fails and ``area_ratio`` has no value.
     - high
     - A binary-weighted bank sized by the charge rule on refpad's edge
       charge, rounded up to a power of two.
     - ``saaslewpadsizer/refbank.py`` records the bank in ``sizing.json``
       (``refdroop_bank``), and ``benches/make_refdroop.py`` writes it. For
       the optimiser's sizing with 2.1 pF units, 43.9 pC at ff over 69.8 mV
       at ss gives 305 units, a bank of 512, and the full search of
       ``make refpair`` found 54 to 84 units (``signoff/refdroop_sky130.json``).
       ``tests/test_refbank.py`` (the rule just past each power of two, the
       charge against (cload + csig)·VDD) and
       ``tests/test_refdroop.py::test_count_at_each_end_of_the_bank``.
   * - LR-6
     - The charge rule predicts droop for decap_removed that the package
       network does not show.
     - medium
     - A droop estimate on the package network driven by the simulated port
       currents decides each droop fault.
     - ``saaslewpadsizer/droop.py``, compared with ``benches/droop.sp`` in
       ``doc/droop-estimate-sky130.md`` (within 2 % at tt, 28 % high at ff),
       and ``tests/test_droop.py::test_step_into_capacitor``. For the
       optimiser's sizing it predicts 3.2, 2.4 and 5.9 % of droop without
       its decap tile at tt, ss and ff (the ``faults`` record of
       ``designs/sky130/sizing.json``), so decap_removed is a listed miss in
       ``signoff/pending``.
   * - LR-7
     - Package ringing makes the clocked droop non-monotonic in M, so the
       bisection misses the least M by up to 15 units.
     - high
     - refdroop measures settled single edges, checks that M - 1 fails and M
       holds, and prints no figure otherwise.
     - ``tests/test_refdroop.py::test_known_count``, which checks that both
       M = 4 (fails) and M = 5 (holds) were simulated.
   * - LR-8
     - Chains of unequal length let one refpad output device turn on before
       the other is off, with about 25 mA of crowbar current for each 0.1 ns of
       overlap.
     - high
     - Both chains have the same even stage count, start at the
       break-before-make gates and take the feedback from the output gates.
     - ``tests/test_refpad.py``, one schematic run of refpad a corner: PAD
       follows IN, and the VDD charge over a falling edge stays under 8 % of
       (cload + csig)·VDD. A refpad without break-before-make and with a
       shorter n chain exceeds it in the same file. The 5 % of the benches
       issue holds for the optimiser's sizing (Wp 260 µm: 4.85, 4.93 and
       4.88 % at tt, ss and ff,
       ``test_refpad_falling_charge_under_five_percent``), and stays a listed
       miss for the hand sizing of ``doc/sizing-sky130-hand.json``, where the
       charge that turns the 300 µm pfet off is already 5.2 %.
   * - LR-9
     - The equal-droop search overruns the bench and fault budgets.
     - medium
     - The search is bounded by two counts plus one a bank bit a corner, and
       two more for a recorded pair, each count simulated on two
       single-edge transients. refdroop is its own bench (LR-13), which no
       fault runs.
     - ``benches/refdroop.sp`` prints its count of runs and transients (11
       and 22 a corner for the full search with the bank of 512, 2 and 4 on
       the recorded pair), and ``refdroop_recorded``.
       ``tests/test_refdroop.py::test_bench_on_stand_ins`` and
       ``test_bench_on_its_recorded_pair``.
   * - LR-10
     - The reference rule asks for a stage below the least device width.
     - medium
     - No stage is narrower than the kit's least width (0.42 µm for the
       SKY130 thick-oxide devices).
     - ``tests/test_netlist.py``, the refpad case whose smallest n stage is
       clamped to the least width.
   * - LR-11
     - With two ladders the per-N search has nine variables and 400 runs
       cover about 11 candidates.
     - medium
     - Each ladder's Rg·Cf follows from its stagger through the fitted eq. 4,
       candidates run first at the corner that binds each row, and the bound
       is stated in runs.
     - ``doc/optimiser.md`` (the ladder lengths as the targets of stagger),
       ``tests/test_optimise.py::test_screen_equals_the_model_on_its_own_runs``
       and the ``binding_corners`` and ``runs`` of the ``search`` record in
       ``designs/sky130/sizing.json``.
   * - LR-12
     - The spec benches took 60 core-minutes against 38, 28 of them in the
       equal-droop search with its 11 counts a corner (the run before of
       ``doc/ci-times.md``).
     - medium
     - The refdroop bench first simulates the pair (M - 1, M) that
       ``signoff/refdroop_sky130.json`` records for the corner from one full
       search on the extracted cells (``make refpair``). Where M - 1 fails
       and M holds it gives M, else it says that the record is stale and runs
       the bracket and bisection. A missing or garbled record falls back to
       the full search, never to the record's figure. The didt edges are
       10 ns apart from 2 ns on a 25 ps largest step, and the single-edge
       transients end 30 ns after their edge.
     - ``tests/test_refdroop.py``: ``test_recorded_pair_decides``,
       ``test_pair_that_does_not_straddle_falls_back`` (a pair below and one
       above the count), ``test_recorded_count_outside_the_bank_falls_back``,
       ``test_record_refused``, ``test_record_missing_or_not_json`` and
       ``test_bench_command_falls_back_to_the_full_search``. The measured
       times are in ``doc/ci-times.md``.
   * - LR-13
     - A fault that names spec:droop_pct would re-run the equal-droop search
       at every corner.
     - medium
     - The locked row reads ``refdroop.ref_decap_units``. ``droop`` is the
       clocked deck ``benches/droop.sp`` alone, and ``refdroop`` is the
       command ``benches/refdroop.py`` with clkout, refpad and decapunit as its
       cells.
     - ``signoff/clkout_sky130.toml``,
       ``tests/test_refdroop.py::test_droop_deck_prints_its_own_figure`` and
       ``test_bench_on_stand_ins``, which hold each bench to its own
       figures, and the rows droop_pct and ref_decap_units of ``signoff run
       signoff/clkout_sky130.toml``.
   * - LR-14
     - A smaller decap unit has less capacitance per µm², so making it the
       unit of the reference's count would inflate area_ratio's
       denominator with neither driver changed.
     - high
     - ``decapunit`` stays the 34 µm MIM square that refdroop counts and
       area_ratio names, and clkout's own decap is an array of a second
       cell, ``decaptile``, whose side the sizer chooses from 10, 14, 20, 26
       and 34 µm.
     - ``tests/test_netlist.py::test_decaptile_is_one_mim_of_its_side``
       (decapunit stays 34 µm whatever the tile),
       ``test_tile_side_off_the_list_refused`` and
       ``tests/test_layout_decap.py::test_tile_is_the_unit_generator_at_its_side``;
       ``benches/refdroop.sp`` instantiates decapunit alone.
   * - LR-15
     - Three more variables would take the search past its run bound, and
       a continuous Cf would bring scipy's polish step outside the
       generation count.
     - medium
     - Cf enters a segment count's search only for a ladder whose longest
       drawn resistor still passes the model screen, as an integral index
       of drawn values with zero first and no polish. Its MIMs share one
       netlist shape through joins, so a batch stays one run a bench. The
       tile side is chosen after the search. The stated bound of each
       segment count, (maxiter + 1) × popsize × variables, lowers maxiter
       where a Cf variable enters, and with the finalists' runs it must fit
       400.
     - ``tests/test_optimise.py``: ``test_cf_stays_zero_when_the_longest_resistor_exceeds_the_need``,
       ``test_cf_enters_when_the_longest_resistor_falls_short``,
       ``test_stated_bound_of_each_segment_count``,
       ``test_a_cf_variable_shortens_its_search``,
       ``test_stated_bound_past_the_kit_refused_before_any_run`` and the
       tile tests; ``tests/test_paramnet.py::test_searched_cf_batch_equals_plain_runs``.
   * - LR-17
     - A core-minute total does not bound the wall time of the serial steps:
       pytest alone before sign-off.
     - low
     - pytest runs on every core with pytest-xdist, each test file on one
       worker so that its module fixtures run once (``make test``), and the
       serial steps are recorded in wall minutes.
     - ``doc/ci-times.md``, from the ``.ci/run`` of the landing.

   * - LR-22
     - A load where the edge rows, not the DC rows, set the width (30 pF
       with the same rows) was refused, because each side's fingers were
       held to the DC least plus two, and a fixed predriver and room left
       the dI/dt rows no stagger at such a width.
     - high
     - Each side's least is the larger of the DC least and the edge least,
       found on the model's edge integration at ss with the shortest
       ladders and confirmed by a simulated edge run, which steps up on the
       model scaled to the run (at most two runs a segment count, counted
       in the stated bound). The room above an edge least is a quarter of
       it, up to the widest driver that the sizing check accepts, read from
       the same table. pdrv, ndrv, pen, yb and the pull devices follow the
       output widths by a stated taper (``doc/optimiser.md``, section 1.7).
       Where no accepted width meets the edge, delay and DC rows, the error
       names each with its best simulated figure. The 10 pF block is
       unchanged by it.
     - ``tests/test_widths.py`` (the 30 pF least on the model at or above
       the edge least, the least and its steps on fakes, the room, the
       taper by hand, the tapered batch against plain runs, the error
       naming each row with its best figure in both orders). The 30 pF and
       60 pF runs of ``doc/optimiser.md``, section 8: 30 pF is sized, and
       60 pF is refused on tplh_ns and rise_ns, a listed miss (PF-6).
   * - LR-23
     - A sizing with a 1e6 µm finger was netlisted without a word and its
       layout ran for minutes, and a sizing with 200 segments drew a 35 MB
       GDS.
     - medium
     - Every geometry key of a sizing has a range in its kit entry
       (``saaslewpadsizer/kits.py``, with the basis of each and the model
       file of the device bins), checked before ``netlist``, ``layout`` or
       ``size`` writes anything, with one line naming the key, the value
       and the range. Records such as the bank and the run counts are not
       held to them. The widest accepted sizings drew in at most 77 s, each
       timed once as ``python -m saaslewpadsizer layout SIZING --cell
       slewpad`` on the working tree that became commit f5c0e98 (worst: N = 8,
       160 fingers of 0.42 µm a side, 200 µm stages, 26.8 MB of GDS).
     - ``tests/test_ranges.py`` (every key just past and just inside each
       bound, the 1e6 µm finger and 200 segments through the command line,
       garbled and missing values, ``nokit``) and
       ``tests/test_widths.py::test_size_refuses_a_form_outside_its_ranges``.

2 Findings of the project
=========================

The findings below came up while the project was built. They are listed in
the following table in the same form.

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - PF-1
     - The locked row ``ref_decap_units`` read ``droop.ref_decap_units``,
       while the plan keeps the equal-droop search in its own bench
       (LR-9).
     - medium
     - The droop bench was a command that ran the clocked deck and the
       search. Replaced by LR-13, once the locked row read
       ``refdroop.ref_decap_units``.
     - As LR-13.
   * - PF-2
     - ngspice drops an element line that it cannot read with a warning and
       simulates without it. A clkout with such a line gave 497 MHz in the
       pdn bench, which would pass.
     - high
     - The project's runner treats the warning as an error. Sign-off's own
       runs do not, so the didt, droop, refdroop, dc and pdn decks are also
       run through the project's runner in their tests.
     - ``tests/test_ngspice.py::test_run_dropped_line``.
   * - PF-3
     - Eight decap units raise the droop of clkout at every corner (3.4 %
       at tt against 2.0 % without), because they move the die resonance
       from about 500 MHz to 255 MHz, nearer the edges' spectrum. Around four
       units the estimate reaches 11.5 % at ff.
     - medium
     - The hand sizing keeps eight units, which meet every row. The
       optimiser sets the count from the simulated droop at every corner.
     - ``doc/droop-estimate-sky130.md``.
   * - PF-4
     - slewpad's dI/dt peaks are 2 to 3 ps wide, so a 1 ps derivative
       step reads them about 1.5 times higher than the 5 ps step (ratio 0.099
       against 0.068 at tt on the schematic).
     - low
     - None. The specification's step is 5 ps, and the 1 ps ratio is still
       five times under the limit.
     - ``studies/prediction_check/report.md``.
   * - PF-5
     - The stacked MOS and MIM unit made the extracted bank too heavy: each
       unit held 21 transistors and, with "rc", 1,167 wiring resistors, and
       the first transient of a 511-unit bank with "c" extraction had not
       ended after 5 minutes on one core (the runs on commit 1f150de named in
       ``doc/decap-sky130.md``, section 1).
     - medium
     - The unit is one 34 µm × 34 µm cap_mim_m3_1, extracted with "c" as
       architecture section 6 allows for a unit without MOS. It gives about
       44 % less capacitance per µm² (``doc/decap-sky130.md``).
     - The ``drc``, ``lvs`` and ``pex`` checks of decapunit and clkout in
       ``signoff run signoff/clkout_sky130.toml``, and
       ``tests/test_netlist.py::test_committed_decapunit_is_mim_alone``.
   * - PF-6
     - With a 60 pF load the tplh_ns row cannot be met with its 1.30 band:
       at the shortest ladder resistor (0.55 µm of res_high_po_0p35) the
       ladder's RC grows with the segment width, so tplh_ns grows again on
       wide drivers (5.56 ns at best on the model at ss, N = 2, 60 fingers,
       ``studies/wide_driver/report.md``), and the best simulated candidate
       gave 5.16 ns at ss against 4.62 ns.
     - medium
     - None in this sizer. ``size`` refuses the case and names tplh_ns and
       rise_ns with their best figures. A ladder of lower resistance (a
       wider poly resistor) would be needed, which the layout does not
       draw. The case stays in as a listed miss.
     - ``tests/test_widths.py::test_model_meets_the_edge_rows_at_60_pf``
       (strict expected failure), ``tests/test_wide_driver.py`` and the
       60 pF run of ``doc/optimiser.md``, section 8.
   * - PF-7
     - A one-finger sg13_hv card wider than 10 µm (a 20 µm pdrv stage, the
       100 µm device of the model screen) lies outside the width range of
       ``sg13g2_moshv_parm.lib`` (0.30 to 10 µm a finger), and a batched deck
       that kept ng fixed while the width moved would leave it again.
     - medium
     - Every SG13G2 card states w as the total width and ng as its fingers:
       the output segments have ng equal to their fingers, every other device
       ng = ⌈W / 10 µm⌉. In a batched deck ng is an expression of the same
       parameter as w, so one netlist text still holds every candidate.
     - ``tests/test_sg13g2.py::test_one_finger_cards_split_at_ten_um``,
       ``test_ng_and_width_follow_one_parameter`` and
       ``test_batch_equals_plain_runs`` (batch and plain runs equal within
       10⁻⁶ on SG13G2).
   * - PF-8
     - The kit's PCells correct a bad value without a word: an nmosHV finger
       under 0.30 µm is drawn at 0.30 µm, an rppd under 0.5 µm at 0.5 µm, and
       a cap_cmim of 1 µm draws nothing. The optimiser's SG13G2 area, taken
       from the PCells' footprints, would then hold a device that the netlist
       does not have.
     - medium
     - ``saaslewpadsizer/layout/footprint.py`` compares each drawn device with
       its card (within one 5 nm step) and fails where they differ. The sizing
       check refuses such values before any PCell is evaluated.
     - ``tests/test_footprint.py::test_clamped_pcell_fails`` and
       ``tests/test_sg13g2.py::test_just_past_the_least_or_most_is_refused``.
   * - PF-9
     - The equal-droop bench knew one kit: its decks carry the bank size of
       the SKY130 sizing, and SG13G2 has no recorded pair before its cells are
       extracted.
     - medium
     - Each kit has its own pair of decks from its own sizing
       (``benches/make_refdroop.py --kit``), the bench takes ``--kit`` from the
       configuration, and without ``--record`` it says so and runs the full
       bracket and bisection.
     - ``tests/test_refdroop.py::test_sg13g2_bench_on_stand_ins_without_record``,
       ``test_bench_without_record_runs_the_full_search`` and the refdroop
       bench of ``signoff run signoff/clkout_sg13g2.toml``.
   * - PF-10
     - On SG13G2 the crossings ss_bcs (ss, 3.0 V, 125 °C, bcs passives),
       ss_highv_cold_bcs (ss, 3.6 V, -40 °C, bcs) and ss_lowv_cold_bcs (ss,
       3.0 V, -40 °C, bcs) set didt_ratio (0.1160 against 0.1015 at ss on
       the first block) and didt_vss_ratio (0.1692 and, on the re-sized
       block, 0.1579 against 0.1461), and were not corners of the
       configuration.
     - medium
     - All three are ``[[corner]]`` tables of ``signoff/clkout_sg13g2.toml``,
       the search starts dI/dt candidates at ss_bcs and ss_lowv_cold_bcs,
       and the block was sized again with all eight corners.
     - ``studies/crossings/report.md``, sections 5.4 and 5.7, and
       ``tests/test_ngspice.py::test_header_is_signoffs_at_the_configured_crossings``.
   * - PF-11
     - On the current SKY130 netlists the crossing ss_low binds didt_ratio
       (0.0833 against 0.0703 at ss) and didt_vss_ratio (0.1598 against
       0.1549 at ff), and ff_high binds resonance_mhz (413.6 against
       418.4 MHz at ff), but neither is a corner of
       ``signoff/clkout_sky130.toml``. The figures of section 2 to 4 of the
       crossings report predate the decaptile change (commit 19da43d).
     - medium
     - Not mended in this change: both figures are far inside their limits,
       and two more extracted corners would add about 40 % to SKY130's spec
       benches and need their own recorded equal-droop pairs. It stays open
       for the SKY130 budget work.
     - ``studies/crossings/report.md``, section 6 (schematic figures only).
   * - PF-12
     - The equation model's dI/dt is off by more than the 0.30 bound of the
       SG13G2 prediction check: vdd_didt at tt reads 33 % high, and with an
       eighth of either ladder resistor the ratio reads 41 to 46 % low. The
       fault prediction of gate_resistor_bypassed (0.486 at every corner) rests
       on that part of the model.
     - medium
     - None yet. Edges and delays hold within 14 %. The dI/dt rows are judged
       on simulation in the search and in sign-off, and the model only screens
       edges. The gate_resistor_bypassed prediction stays a predicted miss in
       ``signoff/pending`` until the fault is built and measured.
     - ``tests/test_prediction_check.py::test_coverage_of_the_sg13g2_run``
       (the eight misses listed) and ``studies/prediction_check/report.md``,
       section 8.
   * - PF-13
     - One schematic didt run of SG13G2 takes 1.9 times as long as SKY130's
       (1.41 s against 0.75 s at tt), so SG13G2's extracted spec benches are
       projected at about 69 core-minutes against the 38 of the budget.
     - medium
     - None before the layouts exist. The projection is recorded and is to be
       checked with one timed extracted didt run before the SG13G2 budget line
       is set.
     - ``doc/ci-times.md``, section 3.
   * - PF-14
     - The guard bands of the SG13G2 search rest on SKY130's extracted to
       schematic ratios, because no SG13G2 cell is extracted yet.
     - low
     - Stated in the sizing's ``guard_band_basis`` and in
       ``doc/optimiser.md``, section 9. The SG13G2 spec rows stay open in
       ``signoff/pending`` until they are measured on extracted cells.
     - ``signoff run signoff/clkout_sg13g2.toml`` (every row met on the
       schematic, open on the extracted block).
   * - PF-15
     - Three SG13G2 crossing runs (dc at slow_cold and ff_wcs, pdn at
       fast_hot) print an OSDI warning that the voltage from a ladder rppd's
       body to its bulk is greater than vmax. ``res_rppd`` of the kit's
       ``resistors_mod.lib`` sets no vmax, so the r3_cmc default applies.
     - low
     - None yet. The warning is not an ngspice error and voids no run, and
       its cause was not looked into. It stays open for the SG13G2 layout
       work, where the ladder's bulk is drawn.
     - ``studies/crossings/report.md``, section 5.2.
   * - PF-16
     - The README gave no level for IN. clkout has no level shifter, so a
       1.8 V clock leaves its input stage partly on.
     - low
     - The README's first section gives IN's level.
     - ``benches/edge.sp`` drives IN from 0 to vdd.
