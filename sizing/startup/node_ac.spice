* impedance at VREF at the operating point
vsupply supply 0 dc {vdd}
.include $ROOT/sizing/startup/dut_probe.spice
.include $ROOT/sizing/startup/wells_held_probe.spice

* PROBE
* A 1 A ac current into VREF reads the node's impedance in ohms, and at 100 kHz
* each path's share of it reads that path's share of the node's capacitance.
iprobe 0 vref dc 0 ac 1

.control
optran 1 1 1 0 0 0
option gmin=1e-18
op
let value = v(vref)
set got_vref = $&value
let value = i(vddmeter)
set got_idd = $&value
ac dec 20 1e-5 1e5
let magnitude = abs(v(vref))
let resistance = magnitude[0]
let corner = resistance / sqrt(2)
meas ac pole when magnitude=$&corner fall=1
let top = length(frequency) - 1
let capacitance = 1 / (2 * pi * 1e5 * magnitude[top])
let tau = 1 / (2 * pi * pole)
let share_m2 = real(i(v.xdut.vm2_gate)[top])
let share_pw3 = real(i(vam_m3)[top])
let share_m3 = real(-i(v.xdut.vm3_drain)[top])
let share_m4 = real(i(v.xdut.vm4_drain)[top])
echo "node VREF $got_vref idd $got_idd R $&resistance pole $&pole C $&capacitance tau $&tau"
echo "node shares M2 gate $&share_m2 M3 pwell $&share_pw3 M3 $&share_m3 M4 $&share_m4"
.endc
.end
