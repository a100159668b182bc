#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set run_root [file join $root build tests sizing]
set size_script [file join $root sizing vref_size.tcl]
set overlay_script [file join $root tools overlay.tcl]
set cases [file join $root tests cases]

set hand_tolerance 1e-6
source [file join $root tests helpers.tcl]

proc near {value expected tolerance} {
    if {![string is double -strict $value] || !(abs($value - $expected) <= $tolerance * abs($expected))} {
        error "$value against $expected expected"
    }
    return $value
}

# LOADING
# The child gets the test's argv0, as a main program guarded on it would see when sourced here.
check source_quiet {
    set probe [interp create]
    $probe eval [list set argv0 $argv0]
    $probe eval {set argv {}; set argc 0}
    set snapshot {list [lsort [info globals]] [lsort [info commands]] [pwd]}
    set before [$probe eval $snapshot]
    set spaces [$probe eval {namespace children ::}]
    set status [catch {$probe eval [list source $size_script]} message]
    set after [$probe eval $snapshot]
    set added [$probe eval {namespace children ::}]
    interp delete $probe
    if {$status} {
        error "sourcing failed: $message"
    }
    set changes {}
    foreach kind {globals commands} old [lrange $before 0 1] new [lrange $after 0 1] {
        set extra {}
        foreach item $new {
            if {$item ni $old} {
                lappend extra $item
            }
        }
        if {[llength $extra]} {
            lappend changes "new $kind [join $extra { }]"
        }
    }
    if {[lindex $after 2] ne [lindex $before 2]} {
        lappend changes "working folder now [lindex $after 2]"
    }
    if {[lsort $added] ne [lsort [concat $spaces ::vrefsize]]} {
        lappend changes "namespaces now [join $added { }]"
    }
    if {[llength $changes]} {
        error "sourcing [file tail $size_script] ran something: [join $changes {; }]"
    }
    set result "sourcing adds namespace vrefsize and nothing else"
}

if {[catch {source $size_script} message]} {
    puts "FAIL source: $message"
    puts "sizing test: cannot go on without [file tail $size_script]"
    exit 1
}
set overlay_loaded [expr {![catch {source $overlay_script}]}]

# STACK RATIO
# Expected ratios from python3: math.exp(1.24e-3 / (n * 1.7 * 8.617333e-5)); bc -l gives 16.801879688404 for n 3.
foreach {count expected} {1 4743.223747853694 2 68.87106611526856 3 16.80187968841215} {
    check stack_ratio_hand_$count {
        set ratio [vrefsize::stack_ratio -1.24e-3 1.7 $count]
        near $ratio $expected $hand_tolerance
        format "slope -1.24 mV/K, m 1.7, N %d gives %.6f, hand %.6f" $count $ratio $expected
    }
}

check stack_ratio_limits_inside {
    set low [vrefsize::stack_ratio -1.24e-3 1.0 3]
    set high [vrefsize::stack_ratio -1.24e-3 3.99 3]
    format "m 1.0 gives %.4g and m 3.99 gives %.4g" $low $high
}

# Bad inputs
foreach {name slope m count fragments} {
    slope_positive  1.24e-3  1.7  3    {{slope 0.00124 V/K is not negative}}
    slope_zero      0        1.7  3    {{is not negative}}
    m_below_one     -1.24e-3 0.99 3    {{m = 0.99 lies outside 1 to 4}}
    m_at_four       -1.24e-3 4.0  3    {{m = 4.0 lies outside}}
    count_fraction  -1.24e-3 1.7  2.5  {{stack count '2.5' is not a positive whole number}}
    count_zero      -1.24e-3 1.7  0    {{stack count '0' is not a positive whole number}}
    count_negative  -1.24e-3 1.7  -3   {{stack count '-3'}}
    slope_garbled   -1.2e-3x 1.7  3    {{slope is not a number: '-1.2e-3x'}}
    m_garbled       -1.24e-3 1.7x 3    {{m is not a number: '1.7x'}}
    count_garbled   -1.24e-3 1.7  three {{count is not a number: 'three'}}
    count_missing   -1.24e-3 1.7  {}   {{count is not a number: ''}}
} {
    check stack_ratio_refuses_$name {
        set message [refused {vrefsize::stack_ratio $slope $m $count} $fragments]
        set result "refused: $message"
    }
}

# SLOPE FACTOR
# Expected from python3: dv / (2 * 8.617333e-5 * (t + 273.15)).
foreach {vlow vhigh temp expected} {
    0.40 0.50  27  1.9331198525016626
    0.30 0.415 125 1.6759005708592998
    0.50 0.585 -20 1.9482205616003079
} {
    check slope_factor_hand_$temp {
        set m [vrefsize::slope_factor $vlow $vhigh $temp]
        near $m $expected $hand_tolerance
        format "%.0f mV apart at %d C gives m %.6f, hand %.6f" [expr {1000 * ($vhigh - $vlow)}] $temp $m $expected
    }
}

check slope_factor_refuses_garbled {
    set message [refused {vrefsize::slope_factor 0.40 0.5o 27} {vhigh is not a number}]
    set result "refused: $message"
}

# WORST CORNER
foreach {name values mode corner} {
    ceiling_first  {ss 0.7 tt 0.5 ff 0.6} ceiling ss
    ceiling_last   {ff 0.6 tt 0.5 ss 0.7} ceiling ss
    floor_first    {tt 0.5 ss 0.7 ff 0.6} floor   tt
    floor_last     {ss 0.7 ff 0.6 tt 0.5} floor   tt
} {
    check worst_corner_$name {
        set worst [vrefsize::worst_corner $values $mode]
        if {[lindex $worst 0] ne $corner} {
            error "picked '$worst' from {$values}, expected $corner"
        }
        format "%s of {%s} is %s" $mode $values $worst
    }
}

foreach {name values mode fragments} {
    empty           {}                  ceiling {{no corner to search}}
    unknown_mode    {tt 0.5 ss 0.7}     max     {{unknown search 'max'}}
    garbled_last    {tt 0.5 fs 0.7x}    ceiling {{corner fs has no figure: '0.7x'}}
    garbled_first   {fs abc tt 0.5}     floor   {{corner fs has no figure: 'abc'}}
    nan_first       {fs nan tt 0.5}     ceiling {{corner fs}}
    nan_last        {tt 0.5 fs nan}     floor   {{corner fs}}
} {
    check worst_corner_refuses_$name {
        set message [refused {vrefsize::worst_corner $values $mode} $fragments]
        set result "refused: $message"
    }
}

# BOUNDS
# Supply current ceiling
foreach {name values corner} {
    worst_first {sf 0.7e-9 tt 0.5e-9 ff 0.6e-9} sf
    worst_last  {ff 0.6e-9 tt 0.5e-9 sf 0.7e-9} sf
    at_ceiling  {tt 0.5e-9 sf 0.8e-9}           sf
} {
    check ceiling_$name {
        lassign [vrefsize::check_ceiling $values] picked idd
        if {$picked ne $corner} {
            error "picked $picked at $idd A, expected $corner"
        }
        format "%s at %.4g A" $picked $idd
    }
}

