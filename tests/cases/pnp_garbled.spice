* prim_pnparray netlist cut off inside the fifth device
.subckt prim_pnparray E B VSS
XQ1 VSS B B sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ5 VSS B E sky130_fd_pr__pnp_05v5_W3p4
.ends
