#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set run_root [file join $root build tests overlay]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
set model_cards [file join $pdk_root sky130A libs.tech combined continuous models_diodes.spice]
set held [file join $root benches held.spice]
set overlay_script [file join $root tools overlay.tcl]
set cases [file join $root tests cases]

set same_tolerance 0.01
set expected_tolerance 0.05
set hand_tolerance 0.20
source [file join $root tests helpers.tcl]

# PREREQUISITES
set missing {}
foreach tool {ngspice timeout} {
    if {[auto_execok $tool] eq ""} {
        lappend missing "no $tool on PATH"
    }
}
foreach needed [list $models $model_cards $held $overlay_script] {
    if {![file readable $needed]} {
        lappend missing "cannot read $needed"
    }
}
check prerequisites {
    if {[llength $missing] > 0} { error [join $missing ", "] }
    set result "ngspice, timeout, kit models, held.spice and overlay.tcl found"
}

# RUNNER
proc run_deck {name body temperature} {
    global run_root models held missing

    if {[llength $missing] > 0} {
        error "prerequisites missing"
    }
    set dir [file join $run_root $name]
    file delete -force $dir
    file mkdir $dir

    set wrapper [open [file join $dir wrapper.spice] w]
    puts $wrapper "* $name"
    puts $wrapper ".lib $models tt"
    puts $wrapper ".include $held"
    puts $wrapper ".temp $temperature"
    puts $wrapper ".option gmin=1e-18 abstol=1e-18"
    puts $wrapper ".include $body"
    puts $wrapper ".end"
    close $wrapper

    lassign [run_ngspice $dir wrapper.spice] status text
    if {$status != 0} {
        error "ngspice exit status $status (see [file join $dir run.log])"
    }
    return $text
}

set runs [dict create]
proc start_run {name body temperature} {
    global runs cases
    if {[catch {run_deck $name [file join $cases $body] $temperature} text]} {
        dict set runs $name [list failed $text]
    } else {
        dict set runs $name [list done $text]
    }
}

proc reading {name key} {
    global runs
    lassign [dict get $runs $name] state text
    if {$state ne "done"} {
        error "run $name: $text"
    }
    return [figure $text $key]
}

source [file join $root tests cases diode_hand.tcl]

proc within {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}

proc percent {value reference} {
    expr {100.0 * ($value - $reference) / $reference}
}

# Both currents are those supplied by the cathode source, so a reverse diode reads positive.
proc compare_sense {held direct tolerance} {
    if {!($direct > 0)} {
        error [format "direct diode reads %.4g A, not a reverse current" $direct]
    }
    if {!($held > 0)} {
        error [format "held diode reads %.4g A against %.4g A direct, the wrong sense" $held $direct]
    }
    if {![within $held $direct $tolerance]} {
        error [format "held %.4g A against direct %.4g A, %.2f%%" $held $direct [percent $held $direct]]
    }
    return [percent $held $direct]
}

# SIMULATIONS
start_run pair_27 overlay_pair.spice 27
start_run pair_125 overlay_pair.spice 125
start_run reversed_27 overlay_reversed.spice 27
start_run hazards_27 overlay_hazards.spice 27
start_run ps2dn_125 overlay_ps2dn.spice 125

set cards [dict create]
foreach {kind subckt model} {
    pw2nd sky130_fd_pr__diode_pw2nd_05v5 ndiode
    pw2dn sky130_fd_pr__model__parasitic__diode_pw2dn diodeint
    ps2dn sky130_fd_pr__model__parasitic__diode_ps2dn sky130_fd_pr__model__parasitic__diode_ps2dn_diode
} {
    check card_$kind {
        dict set cards $kind [model_card $model_cards $subckt $model]
        set card [dict get $cards $kind]
        set fields {}
        foreach key {js jsw n ns eg xti tref} {
            lappend fields "$key [dict get $card $key]"
        }
        format "%s under %s: %s" $model $subckt [join $fields ", "]
    }
}

proc card {kind} {
    global cards
    if {![dict exists $cards $kind]} {
        error "no model card for $kind"
    }
    return [dict get $cards $kind]
}

