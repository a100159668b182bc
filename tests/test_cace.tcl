#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set run_root [file join $root build tests cace]
set cace [file join $root build venv bin cace]
source [file join $root tests helpers.tcl]

file delete -force $run_root
file mkdir $run_root

# Runs CACE on one row of a datasheet, with its runs under runs, and returns
# the exit status, the console and the run's folder. A hung CACE counts as
# failed after 15 minutes.
proc run_cace {datasheet row runs} {
    global root cace
    set status 0
    if {[catch {exec env ROOT=$root timeout 900 $cace $datasheet -s schematic -p $row --no-plot --no-progress-bar \
            --run-path $runs 2>@1} output details]} {
        set code [dict get $details -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set folders [lsort [glob -nocomplain -type d [file join $runs RUN_*]]]
    list $status $output [lindex $folders end]
}

# The per-corner figures of CACE's simulation summary, as corner -> value.
proc cace_figures {folder row figure} {
    set path [file join $folder parameters $row simulation_summary.csv]
    if {![file exists $path]} {
        error "no simulation summary $path"
    }
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "run,corner,$figure"} {
        error "summary header '[lindex $lines 0]'"
    }
    set figures [dict create]
    foreach line [lrange $lines 1 end] {
        if {![regexp {^run_\d+,(\w+),([-+0-9.eE]+)$} $line -> corner value] || ![string is double -strict $value]} {
            error "unread summary line '$line'"
        }
        dict set figures $corner $value
    }
    return $figures
}

if {![file executable $cace]} {
    puts "FAIL CACE is not installed at build/venv/bin/cace; make setup installs it"
    exit 1
}

# IDD ROW
set idd_run [run_cace [file join $root cace vref.yaml] idd [file join $run_root runs]]

check "CACE runs the idd row on the schematic and passes it" {
    lassign $idd_run status output folder
    if {$status != 0} {
        error "CACE exit $status: [string range $output end-3000 end]"
    }
    set summary [read_text [file join $folder summary.md]]
    if {![regexp -line {^\|[^|]*Supply current[^|]*\|.*\|\s*Pass\s*[^|]*\|\s*$} $summary row]} {
        error "no passing idd row in summary.md: $summary"
    }
    string trim $row
}

check "CACE gives idd at the five corners" {
    set figures [cace_figures [lindex $idd_run 2] idd idd_na]
    if {[lsort [dict keys $figures]] ne [lsort {tt ss ff sf fs}]} {
        error "corners [dict keys $figures]"
    }
    set figures
}

# CACE's summary keeps four digits, the runner prints six.
check "CACE and the spec runner agree on idd at every corner within 1%" {
    set figures [cace_figures [lindex $idd_run 2] idd idd_na]
    set status 0
    if {[catch {exec tclsh [file join $root tools specrun.tcl] --rows idd --out [file join $run_root specrun] 2>@1} output details]} {
        set status [lindex [dict get $details -errorcode] 2]
    }
    set problems {}
    dict for {corner value} $figures {
        if {![regexp -line "^  $corner 27 C 3.3 V\\s+(\\S+)\\s+pass\$" $output -> ours]} {
            lappend problems "the runner printed no idd at $corner (exit $status)"
        } elseif {abs($value - $ours) > 0.01 * $ours} {
            lappend problems "$corner: CACE $value, runner $ours nA"
        }
    }
    if {[llength $problems]} { error [join $problems "; "] }
    dict get $figures sf
}

# POST SCRIPT
# The script that CACE calls after each run, on logs of our own.
proc postprocess {conditions} {
    global root
    set python [file join $root build venv bin python]
    set code "import sys, json; sys.path.insert(0, sys.argv\[1\]); import vref_figures; print(json.dumps(vref_figures.postprocess({}, json.loads(sys.argv\[2\]))))"
    exec $python -c $code [file join $root cace scripts] $conditions 2>@1
}

proc conditions {simpath args} {
    global root
    set pairs [dict merge [dict create root $root simpath $simpath filename idd corner tt temperature 27 vdd 3.3] $args]
    set items {}
    dict for {key value} $pairs {
        lappend items "\"$key\": \"$value\""
    }
    return "\{[join $items {, }]\}"
}

check "the post script gives the runner's idd from a good log" {
    set log [file join $run_root specrun idd tt_27C_3.3V run.log]
    if {![file exists $log]} {
        error "no runner log $log"
    }
    set simpath [file join $run_root post_good]
    file mkdir $simpath
    file copy -force $log [file join $simpath ngspice_stdout.out]
    set output [postprocess [conditions $simpath]]
    set printed [exec env SIGNOFF_PROCESS=tt SIGNOFF_TEMP=27 SIGNOFF_VDD=3.3 tclsh [file join $root benches vref_figures.tcl] idd --log $log]
    if {![regexp {^idd_na = (\S+)$} $printed -> expected] || $output ne "{\"idd_na\": \[$expected\]}"} {
        error "$output against '$printed' from the figures script"
    }
    set output
}

check "the post script refuses a log with no point and a missing condition" {
    set simpath [file join $run_root post_empty]
    write_text [file join $simpath ngspice_stdout.out] "Note: nothing\n"
    refused {postprocess [conditions $simpath]} {no operating point was printed}
    refused {postprocess [conditions $simpath corner ""]} {the template gives no corner}
    refused {postprocess [conditions [file join $run_root post_absent]]} {no log}
}

# A FAILED RUN
# A copy of the datasheet whose templates include a deck that does not exist
# must end CACE with an error, not a pass.
check "CACE fails when the deck cannot run" {
    set copy [file join $run_root broken]
    file mkdir [file join $copy templates]
    set template [read_text [file join $root cace templates idd.sch]]
    set old "benches/CACE\\{filename\\}.spice"
    if {[string first $old $template] < 0} {
        error "the idd template has no deck include"
    }
    write_text [file join $copy templates idd.sch] [string map [list $old benches/absent.spice] $template]
    set sheet [read_text [file join $root cace vref.yaml]]
    foreach {old new} [list "root: .." "root: $root" "templates: cace/templates" "templates: [file join $copy templates]"] {
        if {[string first $old $sheet] < 0} {
            error "the datasheet has no '$old'"
        }
        set sheet [string map [list $old $new] $sheet]
    }
    write_text [file join $copy vref.yaml] $sheet
    lassign [run_cace [file join $copy vref.yaml] idd [file join $copy runs]] status output folder
    if {$status == 0} {
        error "CACE passed: [string range $output end-2000 end]"
    }
    format "CACE exit %d" $status
}

finish test_cace
