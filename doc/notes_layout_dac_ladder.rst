Ladder layout notes
===================

The R-2R output network ``dac_ladder`` is drawn by one Magic Tcl script,
``layout/dac_ladder.tcl``, which places the kit's res_high_po generator, draws every wire by
coordinates and writes ``build/layout/dac_ladder.gds``. You build it with
``make build/layout/dac_ladder.gds`` and its picture with ``make doc/layout_dac_ladder.png``.
The core places the one cell twice, once for each output.

.. image:: layout_dac_ladder.png

The picture shows the whole cell as ``layout/dac_ladder.tcl`` draws it, made by
``make doc/layout_dac_ladder.png`` from the GDS that was signed off below.

Placement
---------

The eighteen units and two dummies come from one call of the generator
``sky130_fd_pr__res_high_po_2p85`` with w=2.85 um, l=4.01 um and nx=20. They stand side by side
at a pitch of 3.33 um inside one shared guard ring, each body vertical, with a head at its top
and bottom. Every head is the generator's own: four contact slots on the poly, li1, a full mcon
array and a metal-1 pad of 2.81 um by 2.045 um. The order keeps each ladder node's three heads
together on one side of the row, with the shunt arm's two units beside the node.

.. list-table:: Units from left to right (T is the termination, S the series arms, A and B the
   two halves of each shunt arm, TA and TB the terminator)
   :header-rows: 1

   * - Position
     - Unit
     - Top head
     - Bottom head
   * - 0
     - dummy
     - VDDA
     - VDDA
   * - 1
     - T
     - OUT
     - VDDA
   * - 2
     - S4
     - OUT
     - L4
   * - 3, 4
     - A4, B4
     - l4h, l4h
     - L4, VDDA
   * - 5
     - S5
     - L5
     - L4
   * - 6, 7
     - A5, B5
     - L5, VDDA
     - l5h, l5h
   * - 8
     - S6
     - L5
     - L6
   * - 9, 10
     - A6, B6
     - l6h, l6h
     - L6, VDDA
   * - 11
     - S7
     - L7
     - L6
   * - 12, 13
     - A7, B7
     - L7, VDDA
     - l7h, l7h
   * - 14
     - S8
     - L7
     - L8
   * - 15, 16
     - A8, B8
     - l8h, l8h
     - L8, VDDA
   * - 17, 18
     - TA, TB
     - th, th
     - L8, VDDA
   * - 19
     - dummy
     - VDDA
     - VDDA

Both heads of each dummy are tied to VDDA, so LVS drops the dummies as shorted devices. The
drawn area is 982.8 um2 (68.25 um by 14.40 um).

Wiring
------

Every head gets the same via1 array (40 cuts) and a metal-2 cover over its pad. Heads that lie
side by side on one net are joined on metal 1 between their pads. Each ladder node's third head
lies across a VDDA head, so the node is carried over it on a metal-3 strap with a via2 array
(24 cuts) at both ends. Each VDDA head runs out on a metal-1 and metal-2 finger to a VDDA rail
above or below the row. The rails are metal 1 to metal 3 stacked with full via arrays, and a
metal-4 plane over the whole cell joins them. The guard ring is tied to VSS on metal 1 at both
ends of the row. The internal nets l4h to l8h and th carry labels too, for the reason given
under design failures.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - OUT
     - metal 2
     - over the top head of S4
   * - L4, L6, L8
     - metal 3
     - middle of the node's strap, bottom side
   * - L5, L7
     - metal 3
     - middle of the node's strap, top side
   * - VDDA
     - metal 4
     - centre of the plane
   * - VSS
     - metal 1
     - left side of the guard ring

Matching
--------

All units are one generator array, so every body, head, contact and pad is identical, and each
active unit has a neighbour on both sides. A linear gradient g of the unit's value per pitch
moves the largest node weight by 24 g LSB and the sum of the ladder's weights (the major carry)
by 85 g LSB in this order. Mismatch between units was not simulated here.

Wiring resistance by hand
-------------------------

Only resistance that differs from arm to arm moves a weight. Adding the same resistance to every
unit scales the whole network and leaves the weights exact. The generator's heads are identical,
so the calculation covers the wiring drawn by the script, from each head's metal-1 pad to its
node's label. The values come from the kit's Magic technology file (extraction style ngspice,
nominal).

.. list-table:: Sheet and cut resistances used
   :header-rows: 1

   * - Layer or cut
     - Value
   * - metal 1, metal 2
     - 0.125 ohm/sq
   * - metal 3, metal 4
     - 0.047 ohm/sq
   * - via1
     - 4.5 ohm a cut
   * - via2, via3
     - 3.41 ohm a cut

.. list-table:: Wiring of one head
   :header-rows: 1

   * - Head
     - Path
     - Ohm
   * - under its node's label (S4 at OUT, B and TB at the shunt's middle node)
     - via1 array, 4.5 / 40
     - 0.11
   * - joined on metal 1 to the labelled head (T at OUT, A and TA at the middle node)
     - pad centre to pad centre on metal 1 (1.6 sq), then the via1 array
     - 0.31
   * - at an end of a node's metal-3 strap (A, and the series arm or TA on the right of the node)
     - via1, via2 (3.41 / 24), half the strap (6.66 um by 2.62 um)
     - 0.31
   * - joined on metal 1 to a strap end (the series arm on the left of the node)
     - metal-1 join, then the strap end's path
     - 0.51
   * - VDDA
     - finger on metal 1 and 2, via2 and via3 into the plane, plane to the pin (0 to 2 sq)
     - 0.31 to 0.40

