#!/usr/bin/env tclsh
set vref_rc_root [file normalize [file join [file dirname [info script]] ..]]

namespace eval vrefrc {
    variable root $::vref_rc_root
    variable ports {VDD VREF VSS}
    variable nets {VDD VREF VSS n1 n2 n3 nc1 nc2 r3 r4 r5 r6}
    variable known_emitters 2                        ;# dummy pnps of the array
    variable rows {tc line idd psrr}
    variable figures {tc {tc_ppm tc} line {line_pct_v line} idd {idd_na current} psrr {psrr100_db psrr}}
    variable voltage_limit 1e-4                      ;# V
    variable current_limit 0.01                      ;# of the C-only figure
    variable line_limit 0.001                        ;# %/V
    variable tc_limit 1.0                            ;# ppm/C, the voltage limit over the 145 C box
    variable psrr_limit 0.1                          ;# dB, 1.2 % of VREF's ac magnitude
    variable drop_limit 1e-5                         ;# V, a net under it is joined
    variable drop_corners {tt ss ff sf fs}
    variable drop_temp 125
    variable drop_vdd 3.3
    variable balance_limit 0.01
}
source [file join $vref_rc_root benches vref_figures.tcl]
source [file join $vref_rc_root tools benchrun.tcl]
source [file join $vref_rc_root tools rc_reduce.tcl]

# NETLIST
# A flat netlist of one subcircuit as Magic writes it, as a dictionary with
# name, ports, resistors (name a b ohms), devices (name model nodes) and
# nodes. Every line must be read, so an unknown or garbled line is an error.
proc vrefrc::parse {text} {
    set parsed [rcreduce::parse $text]
    set nodes [dict create]
    foreach kind {resistors capacitors} {
        foreach element [dict get $parsed $kind] {
            dict set nodes [lindex $element 1] 1
            dict set nodes [lindex $element 2] 1
        }
    }
    set devices {}
    foreach device [dict get $parsed devices] {
        lassign $device element pins model
        if {[llength $pins] < 2} {
            error "unread line: device $element has [llength $pins] pin"
        }
        lappend devices [list $element $model $pins]
        foreach pin $pins {
            dict set nodes $pin 1
        }
    }
    dict create name [dict get $parsed name] ports [dict get $parsed ports] \
        resistors [dict get $parsed resistors] devices $devices nodes [dict keys $nodes]
}

proc vrefrc::pin_names {model count} {
    if {[string match -nocase *pnp* $model]} {
        set names {collector base emitter}
    } elseif {[string match -nocase *fet* $model]} {
        set names {drain gate source body}
    } else {
        set names {}
    }
    for {set index [llength $names]} {$index < $count} {incr index} {
        lappend names "pin [expr {$index + 1}]"
    }
    lrange $names 0 $count-1
}

# RESISTORS
proc vrefrc::resistance {netlist} {
    set values [lmap resistor [dict get $netlist resistors] {lindex $resistor 3}]
    if {![llength $values]} {
        return [dict create count 0 total 0.0 largest 0.0 name ""]
    }
    set largest [tcl::mathfunc::max {*}$values]
    set index [lsearch -exact -real $values $largest]
    dict create count [llength $values] total [tcl::mathop::+ 0.0 {*}$values] largest $largest \
        name [lindex [dict get $netlist resistors] $index 0]
}

