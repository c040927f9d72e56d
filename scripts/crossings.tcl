# Runs the macro's benches once at every crossing of crossings/crossings.toml
# and keeps signoff's table and each bench's figures in build/crossings.
# With the argument "table" it only writes the figures again from the last run.
set config crossings/crossings.toml
set benches {drop rise turnoff pg_nominal bounce_on bounce_off leak iq startup top oc_trip short_on short_start top_fault rise_modes discharge bounce_float powerup_trip powerup_trip_slow block_level_shifter}
set out build/crossings
set table_only [expr {[lindex $argv 0] eq "table"}]
set cores [expr {[string is integer -strict [lindex $argv 0]] ? [lindex $argv 0] : 6}]

# the crossings are the corners that the locked limits do not hold
set corners {}
set handle [open $config]
foreach line [split [read $handle] \n] {
    if {[regexp {^name = "([a-z_]+)"$} $line -> name] && [info exists pending_corner]} {
        lappend corners $name
        unset pending_corner
    } elseif {[string trim $line] eq {[[corner]]}} {
        set pending_corner 1
    }
}
close $handle
if {![llength $corners]} {
    puts stderr "$config names no corner"
    exit 1
}

file mkdir $out
set log [file join $out sim.log]
if {$table_only} {
    set status 0
} else {
    set status [catch {exec signoff sim $config {*}$benches --corner [join $corners ,] --samples 0 -j $cores --out [file join $out runs] > $log 2>@1} message]
}
set handle [open $log]
set text [read $handle]
close $handle
if {!$table_only} {
    puts $text
}
if {$status} {
    puts stderr "signoff sim failed: $message"
    exit 1
}
set table [file join $out runs spec table.md]
if {![file exists $table]} {
    puts stderr "signoff sim left no $table"
    exit 1
}
# one line a crossing, in the units of each row, for doc/corners.rst
set columns {
    drop mV drop rise us rise inrush mA inrush turn_off us toff
    pg_rise_nominal % pg_rise pg_hysteresis_nominal mV pg_hyst
    bounce_off_rail mV bounce_rail leakage uA leak quiescent uA iq
    startup_rail mV startup_rail function {} sequence
    iq_off_every_corner uA iq_off ramp_least us gate oc_trip mA trip
    short_on us short_on short_start_peak mA start_peak short_start_off us start_off
    top_fault {} fault_ok
    rise_rate_01 us rise_01 rise_rate_10 us rise_10 rise_rate_11 us rise_11
    inrush_rate_00 mA inrush_6nf_00 inrush_rate_01 mA inrush_3nf_01
    inrush_rate_10 mA inrush_9nf_10 inrush_rate_11 mA inrush_11nf_11
    ramp_least_11 us gate_11 discharge_on mV discharge_rail
    discharge_resistance ohm discharge_r discharge_off V float_rail
    discharge_off_bounce_rail mV float_bounce
    iq_off_powerup_every_corner uA iq_powerup powerup_trip % trip_powerup
    powerup_trip_slow % trip_powerup_slow
}
set handle [open [file join $out runs spec values.csv]]
gets $handle
while {[gets $handle line] >= 0} {
    lassign [split $line ,] row where value
    set figure($row,$where) $value
}
close $handle

set level_shifter {delay_on_ns delay_off_ns det_delay_us startup_on5_v}
foreach line [split $text \n] {
    if {[regexp {^block_level_shifter (\S+): (.*)$} $line -> corner values]} {
        foreach pair [split $values ,] {
            if {[regexp {^\s*(\w+)=(\S+)$} $pair -> name value]} {
                set figure($name,$corner) $value
            }
        }
    }
}

set header corner
set names {}
foreach {row unit title} $columns {
    lappend names $row
    lappend header [expr {$unit eq "" ? $title : "$title ($unit)"}]
}
lappend names {*}$level_shifter
lappend header {*}$level_shifter
set lines [list [join $header " | "]]
foreach corner $corners {
    set cells [list $corner]
    foreach name $names {
        if {[info exists figure($name,$corner)]} {
            lappend cells [format %.4g $figure($name,$corner)]
        } else {
            lappend cells missing
        }
    }
    lappend lines [join $cells " | "]
}
set figures [file join $out figures.txt]
set handle [open $figures w]
puts $handle [join $lines \n]
close $handle

puts "crossings: [join $corners {, }]"
puts "figures in $log and $figures, table in $table"
