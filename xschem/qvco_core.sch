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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 0 0 0 {name=MN1I W=60 L=0.15 nf=12 mult=1 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.00483 nrs=0.00483 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {NMOS pair, lvt for headroom above the tail} 880 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=ip}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=ti}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 0 0 0 {name=MN2I W=60 L=0.15 nf=12 mult=1 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.00483 nrs=0.00483 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=in}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=ip}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=ti}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MP1I W=90 L=0.15 nf=18 mult=1 ad=13.05 as=14.5 pd=95.22 ps=105.8 nrd=0.00322 nrs=0.00322 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PMOS pair, 1.5x the NMOS width} 1720 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 30 0 0 {name=l17 lab=ip}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=in}
C {lab_pin.sym} 1700 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MP2I W=90 L=0.15 nf=18 mult=1 ad=13.05 as=14.5 pd=95.22 ps=105.8 nrd=0.00322 nrs=0.00322 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l21 lab=in}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=ip}
C {lab_pin.sym} 2120 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=RC1I W=1.41 L=2.27 model=res_high_po spiceprefix=X mult=1}
T {I couples from Q directly and Q from I crossed. The lag of this resistor into the coupling gates lets only the mode with I leading Q grow} 40 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 290 0 0 {name=l25 lab=qp}
C {lab_pin.sym} 0 350 0 0 {name=l26 lab=gi1}
C {lab_pin.sym} -20 320 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 320 0 0 {name=RC2I W=1.41 L=2.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 290 0 0 {name=l28 lab=qn}
C {lab_pin.sym} 420 350 0 0 {name=l29 lab=gi2}
C {lab_pin.sym} 400 320 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 320 0 0 {name=MNC1I W=30 L=0.15 nf=6 mult=1 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.00967 nrs=0.00967 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {coupling devices, half the pair width} 880 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 290 0 0 {name=l31 lab=ip}
C {lab_pin.sym} 820 320 0 0 {name=l32 lab=gi1}
C {lab_pin.sym} 860 350 0 0 {name=l33 lab=ti}
C {lab_pin.sym} 860 320 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 320 0 0 {name=MNC2I W=30 L=0.15 nf=6 mult=1 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.00967 nrs=0.00967 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l35 lab=in}
C {lab_pin.sym} 1240 320 0 0 {name=l36 lab=gi2}
C {lab_pin.sym} 1280 350 0 0 {name=l37 lab=ti}
C {lab_pin.sym} 1280 320 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 320 0 0 {name=MPC1I W=45 L=0.15 nf=9 mult=1 ad=7.25 as=7.25 pd=52.9 ps=52.9 nrd=0.00644 nrs=0.00644 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 350 0 0 {name=l39 lab=ip}
C {lab_pin.sym} 1660 320 0 0 {name=l40 lab=gi1}
C {lab_pin.sym} 1700 290 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1700 320 0 0 {name=l42 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 320 0 0 {name=MPC2I W=45 L=0.15 nf=9 mult=1 ad=7.25 as=7.25 pd=52.9 ps=52.9 nrd=0.00644 nrs=0.00644 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 350 0 0 {name=l43 lab=in}
C {lab_pin.sym} 2080 320 0 0 {name=l44 lab=gi2}
C {lab_pin.sym} 2120 290 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 2120 320 0 0 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MTI W=240 L=0.5 nf=48 mult=1 ad=34.8 as=36.25 pd=253.92 ps=264.5 nrd=0.00121 nrs=0.00121 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, 48x the diode} 40 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 610 0 0 {name=l47 lab=ti}
C {lab_pin.sym} -20 640 0 0 {name=l48 lab=nbi}
C {lab_pin.sym} 20 670 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 640 0 0 {name=MDI W=5 L=0.5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bias diode, 50 uA in} 460 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 610 0 0 {name=l51 lab=nbi}
C {lab_pin.sym} 400 640 0 0 {name=l52 lab=nbi}
C {lab_pin.sym} 440 670 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 440 640 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 640 0 0 {name=MSI W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {enable pass switch} 880 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 610 0 0 {name=l55 lab=ib_vco_i}
C {lab_pin.sym} 820 640 0 0 {name=l56 lab=en}
C {lab_pin.sym} 860 670 0 0 {name=l57 lab=nbi}
C {lab_pin.sym} 860 640 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 640 0 0 {name=MKI W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail off when disabled} 1300 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 610 0 0 {name=l59 lab=nbi}
C {lab_pin.sym} 1240 640 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 1280 670 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1280 640 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 640 0 0 {name=MN1Q W=60 L=0.15 nf=12 mult=1 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.00483 nrs=0.00483 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 610 0 0 {name=l63 lab=qp}
C {lab_pin.sym} 1660 640 0 0 {name=l64 lab=qn}
C {lab_pin.sym} 1700 670 0 0 {name=l65 lab=tq}
C {lab_pin.sym} 1700 640 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 640 0 0 {name=MN2Q W=60 L=0.15 nf=12 mult=1 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.00483 nrs=0.00483 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 610 0 0 {name=l67 lab=qn}
C {lab_pin.sym} 2080 640 0 0 {name=l68 lab=qp}
C {lab_pin.sym} 2120 670 0 0 {name=l69 lab=tq}
C {lab_pin.sym} 2120 640 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MP1Q W=90 L=0.15 nf=18 mult=1 ad=13.05 as=14.5 pd=95.22 ps=105.8 nrd=0.00322 nrs=0.00322 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l71 lab=qp}
C {lab_pin.sym} -20 960 0 0 {name=l72 lab=qn}
C {lab_pin.sym} 20 930 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 20 960 0 0 {name=l74 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 960 0 0 {name=MP2Q W=90 L=0.15 nf=18 mult=1 ad=13.05 as=14.5 pd=95.22 ps=105.8 nrd=0.00322 nrs=0.00322 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 990 0 0 {name=l75 lab=qn}
C {lab_pin.sym} 400 960 0 0 {name=l76 lab=qp}
C {lab_pin.sym} 440 930 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 440 960 0 0 {name=l78 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 840 960 0 0 {name=RC1Q W=1.41 L=2.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 930 0 0 {name=l79 lab=in}
C {lab_pin.sym} 840 990 0 0 {name=l80 lab=gq1}
C {lab_pin.sym} 820 960 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 960 0 0 {name=RC2Q W=1.41 L=2.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 930 0 0 {name=l82 lab=ip}
C {lab_pin.sym} 1260 990 0 0 {name=l83 lab=gq2}
C {lab_pin.sym} 1240 960 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 960 0 0 {name=MNC1Q W=30 L=0.15 nf=6 mult=1 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.00967 nrs=0.00967 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 930 0 0 {name=l85 lab=qp}
C {lab_pin.sym} 1660 960 0 0 {name=l86 lab=gq1}
C {lab_pin.sym} 1700 990 0 0 {name=l87 lab=tq}
C {lab_pin.sym} 1700 960 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 960 0 0 {name=MNC2Q W=30 L=0.15 nf=6 mult=1 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.00967 nrs=0.00967 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 930 0 0 {name=l89 lab=qn}
C {lab_pin.sym} 2080 960 0 0 {name=l90 lab=gq2}
C {lab_pin.sym} 2120 990 0 0 {name=l91 lab=tq}
C {lab_pin.sym} 2120 960 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=MPC1Q W=45 L=0.15 nf=9 mult=1 ad=7.25 as=7.25 pd=52.9 ps=52.9 nrd=0.00644 nrs=0.00644 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l93 lab=qp}
C {lab_pin.sym} -20 1280 0 0 {name=l94 lab=gq1}
C {lab_pin.sym} 20 1250 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 20 1280 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 1280 0 0 {name=MPC2Q W=45 L=0.15 nf=9 mult=1 ad=7.25 as=7.25 pd=52.9 ps=52.9 nrd=0.00644 nrs=0.00644 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1310 0 0 {name=l97 lab=qn}
C {lab_pin.sym} 400 1280 0 0 {name=l98 lab=gq2}
C {lab_pin.sym} 440 1250 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 440 1280 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 1280 0 0 {name=MTQ W=240 L=0.5 nf=48 mult=1 ad=34.8 as=36.25 pd=253.92 ps=264.5 nrd=0.00121 nrs=0.00121 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1250 0 0 {name=l101 lab=tq}
C {lab_pin.sym} 820 1280 0 0 {name=l102 lab=nbq}
C {lab_pin.sym} 860 1310 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 860 1280 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1280 0 0 {name=MDQ W=5 L=0.5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1250 0 0 {name=l105 lab=nbq}
C {lab_pin.sym} 1240 1280 0 0 {name=l106 lab=nbq}
C {lab_pin.sym} 1280 1310 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1280 1280 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1280 0 0 {name=MSQ W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 0 {name=l109 lab=ib_vco_q}
C {lab_pin.sym} 1660 1280 0 0 {name=l110 lab=en}
C {lab_pin.sym} 1700 1310 0 0 {name=l111 lab=nbq}
C {lab_pin.sym} 1700 1280 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1280 0 0 {name=MKQ W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1250 0 0 {name=l113 lab=nbq}
C {lab_pin.sym} 2080 1280 0 0 {name=l114 lab=enb}
C {lab_pin.sym} 2120 1310 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2120 1280 0 0 {name=l116 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=ip}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=in}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=qp}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=qn}
C {ipin.sym} -400 -80 0 0 {name=p8 lab=ib_vco_i}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=ib_vco_q}
