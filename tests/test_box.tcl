#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root sizing vref_box.tcl]

# A candidate's result that passes every rule, with the TC of both overlays
# given per corner as tt ss ff sf fs.
proc result {nd dn args} {
    set result [dict create shape 33x4 stack 30 slope27 6.4e-5 startup 80.0]
    foreach corner {tt ss ff sf fs} first $nd second $dn {
        dict set result tc pw2nd $corner $first
        dict set result tc pw2dn $corner $second
        dict set result idd $corner 0.5
        dict set result vds $corner 0.14
        dict set result vds_hot $corner 0.17
    }
    dict merge $result [dict create {*}$args]
}

proc with {result path value} {
    dict set result {*}$path $value
    return $result
}

proc refusals {result} {
    vrefbox::refusals $result
}

# REFUSALS
check idd_just_inside_and_just_past {
    set inside [refusals [with [result {100 200 100 100 300} {100 200 100 100 300}] {idd sf} 0.999]]
    set past [refusals [with [result {100 200 100 100 300} {100 200 100 100 300}] {idd sf} 1.001]]
    if {[llength $inside] || ![string match "idd 1.001 nA at sf over 1.0 nA" [lindex $past 0]]} {
        error "0.999 nA gave '$inside', 1.001 nA gave '$past'"
    }
    set result "0.999 nA kept, 1.001 nA refused"
}

check startup_just_inside_and_just_past {
    set base [result {100 200 100 100 300} {100 200 100 100 300}]
    set inside [refusals [dict replace $base startup 299.9]]
    set past [refusals [dict replace $base startup 300.1]]
    if {[llength $inside] || ![string match "start-up 300.1 ms over 300 ms" [lindex $past 0]]} {
        error "299.9 ms gave '$inside', 300.1 ms gave '$past'"
    }
    set result "299.9 ms kept, 300.1 ms refused"
}

check headroom_just_inside_and_just_past {
    set base [result {100 200 100 100 300} {100 200 100 100 300}]
    set cases [list \
        [with $base {vds fs} 0.1001] 0 [with $base {vds fs} 0.0999] 1 \
        [with $base {vds_hot tt} 0.1601] 0 [with $base {vds_hot tt} 0.1599] 1]
    foreach {case refused} $cases {
        set reasons [refusals $case]
        if {[llength $reasons] != $refused} {
            error "headroom case gave '$reasons'"
        }
    }
    set reasons [refusals [with $base {vds fs} 0.0999]]
    if {![string match "M3 has 99.9 mV of Vds at fs, under the 100 mV floor" [lindex $reasons 0]]} {
        error "the floor gave '$reasons'"
    }
    set result "100.1 mV and 160.1 mV kept, 99.9 mV and 159.9 mV refused"
}

check missing_figures_refuse {
    set base [result {100 200 100 100 300} {100 200 100 100 300}]
    set reasons [concat \
        [refusals [with $base {idd tt} "no figure: ngspice exit 1"]] \
        [refusals [dict replace $base startup "no figure: the runner printed no line"]] \
        [refusals [with $base {vds ss} "no figure: guards failed"]] \
        [refusals [with $base {idd ff} nan]]]
    if {[llength $reasons] != 4} {
        error "refused [llength $reasons] of 4: $reasons"
    }
    set result "a missing idd, start-up, headroom or nan figure refuses"
}

# CORNERS THAT MEET THE ROW
check tc_just_inside_and_just_past {
    lassign [vrefbox::met_corners [result {150.0 200 150.1 149 300} {149 200 100 150.0 300}]] met worst
    if {$met ne "tt sf" || $worst != 150.0} {
        error "met '$met' worst '$worst'"
    }
    set result "150.0 meets, 150.1 does not"
}

check both_overlays_needed {
    lassign [vrefbox::met_corners [result {100 120 100 100 300} {"no figure: lost" 120 160 100 300}]] met worst
    if {$met ne "ss sf" || $worst != 120} {
        error "met '$met' worst '$worst'"
    }
    set result "a corner meets only with a figure within the limit from both overlays"
}

# CHOICE
check more_corners_beat_a_smaller_worst {
    set three [result {140 400 140 140 400} {140 400 140 140 400}]
    set two [result {90 400 90 200 400} {90 400 90 200 400}]
    foreach order [list [list three $three two $two] [list two $two three $three]] {
        set chosen [vrefbox::choose $order]
        if {$chosen ne "three"} {
            error "picked $chosen"
        }
    }
    set result "three corners at 140 chosen over two at 90, in both orders"
}

check least_worst_in_both_orders {
    set first [result {120 400 110 100 400} {125 400 110 100 400}]
    set second [result {130 400 100 90 400} {120 400 110 95 400}]
    foreach order [list [list first $first second $second] [list second $second first $first]] {
        set chosen [vrefbox::choose $order]
        if {$chosen ne "first"} {
            error "picked $chosen"
        }
    }
    set result "worst 125 chosen over worst 130, in both orders"
}

# A minimax over five corners would take "close", whose worst corner is 180;
# the rule keeps the corners that can meet the row.
check out_of_reach_corners_do_not_pull {
    set serves [result {120 260 110 100 320} {125 250 115 105 330}]
    set close [result {140 170 145 160 180} {145 175 148 165 180}]
    set chosen [vrefbox::choose [list close $close serves $serves]]
    if {$chosen ne "serves"} {
        error "picked $chosen"
    }
    set result "tt, ff and sf kept over a smaller worst of ss and fs"
}

