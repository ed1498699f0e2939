.. ---------------------------------------------------------------------------
.. method.rst     characterisation method of the cell library
.. ---------------------------------------------------------------------------

=======================
Characterisation method
=======================

1 Scope
=======

This datasheet describes how Degray characterises a kit cell into the Liberty cell library
build/tt_025C_1v80/cells/degray_cells.lib. The figures of section 12 name the run that made them.
Blocks, three-state arcs and the promoted wiring are not built yet, and signoff/pending lists them.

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
supply pin, a PWL source on every input and a capacitor on every output. Degray writes one deck a
cell under build/tt_025C_1v80/cells/decks/. A worker process loads it once through ngSpice_Circ,
and every run after that alters the PWL sources and the load capacitors and runs its own tran.
Each worker holds one libngspice with one ngspice thread, and the parent merges the results in the
order of the requests, so the library does not depend on the worker count. A worker that is sent a
run of another deck is restarted first, because libngspice keeps part of every circuit it has
loaded: one worker loading three cell decks in turn took 7, 20 and 42 s, against about 8 s for
each in a fresh process (replayed by hand through ``degray worker``).

The deck's options are ``noinit klu method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17``.

4.2 Input waveform
------------------

The measured input is a straight ramp. Its 20-80 % time equals the table's slew, so the full ramp
lasts the slew times the derate divided by 0.6. The ramp starts 20 ps into the run, after the
operating point. Every other input is held at its side-state level for the whole run.

4.3 Step and window
-------------------

A run's largest step is the least of 10 ps, a tenth of the full input ramp, and a twentieth of
the output slew expected at that point. The expected slew is 0.7 times the slew of the scout curve
(section 7) at the point's load. The first run of the maximum capacitance search has no
neighbour, so it expects 4 ps, half the fastest output slew of the five cells at 0.5 fF in run
cells-1 (8.1 ps). A run whose measured slew asks for a shorter step than it had is
run once more with the measured slew expected. The run ends after the ramp, three expected
delays, four expected slews and 50 ps. The window's expected slew is 1.5 times the scout
curve's plus a fifth of the ramp, and its expected delay is the scout curve's plus half the ramp.

4.4 Failed runs
---------------

A run gives no value when ngspice prints an error or "timestep too small", when the transient
stops before its end, when a vector is missing, when the output does not cross a threshold, or
when the output ends more than 1 % of the swing from its final rail. The error names the deck's
hash, the run's alter list and its tran line. The cell it belonged to is left out of the library
and listed in build/tt_025C_1v80/cells/left_out.txt with the error.

4.5 Result cache
----------------

Measured figures are cached in build/cache/, never vectors. The key is a SHA-256 over the deck's
text and the text of every file it reaches through .lib, .include and .inc, the alter list, the
tran line, the probes and the ngspice version string.

5 Measurement
=============

Crossings are interpolated linearly between time points, and the last crossing in the edge's
direction is taken. Delay runs from the input's 50 % crossing to the output's 50 % crossing.
Slew is the time between the 20 % and 80 % crossings divided by the derate. Pin capacitance is the
integral of the driving source's current over the input ramp divided by the supply.

6 Arcs and candidates
=====================

An arc joins an input to an output whose function depends on it. For every input edge, Degray
enumerates the levels of the other inputs and keeps each assignment under which the output
toggles. Each kept assignment is a candidate, tagged with its output edge. A table holds one
output edge of an arc, and its candidates come from either input edge.

Every candidate is simulated at the four corners and the middle point of the base grid. A
candidate more than 3 % below the slowest, in delay and in slew, at all five probes is dropped.
A candidate that is slowest in delay or slew at one probe at least gets a full table. Every other
survivor is then simulated at the centres of the base grid's cells, and one that lies above the
table there by more than half the bound gets a full table too, before any refinement. Every table
entry is the greatest over the fully tabled candidates, for delay and slew alike.

The timing sense is positive_unate when every candidate gives the input's edge at the output,
negative_unate when every one gives the other edge, and non_unate otherwise.

7 Maximum capacitance
=====================

For each output and output edge, the first candidate of that edge is simulated at the first slew
of the grid (5 ps) while the load grows: 0.5 fF, then 8 fF, then 1.2 times the load at which a
line through the last two points reaches default_max_transition. Once a load is found whose slew
reaches 1.5 ns, ten steps of bisection close in on it. The output's max_capacitance is the lower
end of the final bracket, the least over the two edges. These runs make the scout curve of delay
and slew against load that sets each later run's step and window.

