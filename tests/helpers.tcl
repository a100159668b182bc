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

# NGSPICE
# Runs deck in dir with one thread and a fixed seed, and returns the exit
# status and the log. ngspice reads .spiceinit from the working folder, so it
# runs from dir.
proc run_ngspice {dir deck {init_lines {}}} {
    set init [open [file join $dir .spiceinit] w]
    puts $init "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1"
    foreach line $init_lines { puts $init $line }
    close $init

    set here [pwd]
    cd $dir
    set status 0
    if {[catch {exec env OMP_NUM_THREADS=1 timeout 300 ngspice -b $deck >& run.log} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    cd $here

    set log [open [file join $dir run.log]]
    set text [read $log]
    close $log
    list $status $text
}
