# Runs signoff whole on each configuration named, side by side, each into its
# own folder, and fails when any of them fails. Each run's output is printed
# whole once it ends, so the logs do not interleave.
set failed {}
set running 0

proc collect {pipe config} {
    global output failed running
    append output($pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        lappend failed $config
        append output($pipe) "signoff run $config: $message\n"
    }
    puts "== signoff run $config"
    puts -nonewline $output($pipe)
    flush stdout
    incr running -1
}

foreach config $argv {
    set name [file rootname [file tail $config]]
    set pipe [open |[list signoff run $config --out [file join build signoff $name] 2>@1] r]
    fconfigure $pipe -blocking 0
    set output($pipe) ""
    fileevent $pipe readable [list collect $pipe $config]
    incr running
}
while {$running > 0} {
    vwait running
}

if {[llength $failed]} {
    puts stderr "failed: $failed"
    exit 1
}
