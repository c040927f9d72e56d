# Sequencer benches in Icarus

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}
file mkdir $work
cd $work

# Bench, the figure it must print and its sources beside the sequencer
set benches {
    sequencer_tb failures {}
    reset_tb reset_unknowns {}
    macro_tb macro_failures {rtl/tetrail.v}
}

# Runs a command, copies its output to stdout and returns its lines, or an
# error when it exits non-zero
proc run {args} {
    set pipe [open |[list {*}$args 2>@1] r]
    set lines {}
    while {[gets $pipe line] >= 0} {
        puts $line
        lappend lines $line
    }
    if {[catch {close $pipe} message]} {
        error "[file tail [lindex $args 0]] failed: $message"
    }
    return $lines
}

set status 0
foreach {bench figure extra} $benches {
    set image [file join $work $bench.vvp]
    file delete $image

    set sources [list [file join $root rtl sequencer.sv]]
    foreach path $extra {
        lappend sources [file join $root $path]
    }
    lappend sources [file join $root tb $bench.sv]

    if {[catch {
        run iverilog -g2012 -Wall -s $bench -o $image {*}$sources
    } message]} {
        puts stderr "$bench: $message"
        set status 1
        continue
    }

    if {[catch {run vvp -n $image} lines]} {
        puts stderr "$bench: $lines"
        set status 1
        continue
    }

    set found [llength [lsearch -all -regexp $lines "^$figure = \[0-9\]+\$"]]
    if {$found != 1} {
        puts stderr "$bench: printed $found \"$figure\" lines, want one"
        set status 1
    }
}

exit $status
