# OTA core layout

# Each row of devices has a channel of metal3 tracks above it, one track per
# net, reached by metal2 stubs. Metal4 trunks join a net's tracks across
# channels. Lengths are in um.

set out build/layout/ota.gds

drc off
snap internal
cellname create ota
load ota
tech unlock *

# Draw helpers
proc um {value} { return "[format %.3f $value]um" }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

# Channels: base y and the track order of each
set pitch 0.9
array set channel_base {R 34.8 Na 54.0 Nb1 67.7 Nb2 82.1 P 102.6}
array set channel_nets {
    R   {VSS OUTP OUTN CMS Z1 Z2 X1 X2 E1 E2 ETAIL}
    Na  {VSS NREF OUTP OUTN ETAIL TAIL}
    Nb1 {VSS TAIL D1 D2 INP INN VCASN X1 X2}
    Nb2 {VSS TAIL D1 D2 INP INN VCASN CMC CMD CMS VCM E1 E2}
    P   {VDD IREF NREF VCASN CMC CMD X1 X2 OUTP OUTN}
}

proc track_y {chan net} {
    global channel_base channel_nets pitch
    set index [lsearch -exact $channel_nets($chan) $net]
    if {$index < 0} { error "net $net has no track in channel $chan" }
    return [expr {$channel_base($chan) + $index * $pitch}]
}

# Run a metal2 stub from a via1 or via2 landing up to its track
proc stub {chan net x y} {
    global reach
    set ty [track_y $chan $net]
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
    via via2 $x $ty
    lappend reach($chan,$net) $x
}

# Place a transistor by the left strip and the top of its diffusion
proc mos {name device w l nf x top chan snet dnet gnet} {
    set pfet [string match pfet* $device]
    set yoff [expr {$pfet ? -0.18 : -0.155}]
    set gb0 [expr {$pfet ? 0.205 : 0.16}]
    set gb1 [expr {$pfet ? 0.435 : 0.39}]
    set step [expr {$l + 0.29}]
    set span [expr {$nf * $step}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device \
        w $w l $l nf $nf guard 0 topc 1 botc 0]
    box 0 0 0 0
    getcell $cell child 0 0 parent [um [expr {$x + $span / 2.0}]] [um [expr {$top - $w / 2.0 - $yoff}]]
    identify $name

    # Tie source and drain strips to their tracks
    set vy [expr {$w >= 1.0 ? $top - 0.35 : $top - $w / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x + $k * $step}]
        via via1 $sx $vy
        stub $chan [expr {$k % 2 ? $dnet : $snet}] $sx $vy
    }

    # Join the gate contacts and tie them left of the device
    set gy [expr {$top + ($gb0 + $gb1) / 2.0}]
    rect metal1 [expr {$x - 0.9}] [expr {$top + $gb0}] [expr {$x + $span - 0.165}] [expr {$top + $gb1}]
    via via1 [expr {$x - 0.6}] $gy
    stub $chan $gnet [expr {$x - 0.6}] $gy
}

# Place a chain of high-resistance poly segments whose tops line up
proc reschain {name l xs top chan first last} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $l guard 0]
    set cy [expr {$top - $l / 2.0 - 2.08}]
    set upper [expr {$cy + $l / 2.0 + 1.0}]
    set lower [expr {$cy - $l / 2.0 - 1.0}]
    set count [llength $xs]
    for {set k 0} {$k < $count} {incr k} {
        set x [lindex $xs $k]
        box 0 0 0 0
        getcell $cell child 0 0 parent [um $x] [um $cy]
        identify ${name}_$k
        if {$k + 1 < $count} {
            set next [lindex $xs [expr {$k + 1}]]
            set jy [expr {$k % 2 ? $upper : $lower}]
            rect metal1 [expr {$x - 0.125}] [expr {$jy - 0.15}] [expr {$next + 0.125}] [expr {$jy + 0.15}]
        }
    }
    via via1 [lindex $xs 0] $upper
    stub $chan $first [lindex $xs 0] $upper
    via via1 [lindex $xs end] $upper
    stub $chan $last [lindex $xs end] $upper
}

