* vref temperature walk, -20 C to 150 C at {vdd}

* WALK
* Up from 27 C to 150 C, then down from 27 C to -20 C. compose reads 0 -5
* as a subtraction, so negative values are in parentheses.
.control
compose temps values 27 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125 130 135 140 145 150 25 20 15 10 5 0 (-5) (-10) (-15) (-20)
let supplies = 0 * temps
let restart = 0 * temps
let restart[26] = 1
.endc
.include $ROOT/benches/vref_walk.spice

.end
