* zero state with direct kit pw2nd_05v5 instances
.include $ROOT/sizing/startup/wells_direct.spice
.include $ROOT/sizing/startup/zero_probe.spice

* M3'S PWELL DIODE
* The ammeter carries the current of the anode resistance, and [id] is the
* junction's own current.
.control
setplot op1
let value = i(vam_m3)
set terminal = $&value
let value = @d.xwell_m3.dsky130_fd_pr__diode_pw2nd_05v5[id]
set junction = $&value
echo "well_m3 terminal $terminal junction $junction"
.endc
.end
