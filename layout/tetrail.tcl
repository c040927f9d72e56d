# tetrail: the six drawn leaves placed and wired into the macro, for Magic in batch

source layout/draw.tcl

set leaves {switch_array oc_sense bias_mirror pg_comparator ramp_driver level_shifter}
foreach leaf $leaves {
    gds read build/layout/$leaf.gds
}

# Leaf bounding boxes and port rectangles in their own um
foreach leaf $leaves {
    load $leaf
    units internal
    select top cell
    set size($leaf) [lmap value [box values] {expr {$value / 200.0}}]
    select clear
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        set name [port $index name]
        findlabel $name
        set local($leaf,$name) [lmap value [box values] {expr {$value / 200.0}}]
    }
}

load tetrail -force
units internal
snap internal

# Place a leaf with its bounding box's lower-left corner at (x, y). N keeps it,
# FN mirrors it left to right, FS top to bottom, and S turns it by 180 degrees.
proc leaf {instance cell x y orient} {
    global size placed
    box 0 0 0 0
    getcell $cell
    identify $instance
    select cell $instance
    if {$orient in {FN S}} {sideways}
    if {$orient in {FS S}} {upsidedown}
    lassign [box values] x1 y1
    move e [expr {round($x * 200) - $x1}]
    move n [expr {round($y * 200) - $y1}]
    select clear
    lassign $size($cell) lx1 ly1 lx2 ly2
    set placed($instance) [list $cell $x $y $orient \
        [expr {$x + $lx2 - $lx1}] [expr {$y + $ly2 - $ly1}]]
}

# a leaf's port rectangle in the macro's um
proc pin {instance name} {
    global placed local size
    lassign $placed($instance) cell x y orient
    lassign $size($cell) lx1 ly1 lx2 ly2
    lassign $local($cell,$name) px1 py1 px2 py2
    if {$orient in {FN S}} {
        set xs [list [expr {$x + $lx2 - $px2}] [expr {$x + $lx2 - $px1}]]
    } else {
        set xs [list [expr {$x + $px1 - $lx1}] [expr {$x + $px2 - $lx1}]]
    }
    if {$orient in {FS S}} {
        set ys [list [expr {$y + $ly2 - $py2}] [expr {$y + $ly2 - $py1}]]
    } else {
        set ys [list [expr {$y + $py1 - $ly1}] [expr {$y + $py2 - $ly1}]]
    }
    return [list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]]
}

proc edge {instance side} {
    global placed
    lassign $placed($instance) cell x y orient x2 y2
    dict get [dict create west $x south $y east $x2 north $y2] $side
}

# straight wire of a given width along one axis, squared off half a width
# beyond each end so that corners join
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# a Manhattan path through the given points
proc path {layer width args} {
    for {set index 0} {$index + 3 < [llength $args]} {incr index 2} {
        wire $layer $width {*}[lrange $args $index [expr {$index + 3}]]
    }
}

# via stack between two metal levels; via4 takes the wide met5 pitch
proc via {x y low high} {
    stack $x $y $low [expr {min($high, 4)}]
    if {$high == 5} {
        rect metal4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
        rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
        rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    }
}

# name a net between leaves where its wire passes (x, y)
proc net_label {name layer x y} {
    box values {*}[lmap value [list $x $y $x $y] {format %.3fum $value}]
    label $name c $layer
}

# length of a Manhattan path, for the routes that the netlist carries as metal
proc path_length {args} {
    set length 0.0
    for {set index 0} {$index + 3 < [llength $args]} {incr index 2} {
        lassign [lrange $args $index [expr {$index + 3}]] x1 y1 x2 y2
        set length [expr {$length + abs($x2 - $x1) + abs($y2 - $y1)}]
    }
    return $length
}

proc middle {rectangle axis} {
    lassign $rectangle x1 y1 x2 y2
    expr {$axis eq "x" ? ($x1 + $x2) / 2.0 : ($y1 + $y2) / 2.0}
}

