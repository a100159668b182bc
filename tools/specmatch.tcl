#!/usr/bin/env tclsh

set specmatch_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $specmatch_root tools specrun.tcl]

namespace eval specmatch {
    variable root $::specmatch_root
    variable typical_process tt  ;# where signoff draws mismatch samples
}

# LIMITS
# Returns corners and rows of the locked table. A row that signoff itself
# would refuse is an error here, because nothing can be compared against it.
proc specmatch::read_limits {path} {
    set table [toml::read_file $path]
    foreach key {corner spec} {
        if {![dict exists $table $key] || ![llength [dict get $table $key]]} {
            error "$path has no \[\[$key\]\]"
        }
    }
    set names {}
    foreach corner [dict get $table corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "$path: corner [dict get $corner name] has $key '[dict get $corner $key]'"
            }
        }
        if {[dict get $corner name] in $names} {
            error "$path: corner [dict get $corner name] is given twice"
        }
        lappend names [dict get $corner name]
    }
    foreach row [dict get $table spec] {
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                error "$path: a row has no $key"
            }
        }
        set name [dict get $row name]
        foreach key {min max} {
            if {[dict exists $row $key] && ![string is double -strict [dict get $row $key]]} {
                error "$path: row $name has $key '[dict get $row $key]'"
            }
        }
        if {[dict exists $row stretch] && [dict get $row stretch] ni {0 1}} {
            error "$path: row $name has stretch '[dict get $row stretch]'"
        }
    }
    dict create corners [dict get $table corner] rows [dict get $table spec]
}

# CONDITIONS
proc specmatch::numbers_equal {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a [lsort -real $first] b [lsort -real $second] {
        if {$a != $b} {
            return 0
        }
    }
    return 1
}

proc specmatch::distinct {values} {
    set result {}
    foreach value $values {
        if {[lsearch -real $result $value] < 0} {
            lappend result $value
        }
    }
    return $result
}

proc specmatch::listed {values} {
    expr {[llength $values] ? [join $values ", "] : "none"}
}

# The processes, temperatures and supplies at which signoff runs a locked row,
# or a sentence where the datasheet cannot write them.
proc specmatch::lock_conditions {limits row} {
    variable typical_process
    set name [dict get $row name]
    set corners [dict get $limits corners]
    set problems {}

    # A row with samples and no corners of its own runs at the typical corner only.
    if {[dict exists $row corners]} {
        set named [dict create]
        foreach corner $corners {
            dict set named [dict get $corner name] $corner
        }
        set chosen {}
        foreach wanted [dict get $row corners] {
            if {![dict exists $named $wanted]} {
                lappend problems "row $name: its corner $wanted is no \[\[corner\]\] of the limits"
                continue
            }
            lappend chosen [dict get $named $wanted]
        }
    } elseif {[dict exists $row samples]} {
        set chosen [lmap corner $corners {expr {[dict get $corner process] eq $typical_process ? $corner : [continue]}}]
        if {![llength $chosen]} {
            lappend problems "row $name: the limits draw samples but have no $typical_process corner"
        }
    } else {
        set chosen $corners
    }
    set processes [lsort -unique [lmap corner $chosen {dict get $corner process}]]

    set at [expr {[dict exists $row at] ? [dict get $row at] : {}}]
    if {[catch {dict size $at}]} {
        error "row $name: at '$at' in the limits is not a table"
    }
    foreach key [dict keys $at] {
        if {$key ni {vdd temp}} {
            lappend problems "row $name: the limits set $key, and the datasheet has no such condition"
        }
    }
    set result [dict create processes $processes]
    foreach {key word unit} {vdd supplies V temp temperatures C} {
        if {[dict exists $at $key]} {
            set values [dict get $at $key]
            foreach value $values {
                if {![string is double -strict $value]} {
                    error "row $name: at $key '$value' in the limits is not a number"
                }
            }
        } else {
            set values [distinct [lmap corner $chosen {dict get $corner $key}]]
            if {[llength $values] > 1} {
                lappend problems "row $name: the corners of the limits run at $word [join $values {, }] $unit, which one datasheet row cannot write"
                set values {}
            }
        }
        dict set result $key $values
    }
    dict set result problems $problems
    return $result
}

