v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Thermometer DAC, 64 units} 0 -460 0 0 0.6 0.6 {}
T {TOP resets to VCM while RST is high. Then each unit puts its bottom plate on VREFP while its UB is low, and on VREFN otherwise.} 0 -400 0 0 0.3 0.3 {}
C {iopin.sym} 0 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -310 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -280 0 0 {name=p3 lab=VREFP}
C {ipin.sym} 0 -250 0 0 {name=p4 lab=VREFN}
C {ipin.sym} 0 -220 0 0 {name=p9 lab=GUARD}
T {GUARD: both plates of the layout's 36 dummies
and its metal4 guard, tied to the buffer output.
netgen drops shorted dummies, so none is drawn here.} -500 -340 0 0 0.2 0.2 {}
N 40 -110 80 -110 {lab=RST}
N 220 -110 260 -110 {lab=RSTB}
N 60 -170 120 -170 {lab=VCM}
N 120 -170 180 -170 {lab=VCM}
N 120 -140 120 -170 {lab=VCM}
N 180 -170 180 -140 {lab=VCM}
N 120 -80 180 -80 {lab=TOP}
N 180 -80 520 -80 {lab=TOP}
N 520 -80 640 -80 {lab=TOP}
N 520 -80 520 0 {lab=TOP}
N 420 30 420 60 {lab=B[0:63] bus=true}
N 420 60 420 90 {lab=B[0:63] bus=true}
N 420 60 470 60 {lab=B[0:63] bus=true}
N 470 60 520 60 {lab=B[0:63] bus=true}
N 300 60 360 60 {bus=true}
N 380 0 360 0 {bus=true}
N 360 0 360 60 {bus=true}
N 360 60 360 120 {bus=true}
N 360 120 380 120 {bus=true}
T {top reset} 60 -220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -110 2 1 {name=MNR L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {ipin.sym} 40 -110 0 0 {name=p5 lab=RST}
C {lab_pin.sym} 120 -110 0 1 {name=l1 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -110 0 1 {name=MPR L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {ipin.sym} 260 -110 2 0 {name=p6 lab=RSTB}
C {lab_pin.sym} 180 -110 0 0 {name=l2 lab=VDD}
C {ipin.sym} 60 -170 0 0 {name=p7 lab=VCM}
T {MNR: low Vt, so it passes
VCM at 1.62 V
MPR: wide enough to settle the
larger array in one clock} -40 -60 0 0 0.2 0.2 {}
C {opin.sym} 640 -80 0 0 {name=p8 lab=TOP}
T {units} 400 -220 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 30 0 0 {name=C[0:63] model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {about 300 fF each,
sized to the buffer input} 560 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP[0:63] L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=VREFP}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MN[0:63] L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l5 lab=VREFN}
C {lab_pin.sym} 420 120 0 1 {name=l6 lab=VSS}
T {unit switches,
minimum size} 440 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 60 0 1 {name=l7 lab=B[0:63]}
C {lab_pin.sym} 300 60 0 0 {name=l8 lab=UB0,UB1,UB2,UB3,UB4,UB5,UB6,UB7,UB8,UB9,UB10,UB11,UB12,UB13,UB14,UB15,UB16,UB17,UB18,UB19,UB20,UB21,UB22,UB23,UB24,UB25,UB26,UB27,UB28,UB29,UB30,UB31,UB32,UB33,UB34,UB35,UB36,UB37,UB38,UB39,UB40,UB41,UB42,UB43,UB44,UB45,UB46,UB47,UB48,UB49,UB50,UB51,UB52,UB53,UB54,UB55,UB56,UB57,UB58,UB59,UB60,UB61,UB62,UB63}
T {unit controls} -700 -220 0 0 0.4 0.4 {}
C {ipin.sym} -700 -160 0 0 {name=p10 lab=UB0}
C {ipin.sym} -620 -160 0 0 {name=p11 lab=UB1}
C {ipin.sym} -540 -160 0 0 {name=p12 lab=UB2}
C {ipin.sym} -460 -160 0 0 {name=p13 lab=UB3}
C {ipin.sym} -380 -160 0 0 {name=p14 lab=UB4}
C {ipin.sym} -300 -160 0 0 {name=p15 lab=UB5}
C {ipin.sym} -220 -160 0 0 {name=p16 lab=UB6}
C {ipin.sym} -140 -160 0 0 {name=p17 lab=UB7}
C {ipin.sym} -700 -130 0 0 {name=p18 lab=UB8}
C {ipin.sym} -620 -130 0 0 {name=p19 lab=UB9}
C {ipin.sym} -540 -130 0 0 {name=p20 lab=UB10}
C {ipin.sym} -460 -130 0 0 {name=p21 lab=UB11}
C {ipin.sym} -380 -130 0 0 {name=p22 lab=UB12}
C {ipin.sym} -300 -130 0 0 {name=p23 lab=UB13}
C {ipin.sym} -220 -130 0 0 {name=p24 lab=UB14}
C {ipin.sym} -140 -130 0 0 {name=p25 lab=UB15}
C {ipin.sym} -700 -100 0 0 {name=p26 lab=UB16}
C {ipin.sym} -620 -100 0 0 {name=p27 lab=UB17}
C {ipin.sym} -540 -100 0 0 {name=p28 lab=UB18}
C {ipin.sym} -460 -100 0 0 {name=p29 lab=UB19}
C {ipin.sym} -380 -100 0 0 {name=p30 lab=UB20}
C {ipin.sym} -300 -100 0 0 {name=p31 lab=UB21}
C {ipin.sym} -220 -100 0 0 {name=p32 lab=UB22}
C {ipin.sym} -140 -100 0 0 {name=p33 lab=UB23}
C {ipin.sym} -700 -70 0 0 {name=p34 lab=UB24}
C {ipin.sym} -620 -70 0 0 {name=p35 lab=UB25}
C {ipin.sym} -540 -70 0 0 {name=p36 lab=UB26}
C {ipin.sym} -460 -70 0 0 {name=p37 lab=UB27}
C {ipin.sym} -380 -70 0 0 {name=p38 lab=UB28}
C {ipin.sym} -300 -70 0 0 {name=p39 lab=UB29}
C {ipin.sym} -220 -70 0 0 {name=p40 lab=UB30}
C {ipin.sym} -140 -70 0 0 {name=p41 lab=UB31}
C {ipin.sym} -700 -40 0 0 {name=p42 lab=UB32}
C {ipin.sym} -620 -40 0 0 {name=p43 lab=UB33}
C {ipin.sym} -540 -40 0 0 {name=p44 lab=UB34}
C {ipin.sym} -460 -40 0 0 {name=p45 lab=UB35}
C {ipin.sym} -380 -40 0 0 {name=p46 lab=UB36}
C {ipin.sym} -300 -40 0 0 {name=p47 lab=UB37}
C {ipin.sym} -220 -40 0 0 {name=p48 lab=UB38}
C {ipin.sym} -140 -40 0 0 {name=p49 lab=UB39}
C {ipin.sym} -700 -10 0 0 {name=p50 lab=UB40}
C {ipin.sym} -620 -10 0 0 {name=p51 lab=UB41}
C {ipin.sym} -540 -10 0 0 {name=p52 lab=UB42}
C {ipin.sym} -460 -10 0 0 {name=p53 lab=UB43}
C {ipin.sym} -380 -10 0 0 {name=p54 lab=UB44}
C {ipin.sym} -300 -10 0 0 {name=p55 lab=UB45}
C {ipin.sym} -220 -10 0 0 {name=p56 lab=UB46}
C {ipin.sym} -140 -10 0 0 {name=p57 lab=UB47}
C {ipin.sym} -700 20 0 0 {name=p58 lab=UB48}
C {ipin.sym} -620 20 0 0 {name=p59 lab=UB49}
C {ipin.sym} -540 20 0 0 {name=p60 lab=UB50}
C {ipin.sym} -460 20 0 0 {name=p61 lab=UB51}
C {ipin.sym} -380 20 0 0 {name=p62 lab=UB52}
C {ipin.sym} -300 20 0 0 {name=p63 lab=UB53}
C {ipin.sym} -220 20 0 0 {name=p64 lab=UB54}
C {ipin.sym} -140 20 0 0 {name=p65 lab=UB55}
C {ipin.sym} -700 50 0 0 {name=p66 lab=UB56}
C {ipin.sym} -620 50 0 0 {name=p67 lab=UB57}
C {ipin.sym} -540 50 0 0 {name=p68 lab=UB58}
C {ipin.sym} -460 50 0 0 {name=p69 lab=UB59}
C {ipin.sym} -380 50 0 0 {name=p70 lab=UB60}
C {ipin.sym} -300 50 0 0 {name=p71 lab=UB61}
C {ipin.sym} -220 50 0 0 {name=p72 lab=UB62}
C {ipin.sym} -140 50 0 0 {name=p73 lab=UB63}
