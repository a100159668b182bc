* SOLVER AND SUPPLY
* Device currents are saved so that each deck can read its own diodes in op1.
.option reltol=1e-4 vntol=1e-9 abstol=1e-16 itl1=2000 itl6=2000 savecurrents
.param ramp=1m
vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vddmeter supply vdd 0
xdut vdd vref vss vref
vssmeter vss 0 0

.control
optran 1 1 1 0 0 0

* OPERATING POINT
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
let value = @m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[id]
set got_m3 = $&value
let value = @m.xdut.xm4.msky130_fd_pr__nfet_g5v0d10v5[id]
set got_m4 = $&value
let value = @q.xdut.xd1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
set got_d1 = $&value
let value = @m.xdut.xm1.msky130_fd_pr__nfet_05v0_nvt[id]
set got_m1 = $&value
echo "currents M1 $got_m1 M3 $got_m3 M4 $got_m4 D1_emitter $got_d1"
option gmin=1e-22
op
let value = v(vref)
set low_vref = $&value
let value = i(vddmeter)
set low_idd = $&value
echo "point $temp $got_vdd $got_vref $got_n1 $got_n2 $got_n3 $got_nc1 $got_nc2 $got_idd $got_iss $low_vref $low_idd"

* RAMP
option gmin=1e-18
option abstol=1e-15
tran 1m 0.601
let last = length(time) - 1
let value = v(vref)[last]
set end_vref = $&value
let value = maximum(v(vref))
set top_vref = $&value
let value = @m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[id][last]
set end_m3 = $&value
let value = @m.xdut.xm4.msky130_fd_pr__nfet_g5v0d10v5[id][last]
set end_m4 = $&value
echo "ramp end at 0.601 s: VREF $end_vref, highest $top_vref, M3 $end_m3, M4 $end_m4"
.endc