# ISOLATED NODES
# The nodes of each net that no chain of resistors joins to the net's own
# node (NET), or to its largest group when Magic wrote no node NET. Returns
# one dictionary a group: net, nodes and touches (device, model, pin).
proc vrefrc::isolated {netlist} {
    set parent [dict create]
    foreach node [dict get $netlist nodes] {
        dict set parent $node $node
    }
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor - a b
        set top_a [rcreduce::find parent $a]
        set top_b [rcreduce::find parent $b]
        if {$top_a ne $top_b} {
            dict set parent $top_a $top_b
        }
    }

    set groups [dict create]
    foreach node [lsort -dictionary [dict get $netlist nodes]] {
        dict lappend groups [rcreduce::net_of $node] $node
    }
    set touches [dict create]
    foreach device [dict get $netlist devices] {
        lassign $device name model pins
        foreach pin $pins label [pin_names $model [llength $pins]] {
            dict lappend touches $pin [list $name $model $label]
        }
    }

    set result {}
    dict for {net members} $groups {
        set parts [dict create]
        foreach node $members {
            dict lappend parts [rcreduce::find parent $node] $node
        }
        if {[dict size $parts] < 2} continue
        if {[dict exists $parent $net]} {
            set main [rcreduce::find parent $net]
        } else {
            set main ""
            dict for {top part} $parts {
                if {$main eq "" || [llength $part] > [llength [dict get $parts $main]]} {
                    set main $top
                }
            }
        }
        dict for {top part} $parts {
            if {$top eq $main} continue
            set touched {}
            foreach node $part {
                if {[dict exists $touches $node]} {
                    lappend touched {*}[dict get $touches $node]
                }
            }
            lappend result [dict create net $net nodes $part touches $touched]
        }
    }
    return $result
}

# A group is the known case when it lies on VSS and only emitters of pnps
# whose every pin is on VSS touch it. Returns the dummies' names, or an
# error that describes the group.
proc vrefrc::dummy_emitters {group netlist} {
    set models [dict create]
    foreach device [dict get $netlist devices] {
        lassign $device name model pins
        dict set models $name [lsort -unique [lmap pin $pins {rcreduce::net_of $pin}]]
    }
    set dummies {}
    set other {}
    foreach touch [dict get $group touches] {
        lassign $touch name model label
        if {[string match -nocase *pnp* $model] && $label eq "emitter" && [dict get $models $name] eq "VSS"} {
            lappend dummies $name
        } else {
            lappend other "$name $label"
        }
    }
    if {[dict get $group net] ne "VSS" || [llength $other] || ![llength $dummies]} {
        error [describe $group]
    }
    lsort -unique -dictionary $dummies
}

proc vrefrc::describe {group} {
    set touched [lmap touch [dict get $group touches] {
        lassign $touch name model label
        format "%s %s (%s)" $name $label $model
    }]
    if {![llength $touched]} {
        set touched {no device}
    }
    format "%s on %s, touched by %s" [join [dict get $group nodes] ", "] [dict get $group net] [join $touched ", "]
}

# Checks the RC netlist, and returns its report lines and its problems: every
# isolated node beyond the known dummy emitters. An unread netlist is an
# error.
proc vrefrc::check_netlist {text} {
    variable ports
    variable nets
    variable known_emitters
    set netlist [parse $text]
    if {[dict get $netlist ports] ne $ports} {
        error "subcircuit [dict get $netlist name] has ports [dict get $netlist ports], not $ports"
    }
    set missing [lmap net $nets {expr {$net in [dict get $netlist nodes] ? [continue] : $net}}]
    if {[llength $missing]} {
        error "no node [join $missing {, }]"
    }

    set lines {}
    set problems {}
    set resistance [resistance $netlist]
    if {![dict get $resistance count]} {
        lappend problems "the netlist has no resistor"
    }
    lappend lines [format "resistors: %d, total %.6g ohm, largest %.6g ohm (%s)" [dict get $resistance count] \
        [dict get $resistance total] [dict get $resistance largest] [dict get $resistance name]]

    set dummies {}
    set groups [isolated $netlist]
    foreach group $groups {
        if {[catch {dummy_emitters $group $netlist} names]} {
            lappend lines "isolated: $names"
            lappend problems "isolated $names"
        } else {
            lappend lines "isolated: [describe $group] (dummy emitters, known)"
            lappend dummies {*}$names
        }
    }
    if {![llength $groups]} {
        lappend lines "isolated: none"
    }
    if {[llength $dummies] > $known_emitters} {
        lappend problems "[llength $dummies] dummy emitters isolated ([join $dummies {, }]), more than the known $known_emitters"
    }
    lappend lines {*}[pnp_terminals $netlist]
    list $lines $problems
}

