#!/usr/bin/env tclsh
package require yaml

namespace eval overlays {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {tt ss ff sf fs}
    variable replicas {xwell_r3 xwell_r4 xwell_r5 xwell_r6}
    variable jobs 4                 ;# ngspice runs at a time, over the whole study
    variable samples 20
    variable factors {0.9 1.1}
    variable cases {reference pw2dn tracking mismatch}
    variable tree_parts {tools benches cace signoff sizing/vref.params sizing/vref_size.tcl}
    variable netlist build/vref.spice
    variable number_pattern {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

# FIGURES
# Tcl reads nan and inf as doubles, so a number is checked by its form.
proc overlays::is_number {text} {
    variable number_pattern
    regexp $number_pattern $text
}

# Mean and sample standard deviation of at least two numbers, as a
# dictionary with mean, sigma, min, max and count.
proc overlays::statistics {values} {
    if {[llength $values] < 2} {
        error "a spread needs two values, not [llength $values]"
    }
    foreach value $values {
        if {![is_number $value]} {
            error "value '$value' is not a number"
        }
    }
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    dict create mean $mean sigma [expr {sqrt($squares / ($count - 1))}] \
        min [tcl::mathfunc::min {*}$values] max [tcl::mathfunc::max {*}$values] count $count
}

# OVERLAY VARIANTS
# ngspice takes spaces around the equals sign, so a card is read through
# tokens with them removed.
proc overlays::tokens {line} {
    regsub -all {\s*=\s*} [string trim $line] = line
    regexp -all -inline {\S+} $line
}

# A replica row with its area and perimeter times factor. Every other line
# comes back as it was.
proc overlays::scale_line {line factor} {
    variable replicas
    if {![is_number $factor] || !($factor > 0)} {
        error "scale factor '$factor' is not a positive number"
    }
    set tokens [tokens $line]
    if {[string tolower [lindex $tokens 0]] ni $replicas} {
        return $line
    }
    if {[llength $tokens] < 4 || ![string match -nocase held_* [lindex $tokens 3]]} {
        error "replica row '$line' has no held well model"
    }
    set found [dict create]
    set result [lrange $tokens 0 3]
    foreach token [lrange $tokens 4 end] {
        if {![regexp {^([^=]+)=(.*)$} $token -> key value]} {
            error "replica row '$line' has a bare token '$token'"
        }
        set key [string tolower $key]
        if {$key in {area perim}} {
            if {[dict exists $found $key]} {
                error "replica row '$line' gives $key twice"
            }
            if {![is_number $value] || !($value > 0)} {
                error "replica row '$line' has $key '$value'"
            }
            set value [format %.6g [expr {$value * $factor}]]
            dict set found $key $value
        }
        lappend result $key=$value
    }
    foreach key {area perim} {
        if {![dict exists $found $key]} {
            error "replica row '$line' has no $key"
        }
    }
    join $result " "
}

# Every replica row scaled, each found exactly once.
proc overlays::scale_overlay {text factor} {
    variable replicas
    set lines {}
    set seen {}
    foreach line [split $text \n] {
        set name [string tolower [lindex [tokens $line] 0]]
        if {$name in $replicas} {
            lappend seen $name
        }
        lappend lines [scale_line $line $factor]
    }
    foreach name $replicas {
        set count [llength [lsearch -all -exact $seen $name]]
        if {$count != 1} {
            error "the overlay has $count rows $name"
        }
    }
    join $lines \n
}

# The pwell rows on held_pw2dn. The tub rows keep the kit's ps2dn.
proc overlays::swap_line {line} {
    set tokens [tokens $line]
    if {[string match {[*]*} [lindex $tokens 0]] || [string tolower [lindex $tokens 3]] ne "held_pw2nd"} {
        return $line
    }
    join [lreplace $tokens 3 3 held_pw2dn] " "
}

proc overlays::swap_overlay {text} {
    set lines {}
    set swapped 0
    foreach line [split $text \n] {
        set changed [swap_line $line]
        if {$changed ne $line} {
            incr swapped
        }
        lappend lines $changed
    }
    if {!$swapped} {
        error "the overlay has no held_pw2nd row"
    }
    join $lines \n
}

# DATASHEET
# The tc row asks for count samples, as the spread row does. The spec runner
# wants a statistic beside them, although only the samples are read here.
proc overlays::sample_sheet {text count} {
    if {![string is integer -strict $count] || $count < 2} {
        error "sample count '$count' is under two"
    }
    set lines [split $text \n]
    set start [lsearch -regexp $lines {^  tc:\s*$}]
    if {$start < 0} {
        error "the datasheet has no tc row"
    }
    for {set index [expr {$start + 1}]} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp {^ {0,2}\S} $line]} break
        if {[regexp {^    (samples|statistic):} $line]} {
            error "the tc row already has [lindex [split [string trim $line] :] 0]"
        }
    }
    set lines [linsert $lines [expr {$start + 1}] "    samples: $count" "    statistic: sigma/mean"]
    set result [join $lines \n]
    set sheet [yaml::yaml2dict $result]
    if {[dict get $sheet parameters tc samples] != $count} {
        error "the tc row does not read back $count samples"
    }
    return $result
}

