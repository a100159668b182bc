#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set run_root [file join $root build tests psrr_hand]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit [file join $pdk_root sky130A libs.tech combined]
set process tt
set temp 27

# VREF follows M3's tub through a divider with 2*pi*f*C*R near 1, so a factor of 2 in
# the coupling capacitance or in the stack's resistance moves the hand value by
# only -32% or +25%. 15% in magnitude (1.2 dB) catches both, with five times the
# 3% that the left-out device capacitances gave in the tt trial.
set tolerance 0.15
set frequency 100.0
source [file join $root tests helpers.tcl]
source [file join $root benches vref_figures.tcl]

# The stack's pwells and their tub, from the well overlay.
set stack_wells {m4 n1 m5 n2 m6 n3}

# RUNS
# A failed run or a missing figure is an error, with the figures script's word.
proc bench_figure {result} {
    if {[dict get $result status] != 0} {
        error "ngspice exit status [dict get $result status]"
    }
    if {[dict get $result post_status] != 0} {
        error "figures script exit status [dict get $result post_status]: [lindex [split [string trim [dict get $result post]] \n] 0]"
    }
    figure [dict get $result post] psrr100_db
}

proc bench_text {} {
    global root
    read_text [file join $root benches psrr.spice]
}

# The psrr deck with probes after its ac line: the phasors at 100 Hz, then an
# operating point for the stack's small-signal values and the wells'
# capacitances, then a second one with 1 pA into VREF. The injector is 0 A
# until then, so the probe run prints the bench's own figure.
proc probe_deck {} {
    set ac_line {echo "ac $ac_frequency $ac_supply $ac_vref"}
    set walk_line {.include $ROOT/benches/vref_walk.spice}
    set deck [bench_text]
    foreach line [list $ac_line $walk_line] {
        if {[string first $line $deck] < 0} {
            error "benches/psrr.spice has no line '$line'"
        }
    }
    set probes {}
    lappend probes "let value = real(frequency\[20\])" "echo \"hand frequency \$&value\""
    foreach node {supply vref xdut.nc1 xdut.nc2} {
        lappend probes "let value = real(v($node)\[20\])" "set real_part = \$&value" \
            "let value = imag(v($node)\[20\])" "echo \"hand phasor $node \$real_part \$&value\""
    }
    lappend probes "op"
    foreach device {xm4 xm5 xm6} {
        foreach quantity {gm gds} {
            lappend probes "let value = @m.xdut.$device.msky130_fd_pr__nfet_g5v0d10v5\[$quantity\]" \
                "echo \"hand $device $quantity \$&value\""
        }
    }
    foreach quantity {gm gpi go} {
        lappend probes "let value = @q.xdut.xd1.qsky130_fd_pr__pnp_05v5_w3p40l3p40\[$quantity\]" \
            "echo \"hand xd1 $quantity \$&value\""
    }
    foreach well {m3 m4 m5 m6} {
        lappend probes "let value = @d.[dict get $::wells $well instance].xdiode.dsky130_fd_pr__diode_pw2nd_05v5\[cd\]" \
            "echo \"hand well_$well cd \$&value\""
    }
    lappend probes "let value = v(vref)" "set vref_before = \$&value" "alter iinject dc = 1e-12" "op" \
        "let value = v(vref)" "echo \"hand injection 1e-12 \$vref_before \$&value\""
    string map [list $ac_line "$ac_line\n[join $probes \n]" $walk_line "$walk_line\niinject 0 vref dc 0"] $deck
}

# Every 'hand' line as its leading words -> the numbers that follow them.
proc hand_lines {text} {
    set result [dict create]
    foreach line [regexp -all -inline -line {^hand\s.*$} $text] {
        set words [lrange [regexp -all -inline {\S+} $line] 1 end]
        set first 0
        while {$first < [llength $words] && ![vrefsize::is_number [lindex $words $first]]} {
            incr first
        }
        set values [lrange $words $first end]
        if {$first == 0 || [llength $values] == 0} {
            error "garbled probe line '$line'"
        }
        foreach value $values {
            if {![vrefsize::is_number $value]} {
                error "garbled probe line '$line'"
            }
        }
        dict set result [join [lrange $words 0 $first-1]] $values
    }
    return $result
}

proc probe {probes key} {
    if {![dict exists $probes $key]} {
        error "no probe line '$key'"
    }
    dict get $probes $key
}

# COMPLEX ARITHMETIC
proc complex_add {args} {
    set real 0.0
    set imaginary 0.0
    foreach value $args {
        set real [expr {$real + [lindex $value 0]}]
        set imaginary [expr {$imaginary + [lindex $value 1]}]
    }
    list $real $imaginary
}

