#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set run_root [file join $root build tests pnparray]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]
set combined [file join $pdk_root sky130A libs.tech combined]
set models [file join $combined sky130.lib.spice]
set cases_file [file join $root tests cases pnparray_cases.tcl]
set netlist [file join $root build prim_pnparray.spice]
set bench [file join $root benches pnp.spice]
set magic_seconds 120

set tolerance 0.002            ;# volts, a factor of 2 in current is 17.9 mV
set temperature 27.0
set bench_current 1e-9
source [file join $root tests helpers.tcl]

set library_cases {
    missing_cell missing_rows missing_columns missing_active missing_base missing_collector
    cell_garbled rows_zero rows_fraction columns_word device_unknown
    active_odd active_empty active_net_twice active_net_garbled
    group_empty group_not_list position_single position_three position_word position_fraction
    row_outside column_outside row_negative column_negative position_twice too_many_groups
    emitter_is_base emitter_is_collector base_is_collector base_garbled collector_garbled
    ring_width_garbled ring_width_under_min kit_nokit cell_exists ring_cell_exists
    sample_array small_groups large_four_groups single_device wide_ring
    ring_probe_finds_cut netlist_check_finds_wrong_role drc_finds_seeded_error
}

# LIBRARY CASES, ONE MAGIC RUN EACH
proc run_case {name} {
    global cases_file run_root magicrc magic_seconds
    set folder [file join $run_root magic $name]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder case.tcl] "[list set pnpcase_name $name]\n[list source $cases_file]\n"

    set here [pwd]
    cd $folder
    set status [catch {
        exec timeout $magic_seconds magic -dnull -noconsole -rcfile $magicrc case.tcl < /dev/null >& magic.log
    } message options]
    cd $here
    set log [file join $folder magic.log]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            error "Magic timed out after $magic_seconds s (see $log)"
        }
        error "Magic did not finish: $message (see $log)"
    }
    set pattern "^PNPCASE (pass|FAIL) [string map {. \\.} $name](:|$)"
    set results [lsearch -all -inline -regexp [split [read_text $log] \n] $pattern]
    if {[llength $results] != 1} {
        error "[llength $results] result lines for the case in $log"
    }
    set line [lindex $results 0]
    if {[regexp "^PNPCASE FAIL $name: (.*)$" $line -> why]} {
        error $why
    }
    if {$line ne "PNPCASE pass $name"} {
        error "unparsed result line: $line"
    }
    return "passed in Magic"
}

foreach name $library_cases {
    check $name { run_case $name }
}

# MODEL CARD
# SPICE parameters of the kit at the typical corner, names in lower case.
# Mismatch and process variation are off, as in the tt section of the
# kit's library, so a Gaussian stands at its mean.
proc tcl::mathfunc::agauss {mean sigma multiple} { return $mean }
proc tcl::mathfunc::gauss {mean sigma multiple} { return $mean }

proc spice_value {definitions name {depth 0}} {
    set name [string tolower $name]
    if {![dict exists $definitions $name]} {
        error "no definition of $name"
    }
    if {$depth > 20} {
        error "definition of $name loops"
    }
    set text [string tolower [string map {' "" \{ "" \} ""} [dict get $definitions $name]]]
    set body ""
    while {$text ne ""} {
        if {[regexp {^\s*(\d+\.?\d*(?:e[-+]?\d+)?|\.\d+(?:e[-+]?\d+)?)(.*)$} $text -> number text]} {
            append body "double($number)"
        } elseif {[regexp {^\s*([a-z_][a-z0-9_]*)\s*(\(?)(.*)$} $text -> word paren rest]} {
            if {$paren eq "("} {
                append body "$word\("
            } else {
                append body "([spice_value $definitions $word [expr {$depth + 1}]])"
            }
            set text $rest
        } elseif {[regexp {^\s*(\*\*|[-+*/(),])(.*)$} $text -> operator text]} {
            append body $operator
        } else {
            error "cannot read '$text' in the definition of $name"
        }
    }
    expr $body
}

# Definitions of .param lines and their continuations in the given files
proc spice_parameters {files} {
    set definitions [dict create]
    foreach file $files {
        set open 0
        foreach line [split [read_text $file] \n] {
            if {[regexp -nocase {^\.param\M\s*(.*)$} $line -> body]} {
                set open 1
            } elseif {$open && [regexp {^\+\s*(.*)$} $line -> body]} {
            } elseif {$open && [regexp {^\*} $line]} {
                continue
            } else {
                set open 0
                continue
            }
            regsub {\s*[;$].*$} $body "" body
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+?)\s*$} $body -> name value]} {
                dict set definitions [string tolower $name] $value
            }
        }
    }
    return $definitions
}

