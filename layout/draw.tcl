# pavcsa drawing primitives

# convert um to the 5 nm internal unit
proc grid {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# draw a via with the kit's metal extensions
proc via {kind x y} {
    set half [expr {[dict get {via1 0.26 via2 0.28 via3 0.32 via4 1.18} $kind] / 2.0}]
    box values [grid [expr {$x - $half}]] [grid [expr {$y - $half}]] \
        [grid [expr {$x + $half}]] [grid [expr {$y + $half}]]
    sky130::${kind}_draw
}

# Join two metals at a point. Each metal between gets a 0.5 um pad, which holds
# the area rule of metal2 and metal3.
proc stack {from to x y} {
    set metals {m1 m2 m3 m4 m5}
    set low [lsearch $metals $from]
    set high [lsearch $metals $to]
    if {$low < 0 || $high < 0} {error "stack from $from to $to: unknown metal"}
    if {$low > $high} {lassign [list $high $low] low high}
    for {set level $low} {$level < $high} {incr level} {
        via via[expr {$level + 1}] $x $y
        if {$level > $low} {centred [lindex $metals $level] $x $y 0.5 0.5}
    }
}

# wire on one metal, a list of x y corners
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x0 y0} [lrange $args 0 end-2] {x1 y1} [lrange $args 2 end] {
        if {$x1 eq ""} {break}
        rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# place a cell by its origin
proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]i [grid $y]i
    identify $name
}

# measure a cell's half width and height
proc measure {cell} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    lassign [box values] x0 y0 x1 y1
    delete
    return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]
}

# Place a kit device from its generator centred at x y. Returns its half width
# and half height.
proc device {name generator x y args} {
    set cell [magic::gencell_makecell sky130::$generator {*}$args]
    set halves [measure $cell]
    place $cell $name $x $y
    return $halves
}

# label a port on a square of metal
proc pin {port layer x y {size 0.5}} {
    centred $layer $x $y $size $size
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $port c $layer
}

# Write the GDS only from a complete drawing. Magic carries on past an error in
# a script, so leave with a failure instead.
proc build_cell {cell body} {
    set gds build/layout/$cell.gds
    file delete $gds
    file mkdir build/layout
    drc off
    snap internal
    load $cell
    box values 0 0 0 0
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "$cell: $message"
        exit 1
    }
    gds write $gds
    puts "$cell: wrote $gds"
    quit -noprompt
}
