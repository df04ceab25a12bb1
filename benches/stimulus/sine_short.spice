* Data for the sine_short bench, written by scripts/stimulus.tcl (do not edit)

.param tclk=10n tedge=50n codes=64 latency=0.5 reassert=1

vdata7 data7 0 pwl(0 {vddd} 101n {vddd} 101.15n 0 151n 0 151.15n {vddd} 191n {vddd}
+ 191.15n 0 241n 0 241.15n {vddd} 281n {vddd} 281.15n 0 331n 0
+ 331.15n {vddd} 381n {vddd} 381.15n 0 421n 0 421.15n {vddd} 471n {vddd}
+ 471.15n 0 511n 0 511.15n {vddd} 561n {vddd} 561.15n 0 601n 0
+ 601.15n {vddd} 651n {vddd} 651.15n 0)
vdata6 data6 0 pwl(0 0 61n 0 61.15n {vddd} 91n {vddd} 91.15n 0 101n 0
+ 101.15n {vddd} 111n {vddd} 111.15n 0 141n 0 141.15n {vddd} 181n {vddd}
+ 181.15n 0 191n 0 191.15n {vddd} 201n {vddd} 201.15n 0 231n 0
+ 231.15n {vddd} 241n {vddd} 241.15n 0 251n 0 251.15n {vddd} 291n {vddd}
+ 291.15n 0 321n 0 321.15n {vddd} 331n {vddd} 331.15n 0 341n 0
+ 341.15n {vddd} 371n {vddd} 371.15n 0 411n 0 411.15n {vddd} 421n {vddd}
+ 421.15n 0 431n 0 431.15n {vddd} 461n {vddd} 461.15n 0 501n 0
+ 501.15n {vddd} 511n {vddd} 511.15n 0 521n 0 521.15n {vddd} 551n {vddd}
+ 551.15n 0 561n 0 561.15n {vddd} 571n {vddd} 571.15n 0 611n 0
+ 611.15n {vddd} 641n {vddd} 641.15n 0 651n 0 651.15n {vddd} 661n {vddd}
+ 661.15n 0)
vdata5 data5 0 pwl(0 0 71n 0 71.15n {vddd} 101n {vddd} 101.15n 0 131n 0
+ 131.15n {vddd} 151n {vddd} 151.15n 0 161n 0 161.15n {vddd} 201n {vddd}
+ 201.15n 0 231n 0 231.15n {vddd} 271n {vddd} 271.15n 0 281n 0
+ 281.15n {vddd} 301n {vddd} 301.15n 0 331n 0 331.15n {vddd} 361n {vddd}
+ 361.15n 0 381n 0 381.15n {vddd} 391n {vddd} 391.15n 0 421n 0
+ 421.15n {vddd} 451n {vddd} 451.15n 0 471n 0 471.15n {vddd} 481n {vddd}
+ 481.15n 0 521n 0 521.15n {vddd} 551n {vddd} 551.15n 0 591n 0
+ 591.15n {vddd} 601n {vddd} 601.15n 0 621n 0 621.15n {vddd} 651n {vddd}
+ 651.15n 0 681n 0 681.15n {vddd})
vdata4 data4 0 pwl(0 0 61n 0 61.15n {vddd} 121n {vddd} 121.15n 0 141n 0
+ 141.15n {vddd} 151n {vddd} 151.15n 0 161n 0 161.15n {vddd} 191n {vddd}
+ 191.15n 0 201n 0 201.15n {vddd} 211n {vddd} 211.15n 0 221n 0
+ 221.15n {vddd} 231n {vddd} 231.15n 0 241n 0 241.15n {vddd} 271n {vddd}
+ 271.15n 0 281n 0 281.15n {vddd} 291n {vddd} 291.15n 0 311n 0
+ 311.15n {vddd} 371n {vddd} 371.15n 0 441n 0 441.15n {vddd} 461n {vddd}
+ 461.15n 0 471n 0 471.15n {vddd} 481n {vddd} 481.15n 0 511n 0
+ 511.15n {vddd} 521n {vddd} 521.15n 0 531n 0 531.15n {vddd} 541n {vddd}
+ 541.15n 0 551n 0 551.15n {vddd} 561n {vddd} 561.15n 0 591n 0
+ 591.15n {vddd} 601n {vddd} 601.15n 0 611n 0 611.15n {vddd} 631n {vddd}
+ 631.15n 0)
vdata3 data3 0 pwl(0 0 71n 0 71.15n {vddd} 81n {vddd} 81.15n 0 101n 0
+ 101.15n {vddd} 111n {vddd} 111.15n 0 161n 0 161.15n {vddd} 171n {vddd}
+ 171.15n 0 181n 0 181.15n {vddd} 191n {vddd} 191.15n 0 201n 0
+ 201.15n {vddd} 211n {vddd} 211.15n 0 221n 0 221.15n {vddd} 231n {vddd}
+ 231.15n 0 241n 0 241.15n {vddd} 251n {vddd} 251.15n 0 261n 0
+ 261.15n {vddd} 271n {vddd} 271.15n 0 321n 0 321.15n {vddd} 331n {vddd}
+ 331.15n 0 351n 0 351.15n {vddd} 361n {vddd} 361.15n 0 381n 0
+ 381.15n {vddd} 391n {vddd} 391.15n 0 401n 0 401.15n {vddd} 421n {vddd}
+ 421.15n 0 431n 0 431.15n {vddd} 481n {vddd} 481.15n 0 491n 0
+ 491.15n {vddd} 501n {vddd} 501.15n 0 511n 0 511.15n {vddd} 521n {vddd}
+ 521.15n 0 531n 0 531.15n {vddd} 541n {vddd} 541.15n 0 551n 0
+ 551.15n {vddd} 561n {vddd} 561.15n 0 571n 0 571.15n {vddd} 581n {vddd}
+ 581.15n 0 591n 0 591.15n {vddd} 641n {vddd} 641.15n 0 651n 0
+ 651.15n {vddd} 671n {vddd} 671.15n 0 681n 0 681.15n {vddd})
vdata2 data2 0 pwl(0 0 71n 0 71.15n {vddd} 81n {vddd} 81.15n 0 111n 0
+ 111.15n {vddd} 121n {vddd} 121.15n 0 131n 0 131.15n {vddd} 141n {vddd}
+ 141.15n 0 151n 0 151.15n {vddd} 161n {vddd} 161.15n 0 171n 0
+ 171.15n {vddd} 211n {vddd} 211.15n 0 221n 0 221.15n {vddd} 261n {vddd}
+ 261.15n 0 271n 0 271.15n {vddd} 281n {vddd} 281.15n 0 291n 0
+ 291.15n {vddd} 301n {vddd} 301.15n 0 311n 0 311.15n {vddd} 321n {vddd}
+ 321.15n 0 351n 0 351.15n {vddd} 361n {vddd} 361.15n 0 381n 0
+ 381.15n {vddd} 391n {vddd} 391.15n 0 401n 0 401.15n {vddd} 431n {vddd}
+ 431.15n 0 441n 0 441.15n {vddd} 451n {vddd} 451.15n 0 461n 0
+ 461.15n {vddd} 471n {vddd} 471.15n 0 481n 0 481.15n {vddd} 491n {vddd}
+ 491.15n 0 531n 0 531.15n {vddd} 541n {vddd} 541.15n 0 581n 0
+ 581.15n {vddd} 591n {vddd} 591.15n 0 601n 0 601.15n {vddd} 611n {vddd}
+ 611.15n 0 621n 0 621.15n {vddd} 631n {vddd} 631.15n 0 641n 0
+ 641.15n {vddd} 671n {vddd} 671.15n 0 681n 0 681.15n {vddd})
vdata1 data1 0 pwl(0 0 101n 0 101.15n {vddd} 111n {vddd} 111.15n 0 141n 0
+ 141.15n {vddd} 171n {vddd} 171.15n 0 191n 0 191.15n {vddd} 201n {vddd}
+ 201.15n 0 231n 0 231.15n {vddd} 241n {vddd} 241.15n 0 261n 0
+ 261.15n {vddd} 291n {vddd} 291.15n 0 321n 0 321.15n {vddd} 331n {vddd}
+ 331.15n 0 381n 0 381.15n {vddd} 421n {vddd} 421.15n 0 431n 0
+ 431.15n {vddd} 461n {vddd} 461.15n 0 491n 0 491.15n {vddd} 511n {vddd}
+ 511.15n 0 521n 0 521.15n {vddd} 551n {vddd} 551.15n 0 561n 0
+ 561.15n {vddd} 581n {vddd} 581.15n 0 611n 0 611.15n {vddd} 641n {vddd}
+ 641.15n 0 651n 0 651.15n {vddd})
vdata0 data0 0 pwl(0 0 71n 0 71.15n {vddd} 81n {vddd} 81.15n 0 111n 0
+ 111.15n {vddd} 151n {vddd} 151.15n 0 171n 0 171.15n {vddd} 181n {vddd}
+ 181.15n 0 191n 0 191.15n {vddd} 211n {vddd} 211.15n 0 221n 0
+ 221.15n {vddd} 241n {vddd} 241.15n 0 251n 0 251.15n {vddd} 261n {vddd}
+ 261.15n 0 281n 0 281.15n {vddd} 321n {vddd} 321.15n 0 351n 0
+ 351.15n {vddd} 361n {vddd} 361.15n 0 381n 0 381.15n {vddd} 391n {vddd}
+ 391.15n 0 401n 0 401.15n {vddd} 431n {vddd} 431.15n 0 471n 0
+ 471.15n {vddd} 491n {vddd} 491.15n 0 501n 0 501.15n {vddd} 511n {vddd}
+ 511.15n 0 531n 0 531.15n {vddd} 541n {vddd} 541.15n 0 561n 0
+ 561.15n {vddd} 571n {vddd} 571.15n 0 581n 0 581.15n {vddd} 601n {vddd}
+ 601.15n 0 641n 0 641.15n {vddd} 671n {vddd} 671.15n 0 681n 0
+ 681.15n {vddd})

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
