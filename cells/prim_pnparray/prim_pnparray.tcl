lappend auto_path [file normalize [file join [file dirname [info script]] ../../magic]]
package require errwell

set root [file normalize [file join [file dirname [info script]] ../..]]
load prim_pnparray -silent
set array [errwell::pnparray {
    cell prim_pnparray_core
    device W3p40L3p40
    rows 3 columns 3
    active {E {{1 1}}}
    base B
    collector VSS
}]
errwell::place prim_pnparray_core

# PORTS IN THE TOP CELL
set index 1
foreach net {E B VSS} {
    lassign [dict get $array ports $net] x1 y1 x2 y2
    set layer [expr {$net eq "VSS" ? "metal1" : "metal2"}]
    errwell::rect $layer $x1 $y1 $x2 $y2
    errwell::pin $net $layer $x1 $y1 $x2 $y2
    port $net index $index
    incr index
}

select top cell
file mkdir [file join $root build gds]
gds write [file join $root build gds prim_pnparray.gds]
quit -noprompt
