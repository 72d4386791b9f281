Fine array shares for the model
.include {header}
.include {netlist}

* supplies, references and bias
vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcm vcm 0 {vcm}
xbias vdd 0 iota irbh irbl icmp bias
vota vdd iota 0
vbufh vdd irbh 0
vbufl vdd irbl 0

* Rails 0.1 V apart about VCM, so that one bit moves a top by its share of 0.1 V.
* A larger swing steers the comparator's input pair, whose capacitance then changes.
vlow vrefl 0 pwl(0 0.85 9u 0.85 9.001u 0.95)
vhigh vrefh 0 0.95
vsigp sigp 0 {vcm}
vsign sign 0 pwl(0 {vcm} 1.5u {vcm} 1.501u {vcm + 0.1})

* N array: tops open at 1 us, its input steps 0.1 V at 1.5 us
* P array: on the low rail from 2.55 us, tops reset again until 3 us, then each
* bit from 4 down to 0 on the high rail for 0.5 us, from 3.5 us a bit a
* microsecond. All bits high from 8.5 us, tops reset again until 8.8 us, and the
* low rail steps 0.1 V at 9 us under the terminating unit alone.
vrst rst 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2.7u 0 2.701u {vdd} 3u {vdd} 3.001u 0
+ 8.6u 0 8.601u {vdd} 8.8u {vdd} 8.801u 0)
vrstb rstb 0 pwl(0 0 1u 0 1.001u {vdd} 2.7u {vdd} 2.701u 0 3u 0 3.001u {vdd}
+ 8.6u {vdd} 8.601u 0 8.8u 0 8.801u {vdd})
vtrk trk 0 pwl(0 {vdd} 2.5u {vdd} 2.501u 0)
vtrkb trkb 0 pwl(0 0 2.5u 0 2.501u {vdd})
vbus bus 0 pwl(0 0 2.55u 0 2.551u {vdd})
vbusb busb 0 pwl(0 {vdd} 2.55u {vdd} 2.551u 0)
{bits}
venl endl 0 0
venlb endlb 0 {vdd}
venh endh 0 0
venhb endhb 0 {vdd}
xdac vdd 0 sigp sign vcm vrefl vrefh vrefp vrefn topp topn rst rstb trk trkb bus busb
+ endl endlb endh endhb hi4 hi4b lo4 lo4b hi3 hi3b lo3 lo3b hi2 hi2b lo2 lo2b
+ hi1 hi1b lo1 lo1b hi0 hi0b lo0 lo0b bus busb finedac

* comparator inputs and wires on the tops, as in the core, latch in reset
vclk clk 0 {vdd}
vt5 t5 0 {vdd}
xcmp vdd 0 topn topp clk out 0 0 0 0 0 t5 icmp vrefp vrefn comparator
cwtopp topp 0 20f
cwtopn topn 0 20f

.control
set num_threads=1
save v(topp) v(topn)
tran 2n 9.5u

* top difference before and after each step, since the comparator's input pair couples the tops
let topdiff = v(topp) - v(topn)
meas tran topn_before find topdiff at=1.45u
meas tran topn_after find topdiff at=1.95u
{measures}
meas tran term_before find topdiff at=8.95u
meas tran term_after find topdiff at=9.45u
.endc
.end
