# bias_mirror: cascoded PMOS bias mirror with its rate switches and the bias_ok detector, drawn for Magic in batch

source layout/draw.tcl

# Every device is turned a quarter turn, so that W runs along x and L along y.
# A row of long devices is then as wide as the sum of its widths. Gate contacts
# sit left and right of the channel, drain and source strips above and below it.
# These are the generator's offsets from the channel edge.
array set reach {pfet 0.485 nfet 0.44}
array set gate_in {pfet 0.205 nfet 0.16}
array set gate_out {pfet 0.435 nfet 0.39}

# Generate a device, turn it and move its centre to (x, y). Box values are in 5 nm units.
proc device {name kind w l x y} {
    global width length kind_of xc yc
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}_g5v0d10v5 $name w $w l $l nf 1 guard 0
    select cell $name
    rotate 90
    lassign [box values] x1 y1 x2 y2
    move e [expr {round($x * 200) - ($x1 + $x2) / 2}]
    move n [expr {round($y * 200) - ($y1 + $y2) / 2}]
    select clear
    set width($name) $w
    set length($name) $l
    set kind_of($name) $kind
    set xc($name) $x
    set yc($name) $y
}

# A row of devices of one length, 0.3 um apart at the poly, from x_left on
proc row {kind l y x_left names widths} {
    global reach
    set x $x_left
    foreach name $names w $widths {
        set x [expr {$x + $reach($kind) + $w / 2.0}]
        device $name $kind $w $l $x $y
        set x [expr {$x + $w / 2.0 + $reach($kind) + 0.3}]
    }
    return [expr {$x - 0.3}]
}

# edges of a device's features
proc left {name} {global xc width; expr {$xc($name) - $width($name) / 2.0}}
proc right {name} {global xc width; expr {$xc($name) + $width($name) / 2.0}}
proc top {name} {global yc length; expr {$yc($name) + $length($name) / 2.0}}
proc bottom {name} {global yc length; expr {$yc($name) - $length($name) / 2.0}}
proc strip_y {name side} {
    if {$side eq "top"} {expr {[top $name] + 0.145}} else {expr {[bottom $name] - 0.145}}
}
# a via pad on a strip, held 0.14 um clear of the ends of narrow NMOS gate strips
proc pad_y {name side} {
    if {$side eq "top"} {expr {[top $name] + 0.37}} else {expr {[bottom $name] - 0.37}}
}
proc gate_x {name side} {
    global kind_of gate_in
    set k $kind_of($name)
    if {$side eq "left"} {
        expr {[left $name] - $gate_in($k) - 0.115}
    } else {
        expr {[right $name] + $gate_in($k) + 0.115}
    }
}

# gate strips of two neighbours joined on metal1
proc bridge {a b} {
    global kind_of gate_in yc length
    set k $kind_of($a)
    if {[left $b] < [right $a]} {error "bridge $a $b: $b is not east of $a"}
    set half [expr {$length($a) / 2.0 - 0.02}]
    rect metal1 [expr {[right $a] + $gate_in($k)}] [expr {$yc($a) - $half}] \
        [expr {[left $b] - $gate_in($k)}] [expr {$yc($a) + $half}]
}

# drain or source strips of two neighbours joined, clear of the gate strips
proc join_strips {a b side} {
    if {$side eq "top"} {
        rect metal1 [left $a] [expr {[top $a] + 0.13}] [right $b] [expr {[top $a] + 0.42}]
    } else {
        rect metal1 [left $a] [expr {[bottom $a] - 0.42}] [right $b] [expr {[bottom $a] - 0.13}]
    }
}

# gate tied to one strip of the same device, on the side named
proc gate_to_strip {name gate_side strip_side} {
    global kind_of gate_in gate_out xc
    set k $kind_of($name)
    if {$gate_side eq "left"} {
        set x1 [expr {[left $name] - $gate_out($k)}]
        set x2 $xc($name)
    } else {
        set x1 $xc($name)
        set x2 [expr {[right $name] + $gate_out($k)}]
    }
    if {$strip_side eq "top"} {
        rect metal1 $x1 [expr {[top $name] - 0.1}] $x2 [expr {[top $name] + 0.26}]
    } else {
        rect metal1 $x1 [expr {[bottom $name] - 0.26}] $x2 [expr {[bottom $name] + 0.1}]
    }
}

