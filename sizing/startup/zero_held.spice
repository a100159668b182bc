* zero state with the held overlay
.include $ROOT/sizing/startup/wells_held_probe.spice
.include $ROOT/sizing/startup/zero_probe.spice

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
