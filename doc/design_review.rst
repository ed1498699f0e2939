.. ---------------------------------------------------------------------------
.. design_review.rst     findings of the architecture review and their cover
.. ---------------------------------------------------------------------------

=============
Design review
=============

1 Scope
=======

The architecture's design review took three readings that had only the requirements and the
plan, before any design work. This document carries each finding with its failing case, its severity,
the fix in the architecture and the test or run that covers it. A finding whose part is not built yet
says so, and stands in signoff/pending under the key given in its last column.

2 Findings
==========

The table lists the nine findings in the review's order.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 24 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - An ebufn_8 output carries 9.75 fF of off-state capacitance, which OpenSTA adds to its net
       while a table indexed by external load already holds it. The subject is then late by
       about 29 ps on a 198 ps rise.
     - high
     - Tables of an output that carries a capacitance are indexed by total net capacitance and
       simulated at the index less the pin capacitance. signoff's items on those tables stand as
       'tool:' rows, and Degray's playback stands in.
     - A unit test of the index offset and the three-state playback run, both with ebufn_8.
     - Built. ThreeState.IndexIsExternalLoadPlusPinCapacitance tests the offset, and
       ``degray playback`` in ``make check`` simulates ebufn_8's tables again at the external
       load that the index implies. signoff's arcs items on those tables stand as 'tool:' rows
       in signoff/pending with the offset that signoff measured.
   * - 2
     - With TE_B falling, Z rises for A = 1 and falls for A = 0, so a sense rule on output edges
       writes both three-state arcs non_unate, and the planted sense fault changes nothing.
     - high
     - Enable and disable senses come from the unateness of the enable function and of the
       three_state expression in the input.
     - A unit test that ebufn_8 gives negative_unate enable and positive_unate disable, and the
       ebufn_8 [[fault]] in signoff/cells.toml.
     - Built. ThreeState.Ebufn8SensesMatchTheKit, ThreeState.ActiveHighEnableGivesTheOtherSenses
       and ThreeState.EnableThroughXnorIsNonUnate test the rule, and the [[fault]] of
       tests/faults/ebufn_enable_sense.patch in signoff/cells.toml must fail signoff's liberty
       senses item of ebufn_8. The sense rule of combinational arcs is covered by
       Search.A2bb2oCandidatesOfA1N, Search.A2bb2oCandidatesOfB1 and Search.XorGivesNonUnate.
   * - 3
     - Shorting Y_W and Y_E moves Y_E by about 2.6 ps in a 470 ps path with a 23 ps bound, and a
       duplicated 20 um input wire moves OpenSTA by 0.3 ps, so neither promotion fault can fail
       the delay comparison.
     - high
     - Ledger, charge and path read-back checks, a wire-part comparison at every physical port,
       and faults planted on an output with an asymmetric trunk.
     - The two promotion [[fault]] entries.
     - Partly built. The ledger, charge and path checks read the written files back, each with a
       broken case just past its limit (Readback tests), and the pair block's Z sits on a met2
       trunk 15.1 um and 384.9 um long (Foliation and promotion, section 8). The two promotion
       faults are [[fault]] entries of signoff/blocks.toml on the pair block's Z. With 60 fF on
       Z_E, Z_E's wire part is 27.7 ps in run wire-1, so the short moves it 13.9 times the
       bound. OpenSTA 3.1.0 drops the loop that the short closes and does not show that move,
       and the double-counted segment leaves the SPEF unchanged, so neither fault can fail the
       wire-part comparison as the faults are written (Foliation and promotion, section 6). The
       comparison comes with the comparator, pending as degray:review:3 with both faults.
   * - 4
     - A context that names inv_1 as driving cell adds 41 to 70 ps of driver delay in OpenSTA
       that the flat run's ideal ramp never sees.
     - high
     - Contexts hold only set_input_transition, set_input_delay, set_load and set_output_delay,
       and any other command is refused with its line.
     - A garbled-context test with a set_driving_cell line.
     - Built. readContext refuses any command outside the four with its line, and
       Context.DrivingCellIsRefusedWithItsLine tests a set_driving_cell line (Input formats,
       section 4.3).
   * - 5
     - On a disable the flat run's outputs keep their level, so no threshold is crossed, and on
       an enable the output floats at a leakage-set level.
     - high
     - The flat reference applies the table's three-state definitions, and OpenSTA's figures are
       compared by arc class.
     - The interface comparison of the CI block's three-state output, both classes.
     - Not built. The comparator is a later step, pending as degray:review:5.
   * - 6
     - A ten-input, twelve-instance block needed about 15,600 runs (5.6 CPU hours), and the cell
       library about 20,800 runs with a 144-point validation lattice.
     - high
     - Full tables only for candidates that are slowest at a probe, twelve validation points a
       table, a six-instance CI block, and run counts printed by every stage.
     - For the cells, the stage counts that `degray cells` prints and runs/cells/report.md. The
       CI block is not built.
     - Built for the cell library. The CI block is pending as degray:review:6.
   * - 7
     - At 5 ps and 0.5 fF, mux4_1 S0 to X slew is 22.7 ps at a 10 ps step and 20.7 ps at 1 ps, an
       error of 1.9 ps before any interpolation.
     - high
     - Each run's largest step is the least of 10 ps, a tenth of the input ramp and a twentieth
       of the expected output slew, in a window fitted to the point.
     - StepRule.LargestStepTakesTheLeast, the step study of ``degray steps`` (Characterisation
       method, section 10), and the step test of ``degray cells``, which halves the step at every
       table's fastest and slowest corner and fails the cell above 0.1 ps or 0.1 % of the figure
       (figures in runs/cells/report.md).
     - Built. The architecture's change for blocks replaced the rule by one set from the step
       study, the least of 10 ps and a fortieth of the expected output slew, and moved the step
       test to both corners of every table.
   * - 8
     - A feedthrough with ports at x = 0 and x = 120 um, tapped at x = 30 and x = 90 um, shares
       seven nodes between its pin and port subtrees.
     - medium
     - The block is refused with an error naming the net, and multi-port nets are T-shaped.
     - A refused case in tests/cases and a row in signoff/pending.
     - Built. tests/cases/blocks/feedthrough is refused naming net IN, which
       Cut.FeedthroughTappedTwiceIsRefusedNamingItsNet asserts, and the limitation stands in
       signoff/pending as degray:limit:feedthrough.
   * - 9
     - sg13g2's files, model sections and supply pins differ from sky130's, so a kit hard-wired
       to sky130 can't serve the second release.
     - medium
     - The kit is a descriptor.
     - LibertyKit.SelectsTypicalAt25C for sky130hd and LibertyKit.UnknownKitThrowsNamingIt for
       nokit.
     - Built for sky130hd. The sg13g2 descriptor is pending as degray:review:9.