proc complex_times {first second} {
    lassign $first a b
    lassign $second c d
    list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]
}

proc complex_over {first second} {
    lassign $first a b
    lassign $second c d
    set size [expr {$c * $c + $d * $d}]
    list [expr {($a * $c + $b * $d) / $size}] [expr {($b * $c - $a * $d) / $size}]
}

proc magnitude {value} {
    expr {hypot([lindex $value 0], [lindex $value 1])}
}

# KIT JUNCTION CARD
# Values in braces are kit expressions of corner parameters, which are
# substituted before expr evaluates them.
proc kit_expression {text values} {
    set text [string trim $text "{} "]
    set names [lsort -unique [regexp -all -inline {\m[A-Za-z_][A-Za-z0-9_]*} $text]]
    foreach name $names {
        if {![dict exists $values $name]} {
            error "kit expression '$text' needs $name"
        }
    }
    expr [regsub -all {\m[A-Za-z_][A-Za-z0-9_]*} $text {[dict get $values &]}]
}

proc kit_parameter {text name} {
    if {![regexp -line "^\\s*(?:\\.param|\\+)\\s+$name\\s*=\\s*(\\{\[^\}\]*\\}|\\S+)" $text -> value]} {
        error "no parameter $name in the kit's text"
    }
    return $value
}

# The pw2nd_05v5 card (model ndiode) at the corner: cj in F/um^2, cjsw in F/um,
# the grading and built-in voltages and their temperature terms.
proc pw2nd_card {kit process} {
    set values [dict create]
    set library [read_text [file join $kit sky130.lib.spice]]
    set start [string first "\n.lib $process\n" $library]
    if {$start < 0} {
        error "sky130.lib.spice has no corner $process"
    }
    set block [string range $library $start [string first "\n.endl" $library $start]]
    dict set values corner_factor [kit_expression [kit_parameter $block corner_factor] {}]
    set corner [read_text [file join $kit continuous parameters_fet_$process.spice]]
    dict set values sw_nsd_pw_cj [kit_expression [kit_parameter $corner sw_nsd_pw_cj] $values]
    set global [read_text [file join $kit continuous models_global.spice]]
    dict set values sw_func_nsd_pw_cj [kit_expression [kit_parameter $global sw_func_nsd_pw_cj] $values]

    set diodes [read_text [file join $kit continuous models_diodes.spice]]
    if {![regexp -indices -line {^\.subckt\s+sky130_fd_pr__diode_pw2nd_05v5\s} $diodes found]} {
        error "models_diodes.spice has no sky130_fd_pr__diode_pw2nd_05v5"
    }
    set start [lindex $found 0]
    set subckt [string range $diodes $start [string first "\n.ends" $diodes $start]]
    set model [string first "\n.model ndiode d" $subckt]
    if {$model < 0} {
        error "sky130_fd_pr__diode_pw2nd_05v5 holds no ndiode card"
    }
    set card [string range $subckt $model end]
    set result [dict create]
    foreach name {area cj mj pb cjsw mjsw php cta ctp tpb tphp tref tlevc} {
        dict set result $name [kit_expression [kit_parameter $card $name] $values]
    }
    # The card's area of 1e12 turns the instance's um^2 into m^2, so cj is per um^2.
    if {[dict get $result area] != 1e12 || [dict get $result tlevc] != 1} {
        error "ndiode card with area [dict get $result area] and tlevc [dict get $result tlevc]"
    }
    return $result
}

# HAND CALCULATION
# Depletion capacitance of one held pw2nd diode at reverse bias, with the
# card's linear temperature terms about tref.
proc junction_capacitance {card well_area perimeter reverse temp} {
    dict with card {}
    set shift [expr {$temp - $tref}]
    set bottom [expr {$cj * (1 + $cta * $shift) * $well_area / pow(1 + $reverse / ($pb - $tpb * $shift), $mj)}]
    set side [expr {$cjsw * (1 + $ctp * $shift) * $perimeter / pow(1 + $reverse / ($php - $tphp * $shift), $mjsw)}]
    expr {$bottom + $side}
}

# VREF's ripple from the tub nets' phasors. M3's pwell couples its tub into VREF,
# and each stack pwell couples nc1 into its node, whose current reaches VREF
# as the share below/total of the resistive stack. The node then moves by that
# share of VREF's ripple, which loads VREF by C*share^2.
proc hand_vref {coupling stack nc1 m3_tub frequency {scale_c 1.0} {scale_r 1.0}} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set total [expr {[dict get $stack total] * $scale_r}]
    set admittance [list 0.0 [expr {$scale_c * $omega * [dict get $coupling m3]}]]
    set drive [complex_times $admittance $m3_tub]
    set load [complex_add [list [expr {1 / $total}] 0.0] $admittance]
    foreach {well node} $::stack_wells {
        set share [expr {[dict get $stack below_$node] / [dict get $stack total]}]
        set well_admittance [expr {$scale_c * $omega * [dict get $coupling $well]}]
        set drive [complex_add $drive [complex_times [list 0.0 [expr {$well_admittance * $share}]] $nc1]]
        set load [complex_add $load [list 0.0 [expr {$well_admittance * $share * $share}]]]
    }
    magnitude [complex_over $drive $load]
}

