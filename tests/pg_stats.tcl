# Sample statistics and log figures of plots/stats.tcl on the pg_stats cases

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] plots stats.tcl]
set cases [file join $here cases]

source [file join $here harness.tcl]

proc check {name ok {detail ""}} {
    report $ok $name $detail
}

proc close_to {value expected} {
    expr {abs($value - $expected) <= 1e-9 * max(1.0, abs($expected))}
}

proc fails {script} {
    expr {[catch {uplevel 1 $script}] == 1}
}

# known answer
set handle [open [file join $cases pg_stats_known.txt]]
set values {}
set expected {}
foreach line [split [read $handle] \n] {
    if {[regexp {^#\s*expect\s+(\w+)\s+(\S+)$} $line -> key value]} {
        dict set expected $key $value
    } elseif {[string trim $line] ne "" && ![string match #* $line]} {
        lappend values [string trim $line]
    }
}
close $handle
if {[dict size $expected] != 5 || [llength $values] != 5} {
    puts "FAIL  pg_stats_known.txt unreadable"
    puts "0 passed, 1 failed"
    exit 1
}

set summary [stats::summary $values]
dict for {key value} $expected {
    check "known $key" [close_to [dict get $summary $key] $value] \
        "got [dict get $summary $key], expected $value"
}

# extremes in any order
set sorted [lsort -real $values]
foreach {order list} [list \
    ascending $sorted \
    descending [lreverse $sorted] \
    "least last" [concat [lrange $sorted 1 end] [lindex $sorted 0]] \
    "greatest first" [concat [lindex $sorted end] [lrange $sorted 0 end-1]]] {
    set summary [stats::summary $list]
    check "min $order" [close_to [dict get $summary min] [dict get $expected min]]
    check "max $order" [close_to [dict get $summary max] [dict get $expected max]]
}

# values that must not pass
check "missing value" [fails {stats::summary [list 90.5 {} 91.0]}]
foreach garbled {failed 9.1.2 0x5a nan inf 91,5} {
    check "garbled value $garbled" [fails {stats::summary [list 90.5 $garbled 91.0]}]
}
check "single value" [fails {stats::summary {91.0}}]
check "no value" [fails {stats::summary {}}]

# figures from logs
set log [file join $cases pg_stats_good.log]
check "log rise_pct" [close_to [stats::figure $log rise_pct] 91.8607]
check "log hyst_mv" [close_to [stats::figure $log hyst_mv] 58.3843]
check "log missing hyst_mv" [fails {stats::figure [file join $cases pg_stats_missing.log] hyst_mv}]
check "log garbled rise_pct" [fails {stats::figure [file join $cases pg_stats_garbled.log] rise_pct}]
check "log failed hyst_mv" [fails {stats::figure [file join $cases pg_stats_garbled.log] hyst_mv}]
check "log printed twice" [fails {stats::figure [file join $cases pg_stats_twice.log] rise_pct}]

finish
