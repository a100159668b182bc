#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set run_root [file join $root build tests ringcheck_nested]
set cases [file join $root tests cases]
source [file join $root tests helpers.tcl]
source [file join $root tools ringcheck.tcl]

file delete -force $run_root
file mkdir $run_root

# A's ring is labelled OTHER and a second ptap ring labelled VSS stands
# 0.5 um outside it. The innermost ring must be reported on OTHER, so that
# the outer VSS ring does not stand in.
check outer_ring_on_the_expected_net_does_not_stand_in {
    set gds [draw_layout [file join $cases ringcheck_layout.tcl] RING_ nested_swapped $run_root]
    lassign [ringcheck::check [dict create gds $gds cell ring_case \
        table [file join $cases ringcheck_table.tcl] run [file join $run_root run]]] failures lines
    set line [lsearch -inline -glob $lines "* A: *"]
    if {![string match "FAIL A: *on OTHER, not VSS*" $line]} {
        error "'$line', expected A's ring on OTHER"
    }
    set line
}

finish test_ringcheck_nested
