lappend auto_path [file normalize [file join [file dirname [info script]] ../../magic]]
package require errwell
source [file join [file dirname [info script]] layout_probe.tcl]

namespace eval librarycase {
    namespace import ::probe::*
    variable device sky130_fd_pr__nfet_g5v0d10v5
}

proc librarycase::fresh_top {} {
    load librarycase_top -silent
}

proc librarycase::nstack_params {args} {
    set params [dict create \
        cell stack w 2 l 1 \
        devices {{parallel 2 series 1 connect diode} {parallel 1 series 1 connect source}} \
        nets {TOP MID BOT} \
        tubs {{net TUB devices {0 1}}}]
    return [dict merge $params $args]
}

proc librarycase::ring_params {args} {
    return [dict merge [dict create cell ring box {0 0 5 4} kind ptap net VSS] $args]
}

# The call must fail, name the problem, and leave no cell behind.
proc librarycase::refused {call params pattern} {
    fresh_top
    set cell [expr {[dict exists $params cell] ? [dict get $params cell] : ""}]
    if {![catch {$call $params} message]} {
        error "accepted: [list $params]"
    }
    if {![regexp -- $pattern $message]} {
        error "message does not match '$pattern': $message"
    }
    if {$cell ne "" && [lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "refused with '$message' but cell '$cell' was created"
    }
}

proc librarycase::drc_clean {cell} {
    set total [drc_total $cell]
    if {$total != 0} {
        error "DRC finds $total errors on $cell: [drc_why $cell]"
    }
}

# FLAT NETLIST
# Extraction after a DRC check in the same Magic session lost every device
# here, so each case takes its netlist before it runs DRC.
proc librarycase::flat_netlist {cell} {
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    extract all
    ext2spice lvs
    ext2spice
    set name ${cell}_flat.spice
    if {![file exists $name]} {
        error "ext2spice wrote no $name"
    }
    set channel [open $name]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel

    set ports {}
    set devices {}
    foreach line [split $text "\n"] {
        if {[regexp "^\\.subckt ${cell}_flat(.*)$" $line -> names]} {
            set ports $names
        } elseif {[regexp {^X} $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] < 6} {
                error "unparsed device line: $line"
            }
            lassign $fields name drain gate source body model
            set values [dict create]
            foreach field [lrange $fields 6 end] {
                if {![regexp {^([a-z]+)=(\S+)$} $field -> key value]} {
                    error "unparsed device field '$field' in: $line"
                }
                dict set values $key $value
            }
            lappend devices [dict create name $name drain $drain gate $gate \
                source $source body $body model $model values $values]
        } elseif {[regexp {^[A-Za-z]} $line] && ![regexp {^\.} $line]} {
            error "unexpected netlist line: $line"
        }
    }
    return [dict create ports $ports devices $devices]
}

proc librarycase::transistors_of {entry} {
    set rows [expr {[dict exists $entry rows] ? [dict get $entry rows] : 1}]
    return [expr {[dict get $entry parallel] * [dict get $entry series] * $rows}]
}

proc librarycase::replicas_of {params} {
    set replicas {}
    if {[dict exists $params replicas]} {
        foreach replica [dict get $params replicas] {
            if {![dict exists $replica dummy]} {dict set replica dummy 0}
            lappend replicas $replica
        }
    }
    return $replicas
}

# Each stack device k sits in its own pwell tied to its source, so its
# transistors are the ones whose body is net k+1. A replica's only
# transistors are its dummy's, with every terminal on the replica net.
proc librarycase::netlist_misses {netlist params} {
    variable device
    set misses {}
    set nets [dict get $params nets]
    set replicas [replicas_of $params]
    set expected_ports $nets
    foreach tub [dict get $params tubs] {
        lappend expected_ports [dict get $tub net]
    }
    if {[dict exists $params ring]} {
        lappend expected_ports [dict get $params ring]
    }
    foreach replica $replicas {
        lappend expected_ports [dict get $replica net]
    }
    set ports [dict get $netlist ports]
    if {[lsort $ports] ne [lsort -unique $expected_ports]} {
        lappend misses "ports {$ports}, expected {$expected_ports} (a missing name means a short or an open)"
    }

    set devices [dict get $netlist devices]
    set total 0
    foreach entry [dict get $params devices] {
        incr total [transistors_of $entry]
    }
    foreach replica $replicas {
        if {[dict get $replica dummy]} {
            incr total [transistors_of [lindex [dict get $params devices] [dict get $replica device]]]
        }
    }
    if {[llength $devices] != $total} {
        lappend misses "[llength $devices] transistors extracted, expected $total"
    }
    foreach transistor $devices {
        set values [dict get $transistor values]
        if {[dict get $transistor model] ne $device} {
            lappend misses "[dict get $transistor name] is [dict get $transistor model]"
        }
        foreach key {w l} {
            if {![dict exists $values $key] || abs([dict get $values $key] - [dict get $params $key]) > 1e-6} {
                lappend misses "[dict get $transistor name] has $key=[expr {[dict exists $values $key] ? [dict get $values $key] : {none}}], expected [dict get $params $key]"
            }
        }
    }

    set index 0
    foreach entry [dict get $params devices] {
        set top [lindex $nets $index]
        set bottom [lindex $nets [expr {$index + 1}]]
        set gate_net [expr {[dict get $entry connect] eq "diode" ? $top : $bottom}]
        set members [lmap transistor $devices {
            expr {[dict get $transistor body] eq $bottom ? $transistor : [continue]}
        }]
        set want [transistors_of $entry]
        if {[llength $members] != $want} {
            lappend misses "device $index has [llength $members] transistors with body $bottom, expected $want"
        }
        set channel_nets {}
        foreach transistor $members {
            set name [dict get $transistor name]
            if {[dict get $transistor gate] ne $gate_net} {
                lappend misses "device $index transistor $name gate on [dict get $transistor gate], expected $gate_net"
            }
            if {[dict get $transistor drain] eq [dict get $transistor source]} {
                lappend misses "device $index transistor $name has drain and source both on [dict get $transistor drain]"
            }
            lappend channel_nets [dict get $transistor drain] [dict get $transistor source]
        }
        set channel_nets [lsort -unique $channel_nets]
        foreach net [list $top $bottom] {
            if {$net ni $channel_nets} {
                lappend misses "device $index has no channel terminal on $net"
            }
        }
        set inside [lmap net $channel_nets {expr {$net in $nets ? [continue] : $net}}]
        set rows [expr {[dict exists $entry rows] ? [dict get $entry rows] : 1}]
        set want_inside [expr {$rows * ([dict get $entry series] - 1)}]
        if {[llength $inside] != $want_inside || [llength $channel_nets] != $want_inside + 2} {
            lappend misses "device $index channel nets {$channel_nets}, expected $top, $bottom and $want_inside inner nodes"
        }
        incr index
    }

    foreach replica $replicas {
        set net [dict get $replica net]
        set index [dict get $replica device]
        set members [lmap transistor $devices {
            expr {[dict get $transistor body] eq $net ? $transistor : [continue]}
        }]
        set want [expr {[dict get $replica dummy] ? [transistors_of [lindex [dict get $params devices] $index]] : 0}]
        if {[llength $members] != $want} {
            lappend misses "replica of device $index has [llength $members] transistors with body $net, expected $want"
        }
        foreach transistor $members {
            foreach terminal {drain gate source} {
                if {[dict get $transistor $terminal] ne $net} {
                    lappend misses "dummy transistor [dict get $transistor name] has its $terminal on [dict get $transistor $terminal], expected $net"
                }
            }
        }
    }
    return $misses
}

