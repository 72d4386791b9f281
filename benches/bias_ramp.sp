Bias start-up on a slow and a fast supply ramp

* The bias cell alone: a 1 ms ramp, 90 us at 0 V, then a 10 us ramp. A second
* cell on a steady supply gives the live operating point.
vsupply vdd 0 pwl(0 0 1m {vdd} 1.05m {vdd} 1.06m 0 1.15m 0 1.16m {vdd} 1.2m {vdd})
xbias vdd 0 iota irbh irbl icmp bias
vota vdd iota 0
vrbh vdd irbh 0
vrbl vdd irbl 0
vcmp vdd icmp 0

vlive live 0 {vdd}
xlive live 0 liota lirbh lirbl licmp bias
vlota live liota 0
vlrbh live lirbh 0
vlrbl live lirbl 0
vlcmp live licmp 0

.control
set num_threads=1
save vota#branch vlota#branch
tran 200n 1.2m

* Read each ramp's ota current 10 us before its end
meas tran slow_a find i(vota) at=1.04m
meas tran fast_a find i(vota) at=1.19m
meas tran live_a find i(vlota) at=1.04m
let ibias_ratio = slow_a / fast_a
let ibias_live_ratio = slow_a / live_a
let ibias_ua = slow_a * 1e6
print ibias_ratio ibias_live_ratio ibias_ua
let ibias_live_ratio = fast_a / live_a
print ibias_live_ratio
rusage totalcputime
.endc
.end
