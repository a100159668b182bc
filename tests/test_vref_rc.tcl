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

check tc_tolerance {
    set inside [verdicts tc {{142.16 143.159} {142.16 141.161}} agree]
    set past [verdicts tc {{142.16 143.161} {142.16 141.159}} differ]
    format "%s, %s" $inside $past
}

check psrr_tolerance {
    set inside [verdicts psrr {{24.6074 24.7064} {24.6074 24.5084}} agree]
    set past [verdicts psrr {{24.6074 24.7084} {24.6074 24.5064}} differ]
    format "%s, %s" $inside $past
}

check missing_figure_fails {
    foreach pair {{- 0.715557} {0.715557 -} {- -}} {
        if {[verdict voltage {*}$pair] ne "differ"} {
            error "$pair agrees"
        }
    }
    foreach kind {tc psrr} {
        foreach pair {{- 24.6} {24.6 -}} {
            if {[verdict $kind {*}$pair] ne "differ"} {
                error "$kind $pair agrees"
            }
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

# The runner's lines of the four rows, one row left out or replaced.
proc run_output {{left_out ""} {replaced ""} {with ""}} {
    set lines {
        "\[1/4\] tc at tt, 27 C, 3.3 V: tc_ppm = 142.16, tc150_ppm = 172.802 (61 s)"
        "\[2/4\] line at tt, 27 C, 3.3 V: line_pct_v = 0.00475128 (30 s)"
        "\[3/4\] idd at tt, 27 C, 3.3 V: idd_na = 0.123097 (4 s)"
        "\[4/4\] psrr at tt, 27 C, 3.3 V: psrr100_db = 24.6074 (5 s)"
    }
    set kept {}
    foreach line $lines {
        regexp {\] (\S+) at} $line -> bench
        if {$bench eq $left_out} continue
        if {$bench eq $replaced} {
            regsub {: .* \(} $line ": $with (" line
        }
        lappend kept $line
    }
    join $kept \n
}

check tc_psrr_lines_read {
    set runs [vrefrc::runs [run_output]]
    set found [list [dict get $runs tc figures tc_ppm] [dict get $runs tc figures tc150_ppm] [dict get $runs psrr figures psrr100_db]]
    if {$found ne {142.16 172.802 24.6074}} {
        error $found
    }
    join $found ", "
}

check tc_psrr_garbled_refused {
    set messages {}
    foreach {bench figures} {
        tc {tc_ppm = 142.1x, tc150_ppm = 172.802} tc {tc_ppm 142.16, tc150_ppm = 172.802} tc {tc_ppm = 142.16,}
        psrr {psrr100_db = nan} psrr {psrr100_db = } psrr {psrr100_db = 24.6 dB}
    } {
        lappend messages [refused {vrefrc::runs [run_output "" $bench $figures]} [list "unread run line" "$bench at tt"]]
    }
    format "%d lines refused" [llength $messages]
}

check tc_psrr_missing_fail {
    set rows {tc line idd psrr}
    set found {}
    foreach bench {tc psrr} {
        foreach side {c reduced rc} {
            lassign [vrefrc::absent $side $side $rows [vrefrc::runs [run_output $bench]]] problems notes
            if {$problems ne [list "$bench on the $side netlist: no figure: no run"] || [llength $notes]} {
                error "$bench left out on $side: problems $problems, notes $notes"
            }
            lappend found [lindex $problems 0]
        }
    }
    lassign [vrefrc::absent c C-only $rows [vrefrc::runs [run_output]]] problems notes
    if {[llength $problems] || [llength $notes]} {
        error "every row ran: problems $problems, notes $notes"
    }
    join $found "; "
}

check rc_guard_only_noted {
    set rows {tc line idd psrr}
    set guard "tc: no figure: guards failed at -20 C, 3.3 V: supply 1.2437e-10 A against ground 1.2218e-10 A\nchild process exited abnormally"
    set output [run_output "" tc "no figure: $guard"]
    lassign [vrefrc::absent rc RC $rows [vrefrc::runs $output]] problems notes
    set expected "tc on the RC netlist: no figure: guards failed at -20 C, 3.3 V: supply 1.2437e-10 A against ground 1.2218e-10 A"
    if {[llength $problems] || $notes ne [list $expected]} {
        error "problems $problems, notes $notes"
    }
    lassign [vrefrc::absent reduced reduced $rows [vrefrc::runs $output]] problems others
    if {[llength $problems] != 1 || [llength $others]} {
        error "reduced: problems $problems, notes $others"
    }
    foreach reason {"ngspice exit 1" "psrr: no figure: 0 ac lines, not one"} {
        lassign [vrefrc::absent rc RC $rows [vrefrc::runs [run_output "" psrr "no figure: $reason"]]] problems others
        if {[llength $problems] != 1 || [llength $others]} {
            error "$reason: problems $problems, notes $others"
        }
    }
    lindex $notes 0
}

check figure_table_sides {
    set rows {tc line idd psrr}
    set sides [dict create c [dict create runs [vrefrc::runs [run_output]]] \
        rc [dict create runs [vrefrc::runs [run_output "" psrr "no figure: ngspice exit 1"]]]]
    set lines [vrefrc::figure_table $rows $sides {c C-only rc RC}]
    set psrr [regexp -all -inline {\S+} [lindex $lines end]]
    if {[llength $lines] != 5 || $psrr ne {psrr100_db 24.6074 -}} {
        error [join $lines " | "]
    }
    join $psrr " "
}

check walk_labels_tc_psrr {
    set labels [vrefrc::walk_labels tc]
    if {[llength $labels] != 36 || [lindex $labels 0] ne "vref_v at 27 C" || [lindex $labels end] ne "vref_v at -20 C"} {
        error "tc labels: [lindex $labels 0] .. [lindex $labels end] ([llength $labels])"
    }
    set single [vrefrc::walk_labels psrr]
    if {$single ne [list "vref_v (psrr)"]} {
        error "psrr labels: $single"
    }
    format "%d tc points, %s" [llength $labels] [lindex $single 0]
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

check pnp_terminals_named {
    set netlist [vrefrc::parse [string map {"X8 VSS.t0 VSS.t4 VSS.t3" "X8 VSS.t0 VSS.t4 VSS.t0"} [case vref_rc_dummy.spice]]]
    set lines [vrefrc::pnp_terminals $netlist]
    if {$lines ne [list "pnp terminals: X8 has its emitter on its collector's node VSS.t0"]} {
        error "lines: $lines"
    }
    set shared [vrefrc::pnp_terminals [vrefrc::parse [case vref_rc_dummy.spice]]]
    if {$shared ne [list "pnp terminals: X7, X8 share the emitter node VSS.t3"]} {
        error "lines: $shared"
    }
    set own [vrefrc::pnp_terminals [vrefrc::parse [string map {"X8 VSS.t0 VSS.t4 VSS.t3" "X8 VSS.t0 VSS.t4 VSS.t6"} [case vref_rc_dummy.spice]]]]
    if {$own ne [list "pnp terminals: each emitter on a node of its own"]} {
        error "lines: $own"
    }
    join [concat $lines $shared $own] "; "
}

# DROPS
# The printed values of an operating point of the test netlist, with the
# ground current given and the node VREF.n0 given unless left out.
proc printed_op {ground {left_out ""}} {
    set values {
        vdd 3.3 vref 0.7151 vss 0 xdut.vdd.t0 3.2999987 xdut.vref.n0 0.715103 xdut.vref.t0 0.7151032
        xdut.vref.t1 0.7151041 xdut.vss.t0 1.5e-7 xdut.vss.t1 0
    }
    set lines [list "vddmeter#branch = 1.0e-07" "vssmeter#branch = $ground"]
    foreach {name volts} $values {
        if {$name ne $left_out} {
            lappend lines "$name = $volts"
        }
    }
    join $lines \n
}

check drops_of_nets {
    set netlist [vrefrc::parse [case rc_reduce.spice]]
    lassign [vrefrc::net_drops $netlist [vrefrc::printed [printed_op 1.0e-07]]] drops supply
    set expected {VDD 1.3e-6 VREF 4.1e-6 VSS 1.5e-7}
    foreach {net volts} $expected {
        if {abs([dict get $drops $net] - $volts) > 1e-12} {
            error "$net drops [dict get $drops $net] V, not $volts V"
        }
    }
    format "VDD %.3g V, VREF %.3g V, VSS %.3g V at %.3g A" {*}[dict values $drops] $supply
}

check drops_balance_limit {
    set netlist [vrefrc::parse [case rc_reduce.spice]]
    vrefrc::net_drops $netlist [vrefrc::printed [printed_op 0.9901e-07]]
    refused {vrefrc::net_drops $netlist [vrefrc::printed [printed_op 0.9899e-07]]} {"supply 1e-07 A against ground 9.899e-08 A"}
}

check drops_missing_node_refused {
    set netlist [vrefrc::parse [case rc_reduce.spice]]
    refused {vrefrc::net_drops $netlist [vrefrc::printed [printed_op 1.0e-07 xdut.vref.n0]]} {"no voltage of node VREF.n0"}
}

check drops_missing_meter_refused {
    set netlist [vrefrc::parse [case rc_reduce.spice]]
    refused {vrefrc::net_drops $netlist [vrefrc::printed [string map {vssmeter other} [printed_op 1.0e-07]]]} {"no current of vssmeter"}
}

check printed_garbled_refused {
    refused {vrefrc::printed "xdut.vref.n0 = 0.71x"} {"garbled value line 'xdut.vref.n0 = 0.71x'"}
    refused {vrefrc::printed "Error: no such vector\nvdd = 3.3"} {"ngspice reported 'Error: no such vector'"}
}

finish test_vref_rc
