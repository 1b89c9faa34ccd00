Charge pump with detector and filter: standby exit, common mode and charge per cycle
.options method=trap
.param code=4 t_wake=1.2u lead=0

* SUPPLY AND BIAS CELL
vsupply vdd 0 {vdd}
vbias_en bias_en_in 0 {vdd}
xbias_en bias_en_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_1
xbias vdd 0 bias_en ib_cp ib_vco_i ib_vco_q ib_buf_i ib_buf_q ib_dbuf_i ib_dbuf_q ib_div1 ib_div2 ib_div3 ib_c2c
+ vcm vhi vlo 0 0 0 0 0 0 vdd bias
xload1 ib_vco_i ib_vco_i 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 m=1
xload2 ib_vco_q ib_vco_q 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 m=1
xload3 ib_buf_i ib_buf_i 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 m=1
xload4 ib_buf_q ib_buf_q 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 m=1
xload5 ib_dbuf_i ib_dbuf_i 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 m=1
xload6 ib_dbuf_q ib_dbuf_q 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 m=1
xload7 ib_div1 ib_div1 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 m=1
xload8 ib_div2 ib_div2 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 m=1
xload9 ib_div3 ib_div3 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 m=1
xload10 ib_c2c ib_c2c 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 m=1

* CONTROLLER: STANDBY UNTIL T_WAKE
* Standby holds the pump off, the detector in reset and the filter at hold code 01 with the bias
* cell running. The pump is enabled at t_wake - lead, and at t_wake the hold opens and the
* detector is released.
vc0 c0 0 {vdd*(code-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*floor(code/4)}
xreg0 c0 0 0 vdd vdd icp0 sky130_fd_sc_hd__buf_1
xreg1 c1 0 0 vdd vdd icp1 sky130_fd_sc_hd__buf_1
xreg2 c2 0 0 vdd vdd icp2 sky130_fd_sc_hd__buf_1
ven en_src 0 pwl(0 0 {t_wake-lead} 0 {t_wake-lead+100p} {vdd})
vrst rst_src 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+100p} 0)
vh0 hold0_src 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+100p} 0)
vh1 hold1_src 0 0
xreg_en en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xreg_rst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_1
xreg_h0 hold0_src 0 0 vdd vdd hold0 sky130_fd_sc_hd__buf_1
xreg_h1 hold1_src 0 0 vdd vdd hold1 sky130_fd_sc_hd__buf_1

* REFERENCE THROUGH 50 OHM, FEEDBACK FROM A DIVIDER STAGE
* fb is 1 ns late for ten cycles and 1 ns early for the next ten. The selector changes over
* at 2 ns into a cycle, where both candidate edges are high.
vref ref_source 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rref ref_source ref 50
vfb_late fb_late 0 pulse({vdd} 0 5.96n 40p 40p 4.96n 10n)
vfb_early fb_early 0 pulse({vdd} 0 3.96n 40p 40p 4.96n 10n)
vselect select 0 pulse(1 0 {t_wake+102n} 1p 1p 100n 200n)
bfb fb_source 0 v=v(select) > 0.5 ? v(fb_late) : v(fb_early)
rfb fb_source fb_n 50
xfbdrive fb_n 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2

xpfd vdd 0 en rst ref fb up upb dn dnb pfd
xcp vdd 0 en up upb dn dnb icp0 icp1 icp2 ib_cp vcm vctp vctn cp
xlf vdd 0 vctp vctn vcm vhi vlo hold0 hold1 lf

* VARACTOR PORT LOADS, 1.0 PF A LINE
xvar_p vctp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xvar_n vctn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

bcm cm 0 v=(v(vctp)+v(vctn))/2-v(vcm)
bzero vzero 0 v=v(xlf.zero_p)-v(xlf.zero_n)

