#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set run_root [file join $root build tests benches]
set params_path [file join $root sizing vref.params]
source [file join $root tests helpers.tcl]
source [file join $root benches vref_figures.tcl]

set params [vrefsize::read_params $params_path]

source [file join $root tests cases bench_procs.tcl]

# RUNS ON THE SCHEMATIC
set idd_run [run_bench [file join $run_root idd_tt] idd]
set line_run [run_bench [file join $run_root line_tt] line]
set startup_run [run_bench [file join $run_root startup_ss] startup process ss vdd 1.5]
set psrr_run [run_bench [file join $run_root psrr_tt] psrr]
set mc_run [run_bench [file join $run_root mc_tt] mc]
set record [lindex [vrefbench::points [dict get $idd_run log]] 0]

check idd_prints_on_the_schematic {
    format "idd_na = %s at tt, 27 C" [figure [dict get $idd_run post] idd_na]
}

# RECORDS
check points_refuse_garbled_lines {
    set good "point [join [dict values $record]]"
    foreach {text expected} [list \
        "point 27 3.3 0.73" "garbled point line" \
        "$good\n[regsub {0\.7\d+} $good nan]" "garbled point line" \
        "ok\nnothing here" "no operating point" \
        "$good\nError: unknown subckt: xdut vdd vref vss vref" "ngspice reported"] {
        refused {vrefbench::points $text} [list $expected]
    }
    set result "refused: a short line, a word for a number, no point, an ngspice error"
}

# WINDOWS
check window_interpolates {
    set temps [dict get $params expect_temps]
    set values [dict get $params expect_n3_tt]
    set at27 [lindex $values [lsearch -exact $temps 27]]
    lassign [vrefbench::window $params tt 27 n3] low high
    if {abs(($low + $high) / 2 - $at27) > 1e-9 || abs($high - $low - 0.06) > 1e-9} {
        error "27 C window $low to $high around $at27"
    }
    set between [expr {([lindex $values [lsearch -exact $temps 30]] + [lindex $values [lsearch -exact $temps 35]]) / 2}]
    lassign [vrefbench::window $params tt 32.5 n3] low high
    if {abs(($low + $high) / 2 - $between) > 1e-9} {
        error "32.5 C window centre [expr {($low + $high) / 2}], not $between"
    }
    format "27 C: %.4f V to %.4f V, 32.5 C centred on %.5f V" {*}[vrefbench::window $params tt 27 n3] $between
}

check window_refuses_missing_values {
    refused {vrefbench::window $params tt -25 n3} {"no guard window at -25 C"}
    refused {vrefbench::window $params tt 155 m4} {"no guard window at 155 C"}
    refused {vrefbench::window $params nokit 27 n3} {"has no expect_n3_nokit"}
    refused {vrefbench::window [dict replace $params expect_m5_fs {0.1 0.2}] fs 27 m5} {"has 2 values for 36"}
    set result "refused: below and above the range, an unknown corner, a short list"
}

# GUARD LIMITS
# Each guard on the measured tt point at 27 C, with its limit moved to just
# past and just inside the measured value.
check measured_point_passes {
    set problems [vrefbench::guard $record $params tt]
    if {[llength $problems]} {
        error [join $problems ", "]
    }
    format "V(n3) %.4f V, VREF %.4f V" [dict get $record n3] [dict get $record vref]
}

check windows_just_past_and_inside {
    set index [lsearch -exact [dict get $params expect_temps] 27]
    dict with record {}
    set measured [dict create n3 $n3 m4 [expr {$vref - $n1}] m5 [expr {$n1 - $n2}] m6 [expr {$n2 - $n3}]]
    set lines {}
    dict for {quantity value} $measured {
        set half [dict get $params [expr {$quantity eq "n3" ? "window_n3" : "window_drop"}]]
        foreach side {-1 1} {
            foreach {step expected} {1e-4 fail -1e-4 pass} {
                set copy $params
                set centre [expr {$value - $side * ($half + $step)}]
                dict set copy expect_${quantity}_tt [lreplace [dict get $copy expect_${quantity}_tt] $index $index $centre]
                set problems [vrefbench::guard $record $copy tt]
                set got [expr {[llength $problems] ? "fail" : "pass"}]
                if {$got ne $expected} {
                    error "$quantity with its [expr {$side > 0 ? "upper" : "lower"}] edge $step V past the value: $got ($problems)"
                }
            }
        }
        lappend lines $quantity
    }
    format "%s: 0.1 mV past either edge fails, 0.1 mV inside passes" [join $lines ", "]
}