# Magic's resistance extraction can put the emitter of a pnp whose pins all
# lie on one net onto the collector's node or onto another pnp's emitter
# node. The lines name each such pnp, for the report only.
proc vrefrc::pnp_terminals {netlist} {
    set emitters [dict create]
    set lines {}
    foreach device [dict get $netlist devices] {
        lassign $device name model pins
        if {![string match -nocase *pnp* $model] || [llength $pins] != 3} continue
        lassign $pins collector base emitter
        if {$emitter eq $collector} {
            lappend lines "pnp terminals: $name has its emitter on its collector's node $emitter"
        }
        dict lappend emitters $emitter $name
    }
    dict for {node names} $emitters {
        if {[llength $names] > 1} {
            lappend lines "pnp terminals: [join $names {, }] share the emitter node $node"
        }
    }
    if {![llength $lines]} {
        lappend lines "pnp terminals: each emitter on a node of its own"
    }
    return $lines
}

# COMPARISON
# Each figure as name, kind (voltage, current, line, tc or psrr), the C-only
# value and the RC value. Returns one line a figure and the count of figures
# that disagree or that either side lacks.
proc vrefrc::compare {figures} {
    variable voltage_limit
    variable current_limit
    variable line_limit
    variable tc_limit
    variable psrr_limit
    set lines {}
    set failed 0
    foreach figure $figures {
        lassign $figure name kind c_only rc
        if {![vrefsize::is_number $c_only] || ![vrefsize::is_number $rc]} {
            lappend lines [format "%-24s %14s %14s  missing" $name $c_only $rc]
            incr failed
            continue
        }
        set difference [expr {$rc - $c_only}]
        switch -- $kind {
            voltage {
                set pass [expr {abs($difference) <= $voltage_limit}]
                set shown [format "%+.4f mV" [expr {1e3 * $difference}]]
            }
            current {
                set pass [expr {$c_only != 0 && abs($difference) <= $current_limit * abs($c_only)}]
                set shown [expr {$c_only == 0 ? "no reference" : [format "%+.3f %%" [expr {100 * $difference / abs($c_only)}]]}]
            }
            line {
                set pass [expr {abs($difference) <= $line_limit}]
                set shown [format "%+.5f %%/V" $difference]
            }
            tc {
                set pass [expr {abs($difference) <= $tc_limit}]
                set shown [format "%+.3f ppm/C" $difference]
            }
            psrr {
                set pass [expr {abs($difference) <= $psrr_limit}]
                set shown [format "%+.3f dB" $difference]
            }
            default {
                error "figure $name has kind '$kind'"
            }
        }
        if {!$pass} {
            incr failed
        }
        lappend lines [format "%-24s %14s %14s  %-14s %s" $name $c_only $rc $shown [expr {$pass ? "agree" : "DIFFER"}]]
    }
    list $lines $failed
}

# EXTRACTION
# Magic flattens the layout into vref_flat, which keeps the top cell's
# labels and ports, so the RC netlist is renamed vref afterwards.
proc vrefrc::extract {dir gds} {
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set rcfile [file join $pdk_root $pdk libs.tech magic $pdk.magicrc]
    foreach path [list $gds $rcfile] {
        if {![file exists $path]} {
            error "no $path"
        }
    }
    file delete -force $dir
    file mkdir $dir
    set lines [list "crashbackups stop" "drc off" "gds read $gds" "load vref" "select top cell" \
        "flatten vref_flat" "load vref_flat" "select top cell" "expand" \
        "extract do local" "extract do aliases" "extract all" "ext2sim labels on" "ext2sim" \
        "extresist tolerance 10" "extresist all" \
        "ext2spice lvs" "ext2spice cthresh 0" "ext2spice extresist on" "ext2spice -o vref_flat.spice" \
        "quit -noprompt"]
    set handle [open [file join $dir extract.tcl] w]
    puts $handle [join $lines \n]
    close $handle

    set command "cd [shell_word $dir] && magic -dnull -noconsole -rcfile [shell_word $rcfile] extract.tcl < /dev/null > magic.log 2>&1"
    if {[catch {exec sh -c $command} message]} {
        error "magic failed: $message (see [file join $dir magic.log])"
    }
    set handle [open [file join $dir magic.log]]
    set log [read $handle]
    close $handle
    if {![regexp -line {^exttospice finished\.$} $log] || ![file exists [file join $dir vref_flat.spice]]} {
        error "magic wrote no RC netlist (see [file join $dir magic.log])"
    }

    set handle [open [file join $dir vref_flat.spice]]
    set text [read $handle]
    close $handle
    if {![regsub -line {^\.subckt vref_flat } $text {.subckt vref } text]} {
        error "vref_flat.spice has no subcircuit vref_flat"
    }
    write_netlist [file join $dir vref_rc.spice] $text
    return $text
}

