.. ---------------------------------------------------------------------------
.. method.rst     characterisation method of the cell library
.. ---------------------------------------------------------------------------

=======================
Characterisation method
=======================

1 Scope
=======

This datasheet describes how Degray characterises a kit cell into the Liberty cell library
build/tt_025C_1v80/cells/degray_cells.lib, three-state arcs included, and the step study that
sets the largest step of every run. Section 15 gives how the same stages make the gray box of a
block, build/tt_025C_1v80/blocks/degray_blocks.lib, and section 16 the CI budget. The figures of
sections 10, 13, 15 and 16 name the runs that made them. The promoted wiring of a block is
described in the Foliation and promotion datasheet. The gray boxes of ci_block and pulse_block are
built (section 15.7). Only large_block's gray box is not built, and signoff/pending lists it.

2 Corner and units
==================

The corner is chosen in code. Degray lists the kit's sky130_fd_sc_hd__tt_*.lib files, reads each
header up to the first cell group, and picks the lowest nom_voltage, then the lowest
nom_temperature. Both typical files are at 1.80 V, so the lower temperature breaks the tie. The
values below are read from the chosen header and written into the library.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Corner
     - tt_025C_1v80
   * - Voltage, temperature
     - 1.80 V, 25 C
   * - Time, capacitance, resistance units
     - 1 ns, 1 pF, 1 kohm
   * - Delay thresholds
     - 50 % input, 50 % output, rise and fall
   * - Slew thresholds
     - 20 % and 80 %, rise and fall
   * - slew_derate_from_library
     - 1.0
   * - default_max_transition
     - 1.5 ns

Only the header and each cell's direction, function and three_state attributes are read from the
kit Liberty. No table is read. A cell's area is the SIZE of its macro in the kit LEF.

3 Netlists and models
=====================

Each cell is simulated from build/extracted/CELL.spice, the Magic re-extraction with
capacitance only that ``signoff extract signoff/cells.toml`` writes. signoff simulates the same
file (``parasitics = "c"``). The device models are libs.tech/combined/sky130.lib.spice, section
tt, at the header's temperature. VPWR and VPB are held at the corner voltage, VGND and VNB at 0 V.

4 Runs
======

4.1 Deck and session
--------------------

decks/cell.sp is the deck template. It holds the models, the cell, a supply source on every
supply pin, a PWL source on every input and a capacitor on every output. A three-state output
also has a pull, a resistor to a PWL source of its own, which every run sets, open at 1e15 ohm
unless the run measures a disable or the output's capacitance. Degray writes one deck a
cell under build/tt_025C_1v80/cells/decks/. A worker process loads it once through ngSpice_Circ,
and every run after that alters the PWL sources and the load capacitors and runs its own tran.
Each worker holds one libngspice with one ngspice thread, and the parent merges the results in the
order of the requests, so the library does not depend on the worker count. A worker that is sent a
run of another deck is restarted first, because libngspice keeps part of every circuit it has
loaded: one worker loading three cell decks in turn took 7, 20 and 42 s, against about 8 s for
each in a fresh process (replayed by hand through ``degray worker``).

4.2 Cells and workers
---------------------

All cells of a ``degray cells`` run are characterised at once, each in a thread of the parent,
and their runs share one pool of workers. A cell holds a lease on its deck from the writing of
the deck to the end of its last stage. The pool hands out runs by the rules below, which hold the
deck loads of a run to the cells plus the workers.

.. list-table::
   :header-rows: 1

   * - Worker
     - Takes
   * - Bound to a leased deck
     - Only that deck's runs. It waits between the cell's stages and never leaves the deck.
   * - Free, before its first deck or after its cell ended
     - First, the deck with the most queued runs that no worker holds. Otherwise, the leased deck
       with the most queued runs a worker, when it has more queued runs than workers and the
       loads made so far, with one for every cell not started, stay under the cells plus the
       workers.

A worker that ends during a run is started again on the same deck and the run is queued once
more. Such restarts are counted apart from the loads. A run whose second worker also ends fails,
naming the deck's hash and the run's alter list. Each cell counts its own runs, cache hits, run
time and loads from its results, so its stage lines hold its own runs only.

The deck's .option line holds noinit, klu and the method and tolerances that the table below
gives. Every run sets the method and tolerances again with ngspice's option command before its
tran, because an option set by command stays in force for every later run of a loaded deck and
shows in no deck text. The option line of a run enters its cache key (section 4.7).

.. list-table::
   :header-rows: 1

   * - Option
     - Value
   * - method
     - gear
   * - reltol
     - 1e-4
   * - abstol
     - 1e-13 A
   * - vntol
     - 1e-6 V
   * - chgtol
     - 1e-17 C
   * - trtol
     - 7

4.3 Input waveform
------------------

The measured input is a straight ramp. Its 20-80 % time equals the table's slew, so the full ramp
lasts the slew times the derate divided by 0.6. The ramp starts 20 ps into the run, after the
operating point. Every other input is held at its side-state level for the whole run.

4.4 Step
--------

A run's largest step is the least of 10 ps and a fortieth of the output slew expected at that
point. Section 10 gives the study that set this rule. The expected slew is 0.7 times the greater
of two floors.
The first is the slew of the scout curve (section 7) at the point's load. The second is the
greatest slew that the same candidate of the same table has measured at a point of no greater
input slew and no greater load. The point itself, the validation points and the step test's runs
never give that floor, and it is taken from runs finished before the batch is sent, so a figure
depends neither on the worker count nor on the order in which results come back. Output slew
grows with input slew and load in these cells, so the measured floor lies under the point's own
slew. The scout curve alone asked for far shorter steps than a slow input needs. At 1.3 ns and
0.5 fF the output slew of inv_1 A to Y fall is 129 ps, against 8 ps on the scout curve, in the
sweep of section 8. Probes, base-grid fills,
promotion and validation run one input slew at a time, lowest first, so that every point above the
first slew has a measured floor.

The first run of the maximum capacitance search has no
neighbour, so it expects 4 ps, half the fastest output slew of the five cells at 0.5 fF in run
cells-1 (8.1 ps). A run whose measured slew asks for a shorter step than it had is
run once more with the measured slew expected.

4.5 End of a run
----------------

A run ends when the circuit is at rest, as architecture section 4.1 gives, and its window is an
upper limit only. The worker arms ``stop when time > T`` at the end of each chunk, runs the
transient or resumes it, and after each halt reads every node voltage of the plot, the cells'
inner nodes included. The chunks are laid from the end of the input ramp. A run ends at the first
chunk end at which no node moved by more than 1 % of the swing over the chunk and every output
that the run measures lies within 1 % of the rail that its edge ends at. A disable ends instead at
the first chunk end after its output has moved its 10 % of the swing. ngspice keeps a stop armed
after it fires and tests it at every later time point, so the worker deletes every stop before it
arms the next, before the run and after it, on the error path too. A halted transient prints
"condition met", "pause requested" and "simulation interrupted", which are expected, and the time
that the plot reached judges the run. A pulse's sampled runs (section 15.3) and the charge runs of
pin and output capacitance end at their window, since their samples or their integral span it.

The table gives the numbers of the rule. They enter the cache key of every run through its rest
line (section 4.7) and the digest of every committed sample (section 14).

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Chunk
     - one expected output slew, at least 100 ps
   * - Move of a node at rest over a chunk
     - at most 1 % of the swing, 18 mV
   * - Measured output at rest
     - within 1 % of the swing of its final rail
   * - Window
     - the lead, the ramp, four expected delays and ten expected slews, and at least six chunks
       after the ramp
   * - A run that reaches its window before it may end
     - fails, and runs once more in a window twice as long with the same chunk, up to three times
       in a gray box

