v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -10 -80 -10 {}
L 4 80 -50 100 -50 {}
L 4 80 -10 100 -10 {}
L 4 80 30 100 30 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=TOP dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=BOT dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=TUB dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=REP dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=VSS dir=inout}
T {TOP} -75 -54 0 0 0.2 0.2 {}
T {BOT} -75 -14 0 0 0.2 0.2 {}
T {TUB} 75 -54 0 1 0.2 0.2 {}
T {REP} 75 -14 0 1 0.2 0.2 {}
T {VSS} 75 26 0 1 0.2 0.2 {}
T {@symname} -40 -95 0 0 0.25 0.25 {}
T {@name} -40 75 0 0 0.2 0.2 {}
