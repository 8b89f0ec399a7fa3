# pavcsa core layout

source layout/draw.tcl

# set spacings in um
set margin 40.0
set track_pitch 1.0
set bus_pitch 1.2
set device_gap 2.2
set stub_reach 0.6

# Tracks stack upwards and buses leftwards in this order, which keeps pzq away
# from pz. A net that is not listed goes last. The input takes no track.
set net_order {vss vdd ibc ibcf vbnc vbncf vbpc pd0 pd0f pd1 pd2 vgf vgq pzq range
    rangeb rangeh tmid cfh rep_f rep_a rd1 rfold rnx d1 fold csa_a csa_f nx pz}

set y_cursor 0.0
set stubs {}
set tracks {}
set rails {}

# The input runs up its own shielded metal4 line at input_x, right of the
# capacitor and triode arrays, and collects its terminals there.
set input_x 280.0
set input_points {}

# reserve a vertical metal3 run
proc claim {net x y0 y1} {
    global stubs
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    foreach stub $stubs {
        lassign $stub other other_x other_y0 other_y1
        if {abs($x - $other_x) < 0.8 && $y0 < $other_y1 + 0.4 && $other_y0 < $y1 + 0.4} {
            error "metal3 run of $net at x = $x um clashes with $other at x = $other_x um"
        }
    }
    lappend stubs [list $net $x $y0 $y1]
}

# A row sits on its supply rail under a routing channel. Each terminal rises on
# metal3 to its net's metal2 track in the channel, or drops to the rail.

# start a row
proc row_begin {supply} {
    global row y_cursor margin
    array set row [list supply $supply base $y_cursor x $margin top $y_cursor ring_top $y_cursor \
        up {} well 0]
}

# advance past a device
proc row_grow {right top ring_top} {
    global row device_gap
    set row(x) [expr {$right + $device_gap}]
    set row(top) [expr {max($row(top), $top)}]
    set row(ring_top) [expr {max($row(ring_top), $ring_top)}]
}

# ask for a rise to the channel
proc rise {net x y {layer m2}} {
    global row
    lappend row(up) [list $net $x $y $layer]
}

# drop to the rail
proc drop {net x y} {
    global row
    claim $net $x $row(base) $y
    via via2 $x $y
    rect m3 [expr {$x - 0.21}] [expr {$row(base) - 0.6}] [expr {$x + 0.21}] [expr {$y + 0.2}]
}

# Finish a row with its rail, well and channel. A row holding pfets sits in one
# n-well tied to its rail.
proc row_end {} {
    global row y_cursor margin track_pitch net_order tracks rails
    set left [expr {$margin - 1.0}]
    set right [expr {$row(x) - 1.0}]
    set base $row(base)
    if {$row(supply) ne ""} {
        foreach layer {m1 m2} {rect $layer $left [expr {$base - 1.3}] $right [expr {$base + 0.1}]}
        rect m3 0 [expr {$base - 1.3}] $right [expr {$base + 0.1}]

        # Keep the rail's vias off its ends, where the cuts can fall short of
        # the metal3 enclosure.
        rect via1 [expr {$left + 0.1}] [expr {$base - 1.2}] [expr {$right - 0.1}] [expr {$base - 0.2}]
        rect via2 [expr {$left + 0.1}] [expr {$base - 1.2}] [expr {$right - 0.1}] [expr {$base - 0.2}]
        lappend rails [list $row(supply) [expr {$base - 0.6}]]
    }
    if {$row(well)} {
        rect nwell [expr {$margin - 0.5}] [expr {$base - 0.5}] [expr {$right - 0.7}] [expr {$row(ring_top) + 0.5}]
    }

    # assign a track to each net
    set nets {}
    foreach request $row(up) {lappend nets [lindex $request 0]}
    set used {}
    foreach net [concat $net_order $nets] {
        if {$net in $nets && $net ni $used} {lappend used $net}
    }
    set y [expr {$row(top) + 1.0}]
    foreach net $used {
        set track_y($net) $y
        set low($net) 1e9
        set high($net) -1e9
        set y [expr {$y + $track_pitch}]
    }

    # draw the rises
    foreach request $row(up) {
        lassign $request net x from layer
        set to $track_y($net)
        claim $net $x $from $to
        if {$layer eq "m2"} {via via2 $x $from}
        via via2 $x $to
        rect m3 [expr {$x - 0.21}] [expr {$from - 0.2}] [expr {$x + 0.21}] [expr {$to + 0.2}]
        set low($net) [expr {min($low($net), $x)}]
        set high($net) [expr {max($high($net), $x)}]
    }

    # draw the tracks
    foreach net $used {
        rect m2 [expr {$low($net) - 0.3}] [expr {$track_y($net) - 0.24}] \
            [expr {$high($net) + 0.3}] [expr {$track_y($net) + 0.24}]
        lappend tracks [list $net $track_y($net) $low($net)]
    }
    set y_cursor [expr {$y + 1.6}]
}

