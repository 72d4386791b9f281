Reference buffer alone, loop phase margin as a follower into 2 pF

* Supplies and a fixed 2 uA bias sink in place of the bias cell
vdd vdd 0 {vdd}
iref iref 0 dc 2u
.param vin=0.9

* The follower's feedback is internal, so the source at IN is a series
* injection at the inverting gate. The load stands for the P array and the
* DAC guard that the bus carries in the core.
vin in 0 dc {vin} ac 1
xbuf vdd 0 in out iref refbuf
cload out 0 2p

.control
set num_threads=1
save in out
foreach level 0.6 0.9 1.2
  alterparam vin=$level
  reset

  * loop gain T = v(out)/(v(in) - v(out))
  ac dec 40 10 1g
  let loop = v(out)/(v(in) - v(out))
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
