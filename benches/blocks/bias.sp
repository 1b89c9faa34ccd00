Bias cell: output currents, voltages, start-up and power-down
.options method=trap

* SUPPLY RAMP AND ENABLE
vsupply vdd_source 0 pwl(0 0 2u {vdd})
vsense_supply vdd_source vdd 0
ven en_source 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 7u 0 7.01u {vdd})
ren en_source en 1k

xdut vdd 0 en ib_cp ib_vco_i ib_vco_q ib_buf_i ib_buf_q ib_dbuf_i ib_dbuf_q ib_div1 ib_div2 ib_div3 ib_c2c vcm vhi vlo bias

* RECEIVING DIODES
vsense_ib_cp ib_cp ib_cp_load 0
xdiode_ib_cp ib_cp_load ib_cp_load 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_ib_vco_i ib_vco_i ib_vco_i_load 0
xdiode_ib_vco_i ib_vco_i_load ib_vco_i_load 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_ib_vco_q ib_vco_q ib_vco_q_load 0
xdiode_ib_vco_q ib_vco_q_load ib_vco_q_load 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_ib_buf_i ib_buf_i ib_buf_i_load 0
xdiode_ib_buf_i ib_buf_i_load ib_buf_i_load 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_ib_buf_q ib_buf_q ib_buf_q_load 0
xdiode_ib_buf_q ib_buf_q_load ib_buf_q_load 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_ib_dbuf_i ib_dbuf_i ib_dbuf_i_load 0
xdiode_ib_dbuf_i ib_dbuf_i_load ib_dbuf_i_load 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_ib_dbuf_q ib_dbuf_q ib_dbuf_q_load 0
xdiode_ib_dbuf_q ib_dbuf_q_load ib_dbuf_q_load 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_ib_div1 ib_div1 ib_div1_load 0
xdiode_ib_div1 ib_div1_load ib_div1_load 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_ib_div2 ib_div2 ib_div2_load 0
xdiode_ib_div2 ib_div2_load ib_div2_load 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_ib_div3 ib_div3 ib_div3_load 0
xdiode_ib_div3 ib_div3_load ib_div3_load 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vload_c2c ib_c2c 0 pwl(0 0.5 4u 0.5 4.2u 0.9)

.control
set num_threads=1
tran 2n 10u 0 10n
foreach name i_ib_cp i_ib_vco_i i_ib_vco_q i_ib_buf_i i_ib_buf_q i_ib_dbuf_i i_ib_dbuf_q i_ib_div1 i_ib_div2 i_ib_div3 i_restart vcm_v vhi_v vlo_v supply_on supply_off c2c_low c2c_high
  let $name = 1e99
end
meas tran i_ib_cp avg i(vsense_ib_cp) from=3.5u to=4u
meas tran i_ib_vco_i avg i(vsense_ib_vco_i) from=3.5u to=4u
meas tran i_ib_vco_q avg i(vsense_ib_vco_q) from=3.5u to=4u
meas tran i_ib_buf_i avg i(vsense_ib_buf_i) from=3.5u to=4u
meas tran i_ib_buf_q avg i(vsense_ib_buf_q) from=3.5u to=4u
meas tran i_ib_dbuf_i avg i(vsense_ib_dbuf_i) from=3.5u to=4u
meas tran i_ib_dbuf_q avg i(vsense_ib_dbuf_q) from=3.5u to=4u
meas tran i_ib_div1 avg i(vsense_ib_div1) from=3.5u to=4u
meas tran i_ib_div2 avg i(vsense_ib_div2) from=3.5u to=4u
meas tran i_ib_div3 avg i(vsense_ib_div3) from=3.5u to=4u
meas tran i_restart avg i(vsense_ib_cp) from=9.5u to=10u
meas tran c2c_low avg i(vload_c2c) from=3.5u to=4u
meas tran c2c_high avg i(vload_c2c) from=4.5u to=5u
meas tran vcm_v avg v(vcm) from=3.5u to=4u
meas tran vhi_v avg v(vhi) from=3.5u to=4u
meas tran vlo_v avg v(vlo) from=3.5u to=4u
meas tran supply_on avg i(vsense_supply) from=3.5u to=4u
meas tran supply_off avg i(vsense_supply) from=6.5u to=7u
let tend = time[length(time) - 1]
if tend < 9.99e-6
  echo "transient stopped early"
  quit 1
end
foreach name i_ib_cp i_ib_vco_i i_ib_vco_q i_ib_buf_i i_ib_buf_q i_ib_dbuf_i i_ib_dbuf_q i_ib_div1 i_ib_div2 i_ib_div3 i_restart vcm_v vhi_v vlo_v supply_on supply_off c2c_low c2c_high
  if $name > 1e90
    echo "missing $name"
    quit 1
  end
end
let lowest = 1
let highest = 0
foreach name i_ib_cp i_ib_vco_i i_ib_vco_q i_ib_buf_i i_ib_buf_q i_ib_dbuf_i i_ib_dbuf_q i_ib_div1 i_ib_div2 i_ib_div3
  let lowest = min(lowest, $name)
  let highest = max(highest, $name)
end
let low_ua = lowest * 1e6
let high_ua = highest * 1e6
let restart_ua = i_restart * 1e6
let supply_ma = supply_on * 1e3
let off_ua = supply_off * 1e6
let vhi_mv = (vhi_v - vcm_v) * 1000
let vlo_mv = (vcm_v - vlo_v) * 1000
let vdd_now = v(vdd)[length(time) - 1]
let vcm_mv = (vcm_v - vdd_now / 2) * 1000
echo "bias_out_min_ua = $&low_ua"
echo "bias_out_max_ua = $&high_ua"
echo "bias_restart_ua = $&restart_ua"
echo "bias_supply_ma = $&supply_ma"
echo "bias_off_ua = $&off_ua"
echo "bias_vcm_error_mv = $&vcm_mv"
echo "bias_vhi_above_mv = $&vhi_mv"
echo "bias_vlo_below_mv = $&vlo_mv"

let rout = 0.4 / abs(c2c_high - c2c_low) / 1000
echo "bias_out_resistance_kohm = $&rout"
quit 0
.endc
.end