# Both netlists are simulated with KLU. With the default Sparse 1.3 a single
# operating point of the RC netlist (85000 resistors) did not finish in four
# minutes, and the C-only netlist takes the same solver to keep the two
# comparable.
proc vrefrc::write_netlist {path text} {
    set handle [open $path w]
    puts $handle [string trimright $text]
    puts $handle "\n* SOLVER\n.option klu"
    close $handle
}

proc vrefrc::shell_word {text} {
    return "'[string map {' '\\''} $text]'"
}

# DROPS
# Each net's largest voltage between two of its nodes on the RC netlist, at
# 125 C and every corner. The well leakage there carries up to a thousand
# times the bias, so these are the largest wire currents of the datasheet.
proc vrefrc::drops_deck {} {
    join {
        "* vref node voltages at the corner temperature and {vdd}"
        ".option klu"
        ".param supply_now={vdd}"
        "vsupply supply 0 dc {supply_now}"
        ".include $ROOT/benches/vref_dut.spice"
        ".nodeset v(vref)=0.75 v(xdut.n1)=0.62 v(xdut.n2)=0.5 v(xdut.n3)=0.4 v(xdut.nc1)=1.1 v(xdut.nc2)=0.95"
        ".control"
        "set numdgt=12"
        "op"
        "print all"
        ".endc"
        ".end"
    } \n
}

# The values of a print all, as lower-case name -> value.
proc vrefrc::printed {text} {
    if {[regexp -line -nocase {^\s*error\M.*$} $text line]} {
        error "ngspice reported '[string trim $line]'"
    }
    set values [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $text] {
        if {![vrefsize::is_number $value]} {
            error "garbled value line '$name = $value'"
        }
        dict set values [string tolower $name] $value
    }
    return $values
}

