namespace eval overlay {
    variable held_models {held_pw2nd held_pw2dn}
    variable substrate_models {sky130_fd_pr__model__parasitic__diode_ps2dn}
    variable overlay_keys {area perim m}
    variable number_pattern {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

# FILES
proc overlay::read_file {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read overlay file '$path'"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# CARDS
# Returns line number and card text pairs, with continuation lines joined and comments dropped.
# A comment between a card and its continuation does not end the card, as in ngspice.
proc overlay::cards {text} {
    set cards {}
    set number 0
    set start 0
    set card ""
    foreach line [split $text \n] {
        incr number
        regsub {(^|\s)(\$|;|//).*$} $line "" line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {$card eq ""} {
                error "line $number '$line' continues no card"
            }
            append card " " [string trim [string range $line 1 end]]
            continue
        }
        if {$card ne ""} {
            lappend cards $start $card
        }
        set start $number
        set card $line
    }
    if {$card ne ""} {
        lappend cards $start $card
    }
    return $cards
}

# ngspice lowercases everything and accepts spaces around the equals sign.
proc overlay::tokens {card} {
    regsub -all {\s*=\s*} [string tolower $card] = card
    return [regexp -all -inline {\S+} $card]
}

# Tokens after the name up to the first parameter.
proc overlay::bare_tokens {tokens} {
    set bare {}
    foreach token [lrange $tokens 1 end] {
        if {[string first = $token] >= 0 || $token eq "params:"} break
        lappend bare $token
    }
    return $bare
}

# DEVICES
proc overlay::is_model {token models} {
    expr {[dict exists $models $token] || [string match sky130_* $token]}
}

proc overlay::device_nodes {tokens models} {
    set bare [bare_tokens $tokens]
    switch -- [string index [lindex $tokens 0] 0] {
        r - c - l - d - v - i - f - h - b - w {
            return [lrange $bare 0 1]
        }
        e - g {
            if {[llength $bare] >= 5 && ![string match poly* [lindex $bare 2]]} {
                return [lrange $bare 0 3]
            }
            return [lrange $bare 0 1]
        }
        k {
            return {}
        }
    }
    set index 0
    foreach token $bare {
        if {[is_model $token $models]} {
            return [lrange $bare 0 [expr {$index - 1}]]
        }
        incr index
    }
    return [lrange $bare 0 end-1]
}

# Returns the ports of the named subcircuit and a dictionary of the nets its devices touch.
proc overlay::subcircuit {netlist_text name} {
    set cards [cards $netlist_text]

    set models [dict create]
    foreach {number card} $cards {
        set tokens [tokens $card]
        if {[lindex $tokens 0] in {.subckt .model} && [llength $tokens] > 1} {
            dict set models [lindex $tokens 1] 1
        }
    }

    set ports {}
    set touched [dict create]
    set depth 0
    set found 0
    foreach {number card} $cards {
        set tokens [tokens $card]
        set keyword [lindex $tokens 0]
        if {$depth == 0} {
            if {$keyword eq ".subckt" && [lindex $tokens 1] eq $name} {
                if {$found} {
                    error "netlist line $number defines subcircuit '$name' a second time"
                }
                set found 1
                set depth 1
                set ports [bare_tokens [lrange $tokens 1 end]]
            }
            continue
        }
        switch -- $keyword {
            .subckt {
                incr depth
                continue
            }
            .ends {
                incr depth -1
                continue
            }
        }
        if {$depth > 1 || [string index $keyword 0] eq "."} continue
        foreach node [device_nodes $tokens $models] {
            dict set touched $node 1
        }
    }
    if {!$found} {
        error "netlist holds no subcircuit '$name'"
    }
    if {$depth != 0} {
        error "subcircuit '$name' has no .ends"
    }
    if {[llength $ports] == 0} {
        error "subcircuit '$name' has no ports"
    }
    return [list $ports $touched]
}

# INSTANCE LINE
proc overlay::ground {node} {
    expr {$node eq "gnd" ? "0" : $node}
}

proc overlay::dut_instance {instance_line} {
    set cards [cards $instance_line]
    if {[llength $cards] != 2} {
        error "DUT instance line '$instance_line' is not one card"
    }
    set tokens [tokens [lindex $cards 1]]
    set name [lindex $tokens 0]
    set bare [bare_tokens $tokens]
    if {[string index $name 0] ne "x" || [llength $bare] < 2} {
        error "DUT instance line '$instance_line' is not a subcircuit instance"
    }
    set nodes {}
    foreach node [lrange $bare 0 end-1] {
        lappend nodes [ground $node]
    }
    return [list $name $nodes [lindex $bare end]]
}

# OVERLAY LINES
proc overlay::node_error {where node reason} {
    error "$where: node '$node' $reason"
}

proc overlay::parameters {where tokens} {
    variable overlay_keys
    variable number_pattern

    set values [dict create]
    set seen 0
    foreach token [lrange $tokens 1 end] {
        if {!$seen && [string first = $token] < 0} continue
        set seen 1
        if {![regexp {^([a-z]+)=(.*)$} $token -> key value]} {
            error "$where: garbled parameter '$token'"
        }
        if {$key ni $overlay_keys} {
            error "$where: unknown parameter '$key'"
        }
        if {[dict exists $values $key]} {
            error "$where: parameter '$key' given twice"
        }
        if {![regexp $number_pattern $value]} {
            error "$where: $key '$value' is not a plain number"
        }
        dict set values $key $value
    }
    foreach key {area perim} {
        if {![dict exists $values $key]} {
            error "$where: no $key"
        }
    }
    return $values
}

# A kit diode of zero area passes no current at all, its perimeter part included, so
# every diode needs a positive area. m on a held diode scales both the diode and the
# copy of its current, which squares it, so a held line takes m=1 or none.
proc overlay::check_sizes {where model values} {
    variable held_models

    set area [dict get $values area]
    set perim [dict get $values perim]
    if {$area <= 0} {
        error "$where: area $area of $model is not positive"
    }
    if {$perim < 0} {
        error "$where: perim $perim of $model is negative"
    }
    if {[dict exists $values m]} {
        set multiplier [dict get $values m]
        if {$model in $held_models && $multiplier != 1} {
            error "$where: m=$multiplier on $model multiplies both the diode and its copy"
        }
        if {$multiplier <= 0} {
            error "$where: m=$multiplier is not positive"
        }
    }
}

proc overlay::check_node {where node instance bench_nodes ports touched} {
    set dot [string first . $node]
    if {$dot < 0} {
        if {[ground $node] ni $bench_nodes} {
            node_error $where $node "is not a bench node of $instance ([join $bench_nodes {, }])"
        }
        return
    }

    set owner [string range $node 0 [expr {$dot - 1}]]
    set net [string range $node [expr {$dot + 1}] end]
    if {$owner ne $instance} {
        node_error $where $node "belongs to '$owner', not to the DUT instance $instance"
    }
    if {[string first . $net] >= 0} {
        node_error $where $node "lies below a subcircuit of $instance, which this check cannot see"
    }
    set port [lsearch -exact $ports $net]
    if {$port >= 0} {
        node_error $where $node "names port [string toupper $net] through $instance, which ngspice\
            takes as a new empty node; use the bench node '[lindex $bench_nodes $port]'"
    }
    if {![dict exists $touched $net]} {
        node_error $where $node "is touched by no device of the DUT subcircuit"
    }
}

# A ps2dn instance is placed directly, which is safe only with its anode on the substrate
# at 0 V; anywhere else its anode resistance breaks the current balance as a direct pw2nd does.
proc overlay::check_substrate {where anode instance bench_nodes ports} {
    set port [lsearch -exact $ports vss]
    if {$port < 0} {
        error "$where: the DUT has no VSS port for the substrate"
    }
    set substrate [lindex $bench_nodes $port]
    if {[ground $anode] ne $substrate} {
        error "$where: anode '$anode' is not the substrate node '$substrate' (VSS of $instance)"
    }
}

# CHECK
proc overlay::check {overlay_text netlist_text instance_line} {
    variable held_models
    variable substrate_models

    lassign [dut_instance $instance_line] instance bench_nodes subckt_name
    lassign [subcircuit $netlist_text $subckt_name] ports touched
    if {[llength $ports] != [llength $bench_nodes]} {
        error "DUT instance $instance gives [llength $bench_nodes] nodes for the\
            [llength $ports] ports of $subckt_name"
    }

    set checked {}
    set names [dict create $instance 1]
    set count 0
    foreach {number card} [cards $overlay_text] {
        incr count
        set where "overlay line $number '$card'"
        set tokens [tokens $card]
        set name [lindex $tokens 0]

        if {[string index $name 0] ne "x"} {
            error "$where: not a subcircuit instance"
        }
        if {[dict exists $names $name]} {
            error "$where: instance name '$name' used twice"
        }
        dict set names $name 1

        set bare [bare_tokens $tokens]
        set model [lindex $bare end]
        set nodes [lrange $bare 0 end-1]
        if {$model ni $held_models && $model ni $substrate_models} {
            error "$where: subcircuit '$model' is not one of [join [concat $held_models $substrate_models] {, }]"
        }
        if {[llength $nodes] != 2} {
            error "$where: [llength $nodes] nodes, a diode has 2"
        }
        check_sizes $where $model [parameters $where $tokens]

        foreach node $nodes {
            check_node $where $node $instance $bench_nodes $ports $touched
            if {$node ni $checked} {
                lappend checked $node
            }
        }
        if {$model in $substrate_models} {
            check_substrate $where [lindex $nodes 0] $instance $bench_nodes $ports
        }
    }
    if {$count == 0} {
        error "overlay holds no instance line"
    }
    return $checked
}
