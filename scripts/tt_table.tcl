# Runs every bench of the macro's configurations at the typical corner and
# prints the tables that signoff leaves.
set runs {
    signoff/tetrail.toml {drop rise turnoff pg bounce_on bounce_off leak iq top startup model logic flow}
    signoff/tetrail_features.toml {oc_trip short_on short_start top_fault rise_modes discharge bounce_float powerup_trip powerup_trip_slow}
    signoff/tetrail_macro.toml {macro_rise}
}

foreach {config benches} $runs {
    set out [file join build tt [file rootname [file tail $config]]]
    set status [catch {exec signoff sim $config {*}$benches --corner tt --out $out >@ stdout 2>@ stderr} message]
    if {$status} {
        puts stderr "signoff sim $config failed: $message"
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
}
