v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE} -1340 -300 0 0 0.3 0.3 {}
T {VGS OVER R REFERENCE AND START-UP} -960 -620 0 0 0.3 0.3 {}
T {VCM LADDER} -60 -620 0 0 0.3 0.3 {}
T {HOLD LEVELS} 360 -620 0 0 0.3 0.3 {}
T {CURRENT OUTPUTS} 1200 -620 0 0 0.3 0.3 {}
T {its Vgs sits across the four units below} -530 -160 0 0 0.2 0.2 {}
T {R1 unit geometry, so Icp R1
follows the Vgs alone} -700 30 0 0 0.2 0.2 {}
T {L = 1 um to match
the output mirrors} -500 -480 0 0 0.2 0.2 {}
T {weak pull-up,
a few uA} -260 -480 0 0 0.2 0.2 {}
T {turns the kick off once
the cell conducts} -260 -250 0 0 0.2 0.2 {}
T {en low pulls pgate to vdd} -1040 -470 0 0 0.2 0.2 {}
T {twelve equal units,
vcm at vdd/2} 40 -450 0 0 0.2 0.2 {}
T {opens the ladder
while disabled} 40 410 0 0 0.2 0.2 {}
T {19/20 of an output, 49 uA
into one R1 unit gives 0.15 V} 440 -470 0 0 0.2 0.2 {}
T {R1 unit geometry, so the held
step follows Icp R1} 440 -210 0 0 0.2 0.2 {}
T {sinks the same current,
so vcm carries none} 440 240 0 0 0.2 0.2 {}
T {about 1.8 pF} 540 -260 0 0 0.2 0.2 {}
T {50 uA each, L = 1 um for output resistance and low flicker} 1200 -300 0 0 0.2 0.2 {}
C {iopin.sym} -1500 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1500 500 0 1 {name=p2 lab=vss}
C {ipin.sym} -1500 -100 0 0 {name=p3 lab=en}
C {opin.sym} 1220 500 1 0 {name=p4 lab=ib_cp}
C {opin.sym} 1340 500 1 0 {name=p5 lab=ib_vco_i}
C {opin.sym} 1460 500 1 0 {name=p6 lab=ib_vco_q}
C {opin.sym} 1580 500 1 0 {name=p7 lab=ib_buf_i}
C {opin.sym} 1700 500 1 0 {name=p8 lab=ib_buf_q}
C {opin.sym} 1820 500 1 0 {name=p9 lab=ib_dbuf_i}
C {opin.sym} 1940 500 1 0 {name=p10 lab=ib_dbuf_q}
C {opin.sym} 2060 500 1 0 {name=p11 lab=ib_div1}
C {opin.sym} 2180 500 1 0 {name=p12 lab=ib_div2}
C {opin.sym} 2300 500 1 0 {name=p13 lab=ib_div3}
C {opin.sym} 2420 500 1 0 {name=p14 lab=ib_c2c}
C {opin.sym} 2600 -100 0 0 {name=p15 lab=vcm}
C {opin.sym} 2600 -60 0 0 {name=p16 lab=vhi}
C {opin.sym} 2600 -20 0 0 {name=p17 lab=vlo}
N -1500 -500 2470 -500 {lab=vdd}
N -1500 500 830 500 {lab=vss}
N -1500 -100 -1360 -100 {lab=en}
N -1360 -150 -1360 -100 {lab=en}
N -1360 -100 -1360 -50 {lab=en}
N -1360 -150 -1320 -150 {lab=en}
N -1360 -50 -1320 -50 {lab=en}
N -1280 -180 -1280 -500 {lab=vdd}
N -1280 -150 -1240 -150 {lab=vdd}
N -1240 -150 -1240 -500 {lab=vdd}
N -1280 -120 -1280 -100 {lab=en_n}
N -1280 -100 -1280 -80 {lab=en_n}
N -1280 -100 -1200 -100 {lab=en_n}
N -1280 -20 -1280 500 {lab=vss}
N -1280 -50 -1240 -50 {lab=vss}
N -1240 -50 -1240 500 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -150 0 0 {name=Men_p W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -50 0 0 {name=Men_n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1200 -100 2 0 {name=l1 lab=en_n}
N -860 -430 -860 -500 {lab=vdd}
N -860 -400 -830 -400 {lab=vdd}
N -830 -400 -830 -500 {lab=vdd}
N -900 -400 -940 -400 {lab=en}
N -860 -370 -860 -340 {lab=pgate}
N -860 -340 -720 -340 {lab=pgate}
N -720 -430 -720 -500 {lab=vdd}
N -720 -400 -750 -400 {lab=vdd}
N -750 -400 -750 -500 {lab=vdd}
N -680 -400 -630 -400 {lab=pgate}
N -630 -400 -580 -400 {lab=pgate}
N -630 -400 -630 -340 {lab=pgate}
N -630 -340 -720 -340 {lab=pgate}
N -720 -370 -720 -340 {lab=pgate}
N -720 -340 -720 -260 {lab=pgate}
N -720 -260 -720 -230 {lab=pgate}
N -540 -430 -540 -500 {lab=vdd}
N -540 -400 -510 -400 {lab=vdd}
N -510 -400 -510 -500 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -880 -400 0 0 {name=Moff_pgate W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -940 -400 0 0 {name=l2 lab=en}
C {sky130_fd_pr/pfet_01v8.sym} -700 -400 0 1 {name=Mref_diode W=16 L=1 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -560 -400 0 0 {name=Mref_mirror W=16 L=1 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} -630 -340 0 0 {name=l3 lab=pgate}
N -840 -230 -840 -260 {lab=pgate}
N -840 -260 -720 -260 {lab=pgate}
N -840 -170 -840 -140 {lab=ref_a}
N -840 -140 -720 -140 {lab=ref_a}
N -720 -170 -720 -140 {lab=ref_a}
N -720 -140 -720 -100 {lab=ref_a}
N -720 -100 -720 -70 {lab=ref_a}
N -720 -100 -650 -100 {lab=ref_a}
N -650 -100 -580 -100 {lab=ref_a}
N -880 -200 -920 -200 {lab=start}
N -840 -200 -810 -200 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -860 -200 0 0 {name=Mstart_kick W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -920 -200 0 0 {name=l4 lab=start}
C {lab_pin.sym} -810 -200 2 0 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -700 -200 0 1 {name=Mref_follow W=8 L=1 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -720 -200 0 0 {name=l6 lab=vss}
C {lab_wire.sym} -650 -100 0 0 {name=l7 lab=ref_a}
N -540 -370 -540 -200 {lab=ref_b}
N -540 -200 -540 -130 {lab=ref_b}
N -680 -200 -600 -200 {lab=ref_b}
N -600 -200 -540 -200 {lab=ref_b}
N -540 -200 -440 -200 {lab=ref_b}
N -440 -200 -320 -200 {lab=ref_b}
N -540 -70 -540 500 {lab=vss}
N -540 -100 -510 -100 {lab=vss}
N -510 -100 -510 500 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -560 -100 0 0 {name=Mref_vgs W=16 L=1 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} -600 -200 0 0 {name=l8 lab=ref_b}
N -720 -10 -720 30 {lab=ref_r1}
N -720 90 -720 130 {lab=ref_r2}
N -720 190 -720 230 {lab=ref_r3}
N -720 290 -720 500 {lab=vss}
N -740 -40 -780 -40 {lab=vss}
N -740 60 -780 60 {lab=vss}
N -740 160 -780 160 {lab=vss}
N -740 260 -780 260 {lab=vss}
N -780 -40 -780 500 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} -720 -40 0 0 {name=Rref1 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -720 60 0 0 {name=Rref2 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -720 160 0 0 {name=Rref3 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -720 260 0 0 {name=Rref4 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
N -280 -430 -280 -500 {lab=vdd}
N -280 -400 -250 -400 {lab=vdd}
N -250 -400 -250 -500 {lab=vdd}
N -320 -400 -360 -400 {lab=en_n}
N -280 -370 -280 -300 {lab=start}
N -280 -300 -280 -230 {lab=start}
N -280 -170 -280 500 {lab=vss}
N -280 -200 -250 -200 {lab=vss}
N -250 -200 -250 500 {lab=vss}
N -280 -300 -200 -300 {lab=start}
N -200 -300 -140 -300 {lab=start}
N -140 -300 -140 -130 {lab=start}
N -140 -70 -140 500 {lab=vss}
N -140 -100 -110 -100 {lab=vss}
N -110 -100 -110 500 {lab=vss}
N -180 -100 -210 -100 {lab=en_n}
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=Mstart_pull W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -360 -400 0 0 {name=l9 lab=en_n}
C {sky130_fd_pr/nfet_01v8.sym} -300 -200 0 0 {name=Mstart_sense W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -160 -100 0 0 {name=Moff_start W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -210 -100 0 0 {name=l10 lab=en_n}
C {lab_wire.sym} -200 -300 0 0 {name=l11 lab=start}
N -440 -200 -440 -80 {lab=ref_b}
N -440 -20 -440 500 {lab=vss}
N -440 -50 -470 -50 {lab=vss}
N -470 -50 -470 500 {lab=vss}
N -400 -50 -370 -50 {lab=en_n}
C {sky130_fd_pr/nfet_01v8.sym} -420 -50 0 1 {name=Moff_refb W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -370 -50 2 0 {name=l12 lab=en_n}
N 0 -500 0 -470 {lab=vdd}
N 0 -410 0 -400 {lab=lad1}
N 0 -340 0 -330 {lab=lad2}
N 0 -270 0 -260 {lab=lad3}
N 0 -200 0 -190 {lab=lad4}
N 0 -130 0 -120 {lab=lad5}
N 0 -60 0 -55 {lab=vcm}
N 0 -55 0 -50 {lab=vcm}
N 0 10 0 20 {lab=lad6}
N 0 80 0 90 {lab=lad7}
N 0 150 0 160 {lab=lad8}
N 0 220 0 230 {lab=lad9}
N 0 290 0 300 {lab=lad10}
N 0 360 0 400 {lab=lad_bot}
N 0 460 0 500 {lab=vss}
N 0 430 30 430 {lab=vss}
N 30 430 30 500 {lab=vss}
N -20 -440 -60 -440 {lab=vss}
N -20 -370 -60 -370 {lab=vss}
N -20 -300 -60 -300 {lab=vss}
N -20 -230 -60 -230 {lab=vss}
N -20 -160 -60 -160 {lab=vss}
N -20 -90 -60 -90 {lab=vss}
N -20 -20 -60 -20 {lab=vss}
N -20 50 -60 50 {lab=vss}
N -20 120 -60 120 {lab=vss}
N -20 190 -60 190 {lab=vss}
N -20 260 -60 260 {lab=vss}
N -20 330 -60 330 {lab=vss}
N -60 -440 -60 500 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -440 0 0 {name=Rlad1 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -370 0 0 {name=Rlad2 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=Rlad3 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -230 0 0 {name=Rlad4 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -160 0 0 {name=Rlad5 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -90 0 0 {name=Rlad6 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -20 0 0 {name=Rlad7 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 50 0 0 {name=Rlad8 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=Rlad9 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 190 0 0 {name=Rlad10 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=Rlad11 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 330 0 0 {name=Rlad12 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -20 430 0 0 {name=Mlad_sw W=16 L=0.15 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 430 0 0 {name=l13 lab=en}
N 400 -430 400 -500 {lab=vdd}
N 400 -400 430 -400 {lab=vdd}
N 430 -400 430 -500 {lab=vdd}
N 400 -370 400 -300 {lab=vhi}
N 400 -300 400 -230 {lab=vhi}
N 400 -300 460 -300 {lab=vhi}
N 460 -300 520 -300 {lab=vhi}
N 400 -170 400 -55 {lab=vcm}
N 400 -55 400 -30 {lab=vcm}
N 0 -55 400 -55 {lab=vcm}
N 400 -55 460 -55 {lab=vcm}
N 460 -55 520 -55 {lab=vcm}
N 400 30 400 100 {lab=vlo}
N 400 100 400 170 {lab=vlo}
N 400 100 460 100 {lab=vlo}
N 460 100 520 100 {lab=vlo}
N 400 230 400 500 {lab=vss}
N 400 200 370 200 {lab=vss}
N 370 200 370 500 {lab=vss}
N 440 200 700 200 {lab=hold_n}
N 700 200 760 200 {lab=hold_n}
N 700 200 700 140 {lab=hold_n}
N 700 140 800 140 {lab=hold_n}
C {sky130_fd_pr/pfet_01v8.sym} 380 -400 0 0 {name=Mhold_src W=19 L=1 nf=10 mult=1 ad=2.755 as=3.306 pd=21.9 ps=26.28 nrd=0.01526 nrs=0.01526 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -400 0 0 {name=l14 lab=pgate}
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=Rhold_hi W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 -200 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=Rhold_lo W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 1 {name=Mhold_sink W=19 L=1 nf=10 mult=1 ad=2.755 as=3.306 pd=21.9 ps=26.28 nrd=0.01526 nrs=0.01526 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -300 3 0 {name=l17 lab=vhi}
C {lab_pin.sym} 460 -55 3 0 {name=l18 lab=vcm}
C {lab_pin.sym} 460 100 3 0 {name=l19 lab=vlo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -270 0 0 {name=Cdec_vhi model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -240 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -25 0 0 {name=Cdec_vcm model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 5 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 130 0 0 {name=Cdec_vlo model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 160 0 0 {name=l22 lab=vss}
N 800 -430 800 -500 {lab=vdd}
N 800 -400 830 -400 {lab=vdd}
N 830 -400 830 -500 {lab=vdd}
N 800 -370 800 140 {lab=hold_n}
N 800 140 800 170 {lab=hold_n}
N 800 230 800 500 {lab=vss}
N 800 200 830 200 {lab=vss}
N 830 200 830 500 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 -400 0 0 {name=Mhold_ref W=19 L=1 nf=10 mult=1 ad=2.755 as=3.306 pd=21.9 ps=26.28 nrd=0.01526 nrs=0.01526 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -400 0 0 {name=l23 lab=pgate}
C {lab_wire.sym} 700 140 0 0 {name=l35 lab=hold_n}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=Mhold_diode W=19 L=1 nf=10 mult=1 ad=2.755 as=3.306 pd=21.9 ps=26.28 nrd=0.01526 nrs=0.01526 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 -430 1220 -500 {lab=vdd}
N 1220 -400 1250 -400 {lab=vdd}
N 1250 -400 1250 -500 {lab=vdd}
N 1220 -370 1220 500 {lab=ib_cp}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=Mout_ib_cp W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l24 lab=pgate}
N 1340 -430 1340 -500 {lab=vdd}
N 1340 -400 1370 -400 {lab=vdd}
N 1370 -400 1370 -500 {lab=vdd}
N 1340 -370 1340 500 {lab=ib_vco_i}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -400 0 0 {name=Mout_ib_vco_i W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -400 0 0 {name=l25 lab=pgate}
N 1460 -430 1460 -500 {lab=vdd}
N 1460 -400 1490 -400 {lab=vdd}
N 1490 -400 1490 -500 {lab=vdd}
N 1460 -370 1460 500 {lab=ib_vco_q}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -400 0 0 {name=Mout_ib_vco_q W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -400 0 0 {name=l26 lab=pgate}
N 1580 -430 1580 -500 {lab=vdd}
N 1580 -400 1610 -400 {lab=vdd}
N 1610 -400 1610 -500 {lab=vdd}
N 1580 -370 1580 500 {lab=ib_buf_i}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -400 0 0 {name=Mout_ib_buf_i W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -400 0 0 {name=l27 lab=pgate}
N 1700 -430 1700 -500 {lab=vdd}
N 1700 -400 1730 -400 {lab=vdd}
N 1730 -400 1730 -500 {lab=vdd}
N 1700 -370 1700 500 {lab=ib_buf_q}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -400 0 0 {name=Mout_ib_buf_q W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -400 0 0 {name=l28 lab=pgate}
N 1820 -430 1820 -500 {lab=vdd}
N 1820 -400 1850 -400 {lab=vdd}
N 1850 -400 1850 -500 {lab=vdd}
N 1820 -370 1820 500 {lab=ib_dbuf_i}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=Mout_ib_dbuf_i W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -400 0 0 {name=l29 lab=pgate}
N 1940 -430 1940 -500 {lab=vdd}
N 1940 -400 1970 -400 {lab=vdd}
N 1970 -400 1970 -500 {lab=vdd}
N 1940 -370 1940 500 {lab=ib_dbuf_q}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -400 0 0 {name=Mout_ib_dbuf_q W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 -400 0 0 {name=l30 lab=pgate}
N 2060 -430 2060 -500 {lab=vdd}
N 2060 -400 2090 -400 {lab=vdd}
N 2090 -400 2090 -500 {lab=vdd}
N 2060 -370 2060 500 {lab=ib_div1}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -400 0 0 {name=Mout_ib_div1 W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -400 0 0 {name=l31 lab=pgate}
N 2180 -430 2180 -500 {lab=vdd}
N 2180 -400 2210 -400 {lab=vdd}
N 2210 -400 2210 -500 {lab=vdd}
N 2180 -370 2180 500 {lab=ib_div2}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -400 0 0 {name=Mout_ib_div2 W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 -400 0 0 {name=l32 lab=pgate}
N 2300 -430 2300 -500 {lab=vdd}
N 2300 -400 2330 -400 {lab=vdd}
N 2330 -400 2330 -500 {lab=vdd}
N 2300 -370 2300 500 {lab=ib_div3}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -400 0 0 {name=Mout_ib_div3 W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -400 0 0 {name=l33 lab=pgate}
N 2420 -430 2420 -500 {lab=vdd}
N 2420 -400 2450 -400 {lab=vdd}
N 2450 -400 2450 -500 {lab=vdd}
N 2420 -370 2420 500 {lab=ib_c2c}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=Mout_ib_c2c W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -400 0 0 {name=l34 lab=pgate}
