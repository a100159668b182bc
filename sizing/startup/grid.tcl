#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches vref_figures.tcl]

# RUNS
# Each set lists its runs as corner, temperature, supply and ramp, and has its
# own run folders and output.
proc runs_of {set} {
    set runs {}
    switch -- $set {
        grid {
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
        }
        compensated {
            foreach corner {tt ss ff sf fs} {
                foreach vdd {1.5 3.3 5.0} {
                    lappend runs [list $corner 27 $vdd 1e-3]
                }
            }
            foreach corner {tt ss ff sf fs} {
                lappend runs [list $corner 125 1.5 1e-3]
            }
            foreach corner {ss fs} {
                lappend runs [list $corner -20 1.5 1e-3]
            }
        }
        default {
            error "unknown set '$set', not grid or compensated"
        }
    }
    return $runs
}

proc base_of {set} {
    file join build startup_study $set
}

proc default_out {set} {
    expr {$set eq "grid" ? "sizing/startup/grid.out" : "sizing/startup/grid_$set.out"}
}

# OPTIONS
# Returns set, out and jobs. Without options the script runs the grid into
# sizing/startup/grid.out, five runs at a time.
proc options {arguments} {
    set usage "usage: tclsh sizing/startup/grid.tcl ?--set grid|compensated? ?--out FILE? ?--jobs N?"
    if {[llength $arguments] % 2} {
        error "$usage: '[lindex $arguments end]' has no value"
    }
    set given [dict create]
    foreach {key value} $arguments {
        if {$key ni {--set --out --jobs}} {
            error "$usage: unknown option '$key'"
        }
        if {[dict exists $given $key]} {
            error "$usage: $key is given twice"
        }
        dict set given $key $value
    }
    set set grid
    if {[dict exists $given --set]} {
        set set [dict get $given --set]
    }
    runs_of $set
    set out [default_out $set]
    if {[dict exists $given --out]} {
        set out [dict get $given --out]
        if {$out eq "" || [string match -* $out]} {
            error "$usage: '$out' is no output file"
        }
    }
    set jobs 5
    if {[dict exists $given --jobs]} {
        set jobs [dict get $given --jobs]
        if {![string is digit -strict $jobs] || $jobs < 1} {
            error "$usage: --jobs '$jobs' is not a positive whole number"
        }
    }
    dict create set $set out $out jobs [scan $jobs %d]
}

set base [base_of grid]
set runs [runs_of grid]
set jobs 5

proc command_of {run} {
    global base
    lassign $run corner temp vdd ramp
    list signoff sim signoff/vref.toml startup --schematic --corner $corner --at temp=$temp \
        --at vdd=$vdd --at ramp=$ramp --out [file join $base ${corner}_${temp}_${vdd}_$ramp] -j 1
}

# LAUNCH
# Each run is its own signoff sim with one core, and at most jobs of them run at once.
set env(OMP_NUM_THREADS) 1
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

# SUMMARY
proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The figure comes from the post script's log, and VREF's operating point, its
# peak and its last sample from the run's log, read by the benches' own
# readers. A run without one run log, one point or a readable transient is an
# error.
proc summary {folder} {
    set logs [glob -nocomplain [file join $folder spec startup * run.log]]
    if {[llength $logs] != 1} {
        error "[llength $logs] run logs in $folder"
    }
    set dir [file dirname [lindex $logs 0]]
    # signoff runs no post script after an ngspice error, so the first error
    # of the run log is named with the missing post log.
    if {![file exists [file join $dir post.log]]} {
        set cause ""
        if {[regexp -line {^Error: (.*\S)\s*$} [read_text [lindex $logs 0]] -> first]} {
            set cause " after ngspice's '$first'"
        }
        error "no post log in $dir$cause"
    }
    set post [string trim [read_text [file join $dir post.log]]]
    if {[regexp {^settle_ms = (\S+)$} $post -> settle] && [string is double -strict $settle]} {
        set figure [format %.1f $settle]
    } else {
        set figure [regsub {^startup: } $post {}]
    }

    set text [read_text [lindex $logs 0]]
    set points [vrefbench::points $text]
    if {[llength $points] != 1} {
        error "[llength $points] points in $dir, not one"
    }
    set record [vrefbench::transient $text]
    set values [dict get $record values]
    set highest 0
    foreach value $values index [lsearch -all $values *] {
        if {$value > [lindex $values $highest]} {
            set highest $index
        }
    }
    set peak [lindex $values $highest]
    set peak_time [lindex [dict get $record times] $highest]
    list $figure [format %.4f [dict get [lindex $points 0] vref]] [format %.4f $peak] \
        [format %.1f [expr {1000 * $peak_time}]] [format %.4f [lindex $values end]]
}

# The row's state as signoff printed it
proc verdict {run} {
    global output
    if {[regexp {row startup, (met|missed|not measured)} $output($run) -> word]} {
        return [string map {{ } _} $word]
    }
    return unknown
}

# MAIN
# Sourced by the tests for its options and summary alone.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {options $argv} chosen]} {
        puts stderr $chosen
        exit 2
    }
    set base [base_of [dict get $chosen set]]
    set runs [runs_of [dict get $chosen set]]
    set jobs [dict get $chosen jobs]
    set waiting $runs
    set day [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    cd $root
    set out [file join $root [dict get $chosen out]]
    if {![file isdirectory [file dirname $out]]} {
        puts stderr "no folder for $out"
        exit 2
    }
    set finished 0
    launch
    while {$finished < [llength $runs]} {
        vwait finished
    }

    # The recorded grid keeps its first line
    set handle [open $out w]
    if {[llength $argv]} {
        puts $handle "# output of tclsh sizing/startup/grid.tcl $argv (run of $day), one signoff sim a run; generated"
    } else {
        puts $handle "# written by tclsh sizing/startup/grid.tcl, one signoff sim a run; generated"
    }
    puts $handle [format "%-6s %5s %4s %5s %10s %8s %8s %9s %8s %-12s  %s" corner temp vdd ramp settle_ms op_vref peak_vref peak_ms end_vref signoff command]
    foreach run $runs {
        lassign $run corner temp vdd ramp
        if {[catch {summary [file join $base ${corner}_${temp}_${vdd}_$ramp]} values]} {
            set values [list "no figure: $values" - - - -]
        }
        lassign $values figure op peak peak_time last
        if {![string is double -strict $figure]} {
            puts $handle "# $corner $temp C $vdd V $ramp s: $figure"
            set figure none
        }
        puts $handle [format "%-6s %5s %4s %5s %10s %8s %8s %9s %8s %-12s  %s" $corner $temp $vdd $ramp $figure $op $peak $peak_time $last [verdict $run] [command_of $run]]
    }
    close $handle
}
