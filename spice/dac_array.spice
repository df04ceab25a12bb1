* Unit cell array

.subckt dac_array OUTP OUTN LP4 LP5 LP6 LP7 LP8 LN4 LN5 LN6 LN7 LN8
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11
+ SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SP10 SP11
+ VG VCAS VSS

* cell 0, bit 1
xsource0 mid0 VG VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9 $ WL 182 um2 for 0.2 % matching, overdrive near 0.25 V
xcascode0 tail0 VCAS mid0 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74 $ 0.15 V overdrive, L=0.5 for output resistance
xswitchn0 OUTN SN0 tail0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ lvt for tail headroom, small for gate charge
xswitchp0 OUTP SP0 tail0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ mirror of the switch to OUTN

* cell 1, bit 1
xsource1 mid1 VG VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9 $ as cell 0
xcascode1 tail1 VCAS mid1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74 $ as cell 0
xswitchn1 OUTN SN1 tail1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ as cell 0
xswitchp1 OUTP SP1 tail1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ as cell 0

* cell 2, bit 1
xsource2 mid2 VG VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9 $ as cell 0
xcascode2 tail2 VCAS mid2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74 $ as cell 0
xswitchn2 OUTN SN2 tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ as cell 0
xswitchp2 OUTP SP2 tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ as cell 0

* cell 3, bit 1
xsource3 mid3 VG VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9 $ as cell 0
xcascode3 tail3 VCAS mid3 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74 $ as cell 0
xswitchn3 OUTN SN3 tail3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ as cell 0
xswitchp3 OUTP SP3 tail3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ as cell 0

* cell 4, bit 2
xsource4 mid4 VG VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9 $ as cell 0
xcascode4 tail4 VCAS mid4 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74 $ as cell 0
xswitchn4 OUTN SN4 tail4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ as cell 0
xswitchp4 OUTP SP4 tail4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ as cell 0

* cell 5, bit 2
xsource5 mid5 VG VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9 $ as cell 0
xcascode5 tail5 VCAS mid5 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74 $ as cell 0
xswitchn5 OUTN SN5 tail5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ as cell 0
xswitchp5 OUTP SP5 tail5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ as cell 0

* cell 6, bit 3
xsource6 mid6 VG VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9 $ as cell 0
xcascode6 tail6 VCAS mid6 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74 $ as cell 0
xswitchn6 OUTN SN6 tail6 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ as cell 0
xswitchp6 OUTP SP6 tail6 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ as cell 0

* cell 7, bit 4, ladder node 4
xsource7 mid7 VG VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9 $ as cell 0
xcascode7 tail7 VCAS mid7 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74 $ as cell 0
xswitchn7 LN4 SN7 tail7 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ as cell 0
xswitchp7 LP4 SP7 tail7 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ as cell 0

* cell 8, bit 5, ladder node 5
xsource8 mid8 VG VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9 $ as cell 0
xcascode8 tail8 VCAS mid8 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74 $ as cell 0
xswitchn8 LN5 SN8 tail8 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ as cell 0
xswitchp8 LP5 SP8 tail8 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ as cell 0

* cell 9, bit 6, ladder node 6
xsource9 mid9 VG VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9 $ as cell 0
xcascode9 tail9 VCAS mid9 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74 $ as cell 0
xswitchn9 LN6 SN9 tail9 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ as cell 0
xswitchp9 LP6 SP9 tail9 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ as cell 0

* cell 10, bit 7, ladder node 7
xsource10 mid10 VG VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9 $ as cell 0
xcascode10 tail10 VCAS mid10 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74 $ as cell 0
xswitchn10 LN7 SN10 tail10 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ as cell 0
xswitchp10 LP7 SP10 tail10 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ as cell 0

* cell 11, bit 8, ladder node 8
xsource11 mid11 VG VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9 $ as cell 0
xcascode11 tail11 VCAS mid11 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74 $ as cell 0
xswitchn11 LN8 SN11 tail11 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ as cell 0
xswitchp11 LP8 SP11 tail11 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ as cell 0

* dummy cells at the two ends of the row, every terminal on VSS
xdummysourceleft VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9 $ as a unit source
xdummycascodeleft VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74 $ as a unit cascode
xdummyswitchnleft VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ as a unit switch
xdummyswitchpleft VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ as a unit switch
xdummysourceright VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9 $ as a unit source
xdummycascoderight VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74 $ as a unit cascode
xdummyswitchnright VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ as a unit switch
xdummyswitchpright VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ as a unit switch

.ends dac_array
