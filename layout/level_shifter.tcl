# level_shifter: core-to-5 V latches, VCORE detector and dis5 gate, drawn for Magic in batch

source layout/draw.tcl

# Generate a kit device and move its centre to (x, y). Box values are in 5 nm units.
proc device {name type x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [expr {round($x * 200) - ($x1 + $x2) / 2}]
    move n [expr {round($y * 200) - ($y1 + $y2) / 2}]
    select clear
}

proc pfet {name x y w l} { device $name pfet_g5v0d10v5 $x $y w $w l $l nf 1 }
proc nfet {name x y w l} { device $name nfet_g5v0d10v5 $x $y w $w l $l nf 1 }

# Straight wires, centred on the given line
proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Narrow via1 for a 0.23 um source or drain strip, long along the strip
proc strip_via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Tie a source strip to its guard ring. The rings are drawn on li alone, so each
# tie gets its own mcon.
proc tie {strip ring y} {
    set outer [expr {$ring + ($ring > $strip ? 0.145 : -0.145)}]
    hwire metal1 $strip $outer $y 0.26
    rect mcon [expr {$ring - 0.085}] [expr {$y - 0.085}] [expr {$ring + 0.085}] [expr {$y + 0.085}]
}

units internal
snap internal
load level_shifter -force

# Floorplan in um, origin at the lower-left corner
set row_inverter 3.0
set row_pulldown 8.95
set row_latch 14.61
set row_chain 1.72
set chain_pitch 2.44
set chain_columns {11.3 32.93}

# Latch units: centre, then the devices of the a half, the b half and the core inverter.
# The first unit keeps its VCORE well 2.4 um from the detector's VDD5 well, as 5 V
# wells of different nets need 2 um.
set latches {
    on    56.0 M3  M5  M7  M4  M6  M8  M1  M2
    qod   68.5 M67 M68 M70 M66 M69 {}  M64 M65
    slew0 81.0 M53 M54 {}  M52 M55 M56 M50 M51
    slew1 93.5 M60 M61 {}  M59 M62 M63 M57 M58
}

# M7 only balances M8 on the on latch, so its gate stays on VSS. A mode latch has
# a reset on one node only, and its empty slot keeps the unit's shape.
set reset_gates {M7 VSS M8 core_low M70 core_low M56 core_low M63 core_low}

proc unit_centre {unit} {
    global latches
    lindex $latches [expr {[lsearch -exact $latches $unit] + 1}]
}

# Latch devices.
# The two halves mirror about the unit centre, so that neither node starts with
# more capacitance or leakage at power-up. The pfets share their middle ring column.
# Neighbouring nfet rings stay 0.7 um apart: shared, they leave the tip implants
# (hvntm.2) 0.68 um apart, and rings of unequal length misalign their contacts.
foreach {unit cx pfet_a nfet_a reset_a pfet_b nfet_b reset_b inverter_p inverter_n} $latches {
    foreach side {-1 1} pmos [list $pfet_a $pfet_b] nmos [list $nfet_a $nfet_b] reset [list $reset_a $reset_b] {
        pfet $pmos [expr {$cx + $side * 1.815}] $row_latch 0.42 2
        nfet $nmos [expr {$cx + $side * 1.415}] $row_pulldown 4 0.5
        if {$reset ne ""} {
            nfet $reset [expr {$cx + $side * 4.495}] $row_pulldown 0.42 1
        }
    }
    pfet $inverter_p [expr {$cx - 2.8}] $row_inverter 1 0.5
    nfet $inverter_n [expr {$cx + 2.8}] $row_inverter 1 0.5
}

# Output stage and dis5 gate, one column per gate net, above the on and qod units.
# The column pitch is a device plus the 0.7 um ring gap. The pfet wells overlap the
# latch pfets' wells, so all VDD5 wells merge into one.
set output_columns {57.0 59.83 62.66 65.49 68.32}
set output_p_ring 16.53
set output_n_ring 23.6
foreach x $output_columns pmos {M11 M9 M13 M72 M71} pw {4 4 4 2 2} nmos {M12 M10 M14 M73 M74} nw {2 2 2 1 1} {
    pfet $pmos $x [expr {$output_p_ring + $pw / 2.0 + 1.01}] $pw 0.5
    nfet $nmos $x [expr {$output_n_ring + $nw / 2.0 + 0.965}] $nw 0.5
}

