v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator with offset trim} 0 -760 0 0 0.6 0.6 {}
T {A resistor-loaded preamp (M1, M2) drives a clocked latch, and a set-reset pair holds its decision for OUT.
Trim: each bit swaps the gates of its own pair between VA and VB. The step is VA - VB times the ratio of trim to main current,
a resistor ratio of VREFP - VREFN and a mirror ratio, so it follows neither the supply nor the bias current, Vt or mobility.
The trim units run at half the current density of the main units, so the trim pairs add half the main pair's mismatch
and take a third of the preamp gain only.} 0 -700 0 0 0.3 0.3 {}
T {Ratioed devices are fingered units of one finger size, each 7 um to 100 um wide, so that all of them fall in one
model bin and the ratios hold. Each device keeps its own mismatch draw.} 1400 -500 0 0 0.3 0.3 {}
T {Simulate with reltol=1e-4. At the default of 1e-3 ngspice resolves the latch from the previous decision
rather than from the input, a numerical memory that no device causes.} 5000 -500 0 0 0.3 0.3 {}
C {iopin.sym} 0 -420 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -390 0 0 {name=p2 lab=VSS}
T {bias} 100 -440 0 0 0.4 0.4 {}
N 80 -300 60 -300 {lab=ICMP}
N 60 -300 60 -240 {lab=ICMP}
N 0 -240 60 -240 {lab=ICMP}
N 60 -240 120 -240 {lab=ICMP}
N 120 -270 120 -240 {lab=ICMP}
N 120 -240 240 -240 {lab=ICMP}
N 240 -240 240 -300 {lab=ICMP}
N 240 -300 280 -300 {lab=ICMP}
N 320 -270 320 -60 {lab=NB}
N 320 -60 320 -30 {lab=NB}
N 280 0 260 0 {lab=NB}
N 260 0 260 -60 {lab=NB}
N 260 -60 320 -60 {lab=NB}
C {ipin.sym} 0 -240 0 0 {name=p3 lab=ICMP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -300 0 0 {name=MP0 L=2 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 120 -300 0 1 {name=l2 lab=VDD}
T {ICMP diode, 2 uA. Low Vt
keeps it near VDD - 0.6 V} -40 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MP1 L=2 W=2.25 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 320 -300 0 1 {name=l4 lab=VDD}
T {0.56 uA, keeps the
cell within 15 uA} 340 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN0[0:1] L=4 W=64 nf=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 260 -60 0 0 {name=l7 lab=NB}
T {16 tail units
of 35 nA} 340 40 0 0 0.2 0.2 {}
T {preamp} 700 -440 0 0 0.4 0.4 {}
N 620 -270 620 -200 {lab=PA}
N 620 -200 620 -20 {lab=PA}
N 620 -20 620 70 {lab=PA}
N 520 -200 620 -200 {lab=PA}
N 980 -270 980 -200 {lab=PB}
N 980 -200 980 0 {lab=PB}
N 980 0 980 70 {lab=PB}
N 980 -200 1080 -200 {lab=PB}
N 540 100 580 100 {lab=INP}
N 1020 100 1060 100 {lab=INN}
N 620 100 620 130 {lab=TAIL}
N 980 100 980 130 {lab=TAIL}
N 620 130 620 160 {lab=TAIL}
N 980 130 980 160 {lab=TAIL}
N 620 160 800 160 {lab=TAIL}
N 800 160 980 160 {lab=TAIL}
N 800 160 800 190 {lab=TAIL}
C {lab_pin.sym} 800 160 3 0 {name=l145 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 780 220 0 0 {name=MT[0:15] L=4 W=64 nf=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 220 0 0 {name=l8 lab=NB}
C {lab_pin.sym} 800 250 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 800 220 0 1 {name=l10 lab=VSS}
T {tail, 4.5 uA in 128 units. TAIL, TK4 and TK5
are labelled, because an unnamed net on
vector pins alone becomes a bus} 820 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=M1[0:7] L=0.15 W=64 nf=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {ipin.sym} 540 100 0 0 {name=p4 lab=INP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 1 {name=M2[0:7] L=0.15 W=64 nf=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {ipin.sym} 1060 100 2 0 {name=p5 lab=INN}
T {input pair, 64 units a side. Low Vt for an input CM down to
0.65 V at ss_cold. Each input and trim pair has its own p-well
(deep n-well) on its source, so that the input CM moves no gm
by body effect.} 480 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 -300 0 0 {name=RLA L=107 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 620 -330 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 600 -300 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 -300 0 0 {name=RLB L=107 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 980 -330 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 960 -300 0 0 {name=l14 lab=VSS}
T {RLA, RLB: 120 kOhm at 3.4 uA, a gain of about 8.
The drop stays below 0.5 V for the input CM
at ff_hot and 1.62 V.} 660 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -170 0 0 {name=CLA model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -140 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -170 0 0 {name=CLB model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 -140 0 1 {name=l16 lab=VSS}
T {CLA, CLB: 50 fF,
limit the noise bandwidth} 660 -160 0 0 0.2 0.2 {}
T {trim reference} 20 160 0 0 0.4 0.4 {}
N 100 230 100 270 {lab=VREFP}
N 100 330 100 360 {lab=VA}
N 100 360 100 390 {lab=VA}
N 100 360 200 360 {lab=VA}
N 200 360 260 360 {lab=VA}
N 100 450 100 480 {lab=VB}
N 100 480 100 510 {lab=VB}
N 100 480 200 480 {lab=VB}
N 200 480 260 480 {lab=VB}
N 100 570 100 610 {lab=VREFN}
C {ipin.sym} 100 230 1 0 {name=p6 lab=VREFP}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 300 0 0 {name=RD1 L=1328 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 80 300 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 420 0 0 {name=RDS L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 80 420 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 540 0 0 {name=RD2 L=1328 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 80 540 0 0 {name=l19 lab=VSS}
C {ipin.sym} 100 610 3 0 {name=p7 lab=VREFN}
T {RD1, RD2: divider on the
references, 0.27 uA, centred
on VCM} -220 270 0 0 0.2 0.2 {}
T {RDS: VA - VB = (VREFP - VREFN) / 45,
a step of about 0.95 mV at x} -220 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 390 0 0 {name=CVA model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 420 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 510 0 0 {name=CVB model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 540 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 260 360 0 1 {name=l22 lab=VA}
C {lab_pin.sym} 260 480 0 1 {name=l23 lab=VB}
T {CVA, CVB: 0.5 pF, filter the
reference steps of the DACs} 220 570 0 0 0.2 0.2 {}
T {trim pairs} 1400 -440 0 0 0.4 0.4 {}
N 620 -20 1520 -20 {lab=PA}
N 1520 -20 2040 -20 {lab=PA}
N 2040 -20 2560 -20 {lab=PA}
N 2560 -20 3080 -20 {lab=PA}
N 3080 -20 3600 -20 {lab=PA}
N 3600 -20 4120 -20 {lab=PA}
N 4120 -20 4640 -20 {lab=PA}
N 4640 -20 5100 -20 {lab=PA}
N 980 0 1640 0 {lab=PB}
N 1640 0 2160 0 {lab=PB}
N 2160 0 2680 0 {lab=PB}
N 2680 0 3200 0 {lab=PB}
N 3200 0 3720 0 {lab=PB}
N 3720 0 4240 0 {lab=PB}
N 4240 0 4760 0 {lab=PB}
N 4760 0 5080 0 {lab=PB}
T {bit 0, one unit} 1380 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 150 0 0 {name=MDA0N L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 180 0 1 {name=l24 lab=VA}
C {lab_pin.sym} 1420 150 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 60 0 0 {name=MDA0P L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l26 lab=VB}
C {lab_pin.sym} 1420 60 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 150 0 1 {name=MDB0N L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 180 0 0 {name=l28 lab=VB}
C {lab_pin.sym} 1720 150 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 60 0 1 {name=MDB0P L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 30 0 0 {name=l30 lab=VA}
C {lab_pin.sym} 1720 60 0 0 {name=l31 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 220 0 0 {name=MT0 L=4 W=8 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 220 0 0 {name=l32 lab=NB}
C {lab_pin.sym} 1580 250 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1580 220 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 100 0 0 {name=MA0 L=0.15 W=8 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 100 0 1 {name=MB0 L=0.15 W=8 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
N 1420 90 1420 100 {lab=GA0}
N 1420 100 1420 120 {lab=GA0}
N 1420 100 1480 100 {lab=GA0}
N 1720 90 1720 100 {lab=GB0}
N 1720 100 1720 120 {lab=GB0}
N 1720 100 1680 100 {lab=GB0}
N 1520 100 1520 130 {lab=TK0}
N 1640 100 1640 130 {lab=TK0}
N 1520 130 1520 160 {lab=TK0}
N 1640 130 1640 160 {lab=TK0}
N 1520 160 1580 160 {lab=TK0}
N 1580 160 1640 160 {lab=TK0}
N 1580 160 1580 190 {lab=TK0}
N 1520 70 1520 -20 {lab=PA}
N 1640 70 1640 0 {lab=PB}
N 1380 60 1360 60 {lab=TRIM0}
N 1360 60 1360 150 {lab=TRIM0}
N 1380 150 1360 150 {lab=TRIM0}
N 1360 150 1360 300 {lab=TRIM0}
N 1320 300 1360 300 {lab=TRIM0}
N 1360 300 1780 300 {lab=TRIM0}
N 1780 300 1780 150 {lab=TRIM0}
N 1780 150 1760 150 {lab=TRIM0}
N 1780 150 1780 60 {lab=TRIM0}
N 1780 60 1760 60 {lab=TRIM0}
C {ipin.sym} 1320 300 0 0 {name=p8 lab=TRIM0}
T {MA, MB: the unit of M1,
so gm/I matches} 1400 320 0 0 0.2 0.2 {}
T {Drivers swap the gates, so the pair's own offset cancels.
They are wide, because a weak driver at ss_cold lets the
preamp swing kick the gates for hundreds of ns.} 1400 380 0 0 0.2 0.2 {}
T {bit 1, 2 units} 1900 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 150 0 0 {name=MDA1N L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 180 0 1 {name=l35 lab=VA}
C {lab_pin.sym} 1940 150 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 60 0 0 {name=MDA1P L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 30 0 1 {name=l37 lab=VB}
C {lab_pin.sym} 1940 60 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2260 150 0 1 {name=MDB1N L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2240 180 0 0 {name=l39 lab=VB}
C {lab_pin.sym} 2240 150 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2260 60 0 1 {name=MDB1P L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2240 30 0 0 {name=l41 lab=VA}
C {lab_pin.sym} 2240 60 0 0 {name=l42 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2080 220 0 0 {name=MT1 L=4 W=16 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 220 0 0 {name=l43 lab=NB}
C {lab_pin.sym} 2100 250 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 2100 220 0 1 {name=l45 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 100 0 0 {name=MA1 L=0.15 W=16 nf=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 100 0 1 {name=MB1 L=0.15 W=16 nf=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
N 1940 90 1940 100 {lab=GA1}
N 1940 100 1940 120 {lab=GA1}
N 1940 100 2000 100 {lab=GA1}
N 2240 90 2240 100 {lab=GB1}
N 2240 100 2240 120 {lab=GB1}
N 2240 100 2200 100 {lab=GB1}
N 2040 100 2040 130 {lab=TK1}
N 2160 100 2160 130 {lab=TK1}
N 2040 130 2040 160 {lab=TK1}
N 2160 130 2160 160 {lab=TK1}
N 2040 160 2100 160 {lab=TK1}
N 2100 160 2160 160 {lab=TK1}
N 2100 160 2100 190 {lab=TK1}
N 2040 70 2040 -20 {lab=PA}
N 2160 70 2160 0 {lab=PB}
N 1900 60 1880 60 {lab=TRIM1}
N 1880 60 1880 150 {lab=TRIM1}
N 1900 150 1880 150 {lab=TRIM1}
N 1880 150 1880 300 {lab=TRIM1}
N 1840 300 1880 300 {lab=TRIM1}
N 1880 300 2300 300 {lab=TRIM1}
N 2300 300 2300 150 {lab=TRIM1}
N 2300 150 2280 150 {lab=TRIM1}
N 2300 150 2300 60 {lab=TRIM1}
N 2300 60 2280 60 {lab=TRIM1}
C {ipin.sym} 1840 300 0 0 {name=p9 lab=TRIM1}
T {bit 2, 4 units} 2420 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2440 150 0 0 {name=MDA2N L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2460 180 0 1 {name=l46 lab=VA}
C {lab_pin.sym} 2460 150 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 60 0 0 {name=MDA2P L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2460 30 0 1 {name=l48 lab=VB}
C {lab_pin.sym} 2460 60 0 1 {name=l49 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2780 150 0 1 {name=MDB2N L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2760 180 0 0 {name=l50 lab=VB}
C {lab_pin.sym} 2760 150 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2780 60 0 1 {name=MDB2P L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2760 30 0 0 {name=l52 lab=VA}
C {lab_pin.sym} 2760 60 0 0 {name=l53 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 220 0 0 {name=MT2 L=4 W=32 nf=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 220 0 0 {name=l54 lab=NB}
C {lab_pin.sym} 2620 250 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2620 220 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2540 100 0 0 {name=MA2 L=0.15 W=32 nf=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 100 0 1 {name=MB2 L=0.15 W=32 nf=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
N 2460 90 2460 100 {lab=GA2}
N 2460 100 2460 120 {lab=GA2}
N 2460 100 2520 100 {lab=GA2}
N 2760 90 2760 100 {lab=GB2}
N 2760 100 2760 120 {lab=GB2}
N 2760 100 2720 100 {lab=GB2}
N 2560 100 2560 130 {lab=TK2}
N 2680 100 2680 130 {lab=TK2}
N 2560 130 2560 160 {lab=TK2}
N 2680 130 2680 160 {lab=TK2}
N 2560 160 2620 160 {lab=TK2}
N 2620 160 2680 160 {lab=TK2}
N 2620 160 2620 190 {lab=TK2}
N 2560 70 2560 -20 {lab=PA}
N 2680 70 2680 0 {lab=PB}
N 2420 60 2400 60 {lab=TRIM2}
N 2400 60 2400 150 {lab=TRIM2}
N 2420 150 2400 150 {lab=TRIM2}
N 2400 150 2400 300 {lab=TRIM2}
N 2360 300 2400 300 {lab=TRIM2}
N 2400 300 2820 300 {lab=TRIM2}
N 2820 300 2820 150 {lab=TRIM2}
N 2820 150 2800 150 {lab=TRIM2}
N 2820 150 2820 60 {lab=TRIM2}
N 2820 60 2800 60 {lab=TRIM2}
C {ipin.sym} 2360 300 0 0 {name=p10 lab=TRIM2}
T {bit 3, 8 units} 2940 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2960 150 0 0 {name=MDA3N L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 180 0 1 {name=l57 lab=VA}
C {lab_pin.sym} 2980 150 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2960 60 0 0 {name=MDA3P L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 30 0 1 {name=l59 lab=VB}
C {lab_pin.sym} 2980 60 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 150 0 1 {name=MDB3N L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3280 180 0 0 {name=l61 lab=VB}
C {lab_pin.sym} 3280 150 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 60 0 1 {name=MDB3P L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3280 30 0 0 {name=l63 lab=VA}
C {lab_pin.sym} 3280 60 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3120 220 0 0 {name=MT3 L=4 W=64 nf=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 220 0 0 {name=l65 lab=NB}
C {lab_pin.sym} 3140 250 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 3140 220 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3060 100 0 0 {name=MA3 L=0.15 W=64 nf=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3220 100 0 1 {name=MB3 L=0.15 W=64 nf=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
N 2980 90 2980 100 {lab=GA3}
N 2980 100 2980 120 {lab=GA3}
N 2980 100 3040 100 {lab=GA3}
N 3280 90 3280 100 {lab=GB3}
N 3280 100 3280 120 {lab=GB3}
N 3280 100 3240 100 {lab=GB3}
N 3080 100 3080 130 {lab=TK3}
N 3200 100 3200 130 {lab=TK3}
N 3080 130 3080 160 {lab=TK3}
N 3200 130 3200 160 {lab=TK3}
N 3080 160 3140 160 {lab=TK3}
N 3140 160 3200 160 {lab=TK3}
N 3140 160 3140 190 {lab=TK3}
N 3080 70 3080 -20 {lab=PA}
N 3200 70 3200 0 {lab=PB}
N 2940 60 2920 60 {lab=TRIM3}
N 2920 60 2920 150 {lab=TRIM3}
N 2940 150 2920 150 {lab=TRIM3}
N 2920 150 2920 300 {lab=TRIM3}
N 2880 300 2920 300 {lab=TRIM3}
N 2920 300 3340 300 {lab=TRIM3}
N 3340 300 3340 150 {lab=TRIM3}
N 3340 150 3320 150 {lab=TRIM3}
N 3340 150 3340 60 {lab=TRIM3}
N 3340 60 3320 60 {lab=TRIM3}
C {ipin.sym} 2880 300 0 0 {name=p11 lab=TRIM3}
T {bit 4, 16 units} 3460 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3480 150 0 0 {name=MDA4N L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3500 180 0 1 {name=l68 lab=VA}
C {lab_pin.sym} 3500 150 0 1 {name=l69 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3480 60 0 0 {name=MDA4P L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3500 30 0 1 {name=l70 lab=VB}
C {lab_pin.sym} 3500 60 0 1 {name=l71 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3820 150 0 1 {name=MDB4N L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3800 180 0 0 {name=l72 lab=VB}
C {lab_pin.sym} 3800 150 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3820 60 0 1 {name=MDB4P L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3800 30 0 0 {name=l74 lab=VA}
C {lab_pin.sym} 3800 60 0 0 {name=l75 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3640 220 0 0 {name=MT4[0:1] L=4 W=64 nf=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 220 0 0 {name=l76 lab=NB}
C {lab_pin.sym} 3660 250 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 3660 220 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3580 100 0 0 {name=MA4[0:1] L=0.15 W=64 nf=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3740 100 0 1 {name=MB4[0:1] L=0.15 W=64 nf=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
N 3500 90 3500 100 {lab=GA4}
N 3500 100 3500 120 {lab=GA4}
N 3500 100 3560 100 {lab=GA4}
N 3800 90 3800 100 {lab=GB4}
N 3800 100 3800 120 {lab=GB4}
N 3800 100 3760 100 {lab=GB4}
N 3600 100 3600 130 {lab=TK4}
N 3720 100 3720 130 {lab=TK4}
N 3600 130 3600 160 {lab=TK4}
N 3720 130 3720 160 {lab=TK4}
N 3600 160 3660 160 {lab=TK4}
N 3660 160 3720 160 {lab=TK4}
N 3660 160 3660 190 {lab=TK4}
C {lab_pin.sym} 3660 160 3 0 {name=l146 lab=TK4}
N 3600 70 3600 -20 {lab=PA}
N 3720 70 3720 0 {lab=PB}
N 3460 60 3440 60 {lab=TRIM4}
N 3440 60 3440 150 {lab=TRIM4}
N 3460 150 3440 150 {lab=TRIM4}
N 3440 150 3440 300 {lab=TRIM4}
N 3400 300 3440 300 {lab=TRIM4}
N 3440 300 3860 300 {lab=TRIM4}
N 3860 300 3860 150 {lab=TRIM4}
N 3860 150 3840 150 {lab=TRIM4}
N 3860 150 3860 60 {lab=TRIM4}
N 3860 60 3840 60 {lab=TRIM4}
C {ipin.sym} 3400 300 0 0 {name=p12 lab=TRIM4}
T {bit 5, 32 units} 3980 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 150 0 0 {name=MDA5N L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 180 0 1 {name=l79 lab=VA}
C {lab_pin.sym} 4020 150 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 60 0 0 {name=MDA5P L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 30 0 1 {name=l81 lab=VB}
C {lab_pin.sym} 4020 60 0 1 {name=l82 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4340 150 0 1 {name=MDB5N L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4320 180 0 0 {name=l83 lab=VB}
C {lab_pin.sym} 4320 150 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4340 60 0 1 {name=MDB5P L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4320 30 0 0 {name=l85 lab=VA}
C {lab_pin.sym} 4320 60 0 0 {name=l86 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4160 220 0 0 {name=MT5[0:3] L=4 W=64 nf=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4140 220 0 0 {name=l87 lab=NB}
C {lab_pin.sym} 4180 250 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 4180 220 0 1 {name=l89 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4100 100 0 0 {name=MA5[0:3] L=0.15 W=64 nf=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4260 100 0 1 {name=MB5[0:3] L=0.15 W=64 nf=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
N 4020 90 4020 100 {lab=GA5}
N 4020 100 4020 120 {lab=GA5}
N 4020 100 4080 100 {lab=GA5}
N 4320 90 4320 100 {lab=GB5}
N 4320 100 4320 120 {lab=GB5}
N 4320 100 4280 100 {lab=GB5}
N 4120 100 4120 130 {lab=TK5}
N 4240 100 4240 130 {lab=TK5}
N 4120 130 4120 160 {lab=TK5}
N 4240 130 4240 160 {lab=TK5}
N 4120 160 4180 160 {lab=TK5}
N 4180 160 4240 160 {lab=TK5}
N 4180 160 4180 190 {lab=TK5}
C {lab_pin.sym} 4180 160 3 0 {name=l147 lab=TK5}
N 4120 70 4120 -20 {lab=PA}
N 4240 70 4240 0 {lab=PB}
N 3980 60 3960 60 {lab=TRIM5}
N 3960 60 3960 150 {lab=TRIM5}
N 3980 150 3960 150 {lab=TRIM5}
N 3960 150 3960 300 {lab=TRIM5}
N 3920 300 3960 300 {lab=TRIM5}
N 3960 300 4380 300 {lab=TRIM5}
N 4380 300 4380 150 {lab=TRIM5}
N 4380 150 4360 150 {lab=TRIM5}
N 4380 150 4380 60 {lab=TRIM5}
N 4380 60 4360 60 {lab=TRIM5}
C {ipin.sym} 3920 300 0 0 {name=p13 lab=TRIM5}
T {half step, one unit,
centres code 32} 4560 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4680 220 0 0 {name=MTF L=4 W=8 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4660 220 0 0 {name=l90 lab=NB}
C {lab_pin.sym} 4700 250 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 4700 220 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4620 100 0 0 {name=MAF L=0.15 W=8 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4600 100 0 0 {name=l93 lab=VB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4780 100 0 1 {name=MBF L=0.15 W=8 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4800 100 0 1 {name=l94 lab=VA}
N 4640 100 4640 130 {lab=TKF}
N 4760 100 4760 130 {lab=TKF}
N 4640 130 4640 160 {lab=TKF}
N 4760 130 4760 160 {lab=TKF}
N 4640 160 4700 160 {lab=TKF}
N 4700 160 4760 160 {lab=TKF}
N 4700 160 4700 190 {lab=TKF}
N 4640 70 4640 -20 {lab=PA}
N 4760 70 4760 0 {lab=PB}
T {latch} 5300 -440 0 0 0.4 0.4 {}
N 5080 -300 5060 -300 {lab=CLK}
N 5060 -300 5060 -250 {lab=CLK}
N 5060 -250 5060 -200 {lab=CLK}
N 5060 -200 5080 -200 {lab=CLK}
N 5000 -250 5060 -250 {lab=CLK}
N 5120 -270 5120 -250 {lab=CKB}
N 5120 -250 5120 -230 {lab=CKB}
N 5120 -250 5180 -250 {lab=CKB}
N 5180 -250 5900 -250 {lab=CKB}
N 5180 -250 5180 -100 {lab=CKB}
N 5180 -100 5180 110 {lab=CKB}
N 5180 110 5280 110 {lab=CKB}
N 5180 110 5180 300 {lab=CKB}
N 5180 300 5480 300 {lab=CKB}
N 5900 -250 5900 -100 {lab=CKB}
N 5900 -100 5860 -100 {lab=CKB}
N 5900 -100 5900 110 {lab=CKB}
N 5900 110 5760 110 {lab=CKB}
N 5100 -20 5100 400 {lab=PA}
N 5100 400 5360 400 {lab=PA}
N 5360 400 5360 200 {lab=PA}
N 5360 200 5380 200 {lab=PA}
N 5080 0 5080 440 {lab=PB}
N 5080 440 5700 440 {lab=PB}
N 5700 440 5700 200 {lab=PB}
N 5700 200 5660 200 {lab=PB}
N 5420 230 5420 250 {lab=SX}
N 5420 250 5520 250 {lab=SX}
N 5520 250 5620 250 {lab=SX}
N 5620 250 5620 230 {lab=SX}
N 5520 250 5520 270 {lab=SX}
N 5420 110 5420 140 {lab=SP}
N 5420 140 5420 170 {lab=SP}
N 5320 140 5420 140 {lab=SP}
N 5620 110 5620 140 {lab=SQ}
N 5620 140 5620 170 {lab=SQ}
N 5620 140 5720 140 {lab=SQ}
N 5420 -30 5420 0 {lab=LA}
N 5420 0 5420 50 {lab=LA}
N 5620 -30 5620 20 {lab=LB}
N 5620 20 5620 50 {lab=LB}
N 5380 -60 5360 -60 {lab=LB}
N 5360 -60 5360 20 {lab=LB}
N 5360 20 5360 80 {lab=LB}
N 5360 80 5380 80 {lab=LB}
N 5360 20 5620 20 {lab=LB}
N 5660 -60 5680 -60 {lab=LA}
N 5680 -60 5680 0 {lab=LA}
N 5680 0 5680 80 {lab=LA}
N 5680 80 5660 80 {lab=LA}
N 5420 0 5680 0 {lab=LA}
N 5260 0 5420 0 {lab=LA}
N 5220 0 5260 0 {lab=LA}
N 5220 -70 5220 0 {lab=LA}
N 5220 0 5220 520 {lab=LA}
N 5620 20 5780 20 {lab=LB}
N 5780 20 5820 20 {lab=LB}
N 5820 -70 5820 20 {lab=LB}
N 5820 20 5820 710 {lab=LB}
C {ipin.sym} 5000 -250 0 0 {name=p14 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -300 0 0 {name=MICP L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 -330 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 5120 -300 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -200 0 0 {name=MICN L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 -170 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 5120 -200 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5500 300 0 0 {name=MS0 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 330 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 5520 300 0 1 {name=l100 lab=VSS}
T {latch tail, strong, so the
latch regenerates at once} 5540 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 200 0 0 {name=MS1 L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 200 0 1 {name=l101 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5640 200 0 1 {name=MS2 L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 200 0 0 {name=l102 lab=VSS}
T {MS1, MS2: latch inputs, their
offset shrinks by the preamp gain} 5720 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 80 0 0 {name=MS3 L=2 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 80 0 1 {name=l103 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5640 80 0 1 {name=MS4 L=2 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 80 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -60 0 0 {name=MS5 L=2 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -90 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 5420 -60 0 1 {name=l106 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5640 -60 0 1 {name=MS6 L=2 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 -90 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 5620 -60 0 0 {name=l108 lab=VDD}
T {MS3, MS4: large, because this pair's mismatch set most
of the raw offset and moved it with the supply
MS5, MS6: large too, because this pair's mismatch moved
the offset with the supply at ff_hot} 5300 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5260 30 0 0 {name=CRA model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 5260 60 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5780 50 0 0 {name=CRB model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 5780 80 0 1 {name=l110 lab=VSS}
T {CRA, CRB: slow the
regeneration to a few ns} 5900 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -100 0 0 {name=MR1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 -130 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 5220 -100 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5840 -100 0 1 {name=MR2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 -130 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 5820 -100 0 0 {name=l114 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5300 110 0 0 {name=MR3 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 80 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 5320 110 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5740 110 0 1 {name=MR4 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5720 80 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 5720 110 0 0 {name=l118 lab=VDD}
T {MR1 to MR4: reset
while CLK is high} 5000 -150 0 0 0.2 0.2 {}
T {set-reset output} 6200 200 0 0 0.4 0.4 {}
N 5220 520 6160 520 {lab=LA}
N 6180 420 6160 420 {lab=LA}
N 6160 420 6160 520 {lab=LA}
N 6160 520 6180 520 {lab=LA}
N 6220 450 6220 470 {lab=RS}
N 6220 470 6220 490 {lab=RS}
N 6220 470 6340 470 {lab=RS}
N 5820 710 6160 710 {lab=LB}
N 6180 660 6160 660 {lab=LB}
N 6160 660 6160 710 {lab=LB}
N 6160 710 6160 760 {lab=LB}
N 6160 760 6180 760 {lab=LB}
N 6220 690 6220 710 {lab=SS}
N 6220 710 6220 730 {lab=SS}
N 6220 710 6340 710 {lab=SS}
N 6420 330 6420 370 {}
N 6420 430 6420 460 {lab=Q}
N 6420 460 6420 490 {lab=Q}
N 6420 460 6560 460 {lab=Q}
N 6560 460 6560 490 {lab=Q}
N 6560 460 6640 460 {lab=Q}
N 6380 300 6340 300 {lab=RS}
N 6340 300 6340 470 {lab=RS}
N 6340 470 6340 520 {lab=RS}
N 6340 520 6380 520 {lab=RS}
N 6420 670 6420 710 {}
N 6420 770 6420 800 {lab=QB}
N 6420 800 6420 830 {lab=QB}
N 6420 800 6560 800 {lab=QB}
N 6560 800 6560 830 {lab=QB}
N 6560 800 6680 800 {lab=QB}
N 6380 640 6340 640 {lab=SS}
N 6340 640 6340 710 {lab=SS}
N 6340 710 6340 860 {lab=SS}
N 6340 860 6380 860 {lab=SS}
N 6640 460 6640 580 {lab=Q}
N 6640 580 6360 580 {lab=Q}
N 6360 580 6360 740 {lab=Q}
N 6360 740 6380 740 {lab=Q}
N 6640 580 6640 940 {lab=Q}
N 6640 940 6500 940 {lab=Q}
N 6500 940 6500 860 {lab=Q}
N 6500 860 6520 860 {lab=Q}
N 6680 800 6680 600 {lab=QB}
N 6680 600 6680 360 {lab=QB}
N 6680 360 6360 360 {lab=QB}
N 6360 360 6360 400 {lab=QB}
N 6360 400 6380 400 {lab=QB}
N 6680 600 6500 600 {lab=QB}
N 6500 600 6500 520 {lab=QB}
N 6500 520 6520 520 {lab=QB}
N 6680 800 6760 800 {lab=QB}
N 6760 800 6780 800 {lab=QB}
N 6760 700 6760 800 {lab=QB}
N 6760 700 6780 700 {lab=QB}
N 6820 730 6820 750 {lab=OUT}
N 6820 750 6820 770 {lab=OUT}
N 6820 750 6900 750 {lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 6200 420 0 0 {name=MBAP L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 390 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 6220 420 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6200 520 0 0 {name=MBAN L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 550 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 6220 520 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6200 660 0 0 {name=MBBP L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 630 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 6220 660 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6200 760 0 0 {name=MBBN L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 790 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 6220 760 0 1 {name=l126 lab=VSS}
T {MBA, MBB: equal loads on the
latch nodes whatever the
stored state} 6000 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 300 0 0 {name=XQPA L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 270 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 6420 300 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 6400 400 0 0 {name=XQPB L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 400 0 1 {name=l129 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6400 520 0 0 {name=XQNA L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 550 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 6420 520 0 1 {name=l131 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6540 520 0 0 {name=XQNB L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6560 550 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 6560 520 0 1 {name=l133 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6400 640 0 0 {name=XQBPA L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 610 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 6420 640 0 1 {name=l135 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 6400 740 0 0 {name=XQBPB L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 740 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6400 860 0 0 {name=XQBNA L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 890 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 6420 860 0 1 {name=l138 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6540 860 0 0 {name=XQBNB L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6560 890 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 6560 860 0 1 {name=l140 lab=VSS}
T {XQ, XQB: NOR pair
holding Q and QB} 6440 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6800 700 0 0 {name=MIOP L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6820 670 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 6820 700 0 1 {name=l142 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6800 800 0 0 {name=MION L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6820 830 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 6820 800 0 1 {name=l144 lab=VSS}
C {opin.sym} 6900 750 0 0 {name=p15 lab=OUT}
C {lab_wire.sym} 620 -200 0 0 {name=l_pa sig_type=std_logic lab=PA}
C {lab_wire.sym} 980 -200 0 0 {name=l_pb sig_type=std_logic lab=PB}
