* prim_mirror ratio error at 1 uA

xdut IN OUT VSS prim_mirror
iin 0 feed 1u
vinmeter feed IN 0
ehold hold 0 IN 0 1
voutmeter hold OUT 0
vvss VSS 0 0

.control
op
let ok = 0

* GUARDS
* V(IN) is 0.80 V to 0.90 V over the five corners (ngspice on the schematic
* netlist, 2026-12-24). A gate voltage out of the window, an output current
* more than a factor of 4 off or currents that do not add up at VSS mean an
* open, shorted or unconverged device. A factor of 2 still prints, so the
* ratio row judges it.
let vin = v(in)
let iin = i(vinmeter)
let iout = i(voutmeter)
let iss = i(vvss)
let in_window = vin gt 0.3 and vin lt 2.5
let near = iout gt 1e-6 and iout lt 16e-6
let balanced = abs(iss - iin - iout) lt 1e-3 * iss
let ok = in_window and near and balanced

* FIGURES
if ok
  let ratio_err_pct = 100 * (iout / (4 * iin) - 1)
  print ratio_err_pct
else
  echo mirror guard failed
end
.endc

.end