# VCORE detector: twelve long pfets in two columns of six, rings shared.
# The chain snakes down from VDD5 at the top right to core_low at the bottom right.
set chain_order {
    M20 1 5  M21 0 5  M22 0 4  M23 1 4  M24 1 3  M25 0 3
    M26 0 2  M27 1 2  M28 1 1  M29 0 1  M30 0 0  M31 1 0
}
foreach {device column row} $chain_order {
    pfet $device [lindex $chain_columns $column] [expr {$row_chain + $row * $chain_pitch}] 0.42 20
}

# M40 sits between the chain's core_low end and the on unit
set m40_x 47.0
set m40_y 6.0
nfet M40 $m40_x $m40_y 0.42 2

# Capacitors above the detector.
# C3 sits low enough to keep its MIM 1.34 um from the onb5 lane above it (capm.11).
device C2 cap_mim_m3_1 12.0 21.0 w 6 l 6
device C3 cap_mim_m3_1 30.0 21.2 w 10 l 10
device C1 cap_mim_m3_1 42.0 20.0 w 5 l 5

# Latch wiring, the same for every unit.
# Node a runs up the left at cx - 2.96 and node b up the right at cx + 2.96, each
# gathering its pfet, pull-down and reset drains on metal2.
proc latch_wiring {cx reset_a reset_b} {
    global row_inverter row_pulldown row_latch reset_gates
    set yi $row_inverter
    set yn $row_pulldown
    set yp $row_latch
    set y_in [expr {$yi + 1.3}]
    set y_low [expr {$yn + 1.3}]

    # VDD5 to both pfet sources and the middle ring
    hwire metal1 [expr {$cx - 0.67}] [expr {$cx + 0.67}] $yp 0.26
    rect mcon [expr {$cx - 0.085}] [expr {$yp - 0.085}] [expr {$cx + 0.085}] [expr {$yp + 0.085}]
    stack $cx $yp 1 3

    # VSS to both pull-down sources and their inner rings
    hwire metal1 [expr {$cx - 1.02}] [expr {$cx + 1.02}] $yn 0.26
    foreach ring {-0.35 0.35} {
        set x [expr {$cx + $ring}]
        rect mcon [expr {$x - 0.085}] [expr {$yn - 0.085}] [expr {$x + 0.085}] [expr {$yn + 0.085}]
    }
    stack $cx $yn 1 3

    # Reset sources to VSS, gates to core_low or VSS
    foreach side {-1 1} reset [list $reset_a $reset_b] {
        if {$reset eq ""} continue
        set source [expr {$cx + $side * 5.14}]
        tie $source [expr {$cx + $side * 5.81}] $yn
        stack [expr {$cx + $side * 5.475}] $yn 1 3
        set gate [expr {$cx + $side * 4.495}]
        if {[dict get $reset_gates $reset] eq "VSS"} {
            rect metal1 [expr {min($source, $gate) - 0.115}] $yn [expr {max($source, $gate) + 0.115}] [expr {$yn + 0.6}]
        } else {
            rect metal1 [expr {$gate - 0.25}] [expr {$yn + 0.37}] [expr {$gate + 0.25}] $y_low
            stack $gate $y_low 1 3
        }
    }

    # Core inverter: source ties, VCORE up to its rail, VSS down to the bottom rail
    tie [expr {$cx - 3.195}] [expr {$cx - 3.865}] $yi
    stack [expr {$cx - 3.53}] $yi 1 3
    tie [expr {$cx + 3.195}] [expr {$cx + 3.865}] $yi
    stack [expr {$cx + 3.53}] $yi 1 2
    vwire metal2 [expr {$cx + 3.53}] 0.4 $yi 0.5
    stack [expr {$cx + 3.53}] 0.4 2 3

    # inb: inverter drains to the b-side pull-down gate
    strip_via [expr {$cx - 2.405}] $yi
    strip_via [expr {$cx + 2.405}] $yi
    hwire metal2 [expr {$cx - 2.405}] [expr {$cx + 2.405}] $yi 0.26
    set x [expr {$cx + 1.415}]
    rect metal1 [expr {$x - 0.23}] [expr {$yn - 2.79}] [expr {$x + 0.23}] [expr {$yn - 2.16}]
    strip_via $x [expr {$yn - 2.6}]
    vwire metal2 $x $yi [expr {$yn - 2.6}] 0.26

    # in: from the bottom edge to both inverter gates and the a-side pull-down gate
    foreach gate {-2.8 2.8} top {0.705 0.66} {
        set x [expr {$cx + $gate}]
        rect metal1 [expr {$x - 0.23}] [expr {$yi + $top}] [expr {$x + 0.23}] $y_in
        stack $x $y_in 1 3
    }
    set x [expr {$cx - 1.415}]
    rect metal1 [expr {$x - 0.23}] [expr {$yn - 2.79}] [expr {$x + 0.23}] [expr {$yn - 2.16}]
    strip_via $x [expr {$yn - 2.6}]
    vwire metal2 $x $y_in [expr {$yn - 2.6}] 0.26
    stack $x $y_in 2 3
    set x [expr {$cx - 4.6}]
    vwire metal2 $x 0.13 $y_in 0.26
    stack $x $y_in 2 3
    hwire metal3 $x [expr {$cx + 2.8}] $y_in 0.5

    # Nodes a and b
    foreach side {-1 1} reset [list $reset_a $reset_b] {
        set line [expr {$cx + $side * 2.96}]
        set drain [expr {$cx + $side * 1.81}]
        strip_via $line $yp
        strip_via $drain $yn
        set start $line
        if {$reset ne ""} {
            set start [expr {$cx + $side * 3.85}]
            strip_via $start $yn
        }
        hwire metal2 $start $drain $yn 0.26
        vwire metal2 $line $yn [expr {$yp + 1.0}] 0.26
    }

    # Cross-coupled gates.
    # b reaches the a-side pfet's top gate contact and a the b-side pfet's bottom one,
    # so the two wires have the same length and need not cross.
    set x [expr {$cx - 1.815}]
    rect metal1 [expr {$x - 0.25}] [expr {$yp + 0.415}] [expr {$x + 0.25}] [expr {$yp + 1.0}]
    stack $x [expr {$yp + 1.0}] 1 3
    hwire metal3 $x [expr {$cx + 2.96}] [expr {$yp + 1.0}] 0.5
    stack [expr {$cx + 2.96}] [expr {$yp + 1.0}] 2 3
    set x [expr {$cx + 1.815}]
    rect metal1 [expr {$x - 0.25}] [expr {$yp - 1.0}] [expr {$x + 0.25}] [expr {$yp - 0.415}]
    stack $x [expr {$yp - 1.0}] 1 3
    hwire metal3 [expr {$cx - 2.96}] $x [expr {$yp - 1.0}] 0.5
    stack [expr {$cx - 2.96}] [expr {$yp - 1.0}] 2 3
}

