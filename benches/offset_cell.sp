Converter offset at x, driver to comparator
.include {header}
.include {netlist}
.include {root}/spice/driver.sp

* supplies and references
vdd vdd 0 {vdd}
vrefp_src refp_src 0 {vrefp}
rrefp refp_src vrefp 10
vrefn_src refn_src 0 {vrefn}
rrefn refn_src vrefn 10
vcm_src cm_src 0 {vcm}
rcm cm_src vcm 10
rrefh cm_src vrefh 10

* Trial level on the VREFL bus, stepped by the search between strobes. The P
* array sits on it after sampling, so the comparator trips at x = 2 (VREFL - VCM).
vlevel level 0 {vcm}
rlevel level vrefl 1k

* input x through 100 ohm per side, x = 0 for the trim search
.param xin=0
vinp_src inp_src 0 {vcm + xin/2}
vinn_src inn_src 0 {vcm - xin/2}
rinp inp_src vinp 100
rinn inn_src vinn 100

* bias, with PMOS diodes in place of the reference buffers
xbias vdd 0 iota irbh irbl icmp bias
xlirbh irbh irbh vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xlirbl irbl irbl vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1

* track, tops open, inputs open, then the P array to VREFL and the N array to VCM
vrst rst 0 pwl(0 {vdd} {topen} {vdd} {topen + 1n} 0)
vrstb rstb 0 pwl(0 0 {topen} 0 {topen + 1n} {vdd})
vtrk trk 0 pwl(0 {vdd} {topen + 20n} {vdd} {topen + 21n} 0)
vtrkb trkb 0 pwl(0 0 {topen + 20n} 0 {topen + 21n} {vdd})
vbus bus 0 pwl(0 0 {topen + 25n} 0 {topen + 26n} {vdd})
vbusb busb 0 pwl(0 {vdd} {topen + 25n} {vdd} {topen + 26n} 0)
vlow low 0 0
vhigh high 0 {vdd}

* one strobe a trial, falling edge late in each window
vclk clk_src 0 pulse(0 {vdd} {tfirst + 20n} 1n 1n {0.6 * tperiod - 20n} {tperiod})
rclk clk_src clk 50

* trim pins, set by the search before each run
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 0
vt4 t4s 0 0
vt5 t5s 0 {vdd}
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
rt5 t5s t5 1k

xdrv vdd 0 vinp vinn vop von vcm iota driver
xdac vdd 0 von vop vcm vrefl vrefh vrefp vrefn topp topn rst rstb trk trkb bus busb low high low high
+ low high bus busb low high bus busb low high bus busb low high bus busb low high bus busb bus busb finedac
xcmp vdd 0 topn topp clk out t0 t1 t2 t3 t4 t5 icmp vrefp vrefn comparator

* wire loads of the core
cwtopp topp 0 20f
cwtopn topn 0 20f
cwdrvp vop 0 30f
cwdrvn von 0 30f
cwbusl vrefl 0 50f
cout out 0 10f
.end
