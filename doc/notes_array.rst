Array, ladder and core notes
============================

Design
------

Every unit cell is an nfet_01v8 source (w=52 l=3.5 nf=8, 182 um2 of gate) under an nfet_01v8
cascode (w=16 l=0.5 nf=4), with a pair of nfet_01v8_lvt switches (w=4 l=0.15 nf=2). The lvt
switches buy about 0.15 V of tail headroom at ss_cold. Cells 0 to 3 carry bit 1, cells 4 and 5
bit 2, cell 6 bit 3, and cells 7 to 11 feed ladder nodes 4 to 8 of both output networks. Two
dummy cells with every terminal on VSS close the row. Each output network is a 600 ohm
termination in parallel with an R-2R ladder of 600 ohm res_high_po units (w=2.85 l=4.01, about
600 ohm at tt), so OUT sees 400 ohm and each ladder node reaches OUT with half the weight of the
node before it.

A single cell at tt, with VCAS at 1.15 V and VG set for 125 uA, measured VG = 0.80 V, the
cascode's source at 0.30 V (the source's V_dsat is 0.23 V) and the tail at 0.94 V with the
switch gate at 1.8 V. At ss_cold the tail fell to 0.69 V, and at ss_hot the source's V_dsat
rose to 0.30 V. A fixed VCAS therefore leaves the source at its edge at ss_hot, which is why
VCAS tracks the cascode's V_GS in dac_bias.

Design failures
---------------

Junction areas in the wrong unit
   The first array gave every device ``ad=7.54p`` and ``pd=2.32u``. The kit's models take
   widths and lengths in um, so they read these as 7.54e-12 um2 and 2.32e-6 um, and the array
   ran with no junction capacitance at all. The areas are now in um2 and the perimeters in um,
   without suffixes, as the other blocks give them.

VDDD above VDDA, fast and hot
   The pin table first allowed VDDD up to 0.15 V above VDDA. At ff, 125 C, VDDA 1.62 V, VDDD
   1.77 V and passives high, the on switch sat 28 mV inside triode at full scale (row
   switch_margin_vddd_high_v of the corner crossings). The switch's V_DS - V_dsat is about
   V(OUTN) - VDDD + V_th, so its own width does not move it. It is smallest where the
   nfet_01v8_lvt threshold is lowest (fast, hot) and OUTN falls furthest (passives high). The
   gate's high level is VDDD, and the driver has no VDDA to clamp it to, so the rule was
   changed instead of the circuit. With VDDD at 1.62, 1.67 and 1.77 V the margin was 85, 44
   and -28 mV, and it reaches zero near 0.11 V of difference. The pin table now allows VDDD at
   most 0.05 V above VDDA, which keeps 44 mV at that crossing.
