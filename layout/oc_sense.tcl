# oc_sense: overcurrent trip beside the header array, drawn for Magic in batch

source layout/draw.tcl

# a MIM cell, placed by the centre of its outline
proc capacitor {name x y size} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size nx 1 ny 1
    place $name $x $y
}

# vertical wire of the given width
proc riser {layer x y1 y2 {width 0.23}} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] \
        [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    label $name c $layer
    port make $index
}

units internal
snap internal
load oc_sense -force

set cell_east 88.0
set cell_north 32.4

# ---------------------------------------------------------------------------
# Rows. The NMOS row sits on the VSS bar at the south edge with its gates
# contacted on top, the VDD5 PMOS row hangs from its n-tap bar with its gates
# contacted below, and the channel between them carries every signal on
# metal2 tracks. A drain strip jogs 0.2 um outwards before it turns towards
# the channel, because the gate contact leaves only 0.05 um beside it.

set vss_bar_top 0.8
set nrow_bottom 1.6
set prow_bottom 12.0
set vdd5_bar_bottom 16.8
set vdd5_bar_top 17.6

# Diffusions are 1 um apart, and x is the centre of each. The series stacks
# (M38 to M21, M24 with M25, M26 with M27) are cells that overlap on their
# shared strip, l + 0.29 um apart.
# name x w l west east gate
set nrow {
    M1  5.54  0.42 6.5  vd    sense        gate
    M3  12.87 0.5  5    sense VSS          isense
    M2  19.45 0.7  5    VSS   isense       isense
    M4  26.03 0.5  5    VSS   sense        isense
    M5  30.36 1    0.5  sense VSS          onb5
    M39 32.44 0.42 0.5  VSS   cmp_out      onb5
    M10 35.27 0.42 2    VSS   second       cmp_out
    M13 47.85 0.42 20   VSS   second_bias  isense
    M16 59.68 1    0.5  VSS   trip_request second
    M37 61.76 1    0.5  VSS   armed        onb5
    M38 63.84 2    0.5  VSS   set_3        armed
    M23 64.63 2    0.5  set_3 set_2        bias_ok
    M22 65.42 2    0.5  set_2 set_1        on5
    M21 66.21 2    0.5  set_1 untripped    trip_request
    M20 69.04 0.42 2    VSS   untripped    tripped
    M18 72.12 0.42 1    VSS   tripped      untripped
    M29 74.45 2    0.5  VSS   drive_on     tripped
    M28 76.53 2    0.5  drive_on VSS       onb5
    M31 78.61 2    0.5  VSS   onb5_drv     drive_on
    M33 80.69 1    0.5  VSS   oc_inverted  tripped
    M35 82.77 1    0.5  VSS   oc           oc_inverted
    M40 84.85 1    0.5  VSS   oc           untripped
}
set prow {
    M12 15.29 1    10   VDD5  second_bias  second_bias
    M11 26.87 1    10   VDD5  second       second_bias
    M36 38.45 0.7  10   VDD5  armed        second_bias
    M14 56.23 0.42 1    VDD5  second       on5
    M15 58.56 1    0.5  VDD5  trip_request second
    M17 60.64 1    0.5  VDD5  tripped      untripped
    M19 62.97 0.42 1    VDD5  untripped    tripped
    M24 65.30 4    0.5  VDD5  reset_1      onb5
    M25 66.09 4    0.5  reset_1 untripped  bias_ok
    M26 68.17 4    0.5  VDD5  nor_mid      onb5
    M27 68.96 4    0.5  nor_mid drive_on   tripped
    M30 71.04 4    0.5  VDD5  onb5_drv     drive_on
    M32 76.62 1    0.5  VCORE oc_inverted  tripped
    M34 78.70 1    0.5  VCORE oc           oc_inverted
}

