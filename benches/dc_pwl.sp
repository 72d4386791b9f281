Mysplin three DC inputs in a map with 8-unit segments

* Map 16/24/32: inputs in both 8-unit segments and in the wide top one
.param trim=32 tclock=0.5u cycles=1e6 tclock2=3 tramp=1u rampstart=1 tdown=1 tup=2 tramp2=1u
.param map1=16 map2=24 map3=32 map1b=16 map2b=24 map3b=32 mapchange=1
.param x1=-0.3531 x2=-0.1719 x3=0.3375 x4=0.3375 x5=0.3375 x6=0.3375 x7=0.3375 x8=0.3375
.include $ROOT/spice/mysplin.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/driver.sp
.include $ROOT/benches/converter_fixture.sp

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xp) v(xn) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xcore.rst)
+ v(bp1_5) v(bp1_4) v(bp1_3) v(bp1_2) v(bp1_1) v(bp1_0) v(bp2_5) v(bp2_4) v(bp2_3) v(bp2_2) v(bp2_1) v(bp2_0)
+ v(bp3_5) v(bp3_4) v(bp3_3) v(bp3_2) v(bp3_1) v(bp3_0)
tran 20n 51u
wrdata converter_wave.txt v(xp) v(xn) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xcore.rst)
+ v(bp1_5) v(bp1_4) v(bp1_3) v(bp1_2) v(bp1_1) v(bp1_0) v(bp2_5) v(bp2_4) v(bp2_3) v(bp2_2) v(bp2_1) v(bp2_0)
+ v(bp3_5) v(bp3_4) v(bp3_3) v(bp3_2) v(bp3_1) v(bp3_0)
rusage totalcputime
.endc
.end
