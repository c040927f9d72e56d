# Runs every bench of a configuration at the typical corner and
# prints what signoff leaves as its table.
set config [lindex $argv 0]
set benches {drop rise turnoff pg bounce_on bounce_off leak iq top startup oc_trip short_on short_start top_fault model logic flow}
set out build/tt

set status [catch {exec signoff sim $config {*}$benches --corner tt --out $out >@ stdout 2>@ stderr} message]
if {$status} {
    puts stderr "signoff sim failed: $message"
    exit 1
}
set table [file join $out spec table.md]
if {![file exists $table]} {
    puts stderr "signoff sim left no $table"
    exit 1
}
set handle [open $table]
puts "\n[read $handle]"
close $handle
