#!/usr/bin/env tclsh
package require yaml

set specrun_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $specrun_root tools benchrun.tcl]

namespace eval specrun {
    variable root $::specrun_root
    variable balance_limit 0.01
    variable time_limit 900                            ;# seconds, a hung ngspice only
    variable stack_nets {vref xdut.n1 xdut.n2 xdut.n3} ;# between M3 and D1
    variable overlay cells/vref/wells.spice
    variable statistics {sigma/mean}
    variable queue {}
    variable running 0
    variable finished 0
    variable total 0
    variable results [dict create]
}

# CONFIGURATION
# The solver options, the .spiceinit lines and the benches by name of a
# sign-off configuration.
proc specrun::read_config {path} {
    set table [toml::read_file $path]
    if {![dict exists $table spice options]} {
        error "$path has no \[spice\] options"
    }
    set benches [dict create]
    foreach bench [expr {[dict exists $table bench] ? [dict get $table bench] : {}}] {
        if {![dict exists $bench name] || ![dict exists $bench deck]} {
            error "$path: a bench has no name or deck"
        }
        if {[dict exists $benches [dict get $bench name]]} {
            error "$path: bench [dict get $bench name] is given twice"
        }
        dict set benches [dict get $bench name] $bench
    }
    set init [expr {[dict exists $table spice init] ? [dict get $table spice init] : {}}]
    dict create options [dict get $table spice options] init $init benches $benches
}