# metal1 over the whole device, with all terminals on one net
proc tie_off {name} {
    global kind_of gate_out
    set k $kind_of($name)
    rect metal1 [expr {[left $name] - $gate_out($k)}] [expr {[bottom $name] - 0.26}] \
        [expr {[right $name] + $gate_out($k)}] [expr {[top $name] + 0.26}]
}

# wires: metal1 drops and metal3 runs are vertical, metal2 lines horizontal
proc drop {x y1 y2} {rect metal1 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]}
proc line {x1 x2 y} {rect metal2 [expr {min($x1, $x2)}] [expr {$y - 0.15}] [expr {max($x1, $x2)}] [expr {$y + 0.15}]}
proc run3 {points} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        rect metal3 [expr {min($x1, $x2) - 0.15}] [expr {min($y1, $y2) - 0.15}] \
            [expr {max($x1, $x2) + 0.15}] [expr {max($y1, $y2) + 0.15}]
    }
}

# tap bar with one column of licon and mcon along its middle, or on li alone
proc tap {diff x1 y1 x2 y2 {metal 1}} {
    rect $diff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set side [expr {($y2 - $y1 - 0.41) / 2.0}]
        set ends 0.12
    } else {
        set side 0.12
        set ends [expr {($x2 - $x1 - 0.41) / 2.0}]
    }
    rect ${diff}cont [expr {$x1 + $ends}] [expr {$y1 + $side}] [expr {$x2 - $ends}] [expr {$y2 - $side}]
    if {$metal} {
        rect metal1 $x1 $y1 $x2 $y2
        rect viali [expr {$x1 + $ends}] [expr {$y1 + $side}] [expr {$x2 - $ends}] [expr {$y2 - $side}]
    }
}

load bias_mirror -force
units internal
snap internal

# Floorplan, in um from the lower-left corner. The detector and the gating
# sit in the lower band, the rate switches and the port lines in the channel
# above it, and the two mirror rows on top.
set rail_top 1.2        ;# VSS rail along the bottom edge
set low_y 12.5          ;# L = 20 rows of the lower band
set ptap_north 23.4     ;# substrate tap over the lower band's NMOS
set well_floor 24.6     ;# main n-well bottom, away from the lower band's NMOS and islands
set channel_tap 25.0
set track_y0 26.6
set track_pitch 0.8
set switch_low 37.3
set switch_high 39.2
set cascode_y 43.0
set mirror_y [expr {$cascode_y + 2.29 + 1.6 + 8.29}]   ;# room for a tap between the rows
set row_left 2.6

# Mirror row, all at L = 16. Each leg is a single nf = 1 device of its own
# width, so the legs are interleaved device by device around the reference
# diode M1 in the middle. The default-rate legs A (M3), C (M7) and B (M5) sit
# next to it, which puts their centroid 1 um from the diode's. Leg D has one
# unit west and two east of them. The small legs and the detector's head go
# outwards, and a dummy tied to VDD5 closes each end.
set mirror_names {dummy_west M17 M51 M49 M56 M9 M3 M1 M7 M5 M58 M60 M11 M13 dummy_east}
set mirror_widths {2 4 0.8 1 8 8 12.8 8 8 3.2 8 8 8 2 2}
set row_right [row pfet 16 $mirror_y $row_left $mirror_names $mirror_widths]

# Cascode row, L = 4, each unit under its mirror unit so that the pair shares a
# column. M17 and M13 have no cascode, so dummies sit under them.
array set cascode_of {M17 cascode_west M51 M52 M49 M50 M9 M10 M56 M57 M3 M4 M1 M2 M7 M8 M5 M6
    M58 M59 M11 M12 M60 M61 M13 cascode_east}
