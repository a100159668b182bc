#!/usr/bin/env tclsh

namespace eval vrefbox {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {tt ss ff sf fs}
    variable models {pw2nd pw2dn}
    variable limits {tc 150 idd 1.0 startup 300}
    variable tree_parts {Makefile cells magic tools benches cace signoff sizing}

    # Candidates: M3 as fingers by rows, each stack device as parallel units
    # of one series unit
    variable m3_shapes {33x4 30x4 36x4}
    variable stack_units {24 27 30 33 36 39}

    variable workers 4          ;# candidates at a time
    variable candidate_jobs 2   ;# ngspice runs at a time within a candidate
    variable slope_tolerance 0.35
    variable number_pattern {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

source [file join $vrefbox::root sizing vref_size.tcl]
source [file join $vrefbox::root sizing vref_overlays.tcl]
source [file join $vrefbox::root benches vref_figures.tcl]

proc vrefbox::is_number {text} {
    variable number_pattern
    regexp $number_pattern $text
}

# CANDIDATES
# A candidate's name, such as m3_33x4_stack_30, and its sizing.
proc vrefbox::name_of {shape stack} {
    return "m3_${shape}_stack_$stack"
}

proc vrefbox::candidate {params shape stack} {
    if {![regexp {^([1-9][0-9]*)x([1-9][0-9]*)$} $shape -> fingers rows]} {
        error "M3 shape '$shape' is not fingers x rows in whole numbers"
    }
    if {![regexp {^[1-9][0-9]*$} $stack]} {
        error "stack units '$stack' is not a whole number"
    }
    dict merge $params [dict create m3_fingers $fingers m3_rows $rows stack_fingers $stack]
}

proc vrefbox::shape_of {params} {
    return "[dict get $params m3_fingers]x[dict get $params m3_rows]"
}

# TREES
# A copy of what the layout, the schematic and the benches need, built for
# one sizing. The pw2dn tree beside it holds the swapped overlay and the
# pw2dn windows.
proc vrefbox::make_tree {dir params} {
    variable root
    variable tree_parts
    file delete -force $dir
    file mkdir $dir
    foreach part $tree_parts {
        file copy [file join $root $part] [file join $dir $part]
    }
    foreach generated {sizing/trace sizing/startup} {
        file delete -force [file join $dir $generated]
    }
    vrefsize::write_params [file join $dir sizing vref.params] $params
}

proc vrefbox::shell {dir command} {
    set script "cd '$dir' && $command"
    if {[catch {exec sh -c $script 2>@1} output]} {
        error "'$command' failed: [lindex [split [string trim $output] \n] end]"
    }
    return $output
}

# The schematic, the layout and its overlay of the tree's sizing, the overlay
# committed in the tree, and the pw2nd guard windows measured on it.
proc vrefbox::build_tree {dir workers} {
    shell $dir "tclsh cells/vref/vref_sch.tcl"
    shell $dir "mkdir -p \$HOME/.xschem && make build/gds/vref.gds build/vref.spice build/vref/wells.spice"
    file copy -force [file join $dir build vref wells.spice] [file join $dir cells vref wells.spice]
    shell $dir "SIZING_WORKERS=$workers tclsh sizing/vref_size.tcl --windows --overlay cells/vref/wells.spice"
}

proc vrefbox::run_rows {dir rows corners {params ""}} {
    variable candidate_jobs
    set command "tclsh tools/specrun.tcl --rows $rows --jobs $candidate_jobs --out runs-[string map {, -} $rows]"
    if {$corners ne ""} {
        append command " --corners $corners"
    }
    if {$params ne ""} {
        append command " --params $params"
    }
    # The runner exits with 1 while a row is unmet, which is a result here.
    set status 0
    if {[catch {exec sh -c "cd '$dir' && $command" 2>@1} output details]} {
        set code [dict get $details -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    if {$status ni {0 1}} {
        error "the spec runner stopped ($status): [lindex [split [string trim $output] \n] end]"
    }
    return $output
}

# Figures of one bench at each corner, a number or "no figure: REASON".
proc vrefbox::by_corner {text bench figure corners} {
    set results [overlays::run_results $text $bench $figure]
    set found [dict create]
    foreach corner $corners {
        if {![dict exists $results [list $corner 0]]} {
            dict set found $corner "no figure: the runner printed no line"
            continue
        }
        lassign [dict get $results [list $corner 0]] kind value
        dict set found $corner [expr {$kind eq "figure" ? $value : "no figure: $value"}]
    }
    return $found
}

# A tc run without a figure names the points that its walk lost.
proc vrefbox::lost_points {found runs} {
    dict map {corner value} $found {
        set log [file join $runs ${corner}_27C_3.3V run.log]
        if {![is_number $value] && [file exists $log]} {
            append value " ([overlays::failure_text [overlays::read_text $log]])"
        }
        set value
    }
}

# VREF's slope at 27 C from the tc walk's points at 25 C and 30 C.
proc vrefbox::slope_at_27 {log} {
    set points [vrefbench::points $log]
    set values [dict create]
    foreach point $points {
        dict set values [expr {double([dict get $point temp])}] [dict get $point vref]
    }
    foreach temp {25.0 30.0} {
        if {![dict exists $values $temp]} {
            error "the tc walk has no point at $temp C"
        }
        if {[dict get $values $temp] == 1000} {
            error "the tc walk lost its point at $temp C"
        }
    }
    expr {([dict get $values 30.0] - [dict get $values 25.0]) / 5.0}
}

# ONE CANDIDATE
# Builds the sizing's layout, schematic and overlay, regenerates the guard
# windows for both overlays on the drawn overlay, and runs the tc row with
# each overlay, the idd and start-up rows with pw2nd, and the sizing's walk
# at 1.5 V for M3's headroom. Returns the result as a dictionary.
proc vrefbox::evaluate {dir} {
    variable corners
    variable candidate_jobs
    set params [vrefsize::read_params [file join $dir sizing vref.params]]
    set result [dict create shape [shape_of $params] stack [dict get $params stack_fingers]]

    build_tree $dir $candidate_jobs

    # PW2DN TREE
    set dn [file join $dir pw2dn]
    file mkdir [file join $dn build] [file join $dn cells vref]
    foreach part {tools benches cace signoff sizing} {
        file copy [file join $dir $part] [file join $dn $part]
    }
    file copy [file join $dir build vref.spice] [file join $dn build vref.spice]
    set drawn [overlays::read_text [file join $dir cells vref wells.spice]]
    overlays::write_text [file join $dn cells vref wells.spice] [overlays::swap_overlay $drawn]
    shell $dir "SIZING_WORKERS=$candidate_jobs tclsh sizing/vref_size.tcl --windows --model pw2dn --overlay cells/vref/wells.spice --out pw2dn/sizing/vref.params"

    # ROWS
    set text [run_rows $dir tc,idd,startup ""]
    dict set result tc pw2nd [lost_points [by_corner $text tc tc_ppm $corners] [file join $dir runs-tc-idd-startup tc]]
    dict set result idd [by_corner $text idd idd_na $corners]
    dict set result startup [dict get [by_corner $text startup settle_ms ss] ss]
    set text [run_rows $dn tc ""]
    dict set result tc pw2dn [lost_points [by_corner $text tc tc_ppm $corners] [file join $dn runs-tc tc]]
    set log [file join $dir runs-tc-idd-startup tc tt_27C_3.3V run.log]
    if {[catch {slope_at_27 [overlays::read_text $log]} slope]} {
        set slope "no figure: $slope"
    }
    dict set result slope27 $slope

    # HEADROOM
    set params [vrefsize::read_params [file join $dir sizing vref.params]]
    set vrefsize::overlay_cards [vrefsize::file_overlay [file join $dir cells vref wells.spice] $params pw2nd]
    set walks [vrefsize::walks [file join $dir headroom] $params $corners pw2nd 1.5 [list {125} {}]]
    foreach corner $corners {
        lassign [dict get $walks pw2nd $corner] status points
        if {$status ne "ok"} {
            dict set result vds $corner "no figure: $points"
            dict set result vds_hot $corner "no figure: $points"
            continue
        }
        dict set result vds $corner [vrefsize::least_vds $points]
        dict set result vds_hot $corner [vrefsize::vds_of [dict get [dict create {*}[join $points]] 125]]
    }
    return $result
}

# A candidate whose build or runs stopped has that reason for every figure.
proc vrefbox::failed_result {path message} {
    variable corners
    variable models
    set params [vrefsize::read_params $path]
    set missing "no figure: $message"
    set result [dict create shape [shape_of $params] stack [dict get $params stack_fingers]]
    foreach model $models {
        foreach corner $corners {
            dict set result tc $model $corner $missing
        }
    }
    foreach key {idd vds vds_hot} {
        foreach corner $corners {
            dict set result $key $corner $missing
        }
    }
    dict set result startup $missing
    dict set result slope27 $missing
    return $result
}

# CHOICE
# A candidate is refused when a figure that the idd, start-up or headroom
# rule needs is missing or breaks its limit. Returns the reasons.
proc vrefbox::refusals {result} {
    variable limits
    variable corners
    set reasons {}
    foreach corner $corners {
        set idd [dict get $result idd $corner]
        if {![is_number $idd]} {
            lappend reasons "idd at $corner: $idd"
        } elseif {$idd > [dict get $limits idd]} {
            lappend reasons "idd $idd nA at $corner over [dict get $limits idd] nA"
        }
    }
    set startup [dict get $result startup]
    if {![is_number $startup]} {
        lappend reasons "start-up: $startup"
    } elseif {$startup > [dict get $limits startup]} {
        lappend reasons "start-up $startup ms over [dict get $limits startup] ms"
    }
    foreach key {vds vds_hot} check {check_headroom check_headroom_hot} {
        set values [dict get $result $key]
        set missing [dict filter $values script {corner value} {expr {![is_number $value]}}]
        if {[dict size $missing]} {
            dict for {corner value} $missing {
                lappend reasons "M3's Vds at 1.5 V at $corner: $value"
            }
        } elseif {[catch {vrefsize::$check $values} message]} {
            lappend reasons $message
        }
    }
    return $reasons
}

# The corners where both overlays print a TC within the limit, and the worst
# TC over those corners and both overlays ("" where there are none).
proc vrefbox::met_corners {result} {
    variable limits
    variable corners
    variable models
    set met {}
    set worst ""
    foreach corner $corners {
        set values [lmap model $models {dict get $result tc $model $corner}]
        set numbers [lmap value $values {expr {[is_number $value] ? $value : [continue]}}]
        if {[llength $numbers] != [llength $models]} continue
        set highest [tcl::mathfunc::max {*}$numbers]
        if {$highest > [dict get $limits tc]} continue
        lappend met $corner
        set worst [expr {$worst eq "" ? $highest : max($worst, $highest)}]
    }
    list $met $worst
}

# The candidate that meets the row at the most corners with both overlays,
# then the least worst TC over those corners; refused candidates are left
# out, and the first of equals in the list is kept. Corners that no ratio
# brings within the limit add nothing to any count, so they cannot pull the
# choice away from the corners that can meet the row.
proc vrefbox::choose {results} {
    set best ""
    set best_count -1
    set best_worst ""
    dict for {name result} $results {
        if {[llength [refusals $result]]} continue
        lassign [met_corners $result] met worst
        set count [llength $met]
        if {$count > $best_count || ($count == $best_count && $count > 0 && $worst < $best_worst)} {
            set best $name
            set best_count $count
            set best_worst $worst
        }
    }
    if {$best eq ""} {
        error "every candidate is refused"
    }
    return $best
}

# HAND ESTIMATE
# Each stack device drops m VT ln(I / (K I0)), so widening the stack from K1
# to K2 units lowers VREF's slope by 3 m (k/q) ln(K2/K1). Returns the
# estimate, the walk's change and their ratio, and fails outside the
# tolerance.
proc vrefbox::slope_check {narrow wide m} {
    variable slope_tolerance
    foreach result [list $narrow $wide] {
        if {![is_number [dict get $result slope27]]} {
            error "candidate m3 [dict get $result shape] stack [dict get $result stack]: [dict get $result slope27]"
        }
    }
    if {[dict get $narrow shape] ne [dict get $wide shape]} {
        error "the slope check needs one M3 for both candidates"
    }
    set ratio [expr {double([dict get $wide stack]) / [dict get $narrow stack]}]
    if {$ratio == 1.0} {
        error "the slope check needs two stack sizes"
    }
    set estimate [expr {-3.0 * $m * $vrefsize::boltzmann_over_q * log($ratio)}]
    set walked [expr {[dict get $wide slope27] - [dict get $narrow slope27]}]
    set share [expr {$walked / $estimate}]
    if {abs($share - 1.0) > $slope_tolerance} {
        error [format "the walk's slope change %.2f uV/K is %.2f times the hand estimate %.2f uV/K" \
            [expr {1e6 * $walked}] $share [expr {1e6 * $estimate}]]
    }
    list $estimate $walked $share
}

# REPORT
proc vrefbox::cell {value format} {
    if {![is_number $value]} {
        return -
    }
    format $format $value
}

# The least of the values in mV, or "-" when one is missing.
proc vrefbox::least_of {values} {
    foreach value $values {
        if {![is_number $value]} {
            return -
        }
    }
    expr {1000 * [tcl::mathfunc::min {*}$values]}
}

proc vrefbox::table {results} {
    variable corners
    variable models
    set lines {}
    set header "candidate               "
    foreach model $models {
        foreach corner $corners {
            append header [format " %8s" "$corner/[string range $model 2 end]"]
        }
    }
    append header "  idd sf  start-up  Vds 1.5V  Vds 125C  slope 27C"
    lappend lines $header
    dict for {name result} $results {
        set line [format "%-24s" $name]
        foreach model $models {
            foreach corner $corners {
                append line [format " %8s" [cell [dict get $result tc $model $corner] %.1f]]
            }
        }
        set least [least_of [lmap corner $corners {dict get $result vds $corner}]]
        set hot [least_of [lmap corner $corners {dict get $result vds_hot $corner}]]
        append line [format "  %6s  %8s  %8s  %8s  %9s" [cell [dict get $result idd sf] %.3f] \
            [cell [dict get $result startup] %.1f] [cell $least %.1f] [cell $hot %.1f] \
            [cell [expr {[is_number [dict get $result slope27]] ? 1e6 * [dict get $result slope27] : "-"}] %.1f]]
        lappend lines $line
    }
    join $lines \n
}

proc vrefbox::details {results} {
    variable corners
    variable models
    set lines {}
    dict for {name result} $results {
        foreach model $models {
            foreach corner $corners {
                set value [dict get $result tc $model $corner]
                if {![is_number $value]} {
                    lappend lines "$name: tc with $model at $corner: $value"
                }
            }
        }
        foreach reason [refusals $result] {
            lappend lines "$name: refused: $reason"
        }
    }
    join $lines \n
}

# PARALLEL CANDIDATES
# Each candidate runs in a process of its own, which writes its result.
proc vrefbox::run_candidates {base names} {
    variable root
    variable workers
    variable running 0
    variable waiting $names
    while {[llength $waiting] || $running} {
        while {$running < $workers && [llength $waiting]} {
            set name [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            set dir [file join $base $name]
            set pipe [open |[list tclsh [file join $root sizing vref_box.tcl] --evaluate $dir 2>@1] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list vrefbox::finish $pipe $dir]
            incr running
        }
        vwait vrefbox::running
    }
    set results [dict create]
    foreach name $names {
        set path [file join $base $name result.txt]
        if {![file exists $path]} {
            error "candidate $name wrote no result: [overlays::read_text [file join $base $name evaluate.out]]"
        }
        dict set results $name [overlays::read_text $path]
    }
    return $results
}

proc vrefbox::finish {pipe dir} {
    variable running
    set handle [open [file join $dir evaluate.out] a]
    puts -nonewline $handle [read $pipe]
    close $handle
    if {[eof $pipe]} {
        catch {close $pipe}
        incr running -1
    }
}

# MAIN
# Writes the chosen ratio into sizing/vref.params only with --write.
proc vrefbox::main {arguments} {
    variable root
    variable m3_shapes
    variable stack_units
    set write 0
    foreach argument $arguments {
        switch -- $argument {
            --write { set write 1 }
            default { error "usage: tclsh sizing/vref_box.tcl ?--write?" }
        }
    }
    set base [file join $root build sizing box]
    set params [vrefsize::read_params [file join $root sizing vref.params]]
    set today [name_of [shape_of $params] [dict get $params stack_fingers]]
    set names [list $today]
    foreach shape $m3_shapes {
        foreach stack $stack_units {
            set name [name_of $shape $stack]
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    foreach name $names {
        regexp {^m3_(\S+)_stack_(\S+)$} $name -> shape stack
        make_tree [file join $base $name] [candidate $params $shape $stack]
    }
    puts "box: [llength $names] candidates, today's sizing $today, tc from -20 C to 125 C at 3.3 V on the schematic with the drawn overlay"
    set results [run_candidates $base $names]
    puts [table $results]
    puts [details $results]

    # HAND ESTIMATE
    set units [vrefsize::measure_unit [file join $base unit] $params 27]
    set m [lindex [dict get $units tt 27] 1]
    set narrow [dict get $results $today]
    set wider [lmap name $names {
        set result [dict get $results $name]
        expr {[dict get $result shape] eq [dict get $narrow shape] && [dict get $result stack] > [dict get $narrow stack] ? $name : [continue]}
    }]
    lassign [slope_check $narrow [dict get $results [lindex $wider 0]] $m] estimate walked share
    puts [format "slope check at tt and 27 C: stack %d to %d units with m %.3f, hand estimate %.2f uV/K, walk %.2f uV/K (%.2f times)" \
        [dict get $narrow stack] [dict get $results [lindex $wider 0] stack] $m [expr {1e6 * $estimate}] [expr {1e6 * $walked}] $share]

    # CHOICE
    set chosen [choose $results]
    lassign [met_corners [dict get $results $chosen]] met worst
    lassign [met_corners [dict get $results $today]] today_met today_worst
    puts [format "today %s meets the row at %d corners (%s)%s" $today [llength $today_met] [join $today_met ,] \
        [expr {$today_worst eq "" ? "" : [format ", worst %.1f ppm/C" $today_worst]}]]
    puts [format "rule: %s meets the row at %d corners (%s)%s" $chosen [llength $met] [join $met ,] \
        [expr {$worst eq "" ? "" : [format ", worst %.1f ppm/C" $worst]}]]
    if {[llength $met] <= [llength $today_met]} {
        puts "no candidate meets the row at more corners than today's sizing, which is kept"
        set chosen $today
    }
    if {$write} {
        regexp {^m3_(\S+)_stack_(\S+)$} $chosen -> shape stack
        vrefsize::write_params [file join $root sizing vref.params] [candidate $params $shape $stack]
        puts "wrote $chosen into sizing/vref.params; its guard windows follow from sizing/vref_size.tcl --windows"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $::argv 0] eq "--evaluate"} {
        set dir [file normalize [lindex $::argv 1]]
        if {[catch {vrefbox::evaluate $dir} result]} {
            puts "box: [file tail $dir]: $result"
            set result [vrefbox::failed_result [file join $dir sizing vref.params] $result]
        }
        overlays::write_text [file join $dir result.txt] $result
        exit 0
    }
    if {[catch {vrefbox::main $::argv} message]} {
        puts stderr "box: $message"
        exit 2
    }
}
