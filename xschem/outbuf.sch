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
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=CI1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {AC coupled, so the tail sees more than the tank common mode} 880 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 -30 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 840 30 0 0 {name=l10 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 0 0 0 {name=CI2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 1260 30 0 0 {name=l12 lab=gn}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=RG1 W=0.35 L=20.56 model=res_high_po spiceprefix=X mult=1}
T {gate bias feed} 1720 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 -30 0 0 {name=l13 lab=gp}
C {lab_pin.sym} 1680 30 0 0 {name=l14 lab=vbi}
C {lab_pin.sym} 1660 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=RG2 W=0.35 L=20.56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l16 lab=gn}
C {lab_pin.sym} 2100 30 0 0 {name=l17 lab=vbi}
C {lab_pin.sym} 2080 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MEN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {gate bias off when disabled} 40 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 350 0 0 {name=l19 lab=rt}
C {lab_pin.sym} -20 320 0 0 {name=l20 lab=enb}
C {lab_pin.sym} 20 290 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l22 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 420 320 0 0 {name=RBT W=0.35 L=25.94 model=res_high_po spiceprefix=X mult=1}
T {gate bias near 1.3 V} 460 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 290 0 0 {name=l23 lab=rt}
C {lab_pin.sym} 420 350 0 0 {name=l24 lab=vbi}
C {lab_pin.sym} 400 320 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 320 0 0 {name=RBB W=0.35 L=69.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 290 0 0 {name=l26 lab=vbi}
C {lab_pin.sym} 840 350 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 820 320 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 320 0 0 {name=M1 W=20 L=0.15 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input pair} 1300 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 290 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 1240 320 0 0 {name=l30 lab=gp}
C {lab_pin.sym} 1280 350 0 0 {name=l31 lab=t}
C {lab_pin.sym} 1280 320 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 320 0 0 {name=M2 W=20 L=0.15 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 290 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 1660 320 0 0 {name=l34 lab=gn}
C {lab_pin.sym} 1700 350 0 0 {name=l35 lab=t}
C {lab_pin.sym} 1700 320 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 320 0 0 {name=R1 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
T {200 ohm loads for 400 mVppd into 150 fF at ss} 2140 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 290 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 2100 350 0 0 {name=l38 lab=outn}
C {lab_pin.sym} 2080 320 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=R2 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 610 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 0 670 0 0 {name=l41 lab=outp}
C {lab_pin.sym} -20 640 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 640 0 0 {name=MT W=120 L=0.3 nf=24 mult=1 ad=17.4 as=18.85 pd=126.96 ps=137.54 nrd=0.00242 nrs=0.00242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail 60x, 3 mA} 460 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 610 0 0 {name=l43 lab=t}
C {lab_pin.sym} 400 640 0 0 {name=l44 lab=nb}
C {lab_pin.sym} 440 670 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 440 640 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 640 0 0 {name=MD W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bias diode, 50 uA in} 880 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 610 0 0 {name=l47 lab=nb}
C {lab_pin.sym} 820 640 0 0 {name=l48 lab=nb}
C {lab_pin.sym} 860 670 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 860 640 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 640 0 0 {name=MS W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {enable pass switch} 1300 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 610 0 0 {name=l51 lab=ib_buf}
C {lab_pin.sym} 1240 640 0 0 {name=l52 lab=en}
C {lab_pin.sym} 1280 670 0 0 {name=l53 lab=nb}
C {lab_pin.sym} 1280 640 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 640 0 0 {name=MK W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail off when disabled} 1720 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 610 0 0 {name=l55 lab=nb}
C {lab_pin.sym} 1660 640 0 0 {name=l56 lab=enb}
C {lab_pin.sym} 1700 670 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1700 640 0 0 {name=l58 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=inn}
C {opin.sym} -400 -160 0 0 {name=p6 lab=outp}
C {opin.sym} -400 -120 0 0 {name=p7 lab=outn}
C {ipin.sym} -400 -80 0 0 {name=p8 lab=ib_buf}