check balance_just_past_and_inside {
    set idd [dict get $record idd]
    foreach {share expected} {0.0101 fail 0.0099 pass -0.0101 fail -0.0099 pass} {
        set copy [dict replace $record iss [expr {$idd * (1 - $share)}]]
        set problems [vrefbench::guard $copy $params tt]
        set got [expr {[llength $problems] ? "fail" : "pass"}]
        if {$got ne $expected} {
            error "ground current [expr {100 * $share}] % off: $got ($problems)"
        }
    }
    set result "ground current 1.01 % under or over fails, 0.99 % passes"
}

check gmin_just_past_and_inside {
    dict with record {}
    set lines {}
    foreach {field offset expected} [list \
        vref_low 1.01e-4 fail vref_low 0.99e-4 pass vref_low -1.01e-4 fail vref_low -0.99e-4 pass \
        idd_low [expr {0.0101 * $idd}] fail idd_low [expr {0.0099 * $idd}] pass \
        idd_low [expr {-0.0101 * $idd}] fail idd_low [expr {-0.0099 * $idd}] pass] {
        set base [expr {$field eq "vref_low" ? $vref : $idd}]
        set copy [dict replace $record $field [expr {$base + $offset}]]
        set problems [vrefbench::guard $copy $params tt]
        set got [expr {[llength $problems] ? "fail" : "pass"}]
        if {$got ne $expected} {
            error "$field moved by $offset: $got ($problems)"
        }
    }
    set result "VREF moved 0.101 mV either way fails, 0.099 mV passes; the supply current 1.01 % fails, 0.99 % passes"
}

check current_must_be_positive {
    set copy [dict replace $record idd [expr {-[dict get $record idd]}] iss [expr {-[dict get $record iss]}] idd_low [expr {-[dict get $record idd]}]]
    set problems [vrefbench::guard $copy $params tt]
    if {![string match "*is not positive*" $problems]} {
        error "a negative supply current gave '$problems'"
    }
    lindex $problems 0
}

# One window end to end: the idd bench with the 27 C V(n3) value moved so
# that the measured point lies just past, then just inside, its window.
check idd_window_end_to_end {
    set index [lsearch -exact [dict get $params expect_temps] 27]
    set half [dict get $params window_n3]
    set n3 [dict get $record n3]
    set past [run_bench [file join $run_root idd_past] idd params [params_with past expect_n3_tt $index [expr {$n3 - $half - 2e-4}]]]
    set inside [run_bench [file join $run_root idd_inside] idd params [params_with inside expect_n3_tt $index [expr {$n3 - $half + 2e-4}]]]
    set message [no_figure $past]
    figure [dict get $inside post] idd_na
    format "0.2 mV past: %s; 0.2 mV inside: %s" $message [string trim [dict get $inside post]]
}

# COVERAGE

# Box TC with the greatest and least VREF in either order along the walk.
check box_tc_orders {
    set points {}
    foreach temp [vrefbench::grid tc] {
        lappend points [dict create temp $temp vref [expr {$temp == 27 ? 0.75 : 0.74}]]
    }
    set results {}
    set hot [lsearch -exact -real [vrefbench::grid tc] 125]
    foreach {high low} [list 0 $hot $hot 0] {
        set copy $points
        lset copy $high [dict replace [lindex $copy $high] vref 0.76]
        lset copy $low [dict replace [lindex $copy $low] vref 0.73]
        lappend results [vrefbench::box_tc $copy -20 125] [vrefbench::box_tc [lreverse $copy] -20 125]
    }
    set expected [expr {1e6 * 0.03 / (0.75 * 145)}]
    foreach value $results {
        if {abs($value - $expected) > 1e-6} {
            error "box TC $value, not $expected"
        }
    }
    set copy [lreplace $points end end [dict replace [lindex $points end] vref 0.80]]
    if {abs([vrefbench::box_tc $copy -20 125] - 1e6 * 0.01 / (0.75 * 145)) > 1e-6} {
        error "the 150 C point counted in the -20 C to 125 C figure"
    }
    format "%.2f ppm/C in all four orders, 150 C left out of tc_ppm" $expected
}

