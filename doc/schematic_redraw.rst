.. ------------------------------------------------------------------
.. schematic_redraw.rst  hand-drawn cells and their netgen checks
.. ------------------------------------------------------------------

==================================
noasettle-pga cell schematics
==================================

1 Drawing
=========

Every cell (bias_gen, ota_core, cmfb, switches, cap_array and the analog
top pga) is drawn by hand in xschem, and its schematic is the source
that is edited. Signal runs
from left to right, avdd is at the top and avss at the bottom, and
matched devices are placed side by side. The reason for a size is
written as a short note beside the device or its group.

Every device is a kit device placed from the sky130_fd_pr library with
the symbol's own format, so the netlist carries the kit's expressions
for ad, as, pd, ps, nrd and nrs, which ngspice evaluates from W and nf.
MOS devices use the three-terminal symbols (nfet3_01v8, pfet3_01v8 and
their lvt forms), and the bulk is set by the body attribute, which the
symbol prints beside the device. Instance names are the same as in the
cell decks, and so are the names of the internal nets, except the inner
nodes of the resistor strings, which are left unnamed. Resistor strings
are drawn as separate instances rather than instance arrays, because
the benches probe single segments by name (XRK1 and XRD1).

The plain capacitors of the decks are estimated wire loads. They are
drawn with devices/capa.sym beside the net they load and are labelled
as such. They are removed when the block is drawn.

The cell symbols keep their pins and pin order. The symbols of switches
and cap_array are placed in pga at their present pin positions, so a
redrawn symbol of either cell needs the matching labels in pga moved
with it.

2 Equivalence with the cell decks
=================================

Until the redraw the cells were SPICE decks (cells/CELL.cir, two of them
typed out by a script). The redraw was checked once against those decks
before they were removed, so that it changes no device. Each schematic is compared with netgen against the cell deck it was
drawn from. The netlist is made by ``make netlist`` (xschem in batch
mode, one .subckt per file). The reason after each ';' in a deck is
removed first, because netgen reads it as a parameter. Both sides
instantiate the kit devices as black boxes, and netgen compares W, L,
nf and mult through the kit setup. The commands for a cell are:

.. code-block:: sh

   make netlist
   mkdir -p build/lvs
   sed 's/ *;.*//' cells/CELL.cir > build/lvs/CELL.cir
   netgen -batch lvs "build/netlist/CELL.spice CELL" "build/lvs/CELL.cir CELL" \
       $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl build/lvs/CELL.out

The kit setup merges series resistors before matching. Where a cell has
resistor strings, the check is repeated with series merging turned off,
so every segment is matched on its own. That setup file
(build/lvs/strict_setup.tcl) holds:

.. code-block:: tcl

   source $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
   foreach dev {sky130_fd_pr__res_high_po_0p35 sky130_fd_pr__res_high_po_1p41} {
       foreach circuit {-circuit1 -circuit2} {
           catch {property "$circuit $dev" series disable}
       }
   }

A device changed on one side only is caught. With one PMOS width and one
capacitor width edited in a copy of the cmfb deck, the property values
no longer resolve the symmetry of the two sides and netgen reports
swapped outputs instead of a match.

2.1 cmfb
--------

The cmfb schematic was drawn from the deck with md5sum
8d8ec91a26bc9da420eb488355fc86b3. The netgen result is given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - Schematic
     - Deck
   * - Devices
     - 33
     - 33
   * - Nets
     - 17
     - 17
   * - Result
     - Circuits match uniquely
     -

2.2 pga
-------

The pga schematic was drawn from the deck with md5sum
79e5f6963cc0b5737da08c6108a20840. The five cells are compared as black
boxes at this level. The whole stage is also compared with every cell
netlist on one side and every deck on the other, with the strict setup
of section 2, so the switches and cap_array cells are included.

.. code-block:: sh

   for c in bias_gen ota_core cmfb switches cap_array pga; do
       cat build/netlist/$c.spice; done > build/lvs/stage_sch.spice
   for c in bias_gen ota_core cmfb switches cap_array pga; do
       sed 's/ *;.*//' cells/$c.cir; done > build/lvs/stage_cir.spice
   netgen -batch lvs "build/lvs/stage_sch.spice pga" "build/lvs/stage_cir.spice pga" \
       build/lvs/strict_setup.tcl build/lvs/stage.out

The two results are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - Schematic
     - Deck
   * - Devices of pga
     - 5
     - 5
   * - Nets of pga
     - 57
     - 57
   * - Result of pga
     - Circuits match uniquely
     -
   * - Devices per cell in the stage
     - 81, 42, 33, 278, 18
     - 81, 42, 33, 278, 18
   * - Result of the stage
     - Circuits match uniquely
     -

The stage counts are given in the order bias_gen, ota_core, cmfb,
switches and cap_array.

2.3 bias_gen
------------