set active_mirrors [lrange $mirror_names 1 end-1]
set cascodes [lmap upper $active_mirrors {set cascode_of($upper)}]
set active_cascodes [lrange $cascodes 1 end-1]
foreach upper $active_mirrors {
    device $cascode_of($upper) pfet $width($upper) 4 $xc($upper) $cascode_y
}

# gate combs: ref_gate along the mirror row, cascode_gate along the cascode row
foreach a [lrange $active_mirrors 0 end-1] b [lrange $active_mirrors 1 end] {bridge $a $b}
foreach a [lrange $active_cascodes 0 end-1] b [lrange $active_cascodes 1 end] {bridge $a $b}

# mirror drains straight down to their cascodes
foreach upper [lrange $active_mirrors 1 end-1] {
    set lower $cascode_of($upper)
    rect metal1 [left $upper] [expr {[top $lower] + 0.03}] [right $upper] [expr {[bottom $upper] - 0.03}]
}

# The three units of leg D share one drain node in the schematic, so their
# straps are joined on metal3, over the ref_gate riser on metal2.
set gap_y [expr {$cascode_y + 2.29 + 0.8}]
foreach name {M56 M58 M60} {stack $xc($name) $gap_y 1 3}
run3 [list $xc(M56) $gap_y $xc(M60) $gap_y]

# side taps and the VDD5 rail over the mirror sources
set tap_east [expr {$row_right + 0.3}]
set cell_right [expr {$tap_east + 0.8 + 0.4}]
set top_tap [expr {$mirror_y + 8.29 + 0.53}]
set cell_top [expr {$top_tap + 0.8 + 0.4}]
rect metal1 0.6 [expr {$mirror_y + 8.15}] [expr {$tap_east + 0.8}] [expr {$top_tap + 0.8}]
tap mvnsubdiff 0.6 $top_tap [expr {$tap_east + 0.8}] [expr {$top_tap + 0.8}]
tap mvnsubdiff 0.6 $channel_tap 1.4 [expr {$top_tap + 0.8}]
tap mvnsubdiff $tap_east $channel_tap [expr {$tap_east + 0.8}] [expr {$top_tap + 0.8}]
tap mvnsubdiff 0.6 $channel_tap [expr {$tap_east + 0.8}] [expr {$channel_tap + 0.8}]

# LU.3 wants every p-diffusion within 15 um of an n-tap, which the mirror
# drains miss by 2 um. This bar between the rows is on li alone, so that the
# drain to cascode straps cross it on metal1.
set middle_tap [expr {$cascode_y + 2.29 + 0.4}]
tap mvnsubdiff 0.6 $middle_tap [expr {$tap_east + 0.8}] [expr {$middle_tap + 0.8}] 0

# dummies tied to VDD5 in gate, source and drain, so that LVS drops them
foreach name {dummy_west dummy_east} {
    tie_off $name
    rect metal1 [expr {[left $name] - 0.435}] [top $name] [expr {[right $name] + 0.435}] [expr {$mirror_y + 8.5}]
}
tie_off cascode_west
rect metal1 0.6 [expr {$cascode_y - 2.26}] [left cascode_west] [expr {$cascode_y + 2.26}]
tie_off cascode_east
rect metal1 [right cascode_east] [expr {$cascode_y - 2.26}] [expr {$tap_east + 0.8}] [expr {$cascode_y + 2.26}]

# Channel lines, bottom up. Every port but the supplies leaves on one of
# these at the west edge.
set tracks {itrip isense itail ibias IREF onb5 on5 slew0b_5 slew0_5 slew1_5 iramp iramp_d}
set index 0
foreach net $tracks {
    set track($net) [expr {$track_y0 + $index * $track_pitch}]
    incr index
}

