* Well overlay in the form that the sizing script writes, for the xdut vdd vref vss vref bench
xwell_m3 vref vref held_pw2nd area=700 perim=106
xsub_m3 vss vref sky130_fd_pr__model__parasitic__diode_ps2dn area=850 perim=120 m=1
xwell_m4 xdut.n1 vdd held_pw2nd area=97 perim=40
xwell_m5 xdut.n2 xdut.nc2 held_pw2dn area=97 perim=40
XWELL_M6 XDUT.N3 VDD HELD_PW2ND
+ AREA = 97 PERIM = 4e1
xsub_m1 vss xdut.nc1 sky130_fd_pr__model__parasitic__diode_ps2dn area=400 perim=80 m=1
