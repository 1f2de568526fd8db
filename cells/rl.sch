v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -370 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 -340 0 0 {name=p2 lab=b}
C {devices/iopin.sym} -400 -310 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=c}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {2 x 100 kOhm: A_pre about 3 V/V
across the outputs, so no cm load} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l4 lab=c}
C {devices/lab_pin.sym} 300 30 0 0 {name=l5 lab=b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=vss}
C {devices/capa.sym} 0 300 0 0 {name=cwire_a m=1 value=5f}
C {devices/lab_pin.sym} 0 270 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} 0 330 0 0 {name=l8 lab=vss}
C {devices/capa.sym} 120 300 0 0 {name=cwire_b m=1 value=5f}
C {devices/lab_pin.sym} 120 270 0 0 {name=l9 lab=b}
C {devices/lab_pin.sym} 120 330 0 0 {name=l10 lab=vss}
T {estimated wiring} 0 360 0 0 0.2 0.2 {}
