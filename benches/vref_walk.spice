* vref operating point walk

* SUPPLY
* The source stands ahead of the DUT, in the order of the earlier walk. With
* it after the DUT, tc at ss and -20 C failed its gmin guard by 0.114 mV.
* The ac magnitude serves the psrr bench and leaves every other analysis alone.
.param supply_now={vdd}
vsupply supply 0 dc {supply_now} ac 1
.include $ROOT/benches/vref_dut.spice

* SEEDS
* Every net of the block is seeded, the replica nets too, because at a few
* femtoamperes they hold no state of their own that Newton can find quickly.
.param s_vref=0.75 s_n1=0.62 s_n2=0.5 s_n3=0.4 s_nc1=1.1 s_nc2=0.95
+ s_r3=0.12 s_r4=0.06 s_r5=0.06 s_r6=0.06
.nodeset v(vref)={s_vref} v(xdut.n1)={s_n1} v(xdut.n2)={s_n2} v(xdut.n3)={s_n3} v(xdut.nc1)={s_nc1} v(xdut.nc2)={s_nc2}
+ v(xdut.r3)={s_r3} v(xdut.r4)={s_r4} v(xdut.r5)={s_r5} v(xdut.r6)={s_r6}
.ic v(vref)={s_vref} v(xdut.n1)={s_n1} v(xdut.n2)={s_n2} v(xdut.n3)={s_n3} v(xdut.nc1)={s_nc1} v(xdut.nc2)={s_nc2}
+ v(xdut.r3)={s_r3} v(xdut.r4)={s_r4} v(xdut.r5)={s_r5} v(xdut.r6)={s_r6}

.control
* A point where gmin and source stepping fail must fail, so ngspice's
* transient fallback is switched off.
optran 1 1 1 0 0 0

* WALK
* The including deck composes temps and supplies for each point (a supply of
* 0 keeps its own) and restart, 1 where the seed returns to the first point's
* solution. A counter kept in a vector would be lost with the plot that holds
* it, so the index and the seeds are control variables, the seeds a list in
* the order of seed_names.
set seed_names = ( vref n1 n2 n3 nc1 nc2 r3 r4 r5 r6 )
set seed_probes = ( vref xdut.n1 xdut.n2 xdut.n3 xdut.nc1 xdut.nc2 xdut.r3 xdut.r4 xdut.r5 xdut.r6 )
set seeds = ( 0.75 0.62 0.5 0.4 1.1 0.95 0.12 0.06 0.06 0.06 )
set home = ( $seeds )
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
    set seeds = ( $home )
  end
  set temp_now = $&temp_value
  if supply_value > 0
    alterparam supply_now = $&supply_value
  end
  set slot = 1
  foreach name $seed_names
    alterparam s_$name = $seeds[$slot]
    let value = $slot + 1
    set slot = $&value
  end
  reset
  set temp = $temp_now
  option gmin = 1e-18

  * OPERATING POINT
  * A probe of a failed analysis keeps the 1e3 put before it, which no guard
  * accepts.
  destroy all
  op
  set solved = ( )
  foreach probe $seed_probes
    let value = 1e3
    let value = v($probe)
    set solved = ( $solved $&value )
  end
  let value = 1e3
  let value = v(supply)
  set got_vdd = $&value
  let value = 1e3
  let value = i(vddmeter)
  set got_idd = $&value
  let value = 1e3
  let value = i(vssmeter)
  set got_iss = $&value

  * SMALLER GMIN
  * Only a solved point has a second one.
  set low_vref = 1000
  set low_idd = 1000
  if $solved[1] < 100
    set slot = 1
    foreach name $seed_names
      alterparam s_$name = $solved[$slot]
      let value = $slot + 1
      set slot = $&value
    end
    reset
    set temp = $temp_now
    option gmin = 1e-22
    destroy all
    op
    let value = 1e3
    let value = v(vref)
    set low_vref = $&value
    let value = 1e3
    let value = i(vddmeter)
    set low_idd = $&value
  end

  * one line for benches/vref_figures.tcl, fields in this order, and the
  * replica nets on a line of their own
  set got_vref = $solved[1]
  set got_n1 = $solved[2]
  set got_n2 = $solved[3]
  set got_n3 = $solved[4]
  set got_nc1 = $solved[5]
  set got_nc2 = $solved[6]
  echo "point $temp_now $got_vdd $got_vref $got_n1 $got_n2 $got_n3 $got_nc1 $got_nc2 $got_idd $got_iss $low_vref $low_idd"
  echo "replica $temp_now $solved[7] $solved[8] $solved[9] $solved[10]"

  * A failed point never seeds the next one.
  if $solved[1] < 100
    set seeds = ( $solved )
  end
  if $index = 0
    set home = ( $seeds )
  end
  let value = $index + 1
  set index = $&value
end
.endc
