Design review table
===================

Each finding of the design review of the architecture has a test or a run in the project, or stands in
``signoff/pending`` until the part it concerns is built. Tests are pytest node names under ``tests/``.
Severity is *high* where a wrong figure could be published or a gate could not fail, *medium* where a run
fails or leaves its budget, and *low* where only a report is affected.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 28 35

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R1
     - The trimmed models lack special_nfet_01v8, so every dfrtp_4 deck stops on an unknown subcircuit.
     - medium
     - The device list is read from the extracted netlists, and the legacy model and its mismatch file go
       into both trimmed files.
     - ``test_models.py::test_trimmed_matches_full_library`` runs dfrtp_4 clock-to-Q on the RC netlist with the
       trimmed and the full library at tt and ss, nominal and at one seed;
       ``test_models.py::test_device_names_come_from_netlists``.
   * - R2
     - The CI sample cannot finish in 60 minutes on 2 cores.
     - medium
     - A fixed CI sample in ``runs/ci.toml`` judged by ``signoff/oglit.toml``; the whole library by
       ``signoff/library.toml`` with ``make library``.
     - ``make bench`` counts the CI sample's decks and core-seconds; ``.ci/run`` prints the time of each
       stage and its wall time.
   * - R3
     - Side states multiply the work (mux4_1 would have 64 arcs).
     - medium
     - One arc per smallest sensitising cube, don't-care inputs screened at the grid's four corners.
     - ``test_logic.py`` expects 12 cubes for mux4_1 and 9 for o311ai_2;
       ``test_characterise.py::test_default_tables_take_the_slowest_cube_at_each_point``; signoff ``arcs``
       judges each ``when`` delay as the slowest state it allows.
   * - R4
     - A fixed step and a grid-sized window fail at low supply.
     - medium
     - Window from a nominal run at the largest slew and load times 3, step the window over 2,000, at most
       three doublings; each point gets its own window.
     - ``test_pool.py`` halves the step at one point of each CI corner (under 0.2%) and starts a window
       too short that finishes after one doubling.
   * - R5
     - The slew axis stops short of real output slews.
     - high
     - Points are added above the top of the axis at its top ratio.
     - ``test_characterise.py::test_added_slews_cover_every_output_slew`` at ``tt_025C_0v90``. The path
       half waits for the paths (``paths:sta``).
   * - R6
     - LVF replicas break memory and time.
     - medium
     - One instance and one seed per deck. Not built yet.
     - ``arc:lvf`` in the pending list.
   * - R7
     - A dropped cell or arc silences a whole corner.
     - high
     - The internal library keeps every figure and marks each miss; a cell that cannot be characterised
       is named in the header while the rest of the corner is written.
     - ``test_liberty.py::test_published_drops_missed_cell_and_arc``,
       ``test_liberty.py::test_absent_cell_is_listed_in_the_header``,
       ``test_run.py::test_broken_flop_is_listed_and_the_inverter_written``; for the path half,
       ``test_sta.py`` removes clkinv_8's A->Y arc from a copy of a library and expects the case to be
       not timed, naming the arc, and ``test_path_gate.py::test_path_not_timed_fails_the_gate``.
   * - R8
     - The slack comparison cannot fail.
     - high
     - SPICE slack is found by bisection on the capture flop's clock in trial decks of the path's own
       cells and wires, and each slack error is divided by the SPICE path delay, so a long slack cannot
       hide it. A search whose bracket does not hold, or that runs past its count limit, fails loudly.
     - ``test_slack.py`` (pass criterion on both sides of each limit, brackets that do not hold, the
       count limit), ``test_compare.py`` (bound just inside and past, worst and least in both orders),
       ``test_path_gate.py::test_slack_just_inside_and_past_the_bound``,
       ``test_path_gate.py::test_search_that_cannot_finish_fails_the_gate``.
   * - R9
     - Monte Carlo tails overrun the window and extreme quantiles are only extremes.
     - high
     - Not built yet.
     - ``montecarlo:samples`` in the pending list.
   * - R10
     - The shared-draw statistics test fails on a correct design.
     - medium
     - Not built yet.
     - ``fault:fresh_mismatch_draw`` in the pending list.
   * - R11
     - Root-sum-square ignores slew coupling.
     - high
     - Not built yet.
     - ``montecarlo:estimate`` in the pending list.
   * - R12
     - The per-stage estimate is judged on its own fitting data.
     - high
     - Not built yet.
     - ``estimate:per-stage`` in the pending list.
   * - R13
     - The internal signoff run stops CI before the publish step.
     - high
     - The twin is a measurement: make hands its exit status to ``oglit publish``, which stops on exit 2,
       a missing or garbled report, inputs that are not the libraries just written, or ``arcs`` or
       ``reference`` not run.
     - ``test_publish.py``: ``test_failed_median_leaves_corner_out`` (exit 1 goes on),
       ``test_twin_exited_2``, ``test_no_report``, ``test_garbled_report``, ``test_stale_report``,
       ``test_report_of_other_libraries``, ``test_deciding_check_not_run``.
   * - R14
     - A fresh verdict cannot reach the fixed configuration and samples.
     - high
     - ``oglit unmet --published`` compares the published corners with the configuration's ``lib`` lines
       and its samples, and fails naming the edit.
     - ``test_configs.py::test_one_corner_more_is_published``,
       ``test_configs.py::test_one_corner_less_is_published``.
   * - R15
     - Leaving a cell out changes the published corner's median.
     - high
     - The reference check runs again on the candidate library where a cell was left out.
     - ``test_publish.py::test_left_out_cell_fails_the_median``; a real rerun on the CI sample of the
       unreduced RC netlists (written at commit 064e6ef) with one o311ai_2 arc marked failed published
       ``tt_025C_1v80`` with clkinv_8 alone (median 1.56%).
   * - R16
     - Outside CI the publish step has no report to decide from.
     - high
     - Every configuration that judges published libraries has an internal twin, and ``oglit twins``
       writes the pair; a run with no twin publishes nothing and says so.
     - ``test_publish.py::test_run_without_twin_says_nothing_was_published``,
       ``test_publish.py::test_run_without_twin_publishes_nothing``; ``make run`` on
       ``runs/default.toml`` publishes through ``signoff/library-internal.toml`` (a fresh clone at commit
       f091976 published eight of the nine supplies and left out ``tt_025C_1v80`` for its kit median).
   * - R17
     - The budgets still stand on C-only timings.
     - medium
     - The CI sample is sized from ``make bench`` on the RC netlists; the extraction study records
       transient time.
     - ``make bench`` on the RC netlists; ``.ci/run`` under ``taskset -c 0,1``; ``doc/extraction.md``.

