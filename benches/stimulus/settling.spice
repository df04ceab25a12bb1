* Data for the settling bench, written by scripts/stimulus.tcl (do not edit)

.param tclk=10n tedge=50n codes=36 latency=0.5 hold=6 reassert=1

vdata7 data7 0 pwl(0 {vddd} 51n {vddd} 51.15n 0 111n 0 111.15n {vddd} 171n {vddd}
+ 171.15n 0 291n 0 291.15n {vddd} 351n {vddd} 351.15n 0)
vdata6 data6 0 pwl(0 0 111n 0 111.15n {vddd} 171n {vddd} 171.15n 0 231n 0
+ 231.15n {vddd} 291n {vddd} 291.15n 0 351n 0 351.15n {vddd})
vdata5 data5 0 pwl(0 0 111n 0 111.15n {vddd} 171n {vddd} 171.15n 0 231n 0
+ 231.15n {vddd} 291n {vddd} 291.15n 0 351n 0 351.15n {vddd})
vdata4 data4 0 pwl(0 0 111n 0 111.15n {vddd} 171n {vddd} 171.15n 0 231n 0
+ 231.15n {vddd} 291n {vddd} 291.15n 0 351n 0 351.15n {vddd})
vdata3 data3 0 pwl(0 0 111n 0 111.15n {vddd} 171n {vddd} 171.15n 0 231n 0
+ 231.15n {vddd} 291n {vddd} 291.15n 0 351n 0 351.15n {vddd})
vdata2 data2 0 pwl(0 0 111n 0 111.15n {vddd} 171n {vddd} 171.15n 0 231n 0
+ 231.15n {vddd} 291n {vddd} 291.15n 0 351n 0 351.15n {vddd})
vdata1 data1 0 pwl(0 0 111n 0 111.15n {vddd} 171n {vddd} 171.15n 0 231n 0
+ 231.15n {vddd} 291n {vddd} 291.15n 0 351n 0 351.15n {vddd})
vdata0 data0 0 pwl(0 0 111n 0 111.15n {vddd} 171n {vddd} 171.15n 0 231n 0
+ 231.15n {vddd} 291n {vddd} 291.15n 0 351n 0 351.15n {vddd})

