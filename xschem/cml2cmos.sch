v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.6 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long tail on en, sets current and duty cycle} 40 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {2 um lvt, switches fully at 0.5 Vppd} 740 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=mirror}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 720 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {2 um lvt, switches fully at 0.5 Vppd} 1440 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 lab=amp}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 1420 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror load, as wide as the pair} 2140 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 30 0 0 {name=l13 lab=mirror}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=mirror}
C {lab_pin.sym} 2120 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror load, as wide as the pair} 2840 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 30 0 0 {name=l17 lab=amp}
C {lab_pin.sym} 2780 0 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 2820 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 2820 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {narrow n and wide p put the trip point mid-swing} 40 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=amp_b}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=amp}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {narrow n and wide p put the trip point mid-swing} 740 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 330 0 0 {name=l25 lab=amp_b}
C {lab_pin.sym} 680 300 0 0 {name=l26 lab=amp}
C {lab_pin.sym} 720 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 720 300 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M8 W=0.65 L=0.15 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives the flip-flop clock} 1440 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 270 0 0 {name=l29 lab=out}
C {lab_pin.sym} 1380 300 0 0 {name=l30 lab=amp_b}
C {lab_pin.sym} 1420 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1420 300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=M9 W=1.3 L=0.15 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the flip-flop clock} 2140 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 330 0 0 {name=l33 lab=out}
C {lab_pin.sym} 2080 300 0 0 {name=l34 lab=amp_b}
C {lab_pin.sym} 2120 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2120 300 0 0 {name=l36 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=inn}
C {opin.sym} -400 -200 0 0 {name=p6 lab=out}
