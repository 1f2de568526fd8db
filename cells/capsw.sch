v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=p}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=n}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=tp}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=tn}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=conn}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=connb}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=park}
C {devices/ipin.sym} -400 -160 0 0 {name=p9 lab=parkb}
C {devices/iopin.sym} -400 -130 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 -100 0 0 {name=p11 lab=vss}
T {node side on the drains: 3 of the 7 stripes} 0 -500 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=M1 W=30 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=p}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=conn}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=tp}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vss}
T {60 ohm at ss, -40 C, 0.62 V: Q 370 with 1 pF} 50 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M2 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l5 lab=p}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 lab=connb}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l7 lab=tp}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l8 lab=vdd}
T {off at the trip point; holds high nodes at start-up} 350 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M3 W=30 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 lab=n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=conn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 lab=tn}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M4 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l13 lab=n}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=connb}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l15 lab=tn}
C {devices/lab_pin.sym} 320 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=M5 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l17 lab=tp}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l18 lab=park}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l19 lab=vcm}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l20 lab=vss}
T {standard vt: little leak onto a connected bank} 750 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M6 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l21 lab=tn}
C {devices/lab_pin.sym} 680 0 0 0 {name=l22 lab=park}
C {devices/lab_pin.sym} 720 30 0 0 {name=l23 lab=vcm}
C {devices/lab_pin.sym} 720 0 0 0 {name=l24 lab=vss}
T {parkb unused: nmos alone parks at vcm} 700 150 0 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 300 0 0 {name=cwire_p m=1 value=2f}
C {devices/lab_pin.sym} 0 270 0 0 {name=l25 lab=p}
C {devices/lab_pin.sym} 0 330 0 0 {name=l26 lab=vss}
T {estimated wiring} 30 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 300 0 0 {name=cwire_n m=1 value=2f}
C {devices/lab_pin.sym} 100 270 0 0 {name=l27 lab=n}
C {devices/lab_pin.sym} 100 330 0 0 {name=l28 lab=vss}
T {estimated wiring} 130 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 300 0 0 {name=cwire_tp m=1 value=2f}
C {devices/lab_pin.sym} 200 270 0 0 {name=l29 lab=tp}
C {devices/lab_pin.sym} 200 330 0 0 {name=l30 lab=vss}
T {estimated wiring} 230 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 300 0 0 {name=cwire_tn m=1 value=2f}
C {devices/lab_pin.sym} 300 270 0 0 {name=l31 lab=tn}
C {devices/lab_pin.sym} 300 330 0 0 {name=l32 lab=vss}
T {estimated wiring} 330 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 300 0 0 {name=cwire_conn m=1 value=3f}
C {devices/lab_pin.sym} 400 270 0 0 {name=l33 lab=conn}
C {devices/lab_pin.sym} 400 330 0 0 {name=l34 lab=vss}
T {estimated wiring} 430 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 300 0 0 {name=cwire_connb m=1 value=2f}
C {devices/lab_pin.sym} 500 270 0 0 {name=l35 lab=connb}
C {devices/lab_pin.sym} 500 330 0 0 {name=l36 lab=vss}
T {estimated wiring} 530 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 300 0 0 {name=cwire_park m=1 value=2f}
C {devices/lab_pin.sym} 600 270 0 0 {name=l37 lab=park}
C {devices/lab_pin.sym} 600 330 0 0 {name=l38 lab=vss}
T {estimated wiring} 630 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 300 0 0 {name=cwire_parkb m=1 value=2f}
C {devices/lab_pin.sym} 700 270 0 0 {name=l39 lab=parkb}
C {devices/lab_pin.sym} 700 330 0 0 {name=l40 lab=vss}
T {estimated wiring} 730 290 0 0 0.2 0.2 {}