# Largest voltage between two nodes of each net, from the printed values.
# The bench's ports VDD, VREF and VSS are its nets vdd, vref and vss.
proc vrefrc::net_drops {netlist values} {
    variable balance_limit
    foreach meter {vddmeter vssmeter} {
        if {![dict exists $values $meter#branch]} {
            error "no current of $meter"
        }
    }
    set supply [dict get $values vddmeter#branch]
    set ground [dict get $values vssmeter#branch]
    if {$supply == 0 || abs($supply - $ground) > $balance_limit * abs($supply)} {
        error [format "supply %.5g A against ground %.5g A" $supply $ground]
    }
    set low [dict create]
    set high [dict create]
    foreach node [dict get $netlist nodes] {
        set name [expr {$node in [dict get $netlist ports] ? [string tolower $node] : "xdut.[string tolower $node]"}]
        if {![dict exists $values $name]} {
            error "no voltage of node $node"
        }
        set volts [dict get $values $name]
        set net [rcreduce::net_of $node]
        if {![dict exists $low $net] || $volts < [dict get $low $net]} {
            dict set low $net $volts
        }
        if {![dict exists $high $net] || $volts > [dict get $high $net]} {
            dict set high $net $volts
        }
    }
    set drops [dict create]
    dict for {net volts} $low {
        dict set drops $net [expr {[dict get $high $net] - $volts}]
    }
    list $drops $supply
}

# Runs the operating point at every corner, one at a time, and returns each
# net's largest drop over the corners and one line a corner.
proc vrefrc::measure_drops {dir netlist text} {
    variable drop_corners
    variable drop_temp
    variable drop_vdd
    variable root
    set parsed [parse $text]
    set drops [dict create]
    set lines {}
    set ::env(ROOT) $root
    foreach corner $drop_corners {
        set folder [file join $dir drops $corner]
        file delete -force $folder
        file mkdir $folder
        set handle [open [file join $folder run.sp] w]
        puts $handle [compose_deck [drops_deck] $corner $drop_temp $drop_vdd $netlist "gmin=1e-18 abstol=1e-18"]
        close $handle
        lassign [run_ngspice $folder run.sp] status log
        if {$status != 0} {
            error "drops at $corner: ngspice exit $status (see [file join $folder run.log])"
        }
        if {[catch {net_drops $parsed [printed $log]} result]} {
            error "drops at $corner: $result (see [file join $folder run.log])"
        }
        lassign $result found supply
        set worst ""
        dict for {net volts} $found {
            if {![dict exists $drops $net] || $volts > [dict get $drops $net]} {
                dict set drops $net $volts
            }
            if {$worst eq "" || $volts > [dict get $found $worst]} {
                set worst $net
            }
        }
        lappend lines [format "%s at %s C, %s V: supply %.4g nA, largest drop %.3f uV on %s" $corner $drop_temp $drop_vdd \
            [expr {1e9 * $supply}] [expr {1e6 * [dict get $found $worst]}] $worst]
    }
    list $drops $lines
}

# SIMULATION
# Runs the rows at tt through the spec runner on each side, and returns side
# -> output and seconds. lanes holds lanes of runs (side, netlist, out,
# jobs); the runs of a lane follow one another and the lanes run side by
# side. Exit 1 only means an unmet or unmeasured row, which the comparison
# reports figure by figure.
proc vrefrc::simulate {lanes rows} {
    variable root
    set script {}
    foreach lane $lanes {
        set steps {}
        foreach run $lane {
            lassign $run side netlist out jobs
            file mkdir $out
            file delete [file join $out console.txt] [file join $out status.txt]
            set command [list env OMP_NUM_THREADS=1 tclsh [file join $root tools specrun.tcl] --netlist $netlist \
                --corners tt --rows [join $rows ,] --jobs $jobs --out $out]
            set command [join [lmap word $command {shell_word $word}]]
            lappend steps "begun=\$(date +%s); $command > [shell_word [file join $out console.txt]] 2>&1;\
                echo \$? \$((\$(date +%s) - begun)) > [shell_word [file join $out status.txt]]"
        }
        lappend script "( [join $steps {; }] ) &"
    }
    lappend script wait
    if {[catch {exec sh -c [join $script \n]} message]} {
        error "the spec runs failed: $message"
    }

    set result [dict create]
    foreach lane $lanes {
        foreach run $lane {
            lassign $run side netlist out
            set status [file join $out status.txt]
            set console [file join $out console.txt]
            if {![file exists $status] || ![file exists $console]} {
                error "specrun on [file tail $netlist] left no status (see $out)"
            }
            set handle [open $status]
            lassign [read $handle] code seconds
            close $handle
            set handle [open $console]
            set output [read $handle]
            close $handle
            if {$code ni {0 1}} {
                error "specrun exit $code on [file tail $netlist]: [string trim $output]"
            }
            dict set result $side [list $output $seconds]
        }
    }
    return $result
}

# The runner's entry for each run, as bench -> dictionary with figures or
# error. An entry runs from its counter to its seconds, over several lines
# when a figures script printed more than one, and every entry must be read.
proc vrefrc::runs {output} {
    set entries {}
    set open 0
    foreach line [split $output \n] {
        if {$open} {
            lset entries end "[lindex $entries end] [string trim $line]"
        } elseif {[string index $line 0] eq "\["} {
            lappend entries $line
        } else {
            continue
        }
        set open [expr {![regexp {\([0-9]+ s\)$} [lindex $entries end]]}]
    }
    if {$open} {
        error "unended run line '[lindex $entries end]'"
    }
    set result [dict create]
    foreach line $entries {
        if {![regexp {^\[\s*[0-9]+/[0-9]+\] ([a-z0-9_]+) at tt, \S+ C, \S+ V: (.*) \([0-9]+ s\)$} $line -> bench body]} {
            error "unread run line '$line'"
        }
        if {[dict exists $result $bench]} {
            error "two runs of $bench"
        }
        if {[regexp {^no figure: (.*)$} $body -> reason]} {
            dict set result $bench [dict create error $reason]
            continue
        }
        set figures [dict create]
        foreach pair [split $body ,] {
            if {![regexp {^\s*([A-Za-z0-9_]+) = (\S+)$} $pair -> name value] || ![vrefsize::is_number $value]} {
                error "unread run line '$line'"
            }
            dict set figures $name $value
        }
        dict set result $bench [dict create figures $figures]
    }
    return $result
}

# VREF of each point of a walk's log, in the walk's order. The walk prints
# 1000 for a point whose operating point failed, which counts as missing.
proc vrefrc::points {text} {
    set fields $vrefbench::fields
    set column [lsearch -exact $fields vref]
    set values {}
    foreach line [split $text \n] {
        if {![regexp {^point\s} $line]} continue
        set words [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $words] != [llength $fields]} {
            error "garbled point line '$line'"
        }
        foreach word $words {
            if {![vrefsize::is_number $word]} {
                error "garbled point line '$line'"
            }
        }
        set vref [lindex $words $column]
        lappend values [expr {$vref == 1000 ? "-" : $vref}]
    }
    return $values
}

# The walk's points as labels, from its compose line, or one point.
proc vrefrc::walk_labels {bench} {
    variable root
    set handle [open [file join $root benches $bench.spice]]
    set deck [read $handle]
    close $handle
    if {![regexp -line {^compose (supplies|temps) values (.*)$} $deck -> quantity values]} {
        return [list "vref_v ($bench)"]
    }
    set unit [expr {$quantity eq "supplies" ? "V" : "C"}]
    lmap value [regexp -all -inline {\S+} [string map {( "" ) ""} $values]] {format "vref_v at %s %s" $value $unit}
}

# Pairs the figures of two sides of every bench (names, C-only first), as
# compare takes them. sides holds each side, each with runs (as runs returns them) and points
# (bench -> VREF of each point).
proc vrefrc::pair {rows sides {names {c rc}}} {
    variable figures
    set result {}
    foreach bench $rows {
        foreach {name kind} [dict get $figures $bench] {
            set values {}
            foreach side $names {
                set runs [dict get $sides $side runs]
                lappend values [expr {[dict exists $runs $bench figures $name] ? [dict get $runs $bench figures $name] : "-"}]
            }
            lappend result [list $name $kind {*}$values]
        }
        set labels [walk_labels $bench]
        foreach side $names {
            set count [llength [dict get $sides $side points $bench]]
            if {$count > [llength $labels]} {
                error "$count points of $bench, more than the walk's [llength $labels]"
            }
        }
        set index 0
        foreach label $labels {
            set values {}
            foreach side $names {
                set points [dict get $sides $side points $bench]
                lappend values [expr {$index < [llength $points] ? [lindex $points $index] : "-"}]
            }
            lappend result [list $label voltage {*}$values]
            incr index
        }
    }
    return $result
}

# MISSING FIGURES
# The rows of one side that printed no figure, as problems and notes. A row
# of the RC netlist may lack its figure for a failed guard, which is only
# printed. Every other reason, and every row of the other netlists, fails
# the check.
proc vrefrc::absent {side title rows runs} {
    set problems {}
    set notes {}
    foreach bench $rows {
        if {![dict exists $runs $bench]} {
            set reason "no run"
        } elseif {[dict exists $runs $bench error]} {
            set reason [dict get $runs $bench error]
        } else {
            continue
        }
        set line "$bench on the $title netlist: no figure: [shown_reason $bench $reason]"
        if {$side eq "rc" && [regexp "^$bench: no figure: guards failed at " $reason]} {
            lappend notes $line
        } else {
            lappend problems $line
        }
    }
    list $problems $notes
}

# The runner's reason without the figures script's own prefix and Tcl's
# trailer, cut at 400 characters.
proc vrefrc::shown_reason {bench reason} {
    regsub "^$bench: no figure: " $reason "" reason
    regsub { child process exited abnormally$} $reason "" reason
    if {[string length $reason] > 400} {
        set reason "[string range $reason 0 399] ..."
    }
    return $reason
}

# Every figure of the rows on each side, "-" where a side has none.
proc vrefrc::figure_table {rows sides titles} {
    variable figures
    set line [format "%-24s" figure]
    dict for {side -} $sides {
        append line [format " %14s" [dict get $titles $side]]
    }
    set lines [list $line]
    foreach bench $rows {
        foreach {name kind} [dict get $figures $bench] {
            set line [format "%-24s" $name]
            dict for {side data} $sides {
                set runs [dict get $data runs]
                append line [format " %14s" [expr {[dict exists $runs $bench figures $name] ? [dict get $runs $bench figures $name] : "-"}]]
            }
            lappend lines $line
        }
    }
    return $lines
}

# MAIN
# The reduced netlist keeps the resistors of every net that drops more than
# drop_limit, and it is the one compared with the C-only netlist. The full
# RC netlist is simulated only with full. Its comparison is printed but not
# judged, and its rows may lack a figure for a failed guard, because ngspice
# does not balance its currents at 27 C. On every netlist, a row that does
# not run fails the check.
proc vrefrc::main {mode} {
    variable root
    variable rows
    variable drop_limit
    set started [clock seconds]
    set dir [file join $root build vref_rc]
    set gds [file join $root build gds vref.gds]
    set c_only [file join $root build extracted vref.spice]
    set reduced [file join $root build extracted vref_reduced.spice]
    set required [list $gds]
    if {$mode ne "netlist"} {
        lappend required $c_only
    }
    foreach path $required {
        if {![file exists $path]} {
            error "no $path"
        }
    }
    if {$mode ne "netlist" && [file mtime $c_only] < [file mtime $gds]} {
        error "build/extracted/vref.spice is older than build/gds/vref.gds; run signoff extract signoff/vref.toml vref"
    }
    set problems {}

    # RC EXTRACTION
    set text [extract $dir $gds]
    lassign [check_netlist $text] lines found
    lappend problems {*}$found
    puts "vref_rc: build/gds/vref.gds extracted with R and C into build/vref_rc/vref_rc.spice ([expr {[clock seconds] - $started}] s)"
    foreach line $lines {
        puts "  $line"
    }

    # REDUCTION
    set begun [clock seconds]
    lassign [measure_drops $dir [file join $dir vref_rc.spice] $text] drops lines
    puts "vref_rc: node voltages of the RC netlist ([expr {[clock seconds] - $begun}] s)"
    foreach line $lines {
        puts "  $line"
    }
    lassign [rcreduce::reduce $text $drops $drop_limit] reduced_text lines
    file mkdir [file dirname $reduced]
    set handle [open $reduced w]
    puts -nonewline $handle $reduced_text
    close $handle
    write_netlist [file join $dir vref_reduced.spice] $reduced_text
    puts "vref_rc: build/extracted/vref_reduced.spice, every net under [format %.3g $drop_limit] V of drop joined"
    foreach line $lines {
        puts "  $line"
    }
    if {$mode eq "netlist"} {
        puts ""
        set seconds [expr {[clock seconds] - $started}]
        if {[llength $problems]} {
            puts "vref_rc: FAIL ($seconds s)"
            foreach problem $problems {
                puts "  $problem"
            }
            return 1
        }
        puts "vref_rc: netlist written ($seconds s)"
        return 0
    }

    # BENCHES
    # With full the RC netlist takes a lane of its own with two runs at a
    # time, because its walks take minutes where the others take seconds.
    set handle [open $c_only]
    write_netlist [file join $dir vref_c.spice] [read $handle]
    close $handle
    set netlists [dict create c [file join $dir vref_c.spice] reduced [file join $dir vref_reduced.spice] \
        rc [file join $dir vref_rc.spice]]
    set titles [dict create c C-only reduced reduced rc RC]
    set plan [expr {$mode eq "full" ? {{{c 1} {reduced 1}} {{rc 2}}} : {{{c 1}} {{reduced 1}}}}]
    set lanes [lmap lane $plan {
        lmap entry $lane {
            lassign $entry side jobs
            list $side [dict get $netlists $side] [file join $dir specrun_$side] $jobs
        }
    }]
    set begun [clock seconds]
    set consoles [simulate $lanes $rows]
    puts "vref_rc: [join $rows {, }] at tt, 27 C, 3.3 V ([expr {[clock seconds] - $begun}] s)"

    set sides [dict create]
    set notes {}
    foreach side {c reduced rc} {
        if {![dict exists $consoles $side]} continue
        lassign [dict get $consoles $side] output seconds
        set title [dict get $titles $side]
        set runs [runs $output]
        set points [dict create]
        foreach bench $rows {
            set log [file join $dir specrun_$side $bench tt_27C_3.3V run.log]
            dict set points $bench {}
            if {[file exists $log]} {
                set handle [open $log]
                dict set points $bench [points [read $handle]]
                close $handle
            }
        }
        lassign [absent $side $title $rows $runs] found noted
        lappend problems {*}$found
        lappend notes {*}$found {*}[lmap note $noted {string cat "not judged: " $note}]
        dict set sides $side [dict create runs $runs points $points]
        puts "  $title netlist [file tail [dict get $netlists $side]] ($seconds s)"
    }

    # FIGURES
    puts ""
    foreach line [figure_table $rows $sides $titles] {
        puts $line
    }
    foreach note $notes {
        puts "  $note"
    }

    # COMPARISON
    # The reduced netlist's comparison is judged. The RC netlist's is only
    # printed, because ngspice does not balance its currents at 27 C.
    foreach side [dict keys $sides] {
        if {$side eq "c"} continue
        set title [dict get $titles $side]
        lassign [compare [pair $rows $sides [list c $side]]] lines failed
        puts ""
        if {$side eq "reduced"} {
            puts "$title against C-only, judged:"
        } else {
            puts "$title against C-only, printed and not judged:"
        }
        puts [format "%-24s %14s %14s  %s" figure C-only $title difference]
        foreach line $lines {
            puts $line
        }
        if {$failed && $side eq "reduced"} {
            lappend problems "$failed figures of the reduced netlist missing or differing"
        } elseif {$failed} {
            puts "not judged: $failed figures of the RC netlist missing or differing"
        }
    }

    puts ""
    set seconds [expr {[clock seconds] - $started}]
    if {[llength $problems]} {
        puts "vref_rc: FAIL ($seconds s)"
        foreach problem $problems {
            if {[string length $problem] > 400} {
                set problem "[string range $problem 0 399] ..."
            }
            puts "  $problem"
        }
        return 1
    }
    puts "vref_rc: PASS, every row ran on the C-only and reduced netlists and the reduced one moves no figure beyond its tolerance ($seconds s)"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set modes {"" check --netlist-only netlist --full full}
    if {[llength $::argv] > 1 || ![dict exists $modes [lindex $::argv 0]]} {
        puts stderr "usage: tclsh tools/vref_rc.tcl ?--netlist-only|--full?"
        exit 2
    }
    if {[catch {vrefrc::main [dict get $modes [lindex $::argv 0]]} status]} {
        puts "vref_rc: FAIL, $status"
        exit 2
    }
    exit $status
}
