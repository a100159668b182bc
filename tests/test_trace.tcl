#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set trace_script [file join $root sizing vref_trace.tcl]

set hand_tolerance 1e-6
source [file join $root tests helpers.tcl]

proc near {value expected tolerance} {
    if {![string is double -strict $value] || !(abs($value - $expected) <= $tolerance * abs($expected))} {
        error "$value against $expected expected"
    }
    return $value
}

if {[catch {source $trace_script} message]} {
    puts "FAIL source: $message"
    puts "trace test: cannot go on without [file tail $trace_script]"
    exit 1
}

# HAND TERMS
# Expected from python3: 8.617333e-5 * (t + 273.15), and m * vt * log((i / s) / (i3 / s3)).
check thermal_voltage_hand {
    set vt [vreftrace::thermal_voltage 27]
    near $vt 0.025864924999499998 $hand_tolerance
    format "VT %.6f V at 27 C" $vt
}

foreach {name m temp current units source source_units expected} {
    warm 1.655 27  1.095e-10 26 1.096e-10 124 0.06683252183008737
    cold 1.660 -20 2.0e-12   26 2.1e-12   124 0.054803860362793486
} {
    check drop_term_hand_$name {
        set drop [vreftrace::drop_term $m $temp $current $units $source $source_units]
        near $drop $expected $hand_tolerance
        format "%.6f V at %s C, hand %.6f V" $drop $temp $expected
    }
}

check vbe_term_hand {
    set vbe [vreftrace::vbe_term 0.562631 -20 2.2e-12 1.0942e-10]
    near $vbe 0.47740641238187664 $hand_tolerance
    format "%.6f V at -20 C, hand %.6f V" $vbe 0.47740641238187664
}

check ideality_hand {
    set n [vreftrace::ideality -0.02371 -0.12520 0.08540]
    near $n 1.1884074941451992 $hand_tolerance
    format "ideality %.4f" $n
}

# Just past the bounds
check current_just_above_zero {
    set drop [vreftrace::drop_term 1.655 27 1e-30 26 1e-30 124]
    format "1e-30 A is taken, %.4f V" $drop
}

foreach {name script fragments} {
    current_zero       {vreftrace::drop_term 1.655 27 0 26 1.1e-10 124}          {{current is 0, not above zero}}
    current_negative   {vreftrace::drop_term 1.655 27 -1e-30 26 1.1e-10 124}     {{current is -1e-30}}
    source_zero        {vreftrace::drop_term 1.655 27 1.1e-10 26 0.0 124}        {{source current is 0.0}}
    units_zero         {vreftrace::drop_term 1.655 27 1.1e-10 0 1.1e-10 124}     {{units is 0}}
    m_at_four          {vreftrace::drop_term 4.0 27 1.1e-10 26 1.1e-10 124}      {{m = 4.0 lies outside}}
    d1_current_zero    {vreftrace::vbe_term 0.44 27 0 1.1e-10}                   {{current is 0}}
    d1_reference_neg   {vreftrace::vbe_term 0.44 27 1.1e-10 -1.1e-10}            {{reference current is -1.1e-10}}
    absolute_zero      {vreftrace::thermal_voltage -273.15}                      {{not above absolute zero}}
    ideality_too_small {vreftrace::ideality 0.01 0.01 0.99e-4}                   {{under 0.1 mV}}
} {
    check refuses_$name {
        set message [refused $script $fragments]
        set result "refused: $message"
    }
}

# Garbled and missing inputs
foreach {name script fragments} {
    current_garbled    {vreftrace::drop_term 1.655 27 1.1e-10A 26 1.1e-10 124}   {{current is not a number: '1.1e-10A'}}
    current_empty      {vreftrace::drop_term 1.655 27 {} 26 1.1e-10 124}         {{current is not a number: ''}}
    current_nan        {vreftrace::drop_term 1.655 27 nan 26 1.1e-10 124}        {{current is not a number: 'nan'}}
    m_garbled          {vreftrace::drop_term 1.6x 27 1.1e-10 26 1.1e-10 124}     {{m is not a number: '1.6x'}}
    temp_garbled       {vreftrace::drop_term 1.655 27C 1.1e-10 26 1.1e-10 124}   {{temperature is not a number: '27C'}}
    d1_current_inf     {vreftrace::vbe_term 0.44 27 inf 1.1e-10}                 {{current is not a number: 'inf'}}
    fixed_not_forward  {vreftrace::vbe_term 1.2 27 1.1e-10 1.1e-10}              {{1.2 V, not a forward Vbe}}
    fixed_garbled      {vreftrace::vbe_term 0.4.4 27 1.1e-10 1.1e-10}            {{not a number: '0.4.4'}}
} {
    check refuses_$name {
        set message [refused $script $fragments]
        set result "refused: $message"
    }
}

