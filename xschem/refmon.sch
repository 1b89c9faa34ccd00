v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ref}
C {opin.sym} -400 160 0 0 {name=p5 lab=ref_lost}
C {sky130_stdcells/buf_1.sym} 0 0 0 0 {name=xbuf_ref VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=ref_high}
C {sky130_stdcells/inv_1.sym} 500 0 0 0 {name=xinv_ref VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 0 0 0 {name=l3 lab=ref_high}
C {lab_pin.sym} 540 0 0 0 {name=l4 lab=ref_low}
C {sky130_stdcells/inv_1.sym} 1000 0 0 0 {name=xen_n VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 0 0 0 {name=l5 lab=en}
C {lab_pin.sym} 1040 0 0 0 {name=l6 lab=en_n}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=Mtimer_en W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l7 lab=timer_top}
C {lab_pin.sym} 1480 0 0 0 {name=l8 lab=en_n}
C {lab_pin.sym} 1520 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l10 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=Rtimer_a1 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l11 lab=timer_top}
C {lab_pin.sym} 2000 30 0 0 {name=l12 lab=timer_a_r1}
C {lab_pin.sym} 1980 0 0 0 {name=l13 lab=vss}
T {five units, about 180 kohm in all} 2030 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 0 0 0 {name=Rtimer_a2 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 -30 0 0 {name=l14 lab=timer_a_r1}
C {lab_pin.sym} 2500 30 0 0 {name=l15 lab=timer_a_r2}
C {lab_pin.sym} 2480 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 0 0 0 {name=Rtimer_a3 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 -30 0 0 {name=l17 lab=timer_a_r2}
C {lab_pin.sym} 3000 30 0 0 {name=l18 lab=timer_a_r3}
C {lab_pin.sym} 2980 0 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3500 0 0 0 {name=Rtimer_a4 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 -30 0 0 {name=l20 lab=timer_a_r3}
C {lab_pin.sym} 3500 30 0 0 {name=l21 lab=timer_a_r4}
C {lab_pin.sym} 3480 0 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=Rtimer_a5 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l23 lab=timer_a_r4}
C {lab_pin.sym} 0 430 0 0 {name=l24 lab=timer_a}
C {lab_pin.sym} -20 400 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 400 0 0 {name=Ctimer_a model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l26 lab=timer_a}
C {lab_pin.sym} 500 430 0 0 {name=l27 lab=vss}
T {about 0.25 pF, RC near 45 ns} 530 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=Mreset_a W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l28 lab=timer_a}
C {lab_pin.sym} 980 400 0 0 {name=l29 lab=ref_high}
C {lab_pin.sym} 1020 430 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l31 lab=vss}
T {empties the timer within a few hundred ps} 1030 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=Mhold_a W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l32 lab=timer_a}
C {lab_pin.sym} 1480 400 0 0 {name=l33 lab=en_n}
C {lab_pin.sym} 1520 430 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 400 0 0 {name=Rtimer_b1 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 370 0 0 {name=l36 lab=timer_top}
C {lab_pin.sym} 2000 430 0 0 {name=l37 lab=timer_b_r1}
C {lab_pin.sym} 1980 400 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 400 0 0 {name=Rtimer_b2 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 370 0 0 {name=l39 lab=timer_b_r1}
C {lab_pin.sym} 2500 430 0 0 {name=l40 lab=timer_b_r2}
C {lab_pin.sym} 2480 400 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 400 0 0 {name=Rtimer_b3 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 370 0 0 {name=l42 lab=timer_b_r2}
C {lab_pin.sym} 3000 430 0 0 {name=l43 lab=timer_b_r3}
C {lab_pin.sym} 2980 400 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3500 400 0 0 {name=Rtimer_b4 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 370 0 0 {name=l45 lab=timer_b_r3}
C {lab_pin.sym} 3500 430 0 0 {name=l46 lab=timer_b_r4}
C {lab_pin.sym} 3480 400 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=Rtimer_b5 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l48 lab=timer_b_r4}
C {lab_pin.sym} 0 830 0 0 {name=l49 lab=timer_b}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 800 0 0 {name=Ctimer_b model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l51 lab=timer_b}
C {lab_pin.sym} 500 830 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=Mreset_b W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l53 lab=timer_b}
C {lab_pin.sym} 980 800 0 0 {name=l54 lab=ref_low}
C {lab_pin.sym} 1020 830 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=Mhold_b W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l57 lab=timer_b}
C {lab_pin.sym} 1480 800 0 0 {name=l58 lab=en_n}
C {lab_pin.sym} 1520 830 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l60 lab=vss}
C {sky130_stdcells/or2_1.sym} 2000 800 0 0 {name=xlost VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1940 780 0 0 {name=l61 lab=timer_a}
C {lab_pin.sym} 1940 820 0 0 {name=l62 lab=timer_b}
C {lab_pin.sym} 2060 800 0 0 {name=l63 lab=lost_raw}
T {trips near half supply} 2030 850 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 2500 800 0 0 {name=xout VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2460 800 0 0 {name=l64 lab=lost_raw}
C {lab_pin.sym} 2540 800 0 0 {name=l65 lab=ref_lost}
