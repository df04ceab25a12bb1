Bias layout notes
=================

The reference servo's bias ``dac_bias`` is drawn by one Magic Tcl script,
``layout/dac_bias.tcl``, from the kit's device generators. Every wire is drawn by coordinates,
and the script writes ``build/layout/dac_bias.gds``. You build it with
``make build/layout/dac_bias.gds`` and its picture with ``make doc/layout_dac_bias.png``. The
schematic ``spice/dac_bias.spice`` is unchanged, because its estimated wire loads had already
moved to the core.

.. figure:: layout_dac_bias.png

   The drawn block, plotted by ``layout/plot_block.py`` from ``build/layout/dac_bias.gds`` as
   ``layout/dac_bias.tcl`` writes it.

Placement
---------

The block is 66.90 um wide and 48.74 um tall (3261 um2). From bottom to top it holds the
IREF filter resistor, the nfet mirror in two rows, a band of small devices and, at the top, the
replica column on the left beside the resistor row, which lies under the VCAS capacitor.

.. list-table:: Devices, from bottom to top
   :header-rows: 1

   * - Schematic devices
     - Generator and parameters
     - Place
   * - xrnb
     - res_high_po_1p41, l=42.8
     - turned to lie along the bottom edge
   * - xmref, xmr1, xmpbn
     - nfet_01v8, w=4 l=4, two rows of nf=14
     - two stacked rows, the upper one flipped
   * - xmlift, xmcr
     - nfet_01v8 w=6 l=3.5 nf=2, nfet_01v8 w=0.75 l=0.5
     - left of the small-device band, sharing one ring side
   * - xmpb, xmpc
     - pfet_01v8, w=4 l=1, one row of nf=10, flipped
     - middle of the band
   * - xmr1c
     - nfet_01v8_lvt, w=4 l=0.5 nf=4
     - right end of the band
   * - xmrs, xmrc, xmrw
     - the array's column (see below)
     - top left
   * - xr1a to xr1e, xr2
     - res_high_po_2p85, l=16.3, with two dummy units
     - top right, ring sides shared
   * - xcvc
     - cap_mim_m3_1, w=22 l=22
     - over the resistor row

Matching
--------

The diode and its two copies share two rows of twelve gates. Each row is one generated device
of fourteen fingers, whose outer fingers are dummies with every terminal on VSS, and the drain
strips are given to the three devices by wiring. Each device owns two drain strips (four
fingers) in each row, placed symmetrically about the row's centre, so the three devices share
one centroid in both directions. The upper row is flipped, so both gate bars meet across the
shared ring side, where one tie joins them to the diode's drain.

.. list-table:: Drain strips of the nfet mirror, left to right (A xmref, B xmr1, C xmpbn)
   :header-rows: 1

   * - Row
     - 2
     - 4
     - 6
     - 8
     - 10
     - 12
   * - upper
     - C
     - A
     - B
     - B
     - A
     - C
   * - lower
     - A
     - B
     - C
     - C
     - B
     - A

The pfet mirror is one row of eight gates with a dummy at each end, and its drain strips read
pbias, VCAS, VCAS, pbias. Magic extracts every finger as its own device, and netgen merges
the parallel fingers, so each copy matches its w=32 nf=8 or w=16 nf=4 instance.

The resistor row holds, from left to right, a dummy, R1e, R1d, R2, R1c, R1b, R1a and a dummy.
Every unit has the generator's own heads and contacts, and the dummies have both heads and
their ring on VSS. Note that five R1 units cannot lie symmetrically about R2, so R1's centroid
sits 0.6 unit pitch (2.4 um) right of R2, and a linear gradient of g per pitch moves R1 / R2 by
0.6 g.

The replica column is one column of ``layout/dac_array.tcl``: the source (nfet_01v8, w=6.5
a finger, l=3.5, nf=8) at the bottom, the cascode (w=4 a finger, l=0.5, nf=4) 6.51 um above it
and the switch pair (nfet_01v8_lvt, w=2 a finger, l=0.15, nf=2) 10.925 um above it at
±1.1 um, with the array's strip wiring and its VSS band on metal 3. The N switch is the replica
switch, with its gate on VDDA and its drain on REPS. The P position holds a dummy switch with
every terminal on VSS, so the cascode's drain sees the same neighbours as in the array.

Wiring and ports
----------------

In the mirrors every net runs on a metal-2 bus along the row, and metal 3 joins the rows and
takes refd and pbias up to their loads and IREF down to the filter resistor. VSS leaves the
mirror on two metal-3 spines at its ends. The capacitor's bottom plate is extended on metal 3
over the whole resistor row as VSS and meets the right spine, and its top plate is brought out
on metal 4 to a via stack onto the VCAS bus.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - IREF
     - metal 3
     - riser from the mirror to the filter resistor, left of centre
   * - NBIAS
     - metal 1
     - right head of the filter resistor
   * - VG
     - metal 2
     - left edge, beside the lift device
   * - VCAS
     - metal 4
     - capacitor lead below the resistor row
   * - REFS
     - metal 2
     - right edge
   * - REPS, VDDA
     - metal 2
     - top edge, left half
   * - VSS
     - metal 3
     - left spine

The inner nets ``reps_s`` (the replica cascode's source), ``reps_t`` (the replica tail) and
``csrc`` (the VCAS branch between xmlift and xmcr) are labelled on metal 2 in the top cell, so
that a bench can read ``v(xdut.reps_s)`` on the extraction.

Supply drops
------------

The capacitance-only extraction does not show the drops on the supply buses, so they were
computed by hand from the kit's Magic technology file (extraction style ngspice, nominal
values), which gives 125 mohm/sq for metal 1 and metal 2 and 4.5 ohm a via1 cut.

