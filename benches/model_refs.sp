Thermometer DAC gains and reference buffer offsets for the model
.include {header}
.include {netlist}

* supplies, references and bias
vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcm vcm 0 {vcm}
xbias vdd 0 iota irbh irbl icmp bias
vota vdd iota 0
vcmp vdd icmp 0

* Both DACs reset with 32 units on VREFP until 2 us, code 8 from 3 us and code 56
* from 5 us. Each drives its own buffer, loaded by the P array and the bus wire,
* whose output guards the DAC.
vrst rst 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vrstb rstb 0 pwl(0 0 2u 0 2.001u {vdd})
vga ga 0 0
vgb gb 0 pwl(0 0 3u 0 3.001u {vdd} 5u {vdd} 5.001u 0)
vgc gc 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
vgd gd 0 {vdd}
xdacl vdd 0 vrefp vrefn vcm topl vrefl rst rstb
+ ga ga ga ga ga ga ga ga gb gb gb gb gb gb gb gb
+ gb gb gb gb gb gb gb gb gb gb gb gb gb gb gb gb
+ gc gc gc gc gc gc gc gc gc gc gc gc gc gc gc gc
+ gc gc gc gc gc gc gc gc gd gd gd gd gd gd gd gd
+ thermdac
xdach vdd 0 vrefp vrefn vcm toph vrefh rst rstb
+ ga ga ga ga ga ga ga ga gb gb gb gb gb gb gb gb
+ gb gb gb gb gb gb gb gb gb gb gb gb gb gb gb gb
+ gc gc gc gc gc gc gc gc gc gc gc gc gc gc gc gc
+ gc gc gc gc gc gc gc gc gd gd gd gd gd gd gd gd
+ thermdac
xbufl vdd 0 topl vrefl irbl refbuf
xbufh vdd 0 toph vrefh irbh refbuf
cbusl vrefl 0 1.75p
cbush vrefh 0 1.75p

.control
set num_threads=1
save v(topl) v(toph) v(vrefl) v(vrefh)
tran 1n 7u

* DAC tops and bus levels late in each code
meas tran topl_32 find v(topl) at=2.9u
meas tran topl_8 find v(topl) at=4.9u
meas tran topl_56 find v(topl) at=6.9u
meas tran toph_32 find v(toph) at=2.9u
meas tran toph_8 find v(toph) at=4.9u
meas tran toph_56 find v(toph) at=6.9u
meas tran busl_32 find v(vrefl) at=2.9u
meas tran busl_8 find v(vrefl) at=4.9u
meas tran busl_56 find v(vrefl) at=6.9u
meas tran bush_32 find v(vrefh) at=2.9u
meas tran bush_8 find v(vrefh) at=4.9u
meas tran bush_56 find v(vrefh) at=6.9u
.endc
.end
