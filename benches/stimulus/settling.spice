* Data for the settling bench, written by scripts/stimulus.tcl (do not edit)

.param tclk=10n tedge=50n codes=60 latency=1.5 hold=10 reassert=1

vdata7 data7 0 pwl(0 {vddd} 51n {vddd} 51.15n 0 151n 0 151.15n {vddd} 251n {vddd}
+ 251.15n 0 451n 0 451.15n {vddd} 551n {vddd} 551.15n 0)
vdata6 data6 0 pwl(0 0 151n 0 151.15n {vddd} 251n {vddd} 251.15n 0 351n 0
+ 351.15n {vddd} 451n {vddd} 451.15n 0 551n 0 551.15n {vddd})
vdata5 data5 0 pwl(0 0 151n 0 151.15n {vddd} 251n {vddd} 251.15n 0 351n 0
+ 351.15n {vddd} 451n {vddd} 451.15n 0 551n 0 551.15n {vddd})
vdata4 data4 0 pwl(0 0 151n 0 151.15n {vddd} 251n {vddd} 251.15n 0 351n 0
+ 351.15n {vddd} 451n {vddd} 451.15n 0 551n 0 551.15n {vddd})
vdata3 data3 0 pwl(0 0 151n 0 151.15n {vddd} 251n {vddd} 251.15n 0 351n 0
+ 351.15n {vddd} 451n {vddd} 451.15n 0 551n 0 551.15n {vddd})
vdata2 data2 0 pwl(0 0 151n 0 151.15n {vddd} 251n {vddd} 251.15n 0 351n 0
+ 351.15n {vddd} 451n {vddd} 451.15n 0 551n 0 551.15n {vddd})
vdata1 data1 0 pwl(0 0 151n 0 151.15n {vddd} 251n {vddd} 251.15n 0 351n 0
+ 351.15n {vddd} 451n {vddd} 451.15n 0 551n 0 551.15n {vddd})
vdata0 data0 0 pwl(0 0 151n 0 151.15n {vddd} 251n {vddd} 251.15n 0 351n 0
+ 351.15n {vddd} 451n {vddd} 451.15n 0 551n 0 551.15n {vddd})

* latches at the reset code
.ic v(xdut.xcore.xlatch0.m)={vddd} v(xdut.xcore.xlatch0.mb)=0 v(xdut.xcore.q0)={vddd} v(xdut.xcore.qb0)=0
.ic v(xdut.xcore.xlatch1.m)={vddd} v(xdut.xcore.xlatch1.mb)=0 v(xdut.xcore.q1)={vddd} v(xdut.xcore.qb1)=0
.ic v(xdut.xcore.xlatch2.m)={vddd} v(xdut.xcore.xlatch2.mb)=0 v(xdut.xcore.q2)={vddd} v(xdut.xcore.qb2)=0
.ic v(xdut.xcore.xlatch3.m)={vddd} v(xdut.xcore.xlatch3.mb)=0 v(xdut.xcore.q3)={vddd} v(xdut.xcore.qb3)=0
.ic v(xdut.xcore.xlatch4.m)=0 v(xdut.xcore.xlatch4.mb)={vddd} v(xdut.xcore.q4)=0 v(xdut.xcore.qb4)={vddd}
.ic v(xdut.xcore.xlatch5.m)=0 v(xdut.xcore.xlatch5.mb)={vddd} v(xdut.xcore.q5)=0 v(xdut.xcore.qb5)={vddd}
.ic v(xdut.xcore.xlatch6.m)=0 v(xdut.xcore.xlatch6.mb)={vddd} v(xdut.xcore.q6)=0 v(xdut.xcore.qb6)={vddd}
.ic v(xdut.xcore.xlatch7.m)=0 v(xdut.xcore.xlatch7.mb)={vddd} v(xdut.xcore.q7)=0 v(xdut.xcore.qb7)={vddd}
.ic v(xdut.xcore.xlatch8.m)=0 v(xdut.xcore.xlatch8.mb)={vddd} v(xdut.xcore.q8)=0 v(xdut.xcore.qb8)={vddd}
.ic v(xdut.xcore.xlatch9.m)=0 v(xdut.xcore.xlatch9.mb)={vddd} v(xdut.xcore.q9)=0 v(xdut.xcore.qb9)={vddd}
.ic v(xdut.xcore.xlatch10.m)=0 v(xdut.xcore.xlatch10.mb)={vddd} v(xdut.xcore.q10)=0 v(xdut.xcore.qb10)={vddd}
.ic v(xdut.xcore.xlatch11.m)=0 v(xdut.xcore.xlatch11.mb)={vddd} v(xdut.xcore.q11)=0 v(xdut.xcore.qb11)={vddd}
.nodeset v(xdut.xcore.xlatch0.m)={vddd} v(xdut.xcore.xlatch0.mb)=0 v(xdut.xcore.q0)={vddd} v(xdut.xcore.qb0)=0
.nodeset v(xdut.xcore.xlatch1.m)={vddd} v(xdut.xcore.xlatch1.mb)=0 v(xdut.xcore.q1)={vddd} v(xdut.xcore.qb1)=0
.nodeset v(xdut.xcore.xlatch2.m)={vddd} v(xdut.xcore.xlatch2.mb)=0 v(xdut.xcore.q2)={vddd} v(xdut.xcore.qb2)=0
.nodeset v(xdut.xcore.xlatch3.m)={vddd} v(xdut.xcore.xlatch3.mb)=0 v(xdut.xcore.q3)={vddd} v(xdut.xcore.qb3)=0
.nodeset v(xdut.xcore.xlatch4.m)=0 v(xdut.xcore.xlatch4.mb)={vddd} v(xdut.xcore.q4)=0 v(xdut.xcore.qb4)={vddd}
.nodeset v(xdut.xcore.xlatch5.m)=0 v(xdut.xcore.xlatch5.mb)={vddd} v(xdut.xcore.q5)=0 v(xdut.xcore.qb5)={vddd}
.nodeset v(xdut.xcore.xlatch6.m)=0 v(xdut.xcore.xlatch6.mb)={vddd} v(xdut.xcore.q6)=0 v(xdut.xcore.qb6)={vddd}
.nodeset v(xdut.xcore.xlatch7.m)=0 v(xdut.xcore.xlatch7.mb)={vddd} v(xdut.xcore.q7)=0 v(xdut.xcore.qb7)={vddd}
.nodeset v(xdut.xcore.xlatch8.m)=0 v(xdut.xcore.xlatch8.mb)={vddd} v(xdut.xcore.q8)=0 v(xdut.xcore.qb8)={vddd}
.nodeset v(xdut.xcore.xlatch9.m)=0 v(xdut.xcore.xlatch9.mb)={vddd} v(xdut.xcore.q9)=0 v(xdut.xcore.qb9)={vddd}
.nodeset v(xdut.xcore.xlatch10.m)=0 v(xdut.xcore.xlatch10.mb)={vddd} v(xdut.xcore.q10)=0 v(xdut.xcore.qb10)={vddd}
.nodeset v(xdut.xcore.xlatch11.m)=0 v(xdut.xcore.xlatch11.mb)={vddd} v(xdut.xcore.q11)=0 v(xdut.xcore.qb11)={vddd}
