#!/usr/bin/env tclsh
set wells_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $wells_root tools overlay.tcl]

namespace eval wells {
    variable root $::wells_root
    variable pwell_taps {mvpsubdiff psubdiff}
    variable tub_taps {mvnsubdiff nsubdiff}
    variable pwell_model held_pw2nd
    variable tub_model sky130_fd_pr__model__parasitic__diode_ps2dn
    variable time_limit 600                       ;# seconds for one Magic run
    variable defaults {
        gds build/gds/vref.gds cell vref netlist build/vref.spice
        bench benches/vref_dut.spice out build/vref/wells.spice run build/vref/wells
    }
}

# LAYOUT FILE
# A flattened cell as Magic saves it: the unit of its coordinates in microns
# and its rectangles by layer. Every line must be read, and a subcell left in
# the cell is an error, because its wells would not be measured.
proc wells::read_mag {text lambda} {
    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "not a Magic cell: first line '[lindex $lines 0]'"
    }
    set numerator 1
    set denominator 1
    set layers [dict create]
    set layer ""
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$number == 1 || $line eq ""} continue
        if {$ended} {
            error "line $number '$line' follows << end >>"
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section eq "end"} {
                set ended 1
            }
            set layer $section
            continue
        }
        if {$layer eq ""} {
            if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} continue
            if {[regexp {^(tech|timestamp) \S+$} $line]} continue
            error "unparsed line $number '$line'"
        }
        if {$layer eq "labels"} {
            if {[regexp {^(rlabel|flabel|port) } $line]} continue
            error "unparsed label line $number '$line'"
        }
        if {[regexp {^use } $line]} {
            error "line $number: the cell still holds a subcell ('$line')"
        }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            error "unparsed line $number '$line' in << $layer >>"
        }
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "line $number: empty rectangle '$line'"
        }
        if {$layer ne "checkpaint"} {
            dict lappend layers $layer [list $x1 $y1 $x2 $y2]
        }
    }
    if {!$ended} {
        error "the cell has no << end >> line"
    }
    if {$numerator == 0 || $denominator == 0} {
        error "magscale $numerator $denominator"
    }
    dict create unit [expr {$lambda * $numerator / $denominator}] layers $layers
}

# RECTANGLES
proc wells::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {max(0, min($ax2, $bx2) - max($ax1, $bx1)) * max(0, min($ay2, $by2) - max($ay1, $by1))}
}

# Two rectangles of one layer join when they overlap or share a stretch of edge.
proc wells::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set width [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set height [expr {min($ay2, $by2) - max($ay1, $by1)}]
    expr {($width >= 0 && $height > 0) || ($width > 0 && $height >= 0)}
}

# Overlap area of two sets of rectangles, each set without overlaps of its own
proc wells::shared_area {rects others} {
    set area 0
    foreach a $rects {
        foreach b $others {
            incr area [overlap $a $b]
        }
    }
    return $area
}

proc wells::bbox {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

proc wells::root_of {parents i} {
    upvar 1 $parents parent
    while {$parent($i) != $i} {
        set parent($i) $parent($parent($i))
        set i $parent($i)
    }
    return $i
}

# Connected groups of items, each item {layer rect}. Items of one layer join
# when they touch, items of two layers only where they overlap.
proc wells::groups {items} {
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $items $i] layer_i rect_i
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $items $j] layer_j rect_j
            if {$layer_i eq $layer_j ? [touch $rect_i $rect_j] : [overlap $rect_i $rect_j] > 0} {
                set parent([root_of parent $i]) [root_of parent $j]
            }
        }
    }
    set found [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend found [root_of parent $i] [lindex $items $i]
    }
    dict values $found
}

# A grid of every edge coordinate of the given sets of rectangles and of
# the extra ones. Returns the sorted x and y edges and, for each set, a
# dictionary of the cells "i,j" that it covers.
proc wells::grid {sets {extra {}}} {
    set xs {}
    set ys {}
    foreach rect [concat {*}[dict values $sets] $extra] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    for {set i 0} {$i < [llength $xs]} {incr i} {
        set column([lindex $xs $i]) $i
    }
    for {set j 0} {$j < [llength $ys]} {incr j} {
        set row([lindex $ys $j]) $j
    }
    set cells [dict create]
    dict for {name rects} $sets {
        set covered [dict create]
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            for {set i $column($x1)} {$i < $column($x2)} {incr i} {
                for {set j $row($y1)} {$j < $row($y2)} {incr j} {
                    dict set covered $i,$j 1
                }
            }
        }
        dict set cells $name $covered
    }
    list $xs $ys $cells
}

