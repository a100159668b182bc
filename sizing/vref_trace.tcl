#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] vref_size.tcl]

namespace eval vreftrace {
    variable params_path [file join $vrefsize::root sizing trace before.params]
    variable base [file join $vrefsize::root build sizing trace]
    variable corners {tt fs}
    variable models {bare junctions pw2nd}
    variable cold {25 20 15 10 5 0 -5 -10 -15 -20}
    variable vdd 3.3
    variable low -20
    variable high 27
    variable seconds 28800                    ;# a walk with junctions at fs took about 30 min a point
    variable stack {m4 vref n1 m5 n1 n2 m6 n2 n3}
    variable terms {m4 m5 m6 d1}
}

# HAND TERMS
proc vreftrace::positive {name value} {
    if {![vrefsize::is_number $value]} {
        error "$name is not a number: '$value'"
    }
    if {!($value > 0)} {
        error "$name is $value, not above zero"
    }
    return $value
}

proc vreftrace::thermal_voltage {temp} {
    if {![vrefsize::is_number $temp]} {
        error "temperature is not a number: '$temp'"
    }
    if {!($temp > -273.15)} {
        error "temperature $temp C is not above absolute zero"
    }
    expr {$vrefsize::boltzmann_over_q * ($temp + 273.15)}
}

# Subthreshold drop of a diode-connected stack device against the zero-Vgs
# source: m*VT*ln of the ratio of their current densities per unit.
proc vreftrace::drop_term {m temp current units source_current source_units} {
    if {![vrefsize::is_number $m]} {
        error "m is not a number: '$m'"
    }
    if {!($m >= 1.0 && $m < 4.0)} {
        error "slope factor m = $m lies outside 1 to 4"
    }
    positive current $current
    positive units $units
    positive "source current" $source_current
    positive "source units" $source_units
    set ratio [expr {(double($current) / $units) / (double($source_current) / $source_units)}]
    expr {$m * [thermal_voltage $temp] * log($ratio)}
}

# D1's Vbe from its own slope at the 27 C current (fixed) and VT*ln of the
# change of its current since 27 C.
proc vreftrace::vbe_term {fixed temp current reference} {
    if {![vrefsize::is_number $fixed]} {
        error "Vbe at the fixed current is not a number: '$fixed'"
    }
    if {!($fixed > 0.1 && $fixed < 1.0)} {
        error "Vbe at the fixed current is $fixed V, not a forward Vbe"
    }
    positive current $current
    positive "reference current" $reference
    expr {$fixed + [thermal_voltage $temp] * log(double($current) / $reference)}
}

# One guarded point against its hand terms. The record must carry the
# channel currents i_m3 to i_m6 and D1's emitter current i_d1.
proc vreftrace::row {record m fixed reference sizes} {
    variable stack
    foreach key {temp vref n1 n2 n3 nc2 i_m3 i_m4 i_m5 i_m6 i_d1} {
        if {![dict exists $record $key]} {
            error "the point lacks $key"
        }
        if {![vrefsize::is_number [dict get $record $key]]} {
            error "the point's $key is not a number: '[dict get $record $key]'"
        }
    }
    set temp [dict get $record temp]
    set source [dict get $record i_m3]
    set row [dict create temp $temp vref [dict get $record vref] \
        vds3 [expr {[dict get $record nc2] - [dict get $record vref]}]]
    foreach {device upper lower} $stack {
        set drop [expr {[dict get $record $upper] - [dict get $record $lower]}]
        set hand [drop_term $m $temp [dict get $record i_$device] [dict get $sizes $device] $source [dict get $sizes m3]]
        dict set row $device [list $drop $hand [expr {$drop - $hand}]]
    }
    set vbe [dict get $record n3]
    set expected [vbe_term $fixed $temp [dict get $record i_d1] $reference]
    dict set row d1 [list $vbe $expected [expr {$vbe - $expected}]]
    dict set row fixed $fixed
    return $row
}

