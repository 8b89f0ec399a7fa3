# pavcsa reference layout

source layout/draw.tcl
source layout/devices.tcl

# one pnp of the kit with its lower left corner at x y, base and collector on
# metal1, emitter raised to a metal2 pad
proc pnp {name x y} {
    place sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 $name $x $y
    foreach {inner outer low high} {1.125 0.375 0.23 1.27 5.575 6.325 5.43 6.47} {
        centred mcon [expr {$x + 3.35}] [expr {$y + $inner}] 4.3 0.17
        centred mcon [expr {$x + 3.35}] [expr {$y + $outer}] 4.3 0.17
        rect m1 [expr {$x + 0.13}] [expr {$y + $low}] [expr {$x + 6.57}] [expr {$y + $high}]
    }
    rect via1 [expr {$x + 2.3}] [expr {$y + 2.3}] [expr {$x + 4.4}] [expr {$y + 4.4}]
    rect m2 [expr {$x + 2.2}] [expr {$y + 2.2}] [expr {$x + 4.5}] [expr {$y + 4.5}]
}

# resistor string of the bandgap: one unit of xrtap, three of xrptat and thirty
# of xrout, with the ptat units in the middle and a dummy at each end
proc bandgap_resistors {} {
    lassign [resistors xrbg 0.69 38 36 8 6] units top bottom
    set ring 6.0
    foreach unit {0 35} {
        rect m1 [expr {[lindex $units $unit] - 0.12}] $ring [expr {[lindex $units $unit] + 0.12}] $top
    }

    # xrout in two chains of fifteen about the ptat units, joined below them
    for {set k 1} {$k < 15} {incr k} {
        set y [expr {$k % 2 ? $bottom : $top}]
        bridge [lindex $units $k] [lindex $units [expr {$k + 1}]] $y
        set y [expr {$k % 2 ? $top : $bottom}]
        bridge [lindex $units [expr {$k + 18}]] [lindex $units [expr {$k + 19}]] $y
    }
    set low [expr {$bottom - 0.7}]
    foreach unit {15 19} {via via1 [lindex $units $unit] $low}
    wire m2 0.4 [lindex $units 15] $low [lindex $units 19] $low

    # xrtap beside the end of the second chain
    bridge [lindex $units 33] [lindex $units 34] $top

    # xrptat
    bridge [lindex $units 16] [lindex $units 17] $bottom
    bridge [lindex $units 17] [lindex $units 18] $top

    global heads
    set heads(vbg) [list [lindex $units 1] $top]
    set heads(ptat_top) [list [lindex $units 16] $top]
    set heads(tap) [list [lindex $units 34] $top]
    set heads(emitter_b) [list [lindex $units 18] [expr {$bottom + 0.7}]]
    set heads(emitter_out) [list [lindex $units 34] [expr {$bottom + 0.7}]]
    foreach net {vbg ptat_top tap emitter_b emitter_out} {via via1 {*}$heads($net)}
}

# The 1:8 pnp pair in a 3 by 3 array with the 1x device in the centre, and the
# output pnp beside it between two dummies. Returns the emitter centres.
proc bandgap_pnp {x y} {
    set pitch 6.44
    foreach row {0 1 2} {
        foreach column {0 1 2 3} {
            pnp xq${row}${column} [expr {$x + $column * $pitch}] [expr {$y + $row * $pitch}]
        }
    }

    # strap base and collector down the left side to the rail
    rect mcon [expr {$x + 0.3}] [expr {$y + 0.3}] [expr {$x + 0.47}] [expr {$y + 3 * $pitch - 0.3}]
    rect m1 [expr {$x + 0.13}] 6.0 [expr {$x + 0.62}] [expr {$y + 3 * $pitch - 0.2}]

    # dummies with the emitter on the base
    foreach row {0 2} {
        set centre [expr {$x + 3 * $pitch + 3.35}]
        set base_y [expr {$y + $row * $pitch}]
        rect m1 [expr {$centre - 0.5}] [expr {$base_y + 4.6}] [expr {$centre + 0.5}] [expr {$base_y + 5.6}]
    }

    # emitter_b as a metal2 ring through the eight outer emitters
    set low [expr {$x + 2.2}]
    set high [expr {$x + 2 * $pitch + 4.5}]
    foreach row {0 2} {
        rect m2 $low [expr {$y + $row * $pitch + 2.2}] $high [expr {$y + $row * $pitch + 4.5}]
    }
    foreach column {0 2} {
        rect m2 [expr {$x + $column * $pitch + 2.2}] [expr {$y + 2.2}] \
            [expr {$x + $column * $pitch + 4.5}] [expr {$y + 2 * $pitch + 4.5}]
    }
    return [list [expr {$x + $pitch + 3.35}] [expr {$y + $pitch + 3.35}] \
        [expr {$x + 3.35}] [expr {$y + 3.35}] \
        [expr {$x + 3 * $pitch + 3.35}] [expr {$y + $pitch + 3.35}]]
}

