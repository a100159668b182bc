#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set run_root [file join $root build tests mirror]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]
set models [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
set model_cards [file join $pdk_root sky130A libs.tech combined continuous models_fet.spice]
set cases [file join $root tests cases]
set cases_file [file join $cases mirror_cases.tcl]
set seconds 300
source [file join $root tests helpers.tcl]

set ratio_tolerance 0.2        ;# percentage points, a factor of 2 in the ratio is 50 or more
set leak_tolerance 0.25        ;# of the hand figure, a factor of 2 is 0.5 or more

set library_cases {
    missing_cell missing_device missing_w missing_l missing_mode missing_pattern
    missing_groups missing_body missing_gate missing_source pair_missing_body
    missing_group_drain pair_missing_group_gate pair_missing_group_source
    w_garbled l_garbled mode_garbled pattern_lowercase pattern_three_rows pattern_empty
    pattern_rows_unequal pattern_no_end_dummy groups_not_dictionary group_not_dictionary
    gate_garbled body_garbled drain_garbled device_unknown device_kit_prefix_unknown
    ring_width_garbled ring_width_under_min cell_garbled kit_nokit
    mirror_one_group pair_three_groups pair_one_group pair_unequal pair_takes_no_gate
    pair_takes_no_source mirror_group_names_gate letter_without_group
    letter_without_group_second_row group_without_unit dummy_letter_as_group
    nfet_g5v0d10v5_w_under_min nfet_g5v0d10v5_w_at_min
    nfet_g5v0d10v5_l_under_min nfet_g5v0d10v5_l_at_min
    pfet_g5v0d10v5_w_under_min pfet_g5v0d10v5_w_at_min
    pfet_g5v0d10v5_l_under_min pfet_g5v0d10v5_l_at_min
    nfet_05v0_nvt_w_under_min nfet_05v0_nvt_w_at_min
    nfet_05v0_nvt_l_under_min nfet_05v0_nvt_l_at_min
    natpair_dummies_apart mirror_dummies_apart two_rows_dummies_apart
    natpair_ring_closed mirror_ring_closed pfet_ring_closed two_rows_ring_closed
    pfet_drawn two_rows_drawn natpair_drawn
    dummy_probe_finds_bridge device_check_finds_swapped_drains ring_probe_finds_cut
    rings_of_each_kind
}

# LIBRARY CASES, ONE MAGIC RUN EACH
proc library_case {name} {
    global cases_file run_root magicrc seconds
    set folder [file join $run_root library $name]
    file delete -force $folder
    file mkdir $folder
    set driver [open [file join $folder case.tcl] w]
    puts $driver [list set mirrorcase_name $name]
    puts $driver [list source $cases_file]
    close $driver

    set here [pwd]
    cd $folder
    set status [catch {
        exec timeout $seconds magic -dnull -noconsole -rcfile $magicrc case.tcl < /dev/null >& magic.log
    } message options]
    cd $here
    set log [file join $folder magic.log]
    if {$status != 0} {
        error "Magic failed: $message (see $log)"
    }
    set lines [split [read_text $log] "\n"]
    set results [lsearch -all -inline -regexp $lines "^MIRRORCASE (pass|FAIL) ${name}(:|\$)"]
    if {[llength $results] != 1} {
        error "[llength $results] result lines for the case in $log"
    }
    set line [lindex $results 0]
    if {$line ne "MIRRORCASE pass $name"} {
        error [string range $line [string length "MIRRORCASE FAIL $name: "] end]
    }
    return "passed in Magic"
}

# Arguments name library cases to run alone, or "benches" for the benches alone.
set chosen [expr {[llength $argv] > 0 ? $argv : $library_cases}]
foreach name $chosen {
    if {$name eq "benches"} continue
    if {$name ni $library_cases} {
        check library_$name { error "no such case" }
        continue
    }
    check library_$name { library_case $name }
}
if {[llength $argv] > 0 && "benches" ni $argv} {
    finish "mirror test"
    exit
}

# RUNNER
proc run_deck {name bench netlist {extra_lines {}} {extra_init {}}} {
    global run_root models root
    set dir [file join $run_root $name]
    file delete -force $dir
    file mkdir $dir
    set wrapper [open [file join $dir wrapper.spice] w]
    puts $wrapper "* $name"
    puts $wrapper ".lib $models tt"
    puts $wrapper ".param vdd=3.3"
    puts $wrapper ".include $netlist"
    foreach line $extra_lines { puts $wrapper $line }
    puts $wrapper ".temp 27"
    puts $wrapper ".option gmin=1e-18 abstol=1e-18"
    puts $wrapper ".include [file join $root benches $bench.spice]"
    puts $wrapper ".end"
    close $wrapper
    run_ngspice $dir wrapper.spice $extra_init
}

proc bench_figure {name bench netlist {extra_lines {}} {extra_init {}}} {
    set key [dict get {mirror ratio_err_pct natpair extra_pa} $bench]
    lassign [run_deck $name $bench $netlist $extra_lines $extra_init] status text
    if {$status != 0} {
        error "ngspice exit status $status"
    }
    return [figure $text $key]
}

# The log must also show the expected cause, so a case cannot pass on an unrelated error.
proc expect_no_figure {name bench causes netlist {extra_lines {}} {extra_init {}}} {
    check $name {
        set key [dict get {mirror ratio_err_pct natpair extra_pa} $bench]
        if {![catch {bench_figure $name $bench $netlist $extra_lines $extra_init} result]} {
            error "bench printed $key = $result"
        }
        set text [read_text [file join $::run_root $name run.log]]
        if {[regexp -line "^\\s*$key" $text]} { error "log holds a $key line" }
        foreach cause $causes {
            if {[string first $cause $text] < 0} { error "log lacks '$cause' ($result)" }
        }
        set result "no figure, log shows '[join $causes "' and '"]'"
    }
}

proc expect_figure {name bench netlist extra_lines expected tolerance} {
    check $name {
        set value [bench_figure $name $bench $netlist $extra_lines]
        if {abs($value - $expected) > $tolerance} {
            error "$value, expected $expected"
        }
        format "%s, expected %s" $value $expected
    }
}

# FIGURE READER
check reader_refuses_garbled {
    refused {figure "ratio_err_pct = 0.3x\n" ratio_err_pct} {malformed line}
    refused {figure "extra_pa = \n" extra_pa} {malformed line}
    set result "garbled lines refused"
}

check reader_refuses_missing_and_repeated {
    refused {figure "mirror guard failed\n" ratio_err_pct} {0 lines of ratio_err_pct}
    refused {figure "extra_pa = 0.1\nextra_pa = 0.2\n" extra_pa} {2 lines of extra_pa}
    set result "a missing and a repeated figure refused"
}

# MIRROR AGAINST A HAND-WRITTEN NETLIST OF KIT DEVICES
set mirror_netlist [file join $root build prim_mirror.spice]
set hand [file join $cases mirror_hand.spice]
set mirror_figure {}
check mirror_bench_good {
    set mirror_figure [bench_figure mirror_good mirror $mirror_netlist]
    format "ratio_err_pct = %s on the schematic netlist" $mirror_figure
}

set hand_figure {}
check mirror_hand {
    if {$mirror_figure eq {}} { error "no figure of the schematic netlist" }
    set hand_figure [bench_figure mirror_hand mirror $hand {".param out_units=4"}]
    if {abs($hand_figure - $mirror_figure) > $ratio_tolerance} {
        error "hand netlist $hand_figure %, schematic netlist $mirror_figure %"
    }
    format "hand netlist %s %%, schematic netlist %s %%, tolerance %s points" $hand_figure $mirror_figure $ratio_tolerance
}

# Eight or two output units are the factors of 2 that the comparison must catch.
foreach {name units} {mirror_hand_catches_double 8 mirror_hand_catches_half 2} {
    check $name {
        if {$mirror_figure eq {}} { error "no figure of the schematic netlist" }
        set wrong [bench_figure $name mirror $hand [list ".param out_units=$units"]]
        if {abs($wrong - $mirror_figure) <= $ratio_tolerance} {
            error "$units output units give $wrong %, within tolerance"
        }
        format "%s output units give %s %%" $units $wrong
    }
}

# NATIVE PAIR AGAINST THE DRAIN JUNCTIONS OF THE MODEL CARD
# The bin of nfet_05v0_nvt that holds the unit, and its junction parameters
proc model_bin {path device l w} {
    set text [read_text $path]
    set start [string first ".subckt  $device " $text]
    if {$start < 0} { error "no subcircuit $device in $path" }
    set end [string first "\n.ends" $text $start]
    set body [string map {"\n+" " "} [string range $text $start $end]]
    set found {}
    foreach card [lrange [split $body "\n"] 0 end] {
        if {![regexp {^\.model\s+(\S+)\s+nmos\s+(.*)$} $card -> name values]} continue
        set fields [dict create]
        foreach {-> key value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $values] {
            dict set fields [string tolower $key] $value
        }
        foreach key {lmin lmax wmin wmax} {
            if {![dict exists $fields $key]} { error "model $name has no $key" }
        }
        if {[dict get $fields lmin] <= $l && $l < [dict get $fields lmax] &&
            [dict get $fields wmin] <= $w && $w < [dict get $fields wmax]} {
            lappend found $name $fields
        }
    }
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] bins of $device hold L $l W $w"
    }
    return $found
}

