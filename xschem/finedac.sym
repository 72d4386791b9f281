v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 860 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
T {VDD} -95 -6 0 0 0.15 0.15 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
T {VSS} -95 14 0 0 0.15 0.15 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=SIGP dir=in}
T {SIGP} -95 34 0 0 0.15 0.15 {}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=SIGN dir=in}
T {SIGN} -95 54 0 0 0.15 0.15 {}
L 7 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VCM dir=in}
T {VCM} -95 74 0 0 0.15 0.15 {}
L 7 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VREFL dir=in}
T {VREFL} -95 94 0 0 0.15 0.15 {}
L 7 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=VREFH dir=in}
T {VREFH} -95 114 0 0 0.15 0.15 {}
L 7 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=VREFP dir=in}
T {VREFP} -95 134 0 0 0.15 0.15 {}
L 7 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=VREFN dir=in}
T {VREFN} -95 154 0 0 0.15 0.15 {}
L 7 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=TOPP dir=out}
T {TOPP} -95 174 0 0 0.15 0.15 {}
L 7 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=TOPN dir=out}
T {TOPN} -95 194 0 0 0.15 0.15 {}
L 7 -120 220 -100 220 {}
B 5 -122.5 217.5 -117.5 222.5 {name=RST dir=in}
T {RST} -95 214 0 0 0.15 0.15 {}
L 7 -120 240 -100 240 {}
B 5 -122.5 237.5 -117.5 242.5 {name=RSTB dir=in}
T {RSTB} -95 234 0 0 0.15 0.15 {}
L 7 -120 260 -100 260 {}
B 5 -122.5 257.5 -117.5 262.5 {name=TRK dir=in}
T {TRK} -95 254 0 0 0.15 0.15 {}
L 7 -120 280 -100 280 {}
B 5 -122.5 277.5 -117.5 282.5 {name=TRKB dir=in}
T {TRKB} -95 274 0 0 0.15 0.15 {}
L 7 -120 300 -100 300 {}
B 5 -122.5 297.5 -117.5 302.5 {name=NV dir=in}
T {NV} -95 294 0 0 0.15 0.15 {}
L 7 -120 320 -100 320 {}
B 5 -122.5 317.5 -117.5 322.5 {name=NVB dir=in}
T {NVB} -95 314 0 0 0.15 0.15 {}
L 7 -120 340 -100 340 {}
B 5 -122.5 337.5 -117.5 342.5 {name=ENDL dir=in}
T {ENDL} -95 334 0 0 0.15 0.15 {}
L 7 -120 360 -100 360 {}
B 5 -122.5 357.5 -117.5 362.5 {name=ENDLB dir=in}
T {ENDLB} -95 354 0 0 0.15 0.15 {}
L 7 -120 380 -100 380 {}
B 5 -122.5 377.5 -117.5 382.5 {name=ENDH dir=in}
T {ENDH} -95 374 0 0 0.15 0.15 {}
L 7 -120 400 -100 400 {}
B 5 -122.5 397.5 -117.5 402.5 {name=ENDHB dir=in}
T {ENDHB} -95 394 0 0 0.15 0.15 {}
L 7 -120 420 -100 420 {}
B 5 -122.5 417.5 -117.5 422.5 {name=HI4 dir=in}
T {HI4} -95 414 0 0 0.15 0.15 {}
L 7 -120 440 -100 440 {}
B 5 -122.5 437.5 -117.5 442.5 {name=HI4B dir=in}
T {HI4B} -95 434 0 0 0.15 0.15 {}
L 7 -120 460 -100 460 {}
B 5 -122.5 457.5 -117.5 462.5 {name=LO4 dir=in}
T {LO4} -95 454 0 0 0.15 0.15 {}
L 7 -120 480 -100 480 {}
B 5 -122.5 477.5 -117.5 482.5 {name=LO4B dir=in}
T {LO4B} -95 474 0 0 0.15 0.15 {}
L 7 -120 500 -100 500 {}
B 5 -122.5 497.5 -117.5 502.5 {name=HI3 dir=in}
T {HI3} -95 494 0 0 0.15 0.15 {}
L 7 -120 520 -100 520 {}
B 5 -122.5 517.5 -117.5 522.5 {name=HI3B dir=in}
T {HI3B} -95 514 0 0 0.15 0.15 {}
L 7 -120 540 -100 540 {}
B 5 -122.5 537.5 -117.5 542.5 {name=LO3 dir=in}
T {LO3} -95 534 0 0 0.15 0.15 {}
L 7 -120 560 -100 560 {}
B 5 -122.5 557.5 -117.5 562.5 {name=LO3B dir=in}
T {LO3B} -95 554 0 0 0.15 0.15 {}
L 7 -120 580 -100 580 {}
B 5 -122.5 577.5 -117.5 582.5 {name=HI2 dir=in}
T {HI2} -95 574 0 0 0.15 0.15 {}
L 7 -120 600 -100 600 {}
B 5 -122.5 597.5 -117.5 602.5 {name=HI2B dir=in}
T {HI2B} -95 594 0 0 0.15 0.15 {}
L 7 -120 620 -100 620 {}
B 5 -122.5 617.5 -117.5 622.5 {name=LO2 dir=in}
T {LO2} -95 614 0 0 0.15 0.15 {}
L 7 -120 640 -100 640 {}
B 5 -122.5 637.5 -117.5 642.5 {name=LO2B dir=in}
T {LO2B} -95 634 0 0 0.15 0.15 {}
L 7 -120 660 -100 660 {}
B 5 -122.5 657.5 -117.5 662.5 {name=HI1 dir=in}
T {HI1} -95 654 0 0 0.15 0.15 {}
L 7 -120 680 -100 680 {}
B 5 -122.5 677.5 -117.5 682.5 {name=HI1B dir=in}
T {HI1B} -95 674 0 0 0.15 0.15 {}
L 7 -120 700 -100 700 {}
B 5 -122.5 697.5 -117.5 702.5 {name=LO1 dir=in}
T {LO1} -95 694 0 0 0.15 0.15 {}
L 7 -120 720 -100 720 {}
B 5 -122.5 717.5 -117.5 722.5 {name=LO1B dir=in}
T {LO1B} -95 714 0 0 0.15 0.15 {}
L 7 -120 740 -100 740 {}
B 5 -122.5 737.5 -117.5 742.5 {name=HI0 dir=in}
T {HI0} -95 734 0 0 0.15 0.15 {}
L 7 -120 760 -100 760 {}
B 5 -122.5 757.5 -117.5 762.5 {name=HI0B dir=in}
T {HI0B} -95 754 0 0 0.15 0.15 {}
L 7 -120 780 -100 780 {}
B 5 -122.5 777.5 -117.5 782.5 {name=LO0 dir=in}
T {LO0} -95 774 0 0 0.15 0.15 {}
L 7 -120 800 -100 800 {}
B 5 -122.5 797.5 -117.5 802.5 {name=LO0B dir=in}
T {LO0B} -95 794 0 0 0.15 0.15 {}
L 7 -120 820 -100 820 {}
B 5 -122.5 817.5 -117.5 822.5 {name=LOT dir=in}
T {LOT} -95 814 0 0 0.15 0.15 {}
L 7 -120 840 -100 840 {}
B 5 -122.5 837.5 -117.5 842.5 {name=LOTB dir=in}
T {LOTB} -95 834 0 0 0.15 0.15 {}