# MOS device, w per finger, body on the row's supply. The kit's generator puts
# the gate pads 0.275 um (nfet) or 0.32 um (pfet) past the channel. An empty
# drain or source name joins that terminal to the neighbouring device on metal2
# instead of raising it.
proc mos {name model w l nf drain gate source} {
    global row stub_reach device_gap
    set pfet [string match pfet* $model]
    set pad [expr {$pfet ? 0.32 : 0.275}]
    set ring [expr {$w / 2.0 + $pad + 0.51}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf $nf guard 1 viagb 100]
    set half [lindex [measure $cell] 0]

    # Take the finger pitch from the cell, because the generator widens it
    # beyond l + 0.29 um for short gates.
    set pitch [expr {(2.0 * $half - 1.67) / $nf}]
    set x [expr {$row(x) + $half}]
    set y [expr {$row(base) + $ring}]
    place $cell $name $x $y
    set left [expr {$x - $half - $stub_reach + 0.055}]
    set right [expr {$x + $half + $stub_reach - 0.055}]
    if {$pfet} {set row(well) 1}

    # raise the gate over the ring
    set pad_y [expr {$y + $w / 2.0 + $pad}]
    set first [expr {$x - ($nf - 1) * $pitch / 2.0}]
    set last [expr {$x + ($nf - 1) * $pitch / 2.0}]
    rect m1 [expr {$first - 0.1}] [expr {$pad_y - 0.115}] [expr {$last + 0.1}] [expr {$pad_y + 0.115}]
    set gate_y [expr {$y + $ring + 0.75}]
    rect m1 [expr {$x - 0.15}] $pad_y [expr {$x + 0.15}] [expr {$gate_y + 0.2}]
    via via1 $x $gate_y
    rise $gate $x $gate_y

    # Join the lower pads too, since a lone pad is under the metal1 area rule.
    set low_pad_y [expr {$y - $w / 2.0 - $pad}]
    rect m1 [expr {$first - 0.2}] [expr {$low_pad_y - 0.115}] [expr {$last + 0.2}] [expr {$low_pad_y + 0.115}]

    # Raise the lower pads as well on short gates. Below 0.26 um the generator
    # puts the contacts of alternate fingers at the bottom only.
    if {$nf > 1 && $l < 0.26} {
        set tap_x [expr {$x + 1.0}]
        if {$tap_x > $last} {error "$name needs more fingers for its lower gate tap"}
        set tap_y [expr {$low_pad_y - 0.05}]
        centred m1 $tap_x $tap_y 0.32 0.32
        via via1 $tap_x $tap_y
        rect m2 [expr {$tap_x - 0.14}] $tap_y [expr {$tap_x + 0.14}] [expr {$tap_y + 0.5}]
        rise $gate $tap_x [expr {$tap_y + 0.5}]
    }

    # strap the drains (even strips) and sources (odd strips)
    if {$nf > 1} {
        set bar [expr {min(max($w / 2.0 - 0.4, 0.4), 2.0)}]
        set terminals [list $drain [expr {$y + $w / 4.0}] $left $source [expr {$y - $w / 4.0}] $right]
    } else {
        set bar 0.4
        set terminals [list $drain $y $left $source $y $right]
    }
    set parity 0
    foreach {net bar_y end} $terminals {
        set strips {}
        for {set strip $parity} {$strip <= $nf} {incr strip 2} {
            set strip_x [expr {$x + ($strip - $nf / 2.0) * $pitch}]
            lappend strips $strip_x
            centred via1 $strip_x $bar_y 0.26 $bar
        }
        set from [expr {[lindex $strips 0] - 0.13}]
        set to [expr {[lindex $strips end] + 0.13}]
        if {$net eq $row(supply)} {
            rect m2 $from [expr {$bar_y - $bar / 2.0}] $to [expr {$bar_y + $bar / 2.0}]
            foreach strip_x $strips {drop $net $strip_x $bar_y}
        } elseif {$net eq ""} {
            set reach [expr {$end < $x ? $x - $half - $device_gap + 0.5 : $end + 0.25}]
            rect m2 [expr {min($from, $reach)}] [expr {$bar_y - $bar / 2.0}] \
                [expr {max($to, $reach)}] [expr {$bar_y + $bar / 2.0}]
        } else {
            rect m2 [expr {min($from, $end - 0.25)}] [expr {$bar_y - $bar / 2.0}] \
                [expr {max($to, $end + 0.25)}] [expr {$bar_y + $bar / 2.0}]
            if {$net eq "in"} {
                lappend ::input_points [list m2 $end $bar_y]
            } else {
                rise $net $end $bar_y
            }
        }
        incr parity
    }
    row_grow [expr {$x + $half}] [expr {$gate_y + 0.3}] [expr {$y + $ring}]
}