* latches at the reset code
.ic v(xdut.xlatch0.m)={vddd} v(xdut.xlatch0.mb)=0 v(xdut.q0)={vddd} v(xdut.qb0)=0
.ic v(xdut.xlatch1.m)={vddd} v(xdut.xlatch1.mb)=0 v(xdut.q1)={vddd} v(xdut.qb1)=0
.ic v(xdut.xlatch2.m)={vddd} v(xdut.xlatch2.mb)=0 v(xdut.q2)={vddd} v(xdut.qb2)=0
.ic v(xdut.xlatch3.m)={vddd} v(xdut.xlatch3.mb)=0 v(xdut.q3)={vddd} v(xdut.qb3)=0
.ic v(xdut.xlatch4.m)=0 v(xdut.xlatch4.mb)={vddd} v(xdut.q4)=0 v(xdut.qb4)={vddd}
.ic v(xdut.xlatch5.m)=0 v(xdut.xlatch5.mb)={vddd} v(xdut.q5)=0 v(xdut.qb5)={vddd}
.ic v(xdut.xlatch6.m)=0 v(xdut.xlatch6.mb)={vddd} v(xdut.q6)=0 v(xdut.qb6)={vddd}
.ic v(xdut.xlatch7.m)=0 v(xdut.xlatch7.mb)={vddd} v(xdut.q7)=0 v(xdut.qb7)={vddd}
.ic v(xdut.xlatch8.m)=0 v(xdut.xlatch8.mb)={vddd} v(xdut.q8)=0 v(xdut.qb8)={vddd}
.ic v(xdut.xlatch9.m)=0 v(xdut.xlatch9.mb)={vddd} v(xdut.q9)=0 v(xdut.qb9)={vddd}
.ic v(xdut.xlatch10.m)=0 v(xdut.xlatch10.mb)={vddd} v(xdut.q10)=0 v(xdut.qb10)={vddd}
.ic v(xdut.xlatch11.m)=0 v(xdut.xlatch11.mb)={vddd} v(xdut.q11)=0 v(xdut.qb11)={vddd}
.nodeset v(xdut.xlatch0.m)={vddd} v(xdut.xlatch0.mb)=0 v(xdut.q0)={vddd} v(xdut.qb0)=0
.nodeset v(xdut.xlatch1.m)={vddd} v(xdut.xlatch1.mb)=0 v(xdut.q1)={vddd} v(xdut.qb1)=0
.nodeset v(xdut.xlatch2.m)={vddd} v(xdut.xlatch2.mb)=0 v(xdut.q2)={vddd} v(xdut.qb2)=0
.nodeset v(xdut.xlatch3.m)={vddd} v(xdut.xlatch3.mb)=0 v(xdut.q3)={vddd} v(xdut.qb3)=0
.nodeset v(xdut.xlatch4.m)=0 v(xdut.xlatch4.mb)={vddd} v(xdut.q4)=0 v(xdut.qb4)={vddd}
.nodeset v(xdut.xlatch5.m)=0 v(xdut.xlatch5.mb)={vddd} v(xdut.q5)=0 v(xdut.qb5)={vddd}
.nodeset v(xdut.xlatch6.m)=0 v(xdut.xlatch6.mb)={vddd} v(xdut.q6)=0 v(xdut.qb6)={vddd}
.nodeset v(xdut.xlatch7.m)=0 v(xdut.xlatch7.mb)={vddd} v(xdut.q7)=0 v(xdut.qb7)={vddd}
.nodeset v(xdut.xlatch8.m)=0 v(xdut.xlatch8.mb)={vddd} v(xdut.q8)=0 v(xdut.qb8)={vddd}
.nodeset v(xdut.xlatch9.m)=0 v(xdut.xlatch9.mb)={vddd} v(xdut.q9)=0 v(xdut.qb9)={vddd}
.nodeset v(xdut.xlatch10.m)=0 v(xdut.xlatch10.mb)={vddd} v(xdut.q10)=0 v(xdut.qb10)={vddd}
.nodeset v(xdut.xlatch11.m)=0 v(xdut.xlatch11.mb)={vddd} v(xdut.q11)=0 v(xdut.qb11)={vddd}

