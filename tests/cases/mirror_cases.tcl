lappend auto_path [file normalize [file join [file dirname [info script]] ../../magic]]
package require errwell
source [file join [file dirname [info script]] layout_probe.tcl]

namespace eval mirrorcase {
    namespace import ::probe::internal ::probe::microns ::probe::types_in ::probe::has_class ::probe::summary
    variable devices {nfet_g5v0d10v5 pfet_g5v0d10v5 nfet_05v0_nvt}
    variable kit_minimum {
        nfet_g5v0d10v5 {wmin 0.42 lmin 0.5}
        pfet_g5v0d10v5 {wmin 0.42 lmin 0.5}
        nfet_05v0_nvt {wmin 0.42 lmin 0.9}
    }
    variable diff_spacing 0.3
}

proc mirrorcase::fresh_top {} {
    load mirrorcase_top -silent
}

proc mirrorcase::mirror_params {args} {
    set params [dict create cell mirror device nfet_g5v0d10v5 w 2 l 1 mode mirror \
        pattern {DABD} gate IN source VSS body VSS groups {A {drain IN} B {drain OUT}}]
    return [dict merge $params $args]
}

proc mirrorcase::pair_params {args} {
    set params [dict create cell pair device nfet_05v0_nvt w 2 l 1 mode pair pattern {DABD} \
        groups {A {gate G1 source S1 drain D1} B {gate G2 source S2 drain D2}} body VSS]
    return [dict merge $params $args]
}

