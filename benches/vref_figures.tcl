#!/usr/bin/env tclsh

namespace eval vrefbench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable fields {temp vdd vref n1 n2 n3 nc1 nc2 idd iss vref_low idd_low}
    variable limits {balance 0.01 gmin_vref 1e-4 gmin_idd 0.01}
    variable grids {
        tc   {-20 150 5}
        line {1.5 5.0 0.1}
    }
    variable names {
        tc   {tc_ppm tc150_ppm}
        line {line_pct_v}
        idd  {idd_na}
        startup {settle_ms}
        mc   {vref}
        psrr {psrr100_db}
    }
    variable settle_band 0.01    ;# of the final value
    variable settle_span 0.6     ;# seconds of transient after the ramp
}
source [file join $vrefbench::root sizing vref_size.tcl]

# RECORDS
# A log in which ngspice reported an error gives no points, because a failed
# analysis can leave the last plot's values in place.
proc vrefbench::points {text} {
    if {[regexp -line -nocase {^\s*error\M.*$} $text line]} {
        error "ngspice reported '[string trim $line]'"
    }
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^point\s} $line]} {
            lappend result [record $line]
        }
    }
    if {[llength $result] == 0} {
        error "no operating point was printed"
    }
    return $result
}

# One point line as a dictionary of the fields.
proc vrefbench::record {line} {
    variable fields
    set values [lrange [regexp -all -inline {\S+} $line] 1 end]
    if {[llength $values] != [llength $fields]} {
        error "garbled point line '$line'"
    }
    set record [dict create]
    foreach field $fields value $values {
        if {![vrefsize::is_number $value]} {
            error "garbled point line '$line': $field is '$value'"
        }
        dict set record $field $value
    }
    return $record
}

# The transient of the startup bench: its ramp and stop time in seconds,
# and its samples of VREF, as a dictionary with ramp, stop, times and values.
proc vrefbench::transient {text} {
    set headers [regexp -all -inline -line {^transient\s.*$} $text]
    if {[llength $headers] != 1} {
        error "[llength $headers] transient lines, not one"
    }
    set words [regexp -all -inline {\S+} [lindex $headers 0]]
    if {[llength $words] != 3 || ![vrefsize::is_number [lindex $words 1]] || ![vrefsize::is_number [lindex $words 2]]} {
        error "garbled transient line '[lindex $headers 0]'"
    }
    lassign $words -> ramp stop
    set times {}
    set values {}
    foreach line [regexp -all -inline -line {^sample\M.*$} $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3 || ![vrefsize::is_number [lindex $words 1]] || ![vrefsize::is_number [lindex $words 2]]} {
            error "garbled sample line '$line'"
        }
        lassign $words -> time value
        if {[llength $times] && !($time > [lindex $times end])} {
            error "the sample at $time s does not follow [lindex $times end] s"
        }
        lappend times $time
        lappend values $value
    }
    if {[llength $times] < 2} {
        error "[llength $times] samples of the transient"
    }
    dict create ramp $ramp stop $stop times $times values $values
}

# The time after which VREF stays within the band around final, interpolated
# on the band's edge, or the stop time when the last sample lies outside. A
# transient that ends before its stop time has no settle time.
proc vrefbench::settle {times values final stop} {
    variable settle_band
    set last [expr {[llength $times] - 1}]
    if {[lindex $times $last] < $stop * (1 - 1e-6)} {
        error [format "the transient stopped at %.6g s, before its stop time %.6g s" [lindex $times $last] $stop]
    }
    set band [expr {$settle_band * abs($final)}]
    set index $last
    while {$index >= 0 && abs([lindex $values $index] - $final) <= $band} {
        incr index -1
    }
    if {$index == $last} {
        return [lindex $times $last]
    }
    if {$index < 0} {
        return [lindex $times 0]
    }
    set outside [lindex $values $index]
    set inside [lindex $values $index+1]
    set edge [expr {$outside > $final ? $final + $band : $final - $band}]
    set share [expr {($outside - $edge) / double($outside - $inside)}]
    set early [lindex $times $index]
    expr {$early + $share * ([lindex $times $index+1] - $early)}
}

# VREF and the supply in the psrr bench's ac line, as a dictionary with
# frequency, supply and vref (magnitudes in V).
proc vrefbench::ac_record {text} {
    set lines [regexp -all -inline -line {^ac\s.*$} $text]
    if {[llength $lines] != 1} {
        error "[llength $lines] ac lines, not one"
    }
    set words [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 1 end]
    if {[llength $words] != 3} {
        error "garbled ac line '[lindex $lines 0]'"
    }
    foreach word $words {
        if {![vrefsize::is_number $word]} {
            error "garbled ac line '[lindex $lines 0]'"
        }
    }
    lassign $words frequency supply vref
    dict create frequency $frequency supply $supply vref $vref
}

