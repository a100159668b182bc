* stand-in for prim_pnparray with no DC path from the emitter
.subckt prim_pnparray E B VSS
cpath E VSS 1p
.ends
