#!/usr/bin/env tclsh

namespace eval rcreduce {
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# SPICE VALUES
proc rcreduce::value {word} {
    variable suffixes
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $word -> number suffix]} {
        error "'$word' is not a SPICE value"
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    foreach {name scale} $suffixes {
        if {[string match $name* $suffix]} {
            return [expr {$number * $scale}]
        }
    }
    error "'$word' has an unknown scale"
}

# NETLIST
# One flat subcircuit as Magic's ext2spice writes it with extresist on:
# resistors, capacitors and subcircuit devices. Every line must be read.
# Magic can write a negative coupling capacitance, so only a resistor must
# not be negative.
proc rcreduce::parse {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "continuation without a line: '$line'"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set name ""
    set ended 0
    set result [dict create ports {} resistors {} capacitors {} devices {}]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} continue
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$name ne "" || [llength $words] < 2} {
                error "unread line '$line'"
            }
            set name [lindex $words 1]
            dict set result ports [lrange $words 2 end]
            continue
        }
        if {$keyword eq ".ends"} {
            set ended 1
            continue
        }
        if {$keyword eq ".end" && $ended} continue
        if {$name eq "" || $ended} {
            error "a line outside the subcircuit: '$line'"
        }
        switch -- [string index $keyword 0] {
            r - c {
                set kind [expr {[string index $keyword 0] eq "r" ? "resistors" : "capacitors"}]
                if {[llength $words] != 4 || [catch {value [lindex $words 3]} number] || ($kind eq "resistors" && $number < 0)} {
                    error "unread line '$line'"
                }
                dict lappend result $kind [list [lindex $words 0] [lindex $words 1] [lindex $words 2] $number]
            }
            x {
                set pins {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} break
                    lappend pins $word
                }
                set parameters [lrange $words [expr {[llength $pins] + 1}] end]
                if {[llength $pins] < 2 || [llength [lsearch -all -not $parameters *=*]]} {
                    error "unread line '$line'"
                }
                dict lappend result devices [list [lindex $words 0] [lrange $pins 0 end-1] [lindex $pins end] $parameters]
            }
            default {
                error "unread line '$line'"
            }
        }
    }
    if {$name eq ""} {
        error "no subcircuit"
    }
    if {!$ended} {
        error "subcircuit $name has no .ends"
    }
    dict set result name $name
    return $result
}

# Magic names the nodes of a net with resistance NET.nN and NET.tN.
proc rcreduce::net_of {node} {
    lindex [split $node .] 0
}

# NETS
# Each net as net -> dictionary of nodes, terminals (device pins and ports),
# resistors and isolated terminals, those that no chain of resistors joins
# to the net's own node or, lacking it, to its first terminal.
proc rcreduce::nets {netlist} {
    set nets [dict create]
    set parent [dict create]
    foreach device [dict get $netlist devices] {
        foreach pin [lindex $device 1] {
            dict set nets [net_of $pin] terminals $pin 1
            dict set parent $pin $pin
        }
    }
    foreach port [dict get $netlist ports] {
        dict set nets $port terminals $port 1
        dict set parent $port $port
    }
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor element a b
        if {[net_of $a] ne [net_of $b]} {
            error "resistor $element joins nets [net_of $a] and [net_of $b]"
        }
        foreach node [list $a $b] {
            if {![dict exists $parent $node]} {
                dict set parent $node $node
            }
        }
        set top_a [find parent $a]
        set top_b [find parent $b]
        if {$top_a ne $top_b} {
            dict set parent $top_a $top_b
        }
        dict update nets [net_of $a] net {
            dict incr net resistors
        }
    }
    foreach capacitor [dict get $netlist capacitors] {
        foreach node [lrange $capacitor 1 2] {
            dict set nets [net_of $node] nodes $node 1
        }
    }
    foreach node [dict keys $parent] {
        dict set nets [net_of $node] nodes $node 1
    }

    dict for {name net} $nets {
        set terminals [expr {[dict exists $net terminals] ? [lsort -dictionary [dict keys [dict get $net terminals]]] : {}}]
        set isolated {}
        if {[llength $terminals]} {
            set home [find parent [expr {[dict exists $parent $name] ? $name : [lindex $terminals 0]}]]
            foreach terminal $terminals {
                if {[find parent $terminal] ne $home} {
                    lappend isolated $terminal
                }
            }
        }
        if {![dict exists $net resistors]} {
            dict set net resistors 0
        }
        dict set net nodes [lsort -dictionary [dict keys [dict get $net nodes]]]
        dict set net terminals $terminals
        dict set net isolated $isolated
        dict set nets $name $net
    }
    return $nets
}