# Floorplan. The array sits in the lower-left corner, mirrored so that its gate
# spine and Kelvin taps face oc_sense across the sense channel, its VSW header on
# the south edge and its VCORE header under a plate that reaches the west edge.
# bias_mirror, whose pins all leave by its west side, sits above oc_sense on the
# same channel. pg_comparator, turned over so that its pins face down, sits on
# the VCORE plate; ramp_driver and level_shifter, both turned by 180 degrees so
# that their pins face the second channel, take the upper right.
set margin 2.6          ;# the 2.3 um ring, and every leaf n-well 2.0 um from the edge
set sense_channel 14.0  ;# tap stacks and six tracks on the array's side of oc_sense
set cross_channel 3.4   ;# six met2 rows above oc_sense, each 0.8 um
set bias_channel 7.7    ;# nine met2 and nine met4 rows under pg_comparator
set upper_channel 12.0  ;# fourteen tracks between pg_comparator and ramp_driver
set shift_channel 5.9   ;# six met2 rows under level_shifter
leaf array switch_array $margin $margin FN
leaf sense oc_sense [expr {[edge array east] + $sense_channel}] $margin N
leaf bias bias_mirror [expr {[edge sense west] + 3.5}] [expr {[edge sense north] + $cross_channel}] N
leaf pg pg_comparator $margin [expr {[edge bias north] + $bias_channel}] FS
leaf ramp ramp_driver [expr {[edge pg east] + $upper_channel}] [edge pg south] S
# level_shifter overhangs the upper channel, whose tracks under it end below
# it, and puts its slew1_5 pin straight over that net's track
leaf shift level_shifter [expr {[edge pg east] + 6.06}] [expr {[edge ramp north] + $shift_channel}] S

set width [expr {max([edge bias east], [edge shift east], [edge ramp east]) + $margin}]
set height [expr {max([edge pg north], [edge shift north]) + $margin}]
puts [format "tetrail outline: %.3f x %.3f um, %.0f um2" $width $height [expr {$width * $height}]]

# Signal wires: vertical runs on met3 in the two channels, horizontal runs on
# met2 (and on met4 where the upper cross channel needs a second layer), every
# bend a via, so that two nets meet only where they cross on different layers.
set signal 0.4
set pitch 0.8

# sense channel tracks, west to east; the slew tracks reuse the lower ones
# above the points where isense, itrip and the drain tap leave them
set x0 [edge array east]
foreach {name offset} {
    vd 4.0  gate 5.0  isense 5.8  itrip 6.6  vdd5 7.4  vsw 8.4  vcore 9.4
    on5 10.2  onb5 11.0  bias_ok 11.8  onb5_drv 12.6  oc 13.4  iref 14.2
    iramp 15.0  itail 15.8  ibias 16.6
} {
    set track($name) [expr {$x0 + $offset}]
}
set track(slew1_5) $track(vd)
set track(slew0_5) $track(isense)
set track(slew0b_5) $track(itrip)

# upper channel tracks, between pg_comparator and ramp_driver. The nets that
# run furthest north lie furthest west, so that a pin entering from the east
# crosses only tracks that have already ended; slew1_5's track lies under its
# pin on the overhanging level_shifter.
set x0 [expr {[edge pg east] + 0.67}]
set index 0
foreach name {iref oc pg vcore core_low vdd5 slew0_5 slew0b_5 dis5 on5 onb5 slew1_5 gate} {
    set upper($name) [expr {$x0 + $index * $pitch}]
    incr index
}
set upper(vsw) [expr {[edge ramp west] - 0.83}]

# cross channel rows: above oc_sense, below pg_comparator, below level_shifter
set y0 [expr {[edge sense north] + 0.77}]
foreach {name index} {onb5_drv 0 on5 1 onb5 2 oc 3 bias_ok 4 vcore 5} {
    set row($name) [expr {$y0 + $index * $pitch}]
}
set y0 [expr {[edge bias north] + 0.67}]
foreach {name index} {
    vcore 0 slew1_5 1 gate 2 slew0_5 3 slew0b_5 4 vsw 5 onb5 6 oc 7 iref 8
} {
    set upper_row($name) [expr {$y0 + $index * $pitch}]
}
foreach {name index} {
    on5 0 itail 1 bias_ok 2 pg 3 ibias 4 onb5_drv 6 iramp 7 core_low 8 dis5 8
} {
    set lower_row($name) [expr {$y0 + $index * $pitch}]
}
set y0 [expr {[edge ramp north] + 0.67}]
foreach {name index} {slew1_5 0 slew0_5 1 slew0b_5 2 dis5 3 on5 4 onb5 5} {
    set shift_row($name) [expr {$y0 + $index * $pitch}]
}
# east column beside oc_sense
set x0 [expr {[edge sense east] + 0.78}]
foreach {name index} {onb5_drv 0 on5 1 onb5 2 oc 3 bias_ok 4 vcore 5} {
    set east($name) [expr {$x0 + $index * $pitch}]
}

