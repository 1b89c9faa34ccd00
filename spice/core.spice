* Analog core of the quadrature PLL: every block as transistors, with estimated wire loads.
* The controller's enables are taken apart here. en keeps the bias cell, refmon, the detector and
* the varactor biases on through standby, cp_en gates the pump, osc_en the cores, div_en the
* divider and its buffers, and buf_en the output buffers. The controller's hold-level code sets
* vhi and vlo in the bias cell, so that standby holds the lines at the calibrated lock point.

.subckt qpll_core vdd vss en cp_en osc_en div_en buf_en ref_in pfd_rst band0 band1 band2 icp0 icp1 icp2
+ hold0 hold1 level0 level1 level2 level3 level4 level5 level6 div_rst_n fb_out out_ip out_in out_qp out_qn
+ ref_lost

* BIAS AND MONITOR
xbias vdd vss en ib_cp ib_vco_i ib_vco_q ib_buf_i ib_buf_q ib_dbuf_i ib_dbuf_q ib_div1 ib_div2 ib_div3
+ ib_c2c vcm vhi vlo level0 level1 level2 level3 level4 level5 level6 bias
xrefmon vdd vss en ref_in ref_lost refmon

* DETECTOR, PUMP AND FILTER
xpfd vdd vss en pfd_rst ref_in fb up upb dn dnb pfd
xcp vdd vss cp_en up upb dn dnb icp0 icp1 icp2 ib_cp vcm vctp vctn cp
xlf vdd vss vctp vctn vcm vhi vlo hold0 hold1 lf

* OSCILLATOR AND DIVIDER
xqvco vdd vss en osc_en buf_en div_en vcm vctp vctn band0 band1 band2 ib_vco_i ib_vco_q ib_buf_i ib_buf_q
+ ib_dbuf_i ib_dbuf_q out_ip out_in out_qp out_qn div_p div_n qvco
xdivider vdd vss div_en div_rst_n div_p div_n fb ib_div1 ib_div2 ib_div3 divider
xsink ib_c2c ib_c2c vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* FB TO THE CONTROLLER
* A buffer of its own keeps the controller's wire off the detector's fb edge. The wire is about
* 400 um to the controller's fb pin, 0.15 fF/um, and the pin adds a few fF.
xfbout fb vss vss vdd vdd fb_out sky130_fd_sc_hd__buf_2
cwire_fb_out fb_out vss 65f

* WIRE LOADS
* Control lines cross the core from pump to both tanks, and the bias lines run to every block.
cwire_vctp vctp vss 30f
cwire_vctn vctn vss 30f
cwire_up up vss 5f
cwire_upb upb vss 5f
cwire_dn dn vss 5f
cwire_dnb dnb vss 5f
cwire_fb fb vss 15f
cwire_divp div_p vss 15f
cwire_divn div_n vss 15f
cwire_vcm vcm vss 40f
.ends qpll_core
