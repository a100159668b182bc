lappend auto_path [file normalize [file join [file dirname [info script]] ../../magic]]
package require errwell

set root [file normalize [file join [file dirname [info script]] ../..]]
load prim_replica -silent
set stack [errwell::nstack {
    cell prim_replica_core
    w 4 l 0.5
    devices {{parallel 4 series 1 connect diode rows 2}}
    nets {TOP BOT}
    tubs {{net TUB devices {0}}}
    replicas {{device 0 net REP dummy 1}}
    ring VSS
}]
errwell::place prim_replica_core

# PORTS IN THE TOP CELL
errwell::top_ports $stack {TOP BOT TUB REP VSS} metal2 {TUB metal1 REP metal1 VSS metal1}
errwell::write_gds [file join $root build gds prim_replica.gds]
quit -noprompt
