# pavcsa device placement and hand routing

# Exit points of every drawn device, keyed by device and net, each a list of
# x y pairs on metal2 at the device's left and right edges.
array set exits {}

# keep an exit point
proc keep {device net x y} {
    global exits
    lappend exits($device,$net) [list $x $y]
}

# exit of a device on a net, left or right
proc at {device net {side left}} {
    global exits
    if {![info exists exits($device,$net)]} {error "$device has no exit on $net"}
    set points [lsort -real -index 0 $exits($device,$net)]
    return [lindex $points [expr {$side eq "left" ? 0 : "end"}]]
}

# Route on metal2 across and metal3 up and down, through a list of corners.
# Both ends sit on metal2.
proc route {args} {
    set points {}
    foreach {x y} $args {lappend points [list $x $y]}
    set count [llength $points]
    for {set index 0} {$index < $count - 1} {incr index} {
        lassign [lindex $points $index] x0 y0
        lassign [lindex $points [expr {$index + 1}]] x1 y1
        if {abs($y1 - $y0) < 1e-6} {
            wire m2 0.4 $x0 $y0 $x1 $y1
        } elseif {abs($x1 - $x0) < 1e-6} {
            wire m3 0.4 $x0 $y0 $x1 $y1
            stack m2 m3 $x0 $y0
            stack m2 m3 $x1 $y1
        } else {
            error "route: corner $x0 $y0 to $x1 $y1 is not straight"
        }
    }
}

# metal3 column from y0 through the tracks of a net in each device
proc column {net x y0 devices} {
    set ys [list $y0]
    foreach device $devices {lappend ys [lindex [at $device $net] 1]}
    set ys [lsort -real -unique $ys]
    foreach y $ys {stack m2 m3 $x $y}
    wire m3 0.4 $x [lindex $ys 0] $x [lindex $ys end]
}

# Exit of a device moved sideways by dx on metal2, so that two exits at one
# edge can rise on separate metal3 columns. A moved exit is the gate's, which
# lies above the strips where a net is both. Returns the new point.
proc tap {device net {side left} {dx 0}} {
    global exits
    lassign [at $device $net $side] edge
    set ys {}
    foreach point $exits($device,$net) {
        if {abs([lindex $point 0] - $edge) < 1e-6} {lappend ys [lindex $point 1]}
    }
    set ys [lsort -real $ys]
    set y [lindex $ys [expr {$dx != 0 ? "end" : 0}]]
    if {$dx != 0} {wire m2 0.4 $edge $y [expr {$edge + $dx}] $y}
    return [list [expr {$edge + $dx}] $y]
}

# Join metal2 points to a metal2 lane at y, each by a metal3 column.
proc lane {y points} {
    set xs {}
    foreach point $points {
        lassign $point x y0
        lappend xs $x
        if {abs($y0 - $y) < 1e-6} continue
        wire m3 0.4 $x $y0 $x $y
        stack m2 m3 $x $y0
        stack m2 m3 $x $y
    }
    set xs [lsort -real $xs]
    wire m2 0.4 [lindex $xs 0] $y [lindex $xs end] $y
}

# drop a metal2 point onto a metal1 rail below it
proc drop {x y rail_y} {
    via via1 $x $y
    wire m1 0.4 $x $y $x $rail_y
}

# supply rail under a row, on metal1, for rings whose bottom edge sits at base
proc rail {x0 x1 base} {
    rect m1 $x0 [expr {$base - 1.3}] $x1 [expr {$base + 0.1}]
}

