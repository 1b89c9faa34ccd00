Phase-frequency detector: pulse widths against phase offset
.options method=trap

* SUPPLY AND CONTROLS
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vrst rst 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 127n 0 127.1n {vdd})

* REFERENCE THROUGH 50 OHM, 100 PS EDGES
vref ref_source 0 pulse(0 {vdd} 12n 100p 100p 4.9n 10n)
rref ref_source ref 50

* FEEDBACK FROM A DIVIDER OUTPUT STAGE
vfb fb_pwl 0 pwl(
+ 0 {vdd} 1.1975e-08 {vdd} 1.2025e-08 0 1.6975e-08 0 1.7025e-08 {vdd} 2.1975e-08 {vdd} 2.2025e-08 0
+ 2.6975e-08 0 2.7025e-08 {vdd} 3.1980e-08 {vdd} 3.2030e-08 0 3.6980e-08 0 3.7030e-08 {vdd} 4.1970e-08 {vdd} 4.2020e-08 0
+ 4.6970e-08 0 4.7020e-08 {vdd} 5.1995e-08 {vdd} 5.2045e-08 0 5.6995e-08 0 5.7045e-08 {vdd} 6.1955e-08 {vdd} 6.2005e-08 0
+ 6.6955e-08 0 6.7005e-08 {vdd} 7.2075e-08 {vdd} 7.2125e-08 0 7.7075e-08 0 7.7125e-08 {vdd} 8.1875e-08 {vdd} 8.1925e-08 0
+ 8.6875e-08 0 8.6925e-08 {vdd} 9.2475e-08 {vdd} 9.2525e-08 0 9.7475e-08 0 9.7525e-08 {vdd} 1.0148e-07 {vdd} 1.0153e-07 0
+ 1.0648e-07 0 1.0653e-07 {vdd} 1.1398e-07 {vdd} 1.1403e-07 0 1.1898e-07 0 1.1903e-07 {vdd} 1.1998e-07 {vdd} 1.2003e-07 0
+ 1.2498e-07 0 1.2503e-07 {vdd})
rfb fb_pwl fb_source 50
xfbdrive fb_source 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2

xdut vdd 0 en rst ref fb up upb dn dnb pfd

* PUMP SWITCH GATE LOADS
xlu 0 up 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=0.87 as=1.16 pd=9.16 ps=12.2
xlub 0 upb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=0.87 as=1.16 pd=9.16 ps=12.2
xld 0 dn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=0.87 as=1.16 pd=9.16 ps=12.2
xldb 0 dnb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=0.87 as=1.16 pd=9.16 ps=12.2

