* prim_mirror netlist cut off inside the first device
.subckt prim_mirror IN OUT VSS
XM1 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2
XM2 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d1
.ends