# Area and perimeter of the union of rectangles that may overlap
proc wells::outline {rects} {
    lassign [grid [dict create union $rects]] xs ys cells
    set covered [dict get $cells union]
    set area 0
    set perimeter 0
    foreach cell [dict keys $covered] {
        lassign [split $cell ,] i j
        set width [expr {[lindex $xs [expr {$i + 1}]] - [lindex $xs $i]}]
        set height [expr {[lindex $ys [expr {$j + 1}]] - [lindex $ys $j]}]
        incr area [expr {$width * $height}]
        foreach {di dj length} [list -1 0 $height 1 0 $height 0 -1 $width 0 1 $width] {
            if {![dict exists $covered [expr {$i + $di}],[expr {$j + $dj}]]} {
                incr perimeter $length
            }
        }
    }
    list $area $perimeter
}

# WELLS
proc wells::rects_of {layers names} {
    set rects {}
    foreach name $names {
        if {[dict exists $layers $name]} {
            lappend rects {*}[dict get $layers $name]
        }
    }
    return $rects
}

# Isolated pwells of one tub: the parts of its deep nwell that no nwell
# covers, on a grid of every edge coordinate, grouped by shared edges. Each
# comes with its area, perimeter, bounding box and its grid cells as
# rectangles.
proc wells::pwell_regions {deep nwell} {
    lassign [grid [dict create deep $deep nwell $nwell]] xs ys cells
    set in_deep [dict get $cells deep]
    set in_nwell [dict get $cells nwell]
    set open [dict create]
    foreach cell [dict keys $in_deep] {
        if {![dict exists $in_nwell $cell]} {
            dict set open $cell 1
        }
    }

    set regions {}
    set member [dict create]
    foreach start [lsort [dict keys $open]] {
        if {![dict exists $open $start]} continue
        dict unset open $start
        set queue [list $start]
        set cells {}
        while {[llength $queue]} {
            set cell [lindex $queue end]
            set queue [lrange $queue 0 end-1]
            lappend cells $cell
            lassign [split $cell ,] i j
            foreach {di dj} {-1 0 1 0 0 -1 0 1} {
                set next [expr {$i + $di}],[expr {$j + $dj}]
                if {[dict exists $open $next]} {
                    dict unset open $next
                    lappend queue $next
                }
            }
        }
        foreach cell $cells {
            dict set member $cell [llength $regions]
        }
        lappend regions $cells
    }

    set result {}
    set index 0
    foreach cells $regions {
        set open_edge 0
        set rects {}
        set area 0
        set perimeter 0
        foreach cell $cells {
            lassign [split $cell ,] i j
            set x1 [lindex $xs $i]
            set x2 [lindex $xs [expr {$i + 1}]]
            set y1 [lindex $ys $j]
            set y2 [lindex $ys [expr {$j + 1}]]
            lappend rects [list $x1 $y1 $x2 $y2]
            incr area [expr {($x2 - $x1) * ($y2 - $y1)}]
            foreach {di dj length} [list -1 0 [expr {$y2 - $y1}] 1 0 [expr {$y2 - $y1}] 0 -1 [expr {$x2 - $x1}] 0 1 [expr {$x2 - $x1}]] {
                set next [expr {$i + $di}],[expr {$j + $dj}]
                if {![dict exists $member $next] || [dict get $member $next] != $index} {
                    incr perimeter $length
                }
                if {![dict exists $in_deep $next]} {
                    set open_edge 1
                }
            }
        }
        lappend result [dict create rects $rects area $area perimeter $perimeter box [bbox $rects] open $open_edge]
        incr index
    }
    return $result
}

