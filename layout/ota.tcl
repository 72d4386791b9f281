# OTA core layout

# Each row of devices has a channel of metal3 tracks above it, one track per
# net, reached by metal2 stubs. Metal4 trunks join a net's tracks across
# channels. The two sides of the differential path are mirror images about
# the vertical line x = axis. Lengths are in um.

set out build/layout/ota.gds

drc off
snap internal
cellname create ota
load ota
tech unlock *

source [file join [file dirname [info script]] common.tcl]

set axis 45.0
proc at {offset} {
    global axis
    return [expr {$axis + $offset}]
}

# Channels: base y and the track order of each
# CMS runs between OUTP and OUTN so that it couples equally to both.
# CMS lies below CMC in Nb2 because their trunks share the axis.
set pitch 0.9
array set channel_base {R 34.8 Na 54.0 Nb1 67.7 Nb2 82.1 P 102.6}
array set channel_nets {
    R   {VSS OUTP CMS OUTN Z1 Z2 X1 X2 E1 E2 ETAIL}
    Na  {VSS NREF ETAIL OUTP OUTN TAIL}
    Nb1 {VSS TAIL D1 D2 INP INN VCASN X1 X2}
    Nb2 {VSS TAIL D1 D2 INP INN VCASN CMS CMD CMC VCM E1 E2}
    P   {VDD IREF NREF VCASN CMC CMD X1 X2 OUTP OUTN}
}

# Row R: resistor strings under the capacitors, mirrored pairs about the axis
set rtop 32.0
proc column {x0 count} {
    set xs {}
    for {set k 0} {$k < $count} {incr k} { lappend xs [expr {$x0 + 1.5 * $k}] }
    return $xs
}
reschain RE1 11.0 [column [at -32.0] 2] $rtop R E1 ETAIL
reschain RZ1 7.0 [column [at -27.0] 2] $rtop R Z1 X1
reschain RS1 27.5 [column [at -24.0] 16] $rtop R OUTP CMS
reschain RS2 27.5 [column [at 1.5] 16] $rtop R CMS OUTN
reschain RZ2 7.0 [column [at 25.5] 2] $rtop R X2 Z2
reschain RE2 11.0 [column [at 30.5] 2] $rtop R ETAIL E2

# Row R: sense capacitors between the Miller capacitors, top plate first
mim CC1 30 [at -27.5] $rtop R Z1 OUTP
mim CS1 7 [at -5.5] $rtop R CMS OUTP
mim_mirrored CS2 7 [at 5.5] $rtop R CMS OUTN
mim_mirrored CC2 30 [at 27.5] $rtop R Z2 OUTN
tap p [at -44.5] [at 44.5] [expr {$rtop + 1.0}] R VSS

# Row Na: tail source on the axis, output sinks either side
set top 52.0
mos MNR nfet_01v8 4 2 1 [at -19.23] $top Na VSS NREF NREF
mos MS1 nfet_01v8 7 2 4 [at -15.34] $top Na VSS OUTP NREF
mos MT nfet_01v8 5.5 2 4 [at -4.58] $top Na VSS TAIL NREF
mos MS2 nfet_01v8 7 2 4 [at 6.18] $top Na VSS OUTN NREF
mos MET nfet_01v8 5 2 2 [at 16.94] $top Na VSS ETAIL NREF
tap p [at -21.23] [at 22.5] [expr {$top + 0.9}] Na VSS

# Rows Nb1 and Nb2: input pair as a common centroid with dummies at the ends
set unit_x {}
for {set k 0} {$k < 6} {incr k} { lappend unit_x [at [expr {-17.74 + 6.18 * $k}]] }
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
mos MC1 nfet_01v8_lvt 6 0.5 2 [at -21.74] $top Nb1 D1 X1 VCASN
pair_row Nb1 {D A B B A D} $top
mos MC2 nfet_01v8_lvt 6 0.5 2 [at 20.16] $top Nb1 D2 X2 VCASN
tap p [at -24.74] [at 22.0] [expr {$top + 0.9}] Nb1 VSS

