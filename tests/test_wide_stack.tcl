#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set run_root [file join $root build tests wide_stack]
source [file join $root tests helpers.tcl]
source [file join $root sizing vref_box.tcl]

set patch [file join $root tests faults wide_stack.patch]
set corners {tt ff sf}
set limit 150

# The clean schematic and the patched copy, each with the tc row of the spec
# runner at the corners where the clean schematic meets the row.
proc tc_row {tree netlist corners out} {
    set command [list tclsh [file join $tree tools specrun.tcl] --netlist $netlist --rows tc \
        --corners [join $corners ,] --jobs [llength $corners] --out $out]
    catch {exec {*}$command 2>@1} output
    set results [overlays::run_results $output]
    set found [dict create]
    foreach corner $corners {
        if {![dict exists $results [list $corner 0]]} {
            error "no tc line at $corner: [string range $output end-400 end]"
        }
        dict set found $corner [dict get $results [list $corner 0]]
    }
    return $found
}

# The copy is patched before the search's build of a sized tree, which is the
# fault's build: schematic, layout, overlay and guard windows.
proc build_copy {root dir patch} {
    vrefbox::make_tree $dir [vrefsize::read_params [file join $root sizing vref.params]]
    exec sh -c "cd '$dir' && patch -p1 -s < '$patch'" 2>@1
    vrefbox::build_tree $dir 3
}

check patch_says_it_is_a_test_bug {
    set first [lindex [split [read_text $patch] \n] 0]
    if {![string match "Deliberate test bug*" $first]} {
        error "first line '$first'"
    }
    set result "first line: $first"
}

set copy [file join $run_root patched]
build_copy $root $copy $patch
set clean [tc_row $root [file join $root build vref.spice] $corners [file join $run_root clean_runs]]
set wide [tc_row $copy [file join $copy build vref.spice] $corners [file join $run_root patched_runs]]

check clean_meets_the_row {
    dict for {corner outcome} $clean {
        lassign $outcome kind value
        if {$kind ne "figure" || $value > $limit} {
            error "clean schematic at $corner: $outcome"
        }
    }
    set result [join [lmap {corner outcome} $clean {format "%s %.1f" $corner [lindex $outcome 1]}] ", "]
}

# The catch is a printed figure over the limit, never a walk that printed
# nothing.
check wide_stack_prints_tc_over_the_limit {
    dict for {corner outcome} $wide {
        lassign $outcome kind value
        if {$kind ne "figure"} {
            error "patched copy at $corner printed no figure: $value"
        }
        if {$value <= $limit} {
            error "patched copy at $corner: $value ppm/C within the limit"
        }
    }
    set result [join [lmap {corner outcome} $wide {format "%s %.1f" $corner [lindex $outcome 1]}] ", "]
}

check guard_windows_follow_the_patch {
    set clean_params [vrefsize::read_params [file join $root sizing vref.params]]
    set wide_params [vrefsize::read_params [file join $copy sizing vref.params]]
    set clean_m5 [lindex [dict get $clean_params expect_m5_tt] 10]
    set wide_m5 [lindex [dict get $wide_params expect_m5_tt] 10]
    set fall [expr {$clean_m5 - $wide_m5}]
    # m VT ln 4 at 27 C with m 1.655 is 59.3 mV
    if {$fall < 0.045 || $fall > 0.075} {
        error [format "M5's window at tt and 27 C fell by %.1f mV" [expr {1000 * $fall}]]
    }
    set result [format "M5's window at tt and 27 C fell by %.1f mV against 59.3 mV by hand" [expr {1000 * $fall}]]
}

finish test_wide_stack
