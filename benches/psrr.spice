* vref supply rejection, 1 V ac on the supply at {vdd} dc

* POINT
.control
let temps = $temp
let supplies = 0
let restart = 0
.endc
.include $ROOT/benches/vref_walk.spice

* AC
* Seeded at the walk's guarded point, so the analysis linearises about it.
* 100 Hz is the twenty-first frequency of the sweep.
.control
alterparam s_vref = $got_vref
alterparam s_n1 = $got_n1
alterparam s_n2 = $got_n2
alterparam s_n3 = $got_n3
alterparam s_nc1 = $got_nc1
alterparam s_nc2 = $got_nc2
reset
set temp = $temp_now
option gmin = 1e-18
destroy all
ac dec 10 1 100k
let magnitude = mag(v(vref))
let value = magnitude[20]
set ac_vref = $&value
let magnitude = mag(v(supply))
let value = magnitude[20]
set ac_supply = $&value
let value = frequency[20]
let value = real(value)
set ac_frequency = $&value
echo "ac $ac_frequency $ac_supply $ac_vref"
.endc

.end
