* Mysplin converter macro

* Bridges hold a 100 ps input delay and 200 ps output edges; the controller's
* own flip-flops switch with no delay of their own.
.model mysplin_tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model mysplin_toanalog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
.model mysplin_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mysplin_cosim.vvp"]

.subckt mysplin VDD VSS VINP VINN VREFP VREFN VCM CLK RST_N
+ BP1_5 BP1_4 BP1_3 BP1_2 BP1_1 BP1_0  BP2_5 BP2_4 BP2_3 BP2_2 BP2_1 BP2_0  BP3_5 BP3_4 BP3_3 BP3_2 BP3_1 BP3_0 
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID MAP_ERR

* controller, in the order of its ports
abits [CLK RST_N CMP
+ BP1_5 BP1_4 BP1_3 BP1_2 BP1_1 BP1_0  BP2_5 BP2_4 BP2_3 BP2_2 BP2_1 BP2_0  BP3_5 BP3_4 BP3_3 BP3_2 BP3_1 BP3_0 ]
+ [DCLK DRSTN DCMP DBP1_5 DBP1_4 DBP1_3 DBP1_2 DBP1_1 DBP1_0  DBP2_5 DBP2_4 DBP2_3 DBP2_2 DBP2_1 DBP2_0  DBP3_5 DBP3_4 DBP3_3 DBP3_2 DBP3_1 DBP3_0 ] mysplin_tobits
alogic [DCLK DRSTN DCMP DBP1_5 DBP1_4 DBP1_3 DBP1_2 DBP1_1 DBP1_0  DBP2_5 DBP2_4 DBP2_3 DBP2_2 DBP2_1 DBP2_0  DBP3_5 DBP3_4 DBP3_3 DBP3_2 DBP3_1 DBP3_0 ]
+ [DC0 DC1 DC2 DC3 DC4 DC5 DC6 DC7 DC8 DC9 DC10 DC11 DC12 DC13 DC14 DC15 DC16 DC17 DC18 DC19 DC20 DC21 DC22 DC23 DC24 DC25 DC26 DC27 DC28 DC29 DC30 DC31 
+ DUL0 DUL1 DUL2 DUL3 DUL4 DUL5 DUL6 DUL7 DUL8 DUL9 DUL10 DUL11 DUL12 DUL13 DUL14 DUL15 DUL16 DUL17 DUL18 DUL19 DUL20 DUL21 DUL22 DUL23 DUL24 DUL25 DUL26 DUL27 DUL28 DUL29 DUL30 DUL31 
+ DUL32 DUL33 DUL34 DUL35 DUL36 DUL37 DUL38 DUL39 DUL40 DUL41 DUL42 DUL43 DUL44 DUL45 DUL46 DUL47 DUL48 DUL49 DUL50 DUL51 DUL52 DUL53 DUL54 DUL55 DUL56 DUL57 DUL58 DUL59 DUL60 DUL61 DUL62 DUL63 
+ DUH0 DUH1 DUH2 DUH3 DUH4 DUH5 DUH6 DUH7 DUH8 DUH9 DUH10 DUH11 DUH12 DUH13 DUH14 DUH15 DUH16 DUH17 DUH18 DUH19 DUH20 DUH21 DUH22 DUH23 DUH24 DUH25 DUH26 DUH27 DUH28 DUH29 DUH30 DUH31 
+ DUH32 DUH33 DUH34 DUH35 DUH36 DUH37 DUH38 DUH39 DUH40 DUH41 DUH42 DUH43 DUH44 DUH45 DUH46 DUH47 DUH48 DUH49 DUH50 DUH51 DUH52 DUH53 DUH54 DUH55 DUH56 DUH57 DUH58 DUH59 DUH60 DUH61 DUH62 DUH63 ] mysplin_logic

