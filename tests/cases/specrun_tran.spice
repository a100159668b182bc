* vref supply deck whose transient ends with the supply off
vsupply supply 0 dc {vdd} pwl(0 {vdd} 1m {vdd} 2m 0)
.include $ROOT/benches/vref_dut.spice
.nodeset v(vref)=0.75 v(xdut.n1)=0.62 v(xdut.n2)=0.5 v(xdut.n3)=0.4 v(xdut.nc1)=1.1 v(xdut.nc2)=0.95

.control
option gmin=1e-18
op
let value = 1e9 * i(vddmeter)
echo "idd_na = $&value"

* The held overlay stopped transients at abstol 1e-16.
option abstol=1e-15
tran 0.1m 3m
.endc

.end