# WELL ENCLOSURE
# Rectangles covering the box less the union of the given boxes, by slabs in x
proc librarycase::outside_boxes {outer boxes} {
    lassign $outer ox1 oy1 ox2 oy2
    set xs [list $ox1 $ox2]
    foreach item $boxes {
        lassign $item x1 y1 x2 y2
        lappend xs [expr {max($ox1, min($ox2, $x1))}] [expr {max($ox1, min($ox2, $x2))}]
    }
    set xs [lsort -integer -unique $xs]
    set pieces {}
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        set spans {}
        foreach item $boxes {
            lassign $item x1 y1 x2 y2
            if {$x1 <= $left && $x2 >= $right} {
                lappend spans [list $y1 $y2]
            }
        }
        set y $oy1
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span y1 y2
            if {$y1 > $y} {
                lappend pieces [list $left $y $right [expr {min($y1, $oy2)}]]
            }
            set y [expr {max($y, $y2)}]
        }
        if {$y < $oy2} {
            lappend pieces [list $left $y $right $oy2]
        }
    }
    return $pieces
}

# Every pwell of the flattened stack must lie in a tub, and each tub's dnwell
# must be drawn exactly where the returned dictionary puts it.
proc librarycase::tub_misses {flat result} {
    load $flat
    snap internal
    set misses {}
    set dnwells {}
    foreach tub [dict get $result tubs] {
        set dnwell [lmap value [dict get $tub dnwell] {internal $value}]
        lappend dnwells $dnwell
        lassign $dnwell x1 y1 x2 y2
        box values [expr {$x1 - 1}] [expr {$y1 - 1}] [expr {$x2 + 1}] [expr {$y2 + 1}]
        select clear
        select area dnwell
        if {[llength [lindex [what -list] 0]] == 0} {
            lappend misses "no dnwell drawn for tub [dict get $tub net]"
        } elseif {[select bbox] ne $dnwell} {
            lappend misses "dnwell of tub [dict get $tub net] is {[lmap value [select bbox] {microns $value}]}, the result says {[dict get $tub dnwell]}"
        }
        select clear
    }
    if {[llength [types_in -100000 -100000 100000 100000 pwell]] == 0} {
        lappend misses "no pwell drawn"
    }
    foreach piece [outside_boxes {-100000 -100000 100000 100000} $dnwells] {
        lassign $piece x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} {
            continue
        }
        if {[llength [types_in {*}$piece pwell]] > 0} {
            box values {*}$piece
            select area pwell
            lappend misses "pwell outside every tub within {[lmap value $piece {microns $value}]}, pwell there {[lmap value [select bbox] {microns $value}]}"
            select clear
        }
    }
    return $misses
}

# Each port box in the result must carry its label and be covered by paint.
proc librarycase::port_misses {cell result} {
    load $cell
    snap internal
    set misses {}
    dict for {net port} [dict get $result ports] {
        lassign [lmap value $port {internal $value}] x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        select clear
        select area
        set labels [lmap label [lindex [what -list] 1] {lindex $label 0}]
        select clear
        if {$net ni $labels} {
            lappend misses "no label $net on its port box {$port}"
        }
        set xm [expr {($x1 + $x2) / 2}]
        set ym [expr {($y1 + $y2) / 2}]
        for {set x $x1} {$x < $x2} {incr x} {
            if {[llength [types_in $x $ym [expr {$x + 1}] [expr {$ym + 1}]]] == 0} {
                lappend misses "port $net box has no paint at ([microns $x], [microns $ym])"
                break
            }
        }
        for {set y $y1} {$y < $y2} {incr y} {
            if {[llength [types_in $xm $y [expr {$xm + 1}] [expr {$y + 1}]]] == 0} {
                lappend misses "port $net box has no paint at ([microns $xm], [microns $y])"
                break
            }
        }
    }
    return $misses
}

proc librarycase::marker {cell} {
    load $cell
    if {[catch {property errwell_ring} value] || $value eq ""} {
        error "cell $cell has no errwell_ring property"
    }
    if {[catch {dict size $value}]} {
        error "errwell_ring property of $cell is not a dictionary: '$value'"
    }
    return $value
}

proc librarycase::expect_marker {cell kind net} {
    set value [marker $cell]
    foreach key {kind net} want [list $kind $net] {
        if {![dict exists $value $key] || [dict get $value $key] ne $want} {
            error "errwell_ring of $cell has $key '[expr {[dict exists $value $key] ? [dict get $value $key] : {}}]', expected '$want'"
        }
    }
    return $value
}