A chunk's expected slew is the best estimate of the run's own slew: the scout curve at the run's
load, raised to the candidate's measured floor of section 4.4, or the measured slew when the step
rule runs a point again. Both come from runs finished before the batch is sent, so the chunk, like
the step, depends neither on the worker count nor on the order of the results. The window takes a
wider expectation, 1.5 times the scout curve's slew plus a fifth of the ramp, and the scout
curve's delay plus half the ramp. A search run of section 7 expects its nearest
scout point scaled by the ratio of loads in its window, and two thirds of that in its chunk.

Architecture section 4.1 sets the chunk at five expected slews, at least 50 ps. A review of the
change measured both and found the shorter chunk cheaper and the move rule alone too weak, and the
Design review, section 10, gives its findings. On the pair block's core netlist, trials
run by hand through ``degray worker`` at the fastest corner, a point inside and the slowest corner
of C to X rise, X_fb to Z rise and A to X fall cost 0.964 CPU s a run on average under the fixed
window of the earlier rule, 0.881 s with chunks of five measured slews and 0.465 s with chunks of
one, all nine at the same step. Their delays and slews agreed with the fixed window's within
0.008 ps. The pair block's output slews are as long as its delays, up to 1,485 ps for a delay of
1,405 ps, so five slews end a run no sooner than the fixed window did. The settle condition guards
a chunk shorter than the output's true slew, which the scout curve can give. The least chunk of
100 ps keeps an inner net of up to about 6 ns from 20 % to 80 % moving more than 18 mV a chunk,
four times the kit's default_max_transition.

The inner node of two transistors in series drifts long after its edge, by about 50 mV for each
e-fold of time. In nor2_1 with A rising, B low and 8 fF, the node between the PMOS pair read
0.806 V at 1 ns, 0.766 V at 2 ns, 0.730 V at 4 ns and 0.697 V at 8 ns, in a run made by hand with
ngspice on the extracted cell. Such a node comes to rest only when the chunk is short against the
time since its edge, so a run that fails at its window runs again in a longer window with the
same chunk, and the window holds six chunks after the ramp at least.

4.6 Failed runs
---------------

A run gives no value when ngspice prints an error or "timestep too small", when the transient
stops short of its chunk, when it reaches its window before it may end, when a vector is missing,
when the output does not cross a threshold, or when the output ends more than 1 % of the swing
from its final rail. The error names the deck's hash, the run's alter list, its option line, its
tran line and its rest line, and a transient that stopped short names the stop that halted it.
Before its failure stands, a failed run is run again once in a window twice as long. A run that
then passes keeps its wider window when the step rule runs it once more. A failure that stands
leaves the cell out of the library, listed in build/tt_025C_1v80/cells/left_out.txt with the
error.

4.7 Result cache
----------------

Measured figures are cached in build/cache/, never vectors. The key is a SHA-256 over the deck's
text and the text of every file it reaches through .lib, .include and .inc, the alter list, the
option line, the tran line, the rest line (chunk, start of the chunks, move share and swing), the
probes (nodes, edges, thresholds, derate and rails), the ngspice version string and a digest of
the measurement source. A request without an option line is refused, so no run can take its
options from the run before it. The digest is a SHA-256 over the files that read the vectors,
parse the probes, measure crossings and end a run at rest, listed as MEASURE_SOURCES in
CMakeLists.txt, and the build writes it into a generated header whenever one of them changes.
Which crossing a probe takes is the measurement code's, so the digest covers it, and a binary
whose measurement changed misses every figure cached before it.

4.8 Run index and progress
--------------------------

Every ``degray cells`` and ``degray block`` writes a run index, runs.csv, beside its report. It
holds one line a run, served by the cache or simulated, failed runs included, in the order the
runs were sent. The table gives its columns.

.. list-table::
   :header-rows: 1

   * - Column
     - Holds
   * - subject, stage, purpose, attempt
     - the cell or block, the stage of the method, what the run is for in it (a probe, a full
       table, a survivor's centre, a refinement centre, slew edge or grid point, a validation
       point and so on) and whether it is a first run, a wider one or one at a shorter step
   * - kind, type, input, input_edge, output, output_edge, pulse, side
     - the run's candidate
   * - slew, load, max_step, stop
     - the input slew, the external load, the largest step and the window, in s and F
   * - key, stimulus
     - the cache key, and a SHA-256 over the deck, the alters and the probes alone
   * - cached, ok, seconds, reached, values, error
     - whether the cache served it, whether it passed, its worker's CPU s, where it ended, its
       figures at full precision and its error

A run's stimulus digest leaves out its options, step, window and rest rule, so it names the same
experiment made under another rule. ``degray rules`` replays the index through it (section 17).
The index of a run made before runs ended at rest has no column of the time reached, and reads
without it.

Each stage of each subject prints a line as it starts and as it ends, and at most one a minute in
between, with the runs done and asked for so far, the runs that the cache served and the CPU
minutes of the stage and of the subject. A long main job then shows where it is.

5 Measurement
=============

Crossings are interpolated linearly between time points, and the last crossing in the edge's
direction is taken. Delay runs from the input's 50 % crossing to the output's 50 % crossing.
Slew is the time between the 20 % and 80 % crossings divided by the derate. Pin capacitance is the
integral of the driving source's current over the input ramp divided by the supply.

6 Arcs and candidates
=====================

6.1 Candidates and probes
-------------------------

An arc joins an input to an output whose function depends on it. For every input edge, Degray
enumerates the levels of the other inputs and keeps each assignment under which the output
toggles. Each kept assignment is a candidate, tagged with its output edge. A table holds one
output edge of an arc, and its candidates come from either input edge, so a non_unate table holds
the slowest of both input edges. A timed path through such an arc is therefore pessimistic, and
paths through the non_unate arcs of fa_1, mux4_1 and xnor3_1 fail the specification's 10 % bound
on whole timed paths. A cell with two outputs, such as fa_1, has the arcs of each output, and a
run loads the other output with 0.5 fF.

Every candidate is simulated at the four corners and the middle point of the base grid. A
candidate more than 3 % below the slowest, in delay and in slew, at all five probes is dropped.
A candidate that is slowest in delay or slew at one probe at least gets a full table. Every other
survivor is then simulated at the centres of the base grid's cells, and one that lies above the
table there by more than half the bound gets a full table too, before any refinement. Every table
entry is the greatest over the fully tabled candidates, for delay and slew alike.

6.2 Timing senses
-----------------

The timing sense of a combinational arc is positive_unate when every candidate gives the input's
edge at the output, negative_unate when every one gives the other edge, and non_unate otherwise.
It must equal the function's own unateness in the input, or the cell is left out.

A three-state arc is named by what its input does to the enable. The enable function is the
negation of the output's three_state expression. The three_state_enable arc takes the enable
function's unateness in the input, and the three_state_disable arc takes the three_state
expression's own. ebufn_8, whose three_state is TE_B, gets a negative_unate enable and a
positive_unate disable, as the kit has them. An enable reached through an xnor gets non_unate.

6.3 Three-state arcs
--------------------

A three-state output has three kinds of arc. Its data arcs are combinational and keep only side
states that enable the output before and after the edge. Its enable and disable arcs come from
every input of the three_state expression. The table gives how each kind is measured and which
Liberty tables hold it.

.. list-table::
   :header-rows: 1

   * - Arc
     - Stimulus
     - End of the delay
     - cell_rise, cell_fall
   * - three_state_enable
     - The output starts at the other rail with its driver off, the inputs at the candidate's
       levels and the enabling input at its disabling level. A keeper holds the output at that
       rail and lets go over the second half of the 20 ps lead. The enabling input then makes
       the measured edge.
     - The output's last 50 % crossing. The output must lie within 0.1 % of the swing, 1.8 mV,
       of its starting rail as the edge begins, and must settle within 1 % of its final rail.
     - Z to 1, Z to 0
   * - three_state_disable
     - The output is driven, and a pull of 10 kohm to the other rail is connected for the whole
       run. The input makes its disabling edge.
     - The output has moved 10 % of the swing from its level as the edge began. The driver must
       hold that level within 25 % of its rail against the pull.
     - 0 to Z, 1 to Z

