#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests specmatch]
set datasheet [file join $root cace vref.yaml]
set limits [file join $root signoff vref.limits.toml]
set config [file join $root signoff vref.toml]
set templates [file join $root cace templates]
source [file join $root tests helpers.tcl]
source [file join $root tools specmatch.tcl]

file delete -force $work
file mkdir $work

# COPIES
# A copy of a real file in which the first old after the first anchor is
# replaced. An edit that finds nothing to replace is an error, so a case
# never passes on an unchanged copy.
proc edited {source name anchor old new} {
    global work
    set text [read_text $source]
    set start [string first $anchor $text]
    if {$start < 0} {
        error "[file tail $source] has no '$anchor'"
    }
    set at [string first $old $text $start]
    if {$at < 0} {
        error "[file tail $source] has no '$old' after '$anchor'"
    }
    set path [file join $work $name [file tail $source]]
    write_text $path [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    return $path
}

proc compared {args} {
    global datasheet limits config templates
    set paths [dict merge [dict create datasheet $datasheet limits $limits config $config templates $templates] $args]
    specmatch::compare {*}[lmap key {datasheet limits config templates} {dict get $paths $key}]
}

# Each group of fragments must stand together in one mismatch.
proc mismatched {result args} {
    set mismatches [dict get $result mismatches]
    if {![llength $mismatches]} {
        error "no mismatch"
    }
    foreach fragments $args {
        set found 0
        foreach mismatch $mismatches {
            set missing [lmap fragment $fragments {expr {[string first $fragment $mismatch] < 0 ? $fragment : [continue]}}]
            if {![llength $missing]} {
                set found 1
            }
        }
        if {!$found} {
            error "no mismatch with [join $fragments { and }] in: [join $mismatches {; }]"
        }
    }
    join $mismatches "; "
}

proc line_of {path fragment} {
    set number [lsearch [split [read_text $path] \n] *$fragment*]
    if {$number < 0} {
        error "[file tail $path] has no '$fragment'"
    }
    expr {$number + 1}
}

# REAL FILES
set real [compared]

check real_files_match {
    if {[llength [dict get $real mismatches]]} {
        error [join [dict get $real mismatches] "; "]
    }
    if {[llength [dict get $real unbuilt]]} {
        error "decks not built: [dict get $real unbuilt]"
    }
    format "%d rows equal, every deck built" [dict get $real rows]
}

# Every row of an unbuilt bench must be pending with a reason that names its
# deck as not built: a binding row as vref:spec:ROW, and a stretch row, which
# gates nothing in signoff, as the project's own plan:bench:BENCH.
check unbuilt_rows_pending {
    set pending [dict create]
    foreach line [split [read_text [file join $root signoff pending]] \n] {
        if {[regexp {^(\S+)\s+(.*)$} $line -> item reason]} {
            dict set pending $item $reason
        }
    }
    set benches [dict get [specrun::read_config $config] benches]
    set problems {}
    set seen {}
    foreach row [dict get [specrun::read_datasheet $datasheet] rows] {
        set bench [dict get $row bench]
        if {$bench ni [dict get $real unbuilt]} continue
        set item [expr {[dict get $row stretch] ? "plan:bench:$bench" : "vref:spec:[dict get $row name]"}]
        set deck [dict get $benches $bench deck]
        if {![dict exists $pending $item]} {
            lappend problems "no $item for $deck"
        } elseif {[string first $deck [dict get $pending $item]] < 0 || [string first "not built" [dict get $pending $item]] < 0} {
            lappend problems "$item does not say that $deck is not built"
        } else {
            lappend seen $item
        }
    }
    if {[llength $problems]} {
        error [join $problems "; "]
    }
    join $seen ", "
}

check main_prints_the_count {
    set output [exec tclsh [file join $root tools specmatch.tcl]]
    foreach line [list "specmatch: [dict get $real rows] rows equal" "specmatch: every deck is built"] {
        if {[string first $line $output] < 0} {
            error "printed '$output'"
        }
    }
    string map {\n " | "} $output
}

check main_fails_on_a_mismatch {
    set copy [edited $datasheet main "\n  line:\n" "value: 1.0" "value: 2.0"]
    if {![catch {exec tclsh [file join $root tools specmatch.tcl] --datasheet $copy} output]} {
        error "exit 0 with '$output'"
    }
    if {![string match "*row line:*specmatch: 1 mismatches*" $output]} {
        error "printed '$output'"
    }
    set lines [split $output \n]
    join [lrange $lines 0 1] " | "
}

check main_fails_on_a_missing_file {
    if {![catch {exec tclsh [file join $root tools specmatch.tcl] --limits [file join $work absent vref.limits.toml]} output]} {
        error "exit 0 with '$output'"
    }
    if {[string first "no file" $output] < 0} {
        error "printed '$output'"
    }
    lindex [split $output \n] 0
}

# DATASHEET COPIES
check datasheet_figure_renamed {
    set copy [edited $datasheet figure "\n  idd:\n" "idd_na:" "idd_pa:"]
    mismatched [compared datasheet $copy] {"row idd:" idd.idd_na idd.idd_pa} {"row idd:" idd_pa "bench idd prints"}
}

check datasheet_limit_changed {
    set copy [edited $datasheet limit "\n  tc:\n" "value: 150" "value: 151"]
    mismatched [compared datasheet $copy] {"row tc:" limit 150 151}
}

check datasheet_stretch_cleared {
    set copy [edited $datasheet stretch "\n  tc150:\n" "stretch: true" "stretch: false"]
    mismatched [compared datasheet $copy] {"row tc150:" stretch true false}
}

check datasheet_row_missing {
    set text [read_text $datasheet]
    set start [string first "\n  line:\n" $text]
    set end [string first "\n  idd:\n" $text]
    if {$start < 0 || $end < $start} {
        error "the datasheet has no line row ahead of idd"
    }
    set copy [file join $work missing vref.yaml]
    write_text $copy [string replace $text $start $end]
    mismatched [compared datasheet $copy] {"row line" "not in the datasheet"}
}

check datasheet_unit_changed {
    set copy [edited $datasheet unit "\n  idd:\n" "(nA)" "(pA)"]
    mismatched [compared datasheet $copy] {"row idd:" unit nA pA}
}

check datasheet_temperature_changed {
    set copy [edited $datasheet temperature "\n  idd125:\n" "enumerate: \[125\]" "enumerate: \[150\]"]
    mismatched [compared datasheet $copy] {"row idd125:" temperature "125 C" "150 C"}
}

check datasheet_samples_at_more_corners {
    set copy [edited $datasheet samples "\n  spread:\n" "enumerate: \[tt\]" "enumerate: \[tt, ss\]"]
    mismatched [compared datasheet $copy] {"row spread:" "corner set" "ss, tt"}
}

check datasheet_missing_refused {
    refused {compared datasheet [file join $work absent vref.yaml]} {"no datasheet" absent}
}

check limits_and_config_missing_refused {
    set first [refused {compared limits [file join $work absent vref.limits.toml]} {"no file" absent}]
    set second [refused {compared config [file join $work absent vref.toml]} {"no file" absent}]
    format "%s; %s" $first $second
}

# LIMITS COPIES
check limits_figure_renamed {
    set copy [edited $limits figure {name = "idd"} {"idd.idd_na"} {"idd.idd_pa"}]
    mismatched [compared limits $copy] {"row idd:" idd.idd_pa idd.idd_na}
}

check limits_limit_changed {
    set copy [edited $limits limit {name = "idd125"} "max = 20" "max = 25"]
    mismatched [compared limits $copy] {"row idd125:" limit 25 20}
}

check limits_stretch_dropped {
    set copy [edited $limits stretch {name = "psrr"} "stretch = true\n" ""]
    mismatched [compared limits $copy] {"row psrr:" stretch false true}
}

check limits_about_changed {
    set copy [edited $limits about {name = "startup"} "1 ms ramp" "2 ms ramp"]
    mismatched [compared limits $copy] {"row startup:" "about text" "2 ms ramp" "1 ms ramp"}
}

check limits_supply_moved {
    set copy [edited $limits supply {name = "startup"} "vdd = 1.5" "vdd = 1.8"]
    mismatched [compared limits $copy] {"row startup:" supply "1.8 V" "1.5 V"}
}

check limits_corner_supplies_differ {
    set copy [edited $limits supplies {name = "ff"} "vdd = 3.3" "vdd = 5.0"]
    mismatched [compared limits $copy] {"default conditions" "3.3, 5.0 V" "cannot write"} {"row tc:" "3.3, 5.0 V" "cannot write"}
}

check limits_garbled_refused {
    set number [line_of $limits {about = "supply current at 27 C"}]
    set copy [edited $limits garbled {name = "idd"} {"supply current at 27 C"} {"supply current at 27 C}]
    refused {compared limits $copy} [list "line $number:" "a string is not closed"]
}

# CONFIGURATION COPIES
check config_post_prints_other_names {
    set copy [edited $config post {name = "idd"} "vref_figures.tcl idd" "vref_figures.tcl line"]
    mismatched [compared config $copy] {"row idd:" idd_na line_pct_v} {"bench idd prints line_pct_v"}
}

check config_post_failing_refused {
    set copy [edited $config failing {name = "idd"} "vref_figures.tcl idd" "vref_figures.tcl nostage"]
    refused {compared config $copy} {"bench idd" failed nostage}
}

check config_bench_missing {
    set copy [edited $config bench {name = "line"} {name = "line"} {name = "line_dc"}]
    mismatched [compared config $copy] {"bench line" "row line" "no \[\[bench\]\] entry"}
}

# TEMPLATE COPIES
# A copy of the templates folder in which one template is edited.
proc templates_with {name template anchor old new} {
    global work templates
    set folder [file join $work $name templates]
    file mkdir $folder
    foreach path [glob [file join $templates *.sch]] {
        file copy -force $path $folder
    }
    set copy [edited [file join $templates $template] $name $anchor $old $new]
    file copy -force $copy [file join $folder $template]
    return $folder
}

check template_option_differs {
    set folder [templates_with options idd.sch ".option" "gmin=1e-18" "gmin=1e-15"]
    mismatched [compared templates $folder] {"bench idd:" idd.sch "gmin=1e-15 abstol=1e-18" "gmin=1e-18 abstol=1e-18"}
}

# The mc template's seed line passes alone, and fails with a solver option in it.
check template_seed_line_holds_the_seed_alone {
    set folder [templates_with seed mc.sch ".option seed" "seed=CACE\\{iterations\\}" "seed=CACE\\{iterations\\} gmin=1e-15"]
    mismatched [compared templates $folder] {"bench mc:" mc.sch "seed=CACE\\{iterations\\} gmin=1e-15" "gmin=1e-18 abstol=1e-18"}
}

check template_includes_other_deck {
    set folder [templates_with include line.sch "benches/CACE" "CACE\\{filename\\}.spice" "tc.spice"]
    mismatched [compared templates $folder] {"bench line:" line.sch "benches/line.spice"}
}

# DECK TEXT
check deck_names_from_own_lines {
    set names [specmatch::deck_names [file join $root tests cases specmatch_deck.spice]]
    if {$names ne {half_pct half_v out_avg out_max ratio}} {
        error "read $names"
    }
    join $names ", "
}

# TOML READER
check toml_reads_real_limits {
    set table [toml::read_file $limits]
    set corners [llength [dict get $table corner]]
    set rows [llength [dict get $table spec]]
    if {$corners != 5 || $rows != 9} {
        error "$corners corners and $rows rows"
    }
    format "%d corners, %d rows" $corners $rows
}

check toml_refuses_garbled_lines {
    set head "\[\[spec\]\]\nname = \"tc\"\n"
    foreach {body fragment} {
        {about = "box-method temperature coefficient}  "a string is not closed"
        {corners = ["ss", "tt"}                       "an array is not closed"
        {name = "tc150"}                              "key name is given twice"
        {max = 150 ppm}                               "text after the value"
        {max is 150}                                  "unread line"
        {max =}                                       "a value is missing"
    } {
        refused {toml::parse "$head$body\nunit = \"ppm/C\"\n"} [list "line 3:" $fragment]
    }
    set result "refused at line 3: an open string, an open array, a repeated key, text after a value, an unread line, a missing value"
}

finish "specmatch test"