# Each tub is a deep nwell with the nwell that overlaps it, because the tub
# meets the substrate at that nwell's outer edge, and its isolated pwells are
# the parts of the deep nwell that no nwell covers. The kit's GDS has no
# layer for such a pwell, so the drawn pwell type is not read. Every tub and
# pwell needs a tap wholly inside it, whose centre Magic later names.
proc wells::find {layout {need_tub 1}} {
    variable pwell_taps
    variable tub_taps
    set layers [dict get $layout layers]
    set unit [dict get $layout unit]

    set items {}
    foreach layer {dnwell nwell} {
        foreach rect [rects_of $layers $layer] {
            lappend items [list $layer $rect]
        }
    }
    set tubs {}
    set pwells {}
    set ptaps [rects_of $layers $pwell_taps]
    set ntaps [rects_of $layers $tub_taps]
    foreach group [groups $items] {
        set deep {}
        set nwell {}
        foreach item $group {
            lassign $item layer rect
            lappend [expr {$layer eq "dnwell" ? "deep" : "nwell"}] $rect
        }
        if {![llength $deep]} continue
        lassign [outline [concat $deep $nwell]] area perimeter
        set box [bbox [concat $deep $nwell]]
        set name "tub at [microns $box $unit] um"
        set tap [tap $ntaps $nwell $name]
        foreach region [pwell_regions $deep $nwell] {
            if {[dict get $region open]} {
                error "pwell at [microns [dict get $region box] $unit] um reaches the edge of the deep nwell of the $name,\
                    so no nwell isolates it from the substrate"
            }
            dict set region tub [llength $tubs]
            dict set region tap [tap $ptaps [dict get $region rects] \
                "pwell at [microns [dict get $region box] $unit] um in the $name"]
            lappend pwells $region
        }
        lappend tubs [dict create area $area perimeter $perimeter box $box tap $tap]
    }
    if {$need_tub && ![llength $tubs]} {
        error "the layout has no deep nwell, so it has no tub"
    }
    dict create unit $unit tubs $tubs pwells $pwells
}

# The largest tap wholly inside the well, lowest and then leftmost among equals
proc wells::tap {taps rects what} {
    lassign [bbox $rects] left bottom right top
    set best ""
    foreach rect $taps {
        lassign $rect x1 y1 x2 y2
        if {$x1 < $left || $y1 < $bottom || $x2 > $right || $y2 > $top} continue
        set area [expr {($x2 - $x1) * ($y2 - $y1)}]
        if {[shared_area [list $rect] $rects] != $area} continue
        if {$best eq "" || $area > $best_area ||
            ($area == $best_area && ($y1 < $best_y || ($y1 == $best_y && $x1 < $best_x)))} {
            set best $rect
            set best_area $area
            set best_x $x1
            set best_y $y1
        }
    }
    if {$best eq ""} {
        error "$what has no tap"
    }
    return $best
}

proc wells::microns {box unit} {
    set values [lmap value $box {format %.3f [expr {$value * $unit}]}]
    return "{[join $values { }]}"
}

