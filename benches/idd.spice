* vref supply current at {vdd} and the corner temperature

* POINT
.control
let temps = $temp
let supplies = 0
let restart = 0
.endc
.include $ROOT/benches/vref_walk.spice

.end
