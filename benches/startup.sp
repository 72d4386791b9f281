Mysplin start-up on a slow and a fast supply ramp

* The supply and references rise over 1 ms with CLK static low and RST_N
* asserted, the clock starts 50 us later and one conversion follows. The supply
* then falls to 0 V for 90 us and rises again over 10 us, and another conversion
* follows the same way. A second bias cell on a steady supply gives the live
* operating point. The controller cannot be restarted inside one ngspice run,
* so both ramps share one transient.
* Each release comes just before its clock starts, and the first burst of 18
* clocks holds the two clocks of release latency and one 16-clock conversion.
.param trim=32 tramp=1m rampstart=0 tclock=1.05m cycles=18 tdown=1.07m tup=1.17m tramp2=10u tclock2=1.23m
.param map1=16 map2=32 map3=48 map1b=16 map2b=32 map3b=48 mapchange=1
.param x1=0.0063 x2=0.0063 x3=0.0063 x4=0.0063 x5=0.0063 x6=0.0063 x7=0.0063 x8=0.0063
.include $ROOT/spice/mysplin.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/driver.sp
.include $ROOT/benches/converter_fixture.sp

bsupply vdd_src 0 v = {vdd} * v(profile)
vsense vdd_src vdd_meter 0
rsupply vdd_meter vdd 1

* live reference bias
vlive live 0 {vdd}
xlive live 0 live live live live bias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xp) v(xn) v(clk) v(rst_n) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.xcore.rst) v(xdut.xcore.thrst) v(xdut.xcore.xbias.nr) v(xlive.nr) i(vsense)
+ v(bp1_5) v(bp1_4) v(bp1_3) v(bp1_2) v(bp1_1) v(bp1_0) v(bp2_5) v(bp2_4) v(bp2_3) v(bp2_2) v(bp2_1) v(bp2_0)
+ v(bp3_5) v(bp3_4) v(bp3_3) v(bp3_2) v(bp3_1) v(bp3_0)
tran 100n 1.25m

* Bias currents are read as the voltage on the core resistor, so ratios need no
* resistor value. Each ramp is read 10 us before its clock starts.
meas tran bias_slow find v(xdut.xcore.xbias.nr) at=1.04m
meas tran live_slow find v(xlive.nr) at=1.04m
meas tran bias_fast find v(xdut.xcore.xbias.nr) at=1.22m
meas tran live_fast find v(xlive.nr) at=1.22m
meas tran idle_current find i(vsense) at=1.04m
let ibias_ratio = bias_slow / bias_fast
let idle_ua = idle_current * 1e6
let ibias_live_ratio = bias_slow / live_slow
print ibias_ratio idle_ua ibias_live_ratio
let ibias_live_ratio = bias_fast / live_fast
print ibias_live_ratio
wrdata startup_wave.txt v(xp) v(xn) v(clk) v(rst_n) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.xcore.rst) v(xdut.xcore.thrst) v(bp1_5) v(bp1_4) v(bp1_3) v(bp1_2) v(bp1_1) v(bp1_0) v(bp2_5) v(bp2_4) v(bp2_3) v(bp2_2) v(bp2_1) v(bp2_0)
+ v(bp3_5) v(bp3_4) v(bp3_3) v(bp3_2) v(bp3_1) v(bp3_0)
rusage totalcputime
.endc
.end
