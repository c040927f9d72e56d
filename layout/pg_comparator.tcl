# pg_comparator: power-good comparator with its two dividers, drawn for Magic in batch

source layout/draw.tcl

# another instance of a generated cell
proc clone {cell name x y} {
    box 0 0 0 0
    getcell $cell
    identify $name
    place $name $x $y
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    label $name c $layer
    port make $index
}

units internal
snap internal
load pg_comparator -force

# ---------------------------------------------------------------------------
# Dividers

# Both dividers share one row of 42 res_high_po units, so that a gradient
# along the row moves both ratios alike. The 40 active units run A B B A
# from the west, A for the VCORE divider and B for vsw, which puts both
# centroids at the middle of the row. Slots 0 and 41 are dummies with both
# heads on VSS. Magic warns that each of them misses a terminal, because
# both heads are one node, and LVS drops them as shorted.
set res_pitch 0.83      ;# the generator's own pitch for nx > 1
set res_x0 3.0
set res_y 59.6
set head_out 26.58      ;# end of the contact head from the unit centre
set head_mid 25.5       ;# link tracks run across the heads

proc slot_x {slot} {
    global res_x0 res_pitch
    expr {$res_x0 + $slot * $res_pitch}
}

kit_device R0 sky130_fd_pr__res_high_po_0p35 [slot_x 0] $res_y w 0.35 l 49 guard 0
set res_cell [instance list celldef R0]
for {set slot 1} {$slot < 42} {incr slot} {
    clone $res_cell R$slot [slot_x $slot] $res_y
}

# The chains start at the south heads of slots 1 (VCORE) and 2 (vsw) and
# end at the south heads of slots 40 (core_foot) and 39 (sw_foot). Links
# over one unit are metal1 bars, links over three are metal2 tracks, which
# leaves one track on each side.
set north [expr {$res_y + $head_mid}]
set south [expr {$res_y - $head_mid}]
for {set k 0} {$k < 10} {incr k} {
    set a [expr {4 * $k + 1}]
    rect metal1 [expr {[slot_x [expr {$a + 1}]] - 0.125}] [expr {$north - 0.3}] \
        [expr {[slot_x [expr {$a + 2}]] + 0.125}] [expr {$north + 0.3}]
    stack [slot_x $a] $north 1 2
    stack [slot_x [expr {$a + 3}]] $north 1 2
    rect metal2 [slot_x $a] [expr {$north - 0.25}] [slot_x [expr {$a + 3}]] [expr {$north + 0.25}]
}
for {set k 0} {$k < 9} {incr k} {
    set b [expr {4 * $k + 3}]
    rect metal1 [expr {[slot_x [expr {$b + 1}]] - 0.125}] [expr {$south - 0.3}] \
        [expr {[slot_x [expr {$b + 2}]] + 0.125}] [expr {$south + 0.3}]
    stack [slot_x $b] $south 1 2
    stack [slot_x [expr {$b + 3}]] $south 1 2
    rect metal2 [slot_x $b] [expr {$south - 0.25}] [slot_x [expr {$b + 3}]] [expr {$south + 0.25}]
}

# dummies to the tap bars beside them
foreach {slot bar} [list 0 2.0 41 [expr {[slot_x 41] + 1.0}]] {
    foreach side {-1 1} {
        set y [expr {$res_y + $side * $head_mid}]
        rect metal1 [expr {min([slot_x $slot], $bar)}] [expr {$y - 0.3}] \
            [expr {max([slot_x $slot], $bar)}] [expr {$y + 0.3}]
    }
}

# substrate ring, 0.8 um from the dummies where poly.9 asks for 0.48
set ring_west 1.2
set ring_east [expr {[slot_x 41] + 1.8}]
set ring_south 26.0
set ring_north [expr {$res_y + $head_out + 1.6}]
tap_bar p $ring_west $ring_south [expr {$ring_west + 0.8}] $ring_north
tap_bar p [expr {$ring_east - 0.8}] $ring_south $ring_east $ring_north
tap_bar p $ring_west $ring_south $ring_east [expr {$ring_south + 0.8}]
tap_bar p $ring_west [expr {$ring_north - 0.8}] $ring_east $ring_north

