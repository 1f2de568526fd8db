v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 -560 0 0 {name=p1 lab=range_lo}
C {devices/ipin.sym} -700 -520 0 0 {name=p2 lab=range_vlo}
C {devices/opin.sym} -700 -480 0 0 {name=p3 lab=conn}
C {devices/opin.sym} -700 -440 0 0 {name=p4 lab=connb}
C {devices/opin.sym} -700 -400 0 0 {name=p5 lab=park}
C {devices/opin.sym} -700 -360 0 0 {name=p6 lab=parkb}
C {devices/opin.sym} -700 -320 0 0 {name=p7 lab=connv}
C {devices/opin.sym} -700 -280 0 0 {name=p8 lab=connvb}
C {devices/opin.sym} -700 -240 0 0 {name=p9 lab=parkv}
C {devices/opin.sym} -700 -200 0 0 {name=p10 lab=parkvb}
C {devices/iopin.sym} -700 -160 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -700 -120 0 0 {name=p12 lab=vss}
T {range_lo or range_vlo high: bank A and cancel cells parked off, then connected} -400 -500 0 0 0 0.3 0.3 {}
T {minimum: light load on range_lo} 50 -410 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=Mi0p W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1001 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l1002 lab=range_lo}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l1003 lab=xrl}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l1004 lab=vdd}
T {nor of both pins: bank a and the cancel cells in either low range} 50 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -340 0 0 {name=Mi0q W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l1006 lab=range_vlo}
C {devices/lab_pin.sym} 20 -310 0 0 {name=l1007 lab=rlb}
C {devices/lab_pin.sym} 20 -340 0 0 {name=l1008 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=Mi0n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l1010 lab=range_lo}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l1011 lab=vss}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l1012 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 -280 0 0 {name=Mi0m W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -310 0 0 {name=l1013 lab=rlb}
C {devices/lab_pin.sym} -220 -280 0 0 {name=l1014 lab=range_vlo}
C {devices/lab_pin.sym} -180 -250 0 0 {name=l1015 lab=vss}
C {devices/lab_pin.sym} -180 -280 0 0 {name=l1016 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=Mv0p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l1017 lab=vdd}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l1018 lab=range_vlo}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l1019 lab=rvb}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l1020 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1220 0 0 {name=Mv0n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1190 0 0 {name=l1021 lab=rvb}
C {devices/lab_pin.sym} -20 1220 0 0 {name=l1022 lab=range_vlo}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l1023 lab=vss}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l1024 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=Mv1p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l1025 lab=vdd}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l1026 lab=rvb}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l1027 lab=rv}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l1028 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1520 0 0 {name=Mv1n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1490 0 0 {name=l1029 lab=rv}
C {devices/lab_pin.sym} -20 1520 0 0 {name=l1030 lab=rvb}
C {devices/lab_pin.sym} 20 1550 0 0 {name=l1031 lab=vss}
C {devices/lab_pin.sym} 20 1520 0 0 {name=l1032 lab=vss}
T {range_vlo high: bank B parked off, then connected; the lag bypass opens with it} 0 1000 0 0 0 0.3 0.3 {}
T {connvect enable cv = nor(rvb, pvd)} 400 1000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1340 0 0 {name=Mncav W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1310 0 0 {name=l1033 lab=cv}
C {devices/lab_pin.sym} 380 1340 0 0 {name=l1034 lab=rvb}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l1035 lab=vss}
C {devices/lab_pin.sym} 420 1340 0 0 {name=l1036 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 1340 0 0 {name=Mncbv W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1310 0 0 {name=l1037 lab=cv}
C {devices/lab_pin.sym} 540 1340 0 0 {name=l1038 lab=pvd}
C {devices/lab_pin.sym} 580 1370 0 0 {name=l1039 lab=vss}
C {devices/lab_pin.sym} 580 1340 0 0 {name=l1040 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=Mnpav W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l1041 lab=vdd}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l1042 lab=xcv}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l1043 lab=rvb}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l1044 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1220 0 0 {name=Mnpbv W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1190 0 0 {name=l1045 lab=xcv}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l1046 lab=cv}
C {devices/lab_pin.sym} 380 1220 0 0 {name=l1047 lab=pvd}
C {devices/lab_pin.sym} 420 1220 0 0 {name=l1048 lab=vdd}
T {parkv enable pv = nor(rv, cvd)} 400 1500 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1740 0 0 {name=Mpnav W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1710 0 0 {name=l1049 lab=pv}
C {devices/lab_pin.sym} 380 1740 0 0 {name=l1050 lab=rv}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l1051 lab=vss}
C {devices/lab_pin.sym} 420 1740 0 0 {name=l1052 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 1740 0 0 {name=Mpnbv W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1710 0 0 {name=l1053 lab=pv}
C {devices/lab_pin.sym} 540 1740 0 0 {name=l1054 lab=cvd}
C {devices/lab_pin.sym} 580 1770 0 0 {name=l1055 lab=vss}
C {devices/lab_pin.sym} 580 1740 0 0 {name=l1056 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=Mppav W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l1057 lab=vdd}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l1058 lab=xpv}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l1059 lab=rv}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l1060 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1620 0 0 {name=Mppbv W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1590 0 0 {name=l1061 lab=xpv}
C {devices/lab_pin.sym} 420 1650 0 0 {name=l1062 lab=pv}
C {devices/lab_pin.sym} 380 1620 0 0 {name=l1063 lab=cvd}
C {devices/lab_pin.sym} 420 1620 0 0 {name=l1064 lab=vdd}
T {connvect: cv, connv, then connvvb, then the delay back to nor_pv} 900 1000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1100 0 0 {name=Mcppv W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {taper, 32 um of driver gate} 950 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l1065 lab=vdd}
C {devices/lab_pin.sym} 920 1130 0 0 {name=l1066 lab=cvp}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l1067 lab=cv}
C {devices/lab_pin.sym} 920 1100 0 0 {name=l1068 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1220 0 0 {name=Mcpnv W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1190 0 0 {name=l1069 lab=cvp}
C {devices/lab_pin.sym} 880 1220 0 0 {name=l1070 lab=cv}
C {devices/lab_pin.sym} 920 1250 0 0 {name=l1071 lab=vss}
C {devices/lab_pin.sym} 920 1220 0 0 {name=l1072 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1100 0 0 {name=Mcdpv W=24 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {40 units x 92 fF and 16 lag gates, 4 pF} 1350 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1070 0 0 {name=l1073 lab=vdd}
C {devices/lab_pin.sym} 1320 1130 0 0 {name=l1074 lab=connv}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l1075 lab=cvp}
C {devices/lab_pin.sym} 1320 1100 0 0 {name=l1076 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1220 0 0 {name=Mcdnv W=8 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1190 0 0 {name=l1077 lab=connv}
C {devices/lab_pin.sym} 1280 1220 0 0 {name=l1078 lab=cvp}
C {devices/lab_pin.sym} 1320 1250 0 0 {name=l1079 lab=vss}
C {devices/lab_pin.sym} 1320 1220 0 0 {name=l1080 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1100 0 0 {name=Mcbpv W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {40 x 10 fF and 16 lag gates, 1 pF} 1750 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 1070 0 0 {name=l1081 lab=vdd}
C {devices/lab_pin.sym} 1720 1130 0 0 {name=l1082 lab=connvb}
C {devices/lab_pin.sym} 1680 1100 0 0 {name=l1083 lab=connv}
C {devices/lab_pin.sym} 1720 1100 0 0 {name=l1084 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1220 0 0 {name=Mcbnv W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1190 0 0 {name=l1085 lab=connvb}
C {devices/lab_pin.sym} 1680 1220 0 0 {name=l1086 lab=connv}
C {devices/lab_pin.sym} 1720 1250 0 0 {name=l1087 lab=vss}
C {devices/lab_pin.sym} 1720 1220 0 0 {name=l1088 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1100 0 0 {name=Mclpv W=0.84 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1070 0 0 {name=l1089 lab=vdd}
C {devices/lab_pin.sym} 2120 1130 0 0 {name=l1090 lab=cvd}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l1091 lab=connvb}
C {devices/lab_pin.sym} 2120 1100 0 0 {name=l1092 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1220 0 0 {name=Mclnv W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1190 0 0 {name=l1093 lab=cvd}
C {devices/lab_pin.sym} 2080 1220 0 0 {name=l1094 lab=connvb}
C {devices/lab_pin.sym} 2120 1250 0 0 {name=l1095 lab=vss}
C {devices/lab_pin.sym} 2120 1220 0 0 {name=l1096 lab=vss}
T {parkv: pv, parkv, then parkvvb, then the delay back to nor_v} 900 1500 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1600 0 0 {name=Mkppv W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l1097 lab=vdd}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l1098 lab=pvp}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l1099 lab=pv}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l1100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1720 0 0 {name=Mkpnv W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1690 0 0 {name=l1101 lab=pvp}
C {devices/lab_pin.sym} 880 1720 0 0 {name=l1102 lab=pv}
C {devices/lab_pin.sym} 920 1750 0 0 {name=l1103 lab=vss}
C {devices/lab_pin.sym} 920 1720 0 0 {name=l1104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1600 0 0 {name=Mkdpv W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {40 x 5.5 fF, 0.22 pF} 1350 1590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1570 0 0 {name=l1105 lab=vdd}
C {devices/lab_pin.sym} 1320 1630 0 0 {name=l1106 lab=parkv}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l1107 lab=pvp}
C {devices/lab_pin.sym} 1320 1600 0 0 {name=l1108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1720 0 0 {name=Mkdnv W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1690 0 0 {name=l1109 lab=parkv}
C {devices/lab_pin.sym} 1280 1720 0 0 {name=l1110 lab=pvp}
C {devices/lab_pin.sym} 1320 1750 0 0 {name=l1111 lab=vss}
C {devices/lab_pin.sym} 1320 1720 0 0 {name=l1112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1600 0 0 {name=Mkbpv W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1570 0 0 {name=l1113 lab=vdd}
C {devices/lab_pin.sym} 1720 1630 0 0 {name=l1114 lab=parkvb}
C {devices/lab_pin.sym} 1680 1600 0 0 {name=l1115 lab=parkv}
C {devices/lab_pin.sym} 1720 1600 0 0 {name=l1116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1720 0 0 {name=Mkbnv W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1690 0 0 {name=l1117 lab=parkvb}
C {devices/lab_pin.sym} 1680 1720 0 0 {name=l1118 lab=parkv}
C {devices/lab_pin.sym} 1720 1750 0 0 {name=l1119 lab=vss}
C {devices/lab_pin.sym} 1720 1720 0 0 {name=l1120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1600 0 0 {name=Mklpv W=0.84 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1570 0 0 {name=l1121 lab=vdd}
C {devices/lab_pin.sym} 2120 1630 0 0 {name=l1122 lab=pvd}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l1123 lab=parkvb}
C {devices/lab_pin.sym} 2120 1600 0 0 {name=l1124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1720 0 0 {name=Mklnv W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1690 0 0 {name=l1125 lab=pvd}
C {devices/lab_pin.sym} 2080 1720 0 0 {name=l1126 lab=parkvb}
C {devices/lab_pin.sym} 2120 1750 0 0 {name=l1127 lab=vss}
C {devices/lab_pin.sym} 2120 1720 0 0 {name=l1128 lab=vss}
C {devices/capa.sym} 400 2900 0 0 {name=cwire_connv m=1 value=20f}
C {devices/lab_pin.sym} 400 2870 0 0 {name=l1129 lab=connv}
C {devices/lab_pin.sym} 400 2930 0 0 {name=l1130 lab=vss}
T {estimated wiring} 430 2890 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 2900 0 0 {name=cwire_connvb m=1 value=10f}
C {devices/lab_pin.sym} 500 2870 0 0 {name=l1131 lab=connvb}
C {devices/lab_pin.sym} 500 2930 0 0 {name=l1132 lab=vss}
T {estimated wiring} 530 2890 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2900 0 0 {name=cwire_parkv m=1 value=10f}
C {devices/lab_pin.sym} 600 2870 0 0 {name=l1133 lab=parkv}
C {devices/lab_pin.sym} 600 2930 0 0 {name=l1134 lab=vss}
T {estimated wiring} 630 2890 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 2900 0 0 {name=cwire_parkvb m=1 value=10f}
C {devices/lab_pin.sym} 700 2870 0 0 {name=l1135 lab=parkvb}
C {devices/lab_pin.sym} 700 2930 0 0 {name=l1136 lab=vss}
T {estimated wiring} 730 2890 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 2900 0 0 {name=cwire_cv m=1 value=1f}
C {devices/lab_pin.sym} 800 2870 0 0 {name=l1137 lab=cv}
C {devices/lab_pin.sym} 800 2930 0 0 {name=l1138 lab=vss}
T {estimated wiring} 830 2890 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2900 0 0 {name=cwire_pv m=1 value=1f}
C {devices/lab_pin.sym} 900 2870 0 0 {name=l1139 lab=pv}
C {devices/lab_pin.sym} 900 2930 0 0 {name=l1140 lab=vss}
T {estimated wiring} 930 2890 0 0 0.2 0.2 {}
