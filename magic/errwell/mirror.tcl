namespace eval errwell {
    # Offsets of the kit's single-finger unit from its bounding box: diffusion
    # inset, reach below the diffusion, reach above it and gate pad above it.
    variable mirror_devices {
        nfet_g5v0d10v5 {ring ptap edge 0.0 below 0.13 above 0.44 pad 0.275}
        pfet_g5v0d10v5 {ring ntap edge 0.18 below 0.31 above 0.5 pad 0.32}
        nfet_05v0_nvt {ring ptap edge 0.0 below 0.13 above 0.44 pad 0.275}
    }
    variable mirror_rules {
        strip_inset 0.145 contact_pitch_add 0.29 unit_gap 1.0 strap_width 0.14
        bus_clear 0.5 bus_width 0.4 bus_pitch 0.8 bus_reach 0.5 row_gap 1.0 landing_reach 0.6
        joiner_clear 1.0 joiner_width 0.3 ring_margin 1.0 ring_width 0.5 tapped_row_gap 2.0
        nwell_enclosure 0.4
    }
}

# PARAMETERS
proc errwell::mirror_pattern {caller params} {
    if {![dict exists $params pattern]} {
        error "$caller: parameter 'pattern' is missing"
    }
    set rows [dict get $params pattern]
    if {![string is list $rows] || [llength $rows] < 1 || [llength $rows] > 2} {
        error "$caller: parameter 'pattern' must be one or two rows of letters: '$rows'"
    }
    foreach row $rows {
        if {![regexp {^[A-Z]+$} $row]} {
            error "$caller: pattern row '$row' must hold capital letters only"
        }
        if {[string index $row 0] ne "D" || [string index $row end] ne "D"} {
            error "$caller: pattern row '$row' must begin and end with a dummy D"
        }
        if {[string length $row] != [string length [lindex $rows 0]]} {
            error "$caller: pattern rows must be of equal length: '$rows'"
        }
    }
    return $rows
}

proc errwell::mirror_check {params} {
    variable mirror_devices
    variable mirror_rules
    set caller errwell::mirror
    require_kit $caller $params

    set checked [dict create]
    dict set checked cell [netname $caller $params cell]

    # Device and unit size
    if {![dict exists $params device]} {
        error "$caller: parameter 'device' is missing"
    }
    set device [dict get $params device]
    regsub {^sky130_fd_pr__} $device {} device
    if {![dict exists $mirror_devices $device]} {
        error "$caller: device '[dict get $params device]' is not one of [join [dict keys $mirror_devices] {, }]"
    }
    dict set checked device $device
    set kit_defaults [sky130::sky130_fd_pr__${device}_defaults]
    set wmin [dict get $kit_defaults wmin]
    set lmin [dict get $kit_defaults lmin]
    dict set checked w [on_grid [number $caller $params w $wmin "unit W of $device"]]
    dict set checked l [on_grid [number $caller $params l $lmin "unit L of $device"]]
    dict set checked mode [word $caller $params mode {mirror pair}]
    set mode [dict get $checked mode]

    # Pattern and groups
    set rows [mirror_pattern $caller $params]
    dict set checked pattern $rows
    if {![dict exists $params groups]} {
        error "$caller: parameter 'groups' is missing"
    }
    set groups [dict get $params groups]
    if {[catch {dict size $groups}]} {
        error "$caller: parameter 'groups' is not a dictionary: '$groups'"
    }
    set counts [dict create]
    foreach letter [split [join $rows ""] ""] {
        if {$letter eq "D"} continue
        if {![dict exists $groups $letter]} {
            error "$caller: pattern letter '$letter' has no group"
        }
        dict incr counts $letter
    }
    dict for {letter group} $groups {
        if {$letter eq "D"} {
            error "$caller: D marks a dummy and cannot name a group"
        }
        if {![dict exists $counts $letter]} {
            error "$caller: group '$letter' has no unit in the pattern"
        }
    }
    set letters [lsort [dict keys $counts]]

    # Nets of each mode
    set shared {gate source}
    set own [expr {$mode eq "mirror" ? {drain} : {gate source drain}}]
    set nets [dict create body [netname $caller $params body]]
    if {$mode eq "mirror"} {
        if {[llength $letters] < 2} {
            error "$caller: mode mirror needs two groups or more, the pattern holds [llength $letters]"
        }
        foreach key $shared {
            dict set nets $key [netname $caller $params $key]
        }
    } else {
        if {[llength $letters] != 2} {
            error "$caller: mode pair needs exactly two groups, the pattern holds [llength $letters]"
        }
        lassign $letters first second
        if {[dict get $counts $first] != [dict get $counts $second]} {
            error "$caller: mode pair needs as many units in each group, the pattern holds [dict get $counts $first] $first and [dict get $counts $second] $second"
        }
        foreach key $shared {
            if {[dict exists $params $key]} {
                error "$caller: mode pair gives each group its own $key, so parameter '$key' is not taken"
            }
        }
    }
    dict set checked groups [dict create]
    foreach letter $letters {
        set group [dict get $groups $letter]
        if {[catch {dict size $group}]} {
            error "$caller: group '$letter' is not a dictionary: '$group'"
        }
        dict for {key value} $group {
            if {$key ni $own} {
                error "$caller: group '$letter' names '$key', which mode $mode does not take for a group (it takes [join $own {, }])"
            }
        }
        foreach key $own {
            if {![dict exists $group $key]} {
                error "$caller: group '$letter': parameter '$key' is missing"
            }
            dict set checked groups $letter $key [netname $caller $group $key]
        }
    }
    dict set checked nets $nets

    if {![dict exists $params ring_width]} {dict set params ring_width [dict get $mirror_rules ring_width]}
    dict set checked ring_width [on_grid [number $caller $params ring_width 0.34 "ring width"]]
    return $checked
}

