* Held kit diodes for the well overlay
*
* Each kit diode model has about 1 nOhm on its anode, so an instance placed at a
* pwell net near 1 V resolves picoampere currents only to about 0.1 uA. Each
* subcircuit evaluates the kit diode with its anode at ground and copies its
* current, charge current included, from the cathode net into the anode net.

.subckt held_pw2nd a c area=1 perim=1
ebias bias 0 c a 1
vsense sense 0 0
xdiode sense bias sky130_fd_pr__diode_pw2nd_05v5 area={area} perim={perim} m=1
fcopy c a vsense 1
.ends held_pw2nd

.subckt held_pw2dn a c area=1 perim=1
ebias bias 0 c a 1
vsense sense 0 0
xdiode sense bias sky130_fd_pr__model__parasitic__diode_pw2dn area={area} perim={perim} m=1
fcopy c a vsense 1
.ends held_pw2dn
