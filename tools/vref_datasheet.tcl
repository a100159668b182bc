#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools benchrun.tcl]
source [file join $root benches vref_figures.tcl]

set corners {tt ss ff sf fs}
set base [file join $root build datasheet]

# RUNS
set figures [dict create]
set curves [dict create]
foreach corner $corners {
    foreach {bench temp} {tc 27 line 27 idd 27 idd 125} {
        set result [run_bench [file join $base $corner-$bench-$temp] $bench process $corner temp $temp]
        set printed [figures_of [dict get $result post]]
        if {[dict size $printed] == 0} {
            puts stderr "$bench at $corner and $temp C printed no figure: [dict get $result post]"
            exit 1
        }
        dict for {name value} $printed {
            dict set figures $corner $name@$temp $value
        }
        if {$bench eq "tc"} {
            set points [lsort -real -index 0 [lmap point [vrefbench::points [dict get $result log]] {
                list [dict get $point temp] [dict get $point vref]
            }]]
            dict set curves $corner $points
        }
    }
}

# TABLE
puts "| corner | VREF at -20 C (V) | VREF at 27 C (V) | VREF at 125 C (V) | VREF at 150 C (V) | tc_ppm | tc150_ppm | line_pct_v | idd_na at 27 C | idd_na at 125 C |"
puts "|---|---|---|---|---|---|---|---|---|---|"
foreach corner $corners {
    set points [dict get $curves $corner]
    set row [list $corner]
    foreach temp {-20 27 125 150} {
        lappend row [format %.4f [lindex [lsearch -exact -real -index 0 -inline $points $temp] 1]]
    }
    foreach key {tc_ppm@27 tc150_ppm@27 line_pct_v@27 idd_na@27 idd_na@125} format {%.0f %.0f %.4f %.3f %.1f} {
        lappend row [format $format [dict get $figures $corner $key]]
    }
    puts "| [join $row { | }] |"
}