On a bus another driver or a keeper holds a released output at its rail, and signoff starts an
enable there too. The deck's keeper is a conductance from the output to the pull's source, 1 S
until 10 ps and falling linearly to zero at 20 ps, when the enabling input begins to move. With
the driver off, only leakage moves the held output, far less than the 1.8 mV of the check.
PlaybackSimulation.EnableStartsAtItsRailOnlyWithTheKeeper runs both enables of the extracted
ebufn_8 with the keeper, and again without it, when the output floats at a level that leakage
sets and the run fails. The characterisation and the playback take the start from
one builder. An earlier start released the output from a driven phase, and the driver's gate
coupling left it kicked past its rail, at -0.26 V and 2.35 V in run dev-ebufn, the first
characterisation of ebufn_8, at 5 ps and 0.5 fF. With that start, the TE_B to Z fall slew of run
cells-12 read at the index plus Z's capacitance lay 4.4 ps under signoff's figure, which starts at
the rail.

The disable is measured from the driven level and not from the rail, because the 10 kohm pull
moves the driver's level. In run dev-ebufn, and in an operating point of its deck replayed by hand
in ngspice, ebufn_8 drove Z high at 1.608 V against the pull to 0 V, 10.7 % inside its rail, which
the 10 % point would miss.

A released output makes no edge of its own, so the rise_transition and fall_transition of a
disable are the scalar 0, as in the kit. The disable runs keep a slew figure of 0, and their step
follows the scout curve of the driven edge.

6.4 Output capacitance and load index
-------------------------------------

A three-state output carries its own capacitance, which OpenSTA adds to the output's net. Its
tables are therefore indexed by the total net capacitance, and each point is simulated with an
external load of the index less that capacitance. The maximum capacitance is found in external
load and written with the capacitance added. Other outputs carry none and are simulated at the
index.

The capacitance is charge over swing, measured with the driver disabled. The output's pull is
closed through 1 ohm and ramps the output in 83 ps (a 50 ps slew), with no load capacitor, under
every input state that releases the output. Each state gives the mean of its rise and fall
figures, and the output keeps the greatest. It is written as ``capacitance`` alone, without
rise_capacitance and fall_capacitance, so that OpenSTA adds the very value that offsets the index
at both edges.

7 Maximum capacitance
=====================

For each output and output edge, the first candidate of that edge is simulated at the first slew
of the grid (5 ps) while the load grows: 0.5 fF, then 8 fF, then 1.2 times the load at which a
line through the last two points reaches default_max_transition. Once a load is found whose slew
reaches 1.5 ns, ten steps of bisection close in on it. The output's max_capacitance is the lower
end of the final bracket, the least over the two edges. These runs make the scout curve of delay
and slew against load that sets each later run's step and window.

The first run of each output edge has no neighbour and expects a delay and a slew of 50 ps in its
window (section 4.5). A cell of two or three stages, such as mux4_1, fa_1 or o311ai_4, can still
be moving at the end of that window, and the run is then run again wider as section 4.6 gives.

The first candidate need not be the slowest. After the probes, the slowest candidate of each output
edge whose slew at the first slew and the greatest load lies over 1.5 ns is searched the same way,
the output takes the lesser load, and the probes run again on the new grid. The written tables'
greatest slew at the first slew and max_capacitance is a second simulation of the search's end
point, and it must lie within 2 % under default_max_transition or the cell is left out.

8 Grids and refinement
======================

The base grid has 7 slews from 5 ps to 1.5 ns and 7 loads from 0.5 fF to the output's maximum
capacitance, each axis in equal ratios. The load index is the output net's total capacitance.

Refinement runs in rounds. In each round the tabled candidates are simulated at the centre of
every grid cell not yet checked. A centre that misses has the midpoints of its cell's two slew
edges simulated next, in the same round. Every simulated point joins the table's ledger of check
points. The error at a point is the error of bilinear interpolation against the greatest tabled
candidate there, for delay and slew, and the limit is half the bound (2.5 % or 1 ps, whichever
is larger). Every round judges every ledger point against the grid of the moment, so a miss that
an earlier round could not split is judged again. A point splits an interval at its midpoint,
which is where the miss was measured, as the table below gives.

.. list-table::
   :header-rows: 1

   * - Point that misses
     - Split
   * - A slew-edge midpoint, on a load line of the grid
     - Its slew interval gains the midpoint
   * - A point on a slew line of the grid
     - Its load interval gains the midpoint
   * - A cell centre whose error, less the mean of its slew edges' errors, misses
     - Its load interval gains the midpoint
   * - A cell centre alone, with no edge or load share that misses
     - Both intervals gain their midpoints

The refinement's limits are counts. The table gives them with what they cost.

.. list-table::
   :header-rows: 1

   * - Limit
     - Value
     - Cost
   * - Rounds that insert points
     - 6
     - Each round is a batch of centres, then one of slew edges, then one of new grid points. A
       closing check after the last round simulates the centres of the new cells.
   * - Points an axis
     - 16
     - A table at the limit on both axes holds 256 grid points, and its final cells add 225
       centres and at most 240 slew-edge points, all for each tabled candidate.

The worst points take the room first. In a round an axis gains at most its remaining room shared
over the rounds left. A split whose axis is full goes to the other axis. A table with a cell
centre that still misses after the closing check, or with a centre miss that no axis has room to
split, leaves its cell out with that error. The specification defines the miss at cell centres,
so only centres gate. The worst edge miss is printed for every table in tables.csv, as the worst
centre miss is.

The knee of a cell's output slew against its input slew moves with the load, and every slew of
a shared axis is the knee of some load. In a sweep of inv_1 A to Y fall over 41 slews and 31 loads,
replayed by hand through ``degray worker``, the output slew stays flat until the input slew is
one to two times as long, then rises by about 0.25 ps a ps. The bend lies near 40 ps at
3.3 fF, 100 ps at 21.6 fF and 235 ps at 55 fF. With at most 12 points an axis and three rounds, run
cells-6 left inv_1 and nor2_1 out, a centre still at 1.27 and 1.17 times half the bound. Section 12
gives the points an axis that each cell needed under the limits above.

Slew-edge midpoints are simulated only where a centre misses. Checked in every new cell, as in run
cells-6, they made 4,729 of its 7,260 runs. A slew edge whose two neighbouring centres pass is not
simulated, and the specification does not gate it. Run cells-3, with centre checks alone and three
rounds, left cells out whose base cells passed at the centre while cells that later load splits
made under them missed. Such misses are now split in the later rounds. The ledger and the early
promotion came in through the Design review, section 3, and the present rules through its
section 4.

9 Validation
============

Twelve validation points a table lie inside the diagonal intervals of the base grid, at a third
and at two thirds of each interval on both axes, the last interval included. They never enter a
table, never steer the refinement and never choose which candidates get a full table. Every
candidate that survived the probes is simulated there.

The unseen-point figure of a table is its worst error over the validation points against the
greatest survivor there. It is held to 5 % or 2 ps, whichever is larger, for delay and slew. A
cell with a table that misses is left out of the library.

10 Step study and step test
===========================

10.1 Step study
---------------

