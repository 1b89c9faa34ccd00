v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE} -440 -390 0 0 0.3 0.3 {}
T {BIAS STRING} 80 -390 0 0 0.3 0.3 {}
T {enable inverter} -300 -160 0 0 0.2 0.2 {}
T {160 um, so its drop is about 10 mV
and equals that of MENN} 130 -345 0 0 0.2 0.2 {}
T {the ends set vb1 and vb2 about 0.45 V
from vcm, about 0.5 k at each output} 130 -270 0 0 0.2 0.2 {}
T {RM1 is 1.1 um shorter than RM2, so vb1 + vb2
sits 20 mV below 2 vcm. That offset cancels the
pair A/B asymmetry of the running oscillator.} 130 -150 0 0 0.2 0.2 {}
T {RB is 0.27 um shorter than RT, which
keeps the string current out of vcm (tt)} 130 20 0 0 0.2 0.2 {}
T {same drop as MENP} 130 250 0 0 0.2 0.2 {}
C {iopin.sym} -560 -420 0 1 {name=p1 lab=vdd}
C {iopin.sym} -560 420 0 1 {name=p2 lab=vss}
C {ipin.sym} -560 -250 0 0 {name=p3 lab=en}
C {ipin.sym} -560 -40 0 0 {name=p4 lab=vcm}
C {opin.sym} 400 -180 0 0 {name=p5 lab=vb1}
C {opin.sym} 400 100 0 0 {name=p6 lab=vb2}
N -560 -420 60 -420 {lab=vdd}
N -560 420 60 420 {lab=vss}
N -560 -250 -400 -250 {lab=en}
N -400 -300 -400 -250 {lab=en}
N -400 -250 -400 -200 {lab=en}
N -400 -300 -380 -300 {lab=en}
N -400 -200 -380 -200 {lab=en}
N -340 -330 -340 -420 {lab=vdd}
N -340 -300 -310 -300 {lab=vdd}
N -310 -300 -310 -420 {lab=vdd}
N -340 -270 -340 -250 {lab=enb}
N -340 -250 -340 -230 {lab=enb}
N -340 -250 -120 -250 {lab=enb}
N -120 -250 -120 -330 {lab=enb}
N -120 -330 -40 -330 {lab=enb}
N -340 -170 -340 420 {lab=vss}
N -340 -200 -310 -200 {lab=vss}
N -310 -200 -310 420 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -360 -300 0 0 {name=MINVP W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -360 -200 0 0 {name=MINVN W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 0 -360 0 -420 {lab=vdd}
N 0 -330 30 -330 {lab=vdd}
N 30 -330 30 -420 {lab=vdd}
N 0 -300 0 -270 {lab=rt}
N 0 -210 0 -180 {lab=vb1}
N 0 -180 0 -150 {lab=vb1}
N 0 -180 400 -180 {lab=vb1}
N 0 -90 0 -40 {lab=vcm}
N 0 -40 0 10 {lab=vcm}
N -80 -40 0 -40 {lab=vcm}
N 0 70 0 100 {lab=vb2}
N 0 100 0 130 {lab=vb2}
N 0 100 400 100 {lab=vb2}
N 0 190 0 240 {lab=rb}
N 0 300 0 420 {lab=vss}
N 0 270 30 270 {lab=vss}
N 30 270 30 420 {lab=vss}
N -100 270 -40 270 {lab=en}
N -20 -240 -60 -240 {lab=vss}
N -60 -240 -60 -120 {lab=vss}
N -20 -120 -60 -120 {lab=vss}
N -20 40 -60 40 {lab=vss}
N -60 40 -60 160 {lab=vss}
N -20 160 -60 160 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -20 -330 0 0 {name=MENP W=160 L=0.15 nf=32 mult=1 ad=23.2 as=24.65 pd=169.28 ps=179.86 nrd=0.00181 nrs=0.00181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 -240 0 0 {name=RT W=1.41 L=3.25 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -120 0 0 {name=RM1 W=1.41 L=23 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 40 0 0 {name=RM2 W=1.41 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=RB W=1.41 L=2.98 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -20 270 0 0 {name=MENN W=40 L=0.15 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -40 0 0 {name=l1 lab=vcm}
C {lab_pin.sym} -100 270 0 0 {name=l2 lab=en}
C {lab_pin.sym} -60 -120 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -60 160 0 0 {name=l4 lab=vss}
C {lab_wire.sym} -230 -250 0 0 {name=l5 lab=enb}
C {lab_wire.sym} 0 -285 0 0 {name=l6 lab=rt}
C {lab_wire.sym} 0 215 0 0 {name=l7 lab=rb}
