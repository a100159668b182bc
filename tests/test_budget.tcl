#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]

if {[catch {source [file join $root sizing vref_budget.tcl]} message]} {
    puts "FAIL source: $message"
    exit 1
}

proc same {got expected} {
    if {$got ne $expected} {
        error "got '$got', expected '$expected'"
    }
    return $got
}

proc point_line {temp vref {n3 0.35}} {
    set n2 [expr {$n3 + 0.12}]
    set n1 [expr {$n2 + 0.12}]
    format "point temp=%s vref=%s n1=%s n2=%s n3=%s nc1=1.0 nc2=0.85 idd=2e-08 iss=2e-08 vref_low=%s idd_low=2e-08" \
        $temp $vref $n1 $n2 $n3 $vref
}

# STRIPPING
check strip_one_line {
    same [vrefbudget::strip_junctions "X0 nc2 VREF VREF VREF sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5"] \
        "X0 nc2 VREF VREF VREF sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5"
}

check strip_continuation_lines {
    set text "X1 n2 n2 n3 n3 sky130_fd_pr__nfet_g5v0d10v5 w=4\n+ ad=0.58 pd=4.29\n* comment inside the card\n+ as=0.58 ps=4.29 l=0.5"
    same [vrefbudget::strip_junctions $text] "X1 n2 n2 n3 n3 sky130_fd_pr__nfet_g5v0d10v5 w=4\n* comment inside the card\n+ l=0.5"
}

check strip_upper_case_and_spaces {
    same [vrefbudget::strip_junctions "X2 d g s b sky130_fd_pr__nfet_g5v0d10v5 AD=1 As = 2 PD=3 pS=4 w=1"] \
        "X2 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=1"
}

check strip_values_in_braces {
    same [vrefbudget::strip_junctions "X3 d g s b sky130_fd_pr__nfet_g5v0d10v5 ad={2*0.29*w} as={ 0.58 * max({nf},1) } w=4"] \
        "X3 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=4"
}

check strip_keeps_nodes_and_other_cards {
    set text "X4 pd ad g b sky130_fd_pr__nfet_g5v0d10v5 nrd=0.1 ad=1\n.param ad=1\nC1 ad pd 1f\n* ad=2"
    same [vrefbudget::strip_junctions $text] "X4 pd ad g b sky130_fd_pr__nfet_g5v0d10v5 nrd=0.1\n.param ad=1\nC1 ad pd 1f\n* ad=2"
}

check leftovers_found_and_cleared {
    set text "X5 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=4\n+ PS = 4.29"
    set found [vrefbudget::junction_leftovers $text]
    if {[llength $found] != 1} {
        error "found '$found' in the card with ps"
    }
    same [vrefbudget::junction_leftovers [vrefbudget::strip_junctions $text]] ""
    format "%s before stripping, none after" [lindex $found 0]
}

# EFFECT TABLE
check worst_by_magnitude_negative_larger {
    set effects [dict create tt {status ok value 0.002} ff {status ok value -0.006}]
    set worst [vrefbudget::worst_effect $effects]
    same [list [dict get $worst corner] [dict get $worst value]] {ff -0.006}
}

check worst_by_magnitude_positive_larger {
    set effects [dict create ff {status ok value -0.002} tt {status ok value 0.006}]
    set worst [vrefbudget::worst_effect $effects]
    same [list [dict get $worst corner] [dict get $worst value]] {tt 0.006}
}

check budget_over_and_under {
    lassign [vrefbudget::verdict "pw2nd on the test" [dict create tt {status ok value -0.0051} ss {status ok value 0.001}]] under over_line
    if {$under || ![string match "*worst -5.10 mV at tt, over 5 mV" $over_line]} {
        error "over budget read as '$over_line'"
    }
    lassign [vrefbudget::verdict "pw2nd on the test" [dict create tt {status ok value 0.0049}]] under line
    if {!$under || ![string match "*under 5 mV" $line]} {
        error "under budget read as '$line'"
    }
    set line
}