proc rcreduce::find {parentName node} {
    upvar 1 $parentName parent
    set top $node
    while {[dict get $parent $top] ne $top} {
        set top [dict get $parent $top]
    }
    while {[dict get $parent $node] ne $top} {
        set next [dict get $parent $node]
        dict set parent $node $top
        set node $next
    }
    return $top
}

# REDUCTION
# drops gives each net the largest voltage between two of its nodes on the
# full network. A net whose drop stays under the limit is joined into one
# node named after it, and every other net keeps its whole network. Returns
# the netlist text and report lines.
proc rcreduce::reduce {text drops limit} {
    if {![string is double -strict $limit] || $limit <= 0} {
        error "drop limit '$limit' must be a positive number of volts"
    }
    set netlist [parse $text]
    set nets [nets $netlist]

    set lines {}
    set kept {}
    foreach name [lsort -dictionary [dict keys $nets]] {
        set net [dict get $nets $name]
        if {![dict exists $drops $name]} {
            error "no drop for net $name"
        }
        set drop [dict get $drops $name]
        if {![string is double -strict $drop] || $drop < 0} {
            error "drop '$drop' of net $name is not a voltage"
        }
        set keep [expr {$drop > $limit}]
        set isolated [dict get $net isolated]
        if {$keep && [llength $isolated]} {
            error "net $name must keep its resistors, but [join $isolated {, }] has no resistor path to the rest of it"
        }
        if {$keep} {
            lappend kept $name
        }
        set note [expr {[llength $isolated] ? ", isolated [join $isolated {, }] joined" : ""}]
        lappend lines [format "%-8s %6d resistors, %5d nodes, drop %9.3f uV  %s%s" $name [dict get $net resistors] \
            [llength [dict get $net nodes]] [expr {1e6 * $drop}] [expr {$keep ? "kept" : "joined"}] $note]
    }

    set out [list "* [dict get $netlist name] with every net under [format %.3g $limit] V of drop joined into one node" \
        ".subckt [dict get $netlist name] [join [dict get $netlist ports]]"]
    foreach device [dict get $netlist devices] {
        lassign $device element pins model parameters
        set mapped [lmap pin $pins {node_of $pin $kept}]
        lappend out [join [concat [list $element] $mapped [list $model] $parameters]]
    }
    set resistors 0
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor element a b ohms
        if {[net_of $a] in $kept} {
            lappend out "$element $a $b $ohms"
            incr resistors
        }
    }

    # Capacitors between two nodes that became one are dropped, and those
    # between the same two nodes are summed. Magic writes them in an order
    # that changes from run to run, so they are written sorted.
    set total 0.0
    set joined [dict create]
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor element a b farads
        set total [expr {$total + $farads}]
        set a [node_of $a $kept]
        set b [node_of $b $kept]
        if {$a eq $b} continue
        set pair [lsort [list $a $b]]
        dict set joined $pair [expr {([dict exists $joined $pair] ? [dict get $joined $pair] : 0.0) + $farads}]
    }
    set index 0
    set left 0.0
    foreach pair [lsort -dictionary [dict keys $joined]] {
        set farads [dict get $joined $pair]
        lappend out [format "C%d %s %s %.6g" $index {*}$pair $farads]
        set left [expr {$left + $farads}]
        incr index
    }
    lappend out ".ends"

    lappend lines [format "resistors: %d of %d kept, nets kept: %s" $resistors [llength [dict get $netlist resistors]] \
        [expr {[llength $kept] ? [join $kept {, }] : "none"}]]
    lappend lines [format "capacitance: %.6g F of %.6g F kept (%.2f %%), %d capacitors" $left $total \
        [expr {$total != 0 ? 100.0 * $left / $total : 0.0}] $index]
    list "[join $out \n]\n" $lines
}

proc rcreduce::node_of {node kept} {
    expr {[net_of $node] in $kept ? $node : [net_of $node]}
}

# MAIN
# DROPS holds one line a net: its name and its drop in volts.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 4} {
        puts stderr "usage: tclsh tools/rc_reduce.tcl IN.spice DROPS OUT.spice LIMIT_V"
        exit 2
    }
    lassign $::argv input drops_file output limit
    if {[catch {
        set handle [open $input]
        set text [read $handle]
        close $handle
        set handle [open $drops_file]
        set drops [dict create]
        foreach line [split [read $handle] \n] {
            if {[string trim $line] eq ""} continue
            if {[llength $line] != 2} {
                error "$drops_file: unread line '$line'"
            }
            dict set drops {*}$line
        }
        close $handle
        lassign [rcreduce::reduce $text $drops $limit] reduced lines
        set handle [open $output w]
        puts -nonewline $handle $reduced
        close $handle
    } message]} {
        puts stderr "rc_reduce: $message"
        exit 2
    }
    puts [join $lines \n]
}
