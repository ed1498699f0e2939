.. ---------------------------------------------------------------------------
.. promotion.rst     foliation and promotion of a block's port wiring
.. ---------------------------------------------------------------------------

=========================
Foliation and promotion
=========================

1 Scope
=======

This datasheet describes how ``degray block`` turns a block's netlist and wiring into three
files under build/tt_025C_1v80/blocks/. BLOCK.sp is the core netlist behind the gray box,
BLOCK_flat.sp is the whole block with every wire, and BLOCK.spef holds the promoted port wiring.
The input formats are given in the Input formats datasheet. The gray box's Liberty cell is not
built yet, so nothing here is characterised, and signoff/pending lists that part. The figures of
section 10 name the run that made them.

2 Layer values
==============

The tech reader takes its values from the kit's Magic tech file, sky130A.tech, in the extract
section's style ngspice and its default variant. The file gives resistance in mohm and
capacitance in aF, and the reader converts both once, to ohm and F. The values it reads for the
routing layers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 14 14

   * - Layer
     - Sheet (ohm/sq)
     - Area (aF/um2)
     - Perimeter (aF/um)
     - Sidewall (aF)
     - Offset (um)
   * - li
     - 12.8
     - 36.99
     - 40.70
     - 25.5
     - 0.14
   * - met1
     - 0.125
     - 25.78
     - 40.57
     - 44
     - 0.25
   * - met2
     - 0.125
     - 17.5
     - 37.76
     - 50
     - 0.3
   * - met3
     - 0.047
     - 12.37
     - 40.99
     - 74
     - 0.40
   * - met4
     - 0.047
     - 8.42
     - 36.68
     - 94
     - 0.57
   * - met5
     - 0.029
     - 6.32
     - 38.85
     - 155
     - 0.5

The cuts are mcon at 9.3 ohm, via1 at 4.5 ohm, via2 and via3 at 3.41 ohm and via4 at 0.38 ohm for
one cut. The sidehalo is 8 um. The overlap capacitance between two layers on adjacent planes is
the file's defaultoverlap value, 133.86 aF/um2 for met2 over met1.

3 RC network
============

3.1 Nodes and sections
----------------------

Every wire end, pin, port and via of a net is a point on its layer. A wire whose centre line holds
a point of its own net and layer is split there, so a branch that ends on a trunk makes a T. Each
piece is cut into equal pi sections of at most 10 um. Points that coincide on one layer are one
node. A node takes the name NET:N, with N counted from 1 in the order the wire records give, and
a physical port's node takes the port's name. An inner net with no wiring joins its pins at one
node named after the net.

A section of length l and width w has the resistance sheet x l / w between its ends and half its
area capacitance, area x l x w, at each end. A via joins the nodes of its two layers through the
cut's resistance divided by its count.

3.2 Capacitance to the substrate
--------------------------------

Each side edge of a section adds its perimeter capacitance, and each end of a wire record adds
perimeter x w. A shape on the same layer within the sidehalo that faces an edge shields part of
that edge's fringe from the substrate. Along the part of the edge that a shape faces at a distance
d, the edge keeps the share (2 / pi) atan(m d) of its perimeter capacitance, with m = 0.02 x the
area capacitance in aF/um2, per um. This is the rule of Magic's extraction, and m is 0.35 per um
on met2. Without it, two met2 wires 100 um long and 0.5 um apart would carry 7.81 fF each to the
substrate by hand, where Magic extracts 4.45 fF (run magic-1, section 9).

3.3 Coupling
------------

Two parallel sections of two nets on one layer, whose shapes lie s um apart with s no more than
the sidehalo, couple by sidewall x L / (s + offset), where L is the length over which they face
each other. A part of that length where a third shape on the layer lies between them is left out,
because the third shape shields them. The capacitance is split in two halves, one between the
sections' lower ends and one between their upper ends.

Two sections of two nets that cross on layers of adjacent planes couple by the overlap value
times the area of the crossing, between the node of each section nearest the crossing. Shapes of
two nets that touch on one layer are a short, and the block is refused.

4 The cut
=========

4.1 Boundary node
-----------------