The step rule of section 4.4 comes from a study of each kind of subject, which ``degray steps``
runs (``make steps``). Each subject's first candidate of one arc is run at three points of its
table: the fastest corner (5 ps and 0.5 fF), the point inside at the middle of both base axes
(86.6 ps and the fourth of seven loads), and the slowest corner (1.5 ns and the output's maximum
capacitance). A first run under the method's rule sets each point's window, and every trial keeps
that window, so that only the step and the tolerances change. The error of a trial is its distance
from a reference run at a largest step of 0.1 ps. Its limit is 0.1 ps or 0.1 % of the reference
figure, whichever is larger, for delay and slew alike, and a trial's share is the larger of the two
errors over their limits. The study starts from an empty cache of its own, so that every run is
timed, and a run's time is the CPU time of its worker. runs/steps/steps.md holds every figure of
run steps-1, the study that ``make steps`` recorded with two workers beside the main job's run
cells-17.

The table gives the subjects and the maximum capacitance that set each slowest corner.

.. list-table::
   :header-rows: 1

   * - Subject
     - Kind
     - Arc and candidate
     - Maximum capacitance (fF)
   * - inv_1
     - one stage
     - A rise to Y fall
     - 141.5
   * - buf_1
     - two stages
     - A rise to X rise
     - 112.3
   * - mux4_1
     - several stages
     - S0 rise to X fall, A2 = S1 = 1
     - 141.2
   * - ebufn_8
     - three-state enable
     - TE_B fall to Z rise, A = 1
     - 547.1
   * - ci_block
     - six-cell block, core netlist
     - A rise to Z rise, D = 1, other inputs 0
     - 547.2

The table gives, for each trial, the worst share over the three points and the mean CPU of a run,
as share and seconds, in run steps-1. A rule of slew/N takes the least of its ceiling and the
expected output slew over N. The rule of run cells-12 also held the step under a tenth of the
full input ramp.

.. list-table::
   :header-rows: 1

   * - Trial
     - inv_1
     - buf_1
     - mux4_1
     - ebufn_8
     - ci_block
   * - Reference, 0.1 ps
     - 0, 1.15
     - 0, 2.73
     - 0, 9.64
     - 0, 18.33
     - 0, 179.59
   * - Reference at reltol 1e-5
     - 0.000, 0.96
     - 0.001, 2.87
     - 0.008, 10.91
     - 0.000, 18.20
     - 0.009, 187.30
   * - Rule of run cells-12
     - 0.916, 0.02
     - 0.733, 0.06
     - 2.190, 0.26
     - 0.369, 0.37
     - 0.433, 4.98
   * - 10 ps, slew/20
     - 0.916, 0.02
     - 0.733, 0.05
     - 2.190, 0.14
     - 0.369, 0.35
     - 0.433, 3.98
   * - 2 ps, slew/20
     - 0.484, 0.04
     - 0.144, 0.18
     - 0.213, 0.62
     - 0.175, 0.78
     - 0.421, 9.49
   * - 1 ps, slew/20
     - 0.179, 0.09
     - 0.123, 0.32
     - 0.055, 1.22
     - 0.083, 2.42
     - 0.162, 18.52
   * - 10 ps, slew/40
     - 0.226, 0.03
     - 0.210, 0.06
     - 0.499, 0.18
     - 0.112, 0.43
     - 0.179, 5.75
   * - 10 ps, slew/80
     - 0.141, 0.04
     - 0.079, 0.08
     - 0.143, 0.29
     - 0.121, 0.57
     - 0.179, 9.21

runs/steps/steps.md also gives the trials at ceilings of 5 ps and 0.5 ps under slew/20 and at 2 ps
under slew/40. The method takes the least of 10 ps and a fortieth of the expected output slew for
every subject. Its worst share is 0.499, mux4_1 at the point inside, so its error stays at half the
limit or less in every subject studied. Its runs cost about as much as those of the rule of run
cells-12, which missed the limit on mux4_1 by 2.19 times at the point inside, where a twentieth of
the output slew set its step. At the slowest corners the ceiling of 10 ps binds, and there 0.1 %
of the figure is a wide limit. A reference at a tenfold tighter reltol moves no figure by more than
0.009 of the limit, so the tolerances of section 4.1 serve every subject.

10.2 Step test
--------------

At each table's fastest corner (first slew and load) and slowest corner (last slew and load),
every tabled candidate runs again at half of the largest step that it had, in the same window. A
move of delay or slew by more than 0.1 ps or 0.1 % of the figure, whichever is larger, leaves the
cell out. The larger share over the two corners judges the table. Halving measures a change and
not the error, which is why the study above stands behind the rule, and the step test guards every
table of every cell, studied or not. runs/cells/report.md gives each cell's worst move at both
corners. In run cells-22a the largest share was 0.26, mux4_1 S1 to X fall at its fastest corner.

11 Pin capacitance
==================

Each input is ramped at 50 ps, with the outputs at 0.5 fF, under every level of the other inputs.
rise_capacitance and fall_capacitance keep the greatest charge over swing of their edge, and
capacitance is the mean of the two, as the kit writes it. A three-state output's capacitance is
measured first, as section 6.4 gives, because its tables need it.

12 Three-state playback
=======================

signoff does not simulate three_state_disable, and it applies a table's index as external load,
so its items on a three-state output's tables cannot judge them. ``degray playback`` reads the
written library back and simulates those tables again, at half the step rule, in decks of its own
whose runs the characterisation's cache cannot serve. The table gives what it plays and the bound
of each.

.. list-table::
   :header-rows: 1

   * - Item
     - Points
     - Bound
   * - Every table of a three-state output: combinational, three_state_enable and
       three_state_disable, delay and transition
     - The grid point at the middle index of both axes, and the centre of the grid cell above
       it, each at an external load of the index less the pin's capacitance
     - 5 % or 2 ps, whichever is larger, against the slowest candidate of the output edge
   * - The output's capacitance
     - A step of 1 ps through the output's 10 kohm pull into the released output with no load
       capacitor, both edges, in every state that releases it. A 50 % delay t gives
       C = t / (R ln 2).
     - 25 % of the simulated figure, which catches a factor of 2. The two definitions differ for
       the output's nonlinear capacitance.
   * - Every output's max_capacitance, two-state outputs too
     - The first slew of the output's tables at an external load of max_capacitance less the
       pin's capacitance, every combinational and enable candidate
     - The greatest output slew within 5 % or 2 ps of max_transition, whichever is larger

Side states range over the inputs that the output's function and three_state read, and every
other input is held low. ``make playback`` plays ebufn_8 from the cell library, and ``make
playback-blocks`` plays the gray box of section 15 from its core netlist. A point whose run fails
counts as missed, and ``make check`` fails on any miss.

13 Results
==========

Run cells-22a is the main job's characterisation of the cells, ``make cells-all report playback``
with two workers in a clone of main at b47fb6a, from an empty cache, beside the six workers of run
blocks-22a. It characterised all ten cells under the end rule of section 4.5, and runs/cells/
holds its library, digests and report, with the verdict of ``signoff run signoff/cells.toml`` on
that library in the same clone. The table gives its main figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run cells-22a
   * - Cells written, of ten
     - 10, none left out
   * - Tables, of them three-state
     - 66, of them 4 (ebufn_8 TE_B to Z, enable and disable)
   * - Kit median error, signoff's reference check (limit 10 %)
     - 8.02 %
   * - Worst unseen-point error, as a share of the bound
     - 0.47 in delay (o311ai_4 B1 to Y fall, -11.62 ps), 0.43 in slew (the same table, 1.81 ps)
   * - Most points on an axis, and most rounds of a table
     - 14 and 4 (limits 16 and 6)
   * - Largest share of the step test at either corner (limit 1)
     - 0.26 (mux4_1 S1 to X fall, fastest corner)
   * - ngspice runs, of them refinement and step test
     - 34,779, of them 15,848 and 318
   * - Runs made again with a wider window, and at a shorter step
     - 18 and 3,608
   * - Mean CPU of a run
     - 0.233 s
   * - Deck loads (cells plus workers: 12)
     - 11
   * - CPU time of the cells, loads included
     - 8,217 s
   * - Wall time of the characterisation, two workers beside six of run blocks-22a
     - 72 min 52 s
   * - Largest worker
     - 426 MB
   * - Three-state playback
     - 22 points, none missed, and Z's capacitance within its bound
   * - signoff's verdict
     - SIGNOFF OPEN, with 15 arcs items of ebufn_8 on 'tool:' rows, each holding for the index
       offset alone, and the ebufn_8 sense fault caught by the liberty senses item

