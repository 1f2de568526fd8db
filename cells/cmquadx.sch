v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MP1 W=13 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=MN1 W=3 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=vddi}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l2 lab=vddi}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l3 lab=p}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l4 lab=p}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=p}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=p}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
T {diode, p side
25 uS: diode plus cross give
50 uS of common mode a side
L = 6 um for gds and matching (R6)} -40 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -60 0 0 {name=MP2 W=13 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 60 0 0 {name=MN2 W=3 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l9 lab=vddi}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l10 lab=vddi}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l11 lab=n}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l12 lab=n}
C {devices/lab_pin.sym} 320 30 0 0 {name=l13 lab=n}
C {devices/lab_pin.sym} 280 60 0 0 {name=l14 lab=n}
C {devices/lab_pin.sym} 320 90 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 60 0 0 {name=l16 lab=vss}
T {diode, n side} 260 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -60 0 0 {name=MP3 W=13.52 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 60 0 0 {name=MN3 W=3.12 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l17 lab=vddi}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l18 lab=vddi}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l19 lab=p}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l20 lab=n}
C {devices/lab_pin.sym} 620 30 0 0 {name=l21 lab=n}
C {devices/lab_pin.sym} 580 60 0 0 {name=l22 lab=p}
C {devices/lab_pin.sym} 620 90 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 60 0 0 {name=l24 lab=vss}
T {cross, p to n
4% wider than the diode:
-1 uS cancels a third of
the node loss (R6)} 560 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -60 0 0 {name=MP4 W=13.52 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 60 0 0 {name=MN4 W=3.12 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -90 0 0 {name=l25 lab=vddi}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l26 lab=vddi}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l27 lab=n}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l28 lab=p}
C {devices/lab_pin.sym} 920 30 0 0 {name=l29 lab=p}
C {devices/lab_pin.sym} 880 60 0 0 {name=l30 lab=n}
C {devices/lab_pin.sym} 920 90 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 60 0 0 {name=l32 lab=vss}
T {cross, n to p} 860 110 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=p}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=n}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=vddi}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=vss}
C {devices/capa.sym} 1320 0 0 0 {name=Cwire1 m=1 value=6f}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l33 lab=p}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l34 lab=vss}
C {devices/capa.sym} 1440 0 0 0 {name=Cwire2 m=1 value=6f}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l35 lab=n}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l36 lab=vss}
T {estimated wiring} 1300 60 0 0 0.2 0.2 {}
T {trip point set by wp/wn to sit with the gmcell's, 0.55 V at 1.15 V} -300 -400 0 0 0.25 0.25 {}
