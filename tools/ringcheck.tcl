#!/usr/bin/env tclsh
set ringcheck_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $ringcheck_root tools wells.tcl]

namespace eval ringcheck {
    variable root $::ringcheck_root
    variable taps {
        ptap {mvpsubdiff mvpsubdiffcont psubdiff psubdiffcont}
        ntap {mvnsubdiff mvnsubdiffcont nsubdiff nsubdiffcont}
    }
    variable gates {mvnmos mvnnmos nmos nnmos mvpmos pmos}
    variable entry_keys {device find ring net within from hull gap inset}
    variable defaults {
        gds build/gds/vref.gds cell vref table cells/vref/rings.tcl run build/vref/ringcheck
    }
}

# TABLE
# The table is a Tcl file that sets one variable, rings, to a list of
# entries. It is read in an interpreter of its own, so it can set nothing
# else here.
proc ringcheck::read_table {path} {
    variable entry_keys
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read ring table '$path'"
    }
    set reader [interp create -safe]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {$reader eval $text} message]} {
        interp delete $reader
        error "ring table $path: $message"
    }
    if {![$reader eval {info exists rings}]} {
        interp delete $reader
        error "ring table $path sets no variable rings"
    }
    set entries [$reader eval {set rings}]
    set substrate [expr {[$reader eval {info exists substrate}] ? [$reader eval {set substrate}] : ""}]
    interp delete $reader
    if {$substrate ne "" && ![regexp {^[A-Za-z][A-Za-z0-9_]*$} $substrate]} {
        error "ring table $path: substrate '$substrate' is not a net name"
    }

    set checked {}
    set names [dict create]
    if {![string is list $entries] || [llength $entries] == 0} {
        error "ring table $path holds no entry"
    }
    foreach entry $entries {
        if {![string is list $entry] || [llength $entry] % 2 != 0} {
            error "ring table $path: entry '$entry' is not a dictionary"
        }
        foreach key [dict keys $entry] {
            if {$key ni $entry_keys} {
                error "ring table $path: unknown key '$key' in '$entry'"
            }
        }
        foreach key {device find ring net within} {
            if {![dict exists $entry $key]} {
                error "ring table $path: entry '$entry' has no $key"
            }
        }
        set device [dict get $entry device]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $device]} {
            error "ring table $path: device name '$device' is not a word"
        }
        if {[dict exists $names $device]} {
            error "ring table $path: device $device is named twice"
        }
        dict set names $device 1
        if {[dict get $entry ring] ni {ptap ntap}} {
            error "ring table $path: $device: ring kind '[dict get $entry ring]' is neither ptap nor ntap"
        }
        set entry [dict merge {from 0 hull 0 gap 4.0 inset 0} $entry]
        foreach key {within from gap inset} {
            set value [dict get $entry $key]
            if {![string is double -strict $value] || $value < 0} {
                error "ring table $path: $device: $key '$value' is not a distance in um"
            }
        }
        if {[dict get $entry within] <= [dict get $entry from]} {
            error "ring table $path: $device: within [dict get $entry within] um is not beyond from [dict get $entry from] um"
        }
        if {[dict get $entry hull] ni {0 1}} {
            error "ring table $path: $device: hull '[dict get $entry hull]' is neither 0 nor 1"
        }
        set find [dict get $entry find]
        if {![string is list $find] || [llength $find] != 2 || [lindex $find 0] ni {pwell tub layers cluster}} {
            error "ring table $path: $device: find '$find' is not one of pwell NET, tub NET, layers {TYPES}, cluster NET"
        }
        lappend checked $entry
    }
    list $checked $substrate
}

# TAP SHAPES
# Tap diffusion and its contacts of one kind, merged into maximal rectangles
# so that a ring side becomes one rectangle.
proc ringcheck::merged {layers kind} {
    variable taps
    set rects [wells::rects_of $layers [dict get $taps $kind]]
    while 1 {
        set count [llength $rects]
        set rects [merge_pass $rects 1 3 0 2]
        set rects [merge_pass $rects 0 2 1 3]
        if {[llength $rects] == $count} break
    }
    return $rects
}

