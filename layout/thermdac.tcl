# Thermometer DAC layout

# Lengths are in um. The 64 units sit on a grid of 10 by 10 sites whose outer
# ring holds the dummies.

set out build/layout/thermdac.gds
set device_ceiling 240

drc off
snap internal
cellname create thermdac
load thermdac
tech unlock *

source [file join [file dirname [info script]] common.tcl]

# Unit map, top row first: code k puts units 0 to k-1 on VREFP.
# Units 2j and 2j+1 are mirrored through the centre, rings taken inside out.
set unit_map {
    56 54 52 50 48 46 44 42
    58 30 28 26 24 22 20 40
    60 32 12 10  8  6 18 38
    62 34 14  2  0  4 16 36
    37 17  5  1  3 15 35 63
    39 19  7  9 11 13 33 61
    41 21 23 25 27 29 31 59
    43 45 47 49 51 53 55 57
}
set expected {}
for {set k 0} {$k < 64} {incr k} { lappend expected $k }
if {[lsort -integer $unit_map] ne $expected} {
    error "unit map must hold units 0 to 63 once each"
}

# Sites and plates. The capacitor spacing is set by capm.11 (1.34 um from any
# other metal3), and the rows are 0.2 um further apart for the bottom-plate tabs.
set site_x 13.6
set site_y 13.8
set slot 3.4
proc site_x {i} { global site_x; return [expr {$i * $site_x}] }
proc site_y {j} { global site_y; return [expr {$j * $site_y}] }

# Channels: base y and the track order of each
set pitch 0.9
array set channel_base {BP -10.0 BN -17.5 TP 133.3 TN 140.8 R 62.1}
array set channel_nets {
    BP {VDD VREFP}
    BN {VREFN VSS}
    TP {VREFP VDD}
    TN {VSS VREFN}
    R  {TOP VCM VSS VDD RST RSTB}
}

# Draw a 12 um MIM capacitor by hand, so that no bottom-plate contact of the
# kit's generator sits beside the top plate
proc plate {name x y} {
    rect metal3 [expr {$x - 6.2}] [expr {$y - 6.2}] [expr {$x + 6.2}] [expr {$y + 6.2}]
    rect mimcap [expr {$x - 6.0}] [expr {$y - 6.0}] [expr {$x + 6.0}] [expr {$y + 6.0}]
    rect mimcc [expr {$x - 5.8}] [expr {$y - 5.8}] [expr {$x + 5.8}] [expr {$y + 5.8}]
    placed $name $x $y
}

# Place a one-finger transistor by its gate and the top of its diffusion
proc device {name kind w l x top} {
    global device_cells
    set key "$kind $w $l"
    if {![info exists device_cells($key)]} {
        set device_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$kind \
            w $w l $l nf 1 guard 0 topc 1 botc 0]
    }
    set yoff [expr {[string match pfet* $kind] ? -0.18 : -0.155}]
    box 0 0 0 0
    getcell $device_cells($key) child 0 0 parent [um $x] [um [expr {$top - $w / 2.0 - $yoff}]]
    identify $name
    placed $name $x [expr {$top - $w / 2.0}]
}

# Tie a switch's gate to a via on its left and its strips to vias beside it
proc switch_device {name kind x top gate_x} {
    device $name $kind 0.42 0.15 $x $top
    set gb [expr {[string match pfet* $kind] ? {0.205 0.435} : {0.16 0.39}}]
    lassign $gb gb0 gb1
    rect metal1 [expr {$gate_x - 0.18}] [expr {$top + $gb0}] $x [expr {$top + $gb1}]
    via via1 $gate_x [expr {$top + ($gb0 + $gb1) / 2.0}]
    set ym [expr {$top - 0.21}]
    rect metal1 [expr {$x - 0.98}] [expr {$ym - 0.13}] [expr {$x - 0.105}] [expr {$ym + 0.13}]
    rect metal1 [expr {$x + 0.105}] [expr {$ym - 0.13}] [expr {$x + 0.98}] [expr {$ym + 0.13}]
    via via1 [expr {$x - 0.8}] $ym
    via via1 [expr {$x + 0.8}] $ym
}