# The lock's corners must agree with the datasheet's default conditions.
proc specmatch::default_problems {limits sheet} {
    set corners [dict get $limits corners]
    set problems {}
    set processes [lsort -unique [lmap corner $corners {dict get $corner process}]]
    if {[lsort [dict get $sheet corners]] ne $processes} {
        lappend problems "default conditions: the corners are [listed $processes] in the limits and [listed [dict get $sheet corners]] in the datasheet"
    }
    foreach {key sheet_key word unit} {vdd vdds supply V temp temps temperature C} {
        set values [distinct [lmap corner $corners {dict get $corner $key}]]
        if {[llength $values] > 1} {
            lappend problems "default conditions: the corners of the limits run at [join $values {, }] $unit, which the datasheet's one typical $word cannot write"
        } elseif {![numbers_equal $values [dict get $sheet $sheet_key]]} {
            lappend problems "default conditions: the $word is [listed $values] $unit in the limits and [listed [dict get $sheet $sheet_key]] $unit in the datasheet"
        }
    }
    return $problems
}

# ROWS
proc specmatch::differ {name what locked written} {
    return "row $name: $what is [expr {$locked eq "" ? "empty" : $locked}] in the limits and [expr {$written eq "" ? "empty" : $written}] in the datasheet"
}

proc specmatch::row_problems {limits sheet lock row} {
    set name [dict get $row name]
    set problems {}

    # FIGURE
    set figure [dict get $lock figure]
    if {[dict get $row bench] eq ""} {
        set cell [dict get $sheet name]
        if {$figure ne "$cell.area_um2"} {
            lappend problems [differ $name "the figure" $figure "$cell.area_um2 (magic_area on $cell)"]
        }
        if {[dict get $row figure] ne "area"} {
            lappend problems "row $name: the magic_area spec key is [dict get $row figure] in the datasheet, where area_um2 in the limits needs area"
        }
    } elseif {$figure ne "[dict get $row bench].[dict get $row figure]"} {
        lappend problems [differ $name "the figure" $figure "[dict get $row bench].[dict get $row figure]"]
    }

    # BOUND
    set kinds [lmap kind {min max} {expr {[dict exists $lock $kind] ? $kind : [continue]}}]
    if {$kinds ne [list [dict get $row kind]]} {
        lappend problems [differ $name "the bound" [expr {[llength $kinds] ? [join $kinds " and "] : "none"}] [dict get $row kind]]
    } elseif {[dict get $lock $kinds] != [dict get $row limit]} {
        lappend problems [differ $name "the $kinds limit" [dict get $lock $kinds] [dict get $row limit]]
    }

    # FLAGS
    set stretch [expr {[dict exists $lock stretch] ? [dict get $lock stretch] : 0}]
    if {$stretch != [dict get $row stretch]} {
        lappend problems [differ $name "stretch" [expr {$stretch ? "true" : "false"}] [expr {[dict get $row stretch] ? "true" : "false"}]]
    }
    set samples [expr {[dict exists $lock samples] ? [dict get $lock samples] : 0}]
    if {$samples != [dict get $row samples]} {
        lappend problems [differ $name "samples" $samples [dict get $row samples]]
    }
    set statistic [expr {[dict exists $lock statistic] ? [dict get $lock statistic] : ""}]
    if {$statistic ne [dict get $row statistic]} {
        lappend problems [differ $name "the statistic" $statistic [dict get $row statistic]]
    }

    # CONDITIONS
    set conditions [lock_conditions $limits $lock]
    lappend problems {*}[dict get $conditions problems]
    if {[dict get $conditions processes] ne [lsort [dict get $row corners]]} {
        lappend problems [differ $name "the corner set" [listed [dict get $conditions processes]] [listed [lsort [dict get $row corners]]]]
    }
    foreach {key sheet_key word unit} {vdd vdds supply V temp temps temperature C} {
        set values [dict get $conditions $key]
        if {[llength $values] && ![numbers_equal $values [dict get $row $sheet_key]]} {
            lappend problems [differ $name "the $word" "[listed $values] $unit" "[listed [dict get $row $sheet_key]] $unit"]
        }
    }

    # WORDS
    set about [expr {[dict exists $lock about] ? [dict get $lock about] : ""}]
    if {$about ne [dict get $row description]} {
        lappend problems [differ $name "the about text" "'$about'" "'[dict get $row description]'"]
    }
    set unit [expr {[dict exists $lock unit] ? [dict get $lock unit] : ""}]
    if {![regexp {\(([^()]*)\)\s*$} [dict get $row display] -> shown]} {
        lappend problems "row $name: the unit is $unit in the limits, and the display '[dict get $row display]' in the datasheet ends with no unit in parentheses"
    } elseif {$unit ne $shown} {
        lappend problems [differ $name "the unit" $unit $shown]
    }
    return $problems
}

