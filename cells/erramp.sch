v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -370 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -340 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -310 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=taila}
C {devices/iopin.sym} -400 -250 0 0 {name=p5 lab=tailb}
C {devices/iopin.sym} -400 -220 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MP1 W=10 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=taila}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l2 lab=d1}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 lab=inn}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=taila}
T {input pair, wells on their own tails
lvt for 0.45 to 0.65 V in at 1.62 V
W/L 5/4 keeps 0.2 V of vds at ff
80 um2 for 1.2 mV of vth spread} -40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=MP2 W=10 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l5 lab=tailb}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l6 lab=o1}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l7 lab=inp}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l8 lab=tailb}
C {sky130_fd_pr/res_high_po.sym} 700 -100 0 0 {name=RD1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l9 lab=taila}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l10 lab=r1}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l11 lab=vss}
T {degeneration, 3 x 200 kOhm
gm1 near 2 uS for a 40 kHz gbw
split tails: no dc drop} 660 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 950 -100 0 0 {name=RD2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 950 -130 0 0 {name=l12 lab=r1}
C {devices/lab_pin.sym} 950 -70 0 0 {name=l13 lab=r2}
C {devices/lab_pin.sym} 930 -100 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -100 0 0 {name=RD3 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -130 0 0 {name=l15 lab=r2}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=l16 lab=tailb}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MN1a W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l18 lab=d1}
C {devices/lab_pin.sym} 20 330 0 0 {name=l19 lab=s1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l20 lab=d1}
C {devices/lab_pin.sym} 20 300 0 0 {name=l21 lab=vss}
T {load, two in series for L = 40 um
lvt keeps d1 low enough at ff, hot} -40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=MN1b W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l22 lab=s1}
C {devices/lab_pin.sym} 20 530 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} -20 500 0 0 {name=l24 lab=d1}
C {devices/lab_pin.sym} 20 500 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=MN2a W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l26 lab=o1}
C {devices/lab_pin.sym} 320 330 0 0 {name=l27 lab=s2}
C {devices/lab_pin.sym} 280 300 0 0 {name=l28 lab=d1}
C {devices/lab_pin.sym} 320 300 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 500 0 0 {name=MN2b W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l30 lab=s2}
C {devices/lab_pin.sym} 320 530 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 280 500 0 0 {name=l32 lab=d1}
C {devices/lab_pin.sym} 320 500 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 300 0 0 {name=MN3 W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l34 lab=out}
C {devices/lab_pin.sym} 720 330 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 680 300 0 0 {name=l36 lab=o1}
C {devices/lab_pin.sym} 720 300 0 0 {name=l37 lab=vss}
T {second stage, 2.5 uA
near the load's current density} 660 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 300 0 0 {name=RZ W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l38 lab=o1}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l39 lab=cz}
C {devices/lab_pin.sym} 980 300 0 0 {name=l40 lab=vss}
T {50 kOhm, about 1/gm2} 960 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=CC1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l41 lab=cz}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l42 lab=out}
T {miller, 5 x 1.8 pF} 1160 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=CC2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l43 lab=cz}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l44 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=CC3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l45 lab=cz}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l46 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=CC4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l47 lab=cz}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l48 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=CC5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l49 lab=cz}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l50 lab=out}
C {devices/capa.sym} 0 800 0 0 {name=cwire_inp m=1 value=5f}
C {devices/lab_pin.sym} 0 770 0 0 {name=l51 lab=inp}
C {devices/lab_pin.sym} 0 830 0 0 {name=l52 lab=vss}
C {devices/capa.sym} 120 800 0 0 {name=cwire_inn m=1 value=5f}
C {devices/lab_pin.sym} 120 770 0 0 {name=l53 lab=inn}
C {devices/lab_pin.sym} 120 830 0 0 {name=l54 lab=vss}
C {devices/capa.sym} 240 800 0 0 {name=cwire_d1 m=1 value=3f}
C {devices/lab_pin.sym} 240 770 0 0 {name=l55 lab=d1}
C {devices/lab_pin.sym} 240 830 0 0 {name=l56 lab=vss}
C {devices/capa.sym} 360 800 0 0 {name=cwire_o1 m=1 value=5f}
C {devices/lab_pin.sym} 360 770 0 0 {name=l57 lab=o1}
C {devices/lab_pin.sym} 360 830 0 0 {name=l58 lab=vss}
C {devices/capa.sym} 480 800 0 0 {name=cwire_out m=1 value=10f}
C {devices/lab_pin.sym} 480 770 0 0 {name=l59 lab=out}
C {devices/lab_pin.sym} 480 830 0 0 {name=l60 lab=vss}
C {devices/capa.sym} 600 800 0 0 {name=cwire_taila m=1 value=5f}
C {devices/lab_pin.sym} 600 770 0 0 {name=l61 lab=taila}
C {devices/lab_pin.sym} 600 830 0 0 {name=l62 lab=vss}
C {devices/capa.sym} 720 800 0 0 {name=cwire_tailb m=1 value=5f}
C {devices/lab_pin.sym} 720 770 0 0 {name=l63 lab=tailb}
C {devices/lab_pin.sym} 720 830 0 0 {name=l64 lab=vss}
T {estimated wiring} 0 860 0 0 0.2 0.2 {}
