# switch_array: NMOS header of 80 nfet_g5v0d10v5 units, drawn for Magic in batch

source layout/draw.tcl

# rail straps, also read by the power_stage model
set vd_layer metal4
set vs_layer metal3
set rail_width 20.0   ;# one rail, summed over its parallel straps
set rail_reach 23.5   ;# from the pin edge of a header to the array centre
set rail_straps 4     ;# full straps per rail
set header_height 4.0
if {$vd_layer ne "metal4" || $vs_layer ne "metal3"} {
    error "the strap via stack is drawn for vd on metal4 and vs on metal3"
}

# device
set finger_w 10
set finger_l 0.5
set fingers 80        ;# 20 units of 4 fingers in each row
set pairs 2           ;# two rows sharing a poly contact

# Pitches of the kit generator, which we mirror below. The finger pitch is the
# gate plus one 0.29 um contact column, and rows share a 0.55 um poly contact.
set sd_width 0.29
set finger_pitch [expr {$finger_l + $sd_width}]
set row_pitch [expr {$finger_w + 0.55}]
set array_half_x [expr {($fingers * $finger_pitch + $sd_width) / 2.0}]
set poly_half_y [expr {$row_pitch + 0.165}]   ;# to the edge of the outer contact pad

# A tap bar runs between the pairs, because LU.2 wants every n-diffusion
# within 15 um of a p-tap and the inner rows of one stack of four would miss it.
set tap_width 0.8
set tap_gap 0.25      ;# outer gate bar to tap metal
set pair_pitch [expr {2 * ($row_pitch + 0.115 + $tap_gap) + $tap_width}]   ;# 0.23 um gate bars
set ring_inner_x [expr {$array_half_x + 2.3}]   ;# dummy poly and gate vias
set ring_inner_y [expr {$pairs * $pair_pitch / 2.0 - $tap_width / 2.0}]
set spine_width 1.2

proc inset {layer x1 y1 x2 y2 margin} {
    rect $layer [expr {$x1 + $margin}] [expr {$y1 + $margin}] \
        [expr {$x2 - $margin}] [expr {$y2 - $margin}]
}

proc pair_centre {pair} {
    global pairs pair_pitch
    expr {($pair - ($pairs - 1) / 2.0) * $pair_pitch}
}

proc column_centre {column} {
    global array_half_x sd_width finger_pitch
    expr {-$array_half_x + $sd_width / 2.0 + $column * $finger_pitch}
}

# tap bar with one column of licon and mcon along its middle
proc ring_bar {x1 y1 x2 y2} {
    rect mvpsubdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set side [expr {($y2 - $y1 - 0.41) / 2.0}]
        set ends 0.12
    } else {
        set side 0.12
        set ends [expr {($x2 - $x1 - 0.41) / 2.0}]
    }
    foreach layer {mvpsubdiffcont viali} {
        rect $layer [expr {$x1 + $ends}] [expr {$y1 + $side}] \
            [expr {$x2 - $ends}] [expr {$y2 - $side}]
    }
}