check ceiling_just_past {
    set message [refused {vrefsize::check_ceiling {tt 0.5e-9 sf 0.8001e-9 ff 0.6e-9}} {{at sf} {0.8 nA ceiling}}]
    set result "refused: $message"
}

# M3 headroom
foreach {name values corner} {
    worst_first {fs 0.12 tt 0.3 ss 0.2}   fs
    worst_last  {tt 0.3 ss 0.2 fs 0.12}   fs
    at_floor    {tt 0.3 fs 0.100}         fs
} {
    check headroom_$name {
        lassign [vrefsize::check_headroom $values] picked vds
        if {$picked ne $corner} {
            error "picked $picked at $vds V, expected $corner"
        }
        format "%s at %.4g V" $picked $vds
    }
}

check headroom_just_past {
    set message [refused {vrefsize::check_headroom {tt 0.3 fs 0.0999 ss 0.2}} {{at fs} {100 mV floor}}]
    set result "refused: $message"
}

# Leakage budget
foreach {name values corner effect} {
    negative_first {ff -0.004 tt 0.001 fs 0.003}  ff -0.004
    negative_last  {fs 0.003 tt 0.001 ff -0.004}  ff -0.004
    positive_first {sf 0.002 ss -0.001}           sf 0.002
    positive_last  {ss -0.001 sf 0.002}           sf 0.002
    under_budget   {tt 0.001 fs 0.00499}          fs 0.00499
    under_negative {tt 0.001 fs -0.00499}         fs -0.00499
} {
    check leakage_$name {
        lassign [vrefsize::check_leakage $values] picked value
        if {$picked ne $corner || $value != $effect} {
            error "picked $picked at $value V, expected $corner at $effect V"
        }
        format "%s at %.4g V" $picked $value
    }
}

foreach {name values fragments} {
    at_budget       {tt 0.001 fs 0.005}   {{5.00 mV at fs} {not under 5 mV}}
    at_budget_below {fs -0.005 tt 0.001}  {{-5.00 mV at fs} {not under 5 mV}}
    garbled         {tt 0.001 fs 4.9mV}   {{corner fs has no figure: '4.9mV'}}
    empty           {}                    {{no corner to search}}
} {
    check leakage_refuses_$name {
        set message [refused {vrefsize::check_leakage $values} $fragments]
        set result "refused: $message"
    }
}

# ngspice prints nan for a vector it could not compute, and Tcl takes nan for a double.
check bounds_refuse_nan {
    set accepted {}
    foreach command {check_ceiling check_headroom check_leakage} good {0.5e-9 0.3 0.001} {
        foreach values [list [list fs nan tt $good] [list tt $good fs nan]] {
            if {![catch {vrefsize::$command $values} message]} {
                lappend accepted "$command {$values} gave {$message}"
            } elseif {[string first "fs" $message] < 0 && [string first "Not a Number" $message] < 0} {
                lappend accepted "$command {$values} refused for another reason: $message"
            }
        }
    }
    if {[llength $accepted]} {
        error [join $accepted "; "]
    }
    set result "every check refuses a nan figure"
}

# PARSERS
set point_27 "point temp=27 vref=1.2012 n1=0.9011 n2=0.6009 n3=0.3006 nc1=1.65 nc2=1.52 idd=5.1e-10 iss=5.09e-10 vref_low=1.20125 idd_low=5.11e-10"
set point_125 "point temp=125 vref=1.1994 n1=0.9402 n2=0.6801 n3=0.4203 nc1=1.70 nc2=1.58 idd=6.2e-10 iss=6.19e-10 vref_low=1.19941 idd_low=6.21e-10"
set point_cold "point temp=-20 vref=1.2000 n1=0.8810 n2=0.5620 n3=0.2430 nc1=1.61 nc2=1.49 idd=4.4e-10 iss=4.39e-10 vref_low=1.20002 idd_low=4.41e-10"
set settle_cold "settle temp=-20 vref=1.2001 n1=0.8811 n2=0.5621 n3=0.2431 nc1=1.61 nc2=1.49 idd=4.4e-10 iss=4.3e-10 drift=1.2e-05 band=4e-04"
set log [join [list "Circuit: * vref trial fs pw2nd 3.3 V" "" $point_27 $point_125 \
    "Doing analysis at TEMP = -20.000000 and TNOM = 27.000000" $settle_cold $point_cold \
    "early               =  1.20009e+00" "ngspice-42 done"] \n]

check points_good {
    set points [vrefsize::points $log]
    if {[lsort -real [dict keys $points]] ne {-20 27 125}} {
        error "temperatures [dict keys $points]"
    }
    near [dict get $points 27 vref] 1.2012 1e-12
    near [dict get $points 125 idd_low] 6.21e-10 1e-12
    near [dict get $points -20 n3] 0.2430 1e-12
    format "3 points, VREF %s V at 27 C, n3 %s V at -20 C" [dict get $points 27 vref] [dict get $points -20 n3]
}

check settles_good {
    set settles [vrefsize::settles $log]
    if {[dict keys $settles] ne {-20}} {
        error "temperatures [dict keys $settles]"
    }
    near [dict get $settles -20 drift] 1.2e-5 1e-12
    near [dict get $settles -20 iss] 4.3e-10 1e-12
    format "1 settle, drift %s V at -20 C" [dict get $settles -20 drift]
}

check records_good {
    set records [vrefsize::records $log point {temp vref}]
    near [dict get $records 125 vref] 1.1994 1e-12
    format "%d point records, VREF %s V at 125 C" [dict size $records] [dict get $records 125 vref]
}

# Garbled, missing and absent lines
foreach {name parser old new fragments} {
    point_garbled     points  vref=1.2012    vref=0.7x      {{garbled point line} vref=0.7x}
    point_nan         points  vref=1.2012    vref=nan       {{garbled point line} vref=nan}
    point_no_value    points  iss=5.09e-10   iss=           {{garbled point line}}
    point_missing     points  { iss=5.09e-10} {}            {{point line lacks iss}}
    point_none        points  point          pointed        {{no operating point was printed}}
    settle_garbled    settles drift=1.2e-05  drift=1.2e-05V {{garbled settle line}}
    settle_nan        settles drift=1.2e-05  drift=nan      {{garbled settle line}}
    settle_missing    settles { drift=1.2e-05} {}           {{settle line lacks drift}}
    band_missing      settles { band=4e-04} {}              {{settle line lacks band}}
} {
    check ${name}_refused {
        set text [string map [list $old $new] $log]
        set message [refused {vrefsize::$parser $text} $fragments]
        set result "refused: $message"
    }
}

