# Layout helpers shared by the drawn cells

# A script that sources this file sets pitch, channel_base and channel_nets
# before it places anything: each row of devices has a channel of metal3
# tracks above it, one track per net, reached by metal2 stubs. Lengths are in um.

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

# Keep each placed device's centre for the centroid checks
proc placed {name cx cy} {
    global placement
    set placement($name) [list $cx $cy]
}

# Find the y of a net's track in a channel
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
    placed $name [expr {$x + $span / 2.0}] [expr {$top - $w / 2.0}]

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
        placed ${name}_$k $x $cy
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
    placed $name $cx $cy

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

# Join a net's tracks across channels with a metal4 trunk at each given x
proc trunks {chans xs} {
    global channel_nets reach
    foreach {net x} $xs {
        set ys {}
        foreach chan $chans {
            if {[lsearch -exact $channel_nets($chan) $net] < 0} continue
            set ty [track_y $chan $net]
            lappend ys $ty
            lappend reach($chan,$net) $x
            via via3 $x $ty
        }
        set ys [lsort -real $ys]
        rect metal4 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    }
}

# Draw every metal3 track from its leftmost to its rightmost landing
proc tracks {} {
    global reach
    foreach key [array names reach] {
        lassign [split $key ,] chan net
        set xs [lsort -real $reach($key)]
        set ty [track_y $chan $net]
        rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$ty - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$ty + 0.2}]
    }
}

# Label a net on its track at the leftmost landing, as a port when index > 0
proc track_label {net chan index} {
    global reach
    set x [lindex [lsort -real $reach($chan,$net)] 0]
    set ty [track_y $chan $net]
    box [um [expr {$x - 0.2}]] [um [expr {$ty - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$ty + 0.2}]]
    label $net c metal3
    if {$index > 0} { port make $index }
}

# Centroid of the devices whose names match a pattern
proc centroid {pattern} {
    global placement
    set names [array names placement $pattern]
    if {[llength $names] == 0} { error "centroid: no device matches $pattern" }
    return [centroid_of $names]
}

# Stop unless every group of a matched set shares one centroid within 1 nm
proc check_centroids {set_name args} {
    lassign [centroid [lindex $args 0]] x0 y0
    foreach pattern $args {
        lassign [centroid $pattern] x y count
        if {abs($x - $x0) > 0.001 || abs($y - $y0) > 0.001} {
            set message [format "centroid check failed: %s group %s at (%.3f, %.3f) um, group %s at (%.3f, %.3f) um" \
                $set_name $pattern $x $y [lindex $args 0] $x0 $y0]
            puts $message
            error $message
        }
    }
    puts [format "centroids of %s: (%.3f, %.3f) um for %s" $set_name $x0 $y0 [join $args ", "]]
}

# Report the cell's size and write its GDS
proc write_cell {name out} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "%s: %.2f um by %.2f um" $name [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
    file mkdir [file dirname $out]
    gds write $out
}

# Place a MIM capacitor as the mirror image of one that mim places at the same centre
proc mim_mirrored {name size cx top chan topnet botnet} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    set cy [expr {$top - $size / 2.0 - 0.2}]
    box 0 0 0 0
    getcell $cell h child 0 0 parent [um $cx] [um $cy]
    identify $name
    placed $name $cx $cy

    # Bring the bottom plate up through a metal3 tab
    set xb [expr {$cx + $size / 2.0}]
    rect metal3 [expr {$xb - 0.2}] [expr {$top - 0.1}] [expr {$xb + 0.2}] [expr {$top + 0.8}]
    via via2 $xb [expr {$top + 0.6}]
    stub $chan $botnet $xb [expr {$top + 0.6}]

    # Bring the top plate up through a metal4 tab
    set xt [expr {$cx + 1.0}]
    rect metal4 [expr {$xt - 0.3}] [expr {$cy + $size / 2.0 - 0.5}] [expr {$xt + 0.3}] [expr {$top + 1.6}]
    via via3 $xt [expr {$top + 1.4}]
    via via2 $xt [expr {$top + 1.4}]
    rect metal3 [expr {$xt - 0.35}] [expr {$top + 1.15}] [expr {$xt + 0.35}] [expr {$top + 1.65}]
    stub $chan $topnet $xt [expr {$top + 1.4}]
}

# Stop unless two groups are mirror images about the vertical line x = axis within 1 nm
proc check_mirror {set_name axis left right} {
    global placement
    set left_names [lsort [array names placement $left]]
    set right_names [lsort [array names placement $right]]
    if {[llength $left_names] == 0 || [llength $left_names] != [llength $right_names]} {
        set message [format "mirror check failed: %s has %d devices in %s and %d in %s" \
            $set_name [llength $left_names] $left [llength $right_names] $right]
        puts $message
        error $message
    }
    foreach name $left_names {
        lassign $placement($name) x y
        set image {}
        foreach other $right_names {
            lassign $placement($other) ox oy
            if {abs($ox + $x - 2.0 * $axis) <= 0.001 && abs($oy - $y) <= 0.001} {
                set image $other
                break
            }
        }
        if {$image eq ""} {
            set message [format "mirror check failed: %s device %s at (%.3f, %.3f) um has no image in %s about x = %.3f um" \
                $set_name $name $x $y $right $axis]
            puts $message
            error $message
        }
    }
    puts [format "mirror of %s: %s and %s about x = %.3f um" $set_name $left $right $axis]
}

# Centroid of the devices named in a list
proc centroid_of {names} {
    global placement
    if {[llength $names] == 0} { error "centroid_of: empty group" }
    set sx 0.0
    set sy 0.0
    foreach name $names {
        if {![info exists placement($name)]} { error "centroid_of: $name was never placed" }
        lassign $placement($name) x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set count [llength $names]
    return [list [expr {$sx / $count}] [expr {$sy / $count}] $count]
}

# Stop unless every named group of a set shares the first group's centroid within 1 nm
proc check_named_centroids {set_name groups} {
    lassign $groups first_label first_names
    lassign [centroid_of $first_names] x0 y0
    foreach {label names} $groups {
        lassign [centroid_of $names] x y count
        if {abs($x - $x0) > 0.001 || abs($y - $y0) > 0.001} {
            set message [format "centroid check failed: %s group %s at (%.3f, %.3f) um, group %s at (%.3f, %.3f) um" \
                $set_name $label $x $y $first_label $x0 $y0]
            puts $message
            error $message
        }
    }
    set labels {}
    foreach {label names} $groups { lappend labels $label }
    puts [format "centroids of %s: (%.3f, %.3f) um for %s" $set_name $x0 $y0 [join $labels ", "]]
}

# Extract a flat copy of a cell once and stop unless it holds 1 to ceiling devices
proc check_device_count {cell ceiling out} {
    set root [pwd]
    set extract_dir [file join $root [file dirname $out] ${cell}_extract]
    file mkdir $extract_dir
    flatten ${cell}_flat
    load ${cell}_flat
    cd $extract_dir
    extract all
    ext2spice lvs
    ext2spice
    cd $root
    set spice [open [file join $extract_dir ${cell}_flat.spice]]
    set devices 0
    foreach line [split [read $spice] \n] {
        if {[regexp {^[Xx]} $line]} { incr devices }
    }
    close $spice
    puts "extracted devices: $devices, ceiling $ceiling"
    if {$devices == 0 || $devices > $ceiling} {
        error "extracted device count $devices is outside 1 to $ceiling"
    }
    load $cell
}
