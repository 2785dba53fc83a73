gotsag flash latch trip points against the ladder taps with VOUT falling at 2.5 and 15 mV/ns through the strobe

vsupply supply 0 {vdd}
rsupply supply vin 1
vss vss 0 0
vrefsource refsource 0 1.40
rref refsource vref 100

* error latch clock held low, it is not under test
vclock clocksource 0 0
rclock clocksource clkin 50
xbclk clkin vss vss vin vin clk sky130_fd_sc_hd__clkbuf_4

* strobe edges on the quantizer's uds input, apart from the detector, which stays tripped below 25 mV
* one strobe every 20 ns; fire rises at the strobe's start, q0..q6 and ready are read 6 ns later,
* qclr is high from 7 to 11 ns and fire falls at 8.8 ns
* vout falls through each level 1 ns after the fire edge, near the strobe, first at 2.5 mV/ns, then at 15 mV/ns,
* over levels from 28 to 70 mV below VREF in 0.5 mV steps; the trip is read as VOUT at the strobe's mid-swing
* the first level of each ramp is strobed twice and its first strobe is not read, because the first strobe
* after a long idle trips a few mV away from one 20 ns after the last
* the sources are written by bench/taps_staircase.py ramp
vfire firesource 0 pwl(0 0 20n 0 20.2n {vdd} 28.8n {vdd} 29n 0 40n 0
+ 40.2n {vdd} 48.8n {vdd} 49n 0 60n 0 60.2n {vdd} 68.8n {vdd}
+ 69n 0 80n 0 80.2n {vdd} 88.8n {vdd} 89n 0 100n 0
+ 100.2n {vdd} 108.8n {vdd} 109n 0 120n 0 120.2n {vdd} 128.8n {vdd}
+ 129n 0 140n 0 140.2n {vdd} 148.8n {vdd} 149n 0 160n 0
+ 160.2n {vdd} 168.8n {vdd} 169n 0 180n 0 180.2n {vdd} 188.8n {vdd}
+ 189n 0 200n 0 200.2n {vdd} 208.8n {vdd} 209n 0 220n 0
+ 220.2n {vdd} 228.8n {vdd} 229n 0 240n 0 240.2n {vdd} 248.8n {vdd}
+ 249n 0 260n 0 260.2n {vdd} 268.8n {vdd} 269n 0 280n 0
+ 280.2n {vdd} 288.8n {vdd} 289n 0 300n 0 300.2n {vdd} 308.8n {vdd}
+ 309n 0 320n 0 320.2n {vdd} 328.8n {vdd} 329n 0 340n 0
+ 340.2n {vdd} 348.8n {vdd} 349n 0 360n 0 360.2n {vdd} 368.8n {vdd}
+ 369n 0 380n 0 380.2n {vdd} 388.8n {vdd} 389n 0 400n 0
+ 400.2n {vdd} 408.8n {vdd} 409n 0 420n 0 420.2n {vdd} 428.8n {vdd}
+ 429n 0 440n 0 440.2n {vdd} 448.8n {vdd} 449n 0 460n 0
+ 460.2n {vdd} 468.8n {vdd} 469n 0 480n 0 480.2n {vdd} 488.8n {vdd}
+ 489n 0 500n 0 500.2n {vdd} 508.8n {vdd} 509n 0 520n 0
+ 520.2n {vdd} 528.8n {vdd} 529n 0 540n 0 540.2n {vdd} 548.8n {vdd}
+ 549n 0 560n 0 560.2n {vdd} 568.8n {vdd} 569n 0 580n 0
+ 580.2n {vdd} 588.8n {vdd} 589n 0 600n 0 600.2n {vdd} 608.8n {vdd}
+ 609n 0 620n 0 620.2n {vdd} 628.8n {vdd} 629n 0 640n 0
+ 640.2n {vdd} 648.8n {vdd} 649n 0 660n 0 660.2n {vdd} 668.8n {vdd}
+ 669n 0 680n 0 680.2n {vdd} 688.8n {vdd} 689n 0 700n 0
+ 700.2n {vdd} 708.8n {vdd} 709n 0 720n 0 720.2n {vdd} 728.8n {vdd}
+ 729n 0 740n 0 740.2n {vdd} 748.8n {vdd} 749n 0 760n 0
+ 760.2n {vdd} 768.8n {vdd} 769n 0 780n 0 780.2n {vdd} 788.8n {vdd}
+ 789n 0 800n 0 800.2n {vdd} 808.8n {vdd} 809n 0 820n 0
+ 820.2n {vdd} 828.8n {vdd} 829n 0 840n 0 840.2n {vdd} 848.8n {vdd}
+ 849n 0 860n 0 860.2n {vdd} 868.8n {vdd} 869n 0 880n 0
+ 880.2n {vdd} 888.8n {vdd} 889n 0 900n 0 900.2n {vdd} 908.8n {vdd}
+ 909n 0 920n 0 920.2n {vdd} 928.8n {vdd} 929n 0 940n 0
+ 940.2n {vdd} 948.8n {vdd} 949n 0 960n 0 960.2n {vdd} 968.8n {vdd}
+ 969n 0 980n 0 980.2n {vdd} 988.8n {vdd} 989n 0 1000n 0
+ 1000.2n {vdd} 1008.8n {vdd} 1009n 0 1020n 0 1020.2n {vdd} 1028.8n {vdd}
+ 1029n 0 1040n 0 1040.2n {vdd} 1048.8n {vdd} 1049n 0 1060n 0
+ 1060.2n {vdd} 1068.8n {vdd} 1069n 0 1080n 0 1080.2n {vdd} 1088.8n {vdd}
+ 1089n 0 1100n 0 1100.2n {vdd} 1108.8n {vdd} 1109n 0 1120n 0
+ 1120.2n {vdd} 1128.8n {vdd} 1129n 0 1140n 0 1140.2n {vdd} 1148.8n {vdd}
+ 1149n 0 1160n 0 1160.2n {vdd} 1168.8n {vdd} 1169n 0 1180n 0
+ 1180.2n {vdd} 1188.8n {vdd} 1189n 0 1200n 0 1200.2n {vdd} 1208.8n {vdd}
+ 1209n 0 1220n 0 1220.2n {vdd} 1228.8n {vdd} 1229n 0 1240n 0
+ 1240.2n {vdd} 1248.8n {vdd} 1249n 0 1260n 0 1260.2n {vdd} 1268.8n {vdd}
+ 1269n 0 1280n 0 1280.2n {vdd} 1288.8n {vdd} 1289n 0 1300n 0
+ 1300.2n {vdd} 1308.8n {vdd} 1309n 0 1320n 0 1320.2n {vdd} 1328.8n {vdd}
+ 1329n 0 1340n 0 1340.2n {vdd} 1348.8n {vdd} 1349n 0 1360n 0
+ 1360.2n {vdd} 1368.8n {vdd} 1369n 0 1380n 0 1380.2n {vdd} 1388.8n {vdd}
+ 1389n 0 1400n 0 1400.2n {vdd} 1408.8n {vdd} 1409n 0 1420n 0
+ 1420.2n {vdd} 1428.8n {vdd} 1429n 0 1440n 0 1440.2n {vdd} 1448.8n {vdd}
+ 1449n 0 1460n 0 1460.2n {vdd} 1468.8n {vdd} 1469n 0 1480n 0
+ 1480.2n {vdd} 1488.8n {vdd} 1489n 0 1500n 0 1500.2n {vdd} 1508.8n {vdd}
+ 1509n 0 1520n 0 1520.2n {vdd} 1528.8n {vdd} 1529n 0 1540n 0
+ 1540.2n {vdd} 1548.8n {vdd} 1549n 0 1560n 0 1560.2n {vdd} 1568.8n {vdd}
+ 1569n 0 1580n 0 1580.2n {vdd} 1588.8n {vdd} 1589n 0 1600n 0
+ 1600.2n {vdd} 1608.8n {vdd} 1609n 0 1620n 0 1620.2n {vdd} 1628.8n {vdd}
+ 1629n 0 1640n 0 1640.2n {vdd} 1648.8n {vdd} 1649n 0 1660n 0
+ 1660.2n {vdd} 1668.8n {vdd} 1669n 0 1680n 0 1680.2n {vdd} 1688.8n {vdd}
+ 1689n 0 1700n 0 1700.2n {vdd} 1708.8n {vdd} 1709n 0 1720n 0
+ 1720.2n {vdd} 1728.8n {vdd} 1729n 0 1740n 0 1740.2n {vdd} 1748.8n {vdd}
+ 1749n 0 1760n 0 1760.2n {vdd} 1768.8n {vdd} 1769n 0 1780n 0
+ 1780.2n {vdd} 1788.8n {vdd} 1789n 0 1800n 0 1800.2n {vdd} 1808.8n {vdd}
+ 1809n 0 1820n 0 1820.2n {vdd} 1828.8n {vdd} 1829n 0 1840n 0
+ 1840.2n {vdd} 1848.8n {vdd} 1849n 0 1860n 0 1860.2n {vdd} 1868.8n {vdd}
+ 1869n 0 1880n 0 1880.2n {vdd} 1888.8n {vdd} 1889n 0 1900n 0
+ 1900.2n {vdd} 1908.8n {vdd} 1909n 0 1920n 0 1920.2n {vdd} 1928.8n {vdd}
+ 1929n 0 1940n 0 1940.2n {vdd} 1948.8n {vdd} 1949n 0 1960n 0
+ 1960.2n {vdd} 1968.8n {vdd} 1969n 0 1980n 0 1980.2n {vdd} 1988.8n {vdd}
+ 1989n 0 2000n 0 2000.2n {vdd} 2008.8n {vdd} 2009n 0 2020n 0
+ 2020.2n {vdd} 2028.8n {vdd} 2029n 0 2040n 0 2040.2n {vdd} 2048.8n {vdd}
+ 2049n 0 2060n 0 2060.2n {vdd} 2068.8n {vdd} 2069n 0 2080n 0
+ 2080.2n {vdd} 2088.8n {vdd} 2089n 0 2100n 0 2100.2n {vdd} 2108.8n {vdd}
+ 2109n 0 2120n 0 2120.2n {vdd} 2128.8n {vdd} 2129n 0 2140n 0
+ 2140.2n {vdd} 2148.8n {vdd} 2149n 0 2160n 0 2160.2n {vdd} 2168.8n {vdd}
+ 2169n 0 2180n 0 2180.2n {vdd} 2188.8n {vdd} 2189n 0 2200n 0
+ 2200.2n {vdd} 2208.8n {vdd} 2209n 0 2220n 0 2220.2n {vdd} 2228.8n {vdd}
+ 2229n 0 2240n 0 2240.2n {vdd} 2248.8n {vdd} 2249n 0 2260n 0
+ 2260.2n {vdd} 2268.8n {vdd} 2269n 0 2280n 0 2280.2n {vdd} 2288.8n {vdd}
+ 2289n 0 2300n 0 2300.2n {vdd} 2308.8n {vdd} 2309n 0 2320n 0
+ 2320.2n {vdd} 2328.8n {vdd} 2329n 0 2340n 0 2340.2n {vdd} 2348.8n {vdd}
+ 2349n 0 2360n 0 2360.2n {vdd} 2368.8n {vdd} 2369n 0 2380n 0
+ 2380.2n {vdd} 2388.8n {vdd} 2389n 0 2400n 0 2400.2n {vdd} 2408.8n {vdd}
+ 2409n 0 2420n 0 2420.2n {vdd} 2428.8n {vdd} 2429n 0 2440n 0
+ 2440.2n {vdd} 2448.8n {vdd} 2449n 0 2460n 0 2460.2n {vdd} 2468.8n {vdd}
+ 2469n 0 2480n 0 2480.2n {vdd} 2488.8n {vdd} 2489n 0 2500n 0
+ 2500.2n {vdd} 2508.8n {vdd} 2509n 0 2520n 0 2520.2n {vdd} 2528.8n {vdd}
+ 2529n 0 2540n 0 2540.2n {vdd} 2548.8n {vdd} 2549n 0 2560n 0
+ 2560.2n {vdd} 2568.8n {vdd} 2569n 0 2580n 0 2580.2n {vdd} 2588.8n {vdd}
+ 2589n 0 2600n 0 2600.2n {vdd} 2608.8n {vdd} 2609n 0 2620n 0
+ 2620.2n {vdd} 2628.8n {vdd} 2629n 0 2640n 0 2640.2n {vdd} 2648.8n {vdd}
+ 2649n 0 2660n 0 2660.2n {vdd} 2668.8n {vdd} 2669n 0 2680n 0
+ 2680.2n {vdd} 2688.8n {vdd} 2689n 0 2700n 0 2700.2n {vdd} 2708.8n {vdd}
+ 2709n 0 2720n 0 2720.2n {vdd} 2728.8n {vdd} 2729n 0 2740n 0
+ 2740.2n {vdd} 2748.8n {vdd} 2749n 0 2760n 0 2760.2n {vdd} 2768.8n {vdd}
+ 2769n 0 2780n 0 2780.2n {vdd} 2788.8n {vdd} 2789n 0 2800n 0
+ 2800.2n {vdd} 2808.8n {vdd} 2809n 0 2820n 0 2820.2n {vdd} 2828.8n {vdd}
+ 2829n 0 2840n 0 2840.2n {vdd} 2848.8n {vdd} 2849n 0 2860n 0
+ 2860.2n {vdd} 2868.8n {vdd} 2869n 0 2880n 0 2880.2n {vdd} 2888.8n {vdd}
+ 2889n 0 2900n 0 2900.2n {vdd} 2908.8n {vdd} 2909n 0 2920n 0
+ 2920.2n {vdd} 2928.8n {vdd} 2929n 0 2940n 0 2940.2n {vdd} 2948.8n {vdd}
+ 2949n 0 2960n 0 2960.2n {vdd} 2968.8n {vdd} 2969n 0 2980n 0
+ 2980.2n {vdd} 2988.8n {vdd} 2989n 0 3000n 0 3000.2n {vdd} 3008.8n {vdd}
+ 3009n 0 3020n 0 3020.2n {vdd} 3028.8n {vdd} 3029n 0 3040n 0
+ 3040.2n {vdd} 3048.8n {vdd} 3049n 0 3060n 0 3060.2n {vdd} 3068.8n {vdd}
+ 3069n 0 3080n 0 3080.2n {vdd} 3088.8n {vdd} 3089n 0 3100n 0
+ 3100.2n {vdd} 3108.8n {vdd} 3109n 0 3120n 0 3120.2n {vdd} 3128.8n {vdd}
+ 3129n 0 3140n 0 3140.2n {vdd} 3148.8n {vdd} 3149n 0 3160n 0
+ 3160.2n {vdd} 3168.8n {vdd} 3169n 0 3180n 0 3180.2n {vdd} 3188.8n {vdd}
+ 3189n 0 3200n 0 3200.2n {vdd} 3208.8n {vdd} 3209n 0 3220n 0
+ 3220.2n {vdd} 3228.8n {vdd} 3229n 0 3240n 0 3240.2n {vdd} 3248.8n {vdd}
+ 3249n 0 3260n 0 3260.2n {vdd} 3268.8n {vdd} 3269n 0 3280n 0
+ 3280.2n {vdd} 3288.8n {vdd} 3289n 0 3300n 0 3300.2n {vdd} 3308.8n {vdd}
+ 3309n 0 3320n 0 3320.2n {vdd} 3328.8n {vdd} 3329n 0 3340n 0
+ 3340.2n {vdd} 3348.8n {vdd} 3349n 0 3360n 0 3360.2n {vdd} 3368.8n {vdd}
+ 3369n 0 3380n 0 3380.2n {vdd} 3388.8n {vdd} 3389n 0 3400n 0
+ 3400.2n {vdd} 3408.8n {vdd} 3409n 0 3420n 0 3420.2n {vdd} 3428.8n {vdd}
+ 3429n 0 3440n 0 3440.2n {vdd} 3448.8n {vdd} 3449n 0
+ )
rfire firesource firein 50
xbfire firein vss vss vin vin fire sky130_fd_sc_hd__buf_1

