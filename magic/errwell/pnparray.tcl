namespace eval errwell {
    # Cell size, array pitch and lower edge of the emitter's metal1 in the
    # kit's fixed devices. The pitch is the kit's own, so neighbouring
    # collector rings abut and share their edge.
    variable pnparray_devices {
        W3p40L3p40 {size 6.70 pitch 6.44 emitter_edge 1.825}
        W0p68L0p68 {size 3.98 pitch 3.72 emitter_edge 1.575}
    }
    variable pnparray_rules {
        base_outer 0.945 base_inner 1.305 collector_outer 0.13 collector_inner 0.625
        collector_line 0.4 margin 1.0 ring_width 0.5 base_strip 0.4
        track_pitch 0.8 bus_gap 0.8 bus_pitch 0.8 bus_width 0.4 max_groups 4
    }
}

# PARAMETERS
proc errwell::pnparray_check {params} {
    variable pnparray_devices
    variable pnparray_rules
    set caller errwell::pnparray
    require_kit $caller $params

    set checked [dict create]
    dict set checked cell [netname $caller $params cell]
    foreach name [list [dict get $checked cell] [dict get $checked cell]_ring] {
        if {[lsearch -exact [cellname list allcells] $name] >= 0} {
            error "$caller: cell '$name' exists already"
        }
    }
    if {![dict exists $params device]} {
        dict set params device W3p40L3p40
    }
    dict set checked device [word $caller $params device [dict keys $pnparray_devices]]
    set rows [count $caller $params rows]
    set columns [count $caller $params columns]
    dict set checked rows $rows
    dict set checked columns $columns
    dict set checked base [netname $caller $params base]
    dict set checked collector [netname $caller $params collector]
    if {[dict get $checked base] eq [dict get $checked collector]} {
        error "$caller: base and collector are both '[dict get $checked base]'"
    }

    # Active groups, each a net and its positions {row column}
    if {![dict exists $params active]} {
        error "$caller: parameter 'active' is missing"
    }
    set active [dict get $params active]
    if {[catch {dict size $active} size] || $size == 0} {
        error "$caller: 'active' must pair each emitter net with its positions: '$active'"
    }
    if {[llength $active] != 2 * $size} {
        error "$caller: 'active' names an emitter net twice: '$active'"
    }
    if {$size > [dict get $pnparray_rules max_groups]} {
        error "$caller: 'active' has $size groups, at most [dict get $pnparray_rules max_groups] can be routed"
    }
    set taken [dict create]
    set groups [dict create]
    dict for {net positions} $active {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            error "$caller: emitter net '$net' is not a net name"
        }
        if {$net in [list [dict get $checked base] [dict get $checked collector]]} {
            error "$caller: emitter net '$net' is the base or collector net"
        }
        if {![string is list $positions]} {
            error "$caller: positions of group '$net' are not a list: '$positions'"
        }
        if {[llength $positions] == 0} {
            error "$caller: group '$net' has no active positions"
        }
        set kept {}
        foreach position $positions {
            if {![string is list $position] || [llength $position] != 2 ||
                ![string is integer -strict [lindex $position 0]] ||
                ![string is integer -strict [lindex $position 1]]} {
                error "$caller: position '$position' of group '$net' is not a {row column} pair"
            }
            lassign $position row column
            if {$row < 0 || $row >= $rows || $column < 0 || $column >= $columns} {
                error "$caller: position {$row $column} of group '$net' is outside the $rows by $columns array"
            }
            set key [list [expr {$row}] [expr {$column}]]
            if {[dict exists $taken $key]} {
                error "$caller: position {$key} is active in '[dict get $taken $key]' and '$net'"
            }
            dict set taken $key $net
            lappend kept $key
        }
        dict set groups $net $kept
    }
    dict set checked active $groups

    if {![dict exists $params ring_width]} {
        dict set params ring_width [dict get $pnparray_rules ring_width]
    }
    dict set checked ring_width [on_grid [number $caller $params ring_width 0.34 "ring width"]]
    return $checked
}