# ROWS AND TOTALS
set sizes {m3 124 m4 26 m5 26 m6 26}
set warm {temp 27 vref 0.72795 n1 0.63109 n2 0.53425 n3 0.43744 nc2 0.88496
          i_m3 1.0961e-10 i_m4 1.0952e-10 i_m5 1.0948e-10 i_m6 1.0944e-10 i_d1 1.0942e-10}
set cold {temp -20 vref 0.71163 n1 0.62816 n2 0.54466 n3 0.46115 nc2 0.85730
          i_m3 2.2e-12 i_m4 2.19e-12 i_m5 2.18e-12 i_m6 2.17e-12 i_d1 2.16e-12}

check row_hand {
    set row [vreftrace::row $warm 1.655 0.437434 1.0942e-10 $sizes]
    set expected [vreftrace::drop_term 1.655 27 1.0952e-10 26 1.0961e-10 124]
    lassign [dict get $row m4] drop hand difference
    near $drop [expr {0.72795 - 0.63109}] 1e-9
    near $hand $expected 1e-12
    near $difference [expr {$drop - $hand}] 1e-12
    lassign [dict get $row d1] vbe expected_vbe
    near $expected_vbe 0.437434 1e-12
    format "M4 drop %.2f mV against %.2f mV" [expr {1000 * $drop}] [expr {1000 * $hand}]
}

check totals_split_d1 {
    set totals [vreftrace::totals [vreftrace::row $cold 1.660 0.562631 1.0942e-10 $sizes] \
        [vreftrace::row $warm 1.655 0.437434 1.0942e-10 $sizes]]
    near [dict get $totals vref] [expr {0.72795 - 0.71163}] 1e-9
    near [dict get $totals own] [expr {0.437434 - 0.562631}] 1e-9
    near [expr {[dict get $totals own] + [dict get $totals current]}] [lindex [dict get $totals d1] 1] 1e-9
    format "own slope %.2f mV, current %.2f mV" [expr {1000 * [dict get $totals own]}] [expr {1000 * [dict get $totals current]}]
}