.control
set num_threads=1
let leads = vector(2)
let leads[0] = 0
let leads[1] = 1e-6
let wake = 1.2e-6
let run = 0
while run < 2
  let lead_value = leads[run]
  alterparam lead = $&lead_value
  reset
  tran 20p 1.85u 0 20p
  let tend = time[length(time) - 1]
  if tend < 1.849e-6
    echo "transient stopped early"
    quit 1
  end

  * STANDBY STATE
  let cmfb_standby = 1e99
  meas tran cmfb_standby avg v(xcp.cmfb) from=0.1u to=0.19u
  if cmfb_standby > 1e90
    echo "missing standby level"
    quit 1
  end

  * CHARGE PER BLOCK OF TEN CYCLES
  * Each block is 100 ns of one skew sign. The C1 difference is averaged over the cycle before
  * and after the block, so the R1-C2 ripple does not enter.
  let steps = vector(6)
  let cms = vector(6)
  let block = 0
  while block < 6
    let start = wake + 2e-9 + block * 100e-9
    let stop = start + 100e-9
    let start_end = start + 10e-9
    let stop_end = stop + 10e-9
    let z_start = 1e99
    let z_stop = 1e99
    let cm_block = 1e99
    meas tran z_start avg vzero from=$&start to=$&start_end
    meas tran z_stop avg vzero from=$&stop to=$&stop_end
    meas tran cm_block avg cm from=$&stop to=$&stop_end
    foreach name z_start z_stop cm_block
      if $name > 1e90
        echo "missing $name in block $&block"
        quit 1
      end
    end
    let steps[block] = abs(z_stop - z_start) / 10
    let cms[block] = cm_block
    let step_mv = steps[block] * 1000
    let cm_mv = cm_block * 1000
    echo "lead $&lead_value block $&block step_mv $&step_mv cm_mv $&cm_mv"
    let block = block + 1
  end

  * COMMON-MODE SETTLING
  * Each pulse moves the common mode for a nanosecond, so the settling is read on averages over
  * one reference cycle: the end of the last cycle after the hold opens whose average lies more
  * than 10 mV from the last block.
  let cm_final = cms[5]
  let settle = 0
  let cycle = 0
  while cycle < 60
    let from_time = wake + cycle * 10e-9
    let to_time = from_time + 10e-9
    let cm_cycle = 1e99
    meas tran cm_cycle avg cm from=$&from_time to=$&to_time
    if cm_cycle > 1e90
      echo "missing common mode in cycle $&cycle"
      quit 1
    end
    if abs(cm_cycle - cm_final) > 0.01
      let settle = to_time - wake
    end
    let cycle = cycle + 1
  end
  let cm_high = 1e99
  let cm_low = 1e99
  let vd_start = 1e99
  meas tran cm_high max cm from=$&wake to=1.82u
  meas tran cm_low min cm from=$&wake to=1.82u
  meas tran vd_start avg vzero from=1.1u to=1.19u
  foreach name cm_high cm_low vd_start
    if $name > 1e90
      echo "missing $name"
      quit 1
    end
  end

  let settled = (steps[4] + steps[5]) / 2
  let first_error = (steps[0] / settled - 1) * 100
  let settle_ns = settle * 1e9
  let peak_mv = max(abs(cm_high), abs(cm_low)) * 1000
  let final_mv = cm_final * 1000
  let vd_start_mv = vd_start * 1000
  let step_mv = settled * 1000
  if run = 0
    echo "cp_wake_cm_settle_ns = $&settle_ns"
    echo "cp_wake_cm_peak_mv = $&peak_mv"
    echo "cp_wake_first_block_error_pct = $&first_error"
    echo "cp_cmfb_standby_v = $&cmfb_standby"
  else
    echo "cp_early_cm_settle_ns = $&settle_ns"
    echo "cp_early_cm_peak_mv = $&peak_mv"
    echo "cp_early_first_block_error_pct = $&first_error"
    echo "cp_early_vd_at_release_mv = $&vd_start_mv"
    echo "cp_cm_error_mv = $&final_mv"
    echo "cp_step_mv = $&step_mv"
  end
  let run = run + 1
end
quit 0
.endc
.end
