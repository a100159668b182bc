namespace eval errwell {
    variable kits {sky130A}
    variable grid 0.005
}

# KIT
proc errwell::require_kit {caller params} {
    variable kits
    set kit [expr {[dict exists $params kit] ? [dict get $params kit] : "sky130A"}]
    if {$kit ni $kits} {
        error "$caller: kit '$kit' is not supported (supported: [join $kits {, }])"
    }
    if {[catch {tech name} loaded] || $loaded ne $kit} {
        error "$caller: kit '$kit' is not the technology loaded in Magic"
    }
    return $kit
}

# PARAMETERS
proc errwell::number {caller params key {minimum ""} {what ""}} {
    if {![dict exists $params $key]} {
        error "$caller: parameter '$key' is missing"
    }
    set value [dict get $params $key]
    if {![string is double -strict $value]} {
        error "$caller: parameter '$key' is not a number: '$value'"
    }
    if {$minimum ne "" && $value < $minimum - 1e-9} {
        if {$what eq ""} {set what $key}
        error "$caller: $what $value um is under the minimum $minimum um"
    }
    return $value
}

proc errwell::count {caller params key {minimum 1}} {
    if {![dict exists $params $key]} {
        error "$caller: parameter '$key' is missing"
    }
    set value [dict get $params $key]
    if {![string is integer -strict $value] || $value < $minimum} {
        error "$caller: parameter '$key' must be a whole number of at least $minimum: '$value'"
    }
    return $value
}

proc errwell::word {caller params key choices} {
    if {![dict exists $params $key]} {
        error "$caller: parameter '$key' is missing"
    }
    set value [dict get $params $key]
    if {$value ni $choices} {
        error "$caller: parameter '$key' must be one of [join $choices {, }]: '$value'"
    }
    return $value
}

proc errwell::netname {caller params key} {
    if {![dict exists $params $key]} {
        error "$caller: parameter '$key' is missing"
    }
    set value [dict get $params $key]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        error "$caller: parameter '$key' is not a net name: '$value'"
    }
    return $value
}

proc errwell::on_grid {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

# DRAWING
# Coordinates are in microns and snapped to the manufacturing grid.
proc errwell::box_um {x1 y1 x2 y2} {
    snap internal
    box values [magic::u2i [on_grid $x1]] [magic::u2i [on_grid $y1]] \
        [magic::u2i [on_grid $x2]] [magic::u2i [on_grid $y2]]
}

proc errwell::rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# Vias with the metal overlap that the cut needs on two opposite sides
proc errwell::overlap {layer x y along half extra} {
    set long [expr {$half + ($along eq "x" ? $extra : 0.0)}]
    set short [expr {$half + ($along eq "x" ? 0.0 : $extra)}]
    rect $layer [expr {$x - $long}] [expr {$y - $short}] [expr {$x + $long}] [expr {$y + $short}]
}

proc errwell::via1_at {x y along {along2 ""}} {
    if {$along2 eq ""} {set along2 $along}
    overlap metal1 $x $y $along 0.13 0.03
    overlap metal2 $x $y $along2 0.13 0.03
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc errwell::via2_at {x y along} {
    overlap metal2 $x $y $along 0.14 0.045
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc errwell::pin {name layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Copies each port of a primitive into the top cell as a labelled pin,
# numbered in the given order, on layer unless layers names another.
proc errwell::top_ports {result order layer {layers {}}} {
    set index 1
    foreach net $order {
        lassign [dict get $result ports $net] x1 y1 x2 y2
        set drawn [expr {[dict exists $layers $net] ? [dict get $layers $net] : $layer}]
        rect $drawn $x1 $y1 $x2 $y2
        pin $net $drawn $x1 $y1 $x2 $y2
        port $net index $index
        incr index
    }
}

proc errwell::write_gds {path} {
    select top cell
    file mkdir [file dirname $path]
    gds write $path
}

proc errwell::instance_box {} {
    snap internal
    return [lmap value [box values] {magic::i2u $value}]
}

# Draw into a new cell and come back to the caller's cell afterwards.
proc errwell::new_cell {caller name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "$caller: cell name is not valid: '$name'"
    }
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        error "$caller: cell '$name' exists already"
    }
    set parent [cellname list window]
    load $name -silent
    box values 0 0 0 0
    return $parent
}

proc errwell::back_to {parent} {
    if {$parent ne ""} {
        load $parent -silent
    }
}

# The child's origin lands on x y of the parent, in microns.
proc errwell::place {cell {x 0} {y 0}} {
    snap internal
    box values 0 0 0 0
    getcell $cell child 0 0 parent [magic::u2i [on_grid $x]] [magic::u2i [on_grid $y]]
}

# Bounding box of a drawn cell, in microns
proc errwell::cell_box {cell} {
    set parent [cellname list window]
    load $cell -silent
    select top cell
    set found [instance_box]
    select clear
    back_to $parent
    return $found
}

proc errwell::shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}
