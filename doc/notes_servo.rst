Reference servo notes
=====================

Design
------

The servo sets the unit current of the array from the bench's reference current.
IREF enters a diode-connected nfet_01v8, and a 1:1 copy pulls that current through R1 (five
2 kohm res_high_po units in series) from VDDA, so REFS sits about 0.24 V below VDDA. A replica
unit cell (array source, array cascode and one on switch with its gate at VDDA) pulls its
current through R2, one more unit of the same resistor, to give REPS. dac_ota drives VG until
REPS equals REFS, which makes the replica current IREF x R1 / R2. The bench puts 25 uA into
the pin, so the target is 125 uA. The table below was taken with 24.3 uA at the pin, when the
target was 121.5 uA.

The copy that feeds R1 is cascoded by an nfet_01v8_lvt whose gate is VCAS. Its lower V_GS
places the copy's drain near 0.58 V, close to the diode's 0.70 V, so the output conductance of
the mirror costs less than 1 %.

dac_ota is a two-stage Miller amplifier. Its nfet_01v8 pair runs on about 6 uA into a
pfet_01v8_lvt mirror, and a pfet_01v8_lvt common-source stage on about 150 uA drives the gate
line. Compensation is a 2 pF cap_mim_m3_1 in series with a 2.9 kohm res_high_po. The low tail
current keeps gm1 near 25 uS, which puts the loop's unity gain near 3 MHz with 2 pF. The
second pole is the output stage into the 13 pF of gate line.

VCAS is the V_GS of a narrow cascode replica (xmcr, nfet_01v8 w=0.75 l=0.5) stacked on xmlift,
a copy of the array source's length (nfet_01v8 w=12 l=3.5) whose gate is on VG. The IREF copy
from the pfet mirror flows through both. xmlift carries that current at a density above the
array source's, so it sits in triode at a fixed fraction of the source's overdrive, and xmcr
runs at about four times the array cascode's density, which adds the cascode's overdrive once
more. The array cascode's source then sits above the source's V_dsat by a margin that follows
the transistors and not res_high_po. The window for that node is bounded below by the source's
V_dsat and above by the tail, set by the on switch, less the cascode's V_dsat. At ss_hot it is
about 220 mV wide, and the stack puts the node 131 mV above its lower edge and 89 mV below its
upper one.

The width of xmlift sets how deep in triode it runs. At 11 um it is near saturation, where
its V_DS, and with it VCAS, moves by about 36 mV for 9 % of width, so 12 um was taken.

No start-up device is used. The OTA and the VCAS branch are biased from the external IREF, so
there is no self-biased loop, and the amplifier saturates in the correcting direction at either
rail of VG. Forced wrong states recover in under 0.5 us (see below).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Ports, in order
   * - dac_bias
     - IREF VG VCAS REFS REPS NBIAS VDDA VSS
   * - dac_ota
     - INP INM OUT NBIAS VDDA VSS

INP is the noninverting input, so in the core INP = REPS, INM = REFS and OUT = VGO, as planned.
NBIAS is the diode's gate voltage through a 10 kohm res_high_po, which keeps kickback from the
OTA's output sink off the IREF pin.

Main sizes
----------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
   * - reference diode and its three copies
     - nfet_01v8 w=32 l=4 nf=8
   * - copy cascode (R1 branch)
     - nfet_01v8_lvt w=16 l=0.5 nf=4
   * - R1, R2 units
     - res_high_po w=2.85 l=16.3 (2 kohm each, five for R1, one for R2)
   * - VCAS replica and lift device
     - nfet_01v8 w=0.75 l=0.5, nfet_01v8 w=12 l=3.5 nf=2 (gate on VG)
   * - VCAS pfet mirror
     - pfet_01v8 w=16 l=1 nf=4
   * - OTA tail, output sink
     - nfet_01v8 w=8 l=4 nf=2, nfet_01v8 w=80 l=1 nf=16
   * - OTA input pair
     - nfet_01v8 w=4 l=8 nf=2 (two halves of 2 um, as drawn)
   * - OTA mirror, output device
     - pfet_01v8_lvt w=8 l=2 nf=2, pfet_01v8_lvt w=20 l=0.35 nf=4
   * - compensation
     - cap_mim_m3_1 w=32 l=31, res_high_po w=1.41 l=11.7
   * - VCAS decoupling
     - cap_mim_m3_1 w=22 l=22 (about 1 pF)

Measured figures
----------------