# PWELL MEASUREMENT
# The pwell under a box 0.5 um wider than the given one, saved as a
# selection and read back: bounding box, area and perimeter in microns.
# Magic writes the saved rectangles on its own reduced grid, so the scale
# is taken from the selection's bounding box.
proc librarycase::measure_pwell {flat box} {
    load $flat
    snap internal
    set margin [internal 0.5]
    lassign [lmap value $box {internal $value}] x1 y1 x2 y2
    box values [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    select clear
    select area pwell
    if {[llength [lindex [what -list] 0]] == 0} {
        return ""
    }
    set bbox [select bbox]
    set saved [file join [pwd] pwell_measure]
    file delete $saved.mag
    select save $saved
    select clear
    set channel [open $saved.mag]
    set lines [split [read $channel] "\n"]
    close $channel

    set rects {}
    set layer ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {$layer eq "pwell"} {
            if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} {
                error "unparsed line in the saved pwell: $line"
            }
            lappend rects [list $a $b $c $d]
        }
    }
    if {[llength $rects] == 0} {
        error "the saved selection of $flat holds no pwell rectangle"
    }

    lassign [lindex $rects 0] fx1 fy1 fx2 fy2
    set area 0
    set perimeter 0
    foreach rect $rects {
        lassign $rect a b c d
        set fx1 [expr {min($fx1, $a)}]
        set fy1 [expr {min($fy1, $b)}]
        set fx2 [expr {max($fx2, $c)}]
        set fy2 [expr {max($fy2, $d)}]
        incr area [expr {($c - $a) * ($d - $b)}]
        incr perimeter [expr {2 * ($c - $a + $d - $b)}]
    }
    # Edges shared by two rectangles are inside the pwell
    foreach here $rects {
        lassign $here a b c d
        foreach there $rects {
            lassign $there e f g h
            if {$c == $e} {
                incr perimeter [expr {-max(0, min($d, $h) - max($b, $f))}]
            }
            if {$d == $f} {
                incr perimeter [expr {-max(0, min($c, $g) - max($a, $e))}]
            }
            if {$a == $g} {
                incr perimeter [expr {-max(0, min($d, $h) - max($b, $f))}]
            }
            if {$b == $h} {
                incr perimeter [expr {-max(0, min($c, $g) - max($a, $e))}]
            }
        }
    }

    set step [expr {double([lindex $bbox 2] - [lindex $bbox 0]) / ($fx2 - $fx1)}]
    if {[lmap value [list $fx1 $fy1 $fx2 $fy2] {expr {round($value * $step)}}] ne $bbox} {
        error "saved pwell spans {$fx1 $fy1 $fx2 $fy2}, the selection {$bbox}"
    }
    set length [expr {$step / [internal 1.0]}]
    return [dict create box [lmap value $bbox {microns $value}] \
        area [expr {$area * $length * $length}] perimeter [expr {$perimeter * $length}]]
}

proc librarycase::pwell_pair_misses {first second label} {
    set misses {}
    foreach key {area perimeter} {
        set a [dict get $first $key]
        set b [dict get $second $key]
        if {abs($a - $b) > 1e-6} {
            lappend misses "$label: $key [format %.4f $a] against [format %.4f $b]"
        }
    }
    return $misses
}

# Each pwell of the result is measured in the flattened cell and must be
# its box exactly, and each replica must match its device.
proc librarycase::pwell_misses {flat result params} {
    set misses {}
    set nets [dict get $params nets]
    set expected {}
    for {set index 0} {$index < [llength [dict get $params devices]]} {incr index} {
        lappend expected [list device $index [lindex $nets [expr {$index + 1}]]]
    }
    foreach replica [replicas_of $params] {
        lappend expected [list replica [dict get $replica device] [dict get $replica net]]
    }
    set listed [lmap pwell [dict get $result pwells] {
        list [dict get $pwell kind] [dict get $pwell device] [dict get $pwell net]
    }]
    if {[lsort $listed] ne [lsort $expected]} {
        lappend misses "result pwells {$listed}, expected {$expected}"
    }

    set measured [dict create]
    foreach pwell [dict get $result pwells] {
        set key [list [dict get $pwell kind] [dict get $pwell device]]
        set box [dict get $pwell box]
        set found [measure_pwell $flat $box]
        if {$found eq ""} {
            lappend misses "no pwell drawn at {$key} {$box}"
            continue
        }
        dict set measured $key $found
        lassign $box x1 y1 x2 y2
        set drawn [dict get $found box]
        foreach got $drawn want $box {
            if {abs($got - $want) > 0.0005} {
                lappend misses "pwell of {$key} spans {$drawn}, the result says {$box}"
                break
            }
        }
        set own [dict create area [expr {($x2 - $x1) * ($y2 - $y1)}] perimeter [expr {2 * ($x2 - $x1 + $y2 - $y1)}]]
        lappend misses {*}[pwell_pair_misses $found $own "pwell of {$key} against its box"]
    }
    dict for {key found} $measured {
        lassign $key kind index
        if {$kind eq "replica" && [dict exists $measured [list device $index]]} {
            lappend misses {*}[pwell_pair_misses $found [dict get $measured [list device $index]] \
                "replica of device $index against the device"]
        }
    }
    return $misses
}

# A stack drawn, its netlist taken, its tubs, pwells, ports and DRC checked
proc librarycase::stack_misses {params} {
    fresh_top
    set result [errwell::nstack $params]
    set cell [dict get $params cell]
    set misses [netlist_misses [flat_netlist $cell] $params]
    lappend misses {*}[tub_misses ${cell}_flat $result]
    lappend misses {*}[pwell_misses ${cell}_flat $result $params]
    lappend misses {*}[port_misses $cell $result]
    set total [drc_total $cell]
    if {$total != 0} {
        lappend misses "DRC finds $total errors: [drc_why $cell]"
    }
    return $misses
}

proc librarycase::expect_stack {params} {
    set misses [stack_misses $params]
    if {[llength $misses] > 0} {
        error [summary $misses]
    }
}

proc librarycase::kit_minimum {key} {
    variable device
    set value [dict get [sky130::${device}_defaults] $key]
    set want [dict get {wmin 0.42 lmin 0.5} $key]
    if {abs($value - $want) > 1e-9} {
        error "kit $key is $value, the cases expect $want"
    }
    return $value
}

# CASES: MISSING PARAMETERS
foreach {case call defaults key} {
    nstack_missing_w nstack nstack_params w
    nstack_missing_l nstack nstack_params l
    nstack_missing_devices nstack nstack_params devices
    nstack_missing_nets nstack nstack_params nets
    nstack_missing_tubs nstack nstack_params tubs
    nstack_missing_cell nstack nstack_params cell
    ring_missing_net ring ring_params net
    ring_missing_box ring ring_params box
    ring_missing_kind ring ring_params kind
} {
    proc librarycase::case_$case {} [format {
        refused errwell::%s [dict remove [%s] %s] {parameter '%s' is missing}
    } $call $defaults $key $key]
}

proc librarycase::case_nstack_missing_connect {} {
    refused errwell::nstack [nstack_params devices {{parallel 2 series 1} {parallel 1 series 1 connect source}}] \
        {parameter 'connect' is missing}
}

