qvco tuning points b4_vdm0_610_cmp0_000_x10
.include header.spice
.include netlist.spice
.include ROOT/spice/coil.spice
.include ROOT/spice/qvco.spice

* SUPPLY AND CONTROLS
* The pump's common-mode feedback holds the lines at the bias leaf's vcm, which sits a few mV
* below vdd/2, so the control sources follow vcm as the pump would.
vsupply vdd 0 {vdd}
ven en 0 {vdd}
bctp vctp 0 v=v(vcm)+v(line_p)
bctn vctn 0 v=v(vcm)+v(line_n)
vline_p line_p 0 0
vline_n line_n 0 0
bband0 band0 0 v=v(vdd)*v(bit0)
bband1 band1 0 v=v(vdd)*v(bit1)
bband2 band2 0 v=v(vdd)*v(bit2)
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0

* BIAS AND ITS OTHER LOADS
xbias vdd 0 en ib_cp ib_vco_i ib_vco_q ib_buf_i ib_buf_q ib_dbuf_i ib_dbuf_q ib_div1 ib_div2 ib_div3
+ ib_c2c vcm vhi vlo 0 0 0 0 0 0 vdd bias
xsink1 ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xsink2 ib_div1 ib_div1 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xsink3 ib_div2 ib_div2 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xsink4 ib_div3 ib_div3 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xsink5 ib_c2c ib_c2c 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* OSCILLATOR AND LOADS
xq vdd 0 en en en en vcm vctp vctn band0 band1 band2 ib_vco_i ib_vco_q ib_buf_i ib_buf_q ib_dbuf_i ib_dbuf_q
+ out_ip out_in out_qp out_qn div_p div_n qvco
cload_ip out_ip 0 150f
cload_in out_in 0 150f
cload_qp out_qp 0 150f
cload_qn out_qn 0 150f
cload_dp div_p 0 18f
cload_dn div_n 0 18f

* START WITH Q LEADING I
* ngspice flattens the tank nodes to xq.ip and so on, so these stimulus sources reach them.
* The burst drives Q a quarter period ahead of I for 1 ns and then stops.
.param fkick=3.2e+09 tkick=1e-09 akick=4m
bkick_i xq.in xq.ip i={akick}*sin(2*pi*fkick*time)*(time<tkick)
bkick_q xq.qn xq.qp i={akick}*cos(2*pi*fkick*time)*(time<tkick)

* Direct Newton and gmin stepping can both overflow the varactor model's cosh at the operating
* point (ff, vd = +0.33 V), so the operating point is found by source stepping alone.
.options method=trap noopiter gminsteps=0
.control
set num_threads=1
alter vline_p dc = -0.305
alter vline_n dc = 0.305
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 1
tran 5e-12 1.2e-08 0 5e-12
wrdata b4_vdm0_610_cmp0_000.txt v(xq.ip)-v(xq.in) v(xq.qp)-v(xq.qn)
destroy all
alter vline_p dc = -0.255
alter vline_n dc = 0.255
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 1
tran 5e-12 1.2e-08 0 5e-12
wrdata b4_vdm0_510_cmp0_000.txt v(xq.ip)-v(xq.in) v(xq.qp)-v(xq.qn)
destroy all
alter vline_p dc = -0.165
alter vline_n dc = 0.165
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 1
tran 5e-12 1.2e-08 0 5e-12
wrdata b4_vdm0_330_cmp0_000.txt v(xq.ip)-v(xq.in) v(xq.qp)-v(xq.qn)
destroy all
alter vline_p dc = -0.115
alter vline_n dc = 0.115
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 1
tran 5e-12 1.2e-08 0 5e-12
wrdata b4_vdm0_230_cmp0_000.txt v(xq.ip)-v(xq.in) v(xq.qp)-v(xq.qn)
destroy all
alter vline_p dc = -0.025
alter vline_n dc = 0.025
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 1
tran 5e-12 1.2e-08 0 5e-12
wrdata b4_vdm0_050_cmp0_000.txt v(xq.ip)-v(xq.in) v(xq.qp)-v(xq.qn)
destroy all
alter vline_p dc = 0.025
alter vline_n dc = -0.025
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 1
tran 5e-12 1.2e-08 0 5e-12
wrdata b4_vdp0_050_cmp0_000.txt v(xq.ip)-v(xq.in) v(xq.qp)-v(xq.qn)
destroy all
alter vline_p dc = 0.115
alter vline_n dc = -0.115
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 1
tran 5e-12 1.2e-08 0 5e-12
wrdata b4_vdp0_230_cmp0_000.txt v(xq.ip)-v(xq.in) v(xq.qp)-v(xq.qn)
destroy all
alter vline_p dc = 0.165
alter vline_n dc = -0.165
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 1
tran 5e-12 1.2e-08 0 5e-12
wrdata b4_vdp0_330_cmp0_000.txt v(xq.ip)-v(xq.in) v(xq.qp)-v(xq.qn)
destroy all
alter vline_p dc = 0.255
alter vline_n dc = -0.255
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 1
tran 5e-12 1.2e-08 0 5e-12
wrdata b4_vdp0_510_cmp0_000.txt v(xq.ip)-v(xq.in) v(xq.qp)-v(xq.qn)
destroy all
alter vline_p dc = 0.305
alter vline_n dc = -0.305
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 1
tran 5e-12 1.2e-08 0 5e-12
wrdata b4_vdp0_610_cmp0_000.txt v(xq.ip)-v(xq.in) v(xq.qp)-v(xq.qn)
destroy all
rusage all
.endc
.end
