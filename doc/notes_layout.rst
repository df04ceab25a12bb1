Array layout notes
==================

The unit cell array ``dac_array`` is drawn by one Magic Tcl script, ``layout/dac_array.tcl``.
It places the kit's device generators, draws every wire by coordinates and writes
``build/layout/dac_array.gds``. You build it, with the picture ``doc/layout_array.png``, by
running ``make layout``. The picture shows the whole row on top and, below it, the three centre
columns with metal 3 and above left out.

Placement
---------

The array is one row of fourteen columns at a pitch of 31.46 um, one unit cell a column. Each
column holds the source (nfet_01v8, w=6.5 um a finger, l=3.5 um, nf=8) at the bottom, the
cascode (nfet_01v8, w=4 um a finger, l=0.5 um, nf=4) above it and the switch pair
(nfet_01v8_lvt, w=2 um a finger, l=0.15 um, nf=2 each) on top. Every device keeps the
generator's own guard ring. The pitch equals the source's ring, so neighbouring sources share
one ring side, and the cascode and switch rings are stacked so that their touching sides
coincide. The generator is told to leave out the contacts on the side that lies on another
ring (``gbc 0`` on the cascode and switches, ``grc 0`` on the switches), because two contact
rows at different places on one tap would overlap.

.. list-table:: Columns from left to right
   :header-rows: 1

   * - Column
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
   * - Role
     - dummy
     - L8
     - L6
     - L4
     - B1
     - B2
     - B1
     - B3
     - B1
     - B2
     - B1
     - L5
     - L7
     - dummy
   * - Cell
     -
     - 11
     - 9
     - 7
     - 0
     - 4
     - 1
     - 6
     - 2
     - 5
     - 3
     - 8
     - 10
     -

Column 7 is the centroid of bits 1 to 3, and the VSS connection point sits on it.

Wiring
------

Within a column the source's four drain strips and the cascode's three source strips meet on
a metal-2 bar (``mid``). The cascode's two drain strips and the outer strips of both switches
meet on a second metal-2 bar (``tail``), which carries the label ``tail0`` to ``tail11``, so
that a bench can probe ``v(xdut.xarray.tail0)`` in the extracted array. The two gate contacts
of each switch sit at opposite ends of its fingers, because the generator interleaves them at
l=0.15 um, and a metal-1 loop around the outer side of the switch joins them. The switch's
middle strip is its drain, which keeps the output's junction area to one strip.

.. list-table:: Nets and layers
   :header-rows: 1

   * - Net
     - Layer
     - Route
   * - VG
     - metal 1
     - bar along the row over the sources' top gate contacts, columns 1 to 12
   * - VCAS
     - metal 1
     - bar along the row over the cascodes' top gate contacts, columns 1 to 12
   * - OUTN, OUTP
     - metal 3
     - buses 0.8 um wide along the row, with a VSS shield on both sides of each
   * - SN0 to SN11, SP0 to SP11
     - metal 2
     - from each switch's gate loop up to the top edge
   * - LN4 to LN8, LP4 to LP8
     - metal 2
     - from the ladder columns' switch drains up to the top edge
   * - VSS
     - metal 3, 4 and 5
     - band and straps over the sources, fed at column 7

Every port is a pin label in the top cell. VG and VCAS are labelled at the left end of their
bars, OUTN and OUTP at the left end of their buses, the switch gates and ladder nodes at the
top edge, and VSS on metal 5 over column 7.

Matching
--------

Bits 1 to 3 share one centroid at column 7. Bit 1's cells stand at columns 4, 6, 8 and 10, bit
2's at 5 and 9 and bit 3's at 7, so a linear gradient along the row leaves the 4-2-1 ratios
untouched. The ladder cells take the outer columns, where each carries at most half a unit's
weight. Dummy columns at both ends close the rows of sources, cascodes and switches, with every
terminal of each dummy tied to VSS.

The P switch is a mirrored copy of the N switch, so the pair is symmetric about the column's
axis, and both gate loops lie on the outer sides. OUTN and OUTP are buses of the same width,
length and metal. Each has a VSS neighbour on metal 3 at 0.5 um on both sides, and the
metal-4 and metal-5 straps stop 2.4 um below OUTN. The extraction gives OUTN 95.5 fF and OUTP
95.1 fF of wiring, and 1.0 fF between the two.

VSS drop
--------

The array sinks 1.5 mA into VSS at every code (twelve units of 125 uA). The capacitance-only
extraction does not show the drop along VSS, so it was computed by hand from the sheet
resistances in the kit's Magic technology file (extraction style ngspice).

