* resistor stand-in for prim_nstack, one resistor per device and a leak from TOP to VSS
.subckt prim_nstack TOP N1 N2 BOT TUB VSS
rtop TOP N1 {rtop}
rmid N1 N2 {rmid}
rbot N2 BOT {rbot}
rleak TOP VSS {rleak}
.ends
