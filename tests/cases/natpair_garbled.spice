* prim_natpair netlist cut off inside the first device
.subckt prim_natpair D1 G1 S1 D2 G2 S2 VSS
XM1 D1 G1 S1 VSS sky130_fd_pr__nfet_05v0_nvt L=1 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2
XM2 D2 G2 S2 VSS sky130_fd_pr__nfet_05v0_nv
.ends
