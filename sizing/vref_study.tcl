#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] vref_size.tcl]

# STRUCTURES
# name, M3's tub, the stack's tub, and what the step changes. The buffer is
# an ideal source, a bound only, and is never chosen.
set structures {
    tub_vdd     vdd       vdd    "M3 and the stack in tubs on VDD, the starting point"
    tub_vref    vref      vdd    "M3's tub on VREF"
    substrate   substrate vdd    "M3 on the substrate with its body on VSS"
    buffer      buffer    vdd    "M3's tub on an ideal copy of VREF 3 mV above it, a bound only"
    tub_nc2     nc2       vdd    "M3's tub on nc2, natives sized for its tub current"
    stack_nc1   nc2       nc1    "M3's tub on nc2, stack tub on nc1"
    matched     nc2       drain  "M3's tub on nc2, each stack device in its own tub on its drain"
}
set bounds_only {buffer}

proc summary {name figures} {
    set lines {}
    foreach model {bare junctions pw2nd pw2dn} {
        set worst [vrefsize::worst_tc $figures [list $model]]
        if {$worst eq ""} {
            lappend lines "$name $model: a walk failed its guards"
            continue
        }
        lassign $worst where tc
        set line [format "%s %s: worst TC %.0f ppm/C at %s" $name $model $tc [lindex $where 1]]
        set vds [tcl::mathfunc::min {*}[lmap corner $vrefsize::corners {dict get $figures $model $corner vds}]]
        append line [format ", least M3 Vds %.1f mV" [expr {1000 * $vds}]]
        if {$model ne "bare"} {
            set effects [dict create]
            foreach corner $vrefsize::corners {
                dict set effects $corner [expr {abs([dict get $figures $model $corner effect])}]
            }
            lassign [vrefsize::worst_corner $effects ceiling] corner effect
            append line [format ", effect at fs and 125 C %+.2f mV, largest %.2f mV at %s" \
                [expr {1000 * [dict get $figures $model fs effect]}] [expr {1000 * $effect}] $corner]
        }
        lappend lines $line
    }
    join $lines \n
}

# A structure's section, parameters and score are kept in its run folder,
# and with --resume a later run takes them from there instead of running the
# structure again. The score is the number of walks that failed their guards,
# then the worst TC over both overlay models.
proc study {name label params {leakage 0} {fraction 1.0}} {
    global output base resume
    set kept [file join $base $name kept.tcl]
    if {$resume && [file exists $kept]} {
        set handle [open $kept]
        set result [read $handle]
        close $handle
        puts "=== $name: kept from an earlier run"
    } else {
        puts "=== $name: $label"
        if {[catch {vrefsize::size [file join $base $name] $params $leakage $fraction} sized]} {
            set text "== $name: $label\nsizing failed: $sized\n\n"
            puts -nonewline $text
            puts -nonewline $output $text
            return [dict create text $text params $params score {99 0}]
        }
        lassign $sized params solved
        set figures [vrefsize::figures [file join $base $name figures] $params]
        set text "== $name: $label\nsizing: [join [lmap {key value} $params {list $key $value}] {, }]\n"
        append text [format "equation 2: slope %.3f mV/K, m %.3f, ratio %.2f\n" \
            [expr {1000 * [dict get $solved slope]}] [dict get $solved m] [dict get $solved ratio]]
        if {[dict get $solved bias] ne ""} {
            append text "bias under the ceiling: [dict get $solved bias]\n"
        }
        if {[dict get $solved natives] ne ""} {
            append text "headroom unmet: [dict get $solved natives]\n"
        }
        append text "[vrefsize::report $name $figures]\n[summary $name $figures]\n\n"
        set failed 0
        set worst 0
        foreach model {pw2nd pw2dn} {
            foreach corner $vrefsize::corners {
                set entry [dict get $figures $model $corner]
                if {[dict exists $entry error]} {
                    incr failed
                } else {
                    set worst [expr {max($worst, [dict get $entry tc])}]
                }
            }
        }
        set result [dict create text $text params $params score [list $failed $worst]]
        file mkdir [file dirname $kept]
        set handle [open $kept w]
        puts -nonewline $handle $result
        close $handle
    }
    puts -nonewline [dict get $result text]
    puts -nonewline $output [dict get $result text]
    flush $output
    return $result
}

proc better {score best} {
    lassign $score failed worst
    lassign $best best_failed best_worst
    expr {$failed < $best_failed || ($failed == $best_failed && $worst < $best_worst)}
}

# RUNS
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set resume [expr {"--resume" in $argv}]
    set base [file join $vrefsize::root build sizing study]
    set path [file join $vrefsize::root sizing vref_study.txt]
    set output [open $path w]
    puts $output "Generated by sizing/vref_study.tcl, the leakage study of the reference; rerun the script instead of editing.\n"

    set best ""
    foreach {name m3_tub stack_tub label} $structures {
        set score [dict get [study $name $label [vrefsize::baseline $m3_tub $stack_tub]] score]
        if {$name in $bounds_only} continue
        if {$best eq "" || [better $score [lindex $best 1]]} {
            set best [list $name $score $m3_tub $stack_tub]
        }
    }

    lassign $best name score m3_tub stack_tub
    puts $output [format "best structure: %s, %d walks failed, worst TC %.0f ppm/C over both overlay models\n" $name {*}$score]
    study half_bias "$name with M3 sized for half the ceiling" [vrefsize::baseline $m3_tub $stack_tub] 0 0.5
    study leakage "$name with the stack sized with leakage" [vrefsize::baseline $m3_tub $stack_tub] 1
    set long [vrefsize::baseline $m3_tub $stack_tub]
    dict set long unit_l 1
    study long_unit "$name with L 1 um units, the stack sized with leakage" $long 1
    close $output
}
