#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tools benchrun.tcl]
source [file join $root benches vref_figures.tcl]
set here [file join $root sizing startup]
set base [file join $root build startup_study study]
set mend_conditions {
    tt 27 1.5   ss 27 1.5
    ss -20 1.5  ss -20 3.3  ss -20 5.0
    fs -20 1.5  fs -20 3.3  fs -20 5.0
    tt 125 3.3  fs 125 3.3
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# STUDY DECKS
# Runs one deck as sign-off feeds a bench, in its own folder, and judges its
# point with the benches' guards. A deck named with a folder is read from the
# project's root, any other from this folder. Returns the log and the verdict.
proc run_study {deck process temp vdd {params {}} {probe 0}} {
    global root here base
    set name [file rootname [file tail $deck]]_${process}_${temp}_$vdd
    foreach {key value} $params {
        append name _$key$value
    }
    set text [read_text [file join [expr {[file dirname $deck] eq "." ? $here : $root}] $deck]]

    # A probed deck runs on the netlist with ammeters and prints the paths
    # into VREF.
    if {$probe} {
        set plain {.include $ROOT/sizing/startup/dut_plain.spice}
        set probed {.include $ROOT/sizing/startup/dut_probe.spice}
        set control {.include $ROOT/sizing/startup/probe_control.spice}
        if {[string first $plain $text] < 0} {
            error "$deck does not include dut_plain.spice"
        }
        set text [string map [list $plain $probed] $text]
        set text [regsub -line {^\.end\s*$} $text "$control\n.end"]
        append name _probe
    }
    set dir [file join $base $name]

    # Parameters go ahead of the deck's own lines, where sign-off puts them,
    # because ngspice keeps the first .param of a name.
    if {[llength $params]} {
        set extra [join [lmap {key value} $params {format ".param %s=%s" $key $value}] \n]
        set text [regsub {\n} $text "\n$extra\n"]
    }
    set config [toml::read_file [file join $root signoff vref.toml]]
    file delete -force $dir
    file mkdir $dir
    write_text [file join $dir run.sp] [compose_deck $text $process $temp $vdd [file join $root build vref.spice] [dict get $config spice options]]\n
    set ::env(ROOT) $root
    lassign [run_ngspice $dir run.sp] status log

    set verdict "no point printed"
    if {[regexp -line {^point } $log]} {
        set bench [expr {[regexp -line {^transient } $log] ? "startup" : "idd"}]
        set command [list env SIGNOFF_PROCESS=$process SIGNOFF_TEMP=$temp SIGNOFF_VDD=$vdd \
            tclsh [file join $root benches vref_figures.tcl] $bench --log [file join $dir run.log]]
        catch {exec {*}$command 2>@1} verdict
        set verdict [string trim [regsub {child process exited abnormally} $verdict {}]]
    }
    list $log $verdict
}

proc print_study {deck process temp vdd {params {}} {probe 0}} {
    lassign [run_study $deck $process $temp $vdd $params $probe] log verdict
    puts [string trimright "== $deck at $process, $temp C, $vdd V [join [lmap {key value} $params {string cat $key = $value}] { }]"]
    set errors [regexp -all -inline -line -nocase {^\s*error.*$} $log]
    if {[llength $errors]} {
        puts "  ngspice: [string trim [lindex $errors 0]] ([llength $errors] error lines)"
    }
    foreach line [split $log \n] {
        if {[regexp {^(point|currents|well_m3|charge|trace|ramp end|node|floor) } $line]} {
            puts "  $line"
        }
    }
    if {[regexp -line {^point } $log]} {
        puts "  guards: $verdict"
    }
}

# MENDS
# One line for each condition: settle_ms or the guard that refused it, VREF
# and the supply current of the operating point, VREF's peak and last sample.
proc print_mend {deck} {
    global mend_conditions
    puts "== $deck"
    puts [format "  %-4s %5s %4s %10s %8s %9s %8s %8s  %s" corner temp vdd settle_ms op_vref idd_na peak_vref end_vref guards]
    foreach {process temp vdd} $mend_conditions {
        lassign [run_study $deck $process $temp $vdd] log verdict
        set settle none
        regexp {settle_ms = (\S+)} $verdict -> settle
        set vref -
        set idd -
        if {![catch {vrefbench::points $log} points] && [llength $points] == 1} {
            set vref [format %.4f [dict get [lindex $points 0] vref]]
            set idd [format %.4g [expr {1e9 * [dict get [lindex $points 0] idd]}]]
        }
        set peak -
        set last -
        if {[catch {vrefbench::transient $log} record]} {
            append verdict " (transient: $record)"
        } else {
            set values [dict get $record values]
            set peak [format %.4f [tcl::mathfunc::max {*}$values]]
            set last [format %.4f [lindex $values end]]
        }
        set note [expr {$settle eq "none" ? $verdict : "passed"}]
        puts [format "  %-4s %5s %4s %10s %8s %9s %8s %8s  %s" $process $temp $vdd $settle $vref $idd $peak $last $note]
    }
}

# KIT COPIES
# The kit's pw2nd_05v5 subcircuit with its series resistance set to 0, named
# pw2nd_nors, and the direct overlay on that copy.
proc write_nors {} {
    global root here base
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set kit [read_text [file join $pdk_root sky130A libs.tech combined continuous models_diodes.spice]]
    if {![regexp {\n(\.subckt\s+sky130_fd_pr__diode_pw2nd_05v5 .*?\.ends sky130_fd_pr__diode_pw2nd_05v5)} $kit -> card]} {
        error "no pw2nd_05v5 subcircuit in the kit"
    }
    if {[regsub -all {\+ rs = \{rs_int\}} $card {+ rs = 0} card] != 1} {
        error "the pw2nd_05v5 card has no single rs line"
    }
    set card [string map {sky130_fd_pr__diode_pw2nd_05v5 pw2nd_nors} $card]
    set wells [string map {sky130_fd_pr__diode_pw2nd_05v5 pw2nd_nors} [read_text [file join $here wells_direct.spice]]]
    write_text [file join $base wells_nors.spice] "* pw2nd_05v5 of the kit with rs = 0\n$card\n$wells"
}

# The block's netlist as the subcircuit vref_probe, with ammeters on M3's
# drain, on M2's gate, on M4's drain and gate and on D1's emitter.
proc write_probe {} {
    global root base
    set text [read_text [file join $root build vref.spice]]
    set swaps {
        {^\.subckt vref } {.subckt vref_probe }
        {^XM2 nc1 VREF nc2 VSS } {XM2 nc1 m2_gate nc2 VSS }
        {^XM3 nc2 VREF VREF VREF } {XM3 m3_drain VREF VREF VREF }
        {^XM4 VREF VREF n1 n1 } {XM4 m4_drain m4_drain n1 n1 }
        {^XD1 VSS VSS n3 } {XD1 VSS VSS d1_emitter }
    }
    foreach {pattern replacement} $swaps {
        if {[regsub -line $pattern $text $replacement text] != 1} {
            error "build/vref.spice has no line '$pattern'"
        }
    }
    set meters "vm2_gate VREF m2_gate 0\nvm3_drain nc2 m3_drain 0\nvm4_drain VREF m4_drain 0\nvd1_emitter n3 d1_emitter 0\n.ends"
    if {[regsub -line {^\.ends\s*$} $text $meters text] != 1} {
        error "build/vref.spice has no .ends"
    }
    write_text [file join $base vref_probe.spice] $text
}

# The start-up bench without its title, its DUT and its .end, for study decks
# that bring their own DUT.
proc write_bench {} {
    global root base
    set lines [lrange [split [read_text [file join $root benches startup.spice]] \n] 1 end]
    set dut [lsearch -exact $lines {.include $ROOT/benches/vref_dut.spice}]
    set end [lsearch -regexp $lines {^\.end\s*$}]
    if {$dut < 0 || $end < 0} {
        error "benches/startup.spice has no DUT include or no .end"
    }
    write_text [file join $base startup_bench.spice] [join [lreplace [lrange $lines 0 $end-1] $dut $dut] \n]\n
}

# RECORD
proc zero_state {} {
    foreach {process temp vdd} {ss 27 1.5  tt 27 3.3  fs -20 1.5} {
        foreach deck {zero_direct.spice zero_nors.spice zero_held.spice zero_seeded.spice} {
            print_study $deck $process $temp $vdd
        }
    }
}

proc record {} {
    zero_state
    foreach {process temp vdd} {ss -20 1.5  ss -20 3.3  ss -20 5.0  fs -20 1.5  fs -20 3.3  fs -20 5.0} {
        print_study cold_probe.spice $process $temp $vdd
    }
    foreach {process temp vdd} {tt 27 1.5  ss 27 1.5  ss -20 1.5  fs -20 1.5} {
        print_study node_ac.spice $process $temp $vdd
    }
    foreach process {tt ss ff sf fs} {
        foreach vdd {1.5 5.0} {
            print_study supply_floor.spice $process 125 $vdd
        }
    }
    foreach deck {benches/startup.spice mend_stack_tub.spice mend_m3_tub.spice mend_m3_tub_vdd.spice} {
        print_mend $deck
    }
    foreach {deck process temp vdd} {
        mend_stack_tub.spice ss -20 1.5
        mend_m3_tub.spice ss -20 1.5
        mend_m3_tub.spice ss -20 3.3
        mend_m3_tub_vdd.spice ss -20 3.3
    } {
        print_study $deck $process $temp $vdd {} 1
    }
}

# MAIN
write_nors
write_probe
write_bench
set mode [lindex $argv 0]
if {$mode eq "zero" && [llength $argv] == 1} {
    zero_state
} elseif {$mode eq "all" && [llength $argv] == 1} {
    puts "Console output of tclsh sizing/startup/study.tcl all, the start-up study's runs; generated, kept beside the script."
    record
} elseif {$mode eq "mend" && [llength $argv] > 1} {
    foreach deck [lrange $argv 1 end] {
        print_mend $deck
    }
} elseif {$mode eq "probe" && [llength $argv] == 5} {
    lassign $argv -> deck process temp vdd
    print_study $deck $process $temp $vdd {} 1
} elseif {[llength $argv] >= 4 && [llength $argv] % 2 == 0} {
    lassign $argv deck process temp vdd
    print_study $deck $process $temp $vdd [lrange $argv 4 end]
} else {
    puts stderr "usage: tclsh sizing/startup/study.tcl all | zero | mend DECK ... | probe DECK PROCESS TEMP VDD | DECK PROCESS TEMP VDD ?NAME VALUE ...?"
    exit 2
}