# DATASHEET
# Returns corners, vdd and temp of the default conditions and one dictionary a
# row: name, display, description, bench, figure, kind (min or max), limit,
# stretch, corners, temps, vdds, samples and statistic.
proc specrun::read_datasheet {path} {
    if {![file exists $path]} {
        error "no datasheet $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {yaml::yaml2dict $text} sheet]} {
        error "$path is not YAML: $sheet"
    }
    foreach key {name default_conditions parameters} {
        if {[catch {dict exists $sheet $key} present] || !$present} {
            error "$path has no $key"
        }
    }
    set defaults [dict get $sheet default_conditions]
    set corners [condition_values $defaults corner "default conditions"]
    set vdds [condition_values $defaults vdd "default conditions"]
    set temps [condition_values $defaults temperature "default conditions"]

    set rows {}
    dict for {name parameter} [dict get $sheet parameters] {
        if {[catch {read_row $name $parameter $corners $vdds $temps} row]} {
            error "$path: row $name: $row"
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$path has no rows"
    }
    dict create name [dict get $sheet name] corners $corners vdds $vdds temps $temps rows $rows
}

proc specrun::read_row {name parameter corners vdds temps} {
    if {[catch {dict size $parameter}]} {
        error "not a table"
    }
    foreach key {spec tool} {
        if {![dict exists $parameter $key]} {
            error "no $key"
        }
    }
    set spec [dict get $parameter spec]
    if {[catch {dict size $spec} count] || $count != 1} {
        error "spec must hold exactly one figure"
    }
    set figure [lindex [dict keys $spec] 0]
    set bounds [dict get $spec $figure]
    set kinds {}
    foreach {entry kind} {minimum min maximum max} {
        if {[catch {dict exists $bounds $entry} present]} {
            error "spec of $figure is not a table"
        }
        if {$present} {
            lappend kinds $kind [dict get $bounds $entry]
        }
    }
    if {[llength $kinds] != 2} {
        error "$figure needs exactly one of minimum and maximum"
    }
    lassign $kinds kind bound
    if {[catch {dict get $bound value} limit] || ![is_number $limit]} {
        error "$figure has no numeric limit"
    }

    set tool [dict get $parameter tool]
    if {$tool eq "magic_area"} {
        set bench ""
    } elseif {![catch {dict get $tool ngspice} settings] && [dict exists $settings template]} {
        set template [dict get $settings template]
        if {![regexp {^([a-z0-9_]+)\.sch$} $template -> bench]} {
            error "template '$template' is not BENCH.sch"
        }
    } else {
        error "tool is neither ngspice with a template nor magic_area"
    }

    set stretch 0
    if {[dict exists $parameter stretch]} {
        set stretch [dict get $parameter stretch]
        if {![string is boolean -strict $stretch]} {
            error "stretch is '$stretch'"
        }
        set stretch [expr {$stretch ? 1 : 0}]
    }
    set samples 0
    set statistic ""
    if {[dict exists $parameter samples]} {
        set samples [dict get $parameter samples]
        if {![string is integer -strict $samples] || $samples < 2} {
            error "samples is '$samples'"
        }
        if {![dict exists $parameter statistic]} {
            error "samples without a statistic"
        }
        set statistic [dict get $parameter statistic]
        if {$statistic ni $::specrun::statistics} {
            error "statistic '$statistic' is not one of [join $::specrun::statistics {, }]"
        }
    }

    set conditions {}
    if {[dict exists $parameter conditions]} {
        set conditions [dict get $parameter conditions]
    }
    foreach {key variable} {corner corners vdd vdds temperature temps} {
        if {[dict exists $conditions $key]} {
            set $variable [condition_values $conditions $key "conditions"]
        }
    }
    set description [expr {[dict exists $parameter description] ? [dict get $parameter description] : ""}]
    set display [expr {[dict exists $parameter display] ? [dict get $parameter display] : $name}]
    dict create name $name display $display description $description bench $bench figure $figure \
        kind $kind limit $limit stretch $stretch corners $corners temps $temps vdds $vdds \
        samples $samples statistic $statistic
}

# A condition holds enumerate or typical. Steps and ranges are not read.
proc specrun::condition_values {conditions key where} {
    if {![dict exists $conditions $key]} {
        error "$where have no $key"
    }
    set condition [dict get $conditions $key]
    if {[dict exists $condition enumerate]} {
        set values [dict get $condition enumerate]
    } elseif {[dict exists $condition typical]} {
        set values [list [dict get $condition typical]]
    } else {
        error "$key in $where has neither enumerate nor typical"
    }
    if {![llength $values]} {
        error "$key in $where is empty"
    }
    foreach value $values {
        if {$key ne "corner" && ![is_number $value]} {
            error "$key in $where is '$value'"
        }
        if {$key eq "corner" && $value ni {tt ss ff sf fs}} {
            error "corner '$value' is not one of tt, ss, ff, sf and fs"
        }
    }
    return $values
}

# JUDGING
# Tcl reads nan and inf as doubles, so a number is checked by its form.
proc specrun::is_number {text} {
    regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text
}

proc specrun::judge {row value} {
    if {![is_number $value]} {
        error "figure '$value' is not a number"
    }
    set limit [dict get $row limit]
    switch -- [dict get $row kind] {
        max { expr {$value <= $limit ? "pass" : "fail"} }
        min { expr {$value >= $limit ? "pass" : "fail"} }
        default { error "unknown kind [dict get $row kind]" }
    }
}

# The greatest value for a maximum, the least for a minimum.
proc specrun::worst {row values} {
    if {![llength $values]} {
        error "no values"
    }
    foreach value $values {
        if {![is_number $value]} {
            error "figure '$value' is not a number"
        }
    }
    switch -- [dict get $row kind] {
        max { tcl::mathfunc::max {*}$values }
        min { tcl::mathfunc::min {*}$values }
        default { error "unknown kind [dict get $row kind]" }
    }
}

# SAMPLES
# Sample N of a mismatch row is drawn with seed N, as signoff draws it.
proc specrun::seeds {count} {
    set seeds {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        lappend seeds $seed
    }
    return $seeds
}

# The row's statistic over the figures of its samples, with sigma the sample
# standard deviation, as a dictionary with figure, mean and sigma. Samples
# that are all equal had no mismatch applied, so they give no figure.
proc specrun::statistic {row values} {
    set count [dict get $row samples]
    if {[llength $values] != $count} {
        error "[llength $values] of $count samples"
    }
    foreach value $values {
        if {![is_number $value]} {
            error "sample '$value' is not a number"
        }
    }
    if {[llength [lsort -unique -real $values]] == 1} {
        error "the $count samples are all [lindex $values 0], so no mismatch was applied"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    switch -- [dict get $row statistic] {
        sigma/mean {
            if {$mean == 0} {
                error "the mean of the samples is 0"
            }
            set figure [expr {$sigma / abs($mean)}]
        }
        default {
            error "unknown statistic '[dict get $row statistic]'"
        }
    }
    dict create figure $figure mean $mean sigma $sigma
}

proc specrun::limit_text {row} {
    set word [expr {[dict get $row kind] eq "max" ? "at most" : "at least"}]
    return "$word [dict get $row limit]"
}

# D1 BALANCE
# On the schematic the current into D1's emitter must equal the current that
# M3 drives into VREF plus the well overlay's currents into the stack nets. A solution
# whose current leaves the stack elsewhere, as the kit diode's anode resistance
# once made it do, fails this check. The probe solves its own operating point,
# because the startup and psrr decks end with a transient and an ac analysis,
# whose plots hold no operating point. After the walk's last op the same
# point is solved again.
proc specrun::balance_probe {netlist} {
    variable root
    variable overlay
    variable stack_nets
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    if {![regexp -line -nocase {^XD1\s+\S+\s+\S+\s+\S+\s+(\S+)} $text -> diode_model]} {
        error "$netlist has no XD1"
    }
    if {![regexp -line -nocase {^XM3\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)} $text -> source_model]} {
        error "$netlist has no XM3"
    }
    set emitter "@q.xdut.xd1.q[string tolower $diode_model]\[ie\]"
    set device "@m.xdut.xm3.m[string tolower $source_model]"

    set path [file join $root $overlay]
    if {![file exists $path]} {
        error "no overlay $overlay"
    }
    set handle [open $path]
    set wells {}
    foreach line [split [read $handle] \n] {
        if {[regexp -nocase {^(x\S+)\s+(\S+)\s+\S+\s+held_} $line -> instance anode] && [string tolower $anode] in $stack_nets} {
            lappend wells "i(v.[string tolower $instance].vsense)"
        }
    }
    close $handle
    if {![llength $wells]} {
        error "$overlay has no held well on the stack nets"
    }
    # M3's drain junction leaks into its body, which is VREF, about 1 nA at
    # 125 C, so the drain term is the channel current with the drain's
    # junction, impact ionisation and GIDL currents.
    set parts [lmap part {id ibd isub igidl} {set part "$device\[$part\]"}]
    lassign $parts channel junction impact gidl

    # Each sink's output takes its drain current, junction included, out of
    # a stack net.
    set sinks {}
    foreach {- name model} [regexp -all -inline -line -nocase {^(XMS[3-6]B)\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)} $text] {
        set sink "@m.xdut.[string tolower $name].m[string tolower $model]"
        lappend parts "$sink\[id\]" "$sink\[ibd\]"
        lappend sinks "$sink\[id\] - $sink\[ibd\]"
    }
    set sunk [expr {[llength $sinks] ? " - ([join $sinks { + }])" : ""}]
    set lines [list "* D1 BALANCE" ".save all $emitter [join $parts]" ".control" "op" \
        "let balance_emitter = $emitter" "let balance_drain = $channel - $junction + $impact + $gidl" \
        "let balance_wells = [join $wells { + }]$sunk" \
        {echo "balance $&balance_emitter $&balance_drain $&balance_wells"} ".endc"]
    join $lines \n
}

