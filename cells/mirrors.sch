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
C {devices/capa.sym} 360 700 0 0 {name=cwire_rtop m=1 value=65f}
C {devices/lab_pin.sym} 360 670 0 0 {name=l79 lab=rtop}
C {devices/lab_pin.sym} 360 730 0 0 {name=l80 lab=vss}
C {devices/capa.sym} 480 700 0 0 {name=cwire_rbot m=1 value=65f}
C {devices/lab_pin.sym} 480 670 0 0 {name=l81 lab=rbot}
C {devices/lab_pin.sym} 480 730 0 0 {name=l82 lab=vss}
C {devices/capa.sym} 600 700 0 0 {name=cwire_outp m=1 value=65f}
C {devices/lab_pin.sym} 600 670 0 0 {name=l83 lab=outp}
C {devices/lab_pin.sym} 600 730 0 0 {name=l84 lab=vss}
C {devices/capa.sym} 720 700 0 0 {name=cwire_outn m=1 value=65f}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MN2a W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l201 lab=rbot}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l203 lab=iref}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MN2b W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l205 lab=rbot}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l207 lab=iref}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MN2c W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l209 lab=rbot}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l211 lab=iref}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MN2d W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 0 {name=l213 lab=rbot}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l214 lab=vss}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l215 lab=iref}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MN2e W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l217 lab=rbot}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l218 lab=vss}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l219 lab=iref}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MN2f W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l221 lab=rbot}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l222 lab=vss}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l223 lab=iref}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MN2g W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l225 lab=rbot}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l226 lab=vss}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l227 lab=iref}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=MN2h W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 970 0 0 {name=l229 lab=rbot}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=l230 lab=vss}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l231 lab=iref}
C {devices/lab_pin.sym} 2120 1000 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=MN2i W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 970 0 0 {name=l233 lab=rbot}
C {devices/lab_pin.sym} 2420 1030 0 0 {name=l234 lab=vss}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l235 lab=iref}
C {devices/lab_pin.sym} 2420 1000 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1000 0 0 {name=MN2j W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 970 0 0 {name=l237 lab=rbot}
C {devices/lab_pin.sym} 2720 1030 0 0 {name=l238 lab=vss}
C {devices/lab_pin.sym} 2680 1000 0 0 {name=l239 lab=iref}
C {devices/lab_pin.sym} 2720 1000 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1000 0 0 {name=MN2k W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 970 0 0 {name=l241 lab=rbot}
C {devices/lab_pin.sym} 3020 1030 0 0 {name=l242 lab=vss}
C {devices/lab_pin.sym} 2980 1000 0 0 {name=l243 lab=iref}
C {devices/lab_pin.sym} 3020 1000 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1000 0 0 {name=MN2l W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 970 0 0 {name=l245 lab=rbot}
C {devices/lab_pin.sym} 3320 1030 0 0 {name=l246 lab=vss}
C {devices/lab_pin.sym} 3280 1000 0 0 {name=l247 lab=iref}
C {devices/lab_pin.sym} 3320 1000 0 0 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1000 0 0 {name=MN2m W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 970 0 0 {name=l249 lab=rbot}
C {devices/lab_pin.sym} 3620 1030 0 0 {name=l250 lab=vss}
C {devices/lab_pin.sym} 3580 1000 0 0 {name=l251 lab=iref}
C {devices/lab_pin.sym} 3620 1000 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3900 1000 0 0 {name=MN2n W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 970 0 0 {name=l253 lab=rbot}
C {devices/lab_pin.sym} 3920 1030 0 0 {name=l254 lab=vss}
C {devices/lab_pin.sym} 3880 1000 0 0 {name=l255 lab=iref}
C {devices/lab_pin.sym} 3920 1000 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1000 0 0 {name=MN2o W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 970 0 0 {name=l257 lab=rbot}
C {devices/lab_pin.sym} 4220 1030 0 0 {name=l258 lab=vss}
C {devices/lab_pin.sym} 4180 1000 0 0 {name=l259 lab=iref}
C {devices/lab_pin.sym} 4220 1000 0 0 {name=l260 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4500 1000 0 0 {name=MN2p W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 970 0 0 {name=l261 lab=rbot}
C {devices/lab_pin.sym} 4520 1030 0 0 {name=l262 lab=vss}
C {devices/lab_pin.sym} 4480 1000 0 0 {name=l263 lab=iref}
C {devices/lab_pin.sym} 4520 1000 0 0 {name=l264 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1000 0 0 {name=MN2q W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 970 0 0 {name=l265 lab=rbot}
C {devices/lab_pin.sym} 4820 1030 0 0 {name=l266 lab=vss}
C {devices/lab_pin.sym} 4780 1000 0 0 {name=l267 lab=iref}
C {devices/lab_pin.sym} 4820 1000 0 0 {name=l268 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5100 1000 0 0 {name=MN2r W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 970 0 0 {name=l269 lab=rbot}
C {devices/lab_pin.sym} 5120 1030 0 0 {name=l270 lab=vss}
C {devices/lab_pin.sym} 5080 1000 0 0 {name=l271 lab=iref}
C {devices/lab_pin.sym} 5120 1000 0 0 {name=l272 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5400 1000 0 0 {name=MN2s W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 970 0 0 {name=l273 lab=rbot}
C {devices/lab_pin.sym} 5420 1030 0 0 {name=l274 lab=vss}
C {devices/lab_pin.sym} 5380 1000 0 0 {name=l275 lab=iref}
C {devices/lab_pin.sym} 5420 1000 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5700 1000 0 0 {name=MN2t W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5720 970 0 0 {name=l277 lab=rbot}
C {devices/lab_pin.sym} 5720 1030 0 0 {name=l278 lab=vss}
C {devices/lab_pin.sym} 5680 1000 0 0 {name=l279 lab=iref}
C {devices/lab_pin.sym} 5720 1000 0 0 {name=l280 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6000 1000 0 0 {name=MN2u W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 970 0 0 {name=l281 lab=rbot}
C {devices/lab_pin.sym} 6020 1030 0 0 {name=l282 lab=vss}
C {devices/lab_pin.sym} 5980 1000 0 0 {name=l283 lab=iref}
C {devices/lab_pin.sym} 6020 1000 0 0 {name=l284 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6300 1000 0 0 {name=MN2v W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6320 970 0 0 {name=l285 lab=rbot}
C {devices/lab_pin.sym} 6320 1030 0 0 {name=l286 lab=vss}
C {devices/lab_pin.sym} 6280 1000 0 0 {name=l287 lab=iref}
C {devices/lab_pin.sym} 6320 1000 0 0 {name=l288 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6600 1000 0 0 {name=MN2w W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6620 970 0 0 {name=l289 lab=rbot}
C {devices/lab_pin.sym} 6620 1030 0 0 {name=l290 lab=vss}
C {devices/lab_pin.sym} 6580 1000 0 0 {name=l291 lab=iref}
C {devices/lab_pin.sym} 6620 1000 0 0 {name=l292 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6900 1000 0 0 {name=MN2x W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6920 970 0 0 {name=l293 lab=rbot}
C {devices/lab_pin.sym} 6920 1030 0 0 {name=l294 lab=vss}
C {devices/lab_pin.sym} 6880 1000 0 0 {name=l295 lab=iref}
C {devices/lab_pin.sym} 6920 1000 0 0 {name=l296 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7200 1000 0 0 {name=MN3a W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 970 0 0 {name=l297 lab=outp}
C {devices/lab_pin.sym} 7220 1030 0 0 {name=l298 lab=vss}
C {devices/lab_pin.sym} 7180 1000 0 0 {name=l299 lab=iref}
C {devices/lab_pin.sym} 7220 1000 0 0 {name=l300 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7500 1000 0 0 {name=MN3b W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7520 970 0 0 {name=l301 lab=outp}
C {devices/lab_pin.sym} 7520 1030 0 0 {name=l302 lab=vss}
C {devices/lab_pin.sym} 7480 1000 0 0 {name=l303 lab=iref}
C {devices/lab_pin.sym} 7520 1000 0 0 {name=l304 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7800 1000 0 0 {name=MN3c W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7820 970 0 0 {name=l305 lab=outp}
C {devices/lab_pin.sym} 7820 1030 0 0 {name=l306 lab=vss}
C {devices/lab_pin.sym} 7780 1000 0 0 {name=l307 lab=iref}
C {devices/lab_pin.sym} 7820 1000 0 0 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8100 1000 0 0 {name=MN3d W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8120 970 0 0 {name=l309 lab=outp}
C {devices/lab_pin.sym} 8120 1030 0 0 {name=l310 lab=vss}
C {devices/lab_pin.sym} 8080 1000 0 0 {name=l311 lab=iref}
C {devices/lab_pin.sym} 8120 1000 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8400 1000 0 0 {name=MN3e W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8420 970 0 0 {name=l313 lab=outp}
C {devices/lab_pin.sym} 8420 1030 0 0 {name=l314 lab=vss}
C {devices/lab_pin.sym} 8380 1000 0 0 {name=l315 lab=iref}
C {devices/lab_pin.sym} 8420 1000 0 0 {name=l316 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8700 1000 0 0 {name=MN3f W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8720 970 0 0 {name=l317 lab=outp}
C {devices/lab_pin.sym} 8720 1030 0 0 {name=l318 lab=vss}
C {devices/lab_pin.sym} 8680 1000 0 0 {name=l319 lab=iref}
C {devices/lab_pin.sym} 8720 1000 0 0 {name=l320 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 9000 1000 0 0 {name=MN3g W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9020 970 0 0 {name=l321 lab=outp}
C {devices/lab_pin.sym} 9020 1030 0 0 {name=l322 lab=vss}
C {devices/lab_pin.sym} 8980 1000 0 0 {name=l323 lab=iref}
C {devices/lab_pin.sym} 9020 1000 0 0 {name=l324 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 9300 1000 0 0 {name=MN3h W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9320 970 0 0 {name=l325 lab=outp}
C {devices/lab_pin.sym} 9320 1030 0 0 {name=l326 lab=vss}
C {devices/lab_pin.sym} 9280 1000 0 0 {name=l327 lab=iref}
C {devices/lab_pin.sym} 9320 1000 0 0 {name=l328 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 9600 1000 0 0 {name=MN3i W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9620 970 0 0 {name=l329 lab=outp}
C {devices/lab_pin.sym} 9620 1030 0 0 {name=l330 lab=vss}
C {devices/lab_pin.sym} 9580 1000 0 0 {name=l331 lab=iref}
C {devices/lab_pin.sym} 9620 1000 0 0 {name=l332 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 9900 1000 0 0 {name=MN3j W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9920 970 0 0 {name=l333 lab=outp}
C {devices/lab_pin.sym} 9920 1030 0 0 {name=l334 lab=vss}
C {devices/lab_pin.sym} 9880 1000 0 0 {name=l335 lab=iref}
C {devices/lab_pin.sym} 9920 1000 0 0 {name=l336 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 10200 1000 0 0 {name=MN3k W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 10220 970 0 0 {name=l337 lab=outp}
C {devices/lab_pin.sym} 10220 1030 0 0 {name=l338 lab=vss}
C {devices/lab_pin.sym} 10180 1000 0 0 {name=l339 lab=iref}
C {devices/lab_pin.sym} 10220 1000 0 0 {name=l340 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 10500 1000 0 0 {name=MN3l W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 10520 970 0 0 {name=l341 lab=outp}
C {devices/lab_pin.sym} 10520 1030 0 0 {name=l342 lab=vss}
C {devices/lab_pin.sym} 10480 1000 0 0 {name=l343 lab=iref}
C {devices/lab_pin.sym} 10520 1000 0 0 {name=l344 lab=vss}
T {R_ref bottom: 24 units, 120 uA
outp sink: 12 units, 60 uA, for 12 master units
interleaved in one row with the R_ref units} -40 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MP2a W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l345 lab=vdd}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l346 lab=rtop}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l347 lab=pdio}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l348 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=MP2b W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l349 lab=vdd}
C {devices/lab_pin.sym} 320 -470 0 0 {name=l350 lab=rtop}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l351 lab=pdio}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l352 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MP2c W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 0 {name=l353 lab=vdd}
C {devices/lab_pin.sym} 620 -470 0 0 {name=l354 lab=rtop}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l355 lab=pdio}
C {devices/lab_pin.sym} 620 -500 0 0 {name=l356 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=MP2d W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 0 {name=l357 lab=vdd}
C {devices/lab_pin.sym} 920 -470 0 0 {name=l358 lab=rtop}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l359 lab=pdio}
C {devices/lab_pin.sym} 920 -500 0 0 {name=l360 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=MP2e W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 0 {name=l361 lab=vdd}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=l362 lab=rtop}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l363 lab=pdio}
C {devices/lab_pin.sym} 1220 -500 0 0 {name=l364 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -500 0 0 {name=MP2f W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -530 0 0 {name=l365 lab=vdd}
C {devices/lab_pin.sym} 1520 -470 0 0 {name=l366 lab=rtop}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l367 lab=pdio}
C {devices/lab_pin.sym} 1520 -500 0 0 {name=l368 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -500 0 0 {name=MP2g W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -530 0 0 {name=l369 lab=vdd}
C {devices/lab_pin.sym} 1820 -470 0 0 {name=l370 lab=rtop}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l371 lab=pdio}
C {devices/lab_pin.sym} 1820 -500 0 0 {name=l372 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -500 0 0 {name=MP2h W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -530 0 0 {name=l373 lab=vdd}
C {devices/lab_pin.sym} 2120 -470 0 0 {name=l374 lab=rtop}
C {devices/lab_pin.sym} 2080 -500 0 0 {name=l375 lab=pdio}
C {devices/lab_pin.sym} 2120 -500 0 0 {name=l376 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -500 0 0 {name=MP2i W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -530 0 0 {name=l377 lab=vdd}
C {devices/lab_pin.sym} 2420 -470 0 0 {name=l378 lab=rtop}
C {devices/lab_pin.sym} 2380 -500 0 0 {name=l379 lab=pdio}
C {devices/lab_pin.sym} 2420 -500 0 0 {name=l380 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -500 0 0 {name=MP2j W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -530 0 0 {name=l381 lab=vdd}
C {devices/lab_pin.sym} 2720 -470 0 0 {name=l382 lab=rtop}
C {devices/lab_pin.sym} 2680 -500 0 0 {name=l383 lab=pdio}
C {devices/lab_pin.sym} 2720 -500 0 0 {name=l384 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -500 0 0 {name=MP2k W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -530 0 0 {name=l385 lab=vdd}
C {devices/lab_pin.sym} 3020 -470 0 0 {name=l386 lab=rtop}
C {devices/lab_pin.sym} 2980 -500 0 0 {name=l387 lab=pdio}
C {devices/lab_pin.sym} 3020 -500 0 0 {name=l388 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -500 0 0 {name=MP2l W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -530 0 0 {name=l389 lab=vdd}
C {devices/lab_pin.sym} 3320 -470 0 0 {name=l390 lab=rtop}
C {devices/lab_pin.sym} 3280 -500 0 0 {name=l391 lab=pdio}
C {devices/lab_pin.sym} 3320 -500 0 0 {name=l392 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -500 0 0 {name=MP2m W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -530 0 0 {name=l393 lab=vdd}
C {devices/lab_pin.sym} 3620 -470 0 0 {name=l394 lab=rtop}
C {devices/lab_pin.sym} 3580 -500 0 0 {name=l395 lab=pdio}
C {devices/lab_pin.sym} 3620 -500 0 0 {name=l396 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -500 0 0 {name=MP2n W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 -530 0 0 {name=l397 lab=vdd}
C {devices/lab_pin.sym} 3920 -470 0 0 {name=l398 lab=rtop}
C {devices/lab_pin.sym} 3880 -500 0 0 {name=l399 lab=pdio}
C {devices/lab_pin.sym} 3920 -500 0 0 {name=l400 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -500 0 0 {name=MP2o W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -530 0 0 {name=l401 lab=vdd}
C {devices/lab_pin.sym} 4220 -470 0 0 {name=l402 lab=rtop}
C {devices/lab_pin.sym} 4180 -500 0 0 {name=l403 lab=pdio}
C {devices/lab_pin.sym} 4220 -500 0 0 {name=l404 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -500 0 0 {name=MP2p W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -530 0 0 {name=l405 lab=vdd}
C {devices/lab_pin.sym} 4520 -470 0 0 {name=l406 lab=rtop}
C {devices/lab_pin.sym} 4480 -500 0 0 {name=l407 lab=pdio}
C {devices/lab_pin.sym} 4520 -500 0 0 {name=l408 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -500 0 0 {name=MP2q W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -530 0 0 {name=l409 lab=vdd}
C {devices/lab_pin.sym} 4820 -470 0 0 {name=l410 lab=rtop}
C {devices/lab_pin.sym} 4780 -500 0 0 {name=l411 lab=pdio}
C {devices/lab_pin.sym} 4820 -500 0 0 {name=l412 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -500 0 0 {name=MP2r W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 -530 0 0 {name=l413 lab=vdd}
C {devices/lab_pin.sym} 5120 -470 0 0 {name=l414 lab=rtop}
C {devices/lab_pin.sym} 5080 -500 0 0 {name=l415 lab=pdio}
C {devices/lab_pin.sym} 5120 -500 0 0 {name=l416 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -500 0 0 {name=MP2s W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -530 0 0 {name=l417 lab=vdd}
C {devices/lab_pin.sym} 5420 -470 0 0 {name=l418 lab=rtop}
C {devices/lab_pin.sym} 5380 -500 0 0 {name=l419 lab=pdio}
C {devices/lab_pin.sym} 5420 -500 0 0 {name=l420 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5700 -500 0 0 {name=MP2t W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5720 -530 0 0 {name=l421 lab=vdd}
C {devices/lab_pin.sym} 5720 -470 0 0 {name=l422 lab=rtop}
C {devices/lab_pin.sym} 5680 -500 0 0 {name=l423 lab=pdio}
C {devices/lab_pin.sym} 5720 -500 0 0 {name=l424 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6000 -500 0 0 {name=MP2u W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 -530 0 0 {name=l425 lab=vdd}
C {devices/lab_pin.sym} 6020 -470 0 0 {name=l426 lab=rtop}
C {devices/lab_pin.sym} 5980 -500 0 0 {name=l427 lab=pdio}
C {devices/lab_pin.sym} 6020 -500 0 0 {name=l428 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6300 -500 0 0 {name=MP2v W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6320 -530 0 0 {name=l429 lab=vdd}
C {devices/lab_pin.sym} 6320 -470 0 0 {name=l430 lab=rtop}
C {devices/lab_pin.sym} 6280 -500 0 0 {name=l431 lab=pdio}
C {devices/lab_pin.sym} 6320 -500 0 0 {name=l432 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6600 -500 0 0 {name=MP2w W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6620 -530 0 0 {name=l433 lab=vdd}
C {devices/lab_pin.sym} 6620 -470 0 0 {name=l434 lab=rtop}
C {devices/lab_pin.sym} 6580 -500 0 0 {name=l435 lab=pdio}
C {devices/lab_pin.sym} 6620 -500 0 0 {name=l436 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6900 -500 0 0 {name=MP2x W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6920 -530 0 0 {name=l437 lab=vdd}
C {devices/lab_pin.sym} 6920 -470 0 0 {name=l438 lab=rtop}
C {devices/lab_pin.sym} 6880 -500 0 0 {name=l439 lab=pdio}
C {devices/lab_pin.sym} 6920 -500 0 0 {name=l440 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7200 -500 0 0 {name=MP3a W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 -530 0 0 {name=l441 lab=vdd}
C {devices/lab_pin.sym} 7220 -470 0 0 {name=l442 lab=outn}
C {devices/lab_pin.sym} 7180 -500 0 0 {name=l443 lab=pdio}
C {devices/lab_pin.sym} 7220 -500 0 0 {name=l444 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7500 -500 0 0 {name=MP3b W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7520 -530 0 0 {name=l445 lab=vdd}
C {devices/lab_pin.sym} 7520 -470 0 0 {name=l446 lab=outn}
C {devices/lab_pin.sym} 7480 -500 0 0 {name=l447 lab=pdio}
C {devices/lab_pin.sym} 7520 -500 0 0 {name=l448 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7800 -500 0 0 {name=MP3c W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7820 -530 0 0 {name=l449 lab=vdd}
C {devices/lab_pin.sym} 7820 -470 0 0 {name=l450 lab=outn}
C {devices/lab_pin.sym} 7780 -500 0 0 {name=l451 lab=pdio}
C {devices/lab_pin.sym} 7820 -500 0 0 {name=l452 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 8100 -500 0 0 {name=MP3d W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8120 -530 0 0 {name=l453 lab=vdd}
C {devices/lab_pin.sym} 8120 -470 0 0 {name=l454 lab=outn}
C {devices/lab_pin.sym} 8080 -500 0 0 {name=l455 lab=pdio}
C {devices/lab_pin.sym} 8120 -500 0 0 {name=l456 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 8400 -500 0 0 {name=MP3e W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8420 -530 0 0 {name=l457 lab=vdd}
C {devices/lab_pin.sym} 8420 -470 0 0 {name=l458 lab=outn}
C {devices/lab_pin.sym} 8380 -500 0 0 {name=l459 lab=pdio}
C {devices/lab_pin.sym} 8420 -500 0 0 {name=l460 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 8700 -500 0 0 {name=MP3f W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8720 -530 0 0 {name=l461 lab=vdd}
C {devices/lab_pin.sym} 8720 -470 0 0 {name=l462 lab=outn}
C {devices/lab_pin.sym} 8680 -500 0 0 {name=l463 lab=pdio}
C {devices/lab_pin.sym} 8720 -500 0 0 {name=l464 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 9000 -500 0 0 {name=MP3g W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9020 -530 0 0 {name=l465 lab=vdd}
C {devices/lab_pin.sym} 9020 -470 0 0 {name=l466 lab=outn}
C {devices/lab_pin.sym} 8980 -500 0 0 {name=l467 lab=pdio}
C {devices/lab_pin.sym} 9020 -500 0 0 {name=l468 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 9300 -500 0 0 {name=MP3h W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9320 -530 0 0 {name=l469 lab=vdd}
C {devices/lab_pin.sym} 9320 -470 0 0 {name=l470 lab=outn}
C {devices/lab_pin.sym} 9280 -500 0 0 {name=l471 lab=pdio}
C {devices/lab_pin.sym} 9320 -500 0 0 {name=l472 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 9600 -500 0 0 {name=MP3i W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9620 -530 0 0 {name=l473 lab=vdd}
C {devices/lab_pin.sym} 9620 -470 0 0 {name=l474 lab=outn}
C {devices/lab_pin.sym} 9580 -500 0 0 {name=l475 lab=pdio}
C {devices/lab_pin.sym} 9620 -500 0 0 {name=l476 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 9900 -500 0 0 {name=MP3j W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9920 -530 0 0 {name=l477 lab=vdd}
C {devices/lab_pin.sym} 9920 -470 0 0 {name=l478 lab=outn}
C {devices/lab_pin.sym} 9880 -500 0 0 {name=l479 lab=pdio}
C {devices/lab_pin.sym} 9920 -500 0 0 {name=l480 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 10200 -500 0 0 {name=MP3k W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 10220 -530 0 0 {name=l481 lab=vdd}
C {devices/lab_pin.sym} 10220 -470 0 0 {name=l482 lab=outn}
C {devices/lab_pin.sym} 10180 -500 0 0 {name=l483 lab=pdio}
C {devices/lab_pin.sym} 10220 -500 0 0 {name=l484 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 10500 -500 0 0 {name=MP3l W=32 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 10520 -530 0 0 {name=l485 lab=vdd}
C {devices/lab_pin.sym} 10520 -470 0 0 {name=l486 lab=outn}
C {devices/lab_pin.sym} 10480 -500 0 0 {name=l487 lab=pdio}
C {devices/lab_pin.sym} 10520 -500 0 0 {name=l488 lab=vdd}
T {R_ref top: 24 units, 120 uA
outn source: 12 units, 60 uA, for 12 master units
interleaved in one row with the R_ref units} -40 -450 0 0 0.2 0.2 {}