Every number of the cells in run cells-22a's library lies within 1.09 ps and 0.073 % of run
cells-17's, whose runs lasted a fixed window, over the 9,722 numbers of the ten cells. The largest moves
lie at the slowest corners, 1.09 ps of 1,499.99 ps in a2bb2o_2 and 0.44 ps of 1,500.00 ps in
inv_1, and every other cell's worst move is under 0.05 ps. Each is within the step test's limit of
0.1 ps or 0.1 %. The comparison was made with a script written for it, which read both libraries
and is not committed.

The table gives each cell's runs, CPU time and runs a written table point in run cells-22a, and
the CPU of a run under the fixed window of run cells-17 and under the end rule. A cell's CPU of a
run is its CPU over its runs, loads included. The first five cells are those that CI
characterises.

.. list-table::
   :header-rows: 1

   * - Cell
     - Tables
     - Candidates, tabled
     - Runs
     - CPU (s)
     - CPU a run, cells-17 (s)
     - CPU a run, cells-22a (s)
     - Runs a written point
   * - inv_1
     - 2
     - 2, 2
     - 753
     - 34.7
     - 0.036
     - 0.031
     - 2.21
   * - buf_1
     - 2
     - 2, 2
     - 284
     - 19.9
     - 0.098
     - 0.047
     - 1.99
   * - nand2_1
     - 4
     - 4, 4
     - 1,290
     - 50.7
     - 0.052
     - 0.032
     - 2.18
   * - nor2_1
     - 4
     - 4, 4
     - 1,138
     - 52.0
     - 0.059
     - 0.038
     - 2.14
   * - ebufn_8
     - 6
     - 6, 6
     - 1,030
     - 449.0
     - 0.693
     - 0.425
     - 1.96
   * - a2bb2o_2
     - 8
     - 24, 14
     - 2,379
     - 395.1
     - 0.250
     - 0.163
     - 4.47
   * - mux4_1
     - 12
     - 128, 72
     - 14,122
     - 3,779.4
     - 0.348
     - 0.267
     - 16.85
   * - fa_1
     - 12
     - 36, 22
     - 3,209
     - 1,057.3
     - 0.433
     - 0.326
     - 4.00
   * - o311ai_4
     - 10
     - 34, 22
     - 8,259
     - 1,872.9
     - 0.354
     - 0.225
     - 8.81
   * - xnor3_1
     - 6
     - 24, 11
     - 2,315
     - 505.6
     - 0.295
     - 0.212
     - 5.35

The ten cells take 137 CPU minutes, against 190 in run cells-17, and a run costs 0.233 CPU s
against 0.325 s. The saving is smallest in the cells whose output slews are as long as their
delays, and the stack nodes of nand2_1 and nor2_1 rest only some time after their edge (section
4.5). mux4_1 alone takes 63 CPU minutes. The runs differ from run cells-17's by a few in
a2bb2o_2, mux4_1 and nand2_1, where a figure that moved by femtoseconds changed a choice of the
refinement or of the full tables, and a2bb2o_2 tabled 14 candidates against 15. The five cells of
CI take 4,495 runs and 606 CPU seconds, 10.1 CPU minutes against their budget of 21, and section 14
gives how the other five reach the library in CI.

signoff's reference check names ebufn_8 as the cell furthest from the kit. From signoff's
models/reference.tt_025C_1v80.csv of run cells-22a, its 448 entries of A to Z and the TE_B to Z
enable lie at a median of 25.1 % from the kit's, its cell_fall entries at 5.2 % and its cell_rise
and transition entries at 23.5 to 34.0 %. Both libraries index Z by total load, but Degray writes 15.10 fF for
Z against the kit's 9.75 fF, so at one index Degray simulates 5.35 fF less external load than the
kit did. That weighs most at small loads, where the transitions are short. No further cause was
sought.

signoff applies a table's index as external load, so its items on ebufn_8's A to Z and TE_B to Z
enable tables simulate 15.10 fF more load than the index means. In run cells-22a, 15 of them miss
the bound, by 12.6 to 41.0 ps. For every one of them, the table read at the index plus 15.10 fF
lies within 5 % or 2 ps of signoff's figure: within 1.8 ps on A to Z, and within 5.1 ps on the
enable, whose items allow 2.2 to 22.5 ps, 5.1 ps of the delay TE_B to Z fall between the points
against its 10.4 ps. Each stands in signoff/pending as a 'tool:' row
with both figures, and the playback stands in for them. With the driven phase of run cells-12,
two enable slews lay 4.4 ps and 3.6 ps from signoff's figure at the offset, beyond the bound, and
starting at the rail brought them to 1.6 ps and 0.6 ps.

14 Main job and CI
==================

The main job, ``make sample``, characterises all ten cells, and then the gray boxes of ci_block,
large_block and pulse_block into build/tt_025C_1v80/blocks/degray_blocks_main.lib on one pool
(``make gray-boxes``). signoff/blocks_main.toml, which includes the locked limits of
signoff/blocks.toml, judges those gray boxes against their core netlists (``make signoff-main``),
since a six-cell gray box alone takes signoff about 46 CPU minutes. ``make record-blocks`` then
copies the library, its digests, its report and signoff's last line into runs/blocks. Runs
blocks-22b and blocks-22c made the gray boxes of ci_block and pulse_block this way, and section
15.7 gives their figures. large_block's gray box has not been characterised, and signoff/pending
says so with its estimate.

``make sample`` first prints an estimate, the CPU minutes of every subject in the committed reports
and their sum over the workers, and names each block that has no committed figure. From the
committed reports of runs cells-22a and blocks-22c it gives 397 CPU minutes for the ten cells and
the two gray boxes, 50 minutes on eight workers, and names large_block. A block's committed CPU
counts only the runs that its run simulated, not those that the result cache served, so the estimate
of a block falls short of a run with an empty cache. The committed report of run blocks-22c gives
259.7 CPU minutes for ci_block and none for pulse_block, where section 15.7 gives 824.3 for the two
blocks from an empty cache, and signoff/pending carries the gap as degray:estimate. Each arc prints
a line once validation has made its tables final, and each subject a line as it finishes.

CI, through ``make check``,
characterises inv_1, buf_1, nand2_1, nor2_1 and ebufn_8, and reads a2bb2o_2, mux4_1, fa_1,
o311ai_4 and xnor3_1 from runs/cells/degray_cells.lib, the library that the main job wrote in the
run recorded there, as architecture section 7 allows for cells that the CI budget cannot hold.
signoff then judges the whole library, and its rebuilt item holds the five cells of CI to the
recorded library. ebufn_8 stays in CI because the build of its planted fault must find its runs
in the result cache. Cells read from the sample are written through the same writer, and a
template is told apart by its printed indexes, so the merged library equals the main job's byte for
byte.

The result cache keys every included file by its content, not its path. signoff's fault build runs
in a copy of the project in another folder, builds the command afresh there, and finds every run
of the five CI cells in the copied cache.

CI writes the promoted files of ci_block and large_block. When runs/blocks holds the main job's
gray boxes, ``degray block --digests runs/blocks/digests.txt`` recomputes each block's digest, the
one of the table below with the core netlist in place of the cell netlist, from the core netlist
just written, and stops naming every block whose digest differs or is missing. OpenSTA and Yosys
then read the committed library, and a warning fails CI.

