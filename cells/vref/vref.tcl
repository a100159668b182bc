lappend auto_path [file normalize [file join [file dirname [info script]] ../../magic]]
package require errwell

set root [file normalize [file join [file dirname [info script]] ../..]]
source [file join $root sizing vref_size.tcl]
set params [vrefsize::read_params [file join $root sizing vref.params]]
proc param {key} {
    global params
    if {![dict exists $params $key]} {
        error "vref.tcl: sizing/vref.params has no $key"
    }
    return [dict get $params $key]
}
if {[param replica] != 1 || [param m3_tub] ne [param stack_tub] || [param stack_count] != 3} {
    error "vref.tcl: draws M3 and three stack devices with replicas in one tub, not replica [param replica], tubs [param m3_tub] and [param stack_tub], [param stack_count] stack devices"
}
if {![regexp {pnp_05v5_(W[0-9p]+L[0-9p]+)$} [param d1_model] -> pnp_device]} {
    error "vref.tcl: d1_model '[param d1_model]' is no pnp_05v5 of the kit"
}
set gap 1.0
set exits 5.5
load vref -silent

# M3 AND THE STACK WITH THEIR REPLICAS
set stack_device [dict create parallel [param stack_fingers] series 1 connect diode]
set stack [errwell::nstack [dict create \
    cell vref_stack w [param unit_w] l [param unit_l] \
    devices [list \
        [dict create parallel [param m3_fingers] series 1 connect source rows [param m3_rows]] \
        $stack_device $stack_device $stack_device] \
    nets {nc2 VREF n1 n2 n3} \
    tubs [list [dict create net [param m3_tub] devices {0 1 2 3} columns 2]] \
    replicas {{device 0 net r3} {device 1 net r4} {device 2 net r5} {device 3 net r6}} \
    ring VSS]]

# NATIVES
set natives [errwell::mirror [dict create \
    cell vref_natives device nfet_05v0_nvt \
    w [expr {[param native_w] / [param native_fingers]}] l [param native_l] \
    mode pair pattern [vrefsize::sink_pattern [param native_fingers]] \
    groups {A {gate nc2 source nc1 drain VDD} B {gate VREF source nc2 drain nc1}} \
    body VSS]]

# D1
set pnp [errwell::pnparray [dict create \
    cell vref_pnp device $pnp_device rows 3 columns 3 \
    active {n3 {{1 1}}} base base collector VSS]]

# SINK MIRRORS
set sinks {}
foreach replica {r3 r4 r5 r6} node {VREF n1 n2 n3} pair {vref stack stack stack} {
    lappend sinks [errwell::mirror [dict create \
        cell vref_sink_$replica device nfet_g5v0d10v5 \
        w [param sink_${pair}_w] l [param sink_${pair}_l] \
        mode mirror pattern [vrefsize::sink_pattern [param sink_${pair}_units] [dict get $vrefsize::sink_rows $pair]] \
        gate $replica source VSS groups [dict create A [list drain $replica] B [list drain $node]] \
        body VSS]]
}

# FLOORPLAN
# The natives and the tub form the left column, D1 and the sinks the right,
# so the block is about as tall as the tub and natives together.
proc stand {cell x y} {
    lassign [errwell::cell_box $cell] x1 y1 x2 y2
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    errwell::place $cell $dx $dy
    return [list $dx $dy [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]]
}
proc column {cells x} {
    global gap offset
    set y 0.0
    set right $x
    foreach cell $cells {
        lassign [stand $cell $x $y] dx dy cell_right top
        set offset($cell) [list $dx $dy]
        set y [expr {$top + $gap}]
        set right [expr {max($right, $cell_right)}]
    }
    list $right [expr {$y - $gap}]
}
lassign [column {vref_natives vref_stack} $exits] left_right left_top
lassign [column {vref_pnp vref_sink_r6 vref_sink_r5 vref_sink_r4 vref_sink_r3} [expr {$left_right + $gap}]] block_right right_top
set cells_top [expr {max($left_top, $right_top)}]

proc moved {cell box} {
    global offset
    errwell::shift $box {*}$offset($cell)
}
proc port_box {cell result net} {
    moved $cell [dict get $result ports $net]
}
proc middle_y {box} {
    expr {([lindex $box 1] + [lindex $box 3]) / 2.0}
}
proc span_of {box} {
    list [lindex $box 0] [lindex $box 2]
}

