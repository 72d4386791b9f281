Converter offset at x, one trial
.include {header}
.include {netlist}
.include {root}/spice/driver.sp
.param tstep=2n tread=2.1u

* supplies and references; both fine rails at VCM, so the trial level is x = 0
vdd vdd 0 {vdd}
vrefp_src refp_src 0 {vrefp}
rrefp refp_src vrefp 10
vrefn_src refn_src 0 {vrefn}
rrefn refn_src vrefn 10
vcm_src cm_src 0 {vcm}
rcm cm_src vcm 10
rrefl cm_src vrefl 10
rrefh cm_src vrefh 10

* x through 100 ohm per side
vx x 0 0
bxp xp 0 v = {vcm} + v(x)/2
bxn xn 0 v = {vcm} - v(x)/2
rinp xp vinp 100
rinn xn vinn 100

* bias, with PMOS diodes in place of the reference buffers
xbias vdd 0 iota irbh irbl icmp bias
xlirbh irbh irbh vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xlirbl irbl irbl vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1

* track until 1 us, tops open at 1 us, inputs at 1.02 us, P array to the low rail and N array to VCM at 1.04 us
vrst rst 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vrstb rstb 0 pwl(0 0 1u 0 1.001u {vdd})
vtrk trk 0 pwl(0 {vdd} 1.02u {vdd} 1.021u 0)
vtrkb trkb 0 pwl(0 0 1.02u 0 1.021u {vdd})
vnv nv 0 pwl(0 0 1.04u 0 1.041u {vdd})
vnvb nvb 0 pwl(0 {vdd} 1.04u {vdd} 1.041u 0)
vlo4 lo4 0 pwl(0 0 1.04u 0 1.041u {vdd})
vlo4b lo4b 0 pwl(0 {vdd} 1.04u {vdd} 1.041u 0)
vhi4 hi4 0 0
vhi4b hi4b 0 {vdd}
vlo3 lo3 0 pwl(0 0 1.04u 0 1.041u {vdd})
vlo3b lo3b 0 pwl(0 {vdd} 1.04u {vdd} 1.041u 0)
vhi3 hi3 0 0
vhi3b hi3b 0 {vdd}
vlo2 lo2 0 pwl(0 0 1.04u 0 1.041u {vdd})
vlo2b lo2b 0 pwl(0 {vdd} 1.04u {vdd} 1.041u 0)
vhi2 hi2 0 0
vhi2b hi2b 0 {vdd}
vlo1 lo1 0 pwl(0 0 1.04u 0 1.041u {vdd})
vlo1b lo1b 0 pwl(0 {vdd} 1.04u {vdd} 1.041u 0)
vhi1 hi1 0 0
vhi1b hi1b 0 {vdd}
vlo0 lo0 0 pwl(0 0 1.04u 0 1.041u {vdd})
vlo0b lo0b 0 pwl(0 {vdd} 1.04u {vdd} 1.041u 0)
vhi0 hi0 0 0
vhi0b hi0b 0 {vdd}
vlot lot 0 pwl(0 0 1.04u 0 1.041u {vdd})
vlotb lotb 0 pwl(0 {vdd} 1.04u {vdd} 1.041u 0)
vendl endl 0 0
vendlb endlb 0 {vdd}
vendh endh 0 0
vendhb endhb 0 {vdd}

* strobe a whole clock after the array moved
vclk clk_src 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rclk clk_src clk 50

* trim pins, set by the search
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0

xdrv vdd 0 vinp vinn vop von vcm iota driver
xdac vdd 0 von vop vcm vrefl vrefh vrefp vrefn topp topn rst rstb trk trkb nv nvb endl endlb endh endhb
+ hi4 hi4b lo4 lo4b hi3 hi3b lo3 lo3b hi2 hi2b lo2 lo2b hi1 hi1b lo1 lo1b hi0 hi0b lo0 lo0b lot lotb finedac
xcmp vdd 0 topn topp clk out t0 t1 t2 t3 t4 t5 icmp comparator
cout out 0 10f
.end
