#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set run_root [file join $root build tests specrun]
source [file join $root tests helpers.tcl]
source [file join $root tools specrun.tcl]

file delete -force $run_root
file mkdir $run_root

# The runner's exit status and output.
proc specrun_cli {arguments} {
    global root
    set status 0
    if {[catch {exec tclsh [file join $root tools specrun.tcl] {*}$arguments 2>@1} output details]} {
        set code [dict get $details -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    list $status $output
}

# The real datasheet with one line replaced.
proc datasheet_with {name old new} {
    global root run_root
    set text [read_text [file join $root cace vref.yaml]]
    if {[string first $old $text] < 0} {
        error "the datasheet has no '$old'"
    }
    set path [file join $run_root $name.yaml]
    write_text $path [string map [list $old $new] $text]
    return $path
}

# The sign-off configuration with the idd bench on another deck and post.
proc config_with {name deck post} {
    global root run_root
    set text [read_text [file join $root signoff vref.toml]]
    set old "deck = \"benches/idd.spice\"\npost = \"tclsh benches/vref_figures.tcl idd\""
    if {[string first $old $text] < 0} {
        error "signoff/vref.toml has no idd bench to replace"
    }
    set new "deck = \"$deck\""
    if {$post ne ""} {
        append new "\npost = \"$post\""
    }
    set path [file join $run_root $name.toml]
    write_text $path [string map [list $old $new] $text]
    return $path
}

set max_row [dict create name tc kind max limit 150]
set min_row [dict create name psrr kind min limit 40]

# LIMITS
check "a maximum just past fails, at and just inside pass" {
    set got [list [specrun::judge $max_row 150.001] [specrun::judge $max_row 150] [specrun::judge $max_row 149.999]]
    if {$got ne {fail pass pass}} { error $got }
    set got
}

check "a minimum just past fails, at and just inside pass" {
    set got [list [specrun::judge $min_row 39.999] [specrun::judge $min_row 40] [specrun::judge $min_row 40.001]]
    if {$got ne {fail pass pass}} { error $got }
    set got
}

check "a figure that is no number is refused" {
    refused {specrun::judge $max_row nan} {not a number}
    refused {specrun::judge $max_row ""} {not a number}
    refused {specrun::judge $max_row 1e3x} {not a number}
}

# WORST
check "the worst of a maximum is the greatest, in both orders" {
    set first [specrun::worst $max_row {266.2 2880.2 1016.7}]
    set second [specrun::worst $max_row {2880.2 1016.7 266.2}]
    if {$first != 2880.2 || $second != 2880.2} { error "$first and $second" }
    list $first $second
}

check "the worst of a minimum is the least, in both orders" {
    set first [specrun::worst $min_row {41.5 38.2 45.0}]
    set second [specrun::worst $min_row {45.0 41.5 38.2}]
    if {$first != 38.2 || $second != 38.2} { error "$first and $second" }
    list $first $second
}

check "a worst of no values or of a garbled value is refused" {
    refused {specrun::worst $max_row {}} {no values}
    refused {specrun::worst $max_row {1.0 x}} {not a number}
}

# D1 BALANCE
check "the D1 balance holds at 0.99% and fails at 1.01%, on both sides" {
    set inside [specrun::balance "balance 100e-12 97.01e-12 2e-12"]
    set above [specrun::balance "balance 100e-12 98.99e-12 2e-12"]
    refused {specrun::balance "balance 100e-12 96.99e-12 2e-12"} {D1 carries}
    refused {specrun::balance "balance 100e-12 99.01e-12 2e-12"} {D1 carries}
    format "%.4f %.4f" $inside $above
}

check "a missing, doubled or garbled D1 balance line is refused" {
    refused {specrun::balance "point 27 3.3"} {0 D1 balance lines}
    refused {specrun::balance "balance 1e-10 1e-10 0\nbalance 1e-10 1e-10 0"} {2 D1 balance lines}
    refused {specrun::balance "balance 1e-10 1e-10"} {garbled}
    refused {specrun::balance "balance 1e-10 x 0"} {garbled}
    refused {specrun::balance "balance 0 0 0"} {D1 carries 0 A}
}

# DATASHEET
check "the datasheet gives nine rows at five corners" {
    set sheet [specrun::read_datasheet [file join $root cace vref.yaml]]
    set names [lmap row [dict get $sheet rows] {dict get $row name}]
    if {[llength $names] != 9 || [dict get $sheet corners] ne {tt ss ff sf fs}} {
        error "$names at [dict get $sheet corners]"
    }
    set names
}

check "a missing datasheet and garbled rows are refused" {
    refused {specrun::read_datasheet [file join $run_root absent.yaml]} {no datasheet}
    refused {specrun::read_datasheet [datasheet_with no_value "value: 150\n    tool:\n      ngspice:\n        template: tc.sch" "valu: 150\n    tool:\n      ngspice:\n        template: tc.sch"]} {{row tc} {no numeric limit}}
    refused {specrun::read_datasheet [datasheet_with text_value "value: 1.0\n    tool:\n      ngspice:\n        template: idd.sch" "value: one\n    tool:\n      ngspice:\n        template: idd.sch"]} {{row idd} {no numeric limit}}
    refused {specrun::read_datasheet [datasheet_with both "        minimum:\n          value: 40" "        minimum:\n          value: 40\n        maximum:\n          value: 90"]} {{row psrr} {exactly one of minimum and maximum}}
    refused {specrun::read_datasheet [datasheet_with template "template: line.sch" "template: line.spice"]} {{row line} {not BENCH.sch}}
    refused {specrun::read_datasheet [datasheet_with corner "enumerate: \[ss\]" "enumerate: \[sss\]"]} {{row startup} {not one of}}
    refused {specrun::read_datasheet [datasheet_with stretch "stretch: true\n    conditions:" "stretch: maybe\n    conditions:"]} {{row idd125} {stretch is}}
    refused {specrun::read_datasheet [datasheet_with statistic "    statistic: sigma/mean\n" ""]} {{row spread} {without a statistic}}
    set path [file join $run_root not_yaml.yaml]
    write_text $path "name: \[vref\n  - : :\n"
    refused {specrun::read_datasheet $path} {not YAML}
}

# RUNS
# An extracted netlist gets no D1 probe, so these runs give the schematic as
# one to see each deck's own failure.
set netlist [file join $root build vref.spice]

check "a deck that prints nothing gives no figure and fails its row" {
    set config [config_with silent tests/cases/specrun_silent.spice ""]
    lassign [specrun_cli [list --config $config --rows idd --corners tt --netlist $netlist --out [file join $run_root silent]]] status output
    if {$status != 1 || ![string match "*no figure: the deck printed no figure*" $output] || ![string match "*not measured*" $output]} {
        error "exit $status: $output"
    }
    regexp -line -inline {^\s*tt 27 C.*$} $output
}

check "a deck that prints nothing through the figures script gives no figure" {
    set config [config_with silent_post tests/cases/specrun_silent.spice "tclsh benches/vref_figures.tcl idd"]
    lassign [specrun_cli [list --config $config --rows idd --corners tt --netlist $netlist --out [file join $run_root silent_post]]] status output
    if {$status != 1 || ![string match "*no figure: idd: no figure: no operating point was printed*" $output]} {
        error "exit $status: $output"
    }
    regexp -line -inline {^\s*tt 27 C.*$} $output
}

check "a deck that crashes gives no figure and fails its row" {
    set config [config_with crash tests/cases/specrun_crash.spice ""]
    lassign [specrun_cli [list --config $config --rows idd --corners tt --netlist $netlist --out [file join $run_root crash]]] status output
    if {$status != 1 || ![string match "*no figure: ngspice exit 1*" $output] || [string match "*0.5*pass*" $output]} {
        error "exit $status: $output"
    }
    regexp -line -inline {^\s*tt 27 C.*$} $output
}

check "a missing datasheet, a garbled row and a missing netlist stop the runner" {
    set problems {}
    foreach {arguments fragment} [list \
        [list --datasheet [file join $run_root absent.yaml]] "no datasheet" \
        [list --datasheet [datasheet_with cli_garbled "value: 1.0\n    tool:\n      ngspice:\n        template: idd.sch" "value: x\n    tool:\n      ngspice:\n        template: idd.sch"] --rows idd] "row idd" \
        [list --netlist [file join $run_root absent.spice]] "no netlist" \
        [list --rows nosuch] "no row nosuch" \
        [list --corners tt,xx] "corner 'xx'"] {
        lassign [specrun_cli $arguments] status output
        if {$status != 2 || [string first $fragment $output] < 0} {
            lappend problems "[join $arguments]: exit $status, $output"
        }
    }
    if {[llength $problems]} { error [join $problems "; "] }
    string cat "each exits with 2"
}

check "a row whose corners were not chosen is not measured and the runner goes on" {
    set path [datasheet_with ss_only "    description: supply current at 27 C\n" "    description: supply current at 27 C\n    conditions:\n      corner:\n        enumerate: \[ss\]\n"]
    lassign [specrun_cli [list --datasheet $path --rows idd --corners tt --out [file join $run_root ss_only]]] status output
    if {$status != 1 || ![string match "*not measured: none of its corners was chosen*" $output]} {
        error "exit $status: $output"
    }
    regexp -line -inline {^\s*not measured.*$} $output
}

# SCHEMATIC
check "idd at every corner on the schematic passes with the D1 balance" {
    lassign [specrun_cli [list --rows idd --out [file join $run_root idd]]] status output
    if {$status != 0 || ![regexp {D1 balance: 5 runs within 1%} $output] || ![regexp -line {^  worst\s+0\.726\d*\s+pass, at sf} $output]} {
        error "exit $status: $output"
    }
    regexp -line -inline {^D1 balance.*$} $output
}

# The runner's tc at tt against the figure that signoff reports for the same
# bench on the same schematic.
check "tc at tt agrees with signoff within 1%" {
    lassign [specrun_cli [list --rows tc --corners tt --out [file join $run_root tc]]] status output
    if {![regexp -line {^  tt 27 C 3.3 V\s+(\S+)\s+(pass|fail)$} $output -> ours]} {
        error "exit $status: $output"
    }
    # signoff sim exits with 1 because the row is missed, so its output is read
    # whatever its status.
    catch {exec signoff sim [file join $root signoff vref.toml] tc --schematic --corner tt 2>@1} signed
    if {![regexp -line {^row tc, [^:]*: (\S+) ppm/C} $signed -> theirs]} {
        error "signoff sim printed no tc row: $signed"
    }
    if {abs($ours - $theirs) > 0.01 * abs($theirs)} {
        error "specrun $ours against signoff $theirs ppm/C"
    }
    format "specrun %s, signoff %s ppm/C" $ours $theirs
}

finish test_specrun
