* vref with its well overlay, between ammeters on its supply and ground
.include $ROOT/benches/held.spice
.include $ROOT/cells/vref/wells.spice

* SOLVER
* At fs and -20 C the bias is 0.2 pA, and Newton stopped converging with
* reltol under 1e-4 or abstol under 1e-16 A, while the second point at a
* smaller gmin still agreed within 0.06 mV. vntol is 10 uV, a tenth of the
* gmin guard, because with 1 nV the smaller-gmin point of cold points on the
* schematic failed to converge where 10 uV solves it.
.option reltol=1e-4 vntol=1e-5 abstol=1e-16 itl1=2000 itl6=2000

* DUT
* The including deck drives the node supply.
vddmeter supply vdd 0
xdut vdd vref vss vref
vssmeter vss 0 0