# STACK NETS OUT TO THE LEFT
# VREF, n1 and n2 leave through the walls under M3, M4 and M5, and n3 from
# M6's source bus, each on metal2 to a column of its own left of the stack.
set taps {}
set stack_left [lindex [moved vref_stack [dict get $stack outer]] 0]
set column [expr {$stack_left - 1.5}]
foreach net {VREF n1 n2 n3} {
    set box [port_box vref_stack $stack $net]
    set exit_y [middle_y $box]
    errwell::rect metal2 [expr {$column - 0.2}] [expr {$exit_y - 0.15}] [lindex $box 0] [expr {$exit_y + 0.15}]
    lappend taps [dict create net $net x $column y $exit_y layer metal2]
    set column [expr {$column - 1.2}]
}

# TAPS
set box [port_box vref_stack $stack nc2]
lappend taps [dict create net nc2 span [span_of $box] y [middle_y $box] layer metal2]
foreach tub [dict get $stack tubs] {
    set dnwell [moved vref_stack [dict get $tub dnwell]]
    lassign $dnwell x1 y1 x2 y2
    lappend taps [dict create net [dict get $tub net] span [list [expr {$x1 + 1}] [expr {$x2 - 1}]] \
        y [expr {$y2 - 0.25}] layer metal1]
}
lassign [moved vref_stack [dict get $stack outer]] x1 y1 x2 y2
lappend taps [dict create net VSS span [list [expr {$x1 + 1}] [expr {$x2 - 1}]] y [expr {$y2 - 0.25}] layer metal1]
foreach replica {r3 r4 r5 r6} {
    set box [port_box vref_stack $stack $replica]
    lappend taps [dict create net $replica span [span_of $box] y [middle_y $box] layer metal1]
}
foreach net {VDD nc1 nc2 VREF VSS} {
    set box [port_box vref_natives $natives $net]
    lappend taps [dict create net $net span [span_of $box] y [middle_y $box] layer metal3]
}
set box [port_box vref_pnp $pnp n3]
lappend taps [dict create net n3 span [list [lindex $box 0] [expr {[lindex $box 0] + 3.0}]] y [middle_y $box] layer metal2]
set box [port_box vref_pnp $pnp base]
lappend taps [dict create net VSS x [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}] \
    y [expr {[lindex $box 3] - 0.5}] layer metal2]
foreach replica {r3 r4 r5 r6} node {VREF n1 n2 n3} sink $sinks {
    foreach net [list $replica $node VSS] {
        set box [port_box vref_sink_$replica $sink $net]
        lappend taps [dict create net $net span [span_of $box] y [middle_y $box] layer metal3]
    }
}

# BLOCK RING AND TRACKS
# The tracks run on metal5 over the upper half of the cells.
set nets {VDD VREF VSS nc1 nc2 n1 n2 n3 r3 r4 r5 r6}
set track_pitch 3.2
set channel [expr {$cells_top - [llength $nets] * $track_pitch}]
set ring_inner [list -1.0 -1.0 [expr {$block_right + 1.0}] [expr {$cells_top + 1.0}]]
set ring [errwell::ring [dict create cell vref_ring box $ring_inner kind ptap net VSS width 0.5]]
errwell::place vref_ring
lassign $ring_inner x1 y1 x2 y2
lappend taps [dict create net VSS span [list [expr {$x1 + 2}] [expr {$x2 - 2}]] y [expr {$y2 + 0.25}] layer metal1]

set ordered {}
foreach net $nets {
    foreach tap $taps {
        if {[dict get $tap net] eq $net} {lappend ordered $tap}
    }
}
set routed [errwell::route [dict create channel $channel tracks metal5 taps $ordered]]

# LABELS
# Ports VDD, VREF and VSS in the schematic's order; every other net is
# labelled on its track so that it keeps its name through extraction.
set index 1
foreach net $nets {
    set box [dict get $routed tracks $net]
    errwell::box_um {*}$box
    label $net c metal5
    if {$net in {VDD VREF VSS}} {
        port make
        port $net index $index
        incr index
    }
}
errwell::write_gds [file join $root build gds vref.gds]
quit -noprompt
