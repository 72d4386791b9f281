Thermometer DAC alone, levels at codes 32, 8 and 56

* Reset with 32 units on VREFP until 2 us, code 8 from 3 us and code 56 from 5 us.
* The top carries nothing but the cell. GUARD steps to each code's ideal level
* with the code, as the buffer output that drives it in the core does.
vsupply vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcm vcm 0 {vcm}

* unit controls: low puts a unit on VREFP
vrst rst 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vrstb rstb 0 pwl(0 0 2u 0 2.001u {vdd})
vga ga 0 0
vgb gb 0 pwl(0 0 3u 0 3.001u {vdd} 5u {vdd} 5.001u 0)
vgc gc 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
vgd gd 0 {vdd}
vguard guard 0 pwl(0 {vcm} 3u {vcm} 3.001u {vcm - 0.375 * (vrefp - vrefn)}
+ 5u {vcm - 0.375 * (vrefp - vrefn)} 5.001u {vcm + 0.375 * (vrefp - vrefn)})
xdac vdd 0 vrefp vrefn vcm top guard rst rstb
+ ga ga ga ga ga ga ga ga gb gb gb gb gb gb gb gb
+ gb gb gb gb gb gb gb gb gb gb gb gb gb gb gb gb
+ gc gc gc gc gc gc gc gc gc gc gc gc gc gc gc gc
+ gc gc gc gc gc gc gc gc gd gd gd gd gd gd gd gd
+ thermdac

.control
set num_threads=1
save v(top) v(vrefp) v(vrefn) v(vcm)
tran 1n 7u
meas tran top32 find v(top) at=2.9u
meas tran top8 find v(top) at=4.9u
meas tran top56 find v(top) at=6.9u

* level errors in units, and the share of the array lost to the top-plate parasitic
let unit = (v(vrefp)[0] - v(vrefn)[0]) / 64
let middle = v(vcm)[0]
let error32_units = (top32 - middle) / unit
let error8_units = (top8 - middle + 24 * unit) / unit
let error56_units = (top56 - middle - 24 * unit) / unit
let parasitic_pct = 100 * (1 - (top56 - top8) / (48 * unit))
print error32_units error8_units error56_units parasitic_pct

* worst level error over the three codes
let breakpoint_units = max(abs(error8_units), max(abs(error32_units), abs(error56_units)))
print breakpoint_units
.endc
.end