* qclr high at the start so the strobe latch starts reset
vclear clearsource 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 27n 0 27.2n {vdd} 31n {vdd}
+ 31.2n 0 47n 0 47.2n {vdd} 51n {vdd} 51.2n 0 67n 0
+ 67.2n {vdd} 71n {vdd} 71.2n 0 87n 0 87.2n {vdd} 91n {vdd}
+ 91.2n 0 107n 0 107.2n {vdd} 111n {vdd} 111.2n 0 127n 0
+ 127.2n {vdd} 131n {vdd} 131.2n 0 147n 0 147.2n {vdd} 151n {vdd}
+ 151.2n 0 167n 0 167.2n {vdd} 171n {vdd} 171.2n 0 187n 0
+ 187.2n {vdd} 191n {vdd} 191.2n 0 207n 0 207.2n {vdd} 211n {vdd}
+ 211.2n 0 227n 0 227.2n {vdd} 231n {vdd} 231.2n 0 247n 0
+ 247.2n {vdd} 251n {vdd} 251.2n 0 267n 0 267.2n {vdd} 271n {vdd}
+ 271.2n 0 287n 0 287.2n {vdd} 291n {vdd} 291.2n 0 307n 0
+ 307.2n {vdd} 311n {vdd} 311.2n 0 327n 0 327.2n {vdd} 331n {vdd}
+ 331.2n 0 347n 0 347.2n {vdd} 351n {vdd} 351.2n 0 367n 0
+ 367.2n {vdd} 371n {vdd} 371.2n 0 387n 0 387.2n {vdd} 391n {vdd}
+ 391.2n 0 407n 0 407.2n {vdd} 411n {vdd} 411.2n 0 427n 0
+ 427.2n {vdd} 431n {vdd} 431.2n 0 447n 0 447.2n {vdd} 451n {vdd}
+ 451.2n 0 467n 0 467.2n {vdd} 471n {vdd} 471.2n 0 487n 0
+ 487.2n {vdd} 491n {vdd} 491.2n 0 507n 0 507.2n {vdd} 511n {vdd}
+ 511.2n 0 527n 0 527.2n {vdd} 531n {vdd} 531.2n 0 547n 0
+ 547.2n {vdd} 551n {vdd} 551.2n 0 567n 0 567.2n {vdd} 571n {vdd}
+ 571.2n 0 587n 0 587.2n {vdd} 591n {vdd} 591.2n 0 607n 0
+ 607.2n {vdd} 611n {vdd} 611.2n 0 627n 0 627.2n {vdd} 631n {vdd}
+ 631.2n 0 647n 0 647.2n {vdd} 651n {vdd} 651.2n 0 667n 0
+ 667.2n {vdd} 671n {vdd} 671.2n 0 687n 0 687.2n {vdd} 691n {vdd}
+ 691.2n 0 707n 0 707.2n {vdd} 711n {vdd} 711.2n 0 727n 0
+ 727.2n {vdd} 731n {vdd} 731.2n 0 747n 0 747.2n {vdd} 751n {vdd}
+ 751.2n 0 767n 0 767.2n {vdd} 771n {vdd} 771.2n 0 787n 0
+ 787.2n {vdd} 791n {vdd} 791.2n 0 807n 0 807.2n {vdd} 811n {vdd}
+ 811.2n 0 827n 0 827.2n {vdd} 831n {vdd} 831.2n 0 847n 0
+ 847.2n {vdd} 851n {vdd} 851.2n 0 867n 0 867.2n {vdd} 871n {vdd}
+ 871.2n 0 887n 0 887.2n {vdd} 891n {vdd} 891.2n 0 907n 0
+ 907.2n {vdd} 911n {vdd} 911.2n 0 927n 0 927.2n {vdd} 931n {vdd}
+ 931.2n 0 947n 0 947.2n {vdd} 951n {vdd} 951.2n 0 967n 0
+ 967.2n {vdd} 971n {vdd} 971.2n 0 987n 0 987.2n {vdd} 991n {vdd}
+ 991.2n 0 1007n 0 1007.2n {vdd} 1011n {vdd} 1011.2n 0 1027n 0
+ 1027.2n {vdd} 1031n {vdd} 1031.2n 0 1047n 0 1047.2n {vdd} 1051n {vdd}
+ 1051.2n 0 1067n 0 1067.2n {vdd} 1071n {vdd} 1071.2n 0 1087n 0
+ 1087.2n {vdd} 1091n {vdd} 1091.2n 0 1107n 0 1107.2n {vdd} 1111n {vdd}
+ 1111.2n 0 1127n 0 1127.2n {vdd} 1131n {vdd} 1131.2n 0 1147n 0
+ 1147.2n {vdd} 1151n {vdd} 1151.2n 0 1167n 0 1167.2n {vdd} 1171n {vdd}
+ 1171.2n 0 1187n 0 1187.2n {vdd} 1191n {vdd} 1191.2n 0 1207n 0
+ 1207.2n {vdd} 1211n {vdd} 1211.2n 0 1227n 0 1227.2n {vdd} 1231n {vdd}
+ 1231.2n 0 1247n 0 1247.2n {vdd} 1251n {vdd} 1251.2n 0 1267n 0
+ 1267.2n {vdd} 1271n {vdd} 1271.2n 0 1287n 0 1287.2n {vdd} 1291n {vdd}
+ 1291.2n 0 1307n 0 1307.2n {vdd} 1311n {vdd} 1311.2n 0 1327n 0
+ 1327.2n {vdd} 1331n {vdd} 1331.2n 0 1347n 0 1347.2n {vdd} 1351n {vdd}
+ 1351.2n 0 1367n 0 1367.2n {vdd} 1371n {vdd} 1371.2n 0 1387n 0
+ 1387.2n {vdd} 1391n {vdd} 1391.2n 0 1407n 0 1407.2n {vdd} 1411n {vdd}
+ 1411.2n 0 1427n 0 1427.2n {vdd} 1431n {vdd} 1431.2n 0 1447n 0
+ 1447.2n {vdd} 1451n {vdd} 1451.2n 0 1467n 0 1467.2n {vdd} 1471n {vdd}
+ 1471.2n 0 1487n 0 1487.2n {vdd} 1491n {vdd} 1491.2n 0 1507n 0
+ 1507.2n {vdd} 1511n {vdd} 1511.2n 0 1527n 0 1527.2n {vdd} 1531n {vdd}
+ 1531.2n 0 1547n 0 1547.2n {vdd} 1551n {vdd} 1551.2n 0 1567n 0
+ 1567.2n {vdd} 1571n {vdd} 1571.2n 0 1587n 0 1587.2n {vdd} 1591n {vdd}
+ 1591.2n 0 1607n 0 1607.2n {vdd} 1611n {vdd} 1611.2n 0 1627n 0
+ 1627.2n {vdd} 1631n {vdd} 1631.2n 0 1647n 0 1647.2n {vdd} 1651n {vdd}
+ 1651.2n 0 1667n 0 1667.2n {vdd} 1671n {vdd} 1671.2n 0 1687n 0
+ 1687.2n {vdd} 1691n {vdd} 1691.2n 0 1707n 0 1707.2n {vdd} 1711n {vdd}
+ 1711.2n 0 1727n 0 1727.2n {vdd} 1731n {vdd} 1731.2n 0 1747n 0
+ 1747.2n {vdd} 1751n {vdd} 1751.2n 0 1767n 0 1767.2n {vdd} 1771n {vdd}
+ 1771.2n 0 1787n 0 1787.2n {vdd} 1791n {vdd} 1791.2n 0 1807n 0
+ 1807.2n {vdd} 1811n {vdd} 1811.2n 0 1827n 0 1827.2n {vdd} 1831n {vdd}
+ 1831.2n 0 1847n 0 1847.2n {vdd} 1851n {vdd} 1851.2n 0 1867n 0
+ 1867.2n {vdd} 1871n {vdd} 1871.2n 0 1887n 0 1887.2n {vdd} 1891n {vdd}
+ 1891.2n 0 1907n 0 1907.2n {vdd} 1911n {vdd} 1911.2n 0 1927n 0
+ 1927.2n {vdd} 1931n {vdd} 1931.2n 0 1947n 0 1947.2n {vdd} 1951n {vdd}
+ 1951.2n 0 1967n 0 1967.2n {vdd} 1971n {vdd} 1971.2n 0 1987n 0
+ 1987.2n {vdd} 1991n {vdd} 1991.2n 0 2007n 0 2007.2n {vdd} 2011n {vdd}
+ 2011.2n 0 2027n 0 2027.2n {vdd} 2031n {vdd} 2031.2n 0 2047n 0
+ 2047.2n {vdd} 2051n {vdd} 2051.2n 0 2067n 0 2067.2n {vdd} 2071n {vdd}
+ 2071.2n 0 2087n 0 2087.2n {vdd} 2091n {vdd} 2091.2n 0 2107n 0
+ 2107.2n {vdd} 2111n {vdd} 2111.2n 0 2127n 0 2127.2n {vdd} 2131n {vdd}
+ 2131.2n 0 2147n 0 2147.2n {vdd} 2151n {vdd} 2151.2n 0 2167n 0
+ 2167.2n {vdd} 2171n {vdd} 2171.2n 0 2187n 0 2187.2n {vdd} 2191n {vdd}
+ 2191.2n 0 2207n 0 2207.2n {vdd} 2211n {vdd} 2211.2n 0 2227n 0
+ 2227.2n {vdd} 2231n {vdd} 2231.2n 0 2247n 0 2247.2n {vdd} 2251n {vdd}
+ 2251.2n 0 2267n 0 2267.2n {vdd} 2271n {vdd} 2271.2n 0 2287n 0
+ 2287.2n {vdd} 2291n {vdd} 2291.2n 0 2307n 0 2307.2n {vdd} 2311n {vdd}
+ 2311.2n 0 2327n 0 2327.2n {vdd} 2331n {vdd} 2331.2n 0 2347n 0
+ 2347.2n {vdd} 2351n {vdd} 2351.2n 0 2367n 0 2367.2n {vdd} 2371n {vdd}
+ 2371.2n 0 2387n 0 2387.2n {vdd} 2391n {vdd} 2391.2n 0 2407n 0
+ 2407.2n {vdd} 2411n {vdd} 2411.2n 0 2427n 0 2427.2n {vdd} 2431n {vdd}
+ 2431.2n 0 2447n 0 2447.2n {vdd} 2451n {vdd} 2451.2n 0 2467n 0
+ 2467.2n {vdd} 2471n {vdd} 2471.2n 0 2487n 0 2487.2n {vdd} 2491n {vdd}
+ 2491.2n 0 2507n 0 2507.2n {vdd} 2511n {vdd} 2511.2n 0 2527n 0
+ 2527.2n {vdd} 2531n {vdd} 2531.2n 0 2547n 0 2547.2n {vdd} 2551n {vdd}
+ 2551.2n 0 2567n 0 2567.2n {vdd} 2571n {vdd} 2571.2n 0 2587n 0
+ 2587.2n {vdd} 2591n {vdd} 2591.2n 0 2607n 0 2607.2n {vdd} 2611n {vdd}
+ 2611.2n 0 2627n 0 2627.2n {vdd} 2631n {vdd} 2631.2n 0 2647n 0
+ 2647.2n {vdd} 2651n {vdd} 2651.2n 0 2667n 0 2667.2n {vdd} 2671n {vdd}
+ 2671.2n 0 2687n 0 2687.2n {vdd} 2691n {vdd} 2691.2n 0 2707n 0
+ 2707.2n {vdd} 2711n {vdd} 2711.2n 0 2727n 0 2727.2n {vdd} 2731n {vdd}
+ 2731.2n 0 2747n 0 2747.2n {vdd} 2751n {vdd} 2751.2n 0 2767n 0
+ 2767.2n {vdd} 2771n {vdd} 2771.2n 0 2787n 0 2787.2n {vdd} 2791n {vdd}
+ 2791.2n 0 2807n 0 2807.2n {vdd} 2811n {vdd} 2811.2n 0 2827n 0
+ 2827.2n {vdd} 2831n {vdd} 2831.2n 0 2847n 0 2847.2n {vdd} 2851n {vdd}
+ 2851.2n 0 2867n 0 2867.2n {vdd} 2871n {vdd} 2871.2n 0 2887n 0
+ 2887.2n {vdd} 2891n {vdd} 2891.2n 0 2907n 0 2907.2n {vdd} 2911n {vdd}
+ 2911.2n 0 2927n 0 2927.2n {vdd} 2931n {vdd} 2931.2n 0 2947n 0
+ 2947.2n {vdd} 2951n {vdd} 2951.2n 0 2967n 0 2967.2n {vdd} 2971n {vdd}
+ 2971.2n 0 2987n 0 2987.2n {vdd} 2991n {vdd} 2991.2n 0 3007n 0
+ 3007.2n {vdd} 3011n {vdd} 3011.2n 0 3027n 0 3027.2n {vdd} 3031n {vdd}
+ 3031.2n 0 3047n 0 3047.2n {vdd} 3051n {vdd} 3051.2n 0 3067n 0
+ 3067.2n {vdd} 3071n {vdd} 3071.2n 0 3087n 0 3087.2n {vdd} 3091n {vdd}
+ 3091.2n 0 3107n 0 3107.2n {vdd} 3111n {vdd} 3111.2n 0 3127n 0
+ 3127.2n {vdd} 3131n {vdd} 3131.2n 0 3147n 0 3147.2n {vdd} 3151n {vdd}
+ 3151.2n 0 3167n 0 3167.2n {vdd} 3171n {vdd} 3171.2n 0 3187n 0
+ 3187.2n {vdd} 3191n {vdd} 3191.2n 0 3207n 0 3207.2n {vdd} 3211n {vdd}
+ 3211.2n 0 3227n 0 3227.2n {vdd} 3231n {vdd} 3231.2n 0 3247n 0
+ 3247.2n {vdd} 3251n {vdd} 3251.2n 0 3267n 0 3267.2n {vdd} 3271n {vdd}
+ 3271.2n 0 3287n 0 3287.2n {vdd} 3291n {vdd} 3291.2n 0 3307n 0
+ 3307.2n {vdd} 3311n {vdd} 3311.2n 0 3327n 0 3327.2n {vdd} 3331n {vdd}
+ 3331.2n 0 3347n 0 3347.2n {vdd} 3351n {vdd} 3351.2n 0 3367n 0
+ 3367.2n {vdd} 3371n {vdd} 3371.2n 0 3387n 0 3387.2n {vdd} 3391n {vdd}
+ 3391.2n 0 3407n 0 3407.2n {vdd} 3411n {vdd} 3411.2n 0 3427n 0
+ 3427.2n {vdd} 3431n {vdd} 3431.2n 0 3447n 0 3447.2n {vdd} 3451n {vdd}
+ 3451.2n 0
+ )
rclear clearsource clearin 50
xbclear clearin vss vss vin vin qclr sky130_fd_sc_hd__buf_1