# GUARD
set good_point {temp 27 vref 1.2 n1 0.9 n2 0.6 n3 0.3 nc1 1.65 nc2 1.52
                idd 1.0e-9 iss 1.0e-9 vref_low 1.2001 idd_low 1.002e-9}

proc guard_passes {record {balance 0.01}} {
    set problems [vrefsize::guard $record $balance]
    if {[llength $problems]} {
        error "problems: [join $problems {; }]"
    }
    return "no problems"
}

proc guard_finds {record fragment {balance 0.01}} {
    set problems [vrefsize::guard $record $balance]
    if {[llength $problems] != 1 || [string first $fragment [lindex $problems 0]] < 0} {
        error "expected one problem with '$fragment', got [llength $problems]: [join $problems {; }]"
    }
    return [lindex $problems 0]
}

check guard_good {
    guard_passes $good_point
}

check guard_jump_state {
    set record [dict merge $good_point {temp -20 vref 2.79 n1 2.09 n2 1.39 n3 0.69 vref_low 2.79}]
    set problems [vrefsize::guard $record]
    if {[llength $problems] != 3} {
        error "[llength $problems] problems: [join $problems {; }]"
    }
    foreach problem $problems device {m4 m5 m6} {
        if {[string first "$device drop 0.700 V" $problem] < 0} {
            error "expected the $device drop of 0.700 V, got '$problem'"
        }
    }
    join $problems "; "
}

# Just past each limit
foreach {name changes fragment} {
    n3_below        {vref 0.9499 n1 0.6499 n2 0.3499 n3 0.0499 vref_low 0.9499} {V(n3) 0.050 V outside}
    n3_above        {vref 1.7 n1 1.4 n2 1.1 n3 0.8 vref_low 1.7}               {V(n3) 0.800 V outside}
    m4_drop_wide    {vref 1.3001 vref_low 1.3001}                               {m4 drop 0.400 V outside}
    m6_drop_wide    {n3 0.1999}                                                 {m6 drop 0.400 V outside}
    m4_drop_zero    {vref 0.9 vref_low 0.9}                                     {m4 drop 0.000 V outside}
    m4_drop_reverse {vref 0.8999 vref_low 0.8999}                               {m4 drop -0.000 V outside}
    ground_low      {iss 0.9899e-9}                                             {against ground 9.899e-10 A}
    ground_high     {iss 1.0101e-9}                                             {against ground 1.01e-09 A}
    gmin_vref_up    {vref_low 1.20051}                                          {smaller gmin moves VREF by 0.00051 V}
    gmin_vref_down  {vref_low 1.19949}                                          {smaller gmin moves VREF by -0.00051 V}
    gmin_idd_up     {idd_low 1.0101e-9}                                         {moves the supply current}
    gmin_idd_down   {idd_low 0.9899e-9}                                         {moves the supply current}
    idd_zero        {idd 0 iss 0 idd_low 0}                                     {supply current 0 A is not positive}
    idd_negative    {idd -1e-10 iss -1e-10 idd_low -1e-10}                      {supply current -1e-10 A is not positive}
} {
    check guard_finds_$name {
        guard_finds [dict merge $good_point $changes] $fragment
    }
}

# Just inside each limit
foreach {name changes} {
    n3_above_floor  {vref 0.9501 n1 0.6501 n2 0.3501 n3 0.0501 vref_low 0.9501}
    n3_below_top    {vref 1.6999 n1 1.3999 n2 1.0999 n3 0.7999 vref_low 1.6999}
    m4_drop_inside  {vref 1.2999 vref_low 1.2999}
    ground_low      {iss 0.9901e-9}
    ground_high     {iss 1.0099e-9}
    gmin_vref_up    {vref_low 1.20049}
    gmin_vref_down  {vref_low 1.19951}
    gmin_idd_up     {idd_low 1.0099e-9}
    gmin_idd_down   {idd_low 0.9901e-9}
} {
    check guard_passes_$name {
        guard_passes [dict merge $good_point $changes]
    }
}

check guard_balance_wider {
    set record [dict merge $good_point {iss 0.98e-9}]
    guard_passes $record 0.03
    guard_finds $record "against ground" 0.01
    guard_finds [dict merge $good_point {iss 0.9699e-9}] "against ground" 0.03
    set result "2 % imbalance passes at 0.03 and fails at 0.01; 3.01 % fails at 0.03"
}

check guard_refuses_missing {
    set message [refused {vrefsize::guard [dict remove $good_point n3]} {n3}]
    set result "refused: $message"
}

# CHOICE OF SOURCE
set cold_jump [dict merge $good_point {temp -20 vref 2.79 n1 2.09 n2 1.39 n3 0.69 nc1 3.2 nc2 3.0 vref_low 2.79 idd_low 1.0e-9}]
set cold_good [dict merge $good_point {temp -20}]
set cold_settle {temp -20 vref 1.21 n1 0.91 n2 0.61 n3 0.31 nc1 1.7 nc2 1.55 idd 1.0e-9 iss 0.98e-9 drift 1e-5}

proc sources {chosen} {
    lmap pair $chosen {list [lindex $pair 0] [dict get [lindex $pair 1] source]}
}

check choose_transient_stands {
    set chosen [vrefsize::choose [dict create 27 $good_point -20 $cold_jump] [dict create -20 $cold_settle] bench]
    if {[sources $chosen] ne {{-20 tran} {27 op}}} {
        error "sources [sources $chosen]"
    }
    near [dict get [lindex $chosen 0 1] vref] 1.21 1e-12
    format "sources %s, VREF %s V at -20 C from the transient" [sources $chosen] [dict get [lindex $chosen 0 1] vref]
}

check choose_good_op_kept {
    set drifting [dict merge $cold_settle {drift 3e-4}]
    set chosen [vrefsize::choose [dict create -20 $cold_good 27 $good_point] [dict create -20 $drifting] bench]
    if {[sources $chosen] ne {{-20 op} {27 op}}} {
        error "sources [sources $chosen]"
    }
    format "sources %s" [sources $chosen]
}

check choose_drift_inside {
    set settle [dict merge $cold_settle {drift -1.99e-4}]
    set chosen [vrefsize::choose [dict create 27 $good_point -20 $cold_jump] [dict create -20 $settle] bench]
    if {[sources $chosen] ne {{-20 tran} {27 op}}} {
        error "sources [sources $chosen]"
    }
    format "drift -0.199 mV gives sources %s" [sources $chosen]
}