# one Mf, Mpz or Mb unit, three sections in series
proc triode {name drain gate source} {
    mos ${name}a nfet_01v8 0.42 15 1 $drain $gate ""
    mos ${name}b nfet_01v8 0.42 15 1 "" $gate ""
    mos ${name}c nfet_01v8 0.42 15 1 "" $gate $source
}

# high-resistance poly resistor, upright in a vss row. The kit's generator draws
# only the widths 0.35, 0.69, 1.41, 2.85 and 5.73 um.
proc res {name w l upper lower} {
    global row stub_reach
    set kind [string map {. p} [format %.2f $w]]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_$kind \
        w $w l $l guard 1 viagb 100]
    lassign [measure $cell] half half_height
    set ring [expr {$half_height - 0.265}]
    set x [expr {$row(x) + $half}]
    set y [expr {$row(base) + $ring}]
    place $cell $name $x $y

    # raise the upper end
    set top_y [expr {$y + $ring + 0.75}]
    rect m1 [expr {$x - 0.15}] [expr {$y + $l / 2.0 + 0.3}] [expr {$x + 0.15}] [expr {$top_y + 0.2}]
    via via1 $x $top_y
    rise $upper $x $top_y

    # lead the lower end out
    set end_y [expr {$y - $l / 2.0 - 0.6}]
    set left [expr {$x - $half - $stub_reach + 0.055}]
    centred via1 $x $end_y 0.26 0.4
    rect m2 [expr {$left - 0.25}] [expr {$end_y - 0.2}] [expr {$x + 0.13}] [expr {$end_y + 0.2}]
    if {$lower eq $row(supply)} {
        drop $lower $left $end_y
    } else {
        rise $lower $left $end_y
    }
    row_grow [expr {$x + $half}] [expr {$top_y + 0.3}] [expr {$y + $ring}]
}

