Clock buffer layout notes
=========================

The clock buffer ``dac_clkbuf`` is drawn by one Magic Tcl script, ``layout/dac_clkbuf.tcl``. It
places the kit's device generators, draws every wire by coordinates and writes
``build/layout/dac_clkbuf.gds``. You build it with ``make build/layout/dac_clkbuf.gds`` and its
picture with ``make doc/layout_dac_clkbuf.png``. The block is 5.80 um by 9.73 um (56.4 um2).

.. figure:: layout_dac_clkbuf.png

   ``build/layout/dac_clkbuf.gds`` as ``layout/plot_block.py`` draws it, from the script in this
   release. It was not made from a simulation run.

Placement
---------

The four stages stand in one row, each with its nfet under its pfet on a common axis. The nfets
sit over the VSS rail at the bottom and the pfets in the n-well under the VDDD rail at the top.
A p-tap line runs under the VSS rail and an n-tap line under the VDDD rail, both over the whole
width, so the wells are tied inside the cell. The gap of 1.3 um between the two rows holds every
gate contact and the metal-1 gate track. The nfet row is 3 um high, set by the CKN driver's
fingers.

.. list-table:: Devices, from left to right
   :header-rows: 1

   * - Schematic device
     - Drawn as
   * - Xin_n, Xin_p (w=2.25 and 3)
     - one device each, contacted by hand in the gap left of the gate
   * - Xckp_n, Xckp_p (w=4 and 8, nf=2)
     - two one-finger devices each (w=2 and 4 um) that share one drain diffusion
   * - Xone_n, Xone_p (w=1 and 3)
     - one device each, contacted as the input stage
   * - Xckn_n, Xckn_p (w=6 and 8, nf=2)
     - two one-finger devices each (w=3 and 4 um), as the CKP driver

Each driver is two one-finger devices, the right one mirrored, placed so that their drain
diffusions overlap exactly. The result is the schematic's two-finger device with a shared drain,
and LVS merges the pair into it. The finger width is the schematic's, so the simulation uses the
same model bin, and the extraction gives the drains the schematic's areas (0.58 um2 for the CKP
nfet, 0.87 um2 for the CKN nfet, 1.16 um2 for each pfet). The generator's own two-finger device
was tried first and dropped, as the design failures below describe.

Wiring
------

.. list-table:: Nets and layers
   :header-rows: 1

   * - Net
     - Layer
     - Route
   * - VSS, VDDD
     - metal 1
     - rails 0.48 um wide over the tap lines, each source strip run straight into its rail
   * - CLK
     - metal 1
     - gate track from the left edge to the input stage's gate contact
   * - clk_inv
     - metal 1
     - the input stage's drain column across the gap, then the gate track through the CKP driver's contacts to stage one
   * - clk_buf
     - metal 1
     - stage one's drain column, then the gate track to the CKN driver's contacts
   * - CKP, CKN
     - metal 2
     - the driver's two drain contacts joined by a column 0.75 um right of its axis, and on to the right edge

The driver's drain column runs beside its gate contacts and not over them, because coupling from
an output to its own input counts twice.

.. list-table:: Labels in the top cell
   :header-rows: 1

   * - Name
     - Kind
     - Layer
     - Where
   * - CLK
     - port
     - metal 1
     - left edge, on the gate track
   * - CKP
     - port
     - metal 2
     - right edge, 6.5 um above the cell's lower edge
   * - CKN
     - port
     - metal 2
     - right edge, 2.2 um above the cell's lower edge
   * - VDDD, VSS
     - port
     - metal 1
     - left end of each rail
   * - clk_inv, clk_buf
     - inner net
     - metal 1
     - their gate tracks

CKP and CKN leave towards the latch row on metal 2, the layer of the latch row's clock spine, and
the macro joins them to it.

.. list-table:: Extracted wiring capacitance, ``signoff run`` below
   :header-rows: 1

   * - Net
     - Capacitance (fF)
   * - clk_inv
     - 3.48
   * - clk_buf
     - 2.68
   * - CKP
     - 3.50
   * - CKN
     - 3.35
   * - CLK
     - 0.61