.. list-table:: Wiring of each arm by hand
   :header-rows: 1

   * - Arm
     - Ohm
     - Ohm a unit
   * - termination T
     - 0.71
     - 0.71
   * - series arm S4
     - 0.62
     - 0.62
   * - series arms S5 to S8
     - 0.82
     - 0.82
   * - shunt arms (two units)
     - 1.04 to 1.13
     - 0.52 to 0.57
   * - terminator (two units)
     - 1.13
     - 0.57

Every arm's wiring a unit lies between 0.52 and 0.82 ohm, so the arms are equal within 0.3 ohm.
With these values the ladder's largest node error is 0.0012 LSB. Arms that differ by up to
1 ohm could give at most 0.022 LSB, at L4.

Extraction
----------

The sign-off extracts the cell with wire resistance (``parasitics = "rc"``). Magic gives each
head 5.33 to 6.10 ohm from its node's label to the resistor body. About 5.2 ohm of that is the
generator's own head (Magic's resistance of the contact slots, li1 and mcon), which is the same
on every unit, and the rest is the wiring above.

.. list-table:: Wiring of each arm in the extraction
   :header-rows: 1

   * - Arm
     - Ohm
     - Ohm a unit
   * - termination T
     - 11.63
     - 11.63
   * - series arm S4
     - 11.05
     - 11.05
   * - series arms S5 to S8
     - 11.28
     - 11.28
   * - shunt arms
     - 21.73 to 22.27
     - 10.87 to 11.14
   * - terminator
     - 22.45
     - 11.23

The arms agree within 0.76 ohm a unit, and the extraction's largest node error is 0.0034 LSB at
tt. The extraction puts more spread on the VDDA heads than the hand calculation does.

The kit's res_high_po model already holds the head's resistance, so the extracted netlist
appears to count the contact twice. The extracted network is 413.4 ohm at OUT at tt against
405.6 ohm for the schematic (1.9 % more). It is the same on every unit, so the weights do not
move, but a core simulated with this extraction would show a full-scale swing about 2 % higher.

Own row and bench
-----------------

The bench ``benches/dac_ladder_weights.sp`` holds six copies of the ladder, each fed from
``{vdd}`` through 1 ohm, with a 1 pF cap_mim_m3_1 on OUT. One operating point sinks the unit
current (125 uA with 1 Mohm in parallel) from OUT in the first copy and from L4 to L8 in the
others. Each node's weight is its drop from the copy's own VDDA pin to OUT, divided by the direct
unit's drop. The feed's 1 ohm is left out, because in the core its drop is common to both outputs
and cancels in the differential output. The bench prints each weight, each error in LSB
(1 LSB is 1/32 of the direct unit's weight) and the largest error, ``error_lsb``.

The row ``ladder_weight_error_lsb`` holds that largest error to at most 0.05 LSB. The limit is a
little over twice the 0.022 LSB that arms equal within 1 ohm could give. It is reached by 3.8 ohm
more in the arm from OUT to L4, and five squares of li1 in that arm (64 ohm) give 0.81 LSB.

Results
-------

These results come from ``signoff run signoff/dac_ladder.toml -j 2 --out
build/signoff/dac_ladder``, which ended SIGNOFF PASS.

.. list-table:: Sign-off of the drawn ladder
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit KLayout deck
     - no violation
   * - DRC, Magic full rules
     - no errors
   * - LVS, Magic and netgen
     - 18 devices and 8 ports match
   * - Area
     - 982.8 um2 (68.25 um by 14.40 um)
   * - Extracted wiring
     - 120.8 fF and 331 resistors
   * - Planted fault
     - caught by ladder_weight_error_lsb at every corner

.. list-table:: ladder_weight_error_lsb on the extraction with wire resistance (at most 0.05 LSB)
   :header-rows: 1

   * - Corner
     - Largest error (LSB)
   * - tt
     - 0.0034
   * - ss_cold
     - 0.0031
   * - ss_hot
     - 0.0029
   * - ff_cold
     - 0.0040
   * - ff_hot
     - 0.0028

The largest error is at L4 at every corner. On the schematic the same bench gives errors below
1e-11 LSB at tt, so the figure is the layout's own.

The planted fault ``tests/faults/dac_ladder_joins_on_li.patch`` joins the heads that lie side by
side on li1 instead of metal 1. DRC and LVS still pass on it, which was checked by hand on a
copy of the project, and each head reached through such a join gains 15 to 20 ohm. The row then
reads 0.067 to 0.094 LSB over the five corners (0.094 at ff_cold).

The schematic ``spice/dac_ladder.spice`` holds no estimated wire loads, so nothing was removed.
The loads of the ladder-to-array wires (about 5 fF a node) stay in ``dac_core``. Mismatch, the
crossings and the core with this extraction were not run.

Design failures
---------------

VDDA heads fed from one edge
   In the first cut only the node heads had via arrays, and each VDDA head reached its rail
   through its metal-1 pad alone, with the ladder nodes crossing on metal 2. The extraction gave
   the VDDA heads up to about 2 ohm more than the node heads, and the row read 0.011 LSB at L4.
   Every head now gets the same via1 array and metal-2 cover, the nodes cross on metal 3, and
   the VDDA plane moved to metal 4.

Unlabelled nets of two heads
   Magic's resistance extraction wrote each unlabelled shunt middle node as one resistor, of
   10.56 ohm for the pairs on the top side and 5.75 ohm for the same pairs on the bottom side,
   and the row read 0.0093 LSB. With a label on every such net, each of their heads gets 5.34 to
   5.37 ohm on both sides, and the row fell to 0.0058 LSB. Moving the OUT label and the middle nodes'
   labels over a head, with the side-by-side joins on metal 1 alone, gave the 0.0034 LSB above.
