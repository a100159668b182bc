namespace eval errwell {
    variable nstack_device sky130_fd_pr__nfet_g5v0d10v5
    variable nstack_rules {
        contact_pitch_add 0.29 diff_beyond_strip 0.145 pad_offset 0.275
        pad_reach 0.44 poly_reach 0.13 bus_offset 0.7 bus_width 0.3
        unit_margin 0.3 unit_gap 1.2 body_margin 0.4 ring_width 0.5
        pwell_margin 0.45 wall 2.0 tub_margin 0.9 tub_gap 7.0
        nwell_beyond_dnwell 0.4 outer_margin 1.0 row_gap 1.2 strap_offset 0.6 strap_width 0.3
        link_inset 0.5
    }
}

# PARAMETERS
proc errwell::nstack_check {params} {
    variable nstack_device
    set caller errwell::nstack
    require_kit $caller $params

    set kit_defaults [sky130::${nstack_device}_defaults]
    set wmin [dict get $kit_defaults wmin]
    set lmin [dict get $kit_defaults lmin]
    set checked [dict create]
    dict set checked cell [netname $caller $params cell]
    dict set checked w [on_grid [number $caller $params w $wmin "unit W"]]
    dict set checked l [on_grid [number $caller $params l $lmin "unit L"]]

    # Devices
    if {![dict exists $params devices] || [llength [dict get $params devices]] == 0} {
        error "$caller: parameter 'devices' is missing"
    }
    set devices {}
    foreach device [dict get $params devices] {
        if {[catch {dict size $device}]} {
            error "$caller: a device is not a dictionary: '$device'"
        }
        if {![dict exists $device rows]} {dict set device rows 1}
        lappend devices [dict create \
            parallel [count $caller $device parallel] \
            series [count $caller $device series] \
            connect [word $caller $device connect {diode source}] \
            rows [count $caller $device rows]]
    }
    dict set checked devices $devices
    set count [llength $devices]

    # Nets, top to bottom
    if {![dict exists $params nets]} {
        error "$caller: parameter 'nets' is missing"
    }
    set nets [dict get $params nets]
    if {[llength $nets] != $count + 1} {
        error "$caller: 'nets' must name [expr {$count + 1}] nets, top to bottom: '$nets'"
    }
    foreach net $nets {
        netname $caller [dict create net $net] net
    }
    if {[llength [lsort -unique $nets]] != [llength $nets]} {
        error "$caller: 'nets' repeats a net: '$nets'"
    }
    dict set checked nets $nets

    # Tubs, each a run of neighbouring devices
    if {![dict exists $params tubs] || [llength [dict get $params tubs]] == 0} {
        error "$caller: parameter 'tubs' is missing"
    }
    set next 0
    set tubs {}
    foreach tub [dict get $params tubs] {
        if {[catch {dict size $tub}]} {
            error "$caller: a tub is not a dictionary: '$tub'"
        }
        set net [netname $caller $tub net]
        if {$net in $nets} {
            error "$caller: tub net '$net' is a stack net, so its pwells would short to the tub"
        }
        if {![dict exists $tub devices]} {
            error "$caller: tub '$net' names no devices"
        }
        set members [dict get $tub devices]
        if {[llength $members] == 0} {
            error "$caller: tub '$net' names no devices"
        }
        foreach member $members {
            if {$member ne $next} {
                error "$caller: tubs must hold the devices in order, each once: expected device $next, got '$member'"
            }
            incr next
        }
        set kept [dict create net $net devices $members]
        if {[dict exists $tub columns]} {
            dict set kept columns [count $caller $tub columns]
        }
        lappend tubs $kept
    }
    if {$next != $count} {
        error "$caller: tubs hold $next of $count devices"
    }
    dict set checked tubs $tubs
    if {[llength $tubs] > 1} {
        foreach tub $tubs {
            if {[dict exists $tub columns]} {
                error "$caller: tub '[dict get $tub net]' sets columns, which a stack of one tub only takes"
            }
        }
    }

    set ring ""
    if {[dict exists $params ring] && [dict get $params ring] ne ""} {
        set ring [netname $caller $params ring]
        if {$ring in $nets} {
            error "$caller: ring net '$ring' is a stack net"
        }
    }
    foreach tub $tubs {
        if {$ring ne "" && [dict get $tub net] eq $ring} {
            error "$caller: ring net '$ring' is a tub net"
        }
    }
    dict set checked ring $ring

    # Replica pwells, each beside its own device
    set replicas {}
    set taken [concat $nets [lmap tub $tubs {dict get $tub net}] [list $ring]]
    set copied {}
    if {[dict exists $params replicas]} {
        foreach replica [dict get $params replicas] {
            if {[catch {dict size $replica}]} {
                error "$caller: a replica is not a dictionary: '$replica'"
            }
            if {![dict exists $replica device]} {
                error "$caller: a replica names no device: '$replica'"
            }
            set index [dict get $replica device]
            if {![string is integer -strict $index] || $index < 0 || $index >= $count} {
                error "$caller: replica of unknown device '$index' (devices 0 to [expr {$count - 1}])"
            }
            set index [expr {$index}]
            if {$index in $copied} {
                error "$caller: device $index has two replicas"
            }
            lappend copied $index
            set net [netname $caller $replica net]
            if {$net in $taken} {
                error "$caller: replica net '$net' is already a stack, tub, ring or replica net"
            }
            lappend taken $net
            if {![dict exists $replica dummy]} {dict set replica dummy 0}
            set dummy [dict get $replica dummy]
            if {$dummy ni {0 1}} {
                error "$caller: replica of device $index: 'dummy' must be 0 or 1: '$dummy'"
            }
            if {$dummy && [dict get [lindex $devices $index] series] > 1} {
                error "$caller: replica of device $index: a dummy is drawn only for a device of one series unit"
            }
            lappend replicas [dict create device $index net $net dummy $dummy]
        }
    }
    dict set checked replicas $replicas
    dict set checked places [nstack_places $caller $checked]
    return $checked
}