# Returns the imbalance as a fraction of D1's current, or an error.
proc specrun::balance {log} {
    variable balance_limit
    set found [regexp -all -inline -line {^balance\s.*$} $log]
    if {[llength $found] != 1} {
        error "[llength $found] D1 balance lines"
    }
    set values [lrange [regexp -all -inline {\S+} [lindex $found 0]] 1 end]
    if {[llength $values] != 3} {
        error "garbled D1 balance line '[lindex $found 0]'"
    }
    foreach value $values {
        if {![is_number $value]} {
            error "garbled D1 balance line '[lindex $found 0]'"
        }
    }
    lassign $values emitter drain wells
    if {!($emitter > 0)} {
        error [format "D1 carries %.4g A" $emitter]
    }
    set share [expr {abs($emitter - $drain - $wells) / $emitter}]
    if {!($share <= $balance_limit)} {
        error [format "D1 carries %.5g A against %.5g A from M3 and the wells (%.2f%%)" $emitter [expr {$drain + $wells}] [expr {100 * $share}]]
    }
    return $share
}

# RUNS
# A mismatch row runs at the corners of --sample-corners when given, in place
# of its own. --corners then chooses among a row's corners.
proc specrun::row_corners {row options} {
    set corners [dict get $row corners]
    if {[dict get $row samples] > 0 && [llength [dict get $options sample-corners]]} {
        set corners [dict get $options sample-corners]
    }
    set chosen [dict get $options corners]
    lmap corner $corners {expr {[llength $chosen] && $corner ni $chosen ? [continue] : $corner}}
}