# M1 is the sense unit: it sits on the west edge, which faces the array, and
# keeps the generator's orientation, so its gate runs north-south like the
# array's fingers and it shares their temperature.
foreach {name x w l west east gate} $nrow {
    kit_device $name sky130_fd_pr__nfet_g5v0d10v5 $x [expr {$nrow_bottom + $w / 2.0}] \
        w $w l $l nf 1 guard 0 botc 0
}
foreach {name x w l west east gate} $prow {
    kit_device $name sky130_fd_pr__pfet_g5v0d10v5 $x [expr {$prow_bottom + $w / 2.0}] \
        w $w l $l nf 1 guard 0 topc 0
}

# taps and wells of the rows, with M32 and M34 in a VCORE well of their own
tap_bar p 0.5 0 86.0 $vss_bar_top
rect nwell 9.2 11.2 72.4 18.1
tap_bar n 1.2 $vdd5_bar_bottom 71.9 $vdd5_bar_top
rect nwell 75.3 11.2 80.0 18.1
tap_bar n 75.8 $vdd5_bar_bottom 79.5 $vdd5_bar_top

# Channel tracks, 0.8 um apart. Nets that share a track never overlap.
# Where a PMOS gate stub comes down in line with an NMOS stub, the PMOS net
# has the higher track, so the two metal1 stubs never meet.
set track_y0 4.65
set tracks {
    gate 0 second_bias 0 trip_request 0 onb5_drv 0
    isense 1 on5 1
    sense 2 second 2 drive_on 2
    cmp_out 3 armed 3 oc_inverted 3
    onb5 4
    tripped 5
    untripped 6 oc 6
    bias_ok 7
}
proc track_y {net} {
    global tracks track_y0
    expr {$track_y0 + 0.8 * [dict get $tracks $net]}
}

# Drop onto a net's track from metal low, and note the x for the track's span.
proc land {net x low} {
    global reach
    if {$low == 1} {
        stack $x [track_y $net] 1 2
    } else {
        stack $x [track_y $net] 2 $low
    }
    lappend reach($net) $x
}

set rails {VSS VDD5 VCORE}
set internal {set_1 set_2 set_3 reset_1 nor_mid}

# Untripped and oc share track 6, so M40's gate stops on track 5, free east
# of tripped, and untripped reaches it over oc on metal4 from C2's riser.
set bridge_y [expr {$track_y0 + 0.8 * 5}]

# NMOS row: rails down to the VSS bar, drains and gates up on metal1
foreach {name x w l west east gate} $nrow {
    set top [expr {$nrow_bottom + $w}]
    foreach side {-1 1} net [list $west $east] {
        set strip [expr {$x + $side * ($l / 2.0 + 0.145)}]
        set jog [expr {$x + $side * ($l / 2.0 + 0.345)}]
        if {$net in $rails} {
            riser metal1 $strip $vss_bar_top [expr {$nrow_bottom + $w / 2.0}]
        } elseif {$net eq "vd"} {
            rect metal1 0 $nrow_bottom $strip $top
        } elseif {$net ni $internal} {
            rect metal1 [expr {$x + $side * ($l / 2.0 + 0.03)}] $nrow_bottom \
                [expr {$jog + $side * 0.115}] $top
            riser metal1 $jog $nrow_bottom [track_y $net]
            land $net $jog 1
        }
    }
    if {$name eq "M40"} {
        riser metal1 $x [expr {$top + 0.2}] $bridge_y
        set bridge_x $x
        continue
    }
    riser metal1 $x [expr {$top + 0.2}] [track_y $gate]
    land $gate $x 1
}

# PMOS row: rails up to their bars, gates down on metal1, drains down on
# metal3 from a pad below the gate contacts, so they never meet a gate stub
set drain_pad [expr {$prow_bottom - 0.9}]
foreach {name x w l west east gate} $prow {
    set top [expr {$prow_bottom + $w}]
    foreach side {-1 1} net [list $west $east] {
        set strip [expr {$x + $side * ($l / 2.0 + 0.145)}]
        set jog [expr {$x + $side * ($l / 2.0 + 0.345)}]
        if {$net in $rails} {
            riser metal1 $strip [expr {$prow_bottom + $w / 2.0}] $vdd5_bar_bottom
        } elseif {$net ni $internal} {
            rect metal1 [expr {$x + $side * ($l / 2.0 + 0.03)}] $prow_bottom \
                [expr {$jog + $side * 0.115}] $top
            riser metal1 $jog $drain_pad $top
            stack $jog $drain_pad 1 3
            riser metal3 $jog $drain_pad [track_y $net] 0.3
            land $net $jog 3
        }
    }
    riser metal1 $x [expr {$prow_bottom - 0.3}] [track_y $gate]
    land $gate $x 1
}

