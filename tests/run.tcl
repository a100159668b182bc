set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set passed 0
set failed 0
set misses [dict create]

# LISTED MISSES
if {[file exists tests/misses]} {
    set handle [open tests/misses]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            puts "FAIL tests/misses: unreadable row '$line'"
            incr failed
            continue
        }
        dict set misses $name $reason
    }
    close $handle
}

proc run {command limit} {
    set code [catch {exec timeout $limit {*}$command >@ stdout 2>@ stdout} message options]
    if {$code == 0} {return 0}
    set status [lindex [dict get $options -errorcode] 0]
    if {$status eq "CHILDSTATUS"} {return [lindex [dict get $options -errorcode] 2]}
    puts "error: $message"
    return 1
}

# OWN TESTS
foreach test [lsort [glob -nocomplain tests/test_*.tcl]] {
    set name [file rootname [file tail $test]]
    puts "=== $name"
    set status [run [list tclsh $test] 1800]
    if {$status == 0} {
        puts "pass $name"
        incr passed
        if {[dict exists $misses $name]} {
            puts "note: $name is a listed miss and now passes; take it off tests/misses"
        }
    } elseif {[dict exists $misses $name]} {
        puts "miss $name (listed): [dict get $misses $name]"
    } else {
        puts "FAIL $name (exit $status)"
        incr failed
    }
}

# RING CHECK
puts "=== make ringcheck"
if {[run {make --no-print-directory ringcheck} 900] == 0} {
    puts "pass ringcheck"
    incr passed
} else {
    puts "FAIL ringcheck"
    incr failed
}

# SIGN-OFF
foreach config {prims vref} {
    puts "=== signoff run signoff/$config.toml"
    set log build/tests/signoff_$config.out
    file mkdir build/tests
    run [list sh -c "signoff run signoff/$config.toml > $log 2>&1"] 3000
    set handle [open $log]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    puts [join $lines \n]
    set verdict [lindex $lines end]
    if {[regexp {^SIGNOFF (PASS|OPEN) } $verdict]} {
        puts "pass signoff_$config"
        incr passed
    } else {
        puts "FAIL signoff_$config: $verdict"
        incr failed
    }
}

# PENDING
puts "=== signoff/pending"
if {[file exists signoff/pending]} {
    set handle [open signoff/pending]
    puts [string trimright [read $handle]]
    close $handle
} else {
    puts "FAIL signoff/pending is missing"
    incr failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
