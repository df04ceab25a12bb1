* dac_bias reference servo bias

.subckt dac_bias IREF VG VCAS REFS REPS NBIAS VDDA VSS

* take IREF into the reference diode
xmref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 nf=8 ad=8 as=10 pd=36 ps=45 $ eight bias units, pin near 0.7 V

* pass the diode voltage to the OTA
xrnb IREF NBIAS VSS sky130_fd_pr__res_high_po w=1.41 l=42.8 $ about 10 kohm, keeps OTA kickback off the IREF pin

* copy IREF through R1
xmr1 refd IREF VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 nf=8 ad=8 as=10 pd=36 ps=45 $ 1:1 copy of the diode
* Cascode the copy with an lvt device, so that its drain sits near the diode's V_GS.
* The copy then keeps within 0.6 % of the diode at tt and 1.4 % cold, where a plain
* cascode left it 2.7 % low.
xmr1c REFS VCAS refd VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=4 as=6 pd=18 ps=27 $ V_GS near VCAS - V(IREF)
xr1a VDDA r1a VSS sky130_fd_pr__res_high_po w=2.85 l=16.3 $ one R2 unit, 2 kohm
xr1b r1a r1b VSS sky130_fd_pr__res_high_po w=2.85 l=16.3 $ one R2 unit
xr1c r1b r1c VSS sky130_fd_pr__res_high_po w=2.85 l=16.3 $ one R2 unit
xr1d r1c r1d VSS sky130_fd_pr__res_high_po w=2.85 l=16.3 $ one R2 unit
xr1e r1d REFS VSS sky130_fd_pr__res_high_po w=2.85 l=16.3 $ one R2 unit

* pull the replica current through R2
xr2 VDDA REPS VSS sky130_fd_pr__res_high_po w=2.85 l=16.3 $ R2, 2 kohm, 2.85 um for matching
xmrs reps_s VG VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=13 as=16.25 pd=56 ps=70 $ same as the array source
xmrc reps_t VCAS reps_s VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4 as=6 pd=18 ps=27 $ same as the array cascode
xmrw REPS VDDA reps_t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1 as=2 pd=5 ps=10 $ same as an array switch, held on

* mirror IREF to a pfet source
xmpbn pbias IREF VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 nf=8 ad=8 as=10 pd=36 ps=45 $ 1:1 copy of the diode
xmpb pbias pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=4 as=6 pd=18 ps=27 $ wide for low V_dsat
xmpc VCAS pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=4 as=6 pd=18 ps=27 $ saturated with 0.3 V at ss_cold

* set VCAS from a dense cascode replica on a triode copy of the source
* VCAS is the replica's V_GS plus the V_DS of xmlift. xmlift has the array source's length and
* gate, and carries the IREF copy at a density above the source's, so it sits in triode at a
* fixed fraction of the source's overdrive. xmcr runs at about four times the cascode's
* density, which adds the cascode's overdrive again. Both terms follow the transistors, so the
* array cascode's source stays inside its window at either resistor corner, where a lift of
* IREF through res_high_po fell about 15 % with the resistors.
xmlift csrc VG VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=3.5 nf=2 ad=3 as=6 pd=13 ps=26 $ in triode at 25 uA, 11 um would be near saturation
xmcr VCAS VCAS csrc VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 nf=1 ad=0.375 as=0.375 pd=2.5 ps=2.5 $ cascode length, narrow for its V_GS
xcvc VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, holds VCAS against switching kicks

.ends dac_bias