# PLACES
# Each tub holds its devices in order, each followed by its replica, row by
# row downward in its columns. A device must sit right of or under the one
# above it in the stack, so that their link crosses no other pwell.
proc errwell::nstack_places {caller checked} {
    set places {}
    set tub_index 0
    foreach tub [dict get $checked tubs] {
        set items {}
        foreach index [dict get $tub devices] {
            lappend items [dict create kind device index $index]
            foreach replica [dict get $checked replicas] {
                if {[dict get $replica device] == $index} {
                    lappend items [dict merge [dict create kind replica index $index] $replica]
                }
            }
        }
        set columns [expr {[dict exists $tub columns] ? [dict get $tub columns] : [llength $items]}]
        set item_index 0
        foreach item $items {
            dict set item tub $tub_index
            dict set item row [expr {$item_index / $columns}]
            dict set item column [expr {$item_index % $columns}]
            dict set item last [expr {$item_index == [llength $items] - 1}]
            dict set item first [expr {$item_index == 0}]
            lappend places $item
            incr item_index
        }
        incr tub_index
    }

    set count [llength [dict get $checked devices]]
    for {set index 0} {$index < $count - 1} {incr index} {
        set here [nstack_place_of $places device $index]
        set there [nstack_place_of $places device [expr {$index + 1}]]
        set link [nstack_link $here $there]
        if {$link eq ""} {
            error "$caller: device [expr {$index + 1}] is neither right of nor under device $index, so their link would cross another pwell"
        }
    }
    return $places
}

proc errwell::nstack_place_of {places kind index} {
    foreach place $places {
        if {[dict get $place kind] eq $kind && [dict get $place index] == $index} {
            return $place
        }
    }
    return ""
}

proc errwell::nstack_link {here there} {
    if {[dict get $here tub] == [dict get $there tub]} {
        if {[dict get $here row] == [dict get $there row] &&
            [dict get $here column] + 1 == [dict get $there column]} {
            return right
        }
        if {[dict get $here column] == [dict get $there column] &&
            [dict get $here row] + 1 == [dict get $there row]} {
            return under
        }
        return ""
    }
    if {[dict get $here tub] + 1 == [dict get $there tub] &&
        [dict get $here last] && [dict get $there first]} {
        return right
    }
    return ""
}

