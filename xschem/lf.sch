v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vctp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vctn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vhi}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vlo}
C {ipin.sym} -400 280 0 0 {name=p8 lab=hold0}
C {ipin.sym} -400 320 0 0 {name=p9 lab=hold1}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1p1 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=r1_p1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {R1 unit, about 3 kohm} 30 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=R1p2 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=l4 lab=r1_p1}
C {lab_pin.sym} 500 30 0 0 {name=l5 lab=r1_p2}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R1p3 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l7 lab=r1_p2}
C {lab_pin.sym} 1000 30 0 0 {name=l8 lab=r1_p3}
C {lab_pin.sym} 980 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R1p4 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l10 lab=r1_p3}
C {lab_pin.sym} 1500 30 0 0 {name=l11 lab=zero_p}
C {lab_pin.sym} 1480 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C1p1 model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l13 lab=zero_p}
C {lab_pin.sym} 2000 30 0 0 {name=l14 lab=vss}
T {C1 unit, about 3 pF} 2030 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 0 0 0 {name=C1p2 model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 0 {name=l15 lab=zero_p}
C {lab_pin.sym} 2500 30 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 0 0 0 {name=C1p3 model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l17 lab=zero_p}
C {lab_pin.sym} 3000 30 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 0 0 0 {name=C1p4 model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 -30 0 0 {name=l19 lab=zero_p}
C {lab_pin.sym} 3500 30 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C1p5 model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l21 lab=zero_p}
C {lab_pin.sym} 0 430 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 400 0 0 {name=C1p6 model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l23 lab=zero_p}
C {lab_pin.sym} 500 430 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=C1p7 model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l25 lab=zero_p}
C {lab_pin.sym} 1000 430 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=C1p8 model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l27 lab=zero_p}
C {lab_pin.sym} 1500 430 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 400 0 0 {name=C2p1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l29 lab=vctp}
C {lab_pin.sym} 2000 430 0 0 {name=l30 lab=vss}
T {C2 unit, the pump and varactor ports add the rest} 2030 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 400 0 0 {name=C2p2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 370 0 0 {name=l31 lab=vctp}
C {lab_pin.sym} 2500 430 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 400 0 0 {name=C2p3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 370 0 0 {name=l33 lab=vctp}
C {lab_pin.sym} 3000 430 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3500 400 0 0 {name=R1n1 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 370 0 0 {name=l35 lab=vctn}
C {lab_pin.sym} 3500 430 0 0 {name=l36 lab=r1_n1}
C {lab_pin.sym} 3480 400 0 0 {name=l37 lab=vss}
T {R1 unit, about 3 kohm} 3530 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R1n2 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l38 lab=r1_n1}
C {lab_pin.sym} 0 830 0 0 {name=l39 lab=r1_n2}
C {lab_pin.sym} -20 800 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 800 0 0 {name=R1n3 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 770 0 0 {name=l41 lab=r1_n2}
C {lab_pin.sym} 500 830 0 0 {name=l42 lab=r1_n3}
C {lab_pin.sym} 480 800 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 800 0 0 {name=R1n4 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 770 0 0 {name=l44 lab=r1_n3}
C {lab_pin.sym} 1000 830 0 0 {name=l45 lab=zero_n}
C {lab_pin.sym} 980 800 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 800 0 0 {name=C1n1 model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 770 0 0 {name=l47 lab=zero_n}
C {lab_pin.sym} 1500 830 0 0 {name=l48 lab=vss}
T {C1 unit, about 3 pF} 1530 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 800 0 0 {name=C1n2 model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 0 {name=l49 lab=zero_n}
C {lab_pin.sym} 2000 830 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 800 0 0 {name=C1n3 model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 770 0 0 {name=l51 lab=zero_n}
C {lab_pin.sym} 2500 830 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 800 0 0 {name=C1n4 model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 770 0 0 {name=l53 lab=zero_n}
C {lab_pin.sym} 3000 830 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 800 0 0 {name=C1n5 model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 770 0 0 {name=l55 lab=zero_n}
C {lab_pin.sym} 3500 830 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C1n6 model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l57 lab=zero_n}
C {lab_pin.sym} 0 1230 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1200 0 0 {name=C1n7 model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 1170 0 0 {name=l59 lab=zero_n}
C {lab_pin.sym} 500 1230 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1200 0 0 {name=C1n8 model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l61 lab=zero_n}
C {lab_pin.sym} 1000 1230 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1200 0 0 {name=C2n1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l63 lab=vctn}
C {lab_pin.sym} 1500 1230 0 0 {name=l64 lab=vss}
T {C2 unit, the pump and varactor ports add the rest} 1530 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=C2n2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l65 lab=vctn}
C {lab_pin.sym} 2000 1230 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1200 0 0 {name=C2n3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 1170 0 0 {name=l67 lab=vctn}
C {lab_pin.sym} 2500 1230 0 0 {name=l68 lab=vss}
C {sky130_stdcells/inv_1.sym} 3000 1200 0 0 {name=xinv_h0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2960 1200 0 0 {name=l69 lab=hold0}
C {lab_pin.sym} 3040 1200 0 0 {name=l70 lab=hold0_n}
C {sky130_stdcells/inv_1.sym} 3500 1200 0 0 {name=xinv_h1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3460 1200 0 0 {name=l71 lab=hold1}
C {lab_pin.sym} 3540 1200 0 0 {name=l72 lab=hold1_n}
C {sky130_stdcells/nor2_1.sym} 0 1600 0 0 {name=xdec_cm VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1580 0 0 {name=l73 lab=hold1}
C {lab_pin.sym} -60 1620 0 0 {name=l74 lab=hold0_n}
C {lab_pin.sym} 60 1600 0 0 {name=l75 lab=to_cm}
T {01 both lines to vcm} 30 1650 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 500 1600 0 0 {name=xdec_cm_n VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 1600 0 0 {name=l76 lab=to_cm}
C {lab_pin.sym} 540 1600 0 0 {name=l77 lab=to_cm_n}
C {sky130_stdcells/nor2_1.sym} 1000 1600 0 0 {name=xdec_pos VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 1580 0 0 {name=l78 lab=hold1_n}
C {lab_pin.sym} 940 1620 0 0 {name=l79 lab=hold0}
C {lab_pin.sym} 1060 1600 0 0 {name=l80 lab=to_pos}
T {10 vd = +0.3 V} 1030 1650 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1500 1600 0 0 {name=xdec_pos_n VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 1600 0 0 {name=l81 lab=to_pos}
C {lab_pin.sym} 1540 1600 0 0 {name=l82 lab=to_pos_n}
C {sky130_stdcells/nand2_1.sym} 2000 1600 0 0 {name=xdec_neg_n VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1940 1580 0 0 {name=l83 lab=hold1}
C {lab_pin.sym} 1940 1620 0 0 {name=l84 lab=hold0}
C {lab_pin.sym} 2060 1600 0 0 {name=l85 lab=to_neg_n}
T {11 vd = -0.3 V} 2030 1650 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2500 1600 0 0 {name=xdec_neg VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2460 1600 0 0 {name=l86 lab=to_neg_n}
C {lab_pin.sym} 2540 1600 0 0 {name=l87 lab=to_neg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1600 0 0 {name=Mcm_p_n W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 1570 0 0 {name=l88 lab=vctp}
C {lab_pin.sym} 2980 1600 0 0 {name=l89 lab=to_cm}
C {lab_pin.sym} 3020 1630 0 0 {name=l90 lab=vcm}
C {lab_pin.sym} 3020 1600 0 0 {name=l91 lab=vss}
T {LVT, both devices must conduct at mid supply when slow and cold} 3030 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 1600 0 0 {name=Mcm_p_p W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 1630 0 0 {name=l92 lab=vctp}
C {lab_pin.sym} 3480 1600 0 0 {name=l93 lab=to_cm_n}
C {lab_pin.sym} 3520 1570 0 0 {name=l94 lab=vcm}
C {lab_pin.sym} 3520 1600 0 0 {name=l95 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2000 0 0 {name=Mcm_n_n W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l96 lab=vctn}
C {lab_pin.sym} -20 2000 0 0 {name=l97 lab=to_cm}
C {lab_pin.sym} 20 2030 0 0 {name=l98 lab=vcm}
C {lab_pin.sym} 20 2000 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2000 0 0 {name=Mcm_n_p W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 2030 0 0 {name=l100 lab=vctn}
C {lab_pin.sym} 480 2000 0 0 {name=l101 lab=to_cm_n}
C {lab_pin.sym} 520 1970 0 0 {name=l102 lab=vcm}
C {lab_pin.sym} 520 2000 0 0 {name=l103 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2000 0 0 {name=Mhi_p_n W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 0 {name=l104 lab=vctp}
C {lab_pin.sym} 980 2000 0 0 {name=l105 lab=to_pos}
C {lab_pin.sym} 1020 2030 0 0 {name=l106 lab=vhi}
C {lab_pin.sym} 1020 2000 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2000 0 0 {name=Mhi_p_p W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 2030 0 0 {name=l108 lab=vctp}
C {lab_pin.sym} 1480 2000 0 0 {name=l109 lab=to_pos_n}
C {lab_pin.sym} 1520 1970 0 0 {name=l110 lab=vhi}
C {lab_pin.sym} 1520 2000 0 0 {name=l111 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 2000 0 0 {name=Mlo_n_n W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 0 {name=l112 lab=vctn}
C {lab_pin.sym} 1980 2000 0 0 {name=l113 lab=to_pos}
C {lab_pin.sym} 2020 2030 0 0 {name=l114 lab=vlo}
C {lab_pin.sym} 2020 2000 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 2000 0 0 {name=Mlo_n_p W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 2030 0 0 {name=l116 lab=vctn}
C {lab_pin.sym} 2480 2000 0 0 {name=l117 lab=to_pos_n}
C {lab_pin.sym} 2520 1970 0 0 {name=l118 lab=vlo}
C {lab_pin.sym} 2520 2000 0 0 {name=l119 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 2000 0 0 {name=Mlo_p_n W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 1970 0 0 {name=l120 lab=vctp}
C {lab_pin.sym} 2980 2000 0 0 {name=l121 lab=to_neg}
C {lab_pin.sym} 3020 2030 0 0 {name=l122 lab=vlo}
C {lab_pin.sym} 3020 2000 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 2000 0 0 {name=Mlo_p_p W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 2030 0 0 {name=l124 lab=vctp}
C {lab_pin.sym} 3480 2000 0 0 {name=l125 lab=to_neg_n}
C {lab_pin.sym} 3520 1970 0 0 {name=l126 lab=vlo}
C {lab_pin.sym} 3520 2000 0 0 {name=l127 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2400 0 0 {name=Mhi_n_n W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l128 lab=vctn}
C {lab_pin.sym} -20 2400 0 0 {name=l129 lab=to_neg}
C {lab_pin.sym} 20 2430 0 0 {name=l130 lab=vhi}
C {lab_pin.sym} 20 2400 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2400 0 0 {name=Mhi_n_p W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 2430 0 0 {name=l132 lab=vctn}
C {lab_pin.sym} 480 2400 0 0 {name=l133 lab=to_neg_n}
C {lab_pin.sym} 520 2370 0 0 {name=l134 lab=vhi}
C {lab_pin.sym} 520 2400 0 0 {name=l135 lab=vdd}