check line_orders {
    set points {}
    foreach vdd [vrefbench::grid line] {
        lappend points [dict create vdd $vdd vref [expr {abs($vdd - 3.3) < 1e-6 ? 0.70 : 0.7001}]]
    }
    set results {}
    foreach {high low} {0 end end 0 5 20} {
        set copy $points
        lset copy $high [dict replace [lindex $copy $high] vref 0.7007]
        lset copy $low [dict replace [lindex $copy $low] vref 0.6993]
        lappend results [vrefbench::line_pct $copy] [vrefbench::line_pct [lreverse $copy]]
    }
    set expected [expr {100 * 0.0014 / (0.70 * 3.5)}]
    foreach value $results {
        if {abs($value - $expected) > 1e-9} {
            error "line $value, not $expected"
        }
    }
    format "%.5f %%/V in all six orders" $expected
}

# START-UP
# Synthetic transients after a 1 ms ramp, sampled every millisecond to
# 601 ms, around the final value of the measured tt point.
proc transient_log {values {stop 0.601}} {
    set lines [list "transient 0.001 $stop"]
    set index 0
    foreach value $values {
        lappend lines [format "sample %.6f %.9f" [expr {0.001 * $index}] $value]
        incr index
    }
    join $lines \n
}

# The expression is evaluated in the caller for each time.
proc samples {count script} {
    upvar 1 time time
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {0.001 * $index}]
        lappend values [uplevel 1 [list expr $script]]
    }
    return $values
}

proc settle_ms {log} {
    global record params
    dict get [vrefbench::figures startup [list $record] $params tt {temp 27 vdd 3.3} $log] settle_ms
}

set final [dict get $record vref]

check still_rising_prints_the_stop_time {
    set value [settle_ms [transient_log [samples 602 {$final * (0.5 + 0.45 * $time / 0.601)}]]]
    if {!($value > 300) || abs($value - 601) > 1e-6} {
        error "settle_ms $value"
    }
    format "VREF at 95 %% of its final value at the end: settle_ms %s" $value
}

check late_overshoot_prints_its_late_time {
    set values [samples 602 {$time < 0.4505 ? 1.2 * $final : $final}]
    set value [settle_ms [transient_log $values]]
    set expected [expr {1000 * (0.450 + 0.001 * (1.2 - 1.01) / (1.2 - 1.0))}]
    if {abs($value - $expected) > 1e-6} {
        error "settle_ms $value, not $expected"
    }
    format "20 %% over until 450 ms: settle_ms %.4f" $value
}

check stopped_transient_prints_no_figure {
    refused {settle_ms [transient_log [samples 302 {$final}]]} {"stopped at 0.301 s"}
    refused {settle_ms [transient_log [samples 602 {$final}] 0.5]} {"under 0.6 s after"}
    set result "refused: samples that end at 301 ms, and a transient of 500 ms"
}

check band_just_past_and_inside {
    set lines {}
    foreach side {1 -1} {
        foreach {offset expected} [list 0.0101 [expr {0.3 + 0.001 * 0.0001 / 0.0101}] 0.0099 0.0] {
            set values [samples 602 {abs($time - 0.3) < 1e-9 ? $final * (1 + $side * $offset) : $final}]
            set value [vrefbench::settle [samples 602 {$time}] $values $final 0.601]
            if {abs($value - $expected) > 1e-9} {
                error "one sample [expr {$side * 100 * $offset}] % off at 300 ms: $value s"
            }
        }
        lappend lines [expr {$side > 0 ? "above" : "below"}]
    }
    format "one sample 1.01 %% off (%s) settles after it, 0.99 %% off does not count" [join $lines " and "]
}

