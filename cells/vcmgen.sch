v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MP1a W=13 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=MN1a W=3 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=vddi}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l2 lab=vddi}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l3 lab=vcm}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l4 lab=vcm}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=vcm}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=vcm}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -60 0 0 {name=MP1b W=13 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 60 0 0 {name=MN1b W=3 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -90 0 0 {name=l9 lab=vddi}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l10 lab=vddi}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l11 lab=vcm}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l12 lab=vcm}
C {devices/lab_pin.sym} 120 30 0 0 {name=l13 lab=vcm}
C {devices/lab_pin.sym} 80 60 0 0 {name=l14 lab=vcm}
C {devices/lab_pin.sym} 120 90 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 120 60 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -60 0 0 {name=MP1c W=13 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 60 0 0 {name=MN1c W=3 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l17 lab=vddi}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l18 lab=vddi}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l19 lab=vcm}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l20 lab=vcm}
C {devices/lab_pin.sym} 220 30 0 0 {name=l21 lab=vcm}
C {devices/lab_pin.sym} 180 60 0 0 {name=l22 lab=vcm}
C {devices/lab_pin.sym} 220 90 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 220 60 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -60 0 0 {name=MP1d W=13 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 60 0 0 {name=MN1d W=3 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l25 lab=vddi}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l26 lab=vddi}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l27 lab=vcm}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l28 lab=vcm}
C {devices/lab_pin.sym} 320 30 0 0 {name=l29 lab=vcm}
C {devices/lab_pin.sym} 280 60 0 0 {name=l30 lab=vcm}
C {devices/lab_pin.sym} 320 90 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 320 60 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -60 0 0 {name=MP1e W=13 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 60 0 0 {name=MN1e W=3 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l33 lab=vddi}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l34 lab=vddi}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l35 lab=vcm}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l36 lab=vcm}
C {devices/lab_pin.sym} 420 30 0 0 {name=l37 lab=vcm}
C {devices/lab_pin.sym} 380 60 0 0 {name=l38 lab=vcm}
C {devices/lab_pin.sym} 420 90 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 60 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -60 0 0 {name=MP1f W=13 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 60 0 0 {name=MN1f W=3 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -90 0 0 {name=l41 lab=vddi}
C {devices/lab_pin.sym} 520 -60 0 0 {name=l42 lab=vddi}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l43 lab=vcm}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l44 lab=vcm}
C {devices/lab_pin.sym} 520 30 0 0 {name=l45 lab=vcm}
C {devices/lab_pin.sym} 480 60 0 0 {name=l46 lab=vcm}
C {devices/lab_pin.sym} 520 90 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 520 60 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -60 0 0 {name=MP1g W=13 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 60 0 0 {name=MN1g W=3 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l49 lab=vddi}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l50 lab=vddi}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l51 lab=vcm}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l52 lab=vcm}
C {devices/lab_pin.sym} 620 30 0 0 {name=l53 lab=vcm}
C {devices/lab_pin.sym} 580 60 0 0 {name=l54 lab=vcm}
C {devices/lab_pin.sym} 620 90 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 620 60 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -60 0 0 {name=MP1h W=13 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 60 0 0 {name=MN1h W=3 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l57 lab=vddi}
C {devices/lab_pin.sym} 720 -60 0 0 {name=l58 lab=vddi}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l59 lab=vcm}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l60 lab=vcm}
C {devices/lab_pin.sym} 720 30 0 0 {name=l61 lab=vcm}
C {devices/lab_pin.sym} 680 60 0 0 {name=l62 lab=vcm}
C {devices/lab_pin.sym} 720 90 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 720 60 0 0 {name=l64 lab=vss}
T {cmquad inverter, eight in parallel, diode connected
the ladder's nodes settle at a cmquad's trip point, so the
master's inputs and the mixer sit at the slaves' common mode
200 uS: about 5 kOhm at vcm} -40 110 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vcm}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=vddi}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=vss}
C {devices/capa.sym} 1000 0 0 0 {name=Cwire_vcm m=1 value=20f}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l65 lab=vcm}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l66 lab=vss}
T {estimated wiring} 1040 60 0 0 0.2 0.2 {}
