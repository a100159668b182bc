namespace eval errwell {
    variable route_rules {
        column_pitch 1.0 track_pitch 1.0 track_width 0.4 column_width 0.4
        track_reach 0.3 pad 0.5 via3 0.32 step 0.05
    }
    # Tracks on metal5 pass over the cells, whose wiring stops at metal3.
    # Their via4 needs a metal4 landing of 1.18 um, so columns spread to
    # keep 0.3 um from a neighbour's landing, and a track of one column is
    # drawn 2.6 um long for metal5's least area.
    variable route_over {
        column_pitch 1.2 track_pitch 3.2 track_width 1.6 via4 1.18 via4_space 0.42
        via4_cover 1.6 track_least 2.6
    }
}

# PARAMETERS
proc errwell::route_check {params} {
    variable route_rules
    set caller errwell::route
    require_kit $caller $params
    set checked [dict create channel [number $caller $params channel]]
    if {![dict exists $params tracks]} {dict set params tracks metal3}
    dict set checked tracks [word $caller $params tracks {metal3 metal5}]
    if {![dict exists $params taps] || [llength [dict get $params taps]] == 0} {
        error "$caller: parameter 'taps' is missing"
    }
    set taps {}
    foreach tap [dict get $params taps] {
        if {[catch {dict size $tap}]} {
            error "$caller: a tap is not a dictionary: '$tap'"
        }
        set kept [dict create net [netname $caller $tap net] \
            layer [word $caller $tap layer {metal1 metal2 metal3}] y [number $caller $tap y]]
        if {[dict exists $tap x] == [dict exists $tap span]} {
            error "$caller: tap of '[dict get $kept net]' must give either x or span: '$tap'"
        }
        if {[dict exists $tap x]} {
            dict set kept x [number $caller $tap x]
        } else {
            set span [dict get $tap span]
            if {![string is list $span] || [llength $span] != 2 ||
                ![string is double -strict [lindex $span 0]] || ![string is double -strict [lindex $span 1]] ||
                [lindex $span 1] <= [lindex $span 0]} {
                error "$caller: span of a tap of '[dict get $kept net]' must be two rising numbers: '$span'"
            }
            dict set kept span $span
        }
        lappend taps $kept
    }
    dict set checked taps $taps
    set nets {}
    foreach tap $taps {
        if {[dict get $tap net] ni $nets} {lappend nets [dict get $tap net]}
    }
    dict set checked nets $nets
    if {[dict get $checked tracks] eq "metal5"} {
        return $checked
    }
    set low [dict get $checked channel]
    set high [expr {$low + [llength $nets] * [dict get $route_rules track_pitch]}]
    foreach tap $taps {
        if {[dict get $tap y] > $low - 0.5 && [dict get $tap y] < $high + 0.5} {
            error "$caller: tap of '[dict get $tap net]' at y [dict get $tap y] lies in the channel from $low to $high"
        }
    }
    return $checked
}

proc errwell::route_rules_of {checked} {
    variable route_rules
    variable route_over
    if {[dict get $checked tracks] eq "metal5"} {
        return [dict merge $route_rules $route_over]
    }
    return $route_rules
}

# COLUMNS
# Fixed columns first, then each span, narrowest first, takes the leftmost
# free place in it.
proc errwell::route_columns {checked} {
    set rules [route_rules_of $checked]
    dict with rules {}
    set placed {}
    set columns {}
    foreach tap [dict get $checked taps] {
        if {[dict exists $tap x]} {
            set x [on_grid [dict get $tap x]]
            foreach other $columns {
                lassign $other ox onet
                if {$ox != $x && abs($ox - $x) < $column_pitch - 1e-9 || ($ox == $x && $onet ne [dict get $tap net])} {
                    error "errwell::route: column of '[dict get $tap net]' at x $x is within $column_pitch um of the column of '$onet' at x $ox"
                }
            }
            lappend columns [list $x [dict get $tap net]]
            lappend placed [dict merge $tap [dict create x $x]]
        }
    }
    set spans {}
    foreach tap [dict get $checked taps] {
        if {[dict exists $tap span]} {
            lassign [dict get $tap span] low high
            lappend spans [list [expr {$high - $low}] $tap]
        }
    }
    foreach item [lsort -real -index 0 $spans] {
        set tap [lindex $item 1]
        lassign [dict get $tap span] low high
        set found ""
        for {set x [on_grid [expr {$low + $pad / 2.0}]]} {$x <= $high - $pad / 2.0 + 1e-9} {set x [on_grid [expr {$x + $step}]]} {
            set free 1
            foreach other $columns {
                if {abs([lindex $other 0] - $x) < $column_pitch - 1e-9} {
                    set free 0
                    break
                }
            }
            if {$free} {
                set found $x
                break
            }
        }
        if {$found eq ""} {
            error "errwell::route: no free column for '[dict get $tap net]' in span {$low $high}"
        }
        lappend columns [list $found [dict get $tap net]]
        dict unset tap span
        lappend placed [dict merge $tap [dict create x $found]]
    }
    return $placed
}