# WINDOWS
# The sizing's value at the corner and temperature, interpolated between its
# temperatures, with the half-width of params.
proc vrefbench::window {params process temp quantity} {
    set key expect_${quantity}_$process
    foreach need [list expect_temps $key window_n3 window_drop] {
        if {![dict exists $params $need]} {
            error "sizing/vref.params has no $need"
        }
    }
    set temps [dict get $params expect_temps]
    set values [dict get $params $key]
    if {[llength $temps] != [llength $values] || [llength $temps] < 2} {
        error "$key has [llength $values] values for [llength $temps] temperatures"
    }
    set half [dict get $params [expr {$quantity eq "n3" ? "window_n3" : "window_drop"}]]
    for {set index 0} {$index < [llength $temps] - 1} {incr index} {
        set low [lindex $temps $index]
        set high [lindex $temps $index+1]
        if {!($high > $low)} {
            error "expect_temps do not rise at $low C"
        }
        if {$temp >= $low - 1e-9 && $temp <= $high + 1e-9} {
            set share [expr {($temp - $low) / double($high - $low)}]
            set value [expr {[lindex $values $index] + $share * ([lindex $values $index+1] - [lindex $values $index])}]
            return [list [expr {$value - $half}] [expr {$value + $half}]]
        }
    }
    error "no guard window at $temp C, outside [lindex $temps 0] C to [lindex $temps end] C"
}

# GUARDS
# Returns the failed guards of one point, or an empty list.
proc vrefbench::guard {record params process} {
    variable limits
    dict with record {}
    set problems {}
    set drops [dict create n3 $n3 m4 [expr {$vref - $n1}] m5 [expr {$n1 - $n2}] m6 [expr {$n2 - $n3}]]
    dict for {quantity value} $drops {
        lassign [window $params $process $temp $quantity] low high
        if {!($value >= $low && $value <= $high)} {
            set name [expr {$quantity eq "n3" ? "V(n3)" : "the $quantity drop"}]
            lappend problems [format "%s %.4f V outside %.4f V to %.4f V" $name $value $low $high]
        }
    }
    if {!($idd > 0)} {
        lappend problems [format "supply current %.4g A is not positive" $idd]
    } else {
        if {abs($idd - $iss) > [dict get $limits balance] * $idd} {
            lappend problems [format "supply %.5g A against ground %.5g A" $idd $iss]
        }
        if {!(abs($idd_low - $idd) < [dict get $limits gmin_idd] * $idd)} {
            lappend problems [format "the smaller gmin moves the supply current from %.5g A to %.5g A" $idd $idd_low]
        }
    }
    if {!(abs($vref_low - $vref) < [dict get $limits gmin_vref])} {
        lappend problems [format "the smaller gmin moves VREF by %.3f mV" [expr {1000 * ($vref_low - $vref)}]]
    }
    return $problems
}

# COVERAGE
# The points must lie on the bench's grid, each once, in any order.
proc vrefbench::grid {bench} {
    variable grids
    lassign [dict get $grids $bench] first last step
    set values {}
    for {set index 0} {$first + $index * $step <= $last + 1e-9} {incr index} {
        lappend values [expr {round(($first + $index * $step) * 1000) / 1000.0}]
    }
    if {$bench eq "tc"} {
        lappend values 27.0
    }
    lsort -real $values
}

proc vrefbench::covered {points field expected} {
    set found [lsort -real [lmap point $points {expr {round([dict get $point $field] * 1000) / 1000.0}}]]
    if {$found ne $expected} {
        error "points at $field [join $found {, }], not [join $expected {, }]"
    }
}

proc vrefbench::same {points field value} {
    foreach point $points {
        if {abs([dict get $point $field] - $value) > 1e-6 * max(1.0, abs($value))} {
            error "a point has $field [dict get $point $field], not $value"
        }
    }
}

proc vrefbench::at {points field value} {
    foreach point $points {
        if {abs([dict get $point $field] - $value) < 1e-6} {
            return $point
        }
    }
    error "no point at $field $value"
}

# FIGURES
# Box TC over the points from low to high, against VREF at 27 C.
proc vrefbench::box_tc {points low high} {
    set values {}
    foreach point $points {
        set temp [dict get $point temp]
        if {$temp >= $low - 1e-9 && $temp <= $high + 1e-9} {
            lappend values [dict get $point vref]
        }
    }
    set v27 [dict get [at $points temp 27] vref]
    expr {1e6 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / ($v27 * ($high - $low))}
}

# Line sensitivity over the points, against VREF at 3.3 V.
proc vrefbench::line_pct {points} {
    set values [lmap point $points {dict get $point vref}]
    set v33 [dict get [at $points vdd 3.3] vref]
    expr {100 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / ($v33 * 3.5)}
}

