Charge pump with detector and filter: common-mode start-up and charge per cycle
.options method=trap

* SUPPLY AND BIAS STAND-INS
vsupply vdd 0 {vdd}
vcm_source vcm 0 {vdd/2}
vhi_source vhi 0 {vdd/2+0.15}
vlo_source vlo 0 {vdd/2-0.15}
iib vdd ib_cp 50u

* CONTROLLER REGISTERS
ven en_in 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 {vdd}
xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xreg0 c0 0 0 vdd vdd icp0 sky130_fd_sc_hd__buf_1
xreg1 c1 0 0 vdd vdd icp1 sky130_fd_sc_hd__buf_1
xreg2 c2 0 0 vdd vdd icp2 sky130_fd_sc_hd__buf_1
vrst rst 0 0
vh0 hold0 0 0
vh1 hold1 0 0

* REFERENCE THROUGH 50 OHM AND FEEDBACK FROM A DIVIDER STAGE
vref ref_source 0 pulse(0 {vdd} 4.9500e-09 100p 100p 4.9n 10n)
rref ref_source ref 50
vfb fb_pwl 0 pwl(
+ 0 {vdd} 4.98000e-09 {vdd} 5.02000e-09 0 9.98000e-09 0 1.00200e-08 {vdd} 1.49800e-08 {vdd} 1.50200e-08 0
+ 1.99800e-08 0 2.00200e-08 {vdd} 2.49800e-08 {vdd} 2.50200e-08 0 2.99800e-08 0 3.00200e-08 {vdd} 3.49800e-08 {vdd} 3.50200e-08 0
+ 3.99800e-08 0 4.00200e-08 {vdd} 4.49800e-08 {vdd} 4.50200e-08 0 4.99800e-08 0 5.00200e-08 {vdd} 5.49800e-08 {vdd} 5.50200e-08 0
+ 5.99800e-08 0 6.00200e-08 {vdd} 6.49800e-08 {vdd} 6.50200e-08 0 6.99800e-08 0 7.00200e-08 {vdd} 7.49800e-08 {vdd} 7.50200e-08 0
+ 7.99800e-08 0 8.00200e-08 {vdd} 8.49800e-08 {vdd} 8.50200e-08 0 8.99800e-08 0 9.00200e-08 {vdd} 9.49800e-08 {vdd} 9.50200e-08 0
+ 9.99800e-08 0 1.00020e-07 {vdd} 1.04980e-07 {vdd} 1.05020e-07 0 1.09980e-07 0 1.10020e-07 {vdd} 1.14980e-07 {vdd} 1.15020e-07 0
+ 1.19980e-07 0 1.20020e-07 {vdd} 1.24980e-07 {vdd} 1.25020e-07 0 1.29980e-07 0 1.30020e-07 {vdd} 1.34980e-07 {vdd} 1.35020e-07 0
+ 1.39980e-07 0 1.40020e-07 {vdd} 1.44980e-07 {vdd} 1.45020e-07 0 1.49980e-07 0 1.50020e-07 {vdd} 1.54980e-07 {vdd} 1.55020e-07 0
+ 1.59980e-07 0 1.60020e-07 {vdd} 1.64980e-07 {vdd} 1.65020e-07 0 1.69980e-07 0 1.70020e-07 {vdd} 1.74980e-07 {vdd} 1.75020e-07 0
+ 1.79980e-07 0 1.80020e-07 {vdd} 1.84980e-07 {vdd} 1.85020e-07 0 1.89980e-07 0 1.90020e-07 {vdd} 1.94980e-07 {vdd} 1.95020e-07 0
+ 1.99980e-07 0 2.00020e-07 {vdd} 2.04980e-07 {vdd} 2.05020e-07 0 2.09980e-07 0 2.10020e-07 {vdd} 2.14980e-07 {vdd} 2.15020e-07 0
+ 2.19980e-07 0 2.20020e-07 {vdd} 2.24980e-07 {vdd} 2.25020e-07 0 2.29980e-07 0 2.30020e-07 {vdd} 2.34980e-07 {vdd} 2.35020e-07 0
+ 2.39980e-07 0 2.40020e-07 {vdd} 2.44980e-07 {vdd} 2.45020e-07 0 2.49980e-07 0 2.50020e-07 {vdd} 2.54980e-07 {vdd} 2.55020e-07 0
+ 2.59980e-07 0 2.60020e-07 {vdd} 2.64980e-07 {vdd} 2.65020e-07 0 2.69980e-07 0 2.70020e-07 {vdd} 2.74980e-07 {vdd} 2.75020e-07 0
+ 2.79980e-07 0 2.80020e-07 {vdd} 2.84980e-07 {vdd} 2.85020e-07 0 2.89980e-07 0 2.90020e-07 {vdd} 2.94980e-07 {vdd} 2.95020e-07 0
+ 2.99980e-07 0 3.00020e-07 {vdd} 3.05980e-07 {vdd} 3.06020e-07 0 3.10980e-07 0 3.11020e-07 {vdd} 3.15980e-07 {vdd} 3.16020e-07 0
+ 3.20980e-07 0 3.21020e-07 {vdd} 3.25980e-07 {vdd} 3.26020e-07 0 3.30980e-07 0 3.31020e-07 {vdd} 3.35980e-07 {vdd} 3.36020e-07 0
+ 3.40980e-07 0 3.41020e-07 {vdd} 3.45980e-07 {vdd} 3.46020e-07 0 3.50980e-07 0 3.51020e-07 {vdd} 3.55980e-07 {vdd} 3.56020e-07 0
+ 3.60980e-07 0 3.61020e-07 {vdd} 3.65980e-07 {vdd} 3.66020e-07 0 3.70980e-07 0 3.71020e-07 {vdd} 3.75980e-07 {vdd} 3.76020e-07 0
+ 3.80980e-07 0 3.81020e-07 {vdd} 3.85980e-07 {vdd} 3.86020e-07 0 3.90980e-07 0 3.91020e-07 {vdd} 3.95980e-07 {vdd} 3.96020e-07 0
+ 4.00980e-07 0 4.01020e-07 {vdd} 4.04980e-07 {vdd} 4.05020e-07 0 4.09980e-07 0 4.10020e-07 {vdd} 4.14980e-07 {vdd} 4.15020e-07 0
+ 4.19980e-07 0 4.20020e-07 {vdd} 4.24980e-07 {vdd} 4.25020e-07 0 4.29980e-07 0 4.30020e-07 {vdd} 4.34980e-07 {vdd} 4.35020e-07 0
+ 4.39980e-07 0 4.40020e-07 {vdd} 4.44980e-07 {vdd} 4.45020e-07 0 4.49980e-07 0 4.50020e-07 {vdd} 4.54980e-07 {vdd} 4.55020e-07 0
+ 4.59980e-07 0 4.60020e-07 {vdd} 4.64980e-07 {vdd} 4.65020e-07 0 4.69980e-07 0 4.70020e-07 {vdd} 4.74980e-07 {vdd} 4.75020e-07 0
+ 4.79980e-07 0 4.80020e-07 {vdd} 4.84980e-07 {vdd} 4.85020e-07 0 4.89980e-07 0 4.90020e-07 {vdd} 4.94980e-07 {vdd} 4.95020e-07 0
+ 4.99980e-07 0 5.00020e-07 {vdd} 5.04980e-07 {vdd} 5.05020e-07 0 5.09980e-07 0 5.10020e-07 {vdd} 5.14980e-07 {vdd} 5.15020e-07 0
+ 5.19980e-07 0 5.20020e-07 {vdd} 5.24980e-07 {vdd} 5.25020e-07 0 5.29980e-07 0 5.30020e-07 {vdd} 5.34980e-07 {vdd} 5.35020e-07 0
+ 5.39980e-07 0 5.40020e-07 {vdd} 5.44980e-07 {vdd} 5.45020e-07 0 5.49980e-07 0 5.50020e-07 {vdd} 5.54980e-07 {vdd} 5.55020e-07 0
+ 5.59980e-07 0 5.60020e-07 {vdd} 5.64980e-07 {vdd} 5.65020e-07 0 5.69980e-07 0 5.70020e-07 {vdd} 5.74980e-07 {vdd} 5.75020e-07 0
+ 5.79980e-07 0 5.80020e-07 {vdd} 5.84980e-07 {vdd} 5.85020e-07 0 5.89980e-07 0 5.90020e-07 {vdd} 5.94980e-07 {vdd} 5.95020e-07 0
+ 5.99980e-07 0 6.00020e-07 {vdd} 6.03980e-07 {vdd} 6.04020e-07 0 6.08980e-07 0 6.09020e-07 {vdd} 6.13980e-07 {vdd} 6.14020e-07 0
+ 6.18980e-07 0 6.19020e-07 {vdd} 6.23980e-07 {vdd} 6.24020e-07 0 6.28980e-07 0 6.29020e-07 {vdd} 6.33980e-07 {vdd} 6.34020e-07 0
+ 6.38980e-07 0 6.39020e-07 {vdd} 6.43980e-07 {vdd} 6.44020e-07 0 6.48980e-07 0 6.49020e-07 {vdd} 6.53980e-07 {vdd} 6.54020e-07 0
+ 6.58980e-07 0 6.59020e-07 {vdd} 6.63980e-07 {vdd} 6.64020e-07 0 6.68980e-07 0 6.69020e-07 {vdd} 6.73980e-07 {vdd} 6.74020e-07 0
+ 6.78980e-07 0 6.79020e-07 {vdd} 6.83980e-07 {vdd} 6.84020e-07 0 6.88980e-07 0 6.89020e-07 {vdd} 6.93980e-07 {vdd} 6.94020e-07 0
+ 6.98980e-07 0 6.99020e-07 {vdd} 7.04980e-07 {vdd} 7.05020e-07 0 7.09980e-07 0 7.10020e-07 {vdd} 7.14980e-07 {vdd} 7.15020e-07 0
+ 7.19980e-07 0 7.20020e-07 {vdd} 7.24980e-07 {vdd} 7.25020e-07 0 7.29980e-07 0 7.30020e-07 {vdd} 7.34980e-07 {vdd} 7.35020e-07 0
+ 7.39980e-07 0 7.40020e-07 {vdd} 7.44980e-07 {vdd} 7.45020e-07 0 7.49980e-07 0 7.50020e-07 {vdd} 7.54980e-07 {vdd} 7.55020e-07 0
+ 7.59980e-07 0 7.60020e-07 {vdd} 7.64980e-07 {vdd} 7.65020e-07 0 7.69980e-07 0 7.70020e-07 {vdd} 7.74980e-07 {vdd} 7.75020e-07 0
+ 7.79980e-07 0 7.80020e-07 {vdd} 7.84980e-07 {vdd} 7.85020e-07 0 7.89980e-07 0 7.90020e-07 {vdd} 7.94980e-07 {vdd} 7.95020e-07 0
+ 7.99980e-07 0 8.00020e-07 {vdd})
rfb fb_pwl fb_n 50
xfbdrive fb_n 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2