# Net of each terminal of a unit, in the order source, gate, drain
proc errwell::mirror_terminals {checked letter} {
    set body [dict get $checked nets body]
    if {$letter eq "D"} {
        return [list $body $body $body]
    }
    set group [dict get $checked groups $letter]
    if {[dict get $checked mode] eq "mirror"} {
        return [list [dict get $checked nets source] [dict get $checked nets gate] [dict get $group drain]]
    }
    return [list [dict get $group source] [dict get $group gate] [dict get $group drain]]
}

# ONE UNIT
# The kit's generator places the instance by its bounding box, so the
# terminals follow from the device's offsets; a changed generator is refused.
proc errwell::mirror_unit {instance checked left bottom} {
    variable mirror_devices
    variable mirror_rules
    dict with mirror_rules {}
    set device [dict get $checked device]
    dict with mirror_devices $device {}
    set w [dict get $checked w]
    set l [dict get $checked l]

    set pitch [expr {$l + $contact_pitch_add}]
    set width [expr {2 * $edge + 2 * $strip_inset + $pitch}]
    set height [expr {$below + $w + $above}]
    box_um $left $bottom $left $bottom
    magic::gencell sky130::sky130_fd_pr__$device $instance w $w l $l nf 1 m 1 guard 0 \
        topc 1 botc 0 full_metal 1
    lassign [instance_box] gx1 gy1 gx2 gy2
    set expected [list $left $bottom [expr {$left + $width}] [expr {$bottom + $height}]]
    foreach got [list $gx1 $gy1 $gx2 $gy2] want $expected {
        if {abs($got - $want) > 0.003} {
            error "errwell::mirror: the kit's $device generator drew {$gx1 $gy1 $gx2 $gy2}, expected {$expected}"
        }
    }

    set strip [expr {$left + $edge + $strip_inset}]
    set diff_bottom [expr {$bottom + $below}]
    return [dict create \
        strips [list $strip [expr {$strip + $pitch}]] \
        gate [expr {$strip + $pitch / 2.0}] \
        middle [expr {$diff_bottom + $w / 2.0}] \
        pad [expr {$diff_bottom + $w + $pad}] \
        diff [list [expr {$left + $edge}] $diff_bottom [expr {$left + $width - $edge}] [expr {$diff_bottom + $w}]] \
        extent [list $left $bottom [expr {$left + $width}] [expr {$bottom + $height}]]]
}

