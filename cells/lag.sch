v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -600 0 0 {name=p1 lab=n}
C {devices/iopin.sym} -700 -520 0 0 {name=p3 lab=g}
C {devices/ipin.sym} -700 -440 0 0 {name=p5 lab=connv}
C {devices/ipin.sym} -700 -400 0 0 {name=p6 lab=connvb}
C {devices/iopin.sym} -700 -360 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -700 -320 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R W=1.41 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=n}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l4 lab=n}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=connvb}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=g}
C {devices/lab_pin.sym} 220 0 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MP W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l8 lab=n}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=connv}
C {devices/lab_pin.sym} 420 30 0 0 {name=l10 lab=g}
C {devices/lab_pin.sym} 420 0 0 0 {name=l11 lab=vdd}
T {3.4 kOhm against the gmcell's 0.285 pF input:
0.35 deg of lag at 1 MHz, in the 1 MHz range only;
more than the 2 MHz range's, to centre the ripple
between ss_cold and ff_hot} -40 60 0 0 0.2 0.2 {}
T {bypass, on in the 4 and 2 MHz ranges: its lag
adds 0.03 dB to the 4 MHz ripple at ss_cold;
the p device is weak at the trip point} 160 60 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 300 0 0 {name=cwire_n m=1 value=2f}
C {devices/lab_pin.sym} 0 270 0 0 {name=l23 lab=n}
C {devices/lab_pin.sym} 0 330 0 0 {name=l24 lab=vss}
T {estimated wiring} 30 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 300 0 0 {name=cwire_g m=1 value=2f}
C {devices/lab_pin.sym} 200 270 0 0 {name=l27 lab=g}
C {devices/lab_pin.sym} 200 330 0 0 {name=l28 lab=vss}
T {estimated wiring} 230 290 0 0 0.2 0.2 {}