foreach {unit cx pfet_a nfet_a reset_a pfet_b nfet_b reset_b inverter_p inverter_n} $latches {
    latch_wiring $cx $reset_a $reset_b
}

# Output stage and dis5 gate wiring.
# Each column's gates are joined by a metal1 strap between the rows. Drains leave
# on metal2 lines 0.75 um east of the column, clear of the gate via stacks.
foreach x $output_columns pw {4 4 4 2 2} nw {2 2 2 1 1} {
    set top_bar [expr {$output_p_ring + 1.01 + $pw + 0.205}]
    set bottom_bar [expr {$output_n_ring + 0.805}]
    rect metal1 [expr {$x - 0.23}] $top_bar [expr {$x + 0.23}] $bottom_bar
}
lassign $output_columns c1 c2 c3 c4 c5
set p4 [expr {$output_p_ring + 3.01}]
set p2 [expr {$output_p_ring + 2.01}]
set n2 [expr {$output_n_ring + 1.965}]
set n1 [expr {$output_n_ring + 1.465}]
set lane_low 22.3
set lane_high 23.8
set lane_top 28.2
set top 29.5

# nfet sources to VSS, and down to the pull-down rail between the on and qod units
foreach x $output_columns {
    tie [expr {$x - 0.395}] [expr {$x - 1.065}] 24.85
    stack [expr {$x - 0.395}] 24.85 1 3
}
hwire metal3 [expr {$c1 - 0.395}] [expr {$c5 - 0.395}] 24.85 0.5
vwire metal2 [expr {$c3 - 0.395}] $row_pulldown 24.85 0.3
stack [expr {$c3 - 0.395}] $row_pulldown 2 3

