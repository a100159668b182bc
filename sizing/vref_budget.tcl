#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] vref_size.tcl]
if {[info commands ::overlay::check] eq ""} {
    source [file join $vrefsize::root tools overlay.tcl]
}

namespace eval vrefbudget {
    variable root $vrefsize::root
    variable base [file join $root build budget]
    variable params_path [file join $root sizing vref.params]
    variable wells_path [file join $root cells vref wells.spice]
    variable extracted_path [file join $root build extracted vref.spice]
    variable gds_path [file join $root build gds vref.gds]
    variable vdd 3.3
    variable hot 125
    variable workers 3
    variable seconds 300                      ;# a hot walk on the extracted netlist took 19 s at fs
    variable cases {
        schematic-bare      schematic bare
        schematic-pw2nd     schematic pw2nd
        schematic-pw2dn     schematic pw2dn
        extracted-bare      extracted bare
        extracted-pw2nd     extracted pw2nd
        extracted-pw2dn     extracted pw2dn
    }
    variable junction_keys {ad as pd ps}
    variable overlay_models {held_pw2nd held_pw2dn sky130_fd_pr__model__parasitic__diode_ps2dn}
}

# NETLISTS
proc vrefbudget::fresh_netlist {netlist gds} {
    foreach path [list $netlist $gds] {
        if {![file exists $path]} {
            error "no $path"
        }
    }
    if {[file mtime $netlist] < [file mtime $gds]} {
        error "$netlist is older than $gds; run signoff extract signoff/vref.toml vref"
    }
}

