Mysplin conversions for the model agreement
.include {header}
.include {netlist}
{standard}

.param trim=32 tclock=0.5u cycles=1e6 tclock2=3 tramp=1u rampstart=1 tdown=1 tup=2 tramp2=1u
.param {maps} mapchange=1
.param {inputs}
{mysplin}
.include {root}/spice/core.sp
.include {root}/spice/driver.sp
.include {root}/benches/converter_fixture.sp

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xp) v(xn) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xcore.rst)
+ v(bp1_5) v(bp1_4) v(bp1_3) v(bp1_2) v(bp1_1) v(bp1_0) v(bp2_5) v(bp2_4) v(bp2_3) v(bp2_2) v(bp2_1) v(bp2_0)
+ v(bp3_5) v(bp3_4) v(bp3_3) v(bp3_2) v(bp3_1) v(bp3_0)
tran 20n {stop}
wrdata converter_wave.txt v(xp) v(xn) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xcore.rst)
+ v(bp1_5) v(bp1_4) v(bp1_3) v(bp1_2) v(bp1_1) v(bp1_0) v(bp2_5) v(bp2_4) v(bp2_3) v(bp2_2) v(bp2_1) v(bp2_0)
+ v(bp3_5) v(bp3_4) v(bp3_3) v(bp3_2) v(bp3_1) v(bp3_0)
.endc
.end