# ngspice's BSIM4 takes the gate edge out of the given perimeter and scales the
# saturation current from tnom by the band gap over n*VT. One junction of the
# unit at 1.2 V to 3.3 V read ibd = 7.30e-15 A, as this gives (ngspice with the
# tt models, 2026-12-24).
proc junction_current {fields area perimeter width kelvin} {
    foreach key {jss jsws njs xtis tnom} {
        if {![dict exists $fields $key] || ![string is double -strict [dict get $fields $key]]} {
            error "model card has no plain $key"
        }
        set $key [dict get $fields $key]
    }
    set boltzmann 1.380649e-23
    set charge 1.602176634e-19
    set nominal [expr {$tnom + 273.15}]
    set gap_nominal [expr {1.16 - 7.02e-4 * $nominal * $nominal / ($nominal + 1108.0)}]
    set gap [expr {1.16 - 7.02e-4 * $kelvin * $kelvin / ($kelvin + 1108.0)}]
    set exponent [expr {($gap_nominal / ($boltzmann * $nominal / $charge) - $gap / ($boltzmann * $kelvin / $charge)
        + $xtis * log($kelvin / $nominal)) / $njs}]
    return [expr {($jss * $area + $jsws * ($perimeter - $width)) * exp($exponent)}]
}

set natpair_netlist [file join $root build prim_natpair.spice]
set natpair_figure {}
check natpair_bench_good {
    set natpair_figure [bench_figure natpair_good natpair $natpair_netlist]
    format "extra_pa = %s on the schematic netlist" $natpair_figure
}

