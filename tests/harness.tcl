# Pass and fail counts for the Tcl unit tests

set passed 0
set failed 0

proc read_file {path} {
    if {![file isfile $path]} {
        error "$path does not exist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc report {ok name detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