vsense sensesource 0 pwl(0 1.37950 18n 1.37950 24n 1.36450 30n 1.36450 38n 1.37950 44n 1.36450
+ 50n 1.36450 58n 1.37900 64n 1.36400 70n 1.36400 78n 1.37850 84n 1.36350
+ 90n 1.36350 98n 1.37800 104n 1.36300 110n 1.36300 118n 1.37750 124n 1.36250
+ 130n 1.36250 138n 1.37700 144n 1.36200 150n 1.36200 158n 1.37650 164n 1.36150
+ 170n 1.36150 178n 1.37600 184n 1.36100 190n 1.36100 198n 1.37550 204n 1.36050
+ 210n 1.36050 218n 1.37500 224n 1.36000 230n 1.36000 238n 1.37450 244n 1.35950
+ 250n 1.35950 258n 1.37400 264n 1.35900 270n 1.35900 278n 1.37350 284n 1.35850
+ 290n 1.35850 298n 1.37300 304n 1.35800 310n 1.35800 318n 1.37250 324n 1.35750
+ 330n 1.35750 338n 1.37200 344n 1.35700 350n 1.35700 358n 1.37150 364n 1.35650
+ 370n 1.35650 378n 1.37100 384n 1.35600 390n 1.35600 398n 1.37050 404n 1.35550
+ 410n 1.35550 418n 1.37000 424n 1.35500 430n 1.35500 438n 1.36950 444n 1.35450
+ 450n 1.35450 458n 1.36900 464n 1.35400 470n 1.35400 478n 1.36850 484n 1.35350
+ 490n 1.35350 498n 1.36800 504n 1.35300 510n 1.35300 518n 1.36750 524n 1.35250
+ 530n 1.35250 538n 1.36700 544n 1.35200 550n 1.35200 558n 1.36650 564n 1.35150
+ 570n 1.35150 578n 1.36600 584n 1.35100 590n 1.35100 598n 1.36550 604n 1.35050
+ 610n 1.35050 618n 1.36500 624n 1.35000 630n 1.35000 638n 1.36450 644n 1.34950
+ 650n 1.34950 658n 1.36400 664n 1.34900 670n 1.34900 678n 1.36350 684n 1.34850
+ 690n 1.34850 698n 1.36300 704n 1.34800 710n 1.34800 718n 1.36250 724n 1.34750
+ 730n 1.34750 738n 1.36200 744n 1.34700 750n 1.34700 758n 1.36150 764n 1.34650
+ 770n 1.34650 778n 1.36100 784n 1.34600 790n 1.34600 798n 1.36050 804n 1.34550
+ 810n 1.34550 818n 1.36000 824n 1.34500 830n 1.34500 838n 1.35950 844n 1.34450
+ 850n 1.34450 858n 1.35900 864n 1.34400 870n 1.34400 878n 1.35850 884n 1.34350
+ 890n 1.34350 898n 1.35800 904n 1.34300 910n 1.34300 918n 1.35750 924n 1.34250
+ 930n 1.34250 938n 1.35700 944n 1.34200 950n 1.34200 958n 1.35650 964n 1.34150
+ 970n 1.34150 978n 1.35600 984n 1.34100 990n 1.34100 998n 1.35550 1004n 1.34050
+ 1010n 1.34050 1018n 1.35500 1024n 1.34000 1030n 1.34000 1038n 1.35450 1044n 1.33950
+ 1050n 1.33950 1058n 1.35400 1064n 1.33900 1070n 1.33900 1078n 1.35350 1084n 1.33850
+ 1090n 1.33850 1098n 1.35300 1104n 1.33800 1110n 1.33800 1118n 1.35250 1124n 1.33750
+ 1130n 1.33750 1138n 1.35200 1144n 1.33700 1150n 1.33700 1158n 1.35150 1164n 1.33650
+ 1170n 1.33650 1178n 1.35100 1184n 1.33600 1190n 1.33600 1198n 1.35050 1204n 1.33550
+ 1210n 1.33550 1218n 1.35000 1224n 1.33500 1230n 1.33500 1238n 1.34950 1244n 1.33450
+ 1250n 1.33450 1258n 1.34900 1264n 1.33400 1270n 1.33400 1278n 1.34850 1284n 1.33350
+ 1290n 1.33350 1298n 1.34800 1304n 1.33300 1310n 1.33300 1318n 1.34750 1324n 1.33250
+ 1330n 1.33250 1338n 1.34700 1344n 1.33200 1350n 1.33200 1358n 1.34650 1364n 1.33150
+ 1370n 1.33150 1378n 1.34600 1384n 1.33100 1390n 1.33100 1398n 1.34550 1404n 1.33050
+ 1410n 1.33050 1418n 1.34500 1424n 1.33000 1430n 1.33000 1438n 1.34450 1444n 1.32950
+ 1450n 1.32950 1458n 1.34400 1464n 1.32900 1470n 1.32900 1478n 1.34350 1484n 1.32850
+ 1490n 1.32850 1498n 1.34300 1504n 1.32800 1510n 1.32800 1518n 1.34250 1524n 1.32750
+ 1530n 1.32750 1538n 1.34200 1544n 1.32700 1550n 1.32700 1558n 1.34150 1564n 1.32650
+ 1570n 1.32650 1578n 1.34100 1584n 1.32600 1590n 1.32600 1598n 1.34050 1604n 1.32550
+ 1610n 1.32550 1618n 1.34000 1624n 1.32500 1630n 1.32500 1638n 1.33950 1644n 1.32450
+ 1650n 1.32450 1658n 1.33900 1664n 1.32400 1670n 1.32400 1678n 1.33850 1684n 1.32350
+ 1690n 1.32350 1698n 1.33800 1704n 1.32300 1710n 1.32300 1718n 1.33750 1724n 1.32250
+ 1730n 1.32250 1738n 1.41700 1744n 1.32700 1750n 1.32700 1758n 1.41700 1764n 1.32700
+ 1770n 1.32700 1778n 1.41650 1784n 1.32650 1790n 1.32650 1798n 1.41600 1804n 1.32600
+ 1810n 1.32600 1818n 1.41550 1824n 1.32550 1830n 1.32550 1838n 1.41500 1844n 1.32500
+ 1850n 1.32500 1858n 1.41450 1864n 1.32450 1870n 1.32450 1878n 1.41400 1884n 1.32400
+ 1890n 1.32400 1898n 1.41350 1904n 1.32350 1910n 1.32350 1918n 1.41300 1924n 1.32300
+ 1930n 1.32300 1938n 1.41250 1944n 1.32250 1950n 1.32250 1958n 1.41200 1964n 1.32200
+ 1970n 1.32200 1978n 1.41150 1984n 1.32150 1990n 1.32150 1998n 1.41100 2004n 1.32100
+ 2010n 1.32100 2018n 1.41050 2024n 1.32050 2030n 1.32050 2038n 1.41000 2044n 1.32000
+ 2050n 1.32000 2058n 1.40950 2064n 1.31950 2070n 1.31950 2078n 1.40900 2084n 1.31900
+ 2090n 1.31900 2098n 1.40850 2104n 1.31850 2110n 1.31850 2118n 1.40800 2124n 1.31800
+ 2130n 1.31800 2138n 1.40750 2144n 1.31750 2150n 1.31750 2158n 1.40700 2164n 1.31700
+ 2170n 1.31700 2178n 1.40650 2184n 1.31650 2190n 1.31650 2198n 1.40600 2204n 1.31600
+ 2210n 1.31600 2218n 1.40550 2224n 1.31550 2230n 1.31550 2238n 1.40500 2244n 1.31500
+ 2250n 1.31500 2258n 1.40450 2264n 1.31450 2270n 1.31450 2278n 1.40400 2284n 1.31400
+ 2290n 1.31400 2298n 1.40350 2304n 1.31350 2310n 1.31350 2318n 1.40300 2324n 1.31300
+ 2330n 1.31300 2338n 1.40250 2344n 1.31250 2350n 1.31250 2358n 1.40200 2364n 1.31200
+ 2370n 1.31200 2378n 1.40150 2384n 1.31150 2390n 1.31150 2398n 1.40100 2404n 1.31100
+ 2410n 1.31100 2418n 1.40050 2424n 1.31050 2430n 1.31050 2438n 1.40000 2444n 1.31000
+ 2450n 1.31000 2458n 1.39950 2464n 1.30950 2470n 1.30950 2478n 1.39900 2484n 1.30900
+ 2490n 1.30900 2498n 1.39850 2504n 1.30850 2510n 1.30850 2518n 1.39800 2524n 1.30800
+ 2530n 1.30800 2538n 1.39750 2544n 1.30750 2550n 1.30750 2558n 1.39700 2564n 1.30700
+ 2570n 1.30700 2578n 1.39650 2584n 1.30650 2590n 1.30650 2598n 1.39600 2604n 1.30600
+ 2610n 1.30600 2618n 1.39550 2624n 1.30550 2630n 1.30550 2638n 1.39500 2644n 1.30500
+ 2650n 1.30500 2658n 1.39450 2664n 1.30450 2670n 1.30450 2678n 1.39400 2684n 1.30400
+ 2690n 1.30400 2698n 1.39350 2704n 1.30350 2710n 1.30350 2718n 1.39300 2724n 1.30300
+ 2730n 1.30300 2738n 1.39250 2744n 1.30250 2750n 1.30250 2758n 1.39200 2764n 1.30200
+ 2770n 1.30200 2778n 1.39150 2784n 1.30150 2790n 1.30150 2798n 1.39100 2804n 1.30100
+ 2810n 1.30100 2818n 1.39050 2824n 1.30050 2830n 1.30050 2838n 1.39000 2844n 1.30000
+ 2850n 1.30000 2858n 1.38950 2864n 1.29950 2870n 1.29950 2878n 1.38900 2884n 1.29900
+ 2890n 1.29900 2898n 1.38850 2904n 1.29850 2910n 1.29850 2918n 1.38800 2924n 1.29800
+ 2930n 1.29800 2938n 1.38750 2944n 1.29750 2950n 1.29750 2958n 1.38700 2964n 1.29700
+ 2970n 1.29700 2978n 1.38650 2984n 1.29650 2990n 1.29650 2998n 1.38600 3004n 1.29600
+ 3010n 1.29600 3018n 1.38550 3024n 1.29550 3030n 1.29550 3038n 1.38500 3044n 1.29500
+ 3050n 1.29500 3058n 1.38450 3064n 1.29450 3070n 1.29450 3078n 1.38400 3084n 1.29400
+ 3090n 1.29400 3098n 1.38350 3104n 1.29350 3110n 1.29350 3118n 1.38300 3124n 1.29300
+ 3130n 1.29300 3138n 1.38250 3144n 1.29250 3150n 1.29250 3158n 1.38200 3164n 1.29200
+ 3170n 1.29200 3178n 1.38150 3184n 1.29150 3190n 1.29150 3198n 1.38100 3204n 1.29100
+ 3210n 1.29100 3218n 1.38050 3224n 1.29050 3230n 1.29050 3238n 1.38000 3244n 1.29000
+ 3250n 1.29000 3258n 1.37950 3264n 1.28950 3270n 1.28950 3278n 1.37900 3284n 1.28900
+ 3290n 1.28900 3298n 1.37850 3304n 1.28850 3310n 1.28850 3318n 1.37800 3324n 1.28800
+ 3330n 1.28800 3338n 1.37750 3344n 1.28750 3350n 1.28750 3358n 1.37700 3364n 1.28700
+ 3370n 1.28700 3378n 1.37650 3384n 1.28650 3390n 1.28650 3398n 1.37600 3404n 1.28600
+ 3410n 1.28600 3418n 1.37550 3424n 1.28550 3430n 1.28550 3438n 1.37500 3444n 1.28500
+ 3450n 1.28500
+ )