The two estimated wire loads of the schematic, a 1 um by 1 um MIM capacitor on each of clk_inv
and clk_buf (about 2.6 fF each), were removed from ``spice/dac_clkbuf.spice`` with the first
layout. The extraction replaces them, and they failed LVS. The 35 fF spine of each phase is not
part of this block.

Most of the wiring on clk_inv and clk_buf lies inside the generated devices, between each single
stage's drain strip and the source strips beside it, and between the drivers' gates and drains.
The deck that sign-off wrote for each corner was run again with the extracted wiring of one net
taken out at a time:

.. list-table:: Delay added by each net's wiring (ps)
   :header-rows: 1

   * - Net
     - fall_delay_ns at ss_cold
     - window_end_ns at ff_cold
   * - clk_inv
     - 21
     - 4.8
   * - clk_buf
     - 16
     - 6.5
   * - CKN
     - 6.5
     - 2.2
   * - all wiring
     - 37
     - 11.4

Without any wiring the extraction gives the schematic's figures to 0.2 ps. Moving each driver
0.2 um further from the single stage on its left (a cell 6.2 um wide) took only 0.12 fF off
clk_inv and 0.08 fF off clk_buf, about 1 ps at ss_cold, and was not kept.

Resize for the clock window
---------------------------

With every block of the DAC drawn, the latches' drawn clock spine (about 64 fF on CKN over twelve
abutted latches) took the whole DAC's row ``clock_window_end_ns`` to 0.176 ns at ff_cold with the
previous buffer, over its limit of 0.16 ns. That run came before this revision and was not
repeated here. The schematic was therefore resized on the path that ends the latches' open window
at the rising edge (CLK rises, clk_inv falls, clk_buf rises, CKN falls):

.. list-table:: Resized devices
   :header-rows: 1

   * - Device
     - Before
     - Now
   * - Xin_n
     - w=1.5
     - w=2.25
   * - Xone_p
     - w=2
     - w=3
   * - Xckn_n
     - w=4 nf=2
     - w=6 nf=2

The layout was redrawn to these sizes. The nfet row grew from 2 um to 3 um, so the gap, the
n-well edge, the pfet row, the upper rail and tap and every exit moved up by 1 um. The cell grew
from 8.73 um to 9.73 um in height, and the placement and wiring are otherwise unchanged.

The resize moves delay from the rising edge to the falling one. A larger Xone_p loads clk_inv,
and a larger Xckn_n loads clk_buf, which the small Xone_n pulls down at the falling edge. The
window end at ff_cold fell from 0.159 ns to 0.121 ns on this block's bench, and the fall delay at
ss_cold rose from 0.325 ns to 0.356 ns.

Own row
-------

The block's own configuration is ``signoff/dac_clkbuf.toml``. Its bench,
``benches/dac_clkbuf_delay.sp``, drives CLK from the bench clock (100 MHz, 100 ps edges, 200 ohm)
and feeds VDDD through 1 ohm. CKP and CKN drive twelve schematic latches of
``spice/dac_latch.spice`` and a 4 um by 4 um cap_mim_m3_1 on each phase for the spine. Every
latch starts from its data's first value by ``.ic``, and the data toggles 1 ns after every
rising edge, half of the latches in each direction. The run is 36 ns. The bench times three
rising and three falling edges at half VDDD against the CLK pin and prints the worst of each.
The bench keeps the 35 fF estimate of the spine, which is lighter than the drawn latch row, so
the whole DAC's bench gives the window end that counts.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - fall_delay_ns
     - CLK pin falls to CKN rises, where the slaves open
   * - window_end_ns
     - CLK pin rises to CKN falls, where both latch stages stop being open together
   * - ckp_rise_ns
     - CLK pin rises to CKP rises
   * - window_ns
     - CKP rises to CKN falls

The bench fails if a measure finds no edge, or if latches 0 and 1 do not hold their new data
just before the next falling edge.

