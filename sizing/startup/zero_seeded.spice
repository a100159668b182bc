* zero state with the held overlay, seeded at the direct overlay's false point
.include $ROOT/sizing/startup/wells_held_probe.spice
.include $ROOT/sizing/startup/zero_probe.spice

* SEED
* The nodes of zero_direct.spice's operating point at ss, 27 C and 1.5 V.
.nodeset v(vref)=4.4e-7 v(xdut.n1)=1.4e-8 v(xdut.n2)=1.4e-8 v(xdut.n3)=1.4e-8
.nodeset v(xdut.nc1)=0.506 v(xdut.nc2)=0.274

* M3'S PWELL DIODE
.control
setplot op1
let value = i(vam_m3)
set terminal = $&value
let value = @d.xwell_m3.xdiode.dsky130_fd_pr__diode_pw2nd_05v5[id]
set junction = $&value
echo "well_m3 terminal $terminal junction $junction"
.endc
.end
