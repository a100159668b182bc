* vref temperature walk, -20 C to 150 C at {vdd}
.include $ROOT/benches/held.spice
.include $ROOT/cells/vref/wells_planned.spice

* SOLVER
* At fs and -20 C the bias is 0.2 pA, and Newton stopped converging with
* reltol under 1e-4 or abstol under 1e-16 A, while the second point at a
* smaller gmin still agreed within 0.06 mV.
.option reltol=1e-4 vntol=1e-9 abstol=1e-16 itl1=2000 itl6=2000

* SEEDS
.param s_vref=0.75 s_n1=0.62 s_n2=0.5 s_n3=0.4 s_nc1=1.1 s_nc2=0.95
.nodeset v(vref)={s_vref} v(xdut.n1)={s_n1} v(xdut.n2)={s_n2} v(xdut.n3)={s_n3} v(xdut.nc1)={s_nc1} v(xdut.nc2)={s_nc2}
.ic v(vref)={s_vref} v(xdut.n1)={s_n1} v(xdut.n2)={s_n2} v(xdut.n3)={s_n3} v(xdut.nc1)={s_nc1} v(xdut.nc2)={s_nc2}

* DUT
.param supply_now={vdd}
vsupply supply 0 {supply_now}
vddmeter supply vdd 0
xdut vdd vref vss vref
vssmeter vss 0 0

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
