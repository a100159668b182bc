set failures 0

proc check {name script} {
    global failures
    if {[catch {uplevel 1 $script} detail]} {
        puts "FAIL $name: $detail"
        incr failures
    } else {
        puts "PASS $name: $detail"
    }
}

proc finish {label} {
    global failures
    if {$failures} {
        puts "$label: $failures checks failed"
        exit 1
    }
    puts "$label: all checks passed"
}

# NGSPICE AND BENCHES
source [file join [file dirname [file dirname [file normalize [info script]]]] tools benchrun.tcl]
