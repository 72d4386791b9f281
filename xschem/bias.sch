v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias} 0 -460 0 0 0.6 0.6 {}
T {R1 sets 1 uA in the core. Each sink mirrors it to 2 uA for one block.} 0 -400 0 0 0.3 0.3 {}
C {iopin.sym} 0 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -310 0 0 {name=p2 lab=VSS}
N 120 -170 120 -140 {lab=PG}
N 120 -140 120 -30 {lab=PG}
N 80 -200 60 -200 {lab=PG}
N 60 -200 60 -140 {lab=PG}
N 60 -140 120 -140 {lab=PG}
N 120 -140 240 -140 {lab=PG}
N 240 -140 240 -200 {lab=PG}
N 240 -200 280 -200 {lab=PG}
N 240 -200 240 -280 {lab=PG}
N 240 -280 660 -280 {lab=PG}
N 660 -280 660 -130 {lab=PG}
N 320 -170 320 -60 {lab=NG}
N 320 -60 320 -30 {lab=NG}
N 280 0 260 0 {lab=NG}
N 260 0 260 -60 {lab=NG}
N 260 -60 320 -60 {lab=NG}
N 80 0 40 0 {lab=NG}
N 40 0 40 -90 {lab=NG}
N 40 -90 260 -90 {lab=NG}
N 260 -90 260 -60 {lab=NG}
N 320 -60 420 -60 {lab=NG}
N 420 -60 420 0 {lab=NG}
N 420 0 480 0 {lab=NG}
N 420 0 420 60 {lab=NG}
N 420 60 700 60 {lab=NG}
N 700 60 780 60 {lab=NG}
N 780 60 880 60 {lab=NG}
N 880 60 980 60 {lab=NG}
N 980 60 1080 60 {lab=NG}
N 780 0 780 60 {lab=NG}
N 880 0 880 60 {lab=NG}
N 980 0 980 60 {lab=NG}
N 1080 0 1080 60 {lab=NG}
N 120 30 120 70 {lab=NR}
N 520 -170 520 -100 {lab=SU}
N 520 -100 520 -30 {lab=SU}
N 520 -100 620 -100 {lab=SU}
N 820 -30 820 -80 {lab=IOTA}
N 920 -30 920 -80 {lab=IRBH}
N 1020 -30 1020 -80 {lab=IRBL}
N 1120 -30 1120 -80 {lab=ICMP}
T {core} 140 -330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -200 0 0 {name=M3 L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 120 -200 0 1 {name=l2 lab=VDD}
T {low Vt, so the diode
fits 1.62 V when cold} -120 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=M4 L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 320 -200 0 1 {name=l4 lab=VDD}
T {mirror, 1 uA at tt} 340 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M2 L=8 W=4 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 0 0 1 {name=l5 lab=VSS}
T {K = 4,
in four fingers} -120 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=8 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=VSS}
T {diode in strong inversion,
so gm follows 1/R1} 260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 120 100 0 0 {name=R1 W=0.35 L=127 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 130 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 100 100 0 0 {name=l9 lab=VSS}
T {127 kOhm,
1 uA at tt} -40 120 0 0 0.2 0.2 {}
T {start-up} 500 -330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MS1 L=20 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 520 -200 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 480 -200 0 0 {name=l12 lab=VSS}
T {weak pull-up of tens of nA.
W = 0.5, since 0.42 has
no valid ss bin} 540 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MS2 L=2 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l14 lab=VSS}
T {holds SU low
once running} 540 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -100 0 0 {name=MS3 L=1 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 660 -100 0 1 {name=l16 lab=VSS}
T {kick, off
once running} 680 -160 0 0 0.2 0.2 {}
T {output sinks, 2 uA each at tt} 780 -330 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MO1 L=8 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l18 lab=VSS}
C {opin.sym} 820 -80 3 0 {name=p3 lab=IOTA}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MO2 L=8 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l20 lab=VSS}
C {opin.sym} 920 -80 3 0 {name=p4 lab=IRBH}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MO3 L=8 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l22 lab=VSS}
C {opin.sym} 1020 -80 3 0 {name=p5 lab=IRBL}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MO4 L=8 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l24 lab=VSS}
C {opin.sym} 1120 -80 3 0 {name=p6 lab=ICMP}
C {lab_wire.sym} 120 70 0 0 {name=l_nr sig_type=std_logic lab=NR}