# FAILED POINTS
# The walk prints 1000 for every value of an operating point that did not
# converge. Returns the temperatures whose point failed at the bench's gmin
# and those where only the second point, at the smaller gmin, failed.
proc overlays::failed_points {log} {
    set failed {}
    set second {}
    foreach line [regexp -all -inline -line {^point\s.*$} $log] {
        set values [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $values] != 12} {
            error "garbled point line '$line'"
        }
        foreach value $values {
            if {![is_number $value]} {
                error "garbled point line '$line'"
            }
        }
        lassign $values temp - vref
        if {$vref == 1000} {
            lappend failed $temp
        } elseif {[lindex $values 10] == 1000 || [lindex $values 11] == 1000} {
            lappend second $temp
        }
    }
    list $failed $second
}

proc overlays::failure_text {log} {
    if {[catch {failed_points $log} found]} {
        return $found
    }
    lassign $found failed second
    set parts {}
    if {[llength $failed]} {
        lappend parts "no operating point at [join $failed {, }] C"
    }
    if {[llength $second]} {
        lappend parts "no smaller-gmin point at [join $second {, }] C"
    }
    if {![llength $parts]} {
        return "every point converged"
    }
    join $parts "; "
}

# SPEC RUNNER OUTPUT
# A run's line can carry a failure of several lines before its time, so
# those are joined into one.
proc overlays::run_lines {text} {
    set lines {}
    set open ""
    foreach line [split $text \n] {
        if {$open ne ""} {
            append open " " [string trim $line]
            if {[regexp {\(\d+ s\)$} $open]} {
                lappend lines $open
                set open ""
            }
            continue
        }
        if {[regexp {^\[\s*\d+/\d+\] } $line] && ![regexp {\(\d+ s\)$} $line]} {
            set open $line
            continue
        }
        lappend lines $line
    }
    if {$open ne ""} {
        lappend lines $open
    }
    return $lines
}

# The runner prints one line a finished run. Returns a dictionary of
# {corner seed} -> {figure VALUE} or {failure TEXT}, seed 0 without mismatch,
# for one bench and one of its figures.
proc overlays::run_results {text {bench tc} {figure tc_ppm}} {
    set results [dict create]
    foreach line [run_lines $text] {
        if {![regexp "^\\\[\\s*\\d+/\\d+\\\] $bench at (\\w+), (\\S+) C, (\\S+) V(?:, sample (\\d+))?: (.*) \\(\\d+ s\\)\$" $line -> corner temp vdd seed body]} continue
        if {$seed eq ""} {
            set seed 0
        }
        if {[regexp {^no figure: (.*)$} $body -> reason]} {
            set run ${corner}_${temp}C_${vdd}V[expr {$seed ? "_sample_$seed" : ""}]
            dict set results [list $corner $seed] [list failure $reason $run]
        } elseif {[regexp "(?:^|, )$figure = (\\S+?)(?:,|\$)" $body -> value] && [is_number $value]} {
            dict set results [list $corner $seed] [list figure $value]
        } else {
            dict set results [list $corner $seed] [list failure "unread run line '$body'"]
        }
    }
    return $results
}

