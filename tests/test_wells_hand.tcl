#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set run_root [file join $root build tests wells_hand]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
set model_cards [file join $pdk_root sky130A libs.tech combined continuous models_diodes.spice]
set held [file join $root benches held.spice]
if {[llength $argv] > 0} {
    set overlay_path [file normalize [lindex $argv 0]]
} elseif {[info exists env(WELLS_OVERLAY)]} {
    set overlay_path [file normalize $env(WELLS_OVERLAY)]
} else {
    set overlay_path [file join $root build vref wells.spice]
}

set celsius 125
set reverse 1.0                ;# volts, over 20 n*VT at 125 C
set tolerance 0.05
set direct_tolerance 0.01
source [file join $root tests helpers.tcl]
source [file join $root tests cases diode_hand.tcl]
source [file join $root tools overlay.tcl]

# PREREQUISITES
set missing {}
foreach tool {ngspice timeout stdbuf} {
    if {[auto_execok $tool] eq ""} {
        lappend missing "no $tool on PATH"
    }
}
foreach needed [list $models $model_cards $held] {
    if {![file readable $needed]} {
        lappend missing "cannot read $needed"
    }
}
check prerequisites {
    if {[llength $missing] > 0} { error [join $missing ", "] }
    set result "ngspice, timeout, kit models and held.spice found"
}

# MODEL CARDS
# Overlay subcircuit, its group, and the kit subcircuit and diode model that hold its card.
set kinds {
    held_pw2nd {pwell sky130_fd_pr__diode_pw2nd_05v5 ndiode}
    sky130_fd_pr__model__parasitic__diode_ps2dn {tub sky130_fd_pr__model__parasitic__diode_ps2dn
                                                 sky130_fd_pr__model__parasitic__diode_ps2dn_diode}
}
set cards [dict create]
foreach {model kind} $kinds {
    lassign $kind group subckt diode_model
    check card_$group {
        dict set cards $model [model_card $model_cards $subckt $diode_model]
        set fields {}
        foreach key {js jsw n ns eg xti tref} {
            lappend fields "$key [dict get $cards $model $key]"
        }
        format "%s under %s: %s" $diode_model $subckt [join $fields ", "]
    }
}

proc group {model} {
    global kinds
    lindex [dict get $kinds $model] 0
}

# OVERLAY
proc read_overlay {path} {
    if {[catch {overlay::read_file $path} text]} {
        error "$text; run make layout to build it"
    }
    return $text
}

# Every card as a dictionary of name, model, parameter tokens, area, perim and m.
proc diodes {text} {
    global cards
    set diodes {}
    set names [dict create]
    foreach {number card} [overlay::cards $text] {
        set where "overlay line $number '$card'"
        set tokens [overlay::tokens $card]
        set bare [overlay::bare_tokens $tokens]
        set name [lindex $tokens 0]
        set model [lindex $bare end]
        if {[string index $name 0] ne "x" || [llength $bare] != 3} {
            error "$where: not a subcircuit instance with two nodes"
        }
        if {![dict exists $cards $model]} {
            error "$where: no model card for '$model'"
        }
        if {[dict exists $names $name]} {
            error "$where: instance name '$name' used twice"
        }
        dict set names $name 1
        set values [overlay::parameters $where $tokens]
        overlay::check_sizes $where $model $values
        set multiplier [expr {[dict exists $values m] ? [dict get $values m] : 1}]
        lappend diodes [dict create name $name model $model parameters [lrange $tokens [llength $bare]+1 end] \
            area [dict get $values area] perim [dict get $values perim] m $multiplier]
    }
    if {[llength $diodes] == 0} {
        error "overlay holds no card"
    }
    return $diodes
}

proc count {diodes wanted} {
    set total 0
    foreach diode $diodes {
        if {[group [dict get $diode model]] eq $wanted} { incr total }
    }
    return $total
}

