#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set run_root [file join $root build tests ringcheck]
set cases [file join $root tests cases]
source [file join $root tests helpers.tcl]
source [file join $root tools ringcheck.tcl]

file delete -force $run_root
file mkdir $run_root

# TEST LAYOUTS
proc draw {variant} {
    global run_root cases
    draw_layout [file join $cases ringcheck_layout.tcl] RING_ $variant $run_root
}

proc run_case {name gds {table ""}} {
    global run_root cases
    if {$table eq ""} {
        set table [file join $cases ringcheck_table.tcl]
    }
    ringcheck::check [dict create gds $gds cell ring_case table $table run [file join $run_root $name]]
}

# Each device's line must start with the given word
proc expect {result expected} {
    lassign $result failures lines
    set seen {}
    foreach {device word} $expected {
        set line [lsearch -inline -glob $lines "* $device: *"]
        if {$line eq ""} {
            error "no line for $device in {$lines}"
        }
        if {[lindex $line 0] ne $word} {
            error "$device: '$line', expected $word"
        }
        lappend seen $line
    }
    if {[llength $lines] != [llength $expected] / 2} {
        error "[llength $lines] lines for [expr {[llength $expected] / 2}] devices"
    }
    set wanted [llength [lsearch -all $expected FAIL]]
    if {$failures != $wanted} {
        error "$failures failures counted, $wanted expected"
    }
    join $seen "; "
}

proc table {name text} {
    global run_root
    set path [file join $run_root $name.tcl]
    write_text $path $text
    return $path
}

foreach variant {plain gap_side gap_corner ntap wrong_net block_only one_missing} {
    set layout($variant) [draw $variant]
}

# RINGS
check closed_rings_pass {
    expect [run_case plain $layout(plain)] {A PASS B PASS}
}

check gap_of_one_contact_pitch_fails {
    expect [run_case gap_side $layout(gap_side)] {A FAIL B PASS}
}

check gap_in_a_corner_fails {
    expect [run_case gap_corner $layout(gap_corner)] {A FAIL B PASS}
}

check ring_of_the_wrong_kind_fails {
    expect [run_case ntap $layout(ntap)] {A FAIL B PASS}
}

check ring_on_the_wrong_net_fails {
    set result [run_case wrong_net $layout(wrong_net)]
    set text [expect $result {A FAIL B PASS}]
    if {[string first "on OTHER, not VSS" $text] < 0} {
        error "no word of the net in '$text'"
    }
    set text
}

check block_ring_does_not_stand_in {
    expect [run_case block_only $layout(block_only)] {A FAIL B FAIL}
}

check one_missing_ring_in_either_table_order {
    set forward [expect [run_case one_missing $layout(one_missing)] {A PASS B FAIL}]
    set reversed [table reversed {
        set substrate VSS
        set rings {
            {device B find {cluster B} within 3.0 ring ptap net VSS}
            {device A find {cluster A} within 3.0 ring ptap net VSS}
        }
    }]
    set backward [expect [run_case one_missing_reversed $layout(one_missing) $reversed] {B FAIL A PASS}]
    set result "$forward | $backward"
}

# Two ptap rings on the bare substrate are one node through it, so nested
# rings on two nets cannot be drawn there; the choice is held on rectangles.
check innermost_of_two_rings_in_both_orders {
    set entry {from 0 within 30.0 hull 0}
    set device {{450 450 550 550}}
    set inner {{400 400 600 420} {400 580 600 600} {400 420 420 580} {580 420 600 580}}
    set outer {{300 300 700 320} {300 680 700 700} {300 320 320 680} {680 320 700 680}}
    set found {}
    foreach taps [list [concat $inner $outer] [concat $outer $inner]] {
        set ring [ringcheck::innermost $entry $device $taps 0.1]
        if {[lsort [dict get $ring rects]] ne [lsort $inner]} {
            error "chose [dict get $ring rects]"
        }
        lappend found [dict get $ring separation]
    }
    set result "the inner ring in both orders, [join $found { and }] units away"
}

# TABLE
check device_not_drawn_fails {
    set path [table undrawn {
        set substrate VSS
        set rings {
            {device A find {cluster A} within 3.0 ring ptap net VSS}
            {device C find {cluster C} within 3.0 ring ptap net VSS}
        }
    }]
    set text [expect [run_case undrawn $layout(plain) $path] {A PASS C FAIL}]
    if {[string first "not found" $text] < 0} {
        error "'$text' does not say that C is not found"
    }
    set text
}

check missing_table_refused {
    refused {run_case missing_table $layout(plain) [file join $run_root none.tcl]} {{cannot read ring table}}
}

check garbled_tables_refused {
    set messages {}
    foreach {name text fragment} {
        syntax        {set rings {}
                       set substrate [}                                           {missing close-bracket}
        no_rings      {set substrate VSS}                                         {sets no variable rings}
        empty         {set rings {}}                                              {holds no entry}
        odd_entry     {set rings {{device A find}}}                               {is not a dictionary}
        unknown_key   {set rings {{device A find {cluster A} within 3 ring ptap net VSS colour red}}} {unknown key 'colour'}
        no_net        {set rings {{device A find {cluster A} within 3 ring ptap}}} {has no net}
        bad_kind      {set rings {{device A find {cluster A} within 3 ring xtap net VSS}}} {neither ptap nor ntap}
        bad_within    {set rings {{device A find {cluster A} within 3o ring ptap net VSS}}} {is not a distance}
        within_inside {set rings {{device A find {cluster A} within 1 from 1 ring ptap net VSS}}} {is not beyond from}
        bad_find      {set rings {{device A find {gate A} within 3 ring ptap net VSS}}} {is not one of}
        twice         {set rings {{device A find {cluster A} within 3 ring ptap net VSS}
                                  {device A find {cluster B} within 3 ring ptap net VSS}}} {named twice}
    } {
        lappend messages [refused {ringcheck::read_table [table garbled_$name $text]} [list $fragment]]
    }
    set result "[llength $messages] garbled tables refused"
}

check missing_layout_refused {
    refused {run_case missing_layout [file join $run_root none.gds]} {{cannot read layout}}
}

# GEOMETRY
check merge_joins_abutting_tiles {
    set rects [ringcheck::merge_pass {{0 0 10 5} {10 0 20 5} {30 0 40 5}} 1 3 0 2]
    set rects [lsort $rects]
    if {$rects ne {{0 0 20 5} {30 0 40 5}}} {
        error "merged to $rects"
    }
    set result "abutting tiles join and a separate one stays"
}

check enclosure_of_a_square_with_and_without_a_gap {
    set window {0 0 100 100}
    set device {{45 45 55 55}}
    set closed {{20 20 80 25} {20 75 80 80} {20 25 25 75} {75 25 80 75}}
    set open {{20 20 80 25} {20 75 80 80} {20 25 25 75} {75 25 80 60} {75 61 80 75}}
    if {![ringcheck::encloses $closed $device $window]} {
        error "the closed square does not enclose"
    }
    if {[ringcheck::encloses $open $device $window]} {
        error "a square with a gap of 1 unit encloses"
    }
    set result "closed encloses, a 1 unit gap does not"
}

finish test_ringcheck
