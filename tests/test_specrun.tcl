#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set run_root [file join $root build tests specrun]
source [file join $root tests helpers.tcl]
source [file join $root tools specrun.tcl]

file delete -force $run_root
file mkdir $run_root

source [file join $root tests cases specrun_cli.tcl]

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

# The sign-off configuration with a bench, idd unless named, on another deck
# and post.
proc config_with {name deck post {bench idd}} {
    global root run_root
    set text [read_text [file join $root signoff vref.toml]]
    set old "deck = \"benches/$bench.spice\"\npost = \"tclsh benches/vref_figures.tcl $bench\""
    if {[string first $old $text] < 0} {
        error "signoff/vref.toml has no $bench bench to replace"
    }
    set new "deck = \"$deck\""
    if {$post ne ""} {
        append new "\npost = \"$post\""
    }
    set path [file join $run_root $name.toml]
    write_text $path [string map [list $old $new] $text]
    return $path
}

# The spread row with 3 samples, and a configuration whose mc bench prints
# the given values of vref, one for each sample.
proc spread_with {name values} {
    global run_root
    set sheet [datasheet_with $name "    samples: 40\n" "    samples: 3\n"]
    set config [config_with $name tests/cases/specrun_silent.spice "tclsh tests/cases/specrun_samples.tcl $values" mc]
    list --datasheet $sheet --config $config --rows spread --out [file join $run_root $name]
}

# A copy of a case deck with a resistor that draws current out of the stack
# at n2.
proc leaking {name case} {
    global root run_root
    set text [read_text [file join $root tests cases $case]]
    set path [file join $run_root $name.spice]
    write_text $path [string map [list ".include \$ROOT/benches/vref_dut.spice\n" ".include \$ROOT/benches/vref_dut.spice\nrleak xdut.n2 vss 100g\n"] $text]
    return $path
}

set max_row [dict create name tc kind max limit 150]
set min_row [dict create name psrr kind min limit 40]
set spread_row [dict create name spread kind max limit 0.0166666 samples 3 statistic sigma/mean]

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

# MISMATCH SAMPLES
check "the seeds of 3 and of 40 samples run from 1" {
    set three [specrun::seeds 3]
    set forty [specrun::seeds 40]
    if {$three ne {1 2 3} || [llength $forty] != 40 || [lindex $forty 0] != 1 || [lindex $forty end] != 40} {
        error "$three and $forty"
    }
    list $three [lindex $forty end]
}

# Three samples at 1 - d, 1 and 1 + d have a sample standard deviation of d.
check "sigma/mean just past the limit fails and just inside passes" {
    set above [dict get [specrun::statistic $spread_row {0.9833333 1 1.0166667}] figure]
    set below [dict get [specrun::statistic $spread_row {0.9833335 1 1.0166665}] figure]
    set got [list [specrun::judge $spread_row $above] [specrun::judge $spread_row $below]]
    if {$got ne {fail pass}} { error "$got at $above and $below" }
    format "%.8f fails, %.8f passes" $above $below
}

# signoff printed 0.002179970480834562 for these samples at tt.
check "sigma/mean of unequal samples is the same in both orders and equals signoff's" {
    set row [dict replace $spread_row samples 4]
    set first [specrun::statistic $row {0.731203 0.727378 0.729496 0.728796}]
    set second [specrun::statistic $row {0.728796 0.729496 0.727378 0.731203}]
    foreach result [list $first $second] {
        if {abs([dict get $result figure] - 0.002179970480834562) > 1e-12} {
            error "[dict get $first figure] and [dict get $second figure]"
        }
    }
    format "%.8f and %.8f" [dict get $first figure] [dict get $second figure]
}

check "a missing or garbled sample gives no statistic" {
    refused {specrun::statistic $spread_row {0.70 0.72}} {2 of 3 samples}
    refused {specrun::statistic $spread_row {0.70 x 0.72}} {sample 'x' is not a number}
    refused {specrun::statistic $spread_row {0.70 {} 0.72}} {sample '' is not a number}
}

check "samples that are all equal give no statistic" {
    refused {specrun::statistic $spread_row {0.7 0.7 0.70}} {no mismatch was applied}
}

check "a statistic that the runner does not compute is refused" {
    refused {specrun::read_datasheet [datasheet_with sigma "    statistic: sigma/mean\n" "    statistic: 3sigma\n"]} {{row spread} {statistic '3sigma'}}
}