# gate pad beside a gate strip, on the outer side; returns its centre x
proc gate_pad {name side} {
    global kind_of gate_in yc
    set k $kind_of($name)
    if {$side eq "left"} {
        set x [expr {[left $name] - $gate_in($k) - 0.25}]
    } else {
        set x [expr {[right $name] + $gate_in($k) + 0.25}]
    }
    rect metal1 [expr {$x - 0.25}] [expr {$yc($name) - 0.25}] [expr {$x + 0.25}] [expr {$yc($name) + 0.25}]
    return $x
}

# metal1 drop onto a channel line, which is drawn later to reach every drop
proc to_track {x y net} {
    global track track_west track_east
    drop $x $y $track($net)
    stack $x $track($net) 1 2
    if {![info exists track_east($net)] || $x > $track_east($net)} {set track_east($net) $x}
    if {![info exists track_west($net)] || $x < $track_west($net)} {set track_west($net) $x}
}

# cascode outputs to their lines
foreach {name net} {M52 itrip M50 isense M10 itail M57 iramp_d M4 iramp M12 ibias M61 iramp_d} {
    to_track $xc($name) [strip_y $name bottom] $net
}
# the middle unit of leg D reaches its line east of the switches below it
to_track [expr {$xc(M59) + 3.0}] [strip_y M59 bottom] iramp_d

# Gating of the reference, under the diode's cascode: M54 lets IREF into the
# diode and M53 pulls ref_gate to VDD5 while off.
device M54 pfet 2 1 [expr {$xc(M2) - 1.8}] $switch_high
device M53 pfet 2 1 [expr {$xc(M2) + 1.8}] $switch_high
foreach name {M54 M53} {
    rect metal1 [left $name] [expr {[top $name] + 0.03}] [right $name] [expr {[bottom M2] - 0.03}]
}
to_track $xc(M54) [strip_y M54 bottom] IREF
to_track [gate_pad M54 left] $switch_high onb5
to_track [gate_pad M53 right] $switch_high on5
drop $xc(M53) [strip_y M53 bottom] [expr {$channel_tap + 0.4}]

# ref_gate from the diode's cascode drain up to the mirror gates, east of the
# M53 strap
set ref_x [expr {$xc(M2) + 3.5}]
set comb_x [expr {([right M1] + [left M7]) / 2.0}]
stack $ref_x [strip_y M2 bottom] 1 2
rect metal2 [expr {$ref_x - 0.15}] [strip_y M2 bottom] [expr {$ref_x + 0.15}] $mirror_y
line $ref_x $comb_x $mirror_y
stack $comb_x $mirror_y 1 2

# Rate switches. Leg C joins iramp through M64 and leg B through M62 or M63,
# each under its own cascode. Leg D goes through M65 and M66 in series, under
# its middle unit.
# M62 and M63 stand 3.2 um apart, which leaves 0.23 um between their gate
# contacts' poly (poly.2 wants 0.21 um).
device M64 pfet 2 0.5 $xc(M8) $switch_high
device M62 pfet 2 0.5 [expr {$xc(M6) - 1.6}] $switch_high
device M63 pfet 2 0.5 [expr {$xc(M6) + 1.6}] $switch_high
device M65 pfet 2 0.5 $xc(M59) $switch_high
device M66 pfet 2 0.5 $xc(M59) $switch_low

rect metal1 [left M64] [expr {[top M64] + 0.03}] [right M64] [expr {[bottom M8] - 0.03}]
to_track $xc(M64) [strip_y M64 bottom] iramp
to_track [gate_pad M64 left] $switch_high slew1_5

# M62 and M63 meet leg B's drain inside its 3.2 um strip, clear of its gate
rect metal1 [expr {$xc(M6) - 1.6}] [expr {[top M62] + 0.03}] [expr {$xc(M6) - 0.6}] [expr {[bottom M6] - 0.03}]
rect metal1 [expr {$xc(M6) + 0.6}] [expr {[top M63] + 0.03}] [expr {$xc(M6) + 1.6}] [expr {[bottom M6] - 0.03}]
join_strips M62 M63 bottom
to_track $xc(M6) [expr {[bottom M62] - 0.3}] iramp
to_track [gate_pad M62 left] $switch_high slew1_5
to_track [gate_pad M63 right] $switch_high slew0_5

