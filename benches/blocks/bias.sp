Bias cell: output currents, voltages, start-up and power-down
.options method=trap

* SUPPLY RAMP AND ENABLE
vsupply vdd_source 0 pwl(0 0 2u {vdd})
vsense_supply vdd_source vdd 0
ven en_source 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 7u 0 7.01u {vdd})
ren en_source en 1k

* HOLD LEVEL CODE
* Code 64 until the sweep starts, then one code a window: window n holds (64 + n) mod 128, so
* every code is visited and the sweep takes the steps 63 to 64 and 127 to 0.
.param sweep_start=10u window=2u
.csparam sweep_start={sweep_start}
.csparam window={window}
vlevel0 level0 0 pulse(0 {vdd} {sweep_start+window} 1e-9 1e-9 {window-1e-9} {2*window})
vlevel1 level1 0 pulse(0 {vdd} {sweep_start+2*window} 1e-9 1e-9 {2*window-1e-9} {4*window})
vlevel2 level2 0 pulse(0 {vdd} {sweep_start+4*window} 1e-9 1e-9 {4*window-1e-9} {8*window})
vlevel3 level3 0 pulse(0 {vdd} {sweep_start+8*window} 1e-9 1e-9 {8*window-1e-9} {16*window})
vlevel4 level4 0 pulse(0 {vdd} {sweep_start+16*window} 1e-9 1e-9 {16*window-1e-9} {32*window})
vlevel5 level5 0 pulse(0 {vdd} {sweep_start+32*window} 1e-9 1e-9 {32*window-1e-9} {64*window})
vlevel6 level6 0 pulse({vdd} 0 {sweep_start+64*window} 1e-9 1e-9 {64*window-1e-9} {128*window})

xdut vdd 0 en ib_cp ib_vco_i ib_vco_q ib_buf_i ib_buf_q ib_dbuf_i ib_dbuf_q ib_div1 ib_div2 ib_div3 ib_c2c vcm vhi vlo
+ level0 level1 level2 level3 level4 level5 level6 bias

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
tran 10n 266u 0 10n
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
if tend < 265.99e-6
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

* HOLD LEVEL SWEEP
* Each code is read over the last 0.5 us of its window, and the settling check compares the
* held difference 1 us after the step with that reading.
linearize v(vhi) v(vlo) v(vcm) i(vsense_supply)
let held = v(vhi) - v(vlo)
let common = (v(vhi) + v(vlo)) / 2 - v(vcm)
let supply = i(vsense_supply)
let sample = time[1] - time[0]
let held_code = vector(128)
let common_code = vector(128)
let supply_code = vector(128)
let settle_code = vector(128)
let n = 0
while n < 128
  let start = sweep_start + n * window
  let first = floor((start + window - 0.5e-6) / sample + 0.5)
  let last = floor((start + window - 20e-9) / sample + 0.5)
  let probe = floor((start + 1e-6) / sample + 0.5)
  let code = n + 64
  if code > 127
    let code = code - 128
  end
  let held_code[code] = mean(held[first,last])
  let common_code[code] = mean(common[first,last])
  let supply_code[code] = mean(supply[first,last])
  let settle_code[code] = abs(held[probe] - held_code[code])
  let n = n + 1
end
let step_error = held_code - held_code[64] * vector(128) / 64
let worst_step_mv = vecmax(abs(step_error)) * 1000
let worst_common_mv = vecmax(abs(common_code)) * 1000
let worst_settle_mv = vecmax(settle_code) * 1000
foreach code 0 1 2 4 8 16 32 63 64 65 96 119 127
  let held_mv = held_code[$code] * 1000
  let common_mv = common_code[$code] * 1000
  let error_mv = step_error[$code] * 1000
  echo "bias_held_mv_$code = $&held_mv"
  echo "bias_held_common_mv_$code = $&common_mv"
  echo "bias_held_error_mv_$code = $&error_mv"
end
echo "bias_held_error_max_mv = $&worst_step_mv"
echo "bias_held_common_max_mv = $&worst_common_mv"
echo "bias_held_settle_max_mv = $&worst_settle_mv"
foreach code 0 64 127
  let supply_ua = supply_code[$code] * 1e6
  echo "bias_supply_ua_$code = $&supply_ua"
end
quit 0
.endc
.end
