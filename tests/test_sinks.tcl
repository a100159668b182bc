#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set run_root [file join $root build tests sinks]
source [file join $root tests helpers.tcl]

if {[catch {source [file join $root sizing vref_sinks.tcl]} message]} {
    puts "FAIL source: $message"
    exit 1
}

proc near {value expected tolerance} {
    if {![string is double -strict $value] || !(abs($value - $expected) <= $tolerance * abs($expected))} {
        error "$value against $expected expected"
    }
    return $value
}

proc same {got expected} {
    if {$got ne $expected} {
        error "got '$got', expected '$expected'"
    }
    return $got
}

proc area {accuracy_vref accuracy_stack} {
    expr {1.0 / $accuracy_vref ** 2 + 3.0 / $accuracy_stack ** 2}
}

set typical {vref -0.8 n1 -0.2 n2 -0.12 n3 -0.04}
set equal {vref -0.8 n1 -0.2 n2 -0.2 n3 -0.2}

# ALLOWED SHARE
# By hand: 150e-6 * 145 K * 0.7156 V / 3 = 5.1881 mV.
check allowed_hand {
    near [vrefsinks::allowed 0.7156] 5.1881 1e-9
}

# ACCURACY
# By hand with B 5 mV: the sum is 0.8 + 3 * 0.2 = 1.4 mV per %, so the VREF
# pair gets 5 / sqrt(0.8 * 1.4) = 4.724556 % and the stack pairs
# 5 / sqrt(0.2 * 1.4) = 9.449112 %.
check accuracy_hand {
    set found [vrefsinks::accuracies $typical 5.0]
    near [dict get $found vref] 4.724556 1e-6
    near [dict get $found stack] 9.449112 1e-6
    format "VREF pair %.6f %%, stack pairs %.6f %%" [dict get $found vref] [dict get $found stack]
}

check accuracy_spends_the_budget_with_equal_stack {
    set found [vrefsinks::accuracies $equal 5.0]
    near [vrefsinks::vref_error $equal [dict get $found vref] [dict get $found stack]] 5.0 1e-9
}

check accuracy_under_budget_with_unequal_stack {
    set found [vrefsinks::accuracies $typical 5.0]
    set error [vrefsinks::vref_error $typical [dict get $found vref] [dict get $found stack]]
    near $error 4.391550 1e-6
}

# Any other split of the same budget costs more gate area.
foreach {name factor} {vref_looser 1.05 vref_tighter 0.95} {
    check accuracy_least_area_$name {
        set found [vrefsinks::accuracies $equal 5.0]
        set accuracy_vref [expr {[dict get $found vref] * $factor}]
        set left [expr {25.0 - (0.8 * $accuracy_vref) ** 2}]
        set accuracy_stack [expr {sqrt($left / (3 * 0.04))}]
        near [vrefsinks::vref_error $equal $accuracy_vref $accuracy_stack] 5.0 1e-9
        set best [area [dict get $found vref] [dict get $found stack]]
        set other [area $accuracy_vref $accuracy_stack]
        if {!($other > $best)} {
            error "the split $accuracy_vref % and $accuracy_stack % costs $other, not more than $best"
        }
        format "area %.5f against %.5f at the formula's split" $other $best
    }
}

# The worst stack pair sets the stack accuracy, whichever node it is.
foreach {name sensitivities} {
    worst_first {vref -0.8 n1 -0.3 n2 -0.1 n3 -0.05}
    worst_last  {vref -0.8 n1 -0.05 n2 -0.1 n3 -0.3}
    worst_positive {vref -0.8 n1 -0.05 n2 0.3 n3 -0.1}
} {
    check stack_from_the_$name {
        set found [vrefsinks::accuracies $sensitivities 5.0]
        near [dict get $found stack] [expr {5.0 / sqrt(0.3 * 1.7)}] 1e-9
        near [dict get $found vref] [expr {5.0 / sqrt(0.8 * 1.7)}] 1e-9
    }
}

