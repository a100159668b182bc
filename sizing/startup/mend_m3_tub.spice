* start-up with M3's tub on VREF in place of nc2
.include $ROOT/sizing/startup/dut_plain.spice

* WELLS
xwell_m3 vref vref held_pw2nd area=842 perim=116.2
xtub_m3 vss vref sky130_fd_pr__model__parasitic__diode_ps2dn area=1064 perim=130.6 m=1
xwell_m4 xdut.n1 xdut.nc1 held_pw2nd area=207.4 perim=65.08
xwell_m5 xdut.n2 xdut.nc1 held_pw2nd area=207.4 perim=65.08
xwell_m6 xdut.n3 xdut.nc1 held_pw2nd area=207.4 perim=65.08
xtub_stack vss xdut.nc1 sky130_fd_pr__model__parasitic__diode_ps2dn area=973.2 perim=182.8 m=1

.include $ROOT/build/startup_study/study/startup_bench.spice
.end
