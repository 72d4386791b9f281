Driver loop gain with the fine CDAC load

* Power the bench and set references
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* Bias the driver, spare outputs on VDD
xbias vdd vss iota vdd vdd vdd bias

* Hold inputs at VCM through 100 ohm per side
vsrcp srcp 0 {vcm}
vsrcn srcn 0 {vcm}
rsrcp srcp vinp 100
rsrcn srcn vinn 100

* Open the driver at the ota inputs
* This repeats the wiring of spice/driver.sp, so keep the two in step.
xamp vdd vss xp xn vop von vcmota iota ota
xnet vss vinp sumn vop vinn sump von gainnet

* Probe by Tian's method, forward side on the ota gates
vbp xp sump dc 0 ac 1
vbn xn sumn dc 0 ac 1 180
ibp 0 xp dc 0 ac 0
ibn 0 xn dc 0 ac 0 180

* Inject at the CMFB reference
* The common-mode loop closes inside the ota, so it is opened at the error
* amplifier: a source in series with its VCM gate acts on the pair's differential
* input like a series source at the sense gate, and T = v(cms)/(v(vcm) - v(cms)).
vcmi vcmota vcm dc 0 ac 0

* Load with the fine CDAC in track, RST and TRK high, every other control low
xdac vdd vss von vop vcm vrefn vrefp vrefp vrefn topp topn vdd 0 vdd 0
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ finedac

.control
set num_threads=1
save xp xn vbp#branch vbn#branch vcmota xamp.cms

* Run voltage, current and reference injection
ac dec 20 1k 1g
let vx1 = (v(xp) - v(xn))/2
let ix1 = (i(vbp) - i(vbn))/2
alter vbp acmag=0
alter vbn acmag=0
alter ibp acmag=1
alter ibn acmag=1
ac dec 20 1k 1g
let vx2 = (v(xp) - v(xn))/2
let ix2 = (i(vbp) - i(vbn))/2
alter ibp acmag=0
alter ibn acmag=0
alter vcmi acmag=1
ac dec 20 1k 1g

* Combine into loop gains
let dt = 2*(ac1.ix1*ac2.vx2 - ac1.vx1*ac2.ix2) + ac1.vx1 + ac2.ix2
let tdiff = -1/(1 - 1/dt)
let tcm = v(xamp.cms)/(v(vcmota) - v(xamp.cms))
let mdiff = mag(tdiff)
let mcm = mag(tcm)
let pdiff = 180/pi*cph(tdiff)
let pcm = 180/pi*cph(tcm)
let last = length(mdiff) - 1

* Read phase margins, failing values when a loop never crosses unity
let pm_diff_deg = -999
if mdiff[0] > 1
  if mdiff[last] < 1
    meas ac ugf_diff_hz when mdiff=1 fall=1
    meas ac phase_diff_deg find pdiff at=ugf_diff_hz
    let pm_diff_deg = 180 + phase_diff_deg - 360*floor((pdiff[0] + 180)/360)
  end
end
let pm_cm_deg = -999
if mcm[0] > 1
  if mcm[last] < 1
    meas ac ugf_cm_hz when mcm=1 fall=1
    meas ac phase_cm_deg find pcm at=ugf_cm_hz
    let pm_cm_deg = 180 + phase_cm_deg - 360*floor((pcm[0] + 180)/360)
  end
end
let loop_dc_db = db(mdiff[0])
print pm_diff_deg pm_cm_deg loop_dc_db

* Keep both loop gains for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt mdiff pdiff mcm pcm
.endc
.end
