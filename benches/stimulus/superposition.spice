* Data for the superposition bench, written by scripts/stimulus.tcl (do not edit)

.param tclk=10n tedge=50n codes=16 latency=0.5 reassert=1

vdata7 data7 0 pwl(0 {vddd} 51n {vddd} 51.15n 0 131n 0 131.15n {vddd})
vdata6 data6 0 pwl(0 0 91n 0 91.15n {vddd} 131n {vddd} 131.15n 0 171n 0
+ 171.15n {vddd})
vdata5 data5 0 pwl(0 0 71n 0 71.15n {vddd} 91n {vddd} 91.15n 0 111n 0
+ 111.15n {vddd} 131n {vddd} 131.15n 0 151n 0 151.15n {vddd} 171n {vddd}
+ 171.15n 0 191n 0 191.15n {vddd})
vdata4 data4 0 pwl(0 0 61n 0 61.15n {vddd} 71n {vddd} 71.15n 0 81n 0
+ 81.15n {vddd} 91n {vddd} 91.15n 0 101n 0 101.15n {vddd} 111n {vddd}
+ 111.15n 0 121n 0 121.15n {vddd} 131n {vddd} 131.15n 0 141n 0
+ 141.15n {vddd} 151n {vddd} 151.15n 0 161n 0 161.15n {vddd} 171n {vddd}
+ 171.15n 0 181n 0 181.15n {vddd} 191n {vddd} 191.15n 0 201n 0
+ 201.15n {vddd})
vdata3 data3 0 pwl(0 0)
vdata2 data2 0 pwl(0 0)
vdata1 data1 0 pwl(0 0)
vdata0 data0 0 pwl(0 0)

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
