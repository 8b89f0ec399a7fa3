# pavcsa shaper2 layout

source layout/draw.tcl

# wires of one metal, centred on a line
proc m2h {y x0 x1 {width 0.4}} {wire m2 $width $x0 $y $x1 $y}
proc m2v {x y0 y1 {width 0.4}} {wire m2 $width $x $y0 $x $y1}
proc m3v {x y0 y1 {width 0.42}} {wire m3 $width $x $y0 $x $y1}
proc m3h {y x0 x1 {width 0.42}} {wire m3 $width $x0 $y $x1 $y}
proc m4h {y x0 x1 {width 0.5}} {wire m4 $width $x0 $y $x1 $y}
proc m4v {x y0 y1 {width 0.5}} {wire m4 $width $x $y0 $x $y1}

# Rise on metal3 from a metal2 point to a metal4 lane.
proc up {x y0 y1} {
    via via2 $x $y0
    m3v $x $y0 $y1
    via via3 $x $y1
}

# Drop on metal3 between two metal2 points.
proc link {x y0 y1} {
    via via2 $x $y0
    m3v $x $y0 $y1
    via via2 $x $y1
}

# supply rail of metal1 and metal2 with a row of vias; side 1 puts it under
# the devices that stand on y, side -1 over the devices that hang from it
proc rail {y x0 x1 {side 1} {depth 1.4}} {
    if {$side > 0} {
        set low [expr {$y - $depth + 0.1}]
        set high [expr {$y + 0.1}]
    } else {
        set low [expr {$y - 0.1}]
        set high [expr {$y + $depth - 0.1}]
    }
    foreach layer {m1 m2} {rect $layer $x0 $low $x1 $high}
    rect via1 [expr {$x0 + 0.1}] [expr {$low + 0.1}] [expr {$x1 - 0.1}] [expr {$high - 0.1}]
}