# VCORE leaves slot 1 for the west edge, vsw leaves slot 2 below it
set head_end [expr {$res_y - $head_out + 0.03}]
rect metal1 [expr {[slot_x 1] - 0.125}] 30.75 [expr {[slot_x 1] + 0.125}] $head_end
stack [slot_x 1] 31.0 1 2
rect metal2 0.15 30.75 [slot_x 1] 31.25
stack 0.4 31.0 2 3
rect metal1 [expr {[slot_x 2] - 0.125}] 29.25 [expr {[slot_x 2] + 0.125}] $head_end
stack [slot_x 2] 29.5 1 2
rect metal2 0 29.25 [slot_x 2] 29.75

# matched feet under the chain ends, gates joined between them
set foot_y 30.0
set sw_foot_x [expr {[slot_x 39] - 0.395}]
set core_foot_x [expr {[slot_x 40] + 0.395}]
kit_device M35 sky130_fd_pr__nfet_g5v0d10v5 $sw_foot_x $foot_y w 2 l 0.5 nf 1 guard 0 topc 0
kit_device M34 sky130_fd_pr__nfet_g5v0d10v5 $core_foot_x $foot_y w 2 l 0.5 nf 1 guard 0 topc 0
foreach slot {39 40} {
    rect metal1 [expr {[slot_x $slot] - 0.115}] $foot_y [expr {[slot_x $slot] + 0.115}] $head_end
}
rect metal1 33.6 [expr {$foot_y - 0.115}] [expr {$sw_foot_x - 0.4}] [expr {$foot_y + 0.115}]
rect metal1 33.6 [expr {$ring_south + 0.4}] 33.83 [expr {$foot_y + 0.115}]
rect metal1 [expr {$core_foot_x + 0.4}] [expr {$foot_y - 0.115}] [expr {$ring_east - 0.4}] [expr {$foot_y + 0.115}]
set gate_y [expr {$foot_y - 1.275}]
rect metal1 [expr {$sw_foot_x - 0.23}] [expr {$gate_y - 0.115}] [expr {$core_foot_x + 0.23}] [expr {$gate_y + 0.115}]
set on5_x [expr {($sw_foot_x + $core_foot_x) / 2.0}]
rect metal1 [expr {$on5_x - 0.115}] 27.75 [expr {$on5_x + 0.115}] $gate_y
stack $on5_x 27.75 1 2

# ---------------------------------------------------------------------------
# Tap capacitors: 22 x 22 um MIM units in a row, C2 (sw_tap) in the west
# pair and C1 (core_tap) in the east pair. The 0.74 um gaps between bottom
# plates are filled, so all four sit on one VSS plate. Kept apart, capm.11
# would want 1.34 um from each MIM to the next plate.

set cap_y 11.2
set cap_pitch 24.6
proc cap_x {unit} {
    global cap_pitch
    expr {12.2 + $unit * $cap_pitch}
}
kit_device C0 sky130_fd_pr__cap_mim_m3_1 [cap_x 0] $cap_y w 22 l 22 nx 1 ny 1
set cap_cell [instance list celldef C0]
for {set unit 1} {$unit < 4} {incr unit} {
    clone $cap_cell C$unit [cap_x $unit] $cap_y
    rect metal3 [expr {[cap_x $unit] - $cap_pitch + 11.8}] 0 [expr {[cap_x $unit] - 11.8}] 22.4
}

# top plates up to their straps
set strap_y 23.6
for {set unit 0} {$unit < 4} {incr unit} {
    rect metal4 [expr {[cap_x $unit] - 0.5}] 21.9 [expr {[cap_x $unit] + 0.5}] $strap_y
}
rect metal4 [expr {[cap_x 0] - 0.5}] $strap_y [expr {[cap_x 1] + 0.5}] [expr {$strap_y + 1.0}]
set core_tap_x 40.0
rect metal4 [expr {$core_tap_x - 0.4}] $strap_y [expr {[cap_x 3] + 0.5}] [expr {$strap_y + 1.0}]

# sw_tap down from its link to C2
set sw_tap_x [expr {[slot_x 20] + $res_pitch / 2.0}]
stack $sw_tap_x $south 2 3
rect metal3 [expr {$sw_tap_x - 0.25}] [expr {$strap_y + 0.25}] [expr {$sw_tap_x + 0.25}] $south
stack $sw_tap_x [expr {$strap_y + 0.5}] 3 4