check refused_candidate_is_left_out {
    set best [with [result {90 90 90 90 90} {90 90 90 90 90}] {idd sf} 1.2]
    set other [result {140 400 140 140 400} {140 400 140 140 400}]
    set chosen [vrefbox::choose [list best $best other $other]]
    if {$chosen ne "other"} {
        error "picked $chosen"
    }
    refused {vrefbox::choose [list best $best]} {"every candidate is refused"}
    set result "a refused candidate is never chosen, and none left is an error"
}

# HAND ESTIMATE
# Widening the stack from 30 to 36 units with m 1.655 lowers the slope by
# 3 * 1.655 * 86.17 uV/K * ln 1.2 = 78.01 uV/K.
check slope_within_and_past_the_tolerance {
    set narrow [result {1 1 1 1 1} {1 1 1 1 1} slope27 6.0e-5]
    set estimate [expr {-3 * 1.655 * 8.617333e-5 * log(1.2)}]
    if {abs(1e6 * $estimate + 78.01) > 0.01} {
        error "estimate [expr {1e6 * $estimate}] uV/K"
    }
    foreach share {0.7 1.3} {
        set wide [dict replace $narrow stack 36 slope27 [expr {6.0e-5 + $share * $estimate}]]
        lassign [vrefbox::slope_check $narrow $wide 1.655] - - found
        if {abs($found - $share) > 1e-9} {
            error "share $found for $share"
        }
    }
    foreach share {0.5 2.0 1.4 -1.0} {
        set wide [dict replace $narrow stack 36 slope27 [expr {6.0e-5 + $share * $estimate}]]
        refused {vrefbox::slope_check $narrow $wide 1.655} {"times the hand estimate"}
    }
    set result "0.7 and 1.3 times kept; 0.5, 1.4, 2 and the opposite sign refused"
}

check slope_inputs_refused {
    set narrow [result {1 1 1 1 1} {1 1 1 1 1} slope27 6.0e-5]
    refused {vrefbox::slope_check $narrow [dict replace $narrow stack 36 slope27 "no figure: lost"] 1.655} {"no figure: lost"}
    refused {vrefbox::slope_check $narrow [dict replace $narrow stack 36 shape 30x4] 1.655} {"one M3"}
    refused {vrefbox::slope_check $narrow $narrow 1.655} {"two stack sizes"}
    set result "a missing slope, two M3 sizes or one stack size refused"
}

# RUN OUTPUT
proc walk_log {points} {
    set lines {}
    foreach {temp vref} $points {
        lappend lines [format "point %s 3.3 %s 0.62 0.53 0.44 1.0 0.86 1e-10 1e-10 %s 1e-10" $temp $vref $vref]
    }
    join $lines \n
}

check slope_from_the_walk {
    set slope [vrefbox::slope_at_27 [walk_log {20 0.7140 25 0.7150 27 0.7153 30 0.7155}]]
    if {abs($slope - 1.0e-4) > 1e-12} {
        error "slope $slope"
    }
    refused {vrefbox::slope_at_27 [walk_log {20 0.7140 27 0.7153 30 0.7155}]} {"no point at 25.0 C"}
    refused {vrefbox::slope_at_27 [walk_log {25 1000 27 0.7153 30 0.7155}]} {"lost its point at 25.0 C"}
    refused {vrefbox::slope_at_27 "point 25 3.3 0.715 garbled\n[walk_log {30 0.7155}]"} {}
    set result "100 uV/K read; a missing, lost or garbled point refused"
}

check runner_lines_by_corner {
    set text "\[1/3\] tc at tt, 27 C, 3.3 V: tc_ppm = 142.16, tc150_ppm = 172.8 (6 s)\n\[2/3\] tc at fs, 27 C, 3.3 V: no figure: ngspice exit 1 (5 s)\n\[3/3\] idd at sf, 27 C, 3.3 V: idd_na = 0.76 (4 s)"
    set found [vrefbox::by_corner $text tc tc_ppm {tt fs ss}]
    if {[dict get $found tt] != 142.16 || [dict get $found fs] ne "no figure: ngspice exit 1" \
        || [dict get $found ss] ne "no figure: the runner printed no line"} {
        error "read $found"
    }
    if {[dict get [vrefbox::by_corner $text idd idd_na sf] sf] != 0.76} {
        error "idd read wrong"
    }
    set result "a figure, a failure and a missing line each read"
}

check candidate_shapes {
    set params [dict create m3_fingers 33 m3_rows 4 stack_fingers 30]
    set changed [vrefbox::candidate $params 36x4 39]
    if {[dict get $changed m3_fingers] != 36 || [dict get $changed stack_fingers] != 39} {
        error "candidate $changed"
    }
    refused {vrefbox::candidate $params 33x $params} {"fingers x rows"}
    refused {vrefbox::candidate $params 33x4 0} {"whole number"}
    refused {vrefbox::candidate $params 33.5x4 30} {"fingers x rows"}
    set result "36x4 with 39 units read; 33x, 33.5x4 and 0 units refused"
}

finish test_box
