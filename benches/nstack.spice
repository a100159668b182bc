* prim_nstack Vgs spread at 1 nA

xdut TOP N1 N2 BOT TUB VSS prim_nstack
itop 0 TOP 1n
vbot BOT 0 0
vtub TUB 0 {vdd}
vvss VSS 0 0

.control
op
let ok = 0

* VGS OF EACH DEVICE
let vgs = vector(3)
let vgs[0] = v(top) - v(n1)
let vgs[1] = v(n1) - v(n2)
let vgs[2] = v(n2) - v(bot)

* GUARDS
* A unit passes 0.5 nA at 0.11 V to 0.64 V over every corner from -20 C to 125 C,
* so a Vgs outside 0.05 V to 1.0 V means a shorted, open or unconverged device.
let in_window = vecmin(vgs) gt 0.05 and vecmax(vgs) lt 1.0
let balanced = abs(i(vbot) - 1e-9) lt 1e-11
let ok = in_window and balanced

* FIGURES
if ok
  let vgs_m1_mv = 1000 * vgs[0]
  let vgs_m2_mv = 1000 * vgs[1]
  let vgs_m3_mv = 1000 * vgs[2]
  let vgs_spread_mv = 1000 * (vecmax(vgs) - vecmin(vgs))
  print vgs_m1_mv
  print vgs_m2_mv
  print vgs_m3_mv
  print vgs_spread_mv
else
  echo nstack guard failed
end
.endc

.end
