Driver supply rejection

* Power the bench, AC on VDD only
vdd vdd 0 dc {vdd} ac 1
vss vss 0 0
vcm vcm 0 {vcm}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* Bias from the same supply, spare outputs on VDD
xbias vdd vss iota vdd vdd vdd bias

* Hold inputs at VCM through 100 ohm per side
vsrcp srcp 0 dc {vcm} ac 0
vsrcn srcn 0 dc {vcm} ac 0 180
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

* Measure supply to differential output, then differential gain
ac dec 1 100k 1meg
let supply = v(vop) - v(von)
alter vdd acmag=0
alter vsrcp acmag=0.5
alter vsrcn acmag=0.5
ac dec 1 100k 1meg
let signal = v(vop) - v(von)
let rejection = db(signal) - db(ac1.supply)
let psrr_100k_db = rejection[0]
let psrr_1meg_db = rejection[1]
print psrr_100k_db psrr_1meg_db
.endc
.end
