* cell, extracted by Magic
.subckt cell OUTN VG VCAS SN0 VSS
X0 mid0 VG VSS VSS sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=1.885 ps=13.58 w=6.5 l=3.5
X1 VSS VG mid0 VSS sky130_fd_pr__nfet_01v8 ad=1.885 pd=13.58 as=0.9425 ps=6.79 w=6.5 l=3.5
X2 mid0 VG VSS VSS sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=1.2k ps=6.79 w=6.5 l=3.5
X3 VSS VG mid0 VSS sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=3.5
X4 tail0 VCAS mid0 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.87 ps=6.435 w=4 l=0.5
X5 mid0 VCAS tail0 VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.435 as=0.58 ps=4.29 w=4 l=0.5
X6 tail0 SN0 OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15
X7 OUTN VG VSS sky130_fd_pr__res_high_po_2p85 l=4.01
X8 VCAS VSS sky130_fd_pr__cap_mim_m3_1 l=22 w=22
C0 mid0 VSS 1.5e-15
C1 tail0 OUTN 2.5e-16
.ends cell