# Banks of switch pairs, below and above the array
array set bank {
    bottom {BP BN -12.0 -14.2 -11.2 -15.6 -12.8 -10.6 -19.0}
    top    {TP TN 136.62 138.82 135.23 139.63 134.8 137.4 143.2}
}

# Draw unit k's switch pair at x and run its bottom plate from the tab at y
proc switch_pair {side k x tab_y} {
    global bank
    lassign $bank($side) pchan nchan ptop ntop
    set end [lindex $bank($side) end]
    set gate_x [expr {$x - 1.5}]
    switch_device MP$k pfet_01v8 $x $ptop $gate_x
    switch_device MN$k nfet_01v8 $x $ntop $gate_x
    stub $pchan VREFP [expr {$x - 0.8}] [expr {$ptop - 0.21}]
    stub $nchan VREFN [expr {$x - 0.8}] [expr {$ntop - 0.21}]

    # Bottom plate from its tab to both drains
    set bx [expr {$x + 0.8}]
    via via2 $bx $tab_y
    rect metal2 [expr {$bx - 0.1}] $tab_y [expr {$bx + 0.1}] [expr {$ntop - 0.21}]

    # Gate line out to the bank's edge, labelled as a port
    rect metal2 [expr {$gate_x - 0.1}] [expr {$ptop + 0.32}] [expr {$gate_x + 0.1}] $end
    set ly [expr {$end < 0 ? $end : $end - 0.4}]
    box [um [expr {$gate_x - 0.1}]] [um $ly] [um [expr {$gate_x + 0.1}]] [um [expr {$ly + 0.4}]]
    label UB$k c metal2
    port make [expr {10 + $k}]
}

# Units, each with a metal3 tab for its via on the side of its bank
set n 0
foreach k $unit_map {
    set c [expr {$n % 8}]
    set r [expr {7 - $n / 8}]
    incr n
    set x [site_x [expr {$c + 1}]]
    set y [site_y [expr {$r + 1}]]
    plate C$k $x $y
    if {$r < 4} {
        set side bottom
        set s $r
        rect metal3 [expr {$x - 6.2}] [expr {$y - 6.45}] [expr {$x + 6.2}] [expr {$y - 6.2}]
        set tab_y [expr {$y - 6.26}]
    } else {
        set side top
        set s [expr {7 - $r}]
        rect metal3 [expr {$x - 6.2}] [expr {$y + 6.2}] [expr {$x + 6.2}] [expr {$y + 6.45}]
        set tab_y [expr {$y + 6.26}]
    }
    switch_pair $side $k [expr {$x + ($s - 1.5) * $slot}] $tab_y
}

# Taps and wells of the banks
foreach side {bottom top} {
    lassign $bank($side) pchan nchan ptop ntop ntap ptap well0 well1
    tap n -8.0 116.0 $ntap $pchan VDD
    tap p -8.0 116.0 $ptap $nchan VSS
    rect nwell -8.5 $well0 116.5 $well1
}

# Top plates: straps along each row and a spine up the fourth column. A strap
# across the central gap at the last column leads the top out to the reset
# switch; row 3's last strap is left out, so that the guard in the central gap
# still reaches the ring.
set exit_x [expr {[site_x 8] + 4.0}]
set exit_y [expr {4.5 * $site_y}]
for {set r 0} {$r < 8} {incr r} {
    set y [site_y [expr {$r + 1}]]
    for {set c 0} {$c < 7} {incr c} {
        if {$r == 3 && $c == 6} continue
        set x [site_x [expr {$c + 1}]]
        rect metal4 [expr {$x + 5.7}] [expr {$y - 0.15}] [expr {$x + $site_x - 5.7}] [expr {$y + 0.15}]
    }
    if {$r < 7} {
        set x [site_x 4]
        rect metal4 [expr {$x - 0.15}] [expr {$y + 5.7}] [expr {$x + 0.15}] [expr {$y + $site_y - 5.7}]
    }
}
rect metal4 [expr {$exit_x - 0.15}] [expr {[site_y 4] + 5.7}] [expr {$exit_x + 0.15}] [expr {[site_y 5] - 5.7}]
rect metal4 [expr {$exit_x - 0.15}] [expr {$exit_y - 0.15}] 132.15 [expr {$exit_y + 0.15}]
via via3 132.0 $exit_y
lappend reach(R,TOP) 132.0

