Loop filter: impedance of one half and the hold states
.options method=trap

* SUPPLY AND BIAS BLOCK
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ib_cp ib_vco_i ib_vco_q ib_buf_i ib_buf_q ib_dbuf_i ib_dbuf_q ib_div1 ib_div2 ib_div3 ib_c2c vcm vhi vlo
+ 0 0 0 0 0 0 vdd bias
vib ib_cp 0 0.75
vib2 ib_vco_i 0 0.75
vib3 ib_vco_q 0 0.75
vib4 ib_buf_i 0 0.75
vib5 ib_buf_q 0 0.75
vib6 ib_dbuf_i 0 0.75
vib7 ib_dbuf_q 0 0.75
vib8 ib_div1 0 0.75
vib9 ib_div2 0 0.75
vib10 ib_div3 0 0.75
vib11 ib_c2c 0 0.75

* HOLD CODE FROM CONTROLLER REGISTERS: 01, 10, 11, 00 FOR 3 US EACH
vh0 h0 0 pwl(0 {vdd} 3u {vdd} 3.01u 0 6u 0 6.01u {vdd} 9u {vdd} 9.01u 0)
vh1 h1 0 pwl(0 0 3u 0 3.01u {vdd} 9u {vdd} 9.01u 0)
rh0 h0 h0_in 1k
rh1 h1 h1_in 1k
xreg0 h0_in 0 0 vdd vdd hold0 sky130_fd_sc_hd__buf_1
xreg1 h1_in 0 0 vdd vdd hold1 sky130_fd_sc_hd__buf_1

xdut vdd 0 vctp vctn vcm vhi vlo hold0 hold1 lf

* VARACTOR PORT LOADS, 1.0 PF A LINE, AND AN AC PROBE
xvar_p vctp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xvar_n vctn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
iprobe 0 vctp dc 0 ac 1
bvd vd 0 v=v(vctp)-v(vctn)
bcm cm 0 v=(v(vctp)+v(vctn))/2-v(vcm)

.control
set num_threads=1
tran 2n 12u 0 2n
foreach name cm_hold vd_pos vd_neg vd_keep vd_keep_end settle_pos
  let $name = 1e99
end
meas tran cm_hold avg cm from=2.8u to=3u
meas tran vd_neg avg vd from=8.8u to=9u
meas tran vd_keep avg vd from=9.2u to=9.3u
meas tran vd_keep_end avg vd from=11.9u to=12u
meas tran vd_pos avg vd from=5.8u to=6u
let target = vd_pos * 0.98
meas tran settle_pos when vd=$&target rise=1 td=3u
let tend = time[length(time) - 1]
if tend < 11.99e-6
  echo "transient stopped early"
  quit 1
end
foreach name cm_hold vd_pos vd_neg vd_keep vd_keep_end settle_pos
  if $name > 1e90
    echo "missing $name"
    quit 1
  end
end
let ib_unit = 1e99
meas tran ib_unit avg i(vib) from=2.8u to=3u
if ib_unit > 1e90
  echo "missing ib_cp current"
  quit 1
end
if ib_unit < 10e-6
  echo "no current from ib_cp"
  quit 1
end
let cm_mv = cm_hold * 1000
let pos_mv = vd_pos * 1000
let neg_mv = vd_neg * 1000
* time to 98 % of the held value after the 01 to 10 step
let settle_us = (settle_pos - 3.01e-6) * 1e6
let droop_mv = (vd_keep_end - vd_keep) * 1000
echo "lf_hold_cm_error_mv = $&cm_mv"
echo "lf_hold_pos_vd_mv = $&pos_mv"
echo "lf_hold_neg_vd_mv = $&neg_mv"
echo "lf_hold_settle_us = $&settle_us"
echo "lf_open_droop_mv = $&droop_mv"

* the held step and the pump's reference current are kept for after the ac analysis
let held_step_mv = (vd_pos - vd_neg) * 1000
set held_step = "$&held_step_mv"
set ib_value = "$&ib_unit"

* impedance of one half, hold open; the op point is taken with the hold at 00
alter vh0 dc = 0
alter vh1 dc = 0
ac dec 10 1e3 1e10
let admittance = 1 / v(vctp)
let omega = 2 * pi * frequency
let c_low = imag(admittance[0]) / omega[0] * 1e12
* 100 MHz sits well above the zero and below the resistor's own parasitics
let c_high = imag(admittance[50]) / omega[50] * 1e12
let r_high = 1 / real(admittance[50]) / 1000
let f_check = frequency[50]
if abs(f_check - 1e8) > 1e6
  echo "frequency grid moved"
  quit 1
end
meas ac z_1meg find vm(vctp) at=1e6
let zero_mhz = 1 / (2 * pi * r_high * 1e3 * (c_low - c_high) * 1e-12) / 1e6
let pole_mhz = 1 / (2 * pi * r_high * 1e3 * c_high * 1e-12 * (c_low - c_high) / c_low) / 1e6
let clow = real(c_low)
let chigh = real(c_high)
let rhigh = real(r_high)
let zero = real(zero_mhz)
let pole = real(pole_mhz)
let z1 = z_1meg / 1000
if clow < 1
  echo "impedance not measured"
  quit 1
end
echo "lf_c1_plus_c2_pf = $&clow"
echo "lf_c2_with_port_pf = $&chigh"
echo "lf_r1_kohm = $&rhigh"
echo "lf_zero_mhz = $&zero"
echo "lf_pole_mhz = $&pole"
echo "lf_z_1mhz_kohm = $&z1"

* HELD STEP AGAINST THE PUMP'S ICP R1
* The ib_cp output of the bias cell feeds the pump mirror, so code 4 gives 5 times its current.
let icp_r1_mv = 5 * $ib_value * rhigh * 1e6
let step_ratio = $held_step / icp_r1_mv
echo "lf_held_step_mv = $held_step"
echo "lf_icp4_r1_mv = $&icp_r1_mv"
echo "lf_held_step_over_icp_r1 = $&step_ratio"
quit 0
.endc
.end