proc first_held {diodes} {
    foreach diode $diodes {
        if {[dict get $diode model] eq "held_pw2nd"} { return $diode }
    }
    error "overlay holds no held_pw2nd card to repeat with a direct kit diode"
}

# HAND CALCULATION
proc hand_sums {diodes} {
    global cards celsius reverse
    set sums [dict create pwell 0.0 tub 0.0]
    foreach diode $diodes {
        set model [dict get $diode model]
        set current [expr {[dict get $diode m] * [hand_current [dict get $cards $model] \
            [dict get $diode area] [dict get $diode perim] $celsius $reverse]}]
        dict set sums [group $model] [expr {[dict get $sums [group $model]] + $current}]
    }
    dict set sums total [expr {[dict get $sums pwell] + [dict get $sums tub]}]
}

# DECK
# A direct kit diode beside the overlay repeats the first held well, with its
# anode at ground where its anode resistance does no harm.
proc deck {diodes} {
    global models held celsius reverse
    set lines [list "* well overlay against the model cards" ".lib $models tt" ".include $held" \
        ".temp $celsius" ".option gmin=1e-18 abstol=1e-18" "vbias cathode 0 $reverse"]
    set probes [list "let i_supply = -i(vbias)" "print i_supply"]
    foreach diode $diodes {
        set name [dict get $diode name]
        lappend lines "vsense_$name a_$name 0 0" \
            "$name a_$name cathode [dict get $diode model] [join [dict get $diode parameters]]"
        lappend probes "let i_$name = i(vsense_$name)" "print i_$name"
    }
    set diode [first_held $diodes]
    lappend lines "vsense_direct a_direct 0 0" \
        "xdirect_pw2nd a_direct cathode sky130_fd_pr__diode_pw2nd_05v5 area=[dict get $diode area] perim=[dict get $diode perim] m=1"
    lappend probes "let i_direct = i(vsense_direct)" "print i_direct"
    join [concat $lines .control op $probes .endc .end] \n
}

# RUNNER
proc measure {diodes dir} {
    global missing
    if {[llength $missing] > 0} {
        error "prerequisites missing"
    }
    file delete -force $dir
    file mkdir $dir
    write_text [file join $dir wells.spice] [deck $diodes]\n
    lassign [run_ngspice $dir wells.spice] status text
    if {$status != 0} {
        error "ngspice exit status $status (see [file join $dir run.log])"
    }

    set currents [dict create]
    set sums [dict create pwell 0.0 tub 0.0]
    foreach diode $diodes {
        set name [dict get $diode name]
        set current [figure $text i_$name]
        dict set currents $name $current
        set kind [group [dict get $diode model]]
        dict set sums $kind [expr {[dict get $sums $kind] + $current}]
    }
    dict set sums total [expr {[dict get $sums pwell] + [dict get $sums tub]}]
    dict create currents $currents sums $sums supply [figure $text i_supply] direct [figure $text i_direct]
}

# COMPARISON
proc amperes {value} {
    if {abs($value) < 1e-9} {
        return [format "%.4g pA" [expr {$value * 1e12}]]
    }
    format "%.4g nA" [expr {$value * 1e9}]
}

proc compare {measured hand} {
    global tolerance
    if {!($hand > 0)} {
        error "no hand current to compare"
    }
    if {!($measured > 0)} {
        error "[amperes $measured] measured, not a reverse current"
    }
    set share [expr {($measured - $hand) / $hand}]
    set figures [format "%s measured, %s by hand, %+.2f %%" [amperes $measured] [amperes $hand] [expr {100 * $share}]]
    if {abs($share) > $tolerance} {
        error [format "%s, over %g %%" $figures [expr {100 * $tolerance}]]
    }
    return $figures
}

# BUILT OVERLAY
set built_text ""
set built ""
set hand ""
set measured ""
check overlay_read {
    set built_text [read_overlay $overlay_path]
    set built [diodes $built_text]
    format "%d cards in %s (held pwell %d, tub %d)" [llength $built] $overlay_path \
        [count $built pwell] [count $built tub]
}

