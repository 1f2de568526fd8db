v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -370 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -400 -340 0 0 {name=p2 lab=mid}
C {devices/iopin.sym} -400 -310 0 0 {name=p3 lab=bot}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RD1 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {dummy} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R1 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l4 lab=top}
C {devices/lab_pin.sym} 300 30 0 0 {name=l5 lab=mid}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=vss}
T {5 kOhm half, 14.5 squares
W 1.41 keeps the heads small} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R2 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 lab=mid}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 lab=bot}
C {devices/lab_pin.sym} 580 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RD2 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 900 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 lab=vss}
T {dummy} 860 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 300 0 0 {name=cwire_top m=1 value=5f}
C {devices/lab_pin.sym} 0 270 0 0 {name=l13 lab=top}
C {devices/lab_pin.sym} 0 330 0 0 {name=l14 lab=vss}
C {devices/capa.sym} 120 300 0 0 {name=cwire_mid m=1 value=5f}
C {devices/lab_pin.sym} 120 270 0 0 {name=l15 lab=mid}
C {devices/lab_pin.sym} 120 330 0 0 {name=l16 lab=vss}
C {devices/capa.sym} 240 300 0 0 {name=cwire_bot m=1 value=5f}
C {devices/lab_pin.sym} 240 270 0 0 {name=l17 lab=bot}
C {devices/lab_pin.sym} 240 330 0 0 {name=l18 lab=vss}
T {estimated wiring} 0 360 0 0 0.2 0.2 {}