# MIM capacitor. Its metal4 covers a tenth of the plate (ccov 10), because
# Magic takes metal4 over capm as coupling to metal3, which at full cover adds
# 15 fF to each 0.33 pF unit.
proc mim {name w l top bottom} {
    global row
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l ccov 10]
    set half [lindex [measure $cell] 0]
    set half_height [expr {$l / 2.0 + 0.2}]
    set x [expr {$row(x) + $half}]
    set y [expr {$row(base) + 1.6 + $half_height}]
    place $cell $name $x $y
    set plate_top [expr {$y + $half_height}]

    # raise the top plate from the middle of capm
    set top_x [expr {$x - $half + 0.2 + $w / 2.0}]
    set top_y [expr {$plate_top + 1.6}]
    rect m4 [expr {$top_x - 0.3}] $y [expr {$top_x + 0.3}] [expr {$top_y + 0.3}]
    if {$top eq "in"} {
        lappend ::input_points [list m4 $top_x $top_y]
    } else {
        via via3 $top_x $top_y
        centred m3 $top_x $top_y 0.5 0.5
        rise $top $top_x $top_y m3
    }

    # connect the bottom plate
    set bottom_x [expr {$x + $half / 2.0}]
    if {$bottom eq $row(supply)} {
        rect m3 [expr {$bottom_x - 1.0}] [expr {$row(base) - 0.6}] [expr {$bottom_x + 1.0}] $y
    } else {
        rect m3 [expr {$bottom_x - 0.21}] $y [expr {$bottom_x + 0.21}] [expr {$plate_top + 0.8}]
        rise $bottom $bottom_x [expr {$plate_top + 0.8}] m3
    }
    row_grow [expr {$x + $half}] [expr {$top_y + 0.3}] $plate_top
}

# CSA and replica input devices in one diffusion of 9 um fingers. Pairs of
# fingers share a drain (d1 or rd1), and every source is on vss. The replica
# takes 7 of the 77 pairs, placed symmetrically about the middle one.
proc input_pair {} {
    global row
    set w 9.0
    set l 0.4
    set nf 154
    set replica {8 18 28 38 48 58 68}
    set pitch [expr {$l + 0.29}]
    set ring [expr {$w / 2.0 + 0.275 + 0.51}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
        w $w l $l nf $nf guard 1 viagb 100]
    set half [lindex [measure $cell] 0]
    set x [expr {$row(x) + $half}]
    set y [expr {$row(base) + $ring}]
    place $cell xm1_xr1 $x $y
    set pad_y [expr {$y + $w / 2.0 + 0.275}]
    set low_pad_y [expr {$y - $w / 2.0 - 0.275}]
    set gate_y [expr {$y + $ring + 0.75}]
    set d1_y [expr {$y + 2.25}]
    set rd1_y [expr {$y - 2.25}]
    set replica_x {}
    foreach pair $replica {lappend replica_x [expr {$x + ($pair * 2 + 1 - $nf / 2.0) * $pitch}]}

    # Sources drop to the rail, except beside the replica drains, which rise.
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set strip_x [expr {$x + ($strip - $nf / 2.0) * $pitch}]
        if {$strip % 2 == 0} {
            centred via1 $strip_x $y 0.26 1.0
            if {(($strip - 2) / 2) ni $replica && ($strip / 2) ni $replica} {drop vss $strip_x $y}
        } elseif {(($strip - 1) / 2) in $replica} {
            centred via1 $strip_x $rd1_y 0.26 1.0
        } else {
            centred via1 $strip_x $d1_y 0.26 1.0
        }
    }
    set left_strip [expr {$x - $nf / 2.0 * $pitch}]
    set right_strip [expr {$x + $nf / 2.0 * $pitch}]
    rect m2 [expr {$left_strip - 0.13}] [expr {$y - 0.5}] [expr {$right_strip + 0.13}] [expr {$y + 0.5}]
    rect m2 [expr {$left_strip + $pitch - 0.13}] [expr {$d1_y - 0.5}] \
        [expr {$right_strip - $pitch + 0.13}] [expr {$d1_y + 0.5}]
    rect m2 [expr {[lindex $replica_x 0] - 0.13}] [expr {$rd1_y - 0.5}] \
        [expr {[lindex $replica_x end] + 0.13}] [expr {$rd1_y + 0.5}]

    # CSA gates in runs on the upper pads, each raised over the ring. Replica
    # gates in pairs on the lower pads, with their vias 50 nm below the pads to
    # keep clear of the strip ends.
    set run {}
    set via_y [expr {$low_pad_y - 0.05}]
    for {set finger 0} {$finger <= $nf} {incr finger} {
        set finger_x [expr {$x + ($finger - ($nf - 1) / 2.0) * $pitch}]
        if {$finger < $nf && ($finger / 2) ni $replica} {
            lappend run $finger_x
            continue
        }
        if {[llength $run] > 0} {
            foreach pad [list $pad_y $low_pad_y] {
                rect m1 [expr {[lindex $run 0] - 0.1}] [expr {$pad - 0.115}] \
                    [expr {[lindex $run end] + 0.1}] [expr {$pad + 0.115}]
            }
            set riser [expr {[lindex $run [expr {[llength $run] / 2}]] + $pitch / 2.0}]
            rect m1 [expr {$riser - 0.15}] $pad_y [expr {$riser + 0.15}] [expr {$gate_y + 0.2}]
            set run {}
        }
        if {$finger < $nf && $finger % 2 == 0} {
            foreach pad [list $pad_y $low_pad_y] {
                rect m1 [expr {$finger_x - 0.1}] [expr {$pad - 0.115}] \
                    [expr {$finger_x + $pitch + 0.1}] [expr {$pad + 0.115}]
            }
            centred m1 [expr {$finger_x + $pitch / 2.0}] $via_y 0.32 0.32
            centred via1 [expr {$finger_x + $pitch / 2.0}] $via_y 0.26 0.26
        }
    }
    rect m1 $left_strip [expr {$gate_y - 0.2}] $right_strip [expr {$gate_y + 0.2}]
    set right [expr {$x + $half + 1.8}]
    rect m2 [expr {[lindex $replica_x 0] - 0.2}] [expr {$via_y - 0.2}] [expr {$right + 0.2}] [expr {$via_y + 0.2}]
    rect m2 [expr {$right - 0.2}] [expr {$via_y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}]
    rise rep_f $right $y

    # raise the drains
    foreach strip_x $replica_x {
        rise rd1 $strip_x $rd1_y
        rise d1 [expr {$strip_x - 4 * $pitch}] $d1_y
    }
    lappend ::input_points [list m1 $left_strip $gate_y]
    row_grow [expr {$x + $half + 1.6}] [expr {$gate_y + 0.3}] [expr {$y + $ring}]
}