rsource sensesource vout 1

* output capacitor and sense line of the core
xcout vout_mim vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=111 $ 111 x 1.8 pF: 200 pF on VOUT
rcout vout vout_mim sky130_fd_pr__res_generic_m4 w=40 l=300 $ 0.35 ohm: metal-4 straps across the bank
rsense vout voutsense sky130_fd_pr__res_generic_m3 w=1 l=200 $ 9 ohm: 200 um of 1 um metal 3

* blocks, wired as in the core except for uds
xbias vin vss vref nbias pbias vovs rail gotsag_bias
xdetector vin vss voutsense vuds vovs nbias uds ovs gotsag_detector
xquantizer vin vss vref voutsense vovs vuds nbias pbias fire clk qclr
+ q0 q1 q2 q3 q4 q5 q6 ready err gotsag_quantizer
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 $ 3 x 1.8 pF: the core's reference decoupling

* estimated wire loads of the core
cw_vuds vuds vss 15f
cw_vovs vovs vss 15f
cw_nbias nbias vss 20f
cw_pbias pbias vss 10f
cw_sense voutsense vss 30f
cw_uds uds vss 10f
cw_fire fire vss 10f
cw_ovs ovs vss 10f
cw_ready ready vss 10f
cw_err err vss 10f
cw_qclr qclr vss 10f
cw_clk clk vss 20f
cw_q0 q0 vss 8f
cw_q1 q1 vss 8f
cw_q2 q2 vss 8f
cw_q3 q3 vss 8f
cw_q4 q4 vss 8f
cw_q5 q5 vss 8f
cw_q6 q6 vss 8f

