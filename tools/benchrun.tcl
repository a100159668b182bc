set benchrun_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $benchrun_root tools toml.tcl]

# NGSPICE
# Runs deck in dir with one thread and a fixed seed, and returns the exit
# status and the log. ngspice reads .spiceinit from the working folder, so it
# runs from dir.
proc write_spiceinit {dir {init_lines {}}} {
    set init [open [file join $dir .spiceinit] w]
    puts $init "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1"
    foreach line $init_lines { puts $init $line }
    close $init
}

proc run_ngspice {dir deck {init_lines {}}} {
    write_spiceinit $dir $init_lines

    set here [pwd]
    cd $dir
    set status 0
    if {[catch {exec env OMP_NUM_THREADS=1 timeout 300 stdbuf -oL ngspice -b $deck >& run.log} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    cd $here

    set log [open [file join $dir run.log]]
    set text [read $log]
    close $log
    list $status $text
}

# BENCHES
# Runs one bench deck of the reference on plain ngspice in dir, as sign-off
# would feed it (kit models of the corner, the [spice] options of
# signoff/vref.toml, the temperature and {vdd}), then its figures script.
# Options: netlist, deck (the text, in place of benches/BENCH.spice), params,
# process, temp, vdd. Returns a dictionary with status, log, post_status and
# post (the figures script's output).
proc run_bench {dir bench args} {
    global benchrun_root
    set root $benchrun_root
    set options [dict merge [dict create netlist [file join $root build vref.spice] params [file join $root sizing vref.params] \
        process tt temp 27 vdd 3.3] $args]
    if {![dict exists $options deck]} {
        set handle [open [file join $root benches $bench.spice]]
        dict set options deck [read $handle]
        close $handle
    }
    set config [toml::read_file [file join $root signoff vref.toml]]
    if {![dict exists $config spice options]} {
        error "signoff/vref.toml has no \[spice\] options"
    }
    set spice_options [dict get $config spice options]

    file delete -force $dir
    file mkdir $dir
    set handle [open [file join $dir run.sp] w]
    puts $handle [compose_deck [dict get $options deck] [dict get $options process] [dict get $options temp] \
        [dict get $options vdd] [dict get $options netlist] $spice_options]
    close $handle
    # ngspice reads $ROOT in the decks' include paths from the environment.
    set ::env(ROOT) $root
    lassign [run_ngspice $dir run.sp] status log

    set post_status 0
    set command [list env SIGNOFF_DIR=$dir SIGNOFF_PROCESS=[dict get $options process] SIGNOFF_TEMP=[dict get $options temp] \
        SIGNOFF_VDD=[dict get $options vdd] tclsh [file join $root benches vref_figures.tcl] $bench --params [dict get $options params]]
    if {[catch {exec {*}$command 2>@1} post details]} {
        set code [dict get $details -errorcode]
        set post_status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    dict create status $status log $log post_status $post_status post $post
}

# DECKS
# The deck as sign-off feeds it: the title line, then the kit's models at the
# corner, the options, the temperature, {vdd} and the netlist.
proc compose_deck {deck process temp vdd netlist spice_options} {
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set lines [split $deck \n]
    set header [list [lindex $lines 0] \
        ".lib [file join $pdk_root sky130A libs.tech combined sky130.lib.spice] $process" \
        ".option $spice_options" ".temp $temp" ".param vdd=$vdd" ".include $netlist"]
    join [concat $header [lrange $lines 1 end]] \n
}

# The figures that a figures script printed, as name -> value.
proc figures_of {text} {
    set result [dict create]
    foreach {-> name value} [regexp -all -inline -line {^([a-z0-9_]+) = (\S+)$} $text] {
        dict set result $name $value
    }
    return $result
}