# Place a MOS with its guard ring on a rail, standing (dir 1) or hanging
# (dir -1). The gate pads on the far side are joined and raised to a metal2
# pad, and the near pads are joined for the metal1 area rule.
proc mos {name model w l nf x rail {dir 1}} {
    set pfet [string match pfet* $model]
    set pad [expr {$pfet ? 0.32 : 0.275}]
    set ring [expr {$w / 2.0 + $pad + 0.51}]
    set contacts [expr {$dir > 0 ? "viagb" : "viagt"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf $nf guard 1 $contacts 100]
    set half [lindex [measure $cell] 0]
    set pitch [expr {(2.0 * $half - 1.67) / $nf}]
    set y [expr {round(($rail + $dir * $ring) * 200.0) / 200.0}]
    place $cell $name $x $y
    set far [expr {$y + $dir * ($w / 2.0 + $pad)}]
    set near [expr {$y - $dir * ($w / 2.0 + $pad)}]
    set first [expr {$x - ($nf - 1) * $pitch / 2.0}]
    set last [expr {$x + ($nf - 1) * $pitch / 2.0}]
    rect m1 [expr {$first - 0.1}] [expr {$far - 0.115}] [expr {$last + 0.1}] [expr {$far + 0.115}]
    rect m1 [expr {$first - 0.2}] [expr {$near - 0.115}] [expr {$last + 0.2}] [expr {$near + 0.115}]
    set gate_y [expr {$y + $dir * ($ring + 0.75)}]
    rect m1 [expr {$x - 0.15}] [expr {min($far, $gate_y)}] [expr {$x + 0.15}] [expr {max($far, $gate_y)}]
    via via1 $x $gate_y
    set strips {}
    for {set strip 0} {$strip <= $nf} {incr strip} {
        lappend strips [expr {$x + ($strip - $nf / 2.0) * $pitch}]
    }
    if {$nf > 1} {
        set drain_y [expr {$y + $dir * $w / 4.0}]
        set source_y [expr {$y - $dir * $w / 4.0}]
        set bar [expr {min(max($w / 2.0 - 0.4, 0.4), 2.0)}]
    } else {
        set drain_y $y
        set source_y $y
        set bar 0.4
    }
    return [dict create x $x y $y gate_y $gate_y strips $strips pitch $pitch \
        drain_y $drain_y source_y $source_y bar $bar rail $rail dir $dir half $half]
}

# even strips are drains, odd strips sources
proc strips_of {device parity} {
    set found {}
    set index 0
    foreach strip [dict get $device strips] {
        if {$index % 2 == $parity} {lappend found $strip}
        incr index
    }
    return $found
}

# Strap the drains (parity 0) or sources (parity 1) on metal2. Returns the
# bar's y.
proc bar {device parity {from ""} {to ""}} {
    set y [dict get $device [expr {$parity ? "source_y" : "drain_y"}]]
    set height [dict get $device bar]
    set xs [strips_of $device $parity]
    foreach strip $xs {centred via1 $strip $y 0.26 $height}
    set x0 [expr {[lindex $xs 0] - 0.13}]
    set x1 [expr {[lindex $xs end] + 0.13}]
    if {$from ne ""} {set x0 [expr {min($x0, $from)}]}
    if {$to ne ""} {set x1 [expr {max($x1, $to)}]}
    rect m2 $x0 [expr {$y - $height / 2.0}] $x1 [expr {$y + $height / 2.0}]
    return $y
}

# tie every strip of one parity to the device's rail on metal3
proc tie {device parity} {
    set y [bar $device $parity]
    set rail [dict get $device rail]
    set dir [dict get $device dir]
    set rail_y [expr {$rail - $dir * 0.6}]
    foreach strip [strips_of $device $parity] {link $strip $y $rail_y}
}

# nf = 1 devices: a short metal2 tie from one strip to the rail
proc tie_short {device parity} {
    set y [bar $device $parity]
    set strip [lindex [strips_of $device $parity] 0]
    set rail [dict get $device rail]
    set dir [dict get $device dir]
    m2v $strip $y [expr {$rail - $dir * 0.3}] 0.26
}

# gate pad moved sideways on metal2; returns the new x
proc gate_at {device x} {
    m2h [dict get $device gate_y] [dict get $device x] $x
    return $x
}

# diode: gate pad to the first drain strip on metal2
proc diode {device} {
    set strip [lindex [strips_of $device 0] 0]
    set y [bar $device 0]
    set gate_y [dict get $device gate_y]
    m2h $gate_y [dict get $device x] $strip
    m2v $strip $gate_y $y 0.26
    return $strip
}

# Poly resistor of series segments with its terminals on the open side. open
# 1 puts them at the top and the guard contacts at the bottom. Returns the
# terminals' x on the left and right and their y. The 1 and 2 um widths come
# from the 1p41 and 2p85 generators, which draw any width and extract as
# res_high_po of that width.
proc ures {name w l segments x rail open} {
    set kind [dict get {0.35 0p35 1 1p41 2 2p85} $w]
    set contacts [expr {$open > 0 ? "viagb" : "viagt"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_$kind \
        w $w l $l nx $segments guard 1 $contacts 100]
    set ring [expr {[lindex [measure $cell] 1] - 0.265}]
    set y [expr {round(($rail + $open * $ring) * 200.0) / 200.0}]
    place $cell $name $x $y
    set pitch [expr {$w + 0.48}]
    set end [expr {$l / 2.0 + 1.0}]
    set pad [expr {max($w - 0.1, 0.25)}]
    set xs {}
    for {set segment 0} {$segment < $segments} {incr segment} {
        lappend xs [expr {$x + ($segment - ($segments - 1) / 2.0) * $pitch}]
    }

    # join the segments in series, alternately on the closed and open ends
    for {set segment 0} {$segment < $segments - 1} {incr segment} {
        set side [expr {$segment % 2 == 0 ? -$open : $open}]
        set join_y [expr {$y + $side * $end}]
        rect m1 [expr {[lindex $xs $segment] - $pad / 2.0}] [expr {$join_y - 0.5}] \
            [expr {[lindex $xs [expr {$segment + 1}]] + $pad / 2.0}] [expr {$join_y + 0.5}]
    }
    set term_y [expr {round(($y + $open * $end) * 200.0) / 200.0}]
    foreach term_x [list [lindex $xs 0] [lindex $xs end]] {via via1 $term_x $term_y}
    return [list [lindex $xs 0] [lindex $xs end] $term_y]
}

# MIM unit with its capm centred at x y. Flipped units face left. Returns the
# plate's left and right edges.
proc mim {name w x y {flip 0}} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w ccov 10]
    set half [lindex [measure $cell] 0]
    set offset [expr {$half - 0.2 - $w / 2.0}]
    set centre [expr {$flip ? $x - $offset : $x + $offset}]
    place $cell $name $centre $y
    if {$flip} {sideways}
    return [list [expr {$centre - $half}] [expr {$centre + $half}]]
}

