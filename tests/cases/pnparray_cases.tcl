lappend auto_path [file normalize [file join [file dirname [info script]] ../../magic]]
package require errwell
source [file join [file dirname [info script]] layout_probe.tcl]

namespace eval pnpcase {
    namespace import ::probe::*
}

proc pnpcase::fresh_top {} {
    load pnpcase_top -silent
}

proc pnpcase::sample_params {args} {
    set params [dict create cell array rows 3 columns 3 active {E {{1 1}}} base B collector VSS]
    return [dict merge $params $args]
}

proc pnpcase::groups_params {args} {
    set params [dict create cell array device W0p68L0p68 rows 3 columns 4 \
        active {EA {{0 0} {2 3}} EB {{1 1}} EC {{0 3} {1 3}}} base B collector VSS]
    return [dict merge $params $args]
}

# The call must fail, name the problem, and leave neither the array nor its ring behind.
proc pnpcase::refused {params pattern} {
    fresh_top
    set before [cellname list allcells]
    if {![catch {errwell::pnparray $params} message]} {
        error "accepted: [list $params]"
    }
    if {![regexp -- $pattern $message]} {
        error "message does not match '$pattern': $message"
    }
    set made [lmap cell [cellname list allcells] {expr {$cell in $before ? [continue] : $cell}}]
    if {[llength $made] > 0} {
        error "refused with '$message' but cells {$made} were created"
    }
}

# The ring of an array: closed, marked with its kind and net, and round every device.
proc pnpcase::array_ring_misses {result collector} {
    set ring [dict get $result ring]
    lassign [dict get $result inner] x1 y1 x2 y2
    set width [expr {([lindex [dict get $result outer] 2] - $x2)}]
    set misses [ring_misses $ring [list $x1 $y1 $x2 $y2] $width ptap]

    load $ring
    if {[catch {property errwell_ring} marker] || [catch {dict size $marker}]} {
        lappend misses "ring cell $ring has no errwell_ring marker"
    } else {
        foreach key {kind net} want [list ptap $collector] {
            if {![dict exists $marker $key] || [dict get $marker $key] ne $want} {
                lappend misses "errwell_ring of $ring has $key '[expr {[dict exists $marker $key] ? [dict get $marker $key] : {}}]', expected '$want'"
            }
        }
    }

    set cell [dict get $result cell]
    load $cell
    snap internal
    foreach device [dict get $result devices] {
        lassign [dict get $device position] row column
        set instance ${cell}_q${row}_$column
        select clear
        if {[catch {select cell $instance}] || [llength [select bbox]] != 4} {
            lappend misses "no instance $instance in $cell"
            continue
        }
        lassign [lmap value [select bbox] {microns $value}] a b c d
        if {$a < $x1 || $b < $y1 || $c > $x2 || $d > $y2} {
            lappend misses "device $instance {$a $b $c $d} is not inside the ring's inner box {$x1 $y1 $x2 $y2}"
        }
    }
    select clear
    return $misses
}

# FLAT NETLIST
# The array is flattened first, so Magic never writes an extraction of the
# kit's own cell next to it in the kit.
proc pnpcase::flat_netlist {cell} {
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
            set ports [string trim $names]
        } elseif {[regexp {^X} $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 5} {
                error "unparsed device line: $line"
            }
            lassign $fields name collector base emitter model
            lappend devices [dict create name $name collector $collector base $base \
                emitter $emitter model $model]
        } elseif {[regexp {^[A-Za-z]} $line] && ![regexp {^\.} $line]} {
            error "unexpected netlist line: $line"
        }
    }
    return [dict create ports $ports devices $devices]
}

# Every position is one pnp. An active one has its emitter on its group's
# net, a dummy on the base, and every base and collector is on its own net.
proc pnpcase::netlist_misses {netlist params} {
    set misses {}
    set device [expr {[dict exists $params device] ? [dict get $params device] : "W3p40L3p40"}]
    set base [dict get $params base]
    set collector [dict get $params collector]
    set active [dict get $params active]
    set expected_ports [concat [dict keys $active] [list $base $collector]]
    set ports [dict get $netlist ports]
    if {[lsort $ports] ne [lsort $expected_ports]} {
        lappend misses "ports {$ports}, expected {$expected_ports} (a missing name means a short or an open)"
    }

    set devices [dict get $netlist devices]
    set total [expr {[dict get $params rows] * [dict get $params columns]}]
    if {[llength $devices] != $total} {
        lappend misses "[llength $devices] pnp devices extracted, expected $total"
    }
    set count [dict create $base 0]
    dict for {net positions} $active {
        dict set count $net 0
    }
    foreach pnp $devices {
        set name [dict get $pnp name]
        if {[dict get $pnp model] ne "sky130_fd_pr__pnp_05v5_$device"} {
            lappend misses "$name is [dict get $pnp model]"
        }
        foreach terminal {base collector} want [list $base $collector] {
            if {[dict get $pnp $terminal] ne $want} {
                lappend misses "$name has its $terminal on [dict get $pnp $terminal], expected $want"
            }
        }
        set emitter [dict get $pnp emitter]
        if {![dict exists $count $emitter]} {
            lappend misses "$name has its emitter on $emitter"
        } else {
            dict incr count $emitter
        }
    }
    set dummies $total
    dict for {net positions} $active {
        set want [llength $positions]
        incr dummies -$want
        if {[dict get $count $net] != $want} {
            lappend misses "[dict get $count $net] emitters on $net, expected $want"
        }
    }
    if {[dict get $count $base] != $dummies} {
        lappend misses "[dict get $count $base] dummy emitters on $base, expected $dummies"
    }
    return $misses
}

