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

source [file join [file dirname [info script]] common.tcl]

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
trunks {R Na Nb1 Nb2 P} {
    VSS -1.0 OUTP 3.5 X1 5.0 D1 14.0 INP 15.5 TAIL 21.0
    CMS 27.0 INN 33.0 D2 35.0 ETAIL 41.0 E1 42.0 VCASN 44.5
    E2 50.0 CMC 52.0 CMD 55.5 X2 60.0 OUTN 63.0 NREF 70.0
}
tracks

# Label the ports and the sense node on their tracks
set index 0
foreach {net chan} {VDD P VSS R INP Nb1 INN Nb1 OUTP R OUTN R VCM Nb2 IREF P} {
    track_label $net $chan [incr index]
}
track_label CMS R 0

# Check the matched groups, then write the layout
check_centroids "input pair" A_* B_*
write_cell ota $out
quit -noprompt