check later_excursion_wins_in_either_order {
    set times [samples 602 {$time}]
    foreach {first second} {1.05 0.95 0.95 1.05} {
        set values [samples 602 {abs($time - 0.2) < 1e-9 ? $first * $final : (abs($time - 0.4) < 1e-9 ? $second * $final : $final)}]
        set value [vrefbench::settle $times $values $final 0.601]
        set expected [expr {0.4 + 0.001 * 0.04 / 0.05}]
        if {abs($value - $expected) > 1e-9} {
            error "$first then $second: $value s, not $expected s"
        }
    }
    set result "5 % over at 200 ms and under at 400 ms, or the reverse: settles after 400 ms"
}

check transient_records_refuse_garbled_lines {
    set good [transient_log [samples 602 {$final}]]
    foreach {text expected} [list \
        [regsub -line {^transient .*$} $good {}] "0 transient lines" \
        "$good\ntransient 0.001 0.601" "2 transient lines" \
        [regsub -line {^transient .*$} $good {transient 0.001}] "garbled transient line" \
        [regsub -line {^sample 0.100000 .*$} $good {sample 0.100000 high}] "garbled sample line" \
        [regsub -line {^sample 0.100000 .*$} $good {sample 0.099000 0.7}] "does not follow" \
        [transient_log [list $final]] "1 samples"] {
        refused {vrefbench::transient $text} [list $expected]
    }
    set result "refused: no transient line, two, a short one, a word for VREF, a time that does not rise, one sample"
}

check startup_prints_on_the_schematic {
    set value [figure [dict get $startup_run post] settle_ms]
    if {!($value > 0 && $value <= 300)} {
        error "settle_ms $value at ss, 27 C, 1.5 V"
    }
    format "settle_ms = %s at ss, 27 C, 1.5 V" $value
}

# settle_ms against ngspice's own last crossings of the band's edges in the
# same transient.
check settle_against_last_crossings {
    set deck [read_text [file join $root benches startup.spice]]
    # A start that never reaches the upper edge of the band has no upper
    # crossing, and the lower one alone sets the time.
    set measures [join [list {let upper = $got_vref * 1.01} {let lower = $got_vref * 0.99} \
        {meas tran top max v(vref)} {meas tran down when v(vref)=$&lower cross=last} \
        {let above = top - upper} {if above > 0} {meas tran up when v(vref)=$&upper cross=last} \
        {echo "crossings $&up $&down"} {else} {echo "crossings 0 $&down"} {end} \
        {echo "transient $ramp_now $stop"}] \n]
    set deck [string map [list {echo "transient $ramp_now $stop"} $measures] $deck]
    set result [run_bench [file join $run_root startup_crossings] startup deck $deck process ss vdd 1.5]
    if {![regexp -line {^crossings (\S+) (\S+)$} [dict get $result log] -> up down] || ![string is double -strict $up] || ![string is double -strict $down]} {
        error "no crossings printed"
    }
    set crossed [expr {1000 * max($up, $down)}]
    set printed [figure [dict get $startup_run post] settle_ms]
    if {abs($printed - $crossed) > 1e-3 * $crossed} {
        error "settle_ms $printed against $crossed ms from the last crossings"
    }
    format "settle_ms %s against %.4f ms, the later of the last crossings at %.4f ms (upper) and %.4f ms (lower)" \
        $printed $crossed [expr {1000 * $up}] [expr {1000 * $down}]
}

# SPREAD AND PSRR
check mc_prints_the_point {
    set value [figure [dict get $mc_run post] vref]
    set point [lindex [vrefbench::points [dict get $mc_run log]] 0]
    if {$value != [dict get $point vref]} {
        error "vref $value against the point's [dict get $point vref]"
    }
    format "vref = %s at tt without mismatch" $value
}

check psrr_from_the_ac_line {
    set value [figure [dict get $psrr_run post] psrr100_db]
    set ac [vrefbench::ac_record [dict get $psrr_run log]]
    set expected [expr {-20 * log10([dict get $ac vref])}]
    if {abs($value - $expected) > 1e-3} {
        error "psrr100_db $value against $expected from |v(vref)| [dict get $ac vref] V"
    }
    format "psrr100_db = %s at tt from |v(vref)| = %.4g V" $value [dict get $ac vref]
}

