* prim_pnparray emitter-base voltage at 1 nA

xdut E VSS VSS prim_pnparray
ie 0 E 1n
vvss VSS 0 0

.control
* A point where gmin and source stepping fail must fail, so the transient
* fallback is off.
optran 1 1 1 0 0 0

* OPERATING POINT
* ok is made in the constant plot first. When the point fails, its vectors
* are empty, every let on them fails, and ok stays 0.
destroy all
let ok = 0
op

* GUARDS
* The extracted cell sits at 495.9 mV to 498.3 mV over the five corners
* (signoff run of 2026-12-24), so a point outside 0.2 V to 0.9 V is a short,
* an open or a false state.
let vbe = v(e) - v(vss)
let in_window = vbe gt 0.2 and vbe lt 0.9
let balanced = abs(i(vvss) - 1e-9) lt 1e-11
let ok = in_window and balanced

* FIGURES
if ok
  let vbe_mv = 1000 * vbe
  print vbe_mv
else
  echo pnp guard failed
end
.endc

.end
