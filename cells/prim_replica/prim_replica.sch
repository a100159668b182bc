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
N 320 -400 340 -400 {lab=BOT}
N 340 -400 340 -350 {lab=BOT}
N 320 -370 320 -350 {lab=BOT}
N 320 -350 340 -350 {lab=BOT}
N 200 -450 260 -450 {lab=TOP}
N 340 -350 400 -350 {lab=BOT}
N 520 -450 520 -430 {lab=REP}
N 460 -450 520 -450 {lab=REP}
N 460 -450 460 -400 {lab=REP}
N 460 -400 480 -400 {lab=REP}
N 520 -400 540 -400 {lab=REP}
N 540 -450 540 -400 {lab=REP}
N 520 -450 540 -450 {lab=REP}
N 520 -370 520 -350 {lab=REP}
N 520 -350 540 -350 {lab=REP}
N 540 -400 540 -350 {lab=REP}
N 540 -450 600 -450 {lab=REP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -400 0 0 {name=M1
L=0.5
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=2
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -400 0 0 {name=MR
L=0.5
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=2
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/iopin.sym} 200 -450 0 1 {name=p1 lab=TOP}
C {devices/iopin.sym} 400 -350 0 0 {name=p2 lab=BOT}
C {devices/iopin.sym} 200 -100 0 1 {name=p3 lab=TUB}
C {devices/iopin.sym} 600 -450 0 0 {name=p4 lab=REP}
C {devices/iopin.sym} 200 -60 0 1 {name=p5 lab=VSS}