# HELD AGAINST DIRECT
foreach kind {pw2nd pw2dn} {
    foreach celsius {27 125} {
        check held_${kind}_direct_$celsius {
            set held_current [reading pair_$celsius held_$kind]
            set direct_current [reading pair_$celsius direct_$kind]
            set anode_current [reading pair_$celsius held_${kind}_anode]
            set difference [compare_sense $held_current $direct_current $same_tolerance]
            if {![within $anode_current $held_current 1e-6]} {
                error [format "held diode takes %.4g A from the cathode and gives %.4g A to the anode" \
                    $held_current $anode_current]
            }
            format "%d C, held %.4g A, direct %.4g A, %+.3f%%, held anode side %.4g A" \
                $celsius $held_current $direct_current $difference $anode_current
        }
    }
}

foreach {celsius expected} {27 0.317e-12 125 1.80e-9} {
    check held_pw2nd_expected_$celsius {
        set held_current [reading pair_$celsius held_pw2nd]
        if {![within $held_current $expected $expected_tolerance]} {
            error [format "%.4g A against %.4g A expected, %+.2f%%" \
                $held_current $expected [percent $held_current $expected]]
        }
        format "%d C, %.4g A against %.4g A expected, %+.2f%%" \
            $celsius $held_current $expected [percent $held_current $expected]
    }
}

# HELD AGAINST THE MODEL CARD
foreach kind {pw2nd pw2dn} {
    foreach celsius {27 125} {
        check held_${kind}_hand_$celsius {
            set held_current [reading pair_$celsius held_$kind]
            set hand [hand_current [card $kind] 150 50 $celsius 2.5]
            if {![within $held_current $hand $hand_tolerance]} {
                error [format "held %.4g A against hand %.4g A, %+.2f%%" \
                    $held_current $hand [percent $held_current $hand]]
            }
            format "%d C, held %.4g A, hand %.4g A, %+.2f%%" \
                $celsius $held_current $hand [percent $held_current $hand]
        }

        # A hand calculation with twice the area is the factor of 2 that the tolerance must catch.
        check held_${kind}_hand_doubled_$celsius {
            set held_current [reading pair_$celsius held_$kind]
            set doubled [hand_current [card $kind] 300 50 $celsius 2.5]
            if {[within $held_current $doubled $hand_tolerance]} {
                error [format "hand with area 300 gives %.4g A, within tolerance of %.4g A" \
                    $doubled $held_current]
            }
            format "%d C, hand with area 300 gives %.4g A, %+.1f%% from held" \
                $celsius $doubled [percent $held_current $doubled]
        }
    }
}

# HAZARDS
# The direct instance breaks Kirchhoff's law at its anode, which is the pwell side in the overlay.
check direct_at_pwell_reads_wrong {
    set direct_anode [reading hazards_27 direct_anode]
    set direct_cathode [reading hazards_27 direct_cathode]
    set held_anode [reading hazards_27 held_anode]
    set hand [hand_current [card pw2nd] 1000 130 27 0.4]
    if {![within $held_anode $hand $hand_tolerance]} {
        error [format "held %.4g A against hand %.4g A" $held_anode $hand]
    }
    set wrong [expr {$direct_anode <= 0 || $direct_anode > 10 * $held_anode || $direct_anode < 0.1 * $held_anode}]
    if {!$wrong} {
        error [format "direct reads %.4g A at its anode, held %.4g A; the direct instance no longer errs" \
            $direct_anode $held_anode]
    }
    format "27 C, 0.5 V to 0.9 V, direct reads %.4g A at its anode and %.4g A at its cathode, held %.4g A, hand %.4g A" \
        $direct_anode $direct_cathode $held_anode $hand
}

check zero_area_pw2nd_reads_zero {
    set zero [reading hazards_27 zero_area_pw2nd]
    set hand [hand_current [card pw2nd] 0 50 27 2.5]
    if {abs($zero) > 0.01 * $hand} {
        error [format "area 0 perim 50 reads %.4g A, hand for the perimeter %.4g A" $zero $hand]
    }
    format "area 0 perim 50 reads %.4g A, its perimeter alone should pass %.4g A" $zero $hand
}

check held_multiplier_squares {
    set one [reading hazards_27 held_m1]
    set two [reading hazards_27 held_m2]
    if {!($one > 0) || ![within $two [expr {4 * $one}] $same_tolerance]} {
        error [format "m=2 reads %.4g A against %.4g A with none" $two $one]
    }
    format "m=2 reads %.4g A, %.3f times the %.4g A of m=1" $two [expr {$two / $one}] $one
}

