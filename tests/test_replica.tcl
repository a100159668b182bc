#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set run_root [file join $root build tests replica]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set model_cards [file join $pdk_root sky130A libs.tech combined continuous models_diodes.spice]
set planned [file join $root cells vref wells_planned.spice]
set netlist [file join $root build vref.spice]
source [file join $root tests helpers.tcl]
source [file join $root tests cases diode_hand.tcl]
source [file join $root sizing vref_size.tcl]
source [file join $root tools overlay.tcl]

# SINK BOUNDS
set bias {tt 1e-10 ss 5e-11 ff 3e-10 sf 7e-10 fs 2e-11}
foreach {name leaks corner} {
    fs_last {tt 1e-13 ss 1e-13 ff 1e-13 sf 1e-13 fs 1.9e-13} fs
    fs_first {fs 1.9e-13 tt 1e-13 ss 1e-13 ff 1e-13 sf 1e-13} fs
    sf_last {tt 1e-14 ss 1e-14 ff 1e-14 fs 1e-14 sf 6e-12} sf
} {
    check sink_leak_finds_$name {
        lassign [vrefsize::check_sink_leak $leaks $bias] found share
        if {$found ne $corner} {
            error "picked $found, not $corner"
        }
        format "worst share %.4f %% at %s" [expr {100 * $share}] $found
    }
}

check sink_leak_just_inside {
    lassign [vrefsize::check_sink_leak {sf 6.93e-12} {sf 7e-10}] corner share
    format "%.2f %% of the bias kept" [expr {100 * $share}]
}

check sink_leak_just_past {
    refused {vrefsize::check_sink_leak {sf 7.07e-12} {sf 7e-10}} {{1.01 %} {not under 1 %}}
}

foreach {name leaks bias_given fragment} {
    missing_bias {tt 1e-13 fs 1e-13} {tt 1e-10} {no bias at fs}
    garbled_leak {tt abc} {tt 1e-10} {no zero-Vgs current}
    garbled_bias {tt 1e-13} {tt nan} {no bias}
    zero_bias {tt 1e-13} {tt 0} {not positive}
} {
    check sink_leak_refuses_$name {
        refused {vrefsize::check_sink_leak $leaks $bias_given} [list $fragment]
    }
}

foreach {name margins corner} {
    fs_last {tt 0.30 ss 0.25 ff 0.40 sf 0.45 fs 0.05} fs
    fs_first {fs 0.05 tt 0.30 ss 0.25 ff 0.40 sf 0.45} fs
} {
    check sink_gate_finds_$name {
        lassign [vrefsize::check_sink_gate $margins] found margin
        if {$found ne $corner} {
            error "picked $found, not $corner"
        }
        format "least margin %.1f mV at %s" [expr {1000 * $margin}] $found
    }
}

check sink_gate_just_inside {
    lassign [vrefsize::check_sink_gate {fs 0.0401}] corner margin
    format "%.1f mV kept" [expr {1000 * $margin}]
}

check sink_gate_just_past {
    refused {vrefsize::check_sink_gate {tt 0.2 fs 0.0399}} {{39.9 mV} fs}
}

check sink_gate_refuses_garbled {
    refused {vrefsize::check_sink_gate {tt 0.2 fs {}}} {{corner fs has no figure}}
}

check headroom_hot_just_inside {
    lassign [vrefsize::check_headroom_hot {tt 0.18 sf 0.1601}] corner vds
    format "%.1f mV at %s kept" [expr {1000 * $vds}] $corner
}

check headroom_hot_just_past {
    refused {vrefsize::check_headroom_hot {sf 0.1599 tt 0.18}} {{159.9 mV} sf {160 mV}}
}

# UNITS FROM THE MEASURED SIGMA
# 1.68 % on 160 um2 needs (3 x 1.68 / 2)^2 x 160 = 1016 um2 for 2 %, which is
# 16.9 units of W 10 um L 6 um, so 18 as an even count.
check sink_units_hand {
    set units [vrefsize::sink_units 0.0168 160 0.02 10 6]
    if {$units != 18} {
        error "$units units, not 18"
    }
    format "%d units of W 10 um L 6 um" $units
}

check sink_units_exact_area {
    set units [vrefsize::sink_units 0.02 160 0.06 10 4]
    if {$units != 4} {
        error "$units units for exactly 160 um2, not 4"
    }
    set units [vrefsize::sink_units 0.02001 160 0.06 10 4]
    if {$units != 6} {
        error "$units units just past 160 um2, not 6"
    }
    set result "exactly 4 units kept, just past gives 6"
}

check sink_units_refuses_garbled {
    refused {vrefsize::sink_units abc 160 0.02 10 4} {{sigma is not a number}}
    refused {vrefsize::sink_units 0.01 160 0 10 4} {{limit is not a number above zero}}
}

