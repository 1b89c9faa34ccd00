v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HOLD DECODE} -300 -1040 0 0 0.3 0.3 {}
T {HOLD SWITCHES} 600 -570 0 0 0.3 0.3 {}
T {FILTER HALF ON VCTP} 60 -80 0 0 0.3 0.3 {}
T {FILTER HALF ON VCTN} 1760 -80 0 0 0.3 0.3 {}
T {00 leaves both lines free} -300 -990 0 0 0.2 0.2 {}
T {01 ties both lines to vcm} 480 -890 0 0 0.2 0.2 {}
T {11 ties vctp to vlo and vctn to vhi, vd near -0.3 V} 480 -770 0 0 0.2 0.2 {}
T {10 ties vctp to vhi and vctn to vlo, vd near +0.3 V} 480 -650 0 0 0.2 0.2 {}
T {LVT, both devices must conduct
at mid supply when slow and cold} 330 -225 0 0 0.2 0.2 {}
T {about 0.1 pF, the varactor ports
(1.0 pF) and the pump add the rest} -310 60 0 0 0.2 0.2 {}
T {R1, four units of about 3 kohm. The bias cell's
reference uses the same unit, so Icp R1 follows its Vgs} 60 -20 0 0 0.2 0.2 {}
T {C1, eight units of about 4 pF, sized for 55 deg
with the drawn bank's ports in C2} 60 160 0 0 0.2 0.2 {}
T {same units as the vctp half} 1760 -20 0 0 0.2 0.2 {}
C {iopin.sym} -480 -1000 0 1 {name=p1 lab=vdd}
C {iopin.sym} -480 440 0 1 {name=p2 lab=vss}
C {iopin.sym} -480 -120 0 1 {name=p3 lab=vctp}
C {iopin.sym} 3300 -120 0 0 {name=p4 lab=vctn}
C {ipin.sym} -480 -400 0 0 {name=p5 lab=vcm}
C {ipin.sym} -480 -440 0 0 {name=p6 lab=vhi}
C {ipin.sym} -480 -480 0 0 {name=p7 lab=vlo}
C {ipin.sym} -480 -620 0 0 {name=p8 lab=hold0}
C {ipin.sym} -480 -900 0 0 {name=p9 lab=hold1}
N -480 -900 -300 -900 {lab=hold1}
N -300 -900 0 -900 {lab=hold1}
N -300 -900 -300 -660 {lab=hold1}
N -300 -780 0 -780 {lab=hold1}
N -300 -660 -200 -660 {lab=hold1}
N -480 -620 -260 -620 {lab=hold0}
N -260 -620 0 -620 {lab=hold0}
N -260 -860 -260 -620 {lab=hold0}
N -260 -860 -200 -860 {lab=hold0}
N -260 -740 0 -740 {lab=hold0}
C {sky130_stdcells/inv_1.sym} -160 -860 0 0 {name=xinv_h0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N -120 -860 0 -860 {lab=hold0_n}
C {lab_wire.sym} -10 -860 0 0 {name=l1 lab=hold0_n}
C {sky130_stdcells/nor2_1.sym} 60 -880 0 0 {name=xdec_cm VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 120 -880 220 -880 {lab=to_cm}
C {lab_wire.sym} 180 -880 0 0 {name=l2 lab=to_cm}
C {sky130_stdcells/inv_1.sym} 260 -880 0 0 {name=xdec_cm_n VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 300 -880 340 -880 {lab=to_cm_n}
C {lab_pin.sym} 340 -880 2 0 {name=l3 lab=to_cm_n}
C {sky130_stdcells/nand2_1.sym} 60 -760 0 0 {name=xdec_neg_n VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 120 -760 220 -760 {lab=to_neg_n}
C {lab_wire.sym} 190 -760 0 0 {name=l4 lab=to_neg_n}
C {sky130_stdcells/inv_1.sym} 260 -760 0 0 {name=xdec_neg VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 300 -760 340 -760 {lab=to_neg}
C {lab_pin.sym} 340 -760 2 0 {name=l5 lab=to_neg}
C {sky130_stdcells/inv_1.sym} -160 -660 0 0 {name=xinv_h1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N -120 -660 0 -660 {lab=hold1_n}
C {lab_wire.sym} -10 -660 0 0 {name=l6 lab=hold1_n}
C {sky130_stdcells/nor2_1.sym} 60 -640 0 0 {name=xdec_pos VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 120 -640 220 -640 {lab=to_pos}
C {lab_wire.sym} 180 -640 0 0 {name=l7 lab=to_pos}
C {sky130_stdcells/inv_1.sym} 260 -640 0 0 {name=xdec_pos_n VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 300 -640 340 -640 {lab=to_pos_n}
C {lab_pin.sym} 340 -640 2 0 {name=l8 lab=to_pos_n}
N -480 -400 1870 -400 {lab=vcm}
N -480 -440 2430 -440 {lab=vhi}
N -480 -480 2990 -480 {lab=vlo}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -260 2 1 {name=Mcm_p_n W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -260 0 1 {name=Mcm_p_p W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 150 -400 150 -320 {lab=vcm}
N 20 -320 150 -320 {lab=vcm}
N 150 -320 280 -320 {lab=vcm}
N 20 -320 20 -290 {lab=vcm}
N 280 -320 280 -290 {lab=vcm}
N 20 -230 20 -200 {lab=vctp}
N 280 -230 280 -200 {lab=vctp}
N 20 -200 150 -200 {lab=vctp}
N 150 -200 280 -200 {lab=vctp}
N 150 -200 150 -120 {lab=vctp}
N -20 -260 -50 -260 {lab=to_cm}
C {lab_pin.sym} -50 -260 0 0 {name=l9 lab=to_cm}
N 320 -260 350 -260 {lab=to_cm_n}
C {lab_pin.sym} 350 -260 2 0 {name=l10 lab=to_cm_n}
N 20 -260 100 -260 {lab=vss}
C {lab_pin.sym} 100 -260 2 0 {name=l11 lab=vss}
N 280 -260 200 -260 {lab=vdd}
C {lab_pin.sym} 200 -260 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -260 2 1 {name=Mhi_p_n W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -260 0 1 {name=Mhi_p_p W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 710 -440 710 -320 {lab=vhi}
N 580 -320 710 -320 {lab=vhi}
N 710 -320 840 -320 {lab=vhi}
N 580 -320 580 -290 {lab=vhi}
N 840 -320 840 -290 {lab=vhi}
N 580 -230 580 -200 {lab=vctp}
N 840 -230 840 -200 {lab=vctp}
N 580 -200 710 -200 {lab=vctp}
N 710 -200 840 -200 {lab=vctp}
N 710 -200 710 -120 {lab=vctp}
N 540 -260 510 -260 {lab=to_pos}
C {lab_pin.sym} 510 -260 0 0 {name=l13 lab=to_pos}
N 880 -260 910 -260 {lab=to_pos_n}
C {lab_pin.sym} 910 -260 2 0 {name=l14 lab=to_pos_n}
N 580 -260 660 -260 {lab=vss}
C {lab_pin.sym} 660 -260 2 0 {name=l15 lab=vss}
N 840 -260 760 -260 {lab=vdd}
C {lab_pin.sym} 760 -260 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 -260 2 1 {name=Mlo_p_n W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -260 0 1 {name=Mlo_p_p W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1270 -480 1270 -320 {lab=vlo}
N 1140 -320 1270 -320 {lab=vlo}
N 1270 -320 1400 -320 {lab=vlo}
N 1140 -320 1140 -290 {lab=vlo}
N 1400 -320 1400 -290 {lab=vlo}
N 1140 -230 1140 -200 {lab=vctp}
N 1400 -230 1400 -200 {lab=vctp}
N 1140 -200 1270 -200 {lab=vctp}
N 1270 -200 1400 -200 {lab=vctp}
N 1270 -200 1270 -120 {lab=vctp}
N 1100 -260 1070 -260 {lab=to_neg}
C {lab_pin.sym} 1070 -260 0 0 {name=l17 lab=to_neg}
N 1440 -260 1470 -260 {lab=to_neg_n}
C {lab_pin.sym} 1470 -260 2 0 {name=l18 lab=to_neg_n}
N 1140 -260 1220 -260 {lab=vss}
C {lab_pin.sym} 1220 -260 2 0 {name=l19 lab=vss}
N 1400 -260 1320 -260 {lab=vdd}
C {lab_pin.sym} 1320 -260 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 -260 2 1 {name=Mcm_n_n W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 -260 0 1 {name=Mcm_n_p W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1870 -400 1870 -320 {lab=vcm}
N 1740 -320 1870 -320 {lab=vcm}
N 1870 -320 2000 -320 {lab=vcm}
N 1740 -320 1740 -290 {lab=vcm}
N 2000 -320 2000 -290 {lab=vcm}
N 1740 -230 1740 -200 {lab=vctn}
N 2000 -230 2000 -200 {lab=vctn}
N 1740 -200 1870 -200 {lab=vctn}
N 1870 -200 2000 -200 {lab=vctn}
N 1870 -200 1870 -120 {lab=vctn}
N 1700 -260 1670 -260 {lab=to_cm}
C {lab_pin.sym} 1670 -260 0 0 {name=l21 lab=to_cm}
N 2040 -260 2070 -260 {lab=to_cm_n}
C {lab_pin.sym} 2070 -260 2 0 {name=l22 lab=to_cm_n}
N 1740 -260 1820 -260 {lab=vss}
C {lab_pin.sym} 1820 -260 2 0 {name=l23 lab=vss}
N 2000 -260 1920 -260 {lab=vdd}
C {lab_pin.sym} 1920 -260 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 -260 2 1 {name=Mhi_n_n W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 -260 0 1 {name=Mhi_n_p W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2430 -440 2430 -320 {lab=vhi}
N 2300 -320 2430 -320 {lab=vhi}
N 2430 -320 2560 -320 {lab=vhi}
N 2300 -320 2300 -290 {lab=vhi}
N 2560 -320 2560 -290 {lab=vhi}
N 2300 -230 2300 -200 {lab=vctn}
N 2560 -230 2560 -200 {lab=vctn}
N 2300 -200 2430 -200 {lab=vctn}
N 2430 -200 2560 -200 {lab=vctn}
N 2430 -200 2430 -120 {lab=vctn}
N 2260 -260 2230 -260 {lab=to_neg}
C {lab_pin.sym} 2230 -260 0 0 {name=l25 lab=to_neg}
N 2600 -260 2630 -260 {lab=to_neg_n}
C {lab_pin.sym} 2630 -260 2 0 {name=l26 lab=to_neg_n}
N 2300 -260 2380 -260 {lab=vss}
C {lab_pin.sym} 2380 -260 2 0 {name=l27 lab=vss}
N 2560 -260 2480 -260 {lab=vdd}
C {lab_pin.sym} 2480 -260 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2840 -260 2 1 {name=Mlo_n_n W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3140 -260 0 1 {name=Mlo_n_p W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2990 -480 2990 -320 {lab=vlo}
N 2860 -320 2990 -320 {lab=vlo}
N 2990 -320 3120 -320 {lab=vlo}
N 2860 -320 2860 -290 {lab=vlo}
N 3120 -320 3120 -290 {lab=vlo}
N 2860 -230 2860 -200 {lab=vctn}
N 3120 -230 3120 -200 {lab=vctn}
N 2860 -200 2990 -200 {lab=vctn}
N 2990 -200 3120 -200 {lab=vctn}
N 2990 -200 2990 -120 {lab=vctn}
N 2820 -260 2790 -260 {lab=to_pos}
C {lab_pin.sym} 2790 -260 0 0 {name=l29 lab=to_pos}
N 3160 -260 3190 -260 {lab=to_pos_n}
C {lab_pin.sym} 3190 -260 2 0 {name=l30 lab=to_pos_n}
N 2860 -260 2940 -260 {lab=vss}
C {lab_pin.sym} 2940 -260 2 0 {name=l31 lab=vss}
N 3120 -260 3040 -260 {lab=vdd}
C {lab_pin.sym} 3040 -260 0 0 {name=l32 lab=vdd}
N -480 -120 1270 -120 {lab=vctp}
C {lab_wire.sym} 440 -120 0 0 {name=l33 lab=vctp}
N 1440 -120 3300 -120 {lab=vctn}
C {lab_wire.sym} 2130 -120 0 0 {name=l34 lab=vctn}
N -480 440 2950 440 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -320 0 0 0 {name=C2p1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N -320 -120 -320 -30 {lab=vctp}
N -320 30 -320 440 {lab=vss}
N -80 -120 -80 -90 {lab=vctp}
C {sky130_fd_pr/res_high_po.sym} -80 -60 0 0 {name=R1p1 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
N -80 -30 -80 -10 {lab=r1_p1}
C {sky130_fd_pr/res_high_po.sym} -80 20 0 0 {name=R1p2 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
N -80 50 -80 70 {lab=r1_p2}
C {sky130_fd_pr/res_high_po.sym} -80 100 0 0 {name=R1p3 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
N -80 130 -80 150 {lab=r1_p3}
C {sky130_fd_pr/res_high_po.sym} -80 180 0 0 {name=R1p4 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
N -100 -60 -120 -60 {lab=vss}
N -100 20 -120 20 {lab=vss}
N -100 100 -120 100 {lab=vss}
N -100 180 -120 180 {lab=vss}
N -120 -60 -120 440 {lab=vss}
N -80 210 -80 240 {lab=zero_p}
N -80 240 1250 240 {lab=zero_p}
C {lab_wire.sym} -20 240 0 0 {name=l35 lab=zero_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 320 0 0 {name=C1p1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
N 60 240 60 290 {lab=zero_p}
N 60 350 60 440 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 230 320 0 0 {name=C1p2 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
N 230 240 230 290 {lab=zero_p}
N 230 350 230 440 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 320 0 0 {name=C1p3 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
N 400 240 400 290 {lab=zero_p}
N 400 350 400 440 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 570 320 0 0 {name=C1p4 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
N 570 240 570 290 {lab=zero_p}
N 570 350 570 440 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 320 0 0 {name=C1p5 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
N 740 240 740 290 {lab=zero_p}
N 740 350 740 440 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 910 320 0 0 {name=C1p6 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
N 910 240 910 290 {lab=zero_p}
N 910 350 910 440 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 320 0 0 {name=C1p7 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
N 1080 240 1080 290 {lab=zero_p}
N 1080 350 1080 440 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 320 0 0 {name=C1p8 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
N 1250 240 1250 290 {lab=zero_p}
N 1250 350 1250 440 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=C2n1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 1440 -120 1440 -30 {lab=vctn}
N 1440 30 1440 440 {lab=vss}
N 1620 -120 1620 -90 {lab=vctn}
C {sky130_fd_pr/res_high_po.sym} 1620 -60 0 0 {name=R1n1 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
N 1620 -30 1620 -10 {lab=r1_n1}
C {sky130_fd_pr/res_high_po.sym} 1620 20 0 0 {name=R1n2 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
N 1620 50 1620 70 {lab=r1_n2}
C {sky130_fd_pr/res_high_po.sym} 1620 100 0 0 {name=R1n3 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
N 1620 130 1620 150 {lab=r1_n3}
C {sky130_fd_pr/res_high_po.sym} 1620 180 0 0 {name=R1n4 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
N 1600 -60 1580 -60 {lab=vss}
N 1600 20 1580 20 {lab=vss}
N 1600 100 1580 100 {lab=vss}
N 1600 180 1580 180 {lab=vss}
N 1580 -60 1580 440 {lab=vss}
N 1620 210 1620 240 {lab=zero_n}
N 1620 240 2950 240 {lab=zero_n}
C {lab_wire.sym} 1680 240 0 0 {name=l36 lab=zero_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 320 0 0 {name=C1n1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
N 1760 240 1760 290 {lab=zero_n}
N 1760 350 1760 440 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1930 320 0 0 {name=C1n2 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
N 1930 240 1930 290 {lab=zero_n}
N 1930 350 1930 440 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 320 0 0 {name=C1n3 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
N 2100 240 2100 290 {lab=zero_n}
N 2100 350 2100 440 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2270 320 0 0 {name=C1n4 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
N 2270 240 2270 290 {lab=zero_n}
N 2270 350 2270 440 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 320 0 0 {name=C1n5 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
N 2440 240 2440 290 {lab=zero_n}
N 2440 350 2440 440 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2610 320 0 0 {name=C1n6 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
N 2610 240 2610 290 {lab=zero_n}
N 2610 350 2610 440 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2780 320 0 0 {name=C1n7 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
N 2780 240 2780 290 {lab=zero_n}
N 2780 350 2780 440 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2950 320 0 0 {name=C1n8 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
N 2950 240 2950 290 {lab=zero_n}
N 2950 350 2950 440 {lab=vss}