# The call must fail, name the problem, and leave no cell behind.
proc mirrorcase::refused {params pattern} {
    fresh_top
    set cell [expr {[dict exists $params cell] ? [dict get $params cell] : ""}]
    if {![catch {errwell::mirror $params} message]} {
        error "accepted: [list $params]"
    }
    if {![regexp -- $pattern $message]} {
        error "message does not match '$pattern': $message"
    }
    if {$cell ne "" && [lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "refused with '$message' but cell '$cell' was created"
    }
}

proc mirrorcase::drc_misses {cell} {
    load $cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set total [drc list count total]
    if {![string is integer -strict $total]} {
        return [list "DRC count of $cell is not a number: '$total'"]
    }
    if {$total == 0} {
        return {}
    }
    set reasons {}
    foreach {why boxes} [drc listall why] {
        lappend reasons "$why ([llength $boxes])"
    }
    return [list "DRC finds $total errors on $cell: [join [lrange $reasons 0 3] {, }]"]
}

proc mirrorcase::flat {cell} {
    if {[lsearch -exact [cellname list allcells] ${cell}_flat] < 0} {
        load $cell
        flatten ${cell}_flat
    }
    load ${cell}_flat
    snap internal
    return ${cell}_flat
}

# RING PROBE
# Every grid square on the centre line of the ring must hold the tap, li and
# metal1, and every unit's diffusion must lie inside the inner box.
proc mirrorcase::ring_misses {result} {
    set ring [dict get $result ring]
    load $ring
    if {[catch {property errwell_ring} marker] || [catch {dict size $marker}]} {
        return [list "ring cell $ring has no errwell_ring marker"]
    }
    set kind [dict get $marker kind]
    set width [dict get $marker width]
    lassign [dict get $marker inner] ix1 iy1 ix2 iy2
    snap internal
    lassign [lmap value [list $ix1 $iy1 $ix2 $iy2] {internal $value}] x1 y1 x2 y2
    set half [expr {[internal $width] / 2}]
    set xa [expr {$x1 - $half}]
    set ya [expr {$y1 - $half}]
    set xb [expr {$x2 + $half - 1}]
    set yb [expr {$y2 + $half - 1}]
    set squares {}
    for {set x $xa} {$x <= $xb} {incr x} {
        lappend squares [list $x $ya] [list $x $yb]
    }
    for {set y [expr {$ya + 1}]} {$y < $yb} {incr y} {
        lappend squares [list $xa $y] [list $xb $y]
    }
    set misses {}
    foreach square $squares {
        lassign $square x y
        set types [types_in $x $y [expr {$x + 1}] [expr {$y + 1}]]
        foreach class [list $kind li metal1] {
            if {![has_class $types $class]} {
                lappend misses "$class missing on the centre loop at ([microns $x], [microns $y])"
            }
        }
    }
    foreach unit [dict get $result units] {
        lassign [dict get $unit diff] dx1 dy1 dx2 dy2
        if {$dx1 < $ix1 || $dy1 < $iy1 || $dx2 > $ix2 || $dy2 > $iy2} {
            lappend misses "unit at row [dict get $unit row] column [dict get $unit column] lies outside the ring's inner box"
        }
    }
    return $misses
}

# DUMMY PROBE
# A band of the diffusion spacing round each dummy's diffusion must hold no
# diffusion of any kind, and no live unit's diffusion may come that close.
proc mirrorcase::dummy_misses {flat result} {
    variable diff_spacing
    load $flat
    snap internal
    set misses {}
    set dummies [lmap unit [dict get $result units] {expr {[dict get $unit live] ? [continue] : $unit}}]
    set live [lmap unit [dict get $result units] {expr {[dict get $unit live] ? $unit : [continue]}}]
    if {[llength $dummies] == 0} {
        return [list "no dummy drawn"]
    }
    set band [internal $diff_spacing]
    foreach dummy $dummies {
        set where "dummy at row [dict get $dummy row] column [dict get $dummy column]"
        lassign [lmap value [dict get $dummy diff] {internal $value}] x1 y1 x2 y2
        if {![regexp {diff} [types_in $x1 $y1 $x2 $y2]]} {
            lappend misses "$where has no diffusion in its box"
        }
        set sides [list \
            left [list [expr {$x1 - $band}] [expr {$y1 - $band}] [expr {$x1 - 1}] [expr {$y2 + $band}]] \
            right [list [expr {$x2 + 1}] [expr {$y1 - $band}] [expr {$x2 + $band}] [expr {$y2 + $band}]] \
            bottom [list $x1 [expr {$y1 - $band}] $x2 [expr {$y1 - 1}]] \
            top [list $x1 [expr {$y2 + 1}] $x2 [expr {$y2 + $band}]]]
        foreach {side box} $sides {
            set found [lsearch -all -inline -regexp [types_in {*}$box] {diff|mos}]
            if {[llength $found] > 0} {
                lappend misses "$where has {$found} within $diff_spacing um on its $side"
            }
        }
        foreach unit $live {
            lassign [dict get $unit diff] lx1 ly1 lx2 ly2
            lassign [dict get $dummy diff] ax1 ay1 ax2 ay2
            set gap [expr {max($lx1 - $ax2, $ax1 - $lx2, $ly1 - $ay2, $ay1 - $ly2)}]
            if {$gap < $diff_spacing - 1e-6} {
                lappend misses "$where is [format %.3f $gap] um from the live unit at column [dict get $unit column]"
            }
        }
    }
    return $misses
}

# Each unit drawn must extract as one device of the kit on its own nets, so a
# missing strap or joiner shows as a device on an unnamed net.
proc mirrorcase::unit_nets {params letter} {
    set body [dict get $params body]
    if {$letter eq "D"} {
        return [list $body $body $body $body]
    }
    set group [dict get $params groups $letter]
    if {[dict get $params mode] eq "mirror"} {
        set terminals [list [dict get $group drain] [dict get $params gate] [dict get $params source]]
    } else {
        set terminals [list [dict get $group drain] [dict get $group gate] [dict get $group source]]
    }
    lassign $terminals drain gate source
    return [list {*}[lsort [list $drain $source]] $gate $body]
}

proc mirrorcase::device_misses {cell params result} {
    set name [flat $cell]
    extract all
    ext2spice lvs
    ext2spice
    set channel [open $name.spice]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    set found {}
    foreach line [regexp -all -inline -line {^X\S+ .*sky130_fd_pr__.*$} $text] {
        lassign [regexp -all -inline {\S+} $line] -> drain gate source body model
        if {$model ne "sky130_fd_pr__[dict get $params device]"} {
            return [list "device model $model, expected sky130_fd_pr__[dict get $params device]"]
        }
        lappend found [list {*}[lsort [list $drain $source]] $gate $body]
    }
    set wanted [lmap unit [dict get $result units] {unit_nets $params [dict get $unit letter]}]
    if {[lsort $found] ne [lsort $wanted]} {
        return [list "devices on {[lsort $found]}, expected {[lsort $wanted]}"]
    }
    return {}
}

proc mirrorcase::expect_clean {params {checks {ring dummies drc}}} {
    fresh_top
    set result [errwell::mirror $params]
    set cell [dict get $params cell]
    set misses {}
    if {"devices" in $checks} {
        lappend misses {*}[device_misses $cell $params $result]
    }
    if {"ring" in $checks} {
        lappend misses {*}[ring_misses $result]
    }
    if {"dummies" in $checks} {
        lappend misses {*}[dummy_misses [flat $cell] $result]
    }
    if {"drc" in $checks} {
        lappend misses {*}[drc_misses $cell]
    }
    if {[llength $misses] > 0} {
        error [summary $misses]
    }
    return $result
}

# CASES: MISSING PARAMETERS
foreach {case defaults key} {
    missing_cell mirror_params cell
    missing_device mirror_params device
    missing_w mirror_params w
    missing_l mirror_params l
    missing_mode mirror_params mode
    missing_pattern mirror_params pattern
    missing_groups mirror_params groups
    missing_body mirror_params body
    missing_gate mirror_params gate
    missing_source mirror_params source
    pair_missing_body pair_params body
} {
    proc mirrorcase::case_$case {} [format {
        refused [dict remove [%s] %s] {parameter '%s' is missing}
    } $defaults $key $key]
}

proc mirrorcase::case_missing_group_drain {} {
    refused [mirror_params groups {A {drain IN} B {}}] {group 'B': parameter 'drain' is missing}
}

proc mirrorcase::case_pair_missing_group_gate {} {
    refused [pair_params groups {A {gate G1 source S1 drain D1} B {source S2 drain D2}}] \
        {group 'B': parameter 'gate' is missing}
}

proc mirrorcase::case_pair_missing_group_source {} {
    refused [pair_params groups {A {gate G1 drain D1} B {gate G2 source S2 drain D2}}] \
        {group 'A': parameter 'source' is missing}
}

# CASES: GARBLED PARAMETERS
foreach {case params pattern} {
    w_garbled {w abc} {parameter 'w' is not a number: 'abc'}
    l_garbled {l 1x} {parameter 'l' is not a number: '1x'}
    mode_garbled {mode cascode} {parameter 'mode' must be one of mirror, pair: 'cascode'}
    pattern_lowercase {pattern {DabD}} {pattern row 'DabD' must hold capital letters only}
    pattern_three_rows {pattern {DABD DBAD DABD}} {parameter 'pattern' must be one or two rows of letters}
    pattern_empty {pattern {}} {parameter 'pattern' must be one or two rows of letters}
    pattern_rows_unequal {pattern {DABD DBAABD}} {pattern rows must be of equal length}
    pattern_no_end_dummy {pattern {ABBA}} {pattern row 'ABBA' must begin and end with a dummy D}
    groups_not_dictionary {groups {A}} {parameter 'groups' is not a dictionary: 'A'}
    group_not_dictionary {groups {A {drain} B {drain OUT}}} {group 'A' is not a dictionary: 'drain'}
    gate_garbled {gate 1IN} {parameter 'gate' is not a net name: '1IN'}
    body_garbled {body VS-S} {parameter 'body' is not a net name: 'VS-S'}
    drain_garbled {groups {A {drain IN} B {drain {OUT X}}}} {parameter 'drain' is not a net name: 'OUT X'}
    device_unknown {device nfet_01v8} {device 'nfet_01v8' is not one of nfet_g5v0d10v5, pfet_g5v0d10v5, nfet_05v0_nvt}
    device_kit_prefix_unknown {device sky130_fd_pr__pfet_01v8} {device 'sky130_fd_pr__pfet_01v8' is not one of}
    ring_width_garbled {ring_width wide} {parameter 'ring_width' is not a number: 'wide'}
    ring_width_under_min {ring_width 0.3} {ring width 0.3 um is under the minimum 0.34 um}
    cell_garbled {cell 2mirror} {parameter 'cell' is not a net name: '2mirror'}
    kit_nokit {kit nokit} {kit 'nokit' is not supported}
} {
    proc mirrorcase::case_$case {} [format {
        refused [mirror_params %s] {%s}
    } [list {*}$params] $pattern]
}

# CASES: PATTERN AGAINST MODE
foreach {case call params pattern} {
    mirror_one_group mirror_params {pattern {DAAD} groups {A {drain IN}}} {mode mirror needs two groups or more, the pattern holds 1}
    pair_three_groups pair_params {pattern {DABCD} groups {A {gate G1 source S1 drain D1} B {gate G2 source S2 drain D2} C {gate G3 source S3 drain D3}}} {mode pair needs exactly two groups, the pattern holds 3}
    pair_one_group pair_params {pattern {DAAD} groups {A {gate G1 source S1 drain D1}}} {mode pair needs exactly two groups, the pattern holds 1}
    pair_unequal pair_params {pattern {DABBD}} {mode pair needs as many units in each group, the pattern holds 1 A and 2 B}
    pair_takes_no_gate pair_params {gate G} {mode pair gives each group its own gate}
    pair_takes_no_source pair_params {source S} {mode pair gives each group its own source}
    mirror_group_names_gate mirror_params {groups {A {drain IN gate G} B {drain OUT}}} {group 'A' names 'gate', which mode mirror does not take}
    letter_without_group mirror_params {pattern {DACBD}} {pattern letter 'C' has no group}
    letter_without_group_second_row mirror_params {pattern {DABD DBCD}} {pattern letter 'C' has no group}
    group_without_unit mirror_params {groups {A {drain IN} B {drain OUT} C {drain OUT2}}} {group 'C' has no unit in the pattern}
    dummy_letter_as_group mirror_params {pattern {DABD} groups {A {drain IN} B {drain OUT} D {drain X}}} {D marks a dummy and cannot name a group}
} {
    proc mirrorcase::case_$case {} [format {
        refused [%s %s] {%s}
    } $call [list {*}$params] $pattern]
}

# CASES: KIT MINIMUM OF EACH DEVICE
# One grid step under the kit's minimum is refused; the minimum is drawn DRC clean.
proc mirrorcase::kit_minimum {device key} {
    variable kit_minimum
    set value [dict get [sky130::sky130_fd_pr__${device}_defaults] $key]
    set want [dict get $kit_minimum $device $key]
    if {abs($value - $want) > 1e-9} {
        error "kit $key of $device is $value, the cases expect $want"
    }
    return $value
}

proc mirrorcase::size_params {device args} {
    set params [expr {$device eq "nfet_05v0_nvt" ? [pair_params] : [mirror_params]}]
    set params [dict merge $params [dict create device $device w 2 l [kit_minimum $device lmin]]]
    return [dict merge $params $args]
}

foreach device $mirrorcase::devices {
    foreach key {w l} {
        proc mirrorcase::case_${device}_${key}_under_min {} [format {
            set minimum [kit_minimum %1$s %2$smin]
            set under [format %%.3f [expr {$minimum - 0.005}]]
            refused [size_params %1$s %2$s $under] "unit [string toupper %2$s] of %1$s $under um is under the minimum $minimum um"
        } $device $key]
        proc mirrorcase::case_${device}_${key}_at_min {} [format {
            expect_clean [size_params %1$s %2$s [kit_minimum %1$s %2$smin]] {drc}
        } $device $key]
    }
}

# CASES: GEOMETRY
proc mirrorcase::case_natpair_dummies_apart {} {
    expect_clean [pair_params w 10 l 1] {dummies}
}

proc mirrorcase::case_mirror_dummies_apart {} {
    expect_clean [mirror_params pattern {DBBABBD}] {dummies}
}

proc mirrorcase::case_two_rows_dummies_apart {} {
    expect_clean [mirror_params pattern {DABBD DBBAD}] {dummies}
}

proc mirrorcase::case_natpair_ring_closed {} {
    expect_clean [pair_params w 10 l 1] {ring}
}

proc mirrorcase::case_mirror_ring_closed {} {
    expect_clean [mirror_params pattern {DBBABBD}] {ring}
}

proc mirrorcase::case_pfet_ring_closed {} {
    expect_clean [mirror_params device pfet_g5v0d10v5 body VDD source VDD] {ring}
}

proc mirrorcase::case_two_rows_ring_closed {} {
    expect_clean [mirror_params pattern {DABBD DBBAD}] {ring}
}

# Sample cells are held by sign-off, so the other kinds are held here.
proc mirrorcase::case_pfet_drawn {} {
    expect_clean [mirror_params device pfet_g5v0d10v5 body VDD source VDD pattern {DBABD}] {devices drc}
}

proc mirrorcase::case_two_rows_drawn {} {
    expect_clean [mirror_params pattern {DABBD DBBAD}] {devices drc}
}

proc mirrorcase::case_natpair_drawn {} {
    expect_clean [pair_params w 10 l 1] {devices drc}
}

# CASES: THE PROBES FIND PLANTED FAULTS
proc mirrorcase::case_dummy_probe_finds_bridge {} {
    fresh_top
    set result [errwell::mirror [pair_params w 10 l 1]]
    set flat [flat pair]
    if {[llength [dummy_misses $flat $result]] > 0} {
        error "the clean pair already fails the dummy probe"
    }
    lassign [dict get [lindex [dict get $result units] 0] diff] x1 y1 x2 y2
    lassign [dict get [lindex [dict get $result units] 1] diff] lx1
    load $flat
    box values [internal $x2] [internal $y1] [internal $lx1] [internal $y2]
    paint mvndiff
    set misses [dummy_misses $flat $result]
    if {![regexp {dummy at row 0 column 0 has \{[^\}]*mvndiff[^\}]*\} within 0.3 um on its right} [join $misses "\n"]]} {
        error "the dummy probe misses a diffusion bridge to the outer device: '[summary $misses]'"
    }
}

