v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -370 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 -340 0 0 {name=p2 lab=b}
C {devices/iopin.sym} -400 -310 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1a W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=c}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R2a W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l4 lab=c}
C {devices/lab_pin.sym} 300 30 0 0 {name=l5 lab=b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=vss}
T {12 strings of 2 x 100 kOhm: R_L = 200 kOhm / 12
with 12 master units A_pre stays about 3 V/V
across the outputs, so no cm load} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R1b W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 lab=c}
C {devices/lab_pin.sym} 580 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R2b W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l10 lab=c}
C {devices/lab_pin.sym} 900 30 0 0 {name=l11 lab=b}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R1c W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 lab=a}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 lab=c}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R2c W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l16 lab=c}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l17 lab=b}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R1d W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l19 lab=a}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l20 lab=c}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=R2d W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l22 lab=c}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l23 lab=b}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=R1e W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l25 lab=a}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l26 lab=c}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 0 0 0 {name=R2e W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l28 lab=c}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l29 lab=b}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 0 0 0 {name=R1f W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l31 lab=a}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l32 lab=c}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3300 0 0 0 {name=R2f W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 -30 0 0 {name=l34 lab=c}
C {devices/lab_pin.sym} 3300 30 0 0 {name=l35 lab=b}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3600 0 0 0 {name=R1g W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 -30 0 0 {name=l37 lab=a}
C {devices/lab_pin.sym} 3600 30 0 0 {name=l38 lab=c}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3900 0 0 0 {name=R2g W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3900 -30 0 0 {name=l40 lab=c}
C {devices/lab_pin.sym} 3900 30 0 0 {name=l41 lab=b}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4200 0 0 0 {name=R1h W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4200 -30 0 0 {name=l43 lab=a}
C {devices/lab_pin.sym} 4200 30 0 0 {name=l44 lab=c}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4500 0 0 0 {name=R2h W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 -30 0 0 {name=l46 lab=c}
C {devices/lab_pin.sym} 4500 30 0 0 {name=l47 lab=b}
C {devices/lab_pin.sym} 4480 0 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4800 0 0 0 {name=R1i W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4800 -30 0 0 {name=l49 lab=a}
C {devices/lab_pin.sym} 4800 30 0 0 {name=l50 lab=c}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5100 0 0 0 {name=R2i W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5100 -30 0 0 {name=l52 lab=c}
C {devices/lab_pin.sym} 5100 30 0 0 {name=l53 lab=b}
C {devices/lab_pin.sym} 5080 0 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5400 0 0 0 {name=R1j W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5400 -30 0 0 {name=l55 lab=a}
C {devices/lab_pin.sym} 5400 30 0 0 {name=l56 lab=c}
C {devices/lab_pin.sym} 5380 0 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5700 0 0 0 {name=R2j W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5700 -30 0 0 {name=l58 lab=c}
C {devices/lab_pin.sym} 5700 30 0 0 {name=l59 lab=b}
C {devices/lab_pin.sym} 5680 0 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6000 0 0 0 {name=R1k W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6000 -30 0 0 {name=l61 lab=a}
C {devices/lab_pin.sym} 6000 30 0 0 {name=l62 lab=c}
C {devices/lab_pin.sym} 5980 0 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6300 0 0 0 {name=R2k W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6300 -30 0 0 {name=l64 lab=c}
C {devices/lab_pin.sym} 6300 30 0 0 {name=l65 lab=b}
C {devices/lab_pin.sym} 6280 0 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6600 0 0 0 {name=R1l W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6600 -30 0 0 {name=l67 lab=a}
C {devices/lab_pin.sym} 6600 30 0 0 {name=l68 lab=c}
C {devices/lab_pin.sym} 6580 0 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6900 0 0 0 {name=R2l W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6900 -30 0 0 {name=l70 lab=c}
C {devices/lab_pin.sym} 6900 30 0 0 {name=l71 lab=b}
C {devices/lab_pin.sym} 6880 0 0 0 {name=l72 lab=vss}
C {devices/capa.sym} 0 300 0 0 {name=cwire_a m=1 value=60f}
C {devices/lab_pin.sym} 0 270 0 0 {name=l73 lab=a}
C {devices/lab_pin.sym} 0 330 0 0 {name=l74 lab=vss}
C {devices/capa.sym} 120 300 0 0 {name=cwire_b m=1 value=60f}
C {devices/lab_pin.sym} 120 270 0 0 {name=l75 lab=b}
C {devices/lab_pin.sym} 120 330 0 0 {name=l76 lab=vss}
C {devices/capa.sym} 240 300 0 0 {name=cwire_c m=1 value=60f}
C {devices/lab_pin.sym} 240 270 0 0 {name=l77 lab=c}
C {devices/lab_pin.sym} 240 330 0 0 {name=l78 lab=vss}
T {estimated wiring, 5 fF a string} 0 360 0 0 0.2 0.2 {}