* probe copies of the array devices
eprobe_vg probe_vg 0 vg 0 1
eprobe_vcas probe_vcas 0 xdut.vcas 0 1
eprobe_ln4 probe_ln4 0 xdut.ln4 0 1
eprobe_ln5 probe_ln5 0 xdut.ln5 0 1
eprobe_ln6 probe_ln6 0 xdut.ln6 0 1
eprobe_ln7 probe_ln7 0 xdut.ln7 0 1
eprobe_ln8 probe_ln8 0 xdut.ln8 0 1
eprobe_outn probe_outn 0 outn 0 1
eprobe_mid0 probe_mid0 0 xdut.xarray.mid0 0 1
eprobe_tail0 probe_tail0 0 xdut.xarray.tail0 0 1
eprobe_gate0 probe_gate0 0 xdut.sn0 0 1
xprobe_source0 probe_mid0 probe_vg 0 0 sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9
xprobe_cascode0 probe_tail0 probe_vcas probe_mid0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xprobe_switch0 probe_outn probe_gate0 probe_tail0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
eprobe_mid1 probe_mid1 0 xdut.xarray.mid1 0 1
eprobe_tail1 probe_tail1 0 xdut.xarray.tail1 0 1
eprobe_gate1 probe_gate1 0 xdut.sn1 0 1
xprobe_source1 probe_mid1 probe_vg 0 0 sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9
xprobe_cascode1 probe_tail1 probe_vcas probe_mid1 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xprobe_switch1 probe_outn probe_gate1 probe_tail1 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
eprobe_mid2 probe_mid2 0 xdut.xarray.mid2 0 1
eprobe_tail2 probe_tail2 0 xdut.xarray.tail2 0 1
eprobe_gate2 probe_gate2 0 xdut.sn2 0 1
xprobe_source2 probe_mid2 probe_vg 0 0 sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9
xprobe_cascode2 probe_tail2 probe_vcas probe_mid2 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xprobe_switch2 probe_outn probe_gate2 probe_tail2 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
eprobe_mid3 probe_mid3 0 xdut.xarray.mid3 0 1
eprobe_tail3 probe_tail3 0 xdut.xarray.tail3 0 1
eprobe_gate3 probe_gate3 0 xdut.sn3 0 1
xprobe_source3 probe_mid3 probe_vg 0 0 sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9
xprobe_cascode3 probe_tail3 probe_vcas probe_mid3 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xprobe_switch3 probe_outn probe_gate3 probe_tail3 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
eprobe_mid4 probe_mid4 0 xdut.xarray.mid4 0 1
eprobe_tail4 probe_tail4 0 xdut.xarray.tail4 0 1
eprobe_gate4 probe_gate4 0 xdut.sn4 0 1
xprobe_source4 probe_mid4 probe_vg 0 0 sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9
xprobe_cascode4 probe_tail4 probe_vcas probe_mid4 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xprobe_switch4 probe_outn probe_gate4 probe_tail4 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
eprobe_mid5 probe_mid5 0 xdut.xarray.mid5 0 1
eprobe_tail5 probe_tail5 0 xdut.xarray.tail5 0 1
eprobe_gate5 probe_gate5 0 xdut.sn5 0 1
xprobe_source5 probe_mid5 probe_vg 0 0 sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9
xprobe_cascode5 probe_tail5 probe_vcas probe_mid5 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xprobe_switch5 probe_outn probe_gate5 probe_tail5 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
eprobe_mid6 probe_mid6 0 xdut.xarray.mid6 0 1
eprobe_tail6 probe_tail6 0 xdut.xarray.tail6 0 1
eprobe_gate6 probe_gate6 0 xdut.sn6 0 1
xprobe_source6 probe_mid6 probe_vg 0 0 sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9
xprobe_cascode6 probe_tail6 probe_vcas probe_mid6 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xprobe_switch6 probe_outn probe_gate6 probe_tail6 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
eprobe_mid7 probe_mid7 0 xdut.xarray.mid7 0 1
eprobe_tail7 probe_tail7 0 xdut.xarray.tail7 0 1
eprobe_gate7 probe_gate7 0 xdut.sn7 0 1
xprobe_source7 probe_mid7 probe_vg 0 0 sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9
xprobe_cascode7 probe_tail7 probe_vcas probe_mid7 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xprobe_switch7 probe_ln4 probe_gate7 probe_tail7 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
eprobe_mid8 probe_mid8 0 xdut.xarray.mid8 0 1
eprobe_tail8 probe_tail8 0 xdut.xarray.tail8 0 1
eprobe_gate8 probe_gate8 0 xdut.sn8 0 1
xprobe_source8 probe_mid8 probe_vg 0 0 sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9
xprobe_cascode8 probe_tail8 probe_vcas probe_mid8 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xprobe_switch8 probe_ln5 probe_gate8 probe_tail8 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
eprobe_mid9 probe_mid9 0 xdut.xarray.mid9 0 1
eprobe_tail9 probe_tail9 0 xdut.xarray.tail9 0 1
eprobe_gate9 probe_gate9 0 xdut.sn9 0 1
xprobe_source9 probe_mid9 probe_vg 0 0 sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9
xprobe_cascode9 probe_tail9 probe_vcas probe_mid9 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xprobe_switch9 probe_ln6 probe_gate9 probe_tail9 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
eprobe_mid10 probe_mid10 0 xdut.xarray.mid10 0 1
eprobe_tail10 probe_tail10 0 xdut.xarray.tail10 0 1
eprobe_gate10 probe_gate10 0 xdut.sn10 0 1
xprobe_source10 probe_mid10 probe_vg 0 0 sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9
xprobe_cascode10 probe_tail10 probe_vcas probe_mid10 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xprobe_switch10 probe_ln7 probe_gate10 probe_tail10 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
eprobe_mid11 probe_mid11 0 xdut.xarray.mid11 0 1
eprobe_tail11 probe_tail11 0 xdut.xarray.tail11 0 1
eprobe_gate11 probe_gate11 0 xdut.sn11 0 1
xprobe_source11 probe_mid11 probe_vg 0 0 sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9
xprobe_cascode11 probe_tail11 probe_vcas probe_mid11 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xprobe_switch11 probe_ln8 probe_gate11 probe_tail11 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
