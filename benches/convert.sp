Mysplin conversions with the largest legal steps of DAC L

* Map 8/48/56 puts the first conversion in segment 0, so DAC L falls 40 units
* from B2 to B1 for the second coarse trial and DAC H falls 24 units to B1. The
* map then changes to 8/16/56, and the second conversion, in segment 3, raises
* DAC L 40 units from B2 to B3. The 8-unit end segments put the buffers at
* 0.6 V and 1.2 V. The post reads both buses' settling and strobe error.
.param trim=32 tclock=0.5u cycles=1e6 tclock2=3 tramp=1u rampstart=1 tdown=1 tup=2 tramp2=1u
.param map1=8 map2=48 map3=56 map1b=8 map2b=16 map3b=56 mapchange=17u
.param x1=-0.7031 x2=0.6969 x3=0.6969 x4=0.6969 x5=0.6969 x6=0.6969 x7=0.6969 x8=0.6969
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
save v(clk) v(xdut.xcore.vrefl) v(xdut.xcore.vrefh) v(xp) v(xn) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xcore.rst)
+ v(bp1_5) v(bp1_4) v(bp1_3) v(bp1_2) v(bp1_1) v(bp1_0) v(bp2_5) v(bp2_4) v(bp2_3) v(bp2_2) v(bp2_1) v(bp2_0)
+ v(bp3_5) v(bp3_4) v(bp3_3) v(bp3_2) v(bp3_1) v(bp3_0)
tran 20n 35u
wrdata converter_wave.txt v(clk) v(xdut.xcore.vrefl) v(xdut.xcore.vrefh) v(xp) v(xn) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xcore.rst)
+ v(bp1_5) v(bp1_4) v(bp1_3) v(bp1_2) v(bp1_1) v(bp1_0) v(bp2_5) v(bp2_4) v(bp2_3) v(bp2_2) v(bp2_1) v(bp2_0)
+ v(bp3_5) v(bp3_4) v(bp3_3) v(bp3_2) v(bp3_1) v(bp3_0)
rusage totalcputime
.endc
.end
