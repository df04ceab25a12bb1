* Data for the servo_loop bench, written by scripts/stimulus.tcl (do not edit)

.param tclk=10n tedge=50n codes=1 latency=0.5 reassert=1

vdata7 data7 0 pwl(0 {vddd})
vdata6 data6 0 pwl(0 0)
vdata5 data5 0 pwl(0 0)
vdata4 data4 0 pwl(0 0)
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
