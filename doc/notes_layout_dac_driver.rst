Switch driver layout notes
==========================

The switch driver ``dac_driver`` is drawn once by the Magic Tcl script
``layout/dac_driver.tcl`` and placed twelve times by the core, one copy above each array
column, between the latch and the switch gates. The script places the kit's device generators,
draws every wire by coordinates and writes ``build/layout/dac_driver.gds``. You build it with
``make build/layout/dac_driver.gds`` and its picture with ``make doc/layout_dac_driver.png``.
The cell is exactly one column pitch wide and 5.90 um high, 31.46 um by 5.90 um (185.6 um2).

.. figure:: layout_dac_driver.png

   ``build/layout/dac_driver.gds`` as ``layout/plot_block.py`` draws it, from the script in this
   release. It was not made from a simulation run.

Placement
---------

The two inverters stand mirror-symmetric about the cell's vertical axis (x = 15.73 um), the
inverter for SN on the left and the one for SP on the right. Each inverter is a pfet in the
lower row and an nfet above it on the same gate line, with its drain strip towards the axis and
its source strip outward. The generators draw no guard rings here. The n-well covers the lower
row and the VDDA tap line, and a p-tap line lies under the VSS rail.

.. list-table:: Devices
   :header-rows: 1

   * - Schematic device
     - Drawn as
     - Place
   * - Xsn_p, Xsp_p, pfet_01v8 w=2 l=0.15
     - one finger, gate contact at the upper end only
     - lower row, centre 1.90 um up
   * - Xsn_n, Xsp_n, nfet_01v8 w=1.26 l=0.15
     - one finger, gate contact at the lower end only
     - upper row, centre 4.50 um up

Every size is the schematic's, and the extraction gives each device the schematic's junction
areas and perimeters.

Because each device is contacted at one gate end only, its bounding box is not centred on its
gate. The script therefore finds the gate in each placed device and moves the device by it.

Wiring
------

SN and SP leave the bottom edge on metal 2 at 13.47 um and 17.99 um, 2.26 um either side of
the axis. That is where the array's SN and SP pins lie about each column's axis, so a copy whose
axis is placed on an array column meets its switch pair directly, and every copy meets its pair
alike. Q and QB enter from the top edge on metal 2.

.. list-table:: Nets and layers
   :header-rows: 1

   * - Net
     - Layer
     - Route
   * - VDDA
     - metal 1
     - rail 0.48 um wide along the bottom edge, over the n-tap line, with the pfet source strips run down to it
   * - VSS
     - metal 1
     - rail 0.48 um wide along the top edge, over the p-tap line, with the nfet source strips run up to it
   * - SN, SP
     - metal 2
     - column over the inverter's two drain strips, joined to both through via 1, down to the bottom edge
   * - QB, Q
     - poly, metal 1 and 2
     - the two gate contacts of each inverter joined in poly and metal 1 between the rows, a metal-1 stub outward to a metal-2 column that runs up to the top edge

Both rails run the whole width of the cell, so twelve abutted copies form one VDDA rail and one
VSS rail. The p-tap line under VSS ties the substrate and the n-tap line under VDDA ties the
n-well, both inside the cell. Each rail is about 65 squares of metal 1 a copy (about 8 ohm at
0.125 ohm/sq), so the core must strap the abutted rails rather than feed them from one end.

.. list-table:: Ports, labelled on metal in the top cell
   :header-rows: 1

   * - Port
     - Layer
     - Where (um)
   * - Q
     - metal 2
     - top edge, x = 18.91
   * - QB
     - metal 2
     - top edge, x = 12.55
   * - SN
     - metal 2
     - bottom edge, x = 13.47
   * - SP
     - metal 2
     - bottom edge, x = 17.99
   * - VDDA
     - metal 1
     - bottom rail, left end
   * - VSS
     - metal 1
     - top rail, left end

No inner net needs a label, because the bench reads only ports.

The schematic ``spice/dac_driver.spice`` holds only the four transistors, so no estimated wire
load was removed from it. The loads of the routes from the latch to the driver (about 2.6 fF on
each of Q and QB) and from the driver to the switch gates (about 5 fF on each of SN and SP) are
in ``spice/dac_core.spice``.

Own row
-------

The block's own configuration is ``signoff/dac_driver.toml``, and its bench is
``benches/dac_driver_crossing.sp``. The extracted driver is fed as the core feeds it: a
schematic ``dac_latch`` drives Q and QB, clocked by a schematic ``dac_clkbuf`` from the bench
clock (100 MHz, 100 ps edges through 200 ohm), with the other eleven latches and the two
35 fF spine loads on the clock lines. D toggles every period through 500 ohm with 150 ps edges,
1 ns after each rising edge. VDDA and VDDD each come through 1 ohm. Q and QB carry their
2.6 fF route loads, and SN and SP carry their 5 fF route loads (cap_mim_m3_1 w=1.5 l=1.5) and a
switch pair of nfet_01v8_lvt w=4 l=0.15 nf=2 whose sources meet at a tail fed by 125 uA, with
a 400 ohm load from each drain to VDDA. Every latch starts from ``.ic`` holding a zero.

