v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RD1 W=1.41 L=5.3 model=res_high_po spiceprefix=X mult=1}
T {sub-pair offset, 1:1.4:1 from vb1 to vb2, sub-pairs 0.5 V apart in vd} 40 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vb1}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vb1b}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 0 0 0 {name=RD2 W=1.41 L=3.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 -30 0 0 {name=l4 lab=vb1b}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=vm}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=RD3 W=1.41 L=3.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 -30 0 0 {name=l7 lab=vm}
C {lab_pin.sym} 840 30 0 0 {name=l8 lab=vb2b}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 0 0 0 {name=RD4 W=1.41 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l10 lab=vb2b}
C {lab_pin.sym} 1260 30 0 0 {name=l11 lab=vb2}
C {lab_pin.sym} 1240 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 1680 0 0 0 {name=CVA1P model=cap_var_lvt W=2 L=0.18 VM=40 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
T {wells on vctp. The format leaves out m because ngspice would apply VM a second time} 1720 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 -30 0 0 {name=l13 lab=ga1p}
C {lab_pin.sym} 1680 30 0 0 {name=l14 lab=vctp}
C {lab_pin.sym} 1640 20 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CBA1P model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
T {blocking cap, same ratio in both pairs} 2140 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 -30 0 0 {name=l16 lab=tp}
C {lab_pin.sym} 2100 30 0 0 {name=l17 lab=ga1p}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=RBA1P W=0.35 L=9.79 model=res_high_po spiceprefix=X mult=1}
T {bias feed, 10 k trades tank loss against settling} 40 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 290 0 0 {name=l18 lab=ga1p}
C {lab_pin.sym} 0 350 0 0 {name=l19 lab=vb1}
C {lab_pin.sym} -20 320 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 420 320 0 0 {name=CVA1N model=cap_var_lvt W=2 L=0.18 VM=40 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 420 290 0 0 {name=l21 lab=ga1n}
C {lab_pin.sym} 420 350 0 0 {name=l22 lab=vctp}
C {lab_pin.sym} 380 340 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 320 0 0 {name=CBA1N model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 290 0 0 {name=l24 lab=tn}
C {lab_pin.sym} 840 350 0 0 {name=l25 lab=ga1n}
C {sky130_fd_pr/res_high_po.sym} 1260 320 0 0 {name=RBA1N W=0.35 L=9.79 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 290 0 0 {name=l26 lab=ga1n}
C {lab_pin.sym} 1260 350 0 0 {name=l27 lab=vb1}
C {lab_pin.sym} 1240 320 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 1680 320 0 0 {name=CVA2P model=cap_var_lvt W=2 L=0.18 VM=40 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 1680 290 0 0 {name=l29 lab=ga2p}
C {lab_pin.sym} 1680 350 0 0 {name=l30 lab=vctp}
C {lab_pin.sym} 1640 340 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 320 0 0 {name=CBA2P model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 290 0 0 {name=l32 lab=tp}
C {lab_pin.sym} 2100 350 0 0 {name=l33 lab=ga2p}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=RBA2P W=0.35 L=9.79 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 610 0 0 {name=l34 lab=ga2p}
C {lab_pin.sym} 0 670 0 0 {name=l35 lab=vb1b}
C {lab_pin.sym} -20 640 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 420 640 0 0 {name=CVA2N model=cap_var_lvt W=2 L=0.18 VM=40 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 420 610 0 0 {name=l37 lab=ga2n}
C {lab_pin.sym} 420 670 0 0 {name=l38 lab=vctp}
C {lab_pin.sym} 380 660 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 640 0 0 {name=CBA2N model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 610 0 0 {name=l40 lab=tn}
C {lab_pin.sym} 840 670 0 0 {name=l41 lab=ga2n}
C {sky130_fd_pr/res_high_po.sym} 1260 640 0 0 {name=RBA2N W=0.35 L=9.79 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 610 0 0 {name=l42 lab=ga2n}
C {lab_pin.sym} 1260 670 0 0 {name=l43 lab=vb1b}
C {lab_pin.sym} 1240 640 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 1680 640 0 0 {name=CVB1P model=cap_var_lvt W=2 L=0.18 VM=40 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
T {gates on vctn, wells through the blocking capacitor} 1720 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 610 0 0 {name=l45 lab=vctn}
C {lab_pin.sym} 1680 670 0 0 {name=l46 lab=wb1p}
C {lab_pin.sym} 1640 660 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 640 0 0 {name=CBB1P model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 610 0 0 {name=l48 lab=tp}
C {lab_pin.sym} 2100 670 0 0 {name=l49 lab=wb1p}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=RBB1P W=0.35 L=9.79 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 930 0 0 {name=l50 lab=wb1p}
C {lab_pin.sym} 0 990 0 0 {name=l51 lab=vb2}
C {lab_pin.sym} -20 960 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 420 960 0 0 {name=CVB1N model=cap_var_lvt W=2 L=0.18 VM=40 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 420 930 0 0 {name=l53 lab=vctn}
C {lab_pin.sym} 420 990 0 0 {name=l54 lab=wb1n}
C {lab_pin.sym} 380 980 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 960 0 0 {name=CBB1N model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 930 0 0 {name=l56 lab=tn}
C {lab_pin.sym} 840 990 0 0 {name=l57 lab=wb1n}
C {sky130_fd_pr/res_high_po.sym} 1260 960 0 0 {name=RBB1N W=0.35 L=9.79 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 930 0 0 {name=l58 lab=wb1n}
C {lab_pin.sym} 1260 990 0 0 {name=l59 lab=vb2}
C {lab_pin.sym} 1240 960 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 1680 960 0 0 {name=CVB2P model=cap_var_lvt W=2 L=0.18 VM=40 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 1680 930 0 0 {name=l61 lab=vctn}
C {lab_pin.sym} 1680 990 0 0 {name=l62 lab=wb2p}
C {lab_pin.sym} 1640 980 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 960 0 0 {name=CBB2P model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 930 0 0 {name=l64 lab=tp}
C {lab_pin.sym} 2100 990 0 0 {name=l65 lab=wb2p}
C {sky130_fd_pr/res_high_po.sym} 0 1280 0 0 {name=RBB2P W=0.35 L=9.79 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1250 0 0 {name=l66 lab=wb2p}
C {lab_pin.sym} 0 1310 0 0 {name=l67 lab=vb2b}
C {lab_pin.sym} -20 1280 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 420 1280 0 0 {name=CVB2N model=cap_var_lvt W=2 L=0.18 VM=40 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 420 1250 0 0 {name=l69 lab=vctn}
C {lab_pin.sym} 420 1310 0 0 {name=l70 lab=wb2n}
C {lab_pin.sym} 380 1300 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1280 0 0 {name=CBB2N model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1250 0 0 {name=l72 lab=tn}
C {lab_pin.sym} 840 1310 0 0 {name=l73 lab=wb2n}
C {sky130_fd_pr/res_high_po.sym} 1260 1280 0 0 {name=RBB2N W=0.35 L=9.79 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1250 0 0 {name=l74 lab=wb2n}
C {lab_pin.sym} 1260 1310 0 0 {name=l75 lab=vb2b}
C {lab_pin.sym} 1240 1280 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1280 0 0 {name=CS0P model=cap_mim_m3_1 W=7.25 L=7.25 MF=1 spiceprefix=X}
T {bank unit, 105 fF} 1720 1330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 1250 0 0 {name=l77 lab=tp}
C {lab_pin.sym} 1680 1310 0 0 {name=l78 lab=x0p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1280 0 0 {name=CS0N model=cap_mim_m3_1 W=7.25 L=7.25 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1250 0 0 {name=l79 lab=tn}
C {lab_pin.sym} 2100 1310 0 0 {name=l80 lab=x0n}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MSW0 W=16 L=0.15 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series switch, on while the band bit is low} 40 1650 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 0 {name=l81 lab=x0p}
C {lab_pin.sym} -20 1600 0 0 {name=l82 lab=sw0}
C {lab_pin.sym} 20 1630 0 0 {name=l83 lab=x0n}
C {lab_pin.sym} 20 1600 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 1600 0 0 {name=RP0P W=0.35 L=20.56 model=res_high_po spiceprefix=X mult=1}
T {holds the switch nodes at the bit, so an open switch sits at vdd} 460 1650 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1570 0 0 {name=l85 lab=x0p}
C {lab_pin.sym} 420 1630 0 0 {name=l86 lab=band0}
C {lab_pin.sym} 400 1600 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 1600 0 0 {name=RP0N W=0.35 L=20.56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1570 0 0 {name=l88 lab=x0n}
C {lab_pin.sym} 840 1630 0 0 {name=l89 lab=band0}
C {lab_pin.sym} 820 1600 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1600 0 0 {name=MI0P W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {switch driver} 1300 1650 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1630 0 0 {name=l91 lab=sw0}
C {lab_pin.sym} 1240 1600 0 0 {name=l92 lab=band0}
C {lab_pin.sym} 1280 1570 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1280 1600 0 0 {name=l94 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1600 0 0 {name=MI0N W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 0 {name=l95 lab=sw0}
C {lab_pin.sym} 1660 1600 0 0 {name=l96 lab=band0}
C {lab_pin.sym} 1700 1630 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1700 1600 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1600 0 0 {name=CS1P[1:0] model=cap_mim_m3_1 W=7.25 L=7.25 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 0 {name=l99 lab=tp}
C {lab_pin.sym} 2100 1630 0 0 {name=l100 lab=x1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1920 0 0 {name=CS1N[1:0] model=cap_mim_m3_1 W=7.25 L=7.25 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1890 0 0 {name=l101 lab=tn}
C {lab_pin.sym} 0 1950 0 0 {name=l102 lab=x1n}
C {sky130_fd_pr/nfet_01v8.sym} 420 1920 0 0 {name=MSW1 W=32 L=0.15 nf=16 mult=1 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1890 0 0 {name=l103 lab=x1p}
C {lab_pin.sym} 400 1920 0 0 {name=l104 lab=sw1}
C {lab_pin.sym} 440 1950 0 0 {name=l105 lab=x1n}
C {lab_pin.sym} 440 1920 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 1920 0 0 {name=RP1P W=0.35 L=20.56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1890 0 0 {name=l107 lab=x1p}
C {lab_pin.sym} 840 1950 0 0 {name=l108 lab=band1}
C {lab_pin.sym} 820 1920 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 1920 0 0 {name=RP1N W=0.35 L=20.56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1890 0 0 {name=l110 lab=x1n}
C {lab_pin.sym} 1260 1950 0 0 {name=l111 lab=band1}
C {lab_pin.sym} 1240 1920 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1920 0 0 {name=MI1P W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1950 0 0 {name=l113 lab=sw1}
C {lab_pin.sym} 1660 1920 0 0 {name=l114 lab=band1}
C {lab_pin.sym} 1700 1890 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1700 1920 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1920 0 0 {name=MI1N W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1890 0 0 {name=l117 lab=sw1}
C {lab_pin.sym} 2080 1920 0 0 {name=l118 lab=band1}
C {lab_pin.sym} 2120 1950 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2120 1920 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2240 0 0 {name=CS2P[3:0] model=cap_mim_m3_1 W=7.25 L=7.25 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2210 0 0 {name=l121 lab=tp}
C {lab_pin.sym} 0 2270 0 0 {name=l122 lab=x2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2240 0 0 {name=CS2N[3:0] model=cap_mim_m3_1 W=7.25 L=7.25 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 2210 0 0 {name=l123 lab=tn}
C {lab_pin.sym} 420 2270 0 0 {name=l124 lab=x2n}
C {sky130_fd_pr/nfet_01v8.sym} 840 2240 0 0 {name=MSW2 W=64 L=0.15 nf=32 mult=1 ad=9.28 as=9.86 pd=73.28 ps=77.86 nrd=0.00453 nrs=0.00453 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2210 0 0 {name=l125 lab=x2p}
C {lab_pin.sym} 820 2240 0 0 {name=l126 lab=sw2}
C {lab_pin.sym} 860 2270 0 0 {name=l127 lab=x2n}
C {lab_pin.sym} 860 2240 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 2240 0 0 {name=RP2P W=0.35 L=20.56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 2210 0 0 {name=l129 lab=x2p}
C {lab_pin.sym} 1260 2270 0 0 {name=l130 lab=band2}
C {lab_pin.sym} 1240 2240 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 2240 0 0 {name=RP2N W=0.35 L=20.56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 2210 0 0 {name=l132 lab=x2n}
C {lab_pin.sym} 1680 2270 0 0 {name=l133 lab=band2}
C {lab_pin.sym} 1660 2240 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2240 0 0 {name=MI2P W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2270 0 0 {name=l135 lab=sw2}
C {lab_pin.sym} 2080 2240 0 0 {name=l136 lab=band2}
C {lab_pin.sym} 2120 2210 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 2120 2240 0 0 {name=l138 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2560 0 0 {name=MI2N W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2530 0 0 {name=l139 lab=sw2}
C {lab_pin.sym} -20 2560 0 0 {name=l140 lab=band2}
C {lab_pin.sym} 20 2590 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 20 2560 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2560 0 0 {name=CFP model=cap_mim_m3_1 W=25.8 L=25.8 MF=1 spiceprefix=X}
T {fixed tank capacitance} 460 2610 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2530 0 0 {name=l143 lab=tp}
C {lab_pin.sym} 420 2590 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2560 0 0 {name=CFN model=cap_mim_m3_1 W=25.8 L=25.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 2530 0 0 {name=l145 lab=tn}
C {lab_pin.sym} 840 2590 0 0 {name=l146 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=tp}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=tn}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=vctp}
C {ipin.sym} -400 -160 0 0 {name=p6 lab=vctn}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=vb1}
C {ipin.sym} -400 -80 0 0 {name=p8 lab=vb2}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=band0}
C {ipin.sym} -400 0 0 0 {name=p10 lab=band1}
C {ipin.sym} -400 40 0 0 {name=p11 lab=band2}
