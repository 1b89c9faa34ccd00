v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML divide-by-2, master and slave latches in a loop} -1700 -1060 0 0 0.4 0.4 {}
T {133 fF against about 15 fF of gate,
keeps 0.9 of the swing} -1690 -800 0 0 0.2 0.2 {}
T {about 20k, high-pass near 60 MHz,
far below 1.45 GHz} -1280 -850 0 0 0.2 0.2 {}
T {clock bias at 0.71 vdd, 35 uA,
keeps the clock pair out of triode} -1020 -940 0 0 0.2 0.2 {}
T {bias divider off with en low} -1040 -520 0 0 0.2 0.2 {}
T {minimum inverter for en_b} -1690 -420 0 0 0.2 0.2 {}
T {bias diode, same L as the tails} -1660 -270 0 0 0.2 0.2 {}
T {minimum switch, passes the diode voltage} -1060 -360 0 0 0.2 0.2 {}
T {minimum pull-down,
tails off with en low} -1080 -160 0 0 0.2 0.2 {}
T {7x the diode, 350 uA a latch} -480 -220 0 0 0.2 0.2 {}
T {about 1.5k, 0.5 V swing at 350 uA} -700 -830 0 0 0.2 0.2 {}
T {sense pair, 8 um for gain above 1 at 350 uA} -780 -620 0 0 0.2 0.2 {}
T {hold pair, 8 um holds the full swing} -320 -620 0 0 0.2 0.2 {}
T {clock pair, 8 um steers 350 uA with 0.5 Vppd} -400 -430 0 0 0.2 0.2 {}
T {slave latch, sized as the master} 320 -620 0 0 0.2 0.2 {}
T {reset takes the master tail into master_p,
4 um at vdd lifts the tail above the clock gates} 180 -520 0 0 0.2 0.2 {}
T {reset takes the slave tail into outp,
sized as the master's} 1240 -460 0 0 0.2 0.2 {}
N -1700 -960 1060 -960 {lab=vdd}
N -1700 -100 600 -100 {lab=vss}
N -1700 -860 -1530 -860 {lab=clkp}
N -1470 -860 -1260 -860 {lab=clock_gate_p}
N -1380 -860 -1380 -830 {lab=clock_gate_p}
N -1380 -770 -1300 -770 {lab=clock_bias}
N -1300 -770 -1060 -770 {lab=clock_bias}
N -1300 -710 -1300 -680 {lab=clock_gate_n}
N -1700 -680 -1530 -680 {lab=clkn}
N -1470 -680 -1260 -680 {lab=clock_gate_n}
N -1060 -960 -1060 -930 {lab=vdd}
N -1060 -870 -1060 -740 {lab=clock_bias}
N -1060 -680 -1060 -630 {lab=clock_bias_foot}
N -1060 -570 -1060 -540 {lab=vss}
N -1060 -600 -950 -600 {lab=vss}
N -950 -600 -950 -540 {lab=vss}
N -950 -540 -1060 -540 {lab=vss}
N -1700 -480 -1520 -480 {lab=en}
N -1520 -540 -1520 -440 {lab=en}
N -1480 -510 -1480 -470 {lab=en_b}
N -1480 -490 -1400 -490 {lab=en_b}
N -1480 -570 -1480 -600 {lab=vdd}
N -1480 -540 -1370 -540 {lab=vdd}
N -1370 -540 -1370 -600 {lab=vdd}
N -1370 -600 -1480 -600 {lab=vdd}
N -1480 -410 -1480 -380 {lab=vss}
N -1480 -440 -1370 -440 {lab=vss}
N -1370 -440 -1370 -380 {lab=vss}
N -1370 -380 -1480 -380 {lab=vss}
N -1700 -320 -1090 -320 {lab=ib_div}
N -1320 -320 -1320 -300 {lab=ib_div}
N -1360 -320 -1360 -270 {lab=ib_div}
N -1320 -240 -1320 -100 {lab=vss}
N -1320 -270 -1210 -270 {lab=vss}
N -1210 -270 -1210 -100 {lab=vss}
N -1090 -290 -980 -290 {lab=vss}
N -1090 -260 -1090 -240 {lab=tail_bias}
N -1090 -240 -650 -240 {lab=tail_bias}
N -900 -240 -900 -220 {lab=tail_bias}
N -900 -160 -900 -100 {lab=vss}
N -900 -190 -790 -190 {lab=vss}
N -790 -190 -790 -100 {lab=vss}
N -800 -960 -800 -910 {lab=vdd}
N -800 -850 -800 -710 {lab=master_n}
N -800 -770 -500 -770 {lab=master_n}
N -500 -770 -500 -710 {lab=master_n}
N -40 -960 -40 -910 {lab=vdd}
N -40 -850 -40 -710 {lab=master_p}
N -40 -770 -340 -770 {lab=master_p}
N -340 -770 -340 -710 {lab=master_p}
N -460 -680 -380 -740 {lab=master_p}
N -380 -740 -340 -740 {lab=master_p}
N -380 -680 -460 -740 {lab=master_n}
N -460 -740 -500 -740 {lab=master_n}
N -800 -680 -910 -680 {lab=vss}
N -500 -680 -610 -680 {lab=vss}
N -340 -680 -230 -680 {lab=vss}
N -40 -680 70 -680 {lab=vss}
N -500 -650 -500 -600 {lab=master_hold}
N -340 -650 -340 -600 {lab=master_hold}
N -500 -600 -340 -600 {lab=master_hold}
N -420 -600 -420 -500 {lab=master_hold}
N -800 -650 -800 -500 {lab=master_sense}
N -40 -650 -40 -560 {lab=master_sense}
N -800 -560 -40 -560 {lab=master_sense}
N -800 -470 -910 -470 {lab=vss}
N -420 -470 -530 -470 {lab=vss}
N -800 -440 -800 -390 {lab=master_tail}
N -420 -440 -420 -390 {lab=master_tail}
N -800 -390 -420 -390 {lab=master_tail}
N -610 -390 -610 -270 {lab=master_tail}
N -610 -240 -500 -240 {lab=vss}
N -500 -240 -500 -100 {lab=vss}
N -610 -210 -610 -100 {lab=vss}
N 300 -960 300 -910 {lab=vdd}
N 300 -850 300 -710 {lab=outn}
N 300 -770 600 -770 {lab=outn}
N 600 -770 600 -710 {lab=outn}
N 1060 -960 1060 -910 {lab=vdd}
N 1060 -850 1060 -710 {lab=outp}
N 1060 -770 760 -770 {lab=outp}
N 760 -770 760 -710 {lab=outp}
N 640 -680 720 -740 {lab=outp}
N 720 -740 760 -740 {lab=outp}
N 720 -680 640 -740 {lab=outn}
N 640 -740 600 -740 {lab=outn}
N 300 -680 190 -680 {lab=vss}
N 600 -680 490 -680 {lab=vss}
N 760 -680 870 -680 {lab=vss}
N 1060 -680 1170 -680 {lab=vss}
N 600 -650 600 -600 {lab=slave_hold}
N 760 -650 760 -600 {lab=slave_hold}
N 600 -600 760 -600 {lab=slave_hold}
N 680 -600 680 -500 {lab=slave_hold}
N 300 -650 300 -500 {lab=slave_sense}
N 1060 -650 1060 -560 {lab=slave_sense}
N 300 -560 1060 -560 {lab=slave_sense}
N 300 -470 190 -470 {lab=vss}
N 680 -470 570 -470 {lab=vss}
N 300 -440 300 -390 {lab=slave_tail}
N 680 -440 680 -390 {lab=slave_tail}
N 300 -390 680 -390 {lab=slave_tail}
N 490 -390 490 -270 {lab=slave_tail}
N 490 -240 600 -240 {lab=vss}
N 600 -240 600 -100 {lab=vss}
N 490 -210 490 -100 {lab=vss}
N 1060 -840 1300 -840 {lab=outp}
N 300 -800 1300 -800 {lab=outn}
N -40 -770 120 -770 {lab=master_p}
N 120 -770 120 -530 {lab=master_p}
N 120 -470 120 -390 {lab=master_tail}
N 120 -390 -420 -390 {lab=master_tail}
N 120 -500 40 -500 {lab=vss}
N 1060 -770 1220 -770 {lab=outp}
N 1220 -770 1220 -530 {lab=outp}
N 1220 -470 1220 -390 {lab=slave_tail}
N 1220 -390 680 -390 {lab=slave_tail}
N 1220 -500 1300 -500 {lab=vss}
C {iopin.sym} -1700 -960 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1700 -100 0 1 {name=p2 lab=vss}
C {ipin.sym} -1700 -480 0 0 {name=p3 lab=en}
C {ipin.sym} -1700 -400 0 0 {name=p9 lab=reset}
C {ipin.sym} -1700 -860 0 0 {name=p4 lab=clkp}
C {ipin.sym} -1700 -680 0 0 {name=p5 lab=clkn}
C {opin.sym} 1300 -840 0 0 {name=p6 lab=outp}
C {opin.sym} 1300 -800 0 0 {name=p7 lab=outn}
C {iopin.sym} -1700 -320 0 1 {name=p8 lab=ib_div}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1500 -860 3 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1500 -680 3 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} -1260 -860 0 1 {name=l1 lab=clock_gate_p}
C {lab_pin.sym} -1260 -680 0 1 {name=l2 lab=clock_gate_n}
C {sky130_fd_pr/res_high_po.sym} -1380 -800 2 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1360 -800 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -1300 -740 0 0 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1320 -740 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -1060 -900 0 0 {name=R3 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1080 -900 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -1060 -710 0 0 {name=R4 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1080 -710 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1080 -600 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1100 -600 0 0 {name=l7 lab=en}
C {lab_pin.sym} -1060 -540 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1500 -540 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1480 -600 0 0 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1500 -440 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1480 -380 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -1400 -490 0 1 {name=l11 lab=en_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1340 -270 0 0 {name=M1 W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1110 -290 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1130 -290 0 0 {name=l12 lab=en}
C {lab_pin.sym} -980 -290 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -920 -190 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -940 -190 0 0 {name=l14 lab=en_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -630 -240 0 0 {name=M6 W=7 L=0.3 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 470 -240 0 0 {name=M7 W=7 L=0.3 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 450 -240 0 0 {name=l15 lab=tail_bias}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -780 -470 0 1 {name=M9 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -760 -470 0 1 {name=l16 lab=clock_gate_p}
C {lab_pin.sym} -910 -470 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -470 0 1 {name=M10 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -470 0 1 {name=l18 lab=clock_gate_n}
C {lab_pin.sym} -530 -470 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -780 -680 0 1 {name=M11 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -760 -680 0 1 {name=l20 lab=outn}
C {lab_pin.sym} -910 -680 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -60 -680 0 0 {name=M12 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -680 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 70 -680 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -480 -680 0 1 {name=M13 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -610 -680 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -360 -680 0 0 {name=M14 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -230 -680 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -40 -880 0 0 {name=R5 W=0.69 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -60 -880 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -800 -880 0 0 {name=R6 W=0.69 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -820 -880 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -470 0 1 {name=M15 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -470 0 1 {name=l28 lab=clock_gate_n}
C {lab_pin.sym} 190 -470 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -470 0 1 {name=M16 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -470 0 1 {name=l30 lab=clock_gate_p}
C {lab_pin.sym} 570 -470 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -680 0 1 {name=M17 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -680 0 1 {name=l32 lab=master_p}
C {lab_pin.sym} 190 -680 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -680 0 0 {name=M18 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -680 0 0 {name=l34 lab=master_n}
C {lab_pin.sym} 1170 -680 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -680 0 1 {name=M19 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 490 -680 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 -680 0 0 {name=M20 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 -680 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1060 -880 0 0 {name=R7 W=0.69 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -880 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -880 0 0 {name=R8 W=0.69 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 -880 0 0 {name=l39 lab=vss}
C {lab_wire.sym} -1200 -770 0 0 {name=l40 lab=clock_bias}
C {lab_wire.sym} -760 -240 0 0 {name=l41 lab=tail_bias}
C {lab_wire.sym} -680 -770 0 0 {name=l42 lab=master_n}
C {lab_wire.sym} -240 -770 0 0 {name=l43 lab=master_p}
C {lab_wire.sym} -600 -560 0 0 {name=l44 lab=master_sense}
C {lab_wire.sym} -350 -600 0 0 {name=l45 lab=master_hold}
C {lab_wire.sym} -760 -390 0 0 {name=l46 lab=master_tail}
C {lab_wire.sym} 400 -560 0 0 {name=l47 lab=slave_sense}
C {lab_wire.sym} 750 -600 0 0 {name=l48 lab=slave_hold}
C {lab_wire.sym} 340 -390 0 0 {name=l49 lab=slave_tail}
C {lab_wire.sym} -1060 -650 0 0 {name=l50 lab=clock_bias_foot}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -500 0 1 {name=M21 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 160 -500 0 1 {name=l51 lab=reset}
C {lab_pin.sym} 40 -500 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -500 0 0 {name=M22 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 -500 0 0 {name=l53 lab=reset}
C {lab_pin.sym} 1300 -500 0 1 {name=l54 lab=vss}