# CASES: GARBLED PARAMETERS
proc librarycase::case_nstack_w_garbled {} {
    refused errwell::nstack [nstack_params w abc] {parameter 'w' is not a number: 'abc'}
}

proc librarycase::case_nstack_l_garbled {} {
    refused errwell::nstack [nstack_params l 1x] {parameter 'l' is not a number: '1x'}
}

proc librarycase::case_nstack_parallel_zero {} {
    refused errwell::nstack [nstack_params devices {{parallel 0 series 1 connect diode} {parallel 1 series 1 connect source}}] \
        {parameter 'parallel' must be a whole number of at least 1: '0'}
}

proc librarycase::case_nstack_parallel_word {} {
    refused errwell::nstack [nstack_params devices {{parallel 2 series 1 connect diode} {parallel two series 1 connect source}}] \
        {parameter 'parallel' must be a whole number of at least 1: 'two'}
}

proc librarycase::case_nstack_series_fraction {} {
    refused errwell::nstack [nstack_params devices {{parallel 2 series 1.5 connect diode} {parallel 1 series 1 connect source}}] \
        {parameter 'series' must be a whole number of at least 1: '1.5'}
}

proc librarycase::case_nstack_connect_garbled {} {
    refused errwell::nstack [nstack_params devices {{parallel 2 series 1 connect gate} {parallel 1 series 1 connect source}}] \
        {parameter 'connect' must be one of diode, source: 'gate'}
}

proc librarycase::case_nstack_device_not_dictionary {} {
    refused errwell::nstack [nstack_params devices {{parallel 2 series} {parallel 1 series 1 connect source}}] \
        {a device is not a dictionary}
}

proc librarycase::case_nstack_net_count {} {
    refused errwell::nstack [nstack_params nets {TOP BOT}] {'nets' must name 3 nets}
}

proc librarycase::case_nstack_net_garbled {} {
    refused errwell::nstack [nstack_params nets {TOP 1MID BOT}] {parameter 'net' is not a net name: '1MID'}
}

proc librarycase::case_nstack_net_repeated {} {
    refused errwell::nstack [nstack_params nets {TOP MID TOP}] {'nets' repeats a net}
}

proc librarycase::case_ring_box_three_numbers {} {
    refused errwell::ring [ring_params box {0 0 5}] {parameter 'box' must be four numbers}
}

proc librarycase::case_ring_box_garbled {} {
    refused errwell::ring [ring_params box {0 0 5 4y}] {parameter 'box' must be four numbers}
}

proc librarycase::case_ring_box_under_1um {} {
    refused errwell::ring [ring_params box {0 0 0.995 4}] {inner box is under 1 um on a side}
}

proc librarycase::case_ring_kind_xtap {} {
    refused errwell::ring [ring_params kind xtap] {parameter 'kind' must be one of ptap, ntap: 'xtap'}
}

proc librarycase::case_ring_width_garbled {} {
    refused errwell::ring [ring_params width thin] {parameter 'width' is not a number: 'thin'}
}

proc librarycase::case_ring_width_under_min {} {
    refused errwell::ring [ring_params width 0.335] {ring width 0.335 um is under the minimum 0.34 um}
}

proc librarycase::case_ring_net_garbled {} {
    refused errwell::ring [ring_params net {V SS}] {parameter 'net' is not a net name}
}

# CASES: DEVICE LIMITS
proc librarycase::case_nstack_w_under_min {} {
    set wmin [kit_minimum wmin]
    set w [format %.3f [expr {$wmin - 0.005}]]
    refused errwell::nstack [nstack_params w $w] "unit W $w um is under the minimum $wmin um"
}

proc librarycase::case_nstack_w_at_min {} {
    expect_stack [nstack_params w [kit_minimum wmin]]
}

proc librarycase::case_nstack_l_under_min {} {
    set lmin [kit_minimum lmin]
    set l [format %.3f [expr {$lmin - 0.005}]]
    refused errwell::nstack [nstack_params l $l] "unit L $l um is under the minimum $lmin um"
}

proc librarycase::case_nstack_l_at_min {} {
    expect_stack [nstack_params l [kit_minimum lmin]]
}

proc librarycase::case_nstack_w_and_l_at_min {} {
    expect_stack [nstack_params w [kit_minimum wmin] l [kit_minimum lmin]]
}

# CASES: RING GEOMETRY
proc librarycase::case_ring_ptap_closed {} {
    fresh_top
    set result [errwell::ring [ring_params]]
    if {[dict get $result outer] ne {-0.5 -0.5 5.5 4.5}} {
        error "result outer is {[dict get $result outer]}, expected {-0.5 -0.5 5.5 4.5}"
    }
    set misses [ring_misses ring {0 0 5 4} 0.5 ptap]
    if {[llength $misses] > 0} {
        error [summary $misses]
    }
}

proc librarycase::case_ring_ntap_closed {} {
    fresh_top
    errwell::ring [ring_params kind ntap width 0.6 box {1 2 4.5 5}]
    set misses [ring_misses ring {1 2 4.5 5} 0.6 ntap]
    if {[llength $misses] > 0} {
        error [summary $misses]
    }
}

# The probe must report a cut of one grid step across each layer.
proc librarycase::cut_ring {types cut pattern} {
    fresh_top
    errwell::ring [ring_params]
    if {[llength [ring_misses ring {0 0 5 4} 0.5 ptap]] > 0} {
        error "the uncut ring already fails the probe"
    }
    load ring
    snap internal
    box values {*}$cut
    foreach type $types {
        erase $type
    }
    set misses [ring_misses ring {0 0 5 4} 0.5 ptap]
    if {[llength $misses] == 0} {
        error "the probe reports no gap after erasing {$types} over {$cut}"
    }
    if {![regexp -- $pattern [join $misses "\n"]]} {
        error "the probe reports '[summary $misses]', expected a miss matching '$pattern'"
    }
}

proc librarycase::case_ring_probe_finds_metal1_cut {} {
    cut_ring {metal1 viali} {400 -100 401 0} {metal1 missing on the centre loop at \(2.000, -0.250\)}
}

proc librarycase::case_ring_probe_finds_tap_cut {} {
    cut_ring {mvpsd mvpsc} {-40 -100 -39 0} {ptap missing on the centre loop at \(-0.200, -0.250\)}
}