3 Review of the refinement change
=================================

Run cells-3 showed that grid-cell centres alone miss the knee of the output slew against the input
slew, which moves with the load (Characterisation method, section 8). The change proposed slew-edge
midpoints in every refinement round. One reviewer with only the architecture, the earlier review
and the written proposal read it in three readings, ordinary operation, limits and budgets, before
the change was committed. The table gives each finding, what was done with it and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 28 24 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - The per-round quota can leave a simulated miss neither split nor failed: a cell checked in
       an early round whose split was deferred was never judged again.
     - high
     - Every simulated point joins a ledger that every round judges again against the grid of
       the moment, worst first, and a centre miss still standing at the closing check fails the
       table, whichever axis is full.
     - Refine.KneesBeyondTheRoomFailInEitherOrder (three slew knees, one free slew point, both
       mirror orders), Refine.FullAxesWithACentreMissFail.
     - Taken.
   * - R2
     - The closing check simulated only the new cells' centres and ignored points already
       simulated, so a knee on a new load line could pass at the close.
     - medium
     - The closing check judges the whole ledger against the final grid. Only cell centres gate,
       because the specification defines the miss there. Edge points steer and their worst miss
       is printed for every table.
     - Refine.EdgeMissAloneGatesNothing, and the last_centre and last_edge columns of
       tables.csv.
     - Taken, with edges reported rather than gating.
   * - R3
     - A crease at a fixed load shows at no slew edge, and the parabola predictor had already
       missed the slew knee.
     - medium
     - The load share of a centre's error is its error less the mean of its slew edges' errors,
       from simulated points, and it splits the load interval. The parabola predictor no longer
       steers the refinement.
     - Refine.CreaseAtOneLoadGainsThatLoad, Refine.CurvedSlewGainsSlewPoints.
     - Taken, by the reviewer's cheaper option. Load-edge midpoints are not simulated.
   * - R4
     - Promotion at the validation points let them choose the candidates that the refinement
       fits, so the unseen-point figure was no longer unseen.
     - medium
     - Untabled survivors are weighed at the centres of the base grid's cells before round 1, and
       the validation points only measure.
     - Search.InteriorExcessIsPromotedAndValidationPointsStayOut, and the promotion stage of
       ``degray cells``, whose run count stands in the run report.
     - Taken.
   * - R5
     - An edge midpoint simulated again as a grid point might miss the cache if its step and
       window came from different neighbours.
     - low
     - None needed. A run's step and window come from the scout curve at the point's load, a
       fixed source, and the characteriser keeps each candidate's figures by point, so the run
       is made once. Cache hits print apart from runs.
     - The cached column of every stage line.
     - Found sound.
   * - R6
     - The cost was given for five cells only, not for ten cells or the CI block.
     - medium
     - Every stage prints its runs, cache hits and mean run time, and the CI wall time is read
       from the run. The ten cells and the CI block are later steps.
     - The run report of each CI run.
     - Covered for the cell library by run cells-12, whose stage lines give every count. The ten
       cells took 32,813 runs and 221 CPU minutes, over the CI budget, so CI characterises five of
       them and reads five from the main job's sample (Characterisation method, section 14). The
       CI block is not built, pending as degray:review:r6.

4 Review of the convergence change
==================================

