Design review
=============

Before any design work, three reviewers who had only the requirements and the plan tried to break it with
concrete cases. The table below is the project's own record of what they found, what changed and which test or
run covers each. Rows 1 to 13 are the review's findings and row 14 is the probe
that followed it. A part that is not built yet points at its row in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - Cp depends on where the body pins are wired. With VPB and VNB on the metered supplies, charge into
       capacitance whose far end is a supply cancels out of Idd - Iss (a22oi_1 A1 rising, Y falling into 5 fF:
       1.49 fF tied against 3.66 fF apart and 3.35 fF small-signal; buf_8 negative).
     - high
     - VPWR and VGND alone are metered; VPB, VNB and the substrate node (VNB in Magic's extraction) sit on
       sources of their own. The output-to-rail capacitance is reported beside Cp and never added into it. A Cp
       below minus its floor fails the point. Cp must not follow CL.
     - ``unceff check hookup`` (tied and separate hookups must differ); ``unceff check ac`` (Cp and Cin against
       an ``ac`` run on a22oi_1 A1 rising, Y falling); ``unceff check cp-load`` on every arc, with the planted
       fault ``tests/faults/cp_keeps_load.patch`` in ``signoff/unceff.toml``. The ``ac`` run on buf_8 waits for
       that cell (``own:cells:sky130_fd_sc_hd__buf_8``).
   * - 2
     - Yosys cannot map with the six named cells alone (``ABC failed with status``).
     - high
     - inv_1 and nand2_1 are characterised into every written library.
     - ``tests/map_check.sh`` maps ``tests/cases/map/small.v`` with each written library, and a copy without
       inv_1 must fail to map.
   * - 3
     - ebufn_2's disable never crosses 50 %, so every disable point fails.
     - high
     - Disable arcs get their own bench (spice/tristate.sp) with a 1 Mohm pull resistor to the opposite rail
       beside CL, delay from TE_B at the delay threshold to the output moving 10 % from its held rail, and
       scalar transitions. Enable arcs start with the output forced to the opposite rail and released.
     - ``unceff check disable``: finite disable delays in both states at the smallest and largest load, the same
       deck with the pull open must fail with ``no crossing``, and one point at the largest load within a factor
       of 1.5 of R C ln(1/0.9) on the whole net. Unit tests ``Tristate.HandDisableDelay``,
       ``Tristate.DisableFactorJustInsideAndOutside`` and ``Tristate.NoCrossingIsTheOnlyRefusalThatCounts``.
   * - 4
     - OpenSTA adds a three-state output's own pin capacitance to the load it looks up.
     - high
     - The load index is the total output net capacitance, and the simulated CL is the index less the output's
       own capacitance (``deckLoad`` in ``src/characterise/jobs.cpp`` is the one place that maps them).
     - ``unceff check dcalc``: OpenSTA's report_dcalc of ebufn_2, A to Z on both edges with ``set_load 0.0005``,
       against ngspice with CL 0.5 fF on Z, within 5 % or 2 ps; ``Tristate.DcalcBoundJustInsideAndOutside`` and
       the report parser tests. The sign-off's arcs check places the whole index on Z instead, so ebufn_2 is
       left out of the written libraries under a ``tool:`` row of ``signoff/pending``, and these checks stand in.
   * - 5
     - A path held at one side state disagrees with an arc that carries the slowest state (a22oi_1 A1 to Y).
     - high
     - One arc per side state with ``when`` and ``sdf_cond``, and the unconditional arc as the pointwise slowest.
     - ``signoff run`` judges every ``when`` arc and the unconditional arc against ngspice; unit tests of the
       slowest pick (``MeasureStep`` in ``tests/unit/test_measure.cpp``) and of the side states
       (``Function.A22oiSideStates``). The path stage waits for the paths (``own:paths:timed``).
   * - 6
     - Refinement inside CI breaks the 45-minute budget on 2 cores.
     - high
     - ``unceff refine`` runs in the main job only; its index is committed under ``grids/`` and CI characterises
       on it.
     - ``Grid.RefinementStopsAtTheCount`` and ``Grid.RefinementSplitsOnlyTheAskedAxis``; the CI wall time and
       core count in ``doc/results.md``.
   * - 7
     - The cost of a transient was taken from a22oi_1 alone; fa_1 and nand3_4 cost several times more.
     - high
     - A fixed count of steps per simulated window (2,000), and budgets per cell from measured cost.
     - Transient cost per cell and corner in ``doc/results.md``, fa_1 and nand3_4 included, from the completion
       records of the run that the page names.
   * - 8
     - Worker memory grows with every transient unless only the measured vectors are saved and the plots are
       destroyed.
     - high
     - ``save`` names the measured vectors once after the load, and ``destroy all`` follows every read.
     - ``engine_memory`` (``tests/engine/memory_test.cpp``): 1,000 transients in one session, failing above
       200 MB resident or 20 MB of growth.
   * - 9
     - The planted Cp fault would rerun characterisation inside ``signoff run``.
     - medium-high
     - Raw charges and crossing times go into points.csv; Cin and Cp come from the measure step with no
       simulator.
     - ``tests/faults/cp_load.sh`` recompiles and reruns ``unceff measure`` only; the time of ``signoff run`` in
       ``doc/results.md``.
   * - 10
     - The size-ratio study was not budgeted.
     - medium
     - The full sweep belongs to the main job and CI runs one arc of one cell. config/study.toml holds the count
       limit of a corner (``limits.transients``, 2,088: E4's 98 series at 3 slews and 7 loads, and 30 transients
       of E1 to E3), and ``planStudy`` refuses a larger plan before anything runs. CI runs E1 at 5 fF and E4 on
       buf_8 A to X at 500 ps (``[study]`` of config/ci_sample.toml).
     - ``StudySettings.FullStudyFitsItsCountLimit`` (the full plan at the limit passes and one more transient is
       refused, naming the count, corner and limit); ``unceff study`` prints each corner's count against the
       limit; the CI time of the study is in doc/results.md.
   * - 11
     - A three-state enable in a timed path starts from leakage and never crosses.
     - medium
     - A four-step stimulus (enabled with the data opposite, disabled, the data set, the timed enable), and a
       start-level assertion: at the timed edge the output must lie within 10 % of the opposite rail, or the run
       fails naming path, stage, corner, edge and slew.
     - ``RoutedStartLevel.RisingOutputMustStartBelowTenPercent`` and
       ``RoutedStartLevel.FallingOutputMustStartAboveNinetyPercent`` (just inside and just past 10 % on both output
       edges); ``RoutedStimulus.StepsAnEnableStageThroughFourSteps``; ``unceff nets`` on enable_high (Z rising) in
       CI and on enable_low (Z falling) in the main job, each printing the start level of every run.
   * - 12
     - Long path wires fall outside the weak cells' load axes.
     - medium
     - ``unceff nets`` estimates every stage from its driver's tables before anything is routed (the wire at
       0.09 fF/um times 1.25, the receiver's largest Cin, a three-state output's own capacitance) and refuses the
       set, naming path, corner, edge, slew, stage and bound, when a load lies above the top load index or an
       input slew outside the slew axis. After routing, each stage's load is taken again from the extracted net
       and must still lie at or below the top load index. Long wires hang behind buf_8 or nand3_4.
     - ``PathSet.LongWireOnA22oiIsRefusedAndAShorterOneAccepted`` (500 um on a22oi_1 at ss_n40C_1v28 refused, 0.99
       of the longest wire that fits accepted and 1.01 of it refused); ``PathSet.StageRefusalAtEachBound``;
       tests/nets_inputs.sh in CI (tests/cases/nets/long_a22oi.toml refused with nothing routed and every routed
       path kept); ``unceff nets --estimate`` in CI puts every stage of the six paths inside its tables at both
       corners.
   * - 13
     - A second corner reused the first corner's results, and ``nom_process`` cannot name the model section.
     - medium
     - Build paths hold the library and the corner; a job folder is reused only when its completion record holds
       the hash of deck, netlist, corner and points; the model section comes from the kit's entry in
       ``config/unceff.toml``.
     - ``unceff check corners`` (one job at two corners gives two results); ``Jobs.CutPointsFileIsNotComplete``
       (a points file cut mid-row is run again); ``Config.UnknownKitFailsNamingIt`` (the kit nokit).
   * - 14
     - The kit's tables at ss_n40C_1v28 disagree with the kit's own models in ngspice by 19 to 48 %.
     - high
     - ss_n40C_1v28 is marked ``unlike_kit`` in the locked limits and held to direct ngspice runs;
       tt_025C_1v80 carries the kit comparison.
     - The kit median at tt_025C_1v80 in ``signoff run``; the kit's error per arc class at ss_n40C_1v28 in
       ``doc/results.md``.