proc mirrorcase::case_device_check_finds_swapped_drains {} {
    fresh_top
    set params [mirror_params pattern {DABBD DBBAD}]
    set result [errwell::mirror $params]
    set claimed [dict replace $params groups {A {drain OUT} B {drain IN}}]
    set misses [device_misses [dict get $params cell] $claimed $result]
    if {![regexp {devices on .*, expected } [join $misses "\n"]]} {
        error "the device check misses drains swapped between the groups: '[summary $misses]'"
    }
}

proc mirrorcase::case_ring_probe_finds_cut {} {
    fresh_top
    set result [errwell::mirror [mirror_params]]
    lassign [dict get [marker [dict get $result ring]] inner] ix1 iy1 ix2 iy2
    load [dict get $result ring]
    snap internal
    set x [internal [expr {($ix1 + $ix2) / 2.0}]]
    set y [internal [expr {$iy2 + 0.25}]]
    box values $x [expr {$y - 100}] [expr {$x + 1}] [expr {$y + 100}]
    erase metal1
    erase viali
    set misses [ring_misses $result]
    if {![regexp {metal1 missing on the centre loop} [join $misses "\n"]]} {
        error "the ring probe misses a one-step cut of metal1: '[summary $misses]'"
    }
}

proc mirrorcase::marker {cell} {
    load $cell
    if {[catch {property errwell_ring} value] || $value eq ""} {
        error "cell $cell has no errwell_ring property"
    }
    return $value
}

proc mirrorcase::case_rings_of_each_kind {} {
    foreach {device body kind} {nfet_g5v0d10v5 VSS ptap pfet_g5v0d10v5 VDD ntap nfet_05v0_nvt VSS ptap} {
        fresh_top
        set cell m_$device
        set params [size_params $device cell $cell body $body]
        if {$device ne "nfet_05v0_nvt"} {
            dict set params source $body
        }
        set result [errwell::mirror $params]
        set value [marker [dict get $result ring]]
        if {[dict get $value kind] ne $kind || [dict get $value net] ne $body} {
            error "$device ring is [dict get $value kind] on [dict get $value net], expected $kind on $body"
        }
    }
}

# RUN ONE CASE
if {![info exists mirrorcase_name]} {
    puts "MIRRORCASE FAIL unnamed: no case named"
} elseif {[info commands mirrorcase::case_$mirrorcase_name] eq ""} {
    puts "MIRRORCASE FAIL $mirrorcase_name: no such case"
} elseif {[catch {mirrorcase::case_$mirrorcase_name} why]} {
    puts "MIRRORCASE FAIL $mirrorcase_name: [string map {"\n" " "} $why]"
} else {
    puts "MIRRORCASE pass $mirrorcase_name"
}
quit -noprompt
