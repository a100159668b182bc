#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] .. ..]]
set base [file join build startup_study grid]
set jobs 5

# RUNS
# corner, temperature, supply, ramp
set runs {}
foreach corner {tt ss ff sf fs} {
    foreach vdd {1.5 3.3 5.0} {
        lappend runs [list $corner 27 $vdd 1e-3]
    }
}
foreach corner {ss fs} {
    foreach vdd {1.5 3.3 5.0} {
        lappend runs [list $corner -20 $vdd 1e-3]
    }
}
foreach corner {tt ss ff sf fs} {
    foreach vdd {1.5 3.3 5.0} {
        foreach ramp {1e-3 1} {
            lappend runs [list $corner 125 $vdd $ramp]
        }
    }
}

proc command_of {run} {
    global base
    lassign $run corner temp vdd ramp
    list signoff sim signoff/vref.toml startup --schematic --corner $corner --at temp=$temp \
        --at vdd=$vdd --at ramp=$ramp --out [file join $base ${corner}_${temp}_${vdd}_$ramp] -j 1
}

# LAUNCH
# Each run is its own signoff sim with one core, and at most jobs of them run at once.
set env(OMP_NUM_THREADS) 1
set waiting $runs
set running 0

proc launch {} {
    global waiting running jobs
    while {$running < $jobs && [llength $waiting]} {
        set run [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        set pipe [open "|[list {*}[command_of $run] 2>@1]" r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list drain $pipe $run]
        incr running
    }
}

proc drain {pipe run} {
    global running output finished
    append output($run) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    catch {close $pipe}
    incr running -1
    incr finished
    puts stderr "done $run"
    launch
}

cd $root
set finished 0
launch
while {$finished < [llength $runs]} {
    vwait finished
}

# SUMMARY
proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The figure comes from the post script's log, and VREF's operating point, its
# peak and its last sample from the run's log.
proc summary {run} {
    global base
    lassign $run corner temp vdd ramp
    set logs [glob -nocomplain [file join $base ${corner}_${temp}_${vdd}_$ramp spec startup * run.log]]
    if {[llength $logs] != 1} {
        return [list "no figure: [llength $logs] run logs" - - - -]
    }
    set dir [file dirname [lindex $logs 0]]
    set post "no post log"
    if {[file exists [file join $dir post.log]]} {
        set post [string trim [read_text [file join $dir post.log]]]
    }
    if {[regexp {settle_ms = (\S+)} $post -> settle]} {
        set figure [format %.1f $settle]
    } else {
        set figure [regsub {^startup: } $post {}]
    }
    set text [read_text [lindex $logs 0]]
    set op -
    if {[regexp -line {^point (.*)$} $text -> body]} {
        set op [format %.4f [lindex $body 2]]
    }
    set peak -
    set peak_time -
    set last -
    foreach {-> time value} [regexp -all -inline -line {^sample (\S+) (\S+)$} $text] {
        if {$peak eq "-" || $value > $peak} {
            set peak $value
            set peak_time $time
        }
        set last $value
    }
    if {$peak ne "-"} {
        set peak [format %.4f $peak]
        set peak_time [format %.1f [expr {1000 * $peak_time}]]
        set last [format %.4f $last]
    }
    list $figure $op $peak $peak_time $last
}

# The row's state as signoff printed it
proc verdict {run} {
    global output
    if {[regexp {row startup, (met|missed|not measured)} $output($run) -> word]} {
        return [string map {{ } _} $word]
    }
    return unknown
}

set handle [open [file join $root sizing startup grid.out] w]
puts $handle "# written by tclsh sizing/startup/grid.tcl, one signoff sim a run; generated"
puts $handle [format "%-6s %5s %4s %5s %10s %8s %8s %9s %8s %-12s  %s" corner temp vdd ramp settle_ms op_vref peak_vref peak_ms end_vref signoff command]
foreach run $runs {
    lassign $run corner temp vdd ramp
    lassign [summary $run] figure op peak peak_time last
    if {![string is double -strict $figure]} {
        puts $handle "# $corner $temp C $vdd V $ramp s: $figure"
        set figure none
    }
    puts $handle [format "%-6s %5s %4s %5s %10s %8s %8s %9s %8s %-12s  %s" $corner $temp $vdd $ramp $figure $op $peak $peak_time $last [verdict $run] [command_of $run]]
}
close $handle
