v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -450 320 -430 {lab=TOP}
N 260 -450 320 -450 {lab=TOP}
N 260 -450 260 -400 {lab=TOP}
N 260 -400 280 -400 {lab=TOP}
N 320 -400 340 -400 {lab=N1}
N 340 -400 340 -350 {lab=N1}
N 320 -370 320 -350 {lab=N1}
N 320 -350 340 -350 {lab=N1}
N 320 -350 320 -330 {lab=N1}
N 260 -350 320 -350 {lab=N1}
N 260 -350 260 -300 {lab=N1}
N 260 -300 280 -300 {lab=N1}
N 320 -300 340 -300 {lab=N2}
N 340 -300 340 -250 {lab=N2}
N 320 -270 320 -250 {lab=N2}
N 320 -250 340 -250 {lab=N2}
N 320 -250 320 -230 {lab=N2}
N 260 -250 320 -250 {lab=N2}
N 260 -250 260 -200 {lab=N2}
N 260 -200 280 -200 {lab=N2}
N 320 -200 340 -200 {lab=BOT}
N 340 -200 340 -150 {lab=BOT}
N 320 -170 320 -150 {lab=BOT}
N 320 -150 340 -150 {lab=BOT}
N 200 -450 260 -450 {lab=TOP}
N 340 -350 400 -350 {lab=N1}
N 340 -250 400 -250 {lab=N2}
N 340 -150 400 -150 {lab=BOT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -400 0 0 {name=M1
L=1
W=4
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -300 0 0 {name=M2
L=1
W=4
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -200 0 0 {name=M3
L=1
W=4
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/iopin.sym} 200 -450 0 1 {name=p1 lab=TOP}
C {devices/iopin.sym} 400 -350 0 0 {name=p2 lab=N1}
C {devices/iopin.sym} 400 -250 0 0 {name=p3 lab=N2}
C {devices/iopin.sym} 400 -150 0 0 {name=p4 lab=BOT}
C {devices/iopin.sym} 200 -100 0 1 {name=p5 lab=TUB}
C {devices/iopin.sym} 200 -60 0 1 {name=p6 lab=VSS}
