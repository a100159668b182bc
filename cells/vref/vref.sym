v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -30 -80 -30 {}
L 4 80 0 100 0 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VDD dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=VREF dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout}
T {VDD} -75 -34 0 0 0.2 0.2 {}
T {VREF} 75 -4 0 1 0.2 0.2 {}
T {VSS} -75 26 0 0 0.2 0.2 {}
T {@symname} -40 -85 0 0 0.25 0.25 {}
T {@name} -40 65 0 0 0.2 0.2 {}
