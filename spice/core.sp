* Mysplin analog core with its switch drivers

* Thermometer drivers, one inverter a unit, low output puts the unit on VREFP
.subckt thermdrive VDD VSS
+ U0 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15 U16 U17 U18 U19 U20 U21 U22 U23 U24 U25 U26 U27 U28 U29 U30 U31 
+ UB0 UB1 UB2 UB3 UB4 UB5 UB6 UB7 UB8 UB9 UB10 UB11 UB12 UB13 UB14 UB15 UB16 UB17 UB18 UB19 UB20 UB21 UB22 UB23 UB24 UB25 UB26 UB27 UB28 UB29 UB30 UB31 
xinv0 U0 VSS VSS VDD VDD UB0 sky130_fd_sc_hd__inv_1
xinv1 U1 VSS VSS VDD VDD UB1 sky130_fd_sc_hd__inv_1
xinv2 U2 VSS VSS VDD VDD UB2 sky130_fd_sc_hd__inv_1
xinv3 U3 VSS VSS VDD VDD UB3 sky130_fd_sc_hd__inv_1
xinv4 U4 VSS VSS VDD VDD UB4 sky130_fd_sc_hd__inv_1
xinv5 U5 VSS VSS VDD VDD UB5 sky130_fd_sc_hd__inv_1
xinv6 U6 VSS VSS VDD VDD UB6 sky130_fd_sc_hd__inv_1
xinv7 U7 VSS VSS VDD VDD UB7 sky130_fd_sc_hd__inv_1
xinv8 U8 VSS VSS VDD VDD UB8 sky130_fd_sc_hd__inv_1
xinv9 U9 VSS VSS VDD VDD UB9 sky130_fd_sc_hd__inv_1
xinv10 U10 VSS VSS VDD VDD UB10 sky130_fd_sc_hd__inv_1
xinv11 U11 VSS VSS VDD VDD UB11 sky130_fd_sc_hd__inv_1
xinv12 U12 VSS VSS VDD VDD UB12 sky130_fd_sc_hd__inv_1
xinv13 U13 VSS VSS VDD VDD UB13 sky130_fd_sc_hd__inv_1
xinv14 U14 VSS VSS VDD VDD UB14 sky130_fd_sc_hd__inv_1
xinv15 U15 VSS VSS VDD VDD UB15 sky130_fd_sc_hd__inv_1
xinv16 U16 VSS VSS VDD VDD UB16 sky130_fd_sc_hd__inv_1
xinv17 U17 VSS VSS VDD VDD UB17 sky130_fd_sc_hd__inv_1
xinv18 U18 VSS VSS VDD VDD UB18 sky130_fd_sc_hd__inv_1
xinv19 U19 VSS VSS VDD VDD UB19 sky130_fd_sc_hd__inv_1
xinv20 U20 VSS VSS VDD VDD UB20 sky130_fd_sc_hd__inv_1
xinv21 U21 VSS VSS VDD VDD UB21 sky130_fd_sc_hd__inv_1
xinv22 U22 VSS VSS VDD VDD UB22 sky130_fd_sc_hd__inv_1
xinv23 U23 VSS VSS VDD VDD UB23 sky130_fd_sc_hd__inv_1
xinv24 U24 VSS VSS VDD VDD UB24 sky130_fd_sc_hd__inv_1
xinv25 U25 VSS VSS VDD VDD UB25 sky130_fd_sc_hd__inv_1
xinv26 U26 VSS VSS VDD VDD UB26 sky130_fd_sc_hd__inv_1
xinv27 U27 VSS VSS VDD VDD UB27 sky130_fd_sc_hd__inv_1
xinv28 U28 VSS VSS VDD VDD UB28 sky130_fd_sc_hd__inv_1
xinv29 U29 VSS VSS VDD VDD UB29 sky130_fd_sc_hd__inv_1
xinv30 U30 VSS VSS VDD VDD UB30 sky130_fd_sc_hd__inv_1
xinv31 U31 VSS VSS VDD VDD UB31 sky130_fd_sc_hd__inv_1
.ends thermdrive

* Switch pair with its complement
.subckt drivepair IN VDD VSS OUT OUTB
xbuf IN VSS VSS VDD VDD OUT sky130_fd_sc_hd__buf_2
xinv IN VSS VSS VDD VDD OUTB sky130_fd_sc_hd__inv_2
.ends drivepair

* Gated pair: closes only while the bus phase is on
.subckt gatedpair IN BUS VDD VSS OUT OUTB
xand IN BUS VSS VSS VDD VDD OUT sky130_fd_sc_hd__and2_1
xinv OUT VSS VSS VDD VDD OUTB sky130_fd_sc_hd__inv_1
.ends gatedpair

