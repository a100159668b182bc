* supply at which VREF comes within 1% of its value at the full supply
vsupply supply 0 dc {vdd}
.include $ROOT/benches/vref_dut.spice

.control
optran 1 1 1 0 0 0
option gmin=1e-18
op
let value = v(supply)
set full = $&value
let value = v(vref)
set got_vref = $&value
let value = v(vref) * 0.99
set lower = $&value
dc vsupply $full 0 -0.002
meas dc lowest when v(vref)=$lower fall=1
echo "floor VREF $got_vref at $full V, within 1% down to $&lowest V"
.endc
.end
