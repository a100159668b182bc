* vref supply walk, 1.5 V to 5.0 V at the corner temperature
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
* Up from 3.3 V to 5.0 V, then down from 3.3 V to 1.5 V, in 0.1 V steps.
.control
compose supplies values 3.3 3.4 3.5 3.6 3.7 3.8 3.9 4.0 4.1 4.2 4.3 4.4 4.5 4.6 4.7 4.8 4.9 5.0 3.2 3.1 3.0 2.9 2.8 2.7 2.6 2.5 2.4 2.3 2.2 2.1 2.0 1.9 1.8 1.7 1.6 1.5
let temps = 0 * supplies + $temp
let restart = 0 * supplies
let restart[18] = 1
.endc
.include $ROOT/benches/vref_walk.spice

.end