# Place a MIM capacitor by its centre and the top edge of its bottom plate
proc mim {name size cx top chan topnet botnet} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    set cy [expr {$top - $size / 2.0 - 0.2}]
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $cx] [um $cy]
    identify $name

    # Bring the bottom plate up through a metal3 tab
    set xb [expr {$cx - $size / 2.0}]
    rect metal3 [expr {$xb - 0.2}] [expr {$top - 0.1}] [expr {$xb + 0.2}] [expr {$top + 0.8}]
    via via2 $xb [expr {$top + 0.6}]
    stub $chan $botnet $xb [expr {$top + 0.6}]

    # Bring the top plate up through a metal4 tab
    set xt [expr {$cx - 1.0}]
    rect metal4 [expr {$xt - 0.3}] [expr {$cy + $size / 2.0 - 0.5}] [expr {$xt + 0.3}] [expr {$top + 1.6}]
    via via3 $xt [expr {$top + 1.4}]
    via via2 $xt [expr {$top + 1.4}]
    rect metal3 [expr {$xt - 0.35}] [expr {$top + 1.15}] [expr {$xt + 0.35}] [expr {$top + 1.65}]
    stub $chan $topnet $xt [expr {$top + 1.4}]
}

# Draw a tap strip and tie it to its track from the left end
proc tap {kind x1 x2 y chan net} {
    box [um $x1] [um $y] [um $x2] [um [expr {$y + 0.17}]]
    if {$kind eq "p"} {
        sky130::subconn_draw
    } else {
        paint nsc
        box grow e 0.08um
        box grow w 0.08um
        paint li
        box grow e 0.04um
        box grow w 0.04um
        paint nsd
    }
    box [um $x1] [um $y] [um $x2] [um [expr {$y + 0.17}]]
    sky130::mcon_draw
    set vx [expr {$x1 + 0.5}]
    via via1 $vx [expr {$y + 0.085}]
    stub $chan $net $vx [expr {$y + 0.085}]
}

# Row R: resistor strings and Miller zero resistors under the capacitors
set rtop 32.0
proc column {x0 count} {
    set xs {}
    for {set k 0} {$k < $count} {incr k} { lappend xs [expr {$x0 + 1.5 * $k}] }
    return $xs
}
reschain RZ1 7.0 [column 0.0 2] $rtop R Z1 X1
reschain RS1 27.5 [column 6.0 16] $rtop R OUTP CMS
reschain RS2 27.5 [column 31.5 16] $rtop R CMS OUTN
reschain RE1 11.0 [column 57.0 2] $rtop R E1 ETAIL
reschain RE2 11.0 [column 60.0 2] $rtop R ETAIL E2
reschain RZ2 7.0 [column 63.0 2] $rtop R X2 Z2

# Row R: Miller and feed-forward capacitors, top plate first
mim CC1 30 14.25 $rtop R Z1 OUTP
mim CC2 30 47.75 $rtop R Z2 OUTN
mim CS1 7 69.5 $rtop R CMS OUTP
mim CS2 7 80.0 $rtop R CMS OUTN
tap p -3.5 85.0 [expr {$rtop + 1.0}] R VSS

# Row Na: current sinks and tail sources
set top 52.0
mos MS1 nfet_01v8 7 2 4 1.0 $top Na VSS OUTP NREF
mos MNR nfet_01v8 4 2 1 11.76 $top Na VSS NREF NREF
mos MT nfet_01v8 5.5 2 4 15.65 $top Na VSS TAIL NREF
mos MS2 nfet_01v8 7 2 4 26.41 $top Na VSS OUTN NREF
mos MET nfet_01v8 5 2 2 37.17 $top Na VSS ETAIL NREF
tap p -1.0 42.5 [expr {$top + 0.9}] Na VSS

# Rows Nb1 and Nb2: input pair as a common centroid with dummies at the ends
set unit_x {6.0 12.18 18.36 24.54 30.72 36.9}
array set unit_nets {
    A {TAIL D1 INP}
    B {TAIL D2 INN}
    D {VSS VSS VSS}
}
proc pair_row {row pattern top} {
    global unit_x unit_nets
    foreach kind $pattern x $unit_x {
        lassign $unit_nets($kind) snet dnet gnet
        mos ${kind}_${row}_[format %.0f $x] nfet_01v8_lvt 4 2 2 $x $top $row $snet $dnet $gnet
    }
}

