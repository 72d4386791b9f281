# Reference buffer layout

# Rows of devices, each with a channel of metal3 tracks, and metal4 trunks
# that join a net's tracks across channels. The degeneration resistors and
# both capacitors form a column at the left edge. Lengths are in um.

set out build/layout/refbuf.gds
set device_ceiling 60

drc off
snap internal
cellname create refbuf
load refbuf
tech unlock *

source [file join [file dirname [info script]] common.tcl]

# Channels: base y and the track order of each
# The two sides of the fold and of the mirror never take neighbouring
# tracks, and an empty slot (gap) keeps the fold nodes 1.8 um from the next
# track, because their wiring sets the phase margin at ss with low resistors.
set pitch 0.9
array set channel_base {N 10.0 K 52.0 G 39.6 S2 60.5 Fc 86.0 Fd 113.9 Fa 141.8 Fb 168.0 E 201.2 C 56.8 C2 72.8}
array set channel_nets {
    N  {VSS M NB X PC F1 gap1 TAIL gap2 F2 OUT S1 Z S2}
    K  {F1 VDD F2 M PC X}
    G  {TAIL IN OUT}
    S2 {F1 gap1 TAIL gap2 F2}
    Fc {VDD IREF F1A F2A F1 gap1 F2}
    Fd {VDD IREF F1A F2A F1 gap1 F2}
    Fa {VDD IREF F1A F2A}
    Fb {VDD IREF F1A F2A}
    E  {VDD IREF NB PC OUT N1}
    C  {Z X}
    C2 {IREF VDD}
}
set edge 123.5

# Bias and mirror row
set top 8.0
mos MN6 nfet_01v8 4 5 1 44.5 $top N S1 M M
mos MN7 nfet_01v8 4 5 1 51.4 $top N S2 X M
mos MN8 nfet_01v8 6 1 2 58.3 $top N VSS OUT X
mos MN1 nfet_01v8 4 8 1 62.5 $top N VSS NB NB
mos MN2 nfet_01v8 2 8 1 72.4 $top N VSS PC NB
mos MN3 nfet_01v8 2 8 4 82.3 $top N VSS TAIL NB
tap p 41.0 117.0 [expr {$top + 0.9}] N VSS

# Degeneration and zero resistors, terminals at the bottom into channel N.
# The kit has no generator of its own for 1 um wide high-resistance poly, so
# the 0.35 um generator draws it at w = 1, which extracts as res_high_po.
set res_bottom 23.0
set res_cells {}
proc resistor {name w l x} {
    global res_bottom res_cells
    set key "$w $l"
    if {![dict exists $res_cells $key]} {
        dict set res_cells $key [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
            w $w l $l guard 0]
    }
    set cy [expr {$res_bottom + $l / 2.0}]
    box 0 0 0 0
    getcell [dict get $res_cells $key] child 0 0 parent [um $x] [um $cy]
    identify $name
    placed $name $x $cy
    return [list [expr {$res_bottom - 1.0}] [expr {$res_bottom + $l + 1.0}]]
}
proc res_x {k} { return [expr {-4.0 + 3.5 * $k}] }

# Interleave RS1 and RS2 as D A B B A D, each side two 150 um segments
set rs_pattern {D RS1 RS2 RS2 RS1 D}
set count 0
foreach kind $rs_pattern {
    set x [res_x $count]
    lassign [resistor ${kind}_$count 1.0 150 $x] low high
    set head($count) [list $x $low $high]
    incr count
}

# Join each side's segments at the top: RS1 over the RS2 heads in metal2
lassign $head(1) x1 low high
lassign $head(4) x4
via via1 $x1 $high
via via1 $x4 $high
rect metal2 [expr {$x1 - 0.13}] [expr {$high - 0.15}] [expr {$x4 + 0.13}] [expr {$high + 0.15}]
lassign $head(2) x2
lassign $head(3) x3
rect metal1 [expr {$x2 - 0.125}] [expr {$high - 0.15}] [expr {$x3 + 0.125}] [expr {$high + 0.15}]

# Tie each end to its track
foreach {k net} {1 S1 4 VSS 2 S2 3 VSS 0 VSS 5 VSS} {
    lassign $head($k) x low
    via via1 $x $low
    stub N $net $x $low
}

# Short the dummies end to end over their own bodies
foreach k {0 5} {
    lassign $head($k) x low high
    rect metal1 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
}

# Zero resistor in two segments joined at the top
lassign [resistor RZ_0 0.35 17 [res_x 6]] low high
lassign [resistor RZ_1 0.35 17 [res_x 7]] low high
rect metal1 [expr {[res_x 6] - 0.125}] [expr {$high - 0.15}] [expr {[res_x 7] + 0.125}] [expr {$high + 0.15}]
via via1 [res_x 6] $low
stub N OUT [res_x 6] $low
via via1 [res_x 7] $low
stub N Z [res_x 7] $low