.. list-table:: The row
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - clkbuf_fall_delay_ns
     - clkbuf_delay.fall_delay_ns
     - at most 0.36 ns

The limit comes from the clock path's budget. The path from the CLK pin to the switch gates has
1.0 ns at ss_cold and ss_hot, and the latch's own row spends 0.9 ns of it up to the latch output,
with the buffer inside. The buffer's share is its schematic's fall delay with the local wire
loads that it was sized against (the two 2.6 fF estimates above), rounded up to the next 10 ps.
That figure was 0.326 ns at ss_cold before the resize, which gave the former limit of 0.33 ns.
After the resize it is 0.353 ns (0.331 ns at ss_hot), from a scratch copy of the schematic deck
with the two estimates put back, so the limit is now 0.36 ns. That figure moved by 27 ps, and the
schematic without estimates by 28 ps (0.291 ns before, 0.319 ns after), so the move comes from
the resize alone. The row binds at ss_cold.

The drawn block is 3 ps slower than that figure at ss_cold, mostly because clk_inv carries 3.48 fF of
wiring against its 2.6 fF estimate. The row still catches a small slip. In the deck that
sign-off wrote for ss_cold, 1 fF more on clk_buf or on clk_inv gave 0.361 ns, which fails, and
0.7 fF more on clk_buf gave 0.3598 ns, which meets. A slip drawn in a scratch copy of the script,
which left the clk_buf track running 6 um past the CKN driver (0.6 fF more on clk_buf), gave
0.3595 ns and met the row, so the row catches about 0.8 fF or more on either inner node.

.. list-table:: ``signoff run signoff/dac_clkbuf.toml -j 2 --out build/signoff/dac_clkbuf``, extracted buffer (ns)
   :header-rows: 1

   * - Corner
     - fall_delay_ns
     - window_end_ns
     - ckp_rise_ns
     - window_ns
   * - tt
     - 0.245
     - 0.158
     - 0.108
     - 0.051
   * - ss_cold
     - 0.356
     - 0.212
     - 0.153
     - 0.060
   * - ss_hot
     - 0.332
     - 0.216
     - 0.146
     - 0.072
   * - ff_cold
     - 0.188
     - 0.121
     - 0.082
     - 0.040
   * - ff_hot
     - 0.255
     - 0.174
     - 0.116
     - 0.059

The same bench on the resized schematic (``signoff sim ... --schematic``, which has no wire
loads) gave fall delays of 0.221, 0.319, 0.298, 0.170 and 0.230 ns and window ends of 0.143,
0.190, 0.195, 0.110 and 0.158 ns, at tt, ss_cold, ss_hot, ff_cold and ff_hot.

Clock path with the drawn latch
-------------------------------

The latch's own bench was run with the resized schematic buffer (``signoff sim
signoff/dac_latch.toml latch_delay --corner ss_cold,ss_hot -j 2 --out
build/signoff/dac_clkbuf_latch``), and a scratch copy of each of its two decks was run again with
this block's extraction in place of the schematic buffer. The latch is extracted with wire
resistance in both.

.. list-table:: Latch bench at the budget's corners (ns)
   :header-rows: 1

   * - Buffer
     - Rising latch output, ss_cold
     - Switch crossing, ss_cold
     - Rising latch output, ss_hot
     - Switch crossing, ss_hot
   * - resized schematic
     - 0.782
     - 0.813
     - 0.728
     - 0.744
   * - drawn, this layout
     - 0.821
     - 0.853
     - 0.764
     - 0.780

The drawn buffer adds about 40 ps to the clock path there. The path stays inside the latch's
0.9 ns and the budget's 1.0 ns.

Clock window of the whole DAC
-----------------------------

``signoff sim signoff/tubsteerdac.toml clock_window --corner ff_cold -j 1 --out
build/signoff/dac_clkbuf_window`` simulates every block drawn, this buffer as
``build/extracted/dac_clkbuf.merged.spice`` from ``make build/extracted/dac_clkbuf.merged.spice``.
It gave a window end of 0.133 ns at ff_cold, against the row's 0.16 ns, with CKP rising 0.023 ns
before CKN falls. With the schematic buffer in place of this one the figure had been 0.121 ns, so
the drawn buffer adds 12 ps. That schematic run came with the resize and was not repeated here.