# met1 to met2 landing, met1 widened to give via1 its 0.085 um end enclosure
proc via1_pad {x y} {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

load switch_array -force
units internal
snap internal

# device pairs, the array centred on the origin
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 pair0 \
    w $finger_w l $finger_l nf $fingers m 2 poverlap 1 guard 0
set pair_cell [instance list celldef pair0]
for {set pair 0} {$pair < $pairs} {incr pair} {
    if {$pair > 0} {
        box 0 0 0 0
        getcell $pair_cell
        identify pair$pair
    }
    select cell pair$pair
    set bounds [box values]
    set dx [expr {-([lindex $bounds 0] + [lindex $bounds 2]) / 2}]
    set dy [expr {round([pair_centre $pair] * 200) - ([lindex $bounds 1] + [lindex $bounds 3]) / 2}]
    move to [expr {[lindex $bounds 0] + $dx}] [expr {[lindex $bounds 1] + $dy}]
}
select clear

# dummy poly, two stripes beyond each end of every row, tied in li to the
# tap bar above the pair
for {set pair 0} {$pair < $pairs} {incr pair} {
    set yc [pair_centre $pair]
    set contact_y [expr {$yc + $row_pitch}]
    set tap_y [expr {$yc + $pair_pitch / 2.0 - $tap_width / 2.0}]
    foreach side {-1 1} {
        for {set stripe 0} {$stripe < 2} {incr stripe} {
            # 0.075 um is the poly.4 spacing to the diffusion end
            set x [expr {$side * ($array_half_x + 0.075 + $finger_l / 2.0 + $stripe * $finger_pitch)}]
            rect poly [expr {$x - $finger_l / 2.0}] [expr {$yc - $poly_half_y}] \
                [expr {$x + $finger_l / 2.0}] [expr {$yc + $poly_half_y}]
            rect locali [expr {$x - $finger_l / 2.0}] [expr {$contact_y - 0.085}] \
                [expr {$x + $finger_l / 2.0}] [expr {$tap_y + 0.1}]
            rect polycont [expr {$x - 0.17}] [expr {$contact_y - 0.085}] \
                [expr {$x + 0.17}] [expr {$contact_y + 0.085}]
        }
    }
}

# gate bars on the poly contacts, each taken west over the ring to the spine
set gate_via_x [expr {-$array_half_x - 1.75}]   ;# clear of the dummy poly
set spine_x [expr {-$ring_inner_x - $tap_width - 0.4 - $spine_width}]
for {set pair 0} {$pair < $pairs} {incr pair} {
    foreach offset [list -$row_pitch 0 $row_pitch] {
        set y [expr {[pair_centre $pair] + $offset}]
        rect metal1 $gate_via_x [expr {$y - 0.115}] [expr {$array_half_x - 0.1}] [expr {$y + 0.115}]
        via1_pad $gate_via_x $y
        rect metal2 $spine_x [expr {$y - 0.2}] $gate_via_x [expr {$y + 0.2}]
    }
}
set spine_y [expr {$ring_inner_y + $tap_width}]
rect metal2 $spine_x -$spine_y [expr {$spine_x + $spine_width}] $spine_y

# substrate ring, with a bar between the pairs
set ring_outer_x [expr {$ring_inner_x + $tap_width}]
set ring_outer_y [expr {$ring_inner_y + $tap_width}]
ring_bar -$ring_outer_x -$ring_outer_y -$ring_inner_x $ring_outer_y
ring_bar $ring_inner_x -$ring_outer_y $ring_outer_x $ring_outer_y
ring_bar -$ring_outer_x -$ring_outer_y $ring_outer_x -$ring_inner_y
ring_bar -$ring_outer_x $ring_inner_y $ring_outer_x $ring_outer_y
for {set pair 1} {$pair < $pairs} {incr pair} {
    set y [expr {([pair_centre $pair] + [pair_centre [expr {$pair - 1}]]) / 2.0}]
    ring_bar -$ring_inner_x [expr {$y - $tap_width / 2.0}] $ring_inner_x [expr {$y + $tap_width / 2.0}]
}

# source and drain columns to met2 buses, drain below source in every row.
# The 0.23 um generator stripes are widened to 0.32 um under via1 for its
# end enclosure.
set bus_gap 0.2
for {set pair 0} {$pair < $pairs} {incr pair} {
    foreach side {-1 1} {
        set yc [expr {[pair_centre $pair] + $side * $row_pitch / 2.0}]
        set drain_bus [list -$array_half_x [expr {$yc - $finger_w / 2.0 + 0.15}] \
            $array_half_x [expr {$yc - $bus_gap}]]
        set source_bus [list -$array_half_x [expr {$yc + $bus_gap}] \
            $array_half_x [expr {$yc + $finger_w / 2.0 - 0.15}]]
        lappend drain_buses $drain_bus
        lappend source_buses $source_bus
        rect metal2 {*}$drain_bus
        rect metal2 {*}$source_bus
        for {set column 0} {$column <= $fingers} {incr column} {
            set x [column_centre $column]
            if {$column % 2 == 0} {set bus $drain_bus} else {set bus $source_bus}
            set y1 [expr {[lindex $bus 1] + 0.1}]
            set y2 [expr {[lindex $bus 3] - 0.1}]
            rect metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
            rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        }
    }
}

# Interleaved straps, vs at both array edges and vd between them. vd comes in
# from the north header and vs leaves by the south one, so the strap length from
# the vd pin to any row and on to the vs pin is the same 2 * rail_reach.
# Cuts as Magic writes them (vd / vs): licon 4756 / 4640, mcon 4428 / 4320,
# via1 2296 / 2240, via2 2112 / 2112, via3 2112 on vd. At 10 mA that is under
# 5 uA a cut.
if {$rail_reach < $ring_outer_y} {
    error "rail_reach $rail_reach puts the headers inside the tap ring"
}
set strap_width [expr {$rail_width / $rail_straps}]
set strap_pitch [expr {$array_half_x / $rail_straps}]
set bus_low [lindex [lindex $drain_buses 0] 1]
set bus_high [lindex [lindex $source_buses end] 3]
for {set strap 0} {$strap <= 2 * $rail_straps} {incr strap} {
    set x [expr {-$array_half_x + $strap * $strap_pitch}]
    set x1 [expr {max($x - $strap_width / 2.0, -$array_half_x)}]
    set x2 [expr {min($x + $strap_width / 2.0, $array_half_x)}]
    if {$strap % 2 == 0} {
        rect $vs_layer $x1 -$rail_reach $x2 $bus_high
        foreach bus $source_buses {
            inset via2 $x1 [lindex $bus 1] $x2 [lindex $bus 3] 0.1
        }
    } else {
        rect $vd_layer $x1 $bus_low $x2 $rail_reach
        foreach bus $drain_buses {
            rect metal3 $x1 [lindex $bus 1] $x2 [lindex $bus 3]
            inset via2 $x1 [lindex $bus 1] $x2 [lindex $bus 3] 0.1
            inset via3 $x1 [lindex $bus 1] $x2 [lindex $bus 3] 0.1
        }
    }
}

# rail headers, the pins of vd and vs
set header_y [expr {$rail_reach + $header_height}]
rect $vd_layer -$ring_outer_x $rail_reach $ring_outer_x $header_y
rect $vs_layer -$ring_outer_x -$header_y $ring_outer_x -$rail_reach

# Kelvin taps for the trip comparator, vd on the drain strap nearest the
# centre and vs on the centre source strap, each through a short rmetal5
# segment so that the tap is a net of its own. The wires leave on met5 by the
# spine side, which faces oc_sense once the macro mirrors the array.
set kelvin_width 2.0
set kelvin_length 2.0
set kelvin_y 3.0      ;# either side of the centre, 4 um of met5 between the wires
set drain_tap_x [expr {-$strap_pitch}]

# Magic paints metal5 over rmetal5 as plain metal, so the wire stops at the
# resistor's far end.
proc kelvin_tap {x y low} {
    global kelvin_width kelvin_length spine_x
    set half [expr {$kelvin_width / 2.0}]
    set y1 [expr {$y - $half}]
    set y2 [expr {$y + $half}]
    for {set level $low} {$level <= 5} {incr level} {
        rect metal$level [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }
    for {set level $low} {$level < 5} {incr level} {
        inset via$level [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 0.4
    }
    set resistor_x [expr {$x - $half - $kelvin_length}]
    rect rmetal5 $resistor_x $y1 [expr {$x - $half}] $y2
    rect metal5 $spine_x $y1 $resistor_x $y2
    return [list $spine_x $y1 [expr {$spine_x + $kelvin_width}] $y2]
}

set drain_tap [kelvin_tap $drain_tap_x $kelvin_y [string index $vd_layer end]]
set source_tap [kelvin_tap 0 -$kelvin_y [string index $vs_layer end]]

# ports, in the schematic's order
set pins [list \
    gate metal2 [list $spine_x -$spine_y [expr {$spine_x + $spine_width}] $spine_y] \
    vd $vd_layer [list -$ring_outer_x $rail_reach $ring_outer_x $header_y] \
    vs $vs_layer [list -$ring_outer_x -$header_y $ring_outer_x -$rail_reach] \
    VSS metal1 [list $ring_inner_x -$ring_outer_y $ring_outer_x $ring_outer_y] \
    vd_tap metal5 $drain_tap \
    vs_tap metal5 $source_tap]
set index 1
foreach {name layer area} $pins {
    box values {*}[lmap value $area {format %.3fum $value}]
    label $name c $layer
    port make $index
    incr index
}

write_cell switch_array
quit -noprompt
