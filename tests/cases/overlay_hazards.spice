* kit diodes placed directly at a pwell net, a kit diode of zero area, m on a held diode

* DIRECT AT 0.5 V
vanode_direct anode_direct 0 0.5
vcathode_direct cathode_direct 0 0.9
xdirect anode_direct cathode_direct sky130_fd_pr__diode_pw2nd_05v5 area=1000 perim=130 m=1

* HELD AT 0.5 V
vanode_held anode_held 0 0.5
vcathode_held cathode_held 0 0.9
xheld anode_held cathode_held held_pw2nd area=1000 perim=130

* ZERO AREA
vzero zero 0 2.5
xzero 0 zero sky130_fd_pr__diode_pw2nd_05v5 area=0 perim=50 m=1

* HELD WITH M
vanode_one anode_one 0 0.5
vcathode_one cathode_one 0 3.0
xone anode_one cathode_one held_pw2nd area=150 perim=50
vanode_two anode_two 0 0.5
vcathode_two cathode_two 0 3.0
xtwo anode_two cathode_two held_pw2nd area=150 perim=50 m=2

.control
op
let direct_anode = i(vanode_direct)
let direct_cathode = -i(vcathode_direct)
let held_anode = i(vanode_held)
let held_cathode = -i(vcathode_held)
let zero_area_pw2nd = -i(vzero)
let held_m1 = -i(vcathode_one)
let held_m2 = -i(vcathode_two)
print direct_anode
print direct_cathode
print held_anode
print held_cathode
print zero_area_pw2nd
print held_m1
print held_m2
.endc