.. list-table:: Sheet resistances used
   :header-rows: 1

   * - Layer
     - Nominal (mohm/sq)
     - High variants hrhc, hrlc (mohm/sq)
   * - metal 1
     - 125
     - not used
   * - metal 3
     - 47
     - 56
   * - metal 4
     - 47
     - 56
   * - metal 5
     - 29
     - 36

Every source reaches the VSS band through its own identical stack (its five VSS strips, via1
and via2), and every source carries the same current, so these paths add the same drop to each
source and only the shared straps differ. The metal-3 band is 16.99 um wide and the metal-4
and metal-5 straps are 15.09 um wide, stitched by via3 and via4 in every column, which gives
0.83 mohm per um of row (0.026 ohm a column) at nominal values. The straps are fed at one
point, the VSS pin over column 7. Each source was taken as five current sinks at its VSS
strips (1/8, 1/4, 1/4, 1/4 and 1/8 of 125 uA), the strap voltage was summed segment by segment
from the feed, and each source's drop is the current-weighted mean over its strips.

.. list-table:: Largest VSS difference between two unit sources at full scale
   :header-rows: 1

   * - Sheet resistances
     - Worst difference
     - Between
   * - nominal
     - 0.064 mV
     - column 1 (0.069 mV) and column 7 (0.005 mV)
   * - high variants
     - 0.078 mV
     - the same columns

Both are below the 0.1 mV that "tubsteerdac architecture" (section "Layout of the array")
allows. Within bits 1 to 3 (columns 4 to 10) the drops
are 0.049, 0.036, 0.020, 0.005, 0.016, 0.029 and 0.039 mV at nominal values, nearly symmetric
about the centroid. A metal-1 rail 2 um wide would drop 5.2 mV from column 1 to the feed.

Results
-------

These results come from ``signoff run signoff/dac_array.toml`` as run by ``bash .ci/run`` on a
fresh clone of this release, which ended SIGNOFF PASS. In that run every corner's VDDD equals
its VDDA. An earlier run, with a bench include that held VDDD at 1.8 V at every corner, gave
0.023 to 0.036 LSB.

.. list-table:: Sign-off of the drawn array
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit KLayout deck
     - no violation
   * - DRC, Magic full rules
     - no errors
   * - LVS, Magic and netgen
     - 56 devices and 39 ports match, circuits match uniquely
   * - Area
     - 9430 um2 (440.86 um by 21.39 um)
   * - Extracted wiring
     - 883.3 fF in all
   * - Planted fault
     - caught by LVS

.. list-table:: array_superposition_lsb on the extracted array (at most 0.25 LSB)
   :header-rows: 1

   * - Corner
     - Error (LSB)
   * - tt
     - 0.037
   * - ss_cold
     - 0.029
   * - ss_hot
     - 0.056
   * - ff_cold
     - 0.048

The array's bench includes ``spice/dac_core.spice``, so the other blocks of the core are
simulated from their schematics there. The run notes them as kit devices that are in no
layout. Mismatch was not simulated in this row.

The schematic ``spice/dac_array.spice`` lost its estimated wire-load capacitors, which the
extraction replaces and which would fail LVS. Nothing else in it was changed.

The planted fault ``tests/faults/layout_open_source_finger.patch`` stops the loop over the
sources' drain strips one strip early, so two fingers of every source have an open drain. LVS
reports 36 nfet_01v8 in the layout against 24 in the schematic.

Design failures
---------------

VSS pin not made a port
   The first VSS pin box covered the whole band over column 7, which also holds the label
   ``tail6``. Magic's ``port make`` then refused with "Exactly one label may be present under
   the cursor box" and went on without an error. The pin box now stops below the tail bars.

Output buses side by side
   The first buses lay 0.4 um apart on metal 3 with the VSS band below OUTN only. The extraction
   gave OUTN 101.5 fF and OUTP 82.5 fF, with 41.9 fF between them, because only OUTN had a VSS
   neighbour and the two buses faced each other along the whole row. A metal-3 VSS shield now
   runs between the buses and another above OUTP.

Straps ending next to OUTN
   With the shields in place and the metal-4 and metal-5 straps ending 0.5 um below OUTN, the
   extraction gave OUTN 105.1 fF and OUTP 96.6 fF. The edge of the straps added fringe
   capacitance to OUTN alone. Straps over the whole block matched the buses (139 fF and 141 fF)
   but added about 45 fF to each output. The straps now end 2.4 um below OUTN, which gives 95.5 fF
   and 95.1 fF and keeps the VSS drop below 0.08 mV.
