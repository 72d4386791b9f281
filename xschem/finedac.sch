v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fine CDAC, P and N arrays} -900 -620 0 0 0.6 0.6 {}
T {Unit capacitor cap_mim_m3_1 of 4.85 um by 4.85 um, about 50 fF. Every switch is a low-threshold transmission gate,
because standard devices barely conduct at mid-rail at 1.62 V and -40 C.} -900 -560 0 0 0.3 0.3 {}
T {While TRK is high the P bits sit on VCM and bit 4 samples SIGP. Each bit then goes to HIRAIL or LORAIL,
which ENDL and ENDH take from the buffers (VREFL, VREFH) or from the bench references in the end segments.} -900 -490 0 0 0.3 0.3 {}
C {iopin.sym} -900 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -900 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -900 -320 0 0 {name=p3 lab=RST}
C {ipin.sym} -900 -290 0 0 {name=p4 lab=RSTB}
C {ipin.sym} -900 -260 0 0 {name=p5 lab=TRK}
C {ipin.sym} -900 -230 0 0 {name=p6 lab=TRKB}
C {ipin.sym} -900 -200 0 0 {name=p7 lab=ENDL}
C {ipin.sym} -900 -170 0 0 {name=p8 lab=ENDLB}
C {ipin.sym} -900 -140 0 0 {name=p9 lab=ENDH}
C {ipin.sym} -900 -110 0 0 {name=p10 lab=ENDHB}
T {top reset} -540 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -150 0 0 {name=MNRSTP L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -150 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} -520 -150 0 0 {name=l2 lab=RST}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -380 -150 2 0 {name=MPRSTP L=0.35 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -400 -150 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -360 -150 0 1 {name=l4 lab=RSTB}
N -480 -180 -480 -200 {lab=TOPP}
N -480 -200 -440 -200 {lab=TOPP}
N -440 -200 -400 -200 {lab=TOPP}
N -400 -200 -400 -180 {lab=TOPP}
N -440 -200 -440 -230 {lab=TOPP}
N -480 -120 -480 -100 {lab=VCM}
N -480 -100 -440 -100 {lab=VCM}
N -440 -100 -400 -100 {lab=VCM}
N -400 -100 -400 -120 {lab=VCM}
N -440 -100 -440 -70 {lab=VCM}
T {small, for low
charge injection} -620 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 -150 0 0 {name=MNRSTN L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 -150 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 3280 -150 0 0 {name=l6 lab=RST}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3420 -150 2 0 {name=MPRSTN L=0.35 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3400 -150 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 3440 -150 0 1 {name=l8 lab=RSTB}
N 3320 -180 3320 -200 {lab=TOPN}
N 3320 -200 3360 -200 {lab=TOPN}
N 3360 -200 3400 -200 {lab=TOPN}
N 3400 -200 3400 -180 {lab=TOPN}
N 3360 -200 3360 -230 {lab=TOPN}
N 3320 -120 3320 -100 {lab=VCM}
N 3320 -100 3360 -100 {lab=VCM}
N 3360 -100 3400 -100 {lab=VCM}
N 3400 -100 3400 -120 {lab=VCM}
N 3360 -100 3360 -70 {lab=VCM}
T {N top reset,
the same as the P one} 3300 -60 0 0 0.2 0.2 {}
T {segment rails} -300 -20 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 420 0 0 {name=MNLOBUF L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 420 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -320 420 0 0 {name=l10 lab=ENDLB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -180 420 2 0 {name=MPLOBUF L=0.35 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -200 420 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -160 420 0 1 {name=l12 lab=ENDL}
N -280 390 -280 370 {lab=LORAIL}
N -280 370 -240 370 {lab=LORAIL}
N -240 370 -200 370 {lab=LORAIL}
N -200 370 -200 390 {lab=LORAIL}
N -240 370 -240 340 {lab=LORAIL}
N -280 450 -280 470 {lab=VREFL}
N -280 470 -240 470 {lab=VREFL}
N -240 470 -200 470 {lab=VREFL}
N -200 470 -200 450 {lab=VREFL}
N -240 470 -240 500 {lab=VREFL}
N -240 500 -240 520 {lab=VREFL}
C {ipin.sym} -240 520 3 0 {name=p11 lab=VREFL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 420 0 0 {name=MNLOREF L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -20 420 0 0 {name=l14 lab=ENDL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 420 2 0 {name=MPLOREF L=0.35 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 420 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 140 420 0 1 {name=l16 lab=ENDLB}
N 20 390 20 370 {lab=LORAIL}
N 20 370 60 370 {lab=LORAIL}
N 60 370 100 370 {lab=LORAIL}
N 100 370 100 390 {lab=LORAIL}
N 60 370 60 340 {lab=LORAIL}
N 20 450 20 470 {lab=VREFN}
N 20 470 60 470 {lab=VREFN}
N 60 470 100 470 {lab=VREFN}
N 100 470 100 450 {lab=VREFN}
N 60 470 60 500 {lab=VREFN}
N 60 500 60 520 {lab=VREFN}
C {ipin.sym} 60 520 3 0 {name=p12 lab=VREFN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 170 0 0 {name=MNHIBUF L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 170 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} -320 170 0 0 {name=l18 lab=ENDHB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -180 170 2 0 {name=MPHIBUF L=0.35 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -200 170 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} -160 170 0 1 {name=l20 lab=ENDH}
N -280 140 -280 120 {lab=HIRAIL}
N -280 120 -240 120 {lab=HIRAIL}
N -240 120 -200 120 {lab=HIRAIL}
N -200 120 -200 140 {lab=HIRAIL}
N -240 120 -240 90 {lab=HIRAIL}
N -280 200 -280 220 {lab=VREFH}
N -280 220 -240 220 {lab=VREFH}
N -240 220 -200 220 {lab=VREFH}
N -200 220 -200 200 {lab=VREFH}
N -240 220 -240 250 {lab=VREFH}
N -240 250 -240 270 {lab=VREFH}
C {ipin.sym} -240 270 3 0 {name=p13 lab=VREFH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 170 0 0 {name=MNHIREF L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} -20 170 0 0 {name=l22 lab=ENDH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 170 2 0 {name=MPHIREF L=0.35 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 170 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 140 170 0 1 {name=l24 lab=ENDHB}
N 20 140 20 120 {lab=HIRAIL}
N 20 120 60 120 {lab=HIRAIL}
N 60 120 100 120 {lab=HIRAIL}
N 100 120 100 140 {lab=HIRAIL}
N 60 120 60 90 {lab=HIRAIL}
N 20 200 20 220 {lab=VREFP}
N 20 220 60 220 {lab=VREFP}
N 60 220 100 220 {lab=VREFP}
N 100 220 100 200 {lab=VREFP}
N 60 220 60 250 {lab=VREFP}
N 60 250 60 270 {lab=VREFP}
C {ipin.sym} 60 270 3 0 {name=p14 lab=VREFP}
T {LOBUF, HIBUF: wide, since
each carries the whole array
LOREF: rail of segment 0
HIREF: rail of segment 3} -300 560 0 0 0.2 0.2 {}
N -240 90 -240 60 {lab=HIRAIL}
N 60 90 60 60 {lab=HIRAIL}
N -240 60 60 60 {lab=HIRAIL}
N 60 60 660 60 {lab=HIRAIL}
N 660 60 1020 60 {lab=HIRAIL}
N 1020 60 1380 60 {lab=HIRAIL}
N 1380 60 1740 60 {lab=HIRAIL}
N 1740 60 2100 60 {lab=HIRAIL}
N -240 340 -240 310 {lab=LORAIL}
N 60 340 60 310 {lab=LORAIL}
N -240 310 60 310 {lab=LORAIL}
N 60 310 660 310 {lab=LORAIL}
N 660 310 1020 310 {lab=LORAIL}
N 1020 310 1380 310 {lab=LORAIL}
N 1380 310 1740 310 {lab=LORAIL}
N 1740 310 2100 310 {lab=LORAIL}
N 2100 310 2460 310 {lab=LORAIL}
N -440 -230 -440 -300 {lab=TOPP}
N -440 -300 -440 -340 {lab=TOPP}
N -440 -300 490 -300 {lab=TOPP}
N 490 -300 850 -300 {lab=TOPP}
N 850 -300 1210 -300 {lab=TOPP}
N 1210 -300 1570 -300 {lab=TOPP}
N 1570 -300 1930 -300 {lab=TOPP}
N 1930 -300 2290 -300 {lab=TOPP}
C {opin.sym} -440 -340 3 0 {name=p15 lab=TOPP}
N -440 -70 -440 620 {lab=VCM}
N -600 620 -440 620 {lab=VCM}
N -440 620 1020 620 {lab=VCM}
N 1020 620 1380 620 {lab=VCM}
N 1380 620 1740 620 {lab=VCM}
N 1740 620 2100 620 {lab=VCM}
N 2100 620 2460 620 {lab=VCM}
N 2460 620 2860 620 {lab=VCM}
N 2860 620 3100 620 {lab=VCM}
N 3100 620 3360 620 {lab=VCM}
N 3360 -70 3360 620 {lab=VCM}
C {ipin.sym} -600 620 0 0 {name=p16 lab=VCM}
T {bit 4, 16 units} 480 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -50 0 0 {name=MNHI4 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -50 0 1 {name=l25 lab=VSS}
C {ipin.sym} 580 -50 0 0 {name=p17 lab=HI4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -50 2 0 {name=MPHI4 L=0.35 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 -50 0 0 {name=l26 lab=VDD}
C {ipin.sym} 740 -50 2 0 {name=p18 lab=HI4B}
N 620 -80 620 -100 {}
N 620 -100 660 -100 {}
N 660 -100 700 -100 {}
N 700 -100 700 -80 {}
N 660 -100 660 -130 {}
N 660 -130 490 -130 {}
N 620 -20 620 0 {lab=HIRAIL}
N 620 0 660 0 {lab=HIRAIL}
N 660 0 700 0 {lab=HIRAIL}
N 700 0 700 -20 {lab=HIRAIL}
N 660 0 660 60 {lab=HIRAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MNLO4 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 200 0 1 {name=l27 lab=VSS}
C {ipin.sym} 580 200 0 0 {name=p19 lab=LO4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 200 2 0 {name=MPLO4 L=0.35 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 200 0 0 {name=l28 lab=VDD}
C {ipin.sym} 740 200 2 0 {name=p20 lab=LO4B}
N 620 170 620 150 {}
N 620 150 660 150 {}
N 660 150 700 150 {}
N 700 150 700 170 {}
N 660 150 660 120 {}
N 660 120 490 120 {}
N 620 230 620 250 {lab=LORAIL}
N 620 250 660 250 {lab=LORAIL}
N 660 250 700 250 {lab=LORAIL}
N 700 250 700 230 {lab=LORAIL}
N 660 250 660 310 {lab=LORAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 450 0 0 {name=MNSAMPP L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 450 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 580 450 0 0 {name=l30 lab=TRK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 450 2 0 {name=MPSAMPP L=0.35 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 450 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 740 450 0 1 {name=l32 lab=TRKB}
N 620 420 620 400 {}
N 620 400 660 400 {}
N 660 400 700 400 {}
N 700 400 700 420 {}
N 660 400 660 370 {}
N 660 370 490 370 {}
N 620 480 620 500 {lab=SIGP}
N 620 500 660 500 {lab=SIGP}
N 660 500 700 500 {lab=SIGP}
N 700 500 700 480 {lab=SIGP}
N 660 500 660 560 {lab=SIGP}
C {ipin.sym} 660 560 3 0 {name=p21 lab=SIGP}
T {sampling switch,
800 fF} 760 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 490 -240 0 0 {name=CP4[0:15] model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
N 490 -270 490 -300 {lab=TOPP}
N 490 -210 490 -130 {}
N 490 -130 490 120 {}
N 490 120 490 370 {}
T {each bit's switches settle
to 0.1 mV in 100 ns at ss_cold} 760 -30 0 0 0.2 0.2 {}
T {bit 3, 8 units} 840 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -50 0 0 {name=MNHI3 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -50 0 1 {name=l33 lab=VSS}
C {ipin.sym} 940 -50 0 0 {name=p22 lab=HI3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -50 2 0 {name=MPHI3 L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -50 0 0 {name=l34 lab=VDD}
C {ipin.sym} 1100 -50 2 0 {name=p23 lab=HI3B}
N 980 -80 980 -100 {}
N 980 -100 1020 -100 {}
N 1020 -100 1060 -100 {}
N 1060 -100 1060 -80 {}
N 1020 -100 1020 -130 {}
N 1020 -130 850 -130 {}
N 980 -20 980 0 {lab=HIRAIL}
N 980 0 1020 0 {lab=HIRAIL}
N 1020 0 1060 0 {lab=HIRAIL}
N 1060 0 1060 -20 {lab=HIRAIL}
N 1020 0 1020 60 {lab=HIRAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 200 0 0 {name=MNLO3 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 200 0 1 {name=l35 lab=VSS}
C {ipin.sym} 940 200 0 0 {name=p24 lab=LO3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 200 2 0 {name=MPLO3 L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 200 0 0 {name=l36 lab=VDD}
C {ipin.sym} 1100 200 2 0 {name=p25 lab=LO3B}
N 980 170 980 150 {}
N 980 150 1020 150 {}
N 1020 150 1060 150 {}
N 1060 150 1060 170 {}
N 1020 150 1020 120 {}
N 1020 120 850 120 {}
N 980 230 980 250 {lab=LORAIL}
N 980 250 1020 250 {lab=LORAIL}
N 1020 250 1060 250 {lab=LORAIL}
N 1060 250 1060 230 {lab=LORAIL}
N 1020 250 1020 310 {lab=LORAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 450 0 0 {name=MNCM3 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 940 450 0 0 {name=l38 lab=TRK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 450 2 0 {name=MPCM3 L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 450 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1100 450 0 1 {name=l40 lab=TRKB}
N 980 420 980 400 {}
N 980 400 1020 400 {}
N 1020 400 1060 400 {}
N 1060 400 1060 420 {}
N 1020 400 1020 370 {}
N 1020 370 850 370 {}
N 980 480 980 500 {lab=VCM}
N 980 500 1020 500 {lab=VCM}
N 1020 500 1060 500 {lab=VCM}
N 1060 500 1060 480 {lab=VCM}
N 1020 500 1020 620 {lab=VCM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -240 0 0 {name=CP3[0:7] model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
N 850 -270 850 -300 {lab=TOPP}
N 850 -210 850 -130 {}
N 850 -130 850 120 {}
N 850 120 850 370 {}
T {bit 2, 4 units} 1200 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 -50 0 0 {name=MNHI2 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 -50 0 1 {name=l41 lab=VSS}
C {ipin.sym} 1300 -50 0 0 {name=p26 lab=HI2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -50 2 0 {name=MPHI2 L=0.35 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -50 0 0 {name=l42 lab=VDD}
C {ipin.sym} 1460 -50 2 0 {name=p27 lab=HI2B}
N 1340 -80 1340 -100 {}
N 1340 -100 1380 -100 {}
N 1380 -100 1420 -100 {}
N 1420 -100 1420 -80 {}
N 1380 -100 1380 -130 {}
N 1380 -130 1210 -130 {}
N 1340 -20 1340 0 {lab=HIRAIL}
N 1340 0 1380 0 {lab=HIRAIL}
N 1380 0 1420 0 {lab=HIRAIL}
N 1420 0 1420 -20 {lab=HIRAIL}
N 1380 0 1380 60 {lab=HIRAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 200 0 0 {name=MNLO2 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 200 0 1 {name=l43 lab=VSS}
C {ipin.sym} 1300 200 0 0 {name=p28 lab=LO2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 200 2 0 {name=MPLO2 L=0.35 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 200 0 0 {name=l44 lab=VDD}
C {ipin.sym} 1460 200 2 0 {name=p29 lab=LO2B}
N 1340 170 1340 150 {}
N 1340 150 1380 150 {}
N 1380 150 1420 150 {}
N 1420 150 1420 170 {}
N 1380 150 1380 120 {}
N 1380 120 1210 120 {}
N 1340 230 1340 250 {lab=LORAIL}
N 1340 250 1380 250 {lab=LORAIL}
N 1380 250 1420 250 {lab=LORAIL}
N 1420 250 1420 230 {lab=LORAIL}
N 1380 250 1380 310 {lab=LORAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 450 0 0 {name=MNCM2 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 450 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1300 450 0 0 {name=l46 lab=TRK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 450 2 0 {name=MPCM2 L=0.35 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 450 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1460 450 0 1 {name=l48 lab=TRKB}
N 1340 420 1340 400 {}
N 1340 400 1380 400 {}
N 1380 400 1420 400 {}
N 1420 400 1420 420 {}
N 1380 400 1380 370 {}
N 1380 370 1210 370 {}
N 1340 480 1340 500 {lab=VCM}
N 1340 500 1380 500 {lab=VCM}
N 1380 500 1420 500 {lab=VCM}
N 1420 500 1420 480 {lab=VCM}
N 1380 500 1380 620 {lab=VCM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1210 -240 0 0 {name=CP2[0:3] model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
N 1210 -270 1210 -300 {lab=TOPP}
N 1210 -210 1210 -130 {}
N 1210 -130 1210 120 {}
N 1210 120 1210 370 {}
T {bit 1, 2 units} 1560 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -50 0 0 {name=MNHI1 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 -50 0 1 {name=l49 lab=VSS}
C {ipin.sym} 1660 -50 0 0 {name=p30 lab=HI1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -50 2 0 {name=MPHI1 L=0.35 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 -50 0 0 {name=l50 lab=VDD}
C {ipin.sym} 1820 -50 2 0 {name=p31 lab=HI1B}
N 1700 -80 1700 -100 {}
N 1700 -100 1740 -100 {}
N 1740 -100 1780 -100 {}
N 1780 -100 1780 -80 {}
N 1740 -100 1740 -130 {}
N 1740 -130 1570 -130 {}
N 1700 -20 1700 0 {lab=HIRAIL}
N 1700 0 1740 0 {lab=HIRAIL}
N 1740 0 1780 0 {lab=HIRAIL}
N 1780 0 1780 -20 {lab=HIRAIL}
N 1740 0 1740 60 {lab=HIRAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 200 0 0 {name=MNLO1 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 200 0 1 {name=l51 lab=VSS}
C {ipin.sym} 1660 200 0 0 {name=p32 lab=LO1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 2 0 {name=MPLO1 L=0.35 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l52 lab=VDD}
C {ipin.sym} 1820 200 2 0 {name=p33 lab=LO1B}
N 1700 170 1700 150 {}
N 1700 150 1740 150 {}
N 1740 150 1780 150 {}
N 1780 150 1780 170 {}
N 1740 150 1740 120 {}
N 1740 120 1570 120 {}
N 1700 230 1700 250 {lab=LORAIL}
N 1700 250 1740 250 {lab=LORAIL}
N 1740 250 1780 250 {lab=LORAIL}
N 1780 250 1780 230 {lab=LORAIL}
N 1740 250 1740 310 {lab=LORAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 450 0 0 {name=MNCM1 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1660 450 0 0 {name=l54 lab=TRK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 450 2 0 {name=MPCM1 L=0.35 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 450 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1820 450 0 1 {name=l56 lab=TRKB}
N 1700 420 1700 400 {}
N 1700 400 1740 400 {}
N 1740 400 1780 400 {}
N 1780 400 1780 420 {}
N 1740 400 1740 370 {}
N 1740 370 1570 370 {}
N 1700 480 1700 500 {lab=VCM}
N 1700 500 1740 500 {lab=VCM}
N 1740 500 1780 500 {lab=VCM}
N 1780 500 1780 480 {lab=VCM}
N 1740 500 1740 620 {lab=VCM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1570 -240 0 0 {name=CP1[0:1] model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
N 1570 -270 1570 -300 {lab=TOPP}
N 1570 -210 1570 -130 {}
N 1570 -130 1570 120 {}
N 1570 120 1570 370 {}
T {bit 0, 1 unit} 1920 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 -50 0 0 {name=MNHI0 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2060 -50 0 1 {name=l57 lab=VSS}
C {ipin.sym} 2020 -50 0 0 {name=p34 lab=HI0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -50 2 0 {name=MPHI0 L=0.35 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2140 -50 0 0 {name=l58 lab=VDD}
C {ipin.sym} 2180 -50 2 0 {name=p35 lab=HI0B}
N 2060 -80 2060 -100 {}
N 2060 -100 2100 -100 {}
N 2100 -100 2140 -100 {}
N 2140 -100 2140 -80 {}
N 2100 -100 2100 -130 {}
N 2100 -130 1930 -130 {}
N 2060 -20 2060 0 {lab=HIRAIL}
N 2060 0 2100 0 {lab=HIRAIL}
N 2100 0 2140 0 {lab=HIRAIL}
N 2140 0 2140 -20 {lab=HIRAIL}
N 2100 0 2100 60 {lab=HIRAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 200 0 0 {name=MNLO0 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2060 200 0 1 {name=l59 lab=VSS}
C {ipin.sym} 2020 200 0 0 {name=p36 lab=LO0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 200 2 0 {name=MPLO0 L=0.35 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2140 200 0 0 {name=l60 lab=VDD}
C {ipin.sym} 2180 200 2 0 {name=p37 lab=LO0B}
N 2060 170 2060 150 {}
N 2060 150 2100 150 {}
N 2100 150 2140 150 {}
N 2140 150 2140 170 {}
N 2100 150 2100 120 {}
N 2100 120 1930 120 {}
N 2060 230 2060 250 {lab=LORAIL}
N 2060 250 2100 250 {lab=LORAIL}
N 2100 250 2140 250 {lab=LORAIL}
N 2140 250 2140 230 {lab=LORAIL}
N 2100 250 2100 310 {lab=LORAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 450 0 0 {name=MNCM0 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2060 450 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 2020 450 0 0 {name=l62 lab=TRK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 450 2 0 {name=MPCM0 L=0.35 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2140 450 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 2180 450 0 1 {name=l64 lab=TRKB}
N 2060 420 2060 400 {}
N 2060 400 2100 400 {}
N 2100 400 2140 400 {}
N 2140 400 2140 420 {}
N 2100 400 2100 370 {}
N 2100 370 1930 370 {}
N 2060 480 2060 500 {lab=VCM}
N 2060 500 2100 500 {lab=VCM}
N 2100 500 2140 500 {lab=VCM}
N 2140 500 2140 480 {lab=VCM}
N 2100 500 2100 620 {lab=VCM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1930 -240 0 0 {name=CP0 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
N 1930 -270 1930 -300 {lab=TOPP}
N 1930 -210 1930 -130 {}
N 1930 -130 1930 120 {}
N 1930 120 1930 370 {}
T {terminating unit} 2280 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 200 0 0 {name=MNLOT L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 200 0 1 {name=l65 lab=VSS}
C {ipin.sym} 2380 200 0 0 {name=p38 lab=LOT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 200 2 0 {name=MPLOT L=0.35 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2500 200 0 0 {name=l66 lab=VDD}
C {ipin.sym} 2540 200 2 0 {name=p39 lab=LOTB}
N 2420 170 2420 150 {}
N 2420 150 2460 150 {}
N 2460 150 2500 150 {}
N 2500 150 2500 170 {}
N 2460 150 2460 120 {}
N 2460 120 2290 120 {}
N 2420 230 2420 250 {lab=LORAIL}
N 2420 250 2460 250 {lab=LORAIL}
N 2460 250 2500 250 {lab=LORAIL}
N 2500 250 2500 230 {lab=LORAIL}
N 2460 250 2460 310 {lab=LORAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 450 0 0 {name=MNCMT L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 450 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 2380 450 0 0 {name=l68 lab=TRK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 450 2 0 {name=MPCMT L=0.35 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2500 450 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 2540 450 0 1 {name=l70 lab=TRKB}
N 2420 420 2420 400 {}
N 2420 400 2460 400 {}
N 2460 400 2500 400 {}
N 2500 400 2500 420 {}
N 2460 400 2460 370 {}
N 2460 370 2290 370 {}
N 2420 480 2420 500 {lab=VCM}
N 2420 500 2460 500 {lab=VCM}
N 2460 500 2500 500 {lab=VCM}
N 2500 500 2500 480 {lab=VCM}
N 2460 500 2460 620 {lab=VCM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2290 -240 0 0 {name=CPT model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
N 2290 -270 2290 -300 {lab=TOPP}
N 2290 -210 2290 120 {}
N 2290 120 2290 370 {}
T {N array} 2680 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -50 0 0 {name=MNSAMPN L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -50 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2780 -50 0 0 {name=l72 lab=TRK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 -50 2 0 {name=MPSAMPN L=0.35 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2900 -50 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 2940 -50 0 1 {name=l74 lab=TRKB}
N 2820 -80 2820 -100 {}
N 2820 -100 2860 -100 {}
N 2860 -100 2900 -100 {}
N 2900 -100 2900 -80 {}
N 2860 -100 2860 -130 {}
N 2860 -130 2690 -130 {}
N 2820 -20 2820 0 {lab=SIGN}
N 2820 0 2860 0 {lab=SIGN}
N 2860 0 2900 0 {lab=SIGN}
N 2900 0 2900 -20 {lab=SIGN}
N 2860 0 2860 40 {lab=SIGN}
C {ipin.sym} 2860 40 3 0 {name=p40 lab=SIGN}
T {sampling switch,
800 fF} 2960 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 200 0 0 {name=MNCMN L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 200 0 1 {name=l75 lab=VSS}
C {ipin.sym} 2780 200 0 0 {name=p41 lab=NV}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 200 2 0 {name=MPCMN L=0.35 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2900 200 0 0 {name=l76 lab=VDD}
C {ipin.sym} 2940 200 2 0 {name=p42 lab=NVB}
N 2820 170 2820 150 {}
N 2820 150 2860 150 {}
N 2860 150 2900 150 {}
N 2900 150 2900 170 {}
N 2860 150 2860 120 {}
N 2860 120 2690 120 {}
N 2820 230 2820 250 {lab=VCM}
N 2820 250 2860 250 {lab=VCM}
N 2860 250 2900 250 {lab=VCM}
N 2900 250 2900 230 {lab=VCM}
N 2860 250 2860 620 {lab=VCM}
T {brings the N array
back to VCM} 2960 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2690 -240 0 0 {name=CN4[0:15] model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
N 2690 -270 2690 -300 {lab=TOPN}
N 2690 -210 2690 -130 {}
N 2690 -130 2690 120 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 -240 0 0 {name=CNV[0:15] model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
N 3100 -270 3100 -300 {lab=TOPN}
N 3100 -210 3100 620 {lab=VCM}
T {the other half, on VCM,
so the N top matches the P top} 3120 -280 0 0 0.2 0.2 {}
N 3360 -230 3360 -300 {lab=TOPN}
N 2690 -300 3100 -300 {lab=TOPN}
N 3100 -300 3360 -300 {lab=TOPN}
N 3360 -300 3440 -300 {lab=TOPN}
C {opin.sym} 3440 -300 0 0 {name=p43 lab=TOPN}