# ---------------------------------------------------------------------------
# Trip comparator pair, a cross-coupled quad of 3/3 halves in the VDD5 well
# with itrip on the outer strips. M6 takes the south-west and north-east
# places, M7 the other two. The south row has its gates on top and the north
# row below, so both gate pairs meet in one channel.

set pair_x 7.5
set pair_south 21.5
set pair_north 27.4
kit_device M6a sky130_fd_pr__pfet_g5v0d10v5 [expr {$pair_x - 2.4}] $pair_south w 3 l 3 nf 1 guard 0 botc 0
kit_device M7a sky130_fd_pr__pfet_g5v0d10v5 [expr {$pair_x + 2.4}] $pair_south w 3 l 3 nf 1 guard 0 botc 0
kit_device M7b sky130_fd_pr__pfet_g5v0d10v5 [expr {$pair_x - 2.4}] $pair_north w 3 l 3 nf 1 guard 0 topc 0
kit_device M6b sky130_fd_pr__pfet_g5v0d10v5 [expr {$pair_x + 2.4}] $pair_north w 3 l 3 nf 1 guard 0 topc 0
rect nwell 0.5 16.3 14.5 $cell_north
tap_bar n 1.2 $vdd5_bar_bottom 2.0 31.9
tap_bar n 13.0 $vdd5_bar_bottom 13.8 31.9
tap_bar n 1.2 31.1 13.8 31.9

# The drains meet on two metal3 verticals over the inner strips, cmp_diode
# on the west one and cmp_out on the east one. South drains drop straight
# onto them, north drains cross over on metal2 above the quad.
set diode_x [expr {$pair_x - 0.755}]
set out_x [expr {$pair_x + 0.755}]
foreach x [list $diode_x $out_x] {
    riser metal1 $x 19.3 20.5
    stack $x 19.3 1 3
}
riser metal1 $diode_x 28.4 29.6
stack $diode_x 29.6 1 2
rect metal2 $diode_x 29.35 $out_x 29.85
stack $out_x 29.6 2 3
riser metal1 $out_x 28.4 30.4
stack $out_x 30.4 1 2
rect metal2 $diode_x 30.15 $out_x 30.65
stack $diode_x 30.4 2 3
riser metal3 $diode_x 19.3 30.4 0.3
riser metal3 $out_x 19.3 29.6 0.3

# itrip on the outer strips, rails joined on metal2 below the quad
foreach rail {2.6 12.4} strip {3.455 11.545} {
    foreach y [list $pair_south $pair_north] {
        rect metal1 [expr {min($rail, $strip)}] [expr {$y - 0.2}] [expr {max($rail, $strip)}] [expr {$y + 0.2}]
    }
    riser metal1 $rail 18.5 [expr {$pair_north + 0.2}]
    stack $rail 18.5 1 2
}
rect metal2 0 18.25 12.65 18.75

# Gate channel, sense on the lower track and vs on the upper. Each stub
# sits 1.6 um from the next, so the two rows never share an x.
set sense_y 24.1
set vs_y 24.9
foreach {x y1 y2} [list 4.3 23.32 $sense_y 9.1 25.58 $sense_y 10.7 23.32 $vs_y 5.9 25.58 $vs_y] {
    riser metal1 $x $y1 $y2
    stack $x $y2 1 2
}
rect metal2 1.75 [expr {$sense_y - 0.25}] 9.35 [expr {$sense_y + 0.25}]
rect metal2 0 [expr {$vs_y - 0.25}] 10.95 [expr {$vs_y + 0.25}]

# sense down the west edge to the channel
stack 2.0 $sense_y 2 3
riser metal3 2.0 $sense_y [track_y sense] 0.3
land sense 2.0 3