# Refusals
foreach {name settle fragments} [list \
    drift_high    [dict merge $cold_settle {drift 3e-4}]      {{guards failed in bench/fs} {-20 C:} {drifts by 0.0003 V}} \
    drift_low     [dict merge $cold_settle {drift -3e-4}]     {{-20 C:} {drifts by -0.0003 V}} \
    drift_limit   [dict merge $cold_settle {drift 2e-4}]      {{-20 C:} {drifts by 0.0002 V}} \
    imbalance     [dict merge $cold_settle {iss 0.9699e-9}]   {{-20 C:} {and the transient: supply}} \
    settle_jumped [dict merge $cold_settle {vref 2.8 n1 2.1}] {{-20 C:} {and the transient: m4 drop}} \
] {
    check choose_refuses_$name {
        set message [refused {vrefsize::choose [dict create 27 $good_point -20 $cold_jump] \
            [dict create -20 $settle] bench/fs} $fragments]
        set result "refused: $message"
    }
}

check choose_refuses_no_settle {
    set message [refused {vrefsize::choose [dict create 27 $good_point -20 $cold_jump] {} bench/fs} \
        {{-20 C: m4 drop 0.700 V}}]
    set result "refused: $message"
}

# BOX TC
# Expected from python3: 1e6 * spread / (v27 * 145); the -40 C and 150 C points lie outside the box.
foreach {name values expected} {
    peak_at_27   {-40 1.10 -20 1.2000 27 1.2012 125 1.1994 150 1.30} 10.33449309311392
    high_cold    {-40 1.30 -20 1.2009 27 1.2000 125 1.1990 150 1.10} 10.919540229885131
    high_hot     {-40 1.10 -20 1.1990 27 1.2000 125 1.2009 150 1.30} 10.919540229885131
} {
    check box_tc_$name {
        set points {}
        foreach {temp vref} $values {
            lappend points [list $temp [dict create vref $vref]]
        }
        set tc [vrefsize::box_tc $points]
        near $tc $expected $hand_tolerance
        format "%.6f ppm/K, hand %.6f" $tc $expected
    }
}

foreach {name values fragments} {
    no_27       {-20 1.2000 40 1.2012 125 1.1994}  {{no point at 27 C}}
    no_cold     {-5 1.2000 27 1.2012 125 1.1994}   {{do not reach -20 C and 125 C}}
    no_hot      {-20 1.2000 27 1.2012 115 1.1994}  {{do not reach -20 C and 125 C}}
} {
    check box_tc_refuses_$name {
        set points {}
        foreach {temp vref} $values {
            lappend points [list $temp [dict create vref $vref]]
        }
        set message [refused {vrefsize::box_tc $points} $fragments]
        set result "refused: $message"
    }
}

# JUNCTIONS
# Kit rule by hand: finger width W/nf, drain strips int((nf+1)/2), source strips int(nf/2)+1.
# nf 1, W 4: one strip each, 4 * 0.29 = 1.16 and 2 * 4.29 = 8.58.
# nf 4, W 10: 2.5 per finger, 2 drain and 3 source strips, 1.45, 2.175, 4 * 2.79 = 11.16, 6 * 2.79 = 16.74.
foreach {width fingers expected} {
    4  1 {ad 1.16 as 1.16 pd 8.58 ps 8.58}
    10 4 {ad 1.45 as 2.175 pd 11.16 ps 16.74}
} {
    check junctions_nf$fingers {
        set sizes [vrefsize::junctions $width $fingers]
        dict for {key value} $expected {
            if {[catch {near [dict get $sizes $key] $value 1e-9} message]} {
                error "$key $message"
            }
        }
        format "W %s nf %s gives ad %.6g as %.6g pd %.6g ps %.6g" $width $fingers {*}[lmap key {ad as pd ps} {dict get $sizes $key}]
    }
}

# WELL BOXES
# By hand with the sizing rules:
# M3 pwell, 24 fingers of L 0.5 in 4 rows of W 4: x 24 * 0.79 + 0.6 + 2.7 = 22.26, y 4 * 6 + 3 * 1.2 + 2.7 = 30.3.
# Stack pwell, 10 fingers in 1 row: x 10 * 0.79 + 3.3 = 11.2, y 6 + 2.7 = 8.7.
# A tub adds 2 um walls between pwells and 2 * (1.4 + 0.4) = 3.6 um each way, its
# deep nwell 1.4 um past the pwell and its nwell 0.4 um past that.
set m3_pwell {22.26 30.3}
set stack_pwell {11.2 8.7}
foreach {name script expected} {
    pwell_m3     {vrefsize::pwell_box 24 4 0.5 4}                                  {22.26 30.3}
    pwell_stack  {vrefsize::pwell_box 10 1 0.5 4}                                  {11.2 8.7}
    tub_m3       {vrefsize::tub_box [list $m3_pwell]}                              {25.86 33.9}
    tub_stack    {vrefsize::tub_box [list $stack_pwell $stack_pwell $stack_pwell]} {41.2 12.3}
    tub_tall_last  {vrefsize::tub_box [list $stack_pwell $m3_pwell]}               {39.06 33.9}
    tub_tall_first {vrefsize::tub_box [list $m3_pwell $stack_pwell]}               {39.06 33.9}
    area_tub_m3  {vrefsize::area_perimeter {25.86 33.9}}                           {876.654 119.52}
} {
    check well_$name {
        set got [eval $script]
        if {[llength $got] != 2} {
            error "got '$got'"
        }
        foreach value $got want $expected {
            near $value $want 1e-9
        }
        format "%.6g %.6g, hand %s" {*}$got $expected
    }
}

# OVERLAY
set params {unit_w 4 unit_l 0.5 stack_count 3 m3_fingers 24 m3_rows 4 stack_fingers 10 m3_tub vdd stack_tub vdd
            native_w 20 native_l 1 native_fingers 2 d1_model sky130_fd_pr__pnp_05v5_W3p40L3p40}
set dut_line "xdut vdd vref vss vref_trial"

# Overlay lines by instance name
proc overlay_lines {text} {
    set lines [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "*"} continue
        set tokens [regexp -all -inline {\S+} $line]
        set parameters [dict create]
        foreach token [lrange $tokens 4 end] {
            if {![regexp {^([a-z]+)=(\S+)$} $token -> key value]} {
                error "garbled token '$token' in '$line'"
            }
            dict set parameters $key $value
        }
        dict set lines [lindex $tokens 0] [dict create nodes [lrange $tokens 1 2] \
            model [lindex $tokens 3] parameters $parameters]
    }
    return $lines
}

proc expect_nodes {lines expected} {
    if {[lsort [dict keys $lines]] ne [lsort [dict keys $expected]]} {
        error "instances [dict keys $lines], expected [dict keys $expected]"
    }
    dict for {name nodes} $expected {
        if {[dict get $lines $name nodes] ne $nodes} {
            error "$name on [dict get $lines $name nodes], expected $nodes"
        }
    }
}

