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
T {CURRENT OUTPUTS} 3200 -620 0 0 0.3 0.3 {}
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
T {level/64 x 49 uA into one R1
unit gives level/64 x 0.15 V} 440 -470 0 0 0.2 0.2 {}
T {R1 unit geometry, so the held
step follows Icp R1} 440 -210 0 0 0.2 0.2 {}
T {each sink bit takes back its
source bit's current, so vcm
carries none} 440 240 0 0 0.2 0.2 {}
T {about 1.8 pF} 540 -260 0 0 0.2 0.2 {}
T {50 uA each, L = 1 um for output resistance and low flicker} 3200 -300 0 0 0.2 0.2 {}
C {iopin.sym} -1500 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1500 500 0 1 {name=p2 lab=vss}
C {ipin.sym} -1500 -100 0 0 {name=p3 lab=en}
C {opin.sym} 3220 500 1 0 {name=p4 lab=ib_cp}
C {opin.sym} 3340 500 1 0 {name=p5 lab=ib_vco_i}
C {opin.sym} 3460 500 1 0 {name=p6 lab=ib_vco_q}
C {opin.sym} 3580 500 1 0 {name=p7 lab=ib_buf_i}
C {opin.sym} 3700 500 1 0 {name=p8 lab=ib_buf_q}
C {opin.sym} 3820 500 1 0 {name=p9 lab=ib_dbuf_i}
C {opin.sym} 3940 500 1 0 {name=p10 lab=ib_dbuf_q}
C {opin.sym} 4060 500 1 0 {name=p11 lab=ib_div1}
C {opin.sym} 4180 500 1 0 {name=p12 lab=ib_div2}
C {opin.sym} 4300 500 1 0 {name=p13 lab=ib_div3}
C {opin.sym} 4420 500 1 0 {name=p14 lab=ib_c2c}
C {opin.sym} 4600 -100 0 0 {name=p15 lab=vcm}
C {opin.sym} 4600 -60 0 0 {name=p16 lab=vhi}
C {opin.sym} 4600 -20 0 0 {name=p17 lab=vlo}
C {ipin.sym} -1500 100 0 0 {name=p18 lab=level0}
C {ipin.sym} -1500 140 0 0 {name=p19 lab=level1}
C {ipin.sym} -1500 180 0 0 {name=p20 lab=level2}
C {ipin.sym} -1500 220 0 0 {name=p21 lab=level3}
C {ipin.sym} -1500 260 0 0 {name=p22 lab=level4}
C {ipin.sym} -1500 300 0 0 {name=p23 lab=level5}
C {ipin.sym} -1500 340 0 0 {name=p24 lab=level6}
N -1500 -500 4470 -500 {lab=vdd}
N -1500 500 2810 500 {lab=vss}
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
N 400 -300 400 -230 {lab=vhi}
N 400 -300 460 -300 {lab=vhi}
N 460 -300 520 -300 {lab=vhi}
N 400 -170 400 -55 {lab=vcm}
N 400 -55 400 -30 {lab=vcm}
N 0 -55 400 -55 {lab=vcm}
N 400 -55 460 -55 {lab=vcm}
N 460 -55 520 -55 {lab=vcm}
N 400 30 400 100 {lab=vlo}
N 400 100 460 100 {lab=vlo}
N 460 100 520 100 {lab=vlo}
N 700 200 760 200 {lab=hold_n}
N 700 200 700 140 {lab=hold_n}
N 700 140 800 140 {lab=hold_n}
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=Rhold_hi W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 -200 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=Rhold_lo W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 0 0 0 {name=l16 lab=vss}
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
C {sky130_fd_pr/pfet_01v8.sym} 780 -400 0 0 {name=Mhold_ref W=20.48 L=1 nf=8 mult=1 ad=2.9696 as=3.712 pd=22.8 ps=28.5 nrd=0.01416 nrs=0.01416 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -400 0 0 {name=l23 lab=pgate}
C {lab_wire.sym} 700 140 0 0 {name=l35 lab=hold_n}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=Mhold_diode W=20.48 L=1 nf=8 mult=1 ad=2.9696 as=3.712 pd=22.8 ps=28.5 nrd=0.01416 nrs=0.01416 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3220 -430 3220 -500 {lab=vdd}
N 3220 -400 3250 -400 {lab=vdd}
N 3250 -400 3250 -500 {lab=vdd}
N 3220 -370 3220 500 {lab=ib_cp}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -400 0 0 {name=Mout_ib_cp W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -400 0 0 {name=l24 lab=pgate}
N 3340 -430 3340 -500 {lab=vdd}
N 3340 -400 3370 -400 {lab=vdd}
N 3370 -400 3370 -500 {lab=vdd}
N 3340 -370 3340 500 {lab=ib_vco_i}
C {sky130_fd_pr/pfet_01v8.sym} 3320 -400 0 0 {name=Mout_ib_vco_i W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3300 -400 0 0 {name=l25 lab=pgate}
N 3460 -430 3460 -500 {lab=vdd}
N 3460 -400 3490 -400 {lab=vdd}
N 3490 -400 3490 -500 {lab=vdd}
N 3460 -370 3460 500 {lab=ib_vco_q}
C {sky130_fd_pr/pfet_01v8.sym} 3440 -400 0 0 {name=Mout_ib_vco_q W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -400 0 0 {name=l26 lab=pgate}
N 3580 -430 3580 -500 {lab=vdd}
N 3580 -400 3610 -400 {lab=vdd}
N 3610 -400 3610 -500 {lab=vdd}
N 3580 -370 3580 500 {lab=ib_buf_i}
C {sky130_fd_pr/pfet_01v8.sym} 3560 -400 0 0 {name=Mout_ib_buf_i W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3540 -400 0 0 {name=l27 lab=pgate}
N 3700 -430 3700 -500 {lab=vdd}
N 3700 -400 3730 -400 {lab=vdd}
N 3730 -400 3730 -500 {lab=vdd}
N 3700 -370 3700 500 {lab=ib_buf_q}
C {sky130_fd_pr/pfet_01v8.sym} 3680 -400 0 0 {name=Mout_ib_buf_q W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 -400 0 0 {name=l28 lab=pgate}
N 3820 -430 3820 -500 {lab=vdd}
N 3820 -400 3850 -400 {lab=vdd}
N 3850 -400 3850 -500 {lab=vdd}
N 3820 -370 3820 500 {lab=ib_dbuf_i}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -400 0 0 {name=Mout_ib_dbuf_i W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3780 -400 0 0 {name=l29 lab=pgate}
N 3940 -430 3940 -500 {lab=vdd}
N 3940 -400 3970 -400 {lab=vdd}
N 3970 -400 3970 -500 {lab=vdd}
N 3940 -370 3940 500 {lab=ib_dbuf_q}
C {sky130_fd_pr/pfet_01v8.sym} 3920 -400 0 0 {name=Mout_ib_dbuf_q W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 -400 0 0 {name=l30 lab=pgate}
N 4060 -430 4060 -500 {lab=vdd}
N 4060 -400 4090 -400 {lab=vdd}
N 4090 -400 4090 -500 {lab=vdd}
N 4060 -370 4060 500 {lab=ib_div1}
C {sky130_fd_pr/pfet_01v8.sym} 4040 -400 0 0 {name=Mout_ib_div1 W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -400 0 0 {name=l31 lab=pgate}
N 4180 -430 4180 -500 {lab=vdd}
N 4180 -400 4210 -400 {lab=vdd}
N 4210 -400 4210 -500 {lab=vdd}
N 4180 -370 4180 500 {lab=ib_div2}
C {sky130_fd_pr/pfet_01v8.sym} 4160 -400 0 0 {name=Mout_ib_div2 W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4140 -400 0 0 {name=l32 lab=pgate}
N 4300 -430 4300 -500 {lab=vdd}
N 4300 -400 4330 -400 {lab=vdd}
N 4330 -400 4330 -500 {lab=vdd}
N 4300 -370 4300 500 {lab=ib_div3}
C {sky130_fd_pr/pfet_01v8.sym} 4280 -400 0 0 {name=Mout_ib_div3 W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4260 -400 0 0 {name=l33 lab=pgate}
N 4420 -430 4420 -500 {lab=vdd}
N 4420 -400 4450 -400 {lab=vdd}
N 4450 -400 4450 -500 {lab=vdd}
N 4420 -370 4420 500 {lab=ib_c2c}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -400 0 0 {name=Mout_ib_c2c W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 -400 0 0 {name=l34 lab=pgate}
T {BINARY LEVEL ARRAYS, unit 1/64 of the code-64 current (about 0.77 uA)} 1040 -600 0 0 0.2 0.2 {}
T {copy of the bit 6 source,
feeds the sink diode} 840 -470 0 0 0.2 0.2 {}
T {same fingers as the sinks,
so each sink bit copies it} 840 240 0 0 0.2 0.2 {}
T {minimum size as Men_p/Men_n,
level high turns on both
switches of its bit} 860 150 0 0 0.2 0.2 {}
N 1040 -200 2780 -200 {lab=vhi}
C {lab_pin.sym} 1040 -200 0 0 {name=l110 lab=vhi}
N 1040 200 2780 200 {lab=vlo}
C {lab_pin.sym} 1040 200 0 0 {name=l111 lab=vlo}
T {64 units: 8 fingers of 2.56 um
at L = 1 um carry the old
49 uA source's current} 1140 -470 0 0 0.2 0.2 {}
T {LVT, 4 um fingers at 3 uA/um,
so bits 6 to 4 drop alike} 1140 -330 0 0 0.2 0.2 {}
T {2 um fingers at 6 uA/um} 1140 240 0 0 0.2 0.2 {}
T {64 units, finger for finger
like Mhold_diode} 1140 380 0 0 0.2 0.2 {}
N 1100 -430 1100 -500 {lab=vdd}
N 1100 -400 1130 -400 {lab=vdd}
N 1100 -300 1130 -300 {lab=vdd}
N 1130 -300 1130 -500 {lab=vdd}
N 1100 -370 1100 -330 {}
N 1100 -270 1100 -200 {lab=vhi}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -400 0 0 {name=Mlvl_src6 W=20.48 L=1 nf=8 mult=1 ad=2.9696 as=3.712 pd=22.8 ps=28.5 nrd=0.01416 nrs=0.01416 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -400 0 0 {name=l40 lab=pgate}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -300 0 0 {name=Mlvl_hi_sw6 W=16 L=0.35 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01813 nrs=0.01813 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -300 0 0 {name=l41 lab=level6_n}
N 1100 200 1100 270 {lab=vlo}
N 1100 330 1100 370 {}
N 1100 430 1100 500 {lab=vss}
N 1100 300 1130 300 {lab=vss}
N 1100 400 1130 400 {lab=vss}
N 1130 300 1130 500 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 300 0 0 {name=Mlvl_lo_sw6 W=8 L=0.15 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 300 0 0 {name=l42 lab=level6}
C {sky130_fd_pr/nfet_01v8.sym} 1080 400 0 0 {name=Mlvl_sink6 W=20.48 L=1 nf=8 mult=1 ad=2.9696 as=3.712 pd=22.8 ps=28.5 nrd=0.01416 nrs=0.01416 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 400 0 0 {name=l43 lab=hold_n}
N 980 -50 980 50 {lab=level6_n}
N 980 0 1020 0 {lab=level6_n}
N 940 -80 940 80 {lab=level6}
N 940 0 900 0 {lab=level6}
N 980 -110 980 -130 {lab=vdd}
N 980 -80 1010 -80 {lab=vdd}
N 980 110 980 130 {lab=vss}
N 980 80 1010 80 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 -80 0 0 {name=Mlvl_inv_p6 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 80 0 0 {name=Mlvl_inv_n6 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 0 2 0 {name=l44 lab=level6_n}
C {lab_pin.sym} 900 0 0 0 {name=l45 lab=level6}
C {lab_pin.sym} 980 -130 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1010 -80 2 0 {name=l47 lab=vdd}
C {lab_pin.sym} 980 130 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1010 80 2 0 {name=l49 lab=vss}
T {32 units: 4 fingers} 1420 -470 0 0 0.2 0.2 {}
T {2 fingers} 1420 -330 0 0 0.2 0.2 {}
T {2 fingers} 1420 240 0 0 0.2 0.2 {}
T {32 units: 4 fingers} 1420 380 0 0 0.2 0.2 {}
N 1380 -430 1380 -500 {lab=vdd}
N 1380 -400 1410 -400 {lab=vdd}
N 1380 -300 1410 -300 {lab=vdd}
N 1410 -300 1410 -500 {lab=vdd}
N 1380 -370 1380 -330 {}
N 1380 -270 1380 -200 {lab=vhi}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -400 0 0 {name=Mlvl_src5 W=10.24 L=1 nf=4 mult=1 ad=1.4848 as=2.2272 pd=11.4 ps=17.1 nrd=0.02832 nrs=0.02832 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -400 0 0 {name=l50 lab=pgate}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -300 0 0 {name=Mlvl_hi_sw5 W=8 L=0.35 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 -300 0 0 {name=l51 lab=level5_n}
N 1380 200 1380 270 {lab=vlo}
N 1380 330 1380 370 {}
N 1380 430 1380 500 {lab=vss}
N 1380 300 1410 300 {lab=vss}
N 1380 400 1410 400 {lab=vss}
N 1410 300 1410 500 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 300 0 0 {name=Mlvl_lo_sw5 W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 300 0 0 {name=l52 lab=level5}
C {sky130_fd_pr/nfet_01v8.sym} 1360 400 0 0 {name=Mlvl_sink5 W=10.24 L=1 nf=4 mult=1 ad=1.4848 as=2.2272 pd=11.4 ps=17.1 nrd=0.02832 nrs=0.02832 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 400 0 0 {name=l53 lab=hold_n}
N 1260 -50 1260 50 {lab=level5_n}
N 1260 0 1300 0 {lab=level5_n}
N 1220 -80 1220 80 {lab=level5}
N 1220 0 1180 0 {lab=level5}
N 1260 -110 1260 -130 {lab=vdd}
N 1260 -80 1290 -80 {lab=vdd}
N 1260 110 1260 130 {lab=vss}
N 1260 80 1290 80 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -80 0 0 {name=Mlvl_inv_p5 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 80 0 0 {name=Mlvl_inv_n5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 0 2 0 {name=l54 lab=level5_n}
C {lab_pin.sym} 1180 0 0 0 {name=l55 lab=level5}
C {lab_pin.sym} 1260 -130 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1290 -80 2 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1260 130 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1290 80 2 0 {name=l59 lab=vss}
T {16 units: 2 fingers,
as two devices, because the
kit fails its bin at nf = 2} 1700 -470 0 0 0.2 0.2 {}
T {one finger} 1700 -330 0 0 0.2 0.2 {}
T {one finger} 1700 240 0 0 0.2 0.2 {}
T {16 units: 2 fingers} 1700 380 0 0 0.2 0.2 {}
N 1660 -430 1660 -500 {lab=vdd}
N 1660 -400 1690 -400 {lab=vdd}
N 1660 -300 1690 -300 {lab=vdd}
N 1690 -300 1690 -500 {lab=vdd}
N 1660 -370 1660 -330 {}
N 1660 -270 1660 -200 {lab=vhi}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -400 0 0 {name=Mlvl_src4 W=2.56 L=1 nf=1 mult=2 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -400 0 0 {name=l60 lab=pgate}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 -300 0 0 {name=Mlvl_hi_sw4 W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -300 0 0 {name=l61 lab=level4_n}
N 1660 200 1660 270 {lab=vlo}
N 1660 330 1660 370 {}
N 1660 430 1660 500 {lab=vss}
N 1660 300 1690 300 {lab=vss}
N 1660 400 1690 400 {lab=vss}
N 1690 300 1690 500 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1640 300 0 0 {name=Mlvl_lo_sw4 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 300 0 0 {name=l62 lab=level4}
C {sky130_fd_pr/nfet_01v8.sym} 1640 400 0 0 {name=Mlvl_sink4 W=5.12 L=1 nf=2 mult=1 ad=0.7424 as=1.4848 pd=5.7 ps=11.4 nrd=0.05664 nrs=0.05664 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 400 0 0 {name=l63 lab=hold_n}
N 1540 -50 1540 50 {lab=level4_n}
N 1540 0 1580 0 {lab=level4_n}
N 1500 -80 1500 80 {lab=level4}
N 1500 0 1460 0 {lab=level4}
N 1540 -110 1540 -130 {lab=vdd}
N 1540 -80 1570 -80 {lab=vdd}
N 1540 110 1540 130 {lab=vss}
N 1540 80 1570 80 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -80 0 0 {name=Mlvl_inv_p4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 80 0 0 {name=Mlvl_inv_n4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 2 0 {name=l64 lab=level4_n}
C {lab_pin.sym} 1460 0 0 0 {name=l65 lab=level4}
C {lab_pin.sym} 1540 -130 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1570 -80 2 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1540 130 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1570 80 2 0 {name=l69 lab=vss}
T {8 units: one finger} 1980 -470 0 0 0.2 0.2 {}
T {one finger} 1980 -330 0 0 0.2 0.2 {}
T {one finger} 1980 240 0 0 0.2 0.2 {}
T {8 units: one finger} 1980 380 0 0 0.2 0.2 {}
N 1940 -430 1940 -500 {lab=vdd}
N 1940 -400 1970 -400 {lab=vdd}
N 1940 -300 1970 -300 {lab=vdd}
N 1970 -300 1970 -500 {lab=vdd}
N 1940 -370 1940 -330 {}
N 1940 -270 1940 -200 {lab=vhi}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -400 0 0 {name=Mlvl_src3 W=2.56 L=1 nf=1 mult=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 -400 0 0 {name=l70 lab=pgate}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -300 0 0 {name=Mlvl_hi_sw3 W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 -300 0 0 {name=l71 lab=level3_n}
N 1940 200 1940 270 {lab=vlo}
N 1940 330 1940 370 {}
N 1940 430 1940 500 {lab=vss}
N 1940 300 1970 300 {lab=vss}
N 1940 400 1970 400 {lab=vss}
N 1970 300 1970 500 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 300 0 0 {name=Mlvl_lo_sw3 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 300 0 0 {name=l72 lab=level3}
C {sky130_fd_pr/nfet_01v8.sym} 1920 400 0 0 {name=Mlvl_sink3 W=2.56 L=1 nf=1 mult=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 400 0 0 {name=l73 lab=hold_n}
N 1820 -50 1820 50 {lab=level3_n}
N 1820 0 1860 0 {lab=level3_n}
N 1780 -80 1780 80 {lab=level3}
N 1780 0 1740 0 {lab=level3}
N 1820 -110 1820 -130 {lab=vdd}
N 1820 -80 1850 -80 {lab=vdd}
N 1820 110 1820 130 {lab=vss}
N 1820 80 1850 80 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -80 0 0 {name=Mlvl_inv_p3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 80 0 0 {name=Mlvl_inv_n3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 0 2 0 {name=l74 lab=level3_n}
C {lab_pin.sym} 1740 0 0 0 {name=l75 lab=level3}
C {lab_pin.sym} 1820 -130 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 1850 -80 2 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1820 130 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1850 80 2 0 {name=l79 lab=vss}
T {4 units: L = 1.8 um stands in
for half a finger, whose
narrow-width shift would
not track the others} 2260 -470 0 0 0.2 0.2 {}
T {one finger} 2260 -330 0 0 0.2 0.2 {}
T {one finger} 2260 240 0 0 0.2 0.2 {}
T {4 units: L = 2.75 um} 2260 380 0 0 0.2 0.2 {}
N 2220 -430 2220 -500 {lab=vdd}
N 2220 -400 2250 -400 {lab=vdd}
N 2220 -300 2250 -300 {lab=vdd}
N 2250 -300 2250 -500 {lab=vdd}
N 2220 -370 2220 -330 {}
N 2220 -270 2220 -200 {lab=vhi}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=Mlvl_src2 W=2.56 L=1.8 nf=1 mult=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -400 0 0 {name=l80 lab=pgate}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -300 0 0 {name=Mlvl_hi_sw2 W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 -300 0 0 {name=l81 lab=level2_n}
N 2220 200 2220 270 {lab=vlo}
N 2220 330 2220 370 {}
N 2220 430 2220 500 {lab=vss}
N 2220 300 2250 300 {lab=vss}
N 2220 400 2250 400 {lab=vss}
N 2250 300 2250 500 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=Mlvl_lo_sw2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 300 0 0 {name=l82 lab=level2}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=Mlvl_sink2 W=2.56 L=2.75 nf=1 mult=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 400 0 0 {name=l83 lab=hold_n}
N 2100 -50 2100 50 {lab=level2_n}
N 2100 0 2140 0 {lab=level2_n}
N 2060 -80 2060 80 {lab=level2}
N 2060 0 2020 0 {lab=level2}
N 2100 -110 2100 -130 {lab=vdd}
N 2100 -80 2130 -80 {lab=vdd}
N 2100 110 2100 130 {lab=vss}
N 2100 80 2130 80 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -80 0 0 {name=Mlvl_inv_p2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2080 80 0 0 {name=Mlvl_inv_n2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 0 2 0 {name=l84 lab=level2_n}
C {lab_pin.sym} 2020 0 0 0 {name=l85 lab=level2}
C {lab_pin.sym} 2100 -130 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 2130 -80 2 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2100 130 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 2130 80 2 0 {name=l89 lab=vss}
T {2 units: L = 3.4 um} 2540 -470 0 0 0.2 0.2 {}
T {one finger} 2540 -330 0 0 0.2 0.2 {}
T {one finger} 2540 240 0 0 0.2 0.2 {}
T {2 units: L = 6.2 um} 2540 380 0 0 0.2 0.2 {}
N 2500 -430 2500 -500 {lab=vdd}
N 2500 -400 2530 -400 {lab=vdd}
N 2500 -300 2530 -300 {lab=vdd}
N 2530 -300 2530 -500 {lab=vdd}
N 2500 -370 2500 -330 {}
N 2500 -270 2500 -200 {lab=vhi}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -400 0 0 {name=Mlvl_src1 W=2.56 L=3.4 nf=1 mult=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 -400 0 0 {name=l90 lab=pgate}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 -300 0 0 {name=Mlvl_hi_sw1 W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2460 -300 0 0 {name=l91 lab=level1_n}
N 2500 200 2500 270 {lab=vlo}
N 2500 330 2500 370 {}
N 2500 430 2500 500 {lab=vss}
N 2500 300 2530 300 {lab=vss}
N 2500 400 2530 400 {lab=vss}
N 2530 300 2530 500 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2480 300 0 0 {name=Mlvl_lo_sw1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 300 0 0 {name=l92 lab=level1}
C {sky130_fd_pr/nfet_01v8.sym} 2480 400 0 0 {name=Mlvl_sink1 W=2.56 L=6.2 nf=1 mult=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 400 0 0 {name=l93 lab=hold_n}
N 2380 -50 2380 50 {lab=level1_n}
N 2380 0 2420 0 {lab=level1_n}
N 2340 -80 2340 80 {lab=level1}
N 2340 0 2300 0 {lab=level1}
N 2380 -110 2380 -130 {lab=vdd}
N 2380 -80 2410 -80 {lab=vdd}
N 2380 110 2380 130 {lab=vss}
N 2380 80 2410 80 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -80 0 0 {name=Mlvl_inv_p1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2360 80 0 0 {name=Mlvl_inv_n1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 0 2 0 {name=l94 lab=level1_n}
C {lab_pin.sym} 2300 0 0 0 {name=l95 lab=level1}
C {lab_pin.sym} 2380 -130 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 2410 -80 2 0 {name=l97 lab=vdd}
C {lab_pin.sym} 2380 130 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 2410 80 2 0 {name=l99 lab=vss}
T {1 unit: L = 6.4 um} 2820 -470 0 0 0.2 0.2 {}
T {one finger} 2820 -330 0 0 0.2 0.2 {}
T {one finger} 2820 240 0 0 0.2 0.2 {}
T {1 unit: L = 13 um} 2820 380 0 0 0.2 0.2 {}
N 2780 -430 2780 -500 {lab=vdd}
N 2780 -400 2810 -400 {lab=vdd}
N 2780 -300 2810 -300 {lab=vdd}
N 2810 -300 2810 -500 {lab=vdd}
N 2780 -370 2780 -330 {}
N 2780 -270 2780 -200 {lab=vhi}
C {sky130_fd_pr/pfet_01v8.sym} 2760 -400 0 0 {name=Mlvl_src0 W=2.56 L=6.4 nf=1 mult=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 -400 0 0 {name=l100 lab=pgate}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 -300 0 0 {name=Mlvl_hi_sw0 W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 -300 0 0 {name=l101 lab=level0_n}
N 2780 200 2780 270 {lab=vlo}
N 2780 330 2780 370 {}
N 2780 430 2780 500 {lab=vss}
N 2780 300 2810 300 {lab=vss}
N 2780 400 2810 400 {lab=vss}
N 2810 300 2810 500 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2760 300 0 0 {name=Mlvl_lo_sw0 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 300 0 0 {name=l102 lab=level0}
C {sky130_fd_pr/nfet_01v8.sym} 2760 400 0 0 {name=Mlvl_sink0 W=2.56 L=13 nf=1 mult=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 400 0 0 {name=l103 lab=hold_n}
N 2660 -50 2660 50 {lab=level0_n}
N 2660 0 2700 0 {lab=level0_n}
N 2620 -80 2620 80 {lab=level0}
N 2620 0 2580 0 {lab=level0}
N 2660 -110 2660 -130 {lab=vdd}
N 2660 -80 2690 -80 {lab=vdd}
N 2660 110 2660 130 {lab=vss}
N 2660 80 2690 80 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -80 0 0 {name=Mlvl_inv_p0 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2640 80 0 0 {name=Mlvl_inv_n0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 0 2 0 {name=l104 lab=level0_n}
C {lab_pin.sym} 2580 0 0 0 {name=l105 lab=level0}
C {lab_pin.sym} 2660 -130 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 2690 -80 2 0 {name=l107 lab=vdd}
C {lab_pin.sym} 2660 130 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 2690 80 2 0 {name=l109 lab=vss}