.control
set num_threads=1
tran 5p 140n 0 5p
let half = v(vdd)[0] / 2
let low = v(vdd)[0] * 0.2
let high = v(vdd)[0] * 0.8
let up_width0 = 1e99
meas tran up_width0 trig v(up) val=$&half rise=1 td=9.0000e-09 targ v(up) val=$&half fall=1 td=9.0000e-09
let dn_width0 = 1e99
meas tran dn_width0 trig v(dn) val=$&half rise=1 td=9.0000e-09 targ v(dn) val=$&half fall=1 td=9.0000e-09
let up_width1 = 1e99
meas tran up_width1 trig v(up) val=$&half rise=1 td=1.9000e-08 targ v(up) val=$&half fall=1 td=1.9000e-08
let dn_width1 = 1e99
meas tran dn_width1 trig v(dn) val=$&half rise=1 td=1.9000e-08 targ v(dn) val=$&half fall=1 td=1.9000e-08
let up_width2 = 1e99
meas tran up_width2 trig v(up) val=$&half rise=1 td=2.9000e-08 targ v(up) val=$&half fall=1 td=2.9000e-08
let dn_width2 = 1e99
meas tran dn_width2 trig v(dn) val=$&half rise=1 td=2.9000e-08 targ v(dn) val=$&half fall=1 td=2.9000e-08
let up_width3 = 1e99
meas tran up_width3 trig v(up) val=$&half rise=1 td=3.9000e-08 targ v(up) val=$&half fall=1 td=3.9000e-08
let dn_width3 = 1e99
meas tran dn_width3 trig v(dn) val=$&half rise=1 td=3.9000e-08 targ v(dn) val=$&half fall=1 td=3.9000e-08
let up_width4 = 1e99
meas tran up_width4 trig v(up) val=$&half rise=1 td=4.9000e-08 targ v(up) val=$&half fall=1 td=4.9000e-08
let dn_width4 = 1e99
meas tran dn_width4 trig v(dn) val=$&half rise=1 td=4.9000e-08 targ v(dn) val=$&half fall=1 td=4.9000e-08
let up_width5 = 1e99
meas tran up_width5 trig v(up) val=$&half rise=1 td=5.9000e-08 targ v(up) val=$&half fall=1 td=5.9000e-08
let dn_width5 = 1e99
meas tran dn_width5 trig v(dn) val=$&half rise=1 td=5.9000e-08 targ v(dn) val=$&half fall=1 td=5.9000e-08
let up_width6 = 1e99
meas tran up_width6 trig v(up) val=$&half rise=1 td=6.9000e-08 targ v(up) val=$&half fall=1 td=6.9000e-08
let dn_width6 = 1e99
meas tran dn_width6 trig v(dn) val=$&half rise=1 td=6.9000e-08 targ v(dn) val=$&half fall=1 td=6.9000e-08
let up_width7 = 1e99
meas tran up_width7 trig v(up) val=$&half rise=1 td=7.9000e-08 targ v(up) val=$&half fall=1 td=7.9000e-08
let dn_width7 = 1e99
meas tran dn_width7 trig v(dn) val=$&half rise=1 td=7.9000e-08 targ v(dn) val=$&half fall=1 td=7.9000e-08
let up_width8 = 1e99
meas tran up_width8 trig v(up) val=$&half rise=1 td=8.9000e-08 targ v(up) val=$&half fall=1 td=8.9000e-08
let dn_width8 = 1e99
meas tran dn_width8 trig v(dn) val=$&half rise=1 td=8.9000e-08 targ v(dn) val=$&half fall=1 td=8.9000e-08
let up_width9 = 1e99
meas tran up_width9 trig v(up) val=$&half rise=1 td=9.9000e-08 targ v(up) val=$&half fall=1 td=9.9000e-08
let dn_width9 = 1e99
meas tran dn_width9 trig v(dn) val=$&half rise=1 td=9.9000e-08 targ v(dn) val=$&half fall=1 td=9.9000e-08
let up_width10 = 1e99
meas tran up_width10 trig v(up) val=$&half rise=1 td=1.0900e-07 targ v(up) val=$&half fall=1 td=1.0900e-07
let dn_width10 = 1e99
meas tran dn_width10 trig v(dn) val=$&half rise=1 td=1.0900e-07 targ v(dn) val=$&half fall=1 td=1.0900e-07
let up_width11 = 1e99
meas tran up_width11 trig v(up) val=$&half rise=1 td=1.1900e-07 targ v(up) val=$&half fall=1 td=1.1900e-07
let dn_width11 = 1e99
meas tran dn_width11 trig v(dn) val=$&half rise=1 td=1.1900e-07 targ v(dn) val=$&half fall=1 td=1.1900e-07
let up_skew_rise = 1e99
meas tran up_skew_rise trig v(upb) val=$&half fall=1 td=8.9000e-08 targ v(up) val=$&half rise=1 td=8.9000e-08
let up_skew_fall = 1e99
meas tran up_skew_fall trig v(upb) val=$&half rise=1 td=8.9000e-08 targ v(up) val=$&half fall=1 td=8.9000e-08
let dn_skew_rise = 1e99
meas tran dn_skew_rise trig v(dnb) val=$&half fall=1 td=9.9000e-08 targ v(dn) val=$&half rise=1 td=9.9000e-08
let dn_skew_fall = 1e99
meas tran dn_skew_fall trig v(dnb) val=$&half rise=1 td=9.9000e-08 targ v(dn) val=$&half fall=1 td=9.9000e-08
let reset_delay = 1e99
meas tran reset_delay trig v(xdut.both) val=$&half rise=1 td=1.9000e-08 targ v(xdut.clear_n) val=$&half fall=1 td=1.9000e-08
let idle_up_max = 1e99
meas tran idle_up_max max v(up) from=128n to=140n
let idle_dn_max = 1e99
meas tran idle_dn_max max v(dn) from=128n to=140n
let edge_ref = 1e99
meas tran edge_ref trig v(xdut.ref_clk) val=$&low rise=3 targ v(xdut.ref_clk) val=$&high rise=3
let edge_fb = 1e99
meas tran edge_fb trig v(xdut.fb_clk) val=$&low rise=3 targ v(xdut.fb_clk) val=$&high rise=3
let input_ref = 1e99
meas tran input_ref trig v(ref) val=$&low rise=3 targ v(ref) val=$&high rise=3
let input_fb = 1e99
meas tran input_fb trig v(fb) val=$&low rise=3 targ v(fb) val=$&high rise=3