# Join tracks and rails on metal4 buses. Returns {net {x y}} with a place for a
# label on each.
proc buses {} {
    global tracks rails net_order margin bus_pitch
    set nets $net_order
    foreach track $tracks {
        if {[lindex $track 0] ni $nets} {lappend nets [lindex $track 0]}
    }
    set found {}
    set bus_x [expr {$margin - 2.0}]
    foreach net $nets {
        set ys {}
        foreach track $tracks {
            lassign $track name y low
            if {$name eq $net} {lappend ys $y}
        }
        set rail_ys {}
        foreach rail $rails {
            if {[lindex $rail 0] eq $net} {lappend rail_ys [lindex $rail 1]}
        }
        if {[llength $ys] + [llength $rail_ys] < 2} {continue}
        foreach track $tracks {
            lassign $track name y low
            if {$name ne $net} {continue}
            rect m2 [expr {$bus_x - 0.3}] [expr {$y - 0.24}] $low [expr {$y + 0.24}]
            stack m2 m4 $bus_x $y
        }
        foreach rail_y $rail_ys {centred via3 $bus_x $rail_y 0.32 0.8}
        set ys [lsort -real [concat $ys $rail_ys]]
        rect m4 [expr {$bus_x - 0.3}] [expr {[lindex $ys 0] - 0.45}] \
            [expr {$bus_x + 0.3}] [expr {[lindex $ys end] + 1.2}]
        dict set found $net [list $bus_x [expr {[lindex $ys end] + 0.8}]]
        set bus_x [expr {$bus_x - $bus_pitch}]
    }
    return $found
}

# move the row on to x, leaving the gap empty
proc skip_to {x} {
    global row
    if {$row(x) > $x} {error "row is already at x = $row(x) um, past $x um"}
    set row(x) $x
}