# One run for each bench, corner, temperature and supply that a row asks for,
# and for a mismatch row one for each sample. A run's key ends with its seed,
# 0 for a run without mismatch.
proc specrun::plan {rows benches options} {
    set runs [dict create]
    foreach row $rows {
        set bench [dict get $row bench]
        if {$bench eq "" || ![dict exists $benches $bench]} continue
        if {![file exists [file join $::specrun::root [dict get $benches $bench deck]]]} continue
        set seeds [expr {[dict get $row samples] > 0 ? [seeds [dict get $row samples]] : 0}]
        foreach corner [row_corners $row $options] {
            foreach temp [dict get $row temps] {
                foreach vdd [dict get $row vdds] {
                    foreach seed $seeds {
                        dict set runs [list $bench $corner $temp $vdd $seed] \
                            [dict create bench $bench corner $corner temp $temp vdd $vdd seed $seed]
                    }
                }
            }
        }
    }
    return $runs
}

proc specrun::run_name {key} {
    lassign $key bench corner temp vdd seed
    set name [format "%s at %s, %s C, %s V" $bench $corner $temp $vdd]
    if {$seed > 0} {
        append name ", sample $seed"
    }
    return $name
}

proc specrun::launch {key options} {
    variable root
    variable running
    variable time_limit
    lassign $key bench corner temp vdd seed
    set benches [dict get $options benches]
    set dir [file join [dict get $options out] $bench "${corner}_${temp}C_${vdd}V"]
    set process $corner
    set spice_options [dict get $options spice_options]
    if {$seed > 0} {
        # The kit's mismatch section of the corner and signoff's seed, so that
        # sample N here is signoff's sample N.
        append dir _sample_$seed
        set process ${corner}_mm
        set spice_options "seed=$seed $spice_options"
    }
    file delete -force $dir
    file mkdir $dir

    set handle [open [file join $root [dict get $benches $bench deck]]]
    set deck [read $handle]
    close $handle
    set text [compose_deck $deck $process $temp $vdd [dict get $options netlist] $spice_options]
    if {[dict get $options schematic]} {
        set lines [split [string trimright $text] \n]
        if {[string tolower [lindex $lines end]] eq ".end"} {
            set lines [lrange $lines 0 end-1]
        }
        set text [join [concat $lines [list [dict get $options probe] .end]] \n]
    }
    set handle [open [file join $dir run.sp] w]
    puts $handle $text
    close $handle
    write_spiceinit $dir [dict get $options init]

    set command "cd [shell_word $dir] && exec env ROOT=[shell_word $root] OMP_NUM_THREADS=1 timeout $time_limit stdbuf -oL ngspice -b run.sp > run.log 2>&1"
    set pipe [open [list | sh -c $command 2>@1] r]
    fconfigure $pipe -blocking 0
    incr running
    fileevent $pipe readable [list specrun::ended $pipe $key $dir [clock milliseconds] $options]
}

