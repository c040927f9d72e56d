# Level shifter against the fs set (slow NMOS, fast PMOS) at 1.62 V, 5.5 V and
# -40 C, the worst latch contention, which the locked corners do not hold.
set source benches/block_level_shifter.sp
set folder build/fs
file mkdir $folder

set handle [open $source]
set deck [read $handle]
close $handle

set count [regsub -line {^\.lib (\S+sky130\.lib\.spice) tt$} $deck {.lib \1 fs} deck]
if {$count != 1} {
    puts stderr "$source: no .lib line with the tt section to replace"
    exit 1
}
regsub -line {^\.param vdd=1\.8 vdd5=5$} $deck ".param vdd=1.62 vdd5=5.5\n.temp -40" deck
if {![regexp -line {^\.temp -40$} $deck]} {
    puts stderr "$source: no .param line with vdd and vdd5 to replace"
    exit 1
}

set copy [file join $folder block_level_shifter_fs.sp]
set handle [open $copy w]
puts -nonewline $handle $deck
close $handle

if {[catch {exec ngspice -b $copy 2>@1} log]} {
    puts stderr $log
    exit 1
}
set handle [open [file join $folder run.log] w]
puts $handle $log
close $handle
if {[regexp -nocase -line {^\s*(error|.*failed)} $log]} {
    puts stderr "ngspice reported an error or a failed measure; see [file join $folder run.log]"
    exit 1
}
puts "level shifter at fs, 1.62 V, 5.5 V, -40 C (schematic):"
foreach line [split $log \n] {
    if {[regexp {^(delay_on_ns|delay_off_ns|det_delay_us|det_on5_v|startup_on5_v|idd5_ua|icore_ua) = } $line]} {
        puts "  $line"
    }
}