# The model that the kit's subcircuit places, with its keys in lower case
proc subckt_model {file subckt} {
    set text [read_text $file]
    if {![regexp -nocase "\\n\\.subckt\\s+$subckt\\s\[^\\n\]*\\n(.*?)\\n\\.ends" $text -> body]} {
        error "no subcircuit $subckt in $file"
    }
    if {![regexp -nocase -line {^q\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)} $body -> model]} {
        error "no transistor in subcircuit $subckt"
    }
    set local [dict create]
    foreach line [split $body \n] {
        regsub {\s*[;$].*$} $line "" line
        if {[regexp {^(?:\.param|\+)\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+?)\s*$} $line -> name value]} {
            dict set local [string tolower $name] $value
        }
    }
    if {![regexp -nocase "\\n\\.model\\s+$model\\s+pnp\[^\\n\]*\\n((?:\[+*\]\[^\\n\]*\\n)+)" $text -> card]} {
        error "no pnp card $model in $file"
    }
    set keys [dict create]
    foreach line [split $card \n] {
        if {![regexp {^\+(.*)$} $line -> body]} continue
        foreach {-> key value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*('[^']*'|\S+)} $body] {
            dict set keys [string tolower $key] $value
        }
    }
    list $model $local $keys
}

# HAND CALCULATION
# Gummel-Poon at low current with base and collector together: the emitter
# carries Is*e^x*(1 - V/VAR) to the collector, Is*e^x/BF and the
# recombination term Ise*e^(V/(NE*VT)) to the base, with x = V/(NF*VT). The
# temperature laws are ngspice's for a level 1 transistor from TNOM.
proc pnp_card {} {
    global combined
    set files [list [file join $combined continuous parameters_fet_tt.spice] \
        [file join $combined continuous parameters_res_nom.spice] \
        [file join $combined continuous models_global.spice]]
    set definitions [dict create mc_mm_switch 0 mc_pr_switch 0 corner_factor 1 \
        process_mc_factor 1 mismatch_factor 1 mult 1]
    set definitions [dict merge $definitions [spice_parameters $files]]
    lassign [subckt_model [file join $combined continuous models_bjt.spice] \
        sky130_fd_pr__pnp_05v5_W3p40L3p40] model local keys
    set definitions [dict merge $definitions $local]
    set card [dict create model $model]
    foreach key {is nf bf ise ne var xti xtb eg tnf1 tnf2} {
        if {![dict exists $keys $key]} {
            error "card $model has no $key"
        }
        dict set definitions card_$key [dict get $keys $key]
        dict set card $key [spice_value $definitions card_$key]
    }
    foreach key {tref tnom} {
        if {[dict exists $keys $key]} {
            dict set card tnom [spice_value [dict create value [dict get $keys $key]] value]
        }
    }
    if {![dict exists $card tnom]} {
        error "card $model has no tref"
    }
    return $card
}

proc thermal_voltage {celsius} {
    expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}
}

# Card values at the temperature, as ngspice computes them
proc card_at {card celsius} {
    dict with card {}
    set kelvin [expr {$celsius + 273.15}]
    set ratio [expr {$kelvin / ($tnom + 273.15)}]
    set vt [thermal_voltage $celsius]
    set factlog [expr {($ratio - 1) * $eg / $vt + $xti * log($ratio)}]
    set bfactor [expr {pow($ratio, $xtb)}]
    set delta [expr {$celsius - $tnom}]
    dict create vt $vt is [expr {$is * exp($factlog)}] bf [expr {$bf * $bfactor}] \
        ise [expr {$ise * exp($factlog / $ne) / $bfactor}] ne $ne var $var \
        nf [expr {$nf * (1 + $tnf1 * $delta + $tnf2 * $delta * $delta)}]
}

