v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_stdcells/dfrbp_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {toggle flop, Q_N back to D} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=out_b}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=rst_n}
C {lab_pin.sym} 90 -20 0 0 {name=l4 lab=out}
C {lab_pin.sym} 90 0 0 0 {name=l5 lab=out_b}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=rst_n}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=clk}
C {opin.sym} -400 -240 0 0 {name=p5 lab=out}