proc specrun::shell_word {text} {
    return "'[string map {' '\\''} $text]'"
}

proc specrun::ended {pipe key dir started options} {
    variable running
    variable finished
    variable total
    variable results
    read $pipe
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message details]} {
        set code [dict get $details -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    incr running -1
    incr finished

    if {[catch {collect $key $dir $status $options} result]} {
        set result [dict create error $result]
    }
    dict set results $key $result
    set seconds [expr {([clock milliseconds] - $started) / 1000}]
    if {[dict exists $result error]} {
        set text "no figure: [dict get $result error]"
    } else {
        set text [join [lmap {name value} [dict get $result figures] {format "%s = %s" $name $value}] ", "]
    }
    puts [format "\[%*d/%d\] %s: %s (%d s)" [string length $total] $finished $total [run_name $key] $text $seconds]
    flush stdout
    next_run $options
}

# The figures of one finished run, as a dictionary with figures, or with error.
proc specrun::collect {key dir status options} {
    variable root
    lassign $key bench corner temp vdd seed
    set handle [open [file join $dir run.log]]
    set log [read $handle]
    close $handle
    if {$status != 0} {
        return [dict create error "ngspice exit $status"]
    }
    if {[regexp -line -nocase {^\s*error\M.*$} $log line]} {
        return [dict create error "ngspice reported '[string trim $line]'"]
    }

    set benches [dict get $options benches]
    set output $log
    if {[dict exists $benches $bench post]} {
        set command [list env SIGNOFF_DIR=$dir SIGNOFF_CORNER=$corner SIGNOFF_PROCESS=$corner SIGNOFF_TEMP=$temp SIGNOFF_VDD=$vdd]
        if {$seed > 0} {
            lappend command SIGNOFF_SEED=$seed
        }
        lappend command sh -c "cd [shell_word $root] && [dict get $benches $bench post][dict get $options post_arguments]"
        if {[catch {exec {*}$command 2>@1} output]} {
            return [dict create error [string trim $output]]
        }
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([A-Za-z0-9_]+) = (\S+)$} $line -> name value]} {
            if {[dict exists $figures $name] || ![is_number $value]} {
                return [dict create error "unread figure line '$line'"]
            }
            dict set figures $name $value
        }
    }
    if {![dict size $figures]} {
        return [dict create error "the deck printed no figure"]
    }
    if {[dict get $options schematic]} {
        if {[catch {balance $log} share]} {
            return [dict create error $share]
        }
        dict set figures d1_balance_pct [format %.3g [expr {100 * $share}]]
    }
    dict create figures $figures
}

proc specrun::next_run {options} {
    variable queue
    variable running
    variable finished
    variable total
    while {$running < [dict get $options jobs] && [llength $queue]} {
        set key [lindex $queue 0]
        set queue [lrange $queue 1 end]
        launch $key $options
    }
    if {$finished == $total} {
        set ::specrun::done 1
    }
}

# REPORT
# The figure of one run, or an error whose message is a pair of what to print
# and the reason that the row is not measured.
proc specrun::run_figure {result figure} {
    if {[dict exists $result error]} {
        error [list [dict get $result error] "a run printed no figure"]
    }
    if {![dict exists $result figures $figure]} {
        error [list "the run printed no $figure" "a run printed no $figure"]
    }
    dict get $result figures $figure
}

