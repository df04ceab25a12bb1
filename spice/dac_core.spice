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

* estimated loads of the routes between blocks, until the macro is drawn
* The clock spine is drawn in the latches, which abut into one row, so only the route from
* the buffer to the row is estimated here (about 5 fF a phase). Each latch output takes about
* 2.6 fF to its driver, each switch gate about 5 fF from its driver, each ladder node about
* 5 fF to the array, and REFS, REPS and the OTA's output a few fF each.
xroute_ckp CKP VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_ckn CKN VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_q0 q0 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xroute_qb0 qb0 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xroute_q1 q1 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xroute_qb1 qb1 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xroute_q2 q2 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xroute_qb2 qb2 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xroute_q3 q3 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xroute_qb3 qb3 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xroute_q4 q4 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xroute_qb4 qb4 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xroute_q5 q5 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xroute_qb5 qb5 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xroute_q6 q6 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xroute_qb6 qb6 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xroute_q7 q7 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xroute_qb7 qb7 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xroute_q8 q8 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xroute_qb8 qb8 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xroute_q9 q9 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xroute_qb9 qb9 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xroute_q10 q10 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xroute_qb10 qb10 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xroute_q11 q11 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xroute_qb11 qb11 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xroute_sn0 sn0 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_sp0 sp0 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_sn1 sn1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_sp1 sp1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_sn2 sn2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_sp2 sp2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_sn3 sn3 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_sp3 sp3 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_sn4 sn4 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_sp4 sp4 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_sn5 sn5 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_sp5 sp5 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_sn6 sn6 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_sp6 sp6 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_sn7 sn7 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_sp7 sp7 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_sn8 sn8 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_sp8 sp8 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_sn9 sn9 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_sp9 sp9 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_sn10 sn10 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_sp10 sp10 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_sn11 sn11 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_sp11 sp11 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_lp4 lp4 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_ln4 ln4 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_lp5 lp5 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_ln5 ln5 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_lp6 lp6 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_ln6 ln6 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_lp7 lp7 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_ln7 ln7 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_lp8 lp8 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_ln8 ln8 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_refs refs VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xroute_reps reps VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xroute_vgo VGO VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

.ends dac_core
