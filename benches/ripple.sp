Mysplin code shift under inverter-bank supply ripple

* Map 24/32/40 and trim code 8 hold code 80, the middle of an 8-unit segment.
* Code 8 is far from 32, so the trim pairs carry nearly their largest
* correction. It moves the trip points by about 23 mV at x at ss_cold, so the
* input is x = 126.5 mV where x = 103.1 mV would be mid-code at code 32.
* Conversion 1 is quiet and gives the reference code, so the offset of code 8
* itself cancels. The bank toggles at the sampling instant of conversions 2
* and 3 and 100, 50, 20, 7 and 2 ns before the fine strobes of conversion 2,
* then 80, 35, 12, 4 ns before and 3 ns after those of conversion 3, with the
* edge polarities swapped between the two.
.param trim=8 tclock=0.5u cycles=1e6 tclock2=3 tramp=1u rampstart=1 tdown=1 tup=2 tramp2=1u
.param map1=24 map2=32 map3=40 map1b=24 map2b=32 map3b=40 mapchange=1
.param x1=0.1265 x2=0.1265 x3=0.1265 x4=0.1265 x5=0.1265 x6=0.1265 x7=0.1265 x8=0.1265
.include $ROOT/spice/mysplin.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/driver.sp
.include $ROOT/benches/converter_fixture.sp

* Centre the rail per corner so that the rippled supply stays within 1.62 V to 1.98 V
.param vcenter={vdd < 1.7 ? vdd + 0.04 : (vdd > 1.9 ? vdd - 0.045 : vdd)}
vsupply vdd_src 0 {vcenter}
rsupply vdd_src vdd_pkg 1
lsupply vdd_pkg vdd 2n
cdecap vdd 0 200p

* inverter bank on the shared rail, 1 ns input edges
.subckt bank10 IN VDD VSS
x0 IN VSS VSS VDD VDD o0 sky130_fd_sc_hd__inv_4
x1 IN VSS VSS VDD VDD o1 sky130_fd_sc_hd__inv_4
x2 IN VSS VSS VDD VDD o2 sky130_fd_sc_hd__inv_4
x3 IN VSS VSS VDD VDD o3 sky130_fd_sc_hd__inv_4
x4 IN VSS VSS VDD VDD o4 sky130_fd_sc_hd__inv_4
x5 IN VSS VSS VDD VDD o5 sky130_fd_sc_hd__inv_4
x6 IN VSS VSS VDD VDD o6 sky130_fd_sc_hd__inv_4
x7 IN VSS VSS VDD VDD o7 sky130_fd_sc_hd__inv_4
x8 IN VSS VSS VDD VDD o8 sky130_fd_sc_hd__inv_4
x9 IN VSS VSS VDD VDD o9 sky130_fd_sc_hd__inv_4
cl0 o0 VSS 100f
cl1 o1 VSS 100f
cl2 o2 VSS 100f
cl3 o3 VSS 100f
cl4 o4 VSS 100f
cl5 o5 VSS 100f
cl6 o6 VSS 100f
cl7 o7 VSS 100f
cl8 o8 VSS 100f
cl9 o9 VSS 100f
.ends bank10
xbank0 bank_in vdd 0 bank10
xbank1 bank_in vdd 0 bank10
xbank2 bank_in vdd 0 bank10
xbank3 bank_in vdd 0 bank10
xbank4 bank_in vdd 0 bank10
xbank5 bank_in vdd 0 bank10
vbank bank_in 0 pwl(0 0 22.5000u {0*vdd} 22.5010u {1*vdd} 27.9000u {1*vdd} 27.9010u {0*vdd} 28.9500u {0*vdd}
+ 28.9510u {1*vdd} 29.9800u {1*vdd} 29.9810u {0*vdd} 30.9930u {0*vdd} 30.9940u {1*vdd} 31.9980u {1*vdd}
+ 31.9990u {0*vdd} 33.7000u {0*vdd} 33.7010u {1*vdd} 38.4900u {1*vdd} 38.4910u {0*vdd} 43.9200u {0*vdd}
+ 43.9210u {1*vdd} 44.9650u {1*vdd} 44.9660u {0*vdd} 45.9880u {0*vdd} 45.9890u {1*vdd} 46.9960u {1*vdd}
+ 46.9970u {0*vdd} 48.0030u {0*vdd} 48.0040u {1*vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xp) v(xn) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xcore.rst)
+ v(bp1_5) v(bp1_4) v(bp1_3) v(bp1_2) v(bp1_1) v(bp1_0) v(bp2_5) v(bp2_4) v(bp2_3) v(bp2_2) v(bp2_1) v(bp2_0)
+ v(bp3_5) v(bp3_4) v(bp3_3) v(bp3_2) v(bp3_1) v(bp3_0)
tran 20n 51u
wrdata converter_wave.txt v(vdd) v(xp) v(xn) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xcore.rst)
+ v(bp1_5) v(bp1_4) v(bp1_3) v(bp1_2) v(bp1_1) v(bp1_0) v(bp2_5) v(bp2_4) v(bp2_3) v(bp2_2) v(bp2_1) v(bp2_0)
+ v(bp3_5) v(bp3_4) v(bp3_3) v(bp3_2) v(bp3_1) v(bp3_0)
rusage totalcputime
.endc
.end