# Returns the figures as a dictionary name -> value, or an error that names
# every failed guard. condition holds the corner's temp and vdd, and log the
# run's log for the records of the startup and psrr benches.
proc vrefbench::figures {bench points params process condition {log ""}} {
    variable settle_span
    set temp [dict get $condition temp]
    set vdd [dict get $condition vdd]
    switch -- $bench {
        tc {
            covered $points temp [grid tc]
            same $points vdd $vdd
        }
        line {
            covered $points vdd [grid line]
            same $points temp $temp
        }
        idd - startup - mc - psrr {
            if {[llength $points] != 1} {
                error "[llength $points] points, not one"
            }
            same $points temp $temp
            same $points vdd $vdd
        }
        default {
            error "unknown bench '$bench'"
        }
    }

    set failures {}
    foreach point $points {
        set problems [guard $point $params $process]
        if {[llength $problems]} {
            lappend failures [format "%g C, %g V: %s" [dict get $point temp] [dict get $point vdd] [join $problems {, }]]
        }
    }
    if {[llength $failures]} {
        error "guards failed at [join $failures {; }]"
    }

    switch -- $bench {
        tc {
            dict create tc_ppm [box_tc $points -20 125] tc150_ppm [box_tc $points -20 150]
        }
        line {
            dict create line_pct_v [line_pct $points]
        }
        idd {
            dict create idd_na [expr {1e9 * [dict get [lindex $points 0] idd]}]
        }
        mc {
            dict create vref [dict get [lindex $points 0] vref]
        }
        startup {
            set record [transient $log]
            dict with record {}
            if {$stop < $ramp + $settle_span - 1e-9} {
                error [format "the transient stops at %.6g s, under %g s after the %.6g s ramp" $stop $settle_span $ramp]
            }
            set final [dict get [lindex $points 0] vref]
            dict create settle_ms [expr {1000 * [settle $times $values $final $stop]}]
        }
        psrr {
            set record [ac_record $log]
            if {abs([dict get $record frequency] - 100) > 1e-6} {
                error "the ac line is at [dict get $record frequency] Hz, not 100 Hz"
            }
            if {abs([dict get $record supply] - 1) > 1e-6} {
                error "the supply's ac magnitude is [dict get $record supply] V, not 1 V"
            }
            if {!([dict get $record vref] > 0)} {
                error "VREF's ac magnitude is [dict get $record vref] V"
            }
            dict create psrr100_db [expr {20 * log10([dict get $record supply] / [dict get $record vref])}]
        }
    }
}

# MAIN
# As signoff's post script: the bench's log is run.log in SIGNOFF_DIR, or the
# file given with --log, and the corner comes from SIGNOFF_PROCESS,
# SIGNOFF_TEMP and SIGNOFF_VDD. A failed guard or a missing input prints no
# figure and exits with 1. --names prints the names of the bench's figures.
proc vrefbench::main {arguments} {
    variable root
    variable names
    set usage "usage: tclsh benches/vref_figures.tcl tc|line|idd|startup|mc|psrr ?--params PATH? ?--log PATH? | BENCH --names"
    set bench [lindex $arguments 0]
    if {[llength $arguments] == 2 && [lindex $arguments 1] eq "--names"} {
        if {![dict exists $names $bench]} {
            puts stderr "unknown bench '$bench'"
            exit 2
        }
        puts [dict get $names $bench]
        return
    }
    set options [dict create --params [file join $root sizing vref.params]]
    if {[llength $arguments] % 2 != 1} {
        puts stderr $usage
        exit 2
    }
    foreach {key value} [lrange $arguments 1 end] {
        if {$key ni {--params --log}} {
            puts stderr $usage
            exit 2
        }
        dict set options $key $value
    }
    if {[catch {
        foreach name {SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD} {
            if {![info exists ::env($name)] || $::env($name) eq ""} {
                error "$name is not set"
            }
        }
        if {[dict exists $options --log]} {
            set log [dict get $options --log]
        } elseif {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            error "SIGNOFF_DIR is not set"
        } else {
            set log [file join $::env(SIGNOFF_DIR) run.log]
        }
        if {![file exists $log]} {
            error "no log $log"
        }
        set handle [open $log]
        set text [read $handle]
        close $handle
        set params [vrefsize::read_params [dict get $options --params]]
        set condition [dict create temp $::env(SIGNOFF_TEMP) vdd $::env(SIGNOFF_VDD)]
        set result [figures $bench [points $text] $params $::env(SIGNOFF_PROCESS) $condition $text]
        if {[dict keys $result] ne [dict get $names $bench]} {
            error "figures [dict keys $result], not [dict get $names $bench]"
        }
        set result
    } result]} {
        puts "$bench: no figure: $result"
        exit 1
    }
    dict for {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    vrefbench::main $::argv
}
