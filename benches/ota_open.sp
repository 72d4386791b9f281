OTA open-loop differential gain, ota alone

* Power the ota and set its references
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
iref iref 0 dc 2u

* Close the loop through 10 Mohm for the operating point
* The gain is read at the ota's own pins, so the feedback does not enter the
* figure, and 10 Mohm leaves the ota's own sense strings as the only load.
vsrcp srcp 0 dc {vcm} ac 0.5
vsrcn srcn 0 dc {vcm} ac 0.5 180
rinp srcp inn 10meg
rfbp outp inn 10meg
rinn srcn inp 10meg
rfbn outn inp 10meg

xamp vdd vss inp inn outp outn vcm iref ota

.control
set num_threads=1
save inp inn outp outn

* Sweep from 1 Hz, far below the dominant pole
ac dec 10 1 10meg
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_db = db(gain[0])

print gain_db
.endc
.end