rect metal1 [left M65] [expr {[top M65] + 0.03}] [right M65] [expr {[bottom M59] - 0.03}]
rect metal1 [left M65] [expr {[top M66] + 0.03}] [right M65] [expr {[bottom M65] - 0.03}]
to_track $xc(M66) [strip_y M66 bottom] iramp
to_track [gate_pad M66 right] $switch_low slew0b_5
# M65's gate leaves west of M66's gate strip
set pad [gate_pad M65 left]
rect metal1 [expr {$xc(M65) - 2.4}] [expr {$switch_high - 0.25}] $pad [expr {$switch_high + 0.25}]
to_track [expr {$xc(M65) - 2.25}] $switch_high slew1_5

# the lines themselves, all but iramp_d out to the west edge
foreach net $tracks {
    set west [expr {$net eq "iramp_d" ? $track_west($net) : 0}]
    line $west $track_east($net) $track($net)
}

# Lower band: the detector, the cascode bias and the bias_ok output.
# PMOS at L = 20 in a row of their own on VDD5, M32 and M33 on wells of their
# own at the west edge, NMOS at L = 20 to the east.
set pmos_names {M16 M28 M34 M35 M36 M37 M38 M39 M40 M41 M42 M43 M44 M45}
set pmos_end [row pfet 20 $low_y 9.0 $pmos_names [lrepeat 14 0.42]]
# M30 and M31 stand side by side across the well edge, so that one metal2
# line joins their drains and runs on west as bias_ok
set bias_ok_y 18.84
set y30 [expr {$bias_ok_y + 0.76}]
device M30 pfet 1 1 [expr {$pmos_end + 0.3 + 0.485 + 0.5}] $y30
set well_east [expr {[right M30] + 0.8}]
device M31 nfet 1 1 [expr {$well_east + 1.5}] $y30
device M29 nfet 1 1 $xc(M31) 3.6
set nmos_names {M27 M26 M25 M24 M23 M22 M21 M20 M19 M18 M47 M48 M46 M15 M14}
set nmos_widths [concat [lrepeat 13 0.42] 1 1]
set nmos_end [row nfet 20 $low_y [expr {[right M29] + 0.44 + 0.3}] $nmos_names $nmos_widths]

# M32 and M33 keep their bodies on their sources, so each has a well of its
# own. The wells end at x = 4.8, 2.2 um from the main well (nwell.8 wants 2 um
# between 5 V wells).
device M32 pfet 2 2 3.0 18.5
device M33 pfet 2 2 3.0 10.5

# PMOS chain M34 to M45, gates on VSS, drain and source joined in turn below
# and above. M16, M28 and M34 share one VDD5 strap up to the channel tap.
set chain [lrange $pmos_names 2 end]
set index 0
foreach a [lrange $chain 0 end-1] b [lrange $chain 1 end] {
    bridge $a $b
    if {[incr index] % 2 == 1} {
        join_strips $a $b bottom
    } else {
        join_strips $a $b top
        # every other gate bridge down to the VSS rail
        rect metal1 [expr {[right $a] + 0.205}] [expr {$rail_top - 0.2}] [expr {[left $b] - 0.205}] [expr {[bottom $a] + 0.1}]
    }
}
join_strips M16 M34 top
rect metal1 [expr {$xc(M28) - 0.25}] [expr {[top M28] + 0.13}] [expr {$xc(M28) + 0.25}] [expr {$channel_tap + 0.4}]
gate_to_strip M16 left bottom

# NMOS chain M27 to M18, gates on VCORE, from VSS up to ok_raw
set chain [lrange $nmos_names 0 9]
set index 0
foreach a [lrange $chain 0 end-1] b [lrange $chain 1 end] {
    bridge $a $b
    join_strips $a $b [expr {[incr index] % 2 == 1 ? "top" : "bottom"}]
}
rect metal1 [left M27] [expr {$rail_top - 0.2}] [right M27] [expr {[bottom M27] - 0.03}]