# THE CHANNEL
# Each tap climbs to metal4, and a metal4 column runs up to its net's track,
# on metal3 in a channel free of taps or on metal5 over the cells. Columns of
# any two taps keep a column pitch apart, so no column passes another net's
# via.
proc errwell::route {params} {
    set checked [route_check $params]
    set rules [route_rules_of $checked]
    dict with rules {}
    set layer [dict get $checked tracks]
    set taps [route_columns $checked]

    set tracks [dict create]
    set y [expr {[dict get $checked channel] + $track_pitch / 2.0}]
    foreach net [dict get $checked nets] {
        dict set tracks $net $y
        set y [expr {$y + $track_pitch}]
    }
    set top [expr {$y - $track_pitch / 2.0}]

    set half [expr {$column_width / 2.0}]
    set cut [expr {$via3 / 2.0}]
    set spans [dict create]
    foreach tap $taps {
        set net [dict get $tap net]
        set x [dict get $tap x]
        set ty [dict get $tap y]
        switch [dict get $tap layer] {
            metal1 {
                via1_at $x $ty y
                via2_at $x $ty y
            }
            metal2 {
                via2_at $x $ty y
            }
        }
        if {[dict get $tap layer] ne "metal3"} {
            set p [expr {$pad / 2.0}]
            rect metal3 [expr {$x - $p}] [expr {$ty - $p}] [expr {$x + $p}] [expr {$ty + $p}]
        }
        set track_y [dict get $tracks $net]
        rect metal4 [expr {$x - $half}] [expr {min($ty, $track_y) - $half}] \
            [expr {$x + $half}] [expr {max($ty, $track_y) + $half}]
        rect via3 [expr {$x - $cut}] [expr {$ty - $cut}] [expr {$x + $cut}] [expr {$ty + $cut}]
        if {$layer eq "metal3"} {
            rect via3 [expr {$x - $cut}] [expr {$track_y - $cut}] [expr {$x + $cut}] [expr {$track_y + $cut}]
        }
        dict lappend spans $net $x
    }

    # Landings of one net closer than the via4 spacing merge into one.
    if {$layer eq "metal5"} {
        set v [expr {$via4 / 2.0}]
        dict for {net xs} $spans {
            set track_y [dict get $tracks $net]
            set xs [lsort -real $xs]
            set start [lindex $xs 0]
            set previous $start
            foreach x [concat [lrange $xs 1 end] [list {}]] {
                if {$x ne "" && $x - $previous < $via4 + $via4_space} {
                    set previous $x
                    continue
                }
                set landing [list [expr {$start - $v}] [expr {$track_y - $v}] [expr {$previous + $v}] [expr {$track_y + $v}]]
                rect metal4 {*}$landing
                rect via4 {*}$landing
                set start $x
                set previous $x
            }
        }
    }

    set boxes [dict create]
    set track_half [expr {$track_width / 2.0}]
    dict for {net xs} $spans {
        set track_y [dict get $tracks $net]
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        set reach $track_reach
        if {$layer eq "metal5"} {
            set reach [expr {max($via4_cover, $track_least - ($high - $low)) / 2.0}]
        }
        set box [list [expr {$low - $reach}] [expr {$track_y - $track_half}] \
            [expr {$high + $reach}] [expr {$track_y + $track_half}]]
        rect $layer {*}$box
        dict set boxes $net $box
    }
    return [dict create tracks $boxes taps $taps top $top]
}
