* SOLVER
.option reltol=1e-4 vntol=1e-9 abstol=1e-16 itl1=2000 itl6=2000

* DUT
vddmeter supply vdd 0
xdut vdd vref vss vref
vssmeter vss 0 0
.include $ROOT/benches/held.spice