check overlay_port_and_inner_nets {
    set text [vrefsize::overlay $params pw2nd]
    set lines [overlay_lines $text]
    expect_nodes $lines {
        xwell_m3 {vref vdd} xtub_m3 {vss vdd}
        xwell_m4 {xdut.n1 vdd} xwell_m5 {xdut.n2 vdd} xwell_m6 {xdut.n3 vdd} xtub_stack {vss vdd}
    }
    if {[regexp -nocase {xdut\.(vref|vdd|vss)\M} $text port]} {
        error "the overlay names port $port"
    }
    dict for {name line} $lines {
        foreach node [dict get $line nodes] {
            if {$node ni {vref vdd vss} && ![regexp {^xdut\.(n1|n2|n3|nc1|nc2)$} $node]} {
                error "$name names node $node"
            }
        }
    }
    format "%d lines, ports bare and inner nets through xdut" [dict size $lines]
}

foreach model {pw2nd pw2dn} {
    check overlay_held_no_multiplier_$model {
        set lines [overlay_lines [vrefsize::overlay $params $model]]
        set held 0
        dict for {name line} $lines {
            if {[string match xwell_* $name]} {
                incr held
                if {[dict get $line model] ne "held_$model"} {
                    error "$name uses [dict get $line model]"
                }
                if {[dict exists $line parameters m]} {
                    error "$name carries m=[dict get $line parameters m]"
                }
            } elseif {[dict get $line model] ne "sky130_fd_pr__model__parasitic__diode_ps2dn"} {
                error "$name uses [dict get $line model]"
            }
        }
        format "%d held_%s lines without m=" $held $model
    }
}

check overlay_sizes {
    set lines [overlay_lines [vrefsize::overlay $params pw2nd]]
    foreach {name area perim} {
        xwell_m3   674.478  105.12
        xtub_m3    876.654  119.52
        xwell_m4   97.44    39.8
        xtub_stack 506.76   107.0
    } {
        near [dict get $lines $name parameters area] $area 1e-3
        near [dict get $lines $name parameters perim] $perim 1e-3
    }
    set result "areas and perimeters within 0.1 % of the hand boxes"
}

check overlay_m3_tub_inner {
    set lines [overlay_lines [vrefsize::overlay [dict merge $params {m3_tub nc2}] pw2nd]]
    expect_nodes $lines {
        xwell_m3 {vref xdut.nc2} xtub_m3 {vss xdut.nc2}
        xwell_m4 {xdut.n1 vdd} xwell_m5 {xdut.n2 vdd} xwell_m6 {xdut.n3 vdd} xtub_stack {vss vdd}
    }
    set result "M3 pwell and tub on xdut.nc2"
}

check overlay_m3_substrate {
    set lines [overlay_lines [vrefsize::overlay [dict merge $params {m3_tub substrate}] pw2nd]]
    expect_nodes $lines {xwell_m4 {xdut.n1 vdd} xwell_m5 {xdut.n2 vdd} xwell_m6 {xdut.n3 vdd} xtub_stack {vss vdd}}
    set result "no M3 well lines: [dict keys $lines]"
}

check overlay_stack_on_drains {
    set lines [overlay_lines [vrefsize::overlay [dict merge $params {stack_tub drain}] pw2nd]]
    expect_nodes $lines {
        xwell_m3 {vref vdd} xtub_m3 {vss vdd}
        xwell_m4 {xdut.n1 vref} xwell_m5 {xdut.n2 xdut.n1} xwell_m6 {xdut.n3 xdut.n2}
        xtub_m4 {vss vref} xtub_m5 {vss xdut.n1} xtub_m6 {vss xdut.n2}
    }
    set result "each stack device's pwell and tub on its drain"
}

check overlay_refuses_unknown_model {
    set message [refused {vrefsize::overlay $params pw2ps} {{unknown overlay model 'pw2ps'}}]
    set result "refused: $message"
}

check overlay_refuses_missing_key {
    set message [refused {vrefsize::overlay [dict remove $params stack_tub] pw2nd} {{parameter 'stack_tub' is missing}}]
    set result "refused: $message"
}

# A tub net that is no net of the reference, or a port in capitals, lands on an empty node through xdut.
check overlay_refuses_unknown_tub_net {
    set accepted {}
    foreach {key net} {m3_tub n9 m3_tub VDD stack_tub substrate} {
        if {![catch {vrefsize::overlay [dict merge $params [list $key $net]] pw2nd} message]} {
            set nodes [lmap {name line} [overlay_lines $message] {lindex [dict get $line nodes] 1}]
            lappend accepted "$key $net gives cathodes [lsort -unique $nodes]"
        } elseif {[string first $net $message] < 0} {
            lappend accepted "$key $net refused without naming it: $message"
        }
    }
    if {[llength $accepted]} {
        error [join $accepted "; "]
    }
    set result "every unknown tub net refused by name"
}

# OVERLAY AGAINST THE CHECKER
foreach {name changes} {
    tubs_on_vdd    {}
    m3_tub_inner   {m3_tub nc2}
    m3_substrate   {m3_tub substrate}
    stack_drains   {stack_tub drain}
} {
    check overlay_checker_accepts_$name {
        if {!$overlay_loaded || [info commands overlay::check] eq ""} {
            error "tools/overlay.tcl offers no overlay::check"
        }
        set trial [dict merge $params $changes]
        set bench "[vrefsize::dut_subckt $trial]\n$dut_line"
        set overlay [vrefsize::overlay $trial pw2nd sizing/vref_size.tcl]
        set nodes [overlay::check $overlay $bench $dut_line]
        format "%d nodes checked: %s" [llength $nodes] $nodes
    }
}

check overlay_checker_refuses_port {
    if {!$overlay_loaded || [info commands overlay::check] eq ""} {
        error "tools/overlay.tcl offers no overlay::check"
    }
    set bench "[vrefsize::dut_subckt $params]\n$dut_line"
    set overlay [vrefsize::overlay $params pw2nd]
    set index [string first xdut.n1 $overlay]
    set broken [string replace $overlay $index [expr {$index + 6}] xdut.vref]
    set message [refused {overlay::check $broken $bench $dut_line} {{node 'xdut.vref'}}]
    set result "refused: $message"
}