# DECKS
# The names that a deck's own text prints as "name = number".
proc specmatch::deck_names {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\*} $line]} continue
        if {[regexp -nocase {^\s*echo\s+"?\s*([A-Za-z_][A-Za-z0-9_]*)\s*=} $line -> name]} {
            lappend names $name
        } elseif {[regexp -nocase {^\s*\.?meas(?:ure)?\s+\S+\s+([A-Za-z_][A-Za-z0-9_]*)} $line -> name]} {
            lappend names $name
        } elseif {[regexp -nocase {^\s*print\s+(.*)$} $line -> words]} {
            foreach word [regexp -all -inline {\S+} $words] {
                if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $word] && [string tolower $word] ni {all col line}} {
                    lappend names $word
                }
            }
        }
    }
    lsort -unique $names
}

# Runs the post command with --names from the project's root, as signoff
# starts it there.
proc specmatch::post_names {bench command} {
    variable root
    set line "cd [specrun::shell_word $root] && $command --names"
    if {[catch {exec sh -c $line 2>@1} output]} {
        regsub {\n?child process exited abnormally$} $output "" output
        error "the post command of bench $bench ($command --names) failed: [string trim $output]"
    }
    set names [regexp -all -inline {\S+} $output]
    foreach name $names {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "the post command of bench $bench ($command --names) printed '[string trim $output]', not figure names"
        }
    }
    if {![llength $names]} {
        error "the post command of bench $bench ($command --names) printed no names"
    }
    lsort -unique $names
}

proc specmatch::resolve {path} {
    variable root
    file normalize [file join $root $path]
}