Run cells-6 left inv_1 and nor2_1 out and took 7,260 runs. The change proposed five things. Only
the centres of new cells are checked, and slew-edge midpoints only where a centre misses. The
limits become 6 rounds and a larger axis. The step expects the slew that the same candidate
measured at a point below and to the left. All cells share one pool whose workers keep to a deck.
The cache key holds a digest of the measurement source. A fourth lever, skipping check points of
candidates far below the table, was also proposed. One reviewer with only the architecture, its
earlier review, the issue and the written proposal read it three times, for ordinary operation,
for limits and errors, and for budgets. The proposal rested on dense sweeps of three cells and on
a prototype of the refinement over surrogates of them. The table gives each finding, what was done
with it and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 28 24 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - C1
     - The ten cells of the next step do not fit two cores. Cost follows tabled candidates, so
       82 of them at the sample's rate come to 55 to 64 CPU minutes against the 25 that
       architecture section 7 plans.
     - high
     - The report projects the ten cells from the measured figures, by tables and by
       candidates beyond one a table, with a run time that grows with the transistor count.
       Probes and whole-grid fills run one slew at a time, so that more runs have a measured
       floor for their step. A window from the measured neighbour was not taken, because a short
       window fails the run and leaves the cell out.
     - ReportProjection.HandCalculation, and section 4 of the report of run cells-9.
     - Taken. Run cells-12 measured the ten cells at 221 CPU minutes, against 200 projected.
       a2bb2o_2, mux4_1, fa_1, o311ai_4 and xnor3_1 went to the main job.
   * - C2
     - A worker that dies on the only deck of a cell, after the other worker has joined another
       deck, leaves that cell waiting for ever. A cell thread that throws ends the process or
       keeps its deck open.
     - high
     - A lease on each deck ends with the cell's last stage in every path. A run whose worker
       dies is queued again once on a worker started afresh on the same deck. Restarts are
       counted apart from loads, and a second death fails the run naming the deck's hash and
       alters.
     - Pool.KilledWorkerIsRespawnedAndItsRunRetried, Pool.RunWhoseWorkerEndsTwiceFailsNamingTheDeck,
       Pool.ReleaseWithRunsQueuedThrowsInTheirCall, Pool.RunAfterDispatcherFailureThrows.
     - Taken.
   * - C3
     - At 20 points an axis a table can cost about 1,480 runs for each tabled candidate. If the
       real knee is sharper than the surrogate, the two cells fail again above 7,260 runs.
     - medium
     - At most 16 points an axis. The Characterisation method, section 8, gives the cost at the
       limit.
     - Refine.MissOnAFullAxisFails, Refine.FullAxesWithACentreMissFail, and the points an axis of
       run cells-9 (at most 14, Characterisation method, section 13).
     - Taken.
   * - C4
     - A candidate skipped at a check point that later becomes a grid point leaves that entry
       from the other candidates alone.
     - medium
     - The lever was dropped. Every grid point is filled for every tabled candidate.
     - Not applicable.
     - Not built.
   * - C5
     - A floor read while results come back makes a run's step depend on the order of results,
       and so the figure on the worker count and the cache.
     - medium
     - The floor comes only from runs finished before the batch is sent, never from the point
       itself, a validation point or a step-test run.
     - Search.SlewFloorTakesTheGreatestBelowAndLeft, and run cells-9-warm, a rerun of run cells-9
       in its clone, which made no ngspice run and wrote the same library byte for byte.
     - Taken.
   * - C6
     - A digest taken when cmake configures, or one that leaves out a file of the measurement,
       keeps serving old figures after the measurement changes.
     - medium
     - The build writes the digest with a custom command that depends on every listed source,
       and the list holds the probe parser as well as the measurement, the vector reading and
       the worker's probe evaluation.
     - MeasureDigest.FollowsEverySource, Spice.KeyChangesWithMeasurement.
     - Taken.
   * - C7
     - A worker that may join only once is stranded when the deck it joined ends.
     - low
     - One pool-wide budget of the cells plus the workers replaces the per-worker limit, and a
       worker never leaves a deck whose cell is still running.
     - PoolScheduler.LoadsStayWithinDecksAndWorkers, PoolScheduler.BoundWorkerWaitsOnItsOpenDeck
       and the deck loads of run cells-9 (6 against 7).
     - Taken.
   * - C8
     - A written cell with no table point divides by zero, and a resolved path under a linked
       $PDK_ROOT leaks the machine path.
     - low
     - A written cell without points raises an error. Kit paths are built from the text of
       $PDK_ROOT and never resolved.
     - ReportRunsPerPoint.LeftOutCellHasNoFigure, LibertyKit.PathsAreNamedFromPdkRoot.
     - Taken.

The reviewer found the step floor safe, the loads of a healthy run within the cells plus the
workers, putting both edges in one run of little use, since a run's time follows its steps, and
the memory of the threads small.

5 Cases of the second review of the plan
========================================

