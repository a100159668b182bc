* vref output at {vdd} and the corner temperature, one mismatch sample a run

* POINT
.control
let temps = $temp
let supplies = 0
let restart = 0
.endc
.include $ROOT/benches/vref_walk.spice

.end