A cell read from the sample must have been made as this build would make it. runs/cells/digests.txt,
which ``degray cells`` writes beside its library and ``make record`` copies, holds for each cell a
SHA-256 over the sources in the table below. Before any run, ``degray cells`` computes the digest
of each cell that it takes from the sample and stops, naming every cell whose digest is missing or
differs. A missing or garbled digest file stops it too.

.. list-table::
   :header-rows: 1

   * - Source
     - Taken as
   * - Netlist
     - SHA-256 of build/extracted/CELL.spice as signoff extract wrote it
   * - Deck template
     - SHA-256 of decks/cell.sp
   * - Options
     - the deck's .option line, the tolerances of section 4.1 included
   * - Step rule
     - the rule's numbers, and a SHA-256 of src/arcs/step.h and step.cpp made at build time
   * - Measurement
     - the measurement digest of the result cache (section 4.6)

15 Gray boxes
=============

15.1 Pair block
---------------

The pair block is the gray box that CI characterises and signs off. Its netlist
tests/cases/blocks/pair_block/pair_block.v holds an a2bb2o_2, u1, whose output drives the A input
of an ebufn_8, u2. u1's B2 is tied high, so X is C | (!A & !B), and the arc from C holds three side
states. tests/cases/blocks/generate_blocks.py writes its wiring on a 400 um by 20 um outline. The
table gives its ports.

.. list-table::
   :header-rows: 1

   * - Logical port
     - Physical ports
     - Direction
     - Wiring
     - Cell pin
   * - A
     - A_W, A_E
     - input
     - met2 trunk across the block at y = 18 um, one branch down to u1
     - u1 A1_N
   * - B
     - B
     - input
     - met3 from the north edge over the A trunk
     - u1 A2_N
   * - C
     - C
     - input
     - met3 from the north edge over the A trunk
     - u1 B1
   * - OE_B
     - OE_B
     - input
     - met1 from the west edge
     - u2 TE_B
   * - X
     - X
     - output, two-state
     - met3 to the north edge, with a met1 branch to u2
     - u1 X
   * - Z
     - Z_W, Z_E
     - output, three-state
     - met2 trunk at y = 3 um, 15.1 um west and 384.9 um east of its tap
     - u2 Z

X also feeds u2, so the cut takes X at its driver. u2's A moves to a core net of its own behind the
gray-box input X_fb, and the promoted SPEF joins X_fb to the net X. OpenSTA then times Z from the
loaded X. Every wire of the block reaches a port net, so in run ci-18b all 124 wire sections and
vias went to the SPEF, and each gray-box pin sits on its cell's pin. The gray box has the pins
below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - function
     - three_state
   * - A, B, C, OE_B, X_fb
     - input
     -
     -
   * - X
     - output
     - (C|(!A&!B))
     -
   * - Z
     - output
     - X_fb
     - OE_B

Three contexts come with the block, for the interface comparison of architecture section 4.6.
typical.sdc drives A_W, B, C and OE_B with 50 ps edges and loads every output with 5 fF.
far_load.sdc drives A_E and the other inputs with 200 ps edges, loads Z_E with 60 fF, Z_W with
2 fF and X with 20 fF. slow_heavy.sdc drives A_W and the other inputs with 800 ps edges 100 ps
after the virtual clock, loads Z_W and X with 100 fF and Z_E with 50 fF, and asks for every output
500 ps after it. Each leaves the other port of A open. ci_block has the same three, with CO in
place of X. The Foliation and promotion datasheet gives what the far-port load shows about the
promotion faults.

15.2 Method of a gray box
-------------------------

A gray box goes through the stages of a cell, sections 4 to 11, with the differences below. The
stages are the same code for both, one file a stage under src/arcs.

Functions and candidates come from the block functions, the cell functions substituted along the
netlist, and candidates that set the same side pins on the same cells of their path are merged
into one. An input that reaches no output gives no arc and no error.

A block's output slew at a large load is its driving cell's alone, so the maximum capacitance is
searched once for each state of that cell. Every candidate of an output, disables aside, first
runs at the first slew and load. The candidates are grouped by the levels on the driving cell's
inputs after the edge, with the output edge, and the one with the shortest delay in each group is
searched as section 7 gives. The output's max_capacitance is the least over its groups, and the
searches make the scout curve of the output. No candidate is searched again after the probes,
because every state of the driver has been. In run ci-18b the pair block's X had seven such states
and Z two.

Pin capacitance sweeps the levels of the gray-box inputs that the pin's own cells read, and holds
every other input low. A three-state output's capacitance sweeps the inputs of its driving cell.
On the pair block these took 32 and 4 runs in run ci-18b, where every level of every other input
took 160 and 32 in the scratch run probe, which is not recorded.

A gray box chooses its full tables and check points by two rules that cells do not take, from
the study of section 17. A survivor without a full table is weighed at the centres of the base
grid's cells on the grid's two diagonals, not at every centre. A refinement check point runs only
the candidates that are slowest at a corner of its cell. In study rules-22a the two together
saved 855 of ci_block's 6,587 runs and moved no entry.

A table that misses, at the refinement's closing check, at a validation point or in a failed run,
leaves its arc out of the gray box. The arc is listed with its error in the report and in
left_out.txt, and ``degray block`` ends with exit status 1, so CI fails on it. A cell is still left
out whole, as section 13 gives.

15.3 Pulsing candidates
-----------------------

Reconvergent paths can make an output leave its rail and come back while the block function does
not change (architecture section 4.3, second-review case S2). A side state is a pulsing candidate
when the function has the same value on both sides of the input's edge, the output stays enabled,
and a ternary evaluation cell by cell along the netlist, with each cell's kit function and the
moving input at X, gives X at the output. Its output edge is the edge of its return, rise for an
output that sits high. Pulsing candidates merge by the same path key as toggling ones, and never
with a toggling one. The ternary evaluation follows the kit's functions, which are sums of
products, so a select at X with both data pins high gives X for mux4_1 although the cell may hold
its output. Such a candidate goes to the runs below, which judge it.

Each pulsing candidate is first run at the first load, at the first slew and at
default_max_transition, with 400 samples of its output evenly spread over the run's window in
place of the crossing probes. The peak is the sample farthest from the rail where the output
started. A pulse must reach the slew threshold of its return edge, 20 % of the swing for one that
returns rising and 80 % for one that returns falling, because its return's slew is measured
between both thresholds. A miss is run once more in a window four times wider, since a pulse that
returns through a long branch can lie wholly past a window taken from the output's scout. A
candidate that misses at both slews is dropped, and the report gives its peak. One that misses at
one slew leaves its arc out, since its tables span both.

A kept pulse is then run at loads doubling from the first load at the first slew, and at each
other slew of the base grid at the least load found so far, bisecting down where it falls short,
for the greatest load at which it still reaches the threshold at every base slew. The output's
own load filters a pulse, so that load can lie far under max_capacitance, 3.09 fF against
141.33 fF for one pulse of pulse_block in run blocks-20a, and it ends the load axis of the pulse's
table alone. The output's max_capacitance and every other table keep the driver
states' searches, and the max_capacitance check of section 7 passes over a table that a pulse
ends short. From then on a kept pulse goes through the probes, full tables, refinement and
validation as any other candidate, measured to the last 50 % crossing of its return edge, with its
slew between the last crossings of the two thresholds and its settling at the rail where it
started. A grid point at which it falls short, between the base slews, fails its run and leaves
its arc out with the error.

An arc with a kept pulse is non_unate, since a pulse gives both edges at the output for one edge
of the input. The function of the output need not read that input, and the arc is written all the
same.