# MAGIC
proc wells::magic {dir name script} {
    variable time_limit
    global env
    set rcfile [file join $env(PDK_ROOT) $env(PDK) libs.tech magic $env(PDK).magicrc]
    if {![file readable $rcfile]} {
        error "no Magic start-up file $rcfile"
    }
    set handle [open [file join $dir $name.tcl] w]
    puts $handle $script
    puts $handle "quit -noprompt"
    close $handle
    set log [file join $dir $name.log]
    if {[catch {exec timeout $time_limit magic -dnull -noconsole -rcfile $rcfile [file join $dir $name.tcl] \
            < /dev/null > $log 2>@1} message]} {
        error "Magic failed in $name ($message, see $log)"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return $text
}

# The layout is read from GDS and flattened with its labels. Labels of
# subcells come out with the instance's name in front, and Magic may name a
# net by one of them, so they are dropped and only the top cell's labels name
# the nets.
proc wells::flatten {gds cell dir} {
    if {![file isfile $gds] || ![file readable $gds]} {
        error "cannot read layout '$gds'"
    }
    set flat [file join $dir flat]
    file delete -force $flat.mag
    set text [magic $dir flatten [join [list \
        "gds read [file normalize $gds]" \
        "if {\[lsearch -exact \[cellname list allcells\] [list $cell]\] < 0} {puts {WELLS ERROR no cell $cell in the layout}; quit -noprompt}" \
        "load [list $cell]" "select top cell" "flatten [list ${cell}_wells]" "load [list ${cell}_wells]" \
        "save [list $flat]" \
        "set lambda \[tech lambda\]" \
        "puts \"WELLS LAMBDA \[expr {\[magic::i2u 1\] * \[lindex \$lambda 1\] / \[lindex \$lambda 0\]}\]\""] \n]]
    if {[regexp -line {^WELLS ERROR (.*)$} $text -> message]} {
        error "$message ($gds)"
    }
    if {[regexp -line {^Error while reading.*$} $text message]} {
        error "Magic could not read $gds: $message"
    }
    if {![regexp -line {^WELLS LAMBDA (\S+)$} $text -> lambda] || ![string is double -strict $lambda] || $lambda <= 0} {
        error "Magic gave no lambda for $gds (see [file join $dir flatten.log])"
    }
    if {![file isfile $flat.mag]} {
        error "Magic saved no flattened cell of $gds (see [file join $dir flatten.log])"
    }
    set handle [open $flat.mag]
    set text [read $handle]
    close $handle
    set kept {}
    foreach line [split $text \n] {
        if {[regexp {^(rlabel|flabel|port)\s} $line] && [regexp {\S+$} $line name] && [string first . $name] >= 0} continue
        lappend kept $line
    }
    set handle [open [file join $dir top.mag] w]
    puts -nonewline $handle [join $kept \n]
    close $handle
    list [file join $dir top] $lambda [join $kept \n]
}

# Net of each probe {key layers box}, by Magic's getnode on the tap's layer
# at the tap's centre. An unlabelled net is refused, or with labelled 0
# returned by the name that Magic makes up for it.
proc wells::names {mag unit probes dir {labelled 1}} {
    set lines [list "load [list $mag]" "snap internal"]
    foreach probe $probes {
        lassign $probe key layers rect
        lassign $rect x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0 * $unit}]
        set y [expr {($y1 + $y2) / 2.0 * $unit}]
        lappend lines [format "box %.4fum %.4fum %.4fum %.4fum" [expr {$x - 0.005}] [expr {$y - 0.005}] [expr {$x + 0.005}] [expr {$y + 0.005}]]
        lappend lines "select clear" "select area [join $layers ,]"
        lappend lines "if {\[catch {getnode} node\]} {set node {}}" "puts \"WELLS NODE $key {\$node}\""
    }
    set text [magic $dir names [join $lines \n]]
    set names [dict create]
    foreach {- key node} [regexp -all -inline -line {^WELLS NODE (\S+) \{(.*)\}$} $text] {
        dict set names $key $node
    }
    set result [dict create]
    foreach probe $probes {
        set key [lindex $probe 0]
        if {![dict exists $names $key]} {
            error "Magic named no net for $key (see [file join $dir names.log])"
        }
        set node [dict get $names $key]
        if {[llength $node] != 1} {
            error "the tap of $key lies on [llength $node] nets ({$node})"
        }
        if {$labelled && ![regexp {^[A-Za-z][A-Za-z0-9_]*$} $node]} {
            error "the tap of $key is on no labelled net (Magic calls it '$node')"
        }
        dict set result $key $node
    }
    return $result
}

# OVERLAY
proc wells::bench_node {net ports instance nodes} {
    set index [lsearch -exact $ports [string tolower $net]]
    if {$index >= 0} {
        return [lindex $nodes $index]
    }
    return "$instance.[string tolower $net]"
}

