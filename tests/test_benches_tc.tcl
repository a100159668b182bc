#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set run_root [file join $root build tests benches_tc]
set params_path [file join $root sizing vref.params]
source [file join $root tests helpers.tcl]
source [file join $root benches vref_figures.tcl]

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
    if {![regexp {at -20 C, 3.3 V: V\(n3\) 0.6900 V outside} $message]} {
        error "refused for another reason: $message"
    }
    if {[regexp {ground|gmin} $message]} {
        error "the balance or gmin guard also refused it: $message"
    }
    set result "refused by the windows alone: [string range $message 0 160]..."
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
