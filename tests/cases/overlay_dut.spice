* small reference for the overlay checks, with the ports and inner nets of vref
.subckt vref VDD VREF VSS
*.PININFO VDD:B VREF:B VSS:B
XM1 VDD nc2 nc1 VSS sky130_fd_pr__nfet_05v0_nvt L=1 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 nc1 VREF nc2 VSS sky130_fd_pr__nfet_05v0_nvt L=1 W=20 nf=2 mult=1 m=1
XM3 nc2 VREF VREF VREF sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 mult=80 m=80
XM4 VREF VREF N1 N1 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 mult=4 m=4
XM5 N1 N1 N2 N2 sky130_fd_pr__nfet_g5v0d10v5 L = 1 W = 4 nf = 1 mult=4 m=4
* n3 is reached only through continuation lines
XM6 N2 N2
+ N3 N3 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 mult=4 m=4
XD1 VSS VSS
* the emitter follows on the next line
+ N3 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
* XM9 N9 N9 N3 N3 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 mult=1 m=1
.ends

* SPARE CELL
.subckt spare N9 VSS
XR1 N9 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1 m=1
.ends