# OVERLAY FILE
# A stand-in for the overlay from the layout: the layout's instance names,
# sizes unlike the planned overlay's, a continued card and a model in capitals.
set drawn_params [vrefsize::baseline nc1 nc1 1]
set drawn_text {* Stand-in for the overlay from the layout
xwell_vref vref xdut.nc1 held_pw2nd area=901.5 perim=121.2
xwell_r3 xdut.r3 xdut.nc1 held_pw2nd area=899.7 perim=120.8
xwell_n1 xdut.n1 xdut.nc1 held_pw2nd area=240.1
+ perim=72.6
xwell_r4 xdut.r4 xdut.nc1 held_pw2nd area=238.3 perim=72.2
xwell_n2 xdut.n2 xdut.nc1 HELD_PW2ND area=241.6 perim=72.9
xwell_r5 xdut.r5 xdut.nc1 held_pw2nd area=237.4 perim=71.8
xwell_n3 xdut.n3 xdut.nc1 held_pw2nd area=242.0 perim=73.1
xwell_r6 xdut.r6 xdut.nc1 held_pw2nd area=236.9 perim=71.5
xtub_nc1 vss xdut.nc1 sky130_fd_pr__model__parasitic__diode_ps2dn area=4398 perim=266.4 m=1
}
set drawn_cards {
    {xwell_vref vref xdut.nc1 held_pw2nd area=901.5 perim=121.2}
    {xwell_r3 xdut.r3 xdut.nc1 held_pw2nd area=899.7 perim=120.8}
    {xwell_n1 xdut.n1 xdut.nc1 held_pw2nd area=240.1 perim=72.6}
    {xwell_r4 xdut.r4 xdut.nc1 held_pw2nd area=238.3 perim=72.2}
    {xwell_n2 xdut.n2 xdut.nc1 held_pw2nd area=241.6 perim=72.9}
    {xwell_r5 xdut.r5 xdut.nc1 held_pw2nd area=237.4 perim=71.8}
    {xwell_n3 xdut.n3 xdut.nc1 held_pw2nd area=242.0 perim=73.1}
    {xwell_r6 xdut.r6 xdut.nc1 held_pw2nd area=236.9 perim=71.5}
    {xtub_nc1 vss xdut.nc1 sky130_fd_pr__model__parasitic__diode_ps2dn area=4398 perim=266.4 m=1}
}

proc write_overlay {name text} {
    global run_root
    set path [file join $run_root overlay_file $name]
    write_text $path $text
    return $path
}

# The deck's lines that place a held or substrate diode
proc deck_overlay {deck} {
    lsearch -all -inline -regexp [split $deck \n] {\s(held_pw2nd|held_pw2dn|sky130_fd_pr__model__parasitic__diode_ps2dn)\s}
}

# The run must exit non-zero before any walk, with every fragment in its output and no parameters written.
proc windows_refused {arguments fragments} {
    global size_script run_root
    set out [file join $run_root overlay_file windows.params]
    file delete $out
    if {![catch {exec timeout 120 [info nameofexecutable] $size_script --windows {*}$arguments --out $out 2>@1} output]} {
        error "exit status 0: $output"
    }
    if {[file exists $out]} {
        error "wrote $out: $output"
    }
    if {[regexp -line {^windows } $output]} {
        error "walked before refusing: $output"
    }
    foreach fragment $fragments {
        if {[string first $fragment $output] < 0} {
            error "refused without '$fragment': $output"
        }
    }
    lindex [split $output \n] 0
}

# Refusals of the run
set absent_overlay [file join $run_root overlay_file absent.spice]
file delete $absent_overlay
foreach {name text fragments} {
    missing_file {} {{cannot read overlay file} absent.spice}
    garbled_card "xwell_n1 xdut.n1 xdut.nc1 held_pw2nd area=24o.1 perim=72.6\n" {{area '24o.1' is not a plain number}}
    other_model "xwell_n1 xdut.n1 xdut.nc1 sky130_fd_pr__diode_pw2nd_05v5 area=240.1 perim=72.6\n"
        {{subcircuit 'sky130_fd_pr__diode_pw2nd_05v5' is not one of held_pw2nd, held_pw2dn}}
    no_card "* nothing drawn yet\n" {{overlay holds no instance line}}
} {
    check windows_overlay_refuses_$name {
        set path [expr {$name eq "missing_file" ? $absent_overlay : [write_overlay $name.spice $text]}]
        set result "refused: [windows_refused [list --overlay $path] $fragments]"
    }
}

check windows_overlay_refuses_no_path {
    set result "refused: [windows_refused --overlay {{usage: tclsh sizing/vref_size.tcl --windows} {--overlay PATH}}]"
}

# Refusals of the cards
foreach {name old new fragments} {
    stray_continuation {xwell_vref } "+ area=1\nxwell_vref " {{continues no card}}
    garbled_parameter  {perim=71.5} {perim=71.5 wide}         {{garbled parameter 'wide'}}
    no_perim           {area=241.6 perim=72.9} {area=241.6}   {{no perim}}
    three_nodes        {xdut.r6 xdut.nc1} {xdut.r6 xdut.r5 xdut.nc1} {{3 nodes, a diode has 2}}
    not_an_instance    {xwell_r5 } {dwell_r5 }                {{not a subcircuit instance}}
    kit_diode          {xdut.r4 xdut.nc1 held_pw2nd} {xdut.r4 xdut.nc1 sky130_fd_pr__diode_pw2nd_05v5} {{'sky130_fd_pr__diode_pw2nd_05v5' is not one of}}
    port_through_dut   {xwell_vref vref} {xwell_vref xdut.vref} {{node 'xdut.vref' names port VREF}}
    no_such_net        {xdut.r6 xdut.nc1} {xdut.r7 xdut.nc1}  {{node 'xdut.r7' is touched by no device}}
    held_multiplier    {perim=121.2} {perim=121.2 m=2}        {{m=2 on held_pw2nd}}
    repeated_name      {xwell_r5 } {xwell_r4 }                {{instance name 'xwell_r4' used twice}}
} {
    check overlay_file_refuses_$name {
        set index [string first $old $drawn_text]
        if {$index < 0} {
            error "no '$old' in the stand-in"
        }
        set path [write_overlay $name.spice [string replace $drawn_text $index [expr {$index + [string length $old] - 1}] $new]]
        set message [refused {vrefsize::file_overlay $path $drawn_params pw2nd} [list {*}$fragments $path]]
        set result "refused: $message"
    }
}

check overlay_file_refuses_unknown_model {
    set path [write_overlay drawn.spice $drawn_text]
    set message [refused {vrefsize::file_overlay $path $drawn_params pw2ps} {{unknown overlay model 'pw2ps'}}]
    set result "refused: $message"
}

# Trial decks with the file
check overlay_file_deck_pw2nd {
    set vrefsize::overlay_cards [vrefsize::file_overlay [write_overlay drawn.spice $drawn_text] $drawn_params pw2nd]
    set deck [vrefsize::trial_deck $drawn_params {corner tt vdd 3.3 model pw2nd}]
    set placed [deck_overlay $deck]
    if {$placed ne [lmap card $drawn_cards {string trim $card}]} {
        error "the deck places:\n[join $placed \n]"
    }
    foreach line [split [vrefsize::overlay $drawn_params pw2nd] \n] {
        if {[string first $line $deck] >= 0} {
            error "the deck holds the planned card '$line'"
        }
    }
    if {[regexp {xwell_m[3-6]} $deck found]} {
        error "the deck names the planned instance $found"
    }
    format "%d cards of the file in the deck, continuation joined and HELD_PW2ND lowered; no planned card" [llength $placed]
}
set vrefsize::overlay_cards ""