# MOS device from the kit's generator with its left edge at x and the bottom of
# its guard ring on the rail at base. One gate net for each finger, one net for
# each strip (empty for an inner strip that needs none). With dummies, an extra
# finger at each end has its gate and both strips on the outer strip's net.
proc mos {name model w l gates strips x base {dummies 0} {slots {}}} {
    set pfet [string match pfet* $model]
    set pad [expr {$pfet ? 0.32 : 0.275}]
    if {[llength $gates] == 1 && [llength $strips] > 2} {
        set gates [lrepeat [expr {[llength $strips] - 1}] [lindex $gates 0]]
    }
    if {$dummies} {
        set gates [list = {*}$gates =]
        set strips [list [lindex $strips 0] {*}$strips [lindex $strips end]]
    }
    set nf [llength $gates]
    if {[llength $strips] != $nf + 1} {error "$name: $nf fingers need [expr {$nf + 1}] strips"}
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf $nf guard 1 viagb 100]
    lassign [measure $cell] half half_height
    set pitch [expr {(2.0 * $half - 1.67) / $nf}]
    set xc [expr {$x + $half}]
    set yc [expr {$base + $half_height - 0.265}]
    place $cell $name $xc $yc
    set left [expr {$xc - $half - 0.6}]
    set right [expr {$xc + $half + 0.6}]

    # strap the strips on metal2 tracks
    set nets $slots
    foreach net $strips {
        if {$net ne "" && $net ni $nets} {lappend nets $net}
    }
    if {$nf > 1 && $w >= 2} {
        set reach [expr {$w / 2.0 - 0.35}]
        set count [llength $nets]
        set step [expr {$count > 1 ? 2.0 * $reach / ($count - 1) : 0}]
        if {$count > 1 && $step < 0.65} {error "$name: no room for $count tracks"}
        set index -1
        foreach net $nets {
            incr index
            if {$net eq "-"} continue
            set track_y($net) [expr {$count > 1 ? $yc + $reach - $index * $step : $yc}]
            rect m2 $left [expr {$track_y($net) - 0.2}] $right [expr {$track_y($net) + 0.2}]
            keep $name $net $left $track_y($net)
            keep $name $net $right $track_y($net)
        }
        for {set strip 0} {$strip <= $nf} {incr strip} {
            set net [lindex $strips $strip]
            if {$net eq ""} continue
            centred via1 [expr {$xc + ($strip - $nf / 2.0) * $pitch}] $track_y($net) 0.26 0.4
        }
    } else {
        # Narrow devices leave by their end strips alone.
        for {set strip 1} {$strip < $nf} {incr strip} {
            if {[lindex $strips $strip] ne ""} {error "$name: inner strip $strip needs wide fingers"}
        }
        set first [expr {$xc - $nf / 2.0 * $pitch}]
        set last [expr {$xc + $nf / 2.0 * $pitch}]
        centred via1 $first $yc 0.26 0.4
        centred via1 $last $yc 0.26 0.4
        rect m2 $left [expr {$yc - 0.2}] [expr {$first + 0.13}] [expr {$yc + 0.2}]
        rect m2 [expr {$last - 0.13}] [expr {$yc - 0.2}] $right [expr {$yc + 0.2}]
        keep $name [lindex $strips 0] $left $yc
        keep $name [lindex $strips end] $right $yc
    }

    # join the gate pads in runs and raise each run to its net's track
    set pad_y [expr {$yc + $w / 2.0 + $pad}]
    set gate_nets {}
    foreach net $gates {
        if {$net ne "=" && $net ni $gate_nets} {lappend gate_nets $net}
    }
    set start 0
    for {set finger 0} {$finger <= $nf} {incr finger} {
        if {$finger < $nf && [lindex $gates $finger] eq [lindex $gates $start]} continue
        set net [lindex $gates $start]
        set x0 [expr {$xc + ($start - ($nf - 1) / 2.0) * $pitch}]
        set x1 [expr {$xc + ($finger - 1 - ($nf - 1) / 2.0) * $pitch}]
        if {$net eq "="} {
            # tie a dummy gate to its outer strip
            set outer [expr {$start == 0 ? $x0 - $pitch / 2.0 : $x0 + $pitch / 2.0}]
            set inner [expr {$start == 0 ? $outer + 0.45 : $outer - 0.45}]
            rect m1 [expr {min($outer - 0.115, $inner)}] [expr {$yc + $w / 2.0 - 0.25}] \
                [expr {max($outer + 0.115, $inner)}] [expr {$pad_y + 0.115}]
        } else {
            rect m1 [expr {$x0 - 0.1}] [expr {$pad_y - 0.115}] [expr {$x1 + 0.1}] [expr {$pad_y + 0.115}]

            # Join the lower pads of the run as well, since a lone pad of a
            # short gate is under the metal1 area rule.
            set low_y [expr {$yc - $w / 2.0 - $pad}]
            rect m1 [expr {$x0 - 0.2}] [expr {$low_y - 0.115}] [expr {$x1 + 0.2}] [expr {$low_y + 0.115}]
            set riser [expr {$xc + (($start + $finger - 1) / 2 - ($nf - 1) / 2.0) * $pitch}]
            set gate_y [expr {$yc + $half_height + 0.45 + [lsearch $gate_nets $net] * 0.8}]
            rect m1 [expr {$riser - 0.15}] $pad_y [expr {$riser + 0.15}] [expr {$gate_y + 0.2}]
            via via1 $riser $gate_y
            lappend risers($net) $riser
        }
        set start $finger
    }
    foreach net $gate_nets {
        set gate_y [expr {$yc + $half_height + 0.45 + [lsearch $gate_nets $net] * 0.8}]
        rect m2 $left [expr {$gate_y - 0.2}] $right [expr {$gate_y + 0.2}]
        keep $name $net $left $gate_y
        keep $name $net $right $gate_y
    }
    return [expr {$xc + $half}]
}