check overlay_run {
    if {$built eq ""} { error "no overlay to run" }
    set measured [measure $built $run_root]
    set hand [hand_sums $built]
    format "%d overlay diodes and one direct kit diode at %d C and %.1f V reverse, supply %s" [llength $built] $celsius $reverse \
        [amperes [dict get $measured supply]]
}

# The bias source feeds every cathode, so its current is the sum of the ammeters.
check supply_balance {
    if {$measured eq ""} { error "no run" }
    set sum [dict get $measured direct]
    foreach current [dict values [dict get $measured currents]] {
        set sum [expr {$sum + $current}]
    }
    set supply [dict get $measured supply]
    if {abs($supply - $sum) > 1e-6 * abs($supply)} {
        error "supply [amperes $supply] against [amperes $sum] through the ammeters"
    }
    format "supply %s, ammeters %s" [amperes $supply] [amperes $sum]
}

foreach kind {pwell tub total} {
    check ${kind}_against_hand {
        if {$measured eq "" || $hand eq ""} { error "no run" }
        compare [dict get $measured sums $kind] [dict get $hand $kind]
    }
}

check held_against_direct {
    if {$measured eq ""} { error "no run" }
    set name [dict get [first_held $built] name]
    set held_current [dict get $measured currents $name]
    set direct [dict get $measured direct]
    if {!($direct > 0) || abs($held_current - $direct) > $direct_tolerance * $direct} {
        error "$name held [amperes $held_current] against [amperes $direct] in the direct kit diode"
    }
    format "%s held %s, direct kit diode %s, %+.3f %%" $name [amperes $held_current] [amperes $direct] \
        [expr {100 * ($held_current - $direct) / $direct}]
}

# COMPARISON CASES
foreach {name factor} {high_past 1.06 low_past 0.94 high_inside 1.04 low_inside 0.96} {
    check compare_$name {
        if {$hand eq ""} { error "no hand sum" }
        set reference [dict get $hand total]
        set value [expr {$factor * $reference}]
        if {[string match *_past $name]} {
            refused {compare $value $reference} {{over 5 %}}
        } else {
            compare $value $reference
        }
    }
}

# OVERLAY COPIES
# Rewrites the area on the first card's own line of the built overlay.
proc copy_with_area {name script} {
    global built_text run_root
    if {$built_text eq ""} { error "no overlay to copy" }
    set lines [split $built_text \n]
    set index [expr {[lindex [overlay::cards $built_text] 0] - 1}]
    set line [lindex $lines $index]
    if {![regexp -nocase {^(.*\marea\s*=\s*)(\S+)(.*)$} $line -> head area tail]} {
        error "the first card has no area on its own line"
    }
    set path [file join $run_root copies $name.spice]
    write_text $path [join [lreplace $lines $index $index "$head[apply [list area $script] $area]$tail"] \n]
    return $path
}

check unit_slip_caught {
    if {$measured eq ""} { error "no run" }
    set slipped [hand_sums [diodes [read_overlay [copy_with_area unit_slip {expr {$area * 1e12}}]]]]
    refused {compare [dict get $measured sums total] [dict get $slipped total]} {{over 5 %}}
}

check garbled_area_refused {
    refused {diodes [read_overlay [copy_with_area garbled_area {string replace $area end end o}]]} {area {not a plain number}}
}

check empty_overlay_refused {
    if {$built_text eq ""} { error "no overlay to copy" }
    set path [file join $run_root copies empty.spice]
    write_text $path [join [lsearch -all -inline -regexp [split $built_text \n] {^\s*\*}] \n]
    refused {diodes [read_overlay $path]} {{holds no card}}
}

check missing_overlay_refused {
    set path [file join $run_root copies absent.spice]
    file delete -force $path
    refused {read_overlay $path} {{cannot read} {make layout}}
}

finish "wells hand test"