foreach name up_width0 dn_width0 up_width1 dn_width1 up_width2 dn_width2 up_width3 dn_width3 up_width4 dn_width4 up_width5 dn_width5 up_width6 dn_width6 up_width7 dn_width7 up_width8 dn_width8 up_width9 dn_width9 up_width10 dn_width10 up_width11 dn_width11 up_skew_rise up_skew_fall dn_skew_rise dn_skew_fall reset_delay idle_up_max idle_dn_max edge_ref edge_fb input_ref input_fb
  if $name > 1e90
    echo "missing $name"
    quit 1
  end
end

let net0 = up_width0 - dn_width0
let net1 = up_width1 - dn_width1
let net2 = up_width2 - dn_width2
let net3 = up_width3 - dn_width3
let net4 = up_width4 - dn_width4
let net5 = up_width5 - dn_width5
let net6 = up_width6 - dn_width6
let net7 = up_width7 - dn_width7
let net8 = up_width8 - dn_width8
let net9 = up_width9 - dn_width9
let net10 = up_width10 - dn_width10
let net11 = up_width11 - dn_width11
* the bench adds its own skew between ref and fb, so the transfer is judged by its slope
let zero_ps = (net0 + net1) / 2 * 1e12
let gain_5ps = (net2 - net3) / 10e-12
let gain_20ps = (net4 - net5) / 40e-12
let gain_500ps = (net8 - net9) / 1e-9
let min_pulse_ps = min(vecmin(up_width0), vecmin(dn_width0)) * 1e12
let skew_ps = max(max(abs(up_skew_rise), abs(up_skew_fall)), max(abs(dn_skew_rise), abs(dn_skew_fall))) * 1e12
let reset_ps = reset_delay * 1e12
let idle_max = max(idle_up_max, idle_dn_max)
echo "pfd_min_pulse_ps = $&min_pulse_ps"
echo "pfd_offset_at_zero_ps = $&zero_ps"
echo "pfd_gain_5ps = $&gain_5ps"
echo "pfd_gain_20ps = $&gain_20ps"
echo "pfd_gain_500ps = $&gain_500ps"
echo "pfd_output_skew_ps = $&skew_ps"
echo "pfd_reset_delay_ps = $&reset_ps"
echo "pfd_idle_max_v = $&idle_max"
let edge_ref_ps = edge_ref * 1e12
let edge_fb_ps = edge_fb * 1e12
let input_ref_ps = input_ref * 1e12
let input_fb_ps = input_fb * 1e12
echo "pfd_input_edge_ref_ps = $&input_ref_ps"
echo "pfd_input_edge_fb_ps = $&input_fb_ps"
echo "pfd_clock_edge_ref_ps = $&edge_ref_ps"
echo "pfd_clock_edge_fb_ps = $&edge_fb_ps"
quit 0
.endc
.end
