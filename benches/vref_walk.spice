* vref operating point walk

* SUPPLY
* The source stands ahead of the DUT, in the order of the earlier walk. With
* it after the DUT, tc at ss and -20 C failed its gmin guard by 0.114 mV.
* The ac magnitude serves the psrr bench and leaves every other analysis alone.
.param supply_now={vdd}
vsupply supply 0 dc {supply_now} ac 1
.include $ROOT/benches/vref_dut.spice

* SEEDS
.param s_vref=0.75 s_n1=0.62 s_n2=0.5 s_n3=0.4 s_nc1=1.1 s_nc2=0.95
.nodeset v(vref)={s_vref} v(xdut.n1)={s_n1} v(xdut.n2)={s_n2} v(xdut.n3)={s_n3} v(xdut.nc1)={s_nc1} v(xdut.nc2)={s_nc2}
.ic v(vref)={s_vref} v(xdut.n1)={s_n1} v(xdut.n2)={s_n2} v(xdut.n3)={s_n3} v(xdut.nc1)={s_nc1} v(xdut.nc2)={s_nc2}

.control
* A point where gmin and source stepping fail must fail, so ngspice's
* transient fallback is switched off.
optran 1 1 1 0 0 0

* WALK
* The including deck composes temps and supplies for each point (a supply of
* 0 keeps its own) and restart, 1 where the seed returns to the first point's
* solution. A counter kept in a vector would be lost with the plot that holds
* it, so the index is a control variable.
set seed_vref = 0.75
set seed_n1 = 0.62
set seed_n2 = 0.5
set seed_n3 = 0.4
set seed_nc1 = 1.1
set seed_nc2 = 0.95
set index = 0
let value = length(temps)
set points = $&value
while $index < $points
  * ngspice refuses to index a vector of one element
  if $points > 1
    let restart_now = restart[$index]
    let temp_value = temps[$index]
    let supply_value = supplies[$index]
  else
    let restart_now = restart
    let temp_value = temps
    let supply_value = supplies
  end
  if restart_now > 0
    set seed_vref = $home_vref
    set seed_n1 = $home_n1
    set seed_n2 = $home_n2
    set seed_n3 = $home_n3
    set seed_nc1 = $home_nc1
    set seed_nc2 = $home_nc2
  end
  set temp_now = $&temp_value
  if supply_value > 0
    alterparam supply_now = $&supply_value
  end
  alterparam s_vref = $seed_vref
  alterparam s_n1 = $seed_n1
  alterparam s_n2 = $seed_n2
  alterparam s_n3 = $seed_n3
  alterparam s_nc1 = $seed_nc1
  alterparam s_nc2 = $seed_nc2
  reset
  set temp = $temp_now
  option gmin = 1e-18

  * SETTLING TRANSIENT
  * Below 27 C the seed first settles for 50 s, because Newton from a seed
  * 5 C warmer fell into a false state at fs. The transient only seeds the
  * operating point, and its abstol is looser because tighter ones stopped
  * transients with the held overlay.
  if $temp_now < 27
    destroy all
    option abstol = 1e-15
    tran 50m 50 uic
    option abstol = 1e-16
    let last = length(v(vref)) - 1
    let value = v(vref)[last]
    alterparam s_vref = $&value
    let value = v(xdut.n1)[last]
    alterparam s_n1 = $&value
    let value = v(xdut.n2)[last]
    alterparam s_n2 = $&value
    let value = v(xdut.n3)[last]
    alterparam s_n3 = $&value
    let value = v(xdut.nc1)[last]
    alterparam s_nc1 = $&value
    let value = v(xdut.nc2)[last]
    alterparam s_nc2 = $&value
    reset
    set temp = $temp_now
  end

  * OPERATING POINT
  destroy all
  let value = 1e3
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

  * SMALLER GMIN
  alterparam s_vref = $got_vref
  alterparam s_n1 = $got_n1
  alterparam s_n2 = $got_n2
  alterparam s_n3 = $got_n3
  alterparam s_nc1 = $got_nc1
  alterparam s_nc2 = $got_nc2
  reset
  set temp = $temp_now
  option gmin = 1e-22
  destroy all
  let value = 1e3
  op
  let value = v(vref)
  set low_vref = $&value
  let value = i(vddmeter)
  set low_idd = $&value

  * one line for benches/vref_figures.tcl, fields in this order
  echo "point $temp_now $got_vdd $got_vref $got_n1 $got_n2 $got_n3 $got_nc1 $got_nc2 $got_idd $got_iss $low_vref $low_idd"
  set seed_vref = $got_vref
  set seed_n1 = $got_n1
  set seed_n2 = $got_n2
  set seed_n3 = $got_n3
  set seed_nc1 = $got_nc1
  set seed_nc2 = $got_nc2
  if $index = 0
    set home_vref = $got_vref
    set home_n1 = $got_n1
    set home_n2 = $got_n2
    set home_n3 = $got_n3
    set home_nc1 = $got_nc1
    set home_nc2 = $got_nc2
  end
  let value = $index + 1
  set index = $&value
end
.endc