# Changes of every term from the cold row to the warm one.
proc vreftrace::totals {cold warm} {
    variable terms
    set result [dict create vref [expr {[dict get $warm vref] - [dict get $cold vref]}]]
    foreach term $terms {
        dict set result $term [lmap a [dict get $warm $term] b [dict get $cold $term] {expr {$a - $b}}]
    }
    dict set result own [expr {[dict get $warm fixed] - [dict get $cold fixed]}]
    dict set result current [expr {[lindex [dict get $result d1] 1] - [dict get $result own]}]
    return $result
}

# D1's ideality over the span: the part of its Vbe change that its own slope
# at the fixed current does not give, over VT*ln of the current change.
proc vreftrace::ideality {change own current} {
    foreach {name value} [list change $change "own slope" $own "current term" $current] {
        if {![vrefsize::is_number $value]} {
            error "$name is not a number: '$value'"
        }
    }
    if {abs($current) < 1e-4} {
        error "the current term [format %.3g $current] V is under 0.1 mV, too small for an ideality"
    }
    expr {($change - $own) / $current}
}

# The name whose value is greatest in magnitude.
proc vreftrace::greatest {values} {
    if {[dict size $values] == 0} {
        error "no term to compare"
    }
    set best ""
    dict for {name value} $values {
        if {![vrefsize::is_number $value]} {
            error "term $name has no figure: '$value'"
        }
        if {$best eq "" || abs($value) > abs($most)} {
            set best $name
            set most $value
        }
    }
    list $best $most
}

# Curvature left once a tilt is taken out: the greatest distance of a curve
# (temp -> value) from the chord through its coldest and warmest points.
# Returns that temperature and the distance, value above chord positive.
proc vreftrace::bow {curve} {
    if {[dict size $curve] < 3} {
        error "a bow needs three points or more, got [dict size $curve]"
    }
    dict for {temp value} $curve {
        foreach {name number} [list temperature $temp value $value] {
            if {![vrefsize::is_number $number]} {
                error "$name is not a number: '$number'"
            }
        }
    }
    set temps [lsort -real [dict keys $curve]]
    set cold [lindex $temps 0]
    set warm [lindex $temps end]
    set slope [expr {([dict get $curve $warm] - [dict get $curve $cold]) / double($warm - $cold)}]
    set best ""
    foreach temp $temps {
        set distance [expr {[dict get $curve $temp] - [dict get $curve $cold] - $slope * ($temp - $cold)}]
        if {$best eq "" || abs($distance) > abs($most)} {
            set best $temp
            set most $distance
        }
    }
    list $best $most
}

proc vreftrace::sizes {params} {
    vrefsize::need $params {m3_fingers m3_rows stack_fingers}
    set stack [dict get $params stack_fingers]
    dict create m3 [expr {[dict get $params m3_fingers] * [dict get $params m3_rows]}] m4 $stack m5 $stack m6 $stack
}

# DECKS
# The walk of the sizing, with each device's channel current and D1's emitter
# current added to every operating point and to every settled transient.
proc vreftrace::probe_fields {params} {
    set fields {}
    foreach device {m3 m4 m5 m6} {
        lappend fields i_$device "@m.xdut.x$device.msky130_fd_pr__nfet_g5v0d10v5\[id\]"
    }
    set d1 [string tolower [dict get $params d1_model]]
    lappend fields i_d1 "@q.xdut.xd1.q$d1\[ie\]" ib_d1 "@q.xdut.xd1.q$d1\[ib\]"
}

# A settled transient gives VREF as a mean over its last 20 s, so its last
# sample (vref_last) is kept as well, at the instant of the device currents.
proc vreftrace::add_probes {deck fields count} {
    set lets ""
    set echoes ""
    foreach {field probe} $fields {
        append lets "let value = 1e3\nlet value = $probe\nset got_$field = \$&value\n"
        append echoes " $field=\$got_$field"
    }
    set last "let value = 1e3\nlet value = v(vref)\[length(v(vref))-1\]\nset got_vref_last = \$&value\n"
    set totals {}
    foreach {anchor kind extra echo} [list \
        "let value = i(vddmeter)\nset idd = \$&value" point "" $echoes \
        "let value = i(vddmeter)\[length(v(vref))-1\]\nset idd = \$&value" settle $last "$echoes vref_last=\$got_vref_last"] {
        set found [regexp -all -- "***=$anchor" $deck]
        set deck [string map [list $anchor "$lets$extra$anchor"] $deck]
        set echoed [regsub -all -line "^(echo \"$kind \[^\"\]*)\"\$" $deck "\\1$echo\"" deck]
        lappend totals $found $echoed
    }
    lassign $totals points point_lines settles settle_lines
    if {$points != $count || $point_lines != $count || $settles != $count - 1 || $settle_lines != $count - 1} {
        error "the walk deck holds $points and $settles current probes and $point_lines and $settle_lines echo lines, not $count points"
    }
    return $deck
}

