OTA layout notes
================

The servo amplifier ``dac_ota`` is drawn by one Magic Tcl script, ``layout/dac_ota.tcl``. It
places the kit's device generators, draws every wire by coordinates and writes
``build/layout/dac_ota.gds``. You build it with ``make build/layout/dac_ota.gds`` and its
picture with ``make doc/layout_dac_ota.png``. The block is 76.49 um by 31.91 um (2440 um2), and
the Miller capacitor takes almost half of it.

.. figure:: layout_dac_ota.png

   ``build/layout/dac_ota.gds`` as ``layout/plot_block.py`` draws it, from the script in this
   release. It was not made from a simulation run.

Placement
---------

The devices stand in three rows on the left, with the nulling resistor upright beside them and
the Miller capacitor on the right. Every device keeps the generator's own guard ring.

.. list-table:: Devices
   :header-rows: 1

   * - Schematic device
     - Drawn as
     - Place
   * - xmtail, nfet_01v8 w=8 l=4 nf=2
     - one device, w=4 um a finger, nf=2
     - bottom row, left
   * - xmsink, nfet_01v8 w=80 l=1 nf=16
     - one device, w=5 um a finger, nf=16
     - bottom row, right
   * - xminp, xminm, nfet_01v8 w=4 l=8
     - four halves of w=2 um, l=8 um, in the order A B B A
     - middle row
   * - xmld, xmlx, pfet_01v8_lvt w=8 l=2 nf=2
     - four halves of w=4 um, l=2 um, in the order A B B A
     - top row, centred over the pair
   * - xmout, pfet_01v8_lvt w=20 l=0.35 nf=4
     - one device, w=5 um a finger, nf=4
     - top row, right
   * - xrz, res_high_po w=1.41 l=11.7
     - res_high_po_1p41, l=11.7 um
     - upright between the rows and the capacitor
   * - xcc, cap_mim_m3_1 w=32 l=31
     - one cap_mim_m3_1, 32 um by 31 um
     - right

The capacitor generator clamps w and l at 30 um unless told otherwise. That limit is the
generator's, and neither of the kit's DRC decks checks a largest MIM size, so the script raises
it and draws the schematic's capacitor whole.

Matching
--------

Each device of the input pair is split into two halves of w=2 um. The four halves stand in one
row as A B B A (A is xminp, B is xminm), so both devices share the row's centre as their
centroid, and neighbouring halves share a side of their guard rings. The mirror is drawn the
same way with halves of w=4 um, the diode halves (xmld) outside and the output halves (xmlx)
inside. LVS merges each pair of parallel halves into the schematic's device.

The strips are assigned so that the row is mirror-symmetric. In the pair, tail lies at both
A-B boundaries, d at the centre and x at both ends. In the mirror, VDDA lies at both A-B
boundaries, x at the centre and d at both ends. Each VDDA boundary feeds one diode half and one
output half, so the 0.13 mV that the output stage's current drops along the VDDA bus between the
two boundaries is common to both sides of the mirror.

Note that a half of w=2 um is simulated with the kit's model bin for that width, where the
schematic's w=4 um device takes another. At tt this moves the unity-gain frequency from
1.89 MHz (schematic) to 1.76 MHz (extraction) and the DC gain from 58.6 to 57.4 dB.

Wiring
------

.. list-table:: Nets and layers
   :header-rows: 1

   * - Net
     - Layer
     - Route
   * - VSS
     - metal 1
     - bus 1 um wide above the bottom row, on mcon over the tail's and sink's ring tops, with li straps to the pair's ring and a metal-1 spur to the resistor's ring
   * - NBIAS
     - metal 1
     - line over the top gate contacts of the tail and the sink
   * - INP, INM
     - metal 1
     - buses below the pair, reached from the lower gate contacts by metal-2 stubs
   * - tail, d, x
     - metal 1
     - buses between the pair and the mirror, reached by metal-2 stubs, with x running on to the resistor's lower head and the output device's gates
   * - VDDA
     - metal 1
     - bus 1 um wide above the top row, with the n-well rings tied to the source strips in li
   * - OUT
     - metal 2 and 3
     - the sink's drains on a metal-2 bus along the bottom, the output device's drains on metal 3, both into the capacitor's bottom plate
   * - z
     - metal 1 to 4
     - via stack on the resistor's upper head, metal 4 onto the capacitor's top plate

