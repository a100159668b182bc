set root [file normalize [file join [file dirname [info script]] ..]]
set cases_file [file join $root tests cases library_cases.tcl]
set run_root [file join $root build tests library]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]
set seconds 120

set cases {
    nstack_missing_w
    nstack_missing_l
    nstack_missing_devices
    nstack_missing_nets
    nstack_missing_tubs
    nstack_missing_connect
    nstack_missing_cell
    ring_missing_net
    ring_missing_box
    ring_missing_kind
    nstack_w_garbled
    nstack_l_garbled
    nstack_parallel_zero
    nstack_parallel_word
    nstack_series_fraction
    nstack_connect_garbled
    nstack_device_not_dictionary
    nstack_net_count
    nstack_net_garbled
    nstack_net_repeated
    ring_box_three_numbers
    ring_box_garbled
    ring_box_under_1um
    ring_kind_xtap
    ring_width_garbled
    ring_width_under_min
    ring_net_garbled
    nstack_w_under_min
    nstack_w_at_min
    nstack_l_under_min
    nstack_l_at_min
    nstack_w_and_l_at_min
    ring_ptap_closed
    ring_ntap_closed
    ring_probe_finds_metal1_cut
    ring_probe_finds_tap_cut
    ring_probe_finds_li_cut
    ring_probe_finds_paint_inside
    ring_probe_finds_paint_outside
    ring_kit_nokit
    nstack_kit_nokit
    ring_marker
    nstack_ring_markers
    nstack_unequal_wide_first
    nstack_unequal_wide_last
    nstack_two_tubs_large_first
    nstack_two_tubs_large_last
    nstack_source_and_series_drc
    nstack_source_and_series_netlist
    drc_finds_seeded_error
    tub_check_finds_pwell_outside
    port_check_finds_moved_port
    netlist_check_finds_wrong_gate
    tubs_device_left_out
    tubs_out_of_order
    tubs_device_twice
    tubs_empty
    tubs_net_is_stack_net
    ring_net_is_stack_net
    ring_net_is_tub_net
    nstack_replica_not_dictionary
    nstack_replica_missing_device
    nstack_replica_missing_net
    nstack_replica_net_garbled
    nstack_replica_dummy_garbled
    nstack_rows_zero
    nstack_rows_word
    nstack_columns_zero
    replicas_unknown_device_past_end
    replicas_unknown_device_word
    replicas_device_twice
    replicas_device_twice_spelled
    replicas_net_is_stack_net
    replicas_net_is_tub_net
    replicas_net_is_ring_net
    replicas_net_repeated
    replicas_dummy_two_series
    columns_two_tubs
    columns_neither_right_nor_under
    nstack_rows_three
    nstack_replica_grid
    nstack_replica_dummy
    nstack_replica_grid_second_column
    nstack_replica_series_rows
    pwell_measure_finds_first_larger
    pwell_measure_finds_second_larger
    pwell_check_finds_bump
    netlist_check_finds_missing_dummy
    route_missing_taps
    route_channel_garbled
    route_tap_without_column
    route_tap_with_both
    route_span_falling
    route_layer_garbled
    route_tap_in_channel
    route_columns_too_close
    route_columns_at_pitch
    route_span_full
    route_narrow_span_first
    route_drawn_drc
    route_tracks_garbled
    route_over_columns_too_close
    route_over_drawn_drc
    route_over_landings_merged
}

# CASE SELECTION
if {[llength $argv] > 0} {
    set chosen $argv
} else {
    set chosen $cases
}

# PREREQUISITES
set missing {}
foreach tool {magic timeout} {
    if {[auto_execok $tool] eq ""} {
        lappend missing "no $tool on PATH"
    }
}
foreach needed [list $magicrc $cases_file] {
    if {![file readable $needed]} {
        lappend missing "cannot read $needed"
    }
}

# ONE MAGIC RUN PER CASE
proc run_case {name} {
    global cases cases_file run_root magicrc seconds missing
    if {$name ni $cases} {
        return "no such case"
    }
    if {[llength $missing] > 0} {
        return [join $missing ", "]
    }
    set folder [file join $run_root $name]
    file delete -force $folder
    file mkdir $folder
    set driver [open [file join $folder case.tcl] w]
    puts $driver [list set librarycase_name $name]
    puts $driver [list source $cases_file]
    close $driver

    set log [file join $folder magic.log]
    set here [pwd]
    cd $folder
    set status [catch {
        exec timeout $seconds magic -dnull -noconsole -rcfile $magicrc case.tcl \
            < /dev/null >& $log
    } message options]
    cd $here
    if {$status != 0} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set exit [lindex [dict get $options -errorcode] 2]
            if {$exit == 124} {
                return "Magic timed out after $seconds s (see $log)"
            }
            return "Magic exited with status $exit (see $log)"
        }
        return "Magic did not run: $message"
    }

    set channel [open $log]
    set lines [split [read $channel] "\n"]
    close $channel
    set results [lsearch -all -inline -regexp $lines "^LIBRARYCASE (pass|FAIL) [string map {. \\.} $name](:|$)"]
    if {[llength $results] != 1} {
        return "[llength $results] result lines for the case in $log"
    }
    set line [lindex $results 0]
    if {$line eq "LIBRARYCASE pass $name"} {
        return ""
    }
    if {[regexp "^LIBRARYCASE FAIL [string map {. \\.} $name]: (.*)$" $line -> why]} {
        return $why
    }
    return "unparsed result line: $line"
}

# REPORT
file mkdir $run_root
set passed 0
set failed 0
foreach name $chosen {
    set why [run_case $name]
    if {$why eq ""} {
        puts "pass $name"
        incr passed
    } else {
        puts "FAIL $name: $why"
        incr failed
    }
    flush stdout
}
puts "$passed passed, $failed failed"
exit [expr {$failed == 0 && $passed > 0 ? 0 : 1}]
