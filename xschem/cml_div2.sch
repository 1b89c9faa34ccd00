v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {bias diode, same L as the tails} 40 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib_div}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_div}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum switch, passes the diode voltage} 740 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=ib_div}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 720 30 0 0 {name=l7 lab=tail_bias}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum pull-down, tails off with en low} 1440 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 lab=tail_bias}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=en_b}
C {lab_pin.sym} 1420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter for en_b} 2140 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 0 {name=l13 lab=en_b}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 2120 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter for en_b} 2840 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 30 0 0 {name=l17 lab=en_b}
C {lab_pin.sym} 2780 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 2820 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 2820 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M6 W=7 L=0.3 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {7x the diode, 350 uA a latch} 40 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=master_tail}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=tail_bias}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 300 0 0 {name=M7 W=7 L=0.3 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {7x the diode, 350 uA a latch} 740 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 270 0 0 {name=l25 lab=slave_tail}
C {lab_pin.sym} 680 300 0 0 {name=l26 lab=tail_bias}
C {lab_pin.sym} 720 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 720 300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {133 fF against about 15 fF of gate, keeps 0.9 of the swing} 1440 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 270 0 0 {name=l29 lab=clkp}
C {lab_pin.sym} 1400 330 0 0 {name=l30 lab=clock_gate_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 300 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {133 fF against about 15 fF of gate, keeps 0.9 of the swing} 2140 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 270 0 0 {name=l31 lab=clkn}
C {lab_pin.sym} 2100 330 0 0 {name=l32 lab=clock_gate_n}
C {sky130_fd_pr/res_high_po.sym} 2800 300 0 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {about 20k, high-pass near 60 MHz, far below 1.45 GHz} 2840 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 2800 270 0 0 {name=l33 lab=clock_bias}
C {lab_pin.sym} 2800 330 0 0 {name=l34 lab=clock_gate_p}
C {lab_pin.sym} 2780 300 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {about 20k, high-pass near 60 MHz, far below 1.45 GHz} 40 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 0 {name=l36 lab=clock_bias}
C {lab_pin.sym} 0 630 0 0 {name=l37 lab=clock_gate_n}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 600 0 0 {name=R3 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
T {clock bias at 0.71 vdd, 35 uA, keeps the clock pair out of triode} 740 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 570 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 700 630 0 0 {name=l40 lab=clock_bias}
C {lab_pin.sym} 680 600 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 600 0 0 {name=R4 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
T {clock bias at 0.71 vdd, 35 uA, keeps the clock pair out of triode} 1440 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 570 0 0 {name=l42 lab=clock_bias}
C {lab_pin.sym} 1400 630 0 0 {name=l43 lab=clock_bias_foot}
C {lab_pin.sym} 1380 600 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bias divider off with en low} 2140 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 570 0 0 {name=l45 lab=clock_bias_foot}
C {lab_pin.sym} 2080 600 0 0 {name=l46 lab=en}
C {lab_pin.sym} 2120 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2120 600 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 600 0 0 {name=M9 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {clock pair, 8 um steers 350 uA with 0.5 Vppd} 2840 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 570 0 0 {name=l49 lab=master_sense}
C {lab_pin.sym} 2780 600 0 0 {name=l50 lab=clock_gate_p}
C {lab_pin.sym} 2820 630 0 0 {name=l51 lab=master_tail}
C {lab_pin.sym} 2820 600 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=M10 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {clock pair, 8 um steers 350 uA with 0.5 Vppd} 40 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l53 lab=master_hold}
C {lab_pin.sym} -20 900 0 0 {name=l54 lab=clock_gate_n}
C {lab_pin.sym} 20 930 0 0 {name=l55 lab=master_tail}
C {lab_pin.sym} 20 900 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 900 0 0 {name=M11 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {sense pair, 8 um for gain above 1 at 350 uA} 740 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 870 0 0 {name=l57 lab=master_n}
C {lab_pin.sym} 680 900 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 720 930 0 0 {name=l59 lab=master_sense}
C {lab_pin.sym} 720 900 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 900 0 0 {name=M12 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {sense pair, 8 um for gain above 1 at 350 uA} 1440 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 870 0 0 {name=l61 lab=master_p}
C {lab_pin.sym} 1380 900 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 1420 930 0 0 {name=l63 lab=master_sense}
C {lab_pin.sym} 1420 900 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 900 0 0 {name=M13 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {hold pair, 8 um holds the full swing} 2140 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 870 0 0 {name=l65 lab=master_n}
C {lab_pin.sym} 2080 900 0 0 {name=l66 lab=master_p}
C {lab_pin.sym} 2120 930 0 0 {name=l67 lab=master_hold}
C {lab_pin.sym} 2120 900 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 900 0 0 {name=M14 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {hold pair, 8 um holds the full swing} 2840 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 870 0 0 {name=l69 lab=master_p}
C {lab_pin.sym} 2780 900 0 0 {name=l70 lab=master_n}
C {lab_pin.sym} 2820 930 0 0 {name=l71 lab=master_hold}
C {lab_pin.sym} 2820 900 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R5 W=0.69 L=2 model=res_high_po spiceprefix=X mult=1}
T {about 1.5k, 0.5 V swing at 350 uA} 40 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1170 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 0 1230 0 0 {name=l74 lab=master_p}
C {lab_pin.sym} -20 1200 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 1200 0 0 {name=R6 W=0.69 L=2 model=res_high_po spiceprefix=X mult=1}
T {about 1.5k, 0.5 V swing at 350 uA} 740 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 1170 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 700 1230 0 0 {name=l77 lab=master_n}
C {lab_pin.sym} 680 1200 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1200 0 0 {name=M15 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {clock pair, 8 um steers 350 uA with 0.5 Vppd} 1440 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1170 0 0 {name=l79 lab=slave_sense}
C {lab_pin.sym} 1380 1200 0 0 {name=l80 lab=clock_gate_n}
C {lab_pin.sym} 1420 1230 0 0 {name=l81 lab=slave_tail}
C {lab_pin.sym} 1420 1200 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1200 0 0 {name=M16 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {clock pair, 8 um steers 350 uA with 0.5 Vppd} 2140 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1170 0 0 {name=l83 lab=slave_hold}
C {lab_pin.sym} 2080 1200 0 0 {name=l84 lab=clock_gate_p}
C {lab_pin.sym} 2120 1230 0 0 {name=l85 lab=slave_tail}
C {lab_pin.sym} 2120 1200 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1200 0 0 {name=M17 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {sense pair, 8 um for gain above 1 at 350 uA} 2840 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1170 0 0 {name=l87 lab=outn}
C {lab_pin.sym} 2780 1200 0 0 {name=l88 lab=master_p}
C {lab_pin.sym} 2820 1230 0 0 {name=l89 lab=slave_sense}
C {lab_pin.sym} 2820 1200 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=M18 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {sense pair, 8 um for gain above 1 at 350 uA} 40 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1470 0 0 {name=l91 lab=outp}
C {lab_pin.sym} -20 1500 0 0 {name=l92 lab=master_n}
C {lab_pin.sym} 20 1530 0 0 {name=l93 lab=slave_sense}
C {lab_pin.sym} 20 1500 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1500 0 0 {name=M19 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {hold pair, 8 um holds the full swing} 740 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1470 0 0 {name=l95 lab=outn}
C {lab_pin.sym} 680 1500 0 0 {name=l96 lab=outp}
C {lab_pin.sym} 720 1530 0 0 {name=l97 lab=slave_hold}
C {lab_pin.sym} 720 1500 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1500 0 0 {name=M20 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {hold pair, 8 um holds the full swing} 1440 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1470 0 0 {name=l99 lab=outp}
C {lab_pin.sym} 1380 1500 0 0 {name=l100 lab=outn}
C {lab_pin.sym} 1420 1530 0 0 {name=l101 lab=slave_hold}
C {lab_pin.sym} 1420 1500 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 1500 0 0 {name=R7 W=0.69 L=2 model=res_high_po spiceprefix=X mult=1}
T {about 1.5k, 0.5 V swing at 350 uA} 2140 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 1470 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 2100 1530 0 0 {name=l104 lab=outp}
C {lab_pin.sym} 2080 1500 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2800 1500 0 0 {name=R8 W=0.69 L=2 model=res_high_po spiceprefix=X mult=1}
T {about 1.5k, 0.5 V swing at 350 uA} 2840 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 2800 1470 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 2800 1530 0 0 {name=l107 lab=outn}
C {lab_pin.sym} 2780 1500 0 0 {name=l108 lab=vss}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=clkp}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=clkn}
C {opin.sym} -400 -200 0 0 {name=p6 lab=outp}
C {opin.sym} -400 -160 0 0 {name=p7 lab=outn}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=ib_div}
