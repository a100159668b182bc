lappend auto_path [file normalize [file join [file dirname [info script]] ../../magic]]
package require errwell

set root [file normalize [file join [file dirname [info script]] ../..]]
load prim_nstack -silent
set stack [errwell::nstack {
    cell prim_nstack_core
    w 2 l 1
    devices {
        {parallel 2 series 1 connect diode}
        {parallel 2 series 1 connect diode}
        {parallel 2 series 1 connect diode}
    }
    nets {TOP N1 N2 BOT}
    tubs {{net TUB devices {0 1 2}}}
    ring VSS
}]
errwell::place prim_nstack_core

# PORTS IN THE TOP CELL
errwell::top_ports $stack {TOP N1 N2 BOT TUB VSS} metal2 {TUB metal1 VSS metal1}
errwell::write_gds [file join $root build gds prim_nstack.gds]
quit -noprompt