A port net is a net that reaches a physical port, and its wiring must be a tree. The cut takes the
smallest subtree that spans the net's instance pins (S) and the smallest that spans its physical
ports (P). When they are disjoint, the boundary node is the node of S nearest P. When they share
exactly one node, that node is the boundary node. When they share more, the block is refused with
an error that names the net. Every wire section on the port side of the boundary node goes to the
SPEF, and every other section stays in the core netlist. A wire record can lie on both sides, and
then each of its sections is written once, on its own side.

4.2 An output that also feeds inner cells
-----------------------------------------

An output net whose driver also feeds inner cells is cut at the driver's pin. The receivers' own
subtree is cut against the subtree that spans the driver and the ports by the rule of section
4.1, and its boundary node becomes a gray-box input pin named after the port with the suffix
_fb. The SPEF holds the driver's tree, the wire to the _fb pin, and both pins, so OpenSTA times
the inner paths from the loaded driver.

4.3 Coupling across the cut
---------------------------

Each share of capacitance belongs to the wire section that gave it, and goes to that section's
side. A coupling capacitor between two promoted sections is written in the SPEF, in the D_NET of
each of its two nets. A coupling capacitor between two kept sections is written in the core
netlist. A coupling capacitor between a promoted and a kept section is written at its full value
to ground on both sides, so that neither net loses it.

4.4 Refusals
------------

The cut refuses the blocks below with an error that names the net. Each refusal has a unit test
in tests/unit/test_wires.cpp.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Case
     - Reason
   * - A net tapped between two of its physical ports, such as tests/cases/blocks/feedthrough
     - S and P share more than one node
   * - Inner receivers of an output that leave the driver's tree at more than one node
     - No single _fb pin serves them
   * - Inner receivers that leave the driver's tree at the driver's own pin
     - The _fb pin would share the driver pin's node
   * - A boundary node that is a physical port
     - The SPEF would join the port and the gray box's pin with no wire
   * - A port net whose wiring holds a loop
     - The cut needs a tree
   * - An input port driven by a cell, an output with no driver or two, an input with no pin
     - No boundary node is defined

5 Written files
===============

5.1 Core and flat netlists
--------------------------

Both netlists begin with the extracted subckt of every cell they use, copied from
build/extracted, so each is self-contained. The core netlist then holds ``.subckt BLOCK``, whose
ports are the gray-box pins in module order, the _fb pins, and VPWR VGND VPB VNB. Each pin's node
is the subckt port of its name, and a comment line ``* boundary PIN NODE`` names the network node
that it stands for. The flat netlist holds ``.subckt BLOCK_flat``, whose ports are the physical
ports and the supplies, with every wire. Ground capacitors go to VGND.

The elements are named so that each can be traced to its wire record, as the table gives.

.. list-table::
   :header-rows: 1
   :widths: 22 22 40

   * - Element
     - SPICE name
     - SPEF entry
   * - Wire section k of the record on line L
     - RWL_k
     - \*RES entry with id L x 1000 + k
   * - Via on line L
     - RVL
     - \*RES entry with id L x 1000
   * - Ground capacitance of a node
     - CGi, node to VGND
     - \*CAP entry with one node
   * - Coupling capacitance
     - CCi, node to node
     - \*CAP entry with two nodes

5.2 Promoted SPEF
-----------------

BLOCK.spef follows IEEE 1481 with the units 1 NS, 1 FF and 1 OHM. Each port net is a D_NET named
after its logical port. Its \*CONN section has a \*P entry for every physical port, with its
coordinates, and an \*I entry for the gray box's pin as ``core:PIN`` and for a _fb pin. Inner
nodes are named NET:N with N an integer, because OpenSTA 3.1.0 drops any other form with warning
1654. The D_NET's total is the sum of its \*CAP entries.

5.3 Stub and harness
--------------------

Until the gray box exists, ``degray block`` writes BLOCK_stub.lib, a Liberty cell with the gray
box's pins and no arcs, and BLOCK_harness.v, a module whose ports are the physical ports. The
harness declares one wire for each logical port, joins the physical ports to it with ``assign``,
and instantiates the gray box as ``core``. A physical port named like its logical port is that
wire already. A context that leaves a physical input open is timed with its own harness and SPEF
(section 6), since BLOCK_harness.v makes an open input a second driver of its net.

6 Read-back checks
==================