# A value may be a plain token, quoted, or in braces with one level of
# braces inside.
proc vrefbudget::strip_junctions {text} {
    variable junction_keys
    set value {(\{([^\{\}]|\{[^\{\}]*\})*\}|'[^']*'|"[^"]*"|[^\s\{'"]+)}
    set pattern "\\s+([join $junction_keys |])\\s*=\\s*$value"
    set lines {}
    set device 0
    foreach line [split $text \n] {
        set first [string index [string trimleft $line] 0]
        if {$first eq "+"} {
            if {$device} {
                regexp {^(\s*\+)(.*)$} $line -> prefix body
                regsub -all -nocase $pattern " $body" "" body
                if {[string trim $body] eq ""} continue
                set line "$prefix[string trimright $body]"
            }
        } elseif {$first ni {* ""}} {
            # A comment or blank line between a card and its continuation
            # does not end the card, as in ngspice.
            set device [string match -nocase {[xm]} $first]
            if {$device} {
                regsub -all -nocase $pattern $line "" line
            }
        }
        lappend lines $line
    }
    join $lines \n
}

# Every ad, as, pd or ps left on a device card, read through the overlay
# check's tokens and not through the stripping's pattern.
proc vrefbudget::junction_leftovers {text} {
    variable junction_keys
    set found {}
    foreach {number card} [overlay::cards $text] {
        set tokens [overlay::tokens $card]
        if {![string match {[xm]*} [lindex $tokens 0]]} continue
        foreach token [lrange $tokens 1 end] {
            if {[regexp {^([a-z]+)=} $token -> key] && $key in $junction_keys} {
                lappend found "line $number $token"
            }
        }
    }
    return $found
}

proc vrefbudget::device_count {text} {
    set count 0
    foreach {number card} [overlay::cards $text] {
        if {[string match {[xm]*} [lindex [overlay::tokens $card] 0]]} {
            incr count
        }
    }
    return $count
}

# DECKS
# The sizing's trial deck, with the sizing's subcircuit and its instance
# swapped for an include of the netlist and an instance of vref. The sinks'
# probes of an overlay deck name the sizing's instances, which the extracted
# netlist lacks, so ngspice repeats the value before them in those fields.
# They are never read here.
proc vrefbudget::deck {params corner model netlist cards} {
    variable vdd
    variable hot
    set vrefsize::overlay_cards $cards
    set options [dict create corner $corner vdd $vdd model $model temps [list [list $hot] {}]]
    set deck [vrefsize::trial_deck $params $options]
    set vrefsize::overlay_cards ""
    if {$netlist eq ""} {
        return $deck
    }
    set subckt [vrefsize::dut_subckt $params [expr {$model ne "bare"}]]
    set dut_line "xdut vdd vref vss vref_trial"
    foreach piece [list $subckt $dut_line] {
        set count [llength [regexp -all -inline -indices ***=$piece $deck]]
        if {$count != 1} {
            error "the $model trial deck at $corner holds '[lindex [split $piece \n] 0]' $count times, not once"
        }
    }
    string map [list $subckt ".include $netlist" $dut_line "xdut vdd vref vss vref"] $deck
}

# The overlay cards the deck places, read from the deck and the netlist it
# includes.
proc vrefbudget::overlay_cards_in {text} {
    variable overlay_models
    set found {}
    foreach {number card} [overlay::cards $text] {
        set tokens [overlay::tokens $card]
        if {[string index [lindex $tokens 0] 0] eq "."} continue
        foreach model $overlay_models {
            if {$model in $tokens} {
                lappend found "line $number '$card'"
                break
            }
        }
    }
    return $found
}

proc vrefbudget::check_deck {name deck netlist_text cards} {
    set placed [overlay_cards_in "$deck\n$netlist_text"]
    if {$cards eq ""} {
        if {[llength $placed]} {
            error "$name places overlay cards: [join $placed {; }]"
        }
        return
    }
    foreach card [split $cards \n] {
        if {[string first $card $deck] < 0} {
            error "$name lacks the drawn overlay card '$card'"
        }
    }
    if {[llength $placed] != [llength [split $cards \n]]} {
        error "$name places [llength $placed] overlay cards, not the [llength [split $cards \n]] of the drawn overlay"
    }
}

# HOT POINT
# Returns status ok with the record, or status failed with the reason.
proc vrefbudget::case_point {text {temp ""}} {
    variable hot
    if {$temp eq ""} {
        set temp $hot
    }
    if {[string match "run failed: *" $text]} {
        return [dict create status failed reason [string range $text 12 end]]
    }
    if {[catch {vrefsize::points $text} points]} {
        return [dict create status failed reason $points]
    }
    if {![dict exists $points $temp]} {
        return [dict create status failed reason "no point at $temp C"]
    }
    set record [dict get $points $temp]
    # The walk prints 1e3 for every value of a point that did not converge.
    if {[dict get $record vref] == 1e3} {
        return [dict create status failed reason "$temp C: the operating point did not converge"]
    }
    set problems [vrefsize::guard $record]
    if {[llength $problems]} {
        return [dict create status failed reason "$temp C: [join $problems {, }]"]
    }
    dict create status ok record $record
}

proc vrefbudget::effect {result reference} {
    foreach {label entry} [list case $result "devices-alone case" $reference] {
        if {[dict get $entry status] ne "ok"} {
            return [dict create status failed reason "the $label failed"]
        }
    }
    dict create status ok value [expr {[dict get $result record vref] - [dict get $reference record vref]}]
}

# EFFECT TABLE
# The worst effect by magnitude over the corners with a figure, and the
# corners without one.
proc vrefbudget::worst_effect {effects} {
    set magnitudes [dict create]
    set failed {}
    dict for {corner entry} $effects {
        if {[dict get $entry status] eq "ok"} {
            dict set magnitudes $corner [expr {abs([dict get $entry value])}]
        } else {
            lappend failed $corner
        }
    }
    if {[dict size $magnitudes] == 0} {
        return [dict create corner "" value "" failed $failed]
    }
    set corner [lindex [vrefsize::worst_corner $magnitudes ceiling] 0]
    dict create corner $corner value [dict get $effects $corner value] failed $failed
}

# Under the budget only when every corner has a figure.
proc vrefbudget::verdict {label effects} {
    set budget [dict get $vrefsize::bounds leak_budget]
    set worst [worst_effect $effects]
    dict with worst {}
    if {$corner eq ""} {
        return [list 0 "budget $label: failed at every corner, no figure"]
    }
    set line [format "budget %s: worst %+.2f mV at %s" $label [expr {1000 * $value}] $corner]
    if {abs($value) >= $budget} {
        return [list 0 "$line, over 5 mV"]
    }
    if {[llength $failed]} {
        return [list 0 "$line, under 5 mV where measured but failed at [join $failed {, }], so not shown under 5 mV"]
    }
    list 1 "$line, under 5 mV"
}

proc vrefbudget::row {corner netlist model result effect} {
    set head [format "%-6s %-10s %-6s" $corner $netlist $model]
    if {[dict get $result status] ne "ok"} {
        return "$head failed: [dict get $result reason]"
    }
    set record [dict get $result record]
    set line [format "%s %9.5f %11.3f %11.1f" $head [dict get $record vref] \
        [expr {1e9 * [dict get $record idd]}] [expr {1000 * ([dict get $record nc2] - [dict get $record vref])}]]
    if {$effect eq ""} {
        return $line
    }
    if {[dict get $effect status] ne "ok"} {
        return "$line  failed: [dict get $effect reason]"
    }
    append line [format " %+11.2f" [expr {1000 * [dict get $effect value]}]]
}

# MAIN
proc vrefbudget::main {} {
    variable base
    variable params_path
    variable wells_path
    variable extracted_path
    variable gds_path
    variable cases
    variable workers
    variable seconds
    variable vdd
    variable hot
    set started [clock seconds]

    # INPUTS
    fresh_netlist $extracted_path $gds_path
    if {![file exists $wells_path]} {
        error "no $wells_path"
    }
    set params [vrefsize::read_params $params_path]
    set handle [open $extracted_path]
    set extracted [read $handle]
    close $handle
    set stripped [strip_junctions $extracted]
    set leftovers [junction_leftovers $stripped]
    if {[llength $leftovers]} {
        error "the stripped netlist still holds [join $leftovers {, }]"
    }
    if {[device_count $stripped] != [device_count $extracted]} {
        error "stripping left [device_count $stripped] of [device_count $extracted] device cards"
    }
    set drawn [overlay::read_file $wells_path]
    overlay::check $drawn $extracted "xdut vdd vref vss vref"
    set overlays [dict create bare ""]
    foreach model {pw2nd pw2dn} {
        dict set overlays $model [vrefsize::file_overlay $wells_path $params $model]
    }

    # NETLISTS AND DECKS
    file mkdir $base
    set netlists [dict create schematic "" extracted [file join $base vref_extracted.spice]]
    set stripped_path [file join $base vref_stripped.spice]
    foreach {path text} [list [dict get $netlists extracted] $extracted $stripped_path $stripped] {
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    }
    set jobs {}
    foreach corner $vrefsize::corners {
        foreach {name netlist model} $cases {
            set path [dict get $netlists $netlist]
            set text [expr {$netlist eq "schematic" ? "" : $extracted}]
            if {$netlist eq "extracted" && $model eq "bare"} {
                set path $stripped_path
                set text $stripped
            }
            set cards [dict get $overlays $model]
            set deck [deck $params $corner $model $path $cards]
            check_deck "$name at $corner" $deck $text $cards
            lappend jobs [file join $base $name-$corner] $deck
        }
    }
    puts "vref budget at $hot C and $vdd V: sizing/vref.params, overlay cells/vref/wells.spice"
    puts "extracted netlist build/extracted/vref.spice, [device_count $extracted] device cards, every ad, as, pd and ps stripped for the devices-alone case"
    puts "[expr {[llength $jobs] / 2}] walks from 27 C to $hot C, $workers at a time, $seconds s limit each"
    set texts [vrefsize::run_all $jobs $workers $seconds 1]

    # TABLE
    puts ""
    puts [format "%-6s %-10s %-6s %9s %11s %11s %11s" corner netlist model "VREF (V)" "supply (nA)" "M3 Vds (mV)" "effect (mV)"]
    set effects [dict create]
    set unseeded {}
    foreach corner $vrefsize::corners {
        set results [dict create]
        foreach {name netlist model} $cases {
            set text [dict get $texts [file join $base $name-$corner]]
            dict set results $name [case_point $text]
            set start [case_point $text 27]
            if {[dict get $start status] ne "ok" && ![string match "run failed: *" $text]} {
                lappend unseeded "$name at $corner ([dict get $start reason])"
            }
        }
        foreach {name netlist model} $cases {
            set effect ""
            if {$model ne "bare"} {
                set effect [effect [dict get $results $name] [dict get $results $netlist-bare]]
                dict set effects "$model $netlist" $corner $effect
            }
            puts [row $corner $netlist $model [dict get $results $name] $effect]
        }
    }

    # Where the 27 C operating point did not converge, the 125 C point
    # started from the sizing's seed guesses instead, so these are listed.
    if {[llength $unseeded]} {
        puts ""
        puts "27 C points that fail their guards:"
        foreach line $unseeded {
            puts "  $line"
        }
    }

    # BUDGET
    puts ""
    puts "runtime [expr {[clock seconds] - $started}] s"
    set met 1
    foreach netlist {schematic extracted} label {"on the schematic" "on the extracted netlist"} {
        foreach model {pw2nd pw2dn} {
            lassign [verdict "$model $label" [dict get $effects "$model $netlist"]] under line
            set met [expr {$met && $under}]
            puts $line
        }
    }
    expr {$met ? 0 : 1}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv]} {
        puts stderr "usage: tclsh sizing/vref_budget.tcl"
        exit 2
    }
    if {[catch {vrefbudget::main} status]} {
        puts "vref budget: refused, $status"
        exit 2
    }
    exit $status
}
