* PWELL DIODES AS DIRECT KIT INSTANCES
* Each anode sits behind a 0 V ammeter, which reads the current through the
* kit diode's anode resistance, the path that its [id] does not show.
vam_m3 vref a_m3 0
xwell_m3 a_m3 xdut.nc2 sky130_fd_pr__diode_pw2nd_05v5 area=842 perim=116.2 m=1
vam_m4 xdut.n1 a_m4 0
xwell_m4 a_m4 xdut.nc1 sky130_fd_pr__diode_pw2nd_05v5 area=207.4 perim=65.08 m=1
vam_m5 xdut.n2 a_m5 0
xwell_m5 a_m5 xdut.nc1 sky130_fd_pr__diode_pw2nd_05v5 area=207.4 perim=65.08 m=1
vam_m6 xdut.n3 a_m6 0
xwell_m6 a_m6 xdut.nc1 sky130_fd_pr__diode_pw2nd_05v5 area=207.4 perim=65.08 m=1

* TUBS
xtub_m3 vss xdut.nc2 sky130_fd_pr__model__parasitic__diode_ps2dn area=1064 perim=130.6 m=1
xtub_stack vss xdut.nc1 sky130_fd_pr__model__parasitic__diode_ps2dn area=973.2 perim=182.8 m=1
