v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -370 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -400 -340 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -400 -310 0 0 {name=p3 lab=vss}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=rtop}
C {devices/opin.sym} -400 -250 0 0 {name=p5 lab=rbot}
C {devices/opin.sym} -400 -220 0 0 {name=p6 lab=outp}
C {devices/opin.sym} -400 -190 0 0 {name=p7 lab=outn}
C {devices/opin.sym} -400 -160 0 0 {name=p8 lab=taila}
C {devices/opin.sym} -400 -130 0 0 {name=p9 lab=tailb}
C {devices/opin.sym} -400 -100 0 0 {name=p10 lab=ea2}
C {devices/opin.sym} -400 -70 0 0 {name=p11 lab=su}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN1a W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} 20 330 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 lab=vss}
T {iref diode, two 5 uA units
nfet_01v8 for its lower vth spread
vov 0.2 V, 128 um2 a unit} -40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MN1b W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l5 lab=iref}
C {devices/lab_pin.sym} 320 330 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 280 300 0 0 {name=l7 lab=iref}
C {devices/lab_pin.sym} 320 300 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MN2a W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l9 lab=rbot}
C {devices/lab_pin.sym} 620 330 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 580 300 0 0 {name=l11 lab=iref}
C {devices/lab_pin.sym} 620 300 0 0 {name=l12 lab=vss}
T {R_ref bottom, 10 uA} 560 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MN2b W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l13 lab=rbot}
C {devices/lab_pin.sym} 920 330 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 880 300 0 0 {name=l15 lab=iref}
C {devices/lab_pin.sym} 920 300 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN3 W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l19 lab=iref}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l20 lab=vss}
T {sinks 5 uA from the master's outp
centred between MN2a and MN2b} 1160 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MN4a W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l21 lab=pdio}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l23 lab=iref}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l24 lab=vss}
T {feeds the pmos diode} 1460 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MN4b W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l25 lab=pdio}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l27 lab=iref}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MN5 W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l29 lab=pb}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l31 lab=iref}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l32 lab=vss}
T {feeds the amplifier bias} 2060 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1a W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l34 lab=pdio}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l35 lab=pdio}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l36 lab=vdd}
T {pmos diode, two 5 uA units
vov 0.17 V: fits 1.62 V with vth 1.17 V
384 um2 a unit} -40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MP1b W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l38 lab=pdio}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l39 lab=pdio}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MP2a W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l42 lab=rtop}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l43 lab=pdio}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l44 lab=vdd}
T {R_ref top, 10 uA} 560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MP2b W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l46 lab=rtop}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l47 lab=pdio}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MP3 W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l50 lab=outn}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l51 lab=pdio}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l52 lab=vdd}
T {5 uA into the master's outn
centred between MP2a and MP2b} 1160 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MP4 W=48 L=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1520 -70 0 0 {name=l54 lab=pb}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l55 lab=pb}
C {devices/lab_pin.sym} 1520 -100 0 0 {name=l56 lab=vdd}
T {amplifier bias diode
eight tail units} 1460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=MP5a W=6 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -130 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1820 -70 0 0 {name=l58 lab=taila}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l59 lab=pb}
C {devices/lab_pin.sym} 1820 -100 0 0 {name=l60 lab=vdd}
T {tails, 0.6 uA each
1.2 uA into 9 pF slews 0.13 V/us
96 um2 for about 0.5% a device} 1760 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -100 0 0 {name=MP5b W=6 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -130 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2120 -70 0 0 {name=l62 lab=tailb}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l63 lab=pb}
C {devices/lab_pin.sym} 2120 -100 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=MP6 W=24 L=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -130 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2420 -70 0 0 {name=l66 lab=ea2}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l67 lab=pb}
C {devices/lab_pin.sym} 2420 -100 0 0 {name=l68 lab=vdd}
T {second stage load
four tail units, 2.5 uA} 2360 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -100 0 0 {name=MP7 W=6 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -130 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2720 -70 0 0 {name=l70 lab=su}
C {devices/lab_pin.sym} 2680 -100 0 0 {name=l71 lab=pb}
C {devices/lab_pin.sym} 2720 -100 0 0 {name=l72 lab=vdd}
T {start-up sense pull-up} 2660 -50 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 700 0 0 {name=cwire_iref m=1 value=10f}
C {devices/lab_pin.sym} 0 670 0 0 {name=l73 lab=iref}
C {devices/lab_pin.sym} 0 730 0 0 {name=l74 lab=vss}
C {devices/capa.sym} 120 700 0 0 {name=cwire_pdio m=1 value=5f}
C {devices/lab_pin.sym} 120 670 0 0 {name=l75 lab=pdio}
C {devices/lab_pin.sym} 120 730 0 0 {name=l76 lab=vss}
C {devices/capa.sym} 240 700 0 0 {name=cwire_pb m=1 value=5f}
C {devices/lab_pin.sym} 240 670 0 0 {name=l77 lab=pb}
C {devices/lab_pin.sym} 240 730 0 0 {name=l78 lab=vss}
C {devices/capa.sym} 360 700 0 0 {name=cwire_rtop m=1 value=10f}
C {devices/lab_pin.sym} 360 670 0 0 {name=l79 lab=rtop}
C {devices/lab_pin.sym} 360 730 0 0 {name=l80 lab=vss}
C {devices/capa.sym} 480 700 0 0 {name=cwire_rbot m=1 value=10f}
C {devices/lab_pin.sym} 480 670 0 0 {name=l81 lab=rbot}
C {devices/lab_pin.sym} 480 730 0 0 {name=l82 lab=vss}
C {devices/capa.sym} 600 700 0 0 {name=cwire_outp m=1 value=10f}
C {devices/lab_pin.sym} 600 670 0 0 {name=l83 lab=outp}
C {devices/lab_pin.sym} 600 730 0 0 {name=l84 lab=vss}
C {devices/capa.sym} 720 700 0 0 {name=cwire_outn m=1 value=10f}
C {devices/lab_pin.sym} 720 670 0 0 {name=l85 lab=outn}
C {devices/lab_pin.sym} 720 730 0 0 {name=l86 lab=vss}
C {devices/capa.sym} 840 700 0 0 {name=cwire_taila m=1 value=5f}
C {devices/lab_pin.sym} 840 670 0 0 {name=l87 lab=taila}
C {devices/lab_pin.sym} 840 730 0 0 {name=l88 lab=vss}
C {devices/capa.sym} 960 700 0 0 {name=cwire_tailb m=1 value=5f}
C {devices/lab_pin.sym} 960 670 0 0 {name=l89 lab=tailb}
C {devices/lab_pin.sym} 960 730 0 0 {name=l90 lab=vss}
C {devices/capa.sym} 1080 700 0 0 {name=cwire_ea2 m=1 value=10f}
C {devices/lab_pin.sym} 1080 670 0 0 {name=l91 lab=ea2}
C {devices/lab_pin.sym} 1080 730 0 0 {name=l92 lab=vss}
C {devices/capa.sym} 1200 700 0 0 {name=cwire_su m=1 value=5f}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l93 lab=su}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l94 lab=vss}
T {estimated wiring} 0 760 0 0 0.2 0.2 {}