proc vreftrace::walk_deck {params corner model} {
    variable vdd
    variable cold
    set deck [vrefsize::trial_deck $params [dict create corner $corner vdd $vdd model $model temps [list $cold]]]
    add_probes $deck [probe_fields $params] [expr {1 + [llength $cold]}]
}

# READING
# Each point is guarded on its own, as the sizing guards a walk, so that one
# failed point leaves the others. Returns temp -> record, and the failures.
proc vreftrace::guarded {text dir} {
    variable cold
    variable high
    if {[string match "run failed: *" $text]} {
        return [list {} [list "the walk: [string range $text 12 end]"]]
    }
    set points [vrefsize::points $text]
    set settles [vrefsize::settles $text]
    set kept [dict create]
    set failures {}
    foreach temp [concat $high $cold] {
        if {![dict exists $points $temp]} {
            lappend failures "$temp C: no point printed"
            continue
        }
        if {[catch {vrefsize::choose [dict create $temp [dict get $points $temp]] $settles $dir} chosen]} {
            lappend failures [regsub {^guards failed in [^:]*: } $chosen ""]
            continue
        }
        dict set kept $temp [lindex $chosen 0 1]
    }
    list $kept $failures
}

# The unit's slope factor m and its diode-connected offset vlow (the Vgs
# that passes its own zero-Vgs current), temp -> {m vlow}.
proc vreftrace::unit_figures {text corner temps} {
    set lines [vrefsize::records $text unit {temp izero vlow vhigh}]
    set result [dict create]
    foreach temp $temps {
        if {![dict exists $lines $temp]} {
            error "unit run at $corner printed no line for $temp C"
        }
        dict with lines $temp {}
        set m [vrefsize::slope_factor $vlow $vhigh $temp]
        if {!($m >= 1.0 && $m < 4.0)} {
            error "unit at $corner and $temp C gives slope factor [format %.3f $m]"
        }
        dict set result $temp [list $m $vlow]
    }
    return $result
}

proc vreftrace::diode_vbe {text temps} {
    set lines [vrefsize::records $text diode {temp current vbe}]
    set result [dict create]
    foreach temp $temps {
        if {![dict exists $lines $temp]} {
            error "diode run printed no line for $temp C"
        }
        dict set result $temp [dict get $lines $temp vbe]
    }
    return $result
}

# PRINTING
proc vreftrace::millivolts {value} {
    format %+8.2f [expr {1000 * $value}]
}

proc vreftrace::table {rows failures} {
    variable terms
    set lines [list [format "%5s %8s %6s | %-26s | %-26s | %-26s | %-26s | %s" temp VREF "Vds3" \
        "M4 drop, hand, departs" "M5 drop, hand, departs" "M6 drop, hand, departs" "Vbe, expected, departs" source]]
    dict for {temp row} $rows {
        set line [format "%5s %8.2f %6.1f" $temp [expr {1000 * [dict get $row vref]}] [expr {1000 * [dict get $row vds3]}]]
        foreach term $terms {
            lassign [dict get $row $term] value hand difference
            append line [format " | %8.2f %8.2f %8.2f" [expr {1000 * $value}] [expr {1000 * $hand}] [expr {1000 * $difference}]]
        }
        lappend lines "$line | [dict get $row source]"
    }
    foreach failure $failures {
        lappend lines "failed $failure"
    }
    join $lines \n
}

