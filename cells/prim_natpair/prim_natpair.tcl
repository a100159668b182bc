lappend auto_path [file normalize [file join [file dirname [info script]] ../../magic]]
package require errwell

set root [file normalize [file join [file dirname [info script]] ../..]]
load prim_natpair -silent
set pair [errwell::mirror {
    cell prim_natpair_core
    device nfet_05v0_nvt
    w 10 l 1
    mode pair
    pattern {DABD}
    groups {
        A {gate G1 source S1 drain D1}
        B {gate G2 source S2 drain D2}
    }
    body VSS
}]
errwell::place prim_natpair_core

# PORTS IN THE TOP CELL
errwell::top_ports $pair {D1 G1 S1 D2 G2 S2 VSS} metal3
errwell::write_gds [file join $root build gds prim_natpair.gds]
quit -noprompt