* next stage, as in the harness
xbuds uds vss vss vin vin uds_in sky130_fd_sc_hd__buf_1
xbovs ovs vss vss vin vin ovs_in sky130_fd_sc_hd__buf_1
xbready ready vss vss vin vin ready_in sky130_fd_sc_hd__buf_1
xberr err vss vss vin vin err_in sky130_fd_sc_hd__buf_1
xbq0 q0 vss vss vin vin q0_in sky130_fd_sc_hd__buf_1
xbq1 q1 vss vss vin vin q1_in sky130_fd_sc_hd__buf_1
xbq2 q2 vss vss vin vin q2_in sky130_fd_sc_hd__buf_1
xbq3 q3 vss vss vin vin q3_in sky130_fd_sc_hd__buf_1
xbq4 q4 vss vss vin vin q4_in sky130_fd_sc_hd__buf_1
xbq5 q5 vss vss vin vin q5_in sky130_fd_sc_hd__buf_1
xbq6 q6 vss vss vin vin q6_in sky130_fd_sc_hd__buf_1

* the held inputs differ by a few mV on 1.4 V, below the default relative tolerance
.option reltol=1e-4
.tran 50p 3460n 0 1n

.control
set num_threads=1
save vin vref voutsense ready q0 q1 q2 q3 q4 q5 q6 xquantizer.strobe
+ xquantizer.tap0 xquantizer.tap1 xquantizer.tap2 xquantizer.tap3 xquantizer.tap4 xquantizer.tap5 xquantizer.tap6
run

