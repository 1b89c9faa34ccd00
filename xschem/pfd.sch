v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buf_1 and buf_2 on both inputs give each flip-flop the same 17 ps clock edge for any input edge from 60 to 190 ps} -1260 -700 0 0 0.2 0.2 {}
T {buf_2 keeps the latch off the flip-flop output} -640 -680 0 0 0.2 0.2 {}
T {W 1.6, rise equal to fall} -360 -700 0 0 0.2 0.2 {}
T {W 0.55, a weak pull-down holds the inverter to the gate's delay} -360 -540 0 0 0.2 0.2 {}
T {always-on gate, W 0.84, one inverter delay} -360 -420 0 0 0.2 0.2 {}
T {weak latch, W 0.42 L 0.3, pulls the two crossings together but must not hold the branches} -40 -590 0 0 0.2 0.2 {}
T {inv_2 drives the pump switch gates} 280 -650 0 0 0.2 0.2 {}
T {four inv_1 set the reset delay, 144 ps at tt} -520 -100 0 0 0.2 0.2 {}
T {rst high or en low holds both flip-flops in reset} -20 130 0 0 0.2 0.2 {}
T {dn side as the up side} -1260 400 0 0 0.2 0.2 {}
C {iopin.sym} -1320 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1320 1000 0 0 {name=p2 lab=vss}
C {ipin.sym} -1320 60 0 0 {name=p3 lab=en}
C {ipin.sym} -1320 100 0 0 {name=p4 lab=rst}
C {ipin.sym} -1320 -600 0 0 {name=p5 lab=ref}
C {ipin.sym} -1320 500 0 0 {name=p6 lab=fb}
C {opin.sym} 460 -600 0 0 {name=p7 lab=up}
C {opin.sym} 460 -260 0 0 {name=p8 lab=upb}
C {opin.sym} 460 500 0 0 {name=p9 lab=dn}
C {opin.sym} 460 840 0 0 {name=p10 lab=dnb}
N -1320 -600 -1240 -600 {lab=ref}
C {sky130_stdcells/buf_1.sym} -1200 -600 0 0 {name=xinref VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N -1160 -600 -1100 -600 {lab=ref_stage}
C {sky130_stdcells/buf_2.sym} -1060 -600 0 0 {name=xbufref VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N -1020 -600 -930 -600 {lab=ref_clk}
C {sky130_stdcells/dfrtp_1.sym} -840 -580 0 0 {name=xffup VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N -930 -580 -960 -580 {lab=vdd}
C {lab_pin.sym} -960 -580 0 0 {name=l1 lab=vdd}
N -930 -560 -960 -560 {lab=clear_n}
C {lab_pin.sym} -960 -560 0 0 {name=l2 lab=clear_n}
N -750 -600 -700 -600 {lab=q_up}
N -700 -600 -640 -600 {lab=q_up}
N -700 -600 -700 -40 {lab=q_up}
C {sky130_stdcells/buf_2.sym} -600 -600 0 0 {name=xbufq_up VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N -560 -600 -480 -600 {lab=up_q}
N -480 -600 -440 -600 {lab=up_q}
N -440 -660 -440 -600 {lab=up_q}
N -440 -600 -440 -540 {lab=up_q}
C {sky130_fd_pr/pfet_01v8.sym} -420 -660 0 0 {name=Minvp_up W=1.6 L=0.15 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0.1812 nrs=0.1812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -420 -540 0 0 {name=Minvn_up W=0.55 L=0.15 nf=1 mult=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -400 -690 -400 -720 {lab=vdd}
N -400 -660 -370 -660 {lab=vdd}
N -370 -660 -370 -720 {lab=vdd}
N -370 -720 -400 -720 {lab=vdd}
C {lab_pin.sym} -400 -720 0 0 {name=l3 lab=vdd}
N -400 -630 -400 -600 {lab=up_a}
N -400 -600 -400 -570 {lab=up_a}
N -400 -510 -400 -480 {lab=vss}
N -400 -540 -370 -540 {lab=vss}
N -370 -540 -370 -480 {lab=vss}
N -370 -480 -400 -480 {lab=vss}
C {lab_pin.sym} -400 -480 0 0 {name=l4 lab=vss}
N -480 -600 -480 -380 {lab=up_q}
N -480 -380 -320 -380 {lab=up_q}
N -320 -380 -140 -380 {lab=up_q}
N -320 -380 -320 -350 {lab=up_q}
N -140 -380 -140 -350 {lab=up_q}
C {sky130_fd_pr/nfet_01v8.sym} -340 -320 0 0 {name=Mtgn_up W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -360 -320 0 0 {name=l5 lab=vdd}
N -320 -320 -290 -320 {lab=vss}
C {lab_pin.sym} -290 -320 2 0 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -120 -320 0 1 {name=Mtgp_up W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 -320 2 0 {name=l7 lab=vss}
N -140 -320 -200 -320 {lab=vdd}
C {lab_pin.sym} -200 -320 0 0 {name=l8 lab=vdd}
N -320 -290 -320 -260 {lab=up_b}
N -140 -290 -140 -260 {lab=up_b}
N -320 -260 -140 -260 {lab=up_b}
N -140 -260 60 -260 {lab=up_b}
N 60 -260 100 -260 {lab=up_b}
N 100 -260 300 -260 {lab=up_b}
N -400 -600 -40 -600 {lab=up_a}
N -40 -600 200 -600 {lab=up_a}
N 200 -600 300 -600 {lab=up_a}
N -40 -600 -40 -430 {lab=up_a}
N -40 -430 -20 -430 {lab=up_a}
N -20 -470 -20 -430 {lab=up_a}
N -20 -430 -20 -390 {lab=up_a}
C {sky130_fd_pr/pfet_01v8.sym} 0 -470 0 0 {name=Mkap_up W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -390 0 0 {name=Mkan_up W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -500 20 -520 {lab=vdd}
N 20 -470 40 -470 {lab=vdd}
N 40 -470 40 -520 {lab=vdd}
N 40 -520 20 -520 {lab=vdd}
C {lab_pin.sym} 20 -520 0 0 {name=l9 lab=vdd}
N 20 -440 20 -430 {lab=up_b}
N 20 -430 20 -420 {lab=up_b}
N 20 -430 60 -430 {lab=up_b}
N 60 -430 60 -260 {lab=up_b}
N 20 -360 20 -340 {lab=vss}
N 20 -390 40 -390 {lab=vss}
N 40 -390 40 -340 {lab=vss}
N 40 -340 20 -340 {lab=vss}
C {lab_pin.sym} 20 -340 0 0 {name=l10 lab=vss}
N 100 -260 100 -430 {lab=up_b}
N 100 -430 120 -430 {lab=up_b}
N 120 -470 120 -430 {lab=up_b}
N 120 -430 120 -390 {lab=up_b}
C {sky130_fd_pr/pfet_01v8.sym} 140 -470 0 0 {name=Mkbp_up W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 -390 0 0 {name=Mkbn_up W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 160 -500 160 -520 {lab=vdd}
N 160 -470 180 -470 {lab=vdd}
N 180 -470 180 -520 {lab=vdd}
N 180 -520 160 -520 {lab=vdd}
C {lab_pin.sym} 160 -520 0 0 {name=l11 lab=vdd}
N 160 -440 160 -430 {lab=up_a}
N 160 -430 160 -420 {lab=up_a}
N 160 -430 200 -430 {lab=up_a}
N 200 -430 200 -600 {lab=up_a}
N 160 -360 160 -340 {lab=vss}
N 160 -390 180 -390 {lab=vss}
N 180 -390 180 -340 {lab=vss}
N 180 -340 160 -340 {lab=vss}
C {lab_pin.sym} 160 -340 0 0 {name=l12 lab=vss}
C {sky130_stdcells/inv_2.sym} 340 -600 0 0 {name=xout_up VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 380 -600 460 -600 {lab=up}
C {sky130_stdcells/inv_2.sym} 340 -260 0 0 {name=xoutb_up VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 380 -260 460 -260 {lab=upb}
C {sky130_stdcells/and2_1.sym} -640 -20 0 0 {name=xand VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N -580 -20 -520 -20 {lab=both}
C {sky130_stdcells/inv_1.sym} -480 -20 0 0 {name=xdelay1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N -440 -20 -400 -20 {lab=delay1}
C {sky130_stdcells/inv_1.sym} -360 -20 0 0 {name=xdelay2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N -320 -20 -280 -20 {lab=delay2}
C {sky130_stdcells/inv_1.sym} -240 -20 0 0 {name=xdelay3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N -200 -20 -160 -20 {lab=delay3}
C {sky130_stdcells/inv_1.sym} -120 -20 0 0 {name=xdelay4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N -80 -20 -20 -20 {lab=both_delayed}
C {sky130_stdcells/nor3_1.sym} 40 20 0 0 {name=xclear VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N -20 20 -60 20 {lab=rst}
C {lab_pin.sym} -60 20 0 0 {name=l13 lab=rst}
C {sky130_stdcells/inv_1.sym} -120 100 0 0 {name=xenb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N -160 100 -200 100 {lab=en}
C {lab_pin.sym} -200 100 0 0 {name=l14 lab=en}
N -80 100 -50 100 {lab=en_n}
N -50 100 -50 60 {lab=en_n}
N -50 60 -20 60 {lab=en_n}
N 100 20 160 20 {lab=clear_n}
C {lab_pin.sym} 160 20 2 0 {name=l15 lab=clear_n}
N -1320 500 -1240 500 {lab=fb}
C {sky130_stdcells/buf_1.sym} -1200 500 0 0 {name=xinfb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N -1160 500 -1100 500 {lab=fb_stage}
C {sky130_stdcells/buf_2.sym} -1060 500 0 0 {name=xbuffb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N -1020 500 -930 500 {lab=fb_clk}
C {sky130_stdcells/dfrtp_1.sym} -840 520 0 0 {name=xffdn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N -930 520 -960 520 {lab=vdd}
C {lab_pin.sym} -960 520 0 0 {name=l16 lab=vdd}
N -930 540 -960 540 {lab=clear_n}
C {lab_pin.sym} -960 540 0 0 {name=l17 lab=clear_n}
N -750 500 -680 500 {lab=q_dn}
N -680 500 -640 500 {lab=q_dn}
N -680 500 -680 0 {lab=q_dn}
N -680 0 -700 0 {lab=q_dn}
C {sky130_stdcells/buf_2.sym} -600 500 0 0 {name=xbufq_dn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N -560 500 -480 500 {lab=dn_q}
N -480 500 -440 500 {lab=dn_q}
N -440 440 -440 500 {lab=dn_q}
N -440 500 -440 560 {lab=dn_q}
C {sky130_fd_pr/pfet_01v8.sym} -420 440 0 0 {name=Minvp_dn W=1.6 L=0.15 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0.1812 nrs=0.1812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -420 560 0 0 {name=Minvn_dn W=0.55 L=0.15 nf=1 mult=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -400 410 -400 380 {lab=vdd}
N -400 440 -370 440 {lab=vdd}
N -370 440 -370 380 {lab=vdd}
N -370 380 -400 380 {lab=vdd}
C {lab_pin.sym} -400 380 0 0 {name=l18 lab=vdd}
N -400 470 -400 500 {lab=dn_a}
N -400 500 -400 530 {lab=dn_a}
N -400 590 -400 620 {lab=vss}
N -400 560 -370 560 {lab=vss}
N -370 560 -370 620 {lab=vss}
N -370 620 -400 620 {lab=vss}
C {lab_pin.sym} -400 620 0 0 {name=l19 lab=vss}
N -480 500 -480 720 {lab=dn_q}
N -480 720 -320 720 {lab=dn_q}
N -320 720 -140 720 {lab=dn_q}
N -320 720 -320 750 {lab=dn_q}
N -140 720 -140 750 {lab=dn_q}
C {sky130_fd_pr/nfet_01v8.sym} -340 780 0 0 {name=Mtgn_dn W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -360 780 0 0 {name=l20 lab=vdd}
N -320 780 -290 780 {lab=vss}
C {lab_pin.sym} -290 780 2 0 {name=l21 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -120 780 0 1 {name=Mtgp_dn W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 780 2 0 {name=l22 lab=vss}
N -140 780 -200 780 {lab=vdd}
C {lab_pin.sym} -200 780 0 0 {name=l23 lab=vdd}
N -320 810 -320 840 {lab=dn_b}
N -140 810 -140 840 {lab=dn_b}
N -320 840 -140 840 {lab=dn_b}
N -140 840 60 840 {lab=dn_b}
N 60 840 100 840 {lab=dn_b}
N 100 840 300 840 {lab=dn_b}
N -400 500 -40 500 {lab=dn_a}
N -40 500 200 500 {lab=dn_a}
N 200 500 300 500 {lab=dn_a}
N -40 500 -40 670 {lab=dn_a}
N -40 670 -20 670 {lab=dn_a}
N -20 630 -20 670 {lab=dn_a}
N -20 670 -20 710 {lab=dn_a}
C {sky130_fd_pr/pfet_01v8.sym} 0 630 0 0 {name=Mkap_dn W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 710 0 0 {name=Mkan_dn W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 600 20 580 {lab=vdd}
N 20 630 40 630 {lab=vdd}
N 40 630 40 580 {lab=vdd}
N 40 580 20 580 {lab=vdd}
C {lab_pin.sym} 20 580 0 0 {name=l24 lab=vdd}
N 20 660 20 670 {lab=dn_b}
N 20 670 20 680 {lab=dn_b}
N 20 670 60 670 {lab=dn_b}
N 60 670 60 840 {lab=dn_b}
N 20 740 20 760 {lab=vss}
N 20 710 40 710 {lab=vss}
N 40 710 40 760 {lab=vss}
N 40 760 20 760 {lab=vss}
C {lab_pin.sym} 20 760 0 0 {name=l25 lab=vss}
N 100 840 100 670 {lab=dn_b}
N 100 670 120 670 {lab=dn_b}
N 120 630 120 670 {lab=dn_b}
N 120 670 120 710 {lab=dn_b}
C {sky130_fd_pr/pfet_01v8.sym} 140 630 0 0 {name=Mkbp_dn W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 710 0 0 {name=Mkbn_dn W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 160 600 160 580 {lab=vdd}
N 160 630 180 630 {lab=vdd}
N 180 630 180 580 {lab=vdd}
N 180 580 160 580 {lab=vdd}
C {lab_pin.sym} 160 580 0 0 {name=l26 lab=vdd}
N 160 660 160 670 {lab=dn_a}
N 160 670 160 680 {lab=dn_a}
N 160 670 200 670 {lab=dn_a}
N 200 670 200 500 {lab=dn_a}
N 160 740 160 760 {lab=vss}
N 160 710 180 710 {lab=vss}
N 180 710 180 760 {lab=vss}
N 180 760 160 760 {lab=vss}
C {lab_pin.sym} 160 760 0 0 {name=l27 lab=vss}
C {sky130_stdcells/inv_2.sym} 340 500 0 0 {name=xout_dn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 380 500 460 500 {lab=dn}
C {sky130_stdcells/inv_2.sym} 340 840 0 0 {name=xoutb_dn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 380 840 460 840 {lab=dnb}
C {lab_wire.sym} -1100 -600 0 0 {name=l28 lab=ref_stage}
C {lab_wire.sym} -930 -600 0 0 {name=l29 lab=ref_clk}
C {lab_wire.sym} -700 -600 0 0 {name=l30 lab=q_up}
C {lab_wire.sym} -480 -600 0 0 {name=l31 lab=up_q}
C {lab_wire.sym} -40 -600 0 0 {name=l32 lab=up_a}
C {lab_wire.sym} 60 -260 0 0 {name=l33 lab=up_b}
C {lab_wire.sym} -520 -20 0 0 {name=l34 lab=both}
C {lab_wire.sym} -400 -20 0 0 {name=l35 lab=delay1}
C {lab_wire.sym} -280 -20 0 0 {name=l36 lab=delay2}
C {lab_wire.sym} -160 -20 0 0 {name=l37 lab=delay3}
C {lab_wire.sym} -20 -20 0 0 {name=l38 lab=both_delayed}
C {lab_wire.sym} -50 60 0 0 {name=l39 lab=en_n}
C {lab_wire.sym} -1100 500 0 0 {name=l40 lab=fb_stage}
C {lab_wire.sym} -930 500 0 0 {name=l41 lab=fb_clk}
C {lab_wire.sym} -680 500 0 0 {name=l42 lab=q_dn}
C {lab_wire.sym} -480 500 0 0 {name=l43 lab=dn_q}
C {lab_wire.sym} -40 500 0 0 {name=l44 lab=dn_a}
C {lab_wire.sym} 60 840 0 0 {name=l45 lab=dn_b}
