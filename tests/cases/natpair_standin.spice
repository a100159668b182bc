* stand-in for prim_natpair: a resistor for each device, a leak from D1 to VSS, a stray path to ground and a current fed into S2
.subckt prim_natpair D1 G1 S1 D2 G2 S2 VSS
r1 D1 S1 {r1}
r2 D2 S2 {r2}
rleak D1 VSS {rleak}
rstray D1 0 {rstray}
ifeed VSS S2 {ifeed}
.ends
