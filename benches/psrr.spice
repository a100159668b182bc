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
set slot = 1
foreach name $seed_names
  alterparam s_$name = $solved[$slot]
  let value = $slot + 1
  set slot = $&value
end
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
