v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MP1a W=2.2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=MN1a W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=vddi}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l2 lab=vddi}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l3 lab=inp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l4 lab=outn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -60 0 0 {name=MP1b W=2.2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 60 0 0 {name=MN1b W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -90 0 0 {name=l9 lab=vddi}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l10 lab=vddi}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l11 lab=inp}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l12 lab=outn}
C {devices/lab_pin.sym} 120 30 0 0 {name=l13 lab=outn}
C {devices/lab_pin.sym} 80 60 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 120 90 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 120 60 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -60 0 0 {name=MP1c W=2.2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 60 0 0 {name=MN1c W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l17 lab=vddi}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l18 lab=vddi}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l19 lab=inp}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l20 lab=outn}
C {devices/lab_pin.sym} 220 30 0 0 {name=l21 lab=outn}
C {devices/lab_pin.sym} 180 60 0 0 {name=l22 lab=inp}
C {devices/lab_pin.sym} 220 90 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 220 60 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -60 0 0 {name=MP1d W=2.2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 60 0 0 {name=MN1d W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l25 lab=vddi}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l26 lab=vddi}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l27 lab=inp}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l28 lab=outn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l29 lab=outn}
C {devices/lab_pin.sym} 280 60 0 0 {name=l30 lab=inp}
C {devices/lab_pin.sym} 320 90 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 320 60 0 0 {name=l32 lab=vss}
T {main, inp to outn
four 0.5/2.2 um units, L = 1 um
100 uS at 1.15 V
short L keeps the input pole
above 10x the edge (R5)} -40 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -60 0 0 {name=MP2a W=2.2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 60 0 0 {name=MN2a W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -90 0 0 {name=l33 lab=vddi}
C {devices/lab_pin.sym} 520 -60 0 0 {name=l34 lab=vddi}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l35 lab=inn}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l36 lab=outp}
C {devices/lab_pin.sym} 520 30 0 0 {name=l37 lab=outp}
C {devices/lab_pin.sym} 480 60 0 0 {name=l38 lab=inn}
C {devices/lab_pin.sym} 520 90 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 520 60 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -60 0 0 {name=MP2b W=2.2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 60 0 0 {name=MN2b W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l41 lab=vddi}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l42 lab=vddi}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l43 lab=inn}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l44 lab=outp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l45 lab=outp}
C {devices/lab_pin.sym} 580 60 0 0 {name=l46 lab=inn}
C {devices/lab_pin.sym} 620 90 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 620 60 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -60 0 0 {name=MP2c W=2.2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 60 0 0 {name=MN2c W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l49 lab=vddi}
C {devices/lab_pin.sym} 720 -60 0 0 {name=l50 lab=vddi}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l51 lab=inn}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l52 lab=outp}
C {devices/lab_pin.sym} 720 30 0 0 {name=l53 lab=outp}
C {devices/lab_pin.sym} 680 60 0 0 {name=l54 lab=inn}
C {devices/lab_pin.sym} 720 90 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 720 60 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -60 0 0 {name=MP2d W=2.2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 60 0 0 {name=MN2d W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -60 0 0 {name=MP3a W=2.2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 60 0 0 {name=MN3a W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -90 0 0 {name=l65 lab=vddi}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l66 lab=vddi}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l67 lab=inp}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l68 lab=cmff}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l69 lab=cmff}
C {devices/lab_pin.sym} 980 60 0 0 {name=l70 lab=inp}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -60 0 0 {name=MP3b W=2.2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 60 0 0 {name=MN3b W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -90 0 0 {name=l73 lab=vddi}
C {devices/lab_pin.sym} 1120 -60 0 0 {name=l74 lab=vddi}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l75 lab=inp}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l76 lab=cmff}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l77 lab=cmff}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l78 lab=inp}
C {devices/lab_pin.sym} 1120 90 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1120 60 0 0 {name=l80 lab=vss}
T {sense, half size
units as the main so that
all trip points agree} 960 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -60 0 0 {name=MP4a W=2.2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 60 0 0 {name=MN4a W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -90 0 0 {name=l81 lab=vddi}
C {devices/lab_pin.sym} 1320 -60 0 0 {name=l82 lab=vddi}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l83 lab=inn}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l84 lab=cmff}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l85 lab=cmff}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l86 lab=inn}
C {devices/lab_pin.sym} 1320 90 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1320 60 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -60 0 0 {name=MP4b W=2.2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 60 0 0 {name=MN4b W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -90 0 0 {name=l89 lab=vddi}
C {devices/lab_pin.sym} 1420 -60 0 0 {name=l90 lab=vddi}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l91 lab=inn}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l92 lab=cmff}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l93 lab=cmff}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l94 lab=inn}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1420 60 0 0 {name=l96 lab=vss}
T {sense, half size} 1260 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -60 0 0 {name=MP5 W=2.2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 60 0 0 {name=MN5 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -90 0 0 {name=l97 lab=vddi}
C {devices/lab_pin.sym} 1620 -60 0 0 {name=l98 lab=vddi}
C {devices/lab_pin.sym} 1580 -60 0 0 {name=l99 lab=cmff}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l100 lab=cmff}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l101 lab=cmff}
C {devices/lab_pin.sym} 1580 60 0 0 {name=l102 lab=cmff}
C {devices/lab_pin.sym} 1620 90 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1620 60 0 0 {name=l104 lab=vss}
T {diode, quarter size
cmff moves -4 dvcm} 1560 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -60 0 0 {name=MP6 W=2.2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 60 0 0 {name=MN6 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -90 0 0 {name=l105 lab=vddi}
C {devices/lab_pin.sym} 1820 -60 0 0 {name=l106 lab=vddi}
C {devices/lab_pin.sym} 1780 -60 0 0 {name=l107 lab=cmff}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l108 lab=outp}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l109 lab=outp}
C {devices/lab_pin.sym} 1780 60 0 0 {name=l110 lab=cmff}
C {devices/lab_pin.sym} 1820 90 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1820 60 0 0 {name=l112 lab=vss}
T {injection, quarter size
(2 gs/gd) ginj = gmain} 1760 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -60 0 0 {name=MP7 W=2.2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 60 0 0 {name=MN7 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -90 0 0 {name=l113 lab=vddi}
C {devices/lab_pin.sym} 2020 -60 0 0 {name=l114 lab=vddi}
C {devices/lab_pin.sym} 1980 -60 0 0 {name=l115 lab=cmff}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l116 lab=outn}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l117 lab=outn}
C {devices/lab_pin.sym} 1980 60 0 0 {name=l118 lab=cmff}
C {devices/lab_pin.sym} 2020 90 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2020 60 0 0 {name=l120 lab=vss}
T {injection, quarter size} 1960 110 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -270 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=vddi}
C {devices/iopin.sym} -300 -150 0 0 {name=p6 lab=vss}
C {devices/capa.sym} 2420 0 0 0 {name=Cwire1 m=1 value=8f}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l121 lab=outp}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l122 lab=vss}
C {devices/capa.sym} 2540 0 0 0 {name=Cwire2 m=1 value=8f}
C {devices/lab_pin.sym} 2540 -30 0 0 {name=l123 lab=outn}
C {devices/lab_pin.sym} 2540 30 0 0 {name=l124 lab=vss}
C {devices/capa.sym} 2660 0 0 0 {name=Cwire3 m=1 value=6f}
C {devices/lab_pin.sym} 2660 -30 0 0 {name=l125 lab=cmff}
C {devices/lab_pin.sym} 2660 30 0 0 {name=l126 lab=vss}
C {devices/capa.sym} 2780 0 0 0 {name=Cwire4 m=1 value=6f}
C {devices/lab_pin.sym} 2780 -30 0 0 {name=l127 lab=inp}
C {devices/lab_pin.sym} 2780 30 0 0 {name=l128 lab=vss}
C {devices/capa.sym} 2900 0 0 0 {name=Cwire5 m=1 value=6f}
C {devices/lab_pin.sym} 2900 -30 0 0 {name=l129 lab=inn}
C {devices/lab_pin.sym} 2900 30 0 0 {name=l130 lab=vss}
T {estimated wiring} 2400 60 0 0 0.2 0.2 {}
T {every pmos well on vddi: reverse body bias would cost 0.1 V of headroom} -300 -400 0 0 0.25 0.25 {}
