* stand-in for prim_mirror: a resistor at IN, a controlled current into OUT and a stray path to ground
.subckt prim_mirror IN OUT VSS
rin IN VSS {rin}
gout OUT VSS IN VSS {gout}
rstray IN 0 {rstray}
.ends
