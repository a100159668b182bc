* deck whose own lines print its figures
vsupply vdd 0 3.3
rload vdd out 1meg
rdown out 0 1meg
.tran 1u 10u
.meas tran out_avg avg v(out)
.measure tran out_max max v(out)
* echo commented_out = 1
.control
run
let half_v = v(out)[0] / v(vdd)[0]
let ratio = half_v
print half_v ratio
echo "half_pct = $&half_v"
echo nothing to read here
.endc
.end
