* PWELL DIODES HELD
.include $ROOT/benches/held.spice
vam_m3 vref a_m3 0
xwell_m3 a_m3 xdut.nc2 held_pw2nd area=842 perim=116.2
vam_m4 xdut.n1 a_m4 0
xwell_m4 a_m4 xdut.nc1 held_pw2nd area=207.4 perim=65.08
vam_m5 xdut.n2 a_m5 0
xwell_m5 a_m5 xdut.nc1 held_pw2nd area=207.4 perim=65.08
vam_m6 xdut.n3 a_m6 0
xwell_m6 a_m6 xdut.nc1 held_pw2nd area=207.4 perim=65.08

* TUBS
xtub_m3 vss xdut.nc2 sky130_fd_pr__model__parasitic__diode_ps2dn area=1064 perim=130.6 m=1
xtub_stack vss xdut.nc1 sky130_fd_pr__model__parasitic__diode_ps2dn area=973.2 perim=182.8 m=1
