.. ------------------------------------------------------------------
.. schematic_redraw.rst  hand-drawn cell schematics and their checks
.. ------------------------------------------------------------------

=====================================
noasettle-pga schematic redraw
=====================================

switches
========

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

cap_array
=========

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