check reversed_copy_caught {
    set channel [open [file join $cases overlay_reversed.spice]]
    set first [gets $channel]
    close $channel
    if {![regexp -nocase {^\*.*deliberate test bug} $first]} {
        error "first line of overlay_reversed.spice does not mark a deliberate test bug"
    }
    set reversed [reading reversed_27 reversed_pw2nd]
    set direct_current [reading pair_27 direct_pw2nd]
    if {![catch {compare_sense $reversed $direct_current $same_tolerance} message]} {
        error [format "reversed copy %.4g A passed against direct %.4g A" $reversed $direct_current]
    }
    if {[string first "wrong sense" $message] < 0} {
        error "refused for another reason: $message"
    }
    format "reversed copy reads %.4g A against direct %.4g A, refused: %s" $reversed $direct_current $message
}

# TUB TO SUBSTRATE
foreach {name area perim expected} {
    ps2dn_area  1     1e-6 1.6e-12
    ps2dn_perim 1e-6  1    47e-12
} {
    check ${name}_hand_125 {
        set measured [reading ps2dn_125 $name]
        set hand [hand_current [card ps2dn] $area $perim 125 0.9]
        if {![within $measured $hand $hand_tolerance]} {
            error [format "%.4g A against hand %.4g A, %+.2f%%" $measured $hand [percent $measured $hand]]
        }
        if {![within $measured $expected $hand_tolerance]} {
            error [format "%.4g A against %.4g A expected" $measured $expected]
        }
        format "125 C, area %s perim %s, %.4g A, hand %.4g A, %+.2f%%" \
            $area $perim $measured $hand [percent $measured $hand]
    }
}

check ps2dn_zero_area_reads_zero {
    set zero [reading ps2dn_125 ps2dn_zero_area]
    set hand [hand_current [card ps2dn] 0 1 125 0.9]
    if {abs($zero) > 0.01 * $hand} {
        error [format "area 0 perim 1 reads %.4g A, hand %.4g A" $zero $hand]
    }
    format "125 C, area 0 perim 1 reads %.4g A, its perimeter alone should pass %.4g A" $zero $hand
}

check ps2dn_lifted_anode_reads_wrong {
    set anode [reading ps2dn_125 lifted_anode]
    set cathode [reading ps2dn_125 lifted_cathode]
    set hand [hand_current [card ps2dn] 850 120 125 0.9]
    if {![within $cathode $hand $hand_tolerance]} {
        error [format "cathode side %.4g A against hand %.4g A" $cathode $hand]
    }
    if {$anode > 0 && $anode < 10 * $cathode && $anode > 0.1 * $cathode} {
        error [format "anode at 0.9 V reads %.4g A against %.4g A at the cathode; it no longer errs" $anode $cathode]
    }
    format "125 C, anode at 0.9 V reads %.4g A, cathode %.4g A, hand %.4g A" $anode $cathode $hand
}

# OVERLAY CHECKER
check overlay_source_quiet {
    set probe [interp create]
    set before [$probe eval {list [info globals] [lsort [info commands]] [namespace children ::] [pwd]}]
    $probe eval [list source $overlay_script]
    set after [$probe eval {list [info globals] [lsort [info commands]] [namespace children ::] [pwd]}]
    set added [lindex $after 2]
    interp delete $probe
    lassign $before globals commands spaces folder
    if {[lrange $after 0 1] ne [list $globals $commands] || [lindex $after 3] ne $folder} {
        error "sourcing changed globals, commands or the working folder"
    }
    if {[lsort $added] ne [lsort [concat $spaces ::overlay]]} {
        error "sourcing added namespaces [join $added { }]"
    }
    set result "sourcing adds namespace overlay and nothing else"
}

set overlay_loaded [expr {![catch {source $overlay_script}]}]
set dut_line "xdut vdd vref vss vref"
set dut_file [file join $cases overlay_dut.spice]
set good_file [file join $cases overlay_good.spice]

proc overlay_text {lines} {
    return [join $lines \n]
}