# The source and drain of both live devices sit 0.9 V or more above the body,
# so each of the four junctions passes its saturation current.
set predicted {}
check natpair_junctions_hand {
    lassign [model_bin $model_cards sky130_fd_pr__nfet_05v0_nvt 1e-6 10e-6] bin fields
    set width 10e-6
    set area [expr {$width * 0.29e-6}]
    set perimeter [expr {2 * ($width + 0.29e-6)}]
    set one [junction_current $fields $area $perimeter $width 300.15]
    set predicted [expr {4 * $one * 1e12}]
    format "bin %s (jss %s, jsws %s, njs %s), %.4g A a junction, %.5f pA for the four live junctions" \
        $bin [dict get $fields jss] [dict get $fields jsws] [dict get $fields njs] $one $predicted
}

check natpair_hand {
    if {$natpair_figure eq {} || $predicted eq {}} { error "no figure or no prediction" }
    if {abs($natpair_figure / $predicted - 1) > $leak_tolerance} {
        error "extra_pa $natpair_figure pA against $predicted pA"
    }
    format "extra_pa %s pA, hand %.5f pA, ratio %.3f, tolerance %s" $natpair_figure $predicted \
        [expr {$natpair_figure / $predicted}] $leak_tolerance
}

check natpair_hand_catches_factor_two {
    if {$natpair_figure eq {} || $predicted eq {}} { error "no figure or no prediction" }
    foreach factor {2.0 0.5} {
        if {abs($natpair_figure / ($factor * $predicted) - 1) <= $leak_tolerance} {
            error "$factor times the hand figure agrees"
        }
    }
    set result "twice and half the hand figure disagree"
}