# Capacitors over the resistor column
mim XCC 28 8.0 54.0 C X Z
mim XCB 10 8.0 70.0 C2 IREF VDD

# Cascodes beside the pair, in a pocket of the PMOS well, so that the fold
# and mirror nodes stay short
set top 50.0
mos MP5 pfet_01v8 4 1 1 48.0 $top K F1 M PC
mos MP6 pfet_01v8 4 1 1 52.0 $top K F2 X PC
tap n 45.5 56.0 [expr {$top + 0.9}] K VDD
rect nwell 41.4 [expr {$top - 5.6}] 66.53 58.4

# Input pair: unit cells of 14/7 in an isolated p-well on TAIL, two rows
# that face each other with their gates, D A B B A D below and D B A A B D
# above. Only gate lines run between the rows, so IN lies between the TAIL
# and OUT tracks there and leaves the cell at its right edge.
set pair_x 68.0
set pair_pitch 8.9
set pair_w 14
set pair_l 7
set low_top 38.3
set high_bottom 42.8
# Contacts and first metal cover only the middle fifth of each strip, since
# full strips beside the gate put about 1.2 fF of wiring between gate and
# drain in every unit.
set pair_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w $pair_w l $pair_l nf 1 guard 0 topc 1 botc 0 diffcov 20 viasrc 20 viadrn 20]
set pair_span [expr {$pair_l + 0.29}]
array set pair_nets {
    A {TAIL F1 OUT}
    B {TAIL F2 IN}
    D {TAIL TAIL TAIL}
}

# Place one unit: the lower row keeps its gate on top, the upper row is
# flipped so that its gate faces down
proc pair_unit {row k kind} {
    global pair_x pair_pitch pair_w pair_cell pair_span pair_nets low_top high_bottom
    lassign $pair_nets($kind) snet dnet gnet
    set x [expr {$pair_x + $k * $pair_pitch}]
    set cx [expr {$x + $pair_span / 2.0}]
    set name ${kind}_${row}_$k
    box 0 0 0 0
    if {$row eq "low"} {
        set cy [expr {$low_top - $pair_w / 2.0}]
        getcell $pair_cell child 0 0 parent [um $cx] [um [expr {$cy + 0.155}]]
        set gy [expr {$low_top + 0.275}]
        set gx [expr {$cx - 1.5}]
        set chan N
    } else {
        set cy [expr {$high_bottom + $pair_w / 2.0}]
        getcell $pair_cell v child 0 0 parent [um $cx] [um [expr {$cy - 0.155}]]
        set gy [expr {$high_bottom - 0.275}]
        set gx [expr {$cx + 1.5}]
        set chan S2
    }
    identify $name
    placed $name $cx $cy

    # Source out along its strip, drain out 0.75 um clear of the gate, gate inward
    via via1 $x $cy
    stub $chan $snet $x $cy
    set dx [expr {$x + $pair_span}]
    via via1 $dx $cy
    rect metal2 $dx [expr {$cy - 0.13}] [expr {$dx + 0.75}] [expr {$cy + 0.13}]
    stub $chan $dnet [expr {$dx + 0.75}] $cy
    via via1 $gx $gy
    stub G $gnet $gx $gy
}

set k 0
foreach kind {D A B B A D} {
    pair_unit low $k $kind
    incr k
}
set k 0
foreach kind {D B A A B D} {
    pair_unit high $k $kind
    incr k
}

# Well taps on TAIL above and below the pair
tap p 69.0 120.0 23.3 N TAIL
tap p 69.0 120.0 57.6 S2 TAIL

# Isolated p-well: deep n-well with an n-well ring that joins the PMOS well
set dnwell {65.5 21.5 122.3 59.4}
lassign $dnwell dx1 dy1 dx2 dy2
rect dnwell $dx1 $dy1 $dx2 $dy2
rect pwell [expr {$dx1 + 1.03}] [expr {$dy1 + 1.03}] [expr {$dx2 - 1.03}] [expr {$dy2 - 1.03}]
rect nwell [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy1 + 1.03}]
rect nwell [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx1 + 1.03}] [expr {$dy2 + 0.4}]
rect nwell [expr {$dx2 - 1.03}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy2 + 0.4}]

# Fold sources: 20/18 units, MP3 and MP4 in rows a and b, MP3B and MP4B in
# rows c and d, each pair of rows a common centroid. Each row has a tap
# strip above and below, because the 20 um fingers are too long for one.
set fold_x 44.5
set fold_pitch 19.9

