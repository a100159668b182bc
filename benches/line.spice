* vref supply walk, 1.5 V to 5.0 V at the corner temperature

* WALK
* Up from 3.3 V to 5.0 V, then down from 3.3 V to 1.5 V, in 0.1 V steps.
.control
compose supplies values 3.3 3.4 3.5 3.6 3.7 3.8 3.9 4.0 4.1 4.2 4.3 4.4 4.5 4.6 4.7 4.8 4.9 5.0 3.2 3.1 3.0 2.9 2.8 2.7 2.6 2.5 2.4 2.3 2.2 2.1 2.0 1.9 1.8 1.7 1.6 1.5
let temps = 0 * supplies + $temp
let restart = 0 * supplies
let restart[18] = 1
.endc
.include $ROOT/benches/vref_walk.spice

.end
