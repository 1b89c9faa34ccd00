whole core power at the typical lock point

.include $ROOT/spice/coil.spice
.include $ROOT/spice/qvco.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/core.spice

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vground vss 0 0
vref ref_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rref ref_source ref_in 50

* REGISTER LEVELS
* Band 4 and pump code 3 are the typical corner's calibration (loop bench), set through kit buffers.
vhigh high 0 {vdd}
vlow low 0 0
xreg_en high vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xreg_div high vss vss vdd vdd div_rst_n sky130_fd_sc_hd__buf_2
xreg_band0 low vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2
xreg_band1 low vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xreg_band2 high vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xreg_icp0 high vss vss vdd vdd icp0 sky130_fd_sc_hd__buf_2
xreg_icp1 high vss vss vdd vdd icp1 sky130_fd_sc_hd__buf_2
xreg_icp2 low vss vss vdd vdd icp2 sky130_fd_sc_hd__buf_2
xreg_hold0 low vss vss vdd vdd hold0 sky130_fd_sc_hd__buf_2
xreg_hold1 low vss vss vdd vdd hold1 sky130_fd_sc_hd__buf_2
vset_rst set_rst 0 pwl(0 {vdd} 40n {vdd} 40.05n 0)
xreg_rst set_rst vss vss vdd vdd pfd_rst sky130_fd_sc_hd__buf_2

* CORE AND LOADS
xcore vdd vss en en en en en ref_in pfd_rst band0 band1 band2 icp0 icp1 icp2 hold0 hold1
+ low low low low low low high div_rst_n fb_out out_ip out_in out_qp out_qn ref_lost qpll_core
cload_ip out_ip 0 150f
cload_in out_in 0 150f
cload_qp out_qp 0 150f
cload_qn out_qn 0 150f

* START
* A 1 ns burst into both tanks stands for the noise that starts the oscillator on silicon.
bkick_i xcore.xqvco.in xcore.xqvco.ip i=4m*cos(2*pi*3.2e9*time)*(time<1n)
bkick_q xcore.xqvco.qn xcore.xqvco.qp i=4m*sin(2*pi*3.2e9*time)*(time<1n)
.ic v(xcore.vctp)={vdd/2-0.08} v(xcore.vctn)={vdd/2+0.08}

* Direct Newton steps at the operating point overflow the varactor model's cosh.
.options method=trap noopiter
.control
set num_threads=1
tran 6p 100n 0 6p
let supply_power = -v(vdd)*i(vsupply)
meas tran power_w avg supply_power from=60n to=100n
let power_mw = power_w*1000
print power_mw
.endc
.end
