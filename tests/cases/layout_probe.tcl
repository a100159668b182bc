namespace eval probe {
    namespace export internal microns types_in has_class class_bbox loop_squares ring_misses summary drc_total drc_why
    variable scale [expr {round([magic::u2i 1.0])}]
    variable classes {
        ptap {mvpsubdiff mvpsubdiffcont}
        ntap {mvnsubdiff mvnsubdiffcont}
        li {locali viali mvpsubdiffcont mvnsubdiffcont}
        metal1 {metal1 viali m2contact}
    }
}

# HELPERS
proc probe::internal {microns} {
    variable scale
    return [expr {round($microns * $scale)}]
}

proc probe::microns {units} {
    variable scale
    return [format %.3f [expr {double($units) / $scale}]]
}

# Paint types in the edit cell that touch the inside of a box in internal units
proc probe::types_in {x1 y1 x2 y2 {layer ""}} {
    box values $x1 $y1 $x2 $y2
    select clear
    if {$layer eq ""} {
        select area
    } else {
        select area $layer
    }
    set found [lindex [what -list] 0]
    select clear
    return $found
}

proc probe::has_class {types class} {
    variable classes
    foreach type $types {
        if {$type in [dict get $classes $class]} {
            return 1
        }
    }
    return 0
}

# Bounding box of every type of the given classes, empty when there is none
proc probe::class_bbox {classes_wanted} {
    variable classes
    set types {}
    foreach class $classes_wanted {
        lappend types {*}[dict get $classes $class]
    }
    set bbox {}
    foreach type [lsort -unique $types] {
        box values -100000 -100000 100000 100000
        select clear
        select area $type
        if {[llength [lindex [what -list] 0]] == 0} {
            continue
        }
        lassign [select bbox] x1 y1 x2 y2
        if {$bbox eq ""} {
            set bbox [list $x1 $y1 $x2 $y2]
        } else {
            lassign $bbox a b c d
            set bbox [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] \
                [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        }
    }
    select clear
    return $bbox
}

# Unit squares whose lower-left corners run round a rectangle
proc probe::loop_squares {xa ya xb yb} {
    set squares {}
    for {set x $xa} {$x <= $xb} {incr x} {
        lappend squares [list $x $ya] [list $x $yb]
    }
    for {set y [expr {$ya + 1}]} {$y < $yb} {incr y} {
        lappend squares [list $xa $y] [list $xb $y]
    }
    return $squares
}

# RING PROBE
# Every grid square on three closed loops (just outside the inner box, the
# centre line and just inside the outer edge) must hold the tap, li and
# metal1. The inner box must hold none of them, and together they must end
# exactly at the inner box grown by the width. Misses are returned as text.
proc probe::ring_misses {cell inner width kind} {
    load $cell
    snap internal
    lassign [lmap value $inner {internal $value}] x1 y1 x2 y2
    set w [internal $width]
    set half [expr {$w / 2}]
    set misses {}

    set loops [list \
        inner [list [expr {$x1 - 1}] [expr {$y1 - 1}] $x2 $y2] \
        centre [list [expr {$x1 - $half}] [expr {$y1 - $half}] \
            [expr {$x2 + $half - 1}] [expr {$y2 + $half - 1}]] \
        outer [list [expr {$x1 - $w}] [expr {$y1 - $w}] \
            [expr {$x2 + $w - 1}] [expr {$y2 + $w - 1}]]]
    foreach {loop corners} $loops {
        foreach square [loop_squares {*}$corners] {
            lassign $square x y
            set types [types_in $x $y [expr {$x + 1}] [expr {$y + 1}]]
            foreach class [list $kind li metal1] {
                if {![has_class $types $class]} {
                    lappend misses "$class missing on the $loop loop at ([microns $x], [microns $y])"
                }
            }
        }
    }

    set inside [types_in $x1 $y1 $x2 $y2]
    foreach class [list $kind li metal1] {
        if {[has_class $inside $class]} {
            lappend misses "$class inside the inner box"
        }
    }

    set outer [list [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] [expr {$y2 + $w}]]
    set drawn [class_bbox [list $kind li metal1]]
    if {$drawn ne $outer} {
        lappend misses "ring extent {[lmap value $drawn {microns $value}]} is not the grown box {[lmap value $outer {microns $value}]}"
    }
    return $misses
}

proc probe::summary {misses} {
    set shown [lrange $misses 0 3]
    if {[llength $misses] > 4} {
        lappend shown "[expr {[llength $misses] - 4}] more"
    }
    return [join $shown "; "]
}

# DRC
proc probe::drc_total {cell} {
    load $cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set total [drc list count total]
    if {![string is integer -strict $total]} {
        error "DRC count of $cell is not a number: '$total'"
    }
    return $total
}

proc probe::drc_why {cell} {
    load $cell
    set reasons {}
    foreach {why boxes} [drc listall why] {
        lappend reasons "$why ([llength $boxes])"
    }
    return [join [lrange $reasons 0 3] ", "]
}