proc librarycase::case_ring_probe_finds_li_cut {} {
    cut_ring {locali viali mvpsc} {1000 300 1100 301} {li missing on the centre loop at \(5.245, 1.500\)}
}

proc librarycase::case_ring_probe_finds_paint_inside {} {
    fresh_top
    errwell::ring [ring_params]
    load ring
    snap internal
    box values 0 200 1 201
    paint metal1
    set misses [ring_misses ring {0 0 5 4} 0.5 ptap]
    if {![regexp {metal1 inside the inner box} [join $misses "\n"]]} {
        error "the probe misses metal1 one grid step inside the inner box: '[summary $misses]'"
    }
}

proc librarycase::case_ring_probe_finds_paint_outside {} {
    fresh_top
    errwell::ring [ring_params]
    load ring
    snap internal
    box values 1100 200 1101 201
    paint locali
    set misses [ring_misses ring {0 0 5 4} 0.5 ptap]
    if {![regexp {ring extent .* is not the grown box} [join $misses "\n"]]} {
        error "the probe misses li one grid step outside the outer edge: '[summary $misses]'"
    }
}

# CASES: KIT AND MARKER
proc librarycase::case_ring_kit_nokit {} {
    refused errwell::ring [ring_params kit nokit] {kit 'nokit' is not supported}
}

proc librarycase::case_nstack_kit_nokit {} {
    refused errwell::nstack [nstack_params kit nokit] {kit 'nokit' is not supported}
}

proc librarycase::case_ring_marker {} {
    fresh_top
    errwell::ring [ring_params net VDDA kind ntap]
    set value [expect_marker ring ntap VDDA]
    foreach key {inner width} want {{0.0 0.0 5.0 4.0} 0.5} {
        if {![dict exists $value $key] || [dict get $value $key] ne $want} {
            error "errwell_ring of ring has $key '[expr {[dict exists $value $key] ? [dict get $value $key] : {}}]', expected '$want'"
        }
    }
}

proc librarycase::case_nstack_ring_markers {} {
    fresh_top
    set params [nstack_params ring VSS]
    set result [errwell::nstack $params]
    expect_marker stack_d0 ptap MID
    expect_marker stack_d1 ptap BOT
    expect_marker [dict get [lindex [dict get $result tubs] 0] ring] ntap TUB
    expect_marker [dict get $result ring] ptap VSS
}

# CASES: UNEQUAL DEVICES IN BOTH ORDERS
proc librarycase::case_nstack_unequal_wide_first {} {
    expect_stack [nstack_params devices {{parallel 4 series 1 connect diode} {parallel 1 series 2 connect source}}]
}

proc librarycase::case_nstack_unequal_wide_last {} {
    expect_stack [nstack_params devices {{parallel 1 series 2 connect diode} {parallel 4 series 1 connect source}}]
}

# Two tubs of unequal size under one substrate ring: the ring must enclose
# each tub's nwell, whichever tub is the larger.
proc librarycase::expect_two_tubs {devices} {
    fresh_top
    set params [nstack_params devices $devices \
        tubs {{net TUBA devices {0}} {net TUBB devices {1}}} ring VSS]
    set result [errwell::nstack $params]
    set cell [dict get $params cell]
    set misses [netlist_misses [flat_netlist $cell] $params]
    lappend misses {*}[tub_misses ${cell}_flat $result]
    lappend misses {*}[port_misses $cell $result]

    lassign [dict get [marker [dict get $result ring]] inner] rx1 ry1 rx2 ry2
    foreach tub [dict get $result tubs] {
        lassign [dict get $tub dnwell] x1 y1 x2 y2
        set reach 0.4
        if {$x1 - $reach < $rx1 - 1e-6 || $y1 - $reach < $ry1 - 1e-6 ||
            $x2 + $reach > $rx2 + 1e-6 || $y2 + $reach > $ry2 + 1e-6} {
            lappend misses "nwell of tub [dict get $tub net] round {$x1 $y1 $x2 $y2} is not inside the substrate ring {$rx1 $ry1 $rx2 $ry2}"
        }
    }

    set total [drc_total $cell]
    if {$total != 0} {
        lappend misses "DRC finds $total errors: [drc_why $cell]"
    }
    if {[llength $misses] > 0} {
        error [summary $misses]
    }
}

proc librarycase::case_nstack_two_tubs_large_first {} {
    expect_two_tubs {{parallel 4 series 2 connect diode} {parallel 1 series 1 connect source}}
}

proc librarycase::case_nstack_two_tubs_large_last {} {
    expect_two_tubs {{parallel 1 series 1 connect diode} {parallel 4 series 2 connect source}}
}

# CASES: SOURCE DEVICE AND SERIES UNITS
proc librarycase::case_nstack_source_and_series_drc {} {
    fresh_top
    errwell::nstack [nstack_params devices {{parallel 1 series 2 connect diode} {parallel 2 series 1 connect source}}]
    drc_clean stack
}

proc librarycase::case_nstack_source_and_series_netlist {} {
    fresh_top
    set params [nstack_params devices {{parallel 1 series 2 connect diode} {parallel 2 series 1 connect source}}]
    errwell::nstack $params
    set misses [netlist_misses [flat_netlist stack] $params]
    if {[llength $misses] > 0} {
        error [summary $misses]
    }
}

# The DRC count must see an error seeded inside a subcell.
proc librarycase::case_drc_finds_seeded_error {} {
    fresh_top
    errwell::nstack [nstack_params]
    set before [drc_total stack]
    load stack_d0
    snap internal
    box values 0 0 10 10
    paint metal2
    set after [drc_total stack]
    if {$after <= $before} {
        error "DRC count stays at $after after a 0.05 um metal2 square was painted in stack_d0 (before $before)"
    }
}

# The tub, port and netlist checks must each report a planted fault.
proc librarycase::case_tub_check_finds_pwell_outside {} {
    fresh_top
    set result [errwell::nstack [nstack_params]]
    load stack
    flatten stack_flat
    load stack_flat
    snap internal
    lassign [lmap value [dict get [lindex [dict get $result tubs] 0] dnwell] {internal $value}] x1 y1 x2 y2
    box values [expr {$x2 - 10}] $y1 [expr {$x2 + 1}] [expr {$y1 + 10}]
    paint pwell
    set misses [tub_misses stack_flat $result]
    if {![regexp {pwell outside every tub} [join $misses "\n"]]} {
        error "the tub check misses pwell one grid step beyond the dnwell: '[summary $misses]'"
    }
}

