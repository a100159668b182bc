#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root tools rc_reduce.tcl]
set run_root [file join $root build tests rc_reduce]
set netlist [read_text [file join $root tests cases rc_reduce.spice]]
set limit 1e-5

proc drops {vdd vref vss} {
    dict create VDD $vdd VREF $vref VSS $vss
}

proc elements {text} {
    lsearch -all -inline -regexp [split $text \n] {^[RCX]}
}

# VALUES
check values_read {
    foreach {word expected} {1.5f 1.5e-15 2meg 2e6 3k 3e3 -0.125f -1.25e-16 4.7 4.7 1e-3p 1e-15} {
        set got [rcreduce::value $word]
        if {abs($got - $expected) > 1e-9 * abs($expected)} {
            error "$word read as $got"
        }
    }
    refused {rcreduce::value 3x} {"'3x' has an unknown scale"}
}

# THRESHOLD
check drop_past_limit_kept {
    lassign [rcreduce::reduce $netlist [drops 0 1.0001e-5 0] $limit] text lines
    set resistors [lsearch -all -inline [elements $text] R*]
    if {$resistors ne [list "R1 VREF VREF.n0 20.0" "R2 VREF.n0 VREF.t0 30.0" "R3 VREF.n0 VREF.t1 40.0"]} {
        error "resistors: $resistors"
    }
    if {[lsearch -inline [elements $text] X0*] ne "X0 VDD VREF.t0 VSS VSS sky130_fd_pr__nfet_05v0_nvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1"} {
        error "X0: [lsearch -inline [elements $text] X0*]"
    }
    lsearch -inline $lines "VREF *"
}

check drop_at_limit_joined {
    lassign [rcreduce::reduce $netlist [drops 9e-6 1e-5 0] $limit] text lines
    if {[llength [lsearch -all [elements $text] R*]]} {
        error "resistors left: [lsearch -all -inline [elements $text] R*]"
    }
    if {[string match *.t* [join [elements $text]]] || [string match *.n* [join [elements $text]]]} {
        error "node names of Magic left: [elements $text]"
    }
    lsearch -inline $lines "resistors:*"
}

# CAPACITANCE
check capacitors_summed {
    lassign [rcreduce::reduce $netlist [drops 0 0 0] $limit] text lines
    set capacitors [lsearch -all -inline [elements $text] C*]
    if {$capacitors ne [list "C0 VDD VSS 5e-16" "C1 VREF VSS 2.875e-15"]} {
        error "capacitors: $capacitors"
    }
    set line [lsearch -inline $lines "capacitance:*"]
    if {$line ne "capacitance: 3.375e-15 F of 3.625e-15 F kept (93.10 %), 2 capacitors"} {
        error "'$line'"
    }
    set line
}

# ISOLATED NODES
check isolated_joined_with_note {
    lassign [rcreduce::reduce $netlist [drops 0 0 0] $limit] text lines
    set line [lsearch -inline $lines "VSS *"]
    if {![string match "*joined, isolated VSS.t1 joined" $line]} {
        error "'$line'"
    }
    set line
}

check isolated_in_kept_net_refused {
    refused {rcreduce::reduce $netlist [drops 0 0 2e-5] $limit} {"net VSS must keep its resistors" "VSS.t1 has no resistor path"}
}

# REFUSED INPUT
check missing_drop_refused {
    refused {rcreduce::reduce $netlist [dict create VDD 0 VREF 0] $limit} {"no drop for net VSS"}
}

check garbled_drop_refused {
    refused {rcreduce::reduce $netlist [drops 0 0 1e-5x] $limit} {"drop '1e-5x' of net VSS is not a voltage"}
}

check garbled_limit_refused {
    refused {rcreduce::reduce $netlist [drops 0 0 0] 0} {"drop limit '0'"}
}

check garbled_resistor_refused {
    refused {rcreduce::reduce [string map {"R4 VSS VSS.t0 5" "R4 VSS VSS.t0"} $netlist] [drops 0 0 0] $limit} {"unread line 'R4 VSS VSS.t0'"}
}

check negative_resistor_refused {
    refused {rcreduce::reduce [string map {"R4 VSS VSS.t0 5" "R4 VSS VSS.t0 -5"} $netlist] [drops 0 0 0] $limit} {"unread line 'R4 VSS VSS.t0 -5'"}
}

check unknown_element_refused {
    refused {rcreduce::reduce [string map {"C2 VDD" "V2 VDD"} $netlist] [drops 0 0 0] $limit} {"unread line 'V2 VDD"}
}

check resistor_across_nets_refused {
    refused {rcreduce::reduce [string map {"R4 VSS VSS.t0 5" "R4 VREF VSS.t0 5"} $netlist] [drops 0 0 0] $limit} {"resistor R4 joins nets VREF and VSS"}
}

check missing_ends_refused {
    refused {rcreduce::reduce [string map {".ends" ""} $netlist] [drops 0 0 0] $limit} {"subcircuit vref has no .ends"}
}

check empty_netlist_refused {
    refused {rcreduce::reduce "* nothing\n" [drops 0 0 0] $limit} {"no subcircuit"}
}

# COMMAND LINE
proc run_command {args} {
    global root
    exit_and_output [list tclsh [file join $root tools rc_reduce.tcl] {*}$args]
}

check command_writes_netlist {
    file delete -force $run_root
    write_text [file join $run_root drops] "VDD 0\nVREF 2e-5\nVSS 0\n"
    set out [file join $run_root reduced.spice]
    lassign [run_command [file join $root tests cases rc_reduce.spice] [file join $run_root drops] $out 1e-5] status output
    if {$status != 0} {
        error "exit $status: $output"
    }
    set text [read_text $out]
    if {[llength [lsearch -all [elements $text] R*]] != 3 || ![string match "*\n.ends\n" $text]} {
        error "netlist: $text"
    }
    lindex [split $output \n] end
}

check command_missing_input_fails {
    lassign [run_command [file join $run_root missing.spice] [file join $run_root drops] [file join $run_root out.spice] 1e-5] status output
    if {$status != 2 || ![string match "rc_reduce: couldn't open*missing.spice*" $output]} {
        error "exit $status: $output"
    }
    set output
}

check command_garbled_drops_fails {
    write_text [file join $run_root garbled] "VDD 0 extra\n"
    lassign [run_command [file join $root tests cases rc_reduce.spice] [file join $run_root garbled] [file join $run_root out.spice] 1e-5] status output
    if {$status != 2 || ![string match "*unread line 'VDD 0 extra'*" $output]} {
        error "exit $status: $output"
    }
    set output
}

finish test_rc_reduce