Six cases came from a reading of the plan and the specification, and the architecture's design
review carries them in its section 3. Each held for the plan, and the architecture took its fix.
The table gives each case in brief with the test or run that covers it in the project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 28 24 14

   * - No.
     - Case
     - Fix in the architecture
     - Covered by
     - State
   * - S1
     - An output that also feeds inner cells puts its load into the inner paths, which no table
       axis holds (about 0.2 ns for 100 fF on a fa_1 COUT).
     - The net is cut at the driver, and the inner receivers get a gray-box pin with the suffix
       _fb (section 4.2).
     - A test block with such a net, compared with the output loaded and unloaded.
     - The cut is built. Cut.OutputThatFeedsAnInnerCellGetsAFeedbackPin tests it, and
       large_block's CO gets the pin CO_fb in run blocks-1. The comparison with CO loaded and
       unloaded needs the gray box and the comparator, pending as degray:review:s1.
   * - S2
     - Reconvergent paths make an output pulse and return, so an arc with no toggling
       assignment is dropped.
     - A ternary evaluation keeps such assignments, and every candidate is measured to the last
       50 % crossing (section 4.3).
     - A unit test of the ternary evaluation and a test block with the reconvergence. The cell
       library already measures to the last crossing (Characterisation method, section 5).
     - Built for gray boxes (Characterisation method, section 15.3, and section 8 below).
       PulseBlock.TernaryKeepsTheReconvergentAssignment and
       PulseBlock.TernaryDropsAGlitchFreeAssignment test the ternary evaluation,
       PulseMeasure.TwoCrossingsAreMeasuredAtTheLast the last crossing, and the PulsePeak tests
       the peak of a pulse that is dropped. The main job characterises pulse_block, which holds
       the reconvergence. The flat reference of a pulse comes with the comparator, pending as
       degray:review:s2.
   * - S3
     - A coupling capacitor between a promoted wire and an inner net is lost from the inner net.
     - The separated capacitor goes to ground at full value on both sides, and the charge check
       covers inner nets (section 4.2).
     - The charge check on a test block with such a route, and the comparator on it.
     - The charge check is built and covers inner nets. In run blocks-1 the inner net selected
       runs beside A's trunk in ci_block, its 3.29 fF to the trunk is written to ground on both
       sides, and the charge check passes. The comparator on it is pending as
       degray:review:s3.
   * - S4
     - Validation points that choose which candidates get tables are no longer unseen.
     - Survivors are weighed at the base grid's cell centres, and validation points give the
       final figure only (section 4.3).
     - Search.InteriorExcessIsPromotedAndValidationPointsStayOut. The step floor of section 4
       takes nothing from validation points either (Search.SlewFloorTakesTheGreatestBelowAndLeft
       and the filter in the characteriser).
     - Already handled for cells. Blocks reuse the same selection when they are built.
   * - S5
     - The result cache serves old figures after the measurement code changes.
     - The key holds the measurement's definition and a digest of its source (section 4.1).
     - Spice.KeyChangesWithMeasurement, Spice.CachedFigureOfAnotherMeasurementIsNotServed,
       MeasureDigest.FollowsEverySource. The first rerun of run dev1 after the probe parser joined
       the digest simulated all 5,693 runs of dev1 again, with no cache hit.
     - Fixed.
   * - S6
     - Rebuilding the block for the double-counted wire fault misses every cached run and takes
       CI past 60 minutes.
     - The fault's build ends at the ledger and charge checks, and fault builds have a budget line
       (sections 6 and 7).
     - The [[fault]] entry and the printed run counts of its build.
     - Built. The port_segment_twice entries of signoff/blocks.toml build with ``make
       fault-blocks``, which compiles ``degray`` through the shared compiler cache and runs
       ``degray block`` on the pair block. It makes no ngspice run and ends at the ledger and
       charge checks. CI prints the CPU minutes of each fault build.

6 Review of the part 2 plan
===========================