foreach {name old new fragments} {
    lacks_current  {i_m4 1.0952e-10}  {}                 {{the point lacks i_m4}}
    garbled_node   {n1 0.63109}       {n1 0.63l09}       {{the point's n1 is not a number: '0.63l09'}}
    failed_point   {i_d1 1.0942e-10}  {i_d1 -5.1e-18}    {{current is -5.1e-18, not above zero}}
} {
    check row_refuses_$name {
        set record [string map [list $old $new] $warm]
        set message [refused {vreftrace::row $record 1.655 0.437434 1.0942e-10 $sizes} $fragments]
        set result "refused: $message"
    }
}

# GREATEST DEPARTURE
foreach {name values picked} {
    negative_last  {{M4 drop} 0.00316 {D1 Vbe} -0.01609} {D1 Vbe}
    negative_first {{D1 Vbe} -0.01609 {M4 drop} 0.00316} {D1 Vbe}
    positive_last  {{M5 drop} -0.003 {M6 drop} 0.0031}   {M6 drop}
    positive_first {{M6 drop} 0.0031 {M5 drop} -0.003}   {M6 drop}
} {
    check greatest_$name {
        lassign [vreftrace::greatest $values] name value
        if {$name ne $picked} {
            error "picked $name from {$values}, expected $picked"
        }
        format "%s at %+.2f mV" $name [expr {1000 * $value}]
    }
}

foreach {name values fragments} {
    empty    {}                             {{no term to compare}}
    garbled  {{M4 drop} 0.003 {D1 Vbe} x1}  {{term D1 Vbe has no figure: 'x1'}}
    nan      {{D1 Vbe} nan {M4 drop} 0.003} {{term D1 Vbe has no figure: 'nan'}}
} {
    check greatest_refuses_$name {
        set message [refused {vreftrace::greatest $values} $fragments]
        set result "refused: $message"
    }
}

# BOW FROM THE CHORD
# Chord through (-20, 0.7116) and (27, 0.7280): at 0 C it reads 0.7116 + 0.0164 * 20 / 47 = 0.718578723.
foreach {name curve temp distance} {
    above_chord  {27 0.7280 0 0.7220 -20 0.7116 10 0.7240}  0  0.003421276595744681
    below_chord  {-20 0.7116 0 0.7150 27 0.7280 10 0.7222}  0  -0.003578723404255319
} {
    check bow_$name {
        lassign [vreftrace::bow $curve] at value
        if {$at != $temp} {
            error "picked $at C, expected $temp C"
        }
        near $value $distance $hand_tolerance
        format "%+.3f mV at %s C" [expr {1000 * $value}] $at
    }
}

check bow_straight {
    lassign [vreftrace::bow {-20 0.70 0 0.72 27 0.747}] at value
    if {abs($value) > 1e-12} {
        error "a straight line bows by $value V"
    }
    set result "a straight line bows by nothing"
}

foreach {name curve fragments} {
    two_points {27 0.728 -20 0.712}           {{three points or more, got 2}}
    garbled    {27 0.728 0 0.72x -20 0.712}   {{value is not a number: '0.72x'}}
    bad_temp   {27 0.728 0C 0.72 -20 0.712}   {{temperature is not a number: '0C'}}
} {
    check bow_refuses_$name {
        set message [refused {vreftrace::bow $curve} $fragments]
        set result "refused: $message"
    }
}

# DECKS AND READING
check walk_deck_probes {
    set params [vrefsize::read_params [file join $root sizing trace before.params]]
    set deck [vreftrace::walk_deck $params tt bare]
    set count 0
    foreach line [split $deck \n] {
        if {[regexp {^echo "(point|settle) } $line]} {
            foreach field {i_m3 i_m4 i_m5 i_m6 i_d1 ib_d1} {
                if {[string first " $field=\$got_$field" $line] < 0} {
                    error "no $field in '$line'"
                }
            }
            incr count
        }
    }
    if {$count != 21} {
        error "$count echo lines, not 11 points and 10 settles"
    }
    set result "11 points and 10 settles carry the device currents"
}

check add_probes_refuses_foreign_deck {
    set message [refused {vreftrace::add_probes "* empty\n.end" {i_m3 @m.x[id]} 11} {{holds 0 and 0 current probes}}]
    set result "refused: $message"
}

set unit_log "unit temp=27 izero=9.546E-13 vlow=0.036431 vhigh=0.12206\nunit temp=-20 izero=1.956E-14 vlow=0.033366 vhigh=0.105775"

check unit_figures_good {
    set figures [vreftrace::unit_figures $unit_log tt {27 -20}]
    near [lindex [dict get $figures 27] 0] [vrefsize::slope_factor 0.036431 0.12206 27] 1e-12
    near [lindex [dict get $figures -20] 1] 0.033366 1e-12
    format "m %.3f at 27 C" [lindex [dict get $figures 27] 0]
}

foreach {name old new fragments} {
    missing_line {unit temp=-20} {unitx temp=-20} {{printed no line for -20 C}}
    garbled      vlow=0.036431   vlow=0.0364x1    {{garbled unit line}}
} {
    check unit_figures_refuses_$name {
        set text [string map [list $old $new] $unit_log]
        set message [refused {vreftrace::unit_figures $text tt {27 -20}} $fragments]
        set result "refused: $message"
    }
}

# RESUME
set resume_dir [file join $root build tests trace walk]
set resume_deck "* walk\n.end"
set resume_log "point temp=27 vref=0.7\npoint temp=25 vref=0.7\n"

check finished_walk_kept {
    write_text [file join $resume_dir deck.spice] "$resume_deck\n"
    write_text [file join $resume_dir run.log] $resume_log
    if {![vreftrace::finished $resume_dir $resume_deck 2]} {
        error "a finished walk with the same deck was not kept"
    }
    set result "a walk with both points and the same deck is kept"
}

foreach {name deck log count} [list \
    interrupted  $resume_deck       "point temp=27 vref=0.7\n" 2 \
    other_deck   "* other\n.end"    $resume_log                2 \
    more_points  $resume_deck       $resume_log                3] {
    check finished_refuses_$name {
        write_text [file join $resume_dir deck.spice] "$resume_deck\n"
        write_text [file join $resume_dir run.log] $log
        if {[vreftrace::finished $resume_dir $deck $count]} {
            error "kept"
        }
        set result "run again"
    }
}

check finished_refuses_missing_log {
    file delete [file join $resume_dir run.log]
    if {[vreftrace::finished $resume_dir $resume_deck 2]} {
        error "kept without a log"
    }
    set result "run again"
}

finish "trace test"
