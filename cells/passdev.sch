v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -370 0 0 {name=p1 lab=gate}
C {devices/iopin.sym} -400 -340 0 0 {name=p2 lab=vddi}
C {devices/iopin.sym} -400 -310 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {devices/iopin.sym} -400 -250 0 0 {name=p5 lab=su}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 W=960 L=1 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=vddi}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=pg}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {pass, 80 fingers of 12 um
vsd - vdsat 65 mV at ss, cold, 0.7 mA
L = 1 for its gds at 0.2 V of vsd
well on vdd} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 0 0 0 {name=MPD W=12 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} -280 30 0 0 {name=l76 lab=pg}
C {devices/lab_pin.sym} -320 0 0 0 {name=l77 lab=pg}
C {devices/lab_pin.sym} -280 0 0 0 {name=l78 lab=vdd}
T {diode, one pass finger
1/80 of the pass current
holds pg on vdd at every frequency} -340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MN4 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l79 lab=pg}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l81 lab=gate}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l82 lab=vss}
T {driver, 5 to 15 uA into the diode
L = 8: its gds adds no supply path
80 gm: crossover 56 to 82 kHz} 960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MN1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=su}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=vddi}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {senses vddi, trips near 0.5 V
against the pull-ups} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MP3 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l86 lab=su}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l87 lab=vddi}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l88 lab=vdd}
T {pull-up before the bias is up
off while vddi is near vdd
under 1 uA at ff, hot} 1260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MN2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l9 lab=pg}
C {devices/lab_pin.sym} 720 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 680 0 0 0 {name=l11 lab=su}
C {devices/lab_pin.sym} 720 0 0 0 {name=l12 lab=vss}
T {pulls pg low
while vddi is low} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CD1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l13 lab=vddi}
C {devices/lab_pin.sym} 0 430 0 0 {name=l14 lab=vss}
T {decoupling, 28 x 1.8 pF} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=CD2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 0 {name=l15 lab=vddi}
C {devices/lab_pin.sym} 200 430 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=CD3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 0 {name=l17 lab=vddi}
C {devices/lab_pin.sym} 400 430 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=CD4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 370 0 0 {name=l19 lab=vddi}
C {devices/lab_pin.sym} 600 430 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CD5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l21 lab=vddi}
C {devices/lab_pin.sym} 800 430 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=CD6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l23 lab=vddi}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=CD7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l25 lab=vddi}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=CD8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 370 0 0 {name=l27 lab=vddi}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=CD9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l29 lab=vddi}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 400 0 0 {name=CD10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l31 lab=vddi}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 400 0 0 {name=CD11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 370 0 0 {name=l33 lab=vddi}
C {devices/lab_pin.sym} 2000 430 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 400 0 0 {name=CD12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 370 0 0 {name=l35 lab=vddi}
C {devices/lab_pin.sym} 2200 430 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 400 0 0 {name=CD13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 370 0 0 {name=l37 lab=vddi}
C {devices/lab_pin.sym} 2400 430 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 400 0 0 {name=CD14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 370 0 0 {name=l39 lab=vddi}
C {devices/lab_pin.sym} 2600 430 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 650 0 0 {name=CD15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 620 0 0 {name=l41 lab=vddi}
C {devices/lab_pin.sym} 0 680 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 650 0 0 {name=CD16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 620 0 0 {name=l43 lab=vddi}
C {devices/lab_pin.sym} 200 680 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 650 0 0 {name=CD17 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 620 0 0 {name=l45 lab=vddi}
C {devices/lab_pin.sym} 400 680 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 650 0 0 {name=CD18 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 620 0 0 {name=l47 lab=vddi}
C {devices/lab_pin.sym} 600 680 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 650 0 0 {name=CD19 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 620 0 0 {name=l49 lab=vddi}
C {devices/lab_pin.sym} 800 680 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 650 0 0 {name=CD20 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 620 0 0 {name=l51 lab=vddi}
C {devices/lab_pin.sym} 1000 680 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 650 0 0 {name=CD21 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 620 0 0 {name=l53 lab=vddi}
C {devices/lab_pin.sym} 1200 680 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 650 0 0 {name=CD22 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 620 0 0 {name=l55 lab=vddi}
C {devices/lab_pin.sym} 1400 680 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 650 0 0 {name=CD23 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 620 0 0 {name=l57 lab=vddi}
C {devices/lab_pin.sym} 1600 680 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 650 0 0 {name=CD24 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 620 0 0 {name=l59 lab=vddi}
C {devices/lab_pin.sym} 1800 680 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 650 0 0 {name=CD25 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 620 0 0 {name=l61 lab=vddi}
C {devices/lab_pin.sym} 2000 680 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 650 0 0 {name=CD26 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 620 0 0 {name=l63 lab=vddi}
C {devices/lab_pin.sym} 2200 680 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 650 0 0 {name=CD27 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 620 0 0 {name=l65 lab=vddi}
C {devices/lab_pin.sym} 2400 680 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 650 0 0 {name=CD28 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 620 0 0 {name=l67 lab=vddi}
C {devices/lab_pin.sym} 2600 680 0 0 {name=l68 lab=vss}
C {devices/capa.sym} 0 1100 0 0 {name=cwire_gate m=1 value=20f}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l69 lab=gate}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l70 lab=vss}
C {devices/capa.sym} 360 1100 0 0 {name=cwire_pg m=1 value=20f}
C {devices/lab_pin.sym} 360 1070 0 0 {name=l83 lab=pg}
C {devices/lab_pin.sym} 360 1130 0 0 {name=l84 lab=vss}
C {devices/capa.sym} 120 1100 0 0 {name=cwire_vddi m=1 value=50f}
C {devices/lab_pin.sym} 120 1070 0 0 {name=l71 lab=vddi}
C {devices/lab_pin.sym} 120 1130 0 0 {name=l72 lab=vss}
C {devices/capa.sym} 240 1100 0 0 {name=cwire_su m=1 value=5f}
C {devices/lab_pin.sym} 240 1070 0 0 {name=l73 lab=su}
C {devices/lab_pin.sym} 240 1130 0 0 {name=l74 lab=vss}
T {estimated wiring} 0 1160 0 0 0.2 0.2 {}
