======================
Design review findings
======================

1 Findings and their cover
==========================

The plan's review findings (DR-1 to DR-13, LR-1 to LR-11) and the cases of the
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
       25 pF load without refusing it. The optimiser that takes the count
       from the droop row is not built yet (``unbuilt:optimiser:least_area``).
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
       sign-off's own run decks (``tests/fixtures/signoff_header_*``). The
       comparison of one candidate's figures with ``signoff sim
       --schematic`` is in ``studies/prediction_check``.
   * - DR-6
     - The worst dI/dt corner (ss transistors, low passives) lies only in the
       crossings.
     - high
     - The sizer uses the crossings from the start, and a binding crossing
       becomes a ``[[corner]]`` of the project's configuration.
     - Not built yet: ``unbuilt:study:crossings`` and
       ``unbuilt:optimiser:least_area``.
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
       corners. The optimiser's penalty and re-run are not built yet
       (``unbuilt:optimiser:least_area``).
   * - DR-8
     - A planted fault trips another row than the one it is meant for.
     - medium
     - ``sizing.json`` names each fault's element with its reason, the model
       predicts each faulted figure, and a predicted miss is listed at once.
     - Not built yet: the ``unbuilt:fault:sky130_*`` rows.
   * - DR-9
     - The equal-droop bisection returns its upper bound when the bracket does
       not hold, and ``ref_decap_units`` accepts it.
     - high
     - The bench checks its bracket and prints no figure when it fails.
     - Not built yet: ``clkout_sky130:spec:ref_decap_units``.
   * - DR-10
     - With 0.5 pF units the equal-droop search costs 35 to 60 core-minutes a
       kit.
     - medium
     - Units of 2 to 5 pF and a binary-weighted bank stepped by alterparam.
     - Not built yet: ``clkout_sky130:spec:ref_decap_units``.
   * - DR-11
     - CI cannot end within 60 minutes on 2 cores.
     - medium
     - Budgets in core-minutes, the edge bench on a 20 ps largest step, and
       the measured times recorded at each landing.
     - ``doc/ci-times.md``, from the landing's ``.ci/run``.
   * - DR-12
     - Differential evolution over 21 variables needs about 4,700 runs.
     - medium
     - At most two grading parameters, model screening, per-N searches and at
       most 400 runs a kit.
     - Not built yet: ``unbuilt:optimiser:least_area``.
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
     - ``tests/test_netlist.py::test_ladder_starts_with_a_resistor`` for the
       ladder. The didt bench with its VSS probes is not built yet, so both
       rows stand in ``signoff/pending``.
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
     - Not built yet: ``unbuilt:model:equation_model`` and
       ``unbuilt:optimiser:least_area``.
   * - LR-4
     - ngspice can drop m= on a subcircuit, so a decap array of one instance
       with m = M counts one unit.
     - high
     - Arrays of the project's own cells are repeated instances, and m= stands
       only on kit devices.
     - ``tests/test_netlist.py::test_multipliers_only_on_kit_devices``. The
       decap bank is not built yet.
   * - LR-5
     - A 64-unit bank cannot reach refpad's need of about 400 pF, so the
       bracket fails and ``area_ratio`` has no value.
     - high
     - A binary-weighted bank sized by the charge rule on refpad's edge
       charge, rounded up to a power of two.
     - Not built yet: ``clkout_sky130:spec:ref_decap_units``.
   * - LR-6
     - The charge rule predicts droop for decap_removed that the package
       network does not show.
     - medium
     - A droop estimate on the package network driven by the simulated port
       currents decides each droop fault.
     - Not built yet: ``unbuilt:model:equation_model`` and
       ``unbuilt:fault:sky130_decap_removed``.
   * - LR-7
     - Package ringing makes the clocked droop non-monotonic in M, so the
       bisection misses the least M by up to 15 units.
     - high
     - refdroop measures settled single edges, checks that M - 1 fails and M
       holds, and prints no figure otherwise.
     - Not built yet: ``clkout_sky130:spec:ref_decap_units``.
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
       shorter n chain exceeds it in the same file.
   * - LR-9
     - The equal-droop search overruns the bench and fault budgets.
     - medium
     - refdroop is its own bench, never run by a fault, bounded by two runs
       plus one a bank bit a corner, with its own budget line.
     - Not built yet: ``clkout_sky130:spec:ref_decap_units``.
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
     - Not built yet: ``unbuilt:optimiser:least_area``.
