* prim_natpair supply current beyond 20 pA as the reference's cascodes

xdut vdd inner middle middle gate inner VSS prim_natpair
vsupply supply 0 {vdd}
vddmeter supply vdd 0
vgate gate 0 0.9
isink inner VSS 20p
vvss VSS 0 0

.control
op
let idd = i(vddmeter)
set idd_first = "$&idd"

* SECOND POINT AT A SMALLER GMIN
* The first point's plot goes, so that a failed second point leaves no vectors.
destroy all
option gmin=1e-22
op
let ok = 0

* GUARDS
* A native at 20 pA has a negative Vgs, so the inner source sits above its
* 0.9 V gate (0.92 V to 1.01 V over the five corners, ngspice on the schematic
* netlist, 2026-12-24) and the middle node between it and the supply. The
* supply current must leave at VSS, and the point must not follow gmin.
let idd = i(vddmeter)
let iss = i(vvss)
let ordered = v(inner) gt 0.9 and v(middle) gt v(inner) and v(middle) lt v(vdd)
let balanced = abs(idd - iss) lt 0.01 * iss
let settled = abs(idd - $idd_first) lt 0.01 * idd
let ok = ordered and balanced and settled

* FIGURES
if ok
  let extra_pa = 1e12 * idd - 20
  print extra_pa
else
  echo natpair guard failed
end
.endc

.end
