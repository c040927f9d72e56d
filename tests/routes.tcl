# The routes and wire loads of spice/tetrail.spice must be what the drawing
# gives (scripts/routes.tcl on the built layout), and the reader must get
# known answers right and refuse what it cannot read.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $here harness.tcl]
source [file join $root scripts routes.tcl]

set report [file join $root build layout tetrail_routes.txt]
set wires [file join $root build layout wires tetrail.spice]

# the project's netlist against its drawing
if {[catch {
    expr {[routes::block $report $wires] eq [routes::committed [file join $root spice tetrail.spice]]}
} same]} {
    report 0 routes_project $same
} else {
    report $same routes_project "spice/tetrail.spice differs from the drawing (tclsh scripts/routes.tcl)"
}

# known answers
if {[catch {routes::block [file join $cases routes_known.txt] [file join $cases routes_known_wires.spice]} block]} {
    report 0 routes_known $block
} else {
    foreach {name line} {
        routes_known_vcore "rroute_vcore VCORE vcore_stage sky130_fd_pr__res_generic_m4 w=60.000 l=40.000"
        routes_known_vsw "rroute_vsw vsw_stage VSW sky130_fd_pr__res_generic_m3 w=70.000 l=3.000"
        routes_known_discharge_m3 "rroute_discharge_m3 discharge discharge_run sky130_fd_pr__res_generic_m3 w=0.500 l=100.000"
        routes_known_discharge_m4 "rroute_discharge_m4 discharge_run VSW sky130_fd_pr__res_generic_m4 w=0.500 l=20.000"
        routes_known_both_orders "cw_gate_on5 gate on5 3.500f"
        routes_known_picofarad "cw_vss_iramp VSS iramp 2.000f"
    } {
        report [expr {[lsearch -exact [split $block "\n"] $line] >= 0}] $name "no line '$line'"
    }
    report [expr {[string first itail $block] < 0}] routes_known_floor "0.05 fF kept"
}

# a netlist that disagrees with the drawing
if {[catch {
    expr {[routes::block $report $wires] eq [routes::committed [file join $cases routes_wider.spice]]}
} same]} {
    report 0 routes_wider $same
} else {
    report [expr {!$same}] routes_wider "a VCORE route 80 um wide passed as drawn"
}

# inputs that must be refused
foreach {name report_file wires_file netlist} {
    routes_no_vsw routes_no_vsw.txt routes_known_wires.spice ""
    routes_garbled routes_garbled.txt routes_known_wires.spice ""
    routes_unnamed routes_known.txt routes_unnamed_wires.spice ""
    routes_no_caps routes_known.txt routes_no_caps.spice ""
    routes_missing routes_absent.txt routes_known_wires.spice ""
    routes_no_block "" "" routes_no_block.spice
} {
    if {$netlist ne ""} {
        set refused [catch {routes::committed [file join $cases $netlist]}]
    } else {
        set refused [catch {routes::block [file join $cases $report_file] [file join $cases $wires_file]}]
    }
    report $refused $name "read without an error"
}

finish