# bias_mirror's west pins onto their sense channel tracks
proc bias_pin {name net} {
    global track signal
    set y [middle [pin bias $name] y]
    path metal2 0.3 [lindex [pin bias $name] 0] $y $track($net) $y
    via $track($net) $y 2 3
    return $y
}

# level_shifter's south pins, down to their rows and west to the upper channel
proc shift_pin {name} {
    global shift_row upper signal
    set pin [pin shift $name]
    set x [middle $pin x]
    set y [expr {[lindex $pin 1] - 0.53}]
    path metal2 0.26 $x [lindex $pin 1] $x $y
    via $x $y 2 3
    path metal3 0.5 $x $y $x $shift_row($name)
    via $x $shift_row($name) 2 3
    path metal2 $signal $x $shift_row($name) $upper($name) $shift_row($name)
    via $upper($name) $shift_row($name) 2 3
}

# oc_sense's east pins, out to the east column, north and back west above it
proc sense_east {name} {
    global east row track signal
    set y [middle [pin sense $name] y]
    path metal2 $signal [lindex [pin sense $name] 2] $y $east($name) $y
    via $east($name) $y 2 3
    path metal3 $signal $east($name) $y $east($name) $row($name)
    via $east($name) $row($name) 2 3
    path metal2 $signal $east($name) $row($name) $track($name) $row($name)
    via $track($name) $row($name) 2 3
}

# a sense channel net carried over to the upper channel on met4
proc cross_over {net} {
    global track upper upper_row signal
    via $track($net) $upper_row($net) 3 4
    path metal4 $signal $track($net) $upper_row($net) $upper($net) $upper_row($net)
    via $upper($net) $upper_row($net) 3 4
}

# a pg_comparator pin (met3, south side) down to its row
proc pg_pin {name net} {
    global lower_row signal
    set pin [pin pg $name]
    set x [middle $pin x]
    path metal3 [expr {[lindex $pin 2] - [lindex $pin 0]}] $x [lindex $pin 1] $x $lower_row($net)
    via $x $lower_row($net) 2 3
    return $x
}

# Kelvin taps. Each leaves the array on met5 and steps down beside it: the
# source tap to oc_sense's vs on met2, the drain tap to its vd on met1.
set tap_y [middle [pin array vs_tap] y]
set stack_x [expr {[edge array east] + 1.6}]
set sense_y [middle [pin sense vs] y]
path metal5 2.0 [lindex [pin array vs_tap] 0] $tap_y $stack_x $tap_y $stack_x $sense_y
via $stack_x $sense_y 2 5
path metal2 $signal $stack_x $sense_y [lindex [pin sense vs] 0] $sense_y
set tap_y [middle [pin array vd_tap] y]
set sense_y [middle [pin sense vd] y]
path metal5 2.0 [lindex [pin array vd_tap] 0] $tap_y $track(vd) $tap_y
via $track(vd) $tap_y 3 5
path metal3 $signal $track(vd) $tap_y $track(vd) $sense_y
via $track(vd) $sense_y 1 3
path metal1 0.42 $track(vd) $sense_y [lindex [pin sense vd] 0] $sense_y

# Gate: the array's spine to oc_sense on met2, then up the sense channel and
# over to ramp_driver's gate bar, which it meets on met4 at the bar's end
set y [middle [pin sense gate] y]
path metal2 0.5 [middle [pin array gate] x] $y [lindex [pin sense gate] 0] $y
via $track(gate) $y 2 3
path metal3 $signal $track(gate) $y $track(gate) $upper_row(gate)
cross_over gate
set y [middle [pin ramp gate] y]
path metal3 $signal $upper(gate) $upper_row(gate) $upper(gate) $y
via $upper(gate) $y 3 4
path metal4 0.6 $upper(gate) $y [expr {[edge ramp west] + 0.5}] $y

# isense and itrip from bias_mirror down to oc_sense
foreach net {isense itrip} {
    set top [bias_pin $net $net]
    set y [middle [pin sense $net] y]
    path metal3 $signal $track($net) $top $track($net) $y
    via $track($net) $y 2 3
    path metal2 $signal $track($net) $y [lindex [pin sense $net] 0] $y
}

