Latch layout notes
==================

The master-slave latch ``dac_latch`` is drawn by one Magic Tcl script, ``layout/dac_latch.tcl``,
which places the kit's nfet and pfet generators, draws every wire by coordinates and writes
``build/layout/dac_latch.gds``. You build it with ``make build/layout/dac_latch.gds`` and its
picture with ``make doc/layout_dac_latch.png``. The cell is one array column wide, so the core
places twelve copies side by side, one above each column, and they abut into one row with
continuous supply rails and clock lines.

.. image:: layout_dac_latch.png

The picture shows the whole cell as ``layout/dac_latch.tcl`` draws it, made by
``make doc/layout_dac_latch.png`` from the GDS that was signed off below.

Placement
---------

The cell is 31.46 um wide and 5.58 um high (175.5 um2). VSS runs along the lower edge and VDDD
along the upper edge, both on metal 1, 0.48 um wide and the full width of the cell. A p-tap line
lies under VSS and an n-tap line under VDDD, and the n-well covers the upper 2.08 um, so every
copy taps its own substrate and well. The devices take the middle 17.65 um of the row, with the
nfets at the bottom and the pfets above them.

The schematic's sizes are kept. Each write stack is one two-finger nfet from the generator with
its two gates left apart, so that the clock device and the data device share their middle
diffusion (the stack's inner node) and the generator puts the clock gate's contact below the
device and the data gate's contact above it. The data inverter and each keeper are a one-finger
nfet under a one-finger pfet, joined by a common gate column and a common drain column.

.. list-table:: Devices from left to right (the master's at 6.9 to 16.1 um, the slave's at 17.0 to 24.6 um)
   :header-rows: 1

   * - Centre (um)
     - Devices
     - Output column
     - Gate columns
   * - 7.27
     - data inverter, nfet 0.42 and pfet 0.84
     - DB
     - D
   * - 9.40
     - master set stack, 1 um
     - MB
     - CKP, D
   * - 11.50
     - master keepers of MB, nfet and pfet 0.42
     - MB
     - M
   * - 13.13
     - master keepers of M, nfet and pfet 0.42
     - M
     - MB
   * - 15.23
     - master reset stack, 1 um
     - M
     - CKP, DB
   * - 17.86
     - slave set stack, 1.5 um
     - QB
     - CKN, M
   * - 19.96
     - slave keepers of QB, nfet 0.42 and pfet 0.84
     - QB
     - Q
   * - 21.59
     - slave keepers of Q, nfet 0.42 and pfet 0.84
     - Q
     - QB
   * - 23.69
     - slave reset stack, 1.5 um
     - Q
     - CKN, MB

The slave is mirror-symmetric about 20.78 um and the master about 12.32 um, apart from the data
inverter at its left end. Every stack has its output column on the side that faces its keepers.

Wiring
------

Every device terminal that leaves the device goes up or down on a metal-1 column. Supply
contacts run straight into their rail. Gate contacts are taken out sideways on li1 for at most
0.69 um and rise on metal 1, beside the device or over its supply contact. The columns meet
metal-2 tracks, one for each net, through a single via1.

.. list-table:: Metal-2 tracks
   :header-rows: 1

   * - Net
     - Height (um)
     - Span
   * - CKN
     - 1.06
     - whole cell
   * - Q
     - 1.94
     - slave
   * - D
     - 2.38
     - master
   * - DB, QB
     - 2.82
     - DB over the master, QB over the slave
   * - M
     - 3.26
     - master to the slave set stack
   * - MB
     - 3.70
     - master and slave
   * - CKP
     - 4.58
     - whole cell

The two clock lines run the full width, so the twelve copies form the clock spine of the row.
They lie 3.5 um apart, because they switch in opposite directions. Q and QB are 4.4 um long,
and apart from the last 0.4 um of M beside one end of QB, no track runs next to them, so each
output sees the same kind of neighbours.

.. list-table:: Ports, all in the top cell
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - D
     - metal 3
     - upper edge at x = 6.49 um, down to its track
   * - CKP, CKN
     - metal 2
     - left edge, and the track runs to the right edge
   * - Q
     - metal 3
     - lower edge at x = 24.05 um, up to its track
   * - QB
     - metal 3
     - lower edge at x = 17.50 um, up to its track
   * - VDDD
     - metal 1
     - upper rail, middle of the cell
   * - VSS
     - metal 1
     - lower rail, middle of the cell

D enters from the upper edge and Q and QB leave from the lower edge, towards the driver. The
inner nets M and MB are labelled on their metal-2 tracks, so that the bench can start them with
``.ic`` lines.

The capacitance-only extraction gives each copy about 5.3 fF of wiring on CKN and 6.5 fF on CKP,
and 3.2 fF on Q and 3.4 fF on QB, of which 0.9 fF lies between Q and QB. About 2.5 fF of each
clock line is the spine itself, a metal-2 line 31.46 um long (by hand from the kit's area and
fringe values).

Sign-off
--------

``signoff run signoff/dac_latch.toml -j 2 --out build/signoff/dac_latch`` ended SIGNOFF PASS.

.. list-table:: Sign-off of the drawn latch
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit KLayout deck
     - no violation
   * - DRC, Magic full rules
     - no errors
   * - LVS, Magic and netgen
     - circuits match uniquely
   * - Area
     - 175.5 um2 (31.46 um by 5.58 um)
   * - Extracted wiring, with resistance
     - 36.2 fF

Three copies abutted in a scratch cell also gave no error in Magic's full rules. The KLayout
deck was not run on the row.

Own row and bench
-----------------

The bench ``benches/dac_latch_delay.sp`` feeds VDDD and VDDA through 1 ohm each and drives CLK
through 200 ohm with 100 ps edges at 100 MHz into the schematic clock buffer ``dac_clkbuf``. The
buffer drives the latch under test and eleven more copies of it, so that CKP and CKN carry the
whole row and its spine. No estimated spine load is added, because the drawn cells carry the
spine. D toggles every period through 500 ohm with 150 ps edges, 1 ns after the rising edge. Q
and QB each carry the core's 2.6 fF route load and the schematic driver ``dac_driver``, whose
outputs carry 5 fF of route and one nfet_01v8_lvt switch gate each (w=4, l=0.15, nf=2) of a pair
on a 125 uA tail. Every latch starts holding a zero through ``.ic`` lines on M, MB, Q and QB.

On four falling edges the bench times Q and QB at half VDDD after CLK falls through half VDDD at
the pin, checks that Q took the data, and times the crossing of the two switch gates. It prints
the latest rising output (``rise_delay_ns``), the latest falling output, the lag between them,
the difference between the edges where Q rises and those where QB rises
(``direction_skew_ns``), the latest switch crossing and its lowest level against VDDA.

The row ``latch_clock_to_output_ns`` holds ``rise_delay_ns`` to at most 0.9 ns at every corner.
The clock path has 1.0 ns from the CLK pin to the switch gates' crossing at ss_hot and ss_cold.
In this bench the crossing comes at most 0.04 ns after the rising latch output, and 0.06 ns is
kept for the spread between the twelve cells with mismatch and for the clock route from the
buffer to the row, which the bench does not carry. The layout is extracted with wire resistance
(``parasitics = "rc"``), which adds 20 ps at tt and 29 ps at ss_cold to the capacitance-only
figure.

Results
-------

These results come from ``signoff run signoff/dac_latch.toml -j 2 --out build/signoff/dac_latch``,
bench ``latch_delay``, on the extraction with wire resistance. The clock buffer's schematic was
the one in the checkout at the time, which no longer holds its own estimated wire loads.

.. list-table:: Drawn latch (times after the falling CLK at the pin)
   :header-rows: 1

   * - Corner
     - Falling output (ns)
     - Rising output, the row (ns)
     - Lag (ns)
     - Direction skew (ps)
     - Switch crossing (ns)
     - Crossing level (of VDDA)
   * - tt
     - 0.322
     - 0.500
     - 0.174 to 0.178
     - 6.1
     - 0.500
     - 0.984
   * - ss_cold
     - 0.465
     - 0.755
     - 0.284 to 0.290
     - 8.6
     - 0.786
     - 0.994
   * - ss_hot
     - 0.451
     - 0.700
     - 0.244 to 0.249
     - 9.4
     - 0.716
     - 0.985
   * - ff_cold
     - 0.240
     - 0.371
     - 0.129 to 0.131
     - 4.3
     - 0.360
     - 0.981
   * - ff_hot
     - 0.344
     - 0.517
     - 0.170 to 0.173
     - 6.5
     - 0.525
     - 0.974

For comparison, a scratch copy of the bench with the core's estimated spine (a 35 fF
cap_mim_m3_1 on each clock line) was run with ``--schematic`` at all five corners. The
schematic latch gives a rising output of 0.388, 0.591, 0.558, 0.282 and 0.411 ns at tt,
ss_cold, ss_hot, ff_cold and ff_hot, with lags of 0.086 to 0.198 ns and switch crossings of
0.283 to 0.625 ns. The drawn latch is therefore 0.09 to 0.16 ns slower. About half of that is
the longer lag, because the released output rises through its 0.84 um keeper into the extra
wiring of Q or QB. The rest is the later falling output, behind heavier clock lines and more
wiring on the falling node.
Run earlier with the clock buffer's former wire loads, the same schematic copy gave the switch
crossings of the clock path notes (0.418, 0.659, 0.621 and 0.294 ns at tt, ss_cold, ss_hot and
ff_cold).