# FAILED CASES
check failed_guard_gives_no_number {
    set text "[point_line 27 0.71]\n[point_line 125 0.7133 0.90]"
    set result [vrefbudget::case_point $text]
    if {[dict get $result status] ne "failed" || [dict exists $result record]} {
        error "a point with V(n3) 0.90 V gave '$result'"
    }
    set row [vrefbudget::row tt extracted pw2nd $result ""]
    if {![string match "*failed: 125 C: V(n3)*" $row] || [string first 0.7133 $row] >= 0} {
        error "row '$row'"
    }
    set row
}

check failed_run_missing_point_and_sentinel {
    set sentinel [string map {0.7133 1000 0.35 1000 0.47 1000 0.59 1000} [point_line 125 0.7133]]
    foreach text [list "run failed: ngspice exit status 124 in build/budget/x" [point_line 27 0.71] $sentinel] \
            fragment {"exit status 124" "no point at 125 C" "did not converge"} {
        set result [vrefbudget::case_point $text]
        if {[dict get $result status] ne "failed" || [string first $fragment [dict get $result reason]] < 0} {
            error "gave '$result'"
        }
    }
    set result "all three failed"
}

check failed_reference_fails_the_effect {
    set good [vrefbudget::case_point "[point_line 27 0.71]\n[point_line 125 0.7133]"]
    set bad [vrefbudget::case_point [point_line 27 0.71]]
    set effect [vrefbudget::effect $good $bad]
    if {[dict get $effect status] ne "failed" || [dict exists $effect value]} {
        error "gave '$effect'"
    }
    set row [vrefbudget::row tt extracted pw2nd $good $effect]
    if {![string match "*failed: the devices-alone case failed" $row]} {
        error "row '$row'"
    }
    set row
}

check failed_corner_is_not_under {
    set effects [dict create tt {status ok value 0.001} fs {status failed reason "the case failed"}]
    lassign [vrefbudget::verdict "pw2dn on the test" $effects] under line
    if {$under || [string first "failed at fs" $line] < 0} {
        error "read as '$line'"
    }
    lassign [vrefbudget::verdict "pw2dn on the test" [dict create fs {status failed reason x}]] under line
    if {$under || [regexp {[0-9] mV} $line]} {
        error "every corner failed, read as '$line'"
    }
    set line
}

# REFUSALS
# The inputs are checked before any deck is written or run.
set run_root [file join $root build tests budget]
file delete -force $run_root
write_text [file join $run_root layout.gds] ""
write_text [file join $run_root extracted.spice] ".subckt vref VDD VREF VSS\n.ends vref\n"
set gds_time [file mtime [file join $run_root layout.gds]]

proc budget_with {netlist gds wells} {
    set saved [list $vrefbudget::extracted_path $vrefbudget::gds_path $vrefbudget::wells_path]
    lassign [list $netlist $gds $wells] vrefbudget::extracted_path vrefbudget::gds_path vrefbudget::wells_path
    try {
        vrefbudget::main
    } finally {
        lassign $saved vrefbudget::extracted_path vrefbudget::gds_path vrefbudget::wells_path
    }
}

check refuses_missing_netlist {
    refused {budget_with [file join $run_root none.spice] [file join $run_root layout.gds] $vrefbudget::wells_path} {"no " none.spice}
}

check refuses_stale_netlist {
    file mtime [file join $run_root extracted.spice] [expr {$gds_time - 60}]
    refused {budget_with [file join $run_root extracted.spice] [file join $run_root layout.gds] $vrefbudget::wells_path} {"is older than" "signoff extract"}
}

check refuses_missing_wells {
    file mtime [file join $run_root extracted.spice] [expr {$gds_time + 60}]
    refused {budget_with [file join $run_root extracted.spice] [file join $run_root layout.gds] [file join $run_root none_wells.spice]} {"no " none_wells.spice}
}

finish "budget test"