# Offset is the change of the unit's vlow, and bases the share of D1's
# emitter current that leaves by its base, cold and warm.
proc vreftrace::report_totals {totals offset bases low} {
    variable high
    set names {m4 "M4 drop" m5 "M5 drop" m6 "M6 drop" d1 "D1 Vbe"}
    set lines [list "totals from $low C to $high C, mV: VREF [millivolts [dict get $totals vref]]"]
    foreach term {m4 m5 m6 d1} {
        lassign [dict get $totals $term] value hand difference
        lappend lines "  [format %-8s [dict get $names $term]] [millivolts $value], hand [millivolts $hand], departs [millivolts $difference]"
    }
    lappend lines "  the unit's diode-connected offset (vlow) changes by [string trim [millivolts $offset]] mV"
    lassign [dict get $totals d1] change
    lappend lines [format "  D1: own slope at the %s C current %s mV, VT*ln of the current %s mV, effective ideality %.3f" $high \
        [string trim [millivolts [dict get $totals own]]] [string trim [millivolts [dict get $totals current]]] \
        [ideality $change [dict get $totals own] [dict get $totals current]]]
    lappend lines [format "  D1's base current is %.1f %% of its emitter current at %s C and %.1f %% at %s C" \
        [expr {100 * [lindex $bases 1]}] $high [expr {100 * [lindex $bases 0]}] $low]
    set departures [dict create]
    foreach term {m4 m5 m6 d1} {
        dict set departures [dict get $names $term] [lindex [dict get $totals $term] 2]
    }
    lassign [greatest $departures] name value
    lappend lines "departs most: $name, [string trim [millivolts $value]] mV from its hand value"
    join $lines \n
}

# MAIN
# A walk folder is kept when its deck is the one asked for and its log holds
# a point line at every temperature, so an interrupted run leaves nothing.
proc vreftrace::finished {dir deck count} {
    foreach name {deck.spice run.log} {
        if {![file exists [file join $dir $name]]} {
            return 0
        }
    }
    set handle [open [file join $dir deck.spice]]
    set kept [read $handle]
    close $handle
    set handle [open [file join $dir run.log]]
    set text [read $handle]
    close $handle
    expr {[string trimright $kept] eq [string trimright $deck] && [regexp -all -line {^point temp=} $text] == $count}
}