# Each row at each of its runs, then its worst. A mismatch row gives its
# statistic at each corner, and a sample without a figure voids the row.
# Returns the count of binding rows that are not met.
proc specrun::report {sheet benches options} {
    variable results
    set unmet 0
    foreach row [dict get $sheet rows] {
        set name [dict get $row name]
        set figure [dict get $row figure]
        set samples [dict get $row samples]
        set label [expr {[dict get $row stretch] ? "stretch" : "binding"}]
        puts ""
        puts "$name: $figure [limit_text $row], [dict get $row display] ($label)"
        set reason ""
        set bench [dict get $row bench]
        if {$bench eq ""} {
            set reason [expr {[dict get $options schematic] ? "an area needs a layout, and this run is on the schematic" : "this runner does not measure areas"}]
        } elseif {![dict exists $benches $bench]} {
            set reason "no bench $bench in [dict get $options config]"
        } elseif {![file exists [file join $::specrun::root [dict get $benches $bench deck]]]} {
            set reason "[dict get $benches $bench deck] is not built"
        }

        set values {}
        set shown {}
        set where {}
        if {$reason eq ""} {
            foreach corner [row_corners $row $options] {
                foreach temp [dict get $row temps] {
                    foreach vdd [dict get $row vdds] {
                        set at [format "%s %s C %s V" $corner $temp $vdd]
                        if {$samples == 0} {
                            set result [dict get $results [list $bench $corner $temp $vdd 0]]
                            if {[catch {run_figure $result $figure} value]} {
                                puts [format "  %-18s no figure: %s" $at [lindex $value 0]]
                                set reason [lindex $value 1]
                                continue
                            }
                            puts [format "  %-18s %-12s %s" $at $value [judge $row $value]]
                            lappend values $value
                            lappend shown $value
                            lappend where $at
                            continue
                        }

                        # MISMATCH SAMPLES
                        set drawn {}
                        foreach seed [seeds $samples] {
                            set result [dict get $results [list $bench $corner $temp $vdd $seed]]
                            if {[catch {run_figure $result $figure} value]} {
                                puts [format "  %-18s no figure: %s" "$at, sample $seed" [lindex $value 0]]
                                set reason "a sample printed no $figure"
                                continue
                            }
                            lappend drawn $value
                        }
                        if {[llength $drawn] != $samples} continue
                        if {[catch {statistic $row $drawn} measured]} {
                            puts [format "  %-18s no figure: %s" $at $measured]
                            set reason "no [dict get $row statistic] at $at"
                            continue
                        }
                        set value [dict get $measured figure]
                        puts [format "  %-18s %-12.6g %s (%s of %d samples, mean %.6g, sigma %.4g)" $at $value [judge $row $value] \
                            [dict get $row statistic] $samples [dict get $measured mean] [dict get $measured sigma]]
                        lappend values $value
                        lappend shown [format %.6g $value]
                        lappend where $at
                    }
                }
            }
        }
        if {$reason eq "" && ![llength $values]} {
            set reason "none of its corners was chosen"
        }
        if {$reason ne ""} {
            puts "  not measured: $reason"
            set status "not measured"
        } else {
            set value [worst $row $values]
            set status [judge $row $value]
            set index [lsearch -exact $values $value]
            puts [format "  %-18s %-12s %s" "worst" [lindex $shown $index] "$status, at [lindex $where $index]"]
        }
        if {![dict get $row stretch] && $status ne "pass"} {
            incr unmet
        }
    }
    return $unmet
}

proc specrun::balance_summary {} {
    variable results
    variable balance_limit
    set shares {}
    set keys {}
    dict for {key result} $results {
        if {[dict exists $result figures d1_balance_pct]} {
            lappend shares [dict get $result figures d1_balance_pct]
            lappend keys $key
        }
    }
    if {![llength $shares]} {
        return "D1 balance: no run reached it"
    }
    set largest [tcl::mathfunc::max {*}$shares]
    set key [lindex $keys [lsearch -exact $shares $largest]]
    format "D1 balance: %d runs within %g%%, the largest %s%% (%s)" [llength $shares] [expr {100 * $balance_limit}] $largest [run_name $key]
}

# MAIN
proc specrun::usage {} {
    return "usage: tclsh tools/specrun.tcl ?--datasheet PATH? ?--config PATH? ?--netlist PATH? ?--corners tt,ss? ?--sample-corners ss,ff? ?--rows tc,idd? ?--jobs N? ?--out DIR? ?--params PATH?"
}