Second review
-------------

A second reading of the plan found five cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - case
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - 1
     - The timed-path gate could not fail, because a corner that misses is removed from what it judges.
     - high
     - Not built yet. Timed paths are judged on the internal library before anything is left out, and a
       timed-path miss is never a pending row.
     - ``paths:timed`` in the pending list.
   * - 2
     - No check would catch a flop constraint wrong by a factor of 2.
     - high
     - One table point of each constraint kind and edge, at tt_025C_1v80 and tt_025C_0v90, is compared
       with a direct time sweep of the flop on a deck of its own, within a third of the constraint or one
       bisection step, whichever is larger. Signoff also simulates each constraint at one grid point,
       where the cell must work, and 30% short of it, where it must be disturbed.
     - ``test_flop_sweep.py`` (the ``sweep`` stage of ``make test``, after the CI sample) and signoff
       ``arcs`` in ``signoff/oglit.toml``.
   * - 3
     - With at most 200 samples a perfect sigma estimate is usually undecided.
     - medium
     - Not built yet. The sample count is fixed per corner so that the bootstrap interval's half-width
       of sigma is about 5%.
     - ``montecarlo:samples`` in the pending list.
   * - 4
     - Sigma characterisation alone takes the CI sample past 60 minutes.
     - medium
     - Not built yet. In CI, sigma is characterised only at 0.90 V and only for the arcs of the path case.
     - ``arc:lvf`` in the pending list.
   * - 5
     - Failed arcs, untimed paths and sigma misses never reach the release-blocking list.
     - high
     - Every row of ``build/report/unmet.csv`` carries a pending-list key.
     - ``test_cli.py::test_unmet_row_missing_from_pending_list_fails``; ``make test`` runs ``oglit unmet``.

