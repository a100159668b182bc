v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -400 0 0 {name=MD1
L=4
W=10
nf=1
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
C {devices/lab_pin.sym} 320 -430 2 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -370 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -400 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 -400 0 0 {name=M1
L=4
W=10
nf=1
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
C {devices/lab_pin.sym} 470 -430 2 0 {name=l5 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 430 -400 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 470 -370 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 470 -400 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -400 0 0 {name=M2
L=4
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=4
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -430 2 0 {name=l9 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l10 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 620 -370 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -400 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 750 -400 0 0 {name=MD2
L=4
W=10
nf=1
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
C {devices/lab_pin.sym} 770 -430 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 730 -400 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 770 -370 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 770 -400 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 100 -500 0 1 {name=p1 lab=IN}
C {devices/lab_pin.sym} 100 -500 2 1 {name=lp1 sig_type=std_logic lab=IN}
C {devices/iopin.sym} 100 -460 0 1 {name=p2 lab=OUT}
C {devices/lab_pin.sym} 100 -460 2 1 {name=lp2 sig_type=std_logic lab=OUT}
C {devices/iopin.sym} 100 -420 0 1 {name=p3 lab=VSS}
C {devices/lab_pin.sym} 100 -420 2 1 {name=lp3 sig_type=std_logic lab=VSS}