Three checks read the written files back by element name rather than trusting the cut. A line
they can't parse, a missing file, subckt or section stops the check with an error. The limits are
those of architecture section 4.2.

.. list-table::
   :header-rows: 1
   :widths: 12 60 14

   * - Check
     - Rule
     - Limit
   * - ledger
     - Every wire section and via of the flat netlist appears once in the core netlist and the
       SPEF together. Every wire and via line of the wiring file has an element in the flat
       netlist, and the flat netlist has no other.
     - exact
   * - charge
     - For every net, port and inner alike, the core's capacitance plus the SPEF's (ground and
       coupling) equals the flat netlist's.
     - 0.01 fF
   * - path
     - For every physical port, the SPEF's resistance from its \*P node to the gray box's pin
       equals the flat netlist's resistance between the port and the boundary node. Both come
       from a solve of the conductance matrix.
     - 1 %

Each check fails on a hand-made broken set of files in tests/cases/readback, with a case just
past its limit and one just inside it (Readback tests in tests/unit/test_wires.cpp). The broken
sets are a wire in both files, a wire in neither, a wiring line missing from every file, a
capacitance 0.02 fF high, a resistance 2 % high, and a port shorted to its pin.

Two planted faults of architecture section 6 test the checks on the written files of the pair
block, whose Z has ports on an asymmetric met2 trunk. Each is a patch under tests/faults that
signoff applies to a copy, and ``make fault-blocks`` builds the copy and runs ``degray block``,
which exits 1 when a check fails, before any run. The table gives the faults and the messages that
signoff/blocks.toml expects.

.. list-table::
   :header-rows: 1
   :widths: 24 36 30

   * - Fault
     - Patch
     - Fails with
   * - port_segment_twice
     - The first promoted wire section of Z is also written in the core netlist.
     - The ledger (``appears 2 times in core and SPEF``) and the charge check (``net Z: core and
       SPEF``)
   * - ports_shorted
     - Z_W and Z_E are joined to ``core:Z`` through 0.001 ohm in the SPEF.
     - The path check (``port Z_E: SPEF``)

The pair block's context far_load.sdc puts 60 fF on Z_E, 384.9 um of met2 from the ebufn_8, so
that a fault on Z moves a large wire part. The table gives the wire part of Z's physical ports in
run wire-1, ``make wire-part`` (tcl/wire_part.tcl) on the gray box and SPEF of run ci-18a, with
OpenSTA's default delay calculator. An Elmore sum over Z's D_NET, with every coupling capacitor
taken to ground, gives the same figures.

.. list-table::
   :header-rows: 1

   * - Port
     - Wire part, rise (ps)
     - Wire part, fall (ps)
     - Bound of the comparison (ps)
   * - Z_W
     - 1.978
     - 1.978
     - 2
   * - Z_E
     - 27.720
     - 27.720
     - 2

Joining Z_W and Z_E to the gray box's pin, as the ports_shorted fault does, takes Z_E's wire part
to near 0 ps in the circuit, a move of 27.7 ps, 13.9 times the bound. OpenSTA 3.1.0 does not show
that move. With the fault's two resistors written last in Z's \*RES section, as the patch writes
them, run wire-1 gave the same figures with and without them, with the default calculator and
with prima alike. A copy with the two resistors written first gave 0.000 ps at Z_W and 27.008 ps
at Z_E. OpenSTA thus keeps one path to each node and drops a resistor that closes a loop, and only
the path check sees this fault. The double-counted segment leaves the SPEF as it is, so it moves
no wire part at any port, and only the ledger and charge checks see it. signoff/pending lists both
limits.

tcl/wire_part.tcl reads the gray box, its harness, the SPEF and the context through
tcl/sta_context.tcl, which tcl/interface.tcl reads as well. For each input that the context
drives, each physical output and each pair of input and output edges, tcl/interface.tcl prints
OpenSTA's worst path as its arrivals at the input, at the gray box's pin and at the port, and its
slack against the virtual clock. This is the subject side of the interface comparator of
architecture section 4.6, and its reference side is not built yet. cmake/interface.cmake runs the
script for ``make interface-subject``, and ``make check`` runs it on the pair block in each of its
contexts. Any OpenSTA warning fails it. The Interface tests of cmake/interface_tests.cmake check
one arrival calculated by hand on the files of tests/cases/wire_part, and four failures, one of
them on absent_port.sdc, a context that loads a port the harness lacks.