proc specrun::main {arguments} {
    variable root
    variable queue
    variable total
    set options [dict create datasheet [file join $root cace vref.yaml] config [file join $root signoff vref.toml] \
        netlist "" corners {} sample-corners {} rows {} jobs [number_of_cores] out [file join $root build specrun] params ""]
    if {[llength $arguments] % 2} {
        error [usage]
    }
    foreach {key value} $arguments {
        set name [string range $key 2 end]
        if {[string range $key 0 1] ne "--" || ![dict exists $options $name]} {
            error [usage]
        }
        if {$name in {corners sample-corners rows}} {
            set value [split $value ,]
        }
        dict set options $name $value
    }
    if {![string is integer -strict [dict get $options jobs]] || [dict get $options jobs] < 1} {
        error "--jobs must be a count"
    }
    dict set options post_arguments ""
    if {[dict get $options params] ne ""} {
        dict set options post_arguments " --params [shell_word [file normalize [dict get $options params]]]"
    }
    dict set options schematic [expr {[dict get $options netlist] eq ""}]
    if {[dict get $options schematic]} {
        dict set options netlist [file join $root build vref.spice]
    }
    dict set options netlist [file normalize [dict get $options netlist]]
    dict set options out [file normalize [dict get $options out]]
    if {![file exists [dict get $options netlist]]} {
        error "no netlist [dict get $options netlist]; make netlist writes the schematic's"
    }

    set sheet [read_datasheet [dict get $options datasheet]]
    set config [read_config [dict get $options config]]
    dict set options spice_options [dict get $config options]
    dict set options init [dict get $config init]
    set benches [dict get $config benches]
    dict set options benches $benches

    set rows [dict get $sheet rows]
    if {[llength [dict get $options rows]]} {
        set known [lmap row $rows {dict get $row name}]
        foreach name [dict get $options rows] {
            if {$name ni $known} {
                error "no row $name in [dict get $options datasheet]"
            }
        }
        set rows [lmap row $rows {expr {[dict get $row name] in [dict get $options rows] ? $row : [continue]}}]
        dict set sheet rows $rows
    }
    foreach corner [concat [dict get $options corners] [dict get $options sample-corners]] {
        if {$corner ni {tt ss ff sf fs}} {
            error "corner '$corner' is not one of tt, ss, ff, sf and fs"
        }
    }
    if {[dict get $options schematic]} {
        dict set options probe [balance_probe [dict get $options netlist]]
    }

    set runs [plan $rows $benches $options]
    set queue [dict keys $runs]
    set total [llength $queue]
    set where [expr {[dict get $options schematic] ? "the schematic" : [dict get $options netlist]}]
    puts "specrun: [llength $rows] rows of [dict get $sheet name], $total runs on $where, [dict get $options jobs] at a time"
    if {![dict get $options schematic]} {
        puts "specrun: the D1 balance is not checked, because an extracted netlist has no device currents"
    }
    if {$total} {
        next_run $options
        vwait ::specrun::done
    }
    set unmet [report $sheet $benches $options]
    if {[dict get $options schematic]} {
        puts ""
        puts [balance_summary]
    }
    set binding [llength [lmap row $rows {expr {[dict get $row stretch] ? [continue] : 1}}]]
    puts ""
    puts "specrun: [expr {$binding - $unmet}] of $binding binding rows met"
    return $unmet
}

# nproc follows OMP_NUM_THREADS, which CI sets to 1 for each ngspice.
proc specrun::number_of_cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    # An error inside an event handler would leave the runner waiting for
    # runs that never end, so it stops the runner.
    proc bgerror {message} {
        puts stderr "specrun: $message"
        exit 2
    }
    if {[catch {specrun::main $::argv} unmet]} {
        puts stderr "specrun: $unmet"
        exit 2
    }
    exit [expr {$unmet > 0}]
}