check ac_records_refuse_garbled_lines {
    set log "point [join [dict values $record]]"
    foreach {line expected} {
        "" "0 ac lines"
        "ac 100 1 0.05\nac 100 1 0.05" "2 ac lines"
        "ac 100 1" "garbled ac line"
        "ac 100 1 low" "garbled ac line"
        "ac 100.01 1 0.05" "not 100 Hz"
        "ac 100 0.9 0.05" "not 1 V"
        "ac 100 1 0" "VREF's ac magnitude is 0"
    } {
        refused {vrefbench::figures psrr [list $record] $params tt {temp 27 vdd 3.3} "$log\n$line"} [list $expected]
    }
    set value [dict get [vrefbench::figures psrr [list $record] $params tt {temp 27 vdd 3.3} "$log\nac 100 1 0.01"] psrr100_db]
    if {abs($value - 40) > 1e-9} {
        error "0.01 V of VREF for 1 V gave $value dB"
    }
    set result "refused: none, two, short, a word, 100.01 Hz, 0.9 V, zero; 0.01 V gives 40 dB"
}

# MAIN
check main_refuses_missing_inputs {
    set good [list SIGNOFF_DIR=[file join $run_root idd_tt] SIGNOFF_PROCESS=tt SIGNOFF_TEMP=27 SIGNOFF_VDD=3.3]
    set lines {}
    foreach {case environment arguments expected} [list \
        "no corner" [lreplace $good 1 1] {} "SIGNOFF_PROCESS is not set" \
        "no log" [lreplace $good 0 0 SIGNOFF_DIR=[file join $run_root absent]] {} "no log" \
        "no parameters" $good [list --params [file join $run_root absent.params]] "no parameters file"] {
        set status [catch {exec env -u SIGNOFF_PROCESS {*}$environment tclsh [file join $root benches vref_figures.tcl] idd {*}$arguments} output]
        if {!$status || [string first $expected $output] < 0 || [regexp {idd_na = } $output]} {
            error "$case: '$output'"
        }
        lappend lines $case
    }
    format "refused: %s" [join $lines ", "]
}

# PLANTED STATES
set shared_files {benches/vref_walk.spice benches/vref_dut.spice}

check vref_held_at_zero_prints_no_idd {
    set copy [patched vref_held_at_zero $shared_files]
    set result [run_bench [file join $run_root held_at_zero] idd deck [copied_deck $copy idd]]
    no_figure $result
}

check vref_held_at_zero_prints_no_settle_time {
    set copy [patched vref_held_at_zero $shared_files]
    set result [run_bench [file join $run_root held_at_zero_startup] startup deck [copied_deck $copy startup] process ss vdd 1.5]
    no_figure $result
}


check missing_netlist_prints_no_figure {
    no_figure [run_bench [file join $run_root no_netlist] idd netlist [file join $run_root absent.spice]]
}

check garbled_netlist_prints_no_figure {
    set text [read_text [file join $root build vref.spice]]
    set garbled [file join $run_root garbled.spice]
    write_text $garbled [regsub {(XM4 VREF VREF n1 n1 )sky130_fd_pr__nfet_g5v0d10v5} $text {\1sky130_fd_pr__nfet_nokit}]
    no_figure [run_bench [file join $run_root garbled] idd netlist $garbled]
}

