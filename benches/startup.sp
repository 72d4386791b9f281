Mysplin start-up on a slow and a fast supply ramp

* The supply and the references ramp over tramp with CLK static low and RST_N
* asserted; the clock starts 50 us after the ramp and one conversion follows.
.param trim=32 tramp=1m tclock=1.05m rampstart=0 map1=16 map2=32 map3=48 map1b=16 map2b=32 map3b=48 mapchange=1
.param x1=0.0063 x2=0.0063 x3=0.0063 x4=0.0063 x5=0.0063 x6=0.0063 x7=0.0063 x8=0.0063
.include $ROOT/spice/mysplin.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/driver.sp
.include $ROOT/benches/converter_fixture.sp

vsupply vdd_src 0 pwl(0 0 {tramp} {vdd})
rsupply vdd_src vdd 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xp) v(xn) v(clk) v(rst_n) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.xcore.rst) v(xdut.xcore.xbias.nr) i(vsupply)
+ v(bp1_5) v(bp1_4) v(bp1_3) v(bp1_2) v(bp1_1) v(bp1_0) v(bp2_5) v(bp2_4) v(bp2_3) v(bp2_2) v(bp2_1) v(bp2_0)
+ v(bp3_5) v(bp3_4) v(bp3_3) v(bp3_2) v(bp3_1) v(bp3_0)

* live operating point at full supply
op
let bias_live = v(xdut.xcore.xbias.nr)

* slow ramp, bias read just before the clock starts
tran 20n 1.07m
meas tran bias_slow find v(xdut.xcore.xbias.nr) at=1.04m
meas tran idle_current find i(vsupply) at=1.04m
let idle_ua = -idle_current * 1e6
wrdata startup_slow.txt v(xp) v(xn) v(clk) v(rst_n) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.xcore.rst) v(bp1_5) v(bp1_4) v(bp1_3) v(bp1_2) v(bp1_1) v(bp1_0) v(bp2_5) v(bp2_4) v(bp2_3) v(bp2_2) v(bp2_1) v(bp2_0)
+ v(bp3_5) v(bp3_4) v(bp3_3) v(bp3_2) v(bp3_1) v(bp3_0)

* fast ramp
alterparam tramp=10u
alterparam tclock=60u
reset
tran 5n 80u
meas tran bias_fast find v(xdut.xcore.xbias.nr) at=50u
wrdata startup_fast.txt v(xp) v(xn) v(clk) v(rst_n) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.xcore.rst) v(bp1_5) v(bp1_4) v(bp1_3) v(bp1_2) v(bp1_1) v(bp1_0) v(bp2_5) v(bp2_4) v(bp2_3) v(bp2_2) v(bp2_1) v(bp2_0)
+ v(bp3_5) v(bp3_4) v(bp3_3) v(bp3_2) v(bp3_1) v(bp3_0)

* Bias current is read as the voltage on the core resistor, so ratios need no
* resistor value; both ramps are also held to the live operating point.
let ibias_ratio = bias_slow / bias_fast
let ibias_live_ratio = bias_slow / bias_live
print ibias_ratio ibias_live_ratio idle_ua
let ibias_live_ratio = bias_fast / bias_live
print ibias_live_ratio
rusage totalcputime
.endc
.end