15.4 Second simulations
-----------------------

signoff simulates a gray box from its core netlist, but not its three_state_disable tables, not
its max_capacitance, and it loads Z with the index as external load. ``make playback-blocks`` runs
the playback of section 12 on the gray box, from the core netlist that it was characterised on.
It plays every table of Z at two points each, Z's capacitance, and the max_capacitance of X and Z.

15.5 Sign-off
-------------

signoff/blocks.toml judges the gray box against its core netlist (``netlist`` in [library]). It
simulates X's tables as they are, each delay against the slowest side state of the arc, and Z's
against the index as external load. Each Z item that misses the bound for that reason stands in
signoff/pending as a 'tool:' row, with signoff's figure and the table read at the index plus Z's
own capacitance. The two promotion faults of the Foliation and promotion datasheet are planted on
the pair block's Z in this configuration.

15.6 Results
------------

Run ci-22a is ``.ci/run`` on a fresh clone of main at 04938d6 with two workers, beside six
workers of other work on eight cores. It characterised the pair block into
build/tt_025C_1v80/blocks/degray_blocks.lib, and runs/blocks/report.md holds its report with the
verdict of ``signoff run signoff/blocks.toml`` in the same run. The table gives its main figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run ci-22a
   * - Arcs and tables written, of them left out
     - 6 and 12, none left out
   * - Candidates, kept after the probes, fully tabled
     - 16, 16, 15
   * - Maximum capacitance searches, by driver state
     - 9, seven of X and two of Z
   * - max_capacitance of X and Z, as written
     - 282.90 fF and 562.46 fF, Z with its own 15.10 fF
   * - ngspice runs, of them refinement and full tables
     - 2,074, of them 943 and 660
   * - Runs a written table point (goal 2)
     - 2.29
   * - Mean CPU of a run
     - 0.677 s, 0.695 s at the tables' fastest corners and 0.472 s at the slowest
   * - Worst unseen-point error, as a share of the bound
     - 0.40 in slew (X_fb to Z fall, 2.11 ps on 104.8 ps), 0.35 in delay (X_fb to Z fall, -6.25 ps on 353.4 ps)
   * - Largest share of the step test at either corner (limit 1)
     - 0.15 (three_state_enable OE_B to Z fall, slowest corner)
   * - Playback of the gray box, points missed
     - 23 points, none missed, among them X at 1499.0 ps and Z at 1499.9 ps at their max_capacitance against 1500 ps
   * - ``signoff run signoff/blocks.toml``
     - SIGNOFF OPEN, only the eleven 'tool:' rows of Z open, the three fault entries caught

signoff judges every item of X as it is, and each passes, the slowest side state of C to X
included. Eleven items of Z miss the bound because signoff loads Z with the index as external
load, by 11.7 to 40.8 ps. For each of them the table read at the index plus Z's 15.10 fF lies
within 2.6 ps of signoff's figure, against bounds of 3.6 to 11.0 ps, and each stands in
signoff/pending as a 'tool:' row with both figures. The three promotion faults' entries each fail
as they should.

The pair block is over its CI lines of 1,500 runs and 20 CPU minutes. A two-cell block costs a
run about three times a cell's, and each of its 15 fully tabled candidates costs about a cell's
runs: its 49 base points, its 12 validation points, the refinement centres at which it sets a
corner and the points that refinement adds. Run ci-18b, before runs ended at rest and before
the rules of section 17, took 2,186 runs and 34.6 CPU minutes. signoff/pending carries the miss
as degray:budget:pair_block.

15.7 Main job
-------------

The main job's gray boxes of ci_block and pulse_block come from two runs in one clone of main,
each ``make gray-boxes`` with BLOCKS set to the two blocks. Run blocks-22b ran at 1c19b75 from an
empty cache with seven workers, beside two workers of run pair-22c. It wrote pulse_block whole
and left six arcs of ci_block out, A, B and CI to Z rise and to CO rise, because some of their
runs still moved at the end of a window twice as long as the first. A block's run rests only
when its other output does too, and Z moves through the longest path of the block. Run
blocks-22c ran at 6b2c508, which widens such a run up to three times, with eight workers on the
cache of run blocks-22b. It wrote both gray boxes whole. ``make signoff-main`` and
``make playback-main`` ran on its build folder afterwards. runs/blocks/degray_blocks_main.lib
holds the two gray boxes, runs/blocks/digests.txt their digests, runs/blocks/main.report.md the
report of run blocks-22c with signoff's last line, and runs/blocks/main.playback.md the playback.

The report of run blocks-22c gives the CPU of the 2,284 runs that it simulated, and the cache of
run blocks-22b served the other 5,365. The runs and CPU of the table below are those of every run
that run blocks-22c asked for, each with its CPU from the run index of whichever run simulated
it. They are the method's cost from an empty cache, under a load of eight to nine runs on eight
cores. Run blocks-22b also simulated 588 runs of ci_block, 46.5 CPU minutes, that run blocks-22c
did not ask for, since the first runs of the six arcs then passed and changed which candidates
were searched and tabled. The table gives the main figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - ci_block
     - pulse_block
   * - Arcs and tables written, of them left out
     - 10 and 20, none left out
     - 2 and 4, none left out
   * - Candidates, kept after the probes, fully tabled
     - 70, 70, 52
     - 8, 8, 6
   * - Pulsing candidates, kept and dropped
     - 0 and 2
     - 4 and 0
   * - Maximum capacitance searches, by driver state
     - 8, six of CO and two of Z
     - 4
   * - max_capacitance as written
     - CO 141.21 fF, Z 562.26 fF with its own 14.92 fF
     - X 141.33 fF
   * - ngspice runs from an empty cache
     - 6,551
     - 1,098
   * - CPU from an empty cache
     - 788.1 minutes, 7.22 s a run
     - 36.2 minutes, 1.98 s a run
   * - Runs a written table point (goal 2)
     - 4.71
     - 3.68
   * - Mean CPU of a run at the tables' fastest and slowest corners, run blocks-22b
     - 10.82 s over 73 runs and 3.13 s over 64 runs
     - 2.33 s over 14 runs and 2.44 s over 10 runs
   * - Largest share of the step test at either corner (limit 1)
     - 0.14 (three_state_enable OE_B to Z fall, slowest corner)
     - 0.63 (combinational P to X rise, slowest corner)
   * - Worst unseen-point error, delay and slew
     - -13.32 ps (-1.20 %, CI to CO fall) and 14.47 ps (1.73 %, OE_B to Z enable rise)
     - 21.43 ps (1.30 %, P to X fall) and 1.92 ps (1.12 %, P to X fall)

ci_block's 6,551 runs went to full tables 2,489, refinement 2,189, validation 978, the probes 318,
promotion 247, the maximum capacitance searches 186, the step test 104 and the rest 40. 597 of them
were first or second runs whose window proved short, 488 because an inner node still moved and 109
because Z did, and 24 needed a third window. A run at a table's fastest corner costs about three
times one at its slowest. Such a run has the least chunk of 100 ps and ends only when the whole
block rests, and its cost was not broken down further. The lines of architecture section 7 are two
runs a written point and 3 CPU hours, and ci_block misses both, as degray:budget:ci_block records.

Every number of the two gray boxes lies within 8.9e-5 in the library's units, ns and pF, and
within 0.018 % of the library of run blocks-20a, made with fixed windows, and each table has the
same grid.

The four pulses of P in pulse_block are kept. They reach the slew threshold of their return edge
up to 3.09 fF (P rise with Q = 0), 119.87 fF (P fall with Q = 0), 61.97 fF (P rise with Q = 1) and
40.05 fF (P fall with Q = 1), so P to X rise spans loads up to 3.09 fF and P to X fall up to
40.05 fF, while Q to X spans up to max_capacitance. Both P to X arcs are non_unate. In ci_block,
the select of mux4_1 with both data pins high gives X in the kit's function, and the two pulses of
S that it makes are dropped, since Z moves by less than 0.001 of the swing.