# Each port box must carry its label and lie on paint.
proc pnpcase::port_misses {cell result} {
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
        if {[llength [types_in $xm $ym [expr {$xm + 1}] [expr {$ym + 1}]]] == 0} {
            lappend misses "port $net box has no paint at its centre"
        }
    }
    return $misses
}

# An array drawn, its netlist taken, then its ring, ports and DRC checked
proc pnpcase::expect_array {params} {
    fresh_top
    set result [errwell::pnparray $params]
    set cell [dict get $params cell]
    set misses [netlist_misses [flat_netlist $cell] $params]
    lappend misses {*}[array_ring_misses $result [dict get $params collector]]
    lappend misses {*}[port_misses $cell $result]
    set total [drc_total $cell]
    if {$total != 0} {
        lappend misses "DRC finds $total errors: [drc_why $cell]"
    }
    if {[llength $misses] > 0} {
        error [summary $misses]
    }
}

# CASES: MISSING PARAMETERS
foreach key {cell rows columns active base collector} {
    proc pnpcase::case_missing_$key {} [format {
        refused [dict remove [sample_params] %s] {parameter '%s' is missing}
    } $key $key]
}

# CASES: GARBLED PARAMETERS
foreach {case change pattern} {
    cell_garbled       {cell 1array}            {parameter 'cell' is not a net name: '1array'}
    rows_zero          {rows 0}                 {parameter 'rows' must be a whole number of at least 1: '0'}
    rows_fraction      {rows 2.5}               {parameter 'rows' must be a whole number of at least 1: '2.5'}
    columns_word       {columns three}          {parameter 'columns' must be a whole number of at least 1: 'three'}
    device_unknown     {device W1p00L1p00}      {parameter 'device' must be one of W3p40L3p40, W0p68L0p68: 'W1p00L1p00'}
    active_odd         {active E}               {'active' must pair each emitter net with its positions: 'E'}
    active_empty       {active {}}              {'active' must pair each emitter net with its positions}
    active_net_twice   {active {E {{0 0}} E {{1 1}}}} {'active' names an emitter net twice}
    active_net_garbled {active {1E {{1 1}}}}    {emitter net '1E' is not a net name}
    group_empty        {active {E {}}}          {group 'E' has no active positions}
    position_single    {active {E {1 1}}}       {position '1' of group 'E' is not a \{row column\} pair}
    position_three     {active {E {{1 1 1}}}}   {position '1 1 1' of group 'E' is not a \{row column\} pair}
    position_word      {active {E {{a 1}}}}     {position 'a 1' of group 'E' is not a \{row column\} pair}
    position_fraction  {active {E {{1 0.5}}}}   {position '1 0.5' of group 'E' is not a \{row column\} pair}
    row_outside        {active {E {{3 1}}}}     {position \{3 1\} of group 'E' is outside the 3 by 3 array}
    column_outside     {active {E {{1 3}}}}     {position \{1 3\} of group 'E' is outside the 3 by 3 array}
    row_negative       {active {E {{-1 1}}}}    {position \{-1 1\} of group 'E' is outside the 3 by 3 array}
    column_negative    {active {E {{1 -1}}}}    {position \{1 -1\} of group 'E' is outside the 3 by 3 array}
    position_twice     {active {E {{1 1}} F {{0 0} {1 1}}}} {position \{1 1\} is active in 'E' and 'F'}
    too_many_groups    {active {E1 {{0 0}} E2 {{0 1}} E3 {{0 2}} E4 {{1 0}} E5 {{1 1}}}} {'active' has 5 groups, at most 4 can be routed}
    emitter_is_base    {active {B {{1 1}}}}     {emitter net 'B' is the base or collector net}
    emitter_is_collector {active {VSS {{1 1}}}} {emitter net 'VSS' is the base or collector net}
    base_is_collector  {base VSS}               {base and collector are both 'VSS'}
    base_garbled       {base {B 1}}             {parameter 'base' is not a net name: 'B 1'}
    collector_garbled  {collector 0}            {parameter 'collector' is not a net name: '0'}
    ring_width_garbled {ring_width wide}        {parameter 'ring_width' is not a number: 'wide'}
    ring_width_under_min {ring_width 0.335}     {ring width 0.335 um is under the minimum 0.34 um}
    kit_nokit          {kit nokit}              {kit 'nokit' is not supported}
} {
    proc pnpcase::case_$case {} [format {
        refused [sample_params %s] {%s}
    } [list {*}$change] $pattern]
}

