# Runs signoff whole on each configuration named, one after another, and
# fails when any of them fails.
set failed {}
foreach config $argv {
    puts "== signoff run $config"
    if {[catch {exec signoff run $config >@ stdout 2>@ stderr} message]} {
        lappend failed $config
        puts stderr "signoff run $config: $message"
    }
}
if {[llength $failed]} {
    puts stderr "failed: $failed"
    exit 1
}