check overlay_file_deck_pw2dn {
    set text [string map {"xdut.r6 xdut.nc1 held_pw2nd" "xdut.r6 xdut.nc1 held_pw2dn"} $drawn_text]
    set vrefsize::overlay_cards [vrefsize::file_overlay [write_overlay drawn_pw2dn.spice $text] $drawn_params pw2dn]
    set deck [vrefsize::trial_deck $drawn_params {corner fs vdd 3.3 model pw2dn}]
    set placed [deck_overlay $deck]
    set expected [lmap card $drawn_cards {string map {held_pw2nd held_pw2dn} [string trim $card]}]
    if {$placed ne $expected} {
        error "the deck places:\n[join $placed \n]"
    }
    if {[string first held_pw2nd $vrefsize::overlay_cards] >= 0 || [string first "held_pw2nd " $deck] >= 0} {
        error "held_pw2nd is left in the deck"
    }
    format "%d held_pw2dn cards, the one already held_pw2dn kept" [llength [lsearch -all $placed *held_pw2dn*]]
}
set vrefsize::overlay_cards ""

# The pwell probes name the planned overlay's instances, which the file does not have.
check overlay_file_deck_probes_by_net {
    set planned [vrefsize::trial_deck $drawn_params {corner tt vdd 3.3 model pw2nd temps {{125} {}}}]
    set vrefsize::overlay_cards [vrefsize::file_overlay [write_overlay drawn.spice $drawn_text] $drawn_params pw2nd]
    set drawn [vrefsize::trial_deck $drawn_params {corner tt vdd 3.3 model pw2nd temps {{125} {}}}]
    if {[string first v.xwell_m3.vsense $planned] < 0} {
        error "the planned deck probes no pwell"
    }
    if {[string first v.xwell_m3.vsense $drawn] >= 0} {
        error "the file's deck probes the planned instance xwell_m3"
    }
    foreach net {vref r3 n3 r6} {
        if {[string first v.xwell_$net.vsense $drawn] < 0} {
            error "the file's deck does not probe xwell_$net"
        }
    }
    if {[string first sink_3 $drawn] < 0} {
        error "the file's deck lost the sink probes"
    }
    set result "planned names in the planned deck, net names in the file's, sink probes in both"
}

check overlay_file_without_a_card_refused {
    set cards [vrefsize::file_overlay [write_overlay drawn.spice $drawn_text] $drawn_params pw2nd]
    set vrefsize::overlay_cards [join [lsearch -all -inline -not -regexp [split $cards \n] {^xwell_r5 }] \n]
    refused {vrefsize::trial_deck $drawn_params {corner tt vdd 3.3 model pw2nd temps {{125} {}}}} {{no card xwell_r5}}
    set result "an overlay without xwell_r5 refused"
}
set vrefsize::overlay_cards ""

check overlay_file_default_is_planned {
    set deck [vrefsize::trial_deck $drawn_params {corner tt vdd 3.3 model pw2nd}]
    set planned [split [vrefsize::overlay $drawn_params pw2nd] \n]
    if {[deck_overlay $deck] ne $planned} {
        error "the deck places:\n[join [deck_overlay $deck] \n]"
    }
    format "%d planned cards with no file" [llength $planned]
}

# 125 C LINE
foreach {name record expected} {
    operating_point {vref 0.7204 n1 0.5991 n2 0.4785 n3 0.3574 idd 5.12e-10 source op}
        {windows tt at 125 C: VREF 0.7204 V, V(n3) 0.3574 V, M4 0.1213 V, M5 0.1206 V, M6 0.1211 V, supply 0.5120 nA}
    transient {vref 0.7204 n1 0.5991 n2 0.4785 n3 0.3574 idd 5.12e-10 source tran}
        {windows tt at 125 C: VREF 0.7204 V, V(n3) 0.3574 V, M4 0.1213 V, M5 0.1206 V, M6 0.1211 V, supply 0.5120 nA, settled transient}
} {
    check hot_point_$name {
        set line [vrefsize::hot_point tt $record]
        if {$line ne $expected} {
            error "got '$line'"
        }
        set result $line
    }
}

# By hand: 25/15 of the step from 100 C to 115 C past 100 C.
check hot_point_carried {
    set points [list \
        [list 100 {vref 0.7200 n1 0.6100 n2 0.5000 n3 0.3900 idd 5.0e-10 source op}] \
        [list 115 {vref 0.7170 n1 0.6040 n2 0.4920 n3 0.3800 idd 5.1e-10 source op}]]
    set line [vrefsize::hot_point fs [vrefsize::window_point $points 125]]
    set expected "windows fs at 125 C: VREF 0.7150 V, V(n3) 0.3733 V, M4 0.1150 V, M5 0.1133 V, M6 0.1133 V, carried from 115 C"
    if {$line ne $expected} {
        error "got '$line'"
    }
    set result $line
}

# KIT DEVICES
proc device_values {line} {
    set values [dict create]
    foreach token [regexp -all -inline {\S+} $line] {
        if {[regexp {^([a-z]+)=(\S+)$} $token -> key value]} {
            dict set values $key $value
        }
    }
    return $values
}

check kit_device_multiplier {
    set lines [list \
        [vrefsize::kit_device xa d g s b sky130_fd_pr__nfet_g5v0d10v5 4 0.5 1 1 0] \
        [vrefsize::kit_device xb d g s b sky130_fd_pr__nfet_g5v0d10v5 96 0.5 24 4 1]]
    foreach junctions {0 1} {
        foreach line [split [vrefsize::dut_subckt $params $junctions] \n] {
            if {[regexp {^x} $line]} {
                lappend lines $line
            }
        }
    }
    foreach line $lines {
        if {![regexp {\sm=([0-9]+)(\s|$)} $line -> m]} {
            error "no m= in '$line'"
        }
        if {![regexp {\smult=([0-9]+)(\s|$)} $line -> mult] || $mult != $m} {
            error "mult= does not equal m= in '$line'"
        }
    }
    format "%d device lines, each with m= and an equal mult=" [llength $lines]
}

check kit_device_junctions {
    set line [vrefsize::kit_device xm4 vref vref n1 n1 sky130_fd_pr__nfet_g5v0d10v5 10 0.5 4 1 1]
    set values [device_values $line]
    set sizes [vrefsize::junctions 10 4]
    foreach key {ad as pd ps} {
        if {![dict exists $values $key]} {
            error "no $key= in '$line'"
        }
        near [dict get $values $key] [dict get $sizes $key] 1e-5
    }
    foreach {key value} {w 10 l 0.5 nf 4 m 1} {
        if {[dict get $values $key] != $value} {
            error "$key=[dict get $values $key] in '$line'"
        }
    }
    set result $line
}

check kit_device_bare {
    set line [vrefsize::kit_device xm4 vref vref n1 n1 sky130_fd_pr__nfet_g5v0d10v5 10 0.5 4 1 0]
    set values [device_values $line]
    foreach {key value} {ad 1e-6 as 1e-6 pd 0 ps 0} {
        if {[dict get $values $key] != $value} {
            error "$key=[dict get $values $key] in '$line'"
        }
    }
    set result $line
}

