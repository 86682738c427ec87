.. ------------------------------------------------------------------
.. schematic_redraw.rst  hand-drawn cells and their netgen checks
.. ------------------------------------------------------------------

==================================
noasettle-pga cell schematics
==================================

1 Drawing
=========

The analog cells cmfb, pga, bias_gen and ota_core are drawn by hand in
xschem, and their schematics are the source that is edited. Signal runs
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

Each schematic is compared with netgen against the cell deck it was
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