# M47 and M48 under ok_gate with the diode M46, and M14 and M15 under helper.
# Their sources share one VSS strap.
join_strips M18 M47 bottom
join_strips M47 M48 top
bridge M47 M48
bridge M48 M46
gate_to_strip M46 left top
bridge M15 M14
gate_to_strip M14 right top
rect metal1 [left M48] [expr {$rail_top - 0.2}] [right M14] [expr {[bottom M48] - 0.13}]

# the small inverter M28 to M31 that makes bias_ok
rect metal1 [expr {$xc(M30) - 0.25}] [expr {[top M30] + 0.03}] [expr {$xc(M30) + 0.25}] [expr {$channel_tap + 0.4}]
rect metal1 [expr {$xc(M31) - 0.25}] [expr {[top M31] + 0.03}] [expr {$xc(M31) + 0.25}] [expr {$ptap_north + 0.2}]
rect metal1 [left M29] [expr {$rail_top - 0.2}] [right M29] [expr {[bottom M29] - 0.03}]

# each source tied to its own well tap
foreach name {M32 M33} {
    set tap_y [expr {[top $name] + 0.29 + 0.31}]
    tap mvnsubdiff 2.0 $tap_y 4.0 [expr {$tap_y + 0.8}]
    rect metal1 [left $name] [expr {[top $name] + 0.03}] [right $name] $tap_y
    gate_to_strip $name left bottom
    gate_to_strip $name right bottom
    rect nwell 1.2 [expr {[bottom $name] - 0.79}] 4.8 [expr {$tap_y + 1.2}]
    set island_tap($name) [expr {$tap_y + 0.4}]
}
drop 3.0 [strip_y M32 bottom] $island_tap(M33)

# lower band lines
set ok_raw_y 5.0
set vcore_y 7.0
set ok_bar_y [strip_y M28 bottom]
set ok_gate_y [pad_y M45 top]

drop 3.0 [strip_y M33 bottom] $ok_raw_y
stack 3.0 $ok_raw_y 1 2
stack [gate_x M28 left] $ok_raw_y 1 2
set pad [gate_pad M29 left]
stack $pad $yc(M29) 1 2
rect metal2 [expr {$pad - 0.15}] $yc(M29) [expr {$pad + 0.15}] $ok_raw_y
set ok_raw_x [expr {([right M18] + [left M47]) / 2.0}]
stack $ok_raw_x [pad_y M18 bottom] 1 2
rect metal2 [expr {$ok_raw_x - 0.15}] [pad_y M18 bottom] [expr {$ok_raw_x + 0.15}] $ok_raw_y
line 3.0 $ok_raw_x $ok_raw_y

stack $xc(M28) $ok_bar_y 1 2
stack $xc(M29) [strip_y M29 top] 1 2
rect metal2 [expr {$xc(M29) - 0.15}] $ok_bar_y [expr {$xc(M29) + 0.15}] [strip_y M29 top]
set pad [gate_pad M30 right]
stack $pad $y30 1 2
set ok_bar_x [gate_pad M31 left]
stack $ok_bar_x $y30 1 3
line $pad $ok_bar_x $y30
run3 [list $ok_bar_x $y30 $ok_bar_x $ok_bar_y]
stack $ok_bar_x $ok_bar_y 2 3
line $xc(M28) $xc(M29) $ok_bar_y

stack $xc(M30) [expr {[bottom M30] - 0.26}] 1 2
stack $xc(M31) [expr {[bottom M31] - 0.26}] 1 2
line 0 $xc(M31) $bias_ok_y

set vcore_x [expr {([right M27] + [left M26]) / 2.0}]
stack $vcore_x $vcore_y 1 2
line 0 $vcore_x $vcore_y

stack $xc(M45) $ok_gate_y 1 2
stack $xc(M46) $ok_gate_y 1 2
line $xc(M45) $xc(M46) $ok_gate_y

