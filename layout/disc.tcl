# pavcsa discriminator layout

source layout/draw.tcl

# MOS from the kit's generator centred at x y. With join set, the gates are
# joined on both pad rows and raised over the ring at rise_x to a via at gate_y.
proc mos {name model w l nf x y {join 1} {rise_x ""} {lift 0}} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf $nf guard 1 viagb 100]
    set half [lindex [measure $cell] 0]
    place $cell $name $x $y
    set pad [expr {[string match pfet* $model] ? 0.32 : 0.275}]
    set ring [expr {$w / 2.0 + $pad + 0.51}]
    set pitch [expr {(2.0 * $half - 1.67) / $nf}]
    set strips {}
    for {set strip 0} {$strip <= $nf} {incr strip} {
        lappend strips [expr {$x + ($strip - $nf / 2.0) * $pitch}]
    }
    set fingers {}
    for {set finger 0} {$finger < $nf} {incr finger} {
        lappend fingers [expr {$x + ($finger + 0.5 - $nf / 2.0) * $pitch}]
    }
    set pad_y [expr {$y + $w / 2.0 + $pad}]
    set low_y [expr {$y - $w / 2.0 - $pad}]
    set gate_y [expr {$y + $ring + 0.75 + $lift}]
    if {$join} {
        set reach [expr {$nf == 1 ? 0.2 : 0.12}]
        foreach row [list $pad_y $low_y] {
            rect m1 [expr {[lindex $fingers 0] - $reach}] [expr {$row - 0.115}] \
                [expr {[lindex $fingers end] + $reach}] [expr {$row + 0.115}]
        }
        if {$rise_x eq ""} {set rise_x [lindex $fingers 0]}
        rect m1 [expr {$rise_x - 0.15}] $pad_y [expr {$rise_x + 0.15}] [expr {$gate_y + 0.2}]
        via via1 $rise_x $gate_y
    }
    return [dict create strips $strips fingers $fingers y $y ring $ring \
        pad_y $pad_y low_y $low_y gate_y $gate_y half $half]
}

# via from a diffusion strip up to metal3
proc up {x y} {
    via via1 $x $y
    centred m2 $x $y 0.5 0.5
    via via2 $x $y
}

# via from a diffusion strip to metal2
proc tap {x y} {
    via via1 $x $y
    centred m2 $x $y 0.4 0.4
}

# Raise one finger's own gate pad to metal2 without the pad row, for cells
# whose fingers have different gates.
proc finger_gate {x pad_y} {
    centred m1 $x $pad_y 0.36 0.32
    via via1 $x $pad_y
    centred m2 $x $pad_y 0.4 0.4
}

# High-resistance poly as one snake of nx segments, both ends at the bottom.
# The generator leaves the ends on li, so each gets its own metal1 and via.
# Returns the two ends.
proc res {name w l nx x y} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        w $w l $l nx $nx snake 1 guard 1 viagb 100]
    place $cell $name $x $y
    set span [expr {($nx - 1) / 2.0 * ($w + 0.48)}]
    set bottom [expr {$y - $l / 2.0}]
    set ends {}
    foreach end_x [list [expr {$x - $span}] [expr {$x + $span}]] {
        set half [expr {max($w / 2.0, 0.15)}]
        box values [grid [expr {$end_x - $w / 2.0 + 0.02}]] [grid [expr {$bottom + 0.2}]] \
            [grid [expr {$end_x + $w / 2.0 - 0.02}]] [grid [expr {$bottom + 1.95}]]
        paint mcon
        rect m1 [expr {$end_x - $half}] [expr {$bottom + 0.1}] [expr {$end_x + $half}] [expr {$bottom + 2.05}]
        via via1 $end_x [expr {$bottom + 1.1}]
        centred m2 $end_x [expr {$bottom + 1.1}] 0.4 0.6
        lappend ends [list $end_x [expr {$bottom + 1.1}]]
    }
    return $ends
}

# supply rail on metal1 and metal2 under a row of rings
proc rail {x0 x1 base} {
    rect m1 $x0 [expr {$base - 0.9}] $x1 [expr {$base + 0.1}]
    rect m2 $x0 [expr {$base - 0.9}] $x1 [expr {$base + 0.1}]
    rect via1 [expr {$x0 + 0.1}] [expr {$base - 0.8}] [expr {$x1 - 0.1}] [expr {$base}]
}