check sigma_hand {
    set sigma [vrefsize::sigma {1 2 3 4}]
    if {abs($sigma - 1.2909944) > 1e-6} {
        error "sigma $sigma, not 1.2910"
    }
    format "sigma of 1 to 4 is %.5f" $sigma
}

check sigma_refuses {
    refused {vrefsize::sigma {1}} {{two values or more}}
    refused {vrefsize::sigma {1 x 3}} {{not a number: 'x'}}
}

check sink_pattern_centroid {
    set pattern [vrefsize::sink_pattern 6]
    if {$pattern ne {DABBAABD DBAABBAD}} {
        error "pattern $pattern"
    }
    foreach row $pattern {
        if {[regexp -all A $row] != 3 || [regexp -all B $row] != 3} {
            error "row $row does not hold 3 A and 3 B"
        }
    }
    set result "6 units: $pattern"
}

check sink_pattern_one_row {
    foreach units {2 4} expected {DABBAD DABBAABBAD} {
        set pattern [vrefsize::sink_pattern $units 1]
        if {$pattern ne $expected} {
            error "$units units in one row: $pattern, expected $expected"
        }
    }
    set result "2 and 4 units in one row"
}

check sink_pattern_refuses_rows {
    refused {vrefsize::sink_pattern 2 3} {{one or two rows}}
    refused {vrefsize::sink_pattern 2 x} {{one or two rows}}
}

check sink_pattern_refuses_odd {
    refused {vrefsize::sink_pattern 5} {{even count}}
    refused {vrefsize::sink_pattern abc} {{even count}}
}

# FOOTPRINTS AGAINST DRAWN CELLS
# The drawn areas are those of the primitives' sample cells (Primitives,
# section Sample cells): prim_mirror 697.55 um2, prim_natpair 268.87 um2.
foreach {name w l pattern nets drawn} {
    prim_mirror 10 4 {DBBABBD} 3 697.55
    prim_natpair 10 1 {DABD} 7 268.87
} {
    check footprint_$name {
        lassign [vrefsize::mirror_footprint $w $l $pattern $nets] x y
        set area [expr {$x * $y}]
        if {abs($area - $drawn) > 0.01 * $drawn} {
            error [format "%.2f um2 against %.2f um2 drawn" $area $drawn]
        }
        format "%.2f um2 against %.2f um2 drawn" $area $drawn
    }
}

check footprint_one_unit_more {
    lassign [vrefsize::mirror_footprint 10 4 {DBBABBBD} 3] x y
    set area [expr {$x * $y}]
    if {abs($area - 697.55) <= 0.01 * 697.55} {
        error [format "one unit more gives %.2f um2, within 1 %% of the drawn cell" $area]
    }
    format "one unit more gives %.2f um2" $area
}

check area_just_inside {
    format "%.0f um2 kept" [vrefsize::check_area 11999]
}

check area_just_past {
    refused {vrefsize::check_area 12001} {{12001 um2} {not under 12000}}
    refused {vrefsize::check_area abc} {{not a number}}
}

# TUB GRID
# Two pwells of 10 x 10 in one tub: stacked 13.6 x 25.6 or side by side
# 25.6 x 13.6, the same perimeter, so the first (one a row) is kept. Four long
# pwells of 30 x 5 stack to 33.6 x 29.6 against 65.6 x 15.6 in two rows.
check tub_grid_hand {
    lassign [vrefsize::tub_grid {{10 10} {10 10}}] x y
    if {abs($x - 13.6) > 1e-9 || abs($y - 25.6) > 1e-9} {
        error "tub $x x $y, not 13.6 x 25.6"
    }
    lassign [vrefsize::tub_grid {{30 5} {30 5} {30 5} {30 5}}] x y
    if {abs($x - 33.6) > 1e-9 || abs($y - 29.6) > 1e-9} {
        error "tub of four long pwells $x x $y, not 33.6 x 29.6"
    }
    format "two square pwells 13.6 x 25.6, four long ones 33.6 x 29.6"
}

# SEARCH SCORE
foreach {name order} {failed_first {fs tt ss ff sf} failed_last {tt ss ff sf fs}} {
    check score_$name {
        set figures [dict create]
        foreach corner $order {
            if {$corner eq "fs"} {
                dict set figures pw2nd $corner [dict create error "guards failed"]
            } else {
                dict set figures pw2nd $corner [dict create tc [dict get {tt 140 ss 320 ff 120 sf 80} $corner]]
            }
        }
        lassign [vrefsize::score $figures pw2nd] over failed tc where
        if {$over != 2 || [llength $failed] != 1 || [lindex $failed 0] ne "pw2nd fs" || $tc != 320 || $where ne "pw2nd ss"} {
            error "score $over, failed '$failed', worst $tc at $where"
        }
        format "%d over or failed, worst %s ppm/C at %s" $over $tc $where
    }
}