# trim bank of one half: units stacked upwards from y, top plates on a metal4
# spine at x, each switch beside its unit on the outer side. side is 1 on the
# right half. bridge 1 puts a transmission gate to vg on each unit.
proc bank {prefix side x y sizes switches bridge} {
    global control_x
    set flip [expr {$side < 0}]
    set bottom_y $y
    set units {xcf xc0 xc1 xc2}
    for {set unit 0} {$unit < 4} {incr unit} {
        set w [lindex $sizes $unit]
        set plate [expr {$w + 0.4}]
        set centre_y [expr {$y + $plate / 2.0}]
        lassign [mim ${prefix}_[lindex $units $unit] $w $x $centre_y $flip] left right
        set edge [expr {$side > 0 ? $right : $left}]
        set height $plate
        if {$unit == 0} {
            set lead_y $centre_y
            if {$bridge} {
                m3h $lead_y $edge [expr {$x + $side * 21.2}]
                via via2 [expr {$x + $side * 21.2}] $lead_y
            } else {
                m3h $lead_y $edge [expr {$x + $side * 11.5}]
                via via3 [expr {$x + $side * 11.5}] $lead_y
            }
        } else {
            set bit [expr {$unit - 1}]
            set sw [lindex $switches $bit]
            set nx [expr {$x + $side * 14.0}]
            set n [mos ${prefix}_xs$bit nfet_01v8 $sw 0.15 1 $nx $y]
            set ny [dict get $n y]
            set drain [lindex [strips_of $n 0] 0]
            set source [lindex [strips_of $n 1] 0]
            if {$side < 0} {lassign [list $source $drain] drain source}
            centred via1 $drain $ny 0.26 0.4
            centred via1 $source $ny 0.26 0.4
            via via2 $drain $ny
            m3h $ny $edge $drain
            rail $y [expr {$nx - 1.4}] [expr {$nx + 1.4}] 1 0.55
            set gate_line [lindex $control_x $bit]
            m2h [dict get $n gate_y] $nx [expr {$side * $gate_line}]
            via via2 [expr {$side * $gate_line}] [dict get $n gate_y]
            set height [expr {max($height, $sw + 2.52)}]
            if {!$bridge} {
                m2v $source $ny [expr {$y - 0.3}] 0.26
                m2h [expr {$y - 0.175}] [expr {$x + $side * 11.5}] $nx 0.35
                stack m2 m4 [expr {$x + $side * 11.5}] [expr {$y - 0.175}]
            } else {
                # nfet and pfet of the transmission gate, sources to vg
                m2v $source $ny [expr {$y + 0.65}] 0.26
                m2h [expr {$y + 0.65}] $source [expr {$x + $side * 21.2}]
                via via2 [expr {$x + $side * 21.2}] [expr {$y + 0.65}]
                m2h [expr {$y - 0.175}] [expr {$x + $side * 11.5}] $nx 0.35
                stack m2 m4 [expr {$x + $side * 11.5}] [expr {$y - 0.175}]
                set px [expr {$x + $side * 18.5}]
                set p [mos ${prefix}_xp$bit pfet_01v8 2 0.15 1 $px $y]
                set py [dict get $p y]
                set pdrain [lindex [strips_of $p 0] 0]
                set psource [lindex [strips_of $p 1] 0]
                if {$side < 0} {lassign [list $psource $pdrain] pdrain psource}
                centred via1 $pdrain $py 0.26 0.4
                centred via1 $psource $py 0.26 0.4
                m3h $ny $drain $pdrain
                m3v $pdrain $ny $py
                via via2 $pdrain $py
                rect m2 [expr {$psource - $side * 0.13}] [expr {$py - 0.2}] [expr {$x + $side * 21.2}] [expr {$py + 0.2}]
                via via2 [expr {$x + $side * 21.2}] $py
                rail $y [expr {$px - $side * 1.7}] [expr {$x + $side * 23.8}] 1 0.55
                stack m2 m4 [expr {$x + $side * 23.5}] [expr {$y - 0.175}]
                set pgate_line [lindex $control_x [expr {$bit + 3}]]
                m2h [dict get $p gate_y] $px [expr {$side * $pgate_line}]
                via via2 [expr {$side * $pgate_line}] [dict get $p gate_y]
                set height [expr {max($height, 4.61)}]
            }
        }
        set y [expr {$y + $height + 1.5}]
    }
    m4v $x [expr {$bottom_y + 0.5}] [expr {$y - 1.5}] 0.6
    return $y
}

