* unit nfet_g5v0d10v5 diode in weak inversion

xunit GATE GATE 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vgate GATE 0 0.4

.control
dc vgate 0.40 0.50 0.10
let vgs = v(gate)
let id = -i(vgate)
if length(id) eq 2
  let unit_vgs_low = vgs[0]
  let unit_vgs_high = vgs[1]
  let unit_id_low = id[0]
  let unit_id_high = id[1]
  print unit_vgs_low
  print unit_vgs_high
  print unit_id_low
  print unit_id_high
end
.endc

.end
