Design review
=============

Before design work the plan was read by reviewers who had only the requirements and the plan, each
working concrete cases through it, and a second reading of the plan and the specification added three
cases. Each row gives the failing case,
its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is
not built yet says so, and that part stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - CI extracted only buf_8 and nand3b_1, but the netlist path names every listed cell, so
       ``signoff run`` found no netlist for xnor2_1.
     - high
     - CI extracts every listed cell with Magic before ``signoff run``.
     - ``.ci/run`` step ``extract``; ``tests/test_extract.py::test_parallel_extraction``;
       the ``logic`` check of ``signoff run`` notes the configured netlist for all six cells.
   * - ``[[rebuilt]]`` compared a file with itself, so a stale committed table 3% off would pass.
     - medium
     - The CI sample is written to ``build/liberty/CORNER/``, with one ``[[rebuilt]]`` entry for each
       sample cell.
     - ``signoff/ipolate.toml``; the ``rebuilt`` check of ``signoff run``.
   * - The knee resistance measured the kit table's own offset (buf_8 A rise is about 10% off ngspice
       at R = 0), giving 0 ohm.
     - high
     - The knee is taken on ngspice alone, against the same total capacitance lumped at the pin, by
       log-R interpolation between non-zero sweep points.
     - ``make study`` (``reports/study.md``); ``tests/test_study.py``: a hand-worked knee, departures
       just past and just inside 5% and 2 ps, no knee in range, and the first quantity to depart in
       both orders.
   * - ``report_dcalc`` prints two digits, so xnor2_1 B falling at 6.96 fF (64.5 ps) reads 60 ps, and
       o21ai_4 A2 near 2.1 fF crosses zero.
     - high
     - Always ``-digits 6``, with a floor of 0.005 ps where the delay crosses zero.
     - ``make dcalc`` in CI (both points are fixed cases); ``tests/test_dcalc.py::test_kit_cases_agree_with_report_dcalc``
       and ``test_two_printed_digits_would_fail_the_xnor2_1_case``.
   * - A locked pending list could not take a cell that misses.
     - high
     - Only the limits file is locked. A test fails CI when a pending row holds an accuracy gate open.
     - ``tests/test_pending.py``; ``python3 -m ipolate.pending`` in ``.ci/run``.
   * - A timed path through a cell that misses could not run.
     - medium
     - The path is built only from cells in the written library, and refuses a library without them.
     - ``tests/test_path.py::test_library_without_path_cells_fails``, ``make path``.
   * - A negative delay (o21ai_4 A2 at 1.5 ns and 0.5 fF) was searched for after the input's crossing
       and dropped the cell.
     - medium
     - The output search opens at the start of the input ramp and negative delays are kept. On our
       C-only netlist this point gives +16.2 ps, so the ngspice case is a listed miss.
     - ``tests/test_measure.py::test_output_crossing_before_the_input_gives_a_negative_delay``;
       ``tests/test_characterise.py::test_o21ai_4_slow_a2_edge_gives_a_negative_delay`` (expected
       failure, ``tests:negative-delay-ngspice``).
   * - The 10/90 threshold fault changed ``measure.py`` but not the committed library, so it could not
       fail the arcs check.
     - medium
     - ``ipolate remeasure`` rebuilds the sample's Liberty from its raw files in the fault's copy.
     - ``[[fault]] slew_thresholds_10_90``, caught by the ``arcs`` check of ``signoff run``;
       ``tests/test_cli.py::test_remeasure_rebuilds_the_cell``.
   * - CI overran 60 minutes on 2 cores at two corners because refinement points were not counted.
     - high
     - Grids start from the kit's breakpoints plus the last-interval midpoints, CI rebuilds buf_8 and
       nand3b_1 at tt only, and the budget counts the verification points.
     - ``.ci/run`` prints the time of each step. On two cores it took 193 s, the sample 110 s of that
       (run ``20261220-a43f23e-sample-1``, ``reports/ci_run.md``).
   * - A fixed 20 kohm top never made the sweep strongly resistive for xnor2_1 rising, which has 15 to
       21 kohm of its own.
     - medium
     - Each arc sweeps from a twentieth to twenty times its own driver resistance, from our own slew
       table with the slew derate taken back.
     - ``make study`` (xnor2_1 A falling to Y rising reaches 300 kohm from 15 kohm of its own);
       ``tests/test_sweep.py``: eleven resistances with the driver resistance in the middle, and the
       driver resistance from a hand-made table, with a derate of 0.5 too.
   * - One effective capacitance matched at the delay threshold gives a driver-pin slew 32% low on a
       0.1 pF, 1 kohm, 0.1 pF net driven through 1 kohm.
     - high
     - The driver model takes every figure from the whole net driven by a ramp and resistance fitted at
       Ceff, and Ceff serves only to fit the source (study note, Driver model).
     - ``tests/test_review_cases.py::test_case_1_ceff_at_the_delay_threshold_gives_a_short_slew``;
       ``tests/test_driver.py::test_case_1_model_slew_against_ngspice_of_the_linear_circuit`` (311.497
       against 311.499 ps). The study runs the model on every swept and routed net (study note,
       Findings).
   * - No gate sees the resistance in a written SPEF, so a 2 kohm resistor written as 2 ohm would pass
       every gate.
     - high
     - Every OpenSTA session compares the pi model that OpenSTA reduces from each SPEF with the net's own
       moments, and any line it does not know, a warning included, fails the run. Second-review case 2
       holds one pi net's wire delay and far-end slew from ngspice and OpenSTA to hand bounds, and
       ngspice's far end to its own driver pin passed through the pole.
     - ``tests/test_spef.py::test_opensta_reads_each_shape_without_a_warning`` and
       ``test_pi_net_read_back_by_opensta_is_two_kiloohms``,
       ``tests/test_sta.py::test_resistance_off_by_two_fails``; case 2 in ``make study-sample`` in CI,
       ``tests/test_study.py`` (a doubled and a halved pole fall outside the bounds), and the planted
       fault ``deck_resistance_in_kilohm``.
   * - Adding the Elmore delay to the driver-pin delay puts the far end of a 0.1 pF, 20 kohm, 0.1 pF
       net 33% late (2.07 ns against 1.56 ns).
     - high
     - The driver model solves the whole net driven by the fitted source, so the far end comes neither
       from the pi nor from the Elmore delay. Far-end delay and slew are to be gated at 5% or 2 ps on
       unseen nets.
     - ``tests/test_review_cases.py::test_case_3_elmore_far_end_is_a_third_late``;
       ``tests/test_driver.py::test_case_3_far_end_within_the_one_pole_bounds`` (1556.288 against
       1556.290 ps, within case 2's bounds). Far-end and every sink's delay and slew are judged on the
       random RC trees, class by class, by ``make trees`` and CI's ``make tree-gate``.
   * - Pin capacitance from charge over the whole run is equal on both edges by construction, so every
       falling input edge was loaded about 10% too heavily (buf_8 A 7.343 fF on both edges in run
       ``20261220-6796552-library-1``, where the ramp alone gives 6.672 fF falling in run
       ``20261220-923a6a6-library-1``).
     - high
     - Charge over the input ramp only, for each edge.
     - ``tests/test_pincap.py``: rise and fall of buf_8 A differ by more than 1%, an ideal 5 fF
       capacitor gives 5 fF on both edges, and ngspice's own ``meas`` over the same window agrees
       within 2% on each edge.
   * - No pin had ``max_transition`` and the kit's ``default_max_transition`` of 1.5 ns was copied, so
       OpenSTA flagged buf_8 X at 2.64 ns for a 2 ns input into 2 pF, inside our tables (library of
       run ``20261220-6796552-library-1``).
     - high
     - ``max_transition`` on every pin from our own tables, and the output limits of the row on
       receiving inputs below.
     - ``tests/test_limits.py``: an input slew or a load 0.2% past its limit is flagged.
   * - Delay and slew of one point were each taken from whichever side state was slowest for that
       quantity, so mux2i_2 A0 rising at 0.1225 ns into 7.35 fF would be written with 90.96 ps and
       67.84 ps, a pair of no real state (``test_mux2i_2_a0_slew_belongs_to_the_written_delay``).
     - medium
     - Both from the state whose delay is slowest at that point, recorded in the manifest.
     - ``tests/test_characterise.py::test_mux2i_2_a0_slew_belongs_to_the_written_delay`` and the
       unit tests of ``table_values`` in both state orders.
   * - The quick header reader took a ``cell (`` inside a comment as the end of the header, and the
       cell reader found a cell inside a comment.
     - low
     - Both readers skip comments, and the header reader skips strings too.
     - ``tests/test_liberty.py::test_cell_in_comment_or_string_does_not_end_the_header``,
       ``tests/test_liberty.py::test_cell_in_a_comment_is_not_read``.
   * - ``ipolate path`` ran Magic on a missing netlist instead of failing, so it could time a netlist
       that the sign-off never simulated.
     - low
     - It fails and names the missing file, before OpenSTA runs.
     - ``tests/test_path.py::test_missing_netlist_fails_without_extraction``.
   * - A failed ``ipolate characterise`` (cell ``nokit_1``) or ``ipolate path`` left an empty run folder.
     - low
     - A set-up that fails removes its folder and keeps the remembered sample run.
     - ``tests/test_cli.py::test_unknown_cell_leaves_no_run``,
       ``tests/test_path.py::test_main_fails_on_missing_library``.
   * - Three pending rows did not name their faults as the specification's.
     - low
     - Reworded as the specification's faults.
     - ``signoff/pending``.
   * - The CI sample ran at 36.3% parallel efficiency on 8 workers (code at 6b9a23a, 90.4 s), because
       15 batches waited on the slowest, and the step limit followed the input ramp where the output is
       far slower.
     - medium
     - Batches balanced by cost within each round (66.0% and 50.2 s, run
       ``20261220-4f0700a-sample-1``), and a step of a twentieth of the expected output slew, which
       moved no point by more than 0.063 of the arc bound.
     - ``make bench`` on the sample (``reports/ci_run.md``), ``ipolate compare`` on the two library
       runs, and the batch tests in ``tests/test_characterise.py``.
   * - A lumped SPEF with its capacitance on the output port's node gave OpenSTA no load at the driver,
       with no warning (xnor2_1 read ``total_output_net_capacitance = 0`` in a trial OpenSTA session
       before the writer was built, of which no run folder was kept), because the port's node was not
       joined to the driver pin.
     - high
     - The capacitance sits on the driver pin, joined to the port through 0 ohm, and every session checks
       OpenSTA's pi model against the net.
     - ``tests/test_spef.py::test_opensta_finds_the_output_net_fully_annotated``, ``make dcalc``.
   * - A run folder whose path held a space broke the request lines of the OpenSTA session.
     - low
     - Requests name their files relative to the run folder.
     - ``tests/test_sta.py::test_run_folder_with_a_space_works``.
   * - The pi model of a ladder of 1000 or more sections passed Python's recursion limit.
     - low
     - The moments are summed from the far end without recursion.
     - ``tests/test_nets.py::test_ladder_of_two_thousand_sections_gives_a_pi_model``.
   * - After ``dmp_ceff_elmore`` had timed a design, switching the same session to
       ``dmp_ceff_two_pole`` gave every wire a delay of zero (0.000 ns where a fresh session gave
       0.150 ns on a 30 kohm, 5 fF pi net).
     - medium
     - One OpenSTA session a library and calculator, with the calculator set before anything is timed.
     - ``tests/test_sta.py::test_study_session_matches_its_case`` for each calculator, whose two-pole
       case has non-zero wire delays.
   * - OpenSTA keeps the worst slew of every arc that reaches a pin, so on the kit's xnor2_1 (no
       ``when`` on its B groups) the driver-pin slew after B rising was 0.231 ns, B falling's, not the
       arc's own 0.093 ns, and the far end inherited it.
     - high
     - Side inputs are tied in the netlist and the timing edges of the other sense from the same pin
       are disabled.
     - ``tests/test_sta.py::test_elmore_case_pi_request_figures`` (0.093329 ns at the driver pin) and
       ``test_study_session_matches_its_case``.
   * - Under ``arnoldi``, ``report_dcalc`` prints the table value at the total capacitance, not the
       delay that the timing graph holds (0.175884 against 0.147567 ns on a 30 kohm pi net).
     - medium
     - The graph's figures from ``report_checks`` are used for every calculator. Under both dmp
       calculators ``report_dcalc`` must equal them at every point, and the arnoldi differences are
       counted in the report.
     - ``ipolate/study/sweep.py`` checks every point of every run; ``reports/study.md``.
   * - ``dmp_ceff_two_pole`` finds no path through a lumped net written with a 0 ohm resistor to the
       port, so it has no figure at R = 0.
     - low
     - Counted as points without a delay, by method and band, in the report and the histograms, never
       dropped.
     - ``tests/test_sta.py::test_two_pole_case_lumped_request_has_no_path``; ``reports/study.md``.
   * - Test inputs that the study's readers let through: a ``report_dcalc`` arc on another pin, a dmp
       arc without its driver waveform slew, ``nan`` as a committed sample figure, a NaN resistance in
       a knee, a garbled results file, and a repeated time sample in the filtered far end.
     - low
     - Each now fails with a clear message, or in the last case holds the far end.
     - ``tests/test_sta.py::test_study_arc_from_another_pin_fails`` and
       ``test_study_dmp_arc_without_driver_waveform_slew_fails``, ``tests/test_study.py::test_nan_in_the_sample_fails``,
       ``test_resistance_that_is_not_a_number_fails``, ``test_results_with_a_table_row_that_is_not_a_mapping_fail``
       and ``test_filtered_step_at_a_repeated_time_sample_leaves_the_far_end_in_place``.
   * - The routed gcd SPEF carries no pin capacitance (``PIN_CAP NONE``), so a routed net simulated as
       written misses its sinks (on net299, driven by buf_8, the sinks are 19.9 of 30.8 fF).
     - medium
     - Each sink's ``capacitance`` from the kit's Liberty is added at its node, coupling is grounded at
       the net's own node, and the far end is the sink with the largest Elmore delay.
     - ``tests/test_routed.py::test_sink_pin_capacitance_is_added_at_the_sinks`` and
       ``test_far_end_is_the_sink_of_largest_elmore_delay`` in both orders; ``make study``.
   * - Routed test inputs that the reader let through: a bidirectional port written back as an input,
       a unit scale or value that is not a number, and ``*D`` with no cell. A method without a figure at
       a routed net's last point also wiped the net's worst error.
     - low
     - Each fails with the file and line, the port keeps its direction, and a missing figure is skipped.
     - ``tests/test_routed.py::test_fixture_text_keeps_a_bidirectional_port``,
       ``test_a_unit_scale_that_is_not_a_number_is_refused``, ``test_a_pin_with_no_cell_after_d_is_refused``
       and ``test_a_missing_figure_leaves_the_other_points_error``.
   * - Each table had its own refined index, so the two groups of xnor2_1 B differed (8 by 8 against 9 by
       8). ABC's Liberty reader merges the groups of one related pin only where their indexes are equal
       and skipped the slow ``negative_unate`` group, timing the xnor2_1 output at 809.5 ps where
       OpenSTA gives 1.006 ns (the review's inverter netlist, not repeated here; library of run
       ``20261220-923a6a6-library-1``). mux2i_2 S had the same fault, and Yosys mapped with no message.
     - high
     - One index per output and related pin, shared by every group and table, every point simulated,
       groups in the kit's order. The writer refuses two indexes in one pin pair.
     - ``make abc`` in CI: ABC against OpenSTA through xnor2_1 A and B and mux2i_2 S, on our library and
       the kit's, within 1% (0.00% on ours, run ``20261220-51e0dca-abc-1``);
       ``tests/test_interop.py::test_unshared_index_fails_on_xnor2_1_b``, the old xnor2_1 file as a
       planted case that must fail;
       ``tests/test_characterise.py::test_the_exact_group_gains_the_breakpoints_of_the_curved_one``
       and ``tests/test_liberty.py::test_groups_of_one_pin_pair_on_two_indexes_fail``.
   * - ``max_capacitance`` was the kit's last load index, so the output ``max_transition`` reached
       1.864 ns on a2111o_1 where every input allows 1.5 ns (library of run
       ``20261220-923a6a6-library-1``), and the review's OpenSTA run, not repeated here, flagged the
       receiving input at 87% of ``max_capacitance``. buf_8 wrote ``default_max_transition : 5`` against
       1.5 in the other files.
     - medium
     - ``default_max_transition`` is the header's. An output's ``max_capacitance`` is the load at which
       its slowest transition table at the largest input slew reaches it, capped at the last load
       index (buf_8 X 1.131 pF, run ``20261220-7199925-library-1``), and the writer refuses an output
       limit over it or an input limit under it.
     - ``tests/test_limits.py``: a load 0.2% under ``max_capacitance`` at the largest input slew gives no
       violation and 0.2% over flags the receiving input, on every written cell, and ngspice gives
       buf_8 X 1.4999 ns at 5 ns into its 1.131 pF (``test_buf_8_slew_at_max_capacitance_against_ngspice``);
       ``tests/test_characterise.py`` limit cases (between two loads, in the last interval, never, both
       orders); the limits table of ``reports/characterisation_tt_025C_1v80.md``.
   * - Loading the corner's whole section of the combined models cost 8.26 CPU seconds a load, 57.3% of
       the CI sample's CPU on 8 workers (``make bench`` on run ``20261220-9499949-sample-1``).
     - medium
     - ``ipolate models`` writes a model file per corner with the section's parameters,
       ``models_global`` and ``models_fet`` only, and every deck includes it. A netlist with a device it
       does not define fails before any ngspice run.
     - ``tests/test_corner_models.py``: equal delay and slew with both includes at one point of each of the
       four locked corners; ``ipolate compare`` of the whole library with both includes
       (runs ``20261220-9499949-characterise-1`` and ``20261220-7199925-library-1``, 12,468 points, no
       move); ``make bench``.
   * - The study drove buf_8 with 2 and 4 pF (40% and 80% of its 5 pF index), beyond its written limit of
       1.131 pF.
     - low
     - Study loads are shares of the written ``max_capacitance``, and the driver resistance comes from
       the last load interval inside it.
     - ``tests/test_sweep.py`` limit cases with hand-made figures; ``make study`` (``reports/study.md``).
   * - With ngspice failing, ``make library CELLS=sky130_fd_sc_hd__buf_8`` deleted the committed buf_8
       Liberty file and rewrote the characterisation report with one failure row, and ``ipolate routed``
       rewrote the committed fixture before it found a net with two drivers.
     - high
     - A failure stops the run, moves its folder to ``build/failed/`` and changes nothing else. Each
       cell's Liberty is written in the run folder and moved in, with the report, the pending list and
       the ``[[rebuilt]]`` tables, in one final step once every cell has a verdict. ``routed`` checks
       every net before it writes, and writes by rename.
     - ``tests/test_safety_library.py::test_ngspice_failing_moves_nothing`` (library and sample, with a
       failing ``ngspice`` first on PATH in a copy of the project: every file under ``liberty/``,
       ``reports/``, ``signoff/`` and ``build/liberty/`` byte-identical, the remembered sample kept);
       the ``routed`` cases of ``tests/test_safety_study.py`` (fixture byte-identical).
   * - Tracebacks from ``explain`` (a pin the cell lacks, an unknown unit, a kit Liberty that OpenSTA
       rejects), ``compare`` (a manifest that parses but is wrong) and ``study --sample`` (a garbled
       committed figure, after the whole sweep). ``routed`` passed a resistor loop and dropped a net
       with no driver, ``dcalc`` on a cell with no tables compared nothing and passed, ``JOBS=0`` meant
       every core, early failures left empty run folders, and the installed ``ipolate`` could not find
       ``tcl/`` and ``decks/``.
     - medium
     - Every command refuses an error of the package, of a file or of an argument in one line on stderr
       with exit 2, and reads its inputs before it makes a run folder. A worker count under 1 is
       refused, a check that compared nothing fails, and ``routed`` refuses a loop, a net with no driver
       and a net with two drivers. Deck templates and Tcl ship in the package, and project files are
       read from the checkout, which every command runs in.
     - ``tests/test_safety_commands.py``, ``tests/test_safety_study.py`` and
       ``tests/test_safety_library.py``, each case in a copy of the project (exit 2, one line naming the
       input, no traceback, no run folder, ``git status`` clean);
       ``test_every_error_class_of_the_package_is_refused_in_one_line``; ``tests/test_install.py`` (the
       installed command in a virtual environment).
   * - Files moved in only after a passing run would leave a missed cell's committed file in the
       library, and a missed sample cell's ``[[rebuilt]]`` table would name a file that is never written.
     - high
     - A passing cell's file replaces the committed one. A missed cell's file is removed and its row
       ``ipolate:liberty:CELL/CORNER/present`` goes on ``signoff/pending`` with its measured error. A
       sample cell keeps its ``[[rebuilt]]`` table only while its committed file stands and its last
       sample passed. The characterisation report has a section for each cell, so a run of some cells
       keeps the others' sections.
     - ``tests/test_safety_library.py::test_a_missed_cell_loses_its_file_and_gains_its_row`` and
       ``test_a_missed_sample_cell_loses_its_rebuilt_table``, with the test patch
       ``tests/cases/force_miss_nand3b_1.patch`` in a copy; ``tests/test_publish.py`` and
       ``tests/test_report.py``.
   * - The effective capacitance cannot fall below the pi's near capacitance. buf_8 A rising (47.3 ps)
       into a ten-section ladder of 4 pF at 20 driver resistances (18.9 kohm) gives 75.3 ps at the driver
       pin in ngspice, where the near capacitance of 515.8 fF lumped gives 550.6 ps, and the study's
       ``dmp_ceff_elmore`` was +681% there.
     - high
     - Every figure of the driver model comes from the whole net driven by its fitted source, and the
       gate covers every pin the model claims. A current-source driver model is the planned way to pass.
       The ladder stays a test case (``tests:finding-24-shielded-ladder`` on ``signoff/pending``), and
       the gate on random RC trees judges every class that the model claims.
     - ``tests/test_driver.py::test_finding_24_driver_pin_of_a_shielded_ladder``, an expected failure:
       the model gives 216.3 ps against 75.44 ps from ngspice (+187%), with its effective capacitance of
       529.7 fF just above the near capacitance. The study's figures of the model are in run
       ``20261221-18c20a5-study-1``.
   * - The package's modules imported each other (``cli.py`` with ``corners.py`` and ``path.py``, the study
       with its report), and the CCS view in ``liberty/`` would need the characterisation's decks, which read
       and write Liberty, while the ABC check there times with OpenSTA.
     - medium
     - The package is laid out in wings by stage: the base (with Liberty reading, writing and merging and
       the settings in ``config.py``), ``characterise/``, ``timing/`` (with the ABC check), ``study/``,
       and ``cli.py`` on top. A module imports only from its own wing or those below it, and no two
       modules import each other, directly or through others.
     - ``tests/test_layout.py`` reads every module's imports, at the top and inside functions, and fails
       on an upward import or a circle, with planted cases of each under ``tests/cases/layout/``.
   * - A claimed class that missed the gate set could be withdrawn, so the gate could never fail, and claims
       pruned by the gate set pass it by construction. Classes carried no arc, so one weak arc would
       withdraw a class for every cell.
     - high
     - Claims are keyed by model, corner, arc and class (pin kind, quantity, band of farthest-sink R over
       R_drv), chosen on the development set alone and committed in ``signoff/claims.csv``. A claimed
       figure that misses the gate set fails ``make trees`` and CI. A class that missed is left out by
       name with its measured error, and the gate set then joins the development set and a new one is
       drawn with the next seed before the next run.
     - ``tests/test_claims.py`` (a claimed figure just inside and just past 5% and 2 ps, choice refusing
       gate figures and the gate refusing development ones, a gate that judges nothing, a claim of an arc
       the whole gate set lacks); six rounds of claims and gate sets, listed with their runs in
       ``doc/study.rst`` (Rounds of the claims); ``make tree-gate`` in CI.
   * - xnor2_1 Y allows 68.15 fF, so six of the smallest listed pins (nand3b_1 A_N, 1.39 fF) need 8.3 fF,
       above the 10% lower bound of a tree's capacitance.
     - low
     - The sink count and pins are drawn first, and the lower bound is their pin capacitance plus 5% of
       ``max_capacitance`` of wire. A draw with no room under 80% is recorded as rejected with the trees.
     - ``tests/test_trees.py`` (pins too large are rejected and recorded, pins that never fit fail after
       200 draws, the raised lower bound just inside and just past); every committed set drawn again from
       its seed.
