v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML to CMOS converter} -200 -480 0 0 0.4 0.4 {}
T {mirror load, as wide as the pair} 180 -360 0 0 0.2 0.2 {}
T {2 um lvt, switches fully at 0.5 Vppd} -170 -200 0 0 0.2 0.2 {}
T {long tail on en, sets the current and the duty cycle} -150 10 0 0 0.2 0.2 {}
T {narrow n and wide p, trip point mid-swing} 745 -140 0 0 0.2 0.2 {}
T {drives the flip-flop clock} 1100 -140 0 0 0.2 0.2 {}
N -200 -380 1090 -380 {lab=vdd}
N -200 80 1090 80 {lab=vss}
N 80 -380 80 -330 {lab=vdd}
N 80 -300 -40 -300 {lab=vdd}
N -40 -300 -40 -380 {lab=vdd}
N 440 -380 440 -330 {lab=vdd}
N 440 -300 550 -300 {lab=vdd}
N 550 -300 550 -380 {lab=vdd}
N 120 -300 400 -300 {lab=mirror}
N 80 -240 260 -240 {lab=mirror}
N 260 -300 260 -240 {lab=mirror}
N 80 -270 80 -180 {lab=mirror}
N 440 -270 440 -180 {lab=amp}
N -200 -150 40 -150 {lab=inp}
N 80 -150 190 -150 {lab=vss}
N 440 -150 330 -150 {lab=vss}
N 80 -120 80 -70 {lab=tail}
N 440 -120 440 -70 {lab=tail}
N 80 -70 440 -70 {lab=tail}
N 260 -70 260 -50 {lab=tail}
N -200 -20 220 -20 {lab=en}
N 260 -20 370 -20 {lab=vss}
N 370 -20 370 80 {lab=vss}
N 260 10 260 80 {lab=vss}
N 440 -230 580 -230 {lab=amp}
N 580 -280 580 -180 {lab=amp}
N 620 -380 620 -310 {lab=vdd}
N 620 -280 730 -280 {lab=vdd}
N 730 -280 730 -380 {lab=vdd}
N 620 -250 620 -210 {lab=amp_b}
N 620 -180 730 -180 {lab=vss}
N 730 -180 730 80 {lab=vss}
N 620 -150 620 80 {lab=vss}
N 620 -230 940 -230 {lab=amp_b}
N 940 -280 940 -180 {lab=amp_b}
N 980 -380 980 -310 {lab=vdd}
N 980 -280 1090 -280 {lab=vdd}
N 1090 -280 1090 -380 {lab=vdd}
N 980 -250 980 -210 {lab=out}
N 980 -180 1090 -180 {lab=vss}
N 1090 -180 1090 80 {lab=vss}
N 980 -150 980 80 {lab=vss}
N 980 -230 1200 -230 {lab=out}
C {iopin.sym} -200 -380 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 80 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -150 0 0 {name=p4 lab=inp}
C {ipin.sym} -200 -110 0 0 {name=p5 lab=inn}
C {opin.sym} 1200 -230 0 0 {name=p6 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 240 -20 0 0 {name=M1 W=0.42 L=0.6 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 -150 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 190 -150 0 1 {name=l1 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -150 0 1 {name=M3 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 330 -150 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 480 -150 0 1 {name=l3 lab=inn}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 1 {name=M4 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 420 -300 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -180 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -280 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 -180 0 0 {name=M8 W=0.65 L=0.15 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 -280 0 0 {name=M9 W=1.3 L=0.15 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 170 -240 0 0 {name=l4 lab=mirror}
C {lab_wire.sym} 520 -230 0 0 {name=l5 lab=amp}
C {lab_wire.sym} 820 -230 0 0 {name=l6 lab=amp_b}
C {lab_wire.sym} 350 -70 0 0 {name=l7 lab=tail}
