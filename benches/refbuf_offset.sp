Reference buffer L minus H offset at three levels and at both supply limits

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

* Each level at the corner's supply, then at 1.62 V and 1.98 V. A reset brings
* the corner's supply back, so every level starts from it.
foreach level 0.6 0.9 1.2
  alterparam vin=$level
  reset
  echo "level $level V"
  if $level = 0.6
    op
    let l_minus_h_low_mv = (v(outl) - v(outh)) * 1e3
    print l_minus_h_low_mv
    alter vsupply dc=1.62
    op
    let l_minus_h_low_lv_mv = (v(outl) - v(outh)) * 1e3
    print l_minus_h_low_lv_mv
    alter vsupply dc=1.98
    op
    let l_minus_h_low_hv_mv = (v(outl) - v(outh)) * 1e3
    print l_minus_h_low_hv_mv
  end
  if $level = 0.9
    op
    let l_minus_h_mid_mv = (v(outl) - v(outh)) * 1e3
    print l_minus_h_mid_mv
    alter vsupply dc=1.62
    op
    let l_minus_h_mid_lv_mv = (v(outl) - v(outh)) * 1e3
    print l_minus_h_mid_lv_mv
    alter vsupply dc=1.98
    op
    let l_minus_h_mid_hv_mv = (v(outl) - v(outh)) * 1e3
    print l_minus_h_mid_hv_mv
  end
  if $level = 1.2
    op
    let l_minus_h_high_mv = (v(outl) - v(outh)) * 1e3
    print l_minus_h_high_mv
    alter vsupply dc=1.62
    op
    let l_minus_h_high_lv_mv = (v(outl) - v(outh)) * 1e3
    print l_minus_h_high_lv_mv
    alter vsupply dc=1.98
    op
    let l_minus_h_high_hv_mv = (v(outl) - v(outh)) * 1e3
    print l_minus_h_high_hv_mv
  end
end
.endc
.end
