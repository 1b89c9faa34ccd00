v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SWITCH DRIVERS} 760 -1080 0 0 0.3 0.3 {}
T {FIXED} -520 -780 0 0 0.3 0.3 {}
T {PAIR A, tp SIDE} -340 -780 0 0 0.3 0.3 {}
T {PAIR B, tp SIDE} 60 -780 0 0 0.3 0.3 {}
T {BAND BANK} 460 -780 0 0 0.3 0.3 {}
T {PAIR B, tn SIDE} 1660 -780 0 0 0.3 0.3 {}
T {PAIR A, tn SIDE} 2060 -780 0 0 0.3 0.3 {}
T {FIXED} 2400 -780 0 0 0.3 0.3 {}
T {SUB-PAIR DIVIDER} -560 -330 0 0 0.3 0.3 {}
T {1 : 1.4 : 1 from vb1 to vb2
puts the second sub-pair of
each pair 0.5 V away in vd} -440 -40 0 0 0.2 0.2 {}
T {1.12 pF a side; with the
cell's wiring it places the
bands over 3.12 to 3.28 GHz} -520 -740 0 0 0.2 0.2 {}
T {blocking caps, 16.5 um for pair A and 17.5 um
for pair B, whose floating nodes carry
the n-well junctions} -340 -740 0 0 0.2 0.2 {}
T {wells on vctp, gates behind
the blocking cap. 40 fingers of
2 x 0.18 um keep Q near 10.
The format leaves out m because
ngspice would apply VM again} -380 -310 0 0 0.2 0.2 {}
T {10 k bias feeds trade tank
loss against settling} -380 -140 0 0 0.2 0.2 {}
T {gates on vctn, wells
behind the blocking cap} 60 -310 0 0 0.2 0.2 {}
T {bank units of 75 fF, binary
weighted; a step small enough
that a band holds over
temperature at ss} 460 -740 0 0 0.2 0.2 {}
T {series switches, on while
the band bit is low, so the
code raises the frequency} 1060 -560 0 0 0.2 0.2 {}
T {20 k holds both switch nodes
at the bit, so an open switch
sits at vdd} 660 -180 0 0 0.2 0.2 {}
T {minimum inverters, the switch
gates draw no current} 1280 -900 0 0 0.2 0.2 {}
C {iopin.sym} -600 -1000 0 1 {name=p1 lab=vdd}
C {iopin.sym} -600 200 0 1 {name=p2 lab=vss}
C {iopin.sym} -600 -700 0 1 {name=p3 lab=tp}
C {iopin.sym} 2600 -700 0 0 {name=p4 lab=tn}
C {ipin.sym} -600 -380 0 0 {name=p5 lab=vctp}
C {ipin.sym} -600 -340 0 0 {name=p6 lab=vctn}
C {ipin.sym} -600 -300 0 0 {name=p7 lab=vb1}
C {ipin.sym} -600 -60 0 0 {name=p8 lab=vb2}
C {ipin.sym} -600 40 0 0 {name=p9 lab=band0}
C {ipin.sym} -600 80 0 0 {name=p10 lab=band1}
C {ipin.sym} -600 120 0 0 {name=p11 lab=band2}
N -600 200 -540 200 {lab=vss}
C {lab_pin.sym} -540 200 2 0 {name=l1 lab=vss}
N -600 -1000 800 -1000 {lab=vdd}
N 800 -1000 1000 -1000 {lab=vdd}
N 1000 -1000 1200 -1000 {lab=vdd}
N -600 40 -560 40 {lab=band0}
C {lab_pin.sym} -560 40 2 0 {name=l2 lab=band0}
N -600 80 -560 80 {lab=band1}
C {lab_pin.sym} -560 80 2 0 {name=l3 lab=band1}
N -600 120 -560 120 {lab=band2}
C {lab_pin.sym} -560 120 2 0 {name=l4 lab=band2}
N -600 -700 -440 -700 {lab=tp}
N -440 -700 -300 -700 {lab=tp}
N -300 -700 -100 -700 {lab=tp}
N -100 -700 100 -700 {lab=tp}
N 100 -700 300 -700 {lab=tp}
N 300 -700 500 -700 {lab=tp}
N 500 -700 600 -700 {lab=tp}
N 600 -700 700 -700 {lab=tp}
N 1300 -700 1400 -700 {lab=tn}
N 1400 -700 1500 -700 {lab=tn}
N 1500 -700 1700 -700 {lab=tn}
N 1700 -700 1900 -700 {lab=tn}
N 1900 -700 2100 -700 {lab=tn}
N 2100 -700 2300 -700 {lab=tn}
N 2300 -700 2440 -700 {lab=tn}
N 2440 -700 2600 -700 {lab=tn}
N -600 -380 -300 -380 {lab=vctp}
N -300 -380 -100 -380 {lab=vctp}
N -600 -340 100 -340 {lab=vctn}
N 100 -340 300 -340 {lab=vctn}
C {sky130_fd_pr/cap_mim_m3_1.sym} -440 -600 0 0 {name=CFP model=cap_mim_m3_1 W=23.7 L=23.7 MF=1 spiceprefix=X}
N -440 -700 -440 -630 {lab=tp}
N -440 -570 -440 -540 {lab=vss}
C {lab_pin.sym} -440 -540 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -600 0 0 {name=CBA1P model=cap_mim_m3_1 W=16.5 L=16.5 MF=1 spiceprefix=X}
N -300 -700 -300 -630 {lab=tp}
N -300 -570 -300 -530 {lab=ga1p}
N -300 -530 -300 -500 {lab=ga1p}
N -300 -530 -220 -530 {lab=ga1p}
C {sky130_fd_pr/cap_var_lvt.sym} -300 -470 0 0 {name=CVA1P model=cap_var_lvt W=2 L=0.18 VM=40 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
N -300 -440 -300 -380 {lab=vctp}
C {lab_pin.sym} -340 -450 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -220 -500 0 0 {name=RBA1P W=0.35 L=9.79 model=res_high_po spiceprefix=X mult=1}
N -220 -470 -220 -450 {lab=vb1}
C {lab_pin.sym} -220 -450 2 0 {name=l7 lab=vb1}
C {lab_pin.sym} -240 -500 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -600 0 0 {name=CBA2P model=cap_mim_m3_1 W=16.5 L=16.5 MF=1 spiceprefix=X}
N -100 -700 -100 -630 {lab=tp}
N -100 -570 -100 -530 {lab=ga2p}
N -100 -530 -100 -500 {lab=ga2p}
N -100 -530 -20 -530 {lab=ga2p}
C {sky130_fd_pr/cap_var_lvt.sym} -100 -470 0 0 {name=CVA2P model=cap_var_lvt W=2 L=0.18 VM=40 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
N -100 -440 -100 -380 {lab=vctp}
C {lab_pin.sym} -140 -450 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -20 -500 0 0 {name=RBA2P W=0.35 L=9.79 model=res_high_po spiceprefix=X mult=1}
N -20 -470 -20 -450 {lab=vb1b}
C {lab_pin.sym} -20 -450 2 0 {name=l10 lab=vb1b}
C {lab_pin.sym} -40 -500 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -600 0 0 {name=CBB1P model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
N 100 -700 100 -630 {lab=tp}
N 100 -570 100 -530 {lab=wb1p}
N 100 -530 100 -500 {lab=wb1p}
N 100 -530 200 -530 {lab=wb1p}
C {sky130_fd_pr/cap_var_lvt.sym} 100 -470 2 0 {name=CVB1P model=cap_var_lvt W=2 L=0.18 VM=40 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
N 100 -440 100 -340 {lab=vctn}
C {lab_pin.sym} 140 -490 2 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -500 0 0 {name=RBB1P W=0.35 L=9.79 model=res_high_po spiceprefix=X mult=1}
N 200 -470 200 -450 {lab=vb2}
C {lab_pin.sym} 200 -450 2 0 {name=l13 lab=vb2}
C {lab_pin.sym} 180 -500 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -600 0 0 {name=CBB2P model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
N 300 -700 300 -630 {lab=tp}
N 300 -570 300 -530 {lab=wb2p}
N 300 -530 300 -500 {lab=wb2p}
N 300 -530 400 -530 {lab=wb2p}
C {sky130_fd_pr/cap_var_lvt.sym} 300 -470 2 0 {name=CVB2P model=cap_var_lvt W=2 L=0.18 VM=40 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
N 300 -440 300 -340 {lab=vctn}
C {lab_pin.sym} 340 -490 2 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 -500 0 0 {name=RBB2P W=0.35 L=9.79 model=res_high_po spiceprefix=X mult=1}
N 400 -470 400 -450 {lab=vb2b}
C {lab_pin.sym} 400 -450 2 0 {name=l16 lab=vb2b}
C {lab_pin.sym} 380 -500 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -600 0 0 {name=CS0P model=cap_mim_m3_1 W=6.1 L=6.1 MF=1 spiceprefix=X}
N 500 -700 500 -630 {lab=tp}
N 500 -570 500 -280 {lab=x0p}
N 500 -280 880 -280 {lab=x0p}
N 880 -280 1020 -280 {lab=x0p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -600 0 0 {name=CS1P[1:0] model=cap_mim_m3_1 W=6.1 L=6.1 MF=1 spiceprefix=X}
N 600 -700 600 -630 {lab=tp}
N 600 -570 600 -380 {lab=x1p}
N 600 -380 860 -380 {lab=x1p}
N 860 -380 1020 -380 {lab=x1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -600 0 0 {name=CS2P[3:0] model=cap_mim_m3_1 W=6.1 L=6.1 MF=1 spiceprefix=X}
N 700 -700 700 -630 {lab=tp}
N 700 -570 700 -480 {lab=x2p}
N 700 -480 840 -480 {lab=x2p}
N 840 -480 1020 -480 {lab=x2p}
C {sky130_fd_pr/res_high_po.sym} 840 -450 0 0 {name=RP2P W=0.35 L=20.56 model=res_high_po spiceprefix=X mult=1}
N 840 -420 840 -400 {lab=band2}
C {lab_pin.sym} 840 -400 0 0 {name=l18 lab=band2}
C {lab_pin.sym} 820 -450 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 860 -350 0 0 {name=RP1P W=0.35 L=20.56 model=res_high_po spiceprefix=X mult=1}
N 860 -320 860 -300 {lab=band1}
C {lab_pin.sym} 860 -300 0 0 {name=l20 lab=band1}
C {lab_pin.sym} 840 -350 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 880 -250 0 0 {name=RP0P W=0.35 L=20.56 model=res_high_po spiceprefix=X mult=1}
N 880 -220 880 -200 {lab=band0}
C {lab_pin.sym} 880 -200 0 0 {name=l22 lab=band0}
C {lab_pin.sym} 860 -250 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -450 0 0 {name=MSW2 W=64 L=0.15 nf=32 mult=1 ad=9.28 as=9.86 pd=73.28 ps=77.86 nrd=0.00453 nrs=0.00453 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -450 0 0 {name=l24 lab=sw2}
C {lab_pin.sym} 1020 -450 2 0 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -350 0 0 {name=MSW1 W=32 L=0.15 nf=16 mult=1 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -350 0 0 {name=l26 lab=sw1}
C {lab_pin.sym} 1020 -350 2 0 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=MSW0 W=16 L=0.15 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -250 0 0 {name=l28 lab=sw0}
C {lab_pin.sym} 1020 -250 2 0 {name=l29 lab=vss}
N 1020 -420 1160 -420 {lab=x2n}
N 1160 -420 1300 -420 {lab=x2n}
N 1300 -420 1300 -570 {lab=x2n}
N 1020 -320 1180 -320 {lab=x1n}
N 1180 -320 1400 -320 {lab=x1n}
N 1400 -320 1400 -570 {lab=x1n}
N 1020 -220 1200 -220 {lab=x0n}
N 1200 -220 1500 -220 {lab=x0n}
N 1500 -220 1500 -570 {lab=x0n}
C {sky130_fd_pr/res_high_po.sym} 1160 -390 0 0 {name=RP2N W=0.35 L=20.56 model=res_high_po spiceprefix=X mult=1}
N 1160 -360 1160 -340 {lab=band2}
C {lab_pin.sym} 1160 -340 2 0 {name=l30 lab=band2}
C {lab_pin.sym} 1140 -390 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1180 -290 0 0 {name=RP1N W=0.35 L=20.56 model=res_high_po spiceprefix=X mult=1}
N 1180 -260 1180 -240 {lab=band1}
C {lab_pin.sym} 1180 -240 2 0 {name=l32 lab=band1}
C {lab_pin.sym} 1160 -290 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -190 0 0 {name=RP0N W=0.35 L=20.56 model=res_high_po spiceprefix=X mult=1}
N 1200 -160 1200 -140 {lab=band0}
C {lab_pin.sym} 1200 -140 2 0 {name=l34 lab=band0}
C {lab_pin.sym} 1180 -190 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -600 0 0 {name=CS2N[3:0] model=cap_mim_m3_1 W=6.1 L=6.1 MF=1 spiceprefix=X}
N 1300 -700 1300 -630 {lab=tn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -600 0 0 {name=CS1N[1:0] model=cap_mim_m3_1 W=6.1 L=6.1 MF=1 spiceprefix=X}
N 1400 -700 1400 -630 {lab=tn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -600 0 0 {name=CS0N model=cap_mim_m3_1 W=6.1 L=6.1 MF=1 spiceprefix=X}
N 1500 -700 1500 -630 {lab=tn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -600 0 0 {name=CBB2N model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
N 1700 -700 1700 -630 {lab=tn}
N 1700 -570 1700 -530 {lab=wb2n}
N 1700 -530 1700 -500 {lab=wb2n}
N 1600 -530 1700 -530 {lab=wb2n}
C {sky130_fd_pr/cap_var_lvt.sym} 1700 -470 2 0 {name=CVB2N model=cap_var_lvt W=2 L=0.18 VM=40 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
N 1700 -440 1700 -400 {lab=vctn}
C {lab_pin.sym} 1700 -400 0 0 {name=l36 lab=vctn}
C {lab_pin.sym} 1740 -490 2 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 -500 0 0 {name=RBB2N W=0.35 L=9.79 model=res_high_po spiceprefix=X mult=1}
N 1600 -470 1600 -450 {lab=vb2b}
C {lab_pin.sym} 1600 -450 0 0 {name=l38 lab=vb2b}
C {lab_pin.sym} 1580 -500 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -600 0 0 {name=CBB1N model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
N 1900 -700 1900 -630 {lab=tn}
N 1900 -570 1900 -530 {lab=wb1n}
N 1900 -530 1900 -500 {lab=wb1n}
N 1800 -530 1900 -530 {lab=wb1n}
C {sky130_fd_pr/cap_var_lvt.sym} 1900 -470 2 0 {name=CVB1N model=cap_var_lvt W=2 L=0.18 VM=40 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
N 1900 -440 1900 -400 {lab=vctn}
C {lab_pin.sym} 1900 -400 0 0 {name=l40 lab=vctn}
C {lab_pin.sym} 1940 -490 2 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 -500 0 0 {name=RBB1N W=0.35 L=9.79 model=res_high_po spiceprefix=X mult=1}
N 1800 -470 1800 -450 {lab=vb2}
C {lab_pin.sym} 1800 -450 0 0 {name=l42 lab=vb2}
C {lab_pin.sym} 1780 -500 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -600 0 0 {name=CBA2N model=cap_mim_m3_1 W=16.5 L=16.5 MF=1 spiceprefix=X}
N 2100 -700 2100 -630 {lab=tn}
N 2100 -570 2100 -530 {lab=ga2n}
N 2100 -530 2100 -500 {lab=ga2n}
N 2020 -530 2100 -530 {lab=ga2n}
C {sky130_fd_pr/cap_var_lvt.sym} 2100 -470 0 0 {name=CVA2N model=cap_var_lvt W=2 L=0.18 VM=40 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
N 2100 -440 2100 -400 {lab=vctp}
C {lab_pin.sym} 2100 -400 0 0 {name=l44 lab=vctp}
C {lab_pin.sym} 2060 -450 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2020 -500 0 0 {name=RBA2N W=0.35 L=9.79 model=res_high_po spiceprefix=X mult=1}
N 2020 -470 2020 -450 {lab=vb1b}
C {lab_pin.sym} 2020 -450 0 0 {name=l46 lab=vb1b}
C {lab_pin.sym} 2000 -500 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -600 0 0 {name=CBA1N model=cap_mim_m3_1 W=16.5 L=16.5 MF=1 spiceprefix=X}
N 2300 -700 2300 -630 {lab=tn}
N 2300 -570 2300 -530 {lab=ga1n}
N 2300 -530 2300 -500 {lab=ga1n}
N 2220 -530 2300 -530 {lab=ga1n}
C {sky130_fd_pr/cap_var_lvt.sym} 2300 -470 0 0 {name=CVA1N model=cap_var_lvt W=2 L=0.18 VM=40 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
N 2300 -440 2300 -400 {lab=vctp}
C {lab_pin.sym} 2300 -400 0 0 {name=l48 lab=vctp}
C {lab_pin.sym} 2260 -450 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2220 -500 0 0 {name=RBA1N W=0.35 L=9.79 model=res_high_po spiceprefix=X mult=1}
N 2220 -470 2220 -450 {lab=vb1}
C {lab_pin.sym} 2220 -450 0 0 {name=l50 lab=vb1}
C {lab_pin.sym} 2200 -500 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 -600 0 0 {name=CFN model=cap_mim_m3_1 W=23.7 L=23.7 MF=1 spiceprefix=X}
N 2440 -700 2440 -630 {lab=tn}
N 2440 -570 2440 -540 {lab=vss}
C {lab_pin.sym} 2440 -540 2 0 {name=l52 lab=vss}
N -600 -300 -500 -300 {lab=vb1}
C {sky130_fd_pr/res_high_po.sym} -500 -270 0 0 {name=RD1 W=1.41 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -520 -270 0 0 {name=l53 lab=vss}
N -500 -240 -460 -240 {lab=vb1b}
C {lab_pin.sym} -460 -240 2 0 {name=l54 lab=vb1b}
C {sky130_fd_pr/res_high_po.sym} -500 -210 0 0 {name=RD2 W=1.41 L=3.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -520 -210 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -500 -150 0 0 {name=RD3 W=1.41 L=3.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -520 -150 0 0 {name=l56 lab=vss}
N -500 -120 -460 -120 {lab=vb2b}
C {lab_pin.sym} -460 -120 2 0 {name=l57 lab=vb2b}
C {sky130_fd_pr/res_high_po.sym} -500 -90 0 0 {name=RD4 W=1.41 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -520 -90 0 0 {name=l58 lab=vss}
N -600 -60 -500 -60 {lab=vb2}
C {sky130_fd_pr/pfet_01v8.sym} 780 -900 0 0 {name=MI0P W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 -800 0 0 {name=MI0N W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 800 -1000 800 -930 {lab=vdd}
C {lab_pin.sym} 800 -900 2 0 {name=l59 lab=vdd}
N 800 -870 800 -850 {lab=sw0}
N 800 -850 800 -830 {lab=sw0}
N 800 -850 840 -850 {lab=sw0}
C {lab_pin.sym} 840 -850 2 0 {name=l60 lab=sw0}
N 760 -900 740 -900 {lab=band0}
N 740 -900 740 -850 {lab=band0}
N 740 -850 740 -800 {lab=band0}
N 740 -800 760 -800 {lab=band0}
N 720 -850 740 -850 {lab=band0}
C {lab_pin.sym} 720 -850 0 0 {name=l61 lab=band0}
C {lab_pin.sym} 800 -800 2 0 {name=l62 lab=vss}
N 800 -770 800 -750 {lab=vss}
C {lab_pin.sym} 800 -750 2 0 {name=l63 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 -900 0 0 {name=MI1P W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 -800 0 0 {name=MI1N W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1000 -1000 1000 -930 {lab=vdd}
C {lab_pin.sym} 1000 -900 2 0 {name=l64 lab=vdd}
N 1000 -870 1000 -850 {lab=sw1}
N 1000 -850 1000 -830 {lab=sw1}
N 1000 -850 1040 -850 {lab=sw1}
C {lab_pin.sym} 1040 -850 2 0 {name=l65 lab=sw1}
N 960 -900 940 -900 {lab=band1}
N 940 -900 940 -850 {lab=band1}
N 940 -850 940 -800 {lab=band1}
N 940 -800 960 -800 {lab=band1}
N 920 -850 940 -850 {lab=band1}
C {lab_pin.sym} 920 -850 0 0 {name=l66 lab=band1}
C {lab_pin.sym} 1000 -800 2 0 {name=l67 lab=vss}
N 1000 -770 1000 -750 {lab=vss}
C {lab_pin.sym} 1000 -750 2 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -900 0 0 {name=MI2P W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -800 0 0 {name=MI2N W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1200 -1000 1200 -930 {lab=vdd}
C {lab_pin.sym} 1200 -900 2 0 {name=l69 lab=vdd}
N 1200 -870 1200 -850 {lab=sw2}
N 1200 -850 1200 -830 {lab=sw2}
N 1200 -850 1240 -850 {lab=sw2}
C {lab_pin.sym} 1240 -850 2 0 {name=l70 lab=sw2}
N 1160 -900 1140 -900 {lab=band2}
N 1140 -900 1140 -850 {lab=band2}
N 1140 -850 1140 -800 {lab=band2}
N 1140 -800 1160 -800 {lab=band2}
N 1120 -850 1140 -850 {lab=band2}
C {lab_pin.sym} 1120 -850 0 0 {name=l71 lab=band2}
C {lab_pin.sym} 1200 -800 2 0 {name=l72 lab=vss}
N 1200 -770 1200 -750 {lab=vss}
C {lab_pin.sym} 1200 -750 2 0 {name=l73 lab=vss}
C {lab_wire.sym} -260 -530 0 0 {name=w1 lab=ga1p}
C {lab_wire.sym} -60 -530 0 0 {name=w2 lab=ga2p}
C {lab_wire.sym} 150 -530 0 0 {name=w3 lab=wb1p}
C {lab_wire.sym} 350 -530 0 0 {name=w4 lab=wb2p}
C {lab_wire.sym} 1650 -530 0 0 {name=w5 lab=wb2n}
C {lab_wire.sym} 1850 -530 0 0 {name=w6 lab=wb1n}
C {lab_wire.sym} 2060 -530 0 0 {name=w7 lab=ga2n}
C {lab_wire.sym} 2260 -530 0 0 {name=w8 lab=ga1n}
C {lab_wire.sym} 760 -280 0 0 {name=w9 lab=x0p}
C {lab_wire.sym} 720 -380 0 0 {name=w10 lab=x1p}
C {lab_wire.sym} 770 -480 0 0 {name=w11 lab=x2p}
C {lab_wire.sym} 1350 -220 0 0 {name=w12 lab=x0n}
C {lab_wire.sym} 1300 -320 0 0 {name=w13 lab=x1n}
C {lab_wire.sym} 1230 -420 0 0 {name=w14 lab=x2n}
N -500 -180 -460 -180 {lab=vm}
C {lab_pin.sym} -460 -180 2 0 {name=l74 lab=vm}
