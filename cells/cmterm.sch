v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} -600 0 0 0 {name=RS1 W=0.35 L=430 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -600 -30 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} -600 30 0 0 {name=l2 lab=cm}
C {devices/lab_pin.sym} -620 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 0 0 0 {name=RS2 W=0.35 L=430 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l4 lab=inn}
C {devices/lab_pin.sym} -400 30 0 0 {name=l5 lab=cm}
C {devices/lab_pin.sym} -420 0 0 0 {name=l6 lab=vss}
T {sense, one a side
400 kOhm of res_high_po, 1230 squares:
cm is the mean of inp and inn, so the
inverters see no differential signal;
2.5 uS a side of differential load,
linear, and no mismatch of MOS in it} -640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MPP1 W=8.8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=MNP1 W=2 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l7 lab=vddi}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l8 lab=vddi}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l9 lab=cm}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 lab=inp}
C {devices/lab_pin.sym} -20 60 0 0 {name=l12 lab=cm}
C {devices/lab_pin.sym} 20 90 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 20 60 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -60 0 0 {name=MPP2 W=8.8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 60 0 0 {name=MNP2 W=2 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -90 0 0 {name=l15 lab=vddi}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l16 lab=vddi}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l17 lab=cm}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l18 lab=inp}
C {devices/lab_pin.sym} 120 30 0 0 {name=l19 lab=inp}
C {devices/lab_pin.sym} 80 60 0 0 {name=l20 lab=cm}
C {devices/lab_pin.sym} 120 90 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 120 60 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -60 0 0 {name=MPP3 W=8.8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 60 0 0 {name=MNP3 W=2 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l23 lab=vddi}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l24 lab=vddi}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l25 lab=cm}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l26 lab=inp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l27 lab=inp}
C {devices/lab_pin.sym} 180 60 0 0 {name=l28 lab=cm}
C {devices/lab_pin.sym} 220 90 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 220 60 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -60 0 0 {name=MPP4 W=8.8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 60 0 0 {name=MNP4 W=2 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l31 lab=vddi}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l32 lab=vddi}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l33 lab=cm}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l34 lab=inp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l35 lab=inp}
C {devices/lab_pin.sym} 280 60 0 0 {name=l36 lab=cm}
C {devices/lab_pin.sym} 320 90 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 320 60 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -60 0 0 {name=MPP5 W=8.8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 60 0 0 {name=MNP5 W=2 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l39 lab=vddi}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l40 lab=vddi}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l41 lab=cm}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l42 lab=inp}
C {devices/lab_pin.sym} 420 30 0 0 {name=l43 lab=inp}
C {devices/lab_pin.sym} 380 60 0 0 {name=l44 lab=cm}
C {devices/lab_pin.sym} 420 90 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 420 60 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -60 0 0 {name=MPP6 W=8.8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 60 0 0 {name=MNP6 W=2 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -90 0 0 {name=l47 lab=vddi}
C {devices/lab_pin.sym} 520 -60 0 0 {name=l48 lab=vddi}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l49 lab=cm}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l50 lab=inp}
C {devices/lab_pin.sym} 520 30 0 0 {name=l51 lab=inp}
C {devices/lab_pin.sym} 480 60 0 0 {name=l52 lab=cm}
C {devices/lab_pin.sym} 520 90 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 520 60 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -60 0 0 {name=MPP7 W=8.8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 60 0 0 {name=MNP7 W=2 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l55 lab=vddi}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l56 lab=vddi}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l57 lab=cm}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l58 lab=inp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l59 lab=inp}
C {devices/lab_pin.sym} 580 60 0 0 {name=l60 lab=cm}
C {devices/lab_pin.sym} 620 90 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 620 60 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -60 0 0 {name=MPP8 W=8.8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 60 0 0 {name=MNP8 W=2 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l63 lab=vddi}
C {devices/lab_pin.sym} 720 -60 0 0 {name=l64 lab=vddi}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l65 lab=cm}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l66 lab=inp}
C {devices/lab_pin.sym} 720 30 0 0 {name=l67 lab=inp}
C {devices/lab_pin.sym} 680 60 0 0 {name=l68 lab=cm}
C {devices/lab_pin.sym} 720 90 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 720 60 0 0 {name=l70 lab=vss}
T {injection into inp, 8 units of 2/8.8 um at L = 1 um, 4 fingers:
four of gmin's 0.5/2.2 um units each, so the input common mode
sits at gmin's own trip point, where its gm is flattest (R9)
8 x 110 uS = 880 uS of common mode a side at tt (690 at ss,
-40 C, passives high) against the 100 uS of the 10 kOhm source:
a 100 mV step reaches OTA1 as 9 to 12 mV; gates on cm, so only
the drains load the input (R5); their gds, 11 to 15 uS, is the loss} -40 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -60 0 0 {name=MPN1 W=8.8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 60 0 0 {name=MNN1 W=2 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -90 0 0 {name=l71 lab=vddi}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l72 lab=vddi}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l73 lab=cm}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l74 lab=inn}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l75 lab=inn}
C {devices/lab_pin.sym} 980 60 0 0 {name=l76 lab=cm}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -60 0 0 {name=MPN2 W=8.8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 60 0 0 {name=MNN2 W=2 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -90 0 0 {name=l79 lab=vddi}
C {devices/lab_pin.sym} 1120 -60 0 0 {name=l80 lab=vddi}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l81 lab=cm}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l82 lab=inn}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l83 lab=inn}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l84 lab=cm}
C {devices/lab_pin.sym} 1120 90 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1120 60 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -60 0 0 {name=MPN3 W=8.8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 60 0 0 {name=MNN3 W=2 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l87 lab=vddi}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l88 lab=vddi}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l89 lab=cm}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l90 lab=inn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l91 lab=inn}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l92 lab=cm}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -60 0 0 {name=MPN4 W=8.8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 60 0 0 {name=MNN4 W=2 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -90 0 0 {name=l95 lab=vddi}
C {devices/lab_pin.sym} 1320 -60 0 0 {name=l96 lab=vddi}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l97 lab=cm}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l98 lab=inn}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l99 lab=inn}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l100 lab=cm}
C {devices/lab_pin.sym} 1320 90 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1320 60 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -60 0 0 {name=MPN5 W=8.8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 60 0 0 {name=MNN5 W=2 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -90 0 0 {name=l103 lab=vddi}
C {devices/lab_pin.sym} 1420 -60 0 0 {name=l104 lab=vddi}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l105 lab=cm}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l106 lab=inn}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l107 lab=inn}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l108 lab=cm}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1420 60 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -60 0 0 {name=MPN6 W=8.8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 60 0 0 {name=MNN6 W=2 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -90 0 0 {name=l111 lab=vddi}
C {devices/lab_pin.sym} 1520 -60 0 0 {name=l112 lab=vddi}
C {devices/lab_pin.sym} 1480 -60 0 0 {name=l113 lab=cm}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l114 lab=inn}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l115 lab=inn}
C {devices/lab_pin.sym} 1480 60 0 0 {name=l116 lab=cm}
C {devices/lab_pin.sym} 1520 90 0 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 1520 60 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -60 0 0 {name=MPN7 W=8.8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 60 0 0 {name=MNN7 W=2 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -90 0 0 {name=l119 lab=vddi}
C {devices/lab_pin.sym} 1620 -60 0 0 {name=l120 lab=vddi}
C {devices/lab_pin.sym} 1580 -60 0 0 {name=l121 lab=cm}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l122 lab=inn}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l123 lab=inn}
C {devices/lab_pin.sym} 1580 60 0 0 {name=l124 lab=cm}
C {devices/lab_pin.sym} 1620 90 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 1620 60 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -60 0 0 {name=MPN8 W=8.8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 60 0 0 {name=MNN8 W=2 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -90 0 0 {name=l127 lab=vddi}
C {devices/lab_pin.sym} 1720 -60 0 0 {name=l128 lab=vddi}
C {devices/lab_pin.sym} 1680 -60 0 0 {name=l129 lab=cm}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l130 lab=inn}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l131 lab=inn}
C {devices/lab_pin.sym} 1680 60 0 0 {name=l132 lab=cm}
C {devices/lab_pin.sym} 1720 90 0 0 {name=l133 lab=vss}
C {devices/lab_pin.sym} 1720 60 0 0 {name=l134 lab=vss}
T {injection into inn, same units;
their mismatch makes an input offset,
not a differential conductance} 960 110 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=vddi}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=vss}
C {devices/capa.sym} 1920 0 0 0 {name=Cwire1 m=1 value=6f}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l135 lab=inp}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l136 lab=vss}
C {devices/capa.sym} 2040 0 0 0 {name=Cwire2 m=1 value=6f}
C {devices/lab_pin.sym} 2040 -30 0 0 {name=l137 lab=inn}
C {devices/lab_pin.sym} 2040 30 0 0 {name=l138 lab=vss}
C {devices/capa.sym} 2160 0 0 0 {name=Cwire3 m=1 value=4f}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l139 lab=cm}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l140 lab=vss}
T {estimated wiring} 1900 60 0 0 0.2 0.2 {}
T {common-mode load of the input with no differential conductance but the gds:
the old diode and cross pair cancelled two 200 uS terms, and their mismatch
left up to 18 uS a side that moved with the common mode (R9)} -300 -400 0 0 0.25 0.25 {}
