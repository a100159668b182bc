* prim_mirror written by hand from kit devices, out_units units at OUT
.subckt prim_mirror IN OUT VSS
xa IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
xb OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m={out_units}
.ends
