#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set run_root [file join $root build tests leakage_hand]
set tolerance 0.15
source [file join $root tests helpers.tcl]

source [file join $root sizing vref_size.tcl]

# TRIAL
# Tubs on VDD at tt and 125 C, where the wells move VREF by about 0.1 V. The
# same sizing runs with device junctions alone and with the pw2nd overlay.
set params {
    unit_w 4 unit_l 0.5 stack_count 3 m3_fingers 35 m3_rows 4 stack_fingers 38
    native_w 140 native_l 1 native_fingers 14 d1_model sky130_fd_pr__pnp_05v5_W3p40L3p40
    m3_tub vdd stack_tub vdd
}

check runs {
    file delete -force $run_root
    set jobs {}
    foreach model {junctions pw2nd} {
        set deck [vrefsize::trial_deck $params [dict create corner tt vdd 3.3 model $model temps {{125} {}}]]
        if {$model eq "pw2nd"} {
            set probes {}
            foreach well {m3 m4 m5 m6} {
                lappend probes "let value = i(v.xwell_$well.vsense)" "set well_$well = \$&value"
            }
            lappend probes "echo \"wells m3=\$well_m3 m4=\$well_m4 m5=\$well_m5 m6=\$well_m6\""
            set deck [string map [list ".endc" "[join $probes \n]\n.endc"] $deck]
        }
        lappend jobs [file join $run_root $model] $deck
    }
    lappend jobs [file join $run_root unit] [vrefsize::unit_deck $params tt {125} 0.2]
    set texts [vrefsize::run_all $jobs 3 300]
    set junction_point [dict get [vrefsize::points [dict get $texts [file join $run_root junctions]]] 125]
    set well_text [dict get $texts [file join $run_root pw2nd]]
    set well_point [dict get [vrefsize::points $well_text] 125]
    set wells [dict get [vrefsize::records "[regsub -all {(?n)^wells } $well_text {wells temp=125 }]" wells {temp m3 m4 m5 m6}] 125]
    set unit [dict get [vrefsize::records [dict get $texts [file join $run_root unit]] unit {temp izero vlow vhigh}] 125]
    foreach record [list $junction_point $well_point] {
        if {[llength [vrefsize::guard $record]]} {
            error "guards failed: [vrefsize::guard $record]"
        }
    }
    format "VREF %.4f V with junctions, %.4f V with the pw2nd overlay" [dict get $junction_point vref] [dict get $well_point vref]
}

# HAND CALCULATION
# Current that enters a node flows through every device below it. Each stack
# device's drop grows by m*VT*ln(I'/I) and D1's by VT*ln(I'/I), with I the
# supply current without wells, all of which passes the stack.
check effect_against_hand {
    set vt [expr {$vrefsize::boltzmann_over_q * (125 + 273.15)}]
    set m [vrefsize::slope_factor [dict get $unit vlow] [dict get $unit vhigh] 125]
    set bias [dict get $junction_point idd]
    set current $bias
    set hand 0.0
    foreach well {m3 m4 m5} {
        set current [expr {$current + [dict get $wells $well]}]
        set hand [expr {$hand + $m * $vt * log($current / $bias)}]
    }
    set current [expr {$current + [dict get $wells m6]}]
    set hand [expr {$hand + $vt * log($current / $bias)}]
    set simulated [expr {[dict get $well_point vref] - [dict get $junction_point vref]}]
    if {!($hand > 0.01)} {
        error "hand effect [format %.4f $hand] V is too small to compare"
    }
    if {abs($simulated - $hand) > $tolerance * $hand} {
        error [format "simulated %.2f mV against %.2f mV by hand" [expr {1000 * $simulated}] [expr {1000 * $hand}]]
    }
    format "simulated %.2f mV, hand %.2f mV (m %.3f, wells %.3g %.3g %.3g %.3g A, bias %.3g A)" \
        [expr {1000 * $simulated}] [expr {1000 * $hand}] $m {*}[lmap well {m3 m4 m5 m6} {dict get $wells $well}] $bias
}

finish "leakage hand test"