The capacitor's bottom plate (metal 3) is on OUT and its top plate (metal 4) on z, as the
schematic orders them. The bottom plate's larger parasitic then loads the output, which
drives 13 pF anyway, and not the first stage.

.. list-table:: Labels in the top cell
   :header-rows: 1

   * - Name
     - Kind
     - Layer
     - Where
   * - INP
     - port
     - metal 1
     - left edge
   * - INM
     - port
     - metal 1
     - left edge
   * - NBIAS
     - port
     - metal 1
     - left edge
   * - VSS
     - port
     - metal 1
     - left edge
   * - VDDA
     - port
     - metal 1
     - left edge
   * - OUT
     - port
     - metal 2
     - bottom bus, next to the capacitor
   * - tail, d, x
     - inner net
     - metal 1
     - their buses, over the row's centre
   * - z
     - inner net
     - metal 4
     - between the resistor and the top plate

The servo_loop bench reads the pair's and mirror's margins through ``xdut.xota.tail``,
``xdut.xota.x`` and ``xdut.xota.d``, which these labels keep in the extraction.

Supply drop
-----------

The capacitance-only extraction does not show the drop along the supply buses, so it was
computed by hand with 0.125 ohm/sq for metal 1. The sink's 151 uA reaches the VSS pin through
about 15 um of the 1 um bus, which puts its sources 0.28 to 0.47 mV above the pin. That current
passes the tail on its way, so the tail's sources sit 0.08 to 0.24 mV above the pin. On VDDA the output device's sources sit about 0.5 mV below the
pin. Neither drop moves a figure of the amplifier that matters to the servo.

Own row
-------

The block's own configuration is ``signoff/dac_ota.toml``. Its bench,
``benches/dac_ota_open_loop.sp``, feeds the extracted amplifier as the core does. NBIAS comes
from a diode-connected nfet_01v8 (w=32 l=4 nf=8) on 25.7 uA with the pin's 1 Mohm and 1 pF,
through 10 kohm of res_high_po. INM is REFS, a copy of that diode pulling through five 2 kohm
units from VDDA. INP is REPS, an array-sized source (nfet_01v8 w=52 l=3.5 nf=8) pulling through
one 2 kohm unit. The replica's gate follows OUT through 1 Gohm onto 1 F, so the servo sets the
operating point at DC and the loop is open over the whole sweep. OUT carries 13 pF of
cap_mim_m3_1. The small signal enters in series with INP, and the bench prints the gain from
INP - INM to OUT: its value at 10 Hz, its unity-gain frequency and the phase margin of the
amplifier alone in unity feedback.

The bench gives no loop figures when the inputs differ by more than 5 mV at the operating
point. A mis-wired mirror leaves tens to hundreds of millivolts there, and a stable but
gainless amplifier would otherwise show a good phase margin.

.. list-table:: The row
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - ota_phase_margin_deg
     - ota_open_loop.phase_margin_deg
     - at least 70 deg

The limit follows from the servo. In the servo's loop the replica stage about doubles the
amplifier's gain, which moves the crossover up and costs phase. With this extraction in the core, servo_loop gave
70.2, 69.2, 74.6, 65.0 and 73.7 degrees at tt, ss_cold, ss_hot, ff_cold and ff_hot, up to 13.8
degrees below the amplifier alone. 70 degrees alone therefore keeps the servo above its locked
55. A Miller capacitor with its bottom plate on VSS leaves 12 to 16 degrees.