The bench checks that the driver holds SN low and SP high until the first falling edge, and
that SN follows the bit taken at each of the four falling edges 1 ns before the next one. For
each edge it takes the time and level at which SN and SP cross and the tail's lowest point in
the 2 ns after the edge. It stops with no figures if any measure misses its event.

.. list-table:: Figures of ``driver_crossing``
   :header-rows: 1

   * - Figure
     - Meaning
   * - crossing_fraction
     - lowest crossing level of SN and SP over the four edges, as a fraction of VDDA (``{vdd}``)
   * - crossing_fraction_max
     - highest crossing level over the four edges
   * - clock_to_crossing_ns
     - longest delay from the 50 % point of the falling CLK at the pin to the crossing
   * - tail_min_v
     - lowest tail voltage over the four edges

.. list-table:: The row
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - driver_crossing_fraction
     - driver_crossing.crossing_fraction
     - at least 0.8

The switches are nfets, so the gates must cross high, where both switches still conduct. A low
crossing turns both off at once, and the tail under the pair falls towards the cascode's limit.
The headroom budget (architecture, section Budgets) asks for a crossing near 80 % of the supply
or higher at ss_cold, which gives the limit. The crossing falls steeply with the load on the gates. With
ideal capacitors added in scratch copies of the bench (not kept), 20 fF more on each gate gave
0.761 at tt, 0.780 at ss_cold and 0.754 at ff_hot, and the tail at ss_cold fell to 0.433 V
against 0.675 V. 10 fF on SN alone gave 0.815 at tt and 20 fF on SN alone 0.681. A layout
that adds about 15 fF to each gate, or about 12 fF to one, therefore fails the row. Load on Q
and QB raises the crossing instead and lengthens the delay (20 fF on each gave 0.998 and
1.02 ns at ss_cold), which this row does not catch.

Results
-------

.. list-table:: ``signoff run signoff/dac_driver.toml -j 2 --out build/signoff/dac_driver``, ended SIGNOFF PASS
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit KLayout deck
     - no violation
   * - DRC, Magic full rules
     - no errors
   * - LVS, Magic and netgen
     - 4 devices and 6 ports match
   * - Area
     - 185.6 um2 (31.46 um by 5.90 um)
   * - Extracted wiring
     - 10.7 fF in all, 6.3 fF of it between the two rails, 1.5 fF on each of SN and SP
   * - driver_crossing_fraction
     - met at all five corners, 0.933 at worst (ff_hot)

.. list-table:: ``driver_crossing`` in the same run, extracted driver
   :header-rows: 1

   * - Corner
     - Crossing (of VDDA)
     - Delay (ns)
     - Tail minimum (V)
   * - tt
     - 0.950
     - 0.433
     - 0.899
   * - ss_cold
     - 0.973
     - 0.683
     - 0.675
   * - ss_hot
     - 0.959
     - 0.641
     - 0.716
   * - ff_cold
     - 0.936
     - 0.305
     - 1.084
   * - ff_hot
     - 0.933
     - 0.472
     - 0.826

The crossings of the four edges agree within 0.0006 at every corner, so SN and SP, whose
wiring is mirrored, switch alike in both directions. The longest delay, 0.683 ns at ss_cold, is
inside the clock path's budget of 1.0 ns. The same bench on the schematic (``signoff sim ...
--schematic`` at each corner) gave crossings of 0.956, 0.977, 0.963, 0.944 and 0.939 and delays
of 0.417, 0.659, 0.619, 0.293 and 0.455 ns in the same order, so the drawn wiring costs 0.004
to 0.008 of crossing and 12 to 24 ps.

The run notes the bench's own kit devices (latches, clock buffer, switch pair and MIM loads),
which are in no layout, and that mismatch was not simulated.

One slip was drawn in a scratch copy of the script, which is not kept. With Q and QB swapped
(SN driven from Q), LVS fails and the bench stops at tt, because SN starts high.

Design failures
---------------

Devices moved off their rows
   The first layout failed DRC at the p-tap line (difftap.3, poly.5, li.3 and met1.2). The
   script centred each device's bounding box on its row, and a device contacted at one gate end
   only is not centred in its box, so the nfets sat 0.16 um too high and the pfets too low. The
   script now finds each device's gate and places the device by it.

Gate contacts too close
   The pfet's upper gate contact and the nfet's lower one were 0.105 um apart, below the
   spacing of licon (0.17 um), li (0.17 um) and mcon (0.19 um). The pfet row was lowered by
   0.1 um.

Poly pads 0.045 um apart
   The two gate pads of each inverter then stood 0.045 um apart (poly.2). Both are on the same
   net, so a poly bridge now joins them.

First falling edge missed (testbench)
   The first bench took the falling edges to start at 5 ns, but the clock starts low and first
   falls at 15 ns, so every edge was counted one late. Its state check found SN low where it
   expected it high and stopped the run. The edges are now counted from 15 ns.

Not yet run
-----------

The core still simulates the schematic of dac_driver in ``signoff/tubsteerdac.toml``, because
that configuration has no layout key for it yet. The core's settling and clock_window benches
were not run with this extraction. Mismatch, the corner crossings, VDDD away from VDDA and wire
resistance (the extraction is capacitance only) were not run on this layout, and antenna and
density rules were not checked. The latch's Q and QB exits and this cell's inputs are not yet
at the same x, so the core must join them.