proc bandgap {} {
    global heads
    puts "reference: bandgap passives"
    bandgap_resistors
    lassign [bandgap_pnp 56 8] emitter_a_x emitter_a_y ring_x ring_y out_x out_y
    lassign [mim xcvbg 30 30 101.93 22.8] vbg_x vbg_y vbg_bottom_x vbg_bottom_y
    lassign [mim xcomp 40 40 142.93 27.8] comp_x comp_y comp_bottom_x comp_bottom_y

    # emitters to the resistor string, under the pnp array
    lassign $heads(emitter_out) x y
    route $x $y $x 5.0 $out_x 5.0 $out_x $out_y
    lassign $heads(emitter_b) x y
    route $x $y $x 5.6 [expr {$ring_x + 0.7}] 5.6 [expr {$ring_x + 0.7}] $ring_y

    # vss under xcvbg
    wire m3 2.0 $vbg_bottom_x 2.0 $vbg_bottom_x $vbg_bottom_y
    stack m1 m3 $vbg_bottom_x 2.0

    puts "reference: bandgap amplifier and start-up"
    # input pair, common centroid over two rows, dummies tied to the tail
    mos xnin1 nfet_01v8_lvt 8 8 {emitter_a emitter_a ptat_top ptat_top ptat_top ptat_top emitter_a emitter_a} \
        {tail bg tail load_diode tail load_diode tail bg tail} 8 54 1
    mos xnin2 nfet_01v8_lvt 8 8 {ptat_top ptat_top emitter_a emitter_a emitter_a emitter_a ptat_top ptat_top} \
        {tail load_diode tail bg tail bg tail load_diode tail} 8 67 1 {tail bg load_diode}
    mos xntail nfet_01v8 4 4 tail_gate {tail vss} 118 54
    mos xntail_diode nfet_01v8 2 4 tail_gate {tail_gate vss} 127 54
    mos xnsense nfet_01v8 1 1 vbg {vss sense} 136 54
    mos xnkick nfet_01v8 1 1 sense {vss bg} 147 54

    # PTAT mirror in four rows, each pair of rows mirrored about the middle
    set upper {ibd_mid emitter_a tail_gate ptat_top vbg ibd_mid}
    set lower {emitter_a ibd_mid vbg ibd_mid ptat_top}
    set row 0
    foreach drains [list $upper $lower [lreverse $lower] [lreverse $upper]] {
        set strips vdd
        foreach drain $drains {lappend strips $drain vdd}
        set x [expr {[llength $drains] == 6 ? 8.0 : 24.29}]
        incr row
        mos xpcore$row pfet_01v8_lvt 4 16 bg $strips $x [expr {73 + 9 * $row}] 1
    }
    mos xpload pfet_01v8_lvt 4 16 load_diode {vdd load_diode vdd bg vdd bg vdd load_diode vdd} 8 118 1
    mos xpibd_cas pfet_01v8_lvt 4 1 tap {ibd_mid ibd ibd_mid ibd ibd_mid} 176 118
    mos xpstart pfet_01v8 0.42 20 vss {sense {} {} vdd} 187 118
    well 5 251 82 44

    puts "reference: bandgap wiring"
    # rails and supplies
    foreach base {54 67} {rail 5 256 $base}
    foreach base {82 91 100 109 118} {rail 0 250.6 $base}
    foreach row {1 2 3 4} {
        lassign [at xpcore$row vdd] x y
        drop $x $y [expr {73 + 9 * $row}]
    }
    lassign [at xpload vdd] x y
    drop $x $y 118
    lassign [at xpstart vdd right] x y
    drop $x $y 118
    lassign [at xpstart vss right] x y
    wire m2 0.4 $x $y 253.5 $y
    drop 253.5 $y $y
    foreach device {xntail xntail_diode xnsense xnkick} {
        lassign [at $device vss right] x y
        if {$device in {xnsense xnkick}} {lassign [at $device vss left] x y}
        drop $x $y 54
    }

    # bg on the left edge, joining the pair's drains to the mirror gates
    foreach device {xnin1 xnin2} {
        lassign [at $device bg] x y
        route $x $y 5.5 $y
    }
    lassign [at xnin1 bg] x0 y0
    lassign [at xpcore1 bg] x1 y1
    route 5.5 $y0 5.5 [lindex [at xnin2 bg] 1] 5.5 $y1 $x1 $y1

    # load_diode on the left edge too
    foreach device {xnin1 xnin2} {
        lassign [at $device load_diode] x y
        route $x $y 4.5 $y
    }
    lassign [at xpload load_diode] x y
    set gate_y [lindex [at xpload load_diode] 1]
    set ys {}
    foreach point $::exits(xpload,load_diode) {lappend ys [lindex $point 1]}
    set ys [lsort -real -unique $ys]
    foreach y $ys {route $x $y 4.5 $y}
    route 4.5 [lindex [at xnin1 load_diode] 1] 4.5 [lindex [at xnin2 load_diode] 1] 4.5 [lindex $ys 0] 4.5 [lindex $ys end]

    # bg from the compensation capacitor up through the mirror rows
    set ys {}
    foreach row {1 2 3 4} {lappend ys [lindex [at xpcore$row bg] 1]}
    foreach point $::exits(xpload,bg) {lappend ys [lindex $point 1]}
    set ys [lsort -real -unique $ys]
    wire m3 0.4 $comp_x $comp_y $comp_x [lindex $ys end]
    foreach y $ys {stack m2 m3 $comp_x $y}

    # bg from the kick device
    lassign [at xnkick bg right] x y
    route $x $y 151.5 $y 151.5 [lindex [at xpcore1 bg] 1]

    # xcomp's lower plate on vdd
    lassign [at xpcore1 vdd] x y
    wire m3 0.4 $comp_bottom_x $comp_bottom_y $comp_bottom_x $y
    stack m2 m3 $comp_bottom_x $y

    # columns through the mirror rows
    lassign $heads(ptat_top) x y
    column ptat_top $x $y {xnin1 xnin2 xpcore1 xpcore2 xpcore3 xpcore4}
    column emitter_a $emitter_a_x $emitter_a_y {xnin1 xnin2 xpcore1 xpcore2 xpcore3 xpcore4}

    # vbg from the string and its capacitor
    lassign $heads(vbg) x y
    route $x $y $x 51.0 $vbg_x 51.0
    stack m2 m3 $vbg_x 51.0
    wire m3 0.4 $vbg_x $vbg_y $vbg_x 51.0
    column vbg $vbg_x 51.0 {xpcore1 xpcore2 xpcore3 xpcore4}
    lassign [at xnsense vbg] x y
    column vbg $x $y {xpcore1}

    # tail
    foreach device {xnin1 xnin2} {
        lassign [at $device tail right] x y
        route $x $y 96.0 $y
    }
    lassign [at xntail tail] x y
    route $x $y 96.0 $y
    column tail 96.0 $y {xnin1 xnin2}

    # tail_gate
    lassign [at xntail_diode tail_gate] x y0
    lassign [at xntail tail_gate right] x1 y1
    set gate_y [lindex $::exits(xntail_diode,tail_gate) 0 1]
    set ys {}
    foreach point $::exits(xntail_diode,tail_gate) {lappend ys [lindex $point 1]}
    set ys [lsort -real -unique $ys]
    foreach y $ys {
        route $x $y 125.5 $y
        stack m2 m3 125.5 $y
    }
    route $x1 $y1 125.5 $y1
    column tail_gate 125.5 [lindex $ys 0] {xntail xpcore1 xpcore4}

    # sense from the pull-up to the kick gate
    lassign [at xnsense sense right] x y
    lassign [at xnkick sense] x1 y1
    route $x $y 140.5 $y 140.5 $y1 $x1 $y1
    lassign [at xnkick sense right] x y
    lassign [at xpstart sense] x1 y1
    route $x $y 185.0 $y 185.0 $y1 $x1 $y1

    # ibd_mid and the cascode
    lassign [at xpibd_cas ibd_mid] x y
    column ibd_mid $x $y {xpcore1 xpcore2 xpcore3 xpcore4}

    # tap to the cascode gate, above the top row
    lassign $heads(tap) x y
    lassign [at xpibd_cas tap] x1 y1
    route $x $y $x 125.5 179.4 125.5 179.4 $y1
}