.subckt core VDD VSS VINP VINN VREFP VREFN VCM CLK TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP
+ TOPRSTC THRSTC TRKC BUSC ENDLC ENDHC FH4 FH3 FH2 FH1 FH0 FL4 FL3 FL2 FL1 FL0
+ UL0 UL1 UL2 UL3 UL4 UL5 UL6 UL7 UL8 UL9 UL10 UL11 UL12 UL13 UL14 UL15 UL16 UL17 UL18 UL19 UL20 UL21 UL22 UL23 UL24 UL25 UL26 UL27 UL28 UL29 UL30 UL31 UL32 UL33 UL34 UL35 UL36 UL37 UL38 UL39 UL40 UL41 UL42 UL43 UL44 UL45 UL46 UL47 UL48 UL49 UL50 UL51 UL52 UL53 UL54 UL55 UL56 UL57 UL58 UL59 UL60 UL61 UL62 UL63 
+ UH0 UH1 UH2 UH3 UH4 UH5 UH6 UH7 UH8 UH9 UH10 UH11 UH12 UH13 UH14 UH15 UH16 UH17 UH18 UH19 UH20 UH21 UH22 UH23 UH24 UH25 UH26 UH27 UH28 UH29 UH30 UH31 UH32 UH33 UH34 UH35 UH36 UH37 UH38 UH39 UH40 UH41 UH42 UH43 UH44 UH45 UH46 UH47 UH48 UH49 UH50 UH51 UH52 UH53 UH54 UH55 UH56 UH57 UH58 UH59 UH60 UH61 UH62 UH63 

* bias and input driver
xbias VDD VSS IOTA IRBH IRBL ICMP bias
xdrv VDD VSS VINP VINN VOP VON VCM IOTA driver

* thermometer DACs and reference buffers, each DAC guarded by its own buffer output
xthl VDD VSS VREFP VREFN VCM TOPL VREFL THRST THRSTB
+ UBL0 UBL1 UBL2 UBL3 UBL4 UBL5 UBL6 UBL7 UBL8 UBL9 UBL10 UBL11 UBL12 UBL13 UBL14 UBL15 UBL16 UBL17 UBL18 UBL19 UBL20 UBL21 UBL22 UBL23 UBL24 UBL25 UBL26 UBL27 UBL28 UBL29 UBL30 UBL31 UBL32 UBL33 UBL34 UBL35 UBL36 UBL37 UBL38 UBL39 UBL40 UBL41 UBL42 UBL43 UBL44 UBL45 UBL46 UBL47 UBL48 UBL49 UBL50 UBL51 UBL52 UBL53 UBL54 UBL55 UBL56 UBL57 UBL58 UBL59 UBL60 UBL61 UBL62 UBL63  thermdac
xthh VDD VSS VREFP VREFN VCM TOPH VREFH THRST THRSTB
+ UBH0 UBH1 UBH2 UBH3 UBH4 UBH5 UBH6 UBH7 UBH8 UBH9 UBH10 UBH11 UBH12 UBH13 UBH14 UBH15 UBH16 UBH17 UBH18 UBH19 UBH20 UBH21 UBH22 UBH23 UBH24 UBH25 UBH26 UBH27 UBH28 UBH29 UBH30 UBH31 UBH32 UBH33 UBH34 UBH35 UBH36 UBH37 UBH38 UBH39 UBH40 UBH41 UBH42 UBH43 UBH44 UBH45 UBH46 UBH47 UBH48 UBH49 UBH50 UBH51 UBH52 UBH53 UBH54 UBH55 UBH56 UBH57 UBH58 UBH59 UBH60 UBH61 UBH62 UBH63  thermdac
xrbl VDD VSS TOPL VREFL IRBL refbuf
xrbh VDD VSS TOPH VREFH IRBH refbuf

* fine arrays, crossed from the inverting driver
xfine VDD VSS VON VOP VCM VREFL VREFH VREFP VREFN TOPP TOPN RST RSTB TRK TRKB BUS BUSB
+ ENDL ENDLB ENDH ENDHB HI4 HI4B LO4 LO4B HI3 HI3B LO3 LO3B HI2 HI2B LO2 LO2B
+ HI1 HI1B LO1 LO1B HI0 HI0B LO0 LO0B BUS BUSB finedac

* comparator, high when x is above the trial level
xcmp VDD VSS TOPN TOPP CLKC CMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 ICMP VREFP VREFN comparator
xclk CLK VSS VSS VDD VDD CLKC sky130_fd_sc_hd__clkbuf_2

* estimated wire loads
cwbusl VREFL VSS 50f
cwbush VREFH VSS 50f
cwtopp TOPP VSS 20f
cwtopn TOPN VSS 20f
cwdrvp VOP VSS 30f
cwdrvn VON VSS 30f