let half = v(vin)[0] / 2
let strobe = v(xquantizer.strobe)
let depth_now = 1e3 * (v(vref) - v(voutsense))

* taps at the operating point
let taps = vector(7)
let taps[0] = 1e3 * (v(vref)[0] - v(xquantizer.tap0)[0])
let taps[1] = 1e3 * (v(vref)[0] - v(xquantizer.tap1)[0])
let taps[2] = 1e3 * (v(vref)[0] - v(xquantizer.tap2)[0])
let taps[3] = 1e3 * (v(vref)[0] - v(xquantizer.tap3)[0])
let taps[4] = 1e3 * (v(vref)[0] - v(xquantizer.tap4)[0])
let taps[5] = 1e3 * (v(vref)[0] - v(xquantizer.tap5)[0])
let taps[6] = 1e3 * (v(vref)[0] - v(xquantizer.tap6)[0])

* each strobe is read before it and after ready, slow ramp (case 0) for the first 86, fast (case 1) for the rest
* found is 0 until q_k first reads high and 1 once a trip is found; -1 if q_k was already high at the first level
let trips = vector(14) * 0
let found = vector(14) * 0
let code = vector(7) * 0
let unready = 0
let uncleared = 0
let bubbles = 0
let ready_max = 0
let previous = 0
let count = 1
while count le 172
  let case = floor((count - 1) / 86)
  let skip = (count eq 1) + (count eq 87)
  let first = (count eq 2) + (count eq 88)
  let fire = 20n + (count - 1) * 20n
  let before = fire - 1n
  let after = fire + 6n
  meas tran ready_before find v(ready) at=$&before
  meas tran q0_before find v(q0) at=$&before
  meas tran q6_before find v(q6) at=$&before
  if (ready_before gt half) + (q0_before gt half) + (q6_before gt half) gt 0
    let uncleared = uncleared + 1
  end
  meas tran ready_after find v(ready) at=$&after
  if ready_after lt half
    let unready = unready + 1
  end
  meas tran ready_delay trig strobe val=$&half rise=$&count targ v(ready) val=$&half rise=$&count
  if ready_delay gt ready_max
    let ready_max = ready_delay
  end
  meas tran depth find depth_now when strobe=$&half rise=$&count

  meas tran c0 find v(q0) at=$&after
  meas tran c1 find v(q1) at=$&after
  meas tran c2 find v(q2) at=$&after
  meas tran c3 find v(q3) at=$&after
  meas tran c4 find v(q4) at=$&after
  meas tran c5 find v(q5) at=$&after
  meas tran c6 find v(q6) at=$&after
  let code[0] = c0 gt half
  let code[1] = c1 gt half
  let code[2] = c2 gt half
  let code[3] = c3 gt half
  let code[4] = c4 gt half
  let code[5] = c5 gt half
  let code[6] = c6 gt half

  let k = 7 * skip
  while k lt 7
    let slot = 7 * case + k
    if code[k]
      if found[slot] eq 0
        if first
          let found[slot] = -1
        else
          let trips[slot] = (previous + depth) / 2
          let found[slot] = 1
        end
      end
    else
      if found[slot] ne 0
        let bubbles = bubbles + 1
      end
    end
    let k = k + 1
  end
  let previous = depth
  let count = count + 1
end

* figures
* the suffix is kept in a variable because $&k_mv would read as one name
set unit = _mv
set separator = _
let k = 0
while k lt 7
  let value = taps[k]
  echo "tap$&k$unit = $&value"
  let case = 0
  while case lt 2
    let slot = 7 * case + k
    let value = trips[slot]
    if case eq 0
      set name = slow
    else
      set name = fast
    end
    if found[slot] eq 1
      echo "trip$&k$separator$name$unit = $&value"
    end
    if found[slot] eq 0
      echo "q$&k never read high on the $name ramp, no trip point"
    end
    if found[slot] eq -1
      echo "q$&k already read high at the first level of the $name ramp, no trip point"
    end
    let case = case + 1
  end
  let k = k + 1
end
let ready_max_ns = 1e9 * ready_max
echo "ready_max_ns = $&ready_max_ns"
echo "unready_levels = $&unready"
echo "uncleared_levels = $&uncleared"
echo "bubbles = $&bubbles"
.endc
.end