check "the spread row plans 40 samples at its corner, or at those of --sample-corners" {
    set sheet [specrun::read_datasheet [file join $root cace vref.yaml]]
    set rows [lmap row [dict get $sheet rows] {expr {[dict get $row name] eq "spread" ? $row : [continue]}}]
    set benches [dict get [specrun::read_config [file join $root signoff vref.toml]] benches]
    set own [dict keys [specrun::plan $rows $benches [dict create corners {} sample-corners {}]]]
    set moved [dict keys [specrun::plan $rows $benches [dict create corners {} sample-corners {ss fs}]]]
    set chosen [dict keys [specrun::plan $rows $benches [dict create corners {tt} sample-corners {ss fs}]]]
    if {[lmap key $own {lindex $key 4}] ne [specrun::seeds 40] || [lsort -unique [lmap key $own {lindex $key 1}]] ne {tt}} {
        error "own: $own"
    }
    if {[llength $moved] != 80 || [lsort -unique [lmap key $moved {lindex $key 1}]] ne {fs ss} || [llength $chosen] != 0} {
        error "moved: $moved; chosen: $chosen"
    }
    list [lindex $own 0] [lindex $own end] [llength $moved]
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

# An extracted netlist gets no D1 probe, so the sample cases give the
# schematic as one.
check "three samples run with the mismatch section and seeds 1 to 3, and pass" {
    lassign [specrun_cli [concat [spread_with samples_pass 0.70,0.71,0.72] --netlist $netlist]] status output
    if {$status != 0 || ![regexp -line {^  tt 27 C 3.3 V\s+0\.0140845\s+pass \(sigma/mean of 3 samples} $output]} {
        error "exit $status: $output"
    }
    set headers {}
    foreach seed {1 2 3} {
        set deck [read_text [file join $run_root samples_pass mc tt_27C_3.3V_sample_$seed run.sp]]
        if {![regexp -line {^\.lib \S+/combined/sky130\.lib\.spice tt_mm$} $deck] || ![regexp -line "^\\.option seed=$seed gmin=" $deck]} {
            error "sample $seed: [lrange [split $deck \n] 0 3]"
        }
        lappend headers [regexp -line -inline {^\.option.*$} $deck]
    }
    set headers
}

check "samples that go beyond the limit fail the row" {
    lassign [specrun_cli [concat [spread_with samples_fail 0.6,0.7,0.8] --netlist $netlist]] status output
    if {$status != 1 || ![regexp -line {^  worst\s+0\.142857\s+fail, at tt} $output]} {
        error "exit $status: $output"
    }
    regexp -line -inline {^  worst.*$} $output
}

check "a sample that prints no figure or a garbled one voids the row" {
    set problems {}
    foreach {name values fragment} {
        samples_missing 0.70,-,0.72 "tt 27 C 3.3 V, sample 2 no figure: the deck printed no figure"
        samples_garbled 0.70,x,0.72 "tt 27 C 3.3 V, sample 2 no figure: unread figure line 'vref = x'"
    } {
        lassign [specrun_cli [concat [spread_with $name $values] --netlist $netlist]] status output
        if {$status != 1 || [string first $fragment $output] < 0 || ![string match "*not measured: a sample printed no vref*" $output]} {
            lappend problems "$name: exit $status, $output"
        }
    }
    if {[llength $problems]} { error [join $problems "; "] }
    string cat "each exits with 1"
}

check "samples that are all equal void the row" {
    lassign [specrun_cli [concat [spread_with samples_equal 0.7,0.7,0.7] --netlist $netlist]] status output
    if {$status != 1 || ![string match "*no mismatch was applied*" $output] || ![string match "*not measured: no sigma/mean at tt 27 C 3.3 V*" $output]} {
        error "exit $status: $output"
    }
    regexp -line -inline {^.*no mismatch.*$} $output
}

check "--sample-corners runs the samples at other corners with their mismatch sections" {
    lassign [specrun_cli [concat [spread_with samples_moved 0.70,0.71,0.72] --netlist $netlist --sample-corners ss,fs]] status output
    if {$status != 0 || ![regexp -line {^  ss 27 C 3.3 V\s+0\.0140845\s+pass} $output] || ![regexp -line {^  fs 27 C 3.3 V\s+0\.0140845\s+pass} $output]
        || [string match "*tt 27 C*" $output]} {
        error "exit $status: $output"
    }
    set deck [read_text [file join $run_root samples_moved mc fs_27C_3.3V_sample_3 run.sp]]
    if {![regexp -line {^\.lib \S+ fs_mm$} $deck] || ![regexp -line {^\.option seed=3 } $deck]} {
        error "fs sample 3: [lrange [split $deck \n] 0 3]"
    }
    regexp -all -inline -line {^  (?:ss|fs) 27 C.*$} $output
}

# SCHEMATIC
# The probe's own operating point serves decks that end with a transient
# (here with the supply off) or an ac analysis, and a resistor that draws
# current out of the stack at n2 still fails the balance there.
check "the D1 balance reads an operating point after a transient and after an ac analysis" {
    set problems {}
    set lines {}
    foreach {name deck} [list tran tests/cases/specrun_tran.spice ac tests/cases/specrun_ac.spice \
        tran_leak [leaking tran_leak specrun_tran.spice] ac_leak [leaking ac_leak specrun_ac.spice]] {
        set config [config_with probe_$name $deck ""]
        lassign [specrun_cli [list --config $config --rows idd --corners tt --out [file join $run_root probe_$name]]] status output
        if {[string match "*leak" $name]} {
            set good [expr {$status == 1 && [regexp -line {^  tt 27 C 3.3 V\s+no figure: D1 carries \S+ A against \S+ A from M3 and the wells \((\d+\.\d+)%\)$} $output -> share] && $share > 1}]
        } else {
            set good [expr {$status == 0 && [regexp {D1 balance: 1 runs within 1%} $output]}]
        }
        if {!$good} {
            lappend problems "$name: exit $status, $output"
        }
        lappend lines [lindex [regexp -line -inline {^  tt 27 C.*$} $output] 0]
    }
    if {[llength $problems]} { error [join $problems "; "] }
    set lines
}

check "idd at every corner on the schematic passes with the D1 balance" {
    lassign [specrun_cli [list --rows idd --out [file join $run_root idd]]] status output
    if {$status != 0 || ![regexp {D1 balance: 5 runs within 1%} $output] || ![regexp -line {^  worst\s+0\.\d+\s+pass, at sf} $output]} {
        error "exit $status: $output"
    }
    regexp -line -inline {^D1 balance.*$} $output
}

# The runner's idd at tt against the figure that signoff reports for the same
# bench on the same schematic. The tc comparison is in test_specrun_tc.tcl.
check "idd at tt agrees with signoff within 1%" {
    lassign [specrun_cli [list --rows idd --corners tt --out [file join $run_root idd_tt]]] status output
    if {![regexp -line {^  tt 27 C 3.3 V\s+(\S+)\s+(pass|fail)$} $output -> ours]} {
        error "exit $status: $output"
    }
    catch {exec signoff sim [file join $root signoff vref.toml] idd --schematic --corner tt --out [file join $run_root signoff_idd] 2>@1} signed
    if {![regexp -line {^row idd, [^:]*: (\S+) nA} $signed -> theirs]} {
        error "signoff sim printed no idd row: $signed"
    }
    if {abs($ours - $theirs) > 0.01 * abs($theirs)} {
        error "specrun $ours against signoff $theirs nA"
    }
    format "specrun %s, signoff %s nA" $ours $theirs
}

# The samples at tt are signoff's samples, value for value, and the two
# statistics agree within the runner's rounding.
check "three samples of spread at tt equal signoff's" {
    set sheet [datasheet_with signoff_spread "    samples: 40\n" "    samples: 3\n"]
    lassign [specrun_cli [list --datasheet $sheet --rows spread --out [file join $run_root spread]]] status output
    if {![regexp -line {^  tt 27 C 3.3 V\s+(\S+)\s+(?:pass|fail) } $output -> ours]} {
        error "exit $status: $output"
    }
    set signoff_out [file join $run_root signoff_spread]
    catch {exec signoff sim [file join $root signoff vref.toml] mc --schematic --samples 3 --corner tt --out $signoff_out 2>@1} signed
    if {![regexp -line {^row spread, [^:]*: (\S+) ratio} $signed -> theirs]} {
        error "signoff sim printed no spread row: $signed"
    }
    set pairs {}
    foreach seed {1 2 3} {
        if {![regexp -line "sample $seed: vref = (\\S+)," $output -> mine]} {
            error "no sample $seed in $output"
        }
        set signed_sample [figure [read_text [file join $signoff_out spec mc tt_sample_$seed post.log]] vref]
        if {$mine != $signed_sample} {
            error "sample $seed: specrun $mine, signoff $signed_sample"
        }
        lappend pairs $mine
    }
    if {abs($ours - $theirs) > 1e-5 * $theirs} {
        error "specrun $ours against signoff $theirs"
    }
    format "samples %s, sigma/mean specrun %s, signoff %s" [join $pairs {, }] $ours $theirs
}

finish test_specrun
