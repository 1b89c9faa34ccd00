Charge pump: output current per code over the control range
.options method=trap
.param code=0 x=0 up_on=0 dn_on=0

* SUPPLY AND BIAS CELL
vsupply vdd 0 {vdd}
ven en_in 0 {vdd}
xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xbias vdd 0 en ib_cp_out ib_vco_i ib_vco_q ib_buf_i ib_buf_q ib_dbuf_i ib_dbuf_q ib_div1 ib_div2 ib_div3 ib_c2c
+ vcm vhi vlo 0 0 0 0 0 0 vdd bias
vsense_ib ib_cp_out ib_cp 0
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

* CONTROLLER REGISTERS AND DETECTOR LEVELS
vc0 c0 0 {vdd*(code-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*floor(code/4)}
xreg0 c0 0 0 vdd vdd icp0 sky130_fd_sc_hd__buf_1
xreg1 c1 0 0 vdd vdd icp1 sky130_fd_sc_hd__buf_1
xreg2 c2 0 0 vdd vdd icp2 sky130_fd_sc_hd__buf_1
vup up_src 0 {vdd*up_on}
vdn dn_src 0 {vdd*dn_on}
xdrv_up up_src 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xdrv_upb up_src 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xdrv_dn dn_src 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
xdrv_dnb dn_src 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2

* FORCED CONTROL LINES
* The lines sit 20 mV below vcm so that the CMFB output rails low and the trim current does not
* change between the three states of one point.
vforce_p vctp 0 {vdd/2-0.02+x}
vforce_n vctn 0 {vdd/2-0.02-x}

xdut vdd 0 en up upb dn dnb icp0 icp1 icp2 ib_cp vcm vctp vctn cp

.control
set num_threads=1
let offsets = vector(5)
let offsets[0] = -0.35
let offsets[1] = -0.175
let offsets[2] = 0
let offsets[3] = 0.175
let offsets[4] = 0.35
let worst = 0
let worst_mismatch = 0
let worst_code7 = 0
let ip = vector(3)
let in = vector(3)
let code_index = 0
while code_index < 8
  alterparam code = $&code_index
  let point = 0
  while point < 5
    let x_value = offsets[point]
    alterparam x = $&x_value

    * IDLE, UP, DOWN
    let state = 0
    while state < 3
      if state = 1
        alterparam up_on = 1
      else
        alterparam up_on = 0
      end
      if state = 2
        alterparam dn_on = 1
      else
        alterparam dn_on = 0
      end
      reset
      op
      if length(v(vctp)) < 1
        echo "operating point failed at code $&code_index"
        quit 1
      end
      let ip[state] = i(vforce_p)
      let in[state] = i(vforce_n)
      let unit = i(vsense_ib)
      let state = state + 1
    end

    * CURRENT AGAINST THE MIRROR INPUT
    if unit < 10e-6
      echo "no current from the bias cell"
      quit 1
    end
    let nominal = (code_index + 1) * unit
    let iup = ((ip[1] - ip[0]) - (in[1] - in[0])) / 2
    let idn = ((in[2] - in[0]) - (ip[2] - ip[0])) / 2
    let error = max(abs(iup / nominal - 1), abs(idn / nominal - 1))
    let worst = max(worst, error)
    let worst_mismatch = max(worst_mismatch, abs(iup - idn) / nominal)
    if code_index = 7
      let worst_code7 = max(worst_code7, error)
    end
    let iup_ua = iup * 1e6
    let idn_ua = idn * 1e6
    let nominal_ua = nominal * 1e6
    echo "code $&code_index x $&x_value nominal_ua $&nominal_ua up_ua $&iup_ua dn_ua $&idn_ua"
    let point = point + 1
  end
  let code_index = code_index + 1
end

let pct = worst_code7 * 100
echo "cp_error_code7_pct = $&pct"
let worst_pct = worst * 100
echo "cp_current_error_pct = $&worst_pct"
let mismatch_pct = worst_mismatch * 100
echo "cp_up_dn_mismatch_pct = $&mismatch_pct"
quit 0
.endc
.end
