* zero state with direct instances of the kit's pw2nd_05v5 at rs = 0
.include $ROOT/build/startup_study/study/wells_nors.spice
.include $ROOT/sizing/startup/zero_probe.spice

* M3'S PWELL DIODE
.control
setplot op1
let value = i(vam_m3)
set terminal = $&value
let value = @d.xwell_m3.dpw2nd_nors[id]
set junction = $&value
echo "well_m3 terminal $terminal junction $junction"
.endc
.end