xpfd vdd 0 en rst ref fb up upb dn dnb pfd
xcp vdd 0 en up upb dn dnb icp0 icp1 icp2 ib_cp vcm vctp vctn cp
xlf vdd 0 vctp vctn vcm vhi vlo hold0 hold1 lf

* VARACTOR PORT LOADS, 0.25 PF A LINE
xvar_p vctp 0 sky130_fd_pr__cap_mim_m3_1 W=11.1 L=11.1 MF=1 m=1
xvar_n vctn 0 sky130_fd_pr__cap_mim_m3_1 W=11.1 L=11.1 MF=1 m=1

* MEASUREMENT HELPERS
bcm cm 0 v=(v(vctp)+v(vctn))/2-v(vcm)
bvd vd 0 v=v(vctp)-v(vctn)

* the CMFB output starts near its settled value, as it does after a pump restart
.ic v(vctp)={vdd/2} v(vctn)={vdd/2} v(xlf.zero_p)={vdd/2} v(xlf.zero_n)={vdd/2} v(xcp.cmfb)=0.85

.control
set num_threads=1
tran 10p 8.0500e-07 0 10p
foreach name cm_err_max cm_err_min vd_0 vd_1 vd_2 vd_3 vd_4 cm_pk
  let $name = 1e99
end
meas tran cm_err_max max cm from=100n to=290n
meas tran cm_err_min min cm from=100n to=290n
meas tran vd_0 avg vd from=3.0000e-07 to=3.0300e-07
meas tran vd_1 avg vd from=5.0000e-07 to=5.0300e-07
meas tran vd_2 avg vd from=6.0000e-07 to=6.0300e-07
meas tran vd_3 avg vd from=8.0000e-07 to=8.0300e-07
meas tran vd_4 avg vd from=8.0200e-07 to=8.0500e-07
meas tran cm_pk max cm from=3.0300e-07 to=8.0500e-07
let tend = time[length(time) - 1]
if tend < 8.0419e-07
  echo "transient stopped early"
  quit 1
end
foreach name cm_err_max vd_0 vd_1 vd_2 vd_3 vd_4 cm_pk
  if $name > 1e90
    echo "missing $name"
    quit 1
  end
end
* steps per 1 ns offset cycle, read where the R1-C2 pole has settled
let up_step_mv = (vd_1 - vd_0) / 10 * 1000
let dn_step_mv = (vd_3 - vd_2) / 10 * 1000
let drift_mv = (vd_2 - vd_1) / 100e-9 * 1e-3
let cm_mv = max(abs(cm_err_max), abs(cm_err_min)) * 1000
echo "cp_cm_error_mv = $&cm_mv"
echo "cp_up_step_mv = $&up_step_mv"
echo "cp_dn_step_mv = $&dn_step_mv"
echo "cp_idle_drift_mv_per_us = $&drift_mv"
quit 0
.endc
.end