Results
-------

.. list-table:: ``signoff run signoff/dac_clkbuf.toml -j 2 --out build/signoff/dac_clkbuf``, ended SIGNOFF PASS
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit KLayout deck and Magic full rules
     - no violation
   * - LVS, Magic and netgen
     - 8 devices and 5 ports match
   * - Area
     - 56.4 um2 (5.80 um by 9.73 um)
   * - Extracted wiring
     - 16.7 fF in all, of which 4.5 fF lies between the rails
   * - clkbuf_fall_delay_ns
     - met at all five corners, 0.356 ns at worst (ss_cold)

The run took 101 s of wall time on two cores. It notes the bench's own kit devices (the latches
and the spine capacitors), which are in no layout, and that mismatch was not simulated.

Wire resistance
---------------

The configuration extracts capacitance only, as the whole DAC's configuration does for this
block. A scratch copy with ``parasitics = "rc"`` gave a window end of 0.151 ns at ff_cold and a
fall delay of 0.402 ns at ss_cold, against 0.121 ns and 0.356 ns with capacitance only. At
ff_cold, setting the extracted resistors of the supply nets to 1 mohm took the window end to
0.133 ns, and doing the same on the signal nets took it to 0.139 ns. Magic's sky130A
technology gives each diffusion contact 185 ohm (n) or 585 ohm (p) and each poly contact
152 ohm, and it puts 690 to 810 ohm between the CLK pin and the input stage's two gates. Whether
these values describe the silicon better than the kit's models alone was not settled here. Note
that the 30 ps that they add on this bench, added to the whole DAC's 0.133 ns, would reach about
0.16 ns.

Design failures
---------------

Estimated loads left in the schematic
   The first extraction failed LVS with no cap_mim_m3_1 in the layout against two in the
   schematic. They were the estimates for clk_inv and clk_buf, and they were removed.

Devices found twice by the placement
   Each device was generated at the origin and moved by the extent of its channel, found by a
   search of the area. Where a device already placed lay in that area, its channel was found
   too. The CKP driver's nfet landed 0.44 um low, and LVS found 11 nets against 7, with one
   finger's gate on VSS. Each device is now generated away from the row.

Two-finger drivers from the generator
   At l=0.15 um the generator contacts the two fingers at opposite ends, whatever topc and botc
   say, so one contact of each driver faced a rail. Those contacts were under metal 1's minimum
   area (KLayout m1.6 4 times, Magic met1.6 12 times), blocked one source strip from its rail,
   and needed poly across the gap and a metal-1 block to reach the other. At the former sizes the
   window end was 0.1608 ns at ff_cold with them, and the fall delay 0.3301 ns at ss_cold.
   Drawing each driver as two overlapping one-finger devices, all contacted in the gap, gave
   0.1588 ns, and moving the drain column beside the contacts gave 0.1585 ns.

Window end of the whole DAC over its limit
   With the drawn latches the whole DAC's window end was 0.176 ns at ff_cold, over 0.16 ns, as
   described under the resize above. The schematic was resized and the layout redrawn, and the
   figure is now 0.133 ns.

Own row missed after the resize
   The first extraction at the new sizes gave a fall delay of 0.356 ns at ss_cold against the
   former limit of 0.33 ns. The layout only grew its nfet row, and the extra delay comes from the
   resized schematic, so the limit was taken again from the schematic as the row describes.

Not yet run
-----------

Only ``clock_window`` at ff_cold was run in the whole DAC's configuration with this layout. Its
other benches were not. The latch's own configuration still simulates the schematic buffer,
which has no wire loads, so the buffer's drawn wiring is in neither the latch's row nor this one
beyond the scratch runs above. Mismatch, the corner crossings, antenna and density rules were
not run on this layout.