# VARIANT TREES
# A copy of what the spec runner needs, with the variant's overlay. The
# runner takes its root from its own place and gives it to the decks as ROOT.
proc overlays::make_tree {name overlay} {
    variable root
    variable tree_parts
    set tree [file join $root build overlays $name]
    file delete -force $tree
    foreach part $tree_parts {
        file mkdir [file dirname [file join $tree $part]]
        file copy [file join $root $part] [file join $tree $part]
    }
    file mkdir [file join $tree cells vref]
    write_text [file join $tree cells vref wells.spice] "* Variant $name of the drawn overlay, written by sizing/vref_overlays.tcl\n$overlay\n"
    return $tree
}

proc overlays::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc overlays::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The variant tree's runner on the project's netlist. Returns the exit
# status and the output, which is also kept in the tree.
proc overlays::run_tree {tree corners} {
    variable root
    variable jobs
    variable netlist
    set command [list tclsh [file join $tree tools specrun.tcl] --netlist [file join $root $netlist] \
        --rows tc --corners [join $corners ,] --jobs $jobs --out [file join $tree runs]]
    set log [open [file join $tree specrun.out] w]
    set pipe [open |[concat $command [list 2>@1]] r]
    set text ""
    while {[gets $pipe line] >= 0} {
        puts $log $line
        flush $log
        append text $line \n
    }
    close $log
    set status 0
    if {[catch {close $pipe} message details]} {
        set code [dict get $details -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    list $status $text
}

# A runner that stopped with 2 ran nothing that can be read, so its last
# line stands for every point.
proc overlays::runner_failure {status text} {
    if {$status != 2} {
        return ""
    }
    set lines [split [string trim $text] \n]
    return "the spec runner stopped: [lindex $lines end]"
}

# REPORT
# A run as figure VALUE or failure TEXT, the failure with the points of its
# log that did not converge.
proc overlays::outcome {tree results key} {
    if {![dict exists $results $key]} {
        return [list failure "the runner printed no line for it"]
    }
    lassign [dict get $results $key] kind value run
    if {$kind eq "figure" || $run eq ""} {
        return [list $kind $value]
    }
    set log [file join $tree runs tc $run run.log]
    if {[file exists $log]} {
        append value " ([failure_text [read_text $log]])"
    }
    list failure $value
}

proc overlays::report_points {tree name corners status text} {
    set stopped [runner_failure $status $text]
    set results [run_results $text]
    foreach corner $corners {
        if {$stopped ne ""} {
            puts [format "%-12s %s: no figure: %s" $name $corner $stopped]
            continue
        }
        lassign [outcome $tree $results [list $corner 0]] kind value
        if {$kind eq "figure"} {
            puts [format "%-12s %s: tc_ppm = %s" $name $corner $value]
        } else {
            puts [format "%-12s %s: no figure: %s" $name $corner $value]
        }
    }
}

proc overlays::report_samples {tree name corners count status text} {
    set stopped [runner_failure $status $text]
    set results [run_results $text]
    foreach corner $corners {
        if {$stopped ne ""} {
            puts [format "%-12s %s: no figure: %s" $name $corner $stopped]
            continue
        }
        set values {}
        set failed {}
        for {set seed 1} {$seed <= $count} {incr seed} {
            lassign [outcome $tree $results [list $corner $seed]] kind value
            if {$kind eq "figure"} {
                lappend values $value
            } else {
                lappend failed $seed $value
            }
        }
        set missing [expr {[llength $failed] / 2}]
        if {[catch {statistics $values} measured]} {
            puts [format "%-12s %s: no spread: %s; %d of %d samples printed no figure" $name $corner $measured $missing $count]
        } else {
            puts [format "%-12s %s: tc_ppm mean %.4g, sigma %.3g, min %.4g, max %.4g over %d figures; %d of %d samples printed no figure" \
                $name $corner [dict get $measured mean] [dict get $measured sigma] [dict get $measured min] \
                [dict get $measured max] [dict get $measured count] $missing $count]
        }
        foreach {seed reason} $failed {
            puts [format "%-12s %s: sample %d: no figure: %s" $name $corner $seed $reason]
        }
    }
}

# MAIN
proc overlays::main {arguments} {
    variable root
    variable corners
    variable cases
    variable factors
    variable samples
    variable jobs
    variable netlist
    set usage "usage: tclsh sizing/vref_overlays.tcl ?--cases [join $cases ,]? ?--netlist PATH?"
    if {[llength $arguments] % 2} {
        error $usage
    }
    set chosen $cases
    foreach {key value} $arguments {
        switch -- $key {
            --cases {
                set chosen [split $value ,]
                foreach case $chosen {
                    if {$case ni $cases} {
                        error "case '$case' is not one of [join $cases {, }]"
                    }
                }
            }
            --netlist { set netlist $value }
            default { error $usage }
        }
    }
    if {![file exists [file join $root $netlist]]} {
        error "no netlist $netlist; make netlist writes the schematic's, signoff extract signoff/vref.toml vref the extracted one"
    }
    set drawn [string trimright [read_text [file join $root cells vref wells.spice]] \n]
    puts "overlays: tc row on $netlist with the drawn overlay cells/vref/wells.spice, $jobs ngspice runs at a time, cases [join $chosen {, }]"
    puts "overlays: the runner takes a netlist given with --netlist for an extracted one, so it checks no D1 balance"

    # DRAWN OVERLAY
    if {"reference" in $chosen} {
        set tree [make_tree pw2nd $drawn]
        report_points $tree pw2nd $corners {*}[run_tree $tree $corners]
    }

    # PW2DN OVERLAY
    # The sizing script runs its own walks, so it has the study's whole
    # allowance of ngspice runs while the runner waits.
    if {"pw2dn" in $chosen} {
        set tree [make_tree pw2dn [swap_overlay $drawn]]
        set params [file join $tree sizing vref.params]
        if {[catch {exec env SIZING_WORKERS=$jobs tclsh [file join $root sizing vref_size.tcl] --windows --model pw2dn \
                --overlay [file join $root cells vref wells.spice] --out $params 2>@1} output]} {
            foreach corner $corners {
                puts [format "%-12s %s: no figure: the pw2dn windows were not written: %s" pw2dn $corner [string trim $output]]
            }
        } else {
            foreach line [split $output \n] {
                if {[string match "windows *" $line]} {
                    puts "pw2dn        $line"
                }
            }
            report_points $tree pw2dn $corners {*}[run_tree $tree $corners]
        }
    }

    # REPLICA TRACKING
    if {"tracking" in $chosen} {
        foreach factor $factors {
            set name replica_$factor
            set tree [make_tree $name [scale_overlay $drawn $factor]]
            report_points $tree $name {tt fs} {*}[run_tree $tree {tt fs}]
        }
    }

    # MISMATCH
    if {"mismatch" in $chosen} {
        set tree [make_tree mismatch $drawn]
        set sheet [file join $tree cace vref.yaml]
        write_text $sheet [sample_sheet [read_text $sheet] $samples]
        report_samples $tree mismatch {tt fs} $samples {*}[run_tree $tree {tt fs}]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {overlays::main $::argv} message]} {
        puts stderr "overlays: $message"
        exit 2
    }
}