.. list-table:: ``signoff run signoff/dac_ota.toml -j 2 --out build/signoff/dac_ota``, extracted amplifier
   :header-rows: 1

   * - Corner
     - Phase margin (deg)
     - Unity gain (MHz)
     - Gain at 10 Hz (dB)
     - Input offset (mV)
     - OUT (V)
   * - tt
     - 80.4
     - 1.76
     - 57.4
     - -0.31
     - 0.800
   * - ss_cold
     - 81.8
     - 1.85
     - 58.3
     - -0.12
     - 0.829
   * - ss_hot
     - 81.6
     - 1.27
     - 56.1
     - 0.80
     - 0.802
   * - ff_cold
     - 78.8
     - 2.46
     - 58.0
     - -1.20
     - 0.798
   * - ff_hot
     - 81.2
     - 1.30
     - 49.8
     - 0.26
     - 0.769

The same bench on the schematic (``signoff sim ... --schematic``, without the estimated load on
x) gave 80.0, 81.4, 81.3, 78.3 and 80.9 degrees in the same order.

Results
-------

.. list-table:: ``signoff run signoff/dac_ota.toml -j 2 --out build/signoff/dac_ota``, ended SIGNOFF PASS
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit KLayout deck
     - no violation
   * - DRC, Magic full rules
     - no errors
   * - LVS, Magic and netgen
     - 9 devices and 6 ports match
   * - Area
     - 2440 um2 (76.49 um by 31.91 um)
   * - Extracted wiring
     - 213.5 fF in all, 11.6 fF on x, 87.1 fF between z and OUT beside the capacitor itself
   * - ota_phase_margin_deg
     - met at all five corners, 78.8 deg at worst (ff_cold)

The run notes the bench's own kit devices (bias diode, copies, resistors and load), which are in
no layout, and that mismatch was not simulated.

The schematic ``spice/dac_ota.spice`` lost its one estimated wire load, xcwx on x (a 2 um by
2 um MIM), which the extraction replaces and which failed LVS. Nothing else in it was changed.
The load that stood for the route from OUT to the gate line was already in the core.

Two slips were drawn in scratch copies of the script, which are not kept. With the capacitor's
bottom plate on VSS, LVS fails and the row reads 14.2, 16.5 and 11.9 degrees at tt, ss_hot and
ff_cold. With the mirror's gate line joined to the x strips in place of the d strips, LVS fails
and the bench finds the inputs 413, 114 and 982 mV apart at tt, ss_hot and ff_cold and gives
no figures, so the row is not met.

Design failures
---------------

Estimated load left in the schematic
   The first extraction failed LVS with one cap_mim_m3_1 in the layout against two in the
   schematic. The second was xcwx, the estimate for the wiring on x. It was removed.

Gate contacts of the output device under minimum area
   KLayout (m1.6, 4 markers) and Magic (met1.6, 12 markers) flagged the output device's upper
   gate contacts. At l=0.35 um the generator gives each finger its own metal-1 pad of
   0.31 um by 0.23 um, 0.071 um2 against 0.083 um2. A metal-1 bar now joins the four pads at
   each end.

x shorted to OUT and VDDA
   With the second bar added, LVS found 9 nets in the layout against 10. The metal-1 spur that
   brings x up to the output device's gates was drawn to the last bar placed, the upper one,
   and crossed every source and drain strip. The bars are now drawn upper first, so the spur
   ends at the lower bar.

Not yet run
-----------

The models configuration ``signoff/tubsteerdac.toml`` still simulates the schematic of
dac_ota, because it has no layout key for it yet. The servo_loop figures above come from a
scratch copy of that configuration with the key added, at the five corners, and not from a
full run. Mismatch, noise, a large-signal step, the corner crossings and wire resistance
(the extraction is capacitance only) were not run on this layout, and antenna and density
rules were not checked.
