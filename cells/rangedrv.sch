v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=range_lo}
C {devices/opin.sym} -400 -370 0 0 {name=p2 lab=conn}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=connb}
C {devices/opin.sym} -400 -310 0 0 {name=p4 lab=park}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=parkb}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vss}
T {range_lo high: park off, then connect on} -400 -500 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=Mi0p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l2 lab=rlb}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=range_lo}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
T {minimum: light load on range_lo} 50 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=Mi0n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -310 0 0 {name=l5 lab=rlb}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l6 lab=range_lo}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=Mi1p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l10 lab=rl}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l11 lab=rlb}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=Mi1n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l13 lab=rl}
C {devices/lab_pin.sym} -20 20 0 0 {name=l14 lab=rlb}
C {devices/lab_pin.sym} 20 50 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 20 0 0 {name=l16 lab=vss}
T {connect enable cn = nor(rlb, pkd)} 400 -500 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=Mnca W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -190 0 0 {name=l17 lab=cn}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l18 lab=rlb}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 -160 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 -160 0 0 {name=Mncb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -190 0 0 {name=l21 lab=cn}
C {devices/lab_pin.sym} 540 -160 0 0 {name=l22 lab=pkd}
C {devices/lab_pin.sym} 580 -130 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=Mnpa W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l26 lab=xcn}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l27 lab=rlb}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l28 lab=vdd}
T {series pair twice n width} 450 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -280 0 0 {name=Mnpb W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -310 0 0 {name=l29 lab=xcn}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l30 lab=cn}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l31 lab=pkd}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l32 lab=vdd}
T {park enable pn = nor(rl, cnd)} 400 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=Mpna W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 0 {name=l33 lab=pn}
C {devices/lab_pin.sym} 380 240 0 0 {name=l34 lab=rl}
C {devices/lab_pin.sym} 420 270 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 420 240 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 240 0 0 {name=Mpnb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 210 0 0 {name=l37 lab=pn}
C {devices/lab_pin.sym} 540 240 0 0 {name=l38 lab=cnd}
C {devices/lab_pin.sym} 580 270 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 580 240 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mppa W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l42 lab=xpn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l43 lab=rl}
C {devices/lab_pin.sym} 420 0 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 120 0 0 {name=Mppb W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 0 {name=l45 lab=xpn}
C {devices/lab_pin.sym} 420 150 0 0 {name=l46 lab=pn}
C {devices/lab_pin.sym} 380 120 0 0 {name=l47 lab=cnd}
C {devices/lab_pin.sym} 420 120 0 0 {name=l48 lab=vdd}
T {connect: cn, conn, then connb, then the delay back to nor_p} 900 -500 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=Mcpp W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l50 lab=cnp}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l51 lab=cn}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l52 lab=vdd}
T {taper, 16 um of driver gate} 950 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -280 0 0 {name=Mcpn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -310 0 0 {name=l53 lab=cnp}
C {devices/lab_pin.sym} 880 -280 0 0 {name=l54 lab=cn}
C {devices/lab_pin.sym} 920 -250 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 920 -280 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=Mcdp W=12 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -430 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1320 -370 0 0 {name=l58 lab=conn}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l59 lab=cnp}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l60 lab=vdd}
T {20 units x 92 fF, 1.8 pF; sized for 34} 1350 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -280 0 0 {name=Mcdn W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -310 0 0 {name=l61 lab=conn}
C {devices/lab_pin.sym} 1280 -280 0 0 {name=l62 lab=cnp}
C {devices/lab_pin.sym} 1320 -250 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1320 -280 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=Mcbp W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -430 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1720 -370 0 0 {name=l66 lab=connb}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l67 lab=conn}
C {devices/lab_pin.sym} 1720 -400 0 0 {name=l68 lab=vdd}
T {after conn; 20 x 10 fF, 0.2 pF} 1750 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -280 0 0 {name=Mcbn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -310 0 0 {name=l69 lab=connb}
C {devices/lab_pin.sym} 1680 -280 0 0 {name=l70 lab=conn}
C {devices/lab_pin.sym} 1720 -250 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1720 -280 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 0 {name=Mclp W=0.84 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -430 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2120 -370 0 0 {name=l74 lab=cnd}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l75 lab=connb}
C {devices/lab_pin.sym} 2120 -400 0 0 {name=l76 lab=vdd}
T {long L sets the gap} 2150 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -280 0 0 {name=Mcln W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -310 0 0 {name=l77 lab=cnd}
C {devices/lab_pin.sym} 2080 -280 0 0 {name=l78 lab=connb}
C {devices/lab_pin.sym} 2120 -250 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2120 -280 0 0 {name=l80 lab=vss}
T {park: pn, park, then parkb, then the delay back to nor_c} 900 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=Mkpp W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 920 130 0 0 {name=l82 lab=pnp}
C {devices/lab_pin.sym} 880 100 0 0 {name=l83 lab=pn}
C {devices/lab_pin.sym} 920 100 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=Mkpn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 190 0 0 {name=l85 lab=pnp}
C {devices/lab_pin.sym} 880 220 0 0 {name=l86 lab=pn}
C {devices/lab_pin.sym} 920 250 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 920 220 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=Mkdp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l90 lab=park}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l91 lab=pnp}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l92 lab=vdd}
T {20 x 5.5 fF, 0.11 pF} 1350 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=Mkdn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 190 0 0 {name=l93 lab=park}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l94 lab=pnp}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=Mkbp W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l98 lab=parkb}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l99 lab=park}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l100 lab=vdd}
T {after park; 20 x 2 fF of bus} 1750 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 220 0 0 {name=Mkbn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 190 0 0 {name=l101 lab=parkb}
C {devices/lab_pin.sym} 1680 220 0 0 {name=l102 lab=park}
C {devices/lab_pin.sym} 1720 250 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1720 220 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 100 0 0 {name=Mklp W=0.84 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 70 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2120 130 0 0 {name=l106 lab=pkd}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l107 lab=parkb}
C {devices/lab_pin.sym} 2120 100 0 0 {name=l108 lab=vdd}
T {long L sets the gap} 2150 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 220 0 0 {name=Mkln W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 190 0 0 {name=l109 lab=pkd}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l110 lab=parkb}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l112 lab=vss}
C {devices/capa.sym} -200 400 0 0 {name=cwire_conn m=1 value=10f}
C {devices/lab_pin.sym} -200 370 0 0 {name=l113 lab=conn}
C {devices/lab_pin.sym} -200 430 0 0 {name=l114 lab=vss}
T {estimated wiring} -170 390 0 0 0.2 0.2 {}
C {devices/capa.sym} -100 400 0 0 {name=cwire_connb m=1 value=5f}
C {devices/lab_pin.sym} -100 370 0 0 {name=l115 lab=connb}
C {devices/lab_pin.sym} -100 430 0 0 {name=l116 lab=vss}
T {estimated wiring} -70 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 400 0 0 {name=cwire_park m=1 value=5f}
C {devices/lab_pin.sym} 0 370 0 0 {name=l117 lab=park}
C {devices/lab_pin.sym} 0 430 0 0 {name=l118 lab=vss}
T {estimated wiring} 30 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 400 0 0 {name=cwire_parkb m=1 value=5f}
C {devices/lab_pin.sym} 100 370 0 0 {name=l119 lab=parkb}
C {devices/lab_pin.sym} 100 430 0 0 {name=l120 lab=vss}
T {estimated wiring} 130 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 400 0 0 {name=cwire_cn m=1 value=1f}
C {devices/lab_pin.sym} 200 370 0 0 {name=l121 lab=cn}
C {devices/lab_pin.sym} 200 430 0 0 {name=l122 lab=vss}
T {estimated wiring} 230 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 400 0 0 {name=cwire_pn m=1 value=1f}
C {devices/lab_pin.sym} 300 370 0 0 {name=l123 lab=pn}
C {devices/lab_pin.sym} 300 430 0 0 {name=l124 lab=vss}
T {estimated wiring} 330 390 0 0 0.2 0.2 {}