# Comparator loads, a quad like the pair, of the schematic's halves M8a and
# M8b (diode, 0.5/10) and M9a and M9b (0.75/10). Narrow devices carry less
# current per width, so halves of 0.5 and 0.65 would have kept only about
# 10 % of the offset towards no trip, where 0.75 keeps about the 30 % of
# whole devices of 1.0 and 1.3. Rows are centred, the south row with its gates on
# top and the north row below, and all four gates are cmp_diode. The M9
# halves sit 0.05 um further from the gate plate, half of what they are wider
# than 0.65 um, which keeps their strips 0.14 um clear of it.
set load_x 28.3
set load_south 21.6
set load_north 23.6
kit_device M8a sky130_fd_pr__nfet_g5v0d10v5 [expr {$load_x - 5.9}] $load_south w 0.5 l 10 nf 1 guard 0 botc 0
kit_device M9a sky130_fd_pr__nfet_g5v0d10v5 [expr {$load_x + 5.9}] [expr {$load_south - 0.05}] w 0.75 l 10 nf 1 guard 0 botc 0
kit_device M9b sky130_fd_pr__nfet_g5v0d10v5 [expr {$load_x - 5.9}] [expr {$load_north + 0.05}] w 0.75 l 10 nf 1 guard 0 topc 0
kit_device M8b sky130_fd_pr__nfet_g5v0d10v5 [expr {$load_x + 5.9}] $load_north w 0.5 l 10 nf 1 guard 0 topc 0
tap_bar p 15.5 19.1 16.3 26.9
tap_bar p 40.3 19.1 41.1 26.9
tap_bar p 15.5 19.1 41.1 19.9
tap_bar p 15.5 26.1 41.1 26.9

# Same drain verticals as in the pair. All gates meet on one metal1 plate
# between the rows, cut short of the strips of the wider halves.
set load_diode_x [expr {$load_x - 0.755}]
set load_out_x [expr {$load_x + 0.755}]
foreach x [list $load_diode_x $load_out_x] {
    riser metal1 $x 20.6 $load_south
    stack $x 20.6 1 3
}
rect metal1 [expr {$load_x - 10.88}] 22.085 [expr {$load_x + 10.88}] 23.115
stack $load_diode_x 22.6 1 3
riser metal1 $load_diode_x $load_north 24.6
stack $load_diode_x 24.6 1 2
rect metal2 $load_diode_x 24.35 $load_out_x 24.85
stack $load_out_x 24.6 2 3
riser metal1 $load_out_x $load_north 25.4
stack $load_out_x 25.4 1 2
rect metal2 $load_diode_x 25.15 $load_out_x 25.65
stack $load_diode_x 25.4 2 3
riser metal3 $load_diode_x 20.6 25.4 0.3

# sources out to the side bars
foreach {y w} [list $load_south 0.5 $load_north 0.75] {
    rect metal1 16.3 [expr {$y - 0.2}] [expr {$load_x - 11.045}] [expr {$y + 0.2}]
    rect metal1 [expr {$load_x + 11.045}] [expr {$y - 0.2}] 40.3 [expr {$y + 0.2}]
}

# pair and loads joined on metal4, cmp_out on down to the channel
foreach {from to y} [list $diode_x $load_diode_x 21.0 $out_x $load_out_x 22.0] {
    stack $from $y 3 4
    stack $to $y 3 4
    rect metal4 [expr {$from - 0.25}] [expr {$y - 0.25}] [expr {$to + 0.25}] [expr {$y + 0.25}]
}
riser metal3 $load_out_x 24.6 [track_y cmp_out] 0.3
land cmp_out $load_out_x 3

# The ring to the VSS bar. The riser keeps 1.34 um from C5 (capm.11).
stack 40.2 20.5 1 3
riser metal3 40.2 0.4 20.5 0.5
stack 40.2 0.4 1 3

# ---------------------------------------------------------------------------
# MIM capacitors east of the loads. C5, C1 and C3 share one VSS bottom
# plate, the gaps between their plates filled. C2 and C4 have VDD5 on top
# and their own bottom plates, 2 um from the next one for capm.11.

