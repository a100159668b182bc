* held diodes against direct kit diodes with the anode at ground, 2.5 V reverse

* PW2ND_05V5
vanode_nd anode_nd 0 0.5
vcathode_nd cathode_nd 0 3.0
xheld_nd anode_nd cathode_nd held_pw2nd area=150 perim=50
vdirect_nd direct_nd 0 2.5
xdirect_nd 0 direct_nd sky130_fd_pr__diode_pw2nd_05v5 area=150 perim=50 m=1

* PW2DN
vanode_dn anode_dn 0 0.5
vcathode_dn cathode_dn 0 3.0
xheld_dn anode_dn cathode_dn held_pw2dn area=150 perim=50
vdirect_dn direct_dn 0 2.5
xdirect_dn 0 direct_dn sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=50 m=1

.control
op
let held_pw2nd = -i(vcathode_nd)
let held_pw2nd_anode = i(vanode_nd)
let direct_pw2nd = -i(vdirect_nd)
let held_pw2dn = -i(vcathode_dn)
let held_pw2dn_anode = i(vanode_dn)
let direct_pw2dn = -i(vdirect_dn)
print held_pw2nd
print held_pw2nd_anode
print direct_pw2nd
print held_pw2dn
print held_pw2dn_anode
print direct_pw2dn
.endc
