* tub to substrate diodes, anode on the substrate at 0.9 V reverse, and one with its anode lifted

varea area_cathode 0 0.9
xarea 0 area_cathode sky130_fd_pr__model__parasitic__diode_ps2dn area=1 perim=1e-6 m=1
vperim perim_cathode 0 0.9
xperim 0 perim_cathode sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-6 perim=1 m=1
vzero zero_cathode 0 0.9
xzero 0 zero_cathode sky130_fd_pr__model__parasitic__diode_ps2dn area=0 perim=1 m=1

* ANODE OFF THE SUBSTRATE
vlift_anode lift_anode 0 0.9
vlift_cathode lift_cathode 0 1.8
xlift lift_anode lift_cathode sky130_fd_pr__model__parasitic__diode_ps2dn area=850 perim=120 m=1

.control
op
let ps2dn_area = -i(varea)
let ps2dn_perim = -i(vperim)
let ps2dn_zero_area = -i(vzero)
let lifted_anode = i(vlift_anode)
let lifted_cathode = -i(vlift_cathode)
print ps2dn_area
print ps2dn_perim
print ps2dn_zero_area
print lifted_anode
print lifted_cathode
.endc