check overlay_good {
    if {!$overlay_loaded} { error "tools/overlay.tcl did not load" }
    set nodes [overlay::check [overlay::read_file $good_file] [overlay::read_file $dut_file] $dut_line]
    set expected {vref vss xdut.n1 vdd xdut.n2 xdut.nc2 xdut.n3 xdut.nc1}
    if {$nodes ne $expected} {
        error "checked '$nodes', expected '$expected'"
    }
    format "%d nodes checked: %s" [llength $nodes] $nodes
}

check overlay_continuation_net {
    if {!$overlay_loaded} { error "tools/overlay.tcl did not load" }
    set netlist [overlay::read_file $dut_file]
    set line {xwell_m6 xdut.n3 vdd held_pw2nd area=97 perim=40}
    set nodes [overlay::check $line $netlist $dut_line]
    set cut [join [lsearch -all -inline -not -regexp [split $netlist \n] {^\+}] \n]
    if {![catch {overlay::check $line $cut $dut_line} message]} {
        error "xdut.n3 also passes with the continuation lines removed"
    }
    if {[string first "'xdut.n3'" $message] < 0} {
        error "without continuation lines refused for another reason: $message"
    }
    format "n3 is touched only on continuation lines and passes (%s); without them: %s" $nodes $message
}

check overlay_ground_on_dut_line {
    if {!$overlay_loaded} { error "tools/overlay.tcl did not load" }
    set line {xsub_m3 0 vref sky130_fd_pr__model__parasitic__diode_ps2dn area=850 perim=120 m=1}
    set nodes [overlay::check $line [overlay::read_file $dut_file] "xdut vdd vref 0 vref"]
    format "with VSS on node 0 of the DUT line, node 0 passes (%s)" $nodes
}

check overlay_missing_file {
    if {!$overlay_loaded} { error "tools/overlay.tcl did not load" }
    set path [file join $run_root absent_overlay.spice]
    file delete -force $path
    if {![catch {overlay::read_file $path} message]} {
        error "read a file that does not exist"
    }
    set result "refused: $message"
}

# Each overlay must be refused with a message that holds the fragment, so an unrelated refusal fails.
proc expect_refusal {name fragment overlay {netlist_file ""} {instance_line ""}} {
    global overlay_loaded dut_file dut_line
    if {$netlist_file eq ""} { set netlist_file $dut_file }
    if {$instance_line eq ""} { set instance_line $dut_line }
    check refuse_$name {
        if {!$overlay_loaded} { error "tools/overlay.tcl did not load" }
        if {![catch {overlay::check $overlay [overlay::read_file $netlist_file] $instance_line} message]} {
            error "accepted, checked $message"
        }
        if {[string first $fragment $message] < 0} {
            error "refused without '$fragment': $message"
        }
        set result "refused: $message"
    }
}

