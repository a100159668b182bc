#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root tools vref_rc.tcl]

proc case {name} {
    global root
    read_text [file join $root tests cases $name]
}

# The verdict of one figure, with the C-only value first.
proc verdict {kind c_only rc} {
    lassign [vrefrc::compare [list [list figure $kind $c_only $rc]]] lines failed
    expr {$failed ? "differ" : "agree"}
}

# Each pair must give the verdict whichever side holds which value.
proc verdicts {kind pairs expected} {
    foreach pair $pairs {
        lassign $pair first second
        foreach {c_only rc} [list $first $second $second $first] {
            set got [verdict $kind $c_only $rc]
            if {$got ne $expected} {
                error "$kind $c_only against $rc: $got, not $expected"
            }
        }
    }
    format "%d pairs %s" [llength $pairs] $expected
}

# NETLISTS
check dummy_emitters_known {
    lassign [vrefrc::check_netlist [case vref_rc_dummy.spice]] lines problems
    if {[llength $problems]} {
        error [join $problems "; "]
    }
    set found [lsearch -all -inline $lines "isolated:*"]
    if {[llength $found] != 1 || ![string match "*VSS.t3 on VSS*X7 emitter*X8 emitter*known*" [lindex $found 0]]} {
        error "isolated lines: $found"
    }
    lindex $found 0
}

check resistance_figures {
    lassign [vrefrc::check_netlist [case vref_rc_dummy.spice]] lines problems
    set line [lindex $lines 0]
    if {$line ne "resistors: 18, total 666.9 ohm, largest 250 ohm (R11)"} {
        error "'$line'"
    }
    set line
}

check signal_net_isolated {
    lassign [vrefrc::check_netlist [case vref_rc_signal.spice]] lines problems
    if {[llength $problems] != 1 || ![string match "*n1.n0, n1.t0 on n1*X3 source*X3 body*" [lindex $problems 0]]} {
        error "problems: $problems"
    }
    lindex $problems 0
}

check dummies_beyond_known {
    set text [string map {"X6 VSS.t0 VSS.t1 n3.t1" "X6 VSS.t0 VSS.t1 VSS.t3"} [case vref_rc_dummy.spice]]
    lassign [vrefrc::check_netlist $text] lines problems
    if {![string match "*3 dummy emitters isolated (X6, X7, X8)*" $problems]} {
        error "problems: $problems"
    }
    lindex $problems 0
}

check garbled_line_refused {
    refused {vrefrc::check_netlist [case vref_rc_garbled.spice]} {"unread line 'R13 VSS VSS.n0'"}
}

check unknown_line_refused {
    refused {vrefrc::check_netlist [string map {"C3 VDD" "V3 VDD"} [case vref_rc_dummy.spice]]} {"unread line 'V3 VDD"}
}

check wrong_ports_refused {
    refused {vrefrc::check_netlist [string map {".subckt vref VDD VREF VSS" ".subckt vref_flat VDD VSS"} [case vref_rc_dummy.spice]]} {"ports VDD VSS"}
}

# TOLERANCES
check voltage_tolerance {
    set inside [verdicts voltage {{0.715557 0.7156565} {0.715557 0.7154575}} agree]
    set past [verdicts voltage {{0.715557 0.7156575} {0.715557 0.7154565}} differ]
    format "%s, %s" $inside $past
}

check current_tolerance {
    set inside [verdicts current {{0.123091 0.124300} {1.0 0.9901}} agree]
    set past [verdicts current {{0.123091 0.124340} {1.0 0.9899}} differ]
    format "%s, %s" $inside $past
}

check line_tolerance {
    set inside [verdicts line {{0.0062893 0.0072883} {0.0062893 0.0052903}} agree]
    set past [verdicts line {{0.0062893 0.0072903} {0.0062893 0.0052883}} differ]
    format "%s, %s" $inside $past
}

check missing_figure_fails {
    foreach pair {{- 0.715557} {0.715557 -} {- -}} {
        if {[verdict voltage {*}$pair] ne "differ"} {
            error "$pair agrees"
        }
    }
    lassign [vrefrc::compare {{idd_na current 0.123 -}}] lines failed
    lindex $lines 0
}

# RUNNER OUTPUT
check run_lines_read {
    set output "\[1/2\] idd at tt, 27 C, 3.3 V: idd_na = 0.123091 (7 s)\n\[2/2\] line at tt, 27 C, 3.3 V: no figure: ngspice exit 1 (58 s)"
    set runs [vrefrc::runs $output]
    if {[dict get $runs idd figures idd_na] ne "0.123091" || [dict get $runs line error] ne "ngspice exit 1"} {
        error $runs
    }
    set split [vrefrc::runs "\[1/1\] idd at tt, 27 C, 3.3 V: no figure: idd: no figure: guards failed\nchild process exited abnormally (17 s)\n"]
    if {[dict get $split idd error] ne "idd: no figure: guards failed child process exited abnormally"} {
        error $split
    }
    refused {vrefrc::runs "\[1/1\] idd at tt, 27 C, 3.3 V: no figure: idd: no figure\n\nidd: idd_na at most 1.0"} {"unended run line"}
    refused {vrefrc::runs "\[1/1\] idd at tt, 27 C, 3.3 V: idd_na = 0.12x (7 s)"} {"unread run line"}
}

check point_lines_read {
    set good "point 27 3.3 0.715557 0.623242 0.530964 0.438721 1.00916 0.86531 1.23091E-10 1.23047E-10 0.715566 1.23091E-10"
    set failed "point 27 1000 1000 1000 1000 1000 1000 1000 1000 1000 0.715583 1.23171E-10"
    set values [vrefrc::points "$good\n$failed\n"]
    if {$values ne {0.715557 -}} {
        error $values
    }
    refused {vrefrc::points "point 27 3.3 0.715557 0.62\n"} {"garbled point line"}
}

finish test_vref_rc
