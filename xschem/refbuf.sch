v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference buffer} -200 -640 0 0 0.6 0.6 {}
T {Folded-cascode unity-gain buffer. OUT returns to the gate of MN4, so OUT follows IN.} -200 -580 0 0 0.3 0.3 {}
C {iopin.sym} -200 -520 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -490 0 0 {name=p2 lab=VSS}
N -120 -300 -140 -300 {lab=IREF}
N -140 -300 -140 -240 {lab=IREF}
N -200 -240 -140 -240 {lab=IREF}
N -140 -240 -80 -240 {lab=IREF}
N -80 -270 -80 -240 {lab=IREF}
N -80 -240 0 -240 {lab=IREF}
N 0 -270 0 -240 {lab=IREF}
N 120 -270 120 -230 {lab=NBA}
N 120 -170 120 -60 {lab=NB}
N 120 -60 120 -30 {lab=NB}
N 80 0 60 0 {lab=NB}
N 60 0 60 -60 {lab=NB}
N 60 -60 120 -60 {lab=NB}
N 120 -60 220 -60 {lab=NB}
N 220 -60 220 0 {lab=NB}
N 220 0 280 0 {lab=NB}
N 280 -300 260 -300 {lab=PC}
N 260 -300 260 -240 {lab=PC}
N 260 -240 320 -240 {lab=PC}
N 320 -270 320 -240 {lab=PC}
N 320 -240 320 -30 {lab=PC}
N 720 -370 720 -330 {lab=F1A}
N 720 -270 720 -250 {lab=F1}
N 720 -250 720 -230 {lab=F1}
N 580 -250 720 -250 {lab=F1}
N 580 -130 580 -250 {lab=F1}
N 720 -170 720 -100 {lab=D1}
N 720 -100 720 -30 {lab=D1}
N 680 0 660 0 {lab=D1}
N 660 0 660 -100 {lab=D1}
N 660 -100 720 -100 {lab=D1}
N 720 -100 960 -100 {lab=D1}
N 960 -100 960 0 {lab=D1}
N 960 0 980 0 {lab=D1}
N 720 30 720 70 {lab=S1}
N 1020 -370 1020 -330 {lab=F2A}
N 1020 -270 1020 -250 {lab=F2}
N 1020 -250 1020 -230 {lab=F2}
N 1020 -250 1140 -250 {lab=F2}
N 1140 -250 1140 -130 {lab=F2}
N 1020 -170 1020 -60 {lab=X}
N 1020 -60 1020 -30 {lab=X}
N 1020 30 1020 70 {lab=S2}
N 580 -100 580 -70 {lab=TAIL}
N 580 -70 580 200 {lab=TAIL}
N 1140 -100 1140 -70 {lab=TAIL}
N 1140 -70 1140 200 {lab=TAIL}
N 580 200 860 200 {lab=TAIL}
N 860 200 1140 200 {lab=TAIL}
N 860 200 860 230 {lab=TAIL}
N 1180 -100 1220 -100 {lab=IN}
N 1020 -60 1240 -60 {lab=X}
N 1240 -60 1240 0 {lab=X}
N 1240 0 1380 0 {lab=X}
N 1240 -60 1240 -140 {lab=X}
N 1240 -200 1240 -260 {lab=Z}
N 1240 -260 1320 -260 {lab=Z}
N 1320 -200 1320 -100 {lab=OUT}
N 1320 -100 1420 -100 {lab=OUT}
N 1420 -170 1420 -100 {lab=OUT}
N 1420 -100 1420 -30 {lab=OUT}
N 1420 -100 1460 -100 {lab=OUT}
N 1460 -100 1500 -100 {lab=OUT}
N 1460 -100 1460 320 {lab=OUT}
N 1460 320 520 320 {lab=OUT}
N 520 320 520 -100 {lab=OUT}
N 520 -100 540 -100 {lab=OUT}
T {bias} -120 -460 0 0 0.4 0.4 {}
C {iopin.sym} -200 -240 2 0 {name=p3 lab=IREF}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=MP0 L=6 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -80 -300 0 1 {name=l2 lab=VDD}
T {diode for the 2 uA from bias, wide for a low
overdrive, so the bias sink keeps 0.27 V at 1.62 V} -220 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 2 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l3 lab=VDD}
T {holds the PMOS gates
to VDD on an edge} -60 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MP1 L=9 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 120 -300 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 80 -300 0 0 {name=l6 lab=IREF}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MP1B L=9 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -200 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 80 -200 0 0 {name=l8 lab=IREF}
T {MP1, MP1B: the stack of the
fold sources, so the fold
current tracks the tail} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MN1 L=8 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 60 -60 0 0 {name=l11 lab=NB}
T {tail reference} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MP2 L=10 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 320 -300 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 260 -240 0 0 {name=l14 lab=PC}
T {weak diode,
cascode bias} 340 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN2 L=8 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VSS}
T {0.5 uA} 340 40 0 0 0.2 0.2 {}
T {input pair and folding} 620 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=MN3 L=8 W=8 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 260 0 0 {name=l17 lab=NB}
C {lab_pin.sym} 860 290 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 860 260 0 1 {name=l19 lab=VSS}
T {tail, 2.15 uA at tt} 880 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -100 0 0 {name=MN4 L=7 W=56 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
T {thin-oxide pair,
392 um2 for offset} 400 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 -100 0 1 {name=MN5 L=7 W=56 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {ipin.sym} 1220 -100 2 0 {name=p4 lab=IN}
T {isolated p-well on the tail,
so its gate charge follows IN} 1170 -40 0 0 0.2 0.2 {}
T {The pair sits in an isolated p-well on deep n-well with its body on TAIL.
That junction loads TAIL only and is left out, because the kit's
pw2dn diode stops the operating point here.} 560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MP3 L=18 W=80 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 720 -400 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 680 -400 0 0 {name=l22 lab=IREF}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MP3B L=18 W=80 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -300 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 680 -300 0 0 {name=l24 lab=IREF}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MP4 L=18 W=80 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1020 -400 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=l27 lab=IREF}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MP4B L=18 W=80 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -300 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 980 -300 0 0 {name=l29 lab=IREF}
T {fold sources, 3.0 uA at tt, two in series
for a low gm, 20/18 fingers for matching} 760 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MP5 L=1 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -200 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 680 -200 0 0 {name=l31 lab=PC}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MP6 L=1 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -200 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l33 lab=PC}
T {cascodes} 820 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN6 L=5 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 0 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN7 L=5 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 0 0 1 {name=l35 lab=VSS}
T {mirror, small gates
for a fast pole} 800 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 100 0 0 {name=RS1 W=1 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 130 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 700 100 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1020 100 0 0 {name=RS2 W=1 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 130 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1000 100 0 0 {name=l39 lab=VSS}
T {degeneration, a low gm for
offset, 0.18 V at tt} 760 120 0 0 0.2 0.2 {}
T {output stage} 1260 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MP7 L=6 W=54 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1420 -200 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1380 -200 0 0 {name=l42 lab=IREF}
T {load, 13 uA at tt, for the
rising slew into the bus} 1440 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN8 L=1 W=12 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l44 lab=VSS}
T {output device, source on VSS,
wide for the pole at the bus} 1440 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -170 2 0 {name=CC model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
T {Miller} 1160 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 -230 0 0 {name=RZ W=0.35 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -230 0 0 {name=l45 lab=VSS}
T {zero to the left half plane, short,
because gm1 RZ slows the closed loop} 1260 -330 0 0 0.2 0.2 {}
C {opin.sym} 1500 -100 0 0 {name=p5 lab=OUT}