# core_tap from its link over the row, down the east side to C1
set core_link_x [expr {[slot_x 22] + $res_pitch / 2.0}]
stack $core_link_x $north 2 4
rect metal4 $core_link_x [expr {$north - 0.25}] [expr {$core_tap_x + 0.4}] [expr {$north + 0.25}]
rect metal4 [expr {$core_tap_x - 0.4}] $strap_y [expr {$core_tap_x + 0.4}] [expr {$north + 0.25}]

# ring to the bottom plates
stack 10.0 [expr {$ring_south + 0.4}] 1 3
rect metal3 9.75 22.0 10.25 [expr {$ring_south + 0.4}]

# ---------------------------------------------------------------------------
# Comparator core, centred on x = core_x

set core_x 64.0
proc cx {dx} {
    global core_x
    expr {$core_x + $dx}
}

# source or drain strip of a generated MOS, extended to y
proc strip {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

# The loads of both stages meet on two metal3 verticals, load_sw west of the
# centre and load_core east of it, right over the inner strips of every quad.
set inner 0.895
set load_sw_x [cx -$inner]
set load_core_x [cx $inner]

# VDD5 well with the input pair and the keeper
set well_west [cx -8.0]
set well_east 96.4
set well_south 26.9
set well_north 57.2
rect nwell $well_west $well_south $well_east $well_north
set keeper_x [cx 20.0]
foreach {x1 x2} [list [expr {$well_west + 0.5}] [expr {$well_west + 1.3}] \
        [expr {$keeper_x - 11.9}] [expr {$keeper_x - 11.1}] \
        [expr {$well_east - 1.3}] [expr {$well_east - 0.5}]] {
    tap_bar n $x1 [expr {$well_south + 0.5}] $x2 [expr {$well_north - 0.5}]
}
foreach y [list [expr {$well_south + 0.5}] [expr {$well_north - 1.3}]] {
    tap_bar n [expr {$well_west + 0.5}] $y [expr {$well_east - 0.5}] [expr {$y + 0.8}]
}

# Input pair as a cross-coupled quad, each device split into two 10/4
# halves, M1 at south-west and north-east, M2 at south-east and north-west.
# LVS merges parallel devices before it compares sizes, so the halves match
# the schematic's 20/4. The south row has its gates on top and the north row
# below, so both gate pairs meet in one channel and every drain leaves away
# from it.
set pair_dx 3.04
set pair_south 35.5
set pair_north 48.3
kit_device M1a sky130_fd_pr__pfet_g5v0d10v5 [cx -$pair_dx] $pair_south w 10 l 4 nf 1 guard 0 botc 0
kit_device M2a sky130_fd_pr__pfet_g5v0d10v5 [cx $pair_dx] $pair_south w 10 l 4 nf 1 guard 0 botc 0
kit_device M2b sky130_fd_pr__pfet_g5v0d10v5 [cx -$pair_dx] $pair_north w 10 l 4 nf 1 guard 0 topc 0
kit_device M1b sky130_fd_pr__pfet_g5v0d10v5 [cx $pair_dx] $pair_north w 10 l 4 nf 1 guard 0 topc 0

# south drains down to the foot of the load verticals
set pad_y 29.6
strip $load_sw_x $pad_y [expr {$pair_south - 5}]
strip $load_core_x $pad_y [expr {$pair_south - 5}]
stack $load_sw_x $pad_y 1 3
stack $load_core_x $pad_y 1 3

# itail on the outer strips, rails joined on metal2 below the pair
set itail_y 28.7
foreach side {-1 1} {
    set rail [cx [expr {$side * 6.1}]]
    foreach y [list $pair_south $pair_north] {
        rect metal1 [expr {min($rail, [cx [expr {$side * 5.185}]])}] [expr {$y - 0.2}] \
            [expr {max($rail, [cx [expr {$side * 5.185}]])}] [expr {$y + 0.2}]
    }
    rect metal1 [expr {$rail - 0.2}] [expr {$itail_y - 0.25}] [expr {$rail + 0.2}] [expr {$pair_north + 0.2}]
    stack $rail $itail_y 1 2
}
rect metal2 [cx -6.35] [expr {$itail_y - 0.25}] [cx 6.35] [expr {$itail_y + 0.25}]

# Gate channel. Each stub sits 1 um off its gate centre, so the stubs from
# the two rows never share an x.
set sw_gate_y 41.6
set core_gate_y 42.4
set sw_tap_in [cx -4.5]
set core_tap_in [cx 4.5]
foreach {x y1 y2} [list \
        [cx -4.04] [expr {$pair_south + 5.3}] $sw_gate_y \
        [cx 2.04] [expr {$pair_south + 5.3}] $core_gate_y \
        [cx -2.04] [expr {$pair_north - 5.3}] $core_gate_y \
        [cx 4.04] [expr {$pair_north - 5.3}] $sw_gate_y] {
    strip $x $y1 $y2
    stack $x $y2 1 2
}
rect metal2 [expr {$sw_tap_in - 0.25}] [expr {$sw_gate_y - 0.25}] [cx 4.29] [expr {$sw_gate_y + 0.25}]
rect metal2 [cx -2.29] [expr {$core_gate_y - 0.25}] [expr {$core_tap_in + 0.25}] [expr {$core_gate_y + 0.25}]
stack $sw_tap_in $sw_gate_y 2 3
stack $core_tap_in $core_gate_y 2 3

# tap nets in: sw_tap along y = 26 on metal2, core_tap up from the C1 strap
set tap_run_y 26.0
stack $sw_tap_x $tap_run_y 2 3
rect metal2 $sw_tap_x [expr {$tap_run_y - 0.25}] $sw_tap_in [expr {$tap_run_y + 0.25}]
stack $sw_tap_in $tap_run_y 2 3
rect metal3 [expr {$sw_tap_in - 0.15}] $tap_run_y [expr {$sw_tap_in + 0.15}] $sw_gate_y
stack $core_tap_in [expr {$strap_y + 0.5}] 3 4
rect metal3 [expr {$core_tap_in - 0.15}] [expr {$strap_y + 0.5}] [expr {$core_tap_in + 0.15}] $core_gate_y

# north drains cross over to the load verticals
set cross_sw_y 54.2
set cross_core_y 55.0
strip $load_sw_x [expr {$pair_north + 5}] $cross_core_y
strip $load_core_x [expr {$pair_north + 5}] $cross_sw_y
stack $load_sw_x $cross_core_y 1 2
stack $load_core_x $cross_sw_y 1 2
rect metal2 [expr {$load_sw_x - 0.25}] [expr {$cross_sw_y - 0.25}] [expr {$load_core_x + 0.25}] [expr {$cross_sw_y + 0.25}]
rect metal2 [expr {$load_sw_x - 0.25}] [expr {$cross_core_y - 0.25}] [expr {$load_core_x + 0.25}] [expr {$cross_core_y + 0.25}]
stack $load_sw_x $cross_sw_y 2 3
stack $load_core_x $cross_core_y 2 3

# Keeper: twelve 0.42/20 PMOS in series, folded into rows 1.5 um apart.
# Turns alternate east and west, and every gate goes to VSS through a
# metal2 spine down to the bottom plates.
set keeper_y0 31.0
set keeper_pitch 1.5    ;# room for the gate pads between rows
kit_device M20 sky130_fd_pr__pfet_g5v0d10v5 $keeper_x $keeper_y0 w 0.42 l 20 nf 1 guard 0 botc 0
set keeper_cell [instance list celldef M20]
for {set row 0} {$row < 12} {incr row} {
    set y [expr {$keeper_y0 + $row * $keeper_pitch}]
    if {$row > 0} {
        clone $keeper_cell M[expr {20 + $row}] $keeper_x $y
    }
    stack $keeper_x [expr {$y + 0.53}] 1 2
    if {$row < 11} {
        set side [expr {$row % 2 ? -1 : 1}]
        set turn [expr {$keeper_x + $side * 10.685}]
        set y2 [expr {$y + $keeper_pitch}]
        foreach row_y [list $y $y2] {
            rect metal1 [expr {min($turn, $keeper_x + $side * 10.145)}] [expr {$row_y - 0.115}] \
                [expr {max($turn, $keeper_x + $side * 10.145)}] [expr {$row_y + 0.115}]
        }
        rect metal1 [expr {$turn - 0.115}] [expr {$y - 0.115}] [expr {$turn + 0.115}] [expr {$y2 + 0.115}]
    }
}
set keeper_top [expr {$keeper_y0 + 11 * $keeper_pitch}]
rect metal2 [expr {$keeper_x - 0.25}] [expr {$keeper_y0 + 0.28}] [expr {$keeper_x + 0.25}] [expr {$keeper_top + 0.78}]
stack $keeper_x [expr {$keeper_y0 + 0.53}] 2 3
rect metal3 [expr {$keeper_x - 0.25}] 22.0 [expr {$keeper_x + 0.25}] [expr {$keeper_y0 + 0.53}]

# VDD5 into the first row, ibias out of the last one
rect metal1 [expr {$keeper_x - 11.1}] [expr {$keeper_y0 - 0.115}] [expr {$keeper_x - 10.145}] [expr {$keeper_y0 + 0.115}]
set ibias_x [expr {$keeper_x - 10.685}]
rect metal1 $ibias_x [expr {$keeper_top - 0.115}] [expr {$keeper_x - 10.145}] [expr {$keeper_top + 0.115}]
rect metal1 [expr {$ibias_x - 0.115}] [expr {$keeper_top - 0.115}] [expr {$ibias_x + 0.115}] [expr {$keeper_top + 1.75}]
stack $ibias_x [expr {$keeper_top + 1.75}] 1 3

# NMOS loads. The diode loads (M3, M4, halves of 1/12) and the cross-coupled
# ones (M5, M6, halves of 1.25/12) are quads like the pair, in rows with the
# sources outside on the tap bars and the drains inside on the load
# verticals. Every channel between rows holds load_sw on its lower track and
# load_core on the upper.
set half_dx 7.04        ;# 1.5 um of field between the halves of a row
set rows [list \
    60.9 1.0 {M3a M4a} \
    64.0 1.0 {M4b M3b} \
    67.225 1.25 {M5a M6a} \
    70.575 1.25 {M6b M5b}]
set gates {M3a sw M4a core M4b core M3b sw M5a core M6a sw M6b sw M5b core}
set drains {M3a sw M4a core M4b core M3b sw M5a sw M6a core M6b core M5b sw}
set block_west [cx -15.1]
set block_east [cx 15.1]
foreach {y width names} $rows {
    lassign $names west east
    kit_device $west sky130_fd_pr__nfet_g5v0d10v5 [cx -$half_dx] $y w $width l 12 nf 1 guard 0 botc 0
    kit_device $east sky130_fd_pr__nfet_g5v0d10v5 [cx $half_dx] $y w $width l 12 nf 1 guard 0 botc 0
    rect metal1 [expr {$block_west + 0.8}] [expr {$y - 0.115}] [cx -13.185] [expr {$y + 0.115}]
    rect metal1 [cx 13.185] [expr {$y - 0.115}] [expr {$block_east - 0.8}] [expr {$y + 0.115}]
}

# the channel below the first row takes its drains straight to the verticals
set first_y [lindex $rows 0]
set first_pad [expr {$first_y - 1.1}]
strip $load_sw_x $first_pad $first_y
strip $load_core_x $first_pad $first_y
stack $load_sw_x $first_pad 1 3
stack $load_core_x $first_pad 1 3

# channels between rows: gates of the row below, drains of the row above
for {set row 0} {$row < 3} {incr row} {
    lassign [lrange $rows [expr {3 * $row}] [expr {3 * $row + 2}]] y width names
    lassign [lrange $rows [expr {3 * $row + 3}] [expr {3 * $row + 5}]] next_y next_width next_names
    set track(sw) [expr {$y + $width / 2.0 + 0.85}]
    set track(core) [expr {$track(sw) + 0.8}]
    set span(sw) [list $load_sw_x]
    set span(core) [list $load_core_x]
    foreach name $names x [list [cx -$half_dx] [cx $half_dx]] {
        set net [dict get $gates $name]
        strip $x [expr {$y + $width / 2.0 + 0.16}] $track($net)
        stack $x $track($net) 1 2
        lappend span($net) $x
    }
    foreach name $next_names x [list $load_sw_x $load_core_x] {
        set net [dict get $drains $name]
        strip $x $track($net) $next_y
        stack $x $track($net) 1 2
        lappend span($net) $x
    }
    foreach net {sw core} {
        set xs [lsort -real $span($net)]
        rect metal2 [expr {[lindex $xs 0] - 0.25}] [expr {$track($net) - 0.25}] \
            [expr {[lindex $xs end] + 0.25}] [expr {$track($net) + 0.25}]
    }
    stack $load_sw_x $track(sw) 2 3
    stack $load_core_x $track(core) 2 3
}

# Channel above the loads: their last gates, and core_low for M32 on a
# third track nearest the row above
lassign [lrange $rows 9 11] y width
set track(sw) [expr {$y + $width / 2.0 + 0.85}]
set track(core) [expr {$track(sw) + 0.8}]
set core_low_y [expr {$track(core) + 0.8}]
foreach net {sw core} x [list [cx -$half_dx] [cx $half_dx]] vertical [list $load_sw_x $load_core_x] {
    strip $x [expr {$y + $width / 2.0 + 0.16}] $track($net)
    stack $x $track($net) 1 2
    rect metal2 [expr {min($x, $vertical) - 0.25}] [expr {$track($net) - 0.25}] \
        [expr {max($x, $vertical) + 0.25}] [expr {$track($net) + 0.25}]
    stack $vertical $track($net) 2 3
}

# M32 resets the latch from core_low, M33 is its tied-off twin on load_sw.
# Gates below, drains up to the tops of the load verticals, sources up to a
# tap bar across the block.
set reset_y [expr {$core_low_y + 1.05}]
set reset_dx 1.54
kit_device M33 sky130_fd_pr__nfet_g5v0d10v5 [cx -$reset_dx] $reset_y w 0.42 l 1 nf 1 guard 0 topc 0
kit_device M32 sky130_fd_pr__nfet_g5v0d10v5 [cx $reset_dx] $reset_y w 0.42 l 1 nf 1 guard 0 topc 0
set bar_y [expr {$reset_y + 1.8}]
set load_top [expr {$reset_y + 0.8}]
foreach x [list $load_sw_x $load_core_x] {
    strip $x $reset_y $load_top
    stack $x $load_top 1 3
}
strip [cx -2.185] $reset_y $bar_y
strip [cx 2.185] $reset_y $bar_y
rect metal1 [cx -2.30] [expr {$reset_y - 0.6}] [cx -1.9] [expr {$reset_y + 0.1}]
strip [cx $reset_dx] $core_low_y [expr {$reset_y - 0.37}]
stack [cx $reset_dx] $core_low_y 1 2
set core_low_x [cx 16.5]
rect metal2 [cx $reset_dx] [expr {$core_low_y - 0.25}] $core_low_x [expr {$core_low_y + 0.25}]
stack $core_low_x $core_low_y 2 3

# M7, the second stage, 10/12 in one piece above the bar, gate below
set stage_y [expr {$bar_y + 0.8 + 1.1 + 5.39}]
kit_device M7 sky130_fd_pr__nfet_g5v0d10v5 $core_x $stage_y w 10 l 12 nf 1 guard 0 topc 0
set stage_gate [expr {$stage_y - 5.39}]
stack $load_core_x [expr {$stage_gate - 0.1}] 1 3
rect metal3 [expr {$load_sw_x - 0.15}] $pad_y [expr {$load_sw_x + 0.15}] $load_top
rect metal3 [expr {$load_core_x - 0.15}] $pad_y [expr {$load_core_x + 0.15}] [expr {$stage_gate - 0.1}]
rect metal1 $block_west [expr {$stage_y - 0.115}] [cx -6.145] [expr {$stage_y + 0.115}]
set stage_top [expr {$stage_y + 5.0}]
strip [cx 6.145] $stage_top [expr {$stage_top + 0.3}]
stack [cx 6.145] [expr {$stage_top + 0.3}] 1 3
rect metal3 [cx 6.145] [expr {$stage_top + 0.05}] $ibias_x [expr {$stage_top + 0.55}]

# substrate ring of the block, with the bar under M7
set block_south [expr {$first_pad - 1.6}]
set block_north [expr {$stage_top + 1.1}]
tap_bar p $block_west $block_south [expr {$block_west + 0.8}] [expr {$block_north + 0.8}]
tap_bar p [expr {$block_east - 0.8}] $block_south $block_east [expr {$block_north + 0.8}]
foreach y [list $block_south $bar_y $block_north] {
    tap_bar p $block_west $y $block_east [expr {$y + 0.8}]
}
stack [expr {$block_west + 0.4}] [expr {$block_south + 0.4}] 1 3
rect metal3 [expr {$block_west + 0.15}] 22.0 [expr {$block_west + 0.65}] [expr {$block_south + 0.4}]

# ---------------------------------------------------------------------------
# Output gates on VCORE: bias_bad = not bias_ok, and pg = nor(ibias, bias_bad).
# Three columns, PMOS over NMOS, with their gates joined between the rows:
# M8 over M9 (bias_ok), M10 over M13 (bias_bad), M11 over M12 (ibias).

set logic_x [list [cx -3.0] $core_x [cx 3.0]]
lassign $logic_x column1 column2 column3
set nlogic_y [expr {$block_north + 0.8 + 1.9}]
set gate_track [expr {$nlogic_y + 1.6}]
set pgate_y [expr {$gate_track + 0.5}]
kit_device M9 sky130_fd_pr__nfet_g5v0d10v5 $column1 $nlogic_y w 1 l 0.5 nf 1 guard 0 botc 0
kit_device M13 sky130_fd_pr__nfet_g5v0d10v5 $column2 $nlogic_y w 1 l 0.5 nf 1 guard 0 botc 0
kit_device M12 sky130_fd_pr__nfet_g5v0d10v5 $column3 $nlogic_y w 1 l 0.5 nf 1 guard 0 botc 0
set logic_top [expr {$pgate_y + 0.435 + 2.0 + 0.6}]
rect nwell [expr {$column1 - 1.6}] $gate_track [expr {$column3 + 1.9}] [expr {$logic_top + 2.0}]
kit_device M8 sky130_fd_pr__pfet_g5v0d10v5 $column1 [expr {$pgate_y + 0.935}] w 1 l 0.5 nf 1 guard 0 topc 0
kit_device M10 sky130_fd_pr__pfet_g5v0d10v5 $column2 [expr {$pgate_y + 1.435}] w 2 l 0.5 nf 1 guard 0 topc 0
kit_device M11 sky130_fd_pr__pfet_g5v0d10v5 $column3 [expr {$pgate_y + 1.435}] w 2 l 0.5 nf 1 guard 0 topc 0
set vcore_bar [expr {$logic_top + 0.65}]
tap_bar n [expr {$column1 - 1.1}] $vcore_bar [expr {$column3 + 1.4}] [expr {$vcore_bar + 0.8}]

# gates, each column joined on metal1 and dropped to metal2 at gate_track
foreach x $logic_x {
    strip $x [expr {$nlogic_y + 0.66}] [expr {$pgate_y + 0.23}]
    stack $x $gate_track 1 2
}

# sources: VSS down to the block's top bar, VCORE up to the well bar
foreach x [list [expr {$column1 - 0.395}] [expr {$column2 - 0.395}] [expr {$column3 + 0.395}]] {
    strip $x [expr {$block_north + 0.4}] $nlogic_y
}
strip [expr {$column1 - 0.395}] [expr {$pgate_y + 0.935}] [expr {$vcore_bar + 0.4}]
strip [expr {$column2 - 0.395}] [expr {$pgate_y + 1.435}] [expr {$vcore_bar + 0.4}]

# nor_mid, between M10 and M11
rect metal1 [expr {$column2 + 0.395}] [expr {$pgate_y + 1.32}] [expr {$column3 - 0.395}] [expr {$pgate_y + 1.55}]

# drains to pads under and over the rows
set nlogic_pad [expr {$nlogic_y - 1.2}]
foreach x [list [expr {$column1 + 0.395}] [expr {$column2 + 0.395}] [expr {$column3 - 0.395}]] {
    strip $x $nlogic_pad $nlogic_y
}
rect metal1 [expr {$column2 + 0.28}] [expr {$nlogic_pad - 0.115}] [expr {$column3 - 0.28}] [expr {$nlogic_pad + 0.115}]
foreach x [list [expr {$column1 + 0.395}] [expr {$column3 + 0.395}]] {
    strip $x $logic_top [expr {$pgate_y + 1.435}]
    stack $x $logic_top 1 2
}

# bias_bad: M9 and M8 drains on a metal3 riser east of column 1, into the
# gates of column 2
set bias_bad_x [expr {$column1 + 1.0}]
stack [expr {$column1 + 0.395}] $nlogic_pad 1 2
foreach y [list $nlogic_pad $logic_top] {
    rect metal2 [expr {$column1 + 0.395}] [expr {$y - 0.25}] $bias_bad_x [expr {$y + 0.25}]
    stack $bias_bad_x $y 2 3
}
rect metal3 [expr {$bias_bad_x - 0.15}] $nlogic_pad [expr {$bias_bad_x + 0.15}] $logic_top
stack $bias_bad_x $gate_track 2 3
rect metal2 $bias_bad_x [expr {$gate_track - 0.25}] $column2 [expr {$gate_track + 0.25}]

# pg: the NMOS drains and M11's drain on a riser east of column 3
set pg_x [expr {$column3 + 1.0}]
stack [expr {$column2 + 1.5}] $nlogic_pad 1 2
rect metal2 [expr {$column2 + 1.5}] [expr {$nlogic_pad - 0.25}] $pg_x [expr {$nlogic_pad + 0.25}]
stack $pg_x $nlogic_pad 2 3
rect metal2 [expr {$column3 + 0.395}] [expr {$logic_top - 0.25}] $pg_x [expr {$logic_top + 0.25}]
stack $pg_x $logic_top 2 3

# ibias from its riser into column 3, bias_ok in from the west
rect metal2 $column3 [expr {$gate_track - 0.25}] $ibias_x [expr {$gate_track + 0.25}]
stack $ibias_x $gate_track 2 3
set bias_ok_x [expr {$column1 - 2.0}]
rect metal2 $bias_ok_x [expr {$gate_track - 0.25}] $column1 [expr {$gate_track + 0.25}]
stack $bias_ok_x $gate_track 2 3

# ---------------------------------------------------------------------------
# Pins. Everything but vsw and VSS leaves by the north edge, on metal3 risers
# under the VCORE rail on metal4.

set top [expr {$vcore_bar + 2.8}]
set rail_y [expr {$top - 1.0}]
rect metal3 0.15 31.0 0.65 $rail_y
stack 0.4 $rail_y 3 4
rect metal4 0.15 $rail_y $column2 $top
stack $column2 [expr {$vcore_bar + 0.4}] 1 4
rect metal4 [expr {$column2 - 0.25}] [expr {$vcore_bar + 0.4}] [expr {$column2 + 0.25}] $top

set itail_x 45.0
rect metal2 $itail_x [expr {$itail_y - 0.25}] [cx -6.35] [expr {$itail_y + 0.25}]
stack $itail_x $itail_y 2 3
set on5_riser 43.0
rect metal2 $on5_x 27.5 $on5_riser 28.0
stack $on5_riser 27.75 2 3
set vdd5_x [expr {$well_east - 0.9}]
stack $vdd5_x 50.0 1 3

foreach {x y} [list $itail_x $itail_y $on5_riser 27.75 $bias_ok_x $gate_track \
        $pg_x $nlogic_pad $ibias_x [expr {$keeper_top + 1.75}] $core_low_x $core_low_y $vdd5_x 50.0] {
    rect metal3 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $top
}

set pins [list \
    vsw metal2 [list 0 29.25 1.0 29.75] \
    VCORE metal4 [list 0.15 $rail_y 4.0 $top] \
    itail metal3 [list [expr {$itail_x - 0.25}] [expr {$top - 1.0}] [expr {$itail_x + 0.25}] $top] \
    ibias metal3 [list [expr {$ibias_x - 0.25}] [expr {$top - 1.0}] [expr {$ibias_x + 0.25}] $top] \
    bias_ok metal3 [list [expr {$bias_ok_x - 0.25}] [expr {$top - 1.0}] [expr {$bias_ok_x + 0.25}] $top] \
    VDD5 metal3 [list [expr {$vdd5_x - 0.25}] [expr {$top - 1.0}] [expr {$vdd5_x + 0.25}] $top] \
    VSS metal3 [list 0.3 0 [expr {[cap_x 3] + 11.9}] 1.0] \
    pg metal3 [list [expr {$pg_x - 0.25}] [expr {$top - 1.0}] [expr {$pg_x + 0.25}] $top] \
    core_low metal3 [list [expr {$core_low_x - 0.25}] [expr {$top - 1.0}] [expr {$core_low_x + 0.25}] $top] \
    on5 metal3 [list [expr {$on5_riser - 0.25}] [expr {$top - 1.0}] [expr {$on5_riser + 0.25}] $top]]
set index 1
foreach {name layer area} $pins {
    pin $name $layer {*}$area $index
    incr index
}

write_cell pg_comparator
quit -noprompt
