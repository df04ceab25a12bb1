* tubsteerdac analog core

.include dac_clkbuf.spice
.include dac_latch.spice
.include dac_driver.spice
.include dac_array.spice
.include dac_ladder.spice
.include dac_bias.spice
.include dac_ota.spice

* VGO and VG are the two ends of the servo loop. They are joined outside, so that the
* loop-gain testbench can open the loop at this one place.
.subckt dac_core VDDA VDDD VSS CLK D7 D6 D5 D4 D3 D2 D1 D0 IREF OUTP OUTN VGO VG

* clock fan-out
xclock CLK CKP CKN VDDD VSS dac_clkbuf

* one latch and driver per unit cell, the data fanned out ahead of them
xlatch0 D7 CKP CKN q0 qb0 VDDD VSS dac_latch
xdriver0 q0 qb0 sn0 sp0 VDDA VSS dac_driver
xlatch1 D7 CKP CKN q1 qb1 VDDD VSS dac_latch
xdriver1 q1 qb1 sn1 sp1 VDDA VSS dac_driver
xlatch2 D7 CKP CKN q2 qb2 VDDD VSS dac_latch
xdriver2 q2 qb2 sn2 sp2 VDDA VSS dac_driver
xlatch3 D7 CKP CKN q3 qb3 VDDD VSS dac_latch
xdriver3 q3 qb3 sn3 sp3 VDDA VSS dac_driver
xlatch4 D6 CKP CKN q4 qb4 VDDD VSS dac_latch
xdriver4 q4 qb4 sn4 sp4 VDDA VSS dac_driver
xlatch5 D6 CKP CKN q5 qb5 VDDD VSS dac_latch
xdriver5 q5 qb5 sn5 sp5 VDDA VSS dac_driver
xlatch6 D5 CKP CKN q6 qb6 VDDD VSS dac_latch
xdriver6 q6 qb6 sn6 sp6 VDDA VSS dac_driver
xlatch7 D4 CKP CKN q7 qb7 VDDD VSS dac_latch
xdriver7 q7 qb7 sn7 sp7 VDDA VSS dac_driver
xlatch8 D3 CKP CKN q8 qb8 VDDD VSS dac_latch
xdriver8 q8 qb8 sn8 sp8 VDDA VSS dac_driver
xlatch9 D2 CKP CKN q9 qb9 VDDD VSS dac_latch
xdriver9 q9 qb9 sn9 sp9 VDDA VSS dac_driver
xlatch10 D1 CKP CKN q10 qb10 VDDD VSS dac_latch
xdriver10 q10 qb10 sn10 sp10 VDDA VSS dac_driver
xlatch11 D0 CKP CKN q11 qb11 VDDD VSS dac_latch
xdriver11 q11 qb11 sn11 sp11 VDDA VSS dac_driver

* unit cells
xarray OUTP OUTN lp4 lp5 lp6 lp7 lp8 ln4 ln5 ln6 ln7 ln8
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11
+ sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11
+ VG vcas VSS dac_array

* output networks
xladderp OUTP lp4 lp5 lp6 lp7 lp8 VDDA VSS dac_ladder
xladdern OUTN ln4 ln5 ln6 ln7 ln8 VDDA VSS dac_ladder

* reference servo
xbias IREF VG vcas refs reps nbias VDDA VSS dac_bias
xota reps refs VGO nbias VDDA VSS dac_ota

.ends dac_core
