* vref supply deck that ends with an ac analysis
vsupply supply 0 dc {vdd} ac 1
.include $ROOT/benches/vref_dut.spice
.nodeset v(vref)=0.75 v(xdut.n1)=0.62 v(xdut.n2)=0.5 v(xdut.n3)=0.4 v(xdut.nc1)=1.1 v(xdut.nc2)=0.95

.control
option gmin=1e-18
op
let value = 1e9 * i(vddmeter)
echo "idd_na = $&value"
ac dec 10 1 100k
.endc

.end
