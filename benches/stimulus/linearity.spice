* Data for the linearity bench, written by scripts/stimulus.tcl (do not edit)

.param tclk=10n tedge=50n codes=256 latency=0.5 reassert=1

vdata7 data7 0 pwl(0 {vddd} 51n {vddd} 51.15n 0 1331n 0 1331.15n {vddd})
vdata6 data6 0 pwl(0 0 691n 0 691.15n {vddd} 1331n {vddd} 1331.15n 0 1971n 0
+ 1971.15n {vddd})
vdata5 data5 0 pwl(0 0 371n 0 371.15n {vddd} 691n {vddd} 691.15n 0 1011n 0
+ 1011.15n {vddd} 1331n {vddd} 1331.15n 0 1651n 0 1651.15n {vddd} 1971n {vddd}
+ 1971.15n 0 2291n 0 2291.15n {vddd})
vdata4 data4 0 pwl(0 0 211n 0 211.15n {vddd} 371n {vddd} 371.15n 0 531n 0
+ 531.15n {vddd} 691n {vddd} 691.15n 0 851n 0 851.15n {vddd} 1011n {vddd}
+ 1011.15n 0 1171n 0 1171.15n {vddd} 1331n {vddd} 1331.15n 0 1491n 0
+ 1491.15n {vddd} 1651n {vddd} 1651.15n 0 1811n 0 1811.15n {vddd} 1971n {vddd}
+ 1971.15n 0 2131n 0 2131.15n {vddd} 2291n {vddd} 2291.15n 0 2451n 0
+ 2451.15n {vddd})
vdata3 data3 0 pwl(0 0 131n 0 131.15n {vddd} 211n {vddd} 211.15n 0 291n 0
+ 291.15n {vddd} 371n {vddd} 371.15n 0 451n 0 451.15n {vddd} 531n {vddd}
+ 531.15n 0 611n 0 611.15n {vddd} 691n {vddd} 691.15n 0 771n 0
+ 771.15n {vddd} 851n {vddd} 851.15n 0 931n 0 931.15n {vddd} 1011n {vddd}
+ 1011.15n 0 1091n 0 1091.15n {vddd} 1171n {vddd} 1171.15n 0 1251n 0
+ 1251.15n {vddd} 1331n {vddd} 1331.15n 0 1411n 0 1411.15n {vddd} 1491n {vddd}
+ 1491.15n 0 1571n 0 1571.15n {vddd} 1651n {vddd} 1651.15n 0 1731n 0
+ 1731.15n {vddd} 1811n {vddd} 1811.15n 0 1891n 0 1891.15n {vddd} 1971n {vddd}
+ 1971.15n 0 2051n 0 2051.15n {vddd} 2131n {vddd} 2131.15n 0 2211n 0
+ 2211.15n {vddd} 2291n {vddd} 2291.15n 0 2371n 0 2371.15n {vddd} 2451n {vddd}
+ 2451.15n 0 2531n 0 2531.15n {vddd})
vdata2 data2 0 pwl(0 0 91n 0 91.15n {vddd} 131n {vddd} 131.15n 0 171n 0
+ 171.15n {vddd} 211n {vddd} 211.15n 0 251n 0 251.15n {vddd} 291n {vddd}
+ 291.15n 0 331n 0 331.15n {vddd} 371n {vddd} 371.15n 0 411n 0
+ 411.15n {vddd} 451n {vddd} 451.15n 0 491n 0 491.15n {vddd} 531n {vddd}
+ 531.15n 0 571n 0 571.15n {vddd} 611n {vddd} 611.15n 0 651n 0
+ 651.15n {vddd} 691n {vddd} 691.15n 0 731n 0 731.15n {vddd} 771n {vddd}
+ 771.15n 0 811n 0 811.15n {vddd} 851n {vddd} 851.15n 0 891n 0
+ 891.15n {vddd} 931n {vddd} 931.15n 0 971n 0 971.15n {vddd} 1011n {vddd}
+ 1011.15n 0 1051n 0 1051.15n {vddd} 1091n {vddd} 1091.15n 0 1131n 0
+ 1131.15n {vddd} 1171n {vddd} 1171.15n 0 1211n 0 1211.15n {vddd} 1251n {vddd}
+ 1251.15n 0 1291n 0 1291.15n {vddd} 1331n {vddd} 1331.15n 0 1371n 0
+ 1371.15n {vddd} 1411n {vddd} 1411.15n 0 1451n 0 1451.15n {vddd} 1491n {vddd}
+ 1491.15n 0 1531n 0 1531.15n {vddd} 1571n {vddd} 1571.15n 0 1611n 0
+ 1611.15n {vddd} 1651n {vddd} 1651.15n 0 1691n 0 1691.15n {vddd} 1731n {vddd}
+ 1731.15n 0 1771n 0 1771.15n {vddd} 1811n {vddd} 1811.15n 0 1851n 0
+ 1851.15n {vddd} 1891n {vddd} 1891.15n 0 1931n 0 1931.15n {vddd} 1971n {vddd}
+ 1971.15n 0 2011n 0 2011.15n {vddd} 2051n {vddd} 2051.15n 0 2091n 0
+ 2091.15n {vddd} 2131n {vddd} 2131.15n 0 2171n 0 2171.15n {vddd} 2211n {vddd}
+ 2211.15n 0 2251n 0 2251.15n {vddd} 2291n {vddd} 2291.15n 0 2331n 0
+ 2331.15n {vddd} 2371n {vddd} 2371.15n 0 2411n 0 2411.15n {vddd} 2451n {vddd}
+ 2451.15n 0 2491n 0 2491.15n {vddd} 2531n {vddd} 2531.15n 0 2571n 0
+ 2571.15n {vddd})
vdata1 data1 0 pwl(0 0 71n 0 71.15n {vddd} 91n {vddd} 91.15n 0 111n 0
+ 111.15n {vddd} 131n {vddd} 131.15n 0 151n 0 151.15n {vddd} 171n {vddd}
+ 171.15n 0 191n 0 191.15n {vddd} 211n {vddd} 211.15n 0 231n 0
+ 231.15n {vddd} 251n {vddd} 251.15n 0 271n 0 271.15n {vddd} 291n {vddd}
+ 291.15n 0 311n 0 311.15n {vddd} 331n {vddd} 331.15n 0 351n 0
+ 351.15n {vddd} 371n {vddd} 371.15n 0 391n 0 391.15n {vddd} 411n {vddd}
+ 411.15n 0 431n 0 431.15n {vddd} 451n {vddd} 451.15n 0 471n 0
+ 471.15n {vddd} 491n {vddd} 491.15n 0 511n 0 511.15n {vddd} 531n {vddd}
+ 531.15n 0 551n 0 551.15n {vddd} 571n {vddd} 571.15n 0 591n 0
+ 591.15n {vddd} 611n {vddd} 611.15n 0 631n 0 631.15n {vddd} 651n {vddd}
+ 651.15n 0 671n 0 671.15n {vddd} 691n {vddd} 691.15n 0 711n 0
+ 711.15n {vddd} 731n {vddd} 731.15n 0 751n 0 751.15n {vddd} 771n {vddd}
+ 771.15n 0 791n 0 791.15n {vddd} 811n {vddd} 811.15n 0 831n 0
+ 831.15n {vddd} 851n {vddd} 851.15n 0 871n 0 871.15n {vddd} 891n {vddd}
+ 891.15n 0 911n 0 911.15n {vddd} 931n {vddd} 931.15n 0 951n 0
+ 951.15n {vddd} 971n {vddd} 971.15n 0 991n 0 991.15n {vddd} 1011n {vddd}
+ 1011.15n 0 1031n 0 1031.15n {vddd} 1051n {vddd} 1051.15n 0 1071n 0
+ 1071.15n {vddd} 1091n {vddd} 1091.15n 0 1111n 0 1111.15n {vddd} 1131n {vddd}
+ 1131.15n 0 1151n 0 1151.15n {vddd} 1171n {vddd} 1171.15n 0 1191n 0
+ 1191.15n {vddd} 1211n {vddd} 1211.15n 0 1231n 0 1231.15n {vddd} 1251n {vddd}
+ 1251.15n 0 1271n 0 1271.15n {vddd} 1291n {vddd} 1291.15n 0 1311n 0
+ 1311.15n {vddd} 1331n {vddd} 1331.15n 0 1351n 0 1351.15n {vddd} 1371n {vddd}
+ 1371.15n 0 1391n 0 1391.15n {vddd} 1411n {vddd} 1411.15n 0 1431n 0
+ 1431.15n {vddd} 1451n {vddd} 1451.15n 0 1471n 0 1471.15n {vddd} 1491n {vddd}
+ 1491.15n 0 1511n 0 1511.15n {vddd} 1531n {vddd} 1531.15n 0 1551n 0
+ 1551.15n {vddd} 1571n {vddd} 1571.15n 0 1591n 0 1591.15n {vddd} 1611n {vddd}
+ 1611.15n 0 1631n 0 1631.15n {vddd} 1651n {vddd} 1651.15n 0 1671n 0
+ 1671.15n {vddd} 1691n {vddd} 1691.15n 0 1711n 0 1711.15n {vddd} 1731n {vddd}
+ 1731.15n 0 1751n 0 1751.15n {vddd} 1771n {vddd} 1771.15n 0 1791n 0
+ 1791.15n {vddd} 1811n {vddd} 1811.15n 0 1831n 0 1831.15n {vddd} 1851n {vddd}
+ 1851.15n 0 1871n 0 1871.15n {vddd} 1891n {vddd} 1891.15n 0 1911n 0
+ 1911.15n {vddd} 1931n {vddd} 1931.15n 0 1951n 0 1951.15n {vddd} 1971n {vddd}
+ 1971.15n 0 1991n 0 1991.15n {vddd} 2011n {vddd} 2011.15n 0 2031n 0
+ 2031.15n {vddd} 2051n {vddd} 2051.15n 0 2071n 0 2071.15n {vddd} 2091n {vddd}
+ 2091.15n 0 2111n 0 2111.15n {vddd} 2131n {vddd} 2131.15n 0 2151n 0
+ 2151.15n {vddd} 2171n {vddd} 2171.15n 0 2191n 0 2191.15n {vddd} 2211n {vddd}
+ 2211.15n 0 2231n 0 2231.15n {vddd} 2251n {vddd} 2251.15n 0 2271n 0
+ 2271.15n {vddd} 2291n {vddd} 2291.15n 0 2311n 0 2311.15n {vddd} 2331n {vddd}
+ 2331.15n 0 2351n 0 2351.15n {vddd} 2371n {vddd} 2371.15n 0 2391n 0
+ 2391.15n {vddd} 2411n {vddd} 2411.15n 0 2431n 0 2431.15n {vddd} 2451n {vddd}
+ 2451.15n 0 2471n 0 2471.15n {vddd} 2491n {vddd} 2491.15n 0 2511n 0
+ 2511.15n {vddd} 2531n {vddd} 2531.15n 0 2551n 0 2551.15n {vddd} 2571n {vddd}
+ 2571.15n 0 2591n 0 2591.15n {vddd})
vdata0 data0 0 pwl(0 0 61n 0 61.15n {vddd} 71n {vddd} 71.15n 0 81n 0
+ 81.15n {vddd} 91n {vddd} 91.15n 0 101n 0 101.15n {vddd} 111n {vddd}
+ 111.15n 0 121n 0 121.15n {vddd} 131n {vddd} 131.15n 0 141n 0
+ 141.15n {vddd} 151n {vddd} 151.15n 0 161n 0 161.15n {vddd} 171n {vddd}
+ 171.15n 0 181n 0 181.15n {vddd} 191n {vddd} 191.15n 0 201n 0
+ 201.15n {vddd} 211n {vddd} 211.15n 0 221n 0 221.15n {vddd} 231n {vddd}
+ 231.15n 0 241n 0 241.15n {vddd} 251n {vddd} 251.15n 0 261n 0
+ 261.15n {vddd} 271n {vddd} 271.15n 0 281n 0 281.15n {vddd} 291n {vddd}
+ 291.15n 0 301n 0 301.15n {vddd} 311n {vddd} 311.15n 0 321n 0
+ 321.15n {vddd} 331n {vddd} 331.15n 0 341n 0 341.15n {vddd} 351n {vddd}
+ 351.15n 0 361n 0 361.15n {vddd} 371n {vddd} 371.15n 0 381n 0
+ 381.15n {vddd} 391n {vddd} 391.15n 0 401n 0 401.15n {vddd} 411n {vddd}
+ 411.15n 0 421n 0 421.15n {vddd} 431n {vddd} 431.15n 0 441n 0
+ 441.15n {vddd} 451n {vddd} 451.15n 0 461n 0 461.15n {vddd} 471n {vddd}
+ 471.15n 0 481n 0 481.15n {vddd} 491n {vddd} 491.15n 0 501n 0
+ 501.15n {vddd} 511n {vddd} 511.15n 0 521n 0 521.15n {vddd} 531n {vddd}
+ 531.15n 0 541n 0 541.15n {vddd} 551n {vddd} 551.15n 0 561n 0
+ 561.15n {vddd} 571n {vddd} 571.15n 0 581n 0 581.15n {vddd} 591n {vddd}
+ 591.15n 0 601n 0 601.15n {vddd} 611n {vddd} 611.15n 0 621n 0
+ 621.15n {vddd} 631n {vddd} 631.15n 0 641n 0 641.15n {vddd} 651n {vddd}
+ 651.15n 0 661n 0 661.15n {vddd} 671n {vddd} 671.15n 0 681n 0
+ 681.15n {vddd} 691n {vddd} 691.15n 0 701n 0 701.15n {vddd} 711n {vddd}
+ 711.15n 0 721n 0 721.15n {vddd} 731n {vddd} 731.15n 0 741n 0
+ 741.15n {vddd} 751n {vddd} 751.15n 0 761n 0 761.15n {vddd} 771n {vddd}
+ 771.15n 0 781n 0 781.15n {vddd} 791n {vddd} 791.15n 0 801n 0
+ 801.15n {vddd} 811n {vddd} 811.15n 0 821n 0 821.15n {vddd} 831n {vddd}
+ 831.15n 0 841n 0 841.15n {vddd} 851n {vddd} 851.15n 0 861n 0
+ 861.15n {vddd} 871n {vddd} 871.15n 0 881n 0 881.15n {vddd} 891n {vddd}
+ 891.15n 0 901n 0 901.15n {vddd} 911n {vddd} 911.15n 0 921n 0
+ 921.15n {vddd} 931n {vddd} 931.15n 0 941n 0 941.15n {vddd} 951n {vddd}
+ 951.15n 0 961n 0 961.15n {vddd} 971n {vddd} 971.15n 0 981n 0
+ 981.15n {vddd} 991n {vddd} 991.15n 0 1001n 0 1001.15n {vddd} 1011n {vddd}
+ 1011.15n 0 1021n 0 1021.15n {vddd} 1031n {vddd} 1031.15n 0 1041n 0
+ 1041.15n {vddd} 1051n {vddd} 1051.15n 0 1061n 0 1061.15n {vddd} 1071n {vddd}
+ 1071.15n 0 1081n 0 1081.15n {vddd} 1091n {vddd} 1091.15n 0 1101n 0
+ 1101.15n {vddd} 1111n {vddd} 1111.15n 0 1121n 0 1121.15n {vddd} 1131n {vddd}
+ 1131.15n 0 1141n 0 1141.15n {vddd} 1151n {vddd} 1151.15n 0 1161n 0
+ 1161.15n {vddd} 1171n {vddd} 1171.15n 0 1181n 0 1181.15n {vddd} 1191n {vddd}
+ 1191.15n 0 1201n 0 1201.15n {vddd} 1211n {vddd} 1211.15n 0 1221n 0
+ 1221.15n {vddd} 1231n {vddd} 1231.15n 0 1241n 0 1241.15n {vddd} 1251n {vddd}
+ 1251.15n 0 1261n 0 1261.15n {vddd} 1271n {vddd} 1271.15n 0 1281n 0
+ 1281.15n {vddd} 1291n {vddd} 1291.15n 0 1301n 0 1301.15n {vddd} 1311n {vddd}
+ 1311.15n 0 1321n 0 1321.15n {vddd} 1331n {vddd} 1331.15n 0 1341n 0
+ 1341.15n {vddd} 1351n {vddd} 1351.15n 0 1361n 0 1361.15n {vddd} 1371n {vddd}
+ 1371.15n 0 1381n 0 1381.15n {vddd} 1391n {vddd} 1391.15n 0 1401n 0
+ 1401.15n {vddd} 1411n {vddd} 1411.15n 0 1421n 0 1421.15n {vddd} 1431n {vddd}
+ 1431.15n 0 1441n 0 1441.15n {vddd} 1451n {vddd} 1451.15n 0 1461n 0
+ 1461.15n {vddd} 1471n {vddd} 1471.15n 0 1481n 0 1481.15n {vddd} 1491n {vddd}
+ 1491.15n 0 1501n 0 1501.15n {vddd} 1511n {vddd} 1511.15n 0 1521n 0
+ 1521.15n {vddd} 1531n {vddd} 1531.15n 0 1541n 0 1541.15n {vddd} 1551n {vddd}
+ 1551.15n 0 1561n 0 1561.15n {vddd} 1571n {vddd} 1571.15n 0 1581n 0
+ 1581.15n {vddd} 1591n {vddd} 1591.15n 0 1601n 0 1601.15n {vddd} 1611n {vddd}
+ 1611.15n 0 1621n 0 1621.15n {vddd} 1631n {vddd} 1631.15n 0 1641n 0
+ 1641.15n {vddd} 1651n {vddd} 1651.15n 0 1661n 0 1661.15n {vddd} 1671n {vddd}
+ 1671.15n 0 1681n 0 1681.15n {vddd} 1691n {vddd} 1691.15n 0 1701n 0
+ 1701.15n {vddd} 1711n {vddd} 1711.15n 0 1721n 0 1721.15n {vddd} 1731n {vddd}
+ 1731.15n 0 1741n 0 1741.15n {vddd} 1751n {vddd} 1751.15n 0 1761n 0
+ 1761.15n {vddd} 1771n {vddd} 1771.15n 0 1781n 0 1781.15n {vddd} 1791n {vddd}
+ 1791.15n 0 1801n 0 1801.15n {vddd} 1811n {vddd} 1811.15n 0 1821n 0
+ 1821.15n {vddd} 1831n {vddd} 1831.15n 0 1841n 0 1841.15n {vddd} 1851n {vddd}
+ 1851.15n 0 1861n 0 1861.15n {vddd} 1871n {vddd} 1871.15n 0 1881n 0
+ 1881.15n {vddd} 1891n {vddd} 1891.15n 0 1901n 0 1901.15n {vddd} 1911n {vddd}
+ 1911.15n 0 1921n 0 1921.15n {vddd} 1931n {vddd} 1931.15n 0 1941n 0
+ 1941.15n {vddd} 1951n {vddd} 1951.15n 0 1961n 0 1961.15n {vddd} 1971n {vddd}
+ 1971.15n 0 1981n 0 1981.15n {vddd} 1991n {vddd} 1991.15n 0 2001n 0
+ 2001.15n {vddd} 2011n {vddd} 2011.15n 0 2021n 0 2021.15n {vddd} 2031n {vddd}
+ 2031.15n 0 2041n 0 2041.15n {vddd} 2051n {vddd} 2051.15n 0 2061n 0
+ 2061.15n {vddd} 2071n {vddd} 2071.15n 0 2081n 0 2081.15n {vddd} 2091n {vddd}
+ 2091.15n 0 2101n 0 2101.15n {vddd} 2111n {vddd} 2111.15n 0 2121n 0
+ 2121.15n {vddd} 2131n {vddd} 2131.15n 0 2141n 0 2141.15n {vddd} 2151n {vddd}
+ 2151.15n 0 2161n 0 2161.15n {vddd} 2171n {vddd} 2171.15n 0 2181n 0
+ 2181.15n {vddd} 2191n {vddd} 2191.15n 0 2201n 0 2201.15n {vddd} 2211n {vddd}
+ 2211.15n 0 2221n 0 2221.15n {vddd} 2231n {vddd} 2231.15n 0 2241n 0
+ 2241.15n {vddd} 2251n {vddd} 2251.15n 0 2261n 0 2261.15n {vddd} 2271n {vddd}
+ 2271.15n 0 2281n 0 2281.15n {vddd} 2291n {vddd} 2291.15n 0 2301n 0
+ 2301.15n {vddd} 2311n {vddd} 2311.15n 0 2321n 0 2321.15n {vddd} 2331n {vddd}
+ 2331.15n 0 2341n 0 2341.15n {vddd} 2351n {vddd} 2351.15n 0 2361n 0
+ 2361.15n {vddd} 2371n {vddd} 2371.15n 0 2381n 0 2381.15n {vddd} 2391n {vddd}
+ 2391.15n 0 2401n 0 2401.15n {vddd} 2411n {vddd} 2411.15n 0 2421n 0
+ 2421.15n {vddd} 2431n {vddd} 2431.15n 0 2441n 0 2441.15n {vddd} 2451n {vddd}
+ 2451.15n 0 2461n 0 2461.15n {vddd} 2471n {vddd} 2471.15n 0 2481n 0
+ 2481.15n {vddd} 2491n {vddd} 2491.15n 0 2501n 0 2501.15n {vddd} 2511n {vddd}
+ 2511.15n 0 2521n 0 2521.15n {vddd} 2531n {vddd} 2531.15n 0 2541n 0
+ 2541.15n {vddd} 2551n {vddd} 2551.15n 0 2561n 0 2561.15n {vddd} 2571n {vddd}
+ 2571.15n 0 2581n 0 2581.15n {vddd} 2591n {vddd} 2591.15n 0 2601n 0
+ 2601.15n {vddd})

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