The row fails on the slips below, each run by hand at ss_cold on a scratch copy:

.. list-table:: Slips against the row at ss_cold (limit 0.9 ns)
   :header-rows: 1

   * - Slip
     - Rising output (ns)
   * - 3.8 fF more on each output (a cap_mim_m3_1 of w=l=1.2 um on Q and on QB, nominal value)
     - 0.845
   * - 5.6 fF more on each output (w=l=1.5 um)
     - 0.885
   * - 7.1 fF more on each output (w=l=1.7 um)
     - 0.916
   * - the first floorplan below, drawn with this script
     - 0.997

Clock lines of the row
----------------------

The spine that ``dac_core`` estimates as a 35 fF load on each clock line (about 380 um past the
twelve latches) is now drawn inside the latch. Once the core simulates this extraction, its
``xroute_ckp`` and ``xroute_ckn`` count the spine a second time. The twelve copies carry about
64 fF of wiring on CKN and 77 fF on CKP, against the 35 fF estimate, because each copy adds its
gate connections and the crossings with its own columns. The metal-2 spine has about 14 ohm a
copy, so the far end of the row sees about 170 ohm, which this bench does not show because its
twelve copies meet at one node.

The scratch copy of the bench also timed CKN falling after the rising CLK at the pin, which is
the end of the window where both latch stages are open. At ff_cold it came 0.159 ns after the
pin with the drawn row and 0.143 ns with the schematic latches and the 35 fF estimate, against
the 0.16 ns of the core's row ``clock_window_end_ns``.

