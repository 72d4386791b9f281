v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gain network, Rin = Rf = 100 kOhm} 0 -260 0 0 0.6 0.6 {}
T {Each side sets a gain of -1 around the ota. Rin and Rf are the same segment, so the gain is a matched ratio.} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} 0 -140 0 0 {name=p1 lab=VSS}
N 40 -60 100 -60 {lab=IN1}
N 100 -60 100 -30 {lab=IN1}
N 100 30 100 50 {}
N 100 110 100 130 {}
N 100 190 100 210 {}
N 100 270 100 320 {lab=SUM1}
N 100 320 200 320 {lab=SUM1}
N 200 320 300 320 {lab=SUM1}
N 200 320 200 360 {lab=SUM1}
N 300 320 300 270 {lab=SUM1}
N 300 210 300 190 {}
N 300 130 300 110 {}
N 300 50 300 30 {}
N 300 -30 300 -60 {lab=OUT1}
N 300 -60 360 -60 {lab=OUT1}
N 540 -60 600 -60 {lab=IN2}
N 600 -60 600 -30 {lab=IN2}
N 600 30 600 50 {}
N 600 110 600 130 {}
N 600 190 600 210 {}
N 600 270 600 320 {lab=SUM2}
N 600 320 700 320 {lab=SUM2}
N 700 320 800 320 {lab=SUM2}
N 700 320 700 360 {lab=SUM2}
N 800 320 800 270 {lab=SUM2}
N 800 210 800 190 {}
N 800 130 800 110 {}
N 800 50 800 30 {}
N 800 -30 800 -60 {lab=OUT2}
N 800 -60 860 -60 {lab=OUT2}
T {side 1} 120 -110 0 0 0.4 0.4 {}
C {ipin.sym} 40 -60 0 0 {name=p2 lab=IN1}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=RIN11 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 80 0 0 {name=RIN12 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 80 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 160 0 0 {name=RIN13 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 160 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 240 0 0 {name=RIN14 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 240 0 0 {name=l4 lab=VSS}
T {Rin, four 25 kOhm
segments, 1.41 um
wide to match Rf} -40 100 0 1 0.2 0.2 {}
C {iopin.sym} 200 360 1 0 {name=p3 lab=SUM1}
C {sky130_fd_pr/res_high_po.sym} 300 240 2 0 {name=RF11 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 240 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 160 2 0 {name=RF12 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 160 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 80 2 0 {name=RF13 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 80 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 0 2 0 {name=RF14 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {Rf, the same
four segments} 360 100 0 0 0.2 0.2 {}
C {iopin.sym} 360 -60 0 0 {name=p4 lab=OUT1}
T {side 2} 620 -110 0 0 0.4 0.4 {}
C {ipin.sym} 540 -60 0 0 {name=p5 lab=IN2}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RIN21 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 80 0 0 {name=RIN22 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 80 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 160 0 0 {name=RIN23 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 160 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 240 0 0 {name=RIN24 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 240 0 0 {name=l12 lab=VSS}
C {iopin.sym} 700 360 1 0 {name=p6 lab=SUM2}
C {sky130_fd_pr/res_high_po.sym} 800 240 2 0 {name=RF21 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 820 240 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 160 2 0 {name=RF22 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 820 160 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 80 2 0 {name=RF23 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 820 80 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 0 2 0 {name=RF24 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=VSS}
C {iopin.sym} 860 -60 0 0 {name=p7 lab=OUT2}