# CORNERS
# The least accuracy of each pair over tt, ff and sf, found in either order.
foreach {name tt ff least_vref least_stack} {
    tt_least  {0.7156 {vref -0.8 n1 -0.2 n2 -0.1 n3 -0.04}} {0.7395 {vref -0.4 n1 -0.1 n2 -0.06 n3 -0.02}} tt tt
    ff_least  {0.7156 {vref -0.4 n1 -0.1 n2 -0.06 n3 -0.02}} {0.7395 {vref -0.8 n1 -0.2 n2 -0.1 n3 -0.04}} ff ff
    split     {0.7156 {vref -0.8 n1 -0.05 n2 -0.04 n3 -0.01}} {0.7395 {vref -0.1 n1 -0.3 n2 -0.1 n3 -0.04}} tt ff
    split_reversed {0.7156 {vref -0.1 n1 -0.3 n2 -0.1 n3 -0.04}} {0.7395 {vref -0.8 n1 -0.05 n2 -0.04 n3 -0.01}} ff tt
} {
    check derive_$name {
        set by_corner [dict create tt $tt ff $ff sf {0.7617 {vref -0.2 n1 -0.05 n2 -0.03 n3 -0.01}}]
        lassign [vrefsinks::derive $by_corner] chosen per_corner
        same [lindex [dict get $chosen vref] 0] $least_vref
        same [lindex [dict get $chosen stack] 0] $least_stack
        set vref_figures [lmap corner {tt ff sf} {dict get [lindex [dict get $per_corner $corner] 1] vref}]
        near [lindex [dict get $chosen vref] 1] [tcl::mathfunc::min {*}$vref_figures] 1e-12
        format "VREF pair at %s, stack pairs at %s" $least_vref $least_stack
    }
}

check derive_leaves_out_ss_and_fs {
    set by_corner [dict create tt {0.7156 {vref -0.8 n1 -0.2 n2 -0.1 n3 -0.04}} \
        ff {0.7395 {vref -0.4 n1 -0.1 n2 -0.06 n3 -0.02}} sf {0.7617 {vref -0.2 n1 -0.05 n2 -0.03 n3 -0.01}} \
        fs {0.6654 {vref -3.1 n1 -0.8 n2 -0.5 n3 -0.2}}]
    lassign [vrefsinks::derive $by_corner] chosen
    same [lindex [dict get $chosen vref] 0] tt
}

# JUST PAST THE LIMITS
check error_at_the_share_passes {
    set budget [vrefsinks::allowed 0.7156]
    set found [vrefsinks::accuracies $equal $budget]
    vrefsinks::check_error $equal 0.7156 [dict get $found vref] [dict get $found stack] tt
}

foreach pair {vref stack} {
    check error_just_past_the_share_$pair {
        set budget [vrefsinks::allowed 0.7156]
        set found [vrefsinks::accuracies $equal $budget]
        dict set found $pair [expr {[dict get $found $pair] * 1.0001}]
        refused {vrefsinks::check_error $equal 0.7156 [dict get $found vref] [dict get $found stack] tt} {"over the" "share of the box" tt}
    }
}

foreach {name figure} {inside_high 1.249 inside_low 0.751 equal 1.0} {
    check hand_$name {
        vrefsinks::agree "hand figure" [expr {-0.8 * $figure}] -0.8
    }
}

foreach {name figure} {past_high 1.251 past_low 0.749 doubled 2.0 halved 0.5 sign_swapped -1.0} {
    check hand_refuses_$name {
        refused {vrefsinks::agree "hand figure" [expr {-0.8 * $figure}] -0.8} {"hand figure" "not within 25 %"}
    }
}

check sink_units_least_pair {
    same [vrefsize::sink_units 0.0161 160.0 0.5 10 3] 2
}