An open physical input is no port of the harness. ``degray block`` writes, for each context,
BLOCK.CONTEXT_harness.v with the driven physical inputs and every physical output as ports, and
BLOCK.CONTEXT.spef, in which each open physical input is an inner node NET:N numbered after the
net's other nodes. An undriven input port would be a second driver of its net. The table gives
what that did to the pair block's A_W fall to X rise in typical.sdc, which leaves A_E open. The
OpenSTA runs (run p1-check) timed the gray box of CI run ci-20a, and the flat figure is one
ngspice run of pair_block_flat.sp written for the purpose (run flat-1), with the context's ramp
on A_W, B, C and OE_B low and 5 fF on every output.

.. list-table::
   :header-rows: 1

   * - Files
     - Slew at the gray box's A
     - Arrival at X
   * - Harness and SPEF of every physical port
     - 9 ps, from the undriven A_E
     - 273.5 ps
   * - Harness and SPEF of typical.sdc
     - 51.2 ps, from A_W
     - 289.3 ps
   * - Flat ngspice, run flat-1
     - 50 ps at A_W
     - 289.5 ps

7 OpenSTA reading
=================

OpenSTA 3.1.0 reads each written SPEF on its stub and harness through tcl/read_spef.tcl, run by
cmake/read_spef.cmake. The check fails on any warning or error, on an exit other than 0, and when
the wire capacitance that ``report_net`` gives for a D_NET's net differs from the D_NET's total by
more than 0.002 fF, which is the resolution of its six-digit pF figure. The ReadSpef tests hold a
good SPEF, totals 0.001 fF and 0.003 fF high, a node name that is not NET:N, a pin that the
harness lacks, and a missing file.

8 Test blocks
=============

The project's four test blocks are hand placed in tests/cases/blocks, in rows of 2.72 um on the
0.46 um site grid. Their wiring files are written by tests/cases/blocks/generate_blocks.py. The
table lists them.

.. list-table::
   :header-rows: 1
   :widths: 14 14 50 16

   * - Block
     - Cells
     - What it holds
     - Used by
   * - pair_block
     - 2, a2bb2o_2 driving ebufn_8
     - Four inputs and outputs X and Z. Input A has ports A_W and A_E on a met2 T trunk. Z has
       ports Z_W and Z_E on an asymmetric met2 trunk, 15.1 um and 384.9 um from the ebufn_8. X
       also feeds the ebufn_8 and is cut at its driver with the pin X_fb. The Characterisation
       method datasheet gives its gray box.
     - CI, gray box and promotion faults
   * - ci_block
     - 6, one of each block cell
     - Six inputs, outputs Z and CO. Input A has ports A_W and A_E on a met2 T trunk, 106 um and
       254 um from its branch. Z has ports Z_W and Z_E on an asymmetric met2 trunk, 15.1 um and
       344.9 um from the ebufn_8, which is also the port wire over 300 um. D runs beside Z for
       264 um at 0.5 um. The inner net ``selected`` runs beside A's trunk for 52.7 um at
       0.5 um.
     - CI and main job
   * - large_block
     - 9
     - Ten inputs and three outputs. A fa_1 COUT drives port CO and the CIN of a second fa_1
       whose SUM is port S1 (second review case S1), and P reaches xnor3_1 A directly and its B
       through two fa_1 SUMs (case S2).
     - main job
   * - pulse_block
     - 3, two fa_1 and an xnor3_1
     - Inputs P and Q and output X = !Q on met3 at the north edge. P drives xnor3_1 A directly
       and its B through two fa_1 SUMs (case S2), so P reaches X only as a pulse. The
       Characterisation method datasheet gives its gray box.
     - CI and main job
   * - feedthrough
     - 2 inv_1
     - Input IN with ports at x = 0 and x = 120 um on one met2 trunk, tapped at x = 30 and
       x = 90 um. It is refused, and Cut.FeedthroughTappedTwiceIsRefusedNamingItsNet asserts the
       message.
     - unit test

9 Checks of the model
=====================

The hand calculations and the comparison with Magic below are unit tests in
tests/unit/test_wires.cpp. Each is tight enough to catch a factor of 2.