# ONE DEVICE WITH ITS BASE RING ON METAL1
# The kit's cell draws base and collector on li only, so both get mcon and
# metal1 here. The cell is placed by its lower-left corner.
proc errwell::pnparray_device {instance device x y} {
    variable pnparray_devices
    variable pnparray_rules
    dict with pnparray_rules {}
    set size [dict get $pnparray_devices $device size]

    box_um $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__pnp_05v5_$device $instance
    lassign [instance_box] gx1 gy1 gx2 gy2
    set expected [list $x $y [expr {$x + $size}] [expr {$y + $size}]]
    foreach got [list $gx1 $gy1 $gx2 $gy2] want $expected {
        if {abs($got - $want) > 0.003} {
            error "errwell::pnparray: the kit's pnp_05v5_$device generator drew {$gx1 $gy1 $gx2 $gy2}, expected {$expected}"
        }
    }

    set left_outer [expr {$x + $base_outer}]
    set left_inner [expr {$x + $base_inner}]
    set right_inner [expr {$x + $size - $base_inner}]
    set right_outer [expr {$x + $size - $base_outer}]
    set bottom_outer [expr {$y + $base_outer}]
    set bottom_inner [expr {$y + $base_inner}]
    set top_inner [expr {$y + $size - $base_inner}]
    set top_outer [expr {$y + $size - $base_outer}]
    foreach side [list \
        [list $left_outer $bottom_outer $right_outer $bottom_inner] \
        [list $left_outer $top_inner $right_outer $top_outer] \
        [list $left_outer $bottom_inner $left_inner $top_inner] \
        [list $right_inner $bottom_inner $right_outer $top_inner]] {
        rect metal1 {*}$side
    }
    set half [expr {($base_outer + $base_inner) / 2.0}]
    set cut 0.085
    set inset 0.1
    set strips [list \
        [list [expr {$left_inner + $inset}] [expr {$y + $half - $cut}] \
            [expr {$right_inner - $inset}] [expr {$y + $half + $cut}]] \
        [list [expr {$left_inner + $inset}] [expr {$y + $size - $half - $cut}] \
            [expr {$right_inner - $inset}] [expr {$y + $size - $half + $cut}]] \
        [list [expr {$x + $half - $cut}] [expr {$bottom_inner + $inset}] \
            [expr {$x + $half + $cut}] [expr {$top_inner - $inset}]] \
        [list [expr {$x + $size - $half - $cut}] [expr {$bottom_inner + $inset}] \
            [expr {$x + $size - $half + $cut}] [expr {$top_inner - $inset}]]]
    foreach strip $strips {
        rect mcon {*}$strip
    }
    return [dict create centre [list [expr {$x + $size / 2.0}] [expr {$y + $size / 2.0}]] \
        base_y [expr {$y + $half}]]
}

