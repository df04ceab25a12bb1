* Data for the power bench, written by scripts/stimulus.tcl (do not edit)

.param tclk=10n tedge=50n codes=110 latency=1.5 reassert=1

vdata7 data7 0 pwl(0 {vddd} 101n {vddd} 101.15n 0 151n 0 151.15n {vddd} 201n {vddd}
+ 201.15n 0 251n 0 251.15n {vddd} 301n {vddd} 301.15n 0 351n 0
+ 351.15n {vddd} 401n {vddd} 401.15n 0 451n 0 451.15n {vddd} 501n {vddd}
+ 501.15n 0 551n 0 551.15n {vddd} 601n {vddd} 601.15n 0 651n 0
+ 651.15n {vddd} 701n {vddd} 701.15n 0 751n 0 751.15n {vddd} 801n {vddd}
+ 801.15n 0 851n 0 851.15n {vddd} 901n {vddd} 901.15n 0 951n 0
+ 951.15n {vddd} 1001n {vddd} 1001.15n 0 1051n 0 1051.15n {vddd} 1101n {vddd}
+ 1101.15n 0)
vdata6 data6 0 pwl(0 0 61n 0 61.15n {vddd} 111n {vddd} 111.15n 0 161n 0
+ 161.15n {vddd} 211n {vddd} 211.15n 0 261n 0 261.15n {vddd} 311n {vddd}
+ 311.15n 0 341n 0 341.15n {vddd} 351n {vddd} 351.15n 0 361n 0
+ 361.15n {vddd} 391n {vddd} 391.15n 0 401n 0 401.15n {vddd} 411n {vddd}
+ 411.15n 0 441n 0 441.15n {vddd} 451n {vddd} 451.15n 0 461n 0
+ 461.15n {vddd} 491n {vddd} 491.15n 0 501n 0 501.15n {vddd} 511n {vddd}
+ 511.15n 0 541n 0 541.15n {vddd} 551n {vddd} 551.15n 0 561n 0
+ 561.15n {vddd} 591n {vddd} 591.15n 0 601n 0 601.15n {vddd} 611n {vddd}
+ 611.15n 0 641n 0 641.15n {vddd} 651n {vddd} 651.15n 0 661n 0
+ 661.15n {vddd} 691n {vddd} 691.15n 0 701n 0 701.15n {vddd} 711n {vddd}
+ 711.15n 0 741n 0 741.15n {vddd} 751n {vddd} 751.15n 0 761n 0
+ 761.15n {vddd} 791n {vddd} 791.15n 0 801n 0 801.15n {vddd} 811n {vddd}
+ 811.15n 0 841n 0 841.15n {vddd} 851n {vddd} 851.15n 0 861n 0
+ 861.15n {vddd} 891n {vddd} 891.15n 0 901n 0 901.15n {vddd} 911n {vddd}
+ 911.15n 0 941n 0 941.15n {vddd} 951n {vddd} 951.15n 0 961n 0
+ 961.15n {vddd} 991n {vddd} 991.15n 0 1001n 0 1001.15n {vddd} 1011n {vddd}
+ 1011.15n 0 1041n 0 1041.15n {vddd} 1051n {vddd} 1051.15n 0 1061n 0
+ 1061.15n {vddd} 1091n {vddd} 1091.15n 0 1101n 0 1101.15n {vddd} 1111n {vddd}
+ 1111.15n 0 1141n 0 1141.15n {vddd})
vdata5 data5 0 pwl(0 0 71n 0 71.15n {vddd} 91n {vddd} 91.15n 0 101n 0
+ 101.15n {vddd} 121n {vddd} 121.15n 0 141n 0 141.15n {vddd} 151n {vddd}
+ 151.15n 0 171n 0 171.15n {vddd} 191n {vddd} 191.15n 0 201n 0
+ 201.15n {vddd} 221n {vddd} 221.15n 0 241n 0 241.15n {vddd} 251n {vddd}
+ 251.15n 0 271n 0 271.15n {vddd} 291n {vddd} 291.15n 0 301n 0
+ 301.15n {vddd} 321n {vddd} 321.15n 0 371n 0 371.15n {vddd} 421n {vddd}
+ 421.15n 0 471n 0 471.15n {vddd} 521n {vddd} 521.15n 0 571n 0
+ 571.15n {vddd} 621n {vddd} 621.15n 0 661n 0 661.15n {vddd} 711n {vddd}
+ 711.15n 0 751n 0 751.15n {vddd} 801n {vddd} 801.15n 0 851n 0
+ 851.15n {vddd} 901n {vddd} 901.15n 0 951n 0 951.15n {vddd} 1001n {vddd}
+ 1001.15n 0 1051n 0 1051.15n {vddd} 1091n {vddd} 1091.15n 0 1141n 0
+ 1141.15n {vddd})
vdata4 data4 0 pwl(0 0 71n 0 71.15n {vddd} 91n {vddd} 91.15n 0 101n 0
+ 101.15n {vddd} 121n {vddd} 121.15n 0 141n 0 141.15n {vddd} 151n {vddd}
+ 151.15n 0 171n 0 171.15n {vddd} 191n {vddd} 191.15n 0 201n 0
+ 201.15n {vddd} 211n {vddd} 211.15n 0 241n 0 241.15n {vddd} 251n {vddd}
+ 251.15n 0 261n 0 261.15n {vddd} 291n {vddd} 291.15n 0 301n 0
+ 301.15n {vddd} 311n {vddd} 311.15n 0 361n 0 361.15n {vddd} 401n {vddd}
+ 401.15n 0 451n 0 451.15n {vddd} 501n {vddd} 501.15n 0 551n 0
+ 551.15n {vddd} 581n {vddd} 581.15n 0 591n 0 591.15n {vddd} 601n {vddd}
+ 601.15n 0 631n 0 631.15n {vddd} 641n {vddd} 641.15n 0 651n 0
+ 651.15n {vddd} 661n {vddd} 661.15n 0 671n 0 671.15n {vddd} 681n {vddd}
+ 681.15n 0 691n 0 691.15n {vddd} 701n {vddd} 701.15n 0 711n 0
+ 711.15n {vddd} 721n {vddd} 721.15n 0 731n 0 731.15n {vddd} 751n {vddd}
+ 751.15n 0 771n 0 771.15n {vddd} 781n {vddd} 781.15n 0 801n 0
+ 801.15n {vddd} 821n {vddd} 821.15n 0 831n 0 831.15n {vddd} 851n {vddd}
+ 851.15n 0 871n 0 871.15n {vddd} 881n {vddd} 881.15n 0 901n 0
+ 901.15n {vddd} 921n {vddd} 921.15n 0 931n 0 931.15n {vddd} 951n {vddd}
+ 951.15n 0 971n 0 971.15n {vddd} 981n {vddd} 981.15n 0 1001n 0
+ 1001.15n {vddd} 1021n {vddd} 1021.15n 0 1031n 0 1031.15n {vddd} 1051n {vddd}
+ 1051.15n 0 1071n 0 1071.15n {vddd} 1081n {vddd} 1081.15n 0 1091n 0
+ 1091.15n {vddd} 1101n {vddd} 1101.15n 0 1111n 0 1111.15n {vddd} 1121n {vddd}
+ 1121.15n 0 1131n 0 1131.15n {vddd} 1141n {vddd} 1141.15n 0)
vdata3 data3 0 pwl(0 0 61n 0 61.15n {vddd} 111n {vddd} 111.15n 0 141n 0
+ 141.15n {vddd} 151n {vddd} 151.15n 0 161n 0 161.15n {vddd} 181n {vddd}
+ 181.15n 0 201n 0 201.15n {vddd} 221n {vddd} 221.15n 0 231n 0
+ 231.15n {vddd} 261n {vddd} 261.15n 0 271n 0 271.15n {vddd} 281n {vddd}
+ 281.15n 0 311n 0 311.15n {vddd} 321n {vddd} 321.15n 0 331n 0
+ 331.15n {vddd} 341n {vddd} 341.15n 0 351n 0 351.15n {vddd} 361n {vddd}
+ 361.15n 0 371n 0 371.15n {vddd} 381n {vddd} 381.15n 0 391n 0
+ 391.15n {vddd} 421n {vddd} 421.15n 0 431n 0 431.15n {vddd} 441n {vddd}
+ 441.15n 0 461n 0 461.15n {vddd} 481n {vddd} 481.15n 0 491n 0
+ 491.15n {vddd} 511n {vddd} 511.15n 0 531n 0 531.15n {vddd} 551n {vddd}
+ 551.15n 0 561n 0 561.15n {vddd} 591n {vddd} 591.15n 0 641n 0
+ 641.15n {vddd} 661n {vddd} 661.15n 0 671n 0 671.15n {vddd} 691n {vddd}
+ 691.15n 0 711n 0 711.15n {vddd} 721n {vddd} 721.15n 0 771n 0
+ 771.15n {vddd} 821n {vddd} 821.15n 0 871n 0 871.15n {vddd} 881n {vddd}
+ 881.15n 0 901n 0 901.15n {vddd} 921n {vddd} 921.15n 0 931n 0
+ 931.15n {vddd} 981n {vddd} 981.15n 0 1031n 0 1031.15n {vddd} 1081n {vddd}
+ 1081.15n 0 1091n 0 1091.15n {vddd} 1111n {vddd} 1111.15n 0 1131n 0
+ 1131.15n {vddd} 1141n {vddd} 1141.15n 0)
vdata2 data2 0 pwl(0 0 101n 0 101.15n {vddd} 111n {vddd} 111.15n 0 121n 0
+ 121.15n {vddd} 141n {vddd} 141.15n 0 151n 0 151.15n {vddd} 171n {vddd}
+ 171.15n 0 181n 0 181.15n {vddd} 201n {vddd} 201.15n 0 211n 0
+ 211.15n {vddd} 231n {vddd} 231.15n 0 241n 0 241.15n {vddd} 251n {vddd}
+ 251.15n 0 271n 0 271.15n {vddd} 291n {vddd} 291.15n 0 301n 0
+ 301.15n {vddd} 311n {vddd} 311.15n 0 351n 0 351.15n {vddd} 381n {vddd}
+ 381.15n 0 391n 0 391.15n {vddd} 411n {vddd} 411.15n 0 431n 0
+ 431.15n {vddd} 451n {vddd} 451.15n 0 471n 0 471.15n {vddd} 481n {vddd}
+ 481.15n 0 511n 0 511.15n {vddd} 521n {vddd} 521.15n 0 531n 0
+ 531.15n {vddd} 541n {vddd} 541.15n 0 551n 0 551.15n {vddd} 611n {vddd}
+ 611.15n 0 641n 0 641.15n {vddd} 651n {vddd} 651.15n 0 671n 0
+ 671.15n {vddd} 691n {vddd} 691.15n 0 711n 0 711.15n {vddd} 721n {vddd}
+ 721.15n 0 731n 0 731.15n {vddd} 741n {vddd} 741.15n 0 771n 0
+ 771.15n {vddd} 781n {vddd} 781.15n 0 791n 0 791.15n {vddd} 811n {vddd}
+ 811.15n 0 831n 0 831.15n {vddd} 901n {vddd} 901.15n 0 971n 0
+ 971.15n {vddd} 991n {vddd} 991.15n 0 1001n 0 1001.15n {vddd} 1021n {vddd}
+ 1021.15n 0 1031n 0 1031.15n {vddd} 1061n {vddd} 1061.15n 0 1071n 0
+ 1071.15n {vddd} 1081n {vddd} 1081.15n 0 1091n 0 1091.15n {vddd} 1111n {vddd}
+ 1111.15n 0 1131n 0 1131.15n {vddd} 1141n {vddd} 1141.15n 0)
vdata1 data1 0 pwl(0 0 61n 0 61.15n {vddd} 71n {vddd} 71.15n 0 111n 0
+ 111.15n {vddd} 121n {vddd} 121.15n 0 131n 0 131.15n {vddd} 141n {vddd}
+ 141.15n 0 161n 0 161.15n {vddd} 191n {vddd} 191.15n 0 211n 0
+ 211.15n {vddd} 221n {vddd} 221.15n 0 261n 0 261.15n {vddd} 271n {vddd}
+ 271.15n 0 311n 0 311.15n {vddd} 341n {vddd} 341.15n 0 351n 0
+ 351.15n {vddd} 371n {vddd} 371.15n 0 381n 0 381.15n {vddd} 391n {vddd}
+ 391.15n 0 401n 0 401.15n {vddd} 411n {vddd} 411.15n 0 421n 0
+ 421.15n {vddd} 431n {vddd} 431.15n 0 451n 0 451.15n {vddd} 461n {vddd}
+ 461.15n 0 501n 0 501.15n {vddd} 511n {vddd} 511.15n 0 531n 0
+ 531.15n {vddd} 541n {vddd} 541.15n 0 551n 0 551.15n {vddd} 561n {vddd}
+ 561.15n 0 571n 0 571.15n {vddd} 591n {vddd} 591.15n 0 601n 0
+ 601.15n {vddd} 611n {vddd} 611.15n 0 651n 0 651.15n {vddd} 661n {vddd}
+ 661.15n 0 671n 0 671.15n {vddd} 681n {vddd} 681.15n 0 711n 0
+ 711.15n {vddd} 721n {vddd} 721.15n 0 761n 0 761.15n {vddd} 791n {vddd}
+ 791.15n 0 811n 0 811.15n {vddd} 821n {vddd} 821.15n 0 831n 0
+ 831.15n {vddd} 841n {vddd} 841.15n 0 871n 0 871.15n {vddd} 901n {vddd}
+ 901.15n 0 941n 0 941.15n {vddd} 951n {vddd} 951.15n 0 971n 0
+ 971.15n {vddd} 981n {vddd} 981.15n 0 991n 0 991.15n {vddd} 1001n {vddd}
+ 1001.15n 0 1041n 0 1041.15n {vddd} 1051n {vddd} 1051.15n 0 1061n 0
+ 1061.15n {vddd} 1121n {vddd} 1121.15n 0 1131n 0 1131.15n {vddd})
vdata0 data0 0 pwl(0 0 61n 0 61.15n {vddd} 81n {vddd} 81.15n 0 91n 0
+ 91.15n {vddd} 111n {vddd} 111.15n 0 121n 0 121.15n {vddd} 141n {vddd}
+ 141.15n 0 161n 0 161.15n {vddd} 171n {vddd} 171.15n 0 181n 0
+ 181.15n {vddd} 201n {vddd} 201.15n 0 211n 0 211.15n {vddd} 221n {vddd}
+ 221.15n 0 231n 0 231.15n {vddd} 241n {vddd} 241.15n 0 251n 0
+ 251.15n {vddd} 261n {vddd} 261.15n 0 281n 0 281.15n {vddd} 301n {vddd}
+ 301.15n 0 311n 0 311.15n {vddd} 341n {vddd} 341.15n 0 371n 0
+ 371.15n {vddd} 411n {vddd} 411.15n 0 431n 0 431.15n {vddd} 441n {vddd}
+ 441.15n 0 461n 0 461.15n {vddd} 501n {vddd} 501.15n 0 521n 0
+ 521.15n {vddd} 541n {vddd} 541.15n 0 551n 0 551.15n {vddd} 561n {vddd}
+ 561.15n 0 581n 0 581.15n {vddd} 601n {vddd} 601.15n 0 611n 0
+ 611.15n {vddd} 661n {vddd} 661.15n 0 671n 0 671.15n {vddd} 681n {vddd}
+ 681.15n 0 701n 0 701.15n {vddd} 711n {vddd} 711.15n 0 741n 0
+ 741.15n {vddd} 751n {vddd} 751.15n 0 761n 0 761.15n {vddd} 781n {vddd}
+ 781.15n 0 801n 0 801.15n {vddd} 821n {vddd} 821.15n 0 841n 0
+ 841.15n {vddd} 901n {vddd} 901.15n 0 931n 0 931.15n {vddd} 941n {vddd}
+ 941.15n 0 951n 0 951.15n {vddd} 961n {vddd} 961.15n 0 971n 0
+ 971.15n {vddd} 981n {vddd} 981.15n 0 991n 0 991.15n {vddd} 1001n {vddd}
+ 1001.15n 0 1011n 0 1011.15n {vddd} 1021n {vddd} 1021.15n 0 1051n 0
+ 1051.15n {vddd} 1081n {vddd} 1081.15n 0 1101n 0 1101.15n {vddd} 1121n {vddd}
+ 1121.15n 0 1131n 0 1131.15n {vddd})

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