# ONE UNIT
# The kit's generator centres the gate region on its origin and places the
# instance by its bounding box, so the origin is found from the same rules.
proc errwell::nstack_unit {instance w l parallel connect left bottom} {
    variable nstack_device
    variable nstack_rules
    dict with nstack_rules {}

    set pitch [expr {$l + $contact_pitch_add}]
    set top_pads [expr {$connect eq "diode"}]
    set below [expr {$top_pads ? $poly_reach : $pad_reach}]
    set above [expr {$top_pads ? $pad_reach : $poly_reach}]

    set x0 [expr {$left + $unit_margin}]
    set oy [expr {$bottom + $bus_offset + $bus_width + $w / 2.0}]
    set ox [expr {$x0 + $parallel * $pitch / 2.0}]
    set gencell_left [expr {$x0 - $diff_beyond_strip}]
    set gencell_bottom [expr {$oy - $w / 2.0 - $below}]

    box_um $gencell_left $gencell_bottom $gencell_left $gencell_bottom
    magic::gencell sky130::$nstack_device $instance w $w l $l nf $parallel m 1 guard 0 \
        topc $top_pads botc [expr {!$top_pads}] full_metal 1
    lassign [instance_box] gx1 gy1 gx2 gy2
    set expected [list $gencell_left $gencell_bottom \
        [expr {$x0 + $parallel * $pitch + $diff_beyond_strip}] [expr {$oy + $w / 2.0 + $above}]]
    foreach got [list $gx1 $gy1 $gx2 $gy2] want $expected {
        if {abs($got - $want) > 0.003} {
            error "errwell::nstack: the kit's $nstack_device generator drew {$gx1 $gy1 $gx2 $gy2}, expected {$expected}"
        }
    }

    # Buses, strips and pads
    set xlast [expr {$x0 + $parallel * $pitch}]
    set top_bus [list [expr {$x0 - 0.2}] [expr {$oy + $w / 2.0 + $bus_offset}] \
        [expr {$xlast + 0.2}] [expr {$oy + $w / 2.0 + $bus_offset + $bus_width}]]
    set bottom_bus [list [expr {$x0 - 0.2}] [expr {$oy - $w / 2.0 - $bus_offset - $bus_width}] \
        [expr {$xlast + 0.2}] [expr {$oy - $w / 2.0 - $bus_offset}]]
    rect metal2 {*}$top_bus
    rect metal2 {*}$bottom_bus

    for {set k 0} {$k <= $parallel} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        via1_at $x $oy y
        if {$k % 2 == 0} {
            rect metal2 [expr {$x - 0.07}] $oy [expr {$x + 0.07}] [lindex $top_bus 1]
        } else {
            rect metal2 [expr {$x - 0.07}] [lindex $bottom_bus 3] [expr {$x + 0.07}] $oy
        }
    }

    set pad_y [expr {$top_pads ? $oy + $w / 2.0 + $pad_offset : $oy - $w / 2.0 - $pad_offset}]
    set gates {}
    for {set j 0} {$j < $parallel} {incr j} {
        set x [expr {$x0 + ($j + 0.5) * $pitch}]
        lappend gates $x
        via1_at $x $pad_y x y
        via2_at $x $pad_y y
    }

    set extent [list $left $bottom [expr {$xlast + $unit_margin}] \
        [expr {$oy + $w / 2.0 + $bus_offset + $bus_width}]]
    return [dict create top_bus $top_bus bottom_bus $bottom_bus pad_y $pad_y gates $gates \
        x0 $x0 xlast $xlast extent $extent]
}

# ONE DEVICE IN ITS OWN PWELL
# Width and height of a device's pwell, from the same rules that draw it
proc errwell::nstack_device_size {w l device} {
    variable nstack_rules
    dict with nstack_rules {}
    set parallel [dict get $device parallel]
    set series [dict get $device series]
    set rows [dict get $device rows]
    set pitch [expr {$l + $contact_pitch_add}]
    set unit [expr {2 * $unit_margin + $parallel * $pitch}]
    set edge [expr {2 * ($pwell_margin + $ring_width + $body_margin)}]
    set width [expr {$edge + $series * $unit + ($series - 1) * $unit_gap}]
    set height [expr {$edge + $rows * ($w + 2 * ($bus_offset + $bus_width)) + ($rows - 1) * $row_gap}]
    return [list [on_grid $width] [on_grid $height]]
}

