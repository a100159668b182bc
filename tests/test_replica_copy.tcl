#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set run_root [file join $root build tests replica_copy]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set planned [file join $root cells vref wells_planned.spice]
set netlist [file join $root build vref.spice]
source [file join $root tests helpers.tcl]
source [file join $root sizing vref_size.tcl]

# COPIED CURRENT
# The sizing deck at tt and 125 C: each sink's drain current, junction
# included, against its replica's held current, within 5 %.
set copied ""
check copied_current_run {
    set params [vrefsize::read_params [file join $root sizing vref.params]]
    set deck [vrefsize::trial_deck $params [dict create corner tt vdd 3.3 model pw2nd temps {{125} {}}]]
    set dir [file join $run_root hand]
    set texts [vrefsize::run_all [list $dir $deck] 1 300]
    set copied [dict get [vrefsize::points [dict get $texts $dir]] 125]
    if {[llength [vrefsize::guard $copied]]} {
        error "guards failed: [vrefsize::guard $copied]"
    }
    format "VREF %.4f V at tt and 125 C" [dict get $copied vref]
}

foreach index {3 4 5 6} {
    check sink_${index}_copies_replica {
        if {$copied eq ""} {
            error "no run"
        }
        set sink [dict get $copied sink_$index]
        set replica [dict get $copied leak_r$index]
        if {abs($sink - $replica) > 0.05 * $replica} {
            error [format "sink %.4g A against replica %.4g A" $sink $replica]
        }
        format "sink %.4g A, replica %.4g A, %+.2f %%" $sink $replica [expr {100 * ($sink - $replica) / $replica}]
    }
}

finish "replica copy test"
