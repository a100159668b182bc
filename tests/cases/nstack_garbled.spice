* prim_nstack netlist cut off inside the first device
.subckt prim_nstack TOP N1 N2 BOT TUB VSS
XM1 TOP TOP N1 N1 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2
XM2 N1 N1 N2 N2 sky130_fd_pr__nfet_g5v0d1
.ends