# Rows of parallel copies, stacked upward. Every row has its own gate bus
# and tie; straps left of the rows join their drains, right of them their sources.
proc errwell::nstack_device {name w l device left bottom drain source} {
    variable nstack_rules
    dict with nstack_rules {}
    set parallel [dict get $device parallel]
    set series [dict get $device series]
    set connect [dict get $device connect]
    set rows [dict get $device rows]

    set ring_inner_left [expr {$left + $pwell_margin + $ring_width}]
    set ring_inner_bottom [expr {$bottom + $pwell_margin + $ring_width}]
    set y [expr {$ring_inner_bottom + $body_margin}]
    set drawn_rows {}
    for {set row 0} {$row < $rows} {incr row} {
        set x [expr {$ring_inner_left + $body_margin}]
        set units {}
        for {set unit 0} {$unit < $series} {incr unit} {
            set suffix [expr {$rows > 1 ? "_r${row}u$unit" : "_u$unit"}]
            set drawn [nstack_unit ${name}$suffix $w $l $parallel $connect $x $y]
            lappend units $drawn
            set x [expr {[lindex [dict get $drawn extent] 2] + $unit_gap}]
        }
        nstack_row_wiring $units $connect
        lappend drawn_rows $units
        set y [expr {[lindex [dict get [lindex $units 0] extent] 3] + $row_gap}]
    }

    # Rows joined
    set first_units [lmap units $drawn_rows {lindex $units 0}]
    set last_units [lmap units $drawn_rows {lindex $units end}]
    if {$rows > 1} {
        set strap_x [expr {[dict get [lindex $first_units 0] x0] - $strap_offset}]
        nstack_strap $strap_x [lmap unit $first_units {dict get $unit top_bus}] left
        set strap_x [expr {[dict get [lindex $last_units 0] xlast] + $strap_offset}]
        nstack_strap $strap_x [lmap unit $last_units {dict get $unit bottom_bus}] right
    }

    # Body ring on the source
    set bottom_row [lindex $drawn_rows 0]
    set last [lindex $bottom_row end]
    set right [expr {[lindex [dict get $last extent] 2] + $body_margin}]
    set top [expr {[lindex [dict get [lindex $drawn_rows end 0] extent] 3] + $body_margin}]
    set ring [ring [dict create cell ${name} box [list $ring_inner_left $ring_inner_bottom $right $top] \
        kind ptap net $source width $ring_width]]
    place $name

    set body_x [dict get $last xlast]
    lassign [dict get $last bottom_bus] bx1 by1 bx2 by2
    set ring_y [expr {$ring_inner_bottom - $ring_width / 2.0}]
    rect metal2 [expr {$body_x - 0.15}] [expr {$ring_y - 0.13}] [expr {$body_x + 0.15}] $by1
    via1_at $body_x $ring_y y

    set pwell [list $left $bottom [expr {$right + $ring_width + $pwell_margin}] \
        [expr {$top + $ring_width + $pwell_margin}]]
    set expected [nstack_device_size $w $l $device]
    set size [list [expr {[lindex $pwell 2] - $left}] [expr {[lindex $pwell 3] - $bottom}]]
    foreach got $size want $expected {
        if {abs($got - $want) > 0.003} {
            error "errwell::nstack: device $name drew a pwell of {$size}, its rules give {$expected}"
        }
    }
    return [dict create pwell $pwell drain_bus [dict get [lindex $drawn_rows end 0] top_bus] \
        source_bus [dict get $last bottom_bus] ring $ring \
        drain_buses [lmap unit $first_units {dict get $unit top_bus}] \
        source_buses [lmap unit $last_units {dict get $unit bottom_bus}]]
}