# MIRROR BENCH GUARDS AND SIGN
set standin [file join $cases mirror_standin.spice]
proc mirror_standin {rin microamps {stray 1e15}} {
    list ".param rin=$rin gout=[expr {$microamps * 1e-6 / (1e-6 * $rin)}] rstray=$stray"
}

expect_figure mirror_sign_positive mirror $standin [mirror_standin 0.85e6 4.02] 0.5 1e-6
expect_figure mirror_sign_negative mirror $standin [mirror_standin 0.85e6 3.98] -0.5 1e-6
expect_figure mirror_factor_two_prints mirror $standin [mirror_standin 0.85e6 8.0] 100.0 1e-6
expect_figure mirror_window_low_inside mirror $standin [mirror_standin 0.31e6 4.0] 0.0 1e-6
expect_figure mirror_window_high_inside mirror $standin [mirror_standin 2.49e6 4.0] 0.0 1e-6
expect_no_figure mirror_window_low_past mirror {"mirror guard failed"} $standin [mirror_standin 0.29e6 4.0]
expect_no_figure mirror_window_high_past mirror {"mirror guard failed"} $standin [mirror_standin 2.51e6 4.0]
expect_no_figure mirror_output_low mirror {"mirror guard failed"} $standin [mirror_standin 0.85e6 0.99]
expect_no_figure mirror_output_high mirror {"mirror guard failed"} $standin [mirror_standin 0.85e6 16.1]
expect_no_figure mirror_balance_past mirror {"mirror guard failed"} $standin [mirror_standin 0.85e6 4.0 1e8]
expect_figure mirror_balance_inside mirror $standin [mirror_standin 0.85e6 4.0 1e9] -0.0849 1e-3
expect_no_figure mirror_missing_netlist mirror {"Could not find include file"} \
    [file join $run_root mirror_missing_netlist absent.spice]
expect_no_figure mirror_garbled_netlist mirror {"Missing" "fatal error"} [file join $cases mirror_garbled.spice]
expect_no_figure mirror_op_failed mirror {"DC solution failed" "mirror guard failed"} $mirror_netlist {} {"optran 0 0 0 0 0 0"}

# NATPAIR BENCH GUARDS AND SIGN
set standin [file join $cases natpair_standin.spice]
proc natpair_standin {r1 r2 {leak 1e18} {stray 1e18} {feed 0}} {
    list ".param r1=$r1 r2=$r2 rleak=$leak rstray=$stray ifeed=$feed"
}

expect_figure natpair_sign_positive natpair $standin [natpair_standin 0.5e11 0.65e11 3.3e12] 1.0 1e-4
expect_figure natpair_sign_negative natpair $standin [natpair_standin 0.5e11 0.65e11 1e18 1e18 0.5e-12] -0.5 1e-4
expect_figure natpair_inner_inside natpair $standin [natpair_standin 0.5e11 0.6995e11] 0.0 1e-4
expect_no_figure natpair_inner_past natpair {"natpair guard failed"} $standin [natpair_standin 0.5e11 0.7005e11]
expect_no_figure natpair_balance_past natpair {"natpair guard failed"} $standin [natpair_standin 0.5e11 0.65e11 1e18 3.3e12]
expect_figure natpair_balance_inside natpair $standin [natpair_standin 0.5e11 0.65e11 1e18 3.3e13] 0.1 1e-3
expect_no_figure natpair_missing_netlist natpair {"Could not find include file"} \
    [file join $run_root natpair_missing_netlist absent.spice]
expect_no_figure natpair_garbled_netlist natpair {"Missing" "fatal error"} [file join $cases natpair_garbled.spice]
expect_no_figure natpair_op_failed natpair {"DC solution failed" "natpair guard failed"} $natpair_netlist {} {"optran 0 0 0 0 0 0"}

finish "mirror test"