proc pnpcase::case_group_not_list {} {
    refused [sample_params active [list E "\{1 1"]] {positions of group 'E' are not a list}
}

proc pnpcase::case_cell_exists {} {
    fresh_top
    load array -silent
    load pnpcase_top -silent
    refused [sample_params] {cell 'array' exists already}
}

proc pnpcase::case_ring_cell_exists {} {
    fresh_top
    load array_ring -silent
    load pnpcase_top -silent
    refused [sample_params] {cell 'array_ring' exists already}
}

# CASES: ARRAYS DRAWN
proc pnpcase::case_sample_array {} {
    expect_array [sample_params cell prim_array device W3p40L3p40]
}

proc pnpcase::case_small_groups {} {
    expect_array [groups_params]
}

proc pnpcase::case_large_four_groups {} {
    expect_array [sample_params rows 2 columns 2 \
        active {E1 {{0 0}} E2 {{0 1}} E3 {{1 0}} E4 {{1 1}}}]
}

proc pnpcase::case_single_device {} {
    expect_array [sample_params device W0p68L0p68 rows 1 columns 1 active {E {{0 0}}}]
}

proc pnpcase::case_wide_ring {} {
    expect_array [sample_params rows 2 columns 3 active {E {{0 1}}} ring_width 0.8]
}

# CASES: THE CHECKS FIND PLANTED FAULTS
proc pnpcase::case_ring_probe_finds_cut {} {
    fresh_top
    set result [errwell::pnparray [sample_params]]
    if {[llength [array_ring_misses $result VSS]] > 0} {
        error "the uncut ring already fails the probe"
    }
    load [dict get $result ring]
    snap internal
    lassign [dict get $result inner] x1 y1 x2 y2
    set y [internal [expr {$y1 - 0.1}]]
    set x [internal [expr {($x1 + $x2) / 2.0}]]
    box values $x [expr {$y - 200}] [expr {$x + 1}] [expr {$y + 200}]
    erase metal1
    erase viali
    set misses [array_ring_misses $result VSS]
    if {![regexp {metal1 missing on the (inner|centre|outer) loop} [join $misses "\n"]]} {
        error "the probe misses a metal1 cut of one grid step: '[summary $misses]'"
    }
}

proc pnpcase::case_netlist_check_finds_wrong_role {} {
    fresh_top
    set drawn [sample_params]
    errwell::pnparray $drawn
    set netlist [flat_netlist array]
    if {[llength [netlist_misses $netlist $drawn]] > 0} {
        error "the drawn array already fails the netlist check"
    }
    set claimed [dict replace $drawn active {E {{1 1} {0 0}}}]
    set misses [netlist_misses $netlist $claimed]
    if {![regexp {1 emitters on E, expected 2} [join $misses "\n"]]} {
        error "the netlist check misses a dummy claimed as active: '[summary $misses]'"
    }
}

proc pnpcase::case_drc_finds_seeded_error {} {
    fresh_top
    errwell::pnparray [sample_params]
    set before [drc_total array]
    load array
    snap internal
    box values 0 0 10 10
    paint metal2
    set after [drc_total array]
    if {$after <= $before} {
        error "DRC count stays at $after after a 0.05 um metal2 square was painted (before $before)"
    }
}

# RUN ONE CASE
if {![info exists pnpcase_name]} {
    puts "PNPCASE FAIL unnamed: no case named"
} elseif {[info commands pnpcase::case_$pnpcase_name] eq ""} {
    puts "PNPCASE FAIL $pnpcase_name: no such case"
} elseif {[catch {pnpcase::case_$pnpcase_name} why]} {
    puts "PNPCASE FAIL $pnpcase_name: [string map {"\n" " "} $why]"
} else {
    puts "PNPCASE pass $pnpcase_name"
}
quit -noprompt