# Series links and the gate bus of one row
proc errwell::nstack_row_wiring {units connect} {
    set series [llength $units]
    for {set unit 0} {$unit < $series - 1} {incr unit} {
        set here [lindex $units $unit]
        set there [lindex $units [expr {$unit + 1}]]
        set middle [expr {([lindex [dict get $here extent] 2] + [lindex [dict get $there extent] 0]) / 2.0}]
        lassign [dict get $here bottom_bus] bx1 by1 bx2 by2
        lassign [dict get $there top_bus] tx1 ty1 tx2 ty2
        rect metal2 $bx2 $by1 [expr {$middle + 0.15}] $by2
        rect metal2 [expr {$middle - 0.15}] $by1 [expr {$middle + 0.15}] $ty2
        rect metal2 [expr {$middle - 0.15}] $ty1 $tx1 $ty2
    }

    set first [lindex $units 0]
    set last [lindex $units end]
    set pad_y [dict get $first pad_y]
    set gate_left [expr {[lindex [dict get $first gates] 0] - 0.2}]
    set gate_right [expr {[lindex [dict get $last gates] end] + 0.2}]
    rect metal3 $gate_left [expr {$pad_y - 0.2}] $gate_right [expr {$pad_y + 0.2}]
    if {$connect eq "diode"} {
        set tap_x [dict get $first x0]
        lassign [dict get $first top_bus] bx1 by1 bx2 by2
        rect metal3 [expr {$tap_x - 0.2}] $pad_y [expr {[lindex [dict get $first gates] 0] + 0.2}] $by2
    } else {
        set tap_x [dict get $last xlast]
        lassign [dict get $last bottom_bus] bx1 by1 bx2 by2
        rect metal3 [expr {[lindex [dict get $last gates] end] - 0.2}] $by1 [expr {$tap_x + 0.2}] $pad_y
    }
    via2_at $tap_x [expr {($by1 + $by2) / 2.0}] x
}

# A vertical metal2 strap beside the buses, with a stub to each
proc errwell::nstack_strap {x buses side} {
    variable nstack_rules
    set half [expr {[dict get $nstack_rules strap_width] / 2.0}]
    set low 1e9
    set high -1e9
    foreach bus $buses {
        lassign $bus bx1 by1 bx2 by2
        set low [expr {min($low, $by1)}]
        set high [expr {max($high, $by2)}]
        if {$side eq "left"} {
            rect metal2 [expr {$x - $half}] $by1 $bx1 $by2
        } else {
            rect metal2 $bx2 $by1 [expr {$x + $half}] $by2
        }
    }
    rect metal2 [expr {$x - $half}] $low [expr {$x + $half}] $high
}

# A REPLICA PWELL
# The pwell and ring of a device's size, on the replica net; a dummy holds a
# copy of the device with every terminal on that net.
proc errwell::nstack_replica {name w l device left bottom net dummy} {
    variable nstack_rules
    dict with nstack_rules {}
    if {$dummy} {
        set copy [dict merge $device {connect diode}]
        set here [nstack_device $name $w $l $copy $left $bottom $net $net]
        set buses [concat [dict get $here drain_buses] [dict get $here source_buses]]
        lassign [dict get $here source_bus] bx1 by1 bx2 by2
        nstack_strap [expr {$bx2 - 0.2 + $strap_offset}] $buses right
        return $here
    }
    lassign [nstack_device_size $w $l $device] width height
    set pwell [list $left $bottom [expr {$left + $width}] [expr {$bottom + $height}]]
    set edge [expr {$pwell_margin + $ring_width}]
    set inner [list [expr {$left + $edge}] [expr {$bottom + $edge}] \
        [expr {$left + $width - $edge}] [expr {$bottom + $height - $edge}]]
    set ring [ring [dict create cell $name box $inner kind ptap net $net width $ring_width]]
    place $name
    return [dict create pwell $pwell ring $ring]
}

