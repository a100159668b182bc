#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] .. benches vref_figures.tcl]
source [file join $vrefbench::root tools benchrun.tcl]

namespace eval vreftol {
    variable root $vrefbench::root
    variable base [file join $root build tolerance]
    variable netlists [list schematic [file join $root build vref.spice] extracted [file join $root build extracted vref.spice]]
    variable benches {tc line}
    variable earlier "vntol=1e-9"                ;# the decks' setting before vntol 1e-5
    variable limits {vref 2e-5 idd 0.002}          ;# a fifth of the gmin guard and of the balance
    variable workers 6
    variable seconds 900
}

# POINTS
# Every point line of a walk, solved or not, keyed by its temperature and
# supply. A point whose operating point failed carries the 1e3 sentinel in
# place of its supply too, so it is keyed by its place in the walk.
proc vreftol::points {text} {
    set result [dict create]
    set order 0
    foreach line [split $text \n] {
        if {![regexp {^point\s} $line]} continue
        set record [vrefbench::record $line]
        incr order
        set key [format "%g C %g V" [dict get $record temp] [dict get $record vdd]]
        if {[dict get $record vdd] > 100} {
            set key [format "%g C, point %d" [dict get $record temp] $order]
        }
        if {[dict exists $result $key]} {
            error "two point lines at $key"
        }
        dict set result $key $record
    }
    if {[dict size $result] == 0} {
        error "no point line"
    }
    return $result
}

proc vreftol::solved {record} {
    expr {[dict get $record vref] < 100 && [dict get $record idd] < 100}
}

# COMPARISON
# VREF and the supply current at every point that both walks solved, the
# largest differences and where they fall. A walk that lost a point the other
# solved is not compared there, and two walks with no point in common fail.
proc vreftol::compare {earlier later} {
    set rows {}
    set worst_vref 0.0
    set worst_idd 0.0
    set at_vref ""
    set at_idd ""
    foreach key [dict keys $earlier] {
        if {![dict exists $later $key]} continue
        set first [dict get $earlier $key]
        set second [dict get $later $key]
        if {![solved $first] || ![solved $second]} continue
        set vref_step [expr {abs([dict get $second vref] - [dict get $first vref])}]
        set idd_step [expr {abs([dict get $second idd] - [dict get $first idd]) / abs([dict get $first idd])}]
        lappend rows [list $key [dict get $first vref] [dict get $second vref] [dict get $first idd] [dict get $second idd]]
        if {$vref_step > $worst_vref || $at_vref eq ""} {
            set worst_vref $vref_step
            set at_vref $key
        }
        if {$idd_step > $worst_idd || $at_idd eq ""} {
            set worst_idd $idd_step
            set at_idd $key
        }
    }
    if {![llength $rows]} {
        error "no point solved by both walks"
    }
    dict create rows $rows vref $worst_vref at_vref $at_vref idd $worst_idd at_idd $at_idd
}

proc vreftol::verdict {comparison} {
    variable limits
    set over {}
    if {!([dict get $comparison vref] <= [dict get $limits vref])} {
        lappend over [format "VREF moves by %.1f uV at %s" [expr {1e6 * [dict get $comparison vref]}] [dict get $comparison at_vref]]
    }
    if {!([dict get $comparison idd] <= [dict get $limits idd])} {
        lappend over [format "the supply current moves by %.3f%% at %s" [expr {100 * [dict get $comparison idd]}] [dict get $comparison at_idd]]
    }
    return $over
}

# The points of a walk that failed an operating point or a guard, each with
# its reason, for the listing of lost points.
proc vreftol::lost {points params process} {
    set result {}
    dict for {key record} $points {
        if {![solved $record]} {
            lappend result "$key: no operating point"
            continue
        }
        if {!([dict get $record vref_low] < 100)} {
            lappend result "$key: no operating point at the smaller gmin"
            continue
        }
        set problems [vrefbench::guard $record $params $process]
        if {[llength $problems]} {
            lappend result "$key: [join $problems {, }]"
        }
    }
    return $result
}

# DECKS
# The bench as sign-off feeds it, and for the earlier setting one more
# option line, which ngspice takes over the decks' own.
proc vreftol::deck {bench netlist process setting} {
    set config [toml::read_file [file join $vrefbench::root signoff vref.toml]]
    set handle [open [file join $vrefbench::root benches $bench.spice]]
    set text [read $handle]
    close $handle
    if {$setting ne ""} {
        if {![regsub {\n\.end\s*$} $text "\n.option $setting\n.end\n" text]} {
            error "benches/$bench.spice does not end in .end"
        }
    }
    compose_deck $text $process 27 3.3 $netlist [dict get $config spice options]
}

proc vreftol::main {} {
    variable base
    variable netlists
    variable benches
    variable earlier
    variable limits
    variable workers
    variable seconds
    set params [vrefsize::read_params [file join $vrefbench::root sizing vref.params]]
    foreach {name path} $netlists {
        if {![file exists $path]} {
            error "no $path (make layout, then signoff extract signoff/vref.toml vref)"
        }
    }
    set ::env(ROOT) $vrefbench::root
    set jobs {}
    foreach {name path} $netlists {
        foreach corner $vrefsize::corners {
            foreach bench $benches {
                foreach {setting option} [list earlier $earlier decks ""] {
                    lappend jobs [file join $base $name-$bench-$corner-$setting] [deck $bench $path $corner $option]
                }
            }
        }
    }
    puts "vref tolerance: the tc and line walks with $earlier against the decks' own setting"
    puts "limits: VREF [expr {1e6 * [dict get $limits vref]}] uV, supply current [expr {100 * [dict get $limits idd]}]% at every point that both walks solved"
    puts "[expr {[llength $jobs] / 2}] walks, $workers at a time, $seconds s limit each"
    set texts [vrefsize::run_all $jobs $workers $seconds]

    set status 0
    foreach {name path} $netlists {
        foreach bench $benches {
            foreach corner $vrefsize::corners {
                set walks [dict create]
                foreach setting {earlier decks} {
                    dict set walks $setting [points [dict get $texts [file join $base $name-$bench-$corner-$setting]]]
                }
                set comparison [compare [dict get $walks earlier] [dict get $walks decks]]
                set over [verdict $comparison]
                puts ""
                puts [format "%s %s %s: %d points in common, VREF %.1f uV at %s, supply %.4f%% at %s, %s" $name $bench $corner \
                    [llength [dict get $comparison rows]] [expr {1e6 * [dict get $comparison vref]}] [dict get $comparison at_vref] \
                    [expr {100 * [dict get $comparison idd]}] [dict get $comparison at_idd] [expr {[llength $over] ? "over" : "within"}]]
                puts [format "  %-12s %10s %10s %12s %12s" point "VREF 1e-9" "VREF 1e-5" "idd 1e-9" "idd 1e-5"]
                foreach row [dict get $comparison rows] {
                    puts [format "  %-12s %10.6f %10.6f %12.5e %12.5e" {*}$row]
                }
                foreach setting {earlier decks} {
                    set lost [lost [dict get $walks $setting] $params $corner]
                    puts "  lost with [expr {$setting eq "earlier" ? $earlier : "vntol=1e-5"}]: [expr {[llength $lost] ? [join $lost {; }] : "none"}]"
                }
                if {[llength $over]} {
                    set status 1
                }
            }
        }
    }
    return $status
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv]} {
        puts stderr "usage: tclsh sizing/vref_tolerance.tcl"
        exit 2
    }
    if {[catch {vreftol::main} status]} {
        puts "vref tolerance: refused, $status"
        exit 2
    }
    exit $status
}