# Joins rectangles that share both coordinates of one axis and abut on the other.
proc ringcheck::merge_pass {rects low high start end} {
    set bands [dict create]
    foreach rect $rects {
        dict lappend bands "[lindex $rect $low] [lindex $rect $high]" $rect
    }
    set result {}
    dict for {band members} $bands {
        set members [lsort -integer -index $start $members]
        set current [lindex $members 0]
        foreach rect [lrange $members 1 end] {
            if {[lindex $rect $start] == [lindex $current $end]} {
                lset current $end [lindex $rect $end]
            } else {
                lappend result $current
                set current $rect
            }
        }
        lappend result $current
    }
    return $result
}

proc ringcheck::grow {box distance} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 - $distance}] [expr {$y1 - $distance}] [expr {$x2 + $distance}] [expr {$y2 + $distance}]
}

proc ringcheck::clip {rects window} {
    lassign $window wx1 wy1 wx2 wy2
    set clipped {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set x1 [expr {max($x1, $wx1)}]
        set y1 [expr {max($y1, $wy1)}]
        set x2 [expr {min($x2, $wx2)}]
        set y2 [expr {min($y2, $wy2)}]
        if {$x2 > $x1 && $y2 > $y1} {
            lappend clipped [list $x1 $y1 $x2 $y2]
        }
    }
    return $clipped
}

# ENCLOSURE
# A ring encloses the device when no path through the window that avoids
# the ring reaches any of the device's rectangles from the window's edge.
proc ringcheck::encloses {ring device window} {
    lassign [wells::grid [dict create ring $ring device $device] [list $window]] xs ys cells
    set blocked [dict get $cells ring]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    set reached [dict create]
    set open {}
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            if {$i != 0 && $j != 0 && $i != $columns - 1 && $j != $rows - 1} continue
            if {![dict exists $blocked $i,$j] && ![dict exists $reached $i,$j]} {
                dict set reached $i,$j 1
                lappend open $i,$j
            }
        }
    }
    while {[llength $open]} {
        set cell [lindex $open end]
        set open [lrange $open 0 end-1]
        lassign [split $cell ,] i j
        foreach {di dj} {-1 0 1 0 0 -1 0 1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} continue
            if {[dict exists $blocked $ni,$nj] || [dict exists $reached $ni,$nj]} continue
            dict set reached $ni,$nj 1
            lappend open $ni,$nj
        }
    }

    foreach cell [dict keys [dict get $cells device]] {
        if {[dict exists $reached $cell]} {
            return 0
        }
    }
    return 1
}

