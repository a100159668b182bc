* vref start-up from a supply ramp to {vdd}, with no initial condition on the DUT

* SUPPLY
* The operating point takes the dc value, the transient the ramp. The ramp's
* length is the parameter ramp, and vramp hands it to the control section.
.param ramp=1m
vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vramp ramp_length 0 {ramp}
.include $ROOT/benches/vref_dut.spice

.control
optran 1 1 1 0 0 0

* OPERATING POINT
* Unseeded, at the supply's dc value. The figures script guards it as it
* guards every point of the walk.
option gmin=1e-18
op
let value = v(supply)
set got_vdd = $&value
let value = v(vref)
set got_vref = $&value
let value = v(xdut.n1)
set got_n1 = $&value
let value = v(xdut.n2)
set got_n2 = $&value
let value = v(xdut.n3)
set got_n3 = $&value
let value = v(xdut.nc1)
set got_nc1 = $&value
let value = v(xdut.nc2)
set got_nc2 = $&value
let value = i(vddmeter)
set got_idd = $&value
let value = i(vssmeter)
set got_iss = $&value
let value = v(ramp_length)
set ramp_now = $&value
option gmin=1e-22
op
let value = v(vref)
set low_vref = $&value
let value = i(vddmeter)
set low_idd = $&value
echo "point $temp $got_vdd $got_vref $got_n1 $got_n2 $got_n3 $got_nc1 $got_nc2 $got_idd $got_iss $low_vref $low_idd"

* RAMP
* Transients with the held overlay stopped at abstol 1e-16 in one trial and
* ran at 1e-15. A stopped transient voids the run.
option gmin=1e-18
option abstol=1e-15
let value = $ramp_now + 0.6
set stop = $&value
tran 1m $stop
echo "transient $ramp_now $stop"
let index = 0
let count = length(time)
while index < count
  let at_time = time[index]
  let at_vref = v(vref)[index]
  echo "sample $&at_time $&at_vref"
  let index = index + 1
end
.endc

.end
