* dac_ota servo amplifier

.subckt dac_ota INP INM OUT NBIAS VDDA VSS

* bias the tail and the output sink from NBIAS
xmtail tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2 as=4 pd=9 ps=18 $ two bias units, about 6 uA
xmsink OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=20 as=22.5 pd=88 ps=99 $ about 150 uA for gm2 near 1 mS, short for area

* sense with the input pair
* The mirror diode is on the INM side, so INP is the noninverting input.
xminp x INP tail VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=1 as=2 pd=5 ps=10 $ gm1 near 25 uS sets 3 MHz with 2 pF, drawn as two halves
xminm d INM tail VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=1 as=2 pd=5 ps=10 $ matched to xminp

* load the pair with the lvt mirror
xmld d d VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2 as=4 pd=9 ps=18 $ lvt keeps the pair saturated at ss_cold
xmlx x d VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2 as=4 pd=9 ps=18 $ matched to xmld

* drive the gate line
xmout OUT x VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5 as=7.5 pd=22 ps=33 $ V_SG close to the mirror's, small load on x

* compensate with Miller cap and nulling resistor
xrz x z VSS sky130_fd_pr__res_high_po w=1.41 l=11.7 $ about 2.97 kohm, zero above the unity-gain frequency
xcc z OUT sky130_fd_pr__cap_mim_m3_1 w=32 l=31 $ about 2 pF

.ends dac_ota
