v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller OTA} 0 -640 0 0 0.6 0.6 {}
T {Every current is a ratio of the 2 uA on IREF. Sizes are set at tt.} 0 -580 0 0 0.3 0.3 {}
C {iopin.sym} 0 -520 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -490 0 0 {name=p2 lab=VSS}
N 120 -370 120 -340 {lab=IREF}
N 80 -400 60 -400 {lab=IREF}
N 60 -400 60 -340 {lab=IREF}
N 0 -340 60 -340 {lab=IREF}
N 60 -340 120 -340 {lab=IREF}
N 120 -340 200 -340 {lab=IREF}
N 200 -340 200 -400 {lab=IREF}
N 200 -400 230 -400 {lab=IREF}
N 270 -370 270 40 {lab=NREF}
N 270 40 270 70 {lab=NREF}
N 230 100 210 100 {lab=NREF}
N 210 100 210 40 {lab=NREF}
N 210 40 270 40 {lab=NREF}
N 480 -370 480 -110 {lab=OUTP}
N 480 -110 480 50 {lab=OUTP}
N 540 -110 480 -110 {lab=OUTP}
N 480 -110 400 -110 {lab=OUTP}
N 400 -110 400 200 {lab=OUTP}
N 400 200 1640 200 {lab=OUTP}
N 620 -330 540 -330 {lab=X1}
N 540 -330 540 -400 {lab=X1}
N 540 -400 520 -400 {lab=X1}
N 540 -330 540 -300 {lab=X1}
N 540 -240 540 -200 {lab=Z1}
N 540 -140 540 -110 {lab=OUTP}
N 620 -370 620 -330 {lab=X1}
N 620 -330 620 -280 {lab=X1}
N 740 -370 740 -330 {lab=X2}
N 740 -330 740 -280 {lab=X2}
N 660 -400 680 -400 {lab=CMC}
N 680 -400 700 -400 {lab=CMC}
N 680 -480 680 -400 {lab=CMC}
N 680 -480 1300 -480 {lab=CMC}
N 660 -250 680 -250 {lab=VCASN}
N 680 -250 700 -250 {lab=VCASN}
N 680 -250 680 -210 {lab=VCASN}
N 680 -210 680 -190 {lab=VCASN}
N 640 -160 640 -210 {lab=VCASN}
N 640 -210 680 -210 {lab=VCASN}
N 620 -220 620 -90 {lab=D1}
N 740 -220 740 -90 {lab=D2}
N 560 -60 580 -60 {lab=INP}
N 780 -60 800 -60 {lab=INN}
N 620 -30 620 0 {lab=TAIL}
N 740 -30 740 0 {lab=TAIL}
N 620 0 680 0 {lab=TAIL}
N 680 0 740 0 {lab=TAIL}
N 680 -130 680 0 {lab=TAIL}
N 680 0 680 50 {lab=TAIL}
N 740 -330 820 -330 {lab=X2}
N 820 -330 820 -400 {lab=X2}
N 820 -400 840 -400 {lab=X2}
N 820 -330 820 -300 {lab=X2}
N 820 -240 820 -200 {lab=Z2}
N 820 -140 820 -110 {lab=OUTN}
N 820 -110 880 -110 {lab=OUTN}
N 880 -370 880 -110 {lab=OUTN}
N 880 -110 880 50 {lab=OUTN}
N 880 -110 960 -110 {lab=OUTN}
N 960 -110 960 160 {lab=OUTN}
N 960 160 1460 160 {lab=OUTN}
N 1260 -400 1260 -350 {lab=CMD}
N 1260 -350 1220 -350 {lab=CMD}
N 1220 -370 1220 -350 {lab=CMD}
N 1220 -350 1220 -280 {lab=CMD}
N 1300 -480 1300 -400 {lab=CMC}
N 1300 -400 1300 -350 {lab=CMC}
N 1300 -350 1340 -350 {lab=CMC}
N 1340 -370 1340 -350 {lab=CMC}
N 1340 -350 1340 -280 {lab=CMC}
N 1140 -250 1180 -250 {lab=VCM}
N 1380 -250 1420 -250 {lab=CMS}
N 1420 -250 1420 -200 {lab=CMS}
N 1420 -200 1460 -200 {lab=CMS}
N 1220 -220 1220 -190 {lab=E2}
N 1340 -220 1340 -190 {lab=E1}
N 1220 -130 1220 -100 {lab=ETAIL}
N 1340 -130 1340 -100 {lab=ETAIL}
N 1220 -100 1280 -100 {lab=ETAIL}
N 1280 -100 1340 -100 {lab=ETAIL}
N 1280 -100 1280 -50 {lab=ETAIL}
N 1460 160 1540 160 {lab=OUTN}
N 1540 130 1540 160 {lab=OUTN}
N 1460 100 1460 80 {lab=S21}
N 1460 20 1460 0 {lab=S22}
N 1460 -60 1460 -80 {lab=S23}
N 1460 -140 1460 -200 {lab=CMS}
N 1540 70 1540 -200 {lab=CMS}
N 1460 -200 1540 -200 {lab=CMS}
N 1540 -200 1640 -200 {lab=CMS}
N 1640 -200 1720 -200 {lab=CMS}
N 1640 140 1640 120 {lab=S11}
N 1640 60 1640 40 {lab=S12}
N 1640 -20 1640 -40 {lab=S13}
N 1640 -100 1640 -200 {lab=CMS}
N 1640 200 1720 200 {lab=OUTP}
N 1720 130 1720 200 {lab=OUTP}
N 1720 70 1720 -200 {lab=CMS}
T {bias} 40 -460 0 0 0.4 0.4 {}
C {ipin.sym} 0 -340 0 0 {name=p8 lab=IREF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -400 0 0 {name=MREF L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 120 -400 0 1 {name=l2 lab=VDD}
T {IREF diode, 2 uA,
L = 4 um for mirror match} 20 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -400 0 0 {name=MPN L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 -430 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 270 -400 0 1 {name=l4 lab=VDD}
T {1:1, 2 uA
to NREF} 290 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 100 0 0 {name=MNR L=2 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 130 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 270 100 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 210 40 0 0 {name=l7 lab=NREF}
T {NREF diode, 2 uA,
unit of every sink} 150 150 0 0 0.2 0.2 {}
T {first stage} 600 -610 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -400 0 1 {name=ML1 L=4 W=24 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 620 -400 0 0 {name=l9 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -400 0 0 {name=ML2 L=4 W=24 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -430 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 740 -400 0 1 {name=l11 lab=VDD}
T {ML1, ML2: 5 uA each, all of it set by CMFB, 96 um2 for offset
MC1, MC2: short cascodes, for a high pole at X1 and X2
MCB: 1 uA and 8 um long, so VCASN rides on TAIL and the
pair's Vds tracks the input common mode} 590 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -330 0 0 {name=l12 lab=X1}
C {lab_pin.sym} 740 -330 0 1 {name=l13 lab=X2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -250 0 1 {name=MC1 L=0.5 W=12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -250 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -250 0 0 {name=MC2 L=0.5 W=12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -250 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 680 -250 0 1 {name=l16 lab=VCASN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 -160 0 0 {name=MCB L=8 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -160 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -60 0 0 {name=M1 L=2 W=32 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -60 0 1 {name=l18 lab=VSS}
C {ipin.sym} 560 -60 0 0 {name=p3 lab=INP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -60 0 1 {name=M2 L=2 W=32 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -60 0 0 {name=l19 lab=VSS}
C {ipin.sym} 800 -60 2 0 {name=p4 lab=INN}
T {input pair, 64 um2
a side for offset} 600 20 0 1 0.2 0.2 {}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 660 80 0 0 {name=MT L=2 W=22 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 80 0 0 {name=l21 lab=NREF}
C {lab_pin.sym} 680 110 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 680 80 0 1 {name=l23 lab=VSS}
T {tail, 11 uA, 1 uA of it
to the cascode bias} 700 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -400 0 0 {name=MPC L=4 W=2.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -430 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 1060 -400 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1020 -400 0 0 {name=l26 lab=IREF}
C {lab_pin.sym} 1060 -370 0 1 {name=l27 lab=VCASN}
T {cascode bias, 1 uA} 1000 -350 0 0 0.2 0.2 {}
T {second stage} 380 -610 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -400 0 1 {name=MO1 L=1 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -430 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 480 -400 0 0 {name=l29 lab=VDD}
T {driver, 14 uA} 380 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 540 -270 0 0 {name=RZ1 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -270 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -170 0 0 {name=CC1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {zero nulling,
about 13 kOhm} 290 -300 0 0 0.2 0.2 {}
T {Miller, about 1.8 pF,
bottom plate on OUTP} 290 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 80 0 1 {name=MS1 L=2 W=28 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 80 0 1 {name=l31 lab=NREF}
C {lab_pin.sym} 480 110 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 480 80 0 0 {name=l33 lab=VSS}
T {sink, 14 uA} 420 130 0 0 0.2 0.2 {}
C {opin.sym} 400 -110 2 0 {name=p5 lab=OUTP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -400 0 0 {name=MO2 L=1 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 -430 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 880 -400 0 1 {name=l35 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 820 -270 0 0 {name=RZ2 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -270 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -170 0 0 {name=CC2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 80 0 0 {name=MS2 L=2 W=28 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 80 0 0 {name=l37 lab=NREF}
C {lab_pin.sym} 880 110 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 880 80 0 1 {name=l39 lab=VSS}
C {opin.sym} 960 -110 0 0 {name=p6 lab=OUTN}
T {common-mode feedback} 1180 -610 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -400 0 1 {name=MED2 L=4 W=12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 1220 -400 0 0 {name=l41 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -400 0 0 {name=MED1 L=4 W=12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 -430 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1340 -400 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1340 -350 0 1 {name=l44 lab=CMC}
C {lab_pin.sym} 1220 -350 0 0 {name=l45 lab=CMD}
T {diodes, 2.5 uA, half
the load width, so 1:2} 1370 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -250 0 0 {name=ME2 L=2 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -250 0 1 {name=l46 lab=VSS}
C {ipin.sym} 1140 -250 0 0 {name=p7 lab=VCM}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 -250 0 1 {name=ME1 L=2 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 -250 0 0 {name=l47 lab=VSS}
T {error pair, low Vt
for tail headroom} 1100 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 -160 0 0 {name=RE2 W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -160 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1340 -160 0 0 {name=RE1 W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 -160 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1220 -100 0 0 {name=l50 lab=ETAIL}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -20 0 0 {name=MET L=2 W=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 -20 0 0 {name=l51 lab=NREF}
C {lab_pin.sym} 1280 10 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1280 -20 0 1 {name=l53 lab=VSS}
T {MET: error tail, 5 uA
RE1, RE2: degeneration, sets
the CM loop bandwidth} 1150 40 0 0 0.2 0.2 {}
T {sense, 4 x 100 kOhm a side} 1440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 130 2 0 {name=RS21 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 130 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1460 50 2 0 {name=RS22 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 50 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1460 -30 2 0 {name=RS23 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 -30 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1460 -110 2 0 {name=RS24 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 -110 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 100 0 0 {name=CS2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1640 170 2 0 {name=RS11 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1660 170 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1640 90 2 0 {name=RS12 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1660 90 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1640 10 2 0 {name=RS13 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1660 10 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1640 -70 2 0 {name=RS14 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1660 -70 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 100 0 0 {name=CS1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {CS1, CS2: feed-forward,
keeps the CM loop phase} 1660 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 -200 0 1 {name=l62 lab=CMS}
C {lab_pin.sym} 620 -220 0 0 {name=l63 lab=D1}
C {lab_pin.sym} 740 -220 0 1 {name=l64 lab=D2}
C {lab_pin.sym} 540 -200 0 0 {name=l65 lab=Z1}
C {lab_pin.sym} 820 -200 0 1 {name=l66 lab=Z2}
C {lab_pin.sym} 1220 -190 0 0 {name=l67 lab=E2}
C {lab_pin.sym} 1340 -190 0 1 {name=l68 lab=E1}
