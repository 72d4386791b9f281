Reference buffer settling after 40-unit thermometer steps

.include $ROOT/spice/core.sp

* supplies, references and bias
vsupply vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcm vcm 0 {vcm}
xbias vdd 0 iota irbh irbl icmp bias
vota vdd iota 0
vbufh vdd irbh 0
vcmp vdd icmp 0

* Top reset at code 32 until 1 us, then codes 48, 8 (3.5 us), 16 and 56 (7.5 us).
* A high unit control puts its unit on VREFP through the kit's inverters.
vrst rst 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vrstb rstb 0 pwl(0 0 1u 0 1.001u {vdd})
vu0 u0 0 {vdd}
vu8 u8 0 pwl(0 {vdd} 3.5u {vdd} 3.501u 0 5.5u 0 5.501u {vdd})
vu16 u16 0 pwl(0 {vdd} 3.5u {vdd} 3.501u 0 7.5u 0 7.501u {vdd})
vu32 u32 0 pwl(0 0 1.5u 0 1.501u {vdd} 3.5u {vdd} 3.501u 0 7.5u 0 7.501u {vdd})
vu48 u48 0 pwl(0 0 7.5u 0 7.501u {vdd})
vu56 u56 0 0
xdrv0 vdd 0
+ u0 u0 u0 u0 u0 u0 u0 u0 u8 u8 u8 u8 u8 u8 u8 u8
+ u16 u16 u16 u16 u16 u16 u16 u16 u16 u16 u16 u16 u16 u16 u16 u16
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15
+ ub16 ub17 ub18 ub19 ub20 ub21 ub22 ub23 ub24 ub25 ub26 ub27 ub28 ub29 ub30 ub31 thermdrive
xdrv1 vdd 0
+ u32 u32 u32 u32 u32 u32 u32 u32 u32 u32 u32 u32 u32 u32 u32 u32
+ u48 u48 u48 u48 u48 u48 u48 u48 u56 u56 u56 u56 u56 u56 u56 u56
+ ub32 ub33 ub34 ub35 ub36 ub37 ub38 ub39 ub40 ub41 ub42 ub43 ub44 ub45 ub46 ub47
+ ub48 ub49 ub50 ub51 ub52 ub53 ub54 ub55 ub56 ub57 ub58 ub59 ub60 ub61 ub62 ub63 thermdrive

* thermometer DAC L, guarded by its buffer's output, and the buffer
xdac vdd 0 vrefp vrefn vcm top vrefl rst rstb
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15
+ ub16 ub17 ub18 ub19 ub20 ub21 ub22 ub23 ub24 ub25 ub26 ub27 ub28 ub29 ub30 ub31
+ ub32 ub33 ub34 ub35 ub36 ub37 ub38 ub39 ub40 ub41 ub42 ub43 ub44 ub45 ub46 ub47
+ ub48 ub49 ub50 ub51 ub52 ub53 ub54 ub55 ub56 ub57 ub58 ub59 ub60 ub61 ub62 ub63 thermdac
xbuf vdd 0 top vrefl irbl refbuf

* P array with every unit on the VREFL bus, tops held at VCM, and the bus wire
cwbus vrefl 0 50f
xfine vdd 0 vcm vcm vcm vrefl vcm vrefp vrefn vcm vcm
+ vdd 0 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd vdd 0 0 vdd vdd 0 0 vdd vdd 0 0 vdd vdd 0 0 vdd vdd 0 vdd 0
+ finedac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vrefl) v(top) v(u16) v(u48) v(vrefp) v(vrefn)
tran 1n 9.1u 0 2n
wrdata refbuf_step_wave.txt v(vrefl) v(top) v(u16) v(u48) v(vrefp) v(vrefn)
.endc
.end
