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
set order {TOP N1 N2 BOT TUB VSS}
set index 1
foreach net $order {
    lassign [dict get $stack ports $net] x1 y1 x2 y2
    set layer [expr {$net in {TUB VSS} ? "metal1" : "metal2"}]
    errwell::rect $layer $x1 $y1 $x2 $y2
    errwell::pin $net $layer $x1 $y1 $x2 $y2
    port $net index $index
    incr index
}

select top cell
file mkdir [file join $root build gds]
gds write [file join $root build gds prim_nstack.gds]
quit -noprompt