proc librarycase::case_port_check_finds_moved_port {} {
    fresh_top
    set result [errwell::nstack [nstack_params]]
    lassign [dict get $result ports MID] x1 y1 x2 y2
    dict set result ports MID [list [expr {$x1 + 0.5}] $y1 [expr {$x2 + 0.5}] $y2]
    set misses [port_misses stack $result]
    if {![regexp {no label MID} [join $misses "\n"]]} {
        error "the port check misses a MID port box moved 0.5 um: '[summary $misses]'"
    }
}

proc librarycase::case_netlist_check_finds_wrong_gate {} {
    fresh_top
    set drawn [nstack_params devices {{parallel 1 series 2 connect diode} {parallel 2 series 1 connect source}}]
    errwell::nstack $drawn
    set netlist [flat_netlist stack]
    if {[llength [netlist_misses $netlist $drawn]] > 0} {
        error "the drawn stack already fails the netlist check"
    }
    set claimed [dict replace $drawn devices {{parallel 1 series 2 connect diode} {parallel 2 series 1 connect diode}}]
    set misses [netlist_misses $netlist $claimed]
    if {![regexp {device 1 transistor \S+ gate on BOT, expected MID} [join $misses "\n"]]} {
        error "the netlist check misses a source-connected gate claimed as a diode: '[summary $misses]'"
    }
    set claimed [dict replace $drawn devices {{parallel 1 series 1 connect diode} {parallel 2 series 1 connect source}}]
    set misses [netlist_misses $netlist $claimed]
    if {![regexp {transistors extracted, expected 3} [join $misses "\n"]]} {
        error "the netlist check misses a series unit too many: '[summary $misses]'"
    }
}

# CASES: TUB GROUPING
proc librarycase::case_tubs_device_left_out {} {
    refused errwell::nstack [nstack_params tubs {{net TUB devices {0}}}] {tubs hold 1 of 2 devices}
}

proc librarycase::case_tubs_out_of_order {} {
    refused errwell::nstack [nstack_params tubs {{net TUB devices {1 0}}}] {tubs must hold the devices in order}
}

proc librarycase::case_tubs_device_twice {} {
    refused errwell::nstack [nstack_params tubs {{net TUBA devices {0}} {net TUBB devices {0 1}}}] \
        {tubs must hold the devices in order, each once}
}

proc librarycase::case_tubs_empty {} {
    refused errwell::nstack [nstack_params tubs {{net TUB devices {}}}] {tub 'TUB' names no devices}
}

proc librarycase::case_tubs_net_is_stack_net {} {
    refused errwell::nstack [nstack_params tubs {{net MID devices {0 1}}}] {tub net 'MID' is a stack net}
}

proc librarycase::case_ring_net_is_stack_net {} {
    refused errwell::nstack [nstack_params ring BOT] {ring net 'BOT' is a stack net}
}

proc librarycase::case_ring_net_is_tub_net {} {
    refused errwell::nstack [nstack_params ring TUB] {ring net 'TUB' is a tub net}
}

# CASES: ROWS, COLUMNS AND REPLICAS, PARAMETERS
proc librarycase::replica_params {replicas args} {
    return [nstack_params replicas $replicas {*}$args]
}

proc librarycase::case_nstack_replica_not_dictionary {} {
    refused errwell::nstack [replica_params {{device 0 net}}] {a replica is not a dictionary}
}

proc librarycase::case_nstack_replica_missing_device {} {
    refused errwell::nstack [replica_params {{net REP}}] {a replica names no device}
}

proc librarycase::case_nstack_replica_missing_net {} {
    refused errwell::nstack [replica_params {{device 1}}] {parameter 'net' is missing}
}

proc librarycase::case_nstack_replica_net_garbled {} {
    refused errwell::nstack [replica_params {{device 1 net 2REP}}] {parameter 'net' is not a net name: '2REP'}
}

proc librarycase::case_nstack_replica_dummy_garbled {} {
    refused errwell::nstack [replica_params {{device 1 net REP dummy yes}}] {'dummy' must be 0 or 1: 'yes'}
}

proc librarycase::case_nstack_rows_zero {} {
    refused errwell::nstack [nstack_params devices {{parallel 2 series 1 connect diode rows 0} {parallel 1 series 1 connect source}}] \
        {parameter 'rows' must be a whole number of at least 1: '0'}
}

proc librarycase::case_nstack_rows_word {} {
    refused errwell::nstack [nstack_params devices {{parallel 2 series 1 connect diode} {parallel 1 series 1 connect source rows two}}] \
        {parameter 'rows' must be a whole number of at least 1: 'two'}
}

proc librarycase::case_nstack_columns_zero {} {
    refused errwell::nstack [nstack_params tubs {{net TUB devices {0 1} columns 0}}] \
        {parameter 'columns' must be a whole number of at least 1: '0'}
}

# CASES: REPLICAS AND GRIDS REFUSED
proc librarycase::case_replicas_unknown_device_past_end {} {
    refused errwell::nstack [replica_params {{device 2 net REP}}] {replica of unknown device '2'}
}

proc librarycase::case_replicas_unknown_device_word {} {
    refused errwell::nstack [replica_params {{device M9 net REP}}] {replica of unknown device 'M9'}
}

proc librarycase::case_replicas_device_twice {} {
    refused errwell::nstack [replica_params {{device 1 net REPA} {device 1 net REPB}} \
        tubs {{net TUB devices {0 1} columns 1}}] {device 1 has two replicas}
}

# The same index written another way must still count as the same device.
proc librarycase::case_replicas_device_twice_spelled {} {
    refused errwell::nstack [replica_params {{device 1 net REPA} {device 01 net REPB}} \
        tubs {{net TUB devices {0 1} columns 1}}] {two replicas}
}

proc librarycase::case_replicas_net_is_stack_net {} {
    refused errwell::nstack [replica_params {{device 1 net MID}}] \
        {replica net 'MID' is already a stack, tub, ring or replica net}
}

proc librarycase::case_replicas_net_is_tub_net {} {
    refused errwell::nstack [replica_params {{device 1 net TUB}}] {replica net 'TUB' is already a stack}
}

proc librarycase::case_replicas_net_is_ring_net {} {
    refused errwell::nstack [replica_params {{device 1 net VSS}} ring VSS] {replica net 'VSS' is already a stack}
}

