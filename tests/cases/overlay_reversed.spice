* Deliberate test bug: held_pw2nd with its current copied from the anode into the cathode
.subckt held_pw2nd_reversed a c area=1 perim=1
ebias bias 0 c a 1
vsense sense 0 0
xdiode sense bias sky130_fd_pr__diode_pw2nd_05v5 area={area} perim={perim} m=1
fcopy a c vsense 1
.ends held_pw2nd_reversed

vanode anode 0 0.5
vcathode cathode 0 3.0
xreversed anode cathode held_pw2nd_reversed area=150 perim=50

.control
op
let reversed_pw2nd = -i(vcathode)
print reversed_pw2nd
.endc
