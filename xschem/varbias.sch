v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MINVP W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {enable inverter} 40 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MINVN W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MENP W=40 L=0.15 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {string off when disabled} 880 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=rt}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MENN W=20 L=0.15 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=rb}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=RT W=1.41 L=3.91 model=res_high_po spiceprefix=X mult=1}
T {matched halves keep vb1 + vb2 at 2 vcm, about 0.7 k at each output} 1720 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 -30 0 0 {name=l17 lab=rt}
C {lab_pin.sym} 1680 30 0 0 {name=l18 lab=vb1}
C {lab_pin.sym} 1660 0 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=RM1 W=1.41 L=24.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l20 lab=vb1}
C {lab_pin.sym} 2100 30 0 0 {name=l21 lab=vcm}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=RM2 W=1.41 L=24.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 290 0 0 {name=l23 lab=vcm}
C {lab_pin.sym} 0 350 0 0 {name=l24 lab=vb2}
C {lab_pin.sym} -20 320 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 320 0 0 {name=RB W=1.41 L=3.91 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 290 0 0 {name=l26 lab=vb2}
C {lab_pin.sym} 420 350 0 0 {name=l27 lab=rb}
C {lab_pin.sym} 400 320 0 0 {name=l28 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=vcm}
C {opin.sym} -400 -200 0 0 {name=p5 lab=vb1}
C {opin.sym} -400 -160 0 0 {name=p6 lab=vb2}