check dut_subckt_m3_body {
    set bodies {}
    foreach tub {vdd substrate} {
        set text [vrefsize::dut_subckt [dict merge $params [list m3_tub $tub]]]
        set m3 [lsearch -inline -regexp [split $text \n] {^xm3 }]
        lappend bodies $tub [lindex $m3 4]
        set values [device_values $m3]
        if {[dict get $values w] != 96 || [dict get $values nf] != 24 || [dict get $values m] != 4} {
            error "M3 is '$m3'"
        }
    }
    if {$bodies ne {vdd VREF substrate VSS}} {
        error "M3 bodies $bodies"
    }
    format "M3 body by tub: %s" $bodies
}

# PARAMETERS FILE
check read_params_good {
    set read [vrefsize::read_params [file join $cases sizing_good.params]]
    set expected [dict merge $params {stack_count 3 m3_tub nc2}]
    if {[lsort -stride 2 $read] ne [lsort -stride 2 $expected]} {
        error "read {$read}"
    }
    format "%d parameters read" [dict size $read]
}

check read_params_refuses_missing_file {
    set path [file join $cases sizing_absent.params]
    set message [refused {vrefsize::read_params $path} [list "no parameters file $path"]]
    set result "refused: $message"
}

check read_params_refuses_garbled_line {
    set message [refused {vrefsize::read_params [file join $cases sizing_garbled.params]} {{unreadable line 'unit_w 4 um'}}]
    set result "refused: $message"
}

check params_round_trip {
    file mkdir $run_root
    set path [file join $run_root round_trip.params]
    set written [dict merge $params {stack_count 3}]
    vrefsize::write_params $path $written
    set read [vrefsize::read_params $path]
    if {[lsort -stride 2 $read] ne [lsort -stride 2 $written]} {
        error "read back {$read}"
    }
    format "%d parameters written and read back" [dict size $read]
}

check params_round_trip_with_windows {
    file mkdir $run_root
    set path [file join $run_root round_trip_windows.params]
    set written [dict merge $params {stack_count 3 window_n3 0.03 window_drop 0.03 expect_temps {-20 27 150}}]
    foreach corner {tt ss ff sf fs} {
        foreach quantity {n3 m4 m5 m6} {
            dict set written expect_${quantity}_$corner {0.4 0.41 0.42}
        }
    }
    vrefsize::write_params $path $written
    set read [vrefsize::read_params $path]
    if {[dict get $read expect_temps] ne {-20 27 150} || [dict get $read expect_m6_fs] ne {0.4 0.41 0.42}} {
        error "read back [dict get $read expect_temps] and [dict get $read expect_m6_fs]"
    }
    format "%d parameters with the windows written and read back" [dict size $read]
}

check read_params_refuses_garbled_windows {
    file mkdir $run_root
    set path [file join $run_root garbled_windows.params]
    set lines {}
    foreach {text expected} {
        "expect_n3_tt 0.4,abc,0.5" "expect_n3_tt holds 'abc'"
        "expect_n3_tt 0.4,,0.5" "expect_n3_tt holds ''"
        "expect_n3_tt 0.4,nan" "expect_n3_tt holds 'nan'"
    } {
        set handle [open $path w]
        puts $handle $text
        close $handle
        lappend lines [refused {vrefsize::read_params $path} [list $expected]]
    }
    set result "refused: [join $lines {; }]"
}

check need_names_missing_key {
    vrefsize::need $params {unit_w native_w}
    set message [refused {vrefsize::need [dict remove $params native_w] {unit_w native_w d1_model}} \
        {{parameter 'native_w' is missing}}]
    set result "complete set passes; refused: $message"
}

check read_params_refuses_repeats_and_words {
    file mkdir $run_root
    set path [file join $run_root repeated.params]
    set handle [open $path w]
    puts $handle "unit_w 4\nunit_w 5"
    close $handle
    set first [refused {vrefsize::read_params $path} {{unit_w is given twice}}]
    set handle [open $path w]
    puts $handle "unit_w 4o"
    close $handle
    set second [refused {vrefsize::read_params $path} {{unit_w is not a number}}]
    set result "refused: $first; $second"
}

check dut_subckt_refuses_stack_count {
    set message [refused {vrefsize::dut_subckt [dict merge $params {stack_count 2}]} {{three stack devices, not 2}}]
    set result "refused: $message"
}

check records_refuse_repeated_temperature {
    set text "point temp=27 vref=0.7\npoint temp=27 vref=0.8"
    set message [refused {vrefsize::records $text point {temp vref}} {{two point lines at 27 C}}]
    set result "refused: $message"
}

# STUDY RANKING
set study_probe [interp create]
$study_probe eval [list set argv0 $argv0]
$study_probe eval {set argv {}; set argc 0}
$study_probe eval [list source [file join $root sizing vref_study.tcl]]

check better_counts_failed_walks_first {
    foreach {score best expected} {
        {0 3000} {1 200} 1
        {1 200} {0 3000} 0
        {0 300} {0 400} 1
        {0 400} {0 300} 0
        {2 100} {2 100} 0
    } {
        set got [$study_probe eval [list better $score $best]]
        if {$got != $expected} {
            error "better {$score} {$best} gave $got"
        }
    }
    set result "fewer failed walks win, then the lower worst TC, in both orders"
}

check over_limit_counts_each_pair {
    set figures {
        pw2nd {tt {tc 149} ss {tc 151} ff {tc 150} sf {tc 150.1} fs {tc 3000}}
        pw2dn {tt {tc 10} ss {tc 10} ff {tc 10} sf {tc 10} fs {tc 151}}
    }
    set got [vrefsize::over_limit $figures {pw2nd pw2dn}]
    if {$got != 4} {
        error "counted $got, not 4"
    }
    set result "150 ppm/C is within, 150.1 ppm/C is over"
}

check study_summary_picks_worst {
    set figures [dict create]
    foreach model {bare junctions pw2nd pw2dn} {
        foreach corner {tt ss ff sf fs} tc {100 300 120 110 200} effect {0.010 -0.030 0.002 0.001 0.020} {
            dict set figures $model $corner [dict create tc $tc vds 0.12 effect $effect]
        }
    }
    dict set figures pw2nd sf vds 0.101
    set text [$study_probe eval [list summary trial $figures]]
    foreach fragment {{trial pw2nd: worst TC 300 ppm/C at ss} {least M3 Vds 101.0 mV} {effect at fs and 125 C +20.00 mV, largest 30.00 mV at ss}} {
        if {[string first $fragment $text] < 0} {
            error "no '$fragment' in: $text"
        }
    }
    set result "worst TC, least Vds and largest effect found"
}
interp delete $study_probe

finish "sizing test"