Design failures
---------------

Stacks drawn as two devices
   The first cut placed the clock and data devices of each stack as two one-finger devices
   whose shared contacts overlapped at the 0.48 um gate pitch. Magic refused the partial
   overlap of contacts between two subcells. Each stack is now one two-finger device with its
   gates left apart, which gives the same shared diffusion as one generated cell.

N-tap too near the pfets
   The n-tap line lay 0.21 um from the pfet diffusion, which Magic flagged as diffusion spacing
   (diff/tap.3). The tap line moved up, 0.275 um from the pfets.

Outputs side by side along the cell
   The first floorplan was mirror-symmetric about the cell's centre with the slave keepers at
   both ends, so Q and QB ran about 18 um on neighbouring tracks. With the clock lines also on
   neighbouring tracks and Q beside CKP, its extraction gave 2.85 fF between Q and QB, 2.15 fF
   between CKP and Q and 3.56 fF between CKP and CKN. Drawn again with this script and its
   tracks reordered to keep the clocks apart, it gives a rising output of 0.652 ns at tt and
   0.997 ns at ss_cold, and a switch crossing of 1.027 ns at ss_cold. The master now lies to
   the left of the slave, each keeper pair stands beside its stacks, and Q and QB are 4.4 um
   long.

CKP beside MB
   In the second floorplan CKP first lay at 4.14 um, next to MB, and the extraction gave
   2.25 fF between them, so the master's clock pulled on the node that the slave reads. CKP
   moved up to 4.58 um, which left 1.45 fF. The master set stack's clock column still runs
   beside its MB output column for about 2.7 um.

Spine counted twice
   The first runs of the bench kept the core's 35 fF spine load beside twelve drawn copies that
   carry their own spine, and gave 0.534 ns at tt where the bench without it gave 0.497 ns
   (capacitance-only extraction, with the clock buffer's former wire loads). The estimate was
   removed from the bench.

CKN moved below the devices
   Moving the CKN track down to 0.80 um, clear of the output contacts, cut its coupling to Q and
   QB from 0.81 to 0.62 fF but raised its load to VSS, and its total from 5.31 to 5.49 fF. It
   was not kept.

Not done
--------

Mismatch, the corner crossings (sf and fs, which the ratioed latch has as its own worst cases)
and a run of the core with this extraction were not run. No planted fault is listed for this
configuration. The schematic ``spice/dac_latch.spice`` holds no estimated wire loads, so nothing
was removed from it. The loads of the latch outputs' routes to the driver stay in ``dac_core``.