# Long nets on metal3: ok_head1 from M17, helper from M13, and cascode_gate
# from the cascode comb down to M16 and M15
stack $xc(M17) [strip_y M17 bottom] 1 3
stack 3.0 $island_tap(M32) 1 3
run3 [list $xc(M17) [strip_y M17 bottom] $xc(M17) $island_tap(M32) 3.0 $island_tap(M32)]

set jog_y 24.0          ;# over the substrate tap, below the channel
stack $xc(M13) [strip_y M13 bottom] 1 3
stack $xc(M14) [strip_y M14 top] 1 3
run3 [list $xc(M13) [strip_y M13 bottom] $xc(M13) $jog_y $xc(M14) $jog_y $xc(M14) [strip_y M14 top]]

set comb_west [expr {([right M52] + [left M50]) / 2.0}]
stack $comb_west $cascode_y 1 3
stack $xc(M16) [strip_y M16 bottom] 1 3
run3 [list $comb_west $cascode_y $comb_west [strip_y M16 bottom] $xc(M16) [strip_y M16 bottom]]
set best {}
foreach a [lrange $active_cascodes 0 end-1] b [lrange $active_cascodes 1 end] {
    set x [expr {([right $a] + [left $b]) / 2.0}]
    if {$best eq "" || abs($x - $xc(M15)) < abs($best - $xc(M15))} {set best $x}
}
stack $best $cascode_y 1 3
stack $xc(M15) [strip_y M15 top] 1 3
run3 [list $best $cascode_y $best [expr {$jog_y - 1.0}] $xc(M15) [expr {$jog_y - 1.0}] $xc(M15) [strip_y M15 top]]

# supplies: VSS rail with substrate taps around the NMOS, and the n-wells
set ptap_west [expr {$well_east + 0.5}]
set ptap_east [expr {$nmos_end + 0.6}]
rect metal1 0 0 $cell_right $rail_top
tap mvpsubdiff $ptap_west 0.2 [expr {$ptap_east + 0.8}] 1.0
tap mvpsubdiff $ptap_west $ptap_north [expr {$ptap_east + 0.8}] [expr {$ptap_north + 0.8}]
tap mvpsubdiff $ptap_east 0.2 [expr {$ptap_east + 0.8}] [expr {$ptap_north + 0.8}]
tap mvnsubdiff 7.4 2.2 8.2 [expr {$channel_tap + 0.8}]
# The east end of the PMOS chain is 15 um from the west bar, so a second bar
# on li alone stands under M30.
tap mvnsubdiff [expr {$xc(M30) - 0.4}] 2.2 [expr {$xc(M30) + 0.4}] [expr {$y30 - 2.0}] 0
rect nwell 0.2 $well_floor $cell_right $cell_top
rect nwell 7.0 1.7 $well_east $well_floor

# ports, in the schematic's order, at the west edge but for the supplies
proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}
set index 1
foreach net {IREF VDD5 VCORE VSS iramp itail ibias bias_ok isense itrip on5 onb5 slew0_5 slew0b_5 slew1_5} {
    switch $net {
        VDD5 {pin VDD5 metal1 0.6 $top_tap 2.6 [expr {$top_tap + 0.8}] $index}
        VSS {pin VSS metal1 0 0 2.0 $rail_top $index}
        VCORE {pin VCORE metal2 0 [expr {$vcore_y - 0.15}] 0.5 [expr {$vcore_y + 0.15}] $index}
        bias_ok {pin bias_ok metal2 0 [expr {$bias_ok_y - 0.15}] 0.5 [expr {$bias_ok_y + 0.15}] $index}
        default {pin $net metal2 0 [expr {$track($net) - 0.15}] 0.5 [expr {$track($net) + 0.15}] $index}
    }
    incr index
}

# Magic draws HVI cell by cell, which left a 0.36 um gap beside M29 and failed
# hvi.2a (0.7 um) in KLayout. The whole leaf is 5 V, so one HVI hint covers it.
property MASKHINTS_HVI [format "0 0 %d %d" [expr {round($cell_right * 200)}] [expr {round($cell_top * 200)}]]

write_cell bias_mirror
quit -noprompt
