Comparator offset against common mode, trim step and preamp noise for the model
.include {header}
.include {netlist}

* supplies, references and bias
vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
xbias vdd 0 iota irbh irbl icmp bias
vota vdd iota 0
vbufh vdd irbh 0
vbufl vdd irbl 0

* INP = INN + vid, latch held in reset with CLK high
.param cm=0.9
vinn inn 0 {cm}
vid inp inn dc 0 ac 1
vclk clk 0 {vdd}
.param trim=32
vt0 t0 0 {vdd * (floor(trim/1) - 2*floor(trim/2))}
vt1 t1 0 {vdd * (floor(trim/2) - 2*floor(trim/4))}
vt2 t2 0 {vdd * (floor(trim/4) - 2*floor(trim/8))}
vt3 t3 0 {vdd * (floor(trim/8) - 2*floor(trim/16))}
vt4 t4 0 {vdd * (floor(trim/16) - 2*floor(trim/32))}
vt5 t5 0 {vdd * (floor(trim/32) - 2*floor(trim/64))}
xcmp vdd 0 inp inn clk out t0 t1 t2 t3 t4 t5 icmp vrefp vrefn comparator
cwinp inp 0 20f
cwinn inn 0 20f

.control
set num_threads=1

* preamp output against the input at three common modes and at two far trim codes
{sweeps}

* preamp output noise, read through the latch input as at a strobe
alterparam cm=0.9
alterparam trim=32
reset
noise v(xcmp.pa, xcmp.pb) vid dec 10 1 10g
print onoise_total
.endc
.end