The first candidate need not be the slowest. After the probes, the slowest candidate of each output
edge whose slew at the first slew and the greatest load lies over 1.5 ns is searched the same way,
the output takes the lesser load, and the probes run again on the new grid. The written tables'
greatest slew at the first slew and max_capacitance is a second simulation of the search's end
point, and it must lie within 2 % under default_max_transition or the cell is left out.

8 Grids and refinement
======================

The base grid has 7 slews from 5 ps to 1.5 ns and 7 loads from 0.5 fF to the output's maximum
capacitance, each axis in equal ratios. The load index is the output net's total capacitance.

In each of at most three rounds, the tabled candidates are simulated at the centre of every grid
cell not yet checked and at the midpoints of its two slew edges, and these points join the
table's ledger of check points. The error at a point is the error of bilinear interpolation
against the greatest tabled candidate there, for delay and slew, and the limit is half the bound
(2.5 % or 1 ps, whichever is larger). Every round judges every ledger point against the grid of
the moment, so a miss that an earlier round could not split is judged again. A point splits an
interval as the table below gives.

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

The worst points take the room first. An axis gains at most its remaining room shared over the
rounds left, and no axis grows past 12 points. A split whose axis is full goes to the other axis.
After the third round a closing check adds the points of the new cells and judges the whole
ledger again. A table with a cell centre that still misses, or with a centre miss that no axis has
room to split, leaves its cell out with that error. The specification defines the miss at cell
centres, so only centres gate. The worst edge miss is printed for every table in tables.csv, as
the worst centre miss is.

The slew-edge midpoints are there because the knee of a cell's output slew against its input
slew moves with the load. A sweep of inv_1 A to Y rise at 1.78 fF, replayed by hand through
``degray worker``, kept a 33.6 ps output slew up to a 40 ps input and then rose by about 0.2 ps a
ps. With centre checks alone, run cells-3 left inv_1, nand2_1 and nor2_1 out: their base cells
from 33.5 to 86.6 ps passed at the centre, while cells that later load splits made under them
missed by 1.07 to 1.59 times half the bound. Section 4.3 of the architecture names centres only.
The edge midpoints, the ledger and the early promotion came in through the design review in
doc/design_review.rst, section 3.

9 Validation
============

Twelve validation points a table lie inside the diagonal intervals of the base grid, at a third
and at two thirds of each interval on both axes, the last interval included. They never enter a
table, never steer the refinement and never choose which candidates get a full table. Every
candidate that survived the probes is simulated there.

The unseen-point figure of a table is its worst error over the validation points against the
greatest survivor there. It is held to 5 % or 2 ps, whichever is larger, for delay and slew. A
cell with a table that misses is left out of the library.

10 Step test
============

At each table's fastest corner (5 ps and 0.5 fF), every tabled candidate is run again at half the
largest step. The change in delay and in slew must stay under 0.1 ps, or the cell is left out.

11 Pin capacitance
==================

Each input is ramped at 50 ps, with the outputs at 0.5 fF, under every level of the other inputs.
rise_capacitance and fall_capacitance keep the greatest charge over swing of their edge, and
capacitance is the mean of the two, as the kit writes it.

12 Results
==========

Run cells-6 characterised the five cells with two workers from a fresh clone, in the CI command
``make check``, and ``signoff run signoff/cells.toml`` judged the library it wrote. The table
gives its main figures. runs/cells/report.md holds the full report of that run, and
runs/cells/degray_cells.lib the library.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run cells-6
   * - Cells written
     - buf_1, nand2_1, a2bb2o_2
   * - Cells left out
     - inv_1 (A to Y fall) and nor2_1 (B to Y fall), a cell centre still over half the bound
       after three rounds with both axes at 12 points (1.27 and 1.17 times half the bound)
   * - Kit median error, signoff's reference check
     - 6.94 % (limit 10 %)
   * - Worst unseen-point error of the written tables
     - 0.33 of the bound in delay (buf_1 A to X fall, -5.34 ps), 0.47 in slew (nand2_1 A to Y
       fall, 15.37 ps)
   * - Greatest change of the step test
     - 0.017 ps (limit 0.1 ps)
   * - ngspice runs and mean run time
     - 7,260 runs, 0.224 s a run, and 10 deck loads of 9.9 s each
   * - Wall time of .ci/run with JOBS=2 on this eight-core machine
     - 16 min 17 s
   * - Largest worker
     - 89 MB
   * - signoff's last line
     - SIGNOFF OPEN, on the liberty items of the two cells left out
