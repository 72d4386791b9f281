v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 1440 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
T {VDD} -95 -6 0 0 0.15 0.15 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
T {VSS} -95 14 0 0 0.15 0.15 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VREFP dir=in}
T {VREFP} -95 34 0 0 0.15 0.15 {}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VREFN dir=in}
T {VREFN} -95 54 0 0 0.15 0.15 {}
L 7 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VCM dir=in}
T {VCM} -95 74 0 0 0.15 0.15 {}
L 7 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=TOP dir=out}
T {TOP} -95 94 0 0 0.15 0.15 {}
L 7 100 100 120 100 {}
B 5 117.5 97.5 122.5 102.5 {name=GUARD dir=in}
T {GUARD} 95 94 0 1 0.15 0.15 {}
L 7 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=RST dir=in}
T {RST} -95 114 0 0 0.15 0.15 {}
L 7 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=RSTB dir=in}
T {RSTB} -95 134 0 0 0.15 0.15 {}
L 7 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=UB0 dir=in}
T {UB0} -95 154 0 0 0.15 0.15 {}
L 7 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=UB1 dir=in}
T {UB1} -95 174 0 0 0.15 0.15 {}
L 7 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=UB2 dir=in}
T {UB2} -95 194 0 0 0.15 0.15 {}
L 7 -120 220 -100 220 {}
B 5 -122.5 217.5 -117.5 222.5 {name=UB3 dir=in}
T {UB3} -95 214 0 0 0.15 0.15 {}
L 7 -120 240 -100 240 {}
B 5 -122.5 237.5 -117.5 242.5 {name=UB4 dir=in}
T {UB4} -95 234 0 0 0.15 0.15 {}
L 7 -120 260 -100 260 {}
B 5 -122.5 257.5 -117.5 262.5 {name=UB5 dir=in}
T {UB5} -95 254 0 0 0.15 0.15 {}
L 7 -120 280 -100 280 {}
B 5 -122.5 277.5 -117.5 282.5 {name=UB6 dir=in}
T {UB6} -95 274 0 0 0.15 0.15 {}
L 7 -120 300 -100 300 {}
B 5 -122.5 297.5 -117.5 302.5 {name=UB7 dir=in}
T {UB7} -95 294 0 0 0.15 0.15 {}
L 7 -120 320 -100 320 {}
B 5 -122.5 317.5 -117.5 322.5 {name=UB8 dir=in}
T {UB8} -95 314 0 0 0.15 0.15 {}
L 7 -120 340 -100 340 {}
B 5 -122.5 337.5 -117.5 342.5 {name=UB9 dir=in}
T {UB9} -95 334 0 0 0.15 0.15 {}
L 7 -120 360 -100 360 {}
B 5 -122.5 357.5 -117.5 362.5 {name=UB10 dir=in}
T {UB10} -95 354 0 0 0.15 0.15 {}
L 7 -120 380 -100 380 {}
B 5 -122.5 377.5 -117.5 382.5 {name=UB11 dir=in}
T {UB11} -95 374 0 0 0.15 0.15 {}
L 7 -120 400 -100 400 {}
B 5 -122.5 397.5 -117.5 402.5 {name=UB12 dir=in}
T {UB12} -95 394 0 0 0.15 0.15 {}
L 7 -120 420 -100 420 {}
B 5 -122.5 417.5 -117.5 422.5 {name=UB13 dir=in}
T {UB13} -95 414 0 0 0.15 0.15 {}
L 7 -120 440 -100 440 {}
B 5 -122.5 437.5 -117.5 442.5 {name=UB14 dir=in}
T {UB14} -95 434 0 0 0.15 0.15 {}
L 7 -120 460 -100 460 {}
B 5 -122.5 457.5 -117.5 462.5 {name=UB15 dir=in}
T {UB15} -95 454 0 0 0.15 0.15 {}
L 7 -120 480 -100 480 {}
B 5 -122.5 477.5 -117.5 482.5 {name=UB16 dir=in}
T {UB16} -95 474 0 0 0.15 0.15 {}
L 7 -120 500 -100 500 {}
B 5 -122.5 497.5 -117.5 502.5 {name=UB17 dir=in}
T {UB17} -95 494 0 0 0.15 0.15 {}
L 7 -120 520 -100 520 {}
B 5 -122.5 517.5 -117.5 522.5 {name=UB18 dir=in}
T {UB18} -95 514 0 0 0.15 0.15 {}
L 7 -120 540 -100 540 {}
B 5 -122.5 537.5 -117.5 542.5 {name=UB19 dir=in}
T {UB19} -95 534 0 0 0.15 0.15 {}
L 7 -120 560 -100 560 {}
B 5 -122.5 557.5 -117.5 562.5 {name=UB20 dir=in}
T {UB20} -95 554 0 0 0.15 0.15 {}
L 7 -120 580 -100 580 {}
B 5 -122.5 577.5 -117.5 582.5 {name=UB21 dir=in}
T {UB21} -95 574 0 0 0.15 0.15 {}
L 7 -120 600 -100 600 {}
B 5 -122.5 597.5 -117.5 602.5 {name=UB22 dir=in}
T {UB22} -95 594 0 0 0.15 0.15 {}
L 7 -120 620 -100 620 {}
B 5 -122.5 617.5 -117.5 622.5 {name=UB23 dir=in}
T {UB23} -95 614 0 0 0.15 0.15 {}
L 7 -120 640 -100 640 {}
B 5 -122.5 637.5 -117.5 642.5 {name=UB24 dir=in}
T {UB24} -95 634 0 0 0.15 0.15 {}
L 7 -120 660 -100 660 {}
B 5 -122.5 657.5 -117.5 662.5 {name=UB25 dir=in}
T {UB25} -95 654 0 0 0.15 0.15 {}
L 7 -120 680 -100 680 {}
B 5 -122.5 677.5 -117.5 682.5 {name=UB26 dir=in}
T {UB26} -95 674 0 0 0.15 0.15 {}
L 7 -120 700 -100 700 {}
B 5 -122.5 697.5 -117.5 702.5 {name=UB27 dir=in}
T {UB27} -95 694 0 0 0.15 0.15 {}
L 7 -120 720 -100 720 {}
B 5 -122.5 717.5 -117.5 722.5 {name=UB28 dir=in}
T {UB28} -95 714 0 0 0.15 0.15 {}
L 7 -120 740 -100 740 {}
B 5 -122.5 737.5 -117.5 742.5 {name=UB29 dir=in}
T {UB29} -95 734 0 0 0.15 0.15 {}
L 7 -120 760 -100 760 {}
B 5 -122.5 757.5 -117.5 762.5 {name=UB30 dir=in}
T {UB30} -95 754 0 0 0.15 0.15 {}
L 7 -120 780 -100 780 {}
B 5 -122.5 777.5 -117.5 782.5 {name=UB31 dir=in}
T {UB31} -95 774 0 0 0.15 0.15 {}
L 7 -120 800 -100 800 {}
B 5 -122.5 797.5 -117.5 802.5 {name=UB32 dir=in}
T {UB32} -95 794 0 0 0.15 0.15 {}
L 7 -120 820 -100 820 {}
B 5 -122.5 817.5 -117.5 822.5 {name=UB33 dir=in}
T {UB33} -95 814 0 0 0.15 0.15 {}
L 7 -120 840 -100 840 {}
B 5 -122.5 837.5 -117.5 842.5 {name=UB34 dir=in}
T {UB34} -95 834 0 0 0.15 0.15 {}
L 7 -120 860 -100 860 {}
B 5 -122.5 857.5 -117.5 862.5 {name=UB35 dir=in}
T {UB35} -95 854 0 0 0.15 0.15 {}
L 7 -120 880 -100 880 {}
B 5 -122.5 877.5 -117.5 882.5 {name=UB36 dir=in}
T {UB36} -95 874 0 0 0.15 0.15 {}
L 7 -120 900 -100 900 {}
B 5 -122.5 897.5 -117.5 902.5 {name=UB37 dir=in}
T {UB37} -95 894 0 0 0.15 0.15 {}
L 7 -120 920 -100 920 {}
B 5 -122.5 917.5 -117.5 922.5 {name=UB38 dir=in}
T {UB38} -95 914 0 0 0.15 0.15 {}
L 7 -120 940 -100 940 {}
B 5 -122.5 937.5 -117.5 942.5 {name=UB39 dir=in}
T {UB39} -95 934 0 0 0.15 0.15 {}
L 7 -120 960 -100 960 {}
B 5 -122.5 957.5 -117.5 962.5 {name=UB40 dir=in}
T {UB40} -95 954 0 0 0.15 0.15 {}
L 7 -120 980 -100 980 {}
B 5 -122.5 977.5 -117.5 982.5 {name=UB41 dir=in}
T {UB41} -95 974 0 0 0.15 0.15 {}
L 7 -120 1000 -100 1000 {}
B 5 -122.5 997.5 -117.5 1002.5 {name=UB42 dir=in}
T {UB42} -95 994 0 0 0.15 0.15 {}
L 7 -120 1020 -100 1020 {}
B 5 -122.5 1017.5 -117.5 1022.5 {name=UB43 dir=in}
T {UB43} -95 1014 0 0 0.15 0.15 {}
L 7 -120 1040 -100 1040 {}
B 5 -122.5 1037.5 -117.5 1042.5 {name=UB44 dir=in}
T {UB44} -95 1034 0 0 0.15 0.15 {}
L 7 -120 1060 -100 1060 {}
B 5 -122.5 1057.5 -117.5 1062.5 {name=UB45 dir=in}
T {UB45} -95 1054 0 0 0.15 0.15 {}
L 7 -120 1080 -100 1080 {}
B 5 -122.5 1077.5 -117.5 1082.5 {name=UB46 dir=in}
T {UB46} -95 1074 0 0 0.15 0.15 {}
L 7 -120 1100 -100 1100 {}
B 5 -122.5 1097.5 -117.5 1102.5 {name=UB47 dir=in}
T {UB47} -95 1094 0 0 0.15 0.15 {}
L 7 -120 1120 -100 1120 {}
B 5 -122.5 1117.5 -117.5 1122.5 {name=UB48 dir=in}
T {UB48} -95 1114 0 0 0.15 0.15 {}
L 7 -120 1140 -100 1140 {}
B 5 -122.5 1137.5 -117.5 1142.5 {name=UB49 dir=in}
T {UB49} -95 1134 0 0 0.15 0.15 {}
L 7 -120 1160 -100 1160 {}
B 5 -122.5 1157.5 -117.5 1162.5 {name=UB50 dir=in}
T {UB50} -95 1154 0 0 0.15 0.15 {}
L 7 -120 1180 -100 1180 {}
B 5 -122.5 1177.5 -117.5 1182.5 {name=UB51 dir=in}
T {UB51} -95 1174 0 0 0.15 0.15 {}
L 7 -120 1200 -100 1200 {}
B 5 -122.5 1197.5 -117.5 1202.5 {name=UB52 dir=in}
T {UB52} -95 1194 0 0 0.15 0.15 {}
L 7 -120 1220 -100 1220 {}
B 5 -122.5 1217.5 -117.5 1222.5 {name=UB53 dir=in}
T {UB53} -95 1214 0 0 0.15 0.15 {}
L 7 -120 1240 -100 1240 {}
B 5 -122.5 1237.5 -117.5 1242.5 {name=UB54 dir=in}
T {UB54} -95 1234 0 0 0.15 0.15 {}
L 7 -120 1260 -100 1260 {}
B 5 -122.5 1257.5 -117.5 1262.5 {name=UB55 dir=in}
T {UB55} -95 1254 0 0 0.15 0.15 {}
L 7 -120 1280 -100 1280 {}
B 5 -122.5 1277.5 -117.5 1282.5 {name=UB56 dir=in}
T {UB56} -95 1274 0 0 0.15 0.15 {}
L 7 -120 1300 -100 1300 {}
B 5 -122.5 1297.5 -117.5 1302.5 {name=UB57 dir=in}
T {UB57} -95 1294 0 0 0.15 0.15 {}
L 7 -120 1320 -100 1320 {}
B 5 -122.5 1317.5 -117.5 1322.5 {name=UB58 dir=in}
T {UB58} -95 1314 0 0 0.15 0.15 {}
L 7 -120 1340 -100 1340 {}
B 5 -122.5 1337.5 -117.5 1342.5 {name=UB59 dir=in}
T {UB59} -95 1334 0 0 0.15 0.15 {}
L 7 -120 1360 -100 1360 {}
B 5 -122.5 1357.5 -117.5 1362.5 {name=UB60 dir=in}
T {UB60} -95 1354 0 0 0.15 0.15 {}
L 7 -120 1380 -100 1380 {}
B 5 -122.5 1377.5 -117.5 1382.5 {name=UB61 dir=in}
T {UB61} -95 1374 0 0 0.15 0.15 {}
L 7 -120 1400 -100 1400 {}
B 5 -122.5 1397.5 -117.5 1402.5 {name=UB62 dir=in}
T {UB62} -95 1394 0 0 0.15 0.15 {}
L 7 -120 1420 -100 1420 {}
B 5 -122.5 1417.5 -117.5 1422.5 {name=UB63 dir=in}
T {UB63} -95 1414 0 0 0.15 0.15 {}
