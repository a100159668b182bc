v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pnp_05v5.sym} 200 -420 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l1 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 -390 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 360 -420 0 0 {name=Q2
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -450 0 1 {name=l4 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 340 -420 0 0 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 380 -390 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 520 -420 0 0 {name=Q3
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -450 0 1 {name=l7 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 500 -420 0 0 {name=l8 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 540 -390 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 200 -280 0 0 {name=Q4
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -310 0 1 {name=l10 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 180 -280 0 0 {name=l11 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 360 -280 0 0 {name=Q5
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -310 0 1 {name=l13 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 340 -280 0 0 {name=l14 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 380 -250 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 520 -280 0 0 {name=Q6
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -310 0 1 {name=l16 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 500 -280 0 0 {name=l17 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 540 -250 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 200 -140 0 0 {name=Q7
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l19 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l20 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 -110 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 360 -140 0 0 {name=Q8
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -170 0 1 {name=l22 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 340 -140 0 0 {name=l23 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 380 -110 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 520 -140 0 0 {name=Q9
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l25 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 500 -140 0 0 {name=l26 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 540 -110 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 80 -520 0 1 {name=p1 lab=E}
C {devices/iopin.sym} 80 -480 0 1 {name=p2 lab=B}
C {devices/iopin.sym} 80 -440 0 1 {name=p3 lab=VSS}