# The template must include the configured deck and set the configured
# solver options on every .option line. A line that sets the seed alone
# draws a mismatch sample and holds no solver option.
proc specmatch::template_problems {bench deck options templates} {
    variable root
    set path [file join $templates $bench.sch]
    if {![file exists $path]} {
        return [list "bench $bench: its deck $deck is built but there is no template $path"]
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set problems {}
    set includes {}
    set option_lines {}
    foreach line [split $text \n] {
        set line [string trimright [string trim $line] \"]
        if {[regexp -nocase {^\.include\s+(\S+)$} $line -> included]} {
            lappend includes $included
        } elseif {[regexp -nocase {^\.options?\s+seed=\S+$} $line]} {
            continue
        } elseif {[regexp -nocase {^\.options?\s+(.*)$} $line -> values]} {
            lappend option_lines [join [regexp -all -inline {\S+} $values]]
        }
    }
    set mapped [lmap included $includes {
        string map [list "CACE\\{root\\}" $root "CACE{root}" $root "CACE\\{filename\\}" $bench "CACE{filename}" $bench] $included
    }]
    set found [lmap included $mapped {expr {[file normalize $included] eq [resolve $deck] ? $included : [continue]}}]
    if {![llength $found]} {
        lappend problems "bench $bench: template $bench.sch includes [listed $includes], and none of them is the deck $deck of the configuration"
    }

    set wanted [join [regexp -all -inline {\S+} $options]]
    if {![llength $option_lines]} {
        lappend problems "bench $bench: template $bench.sch has no .option line, and the configuration gives '$wanted'"
    }
    foreach values $option_lines {
        if {$values ne $wanted} {
            lappend problems "bench $bench: template $bench.sch sets .option '$values', and the configuration gives '$wanted'"
        }
    }
    return $problems
}

# COMPARISON
proc specmatch::compare {datasheet limits config {templates ""}} {
    variable root
    if {$templates eq ""} {
        set templates [file join $root cace templates]
    }
    set sheet [specrun::read_datasheet $datasheet]
    set lock [read_limits $limits]
    set setup [specrun::read_config $config]
    set mismatches [default_problems $lock $sheet]

    # ROW SETS
    set locked [dict create]
    foreach row [dict get $lock rows] {
        set name [dict get $row name]
        if {[dict exists $locked $name]} {
            lappend mismatches "row $name stands twice in the limits"
        }
        dict set locked $name $row
    }
    set written [dict create]
    foreach row [dict get $sheet rows] {
        dict set written [dict get $row name] $row
    }
    foreach name [dict keys $locked] {
        if {![dict exists $written $name]} {
            lappend mismatches "row $name is in the limits but not in the datasheet"
        }
    }
    foreach name [dict keys $written] {
        if {![dict exists $locked $name]} {
            lappend mismatches "row $name is in the datasheet but not in the limits"
        }
    }

    # ROWS
    foreach row [dict get $sheet rows] {
        set name [dict get $row name]
        if {[dict exists $locked $name]} {
            lappend mismatches {*}[row_problems $lock $sheet [dict get $locked $name] $row]
        }
    }

    # BENCHES
    set figures [dict create]
    foreach row [dict get $sheet rows] {
        if {[dict get $row bench] ne ""} {
            dict lappend figures [dict get $row bench] [list [dict get $row name] [dict get $row figure]]
        }
    }
    set benches [dict get $setup benches]
    set unbuilt {}
    foreach bench [dict keys $figures] {
        if {![dict exists $benches $bench]} {
            set rows [lsort -unique [lmap pair [dict get $figures $bench] {lindex $pair 0}]]
            lappend mismatches "bench $bench of row [join $rows {, row }] has no \[\[bench\]\] entry in the configuration"
        }
    }
    dict for {bench entry} $benches {
        if {![dict exists $figures $bench]} continue
        set deck [dict get $entry deck]
        if {![file exists [resolve $deck]]} {
            lappend unbuilt $bench
            continue
        }
        set names [deck_names [resolve $deck]]
        if {[dict exists $entry post]} {
            set names [lsort -unique [concat $names [post_names $bench [dict get $entry post]]]]
        }
        set used {}
        foreach pair [dict get $figures $bench] {
            lassign $pair name figure
            lappend used $figure
            if {$figure ni $names} {
                lappend mismatches "row $name: figure $figure is not among the names that bench $bench prints ([listed $names])"
            }
        }
        foreach printed $names {
            if {$printed ni $used} {
                lappend mismatches "bench $bench prints $printed, which is the figure of no row of that bench ([listed [lsort -unique $used]])"
            }
        }
        lappend mismatches {*}[template_problems $bench $deck [dict get $setup options] $templates]
    }
    dict create mismatches $mismatches unbuilt $unbuilt rows [dict size $locked]
}

# MAIN
proc specmatch::usage {} {
    return "usage: tclsh tools/specmatch.tcl ?--datasheet PATH? ?--limits PATH? ?--config PATH?"
}

proc specmatch::main {arguments} {
    variable root
    set options [dict create datasheet [file join $root cace vref.yaml] \
        limits [file join $root signoff vref.limits.toml] config [file join $root signoff vref.toml]]
    if {[llength $arguments] % 2} {
        error [usage]
    }
    foreach {key value} $arguments {
        set name [string range $key 2 end]
        if {[string range $key 0 1] ne "--" || ![dict exists $options $name]} {
            error [usage]
        }
        dict set options $name $value
    }
    set result [compare [dict get $options datasheet] [dict get $options limits] [dict get $options config]]
    set mismatches [dict get $result mismatches]
    foreach mismatch $mismatches {
        puts $mismatch
    }
    if {[llength $mismatches]} {
        puts "specmatch: [llength $mismatches] mismatches"
    } else {
        puts "specmatch: [dict get $result rows] rows equal"
    }
    if {[llength [dict get $result unbuilt]]} {
        puts "specmatch: decks not built yet: [join [dict get $result unbuilt] {, }]"
    } else {
        puts "specmatch: every deck is built"
    }
    return [llength $mismatches]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {specmatch::main $::argv} count]} {
        puts stderr "specmatch: $count"
        exit 1
    }
    exit [expr {$count > 0}]
}