proc wells::overlay_text {found nets ports instance_line header} {
    variable pwell_model
    variable tub_model
    lassign [overlay::dut_instance $instance_line] instance nodes
    set substrate [lsearch -exact $ports vss]
    if {$substrate < 0} {
        error "the DUT has no VSS port for the substrate"
    }
    set unit [dict get $found unit]
    set lines [list $header]
    set used [dict create]
    set entries {}
    set index 0
    foreach well [dict get $found pwells] {
        set net [dict get $nets pwell$index]
        set tub_net [dict get $nets tub[dict get $well tub]]
        lassign [dict get $well box] x1 y1
        lappend entries [list 0 [string tolower $net] [expr {-$y1}] $x1 \
            [bench_node $net $ports $instance $nodes] [bench_node $tub_net $ports $instance $nodes] \
            $pwell_model [dict get $well area] [dict get $well perimeter] ""]
        incr index
    }
    set index 0
    foreach tub [dict get $found tubs] {
        set net [dict get $nets tub$index]
        lassign [dict get $tub box] x1 y1
        lappend entries [list 1 [string tolower $net] [expr {-$y1}] $x1 \
            [lindex $nodes $substrate] [bench_node $net $ports $instance $nodes] \
            $tub_model [dict get $tub area] [dict get $tub perimeter] " m=1"]
        incr index
    }
    foreach entry [lsort -dictionary $entries] {
        lassign $entry - net - - anode cathode model area perimeter tail
        set prefix [expr {$model eq $tub_model ? "xtub" : "xwell"}]
        set name ${prefix}_$net
        if {[dict exists $used $name]} {
            dict incr used $name
            set name ${name}_[dict get $used $name]
        } else {
            dict set used $name 1
        }
        lappend lines [format "%s %s %s %s area=%.3f perim=%.3f%s" $name $anode $cathode $model \
            [expr {$area * $unit * $unit}] [expr {$perimeter * $unit}] $tail]
    }
    join $lines \n
}

# Every node must touch a device of the DUT, and a port must go by its bench
# node, because ngspice takes xdut.vref as a new, empty node.
proc wells::check {text netlist_text instance_line} {
    overlay::check $text $netlist_text $instance_line
}

# MAIN
proc wells::build {options} {
    variable root
    variable defaults
    variable pwell_taps
    variable tub_taps
    set options [dict merge $defaults $options]
    dict with options {}
    foreach key {gds netlist bench out run} {
        set path($key) [file join $root [dict get $options $key]]
    }
    file delete -force $path(run)
    file mkdir $path(run)

    set netlist_text [overlay::read_file $path(netlist)]
    set bench_text [overlay::read_file $path(bench)]
    if {![regexp -line -nocase {^\s*(xdut\s.*)$} $bench_text -> instance_line]} {
        error "$bench has no DUT instance line"
    }
    lassign [overlay::dut_instance $instance_line] - - subckt
    lassign [overlay::subcircuit $netlist_text $subckt] ports

    lassign [flatten $path(gds) $cell $path(run)] mag lambda mag_text
    set found [find [read_mag $mag_text $lambda]]
    set probes {}
    set index 0
    foreach tub [dict get $found tubs] {
        lappend probes [list tub$index $tub_taps [dict get $tub tap]]
        incr index
    }
    set index 0
    foreach well [dict get $found pwells] {
        lappend probes [list pwell$index $pwell_taps [dict get $well tap]]
        incr index
    }
    set nets [names $mag [dict get $found unit] $probes $path(run)]

    set header "* Generated by tools/wells.tcl from $gds (cell $cell); the overlay is built from pw2nd."
    set text [overlay_text $found $nets $ports $instance_line $header]
    check $text $netlist_text $instance_line
    file mkdir [file dirname $path(out)]
    set handle [open $path(out) w]
    puts $handle $text
    close $handle
    return $text
}

# Options --KEY VALUE, each KEY one of the defaults' keys
proc wells::options {arguments defaults usage} {
    set options [dict create]
    foreach {key value} $arguments {
        set name [string range $key 2 end]
        if {[string range $key 0 1] ne "--" || ![dict exists $defaults $name] || $value eq ""} {
            error "usage: $usage"
        }
        dict set options $name $value
    }
    return $options
}

proc wells::main {arguments} {
    variable defaults
    puts [build [options $arguments $defaults \
        "tclsh tools/wells.tcl ?--gds PATH? ?--cell NAME? ?--netlist PATH? ?--bench PATH? ?--out PATH? ?--run DIR?"]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {wells::main $::argv} message]} {
        puts stderr "wells: $message"
        exit 1
    }
}