# Draw the input as one metal4 line up from its pin at the bottom edge, with a
# vss metal3 plane under it and vss metal4 guards beside it. The low range
# capacitor reaches it along a lane of the same form over its channel. Metal2
# and metal1 terminals join through holes in the plane.
proc input_line {} {
    global input_x input_points input_lane stubs
    set bottom -3.0
    set lane_points [lsearch -all -inline -index 0 $input_points m4]
    set joins [lsearch -all -inline -index 0 $input_points m2]
    set gate [lsearch -inline -index 0 $input_points m1]
    if {[llength $lane_points] != 1 || [llength $joins] != 2 || $gate eq ""} {
        error "input terminals found: $input_points"
    }
    lassign $gate kind gate_x gate_y
    set top [expr {$gate_y + 0.4}]

    # check the column against other metal3 runs
    foreach stub $stubs {
        lassign $stub net x y0 y1
        if {abs($x - $input_x) < 2.6 && $y0 < $top + 0.4 && $bottom < $y1 + 0.4} {
            error "input line at x = $input_x um meets the metal3 run of $net at x = $x um"
        }
    }

    # line and lane
    wire m4 0.8 $input_x $bottom $input_x $gate_y
    lassign [lindex $lane_points 0] kind lane_x lane_y
    wire m4 0.6 $lane_x $lane_y $lane_x $input_lane
    wire m4 0.8 $lane_x $input_lane $input_x $input_lane

    # plane under the line, with holes at the joins
    set holes {}
    foreach join $joins {lappend holes [lindex $join 2]}
    set from [expr {$bottom - 0.5}]
    foreach hole [lsort -real $holes] {
        rect m3 [expr {$input_x - 1.9}] $from [expr {$input_x + 1.9}] [expr {$hole - 0.8}]
        set from [expr {$hole + 0.8}]
    }
    rect m3 [expr {$input_x - 1.9}] $from [expr {$input_x + 1.9}] [expr {$gate_y - 0.9}]
    rect m3 [expr {$lane_x + 0.8}] [expr {$input_lane - 1.9}] $input_x [expr {$input_lane + 2.1}]

    # guards, tied down to the plane
    set guard_top [expr {$gate_y - 1.2}]
    foreach {x0 y0 x1 y1} [list \
        [expr {$input_x - 1.4}] $bottom [expr {$input_x - 1.4}] [expr {$input_lane - 1.4}] \
        [expr {$input_x - 1.4}] [expr {$input_lane + 1.4}] [expr {$input_x - 1.4}] $guard_top \
        [expr {$input_x + 1.4}] $bottom [expr {$input_x + 1.4}] $guard_top \
        [expr {$lane_x + 1.0}] [expr {$input_lane - 1.4}] [expr {$input_x - 1.4}] [expr {$input_lane - 1.4}] \
        [expr {$lane_x + 1.0}] [expr {$input_lane + 1.4}] [expr {$input_x - 1.4}] [expr {$input_lane + 1.4}]] {
        wire m4 0.6 $x0 $y0 $x1 $y1
    }
    for {set y [expr {$bottom + 1.0}]} {$y < $guard_top - 0.5} {set y [expr {$y + 6.0}]} {
        set clear 1
        foreach hole $holes {if {abs($y - $hole) < 1.4} {set clear 0}}
        if {abs($y - $input_lane) < 2.0} {set clear 0}
        if {$clear} {foreach side {-1.4 1.4} {via via3 [expr {$input_x + $side}] $y}}
    }
    for {set x [expr {$lane_x + 2.0}]} {$x < $input_x - 2.5} {set x [expr {$x + 6.0}]} {
        foreach side {-1.4 1.4} {via via3 $x [expr {$input_lane + $side}]}
    }

    # join the switch and the triode unit on metal2, the input device's gates
    # on metal1
    foreach join $joins {
        lassign $join kind x y
        if {$x > $input_x - 2.5} {error "input terminal at x = $x um is too close to the line"}
        wire m2 0.4 $x $y $input_x $y
        stack m2 m4 $input_x $y
    }
    rect m1 [expr {$input_x - 0.3}] [expr {$gate_y - 0.2}] $gate_x [expr {$gate_y + 0.2}]
    stack m1 m4 $input_x $gate_y
    pin in m4 $input_x [expr {$bottom + 0.5}]
}

