# sequencer through the stock OpenROAD flow on sky130hd, and its slack at the slow and fast corners

proc fail {message {log ""}} {
    puts stderr "flow: $message"
    if {$log ne "" && [file exists $log]} {
        set channel [open $log]
        set lines [split [read $channel] \n]
        close $channel
        puts stderr [join [lrange $lines end-40 end] \n]
    }
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} { fail "missing $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Paths
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set flow_home $env(FLOW_HOME)
set flow_dir [file dirname [file normalize [info script]]]
set lib_dir [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corners [dict create \
    slow [file join $lib_dir sky130_fd_sc_hd__ss_100C_1v60.lib] \
    fast [file join $lib_dir sky130_fd_sc_hd__ff_n40C_1v95.lib]]
set cores 3

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] orfs]
} else {
    set work [file normalize build/flow]
}
set results [file join $work results sky130hd sequencer base]

# Stock flow
# Make's output goes to a log, because signoff would take any "name = number" line in it for a figure.
# Every run starts from an empty WORK_HOME, so an edited config is never skipped as up to date.
file delete -force $work
file mkdir $work
set log [file join $work flow.log]
if {[catch {exec make -C $flow_home DESIGN_CONFIG=[file join $flow_dir config.mk] \
        WORK_HOME=$work NUM_CORES=$cores finish >& $log}]} {
    fail "stock flow failed, see $log" $log
}
set odb [file join $results 6_final.odb]
if {![file exists $odb]} { fail "no $odb" }

# Routing violations
# We add the DRC markers left after the detailed router's last iteration to the nets that
# fail the antenna check run after it, both from the route stage's metrics.
set metrics [read_text [file join $work logs sky130hd sequencer base 5_2_route.json]]
set route_violations 0
foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
    set counts [regexp -all -inline "\"$key\": (\\d+)" $metrics]
    if {![llength $counts]} { fail "no $key in the route metrics" }
    incr route_violations [lindex $counts end]
}

# Slack at each corner
# OpenSTA can't unload a Liberty, so each corner has its own openroad session.
set figures [list route_violations $route_violations]
foreach {corner liberty} $corners {
    set env(TIMING_LIBERTY) $liberty
    set env(TIMING_ODB) $odb
    set env(TIMING_SDC) [file join $flow_dir constraint.sdc]
    set env(TIMING_RCX) [file join $flow_home platforms sky130hd rcx_patterns.rules]
    set env(TIMING_SPEF) [file join $work $corner.spef]
    set log [file join $work timing_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit -threads $cores \
            [file join $flow_dir timing.tcl] >& $log}]} {
        fail "timing at $corner failed, see $log" $log
    }
    # An unconstrained design reports an infinite slack, which must not pass.
    if {![regexp -line {^worst_slack (\S+) (\S+)$} [read_text $log] -> setup hold]
            || ![string is double -strict $setup] || ![string is double -strict $hold]
            || abs($setup) > 1e6 || abs($hold) > 1e6} {
        fail "no slack at $corner, see $log" $log
    }
    lappend figures setup_slack_${corner}_ns $setup hold_slack_${corner}_ns $hold
}

foreach {name value} $figures { puts "$name = $value" }