proc emitter_current {hot vbe} {
    dict with hot {}
    set ideal [expr {$is * exp($vbe / ($nf * $vt))}]
    expr {$ideal * (1 - $vbe / $var) + $ideal / $bf + $ise * exp($vbe / ($ne * $vt))}
}

# Vbe that carries the current, by bisection between 0.2 V and 0.9 V
proc hand_vbe {hot current} {
    set low 0.2
    set high 0.9
    if {!([emitter_current $hot $low] < $current && [emitter_current $hot $high] > $current)} {
        error "the card does not pass $current A between $low V and $high V"
    }
    for {set step 0} {$step < 80} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[emitter_current $hot $middle] < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2.0}
}

proc simple_vbe {hot current} {
    dict with hot {}
    expr {$nf * $vt * log($current / $is)}
}

check card_read {
    set card [pnp_card]
    dict with card {}
    if {$model ne "sky130_fd_pr__pnp_05v5_W0p68L0p68par5x_model"} { error "model $model" }
    foreach {key low high} {is 1e-18 1e-16 nf 0.99 1.02 bf 5 50 ne 1.2 2.2 var 1 10 tnom 20 40} {
        set value [dict get $card $key]
        if {!($value >= $low && $value <= $high)} { error "$key $value, expected $low to $high" }
    }
    format "%s: is %.4e A, nf %.4f, bf %.3f, ise %.4e A, ne %.3f, var %.2f V, xti %.2f, eg %.3f eV, tnom %.0f C" \
        $model $is $nf $bf $ise $ne $var $xti $eg $tnom
}

check spice_value_reads_expressions {
    set definitions [dict create a {2*b} b "{1.5e-001+c**2}" c 'sqrt(4.0)' d {AGAUSS(0,1,1)*3+.5}]
    set got [list [spice_value $definitions a] [spice_value $definitions d]]
    if {abs([lindex $got 0] - 8.3) > 1e-12 || abs([lindex $got 1] - 0.5) > 1e-12} { error "read $got" }
    if {![catch {spice_value [dict create a {b+1} b {a+1}] a}]} { error "a loop was accepted" }
    if {![catch {spice_value [dict create a {q+1}] a}]} { error "an unknown name was accepted" }
    set result "2*b with b = 1.5e-001+c**2 and c = sqrt(4.0) reads 8.3, a loop and an unknown name fail"
}

set hand {}
check hand_vbe_1na {
    set hot [card_at [pnp_card] $temperature]
    set hand [hand_vbe $hot $bench_current]
    set current [emitter_current $hot $hand]
    if {abs($current / $bench_current - 1) > 1e-9} { error "solved current $current A" }
    dict with hot {}
    format "%.3f mV (is %.4e A, bf %.3f, ise %.4e A at %.0f C); n*VT*ln(I/Is) alone gives %.3f mV" \
        [expr {1000 * $hand}] $is $bf $ise $temperature [expr {1000 * [simple_vbe $hot $bench_current]}]
}

# BENCH
proc run_bench_deck {name netlist {extra_lines {}} {extra_init {}}} {
    global run_root models bench temperature
    set dir [file join $run_root $name]
    file delete -force $dir
    file mkdir $dir
    set lines [list "* $name" ".lib $models tt" ".param vdd=3.3" ".include $netlist"]
    lappend lines {*}$extra_lines ".temp $temperature" ".option gmin=1e-18 abstol=1e-18" ".include $bench" ".end"
    write_text [file join $dir wrapper.spice] "[join $lines \n]\n"
    run_ngspice $dir wrapper.spice $extra_init
}

proc bench_vbe {name netlist {extra_lines {}} {extra_init {}}} {
    lassign [run_bench_deck $name $netlist $extra_lines $extra_init] status text
    if {$status != 0} {
        error "ngspice exit status $status"
    }
    expr {[figure $text vbe_mv] / 1000.0}
}

