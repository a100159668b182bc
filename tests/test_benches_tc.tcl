#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set run_root [file join $root build tests benches_tc]
set params_path [file join $root sizing vref.params]
source [file join $root tests helpers.tcl]
source [file join $root benches vref_figures.tcl]
source [file join $root sizing vref_tolerance.tcl]

set params [vrefsize::read_params $params_path]

source [file join $root tests cases bench_procs.tcl]

# RUNS ON THE SCHEMATIC
set idd_run [run_bench [file join $run_root idd_tt] idd]
set tc_run [run_bench [file join $run_root tc_tt] tc]
set line_run [run_bench [file join $run_root line_tt] line]

# COVERAGE
check coverage_refuses_gaps_and_repeats {
    set tc_points [vrefbench::points [dict get $tc_run log]]
    set idd_points [vrefbench::points [dict get $idd_run log]]
    set line_points [lmap point [vrefbench::points [dict get $line_run log]] {
        expr {abs([dict get $point vdd] - 3.3) < 1e-6 ? [dict replace $point vdd 5.1] : $point}
    }]
    set at27 {temp 27 vdd 3.3}
    refused {vrefbench::figures tc [lrange $tc_points 0 end-1] $params tt $at27} {"points at temp"}
    refused {vrefbench::figures tc [lreplace $tc_points end end [lindex $tc_points 0]] $params tt $at27} {"points at temp"}
    refused {vrefbench::figures tc [lreplace $tc_points 3 3 [dict replace [lindex $tc_points 3] vdd 3.2]] $params tt $at27} {"a point has vdd 3.2"}
    refused {vrefbench::figures idd [concat $idd_points $idd_points] $params tt $at27} {"2 points, not one"}
    refused {vrefbench::figures idd $idd_points $params tt {temp 125 vdd 3.3}} {"a point has temp 27"}
    refused {vrefbench::figures line $line_points $params tt $at27} {"points at vdd"}
    set result "refused: a missing, a repeated and an off-supply tc point, two idd points, idd at another temperature, line without 3.3 V"
}

# PLANTED STATES
set shared_files {benches/vref_walk.spice benches/vref_dut.spice}

check jump_state_prints_no_tc {
    set copy [patched vref_jump_state $shared_files]
    set deck [copied_deck $copy tc]
    set result [run_bench [file join $run_root jump_state] tc deck $deck process fs]
    set message [no_figure $result]
    # Other cold points at fs may fail on their own, so only the planted
    # point's entry is read.
    if {![regexp {(?:guards failed at |; )(-20 C, 3.3 V: [^;]*)} $message -> planted]} {
        error "-20 C was not refused: $message"
    }
    if {![regexp {V\(n3\) 0.6900 V outside} $planted]} {
        error "refused for another reason: $planted"
    }
    if {[regexp {ground|gmin} $planted]} {
        error "the balance or gmin guard also refused it: $planted"
    }
    set result "refused by the windows alone: $planted"
}

# SEEDS
# A short walk of the tc deck on the schematic at tt.
proc short_walk {name temps {copy ""}} {
    global root run_root
    set deck [read_text [file join $root benches tc.spice]]
    if {$copy ne ""} {
        set deck [copied_deck $copy tc]
    }
    if {![regsub -line {^compose temps values .*$} $deck "compose temps values $temps" deck]} {
        error "benches/tc.spice has no compose line"
    }
    set deck [string map {"let restart\[26\] = 1" ""} $deck]
    run_bench [file join $run_root $name] tc deck $deck
}

proc replica_lines {log} {
    set result [dict create]
    foreach line [regexp -all -inline -line {^replica\s.*$} $log] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 6} {
            error "garbled replica line '$line'"
        }
        dict set result [lindex $words 1] [lrange $words 2 end]
    }
    return $result
}