# one half's networks: input T, bridged T and their trim banks
proc networks {side names} {
    dict with names {}
    set inner [expr {$side * 72.0}]
    set outer [expr {$side * 82.0}]
    set bank_x [expr {$side * 100.0}]

    # input T on the lower strap, terminals at the top
    lassign [ures ${prefix}xri2 2 89.49 2 $inner 0 1] a b ri_y
    if {$side > 0} {set hub_x $a; set node_in $b} else {set hub_x $b; set node_in $a}
    lassign [ures ${prefix}xri1 2 89.49 2 $outer 0 1] a b ri_y
    if {$side > 0} {set node_out $a; set pin_x $b} else {set node_out $b; set pin_x $a}

    # bridged T from the top strap, terminals at the bottom
    lassign [ures ${prefix}xrf2 1 153.42 2 [expr {$inner - $side * 0.5}] 275 -1] a b rf_y
    if {$side > 0} {set mid_in $b} else {set mid_in $a}
    lassign [ures ${prefix}xrf1 1 153.42 2 [expr {$outer - $side * 0.5}] 275 -1] a b rf_y
    if {$side > 0} {set mid_out $a; set fb_x $b} else {set mid_out $b; set fb_x $a}

    # input pin down to the bottom edge
    via via2 $pin_x $ri_y
    m3v $pin_x $ri_y -25
    pin $input m3 $pin_x -24.5

    # shunt node of the input T
    set turn [expr {$side * 88.0}]
    foreach term [list $node_in $node_out] {stack m2 m4 $term $ri_y}
    m4h $ri_y $node_in $turn
    via via3 $turn $ri_y
    m3v $turn $ri_y 70
    via via3 $turn 70
    set shunt_top [bank ${prefix}xcn $side $bank_x 6 {15.41 6.61 9.4 13.36} {2 4 8} 0]
    m4v $bank_x [expr {$shunt_top - 2.0}] 70 0.6
    m4h 70 $turn $bank_x

    # virtual ground from both T networks and the bridge bank
    via via2 $hub_x $ri_y
    via via2 $hub_x $rf_y
    m3v $hub_x $lane_y $rf_y
    via via3 $hub_x $lane_y

    # shunt node of the bridged T
    foreach term [list $mid_in $mid_out] {stack m2 m4 $term $rf_y}
    bank ${prefix}xcs $side $bank_x 97 {7.66 3.51 5.01 7.16} {1 2 4} 0
    m4h $rf_y $mid_in $bank_x

    # feedback output up to the top edge, to the bridge bank and the sense
    via via2 $fb_x $rf_y
    m3v $fb_x $rf_y 280
    pin $feedback m3 $fb_x 279.5
    set bridge_top [bank ${prefix}xcb $side $bank_x 131 {8.51 2.49 3.57 5.11} {1 1 1} 1]
    via via3 $fb_x 150
    m4h 150 $fb_x $bank_x
    via via3 $fb_x 186
    m4h 186 $fb_x [expr {$side * 34.565}]

    # bridge bank's virtual ground down to the lane
    set vg_x [expr {$side * 121.2}]
    m3v $vg_x $lane_y $bridge_top
    via via3 $vg_x $lane_y
    m4h $lane_y $vg_x $hub_x

    # vss spines of the banks, to the lower and upper straps
    set vss_x [expr {$side * 111.5}]
    m4v $vss_x -1.5 60 0.6
    stack m2 m4 $vss_x -1.5
    m4v $vss_x 96 276 0.6
    stack m2 m4 $vss_x 276

    # vdd spine of the bridge bank's pfets, from the lower vdd strap
    set vdd_x [expr {$side * 123.5}]
    m4v $vdd_x -12.6 $bridge_top 0.6
    stack m2 m4 $vdd_x -12.6
}