The bias_gen schematic carries the final sizes of the deck with md5sum
4e83df58f3b5e184189c2353ba12668f. The cascodes MPRC, MPNC and MPLC are
at L 0.6 um, and the weak diodes MPB and MNB and the line cascode MNLC
are resized. Both sides match with no property errors. The results with
the kit setup and with the strict setup are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - Schematic
     - Deck
   * - Devices, kit setup (series strings merged)
     - 63
     - 63
   * - Nets, kit setup
     - 30
     - 30
   * - Devices, strict setup
     - 81
     - 81
   * - Nets, strict setup
     - 48
     - 48
   * - Result, both setups
     - Circuits match uniquely
     -

2.4 ota_core
------------

The ota_core schematic carries the final sizes of the deck with md5sum
19186c2c3be4f4465a4501524f4bc354. The tail, the PMOS and NMOS
cascodes, the sinks and every kick varactor are resized. The gain-1
halves are cross-wired, with XKT1A and XKT1B on the plates ks1a and
ks1b and XKS1A and XKS1B on kt1a and kt1b, so gain 1 raises the tail
as the other gains do. Because kt1a and ks1a are pins, netgen matches
them by name. A copy of the netlist with these plates uncrossed fails
pin matching. Both sides match with no property errors, as given
below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - Schematic
     - Deck
   * - Devices
     - 42
     - 42
   * - Nets
     - 36
     - 36
   * - Result
     - Circuits match uniquely
     -

2.5 switches
------------

The switches schematic is drawn by hand in xschem and is the source of
the cell. Control inputs enter on the left and the switch network sits
on the right, with the bottom-plate ports between its input and
feedback gates. Every logic gate is drawn at transistor level between
its own avdd and avss rails, and the reason for each size is written
under the gate. Repeated gates of the feedback and cross enables and of
the kick drivers are instance arrays on bus nets, so a device such as
``XMTRAN1[2]`` appears in the netlist once for each element.

Every transistor uses the kit's three-terminal symbols (nfet3_01v8,
pfet3_01v8 and their LVT forms) with the body set to avss or avdd and
the kit's own format, so ad, as, pd and ps follow from W and nf. The
eight estimated wire loads are drawn beside the nets they load.

The drawing was compared with the typed deck of the same cell, which
carries comments after a semicolon. Netgen reads the semicolon as a
device, so the comments are stripped from a copy first::

   make netlist
   mkdir -p build/lvs
   sed 's/[[:space:]]*;.*$//' cells/switches.cir > build/lvs/switches.ref.cir
   netgen -batch lvs "build/netlist/switches.spice switches" \
       "build/lvs/switches.ref.cir switches" \
       $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl build/lvs/switches.out

Netgen reported ``Circuits match uniquely`` with no property errors.
The device counts of both netlists are given below. No device was
merged in parallel or in series.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Device
     - Drawing
     - Deck
   * - sky130_fd_pr__nfet_01v8
     - 113
     - 113
   * - sky130_fd_pr__pfet_01v8
     - 113
     - 113
   * - sky130_fd_pr__nfet_01v8_lvt
     - 22
     - 22
   * - sky130_fd_pr__pfet_01v8_lvt
     - 22
     - 22
   * - capacitor (wire load)
     - 8
     - 8
   * - total devices
     - 278
     - 278
   * - nets
     - 139
     - 139

The kit's setup compares W and L but drops nf, so nf was counted
separately. Each of the 270 transistors has nf=1 in both netlists. The
port vcm is not connected inside the cell, in the drawing as in the
deck.

2.6 cap_array
-------------

The cap_array schematic is drawn by hand in xschem. Each side is a row
of four groups (a, b, c and d, of 1, 1, 2 and 4 units), with the bottom
plate of every group on its port above and the top plates on a common
summing-node wire below. Groups c and d are instance arrays of the unit
(``CPC[2:1]``, ``CPD[4:1]`` and their negative-side twins), so each unit
is a separate instance with its own mismatch draw. The bottom-plate and
summing-node loads are drawn beside their nets as estimated wire loads.

The drawing was compared with the typed deck in the same way as the
switches::

   make netlist
   mkdir -p build/lvs
   sed 's/[[:space:]]*;.*$//' cells/cap_array.cir > build/lvs/cap_array.ref.cir
   netgen -batch lvs "build/netlist/cap_array.spice cap_array" \
       "build/lvs/cap_array.ref.cir cap_array" \
       $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl build/lvs/cap_array.out

Netgen reported ``Circuits match uniquely`` with no property errors.
The kit's setup merges parallel MIM units, and the table below gives
the counts before and after that merge.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Device
     - Drawing
     - Deck
   * - sky130_fd_pr__cap_mim_m3_1, as drawn
     - 16
     - 16
   * - sky130_fd_pr__cap_mim_m3_1, merged
     - 8
     - 8
   * - capacitor (wire load)
     - 10
     - 10
   * - nets
     - 11
     - 11

A copy of the netlist with one unit at L = 12 um and one plate load at
18 fF was also compared, to confirm that the check catches a size
change. Netgen matched it with property errors on both.
