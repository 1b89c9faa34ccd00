v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT} -900 -640 0 0 0.3 0.3 {}
T {TIMER SUPPLY AND TWO TIMERS} -240 -640 0 0 0.3 0.3 {}
T {THRESHOLD} 960 -640 0 0 0.3 0.3 {}
T {timer a is emptied while ref is high and timer b while it is low,
so a reference stuck at either level is caught without an edge pulse} -240 -590 0 0 0.2 0.2 {}
T {supply switch,
about 13 uA a timer} 60 -460 0 0 0.2 0.2 {}
T {five units,
about 134 kohm in all at tt} -90 -120 0 0 0.2 0.2 {}
T {same five units} 550 -120 0 0 0.2 0.2 {}
T {empties the timer within
a few hundred ps} -45 300 0 0 0.2 0.2 {}
T {minimum size, holds the
timer empty while en is low} 135 380 0 0 0.2 0.2 {}
T {about 0.25 pF,
RC near 34 ns at tt} 310 300 0 0 0.2 0.2 {}
T {trips near half supply} 1000 20 0 0 0.2 0.2 {}
C {iopin.sym} -900 -520 0 1 {name=p1 lab=vdd}
C {iopin.sym} -900 520 0 1 {name=p2 lab=vss}
C {ipin.sym} -900 -400 0 0 {name=p3 lab=en}
C {ipin.sym} -900 -160 0 0 {name=p4 lab=ref}
C {opin.sym} 1400 100 0 0 {name=p5 lab=ref_lost}
N -900 -520 40 -520 {lab=vdd}
N -900 520 960 520 {lab=vss}
N -900 -400 -740 -400 {lab=en}
C {sky130_stdcells/inv_1.sym} -700 -400 0 0 {name=xen_n VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N -660 -400 -40 -400 {lab=en_n}
C {lab_wire.sym} -420 -400 0 0 {name=l1 lab=en_n}
N -900 -160 -740 -160 {lab=ref}
C {sky130_stdcells/buf_1.sym} -700 -160 0 0 {name=xbuf_ref VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N -660 -160 -520 -160 {lab=ref_high}
C {lab_wire.sym} -570 -160 0 0 {name=l2 lab=ref_high}
C {sky130_stdcells/inv_1.sym} -480 -160 0 0 {name=xinv_ref VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N -440 -160 -380 -160 {lab=ref_low}
C {lab_pin.sym} -380 -160 2 0 {name=l3 lab=ref_low}
C {sky130_fd_pr/pfet_01v8.sym} -20 -400 0 0 {name=Mtimer_en W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 0 -520 0 -430 {lab=vdd}
N 0 -400 40 -400 {lab=vdd}
N 40 -400 40 -520 {lab=vdd}
N 0 -370 0 -320 {lab=timer_top}
N -200 -320 0 -320 {lab=timer_top}
N 0 -320 440 -320 {lab=timer_top}
C {lab_wire.sym} 220 -320 0 0 {name=l4 lab=timer_top}
N -200 -320 -200 -290 {lab=timer_top}
C {sky130_fd_pr/res_high_po.sym} -200 -260 0 0 {name=Rtimer_a1 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
N -200 -230 -200 -210 {lab=timer_a_r1}
C {sky130_fd_pr/res_high_po.sym} -200 -180 0 0 {name=Rtimer_a2 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
N -200 -150 -200 -130 {lab=timer_a_r2}
C {sky130_fd_pr/res_high_po.sym} -200 -100 0 0 {name=Rtimer_a3 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
N -200 -70 -200 -50 {lab=timer_a_r3}
C {sky130_fd_pr/res_high_po.sym} -200 -20 0 0 {name=Rtimer_a4 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
N -200 10 -200 30 {lab=timer_a_r4}
C {sky130_fd_pr/res_high_po.sym} -200 60 0 0 {name=Rtimer_a5 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
N -220 -260 -240 -260 {lab=vss}
N -220 -180 -240 -180 {lab=vss}
N -220 -100 -240 -100 {lab=vss}
N -220 -20 -240 -20 {lab=vss}
N -220 60 -240 60 {lab=vss}
N -240 -260 -240 520 {lab=vss}
N -200 90 -200 120 {lab=timer_a}
N -200 120 300 120 {lab=timer_a}
C {lab_wire.sym} -140 120 0 0 {name=l5 lab=timer_a}
C {sky130_fd_pr/nfet_01v8.sym} -80 220 0 0 {name=Mreset_a W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -60 120 -60 190 {lab=timer_a}
N -60 250 -60 520 {lab=vss}
N -60 220 -30 220 {lab=vss}
N -30 220 -30 280 {lab=vss}
N -30 280 -60 280 {lab=vss}
N -100 220 -140 220 {lab=ref_high}
C {lab_pin.sym} -140 220 0 0 {name=l6 lab=ref_high}
C {sky130_fd_pr/nfet_01v8.sym} 100 220 0 0 {name=Mhold_a W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 120 120 190 {lab=timer_a}
N 120 250 120 520 {lab=vss}
N 120 220 150 220 {lab=vss}
N 150 220 150 280 {lab=vss}
N 150 280 120 280 {lab=vss}
N 80 220 40 220 {lab=en_n}
C {lab_pin.sym} 40 220 0 0 {name=l7 lab=en_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 220 0 0 {name=Ctimer_a model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 300 120 300 190 {lab=timer_a}
N 300 250 300 520 {lab=vss}
N 440 -320 440 -290 {lab=timer_top}
C {sky130_fd_pr/res_high_po.sym} 440 -260 0 0 {name=Rtimer_b1 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
N 440 -230 440 -210 {lab=timer_b_r1}
C {sky130_fd_pr/res_high_po.sym} 440 -180 0 0 {name=Rtimer_b2 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
N 440 -150 440 -130 {lab=timer_b_r2}
C {sky130_fd_pr/res_high_po.sym} 440 -100 0 0 {name=Rtimer_b3 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
N 440 -70 440 -50 {lab=timer_b_r3}
C {sky130_fd_pr/res_high_po.sym} 440 -20 0 0 {name=Rtimer_b4 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
N 440 10 440 30 {lab=timer_b_r4}
C {sky130_fd_pr/res_high_po.sym} 440 60 0 0 {name=Rtimer_b5 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
N 420 -260 400 -260 {lab=vss}
N 420 -180 400 -180 {lab=vss}
N 420 -100 400 -100 {lab=vss}
N 420 -20 400 -20 {lab=vss}
N 420 60 400 60 {lab=vss}
N 400 -260 400 520 {lab=vss}
N 440 90 440 120 {lab=timer_b}
N 440 120 1000 120 {lab=timer_b}
C {lab_wire.sym} 500 120 0 0 {name=l8 lab=timer_b}
C {sky130_fd_pr/nfet_01v8.sym} 560 220 0 0 {name=Mreset_b W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 580 120 580 190 {lab=timer_b}
N 580 250 580 520 {lab=vss}
N 580 220 610 220 {lab=vss}
N 610 220 610 280 {lab=vss}
N 610 280 580 280 {lab=vss}
N 540 220 500 220 {lab=ref_low}
C {lab_pin.sym} 500 220 0 0 {name=l9 lab=ref_low}
C {sky130_fd_pr/nfet_01v8.sym} 760 220 0 0 {name=Mhold_b W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 780 120 780 190 {lab=timer_b}
N 780 250 780 520 {lab=vss}
N 780 220 810 220 {lab=vss}
N 810 220 810 280 {lab=vss}
N 810 280 780 280 {lab=vss}
N 740 220 700 220 {lab=en_n}
C {lab_pin.sym} 700 220 0 0 {name=l10 lab=en_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 220 0 0 {name=Ctimer_b model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 960 120 960 190 {lab=timer_b}
N 960 250 960 520 {lab=vss}
C {sky130_stdcells/or2_1.sym} 1060 100 0 0 {name=xlost VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 1000 80 960 80 {lab=timer_a}
C {lab_pin.sym} 960 80 0 0 {name=l11 lab=timer_a}
N 1120 100 1240 100 {lab=lost_raw}
C {lab_wire.sym} 1200 100 0 0 {name=l12 lab=lost_raw}
C {sky130_stdcells/buf_2.sym} 1280 100 0 0 {name=xout VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 1320 100 1400 100 {lab=ref_lost}
