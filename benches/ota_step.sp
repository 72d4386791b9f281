Driver settling after a full-scale step

* Power the bench and set references
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* Bias the driver, spare outputs on VDD
xbias vdd vss iota vdd vdd vdd bias

* Step x from -0.8 V to +0.8 V at 200 ns, 5 ns edge, 100 ohm per side
vsrcp srcp 0 pwl(0 {vcm-0.4} 200n {vcm-0.4} 205n {vcm+0.4})
vsrcn srcn 0 pwl(0 {vcm+0.4} 200n {vcm+0.4} 205n {vcm-0.4})
rsrcp srcp vinp 100
rsrcn srcn vinn 100

.include $ROOT/spice/driver.sp
xdrv vdd vss vinp vinn vop von vcm iota driver

* Load with the fine CDAC in track, RST and TRK high, every other control low
xdac vdd vss von vop vcm vrefn vrefp vrefp vrefn topp topn vdd 0 vdd 0
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ finedac

.control
set num_threads=1
save vop von
tran 1n 2.2u 0 2n

* Find the last exit from the 1 mV band around the final value
let vout = v(vop) - v(von)
let vfinal = vout[length(vout) - 1]
let err = abs(vout - vfinal)
let settle_ns = 99999
if err[0] > 1m
  meas tran settle_end_s when err=1m cross=last
  let settle_ns = (settle_end_s - 200n)*1e9
end

* Reject a run that settles away from the inverted input, such as a latched loop
let final_error_mv = (vfinal + 0.8)*1e3
if abs(final_error_mv) > 20
  let settle_ns = 99999
end
print settle_ns final_error_mv
.endc
.end
