v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {opin.sym} -400 120 0 0 {name=p4 lab=ib_cp}
C {opin.sym} -400 160 0 0 {name=p5 lab=ib_vco_i}
C {opin.sym} -400 200 0 0 {name=p6 lab=ib_vco_q}
C {opin.sym} -400 240 0 0 {name=p7 lab=ib_buf_i}
C {opin.sym} -400 280 0 0 {name=p8 lab=ib_buf_q}
C {opin.sym} -400 320 0 0 {name=p9 lab=ib_dbuf_i}
C {opin.sym} -400 360 0 0 {name=p10 lab=ib_dbuf_q}
C {opin.sym} -400 400 0 0 {name=p11 lab=ib_div1}
C {opin.sym} -400 440 0 0 {name=p12 lab=ib_div2}
C {opin.sym} -400 480 0 0 {name=p13 lab=ib_div3}
C {opin.sym} -400 520 0 0 {name=p14 lab=ib_c2c}
C {opin.sym} -400 560 0 0 {name=p15 lab=vcm}
C {opin.sym} -400 600 0 0 {name=p16 lab=vhi}
C {opin.sym} -400 640 0 0 {name=p17 lab=vlo}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Men_n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=en_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=Men_p W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l5 lab=en_n}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Mref_vgs W=16 L=1 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=ref_b}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=ref_a}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vss}
T {its Vgs sits across the resistor} 1030 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mref_follow W=8 L=1 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=pgate}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=ref_b}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=ref_a}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=Rref1 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l17 lab=ref_a}
C {lab_pin.sym} 2000 30 0 0 {name=l18 lab=ref_r1}
C {lab_pin.sym} 1980 0 0 0 {name=l19 lab=vss}
T {same unit as the filter R1, so the pump current tracks 1/R1} 2030 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 0 0 0 {name=Rref2 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 -30 0 0 {name=l20 lab=ref_r1}
C {lab_pin.sym} 2500 30 0 0 {name=l21 lab=ref_r2}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 0 0 0 {name=Rref3 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 -30 0 0 {name=l23 lab=ref_r2}
C {lab_pin.sym} 3000 30 0 0 {name=l24 lab=ref_r3}
C {lab_pin.sym} 2980 0 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3500 0 0 0 {name=Rref4 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 -30 0 0 {name=l26 lab=ref_r3}
C {lab_pin.sym} 3500 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 3480 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Mref_diode W=16 L=1 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l29 lab=pgate}
C {lab_pin.sym} -20 400 0 0 {name=l30 lab=pgate}
C {lab_pin.sym} 20 370 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=Mref_mirror W=16 L=1 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 430 0 0 {name=l33 lab=ref_b}
C {lab_pin.sym} 480 400 0 0 {name=l34 lab=pgate}
C {lab_pin.sym} 520 370 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 520 400 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=Mstart_pull W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=l37 lab=start}
C {lab_pin.sym} 980 400 0 0 {name=l38 lab=en_n}
C {lab_pin.sym} 1020 370 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l40 lab=vdd}
T {weak pull-up, a few uA} 1030 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=Mstart_sense W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l41 lab=start}
C {lab_pin.sym} 1480 400 0 0 {name=l42 lab=ref_b}
C {lab_pin.sym} 1520 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l44 lab=vss}
T {turns the kick off once the cell conducts} 1530 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=Mstart_kick W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l45 lab=pgate}
C {lab_pin.sym} 1980 400 0 0 {name=l46 lab=start}
C {lab_pin.sym} 2020 430 0 0 {name=l47 lab=ref_a}
C {lab_pin.sym} 2020 400 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 400 0 0 {name=Moff_pgate W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 430 0 0 {name=l49 lab=pgate}
C {lab_pin.sym} 2480 400 0 0 {name=l50 lab=en}
C {lab_pin.sym} 2520 370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 2520 400 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=Moff_refb W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 370 0 0 {name=l53 lab=ref_b}
C {lab_pin.sym} 2980 400 0 0 {name=l54 lab=en_n}
C {lab_pin.sym} 3020 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 3020 400 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 400 0 0 {name=Moff_start W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 370 0 0 {name=l57 lab=start}
C {lab_pin.sym} 3480 400 0 0 {name=l58 lab=en_n}
C {lab_pin.sym} 3520 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 3520 400 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=Mout_ib_cp W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l61 lab=ib_cp}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=pgate}
C {lab_pin.sym} 20 770 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l64 lab=vdd}
T {50 uA, L = 1 um for output resistance and low flicker} 30 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=Mout_ib_vco_i W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 830 0 0 {name=l65 lab=ib_vco_i}
C {lab_pin.sym} 480 800 0 0 {name=l66 lab=pgate}
C {lab_pin.sym} 520 770 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 520 800 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=Mout_ib_vco_q W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l69 lab=ib_vco_q}
C {lab_pin.sym} 980 800 0 0 {name=l70 lab=pgate}
C {lab_pin.sym} 1020 770 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=Mout_ib_buf_i W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 830 0 0 {name=l73 lab=ib_buf_i}
C {lab_pin.sym} 1480 800 0 0 {name=l74 lab=pgate}
C {lab_pin.sym} 1520 770 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1520 800 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=Mout_ib_buf_q W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 830 0 0 {name=l77 lab=ib_buf_q}
C {lab_pin.sym} 1980 800 0 0 {name=l78 lab=pgate}
C {lab_pin.sym} 2020 770 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 2020 800 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 800 0 0 {name=Mout_ib_dbuf_i W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 830 0 0 {name=l81 lab=ib_dbuf_i}
C {lab_pin.sym} 2480 800 0 0 {name=l82 lab=pgate}
C {lab_pin.sym} 2520 770 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2520 800 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 800 0 0 {name=Mout_ib_dbuf_q W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 830 0 0 {name=l85 lab=ib_dbuf_q}
C {lab_pin.sym} 2980 800 0 0 {name=l86 lab=pgate}
C {lab_pin.sym} 3020 770 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 3020 800 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3500 800 0 0 {name=Mout_ib_div1 W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 830 0 0 {name=l89 lab=ib_div1}
C {lab_pin.sym} 3480 800 0 0 {name=l90 lab=pgate}
C {lab_pin.sym} 3520 770 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 3520 800 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Mout_ib_div2 W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l93 lab=ib_div2}
C {lab_pin.sym} -20 1200 0 0 {name=l94 lab=pgate}
C {lab_pin.sym} 20 1170 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=Mout_ib_div3 W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1230 0 0 {name=l97 lab=ib_div3}
C {lab_pin.sym} 480 1200 0 0 {name=l98 lab=pgate}
C {lab_pin.sym} 520 1170 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 520 1200 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=Mout_ib_c2c W=20 L=1 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 0 {name=l101 lab=ib_c2c}
C {lab_pin.sym} 980 1200 0 0 {name=l102 lab=pgate}
C {lab_pin.sym} 1020 1170 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1500 1200 0 0 {name=Rlad1 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1170 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1500 1230 0 0 {name=l106 lab=lad1}
C {lab_pin.sym} 1480 1200 0 0 {name=l107 lab=vss}
T {twelve equal units, vhi and vlo one unit either side of vcm} 1530 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=Rlad2 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l108 lab=lad1}
C {lab_pin.sym} 2000 1230 0 0 {name=l109 lab=lad2}
C {lab_pin.sym} 1980 1200 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 1200 0 0 {name=Rlad3 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 1170 0 0 {name=l111 lab=lad2}
C {lab_pin.sym} 2500 1230 0 0 {name=l112 lab=lad3}
C {lab_pin.sym} 2480 1200 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 1200 0 0 {name=Rlad4 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 1170 0 0 {name=l114 lab=lad3}
C {lab_pin.sym} 3000 1230 0 0 {name=l115 lab=lad4}
C {lab_pin.sym} 2980 1200 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3500 1200 0 0 {name=Rlad5 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 1170 0 0 {name=l117 lab=lad4}
C {lab_pin.sym} 3500 1230 0 0 {name=l118 lab=vhi}
C {lab_pin.sym} 3480 1200 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=Rlad6 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1570 0 0 {name=l120 lab=vhi}
C {lab_pin.sym} 0 1630 0 0 {name=l121 lab=vcm}
C {lab_pin.sym} -20 1600 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 1600 0 0 {name=Rlad7 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 1570 0 0 {name=l123 lab=vcm}
C {lab_pin.sym} 500 1630 0 0 {name=l124 lab=vlo}
C {lab_pin.sym} 480 1600 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 1600 0 0 {name=Rlad8 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1570 0 0 {name=l126 lab=vlo}
C {lab_pin.sym} 1000 1630 0 0 {name=l127 lab=lad5}
C {lab_pin.sym} 980 1600 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 1600 0 0 {name=Rlad9 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1570 0 0 {name=l129 lab=lad5}
C {lab_pin.sym} 1500 1630 0 0 {name=l130 lab=lad6}
C {lab_pin.sym} 1480 1600 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 1600 0 0 {name=Rlad10 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1570 0 0 {name=l132 lab=lad6}
C {lab_pin.sym} 2000 1630 0 0 {name=l133 lab=lad7}
C {lab_pin.sym} 1980 1600 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 1600 0 0 {name=Rlad11 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 1570 0 0 {name=l135 lab=lad7}
C {lab_pin.sym} 2500 1630 0 0 {name=l136 lab=lad8}
C {lab_pin.sym} 2480 1600 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 1600 0 0 {name=Rlad12 W=1.41 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 1570 0 0 {name=l138 lab=lad8}
C {lab_pin.sym} 3000 1630 0 0 {name=l139 lab=lad_bot}
C {lab_pin.sym} 2980 1600 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1600 0 0 {name=Mlad_sw W=16 L=0.15 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1570 0 0 {name=l141 lab=lad_bot}
C {lab_pin.sym} 3480 1600 0 0 {name=l142 lab=en}
C {lab_pin.sym} 3520 1630 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 3520 1600 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 0 0 {name=Cdec_vhi model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l145 lab=vhi}
C {lab_pin.sym} 0 2030 0 0 {name=l146 lab=vss}
T {decoupling, about 1.8 pF} 30 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 2000 0 0 {name=Cdec_vcm model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 1970 0 0 {name=l147 lab=vcm}
C {lab_pin.sym} 500 2030 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2000 0 0 {name=Cdec_vlo model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1970 0 0 {name=l149 lab=vlo}
C {lab_pin.sym} 1000 2030 0 0 {name=l150 lab=vss}