Third review
------------

The third reading followed the move that leaves the diffusion resistance of each device to its model.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R18
     - The sigma tables' own sampling noise decides the sigma comparison.
     - high
     - Not built yet. Stage-sigma samples are to be resampled in the path bootstrap, the count at the
       points that paths read raised until the estimate's half-width is 5%, and a second estimate sampled
       at the path's own slews and loads reported beside it.
     - ``arc:lvf`` and ``montecarlo:estimate`` in the pending list.
   * - R19
     - The CI budget does not close once the path case joins it.
     - medium
     - The CI path case (arrivals at two corners) joined CI with its cost measured: ``make bench`` times
       the path decks of the fresh CI sample against a bare transient of the same deck. The loads of one
       row of table points run in one ngspice process. ngspice's own step control is not used, because a
       halved step moved figures by 0.49% to 31.5% at the worst points of each CI corner. The step is
       bounded by the faster output edge and the input ramp instead, which holds the 0.2% step-halving
       limit but takes more timepoints than the window alone. In ``make bench`` at commit f124e49 against
       a1bfec3 the CI sample ran 0.58 times as many decks in 1.18 times the ngspice core-seconds, so the
       deck cost was not cut. mux4_1 and fa_2 stay outside the CI sample for time.
     - ``make bench`` (section Before and after of ``build/report/bench.md``); ``tests/test_windows.py``;
       ``.ci/run`` under ``taskset -c 0,1`` prints its wall time; the four ``present`` rows of mux4_1 and
       fa_2 in the pending list.
   * - R20
     - A path that cannot be timed at a CI corner, or a sum of stage sigmas in place of a root-sum-square,
       never fails CI.
     - high
     - A path that cannot be timed at a CI corner fails ``make test`` like a miss (``oglit paths --gate`` in
       ``make ci-sample``), and so does a pending row that names a gated case and corner. The propagation
       is not built yet.
     - ``test_path_gate.py::test_path_not_timed_fails_the_gate``,
       ``test_path_gate.py::test_pending_row_of_a_gated_path_fails``,
       ``test_path_gate.py::test_search_that_cannot_finish_fails_the_gate``; ``montecarlo:estimate`` in the
       pending list.
   * - R21
     - A network chosen for tt can push ss further from the kit.
     - high
     - The diffusion under each device's terminals is left to the device model, and the network is chosen
       by a hand calculation of the output devices' terminal resistances from the layout, never by the kit.
       The kit medians at tt_025C_1v80 and ss_n40C_1v28 were measured on the CI sample before the new
       netlists were adopted, and the ss corner stays out of the published library with its figure.
     - ``test_terminals.py::test_output_terminals_match_the_hand_calculation`` (mux4_1, dlygate4sd3_1 and a
       clkinv_8 finger within 30%), ``test_terminals.py::test_diffusion_in_the_network_misses_the_hand_calculation``,
       ``test_terminals.py::test_extraction_tech_gives_diffusion_no_junction``; ``make rc-study``
       (``doc/extraction.md``); ``oglit:liberty:ss_n40C_1v28/present`` in the pending list.
   * - R22
     - The second checks on paths pass a swapped edge.
     - high
     - Path arrival is compared with an independent deck written by test code (its own parser, deck and
       crossings of the same netlists) within 2% of the path delay at tt_025C_0v90 for both edges, on the
       CI case ``tests/cases/paths/ci_path.path``, whose rise and fall arrivals differ by more than 4%.
       The ramp chain is reported beside it as a figure. The setup and hold slack of each edge of the CI case at
       tt_025C_0v90 are found again by a direct time sweep of the capture flop's clock in a deck of the
       test code, within one bisection step or 2% of the path delay.
     - ``test_path_check.py`` and ``test_slack_sweep.py`` (marked ``after_run``, run in the ``sweep``
       stage).

