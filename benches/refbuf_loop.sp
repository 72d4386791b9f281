Reference buffer loop gain with the P array load
.param vin=0.9

* supplies and bias
Vdd vdd 0 {vdd}
Vbuf vddbuf 0 {vdd}
xbias vdd 0 iota irbh irbl icmp bias
Viota vdd iota 0
Virbh vdd irbh 0
Vicmp vdd icmp 0

* buffer under test, its input is the injection point
Vin in 0 DC {vin} AC 1
xbuf vddbuf 0 in vrefl irbl refbuf

* DAC L at code 32 with its top on the input and its guard on the bus, which
* loads the bus with the guard ring's plates
vrst rst 0 0
vrstb rstb 0 {vdd}
xdac vdd 0 vrefp vrefn vcm in vrefl rst rstb
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on
+ thermdac

* P array with every unit on the VREFL bus, tops held at VCM
Vcm vcm 0 {vcm}
Vrefh vrefh 0 {vin}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Von on 0 {vdd}
Cwire vrefl 0 100f
xdac vdd 0 vcm vcm vcm vrefl vrefh vrefp vrefn vcm vcm
+ on 0 0 on 0 on 0 on 0 on
+ 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 on 0
+ finedac

.control
set num_threads=1
save v(in) v(vrefl) i(vbuf)
foreach level 0.6 0.9 1.2
  alterparam vin=$level
  reset

  * measure quiescent current and follower error
  op
  let iq_ua = -i(vbuf)*1e6
  let follow_mv = (v(vrefl) - v(in))*1e3
  print iq_ua follow_mv

  * loop gain: the follower's feedback is internal, so the source at IN acts as a
  * series injection at the inverting gate and T = v(out)/(v(in) - v(out))
  ac dec 40 10 1g
  let loop = v(vrefl)/(v(in) - v(vrefl))
  let mag = db(loop)
  let phase = 180/pi*cph(loop)
  let ugf = 0
  let phu = 0
  meas ac a0_db find mag at=10
  meas ac ugf when mag=0
  meas ac phu find phase when mag=0
  if ugf > 0
    let pm_deg = 180 + phu
    let ugf_mhz = ugf/1e6
  else
    let pm_deg = -999
    let ugf_mhz = 0
  end
  echo "level $level V"
  print a0_db ugf_mhz pm_deg
end
.endc
.end
