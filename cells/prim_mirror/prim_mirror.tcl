lappend auto_path [file normalize [file join [file dirname [info script]] ../../magic]]
package require errwell

set root [file normalize [file join [file dirname [info script]] ../..]]
load prim_mirror -silent
set mirror [errwell::mirror {
    cell prim_mirror_core
    device nfet_g5v0d10v5
    w 10 l 4
    mode mirror
    pattern {DBBABBD}
    gate IN source VSS
    groups {A {drain IN} B {drain OUT}}
    body VSS
}]
errwell::place prim_mirror_core

# PORTS IN THE TOP CELL
errwell::top_ports $mirror {IN OUT VSS} metal3
errwell::write_gds [file join $root build gds prim_mirror.gds]
quit -noprompt