# Folded-cascode OTA and CMFB, mirrored about x = 0 where the pairs allow.
# The right half carries inn, vgn, foldp and outp.
proc ota {} {
    puts "shaper2: tail and bias"
    set tail [mos xmtail nfet_01v8 20 2 27 0 0]
    tie $tail 1
    link 0 [bar $tail 0] 64.785
    up [gate_at $tail 3.0] [dict get $tail gate_y] 24.5
    set mbn [mos xmbn nfet_01v8 15 2 1 36 0]
    tie $mbn 1
    diode $mbn
    up 36 [dict get $mbn gate_y] 24.5
    set mbnp [mos xmbnp nfet_01v8 15 2 1 44 0]
    tie $mbnp 1
    bar $mbnp 0
    up 44 [dict get $mbnp gate_y] 24.5
    set mbcn [mos xmbcn nfet_01v8 1 2 1 50 0]
    tie $mbcn 1
    diode $mbcn
    set mbnc [mos xmbnc nfet_01v8 15 2 1 -40 0]
    tie $mbnc 1
    bar $mbnc 0
    up -40 [dict get $mbnc gate_y] 24.5
    set mct [mos xmct nfet_01v8 10 2 6 -52 0]
    tie $mct 1
    up -45.13 [bar $mct 0] 29.5
    up -52 [dict get $mct gate_y] 24.5
    m4h 24.5 -52 44
    pin ib2 m4 -50 24.5

    puts "shaper2: sinks and CMFB pair"
    rail 32 -67.2 67.2
    foreach side {1 -1} {
        set p [mos xmsfp_[expr {$side > 0 ? "r" : "l"}] nfet_01v8 13 2 2 [expr {$side * 4.225}] 32]
        tie $p 1
        up [expr {$side * 6.515}] [bar $p 0] 51.4
        set n [mos xmsfn_[expr {$side > 0 ? "r" : "l"}] nfet_01v8 13 2 2 [expr {$side * 12.675}] 32]
        tie $n 1
        up [expr {$side * 14.965}] [bar $n 0] 52.6
    }
    m2h 47.32 -12.875 12.875
    via via2 8.45 47.32
    m3v 8.45 24.5 47.32
    via via3 8.45 24.5

    foreach side {1 -1} sink_lane {51.4 52.6} name {p n} {
        set sc [mos xmsc$name nfet_01v8 6 1 1 [expr {$side * 19.48}] 32]
        set supply [expr {$side > 0 ? 1 : 0}]
        tie $sc $supply
        set drain [lindex [strips_of $sc [expr {1 - $supply}]] 0]
        up $drain [bar $sc [expr {1 - $supply}]] $sink_lane
        up [gate_at $sc [expr {$side * 20.48}]] [dict get $sc gate_y] 49

        set cn [mos xmcn$name nfet_01v8 10 0.5 4 [expr {$side * 25.575}] 32]
        if {$side > 0} {bar $cn 0 "" 29} else {bar $cn 0 -29 ""}
        up [expr {$side * 24.785}] [bar $cn 1] $sink_lane
        up [expr {$side * 25.575}] [dict get $cn gate_y] 50.2
        up [expr {$side * 29.0}] [dict get $cn drain_y] 118.6
    }
    m4h 49 -20.48 20.48
    pin cmfb_f m4 0 49
    m4h 50.2 -25.575 48.855
    m4h 51.4 -6.515 24.785
    m4h 52.6 -24.785 14.965

    set cs [mos xmcs nfet_01v8_lvt 10 2 4 -35.6 32]
    set cr [mos xmcr nfet_01v8_lvt 10 2 4 35.6 32]
    up -31.02 [bar $cs 0] 119.8
    up 31.02 [bar $cr 0] 117.4
    up -37.89 [bar $cs 1] 29.5
    up 37.89 [bar $cr 1] 29.5
    m4h 29.5 -45.13 37.89
    via via2 -35.6 [dict get $cs gate_y]
    m3v -35.6 [dict get $cs gate_y] 178
    via via3 -35.6 178
    up 35.6 [dict get $cr gate_y] 53.8
    m4h 53.8 35.6 58
    pin vcm m4 57.5 53.8

    puts "shaper2: input pair"
    rail 60 -67.2 67.2
    foreach side {1 -1} {
        set outer [mos xminp_[expr {$side > 0 ? "r" : "l"}] nfet_01v8_lvt 16 0.5 12 [expr {$side * 20.025}] 60]
        set inner [mos xminn_[expr {$side > 0 ? "r" : "l"}] nfet_01v8_lvt 16 0.5 12 [expr {$side * 6.675}] 60]
        # narrow straps over the pair's fingers
        dict set outer bar 0.5
        dict set inner bar 0.5
        bar $outer 1
        bar $inner 1
        up [expr {$side * 21.605}] [bar $outer 0] 86
        up [expr {$side * 8.255}] [bar $inner 0] 84.5
        up [expr {$side * 20.025}] [dict get $outer gate_y] 82.4
        up [expr {$side * 6.675}] [dict get $inner gate_y] 80
    }
    m2h 64.785 -24.765 24.765 0.5
    m4h 80 -6.675 70.76
    m4h 82.4 20.025 -70.76

    puts "shaper2: cascodes and pfet bias"
    rail 94 -65.6 65.6
    foreach side {1 -1} fold {84.5 86} name {p n} {
        set cp [mos xmcp$name pfet_01v8 10 0.5 6 [expr {$side * 6.0}] 94]
        up [expr {$side * 6.0}] [bar $cp 1] $fold
        up [expr {$side * 8.37}] [bar $cp 0] 118.6
        up [expr {$side * 6.0}] [dict get $cp gate_y] 121
        m4h 118.6 [expr {$side * 8.37}] [expr {$side * 61.5}]
        via via3 [expr {$side * 61.5}] 118.6
        m3v [expr {$side * 61.5}] 118.6 280
        pin out${name}_a m3 [expr {$side * 61.5}] 279.5
    }
    set cd1 [mos xmcd1 pfet_01v8 10 1 2 -15 94]
    tie $cd1 1
    diode $cd1
    up -15 [dict get $cd1 gate_y] 119.8
    set cd2 [mos xmcd2 pfet_01v8 10 1 2 15 94]
    tie $cd2 1
    up 15 [dict get $cd2 gate_y] 119.8
    up 16.29 [bar $cd2 0] 117.4
    set bpc [mos xmbpc pfet_01v8 2 1 1 -40.5 94]
    tie $bpc 1
    diode $bpc
    link -41.145 [dict get $mbnc drain_y] [dict get $bpc drain_y]
    m3v -41.145 [dict get $bpc drain_y] 121
    via via3 -41.145 121
    set bp [mos xmbp pfet_01v8 20 2 1 44 94]
    tie $bp 1
    diode $bp
    link 42.855 [dict get $mbnp drain_y] [dict get $bp drain_y]
    set bpn [mos xmbpn pfet_01v8 20 2 1 50 94]
    tie $bpn 1
    bar $bpn 0
    m2h [dict get $bp gate_y] 44 50
    link 48.855 [dict get $mbcn drain_y] [dict get $bpn drain_y]
    via via3 48.855 50.2
    m4h 117.4 16.29 63
    m4h 119.8 -31.02 15
    m4h 121 -41.145 6

    puts "shaper2: fold sources"
    rail 124 -65.6 65.6
    foreach {name nf x riser lane} {
        xmsp_l 12 -44.735 -53.895 84.5
        xmsn_l 11 -14.53 -22.545 86
        xmsn_r 12 15.675 24.835 86
        xmsp_r 11 45.88 56.185 84.5
    } {
        set fs [mos $name pfet_01v8 20 2 $nf $x 124]
        tie $fs 1
        up $riser [bar $fs 0] $lane
    }
    set gate_y [dict get $fs gate_y]
    m2h $gate_y -44.735 45.88
    via via2 43.6 [dict get $bp gate_y]
    m3v 43.6 [dict get $bp gate_y] $gate_y
    via via2 43.6 $gate_y
    m4h 84.5 -53.895 56.185
    m4h 86 -22.545 24.835

    puts "shaper2: supplies of the rows"
    foreach side {1 -1} {
        set x [expr {$side * 66.8}]
        m3v $x -1.5 276 0.6
        foreach y {-1.5 31.4 59.4 276} {via via2 $x $y}
        set x [expr {$side * 65.2}]
        m3v $x -12.9 123.4 0.6
        foreach y {-12.9 93.4 123.4} {via via2 $x $y}
    }

    puts "shaper2: common-mode sense and loop zero"
    lassign [ures xrsp 0.35 83.675 12 30 275 -1] sense_r out_r sense_y
    lassign [ures xrsn 0.35 83.675 12 -30 275 -1] out_l sense_l sense_y
    foreach x [list $sense_r $sense_l] {
        via via2 $x $sense_y
        m3v $x 178 $sense_y
        via via3 $x 178
    }
    foreach x [list $out_r $out_l] {
        via via2 $x $sense_y
        m3v $x 186 $sense_y
        via via3 $x 186
    }
    lassign [mim xcsp 6.92 45 178 0] left right
    m3h 178 $left 40
    lassign [mim xcsn 6.92 -45 178 1] left right
    m3h 178 $right -40
    foreach side {1 -1} {
        via via3 [expr {$side * 40.0}] 178
        m4v [expr {$side * 45.0}] 178 186 0.6
    }
    m4h 178 -40 40

    mim xcz 36 0 218 0
    m3v -10 236 276 0.6
    via via2 -10 276
    m4v 0 218 250 0.6
    lassign [ures xrz 0.35 8 2 22 275 -1] cz_x loop_x zero_y
    via via2 $cz_x $zero_y
    m3v $cz_x 250 $zero_y
    via via3 $cz_x 250
    m4h 250 0 $cz_x
    via via2 $loop_x $zero_y
    m3v $loop_x 246 $zero_y
    via via3 $loop_x 246
    m4h 246 $loop_x 63
    via via3 63 117.4
    via via3 63 246
    m3v 63 117.4 280
    pin cmfb_a m3 63 279.5
}