Part 2 refines architecture section 4.2 in a written plan: a wire's shape, section length, where a
coupling capacitor sits, the rule for an output's _fb pin, the element names that the ledger reads
and the harness for OpenSTA. One reviewer with only the architecture and that plan read it before
the part was committed, hunting wrong outputs, wrong cuts and checks that pass when they should
fail. The reviewer ran Magic, OpenSTA 3.1.0 and ngspice on small cases of its own. The table gives
each finding, what was done with it and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 28 24 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - P1
     - A context that drives A_W alone leaves A_E open, but the SPEF still writes ``*P A_E``.
       OpenSTA warns 1656 and drops A_E's branch, reading 5 fF where the net holds 15 fF.
     - high
     - Write the SPEF for the harness ports of one context, with each open port an inner node
       NET:N.
     - A test with one open physical input.
     - Built. ``degray block`` writes for each context BLOCK.CONTEXT_harness.v without the open
       physical inputs and BLOCK.CONTEXT.spef with each of them an inner node NET:N of its own
       net, and ``make interface-subject`` times with them.
       ContextFiles.OpenInputIsAnInnerNodeOfItsNet tests the pair block's files. With the
       harness of every physical port, OpenSTA took the slew at the gray box's A from the
       undriven A_E, 9 ps against the 50 ps of A_W, and gave A_W fall to X rise 273.5 ps in
       typical.sdc (run p1-check). With the context's files it gave 289.3 ps, and a flat ngspice
       run of the same edge gave 289.5 ps (run flat-1, Foliation and promotion, section 6).
   * - P2
     - Two met2 wires 0.5 um apart carry 7.81 fF each to the substrate in the plan, where Magic
       extracts 4.45 fF, because a close neighbour shields the fringe.
     - high
     - Each side edge keeps (2 / pi) atan(m d) of its perimeter capacitance where a shape faces
       it at distance d, with m = 0.02 x the area capacitance in aF/um2, and the comparison with
       Magic has a bound.
     - Network.TwoWiresAgreeWithMagic, at 2 % on ground and coupling in three geometries
       (Foliation and promotion, section 9).
     - Taken.
   * - P3
     - A harness that joins two physical outputs to each other leaves no net named Z, so
       OpenSTA warns 1650 and times Z with no wire.
     - medium
     - One wire for each logical port, joined to each physical port by ``assign``, with the
       core's pins and _fb pins on it.
     - The ReadSpef tests and the OpenSTA reading of every written SPEF in ``make blocks``.
     - Taken. A physical port named like its logical port is that wire, rather than refused.
   * - P4
     - Three parallel met2 wires at 1 um pitch: the plan couples the outer two by 2.31 fF
       through the middle one, where Magic gives nothing.
     - medium
     - The facing length leaves out every part where a third shape lies between the two.
     - Network.MiddleWireShieldsTheOuterPair.
     - Taken.
   * - P5
     - A boundary node on a physical port's own node leaves no resistor between ``*P`` and
       ``*I``, and OpenSTA reads the net as partly unannotated.
     - medium
     - A link resistor was proposed. It was not taken, because the path check would then hold a
       token resistance against zero. The cut refuses such a block naming the net.
     - Cut.BoundaryOnAPhysicalPortIsRefused.
     - Taken as a refusal, listed in signoff/pending as degray:limit:boundary-on-port.
   * - P6
     - Receivers that leave an output's tree at the driver's own pin, or at two nodes of it, are
       refused, though both are common.
     - medium
     - One _fb pin for each branch that leaves the tree, and a link for a branch at the driver's
       pin.
     - Cut.InnerReceiversBranchingTwiceAreRefused asserts the refusal.
     - Not built. The refusals stand, pending as degray:review:p6.
   * - P7
     - The tech file gives mohm, so a reader that takes ohm is 1000 times high. A reader where
       later lines win takes a variant's values.
     - medium
     - Convert once in the reader and pin the values in tests.
     - The Tech tests (each layer's values typed from the file, variants in both orders) and
       Network.SegmentOnEachLayerMatchesHandCalculation.
     - Found sound in the reader as built.
   * - P8
     - ``set_output_delay`` without a clock gives an unconstrained path, so OpenSTA has no
       required time at an input.
     - medium
     - Accept one virtual clock and require ``-clock`` on the delays.
     - A context test with the clock.
     - Partly built. The context subset stays the architecture's four commands, and
       tcl/sta_context.tcl puts every context delay on one virtual clock of 10 ns, so that
       tcl/interface.tcl prints each path's slack, from which the required time at the input
       follows. Interface.HandMadePairMatchesTable checks one slack by hand. The reference
       required time comes with the comparator, pending as degray:review:p8.
   * - P9
     - A wire that foliation drops is missing from all three files and the ledger passes, and a
       record split by the boundary node breaks the rule of one file for each line.
     - medium
     - The wiring file's wire and via lines are the ledger's reference, and the ledger works by
       section.
     - Readback.WireMissingFromEveryFileFailsTheLedger, Readback.WireInBothFilesFailsTheLedger.
     - Taken (Foliation and promotion, sections 4.1 and 6).
   * - P10
     - A met1 crossing of a met2 wire, both 0.14 um wide, couples 2.6 aF by overlap in the plan,
       where Magic extracts 33.9 aF with the fringe. Layers on planes that are not adjacent do not
       couple at all.
     - low
     - Model the fringe to other layers and all layer pairs, or bound what is left out.
     - A comparison with Magic of a crossing.
     - Not built, pending as degray:review:p10.
   * - P11
     - An output with two drivers, an input with no pin, and a coupling capacitor whose end is
       the boundary node have no rule in the plan.
     - low
     - Refuse the first two naming the net, and give a capacitor the side of its section.
     - Cut.OutputWithTwoDriversIsRefused, and the cut's refusals (Foliation and promotion,
       section 4.4).
     - Taken. An input with no pin can't reach the cut, because the network refuses a wired
       net that no instance uses.
   * - P12
     - A net named with a ``$`` after white space starts a comment in ngspice, and capacitance
       printed to three decimals of fF can round past the charge limit over 31 nodes.
     - low
     - Map or refuse such names, and print six significant digits.
     - The writers print fF to six decimals. Verilog.NetHoldingDollarIsRefusedWithItsLine, and
       Verilog.NetsDifferingOnlyInCaseAreRefused for names that ngspice would join.
     - Taken. A net name holding ``$`` is refused with its instance's line (Input formats,
       section 2.4).

The reviewer found sound the isolated wire's ground capacitance and the sidewall formula (both
equal to Magic's), the 8 um sidehalo, coupling listed in both D_NETs, NET:N names with coordinates,
the cut's rules on a T trunk, a single sink and a shared node, the feedthrough's refusal, and the
grounding of couplings across the cut in the charge check.

7 Review of the change for blocks
=================================