# wells of a row of pfets
proc well {x0 x1 base height} {
    rect nwell $x0 [expr {$base - 0.4}] $x1 [expr {$base + $height}]
}

# Row of high-resistance poly units from one generator call, left edge at x,
# ring on the rail at base. Returns each unit's x and the y of its upper and
# lower heads.
proc resistors {name w l count x base} {
    # A width that the kit's generators lack is drawn by the 0.69 um one,
    # which accepts it.
    set kind 0p69
    foreach size {0.35 0.69 1.41 2.85 5.73} {
        if {abs($w - $size) < 1e-6} {set kind [string map {. p} [format %.2f $w]]}
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_$kind \
        w $w l $l nx $count guard 1 viagb 100]
    lassign [measure $cell] half half_height
    set pitch [expr {$w + 0.48}]
    set xc [expr {$x + $half}]
    set yc [expr {$base + $half_height - 0.265}]
    place $cell $name $xc $yc
    set units {}
    for {set unit 0} {$unit < $count} {incr unit} {
        lappend units [expr {$xc + ($unit - ($count - 1) / 2.0) * $pitch}]
    }
    return [list $units [expr {$yc + $l / 2.0 + 1.0}] [expr {$yc - $l / 2.0 - 1.0}]]
}

# join two neighbouring resistor heads on metal1
proc bridge {x0 x1 y} {
    rect m1 $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
}

# MIM capacitor with its centre at x y. The metal4 of the top plate covers a
# tenth of it, as in the core, and rises to a metal3 pad above the plate.
# Returns the pad of the top plate and the centre of the bottom plate.
proc mim {name w l x y} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l ccov 10]
    set half [lindex [measure $cell] 0]
    place $cell $name $x $y
    set top_x [expr {$x - $half + 0.2 + $w / 2.0}]
    set top_y [expr {$y + $l / 2.0 + 0.2 + 1.6}]
    rect m4 [expr {$top_x - 0.3}] $y [expr {$top_x + 0.3}] [expr {$top_y + 0.3}]
    via via3 $top_x $top_y
    centred m3 $top_x $top_y 0.5 0.5
    return [list $top_x $top_y [expr {$x + $half / 2.0}] $y]
}
