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
errwell::top_ports $array {E B VSS} metal2 {VSS metal1}
errwell::write_gds [file join $root build gds prim_pnparray.gds]
quit -noprompt