# metal3 spine to a metal4 strap
proc spine {x y0 y1 width} {
    rect m3 [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

proc strap_via {x y} {
    centred via3 $x $y 0.32 1.6
}

# order rows so that every group's centroid lies near the middle
proc spread {groups} {
    set keyed {}
    foreach {group count} $groups {
        for {set index 0} {$index < $count} {incr index} {
            lappend keyed [list [expr {($index + 0.5) / $count}] $group]
        }
    }
    set order {}
    foreach item [lsort -real -index 0 $keyed] {lappend order [lindex $item 1]}
    return $order
}

proc draw {} {
    global top
    set top 400.0
    set width 545.0
    set ::width $width

    puts "disc: supply straps"
    rect m4 0 0 $width 4
    rect m4 0 [expr {$top - 4}] $width $top
    pin vss m4 [expr {$width / 2.0}] 2.0 1.0
    pin vdd m4 [expr {$width / 2.0}] [expr {$top - 2.0}] 1.0

    # ---------------------------------------------------------------
    puts "disc: DAC array"
    set unit_w 2.0
    set unit_l 20
    set pitch_y 5.6
    set array_x0 170.0
    set array_y0 12.0

    # each row is one pfet of 2 um fingers: strips vdd, m, u, m, vdd and so on
    set upper [spread {b7 8 b6 4 b5 2 b4 1 master 4 offset 10}]
    set middle {b2 offset b0 b3 b1 ofs4}
    set rows [concat $upper $middle [lreverse $upper]]
    set fingers {b7 16 b6 16 b5 16 b4 16 b3 16 b2 8 b1 4 b0 2 master 16 offset 16 ofs4 8}
    set nets {b7 {u7m u7} b6 {u6m u6} b5 {u5m u5} b4 {u4m u4} b3 {u3m u3} b2 {u2m u2}
        b1 {u1m u1} b0 {u0m u0} master {pmaster pgate} offset {km thp} ofs4 {km thp}}

    # spines: outputs on the left, vdd and the middle nodes on the right
    set array_x1 [expr {$array_x0 + 16 * 20.29 + 1.67}]
    set left_nets {pgate thp u0 u1 u2 u3 u4 u5 u6 u7}
    set right_nets {u0m u1m u2m u3m u4m u5m u6m u7m pmaster km}
    foreach net $left_nets index {0 1 2 3 4 5 6 7 8 9} {
        set spine_x($net) [expr {$array_x0 - 1.5 - $index * 1.2}]
    }
    set vdd_x [expr {$array_x1 + 2.5}]
    foreach net $right_nets index {0 1 2 3 4 5 6 7 8 9} {
        set spine_x($net) [expr {$array_x1 + 5.0 + $index * 1.2}]
    }

    set row_y $array_y0
    set count [dict create]
    foreach group $rows {
        dict incr count $group
        set nf [dict get $fingers $group]
        lassign [dict get $nets $group] mid out
        set half [expr {($nf * 20.29 + 1.67) / 2.0}]
        set x [expr {$array_x0 + $half}]
        set device [mos x${group}_[dict get $count $group] pfet_01v8 $unit_w $unit_l $nf $x $row_y]
        set strips [dict get $device strips]
        foreach strip_x $strips index [lrange {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} 0 $nf] {
            switch [expr {$index % 4}] {
                0 {via via1 $strip_x [expr {$row_y - 0.6}]}
                2 {via via1 $strip_x [expr {$row_y + 0.6}]}
                default {via via1 $strip_x $row_y}
            }
        }

        # vdd, middle node and ring go right, the output and gate left
        set last [lindex $strips end]
        set first [lindex $strips 0]
        wire m2 0.3 $first [expr {$row_y - 0.6}] $vdd_x [expr {$row_y - 0.6}]
        via via2 $vdd_x [expr {$row_y - 0.6}]
        wire m2 0.3 [lindex $strips 1] $row_y $spine_x($mid) $row_y
        via via2 $spine_x($mid) $row_y
        set ring_y [expr {$row_y - [dict get $device ring]}]
        via via1 [expr {$last - 0.4}] $ring_y
        wire m2 0.3 [expr {$last - 0.4}] $ring_y $vdd_x $ring_y
        via via2 $vdd_x $ring_y
        wire m2 0.3 $spine_x($out) [expr {$row_y + 0.6}] $last [expr {$row_y + 0.6}]
        via via2 $spine_x($out) [expr {$row_y + 0.6}]
        set gate_y [dict get $device gate_y]
        wire m2 0.4 $spine_x(pgate) $gate_y [lindex [dict get $device fingers] 0] $gate_y
        via via2 $spine_x(pgate) $gate_y
        foreach net [list $mid $out] {
            lappend reach($net) $row_y
        }
        set row_y [expr {$row_y + $pitch_y}]
    }
    set array_top [expr {$row_y - $pitch_y + 3.0}]
    rect nwell [expr {$array_x0 - 0.3}] [expr {$array_y0 - 2.4}] [expr {$array_x1 + 0.3}] [expr {$array_top}]

    # spines over the rows they join
    foreach net [concat $left_nets $right_nets] {
        if {![info exists reach($net)]} {continue}
        set ys [lsort -real $reach($net)]
        set from($net) [expr {[lindex $ys 0] - 0.4}]
        set to($net) [expr {[lindex $ys end] + 0.9}]
    }
    set to(pgate) [expr {$array_top}]
    set from(pgate) [expr {$array_y0}]
    foreach net [concat $left_nets $right_nets] {
        spine $spine_x($net) $from($net) $to($net) 0.5
    }
    spine $vdd_x [expr {$array_y0 - 3}] [expr {$top - 2}] 3.0
    strap_via $vdd_x [expr {$top - 2}]

    set ::dac [array get spine_x]
    set ::dac_from [array get from]
    set ::dac_to [array get to]
    set ::array_top $array_top
    draw_front
}


# metal3 jump between two metal2 points on one x
proc jump {x y0 y1} {
    via via2 $x $y0
    via via2 $x $y1
    wire m3 0.4 $x $y0 $x $y1
}

# Inverter with its nfet at x y and its pfet 5 um to the right. The input
# joins both gates on metal2 above the nfet, the output joins the facing
# strips at y. Supplies leave on metal2 to the spines at vss_x and vdd_x.
proc inverter {name x y vss_x vdd_x} {
    set n [mos ${name}n nfet_01v8 0.5 0.15 1 $x $y]
    set p [mos ${name}p pfet_01v8 1 0.15 1 [expr {$x + 5}] $y]
    lassign [dict get $n strips] n0 n1
    lassign [dict get $p strips] p0 p1
    set gate_n [dict get $n gate_y]
    set gate_p [dict get $p gate_y]
    wire m2 0.3 $x $gate_n [expr {$x + 5}] $gate_n [expr {$x + 5}] $gate_p

    # The strips of a 0.15 um gate are 0.44 um apart, closer than two via
    # pads, so each via sits 0.1 um outside its strip.
    set n0 [expr {$n0 - 0.1}]
    set n1 [expr {$n1 + 0.1}]
    set p0 [expr {$p0 - 0.1}]
    set p1 [expr {$p1 + 0.1}]
    via via1 $n0 $y
    via via1 $n1 $y
    via via1 $p0 $y
    via via1 $p1 $y
    wire m2 0.26 $n1 $y $p0 $y
    wire m2 0.26 $vss_x $y $n0 $y
    via via2 $vss_x $y
    set ring_n [expr {$y - [dict get $n ring]}]
    via via1 $x $ring_n
    wire m2 0.3 $vss_x $ring_n $x $ring_n
    via via2 $vss_x $ring_n
    wire m2 0.26 $p1 $y $vdd_x $y
    via via2 $vdd_x $y
    set ring_p [expr {$y - [dict get $p ring]}]
    via via1 [expr {$x + 5.4}] $ring_p
    wire m2 0.3 [expr {$x + 5.4}] $ring_p $vdd_x $ring_p
    via via2 $vdd_x $ring_p
    return [dict create in [list $x $gate_n] out [list [expr {$x + 2.5}] $y]]
}

proc draw_front {} {
    global top
    set xc 62.0
    set vss_x 2.5
    set ibd_x 4.2
    set vdd_x 0.8
    set column_vdd 146.0
    set thp_x 149.21
    set thn_x 150.79

    puts "disc: left spines"
    spine $vss_x 0 140 1.0
    strap_via $vss_x 2
    spine $vdd_x 38.0 [expr {$top - 2}] 1.2
    strap_via $vdd_x [expr {$top - 2}]

    # pair source and drain bars, by offset from the pair row's centre
    set pair_y 44.785
    # Each bar spans only its own taps, and the outputs xa and xb stay short.
    set level {sa -3.0 sc -1.8 xa -0.6 xb 0.6 sd 1.8 sb 3.0}
    set span {sa {16.0 97.3} sc {48.0 108.0} xa {39.9 78.7} xb {50.3 91.5} sd {33.7 100.6} sb {23.4 78.3}}
    foreach {net offset} $level {
        lassign [dict get $span $net] from to
        wire m2 0.4 $from [expr {$pair_y + $offset}] $to [expr {$pair_y + $offset}]
    }

    puts "disc: tails"
    # four rows of two halves, each device's halves about the centre
    set tail_net {a sa b sb c sc d sd}
    set riser {a {30.0 97.0} b {78.0 45.0} c {75.0 49.0} d {34.0 94.0}}
    set seen {a 0 b 0 c 0 d 0}
    foreach base {5.0 13.0 21.0 29.0} order {{a c} {d b} {b d} {c a}} row {1 2 3 4} {
        rail 18.0 106.0 $base
        wire m2 1.0 $vss_x [expr {$base - 0.4}] 18.0 [expr {$base - 0.4}]
        via via2 $vss_x [expr {$base - 0.4}]
        set y [expr {$base + 2.785}]
        foreach name $order x {40.0 84.0} {
            set device [mos xtail${name}_$row nfet_01v8 4 8 5 $x $y]
            set strips [dict get $device strips]
            foreach strip $strips index {0 1 2 3 4 5} {
                via via1 $strip [expr {$index % 2 ? $y + 1.0 : $y - 1.0}]
            }
            wire m2 0.4 [lindex $strips 0] [expr {$y - 1.0}] [lindex $strips 4] [expr {$y - 1.0}]
            wire m2 0.4 [lindex $strips 0] [expr {$y - 1.0}] [lindex $strips 0] $base
            wire m2 0.4 [lindex $strips 1] [expr {$y + 1.0}] [lindex $strips 5] [expr {$y + 1.0}]
            set riser_x [lindex [dict get $riser $name] [dict get $seen $name]]
            dict incr seen $name
            jump $riser_x [expr {$y + 1.0}] [expr {$pair_y + [dict get $level [dict get $tail_net $name]]}]
            set gate_y [dict get $device gate_y]
            set finger [lindex [dict get $device fingers] 0]
        }
        wire m2 0.4 $ibd_x $gate_y $finger $gate_y
        via via2 $ibd_x $gate_y
    }

    puts "disc: input and threshold pairs"
    # a is xinp, b xinn, c xthp, d xthn, halves placed about the centre
    set pair_net {a {xa inp sa} b {xb inn sb} c {xb thp sc} d {xa thn sd}}
    set lift {a 0 b 0.8 c 1.6 d 2.4}
    rail 42.5 81.5 40.0
    foreach x_drop {43.0 81.0} {jump $x_drop 39.6 28.6}
    set gate_x {}
    foreach name {a c d b b d c a} index {0 1 2 3 4 5 6 7} {
        set x [expr {$xc + ($index - 3.5) * 5.0}]
        set count [expr {$index < 4 ? 1 : 2}]
        set device [mos x${name}_$count nfet_01v8_lvt 8 2 1 $x $pair_y 1 "" [dict get $lift $name]]
        lassign [dict get $pair_net $name] drain gate source
        lassign [dict get $device strips] s0 s1
        if {$index < 4} {lassign [list $s0 $s1] s_source s_drain} else {lassign [list $s1 $s0] s_source s_drain}
        via via1 $s_source [expr {$pair_y + [dict get $level $source]}]
        via via1 $s_drain [expr {$pair_y + [dict get $level $drain]}]
        dict lappend gate_x $gate [list $x [dict get $device gate_y]]
    }
    foreach gate {inp inn} {
        set points [lsort -real -index 0 [dict get $gate_x $gate]]
        lassign [lindex $points end] x y
        wire m2 0.4 0 $y $x $y
        pin $gate m2 0.5 $y
    }
    foreach gate {thp thn} spine_x [list $thp_x $thn_x] {
        set points [lsort -real -index 0 [dict get $gate_x $gate]]
        lassign [lindex $points 0] x y
        wire m2 0.4 $x $y $spine_x $y
        via via2 $spine_x $y
        set ::gate_bar($gate) $y
    }

    puts "disc: degeneration and loads"
    # degeneration outside, loads beside the pairs, each pair of them mirrored
    foreach {name x_res w l nx first second} [list \
        xras 20.0 2 80.68 4 sa sb \
        xrbs 104.0 2 80.68 4 sd sc \
        xrla 36.5 1 20.01 6 vdd xa \
        xrlb 87.5 1 20.01 6 vdd xb] {
        set y [expr {$pair_y - 7.0 + $l / 2.0}]
        set ends [res $name $w $l $nx $x_res $y]
        foreach end $ends net [list $first $second] {
            lassign $end x y_end
            if {$net eq "vdd"} {
                jump $x $y_end 82.6
            } else {
                jump $x $y_end [expr {$pair_y + [dict get $level $net]}]
            }
        }
    }

    puts "disc: second stage"
    set gain_y 58.785
    rail 57.0 67.0 56.0
    jump 58.0 55.6 39.6
    set gain [mos xgain nfet_01v8 4 1 4 $xc $gain_y 0]
    lassign [dict get $gain strips] g0 g1 g2 g3 g4
    lassign [dict get $gain fingers] f0 f1 f2 f3
    foreach strip [list $g0 $g4] {via via1 $strip [expr {$gain_y - 1.2}]}
    foreach strip [list $g1 $g3] {via via1 $strip $gain_y}
    via via1 $g2 [expr {$gain_y + 1.2}]
    wire m2 0.4 $g0 [expr {$gain_y - 1.2}] $g4 [expr {$gain_y - 1.2}]
    wire m2 0.4 $g1 $gain_y $g3 $gain_y
    wire m2 0.4 $g2 [expr {$gain_y + 1.2}] 66.5 [expr {$gain_y + 1.2}]

    # xa on the outer fingers' lower pads, xb on the inner fingers' upper pads
    set low_y [dict get $gain low_y]
    finger_gate $f0 $low_y
    finger_gate $f3 $low_y
    wire m2 0.4 $f0 $low_y $f3 $low_y
    jump $f0 $low_y [expr {$pair_y - 0.6}]
    set pad_y [dict get $gain pad_y]
    set gain_gate [dict get $gain gate_y]
    rect m1 [expr {$f1 - 0.12}] [expr {$pad_y - 0.115}] [expr {$f2 + 0.12}] [expr {$pad_y + 0.115}]
    rect m1 [expr {$g2 - 0.15}] $pad_y [expr {$g2 + 0.15}] [expr {$gain_gate + 0.2}]
    via via1 $g2 $gain_gate
    wire m2 0.4 $g2 $gain_gate 65.0 $gain_gate
    jump 65.0 [expr {$pair_y + 0.6}] $gain_gate

    # second-stage tail in two rows of six 4 um fingers
    foreach base {65.0 73.5} row {1 2} {
        set tail_y [expr {$base + 2.785}]
        rail 36.0 88.0 $base
        set tail [mos xgain_tail_$row nfet_01v8 4 8 6 $xc $tail_y]
        set strips [dict get $tail strips]
        foreach strip $strips index {0 1 2 3 4 5 6} {
            via via1 $strip [expr {$index % 2 ? $tail_y + 1.0 : $tail_y - 1.0}]
        }
        wire m2 0.4 [lindex $strips 0] [expr {$tail_y - 1.0}] [lindex $strips 6] [expr {$tail_y - 1.0}]
        wire m2 0.4 [lindex $strips 0] [expr {$tail_y - 1.0}] [lindex $strips 0] $base
        wire m2 0.4 [lindex $strips 1] [expr {$tail_y + 1.0}] [lindex $strips 5] [expr {$tail_y + 1.0}]
        via via2 $g3 [expr {$tail_y + 1.0}]
        set tail_gate [dict get $tail gate_y]
        wire m2 0.4 $ibd_x $tail_gate [lindex [dict get $tail fingers] 0] $tail_gate
        via via2 $ibd_x $tail_gate
    }
    jump 46.0 64.6 39.6
    jump 50.0 73.1 64.6
    jump $g3 $gain_y [expr {73.5 + 3.785}]

    # mirror load, gd beside out2 about vdd
    set load_y 84.83
    rail 55.0 69.0 83.0
    wire m2 1.0 $vdd_x 82.6 55.0 82.6
    wire m2 1.0 69.0 82.6 84.1 82.6
    via via2 $vdd_x 82.6
    set load [mos xload pfet_01v8_lvt 2 1 2 $xc $load_y]
    lassign [dict get $load strips] l0 l1 l2
    tap $l0 [expr {$load_y + 0.5}]
    tap $l2 [expr {$load_y + 0.5}]
    tap $l1 [expr {$load_y - 0.5}]
    wire m2 0.4 $l1 [expr {$load_y - 0.5}] $l1 83.0
    set load_gate [dict get $load gate_y]
    set load_finger [lindex [dict get $load fingers] 0]
    wire m2 0.4 $l0 $load_gate $load_finger $load_gate
    jump $l0 [expr {$gain_y - 1.2}] $load_gate
    via via2 $l0 [expr {$load_y + 0.5}]
    wire m2 0.4 $l2 [expr {$load_y + 0.5}] 66.5 [expr {$load_y + 0.5}]
    jump 66.5 [expr {$gain_y + 1.2}] [expr {$load_y + 0.5}]
    set ::out2 [list 66.5 [expr {$load_y + 0.5}]]

    puts "disc: output stage"
    # nfets on a vss rail
    rail 26.0 80.0 92.0
    jump 47.5 91.6 73.1
    set sink [mos xout_sink nfet_01v8 4 8 2 40.0 94.785]
    lassign [dict get $sink strips] k0 k1 k2
    via via1 $k0 93.785
    via via1 $k2 93.785
    wire m2 0.4 $k0 93.785 $k2 93.785
    wire m2 0.4 $k0 93.785 $k0 92.0
    tap $k1 95.785
    wire m2 0.4 $k1 95.785 49.5 95.785
    set enable_n [mos xnen nfet_01v8 1 0.15 1 54.0 93.285]
    lassign [dict get $enable_n strips] e0 e1
    via via1 [expr {$e0 - 0.1}] 93.485
    via via1 [expr {$e1 + 0.1}] 93.085
    wire m2 0.26 49.5 93.485 [expr {$e0 - 0.1}] 93.485
    wire m2 0.26 [expr {$e1 + 0.1}] 93.085 56.0 93.085 56.0 92.0
    jump 49.5 93.485 104.58
    via via2 49.5 95.785
    set bias [mos xnbias nfet_01v8 4 8 2 70.0 94.785]
    lassign [dict get $bias strips] b0 b1 b2
    via via1 $b0 93.785
    via via1 $b2 93.785
    wire m2 0.4 $b0 93.785 $b2 93.785
    wire m2 0.4 $b0 93.785 $b0 92.0
    tap $b1 95.785
    jump $b1 95.785 98.32
    wire m2 0.4 $ibd_x 98.32 $b1 98.32
    via via2 $ibd_x 98.32

    # pfets on a vdd rail
    rail 26.0 66.0 103.0
    wire m2 1.0 $vdd_x 102.6 26.0 102.6
    via via2 $vdd_x 102.6
    set follower [mos xout pfet_01v8_lvt 1 1 1 40.0 104.33 1 "" 5.09]
    lassign [dict get $follower strips] o0 o1
    via via1 $o0 104.08
    via via1 $o1 104.58
    wire m2 0.26 $o1 104.58 49.5 104.58
    set enable_p [mos xpen pfet_01v8 4 0.15 1 54.0 105.83]
    lassign [dict get $enable_p strips] q0 q1
    via via1 [expr {$q0 - 0.1}] 104.08
    wire m2 0.26 $o0 104.08 [expr {$q0 - 0.1}] 104.08
    via via1 [expr {$q1 + 0.1}] 107.13
    wire m2 0.4 [expr {$q1 + 0.1}] 107.13 56.0 107.13 56.0 103.0
    lassign $::out2 out2_x out2_y
    jump $out2_x $out2_y 111.5
    wire m2 0.4 40.0 111.5 $out2_x 111.5

    # en_b to both enable devices
    wire m2 0.3 54.0 95.32 57.5 95.32
    wire m2 0.3 54.0 109.41 57.5 109.41
    jump 57.5 95.32 123.0
    via via2 57.5 109.41

    puts "disc: output inverters"
    set inv_y 117.5
    set en_inv [inverter xinv_en 30.0 $inv_y 28.0 37.0]
    set hit_inv [inverter xinv_hit 44.0 $inv_y 42.0 51.0]
    set buf_inv [inverter xinv_buf 58.0 $inv_y 56.0 65.0]
    foreach x {28.0 42.0 56.0} {spine $x 91.6 [expr {$inv_y + 0.2}] 0.4; via via2 $x 91.6}
    foreach x {37.0 51.0 65.0} {spine $x 102.6 [expr {$inv_y + 0.2}] 0.4; via via2 $x 102.6}

    # out3 into the hit inverter
    lassign [dict get $hit_inv in] x y
    wire m2 0.3 $x $y 49.5 $y
    jump 49.5 104.58 $y

    # hit_b into the buffer
    lassign [dict get $hit_inv out] x y
    jump $x $y 121.5
    lassign [dict get $buf_inv in] buf_x buf_y
    wire m2 0.3 $x 121.5 59.0 121.5
    jump 59.0 121.5 $buf_y

    # en_b from its inverter
    lassign [dict get $en_inv out] x y
    jump $x $y 123.0
    wire m2 0.3 $x 123.0 57.5 123.0

    # en from the top edge
    lassign [dict get $en_inv in] x y
    wire m2 0.3 26.0 $y $x $y
    spine 26.0 $y [expr {$top - 0.3}] 0.4
    via via2 26.0 $y
    pin en m3 26.0 [expr {$top - 0.6}] 0.4

    # hit down to the bottom and out on the right edge
    lassign [dict get $buf_inv out] x y
    jump $x $y 125.0
    wire m2 0.3 $x 125.0 120.0 125.0
    via via2 120.0 125.0
    wire m3 0.4 120.0 125.0 120.0 7.0
    via via3 120.0 7.0
    set ::hit_y 7.0

    # ibd spine to the top edge
    spine $ibd_x 10.0 [expr {$top - 0.3}] 0.4
    pin ibd m3 $ibd_x [expr {$top - 0.6}] 0.4
    set ::hit_b_riser [dict get $hit_inv out]

    # hit on metal4 to the right edge
    wire m4 0.8 120.0 7.0 $::width 7.0
    pin hit m4 [expr {$::width - 0.5}] 7.0

    draw_column
    draw_reference
}

proc draw_column {} {
    global top
    set x_sw 150.0
    set thp_x 149.21
    set thn_x 150.79
    set vss_x 134.0
    set vdd_x 146.0
    array set spine_x $::dac

    puts "disc: steering switches and bit inverters"
    spine $vss_x 2.0 108.0 0.6
    strap_via $vss_x 2.0
    spine $vdd_x 38.0 [expr {$top - 2}] 1.0
    strap_via $vdd_x [expr {$top - 2}]
    rect nwell 140.3 60.0 152.9 121.0
    for {set bit 0} {$bit < 8} {incr bit} {
        set y [expr {64.0 + $bit * 6.0}]
        set th_x [expr {131.5 - $bit * 0.8}]
        set inv [inverter xinv$bit 137.0 $y $vss_x $vdd_x]

        # th from the top edge into the inverter and the switch to thn
        lassign [dict get $inv in] x gate_y
        wire m2 0.3 $th_x $gate_y $x $gate_y
        via via2 $th_x $gate_y
        spine $th_x [expr {$y - 2.0}] [expr {$top - 0.3}] 0.4
        pin th$bit m3 $th_x [expr {$top - 0.6}] 0.4

        # switch pair: thp, u, thn
        set switch [mos xs$bit pfet_01v8 1 0.5 2 $x_sw $y 0]
        lassign [dict get $switch strips] w0 w1 w2
        lassign [dict get $switch fingers] f0 f1
        via via1 $w0 [expr {$y - 0.25}]
        via via2 $w0 [expr {$y - 0.25}]
        via via1 $w2 [expr {$y - 0.25}]
        via via2 $w2 [expr {$y - 0.25}]
        via via1 $w1 [expr {$y + 0.25}]
        wire m2 0.3 $w1 [expr {$y + 0.25}] $spine_x(u$bit) [expr {$y + 0.25}]
        via via2 $spine_x(u$bit) [expr {$y + 0.25}]
        spine $spine_x(u$bit) [expr {$y - 0.1}] [dict get $::dac_from u$bit] 0.5
        set ring_y [expr {$y - [dict get $switch ring]}]
        via via1 [expr {$x_sw - 1.0}] $ring_y
        wire m2 0.3 $vdd_x $ring_y [expr {$x_sw - 1.0}] $ring_y
        via via2 $vdd_x $ring_y

        # th_b on the thp finger's upper pad, th on the thn finger's lower pad
        finger_gate $f0 [dict get $switch pad_y]
        finger_gate $f1 [dict get $switch low_y]
        lassign [dict get $inv out] out_x out_y
        jump $out_x $out_y [expr {$y + 2.9}]
        wire m2 0.3 $out_x [expr {$y + 2.9}] $f0 [expr {$y + 2.9}] $f0 [dict get $switch pad_y]
        wire m2 0.3 $th_x [expr {$y - 2.0}] $f1 [expr {$y - 2.0}] $f1 [dict get $switch low_y]
        via via2 $th_x [expr {$y - 2.0}]
    }

    puts "disc: hysteresis switches"
    set y 112.0
    set switch [mos xsh pfet_01v8 1 0.5 2 $x_sw $y 0]
    lassign [dict get $switch strips] w0 w1 w2
    lassign [dict get $switch fingers] f0 f1
    via via1 $w0 [expr {$y - 0.25}]
    via via2 $w0 [expr {$y - 0.25}]
    via via1 $w2 [expr {$y - 0.25}]
    via via2 $w2 [expr {$y - 0.25}]
    via via1 $w1 [expr {$y + 0.25}]
    wire m2 0.3 148.29 [expr {$y + 0.25}] $w1 [expr {$y + 0.25}]
    set ring_y [expr {$y - [dict get $switch ring]}]
    via via1 [expr {$x_sw - 1.0}] $ring_y
    wire m2 0.3 $vdd_x $ring_y [expr {$x_sw - 1.0}] $ring_y
    via via2 $vdd_x $ring_y
    finger_gate $f0 [dict get $switch pad_y]
    finger_gate $f1 [dict get $switch low_y]

    # hit on the thp finger, hit_b on the thn finger
    wire m2 0.3 120.0 [expr {$y + 2.9}] $f0 [expr {$y + 2.9}] $f0 [dict get $switch pad_y]
    via via2 120.0 [expr {$y + 2.9}]
    wire m2 0.3 153.5 [expr {$y - 2.0}] $f1 [expr {$y - 2.0}] $f1 [dict get $switch low_y]
    lassign $::hit_b_riser hit_b_x hit_b_y
    jump $hit_b_x $hit_b_y 127.0
    wire m2 0.3 $hit_b_x 127.0 153.5 127.0
    jump 153.5 127.0 [expr {$y - 2.0}]

    # charge dummies, each with both strips on its own node
    set y 118.5
    foreach {name x node gate_net lift} {xdhp 148.6 thp hit_b 1.0 xdhn 151.6 thn hit 0} {
        set dummy [mos $name pfet_01v8 0.5 0.5 1 $x $y 1 "" $lift]
        lassign [dict get $dummy strips] d0 d1
        via via1 $d0 $y
        via via1 $d1 $y
        set spine [dict get [list thp $thp_x thn $thn_x] $node]
        wire m2 0.3 [expr {min($d0, $spine)}] $y [expr {max($d1, $spine)}] $y
        via via2 $spine $y
        set dummy_gate($name) [dict get $dummy gate_y]
        set ring_y [expr {$y - [dict get $dummy ring]}]
    }
    via via1 [expr {148.6 - 0.6}] $ring_y
    via via1 [expr {151.6 + 0.6}] $ring_y
    wire m2 0.3 $vdd_x $ring_y [expr {151.6 + 0.6}] $ring_y
    via via2 $vdd_x $ring_y
    wire m2 0.3 148.6 $dummy_gate(xdhp) 153.5 $dummy_gate(xdhp)
    via via2 153.5 $dummy_gate(xdhp)
    wire m2 0.3 120.0 $dummy_gate(xdhn) 151.6 $dummy_gate(xdhn)
    via via2 120.0 $dummy_gate(xdhn)

    spine $thp_x 51.5 147.0 0.5
    spine $thn_x 52.3 119.0 0.5

    # The hysteresis and scan testbenches read the threshold on thp and thn.
    pin thp m3 $thp_x 90.0 0.5
    pin thn m3 $thn_x 90.0 0.5

    puts "disc: hysteresis and half unit sources"
    set y 132.0
    set source [mos xh pfet_01v8 5 20 2 128.0 $y 1 "" 0.72]
    lassign [dict get $source strips] h0 h1 h2
    tap $h0 [expr {$y - 1.0}]
    tap $h2 [expr {$y + 1.0}]
    wire m2 0.4 $h0 [expr {$y - 1.0}] $vdd_x [expr {$y - 1.0}]
    via via2 $vdd_x [expr {$y - 1.0}]
    jump $h2 [expr {$y + 1.0}] 112.25
    set ring_y [expr {$y - [dict get $source ring]}]
    via via1 [expr {$h2 - 0.5}] $ring_y
    wire m2 0.3 [expr {$h2 - 0.5}] $ring_y $vdd_x $ring_y
    via via2 $vdd_x $ring_y
    set gate_y [dict get $source gate_y]
    wire m2 0.4 [lindex [dict get $source fingers] 0] $gate_y $spine_x(pgate) $gate_y
    via via2 $spine_x(pgate) $gate_y

    set y 146.0
    set half [mos xkh pfet_01v8 1 20 2 128.0 $y]
    lassign [dict get $half strips] h0 h1 h2
    via via1 $h0 [expr {$y - 0.25}]
    via via1 $h2 [expr {$y + 0.25}]
    wire m2 0.3 $h0 [expr {$y - 0.25}] $vdd_x [expr {$y - 0.25}]
    via via2 $vdd_x [expr {$y - 0.25}]
    wire m2 0.3 $h2 [expr {$y + 0.25}] $spine_x(thp) [expr {$y + 0.25}]
    via via2 $thp_x [expr {$y + 0.25}]
    via via2 $spine_x(thp) [expr {$y + 0.25}]
    set ring_y [expr {$y - [dict get $half ring]}]
    via via1 [expr {$h2 - 0.5}] $ring_y
    wire m2 0.3 [expr {$h2 - 0.5}] $ring_y $vdd_x $ring_y
    via via2 $vdd_x $ring_y
    set gate_y [dict get $half gate_y]
    wire m2 0.4 [lindex [dict get $half fingers] 0] $gate_y $spine_x(pgate) $gate_y
    via via2 $spine_x(pgate) $gate_y

    puts "disc: DAC output resistors"
    foreach {name x l first second} {xrop 84.5 25.85 dac_c thp xron 90.0 25.85 dac_c thn xrc 95.8 40.355 dac_c vss} {
        set ends [res $name 0.35 $l 4 $x [expr {86.0 + $l / 2.0}]]
        foreach end $ends net [list $first $second] {
            lassign $end end_x end_y
            switch $net {
                thp {jump $end_x $end_y $::gate_bar(thp)}
                thn {jump $end_x $end_y $::gate_bar(thn)}
                dac_c {jump $end_x $end_y 85.0}
                vss {jump $end_x $end_y 139.6}
            }
        }
    }
    wire m2 0.4 83.0 85.0 94.8 85.0
}

proc draw_reference {} {
    global top
    set vss_x 2.5
    set ibd_x 4.2
    set vdd_x 0.8
    array set spine_x $::dac

    puts "disc: DAC reference"
    rail 10.0 110.0 140.0
    wire m2 1.0 $vss_x 139.6 10.0 139.6
    via via2 $vss_x 139.6
    rail 10.0 105.0 152.0
    wire m2 1.0 $vdd_x 151.6 10.0 151.6
    via via2 $vdd_x 151.6

    # amplifier pair: ota_d, ota_s, dac, with vr on one finger and vbg on the other
    set y 142.785
    set pair [mos xota nfet_01v8 4 4 2 20.0 $y 0]
    lassign [dict get $pair strips] a0 a1 a2
    lassign [dict get $pair fingers] f0 f1
    tap $a0 [expr {$y - 1.0}]
    tap $a1 $y
    tap $a2 [expr {$y + 1.0}]
    finger_gate $f0 [dict get $pair pad_y]
    finger_gate $f1 [dict get $pair low_y]
    via via2 $f1 [dict get $pair low_y]
    spine $f1 [dict get $pair low_y] [expr {$top - 0.3}] 0.4
    pin vbg m3 $f1 [expr {$top - 0.6}] 0.4

    # amplifier tail
    set tail [mos xota_tail nfet_01v8 4 8 1 34.0 $y]
    lassign [dict get $tail strips] t0 t1
    tap $t0 $y
    tap $t1 [expr {$y - 1.0}]
    wire m2 0.4 $a1 $y $t0 $y
    wire m2 0.4 $t1 [expr {$y - 1.0}] $t1 140.0
    set gate_y [dict get $tail gate_y]
    wire m2 0.4 $ibd_x $gate_y 34.0 $gate_y
    via via2 $ibd_x $gate_y

    # amplifier loads
    set load_y 154.83
    set load [mos xota_load pfet_01v8_lvt 4 4 2 20.0 $load_y]
    lassign [dict get $load strips] l0 l1 l2
    tap $l0 [expr {$load_y - 1.0}]
    tap $l1 [expr {$load_y - 1.0}]
    tap $l2 [expr {$load_y + 0.5}]
    wire m2 0.4 $l1 [expr {$load_y - 1.0}] $l1 152.0
    set load_gate [dict get $load gate_y]
    wire m2 0.4 $l0 $load_gate [lindex [dict get $load fingers] 0] $load_gate
    jump $a0 [expr {$y - 1.0}] $load_gate
    via via2 $l0 [expr {$load_y - 1.0}]
    jump $a2 [expr {$y + 1.0}] $load_gate
    via via2 $l2 [expr {$load_y + 0.5}]

    # pass device and its copy: vr, vdd, nref, vdd and so on
    set pass [mos xpass pfet_01v8_lvt 4 8 8 70.0 $load_y]
    set strips [dict get $pass strips]
    foreach strip $strips index {0 1 2 3 4 5 6 7 8} {
        switch [expr {$index % 4}] {
            0 {via via1 $strip [expr {$load_y + 1.2}]}
            2 {via via1 $strip $load_y}
            default {tap $strip [expr {$load_y - 1.2}]; wire m2 0.4 $strip [expr {$load_y - 1.2}] $strip 152.0}
        }
    }
    set vr_y [expr {$load_y + 1.2}]
    wire m2 0.3 12.115 $vr_y [lindex $strips 8] $vr_y
    wire m2 0.3 [lindex $strips 2] $load_y [lindex $strips 6] $load_y
    set pass_gate [dict get $pass gate_y]
    wire m2 0.4 $a2 $pass_gate 45.0 $pass_gate
    jump $f0 [dict get $pair pad_y] $vr_y

    # nref mirror into pgate: nref, vss, pgate, vss and so on
    set mirror_y 141.785
    set mirror [mos xnmirror nfet_01v8 2 8 8 76.0 $mirror_y]
    set strips_n [dict get $mirror strips]
    foreach strip $strips_n index {0 1 2 3 4 5 6 7 8} {
        switch [expr {$index % 4}] {
            0 {via via1 $strip [expr {$mirror_y + 0.6}]}
            2 {via via1 $strip $mirror_y}
            default {via via1 $strip [expr {$mirror_y - 0.6}]; wire m2 0.3 $strip [expr {$mirror_y - 0.6}] $strip 140.0}
        }
    }
    wire m2 0.3 [lindex $strips_n 0] [expr {$mirror_y + 0.6}] [lindex $strips_n 8] [expr {$mirror_y + 0.6}]
    # leave the mirror under the array's bars and rise between two of them
    wire m2 0.3 [lindex $strips_n 2] $mirror_y 155.0 $mirror_y
    jump 155.0 $mirror_y 142.4
    wire m2 0.3 155.0 142.4 $spine_x(pgate) 142.4
    via via2 $spine_x(pgate) 142.4
    set mirror_gate [dict get $mirror gate_y]
    set nref_x [lindex $strips 2]
    wire m2 0.4 [lindex [dict get $mirror fingers] 0] $mirror_gate $nref_x $mirror_gate
    jump $nref_x [expr {$mirror_y + 0.6}] $load_y
    via via2 $nref_x $mirror_gate

    # reference resistor, vr on its left end
    set ends [res xrref 0.35 95.735 20 20.0 [expr {170.0 + 95.735 / 2.0}]]
    lassign [lindex $ends 0] x end_y
    jump $x $end_y $vr_y
    lassign [lindex $ends 1] x end_y
    jump $x $end_y 139.6

    # Miller capacitor with its zero resistor
    set ends [res xrz 0.35 127.015 2 40.0 [expr {170.0 + 127.015 / 2.0}]]
    lassign [lindex $ends 0] x end_y
    jump $x $end_y $vr_y
    lassign [lindex $ends 1] x end_y
    wire m2 0.4 $x $end_y 62.0 $end_y
    via via2 62.0 $end_y
    wire m3 0.6 62.0 $end_y 62.0 181.0
    device xcm sky130_fd_pr__cap_mim_m3_1 80.0 200.0 w 40 l 40
    wire m4 1.0 45.0 200.0 61.0 200.0
    via via3 45.0 200.0
    jump 45.0 $pass_gate 200.0
}

build_cell disc draw