# THE ARRAY
proc errwell::pnparray {params} {
    variable pnparray_devices
    variable pnparray_rules
    set checked [pnparray_check $params]
    dict with pnparray_rules {}
    set name [dict get $checked cell]
    set device [dict get $checked device]
    set rows [dict get $checked rows]
    set columns [dict get $checked columns]
    set base [dict get $checked base]
    set collector [dict get $checked collector]
    set active [dict get $checked active]
    set ring_width [dict get $checked ring_width]
    dict with pnparray_devices $device {}

    set role [dict create]
    dict for {net positions} $active {
        foreach position $positions {
            dict set role $position $net
        }
    }
    set groups [dict keys $active]

    set parent [new_cell errwell::pnparray $name]
    set right [expr {($columns - 1) * $pitch + $size}]
    set top [expr {($rows - 1) * $pitch + $size}]
    set inner [list [expr {-$margin}] [expr {-$margin}] [expr {$right + $margin}] [expr {$top + $margin}]]
    set ports [dict create]
    set placed {}

    # DEVICES
    set tracks [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch}]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $pitch}]
            set drawn [pnparray_device ${name}_q${row}_$column $device $x $y]
            lassign [dict get $drawn centre] cx cy
            set base_y [dict get $drawn base_y]
            via1_at $cx $base_y x
            set position [list $row $column]
            if {[dict exists $role $position]} {
                set net [dict get $role $position]
                set index [lsearch -exact $groups $net]
                set track [expr {$cx + ($index - ([llength $groups] - 1) / 2.0) * $track_pitch}]
                via1_at $cx $cy x
                rect metal2 [expr {min($cx, $track) - 0.16}] [expr {$cy - 0.15}] \
                    [expr {max($cx, $track) + 0.16}] [expr {$cy + 0.15}]
                via2_at $track $cy x
                set key [list $net $track]
                if {![dict exists $tracks $key] || [dict get $tracks $key] < $cy} {
                    dict set tracks $key $cy
                }
                lappend placed [dict create position $position role $net centre [list $cx $cy]]
            } else {
                rect metal1 [expr {$cx - 0.3}] $base_y [expr {$cx + 0.3}] [expr {$y + $emitter_edge + 0.1}]
                lappend placed [dict create position $position role dummy centre [list $cx $cy]]
            }
        }

        # Base strap of the row on metal2
        set last [expr {($columns - 1) * $pitch + $size / 2.0}]
        rect metal2 [expr {-$margin + 0.2}] [expr {$base_y - 0.15}] [expr {$last + 0.16}] [expr {$base_y + 0.15}]
    }

    # BASE PORT
    set base_box [list [expr {-$margin + 0.2}] 0 [expr {-$margin + 0.2 + $base_strip}] $top]
    rect metal2 {*}$base_box
    pin $base metal2 {*}$base_box
    dict set ports $base $base_box

    # COLLECTOR LINES
    # A metal1 line runs down every column edge of the collector grid and
    # reaches into the ring at both ends.
    set half_line [expr {$collector_line / 2.0}]
    set edge [expr {($collector_outer + $collector_inner) / 2.0}]
    set lines [list $edge]
    for {set column 1} {$column < $columns} {incr column} {
        lappend lines [expr {$column * $pitch + $collector_outer}]
    }
    lappend lines [expr {$right - $edge}]
    set low [expr {-$margin - $ring_width / 2.0}]
    set high [expr {$top + $margin + $ring_width / 2.0}]
    foreach line $lines {
        rect metal1 [expr {$line - $half_line}] $low [expr {$line + $half_line}] $high
        rect mcon [expr {$line - 0.085}] [expr {$collector_outer + 0.2}] \
            [expr {$line + 0.085}] [expr {$top - $collector_outer - 0.2}]
    }

    # RING
    set ring [ring [dict create cell ${name}_ring box $inner kind ptap net $collector width $ring_width]]
    place ${name}_ring
    lassign [dict get $ring ports $collector] px1 py1 px2 py2
    rect metal1 $px1 $py1 $px2 $py2
    pin $collector metal1 $px1 $py1 $px2 $py2
    dict set ports $collector [list $px1 $py1 $px2 $py2]

    # EMITTER BUSES BELOW THE RING
    set index 0
    foreach net $groups {
        set bus_y [expr {-$margin - $ring_width - $bus_gap - $index * $bus_pitch}]
        set bus [list 0 [expr {$bus_y - $bus_width / 2.0}] $right [expr {$bus_y + $bus_width / 2.0}]]
        dict for {key reach} $tracks {
            lassign $key owner track
            if {$owner ne $net} {
                continue
            }
            rect metal3 [expr {$track - 0.2}] $bus_y [expr {$track + 0.2}] $reach
            via2_at $track $bus_y x
            set bus [list [expr {min([lindex $bus 0], $track - 0.2)}] [lindex $bus 1] \
                [expr {max([lindex $bus 2], $track + 0.2)}] [lindex $bus 3]]
        }
        rect metal2 {*}$bus
        pin $net metal2 {*}$bus
        dict set ports $net $bus
        incr index
    }

    back_to $parent
    return [dict create cell $name ring [dict get $ring cell] inner [dict get $ring inner] \
        outer [dict get $ring outer] devices $placed ports $ports device $device]
}
