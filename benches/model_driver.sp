Driver gain, offset and noise for the model
.include {header}
.include {netlist}
.include {root}/spice/driver.sp

* supplies, references and bias
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
xbias vdd 0 iota irbh irbl icmp bias
vbufh vdd irbh 0
vbufl vdd irbl 0
vcmp vdd icmp 0

* input x about VCM through 100 ohm per side
vx xd 0 dc 0 ac 1
bxp xp 0 v = {vcm} + v(xd)/2
bxn xn 0 v = {vcm} - v(xd)/2
rinp xp vinp 100
rinn xn vinn 100
xdrv vdd 0 vinp vinn vop von vcm iota driver

* fine arrays in track as the load, wire loads of the core
xdac vdd 0 von vop vcm vrefn vrefp vrefp vrefn topp topn vdd 0 vdd 0
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ finedac
cwdrvp vop 0 30f
cwdrvn von 0 30f

.control
set num_threads=1

* transfer over the input range
dc vx -0.7 0.7 0.35
let drive = v(von) - v(vop)
wrdata driver_dc.txt drive

* output noise at x = 0, integrated to well past the driver's bandwidth
noise v(von, vop) vx dec 20 1 1g
print onoise_total
.endc
.end
