# ramp_driver: gate driver of the header switch, with its 10 pF ramp capacitor

source layout/draw.tcl

# Generate a kit device and move its centre to (x, y). Box values are in 5 nm units.
proc device {name type x y args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [expr {round($x * 200) - ($x1 + $x2) / 2}]
    move n [expr {round($y * 200) - ($y1 + $y2) / 2}]
    select clear
}

proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

units internal
snap internal
load ramp_driver -force

# Floorplan in um, origin at the lower-left corner
set row 64.5
set x1 76.0
set x2 84.0
set x3 91.5
set east 95.5
set north 72.6

# Device centres sit half a generated cell above the row, so all guard rings start at y = 64.5
set y1 [expr {$row + 2.31}]
set y2 [expr {$row + 3.64}]
set y3 [expr {$row + 3.14}]

# C_ramp
device C1 sky130_fd_pr__cap_mim_m3_1 47.49 32.0 w 29 l 29 nx 3 ny 2

# Bottom plates to VSS
rect metal3 0 0 94.98 2.0

# Top plates to the gate bus.
# The generator joins each column's top plates with a 0.52 um met4 strap centred at
# x = 14.7, 46.76 and 78.82, ending at y = 62.6 beside the bottom-plate straps.
# The bus starts 0.5 um above them to clear the 0.4 um wide-metal spacing.
rect metal4 0.395 63.1 $east 64.3
foreach column {14.7 46.76 78.82} {
    rect metal4 [expr {$column - 0.5}] 62.6 [expr {$column + 0.5}] 63.1
}

# Devices.
# With botc 0 the gates are contacted on top only, and every drain and source leaves
# downwards. The offsets below are those of the generated strips and gate contacts.
device M1 sky130_fd_pr__pfet_g5v0d10v5 $x1 $y1 w 2 l 1 nf 1 botc 0
device M2 sky130_fd_pr__nfet_g5v0d10v5 $x2 $y2 w 5 l 0.5 nf 2 botc 0
device M3 sky130_fd_pr__nfet_g5v0d10v5 $x3 $y3 w 4 l 0.5 nf 2 botc 0

# M1 drain to the gate bus
rect metal1 [expr {$x1 + 0.53}] 63.7 [expr {$x1 + 0.76}] 65.7
stack [expr {$x1 + 0.645}] 63.7 1 4

# M1 source to iramp
rect metal1 [expr {$x1 - 0.76}] 64.7 [expr {$x1 - 0.53}] 65.7
rect metal1 [expr {$x1 - 2.55}] 64.7 [expr {$x1 - 0.53}] 65.0
stack [expr {$x1 - 2.3}] 64.85 1 2
rect metal2 [expr {$x1 - 2.55}] 64.6 [expr {$x1 - 2.05}] $north

# M1 well tap to VDD5.
# The guard ring is drawn on li alone, so it gets its own mcon on the east side.
rect metal1 [expr {$x1 + 1.065}] [expr {$y1 - 0.4}] [expr {$x1 + 1.565}] [expr {$y1 + 0.4}]
rect mcon [expr {$x1 + 1.23}] [expr {$y1 - 0.3}] [expr {$x1 + 1.4}] [expr {$y1 + 0.3}]
rect via1 [expr {$x1 + 1.155}] [expr {$y1 - 0.16}] [expr {$x1 + 1.475}] [expr {$y1 + 0.16}]
rect metal2 [expr {$x1 + 1.065}] [expr {$y1 - 0.4}] [expr {$x1 + 1.565}] $north

# M2 drain (centre strip) to the gate bus
rect metal1 [expr {$x2 - 0.115}] 63.7 [expr {$x2 + 0.115}] 65.5
stack $x2 63.7 1 4

# M2 sources (outer strips) to the bottom plates.
# The metal3 straps reach 0.4 um into the top row of plates, which ends at y = 62.0.
# The li stubs tie the guard ring to the sources, so the body is on VSS.
foreach side {-1 1} {
    set strip [expr {$x2 + $side * 0.79}]
    set via [expr {$x2 + $side * 2.3}]
    rect metal1 [expr {$strip - 0.115}] 64.7 [expr {$strip + 0.115}] 65.5
    rect metal1 [expr {min($strip, $via)}] 64.7 [expr {max($strip, $via)}] 65.0
    stack $via 64.85 1 3
    rect metal3 [expr {$via - 0.25}] 61.6 [expr {$via + 0.25}] 65.1
    rect locali [expr {$strip - 0.085}] 64.8 [expr {$strip + 0.085}] 65.5
}

# M3 source (centre strip) down to the bottom plates, tied to its guard ring
rect metal1 [expr {$x3 - 0.115}] 63.7 [expr {$x3 + 0.115}] 65.5
stack $x3 63.7 1 3
rect metal3 [expr {$x3 - 0.25}] 61.6 [expr {$x3 + 0.25}] 63.95
rect locali [expr {$x3 - 0.085}] 64.8 [expr {$x3 + 0.085}] 65.5

# M3 drains (outer strips) joined on metal2 over the source, east to vsw
foreach side {-1 1} {
    set strip [expr {$x3 + $side * 0.79}]
    rect metal1 [expr {$strip - 0.115}] 64.7 [expr {$strip + 0.115}] 65.5
    stack $strip 64.85 1 2
}
rect metal2 [expr {$x3 - 1.04}] 64.6 [expr {$x3 + 2.25}] 65.1
stack [expr {$x3 + 2.0}] 64.85 2 3
rect metal3 [expr {$x3 + 1.75}] 64.35 $east 66.35

# onb5 rail over the M1 and M2 gate contacts
rect metal1 [expr {$x2 - 0.625}] [expr {$y2 + 2.505}] [expr {$x2 + 0.625}] [expr {$y2 + 2.735}]
rect metal1 [expr {$x1 - 0.25}] [expr {$y1 + 1.025}] [expr {$x1 + 0.25}] $north
rect metal1 [expr {$x2 - 0.25}] [expr {$y2 + 2.505}] [expr {$x2 + 0.25}] $north
rect metal1 [expr {$x1 - 0.25}] [expr {$north - 0.5}] [expr {$x2 + 0.25}] $north

# M3 gates on their own pin, dis5
rect metal1 [expr {$x3 - 0.625}] [expr {$y3 + 2.005}] [expr {$x3 + 0.625}] [expr {$y3 + 2.235}]
rect metal1 [expr {$x3 - 0.23}] [expr {$y3 + 2.005}] [expr {$x3 + 0.23}] $north

# Ports, in the schematic's order
pin onb5 metal1 [expr {$x1 - 0.25}] [expr {$north - 0.5}] [expr {$x2 + 0.25}] $north 1
pin iramp metal2 [expr {$x1 - 2.55}] [expr {$north - 0.5}] [expr {$x1 - 2.05}] $north 2
pin gate metal4 [expr {$east - 1.0}] 63.1 $east 64.3 3
pin vsw metal3 [expr {$east - 1.0}] 64.35 $east 66.35 4
pin VDD5 metal2 [expr {$x1 + 1.065}] [expr {$north - 0.5}] [expr {$x1 + 1.565}] $north 5
pin VSS metal3 0 0 94.98 2.0 6
pin dis5 metal1 [expr {$x3 - 0.23}] [expr {$north - 0.5}] [expr {$x3 + 0.23}] $north 7

write_cell ramp_driver
quit -noprompt