The architecture changed after two measurements: a transient of ci_block costs 4 to 11 CPU s at
0.1 ps accuracy, and signoff judged a six-cell gray box in 46 CPU minutes on two cores. The change
brings a measured step rule with a step test at both corners of a table, an enable that starts at
its rail, and digests of the committed samples. One reviewer with only the specification, the
architecture and the change read it, and five findings held when they were checked. The
architecture's design review carries them in its section 4. The table gives each with what covers
it in the project. B2 and B5 were built with this change, B3 with the pair block, and B1 and B4
belong to later steps in part.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 28 24 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - B1
     - The flat reference still started an enable after a driven phase. On ebufn_8 with A = 1 and
       TE_B falling on a 40 ps ramp, the enable took 46.3 ps and 106.1 ps from the rail at 0.5 fF
       and 30 fF, and 48.2 ps and 120.0 ps after a driven phase, a 13.9 ps gap against a 5.3 ps
       bound.
     - high
     - The reference takes the start of the tables, and one builder writes the stimulus of both.
     - A unit test that both emit the same start, and the enable class of the interface
       comparison.
     - Partly built. The characterisation and the playback take an enable's start from one
       builder, spice::enableStartAlters, which PlaybackRequest.EnableStartsAtTheOtherRailFromTheKeeper
       and PlaybackSimulation.EnableStartsAtItsRailOnlyWithTheKeeper test. The flat reference
       comes with the comparator, pending as degray:review:b1.
   * - B2
     - A step test that tightens reltol by command changes no deck text, alter or tran line, so
       the cache serves the old figure and the test passes with a change of 0 ps. Two inv_1 runs
       at 60 fF moved from 510.0967 to 510.1059 ps with reltol alone.
     - high
     - The cache key holds the options in force, and every run sets them before its tran.
     - A unit test that a changed reltol misses the cache.
     - Built. Every request carries an option line that the worker sets before its tran and
       that enters the key. Spice.ChangedReltolMissesTheCache and
       Spice.OptionsOfOneRunDoNotLeakIntoTheNext test it, and Spice.RequestWithoutOptionsFails
       refuses a request without one.
   * - B3
     - The only block signed off in CI had one output, three-state and indexed by total load, so
       every arcs item of signoff on it is a 'tool:' row and a merge fault in its candidates would
       pass CI.
     - high
     - The pair block also brings a2bb2o_2's X out as a two-state port, cut at the driver with an
       _fb pin.
     - The arcs items of X in ``signoff run signoff/blocks.toml``.
     - Built. CI characterises the pair block, whose X is cut at its driver with the pin X_fb,
       and ``signoff run signoff/blocks.toml`` judges X's tables as they are, each delay against
       the slowest side state. PairBlock.FunctionStringsMatchHandTruthTable and
       PairBlock.FeedbackPinFeedsOnlyTheBuffer test the block's functions and the cut.
   * - B4
     - The CI budget left out the flat references of the shorted-port faults, each fault's
       rebuild and the true cost of a pair-block run, so CI came to 97 to 138 CPU minutes.
     - high
     - The promotion faults move to the pair block's Z, fault builds share a compiler cache, and
       every stage prints its CPU.
     - The printed CPU of every CI stage and the run that shows each promotion fault's move.
     - Partly built. The promotion faults are planted on the pair block's Z, the fault builds
       share a compiler cache with the main build, and ``make check`` prints the CPU minutes of
       every stage. The pair block is over its budget line (degray:budget:pair_block), and the
       flat references of its Z come with the comparator, pending as degray:review:b4.
   * - B5
     - A committed gray box could be read with freshly written promoted files, or a sample built
       under an old step rule read as current, and no check would see it.
     - high
     - Every committed sample carries a digest of its netlist, deck template, options, step rule
       and measurement source, which CI recomputes.
     - A unit test with a changed core netlist, and the digest check in ``make check``.
     - Built for the cell sample. runs/cells/digests.txt holds a digest for each cell, and
       ``degray cells`` recomputes it for every cell that it takes from the sample, before any
       run, and stops naming each cell that differs. The SampleDigest tests change each source
       in turn and garble the file. For gray boxes, ``degray block`` writes the digest beside
       its library, and ``degray block --digests`` recomputes it from the core netlist just
       written and stops naming each block that differs or is missing
       (GrayBoxDigest.CoreNetlistChangedByOneElementFails). ``make check`` runs it on every gray
       box of runs/blocks/degray_blocks_main.lib, which holds ci_block and pulse_block from run
       blocks-20a. large_block's gray box is not committed, pending as degray:review:b5.

8 Review of the change for pulsing candidates
=============================================

