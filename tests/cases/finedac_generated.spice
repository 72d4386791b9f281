* Finedac netlist as written by the former generated schematic, kept as the reference of the redrawn schematic
.subckt finedac VDD VSS SIGP SIGN VCM VREFL VREFH VREFP VREFN TOPP TOPN RST RSTB TRK TRKB NV NVB ENDL ENDLB ENDH ENDHB HI4 HI4B
+ LO4 LO4B HI3 HI3B LO3 LO3B HI2 HI2B LO2 LO2B HI1 HI1B LO1 LO1B HI0 HI0B LO0 LO0B LOT LOTB
*.PININFO VDD:B VSS:B SIGP:I SIGN:I VCM:I VREFL:I VREFH:I VREFP:I VREFN:I TOPP:O TOPN:O RST:I RSTB:I TRK:I TRKB:I NV:I NVB:I
*+ ENDL:I ENDLB:I ENDH:I ENDHB:I HI4:I HI4B:I LO4:I LO4B:I HI3:I HI3B:I LO3:I LO3B:I HI2:I HI2B:I LO2:I LO2B:I HI1:I HI1B:I LO1:I LO1B:I
*+ HI0:I HI0B:I LO0:I LO0B:I LOT:I LOTB:I
XMNRSTP TOPP RST VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPRSTP TOPP RSTB VCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNRSTN TOPN RST VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPRSTN TOPN RSTB VCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNLOBUF LORAIL ENDLB VREFL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPLOBUF LORAIL ENDL VREFL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNLOREF LORAIL ENDL VREFN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPLOREF LORAIL ENDLB VREFN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNHIBUF HIRAIL ENDHB VREFH VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPHIBUF HIRAIL ENDH VREFH VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNHIREF HIRAIL ENDH VREFP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPHIREF HIRAIL ENDHB VREFP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNHI4 BP4 HI4 HIRAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPHI4 BP4 HI4B HIRAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNLO4 BP4 LO4 LORAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPLO4 BP4 LO4B LORAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNSAMPP BP4 TRK SIGP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPSAMPP BP4 TRKB SIGP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCP4_0 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCP4_1 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCP4_2 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCP4_3 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCP4_4 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCP4_5 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCP4_6 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCP4_7 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCP4_8 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCP4_9 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCP4_10 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCP4_11 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCP4_12 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCP4_13 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCP4_14 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCP4_15 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMNHI3 BP3 HI3 HIRAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPHI3 BP3 HI3B HIRAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNLO3 BP3 LO3 LORAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPLO3 BP3 LO3B LORAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNCM3 BP3 TRK VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPCM3 BP3 TRKB VCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCP3_0 TOPP BP3 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCP3_1 TOPP BP3 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCP3_2 TOPP BP3 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCP3_3 TOPP BP3 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCP3_4 TOPP BP3 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCP3_5 TOPP BP3 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCP3_6 TOPP BP3 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCP3_7 TOPP BP3 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMNHI2 BP2 HI2 HIRAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPHI2 BP2 HI2B HIRAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNLO2 BP2 LO2 LORAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPLO2 BP2 LO2B LORAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNCM2 BP2 TRK VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPCM2 BP2 TRKB VCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCP2_0 TOPP BP2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCP2_1 TOPP BP2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCP2_2 TOPP BP2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCP2_3 TOPP BP2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMNHI1 BP1 HI1 HIRAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPHI1 BP1 HI1B HIRAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNLO1 BP1 LO1 LORAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPLO1 BP1 LO1B LORAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNCM1 BP1 TRK VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPCM1 BP1 TRKB VCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCP1_0 TOPP BP1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCP1_1 TOPP BP1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMNHI0 BP0 HI0 HIRAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPHI0 BP0 HI0B HIRAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNLO0 BP0 LO0 LORAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPLO0 BP0 LO0B LORAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNCM0 BP0 TRK VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPCM0 BP0 TRKB VCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCP0_0 TOPP BP0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMNLOT BPT LOT LORAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPLOT BPT LOTB LORAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNCMT BPT TRK VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPCMT BPT TRKB VCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCPT TOPP BPT sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XMNSAMPN BN4 TRK SIGN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPSAMPN BN4 TRKB SIGN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNCMN BN4 NV VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPCMN BN4 NVB VCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCN4_0 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCN4_1 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCN4_2 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCN4_3 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCN4_4 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCN4_5 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCN4_6 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCN4_7 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCN4_8 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCN4_9 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCN4_10 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCN4_11 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCN4_12 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCN4_13 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCN4_14 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCN4_15 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCNV_0 TOPN VCM sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCNV_1 TOPN VCM sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCNV_2 TOPN VCM sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCNV_3 TOPN VCM sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCNV_4 TOPN VCM sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCNV_5 TOPN VCM sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCNV_6 TOPN VCM sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCNV_7 TOPN VCM sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCNV_8 TOPN VCM sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCNV_9 TOPN VCM sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCNV_10 TOPN VCM sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCNV_11 TOPN VCM sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCNV_12 TOPN VCM sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCNV_13 TOPN VCM sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCNV_14 TOPN VCM sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCNV_15 TOPN VCM sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
.ends
