v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MP1a W=4.5 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=MN1a W=1.125 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=vddi}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l2 lab=vddi}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l3 lab=inp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l4 lab=outn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -60 0 0 {name=MP1b W=4.5 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 60 0 0 {name=MN1b W=1.125 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -90 0 0 {name=l9 lab=vddi}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l10 lab=vddi}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l11 lab=inp}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l12 lab=outn}
C {devices/lab_pin.sym} 120 30 0 0 {name=l13 lab=outn}
C {devices/lab_pin.sym} 80 60 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 120 90 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 120 60 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -60 0 0 {name=MP1c W=4.5 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 60 0 0 {name=MN1c W=1.125 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l17 lab=vddi}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l18 lab=vddi}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l19 lab=inp}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l20 lab=outn}
C {devices/lab_pin.sym} 220 30 0 0 {name=l21 lab=outn}
C {devices/lab_pin.sym} 180 60 0 0 {name=l22 lab=inp}
C {devices/lab_pin.sym} 220 90 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 220 60 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -60 0 0 {name=MP1d W=4.5 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 60 0 0 {name=MN1d W=1.125 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l25 lab=vddi}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l26 lab=vddi}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l27 lab=inp}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l28 lab=outn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l29 lab=outn}
C {devices/lab_pin.sym} 280 60 0 0 {name=l30 lab=inp}
C {devices/lab_pin.sym} 320 90 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 320 60 0 0 {name=l32 lab=vss}
T {main, inp to outn
four 1.125/4.5 um units, L = 2.25 um
100 uS at 1.17 V, vov about 0.1 V
L trades node loss against phase lag:
2 um drooped at ff_hot, 2.5 um
peaked at ss_cold} -40 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -60 0 0 {name=MP2a W=4.5 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 60 0 0 {name=MN2a W=1.125 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -90 0 0 {name=l33 lab=vddi}
C {devices/lab_pin.sym} 520 -60 0 0 {name=l34 lab=vddi}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l35 lab=inn}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l36 lab=outp}
C {devices/lab_pin.sym} 520 30 0 0 {name=l37 lab=outp}
C {devices/lab_pin.sym} 480 60 0 0 {name=l38 lab=inn}
C {devices/lab_pin.sym} 520 90 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 520 60 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -60 0 0 {name=MP2b W=4.5 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 60 0 0 {name=MN2b W=1.125 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l41 lab=vddi}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l42 lab=vddi}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l43 lab=inn}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l44 lab=outp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l45 lab=outp}
C {devices/lab_pin.sym} 580 60 0 0 {name=l46 lab=inn}
C {devices/lab_pin.sym} 620 90 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 620 60 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -60 0 0 {name=MP2c W=4.5 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 60 0 0 {name=MN2c W=1.125 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l49 lab=vddi}
C {devices/lab_pin.sym} 720 -60 0 0 {name=l50 lab=vddi}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l51 lab=inn}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l52 lab=outp}
C {devices/lab_pin.sym} 720 30 0 0 {name=l53 lab=outp}
C {devices/lab_pin.sym} 680 60 0 0 {name=l54 lab=inn}
C {devices/lab_pin.sym} 720 90 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 720 60 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -60 0 0 {name=MP2d W=4.5 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 60 0 0 {name=MN2d W=1.125 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l57 lab=vddi}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l58 lab=vddi}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l59 lab=inn}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l60 lab=outp}
C {devices/lab_pin.sym} 820 30 0 0 {name=l61 lab=outp}
C {devices/lab_pin.sym} 780 60 0 0 {name=l62 lab=inn}
C {devices/lab_pin.sym} 820 90 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 820 60 0 0 {name=l64 lab=vss}
T {main, inn to outp
same as MN1/MP1} 460 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -60 0 0 {name=MP3 W=4.5 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 60 0 0 {name=MN3 W=1.125 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -90 0 0 {name=l65 lab=vddi}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l66 lab=vddi}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l67 lab=inp}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l68 lab=cmff}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l69 lab=cmff}
C {devices/lab_pin.sym} 980 60 0 0 {name=l70 lab=inp}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l72 lab=vss}
T {sense, quarter size
units as the main so that
all trip points agree} 960 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -60 0 0 {name=MP4 W=4.5 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 60 0 0 {name=MN4 W=1.125 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l73 lab=vddi}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l74 lab=vddi}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l75 lab=inn}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l76 lab=cmff}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l77 lab=cmff}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l78 lab=inn}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l80 lab=vss}
T {sense, quarter size} 1160 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -60 0 0 {name=MP5a W=4.5 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 60 0 0 {name=MN5a W=1.125 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -90 0 0 {name=l81 lab=vddi}
C {devices/lab_pin.sym} 1420 -60 0 0 {name=l82 lab=vddi}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l83 lab=cmff}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l84 lab=cmff}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l85 lab=cmff}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l86 lab=cmff}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1420 60 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -60 0 0 {name=MP5b W=4.5 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 60 0 0 {name=MN5b W=1.125 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -90 0 0 {name=l89 lab=vddi}
C {devices/lab_pin.sym} 1520 -60 0 0 {name=l90 lab=vddi}
C {devices/lab_pin.sym} 1480 -60 0 0 {name=l91 lab=cmff}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l92 lab=cmff}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l93 lab=cmff}
C {devices/lab_pin.sym} 1480 60 0 0 {name=l94 lab=cmff}
C {devices/lab_pin.sym} 1520 90 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1520 60 0 0 {name=l96 lab=vss}
T {diode, half size
cmff follows the input
common mode at gain -1:
a gain of -4 swings cmff
out of saturation (R1)} 1360 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -60 0 0 {name=MP6a W=4.64 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 60 0 0 {name=MN6a W=1.16 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -90 0 0 {name=l97 lab=vddi}
C {devices/lab_pin.sym} 1720 -60 0 0 {name=l98 lab=vddi}
C {devices/lab_pin.sym} 1680 -60 0 0 {name=l99 lab=cmff}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l100 lab=outp}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l101 lab=outp}
C {devices/lab_pin.sym} 1680 60 0 0 {name=l102 lab=cmff}
C {devices/lab_pin.sym} 1720 90 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1720 60 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -60 0 0 {name=MP6b W=4.64 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 60 0 0 {name=MN6b W=1.16 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -90 0 0 {name=l105 lab=vddi}
C {devices/lab_pin.sym} 1820 -60 0 0 {name=l106 lab=vddi}
C {devices/lab_pin.sym} 1780 -60 0 0 {name=l107 lab=cmff}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l108 lab=outp}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l109 lab=outp}
C {devices/lab_pin.sym} 1780 60 0 0 {name=l110 lab=cmff}
C {devices/lab_pin.sym} 1820 90 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1820 60 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -60 0 0 {name=MP6c W=4.64 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 60 0 0 {name=MN6c W=1.16 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -90 0 0 {name=l113 lab=vddi}
C {devices/lab_pin.sym} 1920 -60 0 0 {name=l114 lab=vddi}
C {devices/lab_pin.sym} 1880 -60 0 0 {name=l115 lab=cmff}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l116 lab=outp}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l117 lab=outp}
C {devices/lab_pin.sym} 1880 60 0 0 {name=l118 lab=cmff}
C {devices/lab_pin.sym} 1920 90 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1920 60 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -60 0 0 {name=MP6d W=4.64 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 60 0 0 {name=MN6d W=1.16 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -90 0 0 {name=l121 lab=vddi}
C {devices/lab_pin.sym} 2020 -60 0 0 {name=l122 lab=vddi}
C {devices/lab_pin.sym} 1980 -60 0 0 {name=l123 lab=cmff}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l124 lab=outp}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l125 lab=outp}
C {devices/lab_pin.sym} 1980 60 0 0 {name=l126 lab=cmff}
C {devices/lab_pin.sym} 2020 90 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2020 60 0 0 {name=l128 lab=vss}
T {injection, full size
(2 gs/gd) ginj = gmain
3% wide: returns what the
sense and diode drains lose (R1)} 1660 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -60 0 0 {name=MP7a W=4.64 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 60 0 0 {name=MN7a W=1.16 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -90 0 0 {name=l129 lab=vddi}
C {devices/lab_pin.sym} 2220 -60 0 0 {name=l130 lab=vddi}
C {devices/lab_pin.sym} 2180 -60 0 0 {name=l131 lab=cmff}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l132 lab=outn}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l133 lab=outn}
C {devices/lab_pin.sym} 2180 60 0 0 {name=l134 lab=cmff}
C {devices/lab_pin.sym} 2220 90 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2220 60 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -60 0 0 {name=MP7b W=4.64 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 60 0 0 {name=MN7b W=1.16 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 -90 0 0 {name=l137 lab=vddi}
C {devices/lab_pin.sym} 2320 -60 0 0 {name=l138 lab=vddi}
C {devices/lab_pin.sym} 2280 -60 0 0 {name=l139 lab=cmff}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l140 lab=outn}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l141 lab=outn}
C {devices/lab_pin.sym} 2280 60 0 0 {name=l142 lab=cmff}
C {devices/lab_pin.sym} 2320 90 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2320 60 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -60 0 0 {name=MP7c W=4.64 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 60 0 0 {name=MN7c W=1.16 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -90 0 0 {name=l145 lab=vddi}
C {devices/lab_pin.sym} 2420 -60 0 0 {name=l146 lab=vddi}
C {devices/lab_pin.sym} 2380 -60 0 0 {name=l147 lab=cmff}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l148 lab=outn}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l149 lab=outn}
C {devices/lab_pin.sym} 2380 60 0 0 {name=l150 lab=cmff}
C {devices/lab_pin.sym} 2420 90 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2420 60 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -60 0 0 {name=MP7d W=4.64 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 60 0 0 {name=MN7d W=1.16 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -90 0 0 {name=l153 lab=vddi}
C {devices/lab_pin.sym} 2520 -60 0 0 {name=l154 lab=vddi}
C {devices/lab_pin.sym} 2480 -60 0 0 {name=l155 lab=cmff}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l156 lab=outn}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l157 lab=outn}
C {devices/lab_pin.sym} 2480 60 0 0 {name=l158 lab=cmff}
C {devices/lab_pin.sym} 2520 90 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2520 60 0 0 {name=l160 lab=vss}
T {injection, full size} 2160 110 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -270 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=vddi}
C {devices/iopin.sym} -300 -150 0 0 {name=p6 lab=vss}
C {devices/capa.sym} 2820 0 0 0 {name=Cwire1 m=1 value=8f}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l161 lab=outp}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l162 lab=vss}
C {devices/capa.sym} 2940 0 0 0 {name=Cwire2 m=1 value=8f}
C {devices/lab_pin.sym} 2940 -30 0 0 {name=l163 lab=outn}
C {devices/lab_pin.sym} 2940 30 0 0 {name=l164 lab=vss}
C {devices/capa.sym} 3060 0 0 0 {name=Cwire3 m=1 value=6f}
C {devices/lab_pin.sym} 3060 -30 0 0 {name=l165 lab=cmff}
C {devices/lab_pin.sym} 3060 30 0 0 {name=l166 lab=vss}
C {devices/capa.sym} 3180 0 0 0 {name=Cwire4 m=1 value=6f}
C {devices/lab_pin.sym} 3180 -30 0 0 {name=l167 lab=inp}
C {devices/lab_pin.sym} 3180 30 0 0 {name=l168 lab=vss}
C {devices/capa.sym} 3300 0 0 0 {name=Cwire5 m=1 value=6f}
C {devices/lab_pin.sym} 3300 -30 0 0 {name=l169 lab=inn}
C {devices/lab_pin.sym} 3300 30 0 0 {name=l170 lab=vss}
T {estimated wiring} 2800 60 0 0 0.2 0.2 {}
T {every pmos well on vddi: reverse body bias would cost 0.1 V of headroom} -300 -400 0 0 0.25 0.25 {}
