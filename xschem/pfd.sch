v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {ipin.sym} -400 120 0 0 {name=p4 lab=rst}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ref}
C {ipin.sym} -400 200 0 0 {name=p6 lab=fb}
C {opin.sym} -400 240 0 0 {name=p7 lab=up}
C {opin.sym} -400 280 0 0 {name=p8 lab=upb}
C {opin.sym} -400 320 0 0 {name=p9 lab=dn}
C {opin.sym} -400 360 0 0 {name=p10 lab=dnb}
C {sky130_stdcells/buf_2.sym} 0 0 0 0 {name=xbufref VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=ref_clk}
T {input buffer, same as fb side} 30 50 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 500 0 0 0 {name=xbuffb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 0 0 0 {name=l3 lab=fb}
C {lab_pin.sym} 540 0 0 0 {name=l4 lab=fb_clk}
T {input buffer, same as ref side} 530 50 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1000 0 0 0 {name=xffup VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 -20 0 0 {name=l5 lab=ref_clk}
C {lab_pin.sym} 910 0 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 910 20 0 0 {name=l7 lab=clear_n}
C {lab_pin.sym} 1090 -20 0 0 {name=l8 lab=q_up}
C {sky130_stdcells/dfrtp_1.sym} 1500 0 0 0 {name=xffdn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1410 -20 0 0 {name=l9 lab=fb_clk}
C {lab_pin.sym} 1410 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 1410 20 0 0 {name=l11 lab=clear_n}
C {lab_pin.sym} 1590 -20 0 0 {name=l12 lab=q_dn}
C {sky130_stdcells/and2_1.sym} 2000 0 0 0 {name=xand VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1940 -20 0 0 {name=l13 lab=q_up}
C {lab_pin.sym} 1940 20 0 0 {name=l14 lab=q_dn}
C {lab_pin.sym} 2060 0 0 0 {name=l15 lab=both}
C {sky130_stdcells/inv_1.sym} 2500 0 0 0 {name=xdelay1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2460 0 0 0 {name=l16 lab=both}
C {lab_pin.sym} 2540 0 0 0 {name=l17 lab=delay1}
T {reset delay stage} 2530 50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 3000 0 0 0 {name=xdelay2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2960 0 0 0 {name=l18 lab=delay1}
C {lab_pin.sym} 3040 0 0 0 {name=l19 lab=delay2}
C {sky130_stdcells/inv_1.sym} 3500 0 0 0 {name=xdelay3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3460 0 0 0 {name=l20 lab=delay2}
C {lab_pin.sym} 3540 0 0 0 {name=l21 lab=delay3}
C {sky130_stdcells/inv_1.sym} 0 400 0 0 {name=xdelay4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 400 0 0 {name=l22 lab=delay3}
C {lab_pin.sym} 40 400 0 0 {name=l23 lab=both_delayed}
C {sky130_stdcells/inv_1.sym} 500 400 0 0 {name=xenb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 400 0 0 {name=l24 lab=en}
C {lab_pin.sym} 540 400 0 0 {name=l25 lab=en_n}
C {sky130_stdcells/nor3_1.sym} 1000 400 0 0 {name=xclear VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 360 0 0 {name=l26 lab=both_delayed}
C {lab_pin.sym} 940 400 0 0 {name=l27 lab=rst}
C {lab_pin.sym} 940 440 0 0 {name=l28 lab=en_n}
C {lab_pin.sym} 1060 400 0 0 {name=l29 lab=clear_n}
C {sky130_stdcells/buf_2.sym} 1500 400 0 0 {name=xbufq_up VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 400 0 0 {name=l30 lab=q_up}
C {lab_pin.sym} 1540 400 0 0 {name=l31 lab=up_q}
T {keeps the latch below off the flip-flop output} 1530 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=Minvn_up W=0.55 L=0.15 nf=1 mult=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l32 lab=up_a}
C {lab_pin.sym} 1980 400 0 0 {name=l33 lab=up_q}
C {lab_pin.sym} 2020 430 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l35 lab=vss}
T {inverting branch, weak pull-down to match the gate} 2030 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 400 0 0 {name=Minvp_up W=1.6 L=0.15 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0.1812 nrs=0.1812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 430 0 0 {name=l36 lab=up_a}
C {lab_pin.sym} 2480 400 0 0 {name=l37 lab=up_q}
C {lab_pin.sym} 2520 370 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 2520 400 0 0 {name=l39 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=Mtgn_up W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 370 0 0 {name=l40 lab=up_q}
C {lab_pin.sym} 2980 400 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 3020 430 0 0 {name=l42 lab=up_b}
C {lab_pin.sym} 3020 400 0 0 {name=l43 lab=vss}
T {always-on gate, matches one inverter delay} 3030 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 400 0 0 {name=Mtgp_up W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 430 0 0 {name=l44 lab=up_q}
C {lab_pin.sym} 3480 400 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 3520 370 0 0 {name=l46 lab=up_b}
C {lab_pin.sym} 3520 400 0 0 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mkan_up W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l48 lab=up_b}
C {lab_pin.sym} -20 800 0 0 {name=l49 lab=up_a}
C {lab_pin.sym} 20 830 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l51 lab=vss}
T {weak latch aligns the branches} 30 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=Mkap_up W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 830 0 0 {name=l52 lab=up_b}
C {lab_pin.sym} 480 800 0 0 {name=l53 lab=up_a}
C {lab_pin.sym} 520 770 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 520 800 0 0 {name=l55 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=Mkbn_up W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l56 lab=up_a}
C {lab_pin.sym} 980 800 0 0 {name=l57 lab=up_b}
C {lab_pin.sym} 1020 830 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=Mkbp_up W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 830 0 0 {name=l60 lab=up_a}
C {lab_pin.sym} 1480 800 0 0 {name=l61 lab=up_b}
C {lab_pin.sym} 1520 770 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1520 800 0 0 {name=l63 lab=vdd}
C {sky130_stdcells/inv_2.sym} 2000 800 0 0 {name=xout_up VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 800 0 0 {name=l64 lab=up_a}
C {lab_pin.sym} 2040 800 0 0 {name=l65 lab=up}
T {drives the pump switch gates} 2030 850 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 2500 800 0 0 {name=xoutb_up VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2460 800 0 0 {name=l66 lab=up_b}
C {lab_pin.sym} 2540 800 0 0 {name=l67 lab=upb}
C {sky130_stdcells/buf_2.sym} 3000 800 0 0 {name=xbufq_dn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2960 800 0 0 {name=l68 lab=q_dn}
C {lab_pin.sym} 3040 800 0 0 {name=l69 lab=dn_q}
T {keeps the latch below off the flip-flop output} 3030 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 800 0 0 {name=Minvn_dn W=0.55 L=0.15 nf=1 mult=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 770 0 0 {name=l70 lab=dn_a}
C {lab_pin.sym} 3480 800 0 0 {name=l71 lab=dn_q}
C {lab_pin.sym} 3520 830 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 3520 800 0 0 {name=l73 lab=vss}
T {inverting branch, weak pull-down to match the gate} 3530 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Minvp_dn W=1.6 L=0.15 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0.1812 nrs=0.1812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l74 lab=dn_a}
C {lab_pin.sym} -20 1200 0 0 {name=l75 lab=dn_q}
C {lab_pin.sym} 20 1170 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l77 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=Mtgn_dn W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l78 lab=dn_q}
C {lab_pin.sym} 480 1200 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 520 1230 0 0 {name=l80 lab=dn_b}
C {lab_pin.sym} 520 1200 0 0 {name=l81 lab=vss}
T {always-on gate, matches one inverter delay} 530 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=Mtgp_dn W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 0 {name=l82 lab=dn_q}
C {lab_pin.sym} 980 1200 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1020 1170 0 0 {name=l84 lab=dn_b}
C {lab_pin.sym} 1020 1200 0 0 {name=l85 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=Mkan_dn W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l86 lab=dn_b}
C {lab_pin.sym} 1480 1200 0 0 {name=l87 lab=dn_a}
C {lab_pin.sym} 1520 1230 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l89 lab=vss}
T {weak latch aligns the branches} 1530 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=Mkap_dn W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 0 {name=l90 lab=dn_b}
C {lab_pin.sym} 1980 1200 0 0 {name=l91 lab=dn_a}
C {lab_pin.sym} 2020 1170 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 2020 1200 0 0 {name=l93 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1200 0 0 {name=Mkbn_dn W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 0 {name=l94 lab=dn_a}
C {lab_pin.sym} 2480 1200 0 0 {name=l95 lab=dn_b}
C {lab_pin.sym} 2520 1230 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 2520 1200 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1200 0 0 {name=Mkbp_dn W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1230 0 0 {name=l98 lab=dn_a}
C {lab_pin.sym} 2980 1200 0 0 {name=l99 lab=dn_b}
C {lab_pin.sym} 3020 1170 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 3020 1200 0 0 {name=l101 lab=vdd}
C {sky130_stdcells/inv_2.sym} 3500 1200 0 0 {name=xout_dn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3460 1200 0 0 {name=l102 lab=dn_a}
C {lab_pin.sym} 3540 1200 0 0 {name=l103 lab=dn}
T {drives the pump switch gates} 3530 1250 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 0 1600 0 0 {name=xoutb_dn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1600 0 0 {name=l104 lab=dn_b}
C {lab_pin.sym} 40 1600 0 0 {name=l105 lab=dnb}