proc agree {hand simulated} {
    expr {abs($hand / $simulated - 1) <= $::tolerance}
}

# The kit's card, the overlay and the tub nets of the reference
# The real pwells of the overlay that the benches include, by the device whose
# body they are; the replica pwells reach VREF only through the sinks' gates.
set overlay [read_text [file join $root cells vref wells.spice]]
set wells [dict create]
foreach {-> instance pwell tub area perimeter} [regexp -all -inline -line \
    {^(xwell_\S+)\s+(\S+)\s+(\S+)\s+held_pw2nd\s+area=(\S+)\s+perim=(\S+)\s*$} $overlay] {
    set net [string map {xdut. {}} $pwell]
    set devices {vref m3 n1 m4 n2 m5 n3 m6}
    if {![dict exists $devices $net]} continue
    dict set wells [dict get $devices $net] [dict create instance $instance pwell $net \
        tub [string map {xdut. {}} $tub] area $area perimeter $perimeter]
}

check overlay_wells {
    if {[lsort [dict keys $wells]] ne {m3 m4 m5 m6}} {
        error "held pw2nd wells [dict keys $wells] in cells/vref/wells.spice"
    }
    foreach {well pwell tub} {m3 vref nc1 m4 n1 nc1 m5 n2 nc1 m6 n3 nc1} {
        set found [list [dict get $wells $well pwell] [dict get $wells $well tub]]
        if {$found ne [list $pwell $tub]} {
            error "well $well on $found, not on $pwell and $tub"
        }
    }
    join [lmap well {m3 m4 m5 m6} {format "%s %s um^2 %s um" $well [dict get $wells $well area] [dict get $wells $well perimeter]}] ", "
}

set card {}
check kit_card {
    set card [pw2nd_card $kit $process]
    dict with card {
        format "pw2nd at %s: cj %.4g F/um^2, mj %g, pb %g V, cjsw %.4g F/um, mjsw %g, php %g V, tref %g C" \
            $process $cj $mj $pb $cjsw $mjsw $php $tref
    }
}

# BENCH
# The bench as sign-off runs it gives the figure. The probe run must print the
# same figure, so its probes changed nothing before the ac line.
file delete -force $run_root
set bench_run [run_bench [file join $run_root bench] psrr process $process temp $temp vdd 3.3]
set simulated_db {}
check bench_figure {
    set simulated_db [bench_figure $bench_run]
    format "psrr100_db = %s at %s, %g C, 3.3 V" $simulated_db $process $temp
}

set probes {}
set point {}
check probe_run {
    set probe_run [run_bench [file join $run_root probes] psrr deck [probe_deck] process $process temp $temp vdd 3.3]
    set probe_db [bench_figure $probe_run]
    if {$probe_db ne $simulated_db} {
        error "probe run printed psrr100_db = $probe_db, the bench $simulated_db"
    }
    set probes [hand_lines [dict get $probe_run log]]
    set point [lindex [vrefbench::points [dict get $probe_run log]] 0]
    if {abs([lindex [probe $probes frequency] 0] - $frequency) > 1e-6} {
        error "phasors at [probe $probes frequency] Hz"
    }
    if {abs([magnitude [probe $probes "phasor supply"]] - 1) > 1e-9} {
        error "supply phasor [probe $probes {phasor supply}]"
    }
    format "|v(nc1)| %.4f, |v(nc2)| %.4f, |v(vref)| %.4f for 1 V on the supply" \
        {*}[lmap node {xdut.nc1 xdut.nc2 vref} {magnitude [probe $probes "phasor $node"]}]
}

# COUPLING CAPACITANCES
set coupling [dict create]
check junction_capacitances {
    if {$point eq {}} { error "no operating point" }
    set lines {}
    dict for {well data} $wells {
        set reverse [expr {[dict get $point [dict get $data tub]] - [dict get $point [dict get $data pwell]]}]
        set hand [junction_capacitance $card [dict get $data area] [dict get $data perimeter] $reverse $temp]
        set simulated [lindex [probe $probes "well_$well cd"] 0]
        if {abs($hand / $simulated - 1) > 0.02} {
            error [format "well %s: %.4g F by hand against %.4g F at the operating point" $well $hand $simulated]
        }
        dict set coupling $well $hand
        lappend lines [format "%s %.4f pF at %.3f V (op %.4f pF)" $well [expr {1e12 * $hand}] $reverse [expr {1e12 * $simulated}]]
    }
    join $lines ", "
}