# pfet sources to VDD5, and down onto the on latch's VDD5 pad
foreach x [list $c1 $c2 $c5] {
    tie [expr {$x - 0.395}] [expr {$x - 1.065}] 19.0
    stack [expr {$x - 0.395}] 19.0 1 3
}
hwire metal3 [expr {$c1 - 0.395}] [expr {$c5 - 0.395}] 19.0 0.5
vwire metal2 [expr {$c1 - 0.395}] $row_latch 19.0 0.26
hwire metal2 56.0 [expr {$c1 - 0.395}] $row_latch 0.5

# onb5: column 1 drains, to the column 3 gates from above
foreach y [list $p4 $n2] {
    strip_via [expr {$c1 + 0.395}] $y
    hwire metal2 [expr {$c1 + 0.395}] [expr {$c1 + 0.75}] $y 0.32
}
vwire metal2 [expr {$c1 + 0.75}] $p4 [expr {$top - 0.13}] 0.26
rect metal1 [expr {$c3 - 0.23}] [expr {$n2 + 1.16}] [expr {$c3 + 0.23}] $lane_top
stack $c3 $lane_top 1 3
stack [expr {$c1 + 0.75}] $lane_top 2 3
hwire metal3 30.0 $c3 $lane_top 0.5
vwire metal3 30.0 26.2 $lane_top 0.5

# on5_stack between the series pfets
hwire metal1 [expr {$c2 + 0.395}] [expr {$c3 - 0.395}] $p4 0.23

# on5: columns 2 and 3 drains, to the column 4 gates
strip_via [expr {$c2 + 0.395}] 26.25
hwire metal2 [expr {$c2 + 0.395}] [expr {$c3 + 0.75}] 26.25 0.32
foreach y [list $p4 $n2] {
    strip_via [expr {$c3 + 0.395}] $y
    hwire metal2 [expr {$c3 + 0.395}] [expr {$c3 + 0.75}] $y 0.32
}
vwire metal2 [expr {$c3 + 0.75}] $p4 [expr {$top - 0.13}] 0.26
stack [expr {$c3 + 0.75}] $lane_high 2 3
stack [expr {$c3 + 0.75}] 29.1 2 4
hwire metal4 11.0 [expr {$c3 + 0.75}] 29.1 0.6
vwire metal4 11.0 23.5 29.1 0.6
stack $c4 $lane_high 1 3
hwire metal3 [expr {$c3 + 0.75}] $c4 $lane_high 0.5

# dis_stack between the series pfets
stack [expr {$c4 - 0.395}] 18.0 1 3
stack [expr {$c5 + 0.395}] 18.0 1 3
hwire metal3 [expr {$c4 - 0.395}] [expr {$c5 + 0.395}] 18.0 0.5

