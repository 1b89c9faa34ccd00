qvco common-mode run b4_common_mode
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
vline_p line_p 0 pwl(0 -0.33 4.3e-08 -0.33 4.35e-08 -0.23 5.6e-08 -0.23 5.65e-08 -0.09 6.9e-08 -0.09 6.95e-08 -0.19 8.2e-08 -0.19 8.25e-08 -0.05 9.5e-08 -0.05 9.55e-08 0.05 1.08e-07 0.05 1.085e-07 0.19 1.21e-07 0.19 1.215e-07 0.09 1.34e-07 0.09 1.345e-07 0.23 1.47e-07 0.23 1.475e-07 0.33)
vline_n line_n 0 pwl(0 0.23 4.3e-08 0.23 4.35e-08 0.33 5.6e-08 0.33 5.65e-08 0.19 6.9e-08 0.19 6.95e-08 0.09 8.2e-08 0.09 8.25e-08 -0.05 9.5e-08 -0.05 9.55e-08 0.05 1.08e-07 0.05 1.085e-07 -0.09 1.21e-07 -0.09 1.215e-07 -0.19 1.34e-07 -0.19 1.345e-07 -0.33 1.47e-07 -0.33 1.475e-07 -0.23)
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 {vdd}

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

* HOLD AFTER EACH STEP
* A step of the lines kicks the floating varactor nodes through the varactors, and the charge would
* take tens of ns to drain through the 10 k resistors. While vhold is high, each p/n pair is pulled
* to its own bias line. The current goes into vss, because a hold that fed the lines moved them.
* The pair average cancels the fundamental of the swing, and the filter the second harmonic.
vhold hold 0 pwl(0 1 1.5e-08 1 1.6e-08 0 4.3e-08 0 4.325e-08 1 4.7e-08 1 4.8e-08 0 5.6e-08 0 5.625e-08 1 6e-08 1 6.1e-08 0 6.9e-08 0 6.925e-08 1 7.3e-08 1 7.4e-08 0 8.2e-08 0 8.225e-08 1 8.6e-08 1 8.7e-08 0 9.5e-08 0 9.525e-08 1 9.9e-08 1 1e-07 0 1.08e-07 0 1.0825e-07 1 1.12e-07 1 1.13e-07 0 1.21e-07 0 1.2125e-07 1 1.25e-07 1 1.26e-07 0 1.34e-07 0 1.3425e-07 1 1.38e-07 1 1.39e-07 0 1.47e-07 0 1.4725e-07 1 1.51e-07 1 1.52e-07 0)
bsense_i_ga1 0 sense_i_ga1 i=1m*((v(xq.xbank_i.ga1p)+v(xq.xbank_i.ga1n))/2-v(xq.vb1))
rsense_i_ga1 sense_i_ga1 0 1k
csense_i_ga1 sense_i_ga1 0 3e-13
bhold_i_ga1p xq.xbank_i.ga1p 0 i=0.002*v(sense_i_ga1)*v(hold)
bhold_i_ga1n xq.xbank_i.ga1n 0 i=0.002*v(sense_i_ga1)*v(hold)
bsense_i_ga2 0 sense_i_ga2 i=1m*((v(xq.xbank_i.ga2p)+v(xq.xbank_i.ga2n))/2-v(xq.xbank_i.vb1b))
rsense_i_ga2 sense_i_ga2 0 1k
csense_i_ga2 sense_i_ga2 0 3e-13
bhold_i_ga2p xq.xbank_i.ga2p 0 i=0.002*v(sense_i_ga2)*v(hold)
bhold_i_ga2n xq.xbank_i.ga2n 0 i=0.002*v(sense_i_ga2)*v(hold)
bsense_i_wb1 0 sense_i_wb1 i=1m*((v(xq.xbank_i.wb1p)+v(xq.xbank_i.wb1n))/2-v(xq.vb2))
rsense_i_wb1 sense_i_wb1 0 1k
csense_i_wb1 sense_i_wb1 0 3e-13
bhold_i_wb1p xq.xbank_i.wb1p 0 i=0.002*v(sense_i_wb1)*v(hold)
bhold_i_wb1n xq.xbank_i.wb1n 0 i=0.002*v(sense_i_wb1)*v(hold)
bsense_i_wb2 0 sense_i_wb2 i=1m*((v(xq.xbank_i.wb2p)+v(xq.xbank_i.wb2n))/2-v(xq.xbank_i.vb2b))
rsense_i_wb2 sense_i_wb2 0 1k
csense_i_wb2 sense_i_wb2 0 3e-13
bhold_i_wb2p xq.xbank_i.wb2p 0 i=0.002*v(sense_i_wb2)*v(hold)
bhold_i_wb2n xq.xbank_i.wb2n 0 i=0.002*v(sense_i_wb2)*v(hold)
bsense_q_ga1 0 sense_q_ga1 i=1m*((v(xq.xbank_q.ga1p)+v(xq.xbank_q.ga1n))/2-v(xq.vb1))
rsense_q_ga1 sense_q_ga1 0 1k
csense_q_ga1 sense_q_ga1 0 3e-13
bhold_q_ga1p xq.xbank_q.ga1p 0 i=0.002*v(sense_q_ga1)*v(hold)
bhold_q_ga1n xq.xbank_q.ga1n 0 i=0.002*v(sense_q_ga1)*v(hold)
bsense_q_ga2 0 sense_q_ga2 i=1m*((v(xq.xbank_q.ga2p)+v(xq.xbank_q.ga2n))/2-v(xq.xbank_q.vb1b))
rsense_q_ga2 sense_q_ga2 0 1k
csense_q_ga2 sense_q_ga2 0 3e-13
bhold_q_ga2p xq.xbank_q.ga2p 0 i=0.002*v(sense_q_ga2)*v(hold)
bhold_q_ga2n xq.xbank_q.ga2n 0 i=0.002*v(sense_q_ga2)*v(hold)
bsense_q_wb1 0 sense_q_wb1 i=1m*((v(xq.xbank_q.wb1p)+v(xq.xbank_q.wb1n))/2-v(xq.vb2))
rsense_q_wb1 sense_q_wb1 0 1k
csense_q_wb1 sense_q_wb1 0 3e-13
bhold_q_wb1p xq.xbank_q.wb1p 0 i=0.002*v(sense_q_wb1)*v(hold)
bhold_q_wb1n xq.xbank_q.wb1n 0 i=0.002*v(sense_q_wb1)*v(hold)
bsense_q_wb2 0 sense_q_wb2 i=1m*((v(xq.xbank_q.wb2p)+v(xq.xbank_q.wb2n))/2-v(xq.xbank_q.vb2b))
rsense_q_wb2 sense_q_wb2 0 1k
csense_q_wb2 sense_q_wb2 0 3e-13
bhold_q_wb2p xq.xbank_q.wb2p 0 i=0.002*v(sense_q_wb2)*v(hold)
bhold_q_wb2n xq.xbank_q.wb2n 0 i=0.002*v(sense_q_wb2)*v(hold)
* A step also moves the tail mirror gates, which recover over several ns. Each is held at the
* value it tracked before the step. This hold stays off through the start, where no earlier value
* exists.
vhold_bias hold_bias 0 pwl(0 0 4.3e-08 0 4.325e-08 1 4.7e-08 1 4.8e-08 0 5.6e-08 0 5.625e-08 1 6e-08 1 6.1e-08 0 6.9e-08 0 6.925e-08 1 7.3e-08 1 7.4e-08 0 8.2e-08 0 8.225e-08 1 8.6e-08 1 8.7e-08 0 9.5e-08 0 9.525e-08 1 9.9e-08 1 1e-07 0 1.08e-07 0 1.0825e-07 1 1.12e-07 1 1.13e-07 0 1.21e-07 0 1.2125e-07 1 1.25e-07 1 1.26e-07 0 1.34e-07 0 1.3425e-07 1 1.38e-07 1 1.39e-07 0 1.47e-07 0 1.4725e-07 1 1.51e-07 1 1.52e-07 0)
btarget_ib_vco_i 0 target_ib_vco_i i=1m*(v(ib_vco_i)-v(target_ib_vco_i))*(1-v(hold_bias))
ctarget_ib_vco_i target_ib_vco_i 0 2e-12
bhold_ib_vco_i ib_vco_i 0 i=0.002*(v(ib_vco_i)-v(target_ib_vco_i))*v(hold_bias)
btarget_ib_vco_q 0 target_ib_vco_q i=1m*(v(ib_vco_q)-v(target_ib_vco_q))*(1-v(hold_bias))
ctarget_ib_vco_q target_ib_vco_q 0 2e-12
bhold_ib_vco_q ib_vco_q 0 i=0.002*(v(ib_vco_q)-v(target_ib_vco_q))*v(hold_bias)
.control
set num_threads=1
tran 5e-12 1.6e-07 0 5e-12
wrdata b4_common_mode.txt v(xq.ip)-v(xq.in) v(xq.qp)-v(xq.qn)
rusage all
.endc
.end