* thermometer switch drivers
xdrl0 VDD VSS
+ UL0 UL1 UL2 UL3 UL4 UL5 UL6 UL7 UL8 UL9 UL10 UL11 UL12 UL13 UL14 UL15 UL16 UL17 UL18 UL19 UL20 UL21 UL22 UL23 UL24 UL25 UL26 UL27 UL28 UL29 UL30 UL31 
+ UBL0 UBL1 UBL2 UBL3 UBL4 UBL5 UBL6 UBL7 UBL8 UBL9 UBL10 UBL11 UBL12 UBL13 UBL14 UBL15 UBL16 UBL17 UBL18 UBL19 UBL20 UBL21 UBL22 UBL23 UBL24 UBL25 UBL26 UBL27 UBL28 UBL29 UBL30 UBL31  thermdrive
xdrl1 VDD VSS
+ UL32 UL33 UL34 UL35 UL36 UL37 UL38 UL39 UL40 UL41 UL42 UL43 UL44 UL45 UL46 UL47 UL48 UL49 UL50 UL51 UL52 UL53 UL54 UL55 UL56 UL57 UL58 UL59 UL60 UL61 UL62 UL63 
+ UBL32 UBL33 UBL34 UBL35 UBL36 UBL37 UBL38 UBL39 UBL40 UBL41 UBL42 UBL43 UBL44 UBL45 UBL46 UBL47 UBL48 UBL49 UBL50 UBL51 UBL52 UBL53 UBL54 UBL55 UBL56 UBL57 UBL58 UBL59 UBL60 UBL61 UBL62 UBL63  thermdrive
xdrh0 VDD VSS
+ UH0 UH1 UH2 UH3 UH4 UH5 UH6 UH7 UH8 UH9 UH10 UH11 UH12 UH13 UH14 UH15 UH16 UH17 UH18 UH19 UH20 UH21 UH22 UH23 UH24 UH25 UH26 UH27 UH28 UH29 UH30 UH31 
+ UBH0 UBH1 UBH2 UBH3 UBH4 UBH5 UBH6 UBH7 UBH8 UBH9 UBH10 UBH11 UBH12 UBH13 UBH14 UBH15 UBH16 UBH17 UBH18 UBH19 UBH20 UBH21 UBH22 UBH23 UBH24 UBH25 UBH26 UBH27 UBH28 UBH29 UBH30 UBH31  thermdrive
xdrh1 VDD VSS
+ UH32 UH33 UH34 UH35 UH36 UH37 UH38 UH39 UH40 UH41 UH42 UH43 UH44 UH45 UH46 UH47 UH48 UH49 UH50 UH51 UH52 UH53 UH54 UH55 UH56 UH57 UH58 UH59 UH60 UH61 UH62 UH63 
+ UBH32 UBH33 UBH34 UBH35 UBH36 UBH37 UBH38 UBH39 UBH40 UBH41 UBH42 UBH43 UBH44 UBH45 UBH46 UBH47 UBH48 UBH49 UBH50 UBH51 UBH52 UBH53 UBH54 UBH55 UBH56 UBH57 UBH58 UBH59 UBH60 UBH61 UBH62 UBH63  thermdrive
xthrst THRSTC VDD VSS THRST THRSTB drivepair

* array top reset and segment-end rails
xtoprst TOPRSTC VDD VSS RST RSTB drivepair
xendl ENDLC VDD VSS ENDL ENDLB drivepair
xendh ENDHC VDD VSS ENDH ENDHB drivepair

* Break before make between the input and bus switches: each phase waits for
* the other's complement, delayed by about 1 ns, before it closes.
xtrkand TRKC BUSOFF VSS VSS VDD VDD TRK sky130_fd_sc_hd__and2_2
xtrkinv TRK VSS VSS VDD VDD TRKB sky130_fd_sc_hd__inv_2
xtrkdly TRKB VSS VSS VDD VDD TRKOFF sky130_fd_sc_hd__dlygate4sd3_1
xbusand BUSC TRKOFF VSS VSS VDD VDD BUS sky130_fd_sc_hd__and2_2
xbusinv BUS VSS VSS VDD VDD BUSB sky130_fd_sc_hd__inv_2
xbusdly BUSB VSS VSS VDD VDD BUSOFF sky130_fd_sc_hd__dlygate4sd3_1

* fine bit switches
xhi4 FH4 BUS VDD VSS HI4 HI4B gatedpair
xlo4 FL4 BUS VDD VSS LO4 LO4B gatedpair
xhi3 FH3 BUS VDD VSS HI3 HI3B gatedpair
xlo3 FL3 BUS VDD VSS LO3 LO3B gatedpair
xhi2 FH2 BUS VDD VSS HI2 HI2B gatedpair
xlo2 FL2 BUS VDD VSS LO2 LO2B gatedpair
xhi1 FH1 BUS VDD VSS HI1 HI1B gatedpair
xlo1 FL1 BUS VDD VSS LO1 LO1B gatedpair
xhi0 FH0 BUS VDD VSS HI0 HI0B gatedpair
xlo0 FL0 BUS VDD VSS LO0 LO0B gatedpair
.ends core
