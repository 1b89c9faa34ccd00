v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {ipin.sym} -400 120 0 0 {name=p4 lab=up}
C {ipin.sym} -400 160 0 0 {name=p5 lab=upb}
C {ipin.sym} -400 200 0 0 {name=p6 lab=dn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=dnb}
C {ipin.sym} -400 280 0 0 {name=p8 lab=icp0}
C {ipin.sym} -400 320 0 0 {name=p9 lab=icp1}
C {ipin.sym} -400 360 0 0 {name=p10 lab=icp2}
C {ipin.sym} -400 400 0 0 {name=p11 lab=ib_cp}
C {ipin.sym} -400 440 0 0 {name=p12 lab=vcm}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vctp}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vctn}
C {sky130_stdcells/and2_1.sym} 0 0 0 0 {name=xcode0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -20 0 0 {name=l1 lab=icp0}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=en}
C {lab_pin.sym} 60 0 0 0 {name=l3 lab=on0}
T {a code bit counts only while enabled} 30 50 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 500 0 0 0 {name=xcode1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 440 -20 0 0 {name=l4 lab=icp1}
C {lab_pin.sym} 440 20 0 0 {name=l5 lab=en}
C {lab_pin.sym} 560 0 0 0 {name=l6 lab=on1}
C {sky130_stdcells/and2_1.sym} 1000 0 0 0 {name=xcode2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 -20 0 0 {name=l7 lab=icp2}
C {lab_pin.sym} 940 20 0 0 {name=l8 lab=en}
C {lab_pin.sym} 1060 0 0 0 {name=l9 lab=on2}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mdiode W=8 L=1 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l10 lab=diode_d}
C {lab_pin.sym} 1480 0 0 0 {name=l11 lab=ib_cp}
C {lab_pin.sym} 1520 30 0 0 {name=l12 lab=diode_s}
C {lab_pin.sym} 1520 0 0 0 {name=l13 lab=vss}
T {50 uA in, same unit as the tails} 1530 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=Mdiode_casc W=8 L=0.5 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l14 lab=ib_cp}
C {lab_pin.sym} 1980 0 0 0 {name=l15 lab=ncasc}
C {lab_pin.sym} 2020 30 0 0 {name=l16 lab=diode_d}
C {lab_pin.sym} 2020 0 0 0 {name=l17 lab=vss}
T {gives the input the drain voltage of the tails at mid code} 2030 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=Mdiode_sw W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l18 lab=diode_s}
C {lab_pin.sym} 2480 0 0 0 {name=l19 lab=en}
C {lab_pin.sym} 2520 30 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 2520 0 0 0 {name=l21 lab=vss}
T {matches the unit switches, opens the input when disabled} 2530 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=Mtail_up0 W=8 L=1 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l22 lab=tail_up_c}
C {lab_pin.sym} 2980 0 0 0 {name=l23 lab=ib_cp}
C {lab_pin.sym} 3020 30 0 0 {name=l24 lab=tail_up_s0}
C {lab_pin.sym} 3020 0 0 0 {name=l25 lab=vss}
T {50 uA unit, 2 um fingers, 0.2 V overdrive} 3030 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=Mtail_up_sw0 W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l26 lab=tail_up_s0}
C {lab_pin.sym} 3480 0 0 0 {name=l27 lab=en}
C {lab_pin.sym} 3520 30 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 3520 0 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mtail_up1 W=8 L=1 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l30 lab=tail_up_c}
C {lab_pin.sym} -20 400 0 0 {name=l31 lab=ib_cp}
C {lab_pin.sym} 20 430 0 0 {name=l32 lab=tail_up_s1}
C {lab_pin.sym} 20 400 0 0 {name=l33 lab=vss}
T {50 uA unit, 2 um fingers, 0.2 V overdrive} 30 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=Mtail_up_sw1 W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l34 lab=tail_up_s1}
C {lab_pin.sym} 480 400 0 0 {name=l35 lab=on0}
C {lab_pin.sym} 520 430 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 520 400 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=Mtail_up2 W=16 L=1 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l38 lab=tail_up_c}
C {lab_pin.sym} 980 400 0 0 {name=l39 lab=ib_cp}
C {lab_pin.sym} 1020 430 0 0 {name=l40 lab=tail_up_s2}
C {lab_pin.sym} 1020 400 0 0 {name=l41 lab=vss}
T {100 uA unit, 2 um fingers, 0.2 V overdrive} 1030 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=Mtail_up_sw2 W=8 L=0.15 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l42 lab=tail_up_s2}
C {lab_pin.sym} 1480 400 0 0 {name=l43 lab=on1}
C {lab_pin.sym} 1520 430 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=Mtail_up3 W=32 L=1 nf=16 mult=1 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l46 lab=tail_up_c}
C {lab_pin.sym} 1980 400 0 0 {name=l47 lab=ib_cp}
C {lab_pin.sym} 2020 430 0 0 {name=l48 lab=tail_up_s3}
C {lab_pin.sym} 2020 400 0 0 {name=l49 lab=vss}
T {200 uA unit, 2 um fingers, 0.2 V overdrive} 2030 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 400 0 0 {name=Mtail_up_sw3 W=16 L=0.15 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 370 0 0 {name=l50 lab=tail_up_s3}
C {lab_pin.sym} 2480 400 0 0 {name=l51 lab=on2}
C {lab_pin.sym} 2520 430 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 2520 400 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=Mtail_dn0 W=8 L=1 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 370 0 0 {name=l54 lab=tail_dn_c}
C {lab_pin.sym} 2980 400 0 0 {name=l55 lab=ib_cp}
C {lab_pin.sym} 3020 430 0 0 {name=l56 lab=tail_dn_s0}
C {lab_pin.sym} 3020 400 0 0 {name=l57 lab=vss}
T {50 uA unit, 2 um fingers, 0.2 V overdrive} 3030 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 400 0 0 {name=Mtail_dn_sw0 W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 370 0 0 {name=l58 lab=tail_dn_s0}
C {lab_pin.sym} 3480 400 0 0 {name=l59 lab=en}
C {lab_pin.sym} 3520 430 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 3520 400 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mtail_dn1 W=8 L=1 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l62 lab=tail_dn_c}
C {lab_pin.sym} -20 800 0 0 {name=l63 lab=ib_cp}
C {lab_pin.sym} 20 830 0 0 {name=l64 lab=tail_dn_s1}
C {lab_pin.sym} 20 800 0 0 {name=l65 lab=vss}
T {50 uA unit, 2 um fingers, 0.2 V overdrive} 30 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=Mtail_dn_sw1 W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l66 lab=tail_dn_s1}
C {lab_pin.sym} 480 800 0 0 {name=l67 lab=on0}
C {lab_pin.sym} 520 830 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 520 800 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=Mtail_dn2 W=16 L=1 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l70 lab=tail_dn_c}
C {lab_pin.sym} 980 800 0 0 {name=l71 lab=ib_cp}
C {lab_pin.sym} 1020 830 0 0 {name=l72 lab=tail_dn_s2}
C {lab_pin.sym} 1020 800 0 0 {name=l73 lab=vss}
T {100 uA unit, 2 um fingers, 0.2 V overdrive} 1030 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=Mtail_dn_sw2 W=8 L=0.15 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l74 lab=tail_dn_s2}
C {lab_pin.sym} 1480 800 0 0 {name=l75 lab=on1}
C {lab_pin.sym} 1520 830 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=Mtail_dn3 W=32 L=1 nf=16 mult=1 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l78 lab=tail_dn_c}
C {lab_pin.sym} 1980 800 0 0 {name=l79 lab=ib_cp}
C {lab_pin.sym} 2020 830 0 0 {name=l80 lab=tail_dn_s3}
C {lab_pin.sym} 2020 800 0 0 {name=l81 lab=vss}
T {200 uA unit, 2 um fingers, 0.2 V overdrive} 2030 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 800 0 0 {name=Mtail_dn_sw3 W=16 L=0.15 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 770 0 0 {name=l82 lab=tail_dn_s3}
C {lab_pin.sym} 2480 800 0 0 {name=l83 lab=on2}
C {lab_pin.sym} 2520 830 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 2520 800 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 800 0 0 {name=Mcasc_up W=40 L=0.5 nf=20 mult=1 ad=5.8 as=6.38 pd=45.8 ps=50.38 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 770 0 0 {name=l86 lab=tail_up}
C {lab_pin.sym} 2980 800 0 0 {name=l87 lab=ncasc}
C {lab_pin.sym} 3020 830 0 0 {name=l88 lab=tail_up_c}
C {lab_pin.sym} 3020 800 0 0 {name=l89 lab=vss}
T {keeps the tail current off the line voltage} 3030 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 800 0 0 {name=Mcasc_dn W=40 L=0.5 nf=20 mult=1 ad=5.8 as=6.38 pd=45.8 ps=50.38 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 770 0 0 {name=l90 lab=tail_dn}
C {lab_pin.sym} 3480 800 0 0 {name=l91 lab=ncasc}
C {lab_pin.sym} 3520 830 0 0 {name=l92 lab=tail_dn_c}
C {lab_pin.sym} 3520 800 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Msw_up W=8 L=0.15 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l94 lab=vctn}
C {lab_pin.sym} -20 1200 0 0 {name=l95 lab=up}
C {lab_pin.sym} 20 1230 0 0 {name=l96 lab=tail_up}
C {lab_pin.sym} 20 1200 0 0 {name=l97 lab=vss}
T {steering, 0.25 V overdrive at 400 uA} 30 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=Msw_upb W=8 L=0.15 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l98 lab=vctp}
C {lab_pin.sym} 480 1200 0 0 {name=l99 lab=upb}
C {lab_pin.sym} 520 1230 0 0 {name=l100 lab=tail_up}
C {lab_pin.sym} 520 1200 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=Msw_dn W=8 L=0.15 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l102 lab=vctp}
C {lab_pin.sym} 980 1200 0 0 {name=l103 lab=dn}
C {lab_pin.sym} 1020 1230 0 0 {name=l104 lab=tail_dn}
C {lab_pin.sym} 1020 1200 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=Msw_dnb W=8 L=0.15 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l106 lab=vctn}
C {lab_pin.sym} 1480 1200 0 0 {name=l107 lab=dnb}
C {lab_pin.sym} 1520 1230 0 0 {name=l108 lab=tail_dn}
C {lab_pin.sym} 1520 1200 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=Mrep0 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l110 lab=top_bias}
C {lab_pin.sym} 1980 1200 0 0 {name=l111 lab=ib_cp}
C {lab_pin.sym} 2020 1230 0 0 {name=l112 lab=rep_s0}
C {lab_pin.sym} 2020 1200 0 0 {name=l113 lab=vss}
T {quarter-scale copy of the tail} 2030 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1200 0 0 {name=Mrep_sw0 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 0 {name=l114 lab=rep_s0}
C {lab_pin.sym} 2480 1200 0 0 {name=l115 lab=en}
C {lab_pin.sym} 2520 1230 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 2520 1200 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=Mrep1 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 0 {name=l118 lab=top_bias}
C {lab_pin.sym} 2980 1200 0 0 {name=l119 lab=ib_cp}
C {lab_pin.sym} 3020 1230 0 0 {name=l120 lab=rep_s1}
C {lab_pin.sym} 3020 1200 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1200 0 0 {name=Mrep_sw1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1170 0 0 {name=l122 lab=rep_s1}
C {lab_pin.sym} 3480 1200 0 0 {name=l123 lab=on0}
C {lab_pin.sym} 3520 1230 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 3520 1200 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=Mrep2a W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l126 lab=top_bias}
C {lab_pin.sym} -20 1600 0 0 {name=l127 lab=ib_cp}
C {lab_pin.sym} 20 1630 0 0 {name=l128 lab=rep_s2}
C {lab_pin.sym} 20 1600 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1600 0 0 {name=Mrep2b W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l130 lab=top_bias}
C {lab_pin.sym} 480 1600 0 0 {name=l131 lab=ib_cp}
C {lab_pin.sym} 520 1630 0 0 {name=l132 lab=rep_s2}
C {lab_pin.sym} 520 1600 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=Mrep_sw2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l134 lab=rep_s2}
C {lab_pin.sym} 980 1600 0 0 {name=l135 lab=on1}
C {lab_pin.sym} 1020 1630 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 1020 1600 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=Mrep3 W=8 L=1 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l138 lab=top_bias}
C {lab_pin.sym} 1480 1600 0 0 {name=l139 lab=ib_cp}
C {lab_pin.sym} 1520 1630 0 0 {name=l140 lab=rep_s3}
C {lab_pin.sym} 1520 1600 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1600 0 0 {name=Mrep_sw3 W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l142 lab=rep_s3}
C {lab_pin.sym} 1980 1600 0 0 {name=l143 lab=on2}
C {lab_pin.sym} 2020 1630 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 2020 1600 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 1600 0 0 {name=Mtop_diode W=32 L=1 nf=16 mult=1 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1630 0 0 {name=l146 lab=top_bias}
C {lab_pin.sym} 2480 1600 0 0 {name=l147 lab=top_bias}
C {lab_pin.sym} 2520 1570 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 2520 1600 0 0 {name=l149 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1600 0 0 {name=Mtop_off W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1630 0 0 {name=l150 lab=top_bias}
C {lab_pin.sym} 2980 1600 0 0 {name=l151 lab=en}
C {lab_pin.sym} 3020 1570 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} 3020 1600 0 0 {name=l153 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 1600 0 0 {name=Mtop_p W=112 L=1 nf=56 mult=1 ad=16.24 as=16.82 pd=128.24 ps=132.82 nrd=0.0026 nrs=0.0026 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 1630 0 0 {name=l154 lab=top_p}
C {lab_pin.sym} 3480 1600 0 0 {name=l155 lab=top_bias}
C {lab_pin.sym} 3520 1570 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} 3520 1600 0 0 {name=l157 lab=vdd}
T {7/8 of the tail current, the CMFB trims the rest. LVT for headroom} 3530 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=Mtop_n W=112 L=1 nf=56 mult=1 ad=16.24 as=16.82 pd=128.24 ps=132.82 nrd=0.0026 nrs=0.0026 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l158 lab=top_n}
C {lab_pin.sym} -20 2000 0 0 {name=l159 lab=top_bias}
C {lab_pin.sym} 20 1970 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 20 2000 0 0 {name=l161 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2000 0 0 {name=Mcasc_p W=112 L=0.5 nf=28 mult=1 ad=16.24 as=17.4 pd=120.12 ps=128.7 nrd=0.0026 nrs=0.0026 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 2030 0 0 {name=l162 lab=vctp}
C {lab_pin.sym} 480 2000 0 0 {name=l163 lab=pcasc}
C {lab_pin.sym} 520 1970 0 0 {name=l164 lab=top_p}
C {lab_pin.sym} 520 2000 0 0 {name=l165 lab=vdd}
T {cascode, a line leak would otherwise follow vd} 530 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2000 0 0 {name=Mcasc_n W=112 L=0.5 nf=28 mult=1 ad=16.24 as=17.4 pd=120.12 ps=128.7 nrd=0.0026 nrs=0.0026 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 2030 0 0 {name=l166 lab=vctn}
C {lab_pin.sym} 980 2000 0 0 {name=l167 lab=pcasc}
C {lab_pin.sym} 1020 1970 0 0 {name=l168 lab=top_n}
C {lab_pin.sym} 1020 2000 0 0 {name=l169 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2000 0 0 {name=Mtrim_p W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 2030 0 0 {name=l170 lab=trim_p}
C {lab_pin.sym} 1480 2000 0 0 {name=l171 lab=cmfb}
C {lab_pin.sym} 1520 1970 0 0 {name=l172 lab=vdd}
C {lab_pin.sym} 1520 2000 0 0 {name=l173 lab=vdd}
T {covers 1/8 of the current plus mismatch} 1530 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2000 0 0 {name=Mtrim_n W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2030 0 0 {name=l174 lab=trim_n}
C {lab_pin.sym} 1980 2000 0 0 {name=l175 lab=cmfb}
C {lab_pin.sym} 2020 1970 0 0 {name=l176 lab=vdd}
C {lab_pin.sym} 2020 2000 0 0 {name=l177 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 2000 0 0 {name=Mtrim_sw_p W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 2030 0 0 {name=l178 lab=top_p}
C {lab_pin.sym} 2480 2000 0 0 {name=l179 lab=en_n}
C {lab_pin.sym} 2520 1970 0 0 {name=l180 lab=trim_p}
C {lab_pin.sym} 2520 2000 0 0 {name=l181 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2000 0 0 {name=Mtrim_sw_n W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2030 0 0 {name=l182 lab=top_n}
C {lab_pin.sym} 2980 2000 0 0 {name=l183 lab=en_n}
C {lab_pin.sym} 3020 1970 0 0 {name=l184 lab=trim_n}
C {lab_pin.sym} 3020 2000 0 0 {name=l185 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 2000 0 0 {name=Men_n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1970 0 0 {name=l186 lab=en_n}
C {lab_pin.sym} 3480 2000 0 0 {name=l187 lab=en}
C {lab_pin.sym} 3520 2030 0 0 {name=l188 lab=vss}
C {lab_pin.sym} 3520 2000 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=Men_p W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l190 lab=en_n}
C {lab_pin.sym} -20 2400 0 0 {name=l191 lab=en}
C {lab_pin.sym} 20 2370 0 0 {name=l192 lab=vdd}
C {lab_pin.sym} 20 2400 0 0 {name=l193 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 2400 0 0 {name=Mamp_bias W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2370 0 0 {name=l194 lab=amp_pbias}
C {lab_pin.sym} 480 2400 0 0 {name=l195 lab=ib_cp}
C {lab_pin.sym} 520 2430 0 0 {name=l196 lab=amp_bias_s}
C {lab_pin.sym} 520 2400 0 0 {name=l197 lab=vss}
T {12.5 uA a branch} 530 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2400 0 0 {name=Mamp_bias_sw W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 0 {name=l198 lab=amp_bias_s}
C {lab_pin.sym} 980 2400 0 0 {name=l199 lab=en}
C {lab_pin.sym} 1020 2430 0 0 {name=l200 lab=vss}
C {lab_pin.sym} 1020 2400 0 0 {name=l201 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2400 0 0 {name=Mamp_pdiode W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2430 0 0 {name=l202 lab=amp_pbias}
C {lab_pin.sym} 1480 2400 0 0 {name=l203 lab=amp_pbias}
C {lab_pin.sym} 1520 2370 0 0 {name=l204 lab=vdd}
C {lab_pin.sym} 1520 2400 0 0 {name=l205 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2400 0 0 {name=Mamp_psrc W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2430 0 0 {name=l206 lab=amp_nbias}
C {lab_pin.sym} 1980 2400 0 0 {name=l207 lab=amp_pbias}
C {lab_pin.sym} 2020 2370 0 0 {name=l208 lab=vdd}
C {lab_pin.sym} 2020 2400 0 0 {name=l209 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2400 0 0 {name=Mamp_ndiode W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 2370 0 0 {name=l210 lab=amp_nbias}
C {lab_pin.sym} 2480 2400 0 0 {name=l211 lab=amp_nbias}
C {lab_pin.sym} 2520 2430 0 0 {name=l212 lab=amp_x}
C {lab_pin.sym} 2520 2400 0 0 {name=l213 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 2400 0 0 {name=Mtri_b1 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 2370 0 0 {name=l214 lab=amp_x}
C {lab_pin.sym} 2980 2400 0 0 {name=l215 lab=vcm}
C {lab_pin.sym} 3020 2430 0 0 {name=l216 lab=vss}
C {lab_pin.sym} 3020 2400 0 0 {name=l217 lab=vss}
T {triode, 0.1 V across} 3030 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 2400 0 0 {name=Mtri_b2 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 2370 0 0 {name=l218 lab=amp_x}
C {lab_pin.sym} 3480 2400 0 0 {name=l219 lab=vcm}
C {lab_pin.sym} 3520 2430 0 0 {name=l220 lab=vss}
C {lab_pin.sym} 3520 2400 0 0 {name=l221 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=Mpcasc_src W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l222 lab=pcasc}
C {lab_pin.sym} -20 2800 0 0 {name=l223 lab=ib_cp}
C {lab_pin.sym} 20 2830 0 0 {name=l224 lab=pcasc_s}
C {lab_pin.sym} 20 2800 0 0 {name=l225 lab=vss}
T {12.5 uA} 30 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2800 0 0 {name=Mpcasc_sw W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2770 0 0 {name=l226 lab=pcasc_s}
C {lab_pin.sym} 480 2800 0 0 {name=l227 lab=en}
C {lab_pin.sym} 520 2830 0 0 {name=l228 lab=vss}
C {lab_pin.sym} 520 2800 0 0 {name=l229 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2800 0 0 {name=Mpcasc_diode W=0.8 L=1 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 2830 0 0 {name=l230 lab=pcasc}
C {lab_pin.sym} 980 2800 0 0 {name=l231 lab=pcasc}
C {lab_pin.sym} 1020 2770 0 0 {name=l232 lab=vdd}
C {lab_pin.sym} 1020 2800 0 0 {name=l233 lab=vdd}
T {about 0.95 V below vdd} 1030 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2800 0 0 {name=Mncasc_src W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2830 0 0 {name=l234 lab=ncasc}
C {lab_pin.sym} 1480 2800 0 0 {name=l235 lab=amp_pbias}
C {lab_pin.sym} 1520 2770 0 0 {name=l236 lab=vdd}
C {lab_pin.sym} 1520 2800 0 0 {name=l237 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2800 0 0 {name=Mncasc_diode W=0.5 L=1 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2770 0 0 {name=l238 lab=ncasc}
C {lab_pin.sym} 1980 2800 0 0 {name=l239 lab=ncasc}
C {lab_pin.sym} 2020 2830 0 0 {name=l240 lab=vss}
C {lab_pin.sym} 2020 2800 0 0 {name=l241 lab=vss}
T {about 0.9 V} 2030 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 2800 0 0 {name=Msense_load W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 2830 0 0 {name=l242 lab=sense_d}
C {lab_pin.sym} 2480 2800 0 0 {name=l243 lab=sense_d}
C {lab_pin.sym} 2520 2770 0 0 {name=l244 lab=vdd}
C {lab_pin.sym} 2520 2800 0 0 {name=l245 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2800 0 0 {name=Msense W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2770 0 0 {name=l246 lab=sense_d}
C {lab_pin.sym} 2980 2800 0 0 {name=l247 lab=amp_nbias}
C {lab_pin.sym} 3020 2830 0 0 {name=l248 lab=sense_x}
C {lab_pin.sym} 3020 2800 0 0 {name=l249 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 2800 0 0 {name=Mtri_p W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 2770 0 0 {name=l250 lab=sense_x}
C {lab_pin.sym} 3480 2800 0 0 {name=l251 lab=vctp}
C {lab_pin.sym} 3520 2830 0 0 {name=l252 lab=vss}
C {lab_pin.sym} 3520 2800 0 0 {name=l253 lab=vss}
T {triode pair sums the two lines} 3530 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3200 0 0 {name=Mtri_n W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l254 lab=sense_x}
C {lab_pin.sym} -20 3200 0 0 {name=l255 lab=vctn}
C {lab_pin.sym} 20 3230 0 0 {name=l256 lab=vss}
C {lab_pin.sym} 20 3200 0 0 {name=l257 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 3200 0 0 {name=Mref_load W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3230 0 0 {name=l258 lab=cmfb}
C {lab_pin.sym} 480 3200 0 0 {name=l259 lab=sense_d}
C {lab_pin.sym} 520 3170 0 0 {name=l260 lab=vdd}
C {lab_pin.sym} 520 3200 0 0 {name=l261 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3200 0 0 {name=Mref W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3170 0 0 {name=l262 lab=cmfb}
C {lab_pin.sym} 980 3200 0 0 {name=l263 lab=amp_nbias}
C {lab_pin.sym} 1020 3230 0 0 {name=l264 lab=ref_x}
C {lab_pin.sym} 1020 3200 0 0 {name=l265 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 3200 0 0 {name=Mtri_r1 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 3170 0 0 {name=l266 lab=ref_x}
C {lab_pin.sym} 1480 3200 0 0 {name=l267 lab=vcm}
C {lab_pin.sym} 1520 3230 0 0 {name=l268 lab=vss}
C {lab_pin.sym} 1520 3200 0 0 {name=l269 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 3200 0 0 {name=Mtri_r2 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 3170 0 0 {name=l270 lab=ref_x}
C {lab_pin.sym} 1980 3200 0 0 {name=l271 lab=vcm}
C {lab_pin.sym} 2020 3230 0 0 {name=l272 lab=vss}
C {lab_pin.sym} 2020 3200 0 0 {name=l273 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 3200 0 0 {name=Ccomp1 model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 3170 0 0 {name=l274 lab=vdd}
C {lab_pin.sym} 2500 3230 0 0 {name=l275 lab=cmfb}
T {sets the CMFB crossover well inside the R1 region} 2530 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 3200 0 0 {name=Ccomp2 model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 3170 0 0 {name=l276 lab=vdd}
C {lab_pin.sym} 3000 3230 0 0 {name=l277 lab=cmfb}
