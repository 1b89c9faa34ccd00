v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static divide-by-2} -320 -240 0 0 0.4 0.4 {}
T {toggle flop, Q_N back to D} -60 40 0 0 0.2 0.2 {}
T {out taken from Q_N, so the stage is 1 in reset} 140 20 0 0 0.2 0.2 {}
T {vdd and vss reach the cell through its VPWR, VPB, VGND and VNB attributes} -320 -190 0 0 0.2 0.2 {}
N -320 -20 -90 -20 {lab=clk}
N -320 140 -170 140 {lab=rst_n}
N -170 20 -170 140 {lab=rst_n}
N -170 20 -90 20 {lab=rst_n}
N 90 0 320 0 {lab=out}
N 130 0 130 80 {lab=out}
N -130 80 130 80 {lab=out}
N -130 0 -130 80 {lab=out}
N -130 0 -90 0 {lab=out}
C {iopin.sym} -320 -140 0 1 {name=p1 lab=vdd}
C {iopin.sym} -320 200 0 1 {name=p2 lab=vss}
C {ipin.sym} -320 140 0 0 {name=p3 lab=rst_n}
C {ipin.sym} -320 -20 0 0 {name=p4 lab=clk}
C {opin.sym} 320 0 0 0 {name=p5 lab=out}
C {sky130_stdcells/dfrbp_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {noconn.sym} 90 -20 2 0 {name=l1}
C {lab_wire.sym} 40 80 0 0 {name=l2 lab=out}