Fourth review
-------------

The fourth reading followed the repair that counts each contact and each coupling capacitance once, and
the plans for CI's room, the sigma tables and the sigma gate.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R23
     - Sigma tables that missed, or were never compared, are published, because publish ran before the
       paths, Monte Carlo and the comparison, and a corner where no path is timed has no comparison.
     - high
     - Not built yet. Publish runs last and reads the comparison verdicts, and a corner's sigma tables
       are left out, its NLDM tables kept, when its comparison missed, was undecided or did not run.
     - A publish test per verdict (missed, undecided and not run leave the sigma tables out, met keeps
       them), with the sigma tables; ``arc:lvf`` and ``montecarlo:estimate`` in the pending list.
   * - R24
     - The step rule's cost was never measured on path sample decks, whose clock ramp at 0.70 V bounds the
       step far below the window over 2,000.
     - medium
     - Not built yet. A path sample deck and a nine-point sigma deck are measured by ``make bench`` under
       the step rule before their counts join CI.
     - ``make bench`` ratios of both decks, in the closing note of the issue that adds them to CI;
       ``montecarlo:samples`` and ``arc:lvf`` in the pending list.
   * - R25
     - Extra sigma samples drawn in nine-point decks cost nine points each, and take the CI arcs' sigma
       tables past CI's room.
     - medium
     - Not built yet. Tables use nine-point decks at the run file's count, and the samples beyond it are
       drawn in decks that hold only the path's points, for the direct estimate.
     - ``make bench`` core-seconds of both kinds of deck at the CI corner; ``arc:lvf`` in the pending list.
   * - R26
     - The CI sigma gate picks its sample count by its own verdict, which is optional stopping.
     - high
     - Not built yet. The gate judges the direct estimate, its counts are fixed in the run file from a 10%
       half-width measured on seeds the gate never uses, and undecided fails CI.
     - A test that the gate's seeds and the bench's seeds do not overlap, and the bench's half-width
       beside the counts; ``montecarlo:estimate`` in the pending list.
   * - R27
     - The CI room rule lets a gate stay out of CI for time.
     - high
     - Only a part that adds coverage beyond the fixed gated set may stay out for time: today mux4_1 and
       fa_2. The gated set (kit median at tt_025C_1v80, arcs, timed paths with their arrivals and slacks
       at both CI corners, the faults) stays in CI, and the shared-draw test and the sigma comparison join
       it when built.
     - ``.ci/run`` under ``taskset -c 0,1`` with the gated set whole, its wall time in the closing note;
       the four ``present`` rows of mux4_1 and fa_2 in the pending list.
   * - R28
     - Pin capacitance was the charge over the whole swing, so each pin carried Miller and inner-stage
       charge that flows after its input has reached the rail and after a driver's 50% point; and any
       single capacitance depends on the ramp it is measured with.
     - medium
     - The charge is taken only while the input ramp moves, each edge on its own, with one ramp (the
       corner's smallest index slew) and one output load (5 fF) for every pin; ``capacitance`` is the
       mean of rise and fall. A slow driver still sees more charge than is written, which stands as a
       listed miss.
     - ``test_pin_load.py::test_clkinv_8_a_loads_a_clkinv_8_driver_as_its_written_capacitance`` (a
       clkinv_8 driver in a deck of the test code, on the CI sample's library);
       ``test_characterise.py::test_capacitance_deck_matches_series_charging`` at the written ramp, and
       at 138 ps as a strict xfail; ``capacitance:series-charging`` in the pending list.
   * - R29
     - Interior probes covered only grid edges; clkinv_8 slew tables missed direct runs by 6.2% inside
       cells.
     - high
     - Every cell centre is probed, then a missed centre's sides; the bending axis gains the midpoint.
     - ``test_between_points.py``; centre cases in ``test_characterise.py``.