# Nets from oc_sense's east side, round through the east column
foreach net {onb5_drv on5 onb5 oc bias_ok} {
    sense_east $net
}

# on5, onb5 and bias_ok: oc_sense, bias_mirror and on up
foreach net {on5 onb5 bias_ok} {
    set y [bias_pin $net $net]
    path metal3 $signal $track($net) $row($net) $track($net) $y
}

# bias_mirror to level_shifter: the three slew lines and onb5 and on5
foreach net {slew1_5 slew0_5 slew0b_5} {
    set y [bias_pin $net $net]
    path metal3 $signal $track($net) $y $track($net) $upper_row($net)
    cross_over $net
    path metal3 $signal $upper($net) $upper_row($net) $upper($net) $shift_row($net)
    shift_pin $net
}
path metal3 $signal $track(onb5) $row(onb5) $track(onb5) $upper_row(onb5)
cross_over onb5
path metal3 $signal $upper(onb5) $upper_row(onb5) $upper(onb5) $shift_row(onb5)
shift_pin onb5

# on5 runs west under the VCORE plate to pg_comparator and east to level_shifter
path metal3 $signal $track(on5) $row(on5) $track(on5) $lower_row(on5)
via $track(on5) $lower_row(on5) 2 3
set x [pg_pin on5 on5]
path metal2 $signal $x $lower_row(on5) $upper(on5) $lower_row(on5)
via $upper(on5) $lower_row(on5) 2 3
path metal3 $signal $upper(on5) $lower_row(on5) $upper(on5) $shift_row(on5)
shift_pin on5

# bias_ok, itail and ibias to pg_comparator
path metal3 $signal $track(bias_ok) $row(bias_ok) $track(bias_ok) $lower_row(bias_ok)
foreach net {itail ibias} {
    set y [bias_pin $net $net]
    path metal3 $signal $track($net) $y $track($net) $lower_row($net)
}
foreach net {bias_ok itail ibias} {
    via $track($net) $lower_row($net) 2 3
    set x [pg_pin $net $net]
    path metal2 $signal $x $lower_row($net) $track($net) $lower_row($net)
}

# core_low from level_shifter's west side to pg_comparator
set y [middle [pin shift core_low] y]
path metal3 $signal [lindex [pin shift core_low] 0] $y $upper(core_low) $y $upper(core_low) $lower_row(core_low)
via $upper(core_low) $lower_row(core_low) 2 3
set x [pg_pin core_low core_low]
path metal2 $signal $x $lower_row(core_low) $upper(core_low) $lower_row(core_low)

# A channel track (x) run from y to its row under pg_comparator, and along the
# row to one of ramp_driver's met1 pins, which steps down to meet it
proc to_ramp_met1 {net x y pin pin_x} {
    global lower_row signal
    set row $lower_row($net)
    path metal3 $signal $x $y $x $row
    via $x $row 2 3
    path metal2 $signal $x $row $pin_x $row
    via $pin_x $row 1 2
    path metal1 $signal $pin_x $row $pin_x [lindex $pin 3]
}

# dis5 from level_shifter, and onb5_drv from oc_sense to ramp_driver's onb5
shift_pin dis5
set pin [pin ramp dis5]
to_ramp_met1 dis5 $upper(dis5) $shift_row(dis5) $pin [middle $pin x]
set pin [pin ramp onb5]
to_ramp_met1 onb5_drv $track(onb5_drv) $row(onb5_drv) $pin [expr {[lindex $pin 0] + 0.5}]

# iramp from bias_mirror to ramp_driver, whose met2 pin is lifted to met3
set y [bias_pin iramp iramp]
path metal3 $signal $track(iramp) $y $track(iramp) $lower_row(iramp)
via $track(iramp) $lower_row(iramp) 2 3
set pin [pin ramp iramp]
set x [middle $pin x]
set y [expr {[lindex $pin 1] + 0.45}]
path metal2 $signal $track(iramp) $lower_row(iramp) $x $lower_row(iramp)
via $x $lower_row(iramp) 2 3
path metal3 $signal $x $lower_row(iramp) $x $y
via $x $y 2 3