.. list-table::
   :header-rows: 1
   :widths: 30 40 20

   * - Test
     - Figure
     - Bound
   * - Network.SegmentOnEachLayerMatchesHandCalculation
     - R and ground C of a 10 um segment on li to met5 (met2 at 0.14 um: 8.929 ohm, 790.27 aF)
     - 1e-6 relative, 0.001 aF
   * - Network.SidewallCouplingMatchesHandCalculation
     - Two met2 wires 10 um long, 0.5 um apart: 625 aF
     - 1e-6 aF
   * - Network.OverlapCouplingMatchesHandCalculation
     - met1 crossing met2, both 0.14 um: 2.624 aF
     - 1e-6 aF
   * - Network.ViaIsCutResistanceOverCount
     - Two via1 cuts: 2.25 ohm
     - 1e-9 ohm
   * - Network.MiddleWireShieldsTheOuterPair
     - Three met2 wires at 1 um pitch: no coupling between the outer two
     - exact
   * - Network.TwoWiresAgreeWithMagic
     - Ground and coupling of two wires against Magic's ext2spice, three geometries
     - 2 %
   * - Writer.PromotionReportMatchesHandCalculation
     - The promotion report of tests/cases/wires/one_wire, whose A (20 um of met2) faces Y over
       10 um at 0.5 um: 17.857 ohm, 1.2340 fF to ground with the fringe shielded, 0.625 fF of
       coupling, and the path resistance of each port
     - 0.001 fF, 0.01 ohm

The comparison with Magic runs Magic 8.3 on the kit's tech file in every run of the unit tests.
Run magic-1, ``degray_tests --gtest_filter=Network.TwoWiresAgreeWithMagic`` on a build of
commit 793b590 on this machine, printed the figures below. CI runs the test too but prints its
figures only when it fails.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 17

   * - Geometry
     - Ground, Degray
     - Ground, Magic
     - Coupling, Degray
     - Coupling, Magic
   * - met2, 100 um, 0.14 um wide, 0.5 um apart
     - 4.4480 fF
     - 4.4480 fF
     - 6.2500 fF
     - 6.2500 fF
   * - met2, 100 um, 0.14 um wide, 2 um apart
     - 5.4997 fF
     - 5.4996 fF
     - 2.1739 fF
     - 2.1739 fF
   * - met1, 60 um, 0.14 um wide, 0.3 um apart
     - 2.8999 fF
     - 2.8999 fF
     - 4.8000 fF
     - 4.8000 fF

10 Results
==========

Run blocks-1 was ``make blocks-all RUN=blocks-1`` on this machine. It wrote both blocks, passed
every read-back check, and OpenSTA read both SPEFs with no warning. runs/blocks holds each block's
promotion report, with the records promoted and kept, the promoted R and C of each port net, the
coupling by pair of nets and the path resistance of each physical port. The figures of the run
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Figure
     - ci_block
     - large_block
   * - Wire and via records
     - 96
     - 159
   * - Nodes
     - 226
     - 210
   * - Wire sections and vias, promoted of them
     - 211, 149
     - 186, 68
   * - Coupling capacitors
     - 219
     - 247
   * - Ledger, charge and path rows
     - 211, 13, 10
     - 186, 22, 14

In ci_block the largest promoted port nets are Z with 346.1 ohm of sections, 20.0 fF to ground and
16.6 fF of coupling, and A with 335.9 ohm, 26.7 fF and 3.9 fF. Z_E lies 332.6 ohm from the gray
box's pin and Z_W 38.2 ohm. The coupling between the inner net ``selected`` and A's trunk,
3.29 fF, is written to ground on both sides.

11 Limits of the model
======================

The model leaves out the effects below. Each stands in signoff/pending until it is built or its
size is bounded by the interface comparison.

- The fringe from an edge to a shape of another layer beside or below it (Magic's
  defaultsideoverlap) and overlap coupling between layers that are not on adjacent planes are
  not modelled. A met1 crossing of a met2 wire, both 0.14 um wide, couples 2.6 aF by overlap
  alone, where Magic extracts 33.9 aF with the fringe (Design review, section 6, finding P10).
- The substrate capacitance under a crossing is not reduced by the shape below it.
