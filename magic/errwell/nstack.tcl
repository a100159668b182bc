namespace eval errwell {
    variable nstack_device sky130_fd_pr__nfet_g5v0d10v5
    variable nstack_rules {
        contact_pitch_add 0.29 diff_beyond_strip 0.145 pad_offset 0.275
        pad_reach 0.44 poly_reach 0.13 bus_offset 0.7 bus_width 0.3
        unit_margin 0.3 unit_gap 1.2 body_margin 0.4 ring_width 0.5
        pwell_margin 0.45 wall 2.0 tub_margin 0.9 tub_gap 7.0
        nwell_beyond_dnwell 0.4 outer_margin 1.0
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
        lappend devices [dict create \
            parallel [count $caller $device parallel] \
            series [count $caller $device series] \
            connect [word $caller $device connect {diode source}]]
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
        lappend tubs [dict create net $net devices $members]
    }
    if {$next != $count} {
        error "$caller: tubs hold $next of $count devices"
    }
    dict set checked tubs $tubs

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
    return $checked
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
proc errwell::nstack_device {name w l device left bottom drain source} {
    variable nstack_rules
    dict with nstack_rules {}
    set parallel [dict get $device parallel]
    set series [dict get $device series]
    set connect [dict get $device connect]

    set ring_inner_left [expr {$left + $pwell_margin + $ring_width}]
    set ring_inner_bottom [expr {$bottom + $pwell_margin + $ring_width}]
    set x [expr {$ring_inner_left + $body_margin}]
    set y [expr {$ring_inner_bottom + $body_margin}]
    set units {}
    for {set unit 0} {$unit < $series} {incr unit} {
        set drawn [nstack_unit ${name}_u$unit $w $l $parallel $connect $x $y]
        lappend units $drawn
        set x [expr {[lindex [dict get $drawn extent] 2] + $unit_gap}]
    }

    # Series units: each source bus to the next drain bus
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

    # Gate bus on metal3 over every pad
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
    set middle [expr {($by1 + $by2) / 2.0}]
    via2_at $tap_x $middle x

    # Body ring on the source
    set right [expr {[lindex [dict get $last extent] 2] + $body_margin}]
    set top [expr {[lindex [dict get $first extent] 3]}]
    foreach drawn $units {
        set top [expr {max($top, [lindex [dict get $drawn extent] 3])}]
    }
    set top [expr {$top + $body_margin}]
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
    return [dict create pwell $pwell drain_bus [dict get $first top_bus] \
        source_bus [dict get $last bottom_bus] ring $ring]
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

    set parent [new_cell errwell::nstack $name]
    set result [dict create cell $name ports [dict create] tubs {}]
    set ports [dict create]

    # Devices in tubs, left to right
    set drawn {}
    set tub_boxes {}
    set base [expr {$tub_margin + $ring_width + $nwell_beyond_dnwell + $outer_margin + $ring_width}]
    set x $base
    foreach tub [dict get $checked tubs] {
        set first_pwell {}
        foreach index [dict get $tub devices] {
            set device [lindex $devices $index]
            set here [nstack_device ${name}_d$index $w $l $device $x $base \
                [lindex $nets $index] [lindex $nets [expr {$index + 1}]]]
            lappend drawn $here
            set pwell [dict get $here pwell]
            rect pwell {*}$pwell
            set x [expr {[lindex $pwell 2] + $wall}]
        }
        set x [expr {$x - $wall}]
        set members [lrange $drawn [lindex [dict get $tub devices] 0] end]
        set x1 [lindex [dict get [lindex $members 0] pwell] 0]
        set y1 $base
        set y2 $base
        foreach member $members {
            set y2 [expr {max($y2, [lindex [dict get $member pwell] 3])}]
        }
        set inner [list [expr {$x1 - $tub_margin}] [expr {$y1 - $tub_margin}] \
            [expr {$x + $tub_margin}] [expr {$y2 + $tub_margin}]]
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
    foreach here $drawn {
        rect pwell {*}[dict get $here pwell]
    }

    # Stack nets between devices
    for {set index 0} {$index < [llength $drawn] - 1} {incr index} {
        set here [lindex $drawn $index]
        set there [lindex $drawn [expr {$index + 1}]]
        set middle [expr {([lindex [dict get $here pwell] 2] + [lindex [dict get $there pwell] 0]) / 2.0}]
        lassign [dict get $here source_bus] bx1 by1 bx2 by2
        lassign [dict get $there drain_bus] tx1 ty1 tx2 ty2
        rect metal2 $bx2 $by1 [expr {$middle + 0.15}] $by2
        rect metal2 [expr {$middle - 0.15}] [expr {min($by1, $ty1)}] [expr {$middle + 0.15}] [expr {max($by2, $ty2)}]
        rect metal2 [expr {$middle - 0.15}] $ty1 $tx1 $ty2
        set net [lindex $nets [expr {$index + 1}]]
        set label [list [expr {$middle - 0.15}] [expr {min($by1, $ty1)}] [expr {$middle + 0.15}] [expr {max($by2, $ty2)}]]
        pin $net metal2 {*}$label
        dict set ports $net $label
    }
    set top_bus [dict get [lindex $drawn 0] drain_bus]
    pin [lindex $nets 0] metal2 {*}$top_bus
    dict set ports [lindex $nets 0] $top_bus
    set bottom_bus [dict get [lindex $drawn end] source_bus]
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
    }

    dict set result ports $ports
    back_to $parent
    return $result
}
