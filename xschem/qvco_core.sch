v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Quadrature oscillator core, two complementary cross-coupled pairs with coupling devices} -300 -760 0 0 0.4 0.4 {}
T {Both tails hang on the one diode of ib_vco_i, so no diode mismatch sets a current ratio between the cores. en low pulls the diode gate to vss. No switch sits in series with the inputs, so the bias outputs keep their headroom at ss and -40 C.} -300 -710 0 0 0.2 0.2 {}
N 100 -300 260 -300 {lab=vdd}
N 260 -300 460 -300 {lab=vdd}
N 460 -300 620 -300 {lab=vdd}
N 100 -300 100 -250 {lab=vdd}
N 260 -300 260 -250 {lab=vdd}
N 460 -300 460 -250 {lab=vdd}
N 620 -300 620 -250 {lab=vdd}
N 100 -190 100 -100 {lab=ip}
N 100 -100 100 -10 {lab=ip}
N 100 -100 180 -100 {lab=ip}
N 180 -100 260 -100 {lab=ip}
N 260 -190 260 -100 {lab=ip}
N 260 -100 260 -60 {lab=ip}
N 260 -60 260 -10 {lab=ip}
N 460 -190 460 -100 {lab=in}
N 460 -100 460 -60 {lab=in}
N 460 -60 460 -10 {lab=in}
N 460 -100 540 -100 {lab=in}
N 540 -100 620 -100 {lab=in}
N 620 -190 620 -100 {lab=in}
N 620 -100 620 -10 {lab=in}
N 300 -220 300 -140 {lab=in}
N 300 -140 300 20 {lab=in}
N 300 -140 460 -60 {lab=in}
N 420 -220 420 -140 {lab=ip}
N 420 -140 420 20 {lab=ip}
N 420 -140 260 -60 {lab=ip}
N -80 -100 -40 -100 {lab=qp}
N 20 -100 60 -100 {lab=gi1}
N 60 -220 60 -100 {lab=gi1}
N 60 -100 60 20 {lab=gi1}
N 660 -220 660 -100 {lab=gi2}
N 660 -100 660 20 {lab=gi2}
N 660 -100 680 -100 {lab=gi2}
N 740 -100 780 -100 {lab=qn}
N 100 50 100 100 {lab=ti}
N 260 50 260 100 {lab=ti}
N 460 50 460 100 {lab=ti}
N 620 50 620 100 {lab=ti}
N 100 100 260 100 {lab=ti}
N 260 100 360 100 {lab=ti}
N 360 100 460 100 {lab=ti}
N 460 100 620 100 {lab=ti}
N 360 100 360 170 {lab=ti}
N 360 230 360 260 {lab=vss}
N 1200 -300 1360 -300 {lab=vdd}
N 1360 -300 1560 -300 {lab=vdd}
N 1560 -300 1720 -300 {lab=vdd}
N 1200 -300 1200 -250 {lab=vdd}
N 1360 -300 1360 -250 {lab=vdd}
N 1560 -300 1560 -250 {lab=vdd}
N 1720 -300 1720 -250 {lab=vdd}
N 1200 -190 1200 -100 {lab=qp}
N 1200 -100 1200 -10 {lab=qp}
N 1200 -100 1280 -100 {lab=qp}
N 1280 -100 1360 -100 {lab=qp}
N 1360 -190 1360 -100 {lab=qp}
N 1360 -100 1360 -60 {lab=qp}
N 1360 -60 1360 -10 {lab=qp}
N 1560 -190 1560 -100 {lab=qn}
N 1560 -100 1560 -60 {lab=qn}
N 1560 -60 1560 -10 {lab=qn}
N 1560 -100 1640 -100 {lab=qn}
N 1640 -100 1720 -100 {lab=qn}
N 1720 -190 1720 -100 {lab=qn}
N 1720 -100 1720 -10 {lab=qn}
N 1400 -220 1400 -140 {lab=qn}
N 1400 -140 1400 20 {lab=qn}
N 1400 -140 1560 -60 {lab=qn}
N 1520 -220 1520 -140 {lab=qp}
N 1520 -140 1520 20 {lab=qp}
N 1520 -140 1360 -60 {lab=qp}
N 1020 -100 1060 -100 {lab=in}
N 1120 -100 1160 -100 {lab=gq1}
N 1160 -220 1160 -100 {lab=gq1}
N 1160 -100 1160 20 {lab=gq1}
N 1760 -220 1760 -100 {lab=gq2}
N 1760 -100 1760 20 {lab=gq2}
N 1760 -100 1780 -100 {lab=gq2}
N 1840 -100 1880 -100 {lab=ip}
N 1200 50 1200 100 {lab=tq}
N 1360 50 1360 100 {lab=tq}
N 1560 50 1560 100 {lab=tq}
N 1720 50 1720 100 {lab=tq}
N 1200 100 1360 100 {lab=tq}
N 1360 100 1460 100 {lab=tq}
N 1460 100 1560 100 {lab=tq}
N 1560 100 1720 100 {lab=tq}
N 1460 100 1460 170 {lab=tq}
N 1460 230 1460 260 {lab=vss}
N 400 200 920 200 {lab=ib_vco_i}
N 920 200 1420 200 {lab=ib_vco_i}
N 920 200 920 280 {lab=ib_vco_i}
N -300 280 740 280 {lab=ib_vco_i}
N 740 280 780 280 {lab=ib_vco_i}
N 780 280 920 280 {lab=ib_vco_i}
N 740 280 740 340 {lab=ib_vco_i}
N 780 280 780 310 {lab=ib_vco_i}
N 920 280 920 370 {lab=ib_vco_i}
N 780 370 780 460 {lab=vss}
N 920 430 920 460 {lab=vss}
N 2000 280 1900 280 {lab=ib_vco_q}
N 1900 280 1860 280 {lab=ib_vco_q}
N 1860 280 1860 310 {lab=ib_vco_q}
N 1900 280 1900 340 {lab=ib_vco_q}
N 1860 370 1860 400 {lab=vss}
N -300 520 -140 520 {lab=en}
N -140 460 -140 520 {lab=en}
N -140 520 -140 580 {lab=en}
N -100 400 -100 430 {lab=vdd}
N -100 490 -100 520 {lab=enb}
N -100 520 -100 550 {lab=enb}
N -100 520 -20 520 {lab=enb}
N -100 610 -100 640 {lab=vss}
C {iopin.sym} -300 -620 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -580 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 520 0 0 {name=p3 lab=en}
C {iopin.sym} -300 -520 0 1 {name=p4 lab=ip}
C {iopin.sym} -300 -480 0 1 {name=p5 lab=in}
C {iopin.sym} -300 -440 0 1 {name=p6 lab=qp}
C {iopin.sym} -300 -400 0 1 {name=p7 lab=qn}
C {ipin.sym} -300 280 0 0 {name=p8 lab=ib_vco_i}
C {ipin.sym} 2000 280 2 0 {name=p9 lab=ib_vco_q}
T {I core} 300 -380 0 0 0.3 0.3 {}
C {lab_pin.sym} 100 -300 0 0 {name=l1 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 80 -220 0 0 {name=MPC1I W=45 L=0.15 nf=9 mult=1 ad=7.25 as=7.25 pd=52.9 ps=52.9 nrd=0.00644 nrs=0.00644 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -220 0 1 {name=l2 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 280 -220 0 1 {name=MP1I W=90 L=0.15 nf=18 mult=1 ad=13.05 as=14.5 pd=95.22 ps=105.8 nrd=0.00322 nrs=0.00322 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -220 0 0 {name=l3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 440 -220 0 0 {name=MP2I W=90 L=0.15 nf=18 mult=1 ad=13.05 as=14.5 pd=95.22 ps=105.8 nrd=0.00322 nrs=0.00322 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -220 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 -220 0 1 {name=MPC2I W=45 L=0.15 nf=9 mult=1 ad=7.25 as=7.25 pd=52.9 ps=52.9 nrd=0.00644 nrs=0.00644 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -220 0 0 {name=l5 lab=vdd}
T {PMOS pair, 1.5x the NMOS width} 480 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -100 0 1 {name=l6 lab=ip}
C {lab_pin.sym} 540 -100 0 1 {name=l7 lab=in}
C {sky130_fd_pr/res_high_po.sym} -10 -100 1 0 {name=RC1I W=1.41 L=2.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -10 -120 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -80 -100 0 0 {name=l9 lab=qp}
C {sky130_fd_pr/res_high_po.sym} 710 -100 1 0 {name=RC2I W=1.41 L=2.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 710 -120 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 780 -100 0 1 {name=l11 lab=qn}
T {800 ohm into the coupling gates. Its lag lets only the mode with I leading Q grow. I couples from Q directly and Q from I crossed.} -280 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 20 0 0 {name=MNC1I W=30 L=0.15 nf=6 mult=1 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.00967 nrs=0.00967 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 20 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 20 0 1 {name=MN1I W=60 L=0.15 nf=12 mult=1 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.00483 nrs=0.00483 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 20 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 20 0 0 {name=MN2I W=60 L=0.15 nf=12 mult=1 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.00483 nrs=0.00483 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 20 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 20 0 1 {name=MNC2I W=30 L=0.15 nf=6 mult=1 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.00967 nrs=0.00967 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 20 0 0 {name=l15 lab=vss}
T {NMOS pair, lvt for headroom above the tail. Coupling devices are half the pair width.} 480 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 200 0 1 {name=MTI W=240 L=0.5 nf=48 mult=1 ad=34.8 as=36.25 pd=253.92 ps=264.5 nrd=0.00121 nrs=0.00121 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 200 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 360 260 0 0 {name=l17 lab=vss}
T {tail, 48x one diode} 140 220 0 0 0.2 0.2 {}
T {Q core} 1400 -380 0 0 0.3 0.3 {}
C {lab_pin.sym} 1200 -300 0 0 {name=l18 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -220 0 0 {name=MPC1Q W=45 L=0.15 nf=9 mult=1 ad=7.25 as=7.25 pd=52.9 ps=52.9 nrd=0.00644 nrs=0.00644 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 -220 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -220 0 1 {name=MP1Q W=90 L=0.15 nf=18 mult=1 ad=13.05 as=14.5 pd=95.22 ps=105.8 nrd=0.00322 nrs=0.00322 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -220 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -220 0 0 {name=MP2Q W=90 L=0.15 nf=18 mult=1 ad=13.05 as=14.5 pd=95.22 ps=105.8 nrd=0.00322 nrs=0.00322 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 -220 0 1 {name=l21 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -220 0 1 {name=MPC2Q W=45 L=0.15 nf=9 mult=1 ad=7.25 as=7.25 pd=52.9 ps=52.9 nrd=0.00644 nrs=0.00644 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -220 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1280 -100 0 1 {name=l23 lab=qp}
C {lab_pin.sym} 1640 -100 0 1 {name=l24 lab=qn}
C {sky130_fd_pr/res_high_po.sym} 1090 -100 1 0 {name=RC1Q W=1.41 L=2.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1090 -120 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1020 -100 0 0 {name=l26 lab=in}
C {sky130_fd_pr/res_high_po.sym} 1810 -100 1 0 {name=RC2Q W=1.41 L=2.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1810 -120 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1880 -100 0 1 {name=l28 lab=ip}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 20 0 0 {name=MNC1Q W=30 L=0.15 nf=6 mult=1 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.00967 nrs=0.00967 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1200 20 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 20 0 1 {name=MN1Q W=60 L=0.15 nf=12 mult=1 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.00483 nrs=0.00483 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 20 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 20 0 0 {name=MN2Q W=60 L=0.15 nf=12 mult=1 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.00483 nrs=0.00483 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1560 20 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 20 0 1 {name=MNC2Q W=30 L=0.15 nf=6 mult=1 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.00967 nrs=0.00967 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 20 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=MTQ W=240 L=0.5 nf=48 mult=1 ad=34.8 as=36.25 pd=253.92 ps=264.5 nrd=0.00121 nrs=0.00121 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 200 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1460 260 0 1 {name=l34 lab=vss}
T {tail, 48x one diode} 1500 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 340 0 0 {name=MDI W=5 L=0.5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 340 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 780 460 0 1 {name=l36 lab=vss}
T {bias diode, 50 uA in, L = 0.5 um like the tails} 560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 340 0 1 {name=MDQ W=5 L=0.5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 340 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1860 400 0 0 {name=l38 lab=vss}
T {termination of the Q input, the load the bias leaf was sized for} 1600 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MKI W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l39 lab=enb}
C {lab_pin.sym} 920 400 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 920 460 0 1 {name=l41 lab=vss}
T {pulls the diode gate down when disabled} 820 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -120 460 0 0 {name=MINVP W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 400 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} -100 460 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -120 580 0 0 {name=MINVN W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 580 0 1 {name=l45 lab=vss}
C {lab_pin.sym} -100 640 0 1 {name=l46 lab=vss}
C {lab_pin.sym} -20 520 0 1 {name=l47 lab=enb}
T {enable inverter, minimum size} -60 600 0 0 0.2 0.2 {}
