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
     - Not built. Three-state outputs come with ebufn_8 in the next step, pending as
       degray:review:1.
   * - 2
     - With TE_B falling, Z rises for A = 1 and falls for A = 0, so a sense rule on output edges
       writes both three-state arcs non_unate, and the planted sense fault changes nothing.
     - high
     - Enable and disable senses come from the unateness of the enable function and of the
       three_state expression in the input.
     - A unit test that ebufn_8 gives negative_unate enable and positive_unate disable, and the
       ebufn_8 [[fault]] in signoff/cells.toml.
     - Not built, with finding 1. Pending as degray:review:2. The sense rule of combinational
       arcs is built and covered by Search.A2bb2oCandidatesOfA1N, Search.A2bb2oCandidatesOfB1 and
       Search.XorGivesNonUnate.
   * - 3
     - Shorting Y_W and Y_E moves Y_E by about 2.6 ps in a 470 ps path with a 23 ps bound, and a
       duplicated 20 um input wire moves OpenSTA by 0.3 ps, so neither promotion fault can fail
       the delay comparison.
     - high
     - Ledger, charge and path read-back checks, a wire-part comparison at every physical port,
       and faults planted on an output with an asymmetric trunk.
     - The two promotion [[fault]] entries.
     - Not built. Part 2 and the comparator are later steps, pending as degray:review:3.
   * - 4
     - A context that names inv_1 as driving cell adds 41 to 70 ps of driver delay in OpenSTA
       that the flat run's ideal ramp never sees.
     - high
     - Contexts hold only set_input_transition, set_input_delay, set_load and set_output_delay,
       and any other command is refused with its line.
     - A garbled-context test with a set_driving_cell line.
     - Not built. Contexts come with the input formats, pending as degray:review:4.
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
     - Search.LargestStepTakesTheLeast, and the step test of `degray cells`, which halves the
       step at every table's fastest corner and fails the cell at 0.1 ps or more (figures in
       runs/cells/report.md).
     - Built, and covered for every table that is written. mux4_1 itself comes in the next step.
   * - 8
     - A feedthrough with ports at x = 0 and x = 120 um, tapped at x = 30 and x = 90 um, shares
       seven nodes between its pin and port subtrees.
     - medium
     - The block is refused with an error naming the net, and multi-port nets are T-shaped.
     - A refused case in tests/cases and a row in signoff/pending.
     - Not built. Part 2 is a later step, pending as degray:review:8.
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
slew, which moves with the load (doc/method.rst, section 8). The change proposed slew-edge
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
     - Pending as degray:review:r6 until the ten cells and the CI block are built.
