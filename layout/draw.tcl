# Paint helpers shared by the cell scripts, in um on the 5 nm grid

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