# Distance in units from the device's rectangles to the nearest ring rectangle
proc ringcheck::separation {ring device} {
    set best ""
    foreach a $ring {
        lassign $a ax1 ay1 ax2 ay2
        foreach b $device {
            lassign $b bx1 by1 bx2 by2
            set dx [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
            set dy [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
            set gap [expr {max($dx, $dy)}]
            if {$best eq "" || $gap < $best} {
                set best $gap
            }
        }
    }
    return $best
}

# The innermost group of tap rectangles of the entry's kind that lies wholly
# within 'within' of the device and encloses it. Tap shapes nearer than
# 'from' belong to the device itself and are left out. With hull 1 the
# device is its whole bounding box.
proc ringcheck::innermost {entry device tap_rects unit} {
    set box [wells::bbox $device]
    if {[dict get $entry hull]} {
        set device [list $box]
    }
    set near [grow $box [expr {round([dict get $entry from] / $unit)}]]
    set window [grow $box [expr {round([dict get $entry within] / $unit)}]]
    set kept {}
    foreach rect $tap_rects {
        if {[dict get $entry from] > 0 && [wells::overlap $rect $near] > 0} continue
        lappend kept $rect
    }
    set kept [clip $kept $window]
    set groups [wells::groups [lmap rect $kept {list tap $rect}]]
    set best ""
    foreach group $groups {
        set rects [lmap item $group {lindex $item 1}]
        if {![encloses $rects $device $window]} continue
        lassign [wells::bbox $rects] x1 y1 x2 y2
        set size [expr {($x2 - $x1) * ($y2 - $y1)}]
        if {$best eq "" || $size < $best_size} {
            set best $rects
            set best_size $size
        }
    }
    if {$best eq ""} {
        return {}
    }
    dict create rects $best separation [separation $best $device]
}

# DEVICES
proc ringcheck::gate_rects {layers} {
    variable gates
    wells::rects_of $layers $gates
}

proc ringcheck::inside {rects region} {
    set found {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set area [expr {($x2 - $x1) * ($y2 - $y1)}]
        if {[wells::shared_area [list $rect] $region] == $area} {
            lappend found $rect
        }
    }
    return $found
}

# Gate clusters off every tub: gates nearer than the gap join one cluster.
proc ringcheck::clusters {gates tubs gap unit} {
    set off {}
    foreach rect $gates {
        set on 0
        foreach tub $tubs {
            if {[wells::overlap $rect [dict get $tub box]] > 0} {
                set on 1
                break
            }
        }
        if {!$on} {
            lappend off [grow $rect [expr {round($gap / $unit / 2.0)}]]
        }
    }
    set half [expr {round($gap / $unit / 2.0)}]
    set result {}
    foreach group [wells::groups [lmap rect $off {list gate $rect}]] {
        lappend result [lmap item $group {grow [lindex $item 1] [expr {-$half}]}]
    }
    return $result
}

# The cluster's gate nearest its centre, which in a mirror is a device and
# not an end dummy
proc ringcheck::central {rects} {
    lassign [wells::bbox $rects] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set best ""
    foreach rect $rects {
        lassign $rect a b c d
        set distance [expr {hypot(($a + $c) / 2.0 - $cx, ($b + $d) / 2.0 - $cy)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $rect
            set best_distance $distance
        }
    }
    return $best
}

# A ptap ring off every tub sits on the substrate, which LVS joins to the
# substrate net however the ring is wired, while Magic's getnode sees only the
# well under the tap and makes up a name for it.
proc ringcheck::substrate_net {name kind rects tubs substrate} {
    if {$kind ne "ptap" || $substrate eq ""} {
        return "an unlabelled net ($name)"
    }
    foreach tub $tubs {
        if {[wells::shared_area $rects [list [dict get $tub box]]] > 0} {
            return "an unlabelled net ($name)"
        }
    }
    return $substrate
}

# MAIN
proc ringcheck::check {options} {
    variable root
    variable defaults
    variable taps
    variable gates
    set options [dict merge $defaults $options]
    foreach key {gds table run} {
        set path($key) [file join $root [dict get $options $key]]
    }
    set cell [dict get $options cell]
    lassign [read_table $path(table)] entries substrate
    file delete -force $path(run)
    file mkdir $path(run)

    lassign [wells::flatten $path(gds) $cell $path(run)] mag lambda mag_text
    set layout [wells::read_mag $mag_text $lambda]
    set layers [dict get $layout layers]
    set unit [dict get $layout unit]
    set found [wells::find $layout 0]
    set gate_list [gate_rects $layers]
    set tap_rects [dict create ptap [merged $layers ptap] ntap [merged $layers ntap]]

    # Probes: each tub's and pwell's tap, each gate cluster's central gate
    set probes {}
    set index 0
    foreach tub [dict get $found tubs] {
        lappend probes [list tub$index $wells::tub_taps [dict get $tub tap]]
        incr index
    }
    set index 0
    foreach well [dict get $found pwells] {
        lappend probes [list pwell$index $wells::pwell_taps [dict get $well tap]]
        incr index
    }
    set cluster_sets [dict create]
    foreach entry $entries {
        if {[lindex [dict get $entry find] 0] eq "cluster"} {
            dict set cluster_sets [dict get $entry gap] ""
        }
    }
    foreach gap [dict keys $cluster_sets] {
        set sets [clusters $gate_list [dict get $found tubs] $gap $unit]
        dict set cluster_sets $gap $sets
        set index 0
        foreach rects $sets {
            lappend probes [list cluster${gap}_$index $gates [central $rects]]
            incr index
        }
    }

    # Each device's geometry and its innermost ring
    set rings [dict create]
    foreach entry $entries {
        set device [dict get $entry device]
        dict set rings $device [dict create entry $entry]
    }
    set ring_probes {}
    set nets [wells::names $mag $unit $probes $path(run)]
    foreach entry $entries {
        set device [dict get $entry device]
        lassign [dict get $entry find] how what
        set rects {}
        switch -- $how {
            pwell {
                set index 0
                set regions {}
                foreach well [dict get $found pwells] {
                    if {[dict get $nets pwell$index] eq $what} {
                        lappend regions $well
                    }
                    incr index
                }
                if {[llength $regions] == 1} {
                    set region [lindex $regions 0]
                    set rects [inside $gate_list [dict get $region rects]]
                    if {![llength $rects] && [dict get $entry inset] > 0} {
                        set rects [list [grow [dict get $region box] [expr {-round([dict get $entry inset] / $unit)}]]]
                    }
                }
            }
            tub {
                set index 0
                foreach tub [dict get $found tubs] {
                    if {[dict get $nets tub$index] eq $what} {
                        foreach well [dict get $found pwells] {
                            if {[dict get $well tub] == $index} {
                                lappend rects [dict get $well box]
                            }
                        }
                    }
                    incr index
                }
            }
            layers {
                set rects [wells::rects_of $layers $what]
            }
            cluster {
                set gap [dict get $entry gap]
                set index 0
                set matches {}
                foreach set_rects [dict get $cluster_sets $gap] {
                    if {[dict get $nets cluster${gap}_$index] eq $what} {
                        lappend matches $set_rects
                    }
                    incr index
                }
                set rects [concat {*}$matches]
            }
        }
        if {![llength $rects]} {
            dict set rings $device missing 1
            continue
        }
        set ring [innermost $entry $rects [dict get $tap_rects [dict get $entry ring]] $unit]
        dict set rings $device device_box [wells::bbox $rects]
        if {$ring ne ""} {
            dict set rings $device ring $ring
            set probe [lindex [lsort -integer -decreasing -index 4 [lmap rect [dict get $ring rects] {
                lassign $rect x1 y1 x2 y2
                list $x1 $y1 $x2 $y2 [expr {($x2 - $x1) * ($y2 - $y1)}]
            }]] 0]
            lappend ring_probes [list ring_$device [dict get $taps [dict get $entry ring]] [lrange $probe 0 3]]
        }
    }
    set ring_nets {}
    if {[llength $ring_probes]} {
        file mkdir [file join $path(run) rings]
        set ring_nets [wells::names $mag $unit $ring_probes [file join $path(run) rings] 0]
    }

    # One line for each device
    set lines {}
    set failures 0
    foreach entry $entries {
        set device [dict get $entry device]
        set record [dict get $rings $device]
        set kind [dict get $entry ring]
        set net [dict get $entry net]
        set band [expr {[dict get $entry from] > 0 ? "from [dict get $entry from] um to [dict get $entry within] um" : "within [dict get $entry within] um"}]
        if {[dict exists $record missing]} {
            lappend lines "FAIL $device: not found in the layout ([dict get $entry find])"
            incr failures
            continue
        }
        if {![dict exists $record ring]} {
            lappend lines "FAIL $device: no closed $kind ring $band"
            incr failures
            continue
        }
        set found_net [dict get $ring_nets ring_$device]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $found_net]} {
            set found_net [substrate_net $found_net $kind [dict get $record ring rects] [dict get $found tubs] $substrate]
        }
        set distance [format %.2f [expr {[dict get $record ring separation] * $unit}]]
        if {$found_net ne $net} {
            lappend lines "FAIL $device: its innermost $kind ring is on $found_net, not $net ($distance um)"
            incr failures
            continue
        }
        lappend lines "PASS $device: closed $kind ring on $net at $distance um"
    }
    list $failures $lines
}

proc ringcheck::main {arguments} {
    variable defaults
    set options [wells::options $arguments $defaults \
        "tclsh tools/ringcheck.tcl ?--gds PATH? ?--cell NAME? ?--table PATH? ?--run DIR?"]
    lassign [check $options] failures lines
    puts [join $lines \n]
    if {$failures} {
        puts "ringcheck: $failures of [llength $lines] devices have no closed ring of the expected kind and net"
        return 1
    }
    puts "ringcheck: every one of [llength $lines] devices sits in its own closed ring"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ringcheck::main $::argv} status]} {
        puts stderr "ringcheck: $status"
        exit 2
    }
    exit $status
}
