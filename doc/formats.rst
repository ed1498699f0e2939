.. ---------------------------------------------------------------------------
.. formats.rst     input formats of a block
.. ---------------------------------------------------------------------------

=============
Input formats
=============

1 Scope
=======

This datasheet gives the three files that describe one block to Degray, which are the block
netlist, the wiring file and the context. The cells, their Liberty functions and the Magic tech
file come from the kit. Each reader checks its own file and refuses the first fault it finds with
a message of the form ``FILE:LINE: message``, as a compiler gives it. Nothing is repaired or
guessed.

2 Block netlist
===============

2.1 Form
--------

The block netlist is structural Verilog holding one module. Its body instantiates
sky130_fd_sc_hd cells by their kit names, such as ``sky130_fd_sc_hd__a2bb2o_2``, and connects
them by name through wires and the module's ports. Continuous assignments that join two nets are
allowed. Supply pins are not named, so an instance lists only the cell's signal pins.

2.2 Reading
-----------

Degray reads the netlist through yosys and its JSON writer, with the command below. The JSON file
lands in the run's scratch folder.

.. code-block:: sh

   TERM=xterm TMPDIR=/tmp yosys -q -p 'read_verilog "BLOCK.v"; write_json "SCRATCH/BLOCK.json"'

TERM and TMPDIR are set because yosys-abc hangs when TERM is unset or dumb and TMPDIR is long. read_verilog does not start yosys-abc, but the variables are kept so that every
yosys run of the project has the same environment. A failing yosys refuses the netlist, and the
message carries the last lines of its log.

2.3 Ports, instances and nets
-----------------------------

The JSON is taken apart as the table below gives.

.. list-table::
   :header-rows: 1

   * - Item
     - Taken from
     - Kept as
   * - Module
     - The single entry of ``modules``
     - Block name
   * - Ports
     - ``ports``, in module order
     - Name and direction, input or output
   * - Instances
     - ``cells``
     - Name, cell type and pin-to-net map, sorted by instance name
   * - Instance line
     - The cell's ``src`` attribute, ``FILE:LINE.COL-LINE.COL``
     - LINE, used in every message about the instance
   * - Net names
     - ``netnames``
     - The port's own name for a port's bit, else a name without a leading ``$`` and with
       ``hide_name`` 0, else any name that yosys gives
   * - Constants
     - The bits ``"1"`` and ``"0"``
     - The nets VPWR and VGND

A bit of a multi-bit wire is named ``NAME[INDEX]`` with the index that the Verilog declares.

2.4 Refusals
------------

The netlist is refused in the cases below. A message about a port carries the port's line when
yosys records one and line 1 otherwise, and a message about an instance carries the instance's
line.

.. list-table::
   :header-rows: 1

   * - Case
     - Line in the message
   * - The file holds no module or more than one
     - 1
   * - An inout port
     - The port's
   * - A port of more than one bit
     - The port's
   * - A port tied to a constant or to no net
     - The port's
   * - A pin connected to nothing, to ``x`` or ``z``, or to more than one bit
     - The instance's
   * - An instance of a cell outside the library
     - The instance's
   * - A signal pin of the cell not named by the instance
     - The instance's
   * - A pin that the cell lacks
     - The instance's
   * - A net whose name holds ``$``, which ngspice reads as a comment after white space
     - The instance's
   * - Two nets whose names differ only in case, which ngspice does not tell apart
     - The instance's

The message for a cell outside the library reads, for instance,
``block.v:11: instance u3 is a cell outside the library: sky130_fd_sc_hd__nocell_1``.

3 Wiring file
=============

3.1 Records
-----------

The wiring file BLOCK.wires holds the block's outline, its physical ports, the access point of
each instance pin it wires, and the wire segments and vias between them. It holds one record a
line, and white space separates the fields. A ``#`` starts a comment that runs to the end of the
line, and blank lines are skipped. The table gives the five records. Coordinates and widths are
in um.

.. list-table::
   :header-rows: 1

   * - Record
     - Fields
     - Meaning
   * - ``outline``
     - x0 y0 x1 y1
     - The block's boundary, lower left and upper right corner. Exactly one, before any other
       record.
   * - ``port``
     - logical physical direction layer x y
     - A physical port of the logical port, on the outline's edge. The direction is input or
       output.
   * - ``pin``
     - instance pin layer x y
     - The point where the wiring meets an instance pin.
   * - ``wire``
     - net layer x0 y0 x1 y1 width
     - A horizontal or vertical segment from (x0, y0) to (x1, y1).
   * - ``via``
     - net cut x y [count]
     - A via at (x, y) through the named cut, with count cuts in parallel, 1 when omitted.

A logical port may have several physical ports, one for each edge it reaches. The two records
below give one logical input A that a neighbour may drive from the west or the east edge.

.. code-block:: text

   port A A_W input met2 0   40
   port A A_E input met2 120 40

3.2 Shapes
----------

A wire's shape is its centre line widened by half its width on each side, with no extension past
its ends. Two wires that meet end to end therefore join without overlap, and a wire that ends at
a port or a via stops at that point. A via joins the layer below its cut to the layer above it at
one point. Every comparison of coordinates and widths in the wiring file uses a tolerance of
1e-6 um.

3.3 Layers and cuts
-------------------