proc errwell::mirror_strap {x from to} {
    variable mirror_rules
    set half [expr {[dict get $mirror_rules strap_width] / 2.0}]
    rect metal2 [expr {$x - $half}] $from [expr {$x + $half}] $to
}

# Straps of one net that land closer than the via2 spacing allows share a
# metal2 bar and one via2. Only a unit's gate and its own strip come that
# close, so no strap of another net passes between them.
proc errwell::mirror_landings {xs y} {
    variable mirror_rules
    set reach [dict get $mirror_rules landing_reach]
    set xs [lsort -real -unique $xs]
    set start [lindex $xs 0]
    set previous $start
    foreach x [concat [lrange $xs 1 end] [list {}]] {
        if {$x ne "" && $x - $previous < $reach} {
            set previous $x
            continue
        }
        if {$previous > $start} {
            rect metal2 [expr {$start - 0.14}] [expr {$y - 0.185}] [expr {$previous + 0.14}] [expr {$y + 0.185}]
        }
        via2_at $start $y y
        set start $x
        set previous $x
    }
}

# THE MIRROR
proc errwell::mirror {params} {
    variable mirror_devices
    variable mirror_rules
    set checked [mirror_check $params]
    dict with mirror_rules {}
    set name [dict get $checked cell]
    set rows [dict get $checked pattern]
    set body [dict get $checked nets body]
    set ring_width [dict get $checked ring_width]
    set device [dict get $checked device]

    set parent [new_cell errwell::mirror $name]

    # Units, row by row, each with its own buses above it
    set units {}
    set row_buses {}
    set bottom 0.0
    set right 0.0
    set row_index -1
    foreach row $rows {
        incr row_index
        set drawn {}
        set nets {}
        set x 0.0
        set top $bottom
        for {set column 0} {$column < [string length $row]} {incr column} {
            set letter [string index $row $column]
            set unit [mirror_unit ${name}_r${row_index}c$column $checked $x $bottom]
            lassign [mirror_terminals $checked $letter] source gate drain
            # Neighbours face each other, so the first unit has its drain on the right.
            if {$column % 2 == 0} {
                set order [list $source $drain]
            } else {
                set order [list $drain $source]
            }
            dict set unit nets [list $order $gate]
            dict set unit letter $letter
            dict set unit row $row_index
            dict set unit column $column
            lappend drawn $unit
            foreach net [list $body {*}[lsort -unique [list $gate {*}$order]]] {
                if {$net ni $nets} {lappend nets $net}
            }
            lassign [dict get $unit extent] ux1 uy1 ux2 uy2
            set top [expr {max($top, $uy2)}]
            set right $ux2
            set x [expr {$ux2 + $unit_gap}]
        }

        set buses [dict create]
        set index 0
        foreach net $nets {
            dict set buses $net [expr {$top + $bus_clear + $bus_width / 2.0 + $index * $bus_pitch}]
            incr index
        }
        set landings [dict create]
        foreach unit $drawn {
            lassign [dict get $unit nets] order gate
            foreach x [dict get $unit strips] net $order {
                via1_at $x [dict get $unit middle] y
                mirror_strap $x [dict get $unit middle] [dict get $buses $net]
                dict lappend landings $net $x
            }
            via1_at [dict get $unit gate] [dict get $unit pad] x y
            mirror_strap [dict get $unit gate] [dict get $unit pad] [dict get $buses $gate]
            dict lappend landings $gate [dict get $unit gate]
        }
        dict for {net xs} $landings {
            mirror_landings $xs [dict get $buses $net]
        }
        lappend units {*}$drawn
        lappend row_buses $buses
        set bus_top [expr {$top + $bus_clear + ([llength $nets] - 1) * $bus_pitch + $bus_width}]
        set gap [expr {[llength $rows] == 2 ? $tapped_row_gap : $row_gap}]
        if {$row_index == 0} {
            set strip_y [expr {$bus_top + $gap / 2.0}]
        }
        set bottom [expr {$bus_top + $gap}]
    }
    set top [expr {$bottom - $gap}]

    # Joiners of nets that both rows hold, right of the units
    set bus_left [expr {-$bus_reach}]
    set bus_right [expr {$right + $bus_reach}]
    if {[llength $rows] == 2} {
        lassign $row_buses lower upper
        set x [expr {$right + $joiner_clear}]
        dict for {net y} $lower {
            if {![dict exists $upper $net]} continue
            rect metal2 [expr {$x - $joiner_width / 2.0}] $y [expr {$x + $joiner_width / 2.0}] [dict get $upper $net]
            via2_at $x $y y
            via2_at $x [dict get $upper $net] y
            set bus_right [expr {$x + $bus_reach}]
            set x [expr {$x + $bus_pitch}]
        }
    }

    # Ring, its body buses reaching its left side
    set inner [list [expr {$bus_left - $ring_margin}] [expr {-$ring_margin}] \
        [expr {$bus_right + $ring_margin}] [expr {$top + $ring_margin}]]
    set kind [dict get $mirror_devices $device ring]
    set ring [ring [dict create cell ${name}_ring box $inner kind $kind net $body width $ring_width]]
    place ${name}_ring
    set ring_x [expr {[lindex $inner 0] - $ring_width / 2.0}]
    set ports [dict create]
    foreach buses $row_buses {
        dict for {net y} $buses {
            set left [expr {$net eq $body ? $ring_x - 0.2 : $bus_left}]
            set bus [list $left [expr {$y - $bus_width / 2.0}] $bus_right [expr {$y + $bus_width / 2.0}]]
            rect metal3 {*}$bus
            if {$net eq $body} {
                via1_at $ring_x $y y
                via2_at $ring_x $y x
            }
            if {![dict exists $ports $net]} {
                dict set ports $net $bus
                pin $net metal3 {*}$bus
            }
        }
    }
    # Two rows of units are too tall for the ring alone to keep every
    # diffusion within the latch-up distance of a tap, so a tap strip of the
    # ring's kind runs between them.
    if {[llength $rows] == 2} {
        variable ring_layers
        lassign $inner ix1 iy1 ix2 iy2
        set half [expr {$ring_width / 2.0}]
        set strip [list $ix1 [expr {$strip_y - $half}] $ix2 [expr {$strip_y + $half}]]
        foreach layer [list [dict get $ring_layers $kind diff] locali metal1] {
            rect $layer {*}$strip
        }
        set cuts [list [expr {$ix1 + 0.1}] [expr {$strip_y - 0.085}] [expr {$ix2 - 0.1}] [expr {$strip_y + 0.085}]]
        rect [dict get $ring_layers $kind contact] {*}$cuts
        rect mcon {*}$cuts
    }
    if {$kind eq "ntap"} {
        lassign [dict get $ring outer] x1 y1 x2 y2
        rect nwell [expr {$x1 - $nwell_enclosure}] [expr {$y1 - $nwell_enclosure}] \
            [expr {$x2 + $nwell_enclosure}] [expr {$y2 + $nwell_enclosure}]
    }

    back_to $parent
    set listed [lmap unit $units {
        dict create row [dict get $unit row] column [dict get $unit column] \
            letter [dict get $unit letter] live [expr {[dict get $unit letter] ne "D"}] \
            diff [dict get $unit diff]
    }]
    return [dict create cell $name ring [dict get $ring cell] ports $ports units $listed \
        outer [dict get $ring outer]]
}