``signoff run signoff/blocks_main.toml`` ended SIGNOFF OPEN on the gray boxes of run blocks-22c.
Every item of ci_block's CO and of pulse_block's Q to X passes, and so do the logic and lock
checks. Three kinds of item are open, each in signoff/pending. signoff loads Z with the index as
external load, so 24 items of ci_block's Z miss by 12.5 to 40.9 ps, and for each of them the table
read at the index plus Z's 14.92 fF lies within 3.11 ps of signoff's figure, against bounds of 2.1
to 26.5 ps. Each stands as a 'tool:' row with both figures. signoff takes an arc's edges from the
Boolean function, which holds no pulse, so it finds P to X of pulse_block against the function and
simulates none of it. That item stands as a 'tool:' row, and the unseen-point check of P to X
stands in. large_block is not in the library.

The playback of section 15.4 ran on ci_block's gray box of run blocks-22c with
``make playback-main`` and six workers. It played Z's tables at two points each, Z's capacitance
and the max_capacitance of CO and Z, 55 points in 660 runs and 137.9 CPU minutes beside the two
workers of run ci-22a, and none missed. runs/blocks/main.playback.md holds its report.

large_block has 530 candidates in 36 tables, against ci_block's 70 in 20. The scratch run
large-probe, which is not recorded, took about 8 CPU s a run over its first 42 runs. Scaled from
ci_block by tables its gray box would take about 12,000 runs, and by candidates about 50,000, so
26 to 110 CPU hours at that cost. No run was started for it, and its gray box, with the CO_fb cut
of case S1, stands in signoff/pending as degray:blocks.

16 CI budget
============

``make check`` times each stage with scripts/timed.sh, which adds the user and system time of
every process that the stage started and reaped. signoff's copies inherit the stage log, so each
fault build adds a line of its own, and the figure of a signoff stage less its fault builds is
printed too. The table gives the lines of run ci-22a, two workers beside six of other work on a
machine of eight cores, against the budget of architecture section 7.

.. list-table::
   :header-rows: 1

   * - Stage
     - CPU minutes, run ci-22a
     - Budget line
   * - Build and unit tests (379 tests)
     - 14.09, 10.40 and 3.69
     - 12.6
   * - Extraction
     - 0.18
     - -
   * - Five cells
     - 10.85
     - 21
   * - Cell playback
     - 0.76
     - -
   * - Mapping
     - 0.01
     - -
   * - Promotion of ci_block, large_block and pulse_block
     - 0.25
     - -
   * - Pair block gray box, 2,074 runs, 0.695 s a run at the tables' fastest corners and 0.472 s
       at the slowest
     - 24.02
     - 1,500 runs and 20, so at most 0.8 s a run
   * - Gray box playback
     - 1.28
     - -
   * - Interface subject
     - 0.01
     - -
   * - signoff/cells.toml and signoff/blocks.toml without their fault builds
     - 3.65, 1.61 and 2.04
     - about 6
   * - Fault builds, one of signoff/cells.toml and four of signoff/blocks.toml
     - 1.25
     - 0.8
   * - Total
     - 56.35, 28.2 minutes on two cores
     - 77, about 39 minutes on two cores

The run took 28 min 53 s of wall time. Three lines are missed under this load, the pair block's
runs and CPU, the build with the unit tests, and the fault builds, and signoff/pending carries
them as degray:budget:pair_block and degray:budget:ci-stages. The total stays within its line.
The pair block's runs cost less than the 0.8 s a run that its CPU line needs, and its runs are
over their line. ci_block's lines belong to the main job. Its line of 3 CPU hours for 2,786 runs
needs 3.9 s a run, and section 15.7 gives 10.82 s at its tables' fastest corners and 3.13 s at
the slowest, 7.22 s on average.

The fault builds compile through ccache into a cache under the build folder. The source folder
reaches only src/spice/deck.cpp as a definition, each build takes paths under its own root
relative to its build folder, and every build runs under the locale C.UTF-8, which ccache hashes.
A copy of the project in signoff's folder then compiles every file but the patched one and
deck.cpp to the main build's entries. In run ci-18b the locale was not yet fixed, signoff gave
its copies LANG=C.UTF-8 where CI's shell set none, and the fault build of signoff/cells.toml found
none of its 43 files in the cache and took 3.34 CPU minutes. With the locale fixed, in run ci-18c,
it took 0.14 CPU minutes, and the five fault builds 0.64 CPU minutes in all.

17 Rules of full tables and check points
========================================

Most runs of a gray box write no entry. Section 6.1 weighs every survivor without a full table at
the centres of the base grid, and section 8 runs every tabled candidate at every check point.
``degray rules`` replays other rules for these choices on a run index (section 4.8). It runs the
method under each rule on a pool that serves every run from the index by its stimulus digest, at
the largest step nearest its own, and simulates none. Each table that a rule writes is then read
at the grid points of the library that the indexed run wrote, and its worst move is judged against
0.1 ps or 0.1 % of the entry, whichever is larger. A rule that moves an entry past that limit, or
that asks for a run the index does not hold, is not taken. The table gives the rules tried.

.. list-table::
   :header-rows: 1

   * - Rule
     - What it changes
   * - ties
     - Of candidates within 0.1 ps or 0.1 % of the slowest at a probe, the first alone counts as
       the slowest.
   * - setters
     - A refinement check point runs only the candidates that are slowest at a corner of its cell.
   * - diagonals
     - A survivor without a full table is weighed at the centres of the base grid's cells on the
       grid's two diagonals alone.
   * - setters and diagonals
     - Both of the rules above.
   * - ties, setters and diagonals
     - The three rules together.

Run blocks-22a is ``make gray-boxes`` on ci_block and pulse_block with the code of run blocks-20a,
in a clone of main at a327028, whose code is that run's with the run index and its stimulus digest,
before runs ended at rest. Its library equals that of run blocks-20a byte for byte, and its run
index holds the 8,818 runs of both blocks, 7,196 of them simulated in the run. Study rules-22a is
``make rules`` on that index and library with the binary of main at 1c19b75. runs/rules/rules.md
holds its report. The method's own replay asks for 7,800 runs, not 8,818, because the index serves
each of the 1,018 first runs whose window proved short with the figures of its wider run. The table
gives the study's figures for the two blocks.

.. list-table::
   :header-rows: 1

   * - Rule
     - Runs, ci_block and pulse_block
     - Runs a written point, ci_block and pulse_block
     - Worst move against its limit
   * - method
     - 6,587 and 1,213
     - 4.73 and 4.07
     - none
   * - ties
     - 5,667 and 1,213
     - 4.07 and 4.07
     - 4.11, -0.752 ps in ci_block's A to CO fall_transition
   * - setters
     - 6,284 and 1,146
     - 4.51 and 3.85
     - none
   * - diagonals
     - 6,035 and 1,165
     - 4.34 and 3.91
     - none
   * - setters and diagonals
     - 5,732 and 1,098
     - 4.12 and 3.68
     - none
   * - ties, setters and diagonals
     - 4,572 and 1,098
     - 3.28 and 3.68
     - 4.11, the move of ties

The ties rule drops a candidate that equals the slowest at its probes but not elsewhere in the
table, and is not taken. Gray boxes take the setters and diagonals rules together, as section 15.2
gives. Cells keep the rules of sections 6.1 and 8, with which run cells-22a was made, so no
committed cell changes. None of the rules reaches the goal of two runs a written point. Full
tables alone cost ci_block 2,068 runs for 1,392 written points in the study, and validation 840.