# STACK RESISTANCE
# Each diode-connected stack device is 1/(gm+gds), and D1's emitter with base
# and collector on VSS is 1/(gm+gpi+go). The injected current also moves nc2
# through M2 and so sees M3's gds, which took 4.6% off in the tt trial.
set stack [dict create]
check stack_resistance {
    if {$probes eq {}} { error "no probe run" }
    set resistances {}
    foreach device {xm4 xm5 xm6} {
        lappend resistances [expr {1 / ([lindex [probe $probes "$device gm"] 0] + [lindex [probe $probes "$device gds"] 0])}]
    }
    lappend resistances [expr {1 / ([lindex [probe $probes "xd1 gm"] 0] + [lindex [probe $probes "xd1 gpi"] 0] + [lindex [probe $probes "xd1 go"] 0])}]
    lassign $resistances m4 m5 m6 d1
    dict set stack total [expr {$m4 + $m5 + $m6 + $d1}]
    dict set stack below_n1 [expr {$m5 + $m6 + $d1}]
    dict set stack below_n2 [expr {$m6 + $d1}]
    dict set stack below_n3 $d1
    lassign [probe $probes "injection"] current before after
    set injected [expr {($after - $before) / $current}]
    if {abs($injected / [dict get $stack total] - 1) > 0.10} {
        error [format "stack %.4g Ohm against %.4g Ohm by injection" [dict get $stack total] $injected]
    }
    format "M4 %.0f, M5 %.0f, M6 %.0f, D1 %.0f, stack %.0f MOhm, injection %.0f MOhm" \
        {*}[lmap value [list $m4 $m5 $m6 $d1 [dict get $stack total] $injected] {expr {$value / 1e6}}]
}

# AGAINST THE BENCH
set hand {}
set simulated {}
check psrr_against_hand {
    if {$simulated_db eq {} || [dict size $stack] == 0 || [dict size $coupling] != 4} {
        error "a figure, the stack or a capacitance is missing"
    }
    set nc1 [probe $probes "phasor xdut.nc1"]
    set m3_tub [probe $probes "phasor xdut.[dict get $wells m3 tub]"]
    set simulated [expr {pow(10, -$simulated_db / 20.0)}]
    set hand [hand_vref $coupling $stack $nc1 $m3_tub $frequency]
    set omega_c_r [expr {2 * acos(-1) * $frequency * [dict get $coupling m3] * [dict get $stack total]}]
    set message [format "simulated %.4f (%.2f dB), hand %.4f (%.2f dB), hand/simulated %.3f, 2*pi*f*C(m3)*R %.2f" \
        $simulated $simulated_db $hand [expr {-20 * log10($hand)}] [expr {$hand / $simulated}] $omega_c_r]
    if {![agree $hand $simulated]} {
        error $message
    }
    set message
}

check hand_catches_factor_two {
    if {$hand eq {}} { error "no hand value" }
    set nc1 [probe $probes "phasor xdut.nc1"]
    set m3_tub [probe $probes "phasor xdut.[dict get $wells m3 tub]"]
    set lines {}
    foreach {name scale_c scale_r} {"C/2" 0.5 1 "2C" 2 1 "R/2" 1 0.5 "2R" 1 2} {
        set value [hand_vref $coupling $stack $nc1 $m3_tub $frequency $scale_c $scale_r]
        if {[agree $value $simulated]} {
            error [format "%s gives %.4f, within %.0f%% of %.4f" $name $value [expr {100 * $tolerance}] $simulated]
        }
        lappend lines [format "%s %+.0f%%" $name [expr {100 * ($value / $simulated - 1)}]]
    }
    join $lines ", "
}

# FAILED RUNS
check missing_netlist_fails {
    set result [run_bench [file join $run_root missing_netlist] psrr netlist [file join $run_root absent.spice]]
    refused {bench_figure $result} {"exit status"}
}

check missing_ac_line_fails {
    set deck [string map [list {echo "ac $ac_frequency $ac_supply $ac_vref"} {}] [bench_text]]
    set result [run_bench [file join $run_root no_ac_line] psrr deck $deck]
    refused {bench_figure $result} {"figures script exit status 1" "0 ac lines"}
}

check missing_figure_fails {
    refused {bench_figure [dict create status 0 post_status 0 post "psrr100_db = \n"]} {"malformed line"}
}

finish "psrr hand test"