# Place one fold unit with contacts on the middle fifth of its strips and
# its drain taken out 0.75 um clear of the gate. Full strips would put about
# 1.8 fF from gate to drain and 0.9 fF from drain to well on each unit, all
# of it on the fold nodes.
set fold_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 20 l 18 nf 1 guard 0 topc 1 botc 0 diffcov 20 viasrc 20 viadrn 20]
proc fold_unit {name x top chan snet dnet} {
    global fold_cell
    set span 18.29
    set cy [expr {$top - 10.0}]
    box 0 0 0 0
    getcell $fold_cell child 0 0 parent [um [expr {$x + $span / 2.0}]] [um [expr {$cy + 0.18}]]
    identify $name
    placed $name [expr {$x + $span / 2.0}] $cy

    # Source along its strip, drain beside it
    via via1 $x $cy
    stub $chan $snet $x $cy
    set dx [expr {$x + $span}]
    via via1 $dx $cy
    rect metal2 $dx [expr {$cy - 0.13}] [expr {$dx + 0.75}] [expr {$cy + 0.13}]
    stub $chan $dnet [expr {$dx + 0.75}] $cy

    # Gate tied at the middle of its contact
    set gx [expr {$x + $span / 2.0}]
    set gy [expr {$top + 0.32}]
    via via1 $gx $gy
    stub $chan IREF $gx $gy
}
array set fold_nets {
    MP3  {VDD F1A}
    MP4  {VDD F2A}
    MP3B {F1A F1}
    MP4B {F2A F2}
}
proc fold_row {row pattern top} {
    global fold_x fold_pitch fold_nets
    set k 0
    foreach kind $pattern {
        lassign $fold_nets($kind) snet dnet
        fold_unit ${kind}_${row}$k [expr {$fold_x + $k * $fold_pitch}] $top F$row $snet $dnet
        incr k
    }
    tap n 42.0 122.0 [expr {$top + 0.9}] F$row VDD
    tap n 42.0 122.0 [expr {$top - 20 - 1.07}] F$row VDD
}
fold_row c {MP3B MP4B MP4B MP3B} 84.0
fold_row d {MP4B MP3B MP3B MP4B} 111.9
fold_row a {MP3 MP4 MP4 MP3} 139.8
fold_row b {MP4 MP3 MP3 MP4} 166.0

# Bias, cascode and output load row
set top 199.2
mos MP2 pfet_01v8 0.42 10 1 44.5 $top E VDD PC PC
mos MP0 pfet_01v8 8 6 1 56.4 $top E VDD IREF IREF
mos MP1 pfet_01v8 16 9 1 64.3 $top E VDD N1 IREF
mos MP1B pfet_01v8 16 9 1 75.2 $top E N1 NB IREF
mos MP7 pfet_01v8 27 6 2 86.1 $top E VDD OUT IREF
tap n 42.0 100.0 [expr {$top + 0.9}] E VDD
tap n 42.0 100.0 [expr {$top - 27 - 1.07}] E VDD
rect nwell 41.4 [expr {$dy2 - 1.03}] [expr {$dx2 + 0.4}] [expr {$top + 1.6}]

# Metal4 trunks that join a net's tracks across channels
# The fold and mirror nodes take their trunks beside the cascodes, where
# their tracks are shortest, and F1 and F2 keep 3 um apart
set trunk_xs {
    Z 23.5 X 24.6 NB 25.7 PC 27.9 TAIL 29.0 OUT 30.1
    F1A 38.9 F2A 40.0 IREF 41.1 VDD 42.2 M 46.5 F1 60.0 F2 63.0
}
trunks {N K G S2 Fc Fd Fa Fb E C C2} $trunk_xs

# Run the guards beside IN to the edge, then draw IN at minimum width
lappend reach(G,TAIL) [expr {$edge - 0.3}]
lappend reach(G,OUT) [expr {$edge - 0.3}]
set in_y [track_y G IN]
set in_x [lindex [lsort -real $reach(G,IN)] 0]
unset reach(G,IN)
tracks
rect metal3 [expr {$in_x - 0.3}] [expr {$in_y - 0.15}] $edge [expr {$in_y + 0.15}]

# Shield IN from the well ring and the substrate with TAIL where it leaves
set tail_y [track_y G TAIL]
rect metal2 120.6 [expr {$tail_y - 0.2}] $edge [expr {$in_y + 0.5}]
via via2 [expr {$edge - 0.3}] $tail_y

# Label the ports in the symbol's order
track_label VDD E 1
track_label VSS N 2
box [um [expr {$edge - 0.3}]] [um [expr {$in_y - 0.15}]] [um $edge] [um [expr {$in_y + 0.15}]]
label IN c metal3
port make 3
track_label OUT N 4
track_label IREF E 5

# Check the matched groups
check_centroids "input pair" A_* B_*
check_centroids "fold sources" MP3_* MP4_*
check_centroids "fold cascade halves" MP3B_* MP4B_*
check_centroids "fold sides" MP3* MP4*
check_centroids "degeneration resistors" RS1_* RS2_*
check_mirror "mirror pair" 50.595 MN6 MN7
check_mirror "cascodes" 50.645 MP5 MP6

# Hold the extracted device count under the ceiling
check_device_count refbuf $device_ceiling $out

# Write the layout
write_cell refbuf $out
quit -noprompt