proc expect_no_figure {name causes netlist {extra_lines {}} {extra_init {}}} {
    check $name {
        if {![catch {bench_vbe $name $netlist $extra_lines $extra_init} result]} {
            error "bench printed [expr {1000 * $result}] mV"
        }
        set text [read_text [file join $::run_root $name run.log]]
        if {[regexp -line {^\s*vbe_mv} $text]} { error "log holds a vbe_mv line" }
        foreach cause $causes {
            if {[string first $cause $text] < 0} { error "log lacks '$cause' ($result)" }
        }
        set result "no figure, log shows '[join $causes "' and '"]'"
    }
}

check schematic_netlist {
    exec make -s -C $root build/prim_pnparray.spice
    set text [read_text $netlist]
    set devices [regexp -all -line {^XQ\d+ VSS B \S+ sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1} $text]
    set active [regexp -all -line {^XQ\d+ VSS B E } $text]
    if {$devices != 9 || $active != 1} { error "$devices devices with base B and collector VSS, $active with emitter E" }
    set result "9 devices, the emitter of one on E and of eight on B"
}

set measured {}
check bench_good {
    set measured [bench_vbe good $netlist]
    format "vbe_mv = %.3f" [expr {1000 * $measured}]
}

check hand_vbe_bench {
    if {$measured eq {} || $hand eq {}} { error "no bench figure or no hand value" }
    if {abs($measured - $hand) > $tolerance} {
        error [format "bench %.3f mV against hand %.3f mV" [expr {1000 * $measured}] [expr {1000 * $hand}]]
    }
    format "bench %.3f mV, hand %.3f mV, difference %.3f mV, tolerance %.1f mV" [expr {1000 * $measured}] \
        [expr {1000 * $hand}] [expr {1000 * ($measured - $hand)}] [expr {1000 * $tolerance}]
}

# The hand value at half and at twice the current must fall outside the tolerance.
check hand_catches_factor_two {
    if {$measured eq {}} { error "no bench figure" }
    set hot [card_at [pnp_card] $temperature]
    set shown {}
    foreach factor {0.5 2.0} {
        set other [hand_vbe $hot [expr {$factor * $bench_current}]]
        if {abs($measured - $other) <= $tolerance} {
            error [format "%.1f nA gives %.3f mV, within tolerance" $factor [expr {1000 * $other}]]
        }
        lappend shown [format "%.1f nA %.3f mV" $factor [expr {1000 * $other}]]
    }
    join $shown ", "
}

# BENCH OUTPUT
check figure_refuses_garbled {
    refused {figure "vbe_mv = 497.6x\n" vbe_mv} {malformed line}
    refused {figure "vbe_mv = 497.6\nvbe_mv = 497.7\n" vbe_mv} {2 lines of vbe_mv}
    refused {figure "pnp guard failed\n" vbe_mv} {0 lines of vbe_mv}
    set result "a garbled, a repeated and a missing vbe_mv line are refused"
}

set stand_in [file join $root tests cases pnp_resistors.spice]
expect_no_figure missing_netlist {"Could not find include file"} [file join $run_root missing_netlist absent.spice]
expect_no_figure garbled_netlist {"unknown subckt"} [file join $root tests cases pnp_garbled.spice]
expect_no_figure op_failed {"DC solution failed" "pnp guard failed"} [file join $root tests cases pnp_open.spice]
expect_no_figure window_low_past {"pnp guard failed"} $stand_in {".param rpath=0.199e9"}
expect_no_figure window_high_past {"pnp guard failed"} $stand_in {".param rpath=0.901e9"}
expect_no_figure balance_past {"pnp guard failed"} $stand_in {".param rpath=0.5e9" "rleak E 0 49e9"}

foreach {name lines expected} {
    window_low_inside  {".param rpath=0.201e9"}              201.0
    window_high_inside {".param rpath=0.899e9"}              899.0
    balance_inside     {".param rpath=0.5e9" "rleak E 0 50e9"} 495.0495
} {
    check $name {
        set value [expr {1000 * [bench_vbe $name $stand_in $lines]}]
        if {abs($value - $expected) > 0.01} { error "vbe_mv $value, expected $expected" }
        format "vbe_mv = %.3f" $value
    }
}

finish "pnparray test"