# dis5: columns 4 and 5 drains
foreach y [list $p2 $n1] {
    strip_via [expr {$c4 + 0.395}] $y
    hwire metal2 [expr {$c4 + 0.395}] [expr {$c4 + 0.75}] $y 0.32
}
vwire metal2 [expr {$c4 + 0.75}] $p2 [expr {$top - 0.13}] 0.26
strip_via [expr {$c5 + 0.395}] $n1
hwire metal2 [expr {$c5 + 0.395}] [expr {$c5 + 0.75}] $n1 0.32
vwire metal2 [expr {$c5 + 0.75}] $n1 28.9 0.26
hwire metal2 [expr {$c4 + 0.75}] [expr {$c5 + 0.75}] 28.9 0.26

# Latch nodes to the output gates.
# on_latch and qodb_5 jog below the output pfets to pass between their columns.
set on_cx [unit_centre on]
set qod_cx [unit_centre qod]
set off_latch [expr {$on_cx - 2.96}]
vwire metal2 $off_latch [expr {$row_latch + 1.0}] $lane_low 0.26
stack $off_latch $lane_low 2 3
stack $c2 $lane_low 1 3
hwire metal3 $off_latch $c2 $lane_low 0.5
foreach from [list [expr {$on_cx + 2.96}] [expr {$qod_cx - 2.96}]] \
        to [list [expr {$c1 + 1.4}] [expr {$c4 + 1.41}]] \
        lane [list $lane_high $lane_low] gate [list $c1 $c5] {
    vwire metal2 $from [expr {$row_latch + 1.0}] 16.2 0.26
    hwire metal2 $from $to 16.2 0.26
    vwire metal2 $to 16.2 $lane 0.26
    stack $to $lane 2 3
    stack $gate $lane 1 3
    hwire metal3 $to $gate $lane 0.5
}

# Mode latch outputs up to the top edge
foreach {unit side} {slew0 -1 slew0 1 slew1 1} {
    set cx [unit_centre $unit]
    vwire metal2 [expr {$cx + $side * 2.96}] [expr {$row_latch + 1.0}] [expr {$top - 0.13}] 0.26
}

# Detector chain wiring.
# Strips sit 10.145 um either side of a device centre, 0.05 um from the gate bars,
# so row-to-row links run on metal2 and the links across the middle on metal1.
lassign $chain_columns west_column east_column
set chain_west [expr {$west_column - 10.145}]
set chain_east [expr {$east_column + 10.145}]
for {set row 0} {$row < 6} {incr row} {
    set y [expr {$row_chain + $row * $chain_pitch}]
    hwire metal1 [expr {$west_column + 10.145}] [expr {$east_column - 10.145}] $y 0.23
    if {$row < 5} {
        set x [expr {$row % 2 ? $chain_east : $chain_west}]
        strip_via $x $y
        strip_via $x [expr {$y + $chain_pitch}]
        vwire metal2 $x $y [expr {$y + $chain_pitch}] 0.26
    }

    # gates to VSS through the bottom gate bars
    foreach x $chain_columns {
        set bar [expr {$y - 0.53}]
        rect metal1 [expr {$x - 0.2}] [expr {$bar - 0.13}] [expr {$x + 0.2}] [expr {$bar + 0.13}]
        rect via1 [expr {$x - 0.13}] [expr {$bar - 0.13}] [expr {$x + 0.13}] [expr {$bar + 0.13}]
    }
}
set chain_top [expr {$row_chain + 5 * $chain_pitch}]
foreach x $chain_columns {
    vwire metal2 $x 0.4 [expr {$chain_top - 0.43}] 0.32
    stack $x 0.4 2 3
}

# VDD5 in at the top right, with the well tie
tie $chain_east [expr {$east_column + 10.815}] $chain_top
strip_via $chain_east $chain_top
vwire metal2 $chain_east $chain_top $row_latch 0.26
stack $chain_east $row_latch 2 3

# core_low out at the bottom right, to M40's drain and the reset rail
set core_low_x [expr {$m40_x + 1.145}]
strip_via $chain_east $row_chain
stack $chain_east $row_chain 2 3
hwire metal3 $chain_east $core_low_x $row_chain 0.5
stack $core_low_x $row_chain 2 3
strip_via $core_low_x $m40_y
vwire metal2 $core_low_x $row_chain 20.0 0.26
stack $core_low_x [expr {$row_pulldown + 1.3}] 2 3

