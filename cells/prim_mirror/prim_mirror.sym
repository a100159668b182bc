v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=IN dir=inout}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=OUT dir=inout}
L 4 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=VSS dir=inout}
T {IN} -75 -34 0 0 0.2 0.2 {}
T {OUT} -75 6 0 0 0.2 0.2 {}
T {VSS} 75 -34 0 1 0.2 0.2 {}
T {@symname} -40 -75 0 0 0.25 0.25 {}
T {@name} -40 55 0 0 0.2 0.2 {}
