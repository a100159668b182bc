v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=D1 dir=inout}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=G1 dir=inout}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=S1 dir=inout}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=D2 dir=inout}
L 4 100 -70 80 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=G2 dir=inout}
L 4 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=S2 dir=inout}
L 4 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=VSS dir=inout}
T {D1} -75 -74 0 0 0.2 0.2 {}
T {G1} -75 -34 0 0 0.2 0.2 {}
T {S1} -75 6 0 0 0.2 0.2 {}
T {D2} -75 46 0 0 0.2 0.2 {}
T {G2} 75 -74 0 1 0.2 0.2 {}
T {S2} 75 -34 0 1 0.2 0.2 {}
T {VSS} 75 6 0 1 0.2 0.2 {}
T {@symname} -40 -115 0 0 0.25 0.25 {}
T {@name} -40 95 0 0 0.2 0.2 {}