Findings of the review of the changed plan
------------------------------------------

A later reviewer worked cases through the plan's changed study, grid and net sections and found rows 15 to 19 of
that review. Rows 15, 17 and 18 are built with the size-ratio study, and rows 16 and 19 with the routed path nets.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 15
     - ``m=`` on a cell's X line scales only the cell's capacitors, because each sky130 transistor is a subcircuit
       with its own ``mult``: inv_1 drives 90.07 uA at m=1 and at m=4. With ``m2=`` every trend of E1 comes out
       reversed.
     - high
     - A size multiple is that many parallel X lines (``chainDeck`` in src/study/chain.cpp), and E4's drivers are
       the kit's inv_1, inv_2, inv_4 and inv_8, characterised into both libraries, so d1 is looked up inside each
       driver's own axes.
     - ``ChainDeck.CopiesAreXLines``; ``unceff check study-copies`` (four copies drive 4.00 times one within
       0.1 %: 360.265 uA against 90.0662 uA in the CI of commit 2c6f259, and a trial build patched to write ``m=4``
       gave a ratio of 1 and failed);
       ``unceff check study-cin-ratio`` (Cin2 into 5 copies over Cin2 into 1 at 500 ps and 5 fF in [4.5, 5.5]).
       The ratio misses at two of its four cases (5.608 at ss_n40C_1v28 falling, 5.665 at tt_025C_1v80 rising),
       listed as ``own:checks:study-cin-ratio`` on signoff/pending with its figures.
   * - 16
     - Magic's hierarchical extraction with ``extresist`` leaves nets between cells without resistance, so the pi
       model's R would be 0/0.
     - high
     - Nets are placed, routed and extracted by OpenROAD on the flow's sky130hd platform (tcl/route.tcl, OpenRCX
       with the platform's rules), and Magic stays the cell extractor. One RC network per net, read from that
       SPEF, feeds OpenSTA and the ngspice path deck.
     - tools/wire_check.py holds one routed net's R and C against the tech LEF's sheet resistance and capacitance
       per area and per edge of each segment, with the mcon cuts at setRC.tcl's 9.25 ohm, within a factor of
       1.414 either way: on the 99.36 um met1 fixture (tests/fixtures/nets/straight.spef) the SPEF gives
       145.34 ohm and 8.7003 fF against 108.59 ohm and 8.5510 fF, ratios 1.338 and 1.017, and a copy with R
       doubled fails (``test_wire_check``). CI runs it on the 150 um net of enable_high at both corners. OpenRCX's
       rules give met1 about 1.35 times the LEF's sheet resistance, which sets the R ratio of every net near 1.33.
       The pi model's finite R waits for ``own:nets:pi_ceff``.
   * - 17
     - ebufn_2 as stage 2 of E4 has none of the three-state bench's provisions, so 4 of its 6 series fail at every
       point (disable never crosses 10 %, enable starts from leakage). On the arc bench's load axis an index of
       0.5 fF less Z's own capacitance is CL = -1.93 fF, which ngspice runs without a warning (d2 672 ps).
     - medium
     - Three-state arcs in the study report d1 and Cin2 only and list d2 and Cp2 by name. ``deckLoad`` takes the
       output's own capacitance (own_capacitance_OUTPUT.txt in the cell's build folder) off the index. A deck whose
       CL is not a finite positive number is refused before it is simulated, naming cell, series and index point:
       every job is checked while the stage is planned, before any worker starts or any job folder changes, and
       ``ArcBench::simulate`` checks again for the bisection and the checks. A three-state output's base load axis
       starts at its own capacitance plus the first load (``loadAxisStart``), and its top-load bisection starts at
       its own capacitance.
     - The CL refusal: ``DeckLoad.IndexAtOwnCapacitanceIsRefused``, ``DeckLoad.IndexJustBelowOwnCapacitanceIsRefused``,
       ``DeckLoad.IndexJustAboveOwnCapacitancePasses``, ``DeckLoad.RefusalNamesCellArcAndPoint``,
       ``DeckLoad.NonFiniteLoadIsRefused``, ``DeckLoad.JobWithABadPointIsRefusedWhole``,
       ``DeckLoad.RefusedJobLeavesItsFolderAlone`` and ``DeckLoad.SimulateRefusesBeforeAnyTransient``. The axis
       start: ``DeckLoad.AxisStartsAboveOwnCapacitance``. The own capacitance file:
       ``DeckLoad.OwnCapacitanceFiles`` and ``DeckLoad.FloatingOutputNeedsOwnCapacitance``. Every deck load of
       ebufn_2 is positive: ``Tristate.EveryDeckLoadOfEbufnIsPositive``. The E4 part:
       ``unceff check study-tristate`` (inv_1 into ebufn_2's A and TE_B in one deck at 500 ps and the smallest E4
       load, a finite d1 and Cin2 in all six series, and the four TE_B series named as "d2 and Cp2 not measured by
       the chain"), with ``StudyTristate.EverySeriesFiniteAndTheThreeStateOnesNamed`` and
       ``StudyTristate.WrongMarksMissingAndFailedSeriesFail``. The full study lists every such E4 point in
       study/E4_not_measured.txt.
   * - 18
     - Stage 2 metered as a whole cell puts inner stages into Cp2: inv_1 into buf_8 at 500 ps gives Cp2 = 3.43 fF
       at 36.5 fF whole, 8.38 fF with the inner stage on quiet supplies.
     - medium
     - Stage 2 is the cell's metered copy, with only the stage that drives the measured output on the meters and,
       in a cell of two outputs, each output's stage on a pair of its own, so Cp2 follows the measured output.
     - ``unceff check study-cp2``: buf_8's Cp2 at its E4 load nearest 36.5 fF within a factor of 1.5 of the arc
       bench's Cp at the chain's middle slew, for each edge, driver and corner (CI of commit 2c6f259: 16 rows,
       worst 8.832 fF against 8.896 fF); ``StudyCp2.WithinAFactorOfOneAndAHalfEitherWay`` and the row tests.
   * - 19
     - At tt_025C_1v80 the slew axis ends at 1.5 ns, so a 2 ns path input slew lies outside every first stage's
       table.
     - medium
     - Path input slews are 50 ps, 500 ps and 1.2 ns at both corners.
     - ``PathSet.CommittedPathsCoverTheCellsAndArcClasses`` (the committed slews); ``unceff nets --estimate`` in CI
       (every stage of the six paths inside its tables at both corners, at every edge and slew); ``unceff nets``
       refuses the set when one is not.

Cases of the second review
--------------------------

Five more cases came from a second reading of the plan, with nothing simulated. Each was tried with the shortest
run that could show it, at ss_n40C_1v28.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - case
     - short run
     - outcome
   * - 1
     - Cp from whole-cell supply currents is wrong for a cell with more than one stage, because an inner stage
       that switches while the output moves draws from the same supplies.
     - Two ngspice batch decks of 2026-12-19 on buf_8's extracted netlist, A rising into 36.5 fF at 224 ps
       slew, Cp by charge with the whole netlist on the metered supplies against the same deck with the inner
       stage on quiet supplies: 4.51 fF against 7.16 fF.
     - Held, and fixed for cells with one output. ``src/characterise/stage.cpp`` puts every transistor outside
       the channel-connected stage of the output on quiet supplies in a copy of the netlist, which the benches
       simulate (the signed-off netlist is unchanged, and delays do not move). Covered by the ``Stage`` unit
       tests and by ``unceff check ac`` on buf_8 as well as a22oi_1. A cell with two outputs (fa_1) is not built
       yet: ``own:cp:multi_output``.
   * - 2
     - ``set_case_analysis`` would not deselect the unconditional arc, so OpenSTA would time the slowest state.
     - An OpenSTA 3.1.0 run of 2026-12-19 on our ss library, one a22oi_1 with A2=1, B1=0, B2=0 by
       ``set_case_analysis``, 0.5 ns input transition, 5 fF: A1 falling to Y rising is timed at 1.3464 ns with
       ``sta_cond_default_arcs_enabled`` at 1 and at 0. ``report_dcalc`` gives that figure from the arc whose
       table holds 1.1705 ns at the grid point 427 ps, 3.72 fF, which figures.csv gives for the state
       A2&!B1&!B2; the slowest state there is A2&B1&!B2 at 1.4855 ns.
     - Did not show with this OpenSTA. The path scripts are not built yet; they will still set the variable to 0
       and fail a stage that misses its ``when`` arc: ``own:paths:case_analysis``.
   * - 3
     - SDF delays have no accuracy check, and a three-state stage would be looked up without its own pin
       capacitance.
     - Not run, since there is no SDF writer and no three-state cell yet.
     - Not built yet: ``own:files:sdf`` and ``own:cells:sky130_fd_sc_hd__ebufn_2``.
   * - 4
     - The own accuracy checks run on the CI sample, not on the released library.
     - Today the CI sample is the whole configured library, so both are the same five cells.
     - Held for the plan. ``make lib`` ends with ``tests/own_checks.sh`` on the full library it has just
       written, and the script's report holds the sha256 of each library it checked. ``make release``
       (tools/release.py) refuses unless signoff/pending is empty, that report shows every own check passed on
       the libraries now on disk, no cell is left out, and ``signoff run --release`` ends in ``SIGNOFF PASS`` on
       the same files. tests/tools/test_release.py covers each refusal, and CI shows the refusal on main.
   * - 5
     - The ``ac`` comparisons of Cin and Cp cannot see swapped edges.
     - ``unceff check cin-edges`` in the CI run of commit a064e91 (2026-12-19): a22oi_1 A1, state A2=1 B1=0
       B2=0, at the grid point where our rise and fall Cin differ most (1202 ps, 0.5 fF): ours 2.166 fF rising and
       1.786 fF falling.
     - Fixed. ``unceff check cin-edges`` runs one transient per edge with the charge integrated by ngspice's own
       ``meas ... integ`` and holds each edge to less than half the rise-fall difference (0.19 fF here); ngspice
       gave 2.166 fF and 1.786 fF. The ``ac`` check stays.

Review of the remaining cells
-----------------------------

Once ebufn_2, mux2i_2 and fa_1, the arc-level tables, the unseen-points gate and the CI sample were built, one
reviewer who had no part in them got the requirements of that work and doc/design.rst as it then stood, ran five
short ngspice probes at ss_n40C_1v28 on the extracted netlists, and stopped at five findings. The review came after
the build rather than before it. Each row says what changed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - what changed
     - test or run
   * - 1
     - A miss at the unseen points does not fail CI once its arc stands on signoff/pending as
       ``own:unseen:...``. ebufn_2's enable with A=1 at ss_n40C_1v28 misses by 0.038 fF against 0.032 fF and CI
       passes. Leaving out one arc also leaves a path untimed without a word: with one sense of mux2i_2's S gone,
       OpenSTA would not time the other edge of S.
     - high
     - The first part is not changed. The gate judges what is written: every arc in a written library must pass
       it, and an arc that missed is left out and stands on the list by name with its measured error until it
       passes, which is the rule for a model that misses. The check fails on a missed arc without its row and on a
       row whose arc passed. The second part is taken: a cell with an arc that missed is now left out whole, so a
       design that uses it fails at link instead of running that path untimed.
     - ``UnseenCheck.ListedMissPassesAndNamesItsRow``, ``UnseenCheck.ListedArcThatPassesFails``,
       ``UnseenCheck.RowOfAnotherArcDoesNotListTheMiss``; the full run in doc/results.md.
   * - 2
     - The plan did not describe ebufn_2 as built: it still said the function stage fails on a three-state cell and
       that nothing writes own_capacitance_Z.txt, gave Z as about 2.43 fF where the build has 3.63 fF (A=0 alone
       gives 3.87 fF on a probe, and Z's charge depends strongly on its voltage), and did not say what Cp means on a
       disable.
     - high
     - doc/design.rst has a section Three-state cells: the arcs and their edges, the enable's release, the 1 Mohm
       disable pull and why, the disable's Cp and scalar transitions, and how Z's own capacitance is taken (largest
       over the floating states for each edge, mean of the edges, full swing only).
     - ``unceff check disable`` and ``unceff check dcalc``; ``Tristate.OwnCapacitanceIsTheMeanOfTheEdges``.
   * - 3
     - With ebufn_2 out of both libraries, its delay tables are held by the own check dcalc at one index point
       only, while A to Z rising moves from 521 ps to 763 ps over the first 3.6 fF of load.
     - medium
     - Partly taken. dcalc now also compares OpenSTA and ngspice at the middle of Z's first load interval, between
       index points, where the delay bends most (562.8 ps against 563.2 ps rising at ss_n40C_1v28, on the full
       run's build). The rest stands open. The sign-off's arcs check cannot serve a three-state output indexed by
       its whole net (``unceff:liberty:sky130_fd_sc_hd__ebufn_2/*/present``, a ``tool:`` row), and dcalc is the
       smallest own check that stands in. Writing Z's capacitance as 0 and indexing by CL would please the sign-off but hide the
       disabled driver's load from other drivers of a shared net, and the sign-off wants a capacitance on a
       three-state output.
     - ``unceff check dcalc``
   * - 4
     - The plan did not say which receiver groups an input outside the CI sample gets. The split of the input
       charge uses 10 % and 90 % ends while the header's slew thresholds are 20 % and 80 %, which moves C1 of inv_1
       by about 5 % on a probe, and the library states no receiver threshold.
     - medium
     - The first part is answered: such an input gets no receiver group (doc/design.rst, The CI sample), as the CI
       libraries show. The bench now records both splits. The written groups use the header's slew thresholds,
       as Liberty defines them, and unceff's own receiver model (c) uses the 10 % and 90 % ends, which
       ``unceff check receivers`` found closer to ngspice (a22oi_1 falling into nand3_4 at ss_n40C_1v28: -2.3 %
       delay and -3.4 % slew with 10/50/90, -5.2 % and -8.5 % with 20/50/80).
     - The CI library of the 2-core run in doc/results.md (nand2_1's B has no receiver group).
   * - 5
     - fa_1's other output carries the same CL as the output that is measured, so SUM's tables are taken with COUT
       at SUM's index load, which can exceed COUT's own max_capacitance. SUM's delay moves by 15 ps between 0.5 fF
       and 60 fF on COUT, inside 5 %. Cp does not move (1.469 fF either way).
     - low
     - Open.
     - The probe named in the failing case.

Checked and found sound by the reviewer: the metering split of fa_1 (SUM's Cp does not follow COUT's load), the hand
figure R C ln(1/0.9) of the disable, the load that dcalc compares, the Cp bound of refinement against the unseen
bound, the seeded draws, and the pin capacitance of an input outside the sample.

Findings of the review of the input edge
----------------------------------------

A five-stage path of the first library's cells (inv_1, nand2_1, a22oi_1, nand3_4, buf_8 into 5 fF, side inputs
held) was timed in OpenSTA and in ngspice on the same extracted cells before the input edge was built. It showed
the faults of rows 20 and 21, the plan was changed, and a reviewer who had no part in the change worked cases
through it and found rows 22 to 24. Each row says what was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - what was built
     - test or run
   * - 20
     - Tables made with a straight ramp are fast against real edges at 1.28 V. The path's rising input at 50 ps
       timed 11.5 % fast in OpenSTA with every false arc disabled, beyond the 10 % path bound, while the tables
       agreed with direct ramp runs within about 2 %. nand3_4 behind a22oi_1 takes 394.6 ps, a ramp of the same
       slew gives -17.4 %.
     - high
     - Every bench drives its timed input with one normalized pre-driver edge, inv_1's falling output at
       ss_n40C_1v28 into 15 fF, mirrored for a rising input and stretched to each slew (``unceff edge``,
       config/edge.toml). The ramp stays a configuration choice (``[edge] kind``, ``--edge``). The written
       libraries use the edge with the smaller worst stage error on the path case, among the libraries that pass
       every gate.
     - ``unceff check path-case`` on tests/cases/paths/five_stage.toml at both corners, both edges, 50 and 500 ps;
       the comparison of both libraries in doc/results.md.
   * - 21
     - OpenSTA 3.1.0 merges into an output's slew the slews of arcs that case analysis made false: from held side
       pins (nand3_4's Y rising slew 288.1 ps from C's arc against 230.7 ps from A's) and from the timed pin's
       ``when`` arcs of other states (a22oi_1's Y rising slew 1.604 ns from state 10 instead of 1.196 ns).
       Disabling the top-level ports does not help.
     - high
     - The path case runs OpenSTA twice. The second run disables every held instance pin and every timing edge of
       a timed pin whose ``cond`` does not hold in the held state, found from the first run's
       ``get_timing_edges``. Each stage's output slew must equal report_dcalc's slew of the kept edge, or the
       run fails naming the stage.
     - ``PathSlew.FiveStagePathAtFiftyPicosecondsFallingNeedsTheDisables`` (1678.7 ps with case analysis alone,
       1196.2 ps with the disables, equal to the held arc); the slew test in every ``unceff path`` run.
   * - 22
     - The sign-off takes one input edge for the whole configuration (``[models] waveform``), while the plan had a
       shape per corner and edge. OpenSTA reads an undefined ``driver_waveform_rise`` name with no warning, so its
       read check cannot catch a mismatch.
     - high
     - One shape for both edges and both corners, in one generated file that the configuration names as its
       shape and that signoff/unceff.toml includes. Liberty's ``normalized_driver_waveform`` rows are stretched
       by the bench's own ``edgeOf``, and every cell names the waveform for both edges.
     - ``DriverWaveform.BenchLibertyAndShapeFileAgree`` (the written text parsed back against ``edgeVolts`` and
       ``readShape``), ``DriverWaveform.EveryNameTheCellsUseIsDefined``, the own check edge_files on every
       written library, and ``signoff run`` on the new libraries.
   * - 23
     - The size-ratio study drove stage 1 with a straight ramp while the driver's tables assume the pre-driver
       edge: inv_1 into 2 fF at ss_n40C_1v28 is 5.7 to 18.0 % fast with a ramp for a falling input.
     - high
     - E4 drives stage 1 with the run's edge through ``edgeVolts``, the function the arc bench uses; E1 to E3
       keep a straight ramp as the FinFET study did.
     - ``unceff check study-fixed-load``: E4 with no stage 2, inv_1 behind the library's edge into 2 fF through
       the meter at 50, 500 and 1200 ps on both edges at both corners, d1 within 2 % or 2 ps of inv_1's own delay
       table; ``StudyFixedLoad.TwoPercentOrTwoPicosecondsOfTheChain``, ``StudyFixedLoad.WorstPointInEitherOrder``
       and the load and slew placement tests.
   * - 24
     - The shape is not the same at every load: the 99 % point of inv_1's rising output moves by 0.18 slew units
       between 0.3 and 15 fF.
     - low
     - The shape is taken at a named drive and load (a 50 ps ramp, 15 fF). ``unceff edge`` also measures it into
       5 fF and 45 fF and fails when any measured share moves by more than 0.1 slew units.
     - ``unceff edge`` of commit 970800d: at most 0.033 units (99.5 % at 5 fF) and 0.013 units (99.5 % at 45 fF);
       ``Shape.SpreadPicksTheLargestDifferenceInBothOrders``.

Findings of the review of the receiver and net plan
---------------------------------------------------

The path case of row 20 showed that a receiver's Liberty capacitance misses the charge it draws late in its edge,
and the plan gained receiver models, pi models and effective capacitance. A reviewer worked cases through that
plan and found rows 25 to 29, and row 30 came later. Row 28 was built with the path case, and row 25 waits for the
pi models (``own:nets:pi_ceff`` and ``own:files:spef``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 26
     - A switched capacitor that picks C1 or C2 by the node voltage alone gives a falling receiver input C2 first.
     - high
     - ``switchedReceiver`` sets the comparison by the edge, so either edge meets piece 1 first. The element is
       built for one edge direction.
     - ``SwitchedReceiver.SmallThenLargePieceOnBothEdges`` and ``LargeThenSmallPieceOnBothEdges`` (C1 = 2 fF and
       C2 = 8 fF from an ideal source: 1.28008 fC and 5.11996 fC against 1.28 and 5.12 on both edges),
       ``ThreePiecesOnBothEdges``, ``UnequalPiecesChangeTheDelayTheRightWay``, and C1 = C2 = 6.62 fF against a
       plain capacitor through 40 kohm (delay and slew equal to better than 1e-10 %). The choice by voltage alone,
       built once on purpose, drew 5.12 fC instead of 1.28 fC on a falling edge and failed five of these tests.
   * - 27
     - Receiver model (c) and the upper half of the slew were held to no check.
     - high
     - unceff's own stage delay and slew under model (c) are held against each stage alone in ngspice with its
       real receiver, 5 % or 2 ps (``unceff check receivers``), and its path delay against the ngspice path run,
       10 % (``unceff check path-case``). Receiver capacitances 1 and 2 get a second simulation
       (``unceff check receiver-integ``).
     - On the CI sample build of 2026-12-21: 38 of 40 stage points of the five-stage case agree under model (c);
       nand3_4's A at tt_025C_1v80 misses by -6.48 % in slew and stands on signoff/pending; the path under model
       (c) lies within 3.4 % of ngspice at ss_n40C_1v28. receiver-integ gave our four capacitances within 0.003 %
       of ngspice's ``integ``. The planted fault tests/faults/receiver_drops_upper_slew.patch (the slew at the
       lower load alone) failed the gate on stage 3 (a22oi_1 A1 -> Y) with -18.8 % at ss_n40C_1v28.
   * - 29
     - The budgets left out inv_2, inv_4 and inv_8 and the net playbacks.
     - low
     - Rows added in the plan; each issue that adds runs measures CI on two cores again.
     - doc/results.md, CI on two cores.
   * - 30
     - At ss_n40C_1v28 large inverters' Miller charge stretches a small cell's falling tail past the stored edge;
       OpenSTA is fast beyond 10 % over such paths.
     - high
     - None; stated on ``own:paths:timed``.
     - Chains timed outside the project's benches.

Probes of the command line
--------------------------

The landing of the pre-driver edge was tried as a new user would, from a fresh clone, and the command line was then
probed with bad inputs. The first test named in each row failed on the code of commit 1444a7a, except in row 1,
whose tests use a field that the fix added and fail with its refusals taken out. The other tests of a row cover
what the fix added.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - ``unceff liberty --edge ramp`` on a build characterised with the pre-driver edge wrote
       ``driver_waveform_rise : "ramp"`` over the pre-driver tables with no warning, and so did a build after
       ``unceff edge`` rewrote config/edge.toml. The two edges are up to 17 % apart on a stage at 1.28 V.
     - high
     - Every points, figures and unseen row and every job's done.json carry the bench edge (``ramp``, or
       ``driver:`` and a hash of the shape's points). measure, unseen and liberty refuse records of another edge,
       naming the cell, the input and both edges, and liberty writes no file then. The edge is part of every job's
       hash, so characterise runs a stale job again.
     - ``RecordedBuild.DriverBuildWrittenWithRampIsRefused``,
       ``RecordedBuild.ChangedShapeIsRefusedUntilCharacteriseRunsAgain``, ``RecordedBuild.BuildOfOneEdgePasses``,
       ``RecordedBuild.MeasureRefusesPointsOfAnotherEdgeNamingTheJob``,
       ``RecordedBuild.UnseenRefusesFiguresOfAnotherEdgeBeforeItRuns``,
       ``RecordedBuild.UnseenRowsOfAnotherEdgeAreRefused``, ``UnseenEdge.DirectRunOfAnotherEdgeThanItsTablesIsRefused``,
       ``EdgeIdentity.JobRecordOfAnotherEdgeIsNotReused``, ``DeckLoad.InputEdgeIsHashed``
   * - 2
     - ``unceff run --cell nand2_1 --corner lowest`` after a whole run rewrote the library with nand2_1 alone, and
       left_out.txt stayed empty.
     - high
     - The liberty stage writes every configured cell whose figures exist, whatever ``--cell`` says, and prints the
       cells written and each configured cell without figures, which left_out.txt names too.
     - ``RecordedBuild.NarrowedRunKeepsTheWholeLibrarysCells``, ``RecordedBuild.ConfiguredCellWithoutFiguresIsNamed``
   * - 3
     - With a coarse index inv_1 missed 9 of 20 unseen points and was left out, and every subcommand still exited 0.
     - medium
     - characterise, measure, unseen and liberty return what they left out. A subcommand ends with a line for each
       and exits with status 3 when anything is left out of a cell that ``[leave_out]`` does not name. ``make lib``
       goes on to the sign-off and the own checks and then ends with that status.
     - ``RecordedBuild.LibertyCommandExitsWithTheLeftOutStatus``, ``LeftOutSummary.StatusInEitherOrderOfTwoCells``,
       ``RecordedBuild.MissOfACellLeftOutByTheConfigurationSetsNoStatus``, ``RecordedBuild.MeasureReturnsItsFailedFigures``
   * - 4
     - Magic wrote a cell's coupling capacitors in another order on every extraction, so every job hash changed and
       a repeated run simulated everything again. Points of two fresh runs differed at the tenth digit.
     - medium
     - The extracted netlist is written canonically: Magic's port order, elements sorted by kind and nodes and
       named in that order, every value formatted by one function. The function stage and the three-state own
       capacitance keep completion records too, so a repeated run simulates nothing.
     - ``Extraction.TwoExtractionsAreIdentical``, ``Rerun.InverterReusesEveryRecordAndRepeatsItsFiles`` (inv_1 at
       tt_025C_1v80: a fresh run, its repeat and a second fresh run, byte-identical), ``CanonicalNetlist.*``,
       ``StageRecord.*``
   * - 5
     - ``[engine] steps = "500"`` was ignored and ``slews = 7.9`` cut to 7. A grid file whose own cell or corner
       differed from its path was simulated.
     - medium
     - A count must be a TOML integer at or above its least value, a real number may be an integer or a float, and
       anything else fails naming the file and key. A grid file is held to its path.
     - ``ConfigNumbers.CountOfAnotherTypeFailsNamingFileAndKey``, ``ConfigNumbers.CountsJustPastEachLimitFail``,
       ``ConfigNumbers.SettingsTableOfAnotherTypeOrNameFails``, ``Grid.CellOrCornerOtherThanThePathsFailsNamingBoth``,
       ``Grid.AxisValueOfAnotherTypeFailsNamingTheEntry``, ``Edge.WaveformValueOfAnotherTypeFailsNamingTheEntry``
   * - 6
     - A configuration outside ROOT/config/ took its grandparent as the root, so a copy from another checkout ran
       that checkout's decks with no word.
     - medium
     - The root is ``--root`` or the current folder, and must hold spice/, tcl/ and config/, or the run stops naming
       the folder it tried and what it lacks.
     - ``ConfigRoot.CopyInAnotherFolderUsesTheGivenRoot``, ``CommandLine.ConfigurationElsewhereTakesTheRootsFiles``,
       ``CommandLine.RootWithoutProjectFoldersFailsNamingIt``, ``CommandLine.WithoutRootTheCurrentFolderIsTheRoot``
   * - 7
     - ``unceff check --help`` said "no simulator" for checks that run ngspice, ``unceff edge`` ignored
       ``--corner`` and ``--cell``, and ``unceff path`` asked for the function of every configured cell.
     - low
     - Each check in the registry says whether it simulates, and the help lists both groups from it. ``unceff
       edge`` refuses ``--corner``, ``--cell``, ``--edge``, ``--grids`` and ``--jobs``. The path case reads the functions of its own cells.
     - ``CommandLine.CheckHelpNamesTheChecksThatRunNgspice``, ``CheckRegistry.EachCheckSaysWhetherItSimulates``,
       ``CommandLine.EdgeRefusesCornerCellAndEdge``, ``PathRun.ReadsTheFunctionsOfTheCasesCellsAlone``,
       ``PathRun.CellOutsideTheRunOrWithoutItsFunctionFails``
