Static phase offset of detector, pump, filter and bias at a held vd
.options method=trap reltol=1e-4
.param vd0=0 code=4 skew=-20p

* SUPPLY
vsupply vdd 0 {vdd}
ven en_in 0 {vdd}
xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* BIAS CELL AND ITS OTHER LOADS
xbias vdd 0 en ib_cp ib_vco_i ib_vco_q ib_buf_i ib_buf_q ib_dbuf_i ib_dbuf_q ib_div1 ib_div2 ib_div3 ib_c2c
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

* CONTROLLER REGISTERS
vc0 c0 0 {vdd*(code-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*floor(code/4)}
xreg0 c0 0 0 vdd vdd icp0 sky130_fd_sc_hd__buf_1
xreg1 c1 0 0 vdd vdd icp1 sky130_fd_sc_hd__buf_1
xreg2 c2 0 0 vdd vdd icp2 sky130_fd_sc_hd__buf_1
vrst rst 0 0
vh0 hold0 0 0
vh1 hold1 0 0

* REFERENCE THROUGH 50 OHM, FEEDBACK FROM A DIVIDER STAGE
* The skew is read behind the detector's receiving paths (ref_clk, fb_clk), where the loop reads
* its phase error, and at the pins.
vref ref_source 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rref ref_source ref 50
vfb fb_source 0 pulse({vdd} 0 {4.96n+skew} 40p 40p 4.96n 10n)
rfb fb_source fb_n 50
xfbdrive fb_n 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2

xpfd vdd 0 en rst ref fb up upb dn dnb pfd
xcp vdd 0 en up upb dn dnb icp0 icp1 icp2 ib_cp vcm vctp vctn cp
xlf vdd 0 vctp vctn vcm vhi vlo hold0 hold1 lf

* VARACTOR PORT LOADS, 1.0 PF A LINE
xvar_p vctp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xvar_n vctn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

bzero vzero 0 v=v(xlf.zero_p)-v(xlf.zero_n)
bcm cm 0 v=(v(vctp)+v(vctn))/2-v(vcm)
.ic v(vctp)={vdd/2+vd0/2} v(vctn)={vdd/2-vd0/2} v(xlf.zero_p)={vdd/2+vd0/2} v(xlf.zero_n)={vdd/2-vd0/2}

.control
set num_threads=1
let skews = vector(4)
let pin_skews = vector(4)
let drifts = vector(4)
let settings = vector(4)
let settings[0] = -20e-12
let settings[1] = 20e-12
let runs = 0
let done = 0

* SECANT SEARCH ON THE DRIFT
* Two bracketing runs, then at most two more at the zero of the line through the last two, so the
* reported offset always comes from points a few picoseconds apart.
while runs < 4
  if done > 0
    break
  end
  let setting = settings[runs]
  alterparam skew = $&setting
  reset
  tran 50p 320n 0 50p
  let tend = time[length(time) - 1]
  if tend < 319e-9
    echo "transient stopped early"
    quit 1
  end
  let z_a = 1e99
  let z_b = 1e99
  let t_ref = 1e99
  let t_fb = 1e99
  let t_ref_pin = 1e99
  let t_fb_pin = 1e99
  let cm_end = 1e99
  let cmfb_end = 1e99
  meas tran z_a avg vzero from=110n to=120n
  meas tran z_b avg vzero from=300n to=310n
  meas tran t_ref when v(xpfd.ref_clk)=0.9 rise=30
  meas tran t_fb when v(xpfd.fb_clk)=0.9 rise=30
  meas tran t_ref_pin when v(ref)=0.9 rise=30
  meas tran t_fb_pin when v(fb)=0.9 rise=30
  meas tran cm_end avg cm from=300n to=310n
  meas tran cmfb_end avg v(xcp.cmfb) from=300n to=310n
  foreach name z_a z_b t_ref t_fb t_ref_pin t_fb_pin cm_end cmfb_end
    if $name > 1e90
      echo "missing $name"
      quit 1
    end
  end
  let skews[runs] = t_fb - t_ref
  let pin_skews[runs] = t_fb_pin - t_ref_pin
  let drifts[runs] = (z_b - z_a) / 190e-9
  let skew_ps = skews[runs] * 1e12
  let drift_mv_us = drifts[runs] * 1e-3
  let cm_mv = cm_end * 1000
  echo "run $&runs skew_ps $&skew_ps drift_mv_per_us $&drift_mv_us cm_mv $&cm_mv cmfb $&cmfb_end"

  if runs > 0
    let last = runs
    let before = runs - 1
    let slope = (drifts[last] - drifts[before]) / (skews[last] - skews[before])
    if slope <= 0
      echo "drift does not rise with skew"
      quit 1
    end
    let zero = skews[last] - drifts[last] / slope
    if runs > 1
      if abs(zero - skews[last]) < 1e-12
        let done = 1
      end
    end
    if runs < 3
      let next = runs + 1
      let settings[next] = settings[last] + zero - skews[last]
    end
  end
  let runs = runs + 1
end

let offset_ps = zero * 1e12
let pins_ps = (zero + pin_skews[last] - skews[last]) * 1e12
let gain = slope * 1e-15
echo "cp_static_offset_ps = $&offset_ps"
echo "cp_static_offset_pins_ps = $&pins_ps"
echo "cp_drift_gain_mv_per_us_per_ps = $&gain"
quit 0
.endc
.end