# Paint a guard line along x or y between two ends, cut round the given points
proc guard_line {along fixed0 fixed1 start end cuts} {
    foreach cut [lsort -real $cuts] {
        if {$cut - 0.6 > $start} { guard_piece $along $fixed0 $fixed1 $start [expr {$cut - 0.6}] }
        set start [expr {$cut + 0.6}]
    }
    if {$end > $start} { guard_piece $along $fixed0 $fixed1 $start $end }
}
proc guard_piece {along fixed0 fixed1 start end} {
    if {$along eq "y"} {
        rect metal4 $fixed0 $start $fixed1 $end
    } else {
        rect metal4 $start $fixed0 $end $fixed1
    }
}

# Guard in the gaps between plates, 0.45 um from the top metal and joined to
# the dummies. It takes the fringe of the plates' edges, which the extraction
# otherwise puts on the substrate.
set low [expr {[site_y 0] + 6.25}]
set high [expr {[site_y 9] - 6.25}]
set left [expr {[site_x 0] + 6.25}]
set right [expr {[site_x 9] - 6.25}]
for {set c 0} {$c <= 8} {incr c} {
    set x0 [expr {$c == 0 ? [site_x 0] + 5.7 : [site_x $c] + 6.25}]
    set x1 [expr {$c == 8 ? [site_x 9] - 5.7 : [site_x [expr {$c + 1}]] - 6.25}]
    set cuts {}
    if {$c > 0 && $c < 8} {
        for {set r 0} {$r < 8} {incr r} {
            if {!($r == 3 && $c == 7)} { lappend cuts [site_y [expr {$r + 1}]] }
        }
    }
    if {$c == 8} { lappend cuts $exit_y }
    if {$c == 0 || $c == 8} {
        guard_line y $x0 $x1 [expr {[site_y 1] - 5.8}] [expr {[site_y 8] + 5.8}] $cuts
    } else {
        guard_line y $x0 $x1 $low $high $cuts
    }
}
for {set g 0} {$g <= 8} {incr g} {
    set y0 [expr {$g == 0 ? [site_y 0] + 5.7 : [site_y $g] + 6.25}]
    set y1 [expr {$g == 8 ? [site_y 9] - 5.7 : [site_y [expr {$g + 1}]] - 6.25}]
    set cuts {}
    set end $right
    if {$g > 0 && $g < 8} { lappend cuts [site_x 4] }
    if {$g == 4} { set end [expr {$exit_x - 0.6}] }
    guard_line x $y0 $y1 $left $end $cuts
}

# Dummies: both plates on GUARD through an outward tab, joined round the ring
# except across the top exit
set dummy 0
for {set j 0} {$j < 10} {incr j} {
    for {set i 0} {$i < 10} {incr i} {
        if {$i > 0 && $i < 9 && $j > 0 && $j < 9} continue
        set x [site_x $i]
        set y [site_y $j]
        plate D$dummy $x $y
        incr dummy
        if {$j == 0 || $j == 9} {
            set dir [expr {$j == 0 ? -1 : 1}]
            rect metal3 [expr {$x - 1.0}] [expr {$y + $dir * 6.2}] [expr {$x + 1.0}] [expr {$y + $dir * 7.2}]
            rect metal4 [expr {$x - 0.3}] [expr {$y + $dir * 5.7}] [expr {$x + 0.3}] [expr {$y + $dir * 7.0}]
            via via3 $x [expr {$y + $dir * 6.75}]
        } else {
            set dir [expr {$i == 0 ? -1 : 1}]
            rect metal3 [expr {$x + $dir * 6.2}] [expr {$y - 1.0}] [expr {$x + $dir * 7.2}] [expr {$y + 1.0}]
            rect metal4 [expr {$x + $dir * 5.7}] [expr {$y - 0.3}] [expr {$x + $dir * 7.0}] [expr {$y + 0.3}]
            via via3 [expr {$x + $dir * 6.75}] $y
        }
        if {($j == 0 || $j == 9) && $i < 9} {
            rect metal4 [expr {$x + 5.7}] [expr {$y - 0.3}] [expr {$x + $site_x - 5.7}] [expr {$y + 0.3}]
        }
        if {($i == 0 || $i == 9) && $j < 9 && !($i == 9 && $j == 4)} {
            rect metal4 [expr {$x - 0.3}] [expr {$y + 5.7}] [expr {$x + 0.3}] [expr {$y + $site_y - 5.7}]
        }
    }
}

