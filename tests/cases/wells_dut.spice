* Netlist of the well script's test layout
.subckt wells_case VDD VREF VSS
r1 VREF inner 1e9
r2 inner nc1 1e9
r3 nc1 VSS 1e9
r4 VDD VSS 1e9
.ends wells_case