# MISSING OR GARBLED INPUT
foreach {name sensitivities budget fragments} {
    nan_sensitivity     {vref nan n1 -0.2 n2 -0.1 n3 -0.04}      5.0 {{vref pair's sensitivity} nan}
    empty_sensitivity   {vref -0.8 n1 {} n2 -0.1 n3 -0.04}       5.0 {{n1 pair's sensitivity}}
    garbled_sensitivity {vref -0.8 n1 -0.2 n2 -0.1x n3 -0.04}    5.0 {{n2 pair's sensitivity} -0.1x}
    zero_sensitivity    {vref -0.8 n1 -0.2 n2 -0.1 n3 0.0}       5.0 {{n3 pair's sensitivity}}
    missing_node        {vref -0.8 n1 -0.2 n3 -0.04}             5.0 {{no sensitivity for the n2 pair}}
    nothing             {}                                       5.0 {{no sensitivity for the vref pair}}
    nan_budget          {vref -0.8 n1 -0.2 n2 -0.1 n3 -0.04}     nan {{allowed VREF error} nan}
    empty_budget        {vref -0.8 n1 -0.2 n2 -0.1 n3 -0.04}     {}  {{allowed VREF error}}
    zero_budget         {vref -0.8 n1 -0.2 n2 -0.1 n3 -0.04}     0   {{allowed VREF error}}
} {
    check accuracies_refuse_$name {
        refused {vrefsinks::accuracies $sensitivities $budget} $fragments
    }
}

foreach {name value} {nan nan empty {} negative -0.7 garbled 0.7V} {
    check allowed_refuses_${name}_v27 {
        refused {vrefsinks::allowed $value} {"VREF at 27 C"}
    }
}

foreach {name accuracy} {nan nan empty {} infinite inf zero 0} {
    check error_refuses_${name}_accuracy {
        refused {vrefsinks::vref_error $typical $accuracy 9.0} {"VREF pair accuracy"}
    }
}

foreach {name by_corner fragments} {
    missing_ff {tt {0.7156 {vref -0.8 n1 -0.2 n2 -0.1 n3 -0.04}} sf {0.7617 {vref -0.2 n1 -0.05 n2 -0.03 n3 -0.01}}} {{no sensitivities at ff}}
    nan_v27    {tt {nan {vref -0.8 n1 -0.2 n2 -0.1 n3 -0.04}} ff {0.7395 {vref -0.4 n1 -0.1 n2 -0.06 n3 -0.02}} sf {0.7617 {vref -0.2 n1 -0.05 n2 -0.03 n3 -0.01}}} {{VREF at 27 C} nan}
    nan_sf     {tt {0.7156 {vref -0.8 n1 -0.2 n2 -0.1 n3 -0.04}} ff {0.7395 {vref -0.4 n1 -0.1 n2 -0.06 n3 -0.02}} sf {0.7617 {vref -0.2 n1 nan n2 -0.03 n3 -0.01}}} {{n1 pair's sensitivity}}
    empty      {} {{no sensitivities at tt}}
} {
    check derive_refuses_$name {
        refused {vrefsinks::derive $by_corner} $fragments
    }
}

check hand_refuses_nan {
    refused {vrefsinks::agree "hand figure" nan -0.8} {"hand figure is not a number"}
}

check hand_refuses_zero_sensitivity {
    refused {vrefsinks::agree "hand figure" -0.8 0} {"sensitivity is zero"}
}

# DECKS
set params [vrefsize::read_params [file join $root sizing vref.params]]

check scaled_output_device {
    set deck [vrefsize::dut_subckt $params]
    set units [dict get $params sink_stack_units]
    set scaled [vrefsinks::scaled $deck 4 0.01]
    regexp -line {^xms4b .*$} $scaled line
    if {![regexp " mult=$units m=[format %.6g [expr {$units * 1.01}]] " $line]} {
        error "scaled line '$line'"
    }
    regexp -line {^xms4a .*$} $scaled input
    regexp -line {^xms4a .*$} $deck original
    same $input $original
    set changed [lmap a [split $deck \n] b [split $scaled \n] {expr {$a eq $b ? [continue] : $b}}]
    same [llength $changed] 1
}

check scaled_refuses_missing_device {
    set deck [vrefsize::dut_subckt $params]
    regsub -line {^xms5b .*$} $deck "" deck
    refused {vrefsinks::scaled $deck 5 0.01} {"0 output devices of sink 5"}
}

check scaled_refuses_two_devices {
    set deck [vrefsize::dut_subckt $params]
    regexp -line {^xms6b .*$} $deck line
    refused {vrefsinks::scaled "$deck\n$line" 6 0.01} {"2 output devices of sink 6"}
}

check injected_once {
    set deck [vrefsinks::deck $params tt ""]
    set text [vrefsinks::injected $deck n2 2.8e-11]
    same [regexp -all -line {^binject xdut.n2 vss i=\(temper > 124\) \? 2.8e-11 : 0$} $text] 1
}

check injected_refuses_missing_instance {
    refused {vrefsinks::injected "* deck\n.end" vref 1e-11} {"does not instance the trial subcircuit once"}
}

check probes_of_the_committed_overlay {
    set cards [vrefsize::file_overlay [file join $root cells vref wells.spice] $params pw2nd]
    set deck [vrefsinks::deck $params tt $cards]
    foreach net {vref r3 n1 r4 n2 r5 n3 r6} {
        if {[string first "i(v.xwell_$net.vsense)" $deck] < 0} {
            error "no probe of xwell_$net"
        }
    }
    same $vrefsize::overlay_cards ""
}

check probes_refuse_missing_card {
    set cards [vrefsize::file_overlay [file join $root cells vref wells.spice] $params pw2nd]
    regsub -line {^xwell_r5 .*$} $cards "" cards
    refused {vrefsinks::deck $params tt $cards} {"no card xwell_r5"}
}

# WALK OUTPUT
proc point_line {temp {vref 0.7156}} {
    format "point temp=%s vref=%s n1=0.595 n2=0.474 n3=0.353 nc1=1.01 nc2=0.89 idd=7.4e-08 iss=7.4e-08 vref_low=%s idd_low=7.4e-08 sink_3=8.2e-09" \
        $temp $vref $vref
}

check walk_points_read {
    set found [vrefsinks::walk_points good "[point_line 27]\n[point_line 125 0.7133]"]
    near [dict get $found 125 vref] 0.7133 1e-12
}

foreach {name text fragments} [list \
    failed_run "run failed: ngspice exit status 124 in build/sinks/sense/tt-plus3" {"exit status 124"} \
    no_hot_point [point_line 27] {"not at 27 C and 125 C"} \
    no_point "Note: no output" {"no operating point"} \
    nan_field "[point_line 27]\n[string map {sink_3=8.2e-09 sink_3=nan} [point_line 125]]" {"garbled point line"} \
    empty_field "[point_line 27]\n[string map {vref=0.7156 vref=} [point_line 125]]" {"garbled point line"} \
    sentinel "[point_line 27]\n[point_line 125 1e3]" {"guards failed"}] {
    check walk_points_refuse_$name {
        refused {vrefsinks::walk_points case $text} $fragments
    }
}

# PARAMETERS FILE
set params_copy [file join $run_root vref.params]
file mkdir $run_root

# The copy starts from the sizing script's own header, whatever the committed file holds.
check write_sinks_only_their_lines {
    set before [split [read_text [file join $root sizing vref.params]] \n]
    lset before 0 "# Generated by sizing/vref_size.tcl from its measurements; rerun the script instead of editing."
    write_text $params_copy [join $before \n]
    set sized $params
    dict set sized sink_stack_units 6
    dict set sized sink_vref_l 3
    dict set sized unit_w 99
    vrefsinks::write_sinks $params_copy $sized
    set after [split [read_text $params_copy] \n]
    same [llength $after] [llength $before]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend changed [lindex $new 0]
        }
    }
    same $changed [list # sink_vref_l sink_stack_units]
    same [lindex $after 0] $vrefsinks::header
}

check write_sinks_refuses_missing_line {
    write_text $params_copy [join [lsearch -all -inline -not [split [read_text [file join $root sizing vref.params]] \n] sink_vref_w*] \n]
    refused {vrefsinks::write_sinks $params_copy $params} {"has no line sink_vref_w"}
}

check write_sinks_refuses_odd_units {
    file copy -force [file join $root sizing vref.params] $params_copy
    set sized $params
    dict set sized sink_vref_units 3
    refused {vrefsinks::write_sinks $params_copy $sized} {"sink_vref_units" "not an even count"}
}

finish "sinks test"