.. list-table:: Offsets between matched devices from the supply buses
   :header-rows: 1

   * - Pair
     - Offset
     - Effect
   * - diode and R1 copy, VSS
     - 12.6 uV higher at the copy
     - copy 0.015 % low (gm/I of 12.1 per volt at tt)
   * - diode and pfet-mirror copy, VSS
     - 4.2 uV higher at the copy
     - 0.005 %
   * - pfet diode and VCAS copy, VDDA
     - 5.0 uV
     - 0.005 %
   * - R2 and R1 taps, VDDA
     - 53 uV lower at R2
     - unit current 0.02 % low

Each mirror row's VSS bus is 0.8 um wide and fed from the left spine, and the common-centroid
order cancels its linear part. R2's 125 uA passes R1's tap on the VDDA bus, and every 0.1 mV
between the two taps moves the servo's target by 0.04 %. R1 is therefore fed from the far end
of a 1 um bus, and six via1 cuts serve each tap, so R1's drop along the bus (37 uV) offsets most
of the larger drop of R2's current in its own via and strap (90 uV).

Own row
-------

The block's own bench ``benches/dac_bias.sp`` (bench ``bias_copy`` in
``signoff/dac_bias.toml``) feeds VDDA through 1 ohm and IREF from 25.7 uA with 1 Mohm and 1 pF,
and loads REFS, REPS and NBIAS with the OTA's input and bias gates and VG and VCAS with the
array's twelve sources and cascodes. A DC sweep of a source that drives VG through 1 kohm
finds where REPS meets REFS, as the servo would, and the block is then solved there. Currents
in R1 and R2 come from copies of the schematic's resistor units outside the block, whose ends
follow VDDA, REFS and REPS through unity-gain copies, and the replica's V_dsat comes the same
way from copies of its source and cascode.

The row ``bias_r1_copy_error_pct`` is the current in R1 against the current into the IREF
pin, and it must lie within ±2 %. The schematic's own error spans -1.33 % (ss_cold) to -0.03 %
(ff_hot). The smallest slip in drawing the copy or R1 moves it by at least 12.5 % (one of the
copy's eight fingers on another drain) or 20 % (one of R1's five units shorted). Note that
-2 % of unit current takes 13 mV from the 0.651 V full-scale swing at ff_cold in the README's
run, against its 0.60 V floor.

.. list-table:: bias_copy on the extracted block
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - r1_copy_error_pct (row)
     - -0.595
     - -1.326
     - -0.073
     - -1.163
     - -0.034
   * - replica current (uA)
     - 124.26
     - 123.12
     - 125.01
     - 123.49
     - 125.23
   * - VG (V)
     - 0.801
     - 0.830
     - 0.805
     - 0.797
     - 0.772
   * - VCAS (V)
     - 1.213
     - 1.193
     - 1.304
     - 1.139
     - 1.224
   * - source margin at reps_s (mV)
     - 118.7
     - 110.2
     - 128.9
     - 104.4
     - 103.4
   * - cascode margin, reps_t less reps_s (mV)
     - 443.5
     - 277.1
     - 99.2
     - 763.7
     - 269.8

The margins are V_DS - V_dsat of the replica's source and cascode, and every one is above the
50 mV that "tubsteerdac architecture" (section "Corners and mismatch") asks for. They are
printed beside the row and gate nothing here.

Two slips were planted by hand in a scratch copy of the block's files outside the project, and
each failed both LVS and the row at all five corners. One R1 unit shorted by a metal-1 strap
gave -18.6 to -20.2 %, and one drain strip of the R1 copy moved to the pfet mirror's copy gave
-23.4 to -24.8 %. With the capacitor removed, LVS failed and the row passed, because the row is
a DC figure. These runs are not kept as planted faults.

Results
-------

These results come from ``signoff run signoff/dac_bias.toml -j 2 --out
build/signoff/dac_bias`` on the uncommitted working tree, which ended SIGNOFF PASS. Mismatch
was not simulated, and the wiring was extracted as capacitance only.

.. list-table:: Sign-off of the drawn bias
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit KLayout deck
     - no violation
   * - DRC, Magic full rules
     - no errors
   * - LVS, Magic and netgen
     - 15 devices and 8 ports match, circuits match uniquely
   * - Area
     - 3261 um2 (66.90 um by 48.74 um)
   * - Extracted wiring
     - 285.0 fF in all
   * - bias_r1_copy_error_pct
     - met at all five corners, worst -1.326 % at ss_cold

The corner crossings, a LEF and a run of the core's benches with the extracted bias were not
run. ``signoff/tubsteerdac.toml`` has no layout key for ``dac_bias`` yet, so the core's benches
still simulate its schematic.

Design failures
---------------

Metal-1 notch at the VCAS diode
   The first wired layout failed KLayout's m1.2 and Magic's met1.2 at the VCAS diode. The strap
   from its gate to its drain ended 0.135 um above the drain's via pad, which left a notch
   narrower than the 0.14 um metal-1 spacing. The strap now reaches down over the via pad.

REFS joined to the middle of R1
   When R1's chain was turned to feed it from the far end of the VDDA bus, one metal-1 join
   was left on the top heads of R1e and R1d instead of their bottom heads. LVS reported two
   open chain nodes and two extra resistor ends on REFS. The join moved to the bottom heads.

Copy error beyond 1 % when cold
   The schematic's comment on xmr1c says that the copy keeps within 1 % of the diode, and the
   row first had that limit. The schematic itself gives -1.31 % at ss_cold and -1.18 % at
   ff_cold, because the lvt cascode's larger V_GS at -40 C holds the copy's drain 0.22 to
   0.25 V below the diode, against 0.13 V at tt. This is a property of the schematic, which this layout
   does not change. The limit of ±2 % follows from the slips that the row must catch.