# start-up kick device beside the left cascode, its gate on sense
proc kick {} {
    mos xpkick pfet_01v8 1 1 sense {vdd nbias} 264 92
    lassign [at xpkick nbias right] x0 y0
    lassign [at xpleft_cas nbias] x1 y1
    wire m2 0.4 $x0 $y1 $x1 $y1
    lassign [at xpkick vdd] x y
    drop $x $y 92
    lassign [at xpkick sense] x y
    route $x $y 262.4 $y 262.4 [lindex [at xpmirror4 sense] 1]
}

proc beta_multiplier {} {
    puts "reference: beta multiplier"

    # 1:4 pair and the cascode sink in common centroid over two rows
    set beta_slots {rtop - - - pbias}
    set sink_slots {- vss nbias pcas -}
    set x 262.0
    foreach {name kind} {xnbeta1 beta xnsink1 sink xnbeta2 beta} {
        if {$kind eq "beta"} {
            set x [mos $name nfet_01v8 8 8 nbias {rtop pbias rtop pbias rtop} $x 12 1 $beta_slots]
        } else {
            set x [mos $name nfet_01v8 8 8 nbias {vss nbias vss pcas vss} $x 12 1 $sink_slots]
        }
        set x [expr {$x + 3.0}]
    }
    set x 262.0
    foreach {name kind} {xnbeta3 beta xnsink2 sink xnbeta4 beta} {
        if {$kind eq "beta"} {
            set x [mos $name nfet_01v8 8 8 nbias {rtop pbias rtop pbias rtop} $x 25 1 $beta_slots]
        } else {
            set x [mos $name nfet_01v8 8 8 nbias {vss pcas vss nbias vss} $x 25 1 $sink_slots]
        }
        set x [expr {$x + 3.0}]
    }
    mos xnpull nfet_01v8 0.42 16 vdd {sense {} vss} 262 6

    # PMOS mirror units interdigitated over four rows with a dummy at each end
    set pattern {sense ibc_mid ib1_mid left_mid right_mid ib2_mid ibc_mid ib1q_mid}
    set row 0
    foreach drains [list $pattern [lreverse $pattern] [lreverse $pattern] $pattern] {
        set strips vdd
        foreach drain $drains {lappend strips $drain vdd}
        incr row
        mos xpmirror$row pfet_01v8_lvt 8 8 pbias $strips 262 [expr {26 + 13 * $row}] 1
    }

    # cascodes
    set x 271.0
    foreach {name mid out nf} {xpleft_cas left_mid nbias 4 xpright_cas right_mid pbias 4
            xpibc_cas ibc_mid ibc 8 xpib1_cas ib1_mid ib1 4 xpib1q_cas ib1q_mid ib1q 4
            xpib2_cas ib2_mid ib2 4} {
        set strips $mid
        for {set finger 0} {$finger < $nf / 2} {incr finger} {lappend strips $out $mid}
        set x [expr {[mos $name pfet_01v8_lvt 4 1 pcas $strips $x 92] + 4.0}]
    }
    mos xpcas_diode pfet_01v8_lvt 2 2 pcas {pcas vdd} 342 92
    well 261 419 [expr {39 - 0.4}] 60

    # divider, beta resistor and vcm capacitor
    lassign [resistors xrbeta 2.85 60.8 3 428 6] beta_units beta_top beta_bottom
    lassign [resistors xrdiv 0.35 30 22 443 6] units top bottom
    lassign [mim xcvcm 10 10 470.3 52] vcm_x vcm_y vcm_bottom_x vcm_bottom_y

    puts "reference: beta multiplier wiring"
    foreach base {12 25} {rail 252 423 $base}
    foreach base {39 52 65 78 92} {rail 262 418 $base}
    rect m1 415 37.7 418 132

    # dummies and lower ends of the resistors on their rings
    foreach unit {0 2} {
        set x [lindex $beta_units $unit]
        rect m1 [expr {$x - 0.12}] 6.0 [expr {$x + 0.12}] $beta_top
    }
    set x [lindex $beta_units 1]
    rect m1 [expr {$x - 0.12}] 6.0 [expr {$x + 0.12}] $beta_bottom
    foreach unit {0 21} {
        set x [lindex $units $unit]
        rect m1 [expr {$x - 0.12}] 6.0 [expr {$x + 0.12}] $top
    }

    # xrtop and xrbottom, ten units each
    for {set k 1} {$k < 10} {incr k} {
        set y [expr {$k % 2 ? $bottom : $top}]
        bridge [lindex $units $k] [lindex $units [expr {$k + 1}]] $y
        bridge [lindex $units [expr {$k + 10}]] [lindex $units [expr {$k + 11}]] $y
    }
    bridge [lindex $units 10] [lindex $units 11] $top
    bridge [lindex $units 20] [lindex $units 21] $top

    # supplies of the rows
    foreach row {1 2 3 4} {
        lassign [at xpmirror$row vdd right] x y
        wire m2 0.4 $x $y 416.5 $y
        via via1 416.5 $y
    }
    foreach device {xnsink1 xnsink2} base {12 25} {
        lassign [at $device vss] x y
        drop $x $y $base
    }
    lassign [at xnpull vss right] x y
    drop $x $y 6
    lassign [at xpcas_diode vdd right] x y
    drop $x $y 92

    # gate lines of the pair rows
    foreach device {xnbeta1 xnbeta3} {
        lassign [at $device nbias] x y
        wire m2 0.4 $x $y 423 $y
    }

    # rtop and pbias lines of the pair rows
    foreach device {xnbeta1 xnbeta3} {
        foreach net {rtop pbias} {
            lassign [at $device $net] x y
            wire m2 0.4 $x $y 424.5 $y
        }
    }
    lassign [at xnbeta1 rtop] x y0
    lassign [at xnbeta3 rtop] x y1
    set x [lindex $beta_units 1]
    via via1 $x [expr {$beta_top}]
    route 424.5 $y0 424.5 $y1 424.5 $beta_top $x $beta_top

    # nbias from the left cascode to the pair's gates
    lassign [at xpleft_cas nbias right] x y
    set ys [list $y]
    foreach device {xnbeta1 xnbeta3} {lappend ys [lindex [at $device nbias] 1]}
    set ys [lsort -real $ys]
    foreach y $ys {stack m2 m3 $x $y}
    wire m3 0.4 $x [lindex $ys 0] $x [lindex $ys end]
    foreach device {xnsink1 xnsink2} {
        set ys {}
        foreach point $::exits($device,nbias) {lappend ys [lindex $point 1]}
        set ys [lsort -real -unique $ys]
        set x [lindex [at $device nbias right] 0]
        route $x [lindex $ys 0] $x [lindex $ys end]
    }

    # pbias from the right cascode to the mirror gates and the pair's drains
    lassign [at xpright_cas pbias right] x y
    column pbias $x $y {xpmirror1 xpmirror2 xpmirror3 xpmirror4 xnbeta1 xnbeta3}

    # pcas from the cascode gates and diode down to the sinks
    lassign [at xpleft_cas pcas] x0 gate_y
    wire m2 0.4 $x0 $gate_y 360 $gate_y
    lassign [at xpcas_diode pcas] x y
    set diode_gate [lindex [at xpcas_diode pcas] 1]
    set ys {}
    foreach point $::exits(xpcas_diode,pcas) {lappend ys [lindex $point 1]}
    lappend ys $gate_y
    set ys [lsort -real -unique $ys]
    foreach y $ys {stack m2 m3 $x $y}
    wire m3 0.4 $x [lindex $ys 0] $x [lindex $ys end]
    column pcas 360 $gate_y {xnsink1 xnsink2}

    # mirror drains to their cascodes
    foreach {name mid} {xpleft_cas left_mid xpright_cas right_mid xpibc_cas ibc_mid
            xpib1_cas ib1_mid xpib1q_cas ib1q_mid xpib2_cas ib2_mid} {
        lassign [at $name $mid] x y
        column $mid $x $y {xpmirror1 xpmirror2 xpmirror3 xpmirror4}
    }

    # sense from the mirror to the pull-down
    column sense 262.4 [lindex [at xnpull sense] 1] {xpmirror1 xpmirror2 xpmirror3 xpmirror4}
    kick

    # pull-down gates on vdd
    lassign [at xnpull vdd right] x y
    route $x $y 298.0 $y
    column vdd 298.0 $y {xpmirror1}

    # outputs to the right edge
    set y 100.0
    foreach {name net} {xpibc_cas ibc xpib1_cas ib1 xpib1q_cas ib1q xpib2_cas ib2} {
        lassign [at $name $net right] x0 y0
        route $x0 $y0 $x0 $y 477.5 $y
        pin $net m2 477.5 $y
        set y [expr {$y + 1.0}]
    }

    # vcm from the divider and its capacitor
    set x [lindex $units 11]
    via via1 $x $top
    route $x $top $x $y 477.5 $y
    stack m2 m3 $vcm_x $y
    wire m3 0.4 $vcm_x $vcm_y $vcm_x $y
    pin vcm m2 477.5 $y
    wire m3 2.0 $vcm_bottom_x 2.0 $vcm_bottom_x $vcm_bottom_y
    stack m1 m3 $vcm_bottom_x 2.0

    # divider top to the vdd strap
    set x [lindex $units 1]
    via via1 $x $top
    route $x $top $x 130.0

    # label nbias, which the start-up testbench drives
    pin nbias m2 421.5 [lindex [at xnbeta3 nbias] 1]
}

# straps, trunks and the labels left
proc supplies {} {
    global exits
    rect m1 0 0 478.5 6.1
    rect m2 0 0 478.5 3.0
    rect via1 0.2 0.5 478.3 2.5
    rect m1 0 128 478.5 132
    rect m2 0 128 478.5 132
    rect via1 0.2 128.5 478.3 131.5
    rect m1 0 80.7 3.0 132
    rect m1 252 0 256 121.5
    pin vss m2 477.5 1.5 1.0
    pin vdd m2 477.5 130 1.0

    # vbg and ibd cross on metal4 to the right edge
    lassign [at xpcore4 vbg right] x y
    wire m2 0.4 $x $y 240.0 $y
    stack m2 m4 240.0 $y
    wire m4 0.6 240.0 $y 477.5 $y
    pin vbg m4 477.5 $y 0.8
    lassign [at xpibd_cas ibd right] x y
    stack m2 m4 $x $y
    wire m4 0.6 $x $y 477.5 $y
    pin ibd m4 477.5 $y 0.8
}

proc draw {} {
    bandgap
    beta_multiplier
    supplies
}

build_cell reference draw