proc librarycase::case_replicas_net_repeated {} {
    refused errwell::nstack [replica_params {{device 0 net REP} {device 1 net REP}} \
        tubs {{net TUB devices {0 1} columns 2}}] {replica net 'REP' is already a stack}
}

proc librarycase::case_replicas_dummy_two_series {} {
    refused errwell::nstack [replica_params {{device 0 net REP dummy 1}} \
        devices {{parallel 2 series 2 connect diode} {parallel 1 series 1 connect source}} \
        tubs {{net TUB devices {0 1} columns 2}}] \
        {replica of device 0: a dummy is drawn only for a device of one series unit}
}

proc librarycase::case_columns_two_tubs {} {
    refused errwell::nstack [nstack_params tubs {{net TUBA devices {0} columns 1} {net TUBB devices {1}}}] \
        {tub 'TUBA' sets columns, which a stack of one tub only takes}
}

# Items d0 r0 d1 in the first row and r1 under d0, so d1 is two columns right of d0
proc librarycase::case_columns_neither_right_nor_under {} {
    refused errwell::nstack [replica_params {{device 0 net REPA} {device 1 net REPB}} \
        tubs {{net TUB devices {0 1} columns 3}}] {device 1 is neither right of nor under device 0}
}

# CASES: ROWS, COLUMNS AND REPLICAS, DRAWN
proc librarycase::case_nstack_rows_three {} {
    expect_stack [nstack_params devices {{parallel 2 series 1 connect diode rows 3} {parallel 1 series 2 connect source rows 3}}]
}

# Three devices of different widths, each with its replica on its right
proc librarycase::case_nstack_replica_grid {} {
    expect_stack [nstack_params \
        devices {{parallel 2 series 1 connect diode} {parallel 1 series 1 connect source} {parallel 3 series 1 connect source}} \
        nets {TOP MIDA MIDB BOT} \
        tubs {{net TUB devices {0 1 2} columns 2}} \
        replicas {{device 0 net REPA} {device 1 net REPB} {device 2 net REPC}} \
        ring VSS]
}

proc librarycase::case_nstack_replica_dummy {} {
    expect_stack [replica_params {{device 0 net REPA dummy 1} {device 1 net REPB dummy 1}} \
        devices {{parallel 2 series 1 connect diode rows 2} {parallel 1 series 1 connect source}} \
        tubs {{net TUB devices {0 1} columns 2}} ring VSS]
}

# Items d0 d1 in the first row and r1 d2 in the second, so d2 is under d1
# in the second column although d0 is wider than r1.
proc librarycase::case_nstack_replica_grid_second_column {} {
    expect_stack [nstack_params \
        devices {{parallel 2 series 1 connect diode} {parallel 1 series 1 connect source} {parallel 1 series 1 connect source}} \
        nets {TOP MIDA MIDB BOT} \
        tubs {{net TUB devices {0 1 2} columns 2}} \
        replicas {{device 1 net REP}}]
}

# A replica of a device of two series units and two rows, the device under it
proc librarycase::case_nstack_replica_series_rows {} {
    expect_stack [replica_params {{device 0 net REP}} \
        devices {{parallel 1 series 2 connect diode rows 2} {parallel 3 series 1 connect source}} \
        tubs {{net TUB devices {0 1} columns 2}}]
}

# The pwell measurement must tell two devices of different widths apart,
# whichever is the larger.
proc librarycase::unequal_pwells {devices} {
    fresh_top
    set params [nstack_params devices $devices]
    set result [errwell::nstack $params]
    flat_netlist stack
    set measured [lmap pwell [dict get $result pwells] {measure_pwell stack_flat [dict get $pwell box]}]
    if {"" in $measured} {
        error "a device pwell was not found"
    }
    set misses [pwell_pair_misses {*}$measured "device 0 against device 1"]
    foreach key {area perimeter} {
        if {![regexp "$key " [join $misses "\n"]]} {
            error "the measurement finds no difference of $key between {[lindex $measured 0]} and {[lindex $measured 1]}"
        }
    }
}

proc librarycase::case_pwell_measure_finds_first_larger {} {
    unequal_pwells {{parallel 3 series 1 connect diode} {parallel 1 series 1 connect source}}
}

proc librarycase::case_pwell_measure_finds_second_larger {} {
    unequal_pwells {{parallel 1 series 1 connect diode} {parallel 3 series 1 connect source}}
}

