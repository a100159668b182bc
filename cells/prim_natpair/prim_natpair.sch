v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 300 -400 0 0 {name=MD1
L=1
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_05v0_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -430 2 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -370 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -400 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 450 -400 0 0 {name=M1
L=1
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_05v0_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -430 2 0 {name=l5 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 430 -400 0 0 {name=l6 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 470 -370 2 0 {name=l7 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 470 -400 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 600 -400 0 0 {name=M2
L=1
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_05v0_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -430 2 0 {name=l9 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l10 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 620 -370 2 0 {name=l11 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 620 -400 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 750 -400 0 0 {name=MD2
L=1
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_05v0_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 770 -430 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 730 -400 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 770 -370 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 770 -400 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 100 -500 0 1 {name=p1 lab=D1}
C {devices/lab_pin.sym} 100 -500 2 1 {name=lp1 sig_type=std_logic lab=D1}
C {devices/iopin.sym} 100 -460 0 1 {name=p2 lab=G1}
C {devices/lab_pin.sym} 100 -460 2 1 {name=lp2 sig_type=std_logic lab=G1}
C {devices/iopin.sym} 100 -420 0 1 {name=p3 lab=S1}
C {devices/lab_pin.sym} 100 -420 2 1 {name=lp3 sig_type=std_logic lab=S1}
C {devices/iopin.sym} 100 -380 0 1 {name=p4 lab=D2}
C {devices/lab_pin.sym} 100 -380 2 1 {name=lp4 sig_type=std_logic lab=D2}
C {devices/iopin.sym} 100 -340 0 1 {name=p5 lab=G2}
C {devices/lab_pin.sym} 100 -340 2 1 {name=lp5 sig_type=std_logic lab=G2}
C {devices/iopin.sym} 100 -300 0 1 {name=p6 lab=S2}
C {devices/lab_pin.sym} 100 -300 2 1 {name=lp6 sig_type=std_logic lab=S2}
C {devices/iopin.sym} 100 -260 0 1 {name=p7 lab=VSS}
C {devices/lab_pin.sym} 100 -260 2 1 {name=lp7 sig_type=std_logic lab=VSS}
