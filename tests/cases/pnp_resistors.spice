* resistor stand-in for prim_pnparray, the emitter to VSS through rpath
.subckt prim_pnparray E B VSS
rpath E VSS {rpath}
.ends
