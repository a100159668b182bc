#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root sizing vref_tolerance.tcl]

# One point line of the walk: temp, vdd, vref and idd, the rest fixed.
proc line {temp vdd vref idd} {
    format "point %s %s %s 0.62 0.53 0.44 1.0 0.86 %s %s %s %s" $temp $vdd $vref $idd $idd $vref $idd
}

proc walk {args} {
    set lines {}
    foreach {temp vdd vref idd} $args {
        lappend lines [line $temp $vdd $vref $idd]
    }
    vreftol::points [join $lines \n]
}

# LIMITS
check vref_just_inside_and_just_past {
    set earlier [walk 27 3.3 0.715560 1.2e-10]
    set inside [vreftol::compare $earlier [walk 27 3.3 0.715579 1.2e-10]]
    set past [vreftol::compare $earlier [walk 27 3.3 0.715581 1.2e-10]]
    if {[llength [vreftol::verdict $inside]]} {
        error "19 uV refused: [vreftol::verdict $inside]"
    }
    set over [vreftol::verdict $past]
    if {![string match "VREF moves by 21.0 uV at 27 C 3.3 V" [lindex $over 0]]} {
        error "21 uV gave '$over'"
    }
    set result "19 uV within, 21 uV over"
}

check idd_just_inside_and_just_past {
    set earlier [walk 27 3.3 0.7 1.0e-10]
    set inside [vreftol::compare $earlier [walk 27 3.3 0.7 1.0019e-10]]
    set past [vreftol::compare $earlier [walk 27 3.3 0.7 0.9979e-10]]
    if {[llength [vreftol::verdict $inside]]} {
        error "0.19% refused"
    }
    if {![string match "the supply current moves by 0.210% *" [lindex [vreftol::verdict $past] 0]]} {
        error "0.21% gave '[vreftol::verdict $past]'"
    }
    set result "0.19% within, 0.21% over"
}

# WORST POINT
# The largest step is found whichever point comes first, and a point that
# either walk lost is left out.
check worst_point_in_both_orders {
    set earlier [walk 27 3.3 0.7100 1e-10 30 3.3 0.7200 2e-10 35 3.3 0.7300 3e-10]
    set later [walk 27 3.3 0.71001 1e-10 30 3.3 0.72005 2e-10 35 3.3 0.73002 3.001e-10]
    set reversed [walk 35 3.3 0.73002 3.001e-10 30 3.3 0.72005 2e-10 27 3.3 0.71001 1e-10]
    foreach other [list $later $reversed] {
        set comparison [vreftol::compare $earlier $other]
        if {[dict get $comparison at_vref] ne "30 C 3.3 V" || [dict get $comparison at_idd] ne "35 C 3.3 V"} {
            error "picked [dict get $comparison at_vref] and [dict get $comparison at_idd]"
        }
    }
    set lost [walk 27 3.3 0.71001 1e-10 30 1000 1000 1000 35 3.3 0.73002 3e-10]
    set comparison [vreftol::compare $earlier $lost]
    if {[llength [dict get $comparison rows]] != 2 || [dict get $comparison at_vref] ne "35 C 3.3 V"} {
        error "with 30 C lost: [dict get $comparison rows]"
    }
    set result "50 uV at 30 C and 0.033% at 35 C in both orders, the lost point left out"
}

# INPUTS
check refuses_missing_and_garbled_walks {
    refused {vreftol::points "ngspice ended\n"} {"no point line"}
    refused {vreftol::points "point 27 3.3 0.71 0.62\n"} {"garbled point line"}
    refused {vreftol::points [string map {0.62 x0.62} [line 27 3.3 0.71 1e-10]]} {"garbled point line" "n1 is 'x0.62'"}
    refused {vreftol::points "[line 27 3.3 0.71 1e-10]\n[line 27 3.3 0.71 1e-10]"} {"two point lines at 27 C 3.3 V"}
    refused {vreftol::compare [walk 27 3.3 0.71 1e-10] [walk 27 1000 1000 1000]} {"no point solved by both walks"}
    set result "refused: no point, a short line, a garbled field, a repeated point, nothing in common"
}

finish "tolerance study test"