# pg, oc and IREF to the north edge
set x [pg_pin pg pg]
path metal2 $signal $x $lower_row(pg) $upper(pg) $lower_row(pg)
via $upper(pg) $lower_row(pg) 2 3
path metal3 $signal $upper(pg) $lower_row(pg) $upper(pg) [expr {$height - 0.2}]
path metal3 $signal $track(oc) $row(oc) $track(oc) $upper_row(oc)
cross_over oc
path metal3 $signal $upper(oc) $upper_row(oc) $upper(oc) [expr {$height - 0.2}]
set y [bias_pin IREF iref]
path metal3 $signal $track(iref) $y $track(iref) $upper_row(iref)
cross_over iref
path metal3 $signal $upper(iref) $upper_row(iref) $upper(iref) [expr {$height - 0.2}]

# level_shifter's inputs straight up to the north edge
foreach net {on qod slew0 slew1} {
    set pin [pin shift $net]
    rect metal2 [lindex $pin 0] [lindex $pin 3] [lindex $pin 2] $height
}

# VSS ring: a substrate tap all round, 2.0 um of met1 over it, with every 5 V
# n-well and high-voltage diffusion of the leaves at least 2.9 um inside the
# outline, so that an integrator's cells can abut it
set ring 2.0
foreach side [list \
    [list 0.3 0.3 1.1 [expr {$height - 0.3}]] \
    [list [expr {$width - 1.1}] 0.3 [expr {$width - 0.3}] [expr {$height - 0.3}]] \
    [list 0.3 0.3 [expr {$width - 0.3}] 1.1] \
    [list 0.3 [expr {$height - 1.1}] [expr {$width - 0.3}] [expr {$height - 0.3}]]] {
    lassign $side x1 y1 x2 y2
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect psubdiffcont [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
        rect viali [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    } else {
        rect psubdiffcont [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
        rect viali [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    }
}
rect metal1 0.3 0.3 [expr {0.3 + $ring}] [expr {$height - 0.3}]
rect metal1 [expr {$width - 0.3 - $ring}] 0.3 [expr {$width - 0.3}] [expr {$height - 0.3}]
rect metal1 0.3 0.3 [expr {$width - 0.3}] [expr {0.3 + $ring}]
rect metal1 0.3 [expr {$height - 0.3 - $ring}] [expr {$width - 0.3}] [expr {$height - 0.3}]
set ring_north [expr {$height - 0.3 - $ring / 2.0}]
set ring_east [expr {$width - 0.3 - $ring / 2.0}]
set ring_west [expr {0.3 + $ring / 2.0}]

# VSS pads on met2 to met4 in three corners of the ring, which carry the LEF's
# obstructions out to the ring (the fourth corner holds VSW on met3)
foreach {x y} [list $ring_west $ring_north $ring_east $ring_north $ring_east [expr {0.3 + $ring / 2.0}]] {
    for {set level 2} {$level <= 4} {incr level} {
        rect metal$level [expr {$x - $ring / 2.0}] [expr {$y - $ring / 2.0}] \
            [expr {$x + $ring / 2.0}] [expr {$y + $ring / 2.0}]
    }
    via $x $y 1 4
}

# each leaf's VSS to the ring: the array's tap ring and oc_sense's and
# bias_mirror's bottom bars on met1, pg_comparator's and level_shifter's on met3
set pin [pin array VSS]
rect metal1 [expr {0.3 + $ring}] [lindex $pin 1] [expr {[lindex $pin 0] + 0.4}] [lindex $pin 3]
set pin [pin sense VSS]
rect metal1 [lindex $pin 0] [expr {0.3 + $ring - 0.1}] [lindex $pin 2] [expr {[lindex $pin 1] + 0.4}]
set pin [pin bias VSS]
rect metal1 [expr {[edge bias east] - 1.0}] [lindex $pin 1] [expr {$width - 1.0}] [lindex $pin 3]
set pin [pin pg VSS]
set x [middle $pin x]
path metal3 1.0 $x [expr {[lindex $pin 3] - 0.5}] $x $ring_north
via $x $ring_north 1 3
set x [expr {[edge shift east] - 10.0}]
path metal3 1.0 $x [expr {[edge shift north] - 0.4}] $x $ring_north
via $x $ring_north 1 3

# VSS pin on the east edge, where ramp_driver's VSS bar carries the gate
# pull-down's current: 2 um of met3 straight out to the edge
set pin [pin ramp VSS]
set vss_pin [list [expr {$width - 1.0}] [lindex $pin 1] $width [lindex $pin 3]]
rect metal3 [lindex $pin 2] [lindex $pin 1] $width [lindex $pin 3]
via $ring_east [middle $pin y] 1 3

# VDD5: bias_mirror's north bar is the trunk. pg_comparator and ramp_driver
# drop onto it on met3, oc_sense and level_shifter come by the channels, and
# the pin is 2 um of met3 on the east edge at the trunk's end.
set trunk_y [middle [pin bias VDD5] y]
set trunk_east [expr {[edge bias east] - 1.2}]
via $trunk_east $trunk_y 1 3
set vdd5_pin [list [expr {$width - 1.0}] [expr {$trunk_y - 1.0}] $width [expr {$trunk_y + 1.0}]]
path metal3 2.0 $trunk_east $trunk_y [expr {$width - 1.0}] $trunk_y
set pin [pin pg VDD5]
set x [middle $pin x]
path metal3 0.5 $x [lindex $pin 1] $x $trunk_y
via $x $trunk_y 1 3
set pin [pin ramp VDD5]
set x [middle $pin x]
set y [expr {[lindex $pin 1] + 0.45}]
via $x $y 2 3
path metal3 0.5 $x $y $x $trunk_y
via $x $trunk_y 1 3
set y [middle [pin shift VDD5] y]
path metal3 $signal [lindex [pin shift VDD5] 0] $y $upper(vdd5) $y $upper(vdd5) $trunk_y
via $upper(vdd5) $trunk_y 1 3
set pin [pin sense VDD5]
set y [middle $pin y]
path metal1 0.8 [lindex $pin 0] $y $track(vdd5) $y
via $track(vdd5) $y 1 3
set trunk_west [expr {[edge bias west] + 1.6}]
path metal3 $signal $track(vdd5) $y $track(vdd5) $trunk_y
via $track(vdd5) $trunk_y 2 3
path metal2 $signal $track(vdd5) $trunk_y $trunk_west $trunk_y
via $trunk_west $trunk_y 1 2

# VCORE rail: one met4 plate from the west edge over the array's whole VCORE
# header and up to pg_comparator's VCORE bar, so that the header is fed along
# its whole length through a channel far wider than 20 um. The plate stops
# short of the sense channel, whose tracks step up to met4 beside it.
set header [pin array vd]
set plate_east [expr {[edge array east] + 1.58}]
set plate_north [lindex [pin pg VCORE] 3]
set vcore_pin [list 0 [lindex $header 1] 1.0 $plate_north]
rect metal4 0 [lindex $header 1] $plate_east $plate_north
set plate_tap [expr {$plate_east - 0.7}]

# VCORE to bias_mirror and oc_sense by the sense channel, and to level_shifter
# by the upper channel and the cross channel's bottom met4 row
set y [bias_pin VCORE vcore]
set sense_pin [pin sense VCORE]
set y1 [middle $sense_pin y]
path metal1 0.8 [lindex $sense_pin 0] $y1 $east(vcore) $y1
via $east(vcore) $y1 1 3
path metal3 $signal $east(vcore) $y1 $east(vcore) $row(vcore)
via $east(vcore) $row(vcore) 2 3
path metal2 $signal $east(vcore) $row(vcore) $track(vcore) $row(vcore)
via $track(vcore) $row(vcore) 2 3
set y2 [expr {[lindex $header 3] + 1.5}]
path metal3 $signal $track(vcore) $row(vcore) $track(vcore) $y2
via $track(vcore) $y2 2 3
path metal2 $signal $track(vcore) $y2 $plate_tap $y2
via $plate_tap $y2 2 4
set y [middle [pin shift VCORE] y]
path metal3 $signal [lindex [pin shift VCORE] 0] $y $upper(vcore) $y $upper(vcore) $upper_row(vcore)
via $upper(vcore) $upper_row(vcore) 3 4
path metal4 $signal $upper(vcore) $upper_row(vcore) $plate_tap $upper_row(vcore)

# VSW rail: the array's VSW header runs straight out to the south edge as a
# met3 plate, which is the pin. ramp_driver's discharge output reaches it by
# both channels, and pg_comparator's VSW divider by the west margin.
set header [pin array vs]
set vsw_pin [list [lindex $header 0] 0 [lindex $header 2] 1.0]
rect metal3 1.3 0 [lindex $header 2] [lindex $header 3]
set discharge 0.5
set y [middle [pin ramp vsw] y]
set upper_run [list [lindex [pin ramp vsw] 0] $y $upper(vsw) $y $upper(vsw) $upper_row(vsw)]
set cross_run [list $upper(vsw) $upper_row(vsw) $track(vsw) $upper_row(vsw)]
set lower_run [list $track(vsw) $upper_row(vsw) $track(vsw) 1.6 [lindex $header 2] 1.6]
path metal3 $discharge {*}$upper_run
via $upper(vsw) $upper_row(vsw) 3 4
path metal4 $discharge {*}$cross_run
via $track(vsw) $upper_row(vsw) 3 4
path metal3 $discharge {*}$lower_run
set pin [pin pg vsw]
set y [middle $pin y]
path metal2 $signal [lindex $pin 2] $y 1.9 $y
via 1.9 $y 2 3
path metal3 0.6 1.9 $y 1.9 1.0

# Net names as in spice/tetrail.spice, on each net's own channel run, so that
# the extracted wiring is read by name
foreach {net x y} [list \
    gate $track(gate) [expr {[middle [pin sense gate] y] + 2.0}] \
    vd_tap $track(vd) [expr {[middle [pin sense vd] y] + 2.0}] \
    vs_tap [expr {[lindex [pin sense vs] 0] - 1.0}] [middle [pin sense vs] y] \
    isense $track(isense) [expr {[middle [pin sense isense] y] + 2.0}] \
    itrip $track(itrip) [expr {[middle [pin sense itrip] y] + 2.0}] \
    onb5_drv $east(onb5_drv) [expr {$row(onb5_drv) - 2.0}] \
    on5 $east(on5) [expr {$row(on5) - 2.0}] \
    onb5 $east(onb5) [expr {$row(onb5) - 2.0}] \
    bias_ok $east(bias_ok) [expr {$row(bias_ok) - 2.0}] \
    slew1_5 $upper(slew1_5) [expr {$shift_row(slew1_5) - 2.0}] \
    slew0_5 $upper(slew0_5) [expr {$shift_row(slew0_5) - 2.0}] \
    slew0b_5 $upper(slew0b_5) [expr {$shift_row(slew0b_5) - 2.0}] \
    dis5 $upper(dis5) [expr {$shift_row(dis5) - 2.0}] \
    core_low $upper(core_low) [expr {$lower_row(core_low) + 2.0}] \
    iramp $track(iramp) [expr {$lower_row(iramp) - 2.0}] \
    itail $track(itail) [expr {$lower_row(itail) - 2.0}] \
    ibias $track(ibias) [expr {$lower_row(ibias) - 2.0}]] {
    net_label $net [expr {$net eq "vs_tap" ? "metal2" : "metal3"}] $x $y
}

# Routes that the netlist carries as kit metal resistors, in um: each rail
# from its pin to the middle of the array's header, and the discharge output's
# run to the VSW plate. The VCORE pin is the plate's west edge, so the rail is
# the plate's height wide and reaches the header's middle; the VSW pin is the
# header's own width, one header-to-edge step long.
set vcore_header [pin array vd]
set vsw_header [pin array vs]
set routes [open build/layout/tetrail_routes.txt w]
puts $routes "# routes drawn by layout/tetrail.tcl: name metal width length, in um"
puts $routes [format "vcore metal4 %.3f %.3f" [expr {$plate_north - [lindex $vcore_header 1]}] \
    [middle $vcore_header x]]
puts $routes [format "vsw metal3 %.3f %.3f" [expr {[lindex $vsw_header 2] - [lindex $vsw_header 0]}] \
    [lindex $vsw_header 1]]
puts $routes [format "discharge metal3 %.3f %.3f" $discharge \
    [expr {[path_length {*}$upper_run] + [path_length {*}$lower_run]}]]
puts $routes [format "discharge metal4 %.3f %.3f" $discharge [path_length {*}$cross_run]]
close $routes

# Pins. The rails and supplies are the wide met3 and met4 ends drawn above;
# the logic pins sit on the north edge on met2 and met3, IREF beside them.
set pins [list VCORE metal4 $vcore_pin VSW metal3 $vsw_pin VDD5 metal3 $vdd5_pin \
    VSS metal3 $vss_pin]
foreach net {on qod slew0 slew1} {
    set pin [pin shift $net]
    lappend pins $net metal2 [list [lindex $pin 0] [expr {$height - 1.0}] [lindex $pin 2] $height]
}
foreach {net column} {pg pg oc oc IREF iref} {
    lappend pins $net metal3 [list [expr {$upper($column) - 0.2}] [expr {$height - 1.0}] \
        [expr {$upper($column) + 0.2}] $height]
}

# label the pins of the cell in hand and make them ports, in the order of
# spice/tetrail.spice, with the class and use that the LEF carries
proc make_ports {pins} {
    foreach {name layer area} $pins {
        box values {*}[lmap value $area {format %.3fum $value}]
        label $name c $layer
    }
    set index 1
    foreach {name class use} {
        on input signal  pg output signal  IREF bidirectional analog
        VDD5 bidirectional power  VCORE bidirectional power  VSW bidirectional power
        VSS bidirectional ground  oc output signal  slew0 input signal
        slew1 input signal  qod input signal
    } {
        findlabel $name
        port make $index
        port class $class
        port use $use
        incr index
    }
}
make_ports $pins

# outline
box values 0um 0um [format %.3fum $width] [format %.3fum $height]
property FIXED_BBOX [box values]

# hierarchical macro and its abstract
select top cell
puts "feedback: [feedback count]"
for {set i 0} {$i < [feedback count]} {incr i} { puts [feedback why $i] }
puts [format "tetrail: %.3f x %.3f um, %.0f um2" $width $height [expr {$width * $height}]]
gds write build/layout/tetrail.gds

# The flattened copy is the cell that sign-off checks whole, because a listed
# parent hides its leaves. The ring copy sets it in a 1.8 V n-well ring just
# outside the outline, as an integrator's cells would be.
flatten tetrail_flat

# The wiring alone, extracted with the leaves taken out, gives each net
# between leaves its capacitance (scripts/routes.tcl reads it). The VDD5 drops
# that meet only on bias_mirror's bar are named here, where the bar is gone.
foreach instance {array sense bias pg ramp shift} {
    select cell $instance
    delete
}
foreach {x y} [list $track(vdd5) [expr {$trunk_y - 2.0}] \
    [middle [pin pg VDD5] x] [expr {$trunk_y + 2.0}] \
    [middle [pin ramp VDD5] x] [expr {$trunk_y + 2.0}] \
    $upper(vdd5) [expr {$trunk_y + 2.0}]] {
    net_label VDD5 metal3 $x $y
}
file mkdir build/layout/wires
extract path build/layout/wires
extract all
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -p build/layout/wires -o build/layout/wires/tetrail.spice tetrail

load tetrail_flat
cellname delete tetrail
cellname rename tetrail_flat tetrail
file mkdir build/layout/flat
gds write build/layout/flat/tetrail.gds

# The abstract hides everything but the pins: one obstruction on each layer
# over the extent of its metal, which the ring's corner pads below carry out
# to the ring on met1 to met4, so that no route of the integrator's crosses the
# comparator's inputs or the gate node and each pin is reached from the edge
# only.
box values 0um 0um [format %.3fum $width] [format %.3fum $height]
property FIXED_BBOX [box values]
lef write build/layout/tetrail.lef -hide -pinonly

load tetrail_ring -force
box 0 0 0 0
getcell tetrail
identify macro
set well 1.5
foreach side [list \
    [list -$well -$well 0 [expr {$height + $well}]] \
    [list $width -$well [expr {$width + $well}] [expr {$height + $well}]] \
    [list -$well -$well [expr {$width + $well}] 0] \
    [list -$well $height [expr {$width + $well}] [expr {$height + $well}]]] {
    lassign $side x1 y1 x2 y2
    rect nwell $x1 $y1 $x2 $y2
    rect nsubdiff [expr {$x1 + 0.33}] [expr {$y1 + 0.33}] [expr {$x2 - 0.33}] [expr {$y2 - 0.33}]
    rect locali [expr {$x1 + 0.33}] [expr {$y1 + 0.33}] [expr {$x2 - 0.33}] [expr {$y2 - 0.33}]
    rect nsubdiffcont [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
}
flatten -nolabels tetrail_ring_flat
load tetrail_ring_flat
cellname delete tetrail_ring
cellname rename tetrail_ring_flat tetrail_ring
make_ports $pins
gds write build/layout/flat/tetrail_ring.gds
quit -noprompt
