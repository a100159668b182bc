#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set run_root [file join $root build tests specrun_tc]
source [file join $root tests helpers.tcl]
source [file join $root tools specrun.tcl]

file delete -force $run_root
file mkdir $run_root

source [file join $root tests cases specrun_cli.tcl]

# The runner's tc at tt against the figure that signoff reports for the same
# bench on the same schematic.
check "tc at tt agrees with signoff within 1%" {
    lassign [specrun_cli [list --rows tc --corners tt --out [file join $run_root tc]]] status output
    if {![regexp -line {^  tt 27 C 3.3 V\s+(\S+)\s+(pass|fail)$} $output -> ours]} {
        error "exit $status: $output"
    }
    # signoff sim exits with 1 because the row is missed, so its output is read
    # whatever its status.
    catch {exec signoff sim [file join $root signoff vref.toml] tc --schematic --corner tt --out [file join $run_root signoff_tc] 2>@1} signed
    if {![regexp -line {^row tc, [^:]*: (\S+) ppm/C} $signed -> theirs]} {
        error "signoff sim printed no tc row: $signed"
    }
    if {abs($ours - $theirs) > 0.01 * abs($theirs)} {
        error "specrun $ours against signoff $theirs ppm/C"
    }
    format "specrun %s, signoff %s ppm/C" $ours $theirs
}

finish "spec runner tc test"
