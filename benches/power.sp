Mysplin power over one conversion

* One conversion in linear mode; supply and bench references are both counted
.param trim=32 tclock=0.5u cycles=1e6 tclock2=3 tramp=1u rampstart=1 tdown=1 tup=2 tramp2=1u
.param map1=16 map2=32 map3=48 map1b=16 map2b=32 map3b=48 mapchange=1
.param x1=0.2063 x2=0.2063 x3=0.2063 x4=0.2063 x5=0.2063 x6=0.2063 x7=0.2063 x8=0.2063
.include $ROOT/spice/mysplin.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/driver.sp
.include $ROOT/benches/converter_fixture.sp

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1

.control
set num_threads=1
save v(vdd_src) i(vsupply) v(refp_src) i(brefp) v(refn_src) i(brefn) v(cm_src) i(bcm)
tran 20n 19u
let supply_w = -v(vdd_src) * i(vsupply)
let refp_w = abs(v(refp_src) * i(brefp))
let refn_w = abs(v(refn_src) * i(brefn))
let cm_w = abs(v(cm_src) * i(bcm))
meas tran supply_avg avg supply_w from=2.5u to=18.5u
meas tran refp_avg avg refp_w from=2.5u to=18.5u
meas tran refn_avg avg refn_w from=2.5u to=18.5u
meas tran cm_avg avg cm_w from=2.5u to=18.5u

* The controller runs in d_cosim and draws no current here. Its share is the
* routed netlist's power at tt from the flow bench (11.3 uW, input activity 0.1,
* run of 2026-12-23), which fails if its own figure grows past this by 10 %.
let controller_uw = 11.3
let analog_uw = supply_avg * 1e6
let reference_uw = (refp_avg + refn_avg + cm_avg) * 1e6
let total_uw = analog_uw + reference_uw + controller_uw
print analog_uw reference_uw controller_uw total_uw
rusage totalcputime
.endc
.end
