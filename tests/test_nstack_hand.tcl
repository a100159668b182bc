#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set run_root [file join $root build tests nstack_hand]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
set netlist [file join $root build prim_nstack.spice]
set bench [file join $root benches nstack.spice]
set cases [file join $root tests cases]

set tolerance 0.005            ;# volts, a factor of 2 in current is about 40 mV
set unit_current 0.5e-9        ;# two parallel units share the 1 nA of the bench
set thermal_voltage [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
source [file join $root tests helpers.tcl]

# RUNNER
proc run_deck {name body {netlist ""} {extra_lines {}} {extra_init {}}} {
    global run_root models

    set dir [file join $run_root $name]
    file delete -force $dir
    file mkdir $dir

    set wrapper [open [file join $dir wrapper.spice] w]
    puts $wrapper "* $name"
    puts $wrapper ".lib $models tt"
    puts $wrapper ".param vdd=3.3"
    if {$netlist ne ""} { puts $wrapper ".include $netlist" }
    foreach line $extra_lines { puts $wrapper $line }
    puts $wrapper ".temp 27"
    puts $wrapper ".option gmin=1e-18 abstol=1e-18"
    puts $wrapper ".include $body"
    puts $wrapper ".end"
    close $wrapper

    run_ngspice $dir wrapper.spice $extra_init
}

# Runs the bench and returns its figures, or fails.
proc bench_figures {name netlist {extra_lines {}} {extra_init {}}} {
    global bench
    lassign [run_deck $name $bench $netlist $extra_lines $extra_init] status text
    if {$status != 0} {
        error "ngspice exit status $status"
    }
    set result [dict create]
    foreach key {vgs_m1_mv vgs_m2_mv vgs_m3_mv vgs_spread_mv} {
        dict set result $key [figure $text $key]
    }
    return $result
}

# HAND CALCULATION
proc predict_vgs {vgs_low id_low vgs_high id_high current} {
    if {!($id_low > 0 && $id_high > $id_low && $vgs_high > $vgs_low)} {
        error "points do not rise: $vgs_low V $id_low A, $vgs_high V $id_high A"
    }
    set slope [expr {($vgs_high - $vgs_low) / log($id_high / $id_low)}]
    return [list [expr {$vgs_low + $slope * log($current / $id_low)}] $slope]
}

proc agree {first second tolerance} {
    expr {abs($first - $second) <= $tolerance}
}

# The log must also show the expected cause, so a case cannot pass on an unrelated error.
proc expect_no_figure {name causes netlist {extra_lines {}} {extra_init {}}} {
    check $name {
        if {![catch {bench_figures $name $netlist $extra_lines $extra_init} result]} {
            error "bench printed [dict get $result vgs_spread_mv] mV"
        }
        set log [open [file join $::run_root $name run.log]]
        set text [read $log]
        close $log
        if {[regexp -line {^\s*vgs_spread_mv} $text]} { error "log holds a vgs_spread_mv line" }
        foreach cause $causes {
            if {[string first $cause $text] < 0} { error "log lacks '$cause' ($result)" }
        }
        set result "no figure, log shows '[join $causes "' and '"]'"
    }
}

proc resistor_stack {top middle bottom {leak 1e15}} {
    list ".param rtop=$top rmid=$middle rbot=$bottom rleak=$leak"
}

# HAND CALCULATION HELPERS
check predict_exact {
    set slope [expr {1.5 * $thermal_voltage}]
    set low [expr {1e-12 * exp(0.40 / $slope)}]
    set high [expr {1e-12 * exp(0.50 / $slope)}]
    lassign [predict_vgs 0.40 $low 0.50 $high 0.5e-9] vgs
    set expected [expr {$slope * log(0.5e-9 / 1e-12)}]
    if {abs($vgs - $expected) > 1e-9} { error "predicted $vgs V, expected $expected V" }
    format "%.6f V on a pure exponential" $vgs
}

check predict_rejects_falling {
    if {![catch {predict_vgs 0.40 2e-10 0.50 1e-10 0.5e-9}]} { error "accepted a falling current" }
    if {![catch {predict_vgs 0.40 0 0.50 1e-10 0.5e-9}]} { error "accepted a zero current" }
    set result "falling and zero currents refused"
}

check agree_limits {
    foreach {first second expected} {
        0.4360 0.4409 1
        0.4409 0.4360 1
        0.4360 0.4411 0
        0.4411 0.4360 0
    } {
        if {[agree $first $second $tolerance] != $expected} {
            error "agree $first $second gave [expr {!$expected}]"
        }
    }
    set result "4.9 mV agrees and 5.1 mV does not, in both orders"
}

# GOOD NETLIST
set stack {}
check bench_good {
    set stack [bench_figures good $netlist]
    set spread [dict get $stack vgs_spread_mv]
    if {!($spread >= 0 && $spread < 2.0)} { error "spread $spread mV" }
    format "one figure, vgs_spread_mv = %s, Vgs %s %s %s mV" $spread \
        [dict get $stack vgs_m1_mv] [dict get $stack vgs_m2_mv] [dict get $stack vgs_m3_mv]
}

# UNIT DEVICE AGAINST THE STACK
set prediction {}
check unit_points {
    lassign [run_deck unit [file join $cases nstack_unit.spice]] status text
    if {$status != 0} { error "ngspice exit status $status" }
    foreach key {unit_vgs_low unit_vgs_high unit_id_low unit_id_high} {
        set $key [figure $text $key]
    }
    if {abs($unit_vgs_low - 0.40) > 1e-9 || abs($unit_vgs_high - 0.50) > 1e-9} {
        error "sweep points $unit_vgs_low V and $unit_vgs_high V"
    }
    set prediction [predict_vgs $unit_vgs_low $unit_id_low $unit_vgs_high $unit_id_high $unit_current]
    lassign $prediction vgs slope
    format "%.4g A at 0.40 V, %.4g A at 0.50 V, n*VT %.2f mV (n %.3f), predicted Vgs %.4f mV at 0.5 nA" \
        $unit_id_low $unit_id_high [expr {1000 * $slope}] [expr {$slope / $thermal_voltage}] [expr {1000 * $vgs}]
}

check hand_vgs_top {
    if {$stack eq {} || $prediction eq {}} { error "no stack or no prediction" }
    set measured [expr {[dict get $stack vgs_m1_mv] / 1000.0}]
    lassign $prediction predicted slope
    if {![agree $measured $predicted $tolerance]} {
        error [format "Vgs(TOP-N1) %.4f mV against %.4f mV" [expr {1000 * $measured}] [expr {1000 * $predicted}]]
    }
    format "Vgs(TOP-N1) %.4f mV, hand %.4f mV, difference %.4f mV, tolerance %.1f mV" \
        [expr {1000 * $measured}] [expr {1000 * $predicted}] \
        [expr {1000 * ($measured - $predicted)}] [expr {1000 * $tolerance}]
}

# A unit at the whole 1 nA is the factor of 2 that the tolerance must catch.
check hand_catches_factor_two {
    if {$stack eq {}} { error "no stack" }
    set measured [expr {[dict get $stack vgs_m1_mv] / 1000.0}]
    lassign [predict_vgs $unit_vgs_low $unit_id_low $unit_vgs_high $unit_id_high 1e-9] doubled
    if {[agree $measured $doubled $tolerance]} {
        error [format "1 nA a unit gives %.4f mV, within tolerance" [expr {1000 * $doubled}]]
    }
    format "1 nA a unit predicts %.4f mV, %.1f mV away" [expr {1000 * $doubled}] [expr {1000 * ($doubled - $measured)}]
}

# BENCH GUARDS
expect_no_figure missing_netlist {"Could not find include file"} \
    [file join $run_root missing_netlist absent.spice]
expect_no_figure garbled_netlist {"Missing" "fatal error"} [file join $cases nstack_garbled.spice]
expect_no_figure op_failed {"DC solution failed" "nstack guard failed"} $netlist {} {"optran 0 0 0 0 0 0"}
expect_no_figure op_cold_start {"nstack guard failed"} $netlist {} {"optran 0 0 0 1e-15 1e-15 0"}
expect_no_figure top_forced {"nstack guard failed"} $netlist {"vforce TOP 0 5"}

set resistors [file join $cases nstack_resistors.spice]
expect_no_figure window_low_past {"nstack guard failed"} $resistors [resistor_stack 0.049e9 0.45e9 0.50e9]
expect_no_figure window_high_past {"nstack guard failed"} $resistors [resistor_stack 0.50e9 0.45e9 1.01e9]
expect_no_figure balance_past {"nstack guard failed"} $resistors [resistor_stack 0.5e9 0.5e9 0.5e9 134.86e9]

foreach {name top middle bottom leak expected} {
    window_low_inside  0.051e9 0.45e9 0.50e9 1e15     449.0
    window_high_inside 0.50e9  0.45e9 0.99e9 1e15     540.0
    balance_inside     0.5e9   0.5e9  0.5e9  165.17e9 0.0
    spread_rising      0.40e9  0.45e9 0.50e9 1e15     100.0
    spread_falling     0.50e9  0.40e9 0.45e9 1e15     100.0
} {
    check $name {
        set result [bench_figures $name $resistors [resistor_stack $top $middle $bottom $leak]]
        set spread [dict get $result vgs_spread_mv]
        if {abs($spread - $expected) > 0.01} { error "spread $spread mV, expected $expected mV" }
        format "vgs_spread_mv = %s" $spread
    }
}

finish "nstack hand test"