# WINDOWS CARRIED ON
check window_point_carries_cold {
    set points [list \
        [list -15 {vref 0.70 n1 0.60 n2 0.50 n3 0.40}] \
        [list -10 {vref 0.71 n1 0.61 n2 0.51 n3 0.41}]]
    set record [vrefsize::window_point $points -20]
    if {abs([dict get $record n3] - 0.39) > 1e-9 || [dict get $record extrapolated] != -15} {
        error "carried record $record"
    }
    set record [vrefsize::window_point $points -15]
    if {[dict exists $record extrapolated]} {
        error "a guarded point was carried"
    }
    format "V(n3) 0.390 V carried to -20 C from -15 C"
}

check window_point_refuses_one_point {
    refused {vrefsize::window_point [list [list 27 {vref 0.7 n1 0.6 n2 0.5 n3 0.4}]] -20} {{no two guarded points}}
}

# PLANNED OVERLAY
# Each replica row must give its real pwell's area, perimeter and tub net.
proc replica_rows {text} {
    set rows [dict create]
    foreach line [split $text \n] {
        if {![regexp {^xwell_([mr])([3-6])\s+(\S+)\s+(\S+)\s+held_\S+\s+area=(\S+)\s+perim=(\S+)\s*$} $line -> kind index anode tub area perim]} {
            continue
        }
        dict set rows $kind$index [list $tub $area $perim]
    }
    foreach index {3 4 5 6} {
        foreach kind {m r} {
            if {![dict exists $rows $kind$index]} {
                error "no row for xwell_$kind$index"
            }
        }
        if {[dict get $rows m$index] ne [dict get $rows r$index]} {
            error "xwell_r$index gives {[dict get $rows r$index]} against {[dict get $rows m$index]} of xwell_m$index"
        }
    }
    return [dict size $rows]
}

check planned_replica_rows_equal_real {
    set count [replica_rows [read_text $planned]]
    format "%d pwell rows, each replica equal to its real pwell" $count
}

check replica_rows_refuse_changed_area {
    set text [regsub {(xwell_r5 \S+ \S+ held_\S+ area=)(\S+)} [read_text $planned] {\1999}]
    refused {replica_rows $text} {xwell_r5}
}

check replica_rows_refuse_missing_row {
    set text [regsub -line {^xwell_r4 .*$} [read_text $planned] {}]
    refused {replica_rows $text} {{no row for xwell_r4}}
}

check overlay_refuses_replica_node_without_device {
    set text [string map {xdut.r6 xdut.r7} [read_text $planned]]
    refused {overlay::check $text [overlay::read_file $netlist] "xdut vdd vref vss vref"} {xdut.r7}
}

# COPIED CURRENT AGAINST A HAND CALCULATION
# The sizing deck at tt and 125 C: the replica's held current against
# js*area + jsw*perimeter at its reverse bias, and the sink's drain current
# against the replica's, each within 5 %.
set copied ""
check copied_current_run {
    set params [vrefsize::read_params [file join $root sizing vref.params]]
    set deck [vrefsize::trial_deck $params [dict create corner tt vdd 3.3 model pw2nd temps {{125} {}}]]
    set dir [file join $run_root hand]
    set texts [vrefsize::run_all [list $dir $deck] 1 300]
    set copied [dict get [vrefsize::points [dict get $texts $dir]] 125]
    if {[llength [vrefsize::guard $copied]]} {
        error "guards failed: [vrefsize::guard $copied]"
    }
    format "VREF %.4f V at tt and 125 C" [dict get $copied vref]
}

set card ""
check pw2nd_card {
    set card [model_card $model_cards sky130_fd_pr__diode_pw2nd_05v5 ndiode]
    format "js %s jsw %s" [dict get $card js] [dict get $card jsw]
}

foreach {index area_scale} {3 1 4 1 3 2} {
    set name [expr {$area_scale == 1 ? "replica_r${index}_hand" : "replica_r${index}_hand_doubled"}]
    check $name {
        if {$copied eq "" || $card eq ""} {
            error "no run or no model card"
        }
        regexp "xwell_r$index \\S+ (\\S+) held_pw2nd area=(\\S+) perim=(\\S+)" [read_text $planned] -> tub area perim
        set tub_voltage [dict get $copied [string map {xdut. ""} $tub]]
        set reverse [expr {$tub_voltage - [dict get $copied r$index]}]
        set hand [hand_current $card [expr {$area_scale * $area}] $perim 125 $reverse]
        set held [dict get $copied leak_r$index]
        set inside [expr {abs($held - $hand) <= 0.05 * $hand}]
        if {$area_scale == 1 && !$inside} {
            error [format "held %.4g A against hand %.4g A" $held $hand]
        }
        if {$area_scale != 1 && $inside} {
            error [format "twice the area gives %.4g A, within 5 %% of %.4g A" $hand $held]
        }
        format "held %.4g A, hand %.4g A with %g times the area, %+.2f %%" $held $hand $area_scale [expr {100 * ($held - $hand) / $hand}]
    }
}

finish "replica test"