# THE STACK
proc errwell::nstack {params} {
    variable nstack_rules
    set checked [nstack_check $params]
    dict with nstack_rules {}
    set name [dict get $checked cell]
    set w [dict get $checked w]
    set l [dict get $checked l]
    set nets [dict get $checked nets]
    set devices [dict get $checked devices]
    set places [dict get $checked places]

    set parent [new_cell errwell::nstack $name]
    set result [dict create cell $name ports [dict create] tubs {} pwells {}]
    set ports [dict create]

    # Grid of each tub: rows downward, each column as wide as its widest pwell
    set base [expr {$tub_margin + $ring_width + $nwell_beyond_dnwell + $outer_margin + $ring_width}]
    set x $base
    set tub_boxes {}
    set drawn [dict create]
    set tub_count [llength [dict get $checked tubs]]
    for {set tub_index 0} {$tub_index < $tub_count} {incr tub_index} {
        set tub [lindex [dict get $checked tubs] $tub_index]
        set items [lmap place $places {
            if {[dict get $place tub] != $tub_index} continue
            set place
        }]
        set heights [dict create]
        set widths [dict create]
        foreach item $items {
            lassign [nstack_device_size $w $l [lindex $devices [dict get $item index]]] width height
            set row [dict get $item row]
            if {![dict exists $heights $row] || [dict get $heights $row] < $height} {
                dict set heights $row $height
            }
            set column [dict get $item column]
            if {![dict exists $widths $column] || [dict get $widths $column] < $width} {
                dict set widths $column $width
            }
        }
        set column_x [dict create]
        set x_here $x
        for {set column 0} {$column < [dict size $widths]} {incr column} {
            dict set column_x $column $x_here
            set x_here [expr {$x_here + [dict get $widths $column] + $wall}]
        }
        set row_count [dict size $heights]
        set row_top [expr {$base - $wall}]
        for {set row 0} {$row < $row_count} {incr row} {
            set row_top [expr {$row_top + [dict get $heights $row] + $wall}]
        }
        set tub_left $x
        set tops [dict create]
        foreach item $items {
            set row [dict get $item row]
            if {![dict exists $tops $row]} {
                dict set tops $row $row_top
                set row_top [expr {$row_top - [dict get $heights $row] - $wall}]
            }
        }
        set right $tub_left
        foreach item $items {
            set index [dict get $item index]
            set device [lindex $devices $index]
            set row [dict get $item row]
            lassign [nstack_device_size $w $l $device] width height
            set left [dict get $column_x [dict get $item column]]
            set bottom [expr {[dict get $tops $row] - $height}]
            if {[dict get $item kind] eq "device"} {
                set here [nstack_device ${name}_d$index $w $l $device $left $bottom \
                    [lindex $nets $index] [lindex $nets [expr {$index + 1}]]]
                set key [list device $index]
                set net [lindex $nets [expr {$index + 1}]]
            } else {
                set net [dict get $item net]
                set here [nstack_replica ${name}_r$index $w $l $device $left $bottom $net [dict get $item dummy]]
                set key [list replica $index]
                lassign [dict get $here ring ports $net] px1 py1 px2 py2
                rect metal1 $px1 $py1 $px2 $py2
                pin $net metal1 $px1 $py1 $px2 $py2
                dict set ports $net [list $px1 $py1 $px2 $py2]
            }
            dict set here place $item
            dict set drawn $key $here
            rect pwell {*}[dict get $here pwell]
            dict lappend result pwells [dict create kind [dict get $item kind] device $index net $net \
                box [dict get $here pwell]]
            set right [expr {max($right, $left + $width)}]
        }

        set x1 $tub_left
        set y1 $base
        set x2 $right
        set y2 [expr {[dict get $tops 0]}]
        set inner [list [expr {$x1 - $tub_margin}] [expr {$y1 - $tub_margin}] \
            [expr {$x2 + $tub_margin}] [expr {$y2 + $tub_margin}]]
        lassign $inner ix1 iy1 ix2 iy2
        set dnwell [list [expr {$ix1 - $ring_width}] [expr {$iy1 - $ring_width}] \
            [expr {$ix2 + $ring_width}] [expr {$iy2 + $ring_width}]]
        lappend tub_boxes [list $dnwell [dict get $tub net] $inner]
        set x [expr {[lindex $dnwell 2] + $tub_gap + $ring_width + $tub_margin}]
    }

    # Wells: nwell over each tub, pwells cut back out of it
    set index 0
    foreach tub $tub_boxes {
        lassign $tub dnwell net inner
        lassign $dnwell dx1 dy1 dx2 dy2
        rect dnwell {*}$dnwell
        rect nwell [expr {$dx1 - $nwell_beyond_dnwell}] [expr {$dy1 - $nwell_beyond_dnwell}] \
            [expr {$dx2 + $nwell_beyond_dnwell}] [expr {$dy2 + $nwell_beyond_dnwell}]
        set ring [ring [dict create cell ${name}_tub$index box $inner kind ntap net $net width $ring_width]]
        place ${name}_tub$index
        dict lappend result tubs [dict create net $net dnwell $dnwell ring [dict get $ring cell]]
        lassign [dict get $ring ports $net] px1 py1 px2 py2
        rect metal1 $px1 $py1 $px2 $py2
        pin $net metal1 $px1 $py1 $px2 $py2
        dict set ports $net [list $px1 $py1 $px2 $py2]
        incr index
    }
    dict for {key here} $drawn {
        rect pwell {*}[dict get $here pwell]
    }

    # Stack nets between devices
    for {set index 0} {$index < [llength $devices] - 1} {incr index} {
        set here [dict get $drawn [list device $index]]
        set there [dict get $drawn [list device [expr {$index + 1}]]]
        lassign [dict get $here source_bus] bx1 by1 bx2 by2
        lassign [dict get $there drain_bus] tx1 ty1 tx2 ty2
        set net [lindex $nets [expr {$index + 1}]]
        if {[nstack_link [dict get $here place] [dict get $there place]] eq "right"} {
            set middle [expr {([lindex [dict get $here pwell] 2] + [lindex [dict get $there pwell] 0]) / 2.0}]
            rect metal2 $bx2 $by1 [expr {$middle + 0.15}] $by2
            rect metal2 [expr {$middle - 0.15}] [expr {min($by1, $ty1)}] [expr {$middle + 0.15}] [expr {max($by2, $ty2)}]
            rect metal2 [expr {$middle - 0.15}] $ty1 $tx1 $ty2
            set label [list [expr {$middle - 0.15}] [expr {min($by1, $ty1)}] [expr {$middle + 0.15}] [expr {max($by2, $ty2)}]]
        } else {
            set strap_x [expr {max($bx1, $tx1) + $link_inset}]
            if {$strap_x > min($bx2, $tx2) - $link_inset} {
                error "errwell::nstack: device [expr {$index + 1}] under device $index shares no span of their buses for the link"
            }
            set half [expr {$strap_width / 2.0}]
            rect metal2 [expr {$strap_x - $half}] $ty1 [expr {$strap_x + $half}] $by2
            set label [list [expr {$strap_x - $half}] [lindex [dict get $there pwell] 3] \
                [expr {$strap_x + $half}] [lindex [dict get $here pwell] 1]]
        }
        pin $net metal2 {*}$label
        dict set ports $net $label
    }
    set top_bus [dict get [dict get $drawn {device 0}] drain_bus]
    pin [lindex $nets 0] metal2 {*}$top_bus
    dict set ports [lindex $nets 0] $top_bus
    set bottom_bus [dict get [dict get $drawn [list device [expr {[llength $devices] - 1}]]] source_bus]
    pin [lindex $nets end] metal2 {*}$bottom_bus
    dict set ports [lindex $nets end] $bottom_bus

    # Substrate ring round every tub
    set ring_net [dict get $checked ring]
    if {$ring_net ne ""} {
        set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
        foreach tub $tub_boxes {
            lassign [lindex $tub 0] dx1 dy1 dx2 dy2
            set x1 [expr {min($x1, $dx1)}]
            set y1 [expr {min($y1, $dy1)}]
            set x2 [expr {max($x2, $dx2)}]
            set y2 [expr {max($y2, $dy2)}]
        }
        set reach [expr {$nwell_beyond_dnwell + $outer_margin}]
        set inner [list [expr {$x1 - $reach}] [expr {$y1 - $reach}] [expr {$x2 + $reach}] [expr {$y2 + $reach}]]
        set ring [ring [dict create cell ${name}_ring box $inner kind ptap net $ring_net width $ring_width]]
        place ${name}_ring
        lassign [dict get $ring ports $ring_net] px1 py1 px2 py2
        rect metal1 $px1 $py1 $px2 $py2
        pin $ring_net metal1 $px1 $py1 $px2 $py2
        dict set ports $ring_net [list $px1 $py1 $px2 $py2]
        dict set result ring [dict get $ring cell]
        dict set result outer [list [expr {[lindex $inner 0] - $ring_width}] [expr {[lindex $inner 1] - $ring_width}] \
            [expr {[lindex $inner 2] + $ring_width}] [expr {[lindex $inner 3] + $ring_width}]]
    }

    dict set result ports $ports
    back_to $parent
    return $result
}