set top 80.1
pair_row Nb2 {D B A A B D} $top
mos ME1 nfet_01v8_lvt 4 2 1 [at 19.34] $top Nb2 E1 CMC CMS
mos ME2 nfet_01v8_lvt 4 2 1 [at 23.23] $top Nb2 E2 CMD VCM
mos MCB nfet_01v8_lvt 0.5 8 1 [at 27.12] $top Nb2 TAIL VCASN VCASN
tap p [at -23.0] [at 37.0] [expr {$top + 0.9}] Nb2 VSS

# Row P: first-stage loads and CMFB diodes as one common centroid of equal
# units, MED1 on the axis, with the second stages either side
set top 100.6
array set load_nets {
    ML1  {X1 CMC}
    ML2  {X2 CMC}
    MED1 {CMC CMC}
    MED2 {CMD CMD}
}
set load_pattern {ML1 ML2 ML2 ML1 MED2 MED1 MED1 MED2 ML1 ML2 ML2 ML1}
mos MO1 pfet_01v8_lvt 5 1 4 [at -41.3] $top P VDD OUTP X1
set k 0
foreach kind $load_pattern {
    lassign $load_nets($kind) dnet gnet
    mos ${kind}_$k pfet_01v8_lvt 6 4 1 [at [expr {-34.54 + 5.89 * $k}]] $top P VDD $dnet $gnet
    incr k
}
mos MO2 pfet_01v8_lvt 5 1 4 [at 36.14] $top P VDD OUTN X2
mos MREF pfet_01v8_lvt 4 4 1 [at 42.9] $top P VDD IREF IREF
mos MPN pfet_01v8_lvt 4 4 1 [at 48.79] $top P VDD NREF IREF
mos MPC pfet_01v8_lvt 2 4 1 [at 54.68] $top P VDD VCASN IREF
tap n [at -43.3] [at 60.0] [expr {$top + 0.9}] P VDD
rect nwell [at -43.9] [expr {$top - 6.6}] [at 60.6] [expr {$top + 1.6}]

# Metal4 trunks that join a net's tracks across channels
# CMC is taken 0.3 um left of the axis, clear of the gate via of MED1_6.
set trunk_offsets {
    VSS -44.5 OUTP -39.0 E1 -33.5 X1 -22.5 D1 -16.0 INP -11.0 TAIL -3.0
    CMS 0.0 CMC -0.3 CMD 3.0 INN 11.0 D2 16.0 X2 22.5 ETAIL -6.0
    E2 33.5 VCASN 26.0 OUTN 39.0 NREF 6.5
}
set trunk_xs {}
foreach {net offset} $trunk_offsets { lappend trunk_xs $net [at $offset] }
trunks {R Na Nb1 Nb2 P} $trunk_xs
tracks

# Label the ports and the sense node on their tracks
set index 0
foreach {net chan} {VDD P VSS R INP Nb1 INN Nb1 OUTP R OUTN R VCM Nb2 IREF P} {
    track_label $net $chan [incr index]
}
track_label CMS R 0

# Check the matched groups, then write the layout
check_centroids "input pair" A_* B_*
check_centroids "first-stage loads and CMFB diodes" ML1_* ML2_* MED1_* MED2_*
check_mirror "Miller capacitors" $axis CC1 CC2
check_mirror "sense capacitors" $axis CS1 CS2
check_mirror "sense resistors" $axis RS1_* RS2_*
check_mirror "zero resistors" $axis RZ1_* RZ2_*
check_mirror "CMFB degeneration" $axis RE1_* RE2_*
check_mirror "output stages" $axis MO1 MO2
check_mirror "output sinks" $axis MS1 MS2
check_mirror "cascodes" $axis MC1 MC2
write_cell ota $out
quit -noprompt