# SECOND CALCULATIONS
# line_pct_v at tt against a .dc sweep of the supply in a deck of its own.
check line_against_dc_sweep {
    set printed [figure [dict get $line_run post] line_pct_v]
    set deck [join [list "* line by dc sweep" \
        ".include [file join $root benches held.spice]" ".include [file join $root cells vref wells.spice]" \
        ".option reltol=1e-5 vntol=1e-9" "vsupply vdd 0 3.3" "xdut vdd vref vss vref" "vssmeter vss 0 0" \
        ".control" "dc vsupply 1.5 5.0 0.05" "let span = vecmax(v(vref)) - vecmin(v(vref))" \
        "let middle = v(vref)\[36\]" "let value = v(vdd)\[36\]" "echo \"sweep \$&span \$&middle \$&value\"" ".endc" ".end"] \n]
    set result [run_bench [file join $run_root line_dc] line deck $deck]
    if {![regexp -line {^sweep (\S+) (\S+) (\S+)$} [dict get $result log] -> span middle supply]} {
        error "the sweep printed no result"
    }
    if {abs($supply - 3.3) > 1e-6} {
        error "the middle point is at $supply V"
    }
    set swept [expr {100 * $span / ($middle * 3.5)}]
    if {abs($printed - $swept) > 0.05 * $swept} {
        error "line_pct_v $printed against $swept from the sweep"
    }
    format "line_pct_v %s against %.5f from a dc sweep" $printed $swept
}

# idd_na against the branch currents into VSS on the schematic: D1, the body
# of each native, the sinks and the tub diodes, each given its own meter.
check idd_against_branch_currents {
    set text [read_text [file join $root build vref.spice]]
    set split [string map {
        "XM1 VDD nc2 nc1 VSS " "XM1 VDD nc2 nc1 body1 "
        "XM2 nc1 VREF nc2 VSS " "XM2 nc1 VREF nc2 body2 "
        "XD1 VSS VSS n3 " "XD1 d1base d1base n3 "
    } $text]
    set sinks [regsub -all -line {^(XMS[3-6][AB] \S+ \S+) VSS VSS } $split {\1 sinks sinks } split]
    set split [string map [list ".ends" "vbody1 body1 VSS 0\nvbody2 body2 VSS 0\nvd1 d1base VSS 0\nvsinks sinks VSS 0\n.ends"] $split]
    if {[regexp -all {vbody1|vbody2|vd1 } $split] != 3 || [string first "body1 " $split] < 0 || [string first "d1base d1base" $split] < 0 || $sinks != 8} {
        error "the schematic's devices were not found to split ($sinks sink devices)"
    }
    set netlist [file join $run_root branches.spice]
    write_text $netlist $split
    set overlay [regsub -all -line {^(xtub_\S+) vss } [read_text [file join $root cells vref wells.spice]] {\1 tubs }]
    if {![regexp -line {^xtub_\S+ tubs } $overlay]} {
        error "cells/vref/wells.spice has no tub on vss to split"
    }
    write_text [file join $run_root wells_split.spice] "$overlay\nvtubs tubs vss 0\n"
    set lines {}
    foreach temp {27 125} {
        set deck [join [list "* branch currents" \
            ".include [file join $root benches held.spice]" ".include [file join $run_root wells_split.spice]" \
            ".option reltol=1e-5 vntol=1e-9 abstol=1e-16" "vsupply supply 0 3.3" "vddmeter supply vdd 0" \
            "xdut vdd vref vss vref" "vssmeter vss 0 0" ".control" "optran 1 1 1 0 0 0" "op" \
            "let branches = i(v.xdut.vd1) + i(v.xdut.vbody1) + i(v.xdut.vbody2) + i(v.xdut.vsinks) + i(vtubs)" \
            "let supply = i(vddmeter)" "echo \"branches \$&branches \$&supply\"" ".endc" ".end"] \n]
        set branch_run [run_bench [file join $run_root branches_$temp] idd deck $deck netlist $netlist temp $temp]
        if {![regexp -line {^branches (\S+) (\S+)$} [dict get $branch_run log] -> branches supply]} {
            error "the branch deck printed nothing at $temp C"
        }
        set bench [run_bench [file join $run_root idd_$temp] idd temp $temp]
        set printed [figure [dict get $bench post] idd_na]
        if {abs($printed - 1e9 * $branches) > 0.01 * $printed} {
            error [format "idd_na %s against %.5g nA in the branches at %d C" $printed [expr {1e9 * $branches}] $temp]
        }
        lappend lines [format "%d C: idd_na %s against %.5g nA" $temp $printed [expr {1e9 * $branches}]]
    }
    join $lines ", "
}

finish "bench test"