* switch controls and results
adrive [DC0 DC1 DC2 DC3 DC4 DC5 DC6 DC7 DC8 DC9 DC10 DC11 DC12 DC13 DC14
+ DC15 DC16 DC17 DC18 DC19 DC20 DC21 DC22 DC23 DC24]
+ [RC6 RC5 RC4 RC3 RC2 RC1 RC0 RVALID RMAPERR TOPRSTC THRSTC TRKC BUSC ENDLC ENDHC
+ FH4 FH3 FH2 FH1 FH0 FL4 FL3 FL2 FL1 FL0] mysplin_toanalog
aunitsl [DUL0 DUL1 DUL2 DUL3 DUL4 DUL5 DUL6 DUL7 DUL8 DUL9 DUL10 DUL11 DUL12 DUL13 DUL14 DUL15 DUL16 DUL17 DUL18 DUL19 DUL20 DUL21 DUL22 DUL23 DUL24 DUL25 DUL26 DUL27 DUL28 DUL29 DUL30 DUL31 DUL32 DUL33 DUL34 DUL35 DUL36 DUL37 DUL38 DUL39 DUL40 DUL41 DUL42 DUL43 DUL44 DUL45 DUL46 DUL47 DUL48 DUL49 DUL50 DUL51 DUL52 DUL53 DUL54 DUL55 DUL56 DUL57 DUL58 DUL59 DUL60 DUL61 DUL62 DUL63 ]
+ [UL0 UL1 UL2 UL3 UL4 UL5 UL6 UL7 UL8 UL9 UL10 UL11 UL12 UL13 UL14 UL15 UL16 UL17 UL18 UL19 UL20 UL21 UL22 UL23 UL24 UL25 UL26 UL27 UL28 UL29 UL30 UL31 UL32 UL33 UL34 UL35 UL36 UL37 UL38 UL39 UL40 UL41 UL42 UL43 UL44 UL45 UL46 UL47 UL48 UL49 UL50 UL51 UL52 UL53 UL54 UL55 UL56 UL57 UL58 UL59 UL60 UL61 UL62 UL63 ] mysplin_toanalog
aunitsh [DUH0 DUH1 DUH2 DUH3 DUH4 DUH5 DUH6 DUH7 DUH8 DUH9 DUH10 DUH11 DUH12 DUH13 DUH14 DUH15 DUH16 DUH17 DUH18 DUH19 DUH20 DUH21 DUH22 DUH23 DUH24 DUH25 DUH26 DUH27 DUH28 DUH29 DUH30 DUH31 DUH32 DUH33 DUH34 DUH35 DUH36 DUH37 DUH38 DUH39 DUH40 DUH41 DUH42 DUH43 DUH44 DUH45 DUH46 DUH47 DUH48 DUH49 DUH50 DUH51 DUH52 DUH53 DUH54 DUH55 DUH56 DUH57 DUH58 DUH59 DUH60 DUH61 DUH62 DUH63 ]
+ [UH0 UH1 UH2 UH3 UH4 UH5 UH6 UH7 UH8 UH9 UH10 UH11 UH12 UH13 UH14 UH15 UH16 UH17 UH18 UH19 UH20 UH21 UH22 UH23 UH24 UH25 UH26 UH27 UH28 UH29 UH30 UH31 UH32 UH33 UH34 UH35 UH36 UH37 UH38 UH39 UH40 UH41 UH42 UH43 UH44 UH45 UH46 UH47 UH48 UH49 UH50 UH51 UH52 UH53 UH54 UH55 UH56 UH57 UH58 UH59 UH60 UH61 UH62 UH63 ] mysplin_toanalog

* analog core
xcore VDD VSS VINP VINN VREFP VREFN VCM CLK TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP
+ TOPRSTC THRSTC TRKC BUSC ENDLC ENDHC FH4 FH3 FH2 FH1 FH0 FL4 FL3 FL2 FL1 FL0
+ UL0 UL1 UL2 UL3 UL4 UL5 UL6 UL7 UL8 UL9 UL10 UL11 UL12 UL13 UL14 UL15 UL16 UL17 UL18 UL19 UL20 UL21 UL22 UL23 UL24 UL25 UL26 UL27 UL28 UL29 UL30 UL31 UL32 UL33 UL34 UL35 UL36 UL37 UL38 UL39 UL40 UL41 UL42 UL43 UL44 UL45 UL46 UL47 UL48 UL49 UL50 UL51 UL52 UL53 UL54 UL55 UL56 UL57 UL58 UL59 UL60 UL61 UL62 UL63 
+ UH0 UH1 UH2 UH3 UH4 UH5 UH6 UH7 UH8 UH9 UH10 UH11 UH12 UH13 UH14 UH15 UH16 UH17 UH18 UH19 UH20 UH21 UH22 UH23 UH24 UH25 UH26 UH27 UH28 UH29 UH30 UH31 UH32 UH33 UH34 UH35 UH36 UH37 UH38 UH39 UH40 UH41 UH42 UH43 UH44 UH45 UH46 UH47 UH48 UH49 UH50 UH51 UH52 UH53 UH54 UH55 UH56 UH57 UH58 UH59 UH60 UH61 UH62 UH63  core

* output buffers
xcode6 RC6 VSS VSS VDD VDD CODE6 sky130_fd_sc_hd__buf_1
xcode5 RC5 VSS VSS VDD VDD CODE5 sky130_fd_sc_hd__buf_1
xcode4 RC4 VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_1
xcode3 RC3 VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_1
xcode2 RC2 VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_1
xcode1 RC1 VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_1
xcode0 RC0 VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_1
xvalid RVALID VSS VSS VDD VDD VALID sky130_fd_sc_hd__buf_1
xmaperr RMAPERR VSS VSS VDD VDD MAP_ERR sky130_fd_sc_hd__buf_1
.ends mysplin