proc draw {} {
    global control_x

    # straps
    puts "shaper2: straps"
    rail 0 -140 140 1 3.2
    rail 275 -140 140 -1 3.2
    rail -12 -140 140 1 2.0

    # trim control lines at the outer edges, tpd0..2 then tpb0..2
    set control_x {126.0 127.2 128.4 129.6 130.8 132.0}
    set lane_y {-15.0 -16.2 -17.4 -18.6 -19.8 -21.0}
    foreach line $control_x lane $lane_y {
        foreach side {1 -1} {m3v [expr {$side * $line}] $lane 161}
        foreach side {1 -1} {via via3 [expr {$side * $line}] $lane}
        m4h $lane [expr {-$line}] $line
    }

    # trim buffers hang from the lower strap over their own vdd strap
    puts "shaper2: trim buffers"
    set columns {}
    for {set bit 0} {$bit < 3} {incr bit} {
        foreach stage {a b} {lappend columns [list $bit $stage]}
    }
    set index 0
    foreach column $columns {
        lassign $column bit stage
        set x [expr {-12.5 + 5.0 * $index}]
        set name xinv$bit[string toupper $stage]
        set n [mos ${name}_xn nfet_01v8 0.5 0.15 1 $x -3 -1]
        set p [mos ${name}_xp pfet_01v8 1 0.15 1 $x -12 1]
        tie_short $n 1
        tie_short $p 1
        set drain [lindex [strips_of $n 0] 0]
        set ny [bar $n 0]
        set py [bar $p 0]
        m2v $x [dict get $n gate_y] [dict get $p gate_y]
        m2h -7.2 $x [expr {$x + 0.8}]
        if {$stage eq "a"} {
            set out_lane [lindex $lane_y [expr {$bit + 3}]]
            stack m2 m3 [expr {$x + 0.8}] -7.2
            m3v [expr {$x + 0.8}] -7.2 -25
            pin tp$bit m3 [expr {$x + 0.8}] -24.5
        } else {
            set out_lane [lindex $lane_y $bit]
            stack m2 m4 [expr {$x + 0.8}] -7.2
            m4h -7.2 [expr {$x - 5.22}] [expr {$x + 0.8}]
            via via3 [expr {$x - 5.22}] -7.2
        }
        via via2 $drain $ny
        via via2 $drain $py
        m3v $drain $ny $out_lane
        via via3 $drain $out_lane
        incr index
    }

    puts "shaper2: networks"
    networks 1 {prefix xn input inn feedback outp_f lane_y 80.0}
    networks -1 {prefix xp input inp feedback outn_f lane_y 82.4}
    ota

    puts "shaper2: supply labels"
    foreach {net y} {vss -1.5 vdd -12.9} {
        via via2 0 $y
        pin $net m3 0 $y
    }
}

build_cell shaper2 draw
