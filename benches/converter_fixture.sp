* Converter testbench fixture

* Map pins: logic levels that follow the supply and step once, from first to second at change.
* Braces in a B-source are pasted in as bare expressions, so each one sits in parentheses.
.subckt mapsource VDD B5 B4 B3 B2 B1 B0 first=16 second=16 change=1
b5 B5 0 v = v(VDD) * (({(floor(first/32)-2*floor(first/64))}) + ({(floor(second/32)-2*floor(second/64))-(floor(first/32)-2*floor(first/64))}) * min(1, max(0, (time - {change}) / 2n)))
b4 B4 0 v = v(VDD) * (({(floor(first/16)-2*floor(first/32))}) + ({(floor(second/16)-2*floor(second/32))-(floor(first/16)-2*floor(first/32))}) * min(1, max(0, (time - {change}) / 2n)))
b3 B3 0 v = v(VDD) * (({(floor(first/8)-2*floor(first/16))}) + ({(floor(second/8)-2*floor(second/16))-(floor(first/8)-2*floor(first/16))}) * min(1, max(0, (time - {change}) / 2n)))
b2 B2 0 v = v(VDD) * (({(floor(first/4)-2*floor(first/8))}) + ({(floor(second/4)-2*floor(second/8))-(floor(first/4)-2*floor(first/8))}) * min(1, max(0, (time - {change}) / 2n)))
b1 B1 0 v = v(VDD) * (({(floor(first/2)-2*floor(first/4))}) + ({(floor(second/2)-2*floor(second/4))-(floor(first/2)-2*floor(first/4))}) * min(1, max(0, (time - {change}) / 2n)))
b0 B0 0 v = v(VDD) * (({(floor(first/1)-2*floor(first/2))}) + ({(floor(second/1)-2*floor(second/2))-(floor(first/1)-2*floor(first/2))}) * min(1, max(0, (time - {change}) / 2n)))
.ends mapsource

* Supply profile from 0 to 1: it starts at rampstart and reaches 1 at tramp, falls
* to 0 in 10 us at tdown and rises again over tramp2 from tup. Start-up decks feed
* their supply from it; the references follow it in every deck.
vprofile profile 0 pwl(0 {rampstart} {tramp} 1 {tdown} 1 {tdown+10u} 0 {tup} 0 {tup+tramp2} 1)

* references with a 10 ohm source each
brefp refp_src 0 v = {vrefp} * v(profile)
rrefp refp_src vrefp 10
brefn refn_src 0 v = {vrefn} * v(profile)
rrefn refn_src vrefn 10
bcm cm_src 0 v = {vcm} * v(profile)
rcm cm_src vcm 10

* 1 MHz clock with 1 ns edges through 50 ohm: a burst of cycles from tclock, and
* a second run from tclock2; static low before, between and after
vclk_src clk_first 0 pulse(0 {vdd} {tclock} 1n 1n 499n 1u {cycles})
vclk_again clk_src clk_first pulse(0 {vdd} {tclock2} 1n 1n 499n 1u)
rclk clk_src clk 50

* Reset released 0.3 us before the first rising edge of each run and asserted
* again at tdown. The controller's two release flip-flops take the first two
* edges, so the third (tclock + 2 us) is clock 0 of the first conversion.
vrst_src rst_src 0 pwl(0 0 {tclock-0.3u} 0 {tclock-0.299u} {vdd} {tdown} {vdd} {tdown+1n} 0
+ {tclock2-0.3u} 0 {tclock2-0.299u} {vdd})
rrst rst_src rst_n 100

* Input x of conversion n (x1 to x8), held from 2 us before the conversion starts,
* with 10 ns edges, then through 100 ohm per side
vxp xp 0 pwl(0 {vcm+x1/2} 16.5u {vcm+x1/2} 16.51u {vcm+x2/2} 32.5u {vcm+x2/2} 32.51u {vcm+x3/2} 48.5u {vcm+x3/2} 48.51u {vcm+x4/2} 64.5u {vcm+x4/2} 64.51u {vcm+x5/2} 80.5u {vcm+x5/2} 80.51u {vcm+x6/2} 96.5u {vcm+x6/2} 96.51u {vcm+x7/2} 112.5u {vcm+x7/2} 112.51u {vcm+x8/2})
vxn xn 0 pwl(0 {vcm-x1/2} 16.5u {vcm-x1/2} 16.51u {vcm-x2/2} 32.5u {vcm-x2/2} 32.51u {vcm-x3/2} 48.5u {vcm-x3/2} 48.51u {vcm-x4/2} 64.5u {vcm-x4/2} 64.51u {vcm-x5/2} 80.5u {vcm-x5/2} 80.51u {vcm-x6/2} 96.5u {vcm-x6/2} 96.51u {vcm-x7/2} 112.5u {vcm-x7/2} 112.51u {vcm-x8/2})
rinp xp vinp 100
rinn xn vinn 100

* offset trim pins, static
xtrim vdd trim5 trim4 trim3 trim2 trim1 trim0 mapsource first={trim} second={trim} change=1

xbp1 vdd bp1_5 bp1_4 bp1_3 bp1_2 bp1_1 bp1_0 mapsource first={map1} second={map1b} change={mapchange}
xbp2 vdd bp2_5 bp2_4 bp2_3 bp2_2 bp2_1 bp2_0 mapsource first={map2} second={map2b} change={mapchange}
xbp3 vdd bp3_5 bp3_4 bp3_3 bp3_2 bp3_1 bp3_0 mapsource first={map3} second={map3b} change={mapchange}

xdut vdd 0 vinp vinn vrefp vrefn vcm clk rst_n
+ bp1_5 bp1_4 bp1_3 bp1_2 bp1_1 bp1_0 bp2_5 bp2_4 bp2_3 bp2_2 bp2_1 bp2_0
+ bp3_5 bp3_4 bp3_3 bp3_2 bp3_1 bp3_0 trim5 trim4 trim3 trim2 trim1 trim0
+ code6 code5 code4 code3 code2 code1 code0 valid map_err mysplin
ccode6 code6 0 10f
ccode5 code5 0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f
cvalid valid 0 10f
cmaperr map_err 0 10f
