* Data for the fullscale bench, written by scripts/stimulus.tcl (do not edit)

.param tclk=10n tedge=50n codes=31 latency=1.5 hold=3 toggles=16 reassert=341n

vdata7 data7 0 pwl(0 {vddd} 51n {vddd} 51.15n 0 81n 0 81.15n {vddd} 111n {vddd}
+ 111.15n 0 121n 0 121.15n {vddd} 131n {vddd} 131.15n 0 141n 0
+ 141.15n {vddd} 151n {vddd} 151.15n 0 161n 0 161.15n {vddd} 171n {vddd}
+ 171.15n 0 181n 0 181.15n {vddd} 191n {vddd} 191.15n 0 201n 0
+ 201.15n {vddd} 211n {vddd} 211.15n 0 221n 0 221.15n {vddd} 231n {vddd}
+ 231.15n 0 241n 0 241.15n {vddd} 251n {vddd} 251.15n 0 261n 0
+ 261.15n {vddd})
vdata6 data6 0 pwl(0 0 81n 0 81.15n {vddd} 111n {vddd} 111.15n 0 121n 0
+ 121.15n {vddd} 131n {vddd} 131.15n 0 141n 0 141.15n {vddd} 151n {vddd}
+ 151.15n 0 161n 0 161.15n {vddd} 171n {vddd} 171.15n 0 181n 0
+ 181.15n {vddd} 191n {vddd} 191.15n 0 201n 0 201.15n {vddd} 211n {vddd}
+ 211.15n 0 221n 0 221.15n {vddd} 231n {vddd} 231.15n 0 241n 0
+ 241.15n {vddd} 251n {vddd} 251.15n 0 261n 0 261.15n {vddd} 271n {vddd}
+ 271.15n 0 301n 0 301.15n {vddd})
vdata5 data5 0 pwl(0 0 81n 0 81.15n {vddd} 111n {vddd} 111.15n 0 121n 0
+ 121.15n {vddd} 131n {vddd} 131.15n 0 141n 0 141.15n {vddd} 151n {vddd}
+ 151.15n 0 161n 0 161.15n {vddd} 171n {vddd} 171.15n 0 181n 0
+ 181.15n {vddd} 191n {vddd} 191.15n 0 201n 0 201.15n {vddd} 211n {vddd}
+ 211.15n 0 221n 0 221.15n {vddd} 231n {vddd} 231.15n 0 241n 0
+ 241.15n {vddd} 251n {vddd} 251.15n 0 261n 0 261.15n {vddd} 271n {vddd}
+ 271.15n 0 301n 0 301.15n {vddd})
vdata4 data4 0 pwl(0 0 81n 0 81.15n {vddd} 111n {vddd} 111.15n 0 121n 0
+ 121.15n {vddd} 131n {vddd} 131.15n 0 141n 0 141.15n {vddd} 151n {vddd}
+ 151.15n 0 161n 0 161.15n {vddd} 171n {vddd} 171.15n 0 181n 0
+ 181.15n {vddd} 191n {vddd} 191.15n 0 201n 0 201.15n {vddd} 211n {vddd}
+ 211.15n 0 221n 0 221.15n {vddd} 231n {vddd} 231.15n 0 241n 0
+ 241.15n {vddd} 251n {vddd} 251.15n 0 261n 0 261.15n {vddd} 271n {vddd}
+ 271.15n 0 301n 0 301.15n {vddd})
vdata3 data3 0 pwl(0 0 81n 0 81.15n {vddd} 111n {vddd} 111.15n 0 121n 0
+ 121.15n {vddd} 131n {vddd} 131.15n 0 141n 0 141.15n {vddd} 151n {vddd}
+ 151.15n 0 161n 0 161.15n {vddd} 171n {vddd} 171.15n 0 181n 0
+ 181.15n {vddd} 191n {vddd} 191.15n 0 201n 0 201.15n {vddd} 211n {vddd}
+ 211.15n 0 221n 0 221.15n {vddd} 231n {vddd} 231.15n 0 241n 0
+ 241.15n {vddd} 251n {vddd} 251.15n 0 261n 0 261.15n {vddd} 271n {vddd}
+ 271.15n 0 301n 0 301.15n {vddd})
vdata2 data2 0 pwl(0 0 81n 0 81.15n {vddd} 111n {vddd} 111.15n 0 121n 0
+ 121.15n {vddd} 131n {vddd} 131.15n 0 141n 0 141.15n {vddd} 151n {vddd}
+ 151.15n 0 161n 0 161.15n {vddd} 171n {vddd} 171.15n 0 181n 0
+ 181.15n {vddd} 191n {vddd} 191.15n 0 201n 0 201.15n {vddd} 211n {vddd}
+ 211.15n 0 221n 0 221.15n {vddd} 231n {vddd} 231.15n 0 241n 0
+ 241.15n {vddd} 251n {vddd} 251.15n 0 261n 0 261.15n {vddd} 271n {vddd}
+ 271.15n 0 301n 0 301.15n {vddd})
vdata1 data1 0 pwl(0 0 81n 0 81.15n {vddd} 111n {vddd} 111.15n 0 121n 0
+ 121.15n {vddd} 131n {vddd} 131.15n 0 141n 0 141.15n {vddd} 151n {vddd}
+ 151.15n 0 161n 0 161.15n {vddd} 171n {vddd} 171.15n 0 181n 0
+ 181.15n {vddd} 191n {vddd} 191.15n 0 201n 0 201.15n {vddd} 211n {vddd}
+ 211.15n 0 221n 0 221.15n {vddd} 231n {vddd} 231.15n 0 241n 0
+ 241.15n {vddd} 251n {vddd} 251.15n 0 261n 0 261.15n {vddd} 271n {vddd}
+ 271.15n 0 301n 0 301.15n {vddd})
vdata0 data0 0 pwl(0 0 81n 0 81.15n {vddd} 111n {vddd} 111.15n 0 121n 0
+ 121.15n {vddd} 131n {vddd} 131.15n 0 141n 0 141.15n {vddd} 151n {vddd}
+ 151.15n 0 161n 0 161.15n {vddd} 171n {vddd} 171.15n 0 181n 0
+ 181.15n {vddd} 191n {vddd} 191.15n 0 201n 0 201.15n {vddd} 211n {vddd}
+ 211.15n 0 221n 0 221.15n {vddd} 231n {vddd} 231.15n 0 241n 0
+ 241.15n {vddd} 251n {vddd} 251.15n 0 261n 0 261.15n {vddd} 271n {vddd}
+ 271.15n 0 301n 0 301.15n {vddd})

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
