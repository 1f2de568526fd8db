v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=p}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=n}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=conn}
C {devices/ipin.sym} -300 -210 0 0 {name=p4 lab=connb}
C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=vddi}
C {devices/iopin.sym} -300 -150 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MP1 W=1.68 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=p}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=n}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l3 lab=sp}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l4 lab=vddi}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=MN1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=p}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=n}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=sn}
C {devices/lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
T {cross, n to p
L = 20 um, the kit's longest bin;
W 0.42 / 1.68 um, the units' 1:4:
4.2% of a unit's W/L, -1 uS,
0.01 gm at every corner (R8)} -40 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -60 0 0 {name=MP2 W=1.68 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=n}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l10 lab=p}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l11 lab=sp}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l12 lab=vddi}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 60 0 0 {name=MN2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l13 lab=n}
C {devices/lab_pin.sym} 280 60 0 0 {name=l14 lab=p}
C {devices/lab_pin.sym} 320 90 0 0 {name=l15 lab=sn}
C {devices/lab_pin.sym} 320 60 0 0 {name=l16 lab=vss}
T {cross, p to n
same as n to p} 260 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MPS W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l17 lab=sp}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l18 lab=connb}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l19 lab=vddi}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l20 lab=vddi}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MNS W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l21 lab=sn}
C {devices/lab_pin.sym} 580 60 0 0 {name=l22 lab=conn}
C {devices/lab_pin.sym} 620 90 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 60 0 0 {name=l24 lab=vss}
T {source switches, minimum size:
on with the banks (conn high),
a few kOhm against 1 MOhm of 1/gm;
open in the 4 MHz range} 560 110 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 0 0 0 {name=Cwire1 m=1 value=3f}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l25 lab=p}
C {devices/lab_pin.sym} 900 30 0 0 {name=l26 lab=vss}
C {devices/capa.sym} 1020 0 0 0 {name=Cwire2 m=1 value=3f}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l27 lab=n}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l28 lab=vss}
C {devices/capa.sym} 1140 0 0 0 {name=Cwire3 m=1 value=2f}
C {devices/lab_pin.sym} 1140 -30 0 0 {name=l29 lab=conn}
C {devices/lab_pin.sym} 1140 30 0 0 {name=l30 lab=vss}
C {devices/capa.sym} 1260 0 0 0 {name=Cwire4 m=1 value=2f}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l31 lab=connb}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l32 lab=vss}
T {estimated wiring} 880 60 0 0 0.2 0.2 {}