proc vreftrace::main {{resume 0}} {
    variable params_path
    variable base
    variable corners
    variable models
    variable cold
    variable high
    variable low
    variable seconds
    set params [vrefsize::read_params $params_path]
    set sizes [sizes $params]
    set temps [concat $high $cold]
    puts "sizing/trace/before.params at $vreftrace::vdd V, M3 [dict get $sizes m3] units, each stack device [dict get $sizes m4] units, points at [join $temps { }] C"

    # WALKS AND UNIT
    # The walks with device junctions and no overlay settle slowest, fs
    # slowest of all, so they start first.
    # With --resume, a finished walk of an earlier run is read again instead
    # of being run, and the output names it.
    set jobs {}
    set texts [dict create]
    foreach model [concat junctions [lsearch -all -inline -not -exact $models junctions]] {
        foreach corner [lreverse $corners] {
            set dir [file join $base $model-$corner]
            set deck [walk_deck $params $corner $model]
            if {$resume && [finished $dir $deck [llength $temps]]} {
                set handle [open [file join $dir run.log]]
                dict set texts $dir [read $handle]
                close $handle
                puts "walk $model at $corner: kept from an earlier run ([clock format [file mtime [file join $dir run.log]] -format {%Y-%m-%d %H:%M} -gmt 1] UTC)"
                continue
            }
            lappend jobs $dir $deck
        }
    }
    foreach corner $corners {
        lappend jobs [file join $base unit-$corner] [vrefsize::unit_deck $params $corner $temps 0.2]
    }
    set texts [dict merge $texts [vrefsize::run_all $jobs "" $seconds 1]]
    set units [dict create]
    foreach corner $corners {
        set text [dict get $texts [file join $base unit-$corner]]
        if {[string match "run failed: *" $text]} {
            error "unit run at $corner: [string range $text 12 end]"
        }
        dict set units $corner [unit_figures $text $corner $temps]
        puts "unit $corner at [join $temps { }] C"
        puts "  m:           [join [lmap temp $temps {format %.3f [lindex [dict get $units $corner $temp] 0]}] { }]"
        puts "  vlow, mV:    [join [lmap temp $temps {format %.2f [expr {1000 * [lindex [dict get $units $corner $temp] 1]}]}] { }]"
    }

    # DIODE AT THE 27 C CURRENT
    set walks [dict create]
    set jobs {}
    foreach corner $corners {
        foreach model $models {
            set dir [file join $base $model-$corner]
            dict set walks $corner $model [guarded [dict get $texts $dir] $dir]
            set kept [lindex [dict get $walks $corner $model] 0]
            if {![dict exists $kept $high]} continue
            set reference [positive "D1's current at $high C" [dict get $kept $high i_d1]]
            set currents {}
            foreach temp $temps {
                lappend currents $temp $reference
            }
            lappend jobs [file join $base diode-$model-$corner] [vrefsize::diode_deck $params $corner $currents]
        }
    }
    set diodes [vrefsize::run_all $jobs "" 300 1]

    # TABLES
    set overall [dict create]
    foreach corner $corners {
        foreach model $models {
            lassign [dict get $walks $corner $model] kept failures
            puts "\n== $corner $model, mV (Vds3 is M3's drain to source)"
            set dir [file join $base diode-$model-$corner]
            if {![dict exists $diodes $dir]} {
                puts [table {} $failures]
                puts "no trace: the point at $high C failed"
                continue
            }
            set text [dict get $diodes $dir]
            if {[string match "run failed: *" $text]} {
                error "diode run for $corner $model: [string range $text 12 end]"
            }
            set fixed [diode_vbe $text $temps]
            set reference [dict get $kept $high i_d1]
            set rows [dict create]
            foreach temp $temps {
                if {![dict exists $kept $temp]} continue
                set record [dict get $kept $temp]
                set mean [dict get $record vref]
                if {[dict get $record source] eq "tran"} {
                    dict set record vref [dict get $record vref_last]
                }
                set row [row $record [lindex [dict get $units $corner $temp] 0] [dict get $fixed $temp] $reference $sizes]
                dict set row base [expr {-[dict get $record ib_d1] / [dict get $record i_d1]}]
                dict set row vref $mean
                dict set row source [dict get $record source]
                dict set rows $temp $row
            }
            puts [table $rows $failures]

            # Where the point at -20 C failed, the totals run from the coldest
            # point kept, and say so.
            set coldest [lindex [lsort -real [dict keys $rows]] 0]
            if {$coldest >= $high} {
                puts "no totals: no point below $high C"
                continue
            }
            set span "$coldest C to $high C"
            if {$coldest != $low} {
                puts "the point at $low C failed, so the totals start at $coldest C"
            }
            set totals [totals [dict get $rows $coldest] [dict get $rows $high]]
            set offset [expr {[lindex [dict get $units $corner $high] 1] - [lindex [dict get $units $corner $coldest] 1]}]
            set bases [list [dict get $rows $coldest base] [dict get $rows $high base]]
            puts [report_totals $totals $offset $bases $coldest]
            foreach term {m4 m5 m6 d1} name {"M4 drop" "M5 drop" "M6 drop" "D1 Vbe"} {
                dict set overall "$name at $corner $model ($span)" [lindex [dict get $totals $term] 2]
            }
            if {[dict size $rows] < 3} continue
            set parts {}
            foreach {label key index} {VREF vref "" "M4 departs" m4 2 "D1 departs" d1 2} {
                set curve [dict map {temp row} $rows {
                    expr {$index eq "" ? [dict get $row $key] : [lindex [dict get $row $key] $index]}
                }]
                lassign [bow $curve] temp distance
                lappend parts "$label [string trim [millivolts $distance]] mV at $temp C"
            }
            puts "bow from the chord of $coldest C and $high C: [join $parts {, }]"
        }
    }
    if {[dict size $overall]} {
        lassign [greatest $overall] name value
        puts [format "\nlargest departure from a hand value: %s, %+.2f mV" $name [expr {1000 * $value}]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    vreftrace::main [expr {"--resume" in $::argv}]
}
