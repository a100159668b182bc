* PATHS INTO VREF
* Positive currents flow out of VREF, into M2's gate, into M4 and into M3's
* pwell diode, and into the stack's pwells. M3's drain current flows into
* VREF, and D1's into its emitter. A held diode's sense source carries the
* kit diode's current from its anode side, so its negative is the current
* from the overlay's anode net into the cathode net.
.control
let out_m3 = -i(v.xdut.vm3_drain)
let out_m2 = i(v.xdut.vm2_gate)
let out_m4 = i(v.xdut.vm4_drain)
let out_pw3 = -i(v.xwell_m3.vsense)
let into_stack = -i(v.xwell_m4.vsense) - i(v.xwell_m5.vsense) - i(v.xwell_m6.vsense)
let d1 = i(v.xdut.vd1_emitter)

* PEAK
let index = 0
let count = length(time)
let top = 0
let top_index = 0
while index < count
  if v(vref)[index] > top
    let top = v(vref)[index]
    let top_index = index
  end
  let index = index + 1
end
let peak = time[top_index]

* TRACE
echo "trace columns: time, V of vref n1 n3 nc1 nc2, A of out_m3 out_m2 out_m4 out_pw3 d1"
foreach at $ramp_now 10e-3 $&peak 100e-3 300e-3 $stop
  meas tran t_vref find v(vref) at=$at
  meas tran t_n1 find v(xdut.n1) at=$at
  meas tran t_n3 find v(xdut.n3) at=$at
  meas tran t_nc1 find v(xdut.nc1) at=$at
  meas tran t_nc2 find v(xdut.nc2) at=$at
  meas tran t_m3 find out_m3 at=$at
  meas tran t_m2 find out_m2 at=$at
  meas tran t_m4 find out_m4 at=$at
  meas tran t_pw3 find out_pw3 at=$at
  meas tran t_d1 find d1 at=$at
  echo "trace $at V $&t_vref $&t_n1 $&t_n3 $&t_nc1 $&t_nc2 A $&t_m3 $&t_m2 $&t_m4 $&t_pw3 $&t_d1"
end

* CHARGE
echo "charge columns: from, to, C of out_m3 out_m2 out_m4 out_pw3 into_stack d1"
let marks = vector(4)
let marks[0] = 0
let marks[1] = $ramp_now
let marks[2] = peak
let marks[3] = $stop
let span = 0
while span < 3
  let from = marks[span]
  let to = marks[span + 1]
  meas tran q_m3 integ out_m3 from=$&from to=$&to
  meas tran q_m2 integ out_m2 from=$&from to=$&to
  meas tran q_m4 integ out_m4 from=$&from to=$&to
  meas tran q_pw3 integ out_pw3 from=$&from to=$&to
  meas tran q_stack integ into_stack from=$&from to=$&to
  meas tran q_d1 integ d1 from=$&from to=$&to
  echo "charge $&from $&to C $&q_m3 $&q_m2 $&q_m4 $&q_pw3 $&q_stack $&q_d1"
  let span = span + 1
end
.endc
