Charge pump with overlapping up and dn pulses: charge sharing at a held vd
.options method=trap
.param vd0=0.4 code=4

* SUPPLY AND BIAS STAND-INS
vsupply vdd 0 {vdd}
vcm_source vcm 0 {vdd/2}
vhi_source vhi 0 {vdd/2+0.15}
vlo_source vlo 0 {vdd/2-0.15}
iib vdd ib_cp 50u

* CONTROLLER REGISTERS AND ALIGNED 300 PS UP AND DN PULSES
ven en_in 0 {vdd}
vc0 c0 0 {vdd*(code-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*floor(code/4)}
xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xreg0 c0 0 0 vdd vdd icp0 sky130_fd_sc_hd__buf_1
xreg1 c1 0 0 vdd vdd icp1 sky130_fd_sc_hd__buf_1
xreg2 c2 0 0 vdd vdd icp2 sky130_fd_sc_hd__buf_1
vlow low 0 0
vpulse pulse_src 0 pulse(0 {vdd} 5n 50p 50p 250p 10n)
rpulse pulse_src pulse 1k
vh0 hold0 0 0
vh1 hold1 0 0
xdrv_up pulse 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xdrv_upb pulse 0 0 vdd vdd upb_n sky130_fd_sc_hd__buf_2
xinv_upb upb_n 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xdrv_dn pulse 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
xdrv_dnb pulse 0 0 vdd vdd dnb_n sky130_fd_sc_hd__buf_2
xinv_dnb dnb_n 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2

xcp vdd 0 en up upb dn dnb icp0 icp1 icp2 ib_cp vcm vctp vctn cp
xlf vdd 0 vctp vctn vcm vhi vlo hold0 hold1 lf

* VARACTOR PORT LOADS, 0.25 PF A LINE
xvar_p vctp 0 sky130_fd_pr__cap_mim_m3_1 W=11.1 L=11.1 MF=1 m=1
xvar_n vctn 0 sky130_fd_pr__cap_mim_m3_1 W=11.1 L=11.1 MF=1 m=1

* COMMON-MODE KICK, 20 UA INTO BOTH LINES FOR 50 NS
ikick_p 0 vctp pulse(0 20u 1250n 1n 1n 50n 1)
ikick_n 0 vctn pulse(0 20u 1250n 1n 1n 50n 1)

bcm cm 0 v=(v(vctp)+v(vctn))/2-v(vcm)
bvd vd 0 v=v(vctp)-v(vctn)
.ic v(vctp)={vdd/2+vd0/2} v(vctn)={vdd/2-vd0/2} v(xlf.zero_p)={vdd/2+vd0/2} v(xlf.zero_n)={vdd/2-vd0/2}

.control
set num_threads=1
tran 10p 1500n 0 10p
foreach name vd_a vd_b cm_end cm_min cm_max
  let $name = 1e99
end
meas tran vd_a avg vd from=1040n to=1050n
meas tran vd_b avg vd from=1240n to=1250n
meas tran cm_end avg cm from=1240n to=1250n
meas tran cm_max max cm from=1250n to=1500n
meas tran cm_min min cm from=1250n to=1500n
let tend = time[length(time) - 1]
if tend < 1499e-9
  echo "transient stopped early"
  quit 1
end
foreach name vd_a vd_b cm_end cm_min cm_max
  if $name > 1e90
    echo "missing $name"
    quit 1
  end
end
* leak per line from the nominal 25.2 pF a line, and the detector offset that would cancel it
let drift = (vd_b - vd_a) / 200e-9
let leak_ua = drift / 2 * 25.2e-12 * 1e6
let offset_ps = leak_ua / 250 * 10e3
let drift_mv_us = drift * 1e-3
let cm_mv = cm_end * 1000
let cm_ripple_mv = (cm_max - cm_min) * 1000
echo "cp_vd_drift_mv_per_us = $&drift_mv_us"
echo "cp_line_leak_ua = $&leak_ua"
echo "cp_offset_equivalent_ps = $&offset_ps"
echo "cp_cm_error_mv = $&cm_mv"
echo "cp_cm_kick_span_mv = $&cm_ripple_mv"
quit 0
.endc
.end
