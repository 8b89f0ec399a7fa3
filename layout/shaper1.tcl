# pavcsa shaper1 layout

source layout/draw.tcl
source layout/devices.tcl

set gap 4.5
set slot_x0 100.0
set slot_pitch 6.61

# place devices left to right from x on a rail at base
proc row {base x devices} {
    global gap
    foreach device $devices {
        lassign $device name model w l gates strips
        set x [expr {[mos $name $model $w $l $gates $strips $x $base] + $gap}]
    }
    return [expr {$x - $gap}]
}

# left edge of a switch slot, shared by the two switch rows
proc slot {index} {
    global slot_x0 slot_pitch
    return [expr {$slot_x0 + $index * $slot_pitch}]
}

# a switch of minimum length in a slot
proc small {name model w gate strips index base} {
    mos $name $model $w 0.15 $gate $strips [slot $index] $base
}

# R1 as poly units of 1 um between two dummies, and the C1 banks above it
proc feedback {} {
    global heads
    puts "shaper1: R1 and C1"
    set x 3.0
    lassign [resistors xrdummy1 1.0 51.42 1 $x 6] dummy top
    lappend dummies [lindex $dummy 0] $top
    set x [expr {$x + 3.66}]
    lassign [resistors xrbase 1.0 51.42 5 $x 6] base base_top bottom
    set x [expr {$x + 9.58}]
    lassign [resistors xrseg4 1.0 50.17 1 $x 6] seg4 seg4_top
    set x [expr {$x + 3.66}]
    lassign [resistors xrseg2 1.0 25.20 1 $x 6] seg2 seg2_top
    set x [expr {$x + 3.66}]
    lassign [resistors xrseg1 1.0 12.71 1 $x 6] seg1 seg1_top
    set x [expr {$x + 3.66}]
    lassign [resistors xrdummy2 1.0 51.42 1 $x 6] dummy top
    lappend dummies [lindex $dummy 0] $top

    # dummies on the ring
    foreach {unit top} $dummies {
        rect m1 [expr {$unit - 0.12}] 6.0 [expr {$unit + 0.12}] $top
    }

    # xrbase in series, then the segments joined at their lower heads
    for {set k 0} {$k < 4} {incr k} {
        set y [expr {$k % 2 ? $base_top : $bottom}]
        bridge [lindex $base $k] [lindex $base [expr {$k + 1}]] $y
    }
    set seg4 [lindex $seg4 0]
    set seg2 [lindex $seg2 0]
    set seg1 [lindex $seg1 0]
    bridge [lindex $base 4] $seg4 $bottom
    bridge $seg2 $seg1 $bottom

    set heads(out_f) [list [lindex $base 0] $base_top]
    set heads(r1_a) [list [expr {([lindex $base 4] + $seg4) / 2.0}] $bottom]
    set heads(r1_b_high) [list $seg4 $seg4_top]
    set heads(r1_b_low) [list $seg2 $seg2_top]
    set heads(r1_c) [list [expr {($seg2 + $seg1) / 2.0}] $bottom]
    set heads(in) [list $seg1 $seg1_top]
    foreach net {out_f r1_a r1_b_high r1_b_low r1_c in} {via via1 {*}$heads($net)}

    # C1 banks in one row above R1, plates on out_f through metal4
    foreach {name w x} {xcseg1 2.88 6.0 xcseg2 4.04 13.0 xcseg4 5.6 25.5 xcbase 13.08 38.0} {
        lassign [mim $name $w $w $x 100.0] top_x top_y bottom_x bottom_y
        rect m4 [expr {$top_x - 0.3}] 100.0 [expr {$top_x + 0.3}] 110.3
        set heads($name) [list $bottom_x $bottom_y]
        lappend heads(tops) $top_x
    }
}