The change builds second-review case S2 for gray boxes: pulsing candidates, their measurement and
the test block pulse_block. One reviewer with only the architecture and the written plan read it
before it was built. The plan then dropped a pulse that missed the slew threshold of its return
edge at the first slew and load, and lowered the output's max_capacitance to the greatest load at
which a kept pulse still reached it. Eight findings held when the reviewer worked each through the
plan a second time. The table gives each with what was done and what covers it. Its failing cases
are the reviewer's own estimates, and none of them was simulated in the review.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 28 24 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - C1
     - A 0.6 ns pulse of pulse_block's P reaches 20 % of the swing only while X's slew stays near
       0.5 ns, so a max_capacitance lowered to its limit takes about two thirds of the load range
       from Q to X as well, and the max_capacitance check had to be eased for it.
     - high
     - A kept pulse ends the load axis of its own table only. max_capacitance and every other
       table keep the driver states' searches, and the check passes over a table that a pulse
       ends short.
     - The tables of pulse_block in the report of run blocks-20a, Q to X up to max_capacitance
       and P to X up to the pulse's load.
     - Built.
   * - C2
     - A dip from 1.8 V that reaches 0.7 V crosses 50 % but not 20 %, so it is dropped although
       its return can be the latest crossing of its arc.
     - high
     - Proposed: keep every pulse that crosses 50 %, and take the return's slew from the 50 %
       and near-threshold crossings.
     - A pulsing candidate whose peak lies between 50 % and the far threshold.
     - Not taken. The slew is measured between both thresholds, and a new slew rule would change
       the measurement source and every committed digest. Such a pulse is treated as falling
       short. Open as degray:review:c2.
   * - C3
     - A pulse of P on both xnor3_1 inputs is negligible at 5 ps and passes 50 % at 1.5 ns, and
       one decided at a single corner is judged wrongly either way. A kept pulse that falls short
       at another point fails its run and leaves its arc out.
     - high
     - Decide at both ends of the slew axis, and find the greatest load at every slew of the base
       grid.
     - The pulses of pulse_block in the report of run blocks-20a. A point between the base slews
       where a pulse falls short still leaves its arc out, with the error.
     - Built, and the limit above stands. No value is written for a point that has no crossing.
   * - C4
     - The window comes from the output's shortest candidate, and a pulse that returns through
       three fa_1 stages near 1.3 ns lies wholly past a 1.1 ns window, so its samples show no
       peak.
     - medium
     - A first-load miss is run once more in a window four times wider before it stands. The
       peak is taken from 400 samples over the window.
     - PulsePeak.SampledRcPulseMatchesHandPeak compares a sampled peak with a hand figure.
     - Built. A peak between samples is missed by at most the output's movement over one
       sample's spacing.
   * - C5
     - Keyed on the path of P to xnor3_1 A alone, the pulses for Q = 0 and Q = 1 would merge and
       one output edge would be lost.
     - medium
     - Key a pulse on its output edge and every cell that the moving input's X reaches, with the
       side pins of each.
     - PulseBlock.TernaryKeepsTheReconvergentAssignment keeps all four pulses of P.
     - Already so. The path key holds the output edge, the input edge, the pulse mark and every
       cell that sees X with all its pin values.
   * - C6
     - Near its load limit a pulse crosses at the boundary node and not at the far physical port,
       so a flat reference run fails.
     - medium
     - Run kept and dropped pulses in the flat reference and report a missing crossing as no
       event.
     - The comparator.
     - Not built, pending as degray:compare and degray:review:s2.
   * - C7
     - Searching every kept pulse's load limit costs about 32 runs a pulse that write no point.
     - medium
     - Drop the load search, and print the pulses' runs.
     - The pulses stage of each block in the report, 8 runs for ci_block and 141 for pulse_block
       in run blocks-20a.
     - Partly taken. The search stays, since a table must end where its pulse still crosses, and
       its runs are printed as the stage named pulses.
   * - C8
     - A function positive unate in A with a pulse kept only for A rising would be written
       non_unate against unate tags.
     - low
     - Keep the candidates' own rule of section 4.3.
     - PulseBlock.PulseMakesTheArcNonUnate.
     - Not taken. A pulse gives both output edges for one input edge, so an arc with one is
       non_unate, and the function's unateness is not asked of it.

9 Review of the change for cost
===============================

The architecture changed after the main job's gray box of ci_block took 7,605 runs, about 15 CPU
hours from an empty cache. The change ends every run when the circuit is at rest, sets the rules
for full tables and cell centres from a study replayed on a run index, and checks each budget
line against a measured cost. One reviewer with only the specification and the plan read it, and
the architecture's design review carries its five findings in section 5, with a sixth point from
a measurement at the same review. The table gives each with what covers it in the project.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 28 24 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - E1
     - ngspice keeps a fired ``stop when`` armed and tests it at every time point, so a resume
       halts one point later, and a reconvergent xnor3_1 output crossing about 0.3 ns after the
       stop would be measured 0.35 to 0.4 ns short.
     - high
     - The run advances in chunks and deletes every stop before it arms the next and after every
       run, on the error path too. A halted transient's three messages are expected.
     - A test that one run's stop does not reach the next, and a run ended at rest against a
       full window.
     - Built. RestRun.StopOfOneRunDoesNotReachTheNext runs a passing and a failing chunked run
       each before a full window, which a stop left armed would halt, and it fails with the
       deletes taken out. RestSimulation.Xnor3EndedAtRestAgreesWithTheFullWindow holds xnor3_1's
       A to X fall within 0.01 ps of the full window in delay and slew.
   * - E2
     - Every net of a block's cone can sit at its rail while a cell's inner stage still switches,
       and a disable's pulled output still moves after its 10 % point, so a rule on the block's
       nets ends runs early.
     - medium
     - A run ends at the first chunk end after the ramp at which no node of the plot, the cells'
       inner nodes included, moved more than 1 % of the swing, and a disable ends at its 10 %
       point.
     - A toggling case whose output moves three times, measured to its last crossing.
     - Built. RestRun.ThreeMovesAreMeasuredToTheLast, on an odd parity of three RC paths whose
       output is flat while the slower paths charge, measures the last rise, 867 ps by hand, as
       the full window does. RestRun.InnerNodeJustShortOfAndJustPastTheShare moves a node inside
       a subcircuit by 17.9 mV and 18.1 mV over a chunk, and RestRun.DisableEndsAtItsTenPercentPoint
       ends a disable in the chunk after its 10 % point.
   * - E3
     - A three-state physical port carries its capacitance with the driver off, so a linear spec
       fitted against the load alone is about 27 ps late on ebufn_8's A to Z rise.
     - high
     - The fit's abscissa is the load plus the spec pin's capacitance, and OpenSTA measures the
       spec's error.
     - A hand check of one arc on a three-state pin.
     - Not built. The physical-port spec is pending as degray:spec.
   * - E4
     - The end rule enters the cache key, so every entry of run blocks-20a misses, and the replay
       study would find no figures or cost 15 CPU hours.
     - medium
     - Every block job writes a run index, blocks-20a's is written from its cache with that run's
       code, and the study replays the index.
     - The study's table in the method datasheet.
     - Built as a run index in every job, with a stimulus digest that lets a later rule find the
       same experiment. The cache of run blocks-20a was not on the machine, so run blocks-22a made
       its figures again from an empty cache with its code and wrote the index. Study rules-22a
       replayed six rules on it, and the method datasheet, section 17, gives its table. Gray
       boxes took the setters and diagonals rules, which moved no entry.
   * - E5
     - Budget lines disagreed with measured costs: 3 CPU hours for 2,500 runs allow 4.32 s a run
       against 7.25 s measured, and the pair block's 1,500 runs at 0.95 s are 23.7 CPU minutes
       against a line of 20.
     - medium
     - Each line is checked against the mean cost of a run measured under the adopted end rule.
     - The CI budget of the method datasheet.
     - Built in the datasheet's budget table, which gives each line with its measured run and
       the load beside it. Under runs that end at rest ci_block cost 7.22 CPU s a run and
       788.1 CPU minutes in runs blocks-22b and blocks-22c, and both lines stay missed, pending
       as degray:budget:ci_block and degray:budget:pair_block.
   * - E6
     - A non_unate arc has one table for both input edges, so a comparison of one input edge
       at a time fails where an xor's two edges differ by more than the bound.
     - high
     - The reference of an output edge is the latest over the candidates of both input edges, and
       the single-edge figures are reported as the arc's pessimism.
     - The comparator's non_unate class on ci_block.
     - Not built. The comparator is pending as degray:compare.