The scratch testbench holds both blocks, twelve array source and cascode pairs on VG and
VCAS with their on switches into VDDA - 0.3 V, the supplies through 1 ohm, and IREF with its
1 Mohm and 1 pF pin load. The decks are ``servo_dc.sp`` (operating point),
``servo_loop.sp`` (Tian's method, broken between VGO and VG), ``servo_startup.sp`` (10 us
ramp of both supplies, run to 20 us), ``servo_wrongstate.sp`` (VG forced to 0 or to VDDA) and
``servo_margins.sp`` (margin of every device in both blocks).
These decks were design aids and are not kept in the repository. The table predates the VCAS
stack, the switch gates on VDDA and the full 25 uA at the pin, so its VCAS and margins are those
of the first cut. The project's own
servo_loop and startup benches, which drive the whole core, give the figures in the README.
Margins are V_DS - V_dsat in mV. The start-up time is counted from the end of the ramp until
the unit current stays within 1 % of its operating point, and is the larger of the IREF steady
and IREF ramping cases, which are listed in that order.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - unit current (uA)
     - 121.05
     - 120.36
     - 121.22
     - 120.85
   * - error against 121.5 uA (%)
     - -0.37
     - -0.94
     - -0.23
     - -0.53
   * - VG (V)
     - 0.798
     - 0.826
     - 0.799
     - 0.795
   * - VCAS (V)
     - 1.231
     - 1.294
     - 1.292
     - 1.172
   * - REPS, REFS (V)
     - 1.5576, 1.5579
     - 1.3542, 1.3544
     - 1.3290, 1.3283
     - 1.7781, 1.7791
   * - array source margin
     - 138
     - 200
     - 127
     - 134
   * - array cascode margin
     - 426
     - 194
     - 115
     - 725
   * - OTA pair margin (worse side)
     - 305
     - 192
     - 281
     - 314
   * - OTA mirror margin
     - 427
     - 656
     - 393
     - 414
   * - lowest margin in the blocks (VCAS pfet)
     - 370
     - 153
     - 94
     - 636
   * - DC loop gain (dB)
     - 63.7
     - 66.6
     - 61.6
     - 64.8
   * - unity-gain frequency (MHz)
     - 3.25
     - 4.49
     - 2.29
     - 4.46
   * - phase margin (degrees)
     - 69.5
     - 68.8
     - 74.0
     - 64.0
   * - start-up (us), IREF steady and ramping
     - 0.07, 0.07
     - 0.05, 0.05
     - 0.11, 0.09
     - 0.05, 0.05
   * - supply current of both blocks (uA)
     - 229
     - 219
     - 236
     - 222
   * - of which OTA (uA)
     - 157
     - 149
     - 165
     - 150

The supply current leaves out the replica (about 121 uA) and the array. The tail and sink
currents stand in for the OTA, and the rest of VDDA's current, less the replica, is the bias.

Forced wrong states were run at every corner with the supplies steady. With VG held at 0 in
the operating point and then released, the unit current reached 1 % of its operating point
within 0.12 to 0.28 us. With VG held at VDDA it did so within 0.27 to 0.31 us, and starting
with every node at 0 (``uic``) within 0.29 to 0.43 us.

During the supply ramp with IREF steady the unit current runs about 6 % high (128.6 uA at
tt at 9 us) and peaks at 127 to 200 uA when the loop first takes hold near 6 to 7 us. Note
that the ramp drives about 0.36 uA through the Miller capacitor into the first stage as the
mirror node follows VDDA, which is worth about 14 mV of input offset. This is a tracking
error of the ramp and is gone within 0.1 us of its end.

Design failures
---------------

*Mirror and offset in the first cut.* The first cut used bias units of w=2 l=4 (diode
w=8 nf=4), a plain nfet_01v8 cascode on the R1 copy, an OTA mirror of w=2 l=2 and an output
device of w=20 l=0.35 on a w=48 l=4 sink. The unit current came out 119.3 uA at tt, 1.9 %
low. The copy ran 2.7 % below the diode, because the cascode held its drain at 0.36 V while
the diode sat at 0.87 V, and l=4 nfet_01v8 loses about 5 % per volt of V_DS there. The OTA
also showed 3.8 mV of systematic offset, because the output device needed 0.61 V of V_SG at
161 uA while the mirror sat at 0.80 V, and the first stage's gain was only about 50. The diode
was widened to w=32 (pin near 0.70 V), the copy's cascode became nfet_01v8_lvt and the mirror
became w=8 l=2.

*Sink current after the wider diode.* With the diode at w=32, NBIAS fell from 0.87 to 0.70 V,
and the w=40 l=1 sink that replaced the w=48 l=4 one gave only 75 uA. gm2 fell to 0.61 mS and
2.6 mV of offset remained. A w=8 lvt cascode on the copy still held its drain at 0.55 V, a
0.7 % loss. The sink went to w=80 (151 uA, gm2 0.92 mS) and the lvt cascode to w=16, which
brought the offset below 0.5 mV and the error to -0.37 % at tt.

*Loop too slow with the narrow pair.* With the pair at w=2 l=8 the loop reached unity gain at
2.24 MHz at tt (76.5 degrees) and 1.52 MHz at ss_hot, because gm1 was only 17.5 uS. The pair
went to w=4 l=8, which gives 3.25 MHz and 69.5 degrees at tt, and 64.0 degrees at ff_cold,
the worst corner.

*Operating point of the ramp testbench.* The first DC and loop runs shared the start-up
testbench's sources, whose ramps start at 0, so the operating point was taken with every
supply at 0 and every figure came out as nothing. The DC and loop decks now start the ramps
at the final value.

*VCAS lift at ss with passives low and hot.* At ss, 125 C, 1.62 V and passives low the array
source kept only 27 mV of V_DS - V_dsat at full scale (32 mV once IREF delivered its full
25 uA), against 127 mV at ss_hot. The lift under VCAS was IREF through a 15 kohm res_high_po
1 um wide, and it fell about 15 % at the low resistor corner while the source's V_dsat did not.
That resistor was also no width the kit can draw. The lift became the triode stack above. Four
sizes were swept over the five corners and fourteen crossings with the array as a schematic
(scratch operating points, not kept): xmlift 14, 12, 18 and 11 um with xmcr 0.6, 0.8, 0.5 and
0.8 um gave a worst source margin of 82, 74, 81 and 110 mV and a worst cascode margin of 77,
103, 69 and 65 mV. 12 um with 0.75 um gave 83 and 89 mV. The settling bench's
``saturation_margin_v`` now holds every source, cascode and on switch to at least 50 mV at every
corner, and the crossings hold it too.

Not yet run
-----------

Mismatch and noise were not run. The crossings of process against supply, temperature and
passive corners are in the notes on corner crossings.

The servo was not run inside the core with the real array, drivers and switching, so the kick on VCAS and VG from switching and the need for
the 1 pF VCAS decoupling are still to be shown by the settling testbench.