proc draw {} {
    global heads
    feedback

    puts "shaper1: amplifier and bias"
    set n1_end [row 6 50 {
        {xmin nfet_01v8_lvt 9 0.4 in {vss d1 vss d1 vss d1 vss d1}}
        {xminc1 nfet_01v8 16 0.15 casc_nf {d1 fold}}
        {xminc2 nfet_01v8 16 0.15 casc_nf {fold d1}}
        {xmsink nfet_01v8 24 8 ibf {vss sink}}
        {xmcascn nfet_01v8 6 0.5 casc_nf {sink out_a}}
        {xmbiasp nfet_01v8 24 8 ibf {vss bias_p vss}}
        {xmbiaspc nfet_01v8 6 8 ibf {vss casc_p}}
        {xmbias nfet_01v8 12 8 ib {vss ib}}
        {xcn1 nfet_01v8 10 10 ibf {vss vss}}
        {xcc1 nfet_01v8 5 5 casc_nf {vss vss}}
        {xmdiodenc nfet_01v8 0.42 0.9 casc_n {vss casc_n}}
        {xctimer nfet_01v8 10 10 ptime {vss vss vss vss vss vss vss}}
    }]
    set p2_end [row 72 50 {
        {xmsource pfet_01v8 7.935 1 bias_pf {vdd fold vdd fold vdd fold vdd fold vdd fold vdd fold vdd}}
        {xmcascp pfet_01v8 5 0.5 casc_pf {fold out_a fold}}
        {xmdiodep pfet_01v8 8 1 bias_p {vdd bias_p vdd bias_p vdd}}
        {xmdiodepc pfet_01v8 1 2 casc_p {vdd casc_p}}
        {xmbiasnc pfet_01v8 4 1 bias_pf {vdd casc_n}}
        {xcp1 pfet_01v8 10 10 bias_pf {vdd vdd vdd}}
        {xcc2 pfet_01v8 5 5 casc_pf {vdd vdd}}
    }]

    # Filters and the start timer. Each filter sits on a rail of its output in
    # a well of its own.
    set x 50.0
    foreach {name strips} {
        xfn {ib {} ibf}
        xfp {bias_p {} {} bias_pf}
        xfc1 {casc_n casc_nf}
        xfc2 {casc_p casc_pf}
    } {
        set right [mos $name pfet_01v8_lvt 0.42 20 vss $strips $x 92]
        rail [expr {$x - 1.0}] [expr {$right + 1.0}] 92
        lassign [at $name [lindex $strips end] right] drop_x drop_y
        drop $drop_x $drop_y 92
        set x [expr {$right + 6.0}]
    }
    set f_end $x
    set t_end [mos xmtimer pfet_01v8 0.42 20 bias_p {ptime {} {} {} {} {} {} {} vdd} 55 104]

    puts "shaper1: trim and start switches"
    foreach k {0 1 2} {
        set first [expr {5 * $k}]
        lassign [dict get {0 {r1_c in} 1 {r1_b r1_c} 2 {r1_a r1_b}} $k] low high
        small xinv${k}n nfet_01v8 0.5 tp$k [list vss tp${k}_inv] $first 44
        small xinv${k}p pfet_01v8 1 tp$k [list vdd tp${k}_inv] $first 58
        small xbuf${k}n nfet_01v8 0.5 tp${k}_inv [list vss tp${k}_buf] [expr {$first + 1}] 44
        small xbuf${k}p pfet_01v8 1 tp${k}_inv [list vdd tp${k}_buf] [expr {$first + 1}] 58
        small xmshortn$k nfet_01v8 4 tp${k}_inv [list $low $high] [expr {$first + 2}] 44
        small xmshortp${k}a pfet_01v8 4 tp${k}_buf [list $low $high] [expr {$first + 2}] 58
        small xmbankn$k nfet_01v8 2 tp${k}_buf [list in c1_$k] [expr {$first + 3}] 44
        small xmbankp$k pfet_01v8 2 tp${k}_inv [list in c1_$k] [expr {$first + 3}] 58
        small xmbankg$k nfet_01v8 0.5 tp${k}_inv [list vss c1_$k] [expr {$first + 4}] 44
        small xmshortp${k}b pfet_01v8 4 tp${k}_buf [list $low $high] [expr {$first + 4}] 58
    }
    small xinvponn nfet_01v8 0.5 ptime {vss pon} 15 44
    small xinvponp pfet_01v8 1 ptime {vdd pon} 15 58
    small xsn nfet_01v8 1 pon {ib ibf} 16 44
    small xsp nfet_01v8 1 pon {bias_p bias_pf} 17 44
    small xscn nfet_01v8 1 pon {casc_n casc_nf} 18 44
    small xscp nfet_01v8 1 pon {casc_p casc_pf} 19 44

    set corridor [expr {max($n1_end, [slot 19] + 2.11) + 3.0}]
    set right_edge [expr {$corridor + 14.0}]

    puts "shaper1: supplies"
    rect m1 0 0 $right_edge 6.1
    rect m2 0 0 $right_edge 3.0
    rect via1 0.2 0.5 [expr {$right_edge - 0.2}] 2.5
    rect m1 0 111 $right_edge 115
    rect m2 0 111 $right_edge 115
    rect via1 0.2 111.5 [expr {$right_edge - 0.2}] 114.5
    rect m1 46 0 49 45.5
    rect m1 49 6 49.6 15.64
    rect m1 [expr {$right_edge - 3.0}] 56.0 $right_edge 115
    rail 46 [expr {[slot 19] + 3.0}] 44
    rail [expr {[slot 0] - 1.0}] $right_edge 58
    rail 49 $right_edge 72
    rail 49 $right_edge 104
    well 49 [expr {$right_edge - 3.5}] 58 27
    well 49 [expr {$t_end + 0.6}] 104 3.4

    # sources and drains on the rails
    foreach device {xmin xmsink xmbiasp xmbiaspc xmbias xcn1 xcc1 xmdiodenc xctimer} {
        lassign [at $device vss] x y
        drop $x $y 6
    }
    foreach device {xcn1 xcc1} {
        lassign [at $device vss right] x y
        drop $x $y 6
    }
    foreach device {xmsource xmdiodep xmdiodepc xmbiasnc xcp1 xcc2} {
        lassign [at $device vdd] x y
        drop $x $y 72
    }
    lassign [at xcc2 vdd right] x y
    drop $x $y 72
    lassign [at xmtimer vdd right] x y
    drop $x $y 104
    foreach k {0 1 2} {
        foreach device [list xinv${k}n xbuf${k}n xmbankg$k] {
            lassign [at $device vss] x y
            drop $x $y 44
        }
        foreach device [list xinv${k}p xbuf${k}p] {
            lassign [at $device vdd] x y
            drop $x $y 58
        }
    }
    lassign [at xinvponn vss] x y
    drop $x $y 44
    lassign [at xinvponp vdd] x y
    drop $x $y 58

    puts "shaper1: amplifier wiring"
    # d1 and fold between the input device and its cascodes
    lane 33.7 [list [tap xmin d1 right] [tap xminc1 d1] [tap xminc2 d1 right]]
    lassign [at xminc1 fold right] x0 y0
    lassign [at xminc2 fold] x1 y1
    wire m2 0.4 $x0 $y0 $x1 $y1
    set fold_x [expr {($x0 + $x1) / 2.0}]
    lane 65.1 [list [list $fold_x $y0] [tap xmsource fold right] [tap xmcascp fold]]

    # sink between the sink device and the output cascode
    lassign [at xmsink sink right] x0 y0
    lassign [at xmcascn sink] x1 y1
    route $x0 $y0 $x0 $y1 $x1 $y1

    # out_a to the right edge
    lane 65.8 [list [tap xmcascn out_a right] [tap xmcascp out_a right] [list $right_edge 65.8]]
    pin out_a m2 [expr {$right_edge - 0.5}] 65.8

    puts "shaper1: bias wiring"
    # lower lanes from the bias devices and the start switches
    lane 34.4 [list [tap xmsink ibf left -0.9] [tap xmbiasp ibf left -0.9] [tap xmbiaspc ibf left -0.9] \
        [tap xcn1 ibf left -0.9] [tap xsn ibf right] [list $corridor 34.4]]
    lane 35.1 [list [tap xmbiasp bias_p right] [tap xsp bias_p] [list [expr {$corridor + 1}] 35.1]]
    lane 35.8 [list [tap xmbiaspc casc_p right] [tap xscp casc_p] [list [expr {$corridor + 2}] 35.8]]
    lane 36.5 [list [tap xmdiodenc casc_n right] [tap xmdiodenc casc_n right 0.9] [tap xscn casc_n] \
        [list [expr {$corridor + 3}] 36.5]]
    lane 37.2 [list [tap xminc1 casc_nf left -0.9] [tap xminc2 casc_nf right 0.9] [tap xmcascn casc_nf right 0.9] \
        [tap xcc1 casc_nf left -0.9] [tap xscn casc_nf right] [list [expr {$corridor + 4}] 37.2]]
    lane 37.9 [list [tap xsp bias_pf right] [list [expr {$corridor + 5}] 37.9]]
    lane 38.6 [list [tap xscp casc_pf right] [list [expr {$corridor + 6}] 38.6]]
    lane 33.0 [list [tap xctimer ptime left -0.9] [list [expr {[slot 15] - 1.5}] 33.0] \
        [list [expr {$corridor + 7}] 33.0]]
    lane 40.7 [list [list 0.5 40.7] [tap xmbias ib right] [tap xmbias ib right 0.9] [tap xsn ib] \
        [list [expr {$corridor + 8}] 40.7]]
    pin ib m2 0.5 40.7

    # upper lanes for the pmos bias devices
    lane 85.0 [list [tap xmsource bias_pf right 0.9] [tap xmbiasnc bias_pf left -0.9] [tap xcp1 bias_pf left -0.9] \
        [list [expr {$corridor + 5}] 85.0]]
    lane 85.7 [list [tap xmcascp casc_pf right 0.9] [tap xcc2 casc_pf left -0.9] [list [expr {$corridor + 6}] 85.7]]
    lane 86.4 [list [tap xmdiodep bias_p right] [tap xmdiodep bias_p right 0.9] [list [expr {$corridor + 1}] 86.4]]
    lane 87.1 [list [tap xmdiodepc casc_p right] [tap xmdiodepc casc_p right 0.9] [list [expr {$corridor + 2}] 87.1]]
    lane 87.8 [list [tap xmbiasnc casc_n right] [list [expr {$corridor + 3}] 87.8]]

    # lanes above the filters and under the timer
    lane 95.5 [list [tap xfn ib] [list [expr {$corridor + 8}] 95.5]]
    lane 96.2 [list [tap xfn ibf right] [list $corridor 96.2]]
    lane 96.9 [list [tap xfp bias_p] [tap xmtimer bias_p left -0.9] [list [expr {$corridor + 1}] 96.9]]
    lane 97.6 [list [tap xfp bias_pf right] [list [expr {$corridor + 5}] 97.6]]
    lane 98.3 [list [tap xfc1 casc_n] [list [expr {$corridor + 3}] 98.3]]
    lane 99.0 [list [tap xfc1 casc_nf right] [list [expr {$corridor + 4}] 99.0]]
    lane 99.7 [list [tap xfc2 casc_p] [list [expr {$corridor + 2}] 99.7]]
    lane 100.4 [list [tap xfc2 casc_pf right] [list [expr {$corridor + 6}] 100.4]]
    lane 101.1 [list [tap xfn vss left -0.9] [tap xfp vss left -0.9] [tap xfc1 vss left -0.9] \
        [tap xfc2 vss left -0.9] [list [expr {$corridor + 9}] 101.1]]
    lane 101.8 [list [tap xmtimer ptime] [list [expr {$corridor + 7}] 101.8]]

    # corridor columns between the lanes
    foreach {offset ys} {
        0 {34.4 96.2}
        1 {35.1 86.4 96.9}
        2 {35.8 87.1 99.7}
        3 {36.5 87.8 98.3}
        4 {37.2 99.0}
        5 {37.9 85.0 97.6}
        6 {38.6 85.7 100.4}
        7 {33.0 101.8}
        8 {40.7 95.5}
        9 {2.0 101.1}
    } {
        set x [expr {$corridor + $offset}]
        foreach y $ys {stack m2 m3 $x $y}
        wire m3 0.4 $x [lindex $ys 0] $x [lindex $ys end]
    }

    puts "shaper1: switch wiring"
    # start switches
    set x [expr {[slot 15] - 1.5}]
    lassign [tap xinvponn ptime left -0.9] x0 y0
    lassign [tap xinvponp ptime left -0.9] x1 y1
    foreach y [list 33.0 $y0 $y1] {stack m2 m3 $x $y}
    wire m3 0.4 $x 33.0 $x $y1
    set points [list [tap xinvponn pon right] [tap xinvponp pon right]]
    foreach device {xsn xsp xscn xscp} {lappend points [tap $device pon left -0.9]}
    lane 57.3 $points

    # trim slices
    foreach k {0 1 2} {
        set first [expr {5 * $k}]
        lassign [dict get {0 {r1_c in} 1 {r1_b r1_c} 2 {r1_a r1_b}} $k] low high

        # tp to its inverter and the left edge
        lane [expr {51.0 + 0.7 * $k}] [list [list 0.5 [expr {51.0 + 0.7 * $k}]] \
            [tap xinv${k}n tp$k left -0.9] [tap xinv${k}p tp$k left -0.9]]
        pin tp$k m2 0.5 [expr {51.0 + 0.7 * $k}]

        # inverted and buffered bits
        lane 53.1 [list [tap xinv${k}n tp${k}_inv right] [tap xinv${k}p tp${k}_inv right] \
            [tap xbuf${k}n tp${k}_inv left -0.9] [tap xbuf${k}p tp${k}_inv left -0.9] \
            [tap xmshortn$k tp${k}_inv left -0.9] [tap xmbankp$k tp${k}_inv right 0.9] \
            [tap xmbankg$k tp${k}_inv left -0.9]]
        lane 53.8 [list [tap xbuf${k}n tp${k}_buf right] [tap xbuf${k}p tp${k}_buf right] \
            [tap xmshortp${k}a tp${k}_buf right 0.9] [tap xmbankn$k tp${k}_buf left -0.9] \
            [tap xmshortp${k}b tp${k}_buf right 0.9]]

        # R1 taps and the summing node
        foreach net [list $low $high] side {left right} {
            foreach device [list xmshortn$k xmshortp${k}a xmshortp${k}b] {
                lappend taps($net) [tap $device $net $side]
            }
        }
        foreach device [list xmbankn$k xmbankp$k] {lappend taps(in) [tap $device in]}

        # C1 bank plate
        set lane_y [expr {41.4 + 0.7 * $k}]
        lassign $heads(xcseg[dict get {0 1 1 2 2 4} $k]) x y
        wire m3 0.4 $x $y $x $lane_y
        stack m2 m3 $x $lane_y
        lane $lane_y [list [list $x $lane_y] [tap xmbankn$k c1_$k right] [tap xmbankp$k c1_$k right] \
            [tap xmbankg$k c1_$k right]]
    }

    puts "shaper1: feedback wiring"
    # R1 taps and the summing node on their lanes
    lappend taps(r1_a) $heads(r1_a)
    lappend taps(r1_b) $heads(r1_b_high) $heads(r1_b_low)
    lappend taps(r1_c) $heads(r1_c)
    lassign $heads(xcbase) x y
    wire m3 0.4 $x $y $x 54.5
    stack m2 m3 $x 54.5
    lappend taps(in) $heads(in) [list $x 54.5] [list 0.5 54.5] [tap xmin in left -0.9]
    foreach {net lane_y} {r1_a 55.2 r1_b 55.9 r1_c 56.6 in 54.5} {lane $lane_y $taps($net)}
    pin in m2 0.5 54.5

    # out_f on metal4 to the right edge
    lassign $heads(out_f) x y
    wire m2 0.4 $x $y 1.5 $y
    wire m3 0.4 1.5 $y 1.5 110.0
    stack m2 m3 1.5 $y
    stack m3 m4 1.5 110.0
    wire m4 0.6 0.5 110.0 $right_edge 110.0
    pin out_f m4 [expr {$right_edge - 0.5}] 110.0 0.8

    pin vss m2 [expr {$right_edge - 0.5}] 2.8 0.3
    pin vdd m2 [expr {$right_edge - 0.5}] 111.2 0.3
}

build_cell shaper1 draw
