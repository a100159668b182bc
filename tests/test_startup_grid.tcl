#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set run_root [file join $root build tests startup_grid]
source [file join $root tests helpers.tcl]
source [file join $root sizing startup grid.tcl]

set point "point 27 1.5 0.7116 0.6129 0.5137 0.4141 1.0091 0.8713 4.76e-11 4.76e-11 0.7116 4.76e-11"

# A run folder laid out as signoff sim leaves it, with the given post log and
# run log. An empty post text writes no post log.
proc run_folder {name post log} {
    global run_root
    set folder [file join $run_root $name]
    file delete -force $folder
    set dir [file join $folder spec startup ss_run]
    file mkdir $dir
    if {$post ne ""} {
        write_text [file join $dir post.log] $post\n
    }
    write_text [file join $dir run.log] $log
    return $folder
}

# The transient line and the samples of a run that stops at 0.601 s
proc samples {pairs} {
    join [concat [list "transient 0.001 0.601"] [lmap {time value} $pairs {string cat "sample $time $value"}]] \n
}

# READINGS
check "a good run gives its figure, point, peak, peak time and last sample" {
    set folder [run_folder good "settle_ms = 11.684" "$point\n[samples {0 0 0.001 0.95 0.002 0.99 0.1 0.7116}]\n"]
    set got [summary $folder]
    if {$got ne {11.7 0.7116 0.9900 2.0 0.7116}} { error $got }
    set got
}

check "the peak is the greatest sample whether it comes first or second" {
    set first [summary [run_folder peak_first "settle_ms = 5" "$point\n[samples {0.001 0.9 0.002 0.8}]\n"]]
    set second [summary [run_folder peak_second "settle_ms = 5" "$point\n[samples {0.001 0.8 0.002 0.9}]\n"]]
    if {[lrange $first 2 3] ne {0.9000 1.0} || [lrange $second 2 3] ne {0.9000 2.0}} {
        error "$first and $second"
    }
    list $first $second
}

check "a post log without a figure gives its words" {
    set got [summary [run_folder no_figure "startup: no figure: guards failed" "$point\n[samples {0 0 0.001 0.6}]\n"]]
    if {[lindex $got 0] ne "no figure: guards failed"} { error $got }
    lindex $got 0
}

# REFUSED RUNS
check "a garbled or missing input is refused" {
    set messages {}
    lappend messages [refused {summary [run_folder garbled "settle_ms = 5" "$point\n[samples {0.001 0.9 0.002 x}]\n"]} {garbled sample line 'sample 0.002 x'}]
    lappend messages [refused {summary [run_folder short "settle_ms = 5" "$point\n[samples {0.001 0.9}]\nsample 0.002\n"]} {garbled sample line}]
    lappend messages [refused {summary [run_folder one_sample "settle_ms = 5" "$point\n[samples {0.001 0.9}]\n"]} {1 samples}]
    lappend messages [refused {summary [run_folder no_transient "settle_ms = 5" "$point\nsample 0 0\nsample 0.001 0.6\n"]} {0 transient lines}]
    lappend messages [refused {summary [run_folder no_point "settle_ms = 5" "[samples {0 0 0.001 0.6}]\n"]} {no operating point}]
    lappend messages [refused {summary [run_folder two_points "settle_ms = 5" "$point\n$point\n[samples {0 0 0.001 0.6}]\n"]} {2 points}]
    lappend messages [refused {summary [run_folder short_point "settle_ms = 5" "point 27 1.5 0.7116\n[samples {0 0 0.001 0.6}]\n"]} {garbled point line}]
    lappend messages [refused {summary [run_folder no_post "" "$point\n[samples {0 0 0.001 0.6}]\n"]} {no post log}]
    lappend messages [refused {summary [run_folder failed_op "" "Error: The operating point could not be simulated successfully.\npoint -20\n"]} {no post log {after ngspice's 'The operating point could not be simulated successfully.'}}]
    set folder [run_folder two_logs "settle_ms = 5" "$point\n[samples {0 0 0.001 0.6}]\n"]
    file mkdir [file join $folder spec startup other_run]
    write_text [file join $folder spec startup other_run run.log] ""
    lappend messages [refused {summary $folder} {2 run logs}]
    lappend messages [refused {summary [file join $run_root absent]} {0 run logs}]
    llength $messages
}

# OPTIONS
check "without options the grid runs as recorded" {
    set chosen [options {}]
    if {$chosen ne {set grid out sizing/startup/grid.out jobs 5}} { error $chosen }
    if {[llength $runs] != 51 || $base ne [file join build startup_study grid]} {
        error "[llength $runs] runs in $base"
    }
    set chosen
}

check "the compensated set has its own runs, folders and output" {
    set chosen [options {--set compensated --jobs 4 --out build/grid_compensated.out}]
    if {$chosen ne {set compensated out build/grid_compensated.out jobs 4}} { error $chosen }
    if {[dict get [options {--set compensated}] out] ne "sizing/startup/grid_compensated.out"} {
        error "default output [dict get [options {--set compensated}] out]"
    }
    set expected {}
    foreach corner {tt ss ff sf fs} {
        foreach vdd {1.5 3.3 5.0} {
            lappend expected [list $corner 27 $vdd 1e-3]
        }
    }
    foreach corner {tt ss ff sf fs} {
        lappend expected [list $corner 125 1.5 1e-3]
    }
    lappend expected {ss -20 1.5 1e-3} {fs -20 1.5 1e-3}
    if {[runs_of compensated] ne $expected} { error [runs_of compensated] }
    if {[base_of compensated] ne [file join build startup_study compensated]} { error [base_of compensated] }
    llength $expected
}

check "a garbled or unknown option is refused" {
    set messages {}
    lappend messages [refused {options {--sets compensated}} {unknown option '--sets'}]
    lappend messages [refused {options {compensated}} {'compensated' has no value}]
    lappend messages [refused {options {--set compensated --out}} {'--out' has no value}]
    lappend messages [refused {options {--set cold}} {unknown set 'cold'}]
    lappend messages [refused {options {--set grid --set compensated}} {--set is given twice}]
    lappend messages [refused {options {--out {}}} {no output file}]
    lappend messages [refused {options {--out --jobs}} {no output file}]
    foreach jobs {0 -1 x 2.5 {}} {
        lappend messages [refused {options [list --jobs $jobs]} {not a positive whole number}]
    }
    llength $messages
}

finish "start-up grid test"