foreach {name fragment lines} {
    port_through_dut      {node 'xdut.vref'}      {{xwell_m3 xdut.vref vref held_pw2nd area=700 perim=106}}
    port_through_dut_vdd  {node 'xdut.vdd'}       {{xwell_m4 xdut.n1 xdut.vdd held_pw2nd area=97 perim=40}}
    untouched_net         {node 'xdut.n9'}        {{xwell_m9 xdut.n9 vdd held_pw2nd area=97 perim=40}}
    bare_inner_net        {node 'n1'}             {{xwell_m4 n1 vdd held_pw2nd area=97 perim=40}}
    ground                {node '0'}              {{xsub_m3 0 vref sky130_fd_pr__model__parasitic__diode_ps2dn area=850 perim=120 m=1}}
    ground_alias          {node 'gnd'}            {{xsub_m3 gnd vref sky130_fd_pr__model__parasitic__diode_ps2dn area=850 perim=120 m=1}}
    other_instance        {node 'xother.n1'}      {{xwell_m4 xother.n1 vdd held_pw2nd area=97 perim=40}}
    below_dut             {node 'xdut.xm4.n1'}    {{xwell_m4 xdut.xm4.n1 vdd held_pw2nd area=97 perim=40}}
    direct_kit_diode      {subcircuit 'sky130_fd_pr__diode_pw2nd_05v5'}
                          {{xwell_m4 xdut.n1 vdd sky130_fd_pr__diode_pw2nd_05v5 area=97 perim=40 m=1}}
    direct_pw2dn          {subcircuit 'sky130_fd_pr__model__parasitic__diode_pw2dn'}
                          {{xwell_m4 xdut.n1 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=97 perim=40 m=1}}
    reversed_variant      {subcircuit 'held_pw2nd_reversed'}
                          {{xwell_m4 xdut.n1 vdd held_pw2nd_reversed area=97 perim=40}}
    plain_diode           {not a subcircuit instance} {{dwell_m4 xdut.n1 vdd ndiode area=97 pj=40}}
    dot_card              {not a subcircuit instance} {{.include held.spice}}
    three_nodes           {3 nodes}               {{xwell_m4 xdut.n1 vdd vss held_pw2nd area=97 perim=40}}
    missing_area          {no area}               {{xwell_m4 xdut.n1 vdd held_pw2nd perim=40}}
    missing_perim         {no perim}              {{xsub_m3 vss vref sky130_fd_pr__model__parasitic__diode_ps2dn area=850 m=1}}
    garbled_area          {area '9o7'}            {{xwell_m4 xdut.n1 vdd held_pw2nd area=9o7 perim=40}}
    area_with_suffix      {area '97u'}            {{xwell_m4 xdut.n1 vdd held_pw2nd area=97u perim=40}}
    expression_perim      {perim '{40}'}          {{xwell_m4 xdut.n1 vdd held_pw2nd area=97 perim={40}}}
    trailing_token        {garbled parameter '40'} {{xwell_m4 xdut.n1 vdd held_pw2nd area=97 perim=40 40}}
    unknown_parameter     {unknown parameter 'pj'} {{xwell_m4 xdut.n1 vdd held_pw2nd area=97 pj=40}}
    repeated_parameter    {'area' given twice}    {{xwell_m4 xdut.n1 vdd held_pw2nd area=97 perim=40 area=90}}
    ps2dn_zero_area       {area 0 of sky130_fd_pr__model__parasitic__diode_ps2dn}
                          {{xsub_m3 vss vref sky130_fd_pr__model__parasitic__diode_ps2dn area=0 perim=120 m=1}}
    ps2dn_negative_area   {area -850 of}          {{xsub_m3 vss vref sky130_fd_pr__model__parasitic__diode_ps2dn area=-850 perim=120 m=1}}
    held_zero_area        {area 0.0 of held_pw2nd} {{xwell_m4 xdut.n1 vdd held_pw2nd area=0.0 perim=40}}
    negative_perim        {perim -40 of held_pw2dn} {{xwell_m4 xdut.n1 vdd held_pw2dn area=97 perim=-40}}
    held_multiplier       {m=2 on held_pw2nd}     {{xwell_m4 xdut.n1 vdd held_pw2nd area=97 perim=40 m=2}}
    ps2dn_anode_inner     {anode 'xdut.n1' is not the substrate node 'vss'}
                          {{xsub_m4 xdut.n1 vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=400 perim=80 m=1}}
    ps2dn_swapped         {anode 'vref' is not the substrate node 'vss'}
                          {{xsub_m3 vref vss sky130_fd_pr__model__parasitic__diode_ps2dn area=850 perim=120 m=1}}
    ps2dn_zero_multiplier {m=0 is not positive}   {{xsub_m3 vss vref sky130_fd_pr__model__parasitic__diode_ps2dn area=850 perim=120 m=0}}
    repeated_name         {'xwell_m4' used twice} {{xwell_m4 xdut.n1 vdd held_pw2nd area=97 perim=40}
                                                   {xwell_m4 xdut.n2 vdd held_pw2nd area=97 perim=40}}
    dut_name              {'xdut' used twice}     {{xdut xdut.n1 vdd held_pw2nd area=97 perim=40}}
    comments_only         {no instance line}      {{* Generated by sizing/vref_size.tcl from sizing/vref.params}}
    empty_overlay         {no instance line}      {{}}
    stray_continuation    {continues no card}     {{+ area=97 perim=40} {xwell_m4 xdut.n1 vdd held_pw2nd area=97 perim=40}}
} {
    expect_refusal $name $fragment [overlay_text $lines]
}

set good_line {xwell_m4 xdut.n1 vdd held_pw2nd area=97 perim=40}
expect_refusal dut_ports_short {2 nodes for the 3 ports} $good_line $dut_file "xdut vdd vref vref"
expect_refusal dut_subcircuit_missing {no subcircuit 'vref2'} $good_line $dut_file "xdut vdd vref vss vref2"

finish "overlay test"