set cap_bottom 18.8
capacitor C5 45.93 [expr {$cap_bottom + 3.2}] 6
capacitor C1 53.53 [expr {$cap_bottom + 2.2}] 4
capacitor C3 61.13 [expr {$cap_bottom + 3.2}] 6
capacitor C2 69.99 [expr {$cap_bottom + 2.2}] 4
capacitor C4 80.85 [expr {$cap_bottom + 5.2}] 10
rect metal3 49.86 $cap_bottom 50.6 [expr {$cap_bottom + 4.4}]
rect metal3 56.46 $cap_bottom 57.2 [expr {$cap_bottom + 4.4}]
rect metal3 40.2 20.25 42.0 20.75

# top plates of C5, C1 and C3 down to the channel on metal4
foreach {net x y} {armed 45.5 22.0 tripped 52.8 21.0 drive_on 60.5 22.0} {
    riser metal4 $x $y [track_y $net] 0.5
    land $net $x 4
}

# bottom plates of C2 and C4 down on metal3
foreach {net x} {untripped 70.6 onb5_drv 80.4} {
    riser metal3 $x 19.5 [track_y $net] 0.3
    land $net $x 3
}

# untripped from C2's riser to M40's gate
riser metal3 70.6 [track_y untripped] $bridge_y 0.3
stack 70.6 $bridge_y 3 4
rect metal4 70.35 [expr {$bridge_y - 0.25}] [expr {$bridge_x + 0.25}] [expr {$bridge_y + 0.25}]
stack $bridge_x $bridge_y 1 4

# VDD5 tops to the n-tap bar below them
foreach x {69.0 76.0} {
    riser metal4 $x 17.2 20.0 0.5
}
rect metal4 68.75 16.95 76.25 17.45
stack 69.0 17.2 1 4
stack 71.4 17.2 1 4

# ---------------------------------------------------------------------------
# Tracks and pins. The array's nets and the bias currents leave by the west
# edge, the logic signals by the east edge.

foreach net {gate isense} {
    lappend reach($net) 0
}
foreach net {on5 onb5 bias_ok onb5_drv oc} {
    lappend reach($net) $cell_east
}
foreach net [dict keys $tracks] {
    set xs [lsort -real $reach($net)]
    set y [track_y $net]
    rect metal2 [expr {max(0, [lindex $xs 0] - 0.25)}] [expr {$y - 0.25}] \
        [expr {min($cell_east, [lindex $xs end] + 0.25)}] [expr {$y + 0.25}]
}

# pins in the schematic's port order
proc edge_pin {net side index} {
    global cell_east
    set y [track_y $net]
    set x1 [expr {$side eq "west" ? 0 : $cell_east - 1.0}]
    pin $net metal2 $x1 [expr {$y - 0.25}] [expr {$x1 + 1.0}] [expr {$y + 0.25}] $index
}
edge_pin on5 east 1
edge_pin onb5 east 2
edge_pin bias_ok east 3
edge_pin isense west 4
pin itrip metal2 0 18.25 1.0 18.75 5
edge_pin gate west 6
pin vd metal1 0 $nrow_bottom 1.0 [expr {$nrow_bottom + 0.42}] 7
pin vs metal2 0 [expr {$vs_y - 0.25}] 1.0 [expr {$vs_y + 0.25}] 8
edge_pin onb5_drv east 9
edge_pin oc east 10
pin VCORE metal1 75.8 $vdd5_bar_bottom 79.5 $vdd5_bar_top 11
pin VDD5 metal1 20.0 $vdd5_bar_bottom 30.0 $vdd5_bar_top 12
pin VSS metal1 10.0 0 20.0 $vss_bar_top 13

# Magic draws HVI cell by cell and leaves notches under 0.7 um (hvi.2a)
# between devices of unequal width. Every device here is a 5 V one, so one
# HVI hint covers the leaf.
property MASKHINTS_HVI [format "0 0 %d %d" [expr {round($cell_east * 200)}] [expr {round($cell_north * 200)}]]

write_cell oc_sense
quit -noprompt