# Reset switch to VCM beside the top exit, with its own taps
set rtop 60.1
set rx 133.0
device MNR nfet_01v8_lvt 2 0.15 [expr {$rx + 0.22}] $rtop
rect metal1 [expr {$rx - 0.9}] [expr {$rtop + 0.16}] [expr {$rx + 0.275}] [expr {$rtop + 0.39}]
via via1 [expr {$rx - 0.6}] [expr {$rtop + 0.275}]
stub R RST [expr {$rx - 0.6}] [expr {$rtop + 0.275}]
via via1 $rx [expr {$rtop - 0.35}]
stub R VCM $rx [expr {$rtop - 0.35}]
via via1 [expr {$rx + 0.44}] [expr {$rtop - 1.65}]
stub R TOP [expr {$rx + 0.44}] [expr {$rtop - 1.65}]
tap p 130.2 131.4 [expr {$rtop + 0.9}] R VSS

set px 136.0
device MPR pfet_01v8_lvt 2 0.35 [expr {$px + 0.32}] $rtop
rect metal1 [expr {$px - 0.9}] [expr {$rtop + 0.205}] [expr {$px + 0.475}] [expr {$rtop + 0.435}]
via via1 [expr {$px - 0.6}] [expr {$rtop + 0.32}]
stub R RSTB [expr {$px - 0.6}] [expr {$rtop + 0.32}]
via via1 $px [expr {$rtop - 0.35}]
stub R VCM $px [expr {$rtop - 0.35}]
via via1 [expr {$px + 0.64}] [expr {$rtop - 0.35}]
stub R TOP [expr {$px + 0.64}] [expr {$rtop - 0.35}]
tap n 137.0 138.0 [expr {$rtop + 0.9}] R VDD
rect nwell 134.5 [expr {$rtop - 2.6}] 138.4 [expr {$rtop + 1.5}]

# Supply and reference trunks round the array, then every track
trunks {BP BN TP TN R} {VREFN -12.5 VREFP -11.0 VDD 141.0 VSS 142.5}
tracks

# Label the ports in the symbol's order
set index 0
foreach {net chan} {VDD R VSS R VREFP BP VREFN BN VCM R TOP R} {
    track_label $net $chan [incr index]
}
set gx [expr {[site_x 9] + 6.0}]
set gy [site_y 5]
box [um [expr {$gx - 0.1}]] [um [expr {$gy - 0.1}]] [um [expr {$gx + 0.1}]] [um [expr {$gy + 0.1}]]
label GUARD c metal4
port make [incr index]
track_label RST R [incr index]
track_label RSTB R [incr index]

# Check the thermometer's centroids at the breakpoint codes
proc units {count} {
    set names {}
    for {set k 0} {$k < $count} {incr k} { lappend names C$k }
    return $names
}
check_named_centroids "thermometer" [list \
    "all units" [units 64] "code 8" [units 8] "code 32" [units 32] "code 56" [units 56]]

# Hold the extracted device count under the ceiling
check_device_count thermdac $device_ceiling $out

# Write the layout
write_cell thermdac $out
quit -noprompt
