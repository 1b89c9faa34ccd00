v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divider buffer, resistor-loaded pair AC coupled from the tank} -760 -720 0 0 0.4 0.4 {}
T {en low pulls the diode gate to vss, so the tail and the bias leaf's 50 uA stop. No switch sits in series with ib_div, so the bias output keeps its headroom at ss and -40 C.} -760 -670 0 0 0.2 0.2 {}
N -760 -200 -630 -200 {lab=inp}
N -570 -200 -480 -200 {lab=gp}
N -480 -240 -480 -200 {lab=gp}
N -760 -60 -630 -60 {lab=inn}
N -570 -60 -400 -60 {lab=gn}
N -400 -240 -400 -60 {lab=gn}
N -480 -340 -480 -300 {lab=vbi}
N -400 -340 -400 -300 {lab=vbi}
N -480 -340 -400 -340 {lab=vbi}
N -400 -340 -240 -340 {lab=vbi}
N -240 -540 -240 -510 {lab=vdd}
N -240 -450 -240 -430 {lab=rt}
N -240 -370 -240 -340 {lab=vbi}
N -240 -340 -240 -230 {lab=vbi}
N -240 -170 -240 -140 {lab=vss}
N 100 -500 100 -470 {lab=vdd}
N 400 -500 400 -470 {lab=vdd}
N 100 -410 100 -370 {lab=outn}
N 100 -370 100 -330 {lab=outn}
N 400 -410 400 -370 {lab=outp}
N 400 -370 400 -330 {lab=outp}
N 400 -370 700 -370 {lab=outp}
N 0 -300 60 -300 {lab=gp}
N 300 -300 360 -300 {lab=gn}
N 100 -270 100 -220 {lab=t}
N 400 -270 400 -220 {lab=t}
N 100 -220 250 -220 {lab=t}
N 250 -220 400 -220 {lab=t}
N 250 -220 250 30 {lab=t}
N 250 90 250 120 {lab=vss}
N -760 0 -120 0 {lab=ib_div}
N -120 0 0 0 {lab=ib_div}
N -120 30 -120 0 {lab=ib_div}
N -120 90 -120 120 {lab=vss}
N 0 30 0 0 {lab=ib_div}
N 0 0 120 0 {lab=ib_div}
N 120 0 120 60 {lab=ib_div}
N 40 60 120 60 {lab=ib_div}
N 120 60 210 60 {lab=ib_div}
N 0 90 0 120 {lab=vss}
N -760 300 -540 300 {lab=en}
N -540 240 -540 300 {lab=en}
N -540 300 -540 340 {lab=en}
N -500 180 -500 210 {lab=vdd}
N -500 270 -500 290 {lab=enb}
N -500 290 -500 310 {lab=enb}
N -500 290 -420 290 {lab=enb}
N -500 370 -500 400 {lab=vss}
C {iopin.sym} -760 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -760 -560 0 1 {name=p2 lab=vss}
C {ipin.sym} -760 300 0 0 {name=p3 lab=en}
C {ipin.sym} -760 -200 0 0 {name=p4 lab=inp}
C {ipin.sym} -760 -60 0 0 {name=p5 lab=inn}
C {opin.sym} 700 -370 0 0 {name=p6 lab=outp}
C {opin.sym} 700 -330 0 0 {name=p7 lab=outn}
C {ipin.sym} -760 0 0 0 {name=p8 lab=ib_div}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -200 3 0 {name=CI1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -60 3 0 {name=CI2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {128 fF, AC coupled so the tail sees more than the tank common mode} -700 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -480 -270 0 0 {name=RG1 W=0.35 L=20.56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -500 -270 0 0 {name=l1 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 -270 0 0 {name=RG2 W=0.35 L=20.56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -420 -270 0 0 {name=l2 lab=vss}
T {gate feeds, 20 k} -470 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} -480 -200 0 1 {name=l3 lab=gp}
C {sky130_fd_pr/pfet_01v8.sym} -260 -480 0 0 {name=MEN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -240 -540 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -280 -480 0 0 {name=l5 lab=enb}
C {lab_pin.sym} -240 -480 0 1 {name=l6 lab=vdd}
T {divider off when disabled} -220 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -240 -400 0 0 {name=RBT W=0.35 L=25.94 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -260 -400 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -240 -200 0 0 {name=RBB W=0.35 L=69.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -260 -200 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -240 -140 0 1 {name=l9 lab=vss}
T {divider sets vbi near 1.3 V} -220 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -440 0 0 {name=R1 W=2.85 L=2.69 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 -440 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 100 -500 0 1 {name=l11 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 400 -440 0 0 {name=R2 W=2.85 L=2.69 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 -440 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 400 -500 0 1 {name=l13 lab=vdd}
T {450 ohm loads, common mode near vdd - 0.25 V for the divider clock input} 430 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -370 0 1 {name=l14 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 -300 0 0 {name=M1 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 0 -300 0 0 {name=l15 lab=gp}
C {lab_pin.sym} 100 -300 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -300 0 0 {name=M2 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 -300 0 0 {name=l17 lab=gn}
C {lab_pin.sym} 400 -300 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -400 -60 0 1 {name=l19 lab=gn}
T {input pair, lvt for headroom} 430 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 230 60 0 0 {name=MT W=44 L=0.3 nf=8 mult=1 ad=6.38 as=7.975 pd=46.32 ps=57.9 nrd=0.00659 nrs=0.00659 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 60 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 250 120 0 1 {name=l21 lab=vss}
T {tail 22x the diode, 1.1 mA} 280 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 60 0 1 {name=MD W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 60 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 0 120 0 0 {name=l23 lab=vss}
T {bias diode, 50 uA in} 20 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 60 0 0 {name=MK W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -160 60 0 0 {name=l24 lab=enb}
C {lab_pin.sym} -120 60 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -120 120 0 1 {name=l26 lab=vss}
T {pulls the diode gate down when disabled} -300 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -520 240 0 0 {name=MINVP W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 180 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -500 240 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -520 340 0 0 {name=MINVN W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 340 0 1 {name=l29 lab=vss}
C {lab_pin.sym} -500 400 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -420 290 0 1 {name=l31 lab=enb}
T {enable inverter, minimum size} -470 350 0 0 0.2 0.2 {}