10 Review of the chunk
======================

Built as architecture section 4.1 gives it, the end rule gave the pair block no saving, since its
output slews are as long as its delays, and it left nor2_1 out on a stack node that drifted past
the window. The plan changed the chunk to one expected output slew and added a settle condition.
One reviewer with only the specification and the plan read it and ran ngspice on the kit's
schematic cells, and the table gives the eight findings with what was done. The plan was changed
for K1, K4, K5 and K6 before it was built. The reviewer also found sound the stack-node figure,
halts that cost about three time points each, 76 halts that kept a delay to seven digits, and a
retry that keeps its chunk.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 28 24 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - K1
     - P drives xnor3_1 A directly and B through two inv_1 with 300 fF on each output, so n2
       takes 3.23 ns from 20 % to 80 %. With a 50 ps chunk the run rests at 2,208 ps with X at
       0 V, before X returns at 4,250 ps.
     - medium
     - Floor the chunk at a twentieth of the slowest inner net's slew, and test the rail that the
       candidate's edge ends at.
     - RestRun.OutputInItsTailGoesOnUntilSettled, and the least chunk of the method datasheet,
       section 4.5.
     - Taken in part. The settle condition tests the rail of the candidate's edge, so this run
       goes on while X sits at the wrong rail. The least chunk is 100 ps, which keeps a net of up
       to about 6 ns moving more than 18 mV a chunk, four times default_max_transition. An inner
       net slower than that within a block is not covered.
   * - K2
     - If the chunk took its floor from whatever results had come back, it would depend on the
       worker count, and so would the cache keys and, at the femtosecond level, the figures.
     - medium
     - Set each chunk from completed stages only, in the fixed merge order.
     - Spice.ResultsDoNotDependOnWorkerCount, and the method datasheet, section 4.4.
     - Already so. The chunk takes the measured floor that the step takes, from batches finished
       before the batch is sent.
   * - K3
     - The pair block's line allows 1,500 runs and it took 2,190, and the trials' costs are single
       readings under an unnamed load.
     - medium
     - Record where each run ended, measure ci_block's corners, and cut runs or enter the line as
       unmet.
     - The run index's column of the time reached, and the CI budget of the method datasheet.
     - Taken. The run index gives the time each run reached, and a line still missed stands in
       signoff/pending with both figures.
   * - K4
     - inv_1 at 0.5 fF reads 2.15 V at the end of a 5 ps ramp and nor2_1's stack node moves last,
       so nor2_1 with A rising and B low at 0.5 fF rests 250 ps after the ramp, past a window of
       139 to 200 ps, and costs three windows.
     - low
     - Give the window a floor of the lead, the ramp and six least chunks.
     - The window of the method datasheet, section 4.5.
     - Taken, as six of the run's own chunks after the ramp.
   * - K5
     - The end rule enters the cache key but not the digest of committed samples, so a sample
       built under another chunk would be read as current.
     - medium
     - Put the end rule's numbers into the digest.
     - SampleDigest.EverySourceChangesIt changes the chunk and the least chunk.
     - Taken.
   * - K6
     - With a chunk equal to an exponential's slew, the move rule leaves a tail 0.33 % from its
       rail, not 1.3 %, and a test tail of 1.3 % can't come from one edge.
     - low
     - Correct the reason, and build the test from a chunk shorter than the edge's slew.
     - RestRun.OutputInItsTailGoesOnUntilSettled, with 20 ps chunks on a 100 ps RC.
     - Taken. The condition binds when the chunk is shorter than the true slew.
   * - K7
     - The step test's halved run would take another chunk than the run it is compared with, and
       a chunk's halts move a figure by themselves.
     - low
     - The halved run keeps its run's chunk.
     - The step test's plans, which copy the plan of the run they halve.
     - Already so.
   * - K8
     - A disable of a net with several physical ports ends at one port's 10 % point, and runs
       that measure no slew have no chunk defined.
     - low
     - End a flat reference's disable at the last port's 10 % point, and define those chunks.
     - The method datasheet, section 4.5.
     - Defined for the tables: a disable's chunk follows the scout curve of its driven edge, and
       charge runs end at their window. The flat reference comes with the comparator, pending as
       degray:compare.