Layers and cuts are named as the kit's Magic tech file names them in its types section, by the
type name or any of its aliases. The reader keeps the type name, so ``li``, ``met1`` and ``m1``
are stored as locali, metal1 and metal1. The names in common use are listed below.

.. list-table::
   :header-rows: 1

   * - Kind
     - Written as
     - Type name
   * - Layer
     - li, met1, met2, met3, met4, met5
     - locali, metal1, metal2, metal3, metal4, metal5
   * - Cut
     - mcon, via1, via2, via3, via4
     - viali, via1, via2, via3, via4

3.4 Line numbers
----------------

Every record keeps its line number as its identity, and every message about a record names that
line. Two records of the same kind and fields on different lines are two records.

3.5 Refusals
------------

The wiring file is refused in the cases below, each with the line of the record at fault.

.. list-table::
   :header-rows: 1

   * - Case
     - Message names
   * - A record other than the five
     - The record's name
   * - Too few or too many fields
     - The count found and the count expected
   * - A field that is not a number where a number is due
     - The field
   * - A layer or cut that the tech file does not name
     - The name
   * - A wire of zero or negative width
     - The width
   * - A wire that is neither horizontal nor vertical, or has zero length
     - The fault
   * - A port, pin, via or wire end outside the outline
     - The point
   * - A wire whose shape, half its width to each side, reaches outside the outline
     - The width
   * - A port that is not on the outline's edge
     - The physical port
   * - A direction other than input or output
     - The direction
   * - A logical port given two directions
     - Both lines
   * - A physical port given twice
     - The first line
   * - A via count that is not a whole number of at least 1
     - The count
   * - A record before the outline
     - The record's name
   * - A second outline
     - The first outline's line
   * - An outline whose second corner is not above and right of its first
     - The outline
   * - A file with no record at all
     - The missing outline, at the file's last line or at line 1 when it is empty

3.6 Agreement with the netlist
------------------------------

The wiring file is read without the netlist, so its names are checked against the netlist in a
second step. The cases below are refused with the wiring file's name and the record's line.

.. list-table::
   :header-rows: 1

   * - Case
     - Line in the message
   * - A pin record whose instance the netlist lacks
     - The pin record's
   * - A pin record naming a pin that the instance lacks
     - The pin record's
   * - A port record whose logical port the module lacks
     - The port record's
   * - A port record whose direction differs from the module port's
     - The port record's
   * - A module port with no port record
     - The outline's

4 Context
=========

4.1 Commands
------------

A context file holds the top level's view of the block in a subset of SDC, one file a context.
It gives the slew and arrival at each driven physical input, and the load and required time at
each physical output. Its name is the file's stem. One command takes one line, a trailing
backslash continues it on the next, and ``#`` starts a comment. The four commands of the subset
are listed below. Values are in the library's units, ns and pF.

.. list-table::
   :header-rows: 1

   * - Command
     - Options
     - Ports
     - Sets
   * - ``set_input_transition``
     - ``-rise``, ``-fall``, ``-max``, ``-min``
     - Inputs
     - Slew of the input ramp
   * - ``set_input_delay``
     - ``-clock NAME``, ``-rise``, ``-fall``, ``-max``, ``-min``
     - Inputs
     - Arrival time
   * - ``set_load``
     - ``-pin_load``
     - Outputs
     - Load capacitance
   * - ``set_output_delay``
     - ``-clock NAME``, ``-rise``, ``-fall``, ``-max``, ``-min``
     - Outputs
     - Required time

Each command ends with its value and its ports. The ports are written as ``[get_ports NAME]``,
``[get_ports {NAME NAME}]`` or a bare NAME, and each names a physical port of the wiring file, such
as A_W, never a logical port. The clock name is accepted and not used. A port holds one value for
each command, so commands that differ only in ``-rise``, ``-fall``, ``-max`` or ``-min`` give it
the same value.

4.2 Driven and open inputs
--------------------------

A physical input is driven when the context gives it a set_input_transition or a
set_input_delay. A driven input is an ideal ramp at its physical port in every run. A physical
input with no entry is open, and no source reaches it. At most one physical port of a logical
input is driven in one context, because two driven ports of one net would short two drivers.

4.3 Refusals
------------

The context is refused in the cases below, each with the line of the command. A continued
command takes the line on which it starts.

.. list-table::
   :header-rows: 1

   * - Case
     - Message names
   * - A command other than the four, set_driving_cell among them
     - The command, as outside the context subset
   * - An option other than those of section 4.1
     - The option
   * - A missing value or missing ports
     - The command
   * - A value that is not a number, or a negative slew or load
     - The value
   * - A port that is not a physical port of the wiring file
     - The port
   * - An input command on an output port, or an output command on an input port
     - The command and the port
   * - Two values of one command for one port that differ
     - Both values and the earlier line
   * - Two driven physical ports of one logical input
     - Both ports and both lines

4.4 Driving cells
-----------------

set_driving_cell is refused because the flat reference drives each physical input with an ideal
ramp. A driving cell would add a cell's delay in OpenSTA that the flat run never sees, and a
context that names inv_1 adds 41 to 70 ps in this way (Design review, section 2, finding 4). A
context may name a driving cell only once the flat reference places that cell at transistor
level.
