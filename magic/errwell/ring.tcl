namespace eval errwell {
    variable ring_layers {
        ptap {diff mvpsd contact mvpsc}
        ntap {diff mvnsd contact mvnsc}
    }
}

# A closed tap ring drawn outward from the given inner box.
proc errwell::ring {params} {
    variable ring_layers
    set caller errwell::ring
    require_kit $caller $params

    set name [netname $caller $params cell]
    set kind [word $caller $params kind {ptap ntap}]
    set net [netname $caller $params net]
    if {![dict exists $params box]} {
        error "$caller: parameter 'box' is missing"
    }
    set inner [dict get $params box]
    if {![string is list $inner] || [llength $inner] != 4} {
        error "$caller: parameter 'box' must be four numbers: '$inner'"
    }
    foreach value $inner {
        if {![string is double -strict $value]} {
            error "$caller: parameter 'box' must be four numbers: '$inner'"
        }
    }
    lassign [lmap value $inner {on_grid $value}] x1 y1 x2 y2
    if {$x2 - $x1 < 1.0 || $y2 - $y1 < 1.0} {
        error "$caller: inner box is under 1 um on a side: '$inner'"
    }
    if {![dict exists $params width]} {dict set params width 0.5}
    set width [on_grid [number $caller $params width 0.34 "ring width"]]
    set enclosure 0.4

    set parent [new_cell $caller $name]

    # SIDES
    set sides [list \
        [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] $y1] \
        [list [expr {$x1 - $width}] $y2 [expr {$x2 + $width}] [expr {$y2 + $width}]] \
        [list [expr {$x1 - $width}] $y1 $x1 $y2] \
        [list $x2 $y1 [expr {$x2 + $width}] $y2]]
    set diff [dict get $ring_layers $kind diff]
    foreach side $sides {
        foreach layer [list $diff locali metal1] {
            rect $layer {*}$side
        }
    }

    # CONTACTS
    # Strips stop short of the corners so that cut arrays of two sides never meet.
    set half [expr {$width / 2.0}]
    set cut 0.085
    set inset 0.1
    set strips [list \
        [list [expr {$x1 + $inset}] [expr {$y1 - $half - $cut}] [expr {$x2 - $inset}] [expr {$y1 - $half + $cut}]] \
        [list [expr {$x1 + $inset}] [expr {$y2 + $half - $cut}] [expr {$x2 - $inset}] [expr {$y2 + $half + $cut}]] \
        [list [expr {$x1 - $half - $cut}] [expr {$y1 + $inset}] [expr {$x1 - $half + $cut}] [expr {$y2 - $inset}]] \
        [list [expr {$x2 + $half - $cut}] [expr {$y1 + $inset}] [expr {$x2 + $half + $cut}] [expr {$y2 - $inset}]]]
    foreach strip $strips {
        rect [dict get $ring_layers $kind contact] {*}$strip
        rect mcon {*}$strip
    }

    # WELL
    if {$kind eq "ntap"} {
        foreach side $sides {
            lassign $side a b c d
            rect nwell [expr {$a - $enclosure}] [expr {$b - $enclosure}] \
                [expr {$c + $enclosure}] [expr {$d + $enclosure}]
        }
    }

    # LABEL AND MARKER
    set bottom [lindex $sides 0]
    pin $net metal1 {*}$bottom
    property errwell_ring [list kind $kind net $net inner [list $x1 $y1 $x2 $y2] width $width]

    back_to $parent
    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]]
    return [dict create cell $name net $net kind $kind inner [list $x1 $y1 $x2 $y2] \
        outer $outer width $width ports [dict create $net $bottom]]
}