set top 65.7
mos MC1 nfet_01v8_lvt 6 0.5 2 2.0 $top Nb1 D1 X1 VCASN
pair_row Nb1 {D A B B A D} $top
mos MC2 nfet_01v8_lvt 6 0.5 2 43.08 $top Nb1 D2 X2 VCASN
tap p -1.0 45.0 [expr {$top + 0.9}] Nb1 VSS

set top 80.1
pair_row Nb2 {D B A A B D} $top
mos ME1 nfet_01v8_lvt 4 2 1 43.08 $top Nb2 E1 CMC CMS
mos ME2 nfet_01v8_lvt 4 2 1 46.97 $top Nb2 E2 CMD VCM
mos MCB nfet_01v8_lvt 0.5 8 1 50.86 $top Nb2 TAIL VCASN VCASN
tap p -1.0 60.0 [expr {$top + 0.9}] Nb2 VSS

# Row P: second stages, matched loads and CMFB diodes, bias mirror
set top 100.6
mos MO1 pfet_01v8_lvt 5 1 4 1.0 $top P VDD OUTP X1
mos ML1 pfet_01v8_lvt 6 4 4 7.76 $top P VDD X1 CMC
mos MED1 pfet_01v8_lvt 6 4 2 26.52 $top P VDD CMC CMC
mos MED2 pfet_01v8_lvt 6 4 2 36.7 $top P VDD CMD CMD
mos ML2 pfet_01v8_lvt 6 4 4 46.88 $top P VDD X2 CMC
mos MO2 pfet_01v8_lvt 5 1 4 65.64 $top P VDD OUTN X2
mos MREF pfet_01v8_lvt 4 4 1 72.4 $top P VDD IREF IREF
mos MPN pfet_01v8_lvt 4 4 1 78.29 $top P VDD NREF IREF
mos MPC pfet_01v8_lvt 2 4 1 84.18 $top P VDD VCASN IREF
tap n -1.0 89.5 [expr {$top + 0.9}] P VDD
rect nwell -1.6 [expr {$top - 6.6}] 90.1 [expr {$top + 1.6}]

# Metal4 trunks that join a net's tracks across channels
array set trunk_x {
    VSS -1.0 OUTP 3.5 X1 5.0 D1 14.0 INP 15.5 TAIL 21.0
    CMS 27.0 INN 33.0 D2 35.0 ETAIL 41.0 E1 42.0 VCASN 44.5
    E2 50.0 CMC 52.0 CMD 55.5 X2 60.0 OUTN 63.0 NREF 70.0
}
foreach net [array names trunk_x] {
    set x $trunk_x($net)
    set ys {}
    foreach chan {R Na Nb1 Nb2 P} {
        if {[lsearch -exact $channel_nets($chan) $net] < 0} continue
        set ty [track_y $chan $net]
        lappend ys $ty
        lappend reach($chan,$net) $x
        via via3 $x $ty
    }
    set ys [lsort -real $ys]
    rect metal4 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# Metal3 tracks, each from its leftmost to its rightmost landing
foreach key [array names reach] {
    lassign [split $key ,] chan net
    set xs [lsort -real $reach($key)]
    set ty [track_y $chan $net]
    rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$ty - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$ty + 0.2}]
}

# Label the ports and the sense node on their tracks
set index 0
foreach {net chan} {VDD P VSS R INP Nb1 INN Nb1 OUTP R OUTN R VCM Nb2 IREF P} {
    set xs [lsort -real $reach($chan,$net)]
    set x [lindex $xs 0]
    set ty [track_y $chan $net]
    box [um [expr {$x - 0.2}]] [um [expr {$ty - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$ty + 0.2}]]
    label $net c metal3
    port make [incr index]
}
set x [lindex [lsort -real $reach(R,CMS)] 0]
set ty [track_y R CMS]
box [um [expr {$x - 0.2}]] [um [expr {$ty - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$ty + 0.2}]]
label CMS c metal3

# Write the layout
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "ota: %.2f um by %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
file mkdir [file dirname $out]
gds write $out
quit -noprompt