# A pwell square painted across the replica's right edge must change its
# measured extent, area and perimeter.
proc librarycase::case_pwell_check_finds_bump {} {
    fresh_top
    set params [replica_params {{device 1 net REP}}]
    set result [errwell::nstack $params]
    flat_netlist stack
    if {[llength [pwell_misses stack_flat $result $params]] > 0} {
        error "the drawn stack already fails the pwell check"
    }
    lassign [dict get [lindex [dict get $result pwells] end] box] x1 y1 x2 y2
    load stack_flat
    snap internal
    set y [expr {($y1 + $y2) / 2.0}]
    box values [internal [expr {$x2 - 0.5}]] [internal $y] [internal [expr {$x2 + 0.3}]] [internal [expr {$y + 1}]]
    paint pwell
    set misses [join [pwell_misses stack_flat $result $params] "\n"]
    foreach pattern {{spans \{\S+ \S+ [\d.]+ } {area \S+ against} {perimeter \S+ against}} {
        if {![regexp -- $pattern $misses]} {
            error "the pwell check misses a 0.3 um bump on the replica ('$pattern'): $misses"
        }
    }
}

proc librarycase::case_netlist_check_finds_missing_dummy {} {
    fresh_top
    set params [replica_params {{device 1 net REP}}]
    errwell::nstack $params
    set netlist [flat_netlist stack]
    if {[llength [netlist_misses $netlist $params]] > 0} {
        error "the drawn stack already fails the netlist check"
    }
    set misses [netlist_misses $netlist [dict replace $params replicas {{device 1 net REP dummy 1}}]]
    if {![regexp {replica of device 1 has 0 transistors with body REP, expected 1} [join $misses "\n"]]} {
        error "the netlist check misses a dummy that was not drawn: '[summary $misses]'"
    }
}

# CASES: ROUTE
proc librarycase::route_params {args} {
    return [dict merge [dict create channel 10 taps {
        {net A layer metal1 y 2 x 1}
        {net B layer metal2 y 3 x 2}
    }] $args]
}

proc librarycase::routed {params} {
    fresh_top
    load route_case -silent
    set result [errwell::route $params]
    return $result
}

proc librarycase::column_of {result net} {
    foreach tap [dict get $result taps] {
        if {[dict get $tap net] eq $net} {
            return [dict get $tap x]
        }
    }
    error "no column for $net"
}

proc librarycase::case_route_missing_taps {} {
    refused errwell::route [dict create channel 10] {parameter 'taps' is missing}
}

proc librarycase::case_route_channel_garbled {} {
    refused errwell::route [route_params channel 10um] {parameter 'channel' is not a number}
}

proc librarycase::case_route_tap_without_column {} {
    refused errwell::route [route_params taps {{net A layer metal1 y 2}}] {must give either x or span}
}

proc librarycase::case_route_tap_with_both {} {
    refused errwell::route [route_params taps {{net A layer metal1 y 2 x 1 span {0 3}}}] {must give either x or span}
}

proc librarycase::case_route_span_falling {} {
    refused errwell::route [route_params taps {{net A layer metal1 y 2 span {3 0}}}] {must be two rising numbers}
}

proc librarycase::case_route_layer_garbled {} {
    refused errwell::route [route_params taps {{net A layer metal4 y 2 x 1}}] {parameter 'layer' must be one of}
}

proc librarycase::case_route_tap_in_channel {} {
    refused errwell::route [route_params taps {{net A layer metal1 y 10.5 x 1}}] {lies in the channel}
}

proc librarycase::case_route_columns_too_close {} {
    set params [route_params taps {{net A layer metal1 y 2 x 1} {net B layer metal1 y 4 x 1.995}}]
    fresh_top
    load route_case -silent
    if {![catch {errwell::route $params} message]} {
        error "accepted columns 0.995 um apart"
    }
    if {![regexp {is within 1.0 um of the column} $message]} {
        error "message does not name the columns: $message"
    }
}

proc librarycase::case_route_columns_at_pitch {} {
    set result [routed [route_params taps {{net A layer metal1 y 2 x 1} {net B layer metal2 y 4 x 2}}]]
    drc_clean route_case
    if {[dict size [dict get $result tracks]] != 2} {
        error "expected two tracks: [dict get $result tracks]"
    }
}

proc librarycase::case_route_span_full {} {
    set params [route_params taps {{net A layer metal1 y 2 x 1.5} {net B layer metal1 y 4 span {0.8 2.2}}}]
    fresh_top
    load route_case -silent
    if {![catch {errwell::route $params} message]} {
        error "accepted a span with no free column"
    }
    if {![regexp {no free column for 'B'} $message]} {
        error "message does not name the span: $message"
    }
}

# The narrower span is placed first, whichever order the taps come in.
proc librarycase::case_route_narrow_span_first {} {
    foreach order {{wide narrow} {narrow wide}} {
        set taps {}
        foreach kind $order {
            if {$kind eq "wide"} {
                lappend taps {net W layer metal1 y 2 span {0 6}}
            } else {
                lappend taps {net N layer metal1 y 4 span {0 1.2}}
            }
        }
        set result [routed [route_params taps $taps]]
        if {[column_of $result N] != 0.25 || [column_of $result W] != 1.25} {
            error "order $order: N at [column_of $result N], W at [column_of $result W], expected 0.25 and 1.25"
        }
    }
}

proc librarycase::case_route_drawn_drc {} {
    fresh_top
    load route_case -silent
    errwell::rect metal3 0 5.8 6 6.2
    set result [errwell::route [dict create channel 10 taps {
        {net A layer metal1 y 2 x 1}
        {net B layer metal2 y 3 x 2.5}
        {net C layer metal3 y 6 span {3 6}}
        {net A layer metal1 y 14 x 4}
    }]]
    drc_clean route_case
    if {[column_of $result C] != 5.0} {
        error "C's column is at [column_of $result C], expected 5.0, the first place 1 um from the columns at 2.5 and 4"
    }
}

proc librarycase::case_route_tracks_garbled {} {
    refused errwell::route [route_params tracks metal4] {parameter 'tracks' must be one of metal3, metal5}
}

proc librarycase::case_route_over_columns_too_close {} {
    set params [route_params tracks metal5 taps {{net A layer metal1 y 2 x 1} {net B layer metal1 y 4 x 2.195}}]
    fresh_top
    load route_case -silent
    if {![catch {errwell::route $params} message]} {
        error "accepted metal5 columns 1.195 um apart"
    }
    if {![regexp {is within 1.2 um of the column} $message]} {
        error "message does not name the columns: $message"
    }
}

# Taps under the metal5 tracks and a metal3 wire across them must stay apart
# from the tracks, and each column must reach its own track only.
proc librarycase::case_route_over_drawn_drc {} {
    fresh_top
    load route_case -silent
    errwell::rect metal3 0 11.8 8 12.2
    set result [errwell::route [dict create channel 10 tracks metal5 taps {
        {net A layer metal1 y 2 x 1}
        {net B layer metal2 y 13 x 2.2}
        {net C layer metal3 y 12 span {3 8}}
        {net A layer metal1 y 20 x 4.6}
    }]]
    drc_clean route_case
    set tracks [dict get $result tracks]
    foreach net {A B C} y {11.6 14.8 18.0} {
        set box [dict get $tracks $net]
        if {abs(([lindex $box 1] + [lindex $box 3]) / 2.0 - $y) > 1e-6 || abs([lindex $box 3] - [lindex $box 1] - 1.6) > 1e-6} {
            error "track of $net is $box, expected 1.6 um wide at y $y"
        }
    }
    if {[column_of $result C] != 3.4} {
        error "C's column is at [column_of $result C], expected 3.4, the first place 1.2 um from the column at 2.2"
    }
}

proc librarycase::case_route_over_landings_merged {} {
    routed [route_params tracks metal5 taps {{net A layer metal1 y 2 x 1} {net A layer metal1 y 4 x 2.2} {net B layer metal2 y 3 x 3.4}}]
    drc_clean route_case
}

# RUN ONE CASE
if {![info exists librarycase_name]} {
    puts "LIBRARYCASE FAIL unnamed: no case named"
} elseif {[info commands librarycase::case_$librarycase_name] eq ""} {
    puts "LIBRARYCASE FAIL $librarycase_name: no such case"
} elseif {[catch {librarycase::case_$librarycase_name} why]} {
    puts "LIBRARYCASE FAIL $librarycase_name: [string map {"\n" " "} $why]"
} else {
    puts "LIBRARYCASE pass $librarycase_name"
}
quit -noprompt