# The planted walk throws away its point at 30 C. The point at 35 C must
# then start from 27 C and solve as the clean walk's does, not from the
# 1e3 left by the failure.
check seed_after_failed_point {
    set copy [patched walk_lost_point $shared_files]
    set lost [short_walk lost_point {27 30 35 40} $copy]
    set clean [short_walk clean_point {27 30 35 40}]
    set lost_points [vreftol::points [dict get $lost log]]
    set clean_points [vreftol::points [dict get $clean log]]
    if {[vreftol::solved [dict get $lost_points "30 C, point 2"]]} {
        error "the planted point at 30 C was solved"
    }
    foreach key {{35 C 3.3 V} {40 C 3.3 V}} {
        set ours [dict get $lost_points $key]
        set theirs [dict get $clean_points $key]
        if {!(abs([dict get $ours vref] - [dict get $theirs vref]) < 2e-5)} {
            error "$key: VREF [dict get $ours vref] after the lost point against [dict get $theirs vref]"
        }
        set problems [vrefbench::guard $ours $params tt]
        if {[llength $problems]} {
            error "$key: $problems"
        }
    }
    set replicas [replica_lines [dict get $lost log]]
    if {[lindex [dict get $replicas 35] 1] > 100} {
        error "the replica nets at 35 C kept the sentinel"
    }
    format "35 C solved after the lost 30 C: VREF %s against %s, r4 %s V" [dict get $lost_points "35 C 3.3 V" vref] \
        [dict get $clean_points "35 C 3.3 V" vref] [lindex [dict get $replicas 35] 1]
}

# At -20 C the replica pwells leak femtoamperes into nets held only by the
# sinks' gates. The walk must seed and solve those nets: each lies between
# 0 V and 0.2 V, deep in the sinks' subthreshold, r4 to r6 alike within 1 mV,
# and the replica pwell on r4 carries under 10 fA.
check replica_nets_at_femtoamperes {
    set run [short_walk replica_cold {27 25 20 15 10 5 0 (-5) (-10) (-15) (-20)}]
    set points [vreftol::points [dict get $run log]]
    set cold [dict get $points "-20 C 3.3 V"]
    set problems [vrefbench::guard $cold $params tt]
    if {[llength $problems]} {
        error "-20 C: $problems"
    }
    lassign [dict get [replica_lines [dict get $run log]] -20] r3 r4 r5 r6
    foreach net {r3 r4 r5 r6} {
        set value [set $net]
        if {!($value > 0 && $value < 0.2)} {
            error "$net is $value V at -20 C"
        }
    }
    if {!(abs($r4 - $r5) < 1e-3 && abs($r4 - $r6) < 1e-3)} {
        error "r4 $r4, r5 $r5, r6 $r6 V at -20 C"
    }
    set probe [file join $run_root replica_cold_probe]
    set deck [read_text [file join $run_root replica_cold run.sp]]
    set last [string last "\n.end" $deck]
    if {$last < 0 || [string trim [string range $deck $last end]] ne ".end"} {
        error "the deck does not end in .end"
    }
    set probe_lines [list .control {let value = i(v.xwell_r4.vsense)} {echo "leak_r4 $&value"} .endc .end]
    set deck "[string range $deck 0 $last][join $probe_lines \n]\n"
    file mkdir $probe
    write_text [file join $probe run.sp] $deck
    lassign [run_ngspice $probe run.sp] status log
    if {![regexp -line {^leak_r4 (\S+)$} $log -> leak] || ![string is double -strict $leak]} {
        error "no leak_r4 line (exit $status)"
    }
    if {!(abs($leak) < 1e-14 && abs($leak) > 0)} {
        error "the replica pwell on r4 carries $leak A"
    }
    format "r3 %s, r4 %s, r5 %s, r6 %s V at -20 C, %.3g A in the r4 replica pwell" $r3 $r4 $r5 $r6 $leak
}

# SECOND CALCULATIONS
# tc_ppm at tt from the swept VREF values, sorted here, and against the
# sizing run's figure for the same sizes from its own deck.
check tc_against_box_by_hand {
    set values {}
    set v27 ""
    foreach line [split [dict get $tc_run log] \n] {
        if {![string match "point *" $line]} continue
        set temp [lindex $line 1]
        if {$temp <= 125} {
            lappend values [lindex $line 3]
        }
        if {$temp == 27} {
            set v27 [lindex $line 3]
        }
    }
    set sorted [lsort -real $values]
    set by_hand [expr {1e6 * ([lindex $sorted end] - [lindex $sorted 0]) / ($v27 * 145.0)}]
    set printed [figure [dict get $tc_run post] tc_ppm]
    if {abs($printed - $by_hand) > 1e-3 * $by_hand} {
        error "tc_ppm $printed against $by_hand from the swept values"
    }
    if {![regexp -line {compensated pw2nd tt: .*TC (\d+) ppm/C} [read_text [file join $root sizing vref_size.out]] -> sized]} {
        error "sizing/vref_size.out has no pw2nd tt line"
    }
    if {abs($printed - $sized) > 0.02 * $sized} {
        error "tc_ppm $printed against $sized ppm/C from the sizing run"
    }
    format "tc_ppm %s, %.1f from %d swept values, %s from the sizing run" $printed $by_hand [llength $values] $sized
}

finish "bench tc test"