# label a port on its bus or single track
proc label_port {port found} {
    global tracks
    if {[dict exists $found $port]} {
        lassign [dict get $found $port] x y
        set layer m4
    } else {
        set track [lsearch -inline -index 0 $tracks $port]
        if {$track eq ""} {error "port $port has no metal to carry its label"}
        lassign $track net y x
        set layer m2
    }
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $port c $layer
}

# draw the core
proc draw {} {
    puts "core: capacitor array"

    # Feedback and pole-zero capacitors: a common-centroid block of four by
    # four in a ring of dummies. A is the low range unit, B the high range ones.
    set plan {
        D D D D D D
        D Q P Q P D
        D P B B Q D
        D Q A B P D
        D P Q P Q D
        D D D D D D
    }
    set plates {A {in csa_f} B {cfh csa_f} P {csa_f pz} Q {rep_f pzq} D {vss vss}}
    set names {A xcf B xcf P xcp Q xcq D xcd}
    set counter {xcf 0 xcp 0 xcq 0 xcd 0}
    foreach line [lreverse [split [string trim $plan] "\n"]] {
        row_begin ""
        foreach kind $line {
            set name [dict get $names $kind]
            dict incr counter $name
            lassign [dict get $plates $kind] top bottom
            mim $name[dict get $counter $name] 12.6 12.6 $top $bottom
        }
        row_end

        # Leave a lane over the low range unit's channel for the input.
        if {"A" in $line} {
            set ::input_lane $::y_cursor
            set ::y_cursor [expr {$::y_cursor + 3.2}]
        }
    }

    # Feedback, pole-zero and replica triode units on a plan that is symmetric
    # about its centre. A is the low range Mf unit, F the high range ones. A
    # ends its row, so that its input end meets the input line.
    puts "core: triode units"
    set plan {
        F B P Q
        B Q P A
        Q P P Q
        F P Q B
        Q P B F
    }
    set nets {A {csa_f vgf in} F {csa_f vgf cfh} B {vgf vgf rep_f} P {csa_f vgf pz} Q {rep_f vgq pzq}}
    set names {A xmf F xmf B xmb P xmp Q xmq}
    set counter {xmf 1 xmb 0 xmp 0 xmq 0}
    foreach line [lreverse [split [string trim $plan] "\n"]] {
        row_begin vss
        foreach kind $line {
            set name [dict get $names $kind]
            if {$kind eq "A"} {
                set unit xmf1
            } else {
                dict incr counter $name
                set unit $name[dict get $counter $name]
            }
            triode $unit {*}[dict get $nets $kind]
        }
        row_end
    }

    puts "core: switches, nfet bias and start aid"
    row_begin vss
    mos xb0 nfet_01v8 12 4 4 ibc ibc vss
    mos xb1 nfet_01v8 12 4 4 pd0 ibcf vss
    mos xb7 nfet_01v8 12 4 4 vbpc ibcf vss
    mos xb11 nfet_01v8 12 4 4 pd2 ibcf vss
    mos xb3 nfet_01v8 3 1.6 1 vbnc vbnc vss
    mos xb8 nfet_01v8 2 10 1 pd1 ibcf vss
    mos xi1n nfet_01v8 0.5 0.15 1 rangeb range vss
    mos xi2n nfet_01v8 0.5 0.15 1 rangeh rangeb vss
    mos xs2 nfet_01v8 6 0.15 1 cfh rangeh tmid
    mos xs3 nfet_01v8 1 0.15 1 rep_f rangeb tmid
    mos xi3n nfet_01v8 0.5 0.15 1 pon ptime vss
    mos xsn nfet_01v8 1 0.15 1 ibc pon ibcf
    mos xsp nfet_01v8 1 0.15 1 pd0 pon pd0f
    mos xsc nfet_01v8 1 0.15 1 vbnc pon vbncf
    skip_to [expr {$::input_x - 9.0}]
    mos xs1 nfet_01v8 6 0.15 1 tmid rangeh in
    row_end

    puts "core: input devices and sinks"
    row_begin vss
    mos xm5 nfet_01v8 20 4 24 nx ibcf vss
    mos xm4 nfet_01v8 20 0.5 9 nx vbnc csa_a
    mos xm6 nfet_01v8 20 0.15 32 fold vbncf d1
    mim xcr 22 22 rep_a vss
    mim xcc3 27 27 csa_a vss
    mim xcf5 4.4 4.4 cfh csa_f
    skip_to [expr {$::input_x + 4.0}]
    input_pair
    mos xr6 nfet_01v8 8 0.15 8 rfold vbncf rd1
    mos xr4 nfet_01v8 9 0.5 2 rnx vbnc rep_a
    mos xr5 nfet_01v8 12 4 4 rnx ibcf vss
    row_end

    puts "core: sources and cascodes"
    row_begin vdd
    mos xm2 pfet_01v8_lvt 12.6 2 50 fold pd0f vdd
    mos xm3 pfet_01v8_lvt 20 0.5 10 fold vbpc csa_a
    mos xr2 pfet_01v8_lvt 12.6 2 5 rfold pd0f vdd
    mos xr3 pfet_01v8_lvt 20 0.5 1 rfold vbpc rep_a
    row_end

    puts "core: pfet bias and range buffers"
    row_begin vdd
    mos xb2 pfet_01v8_lvt 6 2 1 pd0 pd0 vdd
    mos xb12 pfet_01v8 8 1 1 pd2 pd2 vdd
    mos xb4 pfet_01v8 8 1 1 vbnc pd2 vdd
    mos xb6 pfet_01v8_lvt 1 1 1 vbpc vbpc vdd
    mos xb9 pfet_01v8 2 1 1 pd1 pd1 vdd
    mos xb10 pfet_01v8 0.5 5 1 vgf pd1 vdd
    mos xcc2 pfet_01v8 15 10 4 vdd vbpc vdd
    mos xi3p pfet_01v8 1 0.15 1 pon ptime vdd
    mos xt1 pfet_01v8 0.42 20 1 ptime pd1 ""
    mos xt2 pfet_01v8 0.42 20 1 "" pd1 ""
    mos xt3 pfet_01v8 0.42 20 1 "" pd1 ""
    mos xt4 pfet_01v8 0.42 20 1 "" pd1 vdd
    mos xcc4 pfet_01v8_lvt 14 10 6 vdd pd0f vdd
    row_end

    puts "core: range rail"
    row_begin vss
    res xrr1 0.35 50 vdd rr1
    res xrr2 0.35 50 rr1 vddr
    mos xcrr nfet_01v8 15 10 4 vss vddr vss
    row_end
    row_begin vddr
    mos xi1p pfet_01v8 1 0.15 1 rangeb range vddr
    mos xi2p pfet_01v8 1 0.15 1 rangeh rangeb vddr
    row_end

    puts "core: bias capacitors"
    row_begin vss
    mos xcc1 nfet_01v8 15 10 4 vss vbncf vss
    mos xcn1 nfet_01v8 20 10 36 vss ibcf vss
    mos xcq nfet_01v8 10 10 2 vss vgq vss
    mos xct nfet_01v8 10 10 3 vss ptime vss
    row_end

    # Each filter sits on a rail of its output, in a well of its own.
    puts "core: bias filters"
    foreach {prefix count input gate output} {
        xfn 6 ibc vss ibcf
        xfp 6 pd0 vss pd0f
        xfc 3 vbnc vss vbncf
        xfq 4 vgf rep_f vgq
    } {
        row_begin $output
        for {set section 1} {$section <= $count} {incr section} {
            set drain [expr {$section == 1 ? $input : ""}]
            set source [expr {$section == $count ? $output : ""}]
            mos $prefix$section pfet_01v8_lvt 0.42 20 1 $drain $gate $source
        }
        row_end
    }

    puts "core: input line"
    input_line

    puts "core: buses and labels"
    set found [buses]
    foreach port {vdd vss ibc csa_a csa_f rep_a rep_f pz pzq range} {label_port $port $found}
}

build_cell core draw
