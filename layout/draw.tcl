# Paint and placement helpers shared by the cell scripts, in um on the 5 nm grid

proc rect {layer x1 y1 x2 y2} {
    set coords {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend coords [format %.3fum [expr {round($value * 200) / 200.0}]]
    }
    box values {*}$coords
    paint $layer
}

# 0.5 um pads from metal low to metal high, so that a lone metal3 pad meets the
# 0.24 um2 minimum area
proc stack {x y low high} {
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
}

# Generate a kit device and move the centre of its diffusion to (x, y). The
# generator centres the whole cell, so a gate contact on one side only moves
# the diffusion 0.155 um (nfet) or 0.095 um (pfet, with its well) the other way.
proc kit_device {name type x y args} {
    set shift [expr {[string match *nfet* $type] ? 0.155 : 0.095}]
    if {[dict exists $args botc] && ![dict get $args botc]} {
        set y [expr {$y + $shift}]
    }
    if {[dict exists $args topc] && ![dict get $args topc]} {
        set y [expr {$y - $shift}]
    }
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    place $name $x $y
}

# move a generated cell so that its centre is at (x, y)
proc place {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [expr {round($x * 200) - ($x1 + $x2) / 2}]
    move n [expr {round($y * 200) - ($y1 + $y2) / 2}]
    select clear
}

# substrate (p) or well (n) tap bar on li and metal1
proc tap_bar {type x1 y1 x2 y2} {
    rect mv${type}subdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set side [expr {($y2 - $y1 - 0.41) / 2.0}]
        set ends 0.12
    } else {
        set side 0.12
        set ends [expr {($x2 - $x1 - 0.41) / 2.0}]
    }
    foreach layer [list mv${type}subdiffcont viali] {
        rect $layer [expr {$x1 + $ends}] [expr {$y1 + $side}] \
            [expr {$x2 - $ends}] [expr {$y2 - $side}]
    }
}

# write the top cell's GDS to build/layout and print its size
proc write_cell {name} {
    select top cell
    set bounds [lmap value [box values] {expr {$value / 200.0}}]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    puts [format "%s: %.3f x %.3f um, %.0f um2, from (%.3f, %.3f)" \
        $name $width $height [expr {$width * $height}] {*}[lrange $bounds 0 1]]
    gds write build/layout/$name.gds
}
