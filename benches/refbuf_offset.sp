Reference buffer L minus H offset at three levels

* Two buffers from one bias, as in the core, each loaded by the P array's 1.7 pF
.param vin=0.9
vsupply vdd 0 {vdd}
xbias vdd 0 iota irbh irbl icmp bias
vota vdd iota 0
vcmp vdd icmp 0
vin in 0 {vin}
xbufl vdd 0 in outl irbl refbuf
xbufh vdd 0 in outh irbh refbuf
cl outl 0 1.7p
ch outh 0 1.7p

.control
set num_threads=1
save v(in) v(outl) v(outh)

* bottom, middle and top of the buffers' range
alterparam vin=0.6
reset
op
let l_minus_h_low_mv = (v(outl) - v(outh)) * 1e3
print l_minus_h_low_mv
alterparam vin=0.9
reset
op
let l_minus_h_mid_mv = (v(outl) - v(outh)) * 1e3
print l_minus_h_mid_mv
alterparam vin=1.2
reset
op
let l_minus_h_high_mv = (v(outl) - v(outh)) * 1e3
print l_minus_h_high_mv
.endc
.end