# M40 gate to VCORE, source to VSS
set gate_y [expr {$m40_y - 1.3}]
rect metal1 [expr {$m40_x - 0.25}] $gate_y [expr {$m40_x + 0.25}] [expr {$m40_y - 0.37}]
stack $m40_x $gate_y 1 2
vwire metal2 $m40_x $row_inverter $gate_y 0.3
stack $m40_x $row_inverter 2 3
tie [expr {$m40_x - 1.145}] [expr {$m40_x - 1.815}] $m40_y
set x [expr {$m40_x - 1.5}]
stack $x $m40_y 1 2
vwire metal2 $x 0.4 $m40_y 0.3
stack $x 0.4 2 3

# Capacitor plates.
# VDD5 reaches the C1 and C3 top plates on metal4 from the west end of its rail.
set plate_feed 40.0
stack $plate_feed $row_latch 3 4
vwire metal4 $plate_feed $row_latch 18.0 0.6
hwire metal4 29.0 $plate_feed 15.4 0.6
vwire metal4 29.0 15.4 16.8 0.6
stack $core_low_x 20.0 2 3
hwire metal3 45.0 $core_low_x 20.0 0.5
# The C2 bottom plate is met from below, since via2 must keep 0.1 um off the MIM.
vwire metal2 $west_column [expr {$chain_top - 0.53}] 17.2 0.32
stack $west_column 17.2 2 3
vwire metal3 $west_column 17.2 18.0 0.5

# Rails, on metal3 across the units
set east 100.0
foreach {name west y width} [list \
        VSS 0 0.4 0.8 \
        VCORE [expr {$m40_x - 0.25}] $row_inverter 0.5 \
        VSS [expr {[unit_centre on] - 5.81}] $row_pulldown 0.6 \
        core_low [expr {$core_low_x - 0.25}] [expr {$row_pulldown + 1.3}] 0.5 \
        VDD5 [expr {$plate_feed - 0.25}] $row_latch 0.6] {
    rect metal3 $west [expr {$y - $width / 2.0}] $east [expr {$y + $width / 2.0}]
}

# The two VSS rails meet at the east edge
vwire metal2 99.7 0.4 $row_pulldown 0.3
stack 99.7 0.4 2 3
stack 99.7 $row_pulldown 2 3

# Ports, in the schematic's order
proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc bottom_pin {name x index} {
    pin $name metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.4 $index
}

proc top_pin {name x index} {
    global top
    pin $name metal2 [expr {$x - 0.13}] [expr {$top - 0.4}] [expr {$x + 0.13}] $top $index
}

proc east_pin {name y index} {
    global east
    pin $name metal3 [expr {$east - 0.5}] [expr {$y - 0.25}] $east [expr {$y + 0.25}] $index
}

bottom_pin on [expr {[unit_centre on] - 4.6}] 1
east_pin VCORE $row_inverter 2
east_pin VDD5 $row_latch 3
east_pin VSS 0.4 4
top_pin on5 [expr {$c3 + 0.75}] 5
top_pin onb5 [expr {$c1 + 0.75}] 6
east_pin core_low [expr {$row_pulldown + 1.3}] 7
bottom_pin slew0 [expr {[unit_centre slew0] - 4.6}] 8
bottom_pin slew1 [expr {[unit_centre slew1] - 4.6}] 9
bottom_pin qod [expr {[unit_centre qod] - 4.6}] 10
top_pin slew0_5 [expr {[unit_centre slew0] + 2.96}] 11
top_pin slew0b_5 [expr {[unit_centre slew0] - 2.96}] 12
top_pin slew1_5 [expr {[unit_centre slew1] + 2.96}] 13
top_pin dis5 [expr {$c4 + 0.75}] 14

write_cell level_shifter
quit -noprompt
